"""Tests of the current-density check"""

import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from macwin import current_density
from macwin.current_density import Block, DensityError, Element

ROOT = Path(__file__).parent.parent
GDS = ROOT / "build" / "gds" / "mixer_core.gds"
IF_BUFFER_GDS = ROOT / "build" / "gds" / "if_buffer.gds"
LNA_GDS = ROOT / "build" / "gds" / "lna_core.gds"
FAULT = ROOT / "tests" / "faults" / "tie_single_via.patch"
PDK_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

# Last row of one run of the deck (A), for the tests that damage it
PORTS = {
    "time": 3e-06, "vdd": 1.32, "supply_current": 2.50762889e-02,
    "gm_p_port": 8.40264608e-11, "gm_n_port": 8.40263887e-11, "lo_p_port": 7.93004438e-11,
    "lo_n_port": 7.93004226e-11, "s_p_port": -2.32971299e-12, "s_n_port": -5.82505452e-13,
    "mix_p_port": -9.93525825e-13, "mix_n_port": -9.93497873e-13, "cm_sense_port": -8.07238994e-05,
    "cm_tap_port": 8.07238985e-05, "cm_gate_port": -7.93058529e-13, "shift_port": -8.07270726e-05,
    "gm_cm_port": 1.13676323e-11, "vdd_port": 4.78577283e-03, "vdd_load_port": 2.69786820e-03,
    "vss_port": -7.40291423e-03,
}


@pytest.fixture(scope="module")
def simulated():
    assert GDS.is_file(), f"{GDS} is missing: run make gds"
    ports = current_density.simulate()
    return ports, current_density.branch_currents(ports)


def over(elements):
    return [element for element in elements if element.over]


# Drawn core

def test_drawn_core_passes(simulated):
    ports, branches = simulated
    elements = current_density.measure(GDS, branches, ports=ports)
    assert current_density.report(elements)


def test_rails_carry_half_their_supply_beside_their_labels(simulated):
    ports, branches = simulated
    elements = current_density.measure(GDS, branches, ports=ports)
    for net in ("vdd", "vdd_load", "vss"):
        rail = max((element for element in elements if (element.net, element.kind) == (net, "Metal2")),
                   key=current_density.ratio)
        assert rail.current == pytest.approx(abs(ports[net]) / 2, rel=0.05)
        assert not rail.over


def test_main_simulates_and_gives_a_verdict(capsys):
    assert GDS.is_file(), f"{GDS} is missing: run make gds"
    code = current_density.main([str(GDS)])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("current_density: ngspice benches/current_density_mixer_core.spice at ff")
    assert any(line.startswith("net        kind") for line in lines)
    assert lines[-1] == "current_density: pass"
    assert code == 0


# Drawn IF buffer

@pytest.fixture(scope="module")
def buffer_simulated():
    assert IF_BUFFER_GDS.is_file(), f"{IF_BUFFER_GDS} is missing: run make gds"
    ports = current_density.simulate(current_density.IF_BUFFER)
    return ports, current_density.branch_currents(ports, current_density.IF_BUFFER)


def test_drawn_if_buffer_passes(buffer_simulated):
    ports, branches = buffer_simulated
    elements = current_density.measure(IF_BUFFER_GDS, branches, current_density.IF_BUFFER, ports=ports)
    assert current_density.report(elements)


def test_if_buffer_rails_carry_half_their_supply_beside_their_labels(buffer_simulated):
    ports, branches = buffer_simulated
    elements = current_density.measure(IF_BUFFER_GDS, branches, current_density.IF_BUFFER, ports=ports)
    for net in ("vdd", "vss"):
        rail = max((element for element in elements if (element.net, element.kind) == (net, "Metal2")),
                   key=current_density.ratio)
        assert rail.current == pytest.approx(abs(ports[net]) / 2, rel=0.05)
        assert not rail.over


def test_main_gives_the_if_buffer_a_verdict(capsys):
    assert IF_BUFFER_GDS.is_file(), f"{IF_BUFFER_GDS} is missing: run make gds"
    code = current_density.main([str(IF_BUFFER_GDS), "--cell", "if_buffer"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("current_density: ngspice benches/current_density_if_buffer.spice at ff")
    assert lines[-1] == "current_density: pass"
    assert code == 0


def buffer_ports(**values):
    ports = {port: 0.0 for port in current_density.IF_BUFFER.ports}
    ports.update(values)
    return ports


def test_buffer_branches_split_the_supplies():
    # 3.1 mA in at vdd, of which 0.1 mA leaves at sf, and 2.9 mA out at vss
    ports = buffer_ports(vdd=3.1, sf=-0.1, out_p=-0.06, out_n=-0.04, vss=-2.9, v_sf=2e-6)
    branches = current_density.if_buffer_branches(ports)
    assert branches["diode"] == pytest.approx(0.1)
    assert branches["source"] == pytest.approx(1.5)
    assert branches["follower"] == pytest.approx(1.45)
    assert branches["gate_bias"] == pytest.approx(1e-6)


def test_buffer_branches_with_the_vss_sign_swapped_fail():
    ports = buffer_ports(vdd=3.1, sf=-0.1, vss=2.9)
    with pytest.raises(DensityError, match="leave 3.000 mA for the sources and -2.900 mA for the followers"):
        current_density.if_buffer_branches(ports)


def test_buffer_branches_without_bias_fail():
    ports = buffer_ports(vdd=2e-6, sf=-1e-6, vss=-1e-6)
    with pytest.raises(DensityError, match="the bias did not start: the diode carries 0.0000 mA"):
        current_density.if_buffer_branches(ports)
# Branch currents

def test_branches_follow_the_mirror_ratios():
    # With Q = 1 mA the vdd port carries 28.5 mA and the vss port 2 x 20 mA plus 4.5 mA
    ports = {port: 0.0 for port in current_density.MIXER_CORE.ports}
    ports.update(vdd=28.5, vss=-44.5, vdd_load=10.0, cm_sense=-0.2, shift=-0.1)
    branches = current_density.mixer_core_branches(ports)
    assert branches["transconductor"] == pytest.approx(20.0)
    assert branches["injection"] == pytest.approx(12.0)
    assert branches["quad"] == pytest.approx(4.0)
    assert branches["replica_transconductor"] == pytest.approx(2.5)
    assert branches["replica_injection"] == pytest.approx(1.5)
    assert branches["replica_quad"] == pytest.approx(0.5)
    assert branches["replica_unit"] == pytest.approx(1.0)
    assert branches["load"] == pytest.approx(5.0)
    assert branches["cmfb"] == pytest.approx(0.1)


def test_branches_without_quad_current_fail():
    ports = {port: 0.0 for port in current_density.MIXER_CORE.ports}
    ports.update(vdd=28.5, vss=-26.5, shift=-0.1)
    with pytest.raises(DensityError, match="the port currents leave -2.000 mA for the quad"):
        current_density.mixer_core_branches(ports)


# Drawn LNA core

@pytest.fixture(scope="module")
def lna_simulated():
    assert LNA_GDS.is_file(), f"{LNA_GDS} is missing: run make gds"
    ports = current_density.simulate(current_density.LNA_CORE)
    return ports, current_density.branch_currents(ports, current_density.LNA_CORE)


def test_drawn_lna_core_passes(lna_simulated):
    ports, branches = lna_simulated
    elements = current_density.measure(LNA_GDS, branches, current_density.LNA_CORE, ports=ports)
    assert current_density.report(elements)


def test_lna_core_sources_carry_the_input_current(lna_simulated):
    ports, branches = lna_simulated
    elements = current_density.measure(LNA_GDS, branches, current_density.LNA_CORE, ports=ports)
    for net in ("source_p", "source_n"):
        bus = max((element for element in elements if (element.net, element.kind) == (net, "Metal4")),
                  key=current_density.ratio)
        assert bus.current == pytest.approx(-ports[net] / 2, rel=0.05)
        assert not bus.over


# Drawn bias block

BIAS_GDS = ROOT / "build" / "gds" / "bias.gds"


@pytest.fixture(scope="module")
def bias_simulated():
    assert BIAS_GDS.is_file(), f"{BIAS_GDS} is missing: run make gds"
    ports = current_density.simulate(current_density.BIAS)
    return ports, current_density.branch_currents(ports, current_density.BIAS)


def test_drawn_bias_passes(bias_simulated):
    ports, branches = bias_simulated
    elements = current_density.measure(BIAS_GDS, branches, current_density.BIAS, ports=ports)
    assert current_density.report(elements)
    assert {element.net for element in elements} >= {"vdd", "vss", "pb", "nb", "nref", "v_gm", "lot_a", "lom_c"}


def bias_ports(**changes):
    # A reference of 0.1 mA: 0.975 mA in at vdd, 2 units out at v_lna, 2 in at sf and 1 at shift
    ports = {port: 0.0 for port in current_density.BIAS.ports}
    ports.update(vdd=0.975, v_lna=-0.2, sf=0.2, shift=0.1, vss=-1.075)
    ports.update(changes)
    return ports


def test_bias_branches_follow_the_units():
    branches = current_density.bias_branches(bias_ports())
    assert branches["reference"] == pytest.approx(0.1)
    assert branches["lna"] == pytest.approx(0.2)
    assert branches["buffer"] == pytest.approx(0.2)
    assert branches["level_shift"] == pytest.approx(0.1)
    assert branches["transconductor_replica"] == pytest.approx(0.275)
    assert branches["pull_up"] == pytest.approx(0.003)


@pytest.mark.parametrize("changes, message", [
    ({"v_lna": 0.2, "vss": -1.475}, "port v_lna carries -0.2000 mA the wrong way"),
    ({"sf": -0.2, "vss": -0.675}, "port sf carries -0.2000 mA the wrong way"),
    ({"vdd": 0.005, "vss": -0.105}, "the bias did not start: reference 0.0005 mA"),
])
def test_bias_branches_refuse_a_reversed_or_dead_port(changes, message):
    with pytest.raises(DensityError, match=message):
        current_density.bias_branches(bias_ports(**changes))


def test_bias_branches_refuse_a_missing_port():
    ports = bias_ports()
    del ports["shift"]
    with pytest.raises(DensityError, match="no current for the bias ports shift"):
        current_density.bias_branches(ports)


def test_bias_port_table_without_a_port_fails(tmp_path):
    table = tmp_path / "ports.txt"
    columns = ["time", "vdd", "supply_current"] + [f"{port}_port" for port in current_density.BIAS.ports[:-1]]
    table.write_text(" " + " ".join(columns) + "\n " + " ".join(["0"] * len(columns)) + "\n")
    with pytest.raises(DensityError, match="unexpected columns"):
        current_density.read_ports(table, current_density.BIAS)
def lna_ports(**values):
    """Made-up LNA core port currents in mA: 5 and 4 mA leave at the sources, 0.15 mA enters at v_lna."""
    ports = {port: 0.0 for port in current_density.LNA_CORE.ports}
    ports.update(source_p=-5.0, source_n=-4.0, out_p=4.8, out_n=3.7, v_lna=0.15, vdd=0.5, vss=-0.15)
    ports.update(values)
    return ports


def test_lna_core_branches_follow_the_port_currents():
    branches = current_density.lna_core_branches(lna_ports())
    assert branches["input_p"] == pytest.approx(5.0)
    assert branches["input_n"] == pytest.approx(4.0)
    assert branches["main_p"] == pytest.approx(5.0)
    assert branches["steer_n"] == pytest.approx(4.0)
    assert branches["shunt_p"] == pytest.approx(0.2)
    assert branches["shunt_n"] == pytest.approx(0.3)
    assert branches["replica"] == pytest.approx(0.15)
    assert branches["bias"] == 0.0 and branches["mode"] == 0.0


@pytest.mark.parametrize("values, message", [
    ({"source_p": 5.0}, "input device p carries -5.000 mA, so the LNA is off"),
    ({"source_n": -0.1}, "input device n carries 0.100 mA, so the LNA is off"),
    ({"out_p": 6.0}, "out_p takes 6.000 mA, more than the 5.000 mA of its input device"),
    ({"v_lna": 0.0}, "the bias gives the replica 0.0000 mA, so the LNA is off"),
])
def test_lna_core_branches_refuse_currents_of_an_lna_that_is_off(values, message):
    with pytest.raises(DensityError, match=message):
        current_density.lna_core_branches(lna_ports(**values))


def test_lna_core_branches_refuse_a_missing_port():
    ports = lna_ports()
    del ports["out_n"]
    with pytest.raises(DensityError, match="no current for the port out_n"):
        current_density.lna_core_branches(ports)


def test_main_simulates_the_lna_core(capsys):
    assert LNA_GDS.is_file(), f"{LNA_GDS} is missing: run make gds"
    code = current_density.main([str(LNA_GDS), "--cell", "lna_core"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("current_density: ngspice benches/current_density_lna_core.spice at ff")
    assert lines[-1] == "current_density: pass"
    assert code == 0


# Faults

def test_tie_single_via_is_caught(simulated, tmp_path):
    ports, branches = simulated
    shutil.copytree(ROOT / "layout", tmp_path / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    print("current_density test: applying", FAULT.name)
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True)
    gds = tmp_path / "build" / "gds" / "mixer_core.gds"
    environment = dict(os.environ, KLAYOUT_PATH=str(PDK_KLAYOUT), MIXER_CORE_GDS=str(gds))
    subprocess.run(["klayout", "-zz", "-r", "layout/mixer_core.py"], cwd=tmp_path, env=environment, check=True)

    elements = current_density.measure(gds, branches, ports=ports)
    vias = {element.net: element for element in over(elements) if element.kind == "Via1"}
    assert set(vias) == {"vdd", "vdd_load"}
    for net, element in vias.items():
        assert element.measured == "1 vias"
        assert element.current == pytest.approx(ports[net], rel=0.01)


def narrowed_s_vertical(tmp_path, keep=0.2, length=0.5):
    """Copy the core with the s_p vertical under its label cut to keep um over length um in its longest bare stretch."""
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.cell("mixer_core")
    label = next(shape.text_pos for shape in top.shapes(layout.find_layer(30, 25)).each(db.Shapes.STexts)
                 if shape.text_string == "s_p")
    metal = layout.find_layer(30, 0)
    vertical = next(shape.box for shape in top.shapes(metal).each()
                    if shape.is_box() and shape.box.contains(label))
    vias = db.Region(top.begin_shapes_rec(layout.find_layer(29, 0))) & db.Region(vertical)
    boxes = [polygon.bbox() for polygon in vias.each()]
    levels = sorted({box.bottom for box in boxes} | {box.top for box in boxes})
    low, high = max(zip(levels, levels[1:]), key=lambda pair: pair[1] - pair[0])
    middle_y = (low + high) // 2
    middle_x = vertical.center().x
    half_keep, half_length = round(keep / layout.dbu / 2), round(length / layout.dbu / 2)
    notches = db.Region()
    notches.insert(db.Box(vertical.left, middle_y - half_length, middle_x - half_keep, middle_y + half_length))
    notches.insert(db.Box(middle_x + half_keep, middle_y - half_length, vertical.right, middle_y + half_length))
    narrowed = db.Region(top.shapes(metal)) - notches
    top.shapes(metal).clear()
    top.shapes(metal).insert(narrowed)
    path = tmp_path / "narrowed.gds"
    layout.write(str(path))
    return path, middle_y * layout.dbu


def test_narrowed_s_vertical_is_caught(simulated, tmp_path):
    ports, branches = simulated
    path, middle = narrowed_s_vertical(tmp_path)
    found = [element for element in over(current_density.measure(path, branches, ports=ports))
             if (element.net, element.kind) == ("s_p", "Metal3")]
    assert len(found) == 1
    assert found[0].measured == "0.20 um"
    # The place is printed to 0.01 um, so a notch edge can read 0.005 um further out
    line = float(found[0].place.split("across y = ")[1].split(",")[0])
    assert abs(line - middle) <= 0.25 + 0.005 + 1e-6
    assert found[0].current > 0.3


# Small layouts with known answers

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
          "pSD": (14, 0), "PolyRes": (128, 0), "Metal1.label": (8, 25), "Metal2.label": (10, 25)}


class Sketch:
    def __init__(self, cell="block"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)

    def box(self, name, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*LAYERS[name])).insert(db.DBox(x0, y0, x1, y1))

    def label(self, name, text, x, y):
        self.top.shapes(self.layout.layer(*LAYERS[name])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def write(self, path):
        self.layout.write(str(path))
        return path


def resistor_sketch(parts=((0.5, 5.0), (0.5, 5.0)), label_b=True, bridge=False):
    """A 1 um wide resistor fed along a Metal1 strip from label a, and left by two vias to label b.

    Each part of the strip is (width, length) um, the first at the label end.
    With bridge, the b end's poly runs on to a second contact and the label
    instead, so the metal above the first contact reaches b only through poly."""
    sketch = Sketch()
    sketch.box("PolyRes", 0.0, 0.0, 2.0, 1.0)
    for x in (-0.4, 2.0):
        sketch.box("GatPoly", x, 0.0, x + 0.4, 1.0)
        sketch.box("Metal1", x, 0.0, x + 0.4, 1.0)
        sketch.square("Cont", x + 0.2, 0.5, 0.16)
    x = -0.4 - sum(length for width, length in parts)
    sketch.label("Metal1.label", "a", x + 0.1, 0.5)
    for width, length in parts:
        sketch.box("Metal1", x, 0.5 - width / 2, x + length, 0.5 + width / 2)
        x += length
    if bridge:
        sketch.box("GatPoly", 2.4, 0.0, 3.6, 1.0)
        sketch.square("Cont", 3.4, 0.5, 0.16)
        sketch.box("Metal1", 3.2, 0.0, 3.6, 1.0)
        sketch.label("Metal1.label", "b", 3.4, 0.5)
        return sketch
    for y in (0.2, 0.8):
        sketch.square("Via1", 2.2, y, 0.19)
    sketch.box("Metal2", 2.0, 0.0, 2.4, 1.0)
    if label_b:
        sketch.label("Metal2.label", "b", 2.2, 0.5)
    return sketch


RESISTOR = Block(cell="block", deck=None, ports=[], devices=[("rppd", None, "a", "b", "r")], branches=None)


def worst(elements, net, kind):
    return max((element for element in elements if (element.net, element.kind) == (net, kind)),
               key=current_density.ratio)


def test_strip_carries_the_resistor_current(tmp_path):
    elements = current_density.measure(resistor_sketch().write(tmp_path / "strip.gds"), {"r": 0.8}, RESISTOR)
    strip = worst(elements, "a", "Metal1")
    assert strip.current == pytest.approx(0.8, rel=0.005)
    assert strip.measured == "0.50 um"
    assert strip.limit == pytest.approx(0.5)
    assert strip.over


def test_parallel_vias_split_evenly(tmp_path):
    elements = current_density.measure(resistor_sketch().write(tmp_path / "vias.gds"), {"r": 0.3}, RESISTOR)
    vias = worst(elements, "b", "Via1")
    assert vias.measured == "2 vias"
    assert vias.current == pytest.approx(0.15, rel=0.005)
    assert "0.300 mA in all" in vias.place
    assert not vias.over


@pytest.mark.parametrize("parts", [((0.5, 5.0), (1.2, 5.0)), ((1.2, 5.0), (0.5, 5.0))])
def test_narrow_part_of_a_strip_is_its_worst_in_either_order(tmp_path, parts):
    elements = current_density.measure(resistor_sketch(parts).write(tmp_path / "parts.gds"), {"r": 0.4}, RESISTOR)
    strip = worst(elements, "a", "Metal1")
    assert strip.measured == "0.50 um"
    assert strip.current == pytest.approx(0.4, rel=0.005)


def finger_sketch(widths, psd=False, label_source=True):
    """NMOS fingers of the given widths, 3 um apart, each with its own g, s and d labels."""
    sketch = Sketch()
    for index, width in enumerate(widths):
        x = index * 3.0
        sketch.box("Activ", x, 0.0, x + 0.81, width)
        sketch.box("GatPoly", x + 0.34, -0.6, x + 0.47, width + 0.18)
        sketch.box("GatPoly", x + 0.2, -0.95, x + 0.61, -0.55)
        sketch.square("Cont", x + 0.405, -0.75, 0.16)
        sketch.box("Metal1", x + 0.2, -0.95, x + 0.61, -0.55)
        sketch.label("Metal1.label", "g", x + 0.405, -0.75)
        sketch.square("Cont", x + 0.15, width / 2, 0.16)
        sketch.box("Metal1", x + 0.07, 0.0, x + 0.23, width)
        if label_source:
            sketch.label("Metal1.label", "s", x + 0.15, 0.05)
        sketch.square("Cont", x + 0.65, width / 2, 0.16)
        sketch.box("Metal1", x + 0.57, 0.0, x + 0.73, width + 0.7)
        sketch.box("Metal1", x + 0.5, width + 0.3, x + 0.8, width + 0.7)
        sketch.square("Via1", x + 0.65, width + 0.5, 0.19)
        sketch.box("Metal2", x + 0.5, width + 0.3, x + 0.8, width + 0.7)
        sketch.label("Metal2.label", "d", x + 0.65, width + 0.5)
        if psd:
            sketch.box("pSD", x - 0.2, -0.2, x + 1.0, width + 0.2)
    return sketch


FINGERS = Block(cell="block", deck=None, ports=[], devices=[("nmos", "g", "d", "s", "m")], branches=None)


@pytest.mark.parametrize("widths", [(1.0, 3.0), (3.0, 1.0)])
def test_fingers_share_a_branch_by_width_in_either_order(tmp_path, widths):
    elements = current_density.measure(finger_sketch(widths).write(tmp_path / "fingers.gds"), {"m": 0.4}, FINGERS)
    vias = sorted((element for element in elements if element.kind == "Via1"), key=lambda element: element.place)
    assert [element.measured for element in vias] == ["1 vias", "1 vias"]
    by_x = sorted(vias, key=lambda element: float(element.place.split("(")[1].split(",")[0]))
    assert [element.current for element in by_x] == [pytest.approx(0.4 * width / 4.0, rel=0.005) for width in widths]


def test_report_picks_the_worst_in_either_order(capsys):
    small = Element("vdd", "Via1", "small", 0.05, "1 vias", 0.2, False)
    large = Element("vdd", "Via1", "large", 0.15, "1 vias", 0.2, False)
    for elements in ([small, large], [large, small]):
        assert current_density.report(elements)
        table = [line for line in capsys.readouterr().out.splitlines() if line.startswith("vdd ")]
        assert len(table) == 1 and " large " in table[0] and "75%" in table[0]


# Refusals

def test_missing_layout_fails(capsys, tmp_path):
    table = write_ports(tmp_path / "ports.txt")
    assert current_density.main(["--ports", str(table), str(tmp_path / "absent.gds")]) == 1
    assert capsys.readouterr().out.splitlines()[-1].endswith("absent.gds: no such layout")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 8)
    with pytest.raises(DensityError, match="unreadable layout"):
        current_density.measure(path, {"r": 0.1}, RESISTOR)


def test_missing_top_cell_fails(tmp_path):
    sketch = resistor_sketch()
    sketch.top.name = "other"
    with pytest.raises(DensityError, match="no cell block"):
        current_density.measure(sketch.write(tmp_path / "other.gds"), {"r": 0.1}, RESISTOR)


def test_net_without_label_fails(tmp_path):
    path = resistor_sketch(label_b=False).write(tmp_path / "unlabelled.gds")
    with pytest.raises(DensityError, match="the rppd at .* carries current on a net without a port label"):
        current_density.measure(path, {"r": 0.1}, RESISTOR)


def test_metal_that_reaches_its_label_only_through_poly_fails(tmp_path):
    path = resistor_sketch(bridge=True).write(tmp_path / "bridge.gds")
    with pytest.raises(DensityError, match="net b carries current on metal that reaches none of its labels"):
        current_density.measure(path, {"r": 0.1}, RESISTOR)


def test_source_without_label_fails(tmp_path):
    path = finger_sketch((1.0,), label_source=False).write(tmp_path / "unlabelled.gds")
    with pytest.raises(DensityError, match="the nmos at .* without a port label"):
        current_density.measure(path, {"m": 0.1}, FINGERS)


def test_device_outside_the_table_fails(tmp_path):
    path = finger_sketch((1.0,), psd=True).write(tmp_path / "pmos.gds")
    with pytest.raises(DensityError, match="no current can be given to the pmos at .* gate g, between"):
        current_density.measure(path, {"m": 0.1}, FINGERS)


def test_table_row_without_a_device_fails(tmp_path):
    block = FINGERS._replace(devices=FINGERS.devices + [("nmos", "g", "d", "x", "m")])
    path = finger_sketch((1.0,)).write(tmp_path / "fingers.gds")
    with pytest.raises(DensityError, match="no device drawn for nmos d to x with gate g"):
        current_density.measure(path, {"m": 0.1}, block)


def relabelled_core(tmp_path, old, new):
    """Copy the core with the label old renamed new, or removed when new is None."""
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.cell("mixer_core")
    for layer in current_density.LABELS.values():
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in list(top.shapes(index).each(db.Shapes.STexts)):
            if shape.text_string == old:
                if new is None:
                    top.shapes(index).erase(shape)
                else:
                    shape.text_string = new
    path = tmp_path / "relabelled.gds"
    layout.write(str(path))
    return path


def core_ports():
    return {port: PORTS[f"{port}_port"] * 1e3 for port in current_density.MIXER_CORE.ports}


def test_port_without_label_fails(tmp_path):
    assert GDS.is_file(), f"{GDS} is missing: run make gds"
    ports = core_ports()
    path = relabelled_core(tmp_path, "shift", None)
    with pytest.raises(DensityError, match="port shift carries -0.081 mA but has no label"):
        current_density.measure(path, current_density.branch_currents(ports), ports=ports)


def test_quad_gate_on_an_unknown_net_fails(tmp_path):
    assert GDS.is_file(), f"{GDS} is missing: run make gds"
    ports = core_ports()
    path = relabelled_core(tmp_path, "lo_p", "lo_x")
    with pytest.raises(DensityError, match="no current can be given to the nmos at .* gate lo_x"):
        current_density.measure(path, current_density.branch_currents(ports), ports=ports)


def write_ports(path, values=None, header=None, row=None):
    values = dict(PORTS, **(values or {}))
    header = header if header is not None else " ".join(values)
    row = row if row is not None else " ".join(f"{value:.8e}" for value in values.values())
    path.write_text(f" {header}\n {row}\n")
    return path


def refused(capsys, table):
    assert current_density.main(["--ports", str(table), str(GDS)]) == 1
    return capsys.readouterr().out.splitlines()[-1]


def test_port_currents_that_do_not_sum_to_zero_fail(capsys, tmp_path):
    table = write_ports(tmp_path / "ports.txt", {"vss_port": PORTS["vss_port"] + 1e-4})
    assert "the port currents into mixer_core sum to 0.1000 mA" in refused(capsys, table)


def test_bias_that_did_not_start_fails(capsys, tmp_path):
    table = write_ports(tmp_path / "ports.txt", {"vdd_port": 1e-6, "vss_port": PORTS["vss_port"] + PORTS["vdd_port"] - 1e-6})
    assert "the bias did not start: Q 0.0000 mA" in refused(capsys, table)


@pytest.mark.parametrize("change, message", [
    ({"header": "time vdd supply_current vss_port"}, "unexpected columns"),
    ({"row": "3e-06 1.32 0.0246 nan" + " 0" * 15}, "not finite"),
    ({"row": "3e-06 1.32 0.0246 garbled" + " 0" * 15}, "unreadable row"),
    ({"row": "3e-06 1.32 0.0246 0 0"}, "a row of 5 fields, not 19"),
    ({"values": {"time": 1.5e-06}}, "the last row is at 1.5e-06 s"),
    ({"values": {"vdd": 1.2}}, "supply at 1.200 V"),
])
def test_garbled_port_table_fails(capsys, tmp_path, change, message):
    table = write_ports(tmp_path / "ports.txt", change.get("values"), change.get("header"), change.get("row"))
    assert message in refused(capsys, table)


def test_port_table_without_rows_fails(capsys, tmp_path):
    table = tmp_path / "ports.txt"
    table.write_text(" " + " ".join(PORTS) + "\n")
    assert "no rows" in refused(capsys, table)


def test_missing_port_table_fails(capsys, tmp_path):
    assert "no port currents written" in refused(capsys, tmp_path / "absent.txt")
