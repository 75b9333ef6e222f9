#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# walk.py    Threshold walk with the swing of either input
# ------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
from detector_bench import PS, SWING, figure, main  # noqa: E402

# A and B swings (V), bracket half width about the 400 mV threshold and midpoints;
# every bracket ends at a resolution of 0.1 ps or better
SEARCHES = (
    ("a", 0.2, 24 * PS, 9),
    ("a", 0.8, 12 * PS, 8),
    ("b", 0.2, 24 * PS, 9),
    ("b", 0.8, 24 * PS, 9),
)

# With linear edges of one duration, a decision taken a time e after the crossing of
# B sees A-B = 0 at a skew of e * (swing_b / swing_a - 1). Between the swings 200 mV
# and 800 mV of one input, with the other at 400 mV, that skew moves by 1.5 e.
WALK_FACTOR = 1.5


def walk_figures(thresholds):
    """Shift and decision instant errors (s) from thresholds keyed by (input, swing).

    The nominal threshold is keyed by ("a", SWING). The errors are positive
    when the decision comes after the window's middle.
    """
    values = thresholds.values()
    return {
        "threshold_shift": max(values) - min(values),
        "decision_instant_error": (thresholds["a", 0.2] - thresholds["a", 0.8]) / WALK_FACTOR,
        "decision_instant_error_b": (thresholds["b", 0.8] - thresholds["b", 0.2]) / WALK_FACTOR,
    }


def measure(bench):
    nominal = bench.threshold(label="A 400 mV")
    thresholds = {("a", SWING): nominal.value}
    figure("threshold_400mv_ps", nominal.value / PS)

    center = nominal.search.estimate
    for pin, swing, reach, steps in SEARCHES:
        found = bench.threshold(center - reach, center + reach, steps,
                                label=f"{pin.upper()} {swing * 1e3:.0f} mV",
                                **{f"swing_{pin}": swing})
        thresholds[pin, swing] = found.value
        suffix = "" if pin == "a" else "_b"
        figure(f"threshold_{swing * 1e3:.0f}mv{suffix}_ps", found.value / PS)

    for name, value in walk_figures(thresholds).items():
        figure(f"{name}_ps", value / PS)


if __name__ == "__main__":
    main("walk", measure)
