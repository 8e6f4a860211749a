Ouray-Trip core supply removed during a search
.include $ROOT/spice/ouray_trip.spice

* Rail at 3.3 V through 1 ohm
Vramp src 0 PWL(0 0 10u 3.3)
Rsource src VDD 1

* Code 16 on the straps, test mode with force high from 30 us
Rtrim4 VDD trim4 1k
Rtrim3 trim3 0 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k
Rscode0 scode0 0 1k
Rscode1 scode1 0 1k
Rscode2 scode2 0 1k
Rscode3 scode3 0 1k
Rscode4 scode4 0 1k
Vcore VDDC 0 PWL(0 0 20u 0 20.1u {vcore} 60u {vcore} 60.1u 0)
Vforce force_source 0 PWL(0 0 30u 0 30.002u {vcore} 60u {vcore} 60.1u 0)
Rforce force_source force 1k
Vtest test_source 0 PWL(0 0 25u 0 25.002u 3.3 90u 3.3 90.002u 0)
Rtest test_source test_en 1k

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
save v(vdd) v(rst_n) v(xdut.force_hv) v(vddc) v(test_en)
tran 50n 120u 0 200n
foreach t 28u 58u 88u 118u
  meas tran rst find v(rst_n) at=$t
  meas tran force_hv find v(xdut.force_hv) at=$t
  echo "at $t: rst_n $&rst V, force_hv $&force_hv V"
end
.endc
.end
