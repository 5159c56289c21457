"""Tests of the common-centroid check"""

from pathlib import Path

import klayout.db as db
import pytest

from macwin import matching

ROOT = Path(__file__).parent.parent
GDS = ROOT / "build" / "gds" / "mixer_core.gds"
PITCH = 3.0
UNIT = 2.0

# Rows of a stand-in core, left to right, and the height of each
ROWS = [
    (50.0, ["dummy", "xmlp.c", "xmln.c", "xmln.d", "xmlp.d", "dummy"]),
    (40.0, ["dummy", "xmlp.a", "xmln.a", "xmln.b", "xmlp.b", "dummy"]),
    (35.0, ["xrreturn", None, None, "xrshift"]),
    (30.0, ["dummy", "xmshift.a", "xmip.a", "xmin.a", "xminj", "xmin.b", "xmip.b", "xmshift.b", "dummy"]),
    (20.0, ["dummy", "xmq1.a", "xmq2.a", "xmq3.a", "xmq4.a",
            "xmq4.b", "xmq3.b", "xmq2.b", "xmq1.b", "dummy"]),
    (10.0, ["dummy", "xmgp.a", "xmgn.a", "xmgn.b", "xmgp.b",
            "xmgp.c", "xmgn.c", "xmgn.d", "xmgp.d", "dummy"]),
    (14.0, ["dummy", "xrcp.a", "xrcn.a", "xrcn.b", "xrcp.b", "dummy"]),
]


def write_core(path, rows=ROWS, cell="mixer_core", bare=()):
    """Write a layout of square stand-in devices, each with its text, centred on x = 0.

    Names in bare get their text but no device under it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    device = layout.create_cell("nmos")
    device.shapes(layout.layer(1, 0)).insert(db.DBox(-UNIT / 2, -UNIT / 2, UNIT / 2, UNIT / 2))
    layer = layout.layer(*matching.TEXT_LAYER)
    for y, names in rows:
        start = -(len(names) - 1) * PITCH / 2
        for index, name in enumerate(names):
            if name is None:
                continue
            x = start + index * PITCH
            top.shapes(layer).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
            if name not in bare:
                top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def move_device(source, target, name, dx, dy):
    """Copy a layout with the device under the text name moved by (dx, dy) um, its text left in place."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell("mixer_core")
    texts = top.shapes(layout.find_layer(*matching.TEXT_LAYER))
    position = next(shape.text_pos for shape in texts.each() if shape.is_text() and shape.text_string == name)
    instance = next(instance for instance in top.each_inst()
                    if layout.cell(instance.cell_index).name.split("$")[0] in matching.DEVICE_CELLS
                    and instance.bbox().contains(position))
    instance.transform(db.DTrans(db.DVector(dx, dy)))
    layout.write(str(target))
    return target


def changed_row(height, change):
    rows = []
    for y, names in ROWS:
        rows.append((y, change(list(names)) if y == height else names))
    return rows


def swap(names, first, second):
    a, b = names.index(first), names.index(second)
    names[a], names[b] = names[b], names[a]
    return names


# Drawn core

def test_drawn_core_is_common_centroid(capsys):
    assert GDS.is_file(), f"{GDS} is missing: run make gds"
    matching.check(GDS)
    output = capsys.readouterr().out
    assert "quad (xmq1 xmq2 xmq3 xmq4) on one centroid" in output
    assert "level-shift diode (xmshift) centred on x = 0" in output
    assert "load rows: dummies at both ends of 12 units" in output


def test_drawn_device_moved_under_its_text_fails(tmp_path):
    assert GDS.is_file(), f"{GDS} is missing: run make gds"
    moved = move_device(GDS, tmp_path / "moved.gds", "xmlp.a", 0.0, 4.0)
    with pytest.raises(matching.MatchingError, match="load pair: centroids of xmlp and xmln differ"):
        matching.check(moved)


# Known answers

def test_centred_core_passes(tmp_path):
    assert matching.main([str(write_core(tmp_path / "core.gds"))]) == 0


def test_swapped_quad_half_fails(tmp_path, capsys):
    rows = changed_row(20.0, lambda names: swap(names, "xmq4.b", "xmq3.b"))
    assert matching.main([str(write_core(tmp_path / "core.gds", rows))]) == 1
    assert "FAIL quad: centroids of xmq1 and xmq3 differ" in capsys.readouterr().out


def test_swapped_transconductor_half_fails(tmp_path):
    rows = changed_row(10.0, lambda names: swap(names, "xmgn.d", "xmgp.d"))
    with pytest.raises(matching.MatchingError, match="transconductor pair"):
        matching.check(write_core(tmp_path / "core.gds", rows))


def test_level_shift_unit_off_the_axis_fails(tmp_path):
    path = write_core(tmp_path / "core.gds")
    moved = move_device(path, tmp_path / "moved.gds", "xmshift.b", 0.2, 0.0)
    with pytest.raises(matching.MatchingError, match="level-shift diode: centroid of xmshift lies 0.100 um off"):
        matching.check(moved)


def test_drawn_level_shift_unit_moved_fails(tmp_path):
    assert GDS.is_file(), f"{GDS} is missing: run make gds"
    moved = move_device(GDS, tmp_path / "moved.gds", "xmshift.b", 0.2, 0.0)
    with pytest.raises(matching.MatchingError, match="level-shift diode"):
        matching.check(moved)


def test_centroid_offset_of_one_grid_step_passes_and_two_fail(tmp_path):
    # xmlp has four units, so moving one by 4 steps moves the centroid by one
    path = write_core(tmp_path / "core.gds")
    matching.check(move_device(path, tmp_path / "one.gds", "xmlp.a", 0.020, 0.0))
    with pytest.raises(matching.MatchingError, match="load pair"):
        matching.check(move_device(path, tmp_path / "two.gds", "xmlp.a", 0.040, 0.0))


def test_text_on_no_device_fails(tmp_path):
    with pytest.raises(matching.MatchingError, match="text 'xmq2.b' at .* sits on no device instance"):
        matching.check(write_core(tmp_path / "core.gds", bare=("xmq2.b",)))


def test_missing_end_dummy_fails(tmp_path):
    rows = changed_row(20.0, lambda names: names[:-1])
    with pytest.raises(matching.MatchingError, match="quad row: no dummy at the right end"):
        matching.check(write_core(tmp_path / "core.gds", rows))


def test_missing_unit_text_fails(tmp_path):
    rows = changed_row(30.0, lambda names: [None if name == "xminj" else name for name in names])
    with pytest.raises(matching.MatchingError, match="device xminj: no text"):
        matching.check(write_core(tmp_path / "core.gds", rows))


def test_missing_group_fails(tmp_path):
    rows = [(y, names) for y, names in ROWS if y != 14.0]
    with pytest.raises(matching.MatchingError, match="device xrcp: no text"):
        matching.check(write_core(tmp_path / "core.gds", rows))


def test_repeated_unit_fails(tmp_path):
    rows = changed_row(10.0, lambda names: ["xmgp.a" if name == "xmgp.b" else name for name in names])
    with pytest.raises(matching.MatchingError, match="named twice"):
        matching.check(write_core(tmp_path / "core.gds", rows))


def test_unknown_text_fails(tmp_path):
    rows = changed_row(10.0, lambda names: ["xmgx.a" if name == "xmgp.a" else name for name in names])
    with pytest.raises(matching.MatchingError, match="unknown device text"):
        matching.check(write_core(tmp_path / "core.gds", rows))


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
