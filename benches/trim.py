#!/usr/bin/env python3
# Trim search and trimmed trip

import os
import sys
from pathlib import Path

from engine import FAILURE as SEARCH_FAILURE
from engine import link_harness
from simulate import parse_figures, run_ngspice  # noqa: F401

TARGET_V = 2.90
TEMPERATURES = (-40.0, 27.0, 125.0)

# The search is judged as the engine bench judges its searches: a time reversal
# of the co-simulation or a failed measure voids it, as a solver stop does.


def decode_code(levels, vcore):
    """Read five scode levels, LSB first, as a code; a level between 30 % and 70 % of vcore is undecided."""
    if len(levels) != 5:
        raise ValueError(f"expected 5 scode levels, got {len(levels)}")
    code = 0
    for bit, level in enumerate(levels):
        if 0.3 * vcore < level < 0.7 * vcore:
            raise ValueError(f"scode{bit} is undecided at {level:.3f} V")
        if level >= 0.7 * vcore:
            code |= 1 << bit
    return code


def farthest_from(readings, target):
    """Return the reading farthest from the target."""
    if not readings:
        raise ValueError("no readings")
    return max(readings, key=lambda value: abs(value - target))


def spread_mv(readings):
    """Return the largest minus the smallest reading, in mV."""
    if len(readings) < 2:
        raise ValueError("a spread needs two readings or more")
    return (max(readings) - min(readings)) * 1000.0


def straps(code):
    """Return the strap resistors for a code: 1 kohm to the rail for a one, to ground for a zero."""
    lines = []
    for bit in range(5):
        one = (code >> bit) & 1
        lines.append(f"Rtrim{bit}_up VDD trim{bit} {'1k' if one else '1G'}")
        lines.append(f"Rtrim{bit}_down trim{bit} 0 {'1G' if one else '1k'}")
    return "\n".join(lines)


def macro_body(header, netlist, root, harness, stdcells):
    """Return the devices of every deck of this bench, in one order.

    A mismatch draw depends on the order of the kit's instances, so the search
    and every trip run share this text, engine buffers included. Sources and
    plain resistors carry no draw and go in each deck's own stimulus.
    """
    return f""".include {header}
.include {netlist}
.include {stdcells}
.include {root}/spice/ouray_trip.spice
.include {harness}

* Raise the integration order from the project's maxord=1 in every deck of this
* bench: under maxord=1 ngspice 45 writes past a state vector for every XSPICE
* bridge (tests/cases/ngspice_bridge_maxord1.sp), and the engine's bridges are
* in the trip decks too. An option places no instance, so the draw order holds.
.option maxord=2

Xdut VDD 0 VDDC trim0 trim1 trim2 trim3 trim4 scode0 scode1 scode2 scode3 scode4 force test_en rst_n flag
+ ouray_trip
Cload rst_n 0 1p
Cflag flag 0 10f
Cdone done 0 10f
Cfail fail 0 10f
"""


def search_deck(body):
    return f"""Ouray-Trip trim search at 27 C and 2.90 V
{body}
* Rail through 1 ohm, held at 2.90 V
Vramp src 0 PWL(0 0 10u {TARGET_V} 150u {TARGET_V})
Rsource src VDD 1

* Tester pins, straps at code 0 and test enable high
Vcore VDDC 0 {{vcore}}
Vreset reset_source 0 PWL(0 0 15u 0 15.002u {{vcore}})
Rreset reset_source reset_n 1k
Vstart start_source 0 PWL(0 0 20u 0 20.002u {{vcore}} 21u {{vcore}} 21.002u 0)
Rstart start_source start 1k
{straps(0)}
Rtest VDD test_en 1k

.control
set num_threads=1
option temp=27
save v(scode0) v(scode1) v(scode2) v(scode3) v(scode4) v(done) v(fail)
tran 50n 150u 0 100n
meas tran level0 find v(scode0) at=146u
meas tran level1 find v(scode1) at=146u
meas tran level2 find v(scode2) at=146u
meas tran level3 find v(scode3) at=146u
meas tran level4 find v(scode4) at=146u
meas tran done_level find v(done) at=146u
meas tran fail_level find v(fail) at=146u
.endc
.end
"""


def idle_engine_pins():
    """Hold the engine in reset with the core supply absent, as in mission."""
    return """Vcore VDDC 0 0
Rreset reset_n 0 1k
Rstart start 0 1k
Rtest test_en 0 1k"""


def trip_deck(body, code, temperature):
    return f"""Ouray-Trip trimmed rising trip at {temperature:g} C
{body}
* Rail through 1 ohm, slow rise with 20 mVpp 100 kHz ripple
Vramp ramp 0 PWL(0 0 20u 2.75 40u 2.75 340u 3.05)
Vripple src ramp SIN(0 10m 100k)
Rsource src VDD 1

* Code on the straps, engine idle
{straps(code)}
{idle_engine_pins()}

.control
set num_threads=1
option temp={temperature:g}
save v(vdd) v(rst_n)
tran 100n 340u 0 100n
let half = v(rst_n) - 0.5*v(vdd)
let t_up = -1
meas tran t_up when half=0 rise=1 from=40u
if t_up < 0
  echo "error: rst_n never released at {temperature:g} C"
  quit 1
end
meas tran trip find v(vdd) at=$&t_up
.endc
.end
"""


def spice_environment(folder):
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2")
    lines = ["set num_threads=1"] + [f"osdi {path}" for path in sorted((kit / "libs.tech/ngspice/osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
    return environment, kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def run_trips(body, code, temperatures, folder, environment):
    """Run one deck per temperature, one after the other.

    Each temperature is its own ngspice run, because the engine's co-simulation
    lasts one transient. They run in turn, so that the bench holds one core like
    every other bench of the sign-off run.
    """
    return {t: run_ngspice(trip_deck(body, code, t), f"trip_{index}", folder, environment)["trip"]
            for index, t in enumerate(temperatures)}


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner_temperature = float(os.environ["SIGNOFF_TEMP"])
    vcore = float(os.environ["SIGNOFF_VCORE"])
    environment, stdcells = spice_environment(folder)

    # Reach the compiled engine through a link in this run folder, because
    # ngspice lowers the case of sim_args and a path with capitals is lost
    harness = link_harness(root, folder, root / "build/engine/trim_engine.vvp")
    body = macro_body(header, netlist, root, harness, stdcells)

    # Search at 27 C and 2.90 V
    print("trim: engine search at 27 C and 2.90 V", file=sys.stderr, flush=True)
    search = run_ngspice(search_deck(body), "search", folder, environment, SEARCH_FAILURE)
    levels = [search[f"level{bit}"] for bit in range(5)]
    code = decode_code(levels, vcore)
    if search["done_level"] < 0.7 * vcore or search["fail_level"] > 0.3 * vcore:
        raise RuntimeError(f"the search did not finish cleanly: done {search['done_level']:.3f} V, "
                           f"fail {search['fail_level']:.3f} V")
    print(f"trim: code {code} found", file=sys.stderr, flush=True)

    # Trip at the corner and at each end of the range
    temperatures = list(dict.fromkeys([corner_temperature, *TEMPERATURES]))
    print("trim: trip at " + ", ".join(f"{t:g} C" for t in temperatures), file=sys.stderr, flush=True)
    readings = run_trips(body, code, temperatures, folder, environment)
    for temperature, value in readings.items():
        print(f"trim: {value:.4f} V at {temperature:g} C", file=sys.stderr, flush=True)

    print(f"code = {code}")
    print(f"rise_v = {farthest_from(list(readings.values()), TARGET_V):.5f}")
    print(f"drift_mv = {spread_mv([readings[t] for t in TEMPERATURES]):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
