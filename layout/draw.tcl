# Layout drawing helpers

# Set the output paths
set root [file dirname [file dirname [file normalize [info script]]]]
set out_dir [file join $root build layout]
file mkdir $out_dir

# Open an empty top cell
proc open_cell {name} {
    load $name -silent
    box values 0 0 0 0
}

# Shapes are queued and painted by layer class at the end, because painting
# metal over a contact or poly over a finished contact would change its type.
set paint_order {nwell diff poly res m1 m2 m3 m4 contact via}
foreach class $paint_order { set queue($class) {} }

proc snap {value} { return [expr {round($value * 200.0) / 200.0}] }

proc layer_class {layer} {
    switch -- $layer {
        nwell { return nwell }
        hvpdiff - hvndiff - psd - hvpsd - hvnsd { return diff }
        poly { return poly }
        pres { return res }
        m1 - m2 - m3 - m4 { return $layer }
        pc - hvpdc - hvndc - psc - hvpsc - hvnsc { return contact }
        via1 - via2 - via3 { return via }
    }
    error "no paint class for $layer"
}

proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    lappend ::queue([layer_class $layer]) [list $layer $left $bottom $right $top]
}

proc wire {layer x1 y1 x2 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

# Stack vias from metal lower to metal upper with pads on every level
proc stack {x y lower upper} {
    for {set level $lower} {$level <= $upper} {incr level} {
        rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set level $lower} {$level < $upper} {incr level} {
        rect via$level [expr {$x - 0.12}] [expr {$y - 0.12}] [expr {$x + 0.12}] [expr {$y + 0.12}]
    }
}

proc flush_paint {} {
    foreach class $::paint_order {
        foreach shape $::queue($class) {
            lassign $shape layer left bottom right top
            box values ${left}um ${bottom}um ${right}um ${top}um
            paint $layer
        }
        set ::queue($class) {}
    }
}

# Substrate or well tie strip with square contacts under metal1
proc tie_row {diff contact x1 x2 yc} {
    rect $diff $x1 [expr {$yc - 0.4}] $x2 [expr {$yc + 0.4}]
    rect $contact [expr {$x1 + 0.2}] [expr {$yc - 0.15}] [expr {$x2 - 0.2}] [expr {$yc + 0.15}]
    rect m1 [expr {$x1 + 0.1}] [expr {$yc - 0.3}] [expr {$x2 - 0.1}] [expr {$yc + 0.3}]
}

proc tie_column {diff contact xc y1 y2} {
    rect $diff [expr {$xc - 0.4}] $y1 [expr {$xc + 0.4}] $y2
    rect $contact [expr {$xc - 0.15}] [expr {$y1 + 0.2}] [expr {$xc + 0.15}] [expr {$y2 - 0.2}]
    rect m1 [expr {$xc - 0.3}] [expr {$y1 + 0.1}] [expr {$xc + 0.3}] [expr {$y2 - 0.1}]
}

# Draw a closed tie ring on centre lines x1 x2 y1 y2
# Columns abut the rows, and a metal1 patch joins them at each corner.
proc tie_ring {diff contact x1 y1 x2 y2} {
    tie_row $diff $contact [expr {$x1 - 0.4}] [expr {$x2 + 0.4}] $y1
    tie_row $diff $contact [expr {$x1 - 0.4}] [expr {$x2 + 0.4}] $y2
    tie_column $diff $contact $x1 [expr {$y1 + 0.4}] [expr {$y2 - 0.4}]
    tie_column $diff $contact $x2 [expr {$y1 + 0.4}] [expr {$y2 - 0.4}]
    foreach x [list $x1 $x2] {
        rect m1 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] [expr {$y1 + 0.6}]
        rect m1 [expr {$x - 0.3}] [expr {$y2 - 0.6}] [expr {$x + 0.3}] $y2
    }
}

# Draw a resistor array
# slots lists the chain of each unit position (dummy for a shorted dummy).
# chains maps a name to {positions start_end start_net end_net}.
# taps maps an end to the order of its tap nets, nearest first.
# Returns a dict of tap buses: net -> {layer y xmin xmax} and rail heights.
# The unit width and pitch come from the caller's res_width and res_pitch.
proc resistor_array {x0 ybot u slots chains taps} {
    set w $::res_width
    set pitch $::res_pitch
    set half [expr {$w / 2.0}]
    set ytop [expr {$ybot + $u}]
    set head(top) [expr {$ytop + 0.55}]
    set head(bottom) [expr {$ybot - 0.55}]
    set sign(top) 1
    set sign(bottom) -1
    set count [llength $slots]
    set links(top) {}
    set links(bottom) {}
    set jumps(top) {}
    set jumps(bottom) {}
    set tapped(top) {}
    set tapped(bottom) {}

    # Draw unit segments
    for {set p 0} {$p < $count} {incr p} {
        set xc [expr {$x0 + $p * $pitch + $half}]
        rect pres [expr {$xc - $half}] $ybot [expr {$xc + $half}] $ytop
        foreach end {top bottom} edge [list $ytop $ybot] {
            set s $sign($end)
            rect poly [expr {$xc - $half}] $edge [expr {$xc + $half}] [expr {$edge + $s * 0.43}]
            rect pc [expr {$xc - $half + 0.07}] [expr {$edge + $s * 0.20}] \
                [expr {$xc + $half - 0.07}] [expr {$edge + $s * 0.36}]
            rect m1 [expr {$xc - $half + 0.02}] [expr {$edge + $s * 0.15}] \
                [expr {$xc + $half - 0.02}] [expr {$edge + $s * 0.85}]
        }
    }

    # Walk each chain
    dict for {name chain} $chains {
        lassign $chain positions entry start_net end_net
        lappend tapped($entry) [list $start_net [lindex $positions 0]]
        for {set i 0} {$i < [llength $positions]} {incr i} {
            set exit [expr {$entry eq "top" ? "bottom" : "top"}]
            set here [lindex $positions $i]
            if {$i == [llength $positions] - 1} {
                lappend tapped($exit) [list $end_net $here]
            } else {
                set next [lindex $positions [expr {$i + 1}]]
                if {abs($next - $here) == 1} {
                    lappend links($exit) [list $here $next]
                } else {
                    lappend jumps($exit) [list [expr {min($here, $next)}] [expr {max($here, $next)}]]
                }
            }
            set entry $exit
        }
    }

    # Join neighbours at their heads
    foreach end {top bottom} {
        set s $sign($end)
        set edge [expr {$end eq "top" ? $ytop : $ybot}]
        foreach link $links($end) {
            lassign $link a b
            set xa [expr {$x0 + min($a, $b) * $pitch + $half}]
            set xb [expr {$x0 + max($a, $b) * $pitch + $half}]
            rect m1 $xa [expr {$edge + $s * 0.15}] $xb [expr {$edge + $s * 0.85}]
        }
    }

    # Jump over other segments on stacked tracks
    # Overlapping jumps take the next track, one metal level up each.
    foreach end {top bottom} {
        set s $sign($end)
        set track_ends {}
        foreach jump [lsort -integer -index 0 $jumps($end)] {
            lassign $jump a b
            set track 0
            while {$track < [llength $track_ends] && [lindex $track_ends $track] >= $a} { incr track }
            if {$track == [llength $track_ends]} { lappend track_ends $b } else { lset track_ends $track $b }
            set level [expr {$track + 2}]
            set y [expr {$head($end) + $s * (1.2 + $track * 1.0)}]
            set xa [expr {$x0 + $a * $pitch + $half}]
            set xb [expr {$x0 + $b * $pitch + $half}]
            foreach x [list $xa $xb] {
                stack $x $head($end) 1 $level
                wire m$level $x $head($end) $x $y
            }
            wire m$level $xa $y $xb $y
        }
        set tracks($end) [llength $track_ends]
    }

    # Tie dummies and every VSS end to the rails
    set result [dict create]
    foreach end {top bottom} {
        set s $sign($end)
        set nets [dict get $taps $end]
        set rail($end) [expr {$head($end) + $s * (1.2 + $tracks($end) + [llength $nets] + 0.3)}]
        dict set result rail_$end $rail($end)
    }
    for {set p 0} {$p < $count} {incr p} {
        if {[lindex $slots $p] eq "dummy"} {
            set xc [expr {$x0 + $p * $pitch + $half}]
            rect m1 [expr {$xc - $half + 0.02}] $rail(bottom) [expr {$xc + $half - 0.02}] $rail(top)
        }
    }

    # Bring the other ends out on the tap level
    foreach end {top bottom} {
        set s $sign($end)
        set level [expr {$tracks($end) + 2}]
        set order [dict get $taps $end]
        foreach tap $tapped($end) {
            lassign $tap net p
            set xc [expr {$x0 + $p * $pitch + $half}]
            if {$net eq "VSS"} {
                wire m1 $xc $head($end) $xc $rail($end) 0.6
                continue
            }
            set index [lsearch -exact $order $net]
            if {$index < 0} { error "tap net $net is missing from the $end order" }
            set y [expr {$head($end) + $s * (1.2 + $tracks($end) + $index)}]
            stack $xc $head($end) 1 $level
            wire m$level $xc $head($end) $xc $y
            if {[dict exists $result $net]} {
                lassign [dict get $result $net] layer ny xmin xmax
                dict set result $net [list m$level $y [expr {min($xmin, $xc)}] [expr {max($xmax, $xc)}]]
            } else {
                dict set result $net [list m$level $y $xc $xc]
            }
        }
    }
    dict for {net bus} $result {
        if {[string match rail_* $net]} continue
        lassign $bus layer y xmin xmax
        if {$xmax > $xmin} { wire $layer $xmin $y $xmax $y }
    }
    return $result
}

# Draw a row of MOS islands
# islands lists {device fingers}; devices maps a device to {source drain to_gate}.
# Real gates join on a metal1 bar on the gate side, dummies (device dummy) tie
# every terminal to the tie row beyond it. Source and drain strips run to
# metal2 buses on the other side, nearest first in bus_nets.
# Returns a dict: net -> {y xmin xmax} for each bus, plus gate bar and row extent.
proc mos_row {kind x0 ydiff w l islands devices bus_nets gate_side} {
    if {$kind eq "p"} {
        set diff hvpdiff; set contact hvpdc; set tie_diff hvnsd; set tie_contact hvnsc
    } else {
        set diff hvndiff; set contact hvndc; set tie_diff hvpsd; set tie_contact hvpsc
    }
    set g [expr {$gate_side eq "top" ? 1 : -1}]
    set b [expr {-$g}]
    set ybot $ydiff
    set ytop [expr {$ydiff + $w}]
    set gate_edge [expr {$g > 0 ? $ytop : $ybot}]
    set bus_edge [expr {$g > 0 ? $ybot : $ytop}]
    set pc_inner [expr {$gate_edge + $g * 0.30}]
    set pc_outer [expr {$gate_edge + $g * 0.46}]
    set bar_y [expr {$gate_edge + $g * 0.38}]
    set tie_y [expr {$gate_edge + $g * 1.6}]
    set strips {}
    set real_x {}
    set x $x0

    # Draw islands
    foreach island $islands {
        lassign $island device fingers
        set xs [expr {$x + 0.34}]
        set width [expr {0.68 + $fingers * $l + ($fingers - 1) * 0.38}]
        rect $diff $x $ybot [expr {$x + $width}] $ytop
        set gates {}
        for {set f 0} {$f < $fingers} {incr f} {
            set gx [expr {$x + 0.34 + $f * ($l + 0.38)}]
            lappend gates $gx
            if {$g > 0} {
                rect poly $gx [expr {$ybot - 0.2}] [expr {$gx + $l}] [expr {$ytop + 0.53}]
            } else {
                rect poly $gx [expr {$ybot - 0.53}] [expr {$gx + $l}] [expr {$ytop + 0.2}]
            }
            rect pc [expr {$gx + 0.07}] $pc_inner [expr {$gx + $l - 0.07}] $pc_outer
            rect m1 [expr {$gx + 0.02}] [expr {$pc_inner - $g * 0.05}] [expr {$gx + $l - 0.02}] [expr {$pc_outer + $g * 0.05}]
        }
        for {set k 0} {$k <= $fingers} {incr k} {
            set cx [expr {$x + 0.15 + $k * ($l + 0.38)}]
            rect $contact [expr {$cx - 0.08}] [expr {$ybot + 0.07}] [expr {$cx + 0.08}] [expr {$ytop - 0.07}]
            set role [expr {$k % 2 == 0 ? "source" : "drain"}]
            lappend strips [list $device $role $cx]
        }
        if {$device ne "dummy"} {
            lappend real_x $x [expr {$x + $width}]
        } else {
            # Tie a dummy's gates and diffusion to the tie row
            set first [expr {$x + 0.15}]
            set last [expr {$x + 0.15 + $fingers * ($l + 0.38)}]
            rect m1 [expr {$first - 0.15}] [expr {$pc_inner - $g * 0.05}] [expr {$last + 0.15}] [expr {$pc_outer + $g * 0.05}]
        }
        set x [expr {$x + $width + 0.6}]
    }
    set x_end [expr {$x - 0.6}]

    # Join real gates
    set bar_left [expr {[tcl::mathfunc::min {*}$real_x] + 0.2}]
    set bar_right [expr {[tcl::mathfunc::max {*}$real_x] - 0.2}]
    rect m1 $bar_left [expr {$pc_inner - $g * 0.05}] $bar_right [expr {$pc_outer + $g * 0.05}]

    # Run strips to their buses
    set result [dict create]
    set index 0
    foreach net $bus_nets {
        dict set result $net [list [expr {$bus_edge + $b * (1.0 + $index * 0.9)}] 1e9 -1e9]
        incr index
    }
    foreach strip $strips {
        lassign $strip device role cx
        set inner [expr {$bus_edge - $b * 0.02}]
        if {$device eq "dummy"} {
            rect m1 [expr {$cx - 0.15}] [expr {$gate_edge - $g * 0.02}] [expr {$cx + 0.15}] $tie_y
            rect m1 [expr {$cx - 0.15}] $inner [expr {$cx + 0.15}] [expr {$gate_edge - $g * 0.02}]
            continue
        }
        lassign [dict get $devices $device] source drain to_gate
        set net [expr {$role eq "source" ? $source : $drain}]
        lassign [dict get $result $net] y xmin xmax
        rect m1 [expr {$cx - 0.15}] [expr {$gate_edge - $g * 0.02}] [expr {$cx + 0.15}] [expr {$y - $b * 0.2}]
        stack $cx $y 1 2
        dict set result $net [list $y [expr {min($xmin, $cx)}] [expr {max($xmax, $cx)}]]
        if {$role eq "drain" && $to_gate} {
            set gap 0.23
            rect m1 [expr {$cx - $gap}] [expr {$gate_edge - $g * 0.02}] [expr {$cx + $gap}] $bar_y
        }
    }
    dict for {net bus} $result {
        lassign $bus y xmin xmax
        if {$xmax > $xmin} { wire m2 $xmin $y $xmax $y }
    }

    # Draw the tie row
    tie_row $tie_diff $tie_contact [expr {$x0 - 0.6}] [expr {$x_end + 0.6}] $tie_y
    dict set result gate_bar [list $bar_y $bar_left $bar_right]
    dict set result extent [list $x0 $x_end [expr {min($tie_y, $bus_edge) - 0.4}] [expr {max($tie_y, $bus_edge) + 0.4}]]
    dict set result tie_y $tie_y
    return $result
}

# Order islands ABBA for two devices of equal size
proc paired_pattern {a b islands_each} {
    set pattern {}
    for {set k 0} {$k < 2 * $islands_each} {incr k} {
        lappend pattern [expr {($k % 4 == 0 || $k % 4 == 3) ? $a : $b}]
    }
    return $pattern
}

# Paint a box at once, for the layers that the queue does not carry
proc paint_box {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Label a port on metal at a point
proc port_label {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Write the top cell's GDS for the make rule
# Magic leaves a failed contact or via out of the GDS and logs it only as a
# feedback entry, so every entry is printed for the make rule to refuse.
proc write_cell {name} {
    select top cell
    set bounds [box values]
    puts "Cell size [expr {[lindex $bounds 2] - [lindex $bounds 0]}] x [expr {[lindex $bounds 3] - [lindex $bounds 1]}] um"
    set path [file join $::out_dir ${name}_magic.gds]
    gds write $path
    for {set k 1} {$k <= [feedback count]} {incr k} {
        feedback find $k
        puts "feedback at [box values]: [feedback why]"
    }
    puts "Wrote $path"
}
