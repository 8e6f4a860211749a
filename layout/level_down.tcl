# Rail to core level shifter layout

# Read the drawing helpers
source [file join [file dirname [file normalize [info script]]] draw.tcl]
source [file join [file dirname [file normalize [info script]]] islands.tcl]

open_cell level_down

# Set the floor plan
# Heights are in um from the bottom tie row. The rail-gated pull-downs lie
# between the bottom and middle VSS rows, the VDDC inverters above them.
set pitch 0.8
set bottom_tie 0.4
set pull_low_edge 1.6
set pull_high_edge 4.1
set middle_tie 5.2
set nsd_base 6.3
set nmos_edge 7.9
set ngate_base 10.1
set pgate_top 12.7
set pmos_edge 15.8
set psd_base 16.8
set vddc_tie 18.4
set cell_right 44.6

set nsd_index {in_n 0 out 1}
set ngate_index {in 0 in_n 1}
set pgate_index {in 0 in_n 1}
set psd_index {in_n 0 out 1}
foreach {channel base step} [list nsd $nsd_base $pitch ngate $ngate_base $pitch pgate $pgate_top -$pitch psd $psd_base $pitch] {
    set tracks($channel) [dict create]
    dict for {net index} [set ${channel}_index] {
        dict set tracks($channel) $net [expr {$base + $step * $index}]
    }
}

# Give each net that crosses channels a metal3 spine
set spine [dict create in_n 2.15 out 3.15 in 4.15]

# Place the weak pull-downs, gates facing each other
# MNW[0] is offset by 1 um so that the two drains, at the left ends, take
# spines of their own.
puts "Placing MNW"
set pull_out [mos_island n 3.0 $pull_low_edge 1 0.5 40.0 {out VSS} {VDD} left]
set pull_in [mos_island n 2.0 $pull_high_edge -1 0.5 40.0 {in_n VSS} {VDD} left]

# Place the VDDC inverters
puts "Placing MP and MN"
set logic_x 5.0
set logic_n [mos_line n $logic_x $nmos_edge 1 {{{} 1.0 0.45 {in_n VSS out} {in in_n}}}]
set logic_p [mos_line p $logic_x $pmos_edge -1 {{{} 2.0 0.45 {in_n VDDC out} {in in_n}}}]
set well_right [expr {[dict get $logic_p right] + 0.8}]
rect nwell 1.6 13.1 $well_right 19.5

# Draw the tie rows and column
# The middle VSS row keeps the pull-downs apart from the VDDC devices.
tie_row hvpsd hvpsc 0 $cell_right $bottom_tie
tie_row hvpsd hvpsc 0 $cell_right $middle_tie
tie_row hvnsd hvnsc 2.3 [expr {$well_right - 0.7}] $vddc_tie
tie_column hvpsd hvpsc 0.4 0.0 [expr {$middle_tie + 0.4}]

# Run the pins to the channels
# Source and drain stubs start inside the diffusion to overlap its strip.
set spans [dict create]
to_tracks [dict get $logic_p nodes] [expr {$pmos_edge - 0.2}] $tracks(psd) [dict create VDDC $vddc_tie] spans
to_tracks [dict get $logic_n nodes] [expr {$nmos_edge + 0.2}] $tracks(nsd) [dict create VSS $middle_tie] spans
to_tracks [dict get $logic_p gates] {} $tracks(pgate) {} spans
to_tracks [dict get $logic_n gates] {} $tracks(ngate) {} spans

# Join the pull-downs to VSS, VDD and their spines
lassign [dict get $pull_out nodes] out_drain out_source
lassign [dict get $pull_in nodes] in_drain in_source
wire m1 [lindex $out_source 1] [expr {$pull_low_edge + 0.2}] [lindex $out_source 1] $bottom_tie 0.3
wire m1 [lindex $in_source 1] [expr {$pull_high_edge - 0.2}] [lindex $in_source 1] $middle_tie 0.3
foreach drain [list $out_drain $in_drain] y [list [expr {$pull_low_edge + 0.25}] [expr {$pull_high_edge - 0.25}]] {
    lassign $drain net x
    stack $x $y 1 2
    span_add spans $net $y $x
}
lassign [dict get $pull_out gates] out_gate
lassign [dict get $pull_in gates] in_gate
set gate_bar [list [expr {[lindex $in_gate 1] - 0.48}] [lindex $out_gate 2] [expr {[lindex $out_gate 1] + 0.48}] [lindex $in_gate 2]]
rect m1 {*}$gate_bar

# Drop the spines and draw the tracks
drop_spines $spine spans
draw_tracks $spans

# Paint everything
puts "Painting"
flush_paint

# Label the ports clear of contacts and vias
port_label VDD m1 [lindex $out_gate 1] [expr {([lindex $out_gate 2] + [lindex $in_gate 2]) / 2.0}]
port_label VSS m1 20.0 [expr {$bottom_tie - 0.25}]
port_label VDDC m1 [expr {$logic_x + 1.0}] [expr {$vddc_tie + 0.25}]
port_label in m2 [expr {[dict get $spine in] + 0.5}] [dict get $tracks(ngate) in]
port_label out m2 [expr {[dict get $spine out] + 0.5}] [dict get $tracks(nsd) out]

# Write the GDS
write_cell level_down
quit -noprompt
