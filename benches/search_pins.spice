* Tester pins of a trim search

* Core supply and reset through 1 kohm with 2 ns edges
* Each deck drives start and target, one pulse of start for each search.
Vcore VDDC 0 {vcore}
Vreset reset_source 0 PWL(0 0 15u 0 15.002u {vcore})
Rreset reset_source reset_n 1k

Xdut VDD 0 VDDC trim0 trim1 trim2 trim3 trim4 scode0 scode1 scode2 scode3 scode4 force test_en rst_n flag
+ ov_en ov_trim0 ov_trim1 ov_trim2 ov_trim3 ov_trim4 ov flag_ov ouray_trip
Cload rst_n 0 1p
Cload_ov ov 0 1p
Cdone done 0 10f
Cfail fail 0 10f
