#!/usr/bin/env python3
"""Phase interpolator bench: static code curve and code steps of the I slice, through the whole clock path."""

import argparse
import resource
import sys

import numpy as np

from leytra import measure, pi, sim

PERIOD = 125e-12
EDGE = 20e-12
HOLD_CYCLES = 8
MEASURED_CYCLES = 2
STEP_CYCLES = 10
STEPS = ((15, 16), (63, 0), (30, 34))
REGISTER_DELAY = 50e-12
MAX_STEP = 2e-12


def schedule(codes):
    """Codes in the order applied, each with the number of clock cycles it is held."""
    plan = [(code, HOLD_CYCLES) for code in codes]
    for start, end in STEPS:
        if plan[-1][0] != start:
            plan.append((start, HOLD_CYCLES))
        plan.append((end, STEP_CYCLES))
    return plan


def control_sources(plan, start):
    """PWL sources for every control bit of both slices. Bits change half a hold before each wclk edge."""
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
                change = times[index] - HOLD_CYCLES / 2 * PERIOD
                points += [f"{change * 1e12:.3f}p {{vdd_lv*{bits[index - 1]}}}",
                           f"{(change + 50e-12) * 1e12:.3f}p {{vdd_lv*{bits[index]}}}"]
        lines.append(f"v{name} s{name} 0 pwl({' '.join(points)})\nr{name} s{name} {name} 50")
    return "\n".join(lines), times, edge


def deck(plan, start):
    controls, edges, stop = control_sources(plan, start)
    thi = " ".join(f"thi{k}" for k in range(16))
    thq = " ".join(f"thq{k}" for k in range(16))
    clock_edges = " ".join(f"{edge * 1e12:.3f}p 0 {(edge + 30e-12) * 1e12:.3f}p {{vdd_lv}} "
                           f"{(edge + 200e-12) * 1e12:.3f}p {{vdd_lv}} {(edge + 230e-12) * 1e12:.3f}p 0"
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

* clock path with the quad's local buffers as loads
xpath cki_p cki_n ckq_p ckq_n {thi} gi0 gi1 {thq} gq0 gq1 wclk pi_i_p pi_i_n pi_q_p pi_q_n ckd_p ckd_n
+ avdd 0 dvdd 0 vbias clock_path
xlocal_i pi_i_p pi_i_n local_i_p local_i_n avdd 0 vbias clock_buffer
xlocal_q pi_q_p pi_q_n local_q_p local_q_n avdd 0 vbias clock_buffer
xdivider ckd_p ckd_n divider_kp divider_kn avdd 0 vbias clock_follower units=2

.control
tran {MAX_STEP * 1e12}p {(stop + PERIOD) * 1e12:.3f}p
wrdata pi_waves.txt v(pi_i_p,pi_i_n) v(pi_q_p,pi_q_n) i(vavdd)
.endc
"""
    return text, edges, stop


def phases_after(time, output, reference_period, first_edge):
    """Rising crossings of the output and their phases after the bench I clock's rising edges."""
    rising = measure.crossings(time, output, edge="rise")
    references = np.arange(0.0, time[-1] + PERIOD, PERIOD) + EDGE / 2
    kept, phases = measure.edge_phases(rising[rising > first_edge], references, reference_period)
    return kept, phases


def static_phase(edges, phases, code_edge, cycles):
    """Mean phase of the last output edges of a code, before the next register update can reach the output."""
    end = code_edge + cycles * PERIOD + REGISTER_DELAY
    chosen = np.flatnonzero((edges >= code_edge + (cycles - MEASURED_CYCLES - 1) * PERIOD) & (edges < end))
    if chosen.size < MEASURED_CYCLES:
        raise RuntimeError(f"only {chosen.size} output edges of the code held from {code_edge:.4g} s")
    mean = np.mean(np.exp(2j * np.pi * phases[chosen[-MEASURED_CYCLES:]] / PERIOD))
    return float(np.mod(np.angle(mean) / (2 * np.pi) * PERIOD, PERIOD))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", type=int, default=pi.CODES, help="sweep codes 0 to N-1 only (development runs)")
    parser.add_argument("--skip-steps", action="store_true", help="static curve only (development runs)")
    arguments = parser.parse_args()
    codes = list(range(arguments.codes))
    if not 2 <= len(codes) <= pi.CODES:
        raise SystemExit("--codes must be 2 to 64")

    plan = schedule(codes) if not arguments.skip_steps else [(code, HOLD_CYCLES) for code in codes]
    start = HOLD_CYCLES / 2 * PERIOD + PERIOD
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
        curve = np.array([static_phase(edges_i, phases_i, *windows[index]) for index in range(len(codes))])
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
    for code, value in zip(codes, curve):
        print(f"phase_ps_{code} = {value * 1e12:.3f}")

    # steps through the registers
    worst = 0.0
    position = len(codes)
    for start_code, end_code in STEPS if not arguments.skip_steps else ():
        if plan[position][0] == start_code and plan[position][1] == HOLD_CYCLES:
            start_phase = static_phase(edges_i, phases_i, *windows[position])
            position += 1
        else:
            start_phase = static_phase(edges_i, phases_i, *windows[position - 1])
        step_edge = edges[position]
        end_phase = static_phase(edges_i, phases_i, *windows[position])
        chosen = (edges_i >= step_edge) & (edges_i < step_edge + STEP_CYCLES * PERIOD)
        excursion = measure.step_excursion(edges_i[chosen] * 1e12, phases_i[chosen] * 1e12, start_phase * 1e12,
                                           end_phase * 1e12)
        print(f"step_{start_code}_{end_code}_excursion_ps = {excursion.excursion_ps:.3f}")
        worst = max(worst, excursion.excursion_ps)
        position += 1
    if not arguments.skip_steps:
        print(f"step_excursion_ps = {worst:.3f}")

    # swing over the sweep
    settled = time_axis > start
    print(f"swing_i_mvppd = {1e3 * np.ptp(output_i[settled]):.1f}")
    print(f"swing_q_mvppd = {1e3 * np.ptp(output_q[settled]):.1f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
