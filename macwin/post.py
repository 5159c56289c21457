"""Bench post-processing

Each bench deck writes its waveforms with wrdata into its run folder, and
`python3 -m macwin.post BENCH [FOLDER]` prints the bench's figures as
"name = value". A run whose bias reference did not start, or whose files
can't be read, prints no figure and exits with status 1, and so does a
transient with rows missing or cut short of its deck's stop time. The
startup bench alone prints its reference current however low, because that
is its figure.
"""

import os
import sys
from pathlib import Path

import numpy as np

from macwin.measure import (
    MeasurementError, Transient, check_bias, db20, phase_margin, read_table, read_transient, reflection_db,
    tian_loop_gain, tone_amplitude, tone_phasor, worst_low)

RF_HZ = 2.4e9
LO_HZ = 2.3e9
IF_HZ = 100e6

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0

# Steady window of the transient benches, two IF periods after settling
WINDOW = (20e-9, 40e-9)

# Stop time and largest step of each deck's tran line, held to the decks by tests/test_decks.py
CONVERSION_RUN = Transient("conversion", 40e-9, 4e-12)
ISOLATION_RUN = Transient("isolation", 40e-9, 4e-12)
ISOLATION_FLOOR_RUN = Transient("isolation_floor", 40e-9, 4e-12)
STARTUP_RUNS = {"fast": Transient("startup", 2e-6, 1e-9), "slow": Transient("startup", 12e-6, 20e-9)}
TWO_TONE_RUN = Transient("two_tone", 140e-9, 4e-12)
BIAS_HEADROOM_RUN = Transient("bias_headroom", 1e-6, 2e-9)
MODE_SWITCH_RUN = Transient("mode_switch", 320e-9, 4e-12)

# Beta multiplier devices and every copy of the reference that bias_headroom probes
HEADROOM_DEVICES = ("pdiode", "pref", "ref", "degen", "lna_source", "vsf_source", "nref_source", "gm_source",
                    "nref", "shift_sink", "lo_sink", "sf_sink", "lo_diode")

# Transconductor gate-bias stack, printed beside them
# Its quad-type device leaves saturation at 1.32 V, where v_lo rises above v_gm.
HEADROOM_STACK = ("gm_quad", "gm_finger")

# Guard that the saturation margins keep above half the low-gain IF swing
MARGIN_GUARD_V = 0.05


def complex_column(table, name):
    return table[f"real({name})"] + 1j * table[f"imag({name})"]


def reference_ua(table):
    """Least reference current over the run, in uA, refused if off."""
    return check_bias(1e6 * float(np.min(table["iref"])))


def window_mean(table, name, window=WINDOW):
    time = table["time"]
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no samples of {name} inside the window")
    return float(np.trapezoid(table[name][inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def differential(table, plus, minus):
    return table[plus] - table[minus]


def least_quad_vds_mv(table):
    """Least drain-source voltage of the four quad devices over the run."""
    vds = [table[name] for name in table if name.startswith("quad_vds")]
    if len(vds) != 4:
        raise MeasurementError(f"the run holds {len(vds)} quad drain-source voltages, not 4")
    return 1e3 * worst_low(np.min(vds, axis=1))


def conversion_gain_db(table, window=WINDOW):
    """IF over RF, both differential, the RF taken at the LNA pins."""
    time = table["time"]
    rf = tone_amplitude(time, differential(table, "v(rf_p)", "v(rf_n)"), RF_HZ, *window)
    output = tone_amplitude(time, differential(table, "v(if_p)", "v(if_n)"), IF_HZ, *window)
    return db20(output / rf)


def least_margin_mv(table, prefix, count, window=WINDOW):
    """Least drain-source voltage above saturation among the probes named prefix, in the window."""
    names = [name for name in table if name.startswith(prefix)]
    if len(names) != count:
        raise MeasurementError(f"the run holds {len(names)} {prefix} columns, not {count}")
    time = table["time"]
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no samples of {prefix} inside the window")
    return 1e3 * float(min(np.min(table[name][inside]) for name in names))


def needed_margin_mv(table, window=WINDOW):
    """Half the low-gain IF swing at the quad's outputs, plus the guard."""
    time = table["time"]
    swing = tone_amplitude(time, differential(table, "mix_p", "mix_n"), IF_HZ, *window)
    return 1e3 * (swing / 2 + MARGIN_GUARD_V)


def conversion(folder):
    figures = {}
    gains = {}
    for mode in ("hg", "lg"):
        table = read_transient(folder / f"conversion_{mode}.txt", CONVERSION_RUN)
        figures[f"iref_{mode}_ua"] = reference_ua(table)
        gains[mode] = conversion_gain_db(table)
        figures[f"gain_{mode}_db"] = gains[mode]
        figures[f"quad_proxy_{mode}_ma"] = 1e3 * window_mean(table, "quad_proxy")
        for net in ("s_p", "s_n", "mix_p", "mix_n"):
            figures[f"{net}_{mode}_mv"] = 1e3 * window_mean(table, net)
        figures[f"quad_vds_min_{mode}_mv"] = least_quad_vds_mv(table)
        figures[f"load_margin_{mode}_mv"] = least_margin_mv(table, "load_margin", 2)
        figures[f"quad_margin_{mode}_mv"] = least_margin_mv(table, "quad_margin", 4)
        if mode == "hg":
            figures["power_hg_mw"] = -1e3 * window_mean(table, "supply_power")
        else:
            figures["margin_needed_mv"] = needed_margin_mv(table)
    figures["gain_step_db"] = gains["hg"] - gains["lg"]
    figures["iref_ua"] = worst_low([figures["iref_hg_ua"], figures["iref_lg_ua"]])
    return figures


def isolation_db(table, window=WINDOW):
    """LO power available from the bench over the LO power into the RF termination."""

    # Available power of a 100 ohm source is |V|^2/8R, power into 100 ohm is |V|^2/2R
    return db20(lo_source_amplitude(table, window) / (2.0 * abs(lo_leak_phasor(table, window))))


def lo_source_amplitude(table, window=WINDOW):
    return tone_amplitude(table["time"], differential(table, "v(lo_src_p)", "v(lo_src_n)"), LO_HZ, *window)


def lo_leak_phasor(table, window=WINDOW):
    return tone_phasor(table["time"], differential(table, "v(rf_p)", "v(rf_n)"), LO_HZ, *window)


def isolation(folder, window=WINDOW):
    """Isolation and offsets of one mismatch sample.

    The IF offset is the operating point's, because the buffer's coupling
    takes about 125 ns to settle. The mix offset is the window mean with the
    LO running.
    """
    table = read_transient(folder / "isolation.txt", ISOLATION_RUN)
    iref = reference_ua(table)
    figures = {"iref_ua": worst_low([iref, check_bias(1e6 * float(np.min(table["iref_op"])))])}
    figures["lo_rf_isolation_db"] = isolation_db(table, window)
    figures["if_offset_mv"] = 1e3 * constant_column(table, "if_offset")
    figures["mix_offset_mv"] = 1e3 * window_mean(table, "mix_diff", window)
    figures["s_p_mv"] = 1e3 * window_mean(table, "s_p", window)
    figures["s_n_mv"] = 1e3 * window_mean(table, "s_n", window)
    figures["quad_proxy_ma"] = 1e3 * window_mean(table, "quad_proxy", window)
    return figures


def constant_column(table, name):
    """The value of a column that carries one operating-point figure on every row."""
    column = table[name]
    if np.ptp(column) > 1e-9 * max(abs(column[0]), 1e-30):
        raise MeasurementError(f"{name} changes over the run, so it is no operating-point value")
    return float(column[0])


def isolation_floor(folder, window=WINDOW):
    """Isolation at the testbench's tolerances and at two tighter ones.

    The leak's change between the testbench's tolerances and the tightest
    run bounds the numerical error of the testbench's figure, printed as
    the isolation that such an error alone would show.
    """
    figures = {}
    leaks = {}
    for run in ("bench", "tight", "tighter"):
        table = read_transient(folder / f"isolation_{run}.txt", ISOLATION_FLOOR_RUN)
        figures[f"iref_{run}_ua"] = reference_ua(table)
        figures[f"lo_rf_isolation_{run}_db"] = isolation_db(table, window)
        leaks[run] = lo_leak_phasor(table, window)
        source = lo_source_amplitude(table, window)
    for run in ("bench", "tight"):
        figures[f"floor_{run}_db"] = db20(source / (2.0 * abs(leaks[run] - leaks["tighter"])))
    figures["iref_ua"] = worst_low([figures[f"iref_{run}_ua"] for run in ("bench", "tight", "tighter")])
    return figures


def impedance_at(frequency, impedance, at):
    """Impedance at a frequency that the sweep holds."""
    frequency = np.asarray(frequency, dtype=float)
    found = np.flatnonzero(np.abs(frequency - at) < 1e-6 * at)
    if found.size != 1:
        raise MeasurementError(f"the sweep holds {found.size} points at {at:g} Hz, not one")
    return complex(np.asarray(impedance)[found[0]])


def s11(folder, low=2.3e9, high=2.5e9):
    figures = {}
    for mode in ("hg", "lg"):
        table = read_table(folder / f"s11_{mode}.txt")
        figures[f"iref_{mode}_ua"] = reference_ua(table)
        voltage = complex_column(table, "vin")
        current = complex_column(table, "iin")
        impedance = voltage / current
        figures[f"s11_{mode}_db"] = reflection_db(table["frequency"], impedance, low, high)
        centre = impedance_at(table["frequency"], impedance, RF_HZ)
        figures[f"zin_{mode}_real_ohm"] = centre.real
        figures[f"zin_{mode}_imag_ohm"] = centre.imag
    figures["iref_ua"] = worst_low([figures["iref_hg_ua"], figures["iref_lg_ua"]])
    return figures


def startup(folder, settle=200e-9):
    """Currents at the end of each supply ramp, the reference's the least of both.

    Here the reference current is the figure under test, so a reference that
    stayed off is printed for its row to judge, not refused.
    """
    figures = {}
    for ramp in ("fast", "slow"):
        table = read_transient(folder / f"startup_{ramp}.txt", STARTUP_RUNS[ramp])
        time = table["time"]
        end = (time[-1] - settle, time[-1])
        iref = 1e6 * window_mean(table, "iref", end)
        figures[f"iref_{ramp}_ua"] = iref
        for name in ("lna", "mixer", "buffer", "supply", "quad_proxy"):
            figures[f"{name}_{ramp}_ma"] = 1e3 * window_mean(table, name, end)
    figures["iref_ua"] = worst_low([figures["iref_fast_ua"], figures["iref_slow_ua"]])
    return figures


def cmfb(folder):
    table = read_table(folder / "cmfb.txt")
    figures = {"iref_ua": reference_ua(table)}
    loop = tian_loop_gain(
        (complex_column(table, "v1"), complex_column(table, "i1")),
        (complex_column(table, "v2"), complex_column(table, "i2")))
    figures["phase_margin_deg"] = phase_margin(table["frequency"], loop)
    figures["loop_gain_dc_db"] = db20(abs(loop[0]))
    return figures


def lna(folder, frequency=2.4e9):
    figures = {}
    for mode in ("hg", "lg"):
        table = read_table(folder / f"lna_{mode}.txt")
        figures[f"iref_{mode}_ua"] = reference_ua(table)
        index = int(np.argmin(np.abs(table["frequency"] - frequency)))
        ratio = abs(complex_column(table, "vout")[index] / complex_column(table, "vin")[index])
        figures[f"lna_gain_{mode}_db"] = db20(ratio)
    figures["lna_step_db"] = figures["lna_gain_hg_db"] - figures["lna_gain_lg_db"]

    noise = read_table(folder / "lna_noise.txt")
    figures["iref_noise_ua"] = reference_ua(noise)
    figures["lna_nf_db"] = lna_noise_figure_db(noise, simulation_kelvin())
    figures["iref_ua"] = worst_low([figures[f"iref_{run}_ua"] for run in ("hg", "lg", "noise")])
    return figures


def lna_noise_figure_db(table, kelvin, frequency=2.4e9, source_ohm=50.0):
    """Spot noise figure referred to a 290 K source.

    .noise holds the source resistor at the simulation's temperature, so its
    own noise is taken out at that temperature and the added noise is divided
    by the source's noise at 290 K.
    """
    if not kelvin > 0:
        raise MeasurementError(f"temperature of {kelvin!r} K")
    index = int(np.argmin(np.abs(table["frequency"] - frequency)))
    total = table["inoise_spectrum"][index] ** 2
    source_at_kelvin = 4.0 * BOLTZMANN * kelvin * source_ohm
    source_at_reference = 4.0 * BOLTZMANN * REFERENCE_KELVIN * source_ohm
    added = total - source_at_kelvin

    # Allow rounding only, since a stage cannot take away the source's noise
    if added < -1e-6 * source_at_kelvin:
        raise MeasurementError(
            f"input noise {total:.4g} V^2/Hz is below the source's own {source_at_kelvin:.4g} V^2/Hz")
    return 10.0 * np.log10(1.0 + max(added, 0.0) / source_at_reference)


def simulation_kelvin():
    try:
        return 273.15 + float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasurementError("SIGNOFF_TEMP is not set to a temperature") from None


def two_tone(folder, window=(40e-9, 140e-9), tones=(2.4e9, 2.41e9), reference=100.0):
    """Low-gain IIP3 from one two-tone run, referred to 100 ohm at the RF pins.

    The IF tones lie at 100 and 110 MHz and the third-order products at 90
    and 120 MHz. The run must be well below compression for the extrapolation
    to hold, which the printed output swing lets you judge.
    """
    table = read_transient(folder / "two_tone.txt", TWO_TONE_RUN)
    figures = {"iref_ua": reference_ua(table)}
    time = table["time"]
    rf = differential(table, "v(rf_p)", "v(rf_n)")
    output = differential(table, "v(if_p)", "v(if_n)")
    spacing = tones[1] - tones[0]
    lo = tones[0] - IF_HZ
    pin = np.mean([tone_amplitude(time, rf, tone, *window) for tone in tones])
    fundamental = np.mean([tone_amplitude(time, output, tone - lo, *window) for tone in tones])
    third = np.mean([tone_amplitude(time, output, frequency, *window)
                     for frequency in (IF_HZ - spacing, IF_HZ + 2 * spacing)])
    input_dbm = 10.0 * np.log10(pin ** 2 / (2.0 * reference) / 1e-3)
    figures["tone_dbm"] = input_dbm
    figures["if_swing_mv"] = 1e3 * 2.0 * fundamental
    figures["im3_dbc"] = db20(third / fundamental)
    figures["iip3_lg_dbm"] = input_dbm - figures["im3_dbc"] / 2.0
    figures["quad_vds_min_mv"] = least_quad_vds_mv(table)
    return figures


def bias_headroom(folder, settle=100e-9):
    """Reference current and each reference device's drain-source margin, settled."""
    table = read_transient(folder / "bias_headroom.txt", BIAS_HEADROOM_RUN)
    time = table["time"]
    end = (time[-1] - settle, time[-1])
    figures = {"iref_ua": check_bias(1e6 * window_mean(table, "iref", end))}
    figures["bias_supply_ua"] = 1e6 * window_mean(table, "bias_supply", end)
    for device in HEADROOM_DEVICES + HEADROOM_STACK:
        vds = abs(window_mean(table, f"{device}_vds", end))
        vdsat = abs(window_mean(table, f"{device}_vdsat", end))
        figures[f"{device}_vds_mv"] = 1e3 * vds
        figures[f"{device}_vdsat_mv"] = 1e3 * vdsat
        figures[f"{device}_margin_mv"] = 1e3 * (vds - vdsat)
    figures["margin_min_mv"] = worst_low([figures[f"{device}_margin_mv"] for device in HEADROOM_DEVICES])
    return figures


def period_means(time, values, period, start, stop):
    """Mean of values over each whole period from start to stop, with the times the periods end."""
    count = int(np.floor((stop - start) / period))
    if count < 1:
        raise MeasurementError(f"no whole period of {period:g} s between {start:g} and {stop:g} s")
    edges = start + period * np.arange(count + 1)
    if edges[0] < time[0] or edges[-1] > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"periods from {start:g} to {stop:g} s lie outside the run")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    at_edges = np.interp(edges, time, area)
    return edges[1:], np.diff(at_edges) / period


def largest_step(means, level):
    """The period mean farthest from level, less level, so the step keeps its sign."""
    return float(means[np.argmax(np.abs(means - level))] - level)


def settling_time(ends, means, switch, settled, tolerance):
    """Time from the switch until the period means stay within tolerance of the settled value."""
    outside = np.abs(means - settled) > tolerance * abs(settled)
    if outside[-1]:
        raise MeasurementError(f"the quad current is not within {tolerance:.0%} of {settled:g} by the end")
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    return float(ends[last] - switch)


def switch_times(table, threshold):
    """Times at which the mode pin falls and then rises through the threshold."""
    time, pin = table["time"], table["v(hg)"]
    above = pin > threshold
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if len(changes) != 2 or not above[changes[0]] or above[changes[1]]:
        raise MeasurementError(f"the mode pin does not fall once and then rise once ({len(changes)} crossings)")
    crossings = []
    for index in changes:
        fraction = (threshold - pin[index]) / (pin[index + 1] - pin[index])
        crossings.append(float(time[index] + fraction * (time[index + 1] - time[index])))
    return crossings


def mode_switch(folder, tolerance=0.01, settle=40e-9):
    """Quad current, margins and common modes after a switch to low gain and back."""
    table = read_transient(folder / "mode_switch.txt", MODE_SWITCH_RUN)
    figures = {"iref_ua": reference_ua(table)}
    time = table["time"]
    switches = switch_times(table, float(np.max(table["v(hg)"])) / 2)
    period = 1.0 / LO_HZ
    ends = switches[1:] + [float(time[-1])]
    for name, switch, end in zip(("to_lg", "to_hg"), switches, ends):
        start = end - settle
        settled = window_mean(table, "quad_proxy", (start, end))
        times, means = period_means(time, table["quad_proxy"], period, switch, end)
        figures[f"quad_{name}_ma"] = 1e3 * settled
        figures[f"quad_step_{name}_ma"] = 1e3 * largest_step(means, settled)
        figures[f"quad_settle_{name}_ns"] = 1e9 * settling_time(times, means, switch, settled, tolerance)
        for net in ("mix_cm", "lna_cm"):
            times, means = period_means(time, table[net], period, switch, end)
            figures[f"{net}_step_{name}_mv"] = 1e3 * largest_step(means, window_mean(table, net, (start, end)))
        after = (switch, end)
        figures[f"load_margin_{name}_mv"] = least_margin_mv(table, "load_margin", 2, after)
        figures[f"quad_margin_{name}_mv"] = least_margin_mv(table, "quad_margin", 4, after)
    return figures


BENCHES = {
    "conversion": conversion,
    "isolation": isolation,
    "isolation_floor": isolation_floor,
    "s11": s11,
    "startup": startup,
    "cmfb": cmfb,
    "lna": lna,
    "two_tone": two_tone,
    "bias_headroom": bias_headroom,
    "mode_switch": mode_switch,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m macwin.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    print(f"post {argv[0]}: reading {folder}", file=sys.stderr)
    try:
        figures = BENCHES[argv[0]](folder)
    except MeasurementError as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
