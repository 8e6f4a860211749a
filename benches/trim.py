#!/usr/bin/env python3
# Trim search and trimmed trip

import os
import sys
from pathlib import Path

from engine import FAILURE as SEARCH_FAILURE
from engine import link_harness
from simulate import parse_figures, run_ngspice  # noqa: F401

TEMPERATURES = (-40.0, 27.0, 125.0)


class Channel:
    """One channel's search target, straps, output and ramp."""

    def __init__(self, name, target_v, target_pin, enable, straps_prefix, output, ramp_start, ramp_end):
        self.name = name
        # The lockout's latch node at the ramp's first rail: low below its
        # trips, high (released) at the overvoltage channel's rails
        self.held_lockout = 0 if output == "rst_n" else ramp_start
        self.target_v = target_v
        self.target_pin = target_pin
        self.enable = enable
        self.straps_prefix = straps_prefix
        self.output = output
        self.ramp_start = ramp_start
        self.ramp_end = ramp_end


# The lockout alone keeps the overvoltage half off, as the locked rows do.
# The overvoltage ramp is the lockout's scaled by 3.50/2.90 around its target.
LOCKOUT = Channel("lockout", 2.90, "0", "0", "trim", "rst_n", 2.75, 3.05)
OVERVOLTAGE = Channel("overvoltage", 3.50, "VDDC", "VDD", "ov_trim", "ov", 3.35, 3.65)
CHANNELS = {"lockout": LOCKOUT, "overvoltage": OVERVOLTAGE}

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


def straps(code, prefix="trim"):
    """Return the strap resistors for a code: 1 kohm to the rail for a one, to ground for a zero."""
    lines = []
    for bit in range(5):
        one = (code >> bit) & 1
        lines.append(f"R{prefix}{bit}_up VDD {prefix}{bit} {'1k' if one else '1G'}")
        lines.append(f"R{prefix}{bit}_down {prefix}{bit} 0 {'1G' if one else '1k'}")
    return "\n".join(lines)


def channel_pins(channel, code):
    """Return the channel's enable strap and both channels' trim straps, the other channel at code 16."""
    other = "ov_trim" if channel.straps_prefix == "trim" else "trim"
    return f"""Rov_en {channel.enable} ov_en 1k
{straps(code, channel.straps_prefix)}
{straps(16, other)}"""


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
+ ov_en ov_trim0 ov_trim1 ov_trim2 ov_trim3 ov_trim4 ov flag_ov ouray_trip
Cload rst_n 0 1p
Cflag flag 0 10f
Cload_ov ov 0 1p
Cflag_ov flag_ov 0 10f
Cdone done 0 10f
Cfail fail 0 10f
"""


def search_deck(body, channel):
    return f"""Ouray-Trip {channel.name} trim search at 27 C and {channel.target_v:.2f} V
{body}
* Rail through 1 ohm, held at the target
Vramp src 0 PWL(0 0 10u {channel.target_v} 150u {channel.target_v})
Rsource src VDD 1

* Tester pins, the channel's straps at code 0 and test enable high
Vcore VDDC 0 {{vcore}}
Vreset reset_source 0 PWL(0 0 15u 0 15.002u {{vcore}})
Rreset reset_source reset_n 1k
Vstart start_source 0 PWL(0 0 20u 0 20.002u {{vcore}} 21u {{vcore}} 21.002u 0)
Rstart start_source start 1k
Rtarget target {channel.target_pin} 1k
{channel_pins(channel, 0)}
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
Rtarget target 0 1k
Rtest test_en 0 1k"""


def trip_deck(body, code, temperature, channel):
    return f"""Ouray-Trip trimmed {channel.name} rising trip at {temperature:g} C
{body}
* Rail through 1 ohm, slow rise with 20 mVpp 100 kHz ripple
* From the operating point at the ramp's first rail, with the output stages'
* latch nodes `held` set to the state there (the channel's output low, rst_n
* released above the lockout's trips), in place of a power-up; the ramp starts
* on a whole ripple period, and the run stops once the output is well past
* its half rail.
Vramp ramp 0 PWL(0 {channel.ramp_start} 10u {channel.ramp_start} 310u {channel.ramp_end})
Vripple src ramp SIN(0 10m 100k)
Rsource src VDD 1
.ic v(xdut.xoutput.held)={channel.held_lockout} v(xdut.xoutput_ov.held)=0

* Code on the channel's straps, engine idle
{channel_pins(channel, code)}
{idle_engine_pins()}

.control
set num_threads=1
option temp={temperature:g}
save v(vdd) v({channel.output})
stop when v({channel.output}) > {0.7 * channel.ramp_start:.2f}
tran 100n 310u 0 100n
let half = v({channel.output}) - 0.5*v(vdd)
let start = 1
let t_up = -1
meas tran start find half at=0
meas tran t_up when half=0 rise=1
if start >= 0
  echo "error: {channel.output} was not low at the start of the ramp at {temperature:g} C"
  quit 1
end
if t_up < 0
  echo "error: {channel.output} never rose at {temperature:g} C"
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


def run_trips(body, code, temperatures, folder, environment, channel):
    """Run one deck per temperature, one after the other.

    Each temperature is its own ngspice run, because the engine's co-simulation
    lasts one transient. They run in turn, so that the bench holds one core like
    every other bench of the sign-off run.
    """
    return {t: run_ngspice(trip_deck(body, code, t, channel), f"trip_{index}", folder, environment)["trip"]
            for index, t in enumerate(temperatures)}


def main():
    names = sys.argv[1:] or ["lockout"]
    if len(names) != 1 or names[0] not in CHANNELS:
        raise SystemExit(f"usage: trim.py [{' | '.join(CHANNELS)}]")
    channel = CHANNELS[names[0]]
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

    # Search at 27 C and the target
    print(f"trim: {channel.name} engine search at 27 C and {channel.target_v:.2f} V", file=sys.stderr, flush=True)
    search = run_ngspice(search_deck(body, channel), "search", folder, environment, SEARCH_FAILURE)
    levels = [search[f"level{bit}"] for bit in range(5)]
    code = decode_code(levels, vcore)
    if search["done_level"] < 0.7 * vcore or search["fail_level"] > 0.3 * vcore:
        raise RuntimeError(f"the search did not finish cleanly: done {search['done_level']:.3f} V, "
                           f"fail {search['fail_level']:.3f} V")
    print(f"trim: code {code} found", file=sys.stderr, flush=True)

    # Trip at the corner and at each end of the range
    temperatures = list(dict.fromkeys([corner_temperature, *TEMPERATURES]))
    print("trim: trip at " + ", ".join(f"{t:g} C" for t in temperatures), file=sys.stderr, flush=True)
    readings = run_trips(body, code, temperatures, folder, environment, channel)
    for temperature, value in readings.items():
        print(f"trim: {value:.4f} V at {temperature:g} C", file=sys.stderr, flush=True)

    print(f"code = {code}")
    print(f"rise_v = {farthest_from(list(readings.values()), channel.target_v):.5f}")
    print(f"drift_mv = {spread_mv([readings[t] for t in TEMPERATURES]):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
