Ouray-Trip core decision on a slow ramp through its balance
* The core runs alone behind the divider's own string at code 16, so base
* and casc carry the source resistance that they see in the macro.

* Rail through 1 ohm, 20 mVpp 100 kHz ripple
* Power up to the corner's rail, then up from 2.6 V to 3.2 V at 1 mV/us and
* down again
Vramp ramp 0 PWL(0 0 20u {vdd} 40u {vdd} 60u 2.6 80u 2.6 680u 3.2 700u 3.2 1300u 2.6 1320u 2.6)
Vripple src ramp SIN(0 10m 100k)
Rsource src VDD 1

* Divider at code 16 in its lockout state
XRtop VDD casc 0 rppd w=1e-6 l=1447.2e-6 m=1 b=0
XRmid casc base 0 rppd w=1e-6 l=2167.4e-6 m=1 b=0
XRbot base 0 0 rppd w=1e-6 l=2000e-6 m=1 b=0

Xdut VDD 0 base casc out bandgap_comparator

* Output stage input and estimated wire loads
XMload VDD out VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 m=1
Cw_out out 0 15f
Cw_base base 0 40f
Cw_casc casc 0 30f

.control
set num_threads=1
save v(vdd) v(out)
tran 100n 1320u 0 100n
let errors = 0

* The output stage decides where out crosses 0.9 V below the rail
let margin = v(out) - v(vdd) + 0.9

* Below 2.75 V out must stay low, above 3.05 V high, both ways
meas tran up_low max margin from=80u to=230u
meas tran up_high min margin from=530u to=700u
meas tran down_high min margin from=700u to=850u
meas tran down_low max margin from=1150u to=1320u
if up_low > 0
  echo "error: out high below 2.75 V on the rising ramp"
  let errors = errors + 1
end
if up_high < 0
  echo "error: out low above 3.05 V on the rising ramp"
  let errors = errors + 1
end
if down_high < 0
  echo "error: out low above 3.05 V on the falling ramp"
  let errors = errors + 1
end
if down_low > 0
  echo "error: out high below 2.75 V on the falling ramp"
  let errors = errors + 1
end

* Report the rail at each decision
let t_up = -1
let t_down = -1
meas tran t_up when margin=0 rise=1 from=80u
meas tran t_down when margin=0 fall=1 from=700u
if t_up < 0
  echo "error: out never rose"
  let errors = errors + 1
else
  meas tran rise_v find v(vdd) at=$&t_up
  print rise_v
end
if t_down < 0
  echo "error: out never fell"
  let errors = errors + 1
else
  meas tran fall_v find v(vdd) at=$&t_down
  print fall_v
end
print errors
.endc
.end
