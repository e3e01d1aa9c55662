"""CTLE small-signal response, pad capacitance and front-end operating point at one corner."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import frontend  # noqa: E402
from leytra import lane, sim  # noqa: E402

NYQUIST = 8e9
START, STOP = 10e6, 40e9
POINTS_PER_DECADE = 40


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
    """Differential voltage at the quad's data inputs over the differential pad voltage, from 10 MHz to 40 GHz.

    The pads are driven from 50 ohm at the driver's level with no channel, and the quad loads the CTLE with its
    clocks parked (I and Q high), so two of its four first latches track and two hold, as on average in operation.
    Returns frequencies, the complex response and the quad's input level.
    """
    body = f"""
{lane.bench_files()}
vavdd avdd 0 dc {{vdd}}
iref avdd iref dc 100u
xbias iref vbias avdd 0 bias

* pads from 50 ohm
vdrvp sdrvp 0 dc {{vdd-0.2}} ac 0.5
vdrvn sdrvn 0 dc {{vdd-0.2}} ac -0.5
rdrvp sdrvp padp 50
rdrvn sdrvn padn 50
xfront padp padn inp inn avdd 0 vbias frontend

* quad with parked clocks
vclk_h sclk_h 0 dc {{vdd}}
vclk_l sclk_l 0 dc {{vdd-0.3}}
rclk_ip sclk_h ck_ip 50
rclk_in sclk_l ck_in 50
rclk_qp sclk_h ck_qp 50
rclk_qn sclk_l ck_qn 50
xquad inp inn ck_ip ck_in ck_qp ck_qn d0p d0n e0p e0n d1p d1n e1p e1n ckrt_p ckrt_n avdd 0 vbias sampler_quad

.control
op
print v(inp) v(inn)
ac dec {POINTS_PER_DECADE} {START:g} {STOP:g}
set wr_singlescale
wrdata {folder}/ctle_ac.txt v(inp)-v(inn) v(padp)-v(padn)
.endc
"""
    log = sim.run(body, folder, "ctle_ac")
    levels = {}
    for line in log.split("\n"):
        found = re.match(r"\s*v\((inp|inn)\)\s*=\s*(\S+)", line)
        if found:
            levels[found[1]] = float(found[2])
    if set(levels) != {"inp", "inn"}:
        raise RuntimeError("the quad's input levels are missing from the log")
    data = np.loadtxt(folder / "ctle_ac.txt")
    if data.ndim != 2 or data.shape[1] != 5 or data.shape[0] < 20 * np.log10(STOP / START):
        raise RuntimeError("the AC run wrote no whole response")
    output = data[:, 1] + 1j * data[:, 2]
    pads = data[:, 3] + 1j * data[:, 4]
    if np.any(np.abs(pads) < 1e-3):
        raise RuntimeError("the pads carry no signal at some frequency")
    return data[:, 0], output / pads, 0.5 * (levels["inp"] + levels["inn"])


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

    frequency, response, _ = ctle_response(folder)
    figures = ac_figures(frequency, response)
    print(f"ctle_dc_gain_db = {figures['dc_gain_db']:.2f}")
    print(f"ctle_peak_gain_db = {figures['peak_gain_db']:.2f}")
    print(f"ctle_peak_ghz = {figures['peak_ghz']:.2f}")
    print(f"ctle_boost_8ghz_db = {figures['boost_db']:.2f}")
    print(f"pad_capacitance_ff = {1e15 * pad_capacitance(folder):.1f}")


if __name__ == "__main__":
    main()
