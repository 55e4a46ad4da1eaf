# Kit devices and the row placer shared by the drawn blocks. Run under $PYTHON_EXE.
import os
import sys

PDK = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
sys.path[:0] = [PDK + "/libs.tech/klayout/python", PDK + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Via1": (19, 0),
          "Metal3": (30, 0), "Via2": (29, 0), "Metal4": (50, 0), "Via3": (49, 0), "Metal5": (67, 0), "Via4": (66, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
          "Metal2.pin": (10, 2), "Metal2.label": (10, 25), "Metal3.pin": (30, 2), "Metal3.label": (30, 25),
          "Metal4.pin": (50, 2), "Metal4.label": (50, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

ly = pya.Layout()
ly.dbu = 0.001
layer = {name: ly.layer(*ln) for name, ln in LAYERS.items()}


def box(name, x1, y1, x2, y2, cell):
    cell.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def to_dbu(b):
    return pya.Box(*(round(v / ly.dbu) for v in (b.left, b.bottom, b.right, b.top)))


def square(name, x, y, half, cell):
    box(name, x - half, y - half, x + half, y + half, cell)


def stack(x, y, bottom, cell, top_metal="Metal4"):
    """Vias from one metal up to another at (x, y), with a minimum-area pad on every metal between."""
    first, last = METALS.index(bottom), METALS.index(top_metal)
    for level in range(first, last):
        square(CUTS[level], x, y, 0.095, cell)
        square(METALS[level], x, y, 0.195, cell)
        square(METALS[level + 1], x, y, 0.195, cell)


def label(cell, metal, net, x1, y1, x2, y2):
    box(metal + ".pin", x1, y1, x2, y2, cell)
    cell.shapes(layer[metal + ".label"]).insert(pya.DText(net, pya.DTrans(pya.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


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

def draw_mos(kind, w, l, ng, holder):
    finger = w / ng
    pitch = l + 0.38
    pcell = kit("pmosHV" if kind == "pmos" else "nmosHV", w=f"{w}u", l=f"{l}u", ng=ng)
    holder.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans()))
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
    edge = 0.62 if kind == "pmos" else 0.27
    box("ThickGateOx", min(left, -edge) - 0.3, -0.52 if kind == "nmos" else -0.62, max(right, strips[-1] + 0.15 + edge) + 0.3, finger + 1.3, holder)
    if kind == "pmos":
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


def top_via(x, y, holder, to_metal4=True):
    square("TopVia1", x, y, 0.21, holder)
    square("TopMetal1", x, y, 0.82, holder)
    square("Metal5", x, y, 0.31, holder)
    if to_metal4:
        square("Via4", x, y, 0.095, holder)
        square("Metal4", x, y, 0.195, holder)


def draw_cap(w, holder):
    cell = kit("cmim", w=f"{w}u", l=f"{w}u")
    holder.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans()))
    plate = bbox_of(cell, "TopMetal1")
    box("Metal5", 0.0, w, 1.0, w + 1.9, holder)
    via_y = w + 4.2
    box("TopMetal1", plate.right - 1.64, plate.top - 0.5, plate.right, via_y + 0.82, holder)
    top_via(plate.right - 0.82, via_y, holder)
    return [("MINUS", "Metal5", 0.5, w + 1.5), ("PLUS", "Metal4", plate.right - 0.82, via_y)]


# hold capacitors of one side: 50 fF units in a ring of dummies
UNIT = 5.72
COLUMN = UNIT + 2.5
ROW = UNIT + 4.5


def draw_hold_array(holder, pattern, net):
    """Units marked A join `net`, D are dummies. Every bottom plate sits on one grounded Metal5
    sheet, and each dummy's top plate drops to it. The active units' top plates are strapped on
    TopMetal1, above the sheet, and one via below the active block takes the net through a hole
    in the sheet to Metal4, which runs under the sheet to the array's bottom edge."""
    cell = kit("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    plate = bbox_of(cell, "TopMetal1")
    columns, rows = len(pattern[0]), len(pattern)
    width, height = columns * COLUMN - 2.5, rows * ROW - 4.5
    x0 = -width / 2
    sheet = pya.DBox(x0 - 0.6, -3.2, x0 + width + 0.6, height + 3.2)
    active = []
    for row, line in enumerate(pattern):
        for column, unit in enumerate(line):
            x, y = x0 + column * COLUMN, row * ROW
            holder.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
            if unit == "D":
                px = x + plate.left + 0.82
                py = y - 1.8
                box("TopMetal1", px - 0.82, py, px + 0.82, y + plate.bottom + 0.5, holder)
                top_via(px, py, holder, to_metal4=False)
            else:
                active.append((x + plate.left, y + plate.bottom, x + plate.right, y + plate.top))

    # bridges across the gaps of the active block, and its exit below it
    left = min(a[0] for a in active)
    right = max(a[2] for a in active)
    bottom = min(a[1] for a in active)
    for a in active:
        for b in active:
            if b[0] > a[2] and abs(b[1] - a[1]) < 0.01:
                middle = (a[1] + a[3]) / 2
                box("TopMetal1", a[2] - 0.5, middle - 0.82, b[0] + 0.5, middle + 0.82, holder)
            if b[1] > a[3] and abs(b[0] - a[0]) < 0.01 and a[0] == left:
                middle = (a[0] + a[2]) / 2
                box("TopMetal1", middle - 0.82, a[3] - 0.5, middle + 0.82, b[1] + 0.5, holder)
    px = left + 0.82
    py = bottom - 2.25
    box("TopMetal1", px - 0.82, py, px + 0.82, bottom + 0.5, holder)
    top_via(px, py, holder)
    hole = pya.DBox(px - 0.9, py - 0.9, px + 0.9, py + 0.9)
    box("Metal4", px - 0.15, -4.0, px + 0.15, py, holder)
    pins = [(net, "Metal4", px, -4.0)]
    region = pya.Region(to_dbu(sheet)) - pya.Region(to_dbu(hole))
    holder.shapes(layer["Metal5"]).insert(region)

    # the sheet's ground riser, clear of the exit
    ground_x = right - 0.82
    square("Via4", ground_x, -2.4, 0.095, holder)
    box("Metal4", ground_x - 0.195, -4.0, ground_x + 0.195, -2.2, holder)
    pins.append(("GND", "Metal4", ground_x, -4.0))
    return pins


def build(name, spec, nets):
    """One device in its own cell; returns the cell and its pins as (net, bottom metal, x, y).
    `nets` maps each terminal to its net."""
    holder = ly.create_cell(name)
    kind = spec[0]
    terms = dict(nets)
    if kind in ("nmos", "pmos"):
        pins = draw_mos(kind, spec[1], spec[2], spec[3], holder)
        outline = holder.dbbox()
        if kind == "nmos":
            # substrate ties along the device for LU.b
            length = round(outline.width() - 0.4, 1)
            tap = kit("ptap1", w=f"{length}u", l="1u")
            holder.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(outline.left + 0.2, outline.bottom - 2.0))))
            pins.append(("T", "Metal1", outline.left + 0.45, outline.bottom - 1.5))
            terms["T"] = "GND"
        else:
            tap = kit("ntap1", w="1u", l="1u")
            x = outline.left - 2.2
            holder.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(x, 0.5))))
            box("NWell", x - 0.4, -0.62, outline.left + 0.5, 1.9, holder)
            pins.append(("T", "Metal1", x + 0.5, 1.0))
            terms["T"] = "VCC"
    elif kind == "npn":
        pins = draw_npn(holder)
    elif kind in ("rppd", "rsil"):
        pins = draw_res(kind, spec[1], spec[2], holder)
    elif kind == "cap":
        pins = draw_cap(spec[1], holder)
    elif kind == "array":
        return holder, draw_hold_array(holder, spec[1], terms["A"])
    else:
        raise ValueError(f"{name}: unknown device kind {kind}")
    return holder, [(terms[t], metal, x, y) for t, metal, x, y in pins]


# ---------------------------------------------------------------------------------------------
# Row placer. A block is a stack of rows; each row holds devices placed outwards from a gap about
# x = 0, a left list and a right list. Every pin rises on Metal4 to its net's track in the channel
# above its row; a net in several channels gets a Metal4 spine, at a given place (shared nets) or
# in a corridor beside the gap. A half block draws the left side only, and the shared nets'
# tracks run to x = 0, so that its mirror image joins them.

SPACING = 2.0
SIGNAL_WIDTH, SUPPLY_WIDTH, TRACK_SPACE, SHIELD_SPACE = 0.5, 1.2, 0.6, 1.6
SPINE_PITCH = 0.8
SUPPLIES = ("GND", "VCC")


class Block:
    def __init__(self, cell, rows, gap, spines, corridor, shielded=(), clocks=(), reach=None, half=True, first=(), fixed=None, shield_last=False, order=()):
        """rows: dicts with "left" and "right" lists of (name, spec, nets) and "tap" (an HBT row
        gets a substrate strip). spines: fixed x places of shared nets, which the caller draws.
        corridor: (inner, outer) distance from x = 0 for own spines. shielded: nets between
        grounded tracks, clocks among them on Metal2. reach: net -> x to which its tracks run.
        In a half block the shared nets and the clocks run to x = 0. fixed: own nets with spines
        at given places, which the caller draws."""
        self.cell, self.rows, self.gap, self.half = cell, rows, gap, half
        self.spine_x = {net: list(xs) for net, xs in spines.items()}
        self.shared = set(spines) | set(clocks)
        self.fixed = dict(fixed or {})
        self.shield_last = shield_last
        self.order = list(order)
        self.corridor = corridor
        self.shielded, self.clocks = list(shielded), list(clocks)
        self.reach = reach or {}
        self.first = set(first)

    def place(self):
        self.placed = []
        for index, row in enumerate(self.rows):
            built = []  # (cell, pins, dx)
            edges = {"left": -self.gap, "right": self.gap}
            for side in ("left", "right"):
                for name, spec, nets in row.get(side, []):
                    holder, pins = build(name, spec, nets)
                    outline = holder.dbbox()
                    if side == "left":
                        dx = edges["left"] - outline.right
                        edges["left"] = dx + outline.left - SPACING
                    else:
                        dx = edges["right"] - outline.left
                        edges["right"] = dx + outline.right + SPACING
                    built.append((holder, pins, dx))
            low = min(cell.dbbox().bottom for cell, _, _ in built)
            high = max(cell.dbbox().top for cell, _, _ in built)
            if row.get("tap"):
                low -= 2.0
            left = edges["left"]
            right = 0.0 if self.half else edges["right"]
            if row.get("tap"):
                x1, x2 = left + 1.0, (right if self.half else right - 1.0)
                row["strip"] = (x1, x2)
                built.append((None, [("GND", "Metal1", x1 + 0.5, low + 0.5)], 0.0))
            self.placed.append({"built": built, "low": low, "high": high, "left": left, "right": right})

    def crossings(self):
        """Pairs of risers of different nets that would overlap: a row whose pins drop to the
        channel below against the row below it."""
        spans = []
        for channel, row, net, _, x, y in self.pins:
            track = self.placed[channel]["tracks"][net][0][0]
            y += self.placed[row]["y"]
            spans.append((net, x, min(y, track) - 0.4, max(y, track) + 0.4, row))
        return [(a, b) for a in spans for b in spans
                if a[4] != b[4] and (a[0] != b[0] or abs(a[1] - b[1]) > 0.01) and abs(a[1] - b[1]) < 0.75
                and a[2] < b[3] and b[2] < a[3]]

    def route(self):
        """Routes, sliding each row whose pins drop to the channel below outwards until its
        risers keep clear of those of the row below."""
        for step in range(80):
            self.route_once()
            if not self.crossings():
                return
            for index, row in enumerate(self.placed):
                if self.rows[index].get("down"):
                    row["built"] = [(cell, pins, dx - 0.25) for cell, pins, dx in row["built"]]
                    row["left"] -= 0.25
        raise RuntimeError(f"risers still cross: {self.crossings()[:3]}")

    def route_once(self):
        # every pin as (row, net, metal, x, y in its row)
        # every pin as (channel, row, net, metal, x, y in its row); a row marked "down" uses the
        # channel below it
        self.pins = []
        for index, row in enumerate(self.placed):
            channel = index - 1 if self.rows[index].get("down") else index
            for cell, cell_pins, dx in row["built"]:
                for net, metal, x, y in cell_pins:
                    self.pins.append((channel, index, net, metal, x + dx, y - row["low"]))
        channels_of = {}
        for channel, _, net, _, _, _ in self.pins:
            channels_of.setdefault(net, set()).add(channel)
        risers = [x for _, _, _, _, x, _ in self.pins]
        inner, outer = self.corridor
        free = {-1: [], 1: []}
        for side in free:
            x = inner
            while x < outer:
                if all(abs(side * x - r) > 0.75 for r in risers):
                    free[side].append(side * x)
                x += SPINE_PITCH
        self.own_spines = {}
        rank = {net: k for k, net in enumerate(self.order)}
        for net in sorted(channels_of, key=lambda n: (n not in self.first, rank.get(n, len(rank)), n)):
            if net in self.shared or net in self.fixed or len(channels_of[net]) < 2:
                continue
            xs = [x for _, _, n, _, x, _ in self.pins if n == net]
            side = -1 if self.half or sum(xs) < 0 else 1
            if not free[side]:
                raise RuntimeError(f"no corridor place left for the spine of {net}")
            # the nets named first take the places nearest the devices
            self.own_spines[net] = [free[side].pop(-1 if net in self.first else 0)]
        spine_x = dict(self.spine_x)
        spine_x.update(self.fixed)
        spine_x.update(self.own_spines)

        # tracks: each channel packs its nets' spans, the shielded ones first between grounded tracks
        self.channels = []
        for index, row in enumerate(self.placed):
            spans = {}
            for r, _, net, _, x, _ in self.pins:
                if r == index:
                    lo, hi = spans.get(net, (x, x))
                    spans[net] = (min(lo, x), max(hi, x))
            for net in spans:
                lo, hi = spans[net]
                if net in spine_x:
                    lo, hi = min([lo] + spine_x[net]), max([hi] + spine_x[net])
                if self.half and net in self.shared:
                    hi = 0.0
                if net in self.reach:
                    lo, hi = min(lo, self.reach[net]), max(hi, self.reach[net])
                spans[net] = (lo, hi)
            order, group = [], []
            guarded = [net for net in spans if net in self.shielded]
            if guarded:
                low = min(spans[net][0] for net in guarded) - 1.5
                high = max(spans[net][1] for net in guarded) + 1.5
                shield = (low, 0.0) if self.half else (low, high)
                metal = "Metal2" if any(net in self.clocks for net in guarded) else "Metal3"
                group.append(("GND", shield, False, metal))
                for net in sorted(guarded, key=self.shielded.index):
                    group.append((net, spans.pop(net), False, metal))
                    group.append(("GND", shield, False, metal))
            # nets named in `order` take their tracks in that sequence, so that quiet nets lie
            # between lines that jump at the clock edges; the rest follow by name
            rank = {net: k for k, net in enumerate(self.order)}
            order = [(net, spans[net], True, "Metal3") for net in sorted(spans, key=lambda n: (rank.get(n, len(rank)), n))]
            # the shielded group goes at the far side of the channel, so that other risers stay short
            order = order + group if self.shield_last else group + order
            tracks = []  # [width, [(net, lo, hi, metal)], shares]
            for net, (lo, hi), shares, metal in order:
                width = SUPPLY_WIDTH if net in SUPPLIES else SIGNAL_WIDTH
                for track in tracks:
                    if shares and track[2] and track[0] == width and all(hi + 1.5 < a or lo - 1.5 > b for _, a, b, _ in track[1]):
                        track[1].append((net, lo, hi, metal))
                        break
                else:
                    tracks.append([width, [(net, lo, hi, metal)], shares])
            self.channels.append(tracks)

        # vertical places: row, then its channel; the shielded group gets wider spaces to keep
        # its lines light
        y = 0.0
        for index, row in enumerate(self.placed):
            row["y"] = y
            y += row["high"] - row["low"] + 1.5
            track_y = {}
            for track in self.channels[index]:
                width = track[0]
                center = y + width / 2
                for net, lo, hi, metal in track[1]:
                    track_y.setdefault(net, []).append((center, lo, hi, metal))
                y += width + (SHIELD_SPACE if not track[2] else TRACK_SPACE)
            row["tracks"] = track_y
            y += 1.5
        self.height = y

    def draw(self):
        """Draws devices, risers, tracks and own spines into the block's cell."""
        cell = self.cell
        for index, row in enumerate(self.placed):
            for device, _, dx in row["built"]:
                if device is not None:
                    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DVector(dx, row["y"] - row["low"]))))
            if "strip" in self.rows[index]:
                x1, x2 = self.rows[index]["strip"]
                # A half's tap stops short of the axis, or it and its mirror image come closer
                # than the active and pSD spaces.
                length = round(x2 - x1 - (0.3 if self.half else 0.0), 1)
                tap = kit("ptap1", w=f"{length}u", l="1u")
                y0 = row["y"]
                cell.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(x1, y0))))
                box("Metal2", x1 + 0.2, y0 + 0.1, x2 if self.half else x1 + length - 0.2, y0 + 0.9, cell)
                for k in range(int((length - 1.0) / 2.0)):
                    square("Via1", x1 + 1.5 + 2.0 * k, y0 + 0.5, 0.095, cell)

            # pins rise to their tracks
            for channel, r, net, metal, x, y in self.pins:
                if r != index:
                    continue
                y += row["y"]
                tracks = self.placed[channel]["tracks"]
                if metal == "Metal5":
                    square("Via4", x, y, 0.095, cell)
                    square("Metal4", x, y, 0.195, cell)
                    square("Metal5", x, y, 0.195, cell)
                elif metal != "Metal4":
                    stack(x, y, metal, cell)
                choices = [t for t in tracks[net] if t[1] - 0.01 <= x <= t[2] + 0.01]
                track, metal = choices[0][0], choices[0][3]
                box("Metal4", x - 0.15, min(y, track) - 0.195, x + 0.15, max(y, track) + 0.195, cell)
                stack(x, track, metal, cell)

            for net, places in row["tracks"].items():
                for center, lo, hi, metal in places:
                    half = (SUPPLY_WIDTH if net in SUPPLIES else SIGNAL_WIDTH) / 2
                    box(metal, lo - 0.3, center - half, hi + (0.0 if self.half and hi == 0.0 else 0.3), center + half, cell)

        for net, xs in self.own_spines.items():
            for x in xs:
                self.spine(net, x, cell)

    def spine(self, net, x, target, low=None, high=None, dy=0.0, width=None):
        """A Metal4 spine at x through every track of the net that it crosses, drawn into target
        shifted up by dy; in a half block a spine right of the axis meets the mirrored tracks.
        low and high stretch it, in the block's frame."""
        seen = -abs(x) if self.half else x
        on = [(c, metal) for row in self.placed for c, lo, hi, metal in row["tracks"].get(net, []) if lo - 0.01 <= seen <= hi + 0.01]
        ys = [c for c, _ in on] + [v for v in (low, high) if v is not None]
        if not ys:
            raise RuntimeError(f"spine of {net} at {x} meets no track")
        if width is None:
            width = 0.8 if net in SUPPLIES else 0.4
        if len(ys) > 1:
            box("Metal4", x - width / 2, min(ys) - 0.3 + dy, x + width / 2, max(ys) + 0.3 + dy, target)
        for c, metal in on:
            stack(x, c + dy, metal, target)

    def track(self, net, row=None):
        """(y, lo, hi, metal) of the net's first track, in the lowest channel or in the given row's."""
        for index, placed in enumerate(self.placed):
            if (row is None or row == index) and net in placed["tracks"]:
                return placed["tracks"][net][0]
        raise KeyError(net)


def mirrored(cell, name):
    """The mirror image of a cell about x = 0, drawn with every kit HBT upright. Turned HBTs have
    been reported to extract with le and we exchanged, and the cell is symmetric, so only its place
    is mirrored."""
    image = ly.create_cell(name)
    flip = pya.DCplxTrans(pya.DTrans(pya.DTrans.M90))
    for index in ly.layer_indexes():
        for shape in cell.shapes(index).each():
            image.shapes(index).insert(shape.dpolygon.transformed(flip) if not shape.is_text() else shape.dtext.transformed(flip))
    for instance in cell.each_inst():
        child = instance.cell
        trans = instance.dcplx_trans
        if child.name == "npn13G2":
            place = flip * trans * flip
            image.insert(pya.DCellInstArray(child.cell_index(), place))
        elif any(ly.cell(i).name == "npn13G2" for i in child.each_child_cell()):
            twin = mirrored(child, child.name + "_m")
            image.insert(pya.DCellInstArray(twin.cell_index(), flip * trans * flip))
        else:
            image.insert(pya.DCellInstArray(child.cell_index(), flip * trans))
    return image
