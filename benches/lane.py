"""Transistor lane deck and its measurements, run by benches/model.py --lane at the model's code."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import patterns  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import read_single  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
WORD = 8 * UI
EDGE = 15e-12
SOURCE_OHMS = 50

# serializer timing: words change this long after each ck2 rising edge, and
# the first bit of a word leaves the serializer this long after the change
WORD_SETUP = 125e-12
SERIALIZER_LATENCY = 341e-12

# deserialiser: q0..q7 are stable this long after each rck2 rising edge
WORD_SAMPLE = 250e-12

PREAMBLE_BITS = 32
COMPARED_BITS = 256
TAIL_BITS = 32

# The last compared bit is on q[7:0] about 1 ns after its launch at tt, well
# inside the 2 ns of tail bits, so the run stops this long after the tail.
STOP_MARGIN = 0.5e-9

PARENTS = ["tx_serializer", "tx_driver", "rx_deser", "lane"]
SEEDS = {"victim": 0x7F, "aggressor1": 0x35, "aggressor2": 0x5A,
         "clock_aggressor1": 0x4B, "clock_aggressor2": 0x26}


class BenchError(Exception):
    pass


def run_spice(setup, name, body, vectors, stop, step="3p"):
    """Run one transient from the deck's .ic start and return its waveforms; any failure raises."""
    # the stop time keeps the four digits that the lane runs so far were made with
    return spice.transient(setup, name, body, vectors, float(f"{stop:.4g}"), step=step, parents=PARENTS,
                           save_only=True)


# Bench sources

def pwl_bits(name, node, bits, start, vdd, ui=UI, idle=None):
    """A bit stream behind the source resistance, with EDGE ramps, at `idle` before it starts."""
    points = [(0.0, vdd * bits[0])]
    if idle is not None:
        points = [(0.0, idle), (start - EDGE / 2, idle), (start + EDGE / 2, vdd * bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            instant = start + index * ui
            points.append((instant - EDGE / 2, vdd * bits[index - 1]))
            points.append((instant + EDGE / 2, vdd * bits[index]))
    pairs = " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in points)
    return f"V{name} {name}_src 0 pwl({pairs})\nR{name} {name}_src {node} {SOURCE_OHMS}"


# Sources without breakpoints
#
# ngspice takes a time point at every corner of a pulse or PWL source and cuts
# its step after it. The lane's clocks, aggressors and words put four corners
# into every UI, and at a 4 ps limit the lane took 23 time points a UI. The
# lane deck therefore writes them as behavioural voltages of time, which set
# no breakpoint, and runs at steps of at most 3 ps. Over 6 ns of the lane at
# ss_hot, wire = 2, against a 1 ps run with breakpoints, clk came 1.54 ps late
# and the amplifier output 0.58 ps late, against 1.37 and 0.46 ps with the
# breakpoints at 4 ps, for 13% fewer iterations. Without them at 4 ps, clk
# came 2.67 ps late. Over the whole lane, run beside the 4 ps deck, the PRBS
# deck cost 20% less at ss_hot, wire = 2, and 26% less at ss_cold, wire = 1;
# the sampling error moved by 0.004 UI at ss_cold (0.039 to 0.043, a tenth
# of its margin is 0.006), the latency by 0.46 ps and the eye height by
# 0.3 mV, and the eye width and the bit count not at all.

SUFFIXES = {"p": 1e-12, "n": 1e-9, "": 1.0}


def source_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([pn]?)", text)
    if not match:
        raise BenchError(f"cannot read the source value '{text}'")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def smooth_source(line):
    """A pulse or PWL voltage source line as a B source of time; other lines unchanged."""
    match = re.match(r"^V(\S+) (\S+) (\S+) (pulse|pwl)\((.*)\)$", line)
    if not match:
        return line
    name, plus, minus, kind, fields = match.groups()
    values = [source_number(field) for field in fields.split()]
    if kind == "pulse":
        if len(values) != 7:
            raise BenchError(f"pulse source {name} needs seven values")
        low, high, delay, rise, fall, width, period = values
        phase = f"((time-{delay:.6e})-{period:.6e}*floor((time-{delay:.6e})/{period:.6e}))"
        corners = [(0.0, low), (rise, high), (rise + width, high), (rise + width + fall, low), (period, low)]
        table = ", ".join(f"{time:.6e}, {value:.6g}" for time, value in corners)
        return f"B{name} {plus} {minus} V = time < {delay:.6e} ? {low:.6g} : pwl({phase}, {table})"
    if len(values) < 2 or len(values) % 2:
        raise BenchError(f"PWL source {name} needs pairs of time and value")
    points = list(zip(values[::2], values[1::2]))
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise BenchError(f"PWL source {name} does not rise in time")

    # ngspice extends the last segment of a B source's pwl, so the last level is held to 1 s
    points.append((max(1.0, points[-1][0] + 1e-9), points[-1][1]))
    table = ", ".join(f"{time:.6e}, {value:.6g}" for time, value in points)
    return f"B{name} {plus} {minus} V = pwl(time, {table})"


def smooth_sources(body):
    return "\n".join(smooth_source(line) for line in body.splitlines())


def clock_sources(vdd, nodes="ck{f}_in"):
    lines = []
    for frequency in (2, 4, 8):
        period = 1e-9 / frequency
        high = period / 2 - EDGE
        for suffix, delay in (("", 0.0), ("b", period / 2)):
            node = nodes.format(f=f"{frequency}{suffix}")
            first = 100e-12 + delay - EDGE / 2
            lines.append(f"Vck{frequency}{suffix} ck{frequency}{suffix}_src 0 "
                         f"pulse(0 {vdd} {first * 1e12:.3f}p {EDGE * 1e12:.1f}p {EDGE * 1e12:.1f}p "
                         f"{high * 1e12:.3f}p {period * 1e12:.3f}p)")
            lines.append(f"Rck{frequency}{suffix} ck{frequency}{suffix}_src {node} {SOURCE_OHMS}")
    return "\n".join(lines)


# The bench clocks' rising edges (ck2, ck4, ck8 together) fall at CLOCK_ORIGIN + k * 500 ps.
CLOCK_ORIGIN = 100e-12

# The clock lane's driver turns on at CLOCK_ON and runs at least CLOCK_LEAD
# before the first compared bit leaves, because the duty-cycle corrector
# settles from its park after the clock starts. Started at the park's
# operating point, its spacing came within about 1 ps of its final value
# 3.2 ns after CLOCK_ON at ss_hot, wire = 2 (code 38), and 4 ns after it at
# ss_cold, wire = 2 (code 13), against a spread of about 1 ps from bit to bit
# with the data. The data lane idles meanwhile.
CLOCK_ON = CLOCK_ORIGIN + 200e-12
CLOCK_LEAD = 4e-9


def word_sources(stream, vdd):
    """Serializer inputs d0..d7: word j holds stream bits 8j..8j+7, d0 first."""
    table = patterns.words(stream)
    lines = []
    for bit in range(8):
        lines.append(pwl_bits(f"d{bit}", f"d{bit}", table[:, bit], CLOCK_ORIGIN + WORD_SETUP, vdd, ui=WORD))
    return "\n".join(lines)


def launch_time(bit_index):
    """Nominal instant the stream bit leaves the serializer."""
    return CLOCK_ORIGIN + WORD_SETUP + SERIALIZER_LATENCY + bit_index * UI


# idle data words ahead of the preamble
START_WORDS = math.ceil((CLOCK_ON + CLOCK_LEAD - launch_time(PREAMBLE_BITS)) / WORD)


def step_source(name, node, low, high, instant):
    return (f"V{name} {name}_src 0 pwl(0 {low} {(instant - EDGE / 2) * 1e12:.3f}p {low} "
            f"{(instant + EDGE / 2) * 1e12:.3f}p {high})\nR{name} {name}_src {node} {SOURCE_OHMS}")


def code_sources(code, vdd):
    return "\n".join(f"Vc{bit} c{bit}_src 0 {vdd * ((code >> bit) & 1)}\nRc{bit} c{bit}_src c{bit} {SOURCE_OHMS}"
                     for bit in range(6))


def supplies(vdd, names):
    return "\n".join(f"V{name} {name} 0 {vdd}" for name in names)


# Die supplies
#
# The two dies of the link have supplies of their own. The bench clocks, the
# words, the impedance codes and the aggressor sources stand for TX-die
# buffers and swing at the TX level. The delay code, the reset, the far ends
# of the aggressor lines and every receive-side threshold follow the RX level.

def die_levels(vdd):
    """(TX die, RX die) levels from a deck's vdd: one supply for both dies, or the pair."""
    if isinstance(vdd, (tuple, list)):
        if len(vdd) != 2:
            raise BenchError(f"a deck's vdd is one level or a (TX, RX) pair, not {len(vdd)} levels")
        return vdd[0], vdd[1]
    return vdd, vdd


def idle_line_level(vdd_tx, vdd_rx):
    """DC level of an idle aggressor line: its source at the TX mid-rail, its far end at the RX mid-rail."""
    return (vdd_tx + vdd_rx) / 4


# Start-up
#
# ngspice finds no operating point for the whole lane: with the
# deserialiser's latches, the serializer's latches and the idle clock path
# together, gmin stepping, source stepping and the transient operating point
# all fail. Every deck therefore starts with uic from set voltages on its slow
# nodes (the mid-rail decaps, vref, the package lines), taken from the small
# operating point of one termination, and the fast nodes settle in the first
# nanosecond while the line is idle.

def trip_point(setup):
    """vmid of an idle rx_term at this corner: the rest level of every receive node."""
    body = f"Vsupply vdd 0 {spice.supply_text(setup, 'rx')}\nXterm pad vmid vdd 0 rx_term"
    return spice.operating_point(setup, "trip_point", body, ["v(vmid)"])["v(vmid)"]


def channel_nodes():
    """Inner nodes of circuits/channel.sp by line: victim (v...) and aggressors (a1..., a2...)."""
    nodes = {"v": set(), "a1": set(), "a2": set()}
    ports = {"vin", "vout", "a1in", "a1out", "a2in", "a2out", "vss"}
    for line in (ROOT / "circuits" / "channel.sp").read_text().splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "RLCT":
            continue
        # a T line has two terminal pairs, the second node of each being vss
        ends = fields[1:5] if fields[0][0] == "T" else fields[1:3]
        for node in ends:
            if node in ports:
                continue
            for line_name in ("a1", "a2", "v"):
                if node.startswith(line_name + "_"):
                    nodes[line_name].add(node)
                    break
            else:
                raise BenchError(f"channel node {node} belongs to no line")
    return nodes


def initial_conditions(prefix, levels, instances):
    """.ic lines, and the rest levels of the channel's T lines as parameters.

    levels maps a node to its voltage; instances maps a channel instance to
    the levels of its three lines. The T lines ignore .ic and start from the
    channel's rest_v, rest_a1 and rest_a2. A channel on the deck itself takes
    them from channel_rest_*, so a deck holds one at most. A channel inside a
    parent takes them from <instance>_rest_*, which the parent passes on.
    """
    lines = [f".ic v({prefix}{node})={value:.5f}" for node, value in levels.items()]
    if not prefix and len(instances) > 1:
        raise BenchError(f"{len(instances)} channels on one deck, which has one set of channel_rest_* levels")
    inner = channel_nodes()
    for instance, line_levels in instances.items():
        if sorted(line_levels) != sorted(inner):
            raise BenchError(f"channel {instance} needs the levels of v, a1 and a2, got {', '.join(line_levels)}")
        owner = "channel" if not prefix else instance
        for line_name in ("v", "a1", "a2"):
            value = line_levels[line_name]
            lines.append(f".param {owner}_rest_{line_name}={value:.5f}")
            for node in sorted(inner[line_name]):
                lines.append(f".ic v({prefix}{instance}.{node})={value:.5f}")
    return "\n".join(lines)


# Whole lane

def lane_stream():
    sent = patterns.prbs7(COMPARED_BITS + TAIL_BITS, SEEDS["victim"])
    stream = np.concatenate([[0] * (START_WORDS * 8), patterns.balanced(PREAMBLE_BITS), sent])
    stream = np.concatenate([stream, [0] * (-len(stream) % 8)])
    return stream, sent


def aggressor_bits(name, count):
    """An aggressor's bits under the whole stream: idle words, then PRBS7 from the first preamble bit."""
    first = START_WORDS * 8
    return np.concatenate([np.zeros(first, dtype=int), patterns.prbs7(count - first, SEEDS[name])])


def lane_deck(vdd, code, stream, rest, clock_levels=None, lane_cell="lane", extra_cells=""):
    """The whole lane at one delay code; clock_levels sets start voltages on clock-path nodes of the lane.

    vdd is one supply for both dies or the (TX, RX) pair (die_levels).

    With clock_levels, vdd_ck starts at its level too, so that the
    corrector's capacitors to vdd_ck keep the voltages set on them.

    lane_cell and extra_cells put another parent of the lane on the deck,
    such as one whose samplers carry mismatch, with the cells it needs.
    """
    vdd_tx, vdd_rx = die_levels(vdd)
    line_rest = idle_line_level(vdd_tx, vdd_rx)
    first = START_WORDS * 8
    z_on = launch_time(first) - 30e-12
    count = len(stream)
    aggressors = []
    for name, node in (("aggressor1", "a1in"), ("aggressor2", "a2in"),
                       ("clock_aggressor1", "ka1in"), ("clock_aggressor2", "ka2in")):
        bits = aggressor_bits(name, count)
        aggressors.append(pwl_bits(name, node, bits[first:], launch_time(first), vdd_tx, idle=vdd_tx / 2))
    lines = ["a1in", "a1out", "a2in", "a2out", "ka1in", "ka1out", "ka2in", "ka2out"]
    pads = "\n".join(f"Xpad_{node} {node} 0 pad" for node in lines)
    ends = "\n".join(f"R{node} {node} midrail 50" for node in lines if node.endswith("out"))
    lane_levels = dict.fromkeys(["pad_tx", "pad_rx", "vmid", "amp1", "amp2", "ampout", "ref",
                                 "padk_tx", "padk_rx", "padk_in", "vmidk", "ampk1", "ampk2", "ampk"], rest)
    lane_levels.update(clock_levels or {})
    body = f"""
{supplies(vdd_tx, ['vdd_tx', 'vdd_txk'])}
{supplies(vdd_rx, ['vdd_rx', 'vdd_rxk', 'vdd_ck'])}
{clock_sources(vdd_tx)}
{word_sources(stream, vdd_tx)}
{step_source('z', 'z', 0, vdd_tx, z_on)}
{step_source('zk', 'zk', 0, vdd_tx, CLOCK_ON)}
{step_source('rst', 'rst', vdd_rx, 0, 1000e-12)}
{code_sources(code, vdd_rx)}
{chr(10).join(aggressors)}
Vmidrail midrail 0 {vdd_rx / 2}
{pads}
{ends}
Xlane d0 d1 d2 d3 d4 d5 d6 d7 ck2_in ck2b_in ck4_in ck4b_in ck8_in ck8b_in z z z zk zk zk
+ c0 c1 c2 c3 c4 c5 rst a1in a1out a2in a2out ka1in ka1out ka2in ka2out q0 q1 q2 q3 q4 q5 q6 q7 rck2
+ vdd_tx vdd_txk vdd_rx vdd_rxk vdd_ck 0 {lane_cell}
{extra_cells}
{initial_conditions("", {**dict.fromkeys(lines, line_rest), **({"vdd_ck": vdd_rx} if clock_levels else {})}, {})}
{initial_conditions("xlane.", lane_levels,
                    {"xch": {"v": rest, "a1": line_rest, "a2": line_rest},
                     "xchk": {"v": rest, "a1": line_rest, "a2": line_rest}})}
"""
    vectors = ["v(rck2)"] + [f"v(q{bit})" for bit in range(8)] + [
        "v(xlane.pad_rx)", "v(xlane.vmid)", "v(xlane.ampout)", "v(xlane.ref)",
        "v(xlane.clk)", "v(xlane.clkb)", "v(xlane.qeb)", "v(xlane.qob)",
        "i(vvdd_tx)", "i(vvdd_txk)", "i(vvdd_rx)", "i(vvdd_rxk)", "i(vvdd_ck)"]
    stop = launch_time(count) + STOP_MARGIN
    return smooth_sources(body), vectors, stop


def received_words(waves, vdd):
    time = waves["time"]
    edges = measure.crossings(time, waves["v(rck2)"], vdd / 2, "rise")
    edges = edges[edges + WORD_SAMPLE < time[-1]]
    if edges.size < COMPARED_BITS // 8 + 2:
        raise MeasureError(f"only {edges.size} word clock edges")
    bits = []
    for edge in edges:
        instant = edge + WORD_SAMPLE
        for bit in range(8):
            bits.append(int(np.interp(instant, time, waves[f"v(q{bit})"]) > vdd / 2))
    return np.array(bits)


def bit_grid(time, signal, stream_bits, window):
    """Start of stream_bits[0] on a waveform and the bits it carries wrongly; see measure.bit_grid."""
    return measure.bit_grid(time, signal, stream_bits, window, UI, COMPARED_BITS)


def first_sent():
    """Launch of the first compared bit."""
    return launch_time(START_WORDS * 8 + PREAMBLE_BITS)


def amplifier_eye(time, difference, sent, launch):
    """Eye of the compared bits on an amplifier output whose first compared bit leaves at `launch`."""
    return measure.amplifier_eye(time, difference, sent, (launch, time[-1] - 200e-12), UI, COMPARED_BITS)


def transistor_eye(waves, sent):
    # the amplifier inverts
    return amplifier_eye(waves["time"], waves["v(xlane.ref)"] - waves["v(xlane.ampout)"], sent, first_sent())


def lane_figures(waves, vdd, stream, sent):
    """Bit errors, eye, latency and energy of a lane run; vdd as the deck took it."""
    vdd_tx, vdd_rx = die_levels(vdd)
    time = waves["time"]
    figures = {}

    # bit errors on the received words
    received = received_words(waves, vdd_rx)
    shift, errors, compared = measure.align_bits(sent, received, COMPARED_BITS)
    figures["bit_errors"] = errors
    figures["bits_compared"] = compared

    # eye at the amplifier output, data sense (the amplifier inverts); each
    # phase at its own best threshold (the lowest one less the highest zero)
    window = (first_sent(), time[-1] - 200e-12)
    eye = transistor_eye(waves, sent)
    amp_first = eye["first"]
    figures["eye_height_mv"] = eye["height"] * 1e3
    figures["eye_width_ui"] = eye["width"]
    # the same eye decided against vref itself, as the samplers decide
    figures["eye_width_vref_ui"] = measure.threshold_eye_width(
        time, waves["v(xlane.ref)"] - waves["v(xlane.ampout)"], np.asarray(sent)[:COMPARED_BITS], amp_first, UI)

    # vref and vmid over the compared bits
    span = (time >= amp_first) & (time <= amp_first + COMPARED_BITS * UI)
    mean_out = np.trapezoid(waves["v(xlane.ampout)"][span], time[span]) / (time[span][-1] - time[span][0])
    figures["vref_error_mv"] = (np.interp(amp_first, time, waves["v(xlane.ref)"]) - mean_out) * 1e3
    vmid = waves["v(xlane.vmid)"][span]
    figures["vmid_wander_mv"] = np.max(np.abs(vmid - vmid.mean())) * 1e3

    # latency: pad crossing at the start of a bit to the sampler output crossing
    pad = waves["v(xlane.pad_rx)"] - waves["v(xlane.vmid)"]
    pad_first, _ = bit_grid(time, pad, sent, window)
    figures["latency_ps"] = latency(waves, vdd_rx, sent, pad_first, amp_first) * 1e12

    # energy over the compared bits at the transmitter
    weights = {"vdd_tx": 1.0, "vdd_rx": 1.0, "vdd_ck": 1.0, "vdd_txk": 1 / 16, "vdd_rxk": 1 / 16}
    levels = {"vdd_tx": vdd_tx, "vdd_txk": vdd_tx, "vdd_rx": vdd_rx, "vdd_rxk": vdd_rx, "vdd_ck": vdd_rx}
    start, stop = first_sent(), first_sent() + COMPARED_BITS * UI
    total = 0.0
    for name, weight in weights.items():
        joules = measure.energy(time, waves[f"i(v{name})"], levels[name], start, stop)
        figures[f"energy_{name}_pj_per_bit"] = joules / COMPARED_BITS * 1e12
        total += weight * joules
    figures["energy_pj_per_bit"] = total / COMPARED_BITS * 1e12
    return figures


def latency(waves, vdd, sent, pad_first, amp_first):
    """Worst delay from a bit's pad crossing to the sampler output crossing that resolves it.

    A clock edge resolves the bit standing at the amplifier output when it
    fires. Only bits that start with a pad crossing and toggle their sampler
    count.
    """
    time = waves["time"]
    pad = waves["v(xlane.pad_rx)"] - waves["v(xlane.vmid)"]
    pad_edges = measure.crossings(time, pad, 0.0, "both")
    values = []
    for clock, output in (("v(xlane.clk)", "v(xlane.qeb)"), ("v(xlane.clkb)", "v(xlane.qob)")):
        edges = measure.crossings(time, waves[clock], vdd / 2, "rise")
        outputs = measure.crossings(time, waves[output], vdd / 2, "both")
        for edge in edges:
            bit = int(np.floor((edge - amp_first) / UI))
            if not 1 <= bit < COMPARED_BITS or sent[bit] == sent[bit - 1]:
                continue
            later = outputs[(outputs > edge) & (outputs < edge + 2 * UI)]
            if later.size == 0:
                continue
            start = pad_first + bit * UI
            nearest = pad_edges[np.argmin(np.abs(pad_edges - start))]
            if abs(nearest - start) < UI / 2:
                values.append(later[0] - nearest)
    if not values:
        raise MeasureError("no bit gave a latency")
    return max(values)




# The model's own amplifier output on the same pattern

def model_patterns(stream):
    """Pattern file for the model's playback: each stream word with the aggressors' words under it.

    Bytes are hex with bit 0 first on the wire, as tx_lane carries them. The
    swings are 0 in the idle words, where the data driver is off and the
    aggressors rest at mid-rail, and 1 (code 111) from the preamble on.
    """
    count = len(stream)
    if count % 8:
        raise BenchError("the stream is not a whole number of words")
    sources = [np.asarray(stream, dtype=int), aggressor_bits("aggressor1", count), aggressor_bits("aggressor2", count)]
    weights = 1 << np.arange(8)
    lines = ["# victim aggressor1 aggressor2 (hex, bit 0 first), then their swings"]
    for word in range(count // 8):
        values = [int(np.dot(bits[8 * word:8 * word + 8], weights)) for bits in sources]
        swing = 1.0 if word >= START_WORDS else 0.0
        lines.append(" ".join(f"{value:02x}" for value in values) + f" {swing:.1f} {swing:.1f} {swing:.1f}")
    return "\n".join(lines) + "\n"


def read_model_dump(path):
    """The model's playback dump as {'time': s, 'difference': V}, its output less vref in data sense."""
    try:
        rows = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
        table = np.loadtxt(rows, ndmin=2) if rows else np.zeros((0, 3))
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if table.shape[1] != 3 or table.shape[0] < 2:
        raise MeasureError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, expected 3 columns")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinite values")
    time = table[:, 0] * 1e-12
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return {"time": time, "difference": (table[:, 1] - table[:, 2]) * 1e-3}


def model_figures(waves, vdd, sent, model_waves, even_instant, odd_instant):
    """The model's eye and sampling instants against the transistor lane's.

    model_waves is the model's playback of the same stream, whose bit k
    leaves at k UI, and even_instant and odd_instant are its sampling
    instants after a clock launch at 0. sampling_error_ui is the worse of
    measure.sampling_error for the even sampler (clk rising) and the odd one
    (clkb rising), over the compared bits. vdd is as the deck took it, and
    the sampler clocks are read at the RX die's mid-rail.
    """
    _, vdd_rx = die_levels(vdd)
    figures = {}
    transistor = transistor_eye(waves, sent)
    model = amplifier_eye(model_waves["time"], model_waves["difference"], sent, (START_WORDS * 8 + PREAMBLE_BITS) * UI)
    if transistor["height"] <= 0 or transistor["width"] <= 0:
        raise MeasureError("the transistor eye is closed, so the model has nothing to be compared with")
    figures["model_eye_height_mv"] = model["height"] * 1e3
    figures["model_eye_width_ui"] = model["width"]
    figures["eye_height_error_pct"] = abs(model["height"] - transistor["height"]) / transistor["height"] * 100
    figures["eye_width_error_pct"] = abs(model["width"] - transistor["width"]) / transistor["width"] * 100

    time = waves["time"]
    first = transistor["first"]
    errors = []
    for name, clock, instant in (("even", "v(xlane.clk)", even_instant), ("odd", "v(xlane.clkb)", odd_instant)):
        edges = measure.crossings(time, waves[clock], vdd_rx / 2, "rise")
        edges = edges[(edges >= first) & (edges < first + COMPARED_BITS * UI)]
        if edges.size < COMPARED_BITS // 4:
            raise MeasureError(f"only {edges.size} {name} sampler clock edges over the compared bits")
        error = measure.sampling_error(edges, first, instant, model["first"], UI)
        centring = measure.wrap(measure.phase_mod(edges, UI, origin=first) - transistor["phase"], UI)
        figures[f"sampling_error_{name}_ps"] = error * 1e12
        figures[f"centring_error_{name}_ps"] = float(centring) * 1e12
        errors.append(abs(error))
    figures["sampling_error_ui"] = max(errors) / UI
    return figures
