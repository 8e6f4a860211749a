#!/usr/bin/env python3
# Output edge count of every bench that announces its waveforms

import os
import re
import sys
from pathlib import Path

import simulate

# An output (rst_n or ov, one to a file) is high above 70 % and low below 30 %
# of the rail, and is judged only while the rail is above 1.5 V, where the
# output stage holds a defined level.
HIGH_SHARE = 0.7
LOW_SHARE = 0.3
MIN_RAIL = 1.5
EXPECT = re.compile(r"^edges:\s+file=(\S+)\s+rises=(\d+)\s+falls=(\d+)\s*$")
FIGURE = re.compile(r"^\s*level_errors\s*=\s*(\S+)\s*$")
# A time reversal of the engine's co-simulation voids the run
REVERSAL = re.compile(simulate.REVERSAL, re.I)


def read_waveform(path):
    """Read wrdata columns of time, rail and output; wrdata repeats the time before each vector."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise ValueError(f"{path}:{number}: expected 4 columns, got {len(fields)}")
        try:
            time, rail, _, out = (float(field) for field in fields)
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable number") from None
        rows.append((time, rail, out))
    if len(rows) < 2:
        raise ValueError(f"{path}: no waveform")
    return rows


def count_edges(rows):
    """Count the rises and falls of the output between its low and high bands while the rail is up."""
    rises = falls = 0
    state = None
    last_time = None
    for time, rail, out in rows:
        if last_time is not None and time < last_time:
            raise ValueError("time runs backwards")
        last_time = time
        if rail < MIN_RAIL:
            # A collapsing rail pulls the output low with it, which is one fall
            if out < LOW_SHARE * MIN_RAIL:
                if state == "high":
                    falls += 1
                state = "low"
            continue
        if out > HIGH_SHARE * rail:
            level = "high"
        elif out < LOW_SHARE * rail:
            level = "low"
        else:
            continue
        if state == "low" and level == "high":
            rises += 1
        elif state == "high" and level == "low":
            falls += 1
        state = level
    return rises, falls


def edge_errors(rises, falls, expected_rises, expected_falls):
    """Count every edge beyond or short of the expected ones."""
    return abs(rises - expected_rises) + abs(falls - expected_falls)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = (folder / "run.log").read_text()
    if REVERSAL.search(log):
        raise RuntimeError("the co-simulation reported a time reversal, which voids the run")
    expectations = [EXPECT.match(line) for line in log.splitlines()]
    expectations = [match.groups() for match in expectations if match]
    levels = [FIGURE.match(line) for line in log.splitlines()]
    levels = [float(match.group(1)) for match in levels if match]
    if not expectations:
        raise RuntimeError("the deck announced no waveform to count")
    if len(levels) != 1:
        raise RuntimeError(f"expected one level_errors figure, found {len(levels)}")

    errors = levels[0]
    for name, expected_rises, expected_falls in expectations:
        rises, falls = count_edges(read_waveform(folder / name))
        extra = edge_errors(rises, falls, int(expected_rises), int(expected_falls))
        print(f"edges: {name}: {rises} rises, {falls} falls, expected {expected_rises} and {expected_falls}",
              file=sys.stderr, flush=True)
        errors += extra
    print(f"errors = {errors:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
