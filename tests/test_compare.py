"""Known-answer and bad-input tests of the reference follower's Vbe check and the comparison decks."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_measure import PERIOD, START, clock, hold_edge, time_grid

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import compare  # noqa: E402
import held  # noqa: E402
import sef_vbe  # noqa: E402

SETTLE, RELEASE = 60e-12, 20e-12


def vbe_record(path, hold_level, late_bump=0.0):
    """Vbe of 0.9 V in track that falls to hold_level within 40 ps of each hold edge.

    late_bump lifts the P side 200 ps into every hold, for 10 ps.
    """
    time = time_grid(12e-9, seed=5)
    index = np.floor((time - START - PERIOD / 2) / PERIOD)
    since = time - hold_edge(index)
    holding = since < PERIOD / 2
    fall = np.clip(since / 40e-12, 0, 1)
    vbe = np.where(holding, 0.9 + (hold_level - 0.9) * fall, 0.9)
    bump = np.where(holding & (since > 200e-12) & (since < 210e-12), late_bump, 0.0)
    np.savetxt(path, np.column_stack([time, clock(time), vbe + bump, vbe - 0.05]), fmt="%.9e",
               header=" time clk vbe_p vbe_n", comments="")
    return path


def test_known_highest_vbe(tmp_path):
    value, holds = sef_vbe.highest_vbe(vbe_record(tmp_path / "vbe.txt", -0.3), SETTLE, RELEASE)
    assert value == pytest.approx(-0.3, abs=1e-6)
    assert holds >= 12


def test_late_rise_is_found(tmp_path):
    path = vbe_record(tmp_path / "vbe.txt", -0.3, late_bump=0.35)
    value, _ = sef_vbe.highest_vbe(path, SETTLE, RELEASE)
    assert value == pytest.approx(0.05, abs=1e-6)
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "sef_vbe.py"), "--data",
                             str(path)], capture_output=True, text=True)
    assert result.returncode != 0


def test_missing_column_fails(tmp_path):
    path = tmp_path / "vbe.txt"
    time = time_grid(4e-9)
    np.savetxt(path, np.column_stack([time, clock(time), time * 0]), fmt="%.9e",
               header=" time clk vbe_p", comments="")
    with pytest.raises(held.MeasureError):
        sef_vbe.highest_vbe(path, SETTLE, RELEASE)


def test_record_without_a_whole_hold_fails(tmp_path):
    path = tmp_path / "vbe.txt"
    time = time_grid(0.3e-9)
    np.savetxt(path, np.column_stack([time, clock(time), time * 0, time * 0]), fmt="%.9e",
               header=" time clk vbe_p vbe_n", comments="")
    with pytest.raises(held.MeasureError):
        sef_vbe.highest_vbe(path, SETTLE, RELEASE)


def test_sine_deck_changes_both_sines():
    text = "Cirtrak hold-mode feedthrough: 0.6 Vppd at 600 MHz\n" \
           "VSP sinp 0 dc {vdd-0.6} sin({vdd-0.6} 0.15 600e6)\n" \
           "VSN sinn 0 dc {vdd-0.6} sin({vdd-0.6} -0.15 600e6)\n"
    deck = compare.sine_deck(text, 0.15, 1500)
    assert "sin({vdd-0.6} 0.0375 1500e6)" in deck
    assert "sin({vdd-0.6} -0.0375 1500e6)" in deck
    assert deck.startswith("Cirtrak hold-mode feedthrough: 0.15 Vppd at 1500 MHz")


def test_sine_deck_without_the_bench_sines_fails():
    with pytest.raises(ValueError):
        compare.sine_deck("title\nVSP sinp 0 dc 1\n", 0.6, 600)
