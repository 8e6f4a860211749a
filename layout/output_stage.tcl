# Output stage layout

# Read the drawing helpers
source [file join [file dirname [file normalize [info script]]] draw.tcl]
source [file join [file dirname [file normalize [info script]]] islands.tcl]

# The overvoltage channel's variant sets these before it reads this script
if {![info exists stage_cell]} { set stage_cell output_stage }
if {![info exists timer_sink_w]} { set timer_sink_w 0.5 }

open_cell $stage_cell

# Set the resistor and spacing values
# RB and RPD are rppd snakes of 20 legs (b = 19), each leg the schematic's l.
set res_width 0.5
set res_leg 370.0
set res_legs 20
set res_gap 0.18
set line_pitch 0.8
set spine_pitch 1.0
set island_gap 0.6
set row_x0 4.0

# List the devices group by group
# Each group is {name pmos_islands nmos_islands}, and each island is
# {w l nodes gates} with its devices in series along one diffusion.
set groups {
    {bias
        {{1.0 1.0 {slow_bias VDD} {slow_bias}}}
        {{2.0 1.0 {bias VSS} {bias}}
         {0.5 2.0 {cmp sink1 sink2 sink3 sink4 VSS slow_bias} {bias bias bias bias bias bias}}}}
    {first
        {{0.5 1.0 {VDD sense} {cmp}}
         {0.5 0.45 {sense VDD} {valid}}}
        {{1.0 1.5 {VSS sense} {bias}}}}
    {inverter
        {{0.5 0.45 {VDD schmitt_p raw} {sense sense}}}
        {{0.5 0.45 {VSS schmitt_n raw} {sense sense}}}}
    {latch
        {{0.5 0.45 {raw held} {hold}}
         {0.5 4.0 {held VDD} {held_n}}
         {0.5 0.45 {held_n VDD decision} {held held_n}}}
        {{0.5 0.45 {raw held} {open}}
         {0.5 4.0 {held VSS} {held_n}}
         {1.0 0.45 {VSS held} {valid_n}}
         {0.5 0.45 {held_n VSS decision} {held held_n}}}}
    {valid
        {{0.5 0.45 {VDD valid_n} {valid}}}
        {{0.5 0.45 {VSS valid_n} {valid}}}}
    {enable
        {{0.5 0.45 {VDD hold VDD open} {settled valid hold}}}
        {{0.5 0.45 {open VSS enable_a hold} {hold valid settled}}}}
    {aoi
        {{1.0 0.45 {aoi_p VDD aoi_p settled aoi_p} {lock late_b lock_n late}}}
        {{0.5 0.45 {VSS aoi_a settled aoi_b VSS} {late_b lock lock_n late}}}}
    {late
        {{0.5 0.45 {VDD late_p late} {late_n late_n}}
         {0.5 0.45 {VDD late_b} {late}}}
        {{0.5 0.45 {VSS late_q late} {late_n late_n}}
         {0.5 0.45 {VSS late_b} {late}}}}
    {timer
        {{0.4 1.0 {VDD starve_p} {slow_bias}}
         {0.5 0.45 {starve_p late_n} {lock}}}
        {{TIMER_SINK_W 6.0 {VSS starve_n} {bias}}
         {0.5 0.45 {starve_n late_n} {lock}}}}
    {hysteresis
        {{0.5 0.45 {VDD lock_n} {lock}}
         {1.0 1.0 {VDD hstarve_p} {slow_bias}}
         {1.0 0.45 {hstarve_p hyst_n} {lock_n}}}
        {{0.5 0.45 {VSS lock_n} {lock}}
         {0.5 2.0 {VSS hstarve_n} {bias}}
         {1.0 0.45 {hstarve_n hyst_n} {lock_n}}}}
    {force
        {{0.5 0.45 {VDD force_n} {force_hv}}}
        {{0.5 0.45 {VSS force_n} {force_hv}}}}
    {flag
        {{0.5 0.45 {VDD flag_n VDD flag_hv} {decision valid flag_n}}}
        {{0.5 0.45 {flag_hv VSS nand_c flag_n} {flag_n valid decision}}}}
    {lock
        {{1.0 0.45 {VDD lock VDD lock} {decision valid force_n}}}
        {{1.5 0.45 {lock nand_a nand_b VSS} {decision valid force_n}}}}
    {buffer
        {{2.0 0.45 {VDD rst_n} {lock}}}
        {{2.0 0.45 {VSS rst_n} {lock}}}}
}
# MNS2, the timer's starved pull-down, is the one width that the variant sets
set groups [string map [list TIMER_SINK_W $timer_sink_w] $groups]

set ports {cmp valid force_hv hyst_n rst_n flag_hv}
set port_channel {cmp pgate valid pgate force_hv ngate hyst_n psd rst_n psd flag_hv psd}

# Place every group, PMOS above NMOS, each group starting at one x
# Returns the pins of each channel and the right end of the rows.
proc place_groups {pmos_edge nmos_edge} {
    set pins [dict create psd {} pgate {} ngate {} nsd {}]
    set x $::row_x0
    foreach group $::groups {
        lassign $group name p_islands n_islands
        set ends {}
        foreach kind {p n} islands [list $p_islands $n_islands] {
            set at $x
            foreach island $islands {
                lassign $island w l nodes gates
                if {$kind eq "p"} {
                    set placed [mos_island p $at $pmos_edge -1 $w $l $nodes $gates]
                    set channels {psd pgate}
                } else {
                    set placed [mos_island n $at $nmos_edge 1 $w $l $nodes $gates]
                    set channels {nsd ngate}
                }
                dict lappend pins [lindex $channels 0] {*}[dict get $placed nodes]
                dict lappend pins [lindex $channels 1] {*}[dict get $placed gates]
                set at [expr {[dict get $placed right] + $::island_gap}]
            }
            lappend ends $at
        }
        set x [tcl::mathfunc::max {*}$ends]
    }
    dict set pins right [expr {$x - $::island_gap}]
    return $pins
}

# Find the free spine x nearest to a wish
proc free_x {wish taken low high} {
    for {set k 0} {$k < 4000} {incr k} {
        foreach sign {1 -1} {
            set x [snap [expr {$wish + $sign * $k * 0.1}]]
            if {$x < $low || $x > $high} continue
            set clear 1
            foreach other $taken {
                if {abs($x - $other) < $::spine_pitch - 1e-6} { set clear 0; break }
            }
            if {$clear} { return $x }
        }
    }
    error "no room for a spine near $wish"
}

# Give each net of a channel a line, the first whose last span ends clear
# spans maps a net to {xmin xmax}; returns net -> line index.
proc assign_lines {spans} {
    set order {}
    dict for {net extent} $spans { lappend order [list $net {*}$extent] }
    set ends {}
    set result [dict create]
    foreach entry [lsort -real -index 1 $order] {
        lassign $entry net xmin xmax
        set line 0
        while {$line < [llength $ends] && [lindex $ends $line] + 1.2 > $xmin} { incr line }
        if {$line == [llength $ends]} { lappend ends $xmax } else { lset ends $line $xmax }
        dict set result $net $line
    }
    return $result
}

# Draw an rppd snake with its legs across
# The legs run from x0 to x0 + leg and turn through bridges one width wide,
# as in the supply detector's upright snake. With an even leg count both
# heads lie at the left end. Returns the head contact centres {x y} of the
# first (lowest) and the last leg.
proc snake_across {x0 y0 w leg legs gap {reach 0.8}} {
    set pitch [expr {$w + $gap}]
    set x1 [expr {$x0 + $leg}]
    for {set i 0} {$i < $legs} {incr i} {
        set y [expr {$y0 + $i * $pitch}]
        rect pres $x0 $y $x1 [expr {$y + $w}]
        if {$i == $legs - 1} break
        if {$i % 2 == 0} {
            rect pres $x1 $y [expr {$x1 + $w}] [expr {$y + $pitch + $w}]
        } else {
            rect pres [expr {$x0 - $w}] $y $x0 [expr {$y + $pitch + $w}]
        }
    }
    set last_y [expr {$y0 + ($legs - 1) * $pitch}]
    set last_end [expr {($legs - 1) % 2 == 0 ? "right" : "left"}]
    set heads {}
    foreach y [list $y0 $last_y] end [list left $last_end] {
        set s [expr {$end eq "right" ? 1 : -1}]
        set edge [expr {($end eq "right" ? $x1 : $x0) + $s * $reach}]
        rect pres [expr {$edge - $s * $reach}] $y $edge [expr {$y + $w}]
        rect poly $edge $y [expr {$edge + $s * 0.43}] [expr {$y + $w}]
        rect pc [expr {$edge + $s * 0.20}] [expr {$y + 0.07}] [expr {$edge + $s * 0.36}] [expr {$y + $w - 0.07}]
        rect m1 [expr {$edge + $s * 0.15}] [expr {$y + 0.02}] [expr {$edge + $s * 0.85}] [expr {$y + $w - 0.02}]
        lappend heads [list [expr {$edge + $s * 0.55}] [expr {$y + $w / 2.0}]]
    }
    return $heads
}

# Place once to read the pins, then throw the shapes away
puts "Planning the rows"
set pins [place_groups 0.0 0.0]
set mos_right [dict get $pins right]
foreach class $paint_order { set queue($class) {} }

# Collect each net's pins, leaving out the rail pins that join a tie row
set where [dict create]
foreach channel {psd pgate ngate nsd} {
    foreach pin [dict get $pins $channel] {
        lassign $pin net x
        if {($channel eq "psd" && $net eq "VDD") || ($channel eq "nsd" && $net eq "VSS")} continue
        dict lappend where $net [list $channel $x]
    }
}

# Set the columns beside the rows
set well_left 1.6
set ntie_left 2.7
set ntie_right [expr {$mos_right + 1.3}]
set well_right [expr {$ntie_right + 1.1}]
set vss_column [expr {$well_right + 1.2}]
set rb_head_x [expr {$vss_column + 2.0}]
set rpd_head_x [expr {$rb_head_x + 1.5}]
set rb_x0 [expr {$rb_head_x + 1.35}]
set rpd_x0 [expr {$rpd_head_x + 1.35}]
set ring_right [snap [expr {$rpd_x0 + $res_leg + $res_width + 2.4}]]

# Keep nets with one pin local, and give every net on two channels a spine
# The rail nets on the wrong side (VSS in a PMOS, VDD in an NMOS) also get
# one, down or up to a tie row.
set taps [dict create rst_n [list nsd $rpd_head_x] bias [list ngate $rb_head_x]]
set spine [dict create]
set taken {}
set wishes {}
dict for {net list} $where {
    set channels [lsort -unique [lmap pin $list {lindex $pin 0}]]
    if {[llength $list] < 2 && [lsearch -exact $ports $net] < 0 && ![dict exists $taps $net] && $net ni {VDD VSS}} {
        dict unset where $net
        continue
    }
    if {[llength $channels] > 1 || $net in {VDD VSS}} {
        set xs [lsort -real [lmap pin $list {lindex $pin 1}]]
        lappend wishes [list $net [lindex $xs [expr {[llength $xs] / 2}]]]
    }
}
foreach wish [lsort -real -index 1 $wishes] {
    lassign $wish net x
    set x [free_x $x $taken $row_x0 $mos_right]
    dict set spine $net $x
    lappend taken $x
}

# Span every line over its pins, its spine, its tap and its label
foreach channel {psd pgate ngate nsd} { set spans($channel) [dict create] }
dict for {net list} $where {
    foreach pin $list {
        lassign $pin channel x
        if {[dict exists $spans($channel) $net]} {
            lassign [dict get $spans($channel) $net] xmin xmax
            dict set spans($channel) $net [list [expr {min($xmin, $x)}] [expr {max($xmax, $x)}]]
        } else {
            dict set spans($channel) $net [list $x $x]
        }
    }
}
foreach channel {psd pgate ngate nsd} {
    dict for {net extent} $spans($channel) {
        lassign $extent xmin xmax
        if {[dict exists $spine $net]} {
            set x [dict get $spine $net]
            set xmin [expr {min($xmin, $x)}]
            set xmax [expr {max($xmax, $x)}]
        }
        if {[dict exists $taps $net] && [lindex [dict get $taps $net] 0] eq $channel} {
            set xmax [expr {max($xmax, [lindex [dict get $taps $net] 1])}]
        }
        if {[dict exists $port_channel $net] && [dict get $port_channel $net] eq $channel} {
            set label_x($net) [expr {$xmin - 0.8}]
            set xmin [expr {$xmin - 1.2}]
        }
        dict set spans($channel) $net [list $xmin $xmax]
    }
    set lines($channel) [assign_lines $spans($channel)]
    set count($channel) [expr {max(1, 1 + [tcl::mathfunc::max -1 {*}[dict values $lines($channel)]])}]
    puts "Channel $channel: [dict size $lines($channel)] nets on $count($channel) lines"
}

# Set the floor plan from the line counts
# Heights are in um from the bottom tie row. The gate lines clear the
# widest device's gate contacts.
set max_nw 0
set max_pw 0
foreach group $groups {
    lassign $group name p_islands n_islands
    foreach island $p_islands { set max_pw [expr {max($max_pw, [lindex $island 0])}] }
    foreach island $n_islands { set max_nw [expr {max($max_nw, [lindex $island 0])}] }
}
set bottom_tie 0.4
set nmos_edge [expr {1.3 + ($count(nsd) - 1) * $line_pitch + 0.9}]
set ngate_low [expr {$nmos_edge + $max_nw + 1.11}]
set middle_tie [expr {$ngate_low + ($count(ngate) - 1) * $line_pitch + 0.9}]
set well_bottom [expr {$middle_tie + 1.2}]
set ntie_bottom [expr {$well_bottom + 1.1}]
set pgate_low [expr {$ntie_bottom + 0.9}]
set pmos_edge [expr {$pgate_low + ($count(pgate) - 1) * $line_pitch + $max_pw + 1.11}]
set psd_low [expr {$pmos_edge + 0.9}]
set ntie_top [expr {$psd_low + ($count(psd) - 1) * $line_pitch + 0.9}]
set well_top [expr {$ntie_top + 1.1}]
set top_tie [expr {$well_top + 1.2}]
foreach {channel base step} [list nsd [expr {$nmos_edge - 0.9}] -$line_pitch \
        ngate $ngate_low $line_pitch pgate [expr {$pmos_edge - $max_pw - 1.11}] -$line_pitch \
        psd $psd_low $line_pitch] {
    set tracks($channel) [dict create]
    dict for {net line} $lines($channel) {
        dict set tracks($channel) $net [snap [expr {$base + $step * $line}]]
    }
}

# Place the rows
puts "Placing the rows"
set pins [place_groups $pmos_edge $nmos_edge]

# Draw the n-well and its tie ring
rect nwell $well_left $well_bottom $well_right $well_top
tie_ring hvnsd hvnsc $ntie_left $ntie_bottom $ntie_right $ntie_top

# Run the pins to their lines
# Source and drain stubs start inside the diffusion to overlap its strip.
set spans_drawn [dict create]
to_tracks [dict get $pins psd] [expr {$pmos_edge - 0.2}] $tracks(psd) [dict create VDD $ntie_top] spans_drawn
to_tracks [dict get $pins nsd] [expr {$nmos_edge + 0.2}] $tracks(nsd) [dict create VSS $bottom_tie] spans_drawn
to_tracks [dict get $pins pgate] {} $tracks(pgate) {} spans_drawn
to_tracks [dict get $pins ngate] {} $tracks(ngate) {} spans_drawn

# Widen the drawn spans to the planned ones
foreach channel {psd pgate ngate nsd} {
    dict for {net extent} $spans($channel) {
        set y [dict get $tracks($channel) $net]
        foreach x $extent { span_add spans_drawn $net $y $x }
    }
}

# Place RPD low beside rst_n and RB above it
# RPD's lower head meets the bottom row and its upper head drops to rst_n.
# RB's lower head reaches the n-tie ring in metal2 over the VSS column, and
# its upper head drops to bias. The top row rises if RB needs the room.
puts "Placing RB and RPD"
set snake_height [expr {($res_legs - 1) * ($res_width + $res_gap) + $res_width}]
set rpd_y0 2.0
set rb_y0 [expr {max($rpd_y0 + $snake_height + 2.5, $ntie_bottom + 0.5)}]
if {$rb_y0 + $res_width / 2.0 > $ntie_top - 0.5} { error "RB's VDD head misses the n-tie ring" }
set top_tie [expr {max($top_tie, $rb_y0 + $snake_height + 1.6)}]
lassign [snake_across $rpd_x0 $rpd_y0 $res_width $res_leg $res_legs $res_gap] rpd_vss rpd_out
lassign [snake_across $rb_x0 $rb_y0 $res_width $res_leg $res_legs $res_gap] rb_vdd rb_bias
lassign $rpd_vss head_x head_y
wire m1 $head_x $head_y $head_x $bottom_tie 0.6
foreach head [list $rpd_out $rb_bias] net {rst_n bias} channel {nsd ngate} {
    lassign $head head_x head_y
    set y [dict get $tracks($channel) $net]
    stack $head_x $head_y 1 3
    stack $head_x $y 2 3
    wire m3 $head_x $head_y $head_x $y
}
lassign $rb_vdd head_x head_y
stack $head_x $head_y 1 2
stack $ntie_right $head_y 1 2
wire m2 $ntie_right $head_y $head_x $head_y

# Draw the substrate ring, the middle row under the well and the column
# between the rows and the resistors
tie_ring hvpsd hvpsc 0.4 $bottom_tie $ring_right $top_tie
tie_row hvpsd hvpsc 0.8 [expr {$vss_column - 0.4}] $middle_tie
tie_column hvpsd hvpsc $vss_column [expr {$bottom_tie + 0.4}] [expr {$top_tie - 0.4}]
rect m1 0.1 [expr {$middle_tie - 0.3}] 1.0 [expr {$middle_tie + 0.3}]
rect m1 [expr {$vss_column - 0.9}] [expr {$middle_tie - 0.3}] [expr {$vss_column + 0.3}] [expr {$middle_tie + 0.3}]
foreach y [list $bottom_tie $top_tie] {
    rect m1 [expr {$vss_column - 0.3}] [expr {$y - 0.3}] [expr {$vss_column + 0.3}] [expr {$y + 0.3}]
}

# Place CT under the top row, left of the late_n spine
# Its bottom plate meets VSS from the top row and its top plate meets the
# spine through a TopMetal1 tab, as in the divider.
set late_x [dict get $spine late_n]
set cap_size 5.7
set cap_x1 [snap [expr {$late_x - 1.5 - $cap_size}]]
set cap_y1 [snap [expr {$top_tie - 1.2 - $cap_size}]]
if {$cap_x1 < $well_left} { error "CT runs past the well" }
set taken [expr {[dict exists $spine VSS] ? [list [dict get $spine VSS]] : {}}]
set cap_tie [free_x [expr {$cap_x1 + $cap_size / 2.0}] $taken \
    [expr {$cap_x1 + 0.6}] [expr {$cap_x1 + $cap_size - 0.6}]]
set cap_mid [expr {$cap_y1 + $cap_size / 2.0}]

# Drop each spine through its lines and its tie row
# Each spine is metal3, so it crosses the other lines and the rows freely.
set anchors [dict create VDD $ntie_bottom VSS $top_tie]
dict for {net x} $spine {
    set ys {}
    foreach channel {psd pgate ngate nsd} {
        if {[dict exists $tracks($channel) $net]} {
            set y [dict get $tracks($channel) $net]
            lappend ys $y
            stack $x $y 2 3
        }
    }
    if {[dict exists $anchors $net]} {
        set y [dict get $anchors $net]
        lappend ys $y
        stack $x $y 1 3
    }
    if {$net eq "late_n"} {
        lappend ys $cap_mid
        stack $x $cap_mid 3 4
    }
    if {[llength $ys] < 2} { error "spine $net meets fewer than two lines" }
    wire m3 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
}
stack $cap_tie $top_tie 1 4
draw_tracks $spans_drawn

# Paint everything under the cap
puts "Painting"
flush_paint

# Place CT and join its plates
# CT is flattened into the cell, because as a subcell over the thick-oxide
# devices its GDS layers disagree with the parent's.
puts "Placing CT"
box values ${cap_x1}um ${cap_y1}um ${cap_x1}um ${cap_y1}um
magic::gencell sg13g2::cap_cmim CT w 4.5 l 4.5 doports 0
select cell CT
lassign [box values] cap_left cap_bottom cap_right cap_top
select clear
flatten -doinplace CT
if {abs($cap_right - $cap_left - $cap_size) > 0.01} { error "CT is not $cap_size um wide" }
paint_box via4 [expr {$late_x - 0.3}] [expr {$cap_mid - 0.3}] [expr {$late_x + 0.3}] [expr {$cap_mid + 0.3}]
paint_box m5 [expr {$late_x - 0.55}] [expr {$cap_mid - 0.55}] [expr {$late_x + 0.55}] [expr {$cap_mid + 0.55}]
paint_box via5 [expr {$late_x - 0.31}] [expr {$cap_mid - 0.31}] [expr {$late_x + 0.31}] [expr {$cap_mid + 0.31}]
paint_box m6 [expr {$cap_right - 2.0}] [expr {$cap_mid - 1.0}] [expr {$late_x + 0.9}] [expr {$cap_mid + 1.0}]
paint_box via4 [expr {$cap_tie - 0.3}] [expr {$top_tie - 0.3}] [expr {$cap_tie + 0.3}] [expr {$top_tie + 0.3}]
paint_box m5 [expr {$cap_tie - 0.6}] [expr {$cap_top - 0.5}] [expr {$cap_tie + 0.6}] [expr {$top_tie + 0.6}]

# Label the ports clear of contacts and vias
port_label VDD m1 [expr {($ntie_left + $ntie_right) / 2.0}] [expr {$ntie_top + 0.25}]
port_label VSS m1 [expr {$ring_right / 2.0}] [expr {$bottom_tie - 0.25}]
foreach net $ports {
    set channel [dict get $port_channel $net]
    port_label $net m2 $label_x($net) [dict get $tracks($channel) $net]
}

# Write the GDS
write_cell $stage_cell
quit -noprompt
