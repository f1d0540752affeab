#!/usr/bin/env python3
"""Lane bench: picks the delay code from block transients, then runs PRBS7 through the transistor lane."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import patterns  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import SpiceError, cpu_seconds, read_single  # noqa: E402,F401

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
START_WORDS = 2

PARENTS = ["tx_serializer", "tx_driver", "rx_deser", "lane"]
SEEDS = {"victim": 0x7F, "aggressor1": 0x35, "aggressor2": 0x5A}


class BenchError(Exception):
    pass


def run_spice(setup, name, body, vectors, stop, step="4p"):
    """Run one transient from the deck's .ic start and return its waveforms; any failure raises."""
    # the stop time keeps the four digits that the lane runs so far were made with
    return spice.transient(setup, name, body, vectors, float(f"{stop:.4g}"), step=step, parents=PARENTS)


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


def step_source(name, node, low, high, instant):
    return (f"V{name} {name}_src 0 pwl(0 {low} {(instant - EDGE / 2) * 1e12:.3f}p {low} "
            f"{(instant + EDGE / 2) * 1e12:.3f}p {high})\nR{name} {name}_src {node} {SOURCE_OHMS}")


def code_sources(code, vdd):
    return "\n".join(f"Vc{bit} c{bit}_src 0 {vdd * ((code >> bit) & 1)}\nRc{bit} c{bit}_src c{bit} {SOURCE_OHMS}"
                     for bit in range(6))


def supplies(vdd, names):
    return "\n".join(f"V{name} {name} 0 {vdd}" for name in names)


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
    body = "Vsupply vdd 0 {vdd}\nXterm pad vmid vdd 0 rx_term"
    return spice.operating_point(setup, "trip_point", body, ["v(vmid)"])["v(vmid)"]


def channel_nodes():
    """Inner nodes of circuits/channel.sp by line: victim (v...) and aggressors (a1..., a2...)."""
    nodes = {"v": set(), "a1": set(), "a2": set()}
    ports = {"vin", "vout", "a1in", "a1out", "a2in", "a2out", "vss"}
    for line in (ROOT / "circuits" / "channel.sp").read_text().splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "RLC":
            continue
        for node in fields[1:3]:
            if node in ports:
                continue
            for line_name in ("a1", "a2", "v"):
                if node.startswith(line_name):
                    nodes[line_name].add(node)
                    break
            else:
                raise BenchError(f"channel node {node} belongs to no line")
    return nodes


def initial_conditions(prefix, levels, instances):
    """.ic lines: levels maps a node to its voltage; instances maps a channel instance to its line levels."""
    lines = [f".ic v({prefix}{node})={value:.5f}" for node, value in levels.items()]
    inner = channel_nodes()
    for instance, line_levels in instances.items():
        for line_name, value in line_levels.items():
            for node in sorted(inner[line_name]):
                lines.append(f".ic v({prefix}{instance}.{node})={value:.5f}")
    return "\n".join(lines)


# Clock path: T_clock for all 64 codes in one transient

CODE_HOLD = 3 * 2 * UI
CODE_START = 1.5e-9


def clock_path_deck(vdd, rest):
    # the code counts up every three clock periods
    code_lines = []
    for bit in range(6):
        levels = [(code >> bit) & 1 for code in range(64)]
        code_lines.append(pwl_bits(f"c{bit}", f"c{bit}", levels, CODE_START, vdd, ui=CODE_HOLD))
    # the driver turns on with the first clock edge, so the line starts balanced
    # and the clock lane's mid-rail does not have to recover
    body = f"""
{supplies(vdd, ['vdd_tx', 'vdd_txk', 'vdd_rxk', 'vdd_ck', 'vdd_rx'])}
{clock_sources(vdd)}
{chr(10).join(code_lines)}
{step_source('z', 'z', 0, vdd, CLOCK_ORIGIN + 200e-12)}
Xtxclk ck2_in ck2b_in ck4_in ck4b_in ck8_in ck8b_in ck2 ck2b ck4 ck4b ck8 ck8b vdd_tx 0 tx_clkbuf
Xmuxk vdd_txk 0 ck8 ck8b txk vdd_txk 0 tx_mux2
Xdrvk txk z z z padk_tx vdd_txk 0 tx_driver
Xpadk_tx padk_tx 0 pad
Xchk padk_tx padk_rx quiet1 quiet1o quiet2 quiet2o 0 channel
Rquiet1 quiet1 0 50
Rquiet1o quiet1o 0 50
Rquiet2 quiet2 0 50
Rquiet2o quiet2o 0 50
Xpadk_rx padk_rx 0 pad
Xtermk padk_rx vmidk vdd_rxk 0 rx_term
Xampk1 padk_rx ampk1 vdd_rxk 0 rx_amp_in
Xampk2 ampk1 ampk2 vdd_rxk 0 rx_amp_mid
Xampk3 ampk2 ampk vdd_rxk 0 rx_amp_out
Xcbuf ampk trim ckbuf vdd_ck 0 clk_buf
Xdly ckbuf c0 c1 c2 c3 c4 c5 clk clkb vdd_ck 0 dly_line
Xdcc clk clkb trim vdd_ck 0 clk_dcc
Xdiv clk rck4 rck2 0 vdd_ck 0 rx_clkdiv
Xeven vmidk 0 clk qe qeb vdd_rx 0 rx_sampler
Xodd vmidk 0 clkb qo qob vdd_rx 0 rx_sampler
{initial_conditions("", dict.fromkeys(["padk_tx", "padk_rx", "vmidk", "ampk1", "ampk2", "ampk"], rest),
                    {"xchk": {"v": rest, "a1": 0.0, "a2": 0.0}})}
"""
    stop = CODE_START + 64 * CODE_HOLD + 50e-12
    return body, ["v(txk)", "v(clk)", "v(clkb)"], stop


def clock_times(waves, vdd):
    """Even (clk rising) and odd (clkb rising) edge times for each code, absolute.

    The last edge of each code's window is taken, after two periods to settle.
    """
    time = waves["time"]
    half = vdd / 2
    even_edges = measure.crossings(time, waves["v(clk)"], half, "rise")
    odd_edges = measure.crossings(time, waves["v(clkb)"], half, "rise")
    even, odd = [], []
    for code in range(64):
        start = CODE_START + code * CODE_HOLD
        stop = start + CODE_HOLD
        for edges, result in ((even_edges, even), (odd_edges, odd)):
            inside = edges[(edges > start) & (edges <= stop)]
            if inside.size == 0:
                raise MeasureError(f"no clock edge for code {code}")
            result.append(inside[-1])
    return np.array(even), np.array(odd)


def clock_delays(times, launch_phase):
    """T_clock(code) from the clock launch, unwrapped by continuity over the codes.

    Edges repeat every 2 UI, so the first code's delay is taken in [0, 2 UI)
    and each later code differs from its neighbour by less than 1 UI.
    """
    period = 2 * UI
    phases = (times - launch_phase) % period
    delays = np.unwrap(phases / period * 2 * np.pi) / (2 * np.pi) * period
    return delays


# Data path: T_data and the pulse response's eye centre

def pulse_stream():
    block = [0] * 15 + [1] + [0] * 16 + [1] * 15 + [0] + [1] * 16
    return np.concatenate([patterns.balanced(PREAMBLE_BITS), block, block, [0] * 8])


def data_path_deck(vdd, stream, rest):
    z_on = launch_time(START_WORDS * 8) - 30e-12
    padded = np.concatenate([[0] * (START_WORDS * 8), stream])
    padded = np.concatenate([padded, [0] * (-len(padded) % 8)])
    body = f"""
{supplies(vdd, ['vdd_tx', 'vdd_rx'])}
{clock_sources(vdd)}
{word_sources(padded, vdd)}
{step_source('z', 'z', 0, vdd, z_on)}
Vmidrail midrail 0 {vdd / 2}
Xtxclk ck2_in ck2b_in ck4_in ck4b_in ck8_in ck8b_in ck2 ck2b ck4 ck4b ck8 ck8b vdd_tx 0 tx_clkbuf
Xser d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b ck8 ck8b txd vdd_tx 0 tx_serializer
Xdrv txd z z z pad_tx vdd_tx 0 tx_driver
Xpad_tx pad_tx 0 pad
Xch pad_tx pad_rx a1 a1o a2 a2o 0 channel
Ra1 a1 midrail 50
Ra1o a1o midrail 50
Ra2 a2 midrail 50
Ra2o a2o midrail 50
Xpad_rx pad_rx 0 pad
Xterm pad_rx vmid vdd_rx 0 rx_term
Xamp1 pad_rx amp1 vdd_rx 0 rx_amp_in
Xamp2 amp1 amp2 vdd_rx 0 rx_amp_mid
Xamp3 amp2 ampout vdd_rx 0 rx_amp_out
Xvref ampout ref vdd_rx 0 rx_vref
Xeven ampout ref 0 qe qeb vdd_rx 0 rx_sampler
Xodd ampout ref 0 qo qob vdd_rx 0 rx_sampler
{initial_conditions("", {**dict.fromkeys(["pad_tx", "pad_rx", "vmid", "amp1", "amp2", "ampout", "ref"], rest),
                         **dict.fromkeys(["a1", "a1o", "a2", "a2o"], vdd / 2)},
                    {"xch": {"v": rest, "a1": vdd / 2, "a2": vdd / 2}})}
"""
    stop = launch_time(len(padded)) + 400e-12
    return body, ["v(txd)", "v(pad_rx)", "v(ampout)", "v(ref)", "v(vmid)"], stop


def pulse_response(waves, stream, vdd):
    """Eye centre (absolute time modulo UI), T_data and the pulse shape.

    The lone 1 in a zero block and the lone 0 in a one block are each taken
    against the level before them; the amplifier inverts, so ref - ampout is
    used. Their average is the pulse response.
    """
    time = waves["time"]
    signal = waves["v(ref)"] - waves["v(ampout)"]
    offset = START_WORDS * 8
    lone_ones = [i for i in range(1, len(stream) - 1) if stream[i] == 1 and stream[i - 1] == 0 and stream[i + 1] == 0]
    lone_zeros = [i for i in range(1, len(stream) - 1) if stream[i] == 0 and stream[i - 1] == 1 and stream[i + 1] == 1]
    if not lone_ones or not lone_zeros:
        raise MeasureError("pulse pattern has no lone bits")

    dt = 0.5e-12
    span = np.arange(0, 10 * UI, dt)
    shapes = []
    for index, sign in [(i, 1) for i in lone_ones] + [(i, -1) for i in lone_zeros]:
        launch = launch_time(offset + index)
        before = np.interp(launch - np.arange(1, 6) * UI, time, signal).mean()
        shapes.append(sign * (np.interp(launch + span, time, signal) - before))
    pulse = np.mean(shapes, axis=0)
    centre, opening = measure.pulse_centre(pulse, dt, UI)

    # T_data from the launch crossing to the amplifier crossing of each edge
    launches = measure.crossings(time, waves["v(txd)"], vdd / 2, "both")
    arrivals = measure.crossings(time, waves["v(ampout)"], waves["v(ref)"], "both")
    start = launch_time(offset + PREAMBLE_BITS)
    delays = []
    for instant in launches[launches > start]:
        later = arrivals[arrivals > instant]
        if later.size:
            delays.append(later[0] - instant)
    if not delays:
        raise MeasureError("no data edge reached the amplifier output")
    return {
        "centre_abs": launch_time(0) + centre,
        "t_data": float(np.median(delays)),
        "opening": opening,
        "pulse": pulse,
        "dt": dt,
    }


def choose_code(even, odd, centre_abs):
    """Code whose even and odd clock edges land nearest the eye centre, modulo UI."""
    error_even = measure.wrap(even - centre_abs, UI)
    error_odd = measure.wrap(odd - centre_abs, UI)
    cost = np.maximum(np.abs(error_even), np.abs(error_odd))
    code = int(np.argmin(cost))
    return code, float(error_even[code]), float(error_odd[code])


# Whole lane

def lane_stream():
    sent = patterns.prbs7(COMPARED_BITS + TAIL_BITS, SEEDS["victim"])
    stream = np.concatenate([[0] * (START_WORDS * 8), patterns.balanced(PREAMBLE_BITS), sent])
    stream = np.concatenate([stream, [0] * (-len(stream) % 8)])
    return stream, sent


def lane_deck(vdd, code, stream, rest):
    first = START_WORDS * 8
    z_on = launch_time(first) - 30e-12
    count = len(stream)
    aggressors = []
    for name, node in (("aggressor1", "a1in"), ("aggressor2", "a2in")):
        bits = np.concatenate([[0] * first, patterns.prbs7(count - first, SEEDS[name])])
        aggressors.append(pwl_bits(name, node, bits[first:], launch_time(first), vdd, idle=vdd / 2))
    body = f"""
{supplies(vdd, ['vdd_tx', 'vdd_txk', 'vdd_rx', 'vdd_rxk', 'vdd_ck'])}
{clock_sources(vdd)}
{word_sources(stream, vdd)}
{step_source('z', 'z', 0, vdd, z_on)}
{step_source('zk', 'zk', 0, vdd, CLOCK_ORIGIN + 200e-12)}
{step_source('rst', 'rst', vdd, 0, 1000e-12)}
{code_sources(code, vdd)}
{chr(10).join(aggressors)}
Vmidrail midrail 0 {vdd / 2}
Xpad_a1 a1in 0 pad
Xpad_a1o a1out 0 pad
Xpad_a2 a2in 0 pad
Xpad_a2o a2out 0 pad
Ra1o a1out midrail 50
Ra2o a2out midrail 50
Xlane d0 d1 d2 d3 d4 d5 d6 d7 ck2_in ck2b_in ck4_in ck4b_in ck8_in ck8b_in z z z zk zk zk
+ c0 c1 c2 c3 c4 c5 rst a1in a1out a2in a2out q0 q1 q2 q3 q4 q5 q6 q7 rck2
+ vdd_tx vdd_txk vdd_rx vdd_rxk vdd_ck 0 lane
{initial_conditions("", dict.fromkeys(["a1in", "a1out", "a2in", "a2out"], vdd / 2), {})}
{initial_conditions("xlane.", dict.fromkeys(["pad_tx", "pad_rx", "vmid", "amp1", "amp2", "ampout", "ref",
                                             "padk_tx", "padk_rx", "vmidk", "ampk1", "ampk2", "ampk"], rest),
                    {"xch": {"v": rest, "a1": vdd / 2, "a2": vdd / 2}, "xchk": {"v": rest, "a1": 0.0, "a2": 0.0}})}
"""
    vectors = ["v(rck2)"] + [f"v(q{bit})" for bit in range(8)] + [
        "v(xlane.pad_rx)", "v(xlane.vmid)", "v(xlane.ampout)", "v(xlane.ref)",
        "v(xlane.clk)", "v(xlane.clkb)", "v(xlane.qeb)", "v(xlane.qob)",
        "i(vvdd_tx)", "i(vvdd_txk)", "i(vvdd_rx)", "i(vvdd_rxk)", "i(vvdd_ck)"]
    stop = launch_time(count) + 1.5e-9
    return body, vectors, stop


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
    """Phase and index of a waveform's bit grid, found from its crossings and the bits it carries.

    Returns `first`, the start of stream_bits[0] on this waveform.
    """
    edges = measure.crossings(time, signal, 0.0, "both")
    edges = edges[(edges > window[0]) & (edges < window[1])]
    if edges.size < 16:
        raise MeasureError("too few crossings to find the bit grid")
    phase = measure.phase_mod(edges, UI)
    count = int((window[1] - window[0]) / UI)
    base = window[0] - (window[0] - phase) % UI
    instants = base + (np.arange(count) + 0.5) * UI
    decisions = measure.decide(time, signal, 0.0, instants)
    shift, errors, compared = measure.align_bits(stream_bits, decisions, COMPARED_BITS)
    if errors > COMPARED_BITS // 4:
        raise MeasureError(f"waveform does not carry the pattern ({errors} of {compared} differ)")
    return base + shift * UI, errors


def lane_figures(waves, vdd, stream, sent):
    time = waves["time"]
    figures = {}

    # bit errors on the received words
    received = received_words(waves, vdd)
    shift, errors, compared = measure.align_bits(sent, received, COMPARED_BITS)
    figures["bit_errors"] = errors
    figures["bits_compared"] = compared

    # eye at the amplifier output, data sense (the amplifier inverts)
    first_sent = launch_time(START_WORDS * 8 + PREAMBLE_BITS)
    window = (first_sent, time[-1] - 200e-12)
    difference = waves["v(xlane.ref)"] - waves["v(xlane.ampout)"]
    amp_first, _ = bit_grid(time, difference, sent, window)
    height, width, _ = measure.eye_opening(time, difference, sent[:COMPARED_BITS], amp_first, UI)
    figures["eye_height_mv"] = height * 1e3
    figures["eye_width_ui"] = width

    # vref and vmid over the compared bits
    span = (time >= amp_first) & (time <= amp_first + COMPARED_BITS * UI)
    mean_out = np.trapezoid(waves["v(xlane.ampout)"][span], time[span]) / (time[span][-1] - time[span][0])
    figures["vref_error_mv"] = (np.interp(amp_first, time, waves["v(xlane.ref)"]) - mean_out) * 1e3
    vmid = waves["v(xlane.vmid)"][span]
    figures["vmid_wander_mv"] = np.max(np.abs(vmid - vmid.mean())) * 1e3

    # latency: pad crossing at the start of a bit to the sampler output crossing
    pad = waves["v(xlane.pad_rx)"] - waves["v(xlane.vmid)"]
    pad_first, _ = bit_grid(time, pad, sent, window)
    figures["latency_ps"] = latency(waves, vdd, sent, pad_first, amp_first) * 1e12

    # energy over the compared bits at the transmitter
    weights = {"vdd_tx": 1.0, "vdd_rx": 1.0, "vdd_ck": 1.0, "vdd_txk": 1 / 16, "vdd_rxk": 1 / 16}
    start, stop = first_sent, first_sent + COMPARED_BITS * UI
    total = 0.0
    for name, weight in weights.items():
        joules = measure.energy(time, waves[f"i(v{name})"], vdd, start, stop)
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


def main():
    setup = spice.corner_setup()
    vdd = setup["vdd"]
    rest = trip_point(setup)
    print(f"rest_level_v = {rest:.4f}")

    # clock path, all codes
    body, vectors, stop = clock_path_deck(vdd, rest)
    waves = run_spice(setup, "clock_path", body, vectors, stop)
    even, odd = clock_times(waves, vdd)
    launches = measure.crossings(waves["time"], waves["v(txk)"], vdd / 2, "rise")
    launch_phase = measure.phase_mod(launches[launches > CODE_START], 2 * UI)
    t_clock_even = clock_delays(even, launch_phase)
    t_clock_odd = clock_delays(odd, launch_phase)
    np.savetxt(setup["dir"] / "t_clock.txt", np.column_stack([np.arange(64), t_clock_even * 1e12, t_clock_odd * 1e12]),
               header="code t_clock_even_ps t_clock_odd_ps (modulo 125 ps, from the clock launch)", fmt="%.3f")

    # data path, pulse response
    stream = pulse_stream()
    body, vectors, stop = data_path_deck(vdd, stream, rest)
    waves = run_spice(setup, "data_path", body, vectors, stop)
    pulse = pulse_response(waves, stream, vdd)
    code, error_even, error_odd = choose_code(even, odd, pulse["centre_abs"])
    print(f"t_data_ps = {pulse['t_data'] * 1e12:.2f}")
    print(f"t_clock_even_code_ps = {t_clock_even[code] * 1e12:.2f}")
    print(f"t_clock_odd_code_ps = {t_clock_odd[code] * 1e12:.2f}")
    print(f"delay_code = {code}")
    print(f"centring_error_even_ps = {error_even * 1e12:.2f}")
    print(f"centring_error_odd_ps = {error_odd * 1e12:.2f}")
    sys.stdout.flush()

    # whole lane, PRBS7
    stream, sent = lane_stream()
    body, vectors, stop = lane_deck(vdd, code, stream, rest)
    waves = run_spice(setup, "lane", body, vectors, stop)
    figures = lane_figures(waves, vdd, stream, sent)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print("supplies integrated: vdd_tx, vdd_rx, vdd_ck in full; vdd_txk, vdd_rxk (clock lane) at 1/16")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, SpiceError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
