#!/usr/bin/env python3
"""Electrical settling of the held output after full-scale input steps, thermal tail apart."""
import argparse
import sys

import numpy as np

import held


def step_times(time, vin, min_step):
    """Times where the input crosses halfway between its two levels, with the step's sign."""
    low, high = float(np.min(vin)), float(np.max(vin))
    if high - low < min_step:
        raise held.MeasureError(f"the input moves by {high - low:.4g} V, no step of at least "
                                f"{min_step:.4g} V")
    middle = 0.5 * (low + high)
    above = vin > middle
    turns = np.nonzero(above[1:] != above[:-1])[0]
    steps = []
    for k in turns:
        when = time[k] + (middle - vin[k]) * (time[k + 1] - time[k]) / (vin[k + 1] - vin[k])
        steps.append((when, 1 if above[k + 1] else -1))
    return steps


def fit_tail(delay, values, tau_min, tau_max):
    """Least-squares values = final + amplitude * exp(-delay / tau) over a log scan of tau."""

    def solve(tau):
        design = np.column_stack([np.ones_like(delay), np.exp(-delay / tau)])
        coefficients, *_ = np.linalg.lstsq(design, values, rcond=None)
        residual = values - design @ coefficients
        return float(np.sum(residual ** 2)), coefficients

    grid = np.geomspace(tau_min, tau_max, 241)
    costs = [solve(tau)[0] for tau in grid]
    best = int(np.argmin(costs))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    fine = np.geomspace(low, high, 201)
    tau = float(fine[int(np.argmin([solve(value)[0] for value in fine]))])
    final, amplitude = solve(tau)[1]
    return float(final), float(amplitude), tau


def settle_one(when, sign, reads, values, args):
    """Figures of one step from the held values read after it."""
    before = reads < when
    if not before.any():
        raise held.MeasureError(f"no held sample before the step at {when * 1e9:.3f} ns")
    level_before = values[before][-1]

    delay = reads - when
    after = (delay > 0) & (delay <= args.fit_end_ns * 1e-9)
    window = after & (delay >= args.fit_start_ns * 1e-9)
    if window.sum() < args.min_samples:
        raise held.MeasureError(f"{int(window.sum())} held samples from {args.fit_start_ns} to "
                                f"{args.fit_end_ns} ns after the step at {when * 1e9:.3f} ns, "
                                f"{args.min_samples} needed")
    if delay[after].max() < args.fit_end_ns * 1e-9 - args.period:
        raise held.MeasureError(f"the record ends before {args.fit_end_ns} ns after the step at "
                                f"{when * 1e9:.3f} ns")

    final, amplitude, tau = fit_tail(delay[window], values[window],
                                     args.tau_min_ns * 1e-9, args.tau_max_ns * 1e-9)
    size = final - level_before
    if sign * size <= 0:
        raise held.MeasureError(f"the held output moves {size:+.4g} V against an input step of "
                                f"sign {sign:+d} at {when * 1e9:.3f} ns")
    reference = final + amplitude * np.exp(-delay[after] / tau)
    error = (values[after] - reference) / size
    return {"error_pct": 100 * float(np.max(np.abs(error))),
            "first_pct": 100 * float(error[0]),
            "thermal_pct": 100 * amplitude / size,
            "thermal_ns": tau * 1e9,
            "step_v": abs(size)}


def track_dip(time, columns, rising, steps, settle):
    """Worst fall of H below the level it settles to in track, and below its held level.

    Only track edges whose input did not change in the period before count, so that the
    figure shows what the switch does to H rather than a new input.
    """
    quiet = [edge for edge in rising
             if edge - 1e-9 > time[0] and edge + settle < time[-1]
             and not any(edge - 1e-9 < when < edge + settle for when, _ in steps)]
    if not quiet:
        raise held.MeasureError("no track edge with a steady input to read the dip of H")
    below_track, below_held = 0.0, 0.0
    for edge in quiet:
        inside = (time >= edge) & (time <= edge + settle)
        for side in ("hp", "hn"):
            lowest = float(np.min(columns[side][inside]))
            settled, before = held.sample(time, columns[side], [edge + settle, edge - 5e-12])
            below_track = max(below_track, settled - lowest)
            below_held = max(below_held, before - lowest)
    return below_track, below_held


def step_figures(time, output, reads, steps, args):
    """Worst error and larger thermal tail over the steps, read from one output column."""
    values = held.sample(time, output, reads)
    results = [settle_one(when, sign, reads, values, args) for when, sign in steps]
    worst = max(results, key=lambda result: result["error_pct"])
    hottest = max(results, key=lambda result: abs(result["thermal_pct"]))
    return worst, hottest, results


def measure(args):
    names = held.COLUMNS + (("hp", "hn") if args.dip else ()) + (("vo",) if args.core else ())
    columns = held.read_columns(held.data_path(args.file), names)
    time = columns["time"]
    falling, rising = held.clock_edges(time, columns["clk"])
    edges = held.hold_reads(falling, rising, time, [args.read_ps * 1e-12], 0)
    args.period = held.check_regular(edges)
    reads = edges + args.read_ps * 1e-12

    steps = step_times(time, columns["vin"], args.min_step)
    if len(steps) != args.steps:
        raise held.MeasureError(f"{len(steps)} input steps found, {args.steps} expected")
    # errors and tails are shares of each step, signed so that a negative one falls short of it
    worst, hottest, results = step_figures(time, columns["vout"], reads, steps, args)
    core = []
    if args.core:
        core_worst, core_hottest, _ = step_figures(time, columns["vo"], reads, steps, args)
        core = [("core_error_pct", core_worst["error_pct"]),
                ("core_thermal_pct", core_hottest["thermal_pct"])]
    dip = []
    if args.dip:
        below_track, below_held = track_dip(time, columns, rising, steps, 350e-12)
        dip = [("h_dip_mv", 1e3 * below_track), ("h_drop_mv", 1e3 * below_held)]
    return dip + [("error_pct", worst["error_pct"]),
            ("first_error_pct", worst["first_pct"]),
            ("thermal_pct", hottest["thermal_pct"]),
            ("thermal_ns", hottest["thermal_ns"]),
            ("step_v", min(result["step_v"] for result in results)),
            ("steps", len(results))] + core


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", help="waveform file (default $SIGNOFF_DIR/settle.txt)")
    parser.add_argument("--read-ps", type=float, default=300.0,
                        help="read the held value this long after each hold edge")
    parser.add_argument("--steps", type=int, default=2, help="input steps in the record")
    parser.add_argument("--min-step", type=float, default=0.1,
                        help="smallest input step in volts that counts")
    parser.add_argument("--fit-start-ns", type=float, default=1.0)
    parser.add_argument("--fit-end-ns", type=float, default=25.0)
    parser.add_argument("--tau-min-ns", type=float, default=0.2)
    parser.add_argument("--tau-max-ns", type=float, default=200.0)
    parser.add_argument("--min-samples", type=int, default=10)
    parser.add_argument("--core", action="store_true",
                        help="also read the core's output from column vo")
    parser.add_argument("--dip", action="store_true",
                        help="also read the dip of H at track edges from columns hp and hn")
    args = parser.parse_args()
    if args.file is None:
        try:
            args.file = str(held.data_path(None).with_name("settle.txt"))
        except held.MeasureError as error:
            sys.exit(f"settling: {error}")
    try:
        held.report(measure(args))
    except held.MeasureError as error:
        sys.exit(f"settling: {error}")


if __name__ == "__main__":
    main()
