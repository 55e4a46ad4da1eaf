#!/usr/bin/env python3
"""Time of every simulation run of a sign-off, summed by bench and corner.

Each run folder holds run.log.cmd, written as ngspice starts, and run.log, last written as it
ends, so their times bound the run. Runs are single-threaded, so on a machine with a core for
each run this wall time is the run's CPU time. A command bench runs several simulations at once,
so its time is the cpu_minutes that it prints in command.log.
"""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path


def place(folder, spec_dir, corners):
    """(bench, corner) of a run folder."""
    relative = folder.relative_to(spec_dir).parts
    rest = "/".join(relative[1:])
    corner = next((name for name in sorted(corners, key=len, reverse=True)
                   if rest.startswith(name)), "other")
    return relative[0], corner


def collect(spec_dir, corners):
    """{bench: {corner: [seconds, ...]}} for every run folder under spec_dir."""
    spec_dir = Path(spec_dir)
    if not spec_dir.is_dir():
        raise ValueError(f"{spec_dir}: no such folder")
    times = defaultdict(lambda: defaultdict(list))
    for start in sorted(spec_dir.rglob("run.log.cmd")):
        log = start.with_name("run.log")
        if not log.is_file():
            raise ValueError(f"{start.parent}: run.log is missing, the run did not finish")
        bench, corner = place(start.parent, spec_dir, corners)
        seconds = log.stat().st_mtime - start.stat().st_mtime
        if seconds < 0:
            raise ValueError(f"{start.parent}: run.log is older than run.log.cmd")
        times[bench][corner].append(seconds)
    for start in sorted(spec_dir.rglob("command.log.cmd")):
        log = start.with_name("command.log")
        if not log.is_file():
            raise ValueError(f"{start.parent}: command.log is missing, the run did not finish")
        bench, corner = place(start.parent, spec_dir, corners)
        found = re.findall(r"^cpu_minutes\s*=\s*([0-9.eE+-]+)\s*$", log.read_text(), re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{log}: no single cpu_minutes line")
        times[bench][corner].append(float(found[0]) * 60)
    if not times:
        raise ValueError(f"{spec_dir}: no simulation runs found")
    return times


def table(times, corners):
    columns = list(corners) + (["other"] if any("other" in t for t in times.values()) else [])
    lines = ["bench        " + "".join(f"{name:>16}" for name in columns) + f"{'all':>10}"]
    total = 0.0
    for bench in sorted(times):
        cells, sum_bench = [], 0.0
        for name in columns:
            runs = times[bench].get(name, [])
            minutes = sum(runs) / 60
            sum_bench += minutes
            cells.append(f"{minutes:8.1f} ({len(runs):3d})" if runs else f"{'-':>16}")
        total += sum_bench
        lines.append(f"{bench:<13}" + "".join(f"{cell:>16}" for cell in cells)
                     + f"{sum_bench:10.1f}")
    lines.append(f"all runs: {total:.1f} minutes; each cell is minutes (runs)")
    return "\n".join(lines), total


def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("spec_dir", help="e.g. build/signoff/cirtrak/spec")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    args = parser.parse_args()
    corners = [name for name in args.corners.split(",") if name]
    try:
        text, _ = table(collect(args.spec_dir, corners), corners)
    except ValueError as error:
        sys.exit(f"run_times: {error}")
    print(text)


if __name__ == "__main__":
    main()
