Ouray-Trip overvoltage assert delay above the rising overvoltage trip
.include $ROOT/spice/ouray_trip.spice

* Rail through 1 ohm, rise and fall at 4 mV/us to find both overvoltage trips
* Each transient starts from the operating point at its first rail with rst_n
* released and ov low (the output stages' latch nodes `held` set high and
* low), in place of a power-up, which the ramp benches cover.
Vramp ramp 0 PWL(0 3.3 5u 3.3 10u 3.38 85u 3.68 90u 3.68 95u 3.6 175u 3.28)
Rsource src VDD 1
.ic v(xdut.xoutput.held)=3.0 v(xdut.xoutput_ov.held)=0

* Tester step after an ov release
* Once armed, Bwait integrates 1 V/us while ov is low after 41 us, and the
* rail steps to the level of Vhigh when it passes 0.2 V, with a 100 ns edge,
* so the step lands 0.2 us after the release while the decision hold runs.
Varm arm 0 0
Vhigh high 0 0
Vgate gate 0 PWL(0 0 41u 0 42u 1)
Bwait 0 wait I=V(arm) * V(gate) * (0.5 + 0.5 * tanh((0.5 * V(VDD) - V(ov)) / 20m)) * 1u
Cwait wait 0 1p
Bsrc src 0 V=V(ramp) + (V(high) - V(ramp)) * min(1, max(0, (V(wait) - 0.2) / 0.1))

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
wrdata ovassert_ramp.txt v(vdd) v(ov)
echo "edges: file=ovassert_ramp.txt rises=1 falls=1"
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
let v_high = rise_v + 0.1
let v_ramp = fall_v + 0.03
let v_bottom = fall_v - 0.05
set rise = $&rise_v
set fall = $&fall_v

* Step 100 mV above the rising trip from 3.0 V and from 3.3 V, then fall at
* 1 mV/us until the release sets off the step after it
alter @vhigh[dc] = $&v_high
alter @varm[dc] = 1
alter @vramp[pwl] = [ 0 3.0 5u 3.0 5.1u $&v_high 13u $&v_high 14u 3.3 26u 3.3 26.1u $&v_high 34u $&v_high 40u $&v_ramp 120u $&v_bottom ]
tran 50n 90u 0 50n
wrdata ovassert_steps.txt v(vdd) v(ov)
echo "edges: file=ovassert_steps.txt rises=3 falls=2"
let half = v(ov) - 0.5*v(vdd)
let delay_us = -1
let after_release_us = -1
let t_after = -1
meas tran t_after when v(wait)=0.2 rise=1
if t_after < 0
  echo "error: ov never released on the 1 mV/us fall"
  quit 1
end

* Steps from a steady rail, then the step after a release, which the output
* stage's decision hold after a lockout sets rather than the core
foreach t_step 5u 26u $&t_after
  let low = 1
  meas tran low find half at=$t_step
  if low > 0
    echo "error: ov is not low before the step at $t_step"
    quit 1
  end
  let t_assert = -1
  meas tran t_assert when half=0 rise=1 from=$t_step
  if t_assert < 0
    echo "error: ov never asserted after the step at $t_step"
    quit 1
  end
  let step_delay = (t_assert - $t_step) * 1e6
  echo "step at $t_step: $&step_delay us"
  if $t_step > 27u
    let after_release_us = step_delay
  else
    if step_delay > delay_us
      let delay_us = step_delay
    end
  end
end

* Every level check above ends the run when it fails, so a finished run
* has none; benches/edges.py adds each missing or extra ov edge.
echo "rise_v = $rise"
echo "fall_v = $fall"
echo "level_errors = 0"
print delay_us after_release_us
.endc
.end
