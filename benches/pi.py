#!/usr/bin/env python3
"""Phase interpolator bench: static code curve and code steps of the I slice, through the whole clock path."""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from leytra import measure, pi, sim  # noqa: E402

PERIOD = 125e-12
EDGE = 20e-12
HOLD_CYCLES = 6
MEASURED_CYCLES = 2
SETTLED_PS = 0.1
WARMUP = (62, 63)
WALKS = ((8, 40), (13, 17))
FLIP_EXTRA = 3
REPORTED = ("63_0", "15_16", "31_32", "47_48", "12_16", "13_17", "8_40", "20_24")
REGISTER_DELAY = 50e-12
LAUNCH_DELAY = 30e-12
FALL_BEFORE = 1.5 * PERIOD
MAX_STEP = 2e-12


class Plan:
    """Register loads in the order applied, each a (code, quadrant) state of the I slice held some clock periods.

    The slices' self-heating lags the code by a few nanoseconds, so the run starts on the warm-up codes and walks
    into code 0 the way it walks into every other code. The sweep then moves one code a load and crosses each
    quadrant in two loads. The walks come last, each after a double hold of its start code, and move as the logic
    does (at most four codes a load, a quadrant crossing in two loads). The walk from 8 to 40 also holds the
    four-code steps and the step from 12 to 16.

    The first load is held twice as long, so that its write pulse closes by itself before the word clock falls.
    The falling edge cuts the pulse short in the other loads at the slow corners. A load that flips a Gray bit alone
    is held FLIP_EXTRA periods longer. The flip leaves the phase about 0.2 ps
    off for most of a nanosecond at slow_cold while the released polarity rail recovers, although the mixer is empty.
    """

    def __init__(self, codes, hold=HOLD_CYCLES, walks=WALKS):
        self.loads, self.curve, self.steps = [], {}, []
        for code in WARMUP:
            self.loads.append((pi.natural(code), hold))
        self.loads[0] = (self.loads[0][0], 2 * hold)
        for code in codes:
            self._walk(code, hold, "sweep")
            self.curve[code] = len(self.loads) - 1
        for start, end in walks:
            self.loads.append((pi.natural(start), 2 * hold))
            first = len(self.loads) - 1
            self._walk(end, hold, "walk")
            self.steps.append((f"{start}_{end}", first, len(self.loads) - 1))

    def _walk(self, end, hold, kind):
        """Loads to end, with a step from every load on a code in its own quadrant to the next such load."""
        state = self.loads[-1][0]
        first = len(self.loads) - 1
        for load in pi.walk(state, end):
            flip = load[0] == self.loads[-1][0][0]
            self.loads.append((load, hold + FLIP_EXTRA * flip))
            if pi.natural(load[0]) == load:
                self.steps.append((f"{self.loads[first][0][0]}_{load[0]}", first, len(self.loads) - 1))
                first = len(self.loads) - 1


def initial_state(state):
    """Initial conditions that start every control latch of both slices at a state."""
    (therm_i, gray_i), (therm_q, gray_q) = pi.state_slice_controls(*state)
    lines = []
    for slice_name, therm, gray in (("xpi_i", therm_i, gray_i), ("xpi_q", therm_q, gray_q)):
        bits = {f"t{k}": bit for k, bit in enumerate(therm)} | {"p0": gray[0], "p1": gray[1]}
        for name, bit in bits.items():
            complement = "tb" + name[1:] if name.startswith("t") else name + "b"
            lines.append(f".ic v(xpath.{slice_name}.{name})={{vdd_lv*{bit}}} "
                         f"v(xpath.{slice_name}.{complement})={{vdd_lv*{1 - bit}}}")
    return "\n".join(lines)


def control_sources(loads, start):
    """PWL sources for every control bit of both slices, and the word clock's rising edges.

    As in the logic, the controls are launched on the word clock's falling edge and registered by its rising
    edge. The bench's word clock is much faster than the logic's 125 MHz, so its low time is cut to FALL_BEFORE,
    which still lets the pulse generator reset and leaves the falling edge after the write pulse has closed.
    """
    levels = {}
    rises = []
    edge = start
    for state, cycles in loads:
        (therm_i, gray_i), (therm_q, gray_q) = pi.state_slice_controls(*state)
        bits = dict(zip([f"thi{k}" for k in range(16)] + ["gi0", "gi1"], therm_i + gray_i))
        bits |= dict(zip([f"thq{k}" for k in range(16)] + ["gq0", "gq1"], therm_q + gray_q))
        for name, bit in bits.items():
            levels.setdefault(name, []).append(bit)
        rises.append(edge)
        edge += cycles * PERIOD
    lines = []
    for name, bits in levels.items():
        points = [f"0 {{vdd_lv*{bits[0]}}}"]
        for index in range(1, len(bits)):
            if bits[index] != bits[index - 1]:
                change = rises[index] - FALL_BEFORE + LAUNCH_DELAY
                points += [f"{change * 1e12:.3f}p {{vdd_lv*{bits[index - 1]}}}",
                           f"{(change + 50e-12) * 1e12:.3f}p {{vdd_lv*{bits[index]}}}"]
        lines.append(f"v{name} s{name} 0 pwl({' '.join(points)})\nr{name} s{name} {name} 50")
    return "\n".join(lines), rises, edge


def deck(plan, start):
    controls, rises, stop = control_sources(plan.loads, start)
    thi = " ".join(f"thi{k}" for k in range(16))
    thq = " ".join(f"thq{k}" for k in range(16))
    falls = [following - FALL_BEFORE for following in rises[1:] + [stop]]
    clock_edges = " ".join(f"{rise * 1e12:.3f}p 0 {(rise + EDGE) * 1e12:.3f}p {{vdd_lv}} "
                           f"{fall * 1e12:.3f}p {{vdd_lv}} {(fall + EDGE) * 1e12:.3f}p 0"
                           for rise, fall in zip(rises, falls))
    text = f"""
.include {sim.ROOT}/spice/clock_path.spice

* supplies and tail reference
vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{vdd_lv}}
ibias avdd vbias dc 0.25m
xref vbias vbias eref 0 npn13G2 Nx=1
xrref eref 0 0 rppd w=1u l=1u m=1 b=0

* bench quadrature clocks through 50 ohm
.param high={{vdd}} low={{vdd-0.8}}
vci_p sci_p 0 pulse({{low}} {{high}} 0 {EDGE * 1e12}p {EDGE * 1e12}p {(PERIOD / 2 - EDGE) * 1e12}p {PERIOD * 1e12}p)
vci_n sci_n 0 pulse({{high}} {{low}} 0 {EDGE * 1e12}p {EDGE * 1e12}p {(PERIOD / 2 - EDGE) * 1e12}p {PERIOD * 1e12}p)
vcq_p scq_p 0 pulse({{low}} {{high}} {PERIOD / 4 * 1e12}p {EDGE * 1e12}p {EDGE * 1e12}p {(PERIOD / 2 - EDGE) * 1e12}p {PERIOD * 1e12}p)
vcq_n scq_n 0 pulse({{high}} {{low}} {PERIOD / 4 * 1e12}p {EDGE * 1e12}p {EDGE * 1e12}p {(PERIOD / 2 - EDGE) * 1e12}p {PERIOD * 1e12}p)
rci_p sci_p cki_p 50
rci_n sci_n cki_n 50
rcq_p scq_p ckq_p 50
rcq_n scq_n ckq_n 50

* word clock and controls
vwclk swclk 0 pwl(0 0 {clock_edges})
rwclk swclk wclk 50
{controls}
{initial_state(plan.loads[0][0])}

* clock path with the quad's local buffers as loads
xpath cki_p cki_n ckq_p ckq_n {thi} gi0 gi1 {thq} gq0 gq1 wclk pi_i_p pi_i_n pi_q_p pi_q_n ckd_p ckd_n
+ avdd 0 dvdd 0 vbias clock_path
xlocal_i pi_i_p pi_i_n local_i_p local_i_n avdd 0 vbias clock_buffer
xlocal_q pi_q_p pi_q_n local_q_p local_q_n avdd 0 vbias clock_buffer
xdivider ckd_p ckd_n divider_kp divider_kn avdd 0 vbias clock_follower units=2

* KLU factors this matrix about five times faster than the default solver.
.options klu

.control
tran {MAX_STEP * 1e12}p {(stop + PERIOD) * 1e12:.3f}p
wrdata pi_waves.txt v(pi_i_p,pi_i_n) v(pi_q_p,pi_q_n) i(vavdd) v(wclk) v(xpath.xpi_i.write) v(xpath.xpi_q.write)
.endc
"""
    return text, rises, falls, stop


def static_deck(code, cycles):
    """Both clock paths side by side at one code, each on its own bench sources: the latched one holding the code
    from its initial state with wclk low, and clock_path_static with the code on its control inputs."""
    (therm_i, gray_i), (therm_q, gray_q) = pi.slice_controls(code)
    bits = dict(zip([f"thi{k}" for k in range(16)] + ["gi0", "gi1"], therm_i + gray_i))
    bits |= dict(zip([f"thq{k}" for k in range(16)] + ["gq0", "gq1"], therm_q + gray_q))
    controls = "\n".join(f"v{name} {name} 0 {{vdd_lv*{bit}}}" for name, bit in bits.items())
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
{initial_state(pi.natural(code))}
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
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    return 0


def phases_after(time, output, reference_period, first_edge):
    """Rising crossings of the output and their phases after the bench I clock's rising edges."""
    rising = measure.crossings(time, output, edge="rise")
    references = np.arange(0.0, time[-1] + PERIOD, PERIOD) + EDGE / 2
    kept, phases = measure.edge_phases(rising[rising > first_edge], references, reference_period)
    return kept, phases


def last_phases(edges, phases, code_edge, cycles):
    """Phases of the last output edges of a code, before the next latch update can reach the output."""
    end = code_edge + cycles * PERIOD + REGISTER_DELAY
    chosen = np.flatnonzero((edges >= code_edge + (cycles - MEASURED_CYCLES - 1) * PERIOD) & (edges < end))
    if chosen.size < MEASURED_CYCLES:
        raise RuntimeError(f"only {chosen.size} output edges of the code held from {code_edge:.4g} s")
    return phases[chosen[-MEASURED_CYCLES:]]


def static_phase(edges, phases, code_edge, cycles):
    """Mean phase of the last output edges of a code."""
    mean = np.mean(np.exp(2j * np.pi * last_phases(edges, phases, code_edge, cycles) / PERIOD))
    return float(np.mod(np.angle(mean) / (2 * np.pi) * PERIOD, PERIOD))


def drift(edges, phases, code_edge, cycles):
    """How far the phase still moved between the last two output edges of a code."""
    last = last_phases(edges, phases, code_edge, cycles)
    steps = np.mod(np.diff(last) + PERIOD / 2, PERIOD) - PERIOD / 2
    return float(np.max(np.abs(steps)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", type=int, default=pi.CODES, help="sweep codes 0 to N-1 only (development runs)")
    parser.add_argument("--skip-steps", action="store_true", help="no walks after the sweep (development runs)")
    parser.add_argument("--hold", type=int, default=HOLD_CYCLES, help="clock periods a load is held")
    parser.add_argument("--static-check", type=int, metavar="CODE",
                        help="compare clock_path and clock_path_static at one code instead")
    arguments = parser.parse_args()
    if arguments.static_check is not None:
        return static_check(arguments.static_check)
    if arguments.hold < MEASURED_CYCLES + 3:
        raise SystemExit(f"--hold must be at least {MEASURED_CYCLES + 3}")
    codes = list(range(arguments.codes))
    if not 2 <= len(codes) <= pi.CODES:
        raise SystemExit("--codes must be 2 to 64")

    hold = arguments.hold
    plan = Plan(codes, hold, () if arguments.skip_steps else WALKS)
    start = 4 * PERIOD
    text, rises, falls, stop = deck(plan, start)
    folder = sim.run_folder("pi")
    try:
        sim.run(text, folder, "pi", minutes=60)
    except (RuntimeError, OSError) as failure:
        print(f"pi bench: simulation failed: {failure}", file=sys.stderr)
        return 1
    data = np.loadtxt(folder / "pi_waves.txt")
    if data.ndim != 2 or data.shape[1] != 12 or data[-1, 0] < 0.99 * stop:
        print("pi bench: the waveform file is incomplete", file=sys.stderr)
        return 1
    time_axis, output_i, output_q = data[:, 0], data[:, 1], data[:, 3]
    wclk, write_i, write_q = data[:, 7], data[:, 9], data[:, 11]
    supply_lv = sim.corner()["vdd_lv"]

    # write window
    try:
        pulses = [pi.write_window(time_axis, wclk, write, supply_lv / 2) for write in (write_i, write_q)]
    except ValueError as failure:
        print(f"pi bench: write pulse: {failure}", file=sys.stderr)
        return 1
    falls_after = np.array(falls) - np.array(rises)
    for openings, closings in pulses:
        if openings.size != len(rises) or np.any(closings >= falls_after + LAUNCH_DELAY):
            print("pi bench: a write pulse was still open when the bench launched the next controls", file=sys.stderr)
            return 1
        if closings[0] >= falls_after[0] - EDGE:
            print("pi bench: the first write pulse did not close before the word clock fell", file=sys.stderr)
            return 1
    print(f"write_open_ps = {min(np.min(openings) for openings, _ in pulses) * 1e12:.1f}")
    untouched = [closings[closings < falls_after - EDGE] for _, closings in pulses]
    print(f"write_close_ps = {max(np.max(closings) for closings in untouched) * 1e12:.1f}")

    # static curve
    edges_i, phases_i = phases_after(time_axis, output_i, PERIOD, start)
    windows = [(rises[index], cycles) for index, (state, cycles) in enumerate(plan.loads)]
    measured = sorted(set(plan.curve.values()) | {index for step in plan.steps for index in step[1:]})
    try:
        phase = {index: static_phase(edges_i, phases_i, *windows[index]) for index in measured}
        settling = {index: drift(edges_i, phases_i, *windows[index]) for index in measured}
    except RuntimeError as failure:
        print(f"pi bench: {failure}", file=sys.stderr)
        return 1
    curve = np.array([phase[plan.curve[code]] for code in codes])
    if len(codes) == pi.CODES:
        steps = measure.pi_steps(curve * 1e12)
        print(f"monotonic = {steps.monotonic}")
        print(f"max_step_ps = {steps.max_step_ps:.3f}")
        print(f"max_step_code = {steps.max_step_code}")
        print(f"min_step_ps = {steps.min_step_ps:.3f}")
        print(f"inl_ps = {steps.inl_ps:.3f}")
    else:
        differences = np.diff(np.unwrap(curve, period=PERIOD)) * 1e12
        print(f"codes_swept = {len(codes)}")
        print(f"max_step_ps = {np.max(differences):.3f}")
        print(f"min_step_ps = {np.min(differences):.3f}")
    worst = max(settling, key=settling.get)
    print(f"hold_cycles = {hold}")
    print(f"settle_drift_ps = {settling[worst] * 1e12:.3f}")
    print(f"settle_drift_code = {plan.loads[worst][0][0]}")
    print(f"settled = {int(settling[worst] * 1e12 <= SETTLED_PS)}")
    for code, value in zip(codes, curve):
        print(f"phase_ps_{code} = {value * 1e12:.3f}")

    # steps through the latches
    excursions = {}
    for name, first, last in plan.steps:
        end = rises[last] + plan.loads[last][1] * PERIOD + REGISTER_DELAY
        chosen = (edges_i >= rises[first + 1]) & (edges_i < end)
        excursion = measure.step_excursion(edges_i[chosen] * 1e12, phases_i[chosen] * 1e12, phase[first] * 1e12,
                                           phase[last] * 1e12, direction=1)
        if excursion.excursion_ps >= excursions.get(name, (-1.0,))[0]:
            excursions[name] = (excursion.excursion_ps, excursion.within)
    for name in REPORTED:
        if name in excursions:
            print(f"step_{name}_excursion_ps = {excursions[name][0]:.3f}")
    worst = max(excursions, key=lambda name: excursions[name][0])
    print(f"step_excursion_ps = {excursions[worst][0]:.3f}")
    print(f"step_excursion_step = {worst}")
    print(f"steps_checked = {len(plan.steps)}")
    print(f"steps_within = {int(all(within for _, within in excursions.values()))}")

    # swing over the static codes
    last_periods = [(rises[index] + (cycles - MEASURED_CYCLES) * PERIOD, rises[index] + cycles * PERIOD)
                    for index, (rise, cycles) in ((index, windows[index]) for index in plan.curve.values())]
    try:
        swing_i = pi.smallest_swing(time_axis, output_i, last_periods)
        swing_q = pi.smallest_swing(time_axis, output_q, last_periods)
    except ValueError as failure:
        print(f"pi bench: output swing: {failure}", file=sys.stderr)
        return 1
    print(f"swing_mvppd = {1e3 * min(swing_i, swing_q):.1f}")
    print(f"swing_i_mvppd = {1e3 * swing_i:.1f}")
    print(f"swing_q_mvppd = {1e3 * swing_q:.1f}")
    settled = time_axis > start
    print(f"avdd_current_ma = {-1e3 * np.mean(data[settled, 5]):.2f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
