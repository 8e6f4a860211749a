Ouray-Trip output during slow and fast ramps to 2.80 V
.include $ROOT/spice/ouray_trip.spice

* Rail through 1 ohm, 0 to 2.80 V in 10 us
Vramp src 0 PWL(0 0 10u 2.8 60u 2.8)
Rsource src VDD 1

* Code 16 on the trim straps, no core supply
Rtrim4 VDD trim4 1k
Rtrim3 trim3 0 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k
Rscode0 scode0 0 1k
Rscode1 scode1 0 1k
Rscode2 scode2 0 1k
Rscode3 scode3 0 1k
Rscode4 scode4 0 1k
Rforce force 0 1k
Rtest test_en 0 1k
Vcore VDDC 0 0

Xdut VDD 0 VDDC trim0 trim1 trim2 trim3 trim4 scode0 scode1 scode2 scode3 scode4 force test_en rst_n flag
+ ouray_trip
Cload rst_n 0 1p
Cflag flag 0 10f

.control
set num_threads=1
save v(vdd) v(rst_n)

* Fast ramp
tran 20n 60u 0 100n
meas tran top max v(rst_n)
meas tran bottom min v(rst_n)
let excursion = top
if abs(bottom) > abs(top)
  let excursion = bottom
end
set peak_fast = $&excursion

* Slow ramp
alter @vramp[pwl] = [ 0 0 1m 2.8 1.05m 2.8 ]
tran 1u 1.05m 0 2u
meas tran top max v(rst_n)
meas tran bottom min v(rst_n)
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
