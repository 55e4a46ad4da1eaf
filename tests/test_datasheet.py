"""Known-answer and bad-input tests of the datasheet measurements."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402


# track response

def test_corner_of_a_single_pole():
    sweep = datasheet.read_sweep(CASES / "datasheet_track_pole.txt", ["hz", "gain"])
    corner = datasheet.corner_frequency(sweep["hz"], sweep["gain"])
    # the reference is taken at 100 MHz, where the pole already costs 0.003 dB
    assert corner == pytest.approx(4e9, rel=0.01)


def test_corner_needs_a_fall():
    frequency = np.logspace(8, 10, 50)
    with pytest.raises(DatasheetError, match="never falls"):
        datasheet.corner_frequency(frequency, np.zeros(50))


def test_garbled_sweep_fails():
    with pytest.raises(DatasheetError, match=":31: not a number"):
        datasheet.read_sweep(CASES / "datasheet_track_garbled.txt", ["hz", "gain"])


def test_missing_sweep_column_fails():
    with pytest.raises(DatasheetError, match="missing column density"):
        datasheet.read_sweep(CASES / "datasheet_track_pole.txt", ["hz", "density"])


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.read_sweep(tmp_path / "track.txt", ["hz", "gain"])


# noise

def test_rc_noise_is_ktc():
    # ngspice .noise of 2 kohm across 200 fF, 1 kHz to 1 THz at 10 points a decade
    sweep = datasheet.read_sweep(CASES / "datasheet_noise_rc.txt", ["hz", "density"])
    total = datasheet.integrated_noise(sweep["hz"], sweep["density"])
    single = datasheet.ktc_noise(200e-15, 27.0, differential=False)
    assert single == pytest.approx(143.9e-6, rel=1e-3)
    assert total == pytest.approx(single, rel=0.01)
    # ngspice's own integral of the same run
    assert total == pytest.approx(143.768e-6, rel=0.005)


def test_differential_ktc_of_the_hold_capacitors():
    assert datasheet.ktc_noise(200e-15, 27.0) == pytest.approx(203.5e-6, rel=1e-3)


def test_resistor_check():
    found = {"r_ideal_ohm": 2000.0, "ideal_density": 5.75779e-9,
             "r_rppd_ohm": 2639.17, "rppd_density": 6.61416e-9 / 2}
    ratios = datasheet.resistor_check(found, ["ideal", "rppd"])
    assert ratios["ideal"] == pytest.approx(1.0, abs=1e-4)
    assert ratios["rppd"] == pytest.approx(0.5, abs=1e-4)


def test_resistor_check_needs_every_figure():
    with pytest.raises(DatasheetError, match="rsil_density"):
        datasheet.resistor_check({"r_rsil_ohm": 77.6}, ["rsil"])


# power by block

NETLIST = """* top
.subckt chip IN OUT VCC VDDD GND
XA IN MID VCC GND stage
XB MID OUT
+ VCC VDDD GND logic
Cw MID GND 10f
.ends chip
"""


def test_supplies_split_per_instance():
    text, meters = datasheet.split_supplies(NETLIST, "chip", ["VCC", "VDDD"])
    assert meters == [("xa", "vcc", "vmeas_xa_vcc"), ("xb", "vcc", "vmeas_xb_vcc"),
                      ("xb", "vddd", "vmeas_xb_vddd")]
    assert "XA IN MID VCC_xa GND stage" in text
    assert "XB MID OUT VCC_xb VDDD_xb GND logic" in text
    assert "vmeas_xb_vddd VDDD VDDD_xb dc 0" in text
    assert text.rstrip().endswith(".ends chip")


def test_split_needs_the_cell():
    with pytest.raises(DatasheetError, match="0 times"):
        datasheet.split_supplies(NETLIST, "other", ["VCC"])


def test_block_power():
    meters = [("xa", "vcc", "vmeas_xa_vcc"), ("xb", "vcc", "vmeas_xb_vcc"),
              ("xb", "vddd", "vmeas_xb_vddd")]
    found = {"i_vmeas_xa_vcc": 10e-3, "i_vmeas_xb_vcc": 2e-3, "i_vmeas_xb_vddd": 1e-3}
    power = datasheet.block_power(found, meters, {"vcc": 3.3, "vddd": 1.2}, {"xa": 1e-4})
    assert power["xa"] == pytest.approx(33.1e-3)
    assert power["xb"] == pytest.approx(7.8e-3)


def test_block_power_needs_every_current():
    with pytest.raises(DatasheetError, match="i_vmeas_xa_vcc"):
        datasheet.block_power({}, [("xa", "vcc", "vmeas_xa_vcc")], {"vcc": 3.3})


def test_figures_from_run_output():
    found = datasheet.figures("noise\nheld_total_v = 2.5e-04\n  f3db_ghz = 4.35\nx = y\n")
    assert found == {"held_total_v": 2.5e-4, "f3db_ghz": 4.35}


# trim tables

def test_gain_table_with_comment_header():
    codes, values, column = datasheet.read_trim_table(CASES / "datasheet_gain.csv", "gain", 256)
    assert column == "held_gain_db"
    assert len(codes) == 256
    assert values[0] == pytest.approx(-2.34)
    assert values[255] == pytest.approx(1.50)


def test_offset_table_prefers_the_held_column():
    codes, values, column = datasheet.read_trim_table(CASES / "datasheet_offset.csv", "offset", 1024)
    assert column == "held offset mV"
    assert values[512] == pytest.approx(0.0)
    assert values[1023] - values[0] == pytest.approx(204.6)


def test_offset_table_of_the_sweep():
    codes, values, column = datasheet.read_trim_table(CASES / "datasheet_offset_sweep.csv",
                                                      "offset", 1024)
    assert column == "held_offset_mv"
    assert values[0] == pytest.approx(-102.4)
    assert values[1023] == pytest.approx(102.2)


def test_gain_table_missing_code_fails():
    with pytest.raises(DatasheetError, match=r"missing \[77\]"):
        datasheet.read_trim_table(CASES / "datasheet_gain_missing_code.csv", "gain", 256)


def test_gain_table_garbled_fails():
    with pytest.raises(DatasheetError, match="unreadable line"):
        datasheet.read_trim_table(CASES / "datasheet_gain_garbled.csv", "gain", 256)


def test_table_without_its_quantity_fails():
    with pytest.raises(DatasheetError, match="0 columns of offset"):
        datasheet.read_trim_table(CASES / "datasheet_gain.csv", "offset", 256)


def test_missing_table_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.read_trim_table(tmp_path / "tt_gain.csv", "gain", 256)
