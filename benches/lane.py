#!/usr/bin/env python3
"""Lane bench: the model's inputs at the corner, the code the logic locks to on the model, then PRBS7 through
the transistor lane and the model's eye and votes against it."""

import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import corner_model  # noqa: E402
from leytra import lane, model_lane, sim  # noqa: E402

BIT_RATE = 16e9
REPEATS = 2
STOP = lane.LANE_STOP
WORD_SETTLE = lane.WORD_SETTLE
EYE_SETTLE = lane.EYE_SETTLE
FIRST_RISE = 0.0
# Supply currents are averaged over whole periods of the 250 MHz tone.
POWER_WINDOW = (WORD_SETTLE, WORD_SETTLE + 8e-9)


def cpu_seconds():
    used = [resource.getrusage(who) for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)]
    return sum(usage.ru_utime + usage.ru_stime for usage in used)


def nearest_aperture(apertures, code):
    """The D0 aperture (seconds) measured at the code nearest to code, counted round the 64 codes."""
    if not apertures:
        raise RuntimeError("the model inputs hold no D0 aperture")
    nearest = min(apertures, key=lambda searched: min((searched - code) % 64, (code - searched) % 64))
    return 1e-12 * apertures[nearest]


def code_from_model(stream, period):
    """The code at which the RTL's sequencer declares lock from reset at 0 ppm, closed on the model built from
    this corner's transistor inputs."""
    # The model's lane runs are noiseless, so they take no supply-induced jitter.
    used = cpu_seconds()
    inputs = corner_model.measured_inputs(supply_jitter_pp_ps=None)
    print(f"model_inputs_cpu_s = {cpu_seconds() - used:.0f}")
    used = cpu_seconds()
    code = corner_model.recovered_code(inputs, stream, period, FIRST_RISE)
    print(f"model_and_rtl_cpu_s = {cpu_seconds() - used:.0f}")
    return lane.CodeChoice(code, nearest_aperture(inputs.aperture_ps, code)), inputs


def main():
    parser = argparse.ArgumentParser(description="lane bench at one corner")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--code", type=int, default=None, help="skip the code search and apply this code")
    arguments = parser.parse_args()
    if arguments.corner:
        os.environ["LEYTRA_CORNER"] = arguments.corner
    figures = sim.corner()

    # code for the transistor lane
    stream, period = lane.pattern(REPEATS)
    if arguments.code is None:
        choice, inputs = code_from_model(stream, period)
    else:
        choice, inputs = lane.CodeChoice(arguments.code), None
    for name, value in choice.figures.items():
        print(f"{name} = {value:.2f}")
    print(f"applied_code = {choice.code}")

    # the transistor lane
    folder = sim.run_folder("lane")
    body = lane.lane_body(choice.code, stream)
    used = cpu_seconds()
    start = lane.start_state(*lane.ramp(body, folder, "ramp", "lane"))
    print(f"lane_ramp_cpu_s = {cpu_seconds() - used:.0f}")
    used = cpu_seconds()
    sim.run(lane.lane_deck(body, start, STOP, folder), folder, "lane", minutes=120)
    print(f"lane_transient_cpu_s = {cpu_seconds() - used:.0f}")
    result, time, waves = lane.read_lane(folder / "lane.txt", period, WORD_SETTLE, EYE_SETTLE, figures["vdd_lv"])
    print(f"prbs7_errors = {result.errors}")
    print(f"prbs7_bits = {result.compared}")
    print(f"words_read = {result.words}")
    print(f"eye_height_mv = {result.eye.height_mv:.1f}")
    print(f"eye_width_ui = {result.eye.width_ui:.3f}")
    print(f"vote_balance = {result.vote_balance:.3f}")
    print(f"votes_early = {result.early}")
    print(f"votes_late = {result.late}")
    print(f"edge_map_errors = {result.edge_slips}")

    # D0 against its own eye
    lane_offset_ps = None
    if choice.aperture is None:
        print("note: no D0 offset from the eye centre, because the applied code came with no measured aperture")
    else:
        clock = waves[lane.SAVED.index(lane.D0_CLOCK)]
        lane_offset_ps = 1e12 * lane.d0_offset(time, clock, result.eye, choice.aperture, EYE_SETTLE)
        print(f"d0_offset_from_eye_centre_ps = {lane_offset_ps:.2f}")

    # the model's noiseless eye, votes and D0 offset, same pattern, code and timing
    if inputs is None:
        print("note: no model comparison, because the code was given on the command line")
    else:
        compared = model_lane.lane_figures(inputs, result, stream, period, choice.code, FIRST_RISE,
                                           lane_d0_offset_ps=lane_offset_ps)
        for name, value in compared.items():
            print(f"{name} = {value:.3f}")
        print("note: the model's eye, vote balance, D0 offset and code at lock come from noiseless runs, which "
              "leave out the random and the supply-induced jitter")

    # energy from the lane's own supplies
    power, avdd, dvdd = lane.supply_power(time, waves, *POWER_WINDOW, figures["vdd"], figures["vdd_lv"])
    print(f"lane_avdd_ma = {1e3 * avdd:.2f}")
    print(f"lane_dvdd_ma = {1e3 * dvdd:.3f}")
    print(f"energy_lane_pj_per_bit = {1e12 * power / BIT_RATE:.2f}")
    print("note: energy_lane_pj_per_bit is the lane run's mean supply power with the termination current and "
          "the bench clocks' current taken out, with the tree's first latches only")
    print(f"lane_cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
