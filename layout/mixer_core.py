# Mixer core layout

import os

import klayout.db as db

OUTPUT = os.environ.get("MIXER_CORE_GDS", "build/gds/mixer_core.gds")

# Units: name, PCell, total width, length, fingers, nets (source, gate, drain)
DEVICES = {
    "xmgp": ("nmos", 40, 0.13, 4, ("vss", "gm_p", "s_p")),
    "xmgn": ("nmos", 40, 0.13, 4, ("vss", "gm_n", "s_n")),
    "xmq1": ("nmos", 20, 0.13, 4, ("s_p", "lo_p", "mix_p")),
    "xmq2": ("nmos", 20, 0.13, 4, ("s_p", "lo_n", "mix_n")),
    "xmq3": ("nmos", 20, 0.13, 4, ("s_n", "lo_p", "mix_n")),
    "xmq4": ("nmos", 20, 0.13, 4, ("s_n", "lo_n", "mix_p")),
    "xmlp": ("pmos", 160, 0.5, 16, ("vdd", "cm_gate", "mix_p")),
    "xmln": ("pmos", 160, 0.5, 16, ("vdd", "cm_gate", "mix_n")),
    "xmip": ("pmos", 55, 0.5, 11, ("vdd", "inj", "s_p")),
    "xmin": ("pmos", 55, 0.5, 11, ("vdd", "inj", "s_n")),
    "xminj": ("pmos", 10, 0.5, 2, ("vdd", "inj", "inj")),
    "gm_dummy": ("nmos", 10, 0.13, 1, ("vss", "vss", "vss")),
    "quad_dummy": ("nmos", 5, 0.13, 1, ("vss", "vss", "vss")),
    "load_dummy": ("pmos", 10, 0.5, 1, ("vdd", "vdd", "vdd")),
}

# Placement, left to right
TOP_ROW = ["load_dummy", "xmlp.a", "xmln.a", "xmip.a", "xmin.a", "xminj",
           "xmin.b", "xmip.b", "xmln.b", "xmlp.b", "load_dummy"]
QUAD_ROW = ["quad_dummy", "xmq1.a", "xmq2.a", "xmq3.a", "xmq4.a",
            "xmq4.b", "xmq3.b", "xmq2.b", "xmq1.b", "quad_dummy"]
GM_ROW = ["gm_dummy", "xmgp.a", "xmgn.a", "xmgn.b", "xmgp.b",
          "xmgp.c", "xmgn.c", "xmgn.d", "xmgp.d", "gm_dummy"]
RESISTOR_ROW = ["dummy", "xrcp.a", "xrcn.a", "xrcn.b", "xrcp.b", "dummy"]

# CMFB resistors: two parallel halves a side, top terminal first
RESISTOR_WIDTH = 1.0
RESISTOR_LENGTH = 1.9
RESISTOR_NETS = {"xrcp": ("mix_p", "cm_sense"), "xrcn": ("mix_n", "cm_sense"), "dummy": ("vss", "vss")}

# Vertical plan (um): Activ bottoms and horizontal Metal2 straps, keyed by net
# The vdd straps shield both mix straps alike from cm_gate, and both s straps
# alike from the inj gate strap.
GM_BOTTOM, QUAD_BOTTOM, TOP_BOTTOM, INJECTION_BOTTOM = 4.0, 16.0, 27.0, 32.0
FINGER = {"gm": 10.0, "quad": 5.0, "load": 10.0, "injection": 5.0}
STRAPS = {
    "gm": {"vss": (5.0, 0.6), "s_p": (8.5, 0.3), "s_n": (11.5, 0.3)},
    "quad": {"mix_p": (17.0, 0.3), "s_p": (17.9, 0.3), "s_n": (18.8, 0.3), "mix_n": (19.7, 0.3)},
    "load": {"vdd.lower": (27.3, 0.3), "mix_p": (28.0, 0.3), "mix_n": (29.0, 0.3), "vdd.upper": (29.7, 0.3)},
    "injection": {"vdd.lower": (32.4, 0.3), "s_p": (33.1, 0.3), "s_n": (34.1, 0.3), "vdd.upper": (34.8, 0.3)},
}
RESISTOR_Y = 14.4
VSS_RAIL = (0.0, 2.0)
PTAP_TOP = (22.5, 23.5)
NTAP_BOTTOM = (24.5, 25.5)
VDD_RAIL = (38.0, 40.0)
GAP = 0.6
ROW_START = 2.0

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "nBuLay": (32, 0),
    "pSD": (14, 0), "TEXT": (63, 0),
    "Metal1.label": (8, 25), "Metal2.label": (10, 25), "Metal3.label": (30, 25),
}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("mixer_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def text(name, string, x, y):
    top.shapes(layer[name]).insert(db.DText(string, db.DTrans(db.DVector(x, y))))


def via(name, x, y):
    box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via_array(name, x0, y0, x1, y1, pitch=0.5):
    """Fill a rectangle with 0.19 um vias, kept 0.06 um inside it."""
    columns = max(1, int((x1 - x0 - 0.31) / pitch) + 1)
    rows = max(1, int((y1 - y0 - 0.31) / pitch) + 1)
    xs = (x0 + x1) / 2 - (columns - 1) * pitch / 2
    ys = (y0 + y1) / 2 - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            via(name, xs + column * pitch, ys + row * pitch)


def stripe_via(x, y):
    """Via1 on a 0.16 um source or drain stripe, with the pad that V1.c and V1.c1 need."""
    box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    via("Via1", x, y)


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"PCell {pcell} not found in SG13_dev")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    return cell


def unit_kind(name):
    return name.split(".")[0]


def mos_width(kind):
    pcell, width, length, fingers, nets = DEVICES[kind]
    return 0.3 + fingers * (length + 0.38)


# Transistor unit
class Unit:
    def __init__(self, name, x, bottom):
        self.name = name
        self.kind = unit_kind(name)
        self.pcell, self.width, self.length, self.fingers, nets = DEVICES[self.kind]
        self.source, self.gate, self.drain = nets
        self.x = x
        self.bottom = bottom
        self.finger = self.width / self.fingers
        self.top = bottom + self.finger
        self.pitch = self.length + 0.38
        self.extent = mos_width(self.kind)
        self.dummy = self.kind.endswith("dummy")
        place(self.pcell, {"w": f"{self.width:g}u", "l": f"{self.length:g}u", "ng": self.fingers},
              x, bottom)
        text("TEXT", "dummy" if self.dummy else name, x + self.extent / 2, bottom + self.finger / 2)

    def stripes(self):
        for index in range(self.fingers + 1):
            net = self.source if index % 2 == 0 else self.drain
            yield self.x + 0.15 + index * self.pitch, net

    def gates(self):
        for index in range(self.fingers):
            yield self.x + 0.34 + self.length / 2 + index * self.pitch

    @property
    def centre(self):
        return self.x + self.extent / 2

    def strap_vias(self, straps):
        for name, (y, height) in straps.items():
            net = name.split(".")[0]
            if not (self.bottom + 0.2 <= y and y + height <= self.top - 0.2):
                continue
            for x, stripe_net in self.stripes():
                if stripe_net == net:
                    stripe_via(x, y + height / 2)

    def gate_contact(self, side):
        """Poly bar, contacts and a 0.29 um Metal1 strip 0.22 um past the Activ edge.

        Returns the y of the strip's centre line."""
        sign = -1 if side == "bottom" else 1
        edge = self.bottom if side == "bottom" else self.top
        centre = edge + sign * 0.365
        gates = list(self.gates())
        poly_left = min(gates[0] - self.length / 2, gates[0] - 0.15)
        poly_right = max(gates[-1] + self.length / 2, gates[-1] + 0.15)
        box("GatPoly", poly_left, edge + sign * 0.10, poly_right, edge + sign * 0.515)
        for x in gates:
            box("Cont", x - 0.08, centre - 0.08, x + 0.08, centre + 0.08)
        box("Metal1", gates[0] - 0.13, centre - 0.145, gates[-1] + 0.13, centre + 0.145)
        return centre

    def short_to_gate(self, side, stripes=None):
        """Join source and drain stripes to the gate strip in Metal1."""
        edge = self.bottom if side == "bottom" else self.top
        strip = edge - 0.23 if side == "bottom" else edge + 0.23
        chosen = [x for index, (x, net) in enumerate(self.stripes()) if stripes is None or index in stripes]
        for x in chosen:
            box("Metal1", x - 0.08, edge, x + 0.08, strip)
        centre = edge - 0.365 if side == "bottom" else edge + 0.365
        box("Metal1", chosen[0] - 0.08, centre - 0.145, chosen[-1] + 0.08, centre + 0.145)


# Row placement
def place_row(names, bottoms, start):
    units = []
    x = start
    for name in names:
        kind = unit_kind(name)
        units.append(Unit(name, x, bottoms[kind]))
        x += mos_width(kind) + GAP
    return units


top_bottoms = {"load_dummy": TOP_BOTTOM, "xmlp": TOP_BOTTOM, "xmln": TOP_BOTTOM,
               "xmip": INJECTION_BOTTOM, "xmin": INJECTION_BOTTOM, "xminj": INJECTION_BOTTOM}
top_units = place_row(TOP_ROW, top_bottoms, ROW_START)
row_end = top_units[-1].x + top_units[-1].extent
centre = (ROW_START + row_end) / 2

row_width = sum(mos_width(unit_kind(name)) for name in GM_ROW) + GAP * (len(GM_ROW) - 1)
nmos_start = round((centre - row_width / 2) / 0.005) * 0.005
quad_units = place_row(QUAD_ROW, {unit_kind(name): QUAD_BOTTOM for name in QUAD_ROW}, nmos_start)
gm_units = place_row(GM_ROW, {unit_kind(name): GM_BOTTOM for name in GM_ROW}, nmos_start)
nmos_end = gm_units[-1].x + gm_units[-1].extent

cell_left = 0.0
cell_right = row_end + 2.0

# Transconductor row: gates at the bottom, gm_p on the near strap, gm_n on the far one
gm_near = GM_BOTTOM - 0.365
gm_far = GM_BOTTOM - 1.165
for unit in gm_units:
    unit.strap_vias(STRAPS["gm"])
    strip = unit.gate_contact("bottom")
    if unit.dummy:
        unit.short_to_gate("bottom")
        x = unit.x + 0.15
        box("Metal1", x - 0.08, VSS_RAIL[1] - 1.0, x + 0.08, strip)
    elif unit.gate == "gm_p":
        via("Via1", unit.centre, gm_near)
    else:
        box("Metal1", unit.centre - 0.105, gm_far - 0.145, unit.centre + 0.105, strip)
        via("Via1", unit.centre, gm_far)
for net, y in (("gm_p", gm_near), ("gm_n", gm_far)):
    box("Metal2", nmos_start, y - 0.145, nmos_end, y + 0.145)
for net, (y, height) in STRAPS["gm"].items():
    right = cell_right if net in ("s_p", "s_n") else nmos_end
    box("Metal2", nmos_start, y, right, y + height)

# Quad row: lo_p gates at the bottom, lo_n gates at the top, one strap each
# Both LO straps run from the left edge to the row end, and every s and mix
# vertical crosses both of them once.
quad_right = nmos_end
lo_y = {"lo_p": QUAD_BOTTOM - 0.365, "lo_n": QUAD_BOTTOM + FINGER["quad"] + 0.365}
for unit in quad_units:
    unit.strap_vias(STRAPS["quad"])
    if unit.dummy:
        unit.gate_contact("bottom")
        unit.short_to_gate("bottom")
        x = unit.x + 0.15
        box("Metal1", x - 0.08, GM_BOTTOM + FINGER["gm"] - 0.1, x + 0.08, QUAD_BOTTOM)
    else:
        side = "bottom" if unit.gate == "lo_p" else "top"
        unit.gate_contact(side)
        via("Via1", unit.centre, lo_y[unit.gate])
for net, y in lo_y.items():
    box("Metal2", cell_left, y - 0.145, quad_right, y + 0.145)
for net in ("s_p", "s_n"):
    y, height = STRAPS["quad"][net]
    box("Metal2", nmos_start, y, nmos_end, y + height)

# CMFB resistors right of the quad, mix straps extended to them
resistor_pitch = 2.0
resistor_start = nmos_end + 2.0
resistor_x = []
for index, name in enumerate(RESISTOR_ROW):
    x = resistor_start + index * resistor_pitch
    resistor_x.append(x)
    place("rppd", {"w": f"{RESISTOR_WIDTH:g}u", "l": f"{RESISTOR_LENGTH:g}u"}, x, RESISTOR_Y)
    text("TEXT", name, x + RESISTOR_WIDTH / 2, RESISTOR_Y + RESISTOR_LENGTH / 2)
resistor_end = resistor_x[-1] + RESISTOR_WIDTH
bottom_terminal = RESISTOR_Y - 0.28
top_terminal = RESISTOR_Y + RESISTOR_LENGTH + 0.28
for name, x in zip(RESISTOR_ROW, resistor_x):
    upper = RESISTOR_NETS[unit_kind(name)][0]
    middle = x + RESISTOR_WIDTH / 2
    if name == "dummy":
        box("Metal1", middle - 0.2, bottom_terminal, middle + 0.2, top_terminal)
        box("Metal1", middle - 0.08, VSS_RAIL[1] - 1.0, middle + 0.08, bottom_terminal)
        continue
    via("Via1", middle, bottom_terminal)
    y, height = STRAPS["quad"][upper]
    box("Metal1", middle - 0.105, top_terminal, middle + 0.105, y + height)
    via("Via1", middle, y + height / 2)
box("Metal2", resistor_x[1], bottom_terminal - 0.15, resistor_x[-2] + RESISTOR_WIDTH, bottom_terminal + 0.15)
for net in ("mix_p", "mix_n"):
    y, height = STRAPS["quad"][net]
    box("Metal2", nmos_start, y, resistor_x[-2] + RESISTOR_WIDTH, y + height)

# Top row: gates at the bottom, sources up to the n-well tie under vdd
load_gate = TOP_BOTTOM - 0.365
injection_gate = INJECTION_BOTTOM - 0.365
injection_units = [unit for unit in top_units if unit.kind in ("xmip", "xmin", "xminj")]
injection_left = injection_units[0].x
injection_right = injection_units[-1].x + injection_units[-1].extent
for unit in top_units:
    straps = STRAPS["injection"] if unit in injection_units else STRAPS["load"]
    unit.strap_vias(straps)
    unit.gate_contact("bottom")
    for x, net in unit.stripes():
        if net == "vdd":
            box("Metal1", x - 0.08, unit.top, x + 0.08, VDD_RAIL[0] + 0.5)
    if unit.dummy:
        unit.short_to_gate("bottom")
    elif unit.kind == "xminj":
        unit.short_to_gate("bottom", stripes=[1])
        via("Via1", unit.centre, injection_gate)
    elif unit.gate == "cm_gate":
        via("Via1", unit.centre, load_gate)
    else:
        via("Via1", unit.centre, injection_gate)
box("Metal2", ROW_START, load_gate - 0.145, row_end, load_gate + 0.145)
box("Metal2", injection_left, injection_gate - 0.145, injection_right, injection_gate + 0.145)
for net, (y, height) in STRAPS["load"].items():
    box("Metal2", ROW_START, y, row_end, y + height)
for net, (y, height) in STRAPS["injection"].items():
    box("Metal2", injection_left, y, injection_right, y + height)

# Vertical Metal3: s nets up to the injection outputs, mix nets up to the top edge
verticals = {
    "s_p": (centre - 3.0, STRAPS["gm"]["s_p"], STRAPS["injection"]["s_p"], [STRAPS["quad"]["s_p"]]),
    "s_n": (centre + 3.0, STRAPS["gm"]["s_n"], STRAPS["injection"]["s_n"], [STRAPS["quad"]["s_n"]]),
}
s_bottom = min(low[0] for x, low, high, middle in verticals.values())
s_top = max(high[0] + high[1] for x, low, high, middle in verticals.values())
for net, (x, low, high, middle) in verticals.items():
    box("Metal3", x - 0.15, s_bottom, x + 0.15, s_top)
    for y, height in [low, high] + middle:
        via("Via2", x, y + height / 2)
mix_bottom = GM_BOTTOM + FINGER["gm"] + 0.5
for net, x in (("mix_p", centre - 6.0), ("mix_n", centre + 6.0)):
    box("Metal3", x - 0.15, mix_bottom, x + 0.15, VDD_RAIL[1])
    for y, height in (STRAPS["quad"][net], STRAPS["load"][net]):
        via("Via2", x, y + height / 2)
    text("Metal3.label", net, x, VDD_RAIL[1] - 0.2)

# Transconductor gates out at the bottom edge
for net, x, y in (("gm_p", centre - 1.0, gm_near), ("gm_n", centre + 1.0, gm_far)):
    box("Metal3", x - 0.15, VSS_RAIL[0], x + 0.15, y + 0.145)
    via("Via2", x, y)
    text("Metal3.label", net, x, VSS_RAIL[0] + 0.2)

# Transconductor sources down to the vss rail
vss_y, vss_height = STRAPS["gm"]["vss"]
for offset in (2.94, 5.88, 8.82):
    for x in (centre - offset, centre + offset):
        box("Metal3", x - 0.3, VSS_RAIL[0] + 0.5, x + 0.3, vss_y + vss_height)
        via_array("Via2", x - 0.3, vss_y, x + 0.3, vss_y + vss_height)
        via_array("Via2", x - 0.3, VSS_RAIL[0] + 0.5, x + 0.3, VSS_RAIL[1])

# Substrate ties: vss rail along the bottom and a ring round the NMOS rows
ring_left = nmos_start - 2.5
ring_right = resistor_end + 2.5
ring_gap = 0.5


def tie_piece(pcell, x0, y0, x1, y1):
    place(pcell, {"w": f"{x1 - x0:.3f}u", "l": f"{y1 - y0:.3f}u"}, x0, y0)
    box("Metal1", x0, y0, x1, y1)


def tie_bridge(pcell, x0, y0, x1, y1):
    """Close a gap between two tie pieces, whose contacts would clash if they abutted."""
    box("Activ", x0, y0, x1, y1)
    box("Metal1", x0, y0, x1, y1)
    if pcell == "ptap1":
        box("pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    else:
        box("nBuLay", x0 - 0.24, y0 - 0.24, x1 + 0.24, y1 + 0.24)


def tie_sides(pcell, left, right, bottom, top):
    """Draw the ring's 1 um sides between two horizontal tie pieces, bridged to both."""
    for x in (left, right - 1.0):
        tie_piece(pcell, x, bottom + ring_gap, x + 1.0, top - ring_gap)
        tie_bridge(pcell, x, bottom, x + 1.0, bottom + ring_gap)
        tie_bridge(pcell, x, top - ring_gap, x + 1.0, top)


tie_piece("ptap1", cell_left, VSS_RAIL[0], cell_right, VSS_RAIL[1])
tie_piece("ptap1", ring_left, PTAP_TOP[0], ring_right, PTAP_TOP[1])
tie_sides("ptap1", ring_left, ring_right, VSS_RAIL[1], PTAP_TOP[0])
box("Metal2", cell_left, VSS_RAIL[0], cell_right, VSS_RAIL[1])
via_array("Via1", cell_left, VSS_RAIL[0], cell_right, VSS_RAIL[1])
text("Metal2.label", "vss", cell_left + 1.0, (VSS_RAIL[0] + VSS_RAIL[1]) / 2)

# N-well ties: vdd rail along the top and a ring round the PMOS row
tie_piece("ntap1", cell_left, VDD_RAIL[0], cell_right, VDD_RAIL[1])
tie_piece("ntap1", cell_left, NTAP_BOTTOM[0], cell_right, NTAP_BOTTOM[1])
tie_sides("ntap1", cell_left, cell_right, NTAP_BOTTOM[1], VDD_RAIL[0])
box("pSD", ROW_START - 0.18, TOP_BOTTOM - 0.3, row_end + 0.18, TOP_BOTTOM + FINGER["load"] + 0.3)
box("NWell", cell_left - 0.24, NTAP_BOTTOM[0] - 0.24, cell_right + 0.24, VDD_RAIL[1] + 0.24)
box("Metal2", cell_left, VDD_RAIL[0], cell_right, VDD_RAIL[1])
via_array("Via1", cell_left, VDD_RAIL[0], cell_right, VDD_RAIL[1])
text("Metal2.label", "vdd", cell_left + 1.0, (VDD_RAIL[0] + VDD_RAIL[1]) / 2)

# Port labels
text("Metal2.label", "lo_p", cell_left + 0.3, lo_y["lo_p"])
text("Metal2.label", "lo_n", cell_left + 0.3, lo_y["lo_n"])
for net in ("s_p", "s_n"):
    y, height = STRAPS["gm"][net]
    text("Metal2.label", net, cell_right - 0.3, y + height / 2)
text("Metal2.label", "cm_sense", resistor_x[1] + 0.5, bottom_terminal)
text("Metal2.label", "cm_gate", ROW_START + 0.5, load_gate)
text("Metal2.label", "inj", injection_left + 0.5, injection_gate)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
