# ============================================================================
# comparator.py  Layout of the auto-zeroed two-stage comparator
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import Drawing  # noqa: E402

OUTPUT = "build/gds/comparator.gds"

WIDTH = 60.0

# ----------------------------------------------------------------------------
# Floor plan, um
# ----------------------------------------------------------------------------
# nmos sit below a channel of Metal2 tracks, pmos and the clamp above it, and
# the capacitor array covers both bands.
VSS_RAIL    = (0.0, 0.8)
NMOS_TOP    = 3.3
TRACK_Y0    = 4.3
TRACK_PITCH = 0.5
TRACK_COUNT = 11
PMOS_BOTTOM = TRACK_Y0 + (TRACK_COUNT - 1) * TRACK_PITCH + 1.0
VDD_RAIL    = (PMOS_BOTTOM + 4.4, PMOS_BOTTOM + 5.2)
STRAP       = 1.2

DEVICE_GAP = 0.3
WELL_GAP   = 2.5
PLAIN_GAP  = 0.8

# Tracks, counted up from the nmos side. A stub from the nmos band must end
# below every stub from the pmos band that it passes within 0.4 um. B takes
# the top track, so that its stub from the pair runs beside out1's for under
# 1 um.
TRACKS = {
    "mid1":  0, "rc1":   0, "g1x":   0, "rc2":   0, "g2x":   0, "mid2":  0,
    "rc1_n": 1, "nbias": 1,
    "rc1_z": 2, "comp":  2, "rc2_n": 2, "rc2_z": 2,
    "rc1_s": 3, "rc2_s": 3,
    "out1":  4,
    "out2":  5,
    "m1":    6, "m2":    6,
    "vref":  7,
    "t1":    8, "c":     8,
    "t2":    9,
    "vc1":   10, "pbias": 10, "b":     10,
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Each group starts at an x, or at the x of a pmos so that both halves of a
# driver line up. A device is: name, cell, w, l, fingers, the net of each
# strip from the left, its gate groups and the gap after it. A gate group
# joins fingers in poly and is contacted over one of them, or past the last
# strip ("jog") where the gate is too short to hold a contact.
LOWER = [
    (1.6, [
        ("xs1b",  "nmos", 0.3,  0.13, 1, ["b", "mid1"],                      [((0,), "rc1_s", "jog")],       DEVICE_GAP),
        ("xs1a",  "nmos", 0.3,  0.13, 1, ["mid1", "out1"],                   [((0,), "rc1_s", "jog")],       DEVICE_GAP),
        ("xs1r",  "nmos", 0.3,  0.13, 1, ["mid1", "vref"],                   [((0,), "rc1_z", "jog")],       DEVICE_GAP),
        ("xn1",   "nmos", 2.0,  1.0,  4, ["m1", "vss", "out1", "vss", "m1"], [((0, 1, 2, 3), "m1", 0)],      DEVICE_GAP),
    ]),
    ("xr1p", [
        ("xr1n",  "nmos", 0.5,  0.13, 1, ["vss", "rc1_n"],                   [((0,), "rc1", "jog")],         DEVICE_GAP),
        ("xg1n",  "nmos", 0.5,  0.13, 1, ["rc1_s", "g1x"],                   [((0,), "rc1_n", "jog")],       DEVICE_GAP),
        ("xz1n",  "nmos", 1.0,  0.13, 1, ["vss", "rc1_z"],                   [((0,), "rc1_s", "jog")],       DEVICE_GAP),
        ("xg1b",  "nmos", 2.0,  1.0,  1, ["g1x", "vss"],                     [((0,), "nbias", 0)],           DEVICE_GAP),
    ]),
    (31.7, [
        ("xon",   "nmos", 1.0,  0.13, 1, ["vss", "comp"],                    [((0,), "out2", "jog")],        DEVICE_GAP),
    ]),
    ("xr2p", [
        ("xr2n",  "nmos", 0.5,  0.13, 1, ["vss", "rc2_n"],                   [((0,), "rc2", "jog")],         DEVICE_GAP),
        ("xg2n",  "nmos", 0.5,  0.13, 1, ["rc2_s", "g2x"],                   [((0,), "rc2_n", "jog")],       DEVICE_GAP),
        ("xz2n",  "nmos", 1.0,  0.13, 1, ["vss", "rc2_z"],                   [((0,), "rc2_s", "jog")],       DEVICE_GAP),
        ("xg2b",  "nmos", 2.0,  1.0,  1, ["g2x", "vss"],                     [((0,), "nbias", 0)],           DEVICE_GAP),
        ("xn2",   "nmos", 2.0,  2.0,  4, ["m2", "vss", "out2", "vss", "m2"], [((0, 1, 2, 3), "m2", 0)],      DEVICE_GAP),
        ("xs2b",  "nmos", 0.3,  0.13, 1, ["c", "mid2"],                      [((0,), "rc2_s", "jog")],       DEVICE_GAP),
        ("xs2a",  "nmos", 0.3,  0.13, 1, ["mid2", "out2"],                   [((0,), "rc2_s", "jog")],       DEVICE_GAP),
        ("xs2r",  "nmos", 0.3,  0.13, 1, ["mid2", "vref"],                   [((0,), "rc2_z", "jog")],       DEVICE_GAP),
    ]),
]

UPPER = [
    (2.1, [
        ("xm1",   "pmos", 1.2,  0.5,  4, ["m1", "t1", "out1", "t1", "m1"],   [((0,), "vref", 0), ((1, 2), "b", 1), ((3,), "vref", 3)], WELL_GAP),
    ]),
    (8.5, [
        ("xt",    "pmos", 28.0, 1.0,  7, ["vdd", "t1", "vdd", "t1", "vdd", "t2", "vdd", "vc1"], [(tuple(range(7)), "pbias", 0)], DEVICE_GAP),
        ("xr1p",  "pmos", 1.0,  0.13, 1, ["vdd", "rc1_n"],                   [((0,), "rc1", "jog")],         DEVICE_GAP),
        ("xg1p",  "pmos", 1.0,  0.13, 1, ["vdd", "rc1_s"],                   [((0,), "rc1_n", "jog")],       DEVICE_GAP),
        ("xz1p",  "pmos", 0.3,  1.0,  1, ["vdd", "rc1_z"],                   [((0,), "rc1_s", 0)],           PLAIN_GAP),
        ("xcr",   "nmos", 8.0,  1.0,  2, ["vc1", "vref", "vc1"],             [((0, 1), "vc1", 0)],           DEVICE_GAP),
        ("xcl",   "nmos", 0.3,  4.0,  1, ["out1", "vdd"],                    [((0,), "vc1", 0)],             PLAIN_GAP),
        ("xop",   "pmos", 0.5,  0.5,  1, ["vdd", "comp"],                    [((0,), "out2", 0)],            DEVICE_GAP),
        ("xr2p",  "pmos", 1.0,  0.13, 1, ["vdd", "rc2_n"],                   [((0,), "rc2", "jog")],         DEVICE_GAP),
        ("xg2p",  "pmos", 1.0,  0.13, 1, ["vdd", "rc2_s"],                   [((0,), "rc2_n", "jog")],       DEVICE_GAP),
        ("xz2p",  "pmos", 0.3,  1.0,  1, ["vdd", "rc2_z"],                   [((0,), "rc2_s", 0)],           WELL_GAP),
        ("xm2",   "pmos", 4.0,  0.5,  4, ["m2", "t2", "out2", "t2", "m2"],   [((0,), "vref", 0), ((1, 2), "c", 1), ((3,), "vref", 3)], WELL_GAP),
    ]),
]

# NWells by the devices they cover and their net
WELLS = [
    (("xm1",),                        "t1"),
    (("xt", "xr1p", "xg1p", "xz1p"),  "vdd"),
    (("xop", "xr2p", "xg2p", "xz2p"), "vdd"),
    (("xm2",),                        "t2"),
]

# ----------------------------------------------------------------------------
# Capacitor array, 8 x 6 units of 50 fF
# ----------------------------------------------------------------------------
# Units of different nets sit 0.6 um apart in Metal5, the spacing for sheets
# wider than 5 um that run side by side for more than 10 um.
UNIT    = 5.7
MARGIN  = 0.6
PITCH   = 7.5
COLUMNS = 8
ROWS    = 6
ARRAY_X = (WIDTH - (COLUMNS - 1) * PITCH - UNIT - 2 * MARGIN) / 2
ARRAY_Y = 1.15
BRIDGE  = 1.64

# Roles as (top plate, bottom plate). An exit unit has both plates on one net
# and brings it down on Metal4. The delay capacitors stand in the ring, away
# from B and C. A row of dummies parts Cc from the limit and Cp rows, so that
# no top plate of B faces one of out1 or C. The open slot holds no unit.
ROLES = {
    "cc":        ("b",     "hold"),
    "limit":     ("out1",  "vss"),
    "cp":        ("c",     "out1"),
    "dummy":     ("vss",   "vss"),
    "exit_out1": ("out1",  "out1"),
    "exit_c":    ("c",     "c"),
    "delay1":    ("rc1_s", "vss"),
    "delay2":    ("rc2_s", "vss"),
    "open":      (None,    None),
}

PLAN = [
    "dummy   dummy   dummy   dummy   dummy      dummy   dummy   dummy",
    "dummy   cc      cc      cc      cc         cc      dummy   dummy",
    "open    cc      cc      cc      cc         cc      dummy   dummy",
    "dummy   dummy   dummy   dummy   dummy      dummy   dummy   dummy",
    "dummy   dummy   dummy   limit   limit      cp      cp      dummy",
    "delay1  dummy   dummy   dummy   exit_out1  exit_c  dummy   delay2",
]

CC_SPINE    = 1
HOLD_COLUMN = 3
B_EXIT_X    = 2.2


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def activ_width(length, fingers):
    return fingers * (length + 0.38) + 0.30


def via(drawing, cut, bottom, top, x, y, bottom_pad, top_pad):
    """One cut with a pad on each layer, pads given as (width, height)."""
    drawing.box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for layer, (width, height) in ((bottom, bottom_pad), (top, top_pad)):
        drawing.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def drop(drawing, x, start, track):
    """Metal4 from the array to a track, then Via3 and Via2 onto its Metal2."""
    drawing.box("Metal4", x - 0.15, min(start, track - 0.2), x + 0.15, max(start, track + 0.2))
    via(drawing, "Via3", "Metal3", "Metal4", x, track, (0.4, 0.4), (0.3, 0.4))
    via(drawing, "Via2", "Metal2", "Metal3", x, track, (0.29, 0.2), (0.4, 0.4))


def track_y(net):
    return TRACK_Y0 + TRACKS[net] * TRACK_PITCH


def unit_origin(column, row):
    return ARRAY_X + column * PITCH, ARRAY_Y + row * PITCH


def unit_role(column, row):
    return PLAN[ROWS - 1 - row].split()[column]


def square_box(column, row):
    x, y = unit_origin(column, row)
    return x, y, x + 2 * MARGIN + UNIT, y + 2 * MARGIN + UNIT


def plate_box(column, row):
    x1, y1, x2, y2 = square_box(column, row)
    inset = MARGIN + 0.33
    return x1 + inset, y1 + inset, x2 - inset, y2 - inset


def inside(column, row):
    return 0 <= column < COLUMNS and 0 <= row < ROWS


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
class Device:
    """An unrotated MOS PCell whose strips and gates face the channel."""

    def __init__(self, drawing, spec, x, band):
        name, cell, width, length, fingers, nets, gates, gap = spec
        self.name, self.nets, self.gate_groups, self.band = name, nets, gates, band
        height = width / fingers
        bottom = NMOS_TOP - height if band == "lower" else PMOS_BOTTOM
        self.box = (x, bottom, x + activ_width(length, fingers), bottom + height)
        placed = drawing.place(cell, {"w": f"{width}u", "l": f"{length}u", "ng": str(fingers)}, x, bottom)
        self.strips = sorted((box.left, box.right) for box in placed.shapes("Metal1"))
        self.gates = sorted((box.left, box.right) for box in placed.shapes("GatPoly"))
        if len(self.strips) != len(nets) or len(self.gates) != fingers:
            raise RuntimeError(f"{name}: the PCell drew {len(self.strips)} strips and {len(self.gates)} gates")
        jogged = any(contact == "jog" for _, _, contact in gates)
        self.next_x = self.box[2] + (0.40 if jogged else 0.0) + gap

    @property
    def edge(self):
        return self.box[3] if self.band == "lower" else self.box[1]

    @property
    def toward(self):
        return 1 if self.band == "lower" else -1

    def span(self, near, far):
        """y range between two distances from the Activ edge that faces the channel."""
        first, second = self.edge + self.toward * near, self.edge + self.toward * far
        return min(first, second), max(first, second)


def place_band(drawing, groups, band, others=None):
    devices = {}
    for x, specs in groups:
        if isinstance(x, str):
            x = others[x].box[0]
        for spec in specs:
            device = Device(drawing, spec, x, band)
            devices[device.name] = device
            x = device.next_x
    return devices


def gate_contact(drawing, device, fingers, contact):
    """Poly from the gates toward the channel, joined, and one contact.

    Returns the contact's x and the y where its stub starts."""
    gates = [device.gates[index] for index in fingers]
    if contact == "jog":
        x = device.box[2] + 0.25
        low, high = device.span(0, 0.26)
        for left, right in gates:
            drawing.box("GatPoly", left, low, right, high)
        low, high = device.span(0.10, 0.26)
        drawing.box("GatPoly", gates[0][0], low, x + 0.15, high)
        reach, bottom, top = 0.25, 0.10, 0.40
    else:
        left, right = device.gates[contact]
        x = (left + right) / 2
        low, high = device.span(0, 0.50)
        for first, last in gates:
            drawing.box("GatPoly", first, low, last, high)
        low, high = device.span(0.20, 0.50)
        drawing.box("GatPoly", gates[0][0], low, gates[-1][1], high)
        reach, bottom, top = 0.35, 0.20, 0.50
    low, high = device.span(bottom, top)
    drawing.box("GatPoly", x - 0.15, low, x + 0.15, high)
    low, high = device.span(reach - 0.08, reach + 0.08)
    drawing.box("Cont", x - 0.08, low, x + 0.08, high)
    low, high = device.span(reach - 0.13, reach + 0.13)
    drawing.box("Metal1", x - 0.08, low, x + 0.08, high)
    return x, device.edge + device.toward * reach


def connect_band(drawing, devices, rail_net, rail_edge, pins):
    """Strips on the band's rail run straight to it, the rest join the channel."""
    for device in devices.values():
        for (left, right), net in zip(device.strips, device.nets):
            if net == rail_net:
                y = device.box[1] if device.band == "lower" else device.box[3]
                drawing.box("Metal1", left, min(y, rail_edge) - 0.05, right, max(y, rail_edge) + 0.05)
            else:
                pins.append((net, (left + right) / 2, device.edge - device.toward * 0.05))
        for fingers, net, contact in device.gate_groups:
            x, y = gate_contact(drawing, device, fingers, contact)
            pins.append((net, x, y))


def draw_wells(drawing, upper):
    for names, net in WELLS:
        boxes = [upper[name].box for name in names]
        left, right = min(box[0] for box in boxes), max(box[2] for box in boxes)
        top = max(box[3] for box in boxes)
        if net == "vdd":
            tap = (left + 0.1, VDD_RAIL[0] + 0.2, right - 0.1, VDD_RAIL[1] - 0.2)
        else:
            # The pair's source strips rise to a tap bar above it.
            pair = upper[names[0]]
            sources = [strip for strip, strip_net in zip(pair.strips, pair.nets) if strip_net == net]
            tap = (sources[0][0] - 0.1, top + 0.5, sources[-1][1] + 0.1, top + 0.9)
            for strip_left, strip_right in sources:
                drawing.box("Metal1", strip_left, top - 0.05, strip_right, tap[1] + 0.1)
            drawing.box("Metal1", *tap)
        drawing.box("Activ", *tap)
        drawing.contacts(tap[0] + 0.07, tap[1] + 0.07, tap[2] - 0.07, tap[3] - 0.07)
        drawing.box("NWell", left - 0.31, PMOS_BOTTOM - 0.31, right + 0.31, tap[3] + 0.24)


def draw_channel(drawing, pins, drops):
    """Metal1 stubs up or down to their tracks, and the Metal2 tracks."""
    spans = {}
    for net, x, y in pins:
        track = track_y(net)
        drawing.box("Metal1", x - 0.08, min(y, track), x + 0.08, max(y, track))
        spans.setdefault(net, []).append(x)

    # Stubs of one net closer than a via pitch share one via.
    for net, xs in spans.items():
        y = track_y(net)
        xs = sorted(xs)
        clusters = [[xs[0]]]
        for x in xs[1:]:
            if x - clusters[-1][-1] < 0.45:
                clusters[-1].append(x)
            else:
                clusters.append([x])
        for cluster in clusters:
            drawing.box("Metal1", cluster[0] - 0.105, y - 0.145, cluster[-1] + 0.105, y + 0.145)
            via(drawing, "Via1", "Metal1", "Metal2", cluster[0], y, (0.21, 0.29), (0.29, 0.2))

    for net, x in drops:
        spans.setdefault(net, []).append(x)
    for net, xs in spans.items():
        y, middle = track_y(net), (min(xs) + max(xs)) / 2
        left, right = min(min(xs) - 0.145, middle - 0.5), max(max(xs) + 0.145, middle + 0.5)
        drawing.box("Metal2", left, y - 0.1, right, y + 0.1)
    return spans


# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
def bottom_net(column, row):
    return ROLES[unit_role(column, row)][1]


def top_net(column, row):
    return ROLES[unit_role(column, row)][0]


def sheet(column, row):
    """The Metal5 sheet a unit belongs to; exit units stay islands."""
    if not inside(column, row):
        return None
    role = unit_role(column, row)
    return role if role.startswith("exit") else bottom_net(column, row)


def draw_array(drawing, drops):
    for column in range(COLUMNS):
        for row in range(ROWS):
            if unit_role(column, row) != "open":
                drawing.place("cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"}, *unit_origin(column, row))

    # Bottom plates
    gap = PITCH - UNIT - 2 * MARGIN
    for column in range(COLUMNS):
        for row in range(ROWS):
            x1, y1, x2, y2 = square_box(column, row)
            net = sheet(column, row)
            if net is None or net.startswith("exit"):
                continue
            if sheet(column + 1, row) == net:
                drawing.box("Metal5", x2, y1, x2 + gap, y2)
            if sheet(column, row + 1) == net:
                drawing.box("Metal5", x1, y2, x2, y2 + gap)
            if sheet(column + 1, row) == sheet(column, row + 1) == sheet(column + 1, row + 1) == net:
                drawing.box("Metal5", x2, y2, x2 + gap, y2 + gap)

    # Top plates, along rows and up one spine column of Cc
    span = PITCH - (UNIT + 2 * MARGIN - 2 * (MARGIN + 0.33))
    for column in range(COLUMNS):
        for row in range(ROWS):
            net = top_net(column, row)
            x1, y1, x2, y2 = plate_box(column, row)
            if net in ("vss", None):
                continue
            if inside(column + 1, row) and top_net(column + 1, row) == net:
                middle = (y1 + y2) / 2
                drawing.box("TopMetal1", x2, middle - BRIDGE / 2, x2 + span, middle + BRIDGE / 2)
            vertical = unit_role(column, row) != "cc" or column == CC_SPINE
            if inside(column, row + 1) and top_net(column, row + 1) == net and vertical:
                middle = (x1 + x2) / 2
                drawing.box("TopMetal1", middle - BRIDGE / 2, y2, middle + BRIDGE / 2, y2 + span)

    # Dummy top plates
    # Units on the sides and the bottom tie their top plate to their own
    # Metal5 in the margin on the outer side, where no other top plate is
    # near. The top row and the dummies inside the ring tie in the gap to a
    # neighbour, so the top edge stays at the Metal5.
    def gap_tie(column, row, step):
        x1, y1, x2, y2 = plate_box(column, row)
        start = x2 if step > 0 else x1 - span
        middle = (y1 + y2) / 2
        drawing.box("TopMetal1", start, middle - BRIDGE / 2, start + span, middle + BRIDGE / 2)
        drawing.box("TopVia1", start + span / 2 - 0.21, middle - 0.21, start + span / 2 + 0.21, middle + 0.21)

    exits = {}
    for column in range(COLUMNS):
        for row in range(ROWS):
            role = unit_role(column, row)
            inner = 0 < column < COLUMNS - 1 and 0 < row < ROWS - 1
            if role in ("delay1", "delay2", "open") or (inner and role != "dummy"):
                continue
            if inner:
                gap_tie(column, row, 1 if unit_role(column + 1, row) == "dummy" else -1)
                continue
            if row == ROWS - 1 and 0 < column < COLUMNS - 1:
                gap_tie(column, row, -1)
                continue
            x1, y1, x2, y2 = plate_box(column, row)
            if row == 0:
                via_x, via_y = (x1 + x2) / 2, y1 - 0.33 - 0.26
                drawing.box("TopMetal1", via_x - BRIDGE / 2, via_y - 0.63, via_x + BRIDGE / 2, y2)
            else:
                via_x = x1 - 0.33 - 0.26 if column == 0 else x2 + 0.33 + 0.26
                via_y = (y1 + y2) / 2
                drawing.box("TopMetal1", min(via_x - 0.63, x1), via_y - BRIDGE / 2, max(via_x + 0.63, x2), via_y + BRIDGE / 2)
            drawing.box("TopVia1", via_x - 0.21, via_y - 0.21, via_x + 0.21, via_y + 0.21)
            if role.startswith("exit"):
                exits[top_net(column, row)] = (via_x, via_y)

    # Delay capacitors
    # The top plate reaches past the array onto a Metal5 island of its own,
    # which the driver line leaves from.
    for column in range(COLUMNS):
        role = unit_role(column, 0)
        if not role.startswith("delay"):
            continue
        x1, y1, x2, y2 = plate_box(column, 0)
        via_x, via_y = (x1 + x2) / 2, unit_origin(column, 0)[1] - 0.21 - 0.31
        drawing.box("Metal5", via_x - 0.31, via_y - 0.31, via_x + 0.31, via_y + 0.31)
        drawing.box("TopVia1", via_x - 0.21, via_y - 0.21, via_x + 0.21, via_y + 0.21)
        drawing.box("TopMetal1", via_x - BRIDGE / 2, via_y - 0.63, via_x + BRIDGE / 2, y2)
        exits[top_net(column, 0)] = (via_x, via_y)

    # B's exit
    # Cc's top plate reaches into the open slot, onto a Metal5 island over B's
    # track. An exit unit there had a vss dummy above and below it.
    for column in range(COLUMNS):
        for row in range(ROWS):
            if unit_role(column, row) != "open":
                continue
            plate_x = plate_box(column + 1, row)[0]
            via_y = (plate_box(column, row)[1] + plate_box(column, row)[3]) / 2
            drawing.box("TopMetal1", B_EXIT_X - 0.63, via_y - BRIDGE / 2, plate_x, via_y + BRIDGE / 2)
            drawing.box("Metal5", B_EXIT_X - 0.31, via_y - 0.31, B_EXIT_X + 0.31, via_y + 0.31)
            drawing.box("TopVia1", B_EXIT_X - 0.21, via_y - 0.21, B_EXIT_X + 0.21, via_y + 0.21)
            exits["b"] = (B_EXIT_X, via_y)

    # Down to the channel
    # B comes down in Metal2, which under the vss sheets carries about 40%
    # less capacitance per um than Metal4.
    for net, (x, y) in exits.items():
        via(drawing, "Via4", "Metal4", "Metal5", x, y, (0.3, 0.3), (0.29, 0.29))
        if net == "b":
            # Metal4 square for its 0.144 um2 minimum area
            via(drawing, "Via3", "Metal3", "Metal4", x, y, (0.4, 0.4), (0.4, 0.4))
            via(drawing, "Via2", "Metal2", "Metal3", x, y, (0.29, 0.2), (0.4, 0.4))
            drawing.box("Metal2", x - 0.1, track_y(net), x + 0.1, y)
        else:
            drop(drawing, x, y, track_y(net))
        drops.append((net, x))

    # Cp's bottom plate to the out1 exit
    exit_square = square_box(PLAN[-1].split().index("exit_out1"), 0)
    cp_square = square_box(PLAN[-2].split().index("cp"), 1)
    corner_x, corner_y = exit_square[2] - 0.45, exit_square[3] - 0.45
    target_x, target_y = cp_square[0] + 0.6, cp_square[1] + 0.45
    for x, y in ((corner_x, corner_y), (target_x, target_y)):
        via(drawing, "Via4", "Metal4", "Metal5", x, y, (0.3, 0.3), (0.29, 0.29))
    drawing.box("Metal4", corner_x - 0.15, corner_y - 0.15, corner_x + 0.15, target_y + 0.15)
    drawing.box("Metal4", corner_x - 0.15, target_y - 0.15, target_x + 0.15, target_y + 0.15)

    # hold, from Cc's bottom plate to the top edge
    hold_x = (plate_box(HOLD_COLUMN, 0)[0] + plate_box(HOLD_COLUMN, 0)[2]) / 2
    hold_y = square_box(HOLD_COLUMN, ROWS - 2)[3] - 0.4
    top_edge = square_box(HOLD_COLUMN, ROWS - 1)[3]
    via(drawing, "Via4", "Metal4", "Metal5", hold_x, hold_y, (0.3, 0.3), (0.29, 0.29))
    drawing.box("Metal4", hold_x - 0.15, hold_y - 0.15, hold_x + 0.15, top_edge)
    drawing.label("Metal4", "hold", hold_x, top_edge - 0.3)

    # vss straps at both edges, from the rail to the ring
    ring_y, ring_top = square_box(0, 0)[1], square_box(0, 0)[3]
    rail_y = sum(VSS_RAIL) / 2
    for x1 in (0, WIDTH - STRAP):
        centre = x1 + STRAP / 2
        drawing.box("Metal3", x1, 0, x1 + STRAP, ring_top)
        drawing.box("Metal5", max(x1 - 0.3, 0), ring_y, min(x1 + STRAP + 0.3, WIDTH), ring_top)
        drawing.box("Metal2", centre - 0.5, rail_y - 0.25, centre + 0.5, rail_y + 0.25)
        drawing.box("Metal4", centre - 0.5, ring_y + 2.6, centre + 0.5, ring_y + 3.9)
        for offset in (-0.25, 0.25):
            x = centre + offset
            for cut in ("Via1", "Via2"):
                drawing.box(cut, x - 0.095, rail_y - 0.095, x + 0.095, rail_y + 0.095)
            for y in (ring_y + 3.0, ring_y + 3.5):
                for cut in ("Via3", "Via4"):
                    drawing.box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
def main():
    drawing = Drawing("comparator")
    pins = []
    drops = []

    # Rails and substrate tie
    for bottom, top in (VSS_RAIL, VDD_RAIL):
        drawing.box("Metal1", 0, bottom, WIDTH, top)
    drawing.box("Activ", 1.6, 0.2, WIDTH - 1.6, 0.6)
    drawing.box("pSD", 1.57, 0.17, WIDTH - 1.57, 0.63)
    drawing.contacts(1.67, 0.27, WIDTH - 1.67, 0.53)

    # Devices
    upper = place_band(drawing, UPPER, "upper")
    lower = place_band(drawing, LOWER, "lower", upper)
    connect_band(drawing, lower, "vss", VSS_RAIL[1], pins)
    connect_band(drawing, upper, "vdd", VDD_RAIL[0], pins)
    draw_wells(drawing, upper)

    # Array and channel
    draw_array(drawing, drops)
    spans = draw_channel(drawing, pins, drops)

    # Ports
    for net in ("vref", "comp", "rc1", "rc2", "nbias", "pbias"):
        drawing.label("Metal2", net, (min(spans[net]) + max(spans[net])) / 2, track_y(net))
    drawing.label("Metal1", "vdd", WIDTH / 2, sum(VDD_RAIL) / 2)
    drawing.label("Metal1", "vss", WIDTH / 2, sum(VSS_RAIL) / 2)

    box = drawing.top.dbbox()
    if abs(box.width() - WIDTH) > 1e-6 or abs(box.left) > 1e-6:
        raise RuntimeError(f"the cell spans {box}, not 0 to {WIDTH} um")
    drawing.write(OUTPUT)
    print(f"comparator: {box.width():.2f} x {box.height():.2f} um, written to {OUTPUT}")


main()
