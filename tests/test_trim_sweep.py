"""Parsing and comparison tests of the trim sweep script."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import trim  # noqa: E402
import trim_sweep  # noqa: E402
from trim_sweep import SweepError  # noqa: E402

CLOCK = (0.18661823094, 0.55127115804)


def db(ratio):
    return 20 * math.log10(ratio)


# sweep files

def test_gain_sweep_known_answer():
    points = trim_sweep.read_sweep(CASES / "sweep_gain.txt", 10, 12, 2)
    assert sorted(points) == [10, 11, 12]
    trim_sweep.check_points(points, CLOCK, "gain")
    gains = trim_sweep.track_gains(points, 2.65, 2.75)
    # 0.16 V out for 0.2 V in: a factor of 2 in the input step or a swapped pair shows here
    assert gains[10] == pytest.approx(0.8, abs=1e-12)
    assert gains[11] == pytest.approx(0.81, abs=1e-12)
    assert gains[12] == pytest.approx(1.1, abs=1e-12)


def test_swapped_input_levels_fail():
    points = trim_sweep.read_sweep(CASES / "sweep_gain.txt", 0, 2, 2)
    with pytest.raises(SweepError, match="input levels"):
        trim_sweep.track_gains(points, 2.75, 2.65)


def test_falling_output_fails():
    points = trim_sweep.read_sweep(CASES / "sweep_gain.txt", 0, 2, 2)
    for rows in points.values():
        rows[0][1], rows[1][1] = rows[1][1], rows[0][1]
    with pytest.raises(SweepError, match="not positive"):
        trim_sweep.track_gains(points, 2.65, 2.75)


def test_offset_sweep_reads_one_level_a_code():
    points = trim_sweep.read_sweep(CASES / "sweep_gain.txt", 100, 105, 1)
    assert [rows[0][1] for rows in points.values()] == [-0.08, 0.08, -0.081, 0.081, -0.1, 0.12]


@pytest.mark.parametrize("case, message", [
    ("sweep_short.txt", "4 points"),
    ("sweep_garbled.txt", "unreadable numbers"),
    ("sweep_nan.txt", "unreadable line"),
    ("sweep_header.txt", "first line"),
    ("none.txt", "no file"),
])
def test_bad_sweep_fails(case, message):
    with pytest.raises(SweepError, match=message):
        trim_sweep.read_sweep(CASES / case, 0, 2, 2)


def test_too_few_codes_for_the_range_fails():
    with pytest.raises(SweepError, match="6 points for codes 0 to 3"):
        trim_sweep.read_sweep(CASES / "sweep_gain.txt", 0, 3, 2)


def test_point_in_another_state_fails():
    points = trim_sweep.read_sweep(CASES / "sweep_other_state.txt", 0, 2, 2)
    with pytest.raises(SweepError, match="code 0: clock lines"):
        trim_sweep.check_points(points, CLOCK, "gain")


# clocked runs

def test_held_runs_known_answer():
    runs = trim_sweep.read_held(CASES / "sweep_held_gain.txt", "gain", (0, 128, 255))
    assert runs[128] == (1.0, 0.97)
    track = [0.8 + 0.4 * code / 255 for code in range(256)]
    held = trim_sweep.held_gains(track, runs)
    assert held[0] == pytest.approx(0.78)
    assert held[128] == pytest.approx(track[128] * 0.97)
    # halfway between the clocked codes 0 and 128 the ratio is the mean of theirs
    assert held[64] == pytest.approx(track[64] * (0.78 / 0.8 + 0.97) / 2)


@pytest.mark.parametrize("case, message", [
    ("sweep_held_missing_code.txt", "needed at codes"),
    ("sweep_held_short_line.txt", "unreadable line"),
    ("sweep_held_wrong_kind.txt", "unreadable line"),
    ("none.txt", "no file"),
])
def test_bad_held_runs_fail(case, message):
    with pytest.raises(SweepError, match=message):
        trim_sweep.read_held(CASES / case, "gain", (0, 128, 255))


def test_pedestal_adds_to_the_track_offset():
    # held 2 mV above track at code 0 and 4 mV above at 1023
    runs = {0: (-0.100, -0.098), 512: (0.0, 0.003), 1023: (0.100, 0.104)}
    track = [(code - 512) * 0.2e-3 for code in range(1024)]
    pedestal, held = trim_sweep.held_offsets(track, runs)
    assert pedestal[0] == pytest.approx(2e-3)
    assert pedestal[1023] == pytest.approx(4e-3)
    assert held[512] == pytest.approx(3e-3)
    assert held[1023] == pytest.approx(track[1023] + 4e-3)


# comparison

@pytest.mark.parametrize("errors, code, worst", [
    ({3: 0.01, 200: -0.03}, 200, -0.03),
    ({3: -0.03, 200: 0.01}, 3, -0.03),
    ({3: 0.03, 200: -0.01}, 3, 0.03),
    ({3: -0.01, 200: 0.03}, 200, 0.03),
])
def test_worst_error_in_both_orders(errors, code, worst):
    value = [1.0 + 0.001 * c for c in range(256)]
    reference = [v * 10 ** (errors.get(c, 0.0) / 20) for c, v in enumerate(value)]
    found = trim_sweep.worst_error(reference, value)
    assert found[0] == code
    assert found[1] == pytest.approx(worst, abs=1e-9)


def test_worst_error_of_a_factor_of_two():
    value = [1.0] * 256
    reference = [1.0] * 255 + [2.0]
    assert trim_sweep.worst_error(reference, value) == (255, pytest.approx(6.0206, abs=1e-4))


def test_worst_error_needs_equal_lengths():
    with pytest.raises(SweepError):
        trim_sweep.worst_error([1.0] * 255, [1.0] * 256)


def test_superposition_of_a_linear_dac_matches_it():
    def gain(code):
        return 0.85 + 0.002 * code
    measured = {code: gain(code) for code in trim.MEASURED}
    held = {code: 0.98 * gain(code) for code in trim.HELD_CODES}
    superposed = trim_sweep.superposition((measured, held))
    exact = [0.98 * gain(code) for code in range(256)]
    code, error = trim_sweep.worst_error(superposed, exact)
    assert abs(error) < 1e-9


def test_superposition_misses_a_bent_coarse_bit():
    # bit 5 alone is 2 units heavy only when bit 7 is also set, which no bit weight can follow
    def gain(code):
        current = code + (2 if code & 0xA0 == 0xA0 else 0)
        return 0.85 + 0.002 * current
    measured = {code: gain(code) for code in trim.MEASURED}
    held = {code: gain(code) for code in trim.HELD_CODES}
    sweep = [gain(code) for code in range(256)]
    code, error = trim_sweep.worst_error(trim_sweep.superposition((measured, held)), sweep)
    assert code & 0xA0 == 0xA0
    assert error < 0


# figures

def test_gain_figures_find_a_falling_code():
    held = [0.8 + 0.002 * code for code in range(256)]
    held[100] = held[101] + 0.0001
    figures = trim_sweep.gain_figures(held)
    assert figures["falling_codes"] == [100]
    assert figures["step_min_code"] == 100
    assert figures["step_max_code"] == 99
    assert figures["gain_min_db"] == pytest.approx(db(0.8))


def test_offset_figures_find_gaps_and_reversals():
    offset = [(code - 512) * 0.25 for code in range(1024)]
    offset[600] += 1.2
    offset[700] -= 0.3
    figures = trim_sweep.offset_figures(offset)
    assert figures["step_max_code"] == 599
    assert figures["step_max_mv"] == pytest.approx(1.45)
    assert figures["gaps"] == [599]
    assert figures["reversed_codes"] == [600, 699]


def test_falling_offset_is_read_in_its_own_direction():
    offset = [(512 - code) * 0.25 for code in range(1024)]
    figures = trim_sweep.offset_figures(offset)
    assert figures["reversed_codes"] == []
    assert figures["step_max_mv"] == pytest.approx(-0.25)


def test_unity_code():
    held = [0.8 + 0.002 * code for code in range(256)]
    assert trim_sweep.unity_code(held) == 100
