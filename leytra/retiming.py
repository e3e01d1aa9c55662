"""Setup and hold margins of a flip-flop, and bit decisions of a differential output."""

from typing import NamedTuple

import numpy as np

from leytra.measure import _samples


class Margins(NamedTuple):
    setup: float
    hold: float
    edges: int


def margins(edges, changes):
    """Smallest setup and hold margin of data that changes at `changes` against capture edges at `edges`.

    Setup is the time from the last change before an edge to that edge, and hold the time from an edge to the
    next change. Only edges with a change on both sides count, so that each figure comes from real data.
    """
    edges = np.sort(_samples(edges, "edges"))
    changes = np.sort(_samples(changes, "data changes"))
    after = np.searchsorted(changes, edges, side="left")
    inside = (after > 0) & (after < changes.size)
    if not np.any(inside):
        raise ValueError("no capture edge has a data change on both sides")
    kept, following = edges[inside], after[inside]
    setup = kept - changes[following - 1]
    hold = changes[following] - kept
    return Margins(float(setup.min()), float(hold.min()), int(kept.size))


def decide(time, vp, vn, instants):
    """Bits of vp - vn at the given instants, 1 where it is positive. An instant outside the waveform fails."""
    time = _samples(time, "time")
    difference = _samples(vp, "vp") - _samples(vn, "vn")
    instants = _samples(instants, "instants")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("an instant lies outside the waveform")
    values = np.interp(instants, time, difference)
    if np.any(np.abs(values) < 0.05):
        raise ValueError("an output is within 50 mV of its crossing at a decision instant")
    return (values > 0).astype(np.int8)
