#!/usr/bin/env python3
"""The model against the trim sweep at every code and corner, and against the transistor benches at tt."""
import argparse
import datetime
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402
import model_bench  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SIMULATORS = ("icarus", "verilator")
GAIN_CODES = 256
OFFSET_CODES = 1024
GAIN_LIMIT_DB = 0.05
TRANSISTOR_BENCHES = {"bandwidth": ["f3db_ghz"], "feedthrough": ["ft_db"],
                      "psrr": ["psrr_low_db", "psrr_high_db"],
                      "recovery": ["park_droop_mv", "park_held_mv"]}
CONFIG = "signoff/cirtrak.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CheckError(Exception):
    pass


def fail(message):
    raise CheckError(message)


def read_sweep(path, quantity, count):
    """{code: value} of a trim-sweep CSV's held gain in dB or held offset in mV."""
    try:
        codes, values, _ = datasheet.read_trim_table(path, quantity, count)
    except datasheet.DatasheetError as error:
        fail(str(error))
    return {int(code): float(value) for code, value in zip(codes, values)}


def sweep_gain_code(path):
    """Gain code of an offset sweep, from its header line."""
    head = Path(path).read_text().splitlines()[0] if Path(path).is_file() else ""
    match = re.search(r"gain code (\d+)", head)
    if not match:
        fail(f"{path}: the first line names no gain code")
    return int(match.group(1))


def bench_figures(folder):
    """{name: value} of every 'name = number' line in a run folder's logs, the last one winning."""
    folder = Path(folder)
    logs = [folder / name for name in ("run.log", "post.log", "command.log")
            if (folder / name).is_file()]
    if not logs:
        fail(f"{folder}: no run, post or command log")
    figures = {}
    for log in logs:
        for name, value in re.findall(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", log.read_text(),
                                      re.MULTILINE):
            figures[name] = float(value)
    return figures


def needed(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        fail(f"{where}: no {', '.join(missing)}")
    return figures


def signoff_sim(benches, corners, out, cores):
    """Start one signoff sim of some benches at some corners, in its own folder."""
    command = ["signoff", "sim", "-j", str(cores), "--out", str(out), CONFIG, *benches,
               "--corner", ",".join(corners), "--samples", "0"]
    print("model-check: " + " ".join(command), flush=True)
    return subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)


def finished(process):
    text, _ = process.communicate()
    return text


def worst(model, reference, measure):
    """(largest |measure(model, reference)|, its code) over every code."""
    if sorted(model) != sorted(reference):
        fail("the model and the sweep cover different codes")
    errors = {code: abs(measure(model[code], reference[code])) for code in reference}
    code = max(sorted(errors), key=lambda key: errors[key])
    return errors[code], code


def model_lines(output, kind):
    """{code: value} of the testbench's 'kind code value' lines."""
    values = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == kind:
            values[int(words[1])] = float(words[2])
    return values


def model_run(folder, simulator, gain_code, park_out):
    output = model_bench.run_model(folder, simulator,
                                   ["+sweep", f"+sweep_gain={gain_code}", f"+park_out={park_out:.9g}"],
                                   output_only=True)
    gains = model_lines(output, "held")
    offsets = {code: volts * 1e3 for code, volts in model_lines(output, "offset").items()}
    if len(gains) != GAIN_CODES or len(offsets) != OFFSET_CODES:
        fail(f"{simulator}: {len(gains)} gain and {len(offsets)} offset codes from the testbench")
    supply = {}
    park = None
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["supply"] and len(words) == 5:
            supply[int(words[1])] = (float(words[3]), float(words[4]))
        if words[:1] == ["park"] and len(words) == 3:
            park = (float(words[1]), float(words[2]))
    if sorted(supply) != [0, 255] or park is None:
        fail(f"{simulator}: the testbench printed no supply or park lines")
    return gains, offsets, supply, park


def parameters(folder):
    """{NAME: value} from a model bench's parameter file."""
    text = (Path(folder) / "cirtrak_params.svh").read_text()
    found = dict(re.findall(rf"\.(\w+)\(({NUMBER})\)", text))
    if not found:
        fail(f"{folder}: no parameters in cirtrak_params.svh")
    return {name: float(value) for name, value in found.items()}


def rejection_db(gain, coupling):
    if coupling == 0:
        fail("the model shows no supply coupling")
    return 20 * math.log10(abs(gain / coupling))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trim", type=Path, default=ROOT / "doc" / "trim")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "model_check")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "model_check.md")
    parser.add_argument("--reuse", action="store_true",
                        help="read the model bench and transistor runs of an earlier call")
    args = parser.parse_args()

    lines = []
    missed = []
    unswept = []
    try:
        args.out.mkdir(parents=True, exist_ok=True)
        rows = []
        tt_params = tt_model = None

        # the model bench at every corner beside the transistor benches at tt
        model_out = args.out / "model"
        benches_out = args.out / "benches"
        if not args.reuse:
            model_process = signoff_sim(["model"], CORNERS, model_out, 3)
            benches_process = signoff_sim(list(TRANSISTOR_BENCHES), ["tt"], benches_out, 2)
            (args.out / "benches.log").write_text(finished(benches_process))
            (args.out / "model.log").write_text(finished(model_process))
        transistors = {bench: needed(bench_figures(benches_out / "spec" / bench / "tt"), names,
                                     f"{bench} at tt")
                       for bench, names in TRANSISTOR_BENCHES.items()}

        for corner in CORNERS:
            gain_csv = args.trim / f"{corner}_gain.csv"
            offset_csv = args.trim / f"{corner}_offset.csv"
            swept_gain = read_sweep(gain_csv, "gain", GAIN_CODES)
            swept_offset = None
            gain_code = 128
            if offset_csv.is_file():
                swept_offset = read_sweep(offset_csv, "offset", OFFSET_CODES)
                gain_code = sweep_gain_code(offset_csv)
            else:
                unswept.append(corner)

            figures = needed(bench_figures(model_out / "spec" / "model" / corner),
                             ["gain_error_db"], f"model bench at {corner}")
            folder = args.out / corner
            if folder.exists():
                shutil.rmtree(folder)
            folder.mkdir(parents=True)
            shutil.copy(model_out / "spec" / "model" / corner / "cirtrak_params.svh", folder)

            park_out = transistors["recovery"]["park_held_mv"] / 1e3
            results = {}
            for simulator in SIMULATORS:
                results[simulator] = model_run(folder, simulator, gain_code, park_out)
            model_db = {s: {code: 20 * math.log10(gain) for code, gain in results[s][0].items()}
                        for s in SIMULATORS}
            gain_error = max(worst(model_db[s], swept_gain, lambda m, t: m - t) for s in SIMULATORS)
            if swept_offset is None:
                offset_cell = f"not compared: no {offset_csv.relative_to(ROOT)}"
            else:
                offset_error = max(worst(results[s][1], swept_offset, lambda m, t: m - t)
                                   for s in SIMULATORS)
                offset_cell = f"{offset_error[0]:.2f} mV at code {offset_error[1]}"
            status = "met" if gain_error[0] <= GAIN_LIMIT_DB else "missed"
            if status == "missed":
                missed.append(corner)
            rows.append(f"| {corner} | {gain_error[0]:.4f} dB at code {gain_error[1]} | {status} "
                        f"| {figures['gain_error_db']:.4f} dB "
                        f"| {offset_cell} |")
            if corner == "tt":
                tt_params, tt_model = parameters(folder), results["icarus"]
    except (CheckError, model_bench.BenchError, OSError) as error:
        sys.exit(f"model-check: {error}")

    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    lines.append("# Model check")
    lines.append("")
    lines.append(f"Generated by scripts/model_check.py (`make model-check`) on commit {commit}"
                 f"{' with local changes' if dirty else ''}, {when}. The model's parameters come "
                 "from the model bench at each corner (signoff sim, core extracted), and the "
                 "transistors' figures from the trim sweep in doc/trim and from the bandwidth, "
                 "feedthrough, supply-rejection and recovery benches at tt (signoff sim, core "
                 "extracted). Icarus and Verilator both run the model; the worse is shown."
                 + (" The simulations were reused from an earlier call (--reuse), whose "
                    "commands are in build/model_check." if args.reuse else ""))
    lines.append("")
    lines.append("## Gain and offset against code")
    lines.append("")
    lines.append(f"Held gain is held to {GAIN_LIMIT_DB} dB at every code. Offset is printed, not held: "
                 "the sweep's offset is taken at the gain code that its header names.")
    lines.append("")
    lines.append("| corner | gain, model against sweep | gain | model bench's own gain_error_db "
                 "(against the trim bench's superposition) | offset, model against sweep |")
    lines.append("|---|---|---|---|---|")
    lines += rows
    lines.append("")

    gains, _, supply, park = tt_model
    bandwidth_model = tt_params["TRACK_BW_HZ"] / 1e9
    feedthrough_model = 20 * math.log10(tt_params["FEEDTHROUGH"])
    psrr_model = {end: rejection_db(*supply[end]) for end in (0, 255)}
    droop_model = (park[1] - park[0]) * 1e3
    lines.append("## Dynamic figures at tt")
    lines.append("")
    lines.append("The model's track pole and feedthrough are its parameters, since it has one pole "
                 "and takes its feedthrough term at 600 MHz as measured. Its supply rejection is "
                 "its track gain over its output's change per volt of VCC at the psrr bench's two "
                 "code pairs, and its droop is the change of its output from 300 ps to 3.3 ns into "
                 "a parked hold that starts from the recovery bench's held level.")
    lines.append("")
    lines.append("| figure | model | transistors | transistor bench |")
    lines.append("|---|---|---|---|")
    lines.append(f"| track bandwidth | {bandwidth_model:.2f} GHz | "
                 f"{transistors['bandwidth']['f3db_ghz']:.2f} GHz | bandwidth (whole circuit) |")
    lines.append(f"| feedthrough, 600 MHz | {feedthrough_model:.1f} dB | "
                 f"{transistors['feedthrough']['ft_db']:.1f} dB | feedthrough (whole circuit) |")
    for end, side, name in ((0, "low", "gain 0, offset 0"), (255, "high", "gain 255, offset 1023")):
        lines.append(f"| supply rejection, {name} | {psrr_model[end]:.1f} dB | "
                     f"{transistors['psrr'][f'psrr_{side}_db']:.1f} dB | psrr |")
    lines.append(f"| droop, 300 ps to 3.3 ns into a parked hold | {droop_model:.2f} mV | "
                 f"{transistors['recovery']['park_droop_mv']:.2f} mV | recovery, from "
                 f"{transistors['recovery']['park_held_mv']:.1f} mV held |")
    lines.append("")
    text = "\n".join(lines) + "\n"
    args.doc.write_text(text)
    print(text)
    if missed or unswept:
        sys.exit("model-check: " + "; ".join(
            ([f"gain misses {GAIN_LIMIT_DB} dB at {', '.join(missed)}"] if missed else [])
            + ([f"offset not compared at {', '.join(unswept)}, no offset sweep"] if unswept else [])))


if __name__ == "__main__":
    main()
