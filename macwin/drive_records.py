"""LO drive and compression records"""

import argparse
import math
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

from macwin import datasheet
from macwin.model_records import (
    COMPRESSION_DBM, CORNERS, IF_HZ, MODES, RECORDS, RF_HZ, RecordError, Run, check_level_point,
    check_setting, compression_runs, emf_amplitude, figure, level_name, only_folder, read_point, simulate,
    transistor_1db_dbm)

LEVEL_DBM = -40

# LO drives as (peak differential mV, edge ps)
DRIVES = ((320, 50), (400, 50), (500, 50), (400, 100))
SPREAD_DRIVES = ((320, 50), (500, 50))
EDGE_DRIVES = ((400, 50), (400, 100))

# Aims
SPREAD_AIM_DB = 1.0
P1DB_TARGET_DBM = -14.0

DriveRow = namedtuple("DriveRow", "corner mode lo_mv edge_ps gain_db run failure")
CompressionRow = namedtuple("CompressionRow", "corner mode p1db_dbm level_dbm input_dbm gain_db run failure")

Record = namedtuple("Record", "make runs table row about")
RECORD = {
    "lo_drive": Record("make lo_drive", RECORDS / "lo_drive", Path("doc/records/lo_drive.csv"), DriveRow,
                       f"conversion gain at {LEVEL_DBM} dBm and 2.4 GHz against the 2.3 GHz LO, over the LO's "
                       "peak differential drive (lo_mv) and edge (edge_ps)"),
    "compression": Record("make compression", RECORDS / "compression",
                          Path("doc/records/compression_transistor.csv"), CompressionRow,
                          "conversion gain over the available RF level (level_dbm) at 2.4 GHz against the "
                          "2.3 GHz LO, with the input P1dB at the RF pins of each corner and mode"),
}


# Runs

def drive_run(corner, mode, lo_mv, edge_ps):
    return Run(f"{corner}_{mode}_{lo_mv}mv_{edge_ps}ps", "conversion_point",
               {"tone": emf_amplitude(LEVEL_DBM), "high_gain": int(mode == "hg"),
                "lo_peak": lo_mv / 1e3, "lo_edge": edge_ps * 1e-12}, corner)


def level_run(corner, mode, level):
    name = f"compression_{mode}_{level_name(level)}"
    run = next(run for run in compression_runs(corner) if run.name == name)
    return run._replace(name=f"{corner}_{name}")


def planned_runs(record):
    if record == "lo_drive":
        return [drive_run(corner, mode, *drive) for corner in CORNERS for mode in MODES for drive in DRIVES]
    return [level_run(corner, mode, level) for corner in CORNERS for mode in MODES for level in COMPRESSION_DBM[mode]]


def run_point(run, root):
    return read_point(run, only_folder(Path(root) / run.name / "spec" / run.bench))


# Rows from the runs

def lo_drive_rows(root):
    rows = []
    for corner in CORNERS:
        for mode in MODES:
            for lo_mv, edge_ps in DRIVES:
                point = run_point(drive_run(corner, mode, lo_mv, edge_ps), root)
                gain = None
                if point.failure is None:
                    check_level_point(point, mode, LEVEL_DBM)
                    check_setting(point, "lo_ghz", (RF_HZ - IF_HZ) / 1e9, 1e-6)
                    check_setting(point, "lo_mv", lo_mv, 1e-3)
                    check_setting(point, "lo_edge_ps", edge_ps, 1e-3)
                    gain = figure(point, "gain_db")
                rows.append(DriveRow(corner, mode, lo_mv, edge_ps, gain, str(point.folder), point.failure))
    return rows


def compression_rows(root):
    rows = []
    for corner in CORNERS:
        for mode in MODES:
            sweep = []
            for level in COMPRESSION_DBM[mode]:
                point = run_point(level_run(corner, mode, level), root)
                check_level_point(point, mode, level)
                measured = [None, None] if point.failure else [figure(point, "input_dbm"), figure(point, "gain_db")]
                sweep.append(CompressionRow(corner, mode, None, level, *measured, str(point.folder), point.failure))
            try:
                p1db = p1db_dbm(sweep)
            except RecordError:
                p1db = None
            rows += [row._replace(p1db_dbm=p1db) for row in sweep]
    return rows


# Compression point

def p1db_dbm(sweep):
    """Input P1dB at the RF pins of one corner and mode, refused unless the sweep brackets it."""
    first = sweep[0]
    if first.failure is not None:
        raise RecordError(f"{first.corner} {MODES[first.mode]}: the small-signal run failed ({first.failure})")
    passed = [row for row in sweep if row.failure is None]
    found = transistor_1db_dbm([(row.input_dbm, row.gain_db) for row in passed])
    if found is None:
        drop = first.gain_db - min(row.gain_db for row in passed)
        raise RecordError(f"{first.corner} {MODES[first.mode]}: the sweep compresses {drop:.2f} dB at most, "
                          f"up to {passed[-1].input_dbm:.2f} dBm, short of 1 dB")

    # A failed run below the bracket would hide the real crossing
    above = next(row for row in passed if row.gain_db <= first.gain_db - 1.0)
    failed = [row.level_dbm for row in sweep if row.failure is not None and row.level_dbm < above.level_dbm]
    if failed:
        raise RecordError(f"{first.corner} {MODES[first.mode]}: the run at {failed[0]:g} dBm failed below the "
                          "1 dB point, so the sweep does not bracket it")
    return found


# Table

def commit():
    """The checked-out commit, marked where tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


def cell(value):
    if value is None:
        return ""
    return f"{value:.4f}" if isinstance(value, float) else str(value)


def write_table(path, record, rows, at=None):
    datasheet.write_table(
        path, f"Generated by {RECORD[record].make} (python3 -m macwin.drive_records write {record}) at "
        f"{at or commit()} from signoff sim runs on the extracted core: {RECORD[record].about}. Do not edit.",
        RECORD[record].row._fields, [[cell(value) for value in row] for row in rows])
    try:
        read_table(path, record)
    except RecordError as error:
        raise RecordError(f"the written table does not read back: {error}") from None


def read_table(path, record):
    """Rows of a record's table, refused whole if a line is missing or garbled."""
    row_type = RECORD[record].row
    try:
        numbers, header, lines = datasheet.table_lines(path)
    except datasheet.DatasheetError as error:
        raise RecordError(str(error)) from None
    if header != list(row_type._fields):
        raise RecordError(f"{path}: the header must be {','.join(row_type._fields)}, not {','.join(header)}")
    rows = [parse_row(row_type, fields, f"{path}:{number}") for number, fields in zip(numbers, lines)]
    if not rows:
        raise RecordError(f"{path}: no rows")
    if record == "compression":
        for corner, mode in {(row.corner, row.mode) for row in rows}:
            if len({row.p1db_dbm for row in rows if (row.corner, row.mode) == (corner, mode)}) != 1:
                raise RecordError(f"{path}: more than one P1dB at {corner} in {MODES[mode]}")
    return rows


def parse_row(row_type, fields, where):
    if len(fields) != len(row_type._fields):
        raise RecordError(f"{where}: {len(fields)} fields under {len(row_type._fields)} names")
    line = dict(zip(row_type._fields, fields))
    if line["corner"] not in CORNERS:
        raise RecordError(f"{where}: unknown corner {line['corner']!r}")
    if line["mode"] not in MODES:
        raise RecordError(f"{where}: unknown mode {line['mode']!r}")
    if not line["run"].strip():
        raise RecordError(f"{where}: no run folder named")
    failure = line["failure"].strip() or None
    values = {"corner": line["corner"], "mode": line["mode"], "run": line["run"], "failure": failure}
    for name in row_type._fields:
        if name in values:
            continue
        text = line[name].strip()
        if not text:
            # Only a failed run lacks its figures, and only a sweep without a P1dB lacks that
            if name != "p1db_dbm" and failure is None:
                raise RecordError(f"{where}: no {name}, yet the run did not fail")
            values[name] = None
            continue
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{where}: {name} {text!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{where}: {name} {text!r} is not finite")
        values[name] = int(value) if name in ("lo_mv", "edge_ps") else value
    return row_type(**values)


# Summaries

def number(value, digits=2, signed=False):
    if value is None:
        return "none"
    return f"{value:+.{digits}f}" if signed else f"{value:.{digits}f}"


def text_table(header, rows):
    widths = [max(len(str(row[index])) for row in [header, *rows]) for index in range(len(header))]
    return ["  ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip()
            for row in [header, *rows]]


def lo_drive_summary(rows):
    """Lines of the LO drive summary and the number of failed or missing runs."""
    gains = {(row.corner, row.mode, row.lo_mv, row.edge_ps): row.gain_db for row in rows}
    failures = [f"{row.run} failed: {row.failure}" for row in rows if row.failure is not None]
    table = []
    missed = []
    for corner in CORNERS:
        for mode in MODES:
            cells = []
            for drive in DRIVES:
                if (corner, mode, *drive) not in gains:
                    failures.append(f"{corner} {MODES[mode]} at {drive[0]} mV with {drive[1]} ps edges: no run")
                    cells.append("missing")
                else:
                    gain = gains[(corner, mode, *drive)]
                    cells.append("failed" if gain is None else number(gain))
            low, high = (gains.get((corner, mode, *drive)) for drive in SPREAD_DRIVES)
            fast, slow = (gains.get((corner, mode, *drive)) for drive in EDGE_DRIVES)
            spread = None if low is None or high is None else high - low
            verdict = "-"
            if mode == "hg":
                verdict = "none" if spread is None else "meets" if abs(spread) <= SPREAD_AIM_DB else "misses"
                if verdict != "meets":
                    missed.append(corner)
            cost = None if fast is None or slow is None else fast - slow
            table.append([corner, MODES[mode], *cells, number(spread, signed=True), verdict, number(cost, signed=True)])
    header = ["Corner", "Mode", *(f"{lo_mv} mV {edge_ps} ps" for lo_mv, edge_ps in DRIVES),
              "Spread 320-500 mV", f"Aim {SPREAD_AIM_DB:g} dB", "Cost of 100 ps"]
    lines = ["Conversion gain (dB) over the LO drive, RF -40 dBm at 2.4 GHz, LO 2.3 GHz", ""]
    lines += text_table(header, table) + [""]
    lines.append(f"High-gain spread from 320 to 500 mV against the aim of within {SPREAD_AIM_DB:g} dB: "
                 + (f"misses at {', '.join(missed)}" if missed else "meets it at every corner"))
    return lines + failures, len(failures)


def compression_summary(rows):
    """Lines of the compression summary and the number of failed runs and P1dB points."""
    lines = ["Input P1dB (dBm) at the RF pins, RF at 2.4 GHz, LO 2.3 GHz", ""]
    table = []
    failures = [f"{row.run} failed: {row.failure}" for row in rows if row.failure is not None]
    missed = []
    for corner in CORNERS:
        found = {}
        for mode in MODES:
            sweep = sorted((row for row in rows if (row.corner, row.mode) == (corner, mode)),
                           key=lambda row: row.level_dbm)
            if not sweep:
                failures.append(f"{corner} {MODES[mode]}: no points")
                found[mode] = None
                continue
            try:
                found[mode] = p1db_dbm(sweep)
            except RecordError as error:
                failures.append(str(error))
                found[mode] = None
            stored = sweep[0].p1db_dbm
            if (stored is None) != (found[mode] is None) or stored is not None and abs(stored - found[mode]) > 0.005:
                raise RecordError(f"{corner} {MODES[mode]}: the table's P1dB {number(sweep[0].p1db_dbm)} is not "
                                  f"the points' {number(found[mode])}")
        low_gain = found["lg"]
        verdict = "none" if low_gain is None else "meets" if low_gain >= P1DB_TARGET_DBM else "misses"
        if verdict != "meets":
            missed.append(corner)
        table.append([corner, number(found["hg"]), number(low_gain), verdict])
    lines += text_table(["Corner", "High gain", "Low gain", f"Low gain against {P1DB_TARGET_DBM:g} dBm"], table)
    lines += ["", f"Low-gain input P1dB of {P1DB_TARGET_DBM:g} dBm or more at every corner: "
              + (f"misses at {', '.join(missed)}" if missed else "met")]
    return lines + failures, len(failures)


SUMMARY = {"lo_drive": lo_drive_summary, "compression": compression_summary}
ROWS = {"lo_drive": lo_drive_rows, "compression": compression_rows}


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m macwin.drive_records")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("simulate", help="run a record's conversion points")
    command.add_argument("record", choices=RECORD)
    command.add_argument("-j", dest="cores", type=int, default=2)
    command = commands.add_parser("write", help="write a record's table from its finished runs")
    command.add_argument("record", choices=RECORD)
    command = commands.add_parser("summary", help="print the summary of a record's table")
    command.add_argument("record", choices=RECORD)
    command.add_argument("table", type=Path)
    options = parser.parse_args(argv)
    record = RECORD[options.record]
    program = f"drive_records {options.record}"

    try:
        if options.command == "simulate":
            runs = planned_runs(options.record)
            print(f"{program}: {len(runs)} runs, {options.cores} at a time", flush=True)
            failed = simulate(runs, options.cores, record.runs, program)
            print(f"{program}: {failed} of {len(runs)} signoff sim runs exited non-zero", flush=True)
            return 0
        if options.command == "write":
            rows = ROWS[options.record](record.runs)
            write_table(record.table, options.record, rows)
            print(f"{program}: wrote {record.table}", flush=True)
            table = record.table
        else:
            table = options.table
        lines, failed = SUMMARY[options.record](read_table(table, options.record))
    except (RecordError, MeasurementError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines), flush=True)
    if failed:
        print(f"{program}: {failed} failures, and the table lists the failed runs", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
