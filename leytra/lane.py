"""Bench circuits of the whole lane, the code choice from measured timing, and the reading of a lane run."""

import dataclasses
import re

import numpy as np

from leytra import bitmap, measure, netlist, pi, prbs, sim

UI = 62.5e-12
PERIOD = 2 * UI
EDGE = 20e-12
BOND_WIRE = 1e-9
TONE_VPP = 0.05
TONE_FREQUENCY = 250e6
CLOCK_LOW_DROP = 0.8
WORD_CLOCK_EDGE = 100e-12
DATA_START = 200e-12
LANE_PORTS = "padp padn cki_p cki_n ckq_p ckq_n"
# The ramp takes about 3 CPU minutes where it converges. At fast_cold its first point (AVDD25 at zero) falls
# back to ngspice's slow transient operating point, so the ramp is cut off rather than left to run for an hour.
RAMP_MINUTES = 12


# bench sources

def supplies(tone=True):
    """AVDD25 and DVDD12 through 1 nH of bond wire, the tone on AVDD25 ahead of it, and the bench reference."""
    amplitude = TONE_VPP / 2 if tone else 0.0
    return f"""
vbench_a bench_a 0 dc {{vdd}} sin({{vdd}} {amplitude:g} {TONE_FREQUENCY:g})
lbond_a bench_a avdd {BOND_WIRE:g} ic={{lbond_a_start}}
vbench_d bench_d 0 dc {{vdd_lv}}
lbond_d bench_d dvdd {BOND_WIRE:g} ic={{lbond_d_start}}
iref avdd iref dc 100u
.param lbond_a_start=0 lbond_d_start=0
"""


def clocks(first_rise=0.0):
    """Bench I and Q at 8 GHz through 50 ohm, sine waves of 0.8 V on each side, Q a quarter period after I. I's
    rising crossing is at first_rise. At time zero both sit at their mid level, which gives ngspice an operating
    point with no latch forced to one side."""
    lines = []
    for name, delay in (("ci", first_rise), ("cq", first_rise + PERIOD / 4)):
        start = delay % PERIOD
        for side, sign in (("p", 1), ("n", -1)):
            lines.append(f"v{name}{side} s{name}{side} 0 dc {{vdd-{CLOCK_LOW_DROP / 2}}} "
                         f"sin({{vdd-{CLOCK_LOW_DROP / 2}}} {sign * CLOCK_LOW_DROP / 2} {1 / PERIOD:.6g} {start:.6g})")
        lines.append(f"r{name}p s{name}p ck{name[1]}_p 50")
        lines.append(f"r{name}n s{name}n ck{name[1]}_n 50")
    return "\n".join(lines)


def controls(code):
    """Static interpolator controls for code on the I slice and code + 16 on Q, loaded by one word-clock edge."""
    (therm_i, gray_i), (therm_q, gray_q) = pi.slice_controls(code)
    bits = dict(zip([f"thi{k}" for k in range(16)] + ["gi0", "gi1"], therm_i + gray_i))
    bits |= dict(zip([f"thq{k}" for k in range(16)] + ["gq0", "gq1"], therm_q + gray_q))
    lines = [f"v{name} s{name} 0 dc {{vdd_lv*{bit}}}\nr{name} s{name} {name} 50" for name, bit in bits.items()]
    rise = WORD_CLOCK_EDGE
    lines.append(f"vwclk swclk 0 pwl(0 0 {rise - EDGE / 2:.6g} 0 {rise + EDGE / 2:.6g} {{vdd_lv}})")
    lines.append("rwclk swclk wclk 50")
    return "\n".join(lines)


def control_ports():
    thi = " ".join(f"thi{k}" for k in range(16))
    thq = " ".join(f"thq{k}" for k in range(16))
    return f"{thi} gi0 gi1 {thq} gq0 gq1 wclk"


def pattern(repeats):
    """PRBS7 repeated, with its one period as the reference the received bits are aligned to."""
    period = prbs.prbs7(127)
    return np.tile(period, repeats), period


def driver(bits, start=DATA_START):
    """The far-end driver and both sides of the channel up to the pads. Bit 0 starts at start."""
    points = prbs.pwl(bits, ui=UI, edge=EDGE, high=1.0, low=0.0, delay=start)
    return "\n".join([prbs.pwl_source("vdata", "data", "0", points),
                      "xdriver data drvp drvn avdd_far 0 far_driver",
                      "vfar avdd_far 0 dc {vdd}",
                      "xlinep drvp padp 0 channel",
                      "xlinen drvn padn 0 channel"])


def bench_files():
    return "\n".join(f".include {sim.ROOT / 'spice' / name}.spice" for name in
                     ("channel", "driver", "frontend", "clock_path", "deserializer", "tree", "lane"))


def divider_start(lane_path):
    """Both toggles of the divider start from a set state: c4 and c2 high, each master holding the opposite.
    c4 lies inside the deserializer and c2 is the lane's own net."""
    high, low = "{vdd}", "{vdd-0.3}"
    divider = f"{lane_path}.xdes.xdiv"
    states = {f"{lane_path}.xdes.c4p": high, f"{lane_path}.xdes.c4n": low, f"{divider}.m4p": low, f"{divider}.m4n": high,
              f"{lane_path}.c2p": high, f"{lane_path}.c2n": low, f"{divider}.m2p": low, f"{divider}.m2n": high}
    return ".ic " + " ".join(f"v({net})={value}" for net, value in states.items())


def ramp(body, folder, name):
    """Node voltages and supply currents at the operating point, reached by raising AVDD25 from zero in steps of
    50 mV, each from the last. ngspice can't find the whole lane's operating point directly (every start it
    tries ends in NaN), while this continuation converges."""
    vdd = sim.corner()["vdd"]
    sim.run(f"{body}\n.control\nset filetype=ascii\ndc vbench_a 0 {vdd:.4g} 0.05\nwrite {folder}/{name}.raw\n.endc",
            folder, name, minutes=RAMP_MINUTES)
    values = last_values(folder / f"{name}.raw")
    currents = {label[2:-1]: value for (label, kind), value in values.items() if kind == "current"}
    return last_point(folder / f"{name}.raw"), currents


# The channel's lossless lines can't start from a charged state, so the line, the driver and the pads start
# from zero and charge within the first few nanoseconds. The divider takes its own set state.
UNSET = ("xline", "xdriver", "padp", "padn", "drvp", "drvn", "data", "xlane.xfe.core", "xlane.xdes.xdiv.m",
         "xlane.xdes.c4", "xlane.c2")


def start_state(volts, currents):
    """Initial conditions from an operating point, with the bond wires carrying their supply currents."""
    settings = [f"v({node})={value:.6g}" for node, value in volts.items() if not node.startswith(UNSET)]
    lines = [".ic " + " ".join(settings[index:index + 16]) for index in range(0, len(settings), 16)]
    for wire, source in (("lbond_a", "vbench_a"), ("lbond_d", "vbench_d")):
        if source in currents:
            lines.append(f".param {wire}_start={-currents[source]:.6g}")
    return "\n".join(lines)


def last_values(path):
    """{(name, kind): value} at the last point of an ascii raw file."""
    text = path.read_text()
    head, _, values = text.partition("Values:")
    names = re.findall(r"(?m)^\s*\d+\s+(\S+)\s+(\S+)", head.partition("\nVariables:")[2])
    points = values.split()
    width = len(names) + 1
    if not names or not points or len(points) % width:
        raise RuntimeError(f"{path} is not a whole ascii raw file")
    return {name: float(value) for name, value in zip(names, points[-width + 1:])}


def last_point(path):
    """{node: volts} at the last point of an ascii raw file, circuit nodes only."""
    volts = {}
    for (name, kind), value in last_values(path).items():
        node = re.fullmatch(r"v\((.*)\)", name)
        if kind == "voltage" and node and "#" not in name and node[1] != "v-sweep":
            volts[node[1]] = value
    return volts


def lane_body(code, bits, tone=True):
    """The whole lane on its bench, with no analysis."""
    first = " ".join(f"f{k}" for k in range(16))
    return f"""{bench_files()}
{supplies(tone)}
{clocks()}
{controls(code)}
{driver(bits)}
xlane {LANE_PORTS} {control_ports()} iref {first} k2 k2b avdd 0 dvdd 0 lane"""


def lane_deck(body, start, stop, folder):
    """The lane's transient from a start state, with its divider set."""
    saved = " ".join([f"v(f{k})" for k in range(16)] + ["v(k2)", "v(xlane.ctp,xlane.ctn)", "i(vbench_a)", "i(vbench_d)"])
    return f"""{body}
{start}
{divider_start("xlane")}
.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6g} 0 2p uic
wrdata {folder}/lane.txt {saved}
.endc
"""


# code from measured timing

def capture_body(code, step_time):
    """Clock path, quad and retimer with a data step at the quad's inputs, with no analysis."""
    swing = 0.1
    lines = [bench_files().replace(f".include {sim.ROOT / 'spice'}/lane.spice", ""),
             supplies(tone=False), clocks(), controls(code),
             "xbias iref vbias avdd 0 bias",
             f"xclk cki_p cki_n ckq_p ckq_n {control_ports()} pi_i_p pi_i_n pi_q_p pi_q_n ckd_p ckd_n avdd 0 dvdd 0 vbias "
             "clock_path",
             "xquad inp inn pi_i_p pi_i_n pi_q_p pi_q_n d0p d0n e0p e0n d1p d1n e1p e1n ckrt_p ckrt_n avdd 0 vbias sampler_quad",
             "xret d0p d0n e0p e0n d1p d1n e1p e1n ckrt_p ckrt_n r0p r0n s0p s0n r1p r1n s1p s1n avdd 0 vbias retimer"]
    for side, sign in (("p", 1), ("n", -1)):
        low, high = f"{{vdd-0.2-{sign * swing}}}", f"{{vdd-0.2+{sign * swing}}}"
        lines.append(f"vstep{side} sstep{side} 0 pwl(0 {low} {step_time - EDGE / 2:.6g} {low} {step_time + EDGE / 2:.6g} {high})")
        lines.append(f"rstep{side} sstep{side} in{side} 60")
    return "\n".join(lines)


def capture_deck(code, step_time, start, stop, folder, name):
    return "\n".join([capture_body(code, step_time), start, ".control", "set wr_singlescale", "set wr_vecnames",
                      f"tran 1p {stop:.6g} 0 2p uic", f"wrdata {folder}/{name}.txt v(inp,inn) v(d0p,d0n) v(pi_i_p,pi_i_n)",
                      ".endc"])


def read_table(path, count):
    """Time and count waveforms from wrdata with a single time scale and a line of names."""
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 1 + count or not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path} does not hold {count} waveforms")
    return data[:, 0], data[:, 1:].T


@dataclasses.dataclass
class Capture:
    instant: float
    pi_crossing: float


def d0_capture(code, folder, steps=7):
    """The instant at the quad's inputs at which a data step is taken by D0 half the time, and the I slice's
    rising crossing just before it. A step that misses a sampling edge shows up at D0's output one period later,
    so bisection on the step time over one period finds the boundary."""
    settle = 10 * PERIOD
    stop = settle + 3.5 * PERIOD

    start = start_state(*ramp(capture_body(code, settle), folder, f"capture_{code}_ramp"))

    def outcome(step_time, label):
        name = f"capture_{code}_{label}"
        sim.run(capture_deck(code, step_time, start, stop, folder, name), folder, name)
        time, (data, d0, clock) = read_table(folder / f"{name}.txt", 3)
        change = measure.crossings(time[time > step_time], d0[time > step_time], edge="rise")[0]
        crossing = measure.crossings(time, data, edge="rise")[0]
        return change, crossing, measure.crossings(time, clock, edge="rise")

    low, high = settle, settle + PERIOD
    early, _, _ = outcome(low, "low")
    late, _, _ = outcome(high, "high")
    if not 0.5 * PERIOD < late - early < 1.5 * PERIOD:
        raise RuntimeError(f"D0 answered steps one period apart {1e12 * (late - early):.1f} ps apart")
    for index in range(steps):
        middle = (low + high) / 2
        change, crossing, rising = outcome(middle, index)
        if change < early + PERIOD / 2:
            low = middle
        else:
            high = middle
    instant = crossing + (low + high) / 2 - middle
    before = rising[rising < instant]
    if before.size == 0:
        raise RuntimeError("no interpolator edge before the capture instant")
    return Capture(float(instant), float(before[-1]))


def choose_code(capture_at, code_at, eye_centre):
    """The code whose D0 capture instant lands on an eye centre, modulo one UI. capture_at is the instant at
    code_at, and the interpolator moves the instant by PERIOD / 64 a code."""
    best, best_error = None, None
    for code in range(pi.CODES):
        instant = capture_at + (code - code_at) * PERIOD / pi.CODES
        error = (instant - eye_centre + UI / 2) % UI - UI / 2
        if best is None or abs(error) < abs(best_error) - 1e-15:
            best, best_error = code, error
    return best, best_error


# reading a lane run

@dataclasses.dataclass
class LaneResult:
    errors: int
    compared: int
    lag: int
    edge_slips: int
    vote_balance: float
    early: int
    late: int
    eye: object


def sample_lines(time, lines, clock, settle):
    """First-latch outputs in the middle of each hold phase (the latches close on the falling edge of k2)."""
    falling = measure.crossings(time, clock - np.mean(clock), edge="fall")
    moments = falling[falling > settle] + PERIOD
    moments = moments[moments < time[-1]]
    if moments.size < 4:
        raise RuntimeError("fewer than four first-latch words after settling")
    levels = np.array([np.interp(moments, time, line) for line in lines])
    threshold = 0.5 * (np.max(lines) + np.min(lines))
    return (levels > threshold).astype(np.int8)


def read_lane(path, period_bits, settle, eye_settle):
    time, waves = read_table(path, 20)
    lines, clock, eye_wave = waves[:16], waves[16], waves[17]
    words = sample_lines(time, lines, clock, settle)
    data = bitmap.data_stream(words, measure)
    edges = bitmap.edge_stream(words, measure)
    lag, errors, compared = measure.align(data, period_bits)
    votes = measure.votes(data[: edges.size], edges[: data.size - 1])
    eye = measure.eye(time, eye_wave, UI, settle=eye_settle, sent=period_bits)
    return LaneResult(errors, compared, lag, votes.slips, votes.balance, votes.early, votes.late, eye), time, waves
