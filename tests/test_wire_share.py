"""Tests of the wire-load attribution in benches/wire_share.py."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import MeasureError  # noqa: E402
from wire_share import double, edge_shifts  # noqa: E402

NETLIST = """.subckt tx_mux2 d0 d1 sel selb out vdd vss
Cmix mix vss {0.15f*wire + 0.03f*10} $ wire, diffusion 10 fins
Cout out vss {0.15f*wire + 0.03f*7} $ wire, diffusion 7 fins
.ends
.subckt rx_vref in ref vdd vss
Cref ref vss {0.15f*wire + 0.03f*0} $ wire, diffusion 0 fins
.ends
"""


def test_double_named_net():
    text = double(NETLIST, {"tx_mux2": ["mix"]})
    assert "Cmix mix vss {0.15f*2*wire + 0.03f*10}" in text
    assert "Cout out vss {0.15f*wire + 0.03f*7}" in text
    assert "Cref ref vss {0.15f*wire + 0.03f*0}" in text


def test_double_cell_and_all():
    assert double(NETLIST, {"rx_vref": None}).count("2*wire") == 1
    assert double(NETLIST, "all").count("2*wire") == 3
    assert double(NETLIST, {}).count("2*wire") == 0


def square(delay, shift_rising=0.0):
    time = np.arange(0, 2000e-12, 0.5e-12)
    value = np.zeros_like(time)
    for start in (200e-12, 700e-12, 1200e-12):
        rise = start + delay + shift_rising
        fall = start + 250e-12 + delay
        value += np.clip((time - rise) / 20e-12, 0, 1) - np.clip((time - fall) / 20e-12, 0, 1)
    return {"time": time, "v(pad_rx)": value}


def test_edge_shift_known():
    shifts = edge_shifts(square(0.0), square(3e-12), "v(pad_rx)")
    assert shifts == pytest.approx(np.full(6, 3.0), abs=0.01)


def test_edge_shift_spread():
    shifts = edge_shifts(square(0.0), square(0.0, shift_rising=2e-12), "v(pad_rx)")
    assert shifts.max() - shifts.min() == pytest.approx(2.0, abs=0.01)


def test_edge_count_differs():
    moved = square(0.0)
    moved["v(pad_rx)"] = moved["v(pad_rx)"] * (moved["time"] < 1100e-12)
    with pytest.raises(MeasureError):
        edge_shifts(square(0.0), moved, "v(pad_rx)")
