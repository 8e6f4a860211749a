Ouray-Trip window through a power cycle, brown-out and power-ups without the core supply
.include $ROOT/spice/ouray_trip.spice

* Rail through 1 ohm with 20 mVpp 100 kHz ripple
* 10 us power-up, dip to 1.0 V, recovery, power-down
Vramp ramp 0 PWL(0 0 10u {vdd} 40u {vdd} 41u 1.0 60u 1.0 61u {vdd} 90u {vdd} 100u 0 110u 0)
Vripple src ramp SIN(0 10m 100k 12u)
Rsource src VDD 1

* Mission pins, code 16 on both channels, window enabled
.include $ROOT/benches/mission_pins.spice
Rov_en VDD ov_en 1k

* Core supply absent until the end of the 1 ms power-up, then raised with force high
Vcore VDDC 0 PWL(0 0 1 0)
Rforce VDDC force 1k

.control
set num_threads=1
save v(vdd) v(rst_n) v(ov) v(ramp)
let errors = 0

* Power up in 10 us, dip to 1.0 V, recover and power down
tran 100n 110u 0 100n
wrdata cycle_fast.txt v(vdd) v(rst_n)
echo "edges: file=cycle_fast.txt rises=2 falls=2"
wrdata cycle_fast_ov.txt v(vdd) v(ov)
let half = v(rst_n) - 0.5*v(vdd)

* Check released and locked states
foreach t 35u 85u
  let rail = 1e6
  let out = -1
  meas tran rail find v(vdd) at=$t
  meas tran out find v(rst_n) at=$t
  if out < 0.9*rail
    echo "error: rst_n at $&out V with the rail at $&rail V, t = $t"
    let errors = errors + 1
  end
end
foreach t 55u 105u
  let rail = -1
  let out = 1e6
  meas tran rail find v(vdd) at=$t
  meas tran out find v(rst_n) at=$t
  if out > 0.3
    echo "error: rst_n at $&out V with the rail at $&rail V, t = $t"
    let errors = errors + 1
  end
end
let rail_top = -1
meas tran rail_top find v(ramp) at=80u
if rail_top < 0
  echo "error: the rail was not read at 80 us"
  quit 1
end

* Expect ov to follow each power-up only where the corner's rail lies above
* the overvoltage trips, as at 3.6 V
if rail_top > 3.55
  echo "edges: file=cycle_fast_ov.txt rises=2 falls=2"
else
  echo "edges: file=cycle_fast_ov.txt rises=0 falls=0"
end

* Time the releases from the rail passing 2.94 V
let release_us = 0
foreach start 0 60u
  let t_rail = -1
  let t_out = -1
  meas tran t_rail when v(vdd)=2.94 rise=1 from=$start
  meas tran t_out when half=0 rise=1 from=$start
  if t_rail < 0
    echo "error: the rail never passed 2.94 V after $start"
    quit 1
  end
  if t_out < 0
    echo "error: rst_n never released after $start"
    quit 1
  end
  let wait_us = (t_out - t_rail) * 1e6
  echo "release after $start: $&wait_us us"
  if wait_us > release_us
    let release_us = wait_us
  end
end
set errors = $&errors
set release_us = $&release_us
set rail = $&rail_top

* Power up in 1 ms without ripple, then raise the core supply with force high
* Step up to 2 us, 7 mV of rail, which the slow edge allows.
alter @vripple[sin] = [ 0 0 100k 0 ]
alter @vcore[pwl] = [ 0 0 1070u 0 1071u $rail ]
alter @vramp[pwl] = [ 0 0 1m $rail ]
tran 1u 1110u 0 2u
wrdata cycle_slow.txt v(vdd) v(rst_n)
echo "edges: file=cycle_slow.txt rises=1 falls=0"
wrdata cycle_slow_ov.txt v(vdd) v(ov)
if $rail > 3.55
  echo "edges: file=cycle_slow_ov.txt rises=1 falls=0"
else
  echo "edges: file=cycle_slow_ov.txt rises=0 falls=0"
end
let half = v(rst_n) - 0.5*v(vdd)
let errors = $errors
let release_us = $release_us
let t_ramp = 1000u * 2.6 / $rail
let rail = -1
let out = 1e6
meas tran rail find v(vdd) at=$&t_ramp
meas tran out find v(rst_n) at=$&t_ramp
if out > 0.3
  echo "error: rst_n at $&out V with the rail at $&rail V on the 1 ms power-up"
  let errors = errors + 1
end
foreach t 1065u 1105u
  let rail = 1e6
  let out = -1
  meas tran rail find v(vdd) at=$t
  meas tran out find v(rst_n) at=$t
  if out < 0.9*rail
    echo "error: rst_n at $&out V with the rail at $&rail V, t = $t"
    let errors = errors + 1
  end
end
let t_rail = -1
let t_out = -1
meas tran t_rail when v(vdd)=2.94 rise=1
meas tran t_out when half=0 rise=1
if t_rail < 0
  echo "error: the rail never passed 2.94 V on the 1 ms power-up"
  quit 1
end
if t_out < 0
  echo "error: rst_n never released on the 1 ms power-up"
  quit 1
end
* A release below 2.94 V, as on this ramp without ripple, reads negative
let wait_us = (t_out - t_rail) * 1e6
echo "release on the 1 ms power-up: $&wait_us us"
if wait_us > release_us
  let release_us = wait_us
end

echo "level_errors = $&errors"
print release_us
.endc
.end
