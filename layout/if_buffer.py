# IF buffer layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import snap, strap_levels, Drawing  # noqa: E402

# Devices: PCell, total width, length, fingers, units drawn, nets
# Units are drawn as separate PCells of width / units and fingers / units.
# Nets are (source stripe, gate, drain stripe), the source stripe on the well's net.
DEVICES = {
    "xmfollow_p": ("pmos", 200, 0.13, 20, 2, ("out_p", "gate_p", "vss")),
    "xmfollow_n": ("pmos", 200, 0.13, 20, 2, ("out_n", "gate_n", "vss")),
    "xmsource_p": ("pmos", 360, 0.5, 30, 2, ("vdd", "sf", "out_p")),
    "xmsource_n": ("pmos", 360, 0.5, 30, 2, ("vdd", "sf", "out_n")),
    "xmdiode": ("pmos", 24, 0.5, 2, 1, ("vdd", "sf", "sf")),
}

# Gate bias resistors, each a chain of four segments from its gate to v_sf
SEGMENT = (0.5, 25.0)
CHAINS = {
    "xrgate_p": ["gate_p", "gate_p_a", "gate_p_b", "gate_p_c", "v_sf"],
    "xrgate_n": ["gate_n", "gate_n_a", "gate_n_b", "gate_n_c", "v_sf"],
}

# Coupling MIMs, w and l
COUPLING = (40.0, 40.0)

# Source row, left to right, centred on x = 0, the diode on the axis
SOURCE_ROW = ["dummy", "xmsource_p", "xmsource_n", "xmdiode", "xmsource_n", "xmsource_p", "dummy"]
# Each follower unit stands in its own n-well on its output, below the source unit that feeds it
FOLLOWER_WELL = ["dummy", "follower", "dummy"]
# Resistor bank from the core outwards, the gate end innermost
BANK = ["dummy", 1, 2, 3, 4, "dummy"]

# Spacing (um)
RESISTOR_GAP = 1.0
GROUP_GAP = 2.0
VERTICAL = 1.6
# Each supply's current enters its rail at the label and splits both ways
VSS_RAIL = 3.0
VDD_RAIL = 3.2
# An n-well tie's buried layer keeps 2.2 um of p-well from an n-well of another net (NBL.d)
BURIED_SPACE = 2.2

canvas = Drawing("if_buffer", DEVICES)
box, text, via, via_array, place = canvas.box, canvas.text, canvas.via, canvas.via_array, canvas.place
strap, vertical, tie_piece = canvas.strap, canvas.vertical, canvas.tie_piece

# Vertical plan, bottom up
follower_finger = canvas.finger("xmfollow_p")
source_finger = canvas.finger("xmsource_p")
if canvas.finger("xmdiode") != source_finger:
    raise ValueError("the diode's finger must equal the sources' for the mirror's ratio")

# Gate straps below the follower row: gate_p at its gate strips, then gate_n, then v_sf
FOLLOWER_BOTTOM = snap(VSS_RAIL + 2.8)
gate_y = {"gate_p": FOLLOWER_BOTTOM - 0.365, "gate_n": FOLLOWER_BOTTOM - 1.165, "v_sf": FOLLOWER_BOTTOM - 1.965}
FOLLOWER_TOP = FOLLOWER_BOTTOM + follower_finger
FOLLOWER_TIE = snap(FOLLOWER_TOP + 0.8)
bus_y = {"out_p": snap(FOLLOWER_TIE + 1.0 + 0.65), "out_n": snap(FOLLOWER_TIE + 1.0 + 1.4)}
SOURCE_BOTTOM = snap(FOLLOWER_TIE + 1.0 + 0.24 + BURIED_SPACE + 0.45)
SOURCE_TOP = SOURCE_BOTTOM + source_finger
VDD_TIE = snap(SOURCE_TOP + 0.8)

# Source row, gates at the bottom, sources up to the vdd tie
counts = {}
source_units = canvas.place_row(SOURCE_ROW, SOURCE_BOTTOM, counts)
canvas.check_counts(counts, ["xmsource_p", "xmsource_n", "xmdiode"])
row_left, row_right = source_units[0].x, source_units[-1].right
source_levels = strap_levels(SOURCE_BOTTOM, source_finger, ["out", "out"])
sf_y = SOURCE_BOTTOM - 0.365
for unit in source_units:
    # A source stripe between two fingers carries about 0.17 mA at the fast hot corner
    unit.stubs(unit.source, VDD_TIE + 0.5, width=0.3)
    unit.gate_contact("bottom")
    if unit.dummy:
        unit.short_to_gate("bottom")
        continue
    if unit.kind == "xmdiode":
        # The diode's drain stripe carries all of its current, about 0.16 mA at the fast hot corner
        unit.short_to_gate("bottom", stripes=unit.drains())
        for x, net in unit.stripes():
            if net == unit.drain:
                box("Metal1", x - 0.15, SOURCE_BOTTOM - 0.23, x + 0.15, SOURCE_TOP)
        via_array("Via1", unit.centre - 0.37, sf_y - 0.145, unit.centre + 0.37, sf_y + 0.145)
        continue
    via("Via1", unit.centre, sf_y)
    levels = [(unit.drain, y, height) for net, y, height in source_levels]
    unit.land(levels)
    for net, y, height in levels:
        strap(net, y, height, unit.x, unit.right)
active = [unit for unit in source_units if not unit.dummy]
strap("sf", sf_y, 0.29, active[0].x, active[-1].right)
text("Metal2.label", "sf", 0.0, sf_y)

# vdd tie and rail over the source row
tie_piece("ntap1", row_left - 0.6, VDD_TIE, row_right + 0.6, VDD_TIE + VDD_RAIL)
box("Metal2", row_left - 0.6, VDD_TIE, row_right + 0.6, VDD_TIE + VDD_RAIL)
via_array("Via1", row_left - 0.6, VDD_TIE, row_right + 0.6, VDD_TIE + VDD_RAIL)
text("Metal2.label", "vdd", 0.0, VDD_TIE + VDD_RAIL / 2)
well_half = row_right + 0.84
box("NWell", -well_half, SOURCE_BOTTOM - 0.4, well_half, VDD_TIE + VDD_RAIL + 0.24)

# Follower wells, one under each source unit, each with its own tie on its output at the top
follower_levels = strap_levels(FOLLOWER_BOTTOM, follower_finger, ["vss", "vss"])
follower_counts = {}
follower_wells = []
for unit in active:
    if unit.kind == "xmdiode":
        continue
    follower = unit.kind.replace("source", "follow")
    names = [follower if name == "follower" else name for name in FOLLOWER_WELL]
    follower_wells.append((unit, canvas.place_row(names, FOLLOWER_BOTTOM, follower_counts, centre=unit.centre)))
canvas.check_counts(follower_counts, ["xmfollow_p", "xmfollow_n"])
gate_reach = {}
for source, well in follower_wells:
    left, right = well[0].x, well[-1].right
    # The tie's own n-well and buried layer reach 0.24 um past it, to the well's edge
    tie_left, tie_right = left - 0.16, right + 0.16
    out = well[0].source
    for unit in well:
        # An output stripe between two fingers carries about 0.25 mA at the fast hot corner
        unit.stubs(out, FOLLOWER_TIE + 0.5, width=0.28)
        bar = unit.gate_contact("bottom")
        if unit.dummy:
            unit.short_to_gate("bottom")
            continue
        unit.land(follower_levels)
        for net, y, height in follower_levels:
            strap(net, y, height, unit.x, unit.right)
        y = gate_y[unit.gate]
        if y < bar:
            box("Metal1", unit.centre - 0.105, y - 0.145, unit.centre + 0.105, bar)
        via("Via1", unit.centre, y)
        gate_reach.setdefault(unit.gate, []).extend([unit.x, unit.right])
    tie_piece("ntap1", tie_left, FOLLOWER_TIE, tie_right, FOLLOWER_TIE + 1.0)
    strap(out, FOLLOWER_TIE + 0.5, 1.0, tie_left, tie_right)
    via_array("Via1", tie_left, FOLLOWER_TIE, tie_right, FOLLOWER_TIE + 1.0)
    box("NWell", left - 0.4, FOLLOWER_BOTTOM - 0.6, right + 0.4, FOLLOWER_TIE + 1.24)

# Output buses joining the two halves of each side, between the ties and the source row
for net, y in bus_y.items():
    xs = [source.centre for source, well in follower_wells if source.drain == net]
    strap(net, y, 0.5, min(xs) - VERTICAL / 2, max(xs) + VERTICAL / 2)
    text("Metal2.label", net, 0.0, y)

# Output verticals from the source units down to the follower ties, vss verticals from the followers down to the rail
vss_top = max(y + height / 2 for net, y, height in follower_levels)
out_top = max(y + height / 2 for net, y, height in source_levels)
for source, well in follower_wells:
    vertical(source.drain, source.centre, VERTICAL, FOLLOWER_TIE, out_top)
    vertical("vss", source.centre, VERTICAL, 0.3, vss_top)

# Resistor banks, the p side's on the left and its mirror image on the right
segment_width, segment_length = SEGMENT
bank_inner = snap(well_half + GROUP_GAP)
bank_x = [snap(bank_inner + index * (segment_width + RESISTOR_GAP)) for index in range(len(BANK))]
bank_outer = bank_x[-1] + segment_width
RESISTOR_BOTTOM = snap(gate_y["gate_p"] + 1.2)
heads = {"bottom": RESISTOR_BOTTOM - 0.215, "top": RESISTOR_BOTTOM + segment_length + 0.215}


def resistor(name, x):
    return canvas.resistor(name, x, RESISTOR_BOTTOM, segment_width, segment_length)[0]


ends = {}
for device, sign in (("xrgate_p", -1), ("xrgate_n", 1)):
    chain = CHAINS[device]
    middles = {}
    letters = iter("abcd")
    for entry, x in zip(BANK, bank_x):
        left = x if sign > 0 else -x - segment_width
        if entry == "dummy":
            middle = resistor("dummy", left)
            # Short the dummy's heads and tie them to the vss rail
            box("Metal1", middle - 0.2, 0.6, middle + 0.2, heads["top"])
            continue
        middles[entry] = resistor(f"{device}.{next(letters)}", left)
    # Segment k joins chain nodes k - 1 and k, with odd joints at the top and even ones at the bottom
    for index in range(1, len(chain) - 1):
        side = "top" if index % 2 else "bottom"
        first, second = middles[index], middles[index + 1]
        y = heads[side]
        box("Metal1", min(first, second) - 0.2, y - 0.2, max(first, second) + 0.2, y + 0.2)
        text("Metal1.label", chain[index], (first + second) / 2, y)
    # Chain ends at the bottom heads, down to their straps
    for net, middle in ((chain[0], middles[1]), (chain[-1], middles[len(chain) - 1])):
        y = gate_y[net]
        box("Metal1", middle - 0.105, y - 0.145, middle + 0.105, heads["bottom"])
        via("Via1", middle, y)
        ends.setdefault(net, []).append(middle)

# Coupling MIMs, each beyond its bank, the top plate down to its gate strap
mim_width, mim_length = COUPLING
stack_x = snap(bank_outer + 0.2 + 1.5)
mim_inner = snap(stack_x + 2.0)
MIM_BOTTOM = 0.6
for gate, net, sign in (("gate_p", "in_p", -1), ("gate_n", "in_n", 1)):
    left = mim_inner if sign > 0 else -mim_inner - mim_width
    place("cmim", {"w": f"{mim_width:g}u", "l": f"{mim_length:g}u"}, left, MIM_BOTTOM)
    text("TEXT", "xccouple_p" if sign < 0 else "xccouple_n", left + mim_width / 2, MIM_BOTTOM + mim_length / 2)
    x, y = sign * stack_x, gate_y[gate]
    # Top plate out over the MIM's edge in TopMetal1, then down a via stack to Metal2
    inner_edge = left if sign > 0 else left + mim_width
    box("TopMetal1", x - 0.9, y - 0.9, x + 0.9, y + 0.9)
    box("TopMetal1", min(x, inner_edge + sign * 2.0), y - 0.9, max(x, inner_edge + sign * 2.0), y + 0.9)
    box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box("Metal5", x - 0.6, y - 0.6, x + 0.6, y + 0.6)
    for metal, cut in (("Metal4", "Via4"), ("Metal3", "Via3"), ("Metal2", "Via2")):
        box(metal, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        via_array(cut, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    ends.setdefault(gate, []).append(x)
    # The input on the bottom plate's outer rim
    outer_edge = left + mim_width + 0.3 if sign > 0 else left - 0.3
    text("Metal5.label", net, outer_edge, MIM_BOTTOM + mim_length / 2)

# Gate straps from the follower units out to the banks and the MIMs, and v_sf between the banks
for net in ("gate_p", "gate_n", "v_sf"):
    xs = ends[net] + gate_reach.get(net, [])
    y = gate_y[net]
    box("Metal2", min(xs) - 0.3, y - 0.145, max(xs) + 0.3, y + 0.145)
    text("Metal2.label", net, 0.0, y)

# vss rail and substrate tie along the bottom
rail_half = bank_outer + 0.6
tie_piece("ptap1", -rail_half, 0.0, rail_half, 1.2)
box("Metal2", -rail_half, 0.0, rail_half, VSS_RAIL)
via_array("Via1", -rail_half, 0.0, rail_half, 1.2)
box("Metal3", -rail_half, 0.3, rail_half, VSS_RAIL - 0.1)
via_array("Via2", -rail_half, 0.3, rail_half, VSS_RAIL - 0.1)
text("Metal2.label", "vss", 0.0, VSS_RAIL / 2)

canvas.write()
