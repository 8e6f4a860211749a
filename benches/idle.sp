Ouray-Trip rail current after release
.include $ROOT/spice/ouray_trip.spice

* Rail through 1 ohm
Vramp src 0 PWL(0 0 10u {vdd})
Rsource src VDD 1

* Code 16 on the trim straps, search path idle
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
Rforce force 0 1k
Rtest test_en 0 1k
Vcore VDDC 0 {vcore}

Xdut VDD 0 VDDC trim0 trim1 trim2 trim3 trim4 scode0 scode1 scode2 scode3 scode4 force test_en rst_n flag
+ ouray_trip
Cload rst_n 0 1p
Cflag flag 0 10f

.control
set num_threads=1
save v(vdd) v(rst_n) i(vramp)
tran 50n 80u 0 200n

* Check the release before averaging
meas tran rst_end find v(rst_n) at=60u
meas tran vdd_end find v(vdd) at=60u
if rst_end < 0.9*vdd_end
  echo "error: rst_n is not released at $&vdd_end V"
  quit 1
end

* Average the rail current over the last 20 us
meas tran i_avg avg i(vramp) from=60u to=80u
let i_ua = -i_avg * 1e6
print i_ua
.endc
.end
