#!/usr/bin/env python3
"""Eye bench: the model's statistical eye at the data sampler input on the corner's CTLE and sampler offsets."""

import argparse
import os
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_inputs  # noqa: E402
from leytra import channel, pulse, sim, stateye  # noqa: E402
from leytra import model_inputs as inputs_file  # noqa: E402

TARGET_BER = 1e-12
# No supply jitter: the supply bench's figure is not available here, because benches share no results.
JITTER = stateye.Jitter(stateye.RJ_UI_RMS * stateye.UI, ())


def eye_inputs(corner, frequency, response, offsets, seeds):
    """Model inputs for the eye alone, the CTLE and offsets checked as a corner file's are.

    The interpolator curves stay on their ideal steps and are never read, because no loop runs here.
    """
    frequency, gain = inputs_file._ctle({"frequency_hz": [float(value) for value in frequency],
                                         "gain_real": [float(value) for value in np.real(response)],
                                         "gain_imag": [float(value) for value in np.imag(response)]})
    offset_mv, seeds = inputs_file._offsets([1e3 * float(value) for value in offsets], [int(seed) for seed in seeds])
    return replace(inputs_file.CornerInputs.ideal(corner), source="schematic", frequency_hz=frequency,
                   ctle_gain=gain, offset_mv=offset_mv, offset_seeds=seeds, supply_jitter_pp_ps=0.0)


def eye_width(eye, jitter_terms, threshold=0.0, target=TARGET_BER, ui=stateye.UI):
    """Width in UI of the span around the eye's centre where the jittered BER stays at or below target.

    Both ends are interpolated in log BER between the last phase inside and the first outside. A centre above
    target gives zero. A span that reaches the end of the eye's two UI raises, because its end is not known.
    """
    curve = stateye.ber_jittered(eye, jitter_terms, threshold)
    centre = int(np.argmin(np.abs(eye.phase - eye.centre)))
    if curve[centre] > target:
        return 0.0
    outside = np.flatnonzero(curve > target)
    after, before = outside[outside > centre], outside[outside < centre]
    if after.size == 0 or before.size == 0:
        raise ValueError("the open span reaches the end of the eye's two UI")

    def crossing(inside, beyond):
        low, high = np.log10(max(curve[inside], 1e-300)), np.log10(curve[beyond])
        fraction = (np.log10(target) - low) / (high - low)
        return eye.phase[inside] + fraction * (eye.phase[beyond] - eye.phase[inside])

    right = crossing(after[0] - 1, after[0])
    left = crossing(before[-1] + 1, before[-1])
    return float((right - left) / ui)


def statistical_eye(inputs, line=channel.LINE, pad=channel.PAD_CAPACITANCE, jitter_terms=JITTER,
                    target=TARGET_BER):
    """Height (V) at the data sampler's place and width (UI) at the worst sampler offset, both at target.

    The height is the opening at the sampler input, so the offset is not taken off it. The width is where the
    sampler with the worst offset of the corner's samples keeps the BER at or below target.
    """
    eye = stateye.build(pulse.sampler_pulse(inputs, line=line, pad=pad))
    height = stateye.eye_height(eye, jitter_terms, target)
    width = eye_width(eye, jitter_terms, 1e-3 * inputs.worst_offset_mv, target)
    return height, width


def main():
    parser = argparse.ArgumentParser(description="model's statistical eye on the corner's CTLE and sampler offsets")
    parser.add_argument("--corner", default=None)
    arguments = parser.parse_args()
    if arguments.corner:
        os.environ["LEYTRA_CORNER"] = arguments.corner

    # CTLE response and sampler offsets at the corner
    frequency, response, common_mode = model_inputs.ctle_part(sim.run_folder("eye_ctle"))
    offsets = model_inputs.offset_part(sim.run_folder("eye_offset"), common_mode)

    # statistical eye
    inputs = eye_inputs(sim.corner_name(), frequency, response, offsets, model_inputs.OFFSET_SEEDS)
    height, width = statistical_eye(inputs)
    print(f"stat_eye_height_mv = {1e3 * height:.2f}")
    print(f"stat_eye_width_ui = {width:.4f}")
    print(f"note: the statistical eye is a model estimate at a BER of {TARGET_BER:g} with "
          f"{stateye.RJ_UI_RMS:g} UI rms random jitter and no supply jitter, because the supply bench's figure "
          "is not available to this bench")
    print(f"eye_cpu_s = {model_inputs.cpu_seconds() + time.process_time():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
