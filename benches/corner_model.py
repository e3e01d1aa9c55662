"""The lane model at one corner: its transistor inputs, its figures, and the code the logic finds on it."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_inputs  # noqa: E402
from leytra import jtol, lane, logic_harness, model_inputs as inputs_file, model_lane, sim  # noqa: E402


def measured_inputs(report=print, supply_jitter_pp_ps=None):
    """The corner's model inputs, measured on the transistors of this run."""
    table, _ = model_inputs.measure_corner(sim.run_folder("model_inputs"), supply_jitter_pp_ps, report)
    model_inputs.write(table, sim.run_folder("model") / "inputs.json")
    return inputs_file.parse(table)


def model_figures(inputs):
    """Lock time, jitter tolerance and dither at the corner, printed and returned."""
    figures = jtol.model_figures(inputs)
    jtol.print_figures(figures)
    return figures


def data_offset_ui(inputs, bits, sent, first_rise):
    """Start of a bit interval at the sampler input after the I clock's rising crossing, in UI modulo one.

    The phase model counts its bit intervals from its own time zero, which is the bench I clock's rising
    crossing, so the model eye's centre in the lane's own time places the data for the logic's run.
    """
    eye = model_lane.model_lane_eye(inputs, bits, 0, first_rise, sent=sent)
    return ((eye.centre_time - lane.UI / 2 - first_rise) / lane.UI) % 1.0


def recovered_code(inputs, bits, sent, first_rise, report=print):
    """The code the lane applies: the RTL locks from reset at 0 ppm, closed on the model, and the unwrapped
    mean of its codes over the lock windows is taken modulo 64 and rounded. The lock word's own code is one
    point of the limit cycle, printed beside it."""
    offset = data_offset_ui(inputs, bits, sent, first_rise)
    point = logic_harness.code_at_lock(timing=inputs, offset_ui=offset, ppm=0.0, seed=1)
    report(f"model_data_offset_ui = {offset:.4f}")
    report(f"code_at_lock = {point.code}")
    report(f"code_lock_mean = {point.mean:.2f}")
    report(f"code_applied = {point.applied}")
    return point.applied
