Ouray-Trip lockout delay below the falling trip
.include $ROOT/spice/ouray_trip.spice

* Rail through 1 ohm, fall at 4 mV/us from 2.90 V to find the falling trip
* Each transient starts from the operating point at the corner's rail with
* the output stage's latch node `held` set high (released), in place of a
* power-up, whose release the power-up benches cover.
Vramp ramp 0 PWL(0 {vdd} 5u {vdd} 10u 2.9 60u 2.7)
Rsource src VDD 1
.ic v(xdut.xoutput.held)={vdd} v(xdut.xoutput_ov.held)=0

* Tester step after a release
* Once armed, Bwait integrates 1 V/us while rst_n is high after 35 us, and the
* rail steps to the level of Vlow when it passes 0.2 V, with a 100 ns edge, so
* the step lands 0.2 us after the release while the decision hold runs.
Varm arm 0 0
Vlow low 0 0
Vgate gate 0 PWL(0 0 35u 0 36u 1)
Bwait 0 wait I=V(arm) * V(gate) * (0.5 + 0.5 * tanh((V(rst_n) - 0.5 * V(VDD)) / 20m)) * 1u
Cwait wait 0 1p
Bsrc src 0 V=V(ramp) + (V(low) - V(ramp)) * min(1, max(0, (V(wait) - 0.2) / 0.1))

* Mission pins, code 16, lockout alone
.include $ROOT/benches/mission_pins.spice
Rov_en ov_en 0 1k
Vcore VDDC 0 {vcore}
Rforce force 0 1k

.control
set num_threads=1
save v(vdd) v(rst_n) v(wait)

* Measure the falling trip
tran 100n 60u 0 200n
wrdata lockout_fall.txt v(vdd) v(rst_n)
echo "edges: file=lockout_fall.txt rises=0 falls=1"
let half = v(rst_n) - 0.5*v(vdd)
let t_down = -1
meas tran t_down when half=0 fall=1 from=10u
if t_down < 0
  echo "error: rst_n never asserted on the slow fall"
  quit 1
end
let fall_v = -1
let v_start = -1
meas tran fall_v find v(vdd) at=$&t_down
meas tran v_start find v(vdd) at=4u
if fall_v < 0 or v_start < 0
  echo "error: the rail was not read at the falling trip and before the fall"
  quit 1
end
let v_low = fall_v - 0.1
let v_ramp = v_low + 0.19
let v_top = v_low + 0.27
set fall = $&fall_v

* Step 100 mV below it from the corner's rail and from 3.6 V, then rise at
* 1 mV/us until the release sets off the step after it
alter @vlow[dc] = $&v_low
alter @varm[dc] = 1
alter @vramp[pwl] = [ 0 $&v_start 5u $&v_start 5.1u $&v_low 13u $&v_low 14u 3.6 26u 3.6 26.1u $&v_low 34u $&v_low 40u $&v_ramp 120u $&v_top ]
tran 20n 100u 0 100n
wrdata lockout_steps.txt v(vdd) v(rst_n)
echo "edges: file=lockout_steps.txt rises=2 falls=3"
let half = v(rst_n) - 0.5*v(vdd)
let delay_us = -1
let t_after = -1
meas tran t_after when v(wait)=0.2 rise=1
if t_after < 0
  echo "error: rst_n never released on the 1 mV/us rise"
  quit 1
end
foreach t_step 5u 26u $&t_after
  let high = -1
  meas tran high find half at=$t_step
  if high < 0
    echo "error: rst_n is not released before the step at $t_step"
    quit 1
  end
  let t_lock = -1
  meas tran t_lock when half=0 fall=1 from=$t_step
  if t_lock < 0
    echo "error: rst_n never asserted after the step at $t_step"
    quit 1
  end
  let step_delay = (t_lock - $t_step) * 1e6
  echo "step at $t_step: $&step_delay us"
  if step_delay > delay_us
    let delay_us = step_delay
  end
end

* Every level check above ends the run when it fails, so a finished run
* has none; benches/edges.py adds each missing or extra rst_n edge.
echo "fall_v = $fall"
echo "level_errors = 0"
print delay_us
.endc
.end
