#!/usr/bin/env python3
# Engine search on the model while the rail drifts

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import engine  # noqa: E402
import model  # noqa: E402

# Rail at the start and at the end of the search, in volts
RAILS = (
    ("held", 2.900, 2.900),
    ("up40", 2.880, 2.920),
    ("down40", 2.920, 2.880),
    ("up10", 2.895, 2.905),
    ("down10", 2.905, 2.895),
)

# The engine sees start at 20 us and takes seven 16 us phases, five bits and two checks
START_S = 20e-6
PHASE_S = 16e-6
PHASES = ("bit 4", "bit 3", "bit 2", "bit 1", "bit 0", "check below", "check above")
SEARCH_S = PHASE_S * len(PHASES)


def progress(message):
    print(f"model_search: {message}", file=sys.stderr, flush=True)


def rail_points(start_v, end_v):
    """Rail through power-up and reset at start_v, then a straight line to end_v over the whole search."""
    if not 2.5 < start_v < 3.3 or not 2.5 < end_v < 3.3:
        raise ValueError(f"a search rail from {start_v} to {end_v} V lies outside 2.5 to 3.3 V")
    return [(0, 0), (10e-6, start_v), (START_S, start_v), (START_S + SEARCH_S, end_v),
            (engine.SEARCH_END_S, end_v)]


def phase_times():
    """Return the reading time of each phase, one microsecond before it ends."""
    return [START_S + PHASE_S * (phase + 1) - 1e-6 for phase in range(len(PHASES))]


def search_deck(header, stdcells, harness, card, vcore, start_v, end_v):
    times = phase_times()
    lines = [f"""Ouray-Trip engine search on the model, rail {start_v:.3f} to {end_v:.3f} V
.include {header}
.include {stdcells}
.include {harness}
{card}
* Raise the integration order, as the engine bench does: ngspice crashed at
* the first step of this co-simulation under maxord=1
.option maxord=2

* Rail through 1 ohm
Vramp src 0 {model.pwl(rail_points(start_v, end_v))}
Rsource src VDD 1

* Tester pins, lockout target, straps at code 0 and test enable high
Vcore VDDC 0 {vcore}
Vreset reset_source 0 PWL(0 0 15u 0 15.002u {vcore})
Rreset reset_source reset_n 1k
Vstart start_source 0 PWL(0 0 20u 0 20.002u {vcore} 21u {vcore} 21.002u 0)
Rstart start_source start 1k
Rtarget target 0 1k
{engine.straps_to_ground()}
Rtest VDD test_en 1k

* Overvoltage channel off, its straps at code 0
Rov_en ov_en 0 1k
{model.straps(0, "ov_trim")}

Ndut {model.PINS} ouray_trip_model
Cload rst_n 0 1p
Cdone done 0 10f
Cfail fail 0 10f

.control
set num_threads=1
set numdgt=9
save v(vdd) v(flag) v(scode0) v(scode1) v(scode2) v(scode3) v(scode4) v(force) v(done) v(fail)
* Hold steps to 20 ns, as the engine bench does, so that Icarus never runs
* past a step that ngspice later rejects
tran 20n {engine.SEARCH_END_S:.9g} 0 20n
"""]

    # Read the code and the decision at the end of each phase
    for phase, at in enumerate(times):
        lines.append(f"meas tran rail_{phase} find v(vdd) at={at:.9g}")
        lines.append(f"meas tran flag_{phase} find v(flag) at={at:.9g}")
        for bit in range(5):
            lines.append(f"meas tran scode{bit}_{phase} find v(scode{bit}) at={at:.9g}")

    # Read the result after the search
    for bit in range(5):
        lines.append(f"meas tran level{bit} find v(scode{bit}) at={engine.READ_AT_S:.9g}")
    for name in ("force", "done", "fail"):
        lines.append(f"meas tran {name}_level find v({name}) at={engine.READ_AT_S:.9g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_code(figures, names, vcore):
    return sum(engine.read_level(figures, name, vcore) << bit for bit, name in enumerate(names))


def read_search(figures, vcore):
    """Return the code found, done, fail and force after the search, and each phase as (rail, code, flag)."""
    code = read_code(figures, [f"level{bit}" for bit in range(5)], vcore)
    done, fail, force = (engine.read_level(figures, f"{name}_level", vcore) for name in ("done", "fail", "force"))
    phases = []
    for phase in range(len(PHASES)):
        (rail,) = model.need(figures, [f"rail_{phase}"], "search")
        trial = read_code(figures, [f"scode{bit}_{phase}" for bit in range(5)], vcore)
        phases.append((rail, trial, engine.read_level(figures, f"flag_{phase}", vcore)))
    return code, done, fail, force, phases


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    vcore = float(os.environ["SIGNOFF_VCORE"])
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2")
    stdcells = kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    compiled = root / "build/engine/trim_engine.vvp"
    for path in (compiled, stdcells):
        if not path.is_file():
            raise RuntimeError(f"{path} is missing; run make engine")
    environment = model.spice_environment(folder, model.compiled_model(root))
    harness = engine.link_harness(root, folder, compiled)

    # Take the parameters from the model bench's block simulations
    progress(f"block simulations at {corner}")
    parameters, _ = model.block_parameters(header, netlist, corner_vdd, folder, environment)
    card = model.model_card(parameters)
    (folder / "model_parameters.spice").write_text(card)

    # Search once on each rail
    results = {}
    trace = []
    for name, start_v, end_v in RAILS:
        progress(f"search {name}, rail {start_v:.3f} to {end_v:.3f} V")
        deck = search_deck(header, stdcells, harness, card, vcore, start_v, end_v)
        figures = model.run_ngspice(deck, f"search_{name}", folder, environment)
        code, done, fail, force, phases = read_search(figures, vcore)
        if not done or force:
            raise RuntimeError(f"search {name} did not finish: done {done}, force {force}")
        results[name] = (code, fail)
        trace.append(f"search {name}, rail {start_v:.3f} to {end_v:.3f} V")
        for label, (rail, trial, flag) in zip(PHASES, phases):
            trace.append(f"  {label:<12} rail {rail:.4f} V  code {trial:2d}  flag {flag}")
        trace.append(f"  found code {code}, fail {fail}")
        progress(f"found code {code}, fail {fail}")

    # Tabulate against the held rail
    held, _ = results["held"]
    lines = trace + [f"{'rail':<8} {'start V':>8} {'end V':>8} {'code':>5} {'fail':>5} {'held 2.90 V':>12}"]
    for name, start_v, end_v in RAILS:
        code, fail = results[name]
        lines.append(f"{name:<8} {start_v:8.3f} {end_v:8.3f} {code:5d} {fail:5d} {held:12d}")
    text = "\n".join(lines) + "\n"
    (folder / "model_search.txt").write_text(text)
    print(text, file=sys.stderr, flush=True)

    for name, _, _ in RAILS:
        code, fail = results[name]
        print(f"code_{name} = {code}")
        print(f"fail_{name} = {fail}")
    return 0



if __name__ == "__main__":
    sys.exit(main())
