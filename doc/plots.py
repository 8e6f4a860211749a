#!/usr/bin/env python3
# Datasheet plots

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/plots/plots.toml"
WAVES = ROOT / "build/plots"
DOC = ROOT / "doc"
CORNER = "tt"
BENCHES = ("untrimmed", "trimmed", "hysteresis", "power", "step")
WAVEFORMS = {"hysteresis": "hysteresis.txt", "power": "power.txt", "step": "lockout.txt"}
INPUTS = [f"build/netlist/{cell}.spice" for cell in
          ("bandgap_comparator", "divider", "supply_detector", "output_stage", "level_up", "level_down")]
INPUTS += [f"build/layout/{cell}.gds" for cell in
           ("bandgap_comparator", "divider", "supply_detector", "output_stage", "level_up", "level_down")]
INPUTS += ["build/layout/bandgap_comparator.spice", "doc/core_layout.png"]
TRIP = re.compile(r"^code (\d+) at (-?\d+) C: (\S+) V", re.M)
CURRENT = re.compile(r"^current at (-?\d+) C: (\S+) uA", re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)
STAMP = {"Software": "doc/plots.py (make plots)"}
# The release is timed from the rail passing the top of the trimmed-trip limit
RELEASE_RAIL = 2.94

# The edge count of the benches
sys.path.insert(0, str(ROOT / "benches"))
import edges  # noqa: E402


def fail(message):
    print(f"plots: error: {message}", file=sys.stderr)
    sys.exit(1)


def check_inputs(simulate):
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        fail(f"matplotlib is missing for {sys.executable}")
    if simulate:
        for tool in ("signoff", "ngspice"):
            if shutil.which(tool) is None:
                fail(f"{tool} is not on the PATH")
        missing = [path for path in INPUTS if not (ROOT / path).is_file()]
        if missing:
            fail("missing " + ", ".join(missing) + " (run make netlist engine layout)")


def simulate(bench):
    """Run one plot deck at tt through signoff and keep its log and waveform in build/plots."""
    print(f"plots: {bench} at {CORNER}", flush=True)
    log = WAVES / f"{bench}.signoff.log"
    with open(log, "w") as out:
        result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", "0"],
                                cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    folder = ROOT / f"build/signoff/ouray_trip_plots.sim.{bench}/spec/{bench}/{CORNER}"
    run_log = folder / "run.log"
    if result.returncode != 0 or not run_log.is_file():
        fail(f"signoff sim {bench} failed, see {log}")
    text = run_log.read_text()
    if re.search(r"Timestep too small|simulation\(s\) aborted|^error:", text, re.M):
        fail(f"the {bench} deck failed, see {run_log}")
    shutil.copy(run_log, WAVES / f"{bench}.log")
    if bench in WAVEFORMS:
        shutil.copy(folder / WAVEFORMS[bench], WAVES / WAVEFORMS[bench])


def figures(bench):
    path = WAVES / f"{bench}.log"
    if not path.is_file():
        fail(f"missing {path}, run without --no-sim first")
    values = {}
    for name, value in FIGURE.findall(path.read_text()):
        try:
            values[name] = float(value)
        except ValueError:
            continue
    return values


def waveform(bench):
    """Return time in us, the rail and rst_n from a wrdata file of two vectors."""
    import numpy
    path = WAVES / WAVEFORMS[bench]
    if not path.is_file():
        fail(f"missing {path}, run without --no-sim first")
    data = numpy.loadtxt(path)
    return data[:, 0] * 1e6, data[:, 1], data[:, 3]


def figure(width=4.6, height=2.9):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt.subplots(figsize=(width, height), dpi=110)


def save(fig, name):
    path = DOC / name
    fig.tight_layout()
    fig.savefig(path, metadata=STAMP)
    import matplotlib.pyplot as plt
    plt.close(fig)
    size = path.stat().st_size // 1024
    print(f"plots: wrote {path.relative_to(ROOT)} ({size} kB)", flush=True)
    if size > 100:
        fail(f"{path.name} is over 100 kB")


def plot_temperature():
    # Each deck straps one code; the trimmed deck's is the code found at tt
    readings = {}
    codes = {}
    for bench in ("untrimmed", "trimmed"):
        path = WAVES / f"{bench}.log"
        if not path.is_file():
            fail(f"missing {path}, run without --no-sim first")
        text = path.read_text()
        found = TRIP.findall(text)
        codes[bench] = {int(code) for code, _, _ in found}
        if len(codes[bench]) != 1 or len(found) != 3:
            fail(f"the {bench} log does not read one code at three temperatures: {found}")
        for code, temperature, value in found:
            readings.setdefault(int(code), {})[float(temperature)] = float(value)
        currents = {float(t): float(value) for t, value in CURRENT.findall(text)}
        if len(currents) != 3 or len(set(currents.values())) != 3:
            fail(f"the {bench} deck did not run at three distinct temperatures: {currents}")
    trimmed_code = codes["trimmed"].pop()
    if codes["untrimmed"] != {16} or trimmed_code == 16:
        fail(f"expected code 16 untrimmed and another code trimmed, found {codes}")

    fig, axes = figure()
    axes.axhspan(2.86, 2.94, color="tab:green", alpha=0.08, label="2.86 to 2.94 V")
    axes.axhline(2.90, color="grey", linewidth=0.8, linestyle="--")
    for code, label, style in ((16, "untrimmed, code 16", "o-"), (trimmed_code, f"trimmed, code {trimmed_code}", "s-")):
        temperatures = sorted(readings[code])
        axes.plot(temperatures, [readings[code][t] for t in temperatures], style, label=label)
        for t in temperatures:
            print(f"plots: code {code} at {t:g} C: {readings[code][t]:.4f} V")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("rising trip (V)")
    axes.set_ylim(2.85, 2.95)
    axes.legend(loc="upper right", fontsize=7)
    save(fig, "plot_trip_temperature.png")


def plot_hysteresis():
    time, rail, reset = waveform("hysteresis")
    values = figures("hysteresis")
    falling = (time >= 60) & (time < 400)
    rising = time >= 400

    fig, axes = figure(4.0, 2.9)
    axes.plot(rail[falling], reset[falling], label="falling rail")
    axes.plot(rail[rising], reset[rising], label="rising rail")
    for name in ("fall_v", "rise_v"):
        axes.axvline(values[name], color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlim(2.70, 2.96)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("rst_n (V)")
    axes.legend(loc="center left", fontsize=7)
    save(fig, "plot_hysteresis.png")
    print(f"plots: falling {values['fall_v']:.4f} V, rising {values['rise_v']:.4f} V, "
          f"hysteresis {values['hyst_mv']:.1f} mV")


def plot_power(name, start, stop):
    time, rail, reset = waveform("power")
    window = (time >= start) & (time <= stop)
    fig, axes = figure(4.6, 2.6)
    axes.plot(time[window], rail[window], linewidth=2.4, alpha=0.5, label="VDD")
    axes.plot(time[window], reset[window], label="rst_n")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_ylim(-0.1, 3.6)
    axes.legend(loc="lower right", fontsize=7)
    save(fig, name)


def crossing(time, signal, level, start, rising=True):
    """Return the first time after start at which signal crosses level in one direction."""
    import numpy
    above = signal >= level
    steps = numpy.nonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > start))[0]
    if not len(steps):
        fail(f"no {'rise' if rising else 'fall'} through {level:g} after {start:g} us")
    i = steps[0]
    return time[i] + (time[i + 1] - time[i]) * (level - signal[i]) / (signal[i + 1] - signal[i])


def report_power():
    """Print the readings that the power-up and brown-out captions quote."""
    import numpy
    time, rail, reset = waveform("power")
    half = reset - 0.5 * rail
    fall_v = figures("hysteresis")["fall_v"]
    t_rail = crossing(time, rail, 2.90, 0)
    t_out = crossing(time, half, 0, 0)
    print(f"plots: power-up: rail at 2.90 V at {t_rail:.1f} us, rst_n at half the rail at {t_out:.1f} us, "
          f"rail {numpy.interp(t_out, time, rail):.3f} V")
    t_dip = crossing(time, rail, fall_v, 150, rising=False)
    t_low = crossing(time, half, 0, 150, rising=False)
    print(f"plots: dip to 2.6 V: rst_n falls {t_low - t_dip:.2f} us after the rail passes the falling trip "
          f"{fall_v:.4f} V")
    t_deep = crossing(time, rail, 1.05, 235, rising=False)
    t_pulled = crossing(time, reset, 0.3, t_deep, rising=False)
    print(f"plots: dip to 1.0 V: rst_n below 0.3 V {t_pulled - t_deep:.1f} us after the rail reaches 1.05 V")
    for start in (175, 255):
        wait = crossing(time, half, 0, start) - crossing(time, rail, RELEASE_RAIL, start)
        print(f"plots: release after the dip at {start - 15:g} us: {wait:.2f} us after the rail passes "
              f"{RELEASE_RAIL} V")
    rises, falls = edges.count_edges(list(zip(time, rail, reset)))
    print(f"plots: rst_n edges while the rail is above {edges.MIN_RAIL} V: {rises} rises and {falls} falls")


def plot_lockout():
    time, rail, reset = waveform("step")
    values = figures("step")
    window = (time >= 38) & (time <= 44)
    fig, axes = figure(4.6, 2.6)
    axes.plot(time[window] - 40, rail[window], linewidth=2.4, alpha=0.5, label="VDD")
    axes.plot(time[window] - 40, reset[window], label="rst_n (1 pF)")
    axes.axvline(values["delay_us"], color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time from the step (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_ylim(-0.1, 3.6)
    axes.legend(loc="center right", fontsize=7)
    save(fig, "plot_lockout.png")
    print(f"plots: falling trip {values['fall_v']:.4f} V, lockout delay {values['delay_us']:.2f} us")


def main():
    parser = argparse.ArgumentParser(description="Simulate at tt and draw the datasheet plots")
    parser.add_argument("--no-sim", action="store_true", help="draw from the waveforms already in build/plots")
    arguments = parser.parse_args()
    check_inputs(not arguments.no_sim)
    WAVES.mkdir(parents=True, exist_ok=True)

    # Simulate one deck at a time
    if not arguments.no_sim:
        for bench in BENCHES:
            simulate(bench)

    # Draw the plots
    plot_temperature()
    plot_hysteresis()
    plot_power("plot_power_up.png", 0, 160)
    plot_power("plot_brown_out.png", 150, 320)
    report_power()
    plot_lockout()
    print("plots: layout plot is doc/core_layout.png (make layout-png)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
