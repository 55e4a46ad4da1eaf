#!/usr/bin/env python3
"""Wiring capacitance of an extracted cell: chosen nets, and how far each P net is from its N twin."""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "": 1.0}


class WiringError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fapn]?)F?", text)
    if not match:
        raise WiringError(f"unreadable capacitance '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def read(path):
    """Wiring capacitors (Cw lines) of the first subcircuit: {net: total F}, {(a, b): F}."""
    lines = Path(path).read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise WiringError(f"{path}: no subcircuit")
    total, pair = defaultdict(float), defaultdict(float)
    count = 0
    for line in lines:
        if not line.startswith("Cw"):
            continue
        words = line.split()
        if len(words) != 4:
            raise WiringError(f"{path}: unreadable line '{line}'")
        a, b, farad = words[1], words[2], value(words[3])
        total[a] += farad
        total[b] += farad
        pair[tuple(sorted((a, b)))] += farad
        count += 1
    if not count:
        raise WiringError(f"{path}: no wiring capacitors")
    return total, pair


def twin(net):
    """The N twin of a P net by the project's names, or None."""
    rules = [(r"^(.*)xsp_(.*)$", r"\1xsn_\2"), (r"^(.*)xbp_(.*)$", r"\1xbn_\2"), (r"^((?:.*_)?)hp$", r"\1hn"),
             (r"^((?:.*_)?)op$", r"\1on"), (r"^((?:.*_)?)ap$", r"\1an"), (r"^((?:.*_)?)inp$", r"\1inn"),
             (r"^(.*)xin_cp$", r"\1xin_cn"), (r"^net_n([0-9_]+)$", r"net_\1")]
    lower = net.lower()
    for pattern, replacement in rules:
        if re.match(pattern, lower):
            return re.sub(pattern, replacement, lower)
    return None


def swap(net):
    return twin(net) or net


def pairs(total, pair):
    """Rows (P net, N net, C of P, C of N, relative difference) and the worst coupling mismatch
    (P net, other, coupling of P, coupling of the N twin to the other's twin)."""
    names = {net.lower(): net for net in total}
    rows = []
    for low, net in sorted(names.items()):
        other = twin(low)
        if other and other in names:
            p, n = total[net], total[names[other]]
            rows.append((net, names[other], p, n, (p - n) / max(p, n)))
    couplings = []
    lowered = {tuple(sorted((a.lower(), b.lower()))): c for (a, b), c in pair.items()}
    for (a, b), c in lowered.items():
        if twin(a) is None and twin(b) is None:
            continue
        mirror = tuple(sorted((swap(a), swap(b))))
        if mirror == (a, b) or not all(net in names for net in mirror):
            continue
        couplings.append((a, b, c, lowered.get(mirror, 0.0)))
    return rows, couplings


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--nets", nargs="*", default=[], help="nets whose wiring capacitance is printed")
    args = parser.parse_args()
    try:
        total, pair = read(args.netlist)
    except (OSError, WiringError) as error:
        sys.exit(f"wiring: {error}")
    names = {net.lower(): net for net in total}
    for net in args.nets:
        if net.lower() not in names:
            sys.exit(f"wiring: no net {net} in {args.netlist}")
        print(f"wiring_{net.lower()}_ff = {total[names[net.lower()]] * 1e15:.2f}")
    rows, couplings = pairs(total, pair)
    if not rows:
        sys.exit(f"wiring: no P/N pairs in {args.netlist}")
    worst = max(rows, key=lambda row: abs(row[4]))
    for p, n, cp, cn, rel in sorted(rows, key=lambda row: -abs(row[4]))[:8]:
        print(f"  {p:>16} {cp * 1e15:8.3f} fF  {n:>16} {cn * 1e15:8.3f} fF  {rel * 100:+7.3f} %")
    print(f"pair_mismatch_pct = {abs(worst[4]) * 100:.3f}  ({worst[0]} against {worst[1]})")
    worst_coupling = max(couplings, key=lambda row: abs(row[2] - row[3]))
    for a, b, c, m in sorted(couplings, key=lambda row: -abs(row[2] - row[3]))[:8]:
        print(f"  {a:>16} to {b:<16} {c * 1e15:7.4f} fF, twin {m * 1e15:7.4f} fF")
    a, b, c, m = worst_coupling
    print(f"coupling_mismatch_ff = {abs(c - m) * 1e15:.4f}  ({a} to {b})")


if __name__ == "__main__":
    main()
