Ouray-Trip rising and falling trip on a slow ramp with ripple
.include $ROOT/spice/ouray_trip.spice

* Rail through 1 ohm, 20 mVpp 100 kHz ripple
* Power up to the corner's rail, then fall at 1 mV/us from 2.88 to 2.68 V and
* rise from 2.80 to 3.02 V, each more than 60 mV beyond the trips that the
* corners and the 30 mismatch samples gave in design runs. Each ramp starts on
* a whole ripple period, so the ripple's phase at a given rail is that of the
* longer ramps before.
Vramp ramp 0 PWL(0 0 20u {vdd} 60u {vdd} 70u 2.88 270u 2.68 280u 2.68 290u 2.80 510u 3.02 520u 3.02)
Vripple src ramp SIN(0 10m 100k)
Rsource src VDD 1

* Mission pins, code 16, lockout alone
.include $ROOT/benches/mission_pins.spice
Rov_en ov_en 0 1k
Vcore VDDC 0 {vcore}
Rforce force 0 1k

.control
set num_threads=1
save v(vdd) v(rst_n)
tran 200n 520u 0 200n

* Find rst_n crossing half the rail
let half = v(rst_n) - 0.5*v(vdd)
let t_up = -1
let t_down = -1
meas tran t_down when half=0 fall=1 from=70u
meas tran t_up when half=0 rise=1 from=280u
if t_down < 0
  echo "error: rst_n never asserted on the falling ramp"
  quit 1
end
if t_up < 0
  echo "error: rst_n never released on the rising ramp"
  quit 1
end

* Report the rail at each crossing
meas tran rise_v find v(vdd) at=$&t_up
meas tran fall_v find v(vdd) at=$&t_down
let hyst_v = rise_v - fall_v
print rise_v fall_v hyst_v
.endc
.end
