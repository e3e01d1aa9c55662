"""Jitter tolerance search, lock and dither figures, on a stand-in loop."""

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import loop_double  # noqa: E402
from leytra import jtol, model_inputs  # noqa: E402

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
        inputs = replace(model_inputs.load(CASE), supply_jitter_pp_ps=None)
        figures = jtol.model_figures(inputs, loop=loop_double)
        assert figures["lock_time_us"] is None and figures["jtol_1mhz_uipp"] is None
        assert any("no lock" in note for note in figures["notes"])
        assert any("assumed" in note for note in figures["notes"])
