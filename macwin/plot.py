"""Datasheet plots

    python3 -m macwin.plot spectrum RUN_FOLDER OUTPUT.png
"""

import sys
from pathlib import Path

import numpy as np

from macwin.measure import MeasurementError, read_transient, spectrum
from macwin.post import CONVERSION_RUN, WINDOW, conversion_gain_db


def if_spectrum(folder, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Measure both modes before printing, so a broken run prints nothing
    runs = []
    for mode, label in (("hg", "high gain"), ("lg", "low gain")):
        table = read_transient(Path(folder) / f"conversion_{mode}.txt", CONVERSION_RUN)
        gain = conversion_gain_db(table)
        frequency, amplitude = spectrum(table["time"], table["v(if_p)"] - table["v(if_n)"],
                                        *WINDOW, resolution=1 / (WINDOW[1] - WINDOW[0]))
        runs.append((mode, label, gain, frequency, amplitude))

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for mode, label, gain, frequency, amplitude in runs:
        print(f"plot: conversion_{mode}.txt, gain {gain:.2f} dB")
        shown = frequency <= 5e9
        axes.plot(frequency[shown] / 1e9, 20 * np.log10(np.maximum(amplitude[shown], 1e-9)),
                  marker=".", linewidth=0.8, label=label)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("IF output, differential (dBV peak)")
    axes.set_title("IF spectrum, 2.4 GHz at -40 dBm against a 2.3 GHz LO")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    print(f"plot: wrote {output}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] != "spectrum":
        print("usage: python3 -m macwin.plot spectrum RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    try:
        if_spectrum(argv[1], argv[2])
    except MeasurementError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
