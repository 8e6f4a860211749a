# Overvoltage divider layout

# Set the string from the schematic
# The string is the lockout divider's with a longer RTOP, drawn from the
# same 23.15 um unit. Every resistor is whole units and one stub for the
# rest, and the stubs sit together at the centre of the row as the one
# exception to the one-unit rule. RCASC is a meander of shorter units
# beside the row.
set res_width 1.0
set res_pitch 2.0
set unit_length 23.15
set lengths {
    RH 100.74 RT4 187.59 RT3 94.27 RT2 47.61 RT1 24.28 RT0 12.62
    RHALF 6.78 RTOP 999.40 RMID 1083.69 RBOT 1000.06
}
# 151 units do not split evenly, so the left side takes the odd one
set left_units 76
set right_units 75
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
set cap_size 7.0

# Read the drawing helpers
source [file join [file dirname [file normalize [info script]]] draw.tcl]

open_cell divider_ov
set x0 0.0

# Split every resistor into units and a stub
foreach {name length} $lengths {
    set units($name) [expr {int(floor($length / $unit_length + 1e-9))}]
    set stub($name) [snap [expr {$length - $units($name) * $unit_length}]]
    if {$stub($name) < 0.5} { error "$name leaves a stub of $stub($name) um, under the 0.5 um SalBlock rule" }
}
set upper_units 0
foreach name {RH RT4 RT3 RT2 RT1 RT0 RHALF RTOP RMID} { incr upper_units $units($name) }
if {$units(RBOT) + $upper_units != $left_units + $right_units} { error "the units do not fill both sides" }

# Lay out the central block
# Dummies flank the stubs, and one more sits under the nsupply drop to the
# switches. The header's VDD node sits above the RBOT stub and needs no drop.
set centre_slots {dummy RMID RBOT supply RH RT4 RT3 RT2 RT1 RT0 RHALF RTOP dummy}
set centre_count [llength $centre_slots]
if {$centre_count % 2 == 0} { error "the central block needs an odd slot count" }
set reach [expr {($centre_count + 1) / 2}]

# Interleave RBOT with the upper string
# Two units in every seven belong to RBOT, three and four apart, counted in
# from the left end and out from the fourth unit on the right. One more RBOT
# unit on the right, at the distance nearest the balance, puts RBOT's
# centroid on the whole string's. With 151 units (a prime) the two cannot
# meet exactly, and the rest is under a hundredth of a pitch.
set pattern_units 21
foreach side {left right} {
    set bottom($side) {}
}
for {set k 0} {$k < $pattern_units} {incr k} {
    lappend bottom(left) [expr {$left_units - 1 - round($k * 3.5)}]
    lappend bottom(right) [expr {3 + round($k * 3.5)}]
}
set all_sum 0
for {set j 0} {$j < $left_units} {incr j} { incr all_sum [expr {-$reach - $j}] }
for {set j 0} {$j < $right_units} {incr j} { incr all_sum [expr {$reach + $j}] }
set bottom_sum 0
foreach j $bottom(left) { incr bottom_sum [expr {-$reach - $j}] }
foreach j $bottom(right) { incr bottom_sum [expr {$reach + $j}] }
set total_units [expr {$left_units + $right_units}]
set extra [expr {round(double($all_sum) * $units(RBOT) / $total_units - $bottom_sum - $reach)}]
if {$extra < 0 || $extra >= $right_units || $extra in $bottom(right)} { error "no free unit at distance $extra to balance RBOT" }
set bottom(right) [lsort -integer [concat $bottom(right) $extra]]
set bottom(left) [lsort -integer $bottom(left)]
incr bottom_sum [expr {$reach + $extra}]
if {[llength $bottom(left)] + [llength $bottom(right)] != $units(RBOT)} { error "RBOT has the wrong unit count" }
foreach side {left right} count [list $left_units $right_units] {
    set upper($side) {}
    for {set j 0} {$j < $count} {incr j} {
        if {$j ni $bottom($side)} { lappend upper($side) $j }
    }
}
set offset [expr {(double($bottom_sum) / $units(RBOT) - double($all_sum - $bottom_sum) / $upper_units) * $res_pitch}]
puts [format "RBOT balanced with a unit at %d, centroids %.3f um apart" $extra [expr {abs($offset)}]]

# Number the slots from the left
proc left_slot {j} { return [expr {$::left_units - $j}] }
proc right_slot {j} { return [expr {$::left_units + 1 + $::centre_count + $j}] }
proc slot_x {slot} { return [expr {$::x0 + $slot * $::res_pitch + $::res_width / 2.0}] }
set slot_count [expr {$left_units + $right_units + $centre_count + 2}]
set dummy_slots [list 0 [expr {$slot_count - 1}]]
set centre_first [expr {$left_units + 1}]
for {set k 0} {$k < $centre_count} {incr k} {
    set slot [expr {$centre_first + $k}]
    set kind [lindex $centre_slots $k]
    switch -- $kind {
        dummy { lappend dummy_slots $slot }
        supply { lappend dummy_slots $slot; set supply_slot $slot }
        default { set stub_slot($kind) $slot; set stub_at($slot) $kind }
    }
}

# Order the units along the string
# The upper string runs out from the centre on the left, crosses within
# RTOP to the right side's inner end, returns once to the centre through
# the RMID stub and runs out on the right. RBOT runs in from the right end,
# crosses through its stub and runs out on the left.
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

# Build the string from nsupply to VSS
# An item is a net name or an element, {unit slot} or {stub name variant}.
# An "up" stub brings its lower head to the top channel beside the stub, a
# "down" stub takes it to the bottom channel. RTOP's odd unit count would
# leave ncasc in the bottom channel, so its stub goes down.
set string [list nsupply]
foreach {name variant net} {RH up nh RT4 up n4 RT3 up n3 RT2 up n2 RT1 down n1 RT0 up n0} {
    lappend string {*}[take left_upper $units($name)] [list stub $name $variant] $net
}
lappend string [list stub RHALF up] nt [list stub RTOP down]
set top_left [llength $left_upper]
lappend string {*}[take left_upper $top_left]
lappend string {*}[take right_upper [expr {$units(RTOP) - $top_left}]] ncasc [list stub RMID down]
lappend string {*}[take right_upper $units(RMID)] base
lappend string {*}[take right_bottom [llength $right_bottom]] [list stub RBOT down]
lappend string {*}[take left_bottom [llength $left_bottom]] VSS
if {[llength $left_upper] || [llength $right_upper]} { error "the string leaves units unused" }

# Walk the string and collect the pins of each net
# A pin is {x side kind}; kind is head or raised. Each element is entered
# on the side where the one before it left.
set nets [dict create]
set open_pins {}
set open_name nsupply
set side top
set internal 0
proc other {side} { return [expr {$side eq "top" ? "bottom" : "top"}] }
proc close_net {} {
    set name $::open_name
    if {$name eq ""} { set name "string_[incr ::internal]" }
    dict set ::nets $name $::open_pins
    set ::open_pins {}
    set ::open_name ""
}
foreach item $string {
    if {[llength $item] == 1} {
        set open_name $item
        continue
    }
    lassign $item kind what variant
    if {$kind eq "unit"} {
        set x [slot_x $what]
        lappend open_pins [list $x $side head]
        close_net
        set side [other $side]
        lappend open_pins [list $x $side head]
        continue
    }
    set x [slot_x $stub_slot($what)]
    set stub_variant($what) $variant
    if {$variant eq "up"} {
        if {$side ne "top"} { error "stub $what is entered from below but raises its lower head" }
        lappend open_pins [list [expr {$x + 1.0}] top raised]
    } else {
        lappend open_pins [list $x $side head]
        set side [other $side]
    }
    close_net
    lappend open_pins [list $x $side head]
}
close_net

# Tie the last RBOT unit to the dummy beside it
set vss_pin [lindex [dict get $nets VSS] 0]
set vss_slot [expr {int(round(([lindex $vss_pin 0] - $x0 - $res_width / 2.0) / $res_pitch))}]
if {[lsearch -exact $dummy_slots [expr {$vss_slot - 1}]] < 0} { error "the string does not end beside an end dummy" }
dict lappend nets VSS [list [slot_x [expr {$vss_slot - 1}]] [lindex $vss_pin 1] head]

# Draw one resistor piece with its heads
proc resistor_piece {xc ybot length} {
    set half [expr {$::res_width / 2.0}]
    set ytop [expr {$ybot + $length}]
    rect pres [expr {$xc - $half}] $ybot [expr {$xc + $half}] $ytop
    foreach edge [list $ytop $ybot] s {1 -1} {
        rect poly [expr {$xc - $half}] $edge [expr {$xc + $half}] [expr {$edge + $s * 0.43}]
        rect pc [expr {$xc - $half + 0.07}] [expr {$edge + $s * 0.20}] \
            [expr {$xc + $half - 0.07}] [expr {$edge + $s * 0.36}]
        rect m1 [expr {$xc - $half + 0.02}] [expr {$edge + $s * 0.15}] \
            [expr {$xc + $half - 0.02}] [expr {$edge + $s * 0.85}]
    }
}

# Draw the row
# Stubs hang from the units' top edge. A down stub's lower head runs in
# metal1 to the units' lower heads, an up stub's lower head rises in metal3
# beside the stub to the top channel.
puts "Placing [expr {$upper_units + $units(RBOT)}] units and [llength [array names stub_slot]] stubs"
set row_bottom 0.0
set row_top [expr {$row_bottom + $unit_length}]
set head(top) [expr {$row_top + 0.55}]
set head(bottom) [expr {$row_bottom - 0.55}]
set sign(top) 1
set sign(bottom) -1
set half [expr {$res_width / 2.0}]
for {set slot 0} {$slot < $slot_count} {incr slot} {
    set xc [slot_x $slot]
    if {![info exists stub_at($slot)]} {
        resistor_piece $xc $row_bottom $unit_length
        continue
    }
    set name $stub_at($slot)
    set lower [expr {$row_top - $stub($name)}]
    resistor_piece $xc $lower $stub($name)
    set lower_head [expr {$lower - 0.55}]
    if {$stub_variant($name) eq "down"} {
        rect m1 [expr {$xc - $half + 0.02}] [expr {$head(bottom) - 0.3}] [expr {$xc + $half - 0.02}] $lower_head
    } else {
        stack $xc $lower_head 1 3
        wire m3 $xc $lower_head [expr {$xc + 1.0}] $lower_head $track_width
        wire m3 [expr {$xc + 1.0}] $lower_head [expr {$xc + 1.0}] $head(top) $track_width
    }
}

# Mark the nets that rise to the switches and the cap
set risers [dict create nsupply [slot_x $supply_slot]]
set ncasc_x [lindex [lsort -real [lmap pin [dict get $nets ncasc] {lindex $pin 0}]] end]
dict set risers ncasc $ncasc_x
foreach {name net} {RH nh RT4 n4 RT3 n3 RT2 n2 RT1 n1 RT0 n0 RHALF nt} {
    dict set risers $net [slot_x $stub_slot($name)]
}

# Route every net
# Neighbouring heads on one side join in metal1. Every other net takes a
# metal2 track in its channel, with metal3 risers from its pins, so that
# tracks and risers never share a layer.
set tracked(top) {}
set tracked(bottom) {}
dict for {net pins} $nets {
    set sides [lsort -unique [lmap pin $pins {lindex $pin 1}]]
    if {[llength $sides] != 1} { error "net $net has pins in both channels" }
    set side [lindex $sides 0]
    set xs [lsort -real [lmap pin $pins {lindex $pin 0}]]
    set kinds [lsort -unique [lmap pin $pins {lindex $pin 2}]]
    if {[dict exists $risers $net]} {
        if {$side ne "top"} { error "net $net must rise to the switches but lies in the bottom channel" }
        lappend xs [dict get $risers $net]
        set xs [lsort -real -unique $xs]
    }
    if {[llength $pins] == 2 && $kinds eq "head" && abs([lindex $xs end] - [lindex $xs 0] - $res_pitch) < 1e-6} {
        set y [expr {$head($side) - $sign($side) * 0.05}]
        rect m1 [lindex $xs 0] [expr {$y - 0.35}] [lindex $xs end] [expr {$y + 0.35}]
        lappend linked $net
        continue
    }
    lappend tracked($side) [list $net [lindex $xs 0] [lindex $xs end]]
}

# Pack the tracked nets into tracks, nearest the row first
foreach side {top bottom} {
    set ends {}
    foreach entry [lsort -real -index 1 $tracked($side)] {
        lassign $entry net xmin xmax
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 1.0 > $xmin} { incr track }
        if {$track == [llength $ends]} { lappend ends $xmax } else { lset ends $track $xmax }
        set track_of($net) $track
    }
    set tracks($side) [llength $ends]
    puts "$side channel: [llength $tracked($side)] nets on $tracks($side) tracks"
}
proc track_y {side track} {
    return [expr {$::head($side) + $::sign($side) * (1.2 + $track * $::track_pitch)}]
}
foreach side {top bottom} {
    set edge($side) [track_y $side $tracks($side)]
}

# Draw the tracks and risers
foreach side {top bottom} {
    foreach entry $tracked($side) {
        lassign $entry net xmin xmax
        set y [track_y $side $track_of($net)]
        wire m2 $xmin $y $xmax $y $track_width
        foreach pin [dict get $nets $net] {
            lassign $pin x pin_side kind
            if {$kind eq "head"} { stack $x $head($side) 1 3 }
            wire m3 $x $head($side) $x $y $track_width
            stack $x $y 2 3
        }
        if {[dict exists $risers $net]} {
            set x [dict get $risers $net]
            stack $x $y 2 3
            wire m3 $x $y $x $edge(top) $track_width
        }
    }
}

# Let linked nets that rise go straight up
foreach net $linked {
    if {![dict exists $risers $net]} continue
    set x [dict get $risers $net]
    stack $x $head(top) 1 3
    wire m3 $x $head(top) $x $edge(top) $track_width
}

# Draw RCASC beside the row
# The meander's units are shorter than the string's, so they stand apart
# in the centroid check. Neighbours join in metal1 at alternate ends, and
# one dummy closes the row. The tap ncasc reaches the first unit over a
# metal2 line just below the top rail, above every track.
if {$rcasc_units % 2 != 0} { error "RCASC needs an even unit count, so that casc leaves at the top" }
set rcasc_first $slot_count
set rcasc_dummy [expr {$rcasc_first + $rcasc_units}]
set rcasc_top [expr {$row_bottom + $rcasc_length}]
for {set k 0} {$k <= $rcasc_units} {incr k} {
    resistor_piece [slot_x [expr {$rcasc_first + $k}]] $row_bottom $rcasc_length
}
for {set k 0} {$k < $rcasc_units - 1} {incr k} {
    set y [expr {$k % 2 == 0 ? $row_bottom - 0.5 : $rcasc_top + 0.5}]
    rect m1 [slot_x [expr {$rcasc_first + $k}]] [expr {$y - 0.35}] [slot_x [expr {$rcasc_first + $k + 1}]] [expr {$y + 0.35}]
}
set rcasc_x [slot_x $rcasc_first]
stack $rcasc_x [expr {$rcasc_top + 0.55}] 1 3
wire m3 $rcasc_x [expr {$rcasc_top + 0.55}] $rcasc_x $edge(top) $track_width
stack $rcasc_x $edge(top) 2 3
stack $ncasc_x $edge(top) 2 3
wire m2 $ncasc_x $edge(top) $rcasc_x $edge(top) $track_width
set casc_x [slot_x [expr {$rcasc_dummy - 1}]]

# Draw the substrate rails and tie the dummies down
set rail(bottom) [expr {$edge(bottom) - 1.0}]
set rail(top) [expr {$edge(top) + 1.0}]
set row_left [expr {[slot_x 0] - 2.0}]
set row_right [expr {[slot_x $rcasc_dummy] + 2.0}]
foreach end {top bottom} {
    tie_row psd psc $row_left $row_right $rail($end)
}
foreach slot [concat $dummy_slots $rcasc_dummy] {
    set xc [slot_x $slot]
    set upper_end [expr {$row_top + 0.85}]
    if {$slot in [list 0 [expr {$slot_count - 1}] $rcasc_dummy]} { set upper_end $rail(top) }
    rect m1 [expr {$xc - $half + 0.02}] $rail(bottom) [expr {$xc + $half - 0.02}] $upper_end
}

# Place the header and the switches on one diffusion in one n-well
# The eight devices are in series from VDD to nt, so each node between two
# gates is shared diffusion. The nodes keep the row pitch, each straight
# above the stub (or for nsupply the dummy) whose net it takes.
puts "Placing the header and the switches"
set switch_nets {VDD nsupply nh n4 n3 n2 n1 n0 nt}
set gate_nets {ov_en_n hyst_n sel4 sel3 sel2 sel1 sel0 force_hv}
set switch_bottom [expr {$rail(top) + 2.2}]
set switch_top [expr {$switch_bottom + $switch_w}]
set node_x {}
for {set k 0} {$k < [llength $switch_nets]} {incr k} { lappend node_x [slot_x [expr {$supply_slot - 1 + $k}]] }
set first_node [lindex $node_x 0]
set last_node [lindex $node_x end]
rect hvpdiff [expr {$first_node - 0.3}] $switch_bottom [expr {$last_node + 0.3}] $switch_top
foreach net $switch_nets x $node_x {
    rect hvpdc [expr {$x - 0.08}] [expr {$switch_bottom + 0.07}] [expr {$x + 0.08}] [expr {$switch_top - 0.07}]
    rect m1 [expr {$x - 0.15}] [expr {$switch_bottom + 0.02}] [expr {$x + 0.15}] [expr {$switch_top - 0.02}]
    if {$net eq "VDD"} continue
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

# Draw a two-input NAND or an inverter of hv devices
# Poly columns cross both devices. The output leaves on metal3 from
# (x + 0.15, y + 2.6) for a NAND and (x + 1.3, y + 2.6) for an inverter,
# inputs from the pads at y + 1.3 over each poly column.
proc logic_cell {kind x y} {
    set l $::logic_l
    set columns [expr {$kind eq "nand" ? 2 : 1}]
    set width [expr {$kind eq "nand" ? 2.6 : 1.45}]
    set p_bottom [expr {$y + 2.1}]
    set p_top [expr {$p_bottom + $::logic_pw}]
    set n_top [expr {$y + $::logic_nw}]
    rect hvndiff $x $y [expr {$x + $width}] $n_top
    rect hvpdiff $x $p_bottom [expr {$x + $width}] $p_top
    set pads {}
    for {set c 0} {$c < $columns} {incr c} {
        set gx [expr {$x + 0.5 + $c * 1.15}]
        rect poly $gx [expr {$y - 0.2}] [expr {$gx + $l}] [expr {$p_top + 0.2}]
        rect pc [expr {$gx + 0.07}] [expr {$y + 1.22}] [expr {$gx + $l - 0.07}] [expr {$y + 1.38}]
        lappend pads [expr {$gx + $l / 2.0}]
        stack [expr {$gx + $l / 2.0}] [expr {$y + 1.3}] 1 3
    }
    set contacts {0.15 1.3}
    if {$kind eq "nand"} { lappend contacts 2.45 }
    foreach cx $contacts {
        set cx [expr {$x + $cx}]
        rect hvpdc [expr {$cx - 0.08}] [expr {$p_bottom + 0.07}] [expr {$cx + 0.08}] [expr {$p_top - 0.07}]
    }
    if {$kind eq "nand"} {
        # Take the output from the left NMOS contact and both outer PMOS contacts
        foreach cx {0.15 2.45} {
            set cx [expr {$x + $cx}]
            rect hvndc [expr {$cx - 0.08}] [expr {$y + 0.07}] [expr {$cx + 0.08}] [expr {$n_top - 0.07}]
        }
        rect m1 $x [expr {$y + 0.02}] [expr {$x + 0.3}] [expr {$p_top - 0.02}]
        rect m1 [expr {$x + 2.3}] [expr {$p_bottom + 0.02}] [expr {$x + 2.6}] [expr {$p_top - 0.02}]
        stack [expr {$x + 0.15}] [expr {$y + 2.6}] 1 3
        stack [expr {$x + 2.45}] [expr {$y + 2.6}] 1 2
        wire m2 [expr {$x + 0.15}] [expr {$y + 2.6}] [expr {$x + 2.45}] [expr {$y + 2.6}]
        rect m1 [expr {$x + 1.15}] [expr {$p_bottom + 0.02}] [expr {$x + 1.45}] [expr {$y + 4.2}]
        rect m1 [expr {$x + 2.3}] [expr {$y - 1.1}] [expr {$x + 2.6}] [expr {$n_top - 0.02}]
        set out [expr {$x + 0.15}]
    } else {
        foreach cx {0.15 1.3} {
            set cx [expr {$x + $cx}]
            rect hvndc [expr {$cx - 0.08}] [expr {$y + 0.07}] [expr {$cx + 0.08}] [expr {$n_top - 0.07}]
        }
        rect m1 [expr {$x + 1.15}] [expr {$y + 0.02}] [expr {$x + 1.45}] [expr {$p_top - 0.02}]
        stack [expr {$x + 1.3}] [expr {$y + 2.6}] 1 3
        rect m1 $x [expr {$p_bottom + 0.02}] [expr {$x + 0.3}] [expr {$y + 4.2}]
        rect m1 $x [expr {$y - 1.1}] [expr {$x + 0.3}] [expr {$n_top - 0.02}]
        set out [expr {$x + 1.3}]
    }
    return [list $out {*}$pads]
}

# Place the code select and the header's inverter
# Each bit has pick_scode (force_hv, scode_hv), pick_trim (force_n, trim)
# and sel (pick_scode, pick_trim); one inverter makes force_n and one
# makes ov_en_n.
puts "Placing the code select"
set fan_levels [llength $gate_nets]
set logic_left [expr {$last_node + 4.0}]
set cells_y [expr {$gate_pad_y + 1.2 + $fan_levels * $track_pitch + 1.6}]
set cells [list [list inv ov_en] [list inv force]]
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
lassign $cell_pins(ov_en) ov_en_out ov_en_in
wire m3 $ov_en_in [expr {$cells_y + 1.3}] $ov_en_in $top_edge $track_width
set port_x(ov_en) $ov_en_in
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

# Join the header and switch gates
# Each gate net has its own metal2 level between the switches and the
# cells, and every vertical is metal3, so the levels cross nothing.
foreach net $gate_nets gx $gate_x level [list 6 -1 0 1 2 3 4 5] {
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
    } elseif {$net eq "ov_en_n"} {
        set from $ov_en_out
        wire m3 $from $y $from [expr {$cells_y + 2.6}] $track_width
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
# The top plate meets casc, RCASC's last head, through a TopMetal1 tab and
# the bottom plate meets VSS from the top rail. These layers are painted
# directly, because the queued helpers stop at metal4.
set cap_left [expr {$casc_x - $cap_size - 8.0}]
set cap_bottom [expr {$rail(top) + 2.0}]
box values ${cap_left}um ${cap_bottom}um ${cap_left}um ${cap_bottom}um
magic::gencell sg13g2::cap_cmim CC w $cap_size l $cap_size doports 0
select cell CC
lassign [box values] cap_x1 cap_y1 cap_x2 cap_y2
select clear
set cap_mid [expr {($cap_y1 + $cap_y2) / 2.0}]
if {$casc_x < $cap_x2 + 1.5} { error "casc rises under the cap" }
stack $casc_x [expr {$rcasc_top + 0.55}] 1 3
stack $casc_x $cap_mid 3 4
rect m3 [expr {$casc_x - 0.15}] [expr {$rcasc_top + 0.55}] [expr {$casc_x + 0.15}] $cap_mid
flush_paint
paint_box via4 [expr {$casc_x - 0.3}] [expr {$cap_mid - 0.3}] [expr {$casc_x + 0.3}] [expr {$cap_mid + 0.3}]
paint_box m5 [expr {$casc_x - 0.55}] [expr {$cap_mid - 0.55}] [expr {$casc_x + 0.55}] [expr {$cap_mid + 0.55}]
paint_box via5 [expr {$casc_x - 0.31}] [expr {$cap_mid - 0.31}] [expr {$casc_x + 0.31}] [expr {$cap_mid + 0.31}]
paint_box m6 [expr {$cap_x2 - 2.0}] [expr {$cap_mid - 1.0}] [expr {$casc_x + 0.9}] [expr {$cap_mid + 1.0}]
set cap_tie [expr {($cap_x1 + $cap_x2) / 2.0}]
stack $cap_tie $rail(top) 1 4
flush_paint
paint_box via4 [expr {$cap_tie - 0.3}] [expr {$rail(top) - 0.3}] [expr {$cap_tie + 0.3}] [expr {$rail(top) + 0.3}]
paint_box m5 [expr {$cap_tie - 0.6}] [expr {$rail(top) - 0.6}] [expr {$cap_tie + 0.6}] [expr {$cap_y1 + 0.5}]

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
write_cell divider_ov
quit -noprompt
