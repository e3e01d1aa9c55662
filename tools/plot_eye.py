#!/usr/bin/env python3
"""Eyes at the data sampler input at each corner, from a sign-off run's lane waveforms."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import run_figures  # noqa: E402
from leytra import lane, measure, sim  # noqa: E402

EYE_WAVE = lane.SAVED[17]

# the bench prints the height to 0.1 mV and the width to 0.001 UI
HEIGHT_ROUNDING_MV = 0.051
WIDTH_ROUNDING_UI = 0.00051


def corner_eye(run, corner):
    """The lane's waveform at the sampler input and its eye, which must be the eye that the bench printed."""
    folder = Path(run) / "leytra" / "spec" / "lane" / corner
    log = folder / "command.log"
    values = run_figures.read(log)
    bits = run_figures.number(values, "prbs7_bits", str(log))
    time, named = sim.read_waves(folder / "lane" / "lane.txt", lane.SAVED)
    volts = named[EYE_WAVE]
    _, period = lane.pattern(1)
    eye = measure.eye(time, volts, lane.UI, settle=lane.EYE_SETTLE, sent=period)
    printed = (run_figures.number(values, "eye_height_mv", str(log)), run_figures.number(values, "eye_width_ui", str(log)))
    if abs(eye.height_mv - printed[0]) > HEIGHT_ROUNDING_MV or abs(eye.width_ui - printed[1]) > WIDTH_ROUNDING_UI:
        raise RuntimeError(f"{corner}: eye {eye.height_mv:.2f} mVppd, {eye.width_ui:.4f} UI from the waveform, "
                           f"{printed[0]} mVppd, {printed[1]} UI in {log}")
    return time, volts, eye, int(bits)


def draw(axes, time, volts, eye, bits, corner):
    grid = np.linspace(0, 2 * lane.UI, 100)
    start = eye.centre_time - lane.UI
    first = start + np.ceil((time[0] + lane.EYE_SETTLE - start) / lane.UI) * lane.UI
    for window in np.arange(first, time[-1] - 2 * lane.UI, lane.UI):
        axes.plot(grid * 1e12, 1e3 * np.interp(window + grid, time, volts), color="tab:blue", linewidth=0.5)
    axes.set_title(f"{corner}: {eye.height_mv:.1f} mVppd, {eye.width_ui:.3f} UI, {bits} bits", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, alpha=0.3)


def save_small(figure, target):
    """PNG on a palette of 64 colours, because the traces' antialiasing leaves too many shades to compress."""
    import io

    from PIL import Image, PngImagePlugin

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "tools/plot_eye.py (make datasheet-plots)")
    Image.open(buffer).convert("RGB").quantize(64).save(target, optimize=True, pnginfo=info)


def main():
    arguments = run_figures.plot_arguments(__doc__)
    corners = arguments.corners.split(",")

    eyes = {}
    try:
        for corner in corners:
            eyes[corner] = corner_eye(arguments.run, corner)
            print(f"{corner}: eye {eyes[corner][2].height_mv:.1f} mVppd, {eyes[corner][2].width_ui:.3f} UI")
    except (RuntimeError, ValueError) as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = 2 if len(corners) > 1 else 1
    rows = (len(corners) + 1) // 2 if len(corners) > 1 else 1
    figure, axes = plt.subplots(rows, columns, figsize=(3.2 * columns, 2.4 * rows + 0.5), dpi=80, squeeze=False,
                                sharex=True, sharey=True)
    for place, corner in zip(axes.flat, corners):
        draw(place, *eyes[corner], corner)
    for place in axes[-1]:
        place.set_xlabel("time (ps)", fontsize=8)
    for place in axes[:, 0]:
        place.set_ylabel("differential (mV)", fontsize=8)
    name = arguments.name or f"sign-off run in {arguments.run}"
    figure.suptitle(f"Data sampler input, lane bench, schematic with the quad extracted\n{name}", fontsize=8)
    figure.tight_layout()
    save_small(figure, arguments.target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
