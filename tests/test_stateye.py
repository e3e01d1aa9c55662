"""Statistical eye: ISI distribution, jitter and BER against known answers."""

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leytra import model_inputs, stateye  # noqa: E402
from leytra.pulse import Pulse  # noqa: E402

UI = stateye.UI
STEP = UI / 256
START = 1e-9
NONE = stateye.Jitter(0.0, ())


def synthetic(levels):
    """A pulse of whole-UI rectangles, levels[k] in UI k after START."""
    time = np.arange(8192) * STEP
    volts = np.zeros(time.size)
    for index, level in enumerate(levels):
        first = int(round(START / STEP)) + 256 * index
        volts[first:first + 256] = level
    return Pulse(time, volts, 0.0, STEP)


def triangle(rise, fall, peak=0.3):
    time = np.arange(8192) * STEP
    volts = np.interp(time, [START, START + rise, START + rise + fall], [0, peak, 0], left=0, right=0)
    return Pulse(time, volts, 0.0, STEP)


class TestEdgeLock:
    def test_rectangle(self):
        assert stateye.edge_lock(synthetic([0.3])) == pytest.approx(START + 255.5 * STEP, abs=0.01e-12)

    @pytest.mark.parametrize("rise, fall", [(30e-12, 90e-12), (90e-12, 30e-12)])
    def test_triangle(self, rise, fall):
        # p(s) = p(s - UI) on the falling side, UI * fall / (rise + fall) after the peak
        expected = START + rise + UI * fall / (rise + fall)
        assert stateye.edge_lock(triangle(rise, fall)) == pytest.approx(expected, abs=0.02e-12)


class TestIsi:
    def test_one_post_cursor(self):
        eye = stateye.build(synthetic([0.3, 0.05]))
        centre = int(np.argmin(np.abs(eye.phase - eye.centre)))
        assert eye.main[centre] == pytest.approx(0.3)
        for threshold, expected in ((0.0, 0.0), (0.1, 0.0), (0.13, 0.25), (-0.13, 0.25), (0.2, 0.5)):
            assert stateye.ber_curve(eye, threshold)[centre] == pytest.approx(expected, abs=1e-9)

    @pytest.mark.parametrize("sign", [1, -1])
    def test_threshold_at_half_the_main_cursor(self, sign):
        # A one lies at 0.15 +- 0.025 V. A threshold at 0.15 V takes the ones whose post-cursor pulls them down,
        # half of them, and no zero, so the BER is 0.25. Its mirror at -0.15 V does the same to the zeros.
        eye = stateye.build(synthetic([0.3, 0.05]))
        centre = int(np.argmin(np.abs(eye.phase - eye.centre)))
        assert stateye.ber_curve(eye, sign * eye.main[centre] / 2)[centre] == pytest.approx(0.25, abs=1e-9)
        assert stateye.ber_curve(eye, sign * eye.main[centre])[centre] == pytest.approx(0.5, abs=1e-9)

    @pytest.mark.parametrize("target, height", [(1e-12, 0.25), (0.3, 0.25), (0.6, 0.35)])
    def test_height(self, target, height):
        eye = stateye.build(synthetic([0.3, 0.05]))
        assert stateye.eye_height(eye, NONE, target) == pytest.approx(height, abs=0.5e-3)

    def test_pre_and_post_cursor_add(self):
        eye = stateye.build(synthetic([0.04, 0.3, 0.02]))
        assert stateye.eye_height(eye, NONE, 1e-12) == pytest.approx(0.3 - 0.04 - 0.02, abs=0.5e-3)
        assert stateye.eye_height(eye, NONE, 0.3) == pytest.approx(0.3 - 0.04 + 0.02, abs=0.5e-3)


class TestJitter:
    sigma = 0.1 * UI

    def analytic(self, eye, jitter_pp=0.0):
        left, right = START - STEP / 2, START + 255.5 * STEP
        total = 0.0
        for shift in ((-jitter_pp / 2, jitter_pp / 2) if jitter_pp else (0.0,)):
            total += (norm.sf((eye.phase + shift - left) / self.sigma)
                      + norm.sf((right - eye.phase - shift) / self.sigma)) / 2
        return total / (2 if jitter_pp else 1)

    def test_gaussian(self):
        eye = stateye.build(synthetic([0.3]))
        ber = stateye.ber_jittered(eye, stateye.Jitter(self.sigma, ()))
        expected = self.analytic(eye)
        inside = (expected > 1e-15) & (expected < 0.4)
        assert np.allclose(ber[inside], expected[inside], rtol=1e-6)
        centre = int(np.argmin(np.abs(eye.phase - eye.centre)))
        assert ber[centre] == pytest.approx(norm.sf(31.25e-12 / self.sigma), rel=0.05)

    def test_dual_dirac(self):
        eye = stateye.build(synthetic([0.3]))
        jitter_pp = 80 * STEP
        ber = stateye.ber_jittered(eye, stateye.Jitter(self.sigma, (jitter_pp,)))
        expected = self.analytic(eye, jitter_pp)
        inside = (expected > 1e-15) & (expected < 0.4)
        assert np.allclose(ber[inside], expected[inside], rtol=1e-6)

    def test_ber_over_places(self):
        eye = stateye.build(synthetic([0.3]))
        terms = stateye.Jitter(0.01 * UI, ())
        assert stateye.ber_at(eye, terms, np.zeros(1000)) < 1e-30
        assert stateye.ber_at(eye, terms, np.r_[np.zeros(999), 0.6]) == pytest.approx(0.5e-3)
        edge = stateye.ber_at(eye, terms, np.full(10, 0.5))
        assert 0.2 < edge < 0.3

    def test_supply_jitter(self):
        ideal = model_inputs.CornerInputs.ideal()
        assert stateye.jitter(ideal).dual_dirac_pp == (0.0,)
        measured = stateye.jitter(replace(ideal, supply_jitter_pp_ps=1.8))
        assert 1e12 * measured.dual_dirac_pp[0] == pytest.approx(1.8)
        assert stateye.jitter(ideal, include_curves=True).dual_dirac_pp[1] == pytest.approx(0.0, abs=1e-15)

    @pytest.mark.parametrize("include_curves", [False, True])
    def test_no_supply_jitter_assumed(self, include_curves):
        unmeasured = replace(model_inputs.CornerInputs.ideal(), supply_jitter_pp_ps=None)
        with pytest.raises(ValueError, match="no measured supply-induced jitter"):
            stateye.jitter(unmeasured, include_curves=include_curves)
