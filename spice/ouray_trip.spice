* Ouray-Trip top level

.subckt ouray_trip VDD VSS VDDC trim0 trim1 trim2 trim3 trim4 scode0 scode1 scode2 scode3 scode4
+ force test_en rst_n flag ov_en ov_trim0 ov_trim1 ov_trim2 ov_trim3 ov_trim4 ov flag_ov

* Comparator core and divider
Xdivider VDD VSS trim0 trim1 trim2 trim3 trim4 scode_hv0 scode_hv1 scode_hv2 scode_hv3 scode_hv4
+ force_hv hyst_n base casc divider
Xcore VDD VSS base casc cmp bandgap_comparator

* Rail detector and output
Xdetector VDD VSS valid supply_detector
Xoutput VDD VSS cmp valid force_hv hyst_n rst_n flag_hv output_stage

* Search path shifters
* test_en gates every shifter, so an unreset engine on a live VDDC cannot
* reach the divider or rst_n in mission.
Xup0 VDD VDDC VSS scode0 test_en scode_hv0 level_up
Xup1 VDD VDDC VSS scode1 test_en scode_hv1 level_up
Xup2 VDD VDDC VSS scode2 test_en scode_hv2 level_up
Xup3 VDD VDDC VSS scode3 test_en scode_hv3 level_up
Xup4 VDD VDDC VSS scode4 test_en scode_hv4 level_up
Xupforce VDD VDDC VSS force test_en force_hv level_up
Xdown VDD VDDC VSS flag_hv flag level_down

* Overvoltage channel
* It shares valid, force_hv and the search code with the lockout channel, so
* force holds ov low too and a search of either trip leaves both outputs defined.
Xdivider_ov VDD VSS ov_trim0 ov_trim1 ov_trim2 ov_trim3 ov_trim4 scode_hv0 scode_hv1 scode_hv2 scode_hv3
+ scode_hv4 force_hv hyst_ov_n ov_en base_ov casc_ov divider_ov
Xcore_ov VDD VSS base_ov casc_ov cmp_ov bandgap_comparator
Xoutput_ov VDD VSS cmp_ov valid force_hv hyst_ov_n ov flag_hv_ov output_stage_ov
Xdown_ov VDD VDDC VSS flag_hv_ov flag_ov level_down

* Estimated wire loads
Cw_base base VSS 40f
Cw_casc casc VSS 30f
Cw_cmp cmp VSS 15f
Cw_valid valid VSS 20f
Cw_hyst hyst_n VSS 20f
Cw_force force_hv VSS 70f
Cw_flag_hv flag_hv VSS 10f
Cw_scode0 scode_hv0 VSS 25f
Cw_scode1 scode_hv1 VSS 25f
Cw_scode2 scode_hv2 VSS 25f
Cw_scode3 scode_hv3 VSS 25f
Cw_scode4 scode_hv4 VSS 25f
Cw_rst rst_n VSS 50f
Cw_trim0 trim0 VSS 20f
Cw_trim1 trim1 VSS 20f
Cw_trim2 trim2 VSS 20f
Cw_trim3 trim3 VSS 20f
Cw_trim4 trim4 VSS 20f
Cw_scode_in0 scode0 VSS 20f
Cw_scode_in1 scode1 VSS 20f
Cw_scode_in2 scode2 VSS 20f
Cw_scode_in3 scode3 VSS 20f
Cw_scode_in4 scode4 VSS 20f
Cw_force_in force VSS 20f
Cw_test test_en VSS 20f
Cw_flag flag VSS 20f
Cw_base_ov base_ov VSS 40f
Cw_casc_ov casc_ov VSS 30f
Cw_cmp_ov cmp_ov VSS 15f
Cw_hyst_ov hyst_ov_n VSS 20f
Cw_flag_hv_ov flag_hv_ov VSS 10f
Cw_ov ov VSS 50f
Cw_ov_en ov_en VSS 20f
Cw_ov_trim0 ov_trim0 VSS 20f
Cw_ov_trim1 ov_trim1 VSS 20f
Cw_ov_trim2 ov_trim2 VSS 20f
Cw_ov_trim3 ov_trim3 VSS 20f
Cw_ov_trim4 ov_trim4 VSS 20f
Cw_flag_ov flag_ov VSS 20f
.ends
