# Trim engine constraints

set clk_period 100.0
set tester_skew 20.0

# Clock from the tester
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# Drive and load the ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Budget the tester's timing
# flag and flag_ov come from the comparators, not from the tester, and change
# at any time. Each lands on a two-register synchroniser, so its budget only
# bounds the wire to the first stage.
set_input_delay -clock clk -max $tester_skew $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max $tester_skew [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
