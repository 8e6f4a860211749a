# Output stage of the overvoltage channel, layout
# The lockout's output stage with MNS2, the hold timer's starved pull-down,
# 1.0 um wide in place of 0.5 um, so that the hold after ov falls is less
# than half as long (block run at slow_cold) and a rail that returns above the rising overvoltage trip is
# reported within 2 us.
set stage_cell output_stage_ov
set timer_sink_w 1.0
source [file join [file dirname [file normalize [info script]]] output_stage.tcl]
