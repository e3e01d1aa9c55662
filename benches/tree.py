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
EDGE = 20e-12
SWING = 0.3
LAUNCH_DELAY = 30e-12
FIRST_RISE = 200e-12
SETTLE = 4.5e-9
WORDS = 2
STOP = SETTLE + (WORDS + 0.6) * WORD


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
    start = FIRST_RISE - EDGE / 2
    high = PERIOD / 2 - EDGE
    lines = []
    for side, (first, second) in (("p", (vdd - SWING, vdd)), ("n", (vdd, vdd - SWING))):
        lines.append(f"vck{side} ck{side}_source 0 pulse({first:.4f} {second:.4f} {start:.4g} {EDGE:.3g} {EDGE:.3g} "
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


def deck(folder, sent):
    figures = sim.corner()
    vdd = figures["vdd"]
    cycles = int(STOP / PERIOD) + 2
    bits = line_bits(sent, cycles)
    lines = [f".include {ROOT / 'spice/tree.spice'}", "",
             "* supplies: DVDD12 through 1 nH of bond wire onto the decap",
             "vavdd avdd 0 {vdd}", "vavss avss 0 0", "vdvss dvss 0 0",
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
              ".options reltol=3e-3 trtol=20", "",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 20p {STOP:.4g}",
              f"meas tran conv_avdd_a avg i(vconv_avdd) from={SETTLE:.4g} to={STOP:.4g}",
              f"meas tran conv_dvdd_a avg i(vconv_dvdd) from={SETTLE:.4g} to={STOP:.4g}",
              f"meas tran tree_dvdd_a avg i(vtree_dvdd) from={SETTLE:.4g} to={STOP:.4g}",
              f"meas tran dvdd_min min v(dvdd) from={SETTLE:.4g} to={STOP:.4g}",
              f"wrdata {folder}/tree.txt v(ck250) v(ck2g) " + " ".join(f"v(out{output})" for output in range(OUTPUTS)),
              ".endc"]
    return "\n".join(lines)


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


def report(name, value):
    print(f"{name} = {value:.4g}")


def dvdd_power(folder):
    """DVDD12 power of the seventeen converters and the tree at 2 Gb/s PRBS7, in watts."""
    log = sim.run(deck(folder, np.array(prbs.prbs7(127), dtype=np.int8)), folder, "tree", minutes=20)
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

    log = sim.run(deck(folder, sent), folder, "tree", minutes=20)
    names = ["v(ck250)", "v(ck2g)"] + [f"v(out{output})" for output in range(OUTPUTS)]
    times, waves = read_table(folder / "tree.txt", names)
    ck250, ck2g, outputs = waves[0], waves[1], waves[2:]
    level = vdd_lv / 2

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

    report("prbs_errors", errors)
    report("prbs_bits", bits)
    report("output_delay_min_ps", earliest * 1e12)
    report("output_delay_max_ps", latest * 1e12)
    report("ck2g_duty", duty_cycle(times, ck2g, level, SETTLE))
    power = {name: measured(log, name) for name in ("conv_avdd_a", "conv_dvdd_a", "tree_dvdd_a")}
    report("converter_avdd_ma", power["conv_avdd_a"] * 1e3)
    report("converter_dvdd_mw", power["conv_dvdd_a"] * vdd_lv * 1e3)
    report("tree_dvdd_mw", power["tree_dvdd_a"] * vdd_lv * 1e3)
    report("dvdd_min_v", measured(log, "dvdd_min"))
    report("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + time.process_time())


if __name__ == "__main__":
    main()
