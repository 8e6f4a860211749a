# Tests of the trim bench's measurements

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim  # noqa: E402


def test_parse_figures_reads_name_value_lines():
    text = "Circuit: x\nlevel0 = 1.2e+00\n  rise_v=2.901\nnot a figure\n"
    assert trim.parse_figures(text) == {"level0": 1.2, "rise_v": 2.901}


def test_parse_figures_rejects_garbled_value():
    with pytest.raises(ValueError):
        trim.parse_figures("rise_v = 2.9O1\n")


def test_decode_code_reads_lsb_first():
    # Code 22 is 10110: bits 1, 2 and 4 high
    levels = [0.0, 1.2, 1.19, 0.01, 1.2]
    assert trim.decode_code(levels, 1.2) == 22


def test_decode_code_swapped_order_gives_other_code():
    levels = [1.2, 0.0, 1.2, 1.2, 0.0]
    assert trim.decode_code(levels, 1.2) == 13
    assert trim.decode_code(list(reversed(levels)), 1.2) == 22


def test_decode_code_rejects_undecided_level():
    with pytest.raises(ValueError):
        trim.decode_code([0.0, 0.6, 0.0, 0.0, 0.0], 1.2)


def test_decode_code_rejects_missing_bit():
    with pytest.raises(ValueError):
        trim.decode_code([0.0, 1.2, 0.0, 0.0], 1.2)


def test_farthest_from_picks_either_side_in_both_orders():
    assert trim.farthest_from([2.91, 2.85, 2.90], 2.90) == 2.85
    assert trim.farthest_from([2.90, 2.85, 2.91], 2.90) == 2.85
    assert trim.farthest_from([2.89, 2.96], 2.90) == 2.96
    assert trim.farthest_from([2.96, 2.89], 2.90) == 2.96


def test_farthest_from_rejects_no_readings():
    with pytest.raises(ValueError):
        trim.farthest_from([], 2.90)


def test_spread_is_in_millivolts_and_unsigned():
    assert trim.spread_mv([2.900, 2.912, 2.895]) == pytest.approx(17.0)
    assert trim.spread_mv([2.895, 2.912, 2.900]) == pytest.approx(17.0)


def test_spread_rejects_one_reading():
    with pytest.raises(ValueError):
        trim.spread_mv([2.9])


def test_straps_follow_the_code():
    text = trim.straps(17)
    assert "Rtrim0_up VDD trim0 1k" in text
    assert "Rtrim4_up VDD trim4 1k" in text
    assert "Rtrim1_down trim1 0 1k" in text
    assert "Rtrim1_up VDD trim1 1G" in text


def test_search_failure_takes_a_time_reversal_in_any_case():
    assert trim.SEARCH_FAILURE.search("ivlng: Time reversal: 1.2e-05 < 1.3e-05")
    assert trim.SEARCH_FAILURE.search("warning: time reversal")
    assert trim.SEARCH_FAILURE.search("doAnalyses: TRAN:  Timestep too small; time = 1e-05")


def test_search_failure_passes_a_clean_search_log():
    assert not trim.SEARCH_FAILURE.search("level0 = 1.2\nNo. of Data Rows : 3001\n")
