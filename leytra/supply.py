"""Sampling-clock jitter from a supply tone, read from a run with the tone and the same run without it."""

import dataclasses
import re

import numpy as np

from leytra import measure, sim

PERIOD = 125e-12
PERIOD_TOLERANCE = 0.05
MIN_SWING = 0.1
TONE_PERIOD = 4e-9
SETTLE = 8e-9
WINDOW = 2 * TONE_PERIOD
# the short run in blocks
SHORT_SETTLE = 1e-9
SHORT_WINDOW = TONE_PERIOD
# The two runs must start from the same mismatch sample, so their waves at time zero must agree this closely.
SAME_START = 1e-6
# A uic transient writes its first point after ngspice's first step, not at time zero.
FIRST_POINT = 1e-12
MISMATCH_SECTIONS = (("cornerHBT", "hbt", ("typ", "wcs", "bcs")), ("cornerRES", "res", ("typ", "wcs", "bcs")),
                     ("cornerMOSlv", "mos", ("tt", "ss", "ff", "sf", "fs")),
                     ("cornerMOShv", "mos", ("tt", "ss", "ff", "sf", "fs")))


@dataclasses.dataclass
class ClockShift:
    name: str
    crossings: int
    shift_pp: float
    swing: float
    quiet_residual_pp: float


@dataclasses.dataclass
class SupplyJitter:
    clocks: list
    worst: ClockShift
    ripple_pp: float

    @property
    def jitter_pp(self):
        return self.worst.shift_pp

    @property
    def sensitivity(self):
        """Seconds of clock shift a volt of on-die ripple."""
        if self.ripple_pp <= 0:
            raise ValueError("no ripple on the supply, so no sensitivity")
        return self.jitter_pp / self.ripple_pp


def checked_crossings(time, clock, name, start, stop, period=PERIOD):
    """Rising crossings of a differential clock between start and stop, after checking its swing and every period
    in that window. Fails on a clock that is flat, runs at the wrong rate or misses an edge."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if time.ndim != 1 or time.shape != clock.shape or time.size < 10:
        raise ValueError(f"{name}: time and clock must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(clock))):
        raise ValueError(f"{name}: the waveform holds values that are not finite")
    if time[0] > start or time[-1] < stop:
        raise ValueError(f"{name}: the run covers {time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns, "
                         f"not {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    inside = (time >= start) & (time <= stop)
    swing = float(np.max(clock[inside]) - np.min(clock[inside]))
    if swing < MIN_SWING:
        raise ValueError(f"{name}: swing of {swing * 1e3:.0f} mVppd, below {MIN_SWING * 1e3:.0f}")
    try:
        rising = measure.crossings(time[inside], clock[inside], edge="rise")
    except ValueError as failure:
        raise ValueError(f"{name}: {failure}") from None
    expected = int((stop - start) / period)
    if rising.size < expected - 1:
        raise ValueError(f"{name}: {rising.size} rising crossings where {expected} were due")
    intervals = np.diff(rising)
    wrong = np.abs(intervals - period) > PERIOD_TOLERANCE * period
    if np.any(wrong):
        bad = intervals[np.argmax(wrong)]
        raise ValueError(f"{name}: a period of {bad * 1e12:.1f} ps, not {period * 1e12:.1f} ps")
    return rising, swing


def clock_shift(name, time_tone, clock_tone, time_quiet, clock_quiet, start=SETTLE, stop=SETTLE + WINDOW):
    """Peak-to-peak of the shift of each rising crossing with the tone against the same crossing without it."""
    tone, swing = checked_crossings(time_tone, clock_tone, f"{name} with the tone", start, stop)
    quiet, _ = checked_crossings(time_quiet, clock_quiet, f"{name} without the tone", start - PERIOD / 2,
                                 stop + PERIOD / 2)

    # pair each edge with the nearest one of the quiet run
    nearest = np.clip(np.searchsorted(quiet, tone), 1, quiet.size - 1)
    nearest -= (tone - quiet[nearest - 1]) < (quiet[nearest] - tone)
    shift = tone - quiet[nearest]
    if np.any(np.abs(shift) > PERIOD / 4) or np.unique(nearest).size != nearest.size:
        raise ValueError(f"{name}: the tone moved an edge by more than a quarter period")
    return ClockShift(name, int(tone.size), float(np.ptp(shift)), swing, periodic_residual(quiet))


def periodic_residual(crossings):
    """Peak-to-peak of the crossings about a straight line fitted through them. A settled run without the tone
    leaves only the simulator's own timing error here."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size < 3:
        raise ValueError("fewer than three crossings to fit")
    index = np.arange(crossings.size)
    slope, offset = np.polyfit(index, crossings, 1)
    return float(np.ptp(crossings - (offset + slope * index)))


def ripple(time_tone, supply_tone, time_quiet, supply_quiet, start=SETTLE, stop=SETTLE + WINDOW, step=1e-12):
    """Peak-to-peak of the supply with the tone less the supply without it, on a common grid."""
    grid = np.arange(start, stop, step)
    for time in (time_tone, time_quiet):
        if time[0] > start or time[-1] < stop:
            raise ValueError("the supply waveform does not cover the window")
    difference = np.interp(grid, time_tone, supply_tone) - np.interp(grid, time_quiet, supply_quiet)
    if not np.all(np.isfinite(difference)):
        raise ValueError("the supply waveform holds values that are not finite")
    return float(np.ptp(difference))


def same_start(tone, quiet, names, tolerance=SAME_START, first=FIRST_POINT):
    """Both runs must begin from one start state: the tone is still zero at their first point, which must be
    the same instant in both and no later than first."""
    for name in names:
        for run in (tone, quiet):
            if name not in run[1]:
                raise ValueError(f"no waveform {name} in the run")
        if tone[0][0] != quiet[0][0] or not 0.0 <= tone[0][0] <= first:
            raise ValueError(f"the runs begin at {tone[0][0]:.3g} s and {quiet[0][0]:.3g} s, not together by "
                             f"{first:.3g} s")
        difference = abs(tone[1][name][0] - quiet[1][name][0])
        if not difference <= tolerance:
            raise ValueError(f"{name} starts {difference * 1e3:.3f} mV apart in the two runs, so they do not "
                             "share one operating point")


def supply_jitter(tone, quiet, clocks, supply, start=SETTLE, stop=SETTLE + WINDOW):
    """The worse clock's shift and the on-die ripple between start and stop. tone and quiet are
    (time, {name: wave}) pairs of the two runs, clocks names the differential clock waves and supply the on-die
    supply wave."""
    if not clocks:
        raise ValueError("no clocks to read")
    same_start(tone, quiet, list(clocks) + [supply])
    shifts = [clock_shift(name, tone[0], tone[1][name], quiet[0], quiet[1][name], start, stop) for name in clocks]
    worst = max(shifts, key=lambda shift: shift.shift_pp)
    return SupplyJitter(shifts, worst, ripple(tone[0], tone[1][supply], quiet[0], quiet[1][supply], start, stop))


def mismatch_header(text, seed):
    """The corner's model header with the kit's mismatch sections of the HBTs, resistors and MOS devices, and
    the given seed. Every section must be found exactly once."""
    for library, prefix, names in MISMATCH_SECTIONS:
        pattern = rf"({library}\.lib\S*\s+{prefix}_(?:{'|'.join(names)}))(?=\s|$)"
        text, count = re.subn(pattern, r"\1_mismatch", text, flags=re.IGNORECASE | re.MULTILINE)
        if count != 1:
            raise ValueError(f"the header holds {count} {library} sections, not one")
    return sim.with_seed(text, seed)
