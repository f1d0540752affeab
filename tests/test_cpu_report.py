import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cpu_report  # noqa: E402


def run_log(spec, bench, run, text, seconds=None):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    command = folder / "command.log.cmd"
    command.write_text("python3 benches/x.py\n")
    log = folder / "command.log"
    log.write_text(text)
    if seconds is not None:
        os.utime(command, (1000.0, 1000.0))
        os.utime(log, (1000.0 + seconds, 1000.0 + seconds))


def test_sums_the_benches_and_the_fault_reruns(tmp_path, capsys):
    run_log(tmp_path / "spec", "lane", "tt_wire_1.0", "eye = 1\ncpu_s = 400\n")
    run_log(tmp_path / "spec", "lane", "ss_hot_wire_2.0", "cpu_s = 300\n")
    run_log(tmp_path / "faults" / "fault_logic" / "run" / "spec", "logic", "tt", "failed = 1\n", seconds=42)
    sys.argv = ["cpu_report.py", str(tmp_path)]
    assert cpu_report.main() == 0
    out = capsys.readouterr().out
    assert "fault_logic/logic" in out and "42.0 s (wall)" in out
    lines = {line.split()[0]: line for line in out.splitlines() if "in all" in line}
    assert "2 runs, 700 s in all" in lines["lane"]
    assert "1 runs, 42 s in all" in lines["faults"]
    assert "3 runs, 742 s in all" in lines["sum"]


def test_a_fault_without_a_rerun_or_a_run_without_a_log_fails(tmp_path, capsys):
    run_log(tmp_path / "spec", "lane", "tt", "cpu_s = 10\n")
    run_log(tmp_path / "spec", "lane", "ff_cold", "cpu_s = 12\n")
    (tmp_path / "faults" / "fault_amplifier").mkdir(parents=True)
    sys.argv = ["cpu_report.py", str(tmp_path)]
    assert cpu_report.main() == 1
    assert "no rerun" in capsys.readouterr().out

    (tmp_path / "faults" / "fault_amplifier").rmdir()
    (tmp_path / "spec" / "lane" / "tt" / "command.log").unlink()
    assert cpu_report.main() == 1


def test_a_folder_without_runs_is_refused(tmp_path):
    sys.argv = ["cpu_report.py", str(tmp_path)]
    with pytest.raises(SystemExit, match="no spec folder"):
        cpu_report.main()
    (tmp_path / "spec").mkdir()
    with pytest.raises(SystemExit, match="no bench run"):
        cpu_report.main()
