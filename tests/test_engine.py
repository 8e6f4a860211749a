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


# Overvoltage search

# Search trips of an ideal overvoltage part, 3.302 V at code 0 in 12 mV steps
TRIPS_OV = [3.302 + 0.012 * code for code in range(32)]

MACRO_PORTS = ("VDD VSS VDDC trim0 trim1 trim2 trim3 trim4 scode0 scode1 scode2 scode3 scode4 force test_en "
               "rst_n flag ov_en ov_trim0 ov_trim1 ov_trim2 ov_trim3 ov_trim4 ov flag_ov").split()


def test_channels_hold_each_rail_at_its_own_target_and_flag():
    assert engine.LOCKOUT == ("lockout", 2.90, 0, "flag", "trip_offset")
    assert engine.OVERVOLTAGE == ("overvoltage", 3.50, 1, "flag_ov", "trip_offset_ov")
    assert engine.CHANNELS == (engine.LOCKOUT, engine.OVERVOLTAGE)


def test_overvoltage_codes_follow_its_own_rail():
    rail = engine.OVERVOLTAGE.rail
    assert engine.exact_code(TRIPS_OV, 0.0, rail) == 16
    assert engine.exact_code(TRIPS_OV, 0.05, rail) == 12
    assert engine.allowed_results(TRIPS_OV, 0.0, rail) == {(16, False)}
    assert engine.allowed_results(TRIPS_OV, -0.2, rail) == {(31, True)}
    assert engine.allowed_results(TRIPS_OV, 0.2, rail) == {(0, True)}


def test_overvoltage_balanced_parts_sit_at_their_margin():
    rail = engine.OVERVOLTAGE.rail
    offsets = engine.parts(TRIPS_OV, rail)
    assert offsets[:len(engine.FIXED_OFFSETS)] == list(engine.FIXED_OFFSETS)
    for offset, (code, margin) in zip(offsets[len(engine.FIXED_OFFSETS):], engine.BALANCED_PARTS):
        assert rail - (TRIPS_OV[code] + offset) == pytest.approx(margin, abs=1e-9)


def instance_line(deck, name):
    lines = [line for line in deck.splitlines() if line.startswith(f"{name} ")]
    assert len(lines) == 1, f"{name} is placed {len(lines)} times"
    return lines[0].split()


@pytest.mark.parametrize("channel", engine.CHANNELS, ids=lambda channel: channel.name)
def test_search_deck_wires_every_macro_port_and_sets_target(channel):
    deck = engine.search_deck("header.lib", "cells.spice", "harness.spice", "ouray_trip", 1.2, channel, 0.0123)
    fields = instance_line(deck, "Ndut")
    nets = dict(zip(MACRO_PORTS, fields[1:1 + len(MACRO_PORTS)]))
    assert fields[1 + len(MACRO_PORTS)] == "ouray_trip_model"
    assert nets["flag"] == "flag" and nets["flag_ov"] == "flag_ov" and nets["VSS"] == "0"
    assert nets["ov_en"] == "ov_en" and "Rov_en VDD ov_en 1k" in deck
    for bit in range(5):
        assert f"Rov_trim{bit} ov_trim{bit} 0 1k" in deck

    # Target high only for the overvoltage search, the offset on that trip alone
    assert ("Rtarget VDDC target 1k" if channel.target else "Rtarget target 0 1k") in deck
    assert f"{channel.offset}=0.012300" in fields
    other = engine.OVERVOLTAGE if channel is engine.LOCKOUT else engine.LOCKOUT
    assert f"{other.offset}=0.000000" in fields
    assert f"PWL(0 0 10u {channel.rail} " in deck


@pytest.mark.parametrize("channel", engine.CHANNELS, ids=lambda channel: channel.name)
def test_trips_deck_reads_the_channel_flag_and_shifts_its_offset(channel):
    deck = engine.trips_deck("header.lib", "ouray_trip", 1.2, channel)
    shifted = instance_line(deck, "Nshifted")
    assert f"{channel.offset}={engine.SHIFT_V:.6f}" in shifted
    assert f"{channel.offset}=0.000000" in instance_line(deck, "Ndut")
    assert f"meas dc trip16 when v({channel.flag})=0.6 rise=1" in deck
    assert f"meas dc shifted when v({channel.flag}_shifted)=0.6 rise=1" in deck
    assert deck.count("meas dc trip") == engine.CODES
    low, high = engine.SWEEPS[channel.name]
    assert low < channel.rail - 0.25 and high > channel.rail + 0.25
