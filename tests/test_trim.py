"""Known-answer and bad-input tests of the gain trim script."""
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MEASURED = [0, 1, 2, 4, 7, 8, 15, 16, 32, 64, 112, 128, 240, 255]


def run(path, *options):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "trim.py"), "--file", str(path),
                             *options], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def write(path, gain, held_ratio=1.0, codes=MEASURED, held_codes=(0, 255)):
    rows = ["kind code gain"]
    rows += [f"track {c} {gain(c)!r}" for c in codes]
    rows += [f"held {c} {gain(c) * held_ratio!r}" for c in held_codes]
    path.write_text("\n".join(rows) + "\n")
    return path


def dac_gain(coarse_error=None, fine_error=None, curve=0.0):
    """Gain of a DAC current, bits weighted 2**bit units with some off, bent by curve."""
    coarse_error = coarse_error or {}
    fine_error = fine_error or {}

    def gain(code):
        current = 0.0
        for bit in range(8):
            if code >> bit & 1:
                weight = 2 ** bit
                current += weight * (1 + (coarse_error if bit >= 4 else fine_error).get(bit, 0.0))
        return 0.85 + 0.002 * current + curve * current ** 2
    return gain


def db(ratio):
    return 20 * math.log10(ratio)


def test_linear_dac_known_answer(tmp_path):
    gain = dac_gain()
    code, f, err = run(write(tmp_path / "t.txt", gain))
    assert code == 0, err
    assert f["gain_down_db"] == pytest.approx(-db(0.85), abs=1e-6)
    assert f["gain_up_db"] == pytest.approx(db(0.85 + 0.002 * 255), abs=1e-6)
    # the largest dB step is the first, the smallest the last
    assert f["gain_step_max_db"] == pytest.approx(db(0.852 / 0.85), abs=1e-6)
    assert f["gain_step_max_code"] == 0
    assert f["gain_step_min_db"] == pytest.approx(db((0.85 + 0.002 * 255) / (0.85 + 0.002 * 254)), abs=1e-6)
    assert f["gain_step_min_code"] == 254
    assert f["superposition_255_db"] == pytest.approx(0, abs=1e-9)


def test_held_correction_lowers_the_top(tmp_path):
    # held 1.5 % below track: the top code must lose 0.13 dB
    gain = dac_gain()
    _, f, _ = run(write(tmp_path / "t.txt", gain, held_ratio=0.985))
    assert f["gain_up_db"] == pytest.approx(db((0.85 + 0.002 * 255) * 0.985), abs=1e-6)
    assert f["track_up_db"] == pytest.approx(db(0.85 + 0.002 * 255), abs=1e-6)
    assert f["held_track_255_db"] == pytest.approx(db(0.985), abs=1e-6)


@pytest.mark.parametrize("bit, carry", [(7, 127), (4, 15)])
def test_carry_stepping_down_is_found(tmp_path, bit, carry):
    # a coarse bit 2 units short of its weight makes its carry step down by one unit
    gain = dac_gain(coarse_error={bit: -2 / 2 ** bit})
    _, f, _ = run(write(tmp_path / "t.txt", gain))
    assert f["gain_step_min_code"] == carry
    # the slope fit moves a carry by well under a tenth of a unit (0.002 dB a unit here)
    assert f["gain_step_min_db"] == pytest.approx(db(gain(carry + 1) / gain(carry)), abs=2e-4)
    assert f["gain_step_min_db"] < 0


def test_fine_carry_stepping_down_is_found(tmp_path):
    # fine bit 3 1.5 units short: 7 to 8 steps down half a unit, lowest in dB at coarse 0
    gain = dac_gain(fine_error={3: -1.5 / 8})
    _, f, _ = run(write(tmp_path / "t.txt", gain))
    assert f["gain_step_min_code"] == 7
    assert f["gain_step_min_db"] == pytest.approx(db(gain(8) / gain(7)), abs=2e-4)


def test_bent_gain_known_answer(tmp_path):
    # gain bends with the DAC current as a whole, and coarse bit 7 is 3 units heavy; the
    # bend is 15 % of the range, and scaling the fine steps by the coarse slope is then
    # good to about 0.001 dB
    gain = dac_gain(coarse_error={7: 3 / 128}, curve=2e-6)
    steps = [db(gain(c + 1) / gain(c)) for c in range(255)]
    code, f, err = run(write(tmp_path / "t.txt", gain))
    assert code == 0, err
    assert f["gain_step_max_code"] == steps.index(max(steps)) == 127
    assert f["gain_step_max_db"] == pytest.approx(max(steps), abs=1.2e-3)
    assert f["gain_step_min_db"] == pytest.approx(min(steps), abs=1.2e-3)
    assert f["gain_up_db"] == pytest.approx(db(gain(255)), abs=1e-6)


@pytest.mark.parametrize("big, small, carry", [(6, 4, 63), (4, 6, 15)])
def test_largest_step_in_both_orders(tmp_path, big, small, carry):
    # two coarse bits heavy, one by 5 units and one by 2: the heavier one's carry is picked
    gain = dac_gain(coarse_error={big: 5 / 2 ** big, small: 2 / 2 ** small})
    steps = [db(gain(c + 1) / gain(c)) for c in range(255)]
    assert steps.index(max(steps)) == carry
    _, f, _ = run(write(tmp_path / "t.txt", gain))
    assert f["gain_step_max_code"] == carry
    assert f["gain_step_max_db"] == pytest.approx(max(steps), abs=2e-4)


def test_gain_above_unity_at_code_zero_reads_negative(tmp_path):
    _, f, _ = run(write(tmp_path / "t.txt", lambda c: 1.06 + 0.001 * c))
    assert f["gain_down_db"] == pytest.approx(-db(1.06), abs=1e-6)


def test_missing_file(tmp_path):
    code, f, err = run(tmp_path / "none.txt")
    assert code != 0 and not f and "no file" in err


@pytest.mark.parametrize("case", ["trim_garbled.txt", "trim_missing_code.txt"])
def test_bad_input_fails(case):
    code, f, _ = run(CASES / case)
    assert code != 0 and not f


def test_missing_held_code_fails(tmp_path):
    code, f, err = run(write(tmp_path / "t.txt", dac_gain(), held_codes=(0,)))
    assert code != 0 and not f and "held gain" in err


def test_old_code_set_fails(tmp_path):
    old = sorted(set(range(0, 256, 16)) | set(range(16)) | {255})
    code, f, err = run(write(tmp_path / "t.txt", dac_gain(), codes=old, held_codes=(0, 128, 255)))
    assert code != 0 and not f and "unexpected" in err


def test_flat_fine_codes_fail(tmp_path):
    # no single fine bit moves the gain while codes 7 and 15 do, so the fine fit has no answer
    def gain(code):
        return 0.85 + 0.002 * (code & 0xF0) + (0.001 if (code & 0x0F) in (7, 15) else 0)
    code, f, err = run(write(tmp_path / "t.txt", gain))
    assert code != 0 and not f and "fit" in err


def test_coarse_curve_not_rising_fails(tmp_path):
    code, f, err = run(write(tmp_path / "t.txt", lambda c: 0.9 - 0.0001 * c))
    assert code != 0 and not f


# held runs alone (trim_held bench)

def test_held_only_known_answer(tmp_path):
    path = write(tmp_path / "t.txt", lambda c: 0.75 + 0.003 * c, held_ratio=0.95, codes=[0, 255])
    code, f, err = run(path, "--held-only")
    assert code == 0, err
    assert f["gain_down_db"] == pytest.approx(-db(0.75 * 0.95), abs=1e-6)
    assert f["gain_up_db"] == pytest.approx(db((0.75 + 0.003 * 255) * 0.95), abs=1e-6)
    assert f["track_up_db"] == pytest.approx(db(0.75 + 0.003 * 255), abs=1e-6)
    assert f["held_track_0_db"] == pytest.approx(db(0.95), abs=1e-6)
    assert "gain_step_max_db" not in f


def test_held_only_line_order_does_not_matter(tmp_path):
    path = write(tmp_path / "t.txt", lambda c: 0.75 + 0.003 * c, held_ratio=0.95, codes=[0, 255])
    head, *rows = path.read_text().splitlines()
    swapped = write(tmp_path / "s.txt", lambda c: 0, codes=[])
    swapped.write_text("\n".join([head] + rows[::-1]) + "\n")
    assert run(path, "--held-only")[1] == run(swapped, "--held-only")[1]


def test_held_only_garbled_line_fails(tmp_path):
    path = write(tmp_path / "t.txt", lambda c: 0.75 + 0.003 * c, codes=[0, 255])
    path.write_text(path.read_text().replace("held 255", "held 255 x"))
    code, f, err = run(path, "--held-only")
    assert code != 0 and not f and "unreadable" in err


def test_held_only_missing_held_code_fails(tmp_path):
    path = write(tmp_path / "t.txt", lambda c: 0.75 + 0.003 * c, codes=[0, 255], held_codes=(0,))
    code, f, err = run(path, "--held-only")
    assert code != 0 and not f and "held gain" in err


def test_held_only_refuses_the_full_bench_file(tmp_path):
    code, f, err = run(write(tmp_path / "t.txt", dac_gain()), "--held-only")
    assert code != 0 and not f and "unexpected" in err
