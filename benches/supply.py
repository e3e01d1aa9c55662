#!/usr/bin/env python3
"""Supply bench: sampling-clock jitter from the tone on AVDD25, through the clock path into the sampler quad."""

import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leytra import lane, sim, supply  # noqa: E402

# Mid-quadrant code: both mixers carry half the units, so the slices' output slope is lowest there.
CODE = 8
MAX_STEP = "7p"
CLOCKS = {"d0_clock": ("xquad.si_p", "xquad.si_n"), "e0_clock": ("xquad.sq_p", "xquad.sq_n")}
STREAMS = ("r0", "s0", "r1", "s1")


def circuit():
    """Clock path, quad and retimer with their real neighbours: the front end ahead of the quad, the
    divider's input follower on the divider clock and the demultiplexers' input latches on the retimer."""
    thi = " ".join(f"thi{k}" for k in range(16))
    thq = " ".join(f"thq{k}" for k in range(16))
    lines = [
        "* bias and decoupling",
        "xbias iref vbias avdd 0 bias",
        "xdecap_a avdd 0 decap_avdd",
        "xdecap_d dvdd 0 decap_dvdd",
        "",
        "* far-end driver holding a one, straight onto the pads",
        "vdata data 0 dc 1",
        "vfar avdd_far 0 dc {vdd}",
        "xdriver data padp padn avdd_far 0 far_driver",
        "xfe padp padn ctp ctn avdd 0 vbias frontend",
        "",
        "* clock path, quad and retimer",
        f"xpath cki_p cki_n ckq_p ckq_n {thi} gi0 gi1 {thq} gq0 gq1 pi_i_p pi_i_n pi_q_p pi_q_n ckd_p ckd_n",
        "+ avdd 0 dvdd 0 vbias clock_path_static",
        "xquad ctp ctn pi_i_p pi_i_n pi_q_p pi_q_n d0p d0n e0p e0n d1p d1n e1p e1n ckrt_p ckrt_n avdd 0 vbias "
        "sampler_quad",
        "xret d0p d0n e0p e0n d1p d1n e1p e1n ckrt_p ckrt_n r0p r0n s0p s0n r1p r1n s1p s1n avdd 0 vbias retimer",
        "",
        "* divider input stage",
        "xdivider ckd_p ckd_n k8p k8n avdd 0 vbias clock_follower units=3",
        "xck8p k8p 0 cap_cmim w=2u l=2u",
        "xck8n k8n 0 cap_cmim w=2u l=2u",
        "",
        "* demultiplexer input latches, held transparent",
        "vhold_high hold_p_source 0 {vdd}",
        "vhold_low hold_n_source 0 {vdd-0.3}",
        "rhold_high hold_p_source hold_p 50",
        "rhold_low hold_n_source hold_n 50",
        "xhold hold_p hold_n hold_kp hold_kn avdd 0 vbias clock_follower units=1",
    ]
    for stream in STREAMS:
        for branch in "ab":
            lines.append(f"xdemux_{stream}{branch} {stream}p {stream}n hold_kp hold_kn demux_{stream}{branch}p "
                         f"demux_{stream}{branch}n avdd 0 vbias cml_latch units=2 rl=3.7u")
    return "\n".join(lines)


def deck(tone, stop, folder, name):
    probes = [f"v({p},{n})" for p, n in CLOCKS.values()] + ["v(avdd)"]
    saved = " ".join(f"v({node})" for pair in CLOCKS.values() for node in pair) + " v(avdd)"
    files = "\n".join(f".include {ROOT / 'spice' / part}.spice" for part in ("driver", "frontend", "clock_path"))
    return f"""{files}
{lane.supplies(tone)}
{lane.clocks()}
{lane.controls(CODE)}
{circuit()}

* The 7 ps step limit and reltol 2e-3 save about a third of the time of a 5 ps limit. The step's own timing
* error repeats in both runs and cancels in their difference. A 10 ps limit failed to converge in the bias cell.
.options klu reltol=2e-3
.save {saved}

.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6g} 0 {MAX_STEP}
wrdata {folder}/{name}.txt {' '.join(probes)}
.endc
"""


def simulate(tone, stop, folder):
    name = "tone" if tone else "quiet"
    sim.run(deck(tone, stop, folder, name), folder, name, minutes=20)
    names = list(CLOCKS) + ["avdd"]
    time, waves = sim.read_waves(folder / f"{name}.txt", [f"v({p},{n})" for p, n in CLOCKS.values()] + ["v(avdd)"])
    return time, dict(zip(names, waves.values()))


def main():
    parser = argparse.ArgumentParser(description="supply bench at one corner")
    parser.add_argument("--corner", default=None)
    arguments = parser.parse_args()
    if arguments.corner:
        os.environ["LEYTRA_CORNER"] = arguments.corner
    folder = sim.run_folder("supply")
    stop = supply.SETTLE + supply.WINDOW + 2 * supply.PERIOD

    try:
        tone = simulate(True, stop, folder)
        quiet = simulate(False, stop, folder)
        result = supply.supply_jitter(tone, quiet, list(CLOCKS), "avdd")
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
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"supply_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
