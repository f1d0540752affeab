"""Tests of the model bench's harness parsing and worst-case summary in benches/model.py."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import spice  # noqa: E402


def harness_text(status="done", centre=0.04, repaired=1, latency=3.75, age=459.28, margin=209.28, extra=""):
    return f"""loading parameters
status = {status}
training_cycles = 5120
codes_per_ui = 44.1
lane_code_0 = 12
centre_error_ui = {centre}
dead_lane_repaired = {repaired}
word_latency_cycles = {latency}
fifo_age_min_ps = {age}
word_latency_margin_ps = {margin}
{extra}"""


def test_parse_reads_figures():
    figures = model.parse_harness(harness_text(centre=0.07, latency=3.5))
    assert figures["status"] == "done"
    assert figures["centre_error_ui"] == pytest.approx(0.07)
    assert figures["word_latency_cycles"] == pytest.approx(3.5)
    assert figures["lane_code_0"] == 12


def test_parse_rejects_missing_status():
    with pytest.raises(model.BenchError):
        model.parse_harness("centre_error_ui = 0.1\n")


def test_parse_rejects_unknown_status():
    with pytest.raises(model.BenchError):
        model.parse_harness(harness_text(status="maybe"))


def test_parse_rejects_garbled_required_figure():
    with pytest.raises(model.BenchError):
        model.parse_harness(harness_text(centre="nan-ish"))


def test_parse_rejects_done_without_figures():
    with pytest.raises(model.BenchError):
        model.parse_harness("status = done\ncodes_per_ui = 44\n")


def test_parse_accepts_failed_without_figures():
    figures = model.parse_harness("status = failed\nfailure = dead forwarded clock\n")
    assert figures["status"] == "failed"
    assert figures["failure"] == "dead forwarded clock"


def runs_with(values):
    return {name: model.parse_harness(harness_text(**value)) for name, value in values.items()}


def test_summary_takes_worst_in_either_order():
    for first, second in ((0.02, 0.09), (0.09, 0.02)):
        runs = runs_with({"clkdiv0_fifo0": {"centre": first, "latency": 3.25},
                          "clkdiv1_fifo0": {"centre": second, "latency": 3.75}})
        summary, failed = model.summarise(runs)
        assert summary["centre_error_ui"] == pytest.approx(0.09)
        assert summary["word_latency_cycles"] == pytest.approx(3.75)
        assert failed == []


@pytest.mark.parametrize("name", ["fifo_age_min_ps", "word_latency_margin_ps"])
def test_parse_rejects_missing_or_garbled_fifo_figure(name):
    text = harness_text()
    with pytest.raises(model.BenchError):
        model.parse_harness("\n".join(line for line in text.splitlines() if not line.startswith(name)))
    with pytest.raises(model.BenchError):
        model.parse_harness(text.replace(f"{name} = ", f"{name} = none"))


def test_margin_known_answer():
    runs = runs_with({"clkdiv0_fifo0": {"latency": 3, "margin": 209.28, "age": 459.28},
                      "clkdiv3_fifo0": {"latency": 4, "margin": 848.8, "age": 584.28}})
    summary, _ = model.summarise(runs)
    assert summary["word_latency_margin_ps"] == pytest.approx(848.8)
    assert summary["fifo_age_min_ps"] == pytest.approx(459.28)


def test_margin_counts_the_cycles_below_the_worst_latency():
    runs = runs_with({"clkdiv0_fifo0": {"latency": 3, "margin": 40.0},
                      "clkdiv2_fifo0": {"latency": 4, "margin": 1100.0}})
    assert model.worst_phase_margin(runs) == pytest.approx(1040.0)


def test_margin_and_age_take_the_least_in_either_order():
    for first, second in (((120.0, 300.0), (60.0, 280.0)), ((60.0, 280.0), (120.0, 300.0))):
        runs = runs_with({"clkdiv0_fifo0": {"latency": 4, "margin": first[0], "age": first[1]},
                          "clkdiv1_fifo1": {"latency": 4, "margin": second[0], "age": second[1]}})
        summary, _ = model.summarise(runs)
        assert summary["word_latency_margin_ps"] == pytest.approx(60.0)
        assert summary["fifo_age_min_ps"] == pytest.approx(280.0)


def test_summary_repair_needs_every_run():
    runs = runs_with({"clkdiv0_fifo0": {"repaired": 1}, "offset30": {"repaired": 0}})
    summary, _ = model.summarise(runs)
    assert summary["dead_lane_repaired"] == 0


def test_failed_training_counts_as_worst_and_hides_latency():
    runs = runs_with({"clkdiv0_fifo0": {"centre": 0.03}})
    runs["offset30"] = model.parse_harness("status = failed\n")
    summary, failed = model.summarise(runs)
    assert failed == ["offset30"]
    assert summary["centre_error_ui"] == pytest.approx(model.FAILED_CENTRE_ERROR_UI)
    assert summary["dead_lane_repaired"] == 0
    assert "word_latency_cycles" not in summary
    assert "word_latency_margin_ps" not in summary and "fifo_age_min_ps" not in summary


def test_summary_needs_nominal():
    runs = runs_with({"clkdiv1_fifo1": {}})
    with pytest.raises(model.BenchError):
        model.summarise(runs)


def test_trainings_cover_every_phase():
    names = [name for name, _ in model.TRAININGS]
    assert len(names) == 9
    assert model.NOMINAL in names
    assert {f"clkdiv{d}_fifo{f}" for d in range(4) for f in range(2)} <= set(names)


# Lane mode

PLAYED = "play_code = 12\nplay_even_ps = 374.54\nplay_odd_ps = 436.41\nplay_amp_delay_ps = 24.6\n"


def fake_harness(text, dump=None):
    def run(setup, params, name, plusargs):
        if dump is not None:
            path = next(argument.split("=", 1)[1] for argument in plusargs if argument.startswith("+play_dump="))
            Path(path).write_text(dump)
        return model.parse_harness(text)
    return run


DUMP = "# lane 0\n" + "".join(f"{index * 3.90625:.4f} {100 if index % 32 < 16 else -100} 0\n" for index in range(256))


def test_playback_reads_code_and_dump(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "run_harness", fake_harness(harness_text(extra=PLAYED), DUMP))
    stream, _ = model.lane.lane_stream()
    figures, waves = model.playback({"dir": tmp_path}, tmp_path / "params.txt", stream)

    assert figures["play_code"] == 12
    assert figures["play_odd_ps"] == pytest.approx(436.41)
    assert waves["difference"][0] == pytest.approx(0.1)
    assert (tmp_path / "lane_patterns.txt").read_text() == model.lane.model_patterns(stream)


@pytest.mark.parametrize("text", [
    harness_text(),
    harness_text(extra=PLAYED.replace("play_code = 12", "play_code = 13")),
    harness_text(status="failed", extra=PLAYED),
], ids=["no_playback", "other_code", "training_failed"])
def test_playback_rejects(tmp_path, monkeypatch, text):
    monkeypatch.setattr(model, "run_harness", fake_harness(text, DUMP))
    stream, _ = model.lane.lane_stream()
    with pytest.raises(model.BenchError):
        model.playback({"dir": tmp_path}, tmp_path / "params.txt", stream)


def test_playback_without_dump(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "run_harness", fake_harness(harness_text(extra=PLAYED)))
    stream, _ = model.lane.lane_stream()
    with pytest.raises(model.MeasureError):
        model.playback({"dir": tmp_path}, tmp_path / "params.txt", stream)


def test_lane_trainings_reuse_the_playback_run(tmp_path, monkeypatch, capsys):
    called = []

    def run(setup, params, name, plusargs):
        called.append(name)
        return model.parse_harness(harness_text(latency=3, margin=500.0))

    monkeypatch.setattr(model, "run_harness", run)
    nominal = model.parse_harness(harness_text(latency=4, margin=70.0, centre=0.08))
    model.train_all({"dir": tmp_path}, tmp_path / "params.txt", nominal=nominal)
    printed = capsys.readouterr().out.splitlines()

    assert len(called) == 8 and model.NOMINAL not in called
    assert "word_latency_cycles = 4" in printed
    assert "word_latency_margin_ps = 70" in printed
    assert "centre_error_ui = 0.08" in printed
    assert "trainings = 9" in printed


# Die supplies

@pytest.fixture
def corner(monkeypatch, tmp_path):
    settings = {"SIGNOFF_CORNER": "ss_hot", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "0.665", "SIGNOFF_TEMP": "110",
                "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    return tmp_path


def test_corner_setup_runs_both_dies_at_the_corner_supply(corner):
    setup = spice.corner_setup()
    assert setup["vdd"] == setup["vdd_tx"] == setup["vdd_rx"] == pytest.approx(0.665)
    assert spice.die_levels(setup) == (0.665, 0.665)
    assert spice.supply_text(setup, "tx") == spice.supply_text(setup, "rx") == "{vdd}"


@pytest.mark.parametrize("levels", [(0.735, 0.665), (0.665, 0.735)], ids=["tx_high", "rx_high"])
def test_corner_setup_splits_the_dies(corner, levels):
    setup = spice.corner_setup(*levels)
    assert spice.die_levels(setup) == levels
    assert setup["vdd"] == pytest.approx(0.665)
    assert spice.supply_text(setup, "rx") == ("{vdd}" if levels[1] == 0.665 else "0.735")
    assert spice.die_levels(spice.corner_setup(vdd_rx=0.735)) == (0.665, 0.735)


@pytest.mark.parametrize("levels", [(-0.7, None), (None, 0.0), (735, None), (None, float("nan")), ("high", None)],
                         ids=["negative", "zero", "millivolts", "nan", "word"])
def test_corner_setup_refuses_a_bad_die_supply(corner, levels):
    with pytest.raises(spice.SpiceError, match="vdd_"):
        spice.corner_setup(*levels)


@pytest.mark.parametrize("option", [["--vdd-tx", "-0.7"], ["--vdd-rx", "665"], ["--vdd-rx", "0.7V"]],
                         ids=["negative", "millivolts", "garbled"])
def test_bench_stops_on_a_bad_die_supply_before_any_run(corner, option):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py"), "--lane", *option], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "vdd" in result.stderr
    assert list(corner.iterdir()) == []


def test_failed_bench_prints_its_cpu_seconds(corner):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py"), "--lane", "--vdd-tx", "-0.7"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1].startswith("cpu_s = ")
    assert result.stderr.startswith("lane bench failed: vdd_tx of -0.7 V")
