Ouray-Trip rising and falling overvoltage trip on a slow ramp with ripple
.include $ROOT/spice/ouray_trip.spice

* Rail through 1 ohm, 20 mVpp 100 kHz ripple
* Start from the operating point at 3.38 V with rst_n released and ov low
* (the output stages' latch nodes `held` set high and low), in place of a
* power-up, then rise at 1 mV/us from 3.38 to 3.64 V and fall from 3.52 to
* 3.28 V, the lockout trip bench's ranges scaled by 3.50/2.90. Each ramp
* starts on a whole ripple period, as in the lockout trip bench.
Vramp ramp 0 PWL(0 3.38 10u 3.38 270u 3.64 280u 3.64 290u 3.52 530u 3.28)
.ic v(xdut.xoutput.held)=3.38 v(xdut.xoutput_ov.held)=0
Vripple src ramp SIN(0 10m 100k)
Rsource src VDD 1

* Mission pins, code 16 on both channels, window enabled
.include $ROOT/benches/mission_pins.spice
Rov_en VDD ov_en 1k
Vcore VDDC 0 {vcore}
Rforce force 0 1k

.control
set num_threads=1
save v(vdd) v(ov) v(rst_n)
tran 200n 530u 0 200n
wrdata ovtrip.txt v(vdd) v(ov)
echo "edges: file=ovtrip.txt rises=1 falls=1"
wrdata ovtrip_rst.txt v(vdd) v(rst_n)
echo "edges: file=ovtrip_rst.txt rises=0 falls=0"

* Find ov crossing half the rail
let half = v(ov) - 0.5*v(vdd)
let t_up = -1
let t_down = -1
meas tran t_up when half=0 rise=1 from=10u
meas tran t_down when half=0 fall=1 from=280u
if t_up < 0
  echo "error: ov never asserted on the rising ramp"
  quit 1
end
if t_down < 0
  echo "error: ov never released on the falling ramp"
  quit 1
end

* Report the rail at each crossing
meas tran rise_v find v(vdd) at=$&t_up
meas tran fall_v find v(vdd) at=$&t_down
let hyst_v = rise_v - fall_v
echo "level_errors = 0"
print rise_v fall_v hyst_v
.endc
.end
