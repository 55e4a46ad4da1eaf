#!/usr/bin/env python3
"""SFDR against input frequency on the extracted front end; writes doc/sfdr_sweep.md and its plot."""
import argparse
import datetime
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import run_deck
import sfdr
from crossings import figures_of

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "sfdr.sp"
CLOCK = 1.25e9
COUNT = 128
SKIP = 2
READ_PS = 300
BENCH_BIN = 29
LIMIT_DB = 50.0

# odd bins of the 128-sample record, 107 MHz to 2.16 GHz
BINS = (11, 29, 61, 99, 141, 181, 201, 221)

CORNERS = {
    "tt": ("tt, 3.3 V, 27 C", ["--process", "tt", "--vcc", "3.3", "--temp", "27"]),
    "ss_cold": ("ss, wcs passives and HBTs, 3.0 V, -20 C",
                ["--process", "ss", "--vcc", "3.0", "--temp", "-20"]),
    "ff_hot": ("ff, bcs passives and HBTs, 3.6 V, 85 C",
               ["--process", "ff", "--vcc", "3.6", "--temp", "85"]),
}


class SweepError(Exception):
    """A sweep the script can't set up."""


def frequency(k):
    return k * CLOCK / COUNT


def check_bin(k):
    """Refuse a bin whose fundamental, HD2 or HD3 lands where sfdr.py can't tell them apart."""
    if not isinstance(k, int) or k <= 0:
        raise SweepError(f"bin {k!r} is not a positive whole number")
    fundamental = sfdr.folded(k, COUNT)
    if fundamental in (0, COUNT // 2):
        raise SweepError(f"bin {k} folds to bin {fundamental}, at DC or Nyquist")
    for order in (2, 3):
        harmonic = sfdr.folded(order * k, COUNT)
        if harmonic in (0, fundamental):
            raise SweepError(f"bin {k}: harmonic {order} folds onto bin {harmonic}")
    return k


def parse_bins(text):
    try:
        bins = [int(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise SweepError(f"bins '{text}' are not whole numbers separated by commas") from None
    if not bins:
        raise SweepError("no bins given")
    if len(set(bins)) != len(bins):
        raise SweepError(f"bins '{text}' repeat a bin")
    return sorted(check_bin(k) for k in bins)


def harmonic_order(spur, k, highest=9):
    """The lowest harmonic of bin k that folds onto the spur bin, or None."""
    for order in range(2, highest + 1):
        if sfdr.folded(order * k, COUNT) == spur:
            return order
    return None


def sweep_deck(text, k):
    """The sfdr bench with its input moved from bin 29 to bin k."""
    old = f"{frequency(BENCH_BIN) / 1e6:.10g}e6"
    new = f"{frequency(k) / 1e6:.10g}e6"
    text, count = re.subn(rf"(sin\(\{{vdd-0\.6\}} -?0\.15 ){re.escape(old)}\)",
                          lambda match: f"{match.group(1)}{new})", text)
    if count != 2:
        raise SweepError(f"the sfdr bench has {count} input sines at {old}, not 2")
    title, _, rest = text.partition("\n")
    if f"{BENCH_BIN}/128 fs" not in title:
        raise SweepError(f"the sfdr bench's title '{title}' does not name {BENCH_BIN}/128 fs")
    return title.replace(f"{BENCH_BIN}/128 fs", f"{k}/128 fs") + "\n" + rest


def last_line(text):
    lines = [line for line in text.strip().splitlines() if line.strip()]
    return lines[-1] if lines else "no message"


def measure(corner, k, folder):
    """SFDR, HD2, HD3 and the spur bin of one finished run folder."""
    record = {"corner": corner, "bin": k}
    env = dict(os.environ, SIGNOFF_DIR=str(folder.resolve()))
    post = [sys.executable, str(ROOT / "scripts" / "sfdr.py"), "--bin", str(k),
            "--count", str(COUNT), "--skip", str(SKIP), "--read-ps", str(READ_PS)]
    posted = subprocess.run(post, cwd=ROOT, capture_output=True, text=True, env=env)
    if posted.returncode != 0:
        record["failure"] = f"measurement: {last_line(posted.stderr)}"
        return record
    figures = figures_of(posted.stdout)
    missing = [name for name in ("sfdr_db", "hd2_db", "hd3_db", "spur_bin") if name not in figures]
    if missing:
        record["failure"] = f"measurement: no {', '.join(missing)} in sfdr.py's output"
        return record
    record.update(figures)
    return record


def run_one(corner, k, out, extracted):
    folder = out / f"{corner}_k{k}"
    deck = out / "decks" / f"sfdr_k{k}.sp"
    command = [sys.executable, str(ROOT / "scripts" / "run_deck.py"), str(deck), *CORNERS[corner][1],
               "--out", str(folder), "--extracted", f"th_front={extracted}"]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        return {"corner": corner, "bin": k, "seconds": seconds,
                "failure": f"simulation: {last_line(result.stderr)}"}
    return dict(measure(corner, k, folder), seconds=seconds)


def reuse_one(corner, k, out):
    """The record of an earlier run's folder, which may have failed or not finished."""
    folder = out / f"{corner}_k{k}"
    log = folder / "run.log"
    if not log.is_file():
        return {"corner": corner, "bin": k, "failure": "not run", "unfinished": True}
    if not (folder / "held.txt").is_file():
        errors = re.findall(r"^\s*(?:Error|ERROR)\b.*$", log.read_text(), re.MULTILINE)
        if errors:
            return {"corner": corner, "bin": k, "failure": f"simulation: {errors[-1].strip()}"}
        return {"corner": corner, "bin": k, "failure": "simulation not finished",
                "unfinished": True}
    return measure(corner, k, folder)


def crossing(points, limit=LIMIT_DB):
    """The first frequency, rising, at which SFDR falls below the limit, linear in frequency."""
    points = sorted(points)
    if not points:
        return None
    if points[0][1] < limit:
        return ("below", points[0][0])
    for (f1, s1), (f2, s2) in zip(points, points[1:]):
        if s2 < limit:
            return ("at", f1 + (s1 - limit) / (s1 - s2) * (f2 - f1))
    return ("above", points[-1][0])


def crossing_text(found):
    if found is None:
        return "no measured point"
    kind, hz = found
    if kind == "below":
        return f"below {LIMIT_DB:g} dB already at the lowest point, {hz / 1e6:.1f} MHz"
    if kind == "above":
        return f"above {LIMIT_DB:g} dB up to the highest point, {hz / 1e6:.1f} MHz"
    return f"{hz / 1e9:.2f} GHz"


def row(record):
    k = record["bin"]
    mhz = f"{frequency(k) / 1e6:.3f}"
    if "failure" in record:
        state = "not finished" if record.get("unfinished") else "failed"
        return f"| {record['corner']} | {k} | {mhz} | {state} | | | | {record['failure']} |"
    spur = int(record["spur_bin"])
    order = harmonic_order(spur, k)
    spur_text = f"{spur} (HD{order})" if order else f"{spur}"
    return (f"| {record['corner']} | {k} | {mhz} | {record['sfdr_db']:.1f} | "
            f"{record['hd2_db']:.1f} | {record['hd3_db']:.1f} | {spur_text} | none |")


def table(records, command, started, commit):
    lines = ["# SFDR against input frequency",
             "",
             "Generated by `make sfdr-sweep` (scripts/sfdr_sweep.py), which overwrites this file "
             "and doc/plots/sfdr_sweep.png. Each run is the sfdr bench with only its input "
             f"frequency changed, at bin k of a {COUNT}-sample record of the 1.25 GHz clock. "
             f"The front end (th_front) is simulated from its extracted layout (capacitance only) "
             f"and the other blocks from their schematics. The {COUNT} coherent held samples are "
             f"read {READ_PS} ps into hold after skipping {SKIP} holds, as on the bench. "
             "Bins above 64 fold, so the spur bin is in the folded record, with the harmonic "
             "that lands there where one of the second to ninth does.",
             "",
             f"{'Measured' if '--reuse' in command else 'Run'} on {started:%Y-%m-%d %H:%M} UTC "
             f"at commit {commit}, command `{command}`.",
             "",
             "| corner | k | input (MHz) | SFDR (dB) | HD2 (dBc) | HD3 (dBc) | spur bin | failure |",
             "|---|---|---|---|---|---|---|---|"]
    ordered = sorted(records, key=lambda record: (list(CORNERS).index(record["corner"]), record["bin"]))
    lines += [row(record) for record in ordered]
    lines += ["", f"Where SFDR falls below {LIMIT_DB:g} dB, interpolated linearly in frequency "
              "between the measured points on either side:", ""]
    for corner in CORNERS:
        points = [(frequency(record["bin"]), record["sfdr_db"]) for record in records
                  if record["corner"] == corner and "sfdr_db" in record]
        if any(record["corner"] == corner for record in records):
            lines.append(f"- {corner}: {crossing_text(crossing(points))}")
    unfinished = sum(bool(record.get("unfinished")) for record in records)
    failed = sum("failure" in record for record in records) - unfinished
    lines += ["", f"{failed} of {len(records)} run(s) failed."]
    if unfinished:
        lines[-1] += f" {unfinished} run(s) had not finished when this file was written."
    return "\n".join(lines) + "\n"


def plot(records, path, commit):
    try:
        import matplotlib
    except ImportError:
        print("sfdr_sweep: matplotlib is not installed, so no plot "
              "(pip install -r requirements-plots.txt)", file=sys.stderr)
        return False
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.2))
    colours = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}
    for corner in CORNERS:
        done = sorted((record for record in records
                       if record["corner"] == corner and "sfdr_db" in record),
                      key=lambda record: record["bin"])
        if not done:
            continue
        ghz = [frequency(record["bin"]) / 1e9 for record in done]
        axes.plot(ghz, [record["sfdr_db"] for record in done], "o-", color=colours[corner],
                  label=f"SFDR {corner}")
        axes.plot(ghz, [-record["hd2_db"] for record in done], "s--", color=colours[corner],
                  markersize=4, linewidth=0.8, label=f"-HD2 {corner}")
        axes.plot(ghz, [-record["hd3_db"] for record in done], "^:", color=colours[corner],
                  markersize=4, linewidth=0.8, label=f"-HD3 {corner}")
    axes.axhline(LIMIT_DB, color="grey", linewidth=0.8)
    axes.set_xlabel("input frequency (GHz)")
    axes.set_ylabel("dB below the fundamental")
    axes.set_title(f"SFDR, HD2 and HD3, 0.6 Vppd, extracted front end, {commit}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return True


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="comma-separated, from " + ", ".join(CORNERS))
    parser.add_argument("--bins", default=",".join(str(k) for k in BINS),
                        help="input bins of the 128-sample record, odd")
    parser.add_argument("--jobs", type=int, default=5, help="ngspice runs at once")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sfdr_sweep")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "sfdr_sweep.md")
    parser.add_argument("--png", type=Path, default=ROOT / "doc" / "plots" / "sfdr_sweep.png")
    parser.add_argument("--reuse", action="store_true",
                        help="measure the run folders of an earlier sweep instead of running ngspice")
    parser.add_argument("--extracted", type=Path,
                        default=ROOT / "build" / "extracted" / "th_front.spice",
                        help="the drawn front end's netlist from signoff extract")
    args = parser.parse_args()

    try:
        bins = parse_bins(args.bins)
        corners = [name for name in args.corners.split(",") if name]
        unknown = [name for name in corners if name not in CORNERS]
        if unknown or not corners:
            raise SweepError(f"unknown corner(s) {', '.join(unknown) or 'none given'}")
        bench = run_deck.inline(BENCH.resolve())
        decks = {k: sweep_deck(bench, k) for k in bins}
    except SweepError as error:
        sys.exit(f"sfdr_sweep: {error}")
    if args.jobs < 1:
        sys.exit("sfdr_sweep: --jobs must be at least 1")
    if not args.reuse and not args.extracted.is_file():
        sys.exit(f"sfdr_sweep: no extracted front end {args.extracted}; 'make sfdr-sweep' writes it")

    started = datetime.datetime.now(datetime.timezone.utc)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    if dirty:
        commit += " with local changes"
    command = "python3 scripts/sfdr_sweep.py " + " ".join(sys.argv[1:])

    if args.reuse:
        records = [reuse_one(corner, k, args.out) for corner in corners for k in bins]
        for record in records:
            print(row(record))
        args.doc.write_text(table(records, command, started, commit))
        plot(records, args.png, commit)
        print(f"wrote {args.doc}")
        return 1 if any("failure" in record for record in records) else 0

    (args.out / "decks").mkdir(parents=True, exist_ok=True)
    for k, text in decks.items():
        (args.out / "decks" / f"sfdr_k{k}.sp").write_text(text.rstrip() + "\n")

    # The highest bins first, because they run longest and carry the crossings.
    jobs = [(corner, k) for k in reversed(bins) for corner in corners]
    records = []
    lock = threading.Lock()
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {pool.submit(run_one, corner, k, args.out, args.extracted.resolve()): (corner, k)
                   for corner, k in jobs}
        for future in as_completed(futures):
            corner, k = futures[future]
            try:
                record = future.result()
            except Exception as error:  # noqa: BLE001
                record = {"corner": corner, "bin": k, "failure": f"runner: {error}"}
            with lock:
                records.append(record)
                print(row(record) + f" {record.get('seconds', 0):.0f} s", flush=True)
                args.doc.write_text(table(records, command, started, commit))

    args.doc.write_text(table(records, command, started, commit))
    plot(records, args.png, commit)
    print(f"wrote {args.doc}")
    return 1 if any("failure" in record for record in records) else 0


if __name__ == "__main__":
    sys.exit(main())
