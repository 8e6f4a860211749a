#!/usr/bin/env python3
# Centroids of the divider's resistor units

import argparse
import os
import sys
import traceback
from collections import Counter

try:
    import klayout.db as db
except ImportError:
    db = None

# Layers from the kit (libs.tech/klayout/tech/sg13g2.lyp)
GAT_POLY = (5, 0)
RES_MARK = (128, 0)
CONDUCTORS = [
    ("Cont", (6, 0)), ("Metal1", (8, 0)), ("Via1", (19, 0)), ("Metal2", (10, 0)),
    ("Via2", (29, 0)), ("Metal3", (30, 0)), ("Via3", (49, 0)), ("Metal4", (50, 0)),
    ("Via4", (66, 0)), ("Metal5", (67, 0)), ("TopVia1", (125, 0)), ("TopMetal1", (126, 0)),
]
TEXT_DATATYPE = 25

# The bound is one unit pitch. A sheet-resistance gradient G moves the
# divider ratio by G times the centroid distance, so at a steep 1 %/mm and
# the divider's 2 um pitch the trip moves by under 0.1 mV, far inside its
# 12 mV step. Any interleave that is meant to share a centroid stays well
# inside one pitch, while RBOT lumped at one end lies hundreds of pitches off.
DEFAULT_PITCHES = 1.0


class CentroidError(Exception):
    pass


def progress(message):
    print(f"centroids: {message}", file=sys.stderr, flush=True)


def load(path):
    if db is None:
        raise CentroidError("the klayout Python module is not installed for " + sys.executable)
    if not os.path.isfile(path):
        raise CentroidError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CentroidError(f"{path}: cannot read ({error})".replace("\n", " "))
    return layout


def pick_cells(layout, path, names):
    if names:
        cells = []
        for name in names:
            cell = layout.cell(name)
            if cell is None:
                raise CentroidError(f"{path}: no cell named {name}")
            cells.append(cell)
        return cells
    tops = layout.top_cells()
    if len(tops) != 1:
        found = ", ".join(top.name for top in tops) or "none"
        raise CentroidError(f"{path}: expected one top cell, found {found}; give --cell")
    return tops


# Connectivity

def connect(layout, cell):
    """Return the netlist extractor and the head layer of the resistor bodies."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def make(name, source):
        index = layout.find_layer(*source)
        if index is None:
            index = layout.layer(*source)
        return l2n.make_layer(index, name)

    # Cut the bodies out of the poly, so that only the heads conduct
    heads = make("GatPoly", GAT_POLY) - make("RES", RES_MARK)
    l2n.register(heads, "heads")
    layers = [(name, make(name, source)) for name, source in CONDUCTORS]
    l2n.connect(heads)
    for _, region in layers:
        l2n.connect(region)
    l2n.connect(heads, layers[0][1])
    for (_, lower), (_, upper) in zip(layers, layers[1:]):
        l2n.connect(lower, upper)
    for name, (layer, _) in CONDUCTORS:
        if not name.startswith(("Metal", "TopMetal")):
            continue
        index = layout.find_layer(layer, TEXT_DATATYPE)
        if index is not None:
            l2n.connect(dict(layers)[name], l2n.make_text_layer(index, name + ".text"))
    l2n.extract_netlist()
    return l2n, heads


def bodies(layout, cell, l2n, heads):
    """Return each resistor body as (net, net, centre x, centre y, length, width) in um."""
    dbu = layout.dbu
    index = layout.find_layer(*RES_MARK)
    if index is None:
        return []
    found = []
    for polygon in db.Region(cell.begin_shapes_rec(index)).merged().each():
        box = polygon.bbox()
        x, y = box.center().x * dbu, box.center().y * dbu
        left, bottom, right, top = box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu

        # Find the heads along either axis, since a short stub can be wider than long
        step = 0.05
        vertical = [(x, top + step), (x, bottom - step)]
        horizontal = [(right + step, y), (left - step, y)]
        for ends, length, width in ((vertical, top - bottom, right - left),
                                    (horizontal, right - left, top - bottom)):
            nets = [l2n.probe_net(heads, db.DPoint(*end)) for end in ends]
            if all(nets):
                break
        else:
            raise CentroidError(f"resistor body at ({x:.3f}, {y:.3f}) um has no head at one end")
        nets = [net.expanded_name() for net in nets]
        found.append((nets[0], nets[1], x, y, round(length, 3), round(width, 3)))
    return found


# Measurement

def split_string(pieces, top, tap, bottom):
    """Return the pieces between top and tap, and between tap and bottom.

    Shorted pieces (dummies) are dropped. Cutting the string at the tap must
    leave the top and the bottom apart.
    """
    links = [piece for piece in pieces if piece[0] != piece[1]]
    names = {net for piece in links for net in piece[:2]}
    for label in (top, tap, bottom):
        if label not in names:
            raise CentroidError(f"no resistor meets a net labelled {label}")

    # Grow each side from its end without crossing the tap
    def side(start):
        reached = {start}
        changed = True
        while changed:
            changed = False
            for a, b, *_ in links:
                for here, there in ((a, b), (b, a)):
                    if here in reached and there not in reached and there != tap:
                        reached.add(there)
                        changed = True
        return reached

    upper_nets = side(top)
    lower_nets = side(bottom)
    if upper_nets & lower_nets:
        raise CentroidError(f"{top} and {bottom} stay joined when the string is cut at {tap}")
    upper = [piece for piece in links if piece[0] in upper_nets or piece[1] in upper_nets]
    lower = [piece for piece in links if piece[0] in lower_nets or piece[1] in lower_nets]
    return upper, lower


def centroid(pieces):
    count = len(pieces)
    return (sum(piece[2] for piece in pieces) / count, sum(piece[3] for piece in pieces) / count)


def pitch(units):
    xs = sorted({round(unit[2], 3) for unit in units})
    steps = [b - a for a, b in zip(xs, xs[1:]) if b - a > 1e-6]
    if not steps:
        raise CentroidError("cannot find a unit pitch from fewer than two unit positions")
    return min(steps)


def measure(layout, cell, top, tap, bottom, unit_length=None, max_um=None):
    progress(f"{cell.name}: tracing the resistor string")
    l2n, heads = connect(layout, cell)
    pieces = bodies(layout, cell, l2n, heads)
    if not pieces:
        raise CentroidError(f"{cell.name}: no rppd bodies (layer {RES_MARK[0]}/{RES_MARK[1]})")
    upper, lower = split_string(pieces, top, tap, bottom)

    # Take the unit as the commonest body of the string
    if unit_length is None:
        unit_length, _ = Counter(piece[4] for piece in upper + lower).most_common(1)[0]
    upper_units = [piece for piece in upper if abs(piece[4] - unit_length) < 0.0005]
    lower_units = [piece for piece in lower if abs(piece[4] - unit_length) < 0.0005]
    if not upper_units or not lower_units:
        raise CentroidError(f"{cell.name}: no {unit_length} um units on one side of {tap}")
    progress(f"{cell.name}: {len(upper_units)} upper and {len(lower_units)} lower units of "
             f"{unit_length} um, {len(upper) + len(lower) - len(upper_units) - len(lower_units)} other pieces")

    upper_x, upper_y = centroid(upper_units)
    lower_x, lower_y = centroid(lower_units)
    distance = ((upper_x - lower_x) ** 2 + (upper_y - lower_y) ** 2) ** 0.5
    limit = max_um if max_um is not None else DEFAULT_PITCHES * pitch(upper_units + lower_units)
    return {
        "cell": cell.name,
        "upper_units": len(upper_units),
        "lower_units": len(lower_units),
        "unit_length": unit_length,
        "upper": (upper_x, upper_y),
        "lower": (lower_x, lower_y),
        "distance": distance,
        "limit": limit,
        "status": "pass" if distance <= limit + 1e-9 else "fail",
    }


def report(result):
    return (f"{result['cell']}: {result['upper_units']} upper units at "
            f"({result['upper'][0]:.3f}, {result['upper'][1]:.3f}) um, {result['lower_units']} lower units at "
            f"({result['lower'][0]:.3f}, {result['lower'][1]:.3f}) um, centroid distance "
            f"{result['distance']:.3f} um (limit {result['limit']:.3f} um) {result['status']}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure the distance between the unit centroids of a resistor string's two sides.",
        epilog="Exit status is 0 when every cell is within the limit, 1 when one is not and 2 when "
               "the check cannot run.")
    parser.add_argument("gds")
    parser.add_argument("--cell", action="append", help="cell to measure, repeatable (default: the top cell)")
    parser.add_argument("--top", default="VDD", help="label of the string's upper end")
    parser.add_argument("--tap", default="base", help="label of the tap between the two sides")
    parser.add_argument("--bottom", default="VSS", help="label of the string's lower end")
    parser.add_argument("--unit-length", type=float, help="unit body length in um (default: the commonest)")
    parser.add_argument("--max-um", type=float, help="limit in um (default: one unit pitch)")
    arguments = parser.parse_args(argv)

    try:
        progress(f"reading {arguments.gds}")
        layout = load(arguments.gds)
        results = [measure(layout, cell, arguments.top, arguments.tap, arguments.bottom,
                           arguments.unit_length, arguments.max_um)
                   for cell in pick_cells(layout, arguments.gds, arguments.cell)]
    except CentroidError as error:
        print(f"centroids: error: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print("centroids: error: the check stopped", file=sys.stderr)
        return 2

    for result in results:
        print(report(result))
    worst = max(results, key=lambda result: result["distance"] - result["limit"])
    if worst["status"] == "fail":
        print(f"centroids: FAIL, {worst['cell']} is {worst['distance']:.3f} um apart "
              f"(limit {worst['limit']:.3f} um)")
        return 1
    print(f"centroids: PASS, worst {worst['cell']} at {worst['distance']:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
