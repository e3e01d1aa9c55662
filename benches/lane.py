#!/usr/bin/env python3
"""Lane bench: code from the measured D0 timing and the front end's eye, then PRBS7 through the transistor lane."""

import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import frontend  # noqa: E402
from leytra import lane, sim  # noqa: E402

BIT_RATE = 16e9
CAPTURE_CODE = 0
REPEATS = 2
STOP = 13e-9
WORD_SETTLE = 4e-9
EYE_SETTLE = 3.5e-9
# Supply currents are averaged over whole periods of the 250 MHz tone.
POWER_WINDOW = (WORD_SETTLE, WORD_SETTLE + 8e-9)


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def code_from_timing():
    """The code that puts the D0 capture instant, measured through the clock path at one code, on the front
    end's eye centre."""
    eye, _ = frontend.transient(sim.run_folder("lane_frontend"))
    capture = lane.d0_capture(CAPTURE_CODE, sim.run_folder("lane_capture"))
    code, _ = lane.choose_code(capture.instant, CAPTURE_CODE, eye.centre_time)
    figures = {"frontend_eye_centre_ps": 1e12 * eye.centre_time, "d0_capture_ps": 1e12 * capture.instant,
               "d0_capture_after_pi_ps": 1e12 * (capture.instant - capture.pi_crossing)}
    return lane.CodeChoice(code, capture.instant - capture.pi_crossing, figures)


def main():
    parser = argparse.ArgumentParser(description="lane bench at one corner")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--code", type=int, default=None, help="skip the code search and apply this code")
    arguments = parser.parse_args()
    if arguments.corner:
        os.environ["LEYTRA_CORNER"] = arguments.corner
    figures = sim.corner()

    # code for the transistor lane
    choose = code_from_timing
    choice = choose() if arguments.code is None else lane.CodeChoice(arguments.code)
    for name, value in choice.figures.items():
        print(f"{name} = {value:.2f}")
    print(f"applied_code = {choice.code}")

    # the transistor lane
    folder = sim.run_folder("lane")
    stream, period = lane.pattern(REPEATS)
    body = lane.lane_body(choice.code, stream)
    start = lane.start_state(*lane.ramp(body, folder, "ramp"))
    sim.run(lane.lane_deck(body, start, STOP, folder), folder, "lane", minutes=120)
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
    if choice.aperture is None:
        print("note: no D0 offset from the eye centre, because the applied code came with no measured aperture")
    else:
        offset = lane.d0_offset(time, waves[18], result.eye, choice.aperture, EYE_SETTLE)
        print(f"d0_offset_from_eye_centre_ps = {1e12 * offset:.2f}")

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
