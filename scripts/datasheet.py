"""Measurements behind the datasheet curves: sweeps, noise, supply currents and trim tables."""
import math
import re
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class DatasheetError(Exception):
    """An input the datasheet can't use."""


def figures(text):
    """'name = number' lines of a run's output as a dict."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"unreadable figure '{line.strip()}'") from None
    return found


def read_sweep(path, names):
    """Columns of an ngspice wrdata file over a rising positive frequency."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: fewer than two rows of data")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise DatasheetError(f"{path}: missing column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields where the header has "
                                 f"{len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not a number in '{line.strip()[:80]}'") from None
        if not all(math.isfinite(value) for value in values):
            raise DatasheetError(f"{path}:{number}: NaN or infinite value")
        rows.append(values)
    data = np.array(rows)
    columns = {name: data[:, header.index(name)] for name in names}
    frequency = columns[names[0]]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise DatasheetError(f"{path}: {names[0]} must be positive and rising")
    return columns


def corner_frequency(frequency, gain_db, drop_db=3.0):
    """First frequency where the gain falls `drop_db` below its value at the first point.

    The crossing is interpolated linearly in dB against log frequency.
    """
    level = gain_db[0] - drop_db
    below = np.nonzero(gain_db < level)[0]
    if below.size == 0:
        raise DatasheetError(f"the gain never falls {drop_db:g} dB below its first point")
    k = int(below[0])
    x0, x1 = math.log(frequency[k - 1]), math.log(frequency[k])
    y0, y1 = gain_db[k - 1], gain_db[k]
    return math.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0))


def integrated_noise(frequency, density):
    """RMS noise from a density in V/sqrt(Hz), trapezoids in log frequency."""
    if np.any(density < 0):
        raise DatasheetError("negative noise density")
    power = density ** 2 * frequency
    steps = np.diff(np.log(frequency))
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * steps)))


def ktc_noise(capacitance, temp_c, differential=True):
    """RMS kT/C noise of one capacitor, or of a pair read differentially."""
    variance = BOLTZMANN * (temp_c + KELVIN) / capacitance
    return math.sqrt(2 * variance if differential else variance)


def thermal_density(resistance, temp_c):
    return math.sqrt(4 * BOLTZMANN * (temp_c + KELVIN) * resistance)


def resistor_check(found, names, temp_c=27.0):
    """Each resistor's noise density over 4kTR from the noise_resistor run's figures."""
    ratios = {}
    for name in names:
        try:
            resistance, density = found[f"r_{name}_ohm"], found[f"{name}_density"]
        except KeyError as missing:
            raise DatasheetError(f"no figure {missing} for resistor {name}") from None
        if not resistance > 0:
            raise DatasheetError(f"resistor {name} reads {resistance} ohm")
        ratios[name] = density / thermal_density(resistance, temp_c)
    return ratios


def split_supplies(netlist, cell, supplies):
    """The cell with each instance's supply pins on its own node, fed through an ammeter.

    Returns the new netlist and a list of (instance, supply, ammeter) for every pin split.
    """
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*$",
                         re.IGNORECASE | re.MULTILINE | re.DOTALL)
    found = pattern.findall(netlist)
    if len(found) != 1:
        raise DatasheetError(f"the netlist defines {cell} {len(found)} times, not once")

    # join continuation lines so that an instance is one line
    lines = []
    for line in found[0].splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    wanted = {supply.lower(): supply for supply in supplies}
    meters, body, sources = [], [], []
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            body.append(line)
            continue
        instance = words[0].lower()
        nodes = words[1:-1]
        for index, node in enumerate(nodes):
            if node.lower() in wanted:
                split = f"{node}_{instance}"
                ammeter = f"vmeas_{instance}_{node.lower()}"
                nodes[index] = split
                sources.append(f"{ammeter} {node} {split} dc 0")
                meters.append((instance, node.lower(), ammeter))
        body.append(" ".join([words[0]] + nodes + [words[-1]]))
    if not meters:
        raise DatasheetError(f"no instance of {cell} connects to {', '.join(supplies)}")
    ends = body.pop()
    text = "\n".join(body + ["* supply ammeters"] + sources + [ends])
    return pattern.sub(lambda _: text, netlist), meters


def block_power(found, meters, levels, pins=None):
    """Mean power of each instance from its mean supply currents, in W.

    `found` holds 'i_AMMETER' figures (A), `levels` the supply voltages by supply name, and
    `pins` any further power an instance takes in, e.g. through a bias-current pin.
    """
    power = {}
    for instance, supply, ammeter in meters:
        name = f"i_{ammeter}"
        if name not in found:
            raise DatasheetError(f"no figure {name}")
        if supply not in levels:
            raise DatasheetError(f"no voltage for supply {supply}")
        power[instance] = power.get(instance, 0.0) + levels[supply] * found[name]
    for instance, extra in (pins or {}).items():
        if instance not in power:
            raise DatasheetError(f"pin power given for {instance}, which has no supply pin")
        power[instance] += extra
    return power


def _column_key(name):
    return re.sub(r"[^a-z0-9]", "", name.lower())


def read_trim_table(path, quantity, codes):
    """Code and value columns of a trim table (CSV, optional '#' comment lines).

    `quantity` is 'gain' (a column named like 'gain dB') or 'offset' (like 'offset mV'). A held
    column is taken before a track one. Every code from 0 to codes - 1 must be there once.
    """
    unit = {"gain": "db", "offset": "mv"}[quantity]
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    rows = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
            if line.strip() and not line.lstrip().startswith("#")]
    if not rows:
        raise DatasheetError(f"{path}: no header line")

    def split(line):
        return [field.strip() for field in (line.split(",") if "," in line else line.split())]

    header = split(rows[0][1])
    keys = [_column_key(name) for name in header]
    if "code" not in keys:
        raise DatasheetError(f"{path}: no code column in '{rows[0][1].strip()}'")
    candidates = [k for k, key in enumerate(keys) if quantity in key and key.endswith(unit)]
    held = [k for k in candidates if "held" in keys[k]]
    choice = held or candidates
    if len(choice) != 1:
        raise DatasheetError(f"{path}: {len(choice)} columns of {quantity} in {unit}, "
                             f"one needed (header '{rows[0][1].strip()}')")
    code_column, value_column = keys.index("code"), choice[0]

    table = {}
    for number, line in rows[1:]:
        fields = split(line)
        if len(fields) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields where the header has "
                                 f"{len(header)}")
        try:
            code = int(fields[code_column])
            value = float(fields[value_column])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: unreadable line '{line.strip()[:80]}'") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: NaN or infinite value")
        if code in table:
            raise DatasheetError(f"{path}:{number}: code {code} given twice")
        table[code] = value
    missing = sorted(set(range(codes)) - set(table))
    extra = sorted(set(table) - set(range(codes)))
    if missing or extra:
        raise DatasheetError(f"{path}: codes 0 to {codes - 1} needed, missing {missing[:8]}, "
                             f"out of range {extra[:8]}")
    return np.arange(codes), np.array([table[code] for code in range(codes)]), header[value_column]
