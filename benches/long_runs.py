#!/usr/bin/env python3
"""Long-run bench: the worst stretch of lane 0's scrambled constant stream through the transistor lane."""

import math
import resource
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit
from scipy.signal import lfilter

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import clock_char  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import patterns  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

UI = lane.UI

# Scrambler of rtl/scrambler.sv: s[n] = s[n-2] ^ s[n-5] ^ s[n-8] ^ s[n-16] ^ s[n-21] ^ s[n-23]
SCRAMBLER_ORDER = 23
SCRAMBLER_LAGS = (2, 5, 8, 16, 21, 23)
SCRAMBLER_PERIOD = (1 << SCRAMBLER_ORDER) - 1

# A sequence of this recurrence also obeys it with every lag doubled, so
# after the first 23 << 10 bits it is built 2048 bits at a time.
DOUBLINGS = 10

# Lane stream: the preamble, the stretch that ends with the first bit after
# the worst run, then PRBS7
STRETCH_BITS = 300
PRBS_BITS = 16
PREAMBLE_BITS = lane.PREAMBLE_BITS
TAIL_BITS = lane.TAIL_BITS

# vref's reference is the amplifier output's mean over the preamble's last
# 16 bits, four whole periods of 1100 with vmid still at rest.
BALANCED_BITS = 16

# vmid step run: the data driver holds 1, then 0, from a line at rest
VMID_HOLD = 20e-9
VMID_FIT_SKIP = 0.5e-9


class BenchError(Exception):
    pass


# Scrambled constant stream

def scrambler_seed(lane_index):
    """Lane seed of khodie_pkg::scrambler_seed."""
    return (0x7FFFFF ^ (lane_index * 0x01A2B3)) & 0x7FFFFF


def scrambler_bits(seed, count):
    """The scrambler's mask bits in wire order from a load with `seed`.

    Seed bit j is s[j], and the first word's mask bit i, which leaves first
    at i = 0, is s[23 + i].
    """
    if not 0 < seed < (1 << SCRAMBLER_ORDER):
        raise ValueError(f"scrambler seed {seed:#x} is not a nonzero 23-bit value")
    if count < 0:
        raise ValueError(f"negative bit count {count}")
    total = count + SCRAMBLER_ORDER
    bits = np.zeros(total, dtype=np.uint8)
    bits[:SCRAMBLER_ORDER] = [(seed >> j) & 1 for j in range(SCRAMBLER_ORDER)]

    lags = [lag << DOUBLINGS for lag in SCRAMBLER_LAGS]
    head = min(max(lags), total)
    values = bits[:head].tolist()
    for n in range(SCRAMBLER_ORDER, head):
        values[n] = values[n - 2] ^ values[n - 5] ^ values[n - 8] ^ values[n - 16] ^ values[n - 21] ^ values[n - 23]
    bits[:head] = values

    block = min(lags)
    for n in range(head, total, block):
        size = min(block, total - n)
        word = np.zeros(size, dtype=np.uint8)
        for lag in lags:
            word ^= bits[n - lag:n - lag + size]
        bits[n:n + size] = word
    return bits[SCRAMBLER_ORDER:].astype(int)


def constant_stream(seed, idle):
    """One whole period on the wire while the lane sends idle words of all `idle` (0 or 1)."""
    if idle not in (0, 1):
        raise ValueError(f"idle words are all 0 or all 1, not {idle}")
    return scrambler_bits(seed, SCRAMBLER_PERIOD) ^ idle


# Filters at one sample a bit

def first_order(values, tau_bits, start=0.0):
    """One-pole low-pass, y[n] = y[n-1] + (x[n] - y[n-1]) (1 - exp(-1 / tau)), with y[-1] = start."""
    if not tau_bits > 0:
        raise MeasureError(f"time constant {tau_bits} bits is not positive")
    values = np.asarray(values, dtype=float)
    decay = math.exp(-1.0 / tau_bits)
    result, _ = lfilter([1 - decay], [1, -decay], values, zi=[decay * start])
    return result


def periodic_first_order(values, tau_bits):
    """The same filter in its steady state over a periodic input of one period."""
    values = np.asarray(values, dtype=float)
    first = first_order(values, tau_bits)
    return first_order(values, tau_bits, start=first[-1] / -math.expm1(-values.size / tau_bits))


def before_each(filtered, periodic):
    """A filter's state at the start of each bit, which the bit itself has not moved yet."""
    start = filtered[-1] if periodic else 0.0
    return np.concatenate([[start], filtered[:-1]])


# Worst point

def stream_margins(bits, figures, periodic=True):
    """Estimated sampler margin of each bit, in its own sense, with vref and vmid filtered over the stream.

    figures holds cursors_mv (the victim pulse at the pad from its peak,
    one a UI), curve_in_mv and curve_out_mv (the
    amplifier's DC transfer), vref_tau_bits, vmid_tau_bits, vmid_high_mv and
    vmid_low_mv (vmid's settled move under a run of ones and of zeros) and
    pad_share (the share of a vmid move that the amplifier input sees).
    Returns margin, amplifier output, vref and vmid per bit, in mV.

    Each bit is taken at the pulse peak and the amplifier's pole is left
    out, so a bit just after a transition reads high by about 15 mV at
    ss_hot. The estimate ranks the bits, and the lane run measures them.
    """
    bits = np.asarray(bits, dtype=int)
    filtered = periodic_first_order if periodic else first_order
    symbols = np.where(bits == 1, 0.5, -0.5)
    taps = np.asarray(figures["cursors_mv"], dtype=float)
    lead = symbols[symbols.size - taps.size + 1:] if periodic and taps.size > 1 else np.zeros(0)
    pad = lfilter(taps, [1.0], np.concatenate([lead, symbols]))[lead.size:]
    vmid = filtered(np.where(bits == 1, figures["vmid_high_mv"], -figures["vmid_low_mv"]), figures["vmid_tau_bits"])
    vmid = before_each(vmid, periodic)
    output = np.interp(pad + figures["pad_share"] * vmid, figures["curve_in_mv"], figures["curve_out_mv"])
    vref = before_each(filtered(output, figures["vref_tau_bits"]), periodic)
    margin = np.where(bits == 1, 1.0, -1.0) * (output - vref)
    return {"margin": margin, "output": output, "vref": vref, "vmid": vmid}


def worst_point(bits, figures, periodic=True):
    """The first bit after a run whose estimated margin is least, with its filtered figures."""
    bits = np.asarray(bits, dtype=int)
    estimate = stream_margins(bits, figures, periodic)
    after_run = np.flatnonzero(bits[1:] != bits[:-1]) + 1
    if after_run.size == 0:
        raise MeasureError("the stream holds no run that ends")
    index = int(after_run[np.argmin(estimate["margin"][after_run])])

    # run length, counted back from the bit before the worst one
    level = bits[index - 1]
    start = index - 1
    while start > 0 and bits[start - 1] == level:
        start -= 1
    settled = abs(np.interp(0.5 * np.sum(figures["cursors_mv"]), figures["curve_in_mv"], figures["curve_out_mv"]))
    run_sense = 1.0 if level == 1 else -1.0
    return {
        "index": index,
        "run_bits": index - start,
        "run_level": int(level),
        "margin_mv": float(estimate["margin"][index]),
        "vref_mv": float(estimate["vref"][index]),
        "vref_share": float(run_sense * estimate["vref"][index] / settled),
        "vmid_mv": float(estimate["vmid"][index]),
        "output_mv": float(estimate["output"][index]),
    }


def stretch(bits, index, count=STRETCH_BITS):
    """The `count` bits of a periodic stream that end with bits[index]."""
    bits = np.asarray(bits, dtype=int)
    return np.take(bits, np.arange(index - count + 1, index + 1), mode="wrap")


def search(seed, figures):
    """Worst point over both idle polarities; returns (idle, worst figures, stretch bits)."""
    results = []
    for idle in (0, 1):
        bits = constant_stream(seed, idle)
        found = worst_point(bits, figures)
        results.append((found["margin_mv"], idle, found, stretch(bits, found["index"])))
    _, idle, found, bits = min(results, key=lambda result: result[0])
    return idle, found, bits


def cursors(pulse_mv, step=16):
    """The pulse one UI apart from its peak: main cursor, then the post cursors."""
    pulse_mv = np.asarray(pulse_mv, dtype=float)
    if pulse_mv.size < 2 * step or not np.all(np.isfinite(pulse_mv)):
        raise MeasureError("the victim pulse is missing or too short")
    peak = int(np.argmax(pulse_mv))
    if pulse_mv[peak] <= 0:
        raise MeasureError("the victim pulse has no positive peak")
    return pulse_mv[peak::step]


# vmid step

def vmid_deck(vdd, rest):
    """Data driver at code 111 into the channel and rx_term, its input at 1 and then at 0."""
    half_edge = lane.EDGE / 2
    source = (f"Vin in_src 0 pwl(0 {vdd} {(VMID_HOLD - half_edge) * 1e12:.1f}p {vdd} "
              f"{(VMID_HOLD + half_edge) * 1e12:.1f}p 0)\nRin in_src in {lane.SOURCE_OHMS}")
    body = f"""
{lane.supplies(vdd, ['vdd_tx', 'vdd_rx'])}
{source}
Vz z 0 {vdd}
Vmidrail midrail 0 {vdd / 2}
Xpad_a1 a1in 0 pad
Xpad_a1o a1out 0 pad
Xpad_a2 a2in 0 pad
Xpad_a2o a2out 0 pad
Ra1i a1in midrail 50
Ra2i a2in midrail 50
Ra1o a1out midrail 50
Ra2o a2out midrail 50
Xdrv in z z z pad_tx vdd_tx 0 tx_driver
Xpad_tx pad_tx 0 pad
Xch pad_tx pad_rx a1in a1out a2in a2out 0 channel
Xpad_rx pad_rx 0 pad
Xterm pad_rx vmid vdd_rx 0 rx_term
Xamp1 pad_rx amp1 vdd_rx 0 rx_amp_in
{lane.initial_conditions("", {**dict.fromkeys(["pad_tx", "pad_rx", "vmid", "amp1"], rest),
                              **dict.fromkeys(["a1in", "a1out", "a2in", "a2out"], vdd / 2)},
                         {"xch": {"v": rest, "a1": vdd / 2, "a2": vdd / 2}})}
"""
    return body, ["v(vmid)", "v(pad_rx)"], 2 * VMID_HOLD


def settling(time, value, start, stop):
    """Final value and time constant of value = final + (initial - final) exp(-(t - start) / tau) on (start, stop]."""
    span = (time > start + VMID_FIT_SKIP) & (time <= stop)
    if np.count_nonzero(span) < 20:
        raise MeasureError(f"too few points to fit vmid from {start * 1e9:.1f} ns")
    t, v = time[span] - start, value[span]

    def model_curve(t, final, amplitude, tau):
        return final + amplitude * np.exp(-t / tau)

    guess = (v[-1], v[0] - v[-1], (stop - start) / 5)
    try:
        (final, amplitude, tau), _ = curve_fit(model_curve, t, v, p0=guess, maxfev=2000)
    except RuntimeError:
        raise MeasureError(f"vmid does not settle like one pole from {start * 1e9:.1f} ns") from None
    residual = np.sqrt(np.mean((model_curve(t, final, amplitude, tau) - v) ** 2))
    if not 0 < tau < stop - start or residual > 0.05 * abs(amplitude):
        raise MeasureError(f"vmid fit from {start * 1e9:.1f} ns: tau {tau * 1e9:.2f} ns, "
                           f"residual {residual * 1e3:.2f} mV")
    return final, tau


def vmid_figures(waves, vdd, rest):
    """vmid's settled moves and time constant, and the share of a vmid move that reaches the pad."""
    time, vmid, pad = waves["time"], waves["v(vmid)"], waves["v(pad_rx)"]
    high, tau_high = settling(time, vmid, 0.0, VMID_HOLD)
    low, tau_low = settling(time, vmid, VMID_HOLD, 2 * VMID_HOLD)
    if not low < rest < high:
        raise MeasureError(f"vmid settles at {high:.4f} V and {low:.4f} V, not about the rest level {rest:.4f} V")

    # pad less vmid against the driven level less vmid, at the end of each hold
    shares = []
    for instant, level in ((VMID_HOLD, vdd), (2 * VMID_HOLD, 0.0)):
        pad_end, vmid_end = np.interp(instant - 0.1e-9, time, pad), np.interp(instant - 0.1e-9, time, vmid)
        shares.append((pad_end - vmid_end) / (level - vmid_end))
    return {
        "vmid_high_mv": (high - rest) * 1e3,
        "vmid_low_mv": (rest - low) * 1e3,
        "vmid_tau_ps": 0.5 * (tau_high + tau_low) * 1e12,
        "vmid_tau_high_ps": tau_high * 1e12,
        "vmid_tau_low_ps": tau_low * 1e12,
        "pad_share": 1.0 - float(np.mean(shares)),
    }


def search_figures(params, vmid):
    """The search's figures from the characterisation's parameters and the vmid step."""
    return {
        "cursors_mv": cursors(params["pulse_victim_mv"]),
        "curve_in_mv": np.asarray(params["amp_curve_in_mv"], dtype=float),
        "curve_out_mv": np.asarray(params["amp_curve_out_mv"], dtype=float),
        "vref_tau_bits": params["vref_tau_ps"] * 1e-12 / UI,
        "vmid_tau_bits": vmid["vmid_tau_ps"] * 1e-12 / UI,
        "vmid_high_mv": vmid["vmid_high_mv"],
        "vmid_low_mv": vmid["vmid_low_mv"],
        "pad_share": vmid["pad_share"],
    }


# Transistor lane

def long_run_stream(stretch_bits, prbs_bits=PRBS_BITS):
    """Idle words, the preamble, the stretch, PRBS7 and the tail; returns (stream, compared bits)."""
    sent = np.concatenate([np.asarray(stretch_bits, dtype=int),
                           patterns.prbs7(prbs_bits + TAIL_BITS, lane.SEEDS["victim"])])
    stream = np.concatenate([np.zeros(lane.START_WORDS * 8, dtype=int), patterns.balanced(PREAMBLE_BITS), sent])
    stream = np.concatenate([stream, np.zeros(-len(stream) % 8, dtype=int)])
    return stream, sent


def sampler_edges(waves, vdd, first, count):
    """The sampler clock crossing that decides each of `count` bits whose first starts at `first` on the amplifier output.

    A bit is decided by the even (clk) or odd (clkb) rising edge that falls
    inside it; a bit with none or two raises.
    """
    time = waves["time"]
    edges = np.sort(np.concatenate([measure.crossings(time, waves[clock], vdd / 2, "rise")
                                    for clock in ("v(xlane.clk)", "v(xlane.clkb)")]))
    slots = np.floor((edges - first) / UI).astype(int)
    instants = np.full(count, np.nan)
    for slot, edge in zip(slots, edges):
        if 0 <= slot < count:
            if not np.isnan(instants[slot]):
                raise MeasureError(f"two sampler edges in bit {slot}")
            instants[slot] = edge
    missing = np.flatnonzero(np.isnan(instants))
    if missing.size:
        raise MeasureError(f"no sampler edge in bit {missing[0]} of {count}")
    return instants


def margins(time, difference, bits, instants):
    """Amplifier output less vref at each sampler instant, in the sense of each bit."""
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise MeasureError("a sampler instant lies outside the waveform")
    return np.where(np.asarray(bits) == 1, 1.0, -1.0) * np.interp(instants, time, difference)


def long_run_figures(waves, vdd, rest, sent, compared, worst):
    """Bit errors, vmid, vref and the sampler margins of the lane run; worst indexes the first bit after the run."""
    time = waves["time"]
    figures = {}

    received = lane.received_words(waves, vdd)
    _, errors, compared = measure.align_bits(sent, received, compared)
    figures["bit_errors"] = errors
    figures["bits_compared"] = compared

    # the amplifier inverts
    difference = waves["v(xlane.ref)"] - waves["v(xlane.ampout)"]
    first, _ = measure.bit_grid(time, difference, sent, (lane.first_sent(), time[-1] - 200e-12), UI, compared)
    instants = sampler_edges(waves, vdd, first, compared)
    decided = margins(time, difference, sent[:compared], instants)
    figures["sampler_margin_mv"] = decided[worst] * 1e3
    figures["least_margin_mv"] = decided.min() * 1e3
    figures["least_margin_bit"] = int(np.argmin(decided))

    figures["vref_error_mv"] = vref_error(time, waves["v(xlane.ref)"], waves["v(xlane.ampout)"], first,
                                          instants[worst]) * 1e3
    vmid = waves["v(xlane.vmid)"]
    figures["vmid_wander_mv"] = wander(time, vmid, rest, first, first + compared * UI) * 1e3
    figures["vmid_move_mv"] = (np.interp(instants[worst], time, vmid) - rest) * 1e3
    return figures


def vref_error(time, ref, output, first, instant):
    """vref at `instant` less the output's mean over the BALANCED_BITS before `first`."""
    start = first - BALANCED_BITS * UI
    if start < time[0] or not first < instant <= time[-1]:
        raise MeasureError("the balanced span or the instant lies outside the waveform")
    inside = (time > start) & (time < first)
    span = np.concatenate([[start], time[inside], [first]])
    mean = np.trapezoid(np.interp(span, time, output), span) / (first - start)
    return float(np.interp(instant, time, ref) - mean)


def wander(time, signal, rest, start, stop):
    """Largest distance of `signal` from `rest` between start and stop."""
    inside = (time >= start) & (time <= stop)
    if start < time[0] or stop > time[-1] or np.count_nonzero(inside) < 2:
        raise MeasureError("the wander span lies outside the waveform")
    return float(np.max(np.abs(signal[inside] - rest)))


def own_cpu_seconds():
    """CPU seconds of this process, which the search spends and spice.cpu_seconds leaves out."""
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def train(setup, params_path):
    """The nominal training on the model; returns lane 0's code."""
    figures = model.run_harness(setup, params_path, "long_runs", dict(model.TRAININGS)[model.NOMINAL])
    if figures["status"] != "done":
        raise BenchError(f"the nominal training did not finish: {figures.get('failure', 'no reason printed')}")
    if not isinstance(figures.get("lane_code_0"), float):
        raise BenchError("the harness printed no lane_code_0")
    return int(figures["lane_code_0"]), figures


def main():
    if not model.HARNESS.exists():
        raise BenchError(f"{model.HARNESS} is missing; run 'make build' before the bench")
    setup = spice.corner_setup()
    vdd = setup["vdd"]
    report = {}
    params_path = characterise.characterise(setup, report)
    params = characterise.read_params(params_path)
    rest = report["rest_level_v"]
    parts = {"characterisation": spice.cpu_seconds()}
    print(f"rest_level_v = {rest:.4f}")
    print(f"vref_tau_ps = {params['vref_tau_ps']:.1f}")

    # vmid step at this corner
    before = spice.cpu_seconds()
    body, vectors, stop = vmid_deck(vdd, rest)
    waves = spice.transient(setup, "vmid_step", body, vectors, stop, step="10p", parents=["tx_driver"],
                            save_only=True)
    vmid = vmid_figures(waves, vdd, rest)
    parts["vmid_step"] = spice.cpu_seconds() - before
    for name, value in vmid.items():
        print(f"{name} = {value:.4g}")
    sys.stdout.flush()

    # worst point of lane 0's constant stream
    before = own_cpu_seconds()
    figures = search_figures(params, vmid)
    idle, worst, stretch_bits = search(scrambler_seed(0), figures)
    window = worst_point(stretch_bits, figures, periodic=False)
    print(f"worst_idle_words = {idle}")
    print(f"worst_bit_index = {worst['index']}")
    print(f"worst_run_bits = {worst['run_bits']}")
    print(f"worst_run_level = {worst['run_level']}")
    print(f"stretch_ones = {int(stretch_bits.sum())}")
    for name in ("margin_mv", "vref_mv", "vref_share", "vmid_mv", "output_mv"):
        print(f"estimate_{name} = {worst[name]:.4g}")
    print(f"estimate_stretch_margin_mv = {window['margin_mv']:.4g}")
    print(f"estimate_stretch_vref_share = {window['vref_share']:.4g}")
    if window["index"] != STRETCH_BITS - 1:
        print(f"# from rest, the stretch's own worst point is bit {window['index']}, not its last")
    search_seconds = own_cpu_seconds() - before
    sys.stdout.flush()

    # lane 0's code on the model
    before = spice.cpu_seconds()
    code, trained = train(setup, params_path)
    parts["training"] = spice.cpu_seconds() - before
    print(f"codes_per_ui = {trained['codes_per_ui']:.3f}")
    print(f"delay_code = {code}")
    sys.stdout.flush()

    # transistor lane
    before = spice.cpu_seconds()
    stream, sent = long_run_stream(stretch_bits)
    compared = STRETCH_BITS + PRBS_BITS
    body, vectors, stop = lane.lane_deck(vdd, code, stream, rest, clock_levels=clock_char.park_state(setup, rest))
    waves = lane.run_spice(setup, "long_runs", body, vectors, stop)
    parts["lane"] = spice.cpu_seconds() - before
    for name, value in long_run_figures(waves, vdd, rest, sent, compared, STRETCH_BITS - 1).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    for name, seconds in parts.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_search_s = {search_seconds:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    print(f"cpu_with_python_s = {spice.cpu_seconds() + own_cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.BenchError, MeasureError, spice.SpiceError, lane.BenchError) as error:
        print(f"long_runs bench failed: {error}", file=sys.stderr)
        sys.exit(1)
