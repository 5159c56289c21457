"""Tests of the model records"""

import math
from pathlib import Path

import numpy as np
import pytest

from macwin import datasheet, model, model_records
from macwin.measure import MeasurementError
from macwin.model_records import Point, RecordError, Run
from test_measure import write_table
from test_model import model_gain, write_frozen_run

CASES = Path(__file__).parent / "cases"
BLOCKS = ("bias", "lna_core", "mixer_core", "if_buffer")
EXTRACTED = "* The cells of bench model\n" + "".join(
    f"* {block}, extracted by Magic\n.subckt {block} a b\n.ends\n" for block in BLOCKS)
SCHEMATIC = "* The cells of bench model\n" + "".join(f".subckt {block} a b\n.ends\n" for block in BLOCKS)


def run_folder(path, cells=EXTRACTED, post=None, run=None):
    path.mkdir(parents=True)
    (path / "cells.spice").write_text(cells)
    if post is not None:
        (path / "post.log").write_text(post)
    if run is not None:
        (path / "run.log").write_text(run)
    return path


# Levels

def test_minus_40_dbm_available_is_6_325_mv_of_emf():
    assert model_records.emf_amplitude(-40.0) == pytest.approx(6.325e-3, rel=1e-3)
    assert model_records.available_dbm(6.3246e-3) == pytest.approx(-40.0, abs=1e-3)


def test_make_two_tone_level_is_its_decks_tone():
    assert model_records.emf_amplitude(model_records.TWO_TONE_RECORD_DBM) == pytest.approx(28.3e-3, rel=2e-3)


def test_run_names_and_settings():
    runs = {run.name: run for run in model_records.planned_runs()}
    assert runs["compression_lg_m17dbm"].settings["high_gain"] == 0
    assert runs["compression_hg_m22dbm"].settings["high_gain"] == 1
    band = runs["band_hg_2.5ghz"].settings
    assert band["rf_hz"] - band["lo_hz"] == pytest.approx(100e6)
    command = model_records.sim_command(runs["two_tone_m33dbm"])
    assert command[:4] == ["signoff", "sim", "benches/records.toml", "two_tone"]
    assert "tone=0.01415892" in command


# Cubic cascade

def test_one_stage_compresses_1_db_at_9_64_db_below_its_intercept():
    stages = [(2.0, model.amplitude_from_dbm(0.0))]
    assert model_records.input_1db_dbm(stages) == pytest.approx(-9.64, abs=0.01)


def test_second_stage_behind_gain_sets_the_compression_point():
    intercept = model.amplitude_from_dbm(0.0)
    alone = model_records.input_1db_dbm([(1.0, intercept)])
    behind = model_records.input_1db_dbm([(10.0, model.amplitude_from_dbm(40.0)), (1.0, intercept)])
    assert behind == pytest.approx(alone - 20.0, abs=0.01)


def test_small_two_tone_gives_the_cascaded_intercept():
    stages = [(1.9, model.amplitude_from_dbm(2.0)), (2.2, 0.356)]
    expected = model.dbm(model.cascaded_intercept([(1.9, model.amplitude_from_dbm(2.0)), (1.0, 0.356)]))
    assert model_records.cascade_iip3_dbm(stages, -60.0) == pytest.approx(expected, abs=0.005)


def test_one_cubic_stage_keeps_its_intercept_at_every_small_level():
    stages = [(3.0, model.amplitude_from_dbm(-5.0))]
    for level in (-50.0, -40.0):
        assert model_records.cascade_iip3_dbm(stages, level) == pytest.approx(-5.0, abs=0.02)


def test_a_cascade_loses_intercept_as_the_tones_grow():
    stages = [(1.9, model.amplitude_from_dbm(2.0)), (2.2, 0.356)]
    low = model_records.cascade_iip3_dbm(stages, -40.0)
    high = model_records.cascade_iip3_dbm(stages, -20.0)
    assert high < low - 0.1


def test_curve_stops_short_of_every_peak():
    stages = [(2.0, 0.5), (2.0, 0.4)]
    curve = model_records.compression_curve(stages, start=-45.0, step=0.5)
    last = curve[-1][0]
    assert model_records.short_of_peak(stages, last)
    assert not model_records.short_of_peak(stages, last + 0.5)
    assert curve[0][1] == pytest.approx(model_records.small_signal_db(stages), abs=0.01)


def test_curve_past_a_peak_from_the_start_is_refused():
    with pytest.raises(RecordError, match="past a stage's peak"):
        model_records.compression_curve([(1.0, 1e-3)], start=-20.0)


# Transistor compression point

def test_compression_point_is_interpolated_between_levels():
    points = [(-40.0, 20.0), (-30.0, 19.8), (-20.0, 18.6), (-10.0, 15.0)]
    assert model_records.transistor_1db_dbm(points) == pytest.approx(-30.0 + 10.0 * 0.8 / 1.2)


def test_compression_point_not_reached_is_none():
    assert model_records.transistor_1db_dbm([(-40.0, 20.0), (-30.0, 19.9), (-20.0, 19.5)]) is None


def test_falling_levels_are_refused():
    with pytest.raises(RecordError, match="do not rise"):
        model_records.transistor_1db_dbm([(-30.0, 20.0), (-40.0, 18.0)])


def model_figures():
    return {"lna_two_tone_gain_hg_db": 15.4, "lna_iip3_hg_dbm": -10.2, "lna_two_tone_gain_lg_db": 5.6,
            "lna_iip3_lg_dbm": 2.0, "mixer_gain_db": 7.0, "mixer_iip3_mv": 356.0}


def cascade_points(figures, failed=()):
    """Transistor points whose gain the cubic cascade itself gives, at every planned level."""
    points = {}
    for mode, levels in model_records.COMPRESSION_DBM.items():
        stages = model_records.cascade_stages(figures, mode)
        for level in levels:
            name = f"compression_{mode}_{model_records.level_name(level)}"
            run = Run(name, "conversion_point", {})
            if name in failed:
                points[name] = Point(run, Path(name), {}, "doAnalyses: TRAN:  Timestep too small")
                continue
            gain = model_records.cascade_gain_db(stages, level) if model_records.short_of_peak(stages, level) \
                else model_records.small_signal_db(stages) - 6.0
            points[name] = Point(run, Path(name), {
                "high_gain": float(mode == "hg"), "available_dbm": float(level), "rf_ghz": 2.4,
                "input_dbm": float(level), "gain_db": gain, "quad_vds_min_mv": 80.0}, None)
    return points


def test_points_that_follow_the_model_give_its_compression_point():
    figures = model_figures()
    record = model_records.compression_record(figures, cascade_points(figures))
    for mode in model_records.MODES:
        assert record[mode]["transistor_1db_dbm"] == pytest.approx(record[mode]["model_1db_dbm"], abs=0.3)
    assert record["lg"]["model_1db_dbm"] > record["hg"]["model_1db_dbm"] + 5.0


def test_model_run_without_a_stage_parameter_fails():
    figures = model_figures()
    del figures["mixer_iip3_mv"]
    with pytest.raises(RecordError, match="printed no mixer_iip3_mv"):
        model_records.cascade_stages(figures, "lg")


def test_failed_point_is_listed_in_the_page():
    figures = model_figures()
    points = cascade_points(figures, failed=("compression_lg_m24dbm",))
    record = model_records.compression_record(figures, points)
    text = "\n".join(model_records.compression_section(record))
    assert "failed: doAnalyses: TRAN:  Timestep too small" in text


def test_failed_small_signal_run_is_refused():
    figures = model_figures()
    with pytest.raises(RecordError, match="small-signal run failed"):
        model_records.compression_record(figures, cascade_points(figures, failed=("compression_hg_m40dbm",)))


def test_point_at_another_level_than_planned_is_refused():
    figures = model_figures()
    points = cascade_points(figures)
    name = "compression_hg_m28dbm"
    points[name] = points[name]._replace(figures={**points[name].figures, "available_dbm": -25.0})
    with pytest.raises(RecordError, match="planned at -28"):
        model_records.compression_record(figures, points)


# Testbench post

def point_columns(gain=4.0, pins=20e-3, rf_hz=2.4e9, lo_hz=2.3e9, high_gain=1.0, tone=6.3246e-3):
    time = np.linspace(0.0, 40e-9, 20001)
    rf = 0.5 * pins * np.sin(2 * np.pi * rf_hz * time)
    output = 0.5 * gain * pins * np.sin(2 * np.pi * (rf_hz - lo_hz) * time + 0.7)
    columns = {"time": time, "v(rf_p)": rf, "v(rf_n)": -rf, "v(if_p)": 0.65 + output, "v(if_n)": 0.65 - output,
               "iref": np.full_like(time, 50e-6), "tone": np.full_like(time, tone),
               "high_gain": np.full_like(time, high_gain), "rf_ghz": np.full_like(time, rf_hz / 1e9),
               "lo_ghz": np.full_like(time, lo_hz / 1e9), "lo_mv": np.full_like(time, 400.0),
               "lo_edge_ps": np.full_like(time, 50.0)}
    for index in range(4):
        columns[f"quad_vds{index}"] = 0.2 + 0.05 * index + 0.05 * np.sin(2 * np.pi * lo_hz * time)
    return columns


@pytest.mark.parametrize("gain,rf_hz,lo_hz", [(4.0, 2.4e9, 2.3e9), (0.25, 2.5e9, 2.4e9)])
def test_post_reads_the_gain_at_the_runs_own_frequencies(tmp_path, gain, rf_hz, lo_hz):
    write_table(tmp_path / "conversion_point.txt", point_columns(gain=gain, rf_hz=rf_hz, lo_hz=lo_hz))
    figures = model_records.conversion_point(tmp_path)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert figures["input_dbm"] == pytest.approx(model.dbm(20e-3), abs=0.01)
    assert figures["available_dbm"] == pytest.approx(-40.0, abs=0.01)
    assert figures["rf_ghz"] == pytest.approx(rf_hz / 1e9)
    assert (figures["lo_mv"], figures["lo_edge_ps"]) == (400.0, 50.0)
    assert figures["quad_vds_min_mv"] == pytest.approx(150.0, abs=1.0)


def test_post_refuses_a_setting_that_moves(tmp_path):
    columns = point_columns()
    columns["rf_ghz"] = np.linspace(2.4, 2.5, columns["time"].size)
    write_table(tmp_path / "conversion_point.txt", columns)
    with pytest.raises(MeasurementError, match="rf_ghz changes"):
        model_records.conversion_point(tmp_path)


def test_post_of_a_missing_run_prints_nothing(tmp_path, capsys):
    assert model_records.main(["post", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such waveform file" in captured.err


# Run folders

def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(RecordError, match="never made"):
        model_records.only_folder(tmp_path / "spec" / "conversion_point")


def test_two_run_folders_under_one_point_fail(tmp_path):
    spec = tmp_path / "spec" / "conversion_point"
    (spec / "tt_a").mkdir(parents=True)
    (spec / "tt_b").mkdir()
    with pytest.raises(RecordError, match="2 run folders, not one"):
        model_records.only_folder(spec)


def test_failed_simulation_becomes_a_listed_failure(tmp_path):
    folder = run_folder(tmp_path / "tt", run="Circuit: title\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    point = model_records.read_point(Run("compression_lg_m11dbm", "conversion_point", {}), folder)
    assert point.figures == {}
    assert "Timestep too small" in point.failure


def test_refused_post_becomes_a_listed_failure(tmp_path):
    folder = run_folder(tmp_path / "tt", post="post two_tone: bias reference at 0.1 uA, below 10 uA\n",
                        run="Circuit: title\n")
    point = model_records.read_point(Run("two_tone_m33dbm", "two_tone", {}), folder)
    assert "bias reference at 0.1 uA" in point.failure


def test_folder_without_any_log_fails(tmp_path):
    folder = run_folder(tmp_path / "tt")
    with pytest.raises(RecordError, match="holds no run"):
        model_records.read_point(Run("band_hg_2.5ghz", "conversion_point", {}), folder)


def test_run_of_the_schematic_core_fails(tmp_path):
    folder = run_folder(tmp_path / "tt", cells=SCHEMATIC, post="gain_db = 22.6\n")
    with pytest.raises(RecordError, match="schematic view, not the extracted one"):
        model_records.read_point(Run("band_hg_2.5ghz", "conversion_point", {}), folder)


# Model testbench runs

def model_run(root, corners=model_records.CORNERS, log=CASES / "model_command.log"):
    for corner in corners:
        folder = run_folder(model_records.model_folder(corner, root))
        (folder / "command.log").write_text(Path(log).read_text())


def test_printed_figures_of_a_known_log():
    figures = model_records.printed_figures(CASES / "model_command.log")
    assert figures["iip3_lg_dbm"] == -8.08009
    assert figures["mixer_iip3_mv"] == 356.103
    assert len(figures) == 34


def test_garbled_log_fails():
    with pytest.raises(RecordError, match="model_command_garbled.log: not a number: mixer_gain_db = 6.96x37"):
        model_records.printed_figures(CASES / "model_command_garbled.log")


def test_log_without_figures_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model: simulating model_frozen\nmodel: model_frozen failed (exit 1)\n")
    with pytest.raises(RecordError, match="no figure, so the run failed"):
        model_records.printed_figures(log)


def test_missing_corner_of_the_model_fails(tmp_path):
    model_run(tmp_path, corners=("tt", "ss_cold", "ff_cold"))
    with pytest.raises(RecordError, match="no run folder of the model testbench at ss_hot"):
        model_records.model_runs(tmp_path)


def test_model_table_holds_every_printed_figure_and_reads_back(tmp_path):
    model_run(tmp_path / "runs")
    rows = model_records.model_records(model_records.model_runs(tmp_path / "runs"))
    assert len(rows) == 34 * len(model_records.CORNERS)
    path = tmp_path / "model.csv"
    model_records.write_model_table(path, rows)
    assert path.read_text().startswith("# Generated by make model_records")
    back = datasheet.read_records(path)
    assert {row.view for row in back} == {"model"}
    assert {row.run for row in back} == {"make model_records"}
    summaries = {summary.figure: summary for summary in datasheet.summarize(back)}
    assert summaries["model.model_gain_hg_db"].typical == pytest.approx(22.806)
    assert "model.lna_gain_hg_db" not in summaries


def test_figure_unknown_to_the_datasheet_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text((CASES / "model_command.log").read_text() + "quad_current_ma = 0.8\n")
    model_run(tmp_path / "runs", log=log)
    with pytest.raises(RecordError, match="quad_current_ma, which has no entry"):
        model_records.model_records(model_records.model_runs(tmp_path / "runs"))


# Model gain over frequency

@pytest.mark.parametrize("mode", ["hg", "lg"])
def test_band_gain_of_a_synthetic_run_is_the_stages_product(tmp_path, mode):
    write_frozen_run(tmp_path, 27.0)
    gains = model_records.model_band(tmp_path, mode, frequencies=(2.4e9,))
    assert gains[0] == pytest.approx(20 * math.log10(model_gain(mode)), abs=0.01)


def test_band_gain_off_the_sweep_fails(tmp_path):
    write_frozen_run(tmp_path, 27.0)
    with pytest.raises(RecordError, match="no point at 2.45e"):
        model_records.model_band(tmp_path, "hg", frequencies=(2.45e9,))


def test_write_without_runs_fails_and_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert model_records.main(["write"]) == 1
    assert "no run folder of the model testbench at tt" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()
