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
HOLD_CYCLES = 7
MEASURED_CYCLES = 2
STEP_CYCLES = 6
WCLK_HIGH_CYCLES = 3
SETTLED_PS = 0.1
STEPS = ((15, 16), (63, 0), (30, 34))
WARMUP = 6
REGISTER_DELAY = 50e-12
MAX_STEP = 2e-12


def schedule(codes, hold=HOLD_CYCLES, steps=True):
    """Codes in the order applied, each with the clock periods it is held, and the steps as pairs of plan indices.

    The slices' self-heating lags the code by a few nanoseconds, which shifts every code of a rising sweep by
    about the same amount. The run therefore starts with the last WARMUP codes, so that code 0 is reached from 63
    in the same state as every other code from its neighbour. The sweep itself holds the steps 15 to 16 and 63 to
    0. The four-code step comes last, after a long hold of its start code.
    """
    plan = [(code, hold) for code in range(pi.CODES - WARMUP, pi.CODES)] + [(code, hold) for code in codes]
    pairs = [(WARMUP + end - 1, WARMUP + end) for start, end in STEPS[:2] if end in codes]
    if steps:
        start, end = STEPS[2]
        plan += [(start, 3 * hold), (end, STEP_CYCLES)]
        pairs.append((len(plan) - 2, len(plan) - 1))
    return plan, pairs


def initial_state(code):
    """Initial conditions that start every control latch of both slices at code."""
    (therm_i, gray_i), (therm_q, gray_q) = pi.slice_controls(code)
    lines = []
    for slice_name, therm, gray in (("xpi_i", therm_i, gray_i), ("xpi_q", therm_q, gray_q)):
        bits = {f"t{k}": bit for k, bit in enumerate(therm)} | {"p0": gray[0], "p1": gray[1]}
        for name, bit in bits.items():
            complement = "tb" + name[1:] if name.startswith("t") else name + "b"
            lines.append(f".ic v(xpath.{slice_name}.{name})={{vdd_lv*{bit}}} "
                         f"v(xpath.{slice_name}.{complement})={{vdd_lv*{1 - bit}}}")
    return "\n".join(lines)


def control_sources(plan, start):
    """PWL sources for every control bit of both slices. Bits change one clock period before each wclk edge.

    The slice's latches are written by a pulse that ends up to about 0.5 ns after the rising edge of wclk, so the
    controls must stay put that long and may change only late in a hold.
    """
    levels = {}
    times = []
    edge = start
    for code, cycles in plan:
        (therm_i, gray_i), (therm_q, gray_q) = pi.slice_controls(code)
        bits = dict(zip([f"thi{k}" for k in range(16)] + ["gi0", "gi1"], therm_i + gray_i))
        bits |= dict(zip([f"thq{k}" for k in range(16)] + ["gq0", "gq1"], therm_q + gray_q))
        for name, bit in bits.items():
            levels.setdefault(name, []).append(bit)
        times.append(edge)
        edge += cycles * PERIOD
    lines = []
    for name, bits in levels.items():
        points = [f"0 {{vdd_lv*{bits[0]}}}"]
        for index in range(1, len(bits)):
            if bits[index] != bits[index - 1]:
                change = times[index] - PERIOD
                points += [f"{change * 1e12:.3f}p {{vdd_lv*{bits[index - 1]}}}",
                           f"{(change + 50e-12) * 1e12:.3f}p {{vdd_lv*{bits[index]}}}"]
        lines.append(f"v{name} s{name} 0 pwl({' '.join(points)})\nr{name} s{name} {name} 50")
    return "\n".join(lines), times, edge


def deck(plan, start):
    controls, edges, stop = control_sources(plan, start)
    thi = " ".join(f"thi{k}" for k in range(16))
    thq = " ".join(f"thq{k}" for k in range(16))
    high = WCLK_HIGH_CYCLES * PERIOD
    clock_edges = " ".join(f"{edge * 1e12:.3f}p 0 {(edge + EDGE) * 1e12:.3f}p {{vdd_lv}} "
                           f"{(edge + high) * 1e12:.3f}p {{vdd_lv}} {(edge + high + EDGE) * 1e12:.3f}p 0"
                           for edge in edges)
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
{initial_state(plan[0][0])}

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
wrdata pi_waves.txt v(pi_i_p,pi_i_n) v(pi_q_p,pi_q_n) i(vavdd)
.endc
"""
    return text, edges, stop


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
{initial_state(code)}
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
    parser.add_argument("--skip-steps", action="store_true", help="static curve only (development runs)")
    parser.add_argument("--hold", type=int, default=HOLD_CYCLES, help="clock periods a static code is held")
    parser.add_argument("--static-check", type=int, metavar="CODE",
                        help="compare clock_path and clock_path_static at one code instead")
    arguments = parser.parse_args()
    if arguments.static_check is not None:
        return static_check(arguments.static_check)
    if arguments.hold < MEASURED_CYCLES + 2:
        raise SystemExit(f"--hold must be at least {MEASURED_CYCLES + 2}")
    codes = list(range(arguments.codes))
    if not 2 <= len(codes) <= pi.CODES:
        raise SystemExit("--codes must be 2 to 64")

    hold = arguments.hold
    plan, pairs = schedule(codes, hold, not arguments.skip_steps)
    start = 4 * PERIOD
    text, edges, stop = deck(plan, start)
    folder = sim.run_folder("pi")
    try:
        sim.run(text, folder, "pi", minutes=240)
    except (RuntimeError, OSError) as failure:
        print(f"pi bench: simulation failed: {failure}", file=sys.stderr)
        return 1
    data = np.loadtxt(folder / "pi_waves.txt")
    if data.ndim != 2 or data.shape[1] != 6 or data[-1, 0] < 0.99 * stop:
        print("pi bench: the waveform file is incomplete", file=sys.stderr)
        return 1
    time_axis, output_i = data[:, 0], data[:, 1]
    output_q = data[:, 3]

    # static curve
    edges_i, phases_i = phases_after(time_axis, output_i, PERIOD, start)
    windows = [(edges[index], cycles) for index, (code, cycles) in enumerate(plan)]
    try:
        curve = np.array([static_phase(edges_i, phases_i, *windows[WARMUP + index]) for index in range(len(codes))])
        settling = [drift(edges_i, phases_i, *windows[WARMUP + index]) for index in range(len(codes))]
    except RuntimeError as failure:
        print(f"pi bench: {failure}", file=sys.stderr)
        return 1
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
    worst = int(np.argmax(settling))
    print(f"hold_cycles = {hold}")
    print(f"settle_drift_ps = {settling[worst] * 1e12:.3f}")
    print(f"settle_drift_code = {codes[worst]}")
    print(f"settled = {int(settling[worst] * 1e12 <= SETTLED_PS)}")
    for code, value in zip(codes, curve):
        print(f"phase_ps_{code} = {value * 1e12:.3f}")

    # steps through the latches
    worst = 0.0
    for first, second in pairs:
        start_phase = static_phase(edges_i, phases_i, *windows[first])
        end_phase = static_phase(edges_i, phases_i, *windows[second])
        step_edge = edges[second]
        chosen = (edges_i >= step_edge) & (edges_i < step_edge + STEP_CYCLES * PERIOD)
        excursion = measure.step_excursion(edges_i[chosen] * 1e12, phases_i[chosen] * 1e12, start_phase * 1e12,
                                           end_phase * 1e12)
        print(f"step_{plan[first][0]}_{plan[second][0]}_excursion_ps = {excursion.excursion_ps:.3f}")
        worst = max(worst, excursion.excursion_ps)
    if not arguments.skip_steps:
        print(f"step_excursion_ps = {worst:.3f}")

    # swing over the sweep
    settled = time_axis > start
    print(f"swing_i_mvppd = {1e3 * np.ptp(output_i[settled]):.1f}")
    print(f"swing_q_mvppd = {1e3 * np.ptp(output_q[settled]):.1f}")
    print(f"avdd_current_ma = {-1e3 * np.mean(data[settled, 5]):.2f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
