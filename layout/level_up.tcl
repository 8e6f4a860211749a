# Core to rail level shifter layout

# Read the drawing helpers
source [file join [file dirname [file normalize [info script]]] draw.tcl]
source [file join [file dirname [file normalize [info script]]] islands.tcl]

open_cell level_up

# Set the floor plan
# Heights are in um from the bottom tie row. Track indices give each net its
# line in a channel, and two nets share one only where their spans are apart.
set pitch 0.8
set bottom_tie 0.4
set nsd_base 1.5
set nmos_edge 4.6
set ngate_base 9.8
set pgate_top 18.0
set pmos_edge 21.2
set psd_base 22.2
set vdd_tie 25.4
set mgw_edge 26.6
set top_tie 28.9
set cell_right 104.6

set nsd_index {q_n 0 in_n 0 q 1 gate_n 2 out 3}
set ngate_index {in 0 in_n 1 q 2 en 3 VDDC 4 gate_n 5 q_n 6}
set pgate_index {q 0 in 0 q_n 1 en 2 gate_n 3}
set psd_index {q_n 0 in_n 0 q 1 VDDC 1 gate_n 2 out 3}
foreach {channel base step} [list nsd $nsd_base $pitch ngate $ngate_base $pitch pgate $pgate_top -$pitch psd $psd_base $pitch] {
    set tracks($channel) [dict create]
    dict for {net index} [set ${channel}_index] {
        dict set tracks($channel) $net [expr {$base + $step * $index}]
    }
}

# Give each net that crosses channels a metal3 spine
set spine [dict create VDDC 2.7 in 3.6 in_n 5.9 out 20.4 gate_n 21.4 q 22.4 q_n 23.4 en 24.4]

# Place the VDDC side, MIP in its own well beside MIN
puts "Placing MIP and MIN"
set vddc_well {1.6 19.5 6.0 22.0}
rect nwell {*}$vddc_well
tie_column hvnsd hvnsc 2.7 20.2 21.2
set vddc_p [mos_line p 4.1 $pmos_edge -1 {{{} 1.0 0.45 {VDDC in_n} {in}}}]
set vddc_n [mos_line n 4.1 $nmos_edge 1 {{{} 0.5 0.45 {VSS in_n} {in}}}]

# Place the rail side latch, NAND and output inverter
puts "Placing the rail devices"
set rail_x 9.2
set rail_p [mos_line p $rail_x $pmos_edge -1 {
    {{} 1.0 2.0 {VDD q_n} {q}}
    {{} 0.5 2.0 {q VDD} {q_n}}
    {{} 1.0 0.45 {VDD gate_n VDD} {q en}}
    {{} 2.0 0.45 {VDD out} {gate_n}}
}]
set rail_n [mos_line n $rail_x $nmos_edge 1 {
    {{} 4.0 0.45 {q_n VSS q} {in in_n}}
    {{} 0.5 2.0 {q VSS} {q_n}}
    {{} 1.0 0.45 {gate_n stack stack_c VSS out} {q en VDDC gate_n}}
}]
rect nwell 8.4 18.5 [expr {[dict get $rail_p right] + 0.8}] 24.38

# Place MGW along the top in the rail well
# Its 100 um gate sets the cell width. The gate contact sits at the left end,
# next to the VSS column.
puts "Placing MGW"
set mgw [mos_island p 2.4 $mgw_edge 1 0.5 100.0 {VDD gate_n} {VSS} left]
rect nwell 1.6 24.38 103.8 27.8

# Draw the tie rows and columns
# A VSS column between the two wells keeps them apart and ties the
# substrate on both sides.
tie_row hvpsd hvpsc 0 $cell_right $bottom_tie
tie_row hvpsd hvpsc 0 $cell_right $top_tie
tie_row hvnsd hvnsc 2.4 103.0 $vdd_tie
tie_column hvpsd hvpsc 0.4 0.0 [expr {$top_tie + 0.4}]
tie_column hvpsd hvpsc 7.2 0.0 23.7

# Run the pins to the channels
# Source and drain stubs start inside the diffusion to overlap its strip.
set spans [dict create]
set pmos_nodes [concat [dict get $vddc_p nodes] [dict get $rail_p nodes]]
set nmos_nodes [concat [dict get $vddc_n nodes] [dict get $rail_n nodes]]
set pmos_gates [concat [dict get $vddc_p gates] [dict get $rail_p gates]]
set nmos_gates [concat [dict get $vddc_n gates] [dict get $rail_n gates]]
to_tracks $pmos_nodes [expr {$pmos_edge - 0.2}] $tracks(psd) [dict create VDD $vdd_tie] spans
to_tracks $nmos_nodes [expr {$nmos_edge + 0.2}] $tracks(nsd) [dict create VSS $bottom_tie] spans
to_tracks $pmos_gates {} $tracks(pgate) {} spans
to_tracks $nmos_gates {} $tracks(ngate) {} spans

# Join MGW to VDD, gate_n and the top VSS row
lassign [dict get $mgw nodes] mgw_source mgw_drain
lassign [dict get $mgw gates] mgw_gate
wire m1 [lindex $mgw_source 1] [expr {$mgw_edge + 0.2}] [lindex $mgw_source 1] $vdd_tie 0.3
set mgw_mid [expr {$mgw_edge + 0.25}]
stack [lindex $mgw_drain 1] $mgw_mid 1 2
span_add spans gate_n $mgw_mid [lindex $mgw_drain 1]
wire m1 [lindex $mgw_gate 1] [lindex $mgw_gate 2] [lindex $mgw_gate 1] $top_tie 0.4

# Join the VDDC tie to its track
set vddc_track [dict get $tracks(psd) VDDC]
wire m1 2.7 21.0 2.7 $vddc_track 0.3
stack 2.7 $vddc_track 1 2
span_add spans VDDC $vddc_track 2.7

# Drop the spines and draw the tracks
drop_spines $spine spans
draw_tracks $spans

# Paint everything
puts "Painting"
flush_paint

# Label the ports clear of contacts and vias
port_label VDD m1 50.0 [expr {$vdd_tie + 0.25}]
port_label VSS m1 50.0 [expr {$bottom_tie - 0.25}]
port_label VDDC m2 3.5 $vddc_track
port_label in m2 [expr {[dict get $spine in] + 0.5}] [dict get $tracks(ngate) in]
port_label en m2 [expr {[dict get $spine en] - 0.5}] [dict get $tracks(ngate) en]
port_label out m2 [expr {[dict get $spine out] - 0.5}] [dict get $tracks(nsd) out]

# Write the GDS
write_cell level_up
quit -noprompt
