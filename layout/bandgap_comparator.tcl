# Bandgap comparator core layout

# Set the device sizes and counts
# Lengths and widths are in um. Each resistor array has one unit length.
set rs_unit_length 11.5
set r_unit_length 2.875
set res_width 1.0
set res_pitch 2.0
set r1_units 16
set r2_units 93
set rs_units 22
set mirror_w 16.0
set mirror_l 4.0
set mirror_fingers 4
set cascode_w 4.0
set cascode_l 0.5
set cascode_fingers 4
set clamp_w 1.0
set clamp_l 0.5
set q1_units 128
set q2_units 32
set hbt_columns 16
set hbt_rows 10

# Set the output paths
set root [file dirname [file dirname [file normalize [info script]]]]
set out_dir [file join $root build layout]
file mkdir $out_dir
set kit_gds [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_pr gds sg13g2_pr.gds]

# Define the drawing helpers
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

# Draw a resistor array
# slots lists the chain of each unit position (dummy for a shorted dummy).
# chains maps a name to {positions start_end start_net end_net}.
# taps maps an end to the order of its tap nets, nearest first.
# Returns a dict of tap buses: net -> {layer y xmin xmax} and rail heights.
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

# Read the kit's npn13G2 cell and open the core
# The cell is kept as the kit draws it, because Magic's own npn generator
# writes GDS that the kit's DRC deck refuses.
gds readonly true
gds read $kit_gds
load bandgap_comparator -silent
box values 0 0 0 0
set x0 0.0

# Check the counts the patterns need
if {$mirror_fingers % 2 || $cascode_fingers % 2} { error "mirror and cascode need an even finger count" }
if {$r1_units % 2} { error "R1 needs an even unit count to sit in two halves" }
if {$rs_units % 2} { error "RS1 and RS2 need an even unit count to end beside the mirror" }
if {$q1_units + $q2_units != $hbt_columns * $hbt_rows} { error "HBT units do not fill the array" }

# Place RS1 and RS2 as ABBA pairs
puts "Placing RS1 and RS2"
set rs_slots [concat dummy [paired_pattern rs1 rs2 $rs_units] dummy]
set rs_chains [dict create]
foreach name {rs1 rs2} net {s1 s2} {
    set positions [lsearch -all -exact $rs_slots $name]
    dict set rs_chains $name [list $positions bottom VDD $net]
}
set rs_bottom [expr {-$rs_unit_length}]
set rs [resistor_array $x0 $rs_bottom $rs_unit_length $rs_slots $rs_chains {top {} bottom {s1 s2 VDD}}]
set rs_width [expr {[llength $rs_slots] * $res_pitch}]
set y_cursor [expr {[dict get $rs rail_bottom] - 3.0}]
foreach end {top bottom} {
    tie_row psd psc [expr {$x0 - 7.0}] [expr {$x0 + $rs_width}] [dict get $rs rail_$end]
}

# Place the mirror pair with dummies at both ends
puts "Placing MP1 and MP2"
set mirror_finger_w [expr {$mirror_w / $mirror_fingers}]
set islands [list {dummy 1}]
foreach device [paired_pattern mp1 mp2 [expr {$mirror_fingers / 2}]] { lappend islands [list $device 2] }
lappend islands {dummy 1}
set mirror_devices [dict create mp1 {s1 out 0} mp2 {s2 d2 1}]
set mirror_top [expr {$y_cursor - 2.6}]
set mirror [mos_row p $x0 [expr {$mirror_top - $mirror_finger_w}] $mirror_finger_w $mirror_l \
    $islands $mirror_devices {s1 s2 out d2} top]
lassign [dict get $mirror extent] mx1 mx2 my1 my2
rect nwell [expr {$mx1 - 1.6}] [expr {$mirror_top - $mirror_finger_w - 1.0}] [expr {$mx2 + 1.6}] [expr {$my2 + 1.0}]
set y_cursor [expr {[lindex [dict get $mirror d2] 0] - 1.4}]

# Place the cascode pair and the clamp
puts "Placing MC1, MC2 and MCL"
set cascode_finger_w [expr {$cascode_w / $cascode_fingers}]
set islands [list {dummy 1}]
foreach device [paired_pattern mc1 mc2 [expr {$cascode_fingers / 2}]] { lappend islands [list $device 2] }
lappend islands {dummy 1}
set clamp_islands [list [list mcl 1] {dummy 1}]
set cascode_devices [dict create mc1 {c1 out 0} mc2 {c2 d2 0} mcl {out VDD 0}]
set cascode_top [expr {$y_cursor - 4 * 0.9 - 1.0}]
set cascode [mos_row n $x0 [expr {$cascode_top - $cascode_finger_w}] $cascode_finger_w $cascode_l \
    $islands $cascode_devices {out d2 c1 c2} bottom]
lassign [dict get $cascode extent] cx1 cx2 cy1 cy2
set clamp [mos_row n [expr {$cx2 + 2.0}] [expr {$cascode_top - $clamp_w}] $clamp_w $clamp_l \
    $clamp_islands $cascode_devices {out VDD} bottom]
set y_cursor [expr {min($cy1, [lindex [dict get $clamp extent] 2]) - 3.0}]

# Place the HBT array with a ring of dummies
# Q2 takes every fifth unit on a diagonal pattern whose phase is chosen so that
# the set is point symmetric about the array centre.
puts "Placing Q1 and Q2"
set hbt_pitch_x 6.7
set hbt_pitch_y 7.11
set all_columns [expr {$hbt_columns + 2}]
set all_rows [expr {$hbt_rows + 2}]
set ratio [expr {($q1_units + $q2_units) / $q2_units}]
set phase -1
for {set k 0} {$k < $ratio} {incr k} {
    set count 0
    set symmetric 1
    for {set j 0} {$j < $hbt_rows} {incr j} {
        for {set i 0} {$i < $hbt_columns} {incr i} {
            if {($i + 2 * $j) % $ratio == $k} {
                incr count
                set mirror_i [expr {$hbt_columns - 1 - $i}]
                set mirror_j [expr {$hbt_rows - 1 - $j}]
                if {($mirror_i + 2 * $mirror_j) % $ratio != $k} { set symmetric 0 }
            }
        }
    }
    if {$count == $q2_units && $symmetric} { set phase $k; break }
}
if {$phase < 0} { error "no point-symmetric Q2 pattern for these counts" }

set array_left $x0
set array_right [expr {$x0 + $all_columns * $hbt_pitch_x}]
set array_top [expr {$y_cursor - 3.0}]
set array_bottom [expr {$array_top - $all_rows * $hbt_pitch_y}]
proc hbt_x {c} { return [expr {$::array_left + 3.35 + $c * $::hbt_pitch_x}] }
proc hbt_y {r} { return [expr {$::array_bottom + 3.33 + $r * $::hbt_pitch_y}] }
set trunk_nets {e1 e c1 c2 base}
foreach net $trunk_nets k {0 1 2 3 4} { set trunk($net) [expr {$array_right + 3.0 + $k * 1.0}] }

for {set r 0} {$r < $all_rows} {incr r} {
    for {set c 0} {$c < $all_columns} {incr c} {
        set x [hbt_x $c]
        set y [hbt_y $r]
        box values 0 0 0 0
        getcell npn13G2 child 0 0 parent ${x}um ${y}um
        set dummy_row [expr {$r == 0 || $r == $all_rows - 1}]
        set dummy_column [expr {$c == 0 || $c == $all_columns - 1}]
        if {$dummy_row || $dummy_column} {
            # Short a dummy's emitter, base and collector in metal1
            rect m1 [expr {$x - 0.35}] [expr {$y - 1.26}] [expr {$x + 0.35}] [expr {$y + 1.25}]
            continue
        }
        set j [expr {$r - 1}]
        set i [expr {$c - 1}]
        if {($i + 2 * $j) % $ratio == $phase} {
            set emitter_y [expr {$y + 0.425}]; set collector_y [expr {$y + 2.85}]
        } else {
            set emitter_y [expr {$y - 0.425}]; set collector_y [expr {$y + 1.85}]
        }
        stack $x $emitter_y 2 3
        rect m1 [expr {$x - 0.5}] [expr {$y + 1.01}] [expr {$x + 0.5}] [expr {$y + 1.45}]
        stack $x [expr {$y + 1.25}] 1 2
        wire m2 $x [expr {$y + 1.25}] $x $collector_y
        stack $x $collector_y 2 3
    }
}

# Run the row buses out to the trunks
set first_x [hbt_x 1]
set last_x [hbt_x $hbt_columns]
for {set r 1} {$r <= $hbt_rows} {incr r} {
    set y [hbt_y $r]
    wire m3 [expr {$first_x - 0.3}] [expr {$y - 0.425}] $trunk(e1) [expr {$y - 0.425}] 0.45
    wire m3 [expr {$first_x - 0.3}] [expr {$y + 0.425}] $trunk(e) [expr {$y + 0.425}] 0.45
    wire m3 [expr {$first_x - 0.3}] [expr {$y + 1.85}] $trunk(c1) [expr {$y + 1.85}] 0.5
    wire m3 [expr {$first_x - 0.3}] [expr {$y + 2.85}] $trunk(c2) [expr {$y + 2.85}] 0.5
    wire m1 [expr {$first_x - 0.975}] [expr {$y - 1.14}] [expr {$last_x + 2.5}] [expr {$y - 1.14}] 0.24
    stack [expr {$last_x + 2.5}] [expr {$y - 1.2}] 1 3
    wire m3 [expr {$last_x + 2.5}] [expr {$y - 1.2}] $trunk(base) [expr {$y - 1.2}] 0.5
    foreach net {e1 e c1 c2 base} offset {-0.425 0.425 1.85 2.85 -1.2} {
        stack $trunk($net) [expr {$y + $offset}] 2 3
    }
}

# Tie the dummy ring to VSS
set ring_left [expr {$array_left - 1.2}]
set ring_right [expr {$array_right + 1.2}]
set ring_top [expr {$array_top + 1.2}]
set ring_bottom [expr {$array_bottom - 1.2}]
foreach c [list 0 [expr {$all_columns - 1}]] {
    wire m1 [hbt_x $c] $ring_bottom [hbt_x $c] $ring_top 0.7
}
foreach r [list 0 [expr {$all_rows - 1}]] {
    wire m1 [hbt_x 0] [expr {[hbt_y $r] - 1.14}] [hbt_x [expr {$all_columns - 1}]] [expr {[hbt_y $r] - 1.14}] 0.24
}
tie_row psd psc [expr {$x0 - 7.0}] [expr {$ring_right + 0.4}] $ring_top
tie_row psd psc [expr {$x0 - 7.0}] [expr {$ring_right + 0.4}] $ring_bottom
tie_column psd psc $ring_left [expr {$ring_bottom + 0.4}] [expr {$ring_top - 0.4}]
tie_column psd psc $ring_right [expr {$ring_bottom + 0.4}] [expr {$ring_top - 0.4}]
set y_cursor [expr {$ring_bottom - 1.5}]

# Place R1 and R2 with R1 around one central R2 unit, or two for an even R2
puts "Placing R1 and R2"
set centre [expr {$r2_units % 2 ? 1 : 2}]
set side [expr {($r2_units - $centre) / 2}]
set r_slots [list dummy]
for {set k 0} {$k < $side} {incr k} { lappend r_slots r2 }
for {set k 0} {$k < $r1_units / 2} {incr k} { lappend r_slots r1 }
for {set k 0} {$k < $centre} {incr k} { lappend r_slots r2 }
for {set k 0} {$k < $r1_units / 2} {incr k} { lappend r_slots r1 }
for {set k 0} {$k < $side} {incr k} { lappend r_slots r2 }
lappend r_slots dummy
set r_chains [dict create \
    r1 [list [lreverse [lsearch -all -exact $r_slots r1]] top e1 e] \
    r2 [list [lsearch -all -exact $r_slots r2] top e VSS]]
set r_head_to_rail 5.5
set r_bottom [expr {$y_cursor - 0.55 - $r_head_to_rail - $r_unit_length}]
set rr [resistor_array $x0 $r_bottom $r_unit_length $r_slots $r_chains {top {e1 e} bottom {}}]
set r_width [expr {[llength $r_slots] * $res_pitch}]
foreach end {top bottom} {
    tie_row psd psc [expr {$x0 - 7.0}] [expr {$x0 + $r_width}] [dict get $rr rail_$end]
}

# Bring the emitter nodes to the HBT trunks
foreach net {e1 e} {
    lassign [dict get $rr $net] layer y xmin xmax
    set level [string index $layer 1]
    wire $layer $xmin $y $trunk($net) $y
    stack $trunk($net) $y 2 $level
    set row_y [expr {[hbt_y $hbt_rows] + ($net eq "e1" ? -0.425 : 0.425)}]
    wire m2 $trunk($net) $y $trunk($net) $row_y
}
set base_top [expr {[hbt_y $hbt_rows] - 1.2}]
set base_bottom [expr {[hbt_y 1] - 1.2}]
wire m2 $trunk(base) $base_bottom $trunk(base) $base_top

# Bring the collectors up to the cascode sources
foreach net {c1 c2} {
    lassign [dict get $cascode $net] y xmin xmax
    wire m2 $xmin $y $trunk($net) $y
    set offset [expr {$net eq "c1" ? 1.85 : 2.85}]
    wire m2 $trunk($net) $y $trunk($net) [expr {[hbt_y 1] + $offset}]
}

# Join the mirror and cascode drains on the left
foreach net {out d2} lane [list [expr {$x0 - 2.0}] [expr {$x0 - 3.0}]] {
    lassign [dict get $mirror $net] upper_y upper_min
    lassign [dict get $cascode $net] lower_y lower_min
    wire m2 $lane $upper_y $upper_min $upper_y
    wire m2 $lane $lower_y $lower_min $lower_y
    stack $lane $upper_y 2 3
    stack $lane $lower_y 2 3
    wire m3 $lane $upper_y $lane $lower_y
}

# Join the clamp to the cascode row
lassign [dict get $cascode out] out_y out_min out_max
lassign [dict get $clamp out] clamp_out_y clamp_out_min clamp_out_max
wire m2 $out_max $out_y $clamp_out_min $clamp_out_y
lassign [dict get $cascode gate_bar] bar_y bar_left bar_right
lassign [dict get $clamp gate_bar] clamp_bar_y clamp_bar_left clamp_bar_right
stack $bar_right $bar_y 1 2
stack $clamp_bar_left $clamp_bar_y 1 2
wire m2 $bar_right $bar_y $clamp_bar_left $bar_y
wire m2 $clamp_bar_left $bar_y $clamp_bar_left $clamp_bar_y
lassign [dict get $clamp extent] clamp_left clamp_right
set clamp_tie_y [dict get $clamp tie_y]
wire m1 [expr {$clamp_right + 0.3}] $clamp_tie_y [expr {$clamp_right + 0.3}] $ring_top 0.6
wire m1 [expr {$x0 - 7.0}] [dict get $cascode tie_y] $x0 [dict get $cascode tie_y] 0.6

# Feed VDD from the RS taps to the well ties and the clamp
lassign [dict get $rs VDD] layer vdd_y vdd_min vdd_max
set vdd_lane [expr {($vdd_min + $vdd_max) / 2.0}]
set mirror_tie_y [dict get $mirror tie_y]
lassign [dict get $clamp VDD] clamp_vdd_y clamp_vdd_min clamp_vdd_max
wire m3 $vdd_lane $vdd_y $vdd_lane $mirror_tie_y
stack $vdd_lane $mirror_tie_y 1 3
stack $clamp_vdd_min $clamp_vdd_y 2 3
wire m3 $clamp_vdd_min $clamp_vdd_y $clamp_vdd_min $mirror_tie_y
stack $clamp_vdd_min $mirror_tie_y 1 3

# Feed the mirror sources from the RS ends
foreach net {s1 s2} {
    lassign [dict get $rs $net] layer tap_y tap_x
    lassign [dict get $mirror $net] bus_y bus_min bus_max
    wire m3 $tap_x $tap_y $tap_x $bus_y
    wire m2 $bus_max $bus_y $tap_x $bus_y
    stack $tap_x $bus_y 2 3
}

# Draw the VSS spine
set spine_x [expr {$x0 - 6.0}]
wire m1 $spine_x [dict get $rr rail_bottom] $spine_x [dict get $rs rail_top] 2.0

# Paint everything
puts "Painting"
flush_paint

# Label the ports
proc port_label {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
port_label VDD m1 [expr {$x0 + 1.0}] $mirror_tie_y
port_label VSS m1 $spine_x [expr {$array_top + 1.2}]
port_label base m2 $trunk(base) [expr {$base_top - 3.0}]
port_label casc m1 [expr {($bar_left + $bar_right) / 2.0}] $bar_y
port_label out m2 [expr {$x0 - 1.0}] $out_y

# Write the GDS
select top cell
set bounds [box values]
puts "Core size [expr {[lindex $bounds 2] - [lindex $bounds 0]}] x [expr {[lindex $bounds 3] - [lindex $bounds 1]}] um"
gds write [file join $out_dir bandgap_comparator_magic.gds]
puts "Wrote [file join $out_dir bandgap_comparator_magic.gds]"
quit -noprompt
