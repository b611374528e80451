# ============================================================================
# sample_hold.py  Layout of the sample switch and storage array
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import Drawing  # noqa: E402

OUTPUT = "build/gds/sample_hold.gds"

WIDTH = 60.0

# ----------------------------------------------------------------------------
# Floor plan, um
# ----------------------------------------------------------------------------
VSS_RAIL    = (0.0, 0.8)
VDD_HV_RAIL = (7.6, 8.4)
VDD_RAIL    = (9.0, 9.8)
STRAP       = 1.2

NMOS_Y = 1.4
PMOS_Y = 5.6

TRACKS = {"sample": 3.25, "sample_n": 3.85, "hold_n": 4.45, "track": 5.05}
TRACK_WIDTH = 0.3
HOLD_BAR = 2.5

STUB = 0.3

# Storage array, 7 x 6 units with the 20 units of Cs inside a ring of dummies.
# The dummy row at the bottom lies over the devices, which use no metal above
# Metal3 there.
UNIT    = 5.7
MARGIN  = 0.6
PITCH   = 7.6
COLUMNS = 7
ROWS    = 6
ARRAY_X = (WIDTH - (COLUMNS - 1) * PITCH - UNIT - 2 * MARGIN) / 2
ARRAY_Y = 5.7
BRIDGE  = 1.64
HOLD_COLUMN = 1


def transistor(drawing, cell, width, length, x, y, source_below):
    """A one-finger MOS with its gate horizontal, contacted on the right.

    Returns the source and drain strips and the gate's Metal1 pad."""
    device = drawing.place(cell, {"w": f"{width}u", "l": f"{length}u", "ng": "1"}, x, y, 90 if source_below else 270)
    lower, upper = sorted(device.shapes("Metal1"), key=lambda box: box.bottom)
    gate = device.bbox("GatPoly")
    middle = (gate.bottom + gate.top) / 2
    right = x + width

    # Gate contact
    drawing.box("GatPoly", right, gate.bottom, right + 0.5, gate.top)
    drawing.box("GatPoly", right + 0.2, middle - 0.15, right + 0.5, middle + 0.15)
    drawing.box("Cont", right + 0.27, middle - 0.08, right + 0.43, middle + 0.08)
    drawing.box("Metal1", right + 0.2, middle - 0.15, right + 0.5, middle + 0.15)

    source, drain = (lower, upper) if source_below else (upper, lower)
    return {"source": source, "drain": drain, "gate": (right + 0.2, right + 0.5, middle)}


def stub(drawing, x1, x2, y1, y2):
    drawing.box("Metal1", x1, min(y1, y2), x2, max(y1, y2))


def drop(drawing, x, net):
    """Via1 from a Metal1 stub onto a track."""
    drawing.via("Metal1", "Metal2", x, TRACKS[net])


def unit_origin(column, row):
    return ARRAY_X + column * PITCH, ARRAY_Y + row * PITCH


def plate_box(column, row):
    x, y = unit_origin(column, row)
    inset = MARGIN + 0.33
    return x + inset, y + inset, x + MARGIN * 2 + UNIT - inset, y + MARGIN * 2 + UNIT - inset


def main():
    drawing = Drawing("sample_hold")

    # ------------------------------------------------------------------------
    # Rails and substrate tie
    # ------------------------------------------------------------------------
    for bottom, top in (VSS_RAIL, VDD_HV_RAIL, VDD_RAIL):
        drawing.box("Metal1", 0, bottom, WIDTH, top)
    drawing.box("Activ", 1.8, 0.15, WIDTH - 1.8, 0.65)
    drawing.box("pSD", 1.77, 0.12, WIDTH - 1.77, 0.68)
    drawing.contacts(1.87, 0.22, WIDTH - 1.87, 0.58)

    # ------------------------------------------------------------------------
    # Inverter, lv
    # ------------------------------------------------------------------------
    inverter_x = 3.0
    xin = transistor(drawing, "nmos", 0.5, 0.13, inverter_x, NMOS_Y, True)
    xip = transistor(drawing, "pmos", 1.0, 0.13, inverter_x - 0.5, PMOS_Y, False)

    stub(drawing, inverter_x, inverter_x + 0.5, VSS_RAIL[1], xin["source"].top)
    stub(drawing, inverter_x, inverter_x + STUB, xin["drain"].bottom, xip["drain"].top)
    drop(drawing, inverter_x + STUB / 2, "sample_n")
    gate_left, gate_right, _ = xin["gate"]
    stub(drawing, gate_left, gate_right, xin["gate"][2] - 0.15, xip["gate"][2] + 0.15)
    drop(drawing, (gate_left + gate_right) / 2, "sample")

    # NWell on vdd with its tie, joined to vdd over the vdd_hv rail on Metal2
    tap = (inverter_x - 0.5, 6.9, inverter_x + 0.5, 7.3)
    drawing.box("Activ", *tap)
    drawing.contacts(tap[0] + 0.07, tap[1] + 0.07, tap[2] - 0.07, tap[3] - 0.07)
    drawing.box("Metal1", tap[0], xip["source"].bottom, tap[2], tap[3])
    drawing.box("NWell", inverter_x - 0.81, PMOS_Y - 0.31, inverter_x + 0.81, tap[3] + 0.24)
    tap_y = (tap[1] + tap[3]) / 2
    drawing.via("Metal1", "Metal2", inverter_x, tap_y)
    drawing.via("Metal1", "Metal2", inverter_x, sum(VDD_RAIL) / 2)
    drawing.box("Metal2", inverter_x - 0.15, tap_y - 0.15, inverter_x + 0.15, sum(VDD_RAIL) / 2 + 0.15)

    # ------------------------------------------------------------------------
    # Level shifter, hv
    # ------------------------------------------------------------------------
    left_x, right_x = 7.0, 10.0
    xlna = transistor(drawing, "nmosHV", 1.0, 0.45, left_x, NMOS_Y, True)
    xlnb = transistor(drawing, "nmosHV", 1.0, 0.45, right_x, NMOS_Y, True)
    xlpa = transistor(drawing, "pmosHV", 0.3, 1.0, left_x, PMOS_Y, False)
    xlpb = transistor(drawing, "pmosHV", 0.3, 1.0, right_x, PMOS_Y, False)

    for device, x in ((xlna, left_x), (xlnb, right_x)):
        stub(drawing, x, x + 1.0, VSS_RAIL[1], device["source"].top)
    for device, x in ((xlpa, left_x), (xlpb, right_x)):
        stub(drawing, x, x + 0.3, device["source"].bottom, VDD_HV_RAIL[0])

    stub(drawing, left_x, left_x + STUB, xlna["drain"].bottom, xlpa["drain"].top)
    drop(drawing, left_x + STUB / 2, "hold_n")
    stub(drawing, right_x, right_x + STUB, xlnb["drain"].bottom, xlpb["drain"].top)
    drop(drawing, right_x + STUB / 2, "track")

    for device, net in ((xlna, "sample"), (xlnb, "sample_n"), (xlpa, "track"), (xlpb, "hold_n")):
        gate_left, gate_right, middle = device["gate"]
        stub(drawing, gate_left, gate_right, middle, TRACKS[net] + (0.15 if middle < TRACKS[net] else -0.15))
        drop(drawing, (gate_left + gate_right) / 2, net)

    # NWell on vdd_hv, its tie under the rail
    drawing.box("Activ", left_x, 7.8, right_x + 1.0, 8.2)
    drawing.contacts(left_x + 0.07, 7.87, right_x + 0.93, 8.13)
    drawing.box("NWell", left_x - 0.62, PMOS_Y - 0.62, right_x + 1.62, 8.82)
    drawing.box("ThickGateOx", left_x - 0.62, PMOS_Y - 0.62, right_x + 1.62, 8.82)

    # ------------------------------------------------------------------------
    # Sample switch and its dummy
    # ------------------------------------------------------------------------
    switch_x, dummy_x = 13.5, 15.5
    xsw = transistor(drawing, "nmosHV", 0.6, 0.45, switch_x, NMOS_Y, True)
    xdummy = transistor(drawing, "nmosHV", 0.34, 0.45, dummy_x, NMOS_Y, True)
    drawing.box("ThickGateOx", left_x - 0.52, NMOS_Y - 0.27, dummy_x + 0.34 + 1.0, NMOS_Y + 1.4)

    gate_left, gate_right, middle = xsw["gate"]
    stub(drawing, gate_left, gate_right, middle, TRACKS["track"] + 0.15)
    drop(drawing, (gate_left + gate_right) / 2, "track")
    gate_left, gate_right, middle = xdummy["gate"]
    stub(drawing, gate_left, gate_right, middle, TRACKS["hold_n"] + 0.15)
    drop(drawing, (gate_left + gate_right) / 2, "hold_n")

    # hold: both dummy terminals and the switch's upper one, on a Metal2 bar
    stub(drawing, dummy_x - 0.3, dummy_x, xdummy["source"].bottom, xdummy["drain"].top)
    stub(drawing, switch_x, switch_x + 0.6, xsw["drain"].bottom, HOLD_BAR + 0.15)
    stub(drawing, dummy_x, dummy_x + 0.34, xdummy["drain"].bottom, HOLD_BAR + 0.15)
    drawing.via("Metal1", "Metal2", switch_x + 0.3, HOLD_BAR)
    drawing.via("Metal1", "Metal2", dummy_x + 0.17, HOLD_BAR)
    drawing.box("Metal2", switch_x, HOLD_BAR - 0.15, dummy_x + 0.34, HOLD_BAR + 0.15)

    # out: the switch's lower terminal, down to the cell's edge on Metal3
    stub(drawing, switch_x, switch_x + 0.6, VSS_RAIL[1] + 0.2, xsw["source"].top)
    out_x, out_y = switch_x + 0.3, VSS_RAIL[1] + 0.45
    drawing.via("Metal1", "Metal3", out_x, out_y)
    drawing.box("Metal2", out_x - 0.2, out_y - 0.2, out_x + 0.2, out_y + 0.2)
    drawing.box("Metal3", out_x - 0.2, 0, out_x + 0.2, out_y + 0.15)

    # ------------------------------------------------------------------------
    # Tracks
    # ------------------------------------------------------------------------
    half = TRACK_WIDTH / 2
    spans = {
        "sample":   (0, WIDTH),
        "sample_n": (inverter_x - 0.1, xlnb["gate"][1] + 0.1),
        "hold_n":   (left_x - 0.1, xdummy["gate"][1] + 0.1),
        "track":    (xlpa["gate"][0] - 0.1, xsw["gate"][1] + 0.1),
    }
    for net, (x1, x2) in spans.items():
        drawing.box("Metal2", x1, TRACKS[net] - half, x2, TRACKS[net] + half)

    # ------------------------------------------------------------------------
    # Storage array
    # ------------------------------------------------------------------------
    for column in range(COLUMNS):
        for row in range(ROWS):
            x, y = unit_origin(column, row)
            drawing.place("cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"}, x, y)

    def active(column, row):
        return 0 < column < COLUMNS - 1 and 0 < row < ROWS - 1

    # ramp, one Metal5 sheet under the active units
    first_x, first_y = unit_origin(1, 1)
    last_x, last_y = unit_origin(COLUMNS - 2, ROWS - 2)
    sheet = (first_x, first_y, last_x + UNIT + 2 * MARGIN, last_y + UNIT + 2 * MARGIN)
    drawing.box("Metal5", *sheet)

    # vss, the dummies' Metal5 joined into a ring that reaches both straps
    outer_top = unit_origin(0, ROWS - 1)[1] + UNIT + 2 * MARGIN
    ring_gap = PITCH - UNIT - 2 * MARGIN
    drawing.box("Metal5", 0, ARRAY_Y, WIDTH, first_y - ring_gap)
    drawing.box("Metal5", 0, sheet[3] + ring_gap, WIDTH, outer_top)
    drawing.box("Metal5", 0, ARRAY_Y, first_x - ring_gap, outer_top)
    drawing.box("Metal5", sheet[2] + ring_gap, ARRAY_Y, WIDTH, outer_top)

    # Top plates: the dummies joined in a ring on vss, hold along each row and
    # up one column only, to keep the bridges' own coupling to ramp small
    for column in range(COLUMNS):
        for row in range(ROWS):
            for right, up in ((column + 1, row), (column, row + 1)):
                if right >= COLUMNS or up >= ROWS or active(column, row) != active(right, up):
                    continue
                if active(column, row) and up != row and column != HOLD_COLUMN:
                    continue
                x1, y1, x2, y2 = plate_box(column, row)
                gap = PITCH - (x2 - x1)
                if right != column:
                    via_x, via_y = x2 + gap / 2, (y1 + y2) / 2
                    drawing.box("TopMetal1", x2, via_y - BRIDGE / 2, x2 + gap, via_y + BRIDGE / 2)
                else:
                    via_x, via_y = (x1 + x2) / 2, y2 + gap / 2
                    drawing.box("TopMetal1", via_x - BRIDGE / 2, y2, via_x + BRIDGE / 2, y2 + gap)
                if not active(column, row):
                    drawing.box("TopVia1", via_x - 0.21, via_y - 0.21, via_x + 0.21, via_y + 0.21)

    # ramp on a Metal4 line across the cell, tied to the sheet in the middle gap
    ramp_y = unit_origin(0, ROWS // 2)[1] + MARGIN - (PITCH - UNIT) / 2
    drawing.box("Metal4", 0, ramp_y - 0.3, WIDTH, ramp_y + 0.3)
    x = sheet[0] + 0.5
    while x < sheet[2] - 0.5:
        drawing.via("Metal4", "Metal5", x, ramp_y)
        x += 1.0

    # vss straps on Metal3 at both sides, tied to the rail and to the ring
    for x1 in (0, WIDTH - STRAP):
        centre = x1 + STRAP / 2
        drawing.box("Metal3", x1, 0, x1 + STRAP, outer_top)
        drawing.via("Metal1", "Metal3", centre, sum(VSS_RAIL) / 2, 2, 1)
        drawing.box("Metal2", centre - 0.4, VSS_RAIL[0] + 0.15, centre + 0.4, VSS_RAIL[1] - 0.15)
        for row in range(ROWS):
            y = unit_origin(0, row)[1] + MARGIN + UNIT / 2
            if abs(y - ramp_y) > 2.0:
                drawing.via("Metal3", "Metal5", centre, y, 2, 2)

    # hold: up from the switch on Metal3, onto TopMetal2 over the dummy row
    plate = plate_box(HOLD_COLUMN, 1)
    hold_x = (plate[0] + plate[2]) / 2
    # The landing pad keeps 1.7 um from the dummy plates, above TopMetal1's 1.64 um spacing.
    landing_y = plate_box(HOLD_COLUMN, 0)[1] - 1.7 - 0.95
    drawing.box("Metal3", hold_x - 0.25, HOLD_BAR - 0.15, hold_x + 0.25, landing_y)
    drawing.via("Metal2", "Metal3", hold_x, HOLD_BAR)
    drawing.via("Metal3", "TopMetal1", hold_x, landing_y, 2, 2)
    drawing.via("TopMetal1", "TopMetal2", hold_x, landing_y)
    plate_y = (plate[1] + plate[3]) / 2
    drawing.via("TopMetal1", "TopMetal2", hold_x, plate_y)
    drawing.box("TopMetal2", hold_x - 1.0, landing_y, hold_x + 1.0, plate_y)

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    drawing.label("Metal3", "out", out_x, 0.3)
    drawing.label("Metal3", "hold", hold_x, (HOLD_BAR + landing_y) / 2)
    drawing.label("Metal4", "ramp", WIDTH / 2, ramp_y)
    drawing.label("Metal2", "sample", WIDTH / 2, TRACKS["sample"])
    drawing.label("Metal1", "vdd", WIDTH / 2, sum(VDD_RAIL) / 2)
    drawing.label("Metal1", "vdd_hv", WIDTH / 2, sum(VDD_HV_RAIL) / 2)
    drawing.label("Metal1", "vss", WIDTH / 2, sum(VSS_RAIL) / 2)

    box = drawing.top.dbbox()
    if abs(box.width() - WIDTH) > 1e-6 or box.left != 0:
        raise RuntimeError(f"the cell spans {box}, not 0 to {WIDTH} um")
    drawing.write(OUTPUT)
    print(f"sample_hold: {box.width():.2f} x {box.height():.2f} um, written to {OUTPUT}")


main()
