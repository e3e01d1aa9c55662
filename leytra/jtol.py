"""Lock time, dither and jitter tolerance from the loop model and the statistical eye."""

import importlib
import time
from typing import NamedTuple

import numpy as np

from leytra import pulse, stateye

TARGET_BER = 1e-12
PPM = 200.0
RJ_UI_RMS = 0.01
SEED = 1
BITS_PER_WORD = 128
CODES = 64

# run lengths and search steps, by count
LOCK_WORDS = 2500
SETTLE_MARGIN_WORDS = 128
MINIMUM_WORDS = 256
MEASURE_WORDS = 4000
SEARCH_STEPS = 8
SEARCH_RANGE_UIPP = {1e6: (0.0, 2.0), 20e6: (0.0, 1.0)}

# The loop's phase error carries one draw of the random jitter per bit, which no finite run takes out to
# 1e-12. A centred mean over this many bits keeps the loop's own movement and leaves a quarter of that draw,
# and the eye adds the random jitter back as a Gaussian.
SMOOTHING_BITS = 16


class Search(NamedTuple):
    amplitude: float
    failing: float | None
    note: str


def bisect(passes, low, high, steps):
    """The largest amplitude in [low, high] that passes, for a test that passes below a boundary and fails above.

    Returns the last passing amplitude, the first failing one (None if high passes) and a note where the
    search could not bracket the boundary.
    """
    if not passes(low):
        return Search(low, low, "not even the bottom of the search passes")
    if passes(high):
        return Search(high, None, "passes at the top of the search, so the tolerance is at least this")
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            low = middle
        else:
            high = middle
    return Search(low, high, "")


def deterministic_phase(phase_error_ui, bits=SMOOTHING_BITS):
    """Centred moving mean of the loop's phase error over bits, the ends left out.

    The loop wraps its error into [-0.5, 0.5) UI, so it is unwrapped first. Otherwise a sampler sitting on the
    crossing would average to the eye centre, and a slip would vanish.
    """
    phase_error_ui = np.asarray(phase_error_ui, dtype=float)
    if phase_error_ui.size < 2 * bits:
        raise ValueError(f"{phase_error_ui.size} bits of phase error are too few to smooth over {bits}")
    return np.convolve(np.unwrap(phase_error_ui, period=1.0), np.ones(bits) / bits, mode="valid")


def estimated_ber(eye, jitter_terms, phase_error_ui, threshold):
    return stateye.ber_at(eye, jitter_terms, deterministic_phase(phase_error_ui), threshold)


def dither_codes_pp(codes):
    """Peak-to-peak code after the frequency offset's ramp is taken out: the code is unwrapped over the 64 codes
    and a straight line fitted to it removed."""
    codes = np.unwrap(np.asarray(codes, dtype=float), period=CODES)
    if codes.size < 2:
        raise ValueError("dither needs two words or more")
    words = np.arange(codes.size)
    residual = codes - np.polyval(np.polyfit(words, codes, 1), words)
    return float(residual.max() - residual.min())


class Model:
    """One corner's eye and loop, shared by the runs of model_figures."""

    def __init__(self, inputs, loop=None):
        self.inputs = inputs
        self.loop = loop or importlib.import_module("leytra.loop")
        self.params = self.loop.LoopParams.from_package()
        self.eye = stateye.build(pulse.sampler_pulse(inputs))
        self.jitter = stateye.jitter(inputs, include_curves=False)
        self.threshold = 1e-3 * inputs.worst_offset_mv

    def run(self, words, ppm=PPM, sj_uipp=0.0, sj_hz=0.0):
        return self.loop.run(self.params, words, ppm=ppm, sj_uipp=sj_uipp, sj_hz=sj_hz, rj_ui_rms=RJ_UI_RMS,
                             seed=SEED, timing=self.inputs)

    def ber(self, trace, settle_words):
        return estimated_ber(self.eye, self.jitter, trace.phase_error_ui[settle_words * BITS_PER_WORD:],
                             self.threshold)

    def tolerance(self, frequency, settle_words, low=None, high=None):
        if low is None or high is None:
            low, high = SEARCH_RANGE_UIPP[frequency]

        def passes(amplitude):
            trace = self.run(settle_words + MEASURE_WORDS, sj_uipp=amplitude, sj_hz=frequency)
            return self.ber(trace, settle_words) <= TARGET_BER

        return bisect(passes, low, high, SEARCH_STEPS)


def model_figures(inputs, loop=None):
    """Lock time, jitter tolerance at 1 and 20 MHz, dither and eye height at 1e-12 for one corner's inputs.

    Every rate is an estimate with 0.01 UI rms random jitter, the corner's measured supply jitter and no voltage
    noise. Inputs without a measured supply jitter are refused. Figures the loop could not give are None, with
    the reason under notes.
    """
    started = time.process_time()
    supply = stateye.measured_supply_jitter_ps(inputs)
    model = Model(inputs, loop)
    notes = []

    # lock at both ends of the frequency range
    lock = {ppm: model.run(LOCK_WORDS, ppm=ppm) for ppm in (PPM, -PPM)}
    times = [lock[ppm].lock_time_us for ppm in lock]
    lock_time_us = None if None in times else max(times)
    if lock_time_us is None:
        notes.append(f"no lock within {LOCK_WORDS} words at " + " and ".join(
            f"{ppm:+.0f} ppm" for ppm in lock if lock[ppm].lock_time_us is None))

    figures = dict(lock_time_us=lock_time_us, jtol_1mhz_uipp=None, jtol_20mhz_uipp=None, dither_codes_pp=None,
                   model_eye_height_mv=None)
    locked = lock[PPM].locked_word
    if locked is not None and locked + SETTLE_MARGIN_WORDS + MINIMUM_WORDS > LOCK_WORDS:
        notes.append(f"lock at word {locked} leaves less than {MINIMUM_WORDS} words of the run to measure")
        locked = None
    if locked is not None:
        settle = locked + SETTLE_MARGIN_WORDS
        figures["dither_codes_pp"] = dither_codes_pp(lock[PPM].code[settle:])
        places = deterministic_phase(lock[PPM].phase_error_ui[settle * BITS_PER_WORD:])
        figures["model_eye_height_mv"] = 1e3 * stateye.eye_height(model.eye, model.jitter, TARGET_BER, places)

        # tolerance, from the word that the run without jitter locked at
        for frequency, name in ((1e6, "jtol_1mhz_uipp"), (20e6, "jtol_20mhz_uipp")):
            search = model.tolerance(frequency, settle)
            figures[name] = search.amplitude
            if search.note:
                notes.append(f"{name}: {search.note}")

    figures["supply_jitter_pp_ps"] = supply
    figures["offset_mv"] = inputs.worst_offset_mv
    figures["model_cpu_s"] = time.process_time() - started
    figures["notes"] = notes
    return figures


def print_figures(figures, prefix=""):
    """Prints figures as name = value. A missing figure prints as none, which sign-off cannot read as a pass."""
    for name, value in figures.items():
        if name == "notes":
            continue
        text = "none" if value is None else f"{value:.4g}"
        print(f"{prefix}{name} = {text}")
    for note in figures["notes"]:
        print(f"# {prefix}model: {note}")
