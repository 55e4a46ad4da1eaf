#!/usr/bin/env python3
"""Supply rejection from the psrr bench: held output at the ripple frequency, referred to the input."""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

import held

ENDS = ("low", "high")


def read_gains(path):
    if not path.is_file():
        raise held.MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != ["end", "gain"]:
        raise held.MeasureError(f"{path}: first line must be 'end gain'")
    gains = {}
    for line in lines[1:]:
        words = line.split()
        if len(words) != 2 or words[0] not in ENDS:
            raise held.MeasureError(f"{path}: unreadable line '{line}'")
        try:
            gain = float(words[1])
        except ValueError:
            raise held.MeasureError(f"{path}: not a number in '{line}'") from None
        if not math.isfinite(gain) or abs(gain) < 1e-3:
            raise held.MeasureError(f"{path}: gain {words[1]} can't refer the output to the input")
        gains[words[0]] = abs(gain)
    if sorted(gains) != sorted(ENDS):
        raise held.MeasureError(f"{path}: gains needed at {ENDS}, found {sorted(gains)}")
    return gains


def tone(values, cycles):
    """Amplitude of the component with `cycles` periods over the record."""
    spectrum = np.fft.rfft(values - np.mean(values))
    return 2 * abs(spectrum[cycles]) / len(values)


def rejection(path, gain, args):
    columns = held.read_columns(path, ("time", "supply", "clk", "vout"))
    read = args.read_ps * 1e-12
    edges, values = held.held_values(columns, read, args.skip, args.count)
    ripple = tone(held.sample(columns["time"], columns["supply"], edges + read), args.cycles)
    if ripple < 1e-4:
        raise held.MeasureError(f"{path}: no ripple on the supply column")
    output = tone(values, args.cycles)
    if output <= 0:
        raise held.MeasureError(f"{path}: no output at the ripple frequency")
    return 20 * math.log10(ripple * gain / output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--read-ps", type=float, default=300.0)
    parser.add_argument("--skip", type=int, default=2)
    parser.add_argument("--count", type=int, default=25, help="held samples, coherent with the ripple")
    parser.add_argument("--cycles", type=int, default=2, help="ripple periods in the held record")
    args = parser.parse_args()
    try:
        folder = args.dir or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
        if folder is None:
            raise held.MeasureError("no --dir given and SIGNOFF_DIR is not set")
        gains = read_gains(folder / "psrr.txt")
        figures = [(f"psrr_{end}_db", rejection(folder / f"psrr_{end}.txt", gains[end], args))
                   for end in ENDS]
        worst = min(figures, key=lambda item: item[1])
        held.report([("psrr_db", worst[1])] + figures)
    except held.MeasureError as error:
        sys.exit(f"psrr: {error}")


if __name__ == "__main__":
    main()
