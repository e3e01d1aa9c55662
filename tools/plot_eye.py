#!/usr/bin/env python3
"""Plots the eye at the data sampler input from a lane run's waveforms (build/run/CORNER/lane/lane.txt)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from leytra import lane, measure  # noqa: E402

SETTLE = 4e-9


def main():
    source, target, title = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    time, waves = lane.read_table(source, 20)
    volts = waves[17]
    _, period = lane.pattern(1)
    eye = measure.eye(time, volts, lane.UI, settle=SETTLE, sent=period)
    start = eye.centre_time - lane.UI
    grid = np.linspace(0, 2 * lane.UI, 200)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    first = start + np.ceil((time[0] + SETTLE - start) / lane.UI) * lane.UI
    for window in np.arange(first, time[-1] - 2 * lane.UI, lane.UI):
        axes.plot(grid * 1e12, 1e3 * np.interp(window + grid, time, volts), color="tab:blue", linewidth=0.5, alpha=0.4)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("differential voltage (mV)")
    axes.set_title(f"{title}\nheight {eye.height_mv:.0f} mVppd, width {eye.width_ui:.2f} UI")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
