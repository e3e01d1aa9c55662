import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from leytra import sim
from leytra.supply import (PERIOD, SETTLE, SHORT_SETTLE, SHORT_WINDOW, WINDOW, checked_crossings, clock_shift,
                           mismatch_header, periodic_residual, ripple, same_start, supply_jitter)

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
        assert shift.crossings in (63, 64)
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
        gap = (time > 11.98e-9) & (time < 12.09e-9)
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


class TestSameStart:
    def test_equal_starts_pass(self):
        same_start(run(1e-12, 0.5e-12), run(0.0, 0.0, 0.0), ["d0", "e0", "avdd"])

    def test_a_different_operating_point_fails_in_both_orders(self):
        shifted = run(0.0, 0.0)
        shifted[1]["d0"] = shifted[1]["d0"] + 1e-3
        with pytest.raises(ValueError, match="d0 starts 1.000 mV apart"):
            same_start(shifted, run(0.0, 0.0), ["d0", "e0"])
        with pytest.raises(ValueError, match="d0 starts"):
            same_start(run(0.0, 0.0), shifted, ["d0", "e0"])
        with pytest.raises(ValueError, match="operating point"):
            supply_jitter(shifted, run(0.0, 0.0), ["d0", "e0"], "avdd")

    def test_a_late_start_or_a_missing_wave_fails(self):
        time, waves = run(0.0, 0.0)
        with pytest.raises(ValueError, match="not together"):
            same_start((time[1:], {name: wave[1:] for name, wave in waves.items()}), run(0.0, 0.0), ["d0"])
        late = (time[2:] - time[2], {name: wave[2:] for name, wave in waves.items()})
        same_start(late, late, ["d0"])
        with pytest.raises(ValueError, match="not together"):
            same_start((late[0] + 2e-12, late[1]), (late[0] + 2e-12, late[1]), ["d0"])
        with pytest.raises(ValueError, match="no waveform avdd"):
            same_start((time, {"d0": waves["d0"]}), run(0.0, 0.0), ["d0", "avdd"])
        broken = dict(waves, d0=np.full_like(waves["d0"], np.nan))
        with pytest.raises(ValueError, match="apart"):
            same_start((time, broken), run(0.0, 0.0), ["d0"])


class TestShortWindow:
    def test_known_modulation_over_one_tone_period(self):
        start, stop = SHORT_SETTLE, SHORT_SETTLE + SHORT_WINDOW
        result = supply_jitter(run(1e-12, 0.5e-12), run(0.0, 0.0, 0.0), ["d0", "e0"], "avdd", start, stop)
        assert result.worst.name == "d0"
        assert result.jitter_pp == pytest.approx(2e-12, rel=0.01)
        assert result.worst.crossings in (31, 32)
        assert result.ripple_pp == pytest.approx(0.016, rel=0.01)

    def test_the_window_is_the_one_read(self):
        # a step of 3 ps in the edges halfway through the full window is seen by that window only
        time, waves = run(0.0, 0.0)
        late = np.interp(time - 3e-12, time, waves["d0"])
        moved = (time, dict(waves, d0=np.where(time > SETTLE + WINDOW / 2, late, waves["d0"])))
        quiet = run(0.0, 0.0)
        short = supply_jitter(moved, quiet, ["d0"], "avdd", SHORT_SETTLE, SHORT_SETTLE + SHORT_WINDOW)
        full = supply_jitter(moved, quiet, ["d0"], "avdd")
        assert short.jitter_pp < 0.01e-12
        assert full.jitter_pp == pytest.approx(3e-12, rel=0.02)


HEADER = """.lib /pdk/models/cornerMOSlv.lib mos_ss
.lib /pdk/models/cornerMOShv.lib mos_ss
.lib /pdk/models/cornerRES.lib res_wcs
.lib /pdk/models/cornerCAP.lib cap_wcs
.lib /pdk/models/cornerHBT.lib hbt_wcs
.lib /pdk/models/cornerDIO.lib dio_ss
.option seed=1
.temp -20
"""


class TestMismatchHeader:
    def test_sections_and_seed(self):
        text = mismatch_header(HEADER, 7)
        for section in ("cornerMOSlv.lib mos_ss_mismatch", "cornerMOShv.lib mos_ss_mismatch",
                        "cornerRES.lib res_wcs_mismatch", "cornerHBT.lib hbt_wcs_mismatch"):
            assert section in text
        assert "cornerCAP.lib cap_wcs\n" in text and "dio_ss\n" in text
        assert ".option seed=7" in text and "seed=1" not in text

    def test_seed_is_added_where_the_header_has_none(self):
        text = mismatch_header(HEADER.replace(".option seed=1\n", ""), 3)
        assert text.rstrip().endswith(".option seed=3")

    @pytest.mark.parametrize("garble", [
        lambda text: text.replace("hbt_wcs", "hbt_wcs_mismatch"),
        lambda text: text.replace(".lib /pdk/models/cornerRES.lib res_wcs\n", ""),
        lambda text: text + ".lib /pdk/models/cornerHBT.lib hbt_typ\n",
        lambda text: text + ".option seed=2\n",
        lambda text: "",
    ])
    def test_garbled_header_fails(self, garble):
        with pytest.raises(ValueError):
            mismatch_header(garble(HEADER), 1)


class TestBench:
    def test_garbled_table_fails(self):
        bench = load_bench()
        names = bench.probes()
        with pytest.raises(RuntimeError):
            sim.read_waves(CASES / "supply_wrong_names.txt", names)
        with pytest.raises(RuntimeError):
            sim.read_waves(CASES / "supply_no_such_table.txt", names)

    def test_tone_only_in_the_tone_run(self, tmp_path):
        bench = load_bench()
        tone = bench.deck(True, STOP, tmp_path, "tone", ".ic v(avdd)=2.5")
        quiet = bench.deck(False, STOP, tmp_path, "quiet", ".ic v(avdd)=2.5")
        assert "sin(0 0.025 2.5e+08)" in tone
        assert "sin(0 0 2.5e+08)" in quiet
        assert tone.replace("sin(0 0.025", "sin(0 0") == quiet.replace("quiet.txt", "tone.txt")
        for text in (tone, quiet):
            assert "lbond_a bench_a avdd 1e-09" in text
            assert "lbond_d bench_d dvdd 1e-09" in text
            assert "lbond_avss 0 bench_ground 1e-09" in text
            assert "lbond_dvss dvss bench_ground 1e-09" in text
            assert "xdecap_a avdd 0 decap_avdd" in text
            assert "xdecap_d dvdd dvss decap_dvdd" in text
            assert "+ avdd 0 dvdd dvss vbias clock_path_static" in text
            assert "wclk" not in text
            assert ".ic v(avdd)=2.5" in text and " uic\n" in text

    def test_data_is_prbs7_from_the_bench_ground(self, tmp_path):
        bench = load_bench()
        text = bench.deck(False, STOP, tmp_path, "quiet")
        assert "vdata data bench_ground pwl(" in text
        assert "xdriver data padp padn avdd_far bench_ground far_driver" in text
        source = text[text.index("vdata data"):text.index("+ )", text.index("vdata data"))]
        values = [float(word) for line in source.splitlines()[1:] for word in line[1:].split()]
        times, levels = values[0::2], values[1::2]
        # PRBS7 through the whole run: about one change every two bits
        changes = sum(1 for before, after in zip(levels, levels[1:]) if before != after)
        assert times[-1] > STOP and set(levels) == {0.0, 1.0}
        assert changes > 0.4 * STOP / 62.5e-12

    def test_controls_hold_the_code_on_both_slices(self):
        from leytra import lane

        text = lane.controls(8)
        assert "vthi7 sthi7 dvss dc {vdd_lv*1}" in text
        assert "vthi8 sthi8 dvss dc {vdd_lv*0}" in text
        assert "vthq7 sthq7 dvss dc {vdd_lv*1}" in text
        assert "vthq8 sthq8 dvss dc {vdd_lv*0}" in text
        assert "vgq0 sgq0 dvss dc {vdd_lv*1}" in text


def fake_runs(bench, monkeypatch, tmp_path, d0_shift=1e-12):
    """The bench with its ngspice runs replaced by known waves; records the header and stop of every run."""
    calls = []

    def start_state(stop, folder, header, kind):
        calls.append(kind)
        return f".ic from a ramp to {stop:.4g} on\n{Path(header).read_text()}"

    def simulate(tone, stop, folder, header, start):
        calls.append((tone, stop, Path(header).read_text(), start))
        time, waves = run(d0_shift if tone else 0.0, 0.0, 0.008 if tone else 0.0)
        return time, {"d0_clock": waves["d0"], "e0_clock": waves["e0"], "avdd": waves["avdd"]}

    monkeypatch.setattr(bench, "start_state", start_state)
    monkeypatch.setattr(bench, "simulate", simulate)
    monkeypatch.setattr(bench.sim, "run_folder", lambda name: tmp_path)
    (tmp_path / "header.spice").write_text(HEADER)
    monkeypatch.setattr(bench.sim, "header_and_cells", lambda folder: (tmp_path / "header.spice", None))
    return calls


class TestRuns:
    def test_both_runs_take_one_mismatch_sample(self, monkeypatch, tmp_path):
        bench = load_bench()
        calls = fake_runs(bench, monkeypatch, tmp_path)
        result = bench.measure_jitter(tmp_path, SETTLE, WINDOW)
        assert calls.pop(0) == "supply"
        assert [call[0] for call in calls] == [True, False]
        assert calls[0][2] == calls[1][2] and "hbt_wcs_mismatch" in calls[0][2]
        assert calls[0][3] == calls[1][3] and "hbt_wcs_mismatch" in calls[0][3]
        assert f"seed={bench.SEED}" in calls[0][2]
        assert calls[0][1] == pytest.approx(SETTLE + WINDOW + 2 * PERIOD)
        assert result.jitter_pp == pytest.approx(2e-12, rel=0.01)

    def test_short_run_reports_picoseconds(self, monkeypatch, tmp_path):
        bench = load_bench()
        calls = fake_runs(bench, monkeypatch, tmp_path, d0_shift=0.5e-12)
        printed = []
        figure = bench.short_jitter(printed.append)
        assert calls.pop(0) == "supply_short"
        assert figure == pytest.approx(1.0, rel=0.01)
        assert calls[0][1] == pytest.approx(SHORT_SETTLE + SHORT_WINDOW + 2 * PERIOD)
        assert printed[0] == "supply_jitter_model_pp_ps = 1.000"
        assert printed[-1].startswith("note: supply_jitter_model_pp_ps is read from 1 to 5 ns (1 tone period)")


def test_blocks_gives_the_short_run_to_the_model(monkeypatch, capsys):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import blocks
    import corner_model
    import supply as bench

    given = {}
    monkeypatch.setattr(sys, "argv", ["blocks.py"])
    monkeypatch.setattr(blocks, "measure", lambda: None)
    monkeypatch.setattr(bench, "short_jitter", lambda: 0.42)
    monkeypatch.setattr(corner_model, "measured_inputs", lambda **options: given.update(options) or "inputs")
    monkeypatch.setattr(corner_model, "model_figures", lambda inputs: given.update(figures_from=inputs))
    blocks.main()
    assert given == {"supply_jitter_pp_ps": 0.42, "figures_from": "inputs"}
    assert "blocks_cpu_s" in capsys.readouterr().out


def test_start_state_keeps_the_pads_and_frees_the_driver(monkeypatch, tmp_path):
    bench = load_bench()
    volts = {"padp": 2.4, "padn": 2.2, "data": 1.0, "xdriver.low": 2.1, "bench_ground": 0.0, "avdd": 2.5}
    values = {("v(padp)", "voltage"): 2.4, ("i(lbond_a)", "current"): 0.08, ("i(lbond_d)", "current"): 1e-4,
              ("i(lbond_avss)", "current"): 0.06, ("i(lbond_dvss)", "current"): 1e-4}
    monkeypatch.setattr(bench.lane, "run_ramp", lambda *arguments, **options: (volts, values))
    text = bench.start_state(STOP, tmp_path, tmp_path / "header.spice")
    assert "v(padp)=2.4" in text and "v(padn)=2.2" in text and "v(avdd)=2.5" in text
    for node in ("data", "xdriver.low", "bench_ground"):
        assert f"v({node})=" not in text
    assert ".param lbond_avss_start=0.06" in text
