# Divider layout

# Set the string from the schematic
# Every resistor of the string is drawn as whole units of one length and one
# stub for the rest. The stubs are the exception to the one-unit rule: the
# 0.95 um switch compensation of each trim segment, the half-LSB segment and
# the remainders of RH, RTOP, RMID and RBOT. They sit together at the centre
# of the row. RCASC, the filter between the string's tap and casc, needs no
# match: it is a meander of shorter units beside the row.
set res_width 1.0
set res_pitch 2.0
# 23.15 um leaves 63 units a side, where the interleave below finds a
# free unit to balance RBOT (23.33 um left 62 and none)
set unit_length 23.15
set lengths {
    RH 111.93 RT4 187.59 RT3 94.27 RT2 47.61 RT1 24.28 RT0 12.62
    RHALF 6.78 RTOP 418.97 RMID 1083.69 RBOT 1000.06
}
set side_units 63
set rcasc_units 100
set rcasc_length 20.0
set track_pitch 0.8
set track_width 0.3
set switch_w 20.0
set switch_l 0.45
set logic_pw 1.0
set logic_nw 0.5
set logic_l 0.45
set cell_pitch 3.2
set cap_size 14.0

# Read the drawing helpers
source [file join [file dirname [file normalize [info script]]] draw.tcl]

open_cell divider
set x0 0.0

# Split every resistor into units and a stub
foreach {name length} $lengths {
    set units($name) [expr {int(floor($length / $unit_length + 1e-9))}]
    set stub($name) [snap [expr {$length - $units($name) * $unit_length}]]
    if {$stub($name) < 0.5} { error "$name leaves a stub of $stub($name) um, under the 0.5 um SalBlock rule" }
}
set upper_units 0
foreach name {RH RT4 RT3 RT2 RT1 RT0 RHALF RTOP RMID} { incr upper_units $units($name) }
if {$units(RBOT) + $upper_units != 2 * $side_units} { error "the units do not fill both sides" }

# Lay out the central block
# Dummies flank the stubs, and one more sits under the VDD drop to the
# switches. The block needs an odd slot count, so that the unit distances
# from its centre are whole pitches and the two sums below can be equal.
set centre_slots {dummy RMID RBOT vdd RH RT4 RT3 RT2 RT1 RT0 RHALF RTOP dummy}
set centre_count [llength $centre_slots]
if {$centre_count % 2 == 0} { error "the central block needs an odd slot count" }
set reach [expr {($centre_count + 1) / 2}]

# Interleave RBOT with the upper string
# Counting out from the central block, every third unit on the left and the
# one before it on the right belong to RBOT. One more RBOT unit on the right
# makes the two sides' distance sums equal, so RBOT and the upper string
# share a centroid exactly.
foreach side {left right} phase {2 1} {
    set bottom($side) {}
    set upper($side) {}
    for {set j 0} {$j < $side_units} {incr j} {
        if {$j % 3 == $phase} { lappend bottom($side) $j } else { lappend upper($side) $j }
    }
}
set balance 0
foreach j $bottom(left) { incr balance [expr {$reach + $j}] }
foreach j $bottom(right) { incr balance [expr {-$reach - $j}] }
set extra [expr {$balance - $reach}]
set at [lsearch -exact $upper(right) $extra]
if {$at < 0} { error "no free unit at distance $extra to balance RBOT" }
set upper(right) [lreplace $upper(right) $at $at]
set bottom(right) [lsort -integer [concat $bottom(right) $extra]]
if {[llength $bottom(left)] + [llength $bottom(right)] != $units(RBOT)} { error "RBOT has the wrong unit count" }

# Number the slots from the left
proc left_slot {j} { return [expr {$::side_units - $j}] }
proc right_slot {j} { return [expr {$::side_units + 1 + $::centre_count + $j}] }
proc slot_x {slot} { return [expr {$::x0 + $slot * $::res_pitch + $::res_width / 2.0}] }
set slot_count [expr {2 * $side_units + $centre_count + 2}]
set dummy_slots [list 0 [expr {$slot_count - 1}]]
set centre_first [expr {$side_units + 1}]
for {set k 0} {$k < $centre_count} {incr k} {
    set slot [expr {$centre_first + $k}]
    set kind [lindex $centre_slots $k]
    switch -- $kind {
        dummy { lappend dummy_slots $slot }
        vdd { lappend dummy_slots $slot; set vdd_slot $slot }
        default { set stub_slot($kind) $slot; set stub_at($slot) $kind }
    }
}

# Order the units along the string
# The upper string runs out from the centre on the left, returns once to the
# centre through the RMID stub and runs out on the right. RBOT runs in from
# the right end, crosses through its stub and runs out on the left.
set left_upper {}
foreach j $upper(left) { lappend left_upper [left_slot $j] }
set right_upper {}
foreach j $upper(right) { lappend right_upper [right_slot $j] }
set right_bottom {}
foreach j [lreverse $bottom(right)] { lappend right_bottom [right_slot $j] }
set left_bottom {}
foreach j $bottom(left) { lappend left_bottom [left_slot $j] }

proc take {list_name count} {
    upvar 1 $list_name list
    set taken {}
    foreach slot [lrange $list 0 [expr {$count - 1}]] { lappend taken [list unit $slot] }
    set list [lrange $list $count end]
    return $taken
}

# Build the string from VDD to VSS
# An item is a net name or an element, {unit slot} or {stub name variant}.
# An "up" stub brings its lower head to the top channel beside the stub, a
# "down" stub takes it to the bottom channel.
set string [list VDD]
foreach {name variant net} {RH up nh RT4 up n4 RT3 up n3 RT2 up n2 RT1 down n1 RT0 up n0} {
    lappend string {*}[take left_upper $units($name)] [list stub $name $variant] $net
}
lappend string [list stub RHALF up] nt [list stub RTOP up]
lappend string {*}[take left_upper $units(RTOP)] ncasc
set mid_left [llength $left_upper]
lappend string {*}[take left_upper $mid_left] [list stub RMID down]
lappend string {*}[take right_upper [expr {$units(RMID) - $mid_left}]] base
lappend string {*}[take right_bottom [llength $right_bottom]] [list stub RBOT down]
lappend string {*}[take left_bottom [llength $left_bottom]] VSS
if {[llength $left_upper] || [llength $right_upper]} { error "the string leaves units unused" }

# Draw the string, its rails and its dummies
set drop_slot $vdd_slot
source [file join [file dirname [file normalize [info script]]] string.tcl]

# Place the switches on one diffusion in one n-well
# The seven switches are in series from VDD to nt, so each node between two
# gates is shared diffusion. The nodes keep the row pitch, each straight
# above the stub (or for VDD the dummy) whose net it takes.
puts "Placing the switches"
set switch_nets {VDD nh n4 n3 n2 n1 n0 nt}
set gate_nets {hyst_n sel4 sel3 sel2 sel1 sel0 force_hv}
set switch_bottom [expr {$rail(top) + 2.2}]
set switch_top [expr {$switch_bottom + $switch_w}]
set node_x {}
for {set k 0} {$k < [llength $switch_nets]} {incr k} { lappend node_x [slot_x [expr {$vdd_slot + $k}]] }
set first_node [lindex $node_x 0]
set last_node [lindex $node_x end]
rect hvpdiff [expr {$first_node - 0.3}] $switch_bottom [expr {$last_node + 0.3}] $switch_top
foreach net $switch_nets x $node_x {
    rect hvpdc [expr {$x - 0.08}] [expr {$switch_bottom + 0.07}] [expr {$x + 0.08}] [expr {$switch_top - 0.07}]
    rect m1 [expr {$x - 0.15}] [expr {$switch_bottom + 0.02}] [expr {$x + 0.15}] [expr {$switch_top - 0.02}]
    stack $x [expr {$switch_bottom + 0.3}] 1 3
    wire m3 $x $edge(top) $x [expr {$switch_bottom + 0.3}] $track_width
}
set gate_pad_y [expr {$switch_top + 0.38}]
set gate_x {}
foreach net $gate_nets x [lrange $node_x 0 end-1] {
    set gx [expr {$x + $res_pitch / 2.0}]
    lappend gate_x $gx
    set left [expr {$gx - $switch_l / 2.0}]
    set right [expr {$gx + $switch_l / 2.0}]
    rect poly $left [expr {$switch_bottom - 0.2}] $right [expr {$switch_top + 0.53}]
    rect pc [expr {$left + 0.07}] [expr {$switch_top + 0.30}] [expr {$right - 0.07}] [expr {$switch_top + 0.46}]
    stack $gx $gate_pad_y 1 3
}
set tap_x [expr {$first_node - 1.3}]
tie_column hvnsd hvnsc $tap_x $switch_bottom $switch_top
wire m1 $tap_x [expr {($switch_bottom + $switch_top) / 2.0}] $first_node [expr {($switch_bottom + $switch_top) / 2.0}] 0.6
rect nwell [expr {$tap_x - 1.1}] [expr {$switch_bottom - 0.8}] [expr {$last_node + 1.0}] [expr {$switch_top + 0.8}]

# Place the code select
# Each bit has pick_scode (force_hv, scode_hv), pick_trim (force_n, trim)
# and sel (pick_scode, pick_trim); one inverter makes force_n.
puts "Placing the code select"
set fan_levels [llength $gate_nets]
set logic_left [expr {$last_node + 4.0}]
set cells_y [expr {$gate_pad_y + 1.2 + $fan_levels * $track_pitch + 1.6}]
set cells [list [list inv force]]
foreach bit {4 3 2 1 0} {
    lappend cells [list nand scode$bit] [list nand trim$bit] [list nand sel$bit]
}
set x $logic_left
foreach cell $cells {
    lassign $cell kind name
    set cell_pins($name) [logic_cell $kind $x $cells_y]
    set x [expr {$x + $cell_pitch}]
}
set logic_right [expr {$x - $cell_pitch + 2.6}]
set vdd_rail [expr {$cells_y + 4.2}]
set vss_rail [expr {$cells_y - 1.1}]
tie_row hvnsd hvnsc [expr {$logic_left - 0.6}] [expr {$logic_right + 0.6}] $vdd_rail
tie_row hvpsd hvpsc [expr {$logic_left - 0.6}] [expr {$logic_right + 0.6}] $vss_rail
rect nwell [expr {$logic_left - 1.4}] [expr {$cells_y + 1.4}] [expr {$logic_right + 1.4}] [expr {$vdd_rail + 1.1}]

# Join the rails to the switch well and the row's VSS
wire m1 $tap_x $vdd_rail $logic_left $vdd_rail 0.6
wire m1 $tap_x [expr {$switch_top - 0.5}] $tap_x $vdd_rail 0.6
set vss_drop [expr {$logic_right + 1.5}]
wire m1 [expr {$logic_right + 0.3}] $vss_rail $vss_drop $vss_rail 0.6
wire m1 $vss_drop $rail(top) $vss_drop $vss_rail 0.6

# Route the select
# Tracks above the cells carry force_hv, force_n and each bit's two local
# nets; the code inputs rise to the top edge. Each sel output falls to its
# switch gate over its own level.
set logic_track(force_hv) 0
set logic_track(force_n) 1
set logic_track(pick_scode) 2
set logic_track(pick_trim) 3
proc logic_y {track} { return [expr {$::vdd_rail + 1.2 + $track * $::track_pitch}] }
set top_edge [expr {[logic_y 3] + 1.6}]
set force_x [expr {$logic_left - 1.6}]
set spans(force_hv) [list $force_x]
set spans(force_n) {}
proc rise {x from track} {
    set y [logic_y $track]
    wire m3 $x $from $x $y $::track_width
    stack $x $y 2 3
}
lassign $cell_pins(force) out in
rise $in [expr {$cells_y + 1.3}] 0
rise $out [expr {$cells_y + 2.6}] 1
lappend spans(force_hv) $in
lappend spans(force_n) $out
foreach bit {4 3 2 1 0} {
    lassign $cell_pins(scode$bit) out in_force in_code
    rise $in_force [expr {$cells_y + 1.3}] 0
    lappend spans(force_hv) $in_force
    wire m3 $in_code [expr {$cells_y + 1.3}] $in_code $top_edge $track_width
    set port_x(scode_hv$bit) $in_code
    rise $out [expr {$cells_y + 2.6}] 2
    set local_scode [list $out]
    lassign $cell_pins(trim$bit) out in_force in_code
    rise $in_force [expr {$cells_y + 1.3}] 1
    lappend spans(force_n) $in_force
    wire m3 $in_code [expr {$cells_y + 1.3}] $in_code $top_edge $track_width
    set port_x(trim$bit) $in_code
    rise $out [expr {$cells_y + 2.6}] 3
    set local_trim [list $out]
    lassign $cell_pins(sel$bit) out in_scode in_trim
    rise $in_scode [expr {$cells_y + 1.3}] 2
    rise $in_trim [expr {$cells_y + 1.3}] 3
    wire m2 [lindex $local_scode 0] [logic_y 2] $in_scode [logic_y 2] $track_width
    wire m2 [lindex $local_trim 0] [logic_y 3] $in_trim [logic_y 3] $track_width
    set sel_out($bit) $out
}
foreach net {force_hv force_n} {
    set xs [lsort -real $spans($net)]
    wire m2 [lindex $xs 0] [logic_y $logic_track($net)] [lindex $xs end] [logic_y $logic_track($net)] $track_width
}

# Join the switch gates
# Each gate net has its own metal2 level between the switches and the
# cells, and every vertical is metal3, so the levels cross nothing.
foreach net $gate_nets gx $gate_x level [list -1 0 1 2 3 4 5] {
    if {$net eq "hyst_n"} {
        wire m3 $gx $gate_pad_y $gx $top_edge $track_width
        set port_x(hyst_n) $gx
        continue
    }
    set y [expr {$gate_pad_y + 1.2 + $level * $track_pitch}]
    if {$net eq "force_hv"} {
        set from $force_x
        wire m3 $from $y $from $top_edge $track_width
        stack $from [logic_y 0] 2 3
        set port_x(force_hv) $from
    } else {
        set from $sel_out([string index $net end])
        wire m3 $from $y $from [expr {$cells_y + 2.6}] $track_width
    }
    stack $from $y 2 3
    stack $gx $y 2 3
    wire m2 $gx $y $from $y $track_width
    wire m3 $gx $gate_pad_y $gx $y $track_width
}

# Paint everything under the cap
puts "Painting"
flush_paint

# Place CC above RCASC's right end
place_cap

# Label the ports
port_label VDD m1 [expr {($tap_x + $force_x) / 2.0}] $vdd_rail
port_label VSS m1 [slot_x 0] [expr {$row_bottom + $unit_length / 2.0}]
foreach net [array names port_x] {
    port_label $net m3 $port_x($net) [expr {$top_edge - 0.3}]
}
set base_pins [lsort -real [lmap pin [dict get $nets base] {lindex $pin 0}]]
port_label base m1 [expr {([lindex $base_pins 0] + [lindex $base_pins end]) / 2.0}] $head(bottom)
port_label casc m3 $casc_x [expr {$edge(top) + 0.5}]

# Write the GDS
write_cell divider
quit -noprompt
