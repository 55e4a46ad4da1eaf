#!/usr/bin/env python3
"""Hold-mode feedthrough from two clocked runs, one with the input frozen during each hold.

Both runs track the same sine and hold the same samples. In the frozen run a bench
sample-and-hold stops the input `freeze` after each hold edge until the next track edge,
so whatever the output does in hold that is not caused by the input (pedestal, settling,
droop) is the same in both runs. The difference of the outputs in hold is regressed on the
input's motion since the freeze, delayed by the path's own delay, and on the same motion of
the input's quadrature copy, with an intercept for every hold. The coupling ratio is the
length of the two input coefficients, referred to the held gain of the live run.
The method rests on equal held samples, so the held node of the two runs is compared at
the freeze first, and a difference above `match` of full scale fails the measurement.
The live run's output is also read twice late in each hold, and the largest change between
the two reads over all holds is printed as the hold motion.
"""
import argparse
import math
import sys

import numpy as np

import held

COLUMNS = ("time", "vin", "clk", "vout", "vh")


def fit_sine(time, vin, start, stop, frequency):
    """Sine of known frequency fitted to vin over [start, stop], on a 1 ps grid.

    Returns the quadrature copy as a function of time, and the amplitude.
    """
    grid = np.arange(start, stop, 1e-12)
    values = held.sample(time, vin, grid)
    omega = 2 * math.pi * frequency
    design = np.column_stack([np.sin(omega * grid), np.cos(omega * grid), np.ones_like(grid)])
    coefficients = np.linalg.lstsq(design, values, rcond=None)[0]
    a_sin, a_cos = coefficients[:2]
    amplitude = math.hypot(a_sin, a_cos)
    residual = values - design @ coefficients
    if not amplitude > 0 or np.sqrt(np.mean(residual ** 2)) > 0.05 * amplitude:
        raise held.MeasureError(f"the input is not a sine at {frequency / 1e6:g} MHz")

    def quadrature(t):
        return a_sin * np.cos(omega * t) - a_cos * np.sin(omega * t)

    return quadrature, amplitude


def measure(args):
    live = held.read_columns(args.live, COLUMNS)
    frozen = held.read_columns(args.frozen, COLUMNS)
    freeze, stop, delay = args.freeze_ps * 1e-12, args.t2_ps * 1e-12, args.delay_ps * 1e-12
    read = args.read_ps * 1e-12
    motion_start, motion_end = args.motion_from_ps * 1e-12, args.motion_to_ps * 1e-12
    if not 0 < freeze < stop or delay < 0:
        raise held.MeasureError("need 0 < freeze < t2 and a delay of at least 0")
    if not 0 <= motion_start < motion_end:
        raise held.MeasureError("need 0 <= motion-from < motion-to")

    falling, rising = held.clock_edges(live["time"], live["clk"])
    frozen_falling, _ = held.clock_edges(frozen["time"], frozen["clk"])
    count = min(len(falling), len(frozen_falling))
    if count == 0 or np.max(np.abs(falling[:count] - frozen_falling[:count])) > 1e-12:
        raise held.MeasureError("the two runs' clocks differ")
    end = min(live["time"][-1], frozen["time"][-1])
    edges = held.hold_reads(falling, rising, live["time"][live["time"] <= end],
                            [stop, read, motion_end], args.skip)
    edges = edges[edges + stop + delay <= end]
    if len(edges) < args.min_phases:
        raise held.MeasureError(f"{len(edges)} hold phases after skipping {args.skip} edges, "
                                f"{args.min_phases} needed")
    held.check_regular(edges)

    # equal held samples
    mismatch = np.abs(held.sample(live["time"], live["vh"], edges + freeze)
                      - held.sample(frozen["time"], frozen["vh"], edges + freeze))
    mismatch_pct = 100 * float(np.max(mismatch)) / args.fullscale
    print(f"held_mismatch_pct = {mismatch_pct:.6g}")
    if mismatch_pct > args.match_pct:
        raise held.MeasureError(f"the two runs hold different samples: {mismatch_pct:.4g} % of "
                                f"full scale at the freeze, {args.match_pct:g} % allowed, so "
                                f"their difference is not feedthrough")

    # motion of the live held output late in hold
    motion = (held.sample(live["time"], live["vout"], edges + motion_end)
              - held.sample(live["time"], live["vout"], edges + motion_start))
    hold_motion_mv = 1e3 * float(np.max(np.abs(motion)))

    # held gain of the live run
    values = held.sample(live["time"], live["vout"], edges + read)
    gain, _, _, _ = held.fit_held(edges, values, live["time"], live["vin"],
                                  args.tau_min_ps * 1e-12, args.tau_max_ps * 1e-12)
    quadrature, _ = fit_sine(live["time"], live["vin"], edges[0], edges[-1] + stop,
                             args.freq_mhz * 1e6)

    # difference in hold against the input's motion since the freeze
    rows, targets, holds = [], [], []
    for index, edge in enumerate(edges):
        grid = np.arange(edge + freeze + delay, edge + stop + delay, 1e-12)
        source = grid - delay
        motion = (held.sample(live["time"], live["vin"], source)
                  - held.sample(frozen["time"], frozen["vin"], source))
        turn = quadrature(source) - quadrature(edge + freeze)
        rows.append(np.column_stack([motion, turn]))
        targets.append(held.sample(live["time"], live["vout"], grid)
                       - held.sample(frozen["time"], frozen["vout"], grid))
        holds.append(np.full(grid.size, index))
    inputs = np.vstack(rows)
    holds = np.concatenate(holds)
    intercepts = (holds[:, None] == np.arange(len(edges))[None, :]).astype(float)
    design = np.hstack([inputs, intercepts])
    if np.linalg.cond(design) > 1e8:
        raise held.MeasureError("the input's motion does not separate from the intercepts")
    a, b = np.linalg.lstsq(design, np.concatenate(targets), rcond=None)[0][:2]
    ratio = math.hypot(a, b)
    if ratio == 0:
        raise held.MeasureError("the two runs' outputs in hold are exactly equal")

    return [("ft_db", 20 * math.log10(ratio / abs(gain))),
            ("held_gain_db", 20 * math.log10(abs(gain))),
            ("ft_phase_deg", math.degrees(math.atan2(b, a))),
            ("hold_phases", len(edges)),
            ("hold_motion_mv", hold_motion_mv)]


def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--live", help="live-input run (default $SIGNOFF_DIR/live.txt)")
    parser.add_argument("--frozen", help="frozen-input run (default $SIGNOFF_DIR/frozen.txt)")
    parser.add_argument("--freq-mhz", type=float, default=600.0, help="input frequency")
    parser.add_argument("--freeze-ps", type=float, default=100.0,
                        help="freeze of the input after the hold edge in the frozen run")
    parser.add_argument("--t2-ps", type=float, default=370.0,
                        help="end of the regression window after the hold edge, at the held node")
    parser.add_argument("--delay-ps", type=float, default=55.0,
                        help="delay from the held node to the output")
    parser.add_argument("--read-ps", type=float, default=300.0, help="held read for the gain")
    parser.add_argument("--motion-from-ps", type=float, default=300.0,
                        help="start of the held output's motion, after the hold edge")
    parser.add_argument("--motion-to-ps", type=float, default=390.0,
                        help="end of the held output's motion, after the hold edge")
    parser.add_argument("--fullscale", type=float, default=0.6, help="V peak-to-peak")
    parser.add_argument("--match-pct", type=float, default=0.01,
                        help="largest held-node difference at the freeze, % of full scale")
    parser.add_argument("--skip", type=int, default=2, help="hold edges to skip at the start")
    parser.add_argument("--min-phases", type=int, default=12, help="hold phases needed")
    parser.add_argument("--tau-min-ps", type=float, default=-150.0)
    parser.add_argument("--tau-max-ps", type=float, default=150.0)
    args = parser.parse_args()
    try:
        args.live = held.data_path(args.live, "live.txt")
        args.frozen = held.data_path(args.frozen, "frozen.txt")
        held.report(measure(args))
    except held.MeasureError as error:
        sys.exit(f"feedthrough: {error}")


if __name__ == "__main__":
    main()
