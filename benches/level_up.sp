Ouray-Trip level_up code edge into the force_hv load
* Feed the rail through 1 ohm
Vrail src 0 {vdd}
Rsource src VDD 1
Vcore VDDC 0 {vcore}

* Step the code bit up, down and up again, then drop test_en
Vin in_source 0 PWL(0 0 0.5u 0 0.502u {vcore} 2u {vcore} 2.002u 0 3.5u 0 3.502u {vcore})
Rin in_source in 1k
Ven en_source 0 PWL(0 {vdd} 5u {vdd} 5.002u 0)
Ren en_source en 1k

Xdut VDD VDDC 0 in en out level_up

* Load out as force_hv, with its wire and the gates of the divider and the output stage
* The PMOS gates sit with their wells at the rail, the NMOS gates at ground.
Cwire out 0 40f
XMSHALF VDD out VDD VDD sg13_hv_pmos w=20u l=0.45u ng=1 m=1
XMFP VDD out VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMFN 0 out 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMAP1 VDD out VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=5
XMAN1 0 out 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=5
XMP5 VDD out VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
XMN5 0 out 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

.control
set num_threads=1
save v(vdd) v(vddc) v(in) v(out)
tran 1n 6u 0 1n
let errors = 0

* Read the supplies
meas tran core find v(vddc) at=0.4u
meas tran rail find v(vdd) at=0.4u
let half_core = core/2
let half_rail = rail/2

* Check the level before each edge and at the end
meas tran out_low find v(out) at=0.49u
meas tran out_high find v(out) at=1.99u
meas tran out_back find v(out) at=3.49u
meas tran out_disabled find v(out) at=6u
if out_low > 0.1*rail | out_back > 0.1*rail
  echo "error: out not low with in low"
  let errors = errors + 1
end
if out_high < 0.9*rail
  echo "error: out not high with in high"
  let errors = errors + 1
end
if out_disabled > 0.1*rail
  echo "error: out not low with en low"
  let errors = errors + 1
end

* Time the rising and falling edges from in at half of VDDC to out at half the rail
let t_in = -1
let t_out = -1
meas tran t_in when v(in)=half_core rise=1 from=0.45u to=0.6u
meas tran t_out when v(out)=half_rail rise=1 from=0.45u to=2u
let rise_ns = (t_out - t_in)*1e9
if t_in < 0 | t_out < t_in
  echo "error: no rising edge at out"
  let errors = errors + 1
  let rise_ns = 1e6
end
let t_in = -1
let t_out = -1
meas tran t_in when v(in)=half_core fall=1 from=1.95u to=2.1u
meas tran t_out when v(out)=half_rail fall=1 from=1.95u to=3.5u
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
