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
# The core tier holds both stages and the clamp, with nmos below a channel
# of Metal2 tracks and pmos and the clamp's replica above it. The output
# stage is a second tier mirrored on the vdd rail (pmos, channel, nmos and a
# vss rail of its own) and lies under the dummy row. The capacitor array
# covers both tiers.
VSS_RAIL    = (0.0, 0.8)
NMOS_TOP    = 3.3
TRACK_Y0    = 4.3
TRACK_PITCH = 0.5
STRAP       = 1.2

DEVICE_GAP = 0.3
WELL_GAP   = 2.5
PLAIN_GAP  = 0.8

# Tracks, counted up from the nmos side. A stub from the nmos band must end
# below every stub from the pmos band that it passes within 0.4 um. B takes
# the top track, so that its stub from the pair runs beside out1's for under
# 1 um.
CORE_TRACKS = {
    "mid1":  0, "rc1":   0, "g1x":   0, "rc2":   0, "g2x":   0, "mid2":  0,
    "rc1_n": 1, "nbias": 1,
    "rc1_z": 2, "rc2_n": 2, "rc2_z": 2,
    "rc1_s": 3, "rc2_s": 3,
    "out1":  4,
    "out2":  5,
    "m1":    6, "m2":    6,
    "vref":  7,
    "t1":    8, "vc1":   8, "c":     8,
    "t2":    9,
    "b":     10, "pbias": 10, "d1":    10,
}

PMOS_BOTTOM = TRACK_Y0 + max(CORE_TRACKS.values()) * TRACK_PITCH + 1.0
VDD_RAIL    = (PMOS_BOTTOM + 4.4, PMOS_BOTTOM + 5.2)

# Output tier, counted up from its pmos side
OUTPUT_TRACKS = {
    "pbias": 0,
    "o3":    1,
    "o4":    2, "out2": 2,
    "comp":  3,
}

OUTPUT_PMOS_TOP    = VDD_RAIL[1] + 1.8
OUTPUT_TRACK_Y0    = OUTPUT_PMOS_TOP + 1.0
OUTPUT_NMOS_BOTTOM = OUTPUT_TRACK_Y0 + max(OUTPUT_TRACKS.values()) * TRACK_PITCH + 1.0
OUTPUT_VSS_RAIL    = (OUTPUT_NMOS_BOTTOM + 1.0, OUTPUT_NMOS_BOTTOM + 1.8)

# Metal3 risers from the core channel to the output one
RISERS = {"pbias": 21.0, "out2": 43.6}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Each group starts at an x, or at the x of a device in the band across the
# channel so that both halves of a driver line up. A device is: name, cell,
# w, l, fingers, the net of each strip from the left, its gate groups and the
# gap after it. A gate group joins fingers in poly and is contacted over one
# of them, or past the last strip ("jog") where the gate is too short to hold
# a contact.
CORE_LOWER = [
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
        ("xcg",   "nmos", 0.3,  4.0,  1, ["out1", "d1"],                     [((0,), "vc1", 0)],             DEVICE_GAP),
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

CORE_UPPER = [
    (2.1, [
        ("xm1",   "pmos", 1.2,  0.5,  4, ["m1", "t1", "out1", "t1", "m1"],   [((0,), "vref", 0), ((1, 2), "b", 1), ((3,), "vref", 3)], WELL_GAP),
    ]),
    (10.75, [
        ("xt",    "pmos", 28.0, 1.0,  7, ["vdd", "t1", "vdd", "t1", "vdd", "t2", "vdd", "vc1"], [(tuple(range(7)), "pbias", 0)], DEVICE_GAP),
        ("xcs",   "pmos", 0.4,  1.0,  1, ["vdd", "d1"],                      [((0,), "pbias", 0)],           DEVICE_GAP),
        ("xcp",   "pmos", 1.0,  0.5,  1, ["out1", "vdd"],                    [((0,), "d1", 0)],              DEVICE_GAP),
    ]),
    (24.5, [
        ("xr1p",  "pmos", 1.0,  0.13, 1, ["vdd", "rc1_n"],                   [((0,), "rc1", "jog")],         DEVICE_GAP),
        ("xg1p",  "pmos", 1.0,  0.13, 1, ["vdd", "rc1_s"],                   [((0,), "rc1_n", "jog")],       DEVICE_GAP),
        ("xz1p",  "pmos", 0.3,  1.0,  1, ["vdd", "rc1_z"],                   [((0,), "rc1_s", 0)],           PLAIN_GAP),
        ("xcr",   "nmos", 8.0,  1.0,  2, ["vc1", "vref", "vc1"],             [((0, 1), "vc1", 0)],           PLAIN_GAP),
    ]),
    (36.0, [
        ("xr2p",  "pmos", 1.0,  0.13, 1, ["vdd", "rc2_n"],                   [((0,), "rc2", "jog")],         DEVICE_GAP),
        ("xg2p",  "pmos", 1.0,  0.13, 1, ["vdd", "rc2_s"],                   [((0,), "rc2_n", "jog")],       DEVICE_GAP),
        ("xz2p",  "pmos", 0.3,  1.0,  1, ["vdd", "rc2_z"],                   [((0,), "rc2_s", 0)],           WELL_GAP),
        ("xm2",   "pmos", 4.0,  0.5,  4, ["m2", "t2", "out2", "t2", "m2"],   [((0,), "vref", 0), ((1, 2), "c", 1), ((3,), "vref", 3)], WELL_GAP),
    ]),
]

OUTPUT_LOWER = [
    (36.0, [
        ("xos",   "pmos", 1.0,  1.0,  1, ["o3", "vdd"],                      [((0,), "pbias", 0)],           DEVICE_GAP),
    ]),
    ("xb1n", [
        ("xb1p",  "pmos", 0.6,  0.13, 1, ["vdd", "o4"],                      [((0,), "o3", "jog")],          DEVICE_GAP),
        ("xb2p",  "pmos", 1.0,  0.13, 1, ["vdd", "comp"],                    [((0,), "o4", "jog")],          DEVICE_GAP),
    ]),
]

OUTPUT_UPPER = [
    (36.0, [
        ("xon",   "nmos", 0.15, 8.0,  1, ["vss", "o3"],                      [((0,), "out2", 0)],            DEVICE_GAP),
        ("xb1n",  "nmos", 0.3,  0.13, 1, ["vss", "o4"],                      [((0,), "o3", "jog")],          DEVICE_GAP),
        ("xb2n",  "nmos", 0.5,  0.13, 1, ["vss", "comp"],                    [((0,), "o4", "jog")],          DEVICE_GAP),
    ]),
]

# NWells by the devices they cover and their net
WELLS = [
    (("xm1",),                                      "t1"),
    (("xt", "xcs", "xcp", "xr1p", "xg1p", "xz1p"),  "vdd"),
    (("xr2p", "xg2p", "xz2p"),                      "vdd"),
    (("xm2",),                                      "t2"),
    (("xos", "xb1p", "xb2p"),                       "vdd"),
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
# and brings it down on Metal4. The delay capacitors and the clamp unit stand
# in the ring, away from B and C, and the clamp unit shares the out1 exit's
# Metal5. A row of dummies parts Cc from the limit and Cp rows, so that no
# top plate of B faces one of out1 or C. The open slot holds no unit.
ROLES = {
    "cc":        ("b",     "hold"),
    "limit":     ("out1",  "vss"),
    "cp":        ("c",     "out1"),
    "dummy":     ("vss",   "vss"),
    "exit_out1": ("out1",  "out1"),
    "exit_c":    ("c",     "c"),
    "delay1":    ("rc1_s", "vss"),
    "delay2":    ("rc2_s", "vss"),
    "clamp":     ("d1",    "out1"),
    "open":      (None,    None),
}

PLAN = [
    "dummy   dummy   dummy   dummy   dummy      dummy   dummy   dummy",
    "dummy   cc      cc      cc      cc         cc      dummy   dummy",
    "open    cc      cc      cc      cc         cc      dummy   dummy",
    "dummy   dummy   dummy   dummy   dummy      dummy   dummy   dummy",
    "dummy   dummy   dummy   limit   limit      cp      cp      dummy",
    "delay1  dummy   dummy   clamp   exit_out1  exit_c  dummy   delay2",
]

CC_SPINE    = 1
HOLD_COLUMN = 3
B_EXIT_X    = 2.2


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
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


def riser(drawing, x, low, high):
    """Metal3 between two tracks, with Via2 onto the Metal2 of each."""
    drawing.box("Metal3", x - 0.15, low, x + 0.15, high)
    for y in (low, high):
        via(drawing, "Via2", "Metal2", "Metal3", x, y, (0.29, 0.2), (0.4, 0.4))


class Channel:
    """Metal2 tracks at a fixed pitch, counted up from the lower band."""

    def __init__(self, bottom, tracks):
        self.bottom, self.tracks = bottom, tracks

    def y(self, net):
        return self.bottom + self.tracks[net] * TRACK_PITCH


CORE_CHANNEL   = Channel(TRACK_Y0, CORE_TRACKS)
OUTPUT_CHANNEL = Channel(OUTPUT_TRACK_Y0, OUTPUT_TRACKS)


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
    """An unrotated MOS PCell whose strips and gates face a channel.

    toward is 1 for a device below its channel and -1 for one above it."""

    def __init__(self, drawing, spec, x, edge, toward):
        name, cell, width, length, fingers, nets, gates, gap = spec
        self.name, self.nets, self.gate_groups = name, nets, gates
        self.edge, self.toward = edge, toward
        # Fingers under 0.3 um get dog-bone ends 0.3 um wide.
        height = max(width / fingers, 0.3)
        bottom = edge - height if toward > 0 else edge
        placed = drawing.place(cell, {"w": f"{width}u", "l": f"{length}u", "ng": str(fingers)}, x, bottom)
        active = placed.bbox("Activ")
        self.box = (active.left, active.bottom, active.right, active.top)
        self.strips = sorted((box.left, box.right) for box in placed.shapes("Metal1"))
        self.gates = sorted((box.left, box.right) for box in placed.shapes("GatPoly"))
        if len(self.strips) != len(nets) or len(self.gates) != fingers:
            raise RuntimeError(f"{name}: the PCell drew {len(self.strips)} strips and {len(self.gates)} gates")
        jogged = any(contact == "jog" for _, _, contact in gates)
        self.next_x = self.box[2] + (0.40 if jogged else 0.0) + gap

    @property
    def far(self):
        """y of the Activ edge on the rail side."""
        return self.box[1] if self.toward > 0 else self.box[3]

    def span(self, near, far):
        """y range between two distances from the Activ edge that faces the channel."""
        first, second = self.edge + self.toward * near, self.edge + self.toward * far
        return min(first, second), max(first, second)


def place_band(drawing, groups, edge, toward, others=None):
    devices = {}
    for x, specs in groups:
        if isinstance(x, str):
            x = others[x].box[0]
        for spec in specs:
            device = Device(drawing, spec, x, edge, toward)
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
                y = device.far
                drawing.box("Metal1", left, min(y, rail_edge) - 0.05, right, max(y, rail_edge) + 0.05)
            else:
                pins.append((net, (left + right) / 2, device.edge - device.toward * 0.05))
        for fingers, net, contact in device.gate_groups:
            x, y = gate_contact(drawing, device, fingers, contact)
            pins.append((net, x, y))


def draw_wells(drawing, devices):
    rail_taps = []
    for names, net in WELLS:
        boxes = [devices[name].box for name in names]
        left, right = min(box[0] for box in boxes), max(box[2] for box in boxes)
        bottom, top = min(box[1] for box in boxes), max(box[3] for box in boxes)
        if net == "vdd":
            tap = (left + 0.1, VDD_RAIL[0] + 0.2, right - 0.1, VDD_RAIL[1] - 0.2)
            rail_taps.append([tap[0], tap[2]])
        else:
            # The pair's source strips rise to a tap bar above it.
            pair = devices[names[0]]
            sources = [strip for strip, strip_net in zip(pair.strips, pair.nets) if strip_net == net]
            tap = (sources[0][0] - 0.1, top + 0.5, sources[-1][1] + 0.1, top + 0.9)
            for strip_left, strip_right in sources:
                drawing.box("Metal1", strip_left, top - 0.05, strip_right, tap[1] + 0.1)
            drawing.box("Metal1", *tap)
            drawing.box("Activ", *tap)
            drawing.contacts(tap[0] + 0.07, tap[1] + 0.07, tap[2] - 0.07, tap[3] - 0.07)
        low, high = min(bottom - 0.31, tap[1] - 0.24), max(top + 0.31, tap[3] + 0.24)
        drawing.box("NWell", left - 0.31, low, right + 0.31, high)

    # Wells of both tiers that share a stretch of the vdd rail share its tap,
    # because two contact grids laid over each other merge into bars.
    rail_taps.sort()
    merged = [rail_taps[0]]
    for left, right in rail_taps[1:]:
        if left <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], right)
        else:
            merged.append([left, right])
    for left, right in merged:
        drawing.box("Activ", left, VDD_RAIL[0] + 0.2, right, VDD_RAIL[1] - 0.2)
        drawing.contacts(left + 0.07, VDD_RAIL[0] + 0.27, right - 0.07, VDD_RAIL[1] - 0.27)


def substrate_tie(drawing, left, right, rail):
    drawing.box("Activ", left, rail[0] + 0.2, right, rail[1] - 0.2)
    drawing.box("pSD", left - 0.03, rail[0] + 0.17, right + 0.03, rail[1] - 0.17)
    drawing.contacts(left + 0.07, rail[0] + 0.27, right - 0.07, rail[1] - 0.27)


def draw_channel(drawing, channel, pins, drops):
    """Metal1 stubs up or down to their tracks, and the Metal2 tracks."""
    spans = {}
    for net, x, y in pins:
        track = channel.y(net)
        drawing.box("Metal1", x - 0.08, min(y, track), x + 0.08, max(y, track))
        spans.setdefault(net, []).append(x)

    # Stubs of one net closer than a via pitch share one via.
    for net, xs in spans.items():
        y = channel.y(net)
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
        y, middle = channel.y(net), (min(xs) + max(xs)) / 2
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
    """The net of the Metal5 sheet a unit belongs to."""
    return bottom_net(column, row) if inside(column, row) else None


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
            if net is None:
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
            if role in ("delay1", "delay2", "clamp", "open") or (inner and role != "dummy"):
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

    # Delay capacitors and the clamp unit
    # The top plate reaches past the array onto a Metal5 island of its own,
    # which its line leaves from.
    for column in range(COLUMNS):
        role = unit_role(column, 0)
        if not (role.startswith("delay") or role == "clamp"):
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
            drawing.box("Metal2", x - 0.1, CORE_CHANNEL.y(net), x + 0.1, y)
        else:
            drop(drawing, x, y, CORE_CHANNEL.y(net))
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
    core_pins, output_pins = [], []
    core_drops, output_drops = [], []

    # Core rails and substrate tie
    for bottom, top in (VSS_RAIL, VDD_RAIL):
        drawing.box("Metal1", 0, bottom, WIDTH, top)
    substrate_tie(drawing, 1.6, WIDTH - 1.6, VSS_RAIL)

    # Devices
    upper = place_band(drawing, CORE_UPPER, PMOS_BOTTOM, -1)
    lower = place_band(drawing, CORE_LOWER, NMOS_TOP, 1, upper)
    output_upper = place_band(drawing, OUTPUT_UPPER, OUTPUT_NMOS_BOTTOM, -1)
    output_lower = place_band(drawing, OUTPUT_LOWER, OUTPUT_PMOS_TOP, 1, output_upper)
    connect_band(drawing, lower, "vss", VSS_RAIL[1], core_pins)
    connect_band(drawing, upper, "vdd", VDD_RAIL[0], core_pins)
    connect_band(drawing, output_lower, "vdd", VDD_RAIL[1], output_pins)
    connect_band(drawing, output_upper, "vss", OUTPUT_VSS_RAIL[0], output_pins)
    draw_wells(drawing, {**upper, **output_lower})

    # Output vss rail
    # It is tied down to the dummy row's Metal5 in the gap between two
    # columns, where the sheet is bridged and no MIM lies.
    output = {**output_lower, **output_upper}.values()
    left = min(device.box[0] for device in output) - 1.0
    right = max(device.box[2] for device in output) + 1.0
    drawing.box("Metal1", left, OUTPUT_VSS_RAIL[0], right, OUTPUT_VSS_RAIL[1])
    substrate_tie(drawing, left + 0.3, right - 0.3, OUTPUT_VSS_RAIL)
    tie_y = sum(OUTPUT_VSS_RAIL) / 2
    row = int((tie_y - ARRAY_Y) // PITCH)
    gap = PITCH - UNIT - 2 * MARGIN
    column = min(range(COLUMNS - 1), key=lambda column: abs(square_box(column, row)[2] - (left + right) / 2))
    tie_x = square_box(column, row)[2] + gap / 2
    if unit_role(column, row) != "dummy" or unit_role(column + 1, row) != "dummy" or tie_y > square_box(column, row)[3] - 0.3:
        raise RuntimeError(f"the output vss tie at ({tie_x:.2f}, {tie_y:.2f}) is not under a dummy sheet")
    via(drawing, "Via1", "Metal1", "Metal2", tie_x, tie_y, (0.29, 0.29), (0.4, 0.4))
    via(drawing, "Via2", "Metal2", "Metal3", tie_x, tie_y, (0.4, 0.4), (0.4, 0.4))
    via(drawing, "Via3", "Metal3", "Metal4", tie_x, tie_y, (0.4, 0.4), (0.4, 0.4))
    via(drawing, "Via4", "Metal4", "Metal5", tie_x, tie_y, (0.4, 0.4), (0.29, 0.29))

    # Array, risers and channels
    draw_array(drawing, core_drops)
    for net, x in RISERS.items():
        riser(drawing, x, CORE_CHANNEL.y(net), OUTPUT_CHANNEL.y(net))
        core_drops.append((net, x))
        output_drops.append((net, x))
    spans = draw_channel(drawing, CORE_CHANNEL, core_pins, core_drops)
    output_spans = draw_channel(drawing, OUTPUT_CHANNEL, output_pins, output_drops)

    # Ports
    for net in ("vref", "rc1", "rc2", "nbias", "pbias"):
        drawing.label("Metal2", net, (min(spans[net]) + max(spans[net])) / 2, CORE_CHANNEL.y(net))
    drawing.label("Metal2", "comp", (min(output_spans["comp"]) + max(output_spans["comp"])) / 2, OUTPUT_CHANNEL.y("comp"))
    drawing.label("Metal1", "vdd", WIDTH / 2, sum(VDD_RAIL) / 2)
    drawing.label("Metal1", "vss", WIDTH / 2, sum(VSS_RAIL) / 2)

    box = drawing.top.dbbox()
    if abs(box.width() - WIDTH) > 1e-6 or abs(box.left) > 1e-6:
        raise RuntimeError(f"the cell spans {box}, not 0 to {WIDTH} um")
    drawing.write(OUTPUT)
    print(f"comparator: {box.width():.2f} x {box.height():.2f} um, written to {OUTPUT}")


main()
