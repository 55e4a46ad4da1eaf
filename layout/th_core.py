# Drawn track-and-hold core (th_core): places the kit's devices in rows, mirror-symmetric about x = 0
# (P half left, N half right), and joins them with straight wires. Every pin rises on Metal4 to its
# net's track in the channel above its row; a net in several channels gets a Metal4 spine in a
# corridor beside the axis (P nets left, N nets right, shared nets on the axis). Run under $PYTHON_EXE.
import os
import sys

PDK = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
sys.path[:0] = [PDK + "/libs.tech/klayout/python", PDK + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/th_core.gds"

# layers
L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Via1": (19, 0),
     "Metal3": (30, 0), "Via2": (29, 0), "Metal4": (50, 0), "Via3": (49, 0), "Metal5": (67, 0), "Via4": (66, 0),
     "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
     "Metal2.pin": (10, 2), "Metal2.label": (10, 25), "Metal3.pin": (30, 2), "Metal3.label": (30, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("th_core")
layer = {name: ly.layer(*ln) for name, ln in L.items()}


def box(name, x1, y1, x2, y2, cell=top):
    cell.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def to_dbu(b):
    return pya.Box(*(round(v / ly.dbu) for v in (b.left, b.bottom, b.right, b.top)))


def square(name, x, y, half, cell=top):
    box(name, x - half, y - half, x + half, y + half, cell)


def stack(x, y, bottom, top_metal="Metal4"):
    """Vias from one metal up to another at (x, y), with a minimum-area pad on every metal between."""
    first, last = METALS.index(bottom), METALS.index(top_metal)
    for level in range(first, last):
        square(CUTS[level], x, y, 0.095)
        square(METALS[level], x, y, 0.195)
        square(METALS[level + 1], x, y, 0.195)


# kit cells, one PCell variant at a time
cache = {}


def kit(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in cache:
        if kind == "npn13G2":
            fixed = pya.Layout()
            fixed.read(PDK + "/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
            cell = ly.create_cell("npn13G2")
            cell.copy_tree(fixed.cell("npn13G2"))
        else:
            cell = ly.create_cell(kind, "SG13_dev", params)
        cache[key] = cell
    return cache[key]


def bbox_of(cell, name):
    return cell.dbbox_per_layer(layer[name])


# device drawings: each returns its pins as (terminal, bottom metal, x, y) in its own frame

def draw_mos(cell_name, w, l, ng, holder):
    finger = w / ng
    pitch = l + 0.38
    kind = "pmosHV" if cell_name == "pmos" else "nmosHV"
    cell = kit(kind, w=f"{w}u", l=f"{l}u", ng=ng)
    holder.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans()))
    strips = [0.15 + k * pitch for k in range(ng + 1)]
    left, right = -0.8, strips[-1] + 0.8

    # source and drain bars on Metal2
    bars = {"S": 0.55, "D": finger - 0.55}
    for k, x in enumerate(strips):
        y = bars["S"] if k % 2 == 0 else bars["D"]
        box("Metal1", x - 0.145, y - 0.25, x + 0.145, y + 0.25, holder)
        square("Via1", x, y, 0.095, holder)
    for y in bars.values():
        box("Metal2", left, y - 0.25, right, y + 0.25, holder)

    # gate bar above the fingers
    for k in range(ng):
        box("GatPoly", 0.34 + k * pitch, finger, 0.34 + k * pitch + l, finger + 0.9, holder)
    gate_y = finger + 0.7
    box("GatPoly", left, finger + 0.5, right, finger + 0.9, holder)
    box("Metal1", left, finger + 0.5, right, finger + 0.9, holder)
    x = left + 0.2
    while x + 0.16 <= right - 0.12:
        box("Cont", x, gate_y - 0.08, x + 0.16, gate_y + 0.08, holder)
        x += 0.5
    edge = 0.62 if kind == "pmosHV" else 0.27
    box("ThickGateOx", min(left, -edge) - 0.3, -0.52 if kind == "nmosHV" else -0.62, max(right, strips[-1] + 0.15 + edge) + 0.3, finger + 1.3, holder)
    if kind == "pmosHV":
        box("NWell", min(left, -0.62) - 0.3, -0.62, max(right, strips[-1] + 0.15 + 0.62) + 0.3, finger + 1.3, holder)
    middle = (left + right) / 2
    return [("S", "Metal2", middle - 0.9, bars["S"]), ("G", "Metal1", middle, gate_y), ("D", "Metal2", middle + 0.9, bars["D"])]


def draw_npn(holder):
    cell = kit("npn13G2")
    holder.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans()))
    box("Metal1", -0.895, 1.01, -0.505, 1.75, holder)
    box("Metal1", 0.505, -1.75, 0.895, -1.02, holder)
    return [("C", "Metal1", -0.7, 1.55), ("E", "Metal2", 0.0, 0.0), ("B", "Metal1", 0.7, -1.55)]


def draw_res(kind, w, l, holder):
    # Turned a quarter so that both ends rise to the channel apart from each other.
    cell = kit(kind, w=f"{w}u", l=f"{l}u")
    holder.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(1, False, 0, 0)))
    ends = 0.28 if kind == "rppd" else 0.20
    return [("1", "Metal1", ends, w / 2), ("2", "Metal1", -l - ends, w / 2)]


def draw_cap(w, holder):
    cell = kit("cmim", w=f"{w}u", l=f"{w}u")
    holder.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans()))
    plate = bbox_of(cell, "TopMetal1")
    box("Metal5", 0.0, w, 1.0, w + 1.9, holder)
    via_y = w + 4.2
    box("TopMetal1", plate.right - 1.64, plate.top - 0.5, plate.right, via_y + 0.82, holder)
    top_via(plate.right - 0.82, via_y, holder)
    return [("MINUS", "Metal5", 0.5, w + 1.5), ("PLUS", "Metal4", plate.right - 0.82, via_y)]


def top_via(x, y, holder, to_metal4=True):
    square("TopVia1", x, y, 0.21, holder)
    square("TopMetal1", x, y, 0.82, holder)
    square("Metal5", x, y, 0.31, holder)
    if to_metal4:
        square("Via4", x, y, 0.095, holder)
        square("Metal4", x, y, 0.195, holder)


# the hold-capacitor array
UNIT = 5.72
COLUMN = UNIT + 2.5
ROW = UNIT + 4.5
PATTERN = ["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"]


def draw_hold_array(holder):
    """Both sides' hold capacitors, A = HP and B = HN, in one common-centroid array in a ring of
    dummies. Every bottom plate sits on one grounded Metal5 sheet; an active unit's top plate drops
    through a hole in the sheet to Metal4 in the gap between the two active rows."""
    cell = kit("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    plate = bbox_of(cell, "TopMetal1")
    width, height = 6 * COLUMN - 2.5, 4 * ROW - 4.5
    x0 = -width / 2
    sheet = pya.DBox(x0 - 0.6, -3.2, x0 + width + 0.6, height + 3.2)
    holes, pins = [], []
    for row, line in enumerate(PATTERN):
        for column, unit in enumerate(line):
            x, y = x0 + column * COLUMN, row * ROW
            holder.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
            if unit == "D":
                px = x + plate.left + 0.82
                py = y - 1.8
                box("TopMetal1", px - 0.82, py, px + 0.82, y + plate.bottom + 0.5, holder)
                top_via(px, py, holder, to_metal4=False)
            else:
                if row == 1:
                    px, py = x + plate.left + 0.82, y + UNIT + 1.8
                    box("TopMetal1", px - 0.82, y + plate.top - 0.5, px + 0.82, py, holder)
                else:
                    px, py = x + plate.right - 0.82, y - 1.8
                    box("TopMetal1", px - 0.82, py, px + 0.82, y + plate.bottom + 0.5, holder)
                top_via(px, py, holder)
                holes.append(pya.DBox(px - 0.9, py - 0.9, px + 0.9, py + 0.9))
                # rise on Metal4 under the sheet to the channel above
                box("Metal4", px - 0.15, py, px + 0.15, height + 4.0, holder)
                pins.append(("HP" if unit == "A" else "HN", px, height + 4.0))
    region = pya.Region(to_dbu(sheet)) - pya.Region([to_dbu(hole) for hole in holes])
    holder.shapes(layer["Metal5"]).insert(region)
    # the sheet's ground riser lands on the grounded spine beside the axis
    ground_x = x0 + 2 * COLUMN + UNIT / 2
    square("Via4", ground_x, height + 2.4, 0.095, holder)
    box("Metal4", ground_x - 0.195, height + 2.2, ground_x + 0.195, height + 4.0, holder)
    pins.append(("GND", ground_x, height + 4.0))
    return pins


# ---------------------------------------------------------------------------------------------
# Devices of one half. {A} {H} {O} name the half's ports, lower-case nets get the half's suffix.
HALF = {
    # sampler
    "MNL": ("nmos", 40, 2, 4, {"D": "pl", "G": "NB", "S": "GND"}),
    "MPL": ("pmos", 5, 0.5, 1, {"D": "pl", "G": "pl", "S": "VCC"}),
    "Cpl": ("cap", 30, {"PLUS": "pl", "MINUS": "VCC"}),
    "MP1": ("pmos", 50, 0.5, 10, {"D": "b", "G": "pl", "S": "VCC"}),
    "D1": ("npn", {"C": "b", "B": "b", "E": "{A}"}),
    "Q2a": ("npn", {"C": "c2", "B": "b", "E": "e2"}),
    "Q2b": ("npn", {"C": "c2", "B": "b", "E": "e2"}),
    "Rg": ("rsil", 2, 4.5, {"1": "e2", "2": "{H}"}),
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
    "QP": ("npn", {"C": "y", "B": "CLKHN", "E": "eh"}),
    "QR": ("npn", {"C": "z", "B": "CLKHP", "E": "eh"}),
    "MGR": ("nmos", 80, 0.5, 8, {"D": "vcl", "G": "vg", "S": "z"}),
    "MKz": ("nmos", 80, 2, 8, {"D": "z", "G": "NB", "S": "GND"}),
    "DC": ("npn", {"C": "vcl", "B": "vcl", "E": "b"}),
    "DK": ("npn", {"C": "vk", "B": "vk", "E": "e2"}),
    # hold buffer
    "Q3a": ("npn", {"C": "c3", "B": "{H}", "E": "o1"}),
    "Q3b": ("npn", {"C": "c3", "B": "{H}", "E": "o1"}),
    "QCa": ("npn", {"C": "VCC", "B": "q", "E": "c3"}),
    "QCb": ("npn", {"C": "VCC", "B": "q", "E": "c3"}),
    "RQ": ("rppd", 1, 9.9, {"1": "VCC", "2": "q"}),
    "MNQ": ("nmos", 40, 2, 4, {"D": "q", "G": "NB", "S": "GND"}),
    "RU": ("rppd", 2, 2, {"1": "{O}", "2": "ou"}),
    "DUa": ("npn", {"C": "ou", "B": "ou", "E": "o1"}),
    "DUb": ("npn", {"C": "ou", "B": "ou", "E": "o1"}),
    "MF": ("pmos", 66, 0.5, 6, {"D": "{O}", "G": "pg", "S": "VCC"}),
    "MM": ("pmos", 8, 0.5, 1, {"D": "pm", "G": "pmg", "S": "VCC"}),
    "DX": ("npn", {"C": "pm", "B": "pm", "E": "pmg"}),
    "MNM": ("nmos", 40, 2, 4, {"D": "pmg", "G": "NB", "S": "GND"}),
    "QF": ("npn", {"C": "VCC", "B": "pm", "E": "pg"}),
    "MNF": ("nmos", 100, 2, 10, {"D": "pg", "G": "NB", "S": "GND"}),
}
# sinks built as short instances, so that each one's gate RC stays a few ps
SINKS = {"MT": (8, "et"), "MH": (6, "eh"), "MS": (8, "o1")}
for base, (count, drain) in SINKS.items():
    for k in range(1, count + 1):
        HALF[f"{base}{k}"] = ("nmos", 54, 1, 6, {"D": drain, "G": "NB", "S": "GND"})
SHARED = {
    "Rcl": ("rppd", 2, 1.95, {"1": "VCC", "2": "vcl"}),
    "Rvg": ("rppd", 1, 5.6, {"1": "VCC", "2": "vg"}),
    "Rk": ("rppd", 1, 36.7, {"1": "vg", "2": "vk"}),
    "Mk": ("nmos", 40, 2, 4, {"D": "vk", "G": "NB", "S": "GND"}),
    "Cg": ("cap", 25, {"PLUS": "vg", "MINUS": "VCC"}),
    "Ck": ("cap", 10, {"PLUS": "vk", "MINUS": "VCC"}),
}
PORTS = {"P": {"A": "AP", "H": "HP", "O": "OP"}, "N": {"A": "AN", "H": "HN", "O": "ON"}}
GLOBAL = {"VCC", "GND", "NB", "CLKTP", "CLKTN", "CLKHP", "CLKHN", "vcl", "vg", "vk"}

# Rows from the bottom, each listed from the axis outwards on the left. A name with a half
# (_P, _N) is mirrored to the other half; a matched unit a is mirrored to its unit b of the same
# half, so that both halves share one centroid on the axis. Shared devices go at the row's ends.
ROWS = [
    {"left": [f"MS{k}_P" for k in range(1, 9)] + [f"MH{k}_P" for k in range(1, 7)], "ends": ([], [])},
    {"left": ["MKz_P", "MGR_P", "MG_P", "MKy_P", "MKx_P", "MNL_P", "MNQ_P", "MNM_P", "MNF_P"] + [f"MT{k}_P" for k in range(1, 9)],
     "ends": ([], ["Mk"])},
    {"left": ["Q2a_N", "Q2a_P", "QDa_N", "QDa_P", "QTa_N", "QTa_P", "QR_P", "QP_P", "Dda_P", "Ddb_P", "DK_P", "DC_P", "D1_P"],
     "ends": ([], [])},
    {"left": ["Rc_P", "MP1_P", "MPL_P", "MF_P", "MM_P"], "ends": (["Rcl"], ["Rvg", "Rk"])},
    {"left": ["Q3a_N", "Q3a_P", "QCa_P", "QCb_P", "DUa_P", "DUb_P", "QF_P", "DX_P", "Rg_P", "RQ_P", "RU_P"], "ends": ([], [])},
    {"left": ["ARRAY", "Cc2_P", "Cpl_P"], "ends": (["Cg"], ["Ck"])},
]
# The axis gap leaves each spine corridor a spare place, because the core_layout fault adds a
# riser there and the build must still finish for LVS to catch it.
AXIS_GAP = 27.0
SPACING = 2.0


def mirror_name(name):
    if name == "ARRAY":
        return None
    base, half = name.rsplit("_", 1)
    if base[-1] == "a" and base[:-1] in ("Q2", "QD", "QT", "Q3"):
        return base[:-1] + "b_" + half
    return base + "_" + ("N" if half == "P" else "P")


def spec_of(name):
    if name in SHARED:
        return SHARED[name], None
    base, half = name.rsplit("_", 1)
    return HALF[base], half


def net_of(net, half):
    if net.startswith("{"):
        return PORTS[half][net[1:-1]]
    if net in GLOBAL or half is None:
        return net
    return f"{net}_{half}"


def build(name):
    """Draws one device in its own cell; returns the cell and its pins as (net, bottom metal, x, y)."""
    spec, half = spec_of(name)
    holder = ly.create_cell(name)
    kind = spec[0]
    if kind in ("nmos", "pmos"):
        pins = draw_mos(kind, spec[1], spec[2], spec[3], holder)
        if kind == "nmos":
            # substrate ties along the device for LU.b
            outline = holder.dbbox()
            length = round(outline.width() - 0.4, 1)
            tap = kit("ptap1", w=f"{length}u", l="1u")
            holder.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(outline.left + 0.2, outline.bottom - 2.0))))
            pins.append(("T", "Metal1", outline.left + 0.6, outline.bottom - 1.5))
        else:
            outline = holder.dbbox()
            tap = kit("ntap1", w="1u", l="1u")
            x = outline.left - 2.2
            holder.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(x, 0.5))))
            box("NWell", x - 0.4, -0.62, outline.left + 0.5, 1.9, holder)
            pins.append(("T", "Metal1", x + 0.5, 1.0))
        terms = dict(spec[-1])
        terms["T"] = "GND" if kind == "nmos" else "VCC"
    elif kind == "npn":
        pins = draw_npn(holder)
        terms = spec[1]
    elif kind in ("rppd", "rsil"):
        pins = draw_res(kind, spec[1], spec[2], holder)
        terms = spec[3]
    elif kind == "cap":
        pins = draw_cap(spec[1], holder)
        terms = spec[2]
    return holder, [(net_of(terms[t], half), metal, x, y) for t, metal, x, y in pins]


# ---------------------------------------------------------------------------------------------
# rows: devices side by side, each half outwards from the axis
rows = []
for index, row in enumerate(ROWS):
    built = []  # (cell, pins, dx)
    left_edge, right_edge = -AXIS_GAP, AXIS_GAP
    for name in row["left"]:
        if name == "ARRAY":
            holder = ly.create_cell("hold_array")
            pins = draw_hold_array(holder)
            built.append((holder, [(net, "Metal4", x, y) for net, x, y in pins], 0.0))
            left_edge, right_edge = holder.dbbox().left - SPACING, holder.dbbox().right + SPACING
            continue
        pair = []
        for device in (name, mirror_name(name)):
            holder, pins = build(device)
            pair.append((holder, pins))
        outline = pair[0][0].dbbox()
        dx_left = left_edge - outline.right
        # the right cell's outline is the left one's reflected about the axis
        dx_right = -(dx_left + outline.right) - pair[1][0].dbbox().left
        built.append((pair[0][0], pair[0][1], dx_left))
        built.append((pair[1][0], pair[1][1], dx_right))
        left_edge = dx_left + outline.left - SPACING
        right_edge = dx_right + pair[1][0].dbbox().right + SPACING
    for side, names in zip("LR", row["ends"]):
        for device in names:
            holder, pins = build(device)
            outline = holder.dbbox()
            if side == "L":
                dx = left_edge - outline.right
                left_edge = dx + outline.left - SPACING
            else:
                dx = right_edge - outline.left
                right_edge = dx + outline.right + SPACING
            built.append((holder, pins, dx))
    low = min(cell.dbbox().bottom for cell, _, _ in built)
    high = max(cell.dbbox().top for cell, _, _ in built)
    if index in (2, 4):
        low -= 2.0
    rows.append({"built": built, "low": low, "high": high, "left": left_edge, "right": right_edge})

# HBT rows: a ptap strip across the row, with Metal2 over it, grounded; the one under the hold
# buffer's row also shields the sampler rows below from the H side above
for index in (2, 4):
    row = rows[index]
    x1, x2 = row["left"] + 1.0, row["right"] - 1.0
    row["taps"] = [(x1, x2)]
    row["built"].append((None, [("GND", "Metal1", x1 + 0.5, row["low"] + 0.5), ("GND", "Metal1", x2 - 0.5, row["low"] + 0.5)], 0.0))

# spines run in corridors beside the axis, clear of every pin's riser
CENTER = {"GND": [-4.11, 4.11], "NB": [-1.0], "VCC": [0.0], "vcl": [1.0]}
CORRIDOR = 7.0
SPINE_PITCH = 0.8


def side_of(net):
    if net.endswith("_P") or net in ("AP", "HP", "OP", "vg"):
        return -1
    if net.endswith("_N") or net in ("AN", "HN", "ON", "vk"):
        return 1
    return 0


# every pin as (row, net, metal, x, y in its row)
pins = []
for index, row in enumerate(rows):
    for cell, cell_pins, dx in row["built"]:
        for net, metal, x, y in cell_pins:
            pins.append((index, net, metal, x + dx, y - row["low"]))

channels_of = {}
for index, net, _, _, _ in pins:
    channels_of.setdefault(net, set()).add(index)
spine_x = {}
risers = [x for _, _, _, x, _ in pins]
free = {-1: [], 1: []}
for side in free:
    x = CORRIDOR
    while x < AXIS_GAP - 1.0:
        if all(abs(side * x - r) > 0.75 for r in risers):
            free[side].append(side * x)
        x += SPINE_PITCH
for net in sorted(channels_of):
    if net in CENTER:
        spine_x[net] = CENTER[net]
    elif len(channels_of[net]) > 1:
        spine_x[net] = [free[side_of(net)].pop(0)]

# tracks: each channel packs its nets' spans, clocks first between grounded shields
SIGNAL_WIDTH, SUPPLY_WIDTH, TRACK_SPACE = 0.5, 1.2, 0.6
# clock lines and the held nodes run between grounded shield tracks; the clock lines and their
# shields take Metal2, which no other track of their channel uses
CLOCKS = ["CLKTP", "CLKTN", "CLKHP", "CLKHN"]
SHIELDED = CLOCKS + ["HP", "HN"]
channels = []
for index, row in enumerate(rows):
    spans = {}
    for r, net, _, x, _ in pins:
        if r == index:
            lo, hi = spans.get(net, (x, x))
            spans[net] = (min(lo, x), max(hi, x))
    for net in spans:
        if net in spine_x:
            lo, hi = spans[net]
            near = min(spine_x[net], key=lambda s: min(abs(s - lo), abs(s - hi)))
            spans[net] = (min(lo, near), max(hi, near))
    order = []
    guarded = [net for net in spans if net in SHIELDED]
    if guarded:
        low = min(spans[net][0] for net in guarded) - 1.5
        high = max(spans[net][1] for net in guarded) + 1.5
        shield = (min(low, -4.11), max(high, 4.11))
        metal = "Metal2" if any(net in CLOCKS for net in guarded) else "Metal3"
        order.append(("GND", shield, False, metal))
        for net in sorted(guarded, key=SHIELDED.index):
            order.append((net, spans.pop(net), False, metal))
            order.append(("GND", shield, False, metal))
    order += [(net, spans[net], True, "Metal3") for net in sorted(spans, key=lambda n: (n.rstrip("_PN"), n))]
    tracks = []  # [width, [(net, lo, hi, metal)], shares]
    for net, (lo, hi), shares, metal in order:
        width = SUPPLY_WIDTH if net in ("GND", "VCC") else SIGNAL_WIDTH
        for track in tracks:
            if shares and track[2] and track[0] == width and all(hi + 1.5 < a or lo - 1.5 > b for _, a, b, _ in track[1]):
                track[1].append((net, lo, hi, metal))
                break
        else:
            tracks.append([width, [(net, lo, hi, metal)], shares])
    channels.append(tracks)

# vertical places: row, then its channel
y = 0.0
for index, row in enumerate(rows):
    row["y"] = y - 0.0
    y += row["high"] - row["low"] + 1.5
    track_y = {}
    for track in channels[index]:
        width = track[0]
        center = y + width / 2
        for net, lo, hi, metal in track[1]:
            track_y.setdefault(net, []).append((center, lo, hi, metal))
        y += width + TRACK_SPACE
    row["tracks"] = track_y
    y += 1.5
height = y

# ---------------------------------------------------------------------------------------------
# drawing
for index, row in enumerate(rows):
    for cell, _, dx in row["built"]:
        if cell is not None:
            top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(dx, row["y"] - row["low"]))))
    for x1, x2 in row.get("taps", []):
        length = round(x2 - x1, 1)
        tap = kit("ptap1", w=f"{length}u", l="1u")
        y0 = row["y"]
        top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(x1, y0))))
        box("Metal2", x1 + 0.2, y0 + 0.1, x1 + length - 0.2, y0 + 0.9)
        for k in range(int((length - 1.0) / 2.0)):
            square("Via1", x1 + 1.5 + 2.0 * k, y0 + 0.5, 0.095)

    # pins rise to their tracks
    for r, net, metal, x, y in pins:
        if r != index:
            continue
        y += row["y"]
        if metal != "Metal4":
            if metal == "Metal5":
                square("Via4", x, y, 0.095)
                square("Metal4", x, y, 0.195)
                square("Metal5", x, y, 0.195)
            else:
                stack(x, y, metal)
        choices = [t for t in row["tracks"][net] if t[1] - 0.01 <= x <= t[2] + 0.01]
        track, metal = choices[0][0], choices[0][3]
        box("Metal4", x - 0.15, min(y, track) - 0.195, x + 0.15, max(y, track) + 0.195)
        stack(x, track, metal)

    for net, places in row["tracks"].items():
        for center, lo, hi, metal in places:
            half = (SUPPLY_WIDTH if net in ("GND", "VCC") else SIGNAL_WIDTH) / 2
            box(metal, lo - 0.3, center - half, hi + 0.3, center + half)

# spines join a net's tracks across channels
for net, xs in spine_x.items():
    for x in xs:
        on = [(c, metal) for row in rows for c, lo, hi, metal in row["tracks"].get(net, []) if lo - 0.01 <= x <= hi + 0.01]
        if len(on) < 2:
            continue
        width = 0.8 if net in ("GND", "VCC") else 0.4
        box("Metal4", x - width / 2, min(on)[0] - 0.3, x + width / 2, max(on)[0] + 0.3)
        for c, metal in on:
            stack(x, c, metal)

# port labels on the tracks
PORT_NAMES = ["AP", "AN", "CLKTP", "CLKTN", "CLKHP", "CLKHN", "OP", "ON", "VCC", "GND", "NB"]
for net in PORT_NAMES:
    for row in rows:
        if net in row["tracks"]:
            center, lo, hi, metal = row["tracks"][net][0]
            box(metal + ".pin", lo - 0.3, center - 0.25, min(lo + 0.7, hi + 0.3), center + 0.25)
            top.shapes(layer[metal + ".label"]).insert(pya.DText(net, pya.DTrans(pya.DVector(lo + 0.2, center))))
            break

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print(f"th_core: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, {len(pins)} pins, written to {OUT}")
