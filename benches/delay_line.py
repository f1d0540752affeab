#!/usr/bin/env python3
"""Delay line bench: clk_buf and dly_line stepped through all 64 codes in one transient."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice  # noqa: E402
from measure import MeasureError, crossings  # noqa: E402
from spice import SpiceError, cpu_seconds  # noqa: E402

PS = 1e-12
PERIOD = 125 * PS
EDGE = 15 * PS
CODES = 64

# Code windows. Every code change comes SETTLE before a falling edge of the
# clock input, which launches the rising edge of out, so the first clean
# edge of each window has HOLD - SETTLE to reach out. Codes 0 and 63 are held
# longer because the odd edge is also taken there, half a period later.
# SETTLE is more than half a period because the measured edge is slowed when
# the edge ahead of it still saw the old code, by about 7 ps at ss_hot after
# a jump from code 0 to 63.
SETTLE = 80 * PS
HOLD = 4 * PERIOD
FIRST = 5 * PERIOD
LAST = 5 * PERIOD
CODE_EDGE = 10 * PS

# Input clock: 200 mV around the self-biased level of an lvt inverter, the
# low end of what the replica amplifier delivers at the slow corner.
CENTRE = 0.48
SWING = 0.2

VECTORS = ["v(clkin)", "v(out)", "v(outb)", "i(vck)"]


class BenchError(Exception):
    pass


def code_start(code):
    """Start of the window in which `code` is applied."""
    if code == 0:
        return 0.0
    return FIRST + (code - 1) * HOLD


def code_stop(code):
    if code == CODES - 1:
        return code_start(code) + LAST
    return code_start(code + 1)


def stop_time():
    return code_stop(CODES - 1)


# Deck

def code_source(bit, vdd):
    points = [(0.0, 0.0)]
    for code in range(1, CODES):
        old = (code - 1) >> bit & 1
        new = code >> bit & 1
        if old != new:
            instant = code_start(code)
            points += [(instant - CODE_EDGE / 2, old * vdd), (instant + CODE_EDGE / 2, new * vdd)]
    text = " ".join(f"{time / PS:.2f}p {level:.4f}" for time, level in points)
    return f"Vc{bit} code{bit} 0 PWL({text})\nRc{bit} code{bit} c{bit} 1k"


def deck_body(vdd):
    low = (CENTRE - SWING / vdd / 2) * vdd
    high = (CENTRE + SWING / vdd / 2) * vdd

    # falling input crossings at FIRST + SETTLE + n * PERIOD
    delay = (FIRST + SETTLE) % PERIOD - PERIOD / 2 - EDGE / 2
    delay %= PERIOD
    sources = "\n".join(code_source(bit, vdd) for bit in range(6))
    return f"""
* supplies, clock path apart from its loads
Vck vdd_ck 0 {vdd}
Vload vdd_load 0 {vdd}

* clock source behind 50 ohm
Vclk source 0 PULSE({low:.4f} {high:.4f} {delay / PS:.3f}p {EDGE / PS:.1f}p {EDGE / PS:.1f}p {(PERIOD / 2 - EDGE) / PS:.3f}p {PERIOD / PS:.1f}p)
Rclk source clkin 50

* code inputs
{sources}

* clock path
Xbuf clkin trim ckbuf vdd_ck 0 clk_buf
Xdly ckbuf c0 c1 c2 c3 c4 c5 out outb vdd_ck 0 dly_line
Xdcc out outb trim vdd_ck 0 clk_dcc

* loads as in the lane: even sampler and divider on out, odd sampler on outb
Vin sample_in 0 {vdd / 2 + 0.02:.4f}
Vref sample_ref 0 {vdd / 2:.4f}
Xeven sample_in sample_ref out qe qeb vdd_load 0 rx_sampler
Xodd sample_in sample_ref outb qo qob vdd_load 0 rx_sampler
Xdiv out ck4 ck2 rst vdd_load 0 rx_clkdiv

* The divider is held in reset through the operating point, which otherwise
* has to find a state for its open latch loop and can fail to converge.
Vrst rst 0 PWL(0 {vdd:.4f} 100p {vdd:.4f} 110p 0)
"""


def run_spice(setup):
    # Trapezoidal steps of at most 2.5 ps moved the range by 0.15 ps and a
    # carry step by 0.03 ps against 1 ps steps, for half the CPU time.
    return spice.transient(setup, "delay_line", deck_body(setup["vdd"]), VECTORS, stop_time(),
                           step="1p", max_step="2.5p", uic=False)


def read_waves(path):
    return spice.read_single(path, VECTORS)


# Measurement

def inverting(time, clock, out, clock_level, out_level):
    """True when out starts on the opposite side of its level from the clock input."""
    return bool((clock[0] > clock_level) != (out[0] > out_level))


def checked_pairs(launches, arrivals):
    """Launch edge of every arrival edge, pairing them in order.

    The run starts from its operating point, so the first arrival belongs to
    the first launch. A code step moves the delay by a few ps, so a jump of a
    quarter period between neighbouring edges means an edge was lost or added.
    """
    if arrivals.size == 0:
        raise MeasureError("no output edge")
    if arrivals.size > launches.size:
        raise MeasureError(f"{arrivals.size} output edges from {launches.size} input edges")
    paired = launches[: arrivals.size]
    delays = arrivals - paired
    if np.any(delays <= 0) or np.any(np.abs(np.diff(delays)) > PERIOD / 4):
        raise MeasureError("output edges do not follow the input edges one for one")
    return paired


def window_delays(launches, arrivals, codes):
    """Delay of the last arrival in each code window from its own launch."""
    paired = checked_pairs(launches, arrivals)
    delays = []
    for code in codes:
        start, stop = code_start(code), code_stop(code)
        inside = np.nonzero((arrivals > start) & (arrivals <= stop))[0]
        if inside.size == 0:
            raise MeasureError(f"no output edge in the window of code {code}")
        last = inside[-1]
        if code > 0 and paired[last] < start + SETTLE / 2:
            raise MeasureError(f"code {code}: the last edge was launched before the code settled")
        delays.append(arrivals[last] - paired[last])
    return np.array(delays)


def check_rails(time, value, vdd, name, code=CODES - 1):
    inside = (time > code_start(code)) & (time <= code_stop(code))
    if not np.any(inside):
        raise MeasureError(f"no samples of {name} in the window of code {code}")
    if value[inside].max() < 0.9 * vdd or value[inside].min() > 0.1 * vdd:
        raise MeasureError(f"{name} does not reach both rails at code {code} "
                           f"({value[inside].min():.3f} to {value[inside].max():.3f} V)")


def step_figures(delays):
    delays = np.asarray(delays, dtype=float)
    if delays.size != CODES or not np.all(np.isfinite(delays)):
        raise MeasureError(f"expected {CODES} finite delays, got {delays.size}")
    steps = np.diff(delays)
    return {
        "range_ps": (delays[-1] - delays[0]) / PS,
        "step_max_ps": steps.max() / PS,
        "step_min_ps": steps.min() / PS,
    }


def measure_run(waves, vdd):
    """Figures of one run: the per-code delays of out and the odd edge at the ends."""
    time = waves["time"]
    clock, out, outb = waves["v(clkin)"], waves["v(out)"], waves["v(outb)"]
    clock_level = CENTRE * vdd
    half = vdd / 2

    check_rails(time, out, vdd, "out")
    check_rails(time, outb, vdd, "outb")

    # even: out rising, odd: outb rising, each from the input edge that launched it
    flip = inverting(time, clock, out, clock_level, half)
    even_launch = crossings(time, clock, clock_level, "fall" if flip else "rise")
    odd_launch = crossings(time, clock, clock_level, "rise" if flip else "fall")
    even_out = crossings(time, out, half, "rise")
    odd_out = crossings(time, outb, half, "rise")

    even = window_delays(even_launch, even_out, range(CODES))
    odd = window_delays(odd_launch, odd_out, (0, CODES - 1))
    figures = step_figures(even)
    figures["odd_offset_ps"] = (odd[0] - even[0]) / PS
    figures["odd_offset_63_ps"] = (odd[1] - even[-1]) / PS
    return figures, even


def supply_power(waves, vdd):
    """Mean power of clk_buf and dly_line over the code windows."""
    time, current = waves["time"], waves["i(vck)"]
    inside = time > FIRST / 2
    return -vdd * np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def main():
    setup = spice.corner_setup()
    folder, vdd = setup["dir"], setup["vdd"]
    waves = run_spice(setup)
    figures, delays = measure_run(waves, vdd)
    np.savetxt(folder / "delays.txt", np.column_stack([np.arange(CODES), delays / PS]),
               header="code delay_ps (clock input to out rising)", fmt="%.3f")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"power_uw = {supply_power(waves, vdd) * 1e6:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, SpiceError) as error:
        print(f"delay_line bench failed: {error}", file=sys.stderr)
        sys.exit(1)
