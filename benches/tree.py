"""Converters and the 1:8 tree on DVDD12 with PRBS7 on the sixteen 2 Gb/s lines."""

import argparse
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leytra import measure, prbs, sim  # noqa: E402

LINES = 16
WIDTH = 8
OUTPUTS = LINES * WIDTH
PERIOD = 500e-12
WORD = WIDTH * PERIOD
# 0 to 100 % edges and swings as the divider and demux_2g drive the converters in the slow_cold lane (20 to 80 % in
# 62 ps for the clock and 50 ps for the data)
CLOCK_EDGE = 104e-12
CLOCK_SWING = 0.28
EDGE = 84e-12
SWING = 0.3
LAUNCH_DELAY = 37e-12
FIRST_RISE = 200e-12
SETTLE = 4.5e-9
WORDS = 2
# ck250's first rise after the settle time comes anywhere in one word clock, by corner, because the dividers'
# start-up differs. The run ends after the second rise at the latest.
STOP = SETTLE + (WORDS + 0.6) * WORD
CONVERTER_START = 1e-9

# The comparator devices that carry bias or signal current, M5 and M8 included because they feed o as current
# sources. The inverters (M11 to M18) pull their outputs to a rail in either static state, so they are left out.
SATURATED = [("m1", "sg13_lv_nmos"), ("m2", "sg13_lv_nmos"), ("m3", "sg13_lv_pmos"), ("m4", "sg13_lv_pmos"),
             ("m5", "sg13_lv_pmos"), ("m6", "sg13_lv_pmos"), ("m7", "sg13_lv_nmos"), ("m8", "sg13_lv_nmos"),
             ("m9", "sg13_lv_nmos"), ("m10", "sg13_lv_nmos"), ("m15", "sg13_lv_pmos"), ("m16", "sg13_lv_pmos")]
STATES = {"high": ("high", "low"), "low": ("low", "high")}


def output_position(output):
    """Time slot of a tree output in the sent stream: line j carries bits 16n + j, output 8j + p is its bit p."""
    line, slot = divmod(output, WIDTH)
    return slot * LINES + line


def bit_map():
    return [output_position(output) for output in range(OUTPUTS)]


def line_bits(sent, cycles):
    """Bits of each line, cycle by cycle: line j at 2 GHz cycle n carries sent bit (16n + j) mod len(sent)."""
    sent = np.asarray(sent)
    index = (np.arange(cycles)[None, :] * LINES + np.arange(LINES)[:, None]) % sent.size
    return sent[index]


# bench sources

def clock_source(vdd):
    """2 GHz CML clock through 50 ohm; the rising crossing of p - n falls at FIRST_RISE + k * PERIOD."""
    start = FIRST_RISE - CLOCK_EDGE / 2
    high = PERIOD / 2 - CLOCK_EDGE
    lines = []
    for side, (first, second) in (("p", (vdd - CLOCK_SWING, vdd)), ("n", (vdd, vdd - CLOCK_SWING))):
        lines.append(f"vck{side} ck{side}_source 0 pulse({first:.4f} {second:.4f} {start:.4g} {CLOCK_EDGE:.3g} {CLOCK_EDGE:.3g} "
                     f"{high:.4g} {PERIOD:.4g})")
        lines.append(f"rck{side} ck{side}_source ck{side} 50")
    return lines


def data_sources(bits, vdd):
    """Each line changes LAUNCH_DELAY after a rising clock crossing, as demux_2g launches it."""
    lines = []
    for line, stream in enumerate(bits):
        delay = FIRST_RISE + LAUNCH_DELAY - EDGE / 2 - PERIOD
        for side, (high, low) in (("p", (vdd, vdd - SWING)), ("n", (vdd - SWING, vdd))):
            points = prbs.pwl(stream, ui=PERIOD, edge=EDGE, high=high, low=low, delay=delay)
            lines.append(prbs.pwl_source(f"vd{line}{side}", f"d{line}{side}_source", "0", points))
            lines.append(f"rd{line}{side} d{line}{side}_source d{line}{side} 50")
    return lines


def start_state():
    """Initial conditions of the three dividers, which have no reset."""
    nodes = []
    for divider in ("xdiv1", "xdiv05", "xdiv025"):
        nodes += [f"v(xtree.{divider}.xmaster.x)=0", f"v(xtree.{divider}.xslave.x)=0"]
    return ".ic " + " ".join(nodes)


def deck(folder, sent, stop=STOP, table=True):
    figures = sim.corner()
    vdd = figures["vdd"]
    cycles = int(stop / PERIOD) + 2
    bits = line_bits(sent, cycles)
    lines = [f".include {ROOT / 'spice/tree.spice'}", "",
             "* supplies: DVDD12 and DVSS through 1 nH of bond wire each onto the decap",
             "vavdd avdd 0 {vdd}", "vavss avss 0 0", "lbond_dvss dvss 0 1n",
             "vdvdd dvdd_bench 0 {vdd_lv}", "lbond dvdd_bench dvdd 1n",
             "xdecap dvdd dvss decap_dvdd",
             "iref avdd iref 100u", "xbias iref vbias avdd avss bias",
             "vconv_avdd avdd avdd_conv 0", "vconv_dvdd dvdd dvdd_conv 0", "vtree_dvdd dvdd dvdd_tree 0", "",
             "* clock and data as demux_2g launches them"]
    lines += clock_source(vdd)
    lines += data_sources(bits, vdd)
    lines += ["", "* converters"]
    for line in range(LINES):
        lines.append(f"xconv{line} d{line}p d{line}n in{line} avdd_conv avss dvdd_conv dvss vbias cml_to_cmos")
    lines.append("xconvck ckp ckn ck2g avdd_conv avss dvdd_conv dvss vbias cml_to_cmos")
    ins = " ".join(f"in{line}" for line in range(LINES))
    outs = " ".join(f"out{output}" for output in range(OUTPUTS))
    lines += ["", "* tree", f"xtree {ins} ck2g {outs} ck250 dvdd_tree dvss tree", "",
              "* next stage: the D input of a logic flip-flop on every output, a clock root on ck250"]
    for output in range(OUTPUTS):
        lines.append(f"xloadn{output} load{output} out{output} dvss dvss sg13_lv_nmos w=0.42u l=0.13u")
        lines.append(f"xloadp{output} load{output} out{output} dvdd dvdd sg13_lv_pmos w=0.42u l=0.13u")
    lines.append("xloadck ck250_root ck250 dvdd dvss sg13g2_buf_4")
    lines += ["", start_state(), "",
              "* looser step control, which halves the run; at typ it gave the same bits and supply as a 5 ps step",
              "* KLU takes the same steps as the default solver at about two thirds of its CPU time.",
              ".options klu reltol=3e-3 trtol=20", "",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 20p {stop:.4g}",
              f"meas tran conv_avdd_a avg i(vconv_avdd) from={SETTLE:.4g} to={stop:.4g}",
              f"meas tran conv_dvdd_a avg i(vconv_dvdd) from={SETTLE:.4g} to={stop:.4g}",
              f"meas tran tree_dvdd_a avg i(vtree_dvdd) from={SETTLE:.4g} to={stop:.4g}",
              "let dvdd_die = v(dvdd) - v(dvss)",
              f"meas tran dvdd_min min dvdd_die from={SETTLE:.4g} to={stop:.4g}",
              *([f"wrdata {folder}/tree.txt " + " ".join(saved_names())] if table else []),
              ".endc"]
    return "\n".join(lines)


def saved_names():
    """Columns of the deck's table: the 250 MHz clock, the tree outputs, both converter ends of every line and the
    clock, the first flip-flop outputs and the 1 GHz clock at the lines, and the first flip-flops' D inputs."""
    names = ["v(ck250)", "v(ck2g)"] + [f"v(out{output})" for output in range(OUTPUTS)]
    names += ["v(ckp)", "v(ckn)"]
    for line in range(LINES):
        names += [f"v(d{line}p)", f"v(d{line}n)", f"v(in{line})"]
    names += ["v(xtree.k2)", "v(xtree.k1)"] + [f"v(xtree.f{line})" for line in range(LINES)]
    names += [f"v(xtree.xfirst.d{line})" for line in range(LINES)]
    return names


def operating_deck():
    """One converter held in each input state, for the saturation check of its comparator."""
    vdd = sim.corner()["vdd"]
    lines = ["vavdd avdd 0 {vdd}", "vdvdd dvdd 0 {vdd_lv}", "iref avdd iref 100u", "xbias iref vbias avdd 0 bias",
             f"vhigh high 0 {vdd:.4f}", f"vlow low 0 {vdd - SWING:.4f}"]
    for state, (positive, negative) in STATES.items():
        lines.append(f"x{state} {positive} {negative} out_{state} avdd 0 dvdd 0 vbias cml_to_cmos")
        lines.append(f"xload_{state} load_{state} out_{state} dvdd 0 sg13g2_buf_1")
    lines += [".control", "op"]
    for state in STATES:
        for device, model in SATURATED:
            for quantity in ("vds", "vdss"):
                lines.append(f"print {operating_name(state, device, model, quantity)}")
    lines.append(".endc")
    return "\n".join(lines)


def operating_name(state, device, model, quantity):
    return f"@n.x{state}.x{device}.n{model}[{quantity}]"


# measurements

def read_table(path, names):
    """Time and the named columns, one row a name."""
    time, waves = sim.read_waves(path, names)
    return time, np.array([waves[name] for name in names])


def measured(log, name):
    """A value that the deck printed with meas; a failed meas must not pass."""
    for line in log.split("\n"):
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise RuntimeError(f"the deck did not measure {name}")


def sample(time, volts, instants, level):
    """Bits of each waveform row at the given instants, by linear interpolation against level."""
    time = np.asarray(time)
    values = np.array([np.interp(instants, time, row) for row in np.atleast_2d(volts)])
    return (values > level).astype(np.int8)


def change_delays(time, volts, clock_rises, level):
    """Delay from the latest clock rise to each crossing of level, over every row. Returns (min, max) in seconds.

    A crossing before the first clock rise has no reference and is left out.
    """
    clock_rises = np.sort(np.asarray(clock_rises))
    delays = []
    for row in np.atleast_2d(volts):
        try:
            changes = measure.crossings(time, row, edge="both", level=level)
        except ValueError:
            continue
        index = np.searchsorted(clock_rises, changes, side="right") - 1
        delays.append(changes[index >= 0] - clock_rises[index[index >= 0]])
    delays = np.concatenate(delays) if delays else np.array([])
    if delays.size == 0:
        raise ValueError("no output changes after a clock rise")
    return float(delays.min()), float(delays.max())


def duty_cycle(time, volts, level, start):
    """High fraction of a clock from its first rise after start to its last rise."""
    rises = measure.crossings(time, volts, edge="rise", level=level)
    rises = rises[rises >= start]
    if rises.size < 2:
        raise ValueError("fewer than two rising edges")
    falls = measure.crossings(time, volts, edge="fall", level=level)
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1:
        raise ValueError(f"{rises.size} rises against {falls.size} falls")
    return float(np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]))


def check_clock(time, volts, period, supply, start, name):
    """Fails unless the clock swings to within a tenth of the supply of both rails after start and its rising edges
    there come one period apart, within 5 %."""
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    late = volts[time >= start]
    if late.size == 0 or late.min() > 0.1 * supply or late.max() < 0.9 * supply:
        raise ValueError(f"{name} does not swing rail to rail after {start * 1e9:g} ns")
    rises = measure.crossings(time, volts, edge="rise", level=supply / 2)
    rises = rises[rises >= start]
    if rises.size < 2:
        raise ValueError(f"{name} has fewer than two rising edges after {start * 1e9:g} ns")
    periods = np.diff(rises)
    if np.any(np.abs(periods - period) > 0.05 * period):
        raise ValueError(f"{name} has periods of {periods.min() * 1e12:.0f} to {periods.max() * 1e12:.0f} ps, "
                         f"not {period * 1e12:.0f} ps")


def signed_crossings(time, volts, level):
    """Crossings of level in time order, with +1 for a rise and -1 for a fall."""
    found = []
    for sense, edge in ((1, "rise"), (-1, "fall")):
        try:
            found += [(instant, sense) for instant in measure.crossings(time, volts, edge=edge, level=level)]
        except ValueError:
            pass
    found.sort()
    return np.array([instant for instant, _ in found]), np.array([sense for _, sense in found], dtype=int)


def edge_delays(time, differential, output, level, start):
    """Delays of a converter: each crossing of its differential input through zero against the output's crossing of
    level in the same sense, paired in order from the beginning. Returns (rise delays, fall delays) of the pairs
    whose input crossing comes after start, in seconds.

    Every output edge must follow its own input edge in the same sense, before the next input edge in that sense.
    A missing, extra or inverted edge breaks the pairing and fails; so does an output that never leaves mid-rail.
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    late = time >= start
    if not np.any(late):
        raise ValueError("no samples after the start")
    low, high = np.percentile(output[late], [2, 98])
    if low > 0.2 * 2 * level or high < 0.8 * 2 * level:
        raise ValueError(f"output spans {low:.3f} to {high:.3f} V, not rail to rail")
    inputs, input_senses = signed_crossings(time, differential, 0.0)
    outputs, output_senses = signed_crossings(time, output, level)
    if inputs.size == 0:
        raise ValueError("the input never crosses")
    outputs, output_senses = outputs[outputs > inputs[0]], output_senses[outputs > inputs[0]]
    if outputs.size == 0:
        raise ValueError("the output never follows the input")
    if not inputs.size - 2 <= outputs.size <= inputs.size:
        raise ValueError(f"{inputs.size} input edges against {outputs.size} output edges")
    count = outputs.size
    if np.any(input_senses[:count] != output_senses):
        raise ValueError("an output edge has the wrong sense")
    delays = outputs - inputs[:count]
    following = np.concatenate([inputs[2:], [np.inf, np.inf]])[:count]
    if np.any(delays <= 0) or np.any(outputs >= following):
        raise ValueError("an output edge falls outside its own input edge's interval")
    keep = inputs[:count] >= start
    senses = input_senses[:count][keep]
    if not (np.any(senses > 0) and np.any(senses < 0)):
        raise ValueError("no rising and falling edges after the start")
    return delays[keep][senses > 0], delays[keep][senses < 0]


def pulse_duty(rises, falls, period):
    """The duty cycle that a converter with these rise and fall delays gives a clock of the period, worst both ways.
    Returns (lowest, highest)."""
    rises, falls = np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)
    if rises.size == 0 or falls.size == 0:
        raise ValueError("rise and fall delays are both needed")
    return 0.5 + (falls.min() - rises.max()) / period, 0.5 + (falls.max() - rises.min()) / period


def window_margins(time, lines, clock, level, start, edge="both"):
    """Where the clock's edges (rise, fall or both) sit inside the steady windows of the lines. For every such clock
    crossing after start, the time since the latest line change (setup) and until the next (hold). Returns (setup
    min, hold min) in seconds."""
    edges = measure.crossings(time, clock, edge=edge, level=level)
    edges = edges[edges > start]
    if edges.size < 2:
        raise ValueError("fewer than two clock edges after the start")
    changes = []
    for row in np.atleast_2d(lines):
        try:
            changes.append(measure.crossings(time, row, edge="both", level=level))
        except ValueError:
            continue
    if not changes:
        raise ValueError("the lines never change")
    changes = np.sort(np.concatenate(changes))
    index = np.searchsorted(changes, edges)
    inside = (index > 0) & (index < changes.size)
    if not np.any(inside):
        raise ValueError("no clock edge between two line changes")
    setup = edges[inside] - changes[index[inside] - 1]
    hold = changes[index[inside]] - edges[inside]
    return float(setup.min()), float(hold.min())


def printed_values(log, names):
    """Values that ngspice printed as name = value, one for each name; any missing or unreadable one fails."""
    found = {}
    for line in log.split("\n"):
        name, equals, value = line.partition("=")
        if equals and name.strip().lower() in names:
            found[name.strip().lower()] = float(value.split()[0])
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"ngspice printed no value for {missing[0]}")
    return found


def saturation_margin(values):
    """Smallest |vds| - |vdss| over the listed devices in both states, in volts, from operating-point values."""
    margins = []
    for state in STATES:
        for device, model in SATURATED:
            vds = values[operating_name(state, device, model, "vds").lower()]
            vdss = values[operating_name(state, device, model, "vdss").lower()]
            margins.append((abs(vds) - abs(vdss), f"{device} with the input {state}"))
    return min(margins)


def report(name, value):
    print(f"{name} = {value:.4g}")


def dvdd_power(folder):
    """DVDD12 power of the seventeen converters and the tree at 2 Gb/s PRBS7, in watts, averaged over one period
    of the 250 MHz clock after the settle time, which holds every state of the tree's dividers once."""
    log = sim.run(deck(folder, np.array(prbs.prbs7(127), dtype=np.int8), stop=SETTLE + WORD, table=False), folder,
                  "tree", minutes=20)
    return (measured(log, "conv_dvdd_a") + measured(log, "tree_dvdd_a")) * sim.corner()["vdd_lv"]


def main():
    parser = argparse.ArgumentParser(description="converters and the 1:8 tree with PRBS7 at one corner")
    parser.add_argument("--corner", default=None)
    arguments = parser.parse_args()
    if arguments.corner:
        os.environ["LEYTRA_CORNER"] = arguments.corner
    folder = sim.run_folder("tree")
    figures = sim.corner()
    vdd_lv = figures["vdd_lv"]
    sent = np.array(prbs.prbs7(127), dtype=np.int8)

    # comparator operating point, then converters and tree with PRBS7
    operating_log = sim.run(operating_deck(), folder, "converter_op", 5)
    log = sim.run(deck(folder, sent), folder, "tree", minutes=20)
    for name, value in analyse(folder, operating_log, log, vdd_lv, sent).items():
        if isinstance(value, str):
            print(f"worst comparator device for saturation: {value}")
        else:
            report(name, value)
    report("tree_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + time.process_time())


def analyse(folder, operating_log, log, vdd_lv, sent):
    """The bench's figures from the two decks' logs and the transient's table, in print order."""
    level = vdd_lv / 2

    # comparator operating point in both input states
    names = [operating_name(state, device, model, quantity).lower()
             for state in STATES for device, model in SATURATED for quantity in ("vds", "vdss")]
    margin, device = saturation_margin(printed_values(operating_log, names))

    # converters and tree with PRBS7
    names = saved_names()
    times, table = read_table(folder / "tree.txt", names)
    waves = dict(zip(names, table))
    ck250, ck2g = waves["v(ck250)"], waves["v(ck2g)"]
    outputs = np.array([waves[f"v(out{output})"] for output in range(OUTPUTS)])

    # clocks in the tree
    check_clock(times, ck2g, PERIOD, vdd_lv, CONVERTER_START, "ck2g")
    check_clock(times, waves["v(xtree.k2)"], PERIOD, vdd_lv, CONVERTER_START, "k2")
    check_clock(times, waves["v(xtree.k1)"], 2 * PERIOD, vdd_lv, CONVERTER_START, "k1")
    check_clock(times, ck250, WORD, vdd_lv, SETTLE - WORD, "ck250")

    # words at the rising edges of ck250, where the logic takes them
    rises = measure.crossings(times, ck250, edge="rise", level=level)
    instants = rises[(rises > SETTLE) & (rises < STOP - 0.1e-9)]
    if instants.size < WORDS:
        raise RuntimeError(f"only {instants.size} words after {SETTLE * 1e9:g} ns")
    words = sample(times, outputs, instants[:WORDS], level)
    stream = measure.assemble(words, bit_map())
    lag, errors, bits = measure.align(stream, sent)

    # output timing against ck250
    late = times > SETTLE - WORD
    earliest, latest = change_delays(times[late], outputs[:, late], rises, level)

    # converter delays and duty cycle, the clock converter and every data converter
    clock_rises, clock_falls = edge_delays(times, waves["v(ckp)"] - waves["v(ckn)"], ck2g, level, CONVERTER_START)
    delays = [clock_rises, clock_falls]
    duties = [duty_cycle(times, ck2g, level, CONVERTER_START)]
    for line in range(LINES):
        line_rises, line_falls = edge_delays(times, waves[f"v(d{line}p)"] - waves[f"v(d{line}n)"],
                                             waves[f"v(in{line})"], level, CONVERTER_START)
        delays += [line_rises, line_falls]
        duties += list(pulse_duty(line_rises, line_falls, PERIOD))
    delays = np.concatenate(delays)

    # the capturing (falling) edges of k2 inside the windows of the first flip-flops' D inputs
    inputs = np.array([waves[f"v(xtree.xfirst.d{line})"] for line in range(LINES)])
    capture_setup, capture_hold = window_margins(times, inputs, waves["v(xtree.k2)"], level, CONVERTER_START, "fall")

    # first flip-flops against the 1 GHz clock
    flops = np.array([waves[f"v(xtree.f{line})"] for line in range(LINES)])
    setup, hold = window_margins(times, flops, waves["v(xtree.k1)"], level, CONVERTER_START)
    k2_falls = measure.crossings(times, waves["v(xtree.k2)"], edge="fall", level=level)
    flop_earliest, flop_latest = change_delays(times, flops, k2_falls[k2_falls > CONVERTER_START], level)

    power = {name: measured(log, name) for name in ("conv_avdd_a", "conv_dvdd_a", "tree_dvdd_a")}
    return {
        "prbs_errors": errors,
        "prbs_bits": bits,
        "output_delay_min_ps": earliest * 1e12,
        "output_delay_max_ps": latest * 1e12,
        "converter_delay_min_ps": delays.min() * 1e12,
        "converter_delay_max_ps": delays.max() * 1e12,
        "converter_duty_min": min(duties),
        "converter_duty_max": max(duties),
        "ck2g_duty": duties[0],
        "k2_duty": duty_cycle(times, waves["v(xtree.k2)"], level, CONVERTER_START),
        "converter_saturation_margin_mv": margin * 1e3,
        "converter_saturation_worst": device,
        "first_stage_setup_ps": capture_setup * 1e12,
        "first_stage_hold_ps": capture_hold * 1e12,
        "first_stage_margin_ps": min(capture_setup, capture_hold) * 1e12,
        "first_stage_delay_min_ps": flop_earliest * 1e12,
        "first_stage_delay_max_ps": flop_latest * 1e12,
        "divider_edge_setup_ps": setup * 1e12,
        "divider_edge_hold_ps": hold * 1e12,
        "divider_edge_margin_ps": min(setup, hold) * 1e12,
        "converter_avdd_ma": power["conv_avdd_a"] * 1e3,
        "converter_dvdd_mw": power["conv_dvdd_a"] * vdd_lv * 1e3,
        "tree_dvdd_mw": power["tree_dvdd_a"] * vdd_lv * 1e3,
        "dvdd_min_v": measured(log, "dvdd_min"),
    }


if __name__ == "__main__":
    main()
