Ouray-Trip trim search by the engine, then a rail cycle on the code found
.include $ROOT/spice/ouray_trip.spice
.include $ROOT/spice/trim_engine.spice

* Rail through 1 ohm: 2.90 V for the search, then a power cycle, a slow
* fall through the falling trip and a slow rise through the rising trip
Vramp src 0 PWL(0 0 10u 2.9 240u 2.9 250u 0 260u 0 270u 3.3 300u 3.3 500u 2.7 520u 2.7 720u 3.1 740u 3.1)
Rsource src VDD 1

* Tester pins and the macro
.include $ROOT/benches/search_pins.spice

* Test enable from the tester, high for the search only
Vtest test_source 0 PWL(0 0 12u 0 12.002u 2.9 235u 2.9 235.002u 0)
Rtest test_source test_en 1k

* Tester stand-in: at 235 us it reads scode and closes each trim strap to
* the rail for a one or to ground for a zero, as a burned fuse would
abridge_code [scode0 scode1 scode2 scode3 scode4 burn] [code0 code1 code2 code3 code4 burn_d] tester_in
.model tester_in adc_bridge in_low={vcore/2} in_high={vcore/2}
Vburn burn 0 PWL(0 0 235u 0 235.002u {vcore})
aread0 code0 burn_d NULL NULL fuse0 fuse0_n tester_flop
aread1 code1 burn_d NULL NULL fuse1 fuse1_n tester_flop
aread2 code2 burn_d NULL NULL fuse2 fuse2_n tester_flop
aread3 code3 burn_d NULL NULL fuse3 fuse3_n tester_flop
aread4 code4 burn_d NULL NULL fuse4 fuse4_n tester_flop
.model tester_flop d_dff ic=0 clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n
abridge_fuse [fuse0 fuse0_n fuse1 fuse1_n fuse2 fuse2_n fuse3 fuse3_n fuse4 fuse4_n]
+ [up0 down0 up1 down1 up2 down2 up3 down3 up4 down4] tester_out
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


* Raise the integration order from the project's maxord=1: under maxord=1
* ngspice 45 writes past a state vector for every XSPICE bridge (see
* tests/cases/ngspice_bridge_maxord1.sp), and in this deck that crashed it at
* the first step. Under maxord=2 a 100 ns step stopped the solver at 241 us,
* in the power-down, and a 50 ns step carries it through.
.option maxord=2

.control
set num_threads=1
save v(vdd) v(vddc) v(rst_n) v(scode0) v(scode1) v(scode2) v(scode3) v(scode4) v(force) v(done) v(fail)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
tran 50n 740u 0 50n
let errors = 0
wrdata system_wave.txt v(vdd) v(rst_n)
* rst_n rises at power-up on the strapped code 0, falls when the search
* raises force, rises when it ends, stays high through the burn, then falls
* and rises with the power cycle and with the slow fall and rise
echo "edges: file=system_wave.txt rises=4 falls=3"

* Every level below is read with find at a fixed time, which fails and keeps
* an old value if the transient ended early, so the end is checked first
let t_end = time[length(time) - 1]
if t_end < 739.9u
  echo "error: the transient ended at $&t_end s"
  let errors = errors + 1
end

* Read the search result at 232 us
meas tran core find v(vddc) at=232u
let code = 0
let weight = 1
foreach bit 0 1 2 3 4
  meas tran level find v(scode$bit) at=232u
  if level > 0.5*core
    let code = code + weight
  end
  let weight = 2*weight
end
meas tran done_level find v(done) at=232u
meas tran fail_level find v(fail) at=232u
meas tran force_level find v(force) at=232u
if done_level < 0.5*core
  echo "error: the search never finished"
  let errors = errors + 1
end
if fail_level > 0.5*core
  echo "error: the search failed its check"
  let errors = errors + 1
end
if force_level > 0.5*core
  echo "error: force is still high after the search"
  let errors = errors + 1
end
echo "code found: $&code"

* Check that the straps carry the code
let weight = 1
let strapped = 0
foreach bit 0 1 2 3 4
  meas tran strap_level find v(trim$bit) at=295u
  meas tran rail find v(vdd) at=295u
  if strap_level > 0.5*rail
    let strapped = strapped + weight
  end
  let weight = 2*weight
end
if strapped ne code
  echo "error: the straps carry code $&strapped, not $&code"
  let errors = errors + 1
end

* Check rst_n through the cycle
let half = v(rst_n) - 0.5*v(vdd)
foreach t 295u 735u
  meas tran rail find v(vdd) at=$t
  meas tran out find v(rst_n) at=$t
  if out < 0.9*rail
    echo "error: rst_n at $&out V with the rail at $&rail V, t = $t"
    let errors = errors + 1
  end
end
foreach t 255u 518u
  meas tran rail find v(vdd) at=$t
  meas tran out find v(rst_n) at=$t
  if out > 0.3
    echo "error: rst_n at $&out V with the rail at $&rail V, t = $t"
    let errors = errors + 1
  end
end

* Check the trimmed rising trip
let t_up = -1
meas tran t_up when half=0 rise=1 from=520u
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

print code
echo "level_errors = $&errors"
.endc
.end
