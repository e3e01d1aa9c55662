import importlib.util
from pathlib import Path

import numpy as np
import pytest

from leytra.pi import code_controls, slice_controls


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
