#!/usr/bin/env python3
"""Gain trim figures from the trim bench: every code's gain, corrected to held gain."""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy

CODES = 256
COARSE = tuple(range(0, CODES, 16))
FINE = tuple(range(16))

# nibble fits: one code a bit, the full nibble, and one more for each curvature term
# The fine nibble needs its curvature because the fine section's 2:1 mirror ratio moves with its
# current. The four fine bits alone read the largest step 0.007 dB low.
COARSE_MEASURED = (16, 32, 64, 112, 128, 240)
COARSE_DEGREE = 3
FINE_MEASURED = (1, 2, 4, 7, 8, 15)
FINE_DEGREE = 3
MEASURED = tuple(sorted({0, 255} | set(COARSE_MEASURED) | set(FINE_MEASURED)))
HELD_CODES = (0, 255)


def fail(message):
    sys.exit(f"trim: {message}")


def read(path, track_codes=MEASURED):
    if not path.is_file():
        fail(f"no file {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["kind", "code", "gain"]:
        fail(f"{path}: first line must be 'kind code gain'")
    track, held = {}, {}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != 3 or words[0] not in ("track", "held"):
            fail(f"{path}:{number}: unreadable line '{line}'")
        try:
            code, gain = int(words[1]), float(words[2])
        except ValueError:
            fail(f"{path}:{number}: unreadable numbers in '{line}'")
        if not 0 <= code < CODES:
            fail(f"{path}:{number}: code {code} out of range")
        if not math.isfinite(gain) or gain <= 0:
            fail(f"{path}:{number}: gain {words[2]} is not a positive number")
        table = track if words[0] == "track" else held
        if code in table:
            fail(f"{path}:{number}: code {code} given twice")
        table[code] = gain
    if sorted(track) != list(track_codes):
        missing = sorted(set(track_codes) - set(track))
        fail(f"{path}: track gain needed at codes {track_codes}, missing {missing}, "
             f"unexpected {sorted(set(track) - set(track_codes))}")
    if sorted(held) != list(HELD_CODES):
        fail(f"{path}: held gain needed at codes {HELD_CODES}, found {sorted(held)}")
    return track, held


def nibble_model(measured, codes, shift, degree):
    """Gain of a code from one nibble: g0 + x + a2 x^2 + ..., x the sum of its bits' weights.

    A code's gain follows the DAC current, which is a sum of bit weights. The fit has as many
    unknowns as codes, so it must land on every code exactly.
    """
    gain0 = measured[0]
    bits = numpy.array([[code >> (shift + j) & 1 for j in range(4)] for code in codes], float)
    target = numpy.array([measured[code] - gain0 for code in codes])
    powers = numpy.arange(2, degree + 1)
    params = numpy.concatenate([target[[codes.index(1 << (shift + j)) for j in range(4)]],
                                numpy.zeros(len(powers))])

    def evaluate(params, bits):
        x = bits @ params[:4]
        curve = params[4:]
        value = x + (curve * x[:, None] ** powers).sum(axis=1)
        slope = 1 + (curve * powers * x[:, None] ** (powers - 1)).sum(axis=1)
        jacobian = numpy.hstack([bits * slope[:, None], x[:, None] ** powers])
        return value, jacobian

    for _ in range(50):
        value, jacobian = evaluate(params, bits)
        residual = value - target
        if numpy.max(numpy.abs(residual)) < 1e-12:
            break
        try:
            params = params - numpy.linalg.solve(jacobian, residual)
        except numpy.linalg.LinAlgError:
            fail(f"the bit-weight fit of codes {codes} has no unique answer")
    else:
        fail(f"the bit-weight fit of codes {codes} did not converge")
    if not numpy.all(numpy.isfinite(params)):
        fail(f"the bit-weight fit of codes {codes} did not converge")

    def gain(code):
        row = numpy.array([[code >> (shift + j) & 1 for j in range(4)]], float)
        return gain0 + float(evaluate(params, row)[0][0])
    return gain


def every_code(track):
    """Track gain at all 256 codes from the measured codes.

    The fine cells are cascoded current switches, so a fine code adds the same current at every
    coarse code. We add each fine code's gain change, scaled by the local slope of the coarse
    curve against its slope at coarse 0, to each coarse code.
    """
    coarse_model = nibble_model(track, COARSE_MEASURED, 4, COARSE_DEGREE)
    fine_model = nibble_model(track, FINE_MEASURED, 0, FINE_DEGREE)
    coarse = [track[0]] + [coarse_model(c) for c in COARSE[1:]]
    fine = [track[0]] + [fine_model(f) for f in FINE[1:]]
    # local slope from a quadratic through the coarse codes, so that a mismatched coarse
    # weight is not taken for a change of slope
    a, b, _ = numpy.polyfit(range(16), coarse, 2)
    slope = [2 * a * k + b for k in range(16)]
    if min(slope) <= 0:
        fail("the coarse codes do not raise the gain, so the fine steps can't be scaled")
    gains = []
    for k in range(16):
        for f in FINE:
            gains.append(coarse[k] + (fine[f] - fine[0]) * slope[k] / slope[0])
    return gains


def held_ratio(code, held, track):
    """Held-to-track ratio, linear between the held codes."""
    points = [(c, held[c] / track[c]) for c in HELD_CODES]
    for (c0, r0), (c1, r1) in zip(points, points[1:]):
        if c0 <= code <= c1:
            return r0 + (r1 - r0) * (code - c0) / (c1 - c0)
    fail(f"code {code} outside the held codes")


def held_gains(measured, held):
    """Held gain at every code: the track gain of every code times its held-to-track ratio."""
    return [g * held_ratio(c, held, measured) for c, g in enumerate(every_code(measured))]


def end_figures(measured, held):
    """The held and track gain at both ends of the range."""
    return {
        "gain_down_db": -20 * math.log10(held[0]),
        "gain_up_db": 20 * math.log10(held[255]),
        "track_down_db": -20 * math.log10(measured[0]),
        "track_up_db": 20 * math.log10(measured[255]),
        "held_track_0_db": 20 * math.log10(held[0] / measured[0]),
        "held_track_255_db": 20 * math.log10(held[255] / measured[255]),
    }


def figures(measured, held):
    gains = held_gains(measured, held)
    steps = [20 * math.log10(b / a) for a, b in zip(gains, gains[1:])]
    worst_up = max(range(len(steps)), key=lambda k: steps[k])
    worst_down = min(range(len(steps)), key=lambda k: steps[k])
    return {
        **end_figures(measured, held),
        "gain_step_max_db": steps[worst_up],
        "gain_step_max_code": worst_up,
        "gain_step_min_db": steps[worst_down],
        "gain_step_min_code": worst_down,
        # code 255 is measured too, as a check of the fit and the superposition
        "superposition_255_db": 20 * math.log10(every_code(measured)[255] / measured[255]),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", type=Path)
    parser.add_argument("--held-only", action="store_true",
                        help="the held runs alone (trim_held.sp): gain at both ends, no steps")
    args = parser.parse_args()
    path = args.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            fail("no --file and no SIGNOFF_DIR")
        path = Path(folder) / "trim.txt"
    if args.held_only:
        track, held = read(path, HELD_CODES)
        results = end_figures(track, held)
    else:
        track, held = read(path)
        results = figures(track, held)
    for name, value in results.items():
        print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    main()
