Bandgap comparator balance point
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerHBT.lib hbt_typ
.include core.spice

* Rail at 3.3 V, cascode tap at 0.74 of it
Vdd VDD 0 3.3
Vcasc casc 0 2.442

* Base from a slow ramp through the divider's source resistance
Vbase base_source 0 PWL(0 0.98 1m 1.08)
Rbase base_source base 330k

Xcore VDD 0 base casc out bandgap_comparator
Cout out 0 20f

.include options.spice
.control
set num_threads=1
save v(base) v(out) v(xcore.e) v(xcore.c1) v(xcore.c2) i(vdd)
tran 200n 1m 0 1u
let t_balance = -1
meas tran t_balance when v(out)=1.65 rise=1
if t_balance < 0
  echo "error: out never rose"
  quit 1
end
meas tran vb_star find v(base) at=$&t_balance
meas tran emitter find v(xcore.e) at=$&t_balance
meas tran collector1 find v(xcore.c1) at=$&t_balance
meas tran collector2 find v(xcore.c2) at=$&t_balance
meas tran supply find i(vdd) at=$&t_balance
let vbe2 = vb_star - emitter
let core_ua = -supply * 1e6
let per_unit_na = core_ua / 2 / 32 * 1000
print vb_star vbe2 core_ua per_unit_na
.endc
.end
