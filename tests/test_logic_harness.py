"""The lane's entry to the RTL loop, and the RTL's synthesis."""

import shutil
import subprocess
from pathlib import Path

import pytest

from leytra import logic_harness, rtl

ROOT = Path(__file__).resolve().parent.parent


def near(code, centres, tolerance=3):
    return any(abs((code - centre + 32) % 64 - 32) <= tolerance for centre in centres)


class TestUnwrappedMean:
    STRADDLE = [62, 63, 0, 1, 2, 3, 4, 5]

    def test_codes_straddling_the_wrap_in_both_orders(self):
        # centre 1.5, where an arithmetic mean of the wrapped codes gives 17.5
        assert logic_harness.unwrapped_mean(self.STRADDLE) == pytest.approx(1.5)
        assert logic_harness.unwrapped_mean(self.STRADDLE[::-1]) == pytest.approx(1.5)
        assert logic_harness.unwrapped_mean([1, 0, 63, 62, 61]) == pytest.approx(63.0)
        assert logic_harness.unwrapped_mean([61, 62, 63, 0, 1]) == pytest.approx(63.0)

    def test_ramp(self):
        # 50 up to 89 unwrapped, mean 69.5, and 50 down to 11, mean 30.5
        assert logic_harness.unwrapped_mean([code % 64 for code in range(50, 90)]) == pytest.approx(5.5)
        assert logic_harness.unwrapped_mean(list(range(50, 10, -1))) == pytest.approx(30.5)
        # a ramp of 3 codes a word wraps twice in 40 words
        ramp = [(20 + 3 * word) % 64 for word in range(40)]
        assert logic_harness.unwrapped_mean(ramp) == pytest.approx((20 + 58.5) % 64)

    def test_a_dither_off_centre(self):
        assert logic_harness.unwrapped_mean([10, 11, 12, 11, 10, 11, 12, 13]) == pytest.approx(11.25)

    @pytest.mark.parametrize("codes", [[], [3, 64], [3, -1], [10, 20], [1.5, 2.0], [[1, 2], [3, 4]]])
    def test_garbled_codes_fail(self, codes):
        with pytest.raises(ValueError):
            logic_harness.unwrapped_mean(codes)

    def test_lock_point_takes_the_lock_windows(self):
        package = rtl.package()
        span = package.LockWindows * package.LockWindowWords
        # a dither of 63 up to 3 and back, centred on 1, after a stretch at 40 that the windows leave out
        cycle = [63, 0, 1, 2, 3, 2, 1, 0]
        codes = [40] * 100 + [cycle[word % 8] for word in range(span)] + [3, 9]
        point = logic_harness.lock_point(codes, 100 + span, package)
        assert point == (3, pytest.approx(1.0), 1)
        with pytest.raises(ValueError):
            logic_harness.lock_point(codes, span - 1, package)
        with pytest.raises(ValueError):
            logic_harness.lock_point(codes, None, package)


def test_code_at_lock_follows_the_data_and_fails_out_of_range(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    # ideal curves put the D0 and D1 bit centres at codes 16 and 48, and a quarter UI later at 24 and 56
    point = logic_harness.code_at_lock()
    assert near(point.code, (16, 48)) and near(point.applied, (16, 48), tolerance=1)
    assert point.applied == round(point.mean) % 64
    point = logic_harness.code_at_lock(offset_ui=0.25, seed=2)
    assert near(point.code, (24, 56)) and near(point.applied, (24, 56), tolerance=1)

    with pytest.raises(RuntimeError):
        logic_harness.code_at_lock(ppm=10000)


def test_rtl_synthesises_with_yosys(tmp_path):
    assert shutil.which("yosys"), "yosys is needed to check the RTL"
    package = ROOT / "rtl/leytra_pkg.sv"
    others = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != package)
    sources = " ".join(str(path) for path in [package, *others])
    script = f"read_slang {sources}; hierarchy -top leytra_logic; synth -top leytra_logic; stat"
    result = subprocess.run(["yosys", "-q", "-l", str(tmp_path / "yosys.log"), "-p", script],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr[-2000:]
    log = (tmp_path / "yosys.log").read_text()
    assert "$_DFF" in log and "leytra_logic" in log
