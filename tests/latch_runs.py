# ------------------------------------------------------------------------------
# latch_runs.py    Made-up detector runs for the bench tests
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import detector_bench as bench  # noqa: E402

PS = 1e-12
VDD = 3.3
LEVEL = VDD - 0.5

# settled |QP-QN| for a decision of 0 and of 1, unequal on purpose
SWINGS = (0.2, 0.3)


def pwl_wave(text, time):
    """Evaluate a clock() point list at time, with vdd set to VDD."""
    fields = text.split()
    times = [float(value) for value in fields[0::2]]
    volts = [LEVEL + float(re.fullmatch(r"\{vdd-0\.5([+-][\d.]+)\}", value)[1])
             for value in fields[1::2]]
    return np.interp(time, times, volts)


def notch(time, center, width):
    """1 within width/4 of center, falling linearly to 0 at width/2 either side."""
    return np.clip(2.0 - np.abs(time - center) / (width / 4), 0.0, 1.0)


def source_edges(skews, period):
    """Source edges of A and B for the given skews, placed as the bench deck places them."""
    start = bench.LEAD + max(0.0, -min(skews))
    edges_a = [start + index * period for index in range(len(skews))]
    return edges_a, [edge + skew for edge, skew in zip(edges_a, skews)]


def made_run(skews, decisions, period=1e-9, swings=SWINGS, pulse=300 * PS, late=0.0,
             delays=(0.0, 0.0), dips=(), tail=None):
    """A Run whose latch moves to each decision over 100 ps, from 50 ps after its strobe.

    late delays the move of the last cycle. delays are the pad delays of A and
    B behind their sources. dips are (center, width, depth) notches that pull
    QP-QN toward zero by the share depth. The run ends tail after the last
    strobing edge, by default one period and bench.TAIL later, as a bench run
    does.
    """
    edges_a, edges_b = source_edges(skews, period)
    tail = period + bench.TAIL if tail is None else tail
    time = np.arange(0.0, edges_b[-1] + tail + 0.5 * PS, 1 * PS)
    waves = {
        "v(a)": pwl_wave(bench.clock([edge + delays[0] for edge in edges_a], period, 0.4), time),
        "v(b)": pwl_wave(bench.clock([edge + delays[1] for edge in edges_b], period, 0.4), time),
    }

    # latch output and strobe pulse
    difference = np.full(time.shape, swings[1])
    strobe = np.full(time.shape, -0.3)
    for index, (edge, decision) in enumerate(zip(edges_b, decisions)):
        edge += delays[1]
        target = swings[1] if decision else -swings[0]
        start = edge + 50 * PS + (late if index == len(edges_b) - 1 else 0.0)
        share = np.clip((time - start) / (100 * PS), 0.0, 1.0)
        difference = difference * (1.0 - share) + target * share
        strobe = np.where((time >= edge + 20 * PS) & (time < edge + 20 * PS + pulse), 0.3, strobe)
    for center, width, depth in dips:
        difference = difference * (1.0 - depth * notch(time, center, width))

    waves["v(xdet.qp)"] = VDD - 0.15 + difference / 2
    waves["v(xdet.qn)"] = VDD - 0.15 - difference / 2
    waves["v(xdet.stp)"] = VDD - 0.15 + strobe / 2
    waves["v(xdet.stn)"] = VDD - 0.15 - strobe / 2
    return bench.Run(time, waves, list(skews), edges_a, edges_b, period, LEVEL)


class FakeBench:
    """Stands in for detector_bench.Bench, with made-up runs about a known threshold.

    Its threshold search is the bench's own, and the last one is kept as
    found. widths give, below and above the
    threshold, the skew distance at which the held output reaches full swing;
    closer in, a dip 600 ps after the last strobing edge pulls it toward zero.
    lates delay the last decision of the runs whose label is a key, and dips
    adds the dips of a label to its last cycle, as (delay after the last
    strobing edge, width, depth).
    """

    def __init__(self, center=0.3 * PS, widths=None, swings=SWINGS, lates=None, dips=None):
        self.center = center
        self.widths = widths
        self.swings = swings
        self.lates = lates or {}
        self.dips = dips or {}
        self.level = LEVEL
        self.labels = []
        self.notes = []

    def run(self, skews, period=1e-9, swing_a=0.4, swing_b=0.4, probes=None, label=""):
        self.labels.append(label)
        distance = skews[-1] - self.center
        last = source_edges(skews, period)[1][-1]
        dips = [(last + delay, width, depth) for delay, width, depth in self.dips.get(label, ())]
        if self.widths:
            width = self.widths[distance > 0]
            depth = max(0.0, 1.0 - abs(distance) / width)
            dips.append((last + 600 * PS, 100 * PS, depth))
        return made_run(skews, [int(skew > self.center) for skew in skews], period=period,
                        swings=self.swings, late=self.lates.get(label, 0.0), dips=dips)

    def threshold(self, *args, **conditions):
        self.found = bench.Bench.threshold(self, *args, **conditions)
        return self.found

    def note(self, text):
        self.notes.append(text)


def printed(text):
    """Figures of a bench's output, by name."""
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in text.splitlines() if " = " in line and not line.startswith("#")}
