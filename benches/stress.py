#!/usr/bin/env python3
"""Stress bench: npn13G2 and sg13_lv voltages of every block at 2.625 V, 100 degC, ff and bcs devices."""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
from leytra import sim  # noqa: E402

# One process, AVDD25 and temperature, at two DVDD12 levels. The header moves every model section, the
# temperature and both supplies, so the decks are the same at every corner. They run once, at the corner whose
# process and device sections they use.
STRESS = ("ff", "bcs", 2.625, 100.0)
STRESS_LV = (("stress_hot", 1.26), ("stress_hot_lv_low", 1.14))
STRESS_CORNER = sim.CORNERS["fast_cold"]


def stress_header(header, process, devices, vdd, vdd_lv, temp):
    """The corner's header moved to another supply, temperature and set of model sections. Every line that
    is moved must be found exactly once, so that no figure falls back to the corner's own."""
    text = header.read_text()
    moves = [(r"(cornerMOSlv\.lib) mos_\w+", rf"\1 mos_{process}"),
             (r"(cornerMOShv\.lib) mos_\w+", rf"\1 mos_{process}"),
             (r"(cornerRES\.lib) res_\w+", rf"\1 res_{devices}"),
             (r"(cornerCAP\.lib) cap_\w+", rf"\1 cap_{devices}"),
             (r"(cornerHBT\.lib) hbt_\w+", rf"\1 hbt_{devices}"),
             (r"(cornerDIO\.lib) dio_\w+", rf"\1 dio_{process}"),
             (r"(?m)^\.temp .*$", f".temp {temp}"),
             (r"(?m)^\.param vdd=.*$", f".param vdd={vdd}"),
             (r"(?m)^\.param vdd_lv=.*$", f".param vdd_lv={vdd_lv}")]
    for pattern, replacement in moves:
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            raise RuntimeError(f"{header}: {count} lines match {pattern!r}, not one")
    return text


def stress_points(body, header):
    """{(level name, state): node voltages} at the hot stress points. Each state takes one ramp: AVDD25 rises to
    the stress supply with DVDD12 at its first level, then DVDD12 falls to the second over a few more steps, each
    point from the last, which saves a second ramp of the whole lane.

    The tree's first flip-flops keep the state they took at the first level, so at the second they can sit in
    the other state than a ramp at that level alone would leave them in. Both are operating points of the lane.
    """
    process, devices, vdd, temp = STRESS
    (first, high), (second, low) = STRESS_LV
    folder = sim.run_folder("stress_hot")
    moved = folder / "stress_header.spice"
    moved.write_text(stress_header(header, process, devices, vdd, high, temp))
    found = {}
    for state, clock, data in blocks.STATES:
        points = blocks.ramp_point(body, folder, f"stress_{state}", vdd, (state, clock, data, (high, low)),
                                   header=moved, kind="stress")
        found[(first, state)], found[(second, state)] = points[high][0], points[low][0]
    return found


def measure():
    """Prints the worst stress figures of the three states at both DVDD12 levels, at the stress corner only."""
    # The deck and the moved header are built at every corner, so that a garbled netlist or header fails there too.
    folder = sim.run_folder("stress")
    header, _ = sim.header_and_cells(folder)
    process, devices, vdd, temp = STRESS
    stress_header(header, process, devices, vdd, STRESS_LV[0][1], temp)
    body, lines = blocks.operating_deck()
    print(f"stress_deck_instances = {len(lines)}")
    if not blocks.is_corner(sim.corner(), STRESS_CORNER):
        print(f"note: the hot stress decks are not run at {sim.corner_name()}: they move every model section, the "
              "temperature and both supplies, so they are the same at every corner, and they run once, at "
              "fast_cold, whose process and device sections they use")
        return

    hot = {}
    for (name, state), volts in stress_points(body, header).items():
        hot.setdefault(name, {})[state] = blocks.stress_figures(volts, lines)
    for name, by_state in hot.items():
        if set(by_state) != {state for state, *_ in blocks.STATES}:
            raise RuntimeError(f"{name} has stress points at {sorted(by_state)}, not at the three states")
        by_cell = blocks.worst(list(by_state.values()))[0]
        values = blocks.totals(by_cell)
        for figure in ("vce_max", "vbc_max", "lv_max"):
            print(f"{name}_{figure}_v = {values[figure]:.3f}")
        for cell, found in sorted(by_cell.items()):
            for figure in ("vce_max", "vbc_max", "lv_max"):
                if figure in found:
                    print(f"{name}_{figure}_{cell}_v = {found[figure]:.3f}")
        for state, point in by_state.items():
            values = blocks.totals(point[0])
            for figure in ("vce_max", "vbc_max", "lv_max"):
                print(f"{name}_{figure}_{state}_v = {values[figure]:.3f}")


def main():
    parser = argparse.ArgumentParser(description="stress bench at one corner")
    parser.add_argument("--corner", default=None)
    arguments = parser.parse_args()
    if arguments.corner:
        os.environ["LEYTRA_CORNER"] = arguments.corner
    measure()
    used = [resource.getrusage(who) for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)]
    print(f"stress_cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.0f}")


if __name__ == "__main__":
    main()
