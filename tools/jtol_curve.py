#!/usr/bin/env python3
"""Jitter tolerance over frequency, the bathtub at lock and the training trace, from corners' model inputs."""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leytra import jtol, model_inputs, stateye  # noqa: E402

FREQUENCIES_HZ = (0.1e6, 0.3e6, 1e6, 2e6, 5e6, 10e6, 20e6, 50e6)

METADATA = {"Software": "tools/jtol_curve.py (make jtol-curve or make datasheet-jtol)"}
TRAINING_WORDS = 1000
DITHER_WORDS = 120

# specification points: frequency, amplitude, label
LIMITS = ((1e6, 0.4, "specification"), (20e6, 0.1, "specification"), (20e6, 0.2, "stretch"))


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


def limit_misses(rows):
    """Specification and stretch points that the curve misses, as text."""
    amplitude = {frequency: search.amplitude for frequency, search in rows}
    return [f"{label} {limit:g} UIpp at {frequency / 1e6:g} MHz: {amplitude[frequency]:.4g} UIpp"
            for frequency, limit, label in LIMITS if amplitude[frequency] < limit]


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_curve(path, results, title):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner, result in results.items():
        frequency = np.array([row[0] for row in result["rows"]])
        amplitude = np.array([row[1].amplitude for row in result["rows"]])
        line, = axes.loglog(frequency / 1e6, amplitude, "o-", markersize=3, label=corner)
        bound = np.array([row[1].failing is None for row in result["rows"]])
        axes.loglog(frequency[bound] / 1e6, amplitude[bound], "^", markersize=7, color=line.get_color())
    for frequency, limit, label in LIMITS:
        marker = "s" if label == "specification" else "^"
        axes.loglog(frequency / 1e6, limit, marker, color="black", markerfacecolor="none", markersize=8)
    axes.plot([], [], "s", color="black", markerfacecolor="none", label="specification")
    axes.plot([], [], "^", color="black", markerfacecolor="none", label="stretch")
    axes.plot([], [], "^", color="grey", label="at least (top of the search)")
    axes.set_xlabel("sinusoidal jitter frequency (MHz)")
    axes.set_ylabel("tolerated amplitude (UIpp)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="both", alpha=0.4)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, metadata=METADATA)
    plt.close(figure)


def plot_bathtub(path, results, title):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner, result in results.items():
        model = result["model"]
        ber = stateye.ber_jittered(model.eye, model.jitter, model.threshold)
        offset = (model.eye.phase - model.eye.centre) / stateye.UI
        axes.semilogy(offset, np.maximum(ber, 1e-18), label=corner)
    axes.axhline(jtol.TARGET_BER, color="black", linestyle="--", linewidth=0.8)
    axes.set_ylim(1e-18, 1)
    axes.set_xlabel("data sampling instant from the loop's reference place (UI)")
    axes.set_ylabel("estimated BER")
    axes.set_title(title, fontsize=8)
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, metadata=METADATA)
    plt.close(figure)


def plot_training(path, results, title):
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.6), dpi=100)
    for corner, result in results.items():
        lock = result["lock"]
        shown = min(lock.integrator.size, TRAINING_WORDS)
        line, = upper.plot(np.arange(shown), lock.integrator[:shown] / 256, linewidth=0.8, label=corner)
        upper.axvline(lock.locked_word, color=line.get_color(), linestyle=":", linewidth=0.8)

        # code with the frequency offset's ramp taken out, as the dither figure takes it
        settle = lock.locked_word + jtol.SETTLE_MARGIN_WORDS
        codes = np.unwrap(lock.code[settle:].astype(float), period=jtol.CODES)
        after = np.arange(codes.size)
        residual = codes - np.polyval(np.polyfit(after, codes, 1), after)
        lower.step(after[:DITHER_WORDS], residual[:DITHER_WORDS], where="post", linewidth=0.8, color=line.get_color())
    upper.set_ylabel("integrator (codes a word)")
    upper.set_xlabel("word from reset (8 ns), lock dotted")
    upper.set_title(title, fontsize=8)
    upper.grid(True, alpha=0.4)
    upper.legend(fontsize=7, ncol=4)
    lower.set_ylabel("code less its ramp")
    lower.set_xlabel(f"word from {jtol.SETTLE_MARGIN_WORDS} words after lock")
    lower.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(path, metadata=METADATA)
    plt.close(figure)


def run_corner(path):
    inputs = model_inputs.load(path)
    model = jtol.Model(inputs)
    lock = model.run(jtol.LOCK_WORDS)
    print(f"corner = {inputs.corner}")
    if lock.locked_word is None:
        print(f"# no lock within {jtol.LOCK_WORDS} words at +{jtol.PPM:.0f} ppm, so no curve")
        return None
    print(f"lock_word = {lock.locked_word}")
    rows = curve(model, lock.locked_word + jtol.SETTLE_MARGIN_WORDS)
    for frequency, search in rows:
        if search.note:
            print(f"# jtol at {frequency / 1e6:g} MHz: {search.note}")
    for miss in limit_misses(rows):
        print(f"# missed: {miss}")
    return dict(inputs=inputs, model=model, lock=lock, rows=rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("inputs", nargs="+", help="corners' model inputs (JSON), one file a corner")
    parser.add_argument("--plots", default=None, help="folder for the curve, bathtub and training PNGs")
    parser.add_argument("--run", default=None, help="name of the run that measured the inputs, for the titles")
    arguments = parser.parse_args()

    started = time.process_time()
    results = {}
    failed = False
    for path in arguments.inputs:
        result = run_corner(path)
        if result is None:
            failed = True
            continue
        results[result["inputs"].corner] = result
    if len(results) != len(arguments.inputs):
        failed = True

    if arguments.plots and results:
        first = next(iter(results.values()))["inputs"]
        if len(results) == 1:
            tag = first.corner
            assumptions = (f"supply jitter {first.supply_jitter_pp_ps:g} ps pp, "
                           f"sampler offset {first.worst_offset_mv:g} mV")
        else:
            tag = "corners"
            assumptions = "each corner's supply jitter and worst sampler offset"
        source = arguments.run or f"{first.source} runs"
        title = f"Model, inputs from {source}\n+200 ppm, 0.01 UI rms RJ, {assumptions}"
        folder = Path(arguments.plots)
        folder.mkdir(parents=True, exist_ok=True)
        plot_curve(folder / f"jtol_{tag}.png", results, title)
        plot_bathtub(folder / f"bathtub_{tag}.png", results, title)
        plot_training(folder / f"training_{tag}.png", results, title)
    print(f"jtol_curve_cpu_s = {time.process_time() - started:.0f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
