# Drawn front end (th_front): the core's cell, both input buffers and the clock driver. Run under $PYTHON_EXE.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402
import th_core  # noqa: E402
from devices import Block, box, label, ly, pya  # noqa: E402

# The input buffers sit above the core, their A wires down its outer edges to the level of the
# input diodes; the clock driver sits below it on the axis, at the far end from the inputs, its
# four lines rising on the axis between grounded lines into the core's clock channel.
SUPPLY_X = {net: th_core.AXIS[net] for net in ("GND", "VCC", "NB")}
GAP = 6.0

BUFFER = {
    "RCP": ("rppd", 4, 5.15, {"1": "VCC", "2": "CP"}),
    "Q1P1": ("npn", {"C": "CP", "B": "INP", "E": "AP"}),
    "Q1P2": ("npn", {"C": "CP", "B": "INP", "E": "AP"}),
}
for k in range(1, 9):
    BUFFER[f"MSP{k}"] = ("nmos", 23, 0.5, 2, {"D": "AP", "G": "NB", "S": "GND"})
BUFFER_ROWS = [
    {"left": ["RCP", "Q1P1", "Q1P2"], "tap": True},
    {"left": [f"MSP{k}" for k in range(1, 9)]},
]
BUFFER_WIDTH = 48.0

DRIVER = {
    "Rtp": ("rppd", 5, 0.7, {"1": "CLKP", "2": "vt"}),
    "Rtn": ("rppd", 5, 0.7, {"1": "CLKN", "2": "vt"}),
    "Rvt": ("rppd", 1, 5.6, {"1": "VCC", "2": "vt"}),
    "Mvt": ("nmos", 40, 2, 4, {"D": "vt", "G": "NB", "S": "GND"}),
    "Cvt": ("cap", 25, {"PLUS": "vt", "MINUS": "VCC"}),
    "Rtp1": ("rppd", 1, 38.6, {"1": "CLKP", "2": "btp"}),
    "Rtn1": ("rppd", 1, 23.1, {"1": "CLKN", "2": "btn"}),
    "Rhp1": ("rppd", 1, 25, {"1": "CLKP", "2": "bhp"}),
    "Rhn1": ("rppd", 1, 36.7, {"1": "CLKN", "2": "bhn"}),
    "Ctp": ("cap", 16.3, {"PLUS": "CLKP", "MINUS": "btp"}),
    "Ctn": ("cap", 16.3, {"PLUS": "CLKN", "MINUS": "btn"}),
    "Chp": ("cap", 16.3, {"PLUS": "CLKP", "MINUS": "bhp"}),
    "Chn": ("cap", 16.3, {"PLUS": "CLKN", "MINUS": "bhn"}),
    "Rcf": ("rppd", 4, 2.65, {"1": "VCC", "2": "cf"}),
    "Ccf": ("cap", 20, {"PLUS": "cf", "MINUS": "VCC"}),
    "Ctnd": ("cap", 14.1, {"PLUS": "CLKTN", "MINUS": "VCC"}),
}
for line, base, emitter in (("tp", "btp", "CLKTP"), ("tn", "btn", "CLKTN"), ("hp", "bhp", "CLKHP"), ("hn", "bhn", "CLKHN")):
    DRIVER[f"Mb{line}"] = ("nmos", 20, 2, 2, {"D": base, "G": "NB", "S": "GND"})
    DRIVER[f"Q{line}"] = ("npn", {"C": "cf", "B": base, "E": emitter})
    DRIVER[f"Ri{line}"] = ("rppd", 1, 1.85, {"1": emitter, "2": f"s{line}"})
    DRIVER[f"M{line}"] = ("nmos", 160, 1, 16, {"D": f"s{line}", "G": "NB", "S": "GND"})
DRIVER_ROWS = [
    {"left": ["Mtp", "Mtn"], "right": ["Mhp", "Mhn"]},
    {"left": ["Mbtp", "Mbtn", "Mvt"], "right": ["Mbhp", "Mbhn"]},
    {"left": ["Ritp", "Qtp", "Ritn", "Qtn", "Rtp", "Rtn", "Rvt"], "right": ["Rihp", "Qhp", "Rihn", "Qhn", "Rcf"], "tap": True},
    {"left": ["Rtp1", "Rtn1"], "right": ["Rhp1", "Rhn1"]},
    {"left": ["Ctp", "Ctn", "Cvt"], "right": ["Chp", "Chn", "Ccf", "Ctnd"]},
]


def main(out):
    top = ly.create_cell("th_front")
    core_cell = ly.create_cell("th_core")
    ports, core_height = th_core.draw_core(core_cell)
    top.insert(pya.DCellInstArray(core_cell.cell_index(), pya.DTrans()))
    outer = ports["AP"][0]

    # input buffers above the core: the P half, mirrored for N
    buffer_cell = ly.create_cell("input_buffer_half")
    buffer = Block(buffer_cell, th_core.rows_of(BUFFER_ROWS, BUFFER), -outer - BUFFER_WIDTH, {net: [x] for net, x in SUPPLY_X.items()},
                   th_core.CORRIDOR, fixed={"AP": [outer]}, reach={"INP": outer - 3.0})
    buffer.place()
    buffer.route()
    buffer.draw()
    for net, x in SUPPLY_X.items():
        buffer.spine(net, x, buffer_cell, low=-GAP)
    buffer.spine("AP", outer, buffer_cell, low=-GAP)
    above = core_height + GAP
    top.insert(pya.DCellInstArray(buffer_cell.cell_index(), pya.DTrans(pya.DVector(0, above))))
    top.insert(pya.DCellInstArray(devices.mirrored(buffer_cell, "input_buffer_half_n").cell_index(), pya.DTrans(pya.DVector(0, above))))

    # clock driver below the core, on the axis
    driver_cell = ly.create_cell("clock_driver")
    clocks = th_core.CLOCKS
    spines = {net: [x, -x] for net, x in SUPPLY_X.items()}
    driver = Block(driver_cell, th_core.rows_of(DRIVER_ROWS, DRIVER), 22.0, spines, (10.0, 21.0), shielded=clocks, clocks=clocks,
                   fixed={net: [x] for net, x in th_core.CLOCK_X.items()}, reach={"CLKP": -60.0, "CLKN": 60.0}, half=False)
    driver.place()
    driver.route()
    driver.draw()
    rise = driver.height + GAP
    for net, xs in spines.items():
        for x in xs:
            driver.spine(net, x, driver_cell, high=rise)
    for net, x in th_core.CLOCK_X.items():
        driver.spine(net, x, driver_cell, high=rise)
    clock_low = min(driver.track(net)[0] for net in clocks) - 1.5
    for x in th_core.CLOCK_SHIELD_X:
        driver.spine("GND", x, driver_cell, low=clock_low, high=rise, width=0.4)
    below = -rise
    top.insert(pya.DCellInstArray(driver_cell.cell_index(), pya.DTrans(pya.DVector(0, below))))

    # pins
    y, lo, _, metal = buffer.track("INP")
    for net, x in (("INP", lo - 0.3), ("INN", -lo + 0.3)):
        inward = 0.6 if x < 0 else -0.6
        label(top, metal, net, x, y + above - 0.25, x + inward, y + above + 0.25)
    for net, side in (("CLKP", -1), ("CLKN", 1)):
        y, lo, hi, metal = driver.track(net)
        x = lo - 0.3 if side < 0 else hi + 0.3
        label(top, metal, net, x, y + below - 0.25, x - 0.6 * side, y + below + 0.25)
    for net in ("OP", "ON", "VCC", "GND", "NB"):
        x, y = ports[net]
        box("Metal4", x - 0.15, y, x + 0.15, y + 0.6, top)
        label(top, "Metal4", net, x - 0.15, y, x + 0.15, y + 0.6)

    os.makedirs(os.path.dirname(out), exist_ok=True)
    ly.write(out)
    print(f"th_front: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, written to {out}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/th_front.gds")
