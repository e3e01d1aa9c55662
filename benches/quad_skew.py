"""Sampler quad skew bench: data-to-edge capture skews of the quad alone, all four streams searched together."""

import argparse
import os
import resource
import sys
from pathlib import Path
from typing import NamedTuple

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
NEW_BIT = {"d0": 1, "e0": 0, "d1": 1, "e1": 0}

# Brackets hold step offsets from the stream's own source edge. The extracted quad captures 7.4 to 18.2 ps after
# the I rise at its pins over the corners, so the first bracket leaves more than 12 ps on either side. Its ends
# are run every time, and the bench stops if they do not give [1, 0].
EARLY = 6e-12
LATE = 30e-12
SEARCH_STEPS = 7
RESOLUTION = 0.3e-12

# Tests follow each other by 1.25 periods (narrow) or 1.75 periods (wide), so the four streams take turns and the
# steps alternate, D0 and D1 rising and E0 and E1 falling. The step before a test must have ended by that stream's
# capture a period earlier, which the narrow spacing assures for steps up to REACH after the earliest bracket start.
FIRST_TEST = 3
REACH = 20e-12
SPACINGS = {"narrow": (1.25, ("d0", "e0", "d1", "e1")), "wide": (1.75, ("d0", "e1", "d1", "e0"))}

# Read late in the slave's hold phase, so that a latch near balance has time to resolve. The next edge moves an
# output no sooner than 19 ps after its source edge (fast_cold), so 120 ps stays clear of it.
READ_AFTER = 120e-12
DECIDED = 0.05
SETTLED = FIRST_RISE + (FIRST_TEST - 1.5) * PERIOD

# Every run starts from the same operating point (clocks at mid level, data low). Later runs take the first run's
# solution as their nodesets, which spares ngspice its gmin stepping, and must land on it again within 1 mV and
# 0.1% of the value. The HBTs' thermal nodes (in kelvin) converge only to about 1 mK.
OPERATING_POINT_MATCH = (1e-3, 1e-3)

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


class Test(NamedTuple):
    stream: str
    edge: float
    step: float


def spacing_of(offsets, earliest):
    return "narrow" if max(offsets.values()) - earliest <= REACH else "wide"


def schedule(rounds):
    """Tests in time order, one a stream in each round. rounds holds (step offsets by stream, spacing) pairs. A round
    starts a spacing of the round before after that round's last test, which brings every round back to D0."""
    tests, edge, gap = [], FIRST_RISE + FIRST_TEST * PERIOD, 0.0
    for offsets, spacing in rounds:
        periods, order = SPACINGS[spacing]
        for stream in order:
            edge += gap * PERIOD
            phase = ((edge - FIRST_RISE) / PERIOD - PHASES[stream]) % 1.0
            if min(phase, 1.0 - phase) > 1e-6:
                raise RuntimeError(f"a {stream} test falls {phase:.3f} periods past its own phase")
            tests.append(Test(stream, edge, edge + float(offsets[stream])))
            gap = periods
    return tests


def stop_time(tests):
    return max(test.edge for test in tests) + READ_AFTER + 2e-12


# data pattern

def data_knots(tests):
    """(time, level) knots of the data: 0 at the start, then each test's new bit from its step on. Each step ramps
    over EDGE and crosses mid-level at its step time."""
    times = [test.step for test in tests]
    if not tests or times[0] < EDGE:
        raise ValueError("no tests, or the first step is too early")
    if any(later - earlier < 2 * EDGE for earlier, later in zip(times, times[1:])):
        raise ValueError("data steps out of order or closer than two edges")
    knots, level = [(0.0, 0)], 0
    for test in tests:
        if NEW_BIT[test.stream] == level:
            raise ValueError(f"a {test.stream} step finds the data on its new bit already")
        knots += [(test.step - EDGE / 2, level), (test.step + EDGE / 2, 1 - level)]
        level = 1 - level
    return knots


def data_source(tests, vdd):
    common = vdd - quad.DATA_DROP
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        points = [(time, common + sign * (level - 0.5) * quad.DATA_SWING) for time, level in data_knots(tests)]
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


def data_delays(time, volts, tests, settled=SETTLED):
    """Delay from each test's step at the source to its crossing at the quad pins, and the data swing there."""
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
    if found.size != len(tests):
        raise RuntimeError(f"{found.size} data crossings at the pins, not {len(tests)}")
    delays = found - np.array([test.step for test in tests])
    for test, delay in zip(tests, delays):
        if not DATA_DELAY[0] <= delay <= DATA_DELAY[1]:
            raise RuntimeError(f"{test.stream}: data reaches the pins {delay * 1e12:.2f} ps after its source")
    return delays


def pin_edge(test, i_rise):
    """The I rise at the quad pins that opens the test's period."""
    source = test.edge - PHASES[test.stream] * PERIOD
    nearest = i_rise[np.argmin(np.abs(i_rise - source))]
    if not 0 <= nearest - source < PIN_DELAY:
        raise RuntimeError(f"{test.stream}: the I rise at the pins is {(nearest - source) * 1e12:.2f} ps after its "
                           f"source")
    return nearest


def captured_bits(time, volts, tests):
    """Each test's bit after its edge: 1 where the stream holds the step's new bit, 0 where it holds the old one, and
    None where its output is within DECIDED of its crossing. The period before must hold the old bit."""
    found = []
    time = np.asarray(time)
    for test in tests:
        positive, negative = volts[f"{test.stream}p"], volts[f"{test.stream}n"]
        before = retiming.decide(time, positive, negative, [test.edge - PERIOD + READ_AFTER])[0]
        if before == NEW_BIT[test.stream]:
            raise RuntimeError(f"{test.stream} holds the new bit a period before its step at "
                               f"{test.edge * 1e12:.1f} ps")
        instant = test.edge + READ_AFTER
        if not time[0] <= instant <= time[-1]:
            raise ValueError(f"{test.stream}: the decision instant lies outside the waveform")
        level = float(np.interp(instant, time, np.asarray(positive) - np.asarray(negative)))
        if not np.isfinite(level):
            raise ValueError(f"{test.stream}: the output is not finite at its decision instant")
        found.append(None if abs(level) < DECIDED else int((level > 0) == bool(NEW_BIT[test.stream])))
    return found


def skews(instants):
    return {"d0_e0": instants["e0"] - instants["d0"], "d1_e1": instants["e1"] - instants["d1"]}


# runs

def operating_point(log):
    """Node voltages of the initial transient solution in an ngspice log, branch currents left out."""
    lines = log.split("\n")
    heading = [index for index, line in enumerate(lines) if line.strip() == "Initial Transient Solution"]
    if len(heading) != 1:
        raise RuntimeError(f"{len(heading)} initial transient solutions in the log, not one")
    header = [index for index in range(heading[0], min(heading[0] + 6, len(lines)))
              if lines[index].split() == ["Node", "Voltage"]]
    if not header:
        raise RuntimeError("no node table under the initial transient solution")
    values = {}
    for line in lines[header[0] + 2:]:
        if not line.strip():
            break
        fields = line.split()
        try:
            name, value = fields[0], float(fields[1])
        except (IndexError, ValueError):
            raise RuntimeError(f"an unreadable line in the operating point: {line.strip()!r}") from None
        if len(fields) != 2 or not np.isfinite(value):
            raise RuntimeError(f"an unreadable line in the operating point: {line.strip()!r}")
        if "#branch" not in name:
            values[name] = value
    else:
        raise RuntimeError("the operating point table does not end")
    missing = [name for name in ("inp", "inn", "vbias") if name not in values]
    if missing:
        raise RuntimeError(f"no {', '.join(missing)} in the operating point")
    return values


def operating_point_offset(first, second):
    """(node, difference, allowance) where two operating points over the same nodes differ most for their
    allowance, which is OPERATING_POINT_MATCH of the larger value."""
    if first.keys() != second.keys():
        raise RuntimeError("the operating points hold different nodes")
    absolute, relative = OPERATING_POINT_MATCH

    def allowance(node):
        return absolute + relative * max(abs(first[node]), abs(second[node]))

    name = max(first, key=lambda node: abs(first[node] - second[node]) / allowance(node))
    return name, abs(first[name] - second[name]), allowance(name)


def nodesets(point):
    return "\n".join(f".nodeset v({name})={value:.9g}" for name, value in point.items())


def run_tests(folder, tests, name, start=None):
    """Runs one transient of tests. With start, the run begins its operating point there and must end on it."""
    data = data_source(tests, sim.corner()["vdd"])
    prefix = f"{LOADS}\n{nodesets(start)}" if start else LOADS
    log = sim.run(f"{prefix}\n{quad.deck(data, stop_time(tests), PROBES, folder, name)}", folder, name)
    point = operating_point(log)
    if start:
        node, offset, allowed = operating_point_offset(start, point)
        if offset > allowed:
            raise RuntimeError(f"{name}: the operating point moved by {offset * 1e3:.2f} mV at {node}, more than "
                               f"{allowed * 1e3:.2f} mV")
    time, volts = quad.read(folder / f"{name}.txt", PROBES)
    clock_figures(time, volts)
    return captured_bits(time, volts, tests), time, volts, point


def search_all(folder):
    """All four searches. The first run holds three rounds (the middle, the early end and the late end), and every
    later run one round at the middles. The ends are recorded first, as Search asks."""
    searches = {stream: Search(0.0) for stream in STREAMS}

    # A capture instant moves by up to about 0.3 ps with its place in the run, so every halving is tested in the
    # first round and only the bracket ends, far from any capture, go later.
    rounds = [{stream: search.middle() for stream, search in searches.items()},
              {stream: search.start(0) for stream, search in searches.items()},
              {stream: search.start(1) for stream, search in searches.items()}]
    recorded, start = (1, 2, 0), None
    for index in range(SEARCH_STEPS):
        earliest = min(search.early for search in searches.values())
        tests = schedule([(offsets, spacing_of(offsets, earliest)) for offsets in rounds])
        bits, time, volts, point = run_tests(folder, tests, "bracket" if index == 0 else f"search_{index}", start)
        start = start or point
        for round_index in recorded:
            for slot in range(round_index * len(STREAMS), (round_index + 1) * len(STREAMS)):
                search = searches[tests[slot].stream]
                if not search.done():
                    search.record(tests[slot].step - tests[slot].edge, bits[slot])
        if all(search.done() for search in searches.values()):
            break
        rounds, recorded = [{stream: search.middle() for stream, search in searches.items()}], (0,)
    return {stream: search.point() for stream, search in searches.items()}, tests[-len(STREAMS):], time, volts


def figures(points, tests, time, volts):
    """Printed figures in seconds: capture instants against the I rise at the quad pins, from the last round's data
    delays, the I-to-Q spacings there, the widest bracket and the two skews. points hold step offsets from each
    stream's source edge."""
    bracket = widest_bracket(points)
    if bracket > RESOLUTION:
        raise RuntimeError(f"a bracket is {bracket * 1e12:.3f} ps wide, more than {RESOLUTION * 1e12:.2f} ps")
    if sorted(test.stream for test in tests) != sorted(STREAMS):
        raise ValueError("the last round does not hold one test a stream")
    clocks = clock_figures(time, volts)
    delays = data_delays(time, volts, tests)
    instants = {test.stream: test.edge + points[test.stream].instant + delay - pin_edge(test, clocks["i_rise"])
                for test, delay in zip(tests, delays)}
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

    points, last_tests, time, volts = search_all(folder)
    for name, value in figures(points, last_tests, time, volts).items():
        print(f"{name}_ps = {value * 1e12:.{3 if name == 'capture_bracket' else 2}f}")
    print(f"balanced_ends = {sum(point.before == point.after for point in points.values())}")
    print(f"quad_skew_cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
