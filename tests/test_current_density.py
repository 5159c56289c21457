"""Tests of the current-density check"""

import json
from pathlib import Path

import klayout.db as db
import pytest

from macwin import current_density

ROOT = Path(__file__).parent.parent
GDS = ROOT / "build" / "gds" / "mixer_core.gds"
PATHS = GDS.with_suffix(".paths.json")


@pytest.fixture(scope="module")
def currents():
    assert GDS.is_file(), f"{GDS} is missing: run make gds"
    return current_density.branches(current_density.simulate())


def narrowed_copy(tmp_path, name, keep):
    """Copy the layout with the metal of one recorded segment cut to keep of its width over 1 um."""
    table = json.loads(PATHS.read_text())
    segment = next(entry for entry in table["segments"] if entry["name"] == name)
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.cell("mixer_core")
    index = layout.find_layer(*current_density.LAYERS[segment["layer"]])
    x0, y0, x1, y1 = [round(value / layout.dbu) for value in segment["box"]]
    if segment["axis"] == "y":
        middle = (y0 + y1) // 2
        notch = db.Box(x0 + round((x1 - x0) * keep), middle - 500, x1, middle + 500)
    else:
        middle = (x0 + x1) // 2
        notch = db.Box(middle - 500, y0 + round((y1 - y0) * keep), middle + 500, y1)
    metal = db.Region(top.shapes(index)) - db.Region(notch)
    top.shapes(index).clear()
    top.shapes(index).insert(metal)
    path = tmp_path / "narrowed.gds"
    layout.write(str(path))
    (tmp_path / "narrowed.paths.json").write_text(PATHS.read_text())
    return path, segment


def test_drawn_core_has_no_segment_over(currents, capsys):
    rows = current_density.measure(GDS, currents)
    assert current_density.report(rows)
    over = [row for row in rows if row[6]]
    assert not over, over
    assert "0 over the limit" in capsys.readouterr().out


def test_main_simulates_and_passes(capsys):
    assert current_density.main([str(GDS)]) == 0
    assert "current_density: pass" in capsys.readouterr().out


def test_narrowed_vss_vertical_is_caught(currents, tmp_path):
    name = next(entry["name"] for entry in json.loads(PATHS.read_text())["segments"]
                if entry["name"].startswith("vss vertical"))
    path, segment = narrowed_copy(tmp_path, name, 0.4)
    rows = current_density.measure(path, currents)
    over = [row for row in rows if row[6]]
    assert [row[1] for row in over] == [f"{name} (Metal3)"]
    assert float(over[0][4].split()[0]) == pytest.approx(0.4 * (segment["box"][2] - segment["box"][0]), abs=0.01)


def test_narrowed_quad_strap_is_caught(currents, tmp_path):
    path, segment = narrowed_copy(tmp_path, "quad s_p strap", 0.5)
    over = [row for row in current_density.measure(path, currents) if row[6]]
    assert any(row[1] == "quad s_p strap (Metal2)" for row in over)


def test_missing_paths_fail(currents, tmp_path):
    path = tmp_path / "core.gds"
    path.write_bytes(GDS.read_bytes())
    with pytest.raises(current_density.DensityError, match="no current paths"):
        current_density.measure(path, currents)


def test_missing_layout_fails(currents, tmp_path):
    with pytest.raises(current_density.DensityError, match="no such layout"):
        current_density.measure(tmp_path / "absent.gds", currents, PATHS)


def test_garbled_ports_fail(tmp_path):
    table = tmp_path / "ports.txt"
    table.write_text(" time vdd\n 3e-06 1.32\n")
    assert current_density.main(["--ports", str(table), str(GDS)]) == 1


def test_stripe_shares():
    metal, via = current_density.stripe_shares([2.5, 7.5], 0.0, 10.0)
    assert metal == pytest.approx(0.25)
    assert via == pytest.approx(0.5)
    metal, via = current_density.stripe_shares([5.0], 0.0, 10.0)
    assert (metal, via) == (pytest.approx(0.5), pytest.approx(1.0))
