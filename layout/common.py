# ============================================================================
# common.py  Drawing helpers shared by the block layouts
# ============================================================================

import os

import pya

# ----------------------------------------------------------------------------
# Layers, (layer, datatype)
# ----------------------------------------------------------------------------
LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "MIM":         (36, 0),
    "Metal1":      (8, 0),
    "Via1":        (19, 0),
    "Metal2":      (10, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
    "TopVia2":     (133, 0),
    "TopMetal2":   (134, 0),
}

TEXT_DATATYPE = 25

CONT_SIZE  = 0.16
CONT_SPACE = 0.18


def um(value):
    return int(round(value * 1000))


class Placed:
    """A PCell instance, with its shapes read back in the top cell's um."""

    def __init__(self, drawing, instance):
        self.drawing = drawing
        self.instance = instance

    def shapes(self, layer):
        layout = self.drawing.layout
        index = layout.find_layer(*LAYERS[layer])
        if index is None:
            return []
        region = pya.Region(self.instance.cell.begin_shapes_rec(index))
        region.transform(self.instance.trans)
        return [box.to_dtype(layout.dbu) for box in (polygon.bbox() for polygon in region.merged().each())]

    def bbox(self, layer):
        found = pya.DBox()
        for box in self.shapes(layer):
            found += box
        return found


class Drawing:
    """One top cell with IHP PCells and hand-drawn shapes, in um."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name

    def layer(self, name, datatype=None):
        number, default = LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    # ------------------------------------------------------------------------
    # Shapes
    # ------------------------------------------------------------------------
    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer)).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def path(self, layer, width, points):
        """Manhattan wire through the points, square ends half a width past the last ones."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def contacts(self, x1, y1, x2, y2):
        """Cont at minimum pitch, centred in the box."""
        pitch = CONT_SIZE + CONT_SPACE
        columns = max(1, int((x2 - x1 - CONT_SIZE) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - CONT_SIZE) / pitch + 1e-6) + 1)
        left = (x1 + x2 - (columns - 1) * pitch - CONT_SIZE) / 2
        bottom = (y1 + y2 - (rows - 1) * pitch - CONT_SIZE) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box("Cont", x, y, x + CONT_SIZE, y + CONT_SIZE)

    def label(self, metal, text, x, y):
        index = self.layer(metal, TEXT_DATATYPE)
        self.top.shapes(index).insert(pya.Text(text, pya.Trans(um(x), um(y))))

    # ------------------------------------------------------------------------
    # PCells
    # ------------------------------------------------------------------------
    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {name} is not found; set KLAYOUT_PATH to the kit's klayout folder")
        return cell

    def place(self, name, params, x, y, rotation=0, mirror=False):
        """Places a PCell turned by rotation degrees, then moved so that its Activ starts at (x, y).

        A cell without Activ is moved by its outline instead."""
        cell = self.pcell(name, params)
        turn = pya.Trans(rotation // 90, mirror, 0, 0)
        index = self.layout.find_layer(*LAYERS["Activ"])
        active = pya.Region(cell.begin_shapes_rec(index)) if index is not None else pya.Region()
        box = (cell.bbox() if active.is_empty() else active.bbox()).transformed(turn)
        move = pya.Trans(um(x) - box.left, um(y) - box.bottom)
        instance = self.top.insert(pya.CellInstArray(cell.cell_index(), move * turn))
        return Placed(self, instance)

    def via(self, bottom, top, x, y, columns=1, rows=1, top_columns=1, top_rows=1):
        """The kit's via stack centred on (x, y)."""
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                  "vt1_columns": top_columns, "vt1_rows": top_rows, "vt2_columns": top_columns, "vt2_rows": top_rows}
        cell = self.pcell("via_stack", params)
        instance = self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x), um(y))))
        return Placed(self, instance)

    # ------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------
    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
