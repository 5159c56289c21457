"""Model records"""

import argparse
import math
import os
import subprocess
import sys
import textwrap
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from macwin import datasheet, model, model_bench, post, records
from macwin.measure import MeasurementError, Transient, read_table, read_transient, tone_amplitude

RUN = "make model_records"
CORNERS = datasheet.CORNERS
MODES = datasheet.MODES
CONFIG = "benches/records.toml"

RECORDS = Path("build/records")
MODEL_RUNS = RECORDS / "model"
TWO_TONE_RUNS = RECORDS / "two_tone"
POINT_RUNS = RECORDS / "model_records"

SOURCE_OHM = 50.0
RF_HZ = 2.4e9
IF_HZ = 100e6

# Transistor compression levels, as power available from the 50 ohm source (dBm)
COMPRESSION_DBM = {"hg": (-40, -28, -25, -22, -19, -16, -13, -10),
                   "lg": (-40, -24, -20, -17, -14, -11, -8, -5, -2, 1)}
BAND_GHZ = (2.45, 2.5)
BAND_DBM = -40
TWO_TONE_DBM = (-33, -21, -17)

# Level of the make two_tone record, the fourth point of the IIP3 sweep
TWO_TONE_RECORD_DBM = -27

# Model curves
CURVE_START_DBM = -45.0
CURVE_STEP_DB = 0.25
BAND_HZ = tuple(2_400_000_000 + 10_000_000 * step for step in range(11))

# Agreement of the records' own readings with what the model testbench printed
CHECK_DB = 0.01

# The specification's allowance for the model's conversion gain, which the page applies to every figure
AGREEMENT_DB = 1.0

Run = namedtuple("Run", "name bench settings corner", defaults=("tt",))
Point = namedtuple("Point", "run folder figures failure")


class RecordError(Exception):
    pass


# Testbench post of conversion_point

# Stop time and largest step of the deck's tran line, held to the deck by tests/test_decks.py
POINT_RUN = Transient("conversion_point", 40e-9, 4e-12)


def conversion_point(folder, window=post.WINDOW):
    """Gain of one conversion run, with the level, mode and frequencies that the run recorded."""
    table = read_transient(Path(folder) / "conversion_point.txt", POINT_RUN)
    figures = {"iref_ua": post.reference_ua(table)}
    tone = post.constant_column(table, "tone")
    high_gain = post.constant_column(table, "high_gain")
    if high_gain not in (0.0, 1.0):
        raise MeasurementError(f"high_gain is {high_gain:g}, neither 0 nor 1")
    rf_hz = 1e9 * post.constant_column(table, "rf_ghz")
    lo_hz = 1e9 * post.constant_column(table, "lo_ghz")
    lo_mv = post.constant_column(table, "lo_mv")
    lo_edge_ps = post.constant_column(table, "lo_edge_ps")
    if not tone > 0 or not rf_hz > lo_hz > 0:
        raise MeasurementError(f"tone {tone:g} V, RF {rf_hz:g} Hz and LO {lo_hz:g} Hz make no conversion")
    if not lo_mv > 0 or not 0 < lo_edge_ps < 0.5e12 / lo_hz:
        raise MeasurementError(f"an LO of {lo_mv:g} mV with {lo_edge_ps:g} ps edges makes no square wave")

    # Measure the tone at the pins and at the IF
    time = table["time"]
    pins = tone_amplitude(time, post.differential(table, "v(rf_p)", "v(rf_n)"), rf_hz, *window)
    output = tone_amplitude(time, post.differential(table, "v(if_p)", "v(if_n)"), rf_hz - lo_hz, *window)
    figures["high_gain"] = high_gain
    figures["rf_ghz"] = 1e-9 * rf_hz
    figures["lo_ghz"] = 1e-9 * lo_hz
    figures["lo_mv"] = lo_mv
    figures["lo_edge_ps"] = lo_edge_ps
    figures["available_dbm"] = available_dbm(tone)
    figures["input_dbm"] = model.dbm(pins)
    figures["gain_db"] = post.db20(output / pins)
    figures["if_swing_mv"] = 1e3 * 2.0 * output
    figures["quad_vds_min_mv"] = post.least_quad_vds_mv(table)
    return figures


def available_dbm(emf, source_ohm=SOURCE_OHM):
    """Power in dBm that a source of EMF peak emf gives a matched load."""
    return 10.0 * math.log10(emf ** 2 / (8.0 * source_ohm) / 1e-3)


def emf_amplitude(power_dbm, source_ohm=SOURCE_OHM):
    return math.sqrt(8.0 * source_ohm * 1e-3 * 10.0 ** (power_dbm / 10.0))


# Transistor runs

def level_name(power_dbm):
    return f"{'m' if power_dbm < 0 else ''}{abs(power_dbm):g}dbm"


def compression_runs(corner="tt"):
    return [Run(f"compression_{mode}_{level_name(level)}", "conversion_point",
                {"tone": emf_amplitude(level), "high_gain": int(mode == "hg")}, corner)
            for mode, levels in COMPRESSION_DBM.items() for level in levels]


def planned_runs():
    runs = compression_runs()
    for ghz in BAND_GHZ:
        for mode in MODES:
            runs.append(Run(f"band_{mode}_{ghz:g}ghz", "conversion_point",
                            {"tone": emf_amplitude(BAND_DBM), "high_gain": int(mode == "hg"),
                             "rf_hz": 1e9 * ghz, "lo_hz": 1e9 * ghz - IF_HZ}))
    for level in TWO_TONE_DBM:
        runs.append(Run(f"two_tone_{level_name(level)}", "two_tone", {"tone": emf_amplitude(level)}))
    return runs


def sim_command(run, root=POINT_RUNS):
    command = ["signoff", "sim", CONFIG, run.bench, "--corner", run.corner, "-j", "1", "--out", str(root / run.name)]
    for name, value in run.settings.items():
        command += ["--at", f"{name}={value:.7g}"]
    return command


def simulate(runs, cores, root=POINT_RUNS, program="model_records"):
    """Run every point, cores at a time, each signoff sim on one core."""
    root.mkdir(parents=True, exist_ok=True)

    def one(run):
        print(f"{program}: simulating {run.name}", flush=True)
        with open(root / f"{run.name}.log", "w") as log:
            status = subprocess.run(sim_command(run, root), stdout=log, stderr=subprocess.STDOUT).returncode
        print(f"{program}: {run.name} done, signoff sim exit {status}", flush=True)
        return status

    with ThreadPoolExecutor(max_workers=cores) as pool:
        statuses = list(pool.map(one, runs))
    return sum(status != 0 for status in statuses)


def only_folder(spec):
    """The one run folder that a signoff sim of one point leaves under spec/BENCH."""
    spec = Path(spec)
    if not spec.is_dir():
        raise RecordError(f"{spec}: no run folder, so the run was never made")
    found = sorted(path for path in spec.iterdir() if path.is_dir())
    if len(found) != 1:
        raise RecordError(f"{spec}: {len(found)} run folders, not one")
    return found[0]


def first_error(log):
    for line in Path(log).read_text(errors="replace").splitlines():
        if model_bench.SIMULATOR_ERROR.match(line):
            return line.strip()
    return None


def read_point(run, folder):
    """Figures of one run, or the reason that it failed. A folder that holds no run at all is refused."""
    folder = Path(folder)
    check_extracted(folder)
    if (folder / "post.log").is_file():
        try:
            return Point(run, folder, records.read_figures(folder), None)
        except MeasurementError:
            lines = [line for line in (folder / "post.log").read_text().splitlines() if line.strip()]
            return Point(run, folder, {}, f"the post printed no figure ({lines[-1] if lines else 'empty log'})")
    if (folder / "run.log").is_file():
        return Point(run, folder, {}, first_error(folder / "run.log") or "the simulation left no post log")
    raise RecordError(f"{folder}: neither a run log nor a post log, so the folder holds no run")


def check_extracted(folder):
    try:
        view = datasheet.run_view(folder)
    except datasheet.DatasheetError as error:
        raise RecordError(str(error)) from None
    if view != "extracted":
        raise RecordError(f"{folder}: the run simulated the {view} view, not the extracted one")


def read_points(runs, root=POINT_RUNS):
    return {run.name: read_point(run, only_folder(root / run.name / "spec" / run.bench)) for run in runs}


def figure(point, name):
    if name not in point.figures:
        raise RecordError(f"{point.folder}: no figure {name}")
    return point.figures[name]


def check_setting(point, name, expected, tolerance):
    found = figure(point, name)
    if abs(found - expected) > tolerance:
        raise RecordError(f"{point.folder}: {name} is {found:g}, but the run was planned at {expected:g}")


def check_level_point(point, mode, level):
    if point.failure is None:
        check_setting(point, "high_gain", int(mode == "hg"), 0)
        check_setting(point, "available_dbm", level, 0.01)
        check_setting(point, "rf_ghz", RF_HZ / 1e9, 1e-6)


# Model testbench runs

def printed_figures(log):
    try:
        return records.printed_figures(log)
    except MeasurementError as error:
        raise RecordError(str(error)) from None


def model_folder(corner, root=MODEL_RUNS):
    return Path(root) / "spec" / "model" / corner


def model_runs(root=MODEL_RUNS):
    """Printed figures of the model testbench at every corner, the same figures at each."""
    runs = {}
    for corner in CORNERS:
        folder = model_folder(corner, root)
        if not folder.is_dir():
            raise RecordError(f"{folder}: no run folder of the model testbench at {corner}")
        check_extracted(folder)
        runs[corner] = printed_figures(folder / "command.log")
        if set(runs[corner]) != set(runs[CORNERS[0]]):
            raise RecordError(f"{folder}: the model printed other figures at {corner} than at {CORNERS[0]}")
    return runs


def model_records(runs):
    rows = []
    for corner in CORNERS:
        for name, value in runs[corner].items():
            key = f"model.{name}"
            if key not in datasheet.FIGURE:
                raise RecordError(f"the model printed {name}, which has no entry among the datasheet's figures")
            rows.append(datasheet.Record(key, corner, value, datasheet.FIGURE[key].unit, "model", RUN))
    return rows


def write_model_table(path, rows):
    datasheet.write_table(
        path, f"Generated by {RUN} (python3 -m macwin.model_records) from signoff sim runs of the model testbench "
        f"at {', '.join(CORNERS)}, whose block simulations use the extracted mixer core. Do not edit.",
        datasheet.COLUMNS, [[row.figure, row.corner, f"{row.value:.6g}", row.unit, row.view, row.run] for row in rows])
    try:
        datasheet.read_records(path)
    except datasheet.DatasheetError as error:
        raise RecordError(f"the written table does not read back: {error}") from None


# Cubic cascade

def printed(figures, name):
    if name not in figures:
        raise RecordError(f"the model testbench printed no {name}")
    return figures[name]


def cascade_stages(figures, mode):
    """The LNA and the mixer with buffer as cubic stages of (voltage gain, input intercept in V)."""
    return [(10.0 ** (printed(figures, f"lna_two_tone_gain_{mode}_db") / 20.0),
             model.amplitude_from_dbm(printed(figures, f"lna_iip3_{mode}_dbm"))),
            (10.0 ** (printed(figures, "mixer_gain_db") / 20.0), 1e-3 * printed(figures, "mixer_iip3_mv"))]


def small_signal_db(stages):
    return model.db20(math.prod(gain for gain, _ in stages))


def short_of_peak(stages, power_dbm):
    """Whether every cubic stage stays below its peak, at 1/sqrt(3) of its intercept, for one tone."""
    tone = model.amplitude_from_dbm(power_dbm)
    for gain, intercept in stages:
        if tone >= intercept / math.sqrt(3.0):
            return False
        tone = gain * tone * (1.0 - (tone / intercept) ** 2)
    return True


def cascade_gain_db(stages, power_dbm):
    return model.db20(model.compressed_gain(stages, model.amplitude_from_dbm(power_dbm)))


def compression_curve(stages, start=CURVE_START_DBM, step=CURVE_STEP_DB):
    """One-tone gain from start up to the last step at which every stage is short of its peak."""
    points = []
    while short_of_peak(stages, start + len(points) * step):
        power = start + len(points) * step
        points.append((power, cascade_gain_db(stages, power)))
    if len(points) < 2:
        raise RecordError(f"the cascade is past a stage's peak at {start:g} dBm")
    return points


def input_1db_dbm(stages, low=-80.0):
    """Input power at which the cascade's one-tone gain is 1 dB below its small-signal gain."""
    target = small_signal_db(stages) - 1.0
    if not short_of_peak(stages, low):
        raise RecordError(f"the cascade is past a stage's peak at {low:g} dBm")

    # Find the highest level short of every peak, then the 1 dB point below it
    high = low
    while short_of_peak(stages, high + 1.0):
        high += 1.0
    step = 1.0
    while step > 1e-6:
        step /= 2.0
        if short_of_peak(stages, high + step):
            high += step
    if cascade_gain_db(stages, high) > target:
        raise RecordError("the cascade compresses less than 1 dB before a stage's peak")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if cascade_gain_db(stages, middle) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def cascade_iip3_dbm(stages, tone_dbm, count=4096):
    """Input intercept from two tones of tone_dbm each through the cubic stages.

    A memoryless stage treats every frequency alike, so tones at 100 and
    110 MHz stand in for the RF pair. The 100 ns window holds whole periods
    of every product, so each lies on its own bin.
    """
    time = np.arange(count) * (100e-9 / count)
    amplitude = model.amplitude_from_dbm(tone_dbm)
    signal = amplitude * (np.sin(2 * np.pi * 100e6 * time) + np.sin(2 * np.pi * 110e6 * time))
    for gain, intercept in stages:
        signal = model.cubic_stage(signal, gain, intercept)
    spectrum = 2.0 * np.abs(np.fft.rfft(signal)) / count
    fundamental = np.mean(spectrum[[10, 11]])
    third = np.mean(spectrum[[9, 12]])
    return tone_dbm - model.db20(third / fundamental) / 2.0


def transistor_1db_dbm(points):
    """Input 1 dB compression point from rising (input dBm, gain dB) points, None if never reached.

    The first point is the small-signal reference, and the point is
    interpolated between the two levels around the 1 dB drop.
    """
    if len(points) < 2:
        raise RecordError(f"{len(points)} transistor points, too few for a compression point")
    reference = points[0][1] - 1.0
    for (low, low_gain), (high, high_gain) in zip(points, points[1:]):
        if high <= low:
            raise RecordError("the transistor points do not rise in input power")
        if high_gain <= reference:
            return low + (reference - low_gain) * (high - low) / (high_gain - low_gain)
    return None


# Model gain over frequency

def model_band(folder, mode, frequencies=BAND_HZ):
    """The model's conversion gain at each RF frequency, the LO waveform and the IF held as at 2.4 GHz."""
    folder = Path(folder)
    try:
        phases = model_bench.frozen_phases(folder)
        mixer = model_bench.mixer_parameters(phases)
        rest = read_table(folder / f"model_rest_{mode}.txt")
        model_bench.reference_ua(rest)
        lna = np.abs(model_bench.complex_column(rest, "vgate") / model_bench.complex_column(rest, "vin"))
        gains = []
        for frequency in frequencies:
            conversion = model.conversion_transconductance(
                [model_bench.transconductance(phase, frequency) for phase in phases])
            gains.append(model.db20(model.conversion_gain(
                lna[model_bench.at_frequency(rest, frequency)], conversion, mixer["load_ohm"],
                mixer["buffer_gain"])))
    except (MeasurementError, model.ModelError) as error:
        raise RecordError(str(error)) from None
    return gains


# Record

def expect_close(found, printed, what):
    if abs(found - printed) > CHECK_DB:
        raise RecordError(f"{what}: the records read {found:.4f}, but the model testbench printed {printed:.4f}")


def compression_record(model_figures, points):
    record = {}
    for mode in MODES:
        stages = cascade_stages(model_figures, mode)
        transistor = []
        for level in COMPRESSION_DBM[mode]:
            point = points[f"compression_{mode}_{level_name(level)}"]
            check_level_point(point, mode, level)
            transistor.append((level, point))
        passed = [(figure(point, "input_dbm"), figure(point, "gain_db"))
                  for _, point in transistor if point.failure is None]
        if transistor[0][1].failure is not None:
            raise RecordError(f"{transistor[0][1].folder}: the small-signal run failed, "
                              f"so no compression is measured ({transistor[0][1].failure})")
        record[mode] = {
            "stages": stages,
            "curve": compression_curve(stages),
            "small_signal_db": small_signal_db(stages),
            "model_1db_dbm": input_1db_dbm(stages),
            "transistor": transistor,
            "transistor_1db_dbm": transistor_1db_dbm(passed),
        }
    return record


def two_tone_record(model_figures_by_corner, points, root=TWO_TONE_RUNS):
    """The low-gain IIP3 over tone level at tt, and the make two_tone record at tt and ss_cold."""
    level_points = []
    for level in TWO_TONE_DBM:
        level_points.append((level, points[f"two_tone_{level_name(level)}"]))
    record_points = {}
    for corner in ("tt", "ss_cold"):
        folder = Path(root) / "spec" / "two_tone" / corner
        if not folder.is_dir():
            raise RecordError(f"{folder}: no run folder of make two_tone at {corner}")
        record_points[corner] = read_point(Run(f"two_tone_{corner}", "two_tone", {}), folder)
    level_points.append((TWO_TONE_RECORD_DBM, record_points["tt"]))
    level_points.sort(key=lambda pair: pair[0])

    stages = cascade_stages(model_figures_by_corner["tt"], "lg")
    sweep = []
    for level, point in level_points:
        row = {"level": level, "point": point}
        if point.failure is None:
            tone = figure(point, "tone_dbm")
            row["tone_dbm"] = tone
            row["model_dbm"] = cascade_iip3_dbm(stages, tone)

            # Two equal tones crest at twice the amplitude of one, 6.02 dB above it
            row["crest_short_of_peak"] = short_of_peak(stages, tone + 6.02)
        sweep.append(row)

    comparison = {}
    for corner, point in record_points.items():
        figures = model_figures_by_corner[corner]
        corner_stages = cascade_stages(figures, "lg")
        expect_close(cascade_iip3_dbm(corner_stages, -60.0), printed(figures, "iip3_lg_dbm"),
                     f"low-gain IIP3 of the cubic cascade at {corner}")
        row = {"point": point, "model_dbm": figures["iip3_lg_dbm"]}
        if point.failure is None:
            row["transistor_dbm"] = figure(point, "iip3_lg_dbm")
            row["level_model_dbm"] = cascade_iip3_dbm(corner_stages, figure(point, "tone_dbm"))
        comparison[corner] = row
    return {"sweep": sweep, "comparison": comparison}


def band_record(model_figures, points, folder):
    record = {}
    for mode in MODES:
        gains = model_band(folder, mode)
        expect_close(gains[BAND_HZ.index(RF_HZ)], printed(model_figures, f"model_gain_{mode}_db"),
                     f"model gain at 2.4 GHz, {MODES[mode]}")
        transistor = {RF_HZ: points[f"compression_{mode}_{level_name(BAND_DBM)}"]}
        for ghz in BAND_GHZ:
            point = points[f"band_{mode}_{ghz:g}ghz"]
            if point.failure is None:
                check_setting(point, "rf_ghz", ghz, 1e-6)
                check_setting(point, "lo_ghz", ghz - IF_HZ / 1e9, 1e-6)
                check_setting(point, "high_gain", int(mode == "hg"), 0)
            transistor[round(1e9 * ghz)] = point
        record[mode] = {"model": dict(zip(BAND_HZ, gains)), "transistor": transistor}
    return record


def write_compression_table(path, compression):
    datasheet.write_table(
        path, f"Generated by {RUN} (python3 -m macwin.model_records) from the model testbench's run at tt: the "
        "model's one-tone conversion gain over input power referred to 100 ohm at the RF pins. Do not edit.",
        ["mode", "input_dbm", "gain_db"],
        [[mode, f"{power:.2f}", f"{gain:.4f}"] for mode in MODES for power, gain in compression[mode]["curve"]])
    try:
        datasheet.read_compression(path)
    except datasheet.DatasheetError as error:
        raise RecordError(f"the written table does not read back: {error}") from None


# Page

def rst_table(header, rows):
    widths = [max(len(str(row[index])) for row in [header, *rows]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(text).ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return lines


def number(value, digits=2, signed=False):
    if value is None:
        return "none"
    return f"{value:+.{digits}f}" if signed else f"{value:.{digits}f}"


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), 78).splitlines() + [""]


def failure_text(point):
    return f"failed: {point.failure}"


def model_section(runs):
    lines = ["The model at the corners", "------------------------", ""]
    lines += paragraph(
        "``signoff sim signoff/macwin.toml model --corner tt,ss_cold,ss_hot,ff_cold`` ran the model "
        "testbench at the four corners, with the extracted mixer core in every block simulation. The "
        "transistor gain is the testbench's own conversion run at the same corner. Every figure that "
        "the testbench printed is in ``doc/records/model.csv``, and the main ones are below.")
    names = [("model_gain_hg_db", "Model gain, high gain (dB)"),
             ("transistor_gain_hg_db", "Transistor gain, high gain (dB)"),
             ("gain_difference_hg_db", "Model less transistors, high gain (dB)"),
             ("model_gain_lg_db", "Model gain, low gain (dB)"),
             ("transistor_gain_lg_db", "Transistor gain, low gain (dB)"),
             ("gain_difference_lg_db", "Model less transistors, low gain (dB)"),
             ("nf_dsb_db", "DSB noise figure, high gain (dB)"),
             ("nf_dsb_lg_db", "DSB noise figure, low gain (dB)"),
             ("iip3_lg_dbm", "IIP3, low gain (dBm)"),
             ("iip3_hg_dbm", "IIP3, high gain (dBm)"),
             ("s_node_cap_ff", "s-node capacitance (fF)"),
             ("tank_resonance_ghz", "s-node tank resonance (GHz)")]
    rows = [[about] + [number(runs[corner][name], 0 if name.endswith("_ff") else 2,
                              name.startswith("gain_difference")) for corner in CORNERS] for name, about in names]
    lines += rst_table(["Figure", *CORNERS], rows) + [""]
    resonance = [runs[corner]["tank_resonance_ghz"] for corner in CORNERS]
    where = "below" if max(resonance) < RF_HZ / 1e9 else "above" if min(resonance) > RF_HZ / 1e9 else "around"
    worst = max((abs(runs[corner][f"gain_difference_{mode}_db"]), corner, mode) for corner in CORNERS for mode in MODES)
    lines += paragraph(
        f"The model's conversion gain lies within {worst[0]:.2f} dB of the transistors' at every corner in "
        f"both modes, the most at {worst[1]} in {MODES[worst[2]]}. The noise figures are estimates from .noise "
        f"at 32 frozen LO phases, because ngspice has no periodic noise analysis. The s-node tank resonates "
        f"at {min(resonance):.2f} to {max(resonance):.2f} GHz, {where} the 2.4 GHz that it is meant to tune out.")
    return lines


def compression_section(compression):
    lines = ["Gain compression", "----------------", ""]
    lines += paragraph(
        "The model's curve is the one-tone gain of two cubic stages taken from the model testbench's run at "
        "tt: the LNA with its two-tone gain and intercept, then the mixer and buffer with their small-signal "
        "gain from the transconductor gates (mixer_gain_db) and their intercept there (mixer_iip3_mv). It runs "
        f"from {CURVE_START_DBM:g} dBm in {CURVE_STEP_DB:g} dB steps up to the last level at which every stage "
        "is short of its peak, and is written to ``doc/records/compression.csv``. The transistor points are "
        "``conversion_point`` runs of benches/records.toml at tt on the extracted core, one tone at 2.4 GHz "
        "against the 2.3 GHz LO, each a 40 ns transient read from 20 to 40 ns. Every input power is the "
        "tone at the RF pins referred to 100 ohm. The level column gives the power available from the "
        "50 ohm source that was set. The compression of each view is taken against its own small-signal "
        "gain, the model's from its stages and the transistors' from the run at -40 dBm.")
    rows = []
    for mode in MODES:
        record = compression[mode]
        transistor = record["transistor_1db_dbm"]
        highest = max(figure(point, "input_dbm") for _, point in record["transistor"] if point.failure is None)
        rows.append([MODES[mode], number(record["small_signal_db"]), number(record["model_1db_dbm"]),
                     number(transistor) if transistor is not None else f"above {highest:.2f}",
                     number(record["model_1db_dbm"] - transistor, signed=True) if transistor is not None
                     else "none"])
    lines += rst_table(["Mode", "Model small-signal gain (dB)", "Model input P1dB (dBm)",
                        "Transistor input P1dB (dBm)", "Model less transistors (dB)"], rows) + [""]
    for mode in MODES:
        record = compression[mode]
        if record["transistor_1db_dbm"] is None:
            lines += paragraph(f"In {MODES[mode]} the transistors do not compress by 1 dB at the highest level "
                               "run, so their compression point is only bounded.")
        else:
            lines += paragraph(agreement(record["model_1db_dbm"] - record["transistor_1db_dbm"],
                                         f"the input P1dB in {MODES[mode]}"))
    for mode in MODES:
        record = compression[mode]
        stages = record["stages"]
        reference = None
        rows = []
        for level, point in record["transistor"]:
            if point.failure is not None:
                rows.append([f"{level:g}", failure_text(point), "", "", "", "", ""])
                continue
            power, gain = figure(point, "input_dbm"), figure(point, "gain_db")
            reference = gain if reference is None else reference
            if short_of_peak(stages, power):
                model_gain = cascade_gain_db(stages, power)
                model_cells = [number(model_gain), number(model_gain - record["small_signal_db"], signed=True)]
            else:
                model_cells = ["past a peak", ""]
            rows.append([f"{level:g}", number(power), number(gain), number(gain - reference, signed=True),
                         *model_cells, number(figure(point, "quad_vds_min_mv"), 0)])
        lines += [f"Transistor points, {MODES[mode]}:", ""]
        lines += rst_table(["Level (dBm)", "At the pins (dBm)", "Transistor gain (dB)", "Compression (dB)",
                            "Model gain (dB)", "Model compression (dB)", "Least quad Vds (mV)"], rows) + [""]
    reversed_quad = [point for mode in MODES for _, point in compression[mode]["transistor"]
                     if point.failure is None and figure(point, "quad_vds_min_mv") < 0]
    if reversed_quad:
        lines += paragraph(
            "The least quad Vds is the least drain-source voltage of the four quad devices over the run. Where it "
            "is negative, the IF swing takes a quad device's drain below its source at the LO crest, so the "
            "device runs reversed in triode.")
    return lines


def two_tone_section(two_tone):
    lines = ["IIP3 over tone level, low gain", "------------------------------", ""]
    lines += paragraph(
        "The transistor points are two-tone runs of ``benches/two_tone.spice`` at tt on the extracted core, "
        "tones 10 MHz apart from 2.4 GHz, 140 ns each and read from 40 to 140 ns. The run at "
        f"{TWO_TONE_RECORD_DBM} dBm is the record of ``make two_tone``, and the others set the testbench's "
        "tone parameter through ``signoff sim --at``. The model's intercept at each level comes from the same "
        "two tones through the cubic cascade of the compression record, at the tone power that the "
        "transistor run measured at the pins. Both are referred to 100 ohm at the RF pins.")
    rows = []
    for row in two_tone["sweep"]:
        point = row["point"]
        if point.failure is not None:
            rows.append([f"{row['level']:g}", failure_text(point), "", "", "", "", "", ""])
            continue
        transistor = figure(point, "iip3_lg_dbm")
        rows.append([f"{row['level']:g}", number(row["tone_dbm"]), number(transistor), number(row["model_dbm"]),
                     number(row["model_dbm"] - transistor, signed=True),
                     "yes" if row["crest_short_of_peak"] else "no",
                     number(figure(point, "im3_dbc"), 1), number(figure(point, "quad_vds_min_mv"), 0)])
    lines += rst_table(["Level (dBm)", "Tone at the pins (dBm)", "Transistor IIP3 (dBm)", "Model IIP3 (dBm)",
                        "Model less transistors (dB)", "Model crest short of every peak", "IM3 (dBc)",
                        "Least quad Vds (mV)"], rows) + [""]
    compared = [(row["model_dbm"] - figure(row["point"], "iip3_lg_dbm"), row["tone_dbm"])
                for row in two_tone["sweep"] if row["point"].failure is None]
    if compared:
        difference, tone = max(compared, key=lambda pair: abs(pair[0]))
        lines += paragraph(agreement(difference, f"the low-gain IIP3 at {tone:.1f} dBm a tone"))
    measured = [row for row in two_tone["sweep"] if row["point"].failure is None]
    if len(measured) > 1:
        first, last = measured[0], measured[-1]
        lines += paragraph(
            f"From {first['tone_dbm']:.1f} to {last['tone_dbm']:.1f} dBm a tone the transistors' IIP3 moves by "
            f"{figure(last['point'], 'iip3_lg_dbm') - figure(first['point'], 'iip3_lg_dbm'):+.2f} dB and the "
            f"model's by {last['model_dbm'] - first['model_dbm']:+.2f} dB.")
    lines += paragraph(
        "Two equal tones crest 6 dB above one. Where that crest passes a cubic stage's peak, the cubic "
        "no longer describes the stage, so the model's figure at that level is an extrapolation.")
    return lines


def comparison_section(two_tone):
    lines = ["Low-gain IIP3 against the two-tone record", "-----------------------------------------", ""]
    lines += paragraph(
        "The model's low-gain IIP3 is the figure that the model testbench printed at the corner, the "
        "small-signal limit of its cascade. ``make two_tone`` ran the transistor two-tone at about -27 dBm a "
        "tone at tt and ss_cold on the extracted core. The model at the record's level takes the cubic "
        "cascade of that corner at the tone power that the transistors measured.")
    rows = []
    for corner, row in two_tone["comparison"].items():
        point = row["point"]
        if point.failure is not None:
            rows.append([corner, number(row["model_dbm"]), failure_text(point), "", "", ""])
            continue
        rows.append([corner, number(row["model_dbm"]), number(row["transistor_dbm"]),
                     number(row["model_dbm"] - row["transistor_dbm"], signed=True),
                     number(row["level_model_dbm"]),
                     number(row["level_model_dbm"] - row["transistor_dbm"], signed=True)])
    lines += rst_table(["Corner", "Model IIP3 (dBm)", "Transistor IIP3 (dBm)", "Model less transistors (dB)",
                        "Model at the record's level (dBm)", "Less transistors (dB)"], rows) + [""]
    for corner, row in two_tone["comparison"].items():
        if row["point"].failure is None:
            lines += paragraph(agreement(row["model_dbm"] - row["transistor_dbm"], f"the low-gain IIP3 at {corner}"))
    return lines


def band_section(band):
    lines = ["Conversion gain over frequency", "------------------------------", ""]
    lines += paragraph(
        "The model's gain comes from the model testbench's frozen-phase sweep at tt (the RF and mix drives "
        "from 100 MHz to 2.5 GHz and the LNA with the LO at rest from 2.2 to 2.5 GHz, both in 10 MHz steps). "
        "It keeps the LO waveform of the 2.3 GHz LO and the load at the 100 MHz IF for every RF frequency. "
        "The transistor points are ``conversion_point`` runs at tt on the extracted core at -40 dBm, with "
        "the LO 100 MHz below the RF, so the IF stays at 100 MHz. The point at 2.4 GHz is the -40 dBm run "
        "of the compression record.")
    rows = []
    for frequency in BAND_HZ:
        row = [f"{frequency / 1e9:.2f}"]
        for mode in MODES:
            gain = band[mode]["model"][frequency]
            row.append(number(gain))
            point = band[mode]["transistor"].get(frequency)
            if point is None:
                row += ["not run", ""]
            elif point.failure is not None:
                row += [failure_text(point), ""]
            else:
                row += [number(figure(point, "gain_db")), number(gain - figure(point, "gain_db"), signed=True)]
        rows.append(row)
    header = ["RF (GHz)"]
    for mode in MODES:
        header += [f"Model, {MODES[mode]} (dB)", f"Transistors, {MODES[mode]} (dB)", "Difference (dB)"]
    lines += rst_table(header, rows) + [""]
    compared = [(band[mode]["model"][frequency] - figure(point, "gain_db"), frequency, mode)
                for mode in MODES for frequency, point in band[mode]["transistor"].items() if point.failure is None]
    if compared:
        difference, frequency, mode = max(compared, key=lambda entry: abs(entry[0]))
        lines += paragraph(agreement(difference, f"the conversion gain at {frequency / 1e9:.2f} GHz in {MODES[mode]}"))
    return lines


def agreement(difference, what, limit=AGREEMENT_DB):
    """A sentence on how far the model lies from the transistors, plain where it is past the limit."""
    side = "above" if difference > 0 else "below"
    text = f"The model lies {abs(difference):.2f} dB {side} the transistors in {what}"
    if abs(difference) > limit:
        return (f"{text}, more than the {limit:g} dB that the specification allows the model's conversion gain, "
                "so the model does not describe it well.")
    return f"{text}, within the {limit:g} dB that the specification allows the model's conversion gain."


def not_run_section():
    lines = ["Not run", "-------", ""]
    lines += paragraph(
        "The compression, IIP3-over-level and frequency records ran at tt alone, and every transistor run "
        "used the extracted mixer core, so none of them has a schematic-core view. No transistor two-tone "
        "was run in high gain, so the model's high-gain IIP3 has no transistor figure beside it. The "
        "transistor conversion gain over frequency was run at 2.45 and 2.5 GHz only, and the model's at "
        "the other frequencies has no transistor point. The noise figure has no transistor figure at all, "
        "because ngspice has no periodic noise analysis.")
    return lines


def page(runs, compression, two_tone, band):
    lines = [f".. Generated by {RUN} (python3 -m macwin.model_records). Do not edit.", "",
             "Model records", "=============", ""]
    lines += paragraph(
        "These records set the Python model beside the transistors, outside CI. You make them all with "
        f"``{RUN}``, and each section below names the runs that it reads. Every transistor run simulates "
        "the whole circuit with the extracted mixer core, and the model takes its parameters from block "
        "simulations of the same netlists at the same corner.")
    lines += [".. figure:: model_records.png", ""]
    lines += ["   Gain compression in both modes, low-gain IIP3 over tone level, and conversion gain",
              f"   over frequency, model and transistors at tt, drawn by ``{RUN}``.", ""]
    for section in (model_section(runs), compression_section(compression), two_tone_section(two_tone),
                    comparison_section(two_tone), band_section(band), not_run_section()):
        lines += section
    while lines[-1] == "":
        lines.pop()
    return "\n".join(lines) + "\n"


# Plot

def plot(path, compression, two_tone, band):
    plt = datasheet.pyplot()
    figure_, axes = plt.subplots(1, 3, figsize=(12.0, 3.6))
    colors = {"hg": "tab:blue", "lg": "tab:orange"}
    for mode in MODES:
        record = compression[mode]
        inputs, gains = zip(*record["curve"])
        axes[0].plot(inputs, gains, color=colors[mode], label=f"model, {MODES[mode]}")
        measured = [(figure(point, "input_dbm"), figure(point, "gain_db"))
                    for _, point in record["transistor"] if point.failure is None]
        axes[0].plot(*zip(*measured), "o", color=colors[mode], label=f"transistors, {MODES[mode]}")
    axes[0].set_xlabel("Input power at the RF pins, 100 ohm (dBm)")
    axes[0].set_ylabel("Conversion gain (dB)")
    axes[0].set_title("Gain compression, tt")

    sweep = [row for row in two_tone["sweep"] if row["point"].failure is None]
    axes[1].plot([row["tone_dbm"] for row in sweep], [figure(row["point"], "iip3_lg_dbm") for row in sweep],
                 "o-", color=colors["lg"], label="transistors")
    axes[1].plot([row["tone_dbm"] for row in sweep], [row["model_dbm"] for row in sweep],
                 "^--", color="tab:green", label="model")
    axes[1].set_xlabel("Tone power at the RF pins, 100 ohm (dBm)")
    axes[1].set_ylabel("IIP3 (dBm)")
    axes[1].set_title("IIP3 over tone level, low gain, tt")

    for mode in MODES:
        frequencies = sorted(band[mode]["model"])
        axes[2].plot([frequency / 1e9 for frequency in frequencies],
                     [band[mode]["model"][frequency] for frequency in frequencies],
                     color=colors[mode], label=f"model, {MODES[mode]}")
        measured = sorted((frequency, figure(point, "gain_db")) for frequency, point in
                          band[mode]["transistor"].items() if point.failure is None)
        axes[2].plot([frequency / 1e9 for frequency, _ in measured], [gain for _, gain in measured], "o",
                     color=colors[mode], label=f"transistors, {MODES[mode]}")
    axes[2].set_xlabel("RF frequency (GHz)")
    axes[2].set_ylabel("Conversion gain (dB)")
    axes[2].set_title("Gain over frequency, tt")
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    save_plot(figure_, path)


def save_plot(figure_, path):
    datasheet.save(figure_, path, RUN, module="macwin.model_records")


# Command line

def write(model_root=MODEL_RUNS, point_root=POINT_RUNS, two_tone_root=TWO_TONE_RUNS, doc=Path("doc")):
    """Write every record from finished runs. Returns the number of transistor runs that failed."""
    doc = Path(doc)

    # Read every run before writing anything
    runs = model_runs(model_root)
    print(f"model_records: model testbench at {len(runs)} corners", flush=True)
    points = read_points(planned_runs(), point_root)
    print(f"model_records: {len(points)} transistor points", flush=True)

    # Compare the model with the transistors
    compression = compression_record(runs["tt"], points)
    two_tone = two_tone_record(runs, points, two_tone_root)
    band = band_record(runs["tt"], points, model_folder("tt", model_root))

    # Write the tables, the page and its plot
    write_model_table(doc / "records" / "model.csv", model_records(runs))
    print(f"model_records: wrote {doc / 'records' / 'model.csv'}", flush=True)
    write_compression_table(doc / "records" / "compression.csv", compression)
    print(f"model_records: wrote {doc / 'records' / 'compression.csv'}", flush=True)
    (doc / "model_records.rst").write_text(page(runs, compression, two_tone, band))
    print(f"model_records: wrote {doc / 'model_records.rst'}", flush=True)
    plot(doc / "model_records.png", compression, two_tone, band)

    failed = [point for point in points.values() if point.failure is not None]
    failed += [row["point"] for row in two_tone["comparison"].values() if row["point"].failure is not None]
    for point in failed:
        print(f"model_records: {point.folder} failed: {point.failure}", flush=True)
    return len(failed)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m macwin.model_records")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("simulate", help="run the transistor points at tt")
    command.add_argument("-j", dest="cores", type=int, default=2)
    commands.add_parser("write", help="write the tables, the page and the plot from the finished runs")
    command = commands.add_parser("post", help="post of the conversion_point testbench")
    command.add_argument("folder", nargs="?")
    options = parser.parse_args(argv)

    try:
        if options.command == "simulate":
            runs = planned_runs()
            print(f"model_records: {len(runs)} transistor runs at tt, {options.cores} at a time", flush=True)
            failed = simulate(runs, options.cores)
            print(f"model_records: {failed} of {len(runs)} signoff sim runs exited non-zero", flush=True)
        elif options.command == "write":
            failed = write()
            if failed:
                print(f"model_records: {failed} transistor runs failed, and the records list them", flush=True)
                return 1
        else:
            folder = Path(options.folder or os.environ.get("SIGNOFF_DIR", "."))
            print(f"post conversion_point: reading {folder}", file=sys.stderr)
            for name, value in conversion_point(folder).items():
                print(f"{name} = {value:.6g}")
    except (RecordError, MeasurementError, model.ModelError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
