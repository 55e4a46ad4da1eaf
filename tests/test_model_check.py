"""Tests of the model check's readers and comparisons."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model_check  # noqa: E402


def test_sweep_known_answer():
    values = model_check.read_sweep(CASES / "model_check_sweep.csv", "gain", 3)
    assert values == {0: -0.445, 1: 0.424, 2: 1.214}
    assert model_check.sweep_gain_code(CASES / "model_check_sweep.csv") == 7


@pytest.mark.parametrize("name, count", [("model_check_sweep_garbled.csv", 3),
                                         ("model_check_sweep_short.csv", 3),
                                         ("model_check_sweep.csv", 4),
                                         ("absent.csv", 3)])
def test_sweep_bad_input_fails(name, count):
    with pytest.raises(model_check.CheckError):
        model_check.read_sweep(CASES / name, "gain", count)


def test_sweep_missing_column_or_gain_code_fails():
    with pytest.raises(model_check.CheckError, match="columns of offset"):
        model_check.read_sweep(CASES / "model_check_sweep.csv", "offset", 3)
    with pytest.raises(model_check.CheckError, match="gain code"):
        model_check.sweep_gain_code(CASES / "model_check_sweep_short.csv")


def test_worst_picks_the_largest_either_way():
    reference = {0: 1.0, 1: 1.0, 2: 1.0}
    for model in ({0: 1.0, 1: 2.0, 2: 0.9}, {0: 0.9, 1: 1.0, 2: 2.0}):
        error, code = model_check.worst(model, reference, lambda m, t: 20 * math.log10(m / t))
        assert error == pytest.approx(6.0206, abs=1e-4)
        assert model[code] == 2.0
    error, code = model_check.worst({0: 0.5, 1: 1.0, 2: 1.0}, reference, lambda m, t: m - t)
    assert (error, code) == (pytest.approx(0.5), 0)


def test_worst_needs_the_same_codes():
    with pytest.raises(model_check.CheckError):
        model_check.worst({0: 1.0}, {0: 1.0, 1: 1.0}, lambda m, t: m - t)


def test_bench_figures_known_answer_and_missing(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis\nf3db                =  4.35e+09\npsrr_db = 1\n")
    (tmp_path / "post.log").write_text("psrr_db = 47.5\npsrr_low_db = -47.5\nnote = 4x7\n")
    figures = model_check.bench_figures(tmp_path)
    assert figures == {"f3db": 4.35e9, "psrr_db": 47.5, "psrr_low_db": -47.5}
    assert model_check.needed(figures, ["psrr_db"], "psrr") is figures
    with pytest.raises(model_check.CheckError, match="psrr_high_db"):
        model_check.needed(figures, ["psrr_high_db"], "psrr")
    with pytest.raises(model_check.CheckError):
        model_check.bench_figures(tmp_path / "absent")


def test_rejection_known_answer_and_sign():
    assert model_check.rejection_db(0.8, 8e-4) == pytest.approx(60.0)
    assert model_check.rejection_db(0.8, -8e-4) == pytest.approx(60.0)
    assert model_check.rejection_db(1.6, 8e-4) == pytest.approx(66.0206, abs=1e-4)
    with pytest.raises(model_check.CheckError):
        model_check.rejection_db(0.8, 0.0)


def test_model_lines_reads_one_kind():
    output = "held 0 9.5e-01\noffset 0 -1.0e-01\nheld 1 1.05e+00\nsupply 0 0 0.8 1e-4\n"
    assert model_check.model_lines(output, "held") == {0: 0.95, 1: 1.05}
    assert model_check.model_lines(output, "offset") == {0: -0.1}
