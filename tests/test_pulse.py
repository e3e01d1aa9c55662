"""Pulse response at the sampler input and the waveform built from it."""

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leytra import channel, model_inputs, pulse  # noqa: E402

UI = pulse.UI
# a 50 ohm line with no loss, between bare 50 ohm ports
LOSSLESS = replace(channel.LINE, resistance=0.0, skin=0.0, loss_tangent=0.0)
IDEAL = model_inputs.CornerInputs.ideal()


def with_gain(gain_of):
    return replace(IDEAL, ctle_gain=gain_of(IDEAL.frequency_hz))


def crossings(result, level):
    above = result.volts > level
    index = np.flatnonzero(np.diff(above.astype(int)) != 0)
    fraction = (level - result.volts[index]) / (result.volts[index + 1] - result.volts[index])
    return result.time[index] + fraction * result.step


class TestSamplerPulse:
    def test_lossless_rectangle(self):
        result = pulse.sampler_pulse(IDEAL, line=LOSSLESS, pad=0)
        delay = LOSSLESS.delay()
        area = np.sum(result.volts) * result.step
        assert area / (pulse.SWING * UI) == pytest.approx(1.0, rel=1e-3)
        middle = pulse.DATA_START + delay + (UI + pulse.EDGE) / 2
        assert np.interp(middle, result.time, result.volts) == pytest.approx(pulse.SWING, abs=2e-3)
        rise, fall = crossings(result, pulse.SWING / 2)
        assert rise == pytest.approx(pulse.DATA_START + delay + pulse.EDGE / 2, abs=0.3e-12)
        assert fall - rise == pytest.approx(UI, abs=0.3e-12)

    def test_front_end_dc_gain_and_delay(self):
        gain = with_gain(lambda frequency: 2.0 * np.exp(-2j * np.pi * frequency * 30e-12))
        plain = pulse.sampler_pulse(IDEAL, line=LOSSLESS, pad=0)
        result = pulse.sampler_pulse(gain, line=LOSSLESS, pad=0)
        assert np.sum(result.volts) == pytest.approx(2 * np.sum(plain.volts), rel=1e-3)
        shift = crossings(result, pulse.SWING)[0] - crossings(plain, pulse.SWING / 2)[0]
        assert shift == pytest.approx(30e-12, abs=0.3e-12)

    def test_first_order_front_end(self):
        pole = 10e9
        gain = with_gain(lambda frequency: 1 / (1 + 1j * frequency / pole))
        result = pulse.sampler_pulse(gain, line=LOSSLESS, pad=0)
        start = pulse.DATA_START + LOSSLESS.delay()
        tau = 1 / (2 * np.pi * pole)

        # a ramp of 20 ps through an RC, then 42.5 ps of plateau
        at = start + UI
        ramp_end = pulse.SWING * (1 - tau / pulse.EDGE * (1 - np.exp(-pulse.EDGE / tau)))
        expected = pulse.SWING - (pulse.SWING - ramp_end) * np.exp(-(at - start - pulse.EDGE) / tau)
        assert np.interp(at, result.time, result.volts) == pytest.approx(expected, abs=3e-3)

    def test_channel_loss(self):
        result = pulse.sampler_pulse(IDEAL)
        reference_times, reference = channel.pulse_response(edge=pulse.EDGE, step=pulse.STEP)
        assert result.volts.max() == pytest.approx(pulse.SWING * reference.max(), rel=1e-3)

    def test_refuses_time_reversed_front_end(self):
        case = model_inputs.load(ROOT / "tests/cases/model_inputs_typ.json")
        pulse.sampler_pulse(case)
        with pytest.raises(ValueError, match="causal"):
            pulse.sampler_pulse(replace(case, ctle_gain=np.conj(case.ctle_gain)))


class TestWaveform:
    def test_levels_and_edges(self):
        result = pulse.sampler_pulse(IDEAL, line=LOSSLESS, pad=0)
        bits = [1, 1, 0, 1, 0, 0, 0, 1]
        time = np.arange(0, 3e-9, 0.5e-12)
        volts = pulse.waveform(result, bits, time)
        arrival = pulse.DATA_START + LOSSLESS.delay()
        middles = arrival + (np.arange(len(bits)) + 0.5) * UI + pulse.EDGE / 2
        expected = np.where(np.array(bits) == 1, 0.2, -0.2)
        assert np.allclose(np.interp(middles, time, volts), expected, atol=3e-3)
        assert np.interp(arrival / 2, time, volts) == pytest.approx(0.2, abs=3e-3)
        assert np.interp(time[-1], time, volts) == pytest.approx(0.2, abs=3e-3)

    def test_refuses_bad_bits(self):
        result = pulse.sampler_pulse(IDEAL, line=LOSSLESS, pad=0)
        with pytest.raises(ValueError):
            pulse.waveform(result, [0, 2, 1], np.arange(0, 1e-9, 1e-12))
