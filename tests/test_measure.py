"""Tests of the waveform measurements in benches/measure.py."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import (MeasureError, align_bits, amplifier_eye, crossings, decide, edge_delay,
                     energy, eye_opening, first_after, margin_scan, phase_mod,
                     read_wrdata, sampling_error, threshold_eye_width, wrap)

PS = 1e-12
UI = 62.5 * PS
VDD = 0.7


# Synthetic waveforms

def clock(period, delay, edge, cycles, step=0.25 * PS):
    """Clock from 0 to VDD with linear edges, sampled every `step`."""
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        rise = delay + cycle * period
        fall = rise + period / 2
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD),
                   (fall - edge / 2, VDD), (fall + edge / 2, 0.0)]
    stop = delay + cycles * period
    points.append((stop, 0.0))
    corners = np.array(points)
    time = np.arange(0.0, stop, step)
    return time, np.interp(time, corners[:, 0], corners[:, 1])


def nrz(levels, edge, shifts=None, start=0.0):
    """NRZ waveform holding levels[n] in bit n, with a linear edge centred on each boundary.

    The waveform runs from one UI before `start` to one UI after the last bit.
    shifts[n] moves the boundary between bits n - 1 and n.
    """
    levels = np.asarray(levels, dtype=float)
    shifts = np.zeros(levels.size) if shifts is None else np.asarray(shifts, dtype=float)
    time = [start - UI]
    value = [levels[0]]
    for n in range(1, levels.size):
        boundary = start + n * UI + shifts[n]
        time += [boundary - edge / 2, boundary + edge / 2]
        value += [levels[n - 1], levels[n]]
    time.append(start + (levels.size + 1) * UI)
    value.append(levels[-1])
    return np.array(time), np.array(value)


def triangle(time, centre, height, half_width):
    return height * np.maximum(0.0, 1.0 - np.abs(time - centre) / half_width)


def random_bits(count, seed=11):
    return np.random.default_rng(seed).integers(0, 2, count)


def write_wrdata(path, rows):
    with open(path, "w") as handle:
        for row in rows:
            handle.write("".join(f" {field: .8e}" for field in row) + " \n")


# read_wrdata

def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "run.txt"
    time = np.arange(5) * PS
    write_wrdata(path, [(t, 0.1 * k, t, -0.2 * k) for k, t in enumerate(time)])
    data = read_wrdata(path, ["v(out)", "v(outb)"])

    assert np.allclose(data["time"], time, rtol=0, atol=1e-20)
    assert np.allclose(data["v(out)"], 0.1 * np.arange(5))
    assert np.allclose(data["v(outb)"], -0.2 * np.arange(5))


def test_read_wrdata_repeated_time_keeps_last(tmp_path):
    path = tmp_path / "run.txt"
    write_wrdata(path, [(0, 0.0), (1 * PS, 0.1), (1 * PS, 0.3), (2 * PS, 0.4)])
    data = read_wrdata(path, ["v(out)"])

    assert np.allclose(data["time"], [0, 1 * PS, 2 * PS], rtol=0, atol=1e-20)
    assert np.allclose(data["v(out)"], [0.0, 0.3, 0.4])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])


@pytest.mark.parametrize("text", [
    " 0 0.1 0\n 1e-12 0.2 1e-12\n",
    " 0 0.1\n 1e-12 0.2\n 2e-12 0.3 5\n",
    " time v(out)\n 0 0.1\n 1e-12 0.2\n",
    " 0 0.1\n 1e-12 nan\n 2e-12 0.3\n",
    " 0 0.1\n 2e-12 0.2\n 1e-12 0.3\n",
    " 0 0.1\n",
    " 1e-12 0.1\n 1e-12 0.2\n",
    "",
], ids=["columns", "ragged", "header", "nan", "backwards", "one_row", "one_time", "empty"])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(out)"])


# crossings

def test_crossings_by_edge():
    time = np.array([0, 10, 30, 50]) * PS
    value = np.array([0.0, 1.0, -1.0, 1.0])

    assert np.allclose(crossings(time, value, 0.25, "rise") / PS, [2.5, 42.5])
    assert np.allclose(crossings(time, value, 0.25, "fall") / PS, [17.5])
    assert np.allclose(crossings(time, value, 0.25, "both") / PS, [2.5, 17.5, 42.5])


def test_crossings_moving_level():
    time = np.array([0, 100]) * PS
    value = np.full(2, 0.35)
    rising_level = np.array([0.0, 0.7])

    assert np.allclose(crossings(time, value, rising_level, "fall") / PS, [50.0])
    assert crossings(time, value, rising_level, "rise").size == 0
    assert np.allclose(crossings(time, value, rising_level[::-1], "rise") / PS, [50.0])


@pytest.mark.parametrize("time, value, edge", [
    ([0, 1, 2], [0, 1, 0], "up"),
    ([0, 1, 2], [0, 1], "rise"),
    ([0], [0], "rise"),
    ([0, 1, 2, 3], [0, 1, np.nan, 0], "both"),
], ids=["edge", "length", "short", "nan"])
def test_crossings_garbled(time, value, edge):
    with pytest.raises(MeasureError):
        crossings(np.array(time, dtype=float), np.array(value, dtype=float), 0.5, edge)


# first_after

def test_first_after():
    times = np.array([1.0, 2.0, 3.0]) * PS

    assert first_after(times, 0.5 * PS) == times[0]
    assert first_after(times, 2.0 * PS) == times[2]


@pytest.mark.parametrize("times", [np.array([1.0, 2.0]) * PS, np.array([])], ids=["late", "empty"])
def test_first_after_none(times):
    with pytest.raises(MeasureError):
        first_after(times, 2.5 * PS)


# edge_delay

def test_edge_delay_ramps():
    time = np.arange(0, 300, 0.25) * PS
    launch = np.interp(time, [100.3 * PS, 110.3 * PS], [0.0, VDD])
    arrive = np.interp(time, [120.3 * PS, 130.3 * PS], [0.0, 0.5])
    delays = edge_delay(time, launch, arrive, VDD / 2, 0.25)

    assert delays.size == 1
    assert delays[0] == pytest.approx(20 * PS, abs=0.1 * PS)

    with pytest.raises(MeasureError):
        edge_delay(time, launch, arrive, VDD / 2, 0.25, arrive_edge="fall")
    with pytest.raises(MeasureError):
        edge_delay(time, launch, arrive, VDD / 2, 0.25, launch_edge="fall")
    with pytest.raises(MeasureError):
        edge_delay(time, arrive, launch, 0.25, VDD / 2)


def test_edge_delay_clocks():
    period = 2 * UI
    time, launch = clock(period, 100.3 * PS, 8 * PS, 6)
    arrive = np.interp(time - 20 * PS, time, launch, left=0.0)
    delays = edge_delay(time, launch, arrive, VDD / 2, VDD / 2)

    assert delays.size >= 5
    assert np.allclose(delays, 20 * PS, rtol=0, atol=0.1 * PS)

    late = edge_delay(time, launch, arrive, VDD / 2, VDD / 2, start=300 * PS)
    assert late.size == delays.size - 2

    swapped_edge = edge_delay(time, launch, arrive, VDD / 2, VDD / 2, arrive_edge="fall")
    assert np.allclose(swapped_edge, 20 * PS + UI, rtol=0, atol=0.1 * PS)

    swapped_inputs = edge_delay(time, arrive, launch, VDD / 2, VDD / 2)
    assert np.allclose(swapped_inputs, period - 20 * PS, rtol=0, atol=0.1 * PS)


def test_edge_delay_no_arrival():
    time = np.arange(0, 200, 0.25) * PS
    launch = np.interp(time, [100 * PS, 110 * PS], [0.0, VDD])
    with pytest.raises(MeasureError):
        edge_delay(time, launch, np.zeros_like(time), VDD / 2, VDD / 2)


# phase_mod and wrap

def test_phase_mod_mean():
    cycles = np.arange(40)
    jitter = np.where(cycles % 2, 1.0, -1.0) * PS
    instants = 10.3 * PS + cycles * UI + jitter

    assert phase_mod(instants, UI) == pytest.approx(10.3 * PS, abs=1e-3 * PS)
    assert phase_mod(instants, UI, origin=15 * PS) == pytest.approx(UI - 4.7 * PS, abs=1e-3 * PS)


def test_phase_mod_across_wrap():
    cycles = np.arange(1, 41)
    instants = cycles * UI + np.where(cycles % 2, 1.0, -2.0) * PS

    assert phase_mod(instants, UI) == pytest.approx(UI - 0.5 * PS, abs=0.02 * PS)


def test_phase_mod_stays_below_period():
    phase = phase_mod([-1e-30], UI)
    assert 0 <= phase < UI
    assert min(phase, UI - phase) < 1e-3 * PS


@pytest.mark.parametrize("instants, period", [
    ([], UI),
    ([1 * PS, np.nan], UI),
    ([1 * PS], 0.0),
    ([1 * PS], -UI),
], ids=["empty", "nan", "zero_period", "negative_period"])
def test_phase_mod_garbled(instants, period):
    with pytest.raises(MeasureError):
        phase_mod(instants, period)


def test_wrap():
    delta = np.array([70.0, -40.0, -7.0, 31.25, -31.25, 0.0]) * PS
    expected = np.array([7.5, 22.5, -7.0, -31.25, -31.25, 0.0]) * PS

    assert np.allclose(wrap(delta, UI), expected, rtol=0, atol=1e-6 * PS)
    assert wrap(132.5 * PS, UI) == pytest.approx(7.5 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("period", [0.0, -UI])
def test_wrap_garbled(period):
    with pytest.raises(MeasureError):
        wrap(10 * PS, period)


# align_bits

def test_align_bits_shift_and_errors():
    sent = random_bits(64, seed=3)
    received = np.concatenate((random_bits(20, seed=4), sent[:40]))
    received[25] ^= 1
    received[33] ^= 1
    received[50] ^= 1

    assert align_bits(sent, received, 32) == (20, 3, 32)


@pytest.mark.parametrize("true_errors", [0, 2])
@pytest.mark.parametrize("true_place, decoy_place", [(70, 10), (10, 70)])
def test_align_bits_near_miss(true_place, decoy_place, true_errors):
    compare = 32
    sent = random_bits(compare, seed=5)
    received = random_bits(120, seed=6)
    true_copy = sent.copy()
    true_copy[:true_errors] ^= 1
    decoy = sent.copy()
    decoy[-(true_errors + 1):] ^= 1
    received[true_place:true_place + compare] = true_copy
    received[decoy_place:decoy_place + compare] = decoy

    assert align_bits(sent, received, compare) == (true_place, true_errors, compare)


@pytest.mark.parametrize("sent, received, compare", [
    (np.ones(16, int), np.ones(40, int), 0),
    (np.ones(16, int), np.ones(40, int), 17),
    (np.ones(16, int), np.ones(15, int), 16),
    (np.ones(16, int), np.full(40, 2), 16),
], ids=["none", "few_sent", "few_received", "not_binary"])
def test_align_bits_garbled(sent, received, compare):
    with pytest.raises(MeasureError):
        align_bits(sent, received, compare)


# decide

def test_decide_fixed_level():
    time = np.array([0, 10, 20, 30]) * PS
    value = np.array([0.0, 1.0, 0.0, -1.0])
    instants = np.array([2, 7, 12, 18, 25]) * PS

    assert list(decide(time, value, 0.5, instants)) == [0, 1, 1, 0, 0]
    assert list(decide(time, value, -0.3, instants)) == [1, 1, 1, 1, 0]


def test_decide_moving_level():
    time = np.array([0, 100]) * PS
    value = np.full(2, 0.35)
    level = np.array([0.0, 0.7])
    instants = np.array([20, 80]) * PS

    assert list(decide(time, value, level, instants)) == [1, 0]
    assert list(decide(time, value, level[::-1], instants)) == [0, 1]


@pytest.mark.parametrize("value, instants", [
    ([0.0, 1.0, 0.0], [5.0, 25.0]),
    ([0.0, 1.0, 0.0], [-1.0, 5.0]),
    ([0.0, np.nan, 0.0], [5.0]),
], ids=["after_end", "before_start", "nan"])
def test_decide_garbled(value, instants):
    time = np.array([0, 10, 20]) * PS
    with pytest.raises(MeasureError):
        decide(time, np.array(value), 0.5, np.array(instants) * PS)


# eye_opening

AMPLITUDE = 0.1


def test_eye_height_and_width():
    bits = random_bits(200)
    jitter = 0.103 * UI
    shifts = np.where(np.arange(bits.size) % 2, jitter, -jitter)
    time, diff = nrz(np.where(bits, AMPLITUDE, -AMPLITUDE), 4 * PS, shifts, start=100 * PS)
    height, width, phase = eye_opening(time, diff, bits, 100 * PS, UI)

    assert height == pytest.approx(2 * AMPLITUDE, abs=1e-9)
    assert width == pytest.approx(1 - 2 * 0.103, abs=0.01)
    assert jitter + 2 * PS <= phase <= UI - jitter - 2 * PS


@pytest.mark.parametrize("delay, centre", [(0.2, 0.7), (-0.2, 0.3)])
def test_eye_best_phase(delay, centre):
    bits = random_bits(200)
    levels = np.where(bits, AMPLITUDE, -AMPLITUDE)
    time = 100 * PS + (np.arange(-1, bits.size + 1) + 0.5 + delay) * UI
    diff = np.concatenate(([levels[0]], levels, [levels[-1]]))
    height, width, phase = eye_opening(time, diff, bits, 100 * PS, UI)

    assert phase == pytest.approx(centre * UI, abs=UI / 125)
    assert height == pytest.approx(2 * AMPLITUDE, rel=1e-3)
    assert width == pytest.approx(0.8, abs=0.01)


@pytest.mark.parametrize("weak_one, weak_zero", [(10, 151), (150, 11)])
def test_eye_worst_bits(weak_one, weak_zero):
    bits = random_bits(200)
    bits[[10, 150]] = 1
    bits[[11, 151]] = 0
    levels = np.where(bits, AMPLITUDE, -AMPLITUDE)
    levels[weak_one] = 0.7 * AMPLITUDE
    levels[weak_zero] = -0.4 * AMPLITUDE
    time, diff = nrz(levels, 4 * PS, start=100 * PS)
    height, width, phase = eye_opening(time, diff, bits, 100 * PS, UI)

    assert height == pytest.approx(1.1 * AMPLITUDE, abs=1e-9)
    assert width > 0.9


def test_eye_closed():
    bits = random_bits(200)
    time, diff = nrz(np.where(bits, -AMPLITUDE, AMPLITUDE), 4 * PS, start=100 * PS)
    height, width, phase = eye_opening(time, diff, bits, 100 * PS, UI)

    assert height < 0
    assert width == 0.0


@pytest.mark.parametrize("case", ["ones", "few_bits", "past_end", "before_start", "nan"])
def test_eye_garbled(case):
    bits = random_bits(40)
    first = 100 * PS
    time, diff = nrz(np.where(bits, AMPLITUDE, -AMPLITUDE), 4 * PS, start=first)
    if case == "ones":
        bits = np.ones(40, int)
    elif case == "few_bits":
        bits = bits[:7]
    elif case == "past_end":
        bits = np.concatenate((bits, [0, 1, 0]))
    elif case == "before_start":
        first = time[0] - UI
    else:
        diff[len(diff) // 2] = np.nan
    with pytest.raises(MeasureError):
        eye_opening(time, diff, bits, first, UI)


# margin_scan

def test_margin_offset_threshold():
    bits = random_bits(200)
    levels = np.where(bits, AMPLITUDE, -AMPLITUDE) - 0.03
    time, diff = nrz(levels, 4 * PS, start=100 * PS)
    phases, ones, zeros = margin_scan(time, diff, bits, 100 * PS, UI)
    middle = np.argmin(np.abs(phases - UI / 2))

    assert ones[middle] == pytest.approx(AMPLITUDE - 0.03, abs=1e-9)
    assert zeros[middle] == pytest.approx(AMPLITUDE + 0.03, abs=1e-9)
    assert ones[0] < ones[middle] and zeros[-1] < zeros[middle]


@pytest.mark.parametrize("case", ["ones", "past_end", "nan"])
def test_margin_garbled(case):
    bits = random_bits(40)
    time, diff = nrz(np.where(bits, AMPLITUDE, -AMPLITUDE), 4 * PS, start=100 * PS)
    if case == "ones":
        bits = np.ones(40, int)
    elif case == "past_end":
        bits = np.concatenate((bits, [0, 1, 0]))
    else:
        diff[len(diff) // 3] = np.nan
    with pytest.raises(MeasureError):
        margin_scan(time, diff, bits, 100 * PS, UI)


# threshold_eye_width

def test_threshold_width_offset():
    # edges of 20 ps: at each phase's best threshold the eye is open but at
    # the boundary itself, while against a threshold 0.3 of the amplitude off
    # the middle each boundary closes 20 ps * 0.3 of the bit
    bits = random_bits(200)
    edge = 20 * PS
    time, diff = nrz(np.where(bits, AMPLITUDE, -AMPLITUDE) - 0.3 * AMPLITUDE, edge, start=100 * PS)
    _, best_width, _ = eye_opening(time, diff, bits, 100 * PS, UI)

    assert best_width == pytest.approx(1.0, abs=1.5 / 125)
    assert threshold_eye_width(time, diff, bits, 100 * PS, UI) == pytest.approx(1 - 0.3 * edge / UI, abs=1.5 / 125)


def test_threshold_width_centred():
    bits = random_bits(200)
    jitter = 0.103 * UI
    shifts = np.where(np.arange(bits.size) % 2, jitter, -jitter)
    time, diff = nrz(np.where(bits, AMPLITUDE, -AMPLITUDE), 4 * PS, shifts, start=100 * PS)
    _, best_width, _ = eye_opening(time, diff, bits, 100 * PS, UI)

    assert threshold_eye_width(time, diff, bits, 100 * PS, UI) == pytest.approx(best_width, abs=1e-9)


def test_threshold_width_closed():
    # a weak one below the threshold closes the eye there at every phase
    bits = random_bits(200)
    bits[[10, 11]] = [1, 0]
    levels = np.where(bits, AMPLITUDE, -AMPLITUDE)
    levels[10] = -0.2 * AMPLITUDE
    time, diff = nrz(levels, 4 * PS, start=100 * PS)
    height, _, _ = eye_opening(time, diff, bits, 100 * PS, UI)

    assert height > 0
    assert threshold_eye_width(time, diff, bits, 100 * PS, UI) == 0.0


# energy

def test_energy_constant_current():
    time = np.array([0, 200]) * PS
    drawn = np.full(2, -1e-3)

    assert energy(time, drawn, VDD, 50 * PS, 150 * PS) == pytest.approx(70e-15, rel=1e-9, abs=0)
    assert energy(time, -drawn, VDD, 50 * PS, 150 * PS) == pytest.approx(-70e-15, rel=1e-9, abs=0)


def test_energy_ramp_current():
    time = np.array([0, 100, 200]) * PS
    current = np.array([0, -1e-3, -2e-3])
    slope = 1e-3 / (100 * PS)
    expected = VDD * slope * ((170 * PS) ** 2 - (30 * PS) ** 2) / 2

    assert energy(time, current, VDD, 30 * PS, 170 * PS) == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("start, stop, current", [
    (50, 250, -1e-3),
    (-10, 150, -1e-3),
    (150, 50, -1e-3),
    (50, 150, np.nan),
], ids=["past_end", "before_start", "empty", "nan"])
def test_energy_garbled(start, stop, current):
    time = np.array([0, 100, 200]) * PS
    drawn = np.array([-1e-3, current, -1e-3])
    with pytest.raises(MeasureError):
        energy(time, drawn, VDD, start * PS, stop * PS)


# Sampling instant against a model's

@pytest.mark.parametrize("offset", [20 * PS, -20 * PS])
def test_sampling_error_known_offset(offset):
    first = 1000.0 * PS
    edges = first + UI / 2 + 2 * UI * np.arange(40) + offset
    model_first = 155.0 * PS
    instant = model_first + 3 * UI + UI / 2

    assert sampling_error(edges, first, instant, model_first, UI) == pytest.approx(offset, abs=1e-3 * PS)
    # the answer swaps sign with the roles
    assert sampling_error(instant + np.zeros(3), model_first, edges[0], first, UI) == pytest.approx(
        -offset, abs=1e-3 * PS)


def test_sampling_error_wraps():
    edges = np.array([0.0, 2 * UI, 4 * UI]) + 0.9 * UI
    error = sampling_error(edges, 0.0, 0.1 * UI, 0.0, UI)

    assert error == pytest.approx(-0.2 * UI, abs=1e-3 * PS)


@pytest.mark.parametrize("edges, instant", [(np.array([]), 0.0), (np.array([1.0, np.nan]) * PS, 0.0),
                                            (np.array([1.0]) * PS, np.nan)], ids=["no_edges", "nan_edge", "nan_model"])
def test_sampling_error_garbled(edges, instant):
    with pytest.raises(MeasureError):
        sampling_error(edges, 0.0, instant, 0.0, UI)


def test_amplifier_eye_on_its_grid():
    bits = np.array([(k * 7 + k // 3) % 2 for k in range(64)])
    first = 300.0 * PS
    time = np.arange(0.0, first + 70 * UI, 0.5 * PS)
    boundaries = first - 2 * UI + np.arange(bits.size + 2) * UI
    levels = np.concatenate([[0, 1], bits]) * 0.2 - 0.1
    signal = np.interp(time, np.repeat(boundaries, 2)[1:], np.repeat(levels, 2)[:-1])
    eye = amplifier_eye(time, signal, bits, (first - 1.3 * UI, time[-1] - 200 * PS), UI, 60)

    assert eye["first"] == pytest.approx(first, abs=0.25 * PS)
    assert eye["errors"] == 0
    assert eye["height"] == pytest.approx(0.2, abs=1e-6)
    assert eye["width"] > 0.95
