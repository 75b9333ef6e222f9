#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# threshold.py    Zero-skew threshold of one detector
# ------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
from detector_bench import PS, figure, main  # noqa: E402


def measure(bench):
    threshold = bench.threshold()
    figure("threshold_ps", threshold.value / PS)


if __name__ == "__main__":
    main("threshold", measure)
