# Level shifter drawing helpers

# Draw one diffusion island with gates in series
# nodes lists the net of each contact strip from left to right, gates the net
# of each gate between them. The source and drain side lies on the line edge,
# the gates are contacted on side g (1 above, -1 below). pc_place is centre or
# left, for a gate contact at one end of a long gate.
# Returns a dict: nodes -> {net x}, gates -> {net x y}, right -> x.
proc mos_island {kind x edge g w l nodes gates {pc_place centre}} {
    if {$kind eq "p"} { set diff hvpdiff; set contact hvpdc } else { set diff hvndiff; set contact hvndc }
    if {[llength $nodes] != [llength $gates] + 1} { error "mos_island needs one node more than gates" }
    set count [llength $gates]
    set far [expr {$edge + $g * $w}]
    set low [expr {min($edge, $far)}]
    set high [expr {max($edge, $far)}]
    set width [expr {0.68 + $count * $l + ($count - 1) * 0.38}]
    rect $diff $x $low [expr {$x + $width}] $high

    # Contact every strip
    set node_list {}
    for {set k 0} {$k <= $count} {incr k} {
        set cx [expr {$x + 0.15 + $k * ($l + 0.38)}]
        rect $contact [expr {$cx - 0.08}] [expr {$low + 0.07}] [expr {$cx + 0.08}] [expr {$high - 0.07}]
        rect m1 [expr {$cx - 0.15}] [expr {$low + 0.02}] [expr {$cx + 0.15}] [expr {$high - 0.02}]
        lappend node_list [list [lindex $nodes $k] $cx]
    }

    # Draw gates with their contacts beyond the far edge
    set gate_list {}
    set contact_width [expr {min($l, 1.0)}]
    for {set f 0} {$f < $count} {incr f} {
        set gx [expr {$x + 0.34 + $f * ($l + 0.38)}]
        rect poly $gx [expr {$edge - $g * 0.2}] [expr {$gx + $l}] [expr {$far + $g * 0.53}]
        set left [expr {$pc_place eq "left" ? $gx : $gx + ($l - $contact_width) / 2.0}]
        set right [expr {$left + $contact_width}]
        rect pc [expr {$left + 0.07}] [expr {$far + $g * 0.30}] [expr {$right - 0.07}] [expr {$far + $g * 0.46}]
        rect m1 [expr {$left + 0.02}] [expr {$far + $g * 0.25}] [expr {$right - 0.02}] [expr {$far + $g * 0.51}]
        lappend gate_list [list [lindex $gates $f] [expr {($left + $right) / 2.0}] [expr {$far + $g * 0.38}]]
    }
    return [dict create nodes $node_list gates $gate_list right [expr {$x + $width}]]
}

# Place a row of islands with a fixed gap
# Each entry is {x w l nodes gates}, and an x of {} follows the previous island.
# Returns a dict: nodes, gates and right, the last island's right edge.
proc mos_line {kind x0 edge g entries} {
    set pins {nodes {} gates {} right 0}
    set x $x0
    foreach entry $entries {
        lassign $entry at w l nodes gates
        if {$at ne ""} { set x $at }
        set island [mos_island $kind $x $edge $g $w $l $nodes $gates]
        dict lappend pins nodes {*}[dict get $island nodes]
        dict lappend pins gates {*}[dict get $island gates]
        dict set pins right [dict get $island right]
        set x [expr {[dict get $island right] + 0.6}]
    }
    return $pins
}

# Run pins to their tracks
# tracks maps a net to its track y, and rails maps a net to the y of the tie
# row that it joins directly in metal1. Track spans grow in spans(net,y).
proc to_tracks {pins from_y tracks rails spans_name} {
    upvar $spans_name spans
    foreach pin $pins {
        lassign $pin net x y
        if {$y eq ""} { set y $from_y }
        if {[dict exists $rails $net]} {
            wire m1 $x $y $x [dict get $rails $net] 0.3
            continue
        }
        if {![dict exists $tracks $net]} continue
        set ty [dict get $tracks $net]
        wire m1 $x $y $x $ty 0.3
        stack $x $ty 1 2
        span_add spans $net $ty $x
    }
}

# Grow the span of a net's track
proc span_add {spans_name net y x} {
    upvar $spans_name spans
    set key [list $net $y]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] xmin xmax
        dict set spans $key [list [expr {min($xmin, $x)}] [expr {max($xmax, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}

# Drop each spine through the tracks of its net
# spine maps a net to the x of its metal3 spine.
proc drop_spines {spine spans_name} {
    upvar $spans_name spans
    dict for {net x} $spine {
        set ys {}
        dict for {key extent} $spans {
            lassign $key track_net y
            if {$track_net ne $net} continue
            lappend ys $y
            span_add spans $net $y $x
            stack $x $y 2 3
        }
        if {[llength $ys] < 2} { error "spine $net meets fewer than two tracks" }
        wire m3 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
    }
}

# Draw the tracks, checking that nets sharing a line stay apart
proc draw_tracks {spans} {
    set lines [dict create]
    dict for {key extent} $spans {
        lassign $key net y
        lassign $extent xmin xmax
        if {[dict exists $lines $y]} {
            foreach other [dict get $lines $y] {
                lassign $other other_net other_min other_max
                if {$xmin < $other_max + 1.0 && $other_min < $xmax + 1.0} {
                    error "tracks of $net and $other_net overlap at y $y"
                }
            }
        }
        dict lappend lines $y [list $net $xmin $xmax]
        if {$xmax > $xmin} { wire m2 $xmin $y $xmax $y }
    }
}
