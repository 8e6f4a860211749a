* Mission pins of the macro under test

* Code 16 on both trim straps, search inputs and test enable low
* Each deck straps ov_en itself: low for the lockout alone, high for the window.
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
Rtest test_en 0 1k
Rov_trim4 VDD ov_trim4 1k
Rov_trim3 ov_trim3 0 1k
Rov_trim2 ov_trim2 0 1k
Rov_trim1 ov_trim1 0 1k
Rov_trim0 ov_trim0 0 1k

Xdut VDD 0 VDDC trim0 trim1 trim2 trim3 trim4 scode0 scode1 scode2 scode3 scode4 force test_en rst_n flag
+ ov_en ov_trim0 ov_trim1 ov_trim2 ov_trim3 ov_trim4 ov flag_ov ouray_trip
Cload rst_n 0 1p
Cflag flag 0 10f
Cload_ov ov 0 1p
Cflag_ov flag_ov 0 10f
