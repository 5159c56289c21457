"""DC current density of a drawn block"""

import argparse
import math
import os
import subprocess
import sys
from collections import defaultdict, namedtuple
from pathlib import Path

import klayout.db as db
import numpy as np
from scipy import sparse
from scipy.sparse import csgraph
from scipy.sparse.linalg import spsolve

ROOT = Path(__file__).resolve().parent.parent
RUN = Path("build/current_density")

# Kit DC limits at 125 C, an assumption: the process specification's table
# could not be read here
METAL_MA_PER_UM = 1.0
VIA_MA = 0.2

# Conductors: layer, sheet resistance (ohm/sq), limit (mA/um)
# The resistances are the kit's typical interconnect values. No limit is
# assumed for the top metals, so current on them fails the check.
METALS = {
    "Metal1": ((8, 0), 0.110, METAL_MA_PER_UM),
    "Metal2": ((10, 0), 0.088, METAL_MA_PER_UM),
    "Metal3": ((30, 0), 0.088, METAL_MA_PER_UM),
    "Metal4": ((50, 0), 0.088, METAL_MA_PER_UM),
    "Metal5": ((67, 0), 0.088, METAL_MA_PER_UM),
    "TopMetal1": ((126, 0), 0.018, None),
    "TopMetal2": ((134, 0), 0.011, None),
}

# Cuts: layer, lower and upper conductor, resistance (ohm a cut), limit (mA a cut)
VIAS = {
    "Via1": ((19, 0), "Metal1", "Metal2", 9.0, VIA_MA),
    "Via2": ((29, 0), "Metal2", "Metal3", 9.0, VIA_MA),
    "Via3": ((49, 0), "Metal3", "Metal4", 9.0, VIA_MA),
    "Via4": ((66, 0), "Metal4", "Metal5", 9.0, VIA_MA),
    "TopVia1": ((125, 0), "Metal5", "TopMetal1", 2.2, None),
    "TopVia2": ((133, 0), "TopMetal1", "TopMetal2", 1.1, None),
}

# Port labels, the only text the check reads
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

FRONT = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
         "RES": (24, 0), "PolyRes": (128, 0)}

# Largest tile of the resistive mesh (um)
TILE = 0.5
# Vias of one layer between the same two pieces of metal and closer than this form one cluster (um)
CLUSTER_GAP = 0.5
# Largest sum of the currents into a block (mA)
KIRCHHOFF_MA = 0.005
# Smallest port current that needs a label (mA)
PORT_MA = 0.001

# Highest-current crossing
PROCESS = "ff"
PASSIVES = "bcs"
TEMPERATURE = 85
SUPPLY = 1.32
STOP_TIME = 3e-6

Block = namedtuple("Block", "cell deck ports devices branches")
Element = namedtuple("Element", "net kind place current measured limit over")


class DensityError(Exception):
    pass


# Mixer core
# Each device row gives the kind, the gate net (None for a resistor), the
# net that the current comes from, the net it goes to, and its branch. A
# branch's current is shared by the row's fingers in proportion to width.
MIXER_CORE_DEVICES = [
    ("nmos", "gm_p", "s_p", "vss", "transconductor"),
    ("nmos", "gm_n", "s_n", "vss", "transconductor"),
    ("nmos", "gm_cm", "s_rep", "vss", "replica_transconductor"),
    ("pmos", "inj", "vdd", "s_p", "injection"),
    ("pmos", "inj", "vdd", "s_n", "injection"),
    ("pmos", "inj", "vdd", "inj", "replica_unit"),
    ("pmos", "inj", "vdd", "s_rep", "replica_injection"),
    ("nmos", "lo_p", "mix_p", "s_p", "quad"),
    ("nmos", "lo_n", "mix_n", "s_p", "quad"),
    ("nmos", "lo_p", "mix_n", "s_n", "quad"),
    ("nmos", "lo_n", "mix_p", "s_n", "quad"),
    ("nmos", "lo_p", "d_rep", "s_rep", "replica_quad"),
    ("nmos", "lo_n", "d_rep", "s_rep", "replica_quad"),
    ("pmos", "d_rep", "vdd", "d_rep", "replica_unit"),
    ("pmos", "d_rep", "vdd", "sense", "replica_unit"),
    ("nmos", "sense", "sense", "vss", "replica_unit"),
    ("nmos", "sense", "inj", "vss", "replica_unit"),
    ("pmos", "cm_gate", "vdd_load", "mix_p", "load"),
    ("pmos", "cm_gate", "vdd_load", "mix_n", "load"),
    ("rppd", None, "mix_p", "cm_sense", "cmfb"),
    ("rppd", None, "mix_n", "cm_sense", "cmfb"),
    ("pmos", "shift", "cm_tap", "shift", "level_shift"),
]

# Level-shift divider, two chains of unit segments
SHIFT_CHAIN = ["cm_tap", "shift_a", "shift_b", "shift_c", "shift_d", "shift_e", "cm_gate"]
RETURN_CHAIN = ["cm_gate", "return_a", "return_b", "return_c", "return_d", "return_e", "return_f", "shift"]


def segments(chain, branch):
    """Table rows of a chain of resistor segments whose current runs from its first net to its last."""
    return [("rppd", None, high, low, branch) for high, low in zip(chain, chain[1:])]


for chain in (SHIFT_CHAIN, RETURN_CHAIN):
    MIXER_CORE_DEVICES += segments(chain, "level_shift")

# Mirror ratios, in units of the replica's quad current Q
# Injection diode, sense diodes and sense mirrors carry Q each, the replica's
# injection 1.5 Q, each injection source 12 Q and the replica's
# transconductor 2.5 Q.
REPLICA_UNIT = 1.0
REPLICA_INJECTION = 1.5
INJECTION = 12.0
REPLICA_TRANSCONDUCTOR = 2.5
VDD_UNITS = 2 * INJECTION + REPLICA_INJECTION + 3 * REPLICA_UNIT
VSS_REPLICA_UNITS = REPLICA_TRANSCONDUCTOR + 2 * REPLICA_UNIT


def mixer_core_branches(ports):
    """Branch currents in mA from the currents into the core's ports.

    The vdd port feeds only the mirrors, so it gives Q. Each side is taken
    as half of its pair and each quad device as half of its side, because
    the LO rests. The ports do not tell how the level shift divides between
    its diode and its resistors, so each path is given the whole shift
    current, and the cm_tap and shift labels take up the excess."""
    vss = -ports["vss"]
    unit = ports["vdd"] / VDD_UNITS
    shift = -ports["shift"]
    if unit < 0.005 or vss < 1.0:
        raise DensityError(f"the bias did not start: Q {unit:.4f} mA, vss {vss:.3f} mA")
    if shift < 0.01:
        raise DensityError(f"the bias sinks {shift:.3f} mA from shift, so the level shift is off")
    pair = vss - VSS_REPLICA_UNITS * unit
    quad = (pair - 2 * INJECTION * unit - ports["s_p"] - ports["s_n"]) / 4
    if quad <= 0:
        raise DensityError(f"the port currents leave {4 * quad:.3f} mA for the quad")
    return {
        "transconductor": pair / 2,
        "replica_transconductor": REPLICA_TRANSCONDUCTOR * unit,
        "injection": INJECTION * unit,
        "replica_injection": REPLICA_INJECTION * unit,
        "replica_unit": REPLICA_UNIT * unit,
        "quad": quad,
        "replica_quad": REPLICA_UNIT * unit / 2,
        "load": ports["vdd_load"] / 2,
        "cmfb": -ports["cm_sense"] / 2,
        "level_shift": shift,
    }


MIXER_CORE = Block(
    cell="mixer_core",
    deck="benches/current_density_mixer_core.spice",
    ports=["gm_p", "gm_n", "lo_p", "lo_n", "s_p", "s_n", "mix_p", "mix_n", "cm_sense", "cm_tap", "cm_gate",
           "shift", "gm_cm", "vdd", "vdd_load", "vss"],
    devices=MIXER_CORE_DEVICES,
    branches=mixer_core_branches,
)

# IF buffer
# Each gate bias resistor is a chain of four segments from its gate to v_sf.
IF_BUFFER_DEVICES = [
    ("pmos", "sf", "vdd", "out_p", "source"),
    ("pmos", "sf", "vdd", "out_n", "source"),
    ("pmos", "sf", "vdd", "sf", "diode"),
    ("pmos", "gate_p", "out_p", "vss", "follower"),
    ("pmos", "gate_n", "out_n", "vss", "follower"),
]
for side in ("p", "n"):
    IF_BUFFER_DEVICES += segments(["v_sf", f"gate_{side}_c", f"gate_{side}_b", f"gate_{side}_a", f"gate_{side}"],
                                  "gate_bias")


def if_buffer_branches(ports):
    """Branch currents in mA from the currents into the buffer's ports.

    The diode's current leaves at sf, the sources take the rest of vdd and
    the followers all of vss. The ports cannot tell the two sides apart, so
    each side is given half of its pair."""
    diode = -ports["sf"]
    sources = ports["vdd"] - diode
    followers = -ports["vss"]
    if diode < 0.005:
        raise DensityError(f"the bias did not start: the diode carries {diode:.4f} mA")
    if sources <= 0 or followers <= 0:
        raise DensityError(f"the port currents leave {sources:.3f} mA for the sources "
                           f"and {followers:.3f} mA for the followers")
    return {
        "diode": diode,
        "source": sources / 2,
        "follower": followers / 2,
        "gate_bias": ports["v_sf"] / 2,
    }


IF_BUFFER = Block(
    cell="if_buffer",
    deck="benches/current_density_if_buffer.spice",
    ports=["in_p", "in_n", "out_p", "out_n", "v_sf", "sf", "vdd", "vss"],
    devices=IF_BUFFER_DEVICES,
    branches=if_buffer_branches,
)

# Bias block
# Each PMOS on pb and each NMOS on nb or nref carries one reference unit,
# except the copies that feed other blocks, which the ports give.
BIAS_DEVICES = [
    ("pmos", "pb", "vdd", "pb", "reference"),
    ("pmos", "pb", "vdd", "nb", "reference"),
    ("pmos", "pb", "vdd", "v_lna", "lna"),
    ("pmos", "pb", "vdd", "v_sf", "reference"),
    ("pmos", "pb", "vdd", "nref", "reference"),
    ("pmos", "pb", "vdd", "v_gm", "transconductor_replica"),
    ("nmos", "nb", "nb", "vss", "reference"),
    ("nmos", "nb", "pb", "degen", "reference"),
    ("nmos", "nb", "sf", "vss", "buffer"),
    ("rppd", None, "degen", "vss", "reference"),
    ("rppd", None, "v_sf", "vss", "reference"),
    ("nmos", "nref", "nref", "vss", "reference"),
    ("nmos", "nref", "shift", "vss", "level_shift"),
    ("nmos", "nref", "lo_ref", "vss", "reference"),
    ("pmos", "lo_ref", "vdd", "lo_ref", "reference"),
    ("nmos", "v_lo", "v_gm", "s_b", "transconductor_replica"),
    ("nmos", "v_gm", "s_b", "vss", "transconductor_replica"),
    ("pmos", "vss", "vdd", "start", "pull_up"),
    ("nmos", "nb", "start", "vss", "pull_up"),
    ("nmos", "start", "pb", "nb", "start_up"),
]

# LO divider, two chains of equal segments
LO_TOP_CHAIN = ["vdd", "lot_a", "lot_b", "v_lo"]
LO_MIDDLE_CHAIN = ["v_lo", "lom_a", "lom_b", "lom_c", "lo_ref"]
for chain in (LO_TOP_CHAIN, LO_MIDDLE_CHAIN):
    BIAS_DEVICES += segments(chain, "reference")

# Reference units on the bias supply, as in the testbench fixture
BIAS_UNITS = 9.75
TRANSCONDUCTOR_REPLICA_UNITS = 2.75
# The pull-up draws 1 to 3 uA with the start node held low, which no port
# separates from the reference, so it is given the top of that range
PULL_UP_MA = 0.003


def bias_branches(ports):
    """Branch currents in mA from the currents into the bias block's ports.

    The reference is the vdd port over its count of units, which counts the
    pull-up in too, 3 uA in some 500. The ports do not tell how the LO
    common-mode branch divides between its diode and its divider, so each
    is given the whole reference."""
    missing = [port for port in BIAS.ports if port not in ports]
    if missing:
        raise DensityError(f"no current for the bias ports {', '.join(missing)}")
    unit = ports["vdd"] / BIAS_UNITS
    if unit < 0.01:
        raise DensityError(f"the bias did not start: reference {unit:.4f} mA")
    lna, buffer, shift = -ports["v_lna"], ports["sf"], ports["shift"]
    for name, current in (("v_lna", lna), ("sf", buffer), ("shift", shift)):
        if current < 0.5 * unit:
            raise DensityError(f"port {name} carries {current:.4f} mA the wrong way or too little "
                               f"beside the reference of {unit:.4f} mA")
    return {
        "reference": unit,
        "lna": lna,
        "buffer": buffer,
        "level_shift": shift,
        "transconductor_replica": TRANSCONDUCTOR_REPLICA_UNITS * unit,
        "pull_up": PULL_UP_MA,
        "start_up": 0.0,
    }


BIAS = Block(
    cell="bias",
    deck="benches/current_density_bias.spice",
    ports=["v_lna", "v_gm", "v_lo", "shift", "sf", "v_sf", "vdd", "vss"],
    devices=BIAS_DEVICES,
    branches=bias_branches,
)

# LNA core
LNA_CORE_PORTS = ["rf_p", "rf_n", "in_p", "in_n", "gate_p", "gate_n", "source_p", "source_n", "out_p", "out_n",
                  "hg", "v_lna", "vdd", "vss"]
LNA_CORE_DEVICES = [
    ("nmos", "v_lna", "v_lna", "vss", "replica"),
    ("rppd", None, "v_lna", "in_p", "bias"),
    ("rppd", None, "v_lna", "in_n", "bias"),
    ("nmos", "hg", "steer_p", "vss", "mode"),
    ("nmos", "hg", "steer_n", "vss", "mode"),
    ("pmos", "hg", "vdd", "steer_p", "mode"),
    ("pmos", "hg", "vdd", "steer_n", "mode"),
]
for letter in "pn":
    LNA_CORE_DEVICES += [
        ("nmos", f"gate_{letter}", f"cascode_{letter}", f"source_{letter}", f"input_{letter}"),
        ("nmos", "vdd", f"out_{letter}", f"cascode_{letter}", f"main_{letter}"),
        ("nmos", f"steer_{letter}", "vdd", f"cascode_{letter}", f"steer_{letter}"),
        ("rppd", None, "vdd", f"out_{letter}", f"shunt_{letter}"),
    ]


def lna_core_branches(ports):
    """Branch currents in mA from the currents into the LNA core's ports.

    The deck runs in high gain, where the steering devices are off, so each
    main device carries its input device's current, and the shunt carries
    the part of it that the load inductor does not. In low gain a steering
    device takes most of the input current through its own drain straps to
    vdd, and no port of a high-gain run tells how much, so it is given the
    whole input current, and the cascode labels take up the excess."""
    missing = [port for port in LNA_CORE_PORTS if port not in ports]
    if missing:
        raise DensityError(f"no current for the port {', '.join(missing)}")
    branches = {"replica": ports["v_lna"], "bias": 0.0, "mode": 0.0}
    if ports["v_lna"] < 0.01:
        raise DensityError(f"the bias gives the replica {ports['v_lna']:.4f} mA, so the LNA is off")
    for letter in "pn":
        current = -ports[f"source_{letter}"]
        shunt = current - ports[f"out_{letter}"]
        if current < 0.5:
            raise DensityError(f"input device {letter} carries {current:.3f} mA, so the LNA is off")
        if shunt < 0:
            raise DensityError(f"out_{letter} takes {ports[f'out_{letter}']:.3f} mA, more than the "
                               f"{current:.3f} mA of its input device")
        branches.update({f"input_{letter}": current, f"main_{letter}": current,
                         f"steer_{letter}": current, f"shunt_{letter}": shunt})
    return branches


LNA_CORE = Block(
    cell="lna_core",
    deck="benches/current_density_lna_core.spice",
    ports=LNA_CORE_PORTS,
    devices=LNA_CORE_DEVICES,
    branches=lna_core_branches,
)

BLOCKS = {block.cell: block for block in (BIAS, LNA_CORE, MIXER_CORE, IF_BUFFER)}


# Operating point

def write_includes(run, cell):
    """Write the model lines and the renamed block that the deck includes."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
    models = kit / "models"
    if not models.is_dir():
        raise DensityError(f"{models}: no kit models")
    run.mkdir(parents=True, exist_ok=True)
    osdi = sorted((kit / "osdi").glob("*.osdi"))
    if not osdi:
        raise DensityError(f"{kit / 'osdi'}: no compiled models")
    lines = ["* Generated by macwin.current_density, do not edit", ".control"]
    lines += [f"pre_osdi {path}" for path in osdi] + [".endc"]
    (run / "osdi.spice").write_text("\n".join(lines) + "\n")
    sections = {"MOSlv": f"mos_{PROCESS}", "MOShv": f"mos_{PROCESS}", "RES": f"res_{PASSIVES}",
                "CAP": f"cap_{PASSIVES}", "HBT": f"hbt_{PASSIVES}", "DIO": f"dio_{PROCESS}"}
    lines = ["* Generated by macwin.current_density, do not edit"]
    lines += [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    lines.append(f".include {models}/sg13g2_bondpad.lib")
    (run / "models.spice").write_text("\n".join(lines) + "\n")

    # Rename the block so the deck's wrapper can take its old name
    source = ROOT / "circuits" / f"{cell}.spice"
    renamed = [f"* Generated by macwin.current_density from circuits/{cell}.spice, do not edit"]
    found = False
    for line in source.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            line = line.replace(f".subckt {cell} ", f".subckt {cell}_drawn ", 1)
            found = True
        elif words[:2] == [".ends", cell]:
            line = f".ends {cell}_drawn"
        renamed.append(line)
    if not found:
        raise DensityError(f"circuits/{cell}.spice: no .subckt {cell}")
    (run / f"{cell}_drawn.spice").write_text("\n".join(renamed) + "\n")


def simulate(block=MIXER_CORE):
    """Run the block's deck and return its port currents in mA."""
    run = ROOT / RUN / block.cell
    write_includes(run, block.cell)
    table = run / "ports.txt"
    if table.exists():
        table.unlink()
    print(f"current_density: ngspice {block.deck} at {PROCESS}, res_{PASSIVES}, {TEMPERATURE} C, {SUPPLY} V")
    with open(run / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", block.deck], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    text = (run / "ngspice.log").read_text(errors="replace").lower()
    if result.returncode != 0 or "simulation interrupted" in text:
        raise DensityError(f"ngspice failed, see {run / 'ngspice.log'}")
    return read_ports(table, block)


def read_ports(table, block=MIXER_CORE):
    """Port currents in mA, keyed by port, from the last row of the deck's table."""
    table = Path(table)
    if not table.is_file():
        raise DensityError(f"{table}: no port currents written")
    lines = table.read_text().split("\n")
    header = lines[0].split()
    columns = ["time", "vdd", "supply_current"] + [f"{port}_port" for port in block.ports]
    if header != columns:
        raise DensityError(f"{table}: unexpected columns {header}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows:
        raise DensityError(f"{table}: no rows")
    if len(rows[-1]) != len(header):
        raise DensityError(f"{table}: a row of {len(rows[-1])} fields, not {len(header)}")
    try:
        values = [float(value) for value in rows[-1]]
    except ValueError:
        raise DensityError(f"{table}: unreadable row {rows[-1]}") from None
    if not all(math.isfinite(value) for value in values):
        raise DensityError(f"{table}: a value that is not finite in {rows[-1]}")
    named = dict(zip(header, values))
    if abs(named["time"] - STOP_TIME) > 1e-9:
        raise DensityError(f"{table}: the last row is at {named['time']:.3g} s, not {STOP_TIME:.3g} s")
    if abs(named["vdd"] - SUPPLY) > 1e-3:
        raise DensityError(f"{table}: supply at {named['vdd']:.3f} V, not {SUPPLY} V")
    return {port: named[f"{port}_port"] * 1e3 for port in block.ports}


def branch_currents(ports, block=MIXER_CORE):
    total = sum(ports.values())
    if abs(total) > KIRCHHOFF_MA:
        raise DensityError(f"the port currents into {block.cell} sum to {total:.4f} mA, so a port is not probed")
    return block.branches(ports)


# Layout

class Pieces:
    """Merged polygons of one layer, found by point or box."""

    def __init__(self, region, bucket):
        self.polygons = list(region.each())
        self.boxes = [polygon.bbox() for polygon in self.polygons]
        self.bucket = bucket
        self.buckets = defaultdict(list)
        for index, box in enumerate(self.boxes):
            for key in self.keys(box):
                self.buckets[key].append(index)

    def keys(self, box):
        for x in range(box.left // self.bucket, box.right // self.bucket + 1):
            for y in range(box.bottom // self.bucket, box.top // self.bucket + 1):
                yield x, y

    def near(self, box):
        found = set()
        for key in self.keys(box):
            for index in self.buckets.get(key, ()):
                if index not in found and self.boxes[index].touches(box):
                    found.add(index)
        return sorted(found)

    def at(self, point):
        for index in self.near(db.Box(point, point)):
            if self.polygons[index].inside(point):
                return index
        return None


class Drawing:
    """Conductors, cuts, port labels and devices of a block's GDS."""

    def __init__(self, path, cell):
        path = Path(path)
        if not path.is_file():
            raise DensityError(f"{path}: no such layout")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise DensityError(f"{path}: unreadable layout: {error.args[0].splitlines()[0]}") from None
        self.top = self.layout.cell(cell)
        if self.top is None:
            raise DensityError(f"{path}: no cell {cell}")
        self.path = path
        self.found = None
        self.dbu = self.layout.dbu
        bucket = round(4.0 / self.dbu)

        # Merge every conductor
        self.pieces = {name: Pieces(self.region(layer), bucket) for name, (layer, *_) in METALS.items()}
        poly = self.region(FRONT["GatPoly"])
        # The kit draws an rppd or rhigh body on PolyRes alone, and an rsil body as GatPoly under RES
        self.bodies = (self.region(FRONT["PolyRes"]) + (poly & self.region(FRONT["RES"]))).merged()
        conductor = (poly - self.bodies).merged()
        self.pieces["poly"] = Pieces(conductor, bucket)
        activ = self.region(FRONT["Activ"])
        self.gates = (activ & conductor).merged()
        self.pieces["diffusion"] = Pieces(activ - poly, bucket)
        self.offsets = {}
        count = 0
        for name, pieces in self.pieces.items():
            self.offsets[name] = count
            count += len(pieces.polygons)
        self.parent = list(range(count))

        # Join conductors through vias and contacts
        self.vias = {}
        for name, (layer, lower, upper, ohms, limit) in VIAS.items():
            self.vias[name] = []
            for polygon in self.region(layer).each():
                box = polygon.bbox()
                low = self.pieces[lower].at(box.center())
                high = self.pieces[upper].at(box.center())
                if low is not None and high is not None:
                    self.vias[name].append((box, low, high))
                    self.join((lower, low), (upper, high))
        self.contacts = defaultdict(list)
        for polygon in self.region(FRONT["Cont"]).each():
            box = polygon.bbox()
            metal = self.pieces["Metal1"].at(box.center())
            for below in ("diffusion", "poly"):
                index = self.pieces[below].at(box.center())
                if index is not None and metal is not None:
                    self.contacts[(below, index)].append((box, metal))
                    self.join(("Metal1", metal), (below, index))
                    break

        # Name nets by their port labels
        self.names = defaultdict(set)
        self.labels = defaultdict(list)
        for name, layer in LABELS.items():
            index = self.layout.find_layer(*layer)
            if index is None:
                continue
            for shape in self.top.shapes(index).each(db.Shapes.STexts):
                point = shape.text_pos
                piece = self.pieces[name].at(point)
                if piece is None:
                    raise DensityError(f"{path}: label {shape.text_string} at {self.where(point)} "
                                       f"lies on no {name}")
                net = self.find((name, piece))
                self.names[net].add(shape.text_string)
                self.labels[net].append((name, piece, point))
        for net, names in self.names.items():
            if len(names) > 1:
                raise DensityError(f"{path}: one net carries the labels {', '.join(sorted(names))}")

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def key(self, piece):
        return self.offsets[piece[0]] + piece[1]

    def find(self, piece):
        node = self.key(piece)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        a, b = self.find(first), self.find(second)
        if a != b:
            self.parent[max(a, b)] = min(a, b)

    def name(self, net):
        names = self.names.get(net)
        return next(iter(names)) if names else None

    def where(self, point):
        return f"({point.x * self.dbu:.2f}, {point.y * self.dbu:.2f})"

    def touching(self, polygon, name):
        """Pieces of a layer that share an edge with a polygon, with the shared length in dbu."""
        grown = db.Region(polygon).sized(1)
        found = []
        pieces = self.pieces[name]
        for index in pieces.near(polygon.bbox().enlarged(1, 1)):
            shared = (grown & db.Region(pieces.polygons[index])).area()
            if shared > 2:
                found.append((index, shared))
        return found

    def devices(self):
        """Every MOS finger and resistor as (kind, gate piece or None, terminal pieces, width um, place)."""
        if self.found is None:
            self.found = self.recognise()
        return self.found

    def recognise(self):
        psd = self.region(FRONT["pSD"])
        nsd = self.region(FRONT["nSD"])
        res = self.region(FRONT["RES"])
        found = []
        for gate in self.gates.each():
            place = self.where(gate.bbox().center())
            terminals = self.touching(gate, "diffusion")
            if len(terminals) != 2:
                raise DensityError(f"{self.path}: the gate at {place} has {len(terminals)} diffusion terminals, not 2")
            kind = "pmos" if not (db.Region(gate) & psd).is_empty() else "nmos"
            poly = self.pieces["poly"].at(inner_point(gate))
            width = sum(shared for index, shared in terminals) / 2 * self.dbu
            found.append((kind, ("poly", poly), [("diffusion", index) for index, shared in terminals], width, place))
        for body in self.bodies.each():
            place = self.where(body.bbox().center())
            terminals = self.touching(body, "poly")
            if len(terminals) != 2:
                raise DensityError(f"{self.path}: the resistor at {place} has {len(terminals)} terminals, not 2")
            single = db.Region(body)
            if not (single & res).is_empty():
                kind = "rsil"
            elif not (single & nsd).is_empty():
                kind = "rhigh"
            else:
                kind = "rppd"
            width = sum(shared for index, shared in terminals) / 2 * self.dbu
            found.append((kind, None, [("poly", index) for index, shared in terminals], width, place))
        return found


def inner_point(polygon):
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    return polygon.decompose_trapezoids()[0].bbox().center()


# Device currents

def terminal_currents(drawing, block, branches):
    """Current in mA that every device terminal puts into its net's metal, keyed by terminal piece."""
    rows = {}
    for kind, gate, source, sink, branch in block.devices:
        if branch not in branches:
            raise DensityError(f"{block.cell}: no current for the branch {branch}")
        rows[(kind, gate, frozenset((source, sink)))] = (source, sink, branch)
    fingers = defaultdict(list)
    for kind, gate_piece, terminals, width, place in drawing.devices():
        nets = [drawing.find(terminal) for terminal in terminals]
        if nets[0] == nets[1]:
            continue
        for terminal, net in zip(terminals, nets):
            if terminal not in drawing.contacts:
                raise DensityError(f"{drawing.path}: the {kind} at {place} has a terminal without contacts")
            if drawing.name(net) is None:
                raise DensityError(f"{drawing.path}: the {kind} at {place} carries current on a net "
                                   "without a port label")
        names = [drawing.name(net) for net in nets]
        gate = None
        if gate_piece is not None and gate_piece[1] is not None:
            gate = drawing.name(drawing.find(gate_piece))
        key = (kind, gate, frozenset(names))
        if key not in rows:
            raise DensityError(f"{drawing.path}: no current can be given to the {kind} at {place}, "
                               f"gate {gate}, between {names[0]} and {names[1]}")
        fingers[key].append((terminals, names, width))

    # Share each row's branch by width
    currents = defaultdict(float)
    for key, members in fingers.items():
        source, sink, branch = rows[key]
        total = sum(width for terminals, names, width in members)
        for terminals, names, width in members:
            current = branches[branch] * width / total
            for terminal, name in zip(terminals, names):
                currents[terminal] += current if name == sink else -current
    missing = [f"{kind} {source} to {sink}" + (f" with gate {gate}" if gate else "")
               for (kind, gate, nets), (source, sink, branch) in rows.items() if (kind, gate, nets) not in fingers]
    if missing:
        raise DensityError(f"{drawing.path}: no device drawn for {'; '.join(missing)}")
    return currents


# Resistive mesh

class Mesh:
    """Tiles of one merged polygon, each a node of the network."""

    def __init__(self, drawing, layer, index, cuts, first):
        self.layer = layer
        polygon = drawing.pieces[layer].polygons[index]
        box = polygon.bbox()
        trapezoids = polygon.decompose_trapezoids()
        xs = {point.x for trapezoid in trapezoids for point in trapezoid.each_point()}
        ys = {point.y for trapezoid in trapezoids for point in trapezoid.each_point()}
        for cut in cuts:
            xs.update(x for x in (cut.left, cut.right) if box.left <= x <= box.right)
            ys.update(y for y in (cut.bottom, cut.top) if box.bottom <= y <= box.top)
        step = round(TILE / drawing.dbu)
        self.xs = refine(sorted(xs), step)
        self.ys = refine(sorted(ys), step)
        self.dbu = drawing.dbu
        self.inside = np.zeros((len(self.xs) - 1, len(self.ys) - 1), bool)
        centres_x = (self.xs[:-1] + self.xs[1:]) / 2
        centres_y = (self.ys[:-1] + self.ys[1:]) / 2
        for trapezoid in trapezoids:
            if trapezoid.is_box():
                part = trapezoid.bbox()
                columns = slice(*np.searchsorted(self.xs, [part.left, part.right]))
                rows = slice(*np.searchsorted(self.ys, [part.bottom, part.top]))
                self.inside[columns, rows] = True
                continue
            # Slanted edges: take the tiles whose centres lie inside
            points = [(point.x, point.y) for point in trapezoid.each_point()]
            bottom = min(y for x, y in points)
            top = max(y for x, y in points)
            low = sorted(x for x, y in points if y == bottom)
            high = sorted(x for x, y in points if y == top)
            for row in np.nonzero((centres_y > bottom) & (centres_y < top))[0]:
                share = (centres_y[row] - bottom) / (top - bottom)
                left = low[0] + (high[0] - low[0]) * share
                right = low[-1] + (high[-1] - low[-1]) * share
                self.inside[(centres_x >= left) & (centres_x <= right), row] = True
        self.widths = np.diff(self.xs) * self.dbu
        self.heights = np.diff(self.ys) * self.dbu
        self.nodes = np.full(self.inside.shape, -1)
        self.count = int(self.inside.sum())
        self.nodes[self.inside] = np.arange(first, first + self.count)

    def edges(self, sheet):
        """Lateral conductances (a, b, siemens) between neighbouring tiles, along x then y."""
        across = self.inside[:-1, :] & self.inside[1:, :]
        lengths = (self.widths[:-1] + self.widths[1:])[:, None] / 2
        along_x = (self.nodes[:-1, :][across], self.nodes[1:, :][across],
                   (self.heights[None, :] / (sheet * lengths))[across])
        self.across_x = across
        across = self.inside[:, :-1] & self.inside[:, 1:]
        lengths = (self.heights[:-1] + self.heights[1:])[None, :] / 2
        along_y = (self.nodes[:, :-1][across], self.nodes[:, 1:][across],
                   (self.widths[:, None] / (sheet * lengths))[across])
        self.across_y = across
        return along_x, along_y

    def cover(self, box):
        """Nodes under a box and each one's share of its area."""
        columns = slice(*np.searchsorted(self.xs, [box.left, box.right]))
        rows = slice(*np.searchsorted(self.ys, [box.bottom, box.top]))
        inside = self.inside[columns, rows]
        areas = np.outer(self.widths[columns], self.heights[rows])[inside]
        if not areas.size:
            return np.array([], int), np.array([])
        return self.nodes[columns, rows][inside], areas / areas.sum()

    def node_at(self, point):
        column = int(np.searchsorted(self.xs, point.x, "right")) - 1
        row = int(np.searchsorted(self.ys, point.y, "right")) - 1
        for dx, dy in ((0, 0), (-1, 0), (0, -1), (-1, -1)):
            c, r = column + dx, row + dy
            if 0 <= c < self.inside.shape[0] and 0 <= r < self.inside.shape[1] and self.inside[c, r]:
                return self.nodes[c, r]
        return None

    def cross_sections(self, currents_x, currents_y):
        """Every cross-section as (one-way current mA, width um, place), along x then y.

        A cross-section is an unbroken run of tile edges on one grid line, so a
        narrowing shows as a short run. The larger of the currents crossing it
        each way is taken, because a sum would let opposite flows cancel."""
        found = []
        for axis, across, currents in (("x", self.across_x, currents_x), ("y", self.across_y, currents_y)):
            grid = np.zeros(across.shape)
            grid[across] = currents
            if axis == "y":
                across, grid = across.T, grid.T
                sizes, lines, spans = self.widths, self.ys, self.xs
            else:
                sizes, lines, spans = self.heights, self.xs, self.ys
            starts = across & ~np.concatenate([np.zeros((across.shape[0], 1), bool), across[:, :-1]], axis=1)
            runs = np.cumsum(starts.ravel()).reshape(across.shape) - 1
            line_index, run_index = np.nonzero(across)
            ids = runs[across]
            count = int(starts.sum())
            forward = np.bincount(ids, np.maximum(grid[across], 0), count)
            backward = np.bincount(ids, np.maximum(-grid[across], 0), count)
            width = np.bincount(ids, sizes[run_index], count)
            first = np.full(count, len(spans))
            last = np.zeros(count, int)
            np.minimum.at(first, ids, run_index)
            np.maximum.at(last, ids, run_index)
            line = np.zeros(count, int)
            line[ids] = line_index
            for run in range(count):
                found.append((max(forward[run], backward[run]), width[run],
                              (axis, lines[line[run] + 1], spans[first[run]], spans[last[run] + 1])))
        return found


def refine(lines, step):
    refined = [lines[0]]
    for low, high in zip(lines, lines[1:]):
        parts = max(1, math.ceil((high - low) / step))
        refined += [low + round((high - low) * part / parts) for part in range(1, parts + 1)]
    return np.array(refined, np.int64)


def clusters(vias, gap):
    """Group via indices whose boxes lie within gap of one another."""
    parent = list(range(len(vias)))

    def find(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    buckets = defaultdict(list)
    size = max(gap, 1) * 4
    for index, box in enumerate(vias):
        for x in range((box.left - gap) // size, (box.right + gap) // size + 1):
            for y in range((box.bottom - gap) // size, (box.top + gap) // size + 1):
                for other in buckets[(x, y)]:
                    if box.enlarged(gap, gap).touches(vias[other]):
                        parent[find(index)] = find(other)
                buckets[(x, y)].append(index)
    groups = defaultdict(list)
    for index in range(len(vias)):
        groups[find(index)].append(index)
    return list(groups.values())


def solve_net(drawing, net, injections):
    """Solve one net's resistive network and return its elements."""
    name = drawing.name(net)
    dbu = drawing.dbu

    # Gather the net's metal, vias and injection points
    cuts = defaultdict(list)
    vias = []
    for via_name, entries in drawing.vias.items():
        layer, lower, upper, ohms, limit = VIAS[via_name]
        for box, low, high in entries:
            if drawing.find((lower, low)) == net:
                vias.append((via_name, box, low, high))
                cuts[(lower, low)].append(box)
                cuts[(upper, high)].append(box)
    for metal, box, current in injections:
        cuts[("Metal1", metal)].append(box)
    meshes = {}
    count = 0
    for layer, pieces in drawing.pieces.items():
        if layer not in METALS:
            continue
        for index in range(len(pieces.polygons)):
            if drawing.find((layer, index)) == net:
                mesh = Mesh(drawing, layer, index, cuts[(layer, index)], count)
                meshes[(layer, index)] = mesh
                count += mesh.count

    # Join neighbouring tiles, and give each via a node between its two layers
    links = []
    lateral = {}
    for key, mesh in meshes.items():
        along_x, along_y = mesh.edges(METALS[key[0]][1])
        lateral[key] = (along_x, along_y)
        links += [along_x, along_y]
    via_sides = []
    for via_name, box, low, high in vias:
        layer, lower, upper, ohms, limit = VIAS[via_name]
        node = count
        count += 1
        sides = []
        for side in ((lower, low), (upper, high)):
            nodes, shares = meshes[side].cover(box)
            links.append((np.full(len(nodes), node), nodes, shares * 2 / ohms))
            sides.append((nodes, shares * 2 / ohms))
        via_sides.append((node, sides[0]))

    # Spread each contact's current over the tiles under it
    injected = np.zeros(count)
    for metal, box, current in injections:
        nodes, shares = meshes[("Metal1", metal)].cover(box)
        if not nodes.size:
            raise DensityError(f"{drawing.path}: a contact at {drawing.where(box.center())} lies off its Metal1")
        np.add.at(injected, nodes, current * shares)

    # Take the net's current out at its labels, joined as if by an ideal wire
    # This assumes that a supply's current enters the block at its label,
    # because the route above the block is not drawn.
    grounded = set()
    for layer, piece, point in drawing.labels[net]:
        node = meshes[(layer, piece)].node_at(point)
        if node is not None:
            grounded.add(int(node))

    # Assemble the conductance matrix
    a = np.concatenate([link[0] for link in links]).astype(int)
    b = np.concatenate([link[1] for link in links]).astype(int)
    g = np.concatenate([link[2] for link in links])
    adjacency = sparse.coo_matrix((g, (a, b)), shape=(count, count)).tocsr()
    laplacian = adjacency + adjacency.T
    laplacian = sparse.diags(np.asarray(laplacian.sum(axis=1)).ravel()) - laplacian

    # Refuse current that reaches no label through metal and vias
    parts, labels = csgraph.connected_components(laplacian, directed=False)
    labelled = {labels[node] for node in grounded}
    loose = ~np.isin(labels, list(labelled))
    if np.abs(injected[loose]).sum() > 1e-6:
        node = int(np.argmax(np.abs(injected) * loose))
        raise DensityError(f"{drawing.path}: net {name} carries current on metal that reaches none of its "
                           f"labels through metal and vias, near {place_of(meshes, node, dbu)}")
    free = ~loose
    free[list(grounded)] = False
    volts = np.zeros(count)
    if free.any():
        reduced = laplacian[free][:, free].tocsc()
        volts[free] = spsolve(reduced, injected[free])
    if not np.all(np.isfinite(volts)):
        raise DensityError(f"net {name}: the resistive network did not solve")

    # Find each piece's worst cross-section
    elements = []
    for key, mesh in meshes.items():
        layer = key[0]
        along_x, along_y = lateral[key]
        currents_x = (volts[along_x[0]] - volts[along_x[1]]) * along_x[2]
        currents_y = (volts[along_y[0]] - volts[along_y[1]]) * along_y[2]
        sections = mesh.cross_sections(currents_x, currents_y)
        if not sections:
            continue
        limit = METALS[layer][2]
        ratios = [current / width / limit if limit else (math.inf if current > 1e-6 else 0.0)
                  for current, width, place in sections]
        worst = int(np.argmax(ratios))
        over = sum(ratio > 1 for ratio in ratios)
        current, width, (axis, line, start, end) = sections[worst]
        other = "y" if axis == "x" else "x"
        place = (f"across {axis} = {line * dbu:.2f}, {other} {start * dbu:.2f} to {end * dbu:.2f}"
                 + (f", {over} cross-sections over" if over > 1 else ""))
        elements.append(Element(name, layer, place, float(current), f"{width:.2f} um",
                                float(limit * width) if limit else None, bool(over)))

    # Find each via cluster's worst via
    by_pair = defaultdict(list)
    for position, (via_name, box, low, high) in enumerate(vias):
        node, (nodes, conductances) = via_sides[position]
        current = abs(float(np.sum(conductances * (volts[node] - volts[nodes]))))
        by_pair[(via_name, low, high)].append((box, current))
    for (via_name, low, high), members in by_pair.items():
        limit = VIAS[via_name][4]
        for group in clusters([box for box, current in members], round(CLUSTER_GAP / dbu)):
            currents = [members[index][1] for index in group]
            boxes = [members[index][0] for index in group]
            worst = int(np.argmax(currents))
            over = sum(current > limit for current in currents) if limit else int(max(currents) > 1e-6)
            outline = db.Box()
            for box in boxes:
                outline += box
            place = (f"{len(group)} vias at {drawing.where(outline.center())}, {sum(currents):.3f} mA in all"
                     + (f", {over} over" if over > 1 else ""))
            elements.append(Element(name, via_name, place, currents[worst], f"{len(group)} vias", limit, bool(over)))
    return elements, float(-injected.sum()), count


def place_of(meshes, node, dbu):
    for mesh in meshes.values():
        found = np.argwhere(mesh.nodes == node)
        if found.size:
            column, row = found[0]
            return (f"({(mesh.xs[column] + mesh.xs[column + 1]) / 2 * dbu:.2f}, "
                    f"{(mesh.ys[row] + mesh.ys[row + 1]) / 2 * dbu:.2f}) on {mesh.layer}")
    return "a via"


def measure(gds, branches, block=MIXER_CORE, ports=None):
    """Trace the block's nets in its GDS, put the branch currents on them and return every element."""
    drawing = Drawing(gds, block.cell)
    labelled = {name for names in drawing.names.values() for name in names}
    for port, current in (ports or {}).items():
        if abs(current) > PORT_MA and port not in labelled:
            raise DensityError(f"{gds}: port {port} carries {current:.3f} mA but has no label")
    currents = terminal_currents(drawing, block, branches)
    injections = defaultdict(list)
    for terminal, amperes in currents.items():
        contacts = drawing.contacts[terminal]
        for box, metal in contacts:
            injections[drawing.find(terminal)].append((metal, box, amperes / len(contacts)))
    print(f"current_density: {gds}: {len(drawing.names)} labelled nets, "
          f"{len(drawing.devices())} fingers and resistors, "
          f"{len(injections)} nets carry current")
    elements = []
    for net in sorted(injections, key=drawing.name):
        found, label_current, nodes = solve_net(drawing, net, injections[net])
        print(f"current_density: net {drawing.name(net):10} {nodes:6} nodes, {label_current:+8.3f} mA "
              f"taken at its label" + (f", port reads {ports[drawing.name(net)]:+8.3f} mA"
                                       if ports and drawing.name(net) in ports else ""))
        elements += found
    return elements


# Report

def ratio(element):
    if element.limit is None:
        return math.inf if element.over else 0.0
    return element.current / element.limit


def report(elements, everything=False):
    over = [element for element in elements if element.over]
    metal = sum(1 for element in elements if element.kind in METALS)
    print(f"current_density: {metal} metal pieces and {len(elements) - metal} via clusters measured, "
          f"{len(over)} over the limit")
    worst = {}
    for element in elements:
        key = (element.net, element.kind)
        if key not in worst or ratio(element) > ratio(worst[key]):
            worst[key] = element
    print(f"{'net':10} {'kind':7} {'worst element':72} {'mA':>7} {'measured':>10} {'limit mA':>9} {'use':>6}")
    for (net, kind), element in sorted(worst.items()):
        limit = f"{element.limit:9.3f}" if element.limit is not None else f"{'none':>9}"
        use = f"{ratio(element):6.0%}" if math.isfinite(ratio(element)) else f"{'-':>6}"
        print(f"{net:10} {kind:7} {element.place[:72]:72} {element.current:7.3f} {element.measured:>10} "
              f"{limit} {use}")
    for element in elements if everything else over:
        status = "OVER" if element.over else "ok"
        limit = f"limit {element.limit:.3f} mA" if element.limit is not None else "no limit assumed"
        print(f"current_density: {status} {element.net} {element.kind} {element.place}: "
              f"{element.current:.3f} mA on {element.measured}, {limit}")
    return not over


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m macwin.current_density")
    parser.add_argument("layout", nargs="?", default="build/gds/mixer_core.gds")
    parser.add_argument("--cell", default="mixer_core", help="the drawn block, one of " + ", ".join(BLOCKS))
    parser.add_argument("--ports", help="port currents from an earlier run, instead of simulating")
    parser.add_argument("--all", action="store_true", help="list every element, not only those over")
    arguments = parser.parse_args(argv)
    try:
        if arguments.cell not in BLOCKS:
            raise DensityError(f"no device table for cell {arguments.cell}")
        block = BLOCKS[arguments.cell]
        ports = read_ports(arguments.ports, block) if arguments.ports else simulate(block)
        branches = branch_currents(ports, block)
        print("current_density: branch currents (mA): "
              + ", ".join(f"{name} {value:.3f}" for name, value in branches.items()))
        print(f"current_density: limits {METAL_MA_PER_UM} mA/um of metal and {VIA_MA} mA a via at 125 C, assumed")
        elements = measure(arguments.layout, branches, block, ports=ports)
    except DensityError as error:
        print(f"current_density: FAIL {error}")
        return 1
    if report(elements, arguments.all):
        print("current_density: pass")
        return 0
    print(f"current_density: FAIL {sum(element.over for element in elements)} elements over the limit")
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
