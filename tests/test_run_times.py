"""Tests of the run-time table."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import run_times  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]


def make_run(spec, relative, seconds, finished=True):
    folder = spec / relative
    folder.mkdir(parents=True)
    start = folder / "run.log.cmd"
    start.write_text("ngspice -b run.sp\n")
    os.utime(start, (1000.0, 1000.0))
    if finished:
        log = folder / "run.log"
        log.write_text("done\n")
        os.utime(log, (1000.0 + seconds, 1000.0 + seconds))


def test_sums_by_bench_and_corner(tmp_path):
    make_run(tmp_path, "offset/tt/s0", 120)
    make_run(tmp_path, "offset/tt/s1", 60)
    make_run(tmp_path, "offset/ff_hot/s0", 30)
    make_run(tmp_path, "stress/ss_cold_vdd3.0", 90)
    times = run_times.collect(tmp_path, CORNERS)
    assert sorted(times["offset"]["tt"]) == [60, 120]
    assert times["offset"]["ff_hot"] == [30]
    assert times["stress"]["ss_cold"] == [90]
    text, total = run_times.table(times, CORNERS)
    assert total == pytest.approx(5.0)
    assert "3.0 (  2)" in text and "1.5 (  1)" in text


def test_unfinished_run_fails(tmp_path):
    make_run(tmp_path, "power/tt", 10, finished=False)
    result = subprocess.run([sys.executable, "scripts/run_times.py", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "did not finish" in result.stderr


def test_empty_or_missing_folder_fails(tmp_path):
    for folder in (tmp_path, tmp_path / "absent"):
        result = subprocess.run([sys.executable, "scripts/run_times.py", str(folder)], cwd=ROOT,
                                capture_output=True, text=True)
        assert result.returncode != 0 and "run_times:" in result.stderr
