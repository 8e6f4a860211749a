#!/usr/bin/env python3
# Model trips over every code

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import model  # noqa: E402

CODES = 32
TARGET_V = 2.90

# Slow enough that the decision's 20 ns lags the rail by under 0.01 mV
RAMP_RATE = 0.2e3
LOW_RAIL = 2.45
HIGH_RAIL = 3.30


def progress(message):
    print(f"model_codes: {message}", file=sys.stderr, flush=True)


def strap_pins(code):
    return " ".join("VDD" if on else "0" for on in model.bits(code))


def codes_deck(header, card, vcore):
    """One model per mission code on a shared rail that rises through every rising trip and falls back."""
    span = (HIGH_RAIL - LOW_RAIL) / RAMP_RATE
    top = 20e-6 + span
    fall_start = top + 20e-6
    finish = fall_start + span
    rail = model.pwl([(0, 0), (10e-6, LOW_RAIL), (20e-6, LOW_RAIL), (top, HIGH_RAIL),
                      (fall_start, HIGH_RAIL), (finish, LOW_RAIL)])
    lines = [f"""Ouray-Trip model trips at every mission code
.include {header}
{card}
Vrail VDD 0 {rail}
Vcore VDDC 0 {vcore}
"""]

    # Mission pins: straps on the rail or ground, search pins low, overvoltage channel off
    for code in range(CODES):
        lines.append(f"N{code} VDD 0 VDDC {strap_pins(code)} 0 0 0 0 0 0 0 rst{code} flag{code} "
                     f"0 0 0 0 0 0 ov{code} flag_ov{code} ouray_trip_model")
        lines.append(f"Cload{code} rst{code} 0 1p")

    lines += ["", ".control", "set num_threads=1", "set numdgt=9",
              "save v(vdd) " + " ".join(f"v(flag{code})" for code in range(CODES)),
              f"tran 50n {finish:.9g} 0 100n"]

    # Read the rail where each decision flips
    for code in range(CODES):
        lines.append(f"meas tran rise_{code} find v(vdd) when v(flag{code})={vcore / 2:.6g} rise=1 from=20u")
        lines.append(f"meas tran fall_{code} find v(vdd) when v(flag{code})={vcore / 2:.6g} fall=1 "
                     f"from={fall_start:.9g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_trips(figures):
    """Return the rising and falling trips of codes 0 to 31, failing on any that was not measured."""
    rises = model.need(figures, [f"rise_{code}" for code in range(CODES)], "codes")
    falls = model.need(figures, [f"fall_{code}" for code in range(CODES)], "codes")
    return rises, falls


def summary(rises, falls):
    """Return the step of each code from the one below, the largest and smallest as (code, step), and the code
    whose rising trip lies nearest TARGET_V."""
    if len(rises) != CODES or len(falls) != CODES:
        raise ValueError(f"expected {CODES} rising and falling trips, got {len(rises)} and {len(falls)}")
    for code in range(CODES):
        if not falls[code] < rises[code]:
            raise ValueError(f"code {code} falls at {falls[code]} V, not below its rise at {rises[code]} V")
    steps = [None] + [rises[code] - rises[code - 1] for code in range(1, CODES)]
    for code in range(1, CODES):
        if not steps[code] > 0:
            raise ValueError(f"the rising trip does not rise from code {code - 1} to code {code}")
    largest = max(range(1, CODES), key=lambda code: steps[code])
    smallest = min(range(1, CODES), key=lambda code: steps[code])
    nearest = min(range(CODES), key=lambda code: abs(rises[code] - TARGET_V))
    return steps, (largest, steps[largest]), (smallest, steps[smallest]), nearest


def table(corner, rises, falls):
    steps, largest, smallest, nearest = summary(rises, falls)
    lines = [f"corner {corner}", f"{'code':>4}  {'rising V':>9}  {'falling V':>9}  {'step mV':>7}"]
    for code in range(CODES):
        step = "-" if steps[code] is None else f"{steps[code] * 1e3:.2f}"
        lines.append(f"{code:4d}  {rises[code]:9.5f}  {falls[code]:9.5f}  {step:>7}")
    lines.append(f"largest step {largest[1] * 1e3:.2f} mV at code {largest[0]}, "
                 f"smallest {smallest[1] * 1e3:.2f} mV at code {smallest[0]}")
    lines.append(f"nearest {TARGET_V:.2f} V: code {nearest} at {rises[nearest]:.5f} V")
    return "\n".join(lines) + "\n"


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    vcore = float(os.environ["SIGNOFF_VCORE"])
    environment = model.spice_environment(folder, model.compiled_model(root))

    # Take the parameters from the model bench's block simulations
    progress(f"block simulations at {corner}")
    parameters, _ = model.block_parameters(header, netlist, corner_vdd, folder, environment)
    card = model.model_card(parameters)
    (folder / "model_parameters.spice").write_text(card)
    if not parameters["valid_rise"] < LOW_RAIL:
        raise RuntimeError(f"valid rises at {parameters['valid_rise']:.3f} V, above the {LOW_RAIL} V start")

    # Run every code on one rail
    progress(f"model at codes 0 to 31 on a {RAMP_RATE * 1e-3:.1f} mV/us rise and fall")
    figures = model.run_ngspice(codes_deck(header, card, vcore), "codes", folder, environment)
    rises, falls = read_trips(figures)
    steps, largest, smallest, nearest = summary(rises, falls)
    text = table(corner, rises, falls)
    (folder / "model_codes.txt").write_text(text)
    print(text, file=sys.stderr, flush=True)

    for code in range(CODES):
        print(f"rise_{code}_v = {rises[code]:.5f}")
        print(f"fall_{code}_v = {falls[code]:.5f}")
    print(f"max_step_mv = {largest[1] * 1e3:.3f}")
    print(f"min_step_mv = {smallest[1] * 1e3:.3f}")
    print(f"nearest_code = {nearest}")
    print(f"nearest_rise_v = {rises[nearest]:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
