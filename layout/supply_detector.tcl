# Supply detector layout

# Set the device sizes
# Lengths and widths are in um. R1 is one rppd snake of equal legs.
set r1_width 0.5
set r1_leg 100.0
set r1_legs 77
set r1_gap 0.18
set stack_w 1.0
set stack_l 2.5
set switch_w 0.5
set switch_l 0.5
set sink_w 0.5
set sink_l 10.0
set inverter_pw 1.0
set inverter_nw 0.5
set inverter_l 1.0
set group_gap 1.4

# Read the drawing helpers
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Open the cell
open_cell supply_detector

# Draw an rppd snake with its legs upright
# The legs run from ybot to ybot + leg and turn through bridges one width
# high, so that Magic's centre line is the kit's l + b (l + 2 w + ps) plus
# twice reach. The end legs run on by reach to take their heads clear of the
# SalBlock that Magic grows 0.2 um around the next bridge.
# Returns the head contact centres {x y} of the first and the last leg.
proc snake {x0 ybot w leg legs gap {reach 0.8}} {
    set pitch [expr {$w + $gap}]
    set ytop [expr {$ybot + $leg}]
    for {set i 0} {$i < $legs} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        rect pres $x $ybot [expr {$x + $w}] $ytop
        if {$i == $legs - 1} break
        if {$i % 2 == 0} {
            rect pres $x $ytop [expr {$x + $pitch + $w}] [expr {$ytop + $w}]
        } else {
            rect pres $x [expr {$ybot - $w}] [expr {$x + $pitch + $w}] $ybot
        }
    }
    set last_x [expr {$x0 + ($legs - 1) * $pitch}]
    set last_end [expr {($legs - 1) % 2 == 0 ? "top" : "bottom"}]
    set heads {}
    foreach x [list $x0 $last_x] end [list bottom $last_end] {
        set s [expr {$end eq "top" ? 1 : -1}]
        set edge [expr {($end eq "top" ? $ytop : $ybot) + $s * $reach}]
        rect pres $x [expr {$edge - $s * $reach}] [expr {$x + $w}] $edge
        rect poly $x $edge [expr {$x + $w}] [expr {$edge + $s * 0.43}]
        rect pc [expr {$x + 0.07}] [expr {$edge + $s * 0.20}] [expr {$x + $w - 0.07}] [expr {$edge + $s * 0.36}]
        rect m1 [expr {$x + 0.02}] [expr {$edge + $s * 0.15}] [expr {$x + $w - 0.02}] [expr {$edge + $s * 0.85}]
        lappend heads [list [expr {$x + $w / 2.0}] [expr {$edge + $s * 0.55}]]
    }
    return $heads
}

# Track the span of each bus line over every row
proc extend_line {net x} {
    if {[info exists ::line($net)]} {
        lassign $::line($net) xmin xmax
        set ::line($net) [list [expr {min($xmin, $x)}] [expr {max($xmax, $x)}]]
    } else {
        set ::line($net) [list $x $x]
    }
}

proc take_lines {row} {
    foreach net $::lines {
        lassign [dict get $row $net] y xmin xmax
        if {$xmax < $xmin} continue
        set ::line_y($net) $y
        extend_line $net $xmin
        extend_line $net $xmax
    }
}

# Join a gate bar to its bus line through metal3
proc gate_to_line {row x net} {
    set bar_y [lindex [dict get $row gate_bar] 0]
    set y $::line_y($net)
    stack $x $bar_y 1 3
    wire m3 $x $bar_y $x $y
    stack $x $y 2 3
    extend_line $net $x
}

# Share one band of bus lines between both kinds
# The PMOS rows sit above the band and count their lines downwards, the NMOS
# rows sit below it and count the same lines upwards, so that each net is one
# straight metal2 line from its PMOS strips to its NMOS strips.
set lines {VDD stack1 net1 net2 net3 bias low_rail valid_n valid net4 VSS}
set pmos_bottom 0.0
set nmos_top [expr {$pmos_bottom - 2.0 - 0.9 * ([llength $lines] - 1)}]

# Place the PMOS stacks M1-M3 and M5-M7
puts "Placing M1 to M7"
set x 0.0
set stack_pitch [expr {$stack_l + 1.28}]
set islands {{m1 1} {m2 1} {m3 1} {m5 1} {m6 1} {m7 1}}
set devices [dict create m1 {VDD stack1 0} m2 {stack1 net1 0} m3 {net1 bias 1} \
    m5 {VDD net2 0} m6 {net2 net3 0} m7 {net3 low_rail 0}]
set stacks [mos_row p $x $pmos_bottom $stack_w $stack_l $islands $devices $lines top]
take_lines $stacks

# Place the hysteresis switch M4 and the PMOS of both inverters
set x [expr {[lindex [dict get $stacks extent] 1] + $group_gap}]
set switch [mos_row p $x $pmos_bottom $switch_w $switch_l {{m4 1}} {m4 {VDD stack1 0}} $lines top]
take_lines $switch
set x [expr {[lindex [dict get $switch extent] 1] + $group_gap}]
set first_p [mos_row p $x $pmos_bottom $inverter_pw $inverter_l {{m10 1}} {m10 {VDD valid 0}} $lines top]
take_lines $first_p
set x [expr {[lindex [dict get $first_p extent] 1] + $group_gap}]
set second_p [mos_row p $x $pmos_bottom $inverter_pw $inverter_l {{m12 1}} {m12 {VDD valid_n 0}} $lines top]
take_lines $second_p
set pmos_right [lindex [dict get $second_p extent] 1]
set pmos_tie_y [dict get $stacks tie_y]

# Ring the PMOS in their n-well
# The ring's top row lies on the rows' own well ties.
set nring_left -1.4
set nring_right [expr {$pmos_right + 1.4}]
set nring_bottom [expr {$nmos_top + 0.4}]
tie_ring hvnsd hvnsc $nring_left $nring_bottom $nring_right $pmos_tie_y
set well_left [expr {$nring_left - 1.4}]
set well_right [expr {$nring_right + 1.4}]
set well_bottom [expr {$nring_bottom - 1.4}]
set well_top [expr {$pmos_tie_y + 1.4}]
rect nwell $well_left $well_bottom $well_right $well_top

# Place the NMOS sinks M9 and M8 and the NMOS of both inverters
puts "Placing M8 to M13"
set lines_up [lreverse $lines]
set nmos_left [expr {$well_right + 2.8}]
set x $nmos_left
set sink [mos_row n $x [expr {$nmos_top - $sink_w}] $sink_w $sink_l {{m9 1} {m8 1}} \
    [dict create m9 {VSS net4 0} m8 {net4 low_rail 0}] $lines_up bottom]
take_lines $sink
set x [expr {[lindex [dict get $sink extent] 1] + $group_gap}]
set first_n [mos_row n $x [expr {$nmos_top - $inverter_nw}] $inverter_nw $inverter_l {{m11 1}} \
    {m11 {VSS valid 0}} $lines_up bottom]
take_lines $first_n
set x [expr {[lindex [dict get $first_n extent] 1] + $group_gap}]
set second_n [mos_row n $x [expr {$nmos_top - $inverter_nw}] $inverter_nw $inverter_l {{m13 1}} \
    {m13 {VSS valid_n 0}} $lines_up bottom]
take_lines $second_n
set nmos_right [lindex [dict get $second_n extent] 1]
set nmos_tie_y [dict get $sink tie_y]

# Join the gates to their lines
# Each landing sits at the middle of a gate, clear of the source strips
# that carry the rails to the ties.
proc gate_middle {island_x l} { return [expr {$island_x + 0.34 + $l / 2.0}] }
gate_to_line $stacks [gate_middle $stack_pitch $stack_l] bias
foreach row [list $switch $first_p $second_p $sink $first_n $second_n] \
        net {valid_n low_rail valid bias low_rail valid} \
        l [list $switch_l $inverter_l $inverter_l $sink_l $inverter_l $inverter_l] {
    set island_x [lindex [dict get $row extent] 0]
    gate_to_line $row [gate_middle $island_x $l] $net
}

# Draw the bus lines across every row
foreach net $lines {
    if {![info exists line($net)]} continue
    lassign $line($net) xmin xmax
    if {$xmax > $xmin} { wire m2 $xmin $line_y($net) $xmax $line_y($net) }
}

# Tie the rails to the rings from the source strips
# Metal2 crosses the rows here, because the gate bars block metal1.
foreach row [list $stacks $first_p $second_p] {
    set island_x [lindex [dict get $row extent] 0]
    set source_x [expr {$island_x + 0.15}]
    wire m2 $source_x $line_y(VDD) $source_x $pmos_tie_y
    stack $source_x $pmos_tie_y 1 2
}
set m5_source [expr {3 * $stack_pitch + 0.15}]
wire m2 $m5_source $line_y(VDD) $m5_source $pmos_tie_y
stack $m5_source $pmos_tie_y 1 2
foreach row [list $sink $first_n $second_n] {
    set island_x [lindex [dict get $row extent] 0]
    set source_x [expr {$island_x + 0.15}]
    wire m2 $source_x $line_y(VSS) $source_x $nmos_tie_y
    stack $source_x $nmos_tie_y 1 2
}

# Ring the cell with substrate ties
# A row on the NMOS ties separates the transistors from R1, and a column
# separates the n-well from the NMOS.
set outer_left [expr {$well_left - 2.0}]
set outer_right [expr {$nmos_right + 2.0}]
set outer_top [expr {$well_top + 1.4}]
set r1_pitch [expr {$r1_width + $r1_gap}]
set r1_span [expr {($r1_legs - 1) * $r1_pitch + $r1_width}]
set r1_top [expr {$nmos_tie_y - 3.7}]
set r1_bottom [expr {$r1_top - $r1_leg}]
set outer_bottom [expr {$r1_bottom - 3.3}]
tie_ring hvpsd hvpsc $outer_left $outer_bottom $outer_right $outer_top
tie_row hvpsd hvpsc [expr {$outer_left + 0.4}] [expr {$outer_right - 0.4}] $nmos_tie_y
set column_x [expr {$well_right + 1.4}]
tie_column hvpsd hvpsc $column_x [expr {$nmos_tie_y + 0.4}] [expr {$outer_top - 0.4}]
rect m1 [expr {$column_x - 0.3}] [expr {$nmos_tie_y}] [expr {$column_x + 0.3}] [expr {$nmos_tie_y + 0.6}]
rect m1 [expr {$column_x - 0.3}] [expr {$outer_top - 0.6}] [expr {$column_x + 0.3}] $outer_top

# Place R1 below the transistors
# Its last leg ends under the M8 gate, which takes bias straight up in metal2.
puts "Placing R1"
lassign [dict get $sink gate_bar] sink_bar_y sink_bar_left sink_bar_right
set r1_left [expr {$sink_bar_right - 3.0 - $r1_span}]
lassign [snake $r1_left $r1_bottom $r1_width $r1_leg $r1_legs $r1_gap] vss_head bias_head
lassign $bias_head head_x head_y
stack $head_x $head_y 1 2
wire m2 $head_x $head_y $head_x $sink_bar_y
stack $head_x $sink_bar_y 1 2
lassign $vss_head head_x head_y
wire m1 $head_x $head_y $head_x $outer_bottom 0.6

# Paint everything
puts "Painting"
flush_paint

# Label the ports
port_label VDD m1 [expr {($nring_left + $nring_right) / 2.0}] $pmos_tie_y
port_label VSS m1 [expr {($outer_left + $outer_right) / 2.0}] $outer_top
lassign $line(valid) valid_min valid_max
port_label valid m2 [expr {($valid_min + $valid_max) / 2.0}] $line_y(valid)

# Write the GDS
write_cell supply_detector
quit -noprompt
