#!/usr/bin/env python3
# Bench times of a sign-off run

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path


# A mismatch sample runs in a folder of its own beside its corner's
SAMPLE = re.compile(r"^(.*)_sample_\d+$")


def run_seconds(folder):
    """Return the time from a run folder's first written file to its last, in seconds.

    Links are left out, because a link to a file built earlier (the engine)
    carries that file's time.
    """
    files = [path for path in folder.iterdir() if path.is_file() and not path.is_symlink()]
    if not files:
        raise ValueError(f"{folder}: empty run folder")
    stamps = [path.stat().st_mtime for path in files]
    return max(stamps) - min(stamps)


def collect(spec_folder):
    """Return {(bench, corner): [seconds of each run]} for one configuration's spec folder."""
    times = defaultdict(list)
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        for corner in sorted(path for path in bench.iterdir() if path.is_dir()):
            sample = SAMPLE.match(corner.name)
            name = sample.group(1) if sample else corner.name
            times[(bench.name, name)].append(run_seconds(corner))
    return times


def table(times):
    """Print minutes per bench and corner as a Markdown table, samples summed and their longest run given."""
    corners = sorted({corner for _, corner in times})
    benches = sorted({bench for bench, _ in times})
    lines = ["| bench | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for bench in benches:
        cells = []
        for corner in corners:
            runs = times.get((bench, corner))
            if not runs:
                cells.append("")
            elif len(runs) == 1:
                cells.append(f"{runs[0] / 60:.1f}")
            else:
                cells.append(f"{sum(runs) / 60:.1f} ({len(runs)} runs, longest {max(runs) / 60:.1f})")
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="minutes per bench and corner of a sign-off run")
    parser.add_argument("spec", nargs="+", help="a configuration's spec folder, such as build/signoff/ouray_trip/spec")
    arguments = parser.parse_args()
    total = 0.0
    for name in arguments.spec:
        folder = Path(name)
        if not folder.is_dir():
            print(f"bench_times: {folder} is missing", file=sys.stderr)
            return 2
        print(f"bench_times: reading {folder}", file=sys.stderr)
        times = collect(folder)
        if not times:
            print(f"bench_times: {folder} holds no run", file=sys.stderr)
            return 2
        print(table(times))
        seconds = sum(sum(runs) for runs in times.values())
        total += seconds
        print(f"\n{folder}: {seconds / 60:.1f} minutes of runs\n")
    print(f"all: {total / 60:.1f} minutes of runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
