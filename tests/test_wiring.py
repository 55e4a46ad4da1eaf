import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import wiring  # noqa: E402

CASE = ROOT / "tests" / "cases" / "wiring_pairs.spice"


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "wiring.py"), *map(str, args)], capture_output=True, text=True)


def test_totals_and_twins():
    total, pair = wiring.read(CASE)
    assert total["xcore_hp"] == pytest.approx(10.3e-15)
    assert total["xcore_hn"] == pytest.approx(10.15e-15)
    assert wiring.twin("xcore_xsp_b") == "xcore_xsn_b"
    assert wiring.twin("xcore_hp") == "xcore_hn"
    assert wiring.twin("clkhp") is None
    assert wiring.twin("xbp_o1") == "xbn_o1"


def test_worst_pair_and_coupling_in_both_orders(tmp_path):
    out = run(CASE, "--nets", "xcore_hp").stdout
    assert "wiring_xcore_hp_ff = 10.30" in out
    # op 0.30 fF against ON 0.25 fF, and H to ground 10.0 against 9.9 fF
    assert "pair_mismatch_pct = 16.667  (op against ON)" in out
    assert "coupling_mismatch_ff = 0.1000  (gnd to xcore_hp)" in out
    swapped = CASE.read_text().replace("0.30f", "0.20f").replace("9.9f", "10.2f")
    case = tmp_path / "swapped.spice"
    case.write_text(swapped)
    out = run(case).stdout
    assert "pair_mismatch_pct = 20.000  (op against ON)" in out
    assert "coupling_mismatch_ff = 0.2000  (gnd to xcore_hp)" in out


def test_bad_inputs_fail(tmp_path):
    assert run(tmp_path / "none.spice").returncode != 0
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt x a b\nCw0 a b\n.ends\n")
    assert run(garbled).returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt x a b\n.ends\n")
    assert run(empty).returncode != 0
    assert run(CASE, "--nets", "nosuch").returncode != 0
