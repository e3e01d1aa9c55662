"""Front end at one corner: PRBS7 from the far-end driver through the channel into pads, termination and CTLE."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leytra import lane, measure, netlist, sim  # noqa: E402

UI = 62.5e-12
TONE = 0.025
TONE_FREQUENCY = 250e6
BOND_WIRE = 1e-9
PATTERN_REPEATS = 2
STOP = 12e-9
SETTLE = 3.5e-9
STEP = 1e-12
# At fast_slow_passives a 1 ps largest step stopped the run at a breakpoint of the data source (8.1375 ns,
# "Timestep too small" in the bias cell's reference emitter), for a cause not found. Half of it runs through.
LARGEST_STEP = 0.5e-12


def peak_to_peak(time, values, after):
    """Largest minus smallest value from time after onwards."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size == 0:
        raise ValueError("time and values must be 1-D and of one length")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold NaN or infinite entries")
    kept = values[time >= after]
    if kept.size < 2:
        raise ValueError(f"fewer than two points after {after}")
    return float(kept.max() - kept.min())


# bench circuit

def sampler_loads():
    """Four data pairs of the sampler quad's master latches, each over 1 mA, with their 300 ohm loads."""
    lines = []
    for index in range(4):
        lines += [f"xload{index}p load{index}p outp load{index}e 0 npn13G2 Nx=1",
                  f"xload{index}n load{index}n outn load{index}e 0 npn13G2 Nx=1",
                  f"xload{index}t load{index}e vbias load{index}r 0 npn13G2 Nx=4",
                  f"xload{index}r load{index}r 0 0 rppd w=1u l=1u m=4 b=0",
                  f"xload{index}lp avdd load{index}p 0 rppd w=2u l=2u m=1 b=0",
                  f"xload{index}ln avdd load{index}n 0 rppd w=2u l=2u m=1 b=0"]
    return "\n".join(lines)


def circuit(tone):
    """Supplies, bias, front end and its loads. The driver and channel reach padp and padn."""
    amplitude = TONE if tone else 0.0
    return f"""
{lane.bench_files()}

* supplies through the bond wire, and the quiet reference that the far-end driver stands on
{lane.RAMP_SOURCE} bench_ref {lane.BENCH_GROUND} dc {{vdd}}
vbench bench {lane.BENCH_GROUND} dc {{vdd}} sin({{vdd}} {amplitude:g} {TONE_FREQUENCY:g})
lbond bench avdd {BOND_WIRE:g}
lbond_avss 0 {lane.BENCH_GROUND} {BOND_WIRE:g}
xdecap avdd 0 decap_avdd
iref avdd iref dc 100u
xbias iref vbias avdd 0 bias

* pads, termination and CTLE
xfront padp padn outp outn avdd 0 vbias frontend
{sampler_loads()}
"""


def operating_point(folder, cells):
    """Driver held in a long run of ones, the worst static state for the CTLE pair's Vbc."""
    body = f"""{lane.driver([1, 1])}
{circuit(tone=False)}
* probe unit of the tail mirror
vprobe probe 0 dc 1.2
xprobe probe vbias probe_e 0 npn13G2 Nx=1
xprobe_r probe_e 0 0 rppd w=1u l=1u m=1 b=0
.control
op
print all
print @q.xfront.xctle.xq3.qnpn13g2[ic]
print @q.xfront.xctle.xq4.qnpn13g2[ic]
print -i(vprobe)
.endc
"""
    log = sim.run(body, folder, "frontend_op")
    volts = netlist.read_op(log)
    devices = netlist.flatten(*netlist.parse(cells.read_text() + (ROOT / "spice/frontend.spice").read_text() + body))
    figures = netlist.stress(devices, volts)

    def value(name):
        for line in log.split("\n"):
            if line.startswith(name + " = "):
                return float(line.split("=")[1])
        raise RuntimeError(f"{name} is missing from the operating point")

    current = value("@q.xfront.xctle.xq3.qnpn13g2[ic]") + value("@q.xfront.xctle.xq4.qnpn13g2[ic]")
    return figures, current, value("-i(vprobe)")


def transient(folder):
    stream, bits = lane.pattern(PATTERN_REPEATS + 1)
    body = f"""{lane.driver(stream)}
{circuit(tone=True)}
.options method=gear
.control
tran {STEP:g} {STOP:g} 0 {LARGEST_STEP:g}
wrdata {folder}/frontend_out.txt v(outp)-v(outn) v(avdd)
.endc
"""
    sim.run(body, folder, "frontend_tran")
    data = np.loadtxt(folder / "frontend_out.txt")
    if data.ndim != 2 or data.shape[1] < 4:
        raise RuntimeError("the transient wrote no waveforms")
    time, difference, supply = data[:, 0], data[:, 1], data[:, 3]
    eye = measure.eye(time, difference, UI, settle=SETTLE, sent=bits)
    return eye, peak_to_peak(time, supply, SETTLE)


def main():
    parser = argparse.ArgumentParser(description="front-end bench at one corner")
    parser.add_argument("--corner", default=None)
    arguments = parser.parse_args()
    if arguments.corner:
        os.environ["LEYTRA_CORNER"] = arguments.corner
    folder = sim.run_folder("frontend")
    _, cells = sim.header_and_cells(folder)

    stress, current, unit = operating_point(folder, cells)
    print(f"ctle_current_ma = {1e3 * current:.3f}")
    print(f"bias_unit_ua = {1e6 * unit:.1f}")
    for block, name in (("xfront", "frontend"), ("xbias", "bias")):
        for figure in ("vce_min", "vce_max", "vbc_max"):
            print(f"{name}_{figure}_v = {stress[block][figure]:.3f}")

    eye, ripple = transient(folder)
    print(f"frontend_eye_height_mv = {eye.height_mv:.1f}")
    print(f"frontend_eye_width_ui = {eye.width_ui:.3f}")
    print(f"frontend_eye_bits = {eye.bits}")
    print(f"avdd_ripple_mvpp = {1e3 * ripple:.1f}")


if __name__ == "__main__":
    main()
