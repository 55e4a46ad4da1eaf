#!/usr/bin/env python3
"""Hold-mode feedthrough of a clocked track-and-hold, referred to its held gain.

In each hold phase we read vout twice, at t1 and t2 after the hold edge, and regress the
change d = vout(t2) - vout(t1) on the input's change over the same interval and on the same
change of the input's quadrature copy, plus a constant. The feedthrough arrives through
junction and wiring capacitance with an unknown phase, and the two input terms span every
phase, so the coupling ratio is the length of their coefficient pair. A delay of the input
is a phase turn as well, so both input samples are taken at t1 and t2 themselves.
Anything in d that follows the held value (droop, unfinished settling) has the same form and
is counted as feedthrough.
"""
import argparse
import math
import sys

import numpy as np

import held


def fit_sine(time, vin, start, stop, frequency):
    """Sine of known frequency fitted to vin over [start, stop], on a 1 ps grid.

    Returns (in-phase, quadrature) functions of time and the amplitude.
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
    columns = held.read_columns(held.data_path(args.file))
    time, vin, vout = columns["time"], columns["vin"], columns["vout"]
    falling, rising = held.clock_edges(time, columns["clk"])
    t1, t2 = args.t1_ps * 1e-12, args.t2_ps * 1e-12
    if not 0 < t1 < t2:
        raise held.MeasureError("need 0 < t1 < t2")
    edges = held.hold_reads(falling, rising, time, [t1, t2], args.skip)
    if len(edges) < args.min_phases:
        raise held.MeasureError(f"{len(edges)} hold phases after skipping {args.skip} edges, "
                                f"{args.min_phases} needed")
    held.check_regular(edges)

    first = held.sample(time, vout, edges + t1)
    gain, _, _, _ = held.fit_held(edges, first, time, vin,
                                  args.tau_min_ps * 1e-12, args.tau_max_ps * 1e-12)
    change = held.sample(time, vout, edges + t2) - first

    quadrature, _ = fit_sine(time, vin, edges[0], edges[-1] + t2, args.freq_mhz * 1e6)
    in_phase = held.sample(time, vin, edges + t2) - held.sample(time, vin, edges + t1)
    shifted = quadrature(edges + t2) - quadrature(edges + t1)
    design = np.column_stack([in_phase, shifted, np.ones_like(in_phase)])
    if np.linalg.cond(design) > 1e6:
        raise held.MeasureError("input changes over the hold phases don't separate the two "
                                "phases of coupling (clock and input frequency nearly locked)")
    a, b = np.linalg.lstsq(design, change, rcond=None)[0][:2]
    ratio = math.hypot(a, b)
    if ratio == 0:
        raise held.MeasureError("hold-phase change is exactly zero")

    return [("ft_db", 20 * math.log10(ratio / abs(gain))),
            ("held_gain_db", 20 * math.log10(abs(gain))),
            ("ft_phase_deg", math.degrees(math.atan2(b, a))),
            ("hold_phases", len(edges))]


def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--file", help="waveform file (default $SIGNOFF_DIR/held.txt)")
    parser.add_argument("--freq-mhz", type=float, default=600.0, help="input frequency")
    parser.add_argument("--t1-ps", type=float, default=200.0,
                        help="first read after the hold edge, once the pedestal has settled")
    parser.add_argument("--t2-ps", type=float, default=390.0,
                        help="second read after the hold edge, just before the track edge")
    parser.add_argument("--skip", type=int, default=2, help="hold edges to skip at the start")
    parser.add_argument("--min-phases", type=int, default=12, help="hold phases needed")
    parser.add_argument("--tau-min-ps", type=float, default=-150.0)
    parser.add_argument("--tau-max-ps", type=float, default=150.0)
    args = parser.parse_args()
    try:
        held.report(measure(args))
    except held.MeasureError as error:
        sys.exit(f"feedthrough: {error}")


if __name__ == "__main__":
    main()
