"""CTLE small-signal response, pad capacitance and front-end operating point at one corner."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import frontend  # noqa: E402
from leytra import sim  # noqa: E402

NYQUIST = 8e9


def ac_figures(frequency, response, at=NYQUIST):
    """DC gain, peak gain and its frequency, and the boost at `at` over DC, from a response that starts near DC."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 3:
        raise ValueError("frequency and response must be 1-D, of one length and three points or more")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(response)):
        raise ValueError("frequency or response holds NaN or infinite values")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency is not rising")
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep")
    gain = 20 * np.log10(np.abs(response))
    peak = int(np.argmax(gain))
    at_gain = float(np.interp(np.log10(at), np.log10(frequency), gain))
    return dict(dc_gain_db=float(gain[0]), peak_gain_db=float(gain[peak]), peak_ghz=float(frequency[peak] / 1e9),
                boost_db=at_gain - float(gain[0]))


def pad_capacitance(folder):
    """Pad capacitance from the imaginary part of its admittance at the Nyquist frequency, at the input level."""
    body = f"""
vavdd avdd 0 dc {{vdd}}
vpad pad 0 dc {{vdd-0.1}} ac 1
xpad pad core avdd 0 pad_esd
.control
ac lin 1 {NYQUIST:g} {NYQUIST:g}
let pad_capacitance = imag(-i(vpad))/(2*pi*{NYQUIST:g})
print pad_capacitance
.endc
"""
    log = sim.run(body, folder, "pad_ac")
    for line in log.split("\n"):
        if line.startswith("pad_capacitance = "):
            return float(line.split("=")[1])
    raise RuntimeError("pad_capacitance is missing from the log")


def ctle_response(folder):
    """Differential gain from the CTLE's input pins to its outputs, driven from 50 ohm at the pads."""
    body = f"""
vdrvp drvp_source 0 dc {{vdd-{frontend.DRIVE / 2:g}}} ac 0.5
vdrvn drvn_source 0 dc {{vdd-{frontend.DRIVE / 2:g}}} ac -0.5
rdrvp drvp_source padp 50
rdrvn drvn_source padn 50
{frontend.circuit(tone=False, line=False)}
.control
ac dec 40 10meg 40g
wrdata {folder}/ctle_ac.txt v(outp)-v(outn) v(xfront.corep)-v(xfront.coren)
.endc
"""
    sim.run(body, folder, "ctle_ac")
    data = np.loadtxt(folder / "ctle_ac.txt")
    if data.ndim != 2 or data.shape[1] < 6:
        raise RuntimeError("the AC run wrote no response")
    output = data[:, 1] + 1j * data[:, 2]
    pins = data[:, 4] + 1j * data[:, 5]
    return data[:, 0], output / pins


def main():
    parser = argparse.ArgumentParser(description="CTLE AC bench at one corner")
    parser.add_argument("--corner", default=None)
    arguments = parser.parse_args()
    if arguments.corner:
        os.environ["LEYTRA_CORNER"] = arguments.corner
    folder = sim.run_folder("ctle_ac")
    _, cells = sim.header_and_cells(folder)

    stress, current, unit = frontend.operating_point(folder, cells)
    print(f"ctle_current_ma = {1e3 * current:.3f}")
    print(f"bias_unit_ua = {1e6 * unit:.1f}")
    for block, name in (("xfront", "frontend"), ("xbias", "bias")):
        for figure in ("vce_min", "vce_max", "vbc_max"):
            print(f"{name}_{figure}_v = {stress[block][figure]:.3f}")

    frequency, response = ctle_response(folder)
    figures = ac_figures(frequency, response)
    print(f"ctle_dc_gain_db = {figures['dc_gain_db']:.2f}")
    print(f"ctle_peak_gain_db = {figures['peak_gain_db']:.2f}")
    print(f"ctle_peak_ghz = {figures['peak_ghz']:.2f}")
    print(f"ctle_boost_8ghz_db = {figures['boost_db']:.2f}")
    print(f"pad_capacitance_ff = {1e15 * pad_capacitance(folder):.1f}")


if __name__ == "__main__":
    main()
