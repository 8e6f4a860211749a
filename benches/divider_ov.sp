Ouray-Trip overvoltage divider settling after a 100 mV rail step
* The core's extracted netlist is the load on base and casc, so its 160
* npn13G2 bases and its casc gates are those of the macro.
.include $ROOT/build/layout/bandgap_comparator.spice

* Rail through 1 ohm, stepped down 100 mV with a 100 ns edge at 1 us
Vrail src 0 PWL(0 {vdd} 1u {vdd} 1.1u {vdd-0.1})
Rsource src VDD 1

* Code 16 on the straps, search off, string enabled, released (hysteresis segment shorted)
Rtrim4 VDD trim4 1k
Rtrim3 trim3 0 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k
Rscode4 scode_hv4 0 1k
Rscode3 scode_hv3 0 1k
Rscode2 scode_hv2 0 1k
Rscode1 scode_hv1 0 1k
Rscode0 scode_hv0 0 1k
Rforce force_hv 0 1k
Rhyst hyst_n 0 1k
Ren VDD ov_en 1k

Xdut VDD 0 trim0 trim1 trim2 trim3 trim4 scode_hv0 scode_hv1 scode_hv2 scode_hv3 scode_hv4
+ force_hv hyst_n ov_en base casc divider_ov
Xcore VDD 0 base casc out bandgap_comparator

* Output stage input and the top level's estimated wire and port loads
XMload VDD out VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 m=1
Cw_out out 0 15f
Cw_base base 0 40f
Cw_casc casc 0 30f
Cw_hyst hyst_n 0 20f
Cw_force force_hv 0 40f
Cw_en ov_en 0 20f
Cw_trim0 trim0 0 20f
Cw_trim1 trim1 0 20f
Cw_trim2 trim2 0 20f
Cw_trim3 trim3 0 20f
Cw_trim4 trim4 0 20f
Cw_scode0 scode_hv0 0 15f
Cw_scode1 scode_hv1 0 15f
Cw_scode2 scode_hv2 0 15f
Cw_scode3 scode_hv3 0 15f
Cw_scode4 scode_hv4 0 15f

.control
set num_threads=1
save v(vdd) v(base) v(casc)
tran 5n 7u 0 10n

* Take the final value at the end and check that base has stopped moving
let base_start = -1
let base_end = -1
let base_late = -1
meas tran base_start find v(base) at=0.95u
meas tran base_end find v(base) at=7u
meas tran base_late find v(base) at=6u
if base_start < 0 | base_end < 0 | base_late < 0
  echo "error: base was not sampled"
  quit 1
end
if abs(base_end - base_late) > 0.1m
  echo "error: base still moves by more than 0.1 mV at the end"
  quit 1
end
let base_step_mv = (base_start - base_end) * 1e3
if base_step_mv < 10
  echo "error: base did not follow the rail step"
  quit 1
end

* Find the last time base lies 1 mV or more from its final value
let upper = base_end + 1m
let lower = base_end - 1m
let t_above = -1
let t_below = -1
meas tran t_above when v(base)=$&upper cross=last from=1u
meas tran t_below when v(base)=$&lower cross=last from=1u
if t_above < 0
  echo "error: base never came within 1 mV from above"
  quit 1
end
let t_last = t_above
if t_below > t_last
  let t_last = t_below
end
let settle_us = (t_last - 1u) * 1e6
print base_end
print base_step_mv
print settle_us
.endc
.end
