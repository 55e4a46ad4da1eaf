#!/usr/bin/env python3
"""Write the stress bench's per-HBT probes from the block netlists."""
import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HBT = "npn13g2"
GROUND = {"0", "gnd"}

# post-hold followers: (cell, leading letters of the instance name)
FOLLOWERS = (("hold_buffer", "xq3"), ("gain_cell", "xq7"))


def read_subcircuits(paths):
    """Map each subcircuit name to (ports, instances); instances are (name, nodes, model)."""
    subcircuits = {}
    for path in paths:
        logical = []
        for raw in path.read_text().splitlines():
            line = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not logical:
                    sys.exit(f"hbt_probes: {path}: continuation with nothing before it")
                logical[-1] += " " + line[1:]
            else:
                logical.append(line)
        current = None
        for line in logical:
            words = line.lower().split()
            if words[0] == ".subckt":
                ports = [w for w in words[2:] if "=" not in w]
                current = (words[1], ports, [])
            elif words[0] == ".ends":
                if current is None:
                    sys.exit(f"hbt_probes: {path}: .ends without .subckt")
                subcircuits[current[0]] = (current[1], current[2])
                current = None
            elif words[0].startswith("x") and current is not None:
                plain = [w for w in words[1:] if "=" not in w]
                if len(plain) < 2:
                    sys.exit(f"hbt_probes: {path}: unreadable instance '{line}'")
                current[2].append((words[0], plain[:-1], plain[-1]))
        if current is not None:
            sys.exit(f"hbt_probes: {path}: .subckt {current[0]} has no .ends")
    return subcircuits


def is_follower(cell, name):
    """Q3 in the hold buffer and Q7 in the gain cell; XQ70 would be another device."""
    for follower_cell, prefix in FOLLOWERS:
        rest = name[len(prefix):]
        if cell == follower_cell and name.startswith(prefix) and not rest[:1].isdigit():
            return True
    return False


def flatten(subcircuits, cell, path, nets, found, drawn, depth=None):
    """Walk the hierarchy. A drawn cell is extracted flat, so below it x1/n becomes x1_n;
    depth counts the levels below the drawn cell, None outside one."""
    ports, instances = subcircuits[cell]
    separator = "_" if depth else "."
    for name, nodes, model in instances:
        full = f"{path}{separator}{name}"

        def net(node):
            if node in GROUND:
                return "0"
            if node in nets:
                return nets[node]
            return f"{path}{separator}{node}"

        if model == HBT:
            if len(nodes) != 4:
                sys.exit(f"hbt_probes: {full}: npn13G2 needs 4 nodes")
            found.append((full, net(nodes[0]), net(nodes[1]), net(nodes[2]),
                          (cell, name) if is_follower(cell, name) else None))
        elif model in subcircuits:
            child_ports = subcircuits[model][0]
            if len(child_ports) != len(nodes):
                sys.exit(f"hbt_probes: {full}: {len(nodes)} nodes for {model}'s {len(child_ports)} ports")
            child_nets = {p: net(n) for p, n in zip(child_ports, nodes)}
            if depth is not None:
                child_depth = depth + 1
            else:
                child_depth = 0 if model in drawn else None
            flatten(subcircuits, model, full, child_nets, found, drawn, child_depth)
    return found


def drawn_cells(config):
    """Cells that the sign-off configuration simulates from their extracted layout."""
    if not config.is_file():
        sys.exit(f"hbt_probes: no configuration {config}")
    try:
        cells = tomllib.loads(config.read_text()).get("cell", [])
    except tomllib.TOMLDecodeError as error:
        sys.exit(f"hbt_probes: {config}: {error}")
    return {c["name"].lower() for c in cells if c.get("layout")}


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", default="cirtrak")
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--pins", default="inp inn clkp clkn outp outn gain7 gain6 gain5 gain4 gain3 "
                        "gain2 gain1 gain0 ofs9 ofs8 ofs7 ofs6 ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 ibias vcc vddd 0",
                        help="the bench's nets on the top cell's ports, in order")
    parser.add_argument("--probes", type=Path, default=ROOT / "benches" / "stress_probes.inc")
    parser.add_argument("--saves", type=Path, default=ROOT / "benches" / "stress_saves.inc")
    parser.add_argument("--blocks", type=Path, default=ROOT / "blocks", help="folder of block netlists")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "cirtrak.toml",
                        help="sign-off configuration whose cells with a layout are probed by extracted names")
    parser.add_argument("--drawn", help="drawn cells, with commas between them, in place of the configuration's")
    parser.add_argument("--check", action="store_true", help="fail if the files are out of date")
    args = parser.parse_args()

    subcircuits = read_subcircuits(sorted(args.blocks.glob("*.sp")))
    if args.top not in subcircuits:
        sys.exit(f"hbt_probes: no subcircuit {args.top} in blocks/")
    top_ports = subcircuits[args.top][0]
    pins = args.pins.lower().split()
    if len(pins) != len(top_ports):
        sys.exit(f"hbt_probes: {len(pins)} bench nets for {len(top_ports)} ports of {args.top}")
    nets = {p: ("0" if n in GROUND else n) for p, n in zip(top_ports, pins)}
    drawn = set(args.drawn.lower().split(",")) - {""} if args.drawn is not None else drawn_cells(args.config)
    hbts = flatten(subcircuits, args.top, args.instance, nets, [], drawn)
    if not hbts:
        sys.exit("hbt_probes: no npn13G2 found")

    banner = "* generated by scripts/hbt_probes.py from blocks/*.sp, do not edit\n"
    probes = [banner.rstrip()]
    nodes = set()
    for name, collector, base, emitter, _ in hbts:
        vc, vb, ve = voltage(collector), voltage(base), voltage(emitter)
        nodes.update(n for n in (collector, base, emitter) if n != "0")
        probes += [f"let probe = vecmax({vc} - {ve})",
                   "if probe > $vce_max",
                   '  set vce_max = "$&probe"',
                   f"  set vce_max_at = {name}",
                   "end",
                   f"let probe = vecmin({vc} - {ve})",
                   "if probe < $vce_min",
                   '  set vce_min = "$&probe"',
                   f"  set vce_min_at = {name}",
                   "end",
                   f"let probe = vecmax({vb} - {vc})",
                   "if probe > $vbc_max",
                   '  set vbc_max = "$&probe"',
                   f"  set vbc_max_at = {name}",
                   "end"]
    followers = [hbt for hbt in hbts if hbt[4]]
    missing = [f"{cell}.{prefix}*" for cell, prefix in FOLLOWERS
               if not any(hbt[4][0] == cell for hbt in followers)]
    if missing:
        sys.exit("hbt_probes: no follower HBT found for " + ", ".join(missing))
    for name, collector, base, _, _ in followers:
        probes += [f"let probe = vecmax({voltage(base)} - {voltage(collector)})",
                   "if probe > $follower_vbc",
                   '  set follower_vbc = "$&probe"',
                   f"  set follower_vbc_at = {name}",
                   "end"]
    saves = [banner.rstrip()] + [f".save v({n})" for n in sorted(nodes)]
    outputs = {args.probes: "\n".join(probes) + "\n", args.saves: "\n".join(saves) + "\n"}

    stale = [p for p, text in outputs.items() if not p.is_file() or p.read_text() != text]
    if args.check:
        if stale:
            sys.exit("hbt_probes: out of date, run 'make probes': " + ", ".join(map(str, stale)))
        print(f"hbt_probes: {len(hbts)} HBTs, {len(followers)} followers, files up to date")
        return
    for path, text in outputs.items():
        path.write_text(text)
    print(f"hbt_probes: {len(hbts)} HBTs, {len(followers)} followers")


if __name__ == "__main__":
    main()
