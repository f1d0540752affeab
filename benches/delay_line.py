#!/usr/bin/env python3
"""Delay line bench: the clock lane from its own driver through the replica amplifier, clk_buf and dly_line."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import clock_char  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import SpiceError, cpu_seconds  # noqa: E402

PS = 1e-12
NS = 1e-9
UI = lane.UI
PERIOD = 2 * UI
EDGE = lane.EDGE
CODES = 64
STAGES = clock_char.STAGES

# Run plan
#
# The clock lane's driver is off before the clock starts, so the line rests at
# the termination's own mid-rail level. ngspice finds no operating point with the replica
# amplifier and clk_buf at their trip points, so the run starts from set
# voltages on the slow nodes as the lane decks do: the line, the pads, vmidk
# and the replica amplifier at the rest level, and trim and every net of
# clk_dcc at the parked corrector's operating point (clock_char.park_state),
# the state of a corrector whose clock has been off for a while. vdd_ck starts
# at its level too, because the deck starts with uic: with vdd_ck from 0 V its
# step would kick trim, live and dead up by a whole supply through Ctrim_hold,
# Clive and Chold. A deck that started clk_dcc from zero node voltages had to
# charge Cint through the park tie, and 3 ns of dead clock were not enough:
# trim still moved by up to 12 mV a ns at the clock start (ff_cold), and at
# ss_cold, wire 2, the corrector settled in 4.31 ns where it took 4.06 ns
# after 8 ns of dead clock, its settled spacing at code 0 0.19 ps apart. From
# the park it settles in 4.06 ns, within 0.01 ps of the 8 ns run's spacing.
# The dead start then only has to show a static clock: the clock path
# settles from its set voltages within about 600 ps at ff_cold, and the
# count runs from STARTUP, so 2 ns leave a nanosecond to count. The clock then
# starts at code 0 and runs long enough for the corrector to settle, steps
# through codes 1 to 63, holds code 63, and stops for a last dead-clock span.
# After the sweep the spacing at code 63 settled to within 0.1 ps of its final
# value within 1.2 ns at ss_cold, wire 2, and 1.7 ns at ss_hot, wire 2, where
# it rings; it then drifts by under 0.03 ps a ns (ff_cold, wire 1). A 3 ns
# hold keeps its settled span 1 ns clear of the ringing: against the last ns
# of a 5 ns hold (runs of 7e56b94) the settled spacing at code 63 moved by
# 0.01 ps at ss_cold, 0.02 ps at ss_hot, wire 2, and 0.05 ps at ff_cold,
# wire 1, and its ripple by at most 0.04 ps. The dead stop covers the last edge
# after the stop, 1.04 to 2.16 ns in CI, and the count from DRAIN for 1 ns:
# from 2 ns after the stop ckbuf sat on its rail and the replica amplifier
# only climbed further from clk_buf's parked trip point.
DEAD_START = 2.0 * NS
FIRST_HOLD = 6.0 * NS
LAST_HOLD = 3.0 * NS
DEAD_STOP = 4.0 * NS

# Sweep windows. A binary step switches loads on the last two chain nodes
# alone, so an edge already deep in the line still sees one code, and the
# window holds two periods and the enables' settling. A thermometer step also
# switches segment k on nodes 2k - 1 and 2k, so an edge must enter the line
# after the step and pass the rest of it. The lengths come from the first
# clean edges at ss_hot with wire = 2 (code 44 lost its even edge at 255 ps,
# code 16 kept one at 427 ps of 430) and a period to spare.
BINARY_WINDOW = 280 * PS
FIRST_SEGMENT_WINDOW = 600 * PS
SEGMENT_WINDOW_STEP = 30 * PS

# Dead-clock count. Only full swings count, so a sampler clock resting near
# mid-rail does not turn numerical noise into edges. The clock path settles
# from its set voltages within about 600 ps at ff_cold, so the count before
# the start runs from STARTUP. After the stop the last mux edge reaches clk
# within about 0.5 ns, and while the corrector parks trim the line passes one
# or two more pulses, the last 1.0 to 2.2 ns after the stop. The logic's
# dead-clock flag waits 16 word cycles, so the lane clocks must be static
# well within that: the last edge may come up to 3 ns after the stop, and the
# count runs from there to the end of the run.
SWING_LOW = 0.2
SWING_HIGH = 0.8
STARTUP = 1.0 * NS
DRAIN = 3.0 * NS

# Corrector figures. The spacing counts as settled once it stays within
# SETTLE_BAND of its final value, a third of the 3 ps spacing budget. The
# final value and the ripple come from the last SETTLED_SPAN of each hold.
SETTLE_BAND = 1.0 * PS
SETTLED_SPAN = 1.0 * NS

LINE_NETS = [f"v(xdly.node{node})" for node in range(1, STAGES + 1)]
ENABLE_NETS = sorted({f"v(xdly.{net})" for node in range(1, STAGES + 1)
                      for net, _, _ in clock_char.line_enables(node)})
PATH_NETS = ["v(txk)", "v(padk_tx)", "v(padk_rx)", "v(vmidk)", "v(ampk)", "v(ckbuf)", "v(clk)", "v(clkb)",
             "v(trim)"]
VECTORS = PATH_NETS + LINE_NETS + ENABLE_NETS + ["i(vvdd_ck)"]


class BenchError(Exception):
    pass


# Timing of the run

def window_lengths():
    """Length of each code's window, codes 0 to 63 in order; code 0 includes the dead start."""
    lengths = [DEAD_START + FIRST_HOLD]
    for code in range(1, CODES):
        if code % 8 == 0:
            lengths.append(FIRST_SEGMENT_WINDOW - (code // 8 - 1) * SEGMENT_WINDOW_STEP)
        else:
            lengths.append(BINARY_WINDOW)
    lengths[-1] += LAST_HOLD
    return lengths


def window_starts():
    return clock_char.window_starts(window_lengths())


def clock_start():
    return DEAD_START


def edge_count():
    """Source edges from the clock start to the end of the last hold."""
    return int(np.ceil((sum(window_lengths()) - clock_start()) / UI))


def clock_stop():
    """The clock lane's driver turns off at the first UI instant after the last hold."""
    return clock_start() + edge_count() * UI


def stop_time():
    return clock_stop() + DEAD_STOP


def sweep_window(code):
    """(start, stop) in which an arrival counts for the sweep at `code`; code 63's stops before its hold."""
    starts = window_starts()
    start = starts[code]
    if code == CODES - 1:
        return start, start + BINARY_WINDOW
    return start, starts[code + 1]


def hold_window(code):
    """The settled span at the end of a held code."""
    if code == 0:
        stop = window_starts()[1]
    elif code == CODES - 1:
        stop = clock_stop()
    else:
        raise BenchError(f"code {code} is not held")
    return stop - SETTLED_SPAN, stop


# Deck

def driver_lines(vdd):
    """The clock lane's transmitter as in the lane: bench clocks, tx_clkbuf, tx_mux2 and tx_driver.

    The driver's code is 000 (every segment off) until clock_start(), 111
    until clock_stop() and 000 again after, so the line idles at the
    termination's mid-rail before and after the clock, as in the lane with
    the clock lane's driver off. Only ck8 and ck8b reach the mux, so ck2 and
    ck4 rest, as in the clock-path characterisation.
    """
    clocks = lane.clock_sources(vdd).splitlines()
    for index, line in enumerate(clocks):
        name = line.split()[0]
        if name in ("Vck2", "Vck2b", "Vck4", "Vck4b"):
            clocks[index] = f"{name} {line.split()[1]} 0 {0.0 if name in ('Vck2', 'Vck4') else vdd}"
    half = EDGE / 2
    points = [(0.0, 0.0), (clock_start() - half, 0.0), (clock_start() + half, vdd),
              (clock_stop() - half, vdd), (clock_stop() + half, 0.0)]
    pairs = " ".join(f"{time / PS:.3f}p {value:.5f}" for time, value in points)
    return "\n".join(clocks + [
        f"Vzk zk_src 0 pwl({pairs})",
        f"Rzk zk_src zk {lane.SOURCE_OHMS}",
        "Xtxclk ck2_in ck2b_in ck4_in ck4b_in ck8_in ck8b_in ck2 ck2b ck4 ck4b ck8 ck8b vdd_tx 0 tx_clkbuf",
        "Xmuxk vdd_txk 0 ck8 ck8b txk vdd_txk 0 tx_mux2",
        "Xdrvk txk zk zk zk padk_tx vdd_txk 0 tx_driver"])


REST_NODES = ["padk_tx", "padk_rx", "padk_in", "vmidk", "ampk1", "ampk2", "ampk"]


def start_voltages(vdd, rest, park):
    """{node: volts} of the deck's .ic lines: the line and the replica amplifier at `rest`, trim and the clk_dcc
    nets at `park` (clock_char.park_state), vdd_ck at vdd; raises on a park without them or off the supply."""
    if "trim" not in park or not any(node.startswith("xdcc.") for node in park):
        raise BenchError("the run needs the parked voltages of trim and the clk_dcc nets")
    strays = [node for node in park if node != "trim" and not node.startswith("xdcc.")]
    if strays:
        raise BenchError(f"the park state holds nets outside the corrector: {', '.join(strays)}")
    for node, value in park.items():
        if not -0.05 * vdd <= value <= 1.05 * vdd:
            raise BenchError(f"parked {node} at {value} V lies outside the supply")
    if not 0 < rest < vdd:
        raise BenchError(f"rest level {rest} V lies outside the supply")
    return {**dict.fromkeys(REST_NODES, rest), **park, "vdd_ck": vdd}


def deck_body(vdd, rest, park):
    lengths = window_lengths()
    return f"""
* supplies, clock lane transmitter, code and reset
{lane.supplies(vdd, ['vdd_tx', 'vdd_txk', 'vdd_rxk', 'vdd_ck', 'vdd_rx'])}
{driver_lines(vdd)}
{clock_char.code_lines(vdd, list(range(CODES)), clock_char.window_starts(lengths))}
{lane.step_source('rst', 'rst', vdd, 0, clock_start())}

* clock lane channel, quiet neighbours
Xpadk_tx padk_tx 0 pad
Xchk padk_tx padk_rx quiet1 quiet1o quiet2 quiet2o 0 channel
Rquiet1 quiet1 0 {{50*rscale}}
Rquiet1o quiet1o 0 {{50*rscale}}
Rquiet2 quiet2 0 {{50*rscale}}
Rquiet2o quiet2o 0 {{50*rscale}}
Xpadk_rx padk_rx 0 pad

* replica amplifier
Xtermk padk_rx vmidk vdd_rxk 0 rx_term
Xcoupk padk_rx padk_in 0 clk_couple
Xampk1 padk_in ampk1 vdd_rxk 0 rx_amp_in
Xampk2 ampk1 ampk2 vdd_rxk 0 rx_amp_mid
Xampk3 ampk2 ampk vdd_rxk 0 rx_amp_out

* clock path and corrector
Xcbuf ampk trim ckbuf vdd_ck 0 clk_buf
Xdly ckbuf c0 c1 c2 c3 c4 c5 clk clkb vdd_ck 0 dly_line
Xdcc clk clkb trim vdd_ck 0 clk_dcc

* sampler clock loads as in the lane
Xdiv clk rck4 rck2 rst vdd_ck 0 rx_clkdiv
Xeven vmidk 0 clk qe qeb vdd_rx 0 rx_sampler
Xodd vmidk 0 clkb qo qob vdd_rx 0 rx_sampler
{clock_char.deser_clock_load('vdd_rx')}

{lane.initial_conditions("", start_voltages(vdd, rest, park), {"xchk": {"v": rest, "a1": 0.0, "a2": 0.0}})}
"""


def run_spice(setup, rest, park):
    # Trapezoidal steps of at most 2.5 ps moved the range by 0.15 ps and a
    # carry step by 0.03 ps against 1 ps steps, for half the CPU time.
    return spice.transient(setup, "delay_line", deck_body(setup["vdd"], rest, park), VECTORS, stop_time(),
                           step="1p", max_step="2.5p", parents=["tx_driver"], save_only=True)


def read_waves(path):
    return spice.read_single(path, VECTORS)


# Edge tracing
#
# Every sampler clock edge is traced node by node back to the mux edge
# that launched it, and kept only when no enable of the loads it passed was
# switching or at another code's level.

def source_chain(vdd, odd):
    return clock_char.odd_chain(vdd) if odd else clock_char.even_chain(vdd)


class LineChecks:
    """Enable checks of traced edges, with every node's 10% and 90% crossings found once."""

    def __init__(self, waves, vdd):
        self.waves = waves
        self.vdd = vdd
        self.spans = {}
        self.levels = {}

    def busy(self, net):
        if net not in self.spans:
            self.spans[net] = clock_char.busy_spans(self.waves["time"], self.waves[f"v(xdly.{net})"], self.vdd)
        return self.spans[net]

    def span(self, vector, passage, sense):
        key = (vector, sense)
        if key not in self.levels:
            low, high = (0.1, 0.9) if sense == "rise" else (0.9, 0.1)
            time, value = self.waves["time"], self.waves[vector]
            self.levels[key] = (measure.crossings(time, value, low * self.vdd, sense),
                                measure.crossings(time, value, high * self.vdd, sense))
        starts, ends = self.levels[key]
        starts, ends = starts[starts <= passage], ends[ends >= passage]
        if starts.size == 0 or ends.size == 0:
            return None
        return starts[-1], ends[0]

    def clean(self, chain, times, code):
        time = self.waves["time"]
        for (vector, _, sense), instant in zip(chain, times):
            if not vector.startswith("v(xdly.node"):
                continue
            node = int(vector[len("v(xdly.node"):-1])
            span = self.span(vector, instant, sense)
            if span is None:
                return False
            first, last = span
            for net, kind, index in clock_char.line_enables(node):
                level = np.interp(instant, time, self.waves[f"v(xdly.{net})"])
                if abs(level - clock_char.enable_level(kind, index, code, self.vdd)) > self.vdd / 2:
                    return False
                if any(start - clock_char.GAP_AFTER < last and end + clock_char.GAP_BEFORE > first
                       for start, end in self.busy(net)):
                    return False
        return True


def code_of(instant, starts):
    """The code applied at `instant`: codes run 0 to 63 in order from `starts`."""
    return int(np.searchsorted(starts, instant, side="right")) - 1


def traced_edges(waves, vdd):
    """{'even': [...], 'odd': [...]}: (arrival, launch, code) of every clean edge, in time order."""
    crossings = clock_char.Crossings(waves)
    checks = LineChecks(waves, vdd)
    starts = np.array(window_starts())
    found = {}
    for name, odd in (("even", False), ("odd", True)):
        chain = source_chain(vdd, odd)
        edges = []
        for arrival in crossings.get(*chain[0]):
            try:
                times = clock_char.trace(crossings, chain, arrival)
            except MeasureError:
                continue
            code = code_of(arrival, starts)
            if 0 <= code < CODES and checks.clean(chain, times, code):
                edges.append((arrival, times[-1], code))
        found[name] = edges
    return found


# Figures

def sweep_delays(edges):
    """Even and odd delays from the mux edge at each code, from the latest clean edge of its sweep window."""
    delays = {}
    missing = []
    for name in ("even", "odd"):
        values = np.full(CODES, np.nan)
        for code in range(CODES):
            start, stop = sweep_window(code)
            inside = [arrival - launch for arrival, launch, seen in edges[name]
                      if seen == code and start < arrival <= stop]
            if inside:
                values[code] = inside[-1]
            else:
                missing.append(f"{name} {code}")
        delays[name] = values
    if missing:
        raise MeasureError("no clean clock edge in the sweep window of " + ", ".join(missing))
    return delays["even"], delays["odd"]


def step_figures(delays):
    delays = np.asarray(delays, dtype=float)
    if delays.size != CODES or not np.all(np.isfinite(delays)):
        raise MeasureError(f"expected {CODES} finite delays, got {delays.size}")
    steps = np.diff(delays)
    return {
        "range_ps": (delays[-1] - delays[0]) / PS,
        "step_max_ps": steps.max() / PS,
        "step_min_ps": steps.min() / PS,
    }


def line_figures(even, odd):
    """Range and steps of both sampler clocks, the worse of the two for each."""
    first, second = step_figures(even), step_figures(odd)
    return {
        "range_ps": min(first["range_ps"], second["range_ps"]),
        "step_max_ps": max(first["step_max_ps"], second["step_max_ps"]),
        "step_min_ps": min(first["step_min_ps"], second["step_min_ps"]),
    }


def spacings(even, odd):
    """Odd sampler clock minus even, per code: the odd edge is launched half a period after the even one."""
    return UI + np.asarray(odd) - np.asarray(even)


def composition_error(even, odd):
    """Worst difference between the 64 measured T_clock means and those composed from 16 of them."""
    mean = (np.asarray(even) + np.asarray(odd) + UI) / 2
    if mean.size != CODES or not np.all(np.isfinite(mean)):
        raise MeasureError(f"expected {CODES} finite clock means, got {mean.size}")
    composed = clock_char.compose([mean[8 * step] for step in range(8)], [mean[step] for step in range(8)])
    return float(np.max(np.abs(composed - mean)))


def pair_spacings(edges, start, stop):
    """(even arrival, spacing, even delay, odd delay) for every even edge in (start, stop] with its odd edge."""
    odd = [(arrival, launch) for arrival, launch, _ in edges["odd"]]
    odd_launches = np.array([launch for _, launch in odd])
    pairs = []
    for arrival, launch, _ in edges["even"]:
        if not start < arrival <= stop:
            continue
        match = np.nonzero(np.abs(odd_launches - (launch + UI)) < PERIOD / 4)[0]
        if match.size:
            odd_arrival, odd_launch = odd[match[0]]
            pairs.append((arrival, odd_arrival - arrival, arrival - launch, odd_arrival - odd_launch))
    return pairs


def hold_figures(edges, code):
    """Settled spacing and ripple at a held code, from the pairs of its settled span."""
    start, stop = hold_window(code)
    pairs = pair_spacings(edges, start, stop)
    if len(pairs) < 4:
        raise MeasureError(f"only {len(pairs)} clean even and odd pairs in the settled span of code {code}")
    _, spacing, even, odd = (np.array(column) for column in zip(*pairs))
    return float(spacing.mean()), float(max(np.ptp(even), np.ptp(odd)))


def settling_time(edges, final):
    """From the clock start to the first even edge after which every spacing at code 0 stays within the band."""
    start = clock_start()
    stop = hold_window(0)[1]
    pairs = pair_spacings(edges, start, stop)
    if len(pairs) < 8:
        raise MeasureError(f"only {len(pairs)} clean even and odd pairs while code 0 is held")
    arrivals = np.array([pair[0] for pair in pairs])
    outside = np.nonzero(np.abs(np.array([pair[1] for pair in pairs]) - final) > SETTLE_BAND)[0]
    if outside.size == 0:
        return float(arrivals[0] - start)
    if outside[-1] == len(pairs) - 1:
        raise MeasureError("the spacing at code 0 has not settled by the end of its hold")
    return float(arrivals[outside[-1] + 1] - start)


def full_swings(time, value, vdd, start, stop):
    """Count of transitions from below SWING_LOW to above SWING_HIGH of vdd, or back, inside (start, stop)."""
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples from {start / PS:.0f} to {stop / PS:.0f} ps")
    value = np.asarray(value)[inside]
    state = np.where(value < SWING_LOW * vdd, -1, np.where(value > SWING_HIGH * vdd, 1, 0))
    settled = state[state != 0]
    if settled.size == 0:
        return 0
    return int(np.count_nonzero(np.diff(settled) != 0))


def last_swing(time, value, vdd, start, stop):
    """Instant of the last full swing inside (start, stop), or start when there is none."""
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples from {start / PS:.0f} to {stop / PS:.0f} ps")
    instants = np.asarray(time)[inside]
    value = np.asarray(value)[inside]
    state = np.where(value < SWING_LOW * vdd, -1, np.where(value > SWING_HIGH * vdd, 1, 0))
    settled = np.flatnonzero(state)
    changes = settled[1:][np.diff(state[settled]) != 0]
    return float(instants[changes[-1]]) if changes.size else float(start)


def dead_clock_edges(waves, vdd):
    """Full swings of clk and clkb before the clock starts and after it stopped and drained."""
    time = waves["time"]
    spans = {"start": (STARTUP, clock_start()), "stop": (clock_stop() + DRAIN, time[-1])}
    counts = {}
    for name, (start, stop) in spans.items():
        counts[name] = sum(full_swings(time, waves[vector], vdd, start, stop) for vector in ("v(clk)", "v(clkb)"))
    return counts


def check_rails(time, value, vdd, name, code=CODES - 1):
    start, stop = sweep_window(code)
    inside = (time > start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no samples of {name} in the window of code {code}")
    if value[inside].max() < 0.9 * vdd or value[inside].min() > 0.1 * vdd:
        raise MeasureError(f"{name} does not reach both rails at code {code} "
                           f"({value[inside].min():.3f} to {value[inside].max():.3f} V)")


def measure_run(waves, vdd):
    """Figures of one run, and the per-code table (code, even delay, odd delay, spacing) in ps."""
    missing = [vector for vector in ["time"] + VECTORS if vector not in waves]
    if missing:
        raise MeasureError("no waveform " + ", ".join(missing))
    time = waves["time"]
    check_rails(time, waves["v(clk)"], vdd, "clk")
    check_rails(time, waves["v(clkb)"], vdd, "clkb")

    edges = traced_edges(waves, vdd)
    even, odd = sweep_delays(edges)
    spacing = spacings(even, odd)
    figures = line_figures(even, odd)
    figures["odd_offset_ps"] = (spacing[0] - UI) / PS
    figures["odd_offset_63_ps"] = (spacing[-1] - UI) / PS
    figures["spacing_error_ps"] = float(np.max(np.abs(spacing - UI))) / PS

    settled = {}
    ripple = 0.0
    for code in (0, CODES - 1):
        settled[code], code_ripple = hold_figures(edges, code)
        ripple = max(ripple, code_ripple)
        figures[f"settled_spacing_{code}_ps"] = settled[code] / PS
    figures["settled_spacing_error_ps"] = max(abs(value - UI) for value in settled.values()) / PS
    figures["dcc_settle_ns"] = settling_time(edges, settled[0]) / NS
    figures["dcc_ripple_ps"] = ripple / PS

    figures["trim_at_start_v"] = float(np.interp(clock_start(), time, waves["v(trim)"]))
    counts = dead_clock_edges(waves, vdd)
    figures["dead_clock_edges_start"] = counts["start"]
    figures["dead_clock_edges_stop"] = counts["stop"]
    figures["dead_clock_edges"] = counts["start"] + counts["stop"]
    figures["dead_clock_last_edge_ns"] = max(last_swing(time, waves[vector], vdd, clock_stop(), time[-1])
                                             for vector in ("v(clk)", "v(clkb)")) / NS - clock_stop() / NS
    figures["composition_error_ps"] = composition_error(even, odd) / PS

    table = np.column_stack([np.arange(CODES), even / PS, odd / PS, spacing / PS])
    return figures, table


def supply_power(waves, vdd):
    """Mean power of the clock path on vdd_ck (clk_buf, dly_line, clk_dcc, rx_clkdiv) over the sweep."""
    time, current = waves["time"], waves["i(vvdd_ck)"]
    start, stop = sweep_window(1)[0], sweep_window(CODES - 1)[1]
    return measure.energy(time, current, vdd, start, stop) / (stop - start)


def main():
    setup = spice.corner_setup()
    folder, vdd = setup["dir"], setup["vdd"]
    rest = lane.trip_point(setup)
    waves = run_spice(setup, rest, clock_char.park_state(setup, rest))
    figures, table = measure_run(waves, vdd)
    np.savetxt(folder / "delays.txt", table, fmt=["%d", "%.3f", "%.3f", "%.3f"],
               header="code even_delay_ps odd_delay_ps spacing_ps (clock lane mux edge to clk and clkb rising, sweep)")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"power_uw = {supply_power(waves, vdd) * 1e6:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, SpiceError) as error:
        print(f"delay_line bench failed: {error}", file=sys.stderr)
        sys.exit(1)
