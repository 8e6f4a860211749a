Ouray-Trip lockout delay below the falling trip
.include $ROOT/spice/ouray_trip.spice

* Rail through 1 ohm, slow fall to find the falling trip
Vramp src 0 PWL(0 0 10u {vdd} 40u {vdd} 240u 2.5)
Rsource src VDD 1

* Mission pins, code 16
.include $ROOT/benches/mission_pins.spice
Vcore VDDC 0 {vcore}
Rforce force 0 1k

.control
set num_threads=1
save v(vdd) v(rst_n)

* Measure the falling trip
tran 100n 240u 0 100n
let half = v(rst_n) - 0.5*v(vdd)
let t_down = -1
meas tran t_down when half=0 fall=1 from=40u
if t_down < 0
  echo "error: rst_n never asserted on the slow fall"
  quit 1
end
meas tran fall_v find v(vdd) at=$&t_down
meas tran v_start find v(vdd) at=35u
let v_low = fall_v - 0.1
let v_ramp = v_low + 0.17
let v_top = v_low + 0.27
set fall = $&fall_v
set start = $&v_start
set low = $&v_low
set ramp = $&v_ramp
set top = $&v_top

* Step 100 mV below it from the corner's rail, then from 3.6 V
alter @vramp[pwl] = [ 0 0 10u $&v_start 40u $&v_start 40.1u $&v_low 55u $&v_low 56u 3.6 90u 3.6 90.1u $&v_low 105u $&v_low ]
tran 20n 105u 0 50n
let half = v(rst_n) - 0.5*v(vdd)
let delay_us = -1
foreach t_step 40u 90u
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

* Release on a 1 mV/us rise, then step 0.2 us after the release, while the
* decision hold still runs
set worst = $&delay_us
alter @vramp[pwl] = [ 0 0 10u $start 20u $start 30u $low 45u $ramp 145u $top ]
tran 20n 145u 0 50n
let half = v(rst_n) - 0.5*v(vdd)
let t_release = -1
meas tran t_release when half=0 rise=1 from=30u
if t_release < 0
  echo "error: rst_n never released on the 1 mV/us rise"
  quit 1
end
let t_step = t_release + 0.2u
let t_low = t_step + 0.1u
let t_end = t_step + 20u
let v_then = $ramp + (t_step - 45u) * 1000
set step_at = $&t_step
alter @vramp[pwl] = [ 0 0 10u $start 20u $start 30u $low 45u $ramp $&t_step $&v_then $&t_low $low $&t_end $low ]
tran 20n $&t_end 0 50n
let half = v(rst_n) - 0.5*v(vdd)
let t_lock = -1
meas tran t_lock when half=0 fall=1 from=$step_at
if t_lock < 0
  echo "error: rst_n never asserted after the step that follows the release"
  quit 1
end
let step_delay = (t_lock - $step_at) * 1e6
echo "step 0.2 us after the release: $&step_delay us"
let delay_us = $worst
if step_delay > delay_us
  let delay_us = step_delay
end

echo "fall_v = $fall"
print delay_us
.endc
.end
