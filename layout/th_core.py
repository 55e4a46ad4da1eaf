# Drawn track-and-hold core (th_core). Run under $PYTHON_EXE.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402
from devices import Block, box, label, ly, pya  # noqa: E402

# The P half is drawn once and mirrored about x = 0, so every N net is the mirror image of its P
# twin. Shared nets run on spines beside the axis, and the four clock lines drop on the axis
# to the bottom edge, where the clock driver meets them; a grounded line on the axis keeps the
# two complementary T lines apart, and the grounded spines beside them shield the group.
AXIS = {"GND": -4.6, "VCC": -5.8, "NB": -6.8, "vcl": -7.6, "vg": -8.4, "vk": -9.2}
CLOCK_X = {"CLKHP": -2.6, "CLKTP": -1.0, "CLKTN": 1.0, "CLKHN": 2.6}
CLOCK_SHIELD_X = (0.0,)
CLOCKS = ["CLKTP", "CLKTN", "CLKHP", "CLKHN"]
CORRIDOR = (10.0, 27.0)
GAP = 28.0
EDGE = 3.0

# devices of the P half
HALF = {
    # sampler
    "MNL": ("nmos", 40, 2, 4, {"D": "pl", "G": "NB", "S": "GND"}),
    "MPL": ("pmos", 5, 0.5, 1, {"D": "pl", "G": "pl", "S": "VCC"}),
    "Cpl": ("cap", 30, {"PLUS": "pl", "MINUS": "VCC"}),
    "MP1": ("pmos", 50, 0.5, 10, {"D": "b", "G": "pl", "S": "VCC"}),
    "D1": ("npn", {"C": "b", "B": "b", "E": "AP"}),
    "Q2a": ("npn", {"C": "c2", "B": "b", "E": "e2"}),
    "Q2b": ("npn", {"C": "c2", "B": "b", "E": "e2"}),
    "Rg": ("rsil", 2, 4.5, {"1": "e2", "2": "HP"}),
    "Rc": ("rppd", 2, 2, {"1": "VCC", "2": "c2"}),
    "Cc2": ("cap", 26, {"PLUS": "c2", "MINUS": "VCC"}),
    "Dda": ("npn", {"C": "c2", "B": "c2", "E": "x"}),
    "Ddb": ("npn", {"C": "c2", "B": "c2", "E": "x"}),
    "MKx": ("nmos", 20, 2, 2, {"D": "x", "G": "NB", "S": "GND"}),
    "QTa": ("npn", {"C": "e2", "B": "CLKTP", "E": "et"}),
    "QTb": ("npn", {"C": "e2", "B": "CLKTP", "E": "et"}),
    "QDa": ("npn", {"C": "x", "B": "CLKTN", "E": "et"}),
    "QDb": ("npn", {"C": "x", "B": "CLKTN", "E": "et"}),
    "MG": ("nmos", 30, 0.5, 6, {"D": "b", "G": "vg", "S": "y"}),
    "MKy": ("nmos", 20, 2, 2, {"D": "y", "G": "NB", "S": "GND"}),
    "QPa": ("npn", {"C": "y", "B": "CLKHN", "E": "eh"}),
    "QPb": ("npn", {"C": "y", "B": "CLKHN", "E": "eh"}),
    "QRa": ("npn", {"C": "z", "B": "CLKHP", "E": "eh"}),
    "QRb": ("npn", {"C": "z", "B": "CLKHP", "E": "eh"}),
    "MGR": ("nmos", 80, 0.5, 8, {"D": "vcl", "G": "vg", "S": "z"}),
    "MKz": ("nmos", 80, 2, 8, {"D": "z", "G": "NB", "S": "GND"}),
    "DC": ("npn", {"C": "vcl", "B": "vcl", "E": "b"}),
    "DK": ("npn", {"C": "vk", "B": "vk", "E": "e2"}),
    "ARRAY": ("array", ["DDDD", "DAAD", "DAAD", "DDDD"], {"A": "HP"}),
    # hold buffer
    "Q3a": ("npn", {"C": "c3", "B": "HP", "E": "o1"}),
    "Q3b": ("npn", {"C": "c3", "B": "HP", "E": "o1"}),
    "QCa": ("npn", {"C": "VCC", "B": "q", "E": "c3"}),
    "QCb": ("npn", {"C": "VCC", "B": "q", "E": "c3"}),
    "RQ": ("rppd", 1, 3.6, {"1": "VCC", "2": "q"}),
    "MNQ": ("nmos", 40, 2, 4, {"D": "q", "G": "NB", "S": "GND"}),
    "DB1": ("npn", {"C": "q", "B": "q", "E": "qd1"}),
    "DB2": ("npn", {"C": "qd1", "B": "qd1", "E": "qd2"}),
    "RB": ("rppd", 1, 6.3, {"1": "qd2", "2": "o1"}),
    "RU": ("rppd", 2, 2, {"1": "OP", "2": "ou"}),
    "DUa": ("npn", {"C": "ou", "B": "ou", "E": "o1"}),
    "DUb": ("npn", {"C": "ou", "B": "ou", "E": "o1"}),
    "MF": ("pmos", 66, 0.5, 6, {"D": "OP", "G": "pg", "S": "VCC"}),
    "MM": ("pmos", 8, 0.5, 1, {"D": "pm", "G": "pmg", "S": "VCC"}),
    "DX": ("npn", {"C": "pm", "B": "pm", "E": "pmg"}),
    "MNM": ("nmos", 40, 2, 4, {"D": "pmg", "G": "NB", "S": "GND"}),
    "QF": ("npn", {"C": "VCC", "B": "pm", "E": "pg"}),
    "MNF": ("nmos", 100, 2, 10, {"D": "pg", "G": "NB", "S": "GND"}),
}
# sinks as short instances, so that each one's gate RC stays a few ps
for base, count, drain, size in (("MT", 8, "et", (23, 0.5, 2)), ("MH", 9, "eh", (23, 0.5, 2)), ("MS", 8, "o1", (54, 1, 6))):
    for k in range(1, count + 1):
        HALF[f"{base}{k}"] = ("nmos", *size, {"D": drain, "G": "NB", "S": "GND"})
SHARED = {
    "Rcl": ("rppd", 3.5, 1.95, {"1": "VCC", "2": "vcl"}),
    "Rvg": ("rppd", 1, 5.6, {"1": "VCC", "2": "vg"}),
    "Rk": ("rppd", 1, 36.7, {"1": "vg", "2": "vk"}),
    "Mk": ("nmos", 40, 2, 4, {"D": "vk", "G": "NB", "S": "GND"}),
    "Cg": ("cap", 25, {"PLUS": "vg", "MINUS": "VCC"}),
    "Ck": ("cap", 10, {"PLUS": "vk", "MINUS": "VCC"}),
}

# Rows from the bottom, each from the axis outwards. The devices on B, e2 and H sit in rows 2 to
# 6 next to the axis, and the hold array drops its pins to the channel below it, where Rg and Q3
# meet them.
ROWS = [
    {"left": [f"MT{k}" for k in range(1, 9)] + ["MKx"]},
    {"left": [f"MH{k}" for k in range(1, 10)] + ["MNQ", "MNM"]},
    {"left": ["MG", "MKy", "MGR", "MKz"] + [f"MS{k}" for k in range(1, 9)] + ["MNL", "MNF"]},
    {"left": ["QPa", "QPb", "QRa", "QRb", "QTa", "QTb", "Q2a", "Q2b", "DK", "D1", "DC", "QDa", "QDb", "Dda", "Ddb"], "tap": True},
    {"left": ["MP1", "Rc", "MPL", "MF", "MM"]},
    {"left": ["Rg", "Q3a", "Q3b", "QCa", "QCb", "DUa", "DUb", "QF", "DX", "RQ", "RU", "DB1", "DB2", "RB"], "tap": True},
    {"left": ["ARRAY", "Cc2", "Cpl"], "down": True},
]
SHARED_ROW = [{"left": ["Rcl", "Rvg", "Cg"], "right": ["Rk", "Mk", "Ck"]}]


def rows_of(names_rows, specs):
    rows = []
    for row in names_rows:
        entry = {key: value for key, value in row.items() if key not in ("left", "right")}
        for side in ("left", "right"):
            entry[side] = [(name, specs[name], specs[name][-1]) for name in row.get(side, [])]
        rows.append(entry)
    return rows


def draw_core(top):
    """Draws the core into `top`; returns its ports as {net: (x, y)} on Metal4 at its edges."""
    half_cell = ly.create_cell("th_core_half")
    half = Block(half_cell, rows_of(ROWS, HALF), GAP, {net: [x] for net, x in AXIS.items()}, CORRIDOR,
                 shielded=CLOCKS, clocks=CLOCKS, first=["HP", "b", "e2", "c2"], half=True, shield_last=True,
                 order=["e2", "c2", "b", "vk", "HP", "AP", "x", "GND", "y", "pl", "VCC", "z", "q", "vcl", "et", "eh"])
    half.place()
    outer = min(row["left"] for row in half.placed) - EDGE
    half.reach = {"AP": outer}
    half.route()
    half.draw()

    shared_cell = ly.create_cell("th_core_shared")
    shared = Block(shared_cell, rows_of(SHARED_ROW, SHARED), 10.0,
                   {net: [x, -x] for net, x in AXIS.items()}, (10.0, 10.0), half=False)
    shared.place()
    shared.route()
    shared.draw()
    base = half.height
    height = base + shared.height

    # shared spines from the bottom edge to the top edge, each half its own
    for net, x in AXIS.items():
        half.spine(net, x, half_cell, low=0.0, high=height)
        for side in (x, -x):
            shared.spine(net, side, shared_cell)

    # inputs down the outer edge from the top
    a_y = half.track("AP")[0]
    box("Metal4", outer - 0.2, a_y - 0.3, outer + 0.2, height, half_cell)
    devices.stack(outer, a_y, "Metal3", half_cell)
    # The output leaves on its own spine beside the axis: an exit along the outer edge ran beside
    # A and coupled 2.65 fF from A to OP, which read -49 dB of hold feedthrough.
    o_x = half.own_spines["OP"][0]
    half.spine("OP", o_x, half_cell, low=0.0)

    top.insert(pya.DCellInstArray(half_cell.cell_index(), pya.DTrans()))
    top.insert(pya.DCellInstArray(devices.mirrored(half_cell, "th_core_half_n").cell_index(), pya.DTrans()))
    top.insert(pya.DCellInstArray(shared_cell.cell_index(), pya.DTrans(pya.DVector(0, base))))

    # clock lines down the axis between grounded lines
    for net, x in CLOCK_X.items():
        half.spine(net, x, top, low=0.0, width=0.4)
    clock_high = max(half.track(net)[0] for net in CLOCKS) + 1.5
    for x in CLOCK_SHIELD_X:
        half.spine("GND", x, top, low=0.0, high=clock_high, width=0.4)

    ports = {"AP": (outer, height), "AN": (-outer, height), "OP": (o_x, 0.0), "ON": (-o_x, 0.0)}
    ports.update({net: (x, 0.0) for net, x in CLOCK_X.items()})
    ports.update({net: (AXIS[net], 0.0) for net in ("VCC", "GND", "NB")})
    return ports, height


def label_ports(cell, ports, names):
    """Pins on the ends of the edge wires, inside the metal."""
    for net in names:
        x, y = ports[net]
        inward = 0.6 if y == 0.0 else -0.6
        label(cell, "Metal4", net, x - 0.15, y, x + 0.15, y + inward)


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/th_core.gds"
    top = ly.create_cell("th_core")
    ports, height = draw_core(top)
    label_ports(top, ports, ["AP", "AN", "CLKTP", "CLKTN", "CLKHP", "CLKHN", "OP", "ON", "VCC", "GND", "NB"])
    os.makedirs(os.path.dirname(out), exist_ok=True)
    ly.write(out)
    print(f"th_core: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, written to {out}")
