import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
specification = importlib.util.spec_from_file_location("quad_bench", ROOT / "benches/quad.py")
quad = importlib.util.module_from_spec(specification)
specification.loader.exec_module(quad)

PS = 1e-12


def waves(text, vdd=2.5):
    found = {}
    for line in text.split("\n"):
        if line.startswith("v"):
            words = re.search(r"pwl\((.*)\)", line)[1].split()
            times = np.array([float(word) for word in words[0::2]])
            volts = np.array([eval(word.strip("{}"), {"vdd": vdd}) for word in words[1::2]])
            found[line.split()[0][-1]] = (times, volts)
    return found


@pytest.mark.parametrize("first_rise", [100 * PS, 131.25 * PS])
def test_clock_starts_balanced_and_crosses_on_time(first_rise):
    sides = waves(quad.clock_source("cki", first_rise, 1000 * PS))
    time = np.arange(0, 1000 * PS, 0.25 * PS)
    p, n = (np.interp(time, *sides[side]) for side in "pn")
    assert p[0] == pytest.approx(n[0])
    difference = p - n
    rises = time[1:][(difference[:-1] < 0) & (difference[1:] >= 0)]
    falls = time[1:][(difference[:-1] > 0) & (difference[1:] <= 0)]
    assert rises[:6] == pytest.approx(first_rise + quad.PERIOD * np.arange(6), abs=0.5 * PS)
    assert falls[0] - rises[0] == pytest.approx(quad.PERIOD / 2, abs=0.5 * PS)
    assert p.max() == pytest.approx(2.5) and p.min() == pytest.approx(2.5 - quad.demux.SWING)


def test_clock_means_match_over_whole_periods():
    first_rise = 100 * PS
    sides = waves(quad.clock_source("cki", first_rise, 3000 * PS))
    time = np.arange(first_rise, first_rise + 16 * quad.PERIOD, 0.25 * PS)
    p, n = (np.interp(time, *sides[side]) for side in "pn")
    assert np.mean(p) == pytest.approx(np.mean(n), abs=1e-3)
