#!/usr/bin/env python3
"""Checks the channel ladder against its scikit-rf network and draws doc/channel_loss.png."""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leytra import channel  # noqa: E402
from leytra.channel import _ngspice  # noqa: E402


def cpu_seconds(netlist, folder, stop=20e-9, step=0.5e-12):
    """Child CPU time of a transient of both sides, driven by opposite pulses."""
    sides = "".join(f"vsource_{side} src_{side} 0 pulse(0 {level} 0 20p 20p 42.5p 125p)\n"
                    f"rsource_{side} src_{side} in_{side} 50\nxline_{side} in_{side} out_{side} 0 channel\n"
                    f"rload_{side} out_{side} 0 50\n" for side, level in (("p", 2), ("n", -2)))
    deck = f"Channel ladder CPU time\n{netlist}\n{sides}.control\ntran {step} {stop} 0 {step}\n.endc\n.end\n"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    _ngspice(deck, folder, "ladder_cpu")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def plot(path, frequencies, ladder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    model = np.linspace(0, 20e9, 401)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(model / 1e9, 20 * np.log10(abs(channel.s21(model))), label="scikit-rf network")
    keep = frequencies <= 20e9
    axes.plot(frequencies[keep] / 1e9, 20 * np.log10(abs(ladder[keep])), "--", label="ngspice ladder (AC)")
    loss = channel.loss_db()
    axes.plot([8], [-loss], "o", color="black")
    axes.annotate(f"{-loss:.2f} dB at 8 GHz", (8, -loss), textcoords="offset points", xytext=(8, 8))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S21 (dB)")
    axes.set_xlim(0, 20)
    axes.set_title("Channel S21: scikit-rf RLGC network, 200 fF pads, 50 ohm ports", fontsize=10)
    axes.grid(True, alpha=0.4)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", action="store_true", help="also write doc/channel_loss.png")
    parser.add_argument("--cpu", action="store_true", help="also time 20 ns of both sides")
    arguments = parser.parse_args()

    folder = ROOT / "build/run/channel"
    netlist = (ROOT / "spice/channel.spice").read_text()

    frequencies, ladder = channel.ladder_s21(netlist, folder, start=100e6, stop=30e9, points=300)
    model = channel.s21(frequencies)
    error_db = 20 * np.log10(abs(ladder) / abs(model))
    at_nyquist = 20 * np.log10(abs(np.interp(channel.NYQUIST, frequencies, abs(ladder))))
    print(f"loss_8g_model_db = {channel.loss_db():.3f}")
    print(f"loss_8g_ladder_db = {-at_nyquist:.3f}")
    for top in (10e9, 20e9, 30e9):
        keep = frequencies <= top
        print(f"ladder_error_to_{top / 1e9:.0f}g_db = {abs(error_db[keep]).max():.3f}")
    print(f"ladder_error_to_30g_abs = {abs(ladder - model).max():.4f}")

    times, values = channel.ladder_pulse(netlist, folder)
    reference_times, reference_values = channel.pulse_response(edge=20e-12, span=8e-9)
    keep = reference_times <= times[-1]
    figures = channel.compare_pulses(times, values, reference_times[keep], reference_values[keep])
    print(f"pulse_peak_model_v = {reference_values.max():.4f}")
    print(f"pulse_peak_ratio = {figures['peak_ratio']:.4f}")
    print(f"pulse_peak_shift_ps = {figures['peak_shift'] * 1e12:.3f}")
    print(f"pulse_worst_difference = {figures['worst_difference']:.4f}")
    print(f"pulse_agrees = {int(channel.pulses_agree(figures))}")

    if arguments.cpu:
        print(f"cpu_20ns_both_sides_s = {cpu_seconds(netlist, folder):.1f}")
    if arguments.plot:
        plot(ROOT / "doc/channel_loss.png", frequencies, ladder)


if __name__ == "__main__":
    main()
