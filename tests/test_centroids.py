# Tests for the centroid script

import json
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "centroids.py"
PITCH = 2.0

# Draws resistor strings into a GDS inside the Python that has klayout.
# Piece k of a string is entered at its top when k is even, and each joint
# between two pieces runs on its own metal2 track, so no two joints touch.
BUILDER = """
import json, sys
import klayout.db as db

spec = json.loads(sys.argv[2])
pitch = float(sys.argv[3])
layout = db.Layout()
layout.dbu = 0.001
layers = {name: layout.layer(*source) for name, source in {
    "poly": (5, 0), "res": (128, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
    "m2": (10, 0), "m1text": (8, 25), "m2text": (10, 25)}.items()}

def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

def head(cell, x, edge, sign):
    box(cell, "poly", x, edge, x + 1, edge + sign * 0.43)
    box(cell, "cont", x + 0.3, edge + sign * 0.15, x + 0.7, edge + sign * 0.35)
    box(cell, "m1", x, edge + sign * 0.1, x + 1, edge + sign * 0.4)

for name, string in spec.items():
    cell = layout.create_cell(name)
    pieces = string["pieces"]
    tallest = max(length for _, length in pieces)
    for slot in string.get("dummies", []):
        x = slot * pitch
        box(cell, "res", x, 0, x + 1, tallest)
        head(cell, x, tallest, 1)
        head(cell, x, 0, -1)
        box(cell, "m1", x + 0.1, -0.4, x + 0.9, tallest + 0.4)
    for slot, length in pieces:
        x = slot * pitch
        box(cell, "res", x, 0, x + 1, length)
        head(cell, x, length, 1)
        head(cell, x, 0, -1)
    for k in range(len(pieces) - 1):
        (slot_a, length_a), (slot_b, length_b) = pieces[k], pieces[k + 1]
        top = k % 2 == 1
        y = tallest + 1 + 0.6 * k if top else -1 - 0.6 * k
        for slot, length in ((slot_a, length_a), (slot_b, length_b)):
            x = slot * pitch + 0.5
            edge = length + 0.25 if top else -0.25
            box(cell, "m1", x - 0.15, edge, x + 0.15, y)
            box(cell, "via1", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        xa, xb = sorted((slot_a * pitch + 0.5, slot_b * pitch + 0.5))
        box(cell, "m2", xa - 0.15, y - 0.15, xb + 0.15, y + 0.15)
        if k == string["tap"] and "tap_label" in string:
            cell.shapes(layers["m2text"]).insert(db.DText(string["tap_label"], (xa + xb) / 2, y))
    first_slot, first_length = pieces[0]
    last_slot, last_length = pieces[-1]
    last_edge = -0.25 if (len(pieces) - 1) % 2 == 0 else last_length + 0.25
    top_label = string.get("top_label", "VDD")
    cell.shapes(layers["m1text"]).insert(db.DText(top_label, first_slot * pitch + 0.5, first_length + 0.25))
    cell.shapes(layers["m1text"]).insert(db.DText("VSS", last_slot * pitch + 0.5, last_edge))
layout.write(sys.argv[1])
"""


def progress(message):
    print(f"test_centroids: {message}", flush=True)


def string(upper, lower, stubs=(), dummies=(), tap_label="base", top_label="VDD"):
    """Return a string whose upper side takes the slots in upper, then its stubs, then lower."""
    pieces = [[slot, 10.0] for slot in upper] + [[slot, length] for slot, length in stubs]
    tap = len(pieces) - 1
    pieces += [[slot, 10.0] for slot in lower]
    return {"pieces": pieces, "tap": tap, "dummies": list(dummies), "tap_label": tap_label,
            "top_label": top_label}


def build(python, path, cells):
    completed = subprocess.run([python, "-c", BUILDER, str(path), json.dumps(cells), str(PITCH)],
                               capture_output=True, text=True, timeout=120)
    assert completed.returncode == 0, completed.stderr
    progress(f"wrote {path.name} with {', '.join(cells)}")
    return path


def run(python, *arguments):
    completed = subprocess.run([python, str(SCRIPT), *map(str, arguments)],
                               capture_output=True, text=True, timeout=120)
    progress(f"exit {completed.returncode}: {completed.stdout.strip()} {completed.stderr.strip()[-200:]}")
    return completed


def centre(slot):
    return slot * PITCH + 0.5


# Known answers

def test_shared_centroid(klayout_python, tmp_path):
    cells = {"top": string([1, 2, 5, 6], [3, 4], stubs=[(7, 3.0)], dummies=[0, 8])}
    gds = build(klayout_python, tmp_path / "shared.gds", cells)
    completed = run(klayout_python, gds)
    assert completed.returncode == 0
    assert "4 upper units at (7.500, 5.000) um, 2 lower units at (7.500, 5.000) um" in completed.stdout
    assert "centroid distance 0.000 um (limit 2.000 um) pass" in completed.stdout
    assert "1 other pieces" in completed.stderr


def test_known_distance(klayout_python, tmp_path):
    cells = {"top": string([1, 2, 3], [4, 5])}
    gds = build(klayout_python, tmp_path / "known.gds", cells)
    expected = (centre(4) + centre(5)) / 2 - (centre(1) + centre(2) + centre(3)) / 3
    assert expected == pytest.approx(5.0)
    completed = run(klayout_python, gds)
    assert completed.returncode == 1
    assert f"centroid distance {expected:.3f} um (limit 2.000 um) fail" in completed.stdout
    assert run(klayout_python, gds, "--max-um", 5.5).returncode == 0


def test_lumped_bottom_fails(klayout_python, tmp_path):
    upper = list(range(1, 13))
    lower = list(range(13, 19))
    gds = build(klayout_python, tmp_path / "lumped.gds", {"top": string(upper, lower)})
    completed = run(klayout_python, gds)
    assert completed.returncode == 1
    assert "centroids: FAIL, top is 18.000 um apart (limit 2.000 um)" in completed.stdout


# A string behind a header
# The overvoltage divider's top reaches VDD only through its header, so
# the check reads that string from another labelled net on its upper side.

def test_top_from_another_label(klayout_python, tmp_path):
    cells = {"top": string([1, 2, 5, 6], [3, 4], stubs=[(7, 3.0)], dummies=[0, 8], top_label="casc")}
    gds = build(klayout_python, tmp_path / "header.gds", cells)
    completed = run(klayout_python, gds)
    assert completed.returncode == 2
    assert "no resistor meets a net labelled VDD" in completed.stderr
    completed = run(klayout_python, gds, "--top", "casc")
    assert completed.returncode == 0
    assert "centroid distance 0.000 um (limit 2.000 um) pass" in completed.stdout


# Several cells

@pytest.mark.parametrize("order", [["good", "bad"], ["bad", "good"]])
def test_worst_cell_fails_in_either_order(klayout_python, tmp_path, order):
    cells = {"good": string([1, 2, 5, 6], [3, 4]), "bad": string([1, 2, 3, 4], [5, 6])}
    gds = build(klayout_python, tmp_path / "pair.gds", cells)
    completed = run(klayout_python, gds, "--cell", order[0], "--cell", order[1])
    expected = (centre(5) + centre(6)) / 2 - (centre(1) + centre(2) + centre(3) + centre(4)) / 4
    assert completed.returncode == 1
    assert completed.stdout.splitlines()[-1] == f"centroids: FAIL, bad is {expected:.3f} um apart (limit 2.000 um)"


@pytest.mark.parametrize("order", [["even", "uneven"], ["uneven", "even"]])
def test_worst_passing_cell_is_named_in_either_order(klayout_python, tmp_path, order):
    cells = {"even": string([1, 2, 5, 6], [3, 4]), "uneven": string([1, 3, 4], [2, 5])}
    gds = build(klayout_python, tmp_path / "passing.gds", cells)
    completed = run(klayout_python, gds, "--cell", order[0], "--cell", order[1], "--max-um", 2.0)
    assert completed.returncode == 0
    expected = abs((centre(2) + centre(5)) / 2 - (centre(1) + centre(3) + centre(4)) / 3)
    assert completed.stdout.splitlines()[-1] == f"centroids: PASS, worst uneven at {expected:.3f} um"


# Inputs that cannot be measured

def test_missing_file(klayout_python, tmp_path):
    completed = run(klayout_python, tmp_path / "absent.gds")
    assert completed.returncode == 2
    assert "no such file" in completed.stderr


def test_garbled_file(klayout_python, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a stream")
    completed = run(klayout_python, garbled)
    assert completed.returncode == 2
    assert "cannot read" in completed.stderr


def test_missing_tap_label(klayout_python, tmp_path):
    cells = {"top": string([1, 2, 5, 6], [3, 4], tap_label="tap")}
    gds = build(klayout_python, tmp_path / "unlabelled.gds", cells)
    completed = run(klayout_python, gds)
    assert completed.returncode == 2
    assert "no resistor meets a net labelled base" in completed.stderr


def test_missing_cell(klayout_python, tmp_path):
    gds = build(klayout_python, tmp_path / "one.gds", {"top": string([1, 2], [3])})
    completed = run(klayout_python, gds, "--cell", "divider")
    assert completed.returncode == 2
    assert "no cell named divider" in completed.stderr
