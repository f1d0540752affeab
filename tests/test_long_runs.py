"""Tests of the long-run bench's stream search and measurements in benches/long_runs.py."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import long_runs  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12
UI = long_runs.UI
VDD = 0.7


# Scrambler against the RTL

SCRAMBLER_BENCH = """
module scrambler_print;
  import khodie_pkg::*;
  logic clk = 1'b0, rst_n = 1'b0, load = 1'b1, advance = 1'b0;
  logic [15:0] mask0, mask5;
  scrambler u_lane0 (.clk, .rst_n, .load, .advance, .seed(scrambler_seed(0)), .mask(mask0));
  scrambler u_lane5 (.clk, .rst_n, .load, .advance, .seed(scrambler_seed(5)), .mask(mask5));
  always #5 clk = ~clk;
  initial begin
    $display("seed0 %06h", scrambler_seed(0));
    $display("seed5 %06h", scrambler_seed(5));
    #12 rst_n = 1'b1;
    @(negedge clk) load = 1'b0;
    advance = 1'b1;
    for (int word = 0; word < 40; word++) begin
      $display("word %04h %04h", mask0, mask5);
      @(negedge clk);
    end
    $finish;
  end
endmodule
"""


def rtl_scrambler(folder):
    bench = folder / "scrambler_print.sv"
    bench.write_text(SCRAMBLER_BENCH)
    binary = folder / "scrambler_print.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl" / "khodie_pkg.sv"),
                    str(ROOT / "rtl" / "scrambler.sv"), str(bench)], check=True, capture_output=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    seeds, words = {}, []
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("seed"):
            seeds[int(fields[0][4:])] = int(fields[1], 16)
        elif fields and fields[0] == "word":
            words.append((int(fields[1], 16), int(fields[2], 16)))
    return seeds, words


def wire_bits(masks):
    """Mask words to wire bits, bit 0 of each word first."""
    return np.array([(mask >> i) & 1 for mask in masks for i in range(16)])


def test_scrambler_matches_the_rtl(tmp_path):
    seeds, words = rtl_scrambler(tmp_path)
    assert len(words) == 40
    assert seeds[0] == long_runs.scrambler_seed(0) == 0x7FFFFF
    assert seeds[5] == long_runs.scrambler_seed(5)
    for column, lane_index in ((0, 0), (1, 5)):
        rtl = wire_bits([word[column] for word in words])
        python = long_runs.scrambler_bits(long_runs.scrambler_seed(lane_index), rtl.size)
        assert np.array_equal(rtl, python)

    # a reversed word order would put bit 15 first
    reversed_bits = np.array([(words[0][0] >> (15 - i)) & 1 for i in range(16)])
    assert not np.array_equal(reversed_bits, long_runs.scrambler_bits(0x7FFFFF, 16))


def test_scrambler_against_the_recurrence_and_its_period():
    seed = 0x5D31C7
    bits = long_runs.scrambler_bits(seed, 30000)
    serial = [(seed >> j) & 1 for j in range(23)]
    for n in range(23, 30023):
        serial.append(serial[n - 2] ^ serial[n - 5] ^ serial[n - 8] ^ serial[n - 16] ^ serial[n - 21] ^ serial[n - 23])
    assert np.array_equal(bits, serial[23:])

    period = long_runs.SCRAMBLER_PERIOD
    whole = long_runs.scrambler_bits(seed, period + 64)
    assert np.array_equal(whole[period:], whole[:64])
    assert int(whole[:period].sum()) == 1 << 22


def test_constant_stream_of_ones_is_the_complement():
    zeros = long_runs.constant_stream(0x7FFFFF, 0)
    ones = long_runs.constant_stream(0x7FFFFF, 1)
    assert zeros.size == long_runs.SCRAMBLER_PERIOD
    assert np.array_equal(ones[:1000], 1 - zeros[:1000])
    with pytest.raises(ValueError):
        long_runs.constant_stream(0x7FFFFF, 2)
    with pytest.raises(ValueError):
        long_runs.scrambler_bits(0, 10)


# Filters

def test_first_order_step():
    step = np.ones(400)
    filtered = long_runs.first_order(step, 80.0)
    assert filtered[79] == pytest.approx(1 - math.exp(-1), abs=1e-12)
    assert filtered[0] == pytest.approx(1 - math.exp(-1 / 80), abs=1e-12)

    # from a start of 1 a falling step decays toward 0
    falling = long_runs.first_order(np.zeros(200), 40.0, start=1.0)
    assert falling[39] == pytest.approx(math.exp(-1), abs=1e-12)

    with pytest.raises(MeasureError):
        long_runs.first_order(step, 0.0)


def test_periodic_filter_of_a_square_wave():
    half, tau = 50, 80.0
    wave = np.tile(np.concatenate([np.ones(half), -np.ones(half)]), 3)
    filtered = long_runs.periodic_first_order(wave[:2 * half], tau)
    assert np.allclose(long_runs.first_order(wave, tau, start=filtered[-1])[:2 * half], filtered, atol=1e-12)
    decay = math.exp(-half / tau)
    assert filtered[half - 1] == pytest.approx((1 - decay) / (1 + decay), rel=1e-9)
    assert filtered[2 * half - 1] == pytest.approx(-(1 - decay) / (1 + decay), rel=1e-9)


# Worst point

def linear_figures(**changes):
    figures = {
        "cursors_mv": np.array([100.0]),
        "curve_in_mv": np.array([-1000.0, 1000.0]),
        "curve_out_mv": np.array([-1000.0, 1000.0]),
        "vref_tau_bits": 80.0,
        "vmid_tau_bits": 60.0,
        "vmid_high_mv": 0.0,
        "vmid_low_mv": 0.0,
        "pad_share": 0.5,
    }
    figures.update(changes)
    return figures


def alternating(count):
    return np.arange(count) % 2


def test_worst_point_is_the_bit_that_leaves_a_dragged_vref():
    # a 150-bit run of ones drags vref up, and the one after the lone zero meets it
    bits = np.concatenate([alternating(400), np.ones(150, dtype=int), [0, 1], alternating(100)])
    worst = long_runs.worst_point(bits, linear_figures(), periodic=False)
    assert worst["index"] == 551
    assert worst["run_bits"] == 1
    assert worst["run_level"] == 0

    # vref by hand: about 0 after the alternating bits, then 151 ones and the zero
    decay = math.exp(-1 / 80)
    vref = 50.0 * (1 - decay ** 151)
    vref = vref * decay + (-50.0) * (1 - decay)
    assert worst["margin_mv"] == pytest.approx(50.0 - vref, abs=0.5)
    assert worst["vref_mv"] == pytest.approx(vref, abs=0.5)


def test_worst_point_with_vmid_pulled_by_a_run():
    # vref too slow to move; a 100-bit zero run pulls vmid 100 mV down, and half of that reaches the pad
    figures = linear_figures(vref_tau_bits=1e9, vmid_tau_bits=10.0, vmid_high_mv=100.0, vmid_low_mv=100.0)
    bits = np.concatenate([alternating(200), np.zeros(100, dtype=int), [1], alternating(50)])
    worst = long_runs.worst_point(bits, figures, periodic=False)
    assert worst["index"] == 300
    assert worst["run_bits"] == 100
    assert worst["run_level"] == 0
    assert worst["vmid_mv"] == pytest.approx(-100.0, abs=0.1)
    assert worst["margin_mv"] == pytest.approx(0.0, abs=0.1)


def test_worst_point_takes_the_lower_margin_in_either_order():
    deep = np.concatenate([np.ones(200, dtype=int), [0, 1]])
    shallow = np.concatenate([np.ones(40, dtype=int), [0, 1]])
    spacer = alternating(300)
    first = np.concatenate([spacer, deep, spacer, shallow, spacer])
    second = np.concatenate([spacer, shallow, spacer, deep, spacer])
    assert long_runs.worst_point(first, linear_figures(), periodic=False)["index"] == 300 + 201
    assert long_runs.worst_point(second, linear_figures(), periodic=False)["index"] == 300 + 42 + 300 + 201


def test_worst_point_needs_a_run_that_ends():
    with pytest.raises(MeasureError):
        long_runs.worst_point(np.ones(50, dtype=int), linear_figures(), periodic=False)


def test_stretch_wraps_around_the_period():
    bits = np.arange(10)
    assert list(long_runs.stretch(bits, 2, count=5)) == [8, 9, 0, 1, 2]
    assert list(long_runs.stretch(bits, 9, count=3)) == [7, 8, 9]


def test_cursors_start_at_the_peak():
    pulse = np.zeros(64)
    pulse[20] = 100.0
    pulse[36] = 10.0
    pulse[52] = -5.0
    assert list(long_runs.cursors(pulse)) == [100.0, 10.0, -5.0]
    with pytest.raises(MeasureError):
        long_runs.cursors(np.zeros(64))
    with pytest.raises(MeasureError):
        long_runs.cursors(np.array([]))


# vmid step

def step_waves(rest=0.33, high=0.52, low=0.12, tau_high=4e-9, tau_low=3e-9, share=0.35):
    hold = long_runs.VMID_HOLD
    time = np.arange(0, 2 * hold, 10 * PS)
    rising = high + (rest - high) * np.exp(-time / tau_high)
    falling = low + (rising[time < hold][-1] - low) * np.exp(-(time - hold) / tau_low)
    vmid = np.where(time < hold, rising, falling)
    driven = np.where(time < hold, VDD, 0.0)
    pad = vmid + (1 - share) * (driven - vmid)
    return {"time": time, "v(vmid)": vmid, "v(pad_rx)": pad}


def test_vmid_figures_recover_a_known_step():
    figures = long_runs.vmid_figures(step_waves(), VDD, 0.33)
    assert figures["vmid_high_mv"] == pytest.approx(190.0, rel=1e-3)
    assert figures["vmid_low_mv"] == pytest.approx(210.0, rel=1e-3)
    assert figures["vmid_tau_high_ps"] == pytest.approx(4000.0, rel=1e-3)
    assert figures["vmid_tau_low_ps"] == pytest.approx(3000.0, rel=1e-3)
    assert figures["vmid_tau_ps"] == pytest.approx(3500.0, rel=1e-3)
    assert figures["pad_share"] == pytest.approx(0.35, abs=1e-3)


def test_vmid_figures_reject_a_swapped_or_missing_step():
    swapped = step_waves(high=0.12, low=0.52)
    with pytest.raises(MeasureError):
        long_runs.vmid_figures(swapped, VDD, 0.33)
    short = {name: values[:10] for name, values in step_waves().items()}
    with pytest.raises(MeasureError):
        long_runs.vmid_figures(short, VDD, 0.33)
    with pytest.raises(KeyError):
        long_runs.vmid_figures({"time": step_waves()["time"]}, VDD, 0.33)


# Sampler edges and margins

def clock_waves(first, count, drop=None):
    """clk rising in even bits and clkb in odd bits, 20 ps into each bit."""
    time = np.arange(0, first + (count + 2) * UI, 0.5 * PS)
    clk = np.zeros_like(time)
    clkb = np.zeros_like(time)
    for bit in range(count):
        if bit == drop:
            continue
        rise = first + bit * UI + 20 * PS
        target = clk if bit % 2 == 0 else clkb
        target[(time >= rise) & (time < rise + UI)] = VDD
    return {"time": time, "v(xlane.clk)": clk, "v(xlane.clkb)": clkb}


def test_sampler_edges_fall_in_their_bits():
    first = 100 * PS
    instants = long_runs.sampler_edges(clock_waves(first, 12), VDD, first, 12)
    expected = first + np.arange(12) * UI + 20 * PS
    assert np.allclose(instants, expected, atol=0.6 * PS)
    with pytest.raises(MeasureError):
        long_runs.sampler_edges(clock_waves(first, 12, drop=5), VDD, first, 12)


def test_margins_in_the_sense_of_each_bit():
    time = np.arange(0, 10 * UI, PS)
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 0])
    levels = np.where(bits == 1, 0.1, -0.1)
    levels[3] = 0.03
    levels[4] = 0.02
    difference = levels[np.minimum((time / UI).astype(int), 9)]
    instants = (np.arange(10) + 0.5) * UI
    found = long_runs.margins(time, difference, bits, instants)
    assert found[3] == pytest.approx(0.03)
    assert found[4] == pytest.approx(-0.02)
    assert found.min() == pytest.approx(-0.02)
    with pytest.raises(MeasureError):
        long_runs.margins(time, difference, bits, instants + 20 * UI)


def test_long_run_stream_layout():
    stretch = np.tile([1, 1, 0], 100)
    stream, sent = long_runs.long_run_stream(stretch, prbs_bits=16)
    assert len(stream) % 8 == 0
    start = long_runs.lane.START_WORDS * 8 + long_runs.PREAMBLE_BITS
    assert np.array_equal(stream[start:start + 300], stretch)
    assert np.array_equal(sent[:300], stretch)
    assert len(sent) == 300 + 16 + long_runs.TAIL_BITS


def test_vref_error_against_the_balanced_mean():
    time = np.arange(0, 40 * UI, 0.5 * PS)
    first = 20 * UI
    pattern = np.where((np.floor(time / UI) % 4) < 2, 0.45, 0.25)
    ref = np.where(time < first, 0.35, 0.44)
    error = long_runs.vref_error(time, ref, pattern, first, first + 10.5 * UI)
    assert error == pytest.approx(0.09, abs=5e-4)
    assert long_runs.vref_error(time, 0.26 + 0 * time, pattern, first, first + UI) == pytest.approx(-0.09, abs=5e-4)
    with pytest.raises(MeasureError):
        long_runs.vref_error(time, ref, pattern, 10 * UI, 12 * UI)
    with pytest.raises(MeasureError):
        long_runs.vref_error(time, ref, pattern, first, 50 * UI)


def test_wander_from_rest():
    time = np.arange(0, 10e-9, 10 * PS)
    vmid = 0.33 - 0.08 * np.sin(np.pi * time / 10e-9) + 0.01 * (time > 9e-9)
    assert long_runs.wander(time, vmid, 0.33, 1e-9, 8e-9) == pytest.approx(0.08, abs=1e-4)
    with pytest.raises(MeasureError):
        long_runs.wander(time, vmid, 0.33, 1e-9, 12e-9)


@pytest.mark.parametrize("deep_idle", [0, 1])
def test_search_takes_the_worse_idle_polarity(monkeypatch, deep_idle):
    spacer = alternating(300)
    deep = np.concatenate([spacer, np.ones(200, dtype=int), [0, 1], spacer])
    shallow = np.concatenate([spacer, np.ones(40, dtype=int), [0, 1], spacer])
    streams = {deep_idle: deep, 1 - deep_idle: shallow}
    monkeypatch.setattr(long_runs, "constant_stream", lambda seed, idle: streams[idle])
    idle, found, bits = long_runs.search(1, linear_figures())
    assert idle == deep_idle
    assert found["index"] == 501
    assert bits.size == long_runs.STRETCH_BITS
    assert list(bits[-3:]) == [1, 0, 1]
