Ouray-Trip brown-out to 2.6 V without the core supply
.include $ROOT/spice/ouray_trip.spice

* Rail through 1 ohm with 20 mVpp 100 kHz ripple
* At the corner's rail, dip to 2.6 V for 19 us, recovery; the ripple keeps
* the phase that it had at the dip after a 10 us power-up
* The transient starts from the operating point at the corner's rail with
* the output stage's latch node `held` set high (released), in place of a
* power-up, whose release the power-up benches cover.
Vramp ramp 0 PWL(0 {vdd} 10u {vdd} 11u 2.6 30u 2.6 31u {vdd} 60u {vdd})
Vripple src ramp SIN(0 10m 100k 2u)
Rsource src VDD 1
.ic v(xdut.xoutput.held)={vdd} v(xdut.xoutput_ov.held)=0

* Mission pins, code 16, lockout alone
.include $ROOT/benches/mission_pins.spice
Rov_en ov_en 0 1k
Vcore VDDC 0 0
Rforce force 0 1k

.control
set num_threads=1
save v(vdd) v(rst_n)
tran 100n 60u 0 100n
wrdata brownout.txt v(vdd) v(rst_n)
echo "edges: file=brownout.txt rises=1 falls=1"

* Check that the transient reached its end
let level_errors = 0
let t_end = time[length(time) - 1]
if t_end < 59.9u
  echo "error: the transient ended at $&t_end s"
  let level_errors = level_errors + 1
end
echo "level_errors = $&level_errors"
.endc
.end
