#!/usr/bin/env python3
"""Run a bench deck outside signoff at any process corner, supply and temperature."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# process corner to the kit's library sections
SECTIONS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "dio": "dio_tt", "vddd": 1.2},
    "ss": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs", "dio": "dio_ss", "vddd": 1.08},
    "ff": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_bcs", "dio": "dio_ff", "vddd": 1.32},
}

OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]


def model_dir():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("run_deck: PDK_ROOT is not set")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (path / "models" / "cornerHBT.lib").is_file():
        sys.exit(f"run_deck: no ihp-sg13g2 models under {path}")
    return path


def header(process, vcc, temp, vddd=None, mos=None, passives=None, hbt=None):
    if process not in SECTIONS:
        sys.exit(f"run_deck: unknown process corner '{process}' (tt, ss or ff)")
    sec = dict(SECTIONS[process])

    # crossings: MOS, passives and HBTs from different corners
    if mos is not None:
        if mos not in SECTIONS:
            sys.exit(f"run_deck: unknown MOS corner '{mos}' (tt, ss or ff)")
        sec["mos"], sec["dio"] = SECTIONS[mos]["mos"], SECTIONS[mos]["dio"]
    for key, value in (("res", passives), ("cap", passives), ("hbt", hbt)):
        if value is not None:
            if value not in ("typ", "wcs", "bcs"):
                sys.exit(f"run_deck: unknown {key} corner '{value}' (typ, wcs or bcs)")
            sec[key] = f"{key}_{value}"
    models = model_dir() / "models"
    lines = [f"* {sec['mos']} {sec['res']} {sec['cap']} {sec['hbt']}, {vcc} V, {temp} C"]
    lines += [f".lib {models}/cornerMOSlv.lib {sec['mos']}",
              f".lib {models}/cornerMOShv.lib {sec['mos']}",
              f".lib {models}/cornerRES.lib {sec['res']}",
              f".lib {models}/cornerCAP.lib {sec['cap']}",
              f".lib {models}/cornerHBT.lib {sec['hbt']}",
              f".lib {models}/cornerDIO.lib {sec['dio']}",
              f".temp {temp}",
              f".param vdd={vcc}",
              f".param vddd={vddd if vddd is not None else sec['vddd']}"]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = model_dir() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def inline(deck, seen=None):
    """Flatten .include lines so that the run folder holds one deck."""
    seen = seen or set()
    out = []
    for line in deck.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            target = (deck.parent / match.group(1).strip("'\"")).resolve()
            if not target.is_file():
                sys.exit(f"run_deck: {deck}: missing include {match.group(1)}")
            if target not in seen:
                seen.add(target)
                out.append(inline(target, seen))
            continue
        out.append(line)
    return "\n".join(out)


def replace_cell(deck, cell, path):
    """Swap a subcircuit's schematic in the deck for its extracted netlist."""
    if not path.is_file():
        sys.exit(f"run_deck: no extracted netlist {path}")
    extracted = path.read_text()
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", extracted, re.IGNORECASE | re.MULTILINE):
        sys.exit(f"run_deck: {path} holds no subcircuit {cell}")
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*$",
                         re.IGNORECASE | re.MULTILINE | re.DOTALL)
    found = pattern.findall(deck)
    if len(found) != 1:
        sys.exit(f"run_deck: the deck defines {cell} {len(found)} times, not once")
    return pattern.sub(lambda _: extracted.strip(), deck)


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    """A SPICE number such as 106.2n or 1meg."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: '{text}'")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def transient_stop(deck):
    """Stop time of the deck's first transient, or None."""
    match = re.search(r"^\s*tran\s+\S+\s+(\S+)", deck, re.IGNORECASE | re.MULTILINE)
    return spice_number(match.group(1)) if match else None


class Progress:
    """Tenths of the transient passed, from ngspice's 'Reference value' lines."""

    def __init__(self, stop):
        self.stop, self.tenths, self.tail = stop, 0, ""

    def feed(self, text):
        """Returns the tenths newly passed in this piece of output."""
        text = self.tail + text
        self.tail = text[-40:]
        passed = []
        for value in re.findall(r"Reference value\s*:\s*([-+0-9.eE]+)", text):
            reached = int(10 * float(value) / self.stop + 1e-9)
            while self.tenths < min(reached, 10):
                self.tenths += 1
                passed.append(self.tenths)
        return passed


def run_ngspice(folder, env, timeout, stop):
    """Runs ngspice on run.sp into run.log, and prints a line at every tenth of the transient."""
    start = time.monotonic()
    progress = Progress(stop) if stop else None
    with open(folder / "run.log", "wb") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, env=env)
        watchdog = threading.Timer(timeout, process.kill)
        watchdog.start()
        try:
            while True:
                chunk = process.stdout.read1(4096)
                if not chunk:
                    break
                log.write(chunk)
                if progress:
                    for tenth in progress.feed(chunk.decode(errors="replace")):
                        print(f"run_deck: {10 * tenth} % of the transient ({tenth * stop * 1e8:.1f} ns), "
                              f"{time.monotonic() - start:.0f} s", flush=True)
            returncode = process.wait()
        finally:
            watchdog.cancel()
    if time.monotonic() - start >= timeout:
        sys.exit(f"run_deck: ngspice ran past {timeout} s")
    if progress:
        print(f"run_deck: ngspice finished after {time.monotonic() - start:.0f} s", flush=True)
    return returncode


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--process", default="tt")
    parser.add_argument("--vcc", type=float, default=3.3)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vddd", type=float)
    parser.add_argument("--mos", help="MOS corner in place of the process's (tt, ss, ff)")
    parser.add_argument("--passives", help="resistor and capacitor corner (typ, wcs, bcs)")
    parser.add_argument("--hbt", help="HBT corner (typ, wcs, bcs)")
    parser.add_argument("--extracted", action="append", default=[], metavar="CELL=FILE",
                        help="simulate CELL from this extracted netlist (signoff extract writes one)")
    parser.add_argument("--out", type=Path, required=True, help="run folder, emptied first")
    parser.add_argument("--timeout", type=int, default=3600)
    parser.add_argument("--progress", action="store_true", help="print a line at every tenth of the transient")
    args = parser.parse_args()

    if not args.deck.is_file():
        sys.exit(f"run_deck: no deck {args.deck}")
    body = inline(args.deck.resolve()).splitlines()
    title, rest = body[0], "\n".join(body[1:])
    for item in args.extracted:
        cell, _, path = item.partition("=")
        if not cell or not path:
            sys.exit(f"run_deck: --extracted wants CELL=FILE, not '{item}'")
        rest = replace_cell(rest, cell, Path(path).resolve())

    if args.out.exists():
        shutil.rmtree(args.out)
    args.out.mkdir(parents=True)
    (args.out / ".spiceinit").write_text(spiceinit())
    run = args.out / "run.sp"
    run.write_text(title + "\n" + header(args.process, args.vcc, args.temp, args.vddd,
                                         args.mos, args.passives, args.hbt) + rest + "\n")

    env = dict(os.environ, SIGNOFF_DIR=str(args.out.resolve()), ROOT=str(ROOT))
    stop = transient_stop(rest) if args.progress else None
    if args.progress and stop is None:
        sys.exit(f"run_deck: --progress needs a transient in {args.deck}")
    returncode = run_ngspice(args.out, env, args.timeout, stop)
    text = (args.out / "run.log").read_text(errors="replace")
    if returncode != 0 or re.search(r"^\s*(Error|ERROR)\b", text, re.MULTILINE):
        sys.stderr.write(text[-3000:])
        sys.exit(f"run_deck: ngspice failed on {args.deck} (log in {args.out / 'run.log'})")
    for line in text.splitlines():
        if re.match(r"^\s*[A-Za-z_][\w.]*\s*=\s*[-+0-9.eE]+\s*$", line):
            print(line.strip())


if __name__ == "__main__":
    main()
