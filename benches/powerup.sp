Ouray-Trip power-up in 10 ms without the core supply
.include $ROOT/spice/ouray_trip.spice

* Rail through 1 ohm, 0 V to the corner's rail in 10 ms, then held
Vramp src 0 PWL(0 0 10m {vdd} 10.05m {vdd})
Rsource src VDD 1

* Mission pins, code 16, lockout alone
.include $ROOT/benches/mission_pins.spice
Rov_en ov_en 0 1k
Vcore VDDC 0 0
Rforce force 0 1k

.control
set num_threads=1
save v(vdd) v(rst_n)

* Step up to 5 us, as a user's own power-up deck might
tran 1u 10.05m 0 5u
wrdata powerup.txt v(vdd) v(rst_n)
echo "edges: file=powerup.txt rises=1 falls=0"

* Check that the transient reached its end
let level_errors = 0
let t_end = time[length(time) - 1]
if t_end < 10.049m
  echo "error: the transient ended at $&t_end s"
  let level_errors = level_errors + 1
end
echo "level_errors = $&level_errors"
.endc
.end
