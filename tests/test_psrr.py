"""Known-answer and bad-input tests of the supply-rejection script."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_measure import clock, time_grid, track_and_hold

ROOT = Path(__file__).resolve().parent.parent
RIPPLE = 0.025  # 50 mVpp
FREQUENCY = 100e6


def write_end(folder, end, rejection_db, gain, phase=0.3):
    """Held output carrying the ripple at gain * ripple / rejection, plus an offset."""
    time = time_grid(23e-9, seed=3)
    supply = 3.3 + RIPPLE * np.sin(2 * math.pi * FREQUENCY * time + phase)
    coupling = gain * 10 ** (-rejection_db / 20)

    def output(t):
        return 4e-3 + coupling * RIPPLE * np.sin(2 * math.pi * FREQUENCY * t + phase + 1.1)

    vout = track_and_hold(time, output)
    np.savetxt(folder / f"psrr_{end}.txt", np.column_stack([time, supply, clock(time), vout]),
               fmt="%.9e", header=" time supply clk vout", comments="")


def make(folder, low_db, high_db, low_gain=0.85, high_gain=1.15):
    write_end(folder, "low", low_db, low_gain)
    write_end(folder, "high", high_db, high_gain)
    (folder / "psrr.txt").write_text(f"end gain\nlow {low_gain}\nhigh {high_gain}\n")
    return folder


def run(folder):
    result = subprocess.run([sys.executable, "scripts/psrr.py", "--dir", str(folder)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("low_db, high_db", [(46.0, 52.0), (52.0, 46.0)])
def test_worst_end_in_both_orders(tmp_path, low_db, high_db):
    result, figures = run(make(tmp_path, low_db, high_db))
    assert result.returncode == 0, result.stderr
    assert figures["psrr_low_db"] == pytest.approx(low_db, abs=0.2)
    assert figures["psrr_high_db"] == pytest.approx(high_db, abs=0.2)
    assert figures["psrr_db"] == pytest.approx(46.0, abs=0.2)


def test_gain_refers_to_the_input(tmp_path):
    # the same output ripple at twice the gain is 6 dB better rejection
    make(tmp_path, 40.0, 40.0, low_gain=0.5, high_gain=1.0)
    (tmp_path / "psrr.txt").write_text("end gain\nlow 1.0\nhigh 1.0\n")
    result, figures = run(tmp_path)
    assert figures["psrr_low_db"] == pytest.approx(40.0 + 20 * math.log10(2), abs=0.2)
    assert figures["psrr_high_db"] == pytest.approx(40.0, abs=0.2)


def test_missing_end_fails(tmp_path):
    make(tmp_path, 45.0, 45.0)
    (tmp_path / "psrr_high.txt").unlink()
    result, figures = run(tmp_path)
    assert result.returncode != 0 and not figures


def test_garbled_gain_fails(tmp_path):
    make(tmp_path, 45.0, 45.0)
    (tmp_path / "psrr.txt").write_text("end gain\nlow 0.9\nhigh nan\n")
    result, figures = run(tmp_path)
    assert result.returncode != 0 and not figures


def test_flat_supply_fails(tmp_path):
    make(tmp_path, 45.0, 45.0)
    data = np.loadtxt(tmp_path / "psrr_low.txt", skiprows=1)
    data[:, 1] = 3.3
    np.savetxt(tmp_path / "psrr_low.txt", data, fmt="%.9e", header=" time supply clk vout", comments="")
    result, figures = run(tmp_path)
    assert result.returncode != 0 and "no ripple" in result.stderr
