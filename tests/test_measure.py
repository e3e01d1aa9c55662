from pathlib import Path

import numpy as np
import pytest

from leytra import measure

CASES = Path(__file__).resolve().parent / "cases"
UI = 62.5e-12
STEP = 0.5e-12


def case(name):
    lines = [line for line in (CASES / name).read_text().split("\n") if line and not line.startswith("#")]
    return lines[0]


PRBS7 = np.array([int(bit) for bit in case("measure_prbs7.txt")], dtype=np.int8)
BIT_MAP = [int(position) for position in case("measure_bit_map.txt").split()]


def repeated(pattern, start, count):
    return pattern[(np.arange(count) + start) % pattern.size]


def nrz(levels, delays=None, rise=15e-12):
    """Piecewise-linear NRZ: one level a bit, a ramp of the given rise time at every bit boundary."""
    levels = np.asarray(levels, dtype=float)
    delays = np.zeros(levels.size) if delays is None else delays
    knots_time, knots_volts = [0.0], [levels[0]]
    for bit in range(1, levels.size):
        boundary = bit * UI + delays[bit]
        knots_time += [boundary - rise / 2, boundary + rise / 2]
        knots_volts += [levels[bit - 1], levels[bit]]
    knots_time.append(levels.size * UI)
    knots_volts.append(levels[-1])
    time = np.arange(0.0, levels.size * UI, STEP)
    return time, np.interp(time, knots_time, knots_volts)


def late_pairs(bits, delay):
    """Delays every other pair of transitions, so that both rising and falling edges come early and late."""
    delays = np.zeros(bits.size)
    transitions = np.flatnonzero(np.diff(bits)) + 1
    delays[transitions[(np.arange(transitions.size) // 2) % 2 == 1]] = delay
    return delays


# alignment and compare

def test_align_finds_lag_and_counts_errors():
    received = repeated(PRBS7, 40, 300)
    assert measure.align(received, PRBS7) == (40, 0, 300)
    received[[5, 77, 200]] ^= 1
    assert measure.align(received, PRBS7) == (40, 3, 300)
    assert measure.compare(received, PRBS7, 40) == 3
    assert measure.compare(received, PRBS7, 41) > 100


def test_align_reports_inversion_as_errors():
    lag, errors, compared = measure.align(1 - repeated(PRBS7, 0, 127), PRBS7)
    assert (errors, compared) == (63, 127)


def test_align_rejects_short_or_garbled_streams():
    with pytest.raises(ValueError):
        measure.align(PRBS7[:100], PRBS7)
    with pytest.raises(ValueError):
        measure.align(np.append(PRBS7, 2), PRBS7)
    with pytest.raises(ValueError):
        measure.align(np.append(PRBS7, np.nan), PRBS7)
    with pytest.raises(ValueError):
        measure.align([], PRBS7)
    with pytest.raises(ValueError):
        measure.align(None, PRBS7)


def test_lines_assemble_through_bit_map():
    stream = repeated(PRBS7, 93, 16 * 20)
    lines = np.empty((16, 20), dtype=np.int8)
    for line, position in enumerate(BIT_MAP):
        lines[line] = stream[position::16]
    assert np.array_equal(measure.assemble(lines, BIT_MAP), stream)
    assert measure.align_lines(lines, BIT_MAP, PRBS7) == (93, 0, 320)

    # the map read the other way round (position to line) must not pass
    inverse = [BIT_MAP.index(position) for position in range(16)]
    assert measure.align_lines(lines, inverse, PRBS7)[1] > 50

    volts = np.where(lines == 1, 1.2, 0.0)
    volts[3, 7] = 0.1
    assert measure.align_lines(volts, BIT_MAP, PRBS7, threshold=0.6) == (93, 1, 320)


def test_lines_reject_bad_map_or_shape():
    lines = np.zeros((16, 20), dtype=np.int8)
    with pytest.raises(ValueError):
        measure.assemble(lines[:15], BIT_MAP)
    with pytest.raises(ValueError):
        measure.assemble(lines, BIT_MAP[:-1] + [3])
    with pytest.raises(ValueError):
        measure.assemble(lines[0], BIT_MAP)
    with pytest.raises(ValueError):
        measure.assemble(lines, None)
    with pytest.raises(ValueError):
        measure.assemble(np.full((16, 20), np.nan), BIT_MAP, threshold=0.6)


# crossings and phase

def test_crossings_of_differential_clock():
    period = 125e-12
    time = np.arange(0, 1e-9, STEP)
    vp = 1.0 + 0.15 * np.sin(2 * np.pi * (time - 10e-12) / period)
    vn = 1.0 - 0.15 * np.sin(2 * np.pi * (time - 10e-12) / period)
    rising = measure.crossings(time, vp, vn, edge="rise")
    falling = measure.crossings(time, vp, vn, edge="fall")
    assert np.allclose(rising, 10e-12 + period * np.arange(8), atol=1e-14)
    assert np.allclose(falling, 10e-12 + period * (np.arange(8) + 0.5), atol=1e-14)
    assert measure.crossings(time, vp, vn, edge="both").size == 16

    # an offset level moves rising edges later and falling edges earlier
    shifted = measure.crossings(time, vp, vn, edge="rise", level=0.3 * np.sin(np.pi / 6))
    assert np.allclose(shifted - rising, period / 12, atol=2e-14)


def test_crossings_reject_bad_input():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(ValueError):
        measure.crossings(time, np.zeros(time.size), edge="rise")
    with pytest.raises(ValueError):
        measure.crossings(time, np.sin(time * 1e11), edge="up")
    with pytest.raises(ValueError):
        measure.crossings(time, np.sin(time * 1e11), np.zeros(3))
    with pytest.raises(ValueError):
        measure.crossings(time[::-1], np.sin(time * 1e11))


def test_phase_of_one_clock_against_another():
    period = 125e-12
    reference = np.arange(10) * period + 3e-12
    quadrature = reference + 31.25e-12
    assert measure.phase(quadrature, reference, period) == pytest.approx(31.25e-12, abs=1e-16)
    assert measure.phase(reference, quadrature, period) == pytest.approx(93.75e-12, abs=1e-16)

    # phases that straddle the wrap average near it, not half a period away
    wobbling = reference + 122e-12 + np.where(np.arange(10) % 2, 5e-12, -5e-12)
    assert measure.phase(wobbling, reference, period) == pytest.approx(122e-12, abs=1e-16)
    with pytest.raises(ValueError):
        measure.phase(reference[:2], reference[5:], period)


# eye

def test_eye_of_two_levels_with_late_edges():
    bits = repeated(PRBS7, 40, 381)
    time, volts = nrz(np.where(bits == 1, 0.1, -0.1), late_pairs(bits, 10e-12))
    result = measure.eye(time, volts, settle=4 * UI, reference=0.0)
    assert result.height_mv == pytest.approx(200, abs=0.5)
    assert result.width_ui == pytest.approx(1 - 10 / 62.5, abs=0.005)
    assert result.centre_phase_ui == pytest.approx((10 + 62.5) / 2 / 62.5, abs=0.005)
    assert result.bits == 376

    later = measure.eye(time, volts, settle=4 * UI, reference=20e-12)
    assert later.centre_phase_ui == pytest.approx((36.25 - 20) / 62.5, abs=0.005)
    assert measure.eye(time, volts, settle=4 * UI, sent=PRBS7).height_mv == pytest.approx(200, abs=0.5)


def test_eye_width_at_a_threshold():
    bits = repeated(PRBS7, 0, 300)
    time, volts = nrz(np.where(bits == 1, 0.1, -0.1), late_pairs(bits, 10e-12))

    # every trace ramps at 2A per rise time, so a level of 0.05 V moves the rising and falling crossings apart
    result = measure.eye(time, volts, width_at=0.05)
    assert result.width_ui == pytest.approx((62.5 - 10 - 2 * 0.25 * 15) / 62.5, abs=0.005)


@pytest.mark.parametrize("worst", [30, 250])
@pytest.mark.parametrize("side", [1, 0])
def test_eye_height_follows_the_worst_trace(worst, side):
    bits = repeated(PRBS7, 7, 300)
    levels = np.where(bits == 1, 0.1, -0.1)
    others = np.flatnonzero(bits == side)
    levels[others[others > worst][0]] *= 0.6
    levels[others[others > 150][0]] *= 0.8
    time, volts = nrz(levels)
    assert measure.eye(time, volts).height_mv == pytest.approx(160, abs=0.5)


def test_eye_with_sent_bits_sees_a_wrong_bit():
    bits = repeated(PRBS7, 0, 300)
    levels = np.where(bits == 1, 0.1, -0.1)
    isolated = np.flatnonzero((bits[1:-1] == 1) & (bits[:-2] == 0) & (bits[2:] == 0)) + 1
    levels[isolated[5]] = -0.05
    time, volts = nrz(levels)
    assert measure.eye(time, volts).height_mv == pytest.approx(150, abs=0.5)
    checked = measure.eye(time, volts, sent=PRBS7)
    assert checked.height_mv == pytest.approx(50, abs=0.5)
    assert measure.eye(time, volts, sent=PRBS7, width_at=0.0).width_ui == 0.0


def test_eye_with_sent_bits_closes_on_inversion():
    bits = repeated(PRBS7, 0, 300)
    time, volts = nrz(np.where(bits == 1, -0.1, 0.1))
    assert measure.eye(time, volts).height_mv > 150
    assert measure.eye(time, volts, sent=PRBS7).height_mv < -150


def test_eye_skips_settling():
    bits = repeated(PRBS7, 0, 300)
    levels = np.where(bits == 1, 0.1, -0.1)
    levels[:20] *= 0.3
    time, volts = nrz(levels)
    assert measure.eye(time, volts, settle=21 * UI).height_mv == pytest.approx(200, abs=0.5)
    assert measure.eye(time, volts).height_mv == pytest.approx(60, abs=0.5)


def test_eye_rejects_bad_waveforms():
    bits = repeated(PRBS7, 0, 300)
    time, volts = nrz(np.where(bits == 1, 0.1, -0.1))
    with pytest.raises(ValueError):
        measure.eye(time[::200], volts[::200])
    with pytest.raises(ValueError):
        measure.eye(time, volts[:-1])
    with pytest.raises(ValueError):
        measure.eye(time, np.where(time > 5e-9, np.nan, volts))
    with pytest.raises(ValueError):
        measure.eye(time, np.full(time.size, 0.1))
    with pytest.raises(ValueError):
        measure.eye(time, volts, settle=time[-1])
    with pytest.raises(ValueError):
        measure.eye(time[:1500], volts[:1500], sent=PRBS7)


# interpolator

def test_pi_steps_find_one_doubled_step():
    steps = np.full(64, 125 / 65)
    steps[20] *= 2
    phases = np.mod(37 + np.concatenate(([0], np.cumsum(steps[:-1]))), 125)
    result = measure.pi_steps(phases)
    assert result.monotonic == 1
    assert result.max_step_ps == pytest.approx(250 / 65)
    assert result.max_step_code == 20
    assert result.min_step_ps == pytest.approx(125 / 65)


@pytest.mark.parametrize("first, second", [(3.0, 2.5), (2.5, 3.0)])
def test_pi_steps_pick_the_larger_of_two(first, second):
    steps = np.ones(64)
    steps[10], steps[50] = first, second
    scale = 125 / steps.sum()
    phases = np.concatenate(([0], np.cumsum(steps[:-1] * scale)))
    result = measure.pi_steps(phases)
    assert result.max_step_code == (10 if first > second else 50)
    assert result.max_step_ps == pytest.approx(max(first, second) * scale)


def test_pi_steps_closing_step_and_reversal():
    steps = np.full(64, 125 / 64)
    steps[63] = 4.5
    steps[:63] = (125 - 4.5) / 63
    phases = np.mod(100 + np.concatenate(([0], np.cumsum(steps[:-1]))), 125)
    result = measure.pi_steps(phases)
    assert (result.monotonic, result.max_step_code) == (1, 63)
    assert result.max_step_ps == pytest.approx(4.5)

    backwards = phases.copy()
    backwards[30], backwards[31] = phases[31], phases[30]
    reversed_result = measure.pi_steps(backwards)
    assert reversed_result.monotonic == 0
    assert reversed_result.min_step_ps < 0
    assert measure.pi_steps(phases[::-1]).monotonic == 0
    assert measure.pi_steps(np.full(64, 40.0)).monotonic == 0

    # rising steps that go twice round the period are not one interpolator
    assert measure.pi_steps(np.mod(np.arange(64) * 250 / 64, 125)).monotonic == 0


def test_pi_inl_of_a_bowed_curve():
    codes = np.arange(64)
    phases = codes * 125 / 64 + 3.0 * np.sin(2 * np.pi * codes / 64)
    assert measure.pi_steps(phases).inl_ps == pytest.approx(3.0, abs=0.01)


def test_pi_steps_reject_garbled_input():
    with pytest.raises(ValueError):
        measure.pi_steps([1.0])
    with pytest.raises(ValueError):
        measure.pi_steps(np.append(np.arange(63.0), np.nan))
    with pytest.raises(ValueError):
        measure.pi_steps(None)


def test_step_excursion_inside_and_outside():
    times = np.arange(50) * 1e-9
    clean = np.linspace(10.0, 12.0, 50)
    assert measure.step_excursion(times, clean, 10.0, 12.0) == (1, 0.0, 0.0)

    glitched = clean.copy()
    glitched[20] = 30.0
    result = measure.step_excursion(times, glitched, 10.0, 12.0)
    assert (result.within, result.time) == (0, 20e-9)
    assert result.excursion_ps == pytest.approx(18.0)

    small = clean.copy()
    small[20] = 12.3
    assert measure.step_excursion(times, small, 10.0, 12.0, tolerance=0.5).within == 1
    assert measure.step_excursion(times, small, 10.0, 12.0, tolerance=0.2).within == 0


@pytest.mark.parametrize("early, late", [(-3.0, 5.0), (-5.0, 3.0)])
def test_step_excursion_picks_the_larger_side(early, late):
    times = np.arange(40) * 1e-9
    trace = np.linspace(20.0, 28.0, 40)
    trace[5] = 20.0 + early
    trace[30] = 28.0 + late
    result = measure.step_excursion(times, trace, 20.0, 28.0)
    assert result.excursion_ps == pytest.approx(max(-early, late))
    assert result.time == pytest.approx(5e-9 if -early > late else 30e-9)


def test_step_excursion_across_the_wrap():
    times = np.arange(30) * 1e-9
    forward = np.mod(np.linspace(123.5, 125.5, 30), 125)
    assert measure.step_excursion(times, forward, 123.5, 0.5) == (1, 0.0, 0.0)

    # the long way round passes every code of the period
    backward = np.linspace(123.5, 0.5, 30)
    result = measure.step_excursion(times, backward, 123.5, 0.5)
    assert (result.within, result.time) == (0, 29e-9)
    assert result.excursion_ps == pytest.approx(123.0)


def test_step_excursion_rejects_garbled_input():
    with pytest.raises(ValueError):
        measure.step_excursion(np.arange(3.0), [1.0, 2.0], 1.0, 2.0)
    with pytest.raises(ValueError):
        measure.step_excursion(np.arange(3.0), [1.0, np.nan, 2.0], 1.0, 2.0)
    with pytest.raises(ValueError):
        measure.step_excursion(np.arange(3.0), [1.0, 1.5, 2.0], None, 2.0)


# capture point

@pytest.mark.parametrize("new_before", [True, False])
def test_capture_point_brackets_the_change(new_before):
    steps = np.arange(0, 40e-12, 1e-12)
    captured = (steps < 17.3e-12) if new_before else (steps > 17.3e-12)
    order = np.random.default_rng(5).permutation(steps.size)
    result = measure.capture_point(steps[order], captured[order].astype(int))
    assert result.instant == pytest.approx(17.5e-12)
    assert (result.before, result.after) == pytest.approx((17e-12, 18e-12))


def test_capture_point_needs_one_change():
    steps = np.arange(10) * 1e-12
    with pytest.raises(ValueError):
        measure.capture_point(steps, np.zeros(10, dtype=int))
    with pytest.raises(ValueError):
        measure.capture_point(steps, [0, 0, 1, 1, 0, 0, 1, 1, 1, 1])
    with pytest.raises(ValueError):
        measure.capture_point(steps, [0, 0, 0.5, 1, 1, 1, 1, 1, 1, 1])
    with pytest.raises(ValueError):
        measure.capture_point(steps[:9], np.arange(10) > 4)


# votes

def vote_case(early_count, late_count):
    data = repeated(PRBS7, 0, 128)
    edges = data[:-1].copy()
    transitions = np.flatnonzero(data[:-1] != data[1:])
    late = transitions[early_count:early_count + late_count]
    edges[late] = data[late + 1]
    return data, edges, transitions


def test_votes_count_early_and_late():
    data, edges, transitions = vote_case(30, 10)
    result = measure.votes(data, edges)
    assert (result.early, result.late, result.slips) == (transitions.size - 10, 10, 0)

    early_only, _, _ = measure.votes(data, data[:-1])[:3]
    assert early_only == transitions.size
    late_only = measure.votes(data, data[1:])
    assert (late_only.late, late_only.balance) == (transitions.size, -1.0)


@pytest.mark.parametrize("swap", [False, True])
def test_vote_balance_sign(swap):
    data = np.append(np.tile([0, 1], 40), 0)
    edges = np.where(np.arange(80) < 60, data[:-1], data[1:])
    if swap:
        edges = np.where(np.arange(80) < 60, data[1:], data[:-1])
    result = measure.votes(data, edges)
    assert result.balance == pytest.approx(-0.5 if swap else 0.5)


def test_votes_count_slips():
    data, edges, transitions = vote_case(0, 0)
    steady = np.setdiff1d(np.arange(127), transitions)[[3, 17, 40]]
    edges[steady] ^= 1
    result = measure.votes(data, np.append(edges, 1))
    assert result.slips == 3
    assert result.early == transitions.size


def test_votes_reject_garbled_input():
    data, edges, _ = vote_case(5, 5)
    with pytest.raises(ValueError):
        measure.votes(data, edges[:-3])
    with pytest.raises(ValueError):
        measure.votes(data, np.where(edges == 1, 2, 0))
    with pytest.raises(ValueError):
        measure.votes(np.zeros(20), np.zeros(19))
    with pytest.raises(ValueError):
        measure.votes(None, edges)
