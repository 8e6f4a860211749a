* Trim engine block deck

* Models and cells
.lib cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Take the harness that make block writes beside this deck, engine linked there
.include trim_engine.spice

.param vcore=1.2 rail=2.90

* Core supply
vcore VDDC 0 {vcore}

* Reset and start through 1 kohm
vreset reset_source 0 pwl(0 0 1u 0 1.002u {vcore})
rreset reset_source reset_n 1k
vstart start_source 0 pwl(0 0
+ 2u 0 2.002u {vcore} 3u {vcore} 3.002u 0
+ 122u 0 122.002u {vcore} 123u {vcore} 123.002u 0
+ 242u 0 242.002u {vcore} 243u {vcore} 243.002u 0
+ 362u 0 362.002u {vcore} 363u {vcore} 363.002u 0
+ 482u 0 482.002u {vcore} 483u {vcore} 483.002u 0)
rstart start_source start 1k

* Trip offset of each search, in volts
voffset offset 0 pwl(0 0
+ 120u 0 120.1u 0.200 240u 0.200 240.1u -0.200
+ 360u -0.200 360.1u 0.170 480u 0.170 480.1u -0.170)

* Engine under test, placed by the harness on VDDC, reset_n, start,
* target, flag, flag_ov, scode0..4, force, done and fail

* Macro stand-in
* The half-LSB segment is shorted while force is high, so the search trip sits
* 6 mV below the mission trip of 2.708 V + 12 mV x code. Code 16 then trips at
* 2.894 V and code 17 at 2.906 V, which keeps the decision clear of the rail.
.func bit(node_voltage) {0.5 * (1 + tanh((node_voltage - vcore / 2) / 0.05))}
bcode code 0 v = bit(v(scode0)) + 2 * bit(v(scode1)) + 4 * bit(v(scode2))
+ + 8 * bit(v(scode3)) + 16 * bit(v(scode4))
btrip trip 0 v = 2.702 + 0.012 * v(code) + v(offset)
bflag flag_source 0 v = {vcore} * 0.5 * (1 + tanh(({rail} - v(trip)) / 1m))
rflag flag_source flag 1k

* Lockout searches only, the overvoltage flag held low
rtarget target 0 1k
rflag_ov flag_ov 0 1k
cflag flag 0 1p

.control
set num_threads=1
save reset_n start flag force done fail scode0 scode1 scode2 scode3 scode4 trip offset
echo "running five searches over 602 us"
tran 50n 602u
rusage trantime tranpoints

* Read each search just before the next offset step
* A full search with both checks holds force for 112 us, which leaves about
* 5 us of the 120 us slot before the read. Codes 0 and 31 skip the check and
* code 30 checks only code 29.
compose expected_codes values 16 0 31 2 30
compose expected_fails values 0 1 1 0 0
compose expected_search_us values 112 80 80 112 96
let threshold = 0.6
let failures = 0
let index = 0
while index lt 5
  let read_time = 120u * index + 119u
  let start_time = 120u * index + 2u
  let s0 = -1
  let s1 = -1
  let s2 = -1
  let s3 = -1
  let s4 = -1
  let done_level = -1
  let fail_level = -1
  let force_level = -1
  let force_rise = -1
  let force_fall = -1
  let offset_level = -10
  meas tran s0 find v(scode0) at=$&read_time
  meas tran s1 find v(scode1) at=$&read_time
  meas tran s2 find v(scode2) at=$&read_time
  meas tran s3 find v(scode3) at=$&read_time
  meas tran s4 find v(scode4) at=$&read_time
  meas tran done_level find v(done) at=$&read_time
  meas tran fail_level find v(fail) at=$&read_time
  meas tran force_level find v(force) at=$&read_time
  meas tran force_rise when v(force)=$&threshold rise=1 from=$&start_time
  meas tran force_fall when v(force)=$&threshold fall=1 from=$&start_time
  meas tran offset_level find v(offset) at=$&read_time

  * Reject any measure that kept its sentinel
  * Note that < and > redirect in a control block, so the tests use lt, gt and ne.
  * A low output buffer settles a few hundred microvolts below ground, so the
  * levels are compared with -0.5 rather than 0.
  if s0 lt -0.5 | s1 lt -0.5 | s2 lt -0.5 | s3 lt -0.5 | s4 lt -0.5 | done_level lt -0.5 | fail_level lt -0.5 | force_level lt -0.5 | force_rise lt 0 | force_fall lt 0 | offset_level lt -1
    echo "search $&index: a measure failed"
    let failures = failures + 1
  else
    let code = (s0 gt threshold) + 2 * (s1 gt threshold) + 4 * (s2 gt threshold) + 8 * (s3 gt threshold) + 16 * (s4 gt threshold)
    let done_bit = done_level gt threshold
    let fail_bit = fail_level gt threshold
    let force_bit = force_level gt threshold
    let search_us = (force_fall - force_rise) * 1e6
    let expected_code = expected_codes[index]
    let expected_fail = expected_fails[index]
    let expected_us = expected_search_us[index]
    let offset_mv = nint(offset_level * 1000)
    echo "search $&index: offset $&offset_mv mV code $&code done $&done_bit fail $&fail_bit force $&force_bit search $&search_us us"
    if code ne expected_code | done_bit ne 1 | fail_bit ne expected_fail | force_bit ne 0 | abs(search_us - expected_us) gt 0.5
      echo "search $&index: expected code $&expected_code fail $&expected_fail search $&expected_us us"
      let failures = failures + 1
    end
  end
  let index = index + 1
end
echo "failures = $&failures"
.endc

.end
