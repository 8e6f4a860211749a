# Divider string drawing

# Sourced by each divider script once it has set the string (a list from the
# top net to VSS of nets, units and stubs), the slot arrays and drop_slot, the
# dummy slot under the string top's drop to the switches. It draws the string
# at once and leaves logic_cell and place_cap for the script's logic and cap.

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

# Place CC above RCASC's right end
# The top plate meets casc, RCASC's last head, through a TopMetal1 tab and
# the bottom plate meets VSS from the top rail. These layers are painted
# directly, because the queued helpers stop at metal4.
proc place_cap {} {
    global casc_x cap_size rail rcasc_top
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
}

# Walk the string and collect the pins of each net
# A pin is {x side kind}; kind is head or raised. Each element is entered
# on the side where the one before it left.
set nets [dict create]
set open_pins {}
set open_name [lindex $string 0]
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
set risers [dict create [lindex $string 0] [slot_x $drop_slot]]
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
