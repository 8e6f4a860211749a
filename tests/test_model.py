# Tests of the model bench and the Verilog-A model

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402


def progress(message):
    print(f"test_model: {message}", flush=True)


def divider(code0, steps):
    return {code: code0 + sum(step for bit, step in enumerate(steps) if code >> bit & 1) for code in range(32)}


# Bench measurements

def test_parse_figures_reads_name_value_lines():
    assert model.parse_figures("Circuit: x\nrise_v = 2.90002e+00\nlockout_3=2.65\n") == \
        {"rise_v": 2.90002, "lockout_3": 2.65}


def test_parse_figures_rejects_garbled_value():
    with pytest.raises(ValueError):
        model.parse_figures("released = 2.69x\n")


def test_need_fails_on_a_missing_figure():
    assert model.need({"a": 1.0, "b": 2.0}, ["b", "a"], "deck") == [2.0, 1.0]
    with pytest.raises(RuntimeError):
        model.need({"a": 1.0}, ["a", "b"], "deck")


def test_divider_ratios_recovers_binary_steps():
    steps = [0.0117, 0.0234, 0.0467, 0.0934, 0.1869]
    code0, found, worst = model.divider_ratios(divider(2.6182, steps))
    assert code0 == pytest.approx(2.6182)
    assert found == pytest.approx(steps)
    assert worst == pytest.approx(0.0, abs=1e-12)


def test_divider_ratios_reports_the_largest_miss_in_either_order():
    ratios = divider(2.6, [0.01, 0.02, 0.04, 0.08, 0.16])
    ratios[3] += 0.001
    ratios[30] -= 0.004
    _, _, worst = model.divider_ratios(ratios)
    assert worst == pytest.approx(0.004 / ratios[30])
    ratios[3] += 0.009
    ratios[30] += 0.004
    _, _, worst = model.divider_ratios(ratios)
    assert worst == pytest.approx(0.010 / ratios[3])


def test_divider_ratios_rejects_a_missing_code_or_an_inverted_ratio():
    ratios = divider(2.6, [0.01, 0.02, 0.04, 0.08, 0.16])
    del ratios[17]
    with pytest.raises(ValueError):
        model.divider_ratios(ratios)
    ratios = {code: 1.0 / value for code, value in divider(2.6, [0.01, 0.02, 0.04, 0.08, 0.16]).items()}
    with pytest.raises(ValueError):
        model.divider_ratios(ratios)


def test_ramp_balance_takes_the_delay_off_at_the_base_rate():
    # 1 mV/us at the rail is 0.5 mV/us at the base of a 2:1 divider, so 2 us is 1 mV
    assert model.ramp_balance(1.030, 2.0, 2e-6) == pytest.approx(1.029)
    assert model.ramp_balance(1.030, 4.0, 2e-6) == pytest.approx(1.0295)
    with pytest.raises(ValueError):
        model.ramp_balance(1.030, 0.5, 2e-6)
    with pytest.raises(ValueError):
        model.ramp_balance(1.030, 2.0, -1e-6)


def test_balance_timeline_settles_on_the_state_of_the_corner_rail():
    # 3.3 V lies above a 2.9 V trip, released, and below a 3.5 V trip, unreleased
    _, _, base, times = model.balance_timeline(1.0, 2.9, 2.8, 0.6, 3.3)
    assert base[-1] == (times["finish"], pytest.approx(3.3 / 2.8))
    _, _, base, times = model.balance_timeline(1.0, 3.5, 3.4, 0.6, 3.3)
    assert base[-1] == (times["finish"], pytest.approx(3.3 / 3.5))
    assert times["end"] == times["finish"]


def test_balance_timeline_idle_opens_the_string_at_the_corner_rail():
    rail, casc, base, times = model.balance_timeline(1.0, 3.5, 3.4, 0.6, 3.6, idle=True)
    assert times["end"] > times["finish"] + 5e-6
    assert rail[-1] == (times["end"], 3.6)
    assert base[-1] == (times["end"], 0) and casc[-1] == (times["end"], 0)
    assert base[-3] == (times["finish"], pytest.approx(3.6 / 3.4))


def test_divider_deck_enables_only_divider_ov():
    deck = model.divider_deck("header.spice", "cells.spice", 3.3, "divider_ov", 3.5)
    assert "force_hv hyst_n ov_en base casc\n+ divider_ov" in deck
    assert "Venable ov_en 0 3.5" in deck and "print disabled_ua" in deck
    deck = model.divider_deck("header.spice", "cells.spice", 3.3)
    assert "force_hv hyst_n base casc\n+ divider" in deck and "ov_en" not in deck


def test_ramp_deck_enables_the_channel_that_it_reads():
    lockout = model.ramp_deck("ramp", "header.spice", "", 2.9)
    overvoltage = model.ramp_deck("ramp", "header.spice", "", 3.5, "ov")
    assert "Rov_en ov_en 0 1k" in lockout and "let half = v(rst_n)" in lockout
    assert "Rov_en ov_en VDD 1k" in overvoltage and "let half = v(ov)" in overvoltage
    for deck in (lockout, overvoltage):
        assert "Rtrim4 trim4 VDD 1k" in deck and "Rov_trim4 ov_trim4 VDD 1k" in deck
        assert "Rov_trim3 ov_trim3 0 1k" in deck


def test_ramp_points_straddle_the_trip_at_one_millivolt_per_microsecond():
    points, end = model.ramp_points(2.90)
    (_, _), (_, start), (ramp_start, held), (ramp_end, top) = points
    assert start == held == pytest.approx(2.90 - model.BELOW_TRIP)
    assert top == pytest.approx(2.90 + model.ABOVE_TRIP)
    assert (top - held) / (ramp_end - ramp_start) == pytest.approx(1e3)
    assert end == ramp_end


# Verilog-A model in ngspice

PARAMETERS = {"vb_star": 1.0, "ratio_code0": 2.80, "ratio_bit0": 0.01, "ratio_bit1": 0.02, "ratio_bit2": 0.04,
              "ratio_bit3": 0.08, "ratio_bit4": 0.16, "ratio_half": 0.005, "ratio_hyst": 0.12,
              "valid_rise": 2.2, "valid_fall": 1.9, "release_delay": 0.5e-6, "lockout_delay": 1e-6}

# Overvoltage channel with its trips far above the lockout ramp's, so that
# it leaves the lockout checks alone
OVERVOLTAGE = {"vb_star_ov": 1.1, "ratio_code0_ov": 3.00, "ratio_bit0_ov": 0.01, "ratio_bit1_ov": 0.02,
               "ratio_bit2_ov": 0.04, "ratio_bit3_ov": 0.08, "ratio_bit4_ov": 0.16, "ratio_half_ov": 0.005,
               "ratio_hyst_ov": 0.10, "assert_delay_ov": 0.8e-6, "release_delay_ov": 0.4e-6}

PINS = ("VDD 0 VDDC trim0 trim1 trim2 trim3 trim4 scode0 scode1 scode2 scode3 scode4 force test_en rst_n flag "
        "ov_en ov_trim0 ov_trim1 ov_trim2 ov_trim3 ov_trim4 ov flag_ov")


def code_pins(prefix, code, high):
    return "\n".join(f"R{prefix}{bit} {prefix}{bit} {high if code >> bit & 1 else '0'} 1k" for bit in range(5))


def model_deck(code, trip_offset=0.0, search=False, enable=False, trip_offset_ov=0.0,
               rail="PWL(0 0 10u 2.9 20u 2.9 220u 3.1 240u 3.1 540u 2.8 550u 3.3 560u 3.3 560.1u 2.74 570u 2.74)"):
    card = " ".join(f"{name}={value}" for name, value in {**PARAMETERS, **OVERVOLTAGE}.items())
    trim = 0 if search else code
    scode = code if search else 0
    pin = "VDD" if search else "0"
    core = "VDDC" if search else "0"
    return f"""Model check
.model uvlo ouray_trip {card}
Vramp VDD 0 {rail}
Vcore VDDC 0 1.2
{code_pins("trim", trim, "VDD")}
{code_pins("scode", scode, "VDDC")}
{code_pins("ov_trim", trim, "VDD")}
Rtest test_en {pin} 1k
Rforce force {core} 1k
Rov_en ov_en {"VDD" if enable else "0"} 1k
Ndut {PINS} uvlo
+ trip_offset={trip_offset} trip_offset_ov={trip_offset_ov}
Cload rst_n 0 1p
Cflag flag 0 10f
Cload_ov ov 0 1p
Cflag_ov flag_ov 0 10f
.control
set num_threads=1
set numdgt=9
tran 20n 570u 0 20n
let half = v(rst_n) - 0.5 * v(vdd)
let flag_half = v(flag) - 0.6
meas tran t_up when half=0 rise=1 from=20u
meas tran t_down when half=0 fall=1 from=240u
meas tran t_flag when flag_half=0 rise=1
meas tran t_flag_down when flag_half=0 fall=1
meas tran t_lock when half=0 fall=1 from=560u
meas tran rise_v find v(vdd) at=t_up
meas tran fall_v find v(vdd) at=t_down
meas tran flag_v find v(vdd) at=t_flag
meas tran flag_fall_v find v(vdd) at=t_flag_down
let lockout_us = (t_lock - 560u) * 1e6
print lockout_us
let rst_max = vecmax(v(rst_n))
print rst_max
let ov_max = vecmax(v(ov))
print ov_max
let flag_ov_max = vecmax(v(flag_ov))
print flag_ov_max
meas tran supply avg i(vramp) from=20u to=200u
print supply
.endc
.end
"""


# Rail through both overvoltage trips at 1 mV/us, then a step from 3.8 V to 3.25 V
OVERVOLTAGE_RAIL = "PWL(0 0 10u 3.4 20u 3.4 320u 3.7 340u 3.7 740u 3.3 750u 3.8 760u 3.8 760.1u 3.25 770u 3.25)"


def overvoltage_deck(code, trip_offset_ov=0.0, search=False, enable=True):
    deck = model_deck(code, search=search, enable=enable, trip_offset_ov=trip_offset_ov, rail=OVERVOLTAGE_RAIL)
    start = deck.index(".control")
    return deck[:start] + """.control
set num_threads=1
set numdgt=9
tran 20n 770u 0 20n
let half = v(ov) - 0.5 * v(vdd)
let flag_half = v(flag_ov) - 0.6
meas tran t_up when half=0 rise=1 from=20u
meas tran t_down when half=0 fall=1 from=340u
meas tran t_flag when flag_half=0 rise=1 from=20u
meas tran t_flag_down when flag_half=0 fall=1 from=340u
meas tran t_release when half=0 fall=1 from=760u
meas tran ov_rise_v find v(vdd) at=t_up
meas tran ov_fall_v find v(vdd) at=t_down
meas tran flag_ov_v find v(vdd) at=t_flag
meas tran flag_ov_fall_v find v(vdd) at=t_flag_down
let release_us = (t_release - 760u) * 1e6
print release_us
let ov_max = vecmax(v(ov))
print ov_max
meas tran rst_min min v(rst_n) from=20u to=770u
print rst_min
let flag_ov_max = vecmax(v(flag_ov))
print flag_ov_max
meas tran supply avg i(vramp) from=20u to=200u
print supply
.endc
.end
"""


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder = tmp_path_factory.mktemp("model")
    progress("compiling model/ouray_trip.va")
    subprocess.run(["openvaf", "--target_cpu", "generic", "-o", str(folder / "ouray_trip.osdi"),
                    str(ROOT / "model/ouray_trip.va")], check=True, capture_output=True, timeout=120)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {folder / 'ouray_trip.osdi'}\n")
    return folder


def simulate(folder, name, deck):
    progress(f"running {name}")
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300, env={"SPICE_USERINIT_DIR": str(folder), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    assert result.returncode == 0, result.stdout + result.stderr
    return model.parse_figures(result.stdout)


def test_model_trips_at_vb_star_times_the_ratio(osdi):
    figures = simulate(osdi, "code16", model_deck(16))
    rise = PARAMETERS["vb_star"] * (PARAMETERS["ratio_code0"] + PARAMETERS["ratio_bit4"])
    fall = rise - PARAMETERS["vb_star"] * PARAMETERS["ratio_hyst"]
    # The release delay at 1 mV/us adds 0.5 mV to the rising reading
    assert figures["rise_v"] == pytest.approx(rise + 0.5e-3, abs=0.5e-3)
    # The falling ramp runs at 1 mV/us too, and the lockout delay takes 1 mV off
    assert figures["fall_v"] == pytest.approx(fall - 1e-3, abs=0.5e-3)
    assert figures["lockout_us"] == pytest.approx(1.0, abs=0.1)


def test_model_code_bit_and_offset_move_the_trip_up(osdi):
    figures = simulate(osdi, "code17", model_deck(17, trip_offset=0.03))
    rise = PARAMETERS["vb_star"] * (PARAMETERS["ratio_code0"] + PARAMETERS["ratio_bit4"] + PARAMETERS["ratio_bit0"])
    assert figures["rise_v"] == pytest.approx(rise + 0.03 + 0.5e-3, abs=0.5e-3)


def test_model_search_holds_rst_n_and_the_hysteresis(osdi):
    figures = simulate(osdi, "search", model_deck(16, search=True))
    trip = PARAMETERS["vb_star"] * (PARAMETERS["ratio_code0"] + PARAMETERS["ratio_bit4"] + PARAMETERS["ratio_half"])
    assert figures["rst_max"] < 0.1
    assert figures["flag_v"] == pytest.approx(trip, abs=0.5e-3)
    assert figures["flag_fall_v"] == pytest.approx(trip, abs=0.5e-3)


def test_model_keeps_ov_low_on_the_lockout_ramp(osdi):
    figures = simulate(osdi, "lockout_disabled", model_deck(16))
    assert figures["ov_max"] < 0.1
    assert figures["flag_ov_max"] < 0.1


def test_model_ov_trips_at_its_own_vb_star_times_its_ratio(osdi):
    figures = simulate(osdi, "ov_code16", overvoltage_deck(16))
    rise = OVERVOLTAGE["vb_star_ov"] * (OVERVOLTAGE["ratio_code0_ov"] + OVERVOLTAGE["ratio_bit4_ov"])
    fall = rise - OVERVOLTAGE["vb_star_ov"] * OVERVOLTAGE["ratio_hyst_ov"]
    progress(f"ov rises at {figures['ov_rise_v']:.5f} V and falls at {figures['ov_fall_v']:.5f} V")
    # The assert delay at 1 mV/us adds 0.8 mV to the rising reading, the release delay takes 0.4 mV off the fall
    assert figures["ov_rise_v"] == pytest.approx(rise + 0.8e-3, abs=0.5e-3)
    assert figures["ov_fall_v"] == pytest.approx(fall - 0.4e-3, abs=0.5e-3)
    # The 0.1 us step crosses the falling trip 80 ns in, and the decision takes 20 ns more
    assert figures["release_us"] == pytest.approx(0.4 + 0.1, abs=0.03)
    # The flag follows the decision itself, without the output's delay
    assert figures["flag_ov_v"] == pytest.approx(rise, abs=0.5e-3)
    assert figures["flag_ov_fall_v"] == pytest.approx(fall, abs=0.5e-3)
    # rst_n stays released above the lockout trip throughout
    assert figures["rst_min"] > 3.0


def test_model_ov_code_bit_and_offset_move_its_trip_up(osdi):
    figures = simulate(osdi, "ov_code17", overvoltage_deck(17, trip_offset_ov=0.03))
    rise = OVERVOLTAGE["vb_star_ov"] * (OVERVOLTAGE["ratio_code0_ov"] + OVERVOLTAGE["ratio_bit4_ov"]
                                        + OVERVOLTAGE["ratio_bit0_ov"])
    assert figures["ov_rise_v"] == pytest.approx(rise + 0.03 + 0.8e-3, abs=0.5e-3)


def test_model_ov_en_low_holds_ov_low_and_opens_the_string(osdi):
    currents = {"divider_conductance_ov": 1e-6, "bias_current_ov": 2e-6, "idle_current_ov": 0.5e-6}
    extra = "".join(f" {name}={value}" for name, value in currents.items())
    enabled = overvoltage_deck(16).replace("ratio_hyst_ov=0.1 ", f"ratio_hyst_ov=0.1{extra} ")
    disabled = overvoltage_deck(16, enable=False).replace("ratio_hyst_ov=0.1 ", f"ratio_hyst_ov=0.1{extra} ")
    assert extra in enabled and extra in disabled
    on = simulate(osdi, "ov_enabled_current", enabled)
    off = simulate(osdi, "ov_disabled", disabled)
    assert off["ov_max"] < 0.1
    assert off["flag_ov_max"] < 0.1
    # Between 20 and 200 us the rail averages 3.49 V
    added = currents["divider_conductance_ov"] * 3.49 + currents["bias_current_ov"] - currents["idle_current_ov"]
    assert -(on["supply"] - off["supply"]) == pytest.approx(added, rel=0.01)


def test_model_search_holds_ov_low_and_flag_ov_at_the_search_trip(osdi):
    figures = simulate(osdi, "ov_search", overvoltage_deck(16, search=True))
    trip = OVERVOLTAGE["vb_star_ov"] * (OVERVOLTAGE["ratio_code0_ov"] + OVERVOLTAGE["ratio_bit4_ov"]
                                        + OVERVOLTAGE["ratio_half_ov"])
    assert figures["ov_max"] < 0.1
    assert figures["rst_min"] < 0.1
    assert figures["flag_ov_v"] == pytest.approx(trip, abs=0.5e-3)
    assert figures["flag_ov_fall_v"] == pytest.approx(trip, abs=0.5e-3)
