# Bias block layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import snap, strap_levels, Drawing  # noqa: E402

# Devices: PCell, total width, length, fingers, units drawn, nets
# Units are drawn as separate PCells of width / units and fingers / units.
# Nets are (source, gate, drain) for MOS, (top, bottom) for resistors.
DEVICES = {
    "xmpdiode": ("pmos", 48, 2, 12, 4, ("vdd", "pb", "pb")),
    "xmpref": ("pmos", 48, 2, 12, 4, ("vdd", "pb", "nb")),
    "xmlna1": ("pmos", 48, 2, 12, 4, ("vdd", "pb", "v_lna")),
    "xmlna2": ("pmos", 48, 2, 12, 4, ("vdd", "pb", "v_lna")),
    "xmvsf": ("pmos", 48, 2, 12, 4, ("vdd", "pb", "v_sf")),
    "xmpnref": ("pmos", 48, 2, 12, 4, ("vdd", "pb", "nref")),
    "xmpqr": ("pmos", 132, 2, 33, 11, ("vdd", "pb", "v_gm")),
    "xmref": ("nmos", 20, 2, 4, 2, ("vss", "nb", "nb")),
    "xmsf1": ("nmos", 20, 2, 4, 2, ("vss", "nb", "sf")),
    "xmsf2": ("nmos", 20, 2, 4, 2, ("vss", "nb", "sf")),
    "xmdegen": ("nmos", 80, 2, 16, 8, ("degen", "nb", "pb")),
    "xmnref": ("nmos", 25, 2, 5, 5, ("vss", "nref", "nref")),
    "xmshift": ("nmos", 25, 2, 5, 5, ("vss", "nref", "shift")),
    "xmnlo": ("nmos", 25, 2, 5, 5, ("vss", "nref", "lo_ref")),
    "xmpullup": ("pmos", 0.5, 10, 1, 1, ("vdd", "vss", "start")),
    "xmsense": ("nmos", 2, 1, 1, 1, ("vss", "nb", "start")),
    "xmstart": ("nmos", 1, 1, 1, 1, ("nb", "start", "pb")),
    "xmnqr": ("nmos", 25, 0.13, 5, 1, ("s_b", "v_lo", "v_gm")),
    "xmngr": ("nmos", 10, 0.13, 1, 1, ("vss", "v_gm", "s_b")),
    "xmplo": ("pmos", 10, 0.5, 1, 1, ("vdd", "lo_ref", "lo_ref")),
    "xrdegen": ("rppd", 2, 14.8, 1, 1, ("degen", "vss")),
    "xrvsf": ("rppd", 1, 6, 1, 1, ("v_sf", "vss")),
}

# LO divider: both legs from one segment, so their ratio is 3 to 4
# The segment is 61.5 um / 4, which draws xrlot 0.27% long (46.125 um),
# inside the 1% that LVS allows for merged series resistors.
SEGMENT = (0.5, 15.375)
DEVICES["xrlot"] = ("rppd", SEGMENT[0], 3 * SEGMENT[1], 1, 3, ("vdd", "v_lo"))
DEVICES["xrlom"] = ("rppd", SEGMENT[0], 4 * SEGMENT[1], 1, 4, ("v_lo", "lo_ref"))

# PMOS array on pb, rows from the centre outwards, units of three fingers
# Each row below the centre is the row above it turned half round, so every
# device's units pair up about the array's centre, and xmpqr's odd unit
# takes the centre itself.
PMOS_CENTRE = ["xmpqr", "xmpref", "xmpdiode", "xmpqr", "xmpdiode", "xmpref", "xmpqr"]
PMOS_UPPER = [["xmlna1", "xmpnref", "xmpqr", "xmpdiode", "xmpqr", "xmvsf", "xmlna2"],
              ["xmpqr", "xmlna2", "xmvsf", "xmpref", "xmpnref", "xmlna1", "xmpqr"]]
PMOS_ROWS = [row[::-1] for row in PMOS_UPPER[::-1]] + [PMOS_CENTRE] + PMOS_UPPER

# NMOS reference on nb, two rows of two-finger units, the lower row the upper turned round
NB_UPPER = ["xmdegen", "xmsf1", "xmdegen", "xmref", "xmdegen", "xmsf2", "xmdegen"]
NB_ROWS = [NB_UPPER[::-1], NB_UPPER]

# NMOS reference on nref, one row of single fingers
# Five units a device cannot pair up about the centre, so the order is one
# in which the three centroids still coincide and no unit touches its own kind.
NREF_ROW = ["xmshift", "xmnref", "xmnlo", "xmnref", "xmnlo", "xmshift", "xmnlo", "xmnref",
            "xmshift", "xmnlo", "xmshift", "xmnref", "xmshift", "xmnref", "xmnlo"]

# Divider: xrlom and xrlot alternate, the three xrlot segments inside
DIVIDER_ROW = ["dummy", "xrlom", "xrlot", "xrlom", "xrlot", "xrlom", "xrlot", "xrlom", "dummy"]

# Small rows beside the divider
STARTUP_ROW = ["dummy", "xmsense", "xmstart", "dummy"]
STACK_ROW = ["dummy", "xmnqr", "xmngr", "dummy"]
LO_DIODE_ROW = ["dummy", "xmplo", "dummy"]
PULLUP_ROW = ["dummy", "xmpullup", "dummy"]
# The pull-up matches nothing, so its dummies are short: at its own 10 um
# length they would triple the row
DUMMY_SIZE = {"xmpullup": (0.5, 0.5)}
DEGEN_ROW = ["dummy", "xrdegen", "dummy"]
VSF_ROW = ["dummy", "xrvsf", "dummy"]

# Spacing (um)
GATE_GAP = 1.3
RESISTOR_GAP = 1.0
TIE = 1.0
TIE_SPACE = 0.8
STRAP_MAX = 1.0
LINE = 0.3
LINE_PITCH = 0.6
VERTICAL = 0.5
VSS_RAIL = 2.0
VDD_RAIL = 2.0
EDGE = 1.0

canvas = Drawing("bias", DEVICES, dummy_size=DUMMY_SIZE)
box, text, via, via_array, stripe_via, place = (
    canvas.box, canvas.text, canvas.via, canvas.via_array, canvas.stripe_via, canvas.place)
strap, tie_piece, resistor = canvas.strap, canvas.tie_piece, canvas.resistor
metal1_joint, metal2_joint = canvas.metal1_joint, canvas.metal2_joint


def land_wide(unit, levels, width):
    """A widened stripe and a Via1 array at every strap of its net."""
    for x, net in unit.stripes():
        for strap_net, y, height in levels:
            if strap_net == net:
                box("Metal1", x - width / 2, unit.bottom, x + width / 2, unit.top)
                via_array("Via1", x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def riser(unit, x, y, side="top"):
    """A Metal1 riser from a stripe or the gate strip to a Via1 at height y."""
    start = unit.top if side == "top" else unit.bottom
    box("Metal1", x - 0.08, start, x + 0.08, y)
    stripe_via(x, y)


def row_nets(units, first=()):
    nets = list(first)
    for unit in units:
        for net in (unit.source, unit.drain):
            if net not in nets:
                nets.append(net)
    return nets


def tie_strip(pcell, net, x0, y0, x1, y1, reach=None):
    """A tie with a Metal2 strip over it, out to x = +-reach, that verticals of its net land on."""
    tie_piece(pcell, x0, y0, x1, y1)
    via_array("Via1", x0, y0, x1, y1)
    strap(net, (y0 + y1) / 2, y1 - y0, -reach if reach else x0, reach if reach else x1)


def head_pad(x, y, net, width=0.5):
    """Via1 array from a resistor head to a Metal2 pad that a vertical lands on."""
    box("Metal1", x - width / 2, y - 0.15, x + width / 2, y + 0.15)
    via_array("Via1", x - width / 2, y - 0.15, x + width / 2, y + 0.15)
    strap(net, y, 0.4, x - width / 2 - 0.1, x + width / 2 + 0.1)


# Plan the heights, bottom up
pmos_finger = canvas.finger("xmpdiode")
nb_finger = canvas.finger("xmref")
nref_finger = canvas.finger("xmnref")
divider_width, segment = SEGMENT

BAND = VSS_RAIL + 1.5
band_top = BAND + segment + 0.43 + 0.67
VLO_LINE = snap(band_top + 0.5)
VDD_LINE = snap(VLO_LINE + LINE_PITCH)
NREF_BOTTOM = snap(VDD_LINE + 1.3)
NREF_TIE = snap(NREF_BOTTOM + nref_finger + TIE_SPACE)
NB_BOTTOM = snap(NREF_TIE + TIE + TIE_SPACE)
NB_TOP_BOTTOM = snap(NB_BOTTOM + nb_finger + GATE_GAP)
NB_TIE = snap(NB_TOP_BOTTOM + nb_finger + TIE_SPACE)
WELL = snap(NB_TIE + TIE + 1.0)
WELL_TIE = snap(WELL + 0.4)
PMOS_BOTTOM = snap(WELL_TIE + TIE + TIE_SPACE)
pmos_pitch = pmos_finger + GATE_GAP
pmos_bottoms = [snap(PMOS_BOTTOM + index * pmos_pitch) for index in range(len(PMOS_ROWS))]
VDD_TIE = snap(pmos_bottoms[-1] + pmos_finger + GATE_GAP + 0.4)

# Place the PMOS array, gates alternately at the top and the bottom of each row
pmos_counts = {}
pmos_rows = [canvas.place_row(["dummy"] + row + ["dummy"], bottom, pmos_counts)
             for row, bottom in zip(PMOS_ROWS, pmos_bottoms)]
canvas.check_counts(pmos_counts)
pmos_left, pmos_right = pmos_rows[0][0].x, pmos_rows[0][-1].right
for index, row in enumerate(pmos_rows):
    side = "top" if index % 2 == 0 else "bottom"
    levels = strap_levels(row[0].bottom, pmos_finger, row_nets(row, ("vdd",)), tallest=STRAP_MAX)
    for unit in row:
        unit.land(levels)
        bar = unit.wire_gate(side)
    for net, y, height in levels:
        strap(net, y, height, pmos_left, pmos_right)
    strap("pb", bar, 0.29, pmos_left, pmos_right)
half_width = snap(-pmos_left + 0.84 + EDGE)

# Tie the well at both ends of the array
# The array is taller than the 20 um that LU.a allows from a well tie.
tie_strip("ntap1", "vdd", -half_width + EDGE, WELL_TIE, half_width - EDGE, WELL_TIE + TIE)
tie_piece("ntap1", -half_width + EDGE, VDD_TIE, half_width - EDGE, VDD_TIE + VDD_RAIL)
via_array("Via1", -half_width + EDGE, VDD_TIE, half_width - EDGE, VDD_TIE + VDD_RAIL)
strap("vdd", VDD_TIE + VDD_RAIL / 2, VDD_RAIL, -half_width, half_width)
text("Metal2.label", "vdd", 0.0, VDD_TIE + VDD_RAIL / 2)
box("NWell", -half_width + EDGE - 0.3, WELL, half_width - EDGE + 0.3, VDD_TIE + VDD_RAIL + 0.3)

# Place the nb rows, gates between them, vss sources out to the ties above and below
nb_counts = {}
nb_rows = [canvas.place_row(["dummy"] + row + ["dummy"], bottom, nb_counts)
           for row, bottom in zip(NB_ROWS, (NB_BOTTOM, NB_TOP_BOTTOM))]
canvas.check_counts(nb_counts)
nb_left, nb_right = nb_rows[0][0].x, nb_rows[0][-1].right
nb_levels = [strap_levels(row[0].bottom, nb_finger, ["degen", "pb", "nb", "sf"], tallest=STRAP_MAX)
             for row in nb_rows]
for row, levels, side, tie in zip(nb_rows, nb_levels, ("top", "bottom"), (NREF_TIE + TIE, NB_TIE)):
    for unit in row:
        unit.land(levels)
        unit.stubs("vss", tie)
        unit.wire_gate(side, "xmref")
    for net, y, height in levels:
        strap(net, y, height, nb_left, nb_right)
nb_gate_low, nb_gate_high = NB_BOTTOM + nb_finger + 0.365, NB_TOP_BOTTOM - 0.365
strap("nb", (nb_gate_low + nb_gate_high) / 2, nb_gate_high - nb_gate_low + 0.29, nb_left, nb_right)

# Place the nref row, gates below it, sources up to the tie
nref_counts = {}
nref_row = canvas.place_row(["dummy"] + NREF_ROW + ["dummy"], NREF_BOTTOM, nref_counts)
canvas.check_counts(nref_counts)
nref_left, nref_right = nref_row[0].x, nref_row[-1].right
nref_levels = strap_levels(NREF_BOTTOM, nref_finger, ["nref", "shift", "lo_ref"], tallest=STRAP_MAX)
for unit in nref_row:
    unit.land(nref_levels)
    unit.stubs("vss", NREF_TIE)
    unit.wire_gate("bottom", "xmnref")
for net, y, height in nref_levels:
    strap(net, y, height, nref_left, nref_right)
strap("nref", NREF_BOTTOM - 0.365, 0.29, nref_left, nref_right)

# Tie the substrate between the NMOS groups and under the well
tie_strip("ptap1", "vss", -half_width + EDGE, NREF_TIE, half_width - EDGE, NREF_TIE + TIE, reach=half_width)
tie_strip("ptap1", "vss", -half_width + EDGE, NB_TIE, half_width - EDGE, NB_TIE + TIE, reach=half_width)

# Place the divider at the centre of the band
# xrlot runs vdd, then down and up through its segments to v_lo at its
# right-hand end, and xrlom from there back to lo_ref at the left. The
# xrlot joints run in Metal2 on the heads, the xrlom joints in Metal1 just
# outside them, so that neither crosses the other.
divider_span = len(DIVIDER_ROW) * divider_width + (len(DIVIDER_ROW) - 1) * RESISTOR_GAP
divider_counts = {}
divider = []
for index, (name, kind) in enumerate(zip(canvas.name_units(DIVIDER_ROW, divider_counts), DIVIDER_ROW)):
    x = snap(-divider_span / 2 + index * (divider_width + RESISTOR_GAP))
    divider.append((kind, *resistor(name, x, BAND, divider_width, segment)))
canvas.check_counts(divider_counts)
heads = {}
for kind, middle, low, high in divider:
    if kind == "dummy":
        box("Metal1", middle - 0.2, 0.5, middle + 0.2, high)
    else:
        heads.setdefault(kind, []).append((middle, low, high))
lot, lom = heads["xrlot"], heads["xrlom"]
metal2_joint(lot[1][0], lot[2][0], lot[1][2])
metal2_joint(lot[0][0], lot[1][0], lot[0][1])
metal1_joint(lot[2][0], lom[3][0], lot[2][1], lot[2][1] - 0.52)
metal1_joint(lom[2][0], lom[3][0], lom[3][2], lom[3][2] + 0.52)
metal1_joint(lom[1][0], lom[2][0], lom[1][1], lom[1][1] - 0.52)
metal1_joint(lom[0][0], lom[1][0], lom[0][2], lom[0][2] + 0.52)
v_lo_y = lot[2][1] - 0.52
head_pad((lot[2][0] + lom[3][0]) / 2, v_lo_y, "v_lo", width=0.6)
head_pad(lot[0][0], lot[0][2], "vdd")
head_pad(lom[0][0], lom[0][1], "lo_ref")

# Place the LO diode in its own well left of the divider, gate and drain to lo_ref at the bottom
plo_counts = {}
plo_right = snap(divider[0][1] - divider_width / 2 - 0.2 - 1.5 - 0.5)
lo_diode = canvas.place_row(LO_DIODE_ROW, BAND, plo_counts, left=plo_right - canvas.row_width(LO_DIODE_ROW))
canvas.check_counts(plo_counts)
plo_finger = DEVICES["xmplo"][1]
plo_tie = snap(BAND + plo_finger + TIE_SPACE)
for unit in lo_diode:
    bar = unit.wire_gate("bottom", "xmplo")
    unit.stubs("vdd", plo_tie)
    if not unit.dummy:
        box("Metal2", unit.centre - 0.2, bar - 0.2, lom[0][0] + 0.35, lom[0][1] + 0.2)
plo_left = lo_diode[0].x
tie_strip("ntap1", "vdd", plo_left, plo_tie, plo_right, plo_tie + TIE)
box("NWell", plo_left - 0.5, BAND - 0.9, plo_right + 0.5, plo_tie + TIE + 0.3)

# Place the start-up devices left of the LO diode, with a Metal2 line a net above them
startup_counts = {}
startup_right = snap(plo_left - 0.5 - 1.5)
startup = canvas.place_row(STARTUP_ROW, BAND, startup_counts, left=startup_right - canvas.row_width(STARTUP_ROW))
canvas.check_counts(startup_counts)
startup_top = max(unit.top for unit in startup)
startup_lines = {net: snap(startup_top + 1.0 + index * LINE_PITCH)
                 for index, net in enumerate(("start", "nb", "pb"))}
startup_pins = {net: [] for net in startup_lines}
for unit in startup:
    bar = unit.gate_contact("top")
    unit.stubs("vss", 0.5)
    if unit.dummy:
        unit.short_to_gate("top")
        continue
    riser(unit, unit.gates()[0], startup_lines[unit.gate], side="top")
    startup_pins[unit.gate].append(unit.gates()[0])
    for x, net in unit.stripes():
        if net in startup_lines:
            riser(unit, x, startup_lines[net])
            startup_pins[net].append(x)

# Place the pull-up in its own well above the lines, its gate out to the vss vertical
pullup_counts = {}
pullup_bottom = snap(startup_lines["pb"] + 1.4)
pullup = canvas.place_row(PULLUP_ROW, pullup_bottom, pullup_counts,
                          left=snap(startup_right - canvas.row_width(PULLUP_ROW)))
canvas.check_counts(pullup_counts)
pullup_left, pullup_right = pullup[0].x, pullup[-1].right
pullup_tie = snap(pullup_bottom + DEVICES["xmpullup"][1] + TIE_SPACE)
for unit in pullup:
    bar = unit.wire_gate("bottom")
    unit.stubs("vdd", pullup_tie)
    if unit.dummy:
        continue
    strap("vss", bar, 0.29, -half_width, unit.centre + 0.2)
    x, net = list(unit.stripes())[1]
    riser(unit, x, startup_lines["start"], side="bottom")
    startup_pins["start"].append(x)
tie_strip("ntap1", "vdd", pullup_left, pullup_tie, pullup_right, pullup_tie + TIE)
box("NWell", pullup_left - 0.5, pullup_bottom - 0.9, pullup_right + 0.5, pullup_tie + TIE + 0.3)

# Place the transconductor replica stack right of the divider, gates at the top
stack_counts = {}
stack = canvas.place_row(STACK_ROW, BAND, stack_counts, left=snap(divider[-1][1] + divider_width / 2 + 0.2 + 1.5))
canvas.check_counts(stack_counts)
quad, finger = stack[1], stack[2]
stack_levels = strap_levels(BAND, quad.finger, ["s_b", "v_gm"], tallest=STRAP_MAX)
# The replica finger carries its whole 2.75 reference units in one drain
# and one source stripe, so both are widened and landed with via arrays
for unit in stack:
    bar = unit.gate_contact("top")
    unit.stubs("vss", 0.5, width=0.3 if unit is finger else 0.16)
    if unit.dummy:
        unit.short_to_gate("top")
    elif unit is finger:
        land_wide(unit, stack_levels, 0.3)
    else:
        unit.land(stack_levels)
stack_right = stack[-1].right
for net, y, height in stack_levels:
    strap(net, y, height, quad.x, finger.right + (0.3 if net == "v_gm" else 0.0))
box("Metal1", quad.centre - 0.08, quad.top + 0.365, quad.centre + 0.08, VLO_LINE)
stripe_via(quad.centre, VLO_LINE)
finger_bar = finger.top + 0.365
via("Via1", finger.centre, finger_bar)
strap("v_gm", finger_bar, 0.29, finger.centre - 0.3, finger.centre + 0.3)
strap("v_lo", VLO_LINE, LINE, (lot[2][0] + lom[3][0]) / 2 - 0.3, quad.centre + 0.3)

# Place the resistor rows right of the stack
vsf_left = snap(stack_right + 1.7)
degen_left = snap(vsf_left + 3 * DEVICES["xrvsf"][1] + 2 * RESISTOR_GAP + 1.7)
resistor_ends = {}
for row, left in ((VSF_ROW, vsf_left), (DEGEN_ROW, degen_left)):
    device = row[1]
    width, length = DEVICES[device][1], DEVICES[device][2]
    for index, name in enumerate(row):
        middle, low, high = resistor(name, snap(left + index * (width + RESISTOR_GAP)), BAND, width, length)
        box("Metal1", middle - 0.2, 0.5, middle + 0.2, high if name == "dummy" else low)
        if name != "dummy":
            head_pad(middle, high, DEVICES[device][5][0], width=min(width, 1.0))
            resistor_ends[device] = (middle, high)

# Draw the vss rail and its substrate tie
tie_piece("ptap1", -half_width, 0.0, half_width, 1.0)
via_array("Via1", -half_width, 0.0, half_width, 1.0)
strap("vss", VSS_RAIL / 2, VSS_RAIL, -half_width, half_width)
box("Metal3", -half_width, 0.0, half_width, VSS_RAIL)
via_array("Via2", -half_width, 0.0, half_width, VSS_RAIL)
text("Metal2.label", "vss", 0.0, VSS_RAIL / 2)

# Place the MIMs over the band and the NMOS rows, bottom plates down to the vss rail
MIM = 25.0
MIM_GAP = 1.2
for name, x in (("xclo", -MIM - MIM_GAP / 2), ("xcgm", MIM_GAP / 2)):
    place("cmim", {"w": f"{MIM:g}u", "l": f"{MIM:g}u"}, x, 0.6)
    text("TEXT", name, x + MIM / 2, snap((band_top + NREF_BOTTOM) / 2))
plate = MIM + MIM_GAP / 2 + 0.6
box("Metal4", -plate + 0.2, 0.2, plate - 0.2, VSS_RAIL - 0.2)
via_array("Via3", -plate + 0.2, 0.2, plate - 0.2, VSS_RAIL - 0.2)
via_array("Via4", -plate + 0.2, 0.2, plate - 0.2, VSS_RAIL - 0.2)
ISLAND = snap(0.6 + MIM + 0.6 + 1.4)


def top_plate(x_plate, x_island):
    """TopMetal1 from a MIM's top plate to an island, and a via stack down to Metal3."""
    box("TopMetal1", x_plate - 0.82, 0.6 + MIM - 1.5, x_plate + 0.82, ISLAND + 0.82)
    box("TopMetal1", min(x_plate, x_island) - 0.82, ISLAND - 0.82, max(x_plate, x_island) + 0.82, ISLAND + 0.82)
    box("Metal5", x_island - 0.5, ISLAND - 0.5, x_island + 0.5, ISLAND + 0.5)
    box("TopVia1", x_island - 0.21, ISLAND - 0.21, x_island + 0.21, ISLAND + 0.21)
    box("Metal4", x_island - 0.5, ISLAND - 0.5, x_island + 0.5, ISLAND + 0.5)
    via_array("Via4", x_island - 0.5, ISLAND - 0.5, x_island + 0.5, ISLAND + 0.5)
    via_array("Via3", x_island - 0.5, ISLAND - 0.5, x_island + 0.5, ISLAND + 0.5)
    box("Metal3", x_island - 0.5, ISLAND - 0.5, x_island + 0.5, ISLAND + 0.5)


# Run the verticals, each landing on every strap of its net that it crosses
pmos_top = pmos_rows[-1][0].top + GATE_GAP
v_lo_x = (lot[2][0] + lom[3][0]) / 2
VERTICALS = [
    ("pb", -11.6, startup_lines["pb"] - 0.2, pmos_top),
    ("nb", -10.6, startup_lines["nb"] - 0.2, pmos_top),
    ("nref", -7.5, NREF_BOTTOM - 0.6, pmos_top),
    ("lo_ref", lom[0][0], lom[0][1] - 0.2, NREF_BOTTOM + nref_finger),
    ("vdd", lot[0][0], lot[0][2] - 0.2, VDD_TIE + VDD_RAIL),
    ("vdd", plo_left + 0.4, plo_tie, VDD_LINE + 0.2),
    ("vdd", -24.0, WELL_TIE, VDD_TIE + VDD_RAIL),
    ("vdd", 24.0, WELL_TIE, VDD_TIE + VDD_RAIL),
    ("vdd", pullup_left + 0.6, pullup_tie, VDD_LINE + 0.2),
    ("v_lo", v_lo_x, v_lo_y - 0.2, ISLAND),
    ("v_lna", 6.0, PMOS_BOTTOM, pmos_top),
    ("v_gm", finger.centre, BAND, pmos_top),
    ("v_sf", resistor_ends["xrvsf"][0], resistor_ends["xrvsf"][1] - 0.2, pmos_top),
    ("degen", resistor_ends["xrdegen"][0], resistor_ends["xrdegen"][1] - 0.2, NB_TOP_BOTTOM + nb_finger),
    ("sf", 21.5, NB_BOTTOM, NB_TOP_BOTTOM + nb_finger),
    ("vss", -half_width + 0.5, VSS_RAIL, NB_TIE + TIE),
    ("vss", half_width - 0.5, VSS_RAIL, NB_TIE + TIE),
]
for net, y in startup_lines.items():
    ends = [x for vertical_net, x, *others in VERTICALS if vertical_net == net] + startup_pins[net]
    strap(net, y, LINE, min(ends) - 0.2, max(ends) + 0.35)
strap("vdd", VDD_LINE, LINE, pullup_left + 0.1, lot[0][0] + 0.3)
for row in nb_levels:
    for net, y, height in row:
        if net == "degen":
            strap(net, y, height, nb_right, resistor_ends["xrdegen"][0] + 0.4)
top_plate(-MIM_GAP / 2 - 2.0, v_lo_x)
top_plate(finger.centre, finger.centre)
for net, x, y0, y1 in VERTICALS:
    canvas.vertical(net, x, 1.0 if net in ("vdd", "vss") else VERTICAL, y0, y1, landings=2)

# Label the ports and inner nets on metal with their schematic names
for net, x, y0, y1 in VERTICALS:
    if net not in ("vdd", "vss", "sf"):
        text("Metal3.label", net, x, y1 - 0.3)
text("Metal2.label", "sf", 21.5, next(y for net, y, height in nb_levels[1] if net == "sf"))
text("Metal2.label", "shift", nref_right - 1.0, next(y for net, y, height in nref_levels if net == "shift"))
text("Metal2.label", "start", max(startup_pins["start"]), startup_lines["start"])
# Name the divider's inner joints for the current-density check
text("Metal2.label", "lot_a", (lot[0][0] + lot[1][0]) / 2, lot[0][1])
text("Metal2.label", "lot_b", (lot[1][0] + lot[2][0]) / 2, lot[1][2])
text("Metal1.label", "lom_a", (lom[2][0] + lom[3][0]) / 2, lom[3][2] + 0.52)
text("Metal1.label", "lom_b", (lom[1][0] + lom[2][0]) / 2, lom[1][1] - 0.52)
text("Metal1.label", "lom_c", (lom[0][0] + lom[1][0]) / 2, lom[0][2] + 0.52)
text("Metal2.label", "s_b", quad.centre, next(y for net, y, height in stack_levels if net == "s_b"))

canvas.write()
