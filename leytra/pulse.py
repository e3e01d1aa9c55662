"""Pulse response at the data sampler input: driver, channel and the corner's front end."""

from typing import NamedTuple

import numpy as np

from leytra import channel
from leytra.lane import DATA_START, EDGE, UI

# the far-end driver's swing into a matched load, as spice/driver.spice sets it
SWING = 0.4
STEP = UI / 256
SPAN = 20e-9

# A pulse that carries more than this share of its peak ahead of the channel's delay is not causal.
PRECURSOR_LIMIT = 0.01
WRAP = 1e-9
GUARD = 10e-12


class Pulse(NamedTuple):
    time: np.ndarray
    volts: np.ndarray
    start: float
    step: float


def ctle_response(frequency, measured_frequency, measured_gain):
    """The measured front-end gain on a linear grid from DC.

    Magnitude is interpolated in log-log and the unwrapped phase linearly in frequency, which keeps the
    stage's delay. Below the sweep the gain holds its lowest magnitude with the phase falling linearly to zero
    at DC. Above the sweep the magnitude falls as 1/f and the phase keeps the top group delay. Cutting it off
    at the top instead rings by a few percent of the peak on both sides of the pulse.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(measured_gain)
    angle = np.unwrap(np.angle(measured_gain))
    low, high = measured_frequency[0], measured_frequency[-1]
    inside = (frequency >= low) & (frequency <= high)
    below = frequency < low
    above = frequency > high

    log_magnitude = np.interp(np.log(frequency[inside]), np.log(measured_frequency), np.log(magnitude))
    response = np.zeros(frequency.size, dtype=complex)
    response[inside] = np.exp(log_magnitude + 1j * np.interp(frequency[inside], measured_frequency, angle))
    response[below] = magnitude[0] * np.exp(1j * angle[0] * frequency[below] / low)
    slope = (angle[-1] - angle[-2]) / (measured_frequency[-1] - measured_frequency[-2])
    response[above] = (magnitude[-1] * high / frequency[above]
                       * np.exp(1j * (angle[-1] + slope * (frequency[above] - high))))
    return response


def sampler_pulse(inputs, line=channel.LINE, pad=channel.PAD_CAPACITANCE, ui=UI, edge=EDGE, swing=SWING,
                  start=DATA_START, step=STEP, span=SPAN):
    """Differential sampler-input voltage for one bit of the far-end driver, alone on a line at its 0 level.

    The bit's pulse is a trapezoid of height swing (at a matched load) starting at start, its edges taking
    edge from 0 to 100%, as the lane's driver makes it. S21 of the channel and the corner's front-end gain
    multiply its spectrum. Time is absolute, so the pulse lies where the lane's own waveform has it.
    """
    points = int(round(span / step))
    df = 1 / (points * step)
    frequency = np.arange(points // 2 + 1) * df
    shape = ui * np.sinc(frequency * ui) * np.sinc(frequency * edge) * np.exp(-1j * np.pi * frequency * (ui + edge))
    front_end = swing * ctle_response(frequency, inputs.frequency_hz, inputs.ctle_gain) * shape
    time = np.arange(points) * step
    check_causal(time, np.fft.irfft(front_end, points) * points * df, 0.0, "front end")

    volts = np.fft.irfft(channel.s21(frequency, line, pad) * front_end, points) * points * df
    check_causal(time, volts, 0.8 * line.delay(), "pulse")
    return Pulse(time + start, volts, start, step)


def check_causal(time, volts, earliest, name):
    """Fails on a response ahead of earliest, or in the window's last nanosecond, where the FFT puts negative
    times and also a tail too long for the window. The last 10 ps are left out, because a band-limited edge
    rings a little on both sides."""
    peak = np.max(np.abs(volts))
    if peak == 0:
        raise ValueError(f"the {name} response is zero")
    ahead = (time < earliest) | ((time > time[-1] - WRAP) & (time < time[-1] - GUARD))
    share = np.max(np.abs(volts[ahead])) / peak
    if share > PRECURSOR_LIMIT:
        raise ValueError(f"the {name} response holds {share:.3f} of its peak ahead of its start or at the end of "
                         "its window: not causal, or longer than the window")


def waveform(pulse, bits, time, ui=UI):
    """Noiseless response to a bit stream by superposition, bit 0 starting where the pulse starts.

    Before bit 0 the line sits at bit 0's level and after the last bit at the last one, as the lane's PWL
    driver holds them.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    stride = ui / pulse.step
    if abs(stride - round(stride)) > 1e-6:
        raise ValueError(f"the pulse step {pulse.step:.4g} s does not divide one UI")
    stride = int(round(stride))
    time = np.asarray(time, dtype=float)

    # pad the stream so that every sample sees the whole pulse
    before = int(np.ceil(pulse.time.size / stride)) + 1
    after = max(0, int(np.ceil((time[-1] - pulse.start) / ui)) - bits.size + 1)
    levels = np.concatenate([np.full(before, bits[0]), bits, np.full(after, bits[-1])]) - 0.5
    train = np.zeros(levels.size * stride)
    train[::stride] = levels
    from scipy.signal import fftconvolve
    response = fftconvolve(train, pulse.volts)[: train.size]
    origin = pulse.start - before * ui
    return np.interp(time, origin + np.arange(response.size) * pulse.step, response)
