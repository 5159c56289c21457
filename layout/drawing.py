# Drawing primitives shared by the layout scripts

import os

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "nBuLay": (32, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "pSD": (14, 0),
    "TEXT": (63, 0), "Metal1.label": (8, 25), "Metal2.label": (10, 25), "Metal3.label": (30, 25),
    "Metal4.label": (50, 25), "Metal5.label": (67, 25),
}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """One top cell of the kit's technology, with the shapes and PCells placed in it."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, name, x0, y0, x1, y1):
        self.top.shapes(self.layer[name]).insert(
            db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def text(self, name, string, x, y):
        self.top.shapes(self.layer[name]).insert(db.DText(string, db.DTrans(db.DVector(snap(x), snap(y)))))

    def via(self, name, x, y):
        x, y = snap(x), snap(y)
        self.box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via_array(self, name, x0, y0, x1, y1, pitch=0.42):
        """Fill a rectangle with 0.19 um vias, kept 0.06 um inside it."""
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        rows = max(1, int((y1 - y0 - 0.31) / pitch) + 1)
        columns = max(1, int((x1 - x0 - 0.31) / pitch) + 1)
        column_pitch = pitch
        # Arrays of more than three rows and columns need 0.29 um between columns
        if rows > 3 and columns > 3:
            column_pitch = 0.48
            columns = max(1, int((x1 - x0 - 0.31) / column_pitch) + 1)
        xs = (x0 + x1) / 2 - (columns - 1) * column_pitch / 2
        ys = (y0 + y1) / 2 - (rows - 1) * pitch / 2
        for column in range(columns):
            for row in range(rows):
                self.via(name, xs + column * column_pitch, ys + row * pitch)
        return columns * rows

    def stripe_via(self, x, y):
        """Via1 on a 0.16 um source or drain stripe, with the pad that V1.c and V1.c1 need."""
        self.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.via("Via1", x, y)

    def place(self, pcell, params, x, y, trans=None):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {pcell} not found in SG13_dev")
        placement = db.DTrans(db.DVector(snap(x), snap(y))) if trans is None else trans
        self.top.insert(db.DCellInstArray(cell.cell_index(), placement))
        return cell

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"wrote {path}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
