#!/usr/bin/env python3
"""Writes the model-input test cases in tests/cases from made-up, plausible corner figures."""

import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def valid_case():
    """A degenerated-pair front end (zero at 1.5 GHz, poles at 8 and 20 GHz, 30 ps of delay) and interpolator
    curves with a sine of 1.5 ps peak on the ideal steps."""
    frequency = np.logspace(7, np.log10(40e9), 73)
    s = 1j * frequency
    gain = 0.5 * (1 + s / 1.5e9) / ((1 + s / 8e9) * (1 + s / 20e9)) * np.exp(-2j * np.pi * frequency * 30e-12)
    codes = np.arange(64)
    d0 = np.mod(40.0 + codes * 125 / 64 + 1.5 * np.sin(2 * np.pi * codes / 16), 125)
    e0 = np.mod(d0 + 31.25 + 0.5 * np.cos(2 * np.pi * codes / 16), 125)
    return {"corner": "typ", "source": "schematic",
            "ctle": {"frequency_hz": frequency.tolist(), "gain_real": gain.real.tolist(),
                     "gain_imag": gain.imag.tolist()},
            "d0_instant_ps": np.round(d0, 4).tolist(), "e0_instant_ps": np.round(e0, 4).tolist(),
            "aperture_ps": {"0": 4.2, "22": 4.5, "43": 4.1},
            "edge_window_ps": {"change": -2.5, "repeat": 1.5},
            "offset_mv": [1.2, -3.1, 0.4, 2.2], "offset_seeds": [11, 12, 13, 14],
            "supply_jitter_pp_ps": 1.8}


def main():
    case = valid_case()
    (CASES / "model_inputs_typ.json").write_text(json.dumps(case, indent=1) + "\n")

    # garbled: one code short, and a file cut off in the middle
    short = dict(case, d0_instant_ps=case["d0_instant_ps"][:63])
    (CASES / "model_inputs_short_curve.json").write_text(json.dumps(short, indent=1) + "\n")
    text = json.dumps(case, indent=1)
    (CASES / "model_inputs_truncated.json").write_text(text[: len(text) // 2])
    return 0


if __name__ == "__main__":
    sys.exit(main())
