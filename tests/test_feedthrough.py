"""Known-answer and bad-input tests of the twin-run feedthrough measurement."""
import math

import numpy as np
import pytest

from test_measure import AMPLITUDE, CASES, PERIOD, START, clock, hold_edge, run, time_grid

FREQUENCY = 600e6
OMEGA = 2 * math.pi * FREQUENCY
FREEZE = 100e-12
DELAY = 55e-12
GAIN = 0.9


def live_input(t):
    return AMPLITUDE * np.sin(OMEGA * t + 0.4)


def hold_index(t):
    return np.floor((t - START - PERIOD / 2) / PERIOD)


def frozen_input(t):
    edge = hold_edge(hold_index(t))
    frozen = (t - edge >= FREEZE) & (t - edge < PERIOD / 2)
    return np.where(frozen, live_input(edge + FREEZE), live_input(t))


def held_node(t, frozen, coupling, turn, mismatch):
    """Tracks the live input, holds it at the hold edge, and couples the input in hold."""
    index = hold_index(t)
    edge = hold_edge(index)
    holding = t - edge < PERIOD / 2
    seen = np.minimum(t, edge + FREEZE) if frozen else t
    angle = OMEGA * seen + 0.4 + turn
    coupled = AMPLITUDE * (np.sin(angle) - np.sin(OMEGA * edge + 0.4 + turn))
    in_hold = live_input(edge) + coupling * coupled + mismatch(index)
    return np.where(holding, in_hold, live_input(t))


def write_run(path, seed, frozen, coupling=0.0, turn=0.0, mismatch=lambda index: 0.0,
              noise=0.0, stop=14e-9):
    time = time_grid(stop, seed)
    vh = held_node(time, frozen, coupling, turn, mismatch)
    late = time - DELAY
    index = hold_index(late)
    since = late - hold_edge(index)
    holding = since < PERIOD / 2
    # pedestal settling and droop, the same in both runs
    tail = np.where(holding, 4e-3 * np.exp(-since / 60e-12) - 1.5e3 * since, 0.0)
    vout = GAIN * held_node(late, frozen, coupling, turn, mismatch) + tail + 3e-3
    vout = vout + np.random.default_rng(seed + 10).normal(0, noise, time.size)
    vin = frozen_input(time) if frozen else live_input(time)
    np.savetxt(path, np.column_stack([time, vin, clock(time), vout, vh]), fmt="%.12e",
               header=" time vin clk vout vh", comments="")
    return path


def pair(tmp_path, coupling=0.0, turn=0.0, mismatch=lambda index: 0.0, noise=0.0, stop=14e-9):
    live = write_run(tmp_path / "live.txt", 1, False, coupling, turn, noise=noise, stop=stop)
    frozen = write_run(tmp_path / "frozen.txt", 2, True, coupling, turn, mismatch,
                       noise=noise, stop=stop)
    return ["--live", live, "--frozen", frozen, "--delay-ps", DELAY * 1e12]


@pytest.mark.parametrize("level_db,phase_deg", [(-60, 0), (-45, 70), (-70, -120)])
def test_known_coupling(tmp_path, level_db, phase_deg):
    options = pair(tmp_path, 10 ** (level_db / 20), math.radians(phase_deg))
    result, figures = run("feedthrough.py", *options)
    assert result.returncode == 0, result.stderr
    assert figures["ft_db"] == pytest.approx(level_db, abs=0.5)
    assert figures["held_gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.05)
    assert figures["hold_phases"] >= 12


def test_settling_alone_reads_no_coupling(tmp_path):
    # held values that differ by a few microvolts from hold to hold go into the intercepts
    options = pair(tmp_path, mismatch=lambda index: 20e-6 * np.cos(index), noise=1e-9)
    result, figures = run("feedthrough.py", *options)
    assert result.returncode == 0, result.stderr
    assert figures["ft_db"] < -100
    assert figures["held_mismatch_pct"] < 0.01


def test_path_delay_counts(tmp_path):
    # the same -50 dB coupling read without the path delay reads wrong
    options = pair(tmp_path, 10 ** (-50 / 20), 0.0)
    right = run("feedthrough.py", *options)[1]["ft_db"]
    wrong = run("feedthrough.py", *options[:-2], "--delay-ps", 0)[1]["ft_db"]
    assert right == pytest.approx(-50, abs=0.5)
    assert abs(wrong + 50) > 0.5


@pytest.mark.parametrize("rise,fall", [(3e-3, -5e-3), (5e-3, -3e-3)])
def test_hold_motion_is_the_worst_hold(tmp_path, rise, fall):
    # two holds ramp by rise and fall over the 90 ps window, on top of the shared tail
    options = pair(tmp_path)
    data = np.loadtxt(options[1], skiprows=1)
    time = data[:, 0]
    index = hold_index(time)
    since = time - hold_edge(index)
    holding = since < PERIOD / 2
    slope = np.where(index == 5, rise, np.where(index == 9, fall, 0.0)) / 90e-12
    data[:, 3] += np.where(holding, slope * since, 0.0)
    np.savetxt(options[1], data, fmt="%.12e", header=" time vin clk vout vh", comments="")

    def tail(since):
        return 4e-3 * math.exp(-(since - DELAY) / 60e-12) - 1.5e3 * (since - DELAY)

    shared = tail(390e-12) - tail(300e-12)
    worst = max(abs(rise + shared), abs(fall + shared))
    result, figures = run("feedthrough.py", *options)
    assert result.returncode == 0, result.stderr
    assert figures["hold_motion_mv"] == pytest.approx(1e3 * worst, rel=0.01)


def test_different_held_samples_fail(tmp_path):
    options = pair(tmp_path, 1e-3, mismatch=lambda index: 0.3e-3)
    result, figures = run("feedthrough.py", *options)
    assert result.returncode != 0 and "hold different samples" in result.stderr
    assert "ft_db" not in figures


def test_too_few_holds_fail(tmp_path):
    options = pair(tmp_path, 1e-3, stop=8e-9)
    result, figures = run("feedthrough.py", *options)
    assert result.returncode != 0 and "12 needed" in result.stderr and "ft_db" not in figures


def test_missing_frozen_run_fails(tmp_path):
    options = pair(tmp_path, 1e-3)
    options[3] = tmp_path / "absent.txt"
    result, figures = run("feedthrough.py", *options)
    assert result.returncode != 0 and "no such file" in result.stderr and not figures


@pytest.mark.parametrize("case,message", [("feedthrough_garbled_line.txt", "not a number"),
                                          ("held_missing_column.txt", "missing column")])
def test_bad_live_run_fails(tmp_path, case, message):
    options = pair(tmp_path, 1e-3)
    options[1] = CASES / case
    result, figures = run("feedthrough.py", *options)
    assert result.returncode != 0 and message in result.stderr and not figures
