"""Bench circuits of the whole lane, the code choice from measured timing, and the reading of a lane run."""

import dataclasses
import math
import re
import resource

import numpy as np

from leytra import bitmap, measure, pi, prbs, sim

UI = 62.5e-12
PERIOD = 2 * UI
EDGE = 20e-12
BOND_WIRE = 1e-9
BENCH_GROUND = "bench_ground"
REFERENCE = 100e-6
REFERENCE_RESISTANCE = 600e3
REFERENCE_DROP = 0.78
BOND_WIRES = ("lbond_a", "lbond_d", "lbond_avss", "lbond_dvss")
TONE_VPP = 0.05
TONE_FREQUENCY = 250e6
CLOCK_LOW_DROP = 0.8
DATA_START = 200e-12
# first flip-flops of the tree read 375 ps after k2 falls, between their latest change and the next edge
FIRST_STAGE_SAMPLE = 3 * PERIOD
# lane run: stop, first word read and start of the eye, shared with the model's noiseless run
# The stop leaves 16 or 17 words after 4 ns whatever k2's phase, so at least 128 bits are compared.
LANE_STOP = 12.4e-9
WORD_SETTLE = 4e-9
EYE_SETTLE = 3.5e-9
LANE_PORTS = "padp padn cki_p cki_n ckq_p ckq_n"
RAMP_SOURCE = "vbench_ref"
# A ramp that does not converge falls back to ngspice's slow transient operating point, and is stopped as soon
# as its log shows that (STALL), so this wall-time limit only guards against a hang. The slowest ramp that
# converged in the clean-clone CI run of commit 6da0ba5 took 591 CPU s (blocks, clocks balanced, typ), and 12
# minutes cut the same ramp off in the next run under load, so the limit is three times that ramp on a machine
# 45% slower.
RAMP_MINUTES = 45


# bench sources

def supplies(tone=True):
    """AVDD25 and DVDD12 through 1 nH of bond wire, the tone on AVDD25 ahead of it, the ground returns through
    1 nH each, and the reference current. Node 0 is the die's AVSS and dvss the die's DVSS. Every bench source
    stands on bench_ground, and AVDD25 and every bench level near it on one quiet reference (bench_ref), which
    the start-up ramp raises."""
    amplitude = TONE_VPP / 2 if tone else 0.0
    return f"""
{RAMP_SOURCE} bench_ref {BENCH_GROUND} dc {{vdd}}
vbench_a bench_a bench_ref dc 0 sin(0 {amplitude:g} {TONE_FREQUENCY:g})
lbond_a bench_a avdd {BOND_WIRE:g} ic={{lbond_a_start}}
vbench_d bench_d {BENCH_GROUND} dc {{vdd_lv}}
lbond_d bench_d dvdd {BOND_WIRE:g} ic={{lbond_d_start}}
lbond_avss 0 {BENCH_GROUND} {BOND_WIRE:g} ic={{lbond_avss_start}}
lbond_dvss dvss {BENCH_GROUND} {BOND_WIRE:g} ic={{lbond_dvss_start}}
* Reference from an sg13_hv_pmos mirror (w=40u l=1u) on the die's AVDD25. A DC sweep of it at typ gave
* 100 uA and an output resistance of 600 kohm with 0.78 V across it, where the bias cell's input sits.
iref avdd iref dc {REFERENCE - REFERENCE_DROP / REFERENCE_RESISTANCE:.6g}
rref avdd iref {REFERENCE_RESISTANCE:g}
.param lbond_a_start=0 lbond_d_start=0 lbond_avss_start=0 lbond_dvss_start=0
"""


def clocks(first_rise=0.0):
    """Bench I and Q at 8 GHz through 50 ohm, sine waves of 0.8 V on each side, Q a quarter period after I. I's
    rising crossing is at first_rise. At time zero both sit at their mid level, which gives ngspice an operating
    point with no latch forced to one side."""
    lines = []
    for name, delay in (("ci", first_rise), ("cq", first_rise + PERIOD / 4)):
        start = delay % PERIOD
        for side, sign in (("p", 1), ("n", -1)):
            lines.append(f"v{name}{side} s{name}{side} bench_ref dc {-CLOCK_LOW_DROP / 2} "
                         f"sin({-CLOCK_LOW_DROP / 2} {sign * CLOCK_LOW_DROP / 2} {1 / PERIOD:.6g} {start:.6g})")
        lines.append(f"r{name}p s{name}p ck{name[1]}_p 50")
        lines.append(f"r{name}n s{name}n ck{name[1]}_n 50")
    return "\n".join(lines)


def controls(code):
    """Interpolator controls for code on the I slice and code + 16 on Q, held at CMOS levels on the die's DVSS for
    the whole run, as the logic would drive them."""
    (therm_i, gray_i), (therm_q, gray_q) = pi.slice_controls(code)
    bits = dict(zip([f"thi{k}" for k in range(16)] + ["gi0", "gi1"], therm_i + gray_i))
    bits |= dict(zip([f"thq{k}" for k in range(16)] + ["gq0", "gq1"], therm_q + gray_q))
    return "\n".join(f"v{name} s{name} dvss dc {{vdd_lv*{bit}}}\nr{name} s{name} {name} 50" for name, bit in bits.items())


def control_ports():
    thi = " ".join(f"thi{k}" for k in range(16))
    thq = " ".join(f"thq{k}" for k in range(16))
    return f"{thi} gi0 gi1 {thq} gq0 gq1"


def pattern(repeats):
    """PRBS7 repeated, with its one period as the reference the received bits are aligned to."""
    period = prbs.prbs7(127)
    return np.tile(period, repeats), period


def driver(bits, start=DATA_START):
    """The far-end driver and both sides of the channel up to the pads. Bit 0 starts at start."""
    points = prbs.pwl(bits, ui=UI, edge=EDGE, high=1.0, low=0.0, delay=start)
    return "\n".join([prbs.pwl_source("vdata", "data", BENCH_GROUND, points),
                      f"xdriver data drvp drvn avdd_far {BENCH_GROUND} far_driver",
                      "vfar avdd_far bench_ref dc 0",
                      f"xlinep drvp padp {BENCH_GROUND} channel",
                      f"xlinen drvn padn {BENCH_GROUND} channel"])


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


def ramp_step(vdd, largest=0.05):
    """The largest step of at most 50 mV that lands the ramp on vdd, cut to six significant digits.
    The cut rounds down, because ngspice drops a sweep's last point when the steps overshoot the stop by a
    hair, and a rounded-up 2.375 V / 48 ended the ramp at 2.3255 V."""
    step = vdd / math.ceil(round(vdd / largest, 9))
    scale = 10 ** (5 - math.floor(math.log10(step)))
    return math.floor(round(step * scale, 6)) / scale


def ramp(body, folder, name, kind):
    """Node voltages and supply currents at the operating point, reached by raising the bench reference from zero
    in steps of 50 mV, each from the last. AVDD25, the bench clocks, the far-end driver and the capture step rise
    with it, so no bench source forward-biases a junction of an unpowered block. ngspice can't find the whole
    lane's operating point directly (every start it tries ends in NaN), while this continuation converges."""
    volts, values = run_ramp(body, folder, name, sim.corner()["vdd"], kind)
    currents = {label[2:-1]: value for (label, kind), value in values.items() if kind == "current"}
    return volts, currents


# Settings of a DC ramp. Once the quad was drawn, single ramps failed gmin and source stepping at one corner or
# another and then ran for many minutes in ngspice's transient operating point, and which setting converges
# changes from deck to deck (a 1 Tohm shunt from every node mended the blocks ramp at fast_cold and broke it at
# slow_hot). The extraction leaves the body of each 2 um wide rppd as a node that only capacitors touch, which a
# shunt gives a DC path; 1 Tohm and 1 Gohm draw 2.6 pA and 2.6 nA from a node at AVDD25. The last setting is
# 1 Tohm with a pivot threshold ten times the default. With the default, factoring took 293 of the 477 CPU s of
# the balanced blocks ramp at typ, against 24 of 87 s with the higher threshold, which reached the same operating
# point within 0.1 uV.
RAMP_SETTINGS = (".options rshunt=1e12", "", ".options rshunt=1e9", ".options rshunt=1e12 pivrel=1e-2")
STALL = "Transient op started"

# The setting each ramp starts with, by kind of deck and corner, found by running every deck at every corner on
# the cells of commit c49c338 (doc/failures.md, Bench budget, fourth pass), for blocks_low at typ and slow_hot
# from the clean-clone CI run of commit 6da0ba5, where 1 Tohm stalled, and for blocks_balanced and blocks_high
# at typ, stress_balanced and stress_high from that run's decks on its cells (Bench budget, fifth pass). A ramp's
# outcome is deterministic, but any change of the circuit can move it, and a listed setting that stalls shows up
# as a note in the bench's output. Where two settings converge to the same figures, the cheaper is listed where it
# was measured. The stress decks run at fast_cold alone.
SHUNT_1T, NO_OPTIONS, SHUNT_1G, SHUNT_1T_PIVOT = RAMP_SETTINGS
RAMP_START = {
    "blocks_balanced": {"typ": SHUNT_1T_PIVOT, "slow_hot": SHUNT_1T, "slow_cold": SHUNT_1G, "fast_cold": SHUNT_1T},
    "blocks_high": {"typ": SHUNT_1T_PIVOT, "slow_hot": NO_OPTIONS, "slow_cold": SHUNT_1T, "fast_cold": NO_OPTIONS},
    "blocks_low": {"typ": NO_OPTIONS, "slow_hot": NO_OPTIONS, "slow_cold": NO_OPTIONS, "fast_cold": NO_OPTIONS},
    "stress_balanced": {"fast_cold": NO_OPTIONS},
    "stress_high": {"fast_cold": NO_OPTIONS},
    "stress_low": {"fast_cold": SHUNT_1T},
    "lane": {"typ": SHUNT_1T, "slow_hot": NO_OPTIONS, "slow_cold": SHUNT_1G, "fast_cold": SHUNT_1G},
    "sweep": {"typ": SHUNT_1T, "slow_hot": SHUNT_1T, "slow_cold": SHUNT_1T, "fast_cold": SHUNT_1T},
    "aperture": {"typ": SHUNT_1T, "slow_hot": SHUNT_1T, "slow_cold": SHUNT_1T, "fast_cold": SHUNT_1T},
    "supply": {"typ": SHUNT_1T, "slow_hot": SHUNT_1T, "slow_cold": SHUNT_1T, "fast_cold": SHUNT_1T},
    "supply_short": {"typ": SHUNT_1T, "slow_hot": SHUNT_1T, "slow_cold": SHUNT_1T, "fast_cold": SHUNT_1T},
}


def ramp_order(kind, corner):
    """The settings in the order a ramp tries them, and whether the first is the listed one."""
    listed = RAMP_START.get(kind, {}).get(corner)
    if listed is None:
        return list(RAMP_SETTINGS), False
    if listed not in RAMP_SETTINGS:
        raise ValueError(f"the ramp setting {listed!r} listed for {kind} at {corner} is not one of RAMP_SETTINGS")
    return [listed, *(settings for settings in RAMP_SETTINGS if settings != listed)], True


def dc_ramp(text, folder, name, kind, header=None):
    """Runs a DC ramp deck (text holds '{settings}' where the options go), starting with the setting listed for
    its kind of deck at the corner, and trying the others in turn only when that one stalls. Returns the setting
    that converged."""
    corner = sim.corner_name()
    order, listed = ramp_order(kind, corner)
    if not listed:
        print(f"note: no ramp setting is listed for {kind} at {corner}, so {name} tries them in turn")
    for index, settings in enumerate(order):
        label = settings or "no options"
        used = children_cpu()
        try:
            sim.run(text.replace("{settings}", settings), folder, name, header=header, minutes=RAMP_MINUTES,
                    give_up_on=STALL)
        except sim.Stalled:
            print(f"note: {name} reached ngspice's transient operating point with '{label}' after "
                  f"{children_cpu() - used:.0f} CPU s, so the next setting is tried")
            continue
        print(f"note: {name} converged with '{label}' in {children_cpu() - used:.0f} CPU s")
        if listed and index:
            print(f"note: the setting listed for {kind} at {corner} no longer converges, and '{label}' does")
        return settings
    raise RuntimeError(f"{name}: no setting of the ramp converged")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ramp(body, folder, name, vdd, kind, header=None):
    """The ramp's DC sweep up to vdd, checked to end there. Returns the last point's node voltages and every
    value of that point."""
    dc_ramp(f"{body}\n{{settings}}\n.control\nset filetype=ascii\ndc {RAMP_SOURCE} 0 {vdd:.4g} {ramp_step(vdd):.6g}\n"
            f"write {folder}/{name}.raw\n.endc", folder, name, kind, header=header)
    values = last_values(folder / f"{name}.raw")
    check_ramp_end(values, vdd)
    return last_point(folder / f"{name}.raw"), values


def check_ramp_end(values, vdd, tolerance=1e-4):
    """The ramp's last point must sit on the supply, or the transient would start with a step on AVDD25."""
    reached = values.get(("v(v-sweep)", "voltage"))
    if reached is None:
        raise RuntimeError("the ramp's raw file holds no sweep values")
    if abs(reached - vdd) > tolerance:
        raise RuntimeError(f"the ramp ended at {reached:.4f} V, not at the supply's {vdd:.4f} V")


# A uic run can't start the channel's lossless lines charged, so the line, the driver and the pads get no
# initial condition. Such a run starts them from zero and they charge within the first few nanoseconds, while
# the lane's own run finds them in its operating point. The divider takes its own set state.
UNSET = ("xline", "xdriver", "padp", "padn", "drvp", "drvn", "data", "xlane.xfe.core", "xlane.xdes.xdiv.m",
         "xlane.xdes.c4", "xlane.c2")


# Nodes that only sources and bond wires touch. KLU can't take an initial condition on a node with no
# conductance to the rest of the circuit, and their sources set them anyway.
SOURCE_NODES = ("bench_ref", "bench_a", "bench_d", "avdd_far", BENCH_GROUND)


def start_state(volts, currents, unset=UNSET):
    """Initial conditions from an operating point, with the bond wires carrying their currents. Nodes that begin
    with one of unset start free."""
    settings = [f"v({node})={value:.6g}" for node, value in volts.items()
                if not node.startswith(tuple(unset)) and node not in SOURCE_NODES]
    lines = [".ic " + " ".join(settings[index:index + 16]) for index in range(0, len(settings), 16)]
    for wire in BOND_WIRES:
        if wire not in currents:
            raise RuntimeError(f"the operating point holds no current of {wire}")
        lines.append(f".param {wire}_start={currents[wire]:.6g}")
    return "\n".join(lines)


def raw_table(path):
    """Variables ((name, kind) pairs) and the table of every point of an ascii raw file, one row a point."""
    text = path.read_text()
    head, _, values = text.partition("Values:")
    names = re.findall(r"(?m)^\s*\d+\s+(\S+)\s+(\S+)", head.partition("\nVariables:")[2])
    points = values.split()
    width = len(names) + 1
    if not names or not points or len(points) % width:
        raise RuntimeError(f"{path} is not a whole ascii raw file")
    return names, np.array(points, dtype=float).reshape(-1, width)[:, 1:]


def last_values(path):
    """{(name, kind): value} at the last point of an ascii raw file."""
    names, rows = raw_table(path)
    return {name: float(value) for name, value in zip(names, rows[-1])}


def circuit_volts(names, row):
    """{node: volts} of one point, circuit nodes only."""
    volts = {}
    for (name, kind), value in zip(names, row):
        node = re.fullmatch(r"v\((.*)\)", name)
        if kind == "voltage" and node and "#" not in name and node[1] != "v-sweep":
            volts[node[1]] = float(value)
    return volts


def last_point(path):
    """{node: volts} at the last point of an ascii raw file, circuit nodes only."""
    names, rows = raw_table(path)
    return circuit_volts(names, rows[-1])


def lane_body(code, bits, tone=True):
    """The whole lane on its bench, with no analysis."""
    first = " ".join(f"f{k}" for k in range(16))
    return f"""{bench_files()}
{supplies(tone)}
{clocks()}
{controls(code)}
{driver(bits)}
xlane {LANE_PORTS} {control_ports()} iref {first} k2 k2b avdd 0 dvdd dvss lane"""


def lane_deck(body, start, stop, folder):
    """The lane's transient from a start state, with its divider set. The 0.5 ps print step sets a smaller first
    step: with 1 ps the extracted quad's fast_cold start failed within its first picosecond.

    The run has no uic, so ngspice holds the start state while it solves the transient's own operating point and
    then lets go. With uic every npn13G2 thermal node starts at ambient whatever its initial condition, and the
    HBTs would still be warming up (about 5 ns) through the words that are read."""
    return f"""{body}
{start}
{divider_start("xlane")}
.options klu
.control
set wr_singlescale
set wr_vecnames
tran 0.5p {stop:.6g} 0 2p
wrdata {folder}/lane.txt {" ".join(SAVED)}
.endc
"""


# code applied to the lane

@dataclasses.dataclass
class CodeChoice:
    """A code for the transistor lane, the D0 latch's aperture from its own clock pins where it was measured
    (None otherwise), and the figures found on the way."""
    code: int
    aperture: float = None
    figures: dict = dataclasses.field(default_factory=dict)


# reading a lane run

WORD = 4 * PERIOD
WORD_TOLERANCE = 0.05
# Samples between these fractions of DVDD12 are refused rather than read as bits.
MID_RAIL = (0.25, 0.75)
D0_CLOCK = "v(xlane.xquad.si_p,xlane.xquad.si_n)"
SAVED = [f"v(f{k})" for k in range(16)] + ["v(k2)", "v(xlane.ctp,xlane.ctn)", D0_CLOCK,
                                           "i(vbench_a)", "i(vbench_d)", "i(vfar)", "i(vcip)", "i(vcin)",
                                           "i(vcqp)", "i(vcqn)"]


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
    words: int


def word_instants(time, clock, settle, vdd_lv):
    """Middle of each word at the outputs of the tree's first flip-flops, which capture on the falling edge of
    k2 and change 70 to 210 ps after it over the corners. The clock must swing rail to rail, every interval
    between falling crossings must be one word within 5%, and the count of words must fill the window from
    settle to the end."""
    later = time >= settle
    if not np.any(later) or clock[later].min() > 0.1 * vdd_lv or clock[later].max() < 0.9 * vdd_lv:
        raise RuntimeError("k2 does not swing rail to rail after settling")
    try:
        falling = measure.crossings(time[later], clock[later], edge="fall", level=vdd_lv / 2)
    except ValueError:
        raise RuntimeError("k2 has no falling crossing after settling") from None
    falling = falling[falling + FIRST_STAGE_SAMPLE <= time[-1]]
    if falling.size < 4:
        raise RuntimeError(f"{falling.size} first-latch words after settling, fewer than four")
    intervals = np.diff(falling)
    wrong = np.flatnonzero(np.abs(intervals / WORD - 1) > WORD_TOLERANCE)
    if wrong.size:
        raise RuntimeError(f"k2 period of {1e12 * intervals[wrong[0]]:.1f} ps at {1e9 * falling[wrong[0]]:.3f} ns, "
                           f"not {1e12 * WORD:.0f} ps")
    expected = (time[-1] - FIRST_STAGE_SAMPLE - settle) / WORD
    if not expected - 1 <= falling.size <= expected + 1:
        raise RuntimeError(f"{falling.size} words in a window of {expected:.1f}")
    return falling + FIRST_STAGE_SAMPLE


def sample_lines(time, lines, clock, settle, vdd_lv):
    """Bits of the first-latch outputs at each word instant. A level near mid-rail is refused."""
    moments = word_instants(time, clock, settle, vdd_lv)
    levels = np.array([np.interp(moments, time, line) for line in lines])
    low, high = MID_RAIL[0] * vdd_lv, MID_RAIL[1] * vdd_lv
    doubtful = np.argwhere((levels > low) & (levels < high))
    if doubtful.size:
        line, word = doubtful[0]
        raise RuntimeError(f"f{line} at {levels[line, word]:.3f} V at {1e9 * moments[word]:.3f} ns, near mid-rail")
    return (levels > vdd_lv / 2).astype(np.int8)


def read_lane(path, period_bits, settle, eye_settle, vdd_lv):
    time, named = sim.read_waves(path, SAVED)
    waves = np.array([named[name] for name in SAVED])
    lines, clock, eye_wave = waves[:16], waves[16], waves[17]
    words = sample_lines(time, lines, clock, settle, vdd_lv)
    data = bitmap.data_stream(words, measure)
    edges = bitmap.edge_stream(words, measure)
    lag, errors, compared = measure.align(data, period_bits)
    votes = measure.votes(data[: edges.size], edges[: data.size - 1])
    eye = measure.eye(time, eye_wave, UI, settle=eye_settle, sent=period_bits)
    result = LaneResult(errors, compared, lag, votes.slips, votes.balance, votes.early, votes.late, eye,
                        words.shape[1])
    return result, time, waves


def d0_offset(time, clock, eye, aperture, settle):
    """Mean offset of the D0 sampling instants (rising crossings at the D0 latch's own clock pins plus the latch's
    aperture from them) from the eye centre, modulo one UI. Every clock period after settle must be within 5%."""
    later = time >= settle
    rising = measure.crossings(time[later], clock[later], edge="rise")
    periods = np.diff(rising)
    if rising.size < 4 or np.any(np.abs(periods / PERIOD - 1) > WORD_TOLERANCE):
        raise RuntimeError("the I clock at the quad does not run at 8 GHz")
    offsets = (rising + aperture - eye.centre_time + UI / 2) % UI - UI / 2
    return float(np.mean(offsets))


def supply_power(time, waves, start, stop, vdd, vdd_lv):
    """Lane power from its own supply currents, averaged from start to stop. The termination current, which the
    far-end driver sinks, and the bench clocks' DC current through the clock inputs' terminations are taken out
    of AVDD25."""
    if not time[0] <= start < stop <= time[-1]:
        raise RuntimeError(f"no supply currents from {1e9 * start:.2f} to {1e9 * stop:.2f} ns")
    currents = dict(zip(SAVED[-7:], waves[-7:]))
    kept = (time >= start) & (time <= stop)

    def mean(name):
        return float(np.trapezoid(currents[name][kept], time[kept]) / (time[kept][-1] - time[kept][0]))

    taken_out = mean("i(vfar)") + sum(mean(f"i({source})") for source in ("vcip", "vcin", "vcqp", "vcqn"))
    avdd = -mean("i(vbench_a)") - taken_out
    dvdd = -mean("i(vbench_d)")
    if avdd <= 0 or dvdd <= 0:
        raise RuntimeError(f"supply currents of {1e3 * avdd:.2f} and {1e3 * dvdd:.2f} mA are not drawn by the lane")
    return avdd * vdd + dvdd * vdd_lv, avdd, dvdd
