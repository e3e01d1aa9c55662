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
# hot supply stress: one process, AVDD25 and temperature, at two DVDD12 levels
STRESS = ("ff", "bcs", 2.625, 100.0)
STRESS_LV = (("stress_hot", 1.26), ("stress_hot_lv_low", 1.14))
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
    stream, _ = lane.pattern(1)
    body = "\n".join([lane.bench_files(), lane.supplies(tone=False), lane.clocks(), lane.controls(code),
                      lane.driver(stream[:2]), *lines, *meters])
    return body, lines


def operating_point(body, folder, name, vdd, header=None):
    """Node voltages and ammeter currents at the operating point, reached by raising AVDD25 from zero in small
    steps, each from the last, because a plain operating point of the whole lane fails in ngspice."""
    volts, values = lane.run_ramp(body, folder, name, vdd, header=header)
    currents = {found[1]: value for (label, kind), value in values.items()
                if kind == "current" and (found := re.fullmatch(r"i\((v\w+)\)", label))}
    return volts, currents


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
    subcircuits, _ = netlist.parse(lane_text())
    devices = netlist.flatten(subcircuits, [line.lower().split() for line in lines])
    by_instance = netlist.stress(devices, volts)
    by_cell = {}
    for line in lines:
        name, cell = line.split()[0].lower(), cell_of(line)
        for figure, value in by_instance.get(name, {}).items():
            worst = max if figure != "vce_min" else min
            by_cell.setdefault(cell, {})[figure] = worst(by_cell.get(cell, {}).get(figure, value), value)
    tails = [device for device in devices if device.model == "npn13g2" and device.nodes["b"].endswith("vbias")]
    tail_vce = min(volts[device.nodes["c"]] - (0.0 if device.nodes["e"] == "0" else volts[device.nodes["e"]])
                   for device in tails)
    return by_cell, tail_vce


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


def stress_body(body, vdd, levels, step, steps=STRESS_LV_STEPS):
    """The operating deck with every DVDD12-level bench source following one node, which holds the first
    level until the ramp reaches vdd and then falls to the second over the next steps of the ramp. AVDD25 stays
    at vdd over those steps."""
    high, low = levels
    fall = (high - low) / (steps * step)
    ground = lane.BENCH_GROUND
    moved, ramps = re.subn(rf"(?m)^{lane.RAMP_SOURCE} bench_ref {ground} dc {{vdd}}$",
                           f"{lane.RAMP_SOURCE} bench_ramp {ground} dc {vdd:g}\n"
                           f"bbench_ref bench_ref {ground} v=min(v(bench_ramp), {vdd:g})\n"
                           f"bdvdd_level dvdd_level 0 v={high:g} - {fall:.9g}*max(v(bench_ramp) - {vdd:g}, 0)", body)
    moved, sources = re.subn(r"(?m)^v(\w+) (\w+) (\w+) dc \{vdd_lv(?:\*([01]))?\}$",
                             lambda found: f"b{found[1]} {found[2]} {found[3]} v={found[4] or 1}*v(dvdd_level)", moved)
    if ramps != 1 or sources == 0 or "vdd_lv" in moved:
        raise RuntimeError(f"the stress deck moved {ramps} ramp sources and {sources} DVDD12-level sources, "
                           "and every DVDD12 level must follow the ramp")
    return moved


def stress_points(body, header, tolerance=1e-4):
    """{name: node voltages} at the hot stress points. Both come from one ramp: AVDD25 rises to the stress
    supply with DVDD12 at its first level, then DVDD12 falls to the second over a few more steps, each point
    from the last, which saves a second ramp of the whole lane.

    The tree's first flip-flops keep the state they took at the first level, so at the second they can sit in
    the other state than a ramp at that level alone would leave them in. Both are operating points of the lane.
    """
    process, devices, vdd, temp = STRESS
    (first, high), (second, low) = STRESS_LV
    folder = sim.run_folder("blocks_stress_hot")
    moved = folder / "stress_header.spice"
    moved.write_text(stress_header(header, process, devices, vdd, high, temp))
    step = lane.ramp_step(vdd)
    stop = vdd + (STRESS_LV_STEPS + 0.5) * step
    sim.run(f"{stress_body(body, vdd, (high, low), step)}\n.control\nset filetype=ascii\n"
            f"dc {lane.RAMP_SOURCE} 0 {stop:.6g} {step:.6g}\nwrite {folder}/stress.raw\n.endc",
            folder, "stress", header=moved, minutes=lane.RAMP_MINUTES)
    names, rows = lane.raw_table(folder / "stress.raw")
    column = {name: index for index, (name, _) in enumerate(names)}
    if not {"v(v-sweep)", "v(bench_ref)", "v(dvdd_level)"} <= set(column):
        raise RuntimeError("the stress ramp's raw file lacks the sweep, bench_ref or dvdd_level")
    sweep = rows[:, column["v(v-sweep)"]]
    found = {}
    for name, level, index in ((first, high, int(abs(sweep - vdd).argmin())), (second, low, len(rows) - 1)):
        supply, lv = rows[index, column["v(bench_ref)"]], rows[index, column["v(dvdd_level)"]]
        if abs(supply - vdd) > tolerance or abs(lv - level) > tolerance:
            raise RuntimeError(f"the stress ramp's point for {name} sits at {supply:.4f} V and {lv:.4f} V, "
                               f"not at {vdd:.4f} V and {level:.4f} V")
        found[name] = lane.circuit_volts(names, rows[index])
    return found


def measure():
    """Prints every figure of the blocks at the corner."""
    folder = sim.run_folder("blocks")
    figures = sim.corner()

    # operating point at the corner
    body, lines = operating_deck()
    volts, meters = operating_point(body, folder, "operating_point", figures["vdd"])
    currents = supply_currents(meters, lines)
    # The bench clocks' DC current flows from AVDD25 through the clock inputs' terminations into the bench.
    currents["clock_input"][0] -= sum(meters[source] for source in ("vcip", "vcin", "vcqp", "vcqn"))
    by_cell, tail_vce = stress_figures(volts, lines)

    # power by block
    avdd_total = 0.0
    for cell, (avdd, dvdd) in sorted(currents.items()):
        if cell in NOT_COUNTED:
            continue
        avdd_total += avdd
        print(f"power_{cell}_mw = {1e3 * (avdd * figures['vdd'] + dvdd * figures['vdd_lv']):.2f}")
    dvdd_power = tree_bench.dvdd_power(sim.run_folder("blocks_tree"))
    static_dvdd = sum(dvdd for cell, (_, dvdd) in currents.items() if cell not in ("cml_to_cmos", "tree_first"))
    power = avdd_total * figures["vdd"] + dvdd_power + static_dvdd * figures["vdd_lv"]
    print(f"avdd_ma = {1e3 * avdd_total:.2f}")
    print(f"dvdd_switching_mw = {1e3 * dvdd_power:.2f}")
    print(f"power_mw = {1e3 * power:.1f}")
    print(f"energy_pj_per_bit = {1e12 * power / BIT_RATE:.2f}")
    print("note: energy_pj_per_bit is an estimate from operating points with the bench clocks parked, plus the "
          "DVDD12 switching power of the converters and tree from the tree transient with 2 Gb/s PRBS7")

    # device voltages
    for cell, values in sorted(by_cell.items()):
        for figure, value in sorted(values.items()):
            print(f"{figure}_{cell}_v = {value:.3f}")
    for figure in ("vce_min", "vce_max", "vbc_max", "lv_max"):
        pick = min if figure == "vce_min" else max
        values = [values[figure] for values in by_cell.values() if figure in values]
        print(f"{figure}_v = {pick(values):.3f}")
    print(f"tail_vce_min_v = {tail_vce:.3f}")

    # hot supply stress, beyond the table's corners
    header, _ = sim.header_and_cells(folder)
    for name, volts in stress_points(body, header).items():
        hot, _ = stress_figures(volts, lines)
        for figure in ("vce_max", "vbc_max", "lv_max"):
            values = [values[figure] for values in hot.values() if figure in values]
            print(f"{name}_{figure}_v = {max(values):.3f}")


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
