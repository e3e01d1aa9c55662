"""Jitter tolerance search, lock and dither figures, on a stand-in loop."""

import sys
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.stats import norm

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import loop_double  # noqa: E402
from leytra import jtol, loop, model_inputs, stateye  # noqa: E402
from leytra.pulse import Pulse  # noqa: E402

CASE = ROOT / "tests/cases/model_inputs_typ.json"


class TestBisect:
    @pytest.mark.parametrize("boundary", [0.137, 0.5, 0.863])
    def test_known_boundary(self, boundary):
        search = jtol.bisect(lambda amplitude: amplitude <= boundary, 0.0, 1.0, 20)
        assert boundary - 2 ** -20 <= search.amplitude <= boundary < search.failing
        assert search.failing - search.amplitude == pytest.approx(2 ** -20)
        assert search.note == ""

    def test_strict_boundary_is_never_passed(self):
        search = jtol.bisect(lambda amplitude: amplitude < 0.5, 0.0, 1.0, 12)
        assert search.amplitude < 0.5 <= search.failing

    def test_fails_at_bottom(self):
        search = jtol.bisect(lambda amplitude: False, 0.1, 1.0, 5)
        assert search.amplitude == 0.1 and search.failing == 0.1 and "bottom" in search.note

    def test_passes_at_top(self):
        search = jtol.bisect(lambda amplitude: True, 0.0, 1.0, 5)
        assert search.amplitude == 1.0 and search.failing is None and "top" in search.note


class TestPhaseAndDither:
    def test_smoothing_keeps_the_mean(self):
        generator = np.random.default_rng(3)
        phase = 0.1 + 0.01 * generator.standard_normal(100_000)
        smooth = jtol.deterministic_phase(phase)
        assert np.mean(smooth) == pytest.approx(0.1, abs=1e-3)
        assert np.std(smooth) == pytest.approx(0.01 / 4, rel=0.1)

    def test_sampler_on_the_crossing_stays_there(self):
        generator = np.random.default_rng(4)
        phase = (0.5 + 0.01 * generator.standard_normal(10_000) + 0.5) % 1 - 0.5
        smooth = jtol.deterministic_phase(phase)
        assert np.all(np.abs(np.abs(smooth) - 0.5) < 0.02)

    def test_smoothing_refuses_a_short_run(self):
        with pytest.raises(ValueError):
            jtol.deterministic_phase(np.zeros(20))

    @pytest.mark.parametrize("ramp", [0.82, -0.82, 0.0])
    def test_dither_on_a_ramp(self, ramp):
        words = np.arange(1000)
        square = np.where(words % 26 < 13, 2, -2)
        codes = np.mod(np.round(40 + ramp * words + square), 64)
        assert jtol.dither_codes_pp(codes) == pytest.approx(4, abs=1.1)


class TestModelFigures:
    @pytest.fixture(autouse=True)
    def short_runs(self, monkeypatch):
        monkeypatch.setattr(jtol, "LOCK_WORDS", 900)
        monkeypatch.setattr(jtol, "MEASURE_WORDS", 300)
        monkeypatch.setattr(jtol, "SEARCH_STEPS", 3)

    def test_figures(self):
        figures = jtol.model_figures(model_inputs.load(CASE), loop=loop_double)
        assert not [note for note in figures["notes"] if "1mhz" in note or "lock" in note]
        assert 0 < figures["lock_time_us"] < 900 * 8e-3
        assert 0 < figures["jtol_20mhz_uipp"] <= figures["jtol_1mhz_uipp"]
        assert 0 < figures["dither_codes_pp"] < 16
        assert 10 < figures["model_eye_height_mv"] < 400
        assert figures["supply_jitter_pp_ps"] == pytest.approx(1.8)
        assert figures["offset_mv"] == pytest.approx(3.1)
        assert figures["model_cpu_s"] > 0

    def test_figures_on_the_loop_model(self, monkeypatch):
        monkeypatch.setattr(jtol, "LOCK_WORDS", 1500)
        figures = jtol.model_figures(model_inputs.load(CASE))
        assert 0 < figures["lock_time_us"] < 1500 * 8e-3
        assert figures["jtol_1mhz_uipp"] > 0 and figures["jtol_20mhz_uipp"] > 0
        assert 0 < figures["dither_codes_pp"] < 16

    @pytest.mark.parametrize("later", [200.0, -200.0])
    def test_lock_time_is_the_longer(self, monkeypatch, later):
        plain = loop_double.run

        def run(params, words, **settings):
            trace = plain(params, words, **settings)
            if settings.get("sj_uipp", 0.0) == 0.0:
                trace.lock_time_us = 6.0 if settings["ppm"] == later else 3.0
            return trace

        monkeypatch.setattr(loop_double, "run", run)
        figures = jtol.model_figures(model_inputs.load(CASE), loop=loop_double)
        assert figures["lock_time_us"] == 6.0

    def test_lock_too_late_to_measure(self, monkeypatch):
        monkeypatch.setattr(jtol, "LOCK_WORDS", 500)
        figures = jtol.model_figures(model_inputs.load(CASE), loop=loop_double)
        assert figures["lock_time_us"] is not None and figures["dither_codes_pp"] is None
        assert figures["jtol_1mhz_uipp"] is None
        assert any("less than" in note for note in figures["notes"])

    def test_no_lock(self, monkeypatch):
        monkeypatch.setattr(loop_double.LoopParams, "from_package", classmethod(lambda cls: cls(kp=0.0, ki=0.0)))
        figures = jtol.model_figures(model_inputs.load(CASE), loop=loop_double)
        assert figures["lock_time_us"] is None and figures["jtol_1mhz_uipp"] is None
        assert any("no lock" in note for note in figures["notes"])


# known answers

UI = stateye.UI
STEP = UI / 256
CENTRE_CODE = 16
SIGMA_UI = 0.01
Q_TARGET = norm.isf(jtol.TARGET_BER)


def phase_errors(words, **jitter):
    """Phase error of the phase model held at code 16, which puts the ideal D0 instant mid-bit."""
    model = loop.PhaseModel(words, seed=jtol.SEED, **jitter)
    return np.concatenate([model.sample(word, CENTRE_CODE)[2] for word in range(words)])


def fixed_code_loop():
    """A stand-in for leytra.loop that holds code 16 and never declares lock. It cannot follow a frequency offset,
    so it runs the transmitter at the receiver's frequency whatever ppm it is given."""

    def run(params, words, ppm=0.0, sj_uipp=0.0, sj_hz=0.0, rj_ui_rms=0.0, seed=1, timing=None):
        errors = phase_errors(words, sj_uipp=sj_uipp, sj_hz=sj_hz, rj_ui_rms=rj_ui_rms)
        return SimpleNamespace(phase_error_ui=errors, locked_word=None, lock_time_us=None)

    return SimpleNamespace(LoopParams=SimpleNamespace(from_package=lambda: None), run=run)


def rectangle(main, post=0.0):
    """Pulse of one whole UI at main volts, then one UI at post volts."""
    time = np.arange(4096) * STEP
    volts = np.zeros(time.size)
    first = 1024
    volts[first:first + 256] = main
    volts[first + 256:first + 512] = post
    return Pulse(time, volts, 0.0, STEP)


def sine_average_tolerance(sigma_ui, target=jtol.TARGET_BER):
    """Amplitude at which a rectangular eye one UI wide with Gaussian jitter of sigma_ui, and 0.5 beyond its
    edges, averages target over one period of the sinusoid."""
    angle = (np.arange(4000) + 0.5) / 4000 * 2 * np.pi

    def excess(amplitude):
        place = amplitude / 2 * np.sin(angle)
        ber = 0.5 * np.mean(norm.sf((0.5 - place) / sigma_ui) + norm.sf((0.5 + place) / sigma_ui))
        return np.log(ber / target)

    return brentq(excess, 0.5, 0.999)


class TestPhaseModelJitter:
    def test_sinusoidal_amplitude(self):
        errors = phase_errors(100, sj_uipp=0.4, sj_hz=20e6)
        assert np.ptp(errors) == pytest.approx(0.4, rel=0.01)

    def test_random_jitter_rms(self):
        # 12800 draws leave about 0.6% of statistical error on the rms, so 3% is five standard errors
        errors = phase_errors(100, rj_ui_rms=SIGMA_UI)
        assert np.std(errors) == pytest.approx(SIGMA_UI, rel=0.03)
        assert abs(np.mean(errors)) < 5 * SIGMA_UI / np.sqrt(errors.size)

    def test_eye_jitter_rms(self):
        terms = stateye.jitter(model_inputs.CornerInputs.ideal())
        weights = stateye.kernel(terms, STEP)
        place_ui = (np.arange(weights.size) - weights.size // 2) * STEP / UI
        # the bins add STEP^2 / 12 to the variance, about 0.6% on the rms here
        assert np.sqrt(weights @ place_ui ** 2) == pytest.approx(SIGMA_UI, rel=0.01)


class TestOpenLoopTolerance:
    """At a fixed code on a rectangular eye one UI wide, sinusoidal jitter at 20 MHz and 0.01 UI rms random jitter.

    The tolerance is near 1 - 2 Q^-1(1e-12) sigma = 0.859 UIpp. The BER is averaged over the sinusoid and is 0.5
    beyond the eye, which moves the exact answer to 0.870 UIpp. The phase model's own random jitter, of which the
    smoothing leaves a quarter, adds in quadrature, so sigma is 0.01 * sqrt(1 + 1/16) UI and the exact answer
    0.866 UIpp. The 0.004 UIpp allowed is one step of the eye's grid.
    """

    @pytest.fixture
    def model(self, monkeypatch):
        monkeypatch.setattr(jtol, "MEASURE_WORDS", 200)
        monkeypatch.setattr(jtol, "SEARCH_STEPS", 14)
        monkeypatch.setattr(jtol.pulse, "sampler_pulse", lambda inputs: rectangle(0.3))
        return jtol.Model(model_inputs.CornerInputs.ideal(), loop=fixed_code_loop())

    def test_tolerance(self, model):
        search = model.tolerance(20e6, 0, 0.0, 1.0)
        sigma = SIGMA_UI * np.sqrt(1 + 1 / jtol.SMOOTHING_BITS)
        assert search.note == ""
        assert search.amplitude == pytest.approx(sine_average_tolerance(sigma), abs=0.004)
        assert search.amplitude == pytest.approx(1 - 2 * Q_TARGET * SIGMA_UI, abs=0.015)

    def test_sine_average_tolerance(self):
        # a doubled sigma moves the answer by 0.13 UIpp
        for sigma, expected in ((SIGMA_UI, 0.870), (2 * SIGMA_UI, 0.738)):
            assert sine_average_tolerance(sigma) == pytest.approx(expected, abs=0.001)


class TestSamplerOffset:
    def test_threshold_at_half_the_main_cursor(self, monkeypatch):
        # A main cursor of 100 mV and one post-cursor of 20 mV put a one at 50 +- 10 mV. The corner's worst
        # offset of 50 mV (half the main cursor) then takes every one whose post-cursor pulls it down, half of
        # them, and no zero, so the BER at the eye centre is 0.25. Without the offset it would be 0.
        monkeypatch.setattr(jtol.pulse, "sampler_pulse", lambda inputs: rectangle(0.1, 0.02))
        inputs = replace(model_inputs.CornerInputs.ideal(), offset_mv=np.array([20.0, -50.0]), offset_seeds=(1, 2))
        model = jtol.Model(inputs, loop=fixed_code_loop())
        trace = SimpleNamespace(phase_error_ui=np.zeros(64 * jtol.SMOOTHING_BITS))
        assert model.ber(trace, 0) == pytest.approx(0.25, abs=1e-9)


class TestSupplyJitter:
    def test_refused_without_a_measured_figure(self):
        inputs = replace(model_inputs.load(CASE), supply_jitter_pp_ps=None)
        with pytest.raises(ValueError, match="no measured supply-induced jitter"):
            jtol.model_figures(inputs, loop=loop_double)

    def test_measured_figure_is_used(self, monkeypatch):
        monkeypatch.setattr(jtol, "LOCK_WORDS", 500)
        figures = jtol.model_figures(replace(model_inputs.load(CASE), supply_jitter_pp_ps=2.5), loop=loop_double)
        assert figures["supply_jitter_pp_ps"] == 2.5
