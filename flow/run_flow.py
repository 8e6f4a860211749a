#!/usr/bin/env python3
# Trim engine stock flow

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "trim_engine.sdc"
SLACK_SCRIPT = FLOW_DIR / "slack.tcl"
CORNERS = ("slow", "fast")

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$")
VIOLATION_ENTRY = re.compile(r"^violation type:")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
SLACK_DONE = "slack report done"


def parse_route_log(text):
    """Return the violation count of the last detailed-route iteration."""
    counts = []
    for line in text.splitlines():
        if ROUTE_DONE.match(line):
            if not counts:
                raise ValueError("detailed routing finished without a violation count")
            return counts[-1]
        match = VIOLATIONS.match(line)
        if match:
            counts.append(int(match[1]))
    raise ValueError("the route log never says that detailed routing finished")


def count_report_violations(text):
    """Return the number of entries in a detailed-route violation report."""
    count = 0
    for line in text.splitlines():
        if VIOLATION_ENTRY.match(line):
            count += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise ValueError(f"unexpected line in the violation report: {line.strip()!r}")
    return count


def parse_slack_report(text, corner):
    """Return (setup, hold) worst slack in ns from one corner's slack log."""
    lines = text.splitlines()
    if f"corner {corner}" not in lines:
        raise ValueError(f"the slack log is not for corner {corner}")
    if SLACK_DONE not in lines:
        raise ValueError(f"the slack log of corner {corner} stops early")
    for line in lines:
        if "[ERROR" in line or "[WARNING" in line:
            raise ValueError(f"corner {corner}: {line.strip()}")
    found = {}
    for line in lines:
        match = WORST_SLACK.match(line)
        if not match:
            continue
        kind, word = match.groups()
        if kind in found:
            raise ValueError(f"corner {corner} reports the worst {kind} slack twice")
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"corner {corner}: unreadable {kind} slack {word!r}") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ValueError(f"corner {corner}: the {kind} slack {word} is not a timed path")
        found[kind] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise ValueError(f"corner {corner} reports no worst {kind} slack")
    return found["max"], found["min"]


def worst(slacks):
    """Return the smallest slack and the corner that gives it."""
    if not slacks:
        raise ValueError("no corner was timed")
    corner = min(slacks, key=lambda name: slacks[name])
    return slacks[corner], corner


def flow_environment():
    environment = dict(os.environ)

    # Keep Yosys's abc from hanging
    # abc stalls where TERM is unset or dumb, or where TMPDIR is long.
    environment["TMPDIR"] = "/tmp"
    if environment.get("TERM", "dumb") == "dumb":
        environment["TERM"] = "xterm"

    # Run the stock flow as a make of its own, one stage at a time
    # A calling make (make test runs the sign-off runs with -j3 and -k)
    # hands its flags and its job server down through MAKEFLAGS; the stock
    # flow's stages, run side by side, then asked for files that an earlier
    # stage writes without a rule ("No rule to make target ... .sdc").
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    return environment


def make(work, arguments, log, environment):
    command = ["make", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", *arguments]
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=work, env=environment, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    return done.returncode


def flow_variable(work, name, environment):
    log = work / f"print_{name}.log"
    if make(work, ["-s", f"print-{name}"], log, environment) != 0:
        raise RuntimeError(f"the flow cannot print {name}; see {log}")
    for line in log.read_text().splitlines():
        if line.startswith(f"{name}: "):
            value = line[len(name) + 2:].strip()
            if value:
                return value
    raise RuntimeError(f"the flow gives no value for {name}; see {log}")


def main():
    environment = flow_environment()
    if not environment.get("FLOW_HOME"):
        print("FLOW_HOME is not set")
        return 1
    work = ROOT / "build" / "flow"

    # Start from an empty work folder
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Run the stock flow
    print(f"== stock flow from {CONFIG.relative_to(ROOT)} in {work.relative_to(ROOT)}", flush=True)
    if make(work, [], work / "make.log", environment) != 0:
        print(f"the stock flow stopped; see {work / 'make.log'}")
        return 1
    results = work / flow_variable(work, "RESULTS_DIR", environment)
    logs = work / flow_variable(work, "LOG_DIR", environment)
    reports = work / flow_variable(work, "REPORTS_DIR", environment)

    # Count detailed-route violations
    print("== detailed-route violations", flush=True)
    in_log = parse_route_log((logs / "5_2_route.log").read_text())
    in_report = count_report_violations((reports / "5_route_drc.rpt").read_text())
    if in_log != in_report:
        print(f"the route log counts {in_log} violations and its report {in_report}")
        return 1

    # Time each corner in its own session
    setup, hold = {}, {}
    for corner in CORNERS:
        print(f"== derated slack at the {corner} corner", flush=True)
        log = work / f"slack_{corner}.log"
        slack_environment = environment | {
            "SLACK_ODB": str(results / "6_final.odb"),
            "SLACK_LIBS": flow_variable(work, f"{corner.upper()}_LIB_FILES", environment),
            "SLACK_SDC": str(SDC),
            "SLACK_SPEF": str(results / "6_final.spef"),
            "SLACK_CORNER": corner,
        }
        with open(log, "w") as stream:
            done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(SLACK_SCRIPT)],
                                  cwd=work, env=slack_environment, stdout=stream, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL)
        if done.returncode != 0:
            print(f"openroad stopped at the {corner} corner; see {log}")
            return 1
        setup[corner], hold[corner] = parse_slack_report(log.read_text(), corner)
        print(f"{corner}: setup {setup[corner]:.4f} ns, hold {hold[corner]:.4f} ns", flush=True)

    # Print the figures
    worst_setup, setup_corner = worst(setup)
    worst_hold, hold_corner = worst(hold)
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"route_violations = {in_log}")
    print(f"setup_slack_ns = {worst_setup:.4f}")
    print(f"hold_slack_ns = {worst_hold:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError) as error:
        print(f"flow check failed: {error}")
        sys.exit(1)
