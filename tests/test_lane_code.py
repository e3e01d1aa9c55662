import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane as lane_bench  # noqa: E402


class TestNearestAperture:
    def test_picks_the_nearest_code(self):
        apertures = {0: 5.0, 21: 7.0, 42: 9.0}
        assert lane_bench.nearest_aperture(apertures, 20) == pytest.approx(7e-12)
        assert lane_bench.nearest_aperture(apertures, 40) == pytest.approx(9e-12)

    def test_counts_round_the_codes(self):
        apertures = {0: 5.0, 21: 7.0, 42: 9.0}
        assert lane_bench.nearest_aperture(apertures, 62) == pytest.approx(5e-12)
        assert lane_bench.nearest_aperture({63: 3.0, 30: 8.0}, 1) == pytest.approx(3e-12)

    def test_no_aperture_fails(self):
        with pytest.raises(RuntimeError):
            lane_bench.nearest_aperture({}, 10)
