"""Tests of the logic bench's output parsing in benches/logic.py."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import logic  # noqa: E402
from logic import BenchError  # noqa: E402

GOOD_RUN = """case = train
status = done
word_latency_cycles = 3
data_errors = 0
check_status_done = pass
check_user_data_clean = fail
checks = 2
checks_failed = 1
end = train
- Verilator: cpu 1.2 s on 1 threads
"""

GOOD_UNIT = """check_all_zeros_count_every_bit = pass
check_all_ones_count_every_bit = pass
checks = 2
failures = 0
end = prbs_check
"""


def test_parse_reads_values_and_checks():
    values, checks = logic.parse(GOOD_RUN, "train")
    assert values["status"] == "done"
    assert values["word_latency_cycles"] == "3"
    assert checks == {"status_done": True, "user_data_clean": False}


def test_parse_reads_unit_output():
    values, checks = logic.parse(GOOD_UNIT, "prbs_check")
    assert all(checks.values()) and len(checks) == 2


def test_parse_fails_without_end_line():
    with pytest.raises(BenchError):
        logic.parse(GOOD_RUN.replace("end = train\n", ""), "train")


def test_parse_fails_on_end_of_another_case():
    with pytest.raises(BenchError):
        logic.parse(GOOD_RUN, "drift")


def test_parse_fails_when_counts_disagree():
    with pytest.raises(BenchError):
        logic.parse(GOOD_RUN.replace("checks_failed = 1", "checks_failed = 0"), "train")
    with pytest.raises(BenchError):
        logic.parse(GOOD_RUN.replace("checks = 2", "checks = 3"), "train")
    with pytest.raises(BenchError):
        logic.parse(GOOD_UNIT.replace("failures = 0", "failures = 1"), "prbs_check")


def test_parse_fails_on_garbled_check():
    with pytest.raises(BenchError):
        logic.parse(GOOD_RUN.replace("check_status_done = pass", "check_status_done = maybe"), "train")


def test_parse_fails_without_checks():
    text = "checks = 0\nchecks_failed = 0\nend = train\n"
    with pytest.raises(BenchError):
        logic.parse(text, "train")


def fake_runs(monkeypatch, outputs):
    """Replace the subprocess call with canned outputs, one a call."""
    texts = iter(outputs)
    monkeypatch.setattr(logic, "run", lambda command, folder, log_name: next(texts))


def test_failed_check_is_counted_and_case_stays_in(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, [GOOD_RUN])
    total, failed, latencies = logic.run_case("nominal", [["+case=train"]], tmp_path)
    assert (total, failed, latencies) == (2, 1, ["3"])
    assert "failed_check = nominal run 0 user_data_clean" in capsys.readouterr().out


def test_checks_add_over_the_runs_of_a_case(monkeypatch, tmp_path):
    second = GOOD_RUN.replace("word_latency_cycles = 3", "word_latency_cycles = 4")
    fake_runs(monkeypatch, [GOOD_RUN, second])
    total, failed, latencies = logic.run_case("phases", [["+case=train"], ["+case=train"]], tmp_path)
    assert (total, failed) == (4, 2)
    assert latencies == ["3", "4"]


def test_garbled_latency_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, [GOOD_RUN.replace("word_latency_cycles = 3", "word_latency_cycles = 3.5")])
    with pytest.raises(BenchError):
        logic.run_case("nominal", [["+case=train"]], tmp_path)


def test_reset_count_read(monkeypatch, tmp_path):
    fake_runs(monkeypatch, ["unknown_output = rx_data\nreset_unknown_outputs = 1\nend = reset\n"])
    assert logic.run_reset(tmp_path) == 1


def test_reset_without_count_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, ["end = reset\n"])
    with pytest.raises(BenchError):
        logic.run_reset(tmp_path)
    fake_runs(monkeypatch, ["reset_unknown_outputs = x\nend = reset\n"])
    with pytest.raises(BenchError):
        logic.run_reset(tmp_path)


def test_crash_and_timeout_fail(tmp_path):
    with pytest.raises(BenchError):
        logic.run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path, "crash.log")
    saved = logic.TIME_LIMIT_S
    logic.TIME_LIMIT_S = 0.2
    try:
        with pytest.raises(BenchError):
            logic.run([sys.executable, "-c", "import time; time.sleep(5)"], tmp_path, "slow.log")
    finally:
        logic.TIME_LIMIT_S = saved


def test_missing_harness_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "HARNESS", tmp_path / "Vkhodie_tb")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(BenchError):
        logic.main()


def test_every_run_names_one_harness_case():
    for name, runs in logic.CASES:
        assert runs, name
        for plusargs in runs:
            assert sum(arg.startswith("+case=") for arg in plusargs) == 1, name


def test_cases_cover_time_outs_clock_loss_and_retrains():
    names = [name for name, runs in logic.CASES]
    assert len(names) == len(set(names))
    for needed in ("two_dead", "dead_clock", "timeout", "clock_lost", "retrain_stale", "drift_retrain", "retrain_slip"):
        assert needed in names


def test_failed_new_case_check_fails_the_case(monkeypatch, tmp_path, capsys):
    stale = """case = retrain_stale
check_request_raised = pass
check_no_request_after_retrain = fail
checks = 2
checks_failed = 1
end = retrain_stale
"""
    fake_runs(monkeypatch, [stale])
    total, failed, latencies = logic.run_case("retrain_stale", [["+case=retrain_stale"]], tmp_path)
    assert (total, failed, latencies) == (2, 1, [])
    assert "failed_check = retrain_stale run 0 no_request_after_retrain" in capsys.readouterr().out
