# ============================================================================
# column_amp.py  Layout of the switched-capacitor column amplifier
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import Drawing  # noqa: E402

OUTPUT = "build/gds/column_amp.gds"

WIDTH = 60.0

# ----------------------------------------------------------------------------
# Floor plan, um
# ----------------------------------------------------------------------------
# Three bands from the bottom: switch logic and bias under the 1 pF hold
# capacitor, the core NMOS under the Cin and Cfb array with the gain switches
# beside it, and the PMOS load under the 5 pF load-gate hold capacitor.
VSS_RAIL      = (0.0, 0.8)
VDD_HV_RAIL   = (9.7, 10.5)
VDD_RAIL      = (11.1, 11.9)
CORE_VSS_RAIL = (28.0, 28.8)
CORE_TIE      = (56.6, 57.4)
TOP_VDD_RAIL  = (123.7, 124.5)
STRAP = 1.2
VSS_STRAP_TOP = 65.0
VDD_STRAP_BOTTOM = 66.0

N_Y = 1.4
P_Y = 7.4
LOCAL_VDD = (8.55, 9.15)

TRACK_WIDTH = 0.3
TRACK_Y = [3.25 + 0.6 * index for index in range(7)]
TRACK_OF = {
    "rst_a": 0, "rstb": 1, "rst": 2, "en": 3,
    "dl1": 4, "rstd": 4, "a1": 4, "a3": 4,
    "dl2": 5, "b1": 5, "g1": 5, "b3": 5,
    "enb": 6,
}

BUS_Y = {"vref": 12.6, "nbias": 13.2, "ncasc": 13.8, "pcasc": 14.4, "pbias": 15.0}
CROSS_Y = {"dl1": 15.6, "g1": 16.2, "g1n": 16.8, "g3": 16.8}
PMASTER_JOG = 17.45
ROW_Y = 18.0
FB_LANDING = 19.5

# Vertical Metal3 lanes
LANE = {
    "ncasc_h": 31.0, "pcasc": 38.5, "pmaster": 42.0, "nbias": 43.35, "fb": 48.0,
    "out": 49.3, "rst": 49.85, "pload": 54.25,
    "dl1": 10.0, "g1_xsres": 32.85, "g1n_xsresd": 32.25,
}
X_LANES = (3.5, 5.0)
OUT_LANES = (33.0, 35.5)
PMASTER_UP = 31.0
PMASTER_TOP_JOG = 66.0

# Stacks from a top plate down to Metal3 or Metal1
NCASC_H_STACK = (LANE["ncasc_h"], 24.0)
PLOAD_STACK = (LANE["pload"], 62.5)
DL1_STACK_Y = 17.3
VDD_STACK_X = 59.3

# Capacitor array: 5 x 5 units of 50 fF, Cfb in the centre, Cin around it and
# a ring of dummies outside.
UNIT   = 5.7
MARGIN = 0.6
PITCH  = 7.6
ARRAY_X = 0.6
ARRAY_Y = 28.3
HOLD_X, HOLD_Y = 0.6, 0.6
HOLD_SIZE  = 25.8
DELAY_X, DELAY_Y = 34.0, 19.0
LOAD_HOLD_X, LOAD_HOLD_Y = 1.2, 66.2
LOAD_HOLD_SIZE = 57.7
BRIDGE = 1.64

# Cin units in the ring around Cfb, by (column, row), and their top plates.
# Units 5 to 8 take the corners, 3 and 4 the lower and upper edges, 1 and 2
# the left and right ones, so every gain group is centred on Cfb.
PLATES = {
    (1, 2): "col", (3, 2): "p2",
    (2, 1): "p3",  (2, 3): "p4",
    (1, 1): "p5",  (3, 1): "p6",  (1, 3): "p7",  (3, 3): "p8",
    (2, 2): "fb",
}

# Each plate leaves on its own TopMetal2 lane, y from the centre row. A lane
# over a gap inside the in sheet couples its plate to in and so moves the
# gain ratios. Most plates run along their own column to a lane over the
# dummies and cross one edge of the sheet, as col does by way of the left
# dummy column. The two inner-gap lanes go to fb, whose coupling is common to
# every gain, and to unit 3, which starts from the middle column.
TM2_WIDTH = 2.0
PLATE_LANE = {
    "col": -17.0, "p5": -13.0, "p6": -8.0, "p3": -4.0, "p2": 0.0,
    "fb": 4.0, "p8": 8.0, "p4": 13.0, "p7": 17.0,
}

# Gain switches: one column of devices a unit, x of its Activ. The columns
# are spaced so that each plate's landing misses the Metal3 lanes.
SWITCH_X = {"p2": 38.15, "p3": 40.15, "p4": 42.15, "p5": 44.15, "p6": 46.15, "p7": 48.85, "p8": 50.85}
GROUP = {"p2": "2", "p3": "4", "p4": "4", "p5": "8", "p6": "8", "p7": "8", "p8": "8"}
GROUND_Y = 29.6
COLUMN_N_Y = 45.0
COLUMN_P_Y = 47.3
SPINE = (1.0, 1.3)
LANDING = (31.6, 40.2)
COL_Y = 46.6
COL_STACK_X = 55.5
NTAP = (52.5, 52.9)
NTAP_END = 57.6
VDD_HV_RISER = 57.2

# Gain lines, Metal2 across the cell under the array
GAIN_Y = {
    "gnd2": 41.2, "gnd4": 41.8, "gnd8": 42.4,
    "sel2": 43.0, "sel4": 43.6, "sel8": 44.2,
    "sel2_b": 50.6, "sel4_b": 51.2, "sel8_b": 51.8,
}

# Core
XMIN_AT = (14.0, 30.0)
CASCODE_X = 1.5
CASCODE_ROWS = (58.6, 62.0)
XSRES_AT = (32.1, 36.0)
XSRESD_AT = (31.6, 33.0)
IN_SPINE = (29.9, 30.2)
X_BUS = 31.5

# Load
XMPC_Y = 68.2
LOAD_X = 8.92
LOAD_Y = (80.0, 90.5, 101.0)
LOAD_PITCH_X = 14.72
Y_LANES = (7.5, 52.5)
PLOAD_LANES = (5.75, LANE["pload"])
LOAD_TIE = (78.6, 79.0)

CUT = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42, "TopVia2": 0.9}
PAD = {"Metal1": 0.29, "Metal2": 0.4, "Metal3": 0.4, "Metal4": 0.4, "Metal5": 0.62, "TopMetal1": 1.9, "TopMetal2": 2.0}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
def via(drawing, bottom, top, x, y):
    """Cuts from one metal to another at (x, y), with a pad on every metal passed."""
    for layer in STACK[STACK.index(bottom):STACK.index(top) + 1]:
        half = (CUT[layer] if layer in CUT else PAD[layer]) / 2
        drawing.box(layer, x - half, y - half, x + half, y + half)


def hwire(drawing, layer, x1, x2, y, width=TRACK_WIDTH):
    drawing.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(drawing, layer, x, y1, y2, width=TRACK_WIDTH):
    drawing.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def tie(drawing, x1, y1, x2, y2, substrate):
    """A tap of Activ, contacts and Metal1, with pSD on a substrate tie."""
    drawing.box("Activ", x1, y1, x2, y2)
    drawing.contacts(x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
    if y2 - y1 < x2 - x1:
        drawing.box("Metal1", x1, y1 + 0.02, x2, y2 - 0.02)
    else:
        drawing.box("Metal1", x1 + 0.02, y1, x2 - 0.02, y2)
    if substrate:
        drawing.box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)


def switch(drawing, cell, width, length, x, y, source_below=True):
    """A one-finger MOS with its gate horizontal and its contact on the right.

    Returns the lower and upper strips, the source and drain, and the gate's
    Metal1 pad as (left, right, middle)."""
    device = drawing.place(cell, {"w": f"{width}u", "l": f"{length}u", "ng": "1"}, x, y, 90 if source_below else 270)
    lower, upper = sorted(device.shapes("Metal1"), key=lambda box: box.bottom)
    gate = device.bbox("GatPoly")
    right = device.bbox("Activ").right
    middle = (gate.bottom + gate.top) / 2

    drawing.box("GatPoly", right, gate.bottom, right + 0.5, gate.top)
    drawing.box("GatPoly", right + 0.2, middle - 0.15, right + 0.5, middle + 0.15)
    drawing.box("Cont", right + 0.27, middle - 0.08, right + 0.43, middle + 0.08)
    drawing.box("Metal1", right + 0.2, middle - 0.15, right + 0.5, middle + 0.15)

    source, drain = (lower, upper) if source_below else (upper, lower)
    return {"lower": lower, "upper": upper, "source": source, "drain": drain,
            "gate": (right + 0.2, right + 0.5, middle), "left": x, "right": right}


def fingers(drawing, cell, width, length, count, x, y, strap):
    """A multi-finger MOS, fingers vertical, gates joined by a poly strap above or below.

    Returns the Metal1 strips left to right, the Activ box and the gate bar."""
    device = drawing.place(cell, {"w": f"{width}u", "l": f"{length}u", "ng": str(count)}, x, y)
    activ = device.bbox("Activ")
    strips = sorted(device.shapes("Metal1"), key=lambda box: box.left)
    gates = sorted(device.shapes("GatPoly"), key=lambda box: box.left)
    if strap == "top":
        poly = (activ.top + 0.18, activ.top + 0.52)
        bar = (activ.top + 0.22, activ.top + 0.48)
    else:
        poly = (activ.bottom - 0.52, activ.bottom - 0.18)
        bar = (activ.bottom - 0.48, activ.bottom - 0.22)
    drawing.box("GatPoly", gates[0].left, poly[0], gates[-1].right, poly[1])
    centre = (poly[0] + poly[1]) / 2
    for gate in gates:
        middle = (gate.left + gate.right) / 2
        drawing.box("Cont", middle - 0.08, centre - 0.08, middle + 0.08, centre + 0.08)
    drawing.box("Metal1", gates[0].left, bar[0], gates[-1].right, bar[1])
    return {"strips": strips, "activ": activ, "bar": (gates[0].left, bar[0], gates[-1].right, bar[1]),
            "bar_y": (bar[0] + bar[1]) / 2}


def strip_vias(drawing, strips, y, start):
    """Via1 on every other strip at height y, from strip index start."""
    for strip in strips[start::2]:
        via(drawing, "Metal1", "Metal2", (strip.left + strip.right) / 2, y)


class Tracks:
    """Horizontal Metal2 segments, each spanning the taps placed on it."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.spans = {}

    def tap(self, net, y, x, cut="Via1"):
        span = self.spans.setdefault((net, y), [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)
        if cut == "Via1":
            via(self.drawing, "Metal1", "Metal2", x, y)
        elif cut == "Via2":
            via(self.drawing, "Metal2", "Metal3", x, y)

    def reach(self, net, y, x):
        span = self.spans.setdefault((net, y), [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)

    def draw(self):
        by_height = {}
        for (net, y), (x1, x2) in self.spans.items():
            hwire(self.drawing, "Metal2", x1, x2, y)
            by_height.setdefault(y, []).append((x1, x2, net))
        for y, segments in by_height.items():
            segments.sort()
            for (_, end, net), (start, _, other) in zip(segments, segments[1:]):
                if start - end < TRACK_WIDTH + 0.45:
                    raise RuntimeError(f"tracks {net} and {other} at y = {y} overlap")


# ----------------------------------------------------------------------------
# Switch logic, lv
# ----------------------------------------------------------------------------
def logic_column(drawing, tracks, x, n_spec, p_spec, nets):
    """An N device over the vss rail and a P device under the supply rails, gates to the right.

    n_spec and p_spec are (cell, width, length). nets names the common gate or
    n_gate and p_gate, and the joined drains if any. Returns both devices."""
    n_cell, n_width, n_length = n_spec
    p_cell, p_width, p_length = p_spec
    common_gate = "gate" in nets
    widest = max(n_width, p_width)
    if common_gate:
        n_x, p_x = x + widest - n_width, x + widest - p_width
    else:
        n_x = p_x = x
    xn = switch(drawing, n_cell, n_width, n_length, n_x, N_Y, True)
    xp = switch(drawing, p_cell, p_width, p_length, p_x, P_Y, False)

    if common_gate:
        left, right, _ = xn["gate"]
        drawing.box("Metal1", left, xn["gate"][2] - 0.15, right, xp["gate"][2] + 0.15)
        tracks.tap(nets["gate"], TRACK_Y[TRACK_OF[nets["gate"]]], (left + right) / 2)
    else:
        for device, net in ((xn, nets["n_gate"]), (xp, nets["p_gate"])):
            left, right, middle = device["gate"]
            y = TRACK_Y[TRACK_OF[net]]
            drawing.box("Metal1", left, min(middle - 0.15, y - 0.15), right, max(middle + 0.15, y + 0.15))
            tracks.tap(net, y, (left + right) / 2)

    if "drain" in nets:
        drawing.box("Metal1", n_x, xn["drain"].bottom, n_x + 0.3, xp["drain"].top)
        tracks.tap(nets["drain"], TRACK_Y[TRACK_OF[nets["drain"]]], n_x + 0.15)
    return xn, xp


def source_to_rail(drawing, device, rail_y):
    strip = device["source"]
    drawing.box("Metal1", strip.left, min(rail_y, strip.bottom), strip.right, max(rail_y, strip.top))


def draw_logic(drawing, tracks):
    lv_n, lv_p = ("nmos", 0.5, 0.13), ("pmos", 1.0, 0.13)
    hv_n, hv_p = ("nmosHV", 0.5, 0.45), ("pmosHV", 1.0, 0.4)
    shift_n, shift_p = ("nmosHV", 1.0, 0.45), ("pmosHV", 0.3, 1.0)
    nor_p = ("pmos", 2.0, 0.13)
    columns = {}

    # Inverters, starved delay and NOR
    columns["i1"] = logic_column(drawing, tracks, 2.4, lv_n, lv_p, {"gate": "rst_a", "drain": "rstb"})
    columns["i2"] = logic_column(drawing, tracks, 4.6, lv_n, lv_p, {"gate": "rstb", "drain": "rst"})
    columns["d1"] = logic_column(drawing, tracks, 6.8, lv_n, lv_p, {"gate": "rstb", "drain": "dl1"})
    columns["d2"] = logic_column(drawing, tracks, 12.2, lv_n, lv_p, {"gate": "dl1", "drain": "dl2"})
    columns["d3"] = logic_column(drawing, tracks, 14.4, lv_n, lv_p, {"gate": "dl2", "drain": "rstd"})
    columns["nr1"] = logic_column(drawing, tracks, 16.6, lv_n, nor_p, {"gate": "rst"})
    columns["nr2"] = logic_column(drawing, tracks, 19.8, lv_n, nor_p, {"gate": "rstd", "drain": "en"})
    columns["i3"] = logic_column(drawing, tracks, 23.0, lv_n, lv_p, {"gate": "en", "drain": "enb"})

    # NOR: the first NMOS drains onto en, the PMOS pair in series through nrm
    xn, xp = columns["nr1"]
    drawing.box("Metal1", xn["left"], xn["drain"].bottom, xn["left"] + 0.3, TRACK_Y[TRACK_OF["en"]] + 0.15)
    tracks.tap("en", TRACK_Y[TRACK_OF["en"]], xn["left"] + 0.15)
    _, xp2 = columns["nr2"]
    nrm_low = (xp["left"] + 0.15, (xp["drain"].bottom + xp["drain"].top) / 2)
    nrm_high = (xp2["left"] + 0.15, (xp2["source"].bottom + xp2["source"].top) / 2)
    via(drawing, "Metal1", "Metal2", *nrm_low)
    via(drawing, "Metal1", "Metal2", *nrm_high)
    hwire(drawing, "Metal2", nrm_low[0], nrm_high[0], nrm_low[1], 0.4)
    vwire(drawing, "Metal2", nrm_high[0], nrm_low[1], nrm_high[1], 0.4)

    # Starving NMOS under the first delay inverter, joined on dls by Metal2
    starve = switch(drawing, "nmos", 2.0, 1.0, 9.0, 1.0, True)
    source_to_rail(drawing, starve, VSS_RAIL[1])
    xd1n, _ = columns["d1"]
    dls_low = (xd1n["left"] + 0.15, (xd1n["source"].bottom + xd1n["source"].top) / 2)
    dls_high = (starve["left"] + 0.15, (starve["drain"].bottom + starve["drain"].top) / 2)
    via(drawing, "Metal1", "Metal2", *dls_low)
    via(drawing, "Metal1", "Metal2", *dls_high)
    hwire(drawing, "Metal2", dls_low[0], dls_high[0], dls_low[1], 0.4)
    vwire(drawing, "Metal2", dls_high[0], dls_low[1], dls_high[1], 0.4)

    # nbias reaches the starving gate from the bus on Metal3
    left, right, middle = starve["gate"]
    nbias_x = (left + right) / 2
    slot = TRACK_Y[TRACK_OF["en"]]
    drawing.box("Metal1", left, middle - 0.15, right, slot + 0.15)
    via(drawing, "Metal1", "Metal3", nbias_x, slot)
    via(drawing, "Metal2", "Metal3", nbias_x, BUS_Y["nbias"])
    vwire(drawing, "Metal3", nbias_x, slot, BUS_Y["nbias"])

    # Rails for the lv part
    for name, (xn, xp) in columns.items():
        if name != "d1":
            source_to_rail(drawing, xn, VSS_RAIL[1])
        if name != "nr2":
            source_to_rail(drawing, xp, LOCAL_VDD[0])
    drawing.box("Metal1", 2.2, LOCAL_VDD[0], 24.3, LOCAL_VDD[1])
    tie(drawing, 2.4, 8.65, 24.0, 9.05, False)
    drawing.box("NWell", 2.09, P_Y - 0.31, 24.9, 9.29)
    for x in (3.0, 13.4, 22.0):
        via(drawing, "Metal1", "Metal2", x, sum(LOCAL_VDD) / 2)
        via(drawing, "Metal1", "Metal2", x, sum(VDD_RAIL) / 2)
        vwire(drawing, "Metal2", x, sum(LOCAL_VDD) / 2, sum(VDD_RAIL) / 2)

    # ------------------------------------------------------------------------
    # Level shifters, hv
    # ------------------------------------------------------------------------
    hv = {}
    hv["l1a"] = logic_column(drawing, tracks, 27.6, shift_n, shift_p, {"n_gate": "rst", "p_gate": "b1", "drain": "a1"})
    hv["l1b"] = logic_column(drawing, tracks, 30.0, shift_n, shift_p, {"n_gate": "rstb", "p_gate": "a1", "drain": "b1"})
    hv["l1o"] = logic_column(drawing, tracks, 32.4, hv_n, hv_p, {"gate": "a1", "drain": "g1"})
    hv["l1d"] = logic_column(drawing, tracks, 34.8, hv_n, hv_p, {"gate": "g1"})
    hv["l3a"] = logic_column(drawing, tracks, 37.2, shift_n, shift_p, {"n_gate": "en", "p_gate": "b3", "drain": "a3"})
    hv["l3b"] = logic_column(drawing, tracks, 39.6, shift_n, shift_p, {"n_gate": "enb", "p_gate": "a3", "drain": "b3"})
    hv["l3o"] = logic_column(drawing, tracks, 42.0, hv_n, hv_p, {"gate": "a3"})

    for xn, xp in hv.values():
        source_to_rail(drawing, xn, VSS_RAIL[1])
        source_to_rail(drawing, xp, VDD_HV_RAIL[0])

    # g1n and g3 leave their inverters on Metal3 from a free track slot
    for name, net, slot in (("l1d", "g1n", TRACK_Y[4]), ("l3o", "g3", TRACK_Y[5])):
        xn, xp = hv[name]
        x = xn["left"] + 0.15
        drawing.box("Metal1", xn["left"], xn["drain"].bottom, xn["left"] + 0.3, xp["drain"].top)
        via(drawing, "Metal1", "Metal3", x, slot)
        vwire(drawing, "Metal3", x, slot, CROSS_Y[net])
        tracks.tap(net, CROSS_Y[net], x, cut="Via2")

    # g1 rises from its track to the cross track
    g1_x = hv["l1d"][1]["left"]
    tracks.tap("g1", TRACK_Y[TRACK_OF["g1"]], g1_x, cut="Via2")
    vwire(drawing, "Metal3", g1_x, TRACK_Y[TRACK_OF["g1"]], CROSS_Y["g1"])
    tracks.tap("g1", CROSS_Y["g1"], g1_x, cut="Via2")

    # Wells, thick oxide and the vdd_hv tie
    drawing.box("NWell", 26.88, P_Y - 0.62, 44.12, 10.92)
    drawing.box("ThickGateOx", 26.88, N_Y - 0.27, 44.12, 10.92)
    tie(drawing, 27.5, 9.9, 43.5, 10.3, False)


# ----------------------------------------------------------------------------
# Small analog devices above the bias bus
# ----------------------------------------------------------------------------
def draw_bias_row(drawing, tracks):
    # ncasc to ncasc_h, switched by g1
    xsnc = switch(drawing, "nmosHV", 0.5, 0.45, 29.8, ROW_Y, True)
    x = xsnc["left"]
    drawing.box("Metal1", x, BUS_Y["ncasc"] - 0.15, x + 0.3, xsnc["source"].top)
    tracks.tap("ncasc", BUS_Y["ncasc"], x + 0.15)
    left, right, middle = xsnc["gate"]
    drawing.box("Metal1", left, CROSS_Y["g1"] - 0.15, right, middle + 0.15)
    tracks.tap("g1", CROSS_Y["g1"], (left + right) / 2)
    stack_x, stack_y = NCASC_H_STACK
    drawing.box("Metal1", x, xsnc["drain"].bottom, x + 0.3, stack_y + 0.15)
    drawing.box("Metal1", stack_x, stack_y - 0.15, x + 0.3, stack_y + 0.15)

    # Load master's current: slave and its cascode, stacked on nlm
    xnlmc = switch(drawing, "nmosHV", 5.0, 2.0, 40.5, ROW_Y, False)
    xnlm = switch(drawing, "nmos", 2.0, 1.0, 41.0, 21.5, False)
    drawing.box("Metal1", 41.0, xnlmc["source"].bottom, 41.3, xnlm["drain"].top)
    source_to_rail(drawing, xnlm, CORE_VSS_RAIL[0])
    left, right, middle = xnlmc["gate"]
    drawing.box("Metal1", left, BUS_Y["ncasc"] - 0.15, right, middle + 0.15)
    tracks.tap("ncasc", BUS_Y["ncasc"], (left + right) / 2)
    left, right, middle = xnlm["gate"]
    via(drawing, "Metal1", "Metal3", LANE["nbias"], middle)
    vwire(drawing, "Metal3", LANE["nbias"], middle, BUS_Y["nbias"])
    tracks.tap("nbias", BUS_Y["nbias"], LANE["nbias"], cut="Via2")

    # pmaster: the cascode's drain and the load-gate switch, on one Metal2 jog
    drain = xnlmc["drain"]
    drawing.box("Metal1", LANE["pmaster"] - 0.15, PMASTER_JOG - 0.15, LANE["pmaster"] + 0.15, drain.top)
    tracks.tap("pmaster", PMASTER_JOG, LANE["pmaster"])
    via(drawing, "Metal2", "Metal3", LANE["pmaster"], PMASTER_JOG)

    xslb = switch(drawing, "nmosHV", 0.5, 0.45, 54.0, ROW_Y, True)
    x = xslb["left"]
    drawing.box("Metal1", x, PMASTER_JOG - 0.15, x + 0.3, xslb["source"].top)
    tracks.tap("pmaster", PMASTER_JOG, x + 0.15)
    left, right, middle = xslb["gate"]
    drawing.box("Metal1", left, CROSS_Y["g1"] - 0.15, right, middle + 0.15)
    tracks.tap("g1", CROSS_Y["g1"], (left + right) / 2)
    upper = xslb["drain"]
    pload_y = (upper.bottom + upper.top) / 2
    via(drawing, "Metal1", "Metal3", LANE["pload"], pload_y)

    # Cfb switches: vref below, fb between them, out above, so that neither
    # rst nor the lanes below pass over out
    xsref = switch(drawing, "nmos", 0.5, 0.13, 49.0, ROW_Y, True)
    xsfb = switch(drawing, "nmosHV", 1.0, 0.45, 49.0, 20.0, True)
    drawing.box("Metal1", 49.0, BUS_Y["vref"] - 0.15, 49.3, xsref["source"].top)
    tracks.tap("vref", BUS_Y["vref"], 49.15)
    drawing.box("Metal1", 49.0, xsref["drain"].bottom, 49.3, xsfb["source"].top)
    drawing.box("Metal1", LANE["fb"] - 0.15, FB_LANDING - 0.15, 49.3, FB_LANDING + 0.15)
    via(drawing, "Metal1", "Metal3", LANE["fb"], FB_LANDING)

    upper = xsfb["drain"]
    out_y = (upper.bottom + upper.top) / 2
    via(drawing, "Metal1", "Metal3", LANE["out"], out_y)

    left, right, middle = xsfb["gate"]
    drawing.box("Metal1", left, CROSS_Y["g3"] - 0.15, right, middle + 0.15)
    tracks.tap("g3", CROSS_Y["g3"], (left + right) / 2)

    left, right, middle = xsref["gate"]
    via(drawing, "Metal1", "Metal3", LANE["rst"], middle)
    vwire(drawing, "Metal3", LANE["rst"], TRACK_Y[TRACK_OF["rst"]], middle)
    tracks.tap("rst", TRACK_Y[TRACK_OF["rst"]], LANE["rst"], cut="Via2")

    return {"out": out_y, "pload": pload_y}


# ----------------------------------------------------------------------------
# Core: input device, cascode and the reset switches
# ----------------------------------------------------------------------------
def draw_core(drawing, tracks, out_landing):
    xmin = fingers(drawing, "nmosHV", 60, 1, 6, *XMIN_AT, "top")
    strips = xmin["strips"]
    for strip in strips[0::2]:
        drawing.box("Metal1", strip.left, CORE_VSS_RAIL[1], strip.right, strip.bottom)
    x_bus = X_BUS
    strip_vias(drawing, strips, x_bus, 1)
    activ = xmin["activ"]
    hwire(drawing, "Metal2", X_LANES[0], activ.right, x_bus, 0.5)

    rows = []
    for index, y in enumerate(CASCODE_ROWS):
        rows.append(fingers(drawing, "nmosHV", 40, 2, 16, CASCODE_X, y, "bottom" if index == 0 else "top"))
    source_y = (CASCODE_ROWS[0] + 0.6, CASCODE_ROWS[1] + 1.9)
    drain_y = (CASCODE_ROWS[0] + 1.9, CASCODE_ROWS[1] + 0.6)
    for row, s_y, d_y in zip(rows, source_y, drain_y):
        strip_vias(drawing, row["strips"], s_y, 0)
        strip_vias(drawing, row["strips"], d_y, 1)
        hwire(drawing, "Metal2", row["activ"].left, row["activ"].right, s_y, 0.4)
        hwire(drawing, "Metal2", row["activ"].left, row["activ"].right, d_y, 0.4)
        via(drawing, "Metal1", "Metal3", LANE["ncasc_h"], row["bar_y"])
    hwire(drawing, "Metal2", row["activ"].right, LANE["out"], drain_y[0], 0.4)
    via(drawing, "Metal2", "Metal3", LANE["out"], drain_y[0])
    vwire(drawing, "Metal3", LANE["out"], out_landing, drain_y[0])

    # x between the input device and the cascode
    for x in X_LANES:
        via(drawing, "Metal2", "Metal3", x, x_bus)
        for y in source_y:
            via(drawing, "Metal2", "Metal3", x, y)
        vwire(drawing, "Metal3", x, x_bus, source_y[1])

    # out up to the P cascode
    for x in OUT_LANES:
        for y in drain_y:
            via(drawing, "Metal2", "Metal3", x, y)
        vwire(drawing, "Metal3", x, min(drain_y), XMPC_Y + 1.8)

    # ncasc_h from the hold capacitor to both cascode gates
    vwire(drawing, "Metal3", LANE["ncasc_h"], NCASC_H_STACK[1], rows[1]["bar_y"])

    # in: gate bar, the reset switch and its dummy on a Metal1 spine
    bar = xmin["bar"]
    spine_left, spine_right = IN_SPINE
    drawing.box("Metal1", bar[2], bar[1], spine_right, bar[3])
    xsres = switch(drawing, "nmosHV", 0.4, 0.45, *XSRES_AT, True)
    xsresd = switch(drawing, "nmosHV", 0.28, 0.45, *XSRESD_AT, True)
    drawing.box("Metal1", spine_left, xsresd["lower"].bottom, spine_right, bar[3])
    for strip in (xsres["upper"], xsresd["lower"], xsresd["upper"]):
        drawing.box("Metal1", spine_right, strip.bottom, strip.left + 0.1, strip.top)

    in_x = (bar[0] + bar[2]) / 2
    via(drawing, "Metal1", "Metal5", in_x, (bar[1] + bar[3]) / 2)

    # out leaves the switch on Metal1 under its gate pad, so that g1 arrives
    # from below past out and never runs beside in
    out_strip = xsres["lower"]
    out_y = (out_strip.bottom + out_strip.top) / 2
    drawing.box("Metal1", out_strip.right - 0.1, out_strip.bottom, OUT_LANES[1], out_strip.top)
    via(drawing, "Metal1", "Metal3", OUT_LANES[1], out_y)
    vwire(drawing, "Metal3", OUT_LANES[1], out_y, min(drain_y))

    for device, lane, net in ((xsres, LANE["g1_xsres"], "g1"), (xsresd, LANE["g1n_xsresd"], "g1n")):
        left, right, middle = device["gate"]
        via(drawing, "Metal1", "Metal3", lane, middle)
        vwire(drawing, "Metal3", lane, CROSS_Y[net], middle)
        tracks.tap(net, CROSS_Y[net], lane, cut="Via2")

    # Substrate ties under the cascode
    drawing.box("Metal1", 0, CORE_TIE[0], 40.0, CORE_TIE[1])
    tie(drawing, 1.8, CORE_TIE[0] + 0.15, 39.8, CORE_TIE[1] - 0.15, True)


# ----------------------------------------------------------------------------
# Load: P cascode and the eight load units around their master
# ----------------------------------------------------------------------------
def draw_load(drawing, pload_landing):
    xmpc = fingers(drawing, "pmos", 200, 1, 21, 15.36, XMPC_Y, "bottom")
    out_bus, y_bus = XMPC_Y + 1.8, XMPC_Y + 7.3
    strip_vias(drawing, xmpc["strips"], out_bus, 1)
    strip_vias(drawing, xmpc["strips"], y_bus, 0)
    activ = xmpc["activ"]
    hwire(drawing, "Metal2", activ.left, activ.right, out_bus, 0.5)
    hwire(drawing, "Metal2", Y_LANES[0], Y_LANES[1], y_bus, 0.5)
    for x in OUT_LANES:
        via(drawing, "Metal2", "Metal3", x, out_bus)
    via(drawing, "Metal1", "Metal3", LANE["pcasc"], xmpc["bar_y"])
    vwire(drawing, "Metal3", LANE["pcasc"], BUS_Y["pcasc"], xmpc["bar_y"])
    via(drawing, "Metal2", "Metal3", LANE["pcasc"], BUS_Y["pcasc"])

    # Load units, master in the middle of a 3 x 3 grid
    units = {}
    for row, y in enumerate(LOAD_Y):
        for column in range(3):
            x = LOAD_X + column * LOAD_PITCH_X
            units[row, column] = fingers(drawing, "pmosHV", 82, 1, 9, x, y, "top")

    for row, y in enumerate(LOAD_Y):
        vdd_y, drain_y = y + 1.5, y + 5.5
        drawing.box("Metal2", 0, vdd_y - 0.3, WIDTH, vdd_y + 0.3)
        for column in range(3):
            unit = units[row, column]
            strip_vias(drawing, unit["strips"], vdd_y, 0)
            strip_vias(drawing, unit["strips"], drain_y, 1)
        bar_y = units[row, 0]["bar_y"]
        left_bar, right_bar = units[row, 0]["bar"], units[row, 2]["bar"]
        if row == 1:
            hwire(drawing, "Metal2", Y_LANES[0], units[row, 0]["activ"].right, drain_y, 0.6)
            hwire(drawing, "Metal2", units[row, 2]["activ"].left, Y_LANES[1], drain_y, 0.6)
            master = units[row, 1]
            hwire(drawing, "Metal2", master["activ"].left, master["activ"].right, drain_y, 0.6)
            drawing.box("Metal1", PLOAD_LANES[0], left_bar[1], left_bar[2], left_bar[3])
            drawing.box("Metal1", right_bar[0], right_bar[1], PLOAD_LANES[1], right_bar[3])
            tie_x = WIDTH / 2
            via(drawing, "Metal1", "Metal2", tie_x, bar_y)
            vwire(drawing, "Metal2", tie_x, drain_y, bar_y)
            via(drawing, "Metal2", "Metal3", PMASTER_UP, drain_y)
            vwire(drawing, "Metal3", PMASTER_UP, PMASTER_TOP_JOG, drain_y)
        else:
            hwire(drawing, "Metal2", Y_LANES[0], Y_LANES[1], drain_y, 0.6)
            drawing.box("Metal1", PLOAD_LANES[0], left_bar[1], PLOAD_LANES[1], right_bar[3])
        for x in Y_LANES:
            via(drawing, "Metal2", "Metal3", x, drain_y)
        for x in PLOAD_LANES:
            via(drawing, "Metal1", "Metal3", x, bar_y)
        for x in (STRAP / 2, WIDTH - STRAP / 2):
            via(drawing, "Metal2", "Metal3", x, vdd_y)

        # NWell ties between the columns
        for column in (1, 2):
            gap = LOAD_X + column * LOAD_PITCH_X - 1.0
            drawing.box("Activ", gap - 0.25, y, gap + 0.25, y + 9.11)
            drawing.contacts(gap - 0.08, y + 0.07, gap + 0.08, y + 9.04)
            drawing.box("Metal1", gap - 0.15, y, gap + 0.15, y + 9.11)
            via(drawing, "Metal1", "Metal2", gap, vdd_y)

    for x in Y_LANES:
        via(drawing, "Metal2", "Metal3", x, y_bus)
        vwire(drawing, "Metal3", x, y_bus, LOAD_Y[2] + 5.5)
    top_bar = units[2, 0]["bar_y"]
    vwire(drawing, "Metal3", PLOAD_LANES[0], units[0, 0]["bar_y"], top_bar)
    vwire(drawing, "Metal3", PLOAD_LANES[1], pload_landing, top_bar)

    # pmaster down to the bias row
    via(drawing, "Metal2", "Metal3", PMASTER_UP, PMASTER_TOP_JOG)
    via(drawing, "Metal2", "Metal3", LANE["pmaster"], PMASTER_TOP_JOG)
    hwire(drawing, "Metal2", PMASTER_UP, LANE["pmaster"], PMASTER_TOP_JOG)
    vwire(drawing, "Metal3", LANE["pmaster"], PMASTER_JOG, PMASTER_TOP_JOG)

    # NWell tie under the grid, joined to the first vdd bus
    tie(drawing, 10.0, LOAD_TIE[0], 50.0, LOAD_TIE[1], False)
    for x in (10.5, 49.5):
        via(drawing, "Metal1", "Metal2", x, sum(LOAD_TIE) / 2)
        vwire(drawing, "Metal2", x, sum(LOAD_TIE) / 2, LOAD_Y[0] + 1.5)

    # Wells and thick oxide
    drawing.box("NWell", 0.3, XMPC_Y - 1.4, WIDTH - 0.3, TOP_VDD_RAIL[1])
    corner = units[2, 2]["activ"]
    drawing.box("ThickGateOx", LOAD_X - 0.62, LOAD_Y[0] - 0.62, corner.right + 0.62, corner.top + 0.62)


# ----------------------------------------------------------------------------
# Gain switches beside the array
# ----------------------------------------------------------------------------
def draw_gain_switches(drawing, tracks):
    """A column for each unit: the plate-to-vss NMOS at the bottom, the column
    switch's NMOS and PMOS above the gain lines, and a plate spine through all."""
    for net, x in SWITCH_X.items():
        group = GROUP[net]
        ground = fingers(drawing, "nmosHV", 0.5, 0.45, 1, x, GROUND_Y, "top")
        column_n = fingers(drawing, "nmosHV", 1, 0.45, 1, x, COLUMN_N_Y, "bottom")
        column_p = fingers(drawing, "pmosHV", 2, 0.5, 1, x, COLUMN_P_Y, "top")

        # Plate spine on the drains, col spine on the column side
        top = column_p["activ"].top
        drawing.box("Metal1", x + SPINE[0], GROUND_Y, x + SPINE[1], top)
        drawing.box("Metal1", x - 0.15, COLUMN_N_Y, x + 0.15, top)
        tracks.tap("col", COL_Y, x)
        vss = ground["strips"][0]
        drawing.box("Metal1", vss.left, CORE_VSS_RAIL[1], vss.right, vss.bottom)

        # Gates to their gain lines
        for device, line in ((ground, "gnd" + group), (column_n, "sel" + group), (column_p, f"sel{group}_b")):
            left, low, right, high = device["bar"]
            middle = (left + right) / 2
            y = GAIN_Y[line]
            drawing.box("Metal1", middle - 0.15, min(low, y), middle + 0.15, max(high, y))
            tracks.tap(line, y, middle)

        # Plate down from its lane
        spine = x + sum(SPINE) / 2
        lane = plate_lane(net)
        landing = min(max(lane, LANDING[0]), LANDING[1])
        if landing == lane:
            via(drawing, "Metal1", "TopMetal2", spine, lane)
        else:
            via(drawing, "Metal1", "Metal4", spine, landing)
            vwire(drawing, "Metal4", spine, landing, lane)
            via(drawing, "Metal4", "TopMetal2", spine, lane)

    # col from its lane to the column switches
    lane = plate_lane("col")
    via(drawing, "Metal4", "TopMetal2", COL_STACK_X, lane)
    vwire(drawing, "Metal4", COL_STACK_X, COL_Y, lane)
    via(drawing, "Metal2", "Metal4", COL_STACK_X, COL_Y)
    tracks.reach("col", COL_Y, COL_STACK_X)

    # NWell tie, up from the vdd_hv rail on Metal4
    first, last = min(SWITCH_X.values()), max(SWITCH_X.values())
    tie(drawing, first - 0.2, NTAP[0], NTAP_END, NTAP[1], False)
    middle = sum(NTAP) / 2
    via(drawing, "Metal1", "Metal4", VDD_HV_RISER, middle)
    via(drawing, "Metal1", "Metal4", VDD_HV_RISER, sum(VDD_HV_RAIL) / 2)
    vwire(drawing, "Metal4", VDD_HV_RISER, sum(VDD_HV_RAIL) / 2, middle)

    # Wells and thick oxide
    drawing.box("NWell", first - 0.82, COLUMN_P_Y - 0.62, NTAP_END + 0.62, NTAP[1] + 0.62)
    drawing.box("ThickGateOx", first - 0.82, COLUMN_N_Y - 0.52, NTAP_END + 0.62, NTAP[1] + 0.62)
    drawing.box("ThickGateOx", first - 0.27, GROUND_Y - 0.52, last + 1.4, GROUND_Y + 1.02)


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
def unit_origin(column, row):
    return ARRAY_X + column * PITCH, ARRAY_Y + row * PITCH


def plate_box(column, row):
    x, y = unit_origin(column, row)
    return x + 0.33, y + 0.33, x + UNIT - 0.33, y + UNIT - 0.33


def plate_centre(column, row):
    x1, y1, x2, y2 = plate_box(column, row)
    return (x1 + x2) / 2, (y1 + y2) / 2


def plate_lane(net):
    return plate_centre(2, 2)[1] + PLATE_LANE[net]


def plate_via(column, row):
    """The TopVia2 on a plate, as near its lane as the plate allows."""
    x1, y1, x2, y2 = plate_box(column, row)
    net = PLATES[column, row]
    if net == "col":
        return plate_centre(column, row)
    return (x1 + x2) / 2, min(max(plate_lane(net), y1 + 0.95), y2 - 0.95)


def plate_route(column, row):
    x, y = plate_via(column, row)
    net = PLATES[column, row]
    lane = plate_lane(net)
    if net == "col":
        detour = plate_centre(0, row)[0]
        return [(x, y), (detour, y), (detour, lane), (plate_end(net), lane)]
    return [(x, y), (x, lane), (plate_end(net), lane)]


def plate_end(net):
    if net == "fb":
        return LANE["fb"]
    if net == "col":
        return COL_STACK_X
    return SWITCH_X[net] + sum(SPINE) / 2


def draw_array(drawing):
    for column in range(5):
        for row in range(5):
            x, y = unit_origin(column, row)
            drawing.place("cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"}, x - MARGIN, y - MARGIN)
            if (column, row) in PLATES:
                via(drawing, "TopMetal1", "TopMetal2", *plate_via(column, row))

    def active(column, row):
        return 0 < column < 4 and 0 < row < 4

    # in: one Metal5 sheet under Cin and Cfb
    first_x, first_y = unit_origin(1, 1)
    last_x, last_y = unit_origin(3, 3)
    sheet = (first_x - MARGIN, first_y - MARGIN, last_x + UNIT + MARGIN, last_y + UNIT + MARGIN)
    drawing.box("Metal5", *sheet)

    # vss: the dummies' Metal5 ring, joined to the hold capacitor's plate
    outer = (0, HOLD_Y + HOLD_SIZE + MARGIN, unit_origin(4, 0)[0] + UNIT + MARGIN, unit_origin(0, 4)[1] + UNIT + MARGIN)
    gap = PITCH - UNIT - 2 * MARGIN
    drawing.box("Metal5", outer[0], outer[1], outer[2], sheet[1] - gap)
    drawing.box("Metal5", outer[0], sheet[3] + gap, outer[2], outer[3])
    drawing.box("Metal5", outer[0], outer[1], sheet[0] - gap, outer[3])
    drawing.box("Metal5", sheet[2] + gap, outer[1], outer[2], outer[3])

    # Dummy plates bridged in a ring and dropped to vss
    for column in range(5):
        for row in range(5):
            for right, up in ((column + 1, row), (column, row + 1)):
                if right > 4 or up > 4:
                    continue
                if active(column, row) or active(right, up):
                    continue
                x1, y1, x2, y2 = plate_box(column, row)
                span = PITCH - (x2 - x1)
                if right != column:
                    via_x, via_y = x2 + span / 2, (y1 + y2) / 2
                    drawing.box("TopMetal1", x2, via_y - BRIDGE / 2, x2 + span, via_y + BRIDGE / 2)
                else:
                    via_x, via_y = (x1 + x2) / 2, y2 + span / 2
                    drawing.box("TopMetal1", via_x - BRIDGE / 2, y2, via_x + BRIDGE / 2, y2 + span)
                drawing.box("TopVia1", via_x - 0.21, via_y - 0.21, via_x + 0.21, via_y + 0.21)

    # Plates out on TopMetal2
    for column, row in PLATES:
        drawing.path("TopMetal2", TM2_WIDTH, plate_route(column, row))

    # fb down to the Cfb switches
    lane = plate_lane("fb")
    via(drawing, "Metal3", "TopMetal2", LANE["fb"], lane)
    vwire(drawing, "Metal3", LANE["fb"], FB_LANDING, lane)


def draw_holds(drawing):
    # ncasc_h hold, its top plate out to a stack on the right
    drawing.place("cmim", {"w": f"{HOLD_SIZE}u", "l": f"{HOLD_SIZE}u"}, HOLD_X - MARGIN, HOLD_Y - MARGIN)
    drawing.box("Metal5", 0, 0, HOLD_X + HOLD_SIZE + MARGIN, HOLD_Y + HOLD_SIZE + MARGIN)
    stack = NCASC_H_STACK
    plate_right = HOLD_X + HOLD_SIZE - 0.3
    drawing.box("TopMetal1", plate_right - 0.5, stack[1] - 0.95, stack[0] + 0.95, stack[1] + 0.95)
    via(drawing, "Metal1", "TopMetal1", *stack)

    # Delay load on dl1, its plate down to a stack and over to the delay inverters
    drawing.place("cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"}, DELAY_X - MARGIN, DELAY_Y - MARGIN)
    drawing.box("Metal5", DELAY_X - MARGIN, DELAY_Y - MARGIN, DELAY_X + UNIT + MARGIN, HOLD_Y + HOLD_SIZE + MARGIN + 0.1)
    stack = (DELAY_X + UNIT / 2, DL1_STACK_Y)
    drawing.box("TopMetal1", stack[0] - 0.95, stack[1] - 0.95, stack[0] + 0.95, DELAY_Y + 0.33 + 0.5)
    via(drawing, "Metal3", "TopMetal1", *stack)
    vwire(drawing, "Metal3", stack[0], CROSS_Y["dl1"], stack[1])

    # pload hold, its plate down to a stack on the pload lane
    drawing.place("cmim", {"w": f"{LOAD_HOLD_SIZE}u", "l": f"{LOAD_HOLD_SIZE}u"}, LOAD_HOLD_X - MARGIN, LOAD_HOLD_Y - MARGIN)
    stack = PLOAD_STACK
    drawing.box("TopMetal1", stack[0] - 0.95, stack[1] - 0.95, stack[0] + 0.95, LOAD_HOLD_Y + 1.0)
    via(drawing, "Metal3", "TopMetal1", *stack)
    return (DELAY_X + UNIT / 2, CROSS_Y["dl1"])


# ----------------------------------------------------------------------------
# Top level
# ----------------------------------------------------------------------------
def main():
    drawing = Drawing("column_amp")
    tracks = Tracks(drawing)

    # Rails, ties and edge straps
    for bottom, top in (VSS_RAIL, VDD_HV_RAIL, VDD_RAIL, CORE_VSS_RAIL, TOP_VDD_RAIL):
        drawing.box("Metal1", 0, bottom, WIDTH, top)
    tie(drawing, 1.8, 0.15, WIDTH - 1.8, 0.65, True)
    tie(drawing, 1.8, CORE_VSS_RAIL[0] + 0.15, WIDTH - 1.8, CORE_VSS_RAIL[1] - 0.15, True)
    tie(drawing, 1.8, 123.8, WIDTH - 1.8, 124.2, False)

    left, right = STRAP / 2, WIDTH - STRAP / 2
    drawing.box("Metal3", 0, 0, STRAP, VSS_STRAP_TOP)
    drawing.box("Metal3", 0, VDD_STRAP_BOTTOM, STRAP, TOP_VDD_RAIL[1])
    drawing.box("Metal3", WIDTH - STRAP, VDD_RAIL[0], WIDTH, TOP_VDD_RAIL[1])
    for y in (sum(VSS_RAIL) / 2, sum(CORE_VSS_RAIL) / 2, sum(CORE_TIE) / 2):
        via(drawing, "Metal1", "Metal3", left, y)
    via(drawing, "Metal1", "Metal3", right, sum(VDD_RAIL) / 2)
    for x in (left, right):
        via(drawing, "Metal1", "Metal3", x, sum(TOP_VDD_RAIL) / 2)
    for y in (4.0, 12.0, 20.0, 32.0, 40.0, 48.0, 56.0, 62.0):
        via(drawing, "Metal3", "Metal5", left, y)
    for y in (70.0, 80.0, 90.0, 100.0, 110.0, 120.0):
        via(drawing, "Metal3", "Metal5", left, y)
        via(drawing, "Metal3", "Metal5", VDD_STACK_X, y)

    # Devices
    draw_logic(drawing, tracks)
    landing = draw_bias_row(drawing, tracks)
    draw_core(drawing, tracks, landing["out"])
    draw_load(drawing, landing["pload"])
    draw_gain_switches(drawing, tracks)

    # Bias bus and cross tracks
    for net, y in BUS_Y.items():
        tracks.reach(net, y, TRACK_WIDTH / 2)
        tracks.reach(net, y, WIDTH - TRACK_WIDTH / 2)
    tracks.reach("rst_a", TRACK_Y[0], TRACK_WIDTH / 2)
    tracks.reach("rst_a", TRACK_Y[0], WIDTH - TRACK_WIDTH / 2)
    for net, y in GAIN_Y.items():
        tracks.reach(net, y, TRACK_WIDTH / 2)
        tracks.reach(net, y, WIDTH - TRACK_WIDTH / 2)

    # Capacitors
    draw_array(drawing)
    dl1_x, dl1_y = draw_holds(drawing)
    via(drawing, "Metal2", "Metal3", dl1_x, dl1_y)
    tracks.reach("dl1", dl1_y, dl1_x)
    tracks.tap("dl1", dl1_y, LANE["dl1"], cut="Via2")
    via(drawing, "Metal2", "Metal3", LANE["dl1"], TRACK_Y[TRACK_OF["dl1"]])
    vwire(drawing, "Metal3", LANE["dl1"], TRACK_Y[TRACK_OF["dl1"]], dl1_y)
    tracks.reach("dl1", TRACK_Y[TRACK_OF["dl1"]], LANE["dl1"])
    tracks.draw()

    # Ports
    drawing.label("Metal1", "vss", WIDTH / 2, sum(VSS_RAIL) / 2)
    drawing.label("Metal1", "vdd_hv", WIDTH / 2, sum(VDD_HV_RAIL) / 2)
    drawing.label("Metal1", "vdd", WIDTH / 2, sum(VDD_RAIL) / 2)
    drawing.label("Metal2", "rst_a", 0.6, TRACK_Y[0])
    for net, y in BUS_Y.items():
        drawing.label("Metal2", net, 0.6, y)
    for net, y in GAIN_Y.items():
        drawing.label("Metal2", net, 0.6, y)
    drawing.label("TopMetal1", "col", *plate_centre(1, 2))
    drawing.label("Metal3", "out", OUT_LANES[0], 65.0)

    box = drawing.top.dbbox()
    if abs(box.width() - WIDTH) > 1e-6 or abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6:
        raise RuntimeError(f"the cell spans {box}, not 0 to {WIDTH} um wide from the origin")
    drawing.write(OUTPUT)
    print(f"column_amp: {box.width():.2f} x {box.height():.2f} um, written to {OUTPUT}")


main()
