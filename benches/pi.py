#!/usr/bin/env python3
"""Phase interpolator bench: static code curve of both slices, and code steps through the control latches."""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from leytra import measure, pi, sim  # noqa: E402

PERIOD = 125e-12
EDGE = 20e-12
CONTROL_EDGE = 50e-12
MEASURED_CYCLES = 2
SETTLED_PS = 0.1
MAX_STEP = 2e-12

SWEEP_HOLD = 3
SWEEP_FLIP_EXTRA = 3
SWEEP_SLOW_EXTRA = 2
SWEEP_AFTER_FLIP = 4
SWEEP_LAG = 13
EDGE_GUESS = 34e-12
CHANGE_AFTER_EDGE = 15e-12
CONTROL_DELAY = 30e-12

STEP_HOLD = 8
STEP_WALKS = {"i": ((63, 0), (0, 8), (8, 40)), "q": ((15, 16), (16, 13), (13, 17))}
REPORTED = ("63_0", "15_16", "12_16", "13_17", "16_20", "8_40")
REGISTER_DELAY = 50e-12
LAUNCH_DELAY = 30e-12
FALL_BEFORE = 1.5 * PERIOD
START = 2 * PERIOD


def shifted(state, codes=16):
    """The same state moved by a multiple of 16 codes, as the Q slice's state is from the I slice's."""
    code, quadrant = state
    return (code + codes) % pi.CODES, (quadrant + codes // pi.UNITS) % 4


class Sweep:
    """Loads of the static sweep, each as (I state, Q state, clock periods held), with the Q slice 16 codes after
    the I slice as in the lane.

    The I slice walks one code a load through all 64 codes and on to code 0 once more, and both slices are
    measured at every code. The slices' self-heating lags the code by some codes of a steady sweep, so the run
    starts SWEEP_LAG codes back and jumps to code 63 in its first load, which takes up part of that lag by code 0.
    The second reading of each slice's first code shows what is left (seam). Quadrants are crossed in
    two loads as the logic does. Loads near a quadrant's end settle more slowly at the slow corners and are held
    longer: the last code of a quadrant, whose mixer B keeps one unit, the load that flips a Gray bit alone,
    because the released polarity rail takes time to recover, and the four loads after it, whose units go into
    the mixer that was empty, because the empty pair's emitter node has floated up.
    """

    def __init__(self, hold=SWEEP_HOLD):
        state = pi.natural(pi.CODES - SWEEP_LAG)
        self.first = state, shifted(state)
        self.loads = [(pi.natural(pi.CODES - 1), shifted(pi.natural(pi.CODES - 1)), hold)]
        state = self.loads[0][0]
        since_flip = SWEEP_AFTER_FLIP + 1
        for code in [*range(pi.CODES), 0]:
            for load in pi.walk(state, code, most=1):
                since_flip = 0 if load[0] == state[0] else since_flip + 1
                slow = since_flip <= SWEEP_AFTER_FLIP or load[0] % pi.UNITS == pi.UNITS - 1
                extra = SWEEP_FLIP_EXTRA if since_flip == 0 else SWEEP_SLOW_EXTRA * slow
                self.loads.append((load, shifted(load), hold + extra))
                state = load
        self.measured = {"i": {}, "q": {}}
        self.seam = {}
        for index, (state_i, state_q, _) in enumerate(self.loads[1:], start=1):
            for side, state in (("i", state_i), ("q", state_q)):
                if pi.natural(state[0]) == state:
                    if state[0] in self.measured[side]:
                        self.seam[side] = (state[0], index)
                    else:
                        self.measured[side][state[0]] = index


class Steps:
    """Register loads of the step run, both slices together, each as (I state, Q state).

    Each slice runs its own walks from its own start state, one after the other, and the slice that finishes
    first holds its last state. Every walk is a step, and so is every move within it from a load on a code in its
    own quadrant to the next such load. The first load repeats the start state.
    """

    def __init__(self, walks=None):
        walks = walks or STEP_WALKS
        self.steps = []
        sequences = {}
        for side, moves in walks.items():
            state = pi.natural(moves[0][0])
            sequence = [state]
            for start, end in moves:
                if state != pi.natural(start):
                    raise ValueError(f"walk from {start} does not follow on from {state}")
                first = len(sequence) - 1
                step_first = first
                for load in pi.walk(state, end):
                    sequence.append(load)
                    if pi.natural(load[0]) == load:
                        self.steps.append((side, sequence[step_first][0], load[0], step_first, len(sequence) - 1))
                        step_first = len(sequence) - 1
                    state = load
                if self.steps[-1][3] != first:
                    self.steps.append((side, start, end, first, len(sequence) - 1))
            sequences[side] = sequence
        length = max(len(sequence) for sequence in sequences.values())
        for sequence in sequences.values():
            sequence += [sequence[-1]] * (length - len(sequence))
        self.loads = list(zip(sequences["i"], sequences["q"]))


def direction(start, end):
    """+1 for a move up the codes, -1 down, the short way round and up at exactly half."""
    return 1 if (end - start) % pi.CODES <= pi.CODES // 2 else -1


def control_bits(state_i, state_q):
    therm_i, gray_i = pi.state_controls(*state_i)
    therm_q, gray_q = pi.state_controls(*state_q)
    bits = dict(zip([f"thi{k}" for k in range(16)] + ["gi0", "gi1"], therm_i + gray_i))
    bits |= dict(zip([f"thq{k}" for k in range(16)] + ["gq0", "gq1"], therm_q + gray_q))
    return bits


def initial_state(state_i, state_q, path="xpath"):
    """Initial conditions that start every control latch of both slices at its state."""
    lines = []
    for slice_name, state in (("xpi_i", state_i), ("xpi_q", state_q)):
        therm, gray = pi.state_controls(*state)
        bits = {f"t{k}": bit for k, bit in enumerate(therm)} | {"p0": gray[0], "p1": gray[1]}
        for name, bit in bits.items():
            complement = "tb" + name[1:] if name.startswith("t") else name + "b"
            lines.append(f".ic v({path}.{slice_name}.{name})={{vdd_lv*{bit}}} "
                         f"v({path}.{slice_name}.{complement})={{vdd_lv*{1 - bit}}}")
    return "\n".join(lines)


def control_sources(first, loads, changes_i, changes_q=None):
    """PWL sources through 50 ohm for every control bit of both slices: the first state's levels, then each load's
    from its change time on (the I slice's and the Q slice's may differ), with CMOS edges of CONTROL_EDGE."""
    changes_q = changes_i if changes_q is None else changes_q
    levels = {name: [bit] for name, bit in control_bits(*first).items()}
    for state_i, state_q in loads:
        for name, bit in control_bits(state_i, state_q).items():
            levels[name].append(bit)
    lines = []
    for name, bits in levels.items():
        changes = changes_i if name.startswith(("thi", "gi")) else changes_q
        points = [f"0 {{vdd_lv*{bits[0]}}}"]
        for index, change in enumerate(changes, start=1):
            if bits[index] != bits[index - 1]:
                points += [f"{change * 1e12:.3f}p {{vdd_lv*{bits[index - 1]}}}",
                           f"{(change + CONTROL_EDGE) * 1e12:.3f}p {{vdd_lv*{bits[index]}}}"]
        lines.append(f"v{name} s{name} 0 pwl({' '.join(points)})\nr{name} s{name} {name} 50")
    return "\n".join(lines)


def change_times(boundaries, codes):
    """Times at which a slice's controls change for each load: just after the output edge of the code it holds,
    so that every code gets the same settling time before its measured edges. The edge is guessed from the typical
    curve, EDGE_GUESS after the bench clock's period start at code 0. The delay after each boundary follows the
    code round the circle, so a load is held its whole number of periods also where the code wraps."""
    times = []
    delay = None
    for boundary, code in zip(boundaries, codes):
        edge = EDGE_GUESS + code * PERIOD / pi.CODES + CHANGE_AFTER_EDGE
        if delay is None:
            delay = float(np.mod(edge, PERIOD))
        else:
            delay += float(np.mod(edge - delay + PERIOD / 2, PERIOD) - PERIOD / 2)
        times.append(boundary + delay)
    return times


def bench_sources():
    pulse = f"{EDGE * 1e12}p {EDGE * 1e12}p {(PERIOD / 2 - EDGE) * 1e12}p {PERIOD * 1e12}p"
    return f"""
* supplies and tail reference
vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{vdd_lv}}
ibias avdd vbias dc 0.25m
xref vbias vbias eref 0 npn13G2 Nx=1
xrref eref 0 0 rppd w=1u l=1u m=1 b=0

* bench quadrature clocks through 50 ohm
.param high={{vdd}} low={{vdd-0.8}}
vci_p sci_p 0 pulse({{low}} {{high}} 0 {pulse})
vci_n sci_n 0 pulse({{high}} {{low}} 0 {pulse})
vcq_p scq_p 0 pulse({{low}} {{high}} {PERIOD / 4 * 1e12}p {pulse})
vcq_n scq_n 0 pulse({{high}} {{low}} {PERIOD / 4 * 1e12}p {pulse})
rci_p sci_p cki_p 50
rci_n sci_n cki_n 50
rcq_p scq_p ckq_p 50
rcq_n scq_n ckq_n 50
"""


def loads_and_path(cell, wclk):
    thi = " ".join(f"thi{k}" for k in range(16))
    thq = " ".join(f"thq{k}" for k in range(16))
    return f"""
* clock path with the quad's local buffers as loads
xpath cki_p cki_n ckq_p ckq_n {thi} gi0 gi1 {thq} gq0 gq1 {wclk}pi_i_p pi_i_n pi_q_p pi_q_n ckd_p ckd_n
+ avdd 0 dvdd 0 vbias {cell}
xlocal_i pi_i_p pi_i_n local_i_p local_i_n avdd 0 vbias clock_buffer
xlocal_q pi_q_p pi_q_n local_q_p local_q_n avdd 0 vbias clock_buffer
xdivider ckd_p ckd_n divider_kp divider_kn avdd 0 vbias clock_follower units=2

* KLU factors this matrix about five times faster than the default solver.
.options klu
"""


def sweep_deck(sweep, max_step=MAX_STEP):
    """clock_path_static with the controls driven from the bench. Returns the deck, each slice's load windows
    and the stop time."""
    boundaries = [START]
    for _, _, cycles in sweep.loads:
        boundaries.append(boundaries[-1] + cycles * PERIOD)
    stop = boundaries.pop() + 2 * PERIOD
    changes, windows = {}, {}
    for side, position in (("i", 0), ("q", 1)):
        held = [sweep.first[position]] + [load[position] for load in sweep.loads[:-1]]
        changes[side] = change_times(boundaries, [code for code, _ in held])
        starts = [change + CONTROL_DELAY for change in changes[side]]
        windows[side] = list(zip(starts, starts[1:] + [stop]))
    loads = [(state_i, state_q) for state_i, state_q, _ in sweep.loads]
    controls = control_sources(sweep.first, loads, changes["i"], changes["q"])
    text = f"""
.include {sim.ROOT}/spice/clock_path.spice
{bench_sources()}
* controls at CMOS levels
{controls}
{loads_and_path("clock_path_static", "")}
.control
tran {max_step * 1e12:g}p {stop * 1e12:.3f}p
wrdata sweep_waves.txt v(pi_i_p,pi_i_n) v(pi_q_p,pi_q_n) i(vavdd)
.endc
"""
    return text, windows, stop


def step_deck(steps, hold=STEP_HOLD, max_step=MAX_STEP):
    """clock_path with the loads registered on a bench word clock. Returns the deck, the rising and falling edges
    of the word clock and the stop time.

    As in the logic, the controls are launched on the word clock's falling edge and registered by its rising
    edge. The bench's word clock is much faster than the logic's 125 MHz, so its low time is cut to FALL_BEFORE,
    which still lets the pulse generator reset and leaves the falling edge after the write pulse has closed.
    """
    rises = [START + index * hold * PERIOD for index in range(len(steps.loads))]
    stop = rises[-1] + hold * PERIOD
    falls = [following - FALL_BEFORE for following in rises[1:] + [stop]]
    changes = [fall + LAUNCH_DELAY for fall in falls[:-1]]
    controls = control_sources(steps.loads[0], steps.loads[1:], changes)
    clock_edges = " ".join(f"{rise * 1e12:.3f}p 0 {(rise + EDGE) * 1e12:.3f}p {{vdd_lv}} "
                           f"{fall * 1e12:.3f}p {{vdd_lv}} {(fall + EDGE) * 1e12:.3f}p 0"
                           for rise, fall in zip(rises, falls))
    text = f"""
.include {sim.ROOT}/spice/clock_path.spice
{bench_sources()}
* word clock and controls
vwclk swclk 0 pwl(0 0 {clock_edges})
rwclk swclk wclk 50
{controls}
{initial_state(*steps.loads[0])}
{loads_and_path("clock_path", "wclk ")}
.control
tran {max_step * 1e12:g}p {stop * 1e12:.3f}p
wrdata step_waves.txt v(pi_i_p,pi_i_n) v(pi_q_p,pi_q_n) v(wclk) v(xpath.xpi_i.write) v(xpath.xpi_q.write)
.endc
"""
    return text, rises, falls, stop


def static_deck(code, cycles):
    """Both clock paths side by side at one code, each on its own bench sources: the latched one holding the code
    from its initial state with wclk low, and clock_path_static with the code on its control inputs."""
    state = pi.natural(code)
    controls = "\n".join(f"v{name} {name} 0 {{vdd_lv*{bit}}}"
                         for name, bit in control_bits(state, shifted(state, 16)).items())
    thi = " ".join(f"thi{k}" for k in range(16))
    thq = " ".join(f"thq{k}" for k in range(16))
    pulse = f"{EDGE * 1e12}p {EDGE * 1e12}p {(PERIOD / 2 - EDGE) * 1e12}p {PERIOD * 1e12}p"
    paths = []
    for tag, cell, wclk in (("l", "clock_path", "wclk "), ("s", "clock_path_static", "")):
        paths.append(f"""
vci_p{tag} sci_p{tag} 0 pulse({{low}} {{high}} 0 {pulse})
vci_n{tag} sci_n{tag} 0 pulse({{high}} {{low}} 0 {pulse})
vcq_p{tag} scq_p{tag} 0 pulse({{low}} {{high}} {PERIOD / 4 * 1e12}p {pulse})
vcq_n{tag} scq_n{tag} 0 pulse({{high}} {{low}} {PERIOD / 4 * 1e12}p {pulse})
rci_p{tag} sci_p{tag} cki_p{tag} 50
rci_n{tag} sci_n{tag} cki_n{tag} 50
rcq_p{tag} scq_p{tag} ckq_p{tag} 50
rcq_n{tag} scq_n{tag} ckq_n{tag} 50
ibias{tag} avdd vbias{tag} dc 0.25m
xref{tag} vbias{tag} vbias{tag} eref{tag} 0 npn13G2 Nx=1
xrref{tag} eref{tag} 0 0 rppd w=1u l=1u m=1 b=0
x{'path' if tag == 'l' else 'static'} cki_p{tag} cki_n{tag} ckq_p{tag} ckq_n{tag} {thi} gi0 gi1 {thq} gq0 gq1 {wclk}pi_i_p{tag} pi_i_n{tag}
+ pi_q_p{tag} pi_q_n{tag} ckd_p{tag} ckd_n{tag} avdd 0 dvdd 0 vbias{tag} {cell}
xlocal_i{tag} pi_i_p{tag} pi_i_n{tag} local_i_p{tag} local_i_n{tag} avdd 0 vbias{tag} clock_buffer
xlocal_q{tag} pi_q_p{tag} pi_q_n{tag} local_q_p{tag} local_q_n{tag} avdd 0 vbias{tag} clock_buffer
xdivider{tag} ckd_p{tag} ckd_n{tag} divider_kp{tag} divider_kn{tag} avdd 0 vbias{tag} clock_follower units=2""")
    text = f"""
.include {sim.ROOT}/spice/clock_path.spice

* supplies, word clock held low, controls held
vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{vdd_lv}}
.param high={{vdd}} low={{vdd-0.8}}
rwclk wclk 0 50
{controls}
{initial_state(state, shifted(state, 16))}
{"".join(paths)}

.options klu

.control
tran {MAX_STEP * 1e12}p {cycles * PERIOD * 1e12:.3f}p
wrdata static_waves.txt v(pi_i_pl,pi_i_nl) v(pi_i_ps,pi_i_ns) v(pi_q_pl,pi_q_nl) v(pi_q_ps,pi_q_ns)
.endc
"""
    return text


def static_check(code, cycles=16):
    """Output phases of both clock paths at one code, and their difference, printed."""
    folder = sim.run_folder("pi_static")
    try:
        sim.run(static_deck(code, cycles), folder, "pi_static", minutes=60)
    except (RuntimeError, OSError) as failure:
        print(f"pi bench: simulation failed: {failure}", file=sys.stderr)
        return 1
    data = np.loadtxt(folder / "static_waves.txt")
    if data.ndim != 2 or data.shape[1] != 8 or data[-1, 0] < 0.99 * cycles * PERIOD:
        print("pi bench: the waveform file is incomplete", file=sys.stderr)
        return 1
    time_axis = data[:, 0]
    first = (cycles - 4) * PERIOD
    results = {}
    for name, column in (("i_latched", 1), ("i_static", 3), ("q_latched", 5), ("q_static", 7)):
        edges, phases = phases_after(time_axis, data[:, column], PERIOD, first)
        mean = np.mean(np.exp(2j * np.pi * phases / PERIOD))
        results[name] = float(np.mod(np.angle(mean) / (2 * np.pi) * PERIOD, PERIOD))
        print(f"static_code_{code}_{name}_ps = {results[name] * 1e12:.3f}")
    for side in ("i", "q"):
        difference = np.mod(results[f"{side}_static"] - results[f"{side}_latched"] + PERIOD / 2, PERIOD) - PERIOD / 2
        print(f"static_{side}_difference_ps = {difference * 1e12:.3f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


def cpu_seconds():
    used = [resource.getrusage(who) for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)]
    return sum(usage.ru_utime + usage.ru_stime for usage in used)


def phases_after(time, output, reference_period, first_edge):
    """Rising crossings of the output and their phases after the bench I clock's rising edges."""
    rising = measure.crossings(time, output, edge="rise")
    references = np.arange(0.0, time[-1] + PERIOD, PERIOD) + EDGE / 2
    kept, phases = measure.edge_phases(rising[rising > first_edge], references, reference_period)
    return kept, phases


def last_phases(edges, phases, begin, end):
    """Phases of the last output edges of a load held from begin to end. The load must hold an edge in every
    clock period but the first, and no two edges closer than half a period."""
    chosen = np.flatnonzero((edges >= begin) & (edges < end))
    expected = int(round((end - begin) / PERIOD))
    if chosen.size < max(expected - 1, MEASURED_CYCLES):
        raise RuntimeError(f"{chosen.size} output edges in the load from {begin:.4g} s to {end:.4g} s, "
                           f"which spans {expected} clock periods")
    if chosen.size > expected + 1 or np.any(np.diff(edges[chosen]) < PERIOD / 2):
        raise RuntimeError(f"{chosen.size} output edges in the load from {begin:.4g} s to {end:.4g} s, "
                           f"more than its clock gives")
    return phases[chosen[-MEASURED_CYCLES:]]


def static_phase(edges, phases, begin, end):
    """Mean phase of the last output edges of a load."""
    mean = np.mean(np.exp(2j * np.pi * last_phases(edges, phases, begin, end) / PERIOD))
    return float(np.mod(np.angle(mean) / (2 * np.pi) * PERIOD, PERIOD))


def drift(edges, phases, begin, end):
    """How far the phase still moved between the last two output edges of a load."""
    last = last_phases(edges, phases, begin, end)
    steps = np.mod(np.diff(last) + PERIOD / 2, PERIOD) - PERIOD / 2
    return float(np.max(np.abs(steps)))


def worse_of(results):
    """Monotonic only when every slice's curve is, the largest step of any slice, and that slice."""
    worse = max(results, key=lambda side: results[side].max_step_ps)
    return min(result.monotonic for result in results.values()), results[worse].max_step_ps, worse


def read_table(path, columns, stop):
    data = np.loadtxt(path, ndmin=2)
    if data.ndim != 2 or data.shape[1] != 2 * columns or data[-1, 0] < 0.99 * stop:
        raise RuntimeError(f"the waveform file {path.name} is incomplete")
    return data


def run_sweep(hold, max_step):
    """The static curve of both slices, its settle and the output swing. Returns the figures by name."""
    sweep = Sweep(hold)
    text, windows, stop = sweep_deck(sweep, max_step)
    folder = sim.run_folder("pi_sweep")
    sim.run(text, folder, "pi_sweep", minutes=60)
    data = read_table(folder / "sweep_waves.txt", 3, stop)
    time_axis = data[:, 0]
    outputs = {"i": data[:, 1], "q": data[:, 3]}

    curve, settling, swing, seam = {}, {}, {}, {}
    for side, output in outputs.items():
        edges, phases = phases_after(time_axis, output, PERIOD, START)
        measured = sweep.measured[side]
        curve[side] = np.array([static_phase(edges, phases, *windows[side][measured[code]])
                                for code in range(pi.CODES)])
        settling |= {(side, code): drift(edges, phases, *windows[side][index]) for code, index in measured.items()}
        last_periods = [(windows[side][index][1] - MEASURED_CYCLES * PERIOD, windows[side][index][1])
                        for index in measured.values()]
        swing[side] = pi.smallest_swing(time_axis, output, last_periods)
        code, again = sweep.seam[side]
        seam[side] = float(np.mod(static_phase(edges, phases, *windows[side][again]) - curve[side][code]
                                  + PERIOD / 2, PERIOD) - PERIOD / 2)
    settled = time_axis > START
    return dict(curve=curve, settling=settling, swing=swing, seam=seam, current=-np.mean(data[settled, 5]))


def run_steps(hold, max_step, supply_lv):
    """Every step of the step run, its end phases, settle and write pulse. Returns the figures by name."""
    steps = Steps()
    text, rises, falls, stop = step_deck(steps, hold, max_step)
    folder = sim.run_folder("pi_steps")
    sim.run(text, folder, "pi_steps", minutes=60)
    data = read_table(folder / "step_waves.txt", 5, stop)
    time_axis = data[:, 0]
    outputs = {"i": data[:, 1], "q": data[:, 3]}
    wclk, writes = data[:, 5], (data[:, 7], data[:, 9])

    # write window
    pulses = [pi.write_window(time_axis, wclk, write, supply_lv / 2) for write in writes]
    falls_after = np.array(falls) - np.array(rises)
    for openings, closings in pulses:
        if openings.size != len(rises):
            raise RuntimeError(f"{openings.size} write pulses for {len(rises)} loads")
        if np.any(closings >= falls_after - EDGE):
            raise RuntimeError("a write pulse was still open when the bench word clock fell")

    # end phases and settle of every load
    windows = [(rise, following + REGISTER_DELAY) for rise, following in zip(rises, rises[1:] + [stop])]
    windows[-1] = (rises[-1], stop)
    phase, settling, edges_of = {}, {}, {}
    for side, output in outputs.items():
        edges, phases = phases_after(time_axis, output, PERIOD, START)
        edges_of[side] = edges, phases
        phase[side] = [static_phase(edges, phases, *window) for window in windows]
        settling |= {(side, index): drift(edges, phases, *window) for index, window in enumerate(windows)}

    # excursions
    excursions = {}
    for side, start, end, first, last in steps.steps:
        edges, phases = edges_of[side]
        chosen = (edges >= rises[first + 1]) & (edges < windows[last][1])
        excursion = measure.step_excursion(edges[chosen] * 1e12, phases[chosen] * 1e12, phase[side][first] * 1e12,
                                           phase[side][last] * 1e12, direction=direction(start, end))
        name = f"{start}_{end}"
        if excursion.excursion_ps >= excursions.get(name, (-1.0,))[0]:
            excursions[name] = (excursion.excursion_ps, excursion.within, side)
    return dict(steps=steps, pulses=pulses, settling=settling, excursions=excursions)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--part", choices=("both", "sweep", "steps"), default="both",
                        help="the static sweep, the step run or both (development runs print only their part)")
    parser.add_argument("--hold", type=int, default=SWEEP_HOLD, help="clock periods a sweep load is held")
    parser.add_argument("--step-hold", type=int, default=STEP_HOLD, help="clock periods a step load is held")
    parser.add_argument("--max-step", type=float, default=MAX_STEP * 1e12, help="largest time step in ps")
    parser.add_argument("--static-check", type=int, metavar="CODE",
                        help="compare clock_path and clock_path_static at one code instead")
    arguments = parser.parse_args()
    if arguments.static_check is not None:
        return static_check(arguments.static_check)
    if arguments.hold < MEASURED_CYCLES + 1 or arguments.step_hold < MEASURED_CYCLES + 3:
        raise SystemExit(f"--hold must be at least {MEASURED_CYCLES + 1} and --step-hold {MEASURED_CYCLES + 3}")
    max_step = arguments.max_step * 1e-12
    supply_lv = sim.corner()["vdd_lv"]
    settled = True

    if arguments.part in ("both", "sweep"):
        try:
            sweep = run_sweep(arguments.hold, max_step)
        except (RuntimeError, OSError, ValueError) as failure:
            print(f"pi bench: static sweep: {failure}", file=sys.stderr)
            return 1
        results = {side: measure.pi_steps(sweep["curve"][side] * 1e12) for side in ("i", "q")}
        monotonic, largest, worse = worse_of(results)
        print(f"monotonic = {monotonic}")
        print(f"max_step_ps = {largest:.3f}")
        print(f"max_step_slice = {worse}")
        for side, result in results.items():
            print(f"{side}_monotonic = {result.monotonic}")
            print(f"{side}_max_step_ps = {result.max_step_ps:.3f}")
            print(f"{side}_max_step_code = {result.max_step_code}")
            print(f"{side}_min_step_ps = {result.min_step_ps:.3f}")
            print(f"{side}_inl_ps = {result.inl_ps:.3f}")
        worst = max(sweep["settling"], key=sweep["settling"].get)
        settled &= sweep["settling"][worst] * 1e12 <= SETTLED_PS
        print(f"sweep_hold_cycles = {arguments.hold}")
        print(f"sweep_settle_drift_ps = {sweep['settling'][worst] * 1e12:.3f}")
        print(f"sweep_settle_drift_code = {worst[0]}_{worst[1]}")
        print(f"seam_i_ps = {sweep['seam']['i'] * 1e12:.3f}")
        print(f"seam_q_ps = {sweep['seam']['q'] * 1e12:.3f}")
        for side in ("i", "q"):
            for code, value in enumerate(sweep["curve"][side]):
                print(f"{'' if side == 'i' else 'q_'}phase_ps_{code} = {value * 1e12:.3f}")
        print(f"swing_mvppd = {1e3 * min(sweep['swing'].values()):.1f}")
        print(f"swing_i_mvppd = {1e3 * sweep['swing']['i']:.1f}")
        print(f"swing_q_mvppd = {1e3 * sweep['swing']['q']:.1f}")
        print(f"avdd_current_ma = {1e3 * sweep['current']:.2f}")
        print(f"sweep_cpu_s = {cpu_seconds():.0f}")

    if arguments.part in ("both", "steps"):
        used = cpu_seconds()
        try:
            run = run_steps(arguments.step_hold, max_step, supply_lv)
        except (RuntimeError, OSError, ValueError) as failure:
            print(f"pi bench: step run: {failure}", file=sys.stderr)
            return 1
        openings = [opening for opening, _ in run["pulses"]]
        closings = [closing for _, closing in run["pulses"]]
        print(f"write_open_ps = {min(np.min(opening) for opening in openings) * 1e12:.1f}")
        print(f"write_close_ps = {max(np.max(closing) for closing in closings) * 1e12:.1f}")
        worst = max(run["settling"], key=run["settling"].get)
        settled &= run["settling"][worst] * 1e12 <= SETTLED_PS
        side, index = worst
        state = run["steps"].loads[index][0 if side == "i" else 1]
        print(f"step_hold_cycles = {arguments.step_hold}")
        print(f"step_settle_drift_ps = {run['settling'][worst] * 1e12:.3f}")
        print(f"step_settle_drift_load = {side}_{state[0]}_{state[1]}")
        excursions = run["excursions"]
        for name in REPORTED:
            print(f"step_{name}_excursion_ps = {excursions[name][0]:.3f}")
        worst = max(excursions, key=lambda name: excursions[name][0])
        print(f"step_excursion_ps = {excursions[worst][0]:.3f}")
        print(f"step_excursion_step = {worst}_{excursions[worst][2]}")
        print(f"steps_checked = {len(run['steps'].steps)}")
        print(f"steps_within = {int(all(within for _, within, _ in excursions.values()))}")
        print(f"steps_cpu_s = {cpu_seconds() - used:.0f}")

    print(f"settled = {int(settled)}")
    print(f"pi_cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
