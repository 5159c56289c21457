"""Tests of the common-centroid check"""

from pathlib import Path

import klayout.db as db
import pytest

from macwin import matching

ROOT = Path(__file__).parent.parent
GDS = ROOT / "build" / "gds" / "mixer_core.gds"
IF_BUFFER_GDS = ROOT / "build" / "gds" / "if_buffer.gds"
BIAS_GDS = ROOT / "build" / "gds" / "bias.gds"
LNA_GDS = ROOT / "build" / "gds" / "lna_core.gds"
UNIT_GAP = 0.6
GROUP_GAP = 3.0

# Stand-in units: PCell, w, l and ng of one unit
SIZES = {
    "xmgp": ("nmos", 40, 0.13, 4), "xmgn": ("nmos", 40, 0.13, 4), "xmgr": ("nmos", 20, 0.13, 2),
    "xmq1": ("nmos", 40, 0.13, 8), "xmq2": ("nmos", 40, 0.13, 8), "xmq3": ("nmos", 40, 0.13, 8),
    "xmq4": ("nmos", 40, 0.13, 8), "xmqr1": ("nmos", 5, 0.13, 1), "xmqr2": ("nmos", 5, 0.13, 1),
    "xmrd": ("pmos", 40, 0.5, 8), "xmrm": ("pmos", 40, 0.5, 8),
    "xmnd": ("nmos", 5, 1.0, 1), "xmnm": ("nmos", 5, 1.0, 1),
    "xmip": ("pmos", 60, 0.5, 12), "xmin": ("pmos", 60, 0.5, 12),
    "xminj": ("pmos", 5, 0.5, 1), "xmir": ("pmos", 5, 0.5, 1),
    "xmshift": ("pmos", 20, 0.5, 2), "xmlp": ("pmos", 80, 0.5, 8), "xmln": ("pmos", 80, 0.5, 8),
    "xrcp": ("rppd", 1.5, 1.9, None), "xrcn": ("rppd", 1.5, 1.9, None),
}
SIZES.update({name: ("rppd", 0.5, 8.0, None) for name in matching.SHIFT_LEG + matching.RETURN_LEG})

DIVIDER = ["dummy"] + [name for pair in zip(matching.RETURN_LEG, matching.SHIFT_LEG + ("",))
                       for name in pair if name] + ["dummy"]

# Rows of a stand-in core, bottom up: the height and the groups, left to right
ROWS = [
    (0.0, [["dummy", "xmgn", "xmgp", "xmgp", "xmgn", "xmgr", "xmgp", "xmgn", "xmgn", "xmgp", "dummy"]]),
    (20.0, [["dummy", "xmq1", "xmq2", "xmq3", "xmq4", "xmqr1", "xmqr2", "xmqr2", "xmqr1",
             "xmq4", "xmq3", "xmq2", "xmq1", "dummy"]]),
    (40.0, [["dummy", "xmnd", "xmnm", "dummy"], ["dummy", "xmrd", "xmrm", "xmrm", "xmrd", "dummy"],
            ["dummy", "xmnm", "xmnd", "dummy"]]),
    (60.0, [["dummy", "xmip", "xmin", "xmir", "xminj", "xmir", "xminj", "xmir", "xmin", "xmip", "dummy"]]),
    (80.0, [["dummy", "xrcp", "xrcn", "dummy"], DIVIDER, ["dummy", "xrcn", "xrcp", "dummy"]]),
    (100.0, [["dummy", "xmshift", "dummy"], ["dummy", "xmlp", "xmln", "xmln", "xmlp", "dummy"],
             ["dummy", "xmshift", "dummy"]]),
    (120.0, [["dummy", "xmlp", "xmln", "xmln", "xmlp", "dummy"]]),
]


class Core:
    """A stand-in core of device cells drawn with their gates or resistor bodies, and a text on each."""

    def __init__(self, cell="mixer_core"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)
        self.cells = {}
        self.text = self.layout.layer(*matching.TEXT_LAYER)

    def device(self, size):
        if size not in self.cells:
            pcell, width, length, fingers = size
            cell = self.layout.create_cell(pcell)
            if pcell == "rppd":
                cell.shapes(self.layout.layer(*matching.POLYRES)).insert(db.DBox(0, 0, width, length))
            else:
                finger = width / fingers
                cell.shapes(self.layout.layer(*matching.ACTIV)).insert(
                    db.DBox(0, 0, 0.3 + fingers * (length + 0.38), finger))
                for index in range(fingers):
                    x = 0.34 + index * (length + 0.38)
                    cell.shapes(self.layout.layer(*matching.GATPOLY)).insert(
                        db.DBox(x, -0.18, x + length, finger + 0.18))
            self.cells[size] = cell
        return self.cells[size]

    def place(self, size, x, y, name=None):
        cell = self.device(size)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        box = cell.dbbox().moved(db.DVector(x, y))
        if name is not None:
            self.label(name, box.center().x, box.center().y)
        return box

    def label(self, name, x, y):
        self.top.shapes(self.text).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    def write(self, path):
        self.layout.write(str(path))
        return path


def dummy_size(group, index):
    """A dummy takes its neighbour's finger or resistor."""
    neighbour = group[index + 1] if index == 0 else group[index - 1]
    pcell, width, length, fingers = SIZES[neighbour]
    return (pcell, width, length, fingers) if pcell == "rppd" else (pcell, width / fingers, length, 1)


def width_of(size):
    pcell, width, length, fingers = size
    return width if pcell == "rppd" else 0.3 + fingers * (length + 0.38)


def write_core(path, rows=ROWS, cell="mixer_core", bare=(), sizes=None):
    """Write the stand-in core, each row centred on x = 0, and name each device's units .a, .b, ... in turn.

    Names in bare get their device but no text. sizes gives some units another size."""
    core = Core(cell)
    sizes = sizes or {}
    counts = {}
    for y, groups in rows:
        placed = []
        x = 0.0
        for number, group in enumerate(groups):
            if number:
                x += GROUP_GAP - UNIT_GAP
            for index, device in enumerate(group):
                name, size = device, dummy_size(group, index) if device == "dummy" else None
                if device != "dummy":
                    counts[device] = counts.get(device, 0) + 1
                    if matching.UNITS[device] > 1:
                        name = f"{device}.{'abcdefgh'[counts[device] - 1]}"
                    size = sizes.get(name, SIZES[device])
                placed.append((name, size, x))
                x += width_of(size) + UNIT_GAP
        shift = (x - UNIT_GAP) / 2
        for name, size, left in placed:
            core.place(size, left - shift, y, None if name in bare else name)
    return core.write(path)


def edited(source, target, change):
    """Copy a layout with change(layout, top, texts) applied to its top cell."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    change(layout, top, top.shapes(layout.find_layer(*matching.TEXT_LAYER)))
    layout.write(str(target))
    return target


def text_at(texts, name):
    return next(shape for shape in texts.each() if shape.is_text() and shape.text_string == name)


def instance_under(layout, top, point):
    """The device instance under a point, a transistor or resistor before a MIM over it."""
    found = [instance for instance in top.each_inst()
             if layout.cell(instance.cell_index).name.split("$")[0] in matching.DEVICE_CELLS
             and instance.bbox().contains(point)]
    return min(found, key=lambda instance: instance.bbox().area())


def move_device(source, target, name, dx, dy):
    """Copy a layout with the device under the text name moved by (dx, dy) um, its text left in place."""
    def change(layout, top, texts):
        instance_under(layout, top, text_at(texts, name).text_pos).transform(db.DTrans(db.DVector(dx, dy)))
    return edited(source, target, change)


def move_text(source, target, name, onto):
    """Copy a layout with the text name moved onto the centre of the device under the text onto."""
    def change(layout, top, texts):
        centre = instance_under(layout, top, text_at(texts, onto).text_pos).bbox().center()
        shape = text_at(texts, name)
        shape.text_trans = db.Trans(db.Vector(centre.x, centre.y))
    return edited(source, target, change)


def add_text(source, target, name, onto):
    """Copy a layout with a second text, name, on the device under the text onto."""
    def change(layout, top, texts):
        texts.insert(db.Text(name, db.Trans(text_at(texts, onto).text_pos)))
    return edited(source, target, change)


def turn_device(source, target, name):
    """Copy a layout with the device under the text name turned half round about its own centre."""
    def change(layout, top, texts):
        instance = instance_under(layout, top, text_at(texts, name).text_pos)
        centre = instance.bbox().center()
        about = db.Trans(db.Vector(centre.x, centre.y)) * db.Trans(db.Trans.R180) * db.Trans(-centre.x, -centre.y)
        instance.transform(about)
    return edited(source, target, change)


def changed_row(height, change):
    return [(y, change([list(group) for group in groups]) if y == height else groups) for y, groups in ROWS]


def swap(groups, first, second):
    flat = [(number, index) for number, group in enumerate(groups) for index, name in enumerate(group)]
    found = {}
    for number, index in flat:
        name = groups[number][index]
        found.setdefault(name, []).append((number, index))
    (a, b), (c, d) = found[first][-1], found[second][-1]
    groups[a][b], groups[c][d] = groups[c][d], groups[a][b]
    return groups


# Drawn core

def test_drawn_core_passes(capsys):
    assert GDS.is_file(), f"{GDS} is missing: run make gds"
    matching.check(GDS)
    output = capsys.readouterr().out
    assert "quad (xmq1 xmq2 xmq3 xmq4) on one centroid" in output
    assert "replica quad pair (xmqr1 xmqr2) on one centroid at (0.000," in output
    assert "level-shift divider (xrshift1 to xrshift6 xrreturn1 to xrreturn7) on one centroid at (0.000," in output
    assert "xmgr centred on x = 0" in output
    assert output.count("dummies at both ends") == 13


def test_drawn_device_moved_under_its_text_fails(tmp_path):
    assert GDS.is_file(), f"{GDS} is missing: run make gds"
    moved = move_device(GDS, tmp_path / "moved.gds", "xmlp.a", 0.0, 4.0)
    with pytest.raises(matching.MatchingError, match="load pair: centroids of xmlp and xmln differ"):
        matching.check(moved)


def test_drawn_text_moved_onto_another_device_fails(tmp_path):
    assert GDS.is_file(), f"{GDS} is missing: run make gds"
    moved = move_text(GDS, tmp_path / "moved.gds", "xmq1.a", "xmq2.a")
    with pytest.raises(matching.MatchingError, match="the nmos at .* carries 2 texts: xmq1.a, xmq2.a"):
        matching.check(moved)


def test_drawn_unit_turned_fails(tmp_path):
    assert GDS.is_file(), f"{GDS} is missing: run make gds"
    turned = turn_device(GDS, tmp_path / "turned.gds", "xmrm.b")
    with pytest.raises(matching.MatchingError, match="device xmrm: xmrm.b is turned R180, xmrm.a R0"):
        matching.check(turned)


def test_drawn_divider_segment_moved_fails(tmp_path):
    assert GDS.is_file(), f"{GDS} is missing: run make gds"
    moved = move_device(GDS, tmp_path / "moved.gds", "xrshift3", 0.3, 0.0)
    with pytest.raises(matching.MatchingError, match="level-shift divider: centroids of xrshift1 to xrshift6 and"):
        matching.check(moved)


# Drawn IF buffer

def test_drawn_if_buffer_passes(capsys):
    assert IF_BUFFER_GDS.is_file(), f"{IF_BUFFER_GDS} is missing: run make gds"
    matching.check(IF_BUFFER_GDS, "if_buffer")
    output = capsys.readouterr().out
    assert "follower pair (xmfollow_p xmfollow_n) on one centroid at (0.000," in output
    assert "source pair (xmsource_p xmsource_n) on one centroid at (0.000," in output
    assert "gate resistors (xrgate_p to xrgate_n) on one centroid at (0.000," in output
    assert "xmdiode centred on x = 0" in output
    assert output.count("dummies at both ends") == 7


def test_drawn_if_buffer_follower_moved_fails(tmp_path):
    assert IF_BUFFER_GDS.is_file(), f"{IF_BUFFER_GDS} is missing: run make gds"
    moved = move_device(IF_BUFFER_GDS, tmp_path / "moved.gds", "xmfollow_p.a", 0.0, 2.0)
    with pytest.raises(matching.MatchingError,
                       match="follower pair: centroids of xmfollow_p and xmfollow_n differ by 0.000 um in x and -1.000 um in y"):
        matching.check(moved, "if_buffer")


def test_drawn_if_buffer_source_moved_fails(tmp_path):
    assert IF_BUFFER_GDS.is_file(), f"{IF_BUFFER_GDS} is missing: run make gds"
    moved = move_device(IF_BUFFER_GDS, tmp_path / "moved.gds", "xmsource_n.b", 0.2, 0.0)
    with pytest.raises(matching.MatchingError,
                       match="source pair: centroids of xmsource_p and xmsource_n differ by 0.100 um in x"):
        matching.check(moved, "if_buffer")


def test_drawn_if_buffer_resistor_moved_fails(tmp_path):
    assert IF_BUFFER_GDS.is_file(), f"{IF_BUFFER_GDS} is missing: run make gds"
    moved = move_device(IF_BUFFER_GDS, tmp_path / "moved.gds", "xrgate_n.c", 0.4, 0.0)
    with pytest.raises(matching.MatchingError, match="gate resistors: centroid lies 0.050 um off the axis"):
        matching.check(moved, "if_buffer")


def test_drawn_if_buffer_diode_moved_fails(tmp_path):
    assert IF_BUFFER_GDS.is_file(), f"{IF_BUFFER_GDS} is missing: run make gds"
    moved = move_device(IF_BUFFER_GDS, tmp_path / "moved.gds", "xmdiode", 0.1, 0.0)
    with pytest.raises(matching.MatchingError, match="xmdiode: centroid lies 0.100 um off the axis"):
        matching.check(moved, "if_buffer")
# Drawn bias block

def test_drawn_bias_passes(capsys):
    assert BIAS_GDS.is_file(), f"{BIAS_GDS} is missing: run make gds"
    matching.check(BIAS_GDS, "bias")
    output = capsys.readouterr().out
    for group in ("beta multiplier PMOS mirror (xmpdiode xmpref)",
                  "PMOS copies on pb (xmpdiode xmlna1 xmlna2 xmvsf xmpnref xmpqr)",
                  "beta multiplier NMOS pair (xmref xmdegen)", "NMOS copies on nb (xmref xmsf1 xmsf2)",
                  "NMOS copies on nref (xmnref xmshift xmnlo)", "LO divider (xrlot xrlom)"):
        assert f"matching: {group} on one centroid at (0.000," in output
    # Five PMOS rows, two nb rows, the nref row, the divider and six small rows
    assert output.count("dummies at both ends") == 15


def test_drawn_bias_mirror_unit_moved_fails(tmp_path):
    assert BIAS_GDS.is_file(), f"{BIAS_GDS} is missing: run make gds"
    moved = move_device(BIAS_GDS, tmp_path / "moved.gds", "xmpref.a", 0.2, 0.0)
    with pytest.raises(matching.MatchingError,
                       match="beta multiplier PMOS mirror: centroids of xmpdiode and xmpref differ by -?0.050 um in x"):
        matching.check(moved, "bias")


def test_drawn_bias_nref_unit_moved_fails(tmp_path):
    assert BIAS_GDS.is_file(), f"{BIAS_GDS} is missing: run make gds"
    moved = move_device(BIAS_GDS, tmp_path / "moved.gds", "xmnlo.c", -0.3, 0.0)
    with pytest.raises(matching.MatchingError, match="NMOS copies on nref: centroids of xmnref and xmnlo differ"):
        matching.check(moved, "bias")


def test_drawn_bias_divider_segment_moved_fails(tmp_path):
    assert BIAS_GDS.is_file(), f"{BIAS_GDS} is missing: run make gds"
    moved = move_device(BIAS_GDS, tmp_path / "moved.gds", "xrlot.b", 0.0, 0.5)
    with pytest.raises(matching.MatchingError, match="LO divider: centroids of xrlot and xrlom differ"):
        matching.check(moved, "bias")


def test_drawn_bias_capacitor_without_text_fails(tmp_path):
    assert BIAS_GDS.is_file(), f"{BIAS_GDS} is missing: run make gds"

    def change(layout, top, texts):
        texts.erase(text_at(texts, "xcgm"))
    bare = edited(BIAS_GDS, tmp_path / "bare.gds", change)
    with pytest.raises(matching.MatchingError, match="the cmim at .* carries no text"):
        matching.check(bare, "bias")
# Drawn LNA core

def test_drawn_lna_core_passes(capsys):
    assert LNA_GDS.is_file(), f"{LNA_GDS} is missing: run make gds"
    matching.check(LNA_GDS, "lna_core")
    output = capsys.readouterr().out
    print(output)
    for group in ("input pair (xm_in_p xm_in_n)", "main cascode pair (xm_main_p xm_main_n)",
                  "steering pair (xm_steer_p xm_steer_n)", "shunt resistors (xr_shunt_p xr_shunt_n)"):
        assert f"{group} on one centroid at (0.000," in output
    assert "xm_replica centred on x = 0" in output
    assert output.count("dummies at both ends") == 13


def test_drawn_lna_core_input_unit_moved_fails(tmp_path):
    assert LNA_GDS.is_file(), f"{LNA_GDS} is missing: run make gds"
    moved = move_device(LNA_GDS, tmp_path / "moved.gds", "xm_in_p.a", 0.0, 1.0)
    with pytest.raises(matching.MatchingError,
                       match="input pair: centroids of xm_in_p and xm_in_n differ by 0.000 um in x and -0.500 um in y"):
        matching.check(moved, "lna_core")


def test_drawn_lna_core_shunt_unit_moved_fails(tmp_path):
    assert LNA_GDS.is_file(), f"{LNA_GDS} is missing: run make gds"
    moved = move_device(LNA_GDS, tmp_path / "moved.gds", "xr_shunt_n.b", 0.4, 0.0)
    with pytest.raises(matching.MatchingError,
                       match="shunt resistors: centroids of xr_shunt_p and xr_shunt_n differ by 0.200 um in x"):
        matching.check(moved, "lna_core")


# Known answers

def test_centred_core_passes(tmp_path):
    assert matching.main([str(write_core(tmp_path / "core.gds"))]) == 0


def test_swapped_quad_half_fails(tmp_path, capsys):
    rows = changed_row(20.0, lambda groups: swap(groups, "xmq4", "xmq3"))
    assert matching.main([str(write_core(tmp_path / "core.gds", rows))]) == 1
    assert "FAIL quad: centroids of xmq1 and xmq3 differ" in capsys.readouterr().out


def test_swapped_transconductor_half_fails(tmp_path):
    rows = changed_row(0.0, lambda groups: swap(groups, "xmgn", "xmgp"))
    with pytest.raises(matching.MatchingError, match="transconductor pair"):
        matching.check(write_core(tmp_path / "core.gds", rows))


def test_swapped_divider_segments_fail(tmp_path):
    rows = changed_row(80.0, lambda groups: swap(groups, "xrshift6", "xrreturn7"))
    with pytest.raises(matching.MatchingError, match="level-shift divider: centroids"):
        matching.check(write_core(tmp_path / "core.gds", rows))


def test_level_shift_unit_off_the_axis_fails(tmp_path):
    path = write_core(tmp_path / "core.gds")
    moved = move_device(path, tmp_path / "moved.gds", "xmshift.b", 0.2, 0.0)
    with pytest.raises(matching.MatchingError, match="xmshift: centroid lies 0.100 um off the axis"):
        matching.check(moved)


def test_replica_off_the_axis_fails(tmp_path):
    path = write_core(tmp_path / "core.gds")
    moved = move_device(path, tmp_path / "moved.gds", "xmgr", 0.1, 0.0)
    with pytest.raises(matching.MatchingError, match="xmgr: centroid lies 0.100 um off the axis"):
        matching.check(moved)


def test_centroid_offset_of_one_grid_step_passes_and_two_fail(tmp_path):
    # xmlp has four units, so moving one by 4 steps moves the centroid by one
    path = write_core(tmp_path / "core.gds")
    matching.check(move_device(path, tmp_path / "one.gds", "xmlp.a", 0.020, 0.0))
    with pytest.raises(matching.MatchingError, match="load pair"):
        matching.check(move_device(path, tmp_path / "two.gds", "xmlp.a", 0.040, 0.0))


def test_text_moved_onto_another_device_fails(tmp_path):
    path = move_text(write_core(tmp_path / "core.gds"), tmp_path / "moved.gds", "xmq3.b", "xmq4.b")
    with pytest.raises(matching.MatchingError, match="carries 2 texts: xmq3.b, xmq4.b"):
        matching.check(path)


def test_device_without_text_fails(tmp_path):
    with pytest.raises(matching.MatchingError, match="the nmos at .* carries no text"):
        matching.check(write_core(tmp_path / "core.gds", bare=("xmq2.b",)))


def test_second_text_on_a_device_fails(tmp_path):
    path = add_text(write_core(tmp_path / "core.gds"), tmp_path / "second.gds", "dummy", "xminj.a")
    with pytest.raises(matching.MatchingError, match="carries 2 texts: dummy, xminj.a"):
        matching.check(path)


def test_unit_of_another_size_fails(tmp_path):
    path = write_core(tmp_path / "core.gds", sizes={"xmq3.b": ("nmos", 36, 0.13, 8)})
    with pytest.raises(matching.MatchingError, match="device xmq3: xmq3.b is w=36 l=0.13 ng=8, xmq3.a is w=40"):
        matching.check(path)


def test_device_of_another_size_in_its_group_fails(tmp_path):
    smaller = ("pmos", 5, 0.4, 1)
    path = write_core(tmp_path / "core.gds", sizes={f"xmir.{unit}": smaller for unit in "abc"})
    with pytest.raises(matching.MatchingError,
                       match="injection diode and replica injection: xmir.a is w=5 l=0.4 ng=1, xminj.a is w=5 l=0.5"):
        matching.check(path)


def test_divider_segment_of_another_length_fails(tmp_path):
    path = write_core(tmp_path / "core.gds", sizes={"xrreturn4": ("rppd", 0.5, 7.0, None)})
    with pytest.raises(matching.MatchingError, match="level-shift divider: xrreturn4 is w=0.5 l=7, xrshift1 is w=0.5 l=8"):
        matching.check(path)


def test_turned_unit_fails(tmp_path):
    path = turn_device(write_core(tmp_path / "core.gds"), tmp_path / "turned.gds", "xmnm.b")
    with pytest.raises(matching.MatchingError, match="device xmnm: xmnm.b is turned R180, xmnm.a R0"):
        matching.check(path)


def test_column_without_its_own_dummy_fails(tmp_path):
    # Each level-shift column loses its inner dummy, so only the load row's end dummies stand beside it
    rows = changed_row(100.0, lambda groups: [groups[0][:2], groups[1], groups[2][1:]])
    with pytest.raises(matching.MatchingError, match=r"row at y = 99.82 um, .* \(xmshift.a\): no dummy at its right end"):
        matching.check(write_core(tmp_path / "core.gds", rows))


def test_missing_end_dummy_fails(tmp_path):
    rows = changed_row(20.0, lambda groups: [groups[0][:-1]])
    with pytest.raises(matching.MatchingError, match="no dummy at its right end, xmq1.b is outermost"):
        matching.check(write_core(tmp_path / "core.gds", rows))


def test_missing_device_fails(tmp_path):
    rows = changed_row(60.0, lambda groups: [[name for name in group if name != "xminj"] for group in groups])
    with pytest.raises(matching.MatchingError, match="device xminj: no text"):
        matching.check(write_core(tmp_path / "core.gds", rows))


def test_missing_group_fails(tmp_path):
    rows = changed_row(80.0, lambda groups: [groups[1]])
    with pytest.raises(matching.MatchingError, match="device xrcp: no text"):
        matching.check(write_core(tmp_path / "core.gds", rows))


def test_text_on_no_device_fails(tmp_path):
    core = Core()
    core.place(("nmos", 5, 0.13, 1), 0.0, 0.0, "dummy")
    core.label("xmq2.b", 10.0, 10.0)
    with pytest.raises(matching.MatchingError, match="text 'xmq2.b' at .* sits on no device instance"):
        matching.check(core.write(tmp_path / "core.gds"))


def rename_text(source, target, old, new):
    def change(layout, top, texts):
        text_at(texts, old).text_string = new
    return edited(source, target, change)


def test_repeated_unit_fails(tmp_path):
    path = rename_text(write_core(tmp_path / "core.gds"), tmp_path / "renamed.gds", "xmgp.b", "xmgp.a")
    with pytest.raises(matching.MatchingError, match="device xmgp: a unit is named twice"):
        matching.check(path)


def test_unknown_text_fails(tmp_path):
    path = rename_text(write_core(tmp_path / "core.gds"), tmp_path / "renamed.gds", "xmgp.a", "xmgx.a")
    with pytest.raises(matching.MatchingError, match="unknown device text 'xmgx.a'"):
        matching.check(path)


def test_device_without_gate_or_body_fails(tmp_path):
    core = Core()
    cell = core.layout.create_cell("nmos")
    cell.shapes(core.layout.layer(*matching.ACTIV)).insert(db.DBox(0, 0, 1, 1))
    core.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    core.label("dummy", 0.5, 0.5)
    with pytest.raises(matching.MatchingError, match="device cell nmos has no gate and no resistor body"):
        matching.check(core.write(tmp_path / "core.gds"))


def test_other_cell_name_fails(tmp_path):
    with pytest.raises(matching.MatchingError, match="no cell mixer_core"):
        matching.check(write_core(tmp_path / "core.gds", cell="mixer"))


def test_missing_file_fails(tmp_path, capsys):
    assert matching.main([str(tmp_path / "absent.gds")]) == 1
    assert "no such layout" in capsys.readouterr().out


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 8)
    with pytest.raises(matching.MatchingError, match="unreadable layout"):
        matching.check(path)


def test_truncated_file_fails(tmp_path):
    path = write_core(tmp_path / "core.gds")
    path.write_bytes(path.read_bytes()[:200])
    with pytest.raises(matching.MatchingError, match="unreadable layout"):
        matching.check(path)
