Ouray-Trip trips on slow and 1 mV/us ramps without ripple
.include $ROOT/spice/ouray_trip.spice

* Rail through 1 ohm
* Power up, fall at 0.1 mV/us through the falling trip and rise at 0.1 mV/us
* through the rising trip, then the same at 1 mV/us
Vramp VDD_source 0 PWL(0 0 10u {vdd} 40u {vdd} 60u 2.86 1460u 2.72 1480u 2.72 2680u 2.96 2700u 2.96
+ 2720u 2.86 2860u 2.72 2880u 2.72 3120u 2.96)
Rsource VDD_source VDD 1

* Mission pins, code 16, lockout alone
.include $ROOT/benches/mission_pins.spice
Rov_en ov_en 0 1k
Vcore VDDC 0 0
Rforce force 0 1k

.control
set num_threads=1
save v(vdd) v(rst_n)
tran 200n 3120u 0 500n
let half = v(rst_n) - 0.5*v(vdd)

* Read the rail at each crossing of half the rail
let t_fall_slow = -1
let t_rise_slow = -1
let t_fall_fast = -1
let t_rise_fast = -1
meas tran t_fall_slow when half=0 fall=1 from=60u
meas tran t_rise_slow when half=0 rise=1 from=1480u
meas tran t_fall_fast when half=0 fall=1 from=2700u
meas tran t_rise_fast when half=0 rise=1 from=2880u
if t_fall_slow < 0 | t_rise_slow < 0 | t_fall_fast < 0 | t_rise_fast < 0
  echo "error: a crossing is missing"
  quit 1
end
meas tran fall_slow_v find v(vdd) at=$&t_fall_slow
meas tran rise_slow_v find v(vdd) at=$&t_rise_slow
meas tran fall_fast_v find v(vdd) at=$&t_fall_fast
meas tran rise_fast_v find v(vdd) at=$&t_rise_fast
let hyst_slow_mv = (rise_slow_v - fall_slow_v) * 1000
let rise_gap_mv = (rise_fast_v - rise_slow_v) * 1000
print fall_slow_v rise_slow_v fall_fast_v rise_fast_v hyst_slow_mv rise_gap_mv
.endc
.end
