#!/usr/bin/env python3
"""Transistor inputs of the lane model at one corner."""

import argparse
import json
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ctle_ac  # noqa: E402
from leytra import lane, measure, pi, prbs, sim  # noqa: E402

PERIOD = 125e-12
EDGE = 20e-12
FIRST_RISE = 0.0
MAX_STEP = 2e-12
PERIOD_TOLERANCE = 0.05
MIN_SWING = 0.2
SETTLED_PS = 0.2
CONTROL_EDGE = 50e-12

# code sweep
WARMUP_CODES = (60, 61, 62, 63)
# Clock periods a code is held: the base hold, two more on a quadrant's first code, where a polarity flips and
# the released rail recovers, and one more on the three codes after it, whose units go into the mixer that was
# empty, and on a quadrant's last code. Read out of six-period sweeps at the four corners (doc/timing.md).
SWEEP_HOLD = 4
SWEEP_FLIP_EXTRA = 2
SWEEP_SLOW_EXTRA = 1
SWEEP_AFTER_FLIP = 3
START_CYCLES = 6
# quad data inputs held 100 mVppd apart at the CTLE's output level
DATA_HOLD = 0.05
DATA_SOURCE_OHMS = 50

# aperture on the lane's data
APERTURE_CODE = 56
APERTURE_SETTLE = lane.EYE_SETTLE
APERTURE_BITS = 128
APERTURE_REACH = 25e-12
APERTURE_LEAST = 8
# Each half of the edge window takes about half the transitions, of which a handful are taken at slow_hot.
WINDOW_LEAST = 4

# sampler offset
OFFSET_SEEDS = tuple(range(1, 21))
OFFSET_SPAN = 0.1
OFFSET_STEP = 0.25e-3
NOMINAL_OFFSET = 0.1e-3

SWEEP_WAVES = ("v(scip,scin)", "v(xquad.si_p,xquad.si_n)", "v(xquad.sq_p,xquad.sq_n)")
WAVES = (*SWEEP_WAVES, "v(inp,inn)", "v(d0p,d0n)", "v(e0p,e0n)", "v(d1p,d1n)", "v(e1p,e1n)")


# reading clock crossings

def pin_crossings(time, clock, period=PERIOD, tolerance=PERIOD_TOLERANCE, min_swing=MIN_SWING, after=0.0):
    """Rising crossings of a differential clock after `after`, checked for period and swing.

    Every interval between neighbouring crossings must lie within the tolerance of the period, and the clock must
    swing by at least min_swing peak to peak in every period. Anything else raises, because a clock that stops, runs
    at the wrong rate or loses its swing would otherwise still give an instant.
    """
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    kept = time >= after
    rising = measure.crossings(time[kept], clock[kept], edge="rise")
    if rising.size < 3:
        raise ValueError(f"only {rising.size} rising crossings after {after:.4g} s")
    intervals = np.diff(rising)
    worst = int(np.argmax(np.abs(intervals - period)))
    if abs(intervals[worst] - period) > tolerance * period:
        raise ValueError(f"clock interval of {intervals[worst] * 1e12:.2f} ps at {rising[worst]:.4g} s "
                         f"against {period * 1e12:.1f} ps")
    if time[-1] - rising[-1] > (1 + tolerance) * period:
        raise ValueError(f"the clock stops after {rising[-1]:.4g} s of {time[-1]:.4g} s")
    for start, stop in zip(rising[:-1], rising[1:]):
        inside = clock[(time >= start) & (time <= stop)]
        if np.ptp(inside) < min_swing:
            raise ValueError(f"clock swings {np.ptp(inside):.3f} V from {start:.4g} s, under {min_swing} V")
    return rising


def code_instants(crossings, windows, reference, period=PERIOD, settled_ps=SETTLED_PS):
    """Instant of each code's last crossing after the reference's rising crossing, modulo one period.

    windows holds (start, end) of each code in the run. The last two crossings inside a window must be one period
    apart within settled_ps, or the code had not settled and this raises. Returns instants and drifts in seconds.
    """
    crossings = np.asarray(crossings, dtype=float)
    instants, drifts = [], []
    for index, (start, end) in enumerate(windows):
        inside = crossings[(crossings >= start) & (crossings < end)]
        if inside.size < 2:
            raise ValueError(f"code window {index} holds {inside.size} crossings, not two or more")
        drift = inside[-1] - inside[-2] - period
        if abs(drift) * 1e12 > settled_ps:
            raise ValueError(f"code window {index} still moves {drift * 1e12:.3f} ps a period")
        _, phase = measure.edge_phases(inside[-1:], reference, period)
        instants.append(float(phase[0]))
        drifts.append(float(drift))
    return np.array(instants), np.array(drifts)


# circuit

def control_bits(code):
    (therm_i, gray_i), (therm_q, gray_q) = pi.slice_controls(code)
    bits = dict(zip([f"thi{k}" for k in range(16)] + ["gi0", "gi1"], therm_i + gray_i))
    bits |= dict(zip([f"thq{k}" for k in range(16)] + ["gq0", "gq1"], therm_q + gray_q))
    return bits


def control_sources(plan):
    """CMOS-level control sources for a plan of (time, code), each code applied at its time."""
    levels = [control_bits(code) for _, code in plan]
    lines = []
    for name in levels[0]:
        points = [f"0 {{vdd_lv*{levels[0][name]}}}"]
        for index in range(1, len(plan)):
            before, after = levels[index - 1][name], levels[index][name]
            if before != after:
                change = plan[index][0]
                points += [f"{change * 1e12:.3f}p {{vdd_lv*{before}}}",
                           f"{(change + CONTROL_EDGE) * 1e12:.3f}p {{vdd_lv*{after}}}"]
        lines.append(f"v{name} s{name} dvss pwl({' '.join(points)})\nr{name} s{name} {name} 50")
    return "\n".join(lines)


def held_data(common_mode, hold=DATA_HOLD):
    """The quad's data inputs held at common_mode, inp above inn, on the bench reference so that they rise
    with the ramp."""
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        lines.append(f"vhold{side} shold{side} bench_ref dc {{{common_mode + sign * hold:.6g}-vdd}}")
        lines.append(f"rhold{side} shold{side} in{side} {DATA_SOURCE_OHMS}")
    return "\n".join(lines)


def clock_body(plan, common_mode):
    """Clock path, quad and retimer on their bench with no data path, and no analysis. The quad's data inputs
    are held steady, so its latches and the retimer load the clocks as in the lane."""
    return "\n".join([
        lane.bench_files(), lane.supplies(tone=False), lane.clocks(FIRST_RISE),
        control_sources(plan), held_data(common_mode),
        "xbias iref vbias avdd 0 bias",
        "xdecap_a avdd 0 decap_avdd",
        "xdecap_d dvdd dvss decap_dvdd",
        f"xclk cki_p cki_n ckq_p ckq_n {lane.control_ports()} pi_i_p pi_i_n pi_q_p pi_q_n ckd_p ckd_n "
        "avdd 0 dvdd dvss vbias clock_path_static",
        "xdivider ckd_p ckd_n divider_kp divider_kn avdd 0 vbias clock_follower units=2",
        "xquad inp inn pi_i_p pi_i_n pi_q_p pi_q_n d0p d0n e0p e0n d1p d1n e1p e1n ckrt_p ckrt_n avdd 0 vbias "
        "sampler_quad",
        "xret d0p d0n e0p e0n d1p d1n e1p e1n ckrt_p ckrt_n r0p r0n s0p s0n r1p r1n s1p s1n avdd 0 vbias retimer"])


def body(plan, data):
    """Clock path, front end, quad and retimer on their bench with the pads driven by data (a source's text),
    and no analysis."""
    return "\n".join([
        lane.bench_files(), lane.supplies(tone=False), lane.clocks(FIRST_RISE), control_sources(plan), data,
        "xbias iref vbias avdd 0 bias",
        "xdecap_a avdd 0 decap_avdd",
        "xdecap_d dvdd dvss decap_dvdd",
        f"xclk cki_p cki_n ckq_p ckq_n {lane.control_ports()} pi_i_p pi_i_n pi_q_p pi_q_n ckd_p ckd_n "
        "avdd 0 dvdd dvss vbias clock_path_static",
        "xdivider ckd_p ckd_n divider_kp divider_kn avdd 0 vbias clock_follower units=2",
        "xfront padp padn inp inn avdd 0 vbias frontend",
        "xquad inp inn pi_i_p pi_i_n pi_q_p pi_q_n d0p d0n e0p e0n d1p d1n e1p e1n ckrt_p ckrt_n avdd 0 vbias "
        "sampler_quad",
        "xret d0p d0n e0p e0n d1p d1n e1p e1n ckrt_p ckrt_n r0p r0n s0p s0n r1p r1n s1p s1n avdd 0 vbias retimer"])


def transient(text, start, stop, folder, name, saved=WAVES):
    """A transient from the ramp's start state, with the waves the readers take."""
    deck = "\n".join([text, start, ".options klu", ".control", "set wr_singlescale", "set wr_vecnames",
                      f"tran 1p {stop * 1e12:.3f}p 0 {MAX_STEP * 1e12:g}p uic",
                      f"wrdata {folder}/{name}.txt {' '.join(saved)}", ".endc"])
    sim.run(deck, folder, name)
    time, waves = sim.read_waves(folder / f"{name}.txt", list(saved))
    if time[-1] < 0.99 * stop:
        raise RuntimeError(f"{name} stopped at {time[-1]:.4g} s of {stop:.4g} s")
    return time, waves


def start_state(code, common_mode, folder, name):
    """Initial conditions at the operating point of the sweep's bench at one code, from the AVDD25 ramp.

    The bench supply nodes between a source and a bond wire are left out, because KLU has no matrix entry for
    an initial condition there and runs out of memory.
    """
    volts, currents = lane.ramp(clock_body([(0.0, code)], common_mode), folder, name, "sweep")
    volts = {node: value for node, value in volts.items() if node not in ("bench_a", "bench_d")}
    return lane.start_state(volts, currents)


# code sweep

def code_hold(code, hold=SWEEP_HOLD):
    """Clock periods that the sweep holds a code: longer on a quadrant's first code, on the codes after it and
    on its last code."""
    unit = code % pi.UNITS
    if unit == 0:
        return hold + SWEEP_FLIP_EXTRA
    if unit <= SWEEP_AFTER_FLIP or unit == pi.UNITS - 1:
        return hold + SWEEP_SLOW_EXTRA
    return hold


def sweep_plan(hold=SWEEP_HOLD):
    """(time, code) of the sweep: the warm-up codes, then 0 to 63, so that code 0 is reached from 63, each held
    for its code_hold after the first, which holds START_CYCLES."""
    codes = [*WARMUP_CODES, *range(pi.CODES)]
    plan, time = [(0.0, codes[0])], START_CYCLES * PERIOD
    for code in codes[1:]:
        plan.append((time, code))
        time += code_hold(code, hold) * PERIOD
    return plan, hold


def sweep_stop(plan, hold):
    """End of the run, so that the last code is held for its code_hold."""
    return plan[-1][0] + code_hold(plan[-1][1], hold) * PERIOD


def sweep_windows(plan, stop):
    """(start, end) of each code in the run."""
    times = [time for time, _ in plan] + [stop]
    return [(times[index], times[index + 1]) for index in range(len(plan))]


def read_sweep(time, waves, plan, stop):
    """D0 and E0 clock-pin instants of codes 0 to 63, with each code's drift over its last period."""
    reference = pin_crossings(time, waves["v(scip,scin)"], min_swing=1.0)
    windows = sweep_windows(plan, stop)
    sweep = [index for index, (_, code) in enumerate(plan) if index >= len(WARMUP_CODES)]
    if [plan[index][1] for index in sweep] != list(range(pi.CODES)):
        raise ValueError("the sweep does not hold codes 0 to 63 in order")
    found = {}
    for latch, wave in (("d0", "v(xquad.si_p,xquad.si_n)"), ("e0", "v(xquad.sq_p,xquad.sq_n)")):
        rising = pin_crossings(time, waves[wave], after=START_CYCLES * PERIOD)
        found[latch] = code_instants(rising, [windows[index] for index in sweep], reference)
    return found


def code_sweep(folder, start, common_mode, hold=SWEEP_HOLD):
    """Clock-pin instants of every code from one run that steps the code."""
    plan, hold = sweep_plan(hold)
    stop = sweep_stop(plan, hold)
    time, waves = transient(clock_body(plan, common_mode), start, stop, folder, "sweep", SWEEP_WAVES)
    return read_sweep(time, waves, plan, stop), hold


# aperture

def sliding_driver(bits, ui):
    """The lane's far-end driver and channel, sending bits at a bit time of ui from the lane's data start."""
    points = prbs.pwl(bits, ui=ui, edge=EDGE, high=1.0, low=0.0, delay=lane.DATA_START)
    return "\n".join([prbs.pwl_source("vdata", "data", lane.BENCH_GROUND, points),
                      f"xdriver data drvp drvn avdd_far {lane.BENCH_GROUND} far_driver",
                      "vfar avdd_far bench_ref dc 0",
                      f"xlinep drvp padp {lane.BENCH_GROUND} channel",
                      f"xlinen drvn padn {lane.BENCH_GROUND} channel"])


def slid_pattern(settle=APERTURE_SETTLE, bits=APERTURE_BITS):
    """PRBS7 at a bit time 1/bits longer than a UI, so that the crossings slide by exactly one UI against the
    clock over the bits after settle. Returns the bits, the bit time and the stop time."""
    ui = lane.UI * (1 + 1 / bits)
    stop = settle + bits * ui
    count = int(np.ceil((stop - lane.DATA_START) / ui)) + 1
    return np.resize(prbs.prbs7(127), count), ui, stop


def crossing_offsets(pins, crossings, reach=APERTURE_REACH):
    """For each clock-pin crossing, the data crossing within reach of it, as its time after the pin, and NaN where
    there is none. Two data crossings within reach of one pin raise."""
    pins = np.asarray(pins, dtype=float)
    crossings = np.asarray(crossings, dtype=float)
    offsets = np.full(pins.size, np.nan)
    for index, pin in enumerate(pins):
        near = crossings[np.abs(crossings - pin) < reach]
        if near.size > 1:
            raise RuntimeError(f"{near.size} data crossings within {reach * 1e12:.0f} ps of the pin at {pin:.4g} s")
        if near.size:
            offsets[index] = near[0] - pin
    return offsets


def balance_point(offsets, taken, least=APERTURE_LEAST):
    """The aperture that takes as many of the transitions as the latch took, each transition counting as taken
    when its data crossing lies before the aperture.

    With the offsets sorted and n of them taken by the latch, this is the middle of the gap between the nth and
    the (n + 1)th. Where the latch's own boundary moves a little with the pattern, the early and the late
    exceptions then cancel. Fewer than least transitions on either side raise.
    """
    offsets = np.asarray(offsets, dtype=float)
    taken = np.asarray(taken, dtype=bool)
    if offsets.shape != taken.shape or not np.all(np.isfinite(offsets)):
        raise ValueError("offsets and answers must be finite and of one length")
    count = int(np.count_nonzero(taken))
    if count < least or offsets.size - count < least:
        raise RuntimeError(f"{count} transitions taken and {offsets.size - count} missed, fewer than {least}")
    ordered = np.sort(offsets)
    return float((ordered[count - 1] + ordered[count]) / 2)


def latch_value(time, output, moment, swing):
    """A latch output taken as a bit, refused when it sits near mid-rail."""
    value = float(np.interp(moment, time, output))
    if abs(value) < 0.25 * swing:
        raise RuntimeError(f"latch output {value * 1e3:.1f} mV at {moment:.4g} s is near mid-rail")
    return value > 0


def latch_answers(time, data, pins, output, reach=APERTURE_REACH):
    """Offsets of the data crossings near the pins, and whether the latch took the level after each.

    The latch's answer is its output three quarters of a period after the pin. At a pin with no data crossing
    within reach the answer must equal the data at the pin, or the latch is not read right and this raises.
    """
    swing = np.ptp(output)
    if swing < 0.1:
        raise RuntimeError(f"the latch output swings {swing:.3f} V")
    offsets = crossing_offsets(pins, measure.crossings(time, data, edge="both"), reach)
    answers = np.array([latch_value(time, output, pin + 0.75 * PERIOD, swing) for pin in pins])
    quiet = np.isnan(offsets)
    wrong = np.flatnonzero(answers[quiet] != (np.interp(pins[quiet], time, data) > 0))
    if wrong.size:
        raise RuntimeError(f"the latch answers against steady data at {pins[quiet][wrong[0]]:.4g} s")
    near = ~quiet
    after = np.interp(pins[near] + offsets[near] + lane.UI / 2, time, data) > 0
    return offsets[near], answers[near] == after


def latch_memory(time, data, pins, output, reach=APERTURE_REACH):
    """latch_answers, with whether the latch's own answer one period earlier equals the level after each
    crossing, so that taking the crossing repeats that answer."""
    offsets, taken = latch_answers(time, data, pins, output, reach)
    near = ~np.isnan(crossing_offsets(pins, measure.crossings(time, data, edge="both"), reach))
    swing = np.ptp(output)
    previous = np.array([latch_value(time, output, pin - 0.25 * PERIOD, swing) for pin in pins[near]])
    after = np.interp(pins[near] + offsets + lane.UI / 2, time, data) > 0
    return offsets, taken, previous == after


def edge_window(offsets, taken, repeats, least=WINDOW_LEAST):
    """Balance points of the transitions that would change the latch's previous answer and of those that would
    repeat it, as (change, repeat)."""
    repeats = np.asarray(repeats, dtype=bool)
    if repeats.shape != np.shape(offsets):
        raise ValueError("offsets and previous answers must be of one length")
    return tuple(balance_point(np.asarray(offsets)[part], np.asarray(taken)[part], least)
                 for part in (~repeats, repeats))


LATCHES = {"d0": ("v(xquad.si_p,xquad.si_n)", "rise", "v(d0p,d0n)"),
           "d1": ("v(xquad.si_p,xquad.si_n)", "fall", "v(d1p,d1n)"),
           "e0": ("v(xquad.sq_p,xquad.sq_n)", "rise", "v(e0p,e0n)"),
           "e1": ("v(xquad.sq_p,xquad.sq_n)", "fall", "v(e1p,e1n)")}


def read_apertures(time, waves, start, stop):
    """D and E apertures from one run, each latch pair pooled (D0 with D1, E0 with E1), over the pins from start
    to the last one whose answer can be read before stop, and the edge window (change and repeat) from the
    four latches pooled."""
    apertures, counts, pooled = {}, {}, []
    for pair in ("d", "e"):
        found = []
        for latch in (f"{pair}0", f"{pair}1"):
            pin_wave, edge, output = LATCHES[latch]
            checked = pin_crossings(time, waves[pin_wave], after=start)
            pins = checked if edge == "rise" else measure.crossings(time, waves[pin_wave], edge="fall")
            pins = pins[(pins >= start) & (pins + 0.75 * PERIOD <= stop)]
            found.append(latch_memory(time, waves["v(inp,inn)"], pins, waves[output]))
        offsets, taken, repeats = (np.concatenate(part) for part in zip(*found))
        apertures[f"{pair}0"] = balance_point(offsets, taken)
        counts[f"{pair}0"] = int(offsets.size)
        pooled.append((offsets, taken, repeats))
    offsets, taken, repeats = (np.concatenate(part) for part in zip(*pooled))

    # All four latches are one cell, so the window takes the transitions of both pairs.
    apertures["change"], apertures["repeat"] = edge_window(offsets, taken, repeats)
    counts["change"], counts["repeat"] = int(np.count_nonzero(~repeats)), int(np.count_nonzero(repeats))
    return apertures, counts


def channel_start(code, bits, ui, folder, name):
    """Initial conditions of the bench with the channel at one code, from the AVDD25 ramp. The lines, the driver
    and the front end's core start from zero as in the lane."""
    volts, currents = lane.ramp(body([(0.0, code)], data=sliding_driver(bits, ui)), folder, name, "aperture")
    volts = {node: value for node, value in volts.items() if not node.startswith("xfront.core")}
    return lane.start_state(volts, currents)


def aperture(folder, code=APERTURE_CODE):
    """D0 and E0 apertures from one run at one code: the data crossing at the quad's inputs after the latch's
    clock-pin crossing that splits the lane's PRBS7 transitions as the latch splits them. The pattern comes
    through the far-end driver and the channel as in the lane."""
    bits, ui, stop = slid_pattern()
    name = f"aperture_{code}"
    start = channel_start(code, bits, ui, folder, f"{name}_ramp")
    time, waves = transient(body([(0.0, code)], sliding_driver(bits, ui)), start, stop, folder, name)
    found, counts = read_apertures(time, waves, APERTURE_SETTLE, stop)
    return {latch: {code: found[latch]} for latch in found}, counts


def effective_instants(pin_instants, apertures, period=PERIOD):
    """Clock-pin instants plus the aperture, taken between the codes searched (around the code circle)."""
    codes = sorted(apertures)
    values = np.array([apertures[code] for code in codes])
    between = np.interp(np.arange(pi.CODES), codes, values, period=pi.CODES)
    return np.mod(np.asarray(pin_instants) + between, period)


# sampler offset

def mismatch_header(text, seed):
    """The corner's header with the kit's HBT and resistor mismatch sections and the given seed."""
    text, hbt = re.subn(r"(cornerHBT\.lib\S*\s+hbt_(?:typ|wcs|bcs))\b(?!_)", r"\1_mismatch", text)
    text, res = re.subn(r"(cornerRES\.lib\S*\s+res_(?:typ|wcs|bcs))\b(?!_)", r"\1_mismatch", text)
    if hbt != 1 or res != 1:
        raise ValueError(f"the header holds {hbt} HBT and {res} resistor sections, not one of each")
    return sim.with_seed(text, seed)


def offset_from_sweep(differential_input, output, min_output=0.05):
    """Input voltage at which the latch output crosses zero, from a DC sweep of the differential input.

    The output must cross zero exactly once and reach min_output of either sign at the ends of the sweep.
    """
    differential_input = measure._samples(differential_input, "input")
    output = measure._samples(output, "output")
    if differential_input.size != output.size or differential_input.size < 3:
        raise ValueError(f"{differential_input.size} inputs against {output.size} outputs")
    if np.any(np.diff(differential_input) <= 0):
        raise ValueError("the input does not rise through the sweep")
    if min(abs(output[0]), abs(output[-1])) < min_output or np.sign(output[0]) == np.sign(output[-1]):
        raise ValueError(f"the output runs from {output[0]:.3f} V to {output[-1]:.3f} V, not across zero")
    signs = np.sign(output)
    changes = np.flatnonzero(signs[:-1] != signs[1:])
    if changes.size != 1:
        raise ValueError(f"the output changes sign {changes.size} times")
    k = changes[0]
    fraction = output[k] / (output[k] - output[k + 1])
    return float(differential_input[k] + fraction * (differential_input[k + 1] - differential_input[k]))


def offset_deck(common_mode):
    """D0's master latch held transparent by its own clock follower, the slave behind it, input swept."""
    low, high = common_mode - OFFSET_SPAN / 2, common_mode + OFFSET_SPAN / 2
    return f"""
vavdd avdd 0 dc {{vdd}}
iref avdd iref dc 100u
xbias iref vbias avdd 0 bias

* clock parked in track through the follower
vclk_p sclk_p 0 dc {{vdd-0.3}}
vclk_n sclk_n 0 dc {{vdd}}
rclk_p sclk_p bi_p 150
rclk_n sclk_n bi_n 150
xfollower bi_p bi_n si_p si_n avdd 0 vbias clock_follower units=3

* data swept on one side
vin_p sin_p 0 dc {common_mode:.6g}
vin_n sin_n 0 dc {common_mode:.6g}
rin_p sin_p inp 60
rin_n sin_n inn 60
xmaster inp inn si_n si_p mp mn avdd 0 vbias cml_latch units=4 rl=1.9u
xslave mp mn si_p si_n qp qn avdd 0 vbias cml_latch units=4 rl=1.9u

.control
set wr_singlescale
set wr_vecnames
dc vin_p {low:.6g} {high:.6g} {OFFSET_STEP:.6g}
wrdata offset.txt v(inp,inn) v(mp,mn)
.endc
"""


def sampler_offsets(folder, common_mode, seeds=OFFSET_SEEDS):
    """Untrimmed D0 input offset in volts for each seed of the kit's mismatch sections.

    The same deck without mismatch must balance within NOMINAL_OFFSET, and the samples must differ, or the
    mismatch sections were not switched on.
    """
    header, _ = sim.header_and_cells(folder)
    nominal_folder = folder / "nominal"
    nominal_folder.mkdir(parents=True, exist_ok=True)
    sim.run(offset_deck(common_mode), nominal_folder, "offset")
    _, waves = sim.read_waves(nominal_folder / "offset.txt", ["v(inp,inn)", "v(mp,mn)"])
    nominal = offset_from_sweep(waves["v(inp,inn)"], waves["v(mp,mn)"])
    if abs(nominal) > NOMINAL_OFFSET:
        raise RuntimeError(f"the latch without mismatch is off balance by {nominal * 1e3:.3f} mV")
    offsets = []
    for seed in seeds:
        run_folder = folder / f"seed_{seed}"
        run_folder.mkdir(parents=True, exist_ok=True)
        moved = run_folder / "mismatch_header.spice"
        moved.write_text(mismatch_header(header.read_text(), seed))
        sim.run(offset_deck(common_mode), run_folder, "offset", header=moved)
        _, waves = sim.read_waves(run_folder / "offset.txt", ["v(inp,inn)", "v(mp,mn)"])
        offsets.append(offset_from_sweep(waves["v(inp,inn)"], waves["v(mp,mn)"]))
    if len(offsets) > 1 and np.ptp(offsets) < NOMINAL_OFFSET:
        raise RuntimeError("every mismatch sample gives the same offset")
    return np.array(offsets)


# corner file

KEYS = ("corner", "source", "ctle", "d0_instant_ps", "e0_instant_ps", "aperture_ps", "edge_window_ps", "offset_mv",
        "offset_seeds", "supply_jitter_pp_ps")


def corner_inputs(corner, frequency, response, d0_instant, e0_instant, apertures, edge_window, offsets, seeds,
                  supply_jitter_pp_ps=None):
    """The corner's model inputs in the shared layout, checked. Times in seconds and volts in, ps and mV out."""
    frequency = measure._samples(frequency, "frequency")
    response = np.asarray(response, dtype=complex)
    if response.shape != frequency.shape or not np.all(np.isfinite(response)):
        raise ValueError("the CTLE response does not match its frequencies")
    if frequency[0] > 10e6 * 1.001 or frequency[-1] < 40e9 * 0.999:
        raise ValueError(f"the CTLE sweep runs from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    if frequency.size < 20 * np.log10(frequency[-1] / frequency[0]):
        raise ValueError(f"{frequency.size} CTLE points are fewer than 20 a decade")
    curves = {}
    for name, values in (("d0", d0_instant), ("e0", e0_instant)):
        values = measure._samples(values, name)
        if values.size != pi.CODES or np.any(values < 0) or np.any(values >= PERIOD):
            raise ValueError(f"{name} needs {pi.CODES} instants in [0, 125 ps)")
        curves[name] = [round(float(value) * 1e12, 4) for value in values]
    window = measure._samples(edge_window, "edge window")
    if window.size != 2 or np.any(np.abs(window) >= lane.UI / 2):
        raise ValueError(f"the edge window {window} is not a change and a repeat instant within half a UI")
    offsets = measure._samples(offsets, "offsets")
    if len(seeds) != offsets.size:
        raise ValueError(f"{offsets.size} offsets against {len(seeds)} seeds")
    if supply_jitter_pp_ps is not None:
        supply_jitter_pp_ps = float(measure._number(supply_jitter_pp_ps, "supply jitter"))
    return {"corner": corner, "source": "schematic",
            "ctle": {"frequency_hz": [float(value) for value in frequency],
                     "gain_real": [float(value) for value in response.real],
                     "gain_imag": [float(value) for value in response.imag]},
            "d0_instant_ps": curves["d0"], "e0_instant_ps": curves["e0"],
            "aperture_ps": {str(code): round(float(value) * 1e12, 4) for code, value in sorted(apertures.items())},
            "edge_window_ps": {name: round(float(value) * 1e12, 4)
                               for name, value in zip(("change", "repeat"), window)},
            "offset_mv": [round(float(value) * 1e3, 4) for value in offsets],
            "offset_seeds": [int(seed) for seed in seeds],
            "supply_jitter_pp_ps": supply_jitter_pp_ps}


# whole run

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ctle_part(folder, report=print):
    """CTLE response and the quad's input level, with their figures and CPU seconds."""
    used = cpu_seconds()
    frequency, response, common_mode = ctle_ac.ctle_response(folder)
    figures = ctle_ac.ac_figures(frequency, response)
    report(f"ctle_dc_gain_db = {figures['dc_gain_db']:.2f}")
    report(f"ctle_boost_8ghz_db = {figures['boost_db']:.2f}")
    report(f"quad_input_level_v = {common_mode:.3f}")
    report(f"ctle_cpu_s = {cpu_seconds() - used:.0f}")
    return frequency, response, common_mode


def offset_part(folder, common_mode, report=print):
    """Sampler offsets of the mismatch seeds, with their figures and CPU seconds."""
    used = cpu_seconds()
    offsets = sampler_offsets(folder, common_mode)
    report(f"offset_samples = {offsets.size}")
    report(f"offset_mean_mv = {1e3 * np.mean(offsets):.3f}")
    report(f"offset_sigma_mv = {1e3 * np.std(offsets, ddof=1):.3f}")
    report(f"offset_worst_mv = {1e3 * np.max(np.abs(offsets)):.3f}")
    report(f"offset_cpu_s = {cpu_seconds() - used:.0f}")
    return offsets


def measure_corner(folder, supply_jitter_pp_ps=None, report=print):
    """Every part at the corner in the environment, each printing its figures and CPU seconds."""
    frequency, response, common_mode = ctle_part(sim.run_folder("model_inputs_ctle"), report)

    # code sweep at the latch clock pins
    used = cpu_seconds()
    start = start_state(WARMUP_CODES[0], common_mode, folder, "ramp")
    report(f"ramp_cpu_s = {cpu_seconds() - used:.0f}")
    used = cpu_seconds()
    found, hold = code_sweep(folder, start, common_mode)
    pins = {latch: found[latch][0] for latch in found}
    for latch in ("d0", "e0"):
        steps = measure.pi_steps(pins[latch] * 1e12)
        report(f"{latch}_pin_monotonic = {steps.monotonic}")
        report(f"{latch}_pin_max_step_ps = {steps.max_step_ps:.3f}")
        report(f"{latch}_pin_inl_ps = {steps.inl_ps:.3f}")
        report(f"{latch}_pin_drift_ps = {1e12 * np.max(np.abs(found[latch][1])):.3f}")
    report(f"sweep_hold_cycles = {hold}")
    report(f"sweep_cpu_s = {cpu_seconds() - used:.0f}")

    # aperture at one code
    used = cpu_seconds()
    apertures, counts = aperture(folder)
    for latch in ("d0", "e0"):
        report(f"{latch}_aperture_ps = {apertures[latch][APERTURE_CODE] * 1e12:.3f}")
        report(f"{latch}_aperture_transitions = {counts[latch]}")
    for side in ("change", "repeat"):
        after_e0 = apertures[side][APERTURE_CODE] - apertures["e0"][APERTURE_CODE]
        report(f"edge_window_{side}_ps = {after_e0 * 1e12:.3f}")
        report(f"edge_window_{side}_transitions = {counts[side]}")
    report(f"aperture_code = {APERTURE_CODE}")
    report(f"aperture_cpu_s = {cpu_seconds() - used:.0f}")
    d0_instant = effective_instants(pins["d0"], apertures["d0"])
    e0_instant = effective_instants(pins["e0"], apertures["e0"])

    offsets = offset_part(sim.run_folder("model_inputs_offset"), common_mode, report)

    # the edge window around the E instants, from E's own aperture
    window = [apertures[side][APERTURE_CODE] - apertures["e0"][APERTURE_CODE] for side in ("change", "repeat")]
    return corner_inputs(sim.corner_name(), frequency, response, d0_instant, e0_instant, apertures["d0"], window,
                         offsets, OFFSET_SEEDS, supply_jitter_pp_ps), {"pins": pins, "apertures": apertures}


def write(inputs, path):
    if set(inputs) != set(KEYS):
        raise ValueError(f"model inputs hold {sorted(inputs)}, not {sorted(KEYS)}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(inputs, indent=1) + "\n")


def main():
    parser = argparse.ArgumentParser(description="transistor inputs of the lane model at one corner")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--out", required=True)
    parser.add_argument("--supply-jitter-pp-ps", type=float, default=None)
    arguments = parser.parse_args()
    if arguments.corner:
        os.environ["LEYTRA_CORNER"] = arguments.corner
    folder = sim.run_folder("model_inputs")
    inputs, parts = measure_corner(folder, arguments.supply_jitter_pp_ps)
    write(inputs, arguments.out)
    curves = {latch: [float(value) * 1e12 for value in parts["pins"][latch]] for latch in parts["pins"]}
    (folder / "pin_curves_ps.json").write_text(json.dumps(curves) + "\n")
    print(f"model_inputs_cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
