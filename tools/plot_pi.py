#!/usr/bin/env python3
"""Interpolator phase and step against code at each corner, from a sign-off run's pi bench logs."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import run_figures  # noqa: E402

PERIOD_PS = 125.0
CODES = 64
STEP_LIMIT_PS = 4.0
SLICES = {"i": "phase_ps_", "q": "q_phase_ps_"}

# the bench prints phases and steps to 0.001 ps
ROUNDING_PS = 0.0021


def phases(values, prefix, where=""):
    curve = np.array([run_figures.number(values, f"{prefix}{code}", where) for code in range(CODES)])
    if np.any((curve < 0) | (curve >= PERIOD_PS)):
        raise RuntimeError(f"{prefix} phases in {where} leave [0, {PERIOD_PS:g}) ps")
    return curve


def steps(curve):
    """Step from each code to the next, 63 to 0 last, on a curve that must rise through one period."""
    step = np.diff(np.append(curve, curve[0])) % PERIOD_PS
    if np.any(step <= 0) or np.any(step >= PERIOD_PS / 2):
        raise RuntimeError("the phase does not rise from every code to the next")
    return step


def slice_figures(values, where=""):
    """Largest step and its code for each slice, checked against the bench's own figures."""
    figures = {}
    for name, prefix in SLICES.items():
        step = steps(phases(values, prefix, where))
        code = int(np.argmax(step))
        bench = run_figures.number(values, f"{name}_max_step_ps", where)
        if abs(step[code] - bench) > ROUNDING_PS:
            raise RuntimeError(f"largest {name} step {step[code]:.3f} ps from the phases, {bench:.3f} ps in {where}")
        bench_code = run_figures.number(values, f"{name}_max_step_code", where)
        if bench_code not in range(CODES) or step[code] - step[int(bench_code)] > ROUNDING_PS:
            raise RuntimeError(f"largest {name} step from code {code} by the phases, from {bench_code:g} in {where}")
        if run_figures.number(values, f"{name}_monotonic", where) != 1:
            raise RuntimeError(f"the bench in {where} finds the {name} slice not monotonic, its phases do")
        figures[name] = (float(step[code]), code, step)
    return figures


def plot(path, curves, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.8), dpi=80, sharex=True)
    codes = np.arange(CODES)
    for corner, (curve, figures) in curves.items():
        unwrapped = curve[0] + np.concatenate(([0.0], np.cumsum(figures["i"][2][:-1])))
        line, = upper.plot(codes, unwrapped - curve[0] - codes * PERIOD_PS / CODES, linewidth=1, label=corner)
        lower.plot(codes, figures["i"][2], color=line.get_color(), linewidth=1)
        lower.plot(codes, figures["q"][2], color=line.get_color(), linewidth=1, linestyle=":")
    lower.axhline(STEP_LIMIT_PS, color="black", linestyle="--", linewidth=0.8)
    lower.axhline(PERIOD_PS / CODES, color="grey", linewidth=0.6)
    upper.set_ylabel("I phase less 1.953 ps a code (ps)")
    upper.set_title(title, fontsize=8)
    upper.legend(fontsize=7, ncol=4)
    upper.grid(True, alpha=0.4)
    lower.set_ylabel("step to the next code (ps)")
    lower.set_xlabel("code (step from 63 closes to code 0), I solid, Q dotted")
    lower.set_ylim(0, STEP_LIMIT_PS + 0.5)
    lower.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "tools/plot_pi.py (make datasheet-plots)"})
    plt.close(figure)


def main():
    arguments = run_figures.plot_arguments(__doc__)

    curves = {}
    try:
        for corner in arguments.corners.split(","):
            path = run_figures.log_path(arguments.run, "pi", corner)
            values = run_figures.read(path)
            figures = slice_figures(values, str(path))
            curves[corner] = (phases(values, SLICES["i"], str(path)), figures)
            print(f"{corner}: largest step I {figures['i'][0]:.3f} ps ({figures['i'][1]} to {(figures['i'][1] + 1) % CODES}), "
                  f"Q {figures['q'][0]:.3f} ps ({figures['q'][1]} to {(figures['q'][1] + 1) % CODES})")
    except RuntimeError as error:
        print(f"plot_pi: {error}", file=sys.stderr)
        return 1
    name = arguments.name or f"sign-off run in {arguments.run}"
    plot(arguments.target, curves, f"Interpolator, schematic, pi bench of the {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
