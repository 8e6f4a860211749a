# Tests of the engine bench's expectations

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import engine  # noqa: E402

# Search trips of an ideal part, 2.702 V at code 0 in 12 mV steps
TRIPS = [2.702 + 0.012 * code for code in range(32)]


def offset_for(code, margin):
    """Return the offset that puts the rail margin volts above the code's trip."""
    return 2.90 - margin - TRIPS[code]


def test_exact_code_centre_and_ends():
    assert engine.exact_code(TRIPS, 0.0) == 16
    assert engine.exact_code(TRIPS, 0.2) == 0
    assert engine.exact_code(TRIPS, -0.2) == 31


def test_exact_code_follows_the_sign_of_the_offset():
    # A part that trips 50 mV high needs a lower code
    assert engine.exact_code(TRIPS, 0.05) == 12
    assert engine.exact_code(TRIPS, -0.05) == 20


def test_exact_code_rejects_a_short_table():
    with pytest.raises(ValueError):
        engine.exact_code(TRIPS[:31], 0.0)


def test_clear_part_allows_one_result():
    # The rail is 6 mV above code 16's trip and 6 mV below code 17's
    assert engine.allowed_results(TRIPS, 0.0) == {(16, False)}


def test_rail_just_above_a_trip_allows_the_code_below():
    assert engine.exact_code(TRIPS, offset_for(16, 0.0015)) == 16
    assert engine.allowed_results(TRIPS, offset_for(16, 0.0015)) == {(15, False), (16, False)}


def test_rail_just_below_a_trip_allows_that_code():
    assert engine.exact_code(TRIPS, offset_for(17, -0.0015)) == 16
    assert engine.allowed_results(TRIPS, offset_for(17, -0.0015)) == {(16, False), (17, False)}


def test_balance_band_is_two_millivolts():
    # 3 mV clear of a trip is decided, so a band twice as wide would show here
    assert engine.allowed_results(TRIPS, offset_for(17, -0.003)) == {(16, False)}
    assert engine.allowed_results(TRIPS, offset_for(17, 0.003)) == {(17, False)}
    assert engine.allowed_results(TRIPS, offset_for(17, 0.0015)) == {(16, False), (17, False)}


def test_saturated_ends_fail():
    assert engine.allowed_results(TRIPS, -0.2) == {(31, True)}
    assert engine.allowed_results(TRIPS, 0.2) == {(0, True)}
    assert engine.allowed_results(TRIPS, offset_for(31, 0.0005)) == {(30, False), (31, True)}
    assert engine.allowed_results(TRIPS, offset_for(1, -0.001)) == {(0, True), (1, False)}


def test_balanced_parts_sit_at_their_margin():
    offsets = engine.parts(TRIPS)
    assert len(offsets) == len(engine.FIXED_OFFSETS) + len(engine.BALANCED_PARTS)
    for offset, (code, margin) in zip(offsets[len(engine.FIXED_OFFSETS):], engine.BALANCED_PARTS):
        assert 2.90 - (TRIPS[code] + offset) == pytest.approx(margin, abs=1e-9)


def test_trip_table_is_accepted_with_a_working_offset():
    engine.check_trips(TRIPS, TRIPS[16] + 0.05, 16)


@pytest.mark.parametrize("shifted", [TRIPS[16] - 0.05, TRIPS[16] + 0.1, TRIPS[16] + 0.025, TRIPS[16]])
def test_offset_of_wrong_sign_or_size_is_rejected(shifted):
    with pytest.raises(ValueError):
        engine.check_trips(TRIPS, shifted, 16)


def test_falling_trip_table_is_rejected():
    trips = list(TRIPS)
    trips[8], trips[9] = trips[9], trips[8]
    with pytest.raises(ValueError):
        engine.check_trips(trips, trips[16] + 0.05, 16)


def test_short_trip_table_is_rejected():
    with pytest.raises(ValueError):
        engine.check_trips(TRIPS[1:], TRIPS[17] + 0.05, 16)


def test_read_level_decides_at_thirty_and_seventy_percent():
    assert engine.read_level({"done_level": 1.19}, "done_level", 1.2) == 1
    assert engine.read_level({"done_level": 0.01}, "done_level", 1.2) == 0
    with pytest.raises(ValueError):
        engine.read_level({"done_level": 0.6}, "done_level", 1.2)


def test_read_level_fails_on_a_missing_measure():
    with pytest.raises(RuntimeError):
        engine.read_level({"fail_level": 0.0}, "done_level", 1.2)


def test_module_name_is_read_from_the_source(tmp_path):
    source = tmp_path / "model.va"
    source.write_text('`include "disciplines.vams"\n\nmodule ouray_trip(VDD, VSS);\nendmodule\n')
    assert engine.module_name(source) == "ouray_trip"
    source.write_text("// no module here\n")
    with pytest.raises(RuntimeError):
        engine.module_name(source)
