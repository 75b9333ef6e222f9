#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# walk.py    Threshold walk with the swing of either input
# ------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
from detector_bench import PS, SWING, figure, main  # noqa: E402

# swings (V) searched after the nominal one, in this order
SEARCHES = (("a", 0.8), ("a", 0.2), ("b", 0.8), ("b", 0.2))

# widest bracket about a predicted threshold, and the resolution, which leaves the 10 ps
# shift and a decision instant within 2 ps resolved to 0.1 ps or better
LIMIT = 24 * PS
RESOLUTION = 0.2 * PS

# With linear edges of one duration, a decision taken a time e after the crossing of
# B sees A-B = 0 at a skew of e * (swing_b / swing_a - 1). Between the swings 200 mV
# and 800 mV of one input, with the other at 400 mV, that skew moves by 1.5 e.
WALK_FACTOR = 1.5


def shift_factor(pin, swing):
    """Threshold shift per second of decision instant error for one input's swing."""
    return SWING / swing - 1 if pin == "a" else swing / SWING - 1


def predicted(thresholds, pin, swing):
    """Threshold that the searches so far predict for one input's swing.

    The decision instant error comes from the latest search of the same input, else
    of the other input, else it is taken as zero.
    """
    nominal = thresholds["a", SWING]
    found = [(key, value) for key, value in thresholds.items() if key != ("a", SWING)]
    same = [(key, value) for key, value in found if key[0] == pin]
    if not (same or found):
        return nominal
    (last_pin, last_swing), value = (same or found)[-1]
    error = (value - nominal) / shift_factor(last_pin, last_swing)
    return nominal + error * shift_factor(pin, swing)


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
    nominal = bench.threshold(resolution=RESOLUTION, label="A 400 mV")
    thresholds = {("a", SWING): nominal.value}
    figure("threshold_400mv_ps", nominal.value / PS)

    for pin, swing in SEARCHES:
        found = bench.threshold(predicted(thresholds, pin, swing), limit=LIMIT,
                                resolution=RESOLUTION,
                                label=f"{pin.upper()} {swing * 1e3:.0f} mV",
                                **{f"swing_{pin}": swing})
        thresholds[pin, swing] = found.value
        suffix = "" if pin == "a" else "_b"
        figure(f"threshold_{swing * 1e3:.0f}mv{suffix}_ps", found.value / PS)

    for name, value in walk_figures(thresholds).items():
        figure(f"{name}_ps", value / PS)


if __name__ == "__main__":
    main("walk", measure)
