#!/usr/bin/env python3
"""Blocks bench: power by block and energy per bit, and device voltages of every block at its operating point."""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import corner_model  # noqa: E402
import tree as tree_bench  # noqa: E402
from leytra import lane, netlist, sim  # noqa: E402

BIT_RATE = 16e9
CELLS = ("bias", "decap_avdd", "decap_dvdd", "pad_esd", "rx_term", "ctle", "clock_input", "pi_core", "clock_buffer",
         "clock_follower", "sampler_quad", "retimer", "divider", "demux_4g", "demux_2g", "cml_to_cmos", "tree_first")
# The termination carries the far-end driver's current, which is not the lane's.
NOT_COUNTED = ("rx_term",)
# The specification holds energy at the typical corner, where the tree transient for DVDD12's switching runs.
ENERGY_CORNER = sim.CORNERS["typ"]
# The bench clocks balanced, and every clock and data pair at one full state and at the other, as (name, clock,
# data): the clock from -1 to +1 (positive side low to high) and the far-end data from 0 to 1. The balanced point
# holds the data at zero, because its ramp with the data at half swing does not converge at fast_cold.
STATES = (("balanced", 0.0, 0.0), ("high", 1.0, 1.0), ("low", -1.0, 0.0))
STRESS_LV_STEPS = 3
LIMITS = {"vce_max": 1.6, "vbc_max": 0.35, "lv_max": 1.32}


def lane_text():
    """Everything the lane is made of, for flattening."""
    _, cells = sim.header_and_cells(sim.run_folder("blocks"))
    parts = [cells.read_text()] + [(ROOT / "spice" / f"{name}.spice").read_text()
                                   for name in ("frontend", "clock_path", "deserializer", "tree", "lane")]
    return "\n".join(parts)


def operating_deck(code=0):
    """The lane with every cell at the top, each fed through its own bench ammeters. No analysis yet."""
    subcircuits, _ = netlist.parse(lane_text())
    first = " ".join(f"f{k}" for k in range(16))
    top = [f"xlane {lane.LANE_PORTS} {lane.control_ports()} iref {first} k2 k2b avdd 0 dvdd 0 lane".split()]
    lines, meters = [], []
    for line in netlist.to_cells(subcircuits, top, set(CELLS)):
        words = line.split()
        name, model = words[0], cell_of(line)
        ports = subcircuits[model].ports if model in subcircuits else []
        for index, port in enumerate(ports):
            if port in ("avdd", "dvdd") and words[1 + index] in ("avdd", "dvdd"):
                supply = words[1 + index]
                words[1 + index] = f"{supply}_{name}"
                meters.append(f"vmeter_{port}_{name} {supply} {supply}_{name} 0")
        lines.append(" ".join(words))
    body = "\n".join([lane.bench_files(), lane.supplies(tone=False), lane.clocks(), lane.controls(code),
                      lane.driver([0, 0]), *lines, *meters])
    return body, lines


def cell_of(instance_line):
    return [word for word in instance_line.split() if "=" not in word][-1]


def supply_currents(currents, lines):
    """{cell: [AVDD25 amps, DVDD12 amps]} summed over the cell's instances."""
    found = {}
    for line in lines:
        name, cell = line.split()[0].lower(), cell_of(line)
        for index, port in enumerate(("avdd", "dvdd")):
            meter = f"vmeter_{port}_{name}"
            if meter in currents:
                found.setdefault(cell, [0.0, 0.0])[index] += currents[meter]
    if not found:
        raise RuntimeError("the operating point gave no supply currents")
    return found


def stress_figures(volts, lines):
    """({cell: {figure: value}}, smallest tail Vce, smallest and largest clock pair Vce and Vbc) at one point.
    A tail is an npn13G2 on vbias, and a clock pair is the lower pair of a stacked latch: its emitter is a
    tail's collector and its collector another npn13G2's emitter."""
    subcircuits, _ = netlist.parse(lane_text())
    devices = netlist.flatten(subcircuits, [line.lower().split() for line in lines])
    by_instance = netlist.stress(devices, volts)
    by_cell = {}
    for line in lines:
        name, cell = line.split()[0].lower(), cell_of(line)
        for figure, value in by_instance.get(name, {}).items():
            by_cell.setdefault(cell, {})[figure] = PICK[figure](by_cell.get(cell, {}).get(figure, value), value)

    def level(node):
        return 0.0 if node in ("0", "gnd") else volts[node]

    hbts = [device for device in devices if device.model == "npn13g2"]
    tails = [device for device in hbts if device.nodes["b"].endswith("vbias")]
    emitters = {device.nodes["e"] for device in hbts}
    collectors = {device.nodes["c"] for device in tails}
    pairs = [device for device in hbts if device.nodes["e"] in collectors and device.nodes["c"] in emitters]
    if not tails or not pairs:
        raise RuntimeError(f"the lane has {len(tails)} tails and {len(pairs)} clock pairs")
    headroom = {
        "tail_vce_min": min(level(device.nodes["c"]) - level(device.nodes["e"]) for device in tails),
        "clock_pair_vce_min": min(level(device.nodes["c"]) - level(device.nodes["e"]) for device in pairs),
        "clock_pair_vbc_max": max(level(device.nodes["b"]) - level(device.nodes["c"]) for device in pairs),
    }
    return by_cell, headroom


PICK = {"vce_min": min, "vce_max": max, "vbc_max": max, "lv_max": max,
        "tail_vce_min": min, "clock_pair_vce_min": min, "clock_pair_vbc_max": max}


def worst(points):
    """The worst of several points' stress_figures: the smallest of each minimum and the largest of each
    maximum, cell by cell."""
    if not points:
        raise RuntimeError("no operating point to take the worst of")
    by_cell, headroom = {}, {}
    for cells, figures in points:
        for cell, values in cells.items():
            for figure, value in values.items():
                known = by_cell.setdefault(cell, {})
                known[figure] = PICK[figure](known.get(figure, value), value)
        for figure, value in figures.items():
            headroom[figure] = PICK[figure](headroom.get(figure, value), value)
    return by_cell, headroom


def totals(by_cell):
    """The lane's vce_min, vce_max, vbc_max and lv_max over every cell."""
    found = {}
    for figure in ("vce_min", "vce_max", "vbc_max", "lv_max"):
        values = [values[figure] for values in by_cell.values() if figure in values]
        if not values:
            raise RuntimeError(f"no cell has a {figure} figure")
        found[figure] = PICK[figure](values)
    return found


# the three states, each from its own supply ramp

def moved_body(body, vdd, point, step=None):
    """The operating deck with AVDD25's ramp source moved onto bench_ramp and AVDD25 held at vdd past it, and the
    bench clocks and the far-end driver's data held at the point's states. If the point has two DVDD12 levels,
    every DVDD12-level bench source holds the first until the ramp reaches vdd and then falls to the second over
    STRESS_LV_STEPS more steps of the ramp. Returns the deck and the sources to check at each point as (positive
    node, negative node, kind, offset, gain): the source reads offset + gain * (clock, data or DVDD12 level)."""
    name, clock, data, levels = point
    checks = []

    def ramp(found):
        checks.append((found[1], found[2], "ramp", 0.0, 1.0))
        return (f"{lane.RAMP_SOURCE} bench_ramp 0 dc {vdd:g}\n"
                f"b{lane.RAMP_SOURCE[1:]} {found[1]} {found[2]} v=min(v(bench_ramp), {vdd:g})")

    moved, ramps = re.subn(rf"(?m)^{lane.RAMP_SOURCE} (\S+) (\S+) dc \{{vdd\}}$", ramp, body)

    # bench clocks, each a sine's offset and its amplitude times the clock state
    def clock_source(found):
        offset, amplitude = float(found[4]), float(found[6])
        if abs(float(found[5]) - offset) > 1e-9:
            raise RuntimeError(f"{found[1]} has a DC level of {found[4]} and a sine offset of {found[5]}")
        checks.append((found[2], found[3], "clock", offset, amplitude))
        return f"{found[1]} {found[2]} {found[3]} dc {offset + amplitude * clock:.9g}"

    moved, clocks = re.subn(r"(?m)^(vc[iq][pn]) (\S+) (\S+) dc (\S+) sin\((\S+) (\S+) ([^)]*)\)$", clock_source,
                            moved)

    # far-end data
    def data_source(found):
        bits = [float(value) for value in re.sub(r"(?m)^\+", " ", found[3]).split()[1::2]]
        if any(bits):
            raise RuntimeError(f"the far-end data starts from {bits}, not from a steady zero")
        checks.append((found[1], found[2], "data", 0.0, 1.0))
        return f"vdata {found[1]} {found[2]} dc {data:.9g}"

    moved, drivers = re.subn(r"(?m)^vdata (\S+) (\S+) pwl\(((?:\n\+ [^\n]*?[^)\n][^\n]*)*)\n\+ \)$", data_source,
                             moved)

    # DVDD12 levels
    sources = 0
    if levels is not None:
        high, low = levels
        fall = vdd + STRESS_LV_STEPS * step
        moved += (f"\nbdvdd_level dvdd_level 0 v=pwl(v(bench_ramp), 0, {high:g}, {vdd:.9g}, {high:g}, "
                  f"{fall:.9g}, {low:g}, {fall + step:.9g}, {low:g})")

        def level(found):
            gain = found[4] or "1"
            checks.append((found[2], found[3], "level", 0.0, float(gain)))
            return f"b{found[1]} {found[2]} {found[3]} v={gain}*v(dvdd_level)"

        moved, sources = re.subn(r"(?m)^v(\w+) (\w+) (\w+) dc \{vdd_lv(?:\*([01]))?\}$", level, moved)
        if sources == 0 or "vdd_lv" in moved:
            raise RuntimeError(f"the deck moved {sources} DVDD12-level sources, and every DVDD12 level must "
                               "follow the ramp")
    if ramps != 1 or clocks != 4 or drivers != 1:
        raise RuntimeError(f"the deck moved {ramps} ramp sources, {clocks} bench clocks and {drivers} data "
                           "sources, not one, four and one")
    return moved, checks


def check_point(names, row, point, checks, vdd, tolerance=1e-4):
    """Fails unless AVDD25, the clock and data states and DVDD12 sit where the point puts them at every moved
    source. The point's level is one DVDD12 level or None."""
    column = {name: index for index, (name, _) in enumerate(names)}
    name, clock, data, lv = point

    def level(node):
        if node == "0":
            return 0.0
        if f"v({node})" not in column:
            raise RuntimeError(f"the ramp's results lack v({node})")
        return row[column[f"v({node})"]]

    for positive, negative, kind, offset, gain in checks:
        meant = {"ramp": vdd, "clock": offset + gain * clock, "data": offset + gain * data,
                 "level": gain * (lv or 0.0)}[kind]
        reached = level(positive) - level(negative)
        if abs(reached - meant) > tolerance:
            raise RuntimeError(f"at {name} the source on {positive} reads {reached:.4f} V, not {meant:.4f} V")


def read_ramp(path, point, checks, vdd, step):
    """{DVDD12 level or None: (node voltages, every value)} from a ramp's raw file: the point where the ramp
    reaches vdd, and with two DVDD12 levels the last point, where DVDD12 has fallen to the second. Each must sit
    where the point puts its sources."""
    names, rows = lane.raw_table(path)
    column = {name: index for index, (name, _) in enumerate(names)}
    if "v(v-sweep)" not in column:
        raise RuntimeError(f"{path} holds no sweep values")
    sweep = rows[:, column["v(v-sweep)"]]
    name, clock, data, levels = point
    if levels is None:
        picks = [(None, vdd, len(rows) - 1)]
    else:
        fall = vdd + STRESS_LV_STEPS * step
        picks = [(levels[0], vdd, int(abs(sweep - vdd).argmin())), (levels[1], fall, len(rows) - 1)]
    found = {}
    for level, ramp, index in picks:
        if abs(sweep[index] - ramp) > step / 4:
            raise RuntimeError(f"{path} holds no point at {ramp:.4f} V for {name} (nearest {sweep[index]:.4f} V)")
        check_point(names, rows[index], (name, clock, data, level), checks, vdd)
        found[level] = (lane.circuit_volts(names, rows[index]),
                        {label: float(value) for label, value in zip(names, rows[index])})
    return found


def ramp_point(body, folder, name, vdd, point, header=None, kind="blocks"):
    """{DVDD12 level or None: (node voltages, every value)} at one state. AVDD25 rises to vdd in small steps, each
    from the last, because a plain operating point of the whole lane fails in ngspice. Each state takes a ramp of
    its own, because a DC sweep of the bench clocks from one state to another does not converge."""
    step = lane.ramp_step(vdd)
    moved, checks = moved_body(body, vdd, point, step)
    stop = vdd + (STRESS_LV_STEPS + 0.5) * step if point[3] is not None else vdd
    lane.dc_ramp(f"{moved}\n{{settings}}\n.control\nset filetype=ascii\ndc {lane.RAMP_SOURCE} 0 {stop:.6g} {step:.6g}\n"
                 f"write {folder}/{name}.raw\n.endc", folder, name, f"{kind}_{point[0]}", header=header)
    return read_ramp(folder / f"{name}.raw", point, checks, vdd, step)


def meter_currents(values):
    """{source: amps} of the bench ammeters and sources at one point."""
    return {found[1]: value for (label, kind), value in values.items()
            if kind == "current" and (found := re.fullmatch(r"i\((v\w+)\)", label))}


def is_corner(figures, corner):
    """True where the figures give corner's process and device sections, supplies and temperature."""
    if set(figures) != set(corner):
        raise RuntimeError(f"the corner gives {sorted(figures)}, not {sorted(corner)}")
    return all(figures[key] == corner[key] if isinstance(corner[key], str)
               else abs(float(figures[key]) - corner[key]) < 1e-9 for key in corner)


def measure():
    """Prints every figure of the blocks at the corner."""
    folder = sim.run_folder("blocks")
    figures = sim.corner()

    # operating points at the corner, balanced and at both full states
    body, lines = operating_deck()
    points = {state[0]: ramp_point(body, folder, f"operating_point_{state[0]}", figures["vdd"], (*state, None))[None]
              for state in STATES}
    meters = meter_currents(points["balanced"][1])
    currents = supply_currents(meters, lines)
    # The bench clocks' DC current flows from AVDD25 through the clock inputs' terminations into the bench.
    currents["clock_input"][0] -= sum(meters[source] for source in ("vcip", "vcin", "vcqp", "vcqn"))
    by_state = {name: stress_figures(volts, lines) for name, (volts, _) in points.items()}

    # power by block, balanced
    avdd_total = 0.0
    for cell, (avdd, dvdd) in sorted(currents.items()):
        if cell in NOT_COUNTED:
            continue
        avdd_total += avdd
        print(f"power_{cell}_mw = {1e3 * (avdd * figures['vdd'] + dvdd * figures['vdd_lv']):.2f}")
    print(f"avdd_ma = {1e3 * avdd_total:.2f}")
    if is_corner(figures, ENERGY_CORNER):
        dvdd_power = tree_bench.dvdd_power(sim.run_folder("blocks_tree"))
        static_dvdd = sum(dvdd for cell, (_, dvdd) in currents.items() if cell not in ("cml_to_cmos", "tree_first"))
        power = avdd_total * figures["vdd"] + dvdd_power + static_dvdd * figures["vdd_lv"]
        print(f"dvdd_switching_mw = {1e3 * dvdd_power:.2f}")
        print(f"power_mw = {1e3 * power:.1f}")
        print(f"energy_pj_per_bit = {1e12 * power / BIT_RATE:.2f}")
        print("note: energy_pj_per_bit is an estimate from the operating point with the bench clocks balanced, "
              "plus the DVDD12 switching power of the converters and tree from the tree transient with 2 Gb/s "
              "PRBS7")
    else:
        print("note: energy_pj_per_bit and the DVDD12 switching power are not run at this corner: the "
              "specification holds energy at the typical corner only, and the power figures above are static")

    # device voltages, the worst of the three states
    by_cell, headroom = worst(list(by_state.values()))
    for cell, values in sorted(by_cell.items()):
        for figure, value in sorted(values.items()):
            print(f"{figure}_{cell}_v = {value:.3f}")
    for name, (cells, state_headroom) in by_state.items():
        for figure, value in (totals(cells) | state_headroom).items():
            print(f"{figure}_{name}_v = {value:.3f}")
    for figure, value in (totals(by_cell) | headroom).items():
        print(f"{figure}_v = {value:.3f}")


def main():
    parser = argparse.ArgumentParser(description="blocks bench at one corner")
    parser.add_argument("--corner", default=None)
    arguments = parser.parse_args()
    if arguments.corner:
        os.environ["LEYTRA_CORNER"] = arguments.corner
    measure()

    # supply-induced jitter for the model, from a short run of the supply bench's circuit
    import supply as supply_bench

    jitter = supply_bench.short_jitter()

    # the model on this corner's transistor inputs
    inputs = corner_model.measured_inputs(supply_jitter_pp_ps=jitter)
    corner_model.model_figures(inputs)

    used = [resource.getrusage(who) for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)]
    print(f"blocks_cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.0f}")


if __name__ == "__main__":
    main()
