import importlib.util
from pathlib import Path

import numpy as np
import pytest

from leytra import measure
from leytra.pi import (code_controls, slice_controls, smallest_swing, state_controls, state_slice_controls, walk,
                       write_window)


def therm(count):
    return tuple([1] * count + [0] * (16 - count))


@pytest.mark.parametrize("code, units, gray", [
    (0, 0, (0, 0)), (15, 15, (0, 0)),
    (16, 16, (1, 0)), (31, 1, (1, 0)),
    (32, 0, (1, 1)), (47, 15, (1, 1)),
    (48, 16, (0, 1)), (63, 1, (0, 1)),
])
def test_known_codes(code, units, gray):
    assert code_controls(code) == (therm(units), gray)


def test_polarity_flips_only_without_units():
    for code in range(64):
        (old_therm, old_gray), (new_therm, new_gray) = code_controls(code), code_controls(code + 1)
        units_on_b = (sum(old_therm), sum(new_therm))
        if old_gray[0] != new_gray[0]:
            assert 16 in units_on_b
        if old_gray[1] != new_gray[1]:
            assert 0 in units_on_b
        assert abs(units_on_b[1] - units_on_b[0]) == 1


def test_q_slice_runs_sixteen_codes_later():
    assert slice_controls(63) == (code_controls(63), code_controls(15))
    assert slice_controls(20)[1] == (therm(4), (1, 1))


@pytest.mark.parametrize("bad", [None, "3", 2.0, True])
def test_rejects_non_integer_codes(bad):
    with pytest.raises(TypeError):
        code_controls(bad)


# static-phase measurement of the pi bench

def bench():
    path = Path(__file__).resolve().parent.parent / "benches/pi.py"
    spec = importlib.util.spec_from_file_location("pi_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


PERIOD = 125e-12


def held_code(phases, start=1e-9):
    """Output edges of a code held len(phases) periods from start, with their phases and the load's window."""
    phases = np.asarray(phases) * 1e-12
    edges = start + np.arange(len(phases)) * PERIOD + np.unwrap(phases, period=PERIOD)
    return edges, phases, start, start + len(phases) * PERIOD


def test_static_phase_is_the_mean_of_the_last_edges():
    edges, phases, begin, end = held_code([80.0, 50.0, 30.0, 31.0, 29.0])
    assert bench().static_phase(edges, phases, begin, end) * 1e12 == pytest.approx(30.0, abs=1e-6)


def test_static_phase_wraps_across_the_period():
    edges, phases, begin, end = held_code([10.0, 124.9, 124.8, 0.4])
    value = bench().static_phase(edges, phases, begin, end) * 1e12
    assert min(value, 125.0 - value) == pytest.approx(0.1, abs=1e-6)


def test_static_phase_ignores_edges_after_the_load():
    edges, phases, begin, end = held_code([80.0, 50.0, 30.0, 31.0, 29.0, 70.0, 70.0])
    end -= 2 * PERIOD
    assert bench().static_phase(edges, phases, begin, end) * 1e12 == pytest.approx(30.0, abs=1e-6)


@pytest.mark.parametrize("last", [[30.0, 30.3], [30.3, 30.0]])
def test_drift_is_the_last_move_in_either_direction(last):
    edges, phases, begin, end = held_code([60.0, 45.0] + last)
    assert bench().drift(edges, phases, begin, end) * 1e12 == pytest.approx(0.3, abs=1e-6)


def test_drift_across_the_wrap_is_small():
    edges, phases, begin, end = held_code([60.0, 10.0, 124.95, 0.05])
    assert bench().drift(edges, phases, begin, end) * 1e12 == pytest.approx(0.1, abs=1e-6)


def test_a_code_without_its_edges_fails():
    edges, phases, begin, end = held_code([80.0, 50.0, 30.0, 31.0, 29.0])
    with pytest.raises(RuntimeError):
        bench().static_phase(edges[:2], phases[:2], begin, end)


def test_a_load_missing_an_edge_in_the_middle_fails():
    edges, phases, begin, end = held_code([80.0, 50.0, 30.0, 31.0, 29.0, 30.0])
    keep = np.array([True, False, True, False, True, True])
    with pytest.raises(RuntimeError):
        bench().static_phase(edges[keep], phases[keep], begin, end)


def test_a_load_with_a_doubled_edge_fails():
    edges, phases, begin, end = held_code([80.0, 50.0, 30.0, 31.0, 29.0])
    edges = np.sort(np.append(edges, edges[3] + 20e-12))
    phases = np.append(phases, 51e-12)
    with pytest.raises(RuntimeError):
        bench().drift(edges, phases, begin, end)


# register loads as the logic sequences them

@pytest.mark.parametrize("state, units, gray", [
    ((16, 0), 16, (0, 0)), ((16, 1), 16, (1, 0)), ((0, 3), 0, (0, 1)), ((0, 0), 0, (0, 0)),
    ((32, 1), 0, (1, 0)), ((48, 2), 16, (1, 1)), ((20, 1), 12, (1, 0)),
])
def test_known_states(state, units, gray):
    assert state_controls(*state) == (therm(units), gray)


@pytest.mark.parametrize("state", [(20, 0), (15, 1), (0, 1), (16, 2), (5, 4), (5, -1)])
def test_a_code_outside_its_quadrant_fails(state):
    with pytest.raises(ValueError):
        state_controls(*state)


def test_q_slice_state_is_a_quadrant_later():
    assert state_slice_controls(16, 0)[1] == state_controls(32, 1)
    assert state_slice_controls(0, 3)[1] == state_controls(16, 0)


@pytest.mark.parametrize("start, end, loads", [
    (15, 16, [(16, 0), (16, 1)]),
    (13, 17, [(16, 0), (16, 1), (17, 1)]),
    (63, 0, [(0, 3), (0, 0)]),
    (12, 16, [(16, 0), (16, 1)]),
    (8, 40, [(12, 0), (16, 0), (16, 1), (20, 1), (24, 1), (28, 1), (32, 1), (32, 2), (36, 2), (40, 2)]),
    (17, 13, [(16, 1), (16, 0), (13, 0)]),
    (20, 24, [(24, 1)]),
    (5, 5, []),
])
def test_walks_as_the_logic_sequences_them(start, end, loads):
    assert walk(start, end) == loads


@pytest.mark.parametrize("start", range(0, 64, 3))
@pytest.mark.parametrize("end", range(1, 64, 5))
def test_every_load_moves_little_and_flips_only_empty_mixers(start, end):
    state = (start, start // 16)
    for load in walk(start, end):
        (old_therm, old_gray), (new_therm, new_gray) = state_controls(*state), state_controls(*load)
        moved = abs(sum(new_therm) - sum(old_therm))
        assert moved <= 4
        if old_gray != new_gray:
            assert moved == 0
            if old_gray[0] != new_gray[0]:
                assert sum(new_therm) == 16
            if old_gray[1] != new_gray[1]:
                assert sum(new_therm) == 0
        state = load
    assert state == (end, end // 16)


# write pulse window

def pulses(edges, windows, step=1e-12, stop=None):
    stop = stop or edges[-1] + 1e-9
    time = np.arange(0.0, stop, step)
    wclk = np.zeros_like(time)
    write = np.zeros_like(time)
    for edge in edges:
        wclk[(time >= edge) & (time < edge + 0.6e-9)] = 1.2
    for edge, (opening, closing) in zip(edges, windows):
        write[(time >= edge + opening) & (time < edge + closing)] = 1.2
    return time, wclk, write


@pytest.mark.parametrize("windows", [
    [(100e-12, 350e-12), (150e-12, 420e-12), (120e-12, 300e-12)],
    [(150e-12, 300e-12), (120e-12, 350e-12), (100e-12, 420e-12)],
])
def test_write_window_finds_every_pulse(windows):
    time, wclk, write = pulses([1e-9, 2e-9, 3e-9], windows)
    openings, closings = write_window(time, wclk, write, 0.6)
    assert openings == pytest.approx([window[0] for window in windows], abs=1.5e-12)
    assert closings == pytest.approx([window[1] for window in windows], abs=1.5e-12)
    assert min(openings) == pytest.approx(100e-12, abs=1.5e-12)
    assert max(closings) == pytest.approx(420e-12, abs=1.5e-12)


def test_a_missing_write_pulse_fails():
    time, wclk, write = pulses([1e-9, 2e-9, 3e-9], [(100e-12, 350e-12), (100e-12, 350e-12)])
    with pytest.raises(ValueError):
        write_window(time, wclk, write, 0.6)


def test_a_pulse_before_its_edge_fails():
    time, wclk, write = pulses([1e-9, 2e-9], [(100e-12, 350e-12), (-200e-12, 350e-12)])
    with pytest.raises(ValueError):
        write_window(time, wclk, write, 0.6)


# output swing

@pytest.mark.parametrize("amplitudes", [(0.2, 0.1), (0.1, 0.2)])
def test_smallest_swing_is_peak_to_peak_of_the_weaker_window(amplitudes):
    time = np.arange(0.0, 2e-9, 0.5e-12)
    volts = np.where(time < 1e-9, amplitudes[0], amplitudes[1]) * np.sin(2 * np.pi * 8e9 * time)
    swing = smallest_swing(time, volts, [(0.5e-9, 0.75e-9), (1.5e-9, 1.75e-9)])
    assert swing == pytest.approx(0.2, abs=2e-3)


def test_a_window_without_a_clock_fails():
    time = np.arange(0.0, 2e-9, 0.5e-12)
    volts = np.where(time < 1e-9, 0.2 * np.sin(2 * np.pi * 8e9 * time), 0.15)
    with pytest.raises(ValueError):
        smallest_swing(time, volts, [(0.5e-9, 0.75e-9), (1.5e-9, 1.75e-9)])


# step excursion

def test_a_clean_step_stays_within_its_end_phases():
    times = np.arange(10.0)
    trace = np.array([30.0, 30.0, 30.5, 31.2, 31.9, 32.0, 32.0, 32.0, 32.0, 32.0])
    result = measure.step_excursion(times, trace, 30.0, 32.0)
    assert result.within == 1
    assert result.excursion_ps == pytest.approx(0.0)


@pytest.mark.parametrize("trace, expected, when", [
    ([30.0, 31.0, 39.8, 32.0, 32.0], 7.8, 2.0),
    ([30.0, 28.5, 31.0, 32.0, 32.0], 1.5, 1.0),
])
def test_a_step_that_passes_a_distant_code_is_flagged(trace, expected, when):
    result = measure.step_excursion(np.arange(5.0), np.array(trace), 30.0, 32.0)
    assert result.within == 0
    assert result.excursion_ps == pytest.approx(expected)
    assert result.time == when


def test_step_across_the_wrap():
    trace = np.array([123.5, 124.5, 0.8, 1.0, 1.0])
    result = measure.step_excursion(np.arange(5.0), trace, 123.5, 1.0)
    assert result.excursion_ps == pytest.approx(0.0)


def test_a_half_period_walk_needs_its_direction():
    # 8 to 40 moves 64 ps here, more than half the period, so the nearest end would be the wrong way round.
    trace = np.mod(10.0 + np.linspace(0.0, 64.0, 33), 125.0)
    upward = measure.step_excursion(np.arange(33.0), trace, 10.0, 74.0, direction=1)
    assert upward.within == 1 and upward.excursion_ps == pytest.approx(0.0)
    nearest = measure.step_excursion(np.arange(33.0), trace, 10.0, 74.0)
    assert nearest.within == 0
    downward = measure.step_excursion(np.arange(33.0), trace[::-1], 74.0, 10.0, direction=-1)
    assert downward.within == 1


@pytest.mark.parametrize("times, trace", [
    (np.arange(4.0), np.array([30.0, 31.0, 32.0])),
    (np.array([0.0, 2.0, 1.0]), np.array([30.0, 31.0, 32.0])),
    (np.arange(3.0), np.array([30.0, np.nan, 32.0])),
])
def test_a_garbled_trace_fails(times, trace):
    with pytest.raises(ValueError):
        measure.step_excursion(times, trace, 30.0, 32.0)


def test_step_direction_must_be_a_sign():
    with pytest.raises(ValueError):
        measure.step_excursion(np.arange(3.0), np.array([30.0, 31.0, 32.0]), 30.0, 32.0, direction=2)


# bench plans

def test_sweep_measures_every_code_on_both_slices_after_the_warm_up():
    module = bench()
    sweep = module.Sweep()
    assert sweep.first == ((64 - module.SWEEP_LAG, 3), ((80 - module.SWEEP_LAG) % 64, 0))
    assert sweep.loads[0][:2] == ((63, 3), (15, 0))
    for side, position in (("i", 0), ("q", 1)):
        assert sorted(sweep.measured[side]) == list(range(64))
        for code, index in sweep.measured[side].items():
            assert index > 0 and sweep.loads[index][position] == (code, code // 16)
    assert sweep.measured["i"][63] == sweep.measured["q"][15] == len(sweep.loads) - 3
    assert sweep.seam == {"i": (0, len(sweep.loads) - 1), "q": (16, len(sweep.loads) - 1)}
    assert sweep.measured["i"][0] == sweep.measured["q"][16] == 2


def test_sweep_moves_one_code_a_load_and_crosses_quadrants_in_two():
    module = bench()
    sweep = module.Sweep(hold=4)
    state = sweep.loads[0][0]
    flips = 0
    for state_i, state_q, cycles in sweep.loads[1:]:
        assert state_q == ((state_i[0] + 16) % 64, (state_i[1] + 1) % 4)
        assert abs(sum(state_controls(*state_i)[0]) - sum(state_controls(*state)[0])) <= 1
        flip = state_i[0] == state[0]
        flips += flip
        slow = state_i[0] % 16 in (1, 2, 3, 4, 15)
        assert cycles == 4 + (module.SWEEP_FLIP_EXTRA if flip else module.SWEEP_SLOW_EXTRA if slow else 0)
        state = state_i
    assert flips == 5


@pytest.mark.parametrize("boundary", [0.0, 250e-12, 1000e-12])
@pytest.mark.parametrize("code", [0, 20, 63])
def test_controls_change_just_after_the_held_code_edge(boundary, code):
    module = bench()
    change = module.change_times([boundary], [code])[0]
    assert boundary <= change < boundary + PERIOD
    edge = module.EDGE_GUESS + code * PERIOD / 64 + module.CHANGE_AFTER_EDGE
    assert np.mod(change - edge + PERIOD / 2, PERIOD) - PERIOD / 2 == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("codes", [[30, 40, 50, 60, 63, 0, 1, 2], [2, 1, 0, 63, 60, 50, 40, 30]])
def test_loads_keep_their_length_where_the_code_wraps(codes):
    boundaries = [index * 4 * PERIOD for index in range(len(codes))]
    changes = bench().change_times(boundaries, codes)
    lengths = np.diff(changes) / PERIOD
    assert np.all(np.abs(lengths - 4) < 0.2)


def test_each_slice_gets_its_own_change_times():
    module = bench()
    text = module.control_sources(((0, 0), (16, 1)), [((1, 0), (17, 1))], [100e-12], [200e-12])
    assert "vthi0 sthi0 0 pwl(0 {vdd_lv*0} 100.000p {vdd_lv*0} 150.000p {vdd_lv*1})" in text
    assert "vthq15 sthq15 0 pwl(0 {vdd_lv*1} 200.000p {vdd_lv*1} 250.000p {vdd_lv*0})" in text
    assert "vgi0 sgi0 0 pwl(0 {vdd_lv*0})" in text


def test_steps_hold_the_listed_steps_on_both_slices():
    module = bench()
    steps = module.Steps()
    names = {f"{start}_{end}" for _, start, end, _, _ in steps.steps}
    assert set(module.REPORTED) <= names
    assert steps.loads[0] == ((63, 3), (15, 0))
    for side, start, end, first, last in steps.steps:
        position = 0 if side == "i" else 1
        assert steps.loads[first][position] == (start, start // 16)
        assert steps.loads[last][position] == (end, end // 16)
        assert last > first
    for before, after in zip(steps.loads, steps.loads[1:]):
        for position in (0, 1):
            (old_therm, old_gray), (new_therm, new_gray) = state_controls(*before[position]), state_controls(*after[position])
            moved = abs(sum(new_therm) - sum(old_therm))
            assert moved <= 4 and (old_gray == new_gray or moved == 0)


def test_a_step_walk_must_start_where_the_last_ended():
    with pytest.raises(ValueError):
        bench().Steps({"i": ((63, 0), (4, 8)), "q": ((15, 16),)})


@pytest.mark.parametrize("start, end, expected", [(8, 40, 1), (40, 8, 1), (16, 13, -1), (63, 0, 1), (0, 63, -1)])
def test_step_direction(start, end, expected):
    assert bench().direction(start, end) == expected


@pytest.mark.parametrize("order", [("i", "q"), ("q", "i")])
def test_the_worse_slice_sets_each_figure_on_its_own(order):
    even = np.arange(64) * 125.0 / 64
    bumped = even.copy()
    bumped[20:] += 3.0
    bumped[40:] -= 3.0
    curves = {order[0]: measure.pi_steps(even), order[1]: measure.pi_steps(bumped)}
    monotonic, largest, worse = bench().worse_of(curves)
    assert monotonic == 0
    assert largest == pytest.approx(125.0 / 64 + 3.0)
    assert worse == order[1]
    curves[order[1]] = measure.pi_steps(np.where(np.arange(64) == 20, even + 0.5, even))
    monotonic, largest, worse = bench().worse_of(curves)
    assert (monotonic, worse) == (1, order[1])
    assert largest == pytest.approx(125.0 / 64 + 0.5)
