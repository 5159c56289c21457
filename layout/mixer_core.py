# Mixer core layout

import json
import math
import os

import klayout.db as db

OUTPUT = os.environ.get("MIXER_CORE_GDS", "build/gds/mixer_core.gds")
PATHS = os.path.splitext(OUTPUT)[0] + ".paths.json"
AREA_BEFORE_UM2 = 112.34 * 40.27

# Devices: PCell, total width, length, fingers, units drawn, nets, current branch
# Units are drawn as separate PCells of width / units and fingers / units.
# Nets are (source, gate, drain) for MOS, (top, bottom) for resistors.
DEVICES = {
    "xmgp": ("nmos", 160, 0.13, 16, 4, ("vss", "gm_p", "s_p"), "transconductor"),
    "xmgn": ("nmos", 160, 0.13, 16, 4, ("vss", "gm_n", "s_n"), "transconductor"),
    "xmq1": ("nmos", 80, 0.13, 16, 2, ("s_p", "lo_p", "mix_p"), "quad"),
    "xmq2": ("nmos", 80, 0.13, 16, 2, ("s_p", "lo_n", "mix_n"), "quad"),
    "xmq3": ("nmos", 80, 0.13, 16, 2, ("s_n", "lo_p", "mix_n"), "quad"),
    "xmq4": ("nmos", 80, 0.13, 16, 2, ("s_n", "lo_n", "mix_p"), "quad"),
    "xmip": ("pmos", 110, 0.5, 22, 2, ("vdd", "inj", "s_p"), "injection"),
    "xmin": ("pmos", 110, 0.5, 22, 2, ("vdd", "inj", "s_n"), "injection"),
    "xminj": ("pmos", 10, 0.5, 2, 1, ("vdd", "inj", "inj"), "injection_diode"),
    "xmshift": ("pmos", 40, 0.5, 4, 2, ("cm_tap", "shift", "shift"), "level_shift"),
    "xmlp": ("pmos", 320, 0.5, 32, 4, ("vdd_load", "cm_gate", "mix_p"), "load"),
    "xmln": ("pmos", 320, 0.5, 32, 4, ("vdd_load", "cm_gate", "mix_n"), "load"),
    "xrcp": ("rppd", 3, 1.9, 1, 2, ("mix_p", "cm_sense"), "cmfb"),
    "xrcn": ("rppd", 3, 1.9, 1, 2, ("mix_n", "cm_sense"), "cmfb"),
    "xrshift": ("rppd", 0.5, 44, 1, 1, ("cm_gate", "cm_tap"), "level_shift"),
    "xrreturn": ("rppd", 0.5, 52, 1, 1, ("cm_gate", "shift"), "level_shift"),
}

# Rows, left to right, each centred on x = 0
# A dummy takes the finger of the unit beside it. Units of one device are
# named .a, .b, ... in the order listed.
GM_ROW = ["dummy", "xmgp", "xmgn", "xmgn", "xmgp", "xmgp", "xmgn", "xmgn", "xmgp", "dummy"]
QUAD_ROW = ["dummy", "xmq1", "xmq2", "xmq3", "xmq4", "xmq4", "xmq3", "xmq2", "xmq1", "dummy"]
INJECTION_ROW = ["dummy", "xmip", "xmin", "xminj", "xmin", "xmip", "dummy"]
LOAD_ROWS = [["dummy", "xmlp", "xmln", "xmln", "xmlp", "dummy"],
             ["dummy", "xmlp", "xmln", "xmln", "xmlp", "dummy"]]
CMFB_ROW = ["dummy", "xrcp", "xrcn", "xrcn", "xrcp", "dummy"]
# Level-shift diode beside the load's first row, in n-wells on cm_tap, inner unit first
SHIFT_COLUMN = ["xmshift", "dummy"]

# Spacing (um)
GAP = 0.6
GM_GAP = 1.0
RESISTOR_GAP = 1.0
STRAP_SPACE = 0.24
STRAP_MAX = 1.2
VSS_VERTICAL = 1.2
MIX_VERTICAL = 1.3
VSS_RAIL = 2.4
SUPPLY_RAIL = 1.6
EDGE = 1.5

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "nBuLay": (32, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "pSD": (14, 0), "TEXT": (63, 0),
    "Metal1.label": (8, 25), "Metal2.label": (10, 25), "Metal3.label": (30, 25),
}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("mixer_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
paths = {"segments": [], "vias": [], "stripes": []}


def snap(value):
    return round(value / 0.005) * 0.005


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def text(name, string, x, y):
    top.shapes(layer[name]).insert(db.DText(string, db.DTrans(db.DVector(snap(x), snap(y)))))


def via(name, x, y):
    box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via_array(name, x0, y0, x1, y1, pitch=0.42):
    """Fill a rectangle with 0.19 um vias, kept 0.06 um inside it."""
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
            via(name, xs + column * column_pitch, ys + row * pitch)
    return columns * rows


def stripe_via(x, y):
    """Via1 on a 0.16 um source or drain stripe, with the pad that V1.c and V1.c1 need."""
    box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    via("Via1", x, y)


def place(pcell, params, x, y, rotation=0):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"PCell {pcell} not found in SG13_dev")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, db.DVector(snap(x), snap(y)))))
    return cell


# Current path records for macwin.current_density
def record_segment(name, branch, share, layer_name, x0, y0, x1, y1, axis):
    paths["segments"].append({"name": name, "branch": branch, "share": share, "layer": layer_name,
                              "box": [snap(x0), snap(y0), snap(x1), snap(y1)], "axis": axis})


def record_vias(name, branch, share, layer_name, x0, y0, x1, y1):
    paths["vias"].append({"name": name, "branch": branch, "share": share, "layer": layer_name,
                          "box": [snap(x0), snap(y0), snap(x1), snap(y1)]})


def record_stripe(name, branch, share, x, y0, y1):
    paths["stripes"].append({"name": name, "branch": branch, "share": share,
                             "box": [snap(x - 0.08), snap(y0), snap(x + 0.08), snap(y1)]})


# Transistor unit
class Unit:
    def __init__(self, name, kind, x, bottom, finger, neighbour=None):
        self.name = name
        self.kind = kind
        self.dummy = kind == "dummy"
        model = DEVICES[neighbour if self.dummy else kind]
        self.pcell, width, self.length, fingers, units, nets, self.branch = model
        self.fingers = 1 if self.dummy else fingers // units
        self.finger = finger
        # Every PMOS source is on its own well's net
        supply = nets[0] if model[0] == "pmos" else "vss"
        self.source, self.gate, self.drain = (supply,) * 3 if self.dummy else nets
        self.share = 1.0 / fingers if not self.dummy else 0.0
        self.x = x
        self.bottom = bottom
        self.top = bottom + finger
        self.pitch = self.length + 0.38
        self.extent = unit_extent(self.length, self.fingers)
        place(self.pcell, {"w": f"{finger * self.fingers:g}u", "l": f"{self.length:g}u", "ng": self.fingers},
              x, bottom)
        # Unit pSD layers closer than 0.31 um must merge, so each spans its gaps
        if self.pcell == "pmos":
            box("pSD", x - GAP / 2, bottom - 0.3, x + self.extent + GAP / 2, self.top + 0.3)
        text("TEXT", "dummy" if self.dummy else name, x + self.extent / 2, bottom + finger / 2)

    def stripes(self):
        for index in range(self.fingers + 1):
            net = self.source if index % 2 == 0 else self.drain
            fingers_beside = 1 if index in (0, self.fingers) else 2
            yield self.x + 0.15 + index * self.pitch, net, fingers_beside

    def gates(self):
        for index in range(self.fingers):
            yield self.x + 0.34 + self.length / 2 + index * self.pitch

    @property
    def centre(self):
        return self.x + self.extent / 2

    @property
    def right(self):
        return self.x + self.extent

    def land(self, straps):
        """Via1 from every stripe to the row straps of its net, recorded per stripe."""
        for x, net, beside in self.stripes():
            levels = [y for strap_net, y, height in straps if strap_net == net]
            for y in levels:
                stripe_via(x, y)
            if levels and not self.dummy:
                record_stripe(f"{self.name} stripe {net}", self.branch, beside * self.share,
                              x, self.bottom, self.top)

    def gate_contact(self, side):
        """Poly bar, contacts and a 0.29 um Metal1 strip 0.22 um past the Activ edge."""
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
        chosen = [x for index, (x, net, beside) in enumerate(self.stripes()) if stripes is None or index in stripes]
        for x in chosen:
            box("Metal1", x - 0.08, edge, x + 0.08, strip)
        centre = edge - 0.365 if side == "bottom" else edge + 0.365
        gates = list(self.gates())
        box("Metal1", min(chosen[0] - 0.08, gates[0] - 0.13), centre - 0.145,
            max(chosen[-1] + 0.08, gates[-1] + 0.13), centre + 0.145)

    def stubs(self, net, y, share_name):
        """Stripes of net carried on in Metal1 to a supply tie at height y."""
        for x, stripe_net, beside in self.stripes():
            if stripe_net != net:
                continue
            low, high = sorted((y, self.bottom if y < self.bottom else self.top))
            box("Metal1", x - 0.08, low, x + 0.08, high)
            if not self.dummy:
                record_segment(f"{self.name} {share_name}", self.branch, beside * self.share,
                               "Metal1", x - 0.08, low, x + 0.08, high, "y")


def unit_extent(length, fingers):
    return 0.3 + fingers * (length + 0.38)


def unit_finger(kind):
    pcell, width, length, fingers, units, nets, branch = DEVICES[kind]
    if fingers % units:
        raise ValueError(f"{kind}: {fingers} fingers do not split into {units} units")
    return width / fingers


def place_row(names, bottom, counts=None, gap=GAP, start=None):
    """Place a row centred on x = 0 and name each device's units in turn."""
    kinds = []
    for index, name in enumerate(names):
        if name == "dummy":
            neighbour = names[index + 1] if index == 0 else names[index - 1]
            kinds.append((name, neighbour))
        else:
            kinds.append((name, name))
    extents = [unit_extent(DEVICES[neighbour][2], 1 if kind == "dummy" else
                           DEVICES[kind][3] // DEVICES[kind][4]) for kind, neighbour in kinds]
    x = snap(-(sum(extents) + gap * (len(names) - 1)) / 2) if start is None else snap(start)
    check = counts is None
    counts = {} if counts is None else counts
    units = []
    for (kind, neighbour), extent in zip(kinds, extents):
        counts[kind] = counts.get(kind, 0) + 1
        name = f"{kind}.{'abcdefgh'[counts[kind] - 1]}"
        if kind != "dummy" and DEVICES[kind][4] == 1:
            name = kind
        units.append(Unit(name, kind, x, bottom, unit_finger(neighbour), neighbour))
        x = snap(x + extent + gap)
    for kind, count in counts.items():
        if check and start is None and kind != "dummy" and count != DEVICES[kind][4]:
            raise ValueError(f"{kind}: {count} units placed, {DEVICES[kind][4]} in the table")
    return units


def row_width(names, gap=GAP):
    """Width of a row as place_row draws it."""
    total = gap * (len(names) - 1)
    for index, name in enumerate(names):
        kind = name
        if name == "dummy":
            kind = names[index + 1] if index == 0 else names[index - 1]
        total += unit_extent(DEVICES[kind][2], 1 if name == "dummy" else DEVICES[kind][3] // DEVICES[kind][4])
    return total


def strap_levels(bottom, finger, nets, margin=0.2, shield=None):
    """Spread one horizontal strap per net over a finger, bottom first.

    A shield strap of that height goes first, below the others."""
    levels = []
    if shield:
        levels.append((shield, snap(bottom + margin + 0.1), 0.2))
        bottom += 0.2 + STRAP_SPACE
    pitch = (finger - 2 * margin - (0.2 + STRAP_SPACE if shield else 0) + STRAP_SPACE) / len(nets)
    height = min(pitch - STRAP_SPACE, STRAP_MAX)
    if height < 0.3:
        raise ValueError(f"finger of {finger} um too short for {len(nets)} straps")
    return levels + [(net, snap(bottom + margin + pitch * (index + 0.5) - STRAP_SPACE / 2), snap(height))
                     for index, net in enumerate(nets)]


def strap(net, y, height, x0, x1, metal="Metal2"):
    box(metal, x0, y - height / 2, x1, y + height / 2)


def row_span(units):
    return units[0].x, units[-1].right


# Vertical plan, bottom up
gm_finger = unit_finger("xmgp")
quad_finger = unit_finger("xmq1")
injection_finger = unit_finger("xmip")
shift_finger = unit_finger("xmshift")
load_finger = unit_finger("xmlp")
if gm_finger < 6.0 or quad_finger < 3.2:
    raise ValueError("transconductor fingers need 6 um and quad fingers 3.2 um for their straps")

GM_BOTTOM = VSS_RAIL + 1.6
QUAD_BOTTOM = snap(GM_BOTTOM + gm_finger + 1.6)
PTAP_STRIP = snap(QUAD_BOTTOM + quad_finger + 1.0)
VDD_TIE = snap(PTAP_STRIP + 1.6)
INJECTION_BOTTOM = snap(VDD_TIE + SUPPLY_RAIL + 0.8)

# CMFB resistor band, centred
cmfb_width = DEVICES["xrcp"][1] / DEVICES["xrcp"][4]
cmfb_length = DEVICES["xrcp"][2]
cmfb_span = len(CMFB_ROW) * cmfb_width + (len(CMFB_ROW) - 1) * RESISTOR_GAP
cmfb_x = [snap(-cmfb_span / 2 + index * (cmfb_width + RESISTOR_GAP)) for index in range(len(CMFB_ROW))]

# Transconductor row
gm_units = place_row(GM_ROW, GM_BOTTOM, gap=GM_GAP)
gm_left, gm_right = row_span(gm_units)
# Three landings a stripe, because one stripe of the pair carries about 0.4 mA
GM_LANDINGS = 3
gm_levels = []
for index in range(GM_LANDINGS):
    middle = GM_BOTTOM + gm_finger * (2 * index + 1) / (2 * GM_LANDINGS)
    gm_levels += [("vss", snap(middle - 0.5), 0.5), ("s", snap(middle + 0.5), 0.5)]
gm_near = GM_BOTTOM - 0.365
gm_far = GM_BOTTOM - 1.165
for unit in gm_units:
    straps = [(unit.drain if net == "s" else net, y, height) for net, y, height in gm_levels
              if not (unit.dummy and net == "s")]
    unit.land(straps)
    bar = unit.gate_contact("bottom")
    if unit.dummy:
        unit.short_to_gate("bottom")
        x = unit.x + 0.15
        box("Metal1", x - 0.08, VSS_RAIL / 2, x + 0.08, bar)
    elif unit.gate == "gm_p":
        via("Via1", unit.centre, gm_near)
    else:
        box("Metal1", unit.centre - 0.105, gm_far - 0.145, unit.centre + 0.105, bar)
        via("Via1", unit.centre, gm_far)
    if not unit.dummy:
        for net, y, height in gm_levels:
            if net == "s":
                strap(unit.drain, y, height, unit.x, unit.right)
for y, height in [(y, height) for net, y, height in gm_levels if net == "vss"]:
    strap("vss", y, height, gm_left, gm_right)
    record_segment("transconductor vss strap", "transconductor", 1.0 / GM_LANDINGS / DEVICES["xmgp"][4], "Metal2",
                   gm_left + 1.5, y - height / 2, gm_right - 1.5, y + height / 2, "x")
for net, y in (("gm_p", gm_near), ("gm_n", gm_far)):
    box("Metal2", -EDGE - gm_right - 6.0, y - 0.145, gm_right, y + 0.145)

# Transconductor sources down to the vss rail between units
vss_top = max(y for net, y, height in gm_levels if net == "vss") + 0.25
shield_y = QUAD_BOTTOM - 1.81
vss_verticals = []
for left, right in zip(gm_units, gm_units[1:]):
    x = (left.right + right.x) / 2
    vss_verticals.append(x)
    box("Metal3", x - VSS_VERTICAL / 2, 0.3, x + VSS_VERTICAL / 2, shield_y + 0.2)
    record_vias(f"vss rail under the vertical at {x:.2f}", "transconductor", 1.0 / DEVICES["xmgp"][4], "Via2",
                x - VSS_VERTICAL / 2, 0.3, x + VSS_VERTICAL / 2, VSS_RAIL - 0.1)
    for net, y, height in gm_levels:
        if net == "vss":
            via_array("Via2", x - VSS_VERTICAL / 2, y - height / 2, x + VSS_VERTICAL / 2, y + height / 2)
            record_vias(f"vss vertical at {x:.2f} on strap", "transconductor", 1.0 / GM_LANDINGS / DEVICES["xmgp"][4], "Via2",
                        x - VSS_VERTICAL / 2, y - height / 2, x + VSS_VERTICAL / 2, y + height / 2)
    via_array("Via2", x - VSS_VERTICAL / 2, shield_y - 0.2, x + VSS_VERTICAL / 2, shield_y + 0.2)
    record_segment(f"vss vertical at {x:.2f}", "transconductor", 1.0 / DEVICES["xmgp"][4], "Metal3",
                   x - VSS_VERTICAL / 2, VSS_RAIL, x + VSS_VERTICAL / 2, vss_top, "y")

# Quad row: every gate at the bottom, lo_p on the near strap, lo_n on the far one
# Both LO straps run under the same units and are crossed by the same s
# verticals, so each couples alike to both sides. A vss strap shields them
# from the transconductor row below and another from the quad's own straps.
quad_units = place_row(QUAD_ROW, QUAD_BOTTOM)
quad_left, quad_right = row_span(quad_units)
quad_levels = strap_levels(QUAD_BOTTOM, quad_finger, ["s_p", "s_n", "mix_p", "mix_n"], margin=0.0, shield="vss")
lo_y = {"lo_p": QUAD_BOTTOM - 0.365, "lo_n": QUAD_BOTTOM - 1.165}
active_quad = [unit for unit in quad_units if not unit.dummy]
lo_left, lo_right = active_quad[0].x, active_quad[-1].right
for unit in quad_units:
    unit.land(quad_levels)
    if unit.dummy:
        bar = unit.gate_contact("top")
        unit.short_to_gate("top")
        box("Metal1", unit.x + 0.07, bar, unit.x + 0.23, PTAP_STRIP + 0.5)
        continue
    bar = unit.gate_contact("bottom")
    if unit.gate == "lo_p":
        via("Via1", unit.centre, lo_y["lo_p"])
    else:
        box("Metal1", unit.centre - 0.105, lo_y["lo_n"] - 0.145, unit.centre + 0.105, bar)
        via("Via1", unit.centre, lo_y["lo_n"])
for net, y in lo_y.items():
    box("Metal2", lo_left - 2.0, y - 0.145, lo_right, y + 0.145)
    text("Metal2.label", net, lo_left - 1.8, y)
box("Metal2", quad_left, shield_y - 0.2, quad_right, shield_y + 0.2)
for net, y, height in quad_levels:
    strap(net, y, height, quad_left, quad_right)
    if net != "vss":
        record_segment(f"quad {net} strap", "quad", 1.0, "Metal2",
                       lo_left + 0.5, y - height / 2, lo_right - 0.5, y + height / 2, "x")

# Substrate strip above the quad, joined to the vss rail by the ring's sides
ring_half = max(-quad_left, quad_right) + 2.2

# s verticals: one over each transconductor unit, up to the injection row
s_verticals = []
for unit in gm_units:
    if unit.dummy:
        continue
    width = snap(unit.extent + GM_GAP - VSS_VERTICAL - 0.6)
    s_verticals.append((unit.drain, unit.centre, width, unit))
s_edge = max(abs(x) + width / 2 for net, x, width, unit in s_verticals)

# Injection row, gates at the top
injection_units = place_row(INJECTION_ROW, INJECTION_BOTTOM)
injection_left, injection_right = row_span(injection_units)
main_injection = [unit for unit in injection_units if unit.kind in ("xmip", "xmin", "xminj")]
main_left, main_right = main_injection[0].x, main_injection[-1].right
injection_levels = strap_levels(INJECTION_BOTTOM, injection_finger, ["s_p", "s_n"])
inj_y = INJECTION_BOTTOM + injection_finger + 0.365
for unit in injection_units:
    if unit.kind != "xminj":
        unit.land(injection_levels)
    bar = unit.gate_contact("top")
    unit.stubs("vdd", VDD_TIE + SUPPLY_RAIL, "source to vdd tie")
    if unit.dummy:
        unit.short_to_gate("top")
    elif unit.kind == "xminj":
        unit.short_to_gate("top", stripes=[1])
        via("Via1", unit.centre, inj_y)
    else:
        via("Via1", unit.centre, inj_y)
box("Metal2", main_left, inj_y - 0.145, main_right, inj_y + 0.145)
text("Metal2.label", "inj", main_left + 0.5, inj_y)
for net, y, height in injection_levels:
    strap(net, y, height, main_left, main_right)
    record_segment(f"injection {net} strap", "injection", 0.5, "Metal2",
                   main_left + 0.5, y - height / 2, -s_edge, y + height / 2, "x")
    record_segment(f"injection {net} strap", "injection", 0.5, "Metal2",
                   s_edge, y - height / 2, main_right - 0.5, y + height / 2, "x")

# s verticals, landing on the transconductor, quad and injection straps
levels_by_net = {}
for net, y, height in quad_levels + injection_levels:
    levels_by_net.setdefault(net, []).append((y, height))
s_bottom = min(y for net, y, height in gm_levels if net == "s") - 0.25
s_top = max(y + height / 2 for y, height in levels_by_net["s_p"] + levels_by_net["s_n"])
s_quad = {net: y + height / 2 for net, y, height in quad_levels if net.startswith("s_")}
for net, x, width, unit in s_verticals:
    box("Metal3", x - width / 2, s_bottom, x + width / 2, s_top)
    for level, y, height in gm_levels:
        if level == "s":
            via_array("Via2", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
            record_vias(f"{unit.name} s to vertical", "transconductor", 1.0 / GM_LANDINGS / DEVICES["xmgp"][4], "Via2",
                        x - width / 2, y - height / 2, x + width / 2, y + height / 2)
            record_segment(f"{unit.name} s strap", "transconductor", 1.0 / GM_LANDINGS / DEVICES["xmgp"][4], "Metal2",
                           unit.x + 0.2, y - height / 2, unit.right - 0.2, y + height / 2, "x")
    for y, height in levels_by_net[net]:
        via_array("Via2", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        record_vias(f"{unit.name} s vertical on {net} strap", "injection", 0.5, "Via2",
                    x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    record_segment(f"{unit.name} s vertical, transconductor to quad", "transconductor",
                   1.0 / DEVICES["xmgp"][4], "Metal3", x - width / 2, s_bottom + 1.0, x + width / 2, s_quad[net], "y")
    record_segment(f"{unit.name} s vertical, quad to injection", "injection", 0.5, "Metal3",
                   x - width / 2, s_quad[net], x + width / 2, s_top - 0.5, "y")

# Supply ties: vss rail, substrate strip and ring, vdd tie under the injection row
load_half = row_width(LOAD_ROWS[0]) / 2
column_well = load_half + 0.84 + 1.8
column_width = row_width(SHIFT_COLUMN)
column_outer = column_well + 0.4 + column_width

# Level-shift resistors upright along the side edges, each with a Metal3
# riser between it and the n-wells
well_reach = max(injection_right + 0.84, column_outer + 0.4, ring_half)
riser_x = snap(well_reach + 0.5)
resistor_x = snap(riser_x + 0.6)
resistor_width = max(DEVICES[name][1] for name in ("xrshift", "xrreturn"))
half_width = max(max(-injection_left, injection_right, ring_half + 1.0, column_outer + 0.4) + EDGE,
                 resistor_x + resistor_width + 0.6)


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


tie_piece("ptap1", -half_width, 0.0, half_width, 1.2)
box("Metal2", -half_width, 0.0, half_width, VSS_RAIL)
via_array("Via1", -half_width, 0.0, half_width, 1.2)
text("Metal2.label", "vss", 0.0, VSS_RAIL / 2)
box("Metal3", -half_width, 0.3, half_width, VSS_RAIL - 0.1)
via_array("Via2", -half_width, 0.3, half_width, VSS_RAIL - 0.1)
# The label sits on the axis, so each half of the rail carries one side's current
record_segment("vss rail beside its label", "transconductor", 1.0, ["Metal1", "Metal2", "Metal3"],
               -1.0, 0.0, 1.0, VSS_RAIL, "x")
tie_piece("ptap1", -ring_half, PTAP_STRIP, ring_half, PTAP_STRIP + 1.0)
for x in (-ring_half, ring_half - 1.0):
    tie_piece("ptap1", x, 1.7, x + 1.0, PTAP_STRIP - 0.5)
    tie_bridge("ptap1", x, 1.2, x + 1.0, 1.7)
    tie_bridge("ptap1", x, PTAP_STRIP - 0.5, x + 1.0, PTAP_STRIP)

tie_piece("ntap1", injection_left - 0.6, VDD_TIE, injection_right + 0.6, VDD_TIE + SUPPLY_RAIL)
box("Metal2", injection_left - 0.6, VDD_TIE, injection_right + 0.6, VDD_TIE + SUPPLY_RAIL)
via_array("Via1", injection_left - 0.6, VDD_TIE, injection_right + 0.6, VDD_TIE + SUPPLY_RAIL)
text("Metal2.label", "vdd", 0.0, VDD_TIE + SUPPLY_RAIL / 2)
record_segment("vdd rail beside its label", "injection", 1.0, ["Metal1", "Metal2"],
               -1.0, VDD_TIE, 1.0, VDD_TIE + SUPPLY_RAIL, "x")
vdd_well_top = INJECTION_BOTTOM + injection_finger + 0.9
box("NWell", injection_left - 0.84, VDD_TIE - 0.24, injection_right + 0.84, vdd_well_top)

# CMFB resistor band
RESISTOR_BOTTOM = snap(vdd_well_top + 1.2 + 0.61)
cmfb_bottom_terminal = RESISTOR_BOTTOM - 0.28
cmfb_top_terminal = RESISTOR_BOTTOM + cmfb_length + 0.28
band_mix = {"mix_p": snap(cmfb_top_terminal + 0.7), "mix_n": snap(cmfb_top_terminal + 1.4)}
counts = {}
for name, x in zip(CMFB_ROW, cmfb_x):
    place("rppd", {"w": f"{cmfb_width:g}u", "l": f"{cmfb_length:g}u"}, x, RESISTOR_BOTTOM)
    counts[name] = counts.get(name, 0) + 1
    label = "dummy" if name == "dummy" else f"{name}.{'ab'[counts[name] - 1]}"
    text("TEXT", label, x + cmfb_width / 2, RESISTOR_BOTTOM + cmfb_length / 2)
    middle = x + cmfb_width / 2
    if name == "dummy":
        box("Metal1", middle - 0.2, cmfb_bottom_terminal, middle + 0.2, cmfb_top_terminal)
        continue
    via("Via1", middle, cmfb_bottom_terminal)
    upper = DEVICES[name][5][0]
    box("Metal1", middle - 0.105, cmfb_top_terminal, middle + 0.105, band_mix[upper] + 0.145)
    via("Via1", middle, band_mix[upper])
box("Metal2", cmfb_x[1], cmfb_bottom_terminal - 0.15, cmfb_x[-2] + cmfb_width, cmfb_bottom_terminal + 0.15)
text("Metal2.label", "cm_sense", cmfb_x[1] + 0.5, cmfb_bottom_terminal)

# Load rows: row 1 gates at the bottom, row 2 gates at the top, vdd_load tie between
band_top = band_mix["mix_n"] + 0.4
load_well_bottom = snap(band_top + 1.2)
LOAD_BOTTOM = snap(load_well_bottom + 1.0)
LOAD_TIE = snap(LOAD_BOTTOM + load_finger + 0.8)
LOAD_TOP_BOTTOM = snap(LOAD_TIE + SUPPLY_RAIL + 0.8)
load_counts = {}
load_rows = [place_row(LOAD_ROWS[0], LOAD_BOTTOM, load_counts), place_row(LOAD_ROWS[1], LOAD_TOP_BOTTOM, load_counts)]
for kind in ("xmlp", "xmln"):
    if load_counts.get(kind) != DEVICES[kind][4]:
        raise ValueError(f"{kind}: {load_counts.get(kind)} units placed, {DEVICES[kind][4]} in the table")
load_left, load_right = row_span(load_rows[0])
gate_y = {0: LOAD_BOTTOM - 0.365, 1: LOAD_TOP_BOTTOM + load_finger + 0.365}
load_levels = {0: strap_levels(LOAD_BOTTOM, load_finger, ["mix_p", "mix_n"]),
               1: strap_levels(LOAD_TOP_BOTTOM, load_finger, ["mix_n", "mix_p"])}
for row_index, row in enumerate(load_rows):
    side = "bottom" if row_index == 0 else "top"
    for unit in row:
        unit.land(load_levels[row_index])
        unit.gate_contact(side)
        unit.stubs("vdd_load", LOAD_TIE if row_index == 0 else LOAD_TIE + SUPPLY_RAIL, "source to vdd_load tie")
        if unit.dummy:
            unit.short_to_gate(side)
        else:
            via("Via1", unit.centre, gate_y[row_index])
    box("Metal2", load_left - 2.2, gate_y[row_index] - 0.145, load_right, gate_y[row_index] + 0.145)
    for net, y, height in load_levels[row_index]:
        strap(net, y, height, load_left, load_right)
        record_segment(f"load row {row_index + 1} {net} strap", "load", 0.5, "Metal2",
                       load_left + 1.5, y - height / 2, load_right - 1.5, y + height / 2, "x")
tie_piece("ntap1", load_left, LOAD_TIE, load_right, LOAD_TIE + SUPPLY_RAIL)
box("Metal2", load_left, LOAD_TIE, load_right, LOAD_TIE + SUPPLY_RAIL)
via_array("Via1", load_left, LOAD_TIE, load_right, LOAD_TIE + SUPPLY_RAIL)
text("Metal2.label", "vdd_load", 0.0, LOAD_TIE + SUPPLY_RAIL / 2)
record_segment("vdd_load rail beside its label", "load", 1.0, ["Metal1", "Metal2"],
               -1.0, LOAD_TIE, 1.0, LOAD_TIE + SUPPLY_RAIL, "x")
cell_top = gate_y[1] + 0.145 + 1.0
box("NWell", load_left - 0.84, load_well_bottom, load_right + 0.84, cell_top - 0.3)

# Level-shift diode: a column each side of the first load row, mirrored
# The columns' n-wells keep 1.8 um from the load's, and their ties keep the
# 3.2 um that buried layers of different nets need from the load's tie.
shift_counts = {}
left_column = place_row(list(reversed(SHIFT_COLUMN)), LOAD_BOTTOM, shift_counts, start=-column_outer)
right_column = place_row(SHIFT_COLUMN, LOAD_BOTTOM, shift_counts, start=column_well + 0.4)
if shift_counts.get("xmshift") != DEVICES["xmshift"][4]:
    raise ValueError(f"xmshift: {shift_counts.get('xmshift')} units placed, {DEVICES['xmshift'][4]} in the table")
shift_levels = strap_levels(LOAD_BOTTOM, shift_finger, ["cm_tap", "shift"])
shift_tie = snap(LOAD_BOTTOM + shift_finger + 0.8)
tie_inner = load_right + 0.84 + 3.2 + 0.3
if tie_inner + 1.0 > column_outer:
    raise ValueError("the level-shift column is too narrow for its cm_tap tie")
stack = {}
for sign, column in ((-1, left_column), (1, right_column)):
    for unit in column:
        unit.land(shift_levels)
        unit.gate_contact("bottom")
        unit.short_to_gate("bottom", stripes=None if unit.dummy else [1])
        unit.stubs("cm_tap", shift_tie, "source to cm_tap tie")
    x0, x1 = sorted((sign * tie_inner, sign * column_outer))
    tie_piece("ntap1", x0, shift_tie, x1, shift_tie + 1.0)
    x0, x1 = sorted((sign * column_well, sign * (column_outer + 0.4)))
    box("NWell", x0, LOAD_BOTTOM - 0.6, x1, shift_tie + 1.3)
    inner = column[0] if sign > 0 else column[-1]
    for net, y, height in shift_levels:
        x0, x1 = sorted((sign * (column_well + 0.4), sign * column_outer))
        strap(net, y, height, x0, x1)
        # Via stack up to the Metal4 strap that joins the columns
        x = inner.centre
        via("Via2", x, y)
        box("Metal3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        via("Via3", x, y)
        stack.setdefault(net, []).append(x)
for net, y, height in shift_levels:
    box("Metal4", min(stack[net]) - 0.25, y - 0.25, max(stack[net]) + 0.25, y + 0.25)

# cm_gate: both load gate straps, out to the level-shift resistors' tops
cm_gate_x = load_left - 1.8
box("Metal3", cm_gate_x - 0.15, gate_y[0] - 0.145, cm_gate_x + 0.15, gate_y[1] + 0.145)
for y in gate_y.values():
    via("Via2", cm_gate_x, y)
text("Metal2.label", "cm_gate", cm_gate_x, gate_y[0])
resistor_middle = resistor_x + resistor_width / 2
box("Metal2", -resistor_middle - 0.15, gate_y[1] - 0.145, resistor_middle + 0.15, gate_y[1] + 0.145)

# Level-shift resistors: xrreturn on the left, xrshift on the right, cm_gate at the top
for name, sign in (("xrreturn", -1), ("xrshift", 1)):
    width, length = DEVICES[name][1], DEVICES[name][2]
    bottom = snap(gate_y[1] - 0.28 - length)
    x0 = resistor_x if sign > 0 else -resistor_x - width
    place("rppd", {"w": f"{width:g}u", "l": f"{length:g}u"}, x0, bottom)
    text("TEXT", name, x0 + width / 2, bottom + length / 2)
    middle = x0 + width / 2
    for y in (bottom - 0.28, gate_y[1]):
        box("Metal1", middle - 0.145, y - 0.145, middle + 0.145, y + 0.145)
        via("Via1", middle, y)

    # Bottom end up the riser to the column's strap
    net = DEVICES[name][5][1]
    end_y = bottom - 0.28
    strap_y = next(y for level, y, height in shift_levels if level == net)
    x = sign * riser_x
    box("Metal2", min(middle, x) - 0.15, end_y - 0.145, max(middle, x) + 0.15, end_y + 0.145)
    via("Via2", x, end_y)
    box("Metal3", x - 0.15, end_y - 0.145, x + 0.15, strap_y + 0.25)
    via("Via2", x, strap_y)
    x0, x1 = sorted((x + sign * 0.15, sign * column_outer))
    box("Metal2", x0, strap_y - 0.25, x1, strap_y + 0.25)
    text("Metal2.label", net, x, end_y)
    record_segment(f"{net} riser", "level_shift", 1.0, "Metal3", x - 0.15, end_y + 0.5, x + 0.15, strap_y - 0.5, "y")

# mix verticals beside the s verticals, from the quad up through the load rows
first = s_edge + 0.6 + MIX_VERTICAL / 2
second = first + MIX_VERTICAL + 0.5
mix_verticals = [("mix_p", -first), ("mix_n", -second), ("mix_n", first), ("mix_p", second)]
mix_bottom = min(y - height / 2 for net, y, height in quad_levels if net.startswith("mix"))
mix_top = max(y + height / 2 for net, y, height in load_levels[1])
for net, x in mix_verticals:
    box("Metal3", x - MIX_VERTICAL / 2, mix_bottom, x + MIX_VERTICAL / 2, mix_top)
    landings = [(y, height, "quad") for level, y, height in quad_levels + load_levels[0] + load_levels[1]
                if level == net]
    landings.append((band_mix[net], 0.4, "cmfb"))
    for y, height, branch in landings:
        via_array("Via2", x - MIX_VERTICAL / 2, y - height / 2, x + MIX_VERTICAL / 2, y + height / 2)
        record_vias(f"{net} vertical at {x:.2f} at {y:.2f}", branch, 1.0, "Via2",
                    x - MIX_VERTICAL / 2, y - height / 2, x + MIX_VERTICAL / 2, y + height / 2)
    record_segment(f"{net} vertical at {x:.2f}", "quad", 1.0, "Metal3",
                   x - MIX_VERTICAL / 2, mix_bottom + 1.0, x + MIX_VERTICAL / 2, mix_top - 1.0, "y")
    text("Metal3.label", net, x, mix_top - 0.3)
for net, y in band_mix.items():
    xs = [x for vertical_net, x in mix_verticals if vertical_net == net]
    box("Metal2", min(xs) - MIX_VERTICAL / 2, y - 0.2, max(xs) + MIX_VERTICAL / 2, y + 0.2)

# s port labels on the verticals
for net in ("s_p", "s_n"):
    x = next(x for vertical_net, x, width, unit in s_verticals if vertical_net == net)
    text("Metal3.label", net, x, s_top - 0.2)
for net in ("gm_p", "gm_n"):
    y = gm_near if net == "gm_p" else gm_far
    text("Metal2.label", net, -EDGE - gm_right - 5.8, y)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
paths["generated"] = "by layout/mixer_core.py, do not edit"
with open(PATHS, "w") as stream:
    json.dump(paths, stream, indent=1)
width, height = top.dbbox().width(), top.dbbox().height()
print(f"wrote {OUTPUT}: {width:.2f} x {height:.2f} um")
print(f"area: {AREA_BEFORE_UM2:.0f} um2 before, {width * height:.0f} um2 now")
print(f"wrote {PATHS}: {len(paths['segments'])} segments, {len(paths['vias'])} via groups, "
      f"{len(paths['stripes'])} stripes")
