#!/usr/bin/env python3
# Latch-up and wide-metal spacing checks

import argparse
import math
import os
import sys
import traceback
from dataclasses import asdict, dataclass

try:
    import klayout.db as db
except ImportError:
    db = None

# Layer table from the kit (libs.tech/klayout/tech/sg13g2.lyp and
# drc/rule_decks/layers_def.drc)
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Rule values from drc/rule_decks/sg13g2_tech_default.json
LATCHUP_LIMIT = 20.0

WIDE_RULES = [
    # rule, layer, width above, minimum space, parallel run above (um)
    ("M1.e", "Metal1", 0.30, 0.22, 1.0),
    ("M1.f", "Metal1", 10.0, 0.60, 10.0),
    *[rule for n in range(2, 6) for rule in (
        (f"M{n}.e", f"Metal{n}", 0.39, 0.24, 1.0),
        (f"M{n}.f", f"Metal{n}", 10.0, 0.60, 10.0))],
    # TM2.bR is a recommended rule, which the kit deck skips when run
    # with no_recommended.
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

DISK_POINTS = 256
SEARCH_STEP = 0.001


class RuleError(Exception):
    pass


@dataclass
class Result:
    rule: str
    layer: str
    status: str
    violations: int
    worst: float | None
    limit: float
    text: str

    def as_dict(self):
        return asdict(self)


def plural(count):
    return f"{count} violation" + ("" if count == 1 else "s")


def progress(message):
    print(f"rules: {message}", file=sys.stderr, flush=True)


# Layout access

def load(path, cell_name=None):
    if db is None:
        raise RuleError("the klayout Python module is not installed for " + sys.executable)
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read ({error})".replace("\n", " "))
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell named {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise RuleError(f"{path}: expected one top cell, found {names}; give --cell")
        cell = tops[0]
    return layout, cell


def shapes(layout, cell, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def microns(value, dbu):
    return round(value / dbu)


# LU.b

def latchup_layers(layout, cell):
    """Return (N+ Activ outside NWell, ties) as the kit deck derives them.

    This follows drc/ihp-sg13g2.drc, not a plain Activ-minus-pSD split.
    N+ Activ is Activ not covered by pSD or nSD.block, a tie is Activ under
    pSD, and both are kept only in the substrate (the layout extent minus
    NWell, PWell.block and a 1 nm seam along the DigiSub outline). The deck
    makes no exception for npn13G2 cells. Their collector Activ is N+ in the
    substrate and their pSD ring is a tie, while the emitter window is drawn
    on Activ.mask (1/20) and is not read.
    """
    activ = shapes(layout, cell, "Activ")
    psd = shapes(layout, cell, "pSD")
    nsd_block = shapes(layout, cell, "nSD.block")
    nwell = shapes(layout, cell, "NWell")
    pwell_block = shapes(layout, cell, "PWell.block")
    digisub = shapes(layout, cell, "DigiSub")

    extent = db.Region(cell.bbox())
    digisub_seam = digisub - digisub.sized(-1)
    substrate = extent - nwell - pwell_block - digisub_seam

    nplus = (activ - (psd + nsd_block)) & substrate
    ties = (activ & psd) & substrate
    return nplus.merged(), ties.merged()


def disk(radius):
    return [
        (round(radius * math.cos(2 * math.pi * step / DISK_POINTS)),
         round(radius * math.sin(2 * math.pi * step / DISK_POINTS)))
        for step in range(DISK_POINTS)
    ]


def grow(pieces, radius):
    """Return the convex pieces grown by a disk of the given radius (dbu)."""
    # Build the rounded boxes directly, because KLayout's own Minkowski sum
    # takes seconds per call on a few thousand ties.
    points = disk(radius)
    points.append(points[0])
    quarter = DISK_POINTS // 4
    grown = []
    for piece in pieces.each():
        if piece.is_box():
            box = piece.bbox()
            corners = [(box.right, box.top), (box.left, box.top),
                       (box.left, box.bottom), (box.right, box.bottom)]
            outline = [
                db.Point(x + dx, y + dy)
                for quadrant, (x, y) in enumerate(corners)
                for dx, dy in points[quadrant * quarter:(quadrant + 1) * quarter + 1]
            ]
            grown.append(db.Polygon(outline))
        else:
            grown.append(piece.minkowski_sum(db.Polygon([db.Point(*point) for point in points[:-1]]), False))
    return db.Region(grown)


def tie_pieces(ties):
    pieces = ties.decompose_convex_to_region()
    pieces.merged_semantics = False
    return pieces


def beyond(nplus, pieces, radius):
    """Return the parts of nplus farther than radius (dbu) from every tie piece."""
    if radius <= 0:
        return nplus - pieces
    # The disk has its vertices on the radius, so the grown ties fall short
    # of it by at most radius * (1 - cos(pi / 256)), about 1.5 nm at 20 um,
    # and a point that close inside the limit can still be flagged.
    near = pieces.interacting(nplus.sized(radius))
    return nplus - grow(near, radius)


def farthest(nplus, pieces, low, high, step):
    """Return the largest distance (dbu) of an N+ point from a tie, rounded up to step.

    The caller gives a low bound that some point exceeds (with nplus cut down
    to the points beyond it) and a high bound that no point exceeds.
    """
    while high is None or high - low > step:
        middle = 2 * low if high is None else (low + high) // 2
        remaining = beyond(nplus, pieces, middle)
        if remaining.is_empty():
            high = middle
        else:
            low, nplus = middle, remaining
    return high


def check_latchup(nplus, ties, dbu=0.001, limit=LATCHUP_LIMIT):
    rule, layer = "LU.b", "Activ N+"
    if nplus.is_empty():
        text = f"{rule} {layer}: no shapes"
        return Result(rule, layer, "no shapes", 0, None, limit, text)

    nplus = nplus.merged()
    if ties.is_empty():
        count = nplus.count()
        text = f"{rule} {layer}: {plural(count)}, no substrate tie in the cell (limit {limit:.3f} um)"
        return Result(rule, layer, "fail", count, None, limit, text)

    # Flag every N+ area with any part beyond the limit. The kit deck flags an
    # area only when no part of it touches the octagon-grown ties, so it can
    # pass an area that this check fails.
    pieces = tie_pieces(ties.merged())
    reach = microns(limit, dbu)
    outside = beyond(nplus, pieces, reach)
    count = nplus.interacting(outside).count()
    if count:
        worst = farthest(outside, pieces, reach, None, microns(SEARCH_STEP, dbu))
    else:
        worst = farthest(nplus, pieces, 0, reach, microns(SEARCH_STEP, dbu))
    worst *= dbu
    status = "fail" if count else "pass"
    text = (f"{rule} {layer}: {plural(count)}, farthest N+ point {worst:.3f} um "
            f"from a tie (limit {limit:.3f} um)")
    return Result(rule, layer, status, count, worst, limit, text)


# Space beside a wide line

def edge_key(edge):
    return tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))


def check_wide_space(metal, rule, layer, width, space, run, dbu=0.001, exclude=None):
    if metal.is_empty():
        text = f"{rule} {layer}: no shapes"
        return Result(rule, layer, "no shapes", 0, None, space, text)

    metal = metal.merged()
    source = metal - exclude if exclude is not None else metal
    half = microns(width / 2, dbu)
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        text = f"{rule} {layer}: 0 violations, no line wider than {width:.3f} um"
        return Result(rule, layer, "pass", 0, None, space, text)

    # Keep only the wide parts of the real outline. Cut edges left inside the
    # metal by the opening are dropped, and notches within one polygon are
    # measured as well (the kit deck sees only space between separate shapes).
    metal_edges = metal.edges()
    wide_edges = metal_edges & wide.edges()

    # Search out to twice the limit to report the smallest space found.
    # Edge checks have no shielding, so a pair seen through a closer shape
    # is counted too.
    window = microns(2 * space, dbu)
    pairs = wide_edges.separation_check(
        metal_edges, window, False, db.Metrics.Projection, None, microns(run, dbu) + 1, None)
    distances = {}
    for pair in pairs.each():
        key = frozenset([edge_key(pair.first), edge_key(pair.second)])
        distances[key] = pair.distance()

    limit = microns(space, dbu)
    count = sum(1 for distance in distances.values() if distance < limit)
    status = "fail" if count else "pass"
    if distances:
        worst = min(distances.values()) * dbu
        figure = f"smallest space {worst:.3f} um"
    else:
        worst = None
        figure = f"no neighbour within {2 * space:.3f} um"
    text = (f"{rule} {layer}: {plural(count)}, {figure} beside lines wider than "
            f"{width:.3f} um over runs above {run:.3f} um (limit {space:.3f} um)")
    return Result(rule, layer, status, count, worst, space, text)


# Whole run

def measure(path, cell_name=None):
    progress(f"reading {path}")
    layout, cell = load(path, cell_name)
    dbu = layout.dbu
    progress(f"top cell {cell.name}, database unit {dbu} um")
    results = []

    progress("LU.b: deriving N+ Activ and substrate ties")
    nplus, ties = latchup_layers(layout, cell)
    progress(f"LU.b: {nplus.count()} N+ areas, {ties.count()} ties")
    results.append(check_latchup(nplus, ties, dbu))

    inductor = shapes(layout, cell, "IND")
    for rule, layer, width, space, run in WIDE_RULES:
        progress(f"{rule}: checking {layer}")
        # Follow the kit and leave inductor areas out of the wide TopMetal2 lines.
        exclude = inductor if layer == "TopMetal2" else None
        metal = shapes(layout, cell, layer)
        results.append(check_wide_space(metal, rule, layer, width, space, run, dbu, exclude))

    return [result.as_dict() for result in results]


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing rules.",
        epilog="Exit status is 0 when every rule passes, 1 on violations and 2 when the check cannot run.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)

    try:
        results = measure(arguments.gds, arguments.cell)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print("rules: error: the check stopped", file=sys.stderr)
        return 2

    for result in results:
        print(result["text"])
    failed = sum(result["violations"] for result in results)
    if failed:
        print(f"rules: FAIL, {plural(failed)}")
        return 1
    print("rules: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
