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

# Read the drawing helpers
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Read the kit's npn13G2 cell and open the core
# The cell is kept as the kit draws it, because Magic's own npn generator
# writes GDS that the kit's DRC deck refuses.
gds readonly true
gds read [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_pr gds sg13g2_pr.gds]
open_cell bandgap_comparator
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
port_label VDD m1 [expr {$x0 + 1.0}] $mirror_tie_y
port_label VSS m1 $spine_x [expr {$array_top + 1.2}]
port_label base m2 $trunk(base) [expr {$base_top - 3.0}]
port_label casc m1 [expr {($bar_left + $bar_right) / 2.0}] $bar_y
port_label out m2 [expr {$x0 - 1.0}] $out_y

# Write the GDS
write_cell bandgap_comparator
quit -noprompt
