Ouray-Trip fall and rise through both trips with 1 MHz ripple
.include $ROOT/spice/ouray_trip.spice

* Rail through 1 ohm with 40 mVpp 1 MHz ripple, at the corner's rail, then
* down through the falling trip from 2.84 to 2.74 V and up through the rising
* trip from 2.86 to 2.96 V, both at 1 mV/us
* The transient starts from the operating point at the corner's rail with
* the output stage's latch node `held` set high (released), in place of a
* power-up, whose release the power-up benches cover.
Vramp ramp 0 PWL(0 {vdd} 5u {vdd} 10u 2.84 110u 2.74 115u 2.86 215u 2.96)
.ic v(xdut.xoutput.held)={vdd} v(xdut.xoutput_ov.held)=0
Vripple src ramp SIN(0 20m 1meg 0)
Rsource src VDD 1

* Mission pins, code 16, lockout alone
.include $ROOT/benches/mission_pins.spice
Rov_en ov_en 0 1k
Vcore VDDC 0 0
Rforce force 0 1k

.control
set num_threads=1
save v(vdd) v(rst_n)

* Step up to 50 ns, 20 points a ripple cycle
tran 50n 215u 0 50n
wrdata ripple.txt v(vdd) v(rst_n)
echo "edges: file=ripple.txt rises=1 falls=1"

* Check that the transient reached its end
let level_errors = 0
let t_end = time[length(time) - 1]
if t_end < 214.9u
  echo "error: the transient ended at $&t_end s"
  let level_errors = level_errors + 1
end
echo "level_errors = $&level_errors"
.endc
.end
