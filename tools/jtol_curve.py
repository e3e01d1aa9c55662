#!/usr/bin/env python3
"""Jitter tolerance over frequency and the bathtub at lock, from one corner's model inputs."""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leytra import jtol, model_inputs, stateye  # noqa: E402

FREQUENCIES_HZ = (0.1e6, 0.3e6, 1e6, 2e6, 5e6, 10e6, 20e6, 50e6)


def search_range(frequency):
    """Up to 4 UIpp at 1 MHz and proportionally more below, never under 1 UIpp."""
    return 0.0, float(np.clip(4e6 / frequency, 1.0, 16.0))


def curve(model, settle):
    rows = []
    for frequency in FREQUENCIES_HZ:
        search = model.tolerance(frequency, settle, *search_range(frequency))
        rows.append((frequency, search))
        print(f"jtol_{frequency / 1e6:g}mhz_uipp = {search.amplitude:.4g}", flush=True)
    return rows


def plot_curve(path, rows, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    frequency = np.array([row[0] for row in rows])
    amplitude = np.array([row[1].amplitude for row in rows])
    axes.loglog(frequency / 1e6, amplitude, "o-", label="model estimate at 1e-12")
    axes.loglog([1, 20], [0.4, 0.1], "s", color="black", label="specification")
    axes.set_xlabel("sinusoidal jitter frequency (MHz)")
    axes.set_ylabel("tolerated amplitude (UIpp)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.4)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)


def plot_bathtub(path, model, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ber = stateye.ber_jittered(model.eye, model.jitter, model.threshold)
    offset = (model.eye.phase - model.eye.centre) / stateye.UI
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogy(offset, np.maximum(ber, 1e-18))
    axes.axhline(jtol.TARGET_BER, color="black", linestyle="--", linewidth=0.8)
    axes.set_ylim(1e-18, 1)
    axes.set_xlabel("data sampling instant from the loop's reference place (UI)")
    axes.set_ylabel("estimated BER")
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("inputs", help="a corner's model inputs (JSON)")
    parser.add_argument("--plots", default=None, help="folder for the curve and bathtub PNGs")
    arguments = parser.parse_args()

    started = time.process_time()
    inputs = model_inputs.load(arguments.inputs)
    model = jtol.Model(inputs)
    lock = model.run(jtol.LOCK_WORDS)
    if lock.locked_word is None:
        print(f"# no lock within {jtol.LOCK_WORDS} words at +{jtol.PPM:.0f} ppm, so no curve")
        return 1
    rows = curve(model, lock.locked_word + jtol.SETTLE_MARGIN_WORDS)
    for frequency, search in rows:
        if search.note:
            print(f"# jtol at {frequency / 1e6:g} MHz: {search.note}")
    title = (f"Model, {inputs.corner} ({inputs.source} inputs), +200 ppm, 0.01 UI rms RJ\n"
             f"supply jitter {inputs.supply_jitter_pp_ps:g} ps pp, sampler offset {inputs.worst_offset_mv:g} mV")
    if arguments.plots:
        folder = Path(arguments.plots)
        folder.mkdir(parents=True, exist_ok=True)
        plot_curve(folder / f"jtol_{inputs.corner}.png", rows, title)
        plot_bathtub(folder / f"bathtub_{inputs.corner}.png", model, title)
    print(f"jtol_curve_cpu_s = {time.process_time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
