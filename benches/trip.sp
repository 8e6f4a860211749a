Ouray-Trip rising and falling trip on a slow ramp with ripple
.include $ROOT/spice/ouray_trip.spice

* Rail through 1 ohm, 20 mVpp 100 kHz ripple
* Each trip is read on a transient of its own that starts from the operating
* point at the transient's first rail, with the output stage's latch node
* `held` set there to the state that the rail leaves (high: released, low:
* locked), so that no power-up and no decision outside the one measured is
* simulated. The fall starts at the corner's rail, steps to 2.88 V and falls
* to 2.68 V; the rise spans 2.80 to 3.02 V; both run at 1 mV/us, each more
* than 60 mV beyond the trips that the corners and the 30 mismatch samples
* gave in design runs, and each ramp starts after a whole number of ripple
* periods, so the ripple's phase at a given rail is that of the ramps from a
* power-up before. Each transient stops once rst_n has passed its half rail.
.param held_ic={vdd}
Vramp ramp 0 PWL(0 {vdd} 5u {vdd} 10u 2.88 210u 2.68)
Vripple src ramp SIN(0 10m 100k)
Rsource src VDD 1
.ic v(xdut.xoutput.held)={held_ic} v(xdut.xoutput_ov.held)=0

* Mission pins, code 16, lockout alone
.include $ROOT/benches/mission_pins.spice
Rov_en ov_en 0 1k
Vcore VDDC 0 {vcore}
Rforce force 0 1k

.control
set num_threads=1
save v(vdd) v(rst_n)

* Falling trip: released at the corner's rail, fall until rst_n is well past
* its half rail
stop when v(rst_n) < 0.7
tran 200n 210u 0 200n
let half = v(rst_n) - 0.5*v(vdd)
let fall_start = -1
let t_down = -1
meas tran fall_start find half at=0
meas tran t_down when half=0 fall=1 from=10u
if fall_start <= 0
  echo "error: rst_n was not high at the start of the fall"
  quit 1
end
if t_down < 0
  echo "error: rst_n never asserted on the falling ramp"
  quit 1
end
meas tran fall_v find v(vdd) at=$&t_down
set fall = $&fall_v

* Rising trip: locked at 2.80 V, rise until rst_n is well past its half rail
alterparam held_ic=0
reset
alter @vramp[pwl] = [ 0 2.80 10u 2.80 230u 3.02 ]
stop when v(rst_n) > 2.0
tran 200n 230u 0 200n
let half = v(rst_n) - 0.5*v(vdd)
let rise_start = 1
let t_up = -1
meas tran rise_start find half at=0
meas tran t_up when half=0 rise=1
if rise_start >= 0
  echo "error: rst_n was not low at the start of the rise"
  quit 1
end
if t_up < 0
  echo "error: rst_n never released on the rising ramp"
  quit 1
end
meas tran rise_v find v(vdd) at=$&t_up

* Each trip was printed once by its measure; the hysteresis takes the fall
* from its printed value, to within 10 uV
let hyst_v = rise_v - $fall
print hyst_v
.endc
.end
