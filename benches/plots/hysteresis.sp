Ouray-Trip hysteresis loop for the datasheet
.include $ROOT/spice/ouray_trip.spice

* Rail through 1 ohm, no ripple
* Power up, fall at 1 mV/us to 2.65 V, rise at 1 mV/us to 2.98 V
Vramp src 0 PWL(0 0 20u {vdd} 40u {vdd} 60u 2.98 390u 2.65 400u 2.65 730u 2.98)
Rsource src VDD 1

* Mission pins, code 16, lockout alone
.include $ROOT/benches/mission_pins.spice
Rov_en ov_en 0 1k
Vcore VDDC 0 {vcore}
Rforce force 0 1k

.control
set num_threads=1
save v(vdd) v(rst_n)
tran 100n 730u 0 100n
wrdata hysteresis.txt v(vdd) v(rst_n)

* Find both trips
let half = v(rst_n) - 0.5*v(vdd)
let t_down = -1
let t_up = -1
meas tran t_down when half=0 fall=1 from=60u
meas tran t_up when half=0 rise=1 from=400u
if t_down < 0
  echo "error: rst_n never asserted on the fall"
  quit 1
end
if t_up < 0
  echo "error: rst_n never released on the rise"
  quit 1
end
let fall_v = -1
let rise_v = -1
meas tran fall_v find v(vdd) at=$&t_down
meas tran rise_v find v(vdd) at=$&t_up
if fall_v < 0 or rise_v < 0
  echo "error: the rail was not read at the trips"
  quit 1
end
let hyst_mv = (rise_v - fall_v) * 1000
print rise_v fall_v hyst_mv
.endc
.end
