"""The model's noiseless lane eye and vote balance."""

import sys
from dataclasses import replace
from types import SimpleNamespace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leytra import channel, lane, measure, model_inputs, model_lane, pulse  # noqa: E402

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
        figures = model_lane.lane_figures(case, result, stream, period, 10, lane_d0_offset_ps=0.0)
        model_mv = figures["model_eye_height_mv"]
        assert 120 < model_mv < 200
        assert figures["model_eye_error_pct"] == pytest.approx(100 * abs(model_mv - transistor_mv) / transistor_mv)
        balance = model_lane.model_vote_balance(case, stream, 10).balance
        assert figures["model_vote_balance"] == balance
        assert figures["vote_balance_difference"] == pytest.approx(abs(balance + 0.5))


CODE = 10
APERTURE = -7e-12


@pytest.fixture(scope="module")
def lane_side():
    """A stand-in lane: the model's own waveform and eye, with an 8 GHz sine at the D0 latch's clock pins whose
    rising crossings, plus an aperture of -7 ps, fall on the model's D0 instants at code 10."""
    case = model_inputs.load(ROOT / "tests/cases/model_inputs_typ.json")
    stream, period = lane.pattern(2)
    time, volts = model_lane.sampler_waveform(case, stream)
    eye = measure.eye(time, volts, lane.UI, settle=lane.EYE_SETTLE, sent=period)
    rise = 1e-12 * case.d0_instant_ps[CODE] - APERTURE
    clock = 0.2 * np.sin(2 * np.pi * (time - rise) / lane.PERIOD)
    offset_ps = 1e12 * lane.d0_offset(time, clock, eye, APERTURE, lane.EYE_SETTLE)
    result = lane.LaneResult(0, 160, 0, 0, 1.0, 0, 0, eye, 20)
    return case, stream, period, result, offset_ps


class TestD0Offset:
    @pytest.mark.parametrize("shift_ps", [0.0, 10.0, -10.0])
    def test_shifted_model(self, lane_side, shift_ps):
        case, stream, period, result, offset_ps = lane_side
        shifted = replace(case, d0_instant_ps=np.mod(case.d0_instant_ps + shift_ps, 125.0))
        figures = model_lane.lane_figures(shifted, result, stream, period, CODE, lane_d0_offset_ps=offset_ps)
        model_ps = figures["model_d0_offset_from_eye_centre_ps"]
        assert model_ps - offset_ps == pytest.approx(shift_ps, abs=0.1)
        assert figures["d0_offset_difference_ps"] == pytest.approx(abs(shift_ps), abs=0.1)

        # within the 4 ps that the lane and the model must agree to only without the shift
        assert (figures["d0_offset_difference_ps"] <= 4.0) == (shift_ps == 0.0)

    @pytest.mark.parametrize("lane_ps, model_ps, difference", [(3.0, -2.0, 5.0), (-2.0, 3.0, 5.0),
                                                               (30.0, -30.0, 2.5), (-30.0, 30.0, 2.5)])
    def test_difference_across_the_wrap(self, lane_ps, model_ps, difference):
        assert model_lane.offset_difference_ps(lane_ps, model_ps) == pytest.approx(difference)

    @pytest.mark.parametrize("lane_ps", [None, float("nan"), 40.0])
    def test_difference_refuses_a_bad_offset(self, lane_ps):
        with pytest.raises(ValueError):
            model_lane.offset_difference_ps(lane_ps, 0.0)


class TestVoteBalance:
    @pytest.mark.parametrize("offset_ps, balance", [(-5.0, 1.0), (5.0, -1.0)])
    def test_early_and_late(self, clean, offset_ps, balance):
        stream, _ = lane.pattern(2)
        votes = model_lane.model_vote_balance(placed(offset_ps), stream, 10, sampler_pulse=clean)
        assert votes.balance == balance
        assert votes.slips == 0 and votes.transitions > 60

    @pytest.mark.parametrize("window_ps, balance", [((8.0, 9.0), -1.0), ((-9.0, -8.0), 1.0)])
    def test_window_moves_the_edge_samples(self, clean, window_ps, balance):
        stream, _ = lane.pattern(2)
        inputs = replace(placed(0.0), edge_window_ps=window_ps)
        assert model_lane.model_vote_balance(inputs, stream, 10, sampler_pulse=clean).balance == balance

    def test_refuses_edge_outside_one_ui(self, clean):
        stream, _ = lane.pattern(2)
        with pytest.raises(ValueError):
            model_lane.model_vote_balance(placed(0.0, spacing_ps=70.0), stream, 10, sampler_pulse=clean)


class TestEdgeAnswers:
    BITS = [0, 0, 0, 1, 1, 0, 1, 0, 0, 0]

    def wave(self, bits):
        """Bit k from k UI on, with 2 ps linear edges centred on the bit boundaries."""
        time = np.arange(0.0, len(bits) * lane.UI, 0.1e-12)
        levels = 2.0 * np.asarray(bits) - 1.0
        boundaries = lane.UI * np.arange(1, len(bits))
        corners = np.concatenate([[0.0], np.ravel(np.column_stack([boundaries - 1e-12, boundaries + 1e-12])),
                                  [time[-1]]])
        return time, np.interp(time, corners, np.repeat(levels, 2))

    @pytest.mark.parametrize("window_ps, expected", [
        ((-3.0, 3.0), [0, 0, 0, 1, 0, 1, 0, 0, 0]),
        ((3.0, -3.0), [0, 0, 1, 1, 0, 0, 1, 0, 0]),
        ((1.0, 2.0), [0, 0, 1, 1, 0, 1, 0, 0, 0]),
        ((-2.0, -1.0), [0, 0, 0, 1, 1, 0, 1, 0, 0]),
    ])
    def test_known_answers(self, window_ps, expected):
        time, volts = self.wave(self.BITS)
        instants = lane.UI * np.arange(1, len(self.BITS))
        answers = model_lane.edge_answers(time, volts, instants, window_ps)
        assert answers.tolist() == expected

    def test_refuses_a_first_answer_on_a_crossing(self):
        time, volts = self.wave([1, 0, 0, 1, 1])
        with pytest.raises(ValueError, match="first answer"):
            model_lane.edge_answers(time, volts, lane.UI * np.arange(1, 5), (-3.0, 3.0))
