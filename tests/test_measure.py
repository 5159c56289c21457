"""Tests of the waveform measurements"""

import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from macwin import measure, model_bench, plot, post, records

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


# Synthetic conversion run

def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def deck_time(run):
    """Uniform time points over a deck's tran line, at its largest step."""
    return np.linspace(0.0, run.stop, math.ceil(run.stop / run.max_step * (1 - 1e-9)) + 1)


def conversion_columns(rf_diff=4e-3, if_diff=40e-3, common=0.65, iref=50e-6, supply_ma=15.0, quad_ma=0.8,
                       nets=(0.30, 0.32, 0.66, 0.64)):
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
        "quad_proxy": np.full_like(time, quad_ma * 1e-3),
    }
    for name, level in zip(("s_p", "s_n", "mix_p", "mix_n"), nets):
        columns[name] = level + 0.01 * np.sin(2 * np.pi * 4.6e9 * time)
    for index in range(4):
        columns[f"quad_vds{index}"] = 0.2 + 0.05 * index + 0.05 * np.sin(2 * np.pi * 2.3e9 * time)
    for side, level in (("p", 0.15), ("n", 0.16)):
        columns[f"load_margin_{side}"] = np.full_like(time, level)
    for index in range(1, 5):
        columns[f"quad_margin_{index}"] = 0.1 + 0.01 * index + 0.02 * np.sin(2 * np.pi * 2.3e9 * time)
    return columns


@pytest.mark.parametrize("levels", [(0.15, 0.16), (0.16, 0.15)])
def test_least_margin_takes_the_lower_probe_in_both_orders(levels):
    columns = conversion_columns()
    columns["load_margin_p"] = np.full_like(columns["time"], levels[0])
    columns["load_margin_n"] = np.full_like(columns["time"], levels[1])
    assert post.least_margin_mv(columns, "load_margin", 2) == pytest.approx(150.0)


def test_least_margin_needs_every_probe():
    columns = conversion_columns()
    del columns["quad_margin_4"]
    with pytest.raises(measure.MeasurementError, match="3 quad_margin columns, not 4"):
        post.least_margin_mv(columns, "quad_margin", 4)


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
    assert figures["quad_proxy_hg_ma"] == pytest.approx(0.8, rel=1e-3)
    assert figures["quad_vds_min_hg_mv"] == pytest.approx(150.0, abs=0.5)
    assert figures["load_margin_hg_mv"] == pytest.approx(150.0, abs=0.5)
    assert figures["quad_margin_lg_mv"] == pytest.approx(90.0, abs=0.5)
    assert figures["margin_needed_mv"] == pytest.approx(50.0, abs=0.5)


def test_conversion_prints_each_net_under_its_own_name(tmp_path):
    for mode in ("hg", "lg"):
        write_table(tmp_path / f"conversion_{mode}.txt", conversion_columns(nets=(0.30, 0.34, 0.70, 0.62)))
    figures = post.conversion(tmp_path)
    for mode in ("hg", "lg"):
        assert figures[f"s_p_{mode}_mv"] == pytest.approx(300.0, abs=0.1)
        assert figures[f"s_n_{mode}_mv"] == pytest.approx(340.0, abs=0.1)
        assert figures[f"mix_p_{mode}_mv"] == pytest.approx(700.0, abs=0.1)
        assert figures[f"mix_n_{mode}_mv"] == pytest.approx(620.0, abs=0.1)


def test_conversion_without_the_proxy_prints_no_figure(tmp_path, capsys):
    for mode in ("hg", "lg"):
        columns = conversion_columns()
        del columns["quad_proxy"]
        write_table(tmp_path / f"conversion_{mode}.txt", columns)
    assert post.main(["conversion", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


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


STARTUP_CURRENTS = ("lna", "mixer", "buffer", "supply", "startup", "quad_proxy")


@pytest.mark.parametrize("run", ["fast", "slow"])
def test_startup_reports_the_lower_reference(tmp_path, run):
    for ramp in ("fast", "slow"):
        time = deck_time(post.STARTUP_RUNS[ramp])
        level = 25e-6 if ramp == run else 50e-6
        write_table(tmp_path / f"startup_{ramp}.txt", {
            "time": time, "iref": np.full_like(time, level),
            **{name: np.full_like(time, 1e-3) for name in STARTUP_CURRENTS}})
    assert post.startup(tmp_path)["iref_ua"] == pytest.approx(25.0)


def test_startup_reads_currents_at_the_end_of_the_ramp(tmp_path):
    for ramp in ("fast", "slow"):
        time = deck_time(post.STARTUP_RUNS[ramp])
        settled = np.where(time > 0.5e-6, 1.0, 0.0)
        write_table(tmp_path / f"startup_{ramp}.txt", {
            "time": time, "iref": 48e-6 * settled,
            **{name: (index + 1) * 1e-3 * settled for index, name in enumerate(STARTUP_CURRENTS)}})
    figures = post.startup(tmp_path)
    assert figures["mixer_fast_ma"] == pytest.approx(2.0, rel=1e-6)
    assert figures["quad_proxy_slow_ma"] == pytest.approx(6.0, rel=1e-6)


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
                                  "cut_waveform.txt", "missing_waveform.txt"])
def test_broken_waveform_is_refused(name):
    with pytest.raises(measure.MeasurementError):
        measure.read_table(CASES / name)


def test_broken_run_prints_no_figure(tmp_path, capsys):
    shutil.copy(CASES / "garbled_waveform.txt", tmp_path / "conversion_hg.txt")
    assert post.main(["conversion", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_cut_last_field_prints_no_figure(tmp_path, capsys):
    """The cut field still parses, as 2.52 V for 0.252 V, so only the missing newline tells."""
    case = CASES / "cut_waveform.txt"
    print(f"reading {case.name}")
    assert float(case.read_text().split()[-1]) == pytest.approx(2.52)
    with pytest.raises(measure.MeasurementError, match="no newline"):
        measure.read_table(case)

    shutil.copy(case, tmp_path / "conversion_hg.txt")
    assert post.main(["conversion", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "no newline" in captured.err


def test_inner_line_with_an_extra_field_is_refused(tmp_path):
    columns = conversion_columns()
    write_table(tmp_path / "conversion_hg.txt", columns)
    lines = (tmp_path / "conversion_hg.txt").read_text().splitlines()
    lines[100] += " 1.0"
    (tmp_path / "conversion_hg.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError, match=f":101: {len(columns) + 1} fields under {len(columns)} names"):
        measure.read_table(tmp_path / "conversion_hg.txt")


# Transients with rows missing or cut short

def drop_rows(path, start, stop):
    """Delete the rows whose time lies strictly between start and stop."""
    lines = path.read_text().splitlines()
    kept = lines[:1] + [line for line in lines[1:] if not start < float(line.split()[0]) < stop]
    path.write_text("\n".join(kept) + "\n")
    return len(lines) - len(kept)


def cut_lines(path, count):
    """Cut the file on a whole line, count lines before its end."""
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-count]) + "\n")


def test_gapped_low_gain_run_prints_no_figure(tmp_path, capsys):
    for mode in ("hg", "lg"):
        write_table(tmp_path / f"conversion_{mode}.txt", conversion_columns())
    dropped = drop_rows(tmp_path / "conversion_lg.txt", 10.6e-9, 28.3e-9)
    print(f"dropped {dropped} rows from 10.6 to 28.3 ns")
    assert post.main(["conversion", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "conversion_lg.txt" in captured.err and "so rows are missing" in captured.err


@pytest.mark.parametrize("count", [1, 400])
def test_run_cut_on_a_whole_line_prints_no_figure(tmp_path, capsys, count):
    for mode in ("hg", "lg"):
        write_table(tmp_path / f"conversion_{mode}.txt", conversion_columns())
    cut_lines(tmp_path / "conversion_hg.txt", count)
    assert post.main(["conversion", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "conversion_hg.txt: the run ends at" in captured.err
    assert "short of the conversion deck's stop time of 4e-08 s" in captured.err


def test_startup_ramps_are_held_to_their_own_runs(tmp_path, capsys):
    """The fast ramp's file in the slow ramp's place ends at 2 us, short of the 12 us run."""
    for ramp, run in (("fast", "slow"), ("slow", "fast")):
        time = deck_time(post.STARTUP_RUNS[run])
        write_table(tmp_path / f"startup_{ramp}.txt", {
            "time": time, "iref": np.full_like(time, 48e-6),
            **{name: np.full_like(time, 1e-3) for name in STARTUP_CURRENTS}})
    assert post.main(["startup", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "startup_fast.txt" in captured.err


@pytest.mark.parametrize("scale", [1.0, 0.5])
def test_steps_up_to_the_largest_pass(tmp_path, scale):
    run = measure.Transient("case", 1e-9, 10e-12)
    time = np.linspace(0.0, run.stop, round(run.stop / (scale * run.max_step)) + 1)
    write_table(tmp_path / "case.txt", {"time": time, "v(out)": np.sin(time * 1e10)})
    assert measure.read_transient(tmp_path / "case.txt", run)["time"][-1] == pytest.approx(1e-9)


@pytest.mark.parametrize("where", [0.05e-9, 0.5e-9, 0.95e-9])
def test_one_long_step_anywhere_is_refused(tmp_path, where):
    run = measure.Transient("case", 1e-9, 10e-12)
    time = np.linspace(0.0, run.stop, 101)
    time = time[np.abs(time - where) > 6e-12]
    write_table(tmp_path / "case.txt", {"time": time, "v(out)": np.sin(time * 1e10)})
    with pytest.raises(measure.MeasurementError, match=r"2e-11 s between rows .* largest step of 1e-11 s"):
        measure.read_transient(tmp_path / "case.txt", run)


def test_transient_without_a_time_scale_is_refused(tmp_path):
    frequency = np.linspace(1e9, 2e9, 11)
    write_table(tmp_path / "case.txt", {"frequency": frequency, "v(out)": frequency})
    with pytest.raises(measure.MeasurementError, match="no column time"):
        measure.read_transient(tmp_path / "case.txt", measure.Transient("case", 1e-9, 10e-12))


@pytest.mark.parametrize("case", ["garbled_waveform.txt", "truncated_waveform.txt", "cut_waveform.txt"])
def test_spectrum_plot_of_a_broken_low_gain_run_prints_nothing(tmp_path, capsys, case):
    write_table(tmp_path / "conversion_hg.txt", conversion_columns())
    shutil.copy(CASES / case, tmp_path / "conversion_lg.txt")
    output = tmp_path / "spectrum.png"
    assert plot.main(["spectrum", str(tmp_path), str(output)]) == 1
    captured = capsys.readouterr()
    print(f"{case}: {captured.err.strip()}")
    assert captured.out == ""
    assert "conversion_lg.txt" in captured.err
    assert not output.exists()


def test_spectrum_plot_of_a_gapped_run_prints_nothing(tmp_path, capsys):
    for mode in ("hg", "lg"):
        write_table(tmp_path / f"conversion_{mode}.txt", conversion_columns())
    drop_rows(tmp_path / "conversion_lg.txt", 10.6e-9, 28.3e-9)
    output = tmp_path / "spectrum.png"
    assert plot.main(["spectrum", str(tmp_path), str(output)]) == 1
    assert capsys.readouterr().out == ""
    assert not output.exists()


def test_spectrum_plot_prints_both_gains(tmp_path, capsys):
    for mode, gain in (("hg", 40e-3), ("lg", 12e-3)):
        write_table(tmp_path / f"conversion_{mode}.txt", conversion_columns(if_diff=gain))
    output = tmp_path / "spectrum.png"
    assert plot.main(["spectrum", str(tmp_path), str(output)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "plot: conversion_hg.txt, gain 20.00 dB"
    assert lines[1] == f"plot: conversion_lg.txt, gain {20 * math.log10(3.0):.2f} dB"
    assert output.stat().st_size > 0


def test_unbiased_run_prints_no_figure(tmp_path, capsys):
    for mode in ("hg", "lg"):
        write_table(tmp_path / f"conversion_{mode}.txt", conversion_columns(iref=0.2e-6))
    assert post.main(["conversion", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def isolation_columns(if_offset=-0.4e-3, mix_offset=2.5e-3, iref=50e-6, iref_op=50e-6, leak_phase=0.0):
    """An LO alone, a small leak, and a mix offset behind a start-up step that decays before the window."""
    time = np.linspace(0, 40e-9, 20001)
    lo = 0.2 * np.sin(2 * np.pi * 2.3e9 * time)
    leak = 1e-5 * np.sin(2 * np.pi * 2.3e9 * time + leak_phase)
    step = -20e-3 * np.exp(-time / 1e-9)
    return {
        "time": time, "v(lo_src_p)": lo, "v(lo_src_n)": -lo, "v(rf_p)": leak, "v(rf_n)": -leak,
        "iref": np.full_like(time, iref), "iref_op": np.full_like(time, iref_op),
        "if_offset": np.full_like(time, if_offset),
        "mix_diff": mix_offset + step + 1e-3 * np.sin(2 * np.pi * 4.6e9 * time),
        "s_p": np.full_like(time, 0.30), "s_n": np.full_like(time, 0.32),
        "quad_proxy": np.full_like(time, 0.9e-3)}


@pytest.mark.parametrize("sign", [1, -1])
def test_isolation_offsets_keep_their_signs(tmp_path, sign):
    write_table(tmp_path / "isolation.txt", isolation_columns(if_offset=-sign * 0.4e-3, mix_offset=sign * 2.5e-3))
    figures = post.isolation(tmp_path)
    assert figures["if_offset_mv"] == pytest.approx(-sign * 0.4, rel=1e-6)
    assert figures["mix_offset_mv"] == pytest.approx(sign * 2.5, abs=0.01)
    assert figures["lo_rf_isolation_db"] == pytest.approx(20 * math.log10(0.4 / 2e-5) - 6.0206, abs=0.01)
    assert figures["s_p_mv"] == pytest.approx(300.0) and figures["s_n_mv"] == pytest.approx(320.0)
    assert figures["quad_proxy_ma"] == pytest.approx(0.9)


@pytest.mark.parametrize("which", ["iref", "iref_op"])
def test_isolation_refuses_an_unbiased_operating_point_or_run(tmp_path, capsys, which):
    write_table(tmp_path / "isolation.txt", isolation_columns(**{which: 2e-6}))
    assert post.main(["isolation", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_isolation_refuses_an_offset_that_moves(tmp_path, capsys):
    columns = isolation_columns()
    columns["if_offset"] = np.linspace(-3e-3, -2e-3, columns["time"].size)
    write_table(tmp_path / "isolation.txt", columns)
    assert post.main(["isolation", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_isolation_without_the_mix_offset_prints_no_figure(tmp_path, capsys):
    columns = isolation_columns()
    del columns["mix_diff"]
    write_table(tmp_path / "isolation.txt", columns)
    assert post.main(["isolation", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


# Isolation floor record

def test_isolation_floor_takes_the_leak_change_as_a_phasor(tmp_path):
    """A leak that only turns in phase between tolerances still has a floor."""
    phases = {"bench": 0.1, "tight": 0.001, "tighter": 0.0}
    for run, phase in phases.items():
        columns = isolation_columns(leak_phase=phase)
        write_table(tmp_path / f"isolation_{run}.txt", {
            name: columns[name] for name in ("time", "v(lo_src_p)", "v(lo_src_n)", "v(rf_p)", "v(rf_n)", "iref")})
    figures = post.isolation_floor(tmp_path)
    leak = 2e-5
    for run in ("bench", "tight"):
        change = leak * 2 * math.sin(phases[run] / 2)
        assert figures[f"floor_{run}_db"] == pytest.approx(20 * math.log10(0.4 / (2 * change)), abs=0.05)
        assert figures[f"lo_rf_isolation_{run}_db"] == pytest.approx(20 * math.log10(0.4 / (2 * leak)), abs=0.01)
    assert figures["floor_bench_db"] < figures["floor_tight_db"]


def test_isolation_floor_needs_all_three_runs(tmp_path, capsys):
    columns = isolation_columns()
    for run in ("bench", "tight"):
        write_table(tmp_path / f"isolation_{run}.txt", {
            name: columns[name] for name in ("time", "v(lo_src_p)", "v(lo_src_n)", "v(rf_p)", "v(rf_n)", "iref")})
    assert post.main(["isolation_floor", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


# LNA noise figure referred to 290 K

def noise_table(density):
    frequency = np.linspace(2.2e9, 2.6e9, 41)
    return {"frequency": frequency, "inoise_spectrum": np.full_like(frequency, math.sqrt(density))}


@pytest.mark.parametrize("celsius", [-40.0, 27.0, 85.0])
def test_noiseless_stage_has_no_noise_figure(celsius):
    kelvin = 273.15 + celsius
    source = 4 * 1.380649e-23 * kelvin * 50
    assert post.lna_noise_figure_db(noise_table(source), kelvin) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("celsius", [-40.0, 27.0, 85.0])
def test_added_noise_of_a_290_k_source_gives_3_db(celsius):
    kelvin = 273.15 + celsius
    source = 4 * 1.380649e-23 * kelvin * 50
    added = 4 * 1.380649e-23 * 290.0 * 50
    assert post.lna_noise_figure_db(noise_table(source + added), kelvin) == pytest.approx(3.0103, abs=1e-4)


def test_input_noise_below_the_source_is_refused():
    kelvin = 300.0
    source = 4 * 1.380649e-23 * kelvin * 50
    with pytest.raises(measure.MeasurementError):
        post.lna_noise_figure_db(noise_table(0.9 * source), kelvin)


def test_startup_prints_a_reference_that_stayed_off(tmp_path, capsys):
    for ramp in ("fast", "slow"):
        time = deck_time(post.STARTUP_RUNS[ramp])
        write_table(tmp_path / f"startup_{ramp}.txt", {
            "time": time, "iref": np.full_like(time, 0.5e-9 if ramp == "fast" else 48e-6),
            **{name: np.full_like(time, 1e-3) for name in STARTUP_CURRENTS}})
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


# Record tables

def write_post_log(folder, figures):
    folder.mkdir(parents=True)
    lines = [f"post record: reading {folder}"] + [f"{name} = {value:.6g}" for name, value in figures.items()]
    (folder / "post.log").write_text("\n".join(lines) + "\n")


def floor_figures(isolation, floor):
    return {"lo_rf_isolation_bench_db": isolation, "lo_rf_isolation_tighter_db": isolation + 0.01,
            "floor_bench_db": floor, "floor_tight_db": floor + 2.0}


@pytest.mark.parametrize("isolation, floor, quoted", [
    (106.8, 158.6, "106.8 dB"), (152.0, 158.6, "at least 148 dB"), (158.6, 152.0, "at least 148 dB"),
    (150.0, 150.0, "at least 143 dB")])
def test_isolation_near_its_floor_is_quoted_as_a_bound(tmp_path, capsys, isolation, floor, quoted):
    write_post_log(tmp_path / "tt", floor_figures(isolation, floor))
    assert records.main(["isolation_floor", str(tmp_path / "tt")]) == 0
    row = capsys.readouterr().out.splitlines()[-1]
    assert row.split(" | ")[-1].rstrip(" |") == quoted


def test_record_of_a_failed_run_prints_no_table(tmp_path, capsys):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "post.log").write_text("post isolation_floor: no such waveform file\n")
    write_post_log(tmp_path / "ss_cold", {"lo_rf_isolation_bench_db": 110.0})
    for folder in ("tt", "ss_cold", "ff_cold"):
        assert records.main(["isolation_floor", str(tmp_path / folder)]) == 1
    assert "|" not in capsys.readouterr().out


def match_figures(s11_hg, s11_lg, zin_hg, zin_lg):
    return {"s11_hg_db": s11_hg, "s11_lg_db": s11_lg, "zin_hg_real_ohm": zin_hg.real, "zin_hg_imag_ohm": zin_hg.imag,
            "zin_lg_real_ohm": zin_lg.real, "zin_lg_imag_ohm": zin_lg.imag, "iref_ua": 50.0}


def test_pad_record_names_corner_pad_and_impedance_signs(tmp_path, capsys):
    write_post_log(tmp_path / "ss_hot_pad_200f", match_figures(-14.04, -10.96, 98.7 + 11.3j, 93.6 - 17.9j))
    assert records.main(["s11_pads", str(tmp_path / "ss_hot_pad_200f")]) == 0
    row = capsys.readouterr().out.splitlines()[-1]
    assert row == "| ss_hot | 200 fF | -14.0 | -11.0 | 98.7 + j11.3 | 93.6 - j17.9 |"


def test_pad_record_without_impedance_or_pad_fails(tmp_path, capsys):
    figures = match_figures(-14.0, -11.0, 100 + 0j, 100 + 0j)
    del figures["zin_lg_imag_ohm"]
    write_post_log(tmp_path / "tt_pad_0", figures)
    write_post_log(tmp_path / "tt", match_figures(-14.0, -11.0, 100 + 0j, 100 + 0j))
    assert records.main(["s11_pads", str(tmp_path / "tt_pad_0")]) == 1
    assert records.main(["s11_pads", str(tmp_path / "tt")]) == 1
    error = capsys.readouterr().err
    assert "no figure zin_lg_imag_ohm" in error
    assert "no corner and pad capacitance" in error


# Sign-off decks and the extracted core

def signoff_decks():
    """Decks of signoff/macwin.toml, the model testbench's among them."""
    config = tomllib.loads((ROOT / "signoff" / "macwin.toml").read_text())
    decks = [bench["deck"] for bench in config["bench"] if "deck" in bench]
    if any(bench.get("command") == "python3 -m macwin.model_bench" for bench in config["bench"]):
        decks += [f"benches/{name}.spice" for name in model_bench.DECKS]
    return sorted(set(decks))


def test_signoff_runs_the_benches_that_read_the_quad_current():
    assert {"benches/conversion.spice", "benches/isolation.spice", "benches/startup.spice"} <= set(signoff_decks())


@pytest.mark.parametrize("deck", signoff_decks())
def test_no_signoff_deck_reads_a_device_inside_the_core(deck):
    """The core is simulated extracted, with renumbered devices, once it has its layout."""
    print(f"reading {deck}")
    lines = [line for line in (ROOT / deck).read_text().splitlines() if not line.lstrip().startswith("*")]
    probes = [line for line in lines if re.search(r"@\S*\.xcore\.", line)]
    assert not probes, f"{deck} reads devices inside mixer_core: {probes}"


# Input impedance at the band centre

def test_impedance_is_read_at_the_band_centre():
    frequency = np.linspace(2.2e9, 2.6e9, 81)
    impedance = 100 + 1j * (frequency - 2.4e9) / 1e7
    assert post.impedance_at(frequency, impedance, 2.4e9) == pytest.approx(100 + 0j)
    assert post.impedance_at(frequency, impedance[::-1], 2.4e9) == pytest.approx(100 + 0j)


def test_impedance_off_the_sweep_fails():
    frequency = np.linspace(2.2e9, 2.6e9, 80)
    with pytest.raises(measure.MeasurementError, match="holds 0 points at 2.4e\\+09 Hz"):
        post.impedance_at(frequency, np.full(80, 100 + 0j), 2.4e9)
