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
    """Output edges of a code held len(phases) periods from start, with their phases."""
    phases = np.asarray(phases) * 1e-12
    edges = start + np.arange(len(phases)) * PERIOD + phases
    return edges, phases, start, len(phases)


def test_static_phase_is_the_mean_of_the_last_edges():
    edges, phases, start, cycles = held_code([80.0, 50.0, 30.0, 31.0, 29.0])
    assert bench().static_phase(edges, phases, start, cycles) * 1e12 == pytest.approx(30.0, abs=1e-6)


def test_static_phase_wraps_across_the_period():
    edges, phases, start, cycles = held_code([10.0, 124.9, 124.8, 0.4])
    value = bench().static_phase(edges, phases, start, cycles) * 1e12
    assert min(value, 125.0 - value) == pytest.approx(0.1, abs=1e-6)


@pytest.mark.parametrize("last", [[30.0, 30.3], [30.3, 30.0]])
def test_drift_is_the_last_move_in_either_direction(last):
    edges, phases, start, cycles = held_code([60.0, 45.0] + last)
    assert bench().drift(edges, phases, start, cycles) * 1e12 == pytest.approx(0.3, abs=1e-6)


def test_drift_across_the_wrap_is_small():
    edges, phases, start, cycles = held_code([60.0, 10.0, 124.95, 0.05])
    assert bench().drift(edges, phases, start, cycles) * 1e12 == pytest.approx(0.1, abs=1e-6)


def test_a_code_without_its_edges_fails():
    edges, phases, start, cycles = held_code([80.0, 50.0, 30.0, 31.0, 29.0])
    with pytest.raises(RuntimeError):
        bench().static_phase(edges[:2], phases[:2], start, cycles)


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


# bench plan

def test_plan_holds_every_code_and_the_listed_steps():
    module = bench()
    plan = module.Plan(range(64))
    assert sorted(plan.curve) == list(range(64))
    names = {name for name, _, _ in plan.steps}
    assert set(module.REPORTED) <= names
    for code, index in plan.curve.items():
        assert plan.loads[index][0] == (code, code // 16)
    for name, first, last in plan.steps:
        start, end = (int(part) for part in name.split("_"))
        assert plan.loads[first][0][0] == start and plan.loads[last][0][0] == end
        assert last > first
