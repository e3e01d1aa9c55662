import importlib.util
from pathlib import Path

import numpy as np
import pytest

from leytra import sim
from leytra.supply import (PERIOD, SETTLE, WINDOW, checked_crossings, clock_shift, periodic_residual, ripple,
                           supply_jitter)

CASES = Path(__file__).parent / "cases"
TONE = 250e6
STOP = SETTLE + WINDOW + 2 * PERIOD
EDGE = 20e-12


def load_bench():
    path = Path(__file__).resolve().parent.parent / "benches" / "supply.py"
    spec = importlib.util.spec_from_file_location("supply_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def clock(rise_shift=0.0, fall_shift=0.0, period=PERIOD, swing=0.6):
    """Piecewise-linear clock whose rising crossings sit at k period plus rise_shift times a sine at the tone,
    and its falling crossings half a period later plus fall_shift times the same sine."""
    count = int(STOP / period) + 2
    starts = np.arange(count) * period
    rising = starts + rise_shift * np.sin(2 * np.pi * TONE * starts)
    falling = starts + period / 2 + fall_shift * np.sin(2 * np.pi * TONE * (starts + period / 2))
    high, low = swing / 2, -swing / 2
    points = []
    for up, down in zip(rising, falling):
        points += [(up - EDGE / 2, low), (up + EDGE / 2, high), (down - EDGE / 2, high), (down + EDGE / 2, low)]
    corners, volts = np.array(points).T
    time = np.arange(0.0, STOP, 1e-12)
    return time, np.interp(time, corners, volts)


def supply(amplitude=0.0):
    time = np.arange(0.0, STOP, 1e-12)
    return time, 2.5 + amplitude * np.sin(2 * np.pi * TONE * time)


def run(d0_shift, e0_shift, ripple_amplitude=0.008):
    waves = {}
    time, waves["d0"] = clock(d0_shift, 3 * d0_shift)
    _, waves["e0"] = clock(e0_shift, 3 * e0_shift)
    supply_time, supply_wave = supply(ripple_amplitude)
    waves["avdd"] = supply_wave
    return time, waves


class TestClockShift:
    def test_known_modulation(self):
        shift = clock_shift("d0", *clock(1e-12, 3e-12), *clock())
        assert shift.shift_pp == pytest.approx(2e-12, rel=0.01)
        assert shift.crossings in (255, 256)
        assert shift.swing == pytest.approx(0.6)

    def test_doubled_modulation_doubles(self):
        shift = clock_shift("d0", *clock(2e-12), *clock())
        assert shift.shift_pp == pytest.approx(4e-12, rel=0.01)

    def test_falling_edges_are_not_read(self):
        shift = clock_shift("d0", *clock(0.0, 3e-12), *clock())
        assert shift.shift_pp < 0.01e-12

    def test_modulation_in_the_quiet_run_counts(self):
        shift = clock_shift("d0", *clock(), *clock(1e-12, 0.0))
        assert shift.shift_pp == pytest.approx(2e-12, rel=0.01)

    def test_wrong_period_fails(self):
        slow = clock(period=2 * PERIOD)
        with pytest.raises(ValueError, match="due"):
            clock_shift("d0", *slow, *clock())
        with pytest.raises(ValueError, match="due"):
            clock_shift("d0", *clock(), *slow)

    def test_missing_edge_fails(self):
        time, volts = clock()
        gap = (time > 19.98e-9) & (time < 20.09e-9)
        volts = np.where(gap, -0.3, volts)
        with pytest.raises(ValueError, match="period"):
            clock_shift("d0", time, volts, *clock())

    def test_no_swing_fails(self):
        with pytest.raises(ValueError, match="swing"):
            clock_shift("d0", *clock(swing=0.02), *clock())
        time, _ = clock()
        with pytest.raises(ValueError, match="swing"):
            clock_shift("d0", *clock(), time, np.zeros_like(time))

    def test_short_run_fails(self):
        time, volts = clock()
        kept = time < SETTLE + WINDOW / 2
        with pytest.raises(ValueError, match="covers"):
            clock_shift("d0", time[kept], volts[kept], *clock())

    def test_garbled_waveform_fails(self):
        time, volts = clock()
        broken = volts.copy()
        broken[1000] = np.nan
        with pytest.raises(ValueError, match="finite"):
            checked_crossings(time, broken, "d0", SETTLE, SETTLE + WINDOW)
        with pytest.raises(ValueError, match="equal"):
            checked_crossings(time, volts[:-3], "d0", SETTLE, SETTLE + WINDOW)
        with pytest.raises(ValueError, match="equal"):
            checked_crossings(time, np.vstack([volts, volts]), "d0", SETTLE, SETTLE + WINDOW)


class TestPeriodicResidual:
    def test_straight_line_leaves_nothing(self):
        assert periodic_residual(3e-12 + PERIOD * np.arange(256)) == pytest.approx(0.0, abs=1e-18)

    def test_known_wobble(self):
        index = np.arange(256)
        crossings = PERIOD * index + 0.5e-12 * np.sin(2 * np.pi * index / 32)
        assert periodic_residual(crossings) == pytest.approx(1e-12, rel=0.02)

    def test_quiet_run_residual_is_reported(self):
        shift = clock_shift("d0", *clock(1e-12), *clock(0.25e-12))
        assert shift.quiet_residual_pp == pytest.approx(0.5e-12, rel=0.02)

    def test_too_few_crossings_fail(self):
        with pytest.raises(ValueError, match="three"):
            periodic_residual([0.0, PERIOD])


class TestSupplyJitter:
    def test_worse_clock_in_both_orders(self):
        quiet = run(0.0, 0.0, 0.0)
        result = supply_jitter(run(1e-12, 0.5e-12), quiet, ["d0", "e0"], "avdd")
        assert result.worst.name == "d0"
        assert result.jitter_pp == pytest.approx(2e-12, rel=0.01)
        result = supply_jitter(run(0.5e-12, 1.5e-12), quiet, ["d0", "e0"], "avdd")
        assert result.worst.name == "e0"
        assert result.jitter_pp == pytest.approx(3e-12, rel=0.01)

    def test_ripple_and_sensitivity(self):
        result = supply_jitter(run(1e-12, 0.5e-12), run(0.0, 0.0, 0.0), ["d0", "e0"], "avdd")
        assert result.ripple_pp == pytest.approx(0.016, rel=0.01)
        assert result.sensitivity * 1e9 == pytest.approx(0.125, rel=0.02)

    def test_ripple_is_the_difference_of_the_runs(self):
        assert ripple(*supply(0.008), *supply(0.008)) == pytest.approx(0.0, abs=1e-9)
        assert ripple(*supply(0.008), *supply(-0.008)) == pytest.approx(0.032, rel=0.01)

    def test_no_ripple_has_no_sensitivity(self):
        result = supply_jitter(run(0.0, 0.0, 0.0), run(0.0, 0.0, 0.0), ["d0", "e0"], "avdd")
        with pytest.raises(ValueError, match="ripple"):
            result.sensitivity

    def test_missing_waveform_fails(self):
        time, waves = run(1e-12, 0.5e-12)
        del waves["e0"]
        with pytest.raises(ValueError, match="e0"):
            supply_jitter((time, waves), run(0.0, 0.0), ["d0", "e0"], "avdd")
        with pytest.raises(ValueError, match="no clocks"):
            supply_jitter(run(0.0, 0.0), run(0.0, 0.0), [], "avdd")


class TestBench:
    def test_garbled_table_fails(self):
        bench = load_bench()
        names = [f"v({p},{n})" for p, n in bench.CLOCKS.values()] + ["v(avdd)"]
        with pytest.raises(RuntimeError):
            sim.read_waves(CASES / "supply_wrong_names.txt", names)
        with pytest.raises(RuntimeError):
            sim.read_waves(CASES / "supply_no_such_table.txt", names)

    def test_tone_only_in_the_tone_run(self, tmp_path):
        bench = load_bench()
        tone = bench.deck(True, STOP, tmp_path, "tone")
        quiet = bench.deck(False, STOP, tmp_path, "quiet")
        assert "sin(0 0.025 2.5e+08)" in tone
        assert "sin(0 0 2.5e+08)" in quiet
        for text in (tone, quiet):
            assert "lbond_a bench_a avdd 1e-09" in text
            assert "lbond_d bench_d dvdd 1e-09" in text
            assert "xdecap_a avdd 0 decap_avdd" in text
            assert "clock_path_static" in text
            assert "wclk" not in text

    def test_controls_hold_the_code_on_both_slices(self):
        from leytra import lane

        text = lane.controls(8)
        assert "vthi7 sthi7 0 dc {vdd_lv*1}" in text
        assert "vthi8 sthi8 0 dc {vdd_lv*0}" in text
        assert "vthq7 sthq7 0 dc {vdd_lv*1}" in text
        assert "vthq8 sthq8 0 dc {vdd_lv*0}" in text
        assert "vgq0 sgq0 0 dc {vdd_lv*1}" in text
