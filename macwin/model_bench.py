"""MACWIN model testbench

    python3 -m macwin.model_bench                   simulate in $SIGNOFF_DIR, then print
    python3 -m macwin.model_bench read FOLDER TEMP  print from the runs in FOLDER at TEMP (C)
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from macwin import model
from macwin.measure import (
    MeasurementError, Transient, read_table, read_transient, tone_amplitude, worst_high, worst_low)
from macwin.post import LO_HZ, complex_column, reference_ua
from macwin.post import conversion as transistor_conversion

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("model_frozen", "model_lna_two_tone", "model_mixer_two_tone", "conversion")

PHASES = 32
SIGNAL_HZ = 2.4e9
IMAGE_HZ = 2.2e9
IF_HZ = 100e6
SOURCE_OHM = 50.0

# Two-tone runs, their tones, products and steady windows
LNA_TONES = (2.4e9, 2.45e9)
LNA_PRODUCTS = (2.35e9, 2.5e9)
LNA_WINDOW = (10e-9, 30e-9)
MIXER_TONES = (2.4e9, 2.42e9)
MIXER_IF_TONES = (100e6, 120e6)
MIXER_PRODUCTS = (80e6, 140e6)
MIXER_WINDOW = (20e-9, 70e-9)

# Stop time and largest step of each deck's tran line, held to the decks by tests/test_decks.py
LO_RUN = Transient("model_frozen", 6.08696e-9, 1e-12)
LNA_TWO_TONE_RUN = Transient("model_lna_two_tone", 30e-9, 4e-12)
MIXER_TWO_TONE_RUN = Transient("model_mixer_two_tone", 70e-9, 4e-12)

# LO at the quad gates
# The floor is a quarter of the fixture's 400 mV peak, so only an LO that never reached the gates is refused.
LO_GATE_MIN_V = 0.1
LO_SETTLED = 0.01

# Lumped inductor model, Q of 10 at 2.4 GHz
INDUCTOR_Q = 10.0
INDUCTOR_Q_HZ = 2.4e9

# ngspice reports these in its log and still exits 0
SIMULATOR_ERROR = re.compile(r"^\s*(error\b|.*timestep too small|.*simulation\(s\) aborted)", re.IGNORECASE)

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BenchError(Exception):
    pass


# Simulations

def compose_deck(template, header, netlist):
    """The deck with the corner's header and cells after its title, and project includes made absolute.

    The deck's own include of a block that the cell netlist defines is left
    out, so the bench's cells are the ones simulated."""
    lines = Path(template).read_text().splitlines()
    if not lines:
        raise BenchError(f"{template}: empty deck")
    netlist_text = Path(netlist).read_text() if Path(netlist).is_file() else ""
    cells = set(re.findall(r"^\.subckt\s+(\S+)", netlist_text, re.IGNORECASE | re.MULTILINE))
    composed = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            included = Path(match.group(1))
            if included.parent.name == "circuits" and included.stem in cells:
                composed.append(f"* {line} left out, the cell netlist defines {included.stem}")
                continue
            line = f".include {ROOT / included}"
        composed.append(line)
    return "\n".join(composed) + "\n"


def simulate(name, folder, header, netlist):
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise BenchError("ngspice is not on the PATH")
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(compose_deck(ROOT / "benches" / f"{name}.spice", header, netlist))
    print(f"model: simulating {name}", file=sys.stderr, flush=True)
    with log.open("w") as output:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if SIMULATOR_ERROR.match(line)]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else "no error line"
        raise BenchError(f"{name} failed (exit {result.returncode}): {first}; see {log}")


# Readers

def at_frequency(table, frequency):
    """Row index of a frequency that the sweep holds."""
    index = int(np.argmin(np.abs(table["frequency"] - frequency)))
    if abs(table["frequency"][index] - frequency) > 1e-6 * frequency:
        raise MeasurementError(f"{table.path}: no point at {frequency:g} Hz")
    return index


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def source_inductance():
    """Lres from the mixer netlist, in H."""
    text = (ROOT / "circuits" / "mixer.spice").read_text()
    found = re.findall(r"^xlres\s+s_p\s+s_res\s+inductor\s+l=(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BenchError(f"circuits/mixer.spice holds {len(found)} xlres lines from s_p to s_res, not one")
    return spice_number(found[0])


# Mixer at frozen LO phases

def lo_run(folder):
    """Reference current of the LO transient, in uA, once its LO is checked at the quad gates.

    The frozen phases sample the run's last LO period, so the LO must reach
    the gates and that period must repeat the one before it.
    """
    table = read_transient(folder / "model_lo.txt", LO_RUN)
    iref = reference_ua(table)
    time = table["time"]
    gates = table["v(xmixer.lo_gate_p)"] - table["v(xmixer.lo_gate_n)"]

    # Compare the last two LO periods
    period = 1.0 / LO_HZ
    last = tone_amplitude(time, gates, LO_HZ, time[-1] - period, time[-1])
    before = tone_amplitude(time, gates, LO_HZ, time[-1] - 2.0 * period, time[-1] - period)
    if not last >= LO_GATE_MIN_V:
        raise MeasurementError(f"{table.path}: LO of {1e3 * last:.3g} mV peak at the quad gates, "
                               f"below {1e3 * LO_GATE_MIN_V:g} mV")
    if abs(last - before) > LO_SETTLED * last:
        raise MeasurementError(f"{table.path}: LO at the quad gates moves from {1e3 * before:.4g} to "
                               f"{1e3 * last:.4g} mV peak over its last period, so it has not settled")
    return iref


def frozen_phases(folder):
    """Tables of every frozen LO phase: RF drive, mix drive, s drive and IF noise."""
    phases = []
    for phase in range(PHASES):
        tables = {
            "rf": read_table(folder / f"model_phase{phase}_rf.txt"),
            "mix": read_table(folder / f"model_phase{phase}_mix.txt"),
            "s": read_table(folder / f"model_phase{phase}_s.txt"),
            "noise": read_table(folder / f"model_phase{phase}_noise.txt", least_rows=1),
        }
        for table in tables.values():
            reference_ua(table)
        phases.append(tables)
    return phases


def transconductance(phase, frequency):
    """Gates to a shorted mix port, in S, from the Norton form of the mix port.

    The RF drive gives the open-circuit gain from the gates to mix, and the
    mix drive (1 A differential) the port's impedance at the same frequency.
    """
    rf, mix = phase["rf"], phase["mix"]
    index = at_frequency(rf, frequency)
    if at_frequency(mix, frequency) != index:
        raise MeasurementError(f"{rf.path} and {mix.path} sweep different frequencies")
    gain = complex_column(rf, "vmix")[index] / complex_column(rf, "vgate")[index]
    return gain / complex_column(mix, "vmix")[index]


def mixer_parameters(phases):
    impedance = [complex_column(phase["mix"], "vmix")[at_frequency(phase["mix"], IF_HZ)] for phase in phases]
    buffer = [abs(complex_column(phase["mix"], "vout") / complex_column(phase["mix"], "vmix"))[
        at_frequency(phase["mix"], IF_HZ)] for phase in phases]
    noise = [float(phase["noise"]["onoise_spectrum"][at_frequency(phase["noise"], IF_HZ)]) ** 2 for phase in phases]
    return {
        "transconductance": {band: model.conversion_transconductance(
            [transconductance(phase, band) for phase in phases]) for band in (SIGNAL_HZ, IMAGE_HZ)},
        "load_ohm": model.load_impedance(impedance),
        "buffer_gain": float(np.mean(buffer)),
        "output_noise": float(np.mean(noise)),
    }


def source_node(phases, frequency=SIGNAL_HZ):
    """Capacitance of one s node and the source tank's resonance, averaged over the LO cycle.

    The s drive pushes 1 A into s_p and out of s_n. The current in Lres comes
    from the voltage across its lumped model, and what is left charges the
    nodes, whose differential admittance is half of one node's.
    """
    inductance = source_inductance()
    node = []
    total = []
    for phase in phases:
        table = phase["s"]
        omega = 2.0 * np.pi * table["frequency"]
        tank_current = complex_column(table, "vlres") / (
            1j * omega * inductance + 2.0 * np.pi * INDUCTOR_Q_HZ * inductance / INDUCTOR_Q)
        voltage = complex_column(table, "vs")
        node.append((1.0 - tank_current) / voltage)
        total.append(1.0 / voltage)
    frequencies = phases[0]["s"]["frequency"]
    node = np.mean(node, axis=0)
    susceptance = np.mean(total, axis=0).imag
    index = at_frequency(phases[0]["s"], frequency)
    capacitance = 2.0 * node[index].imag / (2.0 * np.pi * frequency)

    # Resonance where the whole susceptance turns from inductive to capacitive
    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if rising.size != 1:
        raise MeasurementError(f"the s nodes' susceptance crosses zero {rising.size} times from "
                               f"{frequencies[0]:g} to {frequencies[-1]:g} Hz, not once")
    low = rising[0]
    fraction = -susceptance[low] / (susceptance[low + 1] - susceptance[low])
    resonance = frequencies[low] + fraction * (frequencies[low + 1] - frequencies[low])
    return capacitance, resonance


# Front end with the LO at rest

def front_end(folder, mode, kelvin):
    table = read_table(folder / f"model_rest_{mode}.txt")
    reference_ua(table)
    gain = np.abs(complex_column(table, "vgate") / complex_column(table, "vin"))
    noise = {}
    source = {}
    for band in ("signal", "image"):
        spot = read_table(folder / f"model_rest_{mode}_noise_{band}.txt", least_rows=1)
        reference_ua(spot)
        output = float(spot["onoise_spectrum"][0]) ** 2
        referred = float(spot["inoise_spectrum"][0]) ** 2
        if not referred > 0:
            raise MeasurementError(f"{spot.path}: no input-referred noise")
        noise[band] = output

        # The source resistor lies in series with vrf, so its share at the gates is 4kTR times the gain squared
        source[band] = 4.0 * model.BOLTZMANN * kelvin * SOURCE_OHM * output / referred
    return {
        "gain": {band: float(gain[at_frequency(table, frequency)])
                 for band, frequency in (("signal", SIGNAL_HZ), ("image", IMAGE_HZ))},
        "noise": noise,
        "source_noise": source,
    }


# Two-tone runs

def largest_product(amplitudes):
    """The larger of the two third-order products, so the intercept errs low."""
    return worst_high(amplitudes)


def lna_two_tone(folder, mode):
    table = read_transient(folder / f"model_lna_{mode}.txt", LNA_TWO_TONE_RUN)
    reference_ua(table)
    time = table["time"]
    pins = table["v(rf_p)"] - table["v(rf_n)"]
    gates = table["v(xdut.xmixer.xopen.gm_p)"] - table["v(xdut.xmixer.xopen.gm_n)"]
    tone = float(np.mean([tone_amplitude(time, pins, frequency, *LNA_WINDOW) for frequency in LNA_TONES]))
    fundamental = float(np.mean([tone_amplitude(time, gates, frequency, *LNA_WINDOW) for frequency in LNA_TONES]))
    third = largest_product([tone_amplitude(time, gates, frequency, *LNA_WINDOW) for frequency in LNA_PRODUCTS])
    return {"gain": fundamental / tone, "intercept": model.intercept_amplitude(tone, fundamental, third)}


def mixer_two_tone(folder):
    table = read_transient(folder / "model_mixer.txt", MIXER_TWO_TONE_RUN)
    reference_ua(table)
    time = table["time"]
    gates = table["v(xmixer.xopen.gm_p)"] - table["v(xmixer.xopen.gm_n)"]
    output = table["v(if_p)"] - table["v(if_n)"]
    tone = float(np.mean([tone_amplitude(time, gates, frequency, *MIXER_WINDOW) for frequency in MIXER_TONES]))
    fundamental = float(np.mean([tone_amplitude(time, output, frequency, *MIXER_WINDOW)
                                 for frequency in MIXER_IF_TONES]))
    third = largest_product([tone_amplitude(time, output, frequency, *MIXER_WINDOW) for frequency in MIXER_PRODUCTS])
    return {"gain": fundamental / tone, "intercept": model.intercept_amplitude(tone, fundamental, third)}


# Model figures

def model_figures(folder, kelvin):
    folder = Path(folder)
    lo_reference = lo_run(folder)
    phases = frozen_phases(folder)
    mixer = mixer_parameters(phases)
    capacitance, resonance = source_node(phases)
    mixer_two = mixer_two_tone(folder)
    transistors = transistor_conversion(folder)

    # Gates to IF output in each sideband
    mixer_gain = {band: mixer["transconductance"][frequency] * mixer["load_ohm"] * mixer["buffer_gain"]
                  for band, frequency in (("signal", SIGNAL_HZ), ("image", IMAGE_HZ))}

    figures = {}
    parameters = {}
    for mode in ("hg", "lg"):
        lna = front_end(folder, mode, kelvin)
        lna_two = lna_two_tone(folder, mode)
        gain = model.conversion_gain(lna["gain"]["signal"], mixer["transconductance"][SIGNAL_HZ],
                                     mixer["load_ohm"], mixer["buffer_gain"])
        bands = ("signal", "image")
        noise_arguments = ([lna["noise"][band] for band in bands], [lna["source_noise"][band] for band in bands],
                           [mixer_gain[band] for band in bands], mixer["output_noise"], kelvin)
        intercept = model.cascaded_intercept([(lna_two["gain"], lna_two["intercept"]), (1.0, mixer_two["intercept"])])

        figures[f"nf_dsb_{mode}_db"] = model.dsb_noise_figure_db(*noise_arguments)
        figures[f"nf_ssb_{mode}_db"] = model.ssb_noise_figure_db(*noise_arguments)
        figures[f"iip3_{mode}_dbm"] = model.dbm(intercept)
        figures[f"model_gain_{mode}_db"] = model.db20(gain)
        figures[f"transistor_gain_{mode}_db"] = transistors[f"gain_{mode}_db"]
        figures[f"gain_difference_{mode}_db"] = figures[f"model_gain_{mode}_db"] - transistors[f"gain_{mode}_db"]

        parameters[f"lna_gain_{mode}_db"] = model.db20(lna["gain"]["signal"])
        parameters[f"lna_image_gain_{mode}_db"] = model.db20(lna["gain"]["image"])
        parameters[f"lna_nf_{mode}_db"] = model.db10(model.noise_factor(
            lna["noise"]["signal"], lna["source_noise"]["signal"], kelvin))
        parameters[f"lna_iip3_{mode}_dbm"] = model.dbm(lna_two["intercept"])
        parameters[f"lna_two_tone_gain_{mode}_db"] = model.db20(lna_two["gain"])

    # Row figures first, named as the rows read them
    # The agreement row holds the model within 1 dB either way, so it reads the magnitude.
    rows = {
        "nf_dsb_db": figures.pop("nf_dsb_hg_db"),
        "iip3_lg_dbm": figures.pop("iip3_lg_dbm"),
        "gain_error_db": abs(figures["gain_difference_hg_db"]),
    }

    parameters["conversion_transconductance_ms"] = 1e3 * mixer["transconductance"][SIGNAL_HZ]
    parameters["image_transconductance_ms"] = 1e3 * mixer["transconductance"][IMAGE_HZ]
    parameters["load_ohm"] = mixer["load_ohm"]
    parameters["buffer_gain_db"] = model.db20(mixer["buffer_gain"])
    parameters["mixer_gain_db"] = model.db20(mixer_gain["signal"])
    parameters["mixer_noise_nv"] = 1e9 * math.sqrt(mixer["output_noise"])
    parameters["mixer_iip3_mv"] = 1e3 * mixer_two["intercept"]
    parameters["mixer_two_tone_gain_db"] = model.db20(mixer_two["gain"])
    parameters["s_node_cap_ff"] = 1e15 * capacitance
    parameters["tank_resonance_ghz"] = 1e-9 * resonance
    parameters["iref_ua"] = worst_low([transistors["iref_ua"], lo_reference] +
                                      [reference_ua(phase["rf"]) for phase in phases])
    return {**rows, **figures, **parameters}


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise model.ModelError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set, so the bench is not running under signoff")
    return value


def run():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    kelvin = 273.15 + float(environment("SIGNOFF_TEMP"))
    for name in DECKS:
        simulate(name, folder, header, netlist)
    return model_figures(folder, kelvin)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if not argv:
            figures = run()
        elif len(argv) == 3 and argv[0] == "read":
            figures = model_figures(Path(argv[1]), 273.15 + float(argv[2]))
        else:
            print(__doc__, file=sys.stderr)
            return 2
        print_figures(figures)
    except (BenchError, MeasurementError, model.ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
