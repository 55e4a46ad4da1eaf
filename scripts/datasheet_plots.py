#!/usr/bin/env python3
"""Datasheet curves and tables at tt on the extracted front end, into doc/plots/."""
import argparse
import contextlib
import io
import math
import re
import subprocess
import sys
import time
from argparse import Namespace
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import datasheet
import feedthrough
import held
import run_deck
import sfdr
import trim

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "plots"
PLOTS = ROOT / "doc" / "plots"
EXTRACTED = ROOT / "build" / "extracted" / "th_front.spice"
CORNER = {"process": "tt", "vcc": 3.3, "vddd": 1.2, "temp": 27.0}
CLOCK = 1.25e9
HOLD_CAPACITANCE = 200e-15

# input frequencies in 25ths of the clock, coprime with 25 as the bench's 600 MHz (12/25)
# At 0.6 Vppd the frozen run's input steps back by up to full scale at each track edge above
# about 1 GHz, and the track settling error of that step leaves the two runs' held samples
# further apart than the method allows. The 0.15 Vppd runs keep those steps small.
FEEDTHROUGH_MHZ = (100, 300, 600, 1100, 1600, 1950, 2050)
FEEDTHROUGH_VPPD = (0.6, 0.15)
NOISE_SWEEP = "dec 20 1e3 100e9"
RESISTORS = ("rppd", "rsil", "ideal")


class Run:
    """One ngspice run in its own folder under build/plots."""

    def __init__(self, name, deck, about, extracted=True):
        self.name, self.deck, self.about, self.extracted = name, deck, about, extracted
        self.folder = BUILD / name
        self.seconds = None
        self.output = ""

    def command(self):
        command = [sys.executable, str(ROOT / "scripts" / "run_deck.py"), str(self.deck),
                   "--process", CORNER["process"], "--vcc", str(CORNER["vcc"]),
                   "--temp", str(CORNER["temp"]), "--out", str(self.folder)]
        if self.extracted:
            command += ["--extracted", f"th_front={EXTRACTED}"]
        return command

    def execute(self):
        start = time.monotonic()
        result = subprocess.run(self.command(), capture_output=True, text=True, cwd=ROOT)
        self.seconds = time.monotonic() - start
        (self.folder.parent / f"{self.name}.seconds").write_text(f"{self.seconds:.1f}\n")
        self.output = result.stdout
        (self.folder.parent / f"{self.name}.out").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise RuntimeError(f"{self.name}: {result.stderr.strip()[-600:]}")
        print(f"{self.name}: {self.seconds:.0f} s", flush=True)

    def reuse(self):
        log = self.folder / "run.log"
        if not log.is_file():
            raise RuntimeError(f"{self.name}: no earlier run in {self.folder}")
        self.output = log.read_text()
        seconds = self.folder.parent / f"{self.name}.seconds"
        if seconds.is_file():
            self.seconds = float(seconds.read_text())

    def label(self):
        core = "extracted front end" if self.extracted else "no front end"
        return f"{self.about}, tt, {core}"


# derived decks

def control_replaced(deck, control):
    text = run_deck.inline(deck.resolve())
    pattern = re.compile(r"^\.control\b.*?^\.endc\b[^\n]*$", re.MULTILINE | re.DOTALL)
    if len(pattern.findall(text)) != 1:
        sys.exit(f"datasheet_plots: {deck} has no single .control block")
    return pattern.sub(lambda _: control.strip(), text)


def write_deck(name, text):
    path = BUILD / "decks" / f"{name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.rstrip() + "\n")
    return path


def feedthrough_name(vppd, mhz):
    return f"feedthrough_{mhz}" if vppd == 0.6 else f"feedthrough_{mhz}_{vppd * 1e3:.0f}mv"


def feedthrough_deck(vppd, mhz):
    text = run_deck.inline((ROOT / "benches" / "feedthrough.sp").resolve())
    peak = vppd / 4
    text, count = re.subn(r"sin\(\{vdd-0\.6\} (-?)0\.15 600e6\)",
                          lambda match: f"sin({{vdd-0.6}} {match.group(1)}{peak:g} {mhz}e6)", text)
    if count != 2:
        sys.exit(f"datasheet_plots: benches/feedthrough.sp has {count} input sines at 600e6, not 2")
    title, _, rest = text.partition("\n")
    title = title.replace("0.6 Vppd at 600 MHz", f"{vppd:g} Vppd at {mhz} MHz")
    return write_deck(feedthrough_name(vppd, mhz), title + "\n" + rest)


def bandwidth_deck():
    control = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 100e6 30e9
let gain = db(v(outp)-v(outn))
let gain_ref = gain[0]
let level = gain_ref - 3
meas ac f3db when gain=level fall=1
let f3db_ghz = f3db/1e9
echo "gain_100mhz_db = $&gain_ref"
echo "f3db_ghz = $&f3db_ghz"
let hz = real(frequency)
wrdata track.txt hz gain
.endc
"""
    return write_deck("bandwidth", control_replaced(ROOT / "benches" / "bandwidth.sp", control))


def noise_control(source, outputs):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for name, probe in outputs:
        lines += [f"noise {probe} {source} {NOISE_SWEEP}",
                  "let total = onoise_total",
                  f'echo "{name}_total_v = $&total"',
                  "setplot previous",
                  "let hz = real(frequency)",
                  "let density = onoise_spectrum",
                  f"wrdata {name}.txt hz density"]
    return "\n".join(lines + [".endc"])


def noise_core_deck():
    # KLU breaks .noise, so these decks keep the default solver.
    # A .save list leaves .noise with no data, so the bench's own is dropped.
    control = noise_control("vinp", [("held", "v(xfront.xcore_hp, xfront.xcore_hn)"),
                                     ("core", "v(op, on)")])
    text = control_replaced(ROOT / "benches" / "front_bandwidth.sp", control)
    return write_deck("noise_core", re.sub(r"^\.save .*\n", "", text, flags=re.MULTILINE))


def noise_circuit_deck():
    control = noise_control("vinp", [("held", "v(xdut.xfront.xcore_hp, xdut.xfront.xcore_hn)"),
                                     ("core", "v(xdut.op, xdut.on)"),
                                     ("output", "v(outp, outn)")])
    return write_deck("noise_circuit",
                      control_replaced(ROOT / "benches" / "bandwidth.sp", control))


def power_blocks_deck():
    text = run_deck.inline((ROOT / "benches" / "power.sp").resolve())
    try:
        text, meters = datasheet.split_supplies(text, "cirtrak", ["VCC", "VDDD"])
    except datasheet.DatasheetError as error:
        sys.exit(f"datasheet_plots: {error}")
    if not re.search(r"^XDUT\s.*\bcirtrak\s*$", text, re.MULTILINE | re.IGNORECASE | re.DOTALL):
        sys.exit("datasheet_plots: benches/power.sp has no XDUT of cirtrak")
    currents = [f"i(v.xdut.{ammeter})" for _, _, ammeter in meters]
    measures = [f"meas tran i_{ammeter} avg i(v.xdut.{ammeter}) from=2.6n to=9.0n"
                for _, _, ammeter in meters]
    control = "\n".join([
        ".control", "set num_threads=1", "tran 2p 9.0n 0 5p",
        "let pvcc = -v(vcc)*i(VCC)", "let pvddd = -v(vddd)*i(VDDD)", "let pbias = v(ibias)*100e-6",
        "meas tran pcc avg pvcc from=2.6n to=9.0n", "meas tran pdd avg pvddd from=2.6n to=9.0n",
        "meas tran pib avg pbias from=2.6n to=9.0n", "meas tran vib avg v(ibias) from=2.6n to=9.0n",
        *measures,
        "let power_mw = (pcc + pdd + pib)*1e3", 'echo "power_mw = $&power_mw"',
        'echo "vibias_v = $&vib"',
        *[f'echo "i_{ammeter} = $&i_{ammeter}"' for _, _, ammeter in meters],
        ".endc"])
    text = control_replaced_text(text, control)
    text = re.sub(r"^\.save .*$", ".save v(vcc) v(vddd) v(ibias) i(VCC) i(VDDD) " + " ".join(currents),
                  text, count=1, flags=re.MULTILINE)
    return write_deck("power_blocks", text), meters


def control_replaced_text(text, control):
    pattern = re.compile(r"^\.control\b.*?^\.endc\b[^\n]*$", re.MULTILINE | re.DOTALL)
    return pattern.sub(lambda _: control.strip(), text, count=1)


# figures from the runs

def spectrum_figure(run, plt):
    args = Namespace(file=run.folder / "held.txt", read_ps=300.0, skip=2, count=128, bin=29)
    found = dict(sfdr.measure(args))
    columns = held.read_columns(args.file)
    _, values = held.held_values(columns, args.read_ps * 1e-12, args.skip, args.count)
    spectrum = np.abs(np.fft.rfft(values))
    level = 20 * np.log10(np.maximum(spectrum, 1e-30) / spectrum[found["fundamental_bin"]])
    frequency = np.arange(level.size) * CLOCK / args.count / 1e6

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.vlines(frequency[1:], -140, level[1:], color="tab:blue", linewidth=1.2)
    axes.plot(frequency[1:], level[1:], "o", color="tab:blue", markersize=2.5)
    for order in (2, 3):
        harmonic = sfdr.folded(order * found["fundamental_bin"], args.count)
        axes.annotate(f"HD{order}", (frequency[harmonic], level[harmonic]),
                      textcoords="offset points", xytext=(0, 6), ha="center", fontsize=9)
    axes.set_ylim(-140, 5)
    axes.set_xlim(0, CLOCK / 2e6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_title(f"Held output spectrum, 283.203125 MHz at 0.6 Vppd, 128 held samples\n"
                   f"SFDR {found['sfdr_db']:.1f} dB ({run.label()})", fontsize=10)
    axes.grid(True, alpha=0.3)
    save(figure, "spectrum.png", plt)
    return found


def track_figure(run, plt):
    sweep = datasheet.read_sweep(run.folder / "track.txt", ["hz", "gain"])
    frequency, gain = sweep["hz"], sweep["gain"]
    corner = datasheet.corner_frequency(frequency, gain)
    bench = datasheet.figures(run.output).get("f3db_ghz")

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.semilogx(frequency / 1e9, gain, color="tab:blue")
    level = gain[0] - 3
    axes.axhline(level, color="gray", linestyle=":", linewidth=1)
    axes.plot([corner / 1e9], [level], "o", color="tab:red")
    axes.annotate(f"-3 dB at {corner / 1e9:.2f} GHz", (corner / 1e9, level),
                  textcoords="offset points", xytext=(-120, -24), fontsize=9,
                  arrowprops={"arrowstyle": "->", "color": "gray"})
    ticks = [0.1, 0.2, 0.5, 1, 2, 5, 10, 20]
    axes.set_xticks(ticks, labels=[f"{tick:g}" for tick in ticks])
    axes.set_ylim(max(float(gain.min()), -40) - 2, float(gain.max()) + 3)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title(f"Track-mode response, clock parked in track, mid codes\n({run.label()})",
                   fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    save(figure, "track_response.png", plt)
    return {"f3db_ghz": corner / 1e9, "bench_f3db_ghz": bench, "gain_100mhz_db": gain[0]}


def feedthrough_figures(runs):
    results = {}
    for (vppd, mhz), run in runs.items():
        args = Namespace(live=run.folder / "live.txt", frozen=run.folder / "frozen.txt",
                         freq_mhz=float(mhz), freeze_ps=100.0, t2_ps=370.0, delay_ps=55.0,
                         read_ps=300.0, motion_from_ps=300.0, motion_to_ps=390.0, fullscale=0.6,
                         match_pct=0.01, skip=2, min_phases=12, tau_min_ps=-150.0, tau_max_ps=150.0)
        printed = io.StringIO()
        try:
            with contextlib.redirect_stdout(printed):
                results[vppd, mhz] = dict(feedthrough.measure(args))
        except held.MeasureError as error:
            results[vppd, mhz] = {"error": str(error)}
        results[vppd, mhz].update(datasheet.figures(printed.getvalue()))
    return results


def feedthrough_plot(results, plt):
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    styles = {0.6: ("o", "tab:blue"), 0.15: ("s--", "tab:green")}
    notes, values = [], []
    for vppd in FEEDTHROUGH_VPPD:
        good = [(mhz, value["ft_db"]) for (level, mhz), value in results.items()
                if level == vppd and "ft_db" in value]
        missed = [mhz for (level, mhz), value in results.items()
                  if level == vppd and "ft_db" not in value]
        if missed:
            notes.append(f"{vppd:g} Vppd not measured at {', '.join(map(str, missed))} MHz "
                         f"(the two runs' held samples differ)")
        if not good:
            continue
        values += [db for _, db in good]
        marker, color = styles.get(vppd, ("^-", "tab:gray"))
        axes.semilogx([mhz for mhz, _ in good], [db for _, db in good], marker, color=color,
                      label=f"{vppd:g} Vppd")
    axes.axhline(-55, color="tab:red", linestyle=":", linewidth=1)
    axes.text(105, -55.8, "limit at 600 MHz, -55 dB", color="tab:red", fontsize=9)
    if notes:
        axes.text(0.99, 0.14, "\n".join(notes), transform=axes.transAxes, ha="right",
                  fontsize=8, color="gray")
    bottom = min(values, default=-75)
    axes.set_ylim(5 * math.floor(bottom / 5) - 5, -52)
    axes.set_xticks([100, 200, 500, 1000, 2000], labels=["100", "200", "500", "1000", "2000"])
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("hold-mode feedthrough (dB)")
    axes.set_title("Hold-mode feedthrough, clocked twin runs (live and frozen input)\n"
                   "(feedthrough bench at each frequency and amplitude, tt, extracted front end)",
                   fontsize=10)
    axes.legend(loc="lower left", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    save(figure, "feedthrough.png", plt)


def gain_table(trim_run):
    table = ROOT / "doc" / "trim" / "tt_gain.csv"
    if table.is_file():
        codes, values, column = datasheet.read_trim_table(table, "gain", 256)
        return codes, values, f"{table.relative_to(ROOT)}, column '{column}'"
    if trim_run is None or not (trim_run.folder / "trim.txt").is_file():
        raise datasheet.DatasheetError(f"no {table.relative_to(ROOT)} and no trim bench run")
    track, held_gain = trim.read(trim_run.folder / "trim.txt")
    gains = [g * trim.held_ratio(c, held_gain, track) for c, g in enumerate(trim.every_code(track))]
    return (np.arange(256), 20 * np.log10(np.array(gains)),
            f"{trim_run.label()}, 256 codes fitted from 14")


def offset_table():
    table = ROOT / "doc" / "trim" / "tt_offset.csv"
    if not table.is_file():
        raise datasheet.DatasheetError(f"no {table.relative_to(ROOT)}, which make trim-sweep "
                                       f"writes; no bench here measures every offset code")
    codes, values, column = datasheet.read_trim_table(table, "offset", 1024)
    return codes, values, f"{table.relative_to(ROOT)}, column '{column}'"


def code_plot(codes, values, source, name, ylabel, title, plt):
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.plot(codes, values, color="tab:blue", linewidth=1.2)
    axes.set_xlim(codes[0], codes[-1])
    axes.set_xlabel("code")
    axes.set_ylabel(ylabel)
    axes.set_title(f"{title}\n({source})", fontsize=10)
    axes.grid(True, alpha=0.3)
    save(figure, name, plt)


def noise_figures(core_run, circuit_run):
    ktc = datasheet.ktc_noise(HOLD_CAPACITANCE, CORNER["temp"])
    rows = []
    for run, probes in ((core_run, ("held", "core")), (circuit_run, ("held", "core", "output"))):
        found = datasheet.figures(run.output)
        for probe in probes:
            sweep = datasheet.read_sweep(run.folder / f"{probe}.txt", ["hz", "density"])
            total = datasheet.integrated_noise(sweep["hz"], sweep["density"])
            above = sweep["hz"] >= 1e6
            band = datasheet.integrated_noise(sweep["hz"][above], sweep["density"][above])
            rows.append({"run": run, "probe": probe, "total_uv": total * 1e6,
                         "above_1mhz_uv": band * 1e6,
                         "ngspice_uv": found.get(f"{probe}_total_v", math.nan) * 1e6})
    return ktc * 1e6, rows


def power_figures(run, meters):
    found = datasheet.figures(run.output)
    levels = {"vcc": CORNER["vcc"], "vddd": CORNER["vddd"]}
    pins = {"xbias": found["vibias_v"] * 100e-6}
    power = datasheet.block_power(found, meters, levels, pins)
    currents = {}
    for instance, supply, ammeter in meters:
        currents.setdefault(instance, {})[supply] = found[f"i_{ammeter}"]
    return power, currents, found


def save(figure, name, plt):
    figure.tight_layout()
    path = PLOTS / name
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = path.stat().st_size
    print(f"wrote {path.relative_to(ROOT)} ({size / 1e3:.0f} kB)")
    if size > 100e3:
        print(f"datasheet_plots: {name} is {size / 1e3:.0f} kB, above 100 kB", file=sys.stderr)


def git_commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


BLOCKS = {"xbias": "bias", "xfront": "front end (th_front)", "xgain": "gain cell",
          "xgdac": "gain DAC", "xodac": "offset DAC"}


def write_figures(path, sections):
    path.write_text("\n".join(sections).rstrip() + "\n")
    print(f"wrote {path.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once, at most 2")
    parser.add_argument("--reuse", action="store_true",
                        help="redraw from the run folders of an earlier call, no simulation")
    parser.add_argument("--only", nargs="*", help="run only these runs (names as in build/plots)")
    args = parser.parse_args()
    if not 1 <= args.jobs <= 2:
        sys.exit("datasheet_plots: --jobs must be 1 or 2")
    if not EXTRACTED.is_file():
        sys.exit(f"datasheet_plots: no {EXTRACTED.relative_to(ROOT)} (make layout, then "
                 f"signoff extract signoff/cirtrak.toml th_front)")

    BUILD.mkdir(parents=True, exist_ok=True)
    PLOTS.mkdir(parents=True, exist_ok=True)

    # runs
    power_deck, meters = power_blocks_deck()
    feed = {(vppd, mhz): Run(feedthrough_name(vppd, mhz), feedthrough_deck(vppd, mhz),
                             f"feedthrough bench at {mhz} MHz, {vppd:g} Vppd")
            for vppd in FEEDTHROUGH_VPPD for mhz in FEEDTHROUGH_MHZ}
    runs = {"sfdr": Run("sfdr", ROOT / "benches" / "sfdr.sp", "sfdr bench")}
    runs.update({run.name: run for run in feed.values()})
    if not (ROOT / "doc" / "trim" / "tt_gain.csv").is_file():
        runs["trim"] = Run("trim", ROOT / "benches" / "trim.sp", "trim bench")
    runs["power_blocks"] = Run("power_blocks", power_deck,
                               "power bench with an ammeter in every block's supply")
    runs["bandwidth"] = Run("bandwidth", bandwidth_deck(), "bandwidth bench")
    runs["noise_core"] = Run("noise_core", noise_core_deck(),
                             "front_bandwidth bench, .noise in track")
    runs["noise_circuit"] = Run("noise_circuit", noise_circuit_deck(),
                                "bandwidth bench, .noise in track")
    runs["noise_resistor"] = Run("noise_resistor", ROOT / "benches" / "datasheet" /
                                 "noise_resistor.sp", "noise_resistor deck", extracted=False)

    chosen = set(args.only) if args.only is not None else set(runs)
    unknown = chosen - set(runs)
    if unknown:
        sys.exit(f"datasheet_plots: unknown run {', '.join(sorted(unknown))}")
    failures = []
    if not args.reuse:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {name: pool.submit(runs[name].execute) for name in runs if name in chosen}
            for name, future in futures.items():
                try:
                    future.result()
                except RuntimeError as error:
                    failures.append(str(error))
    for name, run in runs.items():
        if run.seconds is None:
            try:
                run.reuse()
            except RuntimeError as error:
                failures.append(str(error))
    if failures:
        sys.exit("datasheet_plots: runs failed\n" + "\n".join(failures))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    commit = git_commit()
    sections = ["# Datasheet figures", "",
                f"Written by scripts/datasheet_plots.py from a tree at {commit}. Every run is at "
                f"tt (3.3 V, 27 °C) with the front end (th_front) extracted from its layout (capacitance only) "
                f"and the other blocks from their schematics.", ""]
    problems = []

    # spectrum and track response
    found = spectrum_figure(runs["sfdr"], plt)
    track = track_figure(runs["bandwidth"], plt)
    sections += ["## Dynamic figures", "", "| figure | value | run |", "|---|---|---|",
                 f"| SFDR, 283.203125 MHz, 128 held samples | {found['sfdr_db']:.1f} dB | "
                 f"{runs['sfdr'].label()} |",
                 f"| HD2, HD3 | {found['hd2_db']:.1f} dB, {found['hd3_db']:.1f} dB | "
                 f"{runs['sfdr'].label()} |",
                 f"| track gain at 100 MHz | {track['gain_100mhz_db']:.2f} dB | "
                 f"{runs['bandwidth'].label()} |",
                 f"| track -3 dB bandwidth | {track['f3db_ghz']:.2f} GHz | "
                 f"{runs['bandwidth'].label()} |", ""]

    # feedthrough
    results = feedthrough_figures(feed)
    feedthrough_plot(results, plt)
    sections += ["## Hold-mode feedthrough", "",
                 "The feedthrough bench's twin-run method (live and frozen input) is run at each "
                 "frequency with only the input sine changed, at the bench's 0.6 Vppd and at "
                 "0.15 Vppd. The frozen run's input returns to the sine at every track edge, and "
                 "at 0.6 Vppd above about 1 GHz that step is nearly full scale. Its track "
                 "settling error then leaves the two runs' held samples more than 0.01 % of full "
                 "scale apart, where the method stops. The smaller input keeps the step and that "
                 "error four times smaller.", "",
                 "| input (MHz) | amplitude (Vppd) | feedthrough (dB) | held gain (dB) | "
                 "held mismatch (% FS) | run |", "|---|---|---|---|---|---|"]
    for (vppd, mhz), value in sorted(results.items(), key=lambda item: (item[0][1], -item[0][0])):
        run = feed[vppd, mhz]
        mismatch = value.get("held_mismatch_pct")
        mismatch = f"{mismatch:.4f}" if mismatch is not None else ""
        if "ft_db" in value:
            sections.append(f"| {mhz} | {vppd:g} | {value['ft_db']:.1f} | "
                            f"{value['held_gain_db']:.3f} | {mismatch} | {run.label()} |")
        else:
            sections.append(f"| {mhz} | {vppd:g} | not measured | | {mismatch} | {run.label()} |")
            print(f"datasheet_plots: feedthrough at {mhz} MHz, {vppd:g} Vppd not measured: "
                  f"{value['error']}", file=sys.stderr)
    sections.append("")

    # trim curves
    try:
        codes, values, source = gain_table(runs.get("trim"))
        code_plot(codes, values, source, "gain_code.png", "held gain (dB)",
                  "Gain against gain code, offset code 512", plt)
        sections += ["## Trim", "", f"Gain against code is from {source}: "
                     f"{values[0]:+.2f} dB at code 0 to {values[-1]:+.2f} dB at code 255.", ""]
    except datasheet.DatasheetError as error:
        problems.append(f"gain against code: {error}")
    try:
        codes, values, source = offset_table()
        code_plot(codes, values, source, "offset_code.png", "output offset (mV)",
                  "Offset against offset code", plt)
        sections += [f"Offset against code is from {source}: {values[0]:+.1f} mV at code 0 to "
                     f"{values[-1]:+.1f} mV at code 1023.", ""]
    except datasheet.DatasheetError as error:
        problems.append(f"offset against code: {error}")

    # noise
    resistor = datasheet.figures(runs["noise_resistor"].output)
    ratios = datasheet.resistor_check(resistor, RESISTORS)
    ktc, rows = noise_figures(runs["noise_core"], runs["noise_circuit"])
    sections += ["## Noise", "",
                 "ngspice has no periodic noise analysis and its devices are silent in a "
                 "transient, so the noise of the clocked circuit is an estimate: the track-mode "
                 "`.noise` of the front end and of the whole circuit, with the clock parked in track, "
                 "integrated from 1 kHz to 100 GHz. The held sample takes the track-mode noise on "
                 "the hold capacitors at the hold edge, so the figure at the held nodes (HP - HN) "
                 f"compares with kT/C of the two 200 fF hold capacitors, {ktc:.0f} µV rms "
                 "differential at 27 °C.", "",
                 "| node | 1 kHz to 100 GHz (µV rms) | 1 MHz to 100 GHz (µV rms) | over kT/C | run |",
                 "|---|---|---|---|---|"]
    names = {"held": "held nodes HP - HN", "core": "front-end output OP - ON",
             "output": "circuit output OUTP - OUTN"}
    for row in rows:
        sections.append(f"| {names[row['probe']]} | {row['total_uv']:.0f} | "
                        f"{row['above_1mhz_uv']:.0f} | {row['total_uv'] / ktc:.2f} | "
                        f"{row['run'].label()} |")
    sections += ["", "The kit's resistors make thermal noise in ngspice: one resistor fed by a "
                 "current source, its density at 10 MHz against 4kTR at its own value "
                 f"({runs['noise_resistor'].label()}).", "",
                 "| resistor | value (Ω) | density (nV/√Hz) | density / √(4kTR) |",
                 "|---|---|---|---|"]
    for name in RESISTORS:
        sections.append(f"| {name} | {resistor[f'r_{name}_ohm']:.1f} | "
                        f"{resistor[f'{name}_density'] * 1e9:.3f} | {ratios[name]:.4f} |")
    sections.append("")

    # power by block
    power, currents, found = power_figures(runs["power_blocks"], meters)
    sections += ["## Power by block", "",
                 "Mean supply current of every block in a clocked run at 1.25 GS/s with a "
                 "full-scale 283.2 MHz input, from 2.6 to 9.0 ns "
                 f"({runs['power_blocks'].label()}). The bias block also takes the 100 µA of the "
                 "bias-current pin at its own voltage. A DAC's output current is drawn through the "
                 "block it steers, so it counts in the gain cell's row.", "",
                 "| block | VCC (mA) | VDDD (µA) | power (mW) |", "|---|---|---|---|"]
    for instance, value in power.items():
        vcc = currents[instance].get("vcc")
        vddd = currents[instance].get("vddd")
        sections.append(f"| {BLOCKS.get(instance, instance)} | {vcc * 1e3:.2f} | "
                        + (f"{vddd * 1e6:.3f}" if vddd is not None else "")
                        + f" | {value * 1e3:.2f} |")
    total = sum(power.values())
    sections += [f"| total | | | {total * 1e3:.2f} |", "",
                 f"The power bench's own figure from the same run is {found['power_mw']:.2f} mW. "
                 "It also counts the bench's 100 µA bias source at VCC.", ""]

    # run times
    sections += ["## Runs", "", "| run | deck | wall time (s) |", "|---|---|---|"]
    for run in runs.values():
        deck = Path(run.deck).relative_to(ROOT)
        seconds = f"{run.seconds:.0f}" if run.seconds is not None else "not timed"
        sections.append(f"| {run.name} | {deck} | {seconds} |")
    write_figures(PLOTS / "figures.md", sections)

    if problems:
        sys.exit("datasheet_plots: " + "\n".join(problems))


if __name__ == "__main__":
    main()
