"""A plain bang-bang loop on the loop model's interface, standing in for leytra.loop in the model's tests."""

from dataclasses import dataclass

import numpy as np

BITS = 128
CODES = 64
WORD_US = 8e-3


@dataclass
class LoopParams:
    kp: float = 0.5
    ki: float = 0.5 / 64
    latency: int = 2

    @classmethod
    def from_package(cls):
        return cls()


@dataclass
class Trace:
    code: np.ndarray
    locked_word: int | None
    lock_time_us: float | None
    phase_error_ui: np.ndarray
    flags: dict


def run(params, words, ppm=0.0, sj_uipp=0.0, sj_hz=0.0, rj_ui_rms=0.0, seed=1, timing=None, pattern="prbs31",
        start_code=0):
    generator = np.random.default_rng(seed)
    bit = np.arange(BITS)
    phase, integrator = float(start_code), 0.0
    pipeline = [start_code] * (params.latency + 1)
    codes, errors, drift = [], [], []
    for word in range(words):
        code = pipeline.pop(0)
        moment = (word * BITS + bit) / 16e9
        data = ppm * 1e-6 * (word * BITS + bit) + sj_uipp / 2 * np.sin(2 * np.pi * sj_hz * moment)
        error = code / 32 - data + rj_ui_rms * generator.standard_normal(BITS)
        error = (error + 0.5) % 1 - 0.5
        transition = generator.random(BITS) < 0.5
        vote = np.sign(np.sum(np.where(transition, -np.sign(error), 0)))
        integrator += params.ki * vote
        phase += params.kp * vote + integrator
        target = int(np.round(phase))
        pipeline.append(code + int(np.clip(target - code, -4, 4)))
        phase = phase - (target - pipeline[-1])
        codes.append(code % CODES)
        errors.append(error)
        drift.append(integrator)

    # lock once the integrator has stayed within a tenth of a code and the phase near the centre for 128 words
    locked = None
    drift = np.asarray(drift)
    for word in range(256, words):
        if np.ptp(drift[word - 128:word]) < 0.1 and np.max(np.abs(np.mean(errors[word - 128:word], axis=1))) < 0.2:
            locked = word
            break
    return Trace(np.asarray(codes), locked, None if locked is None else (locked + 1) * WORD_US,
                 np.concatenate(errors), {"locked": locked is not None, "lock_timeout": locked is None,
                                          "no_transition_timeout": False})
