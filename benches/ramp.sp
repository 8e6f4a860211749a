Ouray-Trip output during slow and fast ramps to 2.80 V
.include $ROOT/spice/ouray_trip.spice

* Rail through 1 ohm, 0 to 2.80 V in 10 us, held 50 us, then up to the
* corner's rail to show that the part releases
Vramp src 0 PWL(0 0 10u 2.8 60u 2.8 70u {vdd} 100u {vdd})
Rsource src VDD 1

* Mission pins, code 16, lockout alone
.include $ROOT/benches/mission_pins.spice
Rov_en ov_en 0 1k
Vcore VDDC 0 0
Rforce force 0 1k

.control
set num_threads=1
save v(vdd) v(rst_n)

* Fast ramp
tran 20n 100u 0 100n
meas tran top max v(rst_n) from=0 to=60u
meas tran bottom min v(rst_n) from=0 to=60u
meas tran released find v(rst_n) at=99u
meas tran rail find v(vdd) at=99u
if released < 0.9*rail
  echo "error: rst_n is not released at $&rail V after the fast ramp"
  quit 1
end
let excursion = top
if abs(bottom) > abs(top)
  let excursion = bottom
end
set peak_fast = $&excursion

* Slow ramp
alter @vramp[pwl] = [ 0 0 1m 2.8 1.05m 2.8 1.06m $&rail 1.09m $&rail ]
tran 1u 1.09m 0 2u
meas tran top max v(rst_n) from=0 to=1.05m
meas tran bottom min v(rst_n) from=0 to=1.05m
meas tran released find v(rst_n) at=1.089m
meas tran rail find v(vdd) at=1.089m
if released < 0.9*rail
  echo "error: rst_n is not released at $&rail V after the slow ramp"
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
