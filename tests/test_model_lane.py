"""The model's noiseless lane eye and vote balance."""

import sys
from dataclasses import replace
from types import SimpleNamespace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leytra import channel, lane, model_inputs, model_lane, pulse  # noqa: E402

LOSSLESS = replace(channel.LINE, resistance=0.0, skin=0.0, loss_tangent=0.0)
IDEAL = model_inputs.CornerInputs.ideal()
ARRIVAL = model_lane.DATA_START + LOSSLESS.delay() + pulse.EDGE / 2


@pytest.fixture(scope="module")
def clean():
    return pulse.sampler_pulse(IDEAL, line=LOSSLESS, pad=0, start=model_lane.DATA_START)


def placed(offset_ps, spacing_ps=31.25):
    """Curves whose code 10 puts E0 offset_ps after a crossing of the lossless lane's waveform."""
    edge = 1e12 * ARRIVAL + offset_ps
    d0 = np.mod(edge - spacing_ps + (np.arange(64) - 10) * 125 / 64, 125)
    return replace(IDEAL, d0_instant_ps=d0, e0_instant_ps=np.mod(d0 + spacing_ps, 125))


class TestLaneEye:
    def test_lossless_eye(self, clean):
        stream, period = lane.pattern(2)
        eye = model_lane.model_lane_eye(IDEAL, stream, 0, sent=period, sampler_pulse=clean)
        assert eye.height_mv == pytest.approx(400, abs=2)
        assert eye.width_ui > 0.9

    def test_d0_offset_from_centre(self, clean):
        stream, period = lane.pattern(2)
        inputs = placed(5.0)
        eye = model_lane.model_lane_eye(inputs, stream, 10, sent=period, sampler_pulse=clean)
        assert eye.d0_offset_ps == pytest.approx(5.0, abs=0.6)

    def test_error(self):
        assert model_lane.eye_error_pct(120.0, 150.0) == pytest.approx(20.0)
        assert model_lane.eye_error_pct(180.0, 150.0) == pytest.approx(20.0)
        with pytest.raises(ValueError):
            model_lane.eye_error_pct(120.0, 0.0)


class TestLaneFigures:
    @pytest.mark.parametrize("transistor_mv", [120.0, 200.0])
    def test_against_a_lane_result(self, transistor_mv):
        stream, period = lane.pattern(2)
        result = lane.LaneResult(0, 160, 0, 0, -0.5, 0, 0, SimpleNamespace(height_mv=transistor_mv), 20)
        case = model_inputs.load(ROOT / "tests/cases/model_inputs_typ.json")
        figures = model_lane.lane_figures(case, result, stream, period, 10)
        model_mv = figures["model_eye_height_mv"]
        assert 120 < model_mv < 200
        assert figures["model_eye_error_pct"] == pytest.approx(100 * abs(model_mv - transistor_mv) / transistor_mv)
        balance = model_lane.model_vote_balance(case, stream, 10).balance
        assert figures["model_vote_balance"] == balance
        assert figures["vote_balance_difference"] == pytest.approx(abs(balance + 0.5))


class TestVoteBalance:
    @pytest.mark.parametrize("offset_ps, balance", [(-5.0, 1.0), (5.0, -1.0)])
    def test_early_and_late(self, clean, offset_ps, balance):
        stream, _ = lane.pattern(2)
        votes = model_lane.model_vote_balance(placed(offset_ps), stream, 10, sampler_pulse=clean)
        assert votes.balance == balance
        assert votes.slips == 0 and votes.transitions > 60

    def test_refuses_edge_outside_one_ui(self, clean):
        stream, _ = lane.pattern(2)
        with pytest.raises(ValueError):
            model_lane.model_vote_balance(placed(0.0, spacing_ps=70.0), stream, 10, sampler_pulse=clean)
