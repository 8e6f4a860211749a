Ouray-Trip level shifters, one code bit up and the decision down
* Supplies
Vrail VDD 0 {vdd}
Vcore VDDC 0 {vcore}

* Code bit from the core supply, enabled by test_en, 2 ns edges through 1 kohm
Vin_up in_up_source 0 PWL(0 0 5u 0 5.002u {vcore} 10u {vcore} 10.002u 0)
Rin_up in_up_source in_up 1k
Ren VDD en 1k
Xup VDD VDDC 0 in_up en out_up level_up
Cup out_up 0 40f

* Decision from the rail
Vin_down in_down_source 0 PWL(0 0 5u 0 5.002u {vdd} 10u {vdd} 10.002u 0)
Rin_down in_down_source in_down 1k
Xdown VDD VDDC 0 in_down out_down level_down
Cdown out_down 0 20f

.control
set num_threads=1
save v(in_up) v(out_up) v(in_down) v(out_down) v(vdd) v(vddc)
tran 5n 15u 0 10n
let errors = 0
meas tran core find v(vddc) at=1u
meas tran rail find v(vdd) at=1u
let half_core = core/2
let half_rail = rail/2

* Time each edge from the input's half swing to the output's
let worst_ns = 0
foreach edge rise fall
  let t_in = -1
  let t_out = -1
  meas tran t_in when v(in_up)=half_core $edge=1
  meas tran t_out when v(out_up)=half_rail $edge=1
  let delay_ns = (t_out - t_in) * 1e9
  echo "level_up $edge: $&delay_ns ns"
  if t_in < 0 | t_out < t_in | delay_ns > 1000
    let errors = errors + 1
  end
  if delay_ns > worst_ns
    let worst_ns = delay_ns
  end
  let t_in = -1
  let t_out = -1
  meas tran t_in when v(in_down)=half_rail $edge=1
  meas tran t_out when v(out_down)=half_core $edge=1
  let delay_ns = (t_out - t_in) * 1e9
  echo "level_down $edge: $&delay_ns ns"
  if t_in < 0 | t_out < t_in | delay_ns > 1000
    let errors = errors + 1
  end
  if delay_ns > worst_ns
    let worst_ns = delay_ns
  end
end
print errors worst_ns
.endc
.end
