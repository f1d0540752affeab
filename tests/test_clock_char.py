"""Tests of the clock-side characterisation in benches/clock_char.py."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import clock_char as cc  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12
VDD = 0.7
PARK = {"trim": 0.466, "xdcc.integ": 0.244, "xdcc.lead": 0.0, "xdcc.parked": 0.7}
RAMP = 6 * PS


# Synthetic waveforms

def toggling(time, events, initial, ramp=RAMP):
    """Waveform from `initial` that ramps to each (instant, level) of `events` over `ramp`, centred on the instant."""
    corners, values, level = [time[0]], [initial], initial
    for instant, target in sorted(events):
        corners += [instant - ramp / 2, instant + ramp / 2]
        values += [level, target]
        level = target
    corners.append(time[-1])
    values.append(level)
    return np.interp(time, corners, values)


def edge_train(time, rises, falls, ramp=RAMP):
    events = [(instant, VDD) for instant in rises] + [(instant, 0.0) for instant in falls]
    first = min(events)[1] if events else 0.0
    return toggling(time, events, VDD - first, ramp)


# Synthetic clock path
#
# Each stage delay depends only on the enables of its own node, so the
# composed delays equal the direct ones. An edge that passes a node while its
# enables ramp is slowed by a further 5 ps there, which a wrong choice of
# edge would show.

FRONT = (20 * PS, 95 * PS, 25 * PS, 25 * PS)
OUT = 30 * PS
ENABLE_DELAY = 5 * PS
ENABLE_RAMP = 40 * PS
ODD_EXTRA = 0.3 * PS


def stage_delay(node, code, odd):
    delay = 9 * PS + (ODD_EXTRA if odd else 0.0)
    if node <= 14:
        if (code >> 3) >= (node + 1) // 2:
            delay += 2.5 * PS
    else:
        delay += sum(weight for bit, weight in enumerate((0.35 * PS, 0.7 * PS, 1.4 * PS)) if (code >> bit) & 1)
    return delay


def model_delay(code, odd=False):
    """Launch to clk (even) or clkb (odd, from its own txk fall) with every stage at `code`."""
    return sum(FRONT) + sum(stage_delay(node, code, odd) for node in range(1, cc.STAGES + 1)) + OUT


def code_at(instant, starts, sweep):
    index = np.searchsorted(starts, instant, side="right") - 1
    return sweep[max(index, 0)]


def ramping(instant, starts, sweep, node):
    """True while an enable of `node` ramps after a code change."""
    for start, old, new in zip(starts[1:], sweep, sweep[1:]):
        changed = any(cc.enable_level(kind, index, old, VDD) != cc.enable_level(kind, index, new, VDD)
                      for _, kind, index in cc.line_enables(node))
        if changed and start + ENABLE_DELAY - 2 * PS < instant < start + ENABLE_DELAY + ENABLE_RAMP + 2 * PS:
            return True
    return False


def clock_path_waves(sweep=cc.SWEEP, lengths=cc.LENGTHS, dead=(), unsettled=False, lag=0.0, odd_error=None):
    """Synthetic clock-path run.

    `lag` delays the odd edges launched in the first ns of each window, as a
    corrector that lags the sweep would, and `odd_error` of the launch time
    delays every odd edge. clk rises with each even edge and falls with the
    odd one, and clkb the other way.
    """
    step = 0.5 * PS
    skipped = cc.skipped_cycle(lengths)
    end = cc.ck8_rise(skipped) + cc.PERIOD + cc.TAIL
    time = np.arange(0.0, end, step)
    starts = cc.window_starts(lengths)
    waves = {"time": time, "v(vmidk)": np.full(time.size, VDD / 2)}

    names = ["v(padk_tx)", "v(padk_rx)", "v(ampk)", "v(ckbuf)"] + [f"v(xdly.node{node})" for node in
                                                                 range(1, cc.STAGES + 1)] + ["v(clk)", "v(clkb)"]
    inverted = {"v(ampk)": True, "v(ckbuf)": True}
    for node in range(1, cc.STAGES + 1):
        inverted[f"v(xdly.node{node})"] = node % 2 == 0
    events = {name: [] for name in names}
    launches, falls = [], []
    for cycle in range(0, skipped + 3):
        if cycle == skipped:
            continue
        rise = cc.ck8_rise(cycle) + 27 * PS
        launches.append(rise)
        falls.append(rise + cc.UI)
        for launch, odd in ((rise, False), (rise + cc.UI, True)):
            instant = launch
            rising = not odd
            for name, hop in zip(names[:4], FRONT):
                instant += hop
                events[name].append((instant, rising != inverted.get(name, False)))
            for node in range(1, cc.STAGES + 1):
                code = code_at(instant, starts, sweep)
                instant += stage_delay(node, code, odd) + (5 * PS if ramping(instant, starts, sweep, node) else 0.0)
                name = f"v(xdly.node{node})"
                events[name].append((instant, rising != inverted[name]))
            instant += OUT
            window = np.searchsorted(starts, launch, side="right") - 1
            if odd and launch - starts[max(window, 0)] < 1e-9:
                instant += lag
            if odd and odd_error is not None:
                instant += odd_error(launch)
            if unsettled and cycle == 3:
                instant += 3 * PS
            if code_at(instant, starts, sweep) not in dead:
                events["v(clk)"].append((instant, not odd))
                events["v(clkb)"].append((instant, odd))
    waves["v(txk)"] = edge_train(time, launches, falls)
    for name in names:
        levels = [(instant, VDD if high else 0.0) for instant, high in events[name]]
        values = toggling(time, levels, VDD - levels[0][1] if levels else 0.0)
        if name in ("v(padk_tx)", "v(padk_rx)", "v(ampk)"):
            values = VDD / 2 + (values - VDD / 2) * 0.5
        waves[name] = values

    for node in range(1, cc.STAGES + 1):
        for net, kind, index in cc.line_enables(node):
            vector = f"v(xdly.{net})"
            if vector in waves:
                continue
            levels = [(start + ENABLE_DELAY + ENABLE_RAMP / 2, cc.enable_level(kind, index, code, VDD))
                      for start, code in zip(starts[1:], sweep[1:])]
            waves[vector] = toggling(time, levels, cc.enable_level(kind, index, sweep[0], VDD), ENABLE_RAMP)
    return waves


@pytest.fixture(scope="module")
def path_waves():
    return clock_path_waves()


def test_clock_path_delays_for_all_codes(path_waves):
    figures = cc.clock_path_figures(path_waves, VDD)
    even = np.array([model_delay(code) for code in range(cc.CODES)])
    odd = np.array([model_delay(code, odd=True) + cc.UI for code in range(cc.CODES)])
    assert figures["mean"] == pytest.approx((even + odd) / 2, abs=0.05 * PS)
    assert figures["spacing"] == pytest.approx(odd - even, abs=0.05 * PS)
    assert figures["ampk_to_clk"] == pytest.approx(model_delay(0) - sum(FRONT[:3]), abs=0.05 * PS)
    assert abs(figures["route_difference"]) < 1 * PS


def test_clock_path_swapped_outputs_do_not_pass(path_waves):
    swapped = dict(path_waves)
    swapped["v(clk)"], swapped["v(clkb)"] = path_waves["v(clkb)"], path_waves["v(clk)"]
    try:
        figures = cc.clock_path_figures(swapped, VDD)
    except MeasureError:
        return
    even = np.array([model_delay(code) for code in range(cc.CODES)])
    odd = np.array([model_delay(code, odd=True) + cc.UI for code in range(cc.CODES)])
    assert np.max(np.abs(figures["mean"] - (even + odd) / 2)) > 10 * PS


def test_clock_path_lost_clock_is_named():
    # as at ss_hot with wire = 2, no clock comes out of the line from code 41 up
    with pytest.raises(MeasureError, match="clk stopped at code 56"):
        cc.clock_path_figures(clock_path_waves(dead=(56, 48)), VDD)


def test_clock_path_unsettled_start_raises():
    # with a 1055 ps first window, cycle 3 launches the last clean code-0 edges, 3 ps later than the one before
    lengths = [1055 * PS] + cc.LENGTHS[1:]
    with pytest.raises(MeasureError, match="not settled"):
        cc.clock_path_figures(clock_path_waves(lengths=lengths, unsettled=True), VDD, lengths=lengths)


def test_clock_path_spacing_is_the_settled_one():
    # odd edges early in every window come 2 ps late, as with a corrector that lags the sweep
    figures = cc.clock_path_figures(clock_path_waves(lag=2 * PS), VDD)
    settled = model_delay(0, odd=True) + cc.UI - model_delay(0)
    assert figures["spacing"] == pytest.approx(np.full(cc.CODES, settled), abs=0.05 * PS)
    lagging = (model_delay(5) + model_delay(5, odd=True) + cc.UI + 2 * PS) / 2
    assert figures["mean"][5] == pytest.approx(lagging, abs=0.05 * PS)


def test_settled_line_runs_through_the_held_codes():
    line = cc.settled_line([0, 56], [61.0 * PS, 64.5 * PS])
    assert line[0] == pytest.approx(61.0 * PS)
    assert line[56] == pytest.approx(64.5 * PS)
    assert line[28] == pytest.approx(62.75 * PS)
    assert line[63] == pytest.approx((64.5 + 7 * 3.5 / 56) * PS)


def test_settled_line_falls_as_well_as_rises():
    line = cc.settled_line([0, 32, 56], [64.0 * PS, 62.0 * PS, 63.2 * PS])
    assert line[16] == pytest.approx(63.0 * PS)
    assert line[44] == pytest.approx(62.6 * PS)
    assert line[60] == pytest.approx(63.4 * PS)


@pytest.mark.parametrize("held, values", [([0], [62.5 * PS]), ([56, 0], [62.5 * PS, 63 * PS]),
                                          ([0, 56], [62.5 * PS]), ([0, 56], [62.5 * PS, math.nan])])
def test_settled_line_refuses_bad_input(held, values):
    with pytest.raises(MeasureError):
        cc.settled_line(held, values)


def test_clock_path_unsettled_corrector_raises():
    # odd edges drift by 0.1 ps a period over the last 1.5 ns of the code-56 window
    end = sum(cc.LENGTHS[:cc.SWEEP.index(56) + 1])

    def drifting(launch):
        return 0.1 * PS * max(0.0, launch - (end - 1.5e-9)) / cc.PERIOD if launch < end else 0.0

    with pytest.raises(MeasureError, match="not settled at code 56"):
        cc.clock_path_figures(clock_path_waves(odd_error=drifting), VDD)


def test_clock_path_held_codes_must_be_swept(path_waves):
    with pytest.raises(MeasureError, match="not swept"):
        cc.clock_path_figures(path_waves, VDD, held=(0, 63))


def test_sweep_must_hold_every_step(path_waves):
    with pytest.raises(MeasureError, match="sweep"):
        cc.clock_path_figures(path_waves, VDD, sweep=cc.SWEEP[:-1] + [0], lengths=cc.LENGTHS)


# Composition and the missing edge

def test_compose_adds_the_binary_step_to_the_thermometer_step():
    thermometer = [100.0 + 10 * step for step in range(8)]
    binary = [100.0 + 1.5 * step for step in range(8)]
    composed = cc.compose(thermometer, binary)
    assert composed[0] == 100.0
    assert composed[8 * 5 + 3] == pytest.approx(150.0 + 4.5)
    assert composed[63] == pytest.approx(170.0 + 10.5)
    with pytest.raises(MeasureError):
        cc.compose(thermometer[:7], binary)
    with pytest.raises(MeasureError):
        cc.compose([99.0] + thermometer[1:], binary)


def test_gap_instant_finds_the_missing_edge():
    edges = np.concatenate([np.arange(10) * 125.0, 1375.0 + np.arange(5) * 125.0]) * PS
    assert cc.gap_instant(edges, 0.0) == pytest.approx(1250 * PS)
    with pytest.raises(MeasureError, match="no missing edge"):
        cc.gap_instant(np.arange(10) * 125 * PS, 0.0)
    with pytest.raises(MeasureError, match="more than one"):
        cc.gap_instant(np.concatenate([np.arange(5), 7 + np.arange(5)]) * 125 * PS, 0.0)


def missing_edge_waves(delay, tx_level=VDD, rx_level=VDD):
    """A launch train at txk with one cycle skipped, and clk `delay` behind it, at each die's level."""
    lengths = [1000 * PS]
    skipped = cc.skipped_cycle(lengths)
    time = np.arange(0, cc.ck8_rise(skipped + 8), 0.5 * PS)
    launches = [cc.ck8_rise(cycle) + 27 * PS for cycle in range(skipped + 8) if cycle != skipped]
    waves = {"time": time,
             "v(txk)": edge_train(time, launches, [launch + cc.UI for launch in launches]) * tx_level / VDD,
             "v(clk)": edge_train(time, [launch + delay for launch in launches],
                                  [launch + delay + cc.UI for launch in launches]) * rx_level / VDD}
    return waves, lengths


def test_missing_edge_delay_gives_the_whole_periods():
    delay = 3 * cc.PERIOD + 40 * PS
    waves, lengths = missing_edge_waves(delay)
    assert cc.missing_edge_delay(waves, VDD, lengths) == pytest.approx(delay, abs=0.1 * PS)


def test_missing_edge_delay_of_a_split_reads_txk_on_the_tx_die():
    delay = 3 * cc.PERIOD + 40 * PS
    waves, lengths = missing_edge_waves(delay, 0.8, 0.6)
    assert cc.missing_edge_delay(waves, (0.8, 0.6), lengths) == pytest.approx(delay, abs=0.1 * PS)
    assert cc.missing_edge_delay(waves, (0.6, 0.8), lengths) != pytest.approx(delay, abs=0.5 * PS)


# Tracing and enable activity

def test_trace_follows_each_hop_back():
    time = np.arange(0, 600 * PS, 0.25 * PS)
    waves = {"time": time, "v(vmidk)": np.full(time.size, VDD / 2),
             "v(a)": edge_train(time, [100 * PS, 225 * PS], [162 * PS, 287 * PS]),
             "v(b)": edge_train(time, [232 * PS], [140 * PS, 265 * PS]),
             "v(c)": edge_train(time, [250 * PS, 360 * PS], [312 * PS])}
    chain = [("v(c)", VDD / 2, "rise"), ("v(b)", VDD / 2, "fall"), ("v(a)", VDD / 2, "rise")]
    times = cc.trace(cc.Crossings(waves), chain, 360 * PS)
    assert times == pytest.approx([360 * PS, 265 * PS, 225 * PS], abs=0.1 * PS)

    # the fall ahead of 250 ps is 110 ps back, over the hop limit; none is ahead of 130 ps
    for arrival in (250 * PS, 130 * PS):
        with pytest.raises(MeasureError, match="v\\(b\\) fall"):
            cc.trace(cc.Crossings(waves), chain, arrival)
    with pytest.raises(MeasureError, match="no waveform"):
        cc.trace(cc.Crossings(waves), [("v(c)", VDD / 2, "rise"), ("v(d)", VDD / 2, "fall")], 375 * PS)


def test_busy_spans_keep_switching_and_glitches_but_not_kicks():
    time = np.arange(0, 500 * PS, 0.5 * PS)
    value = toggling(time, [(100 * PS, VDD)], 0.0, 40 * PS)
    value += np.where((time > 300 * PS) & (time < 310 * PS), -0.08 * VDD, 0.0)
    value += np.where((time > 400 * PS) & (time < 412 * PS), -0.3 * VDD, 0.0)
    spans = cc.busy_spans(time, value, VDD)
    assert len(spans) == 2
    assert spans[0][0] == pytest.approx(86 * PS, abs=1 * PS)
    assert spans[0][1] == pytest.approx(114 * PS, abs=1 * PS)
    assert spans[1][0] == pytest.approx(400 * PS, abs=1 * PS)


def test_transition_span_is_ten_to_ninety():
    time = np.arange(0, 200 * PS, 0.1 * PS)
    rising = toggling(time, [(100 * PS, VDD)], 0.0, 20 * PS)
    assert cc.transition_span(time, rising, VDD, 100 * PS, "rise") == pytest.approx((92 * PS, 108 * PS), abs=0.1 * PS)
    falling = VDD - rising
    assert cc.transition_span(time, falling, VDD, 100 * PS, "fall") == pytest.approx((92 * PS, 108 * PS), abs=0.1 * PS)
    with pytest.raises(MeasureError, match="rail to rail"):
        cc.transition_span(time, 0.2 + 0.4 * rising, VDD, 100 * PS, "rise")


def line_state_waves(enable_switch):
    time = np.arange(0, 400 * PS, 0.25 * PS)
    waves = {"time": time}
    for node in range(1, cc.STAGES + 1):
        waves[f"v(xdly.node{node})"] = edge_train(time, [200 * PS + node * PS] if node % 2 else [],
                                                  [] if node % 2 else [200 * PS + node * PS])
        for net, kind, index in cc.line_enables(node):
            before = cc.enable_level(kind, index, 0, VDD)
            after = cc.enable_level(kind, index, 8, VDD)
            waves[f"v(xdly.{net})"] = toggling(time, [(enable_switch, after)], before, 30 * PS)
    chain = [(f"v(xdly.node{node})", VDD / 2, "rise" if node % 2 else "fall") for node in range(cc.STAGES, 0, -1)]
    times = [200 * PS + node * PS for node in range(cc.STAGES, 0, -1)]
    return cc.LineState(waves, VDD), chain, times


def test_violations_name_switching_and_wrong_enables():
    state, chain, times = line_state_waves(enable_switch=100 * PS)
    assert state.violations(chain, times, 8) == []
    assert "therm1 at node 1" in state.violations(chain, times, 0)

    # settled 28 ps ahead of node 1's edge: inside GAP_BEFORE
    state, chain, times = line_state_waves(enable_switch=160 * PS)
    assert "therm1b at node 2" in state.violations(chain, times, 8)

    # starting to switch 1 ps after node 1's edge: inside GAP_AFTER
    state, chain, times = line_state_waves(enable_switch=215 * PS)
    found = state.violations(chain, times, 0)
    assert "therm1 at node 1" in found and not any("bit" in name for name in found)


# Netlist reading

SAMPLER = """* sampler
.subckt rx_sampler in ref clk q qb vdd vss
Ntail tail clk vss vss nmos_slvt l=21n nfin=12 $ tail
Nin_a da in tail vss nmos_slvt l=21n nfin={fins_a} $ pair
Nin_b db ref tail vss nmos_slvt
+ l=21n nfin={fins_b}
Cq q vss {{0.15f*wire}}
.ends rx_sampler
"""


def test_offset_sigma_from_the_input_pair_fins():
    assert cc.offset_sigma(SAMPLER.format(fins_a=10, fins_b=10)) == pytest.approx(15e-3 / math.sqrt(10) * math.sqrt(2))
    assert cc.offset_sigma(SAMPLER.format(fins_a=8, fins_b=18)) == pytest.approx(15e-3 * math.sqrt(1 / 8 + 1 / 18))
    with pytest.raises(MeasureError, match="no fin count"):
        cc.offset_sigma(SAMPLER.format(fins_a="", fins_b=10).replace("nfin= $", "$"))
    with pytest.raises(MeasureError, match="no complete subcircuit"):
        cc.offset_sigma(SAMPLER.replace(".ends rx_sampler", "").format(fins_a=10, fins_b=10))


def test_offset_sigma_of_the_project_sampler():
    text = (cc.ROOT / "circuits" / "rx_sampler.sp").read_text()
    assert cc.offset_sigma(text) == pytest.approx(6.708e-3, abs=0.001e-3)


def test_clock_pin_load_copies_only_what_touches_the_pin():
    text = """.subckt block a clk b vdd vss
Ninv_p x clk vdd vdd pmos_lvt l=21n nfin=2
Nother y a vss vss nmos_lvt l=21n nfin=3
Xlatch a clk b vdd vss rx_latch
Cclk clk vss 1f
Cx x vss 2f
Cy y vss 3f
.ends block
"""
    lines = cc.clock_pin_load(text, "block", "clk", "ck", {"vdd": "vdd_rx", "vss": "0"}, "load_").splitlines()
    assert lines == ["Nload_inv_p load_x ck vdd_rx vdd_rx pmos_lvt l=21n nfin=2",
                     "Xload_latch load_a ck load_b vdd_rx 0 rx_latch",
                     "Cload_clk ck 0 1f",
                     "Cload_x load_x 0 2f",
                     "Cload_a load_a 0 {0.15f*wire}",
                     "Cload_b load_b 0 {0.15f*wire}"]
    with pytest.raises(MeasureError, match="no port"):
        cc.clock_pin_load(text, "block", "clock", "ck", {}, "load_")
    with pytest.raises(MeasureError, match="no element"):
        cc.clock_pin_load(text.replace("clk", "ck2").replace(".subckt block a ck2", ".subckt block a clk"),
                          "block", "clk", "ck", {}, "load_")


def test_deserialiser_clock_load_has_its_clock_pins():
    lines = cc.deser_clock_load("vdd_rx").splitlines()
    pins = [line for line in lines if " clk " in f" {line} "]
    assert len(pins) == 4
    assert sum(line.endswith("rx_latch") for line in pins) == 2
    assert all(line.startswith("C") for line in lines if line not in pins)
    assert not any(" vss " in f" {line} " or " vdd " in f" {line} " for line in lines)


# Decks

def test_code_lines_step_at_the_window_starts():
    text = cc.code_lines(VDD, [0, 1, 56], [0.0, 300 * PS, 600 * PS])
    bit0 = text.splitlines()[0]
    assert "292.500p 0.0000 307.500p 0.7000 592.500p 0.7000 607.500p 0.0000" in bit0
    bit5 = text.splitlines()[10]
    assert bit5.startswith("Vc5") and "592.500p 0.0000 607.500p 0.7000" in bit5


def test_clock_enable_line_holds_back_one_cycle():
    text = cc.clock_enable_line(VDD, 4)
    fall = cc.ck8_rise(4) - 30 * PS
    rise = cc.ck8_rise(4) + 100 * PS
    assert f"{(fall + cc.lane.EDGE / 2) / PS:.3f}p 0 " in text
    assert f"{(rise - cc.lane.EDGE / 2) / PS:.3f}p 0 " in text
    # low over the whole high phase of ck8 in that cycle, high in the cycles either side
    assert fall + cc.lane.EDGE / 2 < cc.ck8_rise(4) and rise - cc.lane.EDGE / 2 > cc.ck8_rise(4) + cc.UI + 20 * PS
    assert fall - cc.lane.EDGE / 2 > cc.ck8_rise(3) + cc.UI + 20 * PS and rise + cc.lane.EDGE / 2 < cc.ck8_rise(5)


def test_windows_and_the_skipped_cycle():
    assert cc.window_starts([100 * PS, 50 * PS, 70 * PS]) == pytest.approx([0.0, 100 * PS, 150 * PS])
    skipped = cc.skipped_cycle(cc.LENGTHS)
    assert cc.ck8_rise(skipped) >= sum(cc.LENGTHS) > cc.ck8_rise(skipped - 1)


def test_clock_path_deck_loads_clk_and_checks_its_windows():
    body, vectors, stop = cc.clock_path_deck(VDD, 0.34, PARK)
    assert "Xmuxk keep 0 ck8" in body and "Ndeserload_clkb_p" in body
    assert "v(xdly.node16)" in vectors and "v(xdly.therm7b)" in vectors
    assert stop == pytest.approx(cc.ck8_rise(cc.skipped_cycle(cc.LENGTHS)) + cc.PERIOD + cc.TAIL)
    with pytest.raises(MeasureError, match="windows"):
        cc.clock_path_deck(VDD, 0.34, PARK, lengths=cc.LENGTHS[:-1])


def test_clock_path_deck_starts_the_channel_lines_at_their_levels():
    lines = cc.clock_path_deck(VDD, 0.34, PARK)[0].splitlines()
    assert ".param channel_rest_v=0.34000" in lines
    assert ".param channel_rest_a1=0.00000" in lines and ".param channel_rest_a2=0.00000" in lines


def test_clock_path_deck_starts_the_corrector_at_its_park():
    lines = cc.clock_path_deck(VDD, 0.34, PARK)[0].splitlines()
    assert ".ic v(trim)=0.46600" in lines and ".ic v(xdcc.integ)=0.24400" in lines
    assert ".ic v(xdcc.parked)=0.70000" in lines
    with pytest.raises(MeasureError, match="start voltages"):
        cc.clock_path_deck(VDD, 0.34, {"trim": 0.45})


def test_corrector_nodes_are_the_inner_nets_of_clk_dcc():
    nodes = cc.corrector_nodes((ROOT / "circuits" / "clk_dcc.sp").read_text())
    assert {"integ", "lead", "mean_clk", "mean_clkb", "live", "dead", "parked", "park_tap"} <= set(nodes)
    assert not {"clk", "clkb", "trim", "vdd", "vss", "0"} & set(nodes)
    with pytest.raises(MeasureError):
        cc.corrector_nodes(".subckt clk_dcc clk clkb trim vdd vss\n.ends clk_dcc\n")


def test_park_deck_holds_the_clock_static_and_asks_for_every_net():
    body, prints = cc.park_deck(VDD, 0.337, ["integ", "parked"])
    assert "Xdcc clk clkb trim vdd 0 clk_dcc" in body and "Xcbuf in trim ckbuf vdd 0 clk_buf" in body
    assert "Vin in_src 0 0.33700" in body and "Vclk clk_src 0 0.35000" in body
    assert prints == ["v(trim)", "v(xdcc.integ)", "v(xdcc.parked)"]


@pytest.mark.parametrize("values, message", [
    ({"v(trim)": 0.45, "v(xdcc.integ)": 0.24, "v(xdcc.parked)": 0.01}, "not parked"),
    ({"v(trim)": 0.9, "v(xdcc.integ)": 0.24, "v(xdcc.parked)": 0.7}, "outside the supply"),
])
def test_park_state_refuses_a_loop_that_is_not_parked(monkeypatch, tmp_path, values, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "circuits" / "clk_dcc.sp").read_text())
    monkeypatch.setattr(cc.spice, "operating_point", lambda setup, name, body, prints: values)
    with pytest.raises(MeasureError, match=message):
        cc.park_state({"netlist": str(netlist), "vdd": VDD}, 0.337)


def test_park_state_reads_trim_and_the_corrector_nets(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "circuits" / "clk_dcc.sp").read_text())
    monkeypatch.setattr(cc.spice, "operating_point",
                        lambda setup, name, body, prints: {**dict.fromkeys(prints, 0.2), "v(xdcc.parked)": 0.69})
    state = cc.park_state({"netlist": str(netlist), "vdd": VDD}, 0.337)
    assert state["trim"] == 0.2 and state["xdcc.parked"] == 0.69 and "xdcc.integ" in state


def test_park_state_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(MeasureError, match="netlist"):
        cc.park_state({"netlist": str(tmp_path / "none.spice"), "vdd": VDD}, 0.337)


def test_ring_deck_starts_each_ring_stopped():
    body, vectors, _ = cc.ring_deck(VDD)
    assert "Xring63 en code63_0 code63_1 code63_2 code63_3 code63_4 code63_5 ring63 vdd_ring 0 dly_ring" in body
    assert "v(xring0.xline.node1)=0.0000" in body and "v(xring0.xline.node16)=0.7000" in body
    assert "v(xring63.loop_in)=0.7000" in body
    assert "v(xring0.xctl.ys2)" in vectors


# Ring

def ring_waves(periods=(343 * PS, 513 * PS), divide=8, wobble=0.0):
    time = np.arange(0, cc.RING_STOP, 0.25 * PS)
    waves = {"time": time}
    for code, period in zip(cc.RING_CODES, periods):
        rises = cc.RING_ENABLE + 250 * PS + np.arange(6) * period
        rises[2:] += wobble
        falls = rises - period / 2
        waves[f"v(xring{code}.loop_in)"] = edge_train(time, rises, falls)
        stage = [rises + 30 * PS, rises[::2] + 55 * PS, rises[::divide // 2] + 90 * PS]
        for name, toggle in zip(("xctl.ys1", "xctl.ys2"), stage[:2]):
            waves[f"v(xring{code}.{name})"] = toggling(time, [(instant, VDD * (index % 2 == 0))
                                                              for index, instant in enumerate(toggle)], 0.0)
        waves[f"v(ring{code})"] = toggling(time, [(instant, VDD * (index % 2 == 0))
                                                  for index, instant in enumerate(stage[2])], 0.0)
    return waves


def test_ring_periods():
    periods = cc.ring_figures(ring_waves(), VDD)
    assert periods == pytest.approx([343 * PS, 513 * PS], abs=0.05 * PS)
    swapped = cc.ring_figures(ring_waves(periods=(513 * PS, 343 * PS)), VDD)
    assert swapped == pytest.approx([513 * PS, 343 * PS], abs=0.05 * PS)


def test_ring_divider_by_four_raises():
    with pytest.raises(MeasureError, match="ring_ctl stage ring"):
        cc.ring_figures(ring_waves(divide=4), VDD)


def test_ring_unsteady_period_raises():
    with pytest.raises(MeasureError, match="not steady"):
        cc.ring_figures(ring_waves(wobble=5 * PS), VDD)


def test_ring_missing_waveform_raises():
    waves = ring_waves()
    del waves["v(xring63.xctl.ys1)"]
    with pytest.raises(MeasureError, match="no waveform"):
        cc.ring_figures(waves, VDD)


# Deserialiser and sampler

LATENCY = 813 * PS
CLK_TO_Q = 22 * PS


def deser_waves(first_word=0, flip=False, level=cc.Q_LEVEL):
    """clk and clkb edges, the decisions of a bit pattern, rck2 and the words on q with a known latency."""
    time = np.arange(0, 2.2e-9, 0.5 * PS)
    even = 300 * PS + np.arange(14) * cc.PERIOD
    odd = even + 61 * PS
    bits = [int(bit) for bit in "1010011101001011100011010110"]
    waves = {"time": time}
    waves["v(clk)"] = edge_train(time, even, even + cc.UI)
    waves["v(clkb)"] = edge_train(time, odd, odd + cc.UI)
    for name, edges, offset in (("v(qeb)", even, 0), ("v(qob)", odd, 1)):
        events = [(edge + CLK_TO_Q, VDD * bits[2 * index + offset]) for index, edge in enumerate(edges)]
        waves[name] = toggling(time, events, VDD * (1 - bits[offset]))
    sign = np.where(np.array(bits[0::2]) == 1, -1.0, 1.0)
    signal = np.zeros(time.size)
    for edge, value in zip(even, sign * level):
        signal = np.where((time > edge - cc.UI / 2) & (time < edge + cc.UI / 2), value, signal)
    waves["v(ampout)"] = VDD / 2 + signal
    waves["v(ref)"] = np.full(time.size, VDD / 2)

    # words of four even and odd pairs, starting at pair first_word
    rck2, words = [], []
    for word in range(first_word, 7, 4):
        last = odd[word + 3]
        rck2.append(last + LATENCY)
        words.append(bits[2 * word:2 * word + 8])
    rck4 = []
    for edge in rck2:
        rck4 += [edge - 40 * PS, edge - 40 * PS + cc.PERIOD]
    rck4 = np.array(rck4)
    waves["v(rck2)"] = edge_train(time, rck2, np.array(rck2) + 250 * PS)
    waves["v(rck4)"] = edge_train(time, rck4 - cc.PERIOD + cc.UI, rck4)
    for bit in range(8):
        events = [(edge - cc.WORD + 30 * PS, VDD * word[bit]) for edge, word in zip(rck2, words)]
        if flip and bit == 3:
            events = [(instant, VDD - value) for instant, value in events]
        waves[f"v(q{bit})"] = toggling(time, events, 0.0)

    # input pair drains, then the regenerating nodes, falling after each clk edge
    for name, delay in (("da", 2 * PS), ("db", 2 * PS), ("sb", 9 * PS), ("rb", 9 * PS)):
        events = []
        for edge in even:
            events += [(edge + delay + 20 * PS, 0.0), (edge + cc.UI, VDD)]
        waves[f"v(xeven.{name})"] = toggling(time, events, VDD, 40 * PS)
    return waves


def test_deserialiser_latency_clock_to_q_and_window():
    figures = cc.deser_figures(deser_waves(), VDD)
    assert figures["latency"] == pytest.approx(LATENCY, abs=0.1 * PS)
    assert figures["clk_to_q"] == pytest.approx(CLK_TO_Q, abs=0.2 * PS)

    # 40 ps ramps from 2 and 9 ps after the edge: 50 mV down at 2.86 ps in, 100 mV down at 5.71 ps in
    assert figures["aperture"] == pytest.approx(7 * PS + 40 * PS * (0.1 - 0.05) / VDD, abs=0.1 * PS)


def test_deserialiser_word_that_is_not_decided_raises():
    with pytest.raises(MeasureError, match="no word"):
        cc.deser_figures(deser_waves(flip=True), VDD)


def test_clock_to_q_needs_fifty_millivolts():
    with pytest.raises(MeasureError, match="50 mV"):
        cc.deser_figures(deser_waves(level=0.025), VDD)


def test_rck2_delay_runs_through_the_clk_fall():
    waves = deser_waves()
    delays = cc.rck2_delays(waves, VDD)
    even = 300 * PS + np.arange(14) * cc.PERIOD
    for delay, edge in zip(delays, measure_rises(waves["time"], waves["v(rck2)"])):
        clk_fall = even[even + cc.UI < edge - 40 * PS][-1] + cc.UI
        assert delay == pytest.approx(edge - (clk_fall - cc.UI), abs=0.1 * PS)


def measure_rises(time, value):
    return cc.measure.crossings(time, value, VDD / 2, "rise")


def test_deserialiser_missing_waveform_raises():
    waves = deser_waves()
    del waves["v(q5)"]
    with pytest.raises(MeasureError, match="q5"):
        cc.deser_figures(waves, VDD)


def test_characterise_clock_refuses_a_rest_level_off_the_supply():
    setup = {"vdd": VDD, "name": "tt", "wire": 1.0, "dir": Path("."), "netlist": "none", "header": "none"}
    with pytest.raises(MeasureError, match="rest level"):
        cc.characterise_clock(setup, 0.9)


def test_output_state_names_how_the_clock_ran():
    regular = np.arange(20) * cc.PERIOD
    assert cc.output_state(regular, 2 * cc.PERIOD, 10 * cc.PERIOD) == "ran but no edge was clean"
    assert cc.output_state(np.delete(regular, 6), 2 * cc.PERIOD, 10 * cc.PERIOD) == "lost edges"
    assert cc.output_state(regular[:5], 8 * cc.PERIOD, 12 * cc.PERIOD) == "stopped"


# The whole clock side on synthetic runs

def fake_runs(monkeypatch, path_waves, ring_span):
    runs = {"clock_path": path_waves, "ring": ring_waves(periods=(343 * PS, 343 * PS + ring_span)),
            "deser": deser_waves()}
    seen = []

    def transient(setup, name, body, vectors, stop, **options):
        seen.append(name)
        return runs[name]

    monkeypatch.setattr(cc.spice, "transient", transient)
    monkeypatch.setattr(cc, "park_state", lambda setup, rest: dict(PARK))
    return seen


def test_characterise_clock_gives_every_name_in_file_units(monkeypatch, tmp_path, path_waves):
    line_span = model_delay(63) - model_delay(0)
    seen = fake_runs(monkeypatch, path_waves, 2 * line_span)
    setup = {"vdd": VDD, "name": "tt", "wire": 1.0, "dir": tmp_path,
             "netlist": str(cc.ROOT / "circuits" / "rx_sampler.sp"), "header": "none"}
    params = cc.characterise_clock(setup, 0.34)
    assert seen == ["clock_path", "ring", "deser"]
    assert set(params) == {"t_clock_mean_ps", "t_clock_spacing_ps", "rck2_delay_ps", "ring_period_ps",
                           "sampler_offset_sigma_mv", "sampler_aperture_ps", "sampler_clk_to_q_ps",
                           "deser_latency_ps"}
    assert len(params["t_clock_mean_ps"]) == 64 and len(params["t_clock_spacing_ps"]) == 64
    even = model_delay(5)
    odd = model_delay(5, odd=True) + cc.UI
    assert params["t_clock_mean_ps"][5] == pytest.approx((even + odd) / 2 / PS, abs=0.05)
    assert params["ring_period_ps"] == pytest.approx([343, 343 + 2 * line_span / PS], abs=0.05)
    assert params["sampler_offset_sigma_mv"] == pytest.approx(6.708, abs=0.001)
    assert params["deser_latency_ps"] == pytest.approx(LATENCY / PS, abs=0.1)
    assert params["sampler_clk_to_q_ps"] == pytest.approx(CLK_TO_Q / PS, abs=0.2)
    assert all(isinstance(value, float) for value in params["t_clock_mean_ps"])
    notes = (tmp_path / "clock_char.txt").read_text()
    assert "ring_over_path = 1" in notes


def test_characterise_clock_refuses_a_ring_unlike_the_line(monkeypatch, tmp_path, path_waves):
    line_span = model_delay(63) - model_delay(0)
    fake_runs(monkeypatch, path_waves, 2.5 * line_span)
    setup = {"vdd": VDD, "name": "tt", "wire": 1.0, "dir": tmp_path,
             "netlist": str(cc.ROOT / "circuits" / "rx_sampler.sp"), "header": "none"}
    with pytest.raises(MeasureError, match="differ by more than"):
        cc.characterise_clock(setup, 0.34)
