"""The channel held at its rest levels from uic."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402

REST = 0.33712
PORTS = {"v": ("vin", "vout"), "a1": ("a1in", "a1out"), "a2": ("a2in", "a2out")}


def rest_run(tmp_path, line_levels, started):
    """200 ps of the channel, each port in 50 ohm to its line's level; started gives the T lines' levels."""
    probes = [port for ports in PORTS.values() for port in ports]
    inner = lane.channel_nodes()
    probes += [f"xch.{node}" for name in PORTS for node in (f"{name}_1t", sorted(inner[name])[len(inner[name]) // 2],
                                                            sorted(inner[name])[-1])]
    sources = []
    for name, ports in PORTS.items():
        sources.append(f"V{name} {name}_level 0 {line_levels[name]}")
        sources += [f"R{port} {port} {name}_level 50" for port in ports]
    conditions = lane.initial_conditions("", {port: line_levels[name] for name, ports in PORTS.items()
                                              for port in ports}, {"xch": started})
    deck = "\n".join([
        "* channel at rest",
        f".include {ROOT / 'circuits' / 'channel.sp'}",
        *sources,
        "Xch vin vout a1in a1out a2in a2out 0 channel",
        conditions,
        ".control",
        "set wr_singlescale",
        "tran 1p 200p 0 1p uic",
        f"wrdata rest.txt {' '.join(f'v({probe})' for probe in probes)}",
        "echo rest run finished",
        ".endc",
        ".end",
    ])
    (tmp_path / "rest.sp").write_text(deck + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "rest.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "rest run finished" in log and "error" not in log.lower(), log[-2000:]
    table = np.loadtxt(tmp_path / "rest.txt", skiprows=1, ndmin=2)
    assert table.shape == (table.shape[0], len(probes) + 1) and table.shape[0] > 100
    assert table[-1, 0] == pytest.approx(200e-12)
    levels = np.array([line_levels[name] for name, ports in PORTS.items() for _ in ports]
                      + [line_levels[name] for name in PORTS for _ in range(3)])
    return np.max(np.abs(table[:, 1:] - levels), axis=0)


@pytest.mark.parametrize("line_levels", [{"v": REST, "a1": 0.35, "a2": 0.35}, {"v": REST, "a1": 0.0, "a2": 0.0}])
def test_no_step_leaves_a_line_at_rest(tmp_path, line_levels):
    assert np.max(rest_run(tmp_path, line_levels, line_levels)) < 1e-5


def test_t_lines_started_at_zero_send_a_step(tmp_path):
    levels = {"v": REST, "a1": 0.35, "a2": 0.35}
    moved = rest_run(tmp_path, levels, {"v": 0.0, "a1": 0.0, "a2": 0.0})
    assert np.min(moved[:6]) > 0.05
