"""PRBS generators and PWL sources."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leytra import prbs  # noqa: E402


def as_text(bits):
    return "".join(str(bit) for bit in bits)


# patterns
def test_prbs7_period_and_balance():
    bits = prbs.prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    assert all(bits[period:period + 127] != bits[:127] for period in range(1, 127))


def test_prbs7_visits_every_state():
    bits = prbs.prbs7(127 + 6)
    words = {as_text(bits[start:start + 7]) for start in range(127)}
    assert len(words) == 127 and "0000000" not in words


def test_prbs7_first_bits():
    assert as_text(prbs.prbs7(32)) == "00000010000011000010100011110010"


def test_prbs7_seed_matters():
    assert prbs.prbs7(20, seed=0x01) != prbs.prbs7(20)


def test_prbs31_first_bits():
    assert as_text(prbs.prbs31(64)) == "0" * 28 + "111" + "0" * 25 + "111111" + "00"


@pytest.mark.parametrize("generator, order, tap", [(prbs.prbs7, 7, 6), (prbs.prbs31, 31, 28)])
def test_recurrence(generator, order, tap):
    bits = generator(3000, seed=0x5A)
    assert all(bits[n] == bits[n - order] ^ bits[n - tap] for n in range(order, len(bits)))


@pytest.mark.parametrize("seed", [0, 1 << 7, -1])
def test_bad_seed(seed):
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=seed)


# PWL
def test_pwl_levels_and_edges():
    points = prbs.pwl([0, 1, 1, 0], ui=62.5e-12, edge=20e-12, high=0.8, low=-0.2, delay=100e-12)
    times = np.array([time for time, _ in points])
    volts = np.array([value for _, value in points])
    assert points[0] == (0.0, -0.2)
    expected = [0.0, 162.5e-12, 182.5e-12, 287.5e-12, 307.5e-12, 350e-12]
    assert np.allclose(times, expected, rtol=0, atol=1e-18)
    assert np.allclose(volts, [-0.2, -0.2, 0.8, 0.8, -0.2, -0.2])
    assert np.interp(172.5e-12, times, volts) == pytest.approx(0.3)
    assert np.interp(297.5e-12, times, volts) == pytest.approx(0.3)


def test_pwl_holds_runs():
    points = prbs.pwl([1, 1, 1, 1], ui=50e-12)
    assert points == [(0.0, 1.0), (200e-12, 1.0)]


@pytest.mark.parametrize("bits, edge", [([], 20e-12), ([0, 2, 1], 20e-12), ([0, 1], 0.0), ([0, 1], 70e-12)])
def test_pwl_refuses(bits, edge):
    with pytest.raises(ValueError):
        prbs.pwl(bits, ui=62.5e-12, edge=edge)


def test_pwl_source_and_file(tmp_path):
    points = prbs.pwl([0, 1, 0, 1, 1, 0], edge=10e-12)
    text = prbs.pwl_source("vdata", "data", "0", points)
    assert text.startswith("vdata data 0 pwl(") and text.endswith("+ )")
    numbers = [float(word) for line in text.split("\n")[1:-1] for word in line[1:].split()]
    assert np.allclose(numbers, np.ravel(points))
    path = tmp_path / "data.pwl"
    prbs.write_pwl(path, points)
    assert np.allclose(np.loadtxt(path), points)
