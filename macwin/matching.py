"""Common-centroid check of a drawn block"""

import sys
from collections import defaultdict, namedtuple
from pathlib import Path

import klayout.db as db

TEXT_LAYER = (63, 0)
ACTIV = (1, 0)
GATPOLY = (5, 0)
MIM = (36, 0)
POLYRES = (128, 0)
DEVICE_CELLS = ("nmos", "pmos", "rppd", "cmim")
# A MIM lies on the top metals over other devices, so a text is read as a
# MIM's only where no transistor or resistor lies under it, and MIMs stand
# in no row
OVER_CELLS = ("cmim",)
GRID_UM = 0.005
DUMMY = "dummy"

# Mixer core
# Units drawn for each schematic device
UNITS = {
    "xmgp": 4, "xmgn": 4, "xmgr": 1,
    "xmq1": 2, "xmq2": 2, "xmq3": 2, "xmq4": 2,
    "xmqr1": 2, "xmqr2": 2,
    "xmrd": 2, "xmrm": 2, "xmnd": 2, "xmnm": 2,
    "xmip": 2, "xmin": 2, "xminj": 2, "xmir": 3,
    "xmshift": 2,
    "xmlp": 4, "xmln": 4,
    "xrcp": 2, "xrcn": 2,
}
SHIFT_LEG = tuple(f"xrshift{index}" for index in range(1, 7))
RETURN_LEG = tuple(f"xrreturn{index}" for index in range(1, 8))
UNITS.update({name: 1 for name in SHIFT_LEG + RETURN_LEG})

# Matched groups: every unit of one size and orientation, and the members on one centroid
# A member is a device, or a tuple of devices whose units are pooled.
GROUPS = {
    "quad": ["xmq1", "xmq2", "xmq3", "xmq4"],
    "quad pair at s_p": ["xmq1", "xmq2"],
    "quad pair at s_n": ["xmq3", "xmq4"],
    "replica quad pair": ["xmqr1", "xmqr2"],
    "transconductor pair": ["xmgp", "xmgn"],
    "injection pair": ["xmip", "xmin"],
    "injection diode and replica injection": ["xminj", "xmir"],
    "sense PMOS pair": ["xmrd", "xmrm"],
    "sense NMOS pair": ["xmnd", "xmnm"],
    "load pair": ["xmlp", "xmln"],
    "CMFB resistors": ["xrcp", "xrcn"],
    "level-shift divider": [SHIFT_LEG, RETURN_LEG],
}

# Every group's centroid, and each of these devices', lies on the vertical
# axis x = 0, so that the replica lies on its parents' centroid and each
# side mirrors the other
AXIS = ["xmgr", "xmshift"]

# Device instances closer than this in x, and overlapping in y, stand in one row
ROW_GAP_UM = 1.2

Unit = namedtuple("Unit", "name device x y box size orientation cell")

# A block's tables: units a device, matched groups and devices centred on x = 0
Block = namedtuple("Block", "cell units groups axis")

MIXER_CORE = Block("mixer_core", UNITS, GROUPS, AXIS)

# IF buffer
# The gate resistors are mirrored about the axis, not interleaved, so they
# form one pooled member, whose units must be alike and whose joint centroid
# lies on x = 0.
IF_BUFFER = Block(
    "if_buffer",
    units={"xmfollow_p": 2, "xmfollow_n": 2, "xmsource_p": 2, "xmsource_n": 2, "xmdiode": 1,
           "xrgate_p": 4, "xrgate_n": 4, "xccouple_p": 1, "xccouple_n": 1},
    groups={
        "follower pair": ["xmfollow_p", "xmfollow_n"],
        "source pair": ["xmsource_p", "xmsource_n"],
        "gate resistors": [("xrgate_p", "xrgate_n")],
        "coupling MIMs": [("xccouple_p", "xccouple_n")],
    },
    axis=["xmdiode"],
)

# Bias block
BIAS_UNITS = {
    "xmpdiode": 4, "xmpref": 4, "xmlna1": 4, "xmlna2": 4, "xmvsf": 4, "xmpnref": 4, "xmpqr": 11,
    "xmref": 2, "xmsf1": 2, "xmsf2": 2, "xmdegen": 8,
    "xmnref": 5, "xmshift": 5, "xmnlo": 5,
    "xmpullup": 1, "xmsense": 1, "xmstart": 1, "xmnqr": 1, "xmngr": 1, "xmplo": 1,
    "xrdegen": 1, "xrvsf": 1, "xrlot": 3, "xrlom": 4,
    "xcgm": 1, "xclo": 1,
}

BIAS_GROUPS = {
    "beta multiplier PMOS mirror": ["xmpdiode", "xmpref"],
    "PMOS copies on pb": ["xmpdiode", "xmlna1", "xmlna2", "xmvsf", "xmpnref", "xmpqr"],
    "beta multiplier NMOS pair": ["xmref", "xmdegen"],
    "NMOS copies on nb": ["xmref", "xmsf1", "xmsf2"],
    "NMOS copies on nref": ["xmnref", "xmshift", "xmnlo"],
    "LO divider": ["xrlot", "xrlom"],
}

BIAS = Block("bias", BIAS_UNITS, BIAS_GROUPS, [])

# LNA core
# Each matched pair is a cross quad of two units a device, and each MIM
# pair is mirrored about the axis.
LNA_CORE_UNITS = {
    "xc_in_p": 1, "xc_in_n": 1, "xc_tank_p": 1, "xc_tank_n": 1, "xc_steer_p": 1, "xc_steer_n": 1,
    "xc_replica": 1, "xc_main_gate": 1,
    "xm_in_p": 2, "xm_in_n": 2, "xm_main_p": 2, "xm_main_n": 2, "xm_steer_p": 2, "xm_steer_n": 2,
    "xr_shunt_p": 2, "xr_shunt_n": 2, "xm_replica": 1, "xr_bias_p": 1, "xr_bias_n": 1,
    "xm_mode_n_p": 1, "xm_mode_n_n": 1, "xm_mode_p_p": 1, "xm_mode_p_n": 1,
}
LNA_CORE_GROUPS = {
    "input pair": ["xm_in_p", "xm_in_n"],
    "main cascode pair": ["xm_main_p", "xm_main_n"],
    "steering pair": ["xm_steer_p", "xm_steer_n"],
    "shunt resistors": ["xr_shunt_p", "xr_shunt_n"],
    "input MIMs": [("xc_in_p", "xc_in_n")],
    "tank MIMs": [("xc_tank_p", "xc_tank_n")],
    "steering gate MIMs": [("xc_steer_p", "xc_steer_n")],
}
LNA_CORE = Block("lna_core", LNA_CORE_UNITS, LNA_CORE_GROUPS, ["xm_replica"])

BLOCKS = {block.cell: block for block in (BIAS, LNA_CORE, MIXER_CORE, IF_BUFFER)}


class MatchingError(Exception):
    pass


def read_layout(path, cell):
    path = Path(path)
    if not path.is_file():
        raise MatchingError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MatchingError(f"{path}: unreadable layout: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise MatchingError(f"{path}: no cell {cell}")
    return layout, top


def region(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def measure(layout, cell):
    """Size of a device cell, in its own frame: (w, l, ng) of a MOS or (w, l) of a resistor, in um."""
    dbu = layout.dbu
    body = region(layout, cell, POLYRES)
    if body.is_empty():
        body = region(layout, cell, MIM)
    if not body.is_empty():
        box = body.bbox()
        return ("w", round(box.width() * dbu, 3)), ("l", round(box.height() * dbu, 3))
    gates = region(layout, cell, GATPOLY) & region(layout, cell, ACTIV)
    boxes = [polygon.bbox() for polygon in gates.each()]
    if not boxes:
        raise MatchingError(f"device cell {cell.name} has no gate and no resistor body")
    lengths = {box.width() for box in boxes}
    if len(lengths) > 1:
        raise MatchingError(f"device cell {cell.name} has gates of {len(lengths)} lengths")
    width = sum(box.height() for box in boxes)
    return ("w", round(width * dbu, 3)), ("l", round(boxes[0].width() * dbu, 3)), ("ng", len(boxes))


def orientation(instance):
    trans = instance.trans
    return f"{'M' if trans.is_mirror() else 'R'}{trans.angle * 90}"


def describe(size):
    return " ".join(f"{key}={value:g}" for key, value in size)


def read_units(path, block):
    """Return every device unit under its text, and the database unit.

    Each device instance must carry exactly one text, and each text must
    sit on exactly one device instance."""
    layout, top = read_layout(path, block.cell)
    dbu = layout.dbu
    index = layout.find_layer(*TEXT_LAYER)
    if index is None:
        raise MatchingError(f"{path}: no text layer {TEXT_LAYER[0]}/{TEXT_LAYER[1]}")
    def kind_of(instance):
        return layout.cell(instance.cell_index).name.split("$")[0]

    instances = [instance for instance in top.each_inst() if kind_of(instance) in DEVICE_CELLS]
    sizes = {}
    texts = defaultdict(list)
    for shape in top.shapes(index).each():
        if not shape.is_text():
            continue
        name = shape.text_string
        device = name if name == DUMMY else name.split(".")[0]
        if device != DUMMY and device not in block.units:
            raise MatchingError(f"{path}: unknown device text '{name}'")
        position = shape.text_pos
        under = [number for number, instance in enumerate(instances) if instance.bbox().contains(position)]
        below = [number for number in under if kind_of(instances[number]) not in OVER_CELLS]
        if below:
            under = below
        if not under:
            raise MatchingError(f"text '{name}' at ({position.x * dbu:.3f}, {position.y * dbu:.3f}) um "
                                "sits on no device instance")
        if len(under) > 1:
            raise MatchingError(f"text '{name}' sits on {len(under)} device instances")
        texts[under[0]].append(name)

    def where(instance):
        centre = instance.bbox().center()
        return f"the {kind_of(instance)} at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"

    for number, instance in enumerate(instances):
        names = texts.get(number, [])
        if len(names) > 1:
            raise MatchingError(f"{where(instance)} carries {len(names)} texts: {', '.join(sorted(names))}")
    for number, instance in enumerate(instances):
        if number not in texts:
            raise MatchingError(f"{where(instance)} carries no text")

    units = []
    for number, instance in enumerate(instances):
        box = instance.bbox()
        if instance.cell_index not in sizes:
            sizes[instance.cell_index] = measure(layout, layout.cell(instance.cell_index))
        name = texts[number][0]
        units.append(Unit(name, name if name == DUMMY else name.split(".")[0], box.center().x, box.center().y,
                          box, sizes[instance.cell_index], orientation(instance), kind_of(instance)))
    return units, dbu


def by_device(units):
    found = defaultdict(list)
    for unit in units:
        found[unit.device].append(unit)
    return found


def check_units(devices, units):
    for device, count in units.items():
        names = [unit.name for unit in devices.get(device, [])]
        if not names:
            raise MatchingError(f"device {device}: no text")
        if len(set(names)) != len(names):
            raise MatchingError(f"device {device}: a unit is named twice")
        if len(names) != count:
            raise MatchingError(f"device {device}: {len(names)} units, {count} expected")
        check_alike(f"device {device}", devices[device])


def check_alike(name, units):
    """Every unit of the same size and orientation as the first."""
    first = units[0]
    for unit in units[1:]:
        if unit.size != first.size:
            raise MatchingError(f"{name}: {unit.name} is {describe(unit.size)}, {first.name} is {describe(first.size)}")
        if unit.orientation != first.orientation:
            raise MatchingError(f"{name}: {unit.name} is turned {unit.orientation}, "
                                f"{first.name} {first.orientation}")


def centroid(units):
    return (sum(unit.x for unit in units) / len(units), sum(unit.y for unit in units) / len(units))


def member_name(member):
    return member if isinstance(member, str) else f"{member[0]} to {member[-1]}"


def member_units(member, devices):
    names = (member,) if isinstance(member, str) else member
    return [unit for name in names for unit in devices[name]]


def check_group(name, members, devices, dbu):
    tolerance = GRID_UM / dbu + 1e-6
    pools = [member_units(member, devices) for member in members]
    check_alike(name, [unit for pool in pools for unit in pool])
    centres = [centroid(pool) for pool in pools]
    reference = member_name(members[0])
    for member, centre in zip(members[1:], centres[1:]):
        dx = centre[0] - centres[0][0]
        dy = centre[1] - centres[0][1]
        if abs(dx) > tolerance or abs(dy) > tolerance:
            raise MatchingError(
                f"{name}: centroids of {reference} and {member_name(member)} differ by "
                f"{dx * dbu:.3f} um in x and {dy * dbu:.3f} um in y")
    x, y = centres[0]
    return x * dbu, y * dbu


def check_axis(name, units, dbu):
    x, y = centroid(units)
    if abs(x) > GRID_UM / dbu + 1e-6:
        raise MatchingError(f"{name}: centroid lies {x * dbu:.3f} um off the axis")


def rows(units, dbu):
    """Chains of units that overlap in y and stand less than ROW_GAP_UM apart in x, left to right."""
    gap = ROW_GAP_UM / dbu
    pending = sorted(units, key=lambda unit: (unit.box.left, unit.box.bottom))
    found = []
    for unit in pending:
        joined = [row for row in found
                  if any(other.box.bottom < unit.box.top and unit.box.bottom < other.box.top
                         and unit.box.left - other.box.right <= gap for other in row)]
        if not joined:
            found.append([unit])
            continue
        merged = [unit] + [other for row in joined for other in row]
        found = [row for row in found if row not in joined] + [merged]
    found = [sorted(row, key=lambda unit: unit.box.left) for row in found]
    return sorted(found, key=lambda row: (row[0].box.bottom, row[0].box.left))


def place(row, dbu):
    return (f"row at y = {row[0].box.bottom * dbu:.2f} um, "
            f"x {row[0].box.left * dbu:.2f} to {row[-1].box.right * dbu:.2f} um")


def check_rows(units, dbu):
    """Every row that holds a device unit ends in a dummy at each side."""
    checked = []
    for row in rows(units, dbu):
        names = [unit.name for unit in row]
        if all(name == DUMMY for name in names):
            continue
        where = f"{place(row, dbu)} ({', '.join(name for name in names if name != DUMMY)})"
        if names[0] != DUMMY:
            raise MatchingError(f"{where}: no dummy at its left end, {names[0]} is outermost")
        if names[-1] != DUMMY:
            raise MatchingError(f"{where}: no dummy at its right end, {names[-1]} is outermost")
        checked.append(row)
    return checked


def check(path, cell="mixer_core"):
    if cell not in BLOCKS:
        raise MatchingError(f"no matched groups are listed for cell {cell}")
    block = BLOCKS[cell]
    units, dbu = read_units(path, block)
    print(f"matching: {path}: {len(units)} device instances in {cell}, one text on each")
    devices = by_device(units)
    check_units(devices, block.units)
    print(f"matching: {len(block.units)} devices, each with its units of one size and orientation")
    for row in check_rows([unit for unit in units if unit.cell not in OVER_CELLS], dbu):
        print(f"matching: {place(row, dbu)}: dummies at both ends of {len(row)} units")
    for name, members in block.groups.items():
        x, y = check_group(name, members, devices, dbu)
        check_axis(name, member_units(members[0], devices), dbu)
        print(f"matching: {name} ({' '.join(member_name(member) for member in members)}) "
              f"on one centroid at ({x:.3f}, {y:.3f}) um")
    for device in block.axis:
        check_axis(device, devices[device], dbu)
        print(f"matching: {device} centred on x = 0")


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: python3 -m macwin.matching LAYOUT.gds [CELL]", file=sys.stderr)
        return 2
    try:
        check(*argv)
    except MatchingError as error:
        print(f"matching: FAIL {error}")
        return 1
    print("matching: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
