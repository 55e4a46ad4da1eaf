"""Known-answer and bad-input tests of the held-value measurement scripts."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import held  # noqa: E402

PERIOD = 800e-12
FS = 1 / PERIOD
START = 0.05e-9  # first track edge; the record opens in hold
AMPLITUDE = 0.3  # 0.6 V peak-to-peak differential
SCRIPTS = ["function_fit.py", "sfdr.py"]


# synthetic records

def time_grid(stop, seed=1):
    """Uneven steps of 1 to 3 ps, as a transient run writes them."""
    steps = np.random.default_rng(seed).uniform(1e-12, 3e-12, int(stop / 1e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def clock(time):
    """0.8 V peak-to-peak differential clock, 30 ps edges, track while positive."""
    phase = np.mod(time - START, PERIOD)
    distance = np.where(phase < PERIOD / 2, np.minimum(phase, PERIOD / 2 - phase),
                        -np.minimum(phase - PERIOD / 2, PERIOD - phase))
    return 0.4 * np.clip(distance / 15e-12, -1, 1)


def hold_edge(index):
    return START + PERIOD / 2 + index * PERIOD


def track_and_hold(time, tracking, in_hold=None):
    """Output that follows tracking(t) in track and keeps tracking(hold edge) in hold.

    in_hold(t, edge, index) adds a hold-phase term (leakage, an injected error).
    """
    index = np.floor((time - START - PERIOD / 2) / PERIOD)
    edge = hold_edge(index)
    holding = time - edge < PERIOD / 2
    value = np.where(holding, tracking(edge), tracking(time))
    if in_hold is not None:
        value = value + np.where(holding, in_hold(time, edge, index.astype(int)), 0.0)
    return value


def write(path, time, vin, clk, vout):
    np.savetxt(path, np.column_stack([time, vin, clk, vout]), fmt="%.9e",
               header=" time vin clk vout", comments="")
    return path


def sine_record(path, frequency, stop, output, in_hold=None, phase=0.4):
    time = time_grid(stop)

    def vin_at(t):
        return AMPLITUDE * np.sin(2 * math.pi * frequency * t + phase)

    vout = track_and_hold(time, lambda t: output(vin_at, t), in_hold)
    return write(path, time, vin_at(time), clock(time), vout)


def run(script, *options, env=None):
    result = subprocess.run([sys.executable, f"scripts/{script}", *map(str, options)],
                            cwd=ROOT, capture_output=True, text=True, env=env, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return result, figures


def measured(script, *options, env=None):
    result, figures = run(script, *options, env=env)
    assert result.returncode == 0, result.stderr
    return figures


# clock edges

def test_edges_fall_and_rise_where_drawn():
    time = time_grid(10e-9)
    noise = np.random.default_rng(2).uniform(-5e-3, 5e-3, time.size)
    falling, rising = held.clock_edges(time, clock(time) + noise)
    assert len(falling) == 12 and len(rising) == 13
    assert np.max(np.abs(falling - hold_edge(np.arange(12)))) < 0.5e-12
    assert np.max(np.abs(rising - (START + PERIOD * np.arange(13)))) < 0.5e-12


def test_uneven_edges_fail():
    with pytest.raises(held.MeasureError, match="evenly"):
        held.check_regular(np.array([0, 800, 1600, 2800, 3600]) * 1e-12)


# function fit

FUNCTION_FREQUENCY = 3 / 64 * FS


@pytest.mark.parametrize("gain,offset,delay", [(0.8, 12e-3, 7e-12), (1.1, -5e-3, -23e-12),
                                               (-0.8, 2e-3, 40e-12)])
def test_function_fit_known_answer(tmp_path, gain, offset, delay):
    path = sine_record(tmp_path / "held.txt", FUNCTION_FREQUENCY, 30e-9,
                       lambda vin, t: gain * vin(t + delay) + offset)
    figures = measured("function_fit.py", "--file", path)
    assert figures["gain"] == pytest.approx(gain, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(abs(gain)), abs=0.01)
    assert figures["offset_mv"] == pytest.approx(1e3 * offset, abs=0.05)
    assert figures["aperture_ps"] == pytest.approx(1e12 * delay, abs=0.5)
    assert figures["held_error_pct"] < 0.01
    assert figures["samples"] == 32


@pytest.mark.parametrize("errors", [{5: 3e-3, 20: -6e-3}, {5: -6e-3, 20: 3e-3}])
def test_function_fit_reports_worst_error(tmp_path, errors):
    # errors are keyed by held sample, after the two skipped hold edges
    def injected(t, edge, index):
        return sum(value * (index == 2 + sample) for sample, value in errors.items())

    path = sine_record(tmp_path / "held.txt", FUNCTION_FREQUENCY, 30e-9,
                       lambda vin, t: 0.9 * vin(t), injected)
    figures = measured("function_fit.py", "--file", path)
    # the fit takes up a little of the 6 mV spike, so the worst residual is just under 1 %
    assert 0.85 < figures["held_error_pct"] < 1.0


def test_function_fit_holds_on_falling_edges(tmp_path):
    # With the clock inverted, the fit reads a tracking output 300 ps after the real hold
    # edge, so its best delay lies outside the scan and the fit must fail.
    def tracking(t):
        return 0.9 * AMPLITUDE * np.sin(2 * math.pi * FUNCTION_FREQUENCY * t)

    time = time_grid(30e-9)
    path = write(tmp_path / "held.txt", time, tracking(time) / 0.9, -clock(time),
                 track_and_hold(time, tracking))
    result, figures = run("function_fit.py", "--file", path)
    assert result.returncode != 0 and "end of the scan" in result.stderr and not figures


def test_function_fit_too_few_samples(tmp_path):
    path = sine_record(tmp_path / "held.txt", FUNCTION_FREQUENCY, 20e-9, lambda vin, t: vin(t))
    result, figures = run("function_fit.py", "--file", path)
    assert result.returncode != 0 and "32 needed" in result.stderr and not figures


# SFDR

SFDR_FREQUENCY = 29 / 128 * FS


@pytest.mark.parametrize("hd2,hd3,spur", [(-55, -62, 58), (-62, -55, 41)])
def test_sfdr_known_harmonics(tmp_path, hd2, hd3, spur):
    def output(vin, t):
        angle = 2 * math.pi * SFDR_FREQUENCY * t + 0.4
        return 0.9 * AMPLITUDE * (np.sin(angle) + 10 ** (hd2 / 20) * np.cos(2 * angle + 0.7)
                                  + 10 ** (hd3 / 20) * np.sin(3 * angle + 1.1)) + 4e-3

    path = sine_record(tmp_path / "held.txt", SFDR_FREQUENCY, 106e-9, output)
    figures = measured("sfdr.py", "--file", path, "--bin", 29)
    assert figures["sfdr_db"] == pytest.approx(55, abs=0.1)
    assert figures["hd2_db"] == pytest.approx(hd2, abs=0.1)
    assert figures["hd3_db"] == pytest.approx(hd3, abs=0.1)
    assert figures["spur_bin"] == spur
    assert figures["fundamental_bin"] == 29


def test_sfdr_wrong_bin_fails(tmp_path):
    path = sine_record(tmp_path / "held.txt", SFDR_FREQUENCY, 106e-9, lambda vin, t: vin(t))
    result, figures = run("sfdr.py", "--file", path, "--bin", 30)
    assert result.returncode != 0 and "expected 30" in result.stderr and not figures


# 45/32 fs lands above Nyquist: the samples alias to bin 13, HD2 to bin 6 and HD3 to bin 7
HF_FREQUENCY = 45 / 32 * FS


@pytest.mark.parametrize("hd2,hd3,spur", [(-52, -58, 6), (-58, -52, 7)])
def test_sfdr_folded_input_bin(tmp_path, hd2, hd3, spur):
    def output(vin, t):
        angle = 2 * math.pi * HF_FREQUENCY * t + 0.4
        return 0.9 * AMPLITUDE * (np.sin(angle) + 10 ** (hd2 / 20) * np.cos(2 * angle + 0.7)
                                  + 10 ** (hd3 / 20) * np.sin(3 * angle + 1.1)) + 4e-3

    path = sine_record(tmp_path / "held.txt", HF_FREQUENCY, 29e-9, output)
    figures = measured("sfdr.py", "--file", path, "--bin", 45, "--count", 32)
    assert figures["sfdr_db"] == pytest.approx(52, abs=0.1)
    assert figures["hd2_db"] == pytest.approx(hd2, abs=0.1)
    assert figures["hd3_db"] == pytest.approx(hd3, abs=0.1)
    assert figures["spur_bin"] == spur
    assert figures["fundamental_bin"] == 13


def test_sfdr_folded_wrong_bin_fails(tmp_path):
    path = sine_record(tmp_path / "held.txt", HF_FREQUENCY, 29e-9, lambda vin, t: vin(t))
    result, figures = run("sfdr.py", "--file", path, "--bin", 44, "--count", 32)
    assert result.returncode != 0 and "expected 44" in result.stderr and not figures


# inputs the scripts can't use

@pytest.mark.parametrize("script", SCRIPTS)
@pytest.mark.parametrize("case,message", [
    ("held_absent.txt", "no such file"),
    ("held_missing_column.txt", "missing column vout"),
    ("held_garbled_line.txt", "not a number"),
    ("held_short_row.txt", "fields where the header has"),
    ("held_nan_value.txt", "NaN"),
    ("held_time_backwards.txt", "time runs backwards"),
    ("held_short_run.txt", "needed"),
])
def test_bad_input_fails(script, case, message):
    result, figures = run(script, "--file", CASES / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert not figures


@pytest.mark.parametrize("script", SCRIPTS)
def test_run_folder_without_held_file_fails(script, tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result, figures = run(script, env=env)
    assert result.returncode != 0 and "no such file" in result.stderr and not figures


def test_run_folder_is_the_default(tmp_path):
    sine_record(tmp_path / "held.txt", FUNCTION_FREQUENCY, 30e-9, lambda vin, t: vin(t))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    figures = measured("function_fit.py", env=env)
    assert figures["gain"] == pytest.approx(1, rel=1e-3)
