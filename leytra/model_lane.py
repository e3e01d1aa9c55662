"""The model's noiseless lane run, measured as the transistor lane is measured."""

from typing import NamedTuple

import numpy as np

from leytra import measure, pulse
from leytra.lane import DATA_START, EYE_SETTLE, LANE_STOP as STOP, PERIOD, UI, WORD_SETTLE

TIME_STEP = 0.5e-12


class LaneEye(NamedTuple):
    height_mv: float
    width_ui: float
    centre_time: float
    d0_offset_ps: float      # D0's instant at the code after the eye centre, wrapped into +-UI/2


def sampler_waveform(inputs, bits, data_start=DATA_START, stop=STOP, step=TIME_STEP, sampler_pulse=None):
    sampler_pulse = sampler_pulse or pulse.sampler_pulse(inputs, start=data_start)
    time = np.arange(0.0, stop + step / 2, step)
    return time, pulse.waveform(sampler_pulse, bits, time)


def d0_instants(inputs, code, first_rise, stop):
    """D0 and D1 sampling instants up to stop. D1 samples half a period after D0, on the inverted I clock."""
    if not 0 <= code < len(inputs.d0_instant_ps):
        raise ValueError(f"code {code} is out of range")
    first = first_rise + 1e-12 * inputs.d0_instant_ps[code]
    return np.arange(first, stop, UI)


def model_lane_eye(inputs, bits, code, first_rise=0.0, data_start=DATA_START, *, sent, stop=STOP, settle=EYE_SETTLE,
                   sampler_pulse=None):
    """Eye of the model's noiseless waveform at the sampler input for the lane's bits, by measure.eye with the
    lane's settings. sent is the one period of the pattern that the lane aligns to."""
    time, volts = sampler_waveform(inputs, bits, data_start, stop, sampler_pulse=sampler_pulse)
    eye = measure.eye(time, volts, UI, settle=settle, sent=sent)
    instant = d0_instants(inputs, code, first_rise, stop)[0]
    offset = (instant - eye.centre_time + UI / 2) % UI - UI / 2
    return LaneEye(eye.height_mv, eye.width_ui, eye.centre_time, 1e12 * offset)


def edge_answers(time, volts, instants, window_ps):
    """Answers of the two edge latches, which sample in turn at instants, one UI apart.

    A latch answers the input's sign where it is the same at the change and the repeat instant (window_ps,
    after each instant). Where the input crosses between the two, the latch repeats its own previous answer
    when the change instant comes first, and gives the opposite of it otherwise. Its first answer must come
    on steady input.
    """
    change, repeat = 1e-12 * np.asarray(window_ps, dtype=float)
    at_change = np.interp(instants + change, time, volts) > 0
    at_repeat = np.interp(instants + repeat, time, volts) > 0
    answers = at_change.astype(np.int8)
    crossed = np.flatnonzero(at_change != at_repeat)
    if crossed.size and crossed[0] < 2:
        raise ValueError("an edge latch's first answer falls on a crossing")
    for index in crossed:
        previous = answers[index - 2]
        answers[index] = previous if change <= repeat else 1 - previous
    return answers


def model_vote_balance(inputs, bits, code, first_rise=0.0, data_start=DATA_START, stop=STOP, settle=WORD_SETTLE,
                       sampler_pulse=None):
    """Early and late votes of the model's own edge samples at the code, counted by measure.votes.

    Data samples are taken at the D0 and D1 instants and edge samples around the E0 and E1 instants after them
    (edge_answers with the inputs' edge window), each on the noiseless waveform with no sampler offset. The
    latches run from the start of the waveform, and the votes count from settle to stop.
    """
    spacing = 1e-12 * ((inputs.e0_instant_ps[code] - inputs.d0_instant_ps[code]) % (1e12 * PERIOD))
    if not 0 < spacing < UI:
        raise ValueError(f"E0 lies {1e12 * spacing:.2f} ps after D0 at code {code}, outside one UI")
    data_times = d0_instants(inputs, code, first_rise, stop - UI)
    time, volts = sampler_waveform(inputs, bits, data_start, stop, sampler_pulse=sampler_pulse)
    data = (np.interp(data_times, time, volts) > 0).astype(np.int8)
    edges = edge_answers(time, volts, data_times + spacing, inputs.edge_window_ps)
    counted = data_times >= settle
    return measure.votes(data[counted], edges[counted])


def eye_error_pct(model_mv, transistor_mv):
    if not transistor_mv > 0:
        raise ValueError(f"the transistor eye is {transistor_mv} mV, so no error can be taken against it")
    return 100 * abs(model_mv - transistor_mv) / transistor_mv


def offset_difference_ps(lane_ps, model_ps, ui=UI):
    """Distance between two offsets from the eye centre, in ps, taken modulo one UI."""
    ui_ps = 1e12 * ui
    for value in (lane_ps, model_ps):
        if value is None or not np.isfinite(value) or abs(value) > ui_ps / 2:
            raise ValueError(f"an offset from the eye centre of {value} ps is not within half a UI")
    return abs((lane_ps - model_ps + ui_ps / 2) % ui_ps - ui_ps / 2)


def lane_figures(inputs, transistor, bits, period, code, first_rise=0.0, *, lane_d0_offset_ps):
    """The model's side of the lane comparison, as figures for the lane bench to print.

    transistor is the lane run's result (leytra.lane.LaneResult), whose eye and vote balance the model's are
    held against, and lane_d0_offset_ps the lane's D0 offset from its own eye centre. The model runs the same
    bits, code and first rise of the I clock, without noise.
    """
    sampler_pulse = pulse.sampler_pulse(inputs, start=DATA_START)
    eye = model_lane_eye(inputs, bits, code, first_rise, sent=period, sampler_pulse=sampler_pulse)
    votes = model_vote_balance(inputs, bits, code, first_rise, sampler_pulse=sampler_pulse)
    return dict(model_eye_height_mv=eye.height_mv, model_eye_width_ui=eye.width_ui,
                model_eye_error_pct=eye_error_pct(eye.height_mv, transistor.eye.height_mv),
                model_d0_offset_from_eye_centre_ps=eye.d0_offset_ps,
                d0_offset_difference_ps=offset_difference_ps(lane_d0_offset_ps, eye.d0_offset_ps),
                model_vote_balance=votes.balance,
                vote_balance_difference=abs(votes.balance - transistor.vote_balance))
