"""Tests of the crossed-corner runner's reading of sign-off output in benches/crossed.py."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import crossed  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest gain | at least 6 | 9.49 | dB | ss_hot rscale=0.8 vdd=0.735 wire=1 | 9.49 | 10.13 | met on the schematic |
| largest step | at most 3 | 3.4 | ps | ss_hot vdd=0.735 wire=1 | 3.4 | 3.4 | missed on the schematic |
"""

HEADER = """* ss_cold cscale=0.9 rscale=1.2 wire=1.0
.include /pdk/models/7nm_SS.pm
.temp 0
.param vdd=0.665
.param rscale=1.2
.param cscale=0.9
.param wire=1.0
"""


# Tables

def test_table_rows_in_order():
    rows = crossed.read_table(TABLE)
    assert [row["Worst"] for row in rows] == ["9.49", "3.4"]
    assert rows[1]["Status"] == "missed on the schematic"
    assert rows[0]["Limit"] == "at least 6"


def test_table_rejects_a_short_row():
    with pytest.raises(crossed.CrossedError):
        crossed.read_table(TABLE + "| lowest gain | at least 6 | 9.49 |\n")


def test_table_rejects_missing_columns_and_empty_text():
    with pytest.raises(crossed.CrossedError):
        crossed.read_table(TABLE.replace("Status", "State"))
    with pytest.raises(crossed.CrossedError):
        crossed.read_table("")


# Headers

def test_header_matches_its_settings():
    assert crossed.header_mismatches(HEADER, {"vdd": 0.665, "temp": 0, "rscale": 1.2, "cscale": 0.9,
                                              "wire": 1}) == []


def test_header_reports_a_setting_it_did_not_take():
    wrong = crossed.header_mismatches(HEADER, {"rscale": 0.8, "cscale": 0.9})
    assert len(wrong) == 1 and "rscale" in wrong[0]
    wrong = crossed.header_mismatches(HEADER, {"vdd": 0.735})
    assert len(wrong) == 1 and "vdd" in wrong[0]


def test_header_reports_a_missing_line():
    wrong = crossed.header_mismatches(HEADER.replace(".temp 0\n", ""), {"temp": 0})
    assert wrong == ["temp not in the header"]


# Figures and command lines

def test_figures_by_run():
    text = ("model ss_cold cscale=0.9 rscale=1.2 wire=1.0: centre_error_ui=0.0493, dead_lane_repaired=1, "
            "status=done\nrow latency_words, met on the schematic: 4 cycles\n"
            "delay_line ss_hot: range_ps=80\n")
    runs = crossed.read_figures(text, "model")
    assert list(runs) == ["ss_cold cscale=0.9 rscale=1.2 wire=1.0"]
    figures = runs["ss_cold cscale=0.9 rscale=1.2 wire=1.0"]
    assert figures["centre_error_ui"] == pytest.approx(0.0493)
    assert figures["dead_lane_repaired"] == 1
    assert figures["status"] == "done"


def test_figures_of_a_failed_run():
    text = ("model ss_hot wire=2.0: the command of bench model exited with 1: model bench failed: "
            "the clock path gave no clean edge\n")
    runs = crossed.read_figures(text, "model")
    assert runs["ss_hot wire=2.0"] == {"failed": "the command of bench model exited with 1: model bench failed: "
                                                 "the clock path gave no clean edge"}


def test_command_keeps_deck_settings_apart():
    crossing = crossed.Crossing("x", "ff_cold", {"vdd": 0.665, "rscale": 1.2, "cscale": 1.1}, "reason")
    assert crossed.at_settings(crossing, "amp_ac") == {"vdd": 0.665}
    assert crossed.at_settings(crossing, "model") == {"vdd": 0.665, "rscale": 1.2, "cscale": 1.1}
    assert crossed.at_settings(crossing, "model", wire=1)["wire"] == 1
    line = crossed.command(crossing, "model", wire=1)
    assert line[:6] == ["signoff", "sim", crossed.CONFIG, "model", "--corner", "ff_cold"]
    assert "vdd=0.665" in line and "wire=1" in line
    assert line[line.index("-j") + 1] == "1"
    assert line[line.index("--out") + 1] == "build/crossed/x/model"


def test_every_crossing_starts_from_a_locked_corner():
    limits = (ROOT / "signoff" / "khodielane.limits.toml").read_text()
    names = crossed.row_names(limits)
    assert names["delay line range, code 0 to 63, fast corners, transistors"] == ("delay_range_fast",
                                                                                ("ff_cold", "ff_hot"))
    corners = {line.split('"')[1] for line in limits.splitlines() if line.startswith("name = ")}
    assert all(crossing.corner in corners for crossing in crossed.CROSSINGS)
    assert len({crossing.name for crossing in crossed.CROSSINGS}) == len(crossed.CROSSINGS)


# Collecting a finished job

def finished_job(folder, exit_line=True):
    crossing = crossed.Crossing("ss_cold_r120_c90", "ss_cold", {"rscale": 1.2, "cscale": 0.9}, "reason", ("model",))
    run = folder / crossing.name / "model" / "spec"
    (run / "model" / "ss_cold_cscale_0.9_rscale_1.2_wire_1.0").mkdir(parents=True)
    (run / "model" / "ss_cold_cscale_0.9_rscale_1.2_wire_1.0" / "header.spice").write_text(HEADER)
    (run / "table.md").write_text(TABLE)
    log = "model ss_cold cscale=0.9 rscale=1.2 wire=1.0: centre_error_ui=0.0493\n"
    if exit_line:
        log += "# signoff sim exited 0 after 76 s\n"
    (folder / crossing.name / "model.log").write_text(log)
    return crossing


def test_collect_a_clean_job(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "OUT", tmp_path)
    result = crossed.collect(finished_job(tmp_path), "model", None)
    assert result.problems == []
    assert result.status == 0 and result.seconds == 76
    assert len(result.rows) == 2


def test_collect_needs_the_exit_status(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "OUT", tmp_path)
    result = crossed.collect(finished_job(tmp_path, exit_line=False), "model", None)
    assert result.problems == ["no exit status in the log"]


def test_collect_a_job_never_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "OUT", tmp_path)
    crossing = crossed.Crossing("x", "tt", {"vdd": 0.665}, "reason", ("amp_ac",))
    assert crossed.collect(crossing, "amp_ac", None).problems == ["not run"]
