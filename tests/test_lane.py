"""Tests of the lane bench's measurements in benches/lane.py."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import characterise  # noqa: E402
import clock_char  # noqa: E402
import lane  # noqa: E402
import patterns  # noqa: E402
import spice  # noqa: E402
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

REST = 0.34
T_PAD = 70 * PS
T_AMP = 160 * PS
PAD_SWING = 0.05
AMP_SWING = 0.08
REF_OFFSET = 3e-3
VMID_WANDER = 4e-3
RECEIVED_LEAD = 5
CURRENTS = {"vdd_tx": 2e-3, "vdd_rx": 1e-3, "vdd_ck": 0.5e-3, "vdd_txk": 1.6e-3, "vdd_rxk": 3.2e-3}


def lane_waves(stream, sent, clock_to_q=(25 * PS, 33 * PS), jitter=0.0, pad_early=0.0, flips=(), odd_late=0.0,
               high=UI):
    """An ideal lane: the pad and the amplifier carry the stream T_PAD and T_AMP after launch.

    The samplers fire at the centre of each bit at the amplifier output, the
    word outputs carry the stream behind RECEIVED_LEAD bits, and the supplies
    draw constant currents. `jitter` moves the amplifier's edges early and
    late on alternate bits, `pad_early` moves the pad's even-bit edges, and
    `odd_late` moves the odd sampler's clock and output; each clock is high
    for `high`.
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
        edges = launches[index] + T_AMP + UI / 2 + parity * odd_late
        waves[clock_name] = clock(time, edges, high)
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
    assert figures["eye_width_vref_ui"] == pytest.approx(1.0, abs=1e-9)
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
    assert figures["eye_width_vref_ui"] == pytest.approx((UI - 2 * jitter) / UI, abs=1.5 / 125)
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
    data = characterise.data_path_deck(VDD, 0.337)[0].splitlines()
    clock = clock_char.clock_path_deck(VDD, 0.337, {"trim": 0.45, "xdcc.integ": 0.24})[0].splitlines()
    whole = lane.lane_deck(VDD, 25, lane.lane_stream()[0], 0.337)[0].splitlines()
    assert {".param channel_rest_v=0.33700", ".param channel_rest_a1=0.35000"} <= set(data)
    assert {".param channel_rest_v=0.33700", ".param channel_rest_a2=0.00000"} <= set(clock)
    assert {".param xch_rest_v=0.33700", ".param xch_rest_a1=0.35000", ".param xchk_rest_v=0.33700",
            ".param xchk_rest_a2=0.35000"} <= set(whole)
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


# Deck structure

def test_clock_lane_leads_first_compared_bit():
    first = lane.launch_time(lane.START_WORDS * 8 + lane.PREAMBLE_BITS)

    assert lane.first_sent() == first
    assert first - lane.CLOCK_ON >= lane.CLOCK_LEAD
    assert first - lane.CLOCK_ON < lane.CLOCK_LEAD + lane.WORD


def test_lane_deck_drives_four_aggressors():
    stream, _ = lane.lane_stream()
    body, _, stop = lane.lane_deck(VDD, 37, stream, REST)
    sources = [line.split()[0] for line in body.splitlines() if "pwl(" in line]

    for name in ("aggressor1", "aggressor2", "clock_aggressor1", "clock_aggressor2"):
        assert f"B{name}" in sources
    assert not any(line.startswith("V") and ("pwl(" in line or "pulse(" in line) for line in body.splitlines())
    seeds = [lane.SEEDS[name] for name in ("victim", "aggressor1", "aggressor2", "clock_aggressor1",
                                           "clock_aggressor2")]
    assert len(set(seeds)) == len(seeds)
    assert "ka1in ka1out ka2in ka2out q0" in body
    assert stop == pytest.approx(lane.launch_time(len(stream)) + lane.STOP_MARGIN)
    for bit in range(6):
        assert f"Vc{bit} c{bit}_src 0 {VDD * ((37 >> bit) & 1)}" in body


def test_lane_deck_clock_levels():
    stream, _ = lane.lane_stream()
    plain, _, _ = lane.lane_deck(VDD, 0, stream, REST)
    body, _, _ = lane.lane_deck(VDD, 0, stream, REST, clock_levels={"trim": 0.41})

    assert ".ic v(xlane.trim)" not in plain and ".ic v(vdd_ck)" not in plain
    assert ".ic v(xlane.trim)=0.41000" in body
    assert ".ic v(xlane.ampk)=0.34000" in body
    assert ".ic v(vdd_ck)=0.70000" in body.splitlines()


# Sources without breakpoints

def test_smooth_source_pwl_keeps_every_point_and_holds_the_last():
    line = lane.smooth_source("Vd3 d3_src 0 pwl(0.000p 0.0000 92.500p 0.0000 107.500p 0.7000)")
    assert line == ("Bd3 d3_src 0 V = pwl(time, 0.000000e+00, 0, 9.250000e-11, 0, 1.075000e-10, 0.7, "
                    "1.000000e+00, 0.7)")


def test_smooth_source_pulse_is_periodic_after_its_delay():
    line = lane.smooth_source("Vck8 ck8_src 0 pulse(0 0.7 92.500p 15.0p 15.0p 47.500p 125.000p)")
    assert line.startswith("Bck8 ck8_src 0 V = time < 9.250000e-11 ? 0 : pwl(")
    assert "1.250000e-10*floor((time-9.250000e-11)/1.250000e-10)" in line
    # corners: rise over 15 ps, high for 47.5 ps, fall over 15 ps, low to the period
    assert line.endswith("0.000000e+00, 0, 1.500000e-11, 0.7, 6.250000e-11, 0.7, 7.750000e-11, 0, "
                         "1.250000e-10, 0)")


def test_smooth_sources_leaves_other_lines():
    body = "Vvdd vdd 0 0.7\nRck8 ck8_src ck8_in 50\n.ic v(x)=0.1\nVc0 c0_src 0 0.7"
    assert lane.smooth_sources(body) == body


@pytest.mark.parametrize("line, message", [
    ("Va a_src 0 pwl(0 0 10p)", "pairs"),
    ("Va a_src 0 pwl(0 0 10p 0.7 5p 0)", "does not rise"),
    ("Va a_src 0 pwl(0 0 10q 0.7)", "cannot read"),
    ("Vck ck_src 0 pulse(0 0.7 10p 15p 15p 50p)", "seven values"),
])
def test_smooth_source_refuses_a_garbled_source(line, message):
    with pytest.raises(lane.BenchError, match=message):
        lane.smooth_source(line)


# Model playback

def test_model_patterns_words():
    stream, _ = lane.lane_stream()
    lines = lane.model_patterns(stream).splitlines()
    words = [line.split() for line in lines if not line.startswith("#")]
    first = lane.START_WORDS

    assert len(words) == len(stream) // 8
    assert words[0] == ["00", "00", "00", "0.0", "0.0", "0.0"]
    assert words[first - 1][3:] == ["0.0", "0.0", "0.0"]
    assert words[first][3:] == ["1.0", "1.0", "1.0"]
    # the preamble 1100 with bit 0 first is 0x33
    assert words[first][0] == "33"
    for index, word in enumerate(words):
        victim = int(word[0], 16)
        assert [(victim >> bit) & 1 for bit in range(8)] == list(stream[8 * index:8 * index + 8])
    aggressor = patterns.prbs7(16, lane.SEEDS["aggressor1"])
    assert int(words[first][1], 16) == int(np.dot(aggressor[:8], 1 << np.arange(8)))
    assert int(words[first + 1][2], 16) == int(np.dot(patterns.prbs7(16, lane.SEEDS["aggressor2"])[8:],
                                                      1 << np.arange(8)))


def test_model_patterns_partial_word():
    with pytest.raises(lane.BenchError):
        lane.model_patterns(np.zeros(12, int))


def test_read_model_dump_known(tmp_path):
    path = tmp_path / "dump.txt"
    path.write_text("# lane 0 amplifier output at code 3: time_ps out_mv vref_mv\n"
                    "10.0 120.0 20.0\n13.90625 -80.0 -10.0\n")
    waves = lane.read_model_dump(path)

    assert np.allclose(waves["time"], [10.0 * PS, 13.90625 * PS], rtol=0, atol=1e-20)
    assert np.allclose(waves["difference"], [0.1, -0.07])


@pytest.mark.parametrize("text", [
    "# header\n",
    "1.0 2.0\n2.0 3.0\n",
    "1.0 2.0 3.0\n1.0 2.0 3.0\n",
    "1.0 2.0 3.0\n2.0 nan 3.0\n",
    "1.0 2.0 3.0\n2.0 x 3.0\n",
], ids=["empty", "two_columns", "time_stands", "nan", "word"])
def test_read_model_dump_garbled(tmp_path, text):
    path = tmp_path / "dump.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        lane.read_model_dump(path)


def test_read_model_dump_missing(tmp_path):
    with pytest.raises(MeasureError):
        lane.read_model_dump(tmp_path / "absent.txt")


T_MODEL = 150 * PS


def model_waves(stream, swing=AMP_SWING, jitter=0.0):
    """The model's playback: the stream's bit k leaves at k UI and crosses T_MODEL later."""
    stream = np.asarray(stream, dtype=int)
    time = np.arange(0.0, (stream.size + 4) * UI, STEP)
    shifts = np.where(np.arange(stream.size) % 2, jitter, -jitter)
    return {"time": time, "difference": nrz(time, stream, T_MODEL, swing, shifts)}


def model_instant(phase):
    """A model sampling instant `phase` into a bit on the model's output, some UI after the launch."""
    return T_MODEL + 3 * UI + phase


@pytest.mark.parametrize("even_error, odd_error", [(20 * PS, -3 * PS), (-3 * PS, 20 * PS)])
def test_model_figures_sampling_error(even_error, odd_error):
    stream, sent = lane.lane_stream()
    odd_late = 5 * PS
    waves = lane_waves(stream, sent, odd_late=odd_late, high=UI - 12 * PS)
    figures = lane.model_figures(waves, VDD, sent, model_waves(stream), model_instant(UI / 2 - even_error),
                                 model_instant(UI / 2 + odd_late - odd_error))

    assert figures["sampling_error_even_ps"] == pytest.approx(even_error * 1e12, abs=0.05)
    assert figures["sampling_error_odd_ps"] == pytest.approx(odd_error * 1e12, abs=0.05)
    assert figures["sampling_error_ui"] == pytest.approx(20 * PS / UI, abs=0.001)


def test_model_figures_swapped_clocks():
    stream, sent = lane.lane_stream()
    waves = lane_waves(stream, sent, odd_late=5 * PS)
    waves["v(xlane.clk)"], waves["v(xlane.clkb)"] = waves["v(xlane.clkb)"], waves["v(xlane.clk)"]
    figures = lane.model_figures(waves, VDD, sent, model_waves(stream), model_instant(UI / 2),
                                 model_instant(UI / 2 + 5 * PS))

    assert figures["sampling_error_even_ps"] == pytest.approx(5, abs=0.05)
    assert figures["sampling_error_odd_ps"] == pytest.approx(-5, abs=0.05)


def test_model_figures_centring():
    stream, sent = lane.lane_stream()
    instants = model_instant(UI / 2), model_instant(UI / 2)
    early = lane.model_figures(lane_waves(stream, sent, odd_late=-5 * PS), VDD, sent, model_waves(stream), *instants)
    late = lane.model_figures(lane_waves(stream, sent, odd_late=-2 * PS), VDD, sent, model_waves(stream), *instants)

    # the flat-topped ideal eye's best phase is where its ramp ends, so only differences are known
    assert early["centring_error_odd_ps"] - early["centring_error_even_ps"] == pytest.approx(-5, abs=0.05)
    assert late["centring_error_odd_ps"] - early["centring_error_odd_ps"] == pytest.approx(3, abs=0.05)
    assert late["centring_error_even_ps"] == pytest.approx(early["centring_error_even_ps"], abs=0.05)


@pytest.mark.parametrize("scale", [1.1, 0.8])
def test_model_figures_eye_errors(scale):
    stream, sent = lane.lane_stream()
    waves = lane_waves(stream, sent)
    jitter = 5 * PS
    model = model_waves(stream, swing=scale * AMP_SWING, jitter=jitter)
    figures = lane.model_figures(waves, VDD, sent, model, model_instant(UI / 2), model_instant(UI / 2))

    assert figures["model_eye_height_mv"] == pytest.approx(2 * scale * AMP_SWING * 1e3, abs=0.01)
    assert figures["eye_height_error_pct"] == pytest.approx(abs(scale - 1) * 100, abs=0.01)
    assert figures["model_eye_width_ui"] == pytest.approx((UI - 2 * jitter) / UI, abs=1.5 / 125)
    assert figures["eye_width_error_pct"] == pytest.approx(2 * jitter / UI * 100, abs=150 / 125)
    assert figures["sampling_error_ui"] == pytest.approx(0, abs=0.005)


def test_model_figures_model_without_pattern():
    stream, sent = lane.lane_stream()
    waves = lane_waves(stream, sent)
    with pytest.raises(MeasureError):
        lane.model_figures(waves, VDD, sent, model_waves(1 - stream), model_instant(0), model_instant(0))


def test_model_figures_no_sampler_clock():
    stream, sent = lane.lane_stream()
    waves = lane_waves(stream, sent)
    waves["v(xlane.clkb)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        lane.model_figures(waves, VDD, sent, model_waves(stream), model_instant(0), model_instant(0))


# Split die supplies

TX_HIGH = (0.735, 0.665)
RX_HIGH = (0.665, 0.735)
PARK = {"trim": 0.466, "xdcc.integ": 0.244, "xdcc.parked": 0.7}
RX_NODES = ["v(rck2)"] + [f"v(q{bit})" for bit in range(8)] + ["v(xlane.clk)", "v(xlane.clkb)", "v(xlane.qeb)",
                                                                "v(xlane.qob)"]


def source_levels(body, name):
    """Levels of a deck's source: its constant, a pulse's low and high, or the points of a PWL."""
    line = next(line for line in body.splitlines() if line.split()[:1] in (["V" + name], ["B" + name]))
    if line.startswith("B"):
        fields = line[line.index("pwl(") + 4:line.rindex(")")].split(", ")
        return [float(value) for value in fields[2::2]]
    if "pwl(" in line:
        return [float(value) for value in line[line.index("pwl(") + 4:line.rindex(")")].split()[1::2]]
    if "pulse(" in line:
        return [float(value) for value in line[line.index("pulse(") + 6:].split()[:2]]
    return [float(line.split()[3])]


def assert_swing(body, name, high):
    values = source_levels(body, name)
    assert min(values) == pytest.approx(0.0) and max(values) == pytest.approx(high), name


@pytest.mark.parametrize("levels", [TX_HIGH, RX_HIGH], ids=["tx_high", "rx_high"])
def test_split_lane_deck_puts_each_source_on_its_die(levels):
    tx, rx = levels
    stream, _ = lane.lane_stream()
    body, _, _ = lane.lane_deck(levels, 37, stream, REST, clock_levels={"trim": 0.41})
    lines = body.splitlines()

    # transmitting die
    for name in ("vdd_tx", "vdd_txk"):
        assert f"V{name} {name} 0 {tx}" in lines
    for name in ["ck2", "ck2b", "ck4", "ck4b", "ck8", "ck8b", "z", "zk"] + [f"d{bit}" for bit in range(8)]:
        assert_swing(body, name, tx)
    for name in ("aggressor1", "aggressor2", "clock_aggressor1", "clock_aggressor2"):
        assert_swing(body, name, tx)
        assert source_levels(body, name)[0] == pytest.approx(tx / 2)

    # receiving die
    for name in ("vdd_rx", "vdd_rxk", "vdd_ck"):
        assert f"V{name} {name} 0 {rx}" in lines
    for bit in range(6):
        assert source_levels(body, f"c{bit}") == [pytest.approx(rx * ((37 >> bit) & 1))]
    assert_swing(body, "rst", rx)
    assert source_levels(body, "rst")[0] == pytest.approx(rx)
    assert source_levels(body, "midrail") == [pytest.approx(rx / 2)]
    assert f".ic v(vdd_ck)={rx:.5f}" in lines

    # idle lines between the two mid-rails, the data and clock lines at the rest level
    line_rest = (tx + rx) / 4
    assert f".ic v(a1in)={line_rest:.5f}" in lines and f".ic v(ka2out)={line_rest:.5f}" in lines
    assert {f".param xch_rest_a1={line_rest:.5f}", f".param xchk_rest_a2={line_rest:.5f}",
            f".param xch_rest_v={REST:.5f}", f".param xchk_rest_v={REST:.5f}"} <= set(lines)


@pytest.mark.parametrize("levels", [TX_HIGH, RX_HIGH], ids=["tx_high", "rx_high"])
def test_split_data_path_deck_puts_each_source_on_its_die(levels):
    tx, rx = levels
    body = characterise.data_path_deck(levels, REST)[0]
    lines = body.splitlines()

    assert "Vvdd_tx vdd_tx 0 " + str(tx) in lines and "Vvdd_rx vdd_rx 0 " + str(rx) in lines
    for name in ["ck2", "ck2b", "ck4", "ck4b", "ck8", "ck8b", "z"] + [f"d{bit}" for bit in range(8)]:
        assert_swing(body, name, tx)
    for name in ("aggressor1", "aggressor2"):
        assert_swing(body, name, tx)
        assert source_levels(body, name)[0] == pytest.approx(tx / 2)
    assert source_levels(body, "midrail") == [pytest.approx(rx / 2)]
    assert f".ic v(a2out)={(tx + rx) / 4:.5f}" in lines
    assert f".param channel_rest_a1={(tx + rx) / 4:.5f}" in lines


@pytest.mark.parametrize("levels", [TX_HIGH, RX_HIGH], ids=["tx_high", "rx_high"])
def test_split_clock_path_deck_puts_each_source_on_its_die(levels):
    tx, rx = levels
    body = clock_char.clock_path_deck(levels, REST, PARK)[0]
    lines = body.splitlines()

    for name in ("vdd_tx", "vdd_txk"):
        assert f"V{name} {name} 0 {tx}" in lines
    for name in ("vdd_rxk", "vdd_ck", "vdd_rx"):
        assert f"V{name} {name} 0 {rx}" in lines
    for name in ("ck8", "ck8b", "keep", "z"):
        assert_swing(body, name, tx)
    assert source_levels(body, "ck2") == [0.0] and source_levels(body, "ck2b") == [pytest.approx(tx)]
    for bit in range(6):
        assert_swing(body, f"c{bit}", rx)
    assert_swing(body, "rst", rx)
    assert f".ic v(vdd_ck)={rx:.5f}" in lines


def test_decks_of_one_supply_are_those_of_equal_dies():
    stream, _ = lane.lane_stream()
    assert lane.lane_deck((VDD, VDD), 37, stream, REST, clock_levels=PARK) == lane.lane_deck(
        VDD, 37, stream, REST, clock_levels=PARK)
    assert characterise.data_path_deck((VDD, VDD), REST) == characterise.data_path_deck(VDD, REST)
    assert clock_char.clock_path_deck((VDD, VDD), REST, PARK) == clock_char.clock_path_deck(VDD, REST, PARK)
    body = lane.lane_deck(VDD, 37, stream, REST)[0]
    assert "Vmidrail midrail 0 0.35" in body.splitlines() and ".ic v(a1in)=0.35000" in body.splitlines()
    with pytest.raises(lane.BenchError):
        lane.die_levels((0.7, 0.7, 0.7))


def test_idle_line_level():
    assert lane.idle_line_level(0.74, 0.62) == pytest.approx(0.34)
    assert lane.idle_line_level(0.7, 0.7) == 0.35


@pytest.mark.parametrize("levels, expected", [
    ((0.665, 0.665), "Vsupply vdd 0 {vdd}"),
    ((0.735, 0.665), "Vsupply vdd 0 {vdd}"),
    ((0.665, 0.735), "Vsupply vdd 0 0.735"),
], ids=["one_supply", "tx_high", "rx_high"])
def test_trip_point_runs_at_the_rx_supply(monkeypatch, levels, expected):
    decks = []

    def operating_point(setup, name, body, prints, parents=()):
        decks.append(body)
        return {"v(vmid)": 0.33}

    monkeypatch.setattr(spice, "operating_point", operating_point)
    setup = {"vdd": 0.665, "vdd_tx": levels[0], "vdd_rx": levels[1]}
    assert lane.trip_point(setup) == 0.33
    assert decks[0].splitlines()[0] == expected


def rx_scaled(waves, level):
    """The waves with every RX-die logic node swinging to `level` in place of VDD."""
    scaled = dict(waves)
    for name in RX_NODES:
        scaled[name] = waves[name] * level / VDD
    return scaled


def test_split_lane_figures_read_the_rx_die_and_charge_each_supply_at_its_level(lane_run):
    stream, sent, waves = lane_run
    tx, rx = 0.8, 0.6
    figures = lane.lane_figures(rx_scaled(waves, rx), (tx, rx), stream, sent)
    levels = {"vdd_tx": tx, "vdd_txk": tx, "vdd_rx": rx, "vdd_rxk": rx, "vdd_ck": rx}

    assert figures["bit_errors"] == 0 and figures["bits_compared"] == lane.COMPARED_BITS
    assert figures["latency_ps"] == pytest.approx((T_AMP - T_PAD + UI / 2 + 33 * PS) * 1e12, abs=0.05)
    for name, current in CURRENTS.items():
        assert figures[f"energy_{name}_pj_per_bit"] == pytest.approx(levels[name] * current * UI * 1e12, rel=1e-6)


def test_split_model_figures_read_the_sampler_clocks_on_the_rx_die():
    stream, sent = lane.lane_stream()
    waves = lane_waves(stream, sent, odd_late=5 * PS, high=UI - 12 * PS)
    instants = (model_instant(UI / 2 - 7 * PS), model_instant(UI / 2 + 5 * PS + 4 * PS))
    plain = lane.model_figures(waves, VDD, sent, model_waves(stream), *instants)
    split = lane.model_figures(rx_scaled(waves, 0.6), (0.8, 0.6), sent, model_waves(stream), *instants)

    for name in ("sampling_error_even_ps", "sampling_error_odd_ps", "centring_error_even_ps"):
        assert split[name] == pytest.approx(plain[name], abs=0.05)


def test_split_clock_chains_cross_at_each_die_level():
    even = clock_char.even_chain((0.8, 0.6))
    odd = clock_char.odd_chain((0.8, 0.6))
    for chain in (even, odd):
        levels = {vector: level for vector, level, _ in chain}
        assert levels["v(txk)"] == pytest.approx(0.4)
        assert levels["v(ckbuf)"] == pytest.approx(0.3) and levels["v(xdly.node7)"] == pytest.approx(0.3)
        assert levels["v(ampk)"] is None
    assert even[0][:2] == ("v(clk)", pytest.approx(0.3)) and odd[0][:2] == ("v(clkb)", pytest.approx(0.3))
