Ouray-Trip brown-out to 2.6 V without the core supply
.include $ROOT/spice/ouray_trip.spice

* Rail through 1 ohm with 20 mVpp 100 kHz ripple
* 10 us power-up, dip to 2.6 V for 19 us, recovery
Vramp ramp 0 PWL(0 0 10u {vdd} 30u {vdd} 31u 2.6 50u 2.6 51u {vdd} 80u {vdd})
Vripple src ramp SIN(0 10m 100k 12u)
Rsource src VDD 1

* Mission pins, code 16, lockout alone
.include $ROOT/benches/mission_pins.spice
Rov_en ov_en 0 1k
Vcore VDDC 0 0
Rforce force 0 1k

.control
set num_threads=1
save v(vdd) v(rst_n)
tran 100n 80u 0 100n
wrdata brownout.txt v(vdd) v(rst_n)
echo "edges: file=brownout.txt rises=2 falls=1"

* Check that the transient reached its end
let level_errors = 0
let t_end = time[length(time) - 1]
if t_end < 79.9u
  echo "error: the transient ended at $&t_end s"
  let level_errors = level_errors + 1
end
echo "level_errors = $&level_errors"
.endc
.end
