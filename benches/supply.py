#!/usr/bin/env python3
"""Supply bench: sampling-clock jitter from the tone on AVDD25, through the clock path into the sampler quad."""

import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leytra import lane, prbs, sim, supply  # noqa: E402

# Mid-quadrant code: both mixers carry half the units, so the slices' output slope is lowest there.
CODE = 8
MAX_STEP = "7p"
SEED = 1
CLOCKS = {"d0_clock": ("xquad.si_p", "xquad.si_n"), "e0_clock": ("xquad.sq_p", "xquad.sq_n")}
STREAMS = ("r0", "s0", "r1", "s1")
GROUND = lane.BENCH_GROUND


def circuit(stop):
    """Clock path, quad and retimer with their real neighbours: PRBS7 from the far-end driver through the front
    end ahead of the quad, the divider's input follower on the divider clock and the demultiplexers' input
    latches on the retimer."""
    thi = " ".join(f"thi{k}" for k in range(16))
    thq = " ".join(f"thq{k}" for k in range(16))
    repeats = int(stop / (127 * lane.UI)) + 1
    bits, _ = lane.pattern(repeats)
    data = prbs.pwl(bits, ui=lane.UI, edge=lane.EDGE, high=1.0, low=0.0, delay=lane.DATA_START)
    lines = [
        "* bias and decoupling",
        "xbias iref vbias avdd 0 bias",
        "xdecap_a avdd 0 decap_avdd",
        "xdecap_d dvdd dvss decap_dvdd",
        "",
        "* far-end driver sending PRBS7 straight onto the pads",
        prbs.pwl_source("vdata", "data", GROUND, data),
        "vfar avdd_far bench_ref dc 0",
        f"xdriver data padp padn avdd_far {GROUND} far_driver",
        "xfe padp padn ctp ctn avdd 0 vbias frontend",
        "",
        "* clock path, quad and retimer",
        f"xpath cki_p cki_n ckq_p ckq_n {thi} gi0 gi1 {thq} gq0 gq1 pi_i_p pi_i_n pi_q_p pi_q_n ckd_p ckd_n",
        "+ avdd 0 dvdd dvss vbias clock_path_static",
        "xquad ctp ctn pi_i_p pi_i_n pi_q_p pi_q_n d0p d0n e0p e0n d1p d1n e1p e1n ckrt_p ckrt_n avdd 0 vbias "
        "sampler_quad",
        "xret d0p d0n e0p e0n d1p d1n e1p e1n ckrt_p ckrt_n r0p r0n s0p s0n r1p r1n s1p s1n avdd 0 vbias retimer",
        "",
        "* divider input stage",
        "xdivider ckd_p ckd_n k8p k8n avdd 0 vbias clock_follower units=3",
        "xck8p k8p 0 cap_cmim w=2u l=2u",
        "xck8n k8n 0 cap_cmim w=2u l=2u",
        "",
        "* demultiplexer input latches, their clock parked in track",
        "vhold_high hold_p_source bench_ref dc 0",
        "vhold_low hold_n_source bench_ref dc -0.3",
        "rhold_high hold_p_source hold_p 50",
        "rhold_low hold_n_source hold_n 50",
        "xhold hold_p hold_n hold_kp hold_kn avdd 0 vbias clock_follower units=1",
    ]
    for stream in STREAMS:
        for branch in "ab":
            lines.append(f"xdemux_{stream}{branch} {stream}p {stream}n hold_kp hold_kn demux_{stream}{branch}p "
                         f"demux_{stream}{branch}n avdd 0 vbias cml_latch units=2 rl=3.7u")
    return "\n".join(lines)


def probes():
    return [f"v({p},{n})" for p, n in CLOCKS.values()] + ["v(avdd)"]


def body(tone, stop):
    files = "\n".join(f".include {ROOT / 'spice' / part}.spice" for part in ("driver", "frontend", "clock_path"))
    return f"""{files}
{lane.supplies(tone)}
{lane.clocks()}
{lane.controls(CODE)}
{circuit(stop)}"""


def deck(tone, stop, folder, name, start=""):
    saved = " ".join(f"v({node})" for pair in CLOCKS.values() for node in pair) + " v(avdd)"
    return f"""{body(tone, stop)}
{start}

* The 7 ps step limit and reltol 2e-3 save about a third of the time of a 5 ps limit. The step's own timing
* error repeats in both runs and cancels in their difference. A 10 ps limit failed to converge in the bias cell.
.options klu reltol=2e-3
.save {saved}

.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6g} 0 {MAX_STEP} uic
wrdata {folder}/{name}.txt {' '.join(probes())}
.endc
"""


def start_state(stop, folder, header, kind="supply"):
    """Initial conditions from the lane's supply ramp, which both runs share: the tone is zero at DC. There is
    no channel here, so the pads start from the ramp too. A plain operating point of this circuit under KLU
    fails at fast_cold with the mismatch sample."""
    volts, values = lane.run_ramp(body(False, stop), folder, "ramp", sim.corner()["vdd"], kind, header=header)
    currents = {label[2:-1]: value for (label, kind), value in values.items() if kind == "current"}
    # the data node and the driver's level node touch only sources, where KLU takes no initial condition
    return lane.start_state(volts, currents, unset=("data", "xdriver."))


def simulate(tone, stop, folder, header, start):
    name = "tone" if tone else "quiet"
    sim.run(deck(tone, stop, folder, name, start), folder, name, minutes=20, header=header)
    time, waves = sim.read_waves(folder / f"{name}.txt", probes())
    return time, dict(zip(list(CLOCKS) + ["avdd"], waves.values()))


def measure_jitter(folder, settle, window, kind="supply"):
    """Both runs on one fixed-seed mismatch sample, read from settle over window."""
    header, _ = sim.header_and_cells(folder)
    moved = folder / "mismatch_header.spice"
    moved.write_text(supply.mismatch_header(header.read_text(), SEED))
    stop = settle + window + 2 * supply.PERIOD
    start = start_state(stop, folder, moved, kind)
    tone = simulate(True, stop, folder, moved, start)
    quiet = simulate(False, stop, folder, moved, start)
    return supply.supply_jitter(tone, quiet, list(CLOCKS), "avdd", settle, settle + window)


def window_note(figure, settle, window):
    periods = window / supply.TONE_PERIOD
    return (f"note: {figure} is read from {settle * 1e9:g} to {(settle + window) * 1e9:g} ns "
            f"({periods:g} tone period{'' if periods == 1 else 's'}) on mismatch seed {SEED}, after a settle "
            "shorter than the supply network's 11 ns time constant, which overstates the ripple")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def short_jitter(report=print):
    """The same measurement over one tone period after a short settle, for the model in blocks. The start-up
    ringing of the supply network is still large after SHORT_SETTLE, so this figure overstates the bench's."""
    before = children_cpu()
    result = measure_jitter(sim.run_folder("supply_short"), supply.SHORT_SETTLE, supply.SHORT_WINDOW,
                            "supply_short")
    report(f"supply_jitter_model_pp_ps = {result.jitter_pp * 1e12:.3f}")
    report(f"supply_jitter_model_ripple_mvpp = {result.ripple_pp * 1e3:.2f}")
    report(f"supply_jitter_model_cpu_s = {children_cpu() - before:.0f}")
    report(window_note("supply_jitter_model_pp_ps", supply.SHORT_SETTLE, supply.SHORT_WINDOW))
    return result.jitter_pp * 1e12


def main():
    parser = argparse.ArgumentParser(description="supply bench at one corner")
    parser.add_argument("--corner", default=None)
    arguments = parser.parse_args()
    if arguments.corner:
        os.environ["LEYTRA_CORNER"] = arguments.corner

    try:
        result = measure_jitter(sim.run_folder("supply"), supply.SETTLE, supply.WINDOW)
        sensitivity = result.sensitivity
    except (RuntimeError, ValueError, OSError) as failure:
        print(f"supply bench: {failure}", file=sys.stderr)
        return 1

    for shift in result.clocks:
        print(f"{shift.name}_shift_pp_ps = {shift.shift_pp * 1e12:.3f}")
        print(f"{shift.name}_swing_mvppd = {shift.swing * 1e3:.0f}")
        print(f"{shift.name}_edges = {shift.crossings}")
        print(f"{shift.name}_quiet_residual_pp_ps = {shift.quiet_residual_pp * 1e12:.3f}")
    print(f"jitter_pp_ps = {result.jitter_pp * 1e12:.3f}")
    print(f"ripple_mvpp = {result.ripple_pp * 1e3:.2f}")
    print(f"sensitivity_ps_per_mv = {sensitivity * 1e9:.4f}")
    print(f"supply_cpu_s = {children_cpu():.0f}")
    print(window_note("jitter_pp_ps", supply.SETTLE, supply.WINDOW))
    return 0


if __name__ == "__main__":
    sys.exit(main())
