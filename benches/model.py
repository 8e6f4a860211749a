#!/usr/bin/env python3
# Model parameters and model against transistors

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from simulate import parse_figures, run_ngspice  # noqa: F401

CODE = 16
DIVIDER_RAIL = 2.90
OVERVOLTAGE_RAIL = 3.50
RAMP_RATE = 1e3
BELOW_TRIP = 0.040
ABOVE_TRIP = 0.080
OVERDRIVE = 0.1
PINS = ("VDD 0 VDDC trim0 trim1 trim2 trim3 trim4 scode0 scode1 scode2 scode3 scode4 force test_en rst_n flag "
        "ov_en ov_trim0 ov_trim1 ov_trim2 ov_trim3 ov_trim4 ov flag_ov")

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


# Divider alone, every code unreleased, then released, search and rail current
# divider_ov is read with ov_en high, and once more with it low for its
# string's leakage.
def divider_deck(header, netlist, corner_vdd, cell="divider", rail=DIVIDER_RAIL):
    gated = cell == "divider_ov"
    enable = "ov_en " if gated else ""
    lines = [f"""Divider ratios per code, {cell}
.include {header}
.include {netlist}

Vdd VDD 0 {rail}
Vforce force_hv 0 0
Vhyst hyst_n 0 {rail}
Iprobe base 0 0
Icasc casc 0 0
Xdivider VDD 0 trim0 trim1 trim2 trim3 trim4 scode0 scode1 scode2 scode3 scode4 force_hv hyst_n {enable}base casc
+ {cell}
"""]
    if gated:
        lines.append(f"Venable ov_en 0 {rail}")
    lines += [f"Vtrim{bit} trim{bit} 0 0" for bit in range(5)]
    lines += [f"Vscode{bit} scode{bit} 0 0" for bit in range(5)]
    lines += ["", ".control", "set num_threads=1", "set numdgt=9"]

    def code_on(prefix, code, rail):
        return [f"alter v{prefix}{bit} dc = {rail if on else 0}" for bit, on in enumerate(bits(code))]

    for code in range(32):
        lines += code_on("trim", code, rail)
        lines += ["op", f"let ratio_{code} = v(vdd) / v(base)", f"print ratio_{code}"]

    # Casc tap and source resistance at the measured code
    lines += code_on("trim", CODE, rail)
    lines += ["op", "let casc_share = v(casc) / v(vdd)", "let base_open = v(base)", "print casc_share",
              "set base_open = $&base_open",
              "alter iprobe dc = 100n", "op", "let source_ohm = ($base_open - v(base)) / 100n",
              "print source_ohm", "alter iprobe dc = 0",
              "let casc_open = v(casc)", "set casc_open = $&casc_open",
              "alter icasc dc = 100n", "op", "let casc_ohm = ($casc_open - v(casc)) / 100n",
              "print casc_ohm", "alter icasc dc = 0"]

    # Hysteresis segment shorted
    lines += ["alter vhyst dc = 0", "op", "let released = v(vdd) / v(base)", "print released",
              f"alter vhyst dc = {rail}"]

    # Search code on scode with force high
    lines += code_on("trim", 0, rail)
    lines += code_on("scode", CODE, rail)
    lines += [f"alter vforce dc = {rail}", "op", "let search = v(vdd) / v(base)", "print search",
              "alter vforce dc = 0"]
    lines += code_on("scode", 0, rail)

    # At the corner's rail, released where that lies above the trip
    lines += code_on("trim", CODE, corner_vdd)
    lines += [f"alter vdd dc = {corner_vdd}", f"alter vhyst dc = {0 if corner_vdd > rail else corner_vdd}"]
    if gated:
        lines += [f"alter venable dc = {corner_vdd}"]
    lines += ["op", "let divider_ua = -i(vdd) * 1e6", "print divider_ua"]
    if gated:
        lines += ["alter venable dc = 0", "op", "let disabled_ua = -i(vdd) * 1e6", "print disabled_ua"]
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
* Take the last rise on the ramp: near 0.2 V of rail, leakage can hold valid
* above half of a tiny rail, as the detector's own deck found
meas tran t_rise when half=0 rise=last from=0 to={rise:.6g}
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
def balance_deck(header, netlist, source_ohm, casc_share, rail=DIVIDER_RAIL):
    return f"""Core static balance
.include {header}
.include {netlist}

Vdd VDD 0 {rail}
Vcasc casc 0 {rail * casc_share:.6g}
Vbase base_source 0 1.0
Rbase base_source base {source_ohm:.6g}
Xcore VDD 0 base casc cmp bandgap_comparator
Cw_cmp cmp 0 15f

.control
set num_threads=1
set numdgt=9
dc vbase 0.8 1.3 0.25m
let balance_dc = -1
meas dc balance_dc when v(cmp)={rail - FIRST_STAGE_VSG}
if balance_dc < 0
  echo "error: the core never balanced"
  quit 1
end
print balance_dc
.endc
.end
"""


def balance_timeline(balance, ratio, released, casc_share, corner_vdd, idle=False):
    """Return the rail, casc and base source corners of the core deck and its event times.

    The deck ends at the corner's rail, released where that lies above the
    rising trip. With idle, the base and casc sources then fall to zero, as
    an open string leaves them.
    """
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
    settled = corner_vdd / (released if corner_vdd > rail else ratio)
    rail_points = [(0, 0), (10e-6, rail), (rail_step, rail), (rail_step + 1e-6, corner_vdd), (finish, corner_vdd)]
    base_points = [(0, 0), (10e-6, start), (ramp_start, start), (ramp_end, end), (lockout_step, end),
                   (lockout_step + 0.1e-6, low), (release_step, low), (release_step + 0.1e-6, high),
                   (rail_step, high), (rail_step + 1e-6, settled), (finish, settled)]
    casc_points = [(time, value * casc_share) for time, value in rail_points]
    times = {"ramp_start": ramp_start, "ramp_end": ramp_end, "lockout_step": lockout_step,
             "release_step": release_step, "finish": finish, "end": finish}
    if idle:
        times["end"] = finish + 15e-6
        rail_points.append((times["end"], corner_vdd))
        casc_points += [(finish + 0.1e-6, 0), (times["end"], 0)]
        base_points += [(finish + 0.1e-6, 0), (times["end"], 0)]
    return rail_points, casc_points, base_points, times


def pwl(points):
    return "PWL(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


# Core behind the divider's source resistance into the output stage
def core_deck(header, netlist, balance, ratio, released, source_ohm, casc_share, casc_ohm, corner_vdd, idle=False,
              stage="output_stage"):
    rail_points, casc_points, base_points, at = balance_timeline(balance, ratio, released, casc_share, corner_vdd,
                                                                 idle)
    idle_lines = ""
    if idle:
        idle_lines = (f"meas tran idle avg i(vdd) from={at['end'] - 5e-6:.9g} to={at['end']:.9g}\n"
                      "let idle_ua = -idle * 1e6\nprint idle_ua\n")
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
Xoutput VDD 0 cmp valid 0 hyst_n rst_n flag_hv {stage}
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
tran 20n {at['end']:.9g} 0 100n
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
{idle_lines}.endc
.end
"""


def straps(code, pin="trim"):
    """Code on the trim straps, 1 kohm to the rail for a one and to ground for a zero."""
    return "\n".join(f"R{pin}{bit} {pin}{bit} {'VDD' if on else '0'} 1k" for bit, on in enumerate(bits(code)))


def ramp_points(trip):
    start = trip - BELOW_TRIP
    end = trip + ABOVE_TRIP
    ramp_end = 20e-6 + (end - start) / RAMP_RATE
    return [(0, 0), (10e-6, start), (20e-6, start), (ramp_end, end)], ramp_end


# One ramp through a rising trip, for the model and for the transistors
# The model powers up to the ramp's first rail, so that its bistable node
# settles low; the transistors start from the operating point at that rail
# with the output stages' latch nodes `held` set to the state there, which
# spares the power-up's start-up. Both hold the first rail until 20 us and
# then run the same ramp.
def ramp_deck(title, header, device, trip, output="rst_n", transistors=False):
    points, ramp_end = ramp_points(trip)
    enable = "VDD" if output == "ov" else "0"
    start = points[1][1]
    initial = ""
    if transistors:
        points = [(0, start)] + points[2:]
        held = f"{start:.4f}" if output == "ov" else "0"
        initial = f".ic v(xdut.xoutput.held)={held} v(xdut.xoutput_ov.held)=0\n"
    return f"""{title}
.include {header}
{device}

* Rail through 1 ohm, held below the trip, then 1 mV/us
Vramp src 0 {pwl(points)}
Rsource src VDD 1
{initial}
* Mission pins, overvoltage channel enabled only for its own ramp
{straps(CODE)}
{straps(CODE, "ov_trim")}
Rov_en ov_en {enable} 1k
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
Cload_ov ov 0 1p
Cflag_ov flag_ov 0 10f

.control
set num_threads=1
set numdgt=9
save v(vdd) v({output})
* Stop once the output is well past half the rail, because the rest of the ramp reads nothing
stop when v({output}) > {0.75 * trip:.4f}
tran 20n {ramp_end:.9g} 0 100n
let half = v({output}) - 0.5 * v(vdd)
let t_up = -1
meas tran t_up when half=0 rise=1 from=20u
if t_up < 0
  echo "error: {output} never rose on the ramp"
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


def channel_parameters(header, netlist, corner_vdd, folder, environment, cell, rail):
    """Return one channel's figures from its divider, core and its own output stage, each run at rail."""
    name = "lockout" if cell == "divider" else "overvoltage"

    # Divider ratios per code
    progress(f"{cell} ratios of codes 0 to 31 at {rail} V")
    figures = run_ngspice(divider_deck(header, netlist, corner_vdd, cell, rail), cell, folder, environment)
    ratios = dict(zip(range(32), need(figures, [f"ratio_{code}" for code in range(32)], cell)))
    released, search, casc_share, source_ohm, casc_ohm, divider_ua = need(
        figures, ["released", "search", "casc_share", "source_ohm", "casc_ohm", "divider_ua"], cell)
    ratio_code0, steps, worst = divider_ratios(ratios)
    ratio = ratios[CODE]
    progress(f"{name}: code {CODE} ratio {ratio:.5f} unreleased and {released:.5f} released, base source "
             f"{source_ohm / 1e3:.1f} kohm, casc source {casc_ohm / 1e3:.1f} kohm, "
             f"largest miss of the bit steps {worst * 1e6:.0f} ppm")
    if cell == "divider_ov":
        (disabled_ua,) = need(figures, ["disabled_ua"], cell)
        progress(f"{cell} draws {divider_ua:.3f} uA enabled and {disabled_ua * 1e3:.3f} nA disabled")

    # Core balance on the ramp that the macro's base sees, and the output delays
    deck = balance_deck(header, netlist, source_ohm, casc_share, rail)
    (estimate,) = need(run_ngspice(deck, f"{name}_balance", folder, environment), ["balance_dc"], "balance")
    progress(f"{name}: core and output stage, base ramp at {RAMP_RATE / ratio * 1e-3:.3f} mV/us "
             f"around {estimate:.4f} V")
    idle = cell == "divider_ov"
    stage = "output_stage_ov" if cell == "divider_ov" else "output_stage"
    deck = core_deck(header, netlist, estimate, ratio, released, source_ohm, casc_share, casc_ohm, corner_vdd, idle,
                     stage)
    figures = run_ngspice(deck, f"{name}_core", folder, environment)
    base_at_rise, falling_us, rising_us, core_output_ua = need(
        figures, ["base_at_release", "lockout_us", "release_us", "core_output_ua"], "core")
    idle_ua = need(figures, ["idle_ua"], "core")[0] if idle else 0.0

    # Take the model's own rising delay back out of the balance
    vb_star = ramp_balance(base_at_rise, ratio, rising_us * 1e-6)
    progress(f"{name}: VB* {vb_star:.5f} V at {rail} V, output falls in {falling_us:.3f} us and rises in "
             f"{rising_us:.3f} us")
    return {
        "vb_star": vb_star,
        "ratio_code0": ratio_code0,
        **{f"ratio_bit{bit}": step for bit, step in enumerate(steps)},
        "ratio_half": search - ratio,
        "ratio_hyst": ratio - released,
        "rising_delay": rising_us * 1e-6,
        "falling_delay": falling_us * 1e-6,
        "divider_conductance": divider_ua * 1e-6 / corner_vdd,
        "core_output_current": core_output_ua * 1e-6,
        "idle_current": idle_ua * 1e-6,
        "ratio": ratio,
    }


def block_parameters(header, netlist, corner_vdd, folder, environment):
    """Return the model's parameters from the block simulations, and the code's ratio in each channel."""
    # The overvoltage channel's decks share nothing with the lockout
    # channel's and the detector's, so they run beside them: two ngspice
    # runs at once, each on one thread and with files of its own.
    with ThreadPoolExecutor(max_workers=1) as pool:
        overvoltage_job = pool.submit(channel_parameters, header, netlist, corner_vdd, folder, environment,
                                      "divider_ov", OVERVOLTAGE_RAIL)
        lockout = channel_parameters(header, netlist, corner_vdd, folder, environment, "divider", DIVIDER_RAIL)

        # Supply detector
        progress("supply detector on a slow rise and fall")
        figures = run_ngspice(detector_deck(header, netlist, corner_vdd), "detector", folder, environment)
        valid_rise, valid_fall, detector_ua = need(figures, ["valid_rise", "valid_fall", "detector_ua"],
                                                   "detector")
        progress(f"valid rises at {valid_rise:.3f} V and falls at {valid_fall:.3f} V")
        overvoltage = overvoltage_job.result()
    ratio_names = ["vb_star", "ratio_code0"] + [f"ratio_bit{bit}" for bit in range(5)] + ["ratio_half", "ratio_hyst"]
    parameters = {
        **{name: lockout[name] for name in ratio_names},
        "valid_rise": valid_rise,
        "valid_fall": valid_fall,
        "release_delay": lockout["rising_delay"],
        "lockout_delay": lockout["falling_delay"],
        "divider_conductance": lockout["divider_conductance"],
        "bias_current": detector_ua * 1e-6 + lockout["core_output_current"],
        **{f"{name}_ov": overvoltage[name] for name in ratio_names},
        "assert_delay_ov": overvoltage["rising_delay"],
        "release_delay_ov": overvoltage["falling_delay"],
        "divider_conductance_ov": overvoltage["divider_conductance"],
        "bias_current_ov": overvoltage["core_output_current"],
        "idle_current_ov": overvoltage["idle_current"],
    }
    return parameters, (lockout["ratio"], overvoltage["ratio"])


def compare_ramp(header, netlist, root, folder, environment, card, trip, output):
    """Return the rising trip of output read on one ramp through the model and through the transistors."""
    label = "rst_n" if output == "rst_n" else "ov"
    prefix = "" if output == "rst_n" else "ov_"
    progress(f"model on the ramp around {trip:.4f} V, reading {label}")
    device = card + f"Ndut {PINS} ouray_trip_model"
    figures = run_ngspice(ramp_deck(f"Ouray-Trip model on a ramp, {label}", header, device, trip, output),
                          f"{prefix}model_ramp", folder, environment)
    (model_rise,) = need(figures, ["rise_v"], f"{prefix}model_ramp")
    progress(f"transistors on the same ramp, reading {label}")
    device = f".include {netlist}\n.include {root}/spice/ouray_trip.spice\nXdut {PINS}\n+ ouray_trip"
    figures = run_ngspice(ramp_deck(f"Ouray-Trip transistors on a ramp, {label}", header, device, trip, output,
                                    transistors=True),
                          f"{prefix}transistor_ramp", folder, environment)
    (transistor_rise,) = need(figures, ["rise_v"], f"{prefix}transistor_ramp")
    return model_rise, transistor_rise


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    environment = spice_environment(folder, compiled_model(root))
    parameters, (ratio, ratio_ov) = block_parameters(header, netlist, corner_vdd, folder, environment)
    card = model_card(parameters)
    (folder / "model_parameters.spice").write_text(card)
    for name, value in parameters.items():
        progress(f"parameter {name} {value:.7g}")

    # Same ramp through the model and the transistors, the lockout's and the
    # overvoltage channel's side by side as above
    with ThreadPoolExecutor(max_workers=1) as pool:
        overvoltage_job = pool.submit(compare_ramp, header, netlist, root, folder, environment, card,
                                      parameters["vb_star_ov"] * ratio_ov, "ov")
        model_rise, transistor_rise = compare_ramp(header, netlist, root, folder, environment, card,
                                                   parameters["vb_star"] * ratio, "rst_n")
        print(f"model_rise_v = {model_rise:.5f}")
        print(f"transistor_rise_v = {transistor_rise:.5f}")
        print(f"rise_error_mv = {(model_rise - transistor_rise) * 1e3:.2f}", flush=True)
        model_rise, transistor_rise = overvoltage_job.result()
    print(f"ov_model_rise_v = {model_rise:.5f}")
    print(f"ov_transistor_rise_v = {transistor_rise:.5f}")
    print(f"ov_rise_error_mv = {(model_rise - transistor_rise) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
