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


def make_command(spec, relative, text):
    folder = spec / relative
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 scripts/model_bench.py\n")
    (folder / "command.log").write_text(text)


def test_command_bench_counts_its_cpu_minutes(tmp_path):
    make_run(tmp_path, "trim/tt", 120)
    make_command(tmp_path, "model/ss_cold", "gain_error_db = 0.01\ncpu_minutes = 7.5\nwall_minutes = 4.1\n")
    times = run_times.collect(tmp_path, CORNERS)
    assert times["model"]["ss_cold"] == [pytest.approx(450)]
    _, total = run_times.table(times, CORNERS)
    assert total == pytest.approx(9.5)


def test_command_bench_without_cpu_minutes_fails(tmp_path):
    make_command(tmp_path / "none", "model/tt", "gain_error_db = 0.01\nwall_minutes = 4.1\n")
    make_command(tmp_path / "two", "model/tt", "cpu_minutes = 1\ncpu_minutes = 2\n")
    for spec in (tmp_path / "none", tmp_path / "two"):
        with pytest.raises(ValueError, match="cpu_minutes"):
            run_times.collect(spec, CORNERS)
