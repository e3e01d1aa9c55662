import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ctle_ac  # noqa: E402
import frontend  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_peak_to_peak_of_a_known_sine():
    time = np.linspace(0, 20e-9, 4001)
    values = 2.5 + 0.008 * np.sin(2 * np.pi * 250e6 * time) + 0.5 * (time < 5e-9)
    assert frontend.peak_to_peak(time, values, after=5e-9) == pytest.approx(0.016, rel=1e-3)


@pytest.mark.parametrize("time, values, after", [
    ([0, 1, 2], [0, 1], 0),
    ([0, 1, 2], [0, np.nan, 1], 0),
    ([0, 1, 2], [0, 1, 2], 5),
])
def test_peak_to_peak_refuses_bad_input(time, values, after):
    with pytest.raises(ValueError):
        frontend.peak_to_peak(time, values, after)


def one_zero_two_poles(frequency, gain=0.5, zero=2e9, first=20e9, second=40e9):
    s = 2j * np.pi * np.asarray(frequency)
    return gain * (1 + s / (2 * np.pi * zero)) / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_ac_figures_known_answer():
    frequency = np.logspace(6, 11, 2001)
    figures = ctle_ac.ac_figures(frequency, one_zero_two_poles(frequency))
    expected_boost = 20 * np.log10(abs(one_zero_two_poles(8e9)) / 0.5)
    assert figures["dc_gain_db"] == pytest.approx(-6.02, abs=0.01)
    assert figures["boost_db"] == pytest.approx(expected_boost, abs=0.02)
    peak = np.argmax(abs(one_zero_two_poles(frequency)))
    assert figures["peak_ghz"] == pytest.approx(frequency[peak] / 1e9)
    assert figures["peak_gain_db"] == pytest.approx(20 * np.log10(abs(one_zero_two_poles(frequency[peak]))))


def test_ac_figures_follow_the_zero():
    frequency = np.logspace(6, 11, 2001)
    low = ctle_ac.ac_figures(frequency, one_zero_two_poles(frequency, zero=1e9))
    high = ctle_ac.ac_figures(frequency, one_zero_two_poles(frequency, zero=4e9))
    assert low["boost_db"] > high["boost_db"] + 5


@pytest.mark.parametrize("frequency, response", [
    (np.logspace(11, 6, 50), np.ones(50)),
    (np.logspace(6, 9, 50), np.ones(50)),
    (np.logspace(6, 11, 50), np.ones(49)),
    (np.logspace(6, 11, 50), np.full(50, np.nan)),
])
def test_ac_figures_refuse_bad_sweeps(frequency, response):
    with pytest.raises(ValueError):
        ctle_ac.ac_figures(frequency, response)
