# Tests of the model records

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches/runs"))
import model_codes  # noqa: E402
import model_search  # noqa: E402

# Ideal trips, 2.702 V at code 0 in 12 mV steps, 120 mV of hysteresis
RISES = [2.702 + 0.012 * code for code in range(32)]
FALLS = [rise - 0.120 for rise in RISES]

PARAMETERS = {"vb_star": 1.0, "ratio_code0": 2.70, "ratio_bit0": 0.012, "ratio_bit1": 0.024, "ratio_bit2": 0.048,
              "ratio_bit3": 0.096, "ratio_bit4": 0.192, "ratio_half": 0.006, "ratio_hyst": 0.12}

# The sign-off solver setting, under which the trips settle to 0.02 mV
OPTIONS = f".include {ROOT / 'spice/options.spice'}\n"


def progress(message):
    print(f"test_model_records: {message}", flush=True)


# Trip table

def test_summary_of_ideal_trips():
    rises = list(RISES)
    rises[20] += 0.002
    steps, largest, smallest, nearest = model_codes.summary(rises, FALLS)
    assert steps[0] is None
    assert steps[1] == pytest.approx(0.012)
    assert largest == (20, pytest.approx(0.014))
    assert smallest == (21, pytest.approx(0.010))
    # 2.702 + 16 * 12 mV = 2.894 V and code 17 is 2.906 V
    assert nearest == 16


def test_summary_rejects_a_short_table():
    with pytest.raises(ValueError):
        model_codes.summary(RISES[:31], FALLS[:31])


def test_summary_rejects_a_falling_trip_above_the_rise():
    falls = list(FALLS)
    falls[7] = RISES[7] + 0.001
    with pytest.raises(ValueError):
        model_codes.summary(RISES, falls)


def test_summary_rejects_a_trip_that_does_not_rise():
    rises = list(RISES)
    rises[9] = rises[8]
    with pytest.raises(ValueError):
        model_codes.summary(rises, FALLS)


def test_read_trips_fails_on_a_missing_code():
    figures = {f"rise_{code}": RISES[code] for code in range(32)}
    figures.update({f"fall_{code}": FALLS[code] for code in range(32)})
    assert model_codes.read_trips(figures) == (RISES, FALLS)
    del figures["fall_13"]
    with pytest.raises(RuntimeError):
        model_codes.read_trips(figures)


def test_codes_deck_leaves_the_overvoltage_channel_off():
    deck = model_codes.codes_deck("header.spice", "", 1.2)
    instances = [line for line in deck.splitlines() if line.startswith("N")]
    assert len(instances) == 32
    for code, line in enumerate(instances):
        # ov_en and the five ov_trim straps on ground ahead of each instance's own outputs
        assert line.endswith(f"rst{code} flag{code} 0 0 0 0 0 0 ov{code} flag_ov{code} ouray_trip_model")


def test_table_lists_every_code_and_the_summary():
    text = model_codes.table("tt", RISES, FALLS)
    assert text.count("\n") == 32 + 4
    assert "nearest 2.90 V: code 16 at 2.89400 V" in text


# Search rail and readings

def test_rail_points_ramp_over_the_whole_search():
    points = model_search.rail_points(2.88, 2.92)
    assert points[2] == (model_search.START_S, 2.88)
    assert points[3] == (pytest.approx(132e-6), 2.92)
    assert points[-1][0] > points[3][0]


def test_rail_points_reject_a_rail_out_of_range():
    with pytest.raises(ValueError):
        model_search.rail_points(2.9, 29.0)


def test_phase_times_fall_inside_each_phase():
    times = model_search.phase_times()
    assert len(times) == 7
    assert times[0] == pytest.approx(35e-6)
    assert times[-1] == pytest.approx(131e-6)


def test_search_deck_straps_the_overvoltage_channel_off():
    deck = model_search.search_deck("header.spice", "cells.spice", "harness.spice", "", 1.2, 2.9, 2.9)
    assert f"Ndut {model_search.model.PINS} ouray_trip_model" in deck
    assert "Rov_en ov_en 0 1k" in deck
    assert all(f"Rov_trim{bit} ov_trim{bit} 0 1k" in deck for bit in range(5))


def search_figures(code, vcore=1.2):
    figures = {f"level{bit}": vcore * (code >> bit & 1) for bit in range(5)}
    figures.update({"done_level": vcore, "fail_level": 0.0, "force_level": 0.0})
    for phase in range(7):
        figures[f"rail_{phase}"] = 2.9
        figures[f"flag_{phase}"] = vcore
        figures.update({f"scode{bit}_{phase}": vcore * (code >> bit & 1) for bit in range(5)})
    return figures


def test_read_search_decodes_the_levels():
    code, done, fail, force, phases = model_search.read_search(search_figures(21), 1.2)
    assert (code, done, fail, force) == (21, 1, 0, 0)
    assert phases[3] == (2.9, 21, 1)


def test_read_search_rejects_an_undecided_or_missing_level():
    figures = search_figures(21)
    figures["level2"] = 0.6
    with pytest.raises(ValueError):
        model_search.read_search(figures, 1.2)
    figures = search_figures(21)
    del figures["rail_4"]
    with pytest.raises(RuntimeError):
        model_search.read_search(figures, 1.2)


# Trip deck on the Verilog-A model

@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder = tmp_path_factory.mktemp("records")
    progress("compiling model/ouray_trip.va")
    subprocess.run(["openvaf", "--target_cpu", "generic", "-o", str(folder / "ouray_trip.osdi"),
                    str(ROOT / "model/ouray_trip.va")], check=True, capture_output=True, timeout=120)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {folder / 'ouray_trip.osdi'}\n")
    (folder / "header.spice").write_text(OPTIONS)
    return folder


def test_codes_deck_reads_the_model_trips(folder):
    card = model_codes.model.model_card(PARAMETERS)
    (folder / "codes.sp").write_text(model_codes.codes_deck(folder / "header.spice", card, 1.2))
    progress("running the codes deck")
    result = subprocess.run(["ngspice", "-b", "codes.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                            env={"SPICE_USERINIT_DIR": str(folder), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    assert result.returncode == 0, result.stdout + result.stderr
    rises, falls = model_codes.read_trips(model_codes.model.parse_figures(result.stdout))
    steps, _, _, nearest = model_codes.summary(rises, falls)
    progress(f"code 16 rises at {rises[16]:.5f} V and falls at {falls[16]:.5f} V")

    # The model's 0.1 mV trip width moves each flip about 0.4 mV inside the hysteresis
    for code in range(32):
        ratio = PARAMETERS["ratio_code0"] + sum(PARAMETERS[f"ratio_bit{bit}"] for bit in range(5) if code >> bit & 1)
        assert rises[code] == pytest.approx(ratio, abs=0.6e-3)
        assert falls[code] == pytest.approx(ratio - PARAMETERS["ratio_hyst"], abs=0.6e-3)
    assert all(step == pytest.approx(0.012, abs=0.05e-3) for step in steps[1:])
    assert nearest == 17
