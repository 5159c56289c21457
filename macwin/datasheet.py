"""Datasheet tables and plots"""

import argparse
import csv
import math
import re
import statistics
import sys
import textwrap
import tomllib
from collections import namedtuple
from pathlib import Path

import numpy as np

from macwin import records
from macwin.measure import MeasurementError, read_table

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
VIEWS = ("schematic", "extracted", "model")
COLUMNS = ("figure", "corner", "value", "unit", "view", "run")
ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "macwin.toml"
SAMPLES = 10
RECORDS_RUN = "make datasheet_records"
RESULTS_RUN = "make datasheet"
PLOTS_RUN = "make datasheet_plots"

# Statistics over the mismatch samples of one corner
SAMPLE_STATISTICS = {
    "least": min,
    "sigma": statistics.stdev,
}

Figure = namedtuple("Figure", "key unit about statistic digits", defaults=(None, 1))
Record = namedtuple("Record", COLUMNS)
Summary = namedtuple("Summary", "figure unit least least_corner typical greatest greatest_corner run values")

# Figures of the datasheet in the order of its tables
FIGURES = [
    Figure("conversion.gain_hg_db", "dB", "Conversion gain, high gain"),
    Figure("conversion.gain_lg_db", "dB", "Conversion gain, low gain"),
    Figure("conversion.gain_step_db", "dB", "Gain step between modes"),
    Figure("conversion.power_hg_mw", "mW", "Supply power, high gain, LO drive excluded"),
    Figure("s11.s11_hg_db", "dB", "S11 from 2.3 to 2.5 GHz, worst point, high gain"),
    Figure("s11.s11_lg_db", "dB", "S11 from 2.3 to 2.5 GHz, worst point, low gain"),
    Figure("isolation.lo_rf_isolation_db", "dB",
           "LO-to-RF isolation at 2.3 GHz, worst of 10 mismatch samples", "least"),
    Figure("isolation.if_offset_mv", "mV", "IF offset, sigma of 10 mismatch samples", "sigma", 2),
    Figure("isolation.mix_offset_mv", "mV",
           "Mixer output offset with the LO running, sigma of 10 mismatch samples", "sigma", 2),
    Figure("startup.iref_ua", "uA", "Bias reference after supply ramps of 10 ns and 10 us, least"),
    Figure("cmfb.phase_margin_deg", "deg", "Common-mode loop phase margin"),
    Figure("model.model_gain_hg_db", "dB", "Conversion gain, high gain"),
    Figure("model.model_gain_lg_db", "dB", "Conversion gain, low gain"),
    Figure("model.gain_error_db", "dB", "Model conversion gain against the transistors', high gain, magnitude",
           digits=2),
    Figure("model.gain_difference_hg_db", "dB", "Model conversion gain less the transistors', high gain",
           digits=2),
    Figure("model.nf_dsb_db", "dB", "DSB noise figure, high gain, estimate from .noise"),
    Figure("model.nf_dsb_lg_db", "dB", "DSB noise figure, low gain, estimate from .noise"),
    Figure("model.iip3_lg_dbm", "dBm", "IIP3, low gain, referred to 100 ohm"),
    Figure("model.iip3_hg_dbm", "dBm", "IIP3, high gain, referred to 100 ohm"),
    Figure("model.s_node_cap_ff", "fF", "Capacitance of one s node at 2.4 GHz", digits=0),
    Figure("model.tank_resonance_ghz", "GHz", "Resonance of the s-node tank", digits=2),
]

# The model testbench's other figures, which its table keeps but the results page leaves out
MODEL_PARAMETERS = [
    Figure("model.nf_ssb_hg_db", "dB", "SSB noise figure, high gain, estimate from .noise"),
    Figure("model.nf_ssb_lg_db", "dB", "SSB noise figure, low gain, estimate from .noise"),
    Figure("model.transistor_gain_hg_db", "dB", "Transistor conversion gain, high gain"),
    Figure("model.transistor_gain_lg_db", "dB", "Transistor conversion gain, low gain"),
    Figure("model.gain_difference_lg_db", "dB", "Model conversion gain less the transistors', low gain", digits=2),
    Figure("model.lna_gain_hg_db", "dB", "LNA gain to the transconductor gates, high gain"),
    Figure("model.lna_gain_lg_db", "dB", "LNA gain to the transconductor gates, low gain"),
    Figure("model.lna_image_gain_hg_db", "dB", "LNA gain at the image, high gain"),
    Figure("model.lna_image_gain_lg_db", "dB", "LNA gain at the image, low gain"),
    Figure("model.lna_nf_hg_db", "dB", "LNA spot noise figure, high gain"),
    Figure("model.lna_nf_lg_db", "dB", "LNA spot noise figure, low gain"),
    Figure("model.lna_iip3_hg_dbm", "dBm", "LNA IIP3, high gain"),
    Figure("model.lna_iip3_lg_dbm", "dBm", "LNA IIP3, low gain"),
    Figure("model.lna_two_tone_gain_hg_db", "dB", "LNA gain in its two-tone run, high gain"),
    Figure("model.lna_two_tone_gain_lg_db", "dB", "LNA gain in its two-tone run, low gain"),
    Figure("model.conversion_transconductance_ms", "mS", "Conversion transconductance", digits=2),
    Figure("model.image_transconductance_ms", "mS", "Conversion transconductance at the image", digits=2),
    Figure("model.load_ohm", "ohm", "Mixer load at the IF", digits=0),
    Figure("model.buffer_gain_db", "dB", "IF buffer gain", digits=2),
    Figure("model.mixer_gain_db", "dB", "Mixer and buffer gain from the transconductor gates"),
    Figure("model.mixer_noise_nv", "nV/rtHz", "Mixer and buffer output noise at the IF", digits=2),
    Figure("model.mixer_iip3_mv", "mV", "Mixer and buffer IIP3 at the transconductor gates, peak a tone",
           digits=0),
    Figure("model.mixer_two_tone_gain_db", "dB", "Mixer and buffer gain in their two-tone run"),
    Figure("model.iref_ua", "uA", "Bias reference current, least of the runs"),
]
FIGURE = {figure.key: figure for figure in FIGURES + MODEL_PARAMETERS}

# Recorded benches, and the model's figures that the plots draw
RECORDED_BENCHES = ("conversion", "s11", "isolation", "startup", "cmfb")
MODEL_GAINS = {"hg": "model.model_gain_hg_db", "lg": "model.model_gain_lg_db"}
MODEL_NOISE = ("model.nf_dsb_db", "model.nf_dsb_lg_db")
MODES = {"hg": "high gain", "lg": "low gain"}


class DatasheetError(Exception):
    pass


def format_value(value, digits=1):
    return f"{value:.{digits}f}"


# Collect

def run_folders(runs, bench, corner, samples):
    """Run folders of one bench and corner, one a mismatch sample where the bench has them."""
    spec = Path(runs) / bench / "spec" / bench
    if samples:
        return [spec / f"{corner}_sample_{sample}" for sample in range(1, samples + 1)]
    return [spec / corner]


LEAF_BLOCKS = ("bias", "lna_core", "mixer_core", "if_buffer")


def run_view(folder):
    """The view that a run simulated, read from the cell netlist that signoff wrote.

    A run is extracted when every leaf block is, and schematic when none is."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise DatasheetError(f"{cells}: no cell netlist, so the view of the run is unknown")
    text = cells.read_text()
    extracted = []
    for block in LEAF_BLOCKS:
        if not re.search(rf"^\.subckt {block}\b", text, re.MULTILINE):
            raise DatasheetError(f"{cells}: no {block}")
        if re.search(rf"^\* {block}, extracted", text, re.MULTILINE):
            extracted.append(block)
    if len(extracted) == len(LEAF_BLOCKS):
        return "extracted"
    if not extracted:
        return "schematic"
    raise DatasheetError(f"{cells}: only {', '.join(extracted)} extracted, so the run is in neither view")


def check_view(folder, view):
    found = run_view(folder)
    if found != view:
        raise DatasheetError(f"{folder}: the run simulated the {found} view, not the {view} one")


def collect(view, runs):
    """The datasheet's figures from one view's recorded runs, a record a figure and corner."""
    if view not in ("schematic", "extracted"):
        raise DatasheetError(f"view {view!r} is not recorded by signoff sim runs")
    rows = []
    for figure in FIGURES:
        bench, name = figure.key.split(".")
        if bench not in RECORDED_BENCHES:
            continue
        for corner in CORNERS:
            samples = SAMPLES if figure.statistic else 0
            values = []
            for folder in run_folders(runs, bench, corner, samples):
                check_view(folder, view)
                try:
                    values.append(records.pick(records.read_figures(folder), name, folder))
                except MeasurementError as error:
                    raise DatasheetError(str(error)) from None
            value = SAMPLE_STATISTICS[figure.statistic](values) if figure.statistic else values[0]
            rows.append(Record(figure.key, corner, value, figure.unit, view, RECORDS_RUN))
        print(f"datasheet: {view} {figure.key} from {len(CORNERS)} corners", flush=True)
    return rows


def row_value(line, path, judged):
    """The figure, corner, sample and value of one line of signoff's values.csv, None if no figure of ours."""
    figure = judged.get(line["row"])
    if figure is None:
        return None
    where = line["where"]
    for pattern, statistic in ((r"(\w+)", None), (r"(\w+) sample (\d+)", "sample"),
                               (r"(\w+), (\w+) of \d+ samples", "statistic")):
        match = re.fullmatch(pattern, where)
        if match:
            break
    else:
        raise DatasheetError(f"{path}: row {line['row']} at {where!r}, which names no corner")
    try:
        value = float(line["value"])
    except ValueError:
        raise DatasheetError(f"{path}: row {line['row']} has no number: {line['value']!r}") from None
    if statistic == "statistic" and match.group(2) != FIGURE[figure].statistic:
        raise DatasheetError(f"{path}: row {line['row']} takes the {match.group(2)}, "
                             f"not the {FIGURE[figure].statistic}")
    return figure, match.group(1), statistic, value


def check_against_rows(rows, runs):
    """Hold each collected figure to the values that signoff printed for its rows."""
    judged = {row["name"]: row["figure"] for row in spec_rows() if row.get("figure") in FIGURE}
    collected = {(row.figure, row.corner): row.value for row in rows}
    printed = {}
    for bench in RECORDED_BENCHES:
        path = Path(runs) / bench / "spec" / "values.csv"
        if not path.is_file():
            raise DatasheetError(f"{path}: no row values from signoff sim")
        with open(path, newline="") as handle:
            for line in csv.DictReader(handle):
                found = row_value(line, path, judged)
                if found is None:
                    continue
                figure, corner, statistic, value = found
                printed.setdefault((figure, corner, line["row"], statistic == "sample"), []).append(value)
    checked = 0
    for (figure, corner, name, sampled), values in printed.items():
        if (figure, corner) not in collected:
            raise DatasheetError(f"{runs}: row {name} at {corner} has no collected figure {figure}")
        if sampled:
            if len(values) != SAMPLES or FIGURE[figure].statistic != "least":
                raise DatasheetError(f"{runs}: row {name} at {corner} has {len(values)} samples "
                                     f"of a figure taken as the {FIGURE[figure].statistic}")
            value = min(values)
        elif len(values) == 1:
            value = values[0]
        else:
            raise DatasheetError(f"{runs}: row {name} printed {len(values)} values at {corner}")
        if not math.isclose(collected[(figure, corner)], value, rel_tol=1e-4, abs_tol=1e-4):
            raise DatasheetError(f"{runs}: row {name} is {value:.6g} at {corner}, "
                                 f"but the runs give {collected[(figure, corner)]:.6g}")
        checked += 1
    if checked == 0:
        raise DatasheetError(f"{runs}: no row value to check the figures against")
    return checked


def write_records(path, view, rows):
    core = "schematic (--schematic)" if view == "schematic" else "extracted"
    write_table(path, f"Generated by {RECORDS_RUN} (python3 -m macwin.datasheet collect) from signoff sim runs "
                f"of {', '.join(RECORDED_BENCHES)} at {', '.join(CORNERS)} on the {core} core. Do not edit.",
                COLUMNS, [[row.figure, row.corner, f"{row.value:.6g}", row.unit, row.view, row.run] for row in rows])


def write_table(path, comment, header, rows):
    """A CSV table under one comment line, as table_lines reads it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


# Read

def table_lines(path):
    """Line numbers, header and fields of a CSV table whose comment lines begin with #."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such table")
    kept = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
            if not line.startswith("#")]
    if not kept:
        raise DatasheetError(f"{path}: no header line")
    numbers = [number for number, _ in kept]
    fields = list(csv.reader(line for _, line in kept))
    return numbers[1:], fields[0], fields[1:]


def read_records(path):
    """Records of one view's table, refused whole if any line is missing or garbled."""
    numbers, header, lines = table_lines(path)
    missing = [column for column in COLUMNS if column not in header]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    rows = []
    seen = set()
    for number, fields in zip(numbers, lines):
        where = f"{path}:{number}"
        if len(fields) != len(header):
            raise DatasheetError(f"{where}: {len(fields)} fields under {len(header)} names")
        line = dict(zip(header, fields))
        try:
            value = float(line["value"])
        except ValueError:
            raise DatasheetError(f"{where}: value {line['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{where}: value {line['value']!r} is not finite")
        figure = FIGURE.get(line["figure"])
        if figure is None:
            raise DatasheetError(f"{where}: figure {line['figure']!r} has no entry among the datasheet's figures")
        if line["unit"] != figure.unit:
            raise DatasheetError(f"{where}: {figure.key} in {line['unit']!r}, not {figure.unit!r}")
        if line["corner"] not in CORNERS:
            raise DatasheetError(f"{where}: unknown corner {line['corner']!r}")
        if line["view"] not in VIEWS:
            raise DatasheetError(f"{where}: unknown view {line['view']!r}")
        if not line["run"].strip():
            raise DatasheetError(f"{where}: no run named")
        if (figure.key, line["corner"]) in seen:
            raise DatasheetError(f"{where}: {figure.key} at {line['corner']} repeated")
        seen.add((figure.key, line["corner"]))
        rows.append(Record(figure.key, line["corner"], value, line["unit"], line["view"], line["run"]))
    if not rows:
        raise DatasheetError(f"{path}: no records")
    views = {row.view for row in rows}
    if len(views) != 1:
        raise DatasheetError(f"{path}: records of several views ({', '.join(sorted(views))})")
    return rows


# Summarize

def extremes(values):
    """Least and greatest of (corner, value) pairs, the first corner winning a tie."""
    values = list(values)
    if not values:
        raise DatasheetError("no value to pick from")
    least = greatest = values[0]
    for corner, value in values[1:]:
        if value < least[1]:
            least = (corner, value)
        if value > greatest[1]:
            greatest = (corner, value)
    return least, greatest


def view_figures(view):
    """Figures of the results page that a table of the view must hold at every corner."""
    benches = ("model",) if view == "model" else RECORDED_BENCHES
    return [figure.key for figure in FIGURES if figure.key.split(".")[0] in benches]


def check_complete(rows, path):
    """Refuse a table that lacks one of its view's figures at a corner, or holds another view's."""
    view = rows[0].view
    held = {(row.figure, row.corner) for row in rows}
    required = view_figures(view)
    missing = {}
    for key in required:
        corners = [corner for corner in CORNERS if (key, corner) not in held]
        if corners:
            missing[key] = f"{key} at {', '.join(corners)}"
    if missing:
        listed = list(missing.values())
        more = f" and {len(listed) - 3} more figures" if len(listed) > 3 else ""
        raise DatasheetError(f"{path}: the {view} table has no {'; no '.join(listed[:3])}{more}")
    allowed = set(required) | ({figure.key for figure in MODEL_PARAMETERS} if view == "model" else set())
    foreign = sorted({row.figure for row in rows} - allowed)
    if foreign:
        raise DatasheetError(f"{path}: {', '.join(foreign)} belongs to no table of the {view} view")


def summarize(rows):
    """Least, typical and greatest value of each figure over the corners, in table order."""
    by_figure = {}
    for row in rows:
        by_figure.setdefault(row.figure, {})[row.corner] = row
    summaries = []
    for figure in FIGURES:
        if figure.key not in by_figure:
            continue
        corners = by_figure[figure.key]
        missing = [corner for corner in CORNERS if corner not in corners]
        if missing:
            raise DatasheetError(f"{figure.key} has no value at {', '.join(missing)}")
        least, greatest = extremes((corner, corners[corner].value) for corner in CORNERS)
        runs = list(dict.fromkeys(corners[corner].run for corner in CORNERS))
        summaries.append(Summary(figure.key, figure.unit, least[1], least[0], corners["tt"].value,
                                 greatest[1], greatest[0], ", ".join(runs),
                                 tuple((corner, corners[corner].value) for corner in CORNERS)))
    return summaries


# Limits

def spec_rows(config=CONFIG):
    """Rows of a signoff configuration and of the files that it includes."""
    config = Path(config)
    if not config.is_file():
        raise DatasheetError(f"{config}: no such configuration")
    try:
        data = tomllib.loads(config.read_text())
        rows = list(data.get("spec", []))
        if "include" in data:
            rows += tomllib.loads((ROOT / data["include"]).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{config}: {error}") from None
    return rows


def bound_text(row, unit):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}"
    if low is not None:
        return f"at least {low:g} {unit}"
    if high is not None:
        return f"at most {high:g} {unit}"
    return None


def binding_bound(rows, key, side):
    """The binding min or max of a figure, for the limit line of a plot."""
    bounds = [row[side] for row in rows
              if row.get("figure") == key and side in row and not row.get("stretch")]
    if not bounds:
        raise DatasheetError(f"no binding {side} for {key} in the signoff configuration")
    return max(bounds) if side == "min" else min(bounds)


def binding_rows(rows):
    """The bounds of each figure that gate, as (min, max, corners) with corners None for every corner."""
    bounds = {}
    for row in rows:
        figure = FIGURE.get(row.get("figure"))
        if figure is None or row.get("stretch") or ("min" not in row and "max" not in row):
            continue

        # A row over samples without a statistic holds every sample, which only the least can show
        if row.get("samples") and row.get("statistic") != figure.statistic and not (
                row.get("statistic") is None and figure.statistic == "least" and "max" not in row):
            raise DatasheetError(f"row {row.get('name')} bounds {figure.key} over its samples, "
                                 f"which the datasheet's {figure.statistic or 'single value'} cannot judge")
        bounds.setdefault(figure.key, []).append((row.get("min"), row.get("max"), row.get("corners")))
    return bounds


def fails(bounds, value, corner):
    for low, high, corners in bounds:
        if corners is not None and corner not in corners:
            continue
        if (low is not None and value < low) or (high is not None and value > high):
            return True
    return False


def limit_texts(rows):
    """Limit of each figure in words, the binding bound first and a stretch bound after it."""
    binding, stretch, reported = {}, {}, set()
    for row in rows:
        figure = FIGURE.get(row.get("figure"))
        if figure is None:
            continue
        text = bound_text(row, figure.unit)
        if text is None:
            reported.add(figure.key)
        elif row.get("stretch"):
            stretch[figure.key] = text
        elif row.get("corners") == ["tt"]:
            binding.setdefault(figure.key, f"{text} at tt")
        else:
            binding[figure.key] = text
    texts = {}
    for figure in FIGURES:
        parts = []
        if figure.key in binding:
            parts.append(binding[figure.key])
        if figure.key in stretch:
            parts.append(f"stretch {stretch[figure.key]}")
        if parts:
            texts[figure.key] = ", ".join(parts)
        elif figure.key in reported:
            texts[figure.key] = "reported"
        else:
            texts[figure.key] = "none"
    return texts


# Results page

VIEW_TITLES = {
    "schematic": "Schematic",
    "extracted": "Extracted",
    "model": "Model",
}

VIEW_TEXT = {
    "schematic": "Every block is its schematic, which carries no wire load because it is also the "
                 "reference for LVS. The wires between the blocks and out to the inductors carry the "
                 "PDK's wire-load estimates.",
    "extracted": "The bias block, the LNA core, the mixer core and the IF buffer are their drawn layouts, "
                 "extracted with capacitance only. The inductors, the mixer's coupling and tank parts and "
                 "the wires between the blocks are as in the schematic view. CI judges every row on this view.",
    "model": "The Python model composes the block simulations at each corner, so its figures are "
             "estimates. Its noise figure comes from .noise at frozen LO phases. Its table was recorded "
             "on the fourth release's circuit, with the mixer core alone extracted.",
}


FAILED = "fails the limit"


def cell(summary, value, corner=None, failed=False):
    figure = FIGURE[summary.figure]
    text = f"{format_value(value, figure.digits)} {summary.unit}"
    if corner:
        text = f"{text} ({corner})"
    return f"{text}, {FAILED}" if failed else text


def judged_cells(summary, bounds):
    """Least, typical and greatest cells, each marked where its value fails a bound at its corner.

    A failing corner that no cell shows is named in the limit cell, so that no failure goes unmarked.
    """
    shown = ((summary.least, summary.least_corner, True), (summary.typical, "tt", False),
             (summary.greatest, summary.greatest_corner, True))
    cells = [cell(summary, value, corner if named else None, fails(bounds, value, corner))
             for value, corner, named in shown]
    unshown = [corner for corner, value in summary.values
               if fails(bounds, value, corner) and corner not in {corner for _, corner, _ in shown}]
    return cells, unshown


def results_page(tables, limits, sources, bounds):
    names = [str(source) for source in sources]
    listed = names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"
    lines = [
        f".. Generated by {RESULTS_RUN} (python3 -m macwin.datasheet results) from",
        f"   {listed}. Do not edit.",
        "",
    ]
    for view, summaries in tables:
        title = VIEW_TITLES[view]
        lines += [title, "~" * len(title), "", textwrap.fill(VIEW_TEXT[view], 78), "",
                  ".. list-table::", "   :header-rows: 1", ""]
        lines += [f"   * - {header}" if index == 0 else f"     - {header}" for index, header in
                  enumerate(("Figure", "Least", "Typical (tt)", "Greatest", "Limit", "Run"))]
        for summary in summaries:
            cells, unshown = judged_cells(summary, bounds.get(summary.figure, []))
            limit = limits[summary.figure]
            if unshown:
                limit = f"{limit}, {FAILED} at {', '.join(unshown)}"
            fields = (FIGURE[summary.figure].about, *cells, limit, f"``{summary.run}``")
            lines += [f"   * - {field}" if index == 0 else f"     - {field}" for index, field in enumerate(fields)]
        lines.append("")
    return "\n".join(lines)


def results(output, paths, config=CONFIG):
    tables = []
    for path in paths:
        rows = read_records(path)
        view = rows[0].view
        if any(view == seen for seen, _ in tables):
            raise DatasheetError(f"{path}: a second table of the {view} view")
        check_complete(rows, path)
        tables.append((view, summarize(rows)))
        print(f"datasheet: {path}, {view} view, {len(tables[-1][1])} figures", flush=True)
    tables.sort(key=lambda table: VIEWS.index(table[0]))
    spec = spec_rows(config)
    bounds = binding_rows(spec)
    page = results_page(tables, limit_texts(spec), paths, bounds)

    # Report each failing figure, which the page marks
    for view, summaries in tables:
        for summary in summaries:
            failing = [corner for corner, value in summary.values
                       if fails(bounds.get(summary.figure, []), value, corner)]
            if failing:
                print(f"datasheet: {view} {summary.figure} fails its limit at {', '.join(failing)}", flush=True)
    Path(output).write_text(page)
    print(f"datasheet: wrote {output}", flush=True)


# Plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, output, run, module="macwin.datasheet"):
    import io

    from PIL import Image, PngImagePlugin

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)

    # Quantize to a palette, which keeps a committed plot near 15 kB instead of 70 kB
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    text = PngImagePlugin.PngInfo()
    text.add_text("Comment", f"Generated by {run} (python3 -m {module}). Do not edit.")
    image.save(output, optimize=True, pnginfo=text)
    print(f"{module.split('.')[-1]}: wrote {output}", flush=True)


def reflection_curve_db(impedance, reference=100.0):
    import skrf

    impedance = np.asarray(impedance, dtype=complex)
    s11 = skrf.network.z2s(impedance.reshape(-1, 1, 1), z0=reference)[:, 0, 0]
    return 20.0 * np.log10(np.maximum(np.abs(s11), 1e-15))


def s11_plot(runs, output, band=(2.3e9, 2.5e9)):
    """S11 of both modes at every corner, each curve checked against its run's printed worst."""
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.4), sharey=True)
    views = set()
    for axis, mode in zip(axes, MODES):
        for corner in CORNERS:
            folder = Path(runs) / "spec" / "s11" / corner
            views.add(run_view(folder))
            table = read_table(folder / f"s11_{mode}.txt")
            frequency = table["frequency"]
            impedance = ((table["real(vin)"] + 1j * table["imag(vin)"])
                         / (table["real(iin)"] + 1j * table["imag(iin)"]))
            curve = reflection_curve_db(impedance)
            inside = (frequency >= band[0]) & (frequency <= band[1])
            printed = records.pick(records.read_figures(folder), f"s11_{mode}_db", folder)
            if abs(np.max(curve[inside]) - printed) > 0.01:
                raise DatasheetError(f"{folder}: curve's worst {np.max(curve[inside]):.3f} dB against "
                                     f"the printed {printed:.3f} dB")
            axis.plot(frequency / 1e9, curve, linewidth=1.2, label=corner)
        axis.axvspan(band[0] / 1e9, band[1] / 1e9, color="0.9", zorder=0)
        axis.axhline(binding_bound(spec_rows(), f"s11.s11_{mode}_db", "max"),
                     color="0.3", linestyle="--", linewidth=0.8)
        axis.set_title(f"S11, {MODES[mode]}")
        axis.set_xlabel("Frequency (GHz)")
        axis.grid(True, alpha=0.3)
    if len(views) != 1:
        raise DatasheetError(f"{runs}: runs of both views")
    figure.suptitle(f"{views.pop().capitalize()} core", fontsize=10)
    axes[0].set_ylabel("S11, 100 ohm differential (dB)")
    axes[0].legend(fontsize=8)
    save(figure, output, RECORDS_RUN)


def corner_values(rows, figure):
    values = {row.corner: row.value for row in rows if row.figure == figure}
    missing = [corner for corner in CORNERS if corner not in values]
    if missing:
        raise DatasheetError(f"{figure} has no value at {', '.join(missing)}")
    return [values[corner] for corner in CORNERS]


def gain_plot(tables, output, model=None):
    """Conversion gain of both modes over the corners in each view."""
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    views = [(rows[0].view, rows, {mode: f"conversion.gain_{mode}_db" for mode in MODES}) for rows in tables]
    if model is not None:
        views.append(("model", model, MODEL_GAINS))
    styles = {"schematic": ("o", "tab:blue"), "extracted": ("s", "tab:orange"), "model": ("^", "tab:green")}
    positions = np.arange(len(CORNERS))
    for view, rows, figures in views:
        if any(row.view != view for row in rows):
            raise DatasheetError(f"the {view} table holds records of another view")
        marker, color = styles[view]
        for mode, line in (("hg", "-"), ("lg", "--")):
            axes.plot(positions, corner_values(rows, figures[mode]), linestyle=line, marker=marker,
                      color=color, label=f"{view}, {MODES[mode]}")
    limit = binding_bound(spec_rows(), "conversion.gain_hg_db", "min")
    axes.axhline(limit, color="0.3", linestyle=":", linewidth=0.8, label=f"limit, high gain ({limit:g} dB)")
    axes.set_xticks(positions, CORNERS)
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_title("Conversion gain over the corners")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    save(figure, output, PLOTS_RUN if model is not None else RESULTS_RUN)


def noise_plot(model, output, figures=MODEL_NOISE):
    """The model's noise figures over the corners."""
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    positions = np.arange(len(CORNERS))
    for key in figures:
        axes.plot(positions, corner_values(model, key), marker="^", label=FIGURE[key].about)
    limit = binding_bound(spec_rows(), "model.nf_dsb_db", "max")
    axes.axhline(limit, color="0.3", linestyle="--", linewidth=0.8, label=f"limit, high gain ({limit:g} dB)")
    axes.set_xticks(positions, CORNERS)
    axes.set_ylabel("Noise figure (dB)")
    axes.set_title("Noise figure over the corners, model")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, output, PLOTS_RUN)


def read_compression(path):
    """Gain over input power by mode, from a table of mode, input_dbm and gain_db."""
    numbers, header, lines = table_lines(path)
    if [name.strip() for name in header] != ["mode", "input_dbm", "gain_db"]:
        raise DatasheetError(f"{path}: the header must be mode,input_dbm,gain_db, not {','.join(header)}")
    curves = {}
    for number, fields in zip(numbers, lines):
        where = f"{path}:{number}"
        if len(fields) != 3:
            raise DatasheetError(f"{where}: {len(fields)} fields, not 3")
        mode = fields[0].strip()
        if mode not in MODES:
            raise DatasheetError(f"{where}: unknown mode {mode!r}")
        try:
            point = (float(fields[1]), float(fields[2]))
        except ValueError:
            raise DatasheetError(f"{where}: not a number: {','.join(fields)}") from None
        if not all(math.isfinite(value) for value in point):
            raise DatasheetError(f"{where}: not finite: {','.join(fields)}")
        curves.setdefault(mode, []).append(point)
    if "lg" not in curves:
        raise DatasheetError(f"{path}: no low-gain points")
    for mode, points in curves.items():
        inputs = [point[0] for point in points]
        if len(points) < 2 or any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
            raise DatasheetError(f"{path}: the {MODES[mode]} input powers must be two or more and rise")
    return curves


def compression_plot(path, output):
    plt = pyplot()
    curves = read_compression(path)
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for mode in MODES:
        if mode in curves:
            inputs, gains = zip(*curves[mode])
            axes.plot(inputs, gains, marker=".", label=MODES[mode])
    axes.set_xlabel("Input power at the RF pins, 100 ohm (dBm)")
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_title("Gain compression, model")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, output, PLOTS_RUN)
    return curves


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m macwin.datasheet")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("collect", help="gather one view's recorded figures into a table")
    command.add_argument("view", choices=("schematic", "extracted"))
    command.add_argument("runs")
    command.add_argument("output")
    command = commands.add_parser("results", help="write the result tables of the datasheet")
    command.add_argument("output")
    command.add_argument("tables", nargs="+")
    command = commands.add_parser("s11", help="plot S11 from the s11 runs")
    command.add_argument("runs")
    command.add_argument("output")
    command = commands.add_parser("gain", help="plot the conversion gain over the corners")
    command.add_argument("output")
    command.add_argument("tables", nargs="+")
    command.add_argument("--model")
    command = commands.add_parser("noise", help="plot the model's noise figure over the corners")
    command.add_argument("output")
    command.add_argument("model")
    command = commands.add_parser("compression", help="plot the model's gain compression")
    command.add_argument("output")
    command.add_argument("table")
    options = parser.parse_args(argv)

    try:
        if options.command == "collect":
            rows = collect(options.view, options.runs)
            checked = check_against_rows(rows, options.runs)
            print(f"datasheet: {checked} figures agree with the rows that signoff printed", flush=True)
            write_records(options.output, options.view, rows)
            print(f"datasheet: wrote {options.output}, {len(rows)} records", flush=True)
        elif options.command == "results":
            results(options.output, options.tables)
        elif options.command == "s11":
            s11_plot(options.runs, options.output)
        elif options.command == "gain":
            model = read_records(options.model) if options.model else None
            gain_plot([read_records(path) for path in options.tables], options.output, model)
        elif options.command == "noise":
            noise_plot(read_records(options.model), options.output)
        elif options.command == "compression":
            compression_plot(options.table, options.output)
    except (DatasheetError, MeasurementError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
