"""Tests of the waveform measurements"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from macwin import measure, post

CASES = Path(__file__).parent / "cases"


# Synthetic conversion run

def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def conversion_columns(rf_diff=4e-3, if_diff=40e-3, common=0.65, iref=50e-6, supply_ma=15.0, quad_ma=0.8):
    """A 2.4 GHz differential RF and a 100 MHz differential IF on a common mode."""
    time = np.linspace(0.0, 40e-9, 16001)
    rf = 0.5 * rf_diff * np.sin(2 * np.pi * 2.4e9 * time)
    output = 0.5 * if_diff * np.sin(2 * np.pi * 100e6 * time + 0.3)
    columns = {
        "time": time,
        "v(rf_p)": rf,
        "v(rf_n)": -rf,
        "v(if_p)": common + output,
        "v(if_n)": common - output,
        "iref": np.full_like(time, iref),
        "supply_power": np.full_like(time, -1.2 * supply_ma * 1e-3),
        "quad_p": np.full_like(time, quad_ma * 1e-3),
        "quad_n": np.full_like(time, quad_ma * 1e-3),
    }
    for index in range(4):
        columns[f"quad_vds{index}"] = 0.2 + 0.05 * index + 0.05 * np.sin(2 * np.pi * 2.3e9 * time)
    return columns


def test_tone_amplitude_is_peak_not_half_or_double():
    time = np.linspace(0, 20e-9, 5001)
    signal = 0.125 * np.cos(2 * np.pi * 100e6 * time) + 0.3
    amplitude = measure.tone_amplitude(time, signal, 100e6, 0.0, 20e-9)
    assert amplitude == pytest.approx(0.125, rel=1e-3)


def test_differential_amplitude_catches_a_swapped_sign():
    columns = conversion_columns(if_diff=40e-3)
    time = columns["time"]
    good = measure.tone_amplitude(time, columns["v(if_p)"] - columns["v(if_n)"], 100e6, 20e-9, 40e-9)
    swapped = measure.tone_amplitude(time, columns["v(if_p)"] + columns["v(if_n)"], 100e6, 20e-9, 40e-9)
    assert good == pytest.approx(40e-3, rel=1e-3)
    assert swapped < 1e-6


def test_conversion_gain_and_power(tmp_path):
    for mode, gain in (("hg", 40e-3), ("lg", 12e-3)):
        write_table(tmp_path / f"conversion_{mode}.txt", conversion_columns(if_diff=gain))
    figures = post.conversion(tmp_path)
    assert figures["gain_hg_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["gain_lg_db"] == pytest.approx(20 * math.log10(3.0), abs=0.01)
    assert figures["gain_step_db"] == pytest.approx(20 * math.log10(40 / 12), abs=0.01)
    assert figures["power_hg_mw"] == pytest.approx(18.0, rel=1e-3)
    assert figures["quad_p_hg_ma"] == pytest.approx(0.8, rel=1e-3)
    assert figures["quad_vds_min_hg_mv"] == pytest.approx(150.0, abs=0.5)


def test_conversion_loss_prints_negative(tmp_path, capsys):
    for mode in ("hg", "lg"):
        write_table(tmp_path / f"conversion_{mode}.txt", conversion_columns(if_diff=0.4e-3))
    assert post.main(["conversion", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_hg_db"]) == pytest.approx(-20.0, abs=0.01)


def test_window_must_hold_whole_periods():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(measure.MeasurementError):
        measure.tone_amplitude(time, np.sin(2 * np.pi * 100e6 * time), 100e6, 0.0, 15e-9)


# Worst-case picks, in both orders

@pytest.mark.parametrize("values", [[-12.0, -15.0], [-15.0, -12.0]])
def test_worst_high_in_both_orders(values):
    assert measure.worst_high(values) == -12.0


@pytest.mark.parametrize("values", [[31.0, 48.0], [48.0, 31.0]])
def test_worst_low_in_both_orders(values):
    assert measure.worst_low(values) == 31.0


@pytest.mark.parametrize("order", [1, -1])
def test_reflection_picks_the_worst_band_edge(order):
    frequency = np.linspace(2.3e9, 2.5e9, 21)[::order]
    impedance = np.linspace(80.0, 130.0, 21)[::order] + 0j
    worst = measure.reflection_db(frequency, impedance, 2.3e9, 2.5e9)
    expected = 20 * math.log10(abs((130.0 - 100.0) / (130.0 + 100.0)))
    assert worst == pytest.approx(expected, abs=1e-6)


def test_reflection_ignores_out_of_band_points():
    frequency = np.array([2.0e9, 2.3e9, 2.4e9, 2.5e9, 2.8e9])
    impedance = np.array([10.0, 100.0, 105.0, 95.0, 1000.0]) + 0j
    assert measure.reflection_db(frequency, impedance, 2.3e9, 2.5e9) < -30


@pytest.mark.parametrize("run", ["fast", "slow"])
def test_startup_reports_the_lower_reference(tmp_path, run):
    for ramp in ("fast", "slow"):
        time = np.linspace(0, 1e-6, 101)
        level = 25e-6 if ramp == run else 50e-6
        write_table(tmp_path / f"startup_{ramp}.txt", {
            "time": time, "iref": np.full_like(time, level),
            **{name: np.full_like(time, 1e-3) for name in
               ("lna", "mixer", "buffer", "supply", "startup", "quad_p", "quad_n")}})
    assert post.startup(tmp_path)["iref_ua"] == pytest.approx(25.0)


# Phase margin

def single_loop(frequency, dc_gain, poles):
    s = 2j * np.pi * frequency
    gain = dc_gain * np.ones_like(s)
    for pole in poles:
        gain = gain / (1 + s / (2 * np.pi * pole))
    return gain


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(3, 10, 2001)
    loop = single_loop(frequency, 100.0, [1e5, 1e8])
    unity = frequency[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - math.degrees(math.atan(unity / 1e5) + math.atan(unity / 1e8))
    assert measure.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.5)


def test_phase_margin_needs_a_crossover():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(frequency, single_loop(frequency, 0.5, [1e4]))
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(frequency, single_loop(frequency, 1e6, [1e9]))


def test_tian_probe_against_a_known_loop(tmp_path):
    """ngspice runs a one-pole amplifier loop, and the probe must give its loop gain."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    deck = tmp_path / "tian_loop.spice"
    shutil.copy(CASES / "tian_loop.spice", deck)
    print("running ngspice on the Tian probe case")
    subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    table = measure.read_table(tmp_path / "tian.txt")
    column = lambda name: table[f"real({name})"] + 1j * table[f"imag({name})"]
    loop = measure.tian_loop_gain((column("v1"), column("i1")), (column("v2"), column("i2")))

    # Expected: the amplifier, its output RC and the divider into both capacitors
    frequency = table["frequency"]
    s = 2j * np.pi * frequency
    pole_cap = 1 / (2 * np.pi * 1e6 * 1e3)
    load = 1 / (s * 15e-12)
    node = 1 / (s * pole_cap + 1 / (10e3 + load))
    expected = 1000 * node / (1e3 + node) * load / (10e3 + load)
    assert np.max(np.abs(loop - expected) / np.abs(expected)) < 1e-3


# Broken inputs fail with no figure

@pytest.mark.parametrize("name", ["empty_waveform.txt", "garbled_waveform.txt", "truncated_waveform.txt",
                                  "missing_waveform.txt"])
def test_broken_waveform_is_refused(name):
    with pytest.raises(measure.MeasurementError):
        measure.read_table(CASES / name)


def test_broken_run_prints_no_figure(tmp_path, capsys):
    shutil.copy(CASES / "garbled_waveform.txt", tmp_path / "conversion_hg.txt")
    assert post.main(["conversion", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_unbiased_run_prints_no_figure(tmp_path, capsys):
    for mode in ("hg", "lg"):
        write_table(tmp_path / f"conversion_{mode}.txt", conversion_columns(iref=0.2e-6))
    assert post.main(["conversion", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_isolation_offset_keeps_its_sign(tmp_path):
    time = np.linspace(0, 40e-9, 20001)
    lo = 0.2 * np.sin(2 * np.pi * 2.3e9 * time)
    leak = 1e-5 * np.sin(2 * np.pi * 2.3e9 * time)
    write_table(tmp_path / "isolation.txt", {
        "time": time, "v(lo_src_p)": lo, "v(lo_src_n)": -lo, "v(rf_p)": leak, "v(rf_n)": -leak,
        "if_diff": np.full_like(time, -3e-3), "iref": np.full_like(time, 50e-6),
        "quad_p": np.full_like(time, 0.8e-3), "quad_n": np.full_like(time, 0.8e-3)})
    figures = post.isolation(tmp_path)
    assert figures["if_offset_mv"] == pytest.approx(-3.0, rel=1e-3)
    assert figures["lo_rf_isolation_db"] == pytest.approx(20 * math.log10(0.4 / 2e-5) - 6.0206, abs=0.01)


def test_startup_prints_a_reference_that_stayed_off(tmp_path, capsys):
    for ramp in ("fast", "slow"):
        time = np.linspace(0, 1e-6, 101)
        write_table(tmp_path / f"startup_{ramp}.txt", {
            "time": time, "iref": np.full_like(time, 0.5e-9 if ramp == "fast" else 48e-6),
            **{name: np.full_like(time, 1e-3) for name in
               ("lna", "mixer", "buffer", "supply", "startup", "quad_p", "quad_n")}})
    assert post.main(["startup", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["iref_ua"]) == pytest.approx(0.5e-3, rel=1e-3)


def test_two_tone_iip3_prints_signed(tmp_path, capsys):
    """A cubic stage whose IIP3 is -25 dBm at 100 ohm must print -25, not 25."""
    time = np.linspace(0, 140e-9, 140001)
    tone = 10e-3
    rf = tone * (np.cos(2 * np.pi * 2.4e9 * time) + np.cos(2 * np.pi * 2.41e9 * time))

    # Fundamentals at the IF, and third-order products of 3/4 k A^3
    gain = 4.0
    iip3_amplitude = math.sqrt(2 * 100 * 10 ** (-25 / 10) * 1e-3)
    cubic = 4 * gain / (3 * iip3_amplitude ** 2)
    fundamental = gain * tone * (np.cos(2 * np.pi * 100e6 * time) + np.cos(2 * np.pi * 110e6 * time))
    third = 0.75 * cubic * tone ** 3 * (np.cos(2 * np.pi * 90e6 * time) + np.cos(2 * np.pi * 120e6 * time))
    output = fundamental - third
    write_table(tmp_path / "two_tone.txt", {
        "time": time, "v(rf_p)": rf / 2, "v(rf_n)": -rf / 2,
        "v(if_p)": 0.65 + output / 2, "v(if_n)": 0.65 - output / 2,
        "iref": np.full_like(time, 50e-6),
        **{f"quad_vds{index}": np.full_like(time, 0.2) for index in range(4)}})
    assert post.main(["two_tone", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["iip3_lg_dbm"]) == pytest.approx(-25.0, abs=0.01)
    assert float(printed["tone_dbm"]) == pytest.approx(10 * math.log10(tone ** 2 / 200 / 1e-3), abs=0.01)
