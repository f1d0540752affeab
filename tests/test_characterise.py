"""Tests of the data-side characterisation and the parameter file in benches/characterise.py."""

import math
import sys
import types
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import characterise as char  # noqa: E402
import lane  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12
UI = char.UI
VDD = 0.7
STEP = 0.25 * PS
EDGE = 10 * PS


# Synthetic waveforms

def ramps(time, instants, levels, initial, edge=EDGE):
    """Piecewise-linear waveform that ramps to levels[k] over `edge`, centred on instants[k]."""
    corners, values, level = [time[0]], [initial], initial
    for instant, target in sorted(zip(instants, levels)):
        corners += [instant - edge / 2, instant + edge / 2]
        values += [level, target]
        level = target
    corners.append(time[-1])
    values.append(level)
    return np.interp(time, corners, values)


def bump(time, start, height, width):
    """sin^2 bump of `height` from `start` over `width`, zero elsewhere."""
    phase = (time - start) / width
    return np.where((phase > 0) & (phase < 1), height * np.sin(np.pi * phase) ** 2, 0.0)


def crosstalk(time, start, height):
    """A positive then a negative lobe, 1.3 UI after `start`."""
    return bump(time, start + 1.3 * UI, height, 1.5 * UI) - bump(time, start + 2.8 * UI, 0.6 * height, 2 * UI)


def victim_pulse(time, start):
    """Pad pulse of one isolated 1, 1.4 UI after its launch: 200 mV main lobe, 30 mV tail."""
    return bump(time, start + 1.4 * UI, 0.2, 1.6 * UI) + bump(time, start + 2.6 * UI, 0.03, 4 * UI)


# Data-path run with known answers

LAUNCH_SHIFT = 3 * PS
FALL_EXTRA = 2 * PS
SHORT_RUN_SHIFT = -2.5 * PS
T_DATA = 150 * PS
T_ISOLATED = 146 * PS
DRIFT = 1e-3 / UI
AGGRESSOR_HEIGHTS = (0.012, -0.007)


def data_path_waves(t_data=T_DATA, late_aggressor=None, short_run_shift=SHORT_RUN_SHIFT, fall_extra=FALL_EXTRA):
    stop = char.launch_nominal(char.PATTERN_BITS) + 50 * PS
    time = np.arange(0.0, stop, STEP)
    stream = char.victim_stream()

    # txd: every bit launches LAUNCH_SHIFT after nominal, falling edges
    # fall_extra later still, and edges after a one-bit run short_run_shift later
    instants, levels = [], []
    for bit in range(1, len(stream)):
        if stream[bit] != stream[bit - 1]:
            short = bit >= 2 and stream[bit - 1] != stream[bit - 2]
            extra = (0.0 if stream[bit] else fall_extra) + (short_run_shift if short else 0.0)
            instants.append(lane.launch_time(bit) + LAUNCH_SHIFT + extra)
            levels.append(VDD * stream[bit])
    txd = ramps(time, instants, levels, 0.0)

    clock_rises = lane.CLOCK_ORIGIN + np.arange(0, 40) * lane.WORD
    clock = ramps(time, np.concatenate([clock_rises, clock_rises + lane.WORD / 2]),
                  np.concatenate([np.full(40, VDD), np.zeros(40)]), 0.0, edge=15 * PS)

    # the pad answers the victim linearly; vmid drifts
    one = char.launch_nominal(char.ISOLATED_ONE) + LAUNCH_SHIFT
    zero = char.launch_nominal(char.ISOLATED_ZERO) + LAUNCH_SHIFT + FALL_EXTRA
    level = np.interp(time, [0.0, char.launch_nominal(char.ISOLATED_ONE + char.WINDOW_BITS) + 1.4 * UI,
                             char.launch_nominal(char.ISOLATED_ONE + char.WINDOW_BITS) + 2.5 * UI, stop],
                      [-0.15, -0.15, 0.15, 0.15])
    pad = level + victim_pulse(time, one) - victim_pulse(time, zero)
    vmid = 0.33 + DRIFT * time
    waves = {"time": time, "v(txd)": txd, "v(ck2_in)": clock, "v(vmid)": vmid}

    starts = [char.launch_nominal(bit) for bit in char.AGGRESSOR_STARTS]
    if late_aggressor is not None:
        starts[late_aggressor] += 6 * UI
    for index, (start, height) in enumerate(zip(starts, AGGRESSOR_HEIGHTS)):
        waves[f"v(aggressor{index + 1}_src)"] = ramps(time, [char.launch_nominal(0), start, start + UI],
                                                      [0.0, VDD, 0.0], VDD / 2, edge=15 * PS)
        pad = pad + crosstalk(time, start, height)
    waves["v(pad_rx)"] = pad + vmid

    # ampout swings 0.14 to 0.54 V and falls through the middle after the
    # isolated 1 and the first 1 of the run
    edge = char.launch_nominal(char.RISING_EDGE) + LAUNCH_SHIFT
    ampout = 0.34 + 0.2 * ramps(time, [one - UI, one + T_ISOLATED, one + T_ISOLATED + UI, edge + t_data],
                                [1.0, -1.0, 1.0, -1.0], -1.0, edge=20 * PS)
    waves["v(ampout)"] = ampout
    return waves, one, zero


def test_data_figures_known_answers():
    waves, one, zero = data_path_waves()
    figures = char.data_figures(waves, VDD)
    grid = np.arange(char.PULSE_SAMPLES) * char.STEP

    words = char.latency_words()
    falls = sum(edge == "fall" for _, _, edge in words)
    expected = lane.WORD_SETUP + lane.SERIALIZER_LATENCY + LAUNCH_SHIFT + FALL_EXTRA * falls / len(words)
    assert figures["tx_latency"] == pytest.approx(expected, abs=0.05 * PS)
    assert figures["t_data"] == pytest.approx(T_DATA, abs=0.05 * PS)
    assert figures["t_data_isolated"] == pytest.approx(T_ISOLATED, abs=0.05 * PS)
    assert figures["tx_short_run_shift"] == pytest.approx(SHORT_RUN_SHIFT, abs=0.05 * PS)
    assert figures["tx_rise_less_fall"] == pytest.approx(-FALL_EXTRA, abs=0.05 * PS)

    assert np.allclose(figures["pulse_victim"], victim_pulse(grid, 0.0), rtol=0, atol=0.2e-3)
    assert figures["pulse_victim"].max() == pytest.approx(0.2, abs=2e-3)
    for index, height in enumerate(AGGRESSOR_HEIGHTS):
        measured = figures[f"pulse_aggressor{index + 1}"]
        assert np.allclose(measured, crosstalk(grid, 0.0, height), rtol=0, atol=0.05e-3)
    assert figures["fit_window"] == pytest.approx((one - 2 * UI, zero + 12 * UI), abs=0.01 * PS)


def test_data_figures_other_delay():
    waves, _, _ = data_path_waves(t_data=2 * T_DATA)
    assert char.data_figures(waves, VDD)["t_data"] == pytest.approx(2 * T_DATA, abs=0.05 * PS)


def test_data_figures_aggressor_out_of_place():
    waves, _, _ = data_path_waves(late_aggressor=1)
    with pytest.raises(MeasureError):
        char.data_figures(waves, VDD)


def test_data_figures_amplifier_not_inverting():
    waves, _, _ = data_path_waves()
    waves["v(ampout)"] = 0.68 - waves["v(ampout)"]
    with pytest.raises(MeasureError):
        char.data_figures(waves, VDD)


@pytest.mark.parametrize("short_run_shift, fall_extra", [(4 * PS, 0.0), (-4 * PS, 0.0), (0.0, 3 * PS), (0.0, -3 * PS),
                                                    (1.5 * PS, -2 * PS)])
def test_tx_short_run_shift_sign_and_size(short_run_shift, fall_extra):
    waves, _, _ = data_path_waves(short_run_shift=short_run_shift, fall_extra=fall_extra)
    shift, rise_less_fall = char.tx_short_run_shift(waves["time"], waves["v(txd)"], VDD)
    assert shift == pytest.approx(short_run_shift, abs=0.05 * PS)
    assert rise_less_fall == pytest.approx(-fall_extra, abs=0.05 * PS)


def test_tx_short_run_shift_inverted_txd():
    waves, _, _ = data_path_waves(short_run_shift=4 * PS)
    with pytest.raises(MeasureError):
        char.tx_short_run_shift(waves["time"], VDD - waves["v(txd)"], VDD)


@pytest.mark.parametrize("bit", [char.ISOLATED_ONE + 1, char.ISOLATED_ZERO + 1])
def test_tx_short_run_shift_missing_closing_edge(bit):
    waves, _, _ = data_path_waves()
    time = waves["time"]
    start = lane.launch_time(bit) - UI / 2
    held = (time > start) & (time < start + 1.5 * UI)
    waves["v(txd)"][held] = np.interp(start, time, waves["v(txd)"])
    with pytest.raises(MeasureError):
        char.tx_short_run_shift(time, waves["v(txd)"], VDD)


def test_data_figures_missing_vector():
    waves, _, _ = data_path_waves()
    del waves["v(aggressor2_src)"]
    with pytest.raises(KeyError):
        char.data_figures(waves, VDD)


def test_data_figures_missing_txd():
    waves, _, _ = data_path_waves()
    del waves["v(txd)"]
    with pytest.raises(KeyError):
        char.data_figures(waves, VDD)


# Crossings and latency

def test_nearest_crossing_sense_and_reach():
    time = np.arange(0.0, 1000 * PS, STEP)
    value = ramps(time, [200 * PS, 260 * PS, 600 * PS], [VDD, 0.0, VDD], 0.0)

    assert char.nearest_crossing(time, value, VDD / 2, "rise", 250 * PS, UI) == pytest.approx(200 * PS)
    assert char.nearest_crossing(time, value, VDD / 2, "fall", 220 * PS, UI) == pytest.approx(260 * PS)
    with pytest.raises(MeasureError):
        char.nearest_crossing(time, value, VDD / 2, "rise", 400 * PS, UI)
    with pytest.raises(MeasureError):
        char.nearest_crossing(time, np.zeros_like(time), VDD / 2, "rise", 400 * PS, UI)


@pytest.mark.parametrize("delays", [(466 * PS, 470 * PS), (470 * PS, 466 * PS)])
def test_tx_latency_mean_of_words(delays):
    time = np.arange(0.0, 2000 * PS, STEP)
    clocks = np.array([100, 600, 1100]) * PS
    clock = ramps(time, np.concatenate([clocks, clocks + 250 * PS]), [VDD] * 3 + [0.0] * 3, 0.0)
    txd = ramps(time, [clocks[0] + delays[0], clocks[1] + delays[1]], [VDD, 0.0], 0.0)
    words = [(clocks[0], clocks[0] + 466 * PS, "rise"), (clocks[1], clocks[1] + 466 * PS, "fall")]
    mean, each = char.tx_latency(time, clock, txd, VDD, words)

    assert np.allclose(each, delays, rtol=0, atol=0.01 * PS)
    assert mean == pytest.approx(468 * PS, abs=0.01 * PS)
    with pytest.raises(MeasureError):
        char.tx_latency(time, clock, txd, VDD, [])
    with pytest.raises(MeasureError):
        char.tx_latency(time, clock, np.zeros_like(txd), VDD, words)


def test_data_figures_read_the_tx_die_of_a_split():
    plain = char.data_figures(data_path_waves()[0], VDD)
    waves, _, _ = data_path_waves()
    for name in ("v(txd)", "v(ck2_in)", "v(aggressor1_src)", "v(aggressor2_src)"):
        waves[name] = waves[name] * 0.8 / VDD
    figures = char.data_figures(waves, (0.8, 0.6))

    for name in ("tx_latency", "tx_short_run_shift", "tx_rise_less_fall", "t_data", "t_data_isolated"):
        assert figures[name] == pytest.approx(plain[name], abs=0.05 * PS), name
    assert np.allclose(figures["pulse_aggressor1"], plain["pulse_aggressor1"], rtol=0, atol=0.05e-3)


def test_corner_comment_names_a_split():
    setup = {"name": "ss_hot", "process": "ss", "vdd": 0.665, "temp": 110.0, "rscale": 0.8, "cscale": 1.1,
             "wire": 1.0}
    plain = char.corner_comment(setup)
    assert "die" not in plain and "0.665 V, 110 C" in plain
    assert char.corner_comment({**setup, "vdd_tx": 0.665, "vdd_rx": 0.665}) == plain
    assert char.corner_comment({**setup, "vdd_tx": 0.735, "vdd_rx": 0.665}).endswith(
        "wire load 1, TX die at 0.735 V, RX die at 0.665 V")


def test_pattern_shape():
    stream = char.victim_stream()
    one, zero, window = char.ISOLATED_ONE, char.ISOLATED_ZERO, char.WINDOW_BITS

    assert list(stream[:char.BALANCED_BITS]) == [1, 1, 0, 0, 1, 1, 0, 0]
    assert stream[one] == 1 and not np.any(stream[one - 8:one]) and not np.any(stream[one + 1:one + window])
    assert stream[zero] == 0 and np.all(stream[zero - 8:zero]) and np.all(stream[zero + 1:zero + window])
    for start in char.AGGRESSOR_STARTS:
        assert len(set(stream[start - 3:start + window])) == 1
        assert start + window <= char.PATTERN_BITS
    senses = [edge for _, _, edge in char.latency_words()]
    assert "rise" in senses and "fall" in senses


def test_deck_pulses_aggressors_in_turn():
    body, vectors, stop = char.data_path_deck(VDD, 0.337)
    for index, bit in enumerate(char.AGGRESSOR_STARTS):
        line = next(text for text in body.splitlines() if text.startswith(f"Vaggressor{index + 1} "))
        fields = line[line.index("pwl(") + 4:line.rindex(")")].split()
        times = np.array([float(field.rstrip("p")) for field in fields[0::2]]) * PS
        values = np.array([float(field) for field in fields[1::2]])
        assert values[0] == pytest.approx(VDD / 2)
        assert np.interp(char.launch_nominal(bit) + UI / 2, times, values) == pytest.approx(VDD)
        assert np.interp(char.launch_nominal(bit) - UI / 2, times, values) == pytest.approx(0.0)
        assert np.interp(char.launch_nominal(bit) + 1.5 * UI, times, values) == pytest.approx(0.0)
        assert np.count_nonzero(np.isclose(values, VDD)) == 2
    assert stop >= char.launch_nominal(char.AGGRESSOR_STARTS[-1]) + 12 * UI
    assert f"v(aggressor{len(char.AGGRESSOR_STARTS)}_src)" in vectors


def test_deck_starts_the_channel_lines_at_their_levels():
    lines = char.data_path_deck(VDD, 0.337)[0].splitlines()
    assert ".param channel_rest_v=0.33700" in lines
    assert ".param channel_rest_a1=0.35000" in lines and ".param channel_rest_a2=0.35000" in lines


# Pulse extraction

def test_pulse_after_removes_drift_and_level():
    time = np.arange(-5 * UI, 20 * UI, STEP)
    start = 1.7 * PS
    drift = 0.4 + 1e-3 / UI * time
    signal = drift + bump(time, start + 1.3 * UI, 0.05, 3 * UI)
    grid = start + np.arange(char.PULSE_SAMPLES) * char.STEP
    pulse = char.pulse_after(time, signal, start)

    assert pulse.shape == (char.PULSE_SAMPLES,)
    assert np.allclose(pulse, bump(grid, start + 1.3 * UI, 0.05, 3 * UI), rtol=0, atol=1e-6)
    assert np.allclose(char.pulse_after(time, -signal, start, sign=-1), pulse, rtol=0, atol=1e-9)


@pytest.mark.parametrize("centre", [-1.5 * UI, 11 * UI], ids=["before", "end"])
def test_pulse_after_not_quiet(centre):
    time = np.arange(-5 * UI, 20 * UI, STEP)
    signal = bump(time, centre - UI, 0.01, 2 * UI)
    with pytest.raises(MeasureError, match="not quiet"):
        char.pulse_after(time, signal, 0.0)


def test_pulse_after_outside():
    time = np.arange(0.0, 20 * UI, STEP)
    with pytest.raises(MeasureError, match="outside"):
        char.pulse_after(time, np.zeros_like(time), UI)
    with pytest.raises(MeasureError, match="outside"):
        char.pulse_after(time, np.zeros_like(time), 9 * UI)


# Amplifier curve and pole

def tanh_sweep(rest, gain=0.25, points=char.CURVE_POINTS, invert=True):
    sweep = rest + np.linspace(-char.CURVE_SPAN, char.CURVE_SPAN, points)
    sign = -1 if invert else 1
    return sweep, 0.36 + sign * gain * np.tanh((sweep - rest) / 0.05)


def test_amp_curve_data_sense():
    sweep, out = tanh_sweep(0.337)
    inputs, outputs, rest_out = char.amp_curve(sweep, out, 0.337)

    assert inputs == pytest.approx(np.linspace(-300, 300, 41))
    assert outputs == pytest.approx(250 * np.tanh(inputs / 50), abs=1e-9)
    assert outputs[-1] > 0 > outputs[0]
    assert rest_out == pytest.approx(0.36)


@pytest.mark.parametrize("case", ["points", "centre", "sense", "order"])
def test_amp_curve_bad_sweep(case):
    sweep, out = tanh_sweep(0.337)
    if case == "points":
        sweep, out = tanh_sweep(0.337, points=40)
    elif case == "centre":
        sweep = sweep + 0.002
    elif case == "sense":
        sweep, out = tanh_sweep(0.337, invert=False)
    else:
        sweep, out = sweep[::-1], out[::-1]
    with pytest.raises(MeasureError):
        char.amp_curve(sweep, out, 0.337)


def test_one_pole_step():
    tau = 12 * PS
    step = 0.1 * PS
    values = np.concatenate([np.zeros(10), np.ones(2000)])
    result = char.one_pole(values, step, tau)
    elapsed = (np.arange(2000) + 1) * step

    assert np.all(result[:10] == 0)
    assert np.allclose(result[10:], 1 - np.exp(-elapsed / tau), atol=5e-3)
    assert np.interp(0.5, result[10:], elapsed) == pytest.approx(tau * math.log(2), rel=0.02)


def pole_case(tau, delay, offset):
    time = np.arange(0.0, 3000 * PS, 0.5 * PS)
    bits = [0] * 6 + [1] + [0] * 9 + [1] * 10 + [0] + [1] * 8 + [0] * 8
    pad = ramps(time, 200 * PS + np.arange(len(bits)) * UI, [120 if bit else -120 for bit in bits], -120,
                edge=25 * PS)
    curve_in = np.linspace(-300, 300, 41)
    curve_out = 250 * np.tanh(curve_in / 50)
    shaped = np.interp(pad, curve_in, curve_out)
    out = np.interp(time - delay, time, char.one_pole(shaped, 0.5 * PS, tau)) + offset
    return time, pad, out, curve_in, curve_out


@pytest.mark.parametrize("tau, delay", [(12 * PS, 20 * PS), (24 * PS, 35 * PS)])
def test_fit_pole_known(tau, delay):
    time, pad, out, curve_in, curve_out = pole_case(tau, delay, 3.0)
    fitted, found_delay, offset, residual = char.fit_pole(time, pad, out, curve_in, curve_out,
                                                          (400 * PS, 2700 * PS))

    assert fitted == pytest.approx(tau, rel=0.02)
    assert found_delay == pytest.approx(delay, abs=0.5 * PS)
    assert offset == pytest.approx(3.0, abs=0.1)
    assert residual < 0.5


def test_fit_pole_limits():
    time, pad, out, curve_in, curve_out = pole_case(12 * PS, 20 * PS, 0.0)
    with pytest.raises(MeasureError, match="outside"):
        char.fit_pole(time, pad, out, curve_in, curve_out, (100 * PS, 2700 * PS))
    with pytest.raises(MeasureError, match="end of the searched range"):
        char.fit_pole(time, pad, np.interp(pad, curve_in, curve_out), curve_in, curve_out,
                      (400 * PS, 2700 * PS))


# rx_vref from the netlist

SCALES = {"rscale": 0.8, "cscale": 1.1, "wire": 2.0}


@pytest.mark.parametrize("text, value", [
    ("{50k*rscale}", 40e3),
    ("100f", 100e-15),
    ("{100f*cscale}", 110e-15),
    ("{0.15f*wire + 0.03f*4}", 0.42e-15),
    ("1meg", 1e6),
    ("2.5e-3", 2.5e-3),
    ("{(1k + 1k)/4}", 500.0),
    ("10kohm", 10e3),
])
def test_spice_value(text, value):
    assert char.spice_value(text, SCALES) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["{50k*scale}", "{__import__('os')}", "{50k*}", "{rscale.real}", "abc"])
def test_spice_value_garbled(text):
    with pytest.raises(MeasureError):
        char.spice_value(text, SCALES)


VREF = """* other cells
.subckt rx_amp_out in out vdd vss
Rfb out gate {12k*rscale}
.ends rx_amp_out
.subckt rx_vref in ref vdd vss
Rmean in ref {20k*rscale} $ mean
Cmean ref vss
+ {40f*cscale}
Cref ref vss {2f*wire}
.ends rx_vref
"""


def test_vref_tau_known():
    expected = 20e3 * 0.8 * (40e-15 * 1.1 + 2e-15 * 2.0)
    assert char.vref_tau(VREF, SCALES) == pytest.approx(expected, rel=1e-12)


def test_vref_tau_checkout_netlist():
    text = (ROOT / "circuits" / "rx_vref.sp").read_text()
    nominal = char.vref_tau(text, {"rscale": 1.0, "cscale": 1.0, "wire": 1.0})
    assert 2e-9 < nominal < 10e-9
    slow = char.vref_tau(text, {"rscale": 1.2, "cscale": 1.1, "wire": 1.0})
    assert slow == pytest.approx(nominal * 1.32, rel=0.01)


@pytest.mark.parametrize("text", [
    VREF.replace(".ends rx_vref", ""),
    VREF.replace("rx_vref", "rx_mean"),
    VREF.replace("Cref ref vss", "Cref in vss"),
    VREF.replace("Rmean in ref", "Rmean in vss"),
    VREF.replace("{2f*wire}", "{2f*load}"),
    VREF.replace("Cref ref vss", "Rpar in ref {20k}\nCref ref vss"),
    VREF.replace("Cref ref vss", "Cref ref vdd"),
], ids=["unterminated", "absent", "foreign_capacitor", "no_resistor", "unknown_parameter", "two_resistors",
        "capacitor_to_vdd"])
def test_vref_tau_garbled(text):
    with pytest.raises(MeasureError):
        char.vref_tau(text, SCALES)


# Parameter file

def full_params():
    rng = np.random.default_rng(5)
    params = dict(char.CONSTANTS)
    for name, count in char.PARAMETERS.items():
        if name not in params:
            params[name] = list(rng.normal(size=count)) if count and count > 1 else float(rng.normal())
    params["amp_curve_in_mv"] = list(np.linspace(-300, 300, 41))
    params["amp_curve_out_mv"] = list(250 * np.tanh(np.linspace(-6, 6, 41)))
    params.update(char.stated_insertions("tt", 0.70, 25.0))
    return params


def test_params_round_trip(tmp_path):
    params = full_params()
    path = char.write_params(tmp_path / "params.txt", params, "made here at corner tt, wire load 1",
                             notes=["amp_pole_residual_mv = 4.1"])
    lines = path.read_text().splitlines()
    read = char.read_params(path)

    assert lines[0] == "# made here at corner tt, wire load 1"
    assert len([line for line in lines if not line.startswith("#")]) == len(char.PARAMETERS)
    assert set(read) == set(char.PARAMETERS)
    assert read["step_ps"] == 3.90625 and read["ui_ps"] == 62.5
    for name, value in params.items():
        if char.PARAMETERS[name] == 1:
            assert isinstance(read[name], float)
            assert read[name] == pytest.approx(value, abs=1e-6)
        else:
            assert np.allclose(read[name], value, rtol=0, atol=1e-6)
            assert len(read[name]) == len(value)


@pytest.mark.parametrize("change", ["missing", "unknown", "short", "long", "nan", "inf", "text", "curve_order",
                                    "curve_length", "step", "shift_missing", "shift_large",
                                    "shift_large_negative"])
def test_write_params_refuses(tmp_path, change):
    params = full_params()
    if change == "missing":
        del params["t_data_ps"]
    elif change == "unknown":
        params["t_data_fs"] = 1.0
    elif change == "short":
        params["pulse_aggressor2_mv"] = params["pulse_aggressor2_mv"][:-1]
    elif change == "long":
        params["ring_period_ps"] = [1.0, 2.0, 3.0]
    elif change == "nan":
        params["t_clock_mean_ps"][17] = float("nan")
    elif change == "inf":
        params["vref_tau_ps"] = float("inf")
    elif change == "text":
        params["amp_pole_ps"] = "fast"
    elif change == "curve_order":
        params["amp_curve_in_mv"] = params["amp_curve_in_mv"][::-1]
    elif change == "curve_length":
        params["amp_curve_out_mv"] = params["amp_curve_out_mv"][:-1]
    elif change == "shift_missing":
        del params["tx_short_run_shift_ps"]
    elif change == "shift_large":
        params["tx_short_run_shift_ps"] = 15.7
    elif change == "shift_large_negative":
        params["tx_short_run_shift_ps"] = -15.7
    else:
        params["step_ps"] = 4.0
    with pytest.raises(char.ParameterError):
        char.write_params(tmp_path / "params.txt", params, "comment")
    assert not (tmp_path / "params.txt").exists()


def test_write_params_comment(tmp_path):
    with pytest.raises(char.ParameterError):
        char.write_params(tmp_path / "params.txt", full_params(), "two\nlines")


@pytest.mark.parametrize("change", ["no_comment", "garbled", "number", "twice", "missing", "unknown", "short"])
def test_read_params_refuses(tmp_path, change):
    path = char.write_params(tmp_path / "params.txt", full_params(), "comment")
    lines = path.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("t_data_ps = "))
    if change == "no_comment":
        lines = lines[1:]
    elif change == "garbled":
        lines[index] = lines[index].replace(" = ", "=")
    elif change == "number":
        lines[index] = "t_data_ps = 12.5ps"
    elif change == "twice":
        lines.append(lines[index])
    elif change == "missing":
        del lines[index]
    elif change == "unknown":
        lines.append("t_data_fs = 1.0")
    else:
        line = next(number for number, line in enumerate(lines) if line.startswith("pulse_victim_mv = "))
        lines[line] = lines[line].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(char.ParameterError):
        char.read_params(path)


def test_read_params_missing_file(tmp_path):
    with pytest.raises(char.ParameterError):
        char.read_params(tmp_path / "absent.txt")


# The whole characterisation, with the runs stood in

def clock_values():
    params = full_params()
    return {name: params[name] for name in char.CLOCK_NAMES}


@pytest.fixture
def stood_in(tmp_path, monkeypatch):
    data = {name: value for name, value in full_params().items()
            if name not in char.CLOCK_NAMES and name not in char.CONSTANTS and name not in char.STATED_NAMES}
    monkeypatch.setattr(char.lane, "trip_point", lambda setup: 0.337)
    monkeypatch.setattr(char, "characterise_data", lambda setup, rest, report: dict(data))
    module = types.ModuleType("clock_char")
    module.characterise_clock = lambda setup, rest: clock_values()
    monkeypatch.setitem(sys.modules, "clock_char", module)
    setup = {"name": "ss_hot", "process": "ss", "vdd": 0.665, "temp": 110.0, "rscale": 0.8, "cscale": 1.1,
             "wire": 2.0, "dir": tmp_path, "header": "", "netlist": ""}
    return setup, module


def test_characterise_writes_file(stood_in):
    setup, _ = stood_in
    path = char.characterise(setup)
    first = path.read_text().splitlines()[0]

    assert path == setup["dir"] / "params.txt"
    assert first.startswith("# ") and "ss_hot" in first and "wire load 2" in first
    read = char.read_params(path)
    assert set(read) == set(char.PARAMETERS)
    assert read["lane_clock_insertion_ps"] == 40.0 and read["ser_less_word_insertion_ps"] == 10.0


@pytest.mark.parametrize("process, vdd, temp, lane_clock", [
    ("ss", 0.665, 110.0, 40.0), ("ss", 0.665, 0.0, 40.0), ("ff", 0.735, 0.0, 25.0), ("ff", 0.665, 110.0, 25.0),
    ("tt", 0.70, 25.0, 32.5), ("ss", 0.70, 25.0, 32.5), ("ff", 0.70, 25.0, 32.5)])
def test_stated_insertions(process, vdd, temp, lane_clock):
    stated = char.stated_insertions(process, vdd, temp)
    assert stated == {"lane_clock_insertion_ps": lane_clock, "ser_less_word_insertion_ps": 10.0}


@pytest.mark.parametrize("process, vdd, temp", [("tt", 0.665, 110.0), ("", 0.70, 0.0), ("sf", 0.735, 0.0)])
def test_stated_insertions_need_a_stated_corner(process, vdd, temp):
    with pytest.raises(char.ParameterError):
        char.stated_insertions(process, vdd, temp)


@pytest.mark.parametrize("name", ["lane_clock_insertion_ps", "ser_less_word_insertion_ps"])
def test_file_without_an_insertion_fails(tmp_path, name):
    path = char.write_params(tmp_path / "params.txt", full_params(), "comment")
    lines = [line for line in path.read_text().splitlines() if not line.startswith(name + " = ")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(char.ParameterError):
        char.read_params(path)


def test_negative_insertion_refused(tmp_path):
    params = full_params()
    params["lane_clock_insertion_ps"] = -1.0
    with pytest.raises(char.ParameterError):
        char.write_params(tmp_path / "params.txt", params, "comment")


@pytest.mark.parametrize("change", ["missing", "extra"])
def test_characterise_clock_names(stood_in, change):
    setup, module = stood_in
    values = clock_values()
    if change == "missing":
        del values["deser_latency_ps"]
    else:
        values["t_data_ps"] = 1.0
    module.characterise_clock = lambda setup, rest: values
    with pytest.raises(char.ParameterError):
        char.characterise(setup)
    assert not (setup["dir"] / "params.txt").exists()
