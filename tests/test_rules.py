# Tests for the layout rule script

import json
import os
import re
import struct
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
CASES = ROOT / "tests" / "cases" / "rules"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_TABLE = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
DBU = 0.001

RULE_NAMES = ["LU.b", "M1.e", "M1.f"] + [f"M{n}.{suffix}" for n in range(2, 6) for suffix in "ef"] + ["TM2.bR"]

# Runs the script's own functions inside the Python that has klayout.
BRIDGE = """
import json, sys
sys.dont_write_bytecode = True
sys.path.insert(0, sys.argv[1])
import klayout.db as db
import rules

def convert(value):
    if isinstance(value, dict) and "boxes" in value:
        return db.Region([db.Box(*[round(number / 0.001) for number in box]) for box in value["boxes"]])
    return value

arguments = [convert(value) for value in json.loads(sys.argv[3])]
result = getattr(rules, sys.argv[2])(*arguments)
print(json.dumps(result.as_dict() if hasattr(result, "as_dict") else result))
"""


def progress(message):
    print(f"test_rules: {message}", flush=True)


def call(python, function, *arguments):
    completed = subprocess.run(
        [python, "-c", BRIDGE, str(SCRIPT.parent), function, json.dumps(arguments)],
        capture_output=True, text=True, timeout=300)
    assert completed.returncode == 0, completed.stderr
    return json.loads(completed.stdout.strip().splitlines()[-1])


def run_script(python, *arguments):
    return subprocess.run([python, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=300)


# Kit layer table

def kit_layers():
    text = LAYER_TABLE.read_text()
    table = {}
    for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", text):
        layer, datatype = source.split("/")
        table[name] = (int(layer), int(datatype))
    assert table, f"no layers read from {LAYER_TABLE}"
    return table


# Minimal GDSII writer

def record(kind, data=b""):
    return struct.pack(">HH", len(data) + 4, kind) + data


def gds_real(value):
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return bytes([exponent]) + int(round(value * 2 ** 56)).to_bytes(7, "big")


def gds_string(text):
    data = text.encode("ascii")
    return data + b"\0" * (len(data) % 2)


def gds_structure(name, layers, table, instances=()):
    stamp = struct.pack(">12h", 2024, 1, 1, 0, 0, 0, 2024, 1, 1, 0, 0, 0)
    data = record(0x0502, stamp) + record(0x0606, gds_string(name))
    for layer_name, boxes in layers.items():
        layer, datatype = table[layer_name]
        for shape in boxes:
            # Four numbers are a box, more are the corners of a polygon
            numbers = [round(value / DBU) for value in shape]
            if len(numbers) == 4:
                x1, y1, x2, y2 = numbers
                points = [(x1, y1), (x2, y1), (x2, y2), (x1, y2)]
            else:
                points = list(zip(numbers[0::2], numbers[1::2]))
            points.append(points[0])
            data += record(0x0800)
            data += record(0x0D02, struct.pack(">h", layer))
            data += record(0x0E02, struct.pack(">h", datatype))
            data += record(0x1003, b"".join(struct.pack(">ii", x, y) for x, y in points))
            data += record(0x1100)
    for instance in instances:
        x, y = (round(value / DBU) for value in instance["at"])
        data += record(0x0A00) + record(0x1206, gds_string(instance["cell"]))
        data += record(0x1003, struct.pack(">ii", x, y)) + record(0x1100)
    return data + record(0x0700)


def write_gds(path, case, table, top="top"):
    data = record(0x0002, struct.pack(">h", 600))
    data += record(0x0102, struct.pack(">12h", 2024, 1, 1, 0, 0, 0, 2024, 1, 1, 0, 0, 0))
    data += record(0x0206, gds_string("rules"))
    data += record(0x0305, gds_real(DBU) + gds_real(DBU * 1e-6))
    for name, layers in case.get("cells", {}).items():
        data += gds_structure(name, layers, table)
    data += gds_structure(top, case.get("layers", {}), table, case.get("instances", ()))
    data += record(0x0400)
    Path(path).write_bytes(data)
    return path


# Case files

def load_cases(name):
    return json.loads((CASES / name).read_text())


ALL_CASES = load_cases("latchup.json") + load_cases("wide_metal.json")


@pytest.mark.parametrize("case", ALL_CASES, ids=[case["name"] for case in ALL_CASES])
def test_case(case, klayout_python, tmp_path):
    gds = write_gds(tmp_path / f"{case['name']}.gds", case, kit_layers())
    results = {result["rule"]: result for result in call(klayout_python, "measure", str(gds), "top")}
    assert sorted(results) == sorted(RULE_NAMES)
    for rule, expected in case["expect"].items():
        found = results[rule]
        progress(f"{case['name']}: {found['text']}")
        assert found["status"] == expected["status"], found["text"]
        assert found["violations"] == expected["violations"], found["text"]
        if expected["worst"] is None:
            assert found["worst"] is None, found["text"]
        else:
            tolerance = 0.003 if rule == "LU.b" else 0.0005
            assert found["worst"] == pytest.approx(expected["worst"], abs=tolerance), found["text"]


# Functions called directly

def test_latchup_function(klayout_python):
    ties = {"boxes": [[-1, 0, 0, 1]]}
    inside = call(klayout_python, "check_latchup", {"boxes": [[19.5, 0, 19.99, 1]]}, ties)
    outside = call(klayout_python, "check_latchup", {"boxes": [[19.5, 0, 20.01, 1]]}, ties)
    progress(inside["text"])
    progress(outside["text"])
    assert inside["status"] == "pass"
    assert outside["status"] == "fail"
    assert outside["worst"] == pytest.approx(20.01, abs=0.003)


def test_wide_space_function(klayout_python):
    metal = {"boxes": [[0, 0, 20, 0.5], [0, 0.719, 5, 0.919]]}
    result = call(klayout_python, "check_wide_space", metal, "M1.e", "Metal1", 0.30, 0.22, 1.0)
    progress(result["text"])
    assert result["status"] == "fail"
    assert result["worst"] == pytest.approx(0.219, abs=0.0005)


# Command line

def test_cli_pass_and_fail(klayout_python, tmp_path):
    cases = {case["name"]: case for case in ALL_CASES}
    table = kit_layers()
    passing = write_gds(tmp_path / "pass.gds", cases["lu_19um_pass"], table)
    failing = write_gds(tmp_path / "fail.gds", cases["m1e_021_fail"], table)

    completed = run_script(klayout_python, passing)
    progress(completed.stdout)
    assert completed.returncode == 0, completed.stderr
    lines = completed.stdout.splitlines()
    assert [line.split()[0] for line in lines[:-1]] == RULE_NAMES
    assert "no shapes" in lines[1]
    assert lines[-1] == "rules: PASS"
    assert "rules: reading" in completed.stderr

    completed = run_script(klayout_python, failing, "--cell", "top")
    progress(completed.stdout)
    assert completed.returncode == 1
    assert re.search(r"^M1\.e Metal1: 1 violation, smallest space 0\.210 um", completed.stdout, re.M)


def test_cli_empty_cell(klayout_python, tmp_path):
    empty = write_gds(tmp_path / "empty.gds", {"layers": {}}, kit_layers())
    completed = run_script(klayout_python, empty)
    progress(completed.stdout)
    assert completed.returncode == 0, completed.stderr
    assert all(line.endswith("no shapes") for line in completed.stdout.splitlines()[:-1])


def test_cli_missing_file(klayout_python, tmp_path):
    completed = run_script(klayout_python, tmp_path / "absent.gds")
    progress(completed.stderr)
    assert completed.returncode == 2
    assert "no such file" in completed.stderr


def test_cli_garbled_file(klayout_python, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes((CASES / "garbled.txt").read_bytes())
    completed = run_script(klayout_python, garbled)
    progress(completed.stderr)
    assert completed.returncode == 2
    assert "cannot read" in completed.stderr


def test_cli_truncated_file(klayout_python, tmp_path):
    whole = write_gds(tmp_path / "whole.gds", load_cases("latchup.json")[0], kit_layers())
    truncated = tmp_path / "truncated.gds"
    data = whole.read_bytes()
    truncated.write_bytes(data[: len(data) // 2])
    completed = run_script(klayout_python, truncated)
    progress(completed.stderr)
    assert completed.returncode == 2


def test_cli_missing_cell(klayout_python, tmp_path):
    gds = write_gds(tmp_path / "cell.gds", load_cases("latchup.json")[0], kit_layers())
    completed = run_script(klayout_python, gds, "--cell", "bandgap_comparator")
    progress(completed.stderr)
    assert completed.returncode == 2
    assert "no cell named bandgap_comparator" in completed.stderr


def test_cli_two_top_cells(klayout_python, tmp_path):
    case = {"cells": {"spare": {"Metal1.drawing": [[0, 0, 1, 1]]}}, "layers": {}}
    gds = write_gds(tmp_path / "two.gds", case, kit_layers())
    completed = run_script(klayout_python, gds)
    progress(completed.stderr)
    assert completed.returncode == 2
    assert "expected one top cell" in completed.stderr

