"""Record tables

`python3 -m macwin.records RECORD FOLDER...` reads the figures that a record
bench's post printed in each run folder and prints them as a Markdown table,
one row a run.
"""

import math
import re
import sys
from pathlib import Path

from macwin.measure import MeasurementError

FIGURE = re.compile(r"^(\w+) = (\S+)$")

# Isolation closer to the floor than this is quoted as a bound
FLOOR_MARGIN_DB = 10.0


def read_figures(folder):
    log = Path(folder) / "post.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no post log")
    return printed_figures(log)


def printed_figures(log):
    """The "name = value" lines of a log, refused if it has none or a value is no number."""
    log = Path(log)
    if not log.is_file():
        raise MeasurementError(f"{log}: no such log")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{log}: not a number: {line.strip()}") from None
    if not figures:
        raise MeasurementError(f"{log}: no figure, so the run failed")
    return figures


def pick(figures, name, folder):
    if name not in figures:
        raise MeasurementError(f"{folder}: no figure {name}")
    return figures[name]


def isolation_floor_rows(folder):
    figures = read_figures(folder)
    isolation = pick(figures, "lo_rf_isolation_bench_db", folder)
    floor = pick(figures, "floor_bench_db", folder)
    if floor - isolation < FLOOR_MARGIN_DB:
        # Add the numerical error to the leak as a worst case
        bound = -20.0 * math.log10(10.0 ** (-isolation / 20.0) + 10.0 ** (-floor / 20.0))
        quoted = f"at least {math.floor(bound):.0f} dB"
    else:
        quoted = f"{isolation:.1f} dB"
    return [Path(folder).name, f"{isolation:.2f}",
            f"{pick(figures, 'lo_rf_isolation_tighter_db', folder):.2f}",
            f"{floor:.1f}", f"{pick(figures, 'floor_tight_db', folder):.1f}", f"{floor - isolation:.1f}", quoted]


ISOLATION_FLOOR_HEADER = [
    "Run", "Isolation (dB)", "Isolation, tightest (dB)", "Floor (dB)", "Floor, tight (dB)",
    "Margin (dB)", "Quoted as"]


def impedance(figures, mode, folder):
    real = pick(figures, f"zin_{mode}_real_ohm", folder)
    imaginary = pick(figures, f"zin_{mode}_imag_ohm", folder)
    return f"{real:.1f} {'+' if imaginary >= 0 else '-'} j{abs(imaginary):.1f}"


def s11_pads_rows(folder):
    """One run of the input match: its corner and pad capacitance from the folder's name."""
    match = re.fullmatch(r"(\w+?)_pad_(\w+)", Path(folder).name)
    if not match:
        raise MeasurementError(f"{folder}: no corner and pad capacitance in the folder's name")
    figures = read_figures(folder)
    return [match.group(1), match.group(2).replace("f", " fF") if match.group(2) != "0" else "0",
            f"{pick(figures, 's11_hg_db', folder):.1f}", f"{pick(figures, 's11_lg_db', folder):.1f}",
            impedance(figures, "hg", folder), impedance(figures, "lg", folder)]


S11_PADS_HEADER = ["Corner", "Pad a pin", "S11, high gain (dB)", "S11, low gain (dB)",
                   "Zin at 2.4 GHz, high gain (ohm)", "Zin at 2.4 GHz, low gain (ohm)"]

RECORDS = {
    "isolation_floor": (ISOLATION_FLOOR_HEADER, isolation_floor_rows),
    "s11_pads": (S11_PADS_HEADER, s11_pads_rows),
}


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2 or argv[0] not in RECORDS:
        print(f"usage: python3 -m macwin.records {{{','.join(RECORDS)}}} FOLDER...", file=sys.stderr)
        return 2
    header, make_row = RECORDS[argv[0]]
    print(f"records {argv[0]}: reading {len(argv) - 1} run folders", file=sys.stderr)
    try:
        rows = [make_row(folder) for folder in argv[1:]]
    except MeasurementError as error:
        print(f"records {argv[0]}: {error}", file=sys.stderr)
        return 1
    print(table(header, rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
