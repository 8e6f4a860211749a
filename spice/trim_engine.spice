* Trim engine harness

* The engine's kit buffers are placed at the top level, so that the sign-off
* netlister sees and supplies the kit cells. The including deck drives
* reset_n, start and target, and wires scode0..4, force, flag and flag_ov to
* the macro. VDDC is the core supply net.

* Run the 10 MHz test clock as a digital source inside the co-simulation.
* Analog clock edges every 50 ns would set the time step of the whole macro
* for the entire search, and the clock reaches no analog block.
vengine_clock_control engine_clock_control 0 0
aengine_clock engine_clock_control engine_clock engine_clock_source
.model engine_clock_source d_osc cntl_array=[-1 1] freq_array=[10e6 10e6]
+ duty_cycle=0.5 init_phase=0 rise_delay=100p fall_delay=100p

* Buffer the inputs
xengine_in_reset engine_reset_n reset_n VDDC 0 sg13g2_buf_1
xengine_in_start engine_start start VDDC 0 sg13g2_buf_1
xengine_in_target engine_target target VDDC 0 sg13g2_buf_1
xengine_in_flag engine_flag flag VDDC 0 sg13g2_buf_1
xengine_in_flag_ov engine_flag_ov flag_ov VDDC 0 sg13g2_buf_1

* Run the logic
xengine_logic engine_clock engine_reset_n engine_start engine_target engine_flag engine_flag_ov
+ engine_scode0 engine_scode1 engine_scode2 engine_scode3 engine_scode4
+ engine_force engine_done engine_fail trim_engine_logic

* Drive the ports
xengine_out_scode0 scode0 engine_scode0 VDDC 0 sg13g2_buf_2
xengine_out_scode1 scode1 engine_scode1 VDDC 0 sg13g2_buf_2
xengine_out_scode2 scode2 engine_scode2 VDDC 0 sg13g2_buf_2
xengine_out_scode3 scode3 engine_scode3 VDDC 0 sg13g2_buf_2
xengine_out_scode4 scode4 engine_scode4 VDDC 0 sg13g2_buf_2
xengine_out_force force engine_force VDDC 0 sg13g2_buf_2
xengine_out_done done engine_done VDDC 0 sg13g2_buf_2
xengine_out_fail fail engine_fail VDDC 0 sg13g2_buf_2

.subckt trim_engine_logic clk_d reset_n start target flag flag_ov scode0 scode1 scode2 scode3 scode4
+ force done fail

* Convert to logic at half the core supply
ain [reset_n start target flag flag_ov] [reset_n_d start_d target_d flag_d flag_ov_d] engine_in
.model engine_in adc_bridge in_low={vcore/2} in_high={vcore/2}
+ rise_delay=100p fall_delay=100p

* Run the engine in Icarus
* Icarus maps the input ports in declaration order, then the output ports,
* with each vector MSB first.
aengine [clk_d reset_n_d start_d target_d flag_d flag_ov_d]
+ [scode4_d scode3_d scode2_d scode1_d scode0_d force_d done_d fail_d] engine_logic
.model engine_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/engine/trim_engine.vvp"]
+ delay=200p

* Convert to the core supply level
aout [scode0_d scode1_d scode2_d scode3_d scode4_d force_d done_d fail_d]
+ [scode0 scode1 scode2 scode3 scode4 force done fail] engine_out
.model engine_out dac_bridge out_low=0 out_high={vcore} out_undef={vcore/2}
+ t_rise=1n t_fall=1n
.ends trim_engine_logic
