"""Waveform measurements

Every function raises MeasurementError rather than return a figure it could
not measure, so a bench never prints a number from a broken run.
"""

import math
from collections import namedtuple
from pathlib import Path

import numpy as np

# Least reference current of a biased circuit, the startup row's limit
IREF_MIN_UA = 10.0


# Stop time and largest time step of one tran line of a deck under benches/
Transient = namedtuple("Transient", "deck stop max_step")

# Slack on the largest step for the printed digits, and on the stop time
STEP_SLACK = 1e-3
STOP_SLACK = 1e-9


class MeasurementError(Exception):
    pass


class Table(dict):
    """Columns of a waveform file by name, where a missing column is a measurement error."""

    def __init__(self, path, columns):
        super().__init__(columns)
        self.path = path

    def __missing__(self, name):
        raise MeasurementError(f"{self.path}: no column {name}")


def read_table(path, columns=None, least_rows=2):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    text = path.read_text()

    # Refuse a cut last line, whose last field can still parse (2.52e-0 for 2.52e-01)
    if text and not text.endswith("\n"):
        raise MeasurementError(f"{path}: last line has no newline, so the file was cut")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 1 + least_rows:
        raise MeasurementError(f"{path}: empty waveform file")
    names = lines[0]
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated column name in the header (complex vector?)")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields under {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {' '.join(fields)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: scale ({names[0]}) does not rise")
    table = Table(path, {name: data[:, index] for index, name in enumerate(names)})
    for name in columns or ():
        if name not in table:
            raise MeasurementError(f"{path}: no column {name}")
    return table


def read_transient(path, run, columns=None):
    """Read a transient's wrdata file, refused unless it reaches the deck's stop time in the deck's steps.

    ngspice never steps further than the tran line's largest step, so a longer step means that rows
    are missing. A file cut on a whole line parses cleanly, and only its short end shows the cut.
    """
    table = read_table(path, columns)
    time = table["time"]
    steps = np.diff(time)
    longest = int(np.argmax(steps))
    if steps[longest] > run.max_step * (1 + STEP_SLACK):
        raise MeasurementError(
            f"{table.path}: {steps[longest]:.4g} s between rows at {time[longest]:.6g} s, longer than the "
            f"{run.deck} deck's largest step of {run.max_step:g} s, so rows are missing")
    if time[-1] < run.stop * (1 - STOP_SLACK):
        raise MeasurementError(
            f"{table.path}: the run ends at {time[-1]:.10g} s, short of the {run.deck} deck's stop time "
            f"of {run.stop:g} s, so the file was cut")
    return table


def tone_amplitude(time, signal, frequency, start, stop, points_per_period=64):
    """Peak amplitude of one tone over [start, stop], by a one-sided DFT.

    The window must hold a whole number of periods of the tone, so the tone
    falls exactly on one bin and needs no window function.
    """
    return abs(tone_phasor(time, signal, frequency, start, stop, points_per_period))


def tone_phasor(time, signal, frequency, start, stop, points_per_period=64):
    """Complex peak amplitude of one tone over [start, stop], phase referred to start."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or time.size != signal.size:
        raise MeasurementError("waveform is empty or its vectors differ in length")
    if start < time[0] or stop > time[-1] * (1 + 1e-12) or stop <= start:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the waveform")
    periods = frequency * (stop - start)
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > 1e-6 * max(1, whole):
        raise MeasurementError(f"window holds {periods:g} periods of {frequency:g} Hz, not a whole number")

    # Resample uniformly, since the simulator's steps are not
    count = int(whole * points_per_period)
    uniform = start + (stop - start) * np.arange(count) / count
    samples = np.interp(uniform, time, signal)

    spectrum = np.fft.rfft(samples)
    return 2.0 * spectrum[whole] / count


def spectrum(time, signal, start, stop, resolution):
    """One-sided peak-amplitude spectrum over [start, stop] at a bin spacing of resolution."""
    periods = resolution * (stop - start)
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasurementError("window is no whole number of bins")
    count = 2 ** int(math.ceil(math.log2(max(64, (stop - start) / np.min(np.diff(time))))))
    uniform = start + (stop - start) * np.arange(count) / count
    samples = np.interp(uniform, time, signal)
    amplitude = 2.0 * np.abs(np.fft.rfft(samples)) / count
    amplitude[0] /= 2.0
    frequency = np.arange(amplitude.size) / (stop - start)
    return frequency, amplitude


def db20(ratio):
    if not ratio > 0 or not math.isfinite(ratio):
        raise MeasurementError(f"ratio {ratio!r} has no decibel value")
    return 20.0 * math.log10(ratio)


def worst_high(values):
    """Highest of the values, where higher is worse (S11, power)."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError("no finite value to pick a worst from")
    return max(values)


def worst_low(values):
    """Lowest of the values, where lower is worse (gain, margin, current)."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError("no finite value to pick a worst from")
    return min(values)


def check_bias(iref_ua):
    """Refuse a run whose reference never started."""
    if not math.isfinite(iref_ua) or iref_ua < IREF_MIN_UA:
        raise MeasurementError(
            f"bias reference at {iref_ua:.3g} uA, below {IREF_MIN_UA:g} uA, so the circuit is not biased")
    return iref_ua


def reflection_db(frequency, impedance, low, high, reference=100.0):
    """Worst |S11| in dB over [low, high] of a one-port, referred to reference ohms."""
    import skrf

    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 2:
        raise MeasurementError(f"fewer than two points from {low:g} to {high:g} Hz")
    s11 = skrf.network.z2s(impedance[band].reshape(-1, 1, 1), z0=reference)[:, 0, 0]

    # Floor a perfect match, which has no decibel value and is never the worst
    return worst_high(20.0 * np.log10(np.maximum(np.abs(s11), 1e-15)))


def tian_loop_gain(voltage_run, current_run):
    """Loop gain from the two AC runs of a Tian probe.

    The probe is a voltage source from the loop's return node (plus) to the
    probe node x (minus) and a current source pushing into x. voltage_run and
    current_run are (v, i) pairs of complex arrays, v(x) and the current that
    ngspice gives for the voltage source, first with the voltage source driven
    and then with the current source.
    """
    v1, i1 = (np.asarray(x, dtype=complex) for x in voltage_run)
    v2, i2 = (np.asarray(x, dtype=complex) for x in current_run)
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) - v1 - i2))


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees at the first unity crossing of a negative-feedback loop gain."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    magnitude = np.abs(loop_gain)
    if magnitude.size < 2 or magnitude[0] <= 1.0:
        raise MeasurementError("loop gain is below one at the lowest frequency, so it has no crossover")
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise MeasurementError("loop gain never falls below one in the swept range")
    upper = below[0]
    lower = upper - 1

    # Interpolate the crossing in log frequency and log magnitude
    fraction = math.log(magnitude[lower]) / (math.log(magnitude[lower]) - math.log(magnitude[upper]))
    phase = np.unwrap(np.angle(loop_gain[: upper + 1]))
    crossing_phase = phase[lower] + fraction * (phase[upper] - phase[lower])
    margin = 180.0 + math.degrees(crossing_phase)
    return (margin + 180.0) % 360.0 - 180.0
