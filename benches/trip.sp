Ouray-Trip rising and falling trip on a slow ramp with ripple
.include $ROOT/spice/ouray_trip.spice

* Rail through 1 ohm, 20 mVpp 100 kHz ripple
Vramp ramp 0 PWL(0 0 20u 2.6 60u 2.6 560u 3.1 580u 3.1 1080u 2.6)
Vripple src ramp SIN(0 10m 100k)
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
save v(vdd) v(rst_n)
tran 100n 1080u 0 100n

* Find rst_n crossing half the rail
let half = v(rst_n) - 0.5*v(vdd)
let t_up = -1
let t_down = -1
meas tran t_up when half=0 rise=1 from=60u
meas tran t_down when half=0 fall=1 from=580u
if t_up < 0
  echo "error: rst_n never released on the rising ramp"
  quit 1
end
if t_down < 0
  echo "error: rst_n never asserted on the falling ramp"
  quit 1
end

* Report the rail at each crossing
meas tran rise_v find v(vdd) at=$&t_up
meas tran fall_v find v(vdd) at=$&t_down
let hyst_v = rise_v - fall_v
print rise_v fall_v hyst_v
.endc
.end
