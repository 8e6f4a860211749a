Ouray-Trip overvoltage output during slow and fast power-ups to 3.3 V
.include $ROOT/spice/ouray_trip.spice

* Rail through 1 ohm, 0 to 3.3 V in 10 us, held 50 us
Vramp src 0 PWL(0 0 10u 3.3 60u 3.3)
Rsource src VDD 1

* Mission pins, code 16 on both channels, window enabled
.include $ROOT/benches/mission_pins.spice
Rov_en VDD ov_en 1k
Vcore VDDC 0 0
Rforce force 0 1k

.control
set num_threads=1
save v(vdd) v(rst_n) v(ov)

* Fast power-up
* Preset every measure to a failing value, because a failed meas keeps it
tran 20n 60u 0 100n
let top = 1e3
let bottom = 0
let released = -1
let rail = 1e3
meas tran top max v(ov) from=0 to=60u
meas tran bottom min v(ov) from=0 to=60u
meas tran released find v(rst_n) at=59u
meas tran rail find v(vdd) at=59u
if released < 0.9*rail
  echo "error: rst_n is not released at $&rail V after the fast power-up"
  quit 1
end
let excursion = top
if abs(bottom) > abs(top)
  let excursion = bottom
end
set peak_fast = $&excursion

* Slow power-up
alter @vramp[pwl] = [ 0 0 1m 3.3 1.05m 3.3 ]
tran 1u 1.05m 0 2u
let top = 1e3
let bottom = 0
let released = -1
let rail = 1e3
meas tran top max v(ov) from=0 to=1.05m
meas tran bottom min v(ov) from=0 to=1.05m
meas tran released find v(rst_n) at=1.049m
meas tran rail find v(vdd) at=1.049m
if released < 0.9*rail
  echo "error: rst_n is not released at $&rail V after the slow power-up"
  quit 1
end
let excursion = top
if abs(bottom) > abs(top)
  let excursion = bottom
end
set peak_slow = $&excursion

* Report the excursion farther from ground
echo "peak_fast_v = $peak_fast"
echo "peak_slow_v = $peak_slow"
.endc
.end
