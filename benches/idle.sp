Ouray-Trip rail current after release
.include $ROOT/spice/ouray_trip.spice

* Rail through 1 ohm, at the corner's rail from the operating point, with the
* output stages' latch nodes `held` set to the released state (rst_n high,
* ov low), in place of a power-up, which the power-up benches cover
Vramp src 0 PWL(0 {vdd} 30u {vdd})
Rsource src VDD 1
.ic v(xdut.xoutput.held)={vdd} v(xdut.xoutput_ov.held)=0

* Mission pins, code 16, lockout alone
.include $ROOT/benches/mission_pins.spice
Rov_en ov_en 0 1k
Vcore VDDC 0 {vcore}
Rforce force 0 1k

.control
set num_threads=1
save v(vdd) v(rst_n) i(vramp)
tran 50n 30u 0 200n

* Check the release before averaging
let rst_end = -1
meas tran rst_end find v(rst_n) at=10u
let vdd_end = 1e6
meas tran vdd_end find v(vdd) at=10u
if rst_end < 0.9*vdd_end
  echo "error: rst_n is not released at $&vdd_end V"
  quit 1
end

* Average the rail current over the last 20 us
let i_avg = 1
meas tran i_avg avg i(vramp) from=10u to=30u
let i_ua = -i_avg * 1e6
print i_ua
.endc
.end
