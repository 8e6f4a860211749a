#!/usr/bin/env python3
# Trim engine bench on the macro model

import os
import re
import sys
from collections import namedtuple
from pathlib import Path

import simulate

# Also void a search on a rejected co-simulation step or a failed measure
FAILURE = re.compile(r"Timestep too small|simulation\(s\) aborted|^error|" + simulate.REVERSAL + "|failed!", re.M | re.I)


def run_ngspice(text, name, folder, environment):
    return simulate.run_ngspice(text, name, folder, environment, FAILURE)


CODES = 32

# Each search: the rail it is held at, the level of target, the flag that the
# engine must read and the model's offset parameter of that trip
Channel = namedtuple("Channel", "name rail target flag offset")
LOCKOUT = Channel("lockout", 2.90, 0, "flag", "trip_offset")
OVERVOLTAGE = Channel("overvoltage", 3.50, 1, "flag_ov", "trip_offset_ov")
CHANNELS = (LOCKOUT, OVERVOLTAGE)
RAIL_V = LOCKOUT.rail

# A rail within this much of a code's trip may read either way, or late
BALANCE_V = 2e-3

# A shift of the offset parameter must move the trip by as much, within this
SHIFT_V = 0.05
SHIFT_TOLERANCE_V = 0.5e-3

# Parts of fixed offset, in volts
FIXED_OFFSETS = (-0.200, -0.170, -0.061, 0.0, 0.095, 0.170, 0.200)

# Parts near balance, as (code, rail minus that code's trip) in volts
BALANCED_PARTS = ((1, -1.0e-3), (9, -1.5e-3), (16, 0.2e-3), (23, -0.1e-3), (31, 0.5e-3))

SEARCH_END_S = 150e-6
READ_AT_S = 146e-6

PINS = "VDD 0 VDDC trim0 trim1 trim2 trim3 trim4 scode0 scode1 scode2 scode3 scode4 force test_en"
OV_STRAPS = "ov_en ov_trim0 ov_trim1 ov_trim2 ov_trim3 ov_trim4"

# The rail span of each channel's trip sweep
SWEEPS = {"lockout": (2.4, 3.4), "overvoltage": (3.0, 4.0)}


def exact_code(trips, offset, rail=RAIL_V):
    """Return the last code whose trip lies below the rail, or 0 where none does."""
    if len(trips) != CODES:
        raise ValueError(f"expected {CODES} trips, got {len(trips)}")
    found = 0
    for code, trip in enumerate(trips):
        if trip + offset < rail:
            found = code
    return found


def allowed_results(trips, offset, rail=RAIL_V):
    """Return the (code, fail) pairs that a sound search may end with.

    A code whose trip lies within BALANCE_V of the rail may read either way,
    so the search may end on it or on the code below. Codes 0 and 31 always
    fail, and no other code may.
    """
    codes = {exact_code(trips, offset, rail)}
    for code, trip in enumerate(trips):
        if abs(trip + offset - rail) <= BALANCE_V:
            codes |= {code, max(code - 1, 0)}
    return {(code, code in (0, CODES - 1)) for code in codes}


def check_trips(trips, shifted, shift_code):
    """Reject a trip table that does not rise with the code, or an offset parameter that does not act."""
    if len(trips) != CODES:
        raise ValueError(f"expected {CODES} trips, got {len(trips)}")
    for code in range(1, CODES):
        if trips[code] <= trips[code - 1]:
            raise ValueError(f"the trip falls from code {code - 1} to code {code}")
    moved = shifted - trips[shift_code]
    if abs(moved - SHIFT_V) > SHIFT_TOLERANCE_V:
        raise ValueError(f"trip_offset = {SHIFT_V} V moved the trip by {moved:.5f} V")


def parts(trips, rail=RAIL_V):
    """Return every part's offset, the fixed ones first."""
    offsets = list(FIXED_OFFSETS)
    for code, margin in BALANCED_PARTS:
        offsets.append(rail - margin - trips[code])
    return offsets


def instance(name, module, outputs, channel, offset):
    """Place the model with the offset on the channel's own trip and none on the other."""
    rst_n, flag, ov, flag_ov = outputs
    offsets = {LOCKOUT.offset: 0.0, OVERVOLTAGE.offset: 0.0, channel.offset: offset}
    settings = " ".join(f"{key}={value:.6f}" for key, value in offsets.items())
    return f"{name} {PINS} {rst_n} {flag} {OV_STRAPS} {ov} {flag_ov} {module}_model {settings}"


def trips_deck(header, module, vcore, channel):
    """Sweep the rail at every search code, with force high, ov_en high and the straps at code 0."""
    low, high = SWEEPS[channel.name]
    lines = [f"""Ouray-Trip model search trips, {channel.name}
.include {header}

Vrail VDD 0 {channel.rail}
Vcore VDDC 0 {vcore}
Vforce force 0 {vcore}
Rtest VDD test_en 1k
{straps_to_ground()}
{overvoltage_straps()}
"""]
    for bit in range(5):
        lines.append(f"Vscode{bit} scode{bit} 0 0")
    lines.append(instance("Ndut", module, ("rst_n", "flag", "ov", "flag_ov"), channel, 0.0))
    lines.append(instance("Nshifted", module, ("rst_shifted", "flag_shifted", "ov_shifted", "flag_ov_shifted"),
                          channel, SHIFT_V))
    lines.append(f".model {module}_model {module}")
    lines.append("\n.control\nset num_threads=1")
    for code in range(CODES):
        for bit in range(5):
            lines.append(f"alter vscode{bit} dc = {vcore if (code >> bit) & 1 else 0}")
        lines.append(f"dc vrail {low} {high} 0.1m")
        lines.append(f"meas dc trip{code} when v({channel.flag})={vcore / 2} rise=1")
        if code == 16:
            lines.append(f"meas dc shifted when v({channel.flag}_shifted)={vcore / 2} rise=1")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def straps_to_ground():
    return "\n".join(f"Rtrim{bit} trim{bit} 0 1k" for bit in range(5))


def overvoltage_straps():
    """Enable the overvoltage channel, its straps at code 0."""
    lines = ["Rov_en VDD ov_en 1k"] + [f"Rov_trim{bit} ov_trim{bit} 0 1k" for bit in range(5)]
    return "\n".join(lines)


def search_deck(header, stdcells, harness, module, vcore, channel, offset):
    # The other channel's flag sits at one level for the whole search, so an
    # engine that reads it ends on code 0 or 31.
    target = "Rtarget VDDC target 1k" if channel.target else "Rtarget target 0 1k"
    return f"""Ouray-Trip engine search, {channel.name}, trip offset {offset * 1000:.2f} mV
.include {header}
.include {stdcells}
.include {harness}

* Raise the integration order from the project's maxord=1, under which
* ngspice-45 crashed at the first step of this co-simulation
.option maxord=2

* Rail through 1 ohm, held at {channel.rail:.2f} V
Vramp src 0 PWL(0 0 10u {channel.rail} {SEARCH_END_S} {channel.rail})
Rsource src VDD 1

* Tester pins, both channels enabled with their straps at code 0, test enable high
Vcore VDDC 0 {vcore}
Vreset reset_source 0 PWL(0 0 15u 0 15.002u {vcore})
Rreset reset_source reset_n 1k
Vstart start_source 0 PWL(0 0 20u 0 20.002u {vcore} 21u {vcore} 21.002u 0)
Rstart start_source start 1k
{target}
{straps_to_ground()}
{overvoltage_straps()}
Rtest VDD test_en 1k

{instance("Ndut", module, ("rst_n", "flag", "ov", "flag_ov"), channel, offset)}
.model {module}_model {module}
Cload rst_n 0 1p
Cload_ov ov 0 1p
Cdone done 0 10f
Cfail fail 0 10f

.control
set num_threads=1
save v(scode0) v(scode1) v(scode2) v(scode3) v(scode4) v(force) v(done) v(fail)
* Hold steps to 20 ns. Icarus cannot step back, so a longer step that is
* rejected after it ran reports a time reversal, which voids the search.
tran 20n {SEARCH_END_S} 0 20n
meas tran level0 find v(scode0) at={READ_AT_S}
meas tran level1 find v(scode1) at={READ_AT_S}
meas tran level2 find v(scode2) at={READ_AT_S}
meas tran level3 find v(scode3) at={READ_AT_S}
meas tran level4 find v(scode4) at={READ_AT_S}
meas tran force_level find v(force) at={READ_AT_S}
meas tran done_level find v(done) at={READ_AT_S}
meas tran fail_level find v(fail) at={READ_AT_S}
.endc
.end
"""


def read_level(figures, name, vcore):
    """Read a logic output as 0 or 1; a level between 30 % and 70 % of vcore is undecided."""
    if name not in figures:
        raise RuntimeError(f"{name} was not measured")
    level = figures[name]
    if 0.3 * vcore < level < 0.7 * vcore:
        raise ValueError(f"{name} is undecided at {level:.3f} V")
    return int(level >= 0.7 * vcore)


def link_harness(root, folder, engine):
    """Write the engine harness into the run folder, with the compiled engine linked beside it."""
    # Link the engine here, because ngspice lowers the case of sim_args
    (folder / "trim_engine.vvp").unlink(missing_ok=True)
    (folder / "trim_engine.vvp").symlink_to(engine)
    text = (root / "spice/trim_engine.spice").read_text()
    if "$ROOT/build/engine/trim_engine.vvp" not in text:
        raise RuntimeError("the engine harness no longer names $ROOT/build/engine/trim_engine.vvp")
    harness = folder / "trim_engine.spice"
    harness.write_text(text.replace("$ROOT/build/engine/trim_engine.vvp", "./trim_engine.vvp"))
    return harness


def module_name(source):
    match = re.search(r"^\s*module\s+(\w+)", source.read_text(), re.M)
    if not match:
        raise RuntimeError(f"no module in {source}")
    return match[1]


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    vcore = float(os.environ["SIGNOFF_VCORE"])
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2")
    stdcells = kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    source = root / "model/ouray_trip.va"
    osdi = root / "build/model/ouray_trip.osdi"
    engine = root / "build/engine/trim_engine.vvp"
    for path in (source, osdi, engine, stdcells):
        if not path.is_file():
            raise RuntimeError(f"{path} is missing; run make engine build/model/ouray_trip.osdi")
    module = module_name(source)

    # Load the kit's devices and the model
    lines = ["set num_threads=1"] + [f"osdi {path}" for path in sorted((kit / "libs.tech/ngspice/osdi").glob("*.osdi"))]
    lines.append(f"osdi {osdi}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))

    harness = link_harness(root, folder, engine)

    searches = 0
    failures = 0
    for channel in CHANNELS:
        # Measure the model's search trips
        print(f"engine: {channel.name} model trips at every search code", file=sys.stderr, flush=True)
        figures = run_ngspice(trips_deck(header, module, vcore, channel), f"trips_{channel.name}", folder,
                              environment)
        try:
            trips = [figures[f"trip{code}"] for code in range(CODES)]
            shifted = figures["shifted"]
        except KeyError as missing:
            raise RuntimeError(f"{channel.name} trip {missing} was not measured") from None
        check_trips(trips, shifted, 16)
        print(f"engine: {channel.name} trips {trips[0]:.4f} V at code 0 to {trips[-1]:.4f} V at code 31",
              file=sys.stderr, flush=True)

        # Search each part
        offsets = parts(trips, channel.rail)
        print(f"engine: {channel.name} searches at {channel.rail:.2f} V, target {channel.target}, "
              f"reading {channel.flag}", file=sys.stderr, flush=True)
        print(f"{'offset mV':>10} {'code':>5} {'fail':>5}  allowed", file=sys.stderr, flush=True)
        for index, offset in enumerate(offsets):
            allowed = allowed_results(trips, offset, channel.rail)
            figures = run_ngspice(search_deck(header, stdcells, harness, module, vcore, channel, offset),
                                  f"search_{channel.name}{index}", folder, environment)
            searches += 1
            try:
                code = sum(read_level(figures, f"level{bit}", vcore) << bit for bit in range(5))
                done = read_level(figures, "done_level", vcore)
                force = read_level(figures, "force_level", vcore)
                fail = read_level(figures, "fail_level", vcore)
            except ValueError as undecided:
                failures += 1
                print(f"{offset * 1000:10.2f}  MISS: {undecided}", file=sys.stderr, flush=True)
                continue
            good = done and not force and (code, bool(fail)) in allowed
            failures += not good
            choices = " or ".join(f"{c}{' fail' if f else ''}" for c, f in sorted(allowed))
            print(f"{offset * 1000:10.2f} {code:5d} {fail:5d}  {choices}{'' if good else '  MISS'}"
                  f"{'' if done else ', not done'}{', force still high' if force else ''}",
                  file=sys.stderr, flush=True)

    print(f"searches = {searches}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
