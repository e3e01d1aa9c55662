"""Sampler quad and retimer at one corner: capture instants, PRBS7 streams, timing margins, headroom and current."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import demux  # noqa: E402
from leytra import measure, netlist, prbs, retiming, sim  # noqa: E402

PERIOD = 125e-12
UI = PERIOD / 2
EDGE = 20e-12
# The CTLE's output common mode: 60 ohm loads at 2.5 mA a side, 0.13 to 0.17 V below AVDD25 over the corners.
DATA_DROP = 0.16
DATA_SWING = 0.2
FIRST_RISE = 100e-12
SETTLE_PERIODS = 5
STEP = "0.5p"
TARGET_PS = 20.0
SEARCH_STEPS = 9
STREAMS = ("d0", "e0", "d1", "e1")
RETIMED = ("r0", "s0", "r1", "s1")

QUAD = ("xquad inp inn cki_p cki_n ckq_p ckq_n d0p d0n e0p e0n d1p d1n e1p e1n ckrt_p ckrt_n avdd avss vbias "
        "sampler_quad")
RETIMER = ("xrt d0p d0n e0p e0n d1p d1n e1p e1n ckrt_p ckrt_n r0p r0n s0p s0n r1p r1n s1p s1n avdd avss vbias "
           "retimer")


# bench sources and loads

def supplies():
    """Supply and a bench bias: 0.25 mA into one diode-connected tail unit."""
    return "\n".join(["vavdd avdd 0 {vdd}", "vavss avss 0 0", "ibias avdd vbias 0.25m",
                      "xbias_q vbias vbias bias_e avss npn13G2 Nx=1", "xbias_r bias_e avss avss rppd w=1u l=1u m=1 b=0"])


def clock_source(name, first_rise, stop):
    """8 GHz clock at CML level through 50 ohm, 0.6 Vppd. The rising crossing of p - n at the source is first_rise.
    Both sides start at their mid level, so the clock coupling caps charge to the running clock's mean at the
    operating point. A start from one side would leave them offset for several nanoseconds."""
    return "\n".join(demux.clock_lines(name, first_rise - EDGE / 2, PERIOD, stop, f"{name}_{{side}}"))


def data_source(bits, first_crossing, vdd):
    """NRZ data at the CTLE's output level through 50 ohm. Bit k's first crossing at the source is at first_crossing
    + (k - 1) UI."""
    common = vdd - DATA_DROP
    delay = first_crossing - UI - EDGE / 2
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        points = prbs.pwl(bits, ui=UI, edge=EDGE, high=common + sign * DATA_SWING / 2,
                          low=common - sign * DATA_SWING / 2, delay=delay)
        if delay < 0:
            raise ValueError("the first data crossing is too early")
        lines.append(prbs.pwl_source(f"vdata{side}", f"data{side}_source", "0", points))
        lines.append(f"rdata{side} data{side}_source in{side} 50")
    return "\n".join(lines)


def demultiplexer_loads():
    """Each retimed pair drives the two input latches of a demultiplexer (0.5 mA each), here held transparent."""
    lines = ["vload_high load_ckp_source 0 {vdd}", "vload_low load_ckn_source 0 {vdd-0.3}",
             "rload_high load_ckp_source load_ckp 50", "rload_low load_ckn_source load_ckn 50",
             "xload_follower load_ckp load_ckn load_sp load_sn avdd avss vbias clock_follower units=1"]
    for stream in RETIMED:
        for branch in "ab":
            lines.append(f"xload_{stream}{branch} {stream}p {stream}n load_sp load_sn load_{stream}{branch}p "
                         f"load_{stream}{branch}n avdd avss vbias cml_latch units=2 rl=4u")
    return "\n".join(lines)


def deck(data, stop, probes, folder, name):
    lines = [supplies(), clock_source("cki", FIRST_RISE, stop), clock_source("ckq", FIRST_RISE + PERIOD / 4, stop), data,
             QUAD, RETIMER, demultiplexer_loads(), ".control", f"tran {STEP} {stop:.6g}",
             f"wrdata {folder}/{name}.txt " + " ".join(f"v({probe})" for probe in probes), ".endc"]
    return "\n".join(lines)


def read(path, probes):
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 2 * len(probes):
        raise RuntimeError(f"{path} does not hold the {len(probes)} probes asked for")
    return table[:, 0], {probe: table[:, 2 * index + 1] for index, probe in enumerate(probes)}


# capture instants

def captured_bit(folder, stream, step_time, edge_time):
    """The bit that `stream` holds after its clock edge at edge_time, for a 0-to-1 data step crossing at step_time."""
    first = int(step_time // UI) - 2
    bits = [0] * (first + 1) + [1] * 40
    data = data_source(bits, step_time - first * UI, sim.corner()["vdd"])
    probes = [f"{stream}p", f"{stream}n", "inp", "inn", "cki_p", "cki_n"]
    stop = edge_time + 100e-12
    sim.run(deck(data, stop, probes, folder, "capture"), folder, "capture")
    time, volts = read(folder / "capture.txt", probes)
    bit = retiming.decide(time, volts[f"{stream}p"], volts[f"{stream}n"], [stop - 2e-12])[0]
    return int(bit), time, volts


def capture_instant(folder, stream, edge_time):
    """50% capture point of `stream` by binary search on the data step time around the edge at edge_time (source
    time). Returns the capture instant at the quad pins, less the I clock's crossing there."""
    early, late = edge_time - 40e-12, edge_time + 80e-12
    times, bits = [], []
    for step_time in (early, late):
        bit, _, _ = captured_bit(folder, stream, step_time, edge_time)
        times.append(step_time)
        bits.append(bit)
    if bits != [1, 0]:
        raise RuntimeError(f"{stream}: a step at {early * 1e12:.0f} ps is not captured or one at "
                           f"{late * 1e12:.0f} ps is")
    for _ in range(SEARCH_STEPS):
        middle = 0.5 * (early + late)
        bit, time, volts = captured_bit(folder, stream, middle, edge_time)
        times.append(middle)
        bits.append(bit)
        early, late = (middle, late) if bit else (early, middle)
    point = measure.capture_point(times, bits)

    # data and clock delays from the sources to the quad pins, from the last run
    data_at_pins = measure.crossings(time, volts["inp"], volts["inn"], edge="rise")[0]
    clock_at_pins = measure.crossings(time, volts["cki_p"], volts["cki_n"], edge="rise")
    data_delay = data_at_pins - times[-1]
    clock_rise = clock_at_pins[np.argmin(np.abs(clock_at_pins - FIRST_RISE - SETTLE_PERIODS * PERIOD))]
    return point.instant + data_delay - clock_rise, point


# PRBS run

def prbs_run(folder, offset_d0, count):
    """PRBS7 with D0 at the eye centre. Returns waveforms and the bits sent."""
    bits = prbs.prbs7(count)
    edge = FIRST_RISE + SETTLE_PERIODS * PERIOD
    first_crossing = edge + offset_d0 - UI / 2 - 4 * UI
    data = data_source(bits, first_crossing, sim.corner()["vdd"])
    stop = first_crossing + (count - 2) * UI
    probes = ["inp", "inn", "cki_p", "cki_n", "ckq_p", "ckq_n", "ckrt_p", "ckrt_n", "xquad.si_p", "xquad.si_n",
              "xquad.sq_p", "xquad.sq_n", "xrt.b1p", "xrt.b1n", *(f"{s}{side}" for s in STREAMS + RETIMED for side in "pn")]
    sim.run(deck(data, stop, probes, folder, "prbs"), folder, "prbs")
    time, volts = read(folder / "prbs.txt", probes)
    return time, volts, bits, first_crossing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--bits", type=int, default=72)
    arguments = parser.parse_args()
    if arguments.corner:
        os.environ["LEYTRA_CORNER"] = arguments.corner
    folder = sim.run_folder("quad")
    edge = FIRST_RISE + SETTLE_PERIODS * PERIOD

    # capture instants against the I crossing at the quad pins
    offset_d0, point_d0 = capture_instant(folder, "d0", edge)
    offset_e0, point_e0 = capture_instant(folder, "e0", edge + PERIOD / 4)
    print(f"capture_d0_ps = {offset_d0 * 1e12:.2f}")
    print(f"capture_e0_ps = {offset_e0 * 1e12:.2f}")
    print(f"capture_e0_after_d0_ps = {(offset_e0 - offset_d0) * 1e12:.2f}")
    print(f"capture_bracket_ps = {max(point_d0.after - point_d0.before, point_e0.after - point_e0.before) * 1e12:.3f}")
    source_offset = point_d0.instant - edge

    time, volts, bits, first_crossing = prbs_run(folder, source_offset, arguments.bits)
    report(time, volts, bits, first_crossing, source_offset, folder)


def stream_lag(retimed, quad, retimed_edges, quad_edges):
    """(lag, errors): the retimed stream at Ib edge n holds the quad's sample from lag I periods before it."""
    latest = np.searchsorted(quad_edges, retimed_edges, side="right") - 1
    best = None
    for lag in range(3):
        index = latest - lag
        kept = (index >= 0) & (index < quad.size)
        errors = int(np.count_nonzero(retimed[kept] != quad[index[kept]]))
        if kept.sum() > 8 and (best is None or errors < best[1]):
            best = (lag, errors)
    if best is None:
        raise ValueError("too few retimed samples")
    return best


def edges_of(time, volts, name, edge):
    return measure.crossings(time, volts[f"{name}_p"], volts[f"{name}_n"], edge=edge)


def report(time, volts, bits, first_crossing, source_offset, folder):
    settled = FIRST_RISE + SETTLE_PERIODS * PERIOD
    source_i = FIRST_RISE + PERIOD * np.arange(int(time[-1] / PERIOD) + 1)
    source_i = source_i[(source_i > settled) & (source_i < time[-1] - 2 * PERIOD)]

    # quad streams against the bits sent
    bit_start = first_crossing - UI
    errors, votes = {}, None
    sampled = {}
    for stream, phase in zip(STREAMS, (0.0, 0.25, 0.5, 0.75)):
        capture = source_i + source_offset + phase * PERIOD
        decided = retiming.decide(time, volts[f"{stream}p"], volts[f"{stream}n"], source_i + (phase + 0.9) * PERIOD)
        sampled[stream] = decided
        position = (capture - bit_start) / UI
        if stream in ("d0", "d1"):
            expected = np.array(bits)[np.floor(position).astype(int)]
            errors[stream] = int(np.count_nonzero(decided != expected))
    before = np.array(bits)[np.floor((source_i + source_offset - bit_start) / UI).astype(int)]
    after = np.array(bits)[np.floor((source_i + source_offset + PERIOD / 2 - bit_start) / UI).astype(int)]
    votes_e0 = measure.votes(np.ravel(np.column_stack([before, after])), np.ravel(np.column_stack([sampled["e0"], sampled["e1"]])))
    for stream in ("d0", "d1"):
        print(f"{stream}_errors = {errors[stream]}")
    print(f"edge_slips = {votes_e0.slips}")
    print(f"edge_votes_early = {votes_e0.early}")
    print(f"edge_votes_late = {votes_e0.late}")
    print(f"data_bits_checked = {2 * source_i.size}")

    # retimed streams on Ib
    ib = edges_of(time, volts, "ckrt", "fall")
    ib = ib[(ib > source_i[0]) & (ib < source_i[-1] + PERIOD)]
    lags = {"r0": ("d0", 0), "s0": ("e0", 1), "r1": ("d1", 0), "s1": ("e1", 1)}
    changes = []
    for stream, (source, lag) in lags.items():
        decided = retiming.decide(time, volts[f"{stream}p"], volts[f"{stream}n"], ib + 0.9 * PERIOD)
        found = stream_lag(decided, sampled[source], ib, source_i)
        print(f"{stream}_errors = {found[1]}")
        print(f"{stream}_lag_periods = {found[0]}")
        crossing = measure.crossings(time, volts[f"{stream}p"], volts[f"{stream}n"], edge="both")
        crossing = crossing[crossing > ib[0]]
        changes.append(measure.edge_phases(crossing, ib, PERIOD)[1])
    delays = np.concatenate(changes)
    print(f"retimer_clock_to_q_ps = {np.mean(delays) * 1e12:.2f}")
    print(f"retimer_alignment_spread_ps = {(delays.max() - delays.min()) * 1e12:.2f}")

    # quad clock-to-q from the latch clock pins
    si = edges_of(time, volts, "xquad.si", "rise")
    d0_changes = measure.crossings(time, volts["d0p"], volts["d0n"], edge="both")
    quad_delay = measure.edge_phases(d0_changes[d0_changes > settled], si, PERIOD)[1]
    print(f"quad_clock_to_q_ps = {np.mean(quad_delay) * 1e12:.2f}")

    # retiming margins at the retimer's clock pins
    ck_i = edges_of(time, volts, "ckrt", "rise")
    stages = {"d0_on_ib": ("d0", ib), "e1_on_ib": ("e1", ib), "e0_on_i": ("e0", ck_i), "e0_on_ib": ("xrt.b1", ib),
              "d1_latch_close": ("d1", ck_i)}
    worst = np.inf
    for stage, (net, clock) in stages.items():
        positive, negative = f"{net}p", f"{net}n"
        changes = measure.crossings(time, volts[positive], volts[negative], edge="both")
        changes = changes[changes > settled]
        found = retiming.margins(clock[clock > settled], changes)
        worst = min(worst, found.setup, found.hold)
        print(f"setup_{stage}_ps = {found.setup * 1e12:.2f}")
        print(f"hold_{stage}_ps = {found.hold * 1e12:.2f}")
    print(f"retiming_margin_min_ps = {worst * 1e12:.2f}")
    print(f"retiming_margin_target_ps = {TARGET_PS:.1f}")


if __name__ == "__main__":
    main()
