Ouray-Trip trip bench ramp with and without its ripple
.include $ROOT/spice/ouray_trip.spice

* The trip bench's ramp and 20 mVpp 100 kHz ripple, then the same ramp flat
Vramp ramp 0 PWL(0 0 20u {vdd} 60u {vdd} 80u 2.9 380u 2.6 400u 2.6 900u 3.1 920u 3.1)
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

* First with the ripple, as the trip bench runs
tran 100n 920u 0 100n
let half = v(rst_n) - 0.5*v(vdd)
let t_up = -1
let t_down = -1
meas tran t_down when half=0 fall=1 from=80u
meas tran t_up when half=0 rise=1 from=400u
if t_down < 0
  echo "error: rst_n never asserted on the rippled ramp"
  quit 1
end
if t_up < 0
  echo "error: rst_n never released on the rippled ramp"
  quit 1
end
meas tran rise_r find v(vdd) at=$&t_up
meas tran fall_r find v(vdd) at=$&t_down
set rise_ripple = $&rise_r
set fall_ripple = $&fall_r

* Then the same ramp without ripple
alter @vripple[sin] = [ 0 0 100k ]
tran 100n 920u 0 100n
let half = v(rst_n) - 0.5*v(vdd)
let t_up = -1
let t_down = -1
meas tran t_down when half=0 fall=1 from=80u
meas tran t_up when half=0 rise=1 from=400u
if t_down < 0
  echo "error: rst_n never asserted on the flat ramp"
  quit 1
end
if t_up < 0
  echo "error: rst_n never released on the flat ramp"
  quit 1
end
meas tran rise_f find v(vdd) at=$&t_up
meas tran fall_f find v(vdd) at=$&t_down

* Report both readings and the ripple's shift of each trip in mV
let rise_ripple_v = $rise_ripple
let fall_ripple_v = $fall_ripple
let rise_flat_v = rise_f
let fall_flat_v = fall_f
let rise_shift_mv = 1000*(rise_ripple_v - rise_flat_v)
let fall_shift_mv = 1000*(fall_ripple_v - fall_flat_v)
print rise_ripple_v rise_flat_v rise_shift_mv fall_ripple_v fall_flat_v fall_shift_mv
.endc
.end
