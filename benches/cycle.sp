Ouray-Trip power cycle, brown-out, recovery and slow ramps without the core supply
.include $ROOT/spice/ouray_trip.spice

* Rail through 1 ohm with ripple
* 10 us power-up, dip to 2.6 V, dip to 1.0 V, power-down, 1 ms power-up
Vramp ramp 0 PWL(0 0 10u {vdd} 60u {vdd} 61u 2.6 80u 2.6 81u {vdd} 120u {vdd} 121u 1.0 140u 1.0
+ 141u {vdd} 190u {vdd} 200u 0 220u 0 1220u {vdd})
Vripple src ramp SIN(0 10m 100k 12u)
Rsource src VDD 1

* Mission pins, code 16
.include $ROOT/benches/mission_pins.spice

* Core supply absent until the end, then raised with force high
Vcore VDDC 0 PWL(0 0 1270u 0 1271u {vcore})
Rforce VDDC force 1k

.control
set num_threads=1
save v(vdd) v(rst_n) v(ramp)
tran 100n 1310u 0 100n
let errors = 0
wrdata cycle_main.txt v(vdd) v(rst_n)
echo "edges: file=cycle_main.txt rises=4 falls=3"
let half = v(rst_n) - 0.5*v(vdd)

* Check released states
foreach t 55u 115u 185u 1265u 1305u
  meas tran rail find v(vdd) at=$t
  meas tran out find v(rst_n) at=$t
  if out < 0.9*rail
    echo "error: rst_n at $&out V with the rail at $&rail V, t = $t"
    let errors = errors + 1
  end
end

* Check locked states, including the 1 ms ramp at 2.6 V
meas tran rail_top find v(ramp) at=170u
let t_ramp = 220u + 1000u * 2.6 / rail_top
foreach t 75u 135u 195u $&t_ramp
  meas tran rail find v(vdd) at=$t
  meas tran out find v(rst_n) at=$t
  if out > 0.3
    echo "error: rst_n at $&out V with the rail at $&rail V, t = $t"
    let errors = errors + 1
  end
end

* Time each release from the rail passing 2.94 V
let release_us = 0
foreach start 0 140u 220u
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

* Keep the figures of the first transient
set level_errors = $&errors
set release_us = $&release_us
set rail = $&rail_top

* Power up in 10 ms without ripple
alter @vripple[sin] = [ 0 0 100k 0 ]
alter @vcore[pwl] = [ 0 0 1 0 ]
alter @vramp[pwl] = [ 0 0 10m $rail 10.05m $rail ]
tran 1u 10.05m 0 1u
wrdata cycle_10ms.txt v(vdd) v(rst_n)
echo "edges: file=cycle_10ms.txt rises=1 falls=0"

* Fall and rise through both trips at 0.5 mV/us
alter @vramp[pwl] = [ 0 0 10u $rail 30u $rail 40u 2.86 320u 2.72 330u 2.72 340u 2.80 660u 2.96 670u 2.96 ]
tran 100n 670u 0 100n
wrdata cycle_slow.txt v(vdd) v(rst_n)
echo "edges: file=cycle_slow.txt rises=2 falls=1"

* Fall and rise at 1 mV/us with 40 mVpp of 1 MHz ripple
alter @vripple[sin] = [ 0 20m 1meg 0 ]
alter @vramp[pwl] = [ 0 0 10u $rail 30u $rail 40u 2.86 180u 2.72 190u 2.72 200u 2.80 360u 2.96 370u 2.96 ]
tran 100n 370u 0 100n
wrdata cycle_ripple.txt v(vdd) v(rst_n)
echo "edges: file=cycle_ripple.txt rises=2 falls=1"

echo "level_errors = $level_errors"
echo "release_us = $release_us"
.endc
.end
