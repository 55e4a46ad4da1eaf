"""Known-answer and bad-input tests of the model bench's measurements and parameters."""
import math
import os
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench as bench  # noqa: E402


def db(ratio):
    return 20 * math.log10(ratio)


# ---- DAC terms ----

def gain_dac(fixed=800e-6, coarse=32e-6, fine=1.6e-6):
    return {code: fixed + coarse * (code >> 4) + fine * (code & 15)
            for code in (0, 15, 64, 128, 240)}


def test_gain_dac_known_answer():
    terms = bench.gain_dac_terms(gain_dac())
    assert terms["GAIN_FIXED_A"] == pytest.approx(800e-6)
    assert terms["GAIN_COARSE_A"] == pytest.approx(32e-6)
    assert terms["GAIN_FINE_CELL_A"] == pytest.approx(3.2e-6)
    assert terms["GAIN_FINE_RATIO"] == pytest.approx(0.5)


def test_gain_dac_mirror_made_one_to_one():
    terms = bench.gain_dac_terms(gain_dac(fine=3.2e-6))
    assert terms["GAIN_FINE_RATIO"] == pytest.approx(1.0)


def test_gain_dac_falling_current_fails():
    with pytest.raises(bench.BenchError):
        bench.gain_dac_terms(gain_dac(coarse=-32e-6))


def test_gain_dac_missing_code_fails():
    currents = gain_dac()
    del currents[15]
    with pytest.raises(bench.BenchError):
        bench.gain_dac_terms(currents)


def offset_dac(coarse=4e-6, fine=0.125e-6, sign=1):
    def difference(code):
        return sign * (coarse * (2 * (code >> 5) - 31) + fine * (2 * (code & 31) - 32))
    return {code: difference(code) for code in (0, 31, 512, 1023)}


def test_offset_dac_known_answer():
    differences = offset_dac()
    assert differences[512] == pytest.approx(0, abs=1e-15)
    terms = bench.offset_dac_terms(differences)
    assert terms["OFFSET_COARSE_A"] == pytest.approx(4e-6)
    assert terms["OFFSET_FINE_CELL_A"] == pytest.approx(0.25e-6)
    assert terms["OFFSET_FINE_RATIO"] == pytest.approx(0.5)


def test_offset_dac_swapped_outputs_fail():
    with pytest.raises(bench.BenchError):
        bench.offset_dac_terms(offset_dac(sign=-1))


def test_supply_coupling_known_answer_and_sign():
    span = 250e-6
    assert bench.supply_coupling(-span / 2, span / 2, complex(-0.3e-6, -0.4e-6),
                                 complex(0.3e-6, 0.4e-6)) == pytest.approx(0.004)
    assert bench.supply_coupling(-span / 2, span / 2, complex(0.3e-6, 0.4e-6),
                                 complex(-0.3e-6, -0.4e-6)) == pytest.approx(-0.004)


def test_supply_coupling_without_span_fails():
    with pytest.raises(bench.BenchError):
        bench.supply_coupling(1e-6, 1e-6, 0j, 1j)


# ---- gain cell's law ----

def law(tails, gain=1.1, a=0.3, a_per_k=0.0, nominal=1e-3):
    k = numpy.asarray(tails) / nominal
    return gain * k * (1 + a) / (1 + (a + a_per_k * (k - 1)) * k)


TAILS = [0.8e-3, 0.925e-3, 1.05e-3, 1.17e-3, 1.29e-3]


def test_law_known_answer():
    gain, a, a_per_k, residual = bench.fit_law(TAILS, law(TAILS, a_per_k=0.05))
    assert gain == pytest.approx(1.1, rel=1e-9)
    assert a == pytest.approx(0.3, rel=1e-9)
    assert a_per_k == pytest.approx(0.05, rel=1e-6)
    assert residual < 1e-9


def test_law_twice_the_gain():
    gain, a, a_per_k, _ = bench.fit_law(TAILS, 2 * law(TAILS))
    assert gain == pytest.approx(2.2, rel=1e-9)
    assert a == pytest.approx(0.3, rel=1e-9)
    assert a_per_k == pytest.approx(0, abs=1e-9)


def test_law_residual_shows_a_bent_point():
    gains = law(TAILS)
    gains[2] *= 1.01
    _, _, _, residual = bench.fit_law(TAILS, gains)
    assert 0.02 < residual < db(1.01)


def test_law_needs_four_points():
    with pytest.raises(bench.BenchError):
        bench.fit_law(TAILS[:3], law(TAILS[:3]))


# ---- core runs ----

def level_run(sign, ratio=0.96, droop_per_s=2e6, level=0.1, cell=1.04, core=0.94, pedestal=0.0):
    """Track until the hold edge, then the held value decaying at droop_per_s."""
    time = numpy.linspace(0, 3e-9, 3001)
    held = numpy.where(time < bench.HOLD_EDGE_S, 1.0,
                       ratio * (1 - droop_per_s * (time - bench.HOLD_EDGE_S)))
    va = numpy.full_like(time, sign * level)
    vo = sign * level * core * held
    step = numpy.where(time < bench.HOLD_EDGE_S, 0.0, pedestal)
    return {"time": time, "va": va, "vo": vo, "vout": cell * vo + step}


def test_hold_terms_known_answer():
    terms = bench.hold_terms(level_run(1), level_run(-1))
    read = 0.96 * (1 - 2e6 * (bench.READ_S - bench.HOLD_EDGE_S))
    assert terms["ratio"] == pytest.approx(read, rel=1e-9)
    assert terms["droop_per_s"] == pytest.approx(2e6 / (1 - 2e6 * (bench.READ_S - bench.HOLD_EDGE_S)),
                                                 rel=1e-6)
    assert terms["droop_v_per_s"] == pytest.approx(0, abs=1e-6)
    assert terms["core_held_gain"] == pytest.approx(read * 0.94, rel=1e-9)
    assert terms["pedestal_v"] == pytest.approx(0, abs=1e-12)


def test_hold_terms_pedestal_known_answer_and_sign():
    for pedestal in (-0.017, 0.034):
        terms = bench.hold_terms(level_run(1, pedestal=pedestal), level_run(-1, pedestal=pedestal))
        assert terms["pedestal_v"] == pytest.approx(pedestal, rel=1e-9)
        assert terms["ratio"] == pytest.approx(0.96 * (1 - 2e6 * (bench.READ_S - bench.HOLD_EDGE_S)),
                                               rel=1e-9)


def test_hold_terms_swapped_levels_keep_the_ratio():
    straight = bench.hold_terms(level_run(1), level_run(-1))
    swapped = bench.hold_terms(level_run(-1), level_run(1))
    assert swapped["ratio"] == pytest.approx(straight["ratio"])
    assert swapped["droop_per_s"] == pytest.approx(straight["droop_per_s"])


def test_hold_terms_without_difference_fail():
    with pytest.raises(bench.BenchError):
        bench.hold_terms(level_run(1), level_run(1))


def test_held_ratio_terms_known_answer():
    terms = bench.held_ratio_terms((0.8e-3, 1.3e-3), (0.962, 0.957), 0.0)
    assert terms["HELD_RATIO_PER_A"] == pytest.approx(-0.005 / 0.5e-3)
    assert terms["HELD_RATIO"] == pytest.approx(0.962 - 0.005 * 0.4)
    # the model's droop up to the read brings it back to the measured ratios
    droop = 1e6
    terms = bench.held_ratio_terms((0.8e-3, 1.3e-3), (0.962, 0.957), droop)
    kept = 1 - droop * (bench.READ_S - bench.HOLD_EDGE_S)
    at_low = terms["HELD_RATIO"] + terms["HELD_RATIO_PER_A"] * (0.8e-3 - 1e-3)
    assert at_low * kept == pytest.approx(0.962)


def test_held_ratio_terms_codes_swapped_fail():
    with pytest.raises(bench.BenchError):
        bench.held_ratio_terms((1.3e-3, 0.8e-3), (0.957, 0.962), 0.0)


def sine_runs(magnitude=3e-4, degrees=60.0, gain=0.9):
    time = numpy.linspace(0, 3e-9, 6001)
    omega = 2 * math.pi * bench.FEEDTHROUGH_HZ
    va = 0.15 * numpy.sin(omega * time)
    frozen_va = numpy.where(time < bench.FREEZE_S, va, 0.15 * math.sin(omega * bench.FREEZE_S))
    coupled = 0.15 * numpy.sin(omega * time + math.radians(degrees))
    at_freeze = 0.15 * math.sin(omega * bench.FREEZE_S + math.radians(degrees))
    moved = numpy.where(time < bench.FREEZE_S, 0.0, coupled - at_freeze)
    held = 0.02
    live = {"time": time, "va": va, "vo": held + gain * magnitude * moved, "vout": 0 * time}
    frozen = {"time": time, "va": frozen_va, "vo": held + 0 * time, "vout": 0 * time}
    return live, frozen


def test_feedthrough_known_answer():
    live, frozen = sine_runs()
    terms = bench.feedthrough_terms(live, frozen, 0.9)
    assert terms["FEEDTHROUGH"] == pytest.approx(3e-4, rel=1e-3)
    assert terms["FEEDTHROUGH_DEG"] == pytest.approx(60.0, abs=0.1)
    assert terms["feedthrough_db"] == pytest.approx(db(3e-4), abs=0.01)


def test_feedthrough_phase_sign():
    live, frozen = sine_runs(degrees=-60.0)
    assert bench.feedthrough_terms(live, frozen, 0.9)["FEEDTHROUGH_DEG"] == pytest.approx(-60.0, abs=0.1)


def test_feedthrough_without_coupling_fails():
    live, frozen = sine_runs(magnitude=0.0)
    with pytest.raises(bench.BenchError):
        bench.feedthrough_terms(live, frozen, 0.9)


# ---- files and logs ----

def test_waveform_garbled_fails():
    with pytest.raises(bench.BenchError):
        bench.waveform(CASES / "model_wave_garbled.txt")


def test_waveform_missing_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.waveform(tmp_path / "none")


def test_figures_missing_value_fails():
    text = (CASES / "model_log_missing.txt").read_text()
    assert bench.figures(text, ["front_gain_0"]) == {"front_gain_0": 0.924951}
    with pytest.raises(bench.BenchError):
        bench.figures(text, ["front_gain_0", "cell_gain_0"])


def test_figures_nan_fails():
    with pytest.raises(bench.BenchError):
        bench.figures("gain = nan\n", ["gain"])


def test_block_deck_needs_a_title(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* no title\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.block_deck(deck, "h.spice", "n.spice", {})
    deck.write_text("title\nV1 a 0 1\n.end\n")
    lines = bench.block_deck(deck, "h.spice", "n.spice", {"x": 2.5}).splitlines()
    assert lines[:5] == ["title", ".include h.spice", ".include n.spice", ".param x=2.5",
                         ".csparam x=2.5"]


def test_parameter_file():
    text = bench.parameter_file({"A": 1.5, "B_HZ": 4.07098e9})
    assert text == ".A(1.500000000000e+00),\n.B_HZ(4.070980000000e+09)\n"


def held_lines(gains):
    return "\n".join(f"held {code} {gain:.9e}" for code, gain in enumerate(gains))


def test_read_held_known_answer():
    gains = [0.75 + 0.002 * code for code in range(256)]
    assert bench.read_held(held_lines(gains), "t") == pytest.approx(gains)


@pytest.mark.parametrize("name", ["model_held_missing_code.txt", "model_held_garbled.txt"])
def test_read_held_bad_input_fails(name):
    with pytest.raises(bench.BenchError):
        bench.read_held((CASES / name).read_text(), name)


def test_read_held_nan_fails():
    gains = [0.75] * 256
    text = held_lines(gains).replace("held 7 7.500000000e-01", "held 7 nan")
    with pytest.raises(bench.BenchError):
        bench.read_held(text, "t")


# ---- comparison ----

def test_compare_picks_the_worst_code_either_way():
    transistors = [1.0] * 256
    model = list(transistors)
    model[10] = 10 ** (0.03 / 20)
    model[200] = 10 ** (-0.04 / 20)
    assert bench.compare(model, transistors) == (pytest.approx(0.04), 200)
    model[10] = 10 ** (0.04 / 20)
    model[200] = 10 ** (-0.03 / 20)
    assert bench.compare(model, transistors) == (pytest.approx(0.04), 10)


def test_compare_short_list_fails():
    with pytest.raises(bench.BenchError):
        bench.compare([1.0] * 255, [1.0] * 256)


def test_worst_simulator_either_way():
    assert bench.worst_simulator({"icarus": (0.02, 3), "verilator": (0.03, 4)}) == "verilator"
    assert bench.worst_simulator({"icarus": (0.03, 3), "verilator": (0.02, 4)}) == "icarus"
    with pytest.raises(bench.BenchError):
        bench.worst_simulator({})


def test_fine_step_known_answer():
    gains = []
    for code in range(256):
        gains.append(10 ** ((0.07 * (code >> 4) + 0.01 * (code & 15)) / 20))
    assert bench.fine_step_db(gains) == pytest.approx(0.01)
    doubled = [10 ** ((0.07 * (code >> 4) + 0.02 * (code & 15)) / 20) for code in range(256)]
    assert bench.fine_step_db(doubled) == pytest.approx(0.02)


# ---- runs ----

def test_failed_simulation_fails(tmp_path):
    deck = "forced failure\nV1 a 0 1\nR1 a 0 1\n.control\necho \"Error: forced\"\nquit 1\n.endc\n.end\n"
    with pytest.raises(bench.BenchError):
        bench.simulate("bad", deck, tmp_path)


def test_good_simulation_passes(tmp_path):
    deck = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nlet half = v(b)\n"
    deck += "echo \"half = $&half\"\n.endc\n.end\n"
    _, text = bench.simulate("good", deck, tmp_path)
    assert bench.figures(text, ["half"])["half"] == pytest.approx(0.5)


def fake_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def test_notes_on_stderr_leave_figures_whole(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "printf 'half = 0'\n"
                 "printf 'Note: Starting dynamic gmin stepping\\n' >&2\nprintf '.5\\n'\n")
    _, text = bench.simulate("split", "title\n.end\n", tmp_path)
    assert bench.figures(text, ["half"])["half"] == pytest.approx(0.5)


def test_error_on_stderr_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'half = 0.5'\necho 'Error: no such vector' >&2\n")
    with pytest.raises(bench.BenchError):
        bench.simulate("stderr", "title\n.end\n", tmp_path)
