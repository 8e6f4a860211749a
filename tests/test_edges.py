# Tests of the cycle bench's edge count

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import edges  # noqa: E402


def ramp_with_pulses(pulses, rail=3.3, step=0.1e-6, length=20e-6):
    """A steady rail with rst_n high except inside the given (start, end) low pulses."""
    rows = []
    time = 0.0
    while time <= length:
        low = any(start <= time < end for start, end in pulses)
        rows.append((time, rail, 0.0 if low else rail))
        time += step
    return rows


def test_one_release_is_one_rise():
    rows = [(0.0, 2.0, 0.0), (1e-6, 2.9, 0.0), (2e-6, 2.9, 2.9), (3e-6, 3.3, 3.3)]
    assert edges.count_edges(rows) == (1, 0)


def test_glitch_after_release_counts_twice():
    # Released at 5 us, a 0.34 us pulse low at 5.4 us
    rows = [(0.0, 2.9, 0.0)] + ramp_with_pulses([(5.4e-6, 5.74e-6)], rail=2.9)[1:]
    rows = [(t, r, 0.0 if t < 5e-6 else o) for t, r, o in rows]
    assert edges.count_edges(rows) == (2, 1)
    assert edges.edge_errors(2, 1, 1, 0) == 2


def test_swapped_edges_are_not_equal():
    falls_first = ramp_with_pulses([(5e-6, 10e-6)])
    assert edges.count_edges(falls_first) == (1, 1)
    rows = [(t, r, r - o) for t, r, o in falls_first]
    assert edges.count_edges(rows) == (1, 1)
    assert edges.edge_errors(2, 0, 1, 1) == 2


def test_middle_of_the_rail_is_no_edge():
    # A level that wanders inside the 30 to 70 % band and back is not counted
    rows = [(0.0, 3.3, 3.3), (1e-6, 3.3, 1.7), (2e-6, 3.3, 2.0), (3e-6, 3.3, 3.3)]
    assert edges.count_edges(rows) == (0, 0)


def test_power_down_is_one_fall():
    # rst_n still high while the rail passes 1.5 V, then pulled down with it
    rows = [(0.0, 3.3, 3.3), (1e-6, 2.0, 2.0), (2e-6, 1.4, 1.4), (3e-6, 0.8, 0.1), (4e-6, 0.0, 0.0)]
    assert edges.count_edges(rows) == (0, 1)


def test_low_rail_is_not_judged():
    rows = [(0.0, 0.5, 0.0), (1e-6, 1.0, 0.9), (2e-6, 1.2, 0.0), (3e-6, 3.0, 0.0)]
    assert edges.count_edges(rows) == (0, 0)


def test_backwards_time_fails():
    with pytest.raises(ValueError):
        edges.count_edges([(1e-6, 3.3, 3.3), (0.5e-6, 3.3, 0.0)])


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "cut.txt"
    path.write_text(" 0 3.3 0 3.3\n 1e-6 3.3 1e-6\n")
    with pytest.raises(ValueError):
        edges.read_waveform(path)
    path.write_text(" 0 3.3 0 3.3\n 1e-6 3.3 1e-6 x.3\n")
    with pytest.raises(ValueError):
        edges.read_waveform(path)


def test_empty_waveform_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(ValueError):
        edges.read_waveform(path)


def test_main_adds_edge_errors_to_level_errors(tmp_path, monkeypatch, capsys):
    wave = tmp_path / "wave.txt"
    rows = ramp_with_pulses([(5e-6, 5.3e-6), (9e-6, 9.3e-6)])
    wave.write_text("".join(f" {t:e} {r:e} {t:e} {o:e}\n" for t, r, o in rows))
    (tmp_path / "run.log").write_text("edges: file=wave.txt rises=1 falls=1\nlevel_errors = 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert edges.main() == 0
    assert capsys.readouterr().out.strip() == "errors = 3"


def test_main_without_expectation_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("level_errors = 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(RuntimeError):
        edges.main()


def test_main_fails_on_a_time_reversal(tmp_path, monkeypatch):
    wave = tmp_path / "wave.txt"
    rows = ramp_with_pulses([])
    wave.write_text("".join(f" {t:e} {r:e} {t:e} {o:e}\n" for t, r, o in rows))
    (tmp_path / "run.log").write_text("ivlng: Time reversal at 1.2e-05\n"
                                      "edges: file=wave.txt rises=0 falls=0\nlevel_errors = 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(RuntimeError):
        edges.main()
