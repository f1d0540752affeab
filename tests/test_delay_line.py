"""Tests of the delay-line bench measurements in benches/delay_line.py."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import clock_char as cc  # noqa: E402
import delay_line as bench  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9
VDD = 0.7
RAMP = 6 * PS
UI = bench.UI


# Synthetic clock lane
#
# Every stage delay depends only on the enables of its own node, so the
# composed delays equal the direct ones unless a test adds an error. An edge
# that passes a node while its enables ramp is 5 ps late there, which a wrong
# choice of edge would show.

FRONT = (5 * PS, 80 * PS, 40 * PS, 25 * PS)
FRONT_NAMES = ("v(padk_tx)", "v(padk_rx)", "v(ampk)", "v(ckbuf)")
OUT = 30 * PS
ENABLE_DELAY = 5 * PS
ENABLE_RAMP = 40 * PS
ODD_EXTRA = 0.3 * PS


def stage_delay(node, code, odd):
    delay = 12 * PS + (ODD_EXTRA if odd else 0.0)
    if node <= 14:
        if (code >> 3) >= (node + 1) // 2:
            delay += 2.5 * PS
    else:
        delay += sum(weight for bit, weight in enumerate((0.35 * PS, 0.7 * PS, 1.4 * PS)) if (code >> bit) & 1)
    return delay


def model_delay(code, odd=False):
    """Source edge to clk (even) or clkb (odd) with every stage at `code`."""
    return sum(FRONT) + sum(stage_delay(node, code, odd) for node in range(1, bench.STAGES + 1)) + OUT


def toggling(time, events, initial, ramp=RAMP):
    corners, values, level = [time[0]], [initial], initial
    for instant, target in sorted(events):
        corners += [instant - ramp / 2, instant + ramp / 2]
        values += [level, target]
        level = target
    corners.append(time[-1])
    values.append(level)
    return np.interp(time, corners, values)


def code_at(instant, starts):
    return int(min(max(np.searchsorted(starts, instant, side="right") - 1, 0), bench.CODES - 1))


def ramping(instant, starts, node):
    for code in range(1, bench.CODES):
        start = starts[code]
        if not start + ENABLE_DELAY - 2 * PS < instant < start + ENABLE_DELAY + ENABLE_RAMP + 2 * PS:
            continue
        if any(cc.enable_level(kind, index, code - 1, VDD) != cc.enable_level(kind, index, code, VDD)
               for _, kind, index in cc.line_enables(node)):
            return True
    return False


def lane_waves(odd_error=None, even_error=None, code_error=None, drop_code=None):
    """Waveforms of a run; the error functions of the launch time move the odd or even output edge."""
    time = np.arange(0.0, bench.stop_time(), 0.5 * PS)
    starts = bench.window_starts()
    waves = {"time": time, "v(vmidk)": np.full(time.size, VDD / 2), "v(trim)": np.full(time.size, VDD / 2),
             "i(vvdd_ck)": np.full(time.size, -300e-6)}

    names = list(FRONT_NAMES) + [f"v(xdly.node{node})" for node in range(1, bench.STAGES + 1)]
    inverted = {"v(ampk)": True, "v(ckbuf)": True}
    inverted.update({f"v(xdly.node{node})": node % 2 == 0 for node in range(1, bench.STAGES + 1)})
    events = {name: [] for name in names + ["v(clk)", "v(clkb)", "v(txk)"]}
    count = bench.edge_count()
    for index in range(count):
        launch = bench.clock_start() + index * UI
        odd = index % 2 == 1
        rising = not odd
        events["v(txk)"].append((launch, VDD if rising else 0.0))
        instant = launch
        for name, hop in zip(FRONT_NAMES, FRONT):
            instant += hop
            events[name].append((instant, rising != inverted.get(name, False)))
        for node in range(1, bench.STAGES + 1):
            code = code_at(instant, starts)
            instant += stage_delay(node, code, odd) + (5 * PS if ramping(instant, starts, node) else 0.0)
            name = f"v(xdly.node{node})"
            events[name].append((instant, rising != inverted[name]))
        instant += OUT
        error = odd_error if odd else even_error
        if error is not None:
            instant += error(launch)
        if code_error is not None:
            instant += code_error(code_at(instant, starts))
        if drop_code is not None and code_at(instant, starts) == drop_code:
            continue
        # clk rises on even edges and falls on odd ones, clkb the other way
        events["v(clk)"].append((instant, VDD if not odd else 0.0))
        events["v(clkb)"].append((instant, VDD if odd else 0.0))
    events["v(txk)"].append((bench.clock_stop(), VDD / 2))

    for name in names:
        levels = [(instant, VDD if high else 0.0) for instant, high in events[name]]
        values = toggling(time, levels, VDD - levels[0][1])
        if name in ("v(padk_tx)", "v(padk_rx)", "v(ampk)"):
            values = VDD / 2 + (values - VDD / 2) * 0.5
        waves[name] = values
    waves["v(txk)"] = toggling(time, events["v(txk)"], VDD / 2, 15 * PS)
    for name, initial in (("v(clk)", 0.0), ("v(clkb)", VDD)):
        waves[name] = toggling(time, events[name], initial)

    for vector in bench.ENABLE_NETS:
        net = vector[len("v(xdly."):-1]
        kind, index = next((kind, index) for node in range(1, bench.STAGES + 1)
                           for name, kind, index in cc.line_enables(node) if name == net)
        levels = [(starts[code] + ENABLE_DELAY + ENABLE_RAMP / 2, cc.enable_level(kind, index, code, VDD))
                  for code in range(1, bench.CODES)]
        waves[vector] = toggling(time, levels, cc.enable_level(kind, index, 0, VDD), ENABLE_RAMP)
    return waves


@pytest.fixture(scope="module")
def plain():
    return bench.measure_run(lane_waves(), VDD)


# Known answers

def test_delays_per_code(plain):
    _, table = plain
    even = np.array([model_delay(code) for code in range(bench.CODES)]) / PS
    odd = np.array([model_delay(code, odd=True) for code in range(bench.CODES)]) / PS
    assert table[:, 1] == pytest.approx(even, abs=0.05)
    assert table[:, 2] == pytest.approx(odd, abs=0.05)
    assert table[:, 3] == pytest.approx(UI / PS + odd - even, abs=0.05)


def test_line_figures_and_spacing(plain):
    figures, _ = plain
    even = np.array([model_delay(code) for code in range(bench.CODES)])
    assert figures["range_ps"] == pytest.approx((even[-1] - even[0]) / PS, abs=0.05)
    assert figures["step_max_ps"] == pytest.approx(np.diff(even).max() / PS, abs=0.05)
    assert figures["step_min_ps"] == pytest.approx(np.diff(even).min() / PS, abs=0.05)
    spacing_error = 16 * ODD_EXTRA / PS
    assert figures["spacing_error_ps"] == pytest.approx(spacing_error, abs=0.05)
    assert figures["odd_offset_ps"] == pytest.approx(spacing_error, abs=0.05)
    assert figures["settled_spacing_0_ps"] == pytest.approx(UI / PS + spacing_error, abs=0.05)
    assert figures["settled_spacing_63_ps"] == pytest.approx(UI / PS + spacing_error, abs=0.05)
    assert figures["dcc_ripple_ps"] < 0.05
    assert figures["composition_error_ps"] < 0.05
    assert figures["dead_clock_edges"] == 0


def test_spacing_sign():
    # odd edges 8 ps early everywhere: the spacing comes out 3.2 ps short of one UI
    figures, table = bench.measure_run(lane_waves(odd_error=lambda launch: -8 * PS), VDD)
    assert figures["odd_offset_ps"] == pytest.approx(16 * ODD_EXTRA / PS - 8, abs=0.05)
    assert figures["spacing_error_ps"] == pytest.approx(8 - 16 * ODD_EXTRA / PS, abs=0.05)
    assert table[:, 3] == pytest.approx(UI / PS + 16 * ODD_EXTRA / PS - 8, abs=0.05)


def test_settling_time_and_settled_spacing():
    # odd edges start 8 ps late and the error decays with 1 ns from the clock start
    def settling(launch):
        return 8 * PS * math.exp(-(launch - bench.clock_start()) / NS)

    figures, _ = bench.measure_run(lane_waves(odd_error=settling), VDD)
    final = UI + model_delay(0, odd=True) - model_delay(0)
    launch = bench.clock_start()
    while settling(launch + UI) > bench.SETTLE_BAND + settling(bench.hold_window(0)[0]):
        launch += bench.PERIOD
    expected = launch + model_delay(0) - bench.clock_start()
    assert figures["dcc_settle_ns"] == pytest.approx(expected / NS, abs=0.13)
    assert figures["dcc_settle_ns"] == pytest.approx(2.08 + model_delay(0) / NS, abs=0.13)
    assert figures["settled_spacing_0_ps"] == pytest.approx(final / PS, abs=0.05)


def test_drift_shows_in_the_ripple():
    def drifting(launch):
        return 0.6 * PS * (launch - bench.clock_start()) / NS

    figures, _ = bench.measure_run(lane_waves(odd_error=drifting), VDD)
    assert figures["dcc_ripple_ps"] == pytest.approx(0.6 * 7 * 0.125, abs=0.03)


def test_late_step_is_not_settled():
    # odd edges jump 3 ps in the last 200 ps of the code-0 hold
    late = bench.hold_window(0)[1] - 200 * PS - model_delay(0, odd=True)

    def step(launch):
        return 3 * PS if late < launch < bench.hold_window(0)[1] - model_delay(0, odd=True) else 0.0

    with pytest.raises(MeasureError, match="not settled"):
        bench.measure_run(lane_waves(odd_error=step), VDD)


def test_ripple_is_the_edge_movement():
    # even edges move by +-0.3 ps at 2 GHz during the code-63 hold
    start = bench.hold_window(bench.CODES - 1)[0] - 2 * NS

    def ripple(launch):
        return 0.3 * PS * math.sin(2 * math.pi * 2e9 * launch) if launch > start else 0.0

    figures, _ = bench.measure_run(lane_waves(even_error=ripple), VDD)
    assert figures["dcc_ripple_ps"] == pytest.approx(0.6, abs=0.03)


def test_composition_error():
    # code 27 is 0.8 ps late on both edges, which no composition from codes 24 and 3 can give
    figures, _ = bench.measure_run(lane_waves(code_error=lambda code: 0.8 * PS if code == 27 else 0.0), VDD)
    assert figures["composition_error_ps"] == pytest.approx(0.8, abs=0.05)


def test_dead_clock_edges_after_the_stop():
    waves = lane_waves()
    time = waves["time"]
    stop = bench.clock_stop() + bench.DRAIN
    pulse = (time > stop + 300 * PS) & (time < stop + 400 * PS)
    waves["v(clkb)"][pulse] = VDD - waves["v(clkb)"][-1]
    figures, _ = bench.measure_run(waves, VDD)
    assert figures["dead_clock_edges_stop"] == 2
    assert figures["dead_clock_edges_start"] == 0
    assert figures["dead_clock_edges"] == 2


def test_last_edge_after_the_stop():
    waves = lane_waves()
    time = waves["time"]
    figures, _ = bench.measure_run(waves, VDD)
    quiet = figures["dead_clock_last_edge_ns"]
    assert 0.0 <= quiet < 1.0

    # a late pulse on clkb, 1.3 to 1.4 ns after the stop, sets the figure at its falling edge
    late = (time > bench.clock_stop() + 1300 * PS) & (time < bench.clock_stop() + 1400 * PS)
    waves["v(clkb)"][late] = VDD - waves["v(clkb)"][-1]
    figures, _ = bench.measure_run(waves, VDD)
    assert figures["dead_clock_last_edge_ns"] == pytest.approx(1.4, abs=0.01)
    assert figures["dead_clock_edges_stop"] == 0


def test_last_swing_ignores_half_swings():
    time = np.arange(0.0, 2 * NS, 1 * PS)
    half = VDD / 2 + 0.15 * np.sin(2 * math.pi * 5e9 * time)
    assert bench.last_swing(time, half, VDD, 0.0, time[-1]) == 0.0
    with pytest.raises(MeasureError):
        bench.last_swing(time, half, VDD, 3 * NS, 4 * NS)


def test_full_swings_need_both_thresholds():
    time = np.arange(0.0, 2 * NS, 1 * PS)
    noisy = VDD / 2 + 0.15 * np.sin(2 * math.pi * 5e9 * time)
    assert bench.full_swings(time, noisy, VDD, 0.0, time[-1]) == 0
    square = np.where(np.sin(2 * math.pi * 2e9 * time) > 0, VDD, 0.0)
    assert bench.full_swings(time, square, VDD, 0.0, time[-1]) == 7
    with pytest.raises(MeasureError):
        bench.full_swings(time, square, VDD, 3 * NS, 4 * NS)


@pytest.mark.parametrize("first, second", [((2.9, -0.4), (2.1, 0.3)), ((2.1, 0.3), (2.9, -0.4))])
def test_line_figures_take_the_worse_clock(first, second):
    def delays(step_max, step_min):
        steps = np.full(bench.CODES - 1, 1.5 * PS)
        steps[20], steps[40] = step_max * PS, step_min * PS
        return 300 * PS + np.concatenate([[0.0], np.cumsum(steps)])

    figures = bench.line_figures(delays(*first), delays(*second))
    assert figures["step_max_ps"] == pytest.approx(2.9)
    assert figures["step_min_ps"] == pytest.approx(-0.4)



# Run plan and start

PARK = {"trim": 0.45, "xdcc.integ": 0.23, "xdcc.lead": 0.0, "xdcc.parked": VDD, "xdcc.live": VDD}


def test_run_plan_keeps_the_spans_its_rows_count():
    # a nanosecond of dead clock counted before the start and after the drain
    assert bench.clock_start() - bench.STARTUP == pytest.approx(1 * NS)
    assert bench.stop_time() - bench.clock_stop() - bench.DRAIN == pytest.approx(1 * NS)
    # the settled span of code 63 starts 2 ns after the code, clear of the corrector's ringing
    assert bench.hold_window(bench.CODES - 1)[0] - bench.window_starts()[-1] >= 2 * NS - 1 * PS
    assert bench.hold_window(0) == pytest.approx((bench.clock_start() + 5 * NS, bench.clock_start() + 6 * NS))
    # the clock runs whole UIs from its start
    assert (bench.clock_stop() - bench.clock_start()) / UI == pytest.approx(bench.edge_count())


def test_start_voltages_park_the_corrector():
    levels = bench.start_voltages(VDD, 0.33, PARK)
    assert {node: levels[node] for node in bench.REST_NODES} == dict.fromkeys(bench.REST_NODES, 0.33)
    assert levels["trim"] == 0.45 and levels["xdcc.integ"] == 0.23 and levels["xdcc.parked"] == VDD
    # vdd_ck starts at its level, so the supply's first step kicks no corrector node through its capacitors
    assert levels["vdd_ck"] == VDD
    assert len(levels) == len(bench.REST_NODES) + len(PARK) + 1


@pytest.mark.parametrize("park, message", [
    ({"xdcc.integ": 0.23, "xdcc.parked": VDD}, "trim"),
    ({"trim": 0.45}, "clk_dcc"),
    ({**PARK, "vmidk": 0.3}, "outside the corrector"),
    ({**PARK, "xdcc.integ": 1.4}, "outside the supply"),
    ({**PARK, "trim": -0.2}, "outside the supply"),
])
def test_start_voltages_refuse_a_garbled_park(park, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.start_voltages(VDD, 0.33, park)


def test_start_voltages_refuse_a_rest_level_off_the_supply():
    with pytest.raises(bench.BenchError, match="rest level"):
        bench.start_voltages(VDD, 0.0, PARK)


def test_deck_starts_parked_and_keeps_only_its_vectors(monkeypatch):
    asked = {}

    def transient(setup, name, body, vectors, stop, **options):
        asked.update(body=body, vectors=vectors, stop=stop, **options)
        return {}

    monkeypatch.setattr(bench.spice, "transient", transient)
    bench.run_spice({"vdd": VDD}, 0.33, PARK)
    body = asked["body"]
    assert ".ic v(trim)=0.45000" in body and ".ic v(xdcc.integ)=0.23000" in body
    assert ".ic v(vdd_ck)=0.70000" in body and ".ic v(ampk)=0.33000" in body
    assert asked["vectors"] == bench.VECTORS and asked["save_only"] is True
    assert asked["stop"] == bench.stop_time() and asked["max_step"] == "2.5p"
    with pytest.raises(bench.BenchError):
        bench.run_spice({"vdd": VDD}, 0.33, {"trim": 0.45})


# Failures

def test_swapped_outputs_do_not_pass(plain):
    waves = lane_waves()
    waves["v(clk)"], waves["v(clkb)"] = waves["v(clkb)"], waves["v(clk)"]
    with pytest.raises(MeasureError):
        bench.measure_run(waves, VDD)


def test_lost_code_fails():
    with pytest.raises(MeasureError, match="30"):
        bench.measure_run(lane_waves(drop_code=30), VDD)


def test_missing_vector_fails():
    waves = lane_waves()
    del waves["v(xdly.node9)"]
    with pytest.raises(MeasureError, match="node9"):
        bench.measure_run(waves, VDD)


def test_short_delay_list_fails():
    with pytest.raises(MeasureError):
        bench.step_figures(np.arange(bench.CODES - 1) * PS)
    with pytest.raises(MeasureError):
        bench.composition_error(np.zeros(bench.CODES - 1), np.zeros(bench.CODES - 1))


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.read_waves(tmp_path / "absent.data")


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "garbled.data"
    columns = len(bench.VECTORS) + 1
    path.write_text(" ".join(["0"] * columns) + "\n" + " ".join(["1e-12"] * (columns - 1) + ["oops"]) + "\n")
    with pytest.raises(MeasureError):
        bench.read_waves(path)
    path.write_text(" ".join(["0"] * (columns - 1)) + "\n")
    with pytest.raises(MeasureError):
        bench.read_waves(path)
