#!/usr/bin/env python3
# Model parameters and model against transistors

import os
import sys
from pathlib import Path

from simulate import parse_figures, run_ngspice  # noqa: F401

CODE = 16
DIVIDER_RAIL = 2.90
RAMP_RATE = 1e3
BELOW_TRIP = 0.040
ABOVE_TRIP = 0.080
OVERDRIVE = 0.1
PINS = "VDD 0 VDDC trim0 trim1 trim2 trim3 trim4 scode0 scode1 scode2 scode3 scode4 force test_en rst_n flag"

# The output stage's first stage is a PMOS with its gate on cmp, so the
# decision falls about one Vsg below the rail, not at half of it.
FIRST_STAGE_VSG = 0.75


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def need(figures, names, deck):
    """Return the named figures, failing on the first one that the deck did not print."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise RuntimeError(f"{deck} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def divider_ratios(lockout):
    """Split the lockout ratios (rail over base) of codes 0 to 31 into code 0 and one step per bit.

    Codes 0 and 1, 2, 4, 8 and 16 are met exactly, and the largest miss of any
    other code is returned as a share of its ratio.
    """
    if sorted(lockout) != list(range(32)):
        raise ValueError("the divider needs the ratios of codes 0 to 31")
    if any(not ratio > 1.0 for ratio in lockout.values()):
        raise ValueError("a divider ratio of the rail over the base must exceed 1")
    base = lockout[0]
    steps = [lockout[1 << bit] - base for bit in range(5)]
    worst = 0.0
    for code, ratio in lockout.items():
        fitted = base + sum(step for step, on in zip(steps, bits(code)) if on)
        worst = max(worst, abs(fitted - ratio) / ratio)
    return base, steps, worst


def ramp_balance(base_at_release, ratio, release_delay):
    """Return the base level at which the decision flips on the ramp, ahead of the output's release delay."""
    if not ratio > 1.0:
        raise ValueError("a divider ratio of the rail over the base must exceed 1")
    if release_delay < 0:
        raise ValueError("a release delay cannot be negative")
    return base_at_release - RAMP_RATE / ratio * release_delay


# Divider alone, every code in lockout, then released, search and rail current
def divider_deck(header, netlist, corner_vdd):
    lines = [f"""Divider ratios per code
.include {header}
.include {netlist}

Vdd VDD 0 {DIVIDER_RAIL}
Vforce force_hv 0 0
Vhyst hyst_n 0 {DIVIDER_RAIL}
Iprobe base 0 0
Icasc casc 0 0
Xdivider VDD 0 trim0 trim1 trim2 trim3 trim4 scode0 scode1 scode2 scode3 scode4 force_hv hyst_n base casc
+ divider
"""]
    lines += [f"Vtrim{bit} trim{bit} 0 0" for bit in range(5)]
    lines += [f"Vscode{bit} scode{bit} 0 0" for bit in range(5)]
    lines += ["", ".control", "set num_threads=1", "set numdgt=9"]

    def code_on(prefix, code, rail):
        return [f"alter v{prefix}{bit} dc = {rail if on else 0}" for bit, on in enumerate(bits(code))]

    for code in range(32):
        lines += code_on("trim", code, DIVIDER_RAIL)
        lines += ["op", f"let lockout_{code} = v(vdd) / v(base)", f"print lockout_{code}"]

    # Casc tap and source resistance at the measured code
    lines += code_on("trim", CODE, DIVIDER_RAIL)
    lines += ["op", "let casc_share = v(casc) / v(vdd)", "let base_open = v(base)", "print casc_share",
              "set base_open = $&base_open",
              "alter iprobe dc = 100n", "op", "let source_ohm = ($base_open - v(base)) / 100n",
              "print source_ohm", "alter iprobe dc = 0",
              "let casc_open = v(casc)", "set casc_open = $&casc_open",
              "alter icasc dc = 100n", "op", "let casc_ohm = ($casc_open - v(casc)) / 100n",
              "print casc_ohm", "alter icasc dc = 0"]

    # Hysteresis segment shorted
    lines += ["alter vhyst dc = 0", "op", "let released = v(vdd) / v(base)", "print released",
              f"alter vhyst dc = {DIVIDER_RAIL}"]

    # Search code on scode with force high
    lines += code_on("trim", 0, DIVIDER_RAIL)
    lines += code_on("scode", CODE, DIVIDER_RAIL)
    lines += [f"alter vforce dc = {DIVIDER_RAIL}", "op", "let search = v(vdd) / v(base)", "print search",
              "alter vforce dc = 0"]
    lines += code_on("scode", 0, DIVIDER_RAIL)

    # Released at the corner's rail
    lines += code_on("trim", CODE, corner_vdd)
    lines += [f"alter vdd dc = {corner_vdd}", "alter vhyst dc = 0", "op",
              "let divider_ua = -i(vdd) * 1e6", "print divider_ua"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Supply detector into the output stage, slow rise and fall
def detector_deck(header, netlist, corner_vdd):
    rise = corner_vdd / 30e3
    rail = pwl([(0, 0), (rise, corner_vdd), (rise + 20e-6, corner_vdd), (2 * rise + 20e-6, 0)])
    return f"""Supply detector release and return
.include {header}
.include {netlist}

* Output stage on its own supply, so that only the detector's current is read
Vdd rail 0 {rail}
Rsource rail VDD 1
Vload load 0 {rail}
Xdetector VDD 0 valid supply_detector
Xoutput load 0 low valid 0 hyst_n rst_n flag_hv output_stage
Rlow low 0 100k
Cw_valid valid 0 10f
Cw_hyst hyst_n 0 20f
Cw_flag flag_hv 0 10f
Cload rst_n 0 1p

.control
set num_threads=1
set numdgt=9
save v(vdd) v(valid) i(vdd)
tran 20n {2 * rise + 20e-6:.6g} 0 100n
let half = v(valid) - 0.5 * v(vdd)
let t_rise = -1
let t_fall = -1
meas tran t_rise when half=0 rise=1
meas tran t_fall when half=0 fall=1 from={rise + 20e-6:.6g}
if t_rise < 0
  echo "error: valid never rose"
  quit 1
end
if t_fall < 0
  echo "error: valid never fell"
  quit 1
end
meas tran valid_rise find v(vdd) at=$&t_rise
meas tran valid_fall find v(vdd) at=$&t_fall
meas tran supply avg i(vdd) from={rise + 10e-6:.6g} to={rise + 20e-6:.6g}
let detector_ua = -supply * 1e6
print valid_rise valid_fall detector_ua
.endc
.end
"""


# Core alone, static balance to centre the ramp
def balance_deck(header, netlist, source_ohm, casc_share):
    return f"""Core static balance
.include {header}
.include {netlist}

Vdd VDD 0 {DIVIDER_RAIL}
Vcasc casc 0 {DIVIDER_RAIL * casc_share:.6g}
Vbase base_source 0 1.0
Rbase base_source base {source_ohm:.6g}
Xcore VDD 0 base casc cmp bandgap_comparator
Cw_cmp cmp 0 15f

.control
set num_threads=1
set numdgt=9
dc vbase 0.8 1.3 0.25m
let balance_dc = -1
meas dc balance_dc when v(cmp)={DIVIDER_RAIL - FIRST_STAGE_VSG}
if balance_dc < 0
  echo "error: the core never balanced"
  quit 1
end
print balance_dc
.endc
.end
"""


def balance_timeline(balance, ratio, released, casc_share, corner_vdd):
    """Return the rail, casc and base source corners of the core deck and its event times."""
    rail = balance * ratio
    start = balance - BELOW_TRIP / ratio
    end = balance + ABOVE_TRIP / ratio
    base_rate = RAMP_RATE / ratio
    ramp_start = 20e-6
    ramp_end = ramp_start + (end - start) / base_rate
    lockout_step = ramp_end + 10e-6
    release_step = lockout_step + 10e-6
    rail_step = release_step + 10e-6
    finish = rail_step + 15e-6
    low = balance - OVERDRIVE / released
    high = balance + OVERDRIVE / ratio
    rail_points = [(0, 0), (10e-6, rail), (rail_step, rail), (rail_step + 1e-6, corner_vdd), (finish, corner_vdd)]
    base_points = [(0, 0), (10e-6, start), (ramp_start, start), (ramp_end, end), (lockout_step, end),
                   (lockout_step + 0.1e-6, low), (release_step, low), (release_step + 0.1e-6, high),
                   (rail_step, high), (rail_step + 1e-6, corner_vdd / released), (finish, corner_vdd / released)]
    casc_points = [(time, value * casc_share) for time, value in rail_points]
    times = {"ramp_start": ramp_start, "ramp_end": ramp_end, "lockout_step": lockout_step,
             "release_step": release_step, "finish": finish}
    return rail_points, casc_points, base_points, times


def pwl(points):
    return "PWL(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


# Core behind the divider's source resistance into the output stage
def core_deck(header, netlist, balance, ratio, released, source_ohm, casc_share, casc_ohm, corner_vdd):
    rail_points, casc_points, base_points, at = balance_timeline(balance, ratio, released, casc_share, corner_vdd)
    return f"""Core balance on a ramp and output delay
.include {header}
.include {netlist}

* Rail through 1 ohm, taps through the divider's source resistances
Vdd rail 0 {pwl(rail_points)}
Rsource rail VDD 1
Vcasc casc_source 0 {pwl(casc_points)}
Rcasc casc_source casc {casc_ohm:.6g}
Vbase base_source 0 {pwl(base_points)}
Rbase base_source base {source_ohm:.6g}

* valid rises after the rail, as the detector's does
Bvalid valid_source 0 V = v(vdd) * min(max((time - 11u) / 100n, 0), 1)
Rvalid valid_source valid 10k
Xcore VDD 0 base casc cmp bandgap_comparator
Xoutput VDD 0 cmp valid 0 hyst_n rst_n flag_hv output_stage
Cw_base base 0 40f
Cw_casc casc 0 30f
Cw_cmp cmp 0 15f
Cw_hyst hyst_n 0 20f
Cw_flag flag_hv 0 10f
Cload rst_n 0 1p
Cw_rst rst_n 0 50f

.control
set num_threads=1
set numdgt=9
save v(vdd) v(base_source) v(rst_n) i(vdd)
tran 20n {at['finish']:.9g} 0 100n
let half = v(rst_n) - 0.5 * v(vdd)
let t_release = -1
let t_lockout = -1
let t_step_release = -1
meas tran t_release when half=0 rise=1 from={at['ramp_start']:.9g}
meas tran t_lockout when half=0 fall=1 from={at['lockout_step']:.9g}
meas tran t_step_release when half=0 rise=1 from={at['release_step']:.9g}
if t_release < 0
  echo "error: rst_n never released on the base ramp"
  quit 1
end
if t_lockout < {at['lockout_step']:.9g}
  echo "error: rst_n never asserted after the step down"
  quit 1
end
if t_step_release < {at['release_step']:.9g}
  echo "error: rst_n never released after the step up"
  quit 1
end
if t_release > {at['ramp_end']:.9g}
  echo "error: rst_n released only after the ramp"
  quit 1
end
meas tran base_at_release find v(base_source) at=$&t_release
let lockout_us = (t_lockout - {at['lockout_step']:.9g}) * 1e6
let release_us = (t_step_release - {at['release_step']:.9g}) * 1e6
meas tran supply avg i(vdd) from={at['finish'] - 5e-6:.9g} to={at['finish']:.9g}
let core_output_ua = -supply * 1e6
print base_at_release lockout_us release_us core_output_ua
.endc
.end
"""


def straps(code):
    """Code on the trim straps, 1 kohm to the rail for a one and to ground for a zero."""
    return "\n".join(f"Rtrim{bit} trim{bit} {'VDD' if on else '0'} 1k" for bit, on in enumerate(bits(code)))


def ramp_points(trip):
    start = trip - BELOW_TRIP
    end = trip + ABOVE_TRIP
    ramp_end = 20e-6 + (end - start) / RAMP_RATE
    return [(0, 0), (10e-6, start), (20e-6, start), (ramp_end, end)], ramp_end


# One ramp through the rising trip, for the model and for the transistors
def ramp_deck(title, header, device, trip):
    points, ramp_end = ramp_points(trip)
    return f"""{title}
.include {header}
{device}

* Rail through 1 ohm, powered up below the trip, then 1 mV/us
Vramp src 0 {pwl(points)}
Rsource src VDD 1

* Mission pins
{straps(CODE)}
Rscode0 scode0 0 1k
Rscode1 scode1 0 1k
Rscode2 scode2 0 1k
Rscode3 scode3 0 1k
Rscode4 scode4 0 1k
Rtest test_en 0 1k
Rforce force 0 1k
Vcore VDDC 0 {{vcore}}
Cload rst_n 0 1p
Cflag flag 0 10f

.control
set num_threads=1
set numdgt=9
save v(vdd) v(rst_n)
tran 20n {ramp_end:.9g} 0 100n
let half = v(rst_n) - 0.5 * v(vdd)
let t_up = -1
meas tran t_up when half=0 rise=1 from=20u
if t_up < 0
  echo "error: rst_n never released on the ramp"
  quit 1
end
meas tran rise_v find v(vdd) at=$&t_up
print rise_v
.endc
.end
"""


def model_card(parameters):
    values = " ".join(f"{name}={value:.7g}" for name, value in parameters.items())
    return f".model ouray_trip_model ouray_trip {values}\n"


def spice_environment(folder, model):
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2")
    osdi = sorted((kit / "libs.tech/ngspice/osdi").glob("*.osdi")) + [model]
    lines = ["set num_threads=1"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))


def compiled_model(root):
    source = root / "model/ouray_trip.va"
    model = root / "build/model/ouray_trip.osdi"
    if not model.exists():
        raise RuntimeError(f"{model} is missing, run make model")
    if model.stat().st_mtime < source.stat().st_mtime:
        raise RuntimeError(f"{model} is older than {source}, run make model")
    return model


def block_parameters(header, netlist, corner_vdd, folder, environment):
    """Return the model's parameters from the block simulations, and the lockout ratio of the measured code."""
    # Divider ratios per code
    progress(f"divider ratios of codes 0 to 31 at {DIVIDER_RAIL} V")
    figures = run_ngspice(divider_deck(header, netlist, corner_vdd), "divider", folder, environment)
    lockout = dict(zip(range(32), need(figures, [f"lockout_{code}" for code in range(32)], "divider")))
    released, search, casc_share, source_ohm, casc_ohm, divider_ua = need(
        figures, ["released", "search", "casc_share", "source_ohm", "casc_ohm", "divider_ua"], "divider")
    ratio_code0, steps, worst = divider_ratios(lockout)
    ratio = lockout[CODE]
    progress(f"code {CODE} ratio {ratio:.5f} in lockout and {released:.5f} released, base source "
             f"{source_ohm / 1e3:.1f} kohm, casc source {casc_ohm / 1e3:.1f} kohm, "
             f"largest miss of the bit steps {worst * 1e6:.0f} ppm")

    # Supply detector
    progress("supply detector on a slow rise and fall")
    figures = run_ngspice(detector_deck(header, netlist, corner_vdd), "detector", folder, environment)
    valid_rise, valid_fall, detector_ua = need(figures, ["valid_rise", "valid_fall", "detector_ua"], "detector")
    progress(f"valid rises at {valid_rise:.3f} V and falls at {valid_fall:.3f} V")

    # Core balance on the ramp that the macro's base sees, and the output delays
    figures = run_ngspice(balance_deck(header, netlist, source_ohm, casc_share), "balance", folder, environment)
    (estimate,) = need(figures, ["balance_dc"], "balance")
    progress(f"core and output stage, base ramp at {RAMP_RATE / ratio * 1e-3:.3f} mV/us around {estimate:.4f} V")
    deck = core_deck(header, netlist, estimate, ratio, released, source_ohm, casc_share, casc_ohm, corner_vdd)
    figures = run_ngspice(deck, "core", folder, environment)
    base_at_release, lockout_us, release_us, core_output_ua = need(
        figures, ["base_at_release", "lockout_us", "release_us", "core_output_ua"], "core")

    # Take the model's own release delay back out of the balance
    vb_star = ramp_balance(base_at_release, ratio, release_us * 1e-6)
    progress(f"VB* {vb_star:.5f} V, lockout delay {lockout_us:.3f} us, release delay {release_us:.3f} us")

    parameters = {
        "vb_star": vb_star,
        "ratio_code0": ratio_code0,
        **{f"ratio_bit{bit}": step for bit, step in enumerate(steps)},
        "ratio_half": search - ratio,
        "ratio_hyst": ratio - released,
        "valid_rise": valid_rise,
        "valid_fall": valid_fall,
        "release_delay": release_us * 1e-6,
        "lockout_delay": lockout_us * 1e-6,
        "divider_conductance": divider_ua * 1e-6 / corner_vdd,
        "bias_current": (detector_ua + core_output_ua) * 1e-6,
    }
    return parameters, ratio


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    environment = spice_environment(folder, compiled_model(root))
    parameters, ratio = block_parameters(header, netlist, corner_vdd, folder, environment)
    vb_star = parameters["vb_star"]
    card = model_card(parameters)
    (folder / "model_parameters.spice").write_text(card)
    for name, value in parameters.items():
        progress(f"parameter {name} {value:.7g}")

    # Same ramp through the model and the transistors
    trip = vb_star * ratio
    progress(f"model on the ramp around {trip:.4f} V")
    device = card + f"Ndut {PINS} ouray_trip_model"
    figures = run_ngspice(ramp_deck("Ouray-Trip model on a ramp", header, device, trip), "model_ramp",
                          folder, environment)
    (model_rise,) = need(figures, ["rise_v"], "model_ramp")
    progress("transistors on the same ramp")
    device = f".include {netlist}\n.include {root}/spice/ouray_trip.spice\nXdut {PINS}\n+ ouray_trip"
    figures = run_ngspice(ramp_deck("Ouray-Trip transistors on a ramp", header, device, trip), "transistor_ramp",
                          folder, environment)
    (transistor_rise,) = need(figures, ["rise_v"], "transistor_ramp")

    print(f"model_rise_v = {model_rise:.5f}")
    print(f"transistor_rise_v = {transistor_rise:.5f}")
    print(f"rise_error_mv = {(model_rise - transistor_rise) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
