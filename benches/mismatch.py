#!/usr/bin/env python3
"""Mismatch bench: sampler offset and sampler clock spacing over fixed seeds, delvtrand on every device."""

import re
import sys
import zlib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import clock_char  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import SpiceError, cpu_seconds  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12
NS = 1e-9
MV = 1e-3
UI = lane.UI
PERIOD = 2 * UI
EDGE = lane.EDGE

SEEDS = tuple(range(1, 31))
SIGMA_ONE_FIN = 15 * MV
MODELS = ("nmos_", "pmos_")


class MismatchError(MeasureError):
    pass


# Netlist rewrite
#
# Each instance gets its own copy of its cell, named after the instance, with
# a delvtrand value on every device line. The values come from a numpy
# generator seeded by the seed and the instance name, so an instance draws
# the same values whatever else the deck holds.

def device_fins(line):
    """Fin count of one device line; a line that is not a whole N device raises."""
    fields = line.split()
    if not fields or fields[0][0].upper() != "N":
        raise MismatchError(f"not a device line: '{line}'")
    if len(fields) < 6 or any("=" in field for field in fields[1:6]):
        raise MismatchError(f"a device line needs four nodes and a model: '{line}'")
    if not fields[5].startswith(MODELS):
        raise MismatchError(f"unknown device model '{fields[5]}' in '{line}'")
    if re.search(r"\bdelvtrand\s*=", line, re.IGNORECASE):
        raise MismatchError(f"the device already carries delvtrand: '{line}'")
    found = re.fullmatch(r"nfin=(\d+)", next((field for field in fields[6:] if field.startswith("nfin=")), ""))
    if not found or int(found.group(1)) < 1:
        raise MismatchError(f"no fin count on '{line}'")
    return int(found.group(1))


def device_sigma(line):
    return SIGMA_ONE_FIN / np.sqrt(device_fins(line))


def generator(seed, instance):
    return np.random.default_rng([seed, zlib.crc32(instance.encode())])


def mismatched_cell(text, cell, seed, instance):
    """(name, text) of a copy of `cell` from `text` whose devices carry the draws of (seed, instance)."""
    ports, lines = clock_char.subcircuit(text, cell)
    devices = [line for line in lines if line[0].upper() == "N"]
    if not devices:
        raise MismatchError(f"{cell} has no device lines")
    sigmas = np.array([device_sigma(line) for line in devices])
    values = iter(sigmas * generator(seed, instance).standard_normal(len(devices)))
    name = f"{cell}_seed{seed}_{instance.lower()}"
    body = [f"{line} delvtrand={next(values):.6e}" if line[0].upper() == "N" else line for line in lines]
    return name, "\n".join([f".subckt {name} {' '.join(ports)}"] + body + [f".ends {name}"])


def delvtrand_values(cell_text):
    """delvtrand of every device line of a rewritten cell, in order."""
    return [float(value) for value in re.findall(r"\bdelvtrand=(\S+)", cell_text)]


# Sampler offset
#
# Every sampler draw sits on one deck with the same ideal clock. A coarse
# staircase finds each sampler's flip within one step, and each later run
# gives every sampler its own finer staircase around its last flip. The
# input steps while the clock is low, and each decision is read late in the
# high phase from the set-reset latch.

# (half span, step) of each staircase; each span covers the step before it
STAIRCASES = ((60 * MV, 10 * MV), (6 * MV, 1 * MV), (1 * MV, 0.25 * MV))
FIRST_RISE = 200 * PS
READ_AFTER = 0.8 * UI

# Steps of at most 4 ps gave the flips of six samplers within one 0.25 mV
# step of those at 1 ps, for less than half the CPU time; at 8 ps the run
# stopped on a time step too small.
SAMPLER_STEP = "1p"
SAMPLER_MAX_STEP = "4p"


def staircase(centre, span, step):
    count = int(round(2 * span / step)) + 1
    return centre - span + step * np.arange(count)


def rise_instants(count):
    return FIRST_RISE + PERIOD * np.arange(count)


def staircase_source(name, node, common, levels):
    """PWL source at common + levels[k] at clock rise k + 1, changing in the middle of the low phase.

    The first rise decides on levels[0] too and is not read, because every
    latch node starts from 0 V.
    """
    points = [(0.0, common + levels[0])]
    for rise, old, new in zip(rise_instants(len(levels) + 1)[2:], levels, levels[1:]):
        middle = rise - UI / 2
        points += [(middle - EDGE / 2, common + old), (middle + EDGE / 2, common + new)]
    pairs = " ".join(f"{time / PS:.3f}p {value:.6f}" for time, value in points)
    return f"V{name} {node} 0 pwl({pairs})"


def sampler_clock(vdd):
    high = UI - EDGE
    first = FIRST_RISE - EDGE / 2
    return (f"Vclk clk 0 pulse(0 {vdd} {first / PS:.3f}p {EDGE / PS:.1f}p {EDGE / PS:.1f}p "
            f"{high / PS:.3f}p {PERIOD / PS:.3f}p)")


def sampler_instances():
    """(seed, instance) of every sampler draw: the lane's even and odd sampler at each seed."""
    return [(seed, instance) for seed in SEEDS for instance in ("Xeven", "Xodd")]


def sampler_deck(netlist, vdd, common, staircases):
    """staircases maps (seed, instance) to its input levels against ref; all have one length."""
    cells, lines = [], [f"Vsupply vdd 0 {vdd}", f"Vref ref 0 {common:.6f}", sampler_clock(vdd)]
    vectors = []
    for index, ((seed, instance), levels) in enumerate(staircases.items()):
        name, text = mismatched_cell(netlist, "rx_sampler", seed, instance)
        cells.append(text)
        lines.append(staircase_source(f"in{index}", f"in{index}", common, levels))
        lines.append(f"Xs{index} in{index} ref clk q{index} qb{index} vdd 0 {name}")
        vectors += [f"v(q{index})", f"v(qb{index})"]
    return "\n".join(cells + lines), vectors


def decisions(time, q, qb, instants, vdd):
    """+1 where q is high and qb low at each instant, -1 for the reverse, 0 for a decision still unresolved."""
    high = np.interp(instants, time, q)
    low = np.interp(instants, time, qb)
    ones = (high > 0.8 * vdd) & (low < 0.2 * vdd)
    zeros = (high < 0.2 * vdd) & (low > 0.8 * vdd)
    return np.where(ones, 1, np.where(zeros, -1, 0))


def flip_point(levels, decided):
    """Input level at which the decisions of a rising staircase turn from low to high.

    The flip lies halfway between the last low and the first high decision.
    A decision still unresolved when it is read had an input within the
    regeneration's reach of the flip, so one such decision between the lows
    and the highs is taken as the flip itself.
    """
    levels = np.asarray(levels, dtype=float)
    decided = np.asarray(decided, dtype=int)
    if levels.size != decided.size or levels.size < 2:
        raise MismatchError(f"{levels.size} levels for {decided.size} decisions")
    if np.any(np.diff(levels) <= 0):
        raise MismatchError("the staircase does not rise")
    if decided[0] != -1 or decided[-1] != 1:
        raise MismatchError(f"no flip between {levels[0] / MV:.2f} and {levels[-1] / MV:.2f} mV")
    lows = np.flatnonzero(decided == -1)
    highs = np.flatnonzero(decided == 1)
    unresolved = np.flatnonzero(decided == 0)
    if lows[-1] > highs[0]:
        raise MismatchError("a low decision follows a high one on a rising staircase")
    if unresolved.size == 0:
        return float((levels[lows[-1]] + levels[highs[0]]) / 2)
    if unresolved.size == 1 and lows[-1] < unresolved[0] < highs[0]:
        return float(levels[unresolved[0]])
    raise MismatchError(f"{unresolved.size} unresolved decisions, not alone at the flip")


def run_staircases(setup, name, netlist, common, staircases):
    """Flip point of every sampler on one deck."""
    vdd = setup["vdd"]
    body, vectors = sampler_deck(netlist, vdd, common, staircases)
    count = len(next(iter(staircases.values())))
    rises = rise_instants(count + 1)[1:]
    stop = rises[-1] + PERIOD
    waves = spice.transient(setup, name, body, vectors, stop, step=SAMPLER_STEP, max_step=SAMPLER_MAX_STEP,
                            save_only=True)
    instants = rises + READ_AFTER
    flips = {}
    for index, (key, levels) in enumerate(staircases.items()):
        decided = decisions(waves["time"], waves[f"v(q{index})"], waves[f"v(qb{index})"], instants, vdd)
        try:
            flips[key] = flip_point(levels, decided)
        except MismatchError as error:
            raise MismatchError(f"seed {key[0]} {key[1]}: {error}") from None
    return flips


def sampler_offsets(setup, netlist, common):
    """{(seed, instance): offset}, the input difference against ref at which each sampler's decision flips."""
    flips = dict.fromkeys(sampler_instances(), 0.0)
    for index, (span, step) in enumerate(STAIRCASES):
        flips = run_staircases(setup, f"sampler_pass{index + 1}", netlist, common,
                               {key: staircase(centre, span, step) for key, centre in flips.items()})
    return flips


def three_sigma(values):
    """Three times the sample standard deviation of the draws, and the worst single value."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MismatchError(f"need at least two finite values, got {values.size}")
    return 3 * float(np.std(values, ddof=1)), float(values[np.argmax(np.abs(values))])


# Clock spacing
#
# The clock lane's transmitter, channel, pads and termination carry no
# mismatch, so they run once without it, with the whole nominal clock path
# held at CODES[0]. Its last period at padk_rx becomes a periodic Thevenin
# source, and the voltage of every clock-path node at its last instant
# becomes the start of each seed's run at CODES[0]. A nominal run from there
# gives the start at each later code. Each seed thus starts in the running
# state, and its corrector only has to move by its own offset.
#
# At tt the corrector takes up most of a seed's offset within 1.5 ns but
# leaves a tail of about 2 ns time constant, so the first code is held for
# 5 ns. A 4.5 ns hold raised spacing_error_3sigma_ps over the 30 seeds by
# 0.09 ps, a sixth of its margin. A later code starts from its nominal state
# with the corrector's nodes moved as far as the seed moved them at the first
# code. A 2.5 ns hold then kept every seed's drift over its last ns within
# 0.12 ps, against 0.08 ps after 3.75 ns. The nominal run holds each later
# code for 8 ns, when its spacing lay within 0.01 ps of its value at 10 ns.
#
# padk_rx still drifts at the end of the front run, by about 0.3 mV every
# 0.5 ns, and the recorded source with it. A 4.5 ns lead moved seed 4's
# spacing at code 63 by 0.35 ps, so the lead stays at 7 ns.

CODES = (63, 0)
FRONT_LEAD = 7 * NS
HOLDS = {63: 40 * PERIOD, 0: 20 * PERIOD}
NOMINAL_HOLD = 64 * PERIOD
SETTLED_SPAN = 1 * NS
SETTLED_DRIFT = 0.25 * PS
PERIODIC_ERROR = 2 * MV
SOURCE_STEP = 0.5 * PS
HARMONICS = 8

# Steps of at most 5 ps moved seed 23's spacing at 5 ns by 0.07 ps against
# 2.5 ps, for two thirds of the CPU time. At 6.25 ps seed 5's spacing at code
# 63 moved by 0.6 ps against 5 ps, and at 10 ps the run stopped on a time
# step too small. The front run keeps 2.5 ps, because at 5 ps its last two
# periods at padk_rx differed by 2.9 mV.
CLOCK_STEP = "1p"
CLOCK_MAX_STEP = "5p"
FRONT_MAX_STEP = "2.5p"

# The recorded source drives padk_rx through the termination's 50 ohm in
# parallel with the line's own 50 ohm. A mismatched amplifier draws a little
# more or less through its 5 kohm gate resistor, and the 25 ohm passes that
# on to the pad as the line would.
THEVENIN_OHMS = 25.0

PATH = [("Xcoupk", "clk_couple", "padk_rx padk_in 0"),
        ("Xampk1", "rx_amp_in", "padk_in ampk1 vdd_rxk 0"),
        ("Xampk2", "rx_amp_mid", "ampk1 ampk2 vdd_rxk 0"),
        ("Xampk3", "rx_amp_out", "ampk2 ampk vdd_rxk 0"),
        ("Xcbuf", "clk_buf", "ampk trim ckbuf vdd_ck 0"),
        ("Xdly", "dly_line", "ckbuf c0 c1 c2 c3 c4 c5 clk clkb vdd_ck 0"),
        ("Xdcc", "clk_dcc", "clk clkb trim vdd_ck 0")]
# the coupling capacitor has no device to draw a mismatch for
PASSIVE = {"clk_couple"}
LOADS = [("Xdiv", "rx_clkdiv", "clk rck4 rck2 rst vdd_ck 0"),
         ("Xeven", "rx_sampler", "vmidk 0 clk qe qeb vdd_rx 0"),
         ("Xodd", "rx_sampler", "vmidk 0 clkb qo qob vdd_rx 0")]
TOP_NETS = ["padk_in", "ampk1", "ampk2", "ampk", "trim", "ckbuf", "clk", "clkb", "rck4", "rck2", "qe", "qeb", "qo", "qob"]


def internal_nets(netlist, instances):
    """v(...) of every net inside the given instances, from their cells in the netlist."""
    nets = []
    for instance, cell, _ in instances:
        ports, lines = clock_char.subcircuit(netlist, cell)
        inner = set()
        for line in lines:
            _, nodes, _ = clock_char.element_nodes(line)
            inner.update(node for node in nodes if node not in ports and node != "0")
        nets += [f"v({instance.lower()}.{node})" for node in sorted(inner)]
    return nets


def deser_load_nets(netlist):
    """v(...) of the deserialiser clock load's own nets, on the deck and inside its latches."""
    nets, instances = set(), []
    for line in clock_char.deser_clock_load("vdd_rx").splitlines():
        element, nodes, rest = clock_char.element_nodes(line)
        nets.update(node for node in nodes if node.startswith("deserload_"))
        if element[0].upper() == "X":
            instances.append((element, rest[0], " ".join(nodes)))
    if not nets or not instances:
        raise MismatchError("the deserialiser clock load has no nets or latches of its own")
    return [f"v({net})" for net in sorted(nets)] + internal_nets(netlist, instances)


def state_vectors(netlist):
    # The latch inputs of the deserialiser load float, so only gmin sets
    # their operating point. Left free, they sent 31 of the 61 path runs at
    # tt into gmin stepping, and one such operating point took 2.7 s of CPU
    # time against 0.14 s with them held at their recorded levels.
    return [f"v({net})" for net in TOP_NETS] + internal_nets(netlist, PATH + LOADS) + deser_load_nets(netlist)


def code_source(vdd, codes, changes):
    """c0..c5 at codes[k] from changes[k], every bit of a change ramping together."""
    return clock_char.code_lines(vdd, list(codes), [0.0] + list(changes))


def load_lines(vdd, rest):
    return "\n".join([f"Vmidk vmidk 0 {rest:.5f}", "Vrst rst 0 0"]
                     + [f"{name} {nodes} {cell}" for name, cell, nodes in LOADS]
                     + [clock_char.deser_clock_load("vdd_rx")])


def front_deck(vdd, rest):
    """The clock lane from the bench clocks to the whole nominal clock path, driver on from CLOCK_ON."""
    clocks = lane.clock_sources(vdd).splitlines()
    for index, line in enumerate(clocks):
        name = line.split()[0]
        if name in ("Vck2", "Vck2b", "Vck4", "Vck4b"):
            clocks[index] = f"{name} {line.split()[1]} 0 {0.0 if name in ('Vck2', 'Vck4') else vdd}"
    path = "\n".join(f"{name} {nodes.replace('padk_rx ', 'padk_amp ', 1)} {cell}" for name, cell, nodes in PATH)
    return f"""
* supplies, clock lane transmitter and code
{lane.supplies(vdd, ['vdd_tx', 'vdd_txk', 'vdd_rxk', 'vdd_ck', 'vdd_rx'])}
{chr(10).join(clocks)}
{lane.step_source('zk', 'zk', 0, vdd, lane.CLOCK_ON)}
{code_source(vdd, CODES[:1], [])}
Xtxclk ck2_in ck2b_in ck4_in ck4b_in ck8_in ck8b_in ck2 ck2b ck4 ck4b ck8 ck8b vdd_tx 0 tx_clkbuf
Xmuxk vdd_txk 0 ck8 ck8b txk vdd_txk 0 tx_mux2
Xdrvk txk zk zk zk padk_tx vdd_txk 0 tx_driver

* clock lane channel, quiet neighbours
Xpadk_tx padk_tx 0 pad
Xchk padk_tx padk_rx quiet1 quiet1o quiet2 quiet2o 0 channel
Rquiet1 quiet1 0 {{50*rscale}}
Rquiet1o quiet1o 0 {{50*rscale}}
Rquiet2 quiet2 0 {{50*rscale}}
Rquiet2o quiet2o 0 {{50*rscale}}
Xpadk_rx padk_rx 0 pad
Xtermk padk_rx vmidk_line vdd_rxk 0 rx_term

* nominal clock path and its loads
Vsense padk_rx padk_amp 0
{path}
{load_lines(vdd, rest)}

{lane.initial_conditions("", dict.fromkeys(["padk_tx", "padk_rx", "padk_in", "vmidk_line", "ampk1", "ampk2", "ampk"], rest),
                         {"xchk": {"v": rest, "a1": 0.0, "a2": 0.0}})}
"""


def front_stop():
    """The end of the front run: a whole number of clock periods after the first ck8 edge."""
    return lane.CLOCK_ORIGIN + np.ceil((lane.CLOCK_ON + FRONT_LEAD - lane.CLOCK_ORIGIN) / PERIOD) * PERIOD


def thevenin_period(time, pad, current, stop):
    """(instants, volts) of one period of the Thevenin source ending at `stop`, checked against the period before."""
    grid = np.arange(0.0, PERIOD + SOURCE_STEP / 2, SOURCE_STEP)
    source = np.interp(stop - PERIOD + grid, time, pad) + THEVENIN_OHMS * np.interp(stop - PERIOD + grid, time,
                                                                                    current)
    before = np.interp(stop - 2 * PERIOD + grid, time, pad) + THEVENIN_OHMS * np.interp(stop - 2 * PERIOD + grid,
                                                                                       time, current)
    error = float(np.max(np.abs(source - before)))
    if error > PERIODIC_ERROR:
        raise MismatchError(f"padk_rx is not periodic at the end of the front run: "
                            f"{error / MV:.2f} mV between its last two periods")
    source[-1] = source[0]
    return grid, source


def front_run(setup, netlist, rest):
    """The periodic Thevenin source at padk_rx and the end state of every clock-path node."""
    states = state_vectors(netlist)
    vectors = ["v(padk_rx)", "i(vsense)"] + states
    stop = front_stop()
    waves = spice.transient(setup, "clock_front", front_deck(setup["vdd"], rest), vectors, stop,
                            step=CLOCK_STEP, max_step=FRONT_MAX_STEP, parents=["tx_driver"], save_only=True)
    if waves["time"][-1] < stop - PS:
        raise MismatchError(f"the front run ended at {waves['time'][-1] / NS:.3f} ns, not {stop / NS:.3f} ns")
    source = thevenin_period(waves["time"], waves["v(padk_rx)"], waves["i(vsense)"], stop)
    return source, end_state(waves, states)


def harmonics(grid, volts, count=HARMONICS):
    """(mean, [(amplitude, phase in degrees for ngspice's sin)]) of one sampled period, checked against the samples.

    A PWL source would set a breakpoint at each of its points and hold every
    run to their spacing, so the period goes to the deck as sine sources,
    which set none.
    """
    samples = np.asarray(volts, dtype=float)[:-1]
    if samples.size < 4 * count:
        raise MismatchError(f"{samples.size} samples cannot carry {count} harmonics")
    coefficients = np.fft.rfft(samples) / samples.size
    phase = 2 * np.pi * np.asarray(grid[:-1]) / PERIOD
    rebuilt = np.full(samples.size, coefficients[0].real)
    terms = []
    for k in range(1, count + 1):
        amplitude, angle = 2 * np.abs(coefficients[k]), np.angle(coefficients[k])
        rebuilt += amplitude * np.cos(k * phase + angle)
        terms.append((float(amplitude), float(np.degrees(angle) + 90.0)))
    error = float(np.max(np.abs(rebuilt - samples)))
    if error > PERIODIC_ERROR:
        raise MismatchError(f"{count} harmonics miss the recorded source by {error / MV:.2f} mV")
    return float(coefficients[0].real), terms


def source_lines(source):
    mean, terms = harmonics(*source)
    lines = [f"Vfront0 front0 0 {mean:.6f}"]
    for k, (amplitude, phase) in enumerate(terms, 1):
        lines.append(f"Vfront{k} front{k} front{k - 1} sin(0 {amplitude:.6f} {k / PERIOD:.6g} 0 0 {phase:.4f})")
    lines.append(f"Rfront front{len(terms)} padk_rx {THEVENIN_OHMS}")
    return "\n".join(lines)


def path_deck(netlist, vdd, rest, seed, code, source, start):
    """The clock path at one code from the recorded source and start; seed None runs it without mismatch."""
    cells, path = [], []
    for name, cell, nodes in PATH:
        copy = cell
        if seed is not None and cell not in PASSIVE:
            copy, text = mismatched_cell(netlist, cell, seed, name)
            cells.append(text)
        path.append(f"{name} {nodes} {copy}")
    ics = "\n".join(f".ic v({node})={value:.5f}" for node, value in start.items())
    return f"""
{chr(10).join(cells)}

* supplies, recorded clock lane source and code
{lane.supplies(vdd, ['vdd_rxk', 'vdd_ck', 'vdd_rx'])}
{source_lines(source)}
{code_source(vdd, [code], [])}

* mismatched clock path, nominal loads
{chr(10).join(path)}
{load_lines(vdd, rest)}

{ics}
"""


def rising_edges(time, value, vdd):
    return measure.crossings(time, value, vdd / 2, "rise")


def spacing_series(time, clk, clkb, vdd):
    """(clk rise, spacing to the next clkb rise) for every clk rise that has one."""
    even = rising_edges(time, clk, vdd)
    odd = rising_edges(time, clkb, vdd)
    index = np.searchsorted(odd, even, side="right")
    keep = index < odd.size
    return even[keep], odd[index[keep]] - even[keep]


def settled_spacing(instants, spacing, stop):
    """Mean spacing over the last SETTLED_SPAN before `stop`; a spacing still drifting raises."""
    inside = (instants > stop - SETTLED_SPAN) & (instants <= stop - PERIOD)
    if np.count_nonzero(inside) < 4:
        raise MismatchError(f"only {np.count_nonzero(inside)} clock pairs in the settled span before "
                            f"{stop / NS:.2f} ns")
    values = spacing[inside]
    half = values.size // 2
    drift = abs(values[half:].mean() - values[:half].mean())
    if drift > SETTLED_DRIFT:
        raise MismatchError(f"the spacing still moves by {drift / PS:.2f} ps within the settled span before "
                            f"{stop / NS:.2f} ns")
    if np.any(np.abs(values - UI) > UI / 2):
        raise MismatchError(f"a spacing of {values[np.argmax(np.abs(values - UI))] / PS:.1f} ps before "
                            f"{stop / NS:.2f} ns is no half period")
    return float(values.mean())


def run_path(setup, name, netlist, rest, seed, code, source, start, stop, states=()):
    """Waveforms of clk, clkb, trim and `states` from one path run."""
    # The run starts from an operating point with every recorded node held,
    # not from uic. Under uic the devices' internal nodes start at 0 V, the
    # first step pulled ckbuf and ampk off their recorded levels, the line
    # swallowed a pulse and the corrector took nanoseconds to recover.
    return spice.transient(setup, name, path_deck(netlist, setup["vdd"], rest, seed, code, source, start),
                           ["v(clk)", "v(clkb)", "v(trim)"] + list(states), stop, step=CLOCK_STEP,
                           max_step=CLOCK_MAX_STEP, save_only=True, uic=False)


def end_state(waves, states):
    return {vector[2:-1]: float(waves[vector][-1]) for vector in states}


def nominal_starts(setup, netlist, rest, source, front_state):
    """Start states at each code: CODES[0] from the front run, the others from a nominal run stepping through them.

    Each later code is held for NOMINAL_HOLD from the state of the one
    before; its settled spacing is checked so that a seed starts near its
    own settled point.
    """
    states = state_vectors(netlist)
    starts = {CODES[0]: front_state}
    spacings = {}
    for before, code in zip(CODES, CODES[1:]):
        waves = run_path(setup, f"clock_nominal_{code}", netlist, rest, None, code, source, starts[before],
                         NOMINAL_HOLD, states)
        instants, spacing = spacing_series(waves["time"], waves["v(clk)"], waves["v(clkb)"], setup["vdd"])
        spacings[code] = settled_spacing(instants, spacing, NOMINAL_HOLD)
        starts[code] = end_state(waves, states)
    return starts, spacings


def corrector_moved(nominal, first, moved):
    """`nominal` with trim and every clk_dcc node moved by their change from `first` to `moved`."""
    return {node: value + (moved[node] - first[node] if node == "trim" or node.startswith("xdcc.") else 0.0)
            for node, value in nominal.items()}


def seed_spacings(setup, netlist, rest, seed, source, starts):
    """{code: settled spacing} of one seed; any failed run or unsettled hold raises."""
    states = state_vectors(netlist)
    result = {}
    for code in CODES:
        if code == CODES[0]:
            start = starts[code]
        else:
            start = corrector_moved(starts[code], starts[CODES[0]], moved)
        waves = run_path(setup, f"clock_seed{seed}_code{code}", netlist, rest, seed, code, source, start,
                         HOLDS[code], states if code == CODES[0] else ())
        if code == CODES[0]:
            moved = end_state(waves, states)
        instants, spacing = spacing_series(waves["time"], waves["v(clk)"], waves["v(clkb)"], setup["vdd"])
        try:
            result[code] = settled_spacing(instants, spacing, HOLDS[code])
        except MismatchError as error:
            raise MismatchError(f"seed {seed}, code {code}: {error}") from None
    return result


# Lane with mismatched samplers

LANE_SAMPLERS = ("Xeven", "Xodd")


def lane_with_samplers(netlist, seed):
    """(parent name, text): the lane parent with the draws of `seed` on its even and odd sampler."""
    try:
        text = (ROOT / "circuits" / "lane.sp").read_text()
    except OSError as error:
        raise MismatchError(f"cannot read the lane parent: {error}") from None
    parent = f"lane_seed{seed}"
    cells, lines, found = [], [], []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == [".subckt"] and fields[1:2] == ["lane"]:
            line = line.replace(" lane ", f" {parent} ", 1)
        elif fields[:1] == [".ends"] and fields[1:2] == ["lane"]:
            line = f".ends {parent}"
        elif fields and fields[0] in LANE_SAMPLERS and fields[-1] == "rx_sampler":
            name, cell = mismatched_cell(netlist, "rx_sampler", seed, fields[0])
            cells.append(cell)
            found.append(fields[0])
            line = " ".join(fields[:-1] + [name])
        lines.append(line)
    if sorted(found) != sorted(LANE_SAMPLERS) or f".ends {parent}" not in lines:
        raise MismatchError(f"the lane parent has samplers {', '.join(found) or 'none'}, "
                            f"expected {', '.join(LANE_SAMPLERS)}")
    return parent, "\n".join(cells + lines)


# Figures

def spacing_figures(spacings):
    """Spacing error against one UI over the seeds: per code the mean's distance plus 3 sigma, and the worst."""
    figures = {}
    worst = (0.0, None, None)
    three = 0.0
    for code in CODES:
        errors = np.array([spacings[seed][code] - UI for seed in sorted(spacings)])
        spread, _ = three_sigma(errors)
        bound = abs(float(errors.mean())) + spread
        three = max(three, bound)
        figures[f"spacing_mean_error_{code}_ps"] = float(errors.mean()) / PS
        figures[f"spacing_3sigma_{code}_ps"] = spread / PS
        index = int(np.argmax(np.abs(errors)))
        if abs(errors[index]) > abs(worst[0]):
            worst = (float(errors[index]), sorted(spacings)[index], code)
    figures["spacing_error_3sigma_ps"] = three / PS
    figures["spacing_error_worst_ps"] = worst[0] / PS
    figures["spacing_worst_seed"] = worst[1]
    figures["spacing_worst_code"] = worst[2]
    return figures


def offset_figures(offsets):
    """offset_3sigma_mv over every sampler draw, the worst single offset and the seed that holds it."""
    spread, worst = three_sigma(list(offsets.values()))
    seed = next(key[0] for key, value in offsets.items() if value == worst)
    return {"offset_3sigma_mv": spread / MV, "offset_worst_mv": worst / MV,
            "offset_mean_mv": float(np.mean(list(offsets.values()))) / MV, "offset_worst_seed": seed}


def write_table(path, offsets, spacings):
    rows = [[seed, offsets[(seed, "Xeven")] / MV, offsets[(seed, "Xodd")] / MV]
            + [spacings[seed][code] / PS for code in CODES] for seed in SEEDS]
    header = "seed even_offset_mv odd_offset_mv " + " ".join(f"spacing_{code}_ps" for code in CODES)
    np.savetxt(path, np.array(rows), fmt=["%d"] + ["%.3f"] * (len(rows[0]) - 1), header=header)


def main():
    setup = spice.corner_setup()
    folder = setup["dir"]
    try:
        netlist = Path(setup["netlist"]).read_text()
    except OSError as error:
        raise MismatchError(f"cannot read the cell netlist: {error}") from None
    rest = lane.trip_point(setup)

    # sampler offsets
    before = cpu_seconds()
    offsets = sampler_offsets(setup, netlist, rest)
    figures = offset_figures(offsets)
    figures["cpu_sampler_s"] = cpu_seconds() - before
    (folder / "worst_seed.txt").write_text(f"{figures['offset_worst_seed']}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()

    # clock spacing
    before = cpu_seconds()
    source, front_state = front_run(setup, netlist, rest)
    starts, nominal = nominal_starts(setup, netlist, rest, source, front_state)
    for code, value in nominal.items():
        print(f"nominal_spacing_{code}_ps = {value / PS:.3f}")
    spacings = {}
    for seed in SEEDS:
        spacings[seed] = seed_spacings(setup, netlist, rest, seed, source, starts)
        print(f"seed {seed}: " + ", ".join(f"code {code} {value / PS:.3f} ps" for code, value
                                           in spacings[seed].items()))
        sys.stdout.flush()
    clock = spacing_figures(spacings)
    clock["cpu_clock_s"] = cpu_seconds() - before
    write_table(folder / "seeds.txt", offsets, spacings)
    for name, value in clock.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SpiceError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
