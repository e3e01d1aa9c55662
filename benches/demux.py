"""Divider and deserializer at one corner: division and start-up, bit map, timing margins, headroom and current."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leytra import measure, sim  # noqa: E402

PERIOD = 125e-12
EDGE = 20e-12
SWING = 0.3
STREAMS = ("r0", "s0", "r1", "s1")
SLOTS = 4
LINES = 16
TARGET_PS = 20.0


# bench sources

def supplies():
    lines = ["vavdd avdd 0 {vdd}", "vavss avss 0 0", "vdvdd dvdd 0 {vdd_lv}",
             "iref avdd iref 100u", "xbias iref vbias avdd avss bias"]
    return "\n".join(lines)


def clock_source(name, first_rise, stop):
    """Differential CML clock at 8 GHz through 50 ohm. The rising crossing of p - n falls at first_rise. Both sides
    start at their mid level, so the clock coupling caps charge to the running clock's mean at the operating point."""
    return "\n".join(clock_lines(name, first_rise - EDGE / 2, PERIOD, stop, f"{name}{{side}}"))


def clock_lines(name, start, period, stop, node):
    """PWL sources through 50 ohm: mid level at time zero, low before start, then a rise at start every period."""
    while start < EDGE:
        start += period
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        def level(high):
            return f"{{vdd-{SWING / 2:g}{'+' if (sign > 0) == high else '-'}{SWING / 2:g}}}"
        points = [(0.0, f"{{vdd-{SWING / 2:g}}}"), (max(start - period / 2, EDGE / 2), level(False))]
        edge = start
        while edge < stop:
            points += [(edge, level(False)), (edge + EDGE, level(True)),
                       (edge + period / 2, level(True)), (edge + period / 2 + EDGE, level(False))]
            edge += period
        text = " ".join(f"{time:.6g} {value}" for time, value in points)
        lines.append(f"v{name}{side} {name}{side}_source 0 pwl({text})")
        lines.append(f"r{name}{side} {name}{side}_source {node.format(side=side)} 50")
    return lines


def stream_knots(bits, first_change, bit_time=PERIOD):
    """PWL knots of one side of an NRZ stream: bit k holds from first_change + (k - 1) * bit_time, ramps of EDGE."""
    bits = np.asarray(bits)
    times, levels = [0.0], [float(bits[0])]
    for index in range(1, bits.size):
        if bits[index] == bits[index - 1]:
            continue
        centre = first_change + (index - 1) * bit_time
        times += [centre - EDGE / 2, centre + EDGE / 2]
        levels += [float(bits[index - 1]), float(bits[index])]
    return np.array(times), np.array(levels)


def stream_source(name, bits, first_change):
    times, levels = stream_knots(bits, first_change)
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        points = " ".join(f"{time:.5g} {{vdd-{SWING / 2:g}+{sign * SWING / 2:g}*{2 * level - 1:g}}}"
                          for time, level in zip(times, levels))
        lines.append(f"v{name}{side} {name}{side}_source 0 pwl({points})")
        lines.append(f"r{name}{side} {name}{side}_source {name}{side} 50")
    return "\n".join(lines)


def converter_loads(pairs):
    """The converters' inputs on each output pair: the real cml_to_cmos where it is built, otherwise its follower."""
    real = (ROOT / "build/netlist/cml_to_cmos.spice").exists() or "SIGNOFF_NETLIST" in os.environ
    lines = []
    for positive, negative in pairs:
        if real:
            lines.append(f"xconv_{positive} {positive} {negative} conv_{positive} avdd avss dvdd avss vbias cml_to_cmos")
            continue
        for net in (positive, negative):
            lines.append(f"xfollow_{net} avdd {net} follow_{net} avss npn13G2 Nx=1")
            lines.append(f"xsink_{net} follow_{net} vbias sink_{net} avss npn13G2 Nx=1")
            lines.append(f"xsinkr_{net} sink_{net} avss avss rppd w=1u l=3u b=0")
    return "\n".join(lines), real


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) from a fixed seed."""
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits, dtype=np.int8)


# waveforms

read_table = sim.read_waves


def figures(log, names):
    """Values that a deck printed as 'name = value'; every name must be there exactly once."""
    found = {}
    for name in names:
        matches = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
        if len(matches) != 1:
            raise RuntimeError(f"the deck printed {name} {len(matches)} times")
        found[name] = float(matches[0])
    return found


# timing

def windows(data_crossings, capture_times):
    """Time from the last data crossing to each capture, and from each capture to the next data crossing.

    Captures with no data crossing on a side drop out of that side. Returns the smallest of each, in seconds.
    """
    data_crossings = np.sort(measure._samples(data_crossings, "data crossings"))
    capture_times = measure._samples(capture_times, "capture times")
    before = np.searchsorted(data_crossings, capture_times, side="right") - 1
    after = before + 1
    setup = capture_times[before >= 0] - data_crossings[before[before >= 0]]
    kept = after < data_crossings.size
    hold = data_crossings[after[kept]] - capture_times[kept]
    if setup.size == 0 or hold.size == 0:
        raise ValueError("no capture has data crossings on both sides")
    return float(np.min(setup)), float(np.min(hold))


def sample_lines(time, lines, instants):
    """Sign of each differential line at each instant, as bits (line, instant)."""
    instants = measure._samples(instants, "instants")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("an instant lies outside the waveform")
    return np.array([(np.interp(instants, time, line) > 0).astype(np.int8) for line in lines])


def best_lag(received, sent, lags):
    """The lag with fewest errors of received[i] against sent[i + lag], as (lag, errors); a tie fails."""
    received = measure._bits(received, "received bits")
    sent = measure._bits(sent, "sent bits")
    counts = []
    for lag in lags:
        if lag < 0 or lag + received.size > sent.size:
            raise ValueError(f"lag {lag} runs outside the sent bits")
        counts.append(int(np.count_nonzero(received != sent[lag:lag + received.size])))
    counts = np.array(counts)
    best = int(np.argmin(counts))
    if np.count_nonzero(counts == counts[best]) > 1:
        raise ValueError("two lags fit equally well")
    return int(lags[best]), int(counts[best])


# headroom

def subcircuits(texts):
    """Ports and instances of every subcircuit in the netlists: name -> (ports, [(instance, nets, cell)])."""
    cells, current = {}, None
    for text in texts:
        joined = re.sub(r"\n\+", " ", text)
        for line in joined.split("\n"):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                cells[current] = ([word for word in words[2:] if "=" not in word], [])
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                plain = [word for word in words[1:] if "=" not in word]
                cells[current][1].append((words[0].lower(), plain[:-1], plain[-1]))
    return cells


def transistors(cells, cell, path, nets):
    """Every npn13G2 below an instance, as (name, collector, base, emitter) with ngspice node names."""
    ports, instances = cells[cell]
    local = dict(zip(ports, nets))
    found = []
    for instance, pins, child in instances:
        names = [local.get(pin, f"{path}.{pin}") for pin in pins]
        if child == "npn13G2":
            found.append((f"{path}.{instance}", names[0], names[1], names[2]))
        elif child in cells:
            found.extend(transistors(cells, child, f"{path}.{instance}", names))
    return found


def headroom_lines(devices, start):
    """Control lines that print the smallest Vce and the largest Vbc of each transistor after start.

    The first moments follow the bench's initial condition, which no real start-up has, so they are masked.
    """
    lines = [f"let early = 10 * (time lt {start:.4g})"]
    for index, (_, collector, base, emitter) in enumerate(devices):
        lines.append(f"let vce{index} = vecmin(v({collector}) - v({emitter}) + early)")
        lines.append(f"let vcemax{index} = vecmax(v({collector}) - v({emitter}) - early)")
        lines.append(f"let vbc{index} = vecmax(v({base}) - v({collector}) - early)")
        lines.append(f"print vce{index} vcemax{index} vbc{index}")
    return "\n".join(lines)


def headroom(log, devices):
    """Smallest Vce of the tails and clock pairs, of all devices, largest Vce and largest Vbc, with the devices."""
    names = [f"{kind}{index}" for index in range(len(devices)) for kind in ("vce", "vcemax", "vbc")]
    values = figures(log, names)
    vce = np.array([values[f"vce{index}"] for index in range(len(devices))])
    vcemax = np.array([values[f"vcemax{index}"] for index in range(len(devices))])
    vbc = np.array([values[f"vbc{index}"] for index in range(len(devices))])
    tails = [index for index, device in enumerate(devices) if re.search(r"\.xq[567]$", device[0])]
    worst_tail = min(tails, key=lambda index: vce[index])
    return dict(vce_tail_min=(vce[worst_tail], devices[worst_tail][0]),
                vce_min=(vce.min(), devices[int(np.argmin(vce))][0]),
                vce_max=(vcemax.max(), devices[int(np.argmax(vcemax))][0]),
                vbc_max=(vbc.max(), devices[int(np.argmax(vbc))][0]))


def netlists():
    if "SIGNOFF_NETLIST" in os.environ:
        texts = [Path(os.environ["SIGNOFF_NETLIST"]).read_text()]
    else:
        texts = [path.read_text() for path in sorted((ROOT / "build/netlist").glob("*.spice"))]
    return texts + [(ROOT / "spice/deserializer.spice").read_text()]


# divider alone

def divider_deck(folder, stop=3e-9):
    follower_loads = [f"xload4_{index} c4p c4n l4p_{index} l4n_{index} avdd avss vbias clock_follower units=1"
                      for index in range(4)]
    follower_loads += [f"xload2_{index} c2p c2n l2p_{index} l2n_{index} avdd avss vbias clock_follower units=1"
                       for index in range(8)]
    converter, _ = converter_loads([("c2p", "c2n")])
    names = ["ckp", "ckn", "c4p", "c4n", "c2p", "c2n"]
    return "\n".join([
        supplies(), clock_source("ck", 100e-12, stop),
        "vdivider avdd_divider 0 {vdd}",
        "xdiv ckp ckn c4p c4n c2p c2n avdd_divider avss vbias divider",
        *follower_loads, converter,
        start_state("xdiv"),
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 1p {stop:.4g}",
        f"wrdata {folder}/divider.txt " + " ".join(f"v({name})" for name in names),
        "let supply_ma = -1000 * mean(i(vdivider))", "print supply_ma",
        ".endc"]), names


def start_state(path, c4="c4", c2="c2", on_c4=(), on_c2=()):
    """Both toggles start from a set state: c4 and c2 high, each master holding the opposite. Every coupled clock
    (the divider's k4 and the kp, kn of the demux cells on c4 and on c2) starts with the same difference as its
    clock, so its coupling caps hold equal charge on both sides."""
    high, low = "{vdd}", "{vdd-0.3}"
    states = {f"{c4}p": high, f"{c4}n": low, f"{path}.m4p": low, f"{path}.m4n": high,
              f"{c2}p": high, f"{c2}n": low, f"{path}.m2p": low, f"{path}.m2n": high,
              f"{path}.k4p": "{vdd-0.65}", f"{path}.k4n": "{vdd-0.95}"}
    for cell in (*on_c4, *on_c2):
        states |= {f"{cell}.kp": "{vdd-0.65}", f"{cell}.kn": "{vdd-0.95}"}
    return ".ic " + " ".join(f"v({net})={value}" for net, value in states.items())


def run_divider(folder):
    deck, names = divider_deck(folder)
    log = sim.run(deck, folder, "divider")
    time, waves = read_table(folder / "divider.txt", [f"v({name})" for name in names])
    clock = measure.crossings(time, waves["v(ckp)"], waves["v(ckn)"], "rise")
    c4_rise = measure.crossings(time, waves["v(c4p)"], waves["v(c4n)"], "rise")
    c4_fall = measure.crossings(time, waves["v(c4p)"], waves["v(c4n)"], "fall")
    c2_both = measure.crossings(time, waves["v(c2p)"], waves["v(c2n)"], "both")

    result = division(clock, c4_rise, c4_fall, c2_both)
    result["supply_ma"] = figures(log, ["supply_ma"])["supply_ma"]
    return result


def division(clock, c4_rise, c4_fall, c2_both):
    """Checks the divider's edges: c4 every second clock rise, c2 every second c4 fall, both from the first clock.

    Periods are taken after the first edge of each output, because the first comes from the initial condition.
    """
    clock, c4_rise, c4_fall, c2_both = (measure._samples(edges, name) for edges, name in
                                        ((clock, "clock"), (c4_rise, "c4 rise"), (c4_fall, "c4 fall"), (c2_both, "c2")))
    if c4_rise.size < 3 or c4_fall.size < 3 or c2_both.size < 4:
        raise ValueError("too few divider edges")
    c4_both = np.sort(np.concatenate([c4_rise, c4_fall]))
    c4_periods = np.diff(c4_rise)
    c2_steps = np.diff(c2_both[1:])
    delay_4 = measure.edge_phases(c4_both, clock, PERIOD)[1]
    delay_2 = measure.edge_phases(c2_both, c4_fall, 2 * PERIOD)[1]
    result = dict(
        c4_period_ps=(c4_periods.min() * 1e12, c4_periods.max() * 1e12),
        c2_half_period_ps=(c2_steps.min() * 1e12, c2_steps.max() * 1e12),
        c4_delay_ps=(delay_4.min() * 1e12, delay_4.max() * 1e12),
        c2_delay_ps=(delay_2.min() * 1e12, delay_2.max() * 1e12),
        c4_first_edge_ps=(c4_both[0] - clock[0]) * 1e12,
        c2_first_edge_ps=(c2_both[0] - clock[0]) * 1e12)
    steady = np.all(np.abs(c4_periods - 2 * PERIOD) < 2e-12) and np.all(np.abs(c2_steps - 2 * PERIOD) < 2e-12)
    in_order = delay_4.max() < PERIOD / 2 and delay_2.max() < PERIOD
    started = c4_both[0] - clock[0] < PERIOD and c2_both[0] - c4_fall[0] < PERIOD
    result["divides"] = int(bool(steady and in_order and started))
    return result


# deserializer

def stream_bits(count):
    """Four streams cut from one PRBS7: data bits even and odd, edge streams from a later part of the sequence."""
    sequence = prbs7(127)
    index = np.arange(count)
    return {"r0": sequence[(2 * index) % 127], "r1": sequence[(2 * index + 1) % 127],
            "s0": sequence[(2 * index + 40) % 127], "s1": sequence[(2 * index + 41) % 127]}


def deserializer_deck(folder, launch_delay, stop):
    first_rise = 100e-12
    first_change = first_rise + PERIOD / 2 + launch_delay
    bits = stream_bits(int(stop / PERIOD) + 2)
    outputs = " ".join(f"o{line}p o{line}n" for line in range(LINES))
    converter, real = converter_loads([(f"o{line}p", f"o{line}n") for line in range(LINES)] + [("c2p", "c2n")])

    # differences at the capturing latches
    differences = {"ck": ("ckp", "ckn"), "c2": ("c2p", "c2n")}
    for name in STREAMS:
        differences[f"d_{name}"] = (f"{name}p", f"{name}n")
        differences[f"k_{name}"] = (f"xdes.xd4_{name}.kp", f"xdes.xd4_{name}.kn")
        for branch in "ab":
            differences[f"d_{name}{branch}"] = (f"xdes.{name}{branch}p", f"xdes.{name}{branch}n")
            differences[f"k_{name}{branch}"] = (f"xdes.xd2_{name}{branch}.kp", f"xdes.xd2_{name}{branch}.kn")
    for line in range(LINES):
        differences[f"o{line}"] = (f"o{line}p", f"o{line}n")
    lets = [f"let {name} = v({positive}) - v({negative})" for name, (positive, negative) in differences.items()]

    devices = transistors(subcircuits(netlists()), "deserializer", "xdes",
                          [f"{name}{side}" for name in STREAMS for side in "pn"] + ["ckp", "ckn"]
                          + outputs.split() + ["c2p", "c2n", "avdd_des", "avss", "vbias"])
    deck = "\n".join([
        f".include {ROOT}/spice/deserializer.spice",
        supplies(), clock_source("ck", first_rise, stop),
        *(stream_source(name, bits[name], first_change) for name in STREAMS),
        "vdes avdd_des 0 {vdd}",
        "xdes " + " ".join(f"{name}p {name}n" for name in STREAMS) + f" ckp ckn {outputs} c2p c2n avdd_des avss vbias"
        " deserializer",
        converter,
        start_state("xdes.xdiv", "xdes.c4", "c2", [f"xdes.xd4_{name}" for name in STREAMS],
                    [f"xdes.xd2_{name}{branch}" for name in STREAMS for branch in "ab"]),
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 1p {stop:.4g}",
        *lets,
        f"wrdata {folder}/deserializer.txt " + " ".join(differences),
        "let supply_ma = -1000 * mean(i(vdes))", "print supply_ma",
        headroom_lines(devices, 0.3e-9),
        ".endc"])
    return deck, list(differences), bits, first_change, devices, real


def run_deserializer(folder, launch_delay=0.0, stop=6e-9, settle=1.2e-9):
    deck, names, bits, first_change, devices, real = deserializer_deck(folder, launch_delay, stop)
    log = sim.run(deck, folder, "deserializer")
    time, waves = read_table(folder / "deserializer.txt", names)
    late = time > settle

    # bits on the 16 lines at the capture edge of c2
    instants = measure.crossings(time[late], waves["c2"][late], edge="fall")
    instants = instants[instants < time[-1] - 20e-12]
    lines = sample_lines(time, [waves[f"o{line}"] for line in range(LINES)], instants)
    lags, errors = [], 0
    for index, name in enumerate(STREAMS):
        received = measure.assemble(lines[SLOTS * index:SLOTS * (index + 1)], list(range(SLOTS)))
        lag, count = best_lag(received, bits[name], range(0, bits[name].size - received.size))
        lags.append(lag)
        errors += count
    bit_count = lines.size

    # timing at each stage
    def window(data, clock, edge="both"):
        return windows(measure.crossings(time[late], waves[data][late], edge="both"),
                       measure.crossings(time[late], waves[clock][late], edge=edge))

    stages = {"demux_4g": [window(f"d_{name}", f"k_{name}") for name in STREAMS],
              "demux_2g": [window(f"d_{name}{branch}", f"k_{name}{branch}") for name in STREAMS for branch in "ab"],
              "output": [window(f"o{line}", "c2", "fall") for line in range(LINES)]}
    margins = {stage: (min(setup for setup, _ in found) * 1e12, min(hold for _, hold in found) * 1e12)
               for stage, found in stages.items()}
    return dict(errors=errors, bits=bit_count, lags=lags, words=instants.size, margins=margins,
                supply_ma=figures(log, ["supply_ma"])["supply_ma"], headroom=headroom(log, devices),
                real_converters=real)


# capture instant of the input latch

def capture_deck(folder, cell, period, offsets):
    """Copies of one demux, each with a rising data step at its own offset before a rising clock edge."""
    clock_rise = 300e-12
    lines = [supplies()]
    lines += [line for line in clock_lines("ck", clock_rise - period - EDGE / 2, period, clock_rise + 200e-12,
                                           "ck{side}_source_node") if line.startswith("v")]
    names = []
    for index, offset in enumerate(offsets):
        step = clock_rise - offset
        for side, levels in (("p", "{vdd-%g} {vdd}" % SWING), ("n", "{vdd} {vdd-%g}" % SWING)):
            lines.append(f"vd{index}{side} d{index}{side}_source 0 pwl(0 {levels.split()[0]} {step - EDGE / 2:.5g} "
                         f"{levels.split()[0]} {step + EDGE / 2:.5g} {levels.split()[1]})")
            lines.append(f"rd{index}{side} d{index}{side}_source d{index}{side} 50")
            lines.append(f"rck{index}{side} ck{side}_source ck{index}{side} 50")
        lines.append(f"x{index} d{index}p d{index}n ck{index}p ck{index}n a{index}p a{index}n b{index}p b{index}n "
                     f"avdd avss vbias {cell}")
        names += [f"d{index}", f"k{index}", f"a{index}"]
    converter, _ = converter_loads([(f"a{index}p", f"a{index}n") for index in range(len(offsets))])
    lets = []
    for index in range(len(offsets)):
        lets += [f"let d{index} = v(d{index}p) - v(d{index}n)", f"let k{index} = v(x{index}.kp) - v(x{index}.kn)",
                 f"let a{index} = v(a{index}p) - v(a{index}n)"]
    lines += [converter, ".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {clock_rise + 200e-12:.4g}",
              *lets, f"wrdata {folder}/capture_{cell}.txt " + " ".join(names), ".endc"]
    return "\n".join(lines), names, clock_rise


def capture_offset(folder, cell, period):
    """How long before the clock crossing at the latch pins the data must cross to be caught, at the 50% point.

    Two rounds of copies: a coarse one over 60 ps, then a fine one inside its bracket.
    """
    offsets = np.arange(-20, 41, 5) * 1e-12
    for sweep in ("coarse", "fine"):
        deck, names, clock_rise = capture_deck(folder, cell, period, offsets)
        sim.run(deck, folder, f"capture_{cell}_{sweep}")
        time, waves = read_table(folder / f"capture_{cell}.txt", names)
        intervals, captured = [], []
        for index in range(len(offsets)):
            clock = measure.crossings(time, waves[f"k{index}"], edge="rise")
            clock = clock[np.argmin(np.abs(clock - clock_rise))]
            data = measure.crossings(time, waves[f"d{index}"], edge="rise")
            intervals.append(clock - data[0])
            captured.append(int(np.interp(clock + 100e-12, time, waves[f"a{index}"]) > 0))
        point = measure.capture_point(intervals, captured)
        shift = np.mean(np.array(intervals) - offsets)
        offsets = np.linspace(point.before - shift - 1e-12, point.after - shift + 1e-12, 8)
    return point


# supply current of each cell

def currents(folder):
    """Supply current of one divider, one demux_4g and one demux_2g at their operating points."""
    cml_pair = "{vdd} {vdd-%g}" % SWING
    cells = {"divider": "ckp ckn c4p_{0} c4n_{0} c2p_{0} c2n_{0}",
             "demux_4g": "dp dn ckp ckn ap_{0} an_{0} bp_{0} bn_{0}",
             "demux_2g": "dp dn ckp ckn ap_{0} an_{0} bp_{0} bn_{0}"}
    high, low = cml_pair.split()
    lines = [supplies(), f"vdp dp 0 {high}", f"vdn dn 0 {low}", f"vckp ckp 0 {high}", f"vckn ckn 0 {low}"]
    for name, ports in cells.items():
        lines.append(f"v{name} avdd_{name} 0 {{vdd}}")
        lines.append(f"x{name} {ports.format(name)} avdd_{name} avss vbias {name}")
    lines += [".control", "op", *(f"let {name}_ma = -1000 * i(v{name})" for name in cells),
              "print " + " ".join(f"{name}_ma" for name in cells), ".endc"]
    log = sim.run("\n".join(lines), folder, "currents")
    return figures(log, [f"{name}_ma" for name in cells])


def report(name, value, unit=""):
    print(f"{name}{unit} = {value:.4g}")


def main():
    parser = argparse.ArgumentParser(description="divider and deserializer at one corner")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--launch-delay-ps", type=float, default=0.0)
    arguments = parser.parse_args()
    if arguments.corner:
        os.environ["LEYTRA_CORNER"] = arguments.corner
    folder = sim.run_folder("demux")
    failed = []

    # divider alone, started from its initial condition
    divider = run_divider(folder)
    report("divider_divides", divider["divides"])
    report("divider_c4_delay", divider["c4_delay_ps"][1], "_ps")
    report("divider_c2_delay", divider["c2_delay_ps"][1], "_ps")
    report("divider_c4_first_edge", divider["c4_first_edge_ps"], "_ps")
    report("divider_bench_supply", divider["supply_ma"], "_ma")
    if not divider["divides"]:
        failed.append("the divider does not divide from its initial condition")

    for name, value in currents(folder).items():
        report(name, value)
    offsets = {cell: capture_offset(folder, cell, period).instant * 1e12
               for cell, period in (("demux_4g", 2 * PERIOD), ("demux_2g", 4 * PERIOD))}

    # deserializer with four streams
    result = run_deserializer(folder, arguments.launch_delay_ps * 1e-12)
    report("deserializer_supply", result["supply_ma"], "_ma")
    report("deserializer_bits", result["bits"])
    report("deserializer_wrong_bits", result["errors"])
    report("deserializer_words", result["words"])
    if result["errors"] or len(set(result["lags"])) != 1:
        failed.append(f"deserializer lines do not follow the bit map (stream lags {result['lags']})")
    # margins against the capture instant of each stage's input latch
    for stage, (setup, hold) in result["margins"].items():
        if stage == "output":
            report("output_window_setup", setup, "_ps")
            report("output_window_hold", hold, "_ps")
            continue
        report(f"{stage}_capture_offset", offsets[stage], "_ps")
        report(f"{stage}_setup_margin", setup - offsets[stage], "_ps")
        report(f"{stage}_hold_margin", hold + offsets[stage], "_ps")
        if min(setup - offsets[stage], hold + offsets[stage]) < TARGET_PS:
            print(f"note: {stage} margin below {TARGET_PS:g} ps")
    for name, (value, device) in result["headroom"].items():
        print(f"{name}_v = {value:.4g}   ({device})")
    print(f"converter_loads = {'cml_to_cmos' if result['real_converters'] else 'follower stand-in'}")

    if failed:
        for reason in failed:
            print(f"demux bench failed: {reason}")
        sys.exit(1)


if __name__ == "__main__":
    main()
