#!/usr/bin/env python3
"""Spurious-free dynamic range of coherent held samples, by an unwindowed FFT."""
import argparse
import sys

import numpy as np

import held


def folded(harmonic_bin, count):
    """A bin folded into the first Nyquist zone of a `count`-point record."""
    value = harmonic_bin % count
    return count - value if value > count // 2 else value


def measure(args):
    columns = held.read_columns(held.data_path(args.file))
    _, values = held.held_values(columns, args.read_ps * 1e-12, args.skip, args.count)
    spectrum = np.abs(np.fft.rfft(values))
    fundamental = 1 + int(np.argmax(spectrum[1:]))
    if args.bin is not None and fundamental != folded(args.bin, args.count):
        raise held.MeasureError(f"largest bin is {fundamental}, expected {args.bin}, "
                                f"which folds to bin {folded(args.bin, args.count)}")

    others = spectrum.copy()
    others[0] = 0
    others[fundamental] = 0
    spur = int(np.argmax(others))
    if others[spur] == 0:
        raise held.MeasureError("no spur bin above zero: the samples are not a real record")

    figures = [("sfdr_db", 20 * np.log10(spectrum[fundamental] / others[spur]))]
    for order in (2, 3):
        harmonic = folded(order * fundamental, args.count)
        if harmonic in (0, fundamental):
            raise held.MeasureError(f"harmonic {order} folds onto bin {harmonic}")
        figures.append((f"hd{order}_db", 20 * np.log10(spectrum[harmonic] / spectrum[fundamental])))
    figures += [("spur_bin", spur), ("fundamental_bin", fundamental)]
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", help="waveform file (default $SIGNOFF_DIR/held.txt)")
    parser.add_argument("--read-ps", type=float, default=300.0,
                        help="read the held value this long after each hold edge")
    parser.add_argument("--skip", type=int, default=2, help="hold edges to skip at the start")
    parser.add_argument("--count", type=int, default=128, help="held samples in the FFT")
    parser.add_argument("--bin", type=int, help="expected input bin, e.g. 29; above Nyquist it is folded, so 45 of 32 is 13")
    args = parser.parse_args()
    try:
        held.report(measure(args))
    except held.MeasureError as error:
        sys.exit(f"sfdr: {error}")


if __name__ == "__main__":
    main()
