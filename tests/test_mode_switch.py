"""Tests of the mode switch post"""

import math

import numpy as np
import pytest

from macwin import post
from macwin.measure import MeasurementError
from test_measure import deck_time

SWITCHES = (80e-9, 200e-9)
TAU = 10e-9


def mode_switch_columns(step_lg=0.2e-3, step_hg=-0.15e-3, quad=0.8e-3, tau=TAU):
    """Quad current that steps at each switch and settles with one time constant, under an LO ripple."""
    time = deck_time(post.MODE_SWITCH_RUN)
    pin = np.where((time > SWITCHES[0]) & (time < SWITCHES[1]), 0.0, 1.2)
    quad_now = np.full_like(time, quad)
    for switch, step in zip(SWITCHES, (step_lg, step_hg)):
        after = time >= switch
        quad_now[after] += step * np.exp(-(time[after] - switch) / tau)
    ripple = 0.1e-3 * np.sin(2 * np.pi * 2 * post.LO_HZ * time)
    columns = {
        "time": time,
        "v(hg)": pin,
        "iref": np.full_like(time, 50e-6),
        "quad_proxy": quad_now + ripple,
        "mix_cm": 0.85 + 50.0 * (quad_now - quad),
        "lna_cm": np.where(pin > 0.6, 1.18, 1.19),
    }
    for name in ("load_margin_p", "load_margin_n"):
        columns[name] = np.full_like(time, 0.09)
    for index in range(1, 5):
        columns[f"quad_margin_{index}"] = np.full_like(time, 0.12 + 0.01 * index)
    return columns


def write(path, columns):
    with open(path / "mode_switch.txt", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in np.column_stack(list(columns.values())):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_settling_time_of_a_known_exponential(tmp_path):
    write(tmp_path, mode_switch_columns())
    figures = post.mode_switch(tmp_path)
    print(f"mode switch figures: {figures}")

    # Period means leave 1% of 0.8 mA after tau ln(step / 8 uA), within one LO period
    period = 1.0 / post.LO_HZ
    assert figures["quad_settle_to_lg_ns"] == pytest.approx(1e9 * TAU * math.log(0.2e-3 / 8e-6), abs=1e9 * period)
    assert figures["quad_settle_to_hg_ns"] == pytest.approx(1e9 * TAU * math.log(0.15e-3 / 8e-6), abs=1e9 * period)
    assert figures["quad_to_lg_ma"] == pytest.approx(0.8, abs=1e-3)
    assert figures["quad_step_to_lg_ma"] == pytest.approx(0.2, abs=0.01)
    assert figures["quad_step_to_hg_ma"] == pytest.approx(-0.15, abs=0.01)
    assert figures["mix_cm_step_to_lg_mv"] == pytest.approx(10.0, abs=0.5)
    assert figures["load_margin_to_lg_mv"] == pytest.approx(90.0)
    assert figures["quad_margin_to_hg_mv"] == pytest.approx(130.0)


def test_step_sign_follows_the_current(tmp_path):
    write(tmp_path, mode_switch_columns(step_lg=-0.2e-3, step_hg=0.15e-3))
    figures = post.mode_switch(tmp_path)
    assert figures["quad_step_to_lg_ma"] == pytest.approx(-0.2, abs=0.01)
    assert figures["quad_step_to_hg_ma"] == pytest.approx(0.15, abs=0.01)


def test_current_that_never_settles_is_refused(tmp_path):
    write(tmp_path, mode_switch_columns(tau=200e-9))
    with pytest.raises(MeasurementError, match="not within"):
        post.mode_switch(tmp_path)


def test_pin_that_never_switches_is_refused(tmp_path):
    columns = mode_switch_columns()
    columns["v(hg)"] = np.full_like(columns["time"], 1.2)
    write(tmp_path, columns)
    with pytest.raises(MeasurementError, match="mode pin"):
        post.mode_switch(tmp_path)


def test_missing_margin_column_is_refused(tmp_path):
    columns = mode_switch_columns()
    del columns["quad_margin_4"]
    write(tmp_path, columns)
    with pytest.raises(MeasurementError):
        post.mode_switch(tmp_path)
