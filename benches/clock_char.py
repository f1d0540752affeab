"""Clock-side characterisation: forwarded-clock path, replica ring, sampler and deserialiser."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402
import measure  # noqa: E402
import patterns  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12
UI = lane.UI
PERIOD = 2 * UI
WORD = 8 * UI
CODES = 64
STAGES = 16

# Trapezoidal steps of at most 2 ps left the clock path 0.9 ps short of a
# 0.5 ps run at tt, against 2.7 ps at 4 ps. The deserialiser latency only
# places a word on a 500 ps grid and moved by 0.6 ps between 4 and 8 ps.
CLOCK_STEP = "2p"
RING_STEP = "2p"
DESER_STEP = "4p"


class ClockError(MeasureError):
    pass


# Delay-line nets

def line_enables(node):
    """Enable nets of the loads on chain node `node` (1 to 16) of dly_line, as (net, kind, bit)."""
    if not 1 <= node <= STAGES:
        raise ClockError(f"the delay line has no chain node {node}")
    if node <= 14:
        segment = (node + 1) // 2
        return [(f"therm{segment}", "therm", segment), (f"therm{segment}b", "thermb", segment)]
    return [(f"bit{bit}{suffix}", kind, bit) for bit in range(3) for suffix, kind in (("", "bit"), ("b", "bitb"))]


def enable_level(kind, index, code, vdd):
    """Settled level of a dly_line enable net at `code`."""
    if kind in ("therm", "thermb"):
        on = (code >> 3) >= index
    else:
        on = bool((code >> index) & 1)
    if kind.endswith("b"):
        on = not on
    return vdd if on else 0.0


# Netlist reading

def subcircuit(text, name):
    """Ports and element lines of one .subckt, continuation lines joined and comments dropped."""
    lines, ports, inside = [], None, False
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            inside, ports = True, fields[2:]
        elif inside and fields[0].lower() == ".ends":
            return ports, lines
        elif inside and line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:].strip()
            else:
                ports += line[1:].split()
        elif inside:
            lines.append(line)
    raise ClockError(f"no complete subcircuit {name}")


def element_nodes(line):
    """Element name, its nodes and the rest of the line, for N (four nodes), X and two-node elements."""
    fields = line.split()
    kind = fields[0][0].upper()
    if kind == "N":
        count = 4
    elif kind == "X":
        count = len(fields) - 2
    else:
        count = 2
    if len(fields) < count + 2:
        raise ClockError(f"cannot read the element '{line}'")
    return fields[0], fields[1:1 + count], fields[1 + count:]


def clock_pin_load(text, name, pin, net, supplies, prefix):
    """Lines that copy every element of subcircuit `name` touching port `pin`, hung on `net`.

    The elements' other nets become local nets named with `prefix`, and the
    supply ports map through `supplies`, so the copy loads `net` as the
    subcircuit does and drives nothing else. The subcircuit's capacitors on
    those local nets come along, and a local net without one gets a wire
    load: a latch input left with no capacitance at all stopped ngspice at
    ff_cold.
    """
    ports, lines = subcircuit(text, name)
    if pin not in ports:
        raise ClockError(f"{name} has no port {pin}")

    def mapped(node):
        return net if node == pin else supplies.get(node, f"{prefix}{node}")

    copied, local = [], set()
    for line in lines:
        element, nodes, rest = element_nodes(line)
        if pin in nodes:
            copied.append(" ".join([element[0] + prefix + element[1:]] + [mapped(node) for node in nodes] + rest))
            local.update(mapped(node) for node in nodes if mapped(node).startswith(prefix))
    if not copied:
        raise ClockError(f"no element of {name} touches {pin}")
    loaded = set()
    for line in lines:
        element, nodes, rest = element_nodes(line)
        ends = [mapped(node) for node in nodes]
        if element[0].upper() == "C" and pin not in nodes and any(end in local for end in ends):
            copied.append(" ".join([element[0] + prefix + element[1:]] + ends + rest))
            loaded.update(ends)
    copied += [f"C{node} {node} 0 {{0.15f*wire}}" for node in sorted(local - loaded)]
    return "\n".join(copied)


def deser_clock_load(supply):
    """The rx_deser devices whose gates hang on clk, as a load on the net clk."""
    try:
        text = (ROOT / "circuits" / "rx_deser.sp").read_text()
    except OSError as error:
        raise ClockError(f"cannot read rx_deser: {error}") from None
    return clock_pin_load(text, "rx_deser", "clk", "clk", {"vdd": supply, "vss": "0"}, "deserload_")


def offset_sigma(text):
    """Offset sigma of rx_sampler from its input pair: 15 mV over the root of each side's fins, added in power."""
    ports, lines = subcircuit(text, "rx_sampler")
    if len(ports) < 2:
        raise ClockError("rx_sampler has no in and ref ports")
    fins = {ports[0]: 0, ports[1]: 0}
    for line in lines:
        element, nodes, rest = element_nodes(line)
        if element[0].upper() != "N" or nodes[1] not in fins:
            continue
        found = re.search(r"\bnfin\s*=\s*(\d+)\b", " ".join(rest))
        if not found:
            raise ClockError(f"no fin count on '{line}'")
        fins[nodes[1]] += int(found.group(1))
    if not all(fins.values()):
        raise ClockError(f"rx_sampler input pair fins not found: {fins}")
    return 15e-3 * math.sqrt(sum(1 / count for count in fins.values()))


# Clock path
#
# The forwarded-clock path of the lane, with the deserialiser's clock pins on
# clk, steps through the sweep codes. Every window's code holds until the
# next window starts. After the last window one clock edge is held back at
# the clock lane's mux, so the missing clk edge gives the whole periods of
# the delay a second way.

CLOCK_PARENTS = ["tx_driver"]
Z_ON = lane.CLOCK_ORIGIN + 30 * PS
RESET_RELEASE = 600 * PS
TAIL = 530 * PS

# The sweep starts at code 56 and steps the thermometer segments down one at
# a time to 0, then the binary steps follow. At ss_hot with wire = 2 the
# corrector lags any faster change of load: a jump from 7 to 56 lost the clock
# for 1 ns, and upward steps of 8 codes every 0.5 ns lost it at 48, because
# the loaded line shrinks one phase of the clock faster than the trim follows.
# Downward steps only ease the line. A downward step switches off the segment
# just behind the one that the new code's edges must pass clean, so a window
# need not hold an edge's whole way down the line.
SWEEP = [8 * step for step in range(7, -1, -1)] + list(range(1, 8))

# The duty-cycle corrector lags every code sweep, so the spacing is taken only
# at the held codes 56 and 0, at the end of 7 and 2.5 ns windows, and drawn as a
# straight line over the codes. The mean of the even and odd edges hardly
# moves with the trim and comes from every code as it is. A held code whose
# last edges still move by more than SETTLED_SPREAD fails.
# The first hold starts from the park, which lets go about 1.7 ns into the
# run at the slow corners, and at ss_hot, wire = 2, the loop then rings with
# a period near 1.5 ns: over the last ns of a 5.5 ns hold clk still moved by
# 1.0 ps, and by 0.27 ps over that of a 7 ns hold. From zero start voltages
# ss_cold, wire = 2, needed the same 7 ns, against a 4 ns hold from the park
# state. The hold at code 0 follows the thermometer steps down from a loop
# already running, and after 2.5 ns its edges moved by at most 0.19 ps over
# all ten corner and wire runs; at tt, and at ss_cold and ss_hot with
# wire = 2, its spacing stood within 0.16 ps of that after 5 ns.
HELD = (0, 56)
SETTLED_HOLD = 2500 * PS
FIRST_HOLD = 7000 * PS
SETTLED_EDGES = 8
SETTLED_SPREAD = 0.5 * PS

# Window lengths, from the clean edges of runs at tt and ss_hot: code 56
# until the clock path and the corrector have settled (the clock reaches clk
# about 0.5 ns into the run), the downward thermometer steps, the held 0 and
# the binary steps
LENGTHS = [500 * PS + FIRST_HOLD] + [300 * PS] * 6 + [SETTLED_HOLD] + [255 * PS] * 7

# the receive decks hold trim at mid-rail
TRIM_START = 0.5


# Corrector start
#
# The decks start every net of clk_dcc, and trim, at the parked corrector's
# operating point (clk_buf's input at the rest level, clk and clkb static at
# mid-rail), the state of a corrector whose clock has been off for a while,
# and vdd_ck at its level, so that the supply's step at the first point does
# not kick trim, live and dead through the capacitors that return to it.
# From zero start voltages Cint had to charge through the park tie first. No
# deck can start the loop running: the detector parks within 0.2 ns without
# clock edges, and the clock lane's first edge reaches clk 0.45 to 0.55 ns
# into the run, so every run still begins with about a nanosecond of park.

def corrector_nodes(text):
    """Internal nets of clk_dcc, from its subcircuit."""
    ports, lines = subcircuit(text, "clk_dcc")
    nets = set()
    for line in lines:
        _, nodes, _ = element_nodes(line)
        nets.update(node for node in nodes if node not in ports and node != "0")
    if not nets:
        raise ClockError("clk_dcc has no internal nets")
    return sorted(nets)


def park_deck(vdd, rest, nodes):
    body = f"""
Vsupply vdd 0 {vdd}
Vin in_src 0 {rest:.5f}
Rin in_src in {lane.SOURCE_OHMS}
Vclk clk_src 0 {vdd / 2:.5f}
Rclk clk_src clk {lane.SOURCE_OHMS}
Vclkb clkb_src 0 {vdd / 2:.5f}
Rclkb clkb_src clkb {lane.SOURCE_OHMS}
Xcbuf in trim ckbuf vdd 0 clk_buf
Xdcc clk clkb trim vdd 0 clk_dcc
"""
    return body, ["v(trim)"] + [f"v(xdcc.{node})" for node in nodes]


def park_state(setup, rest):
    """{node: volts} of trim and every clk_dcc net, parked; raises unless the park holds."""
    try:
        text = Path(setup["netlist"]).read_text()
    except OSError as error:
        raise ClockError(f"cannot read the netlist: {error}") from None
    _, vdd = spice.die_levels(setup)
    body, prints = park_deck(vdd, rest, corrector_nodes(text))
    values = spice.operating_point(setup, "corrector_park", body, prints)
    state = {expression[2:-1]: value for expression, value in values.items()}
    if state.get("xdcc.parked", 0.0) < vdd / 2:
        raise ClockError(f"the corrector is not parked at its operating point (parked at {state.get('xdcc.parked')} V)")
    if not 0 < state["trim"] < vdd:
        raise ClockError(f"parked trim {state['trim']:.3f} V lies outside the supply")
    return state


def ck8_rise(cycle):
    """Bench ck8 rising edge of clock cycle `cycle` (0 is the first)."""
    return lane.CLOCK_ORIGIN + cycle * PERIOD


def window_starts(lengths):
    """Start of each sweep window; the first holds from the start of the run."""
    return [float(sum(lengths[:index])) for index in range(len(lengths))]


def skipped_cycle(lengths):
    """The first ck8 cycle after the last window, whose clock edge is held back."""
    return math.ceil((sum(lengths) - lane.CLOCK_ORIGIN) / PERIOD)


def code_lines(vdd, codes, starts):
    """Bench code bits through 50 ohm, all bits of a change ramping together."""
    lines = []
    for bit in range(6):
        levels = [vdd * ((code >> bit) & 1) for code in codes]
        points = [(0.0, levels[0])]
        for start, old, new in zip(starts[1:], levels, levels[1:]):
            if old != new:
                points += [(start - lane.EDGE / 2, old), (start + lane.EDGE / 2, new)]
        pairs = " ".join(f"{time / PS:.3f}p {level:.4f}" for time, level in points)
        lines.append(f"Vc{bit} c{bit}_src 0 pwl({pairs})\nRc{bit} c{bit}_src c{bit} {lane.SOURCE_OHMS}")
    return "\n".join(lines)


def clock_enable_line(vdd, skipped):
    """The clock lane mux's d0: high but for the ck8 cycle `skipped`, which then sends no clock edge.

    The mux passes d0 while ck8 is high, so d0 falls in the low phase ahead
    of that cycle's high phase and returns in the low phase after it.
    """
    fall = ck8_rise(skipped) - 30 * PS
    rise = ck8_rise(skipped) + 100 * PS
    edge = lane.EDGE / 2
    pairs = (f"0 {vdd:.4f} {(fall - edge) / PS:.3f}p {vdd:.4f} {(fall + edge) / PS:.3f}p 0 "
             f"{(rise - edge) / PS:.3f}p 0 {(rise + edge) / PS:.3f}p {vdd:.4f}")
    return f"Vkeep keep_src 0 pwl({pairs})\nRkeep keep_src keep {lane.SOURCE_OHMS}"


def clock_path_deck(vdd, rest, start, sweep=SWEEP, lengths=LENGTHS):
    """The clock path deck; `start` maps trim and the xdcc nets to their start voltages (park_state).

    vdd is one supply for both dies or the (TX, RX) pair (lane.die_levels).
    """
    vdd_tx, vdd_rx = lane.die_levels(vdd)
    if "trim" not in start or not any(node.startswith("xdcc.") for node in start):
        raise ClockError("the clock path deck needs start voltages for trim and the clk_dcc nets")
    if len(sweep) != len(lengths):
        raise ClockError(f"{len(sweep)} sweep codes for {len(lengths)} windows")
    starts = window_starts(lengths)
    skipped = skipped_cycle(lengths)
    stop = ck8_rise(skipped) + PERIOD + TAIL
    line_nets = [f"v(xdly.node{node})" for node in range(1, STAGES + 1)]
    enable_nets = sorted({f"v(xdly.{net})" for node in range(1, STAGES + 1) for net, _, _ in line_enables(node)})

    # Only ck8 and ck8b reach the clock lane's mux. With ck2 and ck4 at rest
    # the run costs 14% less, and no clock edge moved by more than 0.001 ps at tt.
    clocks = lane.clock_sources(vdd_tx).splitlines()
    for index, line in enumerate(clocks):
        name = line.split()[0]
        if name in ("Vck2", "Vck2b", "Vck4", "Vck4b"):
            clocks[index] = f"{name} {line.split()[1]} 0 {0.0 if name in ('Vck2', 'Vck4') else vdd_tx}"
    body = f"""
{lane.supplies(vdd_tx, ['vdd_tx', 'vdd_txk'])}
{lane.supplies(vdd_rx, ['vdd_rxk', 'vdd_ck', 'vdd_rx'])}
{chr(10).join(clocks)}
{code_lines(vdd_rx, sweep, starts)}
{clock_enable_line(vdd_tx, skipped)}
{lane.step_source('z', 'z', 0, vdd_tx, Z_ON)}
{lane.step_source('rst', 'rst', vdd_rx, 0, RESET_RELEASE)}
Xtxclk ck2_in ck2b_in ck4_in ck4b_in ck8_in ck8b_in ck2 ck2b ck4 ck4b ck8 ck8b vdd_tx 0 tx_clkbuf
Xmuxk keep 0 ck8 ck8b txk vdd_txk 0 tx_mux2
Xdrvk txk z z z padk_tx vdd_txk 0 tx_driver
Xpadk_tx padk_tx 0 pad
Xchk padk_tx padk_rx quiet1 quiet1o quiet2 quiet2o 0 channel
Rquiet1 quiet1 0 {{50*rscale}}
Rquiet1o quiet1o 0 {{50*rscale}}
Rquiet2 quiet2 0 {{50*rscale}}
Rquiet2o quiet2o 0 {{50*rscale}}
Xpadk_rx padk_rx 0 pad
Xtermk padk_rx vmidk vdd_rxk 0 rx_term
Xcoupk padk_rx padk_in 0 clk_couple
Xampk1 padk_in ampk1 vdd_rxk 0 rx_amp_in
Xampk2 ampk1 ampk2 vdd_rxk 0 rx_amp_mid
Xampk3 ampk2 ampk vdd_rxk 0 rx_amp_out
Xcbuf ampk trim ckbuf vdd_ck 0 clk_buf
Xdly ckbuf c0 c1 c2 c3 c4 c5 clk clkb vdd_ck 0 dly_line
Xdcc clk clkb trim vdd_ck 0 clk_dcc
Xdiv clk rck4 rck2 rst vdd_ck 0 rx_clkdiv
Xeven vmidk 0 clk qe qeb vdd_rx 0 rx_sampler
Xodd vmidk 0 clkb qo qob vdd_rx 0 rx_sampler
{deser_clock_load('vdd_rx')}
{lane.initial_conditions("", {**dict.fromkeys(["padk_tx", "padk_rx", "padk_in", "vmidk", "ampk1", "ampk2", "ampk"], rest),
                              "vdd_ck": vdd_rx, **start},
                         {"xchk": {"v": rest, "a1": 0.0, "a2": 0.0}})}
"""
    vectors = (["v(txk)", "v(padk_tx)", "v(padk_rx)", "v(vmidk)", "v(ampk)", "v(ckbuf)", "v(clk)", "v(clkb)",
                "v(trim)"]
               + line_nets + enable_nets)
    return body, vectors, stop


# Edge tracing
#
# Every edge is followed back node by node to its launch at txk, so its delay
# is absolute and needs no unwrapping. Each hop is well under a clock period,
# so the latest crossing of the right sense ahead of the later node is the
# one that caused it.

HOP_LIMIT = 0.85 * PERIOD


def even_chain(vdd):
    """(vector, level, sense) from clk back to txk for an even edge; a level None stands for the vmidk waveform.

    vdd is as the deck took it: txk crosses at the TX die's mid-rail, the clock path at the RX die's.
    """
    vdd_tx, vdd_rx = lane.die_levels(vdd)
    chain = [("v(clk)", vdd_rx / 2, "rise")]
    for node in range(STAGES, 0, -1):
        chain.append((f"v(xdly.node{node})", vdd_rx / 2, "fall" if node % 2 == 0 else "rise"))
    chain += [("v(ckbuf)", vdd_rx / 2, "fall"), ("v(ampk)", None, "fall"), ("v(padk_rx)", None, "rise"),
              ("v(padk_tx)", None, "rise"), ("v(txk)", vdd_tx / 2, "rise")]
    return chain


def odd_chain(vdd):
    """The same for an odd edge, clkb rising back to txk falling."""
    flip = {"rise": "fall", "fall": "rise"}
    _, vdd_rx = lane.die_levels(vdd)
    return [("v(clkb)", vdd_rx / 2, "rise")] + [(vector, level, flip[sense])
                                               for vector, level, sense in even_chain(vdd)[1:]]


class Crossings:
    """Crossings of each waveform, found once."""

    def __init__(self, waves):
        self.waves = waves
        self.found = {}

    def get(self, vector, level, sense):
        key = (vector, level, sense)
        if key not in self.found:
            if vector not in self.waves:
                raise ClockError(f"no waveform {vector}")
            threshold = self.waves["v(vmidk)"] if level is None else level
            self.found[key] = measure.crossings(self.waves["time"], self.waves[vector], threshold, sense)
        return self.found[key]


def trace(crossings, chain, arrival):
    """Crossing times along `chain`, from the arrival back to the launch; raises when a hop is missing or too long."""
    times = [arrival]
    for (vector, _, _), (earlier, level, sense) in zip(chain, chain[1:]):
        found = crossings.get(earlier, level, sense)
        before = found[found < times[-1]]
        if before.size == 0 or times[-1] - before[-1] > HOP_LIMIT:
            raise ClockError(f"no {earlier} {sense} crossing within {HOP_LIMIT / PS:.0f} ps ahead of the "
                             f"{vector} edge at {times[-1] / PS:.1f} ps")
        times.append(before[-1])
    return times


# Enable activity
#
# An enable net counts as switching while it lies between its rails by more
# than 15% of vdd. In normal running the chain edges kick it inwards by up to
# 10% (ff_cold, wire 2) and outwards by up to 15% (ff_hot), which does not
# count. A node edge is clean when no enable of its loads switched from
# GAP_BEFORE ahead of its 10-90% span to GAP_AFTER behind it. Edges that
# began 10 to 21 ps after an enable came within 10% of its rail moved by 0.6
# to 0.7 ps at tt and ss_hot; from 25 ps on they kept within 0.2 ps of the
# latest clean edge of their window. GAP_BEFORE counts from the 15% point,
# a few ps ahead of the 10% point.

BUSY_BAND = 0.15
GAP_BEFORE = 35 * PS
GAP_AFTER = 10 * PS


def busy_spans(time, value, vdd, band=BUSY_BAND):
    """Spans in which a net lies between its rails by more than `band` times vdd: its switching and any glitch."""
    value = np.asarray(value, dtype=float)
    away = (value > band * vdd) & (value < (1 - band) * vdd)
    edges = np.diff(away.astype(int))
    starts = list(np.nonzero(edges == 1)[0])
    ends = list(np.nonzero(edges == -1)[0] + 1)
    if away[0]:
        starts.insert(0, 0)
    if away[-1]:
        ends.append(away.size - 1)
    return [(time[start], time[end]) for start, end in zip(starts, ends)]


def transition_span(time, value, vdd, passage, sense):
    """From the 10% to the 90% crossing of a node's edge whose 50% crossing is at `passage`."""
    low, high = (0.1, 0.9) if sense == "rise" else (0.9, 0.1)
    starts = measure.crossings(time, value, low * vdd, sense)
    ends = measure.crossings(time, value, high * vdd, sense)
    starts, ends = starts[starts <= passage], ends[ends >= passage]
    if starts.size == 0 or ends.size == 0:
        raise ClockError(f"the node edge at {passage / PS:.1f} ps does not swing from rail to rail")
    return starts[-1], ends[0]


class LineState:
    """Busy spans of the delay line's enable nets in one run."""

    def __init__(self, waves, vdd):
        self.waves = waves
        self.vdd = vdd
        self.spans = {}

    def busy(self, net):
        if net not in self.spans:
            vector = f"v(xdly.{net})"
            if vector not in self.waves:
                raise ClockError(f"no waveform {vector}")
            self.spans[net] = busy_spans(self.waves["time"], self.waves[vector], self.vdd)
        return self.spans[net]

    def violations(self, chain, times, code):
        """Enable nets that were switching, or at the wrong rail, while the traced edge crossed their node."""
        found = []
        time = self.waves["time"]
        for (vector, _, sense), instant in zip(chain, times):
            if not vector.startswith("v(xdly.node"):
                continue
            node = int(vector[len("v(xdly.node"):-1])
            first, last = transition_span(time, self.waves[vector], self.vdd, instant, sense)
            for net, kind, index in line_enables(node):
                level = np.interp(instant, time, self.waves[f"v(xdly.{net})"])
                wrong = abs(level - enable_level(kind, index, code, self.vdd)) > self.vdd / 2
                moving = any(start - GAP_AFTER < last and end + GAP_BEFORE > first for start, end in self.busy(net))
                if wrong or moving:
                    found.append(f"{net} at node {node}")
        return found


# Clock-path figures

SETTLE_LIMIT = 1 * PS
ROUTE_TOLERANCE = PERIOD / 4


def require(waves, vectors):
    """Raises when the time axis or any of `vectors` is missing from a run's waveforms."""
    missing = [vector for vector in ["time"] + list(vectors) if vector not in waves]
    if missing:
        raise ClockError("no waveform " + ", ".join(missing))


def launch_of(chain, times, crossings, vdd):
    """The txk rising edge that launches a traced edge; for an odd edge, the one ahead of its txk fall."""
    if chain[-1][2] == "rise":
        return times[-1]
    rises = crossings.get("v(txk)", lane.die_levels(vdd)[0] / 2, "rise")
    ahead = rises[rises < times[-1]]
    if ahead.size == 0 or times[-1] - ahead[-1] > PERIOD:
        raise ClockError(f"no txk rising edge ahead of the txk fall at {times[-1] / PS:.1f} ps")
    return ahead[-1]


def clean_edges(chain, code, limit, vdd, crossings, state):
    """(launch, traced times) of every edge that saw `code` at every load and was launched before `limit`."""
    edges = []
    for arrival in crossings.get(*chain[0]):
        try:
            times = trace(crossings, chain, arrival)
        except ClockError:
            continue
        launch = launch_of(chain, times, crossings, vdd)
        if launch < limit and not state.violations(chain, times, code):
            edges.append((launch, times))
    return edges


def output_state(edges, start, stop):
    """How a sampler clock ran over a window that gave no clean edge."""
    inside = edges[(edges > start) & (edges < stop)]
    if inside.size == 0:
        return "stopped"
    if np.any(np.diff(inside) > 1.5 * PERIOD) or inside[0] - start > 1.5 * PERIOD or stop - inside[-1] > 1.5 * PERIOD:
        return "lost edges"
    return "ran but no edge was clean"


def sweep_delays(waves, vdd, sweep, lengths):
    """Even and odd delays from the clock launch for each swept code, from its latest clean edges.

    Also returns the ampk-to-clk delay of code 0's even edge, which the receive decks run at.
    """
    crossings = Crossings(waves)
    state = LineState(waves, lane.die_levels(vdd)[1])

    # the mux input that holds the clock back moves a period ahead of it
    limit = ck8_rise(skipped_cycle(lengths)) - PERIOD
    starts = window_starts(lengths) + [waves["time"][-1]]
    chosen, missing = {}, []
    for name, chain in (("clk", even_chain(vdd)), ("clkb", odd_chain(vdd))):
        for index, code in enumerate(sweep):
            # An edge launched after its window can still meet loads equal to
            # its code's, as from 7 to 8 an edge that passes the first segment
            # ahead of the change sees code 0, but the corrector has moved on.
            edges = [edge for edge in clean_edges(chain, code, limit, vdd, crossings, state)
                     if edge[0] < starts[index + 1]]
            if edges:
                chosen[name, code] = edges
                continue
            missing.append(f"{name} {output_state(crossings.get(*chain[0]), starts[index], starts[index + 1])} "
                           f"at code {code}")
    if missing:
        raise ClockError("the clock path gave no clean edge: " + ", ".join(missing))

    even, odd = {}, {}
    for name, result in (("clk", even), ("clkb", odd)):
        for code in sweep:
            launch, times = chosen[name, code][-1]
            result[code] = times[0] - launch
        first = chosen[name, sweep[0]]
        if len(first) < 2:
            raise ClockError(f"only one clean {name} edge at code {sweep[0]}, so its settling is not known")
        drift = result[sweep[0]] - (first[-2][1][0] - first[-2][0])
        if abs(drift) > SETTLE_LIMIT:
            raise ClockError(f"the clock path has not settled at code {sweep[0]}: {name} moved by "
                             f"{drift / PS:.2f} ps in one period")
    launch, times = chosen["clk", 0][-1]
    ampk_to_clk = times[0] - times[[vector for vector, _, _ in even_chain(vdd)].index("v(ampk)")]
    return even, odd, ampk_to_clk, chosen


def check_held(chosen, held):
    """Raises unless the last SETTLED_EDGES clean edges of each held code stay within SETTLED_SPREAD."""
    for code in held:
        for name in ("clk", "clkb"):
            delays = np.array([times[0] - launch for launch, times in chosen[name, code][-SETTLED_EDGES:]])
            if delays.size < SETTLED_EDGES:
                raise ClockError(f"only {delays.size} clean {name} edges at held code {code}, "
                                 f"{SETTLED_EDGES} needed")
            if np.ptp(delays) > SETTLED_SPREAD:
                raise ClockError(f"the corrector has not settled at code {code}: {name} moved by "
                                 f"{np.ptp(delays) / PS:.2f} ps over its last {SETTLED_EDGES} edges")


def gap_instant(edges, after):
    """Where the first edge after `after` that is missing from a regular train would have been."""
    edges = np.asarray(edges)
    edges = edges[edges > after]
    gaps = np.nonzero(np.diff(edges) > 1.5 * PERIOD)[0]
    if gaps.size == 0:
        raise ClockError(f"no missing edge after {after / PS:.1f} ps")
    first = gaps[0]
    if edges[first + 1] - edges[first] > 2.5 * PERIOD:
        raise ClockError(f"more than one edge is missing after {edges[first] / PS:.1f} ps")
    return (edges[first] + edges[first + 1]) / 2


def missing_edge_delay(waves, vdd, lengths):
    """Delay from the held-back txk edge to the clk edge missing because of it."""
    vdd_tx, vdd_rx = lane.die_levels(vdd)
    time = waves["time"]
    launches = measure.crossings(time, waves["v(txk)"], vdd_tx / 2, "rise")
    arrivals = measure.crossings(time, waves["v(clk)"], vdd_rx / 2, "rise")
    launch = gap_instant(launches, ck8_rise(skipped_cycle(lengths)) - PERIOD)
    return gap_instant(arrivals, launch) - launch


def compose(thermometer, binary):
    """64 codes as T(8 (c >> 3)) + T(c & 7) - T(0), from the thermometer steps and the binary steps."""
    if len(thermometer) != 8 or len(binary) != 8 or thermometer[0] != binary[0]:
        raise ClockError("composition needs eight thermometer and eight binary values that share code 0")
    return np.array([thermometer[code >> 3] + binary[code & 7] - binary[0] for code in range(CODES)])


def settled_line(held, spacings):
    """Spacing for all 64 codes, straight between the held codes and along the end segments beyond them."""
    held = np.asarray(held, dtype=float)
    spacings = np.asarray(spacings, dtype=float)
    if held.size < 2 or held.size != spacings.size or np.any(np.diff(held) <= 0):
        raise ClockError("the settled spacing needs two or more held codes in rising order, one value each")
    if not np.all(np.isfinite(spacings)):
        raise ClockError("a settled spacing is not a number")
    codes = np.arange(CODES, dtype=float)
    segment = np.clip(np.searchsorted(held, codes, side="right") - 1, 0, held.size - 2)
    slope = (spacings[segment + 1] - spacings[segment]) / (held[segment + 1] - held[segment])
    return spacings[segment] + slope * (codes - held[segment])


def clock_path_figures(waves, vdd, sweep=SWEEP, lengths=LENGTHS, held=HELD):
    """T_clock mean and settled spacing for the 64 codes from one clock-path run, in s, with its checks.

    vdd is as the deck took it.
    """
    thermometer = [8 * step for step in range(8)]
    binary = list(range(8))
    if sorted(sweep) != sorted(set(thermometer + binary)):
        raise ClockError("the sweep does not hold the eight thermometer and eight binary steps once each")
    if not set(held) <= set(sweep):
        raise ClockError(f"held codes {', '.join(str(code) for code in held if code not in sweep)} are not swept")
    require(waves, [vector for vector, _, _ in even_chain(vdd) + odd_chain(vdd)] + ["v(vmidk)"]
            + [f"v(xdly.{net})" for node in range(1, STAGES + 1) for net, _, _ in line_enables(node)])
    even, odd, ampk_to_clk, chosen = sweep_delays(waves, vdd, sweep, lengths)
    check_held(chosen, held)
    t_even = compose([even[code] for code in thermometer], [even[code] for code in binary])
    t_odd = compose([odd[code] for code in thermometer], [odd[code] for code in binary])
    held = sorted(held)
    spacing = settled_line(held, [odd[code] - even[code] for code in held])

    last = sweep[-1]
    route = missing_edge_delay(waves, vdd, lengths)
    if abs(route - even[last]) > ROUTE_TOLERANCE:
        raise ClockError(f"the traced delay at code {last} ({even[last] / PS:.1f} ps) and the missing-edge "
                         f"delay ({route / PS:.1f} ps) disagree")
    return {
        "mean": (t_even + t_odd) / 2,
        "spacing": spacing,
        "route_difference": route - even[last],
        "ampk_to_clk": ampk_to_clk,
    }


# Replica ring
#
# Two rings run side by side from one enable, at codes 0 and 63, each
# starting from its stopped state. The loop period is steady from the first
# loop_in rising edge on, so the code-63 ring needs two rising edges and the
# code-0 ring three, which also show the divider: its first stage toggles at
# every loop rise, its second at every other, and ring rises at the first
# and holds through the third.

RING_PARENTS = ["dly_ring"]
RING_ENABLE = 100 * PS
RING_STOP = 1.8e-9
RING_CODES = (0, CODES - 1)
RING_STEADY = 0.002


def ring_deck(vdd):
    lines = [lane.supplies(vdd, ["vdd_ring"]), lane.step_source("en", "en", 0, vdd, RING_ENABLE)]
    for code in RING_CODES:
        bits = " ".join(f"code{code}_{bit}" for bit in range(6))
        for bit in range(6):
            lines.append(f"Vcode{code}_{bit} code{code}_{bit}_src 0 {vdd * ((code >> bit) & 1)}\n"
                         f"Rcode{code}_{bit} code{code}_{bit}_src code{code}_{bit} {lane.SOURCE_OHMS}")
        lines.append(f"Xring{code} en {bits} ring{code} vdd_ring 0 dly_ring")

        # stopped state: loop_out high, the chain alternating down to outb high
        line = f"xring{code}.xline"
        levels = {f"xring{code}.loop": vdd, f"xring{code}.loop_in": vdd, f"xring{code}.out": 0.0}
        levels.update({f"{line}.node{node}": vdd * (node % 2 == 0) for node in range(1, STAGES + 1)})
        lines.append(".ic " + " ".join(f"v({node})={level:.4f}" for node, level in levels.items()))
    vectors = []
    for code in RING_CODES:
        vectors += [f"v(xring{code}.loop_in)", f"v(xring{code}.xctl.ys1)", f"v(xring{code}.xctl.ys2)",
                    f"v(ring{code})"]
    return "\n".join(lines), vectors, RING_STOP


def ring_figures(waves, vdd):
    """Loop period at codes 0 and 63 in s; raises when a ring does not run steadily or divide by 8."""
    require(waves, [f"v(xring{code}.{node})" for code in RING_CODES for node in ("loop_in", "xctl.ys1", "xctl.ys2")]
            + [f"v(ring{code})" for code in RING_CODES])
    time = waves["time"]
    periods = []
    for code, needed in zip(RING_CODES, (3, 2)):
        rises = measure.crossings(time, waves[f"v(xring{code}.loop_in)"], vdd / 2, "rise")
        rises = rises[rises > RING_ENABLE]
        if rises.size < needed:
            raise ClockError(f"the ring at code {code} made {rises.size} loop rising edges, {needed} were needed")
        spans = np.diff(rises)
        if spans.size > 1 and np.ptp(spans) > RING_STEADY * spans.mean():
            raise ClockError(f"the ring period at code {code} is not steady: "
                             + ", ".join(f"{span / PS:.2f}" for span in spans) + " ps")
        periods.append(float(spans.mean()))
        if code == RING_CODES[0]:
            divider_check(time, waves, code, rises, vdd)
    return periods


def toggles(time, value, vdd, start, stop):
    found = measure.crossings(time, value, vdd / 2, "both")
    return found[(found > start) & (found < stop)]


def divider_check(time, waves, code, rises, vdd):
    """Each divider stage toggles only on the rising edges of the stage before it."""
    half = (rises[2] - rises[1]) / 2
    window = (rises[0] - half, rises[2] + half)
    first = toggles(time, waves[f"v(xring{code}.xctl.ys1)"], vdd, *window)
    second = toggles(time, waves[f"v(xring{code}.xctl.ys2)"], vdd, *window)
    output = toggles(time, waves[f"v(ring{code})"], vdd, *window)
    for name, found, count in (("ys1", first, 3), ("ys2", second, 2), ("ring", output, 1)):
        if found.size != count:
            raise ClockError(f"ring_ctl stage {name} toggled {found.size} times from the first to the third "
                             f"loop rising edge, expected {count}")
    if not (rises[0] < first[0] < rises[1] < first[1] < rises[2] < first[2] and first[0] < second[0] < first[1]
            and first[2] < second[1] and second[0] < output[0] < first[1]):
        raise ClockError("ring_ctl stages do not toggle in the order of a divide-by-8")


# Receive decks
#
# A bench clock at the replica amplifier's levels drives clk_buf and the
# line at code 0, so clk rises about the clock path's ampk-to-clk delay after
# each falling crossing of the bench clock. rx_amp_out carries the bench data
# into both samplers, and ref comes from the bench at the rest level.

SAMPLE_ORIGIN = 100 * PS
SAMPLE_SWING = 0.2
AMP_OUT_GAIN = 0.94


def sample_instant(cycle, delay):
    """Predicted clk rising edge of bench cycle `cycle`, `delay` after the bench clock's falling crossing."""
    return SAMPLE_ORIGIN + cycle * PERIOD + delay


def level_points(rest, changes, levels):
    """Bench data for rx_amp_out: each sampler input level from its change on, the amplifier inverting."""
    edge = lane.EDGE
    points = [(0.0, rest)]
    for change, level in zip(changes, levels):
        value = rest - level / AMP_OUT_GAIN
        points += [(change - edge / 2, points[-1][1]), (change + edge / 2, value)]
    return points


def receive_deck(vdd, rest, points, deser):
    """The receive side at code 0; with `deser` the deserialiser itself, else its clock pins, load clk.

    The run starts from set voltages: the receive decks find their operating
    point only after thousands of iterations, which cost as much as the
    transient.
    """
    edge = lane.EDGE
    low, high = rest - SAMPLE_SWING, rest + SAMPLE_SWING
    clock = (f"Vclk clk_src 0 pulse({high:.4f} {low:.4f} {(SAMPLE_ORIGIN - edge / 2) / PS:.3f}p {edge / PS:.1f}p "
             f"{edge / PS:.1f}p {(PERIOD / 2 - edge) / PS:.3f}p {PERIOD / PS:.1f}p)\nRclk clk_src clkin "
             f"{lane.SOURCE_OHMS}")
    data = ("Vdat dat_src 0 pwl(" + " ".join(f"{time / PS:.3f}p {value:.5f}" for time, value in points)
            + f")\nRdat dat_src datin {lane.SOURCE_OHMS}")
    codes = "\n".join(f"Rc{bit} 0 c{bit} {lane.SOURCE_OHMS}" for bit in range(6))

    # trim is held where the clock path's run starts it, and the corrector
    # only loads clk and clkb. These decks time everything from clk, so
    # clk_buf's duty cycle does not enter them.
    trim = f"Vtrim trim_src 0 {TRIM_START * vdd:.4f}\nRtrim trim_src trim {lane.SOURCE_OHMS}"
    words = " ".join(f"q{bit}" for bit in range(8))
    load = f"Xdes qeb qob clk rck4 rck2 {words} vdd_rx 0 rx_deser" if deser else deser_clock_load("vdd_rx")
    return f"""
{lane.supplies(vdd, ['vdd_ck', 'vdd_rx'])}
{clock}
{data}
Vref ref_src 0 {rest:.5f}
Rref ref_src ref {lane.SOURCE_OHMS}
{codes}
{trim}
{lane.step_source('rst', 'rst', vdd, 0, SAMPLE_ORIGIN)}
Xamp datin ampout vdd_rx 0 rx_amp_out
Xcbuf clkin trim ckbuf vdd_ck 0 clk_buf
Xdly ckbuf c0 c1 c2 c3 c4 c5 clk clkb vdd_ck 0 dly_line
Xdcc clk clkb dcc_trim vdd_ck 0 clk_dcc
Xdiv clk rck4 rck2 rst vdd_ck 0 rx_clkdiv
Xeven ampout ref clk qe qeb vdd_rx 0 rx_sampler
Xodd ampout ref clkb qo qob vdd_rx 0 rx_sampler
{load}
.ic v(datin)={rest:.5f} v(ampout)={rest:.5f} v(ref)={rest:.5f} v(clkin)={high:.5f}
"""


# Deserialiser latency, rck2 delay and the sampler
#
# PRBS7 at +-50 mV, each bit steady for a UI about its sampling instant,
# goes through both samplers into rx_deser. The word read on q half a word
# period ahead of an rck2 rising edge is on q at that edge; its bits are
# found among the samplers' decisions, and the delay runs from the clkb edge
# that decided its last bit.
#
# The sampler's aperture is the span in which its input pair integrates:
# from the clock edge that pulls the pair's drains 50 mV down to the moment
# the regenerating nodes' common mode has fallen by 100 mV, after which the
# latch's own gain decides. An input step that moved across the sampling
# instant in 1.5 to 2 ps steps gave no sharper figure: rx_amp_out's edge
# takes about 20 ps, and a window that short inside a ramp acts as a sampler
# at its centre, so the width fitted to the sampler's response spread from
# 4 to 11 ps with the step size and the read point. The widths fitted to 6
# and 8 mV steps read early in the regeneration, 7.0 and 7.5 ps at tt, lie
# within 0.6 ps of this span. The span is 1.4 ps shorter in some cycles at
# tt, depending on the decisions before it, so the median counts.

DESER_PARENTS = ["rx_deser"]
DESER_BITS = 24
DESER_SEED = 0x2B
DESER_STOP = 1.45e-9
Q_LEVEL = 0.05
Q_TOLERANCE = 0.01
DECISION_READ = 100 * PS
LATENCY_SPREAD = 2 * PS
DRAIN_DROP = 0.05
REGEN_DROP = 0.1
APERTURE_SPREAD = 3 * PS


def deser_deck(vdd, rest, delay):
    bits = patterns.prbs7(DESER_BITS, DESER_SEED)
    changes, levels = [], []
    for index, bit in enumerate(bits):
        changes.append(sample_instant(index // 2, delay) + (index % 2) * UI - UI / 2)
        levels.append(Q_LEVEL if bit else -Q_LEVEL)
    body = receive_deck(vdd, rest, level_points(rest, changes, levels), deser=True)
    stop = sample_instant(0, delay) + DESER_STOP
    vectors = (["v(clk)", "v(clkb)", "v(ampout)", "v(ref)", "v(qeb)", "v(qob)", "v(rck4)", "v(rck2)"]
               + [f"v(q{bit})" for bit in range(8)]
               + [f"v(xeven.{node})" for node in ("da", "db", "sb", "rb")])
    return body, vectors, stop


def decisions(waves, vdd):
    """(edge time, bit) of every decision in time order: each clk rising edge, then the clkb edge after it."""
    time = waves["time"]
    even = measure.crossings(time, waves["v(clk)"], vdd / 2, "rise")
    odd = measure.crossings(time, waves["v(clkb)"], vdd / 2, "rise")
    found = []
    for edge in even:
        later = odd[(odd > edge) & (odd < edge + PERIOD)]
        pairs = [(edge, "v(qeb)")] + ([(later[0], "v(qob)")] if later.size else [])
        for instant, output in pairs:
            if instant + DECISION_READ > time[-1]:
                return found
            found.append((instant, int(np.interp(instant + DECISION_READ, time, waves[output]) > vdd / 2)))
    return found


def word_latencies(waves, vdd, decided):
    """Delay from the edge of each word's last decision to the rck2 rising edge at which the word is on q.

    Only words found once among the decisions, starting on an even bit, count.
    """
    time = waves["time"]
    bits = [bit for _, bit in decided]
    latencies = []
    for edge in measure.crossings(time, waves["v(rck2)"], vdd / 2, "rise"):
        read = edge - WORD / 2
        if read < time[0]:
            continue
        word = [int(np.interp(read, time, waves[f"v(q{bit})"]) > vdd / 2) for bit in range(8)]
        starts = [start for start in range(len(bits) - 7)
                  if bits[start:start + 8] == word and decided[start + 7][0] < read]
        if len(starts) == 1 and starts[0] % 2 == 0:
            latencies.append(edge - decided[starts[0] + 7][0])
    return np.array(latencies)


def rck2_delays(waves, vdd):
    """Delay from clk rising to each rck2 rising edge, through the clk fall and the rck4 fall it follows."""
    crossings = Crossings(waves)
    chain = [("v(rck2)", vdd / 2, "rise"), ("v(rck4)", vdd / 2, "fall"), ("v(clk)", vdd / 2, "fall"),
             ("v(clk)", vdd / 2, "rise")]
    delays = []
    for arrival in crossings.get(*chain[0]):
        try:
            times = trace(crossings, chain, arrival)
        except ClockError:
            continue
        delays.append(arrival - times[-1])
    if not delays:
        raise ClockError("no rck2 rising edge follows a clk edge through rck4")
    return np.array(delays)


def clock_to_q(waves, vdd):
    """Mean delay from clk rising to the even sampler's qb crossing, over the edges that flip it at +-50 mV."""
    time = waves["time"]
    signal = waves["v(ampout)"] - waves["v(ref)"]
    outputs = measure.crossings(time, waves["v(qeb)"], vdd / 2, "both")
    delays = []
    for edge in measure.crossings(time, waves["v(clk)"], vdd / 2, "rise"):
        later = outputs[(outputs > edge) & (outputs < edge + DECISION_READ)]
        if later.size and abs(abs(np.interp(edge, time, signal)) - Q_LEVEL) < Q_TOLERANCE:
            delays.append(later[0] - edge)
    if not delays:
        raise ClockError(f"no sampler decision flipped at {Q_LEVEL * 1e3:.0f} mV input")
    return float(np.mean(delays)), len(delays)


def integration_windows(time, drains, regenerating, edges, vdd):
    """Per clock edge, from the drains' common mode falling DRAIN_DROP to the regenerating nodes' falling REGEN_DROP.

    `drains` and `regenerating` are pairs of waveforms.
    """
    starts = measure.crossings(time, (drains[0] + drains[1]) / 2, vdd - DRAIN_DROP, "fall")
    ends = measure.crossings(time, (regenerating[0] + regenerating[1]) / 2, vdd - REGEN_DROP, "fall")
    widths = []
    for edge in edges:
        start = starts[(starts > edge - UI / 2) & (starts < edge + UI / 2)]
        if start.size == 0:
            continue
        end = ends[(ends > start[0]) & (ends < edge + UI)]
        if end.size == 0:
            raise ClockError(f"the sampler did not regenerate within a UI of the clock edge at {edge / PS:.1f} ps")
        widths.append(end[0] - start[0])
    if not widths:
        raise ClockError("the sampler's input pair never drew current after a clock edge")
    return np.array(widths)


def deser_figures(waves, vdd):
    require(waves, ["v(clk)", "v(clkb)", "v(ampout)", "v(ref)", "v(qeb)", "v(qob)", "v(rck4)", "v(rck2)"]
            + [f"v(q{bit})" for bit in range(8)] + [f"v(xeven.{node})" for node in ("da", "db", "sb", "rb")])
    latencies = word_latencies(waves, vdd, decisions(waves, vdd))
    if latencies.size == 0:
        raise ClockError("no word of the samplers' decisions was found on the deserialiser output")
    if np.ptp(latencies) > LATENCY_SPREAD:
        raise ClockError("the deserialiser latency differs between words: "
                         + ", ".join(f"{value / PS:.1f}" for value in latencies) + " ps")
    rck2 = rck2_delays(waves, vdd)
    clk_to_q, count = clock_to_q(waves, vdd)

    # the first edges come while the run settles from its set voltages
    time = waves["time"]
    edges = measure.crossings(time, waves["v(clk)"], vdd / 2, "rise")[2:]
    windows = integration_windows(time, (waves["v(xeven.da)"], waves["v(xeven.db)"]),
                                  (waves["v(xeven.sb)"], waves["v(xeven.rb)"]), edges, vdd)
    if np.ptp(windows) > APERTURE_SPREAD:
        raise ClockError("the sampler's integration window differs between cycles: "
                         + ", ".join(f"{value / PS:.2f}" for value in windows) + " ps")
    return {"latency": float(np.median(latencies)), "words": latencies.size,
            "rck2_delay": float(np.median(rck2)), "rck2_spread": float(np.ptp(rck2)),
            "clk_to_q": clk_to_q, "clk_to_q_edges": count, "aperture": float(np.median(windows))}


# The whole clock side

RING_AGREEMENT = 0.1


def characterise_clock(setup, rest_level):
    """The clock side's parameters, in the units of the parameter file; writes clock_char.txt in the run folder."""
    levels = spice.die_levels(setup)
    vdd_rx = levels[1]
    if not 0 < rest_level < vdd_rx:
        raise ClockError(f"rest level {rest_level} V lies outside the supply")
    notes = {}

    # every deck starts from set voltages
    def run(name, body, vectors, stop, step, parents):
        before = spice.cpu_seconds()
        # ngspice keeps only the vectors read: 5% less CPU on the clock path, same edges
        waves = spice.transient(setup, name, body, vectors, stop, step=step, max_step=step, parents=parents,
                                save_only=True)
        notes[f"cpu_{name}_s"] = spice.cpu_seconds() - before
        return waves

    before = spice.cpu_seconds()
    start = park_state(setup, rest_level)
    notes["cpu_corrector_park_s"] = spice.cpu_seconds() - before
    notes["park_trim_v"] = start["trim"]
    notes["park_integ_v"] = start["xdcc.integ"]
    body, vectors, stop = clock_path_deck(levels, rest_level, start)
    path = clock_path_figures(run("clock_path", body, vectors, stop, CLOCK_STEP, CLOCK_PARENTS), levels)
    notes["route_difference_ps"] = path["route_difference"] / PS
    for code in HELD:
        notes[f"settled_spacing_{code}_ps"] = path["spacing"][code] / PS
    delay = path["ampk_to_clk"]

    body, vectors, stop = ring_deck(vdd_rx)
    periods = ring_figures(run("ring", body, vectors, stop, RING_STEP, RING_PARENTS), vdd_rx)
    ring_step = (periods[1] - periods[0]) / (2 * (CODES - 1))
    path_step = (path["mean"][-1] - path["mean"][0]) / (CODES - 1)
    notes["ring_step_ps"] = ring_step / PS
    notes["path_step_ps"] = path_step / PS
    notes["ring_over_path"] = ring_step / path_step
    if abs(ring_step / path_step - 1) > RING_AGREEMENT:
        raise ClockError(f"the ring's delay per code ({ring_step / PS:.3f} ps) and the clock path's "
                         f"({path_step / PS:.3f} ps) differ by more than {RING_AGREEMENT * 100:.0f}%")

    body, vectors, stop = deser_deck(vdd_rx, rest_level, delay)
    deser = deser_figures(run("deser", body, vectors, stop, DESER_STEP, DESER_PARENTS), vdd_rx)
    notes["deser_words"] = deser["words"]
    notes["rck2_spread_ps"] = deser["rck2_spread"] / PS
    notes["clk_to_q_edges"] = deser["clk_to_q_edges"]

    try:
        netlist = Path(setup["netlist"]).read_text()
    except OSError as error:
        raise ClockError(f"cannot read the netlist: {error}") from None

    lines = [f"# clock side at corner {setup['name']}, wire load {setup['wire']:g}"]
    lines += [f"{name} = {value:.6g}" for name, value in notes.items()]
    (setup["dir"] / "clock_char.txt").write_text("\n".join(lines) + "\n")
    return {
        "t_clock_mean_ps": [float(value / PS) for value in path["mean"]],
        "t_clock_spacing_ps": [float(value / PS) for value in path["spacing"]],
        "rck2_delay_ps": deser["rck2_delay"] / PS,
        "ring_period_ps": [period / PS for period in periods],
        "sampler_offset_sigma_mv": offset_sigma(netlist) * 1e3,
        "sampler_aperture_ps": deser["aperture"] / PS,
        "sampler_clk_to_q_ps": deser["clk_to_q"] / PS,
        "deser_latency_ps": deser["latency"] / PS,
    }
