#!/usr/bin/env python3
"""Held-value error of the track-and-hold against a straight-line fit to its input."""
import argparse
import sys

import numpy as np

import held


def measure(args):
    columns = held.read_columns(held.data_path(args.file))
    edges, values = held.held_values(columns, args.read_ps * 1e-12, args.skip, args.count)
    gain, offset, tau, residual = held.fit_held(edges, values, columns["time"], columns["vin"],
                                                args.tau_min_ps * 1e-12, args.tau_max_ps * 1e-12)
    return [("held_error_pct", 100 * float(np.max(np.abs(residual))) / args.fullscale),
            ("gain", gain),
            ("gain_db", 20 * np.log10(abs(gain))),
            ("offset_mv", 1e3 * offset),
            ("aperture_ps", 1e12 * tau),
            ("samples", len(edges))]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", help="waveform file (default $SIGNOFF_DIR/held.txt)")
    parser.add_argument("--read-ps", type=float, default=300.0,
                        help="read the held value this long after each hold edge")
    parser.add_argument("--skip", type=int, default=2, help="hold edges to skip at the start")
    parser.add_argument("--count", type=int, default=32, help="held samples to fit")
    parser.add_argument("--fullscale", type=float, default=0.6,
                        help="full scale in volts peak-to-peak differential")
    parser.add_argument("--tau-min-ps", type=float, default=-150.0)
    parser.add_argument("--tau-max-ps", type=float, default=150.0)
    args = parser.parse_args()
    try:
        held.report(measure(args))
    except held.MeasureError as error:
        sys.exit(f"function_fit: {error}")


if __name__ == "__main__":
    main()
