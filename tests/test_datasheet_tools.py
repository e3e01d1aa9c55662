"""Datasheet plot tools: bench logs read back, interpolator steps and the lane eye against its printed figures."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import jtol_curve  # noqa: E402
import plot_eye  # noqa: E402
import plot_pi  # noqa: E402
import run_figures  # noqa: E402
from leytra import jtol, lane, measure  # noqa: E402

IDEAL_STEP = 125.0 / 64


def write_log(run, bench, corner, lines):
    path = run_figures.log_path(run, bench, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


class TestRunFigures:
    def test_reads_figures_and_skips_notes(self, tmp_path):
        path = write_log(tmp_path, "eye", "typ", ["note: ramp converged with 'no options' in 3 CPU s",
                                                   "stat_eye_height_mv = 113.50", "", "max_step_slice = q"])
        values = run_figures.read(path)
        assert run_figures.number(values, "stat_eye_height_mv") == 113.5
        assert values["max_step_slice"] == "q"

    def test_missing_log_fails(self, tmp_path):
        with pytest.raises(RuntimeError, match="no bench log"):
            run_figures.read(tmp_path / "command.log")

    def test_log_without_figures_fails(self, tmp_path):
        path = write_log(tmp_path, "eye", "typ", ["Traceback (most recent call last):"])
        with pytest.raises(RuntimeError, match="no figures"):
            run_figures.read(path)

    def test_two_values_of_one_name_fail(self, tmp_path):
        path = write_log(tmp_path, "eye", "typ", ["offset_mv = 7.97", "offset_mv = 9.97"])
        with pytest.raises(RuntimeError, match="as 7.97 and as 9.97"):
            run_figures.read(path)

    @pytest.mark.parametrize("value", ["none", "nan", "1.2.3"])
    def test_garbled_number_fails(self, value):
        with pytest.raises(RuntimeError, match="not"):
            run_figures.number({"lock_time_us": value}, "lock_time_us")

    def test_missing_number_fails(self):
        with pytest.raises(RuntimeError, match="no lock_time_us"):
            run_figures.number({"lock_us": "5.6"}, "lock_time_us")

    def test_table_keeps_corner_order(self, tmp_path):
        write_log(tmp_path, "blocks", "typ", ["power_ctle_mw = 12.61"])
        write_log(tmp_path, "blocks", "slow_hot", ["power_ctle_mw = 11.90"])
        text = run_figures.table(tmp_path, "blocks", ["power_ctle_mw"], ["slow_hot", "typ"])
        assert text.splitlines()[0] == "| Figure | slow_hot | typ |"
        assert text.splitlines()[2] == "| power_ctle_mw | 11.90 | 12.61 |"

    def test_table_with_a_missing_figure_fails(self, tmp_path):
        write_log(tmp_path, "blocks", "typ", ["power_ctle_mw = 12.61"])
        write_log(tmp_path, "blocks", "slow_hot", ["power_pi_core_mw = 29.0"])
        with pytest.raises(RuntimeError, match="no power_ctle_mw"):
            run_figures.table(tmp_path, "blocks", ["power_ctle_mw"], ["typ", "slow_hot"])


def pi_log(steps_i, steps_q, start=24.149, printed=None):
    """Pi bench lines for two slices with the given steps (code k to k + 1), each closing over one period."""
    lines = []
    for name, prefix, step in (("i", "phase_ps_", steps_i), ("q", "q_phase_ps_", steps_q)):
        step = np.asarray(step, dtype=float)
        step = step * 125.0 / step.sum()
        curve = (start + np.concatenate(([0.0], np.cumsum(step[:-1])))) % 125.0
        lines += [f"{prefix}{code} = {value:.3f}" for code, value in enumerate(curve)]
        largest = (printed or {}).get(name, step.max())
        lines += [f"{name}_monotonic = 1", f"{name}_max_step_ps = {largest:.3f}",
                  f"{name}_max_step_code = {int(np.argmax(step))}"]
    return lines


def uneven(code, size):
    """Ideal steps with one step of the given size, the rest evened out."""
    step = np.full(64, (125.0 - size) / 63)
    step[code] = size
    return step


class TestPlotPi:
    def test_ideal_steps(self, tmp_path):
        values = run_figures.read(write_log(tmp_path, "pi", "typ", pi_log(np.ones(64), np.ones(64))))
        figures = plot_pi.slice_figures(values)
        assert figures["i"][0] == pytest.approx(IDEAL_STEP, abs=0.002)
        assert np.allclose(figures["q"][2], IDEAL_STEP, atol=0.002)

    @pytest.mark.parametrize("code_i, code_q", [(10, 52), (52, 10)])
    def test_largest_step_and_code_of_each_slice(self, tmp_path, code_i, code_q):
        log = pi_log(uneven(code_i, 3.4), uneven(code_q, 2.7))
        figures = plot_pi.slice_figures(run_figures.read(write_log(tmp_path, "pi", "typ", log)))
        assert figures["i"][:2] == (pytest.approx(3.4, abs=0.002), code_i)
        assert figures["q"][:2] == (pytest.approx(2.7, abs=0.002), code_q)

    def test_step_across_the_wrap(self, tmp_path):
        log = pi_log(uneven(63, 3.9), np.ones(64), start=100.0)
        figures = plot_pi.slice_figures(run_figures.read(write_log(tmp_path, "pi", "typ", log)))
        assert figures["i"][:2] == (pytest.approx(3.9, abs=0.002), 63)

    def test_halved_bench_figure_fails(self, tmp_path):
        log = pi_log(uneven(20, 3.4), np.ones(64), printed={"i": 1.7})
        with pytest.raises(RuntimeError, match="largest i step"):
            plot_pi.slice_figures(run_figures.read(write_log(tmp_path, "pi", "typ", log)))

    def test_wrong_bench_code_fails(self, tmp_path):
        log = [line if line != "i_max_step_code = 52" else "i_max_step_code = 10"
               for line in pi_log(uneven(52, 3.4), np.ones(64))]
        with pytest.raises(RuntimeError, match="from code 52"):
            plot_pi.slice_figures(run_figures.read(write_log(tmp_path, "pi", "typ", log)))

    def test_swapped_codes_fail(self, tmp_path):
        log = pi_log(np.ones(64), np.ones(64))
        log[5], log[6] = log[6].replace("phase_ps_6", "phase_ps_5"), log[5].replace("phase_ps_5", "phase_ps_6")
        with pytest.raises(RuntimeError, match="does not rise"):
            plot_pi.slice_figures(run_figures.read(write_log(tmp_path, "pi", "typ", log)))

    def test_missing_code_fails(self, tmp_path):
        log = [line for line in pi_log(np.ones(64), np.ones(64)) if not line.startswith("q_phase_ps_63 ")]
        with pytest.raises(RuntimeError, match="no q_phase_ps_63"):
            plot_pi.slice_figures(run_figures.read(write_log(tmp_path, "pi", "typ", log)))

    def test_phase_outside_the_period_fails(self, tmp_path):
        log = [line if not line.startswith("phase_ps_3 ") else "phase_ps_3 = 130.000"
               for line in pi_log(np.ones(64), np.ones(64))]
        with pytest.raises(RuntimeError, match="leave"):
            plot_pi.slice_figures(run_figures.read(write_log(tmp_path, "pi", "typ", log)))


def lane_table(path, swing_v=0.2, step=2e-12):
    """A lane table whose sampler-input column carries the lane's PRBS7 at +-swing/2 with 20 ps cosine edges."""
    time = np.arange(0.0, lane.LANE_STOP, step)
    bits = lane.pattern(2)[0]
    position = (time - lane.DATA_START) / lane.UI
    index = np.clip(np.floor(position).astype(int), 0, bits.size - 1)
    level = bits[index] - 0.5
    before = bits[np.clip(index - 1, 0, bits.size - 1)] - 0.5
    into = (position - np.floor(position)) * lane.UI / 20e-12
    blend = np.where(into < 1, 0.5 - 0.5 * np.cos(np.pi * np.clip(into, 0, 1)), 1.0)
    volts = swing_v * (before + (level - before) * blend)
    table = np.zeros((time.size, len(lane.SAVED) + 1))
    table[:, 0] = time
    table[:, 1 + lane.SAVED.index(plot_eye.EYE_WAVE)] = volts
    path.parent.mkdir(parents=True, exist_ok=True)
    header = " ".join(["time"] + [name.lower() for name in lane.SAVED])
    np.savetxt(path, table, header=header, comments="")
    return time, volts


def lane_run(tmp_path, height_mv=None):
    time, volts = lane_table(tmp_path / "leytra/spec/lane/typ/lane/lane.txt")
    eye = measure.eye(time, volts, lane.UI, settle=lane.EYE_SETTLE, sent=lane.pattern(1)[1])
    height = eye.height_mv if height_mv is None else height_mv
    write_log(tmp_path, "lane", "typ", ["prbs7_bits = 128", f"eye_height_mv = {height:.1f}",
                                        f"eye_width_ui = {eye.width_ui:.3f}"])
    return eye


class TestPlotEye:
    def test_known_eye(self, tmp_path):
        lane_run(tmp_path)
        _, _, eye, bits = plot_eye.corner_eye(tmp_path, "typ")
        assert eye.height_mv == pytest.approx(200.0, abs=1.0)
        assert bits == 128

    def test_printed_figure_off_by_two_fails(self, tmp_path):
        lane_run(tmp_path, height_mv=100.0)
        with pytest.raises(RuntimeError, match="from the waveform"):
            plot_eye.corner_eye(tmp_path, "typ")

    def test_missing_waveform_fails(self, tmp_path):
        lane_run(tmp_path)
        (tmp_path / "leytra/spec/lane/typ/lane/lane.txt").unlink()
        with pytest.raises(RuntimeError, match="no waveform file"):
            plot_eye.corner_eye(tmp_path, "typ")

    def test_command_fails_on_a_missing_corner(self, tmp_path):
        lane_run(tmp_path)
        result = subprocess.run([sys.executable, str(ROOT / "tools/plot_eye.py"), str(tmp_path),
                                 str(tmp_path / "eyes.png"), "--corners", "typ,slow_hot"],
                                capture_output=True, text=True)
        assert result.returncode == 1 and "no bench log" in result.stderr
        assert not (tmp_path / "eyes.png").exists()


class TestJtolLimits:
    @staticmethod
    def rows(at_1mhz, at_20mhz):
        amplitude = {frequency: 1.0 for frequency in jtol_curve.FREQUENCIES_HZ} | {1e6: at_1mhz, 20e6: at_20mhz}
        return [(frequency, jtol.Search(amplitude[frequency], None, "")) for frequency in jtol_curve.FREQUENCIES_HZ]

    def test_curve_above_every_limit(self):
        assert jtol_curve.limit_misses(self.rows(0.41, 0.21)) == []

    def test_stretch_missed_alone(self):
        assert jtol_curve.limit_misses(self.rows(0.41, 0.15)) == ["stretch 0.2 UIpp at 20 MHz: 0.15 UIpp"]

    @pytest.mark.parametrize("at_1mhz, at_20mhz, count", [(0.39, 0.5, 1), (0.5, 0.09, 2)])
    def test_specification_points(self, at_1mhz, at_20mhz, count):
        misses = jtol_curve.limit_misses(self.rows(at_1mhz, at_20mhz))
        assert len(misses) == count and misses[0].startswith("specification")
