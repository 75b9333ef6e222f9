#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# speed.py    Wrong decisions with 1.5 GHz inputs
# ------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
from detector_bench import FULL_SWING, PS, figure, hold_dip_min, main, vernier  # noqa: E402

PERIOD = 1e-9 / 1.5
OFFSETS = (-100.0, -10.0, -2.0, 2.0, 10.0, 100.0)

# the nearest cases lie 2 ps from the threshold, so a 0.4 ps bracket places them well
SEARCH_RESOLUTION = 0.4 * PS


def measure(bench):
    threshold = bench.threshold(period=PERIOD, resolution=SEARCH_RESOLUTION)
    figure("threshold_ps", threshold.value / PS)

    wrong = 0
    ratios = []
    runs = list(threshold.runs.values())
    for offset in OFFSETS:
        run = bench.run(vernier(threshold.search.estimate + offset * PS), period=PERIOD,
                        label=f"speed {offset:+.0f} ps")
        runs.append(run)
        ratio = run.swing_ratio()
        ratios.append(ratio)
        if run.decision() != int(offset > 0) or ratio < FULL_SWING:
            wrong += 1
            bench.note(f"wrong decision at {offset:+.0f} ps, swing ratio {ratio:.3f}")
    figure("wrong_decisions", wrong, 0)
    figure("least_swing_ratio", min(ratios), 3)
    figure("hold_dip_min_v", hold_dip_min(runs))


if __name__ == "__main__":
    main("speed", measure)
