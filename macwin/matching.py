"""Common-centroid check of the drawn mixer core"""

import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

CELL = "mixer_core"
TEXT_LAYER = (63, 0)
DEVICE_CELLS = ("nmos", "pmos", "rppd")
GRID_UM = 0.005
DUMMY = "dummy"

# Units drawn for each schematic device
UNITS = {
    "xmgp": 4, "xmgn": 4,
    "xmq1": 2, "xmq2": 2, "xmq3": 2, "xmq4": 2,
    "xmlp": 4, "xmln": 4,
    "xmip": 2, "xmin": 2, "xminj": 1,
    "xmshift": 2,
    "xrcp": 2, "xrcn": 2,
    "xrshift": 1, "xrreturn": 1,
}

# Devices that must share one centroid
GROUPS = {
    "quad": ["xmq1", "xmq2", "xmq3", "xmq4"],
    "quad pair at s_p": ["xmq1", "xmq2"],
    "quad pair at s_n": ["xmq3", "xmq4"],
    "transconductor pair": ["xmgp", "xmgn"],
    "injection pair and diode": ["xmip", "xmin", "xminj"],
    "load pair": ["xmlp", "xmln"],
    "CMFB resistors": ["xrcp", "xrcn"],
}

# Devices whose units mirror each other about x = 0
AXIS = {
    "level-shift diode": ["xmshift"],
}

# Rows that end in a dummy at each side
ROWS = {
    "load rows": ["xmlp", "xmln"],
    "injection row": ["xmip", "xmin", "xminj"],
    "level-shift columns": ["xmshift"],
    "quad row": ["xmq1", "xmq2", "xmq3", "xmq4"],
    "transconductor row": ["xmgp", "xmgn"],
    "CMFB resistors": ["xrcp", "xrcn"],
}

# A dummy belongs to a row when its centre is this close to a unit's in y
ROW_TOLERANCE_UM = 0.5


class MatchingError(Exception):
    pass


def device_boxes(layout, top):
    """Bounding boxes of the top cell's PCell device instances, in dbu."""
    boxes = []
    for instance in top.each_inst():
        name = layout.cell(instance.cell_index).name.split("$")[0]
        if name in DEVICE_CELLS:
            boxes.append(instance.bbox())
    return boxes


def read_texts(path, cell=CELL):
    """Return {device: [(unit, x, y), ...]} in dbu and the database unit.

    A text names a unit, and the unit sits where the device instance under
    the text has its bounding-box centre."""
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
    index = layout.find_layer(*TEXT_LAYER)
    if index is None:
        raise MatchingError(f"{path}: no text layer {TEXT_LAYER[0]}/{TEXT_LAYER[1]}")
    boxes = device_boxes(layout, top)
    texts = defaultdict(list)
    for shape in top.shapes(index).each():
        if not shape.is_text():
            continue
        name = shape.text_string
        device = name if name == DUMMY else name.split(".")[0]
        if device != DUMMY and device not in UNITS:
            raise MatchingError(f"{path}: unknown device text '{name}'")
        position = shape.text_pos
        under = [item for item in boxes if item.contains(position)]
        if not under:
            raise MatchingError(f"text '{name}' at ({position.x * layout.dbu:.3f}, "
                                f"{position.y * layout.dbu:.3f}) um sits on no device instance")
        if len(under) > 1:
            raise MatchingError(f"text '{name}' sits on {len(under)} device instances")
        centre = under[0].center()
        texts[device].append((name, centre.x, centre.y, under[0].bottom))
    return texts, layout.dbu


def check_units(texts):
    for device, count in UNITS.items():
        names = [unit[0] for unit in texts.get(device, [])]
        if not names:
            raise MatchingError(f"device {device}: no text")
        if len(set(names)) != len(names):
            raise MatchingError(f"device {device}: a unit is named twice")
        if len(names) != count:
            raise MatchingError(f"device {device}: {len(names)} units, {count} expected")


def centroid(units):
    return (sum(unit[1] for unit in units) / len(units), sum(unit[2] for unit in units) / len(units))


def check_group(name, devices, texts, dbu):
    tolerance = GRID_UM / dbu + 1e-6
    centres = {device: centroid(texts[device]) for device in devices}
    reference = devices[0]
    for device in devices[1:]:
        dx = centres[device][0] - centres[reference][0]
        dy = centres[device][1] - centres[reference][1]
        if abs(dx) > tolerance or abs(dy) > tolerance:
            raise MatchingError(
                f"{name}: centroids of {reference} and {device} differ by "
                f"{dx * dbu:.3f} um in x and {dy * dbu:.3f} um in y")
    x, y = centres[reference]
    return x * dbu, y * dbu


def check_axis(name, devices, texts, dbu):
    tolerance = GRID_UM / dbu + 1e-6
    for device in devices:
        x, y = centroid(texts[device])
        if abs(x) > tolerance:
            raise MatchingError(f"{name}: centroid of {device} lies {x * dbu:.3f} um off the axis")


def check_row(name, devices, texts, dbu):
    """Every height the devices stand on is a row that ends in a dummy at each side."""
    units = [unit for device in devices for unit in texts[device]]
    levels = {unit[3] for unit in units}
    tolerance = ROW_TOLERANCE_UM / dbu
    count = 0
    for level in sorted(levels):
        in_row = [unit for device in devices + [DUMMY] for unit in texts.get(device, [])
                  if abs(unit[3] - level) <= tolerance]
        in_row.sort(key=lambda unit: unit[1])
        names = [unit[0] for unit in in_row]
        own = [index for index, unit in enumerate(in_row) if unit[0] != DUMMY and unit in units]
        first, last = own[0], own[-1]
        if first == 0 or names[first - 1] != DUMMY:
            raise MatchingError(f"{name}: no dummy at the left end ({names[first]} is outermost)")
        if last == len(in_row) - 1 or names[last + 1] != DUMMY:
            raise MatchingError(f"{name}: no dummy at the right end ({names[last]} is outermost)")
        in_row = in_row[first - 1:last + 2]
        count += len(in_row)
    return count


def check(path, cell=CELL):
    texts, dbu = read_texts(path, cell)
    count = sum(len(units) for units in texts.values())
    print(f"matching: {path}: {count} device texts in {cell}")
    check_units(texts)
    for name, devices in GROUPS.items():
        x, y = check_group(name, devices, texts, dbu)
        print(f"matching: {name} ({' '.join(devices)}) on one centroid at ({x:.3f}, {y:.3f}) um")
    for name, devices in AXIS.items():
        check_axis(name, devices, texts, dbu)
        print(f"matching: {name} ({' '.join(devices)}) centred on x = 0")
    for name, devices in ROWS.items():
        length = check_row(name, devices, texts, dbu)
        print(f"matching: {name}: dummies at both ends of {length} units")


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m macwin.matching LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        check(argv[0])
    except MatchingError as error:
        print(f"matching: FAIL {error}")
        return 1
    print("matching: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
