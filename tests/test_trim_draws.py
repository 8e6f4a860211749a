# Mismatch draws of the trim bench's decks

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = KIT / "libs.tech/ngspice/models"
PROBES = ("cmp", "base", "e", "d2")


def mismatch_header(folder, seed):
    """Write a typical-corner header with the kit's mismatch sections and a fixed seed."""
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch",
             f".lib {MODELS}/cornerMOShv.lib mos_tt_mismatch",
             f".lib {MODELS}/cornerRES.lib res_typ_mismatch",
             f".lib {MODELS}/cornerCAP.lib cap_typ",
             f".lib {MODELS}/cornerHBT.lib hbt_typ_mismatch",
             f".option seed={seed}", f".include {ROOT / 'spice/options.spice'}",
             ".temp 27", ".param vdd=3.3", ".param vcore=1.2"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def cells(folder):
    netlists = sorted((ROOT / "build/netlist").glob("*.spice"))
    if len(netlists) < 6:
        raise RuntimeError("the cell netlists are missing: run make netlist")
    path = folder / "cells.spice"
    path.write_text("".join(p.read_text() for p in netlists))
    return path


def probe_deck(body):
    """Hold the rail at 2.90 V on code 16 and read the core's nodes, the same for any body."""
    return f"""Core balance probe
{body}
Vrail VDD 0 2.9
{trim.channel_pins(trim.LOCKOUT, 16)}
{trim.idle_engine_pins()}
Rscode0 scode0 0 1k
Rscode1 scode1 0 1k
Rscode2 scode2 0 1k
Rscode3 scode3 0 1k
Rscode4 scode4 0 1k
Rforce force 0 1k
.control
set num_threads=1
op
print v(xdut.cmp) v(xdut.base) v(xdut.xcore.e) v(xdut.xcore.d2)
.endc
.end
"""


def run_probe(folder, name, body):
    environment, _ = trim.spice_environment(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(probe_deck(body))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:]
    values = {}
    for node in PROBES:
        pattern = rf"^v\(xdut\.(?:xcore\.)?{node}\)\s*=\s*(\S+)"
        match = re.search(pattern, result.stdout, re.M)
        assert match, f"{name}: no reading of {node}"
        values[node] = float(match.group(1))
    return values


@pytest.fixture(scope="module")
def setting(tmp_path_factory):
    folder = tmp_path_factory.mktemp("draws")
    print("draws: writing the header, cells and harness", flush=True)
    harness = folder / "trim_engine.spice"
    harness.write_text((ROOT / "spice/trim_engine.spice").read_text().replace("$ROOT", str(ROOT)))
    if not (ROOT / "build/engine/trim_engine.vvp").exists():
        raise RuntimeError("the engine is not built: run make engine")
    stdcells = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return folder, cells(folder), harness, stdcells


def test_search_and_trip_decks_see_one_draw(setting):
    folder, netlist, harness, stdcells = setting
    header = mismatch_header(folder, 2)
    body = trim.macro_body(header, netlist, ROOT, harness, stdcells)
    search = trim.search_deck(body, trim.LOCKOUT)
    trip = trim.trip_deck(body, 17, 125.0, trim.LOCKOUT)

    # Cut each deck back to its devices, then probe both alike
    search_body = search.split("* Rail through", 1)[0].split("\n", 1)[1]
    trip_body = trip.split("* Rail through", 1)[0].split("\n", 1)[1]
    print("draws: probing the search deck's devices", flush=True)
    from_search = run_probe(folder, "search_probe", search_body)
    print("draws: probing the trip deck's devices", flush=True)
    from_trip = run_probe(folder, "trip_probe", trip_body)
    print(f"draws: search {from_search}, trip {from_trip}", flush=True)
    assert from_search == from_trip


def test_probe_sees_a_reordered_netlist(setting):
    # The first cut's trip deck had no engine buffers ahead of the macro.
    folder, netlist, harness, stdcells = setting
    header = mismatch_header(folder, 2)
    body = trim.macro_body(header, netlist, ROOT, harness, stdcells)
    without_buffers = body.replace(f".include {harness}\n", "")
    ordered = run_probe(folder, "ordered_probe", body)
    reordered = run_probe(folder, "reordered_probe", without_buffers)
    print(f"draws: with buffers {ordered}, without {reordered}", flush=True)
    assert ordered["cmp"] != pytest.approx(reordered["cmp"], abs=1e-4)
