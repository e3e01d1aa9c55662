#!/usr/bin/env python3
"""Hold drift on the loop model: worst sampling error over 2000 words of hold, and the hold time to 0.25 UI."""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from leytra import loop  # noqa: E402

WORD_US = loop.WORD_NS * 1e-3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=3)
    parser.add_argument("--hold-words", type=int, default=20000)
    parser.add_argument("--window-words", type=int, default=2000)
    parser.add_argument("--limit-ui", type=float, default=0.2)
    parser.add_argument("--mark-ui", type=float, default=0.25)
    parser.add_argument("--entries", default="0,64,128,192,256,320,384,448,512,576,640",
                        help="words of track after lock before hold")
    arguments = parser.parse_args()
    params = loop.LoopParams.from_package()
    entries = [int(value) for value in arguments.entries.split(",")]
    start = time.process_time()

    print("ppm seed entry wait worst_in_window_ui words_to_mark us_to_mark")
    for ppm in (200, -200):
        for seed in range(1, arguments.seeds + 1):
            for entry in entries:
                _, wait, worst = loop.hold_after_lock(params, ppm, entry, arguments.hold_words, seed=seed)
                window = float(np.max(worst[:arguments.window_words]))
                mark = loop.words_to_mark(worst, arguments.mark_ui)
                mark_text = f"> {arguments.hold_words}" if mark is None else str(mark)
                us_text = "-" if mark is None else f"{mark * WORD_US:.1f}"
                flag = "" if window <= arguments.limit_ui else "  over"
                print(f"{ppm:+d} {seed} {entry} {wait} {window:.3f} {mark_text} {us_text}{flag}")
    print(f"hold_drift_cpu_s = {time.process_time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
