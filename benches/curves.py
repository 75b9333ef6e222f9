#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# curves.py    Held decision and clock-to-Q against skew
# ------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
from detector_bench import LATCH, PS, READ_DELAY, STEP, figure, main, vernier  # noqa: E402
from measure import clock_to_q  # noqa: E402

# distances from the threshold (ps), and the threshold's resolution, fine enough for the least
DISTANCES = (0.001, 0.003, 0.01, 0.03, 0.1, 0.3, 1.0, 3.0, 10.0, 30.0)
RESOLUTION = 0.0005 * PS

# earlier decisions of the other sign, this far across the threshold (ps)
LEAD_IN = 30.0


def side(bench, sense):
    """Rows of held QP-QN and clock-to-Q on one side, each decision a change.

    A sense of 1 has two earlier decisions of 1 above the threshold, as in operation,
    and skews below it; a sense of -1 has earlier decisions of 0 and skews above.
    """
    label = "falling" if sense > 0 else "rising"
    threshold = bench.threshold(resolution=RESOLUTION, sense=sense, label=f"threshold {label}")
    rows = []
    for distance in DISTANCES:
        skew = threshold.search.estimate - sense * distance * PS
        # a step or more from the threshold the vernier's earlier cycles cross it too
        if distance * PS < STEP:
            sequence = vernier(skew, sense)
        else:
            sequence = (threshold.search.estimate + sense * LEAD_IN * PS,) * 2 + (skew,)
        run = bench.run(sequence, label=f"{label} {distance:.3f} ps")
        delay = clock_to_q(run.time, run.waves["v(b)"], *(run.waves[name] for name in LATCH),
                           bench.level, run.strobes[-1], READ_DELAY)
        rows.append((run.pin_skews[-1] - threshold.value, run.read(), delay))
    return threshold.value, rows


def measure(bench):
    falling, below = side(bench, 1)
    rising, above = side(bench, -1)
    figure("threshold_ps", falling / PS)
    figure("threshold_from_0_ps", rising / PS)
    figure("hysteresis_ps", (rising - falling) / PS)

    with open(bench.folder / "curves.csv", "w") as table:
        table.write("skew_from_threshold_ps,held_v,clock_to_q_ps\n")
        for skew, held, delay in sorted(below + above):
            table.write(f"{skew / PS:.4f},{held:.5f},{delay / PS:.2f}\n")
    figure("points", len(below) + len(above), 0)


if __name__ == "__main__":
    main("curves", measure)
