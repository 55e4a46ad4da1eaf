#!/usr/bin/env python3
"""Model bench: the model's parameters from block runs, its held gain against the trim build."""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import trim  # noqa: E402

DECKS = ROOT / "benches" / "model"
MODEL = ROOT / "model"
CODES = trim.CODES

# gain codes of the DAC run whose tail currents the gain cell's law is measured at
LAW_CODES = (0, 64, 128, 192, 255)
NOMINAL_TAIL_A = 1.0e-3
FINE_CELLS_PER_COARSE = {"gain": 10, "offset": 16}

# clock of the core run: second hold edge at 1.015 ns, held values read at 1.3 ns as in the
# trim bench, and the parked hold after it read for droop once the pedestal has settled; the
# sine runs park the first hold instead and are read for feedthrough from the freeze
HOLD_EDGE_S = 1.015e-9
READ_S = 1.3e-9
DROOP_BEGIN_S = 1.6e-9
DROOP_END_S = 2.0e-9
FREEZE_S = 0.315e-9
SINE_END_S = 1.4e-9
MODEL_STEP_PS = 2.0
FEEDTHROUGH_HZ = 600e6
LEVEL_V = 0.1


class BenchError(Exception):
    pass


def fail(message):
    raise BenchError(message)


# ---- decks ----

def block_deck(deck, header, netlist, params):
    """A block deck with the corner's models and cells, and its parameters as .param and .csparam."""
    lines = Path(deck).read_text().splitlines()
    if not lines or lines[0].startswith((".", "*")):
        fail(f"{deck}: the first line must be a title")
    head = [lines[0], f".include {header}", f".include {netlist}"]
    if params:
        assignments = " ".join(f"{name}={value:.9g}" for name, value in params.items())
        head += [f".param {assignments}", f".csparam {assignments}"]
    return "\n".join(head + lines[1:]) + "\n"


def trim_deck(header, netlist):
    """The trim bench's deck on the corner's cells, with its includes made absolute."""
    out = []
    for line in (ROOT / "benches" / "trim.sp").read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and match.group(1) == "blocks.inc":
            out += [f".include {header}", f".include {netlist}",
                    f".include {ROOT / 'blocks' / 'cirtrak.sp'}"]
        elif match:
            out.append(f".include {ROOT / 'benches' / match.group(1)}")
        else:
            out.append(line)
    return "\n".join(out) + "\n"


# ---- runs ----

FAILED = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted", re.IGNORECASE)


def start(name, text, folder):
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    # ngspice's notes on stderr land inside the figure lines of a shared log, so each stream
    # gets its own file
    log = open(folder / "run.log", "w")
    notes = open(folder / "run.err", "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=notes)
    return name, folder, process, (log, notes)


def finish(run):
    name, folder, process, files = run
    code = process.wait()
    for file in files:
        file.close()
    text = (folder / "run.log").read_text(errors="replace")
    notes = (folder / "run.err").read_text(errors="replace")
    bad = [line.strip() for line in (text + "\n" + notes).splitlines() if FAILED.search(line)]
    if code != 0 or bad:
        fail(f"{name} run failed (exit {code}): {bad[:3]}; see {folder / 'run.log'} and run.err")
    return folder, text


def simulate(name, text, folder):
    return finish(start(name, text, folder))


def figures(text, names):
    """The named 'name = number' lines of a log; every name must be there once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                fail(f"{match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                fail(f"{match.group(1)}: '{match.group(2)}' is not a number")
            if not math.isfinite(value):
                fail(f"{match.group(1)}: '{match.group(2)}' is not a finite number")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        fail(f"no value printed for {', '.join(missing)}")
    return found


def waveform(path):
    """time and the columns of a wrdata file with vector names."""
    path = Path(path)
    if not path.is_file():
        fail(f"no file {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time", "va", "vo", "vout"]:
        fail(f"{path}: first line must be 'time va vo vout'")
    try:
        data = numpy.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        fail(f"{path}: unreadable numbers")
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 10:
        fail(f"{path}: too few rows or columns")
    if not numpy.all(numpy.isfinite(data)) or numpy.any(numpy.diff(data[:, 0]) <= 0):
        fail(f"{path}: values not finite or time not rising")
    return {name: data[:, k] for k, name in enumerate(("time", "va", "vo", "vout"))}


# ---- parameters ----

def gain_dac_terms(currents):
    """Fixed part, coarse unit and fine cell of the gain DAC from its currents at measured codes.

    The coarse codes (fine code 0, at least three) give the fixed part and the coarse unit by a
    straight-line fit, since the coarse array bows by about 0.1 % of its current at mid scale; the
    fine unit is the step from code 0 to code 15.
    """
    coarse_codes = sorted(code for code in currents if code % 16 == 0)
    if len(coarse_codes) < 3 or 0 not in currents or 15 not in currents:
        fail("the gain DAC needs codes 0 and 15 and three or more coarse codes")
    coarse, fixed = numpy.polyfit([code >> 4 for code in coarse_codes],
                                  [currents[code] for code in coarse_codes], 1)
    fine = (currents[15] - currents[0]) / 15
    if not (fixed > 0 and coarse > 0 and fine > 0):
        fail(f"gain DAC currents do not rise with code: {currents}")
    cell = coarse / FINE_CELLS_PER_COARSE["gain"]
    return {"GAIN_FIXED_A": float(fixed), "GAIN_COARSE_A": float(coarse),
            "GAIN_FINE_CELL_A": float(cell), "GAIN_FINE_RATIO": float(fine / cell)}


def offset_dac_terms(differences):
    """Coarse unit and fine cell of the offset DAC from its differential current at codes 0, 31, 1023.

    A code of C coarse and F fine gives (2C - 31) coarse units and (2F - 32) fine units, since one
    fine unit always sits on IOUTN.
    """
    coarse = (differences[1023] - differences[31]) / 62
    fine = (differences[31] - differences[0]) / 62
    if not (coarse > 0 and fine > 0):
        fail(f"offset DAC currents do not rise with code: {differences}")
    cell = coarse / FINE_CELLS_PER_COARSE["offset"]
    return {"OFFSET_COARSE_A": coarse, "OFFSET_FINE_CELL_A": cell, "OFFSET_FINE_RATIO": fine / cell}


def supply_coupling(dc_low, dc_high, ac_low, ac_high):
    """Relative change of the offset DAC's differential current per volt of VCC, signed by its real part."""
    span = dc_high - dc_low
    if span == 0:
        fail("the offset DAC's differential current does not change with code")
    ratio = (ac_high - ac_low) / span
    return abs(ratio) * (1 if ratio.real >= 0 else -1)


def fit_law(tails, gains, nominal=NOMINAL_TAIL_A):
    """CELL_GAIN, CELL_A and CELL_A_PER_K of the gain cell's law, and its largest residual in dB.

    G = CELL_GAIN k (1 + a0)/(1 + a k), k = tail/nominal, a = a0 + a1 (k - 1). With a constant
    a, k/G would be a straight line in k, but on the transistors it bends (0.013 dB from the
    line at tt), so we let a move with the tail: k/G = p + q k + r k^2, a1 = r/p, a0 = (q + r)/p
    and CELL_GAIN = 1/(p (1 + a0)), fitted by least squares.
    """
    k = numpy.asarray(tails, float) / nominal
    gains = numpy.asarray(gains, float)
    if len(k) < 4 or len(k) != len(gains) or numpy.any(k <= 0) or numpy.any(gains <= 0):
        fail("the gain cell's law needs four or more positive tail currents and gains")
    r, q, p = numpy.polyfit(k, k / gains, 2)
    if p <= 0:
        fail("the gain cell's law does not fit: k/G falls through zero")
    a1 = r / p
    a0 = (q + r) / p
    gain = 1 / (p * (1 + a0))
    model = gain * k * (1 + a0) / (1 + (a0 + a1 * (k - 1)) * k)
    residual = float(numpy.max(numpy.abs(20 * numpy.log10(model / gains))))
    return gain, a0, a1, residual


def at(wave, name, when):
    if not wave["time"][0] <= when <= wave["time"][-1]:
        fail(f"{when:g} s is outside the run")
    return float(numpy.interp(when, wave["time"], wave[name]))


def slope(wave, name, begin, end):
    inside = (wave["time"] >= begin) & (wave["time"] <= end)
    if inside.sum() < 3:
        fail(f"too few points between {begin:g} and {end:g} s")
    return float(numpy.polyfit(wave["time"][inside], wave[name][inside], 1)[0])


def hold_terms(high, low, level=LEVEL_V, droop=True):
    """Held-to-track ratio, pedestal, droop and the core's held gain from the runs at +level and -level.

    The ratio is read at the chip side (the gain cell's output) at READ_S and the droop on the core's
    output over the parked hold, once its pedestal has settled.
    """
    track = high["vout"][0] - low["vout"][0]
    if track == 0:
        fail("the level runs give no track-mode difference")
    ratio = (at(high, "vout", READ_S) - at(low, "vout", READ_S)) / track
    core_held = at(high, "vo", READ_S) - at(low, "vo", READ_S)
    if core_held == 0:
        fail("the level runs give no held difference at the core")
    pedestal = (at(high, "vout", READ_S) + at(low, "vout", READ_S)
                - high["vout"][0] - low["vout"][0]) / 2
    terms = {"ratio": ratio, "pedestal_v": pedestal, "track_gain": track / (2 * level),
             "core_held_gain": core_held / (at(high, "va", READ_S) - at(low, "va", READ_S))}
    if droop:
        rate_high = slope(high, "vo", DROOP_BEGIN_S, DROOP_END_S)
        rate_low = slope(low, "vo", DROOP_BEGIN_S, DROOP_END_S)
        terms["droop_per_s"] = -(rate_high - rate_low) / core_held
        terms["droop_v_per_s"] = (rate_high + rate_low) / 2 / (core_held / (2 * level))
    return terms


def held_ratio_terms(tails, ratios, droop_per_s, nominal=NOMINAL_TAIL_A):
    """HELD_RATIO at the nominal tail and its slope against the tail, from two codes' ratios.

    The model droops from its hold edge, so each ratio is divided by the model's own droop up to
    the read, to land on the measured value there.
    """
    (tail_low, tail_high), (ratio_low, ratio_high) = tails, ratios
    if tail_high <= tail_low:
        fail("the held ratio needs two codes with rising tail current")
    scale = 1 / (1 - droop_per_s * (READ_S - HOLD_EDGE_S))
    per_a = (ratio_high - ratio_low) * scale / (tail_high - tail_low)
    return {"HELD_RATIO": ratio_low * scale + per_a * (nominal - tail_low),
            "HELD_RATIO_PER_A": per_a}


def feedthrough_terms(live, frozen, core_held_gain, begin=FREEZE_S, end=SINE_END_S,
                      frequency=FEEDTHROUGH_HZ):
    """Magnitude and phase of the core's hold-mode feedthrough, referred to its held gain.

    The difference of the live and frozen runs is regressed on the live input and its derivative
    over omega, with an intercept: d = c + a x + b x'/omega, so that for a sine the feedthrough is
    sqrt(a^2 + b^2) at a phase of atan2(b, a).
    """
    times = live["time"]
    inside = (times >= begin) & (times <= end)
    if inside.sum() < 10:
        fail("too few points in the hold for the feedthrough fit")
    omega = 2 * math.pi * frequency
    x = live["va"]
    derivative = numpy.gradient(x, times) / omega
    difference = live["vo"] - numpy.interp(times, frozen["time"], frozen["vo"])
    columns = numpy.column_stack([numpy.ones(inside.sum()), x[inside], derivative[inside]])
    (_, a, b), *_ = numpy.linalg.lstsq(columns, difference[inside], rcond=None)
    magnitude = math.hypot(a, b) / abs(core_held_gain)
    if not magnitude > 0:
        fail("no feedthrough found")
    return {"FEEDTHROUGH": magnitude, "FEEDTHROUGH_DEG": math.degrees(math.atan2(b, a)),
            "feedthrough_db": 20 * math.log10(magnitude)}


def parameter_file(params):
    """The testbench's parameter list for the model.

    Every value is written with an exponent, since Verilator reads a whole number such as
    4070980000 as a 32-bit integer and wraps it.
    """
    return ",\n".join(f".{name}({value:.12e})" for name, value in params.items()) + "\n"


# ---- model ----

def read_held(text, source):
    """The model's held gain at every code, from 'held CODE GAIN' lines."""
    gains = {}
    for line in text.splitlines():
        if line.startswith("held "):
            words = line.split()
            try:
                code, gain = int(words[1]), float(words[2])
            except (ValueError, IndexError):
                fail(f"{source}: unreadable line '{line}'")
            if len(words) != 3 or not 0 <= code < CODES or code in gains:
                fail(f"{source}: bad line '{line}'")
            if not math.isfinite(gain) or gain <= 0:
                fail(f"{source}: gain {words[2]} at code {code} is not a positive number")
            gains[code] = gain
    if sorted(gains) != list(range(CODES)):
        fail(f"{source}: held gain at {len(gains)} of {CODES} codes")
    return [gains[code] for code in range(CODES)]


def run_model(folder, simulator, plusargs=(), output_only=False):
    folder = Path(folder)
    sources = [str(MODEL / "cirtrak.sv"), str(MODEL / "cirtrak_tb.sv")]
    work = folder / simulator
    work.mkdir(exist_ok=True)
    if simulator == "icarus":
        steps = [["iverilog", "-g2012", "-I", str(folder), "-o", str(work / "tb.vvp")] + sources,
                 ["vvp", "-n", str(work / "tb.vvp")] + list(plusargs)]
    else:
        steps = [["verilator", "--binary", "--timing", "-Wall", f"-I{folder}",
                  "--top-module", "cirtrak_tb", "-Mdir", str(work / "obj")] + sources,
                 [str(work / "obj" / "Vcirtrak_tb")] + list(plusargs)]
    output = ""
    for step in steps:
        result = subprocess.run(step, cwd=work, capture_output=True, text=True)
        output += result.stdout + result.stderr
        (work / "run.log").write_text(output)
        if result.returncode != 0:
            fail(f"{simulator}: '{step[0]}' exited {result.returncode}; see {work / 'run.log'}")
    if "cirtrak_tb: passed" not in output:
        fail(f"{simulator}: the testbench did not pass; see {work / 'run.log'}")
    if output_only:
        return output
    return read_held(output, simulator)


def compare(model, transistors):
    """Largest |model - transistors| in dB, and its code."""
    if len(model) != CODES or len(transistors) != CODES:
        fail("gain lists must hold every code")
    errors = [abs(20 * math.log10(m / t)) for m, t in zip(model, transistors)]
    worst = max(range(CODES), key=lambda code: errors[code])
    return errors[worst], worst


def worst_simulator(results):
    """The simulator whose model is furthest from the transistors, from {name: (error, code)}."""
    if not results:
        fail("no simulator ran")
    return max(sorted(results), key=lambda name: results[name][0])


def fine_step_db(gains):
    """Mean gain change of one fine LSB, over every step that leaves the coarse code alone."""
    steps = [20 * math.log10(gains[code + 1] / gains[code])
             for code in range(CODES - 1) if code % 16 != 15]
    return sum(steps) / len(steps)


# ---- bench ----

def parameters(folder, header, netlist, vdd):
    """Every model parameter from the block runs; returns (params, figures to print)."""
    dac_names = ([f"gain_dac_a_{c}" for c in (0, 15, 64, 128, 192, 240, 255)]
                 + [f"gain_dump_a_{c}" for c in (0, 15, 64, 128, 192, 240, 255)]
                 + [f"offset_dac_a_{c}" for c in (0, 31, 512, 1023)] + ["offset_side_a_512"]
                 + [f"offset_ac_{part}_{c}" for part in ("re", "im") for c in (0, 1023)])
    # The DACs run first at levels from the design, so that the gain cell gets their currents,
    # and again at the gain cell's own levels. Their DC currents hardly move (0.04 % at ss_cold
    # for 0.12 V), but the offset DAC's supply coupling moves by over a third.
    guess = {"ig_v": vdd - 1.75, "igd_v": vdd - 1.7, "iop_v": vdd - 1.77, "ion_v": vdd - 1.77}
    _, text = simulate("dacs", block_deck(DECKS / "dacs.sp", header, netlist, guess), folder)
    dac = figures(text, dac_names)
    tails = {c: dac[f"gain_dac_a_{c}"] for c in (0, 15, 64, 128, 192, 240, 255)}

    front_params = {f"tail_a_{k}": tails[c] for k, c in enumerate(LAW_CODES)}
    front_params["sum_a"] = dac["gain_dac_a_0"] + dac["gain_dump_a_0"]
    front_params["io_a"] = dac["offset_side_a_512"]
    front_names = ([f"front_gain_{k}" for k in range(len(LAW_CODES))]
                   + [f"cell_gain_{k}" for k in range(len(LAW_CODES))]
                   + ["o_common_v", "out_drop_v", "ig_v", "igd_v", "iop_v", "ion_v",
                      "offset_ohm"])
    _, text = simulate("front", block_deck(DECKS / "front.sp", header, netlist, front_params),
                       folder)
    front = figures(text, front_names)
    middle = len(LAW_CODES) // 2
    cell_gain, cell_a, cell_a_per_k, law_residual = fit_law(
        [tails[c] for c in LAW_CODES], [front[f"cell_gain_{k}"] for k in range(len(LAW_CODES))])
    loads = {name: front[name] for name in ("ig_v", "igd_v", "iop_v", "ion_v")}
    moved = max(abs(loads[name] - guess[name]) for name in guess)
    _, text = simulate("dacs_loaded", block_deck(DECKS / "dacs.sp", header, netlist, loads),
                       folder)
    dac = figures(text, dac_names)
    tails = {c: dac[f"gain_dac_a_{c}"] for c in (0, 15, 64, 128, 192, 240, 255)}
    params = {}
    params.update(gain_dac_terms(tails))
    params.update(offset_dac_terms({c: dac[f"offset_dac_a_{c}"] for c in (0, 31, 1023)}))
    params["OFFSET_SUPPLY_PER_V"] = supply_coupling(
        dac["offset_dac_a_0"], dac["offset_dac_a_1023"],
        complex(dac["offset_ac_re_0"], dac["offset_ac_im_0"]),
        complex(dac["offset_ac_re_1023"], dac["offset_ac_im_1023"]))
    params.update({"FRONT_GAIN": front[f"front_gain_{middle}"], "CELL_GAIN": cell_gain,
                   "CELL_A": cell_a, "CELL_A_PER_K": cell_a_per_k, "CELL_NOMINAL_A": NOMINAL_TAIL_A,
                   "OFFSET_OHM": front["offset_ohm"], "VCC_NOMINAL": vdd,
                   "OUT_DROP_V": front["out_drop_v"]})

    folder_core, text = simulate("core", block_deck(DECKS / "core.sp", header, netlist, {}),
                                 folder)
    core = figures(text, ["core_f3db_hz"])
    params["TRACK_BW_HZ"] = core["core_f3db_hz"]
    hold = {code: hold_terms(waveform(folder_core / f"level_{code}_1"),
                             waveform(folder_core / f"level_{code}_-1"), droop=code == 255)
            for code in (0, 255)}
    droop_per_s = hold[255]["droop_per_s"]
    params.update(held_ratio_terms((tails[0], tails[255]),
                                   (hold[0]["ratio"], hold[255]["ratio"]), droop_per_s))
    params["DROOP_PER_S"] = droop_per_s
    params["DROOP_V_PER_S"] = hold[255]["droop_v_per_s"]

    # The model droops from its hold edge, so its pedestal is the step left once that droop up to
    # the read is taken off.
    for code in (0, 255):
        hold[code]["pedestal_v"] -= (hold[code]["track_gain"] * hold[code]["ratio"]
                                     * params["DROOP_V_PER_S"] * (READ_S - HOLD_EDGE_S))
    pedestal_per_a = ((hold[255]["pedestal_v"] - hold[0]["pedestal_v"])
                      / (tails[255] - tails[0]))
    params["PEDESTAL_V"] = hold[0]["pedestal_v"] + pedestal_per_a * (NOMINAL_TAIL_A - tails[0])
    params["PEDESTAL_V_PER_A"] = pedestal_per_a
    ft = feedthrough_terms(waveform(folder_core / "sine_1"), waveform(folder_core / "sine_2"),
                           hold[255]["core_held_gain"])
    params.update({k: v for k, v in ft.items() if k.isupper()})
    params["FEEDTHROUGH_HZ"] = FEEDTHROUGH_HZ
    params["STEP_PS"] = MODEL_STEP_PS
    printed = {"law_residual_db": law_residual,
               "held_ratio_0_db": 20 * math.log10(hold[0]["ratio"]),
               "held_ratio_255_db": 20 * math.log10(hold[255]["ratio"]),
               "pedestal_0_mv": hold[0]["pedestal_v"] * 1e3,
               "pedestal_255_mv": hold[255]["pedestal_v"] * 1e3,
               "feedthrough_db": ft["feedthrough_db"], "dac_load_moved_v": moved}
    return params, printed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit("model_bench: needs SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and "
                 f"SIGNOFF_VDD ({error})")
    began = time.time()
    try:
        # the trim deck runs beside the block runs, two simulations at a time
        trim_run = start("trim", trim_deck(header, netlist), folder)
        try:
            params, printed = parameters(folder, header, netlist, vdd)
        except BaseException:
            trim_run[2].kill()
            trim_run[2].wait()
            for file in trim_run[3]:
                file.close()
            raise
        trim_folder, _ = finish(trim_run)
        (folder / "cirtrak_params.svh").write_text(parameter_file(params))

        track, held = trim.read(trim_folder / "trim.txt")
        transistors = trim.held_gains(track, held)
        gains, results = {}, {}
        for simulator in ("icarus", "verilator"):
            gains[simulator] = run_model(folder, simulator)
            results[simulator] = compare(gains[simulator], transistors)
    except BenchError as error:
        sys.exit(f"model_bench: {error}")

    worst = worst_simulator(results)
    print(f"gain_error_db = {results[worst][0]:.6g}")
    print(f"gain_error_code = {results[worst][1]}")
    for simulator, (error, _) in results.items():
        print(f"gain_error_{simulator}_db = {error:.6g}")
    print(f"fine_step_db = {fine_step_db(gains[worst]):.6g}")
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    for name, value in params.items():
        print(f"{name.lower()} = {value:.9g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.3g}")
    print(f"wall_minutes = {(time.time() - began) / 60:.3g}")


if __name__ == "__main__":
    main()
