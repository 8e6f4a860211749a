Ouray-Trip overvoltage release delay below the falling overvoltage trip
.include $ROOT/spice/ouray_trip.spice

* Rail through 1 ohm, rise and fall at 4 mV/us to find both overvoltage trips
* Each transient starts from the operating point at its first rail with rst_n
* released (the lockout's output stage's latch node `held` set high) and ov
* as the transient needs it (held_ov_ic: low for the ramps, high for the
* steps), in place of a power-up, which the ramp benches cover.
.param held_ov_ic=0
Vramp ramp 0 PWL(0 3.3 5u 3.3 10u 3.38 85u 3.68 90u 3.68 95u 3.6 175u 3.28)
Rsource src VDD 1
.ic v(xdut.xoutput.held)=3.3 v(xdut.xoutput_ov.held)={held_ov_ic}

* Tester step after an ov assert
* Once armed, Bwait integrates 1 V/us while ov is high after 15 us, and the
* rail steps to the level of Vlow when it passes 0.2 V, with a 100 ns edge,
* so the step lands 0.2 us after the assert while the decision hold runs.
Varm arm 0 0
Vlow low 0 0
Vgate gate 0 PWL(0 0 15u 0 16u 1)
Bwait 0 wait I=V(arm) * V(gate) * (0.5 + 0.5 * tanh((V(ov) - 0.5 * V(VDD)) / 20m)) * 1u
Cwait wait 0 1p
Bsrc src 0 V=V(ramp) + (V(low) - V(ramp)) * min(1, max(0, (V(wait) - 0.2) / 0.1))

* Mission pins, code 16 on both channels, window enabled
.include $ROOT/benches/mission_pins.spice
Rov_en VDD ov_en 1k
Vcore VDDC 0 {vcore}
Rforce force 0 1k

.control
set num_threads=1
save v(vdd) v(ov) v(wait)

* Measure both trips
tran 100n 175u 0 200n
wrdata ovrelease_ramp.txt v(vdd) v(ov)
echo "edges: file=ovrelease_ramp.txt rises=1 falls=1"
let half = v(ov) - 0.5*v(vdd)
let t_up = -1
let t_down = -1
meas tran t_up when half=0 rise=1 from=10u
meas tran t_down when half=0 fall=1 from=90u
if t_up < 0 or t_down < 0
  echo "error: ov did not assert and release on the 4 mV/us ramps"
  quit 1
end
let rise_v = -1
let fall_v = -1
meas tran rise_v find v(vdd) at=$&t_up
meas tran fall_v find v(vdd) at=$&t_down
if rise_v < 0 or fall_v < 0
  echo "error: the rail was not read at the trips"
  quit 1
end
let v_low = fall_v - 0.1
let v_ramp = rise_v - 0.03
let v_top = rise_v + 0.05
* Start from 3.6 V, the top of the rail's range, or from 100 mV above the
* rising trip where that lies higher
let v_start = 3.6
if rise_v + 0.1 > v_start
  let v_start = rise_v + 0.1
end
set rise = $&rise_v
set fall = $&fall_v

* Step 100 mV below the falling trip from the top of the range, then rise at
* 1 mV/us until the assert sets off the step after it
alterparam held_ov_ic=$&v_start
reset
alter @vlow[dc] = $&v_low
alter @varm[dc] = 1
alter @vramp[pwl] = [ 0 $&v_start 5u $&v_start 5.1u $&v_low 13u $&v_low 19u $&v_ramp 99u $&v_top ]
tran 50n 70u 0 50n
wrdata ovrelease_steps.txt v(vdd) v(ov)
echo "edges: file=ovrelease_steps.txt rises=1 falls=2"
let half = v(ov) - 0.5*v(vdd)
let delay_us = -1
let t_after = -1
meas tran t_after when v(wait)=0.2 rise=1
if t_after < 0
  echo "error: ov never asserted on the 1 mV/us rise"
  quit 1
end
foreach t_step 5u $&t_after
  let high = -1
  meas tran high find half at=$t_step
  if high < 0
    echo "error: ov is not asserted before the step at $t_step"
    quit 1
  end
  let t_release = -1
  meas tran t_release when half=0 fall=1 from=$t_step
  if t_release < 0
    echo "error: ov never released after the step at $t_step"
    quit 1
  end
  let step_delay = (t_release - $t_step) * 1e6
  echo "step at $t_step: $&step_delay us"
  if step_delay > delay_us
    let delay_us = step_delay
  end
end

* Every level check above ends the run when it fails, so a finished run
* has none; benches/edges.py adds each missing or extra ov edge.
echo "rise_v = $rise"
echo "fall_v = $fall"
echo "level_errors = 0"
print delay_us
.endc
.end
