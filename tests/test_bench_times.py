# Bench time table

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import bench_times  # noqa: E402


def progress(message):
    print(f"test_bench_times: {message}", flush=True)


def make_run(folder, start, seconds):
    """Write a run folder whose first file is stamped at start and its last at start plus seconds."""
    folder.mkdir(parents=True)
    first = folder / "run.sp"
    last = folder / "run.log"
    first.write_text("deck\n")
    last.write_text("log\n")
    os.utime(first, (start, start))
    os.utime(last, (start + seconds, start + seconds))


def test_one_run_reads_its_span(tmp_path):
    progress("one run of 90 s")
    make_run(tmp_path / "trip" / "tt", 1000.0, 90.0)
    times = bench_times.collect(tmp_path)
    assert times == {("trip", "tt"): [90.0]}
    assert "| trip | 1.5 |" in bench_times.table(times)


def test_samples_are_summed_and_the_longest_given(tmp_path):
    progress("two samples of 60 and 180 s, in both orders")
    for first, second in ((60.0, 180.0), (180.0, 60.0)):
        root = tmp_path / f"{first:g}"
        make_run(root / "trip" / "tt_sample_1", 1000.0, first)
        make_run(root / "trip" / "tt_sample_2", 2000.0, second)
        row = bench_times.table(bench_times.collect(root)).splitlines()[-1]
        assert row == "| trip | 4.0 (2 runs, longest 3.0) |"


def test_nominal_run_beside_samples_counts(tmp_path):
    progress("a nominal run of 30 s beside one sample of 90 s")
    make_run(tmp_path / "trip" / "tt", 0.0, 30.0)
    make_run(tmp_path / "trip" / "tt_sample_1", 0.0, 90.0)
    assert sorted(bench_times.collect(tmp_path)[("trip", "tt")]) == [30.0, 90.0]


def test_link_to_an_older_file_is_left_out(tmp_path):
    progress("a link to a file written long before the run")
    make_run(tmp_path / "trim" / "tt", 5000.0, 60.0)
    old = tmp_path / "engine.vvp"
    old.write_text("engine\n")
    os.utime(old, (10.0, 10.0))
    (tmp_path / "trim" / "tt" / "engine.vvp").symlink_to(old)
    assert bench_times.collect(tmp_path)[("trim", "tt")] == [60.0]


def test_corners_are_columns(tmp_path):
    progress("two corners in two columns")
    make_run(tmp_path / "cycle" / "tt", 0.0, 120.0)
    make_run(tmp_path / "cycle" / "fast_hot", 0.0, 30.0)
    lines = bench_times.table(bench_times.collect(tmp_path)).splitlines()
    assert lines[0] == "| bench | fast_hot | tt |"
    assert lines[-1] == "| cycle | 0.5 | 2.0 |"


def test_empty_run_folder_fails(tmp_path):
    progress("an empty run folder")
    (tmp_path / "trip" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError):
        bench_times.collect(tmp_path)


def test_missing_folder_fails(tmp_path, monkeypatch):
    progress("a missing spec folder")
    monkeypatch.setattr(sys, "argv", ["bench_times.py", str(tmp_path / "nothing")])
    assert bench_times.main() == 2
