supply_detector block bench
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.include $ROOT/build/netlist/supply_detector.spice

* fast power-up, 10 us ramp starting at 10 us
Vfast fast_src 0 PWL(0 0 10u 0 20u 3.3)
Rfast fast_src fast_rail 1
Xfast fast_rail 0 fast_valid supply_detector
Cfast fast_valid 0 20f

* slow power-up in 1 ms, hold, then down to 1.0 V in 1 ms
Vslow slow_src 0 PWL(0 0 10u 0 1.01m 3.3 1.11m 3.3 2.11m 1.0)
Rslow slow_src slow_rail 1
Vidd slow_rail slow_vdd 0
Xslow slow_vdd 0 slow_valid supply_detector
Cslow slow_valid 0 20f

* fast power-up, dip to 1.0 V, recovery
Vdip dip_src 0 PWL(0 0 10u 0 20u 3.3 100u 3.3 110u 1.0 130u 1.0 140u 3.3)
Rdip dip_src dip_rail 1
Xdip dip_rail 0 dip_valid supply_detector
Cdip dip_valid 0 20f

.include $ROOT/spice/options.spice
.option noinit

.control
set num_threads=1
save v(fast_rail) v(fast_valid) v(slow_rail) v(slow_valid) v(dip_rail) v(dip_valid) i(Vidd)

echo "running 2.11 ms transient: 10 us ramp, 1 ms ramp and fall, dip to 1.0 V"
tran 0.1u 2.11m 0 0.5u

* preset every figure, because a failed meas keeps the old value
let vrise = -1
let vfall = -1
let idd = -1
let t_fast_valid = -1
let t_fast_rail = -1
let t_dip_low = -1
let t_dip_valid = -1
let t_dip_rail = -1
let t_fast_below = -1
let t_slow_below = -1
let fast_peak = -1
let slow_peak = -1
let fast_end = -1
let slow_end = -1
let dip_bottom = -1
let dip_end = -1

* compare valid with half the rail
let fast_diff = v(fast_valid) - v(fast_rail)/2
let slow_diff = v(slow_valid) - v(slow_rail)/2
let dip_diff = v(dip_valid) - v(dip_rail)/2

* thresholds on the slow ramp
meas tran vrise find v(slow_rail) when slow_diff=0 rise=1 td=20u
meas tran vfall find v(slow_rail) when slow_diff=0 fall=1 td=1.11m
meas tran idd avg i(Vidd) from=1.06m to=1.11m
let idd_ua = idd*1e6

* release times after the rail passes the rising threshold
meas tran t_fast_valid when fast_diff=0 rise=1 td=11u
meas tran t_fast_rail when v(fast_rail)=$&vrise rise=1
meas tran t_dip_low when dip_diff=0 fall=1 td=100u
meas tran t_dip_valid when dip_diff=0 rise=1 td=131u
meas tran t_dip_rail when v(dip_rail)=$&vrise rise=1 td=131u

* peak of valid until the rail is 50 mV short of the threshold
let vbelow = vrise - 0.05
meas tran t_fast_below when v(fast_rail)=$&vbelow rise=1
meas tran t_slow_below when v(slow_rail)=$&vbelow rise=1
meas tran fast_peak max v(fast_valid) from=0 to=$&t_fast_below
meas tran slow_peak max v(slow_valid) from=0 to=$&t_slow_below

* levels at the end of each hold
meas tran fast_end find v(fast_valid) at=99u
meas tran slow_end find v(slow_valid) at=1.11m
meas tran dip_bottom find v(dip_valid) at=129u
meas tran dip_end find v(dip_valid) at=200u

echo
echo "corner results"
if vrise > 0
  echo "rising threshold  $&vrise V"
else
  echo "rising threshold  FAILED: valid never rose on the 1 ms ramp"
end
if vfall > 0
  echo "falling threshold $&vfall V"
  let hysteresis = vrise - vfall
  echo "hysteresis        $&hysteresis V"
else
  echo "falling threshold FAILED: valid never fell on the slow fall"
end
if idd > 0
  echo "supply current    $&idd_ua uA at 3.3 V"
else
  echo "supply current    FAILED"
end

if t_fast_below > 0 and t_slow_below > 0
  echo "valid peak below the threshold: $&fast_peak V on the 10 us ramp, $&slow_peak V on the 1 ms ramp"
else
  echo "valid peak below the threshold: FAILED"
end

if slow_end > 2.97
  echo "1 ms ramp:  released, valid $&slow_end V at 1.11 ms"
else
  echo "1 ms ramp:  NOT released, valid $&slow_end V at 1.11 ms"
end

if fast_end > 2.97
  let fast_release = (t_fast_valid - 10u)*1e6
  echo "10 us ramp: released, $&fast_release us after the ramp start"
  if t_fast_rail > 0
    let fast_delay = (t_fast_valid - t_fast_rail)*1e6
    echo "10 us ramp: released $&fast_delay us after the rail passed the rising threshold"
  end
else
  echo "10 us ramp: NOT released, valid $&fast_end V at 99 us"
end

if dip_bottom < 0.1 and dip_bottom > -1
  echo "dip:        valid low during the dip ($&dip_bottom V)"
else
  echo "dip:        valid NOT low during the dip ($&dip_bottom V)"
end
if dip_end > 2.97
  echo "dip:        released again"
  if t_dip_rail > 0
    let dip_delay = (t_dip_valid - t_dip_rail)*1e6
    echo "dip:        released $&dip_delay us after the rail passed the rising threshold"
  end
else
  echo "dip:        NOT released after the dip, valid $&dip_end V at 200 us"
end
.endc

.end
