"""Eye bench: statistical eye height and width against the known eye of a lossless channel."""

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import eye  # noqa: E402
from leytra import channel, model_inputs, pulse, stateye  # noqa: E402

UI_PS = 62.5
SIGMA_PS = 0.01 * UI_PS
# a 50 ohm line with no loss, between bare 50 ohm ports
LOSSLESS = replace(channel.LINE, resistance=0.0, skin=0.0, loss_tangent=0.0)
FREQUENCY = model_inputs.CornerInputs.ideal().frequency_hz
# The ISI grid spreads the lossless pulse's four small cursors over +-1 mV, and the front end's roll-off above
# its sweep rounds the trapezoid's corners, so the known answers hold to 3 mV and 0.01 UI.
HEIGHT_TOLERANCE = 3e-3
WIDTH_TOLERANCE = 0.01


def inputs(gain=1.0, offsets_mv=(0.0,)):
    response = np.full(FREQUENCY.size, gain, dtype=complex)
    offsets = 1e-3 * np.asarray(offsets_mv)
    return eye.eye_inputs("typ", FREQUENCY, response, offsets, range(1, offsets.size + 1))


def trapezoid_width(offset_v, swing=pulse.SWING, edge_ps=1e12 * pulse.EDGE):
    """Width in UI of the lossless trapezoid's eye at 1e-12 with 0.01 UI rms random jitter.

    On the falling edge the main cursor less its neighbour is swing * (UI - 2x) / edge, x from the centre. A
    one whose neighbour differs errs past x1 = UI/2 - offset * edge / swing, and a zero past x0 = UI/2 + the
    same, each half the time, so BER = (Q((x1 - x)/sigma) + Q((x0 - x)/sigma)) / 4 on each side.
    """
    shift = abs(offset_v) * edge_ps / swing
    x1, x0 = UI_PS / 2 - shift, UI_PS / 2 + shift
    grid = np.linspace(0.0, UI_PS / 2 + 5, 200001)
    ber = (norm.sf((x1 - grid) / SIGMA_PS) + norm.sf((x0 - grid) / SIGMA_PS)) / 4
    edge = grid[np.flatnonzero(ber > eye.TARGET_BER)[0]]
    return 2 * edge / UI_PS


class TestKnownEye:
    def test_lossless_channel_and_flat_ctle(self):
        height, width = eye.statistical_eye(inputs(), line=LOSSLESS, pad=0)
        assert height == pytest.approx(pulse.SWING, abs=HEIGHT_TOLERANCE)
        assert width == pytest.approx(trapezoid_width(0.0), abs=WIDTH_TOLERANCE)
        assert width == pytest.approx(0.861, abs=WIDTH_TOLERANCE)

    def test_ctle_gain_scales_the_height_only(self):
        height, width = eye.statistical_eye(inputs(gain=0.5), line=LOSSLESS, pad=0)
        assert height == pytest.approx(pulse.SWING / 2, abs=HEIGHT_TOLERANCE)
        assert width == pytest.approx(trapezoid_width(0.0), abs=WIDTH_TOLERANCE)

    @pytest.mark.parametrize("offset_mv", [50.0, -50.0])
    def test_offset_narrows_the_width_only(self, offset_mv):
        height, width = eye.statistical_eye(inputs(offsets_mv=(offset_mv,)), line=LOSSLESS, pad=0)
        assert height == pytest.approx(pulse.SWING, abs=HEIGHT_TOLERANCE)
        assert width == pytest.approx(trapezoid_width(0.05), abs=WIDTH_TOLERANCE)
        assert width == pytest.approx(0.783, abs=WIDTH_TOLERANCE)

    @pytest.mark.parametrize("offsets_mv", [(-30.0, 10.0), (10.0, -30.0), (30.0, -5.0, 12.0)])
    def test_worst_offset_in_any_order(self, offsets_mv):
        _, width = eye.statistical_eye(inputs(offsets_mv=offsets_mv), line=LOSSLESS, pad=0)
        assert width == pytest.approx(trapezoid_width(0.03), abs=WIDTH_TOLERANCE)

    def test_doubled_jitter_is_seen(self):
        doubled = stateye.Jitter(2 * eye.JITTER.rj_rms, ())
        _, width = eye.statistical_eye(inputs(), line=LOSSLESS, pad=0, jitter_terms=doubled)
        assert width < trapezoid_width(0.0) - 0.1

    def test_channel_without_ctle_closes_the_eye(self):
        height, width = eye.statistical_eye(inputs())
        assert height < 0
        assert width == 0.0

    def test_offset_beyond_the_opening_gives_zero_width(self):
        small = eye.eye_inputs("typ", FREQUENCY, np.full(FREQUENCY.size, 0.2, dtype=complex), [0.05], [1])
        _, closed = eye.statistical_eye(small, line=LOSSLESS, pad=0)
        assert closed == 0.0


class TestRefusals:
    def test_span_reaching_the_window_end_fails(self, monkeypatch):
        built = stateye.build(pulse.sampler_pulse(inputs(), line=LOSSLESS, pad=0))
        monkeypatch.setattr(stateye, "ber_jittered", lambda *arguments: np.zeros(built.phase.size))
        with pytest.raises(ValueError, match="two UI"):
            eye.eye_width(built, eye.JITTER)

    def test_short_ctle_sweep_fails(self):
        short = FREQUENCY[FREQUENCY < 20e9]
        with pytest.raises(ValueError, match="does not cover"):
            eye.eye_inputs("typ", short, np.ones(short.size, complex), [0.0], [1])

    def test_garbled_ctle_fails(self):
        response = np.ones(FREQUENCY.size, complex)
        response[10] = np.nan
        with pytest.raises(ValueError, match="NaN"):
            eye.eye_inputs("typ", FREQUENCY, response, [0.0], [1])
        with pytest.raises(ValueError):
            eye.eye_inputs("typ", FREQUENCY, np.ones(FREQUENCY.size - 1, complex), [0.0], [1])

    def test_inverted_ctle_fails(self):
        with pytest.raises(ValueError, match="inverted"):
            eye.eye_inputs("typ", FREQUENCY, -np.ones(FREQUENCY.size, complex), [0.0], [1])

    def test_missing_or_garbled_offsets_fail(self):
        response = np.ones(FREQUENCY.size, complex)
        with pytest.raises(ValueError, match="non-empty"):
            eye.eye_inputs("typ", FREQUENCY, response, [], [])
        with pytest.raises(ValueError, match="one seed"):
            eye.eye_inputs("typ", FREQUENCY, response, [0.001, 0.002], [1])
        with pytest.raises(ValueError, match="NaN"):
            eye.eye_inputs("typ", FREQUENCY, response, [np.nan], [1])
        with pytest.raises(ValueError, match="reaches"):
            eye.eye_inputs("typ", FREQUENCY, response, [0.2], [1])
