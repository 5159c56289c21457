"""Crossing runs

`python3 -m macwin.crossings [-j CORES]` runs each block's shortest bench at
every corner that benches/crossings.toml adds to the locked ones, then
writes the table of figures, limits and results to build/crossings.rst.
`--collect` writes the table from the last runs without simulating.
"""

import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

from macwin import records
from macwin.measure import MeasurementError

CONFIG = Path("benches/crossings.toml")
LIMITS = Path("signoff/macwin.limits.toml")
TABLE = Path("build/crossings.rst")
BENCHES = ("startup", "s11", "cmfb", "conversion", "bias_headroom")

# Figures that go in the table, in order, under each bench
FIGURES = {
    "startup": ("iref_ua", "quad_proxy_fast_ma", "supply_fast_ma"),
    "s11": ("s11_hg_db", "s11_lg_db"),
    "cmfb": ("phase_margin_deg", "loop_gain_dc_db"),
    "conversion": ("gain_hg_db", "gain_lg_db", "gain_step_db", "power_hg_mw",
                   "quad_proxy_hg_ma", "quad_vds_min_hg_mv", "quad_vds_min_lg_mv", "margin_needed_mv",
                   "load_margin_hg_mv", "load_margin_lg_mv", "quad_margin_hg_mv", "quad_margin_lg_mv"),
    "bias_headroom": ("iref_ua", "margin_min_mv", "degen_margin_mv", "shift_sink_margin_mv", "gm_quad_margin_mv",
                      "gm_finger_margin_mv"),
}

# Design targets that no locked row holds
TARGETS = {
    "startup.quad_proxy_fast_ma": (0.5, 1.1),
    "conversion.quad_proxy_hg_ma": (0.5, 1.1),
    "bias_headroom.margin_min_mv": (100, None),
}

# Saturation margins held to half the low-gain IF swing plus the guard, which the same run prints
MARGIN_TARGETS = ("load_margin_hg_mv", "load_margin_lg_mv", "quad_margin_hg_mv", "quad_margin_lg_mv")
MARGIN_NEEDED = "margin_needed_mv"


def crossing_names():
    return [corner["name"] for corner in tomllib.loads(CONFIG.read_text()).get("corner", [])]


def binding_limits():
    """Limits of the rows that hold at every corner, by figure."""
    limits = {}
    for row in tomllib.loads(LIMITS.read_text()).get("spec", []):
        if row.get("stretch") or "samples" in row:
            continue
        if "corners" in row:
            limits.setdefault(row["figure"], (row.get("min"), row.get("max"), "tt only"))
        else:
            limits[row["figure"]] = (row.get("min"), row.get("max"), None)
    return limits


def folder(bench):
    return Path(f"build/signoff/crossings.{bench}")


def simulate(crossings, cores):
    for bench in BENCHES:
        print(f"crossings: {bench} at {len(crossings)} crossings", flush=True)
        command = ["signoff", "sim", str(CONFIG), bench, "--corner", ",".join(crossings),
                   "-j", str(cores), "--out", str(folder(bench))]
        status = subprocess.run(command).returncode
        if status != 0:
            print(f"crossings: signoff sim {bench} exited with status {status}", flush=True)


def read_figures(bench, crossing):
    """Figures of one run, none where the run left no readable post log."""
    try:
        return records.read_figures(folder(bench) / "spec" / bench / crossing)
    except MeasurementError as error:
        print(f"crossings: {error}", flush=True)
        return {}


def describe(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    return f"<= {high:g}"


def judge(value, low, high):
    if value is None:
        return "FAIL (no value)"
    if (low is not None and value < low) or (high is not None and value > high):
        return "FAIL"
    return "pass"


def rows(crossings):
    limits = binding_limits()
    for crossing in crossings:
        for bench in BENCHES:
            figures = read_figures(bench, crossing)
            for name in FIGURES[bench]:
                key = f"{bench}.{name}"
                value = figures.get(name)
                text = "no value" if value is None else f"{value:.4g}"
                if key in limits and limits[key][2] is None:
                    low, high, _ = limits[key]
                    yield crossing, bench, name, text, describe(low, high), judge(value, low, high)
                elif key in limits:
                    low, high, scope = limits[key]
                    yield crossing, bench, name, text, f"{describe(low, high)} ({scope})", "reported"
                elif key in TARGETS:
                    low, high = TARGETS[key]
                    result = judge(value, low, high)
                    yield crossing, bench, name, text, f"{describe(low, high)} (target)", result
                elif bench == "conversion" and name in MARGIN_TARGETS:
                    needed = figures.get(MARGIN_NEEDED)
                    if needed is None:
                        yield crossing, bench, name, text, f"{MARGIN_NEEDED} (target)", "FAIL (no value)"
                        continue
                    yield crossing, bench, name, text, f">= {needed:.4g} (target)", judge(value, needed, None)
                else:
                    yield crossing, bench, name, text, "", "FAIL (no value)" if value is None else "reported"


def rst_table(lines):
    header = ("Crossing", "Bench", "Figure", "Value", "Limit", "Result")
    widths = [max(len(row[index]) for row in [header, *lines]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in lines]
    out.append(rule)
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m macwin.crossings")
    parser.add_argument("-j", dest="cores", type=int, default=2, help="cores for signoff sim")
    parser.add_argument("--collect", action="store_true", help="write the table from the last runs")
    options = parser.parse_args(argv)
    crossings = crossing_names()
    if not options.collect:
        simulate(crossings, options.cores)
    lines = list(rows(crossings))
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    TABLE.write_text(rst_table(lines))
    print(rst_table(lines), end="")
    failures = [line for line in lines if line[5].startswith("FAIL")]
    print(f"crossings: {len(lines)} figures, {len(failures)} failed, table in {TABLE}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
