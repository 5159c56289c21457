"""Tests of the cascade model and its testbench"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from macwin import model, model_bench
from macwin.measure import MeasurementError, tone_amplitude
from test_measure import conversion_columns, cut_lines, deck_time, drop_rows, write_table

BOLTZMANN = 1.380649e-23


# Gain

def square_wave(count, value):
    return [value if index < count // 2 else -value for index in range(count)]


def test_square_transconductance_converts_at_two_over_pi():
    conversion = model.conversion_transconductance(square_wave(64, 10e-3))
    assert conversion == pytest.approx(2 / math.pi * 10e-3, rel=2e-3)


def test_conversion_transconductance_does_not_care_where_the_cycle_starts():
    values = np.roll(square_wave(32, 5e-3), 7) * np.exp(0.4j)
    assert model.conversion_transconductance(values) == pytest.approx(
        model.conversion_transconductance(square_wave(32, 5e-3)), rel=1e-12)


def test_constant_transconductance_does_not_convert():
    assert model.conversion_transconductance([8e-3] * 32) == pytest.approx(0.0, abs=1e-15)


def test_too_few_phases_are_refused():
    with pytest.raises(model.ModelError):
        model.conversion_transconductance([1e-3, -1e-3, 1e-3, -1e-3])


def test_load_averages_admittance_over_the_cycle():
    load = model.load_impedance([400.0] * 16 + [1200.0] * 16)
    assert load == pytest.approx(1 / ((1 / 400 + 1 / 1200) / 2), rel=1e-12)


def test_conversion_gain_is_the_product_of_the_stages():
    gain = model.conversion_gain(lna_gain=6.0, transconductance_siemens=5e-3, load_ohm=400.0, buffer_gain=0.9)
    assert gain == pytest.approx(6.0 * 2.0 * 0.9)


@pytest.mark.parametrize("field", ["lna_gain", "transconductance_siemens", "load_ohm", "buffer_gain"])
def test_a_dead_stage_gives_no_gain(field):
    stages = {"lna_gain": 6.0, "transconductance_siemens": 5e-3, "load_ohm": 400.0, "buffer_gain": 0.9}
    stages[field] = 0.0
    with pytest.raises(model.ModelError):
        model.conversion_gain(**stages)


# Noise

def source_noise(celsius, ohm=50.0):
    return 4 * BOLTZMANN * (273.15 + celsius) * ohm


@pytest.mark.parametrize("celsius", [-40, 27, 85])
def test_noiseless_chain_has_0_db_dsb_and_3_db_ssb(celsius):
    gain = [3.0, 3.0]
    gate = [source_noise(celsius) * 40.0] * 2
    kelvin = 273.15 + celsius
    assert model.dsb_noise_figure_db(gate, gate, gain, 0.0, kelvin) == pytest.approx(0.0, abs=1e-9)
    assert model.ssb_noise_figure_db(gate, gate, gain, 0.0, kelvin) == pytest.approx(10 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("celsius", [-40, 27, 85])
def test_added_noise_of_a_290_k_source_gives_3_db(celsius):
    """The source's noise is simulated at the corner's temperature and referred to 290 K."""
    kelvin = 273.15 + celsius
    source = [source_noise(celsius) * 40.0] * 2
    added = [4 * BOLTZMANN * 290.0 * 50.0 * 40.0] * 2
    gate = [own + extra for own, extra in zip(source, added)]
    figure = model.dsb_noise_figure_db(gate, source, [3.0, 3.0], 0.0, kelvin)
    assert figure == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert figure == pytest.approx(3.01, abs=0.005)


def test_mixer_noise_adds_at_the_output():
    gain = [2.0, 2.0]
    source = [1e-17, 1e-17]

    # The mixer adds as much as the source brings from both sidebands
    mixer = 2 * 1e-17 * 4.0
    assert model.dsb_noise_figure_db(source, source, gain, mixer, 290.0) == pytest.approx(10 * math.log10(2))


def test_output_noise_below_the_source_is_refused():
    with pytest.raises(model.ModelError):
        model.noise_factor(0.5e-17, 1e-17, 300.0)


def test_sidebands_must_pair_with_gains():
    with pytest.raises(model.ModelError):
        model.cascade_output_noise([1e-17, 1e-17], [2.0], 0.0)


# Third-order distortion

def test_textbook_two_stage_cascade():
    """Two stages of 0 dBm each, the first with 10 dB of gain, give -10.41 dBm."""
    intercept = model.amplitude_from_dbm(0.0)
    total = model.cascaded_intercept([(math.sqrt(10.0), intercept), (1.0, intercept)])
    assert model.dbm(total) == pytest.approx(-10 * math.log10(11), abs=1e-9)
    assert model.dbm(total) == pytest.approx(-10.41, abs=0.005)


def test_cascade_is_held_by_its_weakest_stage_in_either_order():
    strong = model.amplitude_from_dbm(20.0)
    weak = model.amplitude_from_dbm(-10.0)
    assert model.dbm(model.cascaded_intercept([(1.0, strong), (1.0, weak)])) == pytest.approx(-10.0, abs=0.01)
    assert model.dbm(model.cascaded_intercept([(1.0, weak), (1.0, strong)])) == pytest.approx(-10.0, abs=0.01)


def test_dbm_is_referred_to_100_ohm():
    assert model.dbm(math.sqrt(2 * 100 * 1e-3)) == pytest.approx(0.0, abs=1e-12)


def cubic_two_tone(intercept_dbm, tone_dbm, frequencies=(2.4e9, 2.45e9), duration=30e-9, step=2e-12):
    """Two tones through y = x - a3 x^3, whose intercept is sqrt(4 / (3 a3))."""
    intercept = model.amplitude_from_dbm(intercept_dbm)
    cubic = 4.0 / (3.0 * intercept ** 2)
    time = np.arange(0.0, duration + step / 2, step)
    tone = model.amplitude_from_dbm(tone_dbm)
    pins = sum(tone * np.sin(2 * np.pi * frequency * time) for frequency in frequencies)
    return time, pins, pins - cubic * pins ** 3


def test_iip3_of_a_cubic_from_its_two_tone():
    time, pins, output = cubic_two_tone(-5.0, -35.0)
    tones = [tone_amplitude(time, pins, frequency, 10e-9, 30e-9) for frequency in (2.4e9, 2.45e9)]
    fundamental = [tone_amplitude(time, output, frequency, 10e-9, 30e-9) for frequency in (2.4e9, 2.45e9)]
    third = [tone_amplitude(time, output, frequency, 10e-9, 30e-9) for frequency in (2.35e9, 2.5e9)]
    intercept = model.intercept_amplitude(np.mean(tones), np.mean(fundamental), max(third))
    assert model.dbm(intercept) == pytest.approx(-5.0, abs=0.02)


def test_a_compressed_run_is_refused():
    with pytest.raises(model.ModelError):
        model.intercept_amplitude(0.1, 0.01, 0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_larger_product_is_taken_in_both_orders(order):
    assert model_bench.largest_product([2e-4, 5e-4][::order]) == 5e-4


# A whole synthetic run of the testbench

SIGNAL_HZ = 2.4e9
LNA_GAIN = {"hg": 6.0, "lg": 2.0}
TRANSCONDUCTANCE = 8e-3
LOAD_OHM = 450.0
BUFFER_GAIN = 0.9
NODE_FARAD = 400e-15
NODE_SIEMENS = 7e-3
MIM_FARAD = 3.04e-12
MIXER_NOISE = (8e-9) ** 2
LNA_INTERCEPT_DBM = {"hg": -5.0, "lg": 8.0}
MIXER_INTERCEPT_VOLT = 0.35

# First Fourier coefficient of a square wave sampled at the testbench's phases, near 2/pi
SQUARE_CONVERSION = 2 / (model_bench.PHASES * math.sin(math.pi / model_bench.PHASES))


def complex_columns(columns):
    table = {}
    for name, value in columns.items():
        if np.iscomplexobj(value):
            table[f"real({name})"] = value.real
            table[f"imag({name})"] = value.imag
        else:
            table[name] = value
    return table


def lna_gate_noise(celsius, mode):
    """Gate noise of an LNA with a 2 dB noise figure at 290 K."""
    source = source_noise(celsius) * LNA_GAIN[mode] ** 2
    added = (10 ** 0.2 - 1) * 4 * BOLTZMANN * 290.0 * 50.0 * LNA_GAIN[mode] ** 2
    return source, source + added


def write_lo_run(folder, amplitude=0.25, growth=0.0, iref=50e-6):
    """14 LO periods at the quad gates, growing by the fraction growth each period."""
    time = deck_time(model_bench.LO_RUN)
    envelope = amplitude * (1.0 + growth) ** (time * 2.3e9 - 14)
    lo = 0.5 * envelope * np.sin(2 * np.pi * 2.3e9 * time)
    write_table(folder / "model_lo.txt", {
        "time": time, "v(xmixer.lo_gate_p)": 0.95 + lo, "v(xmixer.lo_gate_n)": 0.95 - lo,
        "v(v_lo)": np.full_like(time, 0.95), "iref": np.full_like(time, iref)})


def write_frozen_run(folder, celsius, phases=model_bench.PHASES, iref=50e-6):
    write_lo_run(folder, iref=iref)
    rf_sweep = np.array([100e6, 2.2e9, 2.4e9])
    tank_sweep = np.linspace(1.6e9, 3.2e9, 33)
    inductance = model_bench.source_inductance()
    for phase in range(phases):
        sign = 1.0 if phase < phases // 2 else -1.0
        gate = np.full(3, 6.0 + 0j)
        load = np.full(3, LOAD_OHM + 0j)
        write_table(folder / f"model_phase{phase}_rf.txt", complex_columns({
            "frequency": rf_sweep, "vin": np.ones(3, complex), "vgate": gate,
            "vmix": sign * TRANSCONDUCTANCE * load * gate, "iref": np.full(3, iref)}))
        write_table(folder / f"model_phase{phase}_mix.txt", complex_columns({
            "frequency": rf_sweep, "vmix": load, "vout": BUFFER_GAIN * load, "iref": np.full(3, iref)}))

        # Two nodes of NODE_FARAD against Lres and its MIM in series
        omega = 2 * np.pi * tank_sweep
        coil = 1j * omega * inductance + 2 * np.pi * 2.4e9 * inductance / 10
        tank = 1 / (coil + 1 / (1j * omega * MIM_FARAD))
        node = NODE_SIEMENS + 1j * omega * NODE_FARAD / 2
        voltage = 1 / (node + tank)
        write_table(folder / f"model_phase{phase}_s.txt", complex_columns({
            "frequency": tank_sweep, "vs": voltage, "vlres": voltage * tank * coil,
            "iref": np.full(33, iref)}))
        write_table(folder / f"model_phase{phase}_noise.txt", {
            "frequency": np.array([100e6]), "onoise_spectrum": np.array([math.sqrt(MIXER_NOISE)]),
            "iref": np.array([iref])})

    for mode in ("hg", "lg"):
        rest = np.array([2.2e9, 2.4e9])
        write_table(folder / f"model_rest_{mode}.txt", complex_columns({
            "frequency": rest, "vin": np.ones(2, complex), "vgate": np.full(2, LNA_GAIN[mode] + 0j),
            "iref": np.full(2, iref)}))
        source, total = lna_gate_noise(celsius, mode)
        for band, frequency in (("signal", 2.4e9), ("image", 2.2e9)):
            write_table(folder / f"model_rest_{mode}_noise_{band}.txt", {
                "frequency": np.array([frequency]),
                "inoise_spectrum": np.array([math.sqrt(total) / LNA_GAIN[mode]]),
                "onoise_spectrum": np.array([math.sqrt(total)]), "iref": np.array([iref])})


def write_two_tone_runs(folder, iref=50e-6):
    for mode in ("hg", "lg"):
        time, pins, output = cubic_two_tone(LNA_INTERCEPT_DBM[mode], -35.0)
        gates = LNA_GAIN[mode] * output
        write_table(folder / f"model_lna_{mode}.txt", {
            "time": time, "v(rf_p)": pins / 2, "v(rf_n)": -pins / 2,
            "v(xdut.xmixer.xopen.gm_p)": gates / 2, "v(xdut.xmixer.xopen.gm_n)": -gates / 2,
            "iref": np.full_like(time, iref)})

    # Mixer products placed as a cubic with the LO's 2/pi would place them
    time = np.arange(0.0, 70e-9 + 1e-12, 4e-12)
    tone = 0.03
    gain = 2 / math.pi * TRANSCONDUCTANCE * LOAD_OHM * BUFFER_GAIN
    third = gain * tone * (tone / MIXER_INTERCEPT_VOLT) ** 2
    gates = sum(tone * np.sin(2 * np.pi * frequency * time) for frequency in (2.4e9, 2.42e9))
    output = (sum(gain * tone * np.sin(2 * np.pi * frequency * time) for frequency in (100e6, 120e6))
              + sum(third * np.sin(2 * np.pi * frequency * time) for frequency in (80e6, 140e6)))
    write_table(folder / "model_mixer.txt", {
        "time": time, "v(xmixer.xopen.gm_p)": gates / 2, "v(xmixer.xopen.gm_n)": -gates / 2,
        "v(if_p)": 0.6 + output / 2, "v(if_n)": 0.6 - output / 2, "iref": np.full_like(time, iref)})


def model_gain(mode):
    return LNA_GAIN[mode] * SQUARE_CONVERSION * TRANSCONDUCTANCE * LOAD_OHM * BUFFER_GAIN


def write_synthetic_run(folder, celsius=27.0, transistor_offset_db=0.0):
    print(f"writing a synthetic model run at {celsius} C")
    write_frozen_run(folder, celsius)
    write_two_tone_runs(folder)
    for mode in ("hg", "lg"):
        gain = model_gain(mode) * 10 ** (transistor_offset_db / 20)
        write_table(folder / f"conversion_{mode}.txt", conversion_columns(rf_diff=4e-3, if_diff=4e-3 * gain))


@pytest.fixture(scope="module")
def synthetic_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    write_synthetic_run(folder, transistor_offset_db=0.4)
    return folder


def test_synthetic_run_gives_the_stages_gains(synthetic_run):
    figures = model_bench.model_figures(synthetic_run, 300.15)
    for mode in ("hg", "lg"):
        assert figures[f"model_gain_{mode}_db"] == pytest.approx(20 * math.log10(model_gain(mode)), abs=0.01)
    assert figures["lna_gain_hg_db"] == pytest.approx(20 * math.log10(6.0), abs=1e-6)
    assert figures["load_ohm"] == pytest.approx(LOAD_OHM, rel=1e-6)
    assert figures["buffer_gain_db"] == pytest.approx(20 * math.log10(BUFFER_GAIN), abs=1e-6)


def test_model_below_the_transistors_reads_as_an_error_of_the_same_size(synthetic_run):
    figures = model_bench.model_figures(synthetic_run, 300.15)
    assert figures["gain_difference_hg_db"] == pytest.approx(-0.4, abs=0.01)
    assert figures["gain_error_db"] == pytest.approx(0.4, abs=0.01)


def test_synthetic_run_gives_the_source_node(synthetic_run):
    figures = model_bench.model_figures(synthetic_run, 300.15)
    assert figures["s_node_cap_ff"] == pytest.approx(1e15 * NODE_FARAD, rel=1e-3)

    # Lres and its MIM in series across half a node's capacitance, the coil's loss aside
    inductance = model_bench.source_inductance()
    resonance = math.sqrt((1 / MIM_FARAD + 2 / NODE_FARAD) / inductance) / (2 * math.pi)
    assert figures["tank_resonance_ghz"] == pytest.approx(1e-9 * resonance, rel=0.02)


def test_synthetic_run_gives_the_noise_figure(synthetic_run):
    figures = model_bench.model_figures(synthetic_run, 300.15)
    assert figures["lna_nf_hg_db"] == pytest.approx(2.0, abs=1e-6)
    source, total = lna_gate_noise(27.0, "hg")
    mixer = (SQUARE_CONVERSION * TRANSCONDUCTANCE * LOAD_OHM * BUFFER_GAIN) ** 2
    expected = model.dsb_noise_figure_db([total, total], [source, source], [math.sqrt(mixer)] * 2,
                                         MIXER_NOISE, 300.15)
    assert figures["nf_dsb_db"] == pytest.approx(expected, abs=1e-3)
    assert figures["nf_dsb_db"] > 2.0


def test_synthetic_run_gives_the_cascaded_iip3(synthetic_run):
    figures = model_bench.model_figures(synthetic_run, 300.15)
    assert figures["lna_iip3_lg_dbm"] == pytest.approx(LNA_INTERCEPT_DBM["lg"], abs=0.05)
    expected = model.dbm(model.cascaded_intercept([
        (LNA_GAIN["lg"], model.amplitude_from_dbm(LNA_INTERCEPT_DBM["lg"])), (1.0, MIXER_INTERCEPT_VOLT)]))
    assert figures["iip3_lg_dbm"] == pytest.approx(expected, abs=0.05)


def test_iip3_of_minus_25_dbm_prints_minus_25(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(model_bench, "model_figures", lambda folder, kelvin: {"iip3_lg_dbm": -25.0})
    assert model_bench.main(["read", str(tmp_path), "27"]) == 0
    assert capsys.readouterr().out.strip() == "iip3_lg_dbm = -25"


def test_rows_are_printed_first(synthetic_run, capsys):
    assert model_bench.main(["read", str(synthetic_run), "27"]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names[:3] == ["nf_dsb_db", "iip3_lg_dbm", "gain_error_db"]


@pytest.mark.parametrize("name", ["model_phase5_rf.txt", "model_rest_lg_noise_image.txt", "model_mixer.txt",
                                  "conversion_hg.txt", "model_lna_hg.txt", "model_lo.txt"])
def test_missing_block_result_prints_no_figure(tmp_path, capsys, name):
    write_synthetic_run(tmp_path)
    capsys.readouterr()
    (tmp_path / name).unlink()
    assert model_bench.main(["read", str(tmp_path), "27"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert name in captured.err


@pytest.mark.parametrize("name", ["model_phase11_mix.txt", "model_rest_hg_noise_signal.txt", "model_phase3_s.txt"])
def test_garbled_block_result_prints_no_figure(tmp_path, capsys, name):
    write_synthetic_run(tmp_path)
    capsys.readouterr()
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[1] = lines[1].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert model_bench.main(["read", str(tmp_path), "27"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not a number" in captured.err


def test_unbiased_phase_prints_no_figure(tmp_path, capsys):
    write_synthetic_run(tmp_path)
    write_frozen_run(tmp_path, 27.0, iref=2e-6)
    capsys.readouterr()
    assert model_bench.main(["read", str(tmp_path), "27"]) == 1
    assert capsys.readouterr().out == ""


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_simulator_error_lines_fail_the_run():
    for line in ("Error: no such vector vdd", "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                 "tran simulation(s) aborted"):
        assert model_bench.SIMULATOR_ERROR.match(line)
    assert not model_bench.SIMULATOR_ERROR.match("Warning: Model issue on line 343")


def test_decks_get_the_corner_after_their_title(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("* title\n.include circuits/mixer.spice\nr1 a 0 1k\n.end\n")
    lines = model_bench.compose_deck(deck, "/run/header.spice", "/run/cells.spice").splitlines()
    assert lines[:3] == ["* title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert lines[3] == f".include {model_bench.ROOT / 'circuits/mixer.spice'}"


def test_decks_leave_out_their_copies_of_the_bench_cells(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("* title\n.include circuits/bias.spice\n.include circuits/mixer_core.spice\n"
                    ".include circuits/mixer.spice\n.end\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n.subckt mixer_core gm_p gm_n\n.ends\n")
    lines = model_bench.compose_deck(deck, "/run/header.spice", cells).splitlines()
    assert lines[3] == f".include {model_bench.ROOT / 'circuits/bias.spice'}"
    assert lines[4].startswith("* .include circuits/mixer_core.spice left out")
    assert lines[5] == f".include {model_bench.ROOT / 'circuits/mixer.spice'}"


def test_lres_is_read_from_the_mixer_netlist():
    assert model_bench.source_inductance() == pytest.approx(15e-9)


def test_spice_numbers():
    assert model_bench.spice_number("33n") == pytest.approx(33e-9)
    assert model_bench.spice_number("2.5meg") == pytest.approx(2.5e6)
    with pytest.raises(model_bench.BenchError):
        model_bench.spice_number("33nH")


# Large signals

def test_cubic_stage_has_its_intercept():
    intercept = model.amplitude_from_dbm(-10.0)
    time = np.arange(0.0, 20e-9 + 1e-12, 2e-12)
    tone = model.amplitude_from_dbm(-40.0)
    pins = sum(tone * np.sin(2 * np.pi * frequency * time) for frequency in (2.4e9, 2.45e9))
    output = model.cubic_stage(pins, 3.0, intercept)
    fundamental = tone_amplitude(time, output, 2.4e9, 0.0, 20e-9)
    third = tone_amplitude(time, output, 2.35e9, 0.0, 20e-9)
    assert model.dbm(model.intercept_amplitude(tone, fundamental, third)) == pytest.approx(-10.0, abs=0.02)


def test_one_cubic_stage_compresses_1_db_9_64_db_below_its_intercept():
    intercept = model.amplitude_from_dbm(0.0)
    amplitude = intercept * math.sqrt(1 - 10 ** (-1 / 20))
    gain = model.compressed_gain([(2.0, intercept)], amplitude)
    assert 20 * math.log10(gain / 2.0) == pytest.approx(-1.0, abs=1e-9)
    assert model.dbm(amplitude) == pytest.approx(-9.64, abs=0.01)


def test_small_tone_sees_the_small_signal_gain():
    stages = [(3.0, 0.5), (2.0, 0.3)]
    assert model.compressed_gain(stages, 1e-6) == pytest.approx(6.0, rel=1e-6)


def test_a_stage_past_its_peak_is_refused():
    with pytest.raises(model.ModelError):
        model.compressed_gain([(1.0, 0.1)], 0.2)


# LO transient of the frozen phases

def test_lo_run_gives_its_reference(tmp_path):
    write_lo_run(tmp_path, iref=42e-6)
    assert model_bench.lo_run(tmp_path) == pytest.approx(42.0)


@pytest.mark.parametrize("change, message", [
    ({"amplitude": 0.02}, "model_lo.txt: LO of 20 mV peak at the quad gates, below 100 mV"),
    ({"growth": 0.05}, "model_lo.txt: LO at the quad gates moves from"),
    ({"iref": 1e-6}, "bias reference at 1 uA")])
def test_lo_run_without_a_settled_lo_or_bias_prints_no_figure(tmp_path, capsys, change, message):
    write_synthetic_run(tmp_path)
    write_lo_run(tmp_path, **change)
    capsys.readouterr()
    print(f"LO run with {change}")
    assert model_bench.main(["read", str(tmp_path), "27"]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert message in captured.err


@pytest.mark.parametrize("name, count", [("model_lo.txt", 1), ("model_lo.txt", 200), ("model_mixer.txt", 1),
                                         ("model_lna_lg.txt", 1), ("conversion_lg.txt", 1)])
def test_transient_cut_on_a_whole_line_prints_no_figure(tmp_path, capsys, name, count):
    write_synthetic_run(tmp_path)
    print(f"{name} cut {count} lines before its end")
    cut_lines(tmp_path / name, count)
    capsys.readouterr()
    assert model_bench.main(["read", str(tmp_path), "27"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"{name}: the run ends at" in captured.err


@pytest.mark.parametrize("name", ["model_lo.txt", "model_mixer.txt", "model_lna_hg.txt"])
def test_gapped_transient_prints_no_figure(tmp_path, capsys, name):
    write_synthetic_run(tmp_path)
    capsys.readouterr()
    stop = {"model_lo.txt": 5e-9, "model_mixer.txt": 40e-9, "model_lna_hg.txt": 20e-9}[name]
    drop_rows(tmp_path / name, stop - 0.5e-9, stop)
    assert model_bench.main(["read", str(tmp_path), "27"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"{name}: " in captured.err and "so rows are missing" in captured.err


# Testbench without ngspice

def test_bench_without_ngspice_says_so_in_one_line(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    environment = {**os.environ, "PATH": str(empty), "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice",
                   "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_TEMP": "27"}
    print("running the model testbench with no ngspice on the PATH")
    result = subprocess.run([sys.executable, "-m", "macwin.model_bench"], cwd=Path(__file__).parent.parent,
                            env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.splitlines() == ["model: ngspice is not on the PATH"]
    assert not list(tmp_path.glob("*.sp"))
