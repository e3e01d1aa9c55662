"""Sampler quad skew bench: data-to-edge capture skews of the quad alone, all four streams searched together."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import quad  # noqa: E402
from leytra import measure, prbs, retiming, sim  # noqa: E402

PERIOD = quad.PERIOD
EDGE = quad.EDGE
FIRST_RISE = quad.FIRST_RISE
STREAMS = ("d0", "e0", "d1", "e1")
PHASES = {"d0": 0.0, "e0": 0.25, "d1": 0.5, "e1": 0.75}

# Each stream's step sits in its own clock period, two periods from the next, so every step has settled long
# before the next stream's window opens. The data alternates, so D0 and D1 see rising steps and E0 and E1 falling.
STEP_PERIODS = {"d0": 5, "e0": 7, "d1": 9, "e1": 11}
NEW_BIT = {"d0": 1, "e0": 0, "d1": 1, "e1": 0}
EARLY = 40e-12
LATE = 80e-12
SEARCH_STEPS = 9
RESOLUTION = 0.3e-12
# Read late in the slave's hold phase, so that a latch near balance has time to resolve. The next edge moves an
# output no sooner than 19 ps after its source edge (fast_cold), so 120 ps stays clear of it.
READ_AFTER = 120e-12
DECIDED = 0.05
SETTLED = FIRST_RISE + 3 * PERIOD

# what the pins must show
PERIOD_TOLERANCE = 0.5e-12
CLOCK_SWING = (0.4, 0.7)
DATA_SWING = (0.3, 0.45)
SPACING_TOLERANCE = 4e-12
DUTY_TOLERANCE = 4e-12
DATA_DELAY = (-1e-12, 10e-12)
PIN_DELAY = 20e-12

# The loads (retimer and demultiplexer inputs) are the next stages' schematics, included here, so that sign-off
# hands the bench the quad alone and judges it on the quad's extraction.
LOADS = "\n".join(f".include {ROOT / 'build/netlist' / cell}.spice" for cell in ("retimer", "cml_latch", "clock_follower"))
PROBES = ["inp", "inn", "cki_p", "cki_n", "ckq_p", "ckq_n", *(f"{stream}{side}" for stream in STREAMS for side in "pn")]


def cpu_seconds():
    used = [resource.getrusage(who) for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)]
    return sum(usage.ru_utime + usage.ru_stime for usage in used)


def source_edge(stream):
    """Source time of the clock edge that the stream's own step is searched around."""
    return FIRST_RISE + (STEP_PERIODS[stream] + PHASES[stream]) * PERIOD


def stop_time():
    return max(source_edge(stream) for stream in STREAMS) + READ_AFTER + 2e-12


# data pattern

def data_knots(step_times):
    """(time, level) knots of the data, 0 before the D0 step, 1 after it, 0 after the E0 step and so on. Each step
    ramps over EDGE and crosses mid-level at its step time."""
    times = [float(step_times[stream]) for stream in STREAMS]
    if times[0] < EDGE:
        raise ValueError("the D0 step is too early")
    if any(later - earlier < 2 * EDGE for earlier, later in zip(times, times[1:])):
        raise ValueError("data steps out of order or closer than two edges")
    knots, level = [(0.0, 0)], 0
    for time in times:
        knots += [(time - EDGE / 2, level), (time + EDGE / 2, 1 - level)]
        level = 1 - level
    return knots


def data_source(step_times, vdd):
    common = vdd - quad.DATA_DROP
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        points = [(time, common + sign * (level - 0.5) * quad.DATA_SWING) for time, level in data_knots(step_times)]
        lines.append(prbs.pwl_source(f"vdata{side}", f"data{side}_source", "0", points))
        lines.append(f"rdata{side} data{side}_source in{side} 50")
    return "\n".join(lines)


# binary search, one bracket a stream

class Search:
    """Bracket of one stream's step time. captured is 1 where the stream took the step's new bit, 0 where it kept
    the old one, and None where its output was still undecided at the decision instant."""

    def __init__(self, edge):
        self.early, self.late = edge - EARLY, edge + LATE
        self.times, self.captured = [], []
        self.balanced = None

    def start(self, end):
        return (self.early, self.late)[end]

    def middle(self):
        return self.balanced if self.balanced is not None else 0.5 * (self.early + self.late)

    def done(self):
        return self.balanced is not None

    def record(self, step_time, captured):
        if captured not in (0, 1, None):
            raise ValueError(f"captured must be 0, 1 or None, not {captured!r}")
        if self.done():
            raise RuntimeError("the search has already ended")
        if len(self.times) < 2:
            if captured is None:
                raise RuntimeError("an output is undecided at a bracket end")
            self.times.append(float(step_time))
            self.captured.append(int(captured))
            if len(self.times) == 2 and self.captured != [1, 0]:
                raise RuntimeError(f"the bracket starts as {self.captured}, not [1, 0]")
            return
        if not self.early < step_time < self.late:
            raise ValueError("a step outside the bracket")

        # A latch still balanced at the decision instant took this step at its capture point, to far less than
        # the resolution, so the search ends there with a bracket of zero width.
        if captured is None:
            self.balanced = float(step_time)
            return
        self.times.append(float(step_time))
        self.captured.append(int(captured))
        if captured:
            self.early = float(step_time)
        else:
            self.late = float(step_time)

    def point(self):
        if len(self.times) < 2:
            raise RuntimeError("the bracket was never opened")
        if self.done():
            return measure.Capture(self.balanced, self.balanced, self.balanced)
        return measure.capture_point(self.times, self.captured)


def widest_bracket(points):
    return max(point.after - point.before for point in points.values())


# checks on the waveforms at the quad pins

def clock_figures(time, volts, settled=SETTLED):
    """I rises and falls at the quad pins, and the I-to-Q spacings, checked for period, swing and duty cycle."""
    missing = [name for name in ("cki_p", "cki_n", "ckq_p", "ckq_n") if name not in volts]
    if missing:
        raise ValueError(f"no waveform for {', '.join(missing)}")
    edges = {}
    for clock in ("cki", "ckq"):
        difference = np.asarray(volts[f"{clock}_p"]) - np.asarray(volts[f"{clock}_n"])
        window = np.asarray(time) > settled
        if np.count_nonzero(window) < 10:
            raise ValueError(f"{clock}: too little waveform after {settled * 1e12:.0f} ps")
        swing = difference[window].max() - difference[window].min()
        if not CLOCK_SWING[0] <= swing <= CLOCK_SWING[1]:
            raise RuntimeError(f"{clock}: {swing:.3f} Vppd at the pins, outside {CLOCK_SWING}")
        for edge in ("rise", "fall"):
            found = measure.crossings(time, volts[f"{clock}_p"], volts[f"{clock}_n"], edge=edge)
            found = found[found > settled]
            if found.size < 4:
                raise RuntimeError(f"{clock}: {found.size} {edge} crossings after settling")
            periods = np.diff(found)
            if np.any(np.abs(periods - PERIOD) > PERIOD_TOLERANCE):
                raise RuntimeError(f"{clock}: {edge} periods of {periods.min() * 1e12:.2f} to "
                                   f"{periods.max() * 1e12:.2f} ps at the pins")
            edges[clock, edge] = found
    figures = {"i_rise": edges["cki", "rise"], "i_fall": edges["cki", "fall"]}
    for clock in ("cki", "ckq"):
        high = _following(edges[clock, "rise"], edges[clock, "fall"])
        if np.any(np.abs(high - PERIOD / 2) > DUTY_TOLERANCE):
            raise RuntimeError(f"{clock}: high for {high.min() * 1e12:.2f} to {high.max() * 1e12:.2f} ps")
    for edge, name in (("rise", "iq_spacing"), ("fall", "ibqb_spacing")):
        spacing = _following(edges["cki", edge], edges["ckq", edge])
        if np.any(np.abs(spacing - PERIOD / 4) > SPACING_TOLERANCE):
            raise RuntimeError(f"{name}: {spacing.min() * 1e12:.2f} to {spacing.max() * 1e12:.2f} ps, "
                               f"not a quarter period")
        figures[name] = float(np.mean(spacing))
    return figures


def _following(first, second):
    """Delay from each edge of first to the next edge of second, for the edges of first that have one."""
    index = np.searchsorted(second, first, side="right")
    kept = index < second.size
    if np.count_nonzero(kept) < 3:
        raise RuntimeError("too few edge pairs")
    return second[index[kept]] - first[kept]


def data_delays(time, volts, step_times, settled=SETTLED):
    """Delay from each stream's step at the source to its crossing at the quad pins, and the data swing there."""
    for name in ("inp", "inn"):
        if name not in volts:
            raise ValueError(f"no waveform for {name}")
    difference = np.asarray(volts["inp"]) - np.asarray(volts["inn"])
    window = np.asarray(time) > settled
    swing = difference[window].max() - difference[window].min()
    if not DATA_SWING[0] <= swing <= DATA_SWING[1]:
        raise RuntimeError(f"data: {swing:.3f} Vppd at the pins, outside {DATA_SWING}")
    found = measure.crossings(time, volts["inp"], volts["inn"], edge="both")
    found = found[found > settled]
    if found.size != len(STREAMS):
        raise RuntimeError(f"{found.size} data crossings at the pins, not {len(STREAMS)}")
    delays = {}
    for stream, crossing in zip(STREAMS, found):
        delay = crossing - step_times[stream]
        if not DATA_DELAY[0] <= delay <= DATA_DELAY[1]:
            raise RuntimeError(f"{stream}: data reaches the pins {delay * 1e12:.2f} ps after its source")
        delays[stream] = delay
    return delays


def pin_edge(stream, i_rise):
    """The I rise at the quad pins that opens the stream's step period."""
    source = FIRST_RISE + STEP_PERIODS[stream] * PERIOD
    nearest = i_rise[np.argmin(np.abs(i_rise - source))]
    if not 0 <= nearest - source < PIN_DELAY:
        raise RuntimeError(f"{stream}: the I rise at the pins is {(nearest - source) * 1e12:.2f} ps after its source")
    return nearest


def captured_bits(time, volts):
    """Each stream's bit after its own edge: 1 where it holds the step's new bit, 0 where it holds the old one, and
    None where its output is within DECIDED of its crossing. The period before must hold the old bit."""
    found = {}
    time = np.asarray(time)
    for stream in STREAMS:
        positive, negative = volts[f"{stream}p"], volts[f"{stream}n"]
        edge = source_edge(stream)
        before = retiming.decide(time, positive, negative, [edge - PERIOD + READ_AFTER])[0]
        if before == NEW_BIT[stream]:
            raise RuntimeError(f"{stream} holds the new bit a period before its step")
        instant = edge + READ_AFTER
        if not time[0] <= instant <= time[-1]:
            raise ValueError(f"{stream}: the decision instant lies outside the waveform")
        level = float(np.interp(instant, time, np.asarray(positive) - np.asarray(negative)))
        if not np.isfinite(level):
            raise ValueError(f"{stream}: the output is not finite at its decision instant")
        found[stream] = None if abs(level) < DECIDED else int((level > 0) == bool(NEW_BIT[stream]))
    return found


def skews(instants):
    return {"d0_e0": instants["e0"] - instants["d0"], "d1_e1": instants["e1"] - instants["d1"]}


# runs

def run_steps(folder, step_times, name):
    data = data_source(step_times, sim.corner()["vdd"])
    sim.run(f"{LOADS}\n{quad.deck(data, stop_time(), PROBES, folder, name)}", folder, name)
    time, volts = quad.read(folder / f"{name}.txt", PROBES)
    clock_figures(time, volts)
    return captured_bits(time, volts), time, volts


def search_all(folder):
    searches = {stream: Search(source_edge(stream)) for stream in STREAMS}
    for end in (0, 1):
        steps = {stream: search.start(end) for stream, search in searches.items()}
        bits, _, _ = run_steps(folder, steps, f"bracket_{end}")
        for stream, search in searches.items():
            search.record(steps[stream], bits[stream])
    for index in range(SEARCH_STEPS):
        steps = {stream: search.middle() for stream, search in searches.items()}
        bits, time, volts = run_steps(folder, steps, f"search_{index}")
        for stream, search in searches.items():
            if not search.done():
                search.record(steps[stream], bits[stream])
    return {stream: search.point() for stream, search in searches.items()}, steps, time, volts


def figures(points, last_steps, time, volts):
    """Printed figures in seconds: capture instants against the I rise at the quad pins, from the last run's data
    delays, the I-to-Q spacings there, the widest bracket and the two skews."""
    bracket = widest_bracket(points)
    if bracket > RESOLUTION:
        raise RuntimeError(f"a bracket is {bracket * 1e12:.3f} ps wide, more than {RESOLUTION * 1e12:.2f} ps")
    clocks = clock_figures(time, volts)
    delays = data_delays(time, volts, last_steps)
    instants = {stream: points[stream].instant + delays[stream] - pin_edge(stream, clocks["i_rise"])
                for stream in STREAMS}
    found = {f"capture_{stream}": instants[stream] for stream in STREAMS}
    found |= {"iq_spacing": clocks["iq_spacing"], "ibqb_spacing": clocks["ibqb_spacing"], "capture_bracket": bracket}
    found |= {f"{name}_skew": value for name, value in skews(instants).items()}
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    arguments = parser.parse_args()
    if arguments.corner:
        os.environ["LEYTRA_CORNER"] = arguments.corner
    folder = sim.run_folder("quad_skew")

    points, last_steps, time, volts = search_all(folder)
    for name, value in figures(points, last_steps, time, volts).items():
        print(f"{name}_ps = {value * 1e12:.{3 if name == 'capture_bracket' else 2}f}")
    print(f"balanced_ends = {sum(point.before == point.after for point in points.values())}")
    print(f"quad_skew_cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
