"""Tests of the drift bench's corner header and harness parsing, and of the model's parameter blend."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
import drift  # noqa: E402

TYPICAL = ROOT / "tests" / "cases" / "params_tt.txt"

HEADER = """* ss_hot
.include /kit/models/7nm_SS.pm
.option seed=1
.temp 110
.param vdd=0.665
.param rscale=0.8
.param cscale=1.1
.param wire=1
"""


# Corner header

def test_header_moves_supply_and_temperature_only():
    text = drift.training_header(HEADER)
    lines = text.splitlines()
    assert ".temp 25" in lines
    assert ".param vdd=0.7" in lines
    assert ".temp 110" not in lines and ".param vdd=0.665" not in lines
    for kept in (".include /kit/models/7nm_SS.pm", ".param rscale=0.8", ".param cscale=1.1", ".param wire=1"):
        assert kept in lines
    assert len(lines) == len(HEADER.splitlines())


def test_header_without_temperature_fails():
    with pytest.raises(drift.DriftError):
        drift.training_header(HEADER.replace(".temp 110\n", ""))


def test_header_with_two_supplies_fails():
    with pytest.raises(drift.DriftError):
        drift.training_header(HEADER + ".param vdd=0.7\n")


def test_training_setup_writes_its_own_header(tmp_path):
    corner = tmp_path / "header.spice"
    corner.write_text(HEADER)
    setup = {"name": "ss_hot", "vdd": 0.665, "temp": 110.0, "rscale": 0.8, "cscale": 1.1, "wire": 1.0,
             "dir": tmp_path, "header": str(corner), "netlist": "cells.spice", "process": "ss"}
    trained = drift.training_setup(setup)
    assert trained["vdd"] == pytest.approx(0.70) and trained["temp"] == pytest.approx(25.0)
    assert trained["rscale"] == 0.8 and trained["cscale"] == 1.1 and trained["wire"] == 1.0
    assert trained["dir"] == tmp_path / "training"
    assert ".temp 25" in Path(trained["header"]).read_text()
    assert setup["header"] == str(corner) and setup["vdd"] == 0.665


def test_training_setup_runs_both_dies_at_the_training_supply(tmp_path):
    corner = tmp_path / "header.spice"
    corner.write_text(HEADER)
    setup = {"name": "ss_hot", "vdd": 0.665, "vdd_tx": 0.735, "vdd_rx": 0.665, "temp": 110.0, "rscale": 0.8,
             "cscale": 1.1, "wire": 1.0, "dir": tmp_path, "header": str(corner), "netlist": "cells.spice",
             "process": "ss"}
    trained = drift.training_setup(setup)
    assert trained["vdd_tx"] == trained["vdd_rx"] == pytest.approx(0.70)
    assert setup["vdd_tx"] == 0.735


# Harness output

def harness_text(residuals=None, requests=(), retrained=0.03, drop=(), replace=None, status="done",
                 steps=32, end="drift_corner", errors=0, after_request=0, age=212.4):
    residuals = residuals or [0.02 + 0.001 * index for index in range(16)]
    lines = ["case = drift_corner", f"status = {status}", "codes_per_ui = 44.5", "centre_error_ui = 0.0312",
             "lane_code_0 = 21", "word_latency_cycles = 4", "dead_lane_repaired = 1", "fifo_age_min_ps = 301.5",
             "word_latency_margin_ps = 51.5"]
    for index, residual in enumerate(residuals):
        lines += [f"drift_lane_{index}_residual_ui = {residual:.4f}",
                  f"drift_lane_{index}_request_step = {12 if index in requests else -1}",
                  f"drift_lane_{index}_code = {63 if index in requests else 30 + index}"]
    lines += [f"drift_steps = {steps}", "drift_updates = 8", "drift_cycles = 33810",
              f"drift_requests = {len(requests)}", f"drift_residual_ui = {max(residuals):.4f}",
              "drift_words_compared = 33810", f"drift_data_errors = {errors}",
              f"drift_data_errors_after_request = {after_request}", f"drift_fifo_age_min_ps = {age}"]
    lines += ["drift_retrained_status = done", f"drift_retrained_centre_error_ui = {retrained}",
              "drift_retrained_data_errors = 0"]
    lines += ["checks = 9", "checks_failed = 0", f"end = {end}"]
    lines = [line for line in lines if line.split(" = ")[0] not in drop]
    if replace:
        lines = [replace[1] if line.startswith(replace[0] + " = ") else line for line in lines]
    return "\n".join(lines) + "\n"


def test_figures_take_the_worst_lane():
    residuals = [0.02] * 16
    residuals[9] = 0.071
    result, lanes, requesting = drift.drift_figures(harness_text(residuals))
    assert result["residual_ui"] == pytest.approx(0.071)
    assert lanes[9] == pytest.approx(0.071) and lanes[8] == pytest.approx(0.02)
    assert result["requests"] == 0 and requesting == []
    assert result["trained_centre_error_ui"] == pytest.approx(0.0312)
    assert result["lane0_trained_code"] == 21 and result["lane0_tracked_code"] == 30
    assert result["retrained_centre_error_ui"] == pytest.approx(0.03)


def test_figures_give_the_least_fifo_age_over_the_drift():
    result, _, _ = drift.drift_figures(harness_text(age=187.25))
    assert result["fifo_age_min_ps"] == pytest.approx(187.25)


@pytest.mark.parametrize("replace", [None, ("drift_fifo_age_min_ps", "drift_fifo_age_min_ps = none")],
                         ids=["missing", "garbled"])
def test_fifo_age_missing_or_garbled_fails(replace):
    drop = ("drift_fifo_age_min_ps",) if replace is None else ()
    with pytest.raises(drift.DriftError):
        drift.drift_figures(harness_text(drop=drop, replace=replace))


def test_figures_with_requests_give_the_retrained_error():
    result, _, requesting = drift.drift_figures(harness_text(requests=(3, 14), retrained=0.047))
    assert result["requests"] == 2 and requesting == [3, 14]
    assert result["retrained_centre_error_ui"] == pytest.approx(0.047)
    assert result["retrained_data_errors"] == 0


def test_errors_split_by_request():
    result, _, _ = drift.drift_figures(harness_text(requests=(4,), errors=30, after_request=22))
    assert result["data_errors"] == 8
    assert result["data_errors_after_request"] == 22


def test_more_errors_after_request_than_in_all_fails():
    with pytest.raises(drift.DriftError):
        drift.drift_figures(harness_text(requests=(4,), errors=3, after_request=22))


def test_missing_error_split_fails():
    with pytest.raises(drift.DriftError):
        drift.drift_figures(harness_text(drop=("drift_data_errors_after_request",)))


def test_missing_lane_line_fails():
    with pytest.raises(drift.DriftError):
        drift.drift_figures(harness_text(drop=("drift_lane_7_residual_ui",)))


def test_garbled_residual_fails():
    with pytest.raises(drift.DriftError):
        drift.drift_figures(harness_text(replace=("drift_residual_ui", "drift_residual_ui = 0.0x3")))


def test_not_a_number_fails():
    with pytest.raises(drift.DriftError):
        drift.drift_figures(harness_text(replace=("drift_lane_2_residual_ui", "drift_lane_2_residual_ui = nan")))


def test_residual_that_is_not_the_worst_lane_fails():
    with pytest.raises(drift.DriftError):
        drift.drift_figures(harness_text(replace=("drift_residual_ui", "drift_residual_ui = 0.0100")))


def test_request_count_against_lanes_fails():
    with pytest.raises(drift.DriftError):
        drift.drift_figures(harness_text(replace=("drift_requests", "drift_requests = 1")))


@pytest.mark.parametrize("requests", [(), (5,)])
def test_missing_retrain_fails(requests):
    text = harness_text(requests=requests, drop=("drift_retrained_centre_error_ui",))
    with pytest.raises(drift.DriftError):
        drift.drift_figures(text)


def test_failed_retrain_fails():
    text = harness_text(replace=("drift_retrained_status", "drift_retrained_status = failed"))
    with pytest.raises(drift.DriftError):
        drift.drift_figures(text)


def test_failed_training_fails():
    with pytest.raises(drift.DriftError):
        drift.drift_figures("status = failed\nfailure = time_out\nend = drift_corner\n")


def test_run_that_stopped_early_fails():
    with pytest.raises(drift.DriftError):
        drift.drift_figures(harness_text(drop=("end",)))


def test_other_step_count_fails():
    with pytest.raises(drift.DriftError):
        drift.drift_figures(harness_text(steps=16))


def test_empty_output_fails():
    with pytest.raises(drift.DriftError):
        drift.drift_figures("")


# Parameter blend in the model package

@pytest.fixture(scope="session")
def blend_binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("blend")
    command = ["verilator", "--binary", "-O1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               str(ROOT / "model" / "khodie_model_pkg.sv"), str(ROOT / "tb" / "unit" / "blend_tb.sv"),
               "--top-module", "blend_tb", "-Mdir", str(folder), "-o", "Vblend"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return folder / "Vblend"


def moved(params):
    """A second set with every kind of table moved by a known amount."""
    second = {name: np.array(value, dtype=float) for name, value in params.items()}
    second["tx_latency_ps"] = second["tx_latency_ps"] + 100.0
    second["t_data_ps"] = second["t_data_ps"] + 40.0
    second["ring_period_ps"] = second["ring_period_ps"] * 1.5
    second["t_clock_mean_ps"] = second["t_clock_mean_ps"] + 20.0
    second["t_clock_spacing_ps"] = second["t_clock_spacing_ps"] - 2.0
    second["pulse_victim_mv"] = second["pulse_victim_mv"] * 2.0
    second["pulse_aggressor2_mv"] = second["pulse_aggressor2_mv"] - 3.0
    second["amp_curve_in_mv"] = second["amp_curve_in_mv"] * 1.2
    second["amp_curve_out_mv"] = second["amp_curve_out_mv"] * 0.5
    second["amp_pole_ps"] = second["amp_pole_ps"] + 4.0
    second["vref_tau_ps"] = second["vref_tau_ps"] * 2.0
    second["deser_latency_ps"] = second["deser_latency_ps"] - 20.0
    second["lane_clock_insertion_ps"] = second["lane_clock_insertion_ps"] + 7.5
    second["ser_less_word_insertion_ps"] = second["ser_less_word_insertion_ps"] + 3.0
    return second


def printed(text):
    values = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values[name.strip()] = float(value)
    return values


def run_blend(binary, first, second, fraction):
    return subprocess.run([str(binary), f"+first={first}", f"+second={second}", f"+fraction={fraction}"],
                          capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="session")
def parameter_pair(tmp_path_factory):
    folder = tmp_path_factory.mktemp("blend_params")
    first = characterise.read_params(TYPICAL)
    second = moved(first)
    characterise.write_params(folder / "second.txt", second, "typical set with every table moved")
    return first, second, folder / "second.txt"


@pytest.mark.parametrize("fraction", [0.0, 0.25, 1.0])
def test_blend_mixes_every_table(blend_binary, parameter_pair, fraction):
    first, second, second_path = parameter_pair
    result = run_blend(blend_binary, TYPICAL, second_path, fraction)
    assert result.returncode == 0, result.stdout + result.stderr
    values = printed(result.stdout)

    def mix(name, index=None):
        low = first[name] if index is None else first[name][index]
        high = second[name] if index is None else second[name][index]
        return (1 - fraction) * low + fraction * high

    expected = {
        "tx_latency_ps": mix("tx_latency_ps"),
        "t_data_ps": mix("t_data_ps"),
        "ring_period_0_ps": mix("ring_period_ps", 0),
        "ring_period_1_ps": mix("ring_period_ps", 1),
        "t_clock_mean_63_ps": mix("t_clock_mean_ps", 63),
        "t_clock_spacing_0_ps": mix("t_clock_spacing_ps", 0),
        "pulse_victim_40_mv": mix("pulse_victim_mv", 40),
        "pulse_aggressor2_40_mv": mix("pulse_aggressor2_mv", 40),
        "curve_in_0_mv": mix("amp_curve_in_mv", 0),
        "curve_out_last_mv": mix("amp_curve_out_mv", -1),
        "amp_pole_ps": mix("amp_pole_ps"),
        "vref_tau_ps": mix("vref_tau_ps"),
        "deser_latency_ps": mix("deser_latency_ps"),
        "lane_clock_insertion_ps": mix("lane_clock_insertion_ps"),
        "ser_less_word_insertion_ps": mix("ser_less_word_insertion_ps"),
        "tx_launch_delay_ps": mix("tx_latency_ps") + mix("ser_less_word_insertion_ps"),
    }
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=2e-5), name
    assert values["blend_fraction"] == pytest.approx(fraction)
    assert values["curve_points"] == len(first["amp_curve_in_mv"])
    assert values["pole_alpha"] == pytest.approx(1 - np.exp(-3.90625 / expected["amp_pole_ps"]), abs=1e-8)


def test_blend_of_unequal_curves_fails(blend_binary, tmp_path):
    second = characterise.read_params(TYPICAL)
    second["amp_curve_in_mv"] = second["amp_curve_in_mv"][::2]
    second["amp_curve_out_mv"] = second["amp_curve_out_mv"][::2]
    path = characterise.write_params(tmp_path / "short_curve.txt", second, "typical set with half its curve")
    result = run_blend(blend_binary, TYPICAL, path, 0.5)
    assert result.returncode != 0
    assert "amplifier curves have 41 and 21 points" in result.stdout + result.stderr


def test_blend_beyond_the_second_set_fails(blend_binary):
    result = run_blend(blend_binary, TYPICAL, TYPICAL, 1.5)
    assert result.returncode != 0
    assert "blend fraction" in result.stdout + result.stderr


def test_garbled_second_set_fails(blend_binary, tmp_path):
    text = TYPICAL.read_text().replace("t_data_ps = ", "t_data_ps = 15x", 1)
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    result = run_blend(blend_binary, TYPICAL, path, 0.5)
    assert result.returncode != 0
    assert "is not a number" in result.stdout + result.stderr


def test_missing_second_set_fails(blend_binary, tmp_path):
    result = run_blend(blend_binary, TYPICAL, tmp_path / "absent.txt", 0.5)
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr


# Capture edge of the deserialiser

def capture_run(binary, folder, latency_shift):
    params = characterise.read_params(TYPICAL)
    params["deser_latency_ps"] = params["deser_latency_ps"] + latency_shift
    path = characterise.write_params(folder / f"deser_{latency_shift:g}.txt", params, "typical set, deserialiser moved")
    return run_blend(binary, path, path, 0.0)


@pytest.mark.parametrize("latency_shift, edges", [(0.0, 6), (125.0, 7), (-250.0, 4)])
def test_capture_edge_from_the_deserialiser_figures(blend_binary, tmp_path, latency_shift, edges):
    result = capture_run(blend_binary, tmp_path, latency_shift)
    assert result.returncode == 0, result.stdout + result.stderr
    assert printed(result.stdout)["capture_edges"] == edges


def test_capture_between_two_edges_fails(blend_binary, tmp_path):
    result = capture_run(blend_binary, tmp_path, 60.0)
    assert result.returncode != 0
    assert "not near a clk edge" in result.stdout + result.stderr
