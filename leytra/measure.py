"""Measurements on the lane's waveforms and bit streams."""

from typing import NamedTuple

import numpy as np

UI = 62.5e-12
PI_PERIOD_PS = 125.0


class Eye(NamedTuple):
    height_mv: float
    width_ui: float
    centre_phase_ui: float
    centre_time: float
    bits: int


class PiSteps(NamedTuple):
    monotonic: int
    max_step_ps: float
    max_step_code: int
    min_step_ps: float
    inl_ps: float
    steps_ps: np.ndarray


class Excursion(NamedTuple):
    within: int
    excursion_ps: float
    time: float


class Capture(NamedTuple):
    instant: float
    before: float
    after: float


class Votes(NamedTuple):
    early: int
    late: int
    slips: int
    transitions: int
    balance: float


# input checks

def _samples(values, name):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as failure:
        raise ValueError(f"{name} is not numeric") from failure
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _bits(values, name, dimensions=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as failure:
        raise ValueError(f"{name} is not numeric") from failure
    if array.ndim != dimensions:
        raise ValueError(f"{name} must have {dimensions} dimension(s), not shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(np.int8)


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as failure:
        raise ValueError(f"{name} is missing or not a number") from failure
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def _waveform(time, volts):
    time = _samples(time, "time")
    volts = _samples(volts, "volts")
    if time.size != volts.size:
        raise ValueError(f"time has {time.size} points and volts {volts.size}")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not in order")

    # ngspice repeats a time point at breakpoints, and we keep the later value
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], volts[keep]


# PRBS alignment and compare

def align(received, sent):
    """Best alignment of a received stream against a periodic sent sequence.

    Received bit i is compared with sent bit (i + lag) mod len(sent). The lag with the fewest errors is returned as
    (lag, errors, compared). An inverted stream is not corrected: it shows up as errors (63 of every 127 on PRBS7).
    The received stream must cover one period of the sent sequence, because a shorter one can match a wrong lag.
    """
    received = _bits(received, "received bits")
    sent = _bits(sent, "sent bits")
    period = sent.size
    if received.size < period:
        raise ValueError(f"{received.size} received bits do not cover one period of {period}")

    # fold the received stream onto one period, then correlate circularly
    folded = np.bincount(np.arange(received.size) % period, weights=2.0 * received - 1.0, minlength=period)
    signs = 2.0 * sent - 1.0
    correlation = np.fft.irfft(np.conj(np.fft.rfft(folded)) * np.fft.rfft(signs), period)
    matches = np.rint((received.size + correlation) / 2).astype(int)
    lag = int(np.argmax(matches))
    return lag, compare(received, sent, lag), int(received.size)


def compare(received, sent, lag):
    """Errors of a received stream against a periodic sent sequence at a given lag (as align defines it)."""
    received = _bits(received, "received bits")
    sent = _bits(sent, "sent bits")
    expected = sent[(np.arange(received.size) + int(lag)) % sent.size]
    return int(np.count_nonzero(received != expected))


def assemble(lines, bit_map, threshold=None):
    """One stream in time order from parallel lines.

    lines is a 2-D array (line, sample) and bit_map[line] is that line's bit position within each group of
    len(bit_map) bits. Sample g of line j becomes bit g * len(bit_map) + bit_map[j]. Samples are bits, or voltages
    taken as 1 above threshold where one is given.
    """
    if lines is None:
        raise ValueError("lines are missing")
    if threshold is None:
        lines = _bits(lines, "lines", dimensions=2)
    else:
        values = np.asarray(lines, dtype=float)
        if values.ndim != 2 or values.size == 0 or not np.all(np.isfinite(values)):
            raise ValueError(f"lines must be a finite 2-D array, not of shape {values.shape}")
        lines = (values > threshold).astype(np.int8)
    if bit_map is None:
        raise ValueError("bit map is missing")
    positions = np.asarray(bit_map)
    width = positions.size
    if positions.ndim != 1 or not np.issubdtype(positions.dtype, np.integer) \
            or sorted(positions.tolist()) != list(range(width)):
        raise ValueError(f"bit map is not a permutation of 0..{width - 1}: {bit_map}")
    if lines.shape[0] != width:
        raise ValueError(f"{lines.shape[0]} lines against a bit map of {width}")

    stream = np.empty(lines.shape[1] * width, dtype=np.int8)
    for line, position in enumerate(positions):
        stream[position::width] = lines[line]
    return stream


def align_lines(lines, bit_map, sent, threshold=None):
    """align() on the stream that assemble() builds from parallel lines."""
    return align(assemble(lines, bit_map, threshold), sent)


# clock crossings

def crossings(time, vp, vn=None, edge="rise", level=0.0):
    """Times where vp - vn crosses level, linearly interpolated. edge is "rise", "fall" or "both"."""
    if vn is not None:
        vp, vn = _samples(vp, "vp"), _samples(vn, "vn")
        if vp.size != vn.size:
            raise ValueError(f"vp has {vp.size} points and vn {vn.size}")
        vp = vp - vn
    time, difference = _waveform(time, vp)
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")
    difference = difference - level

    before, after = difference[:-1], difference[1:]
    rising = (before < 0) & (after >= 0)
    falling = (before > 0) & (after <= 0)
    chosen = {"rise": rising, "fall": falling, "both": rising | falling}[edge]
    index = np.flatnonzero(chosen)
    if index.size == 0:
        raise ValueError(f"no {edge} crossing of level {level}")
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_phases(edges, reference_edges, period):
    """Each edge's delay after the latest reference edge, modulo period. Edges before the first reference drop out.

    Returns the kept edges and their phases, both in the unit of the inputs.
    """
    edges = _samples(edges, "edges")
    reference_edges = _samples(reference_edges, "reference edges")
    if not period > 0:
        raise ValueError(f"period must be positive, not {period}")
    latest = np.searchsorted(reference_edges, edges, side="right") - 1
    kept = latest >= 0
    if not np.any(kept):
        raise ValueError("no edge follows a reference edge")
    phases = np.mod(edges[kept] - reference_edges[latest[kept]], period)
    return edges[kept], phases


def phase(edges, reference_edges, period):
    """Mean phase of one clock's edges after another's, in [0, period), averaged on the circle."""
    _, phases = edge_phases(edges, reference_edges, period)
    mean = np.mean(np.exp(2j * np.pi * phases / period))
    return float(np.mod(np.angle(mean) / (2 * np.pi) * period, period))


# eye at the sampler input

def eye(time, volts, ui=UI, settle=0.0, reference=None, sent=None, threshold=0.0, width_at=None, points=128):
    """Eye height and width of a differential waveform, folded into one UI.

    The waveform after settle is cut into windows of one UI, starting at the mean crossing of threshold, so
    that each window holds one bit with its eye in the middle. Each window gives one trace, sampled at `points`
    phases. Every trace is an upper or a lower one. With sent bits (one period of a repeated pattern, which the
    waveform after settle must cover) the choice follows the sent bit, aligned to the waveform with align(). Without them it follows the sign against threshold at the
    phase where that split leaves the largest gap.

    The inner opening at a phase is the lowest upper trace minus the highest lower trace there. Eye height is the
    largest opening over the UI (negative where the eye is closed). Eye width is the contiguous span of phases
    where the opening is positive or, with width_at given, where every upper trace is above width_at and every
    lower trace below it. Of several such spans, the one holding the largest margin counts. The eye centre is the middle of that span (the best phase if
    there is no span). centre_phase_ui is the centre's phase after reference, modulo one UI, or after the mean
    crossing where no reference is given. centre_time is the first centre after settle.
    """
    time, volts = _waveform(time, volts)
    ui, settle, threshold = _number(ui, "ui"), _number(settle, "settle"), _number(threshold, "threshold")
    if width_at is not None:
        width_at = _number(width_at, "width_at")
    if not ui > 0 or settle < 0 or points < 8:
        raise ValueError(f"bad eye settings: ui {ui}, settle {settle}, points {points}")
    if np.max(np.diff(time)) > ui / 8:
        raise ValueError(f"waveform steps of up to {np.max(np.diff(time)):.3g} s are too coarse for a UI of {ui:.3g} s")
    start_time = time[0] + settle
    if start_time >= time[-1]:
        raise ValueError("nothing is left after the settling time")

    # windows from the mean crossing
    later = time >= start_time
    edge_times = crossings(time[later], volts[later], edge="both", level=threshold)
    mean_crossing = np.angle(np.mean(np.exp(2j * np.pi * edge_times / ui))) / (2 * np.pi) * ui
    first = mean_crossing + np.ceil((start_time - mean_crossing) / ui) * ui
    count = int(np.floor((time[-1] - first) / ui))
    if count < 8:
        raise ValueError(f"only {count} whole UI after the settling time")
    offsets = (np.arange(points) + 0.5) / points
    grid = first + (np.arange(count)[:, None] + offsets[None, :]) * ui
    traces = np.interp(grid, time, volts)

    # upper and lower traces
    upper = traces > threshold
    gaps = np.full(points, -np.inf)
    for column in range(points):
        chosen = upper[:, column]
        if chosen.any() and not chosen.all():
            gaps[column] = traces[chosen, column].min() - traces[~chosen, column].max()
    if not np.isfinite(gaps).any():
        raise ValueError("every trace stays on one side of the threshold")
    decision_column = int(np.argmax(gaps))
    decisions = upper[:, decision_column]
    if sent is not None:
        sent = _bits(sent, "sent bits")
        lag, _, _ = align(decisions.astype(np.int8), sent)
        decisions = sent[(np.arange(count) + lag) % sent.size].astype(bool)
        if decisions.all() or not decisions.any():
            raise ValueError("sent bits hold one value only")

    # opening over the UI
    lowest_upper = traces[decisions].min(axis=0)
    highest_lower = traces[~decisions].max(axis=0)
    opening = lowest_upper - highest_lower
    best = int(np.argmax(opening))
    if width_at is None:
        margin = opening
    else:
        margin = np.minimum(lowest_upper - width_at, width_at - highest_lower)

    # span around the best phase
    left = right = None
    widest = int(np.argmax(margin))
    if margin[widest] > 0:
        low = widest
        while low > 0 and margin[low - 1] > 0:
            low -= 1
        high = widest
        while high < points - 1 and margin[high + 1] > 0:
            high += 1
        left = 0.0 if low == 0 else offsets[low] - margin[low] / (margin[low] - margin[low - 1]) / points
        right = 1.0 if high == points - 1 else offsets[high] + margin[high] / (margin[high] - margin[high + 1]) / points
        centre_ui = 0.5 * (left + right)
    else:
        centre_ui = offsets[best]
    width = 0.0 if left is None else right - left

    centre_time = first + centre_ui * ui
    origin = mean_crossing if reference is None else _number(reference, "reference")
    centre_phase = float(np.mod((centre_time - origin) / ui, 1.0))
    return Eye(1e3 * float(opening[best]), float(width), centre_phase, float(centre_time), count)


# interpolator

def _wrap(values, period):
    return values - period * np.round(values / period)


def pi_steps(phases, period=PI_PERIOD_PS):
    """Steps of the interpolator's output phase over its codes, the closing step from the last code to 0 included.

    phases[k] is the output phase of code k in ps, in any one-period range. Each step is taken as the nearest
    equivalent modulo period. The curve is monotonic when every step is positive and the steps add up to exactly one
    period. max_step_code is the lower code of the largest step (the last code for the closing step). inl_ps is the
    largest distance from a straight line of period / codes a code, with its offset fitted.
    """
    phases = _samples(phases, "phases")
    if phases.size < 2:
        raise ValueError("an interpolator needs two codes or more")
    if not period > 0:
        raise ValueError(f"period must be positive, not {period}")
    codes = phases.size
    steps = _wrap(np.diff(np.append(phases, phases[0])), period)
    turns = np.sum(steps) / period
    monotonic = int(np.all(steps > 0) and abs(turns - 1) < 1e-6)

    largest = int(np.argmax(steps))
    unwrapped = phases[0] + np.concatenate(([0.0], np.cumsum(steps[:-1])))
    deviation = unwrapped - np.arange(codes) * period / codes
    inl = float(np.max(np.abs(deviation - np.mean(deviation))))
    return PiSteps(monotonic, float(steps[largest]), largest, float(np.min(steps)), inl, steps)


def step_excursion(times, phase_trace, start_phase, end_phase, tolerance=0.5, period=PI_PERIOD_PS, direction=0):
    """How far the output phase left the interval between the two end phases during a code step.

    phase_trace holds the output phase in ps at each entry of times, modulo period, and must move by less than
    half a period between entries. end_phase is taken as the equivalent nearest start_phase, so a step from 63
    to 0 spans the closing step and not the whole circle. A direction of +1 or -1 takes it later or earlier than
    start_phase instead, for moves near half a period. excursion_ps is the largest distance of the trace outside
    the interval, and within is 1 when that is at most tolerance. time is when it occurs.
    """
    times = _samples(times, "times")
    trace = _samples(phase_trace, "phase trace")
    if times.size != trace.size:
        raise ValueError(f"{times.size} times against {trace.size} phases")
    if np.any(np.diff(times) < 0):
        raise ValueError("times are not in order")
    start_phase = _number(start_phase, "start phase")
    end_phase = _number(end_phase, "end phase")
    tolerance = _number(tolerance, "tolerance")

    if direction not in (-1, 0, 1):
        raise ValueError(f"direction must be -1, 0 or 1, not {direction!r}")
    if direction == 0:
        end_phase = start_phase + _wrap(end_phase - start_phase, period)
    elif direction > 0:
        end_phase = start_phase + np.mod(end_phase - start_phase, period)
    else:
        end_phase = start_phase - np.mod(start_phase - end_phase, period)
    unwrapped = np.unwrap(trace, period=period)
    unwrapped = unwrapped + period * np.round((start_phase - unwrapped[0]) / period)
    low, high = min(start_phase, end_phase), max(start_phase, end_phase)
    outside = np.maximum(unwrapped - high, low - unwrapped)
    worst = int(np.argmax(outside))
    excursion = max(float(outside[worst]), 0.0)
    return Excursion(int(excursion <= tolerance), excursion, float(times[worst]))


# capture point

def capture_point(step_times, captured):
    """The data-step time at which the captured bit changes, as the middle of its bracket.

    Each data step was applied at step_times[k] and the latch captured captured[k]. Sorted by step time, the
    captured bits must change exactly once. Returns the middle and both ends of the bracket.
    """
    step_times = _samples(step_times, "step times")
    captured = _bits(captured, "captured bits")
    if step_times.size != captured.size:
        raise ValueError(f"{step_times.size} step times against {captured.size} captured bits")
    order = np.argsort(step_times, kind="stable")
    step_times, captured = step_times[order], captured[order]
    if np.any(np.diff(step_times) == 0):
        raise ValueError("a step time is repeated")
    changes = np.flatnonzero(np.diff(captured))
    if changes.size != 1:
        raise ValueError(f"the captured bit changes {changes.size} times, not once")
    before, after = step_times[changes[0]], step_times[changes[0] + 1]
    return Capture(0.5 * (before + after), float(before), float(after))


# votes

def votes(data, edges):
    """Early, late and slip counts of data samples d[k] and edge samples e[k], e[k] lying between d[k] and d[k+1].

    Across a transition, e[k] equal to d[k] is an early vote and e[k] equal to d[k+1] a late one. Where d[k]
    equals d[k+1], an e[k] that differs is a slip. balance is (early - late) / (early + late). edges may be as long
    as data, and its last entry then has no following bit and is not used.
    """
    data = _bits(data, "data samples")
    edges = _bits(edges, "edge samples")
    if edges.size not in (data.size, data.size - 1):
        raise ValueError(f"{edges.size} edge samples against {data.size} data samples")
    current, following = data[:-1], data[1:]
    edges = edges[:current.size]

    transition = current != following
    early = int(np.count_nonzero(transition & (edges == current)))
    late = int(np.count_nonzero(transition & (edges == following)))
    slips = int(np.count_nonzero(~transition & (edges != current)))
    if early + late == 0:
        raise ValueError("the data holds no transition")
    return Votes(early, late, slips, int(np.count_nonzero(transition)), (early - late) / (early + late))
