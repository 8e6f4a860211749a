Ouray-Trip trim searches by the engine, then a rail cycle through the window on the codes found
.include $ROOT/spice/ouray_trip.spice
.include $ROOT/spice/trim_engine.spice

* Rail through 1 ohm: 2.90 V for the lockout search, 3.50 V for the
* overvoltage search, then a power cycle, a slow fall through the falling
* trip, a slow rise through the rising trip, and a 4 mV/us rise and a faster
* fall through both overvoltage trips
Vramp src 0 PWL(0 0 10u 2.9 140u 2.9 150u 3.5 285u 3.5 295u 0 305u 0 315u 3.3 345u 3.3
+ 545u 2.7 565u 2.7 765u 3.1 785u 3.4 835u 3.6 840u 3.6 870u 3.3 875u 3.3)
Rsource src VDD 1

* Tester pins and the macro, window enabled
.include $ROOT/benches/search_pins.spice
Rov_en VDD ov_en 1k

* Test enable from the tester, high for the searches only
Vtest test_source 0 PWL(0 0 12u 0 12.002u 2.9 140u 2.9 150u 3.5 282u 3.5 282.002u 0)
Rtest test_source test_en 1k

* One start pulse for each search, target high for the second
Vstart start_source 0 PWL(0 0 20u 0 20.002u {vcore} 21u {vcore} 21.002u 0
+ 160u 0 160.002u {vcore} 161u {vcore} 161.002u 0)
Rstart start_source start 1k
Vtarget target_source 0 PWL(0 0 145u 0 145.002u {vcore})
Rtarget target_source target 1k

* Tester stand-in: it reads scode after each search and closes each strap of
* that channel to the rail for a one or to ground for a zero, as a burned
* fuse would, the lockout straps at 140 us and the overvoltage straps at 280 us
abridge_code [scode0 scode1 scode2 scode3 scode4 burn burn_ov] [code0 code1 code2 code3 code4 burn_d burn_ov_d]
+ tester_in
.model tester_in adc_bridge in_low={vcore/2} in_high={vcore/2}
Vburn burn 0 PWL(0 0 140u 0 140.002u {vcore})
Vburn_ov burn_ov 0 PWL(0 0 280u 0 280.002u {vcore})
aread0 code0 burn_d NULL NULL fuse0 fuse0_n tester_flop
aread1 code1 burn_d NULL NULL fuse1 fuse1_n tester_flop
aread2 code2 burn_d NULL NULL fuse2 fuse2_n tester_flop
aread3 code3 burn_d NULL NULL fuse3 fuse3_n tester_flop
aread4 code4 burn_d NULL NULL fuse4 fuse4_n tester_flop
aread_ov0 code0 burn_ov_d NULL NULL fuse_ov0 fuse_ov0_n tester_flop
aread_ov1 code1 burn_ov_d NULL NULL fuse_ov1 fuse_ov1_n tester_flop
aread_ov2 code2 burn_ov_d NULL NULL fuse_ov2 fuse_ov2_n tester_flop
aread_ov3 code3 burn_ov_d NULL NULL fuse_ov3 fuse_ov3_n tester_flop
aread_ov4 code4 burn_ov_d NULL NULL fuse_ov4 fuse_ov4_n tester_flop
.model tester_flop d_dff ic=0 clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n
abridge_fuse [fuse0 fuse0_n fuse1 fuse1_n fuse2 fuse2_n fuse3 fuse3_n fuse4 fuse4_n
+ fuse_ov0 fuse_ov0_n fuse_ov1 fuse_ov1_n fuse_ov2 fuse_ov2_n fuse_ov3 fuse_ov3_n fuse_ov4 fuse_ov4_n]
+ [up0 down0 up1 down1 up2 down2 up3 down3 up4 down4
+ up_ov0 down_ov0 up_ov1 down_ov1 up_ov2 down_ov2 up_ov3 down_ov3 up_ov4 down_ov4] tester_out
.model tester_out dac_bridge out_low=0 out_high=1 t_rise=2n t_fall=2n
* Each strap is a conductance that follows its bridge output smoothly,
* 1 nS open and 1 mS (1 kohm) closed, so the 2 ns closing edge is a ramp
* the solver can follow rather than a switch's step
.subckt strap rail pin up down
Bup rail pin I=(V(rail)-V(pin))*(1n+1m*V(up))
Bdown pin 0 I=V(pin)*(1n+1m*V(down))
.ends strap
Xstrap0 VDD trim0 up0 down0 strap
Xstrap1 VDD trim1 up1 down1 strap
Xstrap2 VDD trim2 up2 down2 strap
Xstrap3 VDD trim3 up3 down3 strap
Xstrap4 VDD trim4 up4 down4 strap
Xstrap_ov0 VDD ov_trim0 up_ov0 down_ov0 strap
Xstrap_ov1 VDD ov_trim1 up_ov1 down_ov1 strap
Xstrap_ov2 VDD ov_trim2 up_ov2 down_ov2 strap
Xstrap_ov3 VDD ov_trim3 up_ov3 down_ov3 strap
Xstrap_ov4 VDD ov_trim4 up_ov4 down_ov4 strap


* Raise the integration order from the project's maxord=1: under maxord=1
* ngspice 45 writes past a state vector for every XSPICE bridge (see
* tests/cases/ngspice_bridge_maxord1.sp), and in this deck that crashed it at
* the first step. Under maxord=2 a 100 ns step stopped the solver at 241 us,
* in the power-down, and a 50 ns step carries it through.
.option maxord=2

.control
set num_threads=1
save v(vdd) v(vddc) v(rst_n) v(ov) v(scode0) v(scode1) v(scode2) v(scode3) v(scode4) v(force) v(done) v(fail)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(ov_trim0) v(ov_trim1) v(ov_trim2) v(ov_trim3) v(ov_trim4)
tran 50n 875u 0 50n
let errors = 0
wrdata system_wave.txt v(vdd) v(rst_n)
wrdata system_wave_ov.txt v(vdd) v(ov)
* rst_n rises at power-up on the strapped code 0, falls and rises with force
* in each search, falls and rises with the power cycle and with the slow fall
* and rise, and stays high through the overvoltage rise and fall
echo "edges: file=system_wave.txt rises=5 falls=4"
* ov rises when the rail reaches 3.50 V on the strapped code 0, falls and
* rises with force in the second search, falls with the power cycle, and
* rises and falls once through the overvoltage trips
echo "edges: file=system_wave_ov.txt rises=3 falls=3"

* Every level below is read with find at a fixed time, which fails and keeps
* an old value if the transient ended early, so the end is checked first
let t_end = time[length(time) - 1]
if t_end < 874.9u
  echo "error: the transient ended at $&t_end s"
  let errors = errors + 1
end

* Read each search's result just before its burn
meas tran core find v(vddc) at=138u
foreach search 138u 278u
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4
    meas tran level find v(scode$bit) at=$search
    if level > 0.5*core
      let code = code + weight
    end
    let weight = 2*weight
  end
  meas tran done_level find v(done) at=$search
  meas tran fail_level find v(fail) at=$search
  meas tran force_level find v(force) at=$search
  if done_level < 0.5*core
    echo "error: the search read at $search never finished"
    let errors = errors + 1
  end
  if fail_level > 0.5*core
    echo "error: the search read at $search failed its check"
    let errors = errors + 1
  end
  if force_level > 0.5*core
    echo "error: force is still high at $search"
    let errors = errors + 1
  end
  echo "code found by $search: $&code"
  set found_$search = $&code
end
let code = $found_138u
let code_ov = $found_278u

* Check that the straps carry the codes
meas tran rail find v(vdd) at=300u
let weight = 1
let strapped = 0
let strapped_ov = 0
foreach bit 0 1 2 3 4
  meas tran strap_level find v(trim$bit) at=300u
  if strap_level > 0.5*rail
    let strapped = strapped + weight
  end
  meas tran strap_level find v(ov_trim$bit) at=300u
  if strap_level > 0.5*rail
    let strapped_ov = strapped_ov + weight
  end
  let weight = 2*weight
end
if strapped ne code
  echo "error: the straps carry code $&strapped, not $&code"
  let errors = errors + 1
end
if strapped_ov ne code_ov
  echo "error: the overvoltage straps carry code $&strapped_ov, not $&code_ov"
  let errors = errors + 1
end

* Check rst_n and ov through the cycle
foreach t 340u 760u 838u
  meas tran rail find v(vdd) at=$t
  meas tran out find v(rst_n) at=$t
  if out < 0.9*rail
    echo "error: rst_n at $&out V with the rail at $&rail V, t = $t"
    let errors = errors + 1
  end
end
foreach t 300u 560u
  meas tran rail find v(vdd) at=$t
  meas tran out find v(rst_n) at=$t
  if out > 0.3
    echo "error: rst_n at $&out V with the rail at $&rail V, t = $t"
    let errors = errors + 1
  end
end
foreach t 340u 760u 874u
  meas tran rail find v(vdd) at=$t
  meas tran out find v(ov) at=$t
  if out > 0.3
    echo "error: ov at $&out V with the rail at $&rail V, t = $t"
    let errors = errors + 1
  end
end
meas tran rail find v(vdd) at=838u
meas tran out find v(ov) at=838u
if out < 0.9*rail
  echo "error: ov at $&out V with the rail at $&rail V, t = 838u"
  let errors = errors + 1
end

* Check the trimmed rising trips
let half = v(rst_n) - 0.5*v(vdd)
let t_up = -1
meas tran t_up when half=0 rise=1 from=565u
if t_up < 0
  echo "error: rst_n never released on the rising ramp"
  let errors = errors + 1
else
  meas tran trip find v(vdd) at=$&t_up
  echo "trimmed rising trip: $&trip V"
  if abs(trip - 2.90) > 0.04
    echo "error: the trimmed trip is outside 2.86 to 2.94 V"
    let errors = errors + 1
  end
end
let half_ov = v(ov) - 0.5*v(vdd)
let t_up = -1
meas tran t_up when half_ov=0 rise=1 from=785u
if t_up < 0
  echo "error: ov never asserted on the rising ramp"
  let errors = errors + 1
else
  meas tran trip_ov find v(vdd) at=$&t_up
  echo "trimmed rising overvoltage trip: $&trip_ov V"
  if abs(trip_ov - 3.50) > 0.04
    echo "error: the trimmed overvoltage trip is outside 3.46 to 3.54 V"
    let errors = errors + 1
  end
end

print code code_ov
echo "level_errors = $&errors"
.endc
.end
