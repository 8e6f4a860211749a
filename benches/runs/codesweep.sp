Ouray-Trip divider steps over every code in search mode
.include $ROOT/spice/ouray_trip.spice

* Rail through 1 ohm, held at 2.90 V
Vramp VDD_source 0 PWL(0 0 10u 2.9 360u 2.9)
Rsource VDD_source VDD 1

* Count scode up from 0 to 31, 10 us a code, through 1 kohm with 2 ns edges
Vscode0 scode0_source 0 PULSE(0 {vcore} 30u 2n 2n 9.998u 20u)
Vscode1 scode1_source 0 PULSE(0 {vcore} 40u 2n 2n 19.998u 40u)
Vscode2 scode2_source 0 PULSE(0 {vcore} 60u 2n 2n 39.998u 80u)
Vscode3 scode3_source 0 PULSE(0 {vcore} 100u 2n 2n 79.998u 160u)
Vscode4 scode4_source 0 PULSE(0 {vcore} 180u 2n 2n 159.998u 320u)
Rscode0 scode0_source scode0 1k
Rscode1 scode1_source scode1 1k
Rscode2 scode2_source scode2 1k
Rscode3 scode3_source scode3 1k
Rscode4 scode4_source scode4 1k

* Search mode holds the hysteresis segment in and shorts the half LSB
Vcore VDDC 0 {vcore}
Rforce VDDC force 1k
Rtest VDD test_en 1k
Rtrim4 VDD trim4 1k
Rtrim3 trim3 0 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k
Rov_trim4 VDD ov_trim4 1k
Rov_trim3 ov_trim3 0 1k
Rov_trim2 ov_trim2 0 1k
Rov_trim1 ov_trim1 0 1k
Rov_trim0 ov_trim0 0 1k
Rov_en 0 ov_en 1k
Xdut VDD 0 VDDC trim0 trim1 trim2 trim3 trim4 scode0 scode1 scode2 scode3 scode4 force test_en rst_n flag
+ ov_en ov_trim0 ov_trim1 ov_trim2 ov_trim3 ov_trim4 ov flag_ov ouray_trip
Cload rst_n 0 1p
Cflag flag 0 10f
Cload_ov ov 0 1p
Cflag_ov flag_ov 0 10f

.control
set num_threads=1
save v(xdut.base) v(vdd)
tran 100n 340u 0 200n

* Read the base at the end of each code and turn it into a trip
* The trip of code c is the balance voltage over the tap ratio, and the
* ratio of code 16 is taken as 2.90 V over its own trip.
meas tran base16 find v(xdut.base) at=189u
let max_step_mv = 0
let min_step_mv = 100
let last = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let t_read = 20u + ($code + 1) * 10u - 1u
  meas tran base_now find v(xdut.base) at=$&t_read
  let trip_now = 2.9 * base16 / base_now
  if $code > 0
    let step_mv = (trip_now - last) * 1000
    echo "code $code: trip $&trip_now V, step $&step_mv mV"
    if step_mv > max_step_mv
      let max_step_mv = step_mv
    end
    if step_mv < min_step_mv
      let min_step_mv = step_mv
    end
  end
  let last = trip_now
end
print max_step_mv min_step_mv
.endc
.end
