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


def model_deck(code, trip_offset=0.0, search=False):
    card = " ".join(f"{name}={value}" for name, value in PARAMETERS.items())
    trim = 0 if search else code
    scode = code if search else 0
    straps = "\n".join(f"Rtrim{bit} trim{bit} {'VDD' if trim >> bit & 1 else '0'} 1k" for bit in range(5))
    scodes = "\n".join(f"Rscode{bit} scode{bit} {'VDDC' if scode >> bit & 1 else '0'} 1k" for bit in range(5))
    pin = "VDD" if search else "0"
    core = "VDDC" if search else "0"
    return f"""Model check
.model uvlo ouray_trip {card}
Vramp VDD 0 PWL(0 0 10u 2.9 20u 2.9 220u 3.1 240u 3.1 540u 2.8 550u 3.3 560u 3.3 560.1u 2.74 570u 2.74)
Vcore VDDC 0 1.2
{straps}
{scodes}
Rtest test_en {pin} 1k
Rforce force {core} 1k
Ndut VDD 0 VDDC trim0 trim1 trim2 trim3 trim4 scode0 scode1 scode2 scode3 scode4 force test_en rst_n flag uvlo
+ trip_offset={trip_offset}
Cload rst_n 0 1p
Cflag flag 0 10f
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
