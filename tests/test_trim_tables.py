"""Tests of the datasheet's trim tables."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import trim_tables  # noqa: E402


def test_listed_codes():
    assert trim_tables.listed_codes(64, 32) == [0, 16, 31, 32, 48, 63]
    codes = trim_tables.listed_codes(256, 16)
    assert codes[:4] == [0, 15, 16, 31] and codes[-2:] == [240, 255] and len(codes) == 32


def write_sweeps(folder, sign=1.0):
    folder.mkdir()
    for corner, scale in zip(trim_tables.CORNERS, (1.0, 2.0, 3.0)):
        gain = ["# test sweep", "code,held_gain_db"] + [f"{c},{sign * scale * c / 100:.6f}" for c in range(256)]
        offset = ["# test sweep, gain code 128", "code,held_offset_mv"] + [
            f"{c},{sign * scale * (c - 512) / 4:.6f}" for c in range(1024)]
        (folder / f"{corner}_gain.csv").write_text("\n".join(gain) + "\n")
        (folder / f"{corner}_offset.csv").write_text("\n".join(offset) + "\n")


def run(trim, doc):
    return subprocess.run([sys.executable, "scripts/trim_tables.py", "--trim", str(trim), "--doc", str(doc)],
                          cwd=ROOT, capture_output=True, text=True)


def test_tables_land_between_the_markers(tmp_path):
    write_sweeps(tmp_path / "trim")
    doc = tmp_path / "sheet.md"
    doc.write_text(f"# Sheet\n\n{trim_tables.BEGIN}\nstale text\n{trim_tables.END}\n\nTail.\n")
    assert run(tmp_path / "trim", doc).returncode == 0
    text = doc.read_text()
    assert "stale text" not in text and text.endswith("\n\nTail.\n")
    assert "| 255 | +2.550 | +5.100 | +7.650 |" in text
    assert "| 0 | -128.00 | -256.00 | -384.00 |" in text
    assert "| 1023 | +127.75 | +255.50 | +383.25 |" in text


def test_missing_sweep_or_markers_fail(tmp_path):
    write_sweeps(tmp_path / "trim")
    (tmp_path / "trim" / "ff_hot_offset.csv").unlink()
    doc = tmp_path / "sheet.md"
    doc.write_text(f"{trim_tables.BEGIN}\n{trim_tables.END}\n")
    result = run(tmp_path / "trim", doc)
    assert result.returncode != 0 and "ff_hot_offset.csv" in result.stderr
    doc.write_text("no markers\n")
    write_sweeps(tmp_path / "full")
    result = run(tmp_path / "full", doc)
    assert result.returncode != 0 and "markers" in result.stderr
