"""Tests of the stress bench's probe generator."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def generate(blocks, tmp_path, drawn=""):
    probes, saves = tmp_path / "probes.inc", tmp_path / "saves.inc"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "hbt_probes.py"),
                             "--blocks", str(blocks), "--pins", "inp outp vcc 0",
                             "--probes", str(probes), "--saves", str(saves), "--drawn", drawn],
                            capture_output=True, text=True)
    return result, probes


def follower_probes(text):
    """(base - collector, instance) of each follower probe, in file order."""
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        if line == "if probe > $follower_vbc":
            expression = lines[index - 1].removeprefix("let probe = vecmax(").removesuffix(")")
            found.append((expression, lines[index + 2].split()[-1]))
    return found


def test_followers_are_q3_and_q7_only(tmp_path):
    result, probes = generate(CASES / "probes_blocks", tmp_path)
    assert result.returncode == 0, result.stderr
    assert follower_probes(probes.read_text()) == [
        ("v(inp) - v(xdut.xb.c3)", "xdut.xb.xq3a"),
        ("v(xdut.mid) - v(xdut.xg.k)", "xdut.xg.xq7p1"),
    ]


def test_every_hbt_keeps_its_vce_probe(tmp_path):
    result, probes = generate(CASES / "probes_blocks", tmp_path)
    assert result.returncode == 0, result.stderr
    assert probes.read_text().count("if probe > $vce_max") == 4


def test_missing_follower_fails(tmp_path):
    result, probes = generate(CASES / "probes_no_follower", tmp_path)
    assert result.returncode != 0
    assert "hold_buffer.xq3" in result.stderr
    assert not probes.exists()


def test_missing_folder_fails(tmp_path):
    result, probes = generate(tmp_path / "none", tmp_path)
    assert result.returncode != 0
    assert not probes.exists()


def test_drawn_cell_children_take_extracted_names(tmp_path):
    result, probes = generate(CASES / "probes_drawn", tmp_path, drawn="core")
    assert result.returncode == 0, result.stderr
    text = probes.read_text()
    assert follower_probes(text) == [
        ("v(xdut.x) - v(xdut.xc.xb_c3)", "xdut.xc.xb_xq3a"),
        ("v(xdut.x) - v(xdut.xg.k)", "xdut.xg.xq7p1"),
    ]
    assert "v(xdut.xc.xb_c3) - v(xdut.xc.mid)" in text


def test_cells_inside_a_drawn_front_end_are_flat(tmp_path):
    # two levels below the drawn cell: core/xb/c3 is extracted as xcore_xb_c3
    result, probes = generate(CASES / "probes_front", tmp_path, drawn="front")
    assert result.returncode == 0, result.stderr
    text = probes.read_text()
    assert follower_probes(text) == [
        ("v(xdut.x) - v(xdut.xf.xcore_xb_c3)", "xdut.xf.xcore_xb_xq3a"),
        ("v(xdut.x) - v(xdut.xg.k)", "xdut.xg.xq7p1"),
    ]
    assert "vecmax(v(xdut.xf.xin_cp) - v(xdut.xf.a))" in text
    assert "vecmax(v(inp) - v(xdut.xf.xin_cp))" in text


def test_undrawn_cell_keeps_hierarchical_names(tmp_path):
    result, probes = generate(CASES / "probes_drawn", tmp_path)
    assert result.returncode == 0, result.stderr
    assert follower_probes(probes.read_text())[0] == ("v(xdut.x) - v(xdut.xc.xb.c3)", "xdut.xc.xb.xq3a")


def test_missing_configuration_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "hbt_probes.py"),
                             "--blocks", str(CASES / "probes_drawn"), "--pins", "inp outp vcc 0",
                             "--probes", str(tmp_path / "p.inc"), "--saves", str(tmp_path / "s.inc"),
                             "--config", str(tmp_path / "none.toml")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no configuration" in result.stderr
