#!/usr/bin/env python3
"""Characterisation of the lane blocks into the real-number model's parameter file."""

import ast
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
from spice import SpiceError  # noqa: E402

UI = lane.UI
STEP = UI / 16
PULSE_SAMPLES = 192

# name: number of values; None for the amplifier curve, whose two arrays share one length
PARAMETERS = {
    "ui_ps": 1,
    "step_ps": 1,
    "tx_latency_ps": 1,
    "tx_short_run_shift_ps": 1,
    "pulse_victim_mv": PULSE_SAMPLES,
    "pulse_aggressor1_mv": PULSE_SAMPLES,
    "pulse_aggressor2_mv": PULSE_SAMPLES,
    "amp_curve_in_mv": None,
    "amp_curve_out_mv": None,
    "amp_pole_ps": 1,
    "t_data_ps": 1,
    "vref_tau_ps": 1,
    "t_clock_mean_ps": 64,
    "t_clock_spacing_ps": 64,
    "rck2_delay_ps": 1,
    "ring_period_ps": 2,
    "sampler_offset_sigma_mv": 1,
    "sampler_aperture_ps": 1,
    "sampler_clk_to_q_ps": 1,
    "deser_latency_ps": 1,
    "lane_clock_insertion_ps": 1,
    "ser_less_word_insertion_ps": 1,
}
CLOCK_NAMES = ("t_clock_mean_ps", "t_clock_spacing_ps", "rck2_delay_ps", "ring_period_ps",
               "sampler_offset_sigma_mv", "sampler_aperture_ps", "sampler_clk_to_q_ps", "deser_latency_ps")
CONSTANTS = {"ui_ps": UI * 1e12, "step_ps": STEP * 1e12}
SHORT_RUN_SHIFT_LIMIT = UI / 4

# Clock-tree insertions of the logic, stated rather than measured, in ps. The
# lane clock's tree delays the FIFO's write after rck2, and clk_ser's tree
# against clk_word's delays every TX launch. The flow's WC and BC stand for
# the slow and fast corners, and the training point at 0.70 V and 25 C takes
# the mean of the two whatever its process.
STATED_NAMES = ("lane_clock_insertion_ps", "ser_less_word_insertion_ps")
LANE_CLOCK_INSERTION_PS = {"ss": 40.0, "ff": 25.0}
SER_LESS_WORD_INSERTION_PS = 10.0
TRAINING_POINT = (0.70, 25.0)

# Data-path pattern. The victim's isolated bits start words, so the
# serializer latency is read on them. The pattern starts with the first word
# after the set voltages: a zero word ahead of it moved no figure by more than
# 0.1 ps or 0.1 mV at tt, for 8% more CPU time.
BALANCED_BITS = 8
WINDOW_BITS = PULSE_SAMPLES // 16
ISOLATED_ONE = 16
ISOLATED_ZERO = 40
RISING_EDGE = ISOLATED_ONE + WINDOW_BITS
AGGRESSOR_STARTS = (52, 64)
PATTERN_BITS = 76
PARENTS = ["tx_serializer", "tx_driver"]

# The level under a pulse is the line through the level just before its start
# and the level at the end of its window, because vmid drifts by about 1 mV a
# UI under the pattern's long runs, and the pulse tail at 10 to 12 UI is a
# small fraction of a millivolt. The pad does not answer a launch or an
# aggressor edge for a channel delay, about 1.3 UI.
BASELINE_SPANS = ((-2 * UI, UI / 4), (10 * UI, 12 * UI))
BASELINE_NOISE = 1e-3

# Amplifier curve: pad against the rest level, 41 points over +-300 mV
CURVE_SPAN = 0.3
CURVE_POINTS = 41

# Pole fit: from two UI before the isolated 1 to the end of the isolated 0's window
FIT_STEP = 0.5e-12
FIT_DELAY = 150e-12
FIT_TAUS = np.geomspace(0.5e-12, 300e-12, 40)


class ParameterError(MeasureError):
    pass


# Data-path deck

def victim_stream():
    """Balanced start, an isolated 1 after zeros, an isolated 0 after ones, then ones while the aggressors pulse."""
    stream = np.zeros(PATTERN_BITS, dtype=int)
    stream[:BALANCED_BITS] = patterns.balanced(BALANCED_BITS)
    stream[ISOLATED_ONE] = 1
    stream[ISOLATED_ONE + WINDOW_BITS:] = 1
    stream[ISOLATED_ZERO] = 0
    return stream


def launch_nominal(bit):
    """Nominal launch of a pattern bit at txd."""
    return lane.launch_time(bit)


def aggressor_bits(index):
    bits = np.zeros(PATTERN_BITS, dtype=int)
    bits[AGGRESSOR_STARTS[index]] = 1
    return bits


def data_path_deck(vdd, rest):
    """The data path deck; vdd is one supply for both dies or the (TX, RX) pair."""
    vdd_tx, vdd_rx = lane.die_levels(vdd)
    line_rest = lane.idle_line_level(vdd_tx, vdd_rx)
    stream = victim_stream()
    padded = np.concatenate([stream, np.zeros(-len(stream) % 8, dtype=int)])
    z_on = launch_nominal(0) - 30e-12

    # both aggressors leave vdd/2 for 0 with the first victim bit, long before their pulses
    aggressors = [lane.pwl_bits(f"aggressor{index + 1}", node, aggressor_bits(index), launch_nominal(0), vdd_tx,
                                idle=vdd_tx / 2)
                  for index, node in enumerate(("a1in", "a2in"))]
    body = f"""
{lane.supplies(vdd_tx, ['vdd_tx'])}
{lane.supplies(vdd_rx, ['vdd_rx'])}
{lane.clock_sources(vdd_tx)}
{lane.word_sources(padded, vdd_tx)}
{lane.step_source('z', 'z', 0, vdd_tx, z_on)}
{chr(10).join(aggressors)}
Vmidrail midrail 0 {vdd_rx / 2}
Xpad_a1 a1in 0 pad
Xpad_a1o a1out 0 pad
Xpad_a2 a2in 0 pad
Xpad_a2o a2out 0 pad
Ra1o a1out midrail 50
Ra2o a2out midrail 50
Xtxclk ck2_in ck2b_in ck4_in ck4b_in ck8_in ck8b_in ck2 ck2b ck4 ck4b ck8 ck8b vdd_tx 0 tx_clkbuf
Xser d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b ck8 ck8b txd vdd_tx 0 tx_serializer
Xdrv txd z z z pad_tx vdd_tx 0 tx_driver
Xpad_tx pad_tx 0 pad
Xch pad_tx pad_rx a1in a1out a2in a2out 0 channel
Xpad_rx pad_rx 0 pad
Xterm pad_rx vmid vdd_rx 0 rx_term
Xamp1 pad_rx amp1 vdd_rx 0 rx_amp_in
Xamp2 amp1 amp2 vdd_rx 0 rx_amp_mid
Xamp3 amp2 ampout vdd_rx 0 rx_amp_out
Xvref ampout ref vdd_rx 0 rx_vref
Xeven ampout ref 0 qe qeb vdd_rx 0 rx_sampler
Xodd ampout ref 0 qo qob vdd_rx 0 rx_sampler
{lane.initial_conditions("", {**dict.fromkeys(["pad_tx", "pad_rx", "vmid", "amp1", "amp2", "ampout", "ref"], rest),
                              **dict.fromkeys(["a1in", "a1out", "a2in", "a2out"], line_rest)},
                         {"xch": {"v": rest, "a1": line_rest, "a2": line_rest}})}
"""
    vectors = ["v(ck2_in)", "v(txd)", "v(pad_rx)", "v(vmid)", "v(ampout)", "v(aggressor1_src)", "v(aggressor2_src)"]
    stop = launch_nominal(PATTERN_BITS) + 50e-12
    return body, vectors, stop


def latency_words():
    """(ck2 edge, launch, edge sense) of every pattern word whose first bit differs from the bit before it.

    The first word of the run is left out, because nothing was launched before it.
    """
    stream = victim_stream()
    words = []
    for bit in range(8, len(stream), 8):
        if stream[bit] != stream[bit - 1]:
            word = bit // 8
            words.append((lane.CLOCK_ORIGIN + word * lane.WORD, lane.launch_time(bit),
                          "rise" if stream[bit] else "fall"))
    return words


# Measurements on the data-path run

def nearest_crossing(time, value, level, edge, instant, reach):
    """The crossing of `level` in the sense `edge` nearest to `instant`, no further than `reach`."""
    found = measure.crossings(time, value, level, edge)
    if found.size == 0:
        raise MeasureError(f"no {edge} crossing near {instant * 1e12:.1f} ps")
    best = found[np.argmin(np.abs(found - instant))]
    if abs(best - instant) > reach:
        raise MeasureError(f"no {edge} crossing within {reach * 1e12:.1f} ps of {instant * 1e12:.1f} ps")
    return best


def tx_latency(time, ck2, txd, vdd, words):
    """Mean delay from the ck2 edge that opens a word's cycle to the launch of its first bit."""
    if not words:
        raise MeasureError("no word starts with a transition")
    delays = []
    for clock, launch, edge in words:
        clock_edge = nearest_crossing(time, ck2, vdd / 2, "rise", clock, UI)
        launch_edge = nearest_crossing(time, txd, vdd / 2, edge, launch, 1.5 * UI)
        delays.append(launch_edge - clock_edge)
    return float(np.mean(delays)), np.array(delays)


def tx_short_run_shift(time, txd, vdd):
    """(short-run shift, rise less fall) at txd from the isolated 1 and the isolated 0, in s.

    These are the bits the victim pulse is made of. Each opens with an edge
    after a long run and closes with one after a one-bit run. The short-run
    shift is how much later than one UI after the opening edge the closing
    one leaves, so an isolated bit is one UI plus the shift wide. Rise less
    fall is the delay of a rising launch less that of a falling one, which
    lengthens the isolated 0 and shortens the isolated 1.
    """
    reach = UI / 2
    one_rise = nearest_crossing(time, txd, vdd / 2, "rise", launch_nominal(ISOLATED_ONE), reach)
    one_fall = nearest_crossing(time, txd, vdd / 2, "fall", launch_nominal(ISOLATED_ONE + 1), reach)
    zero_fall = nearest_crossing(time, txd, vdd / 2, "fall", launch_nominal(ISOLATED_ZERO), reach)
    zero_rise = nearest_crossing(time, txd, vdd / 2, "rise", launch_nominal(ISOLATED_ZERO + 1), reach)
    one_width = one_fall - one_rise
    zero_width = zero_rise - zero_fall
    return (one_width + zero_width) / 2 - UI, (zero_width - one_width) / 2


def pulse_after(time, signal, start, sign=1, samples=PULSE_SAMPLES):
    """`signal` less its level, on the UI/16 grid from `start`, times `sign`.

    The level is the line fitted to the spans before the start and at the
    end of the window. A span that is not straight means the signal was not
    quiet there, and raises.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    spans = [start + np.linspace(low, high, 32) for low, high in BASELINE_SPANS]
    grid = start + np.arange(samples) * STEP
    if spans[0][0] < time[0] or max(spans[1][-1], grid[-1]) > time[-1]:
        raise MeasureError(f"the pulse from {start * 1e12:.1f} ps reaches outside the waveform")
    instants = np.concatenate(spans)
    level = np.interp(instants, time, signal)
    slope, offset = np.polyfit(instants - start, level, 1)
    error = level - (offset + slope * (instants - start))
    for part, name in ((error[:32], "before"), (error[32:], "at the end of")):
        noise = np.sqrt(np.mean(part ** 2))
        if noise > BASELINE_NOISE:
            raise MeasureError(f"the signal is not quiet {name} the pulse from {start * 1e12:.1f} ps "
                               f"({noise * 1e3:.2f} mV rms)")
    return sign * (np.interp(grid, time, signal) - (offset + slope * (grid - start)))


def first_crossing_after(time, value, level, edge, instant, reach):
    found = measure.crossings(time, value, level, edge)
    later = found[(found > instant) & (found <= instant + reach)]
    if later.size == 0:
        raise MeasureError(f"no {edge} crossing within {reach * 1e12:.1f} ps after {instant * 1e12:.1f} ps")
    return later[0]


def data_figures(waves, vdd):
    """tx_latency, the three pulses and t_data from the data-path run, in s and V; vdd as the deck took it.

    Its thresholds are all on TX-die nodes (ck2_in, txd, the aggressor
    sources) and take the TX level.
    """
    vdd_tx, _ = lane.die_levels(vdd)
    time = waves["time"]
    pad = waves["v(pad_rx)"] - waves["v(vmid)"]
    latency, _ = tx_latency(time, waves["v(ck2_in)"], waves["v(txd)"], vdd_tx, latency_words())
    short_run_shift, rise_less_fall = tx_short_run_shift(time, waves["v(txd)"], vdd_tx)

    one = nearest_crossing(time, waves["v(txd)"], vdd_tx / 2, "rise", launch_nominal(ISOLATED_ONE), 1.5 * UI)
    zero = nearest_crossing(time, waves["v(txd)"], vdd_tx / 2, "fall", launch_nominal(ISOLATED_ZERO), 1.5 * UI)
    victim = (pulse_after(time, pad, one) + pulse_after(time, pad, zero, sign=-1)) / 2

    aggressors = []
    for index, bit in enumerate(AGGRESSOR_STARTS):
        source = waves[f"v(aggressor{index + 1}_src)"]
        start = nearest_crossing(time, source, vdd_tx / 2, "rise", launch_nominal(bit), UI / 2)
        aggressors.append(pulse_after(time, pad, start))

    # t_data on the first edge of the run of ones, the isolated 1 for comparison.
    # After the run of zeros ref stands 40 to 50 mV above the middle of the
    # output's settled levels, which would take 3 ps off the crossing, so the
    # crossing is taken against that middle, where ref sits under balanced
    # data and where the model places its own. The amplifier inverts, so a
    # rising pad takes ampout down.
    ampout = waves["v(ampout)"]
    edge = nearest_crossing(time, waves["v(txd)"], vdd_tx / 2, "rise", launch_nominal(RISING_EDGE), 1.5 * UI)
    high = np.interp(edge, time, ampout)
    low = np.interp(edge + (WINDOW_BITS - 0.5) * UI, time, ampout)
    if not high > low:
        raise MeasureError("the amplifier output does not fall on a rising data edge")
    delays = [first_crossing_after(time, ampout, (high + low) / 2, "fall", launch, 6 * UI) - launch
              for launch in (edge, one)]
    return {
        "tx_latency": latency,
        "tx_short_run_shift": short_run_shift,
        "tx_rise_less_fall": rise_less_fall,
        "pulse_victim": victim,
        "pulse_aggressor1": aggressors[0],
        "pulse_aggressor2": aggressors[1],
        "t_data": delays[0],
        "t_data_isolated": delays[1],
        "fit_window": (one - 2 * UI, zero + WINDOW_BITS * UI),
    }


# Amplifier curve

def amp_curve_deck(rest, supply="{vdd}"):
    body = f"""
Vsupply vdd 0 {supply}
Vpad pad 0 dc {rest:.6f}
Xterm pad vmid vdd 0 rx_term
Xamp1 pad amp1 vdd 0 rx_amp_in
Xamp2 amp1 amp2 vdd 0 rx_amp_mid
Xamp3 amp2 ampout vdd 0 rx_amp_out
Xvref ampout ref vdd 0 rx_vref
"""
    step = 2 * CURVE_SPAN / (CURVE_POINTS - 1)
    return body, ("Vpad", rest - CURVE_SPAN, rest + CURVE_SPAN, step)


def dc_sweep(setup, name, body, sweep, vectors):
    """One DC sweep (source, start, stop, step); returns {'sweep': ..., vector: ...}. Any failure raises."""
    source, start, stop, step = sweep
    data = setup["dir"] / f"{name}.data"
    if data.exists():
        data.unlink()
    text = f"""* {name}
{spice.includes(setup)}
{body}
.control
set wr_singlescale
dc {source} {start:.6f} {stop:.6f} {step:.6f}
wrdata {data} {' '.join(vectors)}
echo RUN_DONE
quit
.endc
.end
"""
    spice._run(setup, name, text, "RUN_DONE")
    waves = spice.read_single(data, vectors)
    waves["sweep"] = waves.pop("time")
    return waves


def amp_curve(sweep, out, rest):
    """Input (pad less the rest level) and output in data sense, both in mV, from a DC sweep."""
    sweep = np.asarray(sweep, dtype=float)
    out = np.asarray(out, dtype=float)
    if sweep.size != CURVE_POINTS or out.size != CURVE_POINTS:
        raise MeasureError(f"the amplifier sweep has {sweep.size} points, expected {CURVE_POINTS}")
    inputs = sweep - rest
    if np.any(np.diff(inputs) <= 0):
        raise MeasureError("the amplifier sweep does not rise")
    centre = int(np.argmin(np.abs(inputs)))
    if abs(inputs[centre]) > 1e-6:
        raise MeasureError("the amplifier sweep has no point at the rest level")
    outputs = out[centre] - out
    if not outputs[-1] > outputs[0]:
        raise MeasureError("the amplifier output does not fall as the pad rises")
    return inputs * 1e3, outputs * 1e3, out[centre]


# Amplifier pole

def one_pole(values, step, tau):
    """Unit-gain one-pole low-pass of a uniformly sampled signal, started settled."""
    decay = math.exp(-step / tau)
    result = np.empty_like(values)
    state = values[0]
    for index, value in enumerate(values):
        state = value + decay * (state - value)
        result[index] = state
    return result


def fit_pole(time, pad, out, curve_in, curve_out, window):
    """Time constant, delay, offset and rms residual of out ~ pole(curve(pad)) delayed.

    pad and out are in the curve's units; the fit spans `window` (start,
    stop). The delay is a free parameter because the model places its own
    crossing at t_data.
    """
    start, stop = window
    lead = int(round(FIT_DELAY / FIT_STEP))
    grid = start + np.arange(-lead, int((stop - start) / FIT_STEP)) * FIT_STEP
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasureError("the pole fit window reaches outside the waveform")
    shaped = np.interp(np.interp(grid, time, pad), curve_in, curve_out)
    target = np.interp(grid[lead:], time, out)

    count = target.size
    target_mean = target.mean()
    target_square = np.mean(target ** 2)

    def residual(tau):
        # window j of the filtered signal is the model delayed by (lead - j) steps
        filtered = one_pole(shaped, FIT_STEP, tau)
        sums = np.convolve(filtered, np.ones(count), "valid")
        squares = np.convolve(filtered ** 2, np.ones(count), "valid")
        cross = np.correlate(filtered, target, "valid")
        offsets = target_mean - sums / count
        spread = np.sqrt(np.maximum(target_square - 2 * cross / count + squares / count - offsets ** 2, 0.0))
        best = int(np.argmin(spread))
        return spread[best], (lead - best) * FIT_STEP, offsets[best]

    scores = [residual(tau)[0] for tau in FIT_TAUS]
    best = int(np.argmin(scores))
    if best in (0, len(FIT_TAUS) - 1):
        raise MeasureError(f"the best pole lies at the end of the searched range ({FIT_TAUS[best] * 1e12:.1f} ps)")

    # golden section between the neighbours of the best grid point, in log tau
    low, high = math.log(FIT_TAUS[best - 1]), math.log(FIT_TAUS[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(16):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if residual(math.exp(left))[0] < residual(math.exp(right))[0]:
            high = right
        else:
            low = left
    tau = math.exp((low + high) / 2)
    error, delay, offset = residual(tau)
    return tau, delay, offset, error


# rx_vref time constant from the netlist

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[+-]?\d+)?|\.\d+(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)


def spice_value(text, names):
    """Value of a SPICE number or a {...} expression of numbers and the given parameters."""
    expression = text.strip()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]

    def number(match):
        value = float(match.group(1))
        if match.group(2):
            value *= SUFFIXES[match.group(2).lower()]
        return repr(value)

    python = NUMBER.sub(number, expression)
    try:
        tree = ast.parse(python, mode="eval")
    except SyntaxError:
        raise MeasureError(f"cannot read the value '{text}'") from None
    allowed = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Add, ast.Sub, ast.Mult, ast.Div, ast.USub, ast.UAdd,
               ast.Constant, ast.Name, ast.Load)
    for node in ast.walk(tree):
        if not isinstance(node, allowed):
            raise MeasureError(f"cannot read the value '{text}'")
        if isinstance(node, ast.Name) and node.id not in names:
            raise MeasureError(f"unknown parameter '{node.id}' in '{text}'")
    return float(eval(compile(tree, "value", "eval"), {"__builtins__": {}}, dict(names)))


def subcircuit(text, name):
    """Element lines of one .subckt, continuation lines joined."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            inside, found = True, True
            lines.append(line)
        elif inside and fields[0].lower() == ".ends":
            return lines
        elif inside and line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif inside:
            lines.append(line)
    raise MeasureError(f"no complete subcircuit {name}" if found else f"no subcircuit {name}")


def vref_tau(netlist_text, scales):
    """R times C of rx_vref: its one resistor from in to ref, and every capacitor from ref to ground."""
    lines = subcircuit(netlist_text, "rx_vref")
    ports = lines[0].split()[2:]
    if len(ports) != 4:
        raise MeasureError("rx_vref does not have the ports in, ref, vdd and vss")
    source, node, ground = ports[0], ports[1], {ports[3], "0"}
    resistors, capacitance = [], 0.0
    for line in lines[1:]:
        fields = line.split(None, 3)
        if len(fields) < 4:
            raise MeasureError(f"cannot read '{line}' in rx_vref")
        kind, ends, value = fields[0][0].upper(), {fields[1], fields[2]}, spice_value(fields[3], scales)
        if kind == "R" and ends == {source, node}:
            resistors.append(value)
        elif kind == "C" and node in ends and ends - {node} <= ground:
            capacitance += value
        elif kind in "RC":
            raise MeasureError(f"rx_vref element '{line}' is neither the mean resistor nor a capacitor on ref")
    if len(resistors) != 1 or not (resistors[0] > 0 and capacitance > 0):
        raise MeasureError(f"rx_vref has {len(resistors)} resistors from in to ref, expected one, "
                           f"and {capacitance:.3g} F on ref")
    return resistors[0] * capacitance


# Stated insertions

def stated_insertions(process, vdd, temp):
    """The stated clock-tree figures for a corner; a point that none covers raises."""
    if math.isclose(vdd, TRAINING_POINT[0], abs_tol=1e-6) and math.isclose(temp, TRAINING_POINT[1], abs_tol=1e-6):
        lane_clock = sum(LANE_CLOCK_INSERTION_PS.values()) / len(LANE_CLOCK_INSERTION_PS)
    elif process in LANE_CLOCK_INSERTION_PS:
        lane_clock = LANE_CLOCK_INSERTION_PS[process]
    else:
        raise ParameterError(f"no lane-clock insertion is stated for process '{process}' at {vdd:g} V and {temp:g} C")
    return {"lane_clock_insertion_ps": lane_clock, "ser_less_word_insertion_ps": SER_LESS_WORD_INSERTION_PS}


# Parameter file

def check_params(params):
    """Every name once, arrays of their lengths, finite values, the constants; returns float arrays."""
    unknown = sorted(set(params) - set(PARAMETERS))
    missing = [name for name in PARAMETERS if name not in params]
    if unknown:
        raise ParameterError(f"unknown parameters: {', '.join(unknown)}")
    if missing:
        raise ParameterError(f"missing parameters: {', '.join(missing)}")
    checked = {}
    for name, count in PARAMETERS.items():
        try:
            values = np.asarray(params[name], dtype=float).ravel()
        except (TypeError, ValueError):
            raise ParameterError(f"{name} is not a number or a list of numbers") from None
        if count is not None and values.size != count:
            raise ParameterError(f"{name} has {values.size} values, expected {count}")
        if not np.all(np.isfinite(values)):
            raise ParameterError(f"{name} has a value that is not finite")
        checked[name] = values
    curve_in, curve_out = checked["amp_curve_in_mv"], checked["amp_curve_out_mv"]
    if curve_in.size < 2 or curve_in.size != curve_out.size:
        raise ParameterError(f"the amplifier curve has {curve_in.size} inputs and {curve_out.size} outputs")
    if np.any(np.diff(curve_in) <= 0):
        raise ParameterError("amp_curve_in_mv does not rise")
    for name, value in CONSTANTS.items():
        if abs(checked[name][0] - value) > 1e-6:
            raise ParameterError(f"{name} is {checked[name][0]}, not {value}")
    for name in STATED_NAMES:
        if checked[name][0] < 0:
            raise ParameterError(f"{name} is {checked[name][0]}, a negative insertion")
    if abs(checked["tx_short_run_shift_ps"][0]) >= SHORT_RUN_SHIFT_LIMIT * 1e12:
        raise ParameterError(f"tx_short_run_shift_ps is {checked['tx_short_run_shift_ps'][0]}, "
                             f"beyond a quarter UI ({SHORT_RUN_SHIFT_LIMIT * 1e12:g} ps)")
    return checked


def write_params(path, params, comment, notes=()):
    """The parameter file: the comment line first, then one line a name, then notes as comments."""
    checked = check_params(params)
    if "\n" in comment or not comment.strip():
        raise ParameterError("the first comment must be one line")
    lines = [f"# {comment}"]
    for name, values in checked.items():
        lines.append(f"{name} = " + " ".join(f"{value:.6f}" for value in values))
    lines += [f"# {note}" for note in notes]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_params(path):
    """Parameters of a file written by write_params: a float for one value, an array for more."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from None
    lines = text.splitlines()
    if not lines or not lines[0].startswith("#"):
        raise ParameterError(f"{path}: the first line is not a comment")
    params = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        name, separator, values = line.partition(" = ")
        name = name.strip()
        if not separator or not name or " " in name:
            raise ParameterError(f"{path}:{number}: cannot read '{line[:60]}'")
        if name in params:
            raise ParameterError(f"{path}:{number}: {name} given twice")
        try:
            params[name] = [float(field) for field in values.split()]
        except ValueError:
            raise ParameterError(f"{path}:{number}: not a number in '{line[:60]}'") from None
    checked = check_params(params)
    return {name: float(values[0]) if PARAMETERS[name] == 1 else values for name, values in checked.items()}


# The whole characterisation

def corner_comment(setup):
    vdd_tx, vdd_rx = spice.die_levels(setup)
    split = "" if vdd_tx == vdd_rx == setup["vdd"] else f", TX die at {vdd_tx:g} V, RX die at {vdd_rx:g} V"
    return (f"made by benches/characterise.py at corner {setup['name']} (process {setup['process'] or 'unnamed'}, "
            f"{setup['vdd']:g} V, {setup['temp']:g} C, rscale {setup['rscale']:g}, cscale {setup['cscale']:g}), "
            f"wire load {setup['wire']:g}{split}")


def characterise_data(setup, rest, report):
    """The data side's parameters; adds the pole fit and each run's CPU seconds to `report`."""
    levels = spice.die_levels(setup)

    before = spice.cpu_seconds()
    body, sweep = amp_curve_deck(rest, spice.supply_text(setup, "rx"))
    waves = dc_sweep(setup, "amp_curve", body, sweep, ["v(ampout)"])
    curve_in, curve_out, out_rest = amp_curve(waves["sweep"], waves["v(ampout)"], rest)
    report["cpu_amp_curve_s"] = spice.cpu_seconds() - before

    before = spice.cpu_seconds()
    body, vectors, stop = data_path_deck(levels, rest)
    # Steps of at most 2 ps kept t_data within 0.2 ps and the victim pulse
    # within 6 mV of a run at 0.5 ps, for 40% of its CPU time. At 4 ps t_data
    # moved by 0.9 ps and the pulse edge by 17 mV.
    waves = spice.transient(setup, "data_path", body, vectors, stop, step="2p", parents=PARENTS)
    report["cpu_data_path_s"] = spice.cpu_seconds() - before
    figures = data_figures(waves, levels)

    time = waves["time"]
    pad = (waves["v(pad_rx)"] - rest) * 1e3
    out = (out_rest - waves["v(ampout)"]) * 1e3
    tau, delay, offset, residual = fit_pole(time, pad, out, curve_in, curve_out, figures["fit_window"])
    report.update({"amp_pole_delay_ps": delay * 1e12, "amp_pole_offset_mv": offset,
                   "amp_pole_residual_mv": residual, "t_data_isolated_ps": figures["t_data_isolated"] * 1e12,
                   "tx_rise_less_fall_ps": figures["tx_rise_less_fall"] * 1e12})

    scales = {"rscale": setup["rscale"], "cscale": setup["cscale"], "wire": setup["wire"]}
    try:
        netlist = Path(setup["netlist"]).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the netlist: {error}") from None
    return {
        "tx_latency_ps": figures["tx_latency"] * 1e12,
        "tx_short_run_shift_ps": figures["tx_short_run_shift"] * 1e12,
        "pulse_victim_mv": figures["pulse_victim"] * 1e3,
        "pulse_aggressor1_mv": figures["pulse_aggressor1"] * 1e3,
        "pulse_aggressor2_mv": figures["pulse_aggressor2"] * 1e3,
        "amp_curve_in_mv": curve_in,
        "amp_curve_out_mv": curve_out,
        "amp_pole_ps": tau * 1e12,
        "t_data_ps": figures["t_data"] * 1e12,
        "vref_tau_ps": vref_tau(netlist, scales) * 1e12,
    }


def characterise(setup, report=None):
    """Characterise every block at this corner and wire load; returns the path of params.txt in the run folder."""
    try:
        from clock_char import characterise_clock
    except ImportError as error:
        raise ParameterError(f"the clock characterisation cannot be loaded: {error}") from None

    report = {} if report is None else report
    before = spice.cpu_seconds()
    rest = lane.trip_point(setup)
    report["rest_level_v"] = rest
    report["cpu_rest_level_s"] = spice.cpu_seconds() - before

    params = dict(CONSTANTS)
    params.update(characterise_data(setup, rest, report))
    before = spice.cpu_seconds()
    clock = characterise_clock(setup, rest)
    report["cpu_clock_s"] = spice.cpu_seconds() - before
    if set(clock) != set(CLOCK_NAMES):
        raise ParameterError(f"the clock characterisation gave {', '.join(sorted(clock))}, "
                             f"expected {', '.join(CLOCK_NAMES)}")
    params.update(clock)
    params.update(stated_insertions(setup["process"], setup["vdd"], setup["temp"]))
    report["cpu_s"] = spice.cpu_seconds()
    notes = [f"{name} = {value:.4g}" for name, value in report.items()]
    return write_params(setup["dir"] / "params.txt", params, corner_comment(setup), notes)


def main():
    setup = spice.corner_setup()
    report = {}
    path = characterise(setup, report)
    for name, value in read_params(path).items():
        if isinstance(value, float):
            print(f"{name} = {value:.6g}")
    for name, value in report.items():
        if name != "cpu_s":
            print(f"{name} = {value:.4g}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SpiceError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        sys.exit(1)
