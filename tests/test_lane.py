"""Tests of the lane bench's measurements in benches/lane.py."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lane  # noqa: E402
import patterns  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12
UI = lane.UI
PERIOD = 2 * UI
VDD = 0.7
EDGE = 10 * PS
STEP = 0.5 * PS


# Synthetic waveforms

def steps(time, instants, levels, initial, edge=EDGE):
    """Piecewise-linear waveform that ramps to levels[k] over `edge`, centred on instants[k]."""
    corner_times, corner_levels = [time[0]], [initial]
    level = initial
    for instant, target in zip(instants, levels):
        if instant + edge / 2 >= time[-1]:
            break
        corner_times += [instant - edge / 2, instant + edge / 2]
        corner_levels += [level, target]
        level = target
    corner_times.append(time[-1])
    corner_levels.append(level)
    return np.interp(time, corner_times, corner_levels)


def clock(time, rises, high):
    """Clock from 0 to VDD, high for `high` after each rising edge."""
    instants = np.ravel(np.column_stack([rises, np.asarray(rises) + high]))
    levels = np.tile([VDD, 0.0], len(rises))
    return steps(time, instants, levels, 0.0)


def nrz(time, bits, first, swing, shifts=None):
    """Differential-sense NRZ of +-swing, bits[n] starting at first + n * UI."""
    bits = np.asarray(bits)
    shifts = np.zeros(bits.size) if shifts is None else shifts
    boundaries = first + np.arange(bits.size) * UI + shifts
    return steps(time, boundaries, np.where(bits == 1, swing, -swing), -swing)


def random_bits(count, seed):
    return np.random.default_rng(seed).integers(0, 2, count)


# Clock path

LAUNCH_PHASE = 40 * PS
CLOCK_STOP = lane.CODE_START + 64 * lane.CODE_HOLD + 50 * PS
T_CLOCK_EVEN = (30 + 3 * np.arange(64)) * PS
T_CLOCK_ODD = T_CLOCK_EVEN + UI + 2 * PS


def code_at(instant):
    return int(np.clip((instant - lane.CODE_START) // lane.CODE_HOLD, 0, 63))


def clock_path_waves(missing_code=None):
    """clk and clkb whose delay from the launch follows the code counting up.

    The two clocks have unequal duty cycles, so a falling edge taken for a
    rising one shows in the answer.
    """
    time = np.arange(0.0, CLOCK_STOP, STEP)
    launches = np.arange(0.0, CLOCK_STOP, PERIOD) + LAUNCH_PHASE
    waves = {"time": time}
    for name, delays, high in (("v(clk)", T_CLOCK_EVEN, 0.4 * PERIOD), ("v(clkb)", T_CLOCK_ODD, 0.6 * PERIOD)):
        rises = np.array([launch + delays[code_at(launch)] for launch in launches])
        if name == "v(clk)" and missing_code is not None:
            start = lane.CODE_START + missing_code * lane.CODE_HOLD
            rises = rises[(rises <= start) | (rises > start + lane.CODE_HOLD)]
        waves[name] = clock(time, rises, high)
    return waves


def test_clock_times_per_code():
    even, odd = lane.clock_times(clock_path_waves(), VDD)
    starts = lane.CODE_START + np.arange(64) * lane.CODE_HOLD

    assert even.shape == odd.shape == (64,)
    assert np.all((even > starts) & (even <= starts + lane.CODE_HOLD))
    assert np.allclose(lane.measure.wrap(even - LAUNCH_PHASE - T_CLOCK_EVEN, PERIOD), 0, atol=0.01 * PS)
    assert np.allclose(lane.measure.wrap(odd - LAUNCH_PHASE - T_CLOCK_ODD, PERIOD), 0, atol=0.01 * PS)


def test_clock_delays_unwrap():
    even, odd = lane.clock_times(clock_path_waves(), VDD)

    assert T_CLOCK_EVEN[-1] > PERIOD
    assert np.allclose(lane.clock_delays(even, LAUNCH_PHASE), T_CLOCK_EVEN, rtol=0, atol=0.01 * PS)
    assert np.allclose(lane.clock_delays(odd, LAUNCH_PHASE), T_CLOCK_ODD, rtol=0, atol=0.01 * PS)

    # a launch phase one period later is the same phase
    later = lane.clock_delays(even, LAUNCH_PHASE + PERIOD)
    assert np.allclose(later, T_CLOCK_EVEN, rtol=0, atol=0.01 * PS)


def test_clock_times_missing_edge():
    with pytest.raises(MeasureError, match="code 17"):
        lane.clock_times(clock_path_waves(missing_code=17), VDD)


@pytest.mark.parametrize("change", ["swapped", "falling"])
def test_clock_times_edge_sense(change):
    waves = clock_path_waves()
    if change == "swapped":
        waves["v(clk)"], waves["v(clkb)"] = waves["v(clkb)"], waves["v(clk)"]
    else:
        waves["v(clk)"] = VDD - waves["v(clk)"]
        waves["v(clkb)"] = VDD - waves["v(clkb)"]
    even, odd = lane.clock_times(waves, VDD)
    even_error = lane.measure.wrap(lane.clock_delays(even, LAUNCH_PHASE) - T_CLOCK_EVEN, PERIOD)
    odd_error = lane.measure.wrap(lane.clock_delays(odd, LAUNCH_PHASE) - T_CLOCK_ODD, PERIOD)

    assert np.all(np.abs(even_error) > 2 * PS)
    assert np.all(np.abs(odd_error) > 2 * PS)


# Code choice

CENTRE = 2345.6 * PS


def code_errors(seed=21):
    """Edge errors from the eye centre that are poor at every code but three.

    Code 41 is the best by the worse of its two errors. Code 12 has the best
    even error and code 57 the best odd one.
    """
    rng = np.random.default_rng(seed)
    even = rng.uniform(20, 31, 64) * rng.choice([-1, 1], 64) * PS
    odd = rng.uniform(20, 31, 64) * rng.choice([-1, 1], 64) * PS
    for code, even_error, odd_error in ((41, 4.0, -9.0), (12, 0.5, 13.0), (57, -10.0, 2.0)):
        even[code], odd[code] = even_error * PS, odd_error * PS
    whole = rng.integers(-3, 9, (2, 64)) * UI
    return CENTRE + even + whole[0], CENTRE + odd + whole[1]


def test_choose_code_worse_edge_decides():
    even, odd = code_errors()
    code, error_even, error_odd = lane.choose_code(even, odd, CENTRE)

    assert code == 41
    assert error_even == pytest.approx(4.0 * PS, abs=1e-3 * PS)
    assert error_odd == pytest.approx(-9.0 * PS, abs=1e-3 * PS)


def test_choose_code_reversed():
    even, odd = code_errors()
    code, error_even, error_odd = lane.choose_code(odd, even, CENTRE)

    assert code == 41
    assert error_even == pytest.approx(-9.0 * PS, abs=1e-3 * PS)
    assert error_odd == pytest.approx(4.0 * PS, abs=1e-3 * PS)


def test_choose_code_wraps_modulo_ui():
    even, odd = code_errors()

    # 60 ps late is 2.5 ps early on the next bit
    even[5] = CENTRE + 60 * PS
    odd[5] = CENTRE - 3 * UI - 61 * PS
    code, error_even, error_odd = lane.choose_code(even, odd, CENTRE + 7 * UI)

    assert code == 5
    assert error_even == pytest.approx(-2.5 * PS, abs=1e-3 * PS)
    assert error_odd == pytest.approx(1.5 * PS, abs=1e-3 * PS)


# Pulse response

PULSE_SWING = 0.06
T_DATA = 150 * PS
REST = 0.34


def pulse_waves(stream):
    """Data path with a triangular pulse of one UI half-width.

    Each bit adds +-PULSE_SWING times the triangle, which peaks T_DATA + UI/2
    after its launch. The step then crosses its midpoint T_DATA after the
    launch, and the peak-distortion optimum is the peak itself.
    """
    padded = np.concatenate([np.zeros(lane.START_WORDS * 8), stream])
    launches = lane.launch_time(np.arange(padded.size))
    time = np.arange(0.0, launches[-1] + 400 * PS, 0.25 * PS)
    peak = T_DATA + UI / 2
    data = np.zeros_like(time)
    for launch, bit in zip(launches, padded):
        sign = 1 if bit == 1 else -1
        data += sign * PULSE_SWING * np.maximum(0.0, 1 - np.abs(time - launch - peak) / UI)
    txd = steps(time, launches, VDD * padded, 0.0)
    return {"time": time, "v(txd)": txd, "v(ampout)": REST - data, "v(ref)": np.full_like(time, REST)}


def test_pulse_response_known_pulse():
    stream = lane.pulse_stream()
    result = lane.pulse_response(pulse_waves(stream), stream, VDD)
    peak = T_DATA + UI / 2

    assert result["t_data"] == pytest.approx(T_DATA, abs=0.5 * PS)
    assert result["centre_abs"] == pytest.approx(lane.launch_time(0) + peak, abs=1 * PS)
    assert result["opening"] == pytest.approx(2 * PULSE_SWING, rel=0.02)

    shape = result["pulse"]
    assert np.argmax(shape) * result["dt"] == pytest.approx(peak, abs=1 * PS)
    assert shape.max() == pytest.approx(2 * PULSE_SWING, rel=0.01)
    assert np.abs(shape[:int((peak - UI) / result["dt"])]).max() < 1e-3 * PULSE_SWING


def test_pulse_response_no_lone_bits():
    stream = patterns.balanced(96)
    with pytest.raises(MeasureError):
        lane.pulse_response(pulse_waves(stream), stream, VDD)


# Bit grid

GRID_FIRST = 1234.5 * PS
GRID_LEAD = 7


def grid_waves(carried):
    time = np.arange(0.0, GRID_FIRST + (len(carried) + 4) * UI, STEP)
    bits = np.concatenate([random_bits(GRID_LEAD, 5), carried])
    return time, nrz(time, bits, GRID_FIRST - GRID_LEAD * UI, 0.1)


@pytest.mark.parametrize("flipped", [[], [3, 100, 200]])
def test_bit_grid_phase_and_shift(flipped):
    sent = patterns.prbs7(300)
    carried = sent.copy()
    carried[flipped] ^= 1
    time, signal = grid_waves(carried)
    window = (GRID_FIRST - 5.3 * UI, time[-1] - 200 * PS)
    first, errors = lane.bit_grid(time, signal, sent, window)

    assert first == pytest.approx(GRID_FIRST, abs=0.05 * PS)
    assert errors == len(flipped)


@pytest.mark.parametrize("carried", ["random", "inverted", "flat"])
def test_bit_grid_wrong_pattern(carried):
    sent = patterns.prbs7(300)
    if carried == "random":
        time, signal = grid_waves(random_bits(300, 8))
    elif carried == "inverted":
        time, signal = grid_waves(1 - sent)
    else:
        time, signal = grid_waves(np.ones(300, int))
    window = (GRID_FIRST - 5.3 * UI, time[-1] - 200 * PS)
    with pytest.raises(MeasureError):
        lane.bit_grid(time, signal, sent, window)


# Received words

WORD_ORIGIN = 1200 * PS
WORD_CHANGE = 100 * PS


def add_words(waves, bits, count):
    """rck2 and q0..q7: word k (bits 8k..8k+7, q0 first) is set up after rck2 edge k."""
    time = waves["time"]
    edges = WORD_ORIGIN + np.arange(count) * lane.WORD
    table = np.zeros((count, 8))
    used = min(len(bits), 8 * count)
    table.reshape(-1)[:used] = bits[:used]
    waves["v(rck2)"] = clock(time, edges, lane.WORD / 2)
    for bit in range(8):
        waves[f"v(q{bit})"] = steps(time, edges + WORD_CHANGE, VDD * table[:, bit], 0.0)
    return table.reshape(-1)


def test_received_words_order():
    count = 40
    time = np.arange(0.0, WORD_ORIGIN + count * lane.WORD, STEP)
    waves = {"time": time}
    bits = random_bits(8 * count, 9)
    add_words(waves, bits, count)
    received = lane.received_words(waves, VDD)

    assert received.size == 8 * count
    assert np.array_equal(received, bits)


def test_received_words_too_few_edges():
    count = lane.COMPARED_BITS // 8 + 1
    time = np.arange(0.0, WORD_ORIGIN + (count + 0.6) * lane.WORD, STEP)
    waves = {"time": time}
    add_words(waves, random_bits(8 * count, 9), count)
    with pytest.raises(MeasureError):
        lane.received_words(waves, VDD)


# Whole lane

T_PAD = 70 * PS
T_AMP = 160 * PS
PAD_SWING = 0.05
AMP_SWING = 0.08
REF_OFFSET = 3e-3
VMID_WANDER = 4e-3
RECEIVED_LEAD = 5
CURRENTS = {"vdd_tx": 2e-3, "vdd_rx": 1e-3, "vdd_ck": 0.5e-3, "vdd_txk": 1.6e-3, "vdd_rxk": 3.2e-3}


def lane_waves(stream, sent, clock_to_q=(25 * PS, 33 * PS), jitter=0.0, pad_early=0.0, flips=()):
    """An ideal lane: the pad and the amplifier carry the stream T_PAD and T_AMP after launch.

    The samplers fire at the centre of each bit at the amplifier output, the
    word outputs carry the stream behind RECEIVED_LEAD bits, and the supplies
    draw constant currents. `jitter` moves the amplifier's edges early and
    late on alternate bits, and `pad_early` moves the pad's even-bit edges.
    """
    stream = np.asarray(stream, dtype=int)
    count = stream.size
    stop = lane.launch_time(count) + 1.5e-9
    time = np.arange(0.0, stop, STEP)
    launches = lane.launch_time(np.arange(count))
    first_amp = lane.launch_time(count - len(sent)) + T_AMP
    waves = {"time": time}

    # pad and mid-rail
    vmid = REST + VMID_WANDER * np.sin(2 * np.pi * (time - first_amp) / (64 * UI))
    waves["v(xlane.vmid)"] = vmid
    pad_shifts = np.where(np.arange(count) % 2, 0.0, -pad_early)
    waves["v(xlane.pad_rx)"] = vmid + nrz(time, stream, launches[0] + T_PAD, PAD_SWING, pad_shifts)

    # amplifier output, inverted
    shifts = np.where(np.arange(count) % 2, jitter, -jitter)
    data = nrz(time, stream, launches[0] + T_AMP, AMP_SWING, shifts)
    waves["v(xlane.ref)"] = np.full_like(time, REST + REF_OFFSET)
    waves["v(xlane.ampout)"] = REST - data

    # samplers
    pairs = (("v(xlane.clk)", "v(xlane.qeb)"), ("v(xlane.clkb)", "v(xlane.qob)"))
    for parity, (clock_name, output) in enumerate(pairs):
        index = np.arange(parity, count, 2)
        edges = launches[index] + T_AMP + UI / 2
        waves[clock_name] = clock(time, edges, UI)
        waves[output] = steps(time, edges + clock_to_q[parity], VDD * (1 - stream[index]), VDD)

    # deserialiser words
    received = np.concatenate([np.zeros(RECEIVED_LEAD, int), stream])
    received[RECEIVED_LEAD + count - len(sent) + np.asarray(flips, dtype=int)] ^= 1
    words = int((stop - WORD_ORIGIN - lane.WORD_SAMPLE) // lane.WORD)
    add_words(waves, received, words)

    for name, current in CURRENTS.items():
        waves[f"i(v{name})"] = np.full_like(time, -current)
    return waves


@pytest.fixture(scope="module")
def lane_run():
    stream, sent = lane.lane_stream()
    return stream, sent, lane_waves(stream, sent)


def test_lane_stream_ends_with_sent():
    stream, sent = lane.lane_stream()

    assert len(stream) % 8 == 0
    assert np.array_equal(stream[len(stream) - len(sent):], sent)


def test_lane_figures_ideal(lane_run):
    stream, sent, waves = lane_run
    figures = lane.lane_figures(waves, VDD, stream, sent)
    imbalance = 2 * np.sum(sent[:lane.COMPARED_BITS]) - lane.COMPARED_BITS

    assert figures["bit_errors"] == 0
    assert figures["bits_compared"] == lane.COMPARED_BITS
    assert figures["eye_height_mv"] == pytest.approx(2 * AMP_SWING * 1e3, abs=0.01)
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=1e-9)
    assert figures["latency_ps"] == pytest.approx((T_AMP - T_PAD + UI / 2 + 33 * PS) * 1e12, abs=0.05)
    assert figures["vmid_wander_mv"] == pytest.approx(VMID_WANDER * 1e3, abs=0.05)
    expected_vref = (REF_OFFSET + AMP_SWING * imbalance / lane.COMPARED_BITS) * 1e3
    assert figures["vref_error_mv"] == pytest.approx(expected_vref, abs=0.05)


def test_lane_figures_energy(lane_run):
    stream, sent, waves = lane_run
    figures = lane.lane_figures(waves, VDD, stream, sent)
    per_bit = {name: VDD * current * UI * 1e12 for name, current in CURRENTS.items()}
    weights = {"vdd_tx": 1, "vdd_rx": 1, "vdd_ck": 1, "vdd_txk": 1 / 16, "vdd_rxk": 1 / 16}

    for name, energy in per_bit.items():
        assert figures[f"energy_{name}_pj_per_bit"] == pytest.approx(energy, rel=1e-6)
    total = sum(weights[name] * energy for name, energy in per_bit.items())
    assert figures["energy_pj_per_bit"] == pytest.approx(total, rel=1e-6)


def test_lane_figures_flipped_bits():
    stream, sent = lane.lane_stream()
    flips = [0, 77, 200]
    figures = lane.lane_figures(lane_waves(stream, sent, flips=flips), VDD, stream, sent)

    assert figures["bit_errors"] == len(flips)
    assert figures["bits_compared"] == lane.COMPARED_BITS


def test_lane_figures_eye_width():
    stream, sent = lane.lane_stream()
    jitter = 6 * PS
    figures = lane.lane_figures(lane_waves(stream, sent, jitter=jitter), VDD, stream, sent)

    assert figures["eye_width_ui"] == pytest.approx((UI - 2 * jitter) / UI, abs=1.5 / 125)
    assert figures["eye_height_mv"] == pytest.approx(2 * AMP_SWING * 1e3, abs=0.01)
    assert figures["bit_errors"] == 0


# Latency

@pytest.mark.parametrize("clock_to_q", [(25 * PS, 40 * PS), (40 * PS, 25 * PS)], ids=["odd_worse", "even_worse"])
def test_latency_worst_sampler(clock_to_q):
    stream, sent = lane.lane_stream()
    waves = lane_waves(stream, sent, clock_to_q=clock_to_q)
    first_sent = lane.launch_time(len(stream) - len(sent))
    value = lane.latency(waves, VDD, sent, first_sent + T_PAD, first_sent + T_AMP)

    assert value == pytest.approx(T_AMP - T_PAD + UI / 2 + 40 * PS, abs=0.05 * PS)


def test_latency_from_pad_crossing():
    stream, sent = lane.lane_stream()
    waves = lane_waves(stream, sent, pad_early=12 * PS)
    first_sent = lane.launch_time(len(stream) - len(sent))
    value = lane.latency(waves, VDD, sent, first_sent + T_PAD, first_sent + T_AMP)

    assert value == pytest.approx(T_AMP - T_PAD + UI / 2 + 37 * PS, abs=0.05 * PS)


def test_latency_no_sampler_output():
    stream, sent = lane.lane_stream()
    waves = lane_waves(stream, sent)
    waves["v(xlane.qeb)"] = np.full_like(waves["time"], VDD)
    waves["v(xlane.qob)"] = np.zeros_like(waves["time"])
    first_sent = lane.launch_time(len(stream) - len(sent))
    with pytest.raises(MeasureError):
        lane.latency(waves, VDD, sent, first_sent + T_PAD, first_sent + T_AMP)


# Deck text

def pwl_points(text):
    source, resistor = text.splitlines()
    fields = source[source.index("pwl(") + 4:source.rindex(")")].split()
    times = np.array([float(field.rstrip("p")) for field in fields[0::2]]) * PS
    values = np.array([float(field) for field in fields[1::2]])
    return source.split()[:3], times, values, resistor.split()


def test_pwl_bits_edges():
    bits = [1, 1, 0, 1, 0, 0, 1]
    start = 200 * PS
    source, times, values, resistor = pwl_points(lane.pwl_bits("d3", "d3", bits, start, VDD))
    half = lane.EDGE / 2
    changes = [2, 3, 4, 6]
    expected_times = [0.0] + [start + index * UI + offset for index in changes for offset in (-half, half)]
    expected_values = [VDD] + [VDD * level for index in changes for level in (bits[index - 1], bits[index])]

    assert source == ["Vd3", "d3_src", "0"]
    assert resistor == ["Rd3", "d3_src", "d3", str(lane.SOURCE_OHMS)]
    assert np.allclose(times, expected_times, rtol=0, atol=1e-3 * PS)
    assert np.allclose(values, expected_values, rtol=0, atol=1e-4)
    centres = start + (np.arange(len(bits)) + 0.5) * UI
    assert np.allclose(np.interp(centres, times, values), VDD * np.array(bits))


def test_pwl_bits_idle_and_rate():
    bits = [0, 1, 1, 0]
    start = 700 * PS
    source, times, values, resistor = pwl_points(
        lane.pwl_bits("a1", "a1in", bits, start, VDD, ui=lane.WORD, idle=VDD / 2))
    half = lane.EDGE / 2

    assert np.all(np.diff(times) > 0)
    assert np.allclose(times[:3], [0.0, start - half, start + half], rtol=0, atol=1e-3 * PS)
    assert np.allclose(values[:3], [VDD / 2, VDD / 2, 0.0])
    centres = start + (np.arange(len(bits)) + 0.5) * lane.WORD
    assert np.allclose(np.interp(centres, times, values), VDD * np.array(bits))
    assert resistor[2] == "a1in"


def channel_text():
    return (ROOT / "circuits" / "channel.sp").read_text()


def test_channel_nodes_cover_every_node():
    ports, inner, t_lines = set(), set(), 0
    for line in channel_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            ports = {field for field in fields[2:] if "=" not in field}
        elif fields and fields[0][0] in "RLC":
            inner.update(fields[1:3])
        elif fields and fields[0][0] == "T":
            inner.update(fields[1:5])
            t_lines += 1
    inner -= ports
    nodes = lane.channel_nodes()

    assert ports and inner and t_lines
    assert set().union(*nodes.values()) == inner
    assert sum(len(group) for group in nodes.values()) == len(inner)
    for line_name, group in nodes.items():
        assert all(node.startswith(line_name + "_") for node in group)
    assert len(nodes["v"]) == len(nodes["a1"]) == len(nodes["a2"])


def test_channel_nodes_garbled(tmp_path, monkeypatch):
    (tmp_path / "circuits").mkdir()
    text = channel_text().replace("Ra1_1 a1_1t a1_1r", "Ra1_1 a1_1t b1_1r", 1)
    assert "b1_1r" in text
    (tmp_path / "circuits" / "channel.sp").write_text(text)
    monkeypatch.setattr(lane, "ROOT", tmp_path)
    with pytest.raises(lane.BenchError, match="b1_1r"):
        lane.channel_nodes()


def test_channel_nodes_of_a_t_line(tmp_path, monkeypatch):
    (tmp_path / "circuits").mkdir()
    text = channel_text().replace("Tv_1 vin vss v_1t vss", "Tv_1 vin vss q_1t vss", 1)
    assert "q_1t" in text
    (tmp_path / "circuits" / "channel.sp").write_text(text)
    monkeypatch.setattr(lane, "ROOT", tmp_path)
    with pytest.raises(lane.BenchError, match="q_1t"):
        lane.channel_nodes()


def test_initial_conditions():
    levels = {"pad_rx": 0.33712, "vmid": 0.3}
    instances = {"xch": {"v": 0.3, "a1": 0.35, "a2": 0.36}, "xchk": {"v": 0.31, "a1": 0.0, "a2": 0.0}}
    lines = lane.initial_conditions("xlane.", levels, instances).splitlines()
    nodes = lane.channel_nodes()
    inner = len(nodes["v"]) + len(nodes["a1"]) + len(nodes["a2"])
    expected_count = len(levels) + 2 * (inner + 3)

    assert len(lines) == expected_count
    assert len(set(lines)) == len(lines)
    assert lines[:2] == [".ic v(xlane.pad_rx)=0.33712", ".ic v(xlane.vmid)=0.30000"]
    victim = sorted(nodes["v"])[0]
    assert f".ic v(xlane.xch.{victim})=0.30000" in lines
    assert f".ic v(xlane.xchk.{victim})=0.31000" in lines
    assert f".ic v(xlane.xch.{sorted(nodes['a2'])[-1]})=0.36000" in lines
    assert f".ic v(xlane.xchk.{sorted(nodes['a1'])[0]})=0.00000" in lines
    parameters = [line for line in lines if line.startswith(".param")]
    assert parameters == [".param xch_rest_v=0.30000", ".param xch_rest_a1=0.35000", ".param xch_rest_a2=0.36000",
                          ".param xchk_rest_v=0.31000", ".param xchk_rest_a1=0.00000", ".param xchk_rest_a2=0.00000"]


def test_initial_conditions_of_a_channel_on_the_deck():
    lines = lane.initial_conditions("", {}, {"xch": {"v": 0.33, "a1": 0.35, "a2": 0.34}}).splitlines()
    assert [line for line in lines if line.startswith(".param")] == [
        ".param channel_rest_v=0.33000", ".param channel_rest_a1=0.35000", ".param channel_rest_a2=0.34000"]
    assert lane.initial_conditions("", {"pad": 0.3}, {}) == ".ic v(pad)=0.30000"


@pytest.mark.parametrize("instances", [
    {"xch": {"v": 0.3, "a1": 0.35}},
    {"xch": {"v": 0.3, "a1": 0.35, "a2": 0.35, "a3": 0.35}},
    {"xch": {"v": 0.3, "a1": 0.35, "a2": 0.35}, "xchk": {"v": 0.3, "a1": 0.0, "a2": 0.0}},
])
def test_initial_conditions_refused(instances):
    with pytest.raises(lane.BenchError):
        lane.initial_conditions("", {}, instances)


def test_decks_start_the_channel_lines_at_their_levels():
    data = lane.data_path_deck(VDD, lane.pulse_stream(), 0.337)[0].splitlines()
    clock = lane.clock_path_deck(VDD, 0.337)[0].splitlines()
    whole = lane.lane_deck(VDD, 25, lane.lane_stream()[0], 0.337)[0].splitlines()
    assert {".param channel_rest_v=0.33700", ".param channel_rest_a1=0.35000"} <= set(data)
    assert {".param channel_rest_v=0.33700", ".param channel_rest_a2=0.00000"} <= set(clock)
    assert {".param xch_rest_v=0.33700", ".param xch_rest_a1=0.35000", ".param xchk_rest_v=0.33700",
            ".param xchk_rest_a2=0.00000"} <= set(whole)
    assert not any(line.startswith(".param channel_rest") for line in whole)
    lane_text = (ROOT / "circuits" / "lane.sp").read_text()
    for instance in ("xch", "xchk"):
        for line_name in ("v", "a1", "a2"):
            assert f"rest_{line_name}={{{instance}_rest_{line_name}}}" in lane_text


# Waveform files

VECTORS = ["v(a)", "v(b)"]


def write_rows(path, rows):
    path.write_text("".join(" ".join(f"{field:.8e}" for field in row) + "\n" for row in rows))


def test_read_single_known(tmp_path):
    path = tmp_path / "run.data"
    write_rows(path, [(0, 0.1, -0.1), (1e-12, 0.2, -0.2), (1e-12, 0.25, -0.25), (3e-12, 0.3, -0.3)])
    waves = lane.read_single(path, VECTORS)

    assert set(waves) == {"time", "v(a)", "v(b)"}
    assert np.allclose(waves["time"], [0, 1e-12, 3e-12], rtol=0, atol=1e-20)
    assert np.allclose(waves["v(a)"], [0.1, 0.25, 0.3])
    assert np.allclose(waves["v(b)"], [-0.1, -0.25, -0.3])


@pytest.mark.parametrize("text", [
    "0 0.1\n1e-12 0.2\n",
    "0 0.1 0.2 0.3\n1e-12 0.2 0.3 0.4\n",
    "0 0.1 0.2\n1e-12 0.2\n",
    "0 0.1 0.2\n1e-12 nan 0.3\n",
    "time v(a) v(b)\n0 0.1 0.2\n",
    "0 0.1 0.2\n",
], ids=["few_columns", "many_columns", "ragged", "nan", "header", "one_row"])
def test_read_single_garbled(tmp_path, text):
    path = tmp_path / "run.data"
    path.write_text(text)
    with pytest.raises(MeasureError):
        lane.read_single(path, VECTORS)


def test_read_single_missing(tmp_path):
    with pytest.raises(MeasureError):
        lane.read_single(tmp_path / "absent.data", VECTORS)


def test_read_single_time_backwards(tmp_path):
    path = tmp_path / "run.data"
    write_rows(path, [(0, 0.1, 0.1), (2e-12, 0.2, 0.2), (1e-12, 0.3, 0.3), (3e-12, 0.4, 0.4)])
    with pytest.raises(MeasureError):
        lane.read_single(path, VECTORS)
