Ouray-Trip supply detector release on a 1 ms power-up

* Rail through 1 ohm, up in 1 ms, held, then down to 1.0 V
Vramp src 0 PWL(0 0 1m {vdd} 1.05m {vdd} 1.25m 1.0 1.3m 1.0)
Rsource src VDD 1

Xdut VDD 0 valid supply_detector

* Output stage gates on valid, drains and sources at their rails, and the wire
XMP7 VDD valid VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMN7 0 valid 0 0 sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1
XMP11 VDD valid VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
XMN11 0 valid 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMPV VDD valid VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
XMNV 0 valid 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMPE2 VDD valid VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
XMNE2 0 valid 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
Cw_valid valid 0 10f

.control
set num_threads=1
save v(vdd) v(valid)
tran 1u 1.3m 0 1u
let errors = 0
let half = v(valid) - v(vdd) / 2

* Preset every time, because a failed meas keeps the old value
let t_low = -1
let t_release = -1
let t_fall = -1

* Check that valid stays low below 1.5 V
meas tran t_low when v(vdd)=1.5 rise=1
if t_low < 0
  echo "error: the rail never reached 1.5 V"
  let errors = errors + 1
else
  meas tran low_peak max v(valid) from=0 to=$&t_low
  if low_peak > 0.3
    echo "error: valid rose above 0.3 V below a 1.5 V rail"
    let errors = errors + 1
  end
end

* Report the rail at the last release on the ramp
* The last crossing is taken, because below about 0.2 V of rail the leakage
* can hold valid above half the rail before any device conducts.
meas tran t_release when half=0 rise=last from=0 to=1m
if t_release < 0
  echo "error: valid never rose on the ramp"
  let errors = errors + 1
else
  meas tran release_v find v(vdd) at=$&t_release
  print release_v
end

* Check valid at the top and after the fall to 1.0 V
meas tran top_v find v(valid) at=1.05m
meas tran rail_v find v(vdd) at=1.05m
if top_v < rail_v - 0.3
  echo "error: valid not high at the top of the ramp"
  let errors = errors + 1
end
meas tran t_fall when half=0 fall=1 from=1.05m
if t_fall < 0
  echo "error: valid never fell as the rail went down"
  let errors = errors + 1
else
  meas tran fall_v find v(vdd) at=$&t_fall
  print fall_v
end
meas tran end_v find v(valid) at=1.3m
if end_v > 0.3
  echo "error: valid not low with the rail at 1.0 V"
  let errors = errors + 1
end
print errors
.endc
.end
