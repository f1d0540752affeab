"""Tests of the mismatch bench's netlist rewrite and measurements in benches/mismatch.py."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import mismatch as bench  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
MV = 1e-3
VDD = 0.7
UI = bench.UI
PERIOD = bench.PERIOD

CELL = """* pair
.subckt pair in ref out vdd vss
Na out in tail vss nmos_lvt l=21n nfin=4
Nb outb ref tail vss nmos_lvt l=21n nfin=1
Np out outb vdd vdd pmos_slvt l=21n nfin=9
Rload out vss {1k*rscale}
Cout out vss {0.15f*wire}
.ends pair
"""


# Netlist rewrite

def test_every_device_carries_delvtrand_scaled_by_fins():
    name, text = bench.mismatched_cell(CELL, "pair", 3, "Xleft")
    lines = text.splitlines()
    devices = [line for line in lines if line.startswith("N")]
    assert len(devices) == 3
    assert all(" delvtrand=" in line for line in devices)
    assert not any("delvtrand" in line for line in lines if line[0] in "RC")
    assert lines[0] == f".subckt {name} in ref out vdd vss" and lines[-1] == f".ends {name}"

    draws = bench.generator(3, "Xleft").standard_normal(3)
    sigmas = np.array([15 * MV / 2, 15 * MV, 15 * MV / 3])
    assert np.allclose(bench.delvtrand_values(text), draws * sigmas, rtol=1e-5)


def test_sigma_over_many_draws_follows_the_fin_count():
    one = [bench.delvtrand_values(bench.mismatched_cell(CELL, "pair", seed, "Xleft")[1])[1] for seed in range(2000)]
    four = [bench.delvtrand_values(bench.mismatched_cell(CELL, "pair", seed, "Xleft")[1])[0] for seed in range(2000)]
    assert np.std(one) == pytest.approx(15 * MV, rel=0.06)
    assert np.std(four) == pytest.approx(7.5 * MV, rel=0.06)


def test_instances_draw_apart_and_seeds_repeat():
    left = bench.delvtrand_values(bench.mismatched_cell(CELL, "pair", 5, "Xeven")[1])
    right = bench.delvtrand_values(bench.mismatched_cell(CELL, "pair", 5, "Xodd")[1])
    again = bench.delvtrand_values(bench.mismatched_cell(CELL, "pair", 5, "Xeven")[1])
    other = bench.delvtrand_values(bench.mismatched_cell(CELL, "pair", 6, "Xeven")[1])
    assert left == again
    assert left != right and left != other


@pytest.mark.parametrize("line", [
    "Na out in tail nmos_lvt l=21n nfin=4",
    "Na out in tail vss nmos_lvt l=21n",
    "Na out in tail vss nmos_lvt l=21n nfin=0",
    "Na out in tail vss nfet l=21n nfin=4",
    "Na out in tail vss nmos_lvt l=21n nfin=4 delvtrand=0.01",
    "Na out in tail vss nmos_lvt l=21n nfin=four",
])
def test_a_garbled_device_line_fails(line):
    text = CELL.replace("Na out in tail vss nmos_lvt l=21n nfin=4", line)
    with pytest.raises(MeasureError):
        bench.mismatched_cell(text, "pair", 1, "Xleft")


def test_a_missing_cell_fails():
    with pytest.raises(MeasureError):
        bench.mismatched_cell(CELL, "rx_sampler", 1, "Xeven")


def test_lane_samplers_get_their_own_draws():
    netlist = (Path(__file__).resolve().parents[1] / "circuits" / "rx_sampler.sp").read_text()
    parent, text = bench.lane_with_samplers(netlist, 4)
    lines = text.splitlines()
    even = next(line for line in lines if line.startswith("Xeven "))
    odd = next(line for line in lines if line.startswith("Xodd "))
    assert even.split()[-1] == "rx_sampler_seed4_xeven" and odd.split()[-1] == "rx_sampler_seed4_xodd"
    assert f".subckt {parent} " in text and f".ends {parent}" in lines
    cells = {name: bench.mismatched_cell(netlist, "rx_sampler", 4, name)[1] for name in ("Xeven", "Xodd")}
    assert cells["Xeven"] in text and cells["Xodd"] in text


# Sampler offset

def test_flip_point_of_a_known_staircase():
    levels = np.arange(-5.0, 5.01, 0.5) * MV
    decided = np.where(levels > 1.3 * MV, 1, -1)
    assert bench.flip_point(levels, decided) == pytest.approx(1.25 * MV)


def test_an_unresolved_decision_at_the_flip_is_the_flip():
    levels = np.arange(-5.0, 5.01, 0.5) * MV
    decided = np.where(levels > 1.3 * MV, 1, -1)
    decided[np.searchsorted(levels, 1.5 * MV)] = 0
    assert bench.flip_point(levels, decided) == pytest.approx(1.5 * MV)


@pytest.mark.parametrize("decided", [
    [1, 1, 1, -1, -1, -1],
    [-1, -1, 1, -1, 1, 1],
    [-1, -1, -1, -1, -1, -1],
    [-1, 0, 0, 1, 1, 1],
    [-1, 0, -1, 1, 1, 1],
    [-1, -1, 1, 1, 1],
])
def test_a_staircase_without_one_clean_flip_fails(decided):
    with pytest.raises(MeasureError):
        bench.flip_point(np.arange(6) * MV, decided)


def test_decisions_from_the_latch_outputs():
    time = np.arange(0, 400e-12, 1e-12)
    q = np.where(time < 200e-12, 0.0, VDD)
    qb = VDD - q
    qb[(time > 300e-12)] = 0.35
    decided = bench.decisions(time, q, qb, np.array([100e-12, 250e-12, 350e-12]), VDD)
    assert list(decided) == [-1, 1, 0]


def test_staircase_source_steps_between_clock_rises():
    levels = np.array([-1.0, 0.0, 2.0]) * MV
    line = bench.staircase_source("in0", "in0", 0.3, levels)
    values = line[line.index("pwl(") + 4:-1].split()
    times = np.array([float(value[:-1]) for value in values[0::2]]) * PS
    volts = np.array([float(value) for value in values[1::2]])
    rises = bench.rise_instants(4)
    for rise, level in zip(rises[1:], levels):
        assert np.interp(rise, times, volts) == pytest.approx(0.3 + level)
    assert np.interp(rises[0], times, volts) == pytest.approx(0.3 + levels[0])


def test_three_sigma_of_known_draws():
    spread, worst = bench.three_sigma(np.array([-3.0, -1.0, 1.0, 3.0]) * MV)
    assert spread == pytest.approx(3 * math.sqrt(20 / 3) * MV)
    assert worst == pytest.approx(-3 * MV)
    with pytest.raises(MeasureError):
        bench.three_sigma([1.0])
    with pytest.raises(MeasureError):
        bench.three_sigma([1.0, float("nan")])


def test_offset_figures_name_the_worst_seed():
    offsets = {(1, "Xeven"): 2 * MV, (1, "Xodd"): -1 * MV, (2, "Xeven"): -9 * MV, (2, "Xodd"): 4 * MV}
    figures = bench.offset_figures(offsets)
    assert figures["offset_worst_seed"] == 2
    assert figures["offset_worst_mv"] == pytest.approx(-9)
    assert figures["offset_3sigma_mv"] == pytest.approx(3 * np.std([2, -1, -9, 4], ddof=1))


# Clock spacing

def clock_wave(time, start, edge=10 * PS):
    """A 50% clock with linear edges, rising through mid-rail at start + k * PERIOD."""
    phase = (time - start + UI / 2) % PERIOD - UI / 2
    return VDD * np.clip(np.minimum(phase / edge + 0.5, (UI - phase) / edge + 0.5), 0.0, 1.0)


def square_clocks(spacing, stop=3e-9, drift=0.0, step=0.5 * PS):
    """clk from 20 ps and clkb rising `spacing` after each clk rise, the spacing drifting linearly by `drift`."""
    time = np.arange(0.0, stop, step)
    return time, clock_wave(time, 20 * PS), clock_wave(time, 20 * PS + spacing + drift * time / stop)


def test_settled_spacing_of_known_clocks():
    time, clk, clkb = square_clocks(61 * PS)
    instants, spacing = bench.spacing_series(time, clk, clkb, VDD)
    assert bench.settled_spacing(instants, spacing, 3e-9) == pytest.approx(61 * PS, abs=0.02 * PS)


def test_swapped_clocks_give_the_other_half_period():
    time, clk, clkb = square_clocks(61 * PS)
    instants, spacing = bench.spacing_series(time, clkb, clk, VDD)
    assert bench.settled_spacing(instants, spacing, 3e-9) == pytest.approx(PERIOD - 61 * PS, abs=0.02 * PS)


def test_a_drifting_spacing_fails():
    time, clk, clkb = square_clocks(61 * PS, drift=3 * PS)
    instants, spacing = bench.spacing_series(time, clk, clkb, VDD)
    with pytest.raises(MeasureError):
        bench.settled_spacing(instants, spacing, 3e-9)


def test_a_dead_clock_fails():
    time = np.arange(0.0, 3e-9, 1 * PS)
    clk = np.zeros_like(time)
    instants, spacing = bench.spacing_series(time, clk, clk, VDD)
    with pytest.raises(MeasureError):
        bench.settled_spacing(instants, spacing, 3e-9)


def test_spacing_figures_of_known_seeds():
    errors = {63: [1.0, -1.0, 2.0, 0.0], 0: [0.5, 0.5, -3.5, 0.5]}
    spacings = {seed: {code: UI + errors[code][seed - 1] * PS for code in bench.CODES} for seed in range(1, 5)}
    figures = bench.spacing_figures(spacings)
    bound_63 = abs(np.mean(errors[63])) + 3 * np.std(errors[63], ddof=1)
    bound_0 = abs(np.mean(errors[0])) + 3 * np.std(errors[0], ddof=1)
    assert figures["spacing_error_3sigma_ps"] == pytest.approx(max(bound_63, bound_0))
    assert figures["spacing_error_worst_ps"] == pytest.approx(-3.5)
    assert (figures["spacing_worst_seed"], figures["spacing_worst_code"]) == (3, 0)


def test_harmonics_rebuild_a_period_with_ngspice_phase():
    grid = np.arange(0.0, PERIOD + bench.SOURCE_STEP / 2, bench.SOURCE_STEP)
    volts = 0.33 + 0.1 * np.cos(2 * np.pi * grid / PERIOD + 0.4) + 0.02 * np.sin(6 * np.pi * grid / PERIOD)
    mean, terms = bench.harmonics(grid, volts)
    rebuilt = mean + sum(amplitude * np.sin(2 * np.pi * k * grid / PERIOD + np.radians(phase))
                         for k, (amplitude, phase) in enumerate(terms, 1))
    assert mean == pytest.approx(0.33)
    assert np.max(np.abs(rebuilt - volts)) < 1e-6
    assert terms[0][0] == pytest.approx(0.1) and terms[2][0] == pytest.approx(0.02)


def test_a_square_wave_is_beyond_the_harmonics():
    grid = np.arange(0.0, PERIOD + bench.SOURCE_STEP / 2, bench.SOURCE_STEP)
    volts = np.where(grid < UI, 0.5, 0.2)
    with pytest.raises(MeasureError):
        bench.harmonics(grid, volts)


def test_thevenin_source_needs_a_periodic_pad():
    time = np.arange(0.0, 2e-9, 0.5 * PS)
    pad = 0.33 + 0.1 * np.sin(2 * np.pi * time / PERIOD)
    current = 20e-6 * np.sin(2 * np.pi * time / PERIOD)
    grid, source = bench.thevenin_period(time, pad, current, 2e-9 - PS)
    expected = 0.33 + (0.1 + bench.THEVENIN_OHMS * 20e-6) * np.sin(2 * np.pi * (2e-9 - PS - PERIOD + grid) / PERIOD)
    assert np.max(np.abs(source[:-1] - expected[:-1])) < 1e-4
    with pytest.raises(MeasureError):
        bench.thevenin_period(time, pad + 0.05 * time / 2e-9 * 40, current, 2e-9 - PS)


def test_later_codes_start_with_the_corrector_moved():
    nominal = {"trim": 0.40, "xdcc.integ": 0.30, "xdly.node3": 0.2, "ampk": 0.33}
    first = {"trim": 0.35, "xdcc.integ": 0.29, "xdly.node3": 0.6, "ampk": 0.33}
    moved = {"trim": 0.45, "xdcc.integ": 0.27, "xdly.node3": 0.1, "ampk": 0.40}
    start = bench.corrector_moved(nominal, first, moved)
    assert start["trim"] == pytest.approx(0.50) and start["xdcc.integ"] == pytest.approx(0.28)
    assert start["xdly.node3"] == 0.2 and start["ampk"] == 0.33


def test_deserialiser_load_nets_are_recorded():
    netlist = (Path(__file__).resolve().parents[1] / "circuits" / "rx_latch.sp").read_text()
    nets = bench.deser_load_nets(netlist)
    assert "v(deserload_do_late)" in nets and "v(deserload_even_master)" in nets
    assert "v(xdeserload_odd1.x)" in nets and "v(xdeserload_even2.clkn)" in nets
    assert "v(clk)" not in nets and "v(vdd_rx)" not in nets
    assert len(nets) == len(set(nets))


def test_deserialiser_load_without_its_latch_cell_fails():
    with pytest.raises(MeasureError):
        bench.deser_load_nets(CELL)


def test_path_runs_hold_the_deserialiser_load_too():
    circuits = Path(__file__).resolve().parents[1] / "circuits"
    netlist = "\n".join(path.read_text() for path in sorted(circuits.glob("*.sp")))
    states = bench.state_vectors(netlist)
    assert "v(xdcc.integ)" in states and "v(trim)" in states
    assert set(bench.deser_load_nets(netlist)) <= set(states)
    assert len(states) == len(set(states))


def test_holds_end_on_the_clock_phase_they_start_from():
    for hold in list(bench.HOLDS.values()) + [bench.NOMINAL_HOLD]:
        assert hold / PERIOD == pytest.approx(round(hold / PERIOD))
        assert hold > bench.SETTLED_SPAN + PERIOD
