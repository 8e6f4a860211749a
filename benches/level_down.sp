Ouray-Trip level_down decision edge into the engine input
* Feed the rail through 1 ohm
Vrail src 0 {vdd}
Rsource src VDD 1
Vcore VDDC 0 {vcore}

* Step the decision up and down
Vin in_source 0 PWL(0 0 0.5u 0 0.502u {vdd} 2u {vdd} 2.002u 0)
Rin in_source in 1k

Xdut VDD VDDC 0 in out level_down

* Load out with the wire and the engine's input buffer
Cwire out 0 20f
Xbuffer flag_buffered out VDDC 0 sg13g2_buf_1

.control
set num_threads=1
save v(vdd) v(vddc) v(in) v(out)
tran 1n 3.5u 0 1n
let errors = 0

* Read the supplies
meas tran core find v(vddc) at=0.4u
meas tran rail find v(vdd) at=0.4u
let half_core = core/2
let half_rail = rail/2

* Check the level before each edge and at the end
meas tran out_low find v(out) at=0.49u
meas tran out_high find v(out) at=1.99u
meas tran out_back find v(out) at=3.5u
if out_low > 0.1*core | out_back > 0.1*core
  echo "error: out not low with in low"
  let errors = errors + 1
end
if out_high < 0.9*core
  echo "error: out not high with in high"
  let errors = errors + 1
end

* Time the rising and falling edges from in at half the rail to out at half of VDDC
let t_in = -1
let t_out = -1
meas tran t_in when v(in)=half_rail rise=1 from=0.45u to=0.6u
meas tran t_out when v(out)=half_core rise=1 from=0.45u to=2u
let rise_ns = (t_out - t_in)*1e9
if t_in < 0 | t_out < t_in
  echo "error: no rising edge at out"
  let errors = errors + 1
  let rise_ns = 1e6
end
let t_in = -1
let t_out = -1
meas tran t_in when v(in)=half_rail fall=1 from=1.95u to=2.1u
meas tran t_out when v(out)=half_core fall=1 from=1.95u to=3.5u
let fall_ns = (t_out - t_in)*1e9
if t_in < 0 | t_out < t_in
  echo "error: no falling edge at out"
  let errors = errors + 1
  let fall_ns = 1e6
end
let edge_ns = rise_ns
if fall_ns > rise_ns
  let edge_ns = fall_ns
end
print rise_ns fall_ns edge_ns errors
.endc
.end
