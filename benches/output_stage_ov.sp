Ouray-Trip output_stage_ov lockout edge from cmp to its output, and its release soon after
* Feed the rail through 1 ohm
Vrail src 0 {vdd}
Rsource src VDD 1
Vcore VDDC 0 {vcore}

* Raise valid to release, then drop cmp to the lockout level once the hold has
* ended, and raise it again 0.2 us later, as a rail back above the rising
* overvoltage trip soon after ov fell would
Vvalid valid_source 0 PWL(0 0 0.2u 0 0.202u {vdd})
Rvalid valid_source valid 1k
Rforce force_hv 0 1k
Vcmp cmp_source 0 PWL(0 {vdd - 0.3} 3u {vdd - 0.3} 3.1u {0.4 * vdd} 3.3u {0.4 * vdd} 3.31u {vdd - 0.3})

* Stand in for the core, its output impedance and the wire
Rcore cmp_source cmp 1Meg
Ccore cmp 0 30f

Xdut VDD 0 cmp valid force_hv hyst_n rst_n flag_hv output_stage_ov

* Load rst_n, hyst_n with the divider's MSH gate, and flag_hv with the level_down input
Cload rst_n 0 1p
XMSH VDD hyst_n VDD VDD sg13_hv_pmos w=20u l=0.45u ng=1 m=1
Chyst hyst_n 0 20f
XMPF VDDC flag_hv VDDC VDDC sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMNF 0 flag_hv 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
Cflag flag_hv 0 10f

.control
set num_threads=1
save v(vdd) v(cmp) v(rst_n) v(xdut.open)
tran 1n 8u 0 5n
let errors = 0

* Read the rail
let rail = -1
meas tran rail find v(vdd) at=2.9u
let half_rail = rail / 2
let cmp_level = rail - 0.9

* Check that rst_n released before the step, asserted after it and released
* again by the end
let before = -1
let low = 1e6
let after = -1
meas tran before find v(rst_n) at=2.99u
meas tran low find v(rst_n) at=3.25u
meas tran after find v(rst_n) at=8u
if before < 0.9 * rail
  echo "error: rst_n not released before the cmp step"
  let errors = errors + 1
end
if low > 0.1 * rail
  echo "error: rst_n not asserted after the cmp step"
  let errors = errors + 1
end
if after < 0.9 * rail
  echo "error: rst_n not released after cmp returned"
  let errors = errors + 1
end

* Check that the latch reopened after the release hold
let t_open = -1
meas tran t_open when v(xdut.open)=half_rail rise=2 from=0.2u to=2.99u
if t_open < 0
  echo "error: the release hold had not ended before the cmp step"
  let errors = errors + 1
end

* Count rst_n edges, two releases and one lockout expected
let last = length(v(rst_n)) - 1
let prev = last - 1
let high = v(rst_n) gt half_rail
let steps = high[1,$&last] - high[0,$&prev]
let edges = mean(abs(steps)) * length(steps)
if abs(edges - 3) > 0.5
  echo "error: rst_n made $&edges edges, three expected"
  let errors = errors + 1
end

* Time the lockout from cmp at 0.9 V below the rail to rst_n at half the rail
let t_cmp = -1
let t_out = -1
meas tran t_cmp when v(cmp)=cmp_level fall=1 from=2.95u
meas tran t_out when v(rst_n)=half_rail fall=1 from=2.95u
let delay_ns = (t_out - t_cmp) * 1e9
if t_cmp < 0 | t_out < t_cmp
  echo "error: lockout edge not timed"
  let errors = errors + 1
  let delay_ns = 1e6
end
if before < 0.9 * rail
  let delay_ns = 1e6
end

* Time the release from cmp back at 3.3 us to rst_n at half the rail
let t_back = -1
meas tran t_back when v(rst_n)=half_rail rise=1 from=3.3u
let release_us = (t_back - 3.3u) * 1e6
if t_back < 0
  echo "error: release after the return not timed"
  let errors = errors + 1
  let release_us = 1e6
end
print delay_ns release_us edges errors
.endc
.end
