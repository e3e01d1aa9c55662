"""Phase interpolator codes and the control words that the slices take."""

import numpy as np

CODES = 64
UNITS = 16
GRAY = (0, 1, 3, 2)


def code_controls(code):
    """Thermometer bits th0..th15 and Gray bits (g0, g1) of one slice at a code.

    Units on mixer B count up in quadrants 0 and 2 and down in 1 and 3, so a mixer's polarity only flips while
    it carries no units. Codes wrap modulo 64, so the Q slice takes code_controls(code + 16).
    """
    if isinstance(code, bool) or not isinstance(code, int):
        raise TypeError(f"a code is an integer, not {code!r}")
    quadrant, step = divmod(code % CODES, UNITS)
    units_on_b = step if quadrant % 2 == 0 else UNITS - step
    therm = tuple(int(unit < units_on_b) for unit in range(UNITS))
    gray = GRAY[quadrant]
    return therm, (gray & 1, gray >> 1)


def slice_controls(code):
    """Controls of the I slice at code and of the Q slice 16 codes later."""
    return code_controls(code), code_controls(code + UNITS)


def natural(code):
    """A code with its own quadrant, as (code, quadrant)."""
    code_controls(code)
    return code % CODES, (code % CODES) // UNITS


def state_controls(code, quadrant):
    """Controls of one slice at a code given with its quadrant. A multiple of 16 may also be given in the quadrant
    below it, where it has the same thermometer word and the previous Gray quadrant."""
    code_controls(code)
    if not isinstance(quadrant, int) or isinstance(quadrant, bool) or not 0 <= quadrant < 4:
        raise ValueError(f"a quadrant is 0 to 3, not {quadrant!r}")
    step = (code - UNITS * quadrant) % CODES
    if step > UNITS:
        raise ValueError(f"code {code} is not in quadrant {quadrant}")
    units_on_b = step if quadrant % 2 == 0 else UNITS - step
    therm = tuple(int(unit < units_on_b) for unit in range(UNITS))
    gray = GRAY[quadrant]
    return therm, (gray & 1, gray >> 1)


def state_slice_controls(code, quadrant):
    """Controls of the I slice at a state and of the Q slice 16 codes and one quadrant later."""
    return state_controls(code, quadrant), state_controls((code + UNITS) % CODES, (quadrant + 1) % 4)


def walk(start, end, most=4):
    """Register loads that take the code from start to end, each as (code, quadrant), start excluded.

    start is a code or a (code, quadrant) state. The code moves the short way round (up when the move is exactly
    half the codes), at most `most` codes a load. A move that reaches a multiple of 16 stops there in the quadrant
    it came from, and the next load flips the Gray quadrant alone.
    """
    code, quadrant = natural(start) if isinstance(start, int) else start
    state_controls(code, quadrant)
    target = natural(end)
    direction = 1 if (target[0] - code) % CODES <= CODES // 2 else -1
    loads = []
    while (code, quadrant) != target:
        upper, lower = (UNITS * (quadrant + 1)) % CODES, UNITS * quadrant
        if direction > 0 and code == upper:
            quadrant = (quadrant + 1) % 4
        elif direction < 0 and code == lower:
            quadrant = (quadrant - 1) % 4
        else:
            left = (target[0] - code) % CODES if direction > 0 else (code - target[0]) % CODES
            room = (upper - code) % CODES if direction > 0 else (code - lower) % CODES
            code = (code + direction * min(most, left, room)) % CODES
        loads.append((code, quadrant))
        if len(loads) > 2 * CODES:
            raise RuntimeError(f"no way from {start} to {end}")
    return loads


def write_window(time, wclk, write, level):
    """Openings and closings of the write pulse after each rising edge of the word clock, in seconds.

    Every rising crossing of wclk through level must be followed by exactly one write pulse (a rising and then a
    falling crossing of write) before the next one, and no pulse may come without an edge.
    """
    from leytra import measure

    time = np.asarray(time, dtype=float)
    edges = measure.crossings(time, np.asarray(wclk, dtype=float), edge="rise", level=level)
    opens = measure.crossings(time, np.asarray(write, dtype=float), edge="rise", level=level)
    closes = measure.crossings(time, np.asarray(write, dtype=float), edge="fall", level=level)
    if opens.size != edges.size or closes.size != edges.size:
        raise ValueError(f"{edges.size} word clock edges but {opens.size} write openings and {closes.size} closings")
    following = np.append(edges[1:], np.inf)
    if np.any(opens < edges) or np.any(closes < opens) or np.any(closes > following):
        raise ValueError("a write pulse does not sit between its word clock edge and the next")
    return opens - edges, closes - edges


def smallest_swing(time, volts, windows):
    """Smallest peak-to-peak of a differential clock over the given (start, stop) windows, in volts. Every window
    must hold at least one rising and one falling crossing of zero."""
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.ndim != 1:
        raise ValueError("time and volts must be one-dimensional and of equal length")
    swings = []
    for start, stop in windows:
        chosen = (time >= start) & (time <= stop)
        part = volts[chosen]
        if part.size < 4 or not (np.any((part[:-1] < 0) & (part[1:] >= 0)) and np.any((part[:-1] > 0) & (part[1:] <= 0))):
            raise ValueError(f"no clock between {start:.4g} s and {stop:.4g} s")
        swings.append(np.ptp(part))
    if not swings:
        raise ValueError("no windows")
    return float(min(swings))
