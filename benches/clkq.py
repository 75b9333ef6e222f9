#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# clkq.py    Clock-to-Q of the detector latch after a change
# ------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
from detector_bench import LATCH, PS, READ_DELAY, figure, main  # noqa: E402
from measure import MeasureError, clock_to_q, worst  # noqa: E402

# skews about the threshold (ps): two opposite decisions 30 ps across, then the changed one
CASES = {
    "rise_1":   (-30.0, -30.0, +1.0),
    "fall_1":   (+30.0, +30.0, -1.0),
    "rise_9p9": (-30.0, -30.0, +9.9),
    "fall_9p9": (+30.0, +30.0, -9.9),
}

# the cases sit 1 ps from the threshold, so a 0.25 ps search is enough
SEARCH_RESOLUTION = 0.25 * PS


def delay(bench, threshold, label, offsets):
    run = bench.run([threshold + offset * PS for offset in offsets], label=label)
    expected = [int(offset > 0) for offset in offsets]
    decided = [run.decision(cycle) for cycle in range(len(offsets))]
    if decided != expected:
        raise MeasureError(f"case {label} decided {decided}, not {expected}")
    direction = "rising" if expected[-1] else "falling"
    return clock_to_q(run.time, run.waves["v(b)"], *(run.waves[name] for name in LATCH),
                      bench.level, run.strobes[-1], READ_DELAY, direction)


def measure(bench):
    threshold = bench.threshold(resolution=SEARCH_RESOLUTION).search.estimate
    delays = {}
    for label, offsets in CASES.items():
        delays[label] = delay(bench, threshold, label, offsets)
        figure(f"clock_to_q_{label}_ps", delays[label] / PS, 2)
    figure("clock_to_q_ps", worst(delays)[1] / PS, 2)


if __name__ == "__main__":
    main("clkq", measure)
