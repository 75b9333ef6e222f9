#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# threshold.py    Zero-skew threshold of one detector
# ------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
from detector_bench import PS, RESOLUTION, figure, main  # noqa: E402

# A mismatch sample serves the offset row, whose 3 sigma of about 4 ps a 0.4 ps bracket
# moves by under 0.01 ps, one run a sample fewer than at 0.2 ps. A nominal run serves the
# systematic offset within 1 ps.
SAMPLE_RESOLUTION = 0.4 * PS


def measure(bench):
    threshold = bench.threshold(resolution=SAMPLE_RESOLUTION if bench.seed else RESOLUTION)
    figure("threshold_ps", threshold.value / PS)


if __name__ == "__main__":
    main("threshold", measure)
