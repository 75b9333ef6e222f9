#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# walk.py    Threshold walk with the swing of input A
# ------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
from detector_bench import PS, SWING, figure, main  # noqa: E402

# A swing (V), bracket half width about the 400 mV threshold and midpoints;
# every bracket ends at a resolution of 0.1 ps or better
SEARCHES = (
    (0.2, 24 * PS, 9),
    (0.8, 12 * PS, 8),
)


def measure(bench):
    nominal = bench.threshold(label="A 400 mV")
    thresholds = {SWING: nominal.value}
    figure("threshold_400mv_ps", nominal.value / PS)

    center = nominal.search.estimate
    for swing, reach, steps in SEARCHES:
        found = bench.threshold(center - reach, center + reach, steps,
                                label=f"A {swing * 1e3:.0f} mV", swing_a=swing)
        thresholds[swing] = found.value
        figure(f"threshold_{swing * 1e3:.0f}mv_ps", found.value / PS)

    figure("threshold_shift_ps", (max(thresholds.values()) - min(thresholds.values())) / PS)
    figure("decision_instant_error_ps", (thresholds[0.2] - thresholds[0.8]) / 1.5 / PS)


if __name__ == "__main__":
    main("walk", measure)
