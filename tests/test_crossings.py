"""Tests of the bias headroom post and the crossings table"""

import numpy as np
import pytest

from macwin import crossings, post
from macwin.measure import MeasurementError
from test_measure import deck_time


def write_headroom(path, iref=50e-6, degen_vds=0.35, degen_vdsat=0.15):
    time = deck_time(post.BIAS_HEADROOM_RUN)
    columns = {
        "time": time,
        "iref": np.full_like(time, iref),
        "bias_supply": np.full_like(time, 9.5 * iref),
    }
    for device in post.HEADROOM_DEVICES + post.HEADROOM_STACK:
        columns[f"{device}_vds"] = np.full_like(time, 0.6)
        columns[f"{device}_vdsat"] = np.full_like(time, 0.25)
    columns["degen_vds"] = np.full_like(time, degen_vds)
    columns["degen_vdsat"] = np.full_like(time, degen_vdsat)
    with open(path / "bias_headroom.txt", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in np.column_stack(list(columns.values())):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def edit_column(path, name, value):
    """Set every row of one column to value, or drop the column where value is None."""
    lines = [line.split() for line in path.read_text().splitlines()]
    index = lines[0].index(name)
    for row in lines:
        if value is None:
            del row[index]
        elif row is not lines[0]:
            row[index] = value
    path.write_text("\n".join(" ".join(row) for row in lines) + "\n")


# Bias headroom post

def test_headroom_picks_the_least_margin(tmp_path):
    write_headroom(tmp_path)
    figures = post.bias_headroom(tmp_path)
    assert figures["iref_ua"] == pytest.approx(50.0)
    assert figures["bias_supply_ua"] == pytest.approx(475.0)
    assert figures["degen_margin_mv"] == pytest.approx(200.0)
    assert figures["margin_min_mv"] == pytest.approx(200.0)


def test_headroom_margin_goes_negative_in_triode(tmp_path):
    write_headroom(tmp_path, degen_vds=0.08, degen_vdsat=0.16)
    assert post.bias_headroom(tmp_path)["margin_min_mv"] == pytest.approx(-80.0)


def test_headroom_reads_every_copy(tmp_path):
    write_headroom(tmp_path)
    figures = post.bias_headroom(tmp_path)
    assert all(f"{device}_margin_mv" in figures for device in post.HEADROOM_DEVICES + post.HEADROOM_STACK)
    assert figures["shift_sink_margin_mv"] == pytest.approx(350.0)


def test_headroom_least_margin_leaves_out_the_gate_bias_stack(tmp_path):
    write_headroom(tmp_path)
    edit_column(tmp_path / "bias_headroom.txt", "gm_quad_vds", "-0.1")
    figures = post.bias_headroom(tmp_path)
    assert figures["gm_quad_margin_mv"] == pytest.approx(-150.0)
    assert figures["margin_min_mv"] == pytest.approx(200.0)


def test_headroom_refuses_a_missing_copy(tmp_path):
    write_headroom(tmp_path)
    edit_column(tmp_path / "bias_headroom.txt", "shift_sink_vdsat", None)
    with pytest.raises(MeasurementError):
        post.bias_headroom(tmp_path)


def test_headroom_refuses_a_reference_that_stayed_off(tmp_path):
    write_headroom(tmp_path, iref=1e-9)
    with pytest.raises(MeasurementError):
        post.bias_headroom(tmp_path)


# Crossings table

@pytest.mark.parametrize("value, low, high, result", [
    (5.0, 0.0, 10.0, "pass"),
    (-1.0, 0.0, 10.0, "FAIL"),
    (11.0, 0.0, 10.0, "FAIL"),
    (-12.0, None, -10.0, "pass"),
    (None, 0.0, None, "FAIL (no value)"),
])
def test_judge(value, low, high, result):
    assert crossings.judge(value, low, high) == result


def test_missing_run_fails_every_figure(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(crossings, "binding_limits", lambda: {"s11.s11_hg_db": (None, -10, None)})
    lines = list(crossings.rows(["nowhere"]))
    assert lines
    assert all(line[5].startswith("FAIL") for line in lines)


def test_table_columns_line_up():
    table = crossings.rst_table([("a", "b", "c", "1", "", "pass"), ("long_name", "b", "c", "2", ">= 1", "FAIL")])
    rule = table.splitlines()[0]
    assert all(len(line) <= len(rule) for line in table.splitlines())
    assert "long_name" in table


def margin_rows(monkeypatch, figures):
    monkeypatch.setattr(crossings, "binding_limits", lambda: {})
    monkeypatch.setattr(crossings, "read_figures",
                        lambda bench, crossing: figures if bench == "conversion" else {})
    return {line[2]: line for line in crossings.rows(["ff_1v32_hot"]) if line[1] == "conversion"}


def test_margins_are_held_to_the_needed_margin_of_their_run(monkeypatch):
    rows = margin_rows(monkeypatch, {"margin_needed_mv": 60.0, "load_margin_hg_mv": 23.0,
                                     "load_margin_lg_mv": 61.0, "quad_margin_hg_mv": 55.7,
                                     "quad_margin_lg_mv": 88.0})
    assert rows["load_margin_hg_mv"][5] == "FAIL"
    assert rows["load_margin_lg_mv"][5] == "pass"
    assert rows["quad_margin_hg_mv"][5] == "FAIL"
    assert rows["quad_margin_lg_mv"][4] == ">= 60 (target)"


def test_margins_without_the_needed_margin_fail(monkeypatch):
    rows = margin_rows(monkeypatch, {"load_margin_hg_mv": 90.0, "load_margin_lg_mv": 95.0,
                                     "quad_margin_hg_mv": 120.0, "quad_margin_lg_mv": 130.0})
    assert all(rows[name][5] == "FAIL (no value)" for name in crossings.MARGIN_TARGETS)
