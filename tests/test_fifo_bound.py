"""Tests of the FIFO read's bound: the parameter sets' drift and the SDC against the drift row's limit."""

import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
import fifo_bound  # noqa: E402

TYPICAL = ROOT / "tests" / "cases" / "params_tt.txt"


def moved(params, tx=0.0, clock=0.0, rck2=0.0, spacing=0.0):
    second = dict(params)
    second["tx_latency_ps"] = params["tx_latency_ps"] + tx
    second["t_clock_mean_ps"] = np.asarray(params["t_clock_mean_ps"]) + clock
    second["t_clock_spacing_ps"] = np.asarray(params["t_clock_spacing_ps"]) + spacing
    second["rck2_delay_ps"] = params["rck2_delay_ps"] + rck2
    return second


def test_write_time_known_answer():
    params = characterise.read_params(TYPICAL)
    times = fifo_bound.write_times_ps(params)
    expected = (params["tx_latency_ps"] + params["t_clock_mean_ps"][20] - params["t_clock_spacing_ps"][20] / 2
                + params["rck2_delay_ps"])
    assert times.shape == (64,)
    assert times[20] == pytest.approx(expected)


def test_drift_adds_the_clock_lane_moves():
    params = characterise.read_params(TYPICAL)
    corner = moved(params, tx=9.0, clock=70.0, rck2=19.0, spacing=4.0)
    assert fifo_bound.clock_lane_drift_ps(params, {"slow": corner}) == pytest.approx(96.0)


def test_drift_takes_the_larger_move_in_either_order():
    params = characterise.read_params(TYPICAL)
    slow, fast = moved(params, clock=110.0), moved(params, clock=-70.0)
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert fifo_bound.clock_lane_drift_ps(params, corners) == pytest.approx(110.0)
    slow, fast = moved(params, clock=60.0), moved(params, clock=-75.0)
    assert fifo_bound.clock_lane_drift_ps(params, {"slow": slow, "fast": fast}) == pytest.approx(75.0)


def test_drift_without_corners_fails():
    params = characterise.read_params(TYPICAL)
    with pytest.raises(characterise.ParameterError):
        fifo_bound.clock_lane_drift_ps(params, {})


def test_bound_rounds_the_drift_up(tmp_path):
    params = characterise.read_params(TYPICAL)
    path = characterise.write_params(tmp_path / "slow.txt", moved(params, clock=101.2), "typical set, clock later")
    figures = fifo_bound.read_bound(TYPICAL, {"slow": path})
    assert figures["budget_ps"] == 105.0
    assert figures["bound_ps"] == pytest.approx(500.0 - 105.0 - 15.0)


def test_bound_from_a_garbled_set_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(TYPICAL.read_text().replace("rck2_delay_ps = ", "rck2_delay_ps = x", 1))
    with pytest.raises(characterise.ParameterError):
        fifo_bound.read_bound(TYPICAL, {"slow": path})


# The SDC's bound against the drift row

def sdc_bound(text):
    """The read_bound of the FIFO read, from the SDC's word period and its expression."""
    period = re.search(r"^set word_period ([0-9.]+)$", text, re.MULTILINE)
    expression = re.search(r"^set read_bound \[expr \{(.*)\}\]$", text, re.MULTILINE)
    if not period or not expression:
        raise ValueError("the SDC holds no word period or read_bound line")
    terms = expression.group(1).replace("$word_period", period.group(1))
    if not re.fullmatch(r"[0-9.\s*+-]+", terms):
        raise ValueError(f"cannot read the bound '{terms}'")
    return eval(terms)  # noqa: S307 - numbers and + - * only, checked above


def test_sdc_bound_reader():
    text = "set word_period 1000.0\nset read_bound [expr {0.5 * $word_period - 120.0 - 15.0}]\n"
    assert sdc_bound(text) == pytest.approx(365.0)
    with pytest.raises(ValueError):
        sdc_bound("set word_period 1000.0\nset read_bound [expr {0.5 * $word_period - [budget]}]\n")
    with pytest.raises(ValueError):
        sdc_bound("set word_period 1000.0\n")


def test_sdc_bound_is_the_drift_rows_limit():
    bound = sdc_bound((ROOT / "flow" / "constraint.sdc").read_text())
    rows = tomllib.loads((ROOT / "signoff" / "khodielane.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == "drift_fifo_age")
    assert row["figure"] == "drift.fifo_age_min_ps"
    assert row["min"] == pytest.approx(bound)


def test_slice_sdc_keeps_the_same_bound():
    top = sdc_bound((ROOT / "flow" / "constraint.sdc").read_text())
    slice_bound = sdc_bound((ROOT / "flow" / "lane_slice.sdc").read_text())
    assert slice_bound == pytest.approx(top)
