# LNA core layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import snap, strap_levels, Drawing  # noqa: E402

# Transistors: PCell, finger width, length, fingers a unit, units, nets (source, gate, drain)
# Resistors: rppd, width a unit, length, 1, units, nets (bottom head, top head)
DEVICES = {
    "xm_in_p": ("nmos", 7.5, 0.13, 26, 2, ("source_p", "gate_p", "cascode_p")),
    "xm_in_n": ("nmos", 7.5, 0.13, 26, 2, ("source_n", "gate_n", "cascode_n")),
    "xm_main_p": ("nmos", 9.0, 0.13, 10, 2, ("cascode_p", "vdd", "out_p")),
    "xm_main_n": ("nmos", 9.0, 0.13, 10, 2, ("cascode_n", "vdd", "out_n")),
    "xm_steer_p": ("nmos", 10.5, 0.13, 30, 2, ("cascode_p", "steer_p", "vdd")),
    "xm_steer_n": ("nmos", 10.5, 0.13, 30, 2, ("cascode_n", "steer_n", "vdd")),
    "xm_replica": ("nmos", 6.0, 0.13, 2, 1, ("vss", "v_lna", "v_lna")),
    "xm_mode_n_p": ("nmos", 2.0, 0.13, 1, 1, ("vss", "hg", "steer_p")),
    "xm_mode_n_n": ("nmos", 2.0, 0.13, 1, 1, ("vss", "hg", "steer_n")),
    "xm_mode_p_p": ("pmos", 4.0, 0.13, 1, 1, ("vdd", "hg", "steer_p")),
    "xm_mode_p_n": ("pmos", 4.0, 0.13, 1, 1, ("vdd", "hg", "steer_n")),
    "xr_bias_p": ("rppd", 0.5, 38.5, 1, 1, ("v_lna", "in_p")),
    "xr_bias_n": ("rppd", 0.5, 38.5, 1, 1, ("v_lna", "in_n")),
    "xr_shunt_p": ("rppd", 7.0, 5.0, 1, 2, ("vdd", "out_p")),
    "xr_shunt_n": ("rppd", 7.0, 5.0, 1, 2, ("vdd", "out_n")),
}

# MIM capacitors: side (um), top plate, bottom plate
CAPACITORS = {
    "xc_in_p": (67.0, "rf_p", "in_p"), "xc_in_n": (67.0, "rf_n", "in_n"),
    "xc_tank_p": (26.0, "out_p", "vdd"), "xc_tank_n": (26.0, "out_n", "vdd"),
    "xc_steer_p": (39.0, "steer_p", "vss"), "xc_steer_n": (39.0, "steer_n", "vss"),
    "xc_main_gate": (39.0, "vdd", "vss"), "xc_replica": (37.0, "v_lna", "vss"),
}

# Rows, left to right
# Each matched pair is a cross quad. Side p takes the right unit of its
# first row and the left unit of its second, so both sides share one
# centroid and the mirror about x = 0 maps one side onto the other.
INPUT_ROWS = [["dummy", "xm_in_n", "xm_in_p", "dummy"], ["dummy", "xm_in_p", "xm_in_n", "dummy"]]
CASCODE_ROWS = [["dummy", "xm_main_n", "xm_steer_n", "xm_steer_p", "xm_main_p", "dummy"],
                ["dummy", "xm_main_p", "xm_steer_p", "xm_steer_n", "xm_main_n", "dummy"]]
SHUNT_ROWS = [["dummy", "xr_shunt_p", "xr_shunt_n", "dummy"], ["dummy", "xr_shunt_n", "xr_shunt_p", "dummy"]]
REPLICA_ROW = ["dummy", "xm_replica", "dummy"]
BIAS_HALF = ["dummy", "xr_bias_p", "dummy"]
MODE_HALVES = [["dummy", "xm_mode_n_p", "dummy"], ["dummy", "xm_mode_p_p", "dummy"]]
# Capacitor row, from the axis outwards on each side
CAPACITOR_HALVES = [["xc_tank_p", "xc_main_gate", "xc_steer_p"], ["xc_tank_n", "xc_replica", "xc_steer_n"]]

# Spacing (um)
RESISTOR_GAP = 1.0
STRAP_SPACE = 0.25
# Gate channel between the two rows of a cross quad
CHANNEL = 2.3
# Metal3 tracks over the input units, numbered from the axis outwards
TRACK = 3.9
TRACK_SPACE = 0.6
# Side tracks beside the cascode rows, for the output straps
OUT_TRACK = 3.6
GATE_TRACK = 1.0
# Metal4 buses that join a net's tracks across the axis
BUS = 3.6
BUS_SPACE = 0.6
TIE = 1.0
MIM_MARGIN = 0.6
CAP_GAP = 1.2

canvas = Drawing("lna_core", DEVICES, per_unit=True)
box, text, via, via_array, stripe_via, place = (
    canvas.box, canvas.text, canvas.via, canvas.via_array, canvas.stripe_via, canvas.place)
tie_piece, tie_bridge, resistor = canvas.tie_piece, canvas.tie_bridge, canvas.resistor

# Metal pieces by net, joined by vias where two of one net overlap
pieces = {"Metal2": [], "Metal3": [], "Metal4": [], "Metal5": []}


def piece(metal, net, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    box(metal, x0, y0, x1, y1)
    pieces[metal].append((net, x0, y0, x1, y1))


def join(lower, upper, cut):
    """Via arrays wherever a piece of lower and a piece of upper of one net overlap by a whole via."""
    for net, x0, y0, x1, y1 in pieces[lower]:
        for other, u0, v0, u1, v1 in pieces[upper]:
            if other != net:
                continue
            left, right = max(x0, u0), min(x1, u1)
            bottom, top_edge = max(y0, v0), min(y1, v1)
            if right - left > 0.289 and top_edge - bottom > 0.289:
                via_array(cut, left, bottom, right, top_edge)


def mirror(x0, x1):
    return -x1, -x0


def swap(net):
    if net.endswith("_p"):
        return net[:-2] + "_n"
    if net.endswith("_n"):
        return net[:-2] + "_p"
    return net


def land(unit, levels):
    """A column of Via1 from every stripe to each strap of its net, and the straps as Metal2 pieces.

    A stripe between two fingers carries up to 0.3 mA, more than one via
    takes, so each landing has as many vias as the strap's height holds."""
    unit.land(levels, vias=3)
    for net, y, height in levels:
        piece("Metal2", net, unit.x, y - height / 2, unit.right, y + height / 2)


def tie_down(unit, side, y):
    """A dummy's stripes and gate, shorted and carried to a substrate tie at height y."""
    centre = unit.gate_contact(side)
    unit.short_to_gate(side)
    x = unit.x + 0.15
    box("Metal1", x - 0.08, min(y, centre), x + 0.08, max(y, centre))


def gate_stub(x, bar, y):
    """Metal1 from a gate strip to a Metal2 strap at height y, with its via."""
    box("Metal1", x - 0.15, min(bar, y) - 0.145, x + 0.15, max(bar, y) + 0.145)
    via("Via1", x, y)


def channel_straps(bar_low, bar_high):
    """Heights of the two gate straps between facing gate strips, p below n."""
    middle = (bar_low + bar_high) / 2
    if bar_high - bar_low < CHANNEL - 0.73 - 1e-6:
        raise ValueError("gate channel too narrow for two straps and their stubs")
    return {"p": snap(middle - 0.27), "n": snap(middle + 0.27)}


def side(unit):
    return unit.gate[-1] if unit.gate[-2:] in ("_p", "_n") else None


# Plan the rows bottom up
input_finger = DEVICES["xm_in_p"][1]
steer_finger = DEVICES["xm_steer_p"][1]
main_finger = DEVICES["xm_main_p"][1]
replica_finger = DEVICES["xm_replica"][1]

BOTTOM_TIE = 0.0
REPLICA_BOTTOM = BOTTOM_TIE + TIE + 1.0
V_LNA_Y = snap(REPLICA_BOTTOM + replica_finger + 0.365)
INPUT_BOTTOM = snap(V_LNA_Y + 1.035)
INPUT_UPPER = snap(INPUT_BOTTOM + input_finger + CHANNEL)
MIDDLE_TIE = snap(INPUT_UPPER + input_finger + 1.9)
CASCODE_TOP = snap(MIDDLE_TIE + TIE + 1.0 + steer_finger)
CASCODE_UPPER = snap(CASCODE_TOP + CHANNEL)
TOP_TIE = snap(CASCODE_UPPER + steer_finger + 1.0)
CORE_TOP = TOP_TIE + TIE

# Set the source buses below the input rows and the cascode buses over the first cascode row
SOURCE_BUS = {"source_n": (0.3, 0.3 + BUS), "source_p": (0.9 + BUS, 0.9 + 2 * BUS)}
CASCODE_BUS = {"cascode_p": (CASCODE_TOP - 1.0 - 2 * BUS - BUS_SPACE, CASCODE_TOP - 1.0 - BUS - BUS_SPACE),
               "cascode_n": (CASCODE_TOP - 1.0 - BUS, CASCODE_TOP - 1.0)}

# Place the replica on the v_lna strap
counts = {}
replica_units = canvas.place_row(REPLICA_ROW, REPLICA_BOTTOM, counts)
for unit in replica_units:
    if unit.dummy:
        tie_down(unit, "top", BOTTOM_TIE + TIE)
        continue
    unit.gate_contact("top")
    unit.short_to_gate("top", stripes=unit.drains())
    # The replica's one drain stripe carries its whole current, so it is widened
    for x, net in unit.stripes():
        if net == "v_lna":
            box("Metal1", x - 0.15, unit.bottom, x + 0.15, V_LNA_Y)
    unit.stubs("vss", BOTTOM_TIE + TIE)
    via_array("Via1", unit.gates()[0] - 0.13, V_LNA_Y - 0.145, unit.gates()[-1] + 0.13, V_LNA_Y + 0.145)

# Gate stub offsets from a unit's inner edge
P_STUBS = (2.0, 6.5, 11.0)
N_STUBS = (3.0, 7.5, 12.0)

# Place the input pair, its gates contacted at both ends
input_rows = [canvas.place_row(INPUT_ROWS[0], INPUT_BOTTOM, counts),
              canvas.place_row(INPUT_ROWS[1], INPUT_UPPER, counts)]
canvas.check_counts(counts)
input_right = input_rows[0][2]
TRACKS = []
x = input_right.x + 0.33
for index in range(3):
    TRACKS.append((snap(x), snap(x + TRACK)))
    x += TRACK + TRACK_SPACE
GATE_X = (snap(input_rows[0][3].right + 0.6), snap(input_rows[0][3].right + 0.6 + GATE_TRACK))

for row, bottom in zip(input_rows, (INPUT_BOTTOM, INPUT_UPPER)):
    levels = strap_levels(bottom, input_finger, ["s", "d"] * 3, space=STRAP_SPACE, tallest=None)
    for unit in row:
        if unit.dummy:
            if row is input_rows[0]:
                tie_down(unit, "bottom", BOTTOM_TIE + TIE)
            else:
                tie_down(unit, "top", MIDDLE_TIE)
            continue
        land(unit, [(unit.source if net == "s" else unit.drain, y, height) for net, y, height in levels])

# Strap the outer gate strips
# The lower row's straps lie on their own strips. The upper row's must pass
# each other, so the right unit's strip reaches its strap on stubs.
for unit in input_rows[0][1:3]:
    bar = unit.gate_contact("bottom")
    gates = unit.gates()
    via_array("Via1", gates[0] - 0.13, bar - 0.145, gates[-1] + 0.13, bar + 0.145)
    if unit.x > 0:
        piece("Metal2", unit.gate, unit.x, bar - 0.145, GATE_X[1], bar + 0.145)
    else:
        piece("Metal2", unit.gate, -GATE_X[1], bar - 0.145, unit.right, bar + 0.145)
upper_left, upper_right = input_rows[1][1:3]
outer_bar = upper_left.gate_contact("top")
upper_right.gate_contact("top")
gates = upper_left.gates()
via_array("Via1", gates[0] - 0.13, outer_bar - 0.145, gates[-1] + 0.13, outer_bar + 0.145)
piece("Metal2", upper_left.gate, upper_left.x, outer_bar - 0.145, GATE_X[1], outer_bar + 0.145)
outer_n = snap(outer_bar + 0.535)
for offset in N_STUBS:
    gate_stub(upper_right.x + offset, outer_bar, outer_n)
piece("Metal2", upper_right.gate, -GATE_X[1], outer_n - 0.15, upper_right.right, outer_n + 0.15)
OUTER_TOP = outer_n + 0.15

def cross_channel(lower, upper, reach):
    """Cross the gates of a cross quad between its rows, p on the lower strap and n on the upper.

    The right column's stubs are short and the left column's long, so each
    side has one of each."""
    low = [unit.gate_contact("top") for unit in lower][0]
    high = [unit.gate_contact("bottom") for unit in upper][0]
    straps = channel_straps(low, high)
    spans = {}
    for unit, bar in [(unit, low) for unit in lower] + [(unit, high) for unit in upper]:
        letter = side(unit)
        inner = unit.x if unit.x > 0 else unit.right
        sign = 1 if unit.x > 0 else -1
        offsets = P_STUBS if (letter == "p") == (sign > 0) else N_STUBS
        for offset in offsets:
            x = snap(inner + sign * offset)
            gate_stub(x, bar, straps[letter])
            spans.setdefault(letter, []).append(x)
    for letter, xs in spans.items():
        net = f"{lower[0].gate[:-2]}_{letter}"
        x0, x1 = min(xs) - 0.15, max(xs) + 0.15
        if letter == "p":
            x1 = max(x1, reach)
        else:
            x0 = min(x0, -reach)
        piece("Metal2", net, x0, straps[letter] - 0.15, x1, straps[letter] + 0.15)


# Cross the input gates and carry them out to their side tracks
cross_channel(input_rows[0][1:3], input_rows[1][1:3], GATE_X[1])
for net, sign in (("gate_p", 1), ("gate_n", -1)):
    x0, x1 = GATE_X if sign > 0 else mirror(*GATE_X)
    piece("Metal3", net, x0, INPUT_BOTTOM - 0.6, x1, OUTER_TOP)
    text("Metal3.label", net, (x0 + x1) / 2, INPUT_BOTTOM - 0.365)

# Place the cascode rows
# The lower row is top-aligned and the upper bottom-aligned, so the gate
# strips of both face the channel between them.
counts = {}
cascode_rows = [canvas.place_row(CASCODE_ROWS[0], None, counts, top=CASCODE_TOP),
                canvas.place_row(CASCODE_ROWS[1], CASCODE_UPPER, counts)]
canvas.check_counts(counts)
main_right = cascode_rows[0][4]
VDD_TRACK = (snap(TRACKS[2][1] + TRACK_SPACE), main_right.right)
OUT_TRACKS = [(snap(cascode_rows[0][5].right + 0.7), snap(cascode_rows[0][5].right + 0.7 + OUT_TRACK))]
OUT_TRACKS.append((snap(OUT_TRACKS[0][1] + TRACK_SPACE), snap(OUT_TRACKS[0][1] + TRACK_SPACE + OUT_TRACK)))

for row, bottom, out_track, side_name in zip(cascode_rows, (CASCODE_TOP - main_finger, CASCODE_UPPER),
                                             OUT_TRACKS, ("top", "bottom")):
    levels = strap_levels(bottom, main_finger, ["s", "d"] * 3, margin=0.1, space=STRAP_SPACE, tallest=None)
    for unit in row:
        if unit.dummy:
            tie_down(unit, side_name, MIDDLE_TIE + TIE if side_name == "top" else TOP_TIE)
            continue
        land(unit, [(unit.source if net == "s" else unit.drain, y, height) for net, y, height in levels])
    # Run the sources on to the main unit and its drains out to the side track
    for steer, main in ((row[2], row[1]), (row[3], row[4])):
        sign = 1 if main.x > 0 else -1
        x0, x1 = out_track if sign > 0 else mirror(*out_track)
        for net, y, height in levels:
            if net == "s":
                gap = (steer.right, main.x) if sign > 0 else (main.right, steer.x)
                piece("Metal2", main.source, gap[0], y - height / 2, gap[1], y + height / 2)
            else:
                span = (main.right, x1) if sign > 0 else (x0, main.x)
                piece("Metal2", main.drain, span[0], y - height / 2, span[1], y + height / 2)

# Cross the steering gates and join the main gates across the channel on vdd
cross_channel([cascode_rows[0][2], cascode_rows[0][3]], [cascode_rows[1][2], cascode_rows[1][3]], 0.0)
channel_low = CASCODE_TOP + 0.22
channel_high = CASCODE_UPPER - 0.22
for sign in (1, -1):
    mains = [unit for row in cascode_rows for unit in row if unit.kind.startswith("xm_main") and unit.x * sign > 0]
    x0, x1 = min(unit.x for unit in mains), max(unit.right for unit in mains)
    for unit, side_name in zip(mains, ("top", "bottom")):
        unit.gate_contact(side_name)
    box("Metal1", x0 + 0.1, channel_low, x1 - 0.1, channel_high)
    middle = (channel_low + channel_high) / 2
    via_array("Via1", x0 + 0.1, middle - 0.6, x1 - 0.1, middle + 0.6)
    span = VDD_TRACK if sign > 0 else mirror(*VDD_TRACK)
    piece("Metal2", "vdd", span[0], middle - 0.6, span[1], middle + 0.6)

# Draw the Metal3 tracks, the left column's a mirror of the right's with p and n swapped
input_middle = INPUT_BOTTOM + input_finger + CHANNEL / 2
cascode_middle = CASCODE_TOP + CHANNEL / 2
OUT_BUS = {"out_p": (CORE_TOP + 0.7, CORE_TOP + 0.7 + BUS)}
OUT_BUS["out_n"] = (OUT_BUS["out_p"][1] + BUS_SPACE, OUT_BUS["out_p"][1] + BUS_SPACE + BUS)
VDD_BUS = (OUT_BUS["out_n"][1] + BUS_SPACE, OUT_BUS["out_n"][1] + BUS_SPACE + BUS)
shunt_width, shunt_length = DEVICES["xr_shunt_p"][1:3]
SHUNT_BOTTOMS = (snap(CORE_TOP + 1.7), snap(CORE_TOP + 1.7 + shunt_length + 2.4))
MODE_TOP = snap(max(VDD_BUS[1] + 5.2, SHUNT_BOTTOMS[1] + shunt_length + 1.6))
STEER_LINE = (MODE_TOP - 1.6, MODE_TOP - 0.6)
VSS_LINE = (STEER_LINE[1] + BUS_SPACE, STEER_LINE[1] + BUS_SPACE + 1.0)
right_tracks = [
    ("source_p", TRACKS[0], SOURCE_BUS["source_n"][0], input_middle - 0.15),
    ("cascode_n", TRACKS[0], input_middle + 0.15, CASCODE_UPPER + steer_finger),
    ("source_n", TRACKS[1], SOURCE_BUS["source_n"][0], INPUT_UPPER + input_finger),
    ("steer_p", TRACKS[1], cascode_middle - 0.6, STEER_LINE[1]),
    ("cascode_p", TRACKS[2], INPUT_BOTTOM - 0.2, CASCODE_TOP),
    ("cascode_p", TRACKS[1], CASCODE_TOP - steer_finger, CASCODE_TOP),
    ("cascode_n", TRACKS[2], CASCODE_UPPER, CASCODE_UPPER + steer_finger),
    ("vdd", VDD_TRACK, CASCODE_TOP - steer_finger, max(VDD_BUS[1], SHUNT_BOTTOMS[1] + 0.2)),
    ("out_p", OUT_TRACKS[0], CASCODE_TOP - main_finger, OUT_BUS["out_n"][1]),
    ("out_n", OUT_TRACKS[1], CASCODE_UPPER, OUT_BUS["out_n"][1]),
]
tracks = right_tracks + [(swap(net), mirror(*span), y0, y1) for net, span, y0, y1 in right_tracks]
for net, (x0, x1), y0, y1 in tracks:
    piece("Metal3", net, x0, y0, x1, y1)

# Join each net's tracks across the axis on Metal4
for net, (y0, y1) in list(SOURCE_BUS.items()) + list(CASCODE_BUS.items()):
    spans = [span for name, span, a, b in tracks if name == net and a <= y0 and b >= y1]
    if not any(span[0] > 0 for span in spans) or not any(span[1] < 0 for span in spans):
        raise ValueError(f"the {net} bus does not meet a track on each side")
    piece("Metal4", net, min(span[0] for span in spans), y0, max(span[1] for span in spans), y1)

# Join the upper cascode row's extra tracks to its inner ones
for net, sign in (("cascode_n", 1), ("cascode_p", -1)):
    x0, x1 = (TRACKS[0][0], TRACKS[2][1]) if sign > 0 else mirror(TRACKS[0][0], TRACKS[2][1])
    piece("Metal4", net, x0, CASCODE_UPPER + 0.5, x1, CASCODE_UPPER + main_finger - 0.5)

# Label the tracks, each side's the mirror of the other's
# A source label sits at the top of its bus and an output label at the
# bottom, so that the track's own current and the bus's meet there from
# opposite sides.
inner, outer = sum(TRACKS[0]) / 2, sum(TRACKS[2]) / 2
for net, sign in (("source_p", 1), ("source_n", -1)):
    text("Metal3.label", net, sign * inner, SOURCE_BUS[net][1] - 0.2)
for net, sign in (("cascode_p", 1), ("cascode_n", -1)):
    text("Metal3.label", net, sign * outer, sum(CASCODE_BUS[net]) / 2)
    text("Metal3.label", net, -sign * inner, CASCODE_UPPER + main_finger / 2)

# Tie the substrate with a strip below, between and above the row pairs, joined by a ring
ring_inner = snap(max(OUT_TRACKS[1][1], GATE_X[1]) + TRACK_SPACE)
RING = (ring_inner, ring_inner + TIE)
BIAS_X = snap(RING[1] + RESISTOR_GAP)
bias_width, bias_length = DEVICES["xr_bias_p"][1:3]
BIAS_OUTER = BIAS_X + 3 * bias_width + 2 * RESISTOR_GAP


tie_piece("ptap1", -BIAS_OUTER - 0.3, BOTTOM_TIE, BIAS_OUTER + 0.3, BOTTOM_TIE + TIE)
for y in (MIDDLE_TIE, TOP_TIE):
    tie_piece("ptap1", -RING[0] + 0.5, y, RING[0] - 0.5, y + TIE)
for sign in (1, -1):
    x0, x1 = RING if sign > 0 else mirror(*RING)
    spans = [(BOTTOM_TIE + TIE, MIDDLE_TIE), (MIDDLE_TIE + TIE, TOP_TIE)]
    for y0, y1 in spans:
        tie_piece("ptap1", x0, y0 + 0.5, x1, y1 - 0.5)
        tie_bridge("ptap1", x0, y0, x1, y0 + 0.5)
        tie_bridge("ptap1", x0, y1 - 0.5, x1, y1)
    for y in (MIDDLE_TIE, TOP_TIE):
        inner = (RING[0] - 0.5, RING[1]) if sign > 0 else mirror(RING[0] - 0.5, RING[1])
        tie_bridge("ptap1", inner[0], y, inner[1], y + TIE)
text("Metal1.label", "vss", 0.0, BOTTOM_TIE + TIE / 2)

# Place the gate bias resistors beside the ring, v_lna at the bottom heads
bias_bottom = snap(V_LNA_Y + 0.28)
bias_top_head = bias_bottom + bias_length + 0.28
piece("Metal2", "v_lna", -(BIAS_X + bias_width + RESISTOR_GAP + bias_width + 0.15), V_LNA_Y - 0.145,
      BIAS_X + bias_width + RESISTOR_GAP + bias_width + 0.15, V_LNA_Y + 0.145)
text("Metal2.label", "v_lna", 0.0, V_LNA_Y)
bias_in = {}
for sign in (1, -1):
    for index, name in enumerate(BIAS_HALF):
        x = BIAS_X + index * (bias_width + RESISTOR_GAP)
        if sign < 0:
            x = -x - bias_width
            name = swap(name)
        middle = resistor(name, x, bias_bottom, bias_width, bias_length)[0]
        if name == "dummy":
            box("Metal1", middle - 0.2, BOTTOM_TIE + 0.5, middle + 0.2, bias_top_head + 0.15)
            continue
        via("Via1", middle, V_LNA_Y)
        via("Via1", middle, bias_top_head)
        bias_in[DEVICES[name][5][1]] = middle

# Stack in_p and in_n from the top heads up to the MIMs' bottom plates
for net, middle in bias_in.items():
    for metal in ("Metal2", "Metal3", "Metal4"):
        piece(metal, net, middle - 0.4, bias_top_head - 0.4, middle + 0.4, bias_top_head + 0.4)
    text("Metal3.label", net, middle, bias_top_head)

def capacitor(name, x, y):
    """Place a MIM by the lower left corner of its Metal5 plate, and return that plate and its TopMetal1."""
    side_length = CAPACITORS[name][0]
    place("cmim", {"w": f"{side_length:g}u", "l": f"{side_length:g}u"}, x + MIM_MARGIN, y + MIM_MARGIN)
    text("TEXT", name, x + MIM_MARGIN + side_length / 2, y + MIM_MARGIN + side_length / 2)
    plate = (x, y, x + side_length + 2 * MIM_MARGIN, y + side_length + 2 * MIM_MARGIN)
    return plate, (plate[0] + 1.0, plate[1] + 1.0, plate[2] - 1.0, plate[3] - 1.0)


def top_vias(x0, y0, x1, y1):
    """TopVia1 squares 0.42 um inside a region where TopMetal1 lies over Metal5."""
    columns = int((x1 - x0 - 1.26) / 0.84) + 1
    rows = int((y1 - y0 - 1.26) / 0.84) + 1
    if columns < 1 or rows < 1:
        raise ValueError("region too small for a TopVia1")
    xs = (x0 + x1) / 2 - (columns - 1) * 0.42
    ys = (y0 + y1) / 2 - (rows - 1) * 0.42
    for column in range(columns):
        for row in range(rows):
            x, y = snap(xs + column * 0.84), snap(ys + row * 0.84)
            box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def drop(net, x0, x1, plate_bottom, y0, y1):
    """A TopMetal1 tab from a top plate down to a Metal5 pad over y0 to y1, with its vias."""
    box("TopMetal1", x0, y0, x1, plate_bottom + 0.5)
    piece("Metal5", net, x0 - 0.2, y0, x1 + 0.2, y1)
    top_vias(x0, y0, x1, y1)


# Place the input MIMs beside the core, rf on the top plate and in on the bottom
MIM_X = snap(BIAS_OUTER + 1.5)
RF_PAD = (-4.6, -1.6)
for sign in (1, -1):
    name = "xc_in_p" if sign > 0 else "xc_in_n"
    size = CAPACITORS[name][0] + 2 * MIM_MARGIN
    x = MIM_X if sign > 0 else -MIM_X - size
    (px0, _, px1, _), (_, ty0, _, _) = capacitor(name, x, BOTTOM_TIE)
    top_net, bottom_net = CAPACITORS[name][1:]
    middle = (px0 + px1) / 2
    box("TopMetal1", middle - 2.0, RF_PAD[0], middle + 2.0, ty0 + 0.5)
    piece("Metal5", top_net, middle - 2.0, RF_PAD[0], middle + 2.0, RF_PAD[1])
    top_vias(middle - 2.0, RF_PAD[0], middle + 2.0, RF_PAD[1])
    for metal in ("Metal3", "Metal4"):
        piece(metal, top_net, middle - 2.0, RF_PAD[0], middle + 2.0, RF_PAD[1])
    text("Metal3.label", top_net, middle, sum(RF_PAD) / 2)
    # Reach the in stack from the bottom plate
    head = bias_in[bottom_net]
    inner = px0 if sign > 0 else px1
    piece("Metal5", bottom_net, min(inner, head - 0.4), bias_top_head - 0.5, max(inner, head + 0.4),
          bias_top_head + 0.5)

# Run the output buses over the core's top
# Each bus runs on past its label and its side track to where the tank's top
# plate lands. No current passes through the tank's TopMetal1 tab then, and
# a landing nearer the label showed about 1 nA of solver noise there, which
# the current-density check counts as current on a top metal.
TANK_LANDING = (snap(OUT_TRACKS[0][1] + 6.0), snap(OUT_TRACKS[0][1] + 10.0))
for net, sign in (("out_p", 1), ("out_n", -1)):
    x0, x1 = -OUT_TRACKS[1][1], TANK_LANDING[1] + 0.2
    if sign < 0:
        x0, x1 = mirror(x0, x1)
    piece("Metal4", net, x0, OUT_BUS[net][0], x1, OUT_BUS[net][1])
    text("Metal3.label", net, sign * sum(OUT_TRACKS[0]) / 2, OUT_BUS[net][0] + 0.2)
for sign in (1, -1):
    text("Metal3.label", "vdd", sign * sum(VDD_TRACK) / 2, sum(VDD_BUS) / 2)
    text("Metal3.label", "steer_p" if sign > 0 else "steer_n", sign * sum(TRACKS[1]) / 2, sum(STEER_LINE) / 2)

# Place the shunt resistors under the output buses
# Bottom heads go to vdd on Metal2 straps out to the vdd tracks, top heads
# up or down a Metal3 stub to their output bus.
slot = min(1.5, (shunt_width - 1.4) / 2)
STUB_SLOTS = ((0.9, 0.9 + slot), (1.5 + slot, 1.5 + 2 * slot))
counts = {}
for row, bottom, slot in zip(SHUNT_ROWS, SHUNT_BOTTOMS, STUB_SLOTS):
    low, high = bottom - 0.28, bottom + shunt_length + 0.28
    piece("Metal2", "vdd", -VDD_TRACK[1], low - 0.2, VDD_TRACK[1], low + 0.2)
    for kind, name, x in zip(row, canvas.name_units(row, counts), canvas.positions(row, RESISTOR_GAP)):
        middle = resistor(name, x, bottom, shunt_width, shunt_length)[0]
        if kind == "dummy":
            box("Metal1", middle - 0.2, TOP_TIE + 0.5, middle + 0.2, SHUNT_BOTTOMS[1] + shunt_length + 0.43)
            continue
        via_array("Via1", x + 0.1, low - 0.15, x + shunt_width - 0.1, low + 0.15)
        net = DEVICES[kind][5][1]
        x0, x1 = slot if x > 0 else mirror(*slot)
        via_array("Via1", x0, high - 0.15, x1, high + 0.15)
        piece("Metal2", net, x0, high - 0.4, x1, high + 0.4)
        bus = OUT_BUS[net]
        piece("Metal3", net, x0, min(high - 0.4, bus[0]), x1, max(high + 0.4, bus[1]))
canvas.check_counts(counts)

# Place the mode inverters beside the shunts
# NMOS and PMOS tops are aligned so that one hg strap on Metal2 joins all
# four gate strips.
NTAP = (MODE_TOP - 6.0, MODE_TOP - 5.0)
PTAP = (MODE_TOP - 4.0, MODE_TOP - 3.0)
mode_nmos = canvas.place_halves(MODE_HALVES[0], MODE_TOP - DEVICES["xm_mode_n_p"][1], snap(VDD_TRACK[0] + 2.9),
                                counts, mirror=swap)
mode_pmos = canvas.place_halves(MODE_HALVES[1], MODE_TOP - DEVICES["xm_mode_p_p"][1], snap(VDD_TRACK[0] + 9.4),
                                counts, mirror=swap)
canvas.check_counts(counts)
hg_bar = MODE_TOP + 0.365
for half in mode_nmos + mode_pmos:
    for unit in half:
        supply_tie = CORE_TOP if unit.pcell == "nmos" else NTAP[1]
        if unit.dummy:
            tie_down(unit, "top", supply_tie)
            continue
        unit.gate_contact("top")
        via("Via1", unit.gates()[0], hg_bar)
        unit.stubs(unit.source, supply_tie)
        x, net = [(x, net) for x, net in unit.stripes() if net == unit.drain][0]
        middle = unit.bottom + unit.finger / 2
        stripe_via(x, middle)
        piece("Metal2", net, x - 0.3, middle - 0.3, x + 0.3, middle + 0.3)
        piece("Metal3", net, x - 0.3, middle - 0.3, x + 0.3, STEER_LINE[1])
for half in mode_pmos:
    x0, x1 = half[0].x, half[-1].right
    tie_piece("ntap1", x0, NTAP[0], x1, NTAP[1])
    via_array("Via1", x0, NTAP[0], x1, NTAP[1])
    piece("Metal2", "vdd", x0, NTAP[0], x1, NTAP[1])
    piece("Metal3", "vdd", x0, VDD_BUS[0], x1, NTAP[1])
    box("NWell", x0 - 0.6, NTAP[0] - 0.4, x1 + 0.6, MODE_TOP + 0.6)
for half in mode_nmos:
    tie_piece("ptap1", half[0].x, PTAP[0], half[-1].right, PTAP[1])
hg_x = max(unit.gates()[0] for unit in mode_pmos[1] if not unit.dummy)
box("Metal2", -hg_x - 0.2, hg_bar - 0.145, hg_x + 0.2, hg_bar + 0.145)
text("Metal2.label", "hg", 0.0, hg_bar)

# Lay out the capacitor row from the axis outwards, the tanks over the output buses
capacitor_x = {}
for sign, half in zip((1, -1), CAPACITOR_HALVES):
    edge = CAP_GAP * 1.5
    for name in half:
        size = CAPACITORS[name][0] + 2 * MIM_MARGIN
        capacitor_x[name] = edge if sign > 0 else -edge - size
        edge += size + CAP_GAP

# Mirror the steering capacitors, whose neighbours differ in size
capacitor_x["xc_steer_n"] = -capacitor_x["xc_steer_p"] - CAPACITORS["xc_steer_n"][0] - 2 * MIM_MARGIN
CAP_BOTTOM = snap(VSS_LINE[1] + 1.2)
V_LNA_STUB = (snap(VDD_BUS[1] + 0.6), snap(STEER_LINE[0] - 0.4))
plates = {name: capacitor(name, x, CAP_BOTTOM) for name, x in capacitor_x.items()}

# Land each capacitor's plates on its buses
# The tanks land on the output buses beyond the side tracks, and the other
# capacitors' bottom plates on the vss line.
DROP = 4.0
drops = {}
vss_end = 0.0
for name, ((px0, py0, px1, _), (tx0, ty0, tx1, _)) in plates.items():
    top_net, bottom_net = CAPACITORS[name][1:]
    sign = 1 if px0 > 0 else -1
    inner, outer = (tx0, tx1) if sign > 0 else (tx1, tx0)
    if name.startswith("xc_tank"):
        y0, y1 = OUT_BUS[top_net]
        dx0, dx1 = sorted((outer, outer - sign * DROP))
        box("TopMetal1", dx0, y0, dx1, ty0 + 0.5)
        lx0, lx1 = TANK_LANDING if sign > 0 else mirror(*TANK_LANDING)
        box("TopMetal1", min(dx0, lx0), y0, max(dx1, lx1), y1)
        piece("Metal5", top_net, lx0 - 0.2, y0, lx1 + 0.2, y1)
        top_vias(lx0, y0, lx1, y1)
        vx0, vx1 = (px0 + 6.4, px0 + 11.4) if sign > 0 else (px1 - 11.4, px1 - 6.4)
        piece("Metal5", bottom_net, vx0, VDD_BUS[0], vx1, py0)
        continue
    dx0, dx1 = sorted((inner, inner + sign * DROP))
    y0, y1 = {"vdd": VDD_BUS, "v_lna": V_LNA_STUB}.get(top_net, (STEER_LINE[0] - 0.4, STEER_LINE[1] + 0.4))
    drop(top_net, dx0, dx1, ty0, y0, y1)
    drops[top_net] = (dx0 - 0.4, dx1 + 0.4)
    vx0, vx1 = (px0 + 10.0, px0 + 15.0) if sign > 0 else (px1 - 15.0, px1 - 10.0)
    piece("Metal5", bottom_net, vx0, VSS_LINE[0], vx1, py0)
    vss_end = max(vss_end, abs(vx0) + 0.2, abs(vx1) + 0.2)

# Run the steering, supply and substrate lines out to the capacitors
for net, sign in (("steer_p", 1), ("steer_n", -1)):
    x0, x1 = sorted((sign * TRACKS[1][0], drops[net][0] if sign < 0 else drops[net][1]))
    piece("Metal4", net, x0, STEER_LINE[0], x1, STEER_LINE[1])
piece("Metal4", "vdd", -drops["vdd"][1], VDD_BUS[0], drops["vdd"][1], VDD_BUS[1])
piece("Metal4", "vss", -vss_end, VSS_LINE[0], vss_end, VSS_LINE[1])
for sign in (1, -1):
    x0, x1 = RING if sign > 0 else mirror(*RING)
    box("Metal1", x0, TOP_TIE + TIE, x1, VSS_LINE[1])
    via_array("Via1", x0, VSS_LINE[0], x1, VSS_LINE[1])
    for metal in ("Metal2", "Metal3"):
        piece(metal, "vss", x0, VSS_LINE[0], x1, VSS_LINE[1])

# Run v_lna up the left side to the replica's capacitor
V_LNA_TRACK = (snap(bias_in["in_n"] + 1.0), snap(bias_in["in_n"] + 1.6))
piece("Metal3", "v_lna", V_LNA_TRACK[0], V_LNA_Y - 0.3, V_LNA_TRACK[1], V_LNA_STUB[1])
piece("Metal4", "v_lna", V_LNA_TRACK[0] - 0.2, V_LNA_STUB[0], drops["v_lna"][1], V_LNA_STUB[1])

# Join every overlap of one net's metals with vias
join("Metal2", "Metal3", "Via2")
join("Metal3", "Metal4", "Via3")
join("Metal4", "Metal5", "Via4")

canvas.write()
