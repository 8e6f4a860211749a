* Tester pins of a trim search

* Core supply, reset and start through 1 kohm with 2 ns edges
Vcore VDDC 0 {vcore}
Vreset reset_source 0 PWL(0 0 15u 0 15.002u {vcore})
Rreset reset_source reset_n 1k
Vstart start_source 0 PWL(0 0 20u 0 20.002u {vcore} 21u {vcore} 21.002u 0)
Rstart start_source start 1k

Xdut VDD 0 VDDC trim0 trim1 trim2 trim3 trim4 scode0 scode1 scode2 scode3 scode4 force test_en rst_n flag
+ ouray_trip
Cload rst_n 0 1p
Cdone done 0 10f
Cfail fail 0 10f
