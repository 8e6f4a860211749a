Ouray-Trip untrimmed rising trip against temperature
.include $ROOT/spice/ouray_trip.spice

* Rail through 1 ohm, the trim bench's 1 mV/us rise with 20 mVpp 100 kHz ripple
Vramp ramp 0 PWL(0 0 20u 2.80 40u 2.80 220u 2.98)
Vripple src ramp SIN(0 10m 100k)
Rsource src VDD 1

* Straps at code 16, engine pins idle
Rtrim4_up VDD trim4 1k
Rtrim4_down trim4 0 1G
Rtrim3_up VDD trim3 1G
Rtrim3_down trim3 0 1k
Rtrim2_up VDD trim2 1G
Rtrim2_down trim2 0 1k
Rtrim1_up VDD trim1 1G
Rtrim1_down trim1 0 1k
Rtrim0_up VDD trim0 1G
Rtrim0_down trim0 0 1k
Rscode0 scode0 0 1k
Rscode1 scode1 0 1k
Rscode2 scode2 0 1k
Rscode3 scode3 0 1k
Rscode4 scode4 0 1k
Rtest test_en 0 1k
Rforce force 0 1k
Vcore VDDC 0 0

Rov_trim4 VDD ov_trim4 1k
Rov_trim3 ov_trim3 0 1k
Rov_trim2 ov_trim2 0 1k
Rov_trim1 ov_trim1 0 1k
Rov_trim0 ov_trim0 0 1k
Rov_en ov_en 0 1k
Xdut VDD 0 VDDC trim0 trim1 trim2 trim3 trim4 scode0 scode1 scode2 scode3 scode4 force test_en rst_n flag
+ ov_en ov_trim0 ov_trim1 ov_trim2 ov_trim3 ov_trim4 ov flag_ov ouray_trip
Cload_ov ov 0 1p
Cload rst_n 0 1p
Cflag flag 0 10f

.control
set num_threads=1
save v(vdd) v(rst_n) i(vramp)

* Read the trip at each temperature
foreach temperature -40 27 125
  option temp=$temperature
  tran 100n 220u 0 100n
  let half = v(rst_n) - 0.5*v(vdd)
  let t_up = -1
  meas tran t_up when half=0 rise=1 from=40u
  if t_up < 0
    echo "error: rst_n never released at code 16, $temperature C"
    quit 1
  end
  let trip = -1
  meas tran trip find v(vdd) at=$&t_up
  if trip < 0
    echo "error: the rail was not read at the release, $temperature C"
    quit 1
  end
  echo "code 16 at $temperature C: $&trip V"

  * Show the temperature took effect through the rail current
  let current = 1
  meas tran current avg i(vramp) from=200u to=220u
  if current > 0
    echo "error: the rail current was not read, $temperature C"
    quit 1
  end
  let current_ua = -current * 1e6
  echo "current at $temperature C: $&current_ua uA"
end
.endc
.end
