"""Waveform measurements shared by the lane and block benches."""

import math

import numpy as np


class MeasureError(Exception):
    pass


def _finite(what, *arrays):
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"NaN or infinite values in {what}")


def _period(period):
    if not period > 0:
        raise MeasureError(f"period must be positive, not {period}")


# ngspice wrdata files

def read_wrdata(path, names):
    """Read an ngspice 'wrdata' file written with the vectors `names`, in order.

    wrdata writes a time column before every vector, so a row holds
    2 * len(names) numbers. Returns a dict with 'time' and one array per name.
    """
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    if not rows:
        raise MeasureError(f"{path}: no data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite values")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")

    # ngspice repeats a time point at breakpoints; keep the last value
    keep = np.append(np.diff(time) > 0, True)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    result = {"time": time[keep]}
    for index, name in enumerate(names):
        result[name] = data[keep, 2 * index + 1]
    return result


# Crossings

def crossings(time, value, level, edge="rise"):
    """Times where `value` crosses `level`, by linear interpolation.

    `level` may be a number or an array (a moving threshold such as vref).
    """
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge '{edge}'")
    time = np.asarray(time, dtype=float)
    diff = np.asarray(value, dtype=float) - level
    if time.shape != diff.shape or time.size < 2:
        raise MeasureError("time and value differ in length or are too short")
    _finite("the crossing waveform", time, diff)

    above = diff >= 0
    rising = (~above[:-1]) & above[1:]
    falling = above[:-1] & (~above[1:])
    if edge == "rise":
        index = np.nonzero(rising)[0]
    elif edge == "fall":
        index = np.nonzero(falling)[0]
    else:
        index = np.nonzero(rising | falling)[0]

    d0 = diff[index]
    d1 = diff[index + 1]
    share = d0 / (d0 - d1)
    return time[index] + share * (time[index + 1] - time[index])


def first_after(times, instant):
    later = times[times > instant]
    if later.size == 0:
        raise MeasureError(f"no crossing after {instant * 1e12:.1f} ps")
    return later[0]


def edge_delay(time, launch, arrive, launch_level, arrive_level,
               launch_edge="rise", arrive_edge="rise", start=0.0):
    """Delays from each launch crossing after `start` to the first arrival crossing after it."""
    launches = crossings(time, launch, launch_level, launch_edge)
    arrivals = crossings(time, arrive, arrive_level, arrive_edge)
    launches = launches[launches >= start]
    if launches.size == 0 or arrivals.size == 0:
        raise MeasureError("no launch or no arrival edge")
    delays = []
    for instant in launches:
        later = arrivals[arrivals > instant]
        if later.size:
            delays.append(later[0] - instant)
    if not delays:
        raise MeasureError("no arrival follows a launch")
    return np.array(delays)


def phase_mod(instants, period, origin=0.0):
    """Circular mean of instants taken modulo `period`, in [0, period)."""
    _period(period)
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise MeasureError("no instants to average")
    _finite("the instants", instants)
    angle = 2 * np.pi * (instants - origin) / period
    mean = math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))

    # a tiny negative mean rounds up to exactly one period
    phase = (mean / (2 * np.pi) * period) % period
    return phase if phase < period else 0.0


def wrap(delta, period):
    """Wrap a time difference into [-period/2, period/2)."""
    _period(period)
    return (np.asarray(delta) + period / 2) % period - period / 2


# Bits

def align_bits(sent, received, compare):
    """Find where `sent[:compare]` stands in `received`.

    Tries every shift and keeps the one with the fewest errors. Returns
    (shift, errors, compare): received[shift + i] is taken as sent[i].
    """
    sent = np.asarray(sent, dtype=int)
    received = np.asarray(received, dtype=int)
    if compare < 1 or sent.size < compare:
        raise MeasureError(f"cannot compare {compare} bits from {sent.size} sent")
    shifts = received.size - compare + 1
    if shifts < 1:
        raise MeasureError(f"only {received.size} bits received, {compare} to compare")
    if not np.all((received == 0) | (received == 1)):
        raise MeasureError("received bits are not 0 or 1")

    reference = sent[:compare]
    errors = np.array([np.count_nonzero(received[s:s + compare] != reference) for s in range(shifts)])
    best = int(np.argmin(errors))
    return best, int(errors[best]), compare


def decide(time, value, level, instants):
    """Logic value of `value` against `level` (a number or a waveform) at each instant."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    diff = np.asarray(value, dtype=float) - level
    _finite("the decided waveform", diff)

    # np.interp holds the end values, so an instant outside would read a stale level
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise MeasureError("a decision instant lies outside the waveform")
    return (np.interp(instants, time, diff) > 0).astype(int)


# Eye

def eye_opening(time, diff, bits, first, ui, steps=125):
    """Eye of `diff` (signal minus threshold) over bits starting at `first`.

    bits[n] is the value carried in [first + n*ui, first + (n+1)*ui). For each
    phase the opening is the lowest one minus the highest zero. Returns
    (height, width_ui, best_phase): the largest opening, the share of the UI
    around it where the eye is open, and the phase of the largest opening.
    """
    bits = np.asarray(bits, dtype=int)
    if bits.size < 8 or np.all(bits == bits[0]):
        raise MeasureError("the eye needs at least 8 bits with both values")
    if first < time[0] or first + bits.size * ui > time[-1]:
        raise MeasureError("the bits reach outside the waveform")
    _finite("the eye waveform", diff)

    phases = (np.arange(steps) + 0.5) / steps * ui
    openings = np.empty(steps)
    ones = bits == 1
    for index, phase in enumerate(phases):
        samples = np.interp(first + np.arange(bits.size) * ui + phase, time, diff)
        openings[index] = samples[ones].min() - samples[~ones].max()

    best = int(np.argmax(openings))
    height = openings[best]
    return height, open_share(openings, best), phases[best]


def open_share(openings, best):
    """Share of the phases, contiguous with `best` and circularly, at which `openings` is positive."""
    steps = openings.size
    if openings[best] <= 0:
        return 0.0
    count = 1
    for direction in (1, -1):
        for step in range(1, steps):
            if openings[(best + direction * step) % steps] > 0:
                count += 1
            else:
                break
    return min(count, steps) / steps


def threshold_eye_width(time, diff, bits, first, ui, steps=125):
    """Eye width, in UI, of `diff` (signal minus threshold) decided against that threshold itself.

    A phase is open where every one lies above the threshold and every zero
    below it, as a sampler without offset decides; the width is the share of
    the UI around the phase of the largest such margin where that holds.
    """
    _, ones, zeros = margin_scan(time, diff, bits, first, ui, steps)
    margins = np.minimum(ones, zeros)
    return open_share(margins, int(np.argmax(margins)))


def margin_scan(time, diff, bits, first, ui, steps=125):
    """Distance from the threshold to the nearest trace at each phase of the bit.

    Returns (phases, ones, zeros): the lowest one and the negated highest
    zero at each phase from the start of a bit, both positive while the
    sampler at that phase decides every bit right with no offset.
    """
    bits = np.asarray(bits, dtype=int)
    if bits.size < 8 or np.all(bits == bits[0]):
        raise MeasureError("the scan needs at least 8 bits with both values")
    if first < time[0] or first + bits.size * ui > time[-1]:
        raise MeasureError("the bits reach outside the waveform")
    _finite("the scanned waveform", diff)

    phases = (np.arange(steps) + 0.5) / steps * ui
    ones = np.empty(steps)
    zeros = np.empty(steps)
    high = bits == 1
    for index, phase in enumerate(phases):
        samples = np.interp(first + np.arange(bits.size) * ui + phase, time, diff)
        ones[index] = samples[high].min()
        zeros[index] = -samples[~high].max()
    return phases, ones, zeros


def bit_grid(time, signal, bits, window, ui, compare):
    """Start of bits[0] on a waveform that carries them, and how many of bits[:compare] it carries wrongly.

    The grid's phase is the circular mean of the waveform's crossings of 0
    inside `window`, and its index is the shift at which the decisions in
    the middle of each bit match bits[:compare] best. A waveform that gets
    more than a quarter of them wrong does not carry the pattern, and raises.
    """
    edges = crossings(time, signal, 0.0, "both")
    edges = edges[(edges > window[0]) & (edges < window[1])]
    if edges.size < 16:
        raise MeasureError("too few crossings to find the bit grid")
    phase = phase_mod(edges, ui)
    count = int((window[1] - window[0]) / ui)
    base = window[0] - (window[0] - phase) % ui
    instants = base + (np.arange(count) + 0.5) * ui
    decisions = decide(time, signal, 0.0, instants)
    shift, errors, compared = align_bits(bits, decisions, compare)
    if errors > compare // 4:
        raise MeasureError(f"waveform does not carry the pattern ({errors} of {compared} differ)")
    return base + shift * ui, errors


def amplifier_eye(time, difference, bits, window, ui, compare):
    """Eye of bits[:compare] on `difference` (output less vref, data sense) on its own bit grid.

    Returns a dict: first (start of bits[0]), errors, height, width (UI) and
    phase (of the largest opening, from the start of a bit).
    """
    first, errors = bit_grid(time, difference, bits, window, ui, compare)
    height, width, phase = eye_opening(time, difference, np.asarray(bits)[:compare], first, ui)
    return {"first": first, "errors": errors, "height": height, "width": width, "phase": phase}


def sampling_error(edges, first, instant, model_first, ui):
    """Sampler clock crossings against a model's sampling instant, each taken on its own bit grid.

    `edges` are one sampler's clock crossings on the transistor lane and
    `first` the start of a bit on its amplifier output. `instant` is the
    model's sampling instant for that sampler and `model_first` the start of
    a bit on the model's amplifier output, in the model's time. The mean
    phase of the crossings within the bit less the model's phase within its
    bit, wrapped into [-ui/2, ui/2), is returned; positive means the
    transistor samples later in the bit than the model.
    """
    _finite("the grid starts and the model's instant", np.array([first, instant, model_first]))
    transistor_phase = phase_mod(edges, ui, origin=first)
    model_phase = (instant - model_first) % ui
    return float(wrap(transistor_phase - model_phase, ui))


# Supplies

def energy(time, current, volts, start, stop):
    """Energy drawn from a supply of `volts` between start and stop.

    `current` follows ngspice's sign for a voltage source, so current drawn
    from the supply is negative.
    """
    if stop <= start:
        raise MeasureError("energy window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("energy window reaches outside the waveform")
    _finite("the supply current", current)
    mask = (time > start) & (time < stop)
    t = np.concatenate(([start], time[mask], [stop]))
    i = np.interp(t, time, current)
    return -volts * np.trapezoid(i, t)
