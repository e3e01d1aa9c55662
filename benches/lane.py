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

CAPTURE_CODE = 0
REPEATS = 2
STOP = 15e-9
WORD_SETTLE = 5e-9
EYE_SETTLE = 4e-9


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def main():
    parser = argparse.ArgumentParser(description="lane bench at one corner")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--code", type=int, default=None, help="skip the code search and apply this code")
    arguments = parser.parse_args()
    if arguments.corner:
        os.environ["LEYTRA_CORNER"] = arguments.corner

    # code from the eye centre and the D0 capture instant
    folder = sim.run_folder("lane")
    if arguments.code is None:
        eye, _ = frontend.transient(sim.run_folder("lane_frontend"))
        capture = lane.d0_capture(CAPTURE_CODE, sim.run_folder("lane_capture"))
        code, error = lane.choose_code(capture.instant, CAPTURE_CODE, eye.centre_time)
        print(f"frontend_eye_centre_ps = {1e12 * eye.centre_time:.2f}")
        print(f"d0_capture_ps = {1e12 * capture.instant:.2f}")
        print(f"d0_capture_after_pi_ps = {1e12 * (capture.instant - capture.pi_crossing):.2f}")
        print(f"code_error_ps = {1e12 * error:.2f}")
    else:
        code = arguments.code
    print(f"applied_code = {code}")

    # the transistor lane
    stream, period = lane.pattern(REPEATS)
    body = lane.lane_body(code, stream)
    start = lane.start_state(*lane.ramp(body, folder, "ramp"))
    sim.run(lane.lane_deck(body, start, STOP, folder), folder, "lane", minutes=120)
    result, _, _ = lane.read_lane(folder / "lane.txt", period, WORD_SETTLE, EYE_SETTLE)
    print(f"prbs7_errors = {result.errors}")
    print(f"prbs7_bits = {result.compared}")
    print(f"eye_height_mv = {result.eye.height_mv:.1f}")
    print(f"eye_width_ui = {result.eye.width_ui:.3f}")
    print(f"vote_balance = {result.vote_balance:.3f}")
    print(f"votes_early = {result.early}")
    print(f"votes_late = {result.late}")
    print(f"edge_map_errors = {result.edge_slips}")
    print(f"lane_cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
