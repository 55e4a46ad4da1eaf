"""Reading, clock edges and held-value fits shared by the track-and-hold measurement scripts."""
import math
import os
from pathlib import Path

import numpy as np

COLUMNS = ("time", "vin", "clk", "vout")


class MeasureError(Exception):
    """An input the measurement can't use."""


def data_path(given, name="held.txt"):
    """The waveform file: the path given, else `name` in the run folder."""
    if given:
        return Path(given)
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise MeasureError(f"no file given for {name} and SIGNOFF_DIR is not set")
    return Path(run_dir) / name


def read_columns(path, names=COLUMNS):
    """Read an ngspice wrdata file with a header line, every row complete and numeric."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
            if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")

    header = rows[0][1].split()
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column name in header '{rows[0][1].strip()}'")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)} "
                           f"(header '{rows[0][1].strip()}')")
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    data = np.empty((len(rows) - 1, len(header)))
    for i, (number, line) in enumerate(rows[1:]):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has "
                               f"{len(header)}")
        try:
            data[i] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()[:80]}'") from None
        if not all(math.isfinite(value) for value in data[i]):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")

    columns = {name: data[:, header.index(name)] for name in names}
    time = columns["time"]
    backwards = np.nonzero(np.diff(time) < 0)[0]
    if backwards.size:
        raise MeasureError(f"{path}:{rows[backwards[0] + 2][0]}: time runs backwards")
    if time[-1] <= time[0]:
        raise MeasureError(f"{path}: time does not advance")
    return columns


def clock_edges(time, clk, hysteresis=None):
    """Zero crossings of clk as (falling, rising) times.

    A crossing counts once clk has passed from beyond +h to beyond -h or back, so ringing
    inside the band is ignored. Its time is the last zero crossing inside that passage,
    interpolated linearly. The band h defaults to a tenth of the largest |clk|.
    """
    amplitude = float(np.max(np.abs(clk)))
    if not amplitude > 0:
        raise MeasureError("the clock column is flat at zero")
    band = 0.1 * amplitude if hysteresis is None else hysteresis
    state = np.where(clk > band, 1, np.where(clk < -band, -1, 0))
    outside = np.nonzero(state)[0]
    turns = np.nonzero(np.diff(state[outside]))[0]

    falling, rising = [], []
    for turn in turns:
        first, last = outside[turn], outside[turn + 1]
        segment = clk[first:last + 1]
        if state[first] > 0:
            crossings = np.nonzero((segment[:-1] >= 0) & (segment[1:] < 0))[0]
        else:
            crossings = np.nonzero((segment[:-1] < 0) & (segment[1:] >= 0))[0]
        k = first + crossings[-1]
        when = time[k] - clk[k] * (time[k + 1] - time[k]) / (clk[k + 1] - clk[k])
        (falling if state[first] > 0 else rising).append(when)
    return np.array(falling), np.array(rising)


def check_regular(edges, tolerance=0.05):
    """Fail unless the edges are evenly spaced (a lost or extra edge breaks every figure)."""
    if len(edges) < 2:
        raise MeasureError("fewer than two clock edges")
    spacing = np.diff(edges)
    period = float(np.median(spacing))
    worst = float(np.max(np.abs(spacing - period)))
    if worst > tolerance * period:
        raise MeasureError(f"clock edges are not evenly spaced: spacing {period * 1e12:.1f} ps "
                           f"varies by {worst * 1e12:.1f} ps")
    return period


def sample(time, values, when):
    """Linear interpolation of a column at the given times, all inside the record."""
    when = np.asarray(when, dtype=float)
    if when.size and (when.min() < time[0] or when.max() > time[-1]):
        raise MeasureError(f"sample time outside the record ({time[0] * 1e9:.3f} to "
                           f"{time[-1] * 1e9:.3f} ns)")
    return np.interp(when, time, values)


def hold_reads(falling, rising, time, offsets, skip, count=None):
    """Hold edges after the first `skip`, at most `count`, with every read inside the record.

    A read at or after the next track edge fails, since it would read a tracking output.
    """
    latest = max(offsets)
    edges = []
    for edge in falling[skip:]:
        if edge + latest > time[-1]:
            break
        later = rising[rising > edge]
        if later.size and edge + latest >= later[0]:
            raise MeasureError(f"read at {latest * 1e12:.0f} ps after the hold edge at "
                               f"{edge * 1e9:.4f} ns falls after the next track edge at "
                               f"{later[0] * 1e9:.4f} ns")
        edges.append(edge)
        if count is not None and len(edges) == count:
            break
    return np.array(edges)


def held_values(columns, read, skip, count):
    """Exactly `count` held outputs, `read` seconds after each hold edge past the first `skip`.

    Returns the hold edges and the values read there.
    """
    time = columns["time"]
    falling, rising = clock_edges(time, columns["clk"])
    edges = hold_reads(falling, rising, time, [read], skip, count)
    if len(edges) < count:
        raise MeasureError(f"{len(edges)} held samples after skipping {skip} edges, {count} needed")
    check_regular(edges)
    return edges, sample(time, columns["vout"], edges + read)


def line_fit(x, y):
    """Least-squares y = gain * x + offset; returns gain, offset, residuals."""
    if np.ptp(x) <= 1e-9 * max(1.0, float(np.max(np.abs(x)))):
        raise MeasureError("the input does not move across the held samples")
    design = np.column_stack([x, np.ones_like(x)])
    (gain, offset), *_ = np.linalg.lstsq(design, y, rcond=None)
    return gain, offset, y - (gain * x + offset)


def fit_held(edges, held, time, vin, tau_min=-150e-12, tau_max=150e-12, step=0.5e-12):
    """Fit held values to the input at (edge + tau): gain, offset, tau and residuals.

    Tau is scanned over the range in `step`, then refined around the best point to a
    hundredth of the step. A best tau at either end of the range fails the fit, since the
    minimum then lies outside it.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasureError("fewer than three held samples to fit")
    if edges[0] + tau_min < time[0] or edges[-1] + tau_max > time[-1]:
        raise MeasureError("the aperture scan runs outside the record")

    def rms(tau):
        _, _, residual = line_fit(np.interp(edges + tau, time, vin), held)
        return float(np.sqrt(np.mean(residual ** 2)))

    grid = np.arange(tau_min, tau_max + step / 2, step)
    coarse = np.array([rms(tau) for tau in grid])
    best = int(np.argmin(coarse))
    if best == 0 or best == len(grid) - 1:
        raise MeasureError(f"best aperture delay lies at the end of the scan "
                           f"({grid[best] * 1e12:.1f} ps): no minimum inside the range")
    fine = np.linspace(grid[best - 1], grid[best + 1], 201)
    tau = float(fine[int(np.argmin([rms(value) for value in fine]))])
    gain, offset, residual = line_fit(np.interp(edges + tau, time, vin), held)
    return gain, offset, tau, residual


def report(figures):
    """Print figures as 'name = number' lines."""
    for name, value in figures:
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {int(value)}")
        else:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not a finite number")
            print(f"{name} = {value:.6g}")
