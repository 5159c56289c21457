# Drawing primitives shared by the layout scripts

import os
import string

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "nBuLay": (32, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "pSD": (14, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TEXT": (63, 0), "Metal1.label": (8, 25), "Metal2.label": (10, 25), "Metal3.label": (30, 25),
    "Metal4.label": (50, 25), "Metal5.label": (67, 25),
}

GRID = 0.005
# Units of a row stand this far apart unless a row says otherwise
GAP = 0.6


def snap(value):
    return round(value / GRID) * GRID


def neighbours(names):
    """Each entry with the device whose size it takes: a dummy takes its neighbour's."""
    return [(name, (names[index + 1] if index == 0 else names[index - 1]) if name == "dummy" else name)
            for index, name in enumerate(names)]


def strap_levels(bottom, finger, nets, margin=0.2, thin=(), space=0.24, tallest=1.2):
    """Spread one horizontal strap per net over a finger, bottom first.

    The nets at the indices in thin are 0.2 um shields. The other straps are
    at most tallest um high, or as high as the finger allows where tallest is None."""
    room = finger - 2 * margin - space * (len(nets) - 1) - 0.2 * len(thin)
    height = room / (len(nets) - len(thin))
    height = snap(height if tallest is None else min(height, tallest))
    if height < 0.3:
        raise ValueError(f"finger of {finger} um too short for {len(nets)} straps")
    heights = [0.2 if index in thin else height for index in range(len(nets))]
    gap = (finger - 2 * margin - sum(heights)) / max(len(nets) - 1, 1)
    levels = []
    below = 0.0
    for net, size in zip(nets, heights):
        levels.append((net, snap(bottom + margin + size / 2 + below), size))
        below += size + gap
    return levels


class Drawing:
    """One top cell of the kit's technology, with the shapes and PCells placed in it.

    devices is the block's table of PCell, width, length, fingers, units and
    nets by device. Width and fingers are the whole device's, split evenly
    over its units, or with per_unit a finger's width and one unit's fingers.
    dummy_size gives the finger and length of the dummies beside a device,
    where they are not its own."""

    def __init__(self, name, devices=None, per_unit=False, dummy_size=None):
        self.name = name
        self.devices = devices or {}
        self.per_unit = per_unit
        self.dummy_size = dummy_size or {}
        # Metal2 straps that a Metal3 vertical of the same net lands on
        self.straps = []
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    # Shapes and PCells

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
        """Via1 on a 0.16 um stripe or a resistor head, with the Metal1 pad that V1.c and V1.c1 need."""
        self.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.via("Via1", x, y)

    def place(self, pcell, params, x, y, trans=None):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {pcell} not found in SG13_dev")
        placement = db.DTrans(db.DVector(snap(x), snap(y))) if trans is None else trans
        self.top.insert(db.DCellInstArray(cell.cell_index(), placement))
        return cell

    def write(self):
        """Write the cell to $NAME_GDS (MIXER_CORE_GDS for mixer_core), or else under build/gds."""
        path = os.environ.get(f"{self.name.upper()}_GDS", f"build/gds/{self.name}.gds")
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"wrote {path}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")

    # Straps, verticals, ties and resistors

    def strap(self, net, y, height, x0, x1, landing=True):
        self.box("Metal2", x0, y - height / 2, x1, y + height / 2)
        if landing:
            self.straps.append((net, min(x0, x1), y - height / 2, max(x0, x1), y + height / 2))

    def vertical(self, net, x, width, y0, y1, landings=1):
        """A Metal3 vertical with a Via2 array on every strap of its net that it crosses.

        It must land on landings straps or more."""
        left, right = x - width / 2, x + width / 2
        self.box("Metal3", left, y0, right, y1)
        landed = 0
        for strap_net, x0, bottom, x1, top in self.straps:
            if strap_net != net or bottom >= y1 or top <= y0:
                continue
            low, high = max(left, x0), min(right, x1)
            if high - low >= 0.31:
                self.via_array("Via2", low, max(bottom, y0), high, min(top, y1))
                landed += 1
        if landed < landings:
            raise ValueError(f"the {net} vertical at x = {x:.2f} lands on {landed} straps, fewer than {landings}")

    def tie_piece(self, pcell, x0, y0, x1, y1):
        self.place(pcell, {"w": f"{x1 - x0:.3f}u", "l": f"{y1 - y0:.3f}u"}, x0, y0)
        self.box("Metal1", x0, y0, x1, y1)

    def tie_bridge(self, pcell, x0, y0, x1, y1):
        """Close a gap between two tie pieces, whose contacts would clash if they abutted."""
        self.box("Activ", x0, y0, x1, y1)
        self.box("Metal1", x0, y0, x1, y1)
        if pcell == "ptap1":
            self.box("pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        else:
            self.box("nBuLay", x0 - 0.24, y0 - 0.24, x1 + 0.24, y1 + 0.24)

    def resistor(self, name, x, bottom, width, length):
        """An rppd with its text, returning its centre and the heights of its two heads."""
        self.place("rppd", {"w": f"{width:g}u", "l": f"{length:g}u"}, x, bottom)
        self.text("TEXT", name, x + width / 2, bottom + length / 2)
        return x + width / 2, bottom - 0.28, bottom + length + 0.28

    def metal2_joint(self, first, second, y):
        """Join two resistor heads at height y in Metal2."""
        for x in (first, second):
            self.stripe_via(x, y)
        self.box("Metal2", first - 0.15, y - 0.15, second + 0.15, y + 0.15)

    def metal1_joint(self, first, second, y, out):
        """Join two resistor heads at height y in Metal1, by a bar at height out."""
        for x in (first, second):
            self.box("Metal1", x - 0.15, min(y, out), x + 0.15, max(y, out))
        self.box("Metal1", first - 0.15, out - 0.15, second + 0.15, out + 0.15)

    # Device table and rows

    def unit_size(self, kind, neighbour=None):
        """PCell, finger width, length, fingers and nets of one unit of kind, or of a dummy beside neighbour."""
        pcell, width, length, fingers, units, nets = self.devices[neighbour or kind]
        if not self.per_unit:
            if fingers % units:
                raise ValueError(f"{neighbour or kind}: {fingers} fingers do not split into {units} units")
            width, fingers = width / fingers, fingers // units
        if kind != "dummy":
            return pcell, width, length, fingers, nets
        width, length = self.dummy_size.get(neighbour, (width, length))
        # A PMOS dummy sits on its well's net, an NMOS dummy on the substrate's
        supply = nets[0] if pcell == "pmos" else "vss"
        return pcell, width, length, 1, (supply,) * 3

    def finger(self, kind):
        return self.unit_size(kind)[1]

    def extent(self, kind, neighbour=None):
        """Width of a row entry: a unit's PCell, or a resistor unit's body."""
        pcell, width, length, fingers, units, nets = self.devices[neighbour or kind]
        if pcell == "rppd":
            return width if self.per_unit else width / units
        pcell, finger, length, fingers, nets = self.unit_size(kind, neighbour)
        return 0.3 + fingers * (length + 0.38)

    def row_width(self, names, gap=GAP):
        return sum(self.extent(*pair) for pair in neighbours(names)) + gap * (len(names) - 1)

    def positions(self, names, gap=GAP, start=None):
        """Left edges of a row's entries from start, or centred on x = 0."""
        x = snap(-self.row_width(names, gap) / 2 if start is None else start)
        xs = []
        for pair in neighbours(names):
            xs.append(x)
            x = snap(x + self.extent(*pair) + gap)
        return xs

    def name_units(self, kinds, counts):
        """Names of the entries, each device's units lettered .a, .b, ... in turn."""
        names = []
        for kind in kinds:
            counts[kind] = counts.get(kind, 0) + 1
            if kind == "dummy" or self.devices[kind][4] == 1:
                names.append(kind)
            else:
                names.append(f"{kind}.{string.ascii_lowercase[counts[kind] - 1]}")
        return names

    def check_counts(self, counts, kinds=()):
        """Check that every device counted, and every one of kinds, has all its units placed."""
        for kind in list(counts) + [kind for kind in kinds if kind not in counts]:
            if kind != "dummy" and counts.get(kind, 0) != self.devices[kind][4]:
                raise ValueError(f"{kind}: {counts.get(kind, 0)} units placed, {self.devices[kind][4]} in the table")

    def place_units(self, pairs, xs, bottom, counts, top=None):
        names = self.name_units([kind for kind, neighbour in pairs], counts)
        units = []
        for name, (kind, neighbour), x in zip(names, pairs, xs):
            y = bottom if top is None else top - self.unit_size(kind, neighbour)[1]
            units.append(Unit(self, name, kind, x, y, neighbour))
        return units

    def place_row(self, names, bottom, counts=None, gap=GAP, left=None, centre=0.0, top=None):
        """Place a row from left, or centred on centre, and name each device's units in turn.

        With top, every unit's top edge is there instead of its bottom edge
        at bottom. Without counts, the row must hold every unit of its devices."""
        own = counts is None
        counts = {} if own else counts
        start = centre - self.row_width(names, gap) / 2 if left is None else left
        units = self.place_units(neighbours(names), self.positions(names, gap, start), bottom, counts, top)
        if own:
            self.check_counts(counts)
        return units

    def place_halves(self, half, bottom, inner, counts=None, gap=GAP, mirror=None):
        """Place a half from x = inner outwards and its mirror image on the left, which mirror renames."""
        own = counts is None
        counts = {} if own else counts
        rename = mirror or (lambda kind: kind)
        pairs = neighbours(half)
        xs = self.positions(half, gap, inner)
        left_pairs = [(rename(kind), rename(neighbour)) for kind, neighbour in reversed(pairs)]
        left_xs = [snap(-x - self.extent(*pair)) for x, pair in zip(reversed(xs), left_pairs)]
        units = self.place_units(left_pairs, left_xs, bottom, counts), self.place_units(pairs, xs, bottom, counts)
        if own:
            self.check_counts(counts)
        return units


class Unit:
    """One transistor PCell of a row, its stripes alternating from the source at the left."""

    def __init__(self, drawing, name, kind, x, bottom, neighbour=None):
        self.drawing = drawing
        self.name = name
        self.kind = kind
        self.dummy = kind == "dummy"
        self.pcell, self.finger, self.length, self.fingers, nets = drawing.unit_size(kind, neighbour)
        self.source, self.gate, self.drain = nets
        self.x = snap(x)
        self.bottom = snap(bottom)
        self.top = self.bottom + self.finger
        self.pitch = self.length + 0.38
        self.extent = 0.3 + self.fingers * self.pitch
        drawing.place(self.pcell, {"w": f"{self.finger * self.fingers:g}u", "l": f"{self.length:g}u",
                                   "ng": self.fingers}, self.x, self.bottom)
        # Unit pSD layers closer than 0.31 um must merge, so each spans its gaps
        if self.pcell == "pmos":
            drawing.box("pSD", self.x - GAP / 2, self.bottom - 0.3, self.x + self.extent + GAP / 2, self.top + 0.3)
        drawing.text("TEXT", name, self.x + self.extent / 2, self.bottom + self.finger / 2)

    @property
    def centre(self):
        return self.x + self.extent / 2

    @property
    def right(self):
        return self.x + self.extent

    def stripes(self):
        for index in range(self.fingers + 1):
            yield self.x + 0.15 + index * self.pitch, self.source if index % 2 == 0 else self.drain

    def drains(self):
        return [index for index in range(self.fingers + 1) if index % 2]

    def gates(self):
        return [self.x + 0.34 + self.length / 2 + index * self.pitch for index in range(self.fingers)]

    def land(self, levels, vias=1):
        """Via1 from every stripe to each strap of its net, in a column of up to vias where the strap is high enough."""
        for x, net in self.stripes():
            for strap_net, y, height in levels:
                if strap_net != net:
                    continue
                rows = min(vias, int((height - 0.31) / 0.42) + 1)
                span = (rows - 1) * 0.42
                self.drawing.box("Metal1", x - 0.105, y - span / 2 - 0.145, x + 0.105, y + span / 2 + 0.145)
                for row in range(rows):
                    self.drawing.via("Via1", x, y - span / 2 + row * 0.42)

    def gate_contact(self, side):
        """Poly bar, contacts and a 0.29 um Metal1 strip 0.22 um past the Activ edge; returns the strip's centre."""
        box = self.drawing.box
        sign = -1 if side == "bottom" else 1
        edge = self.bottom if side == "bottom" else self.top
        centre = edge + sign * 0.365
        gates = self.gates()
        poly_left = min(gates[0] - self.length / 2, gates[0] - 0.15)
        poly_right = max(gates[-1] + self.length / 2, gates[-1] + 0.15)
        box("GatPoly", poly_left, edge + sign * 0.10, poly_right, edge + sign * 0.515)
        for x in gates:
            box("Cont", x - 0.08, centre - 0.08, x + 0.08, centre + 0.08)
        # A single short gate needs a wider strip for the 0.09 um2 of M1.d
        reach = max(0.13, 0.16 - (gates[-1] - gates[0]) / 2)
        box("Metal1", gates[0] - reach, centre - 0.145, gates[-1] + reach, centre + 0.145)
        return centre

    def short_to_gate(self, side, stripes=None):
        """Join the stripes at the given indices (all by default) to the gate strip in Metal1."""
        box = self.drawing.box
        edge = self.bottom if side == "bottom" else self.top
        strip = edge - 0.23 if side == "bottom" else edge + 0.23
        chosen = [x for index, (x, net) in enumerate(self.stripes()) if stripes is None or index in stripes]
        for x in chosen:
            box("Metal1", x - 0.08, edge, x + 0.08, strip)
        centre = edge - 0.365 if side == "bottom" else edge + 0.365
        gates = self.gates()
        box("Metal1", min(chosen[0] - 0.08, gates[0] - 0.13), centre - 0.145,
            max(chosen[-1] + 0.08, gates[-1] + 0.13), centre + 0.145)

    def wire_gate(self, side, diode=None):
        """Gate contact on one side, with a dummy's stripes shorted to it and a Via1 up from any other unit.

        A unit of the diode kind also has its drains shorted to its gate."""
        bar = self.gate_contact(side)
        if self.dummy:
            self.short_to_gate(side)
            return bar
        if self.kind == diode:
            self.short_to_gate(side, stripes=self.drains())
        self.drawing.via("Via1", self.centre, bar)
        return bar

    def stubs(self, net, y, width=0.16):
        """Stripes of net carried on in Metal1 to a tie or rail at height y.

        A stub wider than the stripe runs its whole length, because the
        stripe carries its whole current where it leaves the finger."""
        for x, stripe_net in self.stripes():
            if stripe_net != net:
                continue
            near, far = (self.bottom, self.top) if y < self.bottom else (self.top, self.bottom)
            self.drawing.box("Metal1", x - width / 2, y, x + width / 2, far if width > 0.16 else near)
