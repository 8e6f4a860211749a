Ouray-Trip power-up and brown-out for the datasheet
.include $ROOT/spice/ouray_trip.spice

* Rail through 1 ohm with the cycle bench's ripple
* 100 us power-up, dip to 2.6 V, dip to 1.0 V
Vramp ramp 0 PWL(0 0 100u {vdd} 160u {vdd} 161u 2.6 180u 2.6 181u {vdd} 240u {vdd} 241u 1.0 260u 1.0
+ 261u {vdd} 320u {vdd})
Vripple src ramp SIN(0 10m 100k 12u)
Rsource src VDD 1

* Mission pins, code 16, core supply absent
.include $ROOT/benches/mission_pins.spice
Rov_en ov_en 0 1k
Vcore VDDC 0 0
Rforce force 0 1k

.control
set num_threads=1
save v(vdd) v(rst_n)
* A 200 ns step limit gives 50 points a ripple period
tran 100n 320u 0 200n
wrdata power.txt v(vdd) v(rst_n)

* Time each release
let half = v(rst_n) - 0.5*v(vdd)
foreach start 0 181u 261u
  let t_out = -1
  meas tran t_out when half=0 rise=1 from=$start
  if t_out < 0
    echo "error: rst_n never released after $start"
    quit 1
  end
  let rail = -1
  meas tran rail find v(vdd) at=$&t_out
  if rail < 0
    echo "error: the rail was not read at the release after $start"
    quit 1
  end
  echo "release after $start at $&t_out s, rail $&rail V"
end

* Check both dips assert rst_n
foreach t 175u 255u
  let out = 1e6
  meas tran out find v(rst_n) at=$t
  if out > 0.3
    echo "error: rst_n at $&out V during the dip at $t"
    quit 1
  end
end
.endc
.end
