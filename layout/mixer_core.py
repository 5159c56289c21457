# Mixer core layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import GAP, snap, strap_levels, Drawing  # noqa: E402

AREA_BEFORE_UM2 = 54.08 * 63.93

# Devices: PCell, total width, length, fingers, units drawn, nets
# Units are drawn as separate PCells of width / units and fingers / units.
# Nets are (source, gate, drain) for MOS, (top, bottom) for resistors.
DEVICES = {
    "xmgp": ("nmos", 160, 0.13, 16, 4, ("vss", "gm_p", "s_p")),
    "xmgn": ("nmos", 160, 0.13, 16, 4, ("vss", "gm_n", "s_n")),
    "xmgr": ("nmos", 20, 0.13, 2, 1, ("vss", "gm_cm", "s_rep")),
    "xmq1": ("nmos", 80, 0.13, 16, 2, ("s_p", "lo_p", "mix_p")),
    "xmq2": ("nmos", 80, 0.13, 16, 2, ("s_p", "lo_n", "mix_n")),
    "xmq3": ("nmos", 80, 0.13, 16, 2, ("s_n", "lo_p", "mix_n")),
    "xmq4": ("nmos", 80, 0.13, 16, 2, ("s_n", "lo_n", "mix_p")),
    "xmqr1": ("nmos", 10, 0.13, 2, 2, ("s_rep", "lo_p", "d_rep")),
    "xmqr2": ("nmos", 10, 0.13, 2, 2, ("s_rep", "lo_n", "d_rep")),
    "xmrd": ("pmos", 80, 0.5, 16, 2, ("vdd", "d_rep", "d_rep")),
    "xmrm": ("pmos", 80, 0.5, 16, 2, ("vdd", "d_rep", "sense")),
    "xmnd": ("nmos", 10, 1.0, 2, 2, ("vss", "sense", "sense")),
    "xmnm": ("nmos", 10, 1.0, 2, 2, ("vss", "sense", "inj")),
    "xmip": ("pmos", 120, 0.5, 24, 2, ("vdd", "inj", "s_p")),
    "xmin": ("pmos", 120, 0.5, 24, 2, ("vdd", "inj", "s_n")),
    "xminj": ("pmos", 10, 0.5, 2, 2, ("vdd", "inj", "inj")),
    "xmir": ("pmos", 15, 0.5, 3, 3, ("vdd", "inj", "s_rep")),
    "xmshift": ("pmos", 40, 0.5, 4, 2, ("cm_tap", "shift", "shift")),
    "xmlp": ("pmos", 320, 0.5, 32, 4, ("vdd_load", "cm_gate", "mix_p")),
    "xmln": ("pmos", 320, 0.5, 32, 4, ("vdd_load", "cm_gate", "mix_n")),
    "xrcp": ("rppd", 3, 1.9, 1, 2, ("mix_p", "cm_sense")),
    "xrcn": ("rppd", 3, 1.9, 1, 2, ("mix_n", "cm_sense")),
}

# Level-shift divider, two chains of one unit segment
SHIFT_CHAIN = ["cm_tap", "shift_a", "shift_b", "shift_c", "shift_d", "shift_e", "cm_gate"]
RETURN_CHAIN = ["cm_gate", "return_a", "return_b", "return_c", "return_d", "return_e", "return_f", "shift"]
SEGMENT = (0.5, 8.0)
LEGS = {}
for leg, chain in (("xrshift", SHIFT_CHAIN), ("xrreturn", RETURN_CHAIN)):
    LEGS[leg] = [f"{leg}{index + 1}" for index in range(len(chain) - 1)]
    for name, high, low in zip(LEGS[leg], chain, chain[1:]):
        DEVICES[name] = ("rppd", *SEGMENT, 1, 1, (high, low))

# Rows, left to right, each centred on x = 0
# A dummy takes the finger of the unit beside it. Units of one device are
# named .a, .b, ... in the order placed. A half lists the right-hand half
# from the axis outwards, and the left-hand half mirrors it.
# The transconductor's halves are not mirror images, so that an s_n vertical
# is outermost on the left and an s_p vertical on the right, each beside the
# other side's mix vertical.
GM_ROW = ["dummy", "xmgn", "xmgp", "xmgp", "xmgn", "xmgr", "xmgp", "xmgn", "xmgn", "xmgp", "dummy"]
QUAD_ROW = ["dummy", "xmq1", "xmq2", "xmq3", "xmq4", "xmqr1", "xmqr2", "xmqr2", "xmqr1",
            "xmq4", "xmq3", "xmq2", "xmq1", "dummy"]
SENSE_ROW = ["dummy", "xmrd", "xmrm", "xmrm", "xmrd", "dummy"]
SENSE_HALF = ["dummy", "xmnm", "xmnd", "dummy"]
INJECTION_ROW = ["dummy", "xmip", "xmin", "xmir", "xminj", "xmir", "xminj", "xmir", "xmin", "xmip", "dummy"]
CMFB_HALF = ["dummy", "xrcn", "xrcp", "dummy"]
DIVIDER_ROW = ["dummy"] + [name for pair in zip(LEGS["xrreturn"], LEGS["xrshift"] + [None])
                           for name in pair if name] + ["dummy"]
LOAD_ROWS = [["dummy", "xmlp", "xmln", "xmln", "xmlp", "dummy"],
             ["dummy", "xmlp", "xmln", "xmln", "xmlp", "dummy"]]
# Level-shift diode beside the load's first row, in n-wells on cm_tap
SHIFT_HALF = ["dummy", "xmshift", "dummy"]

# Spacing (um)
GM_GAP = 1.0
RESISTOR_GAP = 1.0
# Groups side by side in one band stand this far apart, more than the
# matching check's 1.2 um, so that each is a row with its own end dummies
GROUP_GAP = 2.0
VSS_VERTICAL = 1.2
MIX_VERTICAL = 1.3
# Each supply's current enters its rail at the label and splits both ways,
# so a rail is wide enough there for half of it at 1 mA/um
VSS_RAIL = 4.8
VDD_RAIL = 3.2
LOAD_RAIL = 2.0
EDGE = 1.5

canvas = Drawing("mixer_core", DEVICES)
box, text, via, via_array, stripe_via = canvas.box, canvas.text, canvas.via, canvas.via_array, canvas.stripe_via
strap, vertical, tie_piece, tie_bridge = canvas.strap, canvas.vertical, canvas.tie_piece, canvas.tie_bridge


def row_span(units):
    return units[0].x, units[-1].right


def level(levels, net):
    return next((y, height) for strap_net, y, height in levels if strap_net == net)


# Vertical plan, bottom up
gm_finger = canvas.finger("xmgp")
quad_finger = canvas.finger("xmq1")
sense_finger = canvas.finger("xmrd")
injection_finger = canvas.finger("xmip")
shift_finger = canvas.finger("xmshift")
load_finger = canvas.finger("xmlp")
if gm_finger < 6.0 or quad_finger < 4.8:
    raise ValueError("transconductor fingers need 6 um and quad fingers 4.8 um for their straps")

GM_BOTTOM = VSS_RAIL + 3.2
QUAD_BOTTOM = snap(GM_BOTTOM + gm_finger + 1.6)
PTAP_STRIP = snap(QUAD_BOTTOM + quad_finger + 1.0)
SENSE_BOTTOM = snap(PTAP_STRIP + 2.3)
VDD_TIE = snap(SENSE_BOTTOM + sense_finger + 0.8)
INJECTION_BOTTOM = snap(VDD_TIE + VDD_RAIL + 0.8)

# Transconductor row, the replica's unit at its centre
gm_units = canvas.place_row(GM_ROW, GM_BOTTOM, gap=GM_GAP)
gm_left, gm_right = row_span(gm_units)
# Three landings a stripe, because one stripe of the pair carries about 0.4 mA
GM_LANDINGS = 3
gm_levels = []
for index in range(GM_LANDINGS):
    middle = GM_BOTTOM + gm_finger * (2 * index + 1) / (2 * GM_LANDINGS)
    gm_levels += [("vss", snap(middle - 0.5), 0.5), ("s", snap(middle + 0.5), 0.5)]
# Gate straps below the row: gm_p nearest, then gm_cm, then gm_n
gate_straps = {"gm_p": GM_BOTTOM - 0.365, "gm_cm": GM_BOTTOM - 1.165, "gm_n": GM_BOTTOM - 1.965}
for unit in gm_units:
    # Dummies do not land on the vss straps, so no current passes through their thin stripes
    if unit.dummy:
        bar = unit.gate_contact("bottom")
        unit.short_to_gate("bottom")
        box("Metal1", unit.x - 0.4, 0.6, unit.x + 0.23, bar)
        continue
    unit.land([(unit.drain if net == "s" else net, y, height) for net, y, height in gm_levels])
    for net, y, height in gm_levels:
        if net == "s":
            strap(unit.drain, y, height, unit.x, unit.right)
    bar = unit.gate_contact("bottom")
    y = gate_straps[unit.gate]
    box("Metal1", unit.centre - 0.105, y - 0.145, unit.centre + 0.105, bar)
    via("Via1", unit.centre, y)
for net, y, height in gm_levels:
    if net == "vss":
        strap("vss", y, height, gm_left, gm_right)
# gm_cm runs the whole row between the two gate straps, so both see it alike
for net, y in gate_straps.items():
    box("Metal2", -EDGE - gm_right - 6.0, y - 0.145, gm_right, y + 0.145)
    text("Metal2.label", net, -EDGE - gm_right - 5.8, y)

# Quad row: every gate at the bottom, lo_p on the near strap, lo_n on the far one
# Both LO straps run under the same units and are crossed by the same s
# verticals, so each couples alike to both sides. A vss strap shields them
# from the transconductor row below. The straps run mix_p, s_p, s_n, mix_n
# between two vss shields, so each s strap has one mix strap beside it.
shield_y = QUAD_BOTTOM - 1.81
quad_units = canvas.place_row(QUAD_ROW, QUAD_BOTTOM)
quad_left, quad_right = row_span(quad_units)
quad_levels = strap_levels(QUAD_BOTTOM, quad_finger, ["vss", "mix_p", "s_p", "s_n", "mix_n", "vss"],
                           margin=0.1, thin=(0, 5))
# The replica's straps take the s levels at the row's centre
replica_levels = [("s_rep" if net == "s_p" else "d_rep", y, height) for net, y, height in quad_levels
                  if net in ("s_p", "s_n")]
replica = [unit for unit in quad_units if unit.kind in ("xmqr1", "xmqr2")]
replica_left, replica_right = replica[0].x, replica[-1].right
lo_y = {"lo_p": QUAD_BOTTOM - 0.365, "lo_n": QUAD_BOTTOM - 1.165}
active_quad = [unit for unit in quad_units if not unit.dummy]
lo_left, lo_right = active_quad[0].x, active_quad[-1].right
for unit in quad_units:
    if unit.dummy:
        unit.land(quad_levels)
        bar = unit.gate_contact("top")
        unit.short_to_gate("top")
        box("Metal1", unit.x + 0.07, bar, unit.x + 0.33, PTAP_STRIP + 0.5)
        continue
    unit.land(replica_levels + quad_levels if unit in replica else quad_levels)
    bar = unit.gate_contact("bottom")
    if unit.gate == "lo_p":
        via("Via1", unit.centre, lo_y["lo_p"])
    else:
        box("Metal1", unit.centre - 0.105, lo_y["lo_n"] - 0.145, unit.centre + 0.105, bar)
        via("Via1", unit.centre, lo_y["lo_n"])
for net, y in lo_y.items():
    box("Metal2", lo_left - 2.0, y - 0.145, lo_right, y + 0.145)
    text("Metal2.label", net, lo_left - 1.8, y)
strap("vss", shield_y, 0.4, quad_left, quad_right)
for net, y, height in quad_levels:
    if net == "vss":
        strap(net, y, height, quad_left, quad_right)
    else:
        strap(net, y, height, quad_left, replica_left - GAP)
        strap(net, y, height, replica_right + GAP, quad_right)
for net, y, height in replica_levels:
    strap(net, y, height, replica_left, replica_right)

# Transconductor sources down to the vss rail between units
for left, right in zip(gm_units, gm_units[1:]):
    vertical("vss", (left.right + right.x) / 2, VSS_VERTICAL, 0.3, shield_y + 0.2)

# Substrate strip above the quad, joined to the vss rail by the ring's sides
ring_half = max(-quad_left, quad_right) + 2.2

# s verticals: one over each transconductor unit, up to the injection row
s_verticals = []
for unit in gm_units:
    if not unit.dummy:
        width = snap(unit.extent + GM_GAP - VSS_VERTICAL - 0.6)
        s_verticals.append((unit.drain, unit.centre, width))
s_edge = max(abs(x) + width / 2 for net, x, width in s_verticals)

# Replica sense row, n-well on vdd, gates at the bottom, with the NMOS sense pair in halves beside it
sense_units = canvas.place_row(SENSE_ROW, SENSE_BOTTOM)
sense_left, sense_right = row_span(sense_units)
sense_levels = strap_levels(SENSE_BOTTOM, sense_finger, ["d_rep", "sense"])
nmos_inner = snap(sense_right + 0.31 + GROUP_GAP)
nmos_halves = canvas.place_halves(SENSE_HALF, SENSE_BOTTOM, nmos_inner)
nmos_outer = max(unit.right for unit in nmos_halves[1])
d_rep_gate = SENSE_BOTTOM - 0.365
for unit in sense_units:
    unit.stubs(unit.source, VDD_TIE)
    if not unit.dummy:
        unit.land(sense_levels)
    unit.wire_gate("bottom", "xmrd")
active_sense = [unit for unit in sense_units if not unit.dummy]
strap("d_rep", d_rep_gate, 0.29, active_sense[0].x, active_sense[-1].right)
sense_y, sense_height = level(sense_levels, "sense")
strap("sense", sense_y, sense_height, -nmos_outer, nmos_outer)
strap("d_rep", *level(sense_levels, "d_rep"), active_sense[0].x, active_sense[-1].right)
text("Metal2.label", "sense", 0.0, sense_y)

# NMOS sense pair: sources down to the substrate strip, gates at the top
nmos_levels = [("inj", *level(sense_levels, "d_rep")), ("sense", sense_y, sense_height)]
nmos_gate = SENSE_BOTTOM + sense_finger + 0.365
inj_verticals = []
for half in nmos_halves:
    for unit in half:
        unit.stubs("vss", PTAP_STRIP + 1.0)
        if not unit.dummy:
            unit.land(nmos_levels)
        unit.wire_gate("top", "xmnd")
    active = [unit for unit in half if not unit.dummy]
    box("Metal2", active[0].x, nmos_gate - 0.145, active[-1].right, nmos_gate + 0.145)
    strap("inj", *level(sense_levels, "d_rep"), active[0].x, active[-1].right)
    inj_verticals.append(snap((active[0].x + active[-1].right) / 2))

# Injection row, gates at the top, the replica's injection beside the diode at its centre
injection_units = canvas.place_row(INJECTION_ROW, INJECTION_BOTTOM)
injection_left, injection_right = row_span(injection_units)
main_injection = [unit for unit in injection_units if not unit.dummy]
main_left, main_right = main_injection[0].x, main_injection[-1].right
centre_block = [unit for unit in injection_units if unit.kind in ("xmir", "xminj")]
# Thin vdd straps above and below the s straps, so that each s strap has one
# beside it and the upper one is shielded from the inj gate strap
injection_levels = strap_levels(INJECTION_BOTTOM, injection_finger, ["vdd", "s_p", "s_rep", "s_n", "vdd"],
                                margin=0.1, thin=(0, 4))
inj_y = INJECTION_BOTTOM + injection_finger + 0.365
for unit in injection_units:
    # A source stripe between two injection fingers carries about 0.18 mA at the fast hot corner
    unit.stubs(unit.source, VDD_TIE + VDD_RAIL, width=0.3)
    if not unit.dummy:
        unit.land(injection_levels)
    unit.wire_gate("top", "xminj")
strap("inj", inj_y, 0.29, main_left, main_right)
text("Metal2.label", "inj", 0.0, inj_y)
for net, y, height in injection_levels:
    if net == "s_rep":
        strap(net, y, height, centre_block[0].x, centre_block[-1].right)
    else:
        strap(net, y, height, main_left, main_right)

# s verticals, landing on the transconductor, quad and injection straps
s_bottom = min(y for net, y, height in gm_levels if net == "s") - 0.25
s_top = max(y + height / 2 for net, y, height in injection_levels if net.startswith("s_"))
for net, x, width in s_verticals:
    vertical(net, x, width, s_bottom, s_top)
text("Metal3.label", "s_rep", 0.0, s_top - 0.3)
for net in ("s_p", "s_n"):
    x = next(x for vertical_net, x, width in s_verticals if vertical_net == net)
    text("Metal3.label", net, x, s_top - 0.2)

# Replica's drain up to the sense diode, and the mirrored injection up to the injection row's gates
d_rep_x = snap(s_verticals[len(s_verticals) // 2][2] / 2 + 0.6 + 0.25)
d_rep_bottom = level(replica_levels, "d_rep")[0] - level(replica_levels, "d_rep")[1] / 2
d_rep_top = level(sense_levels, "d_rep")[0] + 0.5
vertical("d_rep", d_rep_x, 0.5, d_rep_bottom, d_rep_top)
text("Metal3.label", "d_rep", d_rep_x, d_rep_top - 0.2)
for x in inj_verticals:
    vertical("inj", x, 0.6, level(sense_levels, "d_rep")[0] - 0.5, inj_y + 0.145)

# Resistor band and level-shift columns, whose widths set the core's with the rows below
vdd_well_top = INJECTION_BOTTOM + injection_finger + 0.9
band_tie = snap(vdd_well_top + 0.4)
DIVIDER_BOTTOM = snap(band_tie + 1.0 + 1.3)
segment_width, segment_length = SEGMENT
divider_span = len(DIVIDER_ROW) * segment_width + (len(DIVIDER_ROW) - 1) * RESISTOR_GAP
divider_x = [snap(-divider_span / 2 + index * (segment_width + RESISTOR_GAP)) for index in range(len(DIVIDER_ROW))]
cmfb_width = DEVICES["xrcp"][1] / DEVICES["xrcp"][4]
cmfb_length = DEVICES["xrcp"][2]
cmfb_inner = snap(divider_x[-1] + segment_width + GROUP_GAP + 0.5)
cmfb_right = [snap(cmfb_inner + index * (cmfb_width + RESISTOR_GAP)) for index in range(len(CMFB_HALF))]
cmfb_outer = cmfb_right[-1] + cmfb_width
band_half = cmfb_outer + 0.5
load_half = canvas.row_width(LOAD_ROWS[0]) / 2
column_well = load_half + 0.84 + 1.8
column_width = canvas.row_width(SHIFT_HALF)
column_outer = column_well + 0.4 + column_width
strip_half = max(ring_half, nmos_outer + 0.5)
half_width = max(-injection_left, injection_right, strip_half, column_outer + 0.4, band_half) + EDGE

# Supply rails and substrate ties
tie_piece("ptap1", -half_width, 0.0, half_width, 1.2)
box("Metal2", -half_width, 0.0, half_width, VSS_RAIL)
via_array("Via1", -half_width, 0.0, half_width, 1.2)
text("Metal2.label", "vss", 0.0, VSS_RAIL / 2)
box("Metal3", -half_width, 0.3, half_width, VSS_RAIL - 0.1)
via_array("Via2", -half_width, 0.3, half_width, VSS_RAIL - 0.1)
tie_piece("ptap1", -strip_half, PTAP_STRIP, strip_half, PTAP_STRIP + 1.0)
for x in (-ring_half, ring_half - 1.0):
    tie_piece("ptap1", x, 1.7, x + 1.0, PTAP_STRIP - 0.5)
    tie_bridge("ptap1", x, 1.2, x + 1.0, 1.7)
    tie_bridge("ptap1", x, PTAP_STRIP - 0.5, x + 1.0, PTAP_STRIP)

tie_piece("ntap1", injection_left - 0.6, VDD_TIE, injection_right + 0.6, VDD_TIE + VDD_RAIL)
box("Metal2", injection_left - 0.6, VDD_TIE, injection_right + 0.6, VDD_TIE + VDD_RAIL)
via_array("Via1", injection_left - 0.6, VDD_TIE, injection_right + 0.6, VDD_TIE + VDD_RAIL)
text("Metal2.label", "vdd", 0.0, VDD_TIE + VDD_RAIL / 2)
box("NWell", injection_left - 0.84, VDD_TIE - 0.24, injection_right + 0.84, vdd_well_top)
box("NWell", sense_left - 0.84, SENSE_BOTTOM - 1.0, sense_right + 0.84, VDD_TIE)

# Resistor band: the divider at the centre, a CMFB half each side of it, over a substrate tie
tie_piece("ptap1", -band_half, band_tie, band_half, band_tie + 1.0)


def tie_dummy(middle, high):
    """Short a dummy resistor's heads and tie them to the band's substrate tie."""
    box("Metal1", middle - 0.2, band_tie + 0.5, middle + 0.2, high)


# Divider: R S R ... S R between end dummies, so both legs share one centroid
# Each leg is a chain that alternates between the bottom and top heads. The
# xrreturn joints run in Metal1 just outside the heads, and the xrshift
# joints in Metal2 on the heads, so that neither crosses the other.
heads = {}
for name, x in zip(DIVIDER_ROW, divider_x):
    middle, low, high = canvas.resistor(name, x, DIVIDER_BOTTOM, segment_width, segment_length)
    if name == "dummy":
        tie_dummy(middle, high)
    else:
        heads[name] = (middle, low, high)
ends = {}
for leg, chain in (("xrshift", SHIFT_CHAIN), ("xrreturn", RETURN_CHAIN)):
    names = LEGS[leg]
    for index, net in enumerate(chain):
        # Node index joins units index - 1 and index, on their top heads for an even index
        at_top = index % 2 == 0
        points = [(heads[name][0], heads[name][2 if at_top else 1]) for name in names[max(index - 1, 0):index + 1]]
        if len(points) == 1:
            ends[(leg, net)] = points[0]
            continue
        (first, y), (second, _) = points
        if leg == "xrshift":
            canvas.metal2_joint(first, second, y)
            text("Metal2.label", net, (first + second) / 2, y)
        else:
            out = y + 0.52 if at_top else y - 0.52
            canvas.metal1_joint(first, second, y, out)
            text("Metal1.label", net, (first + second) / 2, out)
divider_top = DIVIDER_BOTTOM + segment_length + 0.28 + 0.52 + 0.15

# CMFB halves, mirrored, their tops up to local mix straps
CMFB_BOTTOM = snap(DIVIDER_BOTTOM + 2.0)
cmfb_bottom_terminal = CMFB_BOTTOM - 0.28
cmfb_top_terminal = CMFB_BOTTOM + cmfb_length + 0.28
band_mix = {"mix_p": snap(cmfb_top_terminal + 0.7), "mix_n": snap(cmfb_top_terminal + 1.4)}
cmfb_entries = ([(name, -x - cmfb_width) for name, x in reversed(list(zip(CMFB_HALF, cmfb_right)))]
                + list(zip(CMFB_HALF, cmfb_right)))
counts = {}
cmfb_names = canvas.name_units([name for name, x in cmfb_entries], counts)
canvas.check_counts(counts)
cmfb_active = []
for (name, x), unit_name in zip(cmfb_entries, cmfb_names):
    middle, low, high = canvas.resistor(unit_name, x, CMFB_BOTTOM, cmfb_width, cmfb_length)
    if name == "dummy":
        tie_dummy(middle, high)
        continue
    upper = DEVICES[name][5][0]
    cmfb_active.append((middle, upper))
    box("Metal1", middle - 0.25, low - 0.145, middle + 0.25, low + 0.145)
    via_array("Via1", middle - 0.25, low - 0.145, middle + 0.25, low + 0.145)
    box("Metal1", middle - 0.25, high, middle + 0.25, band_mix[upper] + 0.2)
    via_array("Via1", middle - 0.25, band_mix[upper] - 0.2, middle + 0.25, band_mix[upper] + 0.2)
cmfb_xs = [middle for middle, upper in cmfb_active]
box("Metal2", min(cmfb_xs) - 0.3, cmfb_bottom_terminal - 0.15, max(cmfb_xs) + 0.3, cmfb_bottom_terminal + 0.15)
text("Metal2.label", "cm_sense", max(cmfb_xs), cmfb_bottom_terminal)

# Load rows: row 1 gates at the bottom, row 2 gates at the top, vdd_load tie between
load_well_bottom = snap(divider_top + 1.0)
LOAD_BOTTOM = snap(load_well_bottom + 1.0)
LOAD_TIE = snap(LOAD_BOTTOM + load_finger + 0.8)
LOAD_TOP_BOTTOM = snap(LOAD_TIE + LOAD_RAIL + 0.8)
load_counts = {}
load_rows = [canvas.place_row(LOAD_ROWS[0], LOAD_BOTTOM, load_counts),
             canvas.place_row(LOAD_ROWS[1], LOAD_TOP_BOTTOM, load_counts)]
canvas.check_counts(load_counts)
load_left, load_right = row_span(load_rows[0])
gate_y = {0: LOAD_BOTTOM - 0.365, 1: LOAD_TOP_BOTTOM + load_finger + 0.365}
# mix_p lies next to the first row's gate strap and mix_n next to the second's, so cm_gate sees both alike
load_levels = {0: strap_levels(LOAD_BOTTOM, load_finger, ["mix_p", "mix_n"]),
               1: strap_levels(LOAD_TOP_BOTTOM, load_finger, ["mix_p", "mix_n"])}
for row_index, row in enumerate(load_rows):
    side = "bottom" if row_index == 0 else "top"
    for unit in row:
        unit.land(load_levels[row_index])
        unit.wire_gate(side)
        unit.stubs("vdd_load", LOAD_TIE if row_index == 0 else LOAD_TIE + LOAD_RAIL)
    box("Metal2", load_left - 2.2, gate_y[row_index] - 0.145, load_right, gate_y[row_index] + 0.145)
    for net, y, height in load_levels[row_index]:
        strap(net, y, height, load_left, load_right)
tie_piece("ntap1", load_left, LOAD_TIE, load_right, LOAD_TIE + LOAD_RAIL)
box("Metal2", load_left, LOAD_TIE, load_right, LOAD_TIE + LOAD_RAIL)
via_array("Via1", load_left, LOAD_TIE, load_right, LOAD_TIE + LOAD_RAIL)
text("Metal2.label", "vdd_load", 0.0, LOAD_TIE + LOAD_RAIL / 2)
cell_top = gate_y[1] + 0.145 + 1.0
box("NWell", load_left - 0.84, load_well_bottom, load_right + 0.84, cell_top - 0.3)

# Level-shift diode: a column each side of the first load row, mirrored
# The columns' n-wells keep 1.8 um from the load's, and their ties keep the
# 3.2 um that buried layers of different nets need from the load's tie.
columns = canvas.place_halves(SHIFT_HALF, LOAD_BOTTOM, column_well + 0.4)
shift_levels = strap_levels(LOAD_BOTTOM, shift_finger, ["cm_tap", "shift"])
shift_tie = snap(LOAD_BOTTOM + shift_finger + 0.8)
tie_inner = load_right + 0.84 + 3.2 + 0.3
if tie_inner + 1.0 > column_outer:
    raise ValueError("the level-shift column is too narrow for its cm_tap tie")
stack = {}
for sign, column in zip((-1, 1), columns):
    for unit in column:
        unit.land(shift_levels)
        unit.gate_contact("bottom")
        unit.short_to_gate("bottom", stripes=None if unit.dummy else unit.drains())
        unit.stubs("cm_tap", shift_tie)
    x0, x1 = sorted((sign * tie_inner, sign * column_outer))
    tie_piece("ntap1", x0, shift_tie, x1, shift_tie + 1.0)
    x0, x1 = sorted((sign * column_well, sign * (column_outer + 0.4)))
    box("NWell", x0, LOAD_BOTTOM - 0.6, x1, shift_tie + 1.3)
    diode = next(unit for unit in column if not unit.dummy)
    for net, y, height in shift_levels:
        x0, x1 = sorted((sign * (column_well + 0.4), sign * column_outer))
        strap(net, y, height, x0, x1, landing=False)
        # Via stack up to the Metal4 strap that joins the columns
        x = diode.centre
        box("Metal3", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        via_array("Via2", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        via_array("Via3", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        stack.setdefault(net, []).append(x)
for net, y, height in shift_levels:
    box("Metal4", min(stack[net]) - 0.5, y - 0.5, max(stack[net]) + 0.5, y + 0.5)
    text("Metal2.label", net, -column_outer + 0.5, y)

# cm_gate: both load gate straps and the divider's middle node
cm_gate_x = load_left - 1.8
box("Metal3", cm_gate_x - 0.15, gate_y[0] - 0.145, cm_gate_x + 0.15, gate_y[1] + 0.145)
for y in gate_y.values():
    via("Via2", cm_gate_x, y)
text("Metal2.label", "cm_gate", cm_gate_x, gate_y[0])
for leg in ("xrshift", "xrreturn"):
    x, y = ends[(leg, "cm_gate")]
    stripe_via(x, y)
    box("Metal2", x - 0.15, y - 0.145, x + 0.15, gate_y[0] + 0.145)

# Divider ends at cm_tap and shift, up Metal3 risers to the columns' Metal4 straps
for leg, net in (("xrshift", "cm_tap"), ("xrreturn", "shift")):
    x, y = ends[(leg, net)]
    strap_y = level(shift_levels, net)[0]
    stripe_via(x, y)
    box("Metal2", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    via_array("Via2", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box("Metal3", x - 0.25, y - 0.25, x + 0.25, strap_y + 0.5)
    via_array("Via3", x - 0.25, strap_y - 0.5, x + 0.25, strap_y + 0.5)

# mix verticals beside the s verticals, from the quad up through the load rows
first = s_edge + 0.6 + MIX_VERTICAL / 2
second = first + MIX_VERTICAL + 0.5
mix_verticals = [("mix_p", -first), ("mix_n", -second), ("mix_n", first), ("mix_p", second)]
for net, y in band_mix.items():
    for sign in (-1, 1):
        xs = [x for vertical_net, x in mix_verticals if vertical_net == net and x * sign > 0]
        near = [middle for middle, upper in cmfb_active if upper == net and middle * sign > 0]
        strap(net, y, 0.4, min(xs + near) - MIX_VERTICAL / 2, max(xs + near) + MIX_VERTICAL / 2)
mix_bottom = min(y - height / 2 for net, y, height in quad_levels if net.startswith("mix"))
mix_top = max(y + height / 2 for net, y, height in load_levels[1])
for net, x in mix_verticals:
    vertical(net, x, MIX_VERTICAL, mix_bottom, mix_top)
    text("Metal3.label", net, x, mix_top - 0.3)

canvas.write()
print(f"area: {AREA_BEFORE_UM2:.0f} um2 before, {canvas.top.dbbox().area():.0f} um2 now")
