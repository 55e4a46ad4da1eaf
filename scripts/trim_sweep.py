#!/usr/bin/env python3
"""Every gain and offset code at every corner by its own operating point; writes doc/trim/CORNER_gain.csv and CORNER_offset.csv."""
import argparse
import datetime
import math
import os
import re
import shlex
import subprocess
import sys
import threading
import time
import tomllib
import traceback
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import run_deck  # noqa: E402
import trim  # noqa: E402

DECK = ROOT / "benches" / "trim_sweep.sp"
TRIM_DECK = ROOT / "benches" / "trim.sp"
LIMITS = ROOT / "signoff" / "cirtrak.limits.toml"

GAIN_CODES = 256
OFFSET_CODES = 1024
MID_OFFSET = 512
HELD_CODES = (0, 128, 255)
PEDESTAL_CODES = (0, 512, 1023)
GAIN_CHUNK = 32
OFFSET_CHUNK = 64
INPUT_STEP = 0.2
CLOCK_TOLERANCE = 0.01
OUTPUT_LIMIT = 1.0
GAP_MV = 1.0

# ngspice falls back to a transient operating point when gmin and source stepping both fail,
# and that can leave the clock lines in the circuit's other state, so such a run fails too.
SOLVER_TROUBLE = re.compile(r"transient op|timestep too small", re.IGNORECASE)
ERROR_LINE = re.compile(r"^\s*(Error|ERROR)\b", re.MULTILINE)


class SweepError(Exception):
    pass


# ---- parsing and comparison ----

def read_sweep(path, first, last, levels):
    """Rows of a DC sweep written by wrdata: levels rows a code, codes first to last."""
    if not path.is_file():
        raise SweepError(f"no file {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["v-sweep", "vout", "clk_track", "clk_hold"]:
        raise SweepError(f"{path}: first line must name v-sweep vout clk_track clk_hold")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SweepError(f"{path}:{number}: unreadable numbers in '{line}'") from None
        if len(values) != 4 or not all(math.isfinite(v) for v in values):
            raise SweepError(f"{path}:{number}: unreadable line '{line}'")
        rows.append(values)
    expected = (last - first + 1) * levels
    if len(rows) != expected:
        raise SweepError(f"{path}: {len(rows)} points for codes {first} to {last}, "
                         f"{expected} expected (a point that failed ends the sweep)")
    points = {}
    for index in range(last - first + 1):
        points[first + index] = rows[index * levels:(index + 1) * levels]
    return points


def read_held(path, kind, codes):
    """Track and held values of the clocked runs, one line a code."""
    if not path.is_file():
        raise SweepError(f"no file {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["kind", "code", "track", "held"]:
        raise SweepError(f"{path}: first line must be 'kind code track held'")
    found = {}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != 4 or words[0] != kind:
            raise SweepError(f"{path}:{number}: unreadable line '{line}'")
        try:
            code, track, held = int(words[1]), float(words[2]), float(words[3])
        except ValueError:
            raise SweepError(f"{path}:{number}: unreadable numbers in '{line}'") from None
        if not (math.isfinite(track) and math.isfinite(held)):
            raise SweepError(f"{path}:{number}: value is not a number in '{line}'")
        if code in found:
            raise SweepError(f"{path}:{number}: code {code} given twice")
        found[code] = (track, held)
    if sorted(found) != sorted(codes):
        raise SweepError(f"{path}: clocked runs needed at codes {sorted(codes)}, found {sorted(found)}")
    return found


def check_points(points, clock, what):
    """Every point in track with the expected clock levels and a plausible output."""
    for code, rows in points.items():
        for level, vout, clk_track, clk_hold in rows:
            if abs(clk_track - clock[0]) > CLOCK_TOLERANCE or abs(clk_hold - clock[1]) > CLOCK_TOLERANCE:
                raise SweepError(f"{what} code {code}: clock lines at {clk_track:.4f} and "
                                 f"{clk_hold:.4f} V, not {clock[0]:.4f} and {clock[1]:.4f} V "
                                 f"(another state of the circuit)")
            if abs(vout) > OUTPUT_LIMIT:
                raise SweepError(f"{what} code {code}: output {vout:.4f} V at input {level:.4f} V")


def track_gains(points, low, high):
    gains = {}
    for code, rows in points.items():
        levels = [row[0] for row in rows]
        if not (math.isclose(levels[0], low, abs_tol=1e-6) and math.isclose(levels[1], high, abs_tol=1e-6)):
            raise SweepError(f"gain code {code}: input levels {levels}, not {low} and {high}")
        gain = (rows[1][1] - rows[0][1]) / INPUT_STEP
        if gain <= 0:
            raise SweepError(f"gain code {code}: track gain {gain:.6g} is not positive")
        gains[code] = gain
    return gains


def interpolate(codes, values, count):
    return list(numpy.interp(range(count), codes, values))


def db(ratio):
    return 20 * math.log10(ratio)


def worst_error(reference, value):
    """Largest distance in dB of value from reference, signed, with its code."""
    if len(reference) != len(value):
        raise SweepError(f"{len(reference)} codes against {len(value)}")
    errors = [db(r / v) for r, v in zip(reference, value)]
    code = max(range(len(errors)), key=lambda k: abs(errors[k]))
    return code, errors[code]


def steps_of(values):
    return [b - a for a, b in zip(values, values[1:])]


def gain_figures(held):
    gain_db = [db(g) for g in held]
    steps = steps_of(gain_db)
    largest = max(range(len(steps)), key=lambda k: steps[k])
    smallest = min(range(len(steps)), key=lambda k: steps[k])
    return {
        "gain_min_db": min(gain_db),
        "gain_max_db": max(gain_db),
        "step_max_db": steps[largest],
        "step_max_code": largest,
        "step_min_db": steps[smallest],
        "step_min_code": smallest,
        "falling_codes": [k for k, s in enumerate(steps) if s <= 0],
    }


def offset_figures(offset_mv):
    steps = steps_of(offset_mv)
    largest = max(range(len(steps)), key=lambda k: abs(steps[k]))
    rising = steps[largest] > 0
    return {
        "offset_min_mv": min(offset_mv),
        "offset_max_mv": max(offset_mv),
        "step_max_mv": steps[largest],
        "step_max_code": largest,
        "gaps": [k for k, s in enumerate(steps) if abs(s) > GAP_MV],
        "reversed_codes": [k for k, s in enumerate(steps) if (s <= 0) == rising],
    }


def unity_code(held):
    return min(range(len(held)), key=lambda k: abs(db(held[k])))


# ---- runs ----

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    vddd: float
    passives: str
    hbt: str

    def header(self):
        return run_deck.header(self.process, self.vdd, self.temp, self.vddd, None, self.passives, self.hbt)

    def options(self):
        found = ["--process", self.process, "--vcc", str(self.vdd), "--temp", str(self.temp),
                 "--vddd", str(self.vddd)]
        if self.passives:
            found += ["--passives", self.passives]
        if self.hbt:
            found += ["--hbt", self.hbt]
        return found


def corners_of(path):
    data = tomllib.loads(path.read_text())
    found = {}
    for entry in data.get("corner", []):
        if entry.get("res") != entry.get("cap"):
            raise SweepError(f"corner {entry['name']}: resistors and capacitors at different corners")
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                      float(entry["temp"]), float(entry["params"]["vddd"]),
                                      entry.get("res"), entry.get("hbt"))
    if not found:
        raise SweepError(f"{path}: no corners")
    return found


@dataclass
class Job:
    corner: str
    kind: str
    first: int = 0
    last: int = 0
    codes: tuple = ()
    gain_code: int = 0
    folder: Path = None
    cpu: float = 0.0
    failure: str = None
    result: dict = field(default_factory=dict)

    def label(self):
        if self.kind in ("gain", "offset"):
            return f"{self.corner} {self.kind} codes {self.first} to {self.last}"
        if self.kind == "trim":
            return f"{self.corner} trim bench"
        return f"{self.corner} {self.kind} code {' '.join(map(str, self.codes))}"


def run_counted(command, folder, timeout):
    """Run one simulation, return its exit code and the CPU seconds of it and its children."""
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        timer = threading.Timer(timeout, process.kill)
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def settings(job):
    lines = [f"set sweep_kind = {job.kind}", f"set sweep_first = {job.first}",
             f"set sweep_last = {job.last}", f"set sweep_gain_code = {job.gain_code}",
             f"set sweep_codes = ( {' '.join(map(str, job.codes))} )"]
    return "\n".join(lines) + "\n"


def run_job(job, corner, deck, extracted, reuse=False):
    marker = job.folder / "finished"
    if reuse and marker.is_file():
        job.cpu = float(marker.read_text())
        return
    job.folder.mkdir(parents=True, exist_ok=True)
    marker.unlink(missing_ok=True)
    codes = job.last - job.first + 1 if job.kind in ("gain", "offset") else 4 * len(job.codes)
    timeout = 1800 if job.kind == "trim" else 300 + 60 * codes
    if job.kind == "trim":
        command = [sys.executable, str(ROOT / "scripts" / "run_deck.py"), str(TRIM_DECK),
                   *corner.options(), "--extracted", f"th_front={extracted}",
                   "--out", str(job.folder / "run"), "--timeout", str(timeout)]
        code, job.cpu = run_counted(command, job.folder, timeout + 60)
        text = (job.folder / "run.log").read_text()
        if code != 0:
            raise SweepError(f"{job.label()}: run_deck failed (log in {job.folder / 'run'})")
        text = (job.folder / "run" / "run.log").read_text()
    else:
        (job.folder / ".spiceinit").write_text(run_deck.spiceinit() + settings(job))
        (job.folder / "run.sp").write_text(deck)
        code, job.cpu = run_counted(["ngspice", "-b", "run.sp"], job.folder, timeout)
        text = (job.folder / "run.log").read_text()
        if code != 0 or ERROR_LINE.search(text):
            raise SweepError(f"{job.label()}: ngspice failed (exit {code}, log in {job.folder / 'run.log'})")
    trouble = SOLVER_TROUBLE.search(text)
    if trouble:
        raise SweepError(f"{job.label()}: solver reported '{trouble.group(0)}' (log in {job.folder})")
    marker.write_text(f"{job.cpu:.1f}\n")


def read_job(job):
    if job.kind == "gain":
        return read_sweep(job.folder / "sweep.txt", job.first, job.last, 2)
    if job.kind == "offset":
        return read_sweep(job.folder / "sweep.txt", job.first, job.last, 1)
    if job.kind == "held":
        return read_held(job.folder / "held.txt", "gain", job.codes)
    if job.kind == "pedestal":
        return read_held(job.folder / "held.txt", "offset", job.codes)
    try:
        return trim.read(job.folder / "run" / "trim.txt")
    except SystemExit as stop:
        raise SweepError(str(stop.code)) from None


def chunks(count, size):
    return [(first, min(first + size, count) - 1) for first in range(0, count, size)]


# ---- results ----

def provenance(command, commit):
    started = datetime.datetime.now(datetime.timezone.utc)
    return f"generated by scripts/trim_sweep.py, command `{command}`, commit {commit}, {started:%Y-%m-%d %H:%M} UTC"


def held_gains(track, runs):
    """Track gain at every code times the held-to-track ratio, linear between the clocked codes."""
    ratio = interpolate(HELD_CODES, [runs[c][1] / runs[c][0] for c in HELD_CODES], GAIN_CODES)
    return [track[c] * r for c, r in enumerate(ratio)]


def superposition(trim_run):
    """The trim bench's held gain at every code, from its own measured codes."""
    measured, held = trim_run
    return [g * trim.held_ratio(c, held, measured) for c, g in enumerate(trim.every_code(measured))]


def write_gain_csv(path, head, corner, track, held, superposed):
    gain_db = [db(g) for g in held]
    lines = [f"# {head}; {corner}, extracted th_front, held gain = track gain times the held-to-track "
             f"ratio of clocked runs at codes {' '.join(map(str, HELD_CODES))}, superposition from "
             f"scripts/trim.py on the trim bench's own codes",
             "code,track_gain,held_gain,held_gain_db,step_db,superposition_db,superposition_error_db"]
    for code in range(GAIN_CODES):
        step = "" if code == 0 else f"{gain_db[code] - gain_db[code - 1]:.6f}"
        lines.append(f"{code},{track[code]:.9f},{held[code]:.9f},{gain_db[code]:.6f},{step},"
                     f"{db(superposed[code]):.6f},{db(superposed[code] / held[code]):.6f}")
    path.write_text("\n".join(lines) + "\n")


def held_offsets(track, runs):
    """Track offset at every code plus the pedestal, linear between the clocked codes."""
    pedestal = interpolate(PEDESTAL_CODES, [runs[c][1] - runs[c][0] for c in PEDESTAL_CODES], OFFSET_CODES)
    return pedestal, [track[c] + p for c, p in enumerate(pedestal)]


def write_offset_csv(path, head, corner, gain_code, track, pedestal, held):
    held_mv = [v * 1e3 for v in held]
    lines = [f"# {head}; {corner}, extracted th_front, gain code {gain_code}, zero input, held offset = "
             f"track offset plus the pedestal of clocked runs at codes "
             f"{' '.join(map(str, PEDESTAL_CODES))}",
             "code,track_offset_mv,pedestal_mv,held_offset_mv,step_mv"]
    for code in range(OFFSET_CODES):
        step = "" if code == 0 else f"{held_mv[code] - held_mv[code - 1]:.5f}"
        lines.append(f"{code},{track[code] * 1e3:.5f},{pedestal[code] * 1e3:.5f},{held_mv[code]:.5f},{step}")
    path.write_text("\n".join(lines) + "\n")


def listing(codes, limit=12):
    if not codes:
        return "none"
    shown = " ".join(map(str, codes[:limit]))
    return shown + (f" and {len(codes) - limit} more" if len(codes) > limit else "")


def command_line():
    command = " ".join(["python3", "scripts/trim_sweep.py", *map(shlex.quote, sys.argv[1:])])
    return f"make trim-sweep ({command})" if os.environ.get("MAKELEVEL") else command


def git_commit():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                              ".", ":!doc/trim"], cwd=ROOT, capture_output=True, text=True).stdout
    return commit + (" with local changes" if changed.strip() else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--corners", nargs="+", help="corner names, all by default")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "trim_sweep")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "trim")
    parser.add_argument("--reuse", action="store_true",
                        help="take runs that finished in an earlier call from --out instead of repeating them")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted" / "th_front.spice",
                        help="the drawn front end's netlist from signoff extract")
    args = parser.parse_args()
    if not args.extracted.is_file():
        sys.exit(f"trim_sweep: no extracted front end {args.extracted}; 'make trim-sweep' writes it")
    try:
        corners = corners_of(LIMITS)
    except SweepError as error:
        sys.exit(f"trim_sweep: {error}")
    names = args.corners or list(corners)
    unknown = sorted(set(names) - set(corners))
    if unknown:
        sys.exit(f"trim_sweep: unknown corners {unknown} (known: {sorted(corners)})")

    extracted = args.extracted.resolve()
    body = run_deck.inline(DECK).splitlines()
    rest = run_deck.replace_cell("\n".join(body[1:]), "th_front", extracted)
    decks = {name: body[0] + "\n" + corners[name].header() + rest + "\n" for name in names}
    head = provenance(command_line(), git_commit())
    args.doc.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    def folder(job):
        if job.kind in ("gain", "offset"):
            tag = f"{job.kind}_{job.first}_{job.last}"
        else:
            tag = "_".join([job.kind, *map(str, job.codes)])
        return args.out / job.corner / tag

    def add(jobs):
        for job in jobs:
            job.folder = folder(job)
        pending.extend(jobs)
        # the first corner whole, then the gain of the others ahead of their offset, so that
        # finished tables are written while the rest runs
        pending.sort(key=lambda j: (j.corner != names[0], j.kind in ("offset", "pedestal"),
                                    names.index(j.corner)))

    pending = []
    for name in names:
        add([Job(name, "trim")])
        add([Job(name, "held", codes=(code,)) for code in HELD_CODES])
        add([Job(name, "gain", first, last) for first, last in chunks(GAIN_CODES, GAIN_CHUNK)])
    gain_runs = len(chunks(GAIN_CODES, GAIN_CHUNK)) + len(HELD_CODES)
    offset_runs = len(chunks(OFFSET_CODES, OFFSET_CHUNK)) + len(PEDESTAL_CODES)

    done = {name: [] for name in names}
    failures = []
    results = {name: {"gain_points": {}, "offset_points": {}, "held": {}, "pedestal": {}}
               for name in names}

    def absorb(job):
        data = results[job.corner]
        if job.kind == "trim":
            data["trim"] = read_job(job)
        else:
            data[{"gain": "gain_points", "offset": "offset_points"}.get(job.kind, job.kind)].update(read_job(job))

    def complete(name, kinds, count):
        return sum(j.kind in kinds and j.failure is None for j in done[name]) == count

    def sweep_done(name):
        """Offset jobs of a corner at the code of unity held gain."""
        data = results[name]
        points = data["gain_points"]
        data["clock"] = points[0][0][2:]
        check_points(points, data["clock"], "gain")
        data["track_gain"] = track_gains(points, points[0][0][0], points[0][1][0])
        data["unity"] = unity_code(held_gains(data["track_gain"], data["held"]))
        add([Job(name, "offset", first, last, gain_code=data["unity"])
             for first, last in chunks(OFFSET_CODES, OFFSET_CHUNK)])
        add([Job(name, "pedestal", codes=(code,), gain_code=data["unity"]) for code in PEDESTAL_CODES])

    def gain_done(name):
        """Gain table of a corner with the trim bench's superposition beside the sweep."""
        data = results[name]
        track = data["track_gain"]
        held = held_gains(track, data["held"])
        superposed = superposition(data["trim"])
        write_gain_csv(args.doc / f"{name}_gain.csv", head, name, track, held, superposed)
        code, error = worst_error(superposed, held)
        at_measured = max(abs(db(data["trim"][0][c] / track[c])) for c in trim.MEASURED)
        figures = gain_figures(held)
        data["gain_summary"] = [
            f"superposition's largest error against the sweep: {error:+.5f} dB at code {code}",
            f"track gain at the trim bench's own codes: within {at_measured:.6f} dB of the bench",
            f"held gain {figures['gain_min_db']:+.4f} to {figures['gain_max_db']:+.4f} dB, largest step "
            f"{figures['step_max_db']:.5f} dB at code {figures['step_max_code']}, smallest "
            f"{figures['step_min_db']:.5f} dB at code {figures['step_min_code']}, falling at "
            f"{listing(figures['falling_codes'])}"]
        print(f"{name}: wrote {name}_gain.csv; " + "; ".join(data["gain_summary"]), flush=True)

    def offset_done(name):
        data = results[name]
        check_points(data["offset_points"], data["clock"], "offset")
        track = {code: rows[0][1] for code, rows in data["offset_points"].items()}
        pedestal, held = held_offsets(track, data["pedestal"])
        write_offset_csv(args.doc / f"{name}_offset.csv", head, name, data["unity"], track, pedestal, held)
        figures = offset_figures([v * 1e3 for v in held])
        data["offset_summary"] = [
            f"held offset {figures['offset_min_mv']:+.3f} to {figures['offset_max_mv']:+.3f} mV at gain "
            f"code {data['unity']}, pedestal {pedestal[0] * 1e3:+.3f} to {pedestal[-1] * 1e3:+.3f} mV, "
            f"largest step {figures['step_max_mv']:+.4f} mV at code {figures['step_max_code']}, "
            f"steps over {GAP_MV:g} mV at {listing(figures['gaps'])}, reversed at "
            f"{listing(figures['reversed_codes'])}"]
        print(f"{name}: wrote {name}_offset.csv; {data['offset_summary'][0]}", flush=True)

    running = {}
    with ThreadPoolExecutor(args.jobs) as pool:
        while pending or running:
            while pending and len(running) < args.jobs:
                job = pending.pop(0)
                running[pool.submit(run_job, job, corners[job.corner], decks[job.corner], extracted, args.reuse)] = job
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                job = running.pop(future)
                name = job.corner
                try:
                    future.result()
                    absorb(job)
                except SweepError as error:
                    job.failure = str(error)
                    failures.append(job.failure)
                    print(f"FAILED {job.failure}", flush=True)
                done[name].append(job)
                print(f"{job.label()}: {job.cpu / 60:.1f} CPU-minutes", flush=True)
                try:
                    if job.kind in ("gain", "held") and complete(name, ("gain", "held"), gain_runs):
                        sweep_done(name)
                    if job.kind in ("gain", "held", "trim") and "track_gain" in results[name] \
                            and "gain_summary" not in results[name] and complete(name, ("trim",), 1):
                        gain_done(name)
                    if job.kind in ("offset", "pedestal") and \
                            complete(name, ("offset", "pedestal"), offset_runs):
                        offset_done(name)
                except SweepError as error:
                    failures.append(f"{name}: {error}")
                    print(f"FAILED {name}: {error}", flush=True)
                except Exception:
                    # keep the other runs going; --reuse builds the tables again from their folders
                    failures.append(f"{name}: tables not written\n{traceback.format_exc()}")
                    print(f"FAILED {name}: tables not written\n{traceback.format_exc()}", flush=True)

    print(f"\ntrim sweep: {(time.monotonic() - started) / 60:.1f} minutes, up to {args.jobs} runs at once")
    for name in names:
        cpu = sum(j.cpu for j in done[name]) / 60
        print(f"{name}: {cpu:.1f} CPU-minutes in {len(done[name])} runs")
        for line in results[name].get("gain_summary", []) + results[name].get("offset_summary", []):
            print(f"  {line}")
    if failures:
        print(f"\n{len(failures)} failure(s), and no table for the part of a corner they hit:")
        for failure in failures:
            print(f"  {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
