Output stage block bench
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $ROOT/build/netlist/output_stage.spice
.param vdd=3.3
.temp 27
.include $ROOT/spice/options.spice

* Test selected by alterparam: 0 function at vdd, 1 ramp in 10 us, 2 ramp in 1 ms, 3 trip loop, 4 dead core.
* Select with abs(mode - N) < 0.5, because an exact == on the substituted parameter read false for mode 3.
.param mode=0

* rail programs
Vrail0 rail0 0 PWL(0 0 5u {vdd} 1 {vdd})
Vrail1 rail1 0 PWL(0 0 10u 2.8 1 2.8)
Vrail2 rail2 0 PWL(0 0 1m 2.8 1 2.8)
Vrail3 rail3 0 PWL(0 0 5u 2.6 20u 2.6 1.02m 3.1 1.04m 3.1 2.04m 2.6 1 2.6)
Vripple rail3r rail3 SIN(0 10m 100k 20u)
Brail rail_src 0 V=(abs({mode} - 0) < 0.5) ? V(rail0) : (abs({mode} - 1) < 0.5) || (abs({mode} - 4) < 0.5) ? V(rail1) : (abs({mode} - 2) < 0.5) ? V(rail2) : V(rail3r)
Rrail rail_src rail_meter 1
Vmeter rail_meter vdd 0

* valid and force_hv programs, 0 or 1
Vvalid0 valid0 0 PWL(0 0 8u 0 8.002u 1)
Vvalid3 valid3 0 PWL(0 0 10u 0 10.002u 1)
Vvalid4 valid4 0 PWL(0 0 7.14u 0 7.142u 1)
Vforce0 force0 0 PWL(0 0 160u 0 160.002u 1 170u 1 170.002u 0)
Bvalid valid_src 0 V=V(vdd) * ((abs({mode} - 0) < 0.5) ? V(valid0) : (abs({mode} - 3) < 0.5) ? V(valid3) : (abs({mode} - 4) < 0.5) ? V(valid4) : 0)
Bforce force_src 0 V=V(vdd) * ((abs({mode} - 0) < 0.5) ? V(force0) : 0)
Rvalid valid_src valid 1k
Rforce force_src force_hv 1k

* Core stand-in, a source behind 1 Mohm, swinging from 0.4 VDD (lockout) to VDD - 0.3 V (released).
* In mode 3 it decides on the rail against 2.90 V, less 120 mV while hyst_n is low, after a 0.5 us lag.
* In mode 4 it only leaks 5 nA into cmp, no higher than VDD, as a core with no current left.
Vprog0 prog0 0 PWL(0 0 30u 0 130u 1 180u 1 280u 0 290u 0 290.1u 1 300u 1 301u 0)
Beff eff 0 V=V(vdd) + 0.12 * (1 - V(hyst_n) / max(V(vdd), 0.1))
Rlag eff eff_lag 1Meg
Clag eff_lag 0 0.5p
Bprog prog 0 V=(abs({mode} - 0) < 0.5) ? V(prog0) : (abs({mode} - 3) < 0.5) ? 0.5 * (1 + tanh((V(eff_lag) - 2.9) / 5m)) : 0
Bcore core_src 0 V=(abs({mode} - 4) < 0.5) ? min(V(cmp) + 5m, V(vdd)) : 0.4 * V(vdd) + V(prog) * (0.6 * V(vdd) - 0.3)
Rcore core_src cmp 1Meg
Ccore cmp 0 30f
Bhalf half 0 V=0.5 * V(vdd)

* device under test and its loads
Xdut vdd 0 cmp valid force_hv hyst_n rst_n flag_hv output_stage
Cload rst_n 0 1p
Xswitch vdd hyst_n vdd vdd sg13_hv_pmos w=48u l=0.45u ng=1 m=1
Xshifter 0 flag_hv 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1

.control
set num_threads=1
set errors = 0

* Run the function test
echo "output_stage: function transient at the corner's vdd"
save v(vdd) v(cmp) v(core_src) v(rst_n) v(hyst_n) v(xdut.lock) v(flag_hv) i(vmeter)
tran 5n 310u 0 20n
let vhalf = 0.5 * vecmax(v(vdd))

* Take static currents
let i_locked = -1
meas tran i_locked avg i(vmeter) from=20u to=30u
let i_released = -1
meas tran i_released avg i(vmeter) from=145u to=155u
let i_sink = -1
let sink = (v(core_src) - v(cmp)) / 1e6
meas tran i_sink avg sink from=145u to=155u

* Find the cmp threshold both ways
let t_release = -1
meas tran t_release when v(rst_n)=$&vhalf rise=1 from=30u to=140u
let t_lockout = -1
meas tran t_lockout when v(rst_n)=$&vhalf fall=1 from=180u to=285u
let thr_rise = -1
let thr_fall = -1
if t_release > 0
  meas tran thr_rise find v(cmp) at=$&t_release
else
  echo "ERROR: rst_n never released on the slow cmp rise"
  let count = $errors + 1
  set errors = "$&count"
end
if t_lockout > 0
  meas tran thr_fall find v(cmp) at=$&t_lockout
else
  echo "ERROR: rst_n never fell on the slow cmp fall"
  let count = $errors + 1
  set errors = "$&count"
end

* Check the states, force_hv high from 160 to 170 us
meas tran rst_forced find v(rst_n) at=165u
meas tran hyst_forced find v(hyst_n) at=165u
meas tran flag_forced find v(flag_hv) at=165u
meas tran rst_released find v(rst_n) at=150u
meas tran hyst_released find v(hyst_n) at=150u
meas tran flag_released find v(flag_hv) at=150u
meas tran rst_locked find v(rst_n) at=25u
meas tran hyst_locked find v(hyst_n) at=25u
meas tran flag_locked find v(flag_hv) at=25u
let low_bad = (rst_forced gt 0.3) + (hyst_released gt 0.3) + (rst_locked gt 0.3) + (flag_locked gt 0.3)
let high_bad = (hyst_forced lt 1.8 * vhalf) + (flag_forced lt 1.8 * vhalf) + (rst_released lt 1.8 * vhalf) + (flag_released lt 1.8 * vhalf) + (hyst_locked lt 1.8 * vhalf)
if (low_bad + high_bad) > 0
  echo "ERROR: an output is in the wrong state (locked, released or forced)"
  let count = $errors + 1
  set errors = "$&count"
end

* Time the lockout edge
let t_cmp = -1
let t_hyst = -1
let t_out = -1
if thr_fall > 0
  meas tran t_cmp when v(cmp)=$&thr_fall fall=1 from=300u
  meas tran t_hyst when v(xdut.lock)=$&vhalf rise=1 from=300u
  meas tran t_out when v(rst_n)=$&vhalf fall=1 from=300u
end
let delay_ns = -1
let buffer_ns = -1
if (t_cmp > 0) & (t_hyst > 0) & (t_out > 0)
  let delay_ns = (t_out - t_cmp) * 1e9
  let buffer_ns = (t_out - t_hyst) * 1e9
else
  echo "ERROR: lockout edge not timed"
  let count = $errors + 1
  set errors = "$&count"
end

* Count rst_n edges, six expected
let n = length(v(rst_n))
let last = n - 1
let prev = n - 2
let high = v(rst_n) gt vhalf
let steps = high[1,$&last] - high[0,$&prev]
let function_edges = mean(abs(steps)) * length(steps)
if abs(function_edges - 6) > 0.5
  echo "ERROR: rst_n made $&function_edges edges in the function test"
  let count = $errors + 1
  set errors = "$&count"
end

* Keep the figures across plots
set function_edges = "$&function_edges"
set buffer = "$&buffer_ns"
let value = i_locked * 1e6
set i_locked_ua = "$&value"
let value = i_released * 1e6
set i_released_ua = "$&value"
let value = i_sink * 1e9
set i_sink_na = "$&value"
set thr_rise_v = "$&thr_rise"
set thr_fall_v = "$&thr_fall"
let value = (thr_rise - thr_fall) * 1e3
set thr_hyst_mv = "$&value"
set delay = "$&delay_ns"
destroy all

* Ramp the rail to 2.8 V in 10 us
echo "output_stage: ramp to 2.8 V in 10 us, valid low"
alterparam mode=1
reset
save v(rst_n) v(flag_hv)
tran 5n 60u 0 20n
let peak_fast = -1
meas tran peak_fast max v(rst_n)
meas tran flag_fast max v(flag_hv)
if (peak_fast > 0.3) | (peak_fast < 0)
  echo "ERROR: rst_n above 0.3 V on the 10 us ramp"
  let count = $errors + 1
  set errors = "$&count"
end
set peak_fast_v = "$&peak_fast"
set flag_fast_v = "$&flag_fast"
destroy all

* Ramp the rail to 2.8 V in 1 ms
echo "output_stage: ramp to 2.8 V in 1 ms, valid low"
alterparam mode=2
reset
save v(rst_n) v(flag_hv)
tran 50n 1.05m 0 1u
let peak_slow = -1
meas tran peak_slow max v(rst_n)
meas tran flag_slow max v(flag_hv)
if (peak_slow > 0.3) | (peak_slow < 0)
  echo "ERROR: rst_n above 0.3 V on the 1 ms ramp"
  let count = $errors + 1
  set errors = "$&count"
end
set peak_slow_v = "$&peak_slow"
set flag_slow_v = "$&flag_slow"
destroy all

* Ramp the rail in 10 us with valid rising at 2.0 V and a dead core
echo "output_stage: ramp to 2.8 V in 10 us, valid high from 2.0 V, 5 nA leak into cmp"
alterparam mode=4
reset
save v(rst_n)
tran 5n 60u 0 20n
let dead_peak = -1
meas tran dead_peak max v(rst_n)
set dead_peak_v = "$&dead_peak"
if (dead_peak > 0.3) | (dead_peak < 0)
  echo "ERROR: rst_n rose with a dead core"
  let count = $errors + 1
  set errors = "$&count"
end
destroy all

* Close the trip loop on a slow rail with ripple
echo "output_stage: 2.6 to 3.1 V and back over 1 ms each, 20 mVpp 100 kHz ripple"
alterparam mode=3
reset
save v(vdd) v(half) v(rst_n) v(hyst_n)
tran 20n 2.04m 0 100n
let loop_rise = -1
let loop_fall = -1
meas tran loop_rise find v(vdd) when v(rst_n)=v(half) rise=1 from=20u
meas tran loop_fall find v(vdd) when v(rst_n)=v(half) fall=1 from=1.04m

* Count rst_n and hyst_n edges after power-up and the time rst_n spends between 20 and 80 % of the rail
let n = length(v(rst_n))
let last = n - 1
let prev = n - 2
let late = time[1,$&last] gt 20u
let high = v(rst_n) gt v(half)
let steps = (high[1,$&last] - high[0,$&prev]) * late
let rst_edges = mean(abs(steps)) * length(steps)
let high = v(hyst_n) gt v(half)
let steps = (high[1,$&last] - high[0,$&prev]) * late
let hyst_edges = mean(abs(steps)) * length(steps)
let between = (v(rst_n) gt 0.4 * v(half)) * (v(rst_n) lt 1.6 * v(half))
let dt = time[1,$&last] - time[0,$&prev]
let mid_ns = mean(between[0,$&prev] * dt) * length(dt) * 1e9
if (abs(rst_edges - 2) > 0.5) | (abs(hyst_edges - 2) > 0.5) | (loop_rise < 0) | (loop_fall < 0)
  echo "ERROR: the trip loop chattered or missed a trip"
  let count = $errors + 1
  set errors = "$&count"
end

* Print figures
echo "thr_rise_v = $thr_rise_v"
echo "thr_fall_v = $thr_fall_v"
echo "thr_hyst_mv = $thr_hyst_mv"
echo "delay_ns = $delay"
echo "buffer_delay_ns = $buffer"
echo "function_edges = $function_edges"
echo "i_locked_ua = $i_locked_ua"
echo "i_released_ua = $i_released_ua"
echo "i_sink_na = $i_sink_na"
echo "peak_fast_v = $peak_fast_v"
echo "peak_slow_v = $peak_slow_v"
echo "flag_peak_fast_v = $flag_fast_v"
echo "flag_peak_slow_v = $flag_slow_v"
echo "dead_core_peak_v = $dead_peak_v"
echo "loop_rise_v = $&loop_rise"
echo "loop_fall_v = $&loop_fall"
echo "loop_rst_edges = $&rst_edges"
echo "loop_hyst_edges = $&hyst_edges"
echo "loop_mid_ns = $&mid_ns"
echo "errors = $errors"
.endc
.end
