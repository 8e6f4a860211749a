Ouray-Trip slow fall and rise through both trips without the core supply
.include $ROOT/spice/ouray_trip.spice

* Rail through 1 ohm, at the corner's rail, then down through the falling
* trip from 2.84 to 2.74 V and up through the rising trip from 2.86 to 2.96 V,
* both at 0.5 mV/us
* The transient starts from the operating point at the corner's rail with
* the output stage's latch node `held` set high (released), in place of a
* power-up, whose release the power-up benches cover.
Vramp src 0 PWL(0 {vdd} 5u {vdd} 10u 2.84 210u 2.74 215u 2.86 415u 2.96)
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

* Step up to 1 us, 0.5 mV of rail
tran 1u 415u 0 1u
wrdata fallrise.txt v(vdd) v(rst_n)
echo "edges: file=fallrise.txt rises=1 falls=1"

* Check that the transient reached its end
let level_errors = 0
let t_end = time[length(time) - 1]
if t_end < 414.9u
  echo "error: the transient ended at $&t_end s"
  let level_errors = level_errors + 1
end
echo "level_errors = $&level_errors"
.endc
.end
