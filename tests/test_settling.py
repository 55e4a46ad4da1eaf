"""Known-answer and bad-input tests of the settling measurement."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

PERIOD = 800e-12
START = 1.015e-9 - PERIOD / 2  # first track edge, as in the bench clock
GAIN = 0.9
STEP_EDGES = (4, 36)  # hold edges whose read the steps follow


def hold_edge(index):
    return START + PERIOD / 2 + index * PERIOD


def clock(time):
    phase = np.mod(time - START, PERIOD)
    distance = np.where(phase < PERIOD / 2, np.minimum(phase, PERIOD / 2 - phase),
                        -np.minimum(phase - PERIOD / 2, PERIOD - phase))
    return 0.4 * np.clip(distance / 15e-12, -1, 1)


def h_column(time, vin, dip, lift=0.02):
    """H of one side: its track level, `lift` higher in hold, and a triangular dip of `dip`
    below the track level in the first 100 ps of every track phase."""
    index = np.floor((time - START) / PERIOD)
    since = time - (START + index * PERIOD)
    tracking = since < PERIOD / 2
    level = 1.7 + 0.5 * vin
    shape = np.clip(1 - np.abs(since - 50e-12) / 50e-12, 0, None)
    return np.where(tracking, level - dip * shape,
                    1.7 + 0.5 * np.interp(time - since + PERIOD / 2, time, vin) + lift)


def step_record(path, first_errors, thermal, tau, stop=56.2e-9, flat=False, dips=None,
                core=None):
    """Input steps of -0.6 V and +0.6 V; each step's held samples carry a thermal tail and an
    electrical error on the first ones (first_errors[step][k], a share of the step)."""
    time = np.arange(0, stop, 2e-12)
    starts = [hold_edge(edge) + 315e-12 for edge in STEP_EDGES]
    vin = np.full(time.size, 0.3)
    if not flat:
        vin = 0.3 - 0.6 * np.clip((time - starts[0]) / 30e-12, 0, 1) \
                  + 0.6 * np.clip((time - starts[1]) / 30e-12, 0, 1)

    # held value of every hold phase, read at any time inside it
    index = np.floor((time - START - PERIOD / 2) / PERIOD).astype(int)
    edge = hold_edge(index)
    read = edge + 300e-12
    level = GAIN * np.interp(edge, time, vin)
    for step, when in enumerate(starts):
        size = GAIN * (-0.6 if step == 0 else 0.6)
        later = read > when
        if step + 1 < len(starts):
            later &= read < starts[step + 1]
        delay = read - when
        level = level + np.where(later, thermal[step] * size * np.exp(-delay / tau), 0.0)
        first = index[later].min() if later.any() else 0
        for k, share in enumerate(first_errors[step]):
            level = level + np.where(later & (index == first + k), share * size, 0.0)
    holding = time - edge < PERIOD / 2
    vout = np.where(holding, level, GAIN * vin)
    columns, header = [time, vin, clock(time), vout], " time vin clk vout"
    if dips is not None:
        columns += [h_column(time, vin, dips[0]), h_column(time, -vin, dips[1])]
        header += " hp hn"
    if core is not None:
        columns.append(core * vout)
        header += " vo"
    np.savetxt(path, np.column_stack(columns), fmt="%.9e", header=header, comments="")
    return path


def run(*options):
    result = subprocess.run([sys.executable, "scripts/settling.py", *map(str, options)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return result, figures


def measured(*options):
    result, figures = run(*options)
    assert result.returncode == 0, result.stderr
    return figures


@pytest.mark.parametrize("errors", [([2e-3], [5e-4]), ([5e-4], [2e-3])])
def test_worst_step_error_in_either_order(tmp_path, errors):
    path = step_record(tmp_path / "settle.txt", errors, (-4e-3, -4e-3), 4.9e-9)
    figures = measured("--file", path)
    assert figures["error_pct"] == pytest.approx(0.2, abs=0.005)
    assert figures["first_error_pct"] == pytest.approx(0.2, abs=0.005)
    assert figures["thermal_pct"] == pytest.approx(-0.4, abs=0.01)
    assert figures["thermal_ns"] == pytest.approx(4.9, rel=0.02)
    assert figures["step_v"] == pytest.approx(0.54, rel=1e-3)
    assert figures["steps"] == 2


def test_error_keeps_its_sign(tmp_path):
    path = step_record(tmp_path / "settle.txt", ([-1e-3], [3e-4]), (0.0, 0.0), 4.9e-9)
    figures = measured("--file", path)
    assert figures["error_pct"] == pytest.approx(0.1, abs=0.003)
    assert figures["first_error_pct"] == pytest.approx(-0.1, abs=0.003)


def test_second_sample_counts(tmp_path):
    # an electrical error that has not gone by the second read is still settling error
    # The fit from 1 ns takes up part of an error on the second read, at 1.6 ns.
    path = step_record(tmp_path / "settle.txt", ([0, 3e-3], [0]), (-3e-3, -3e-3), 4.9e-9)
    assert measured("--file", path)["error_pct"] > 0.15


@pytest.mark.parametrize("thermal", [(-6e-3, 2e-3), (2e-3, -6e-3)])
def test_larger_thermal_tail_in_either_order(tmp_path, thermal):
    path = step_record(tmp_path / "settle.txt", ([0], [0]), thermal, 3e-9)
    figures = measured("--file", path)
    assert figures["thermal_pct"] == pytest.approx(-0.6, abs=0.01)
    assert figures["thermal_ns"] == pytest.approx(3.0, rel=0.02)
    assert figures["error_pct"] < 0.005


@pytest.mark.parametrize("dips", [(0.05, 0.03), (0.03, 0.05)])
def test_dip_of_h_on_either_side(tmp_path, dips):
    path = step_record(tmp_path / "settle.txt", ([0], [0]), (0, 0), 4.9e-9, dips=dips)
    figures = measured("--file", path, "--dip")
    assert figures["h_dip_mv"] == pytest.approx(50, abs=1)
    assert figures["h_drop_mv"] == pytest.approx(70, abs=1)


def test_core_column_read_apart(tmp_path):
    # the core's output is a scaled copy of the output here, so its shares are the same
    path = step_record(tmp_path / "settle.txt", ([1e-3], [0]), (-4e-3, 0), 4.9e-9, core=0.7)
    figures = measured("--file", path, "--core")
    assert figures["core_error_pct"] == pytest.approx(figures["error_pct"], rel=1e-3)
    assert figures["core_thermal_pct"] == pytest.approx(-0.4, abs=0.01)


def test_dip_needs_h_columns(tmp_path):
    path = step_record(tmp_path / "settle.txt", ([0], [0]), (0, 0), 4.9e-9)
    result, _ = run("--file", path, "--dip")
    assert result.returncode != 0 and "missing column hp, hn" in result.stderr


def test_short_record_fails(tmp_path):
    path = step_record(tmp_path / "settle.txt", ([0], [0]), (0, 0), 4.9e-9, stop=45e-9)
    result, _ = run("--file", path)
    assert result.returncode != 0 and "record ends" in result.stderr


def test_flat_input_fails(tmp_path):
    path = step_record(tmp_path / "settle.txt", ([0], [0]), (0, 0), 4.9e-9, flat=True)
    result, _ = run("--file", path)
    assert result.returncode != 0 and "no step" in result.stderr


def test_wrong_step_count_fails(tmp_path):
    path = step_record(tmp_path / "settle.txt", ([0], [0]), (0, 0), 4.9e-9)
    result, _ = run("--file", path, "--steps", 3)
    assert result.returncode != 0 and "2 input steps found, 3 expected" in result.stderr


@pytest.mark.parametrize("case,message", [("held_garbled_line.txt", "not a number"),
                                          ("held_missing_column.txt", "missing column"),
                                          ("held_nan_value.txt", "NaN")])
def test_bad_input_fails(case, message):
    result, _ = run("--file", CASES / case)
    assert result.returncode != 0 and message in result.stderr


def test_missing_file_fails(tmp_path):
    result, _ = run("--file", tmp_path / "settle.txt")
    assert result.returncode != 0 and "no such file" in result.stderr
