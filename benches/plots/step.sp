Ouray-Trip lockout step for the datasheet
.include $ROOT/spice/ouray_trip.spice

* Rail through 1 ohm, slow fall to find the falling trip
Vramp src 0 PWL(0 0 10u {vdd} 40u {vdd} 240u 2.5)
Rsource src VDD 1

* Mission pins, code 16, 1 pF on rst_n
.include $ROOT/benches/mission_pins.spice
Rov_en ov_en 0 1k
Vcore VDDC 0 {vcore}
Rforce force 0 1k

.control
set num_threads=1
save v(vdd) v(rst_n)

* Measure the falling trip
tran 100n 240u 0 100n
let half = v(rst_n) - 0.5*v(vdd)
let t_down = -1
meas tran t_down when half=0 fall=1 from=40u
if t_down < 0
  echo "error: rst_n never asserted on the slow fall"
  quit 1
end
let fall_v = -1
let v_start = -1
meas tran fall_v find v(vdd) at=$&t_down
meas tran v_start find v(vdd) at=35u
if fall_v < 0 or v_start < 0
  echo "error: the rail was not read at the falling trip and before the fall"
  quit 1
end
let v_low = fall_v - 0.1
set fall = $&fall_v

* Step 100 mV below it from the corner's rail, with the lockout bench's
* 100 ns step limit
alter @vramp[pwl] = [ 0 0 10u $&v_start 40u $&v_start 40.1u $&v_low 50u $&v_low ]
tran 20n 50u 0 100n
wrdata lockout.txt v(vdd) v(rst_n)
let half = v(rst_n) - 0.5*v(vdd)
let t_lock = -1
meas tran t_lock when half=0 fall=1 from=40u
if t_lock < 0
  echo "error: rst_n never asserted after the step"
  quit 1
end
let delay_us = (t_lock - 40u) * 1e6
echo "fall_v = $fall"
print delay_us
.endc
.end
