# ------------------------------------------------------------------------------
# test_benches_walk.py    Threshold walk and decision instant on made-up runs
# ------------------------------------------------------------------------------
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import detector_bench as bench  # noqa: E402
import walk  # noqa: E402
from latch_runs import printed  # noqa: E402

from measure import MeasureError  # noqa: E402

PS = 1e-12


# ------------------------------------------------------------------------------
# Threshold walk
# ------------------------------------------------------------------------------

class WalkRun:
    def __init__(self, skew, threshold, swing_a):
        self.skew = skew
        self.threshold = threshold
        self.swing_a = swing_a
        self.pin_offset = 0.0

    def decision(self):
        return int(self.skew > self.threshold)


class WalkBench:
    """Threshold that follows a decision taken after the window's middle.

    A decision at a time e after the crossing of B sees A-B = 0 at a skew of
    e * (swing_b / swing_a - 1). The two inputs get different instants here.
    """

    threshold = bench.Bench.threshold

    def __init__(self, center, instant_a, instant_b):
        self.center = center
        self.instant_a = instant_a
        self.instant_b = instant_b
        self.runs = 0

    def run(self, skews, swing_a=0.4, swing_b=0.4, label="", probes=()):
        self.runs += 1
        threshold = (self.center + self.instant_a * (0.4 / swing_a - 1)
                     + self.instant_b * (swing_b / 0.4 - 1))
        return WalkRun(skews[-1], threshold, swing_a)


def test_walk_figures_from_both_inputs(monkeypatch, capsys):
    fake = WalkBench(1 * PS, 3 * PS, -2 * PS)
    monkeypatch.setattr(walk, "measure_crossing", lambda bench, nominal: -6 * PS)
    delays = {0.8: 2.0 * PS, 0.4: 2.5 * PS, 0.2: 3.5 * PS}
    monkeypatch.setattr(walk, "search_delay", lambda found: delays[found.low.swing_a])
    walk.measure(fake)
    figures = printed(capsys.readouterr().out)
    assert figures["threshold_200mv_ps"] == pytest.approx(4.0, abs=0.1)
    assert figures["threshold_800mv_ps"] == pytest.approx(-0.5, abs=0.1)
    assert figures["threshold_200mv_b_ps"] == pytest.approx(2.0, abs=0.1)
    assert figures["threshold_800mv_b_ps"] == pytest.approx(-1.0, abs=0.1)
    assert figures["threshold_shift_ps"] == pytest.approx(5.0, abs=0.1)
    assert figures["threshold_shift_a_ps"] == pytest.approx(4.5, abs=0.1)
    assert figures["threshold_shift_b_ps"] == pytest.approx(3.0, abs=0.2)
    assert figures["clock_crossing_ps"] == pytest.approx(-6.0)
    assert figures["a_follower_delay_800mv_ps"] == pytest.approx(2.0)
    assert figures["a_follower_delay_400mv_ps"] == pytest.approx(2.5)
    assert figures["a_follower_delay_200mv_ps"] == pytest.approx(3.5)
    assert figures["a_path_ps"] == pytest.approx(1.5)
    assert figures["decision_instant_ps"] == pytest.approx((4.5 - 1.5) / 1.5, abs=0.1)
    assert figures["decision_instant_inferred_ps"] == pytest.approx(3.0, abs=0.1)
    assert figures["decision_instant_inferred_b_ps"] == pytest.approx(-2.0, abs=0.1)
    # seven runs a search, and ten for B at 800 mV, whose prediction from A is 5 ps off
    assert fake.runs == 4 * 7 + 10


def test_walk_prediction_follows_the_latest_search():
    thresholds = {("a", 0.4): 1.0}
    assert walk.predicted(thresholds, "a", 0.8) == pytest.approx(1.0)
    thresholds["a", 0.8] = -0.5
    assert walk.predicted(thresholds, "a", 0.2) == pytest.approx(4.0)
    thresholds["a", 0.2] = 4.5
    assert walk.predicted(thresholds, "b", 0.8) == pytest.approx(4.5)
    thresholds["b", 0.8] = -1.0
    assert walk.predicted(thresholds, "b", 0.2) == pytest.approx(2.0)


def test_walk_arithmetic():
    thresholds = {("a", 0.4): 1.0, ("a", 0.2): 7.0, ("a", 0.8): -2.0,
                  ("b", 0.2): 0.5, ("b", 0.8): 2.0}
    figures = walk.walk_figures(thresholds, {0.8: 1.0, 0.2: 4.0})
    assert figures["threshold_shift"] == pytest.approx(9.0)
    assert figures["threshold_shift_a"] == pytest.approx(9.0)
    assert figures["threshold_shift_b"] == pytest.approx(1.5)
    assert figures["decision_instant_inferred"] == pytest.approx(6.0)
    assert figures["decision_instant_inferred_b"] == pytest.approx(1.0)
    assert figures["a_path"] == pytest.approx(3.0)
    assert figures["decision_instant"] == pytest.approx((9.0 - 3.0) / 1.5)


def test_walk_shifts_of_either_sign():
    thresholds = {("a", 0.4): 1.0, ("a", 0.2): 2.0, ("a", 0.8): 0.5,
                  ("b", 0.2): -3.0, ("b", 0.8): 6.0}
    figures = walk.walk_figures(thresholds, {0.8: 2.0, 0.2: 0.5})
    assert figures["threshold_shift"] == pytest.approx(9.0)
    assert figures["threshold_shift_a"] == pytest.approx(1.5)
    assert figures["threshold_shift_b"] == pytest.approx(9.0)
    assert figures["a_path"] == pytest.approx(-1.5)
    assert figures["decision_instant"] == pytest.approx((1.5 + 1.5) / 1.5)

    swapped = {("a", 0.4): 1.0, ("a", 0.2): 0.5, ("a", 0.8): 2.0,
               ("b", 0.2): 6.0, ("b", 0.8): -3.0}
    figures = walk.walk_figures(swapped, {0.8: 0.5, 0.2: 2.0})
    assert figures["threshold_shift"] == pytest.approx(9.0)
    assert figures["threshold_shift_a"] == pytest.approx(1.5)
    assert figures["threshold_shift_b"] == pytest.approx(9.0)
    assert figures["decision_instant_inferred"] == pytest.approx(-1.0)
    assert figures["a_path"] == pytest.approx(1.5)
    assert figures["decision_instant"] == pytest.approx((-1.5 - 1.5) / 1.5)


def test_instant_runs_keep_to_one_side_of_zero():
    assert walk.instant_skews(0.1 * PS) == pytest.approx((0.35 * PS, 0.6 * PS))
    assert walk.instant_skews(-0.4 * PS) == pytest.approx((0.0, 0.25 * PS))
    assert walk.instant_skews(-2 * PS) == pytest.approx((-1.75 * PS, -1.5 * PS))


# ------------------------------------------------------------------------------
# Decision instant
# ------------------------------------------------------------------------------

# gain from the pads to the master's input, and the delays after the pad edges
GAIN = 25.0
ARRIVAL = 55 * PS
STROBE_DELAY = 49 * PS


class PulseRun:
    """Last cycle of a run: G2P-G2N follows the pads' difference, with A arriving a
    threshold later than B so that the two meet at the threshold, the master kicks
    back alike after its decision, and the clock pair crosses STROBE_DELAY after B."""

    def __init__(self, skew, threshold, clock, sign=1, polarity=1):
        start = bench.LEAD + 2 * bench.PERIOD + max(0.0, -skew)
        self.edges_a = [start]
        self.strobes = [start + skew]
        self.period = bench.PERIOD
        self.time = np.arange(0.0, start + 1.5 * bench.PERIOD, 0.1 * PS)
        self.threshold = threshold
        self.skew = skew

        def edge(center):
            return np.clip((self.time - center) / bench.EDGE + 0.5, 0.0, 1.0) * bench.SWING
        held = polarity * GAIN * (edge(self.edges_a[-1] + ARRIVAL + threshold)
                       - edge(self.strobes[-1] + ARRIVAL))
        crossing = self.strobes[-1] + STROBE_DELAY
        kick = 0.03 * np.exp(-((self.time - crossing - 15 * PS) / (10 * PS))**2)
        ramp = np.clip((self.time - crossing) / (20 * PS), -1.0, 1.0) * 0.3 * sign
        self.waves = {
            "v(xdet.g2p)": 1.0 + (held + kick) / 2, "v(xdet.g2n)": 1.0 - (held + kick) / 2,
            clock[0]: 2.0 + ramp / 2, clock[1]: 2.0 - ramp / 2,
        }

    def decision(self):
        return int(self.skew > self.threshold)


class PulseBench:
    def __init__(self, threshold, extracted=True, sign=1, polarity=1):
        self.extracted = extracted
        self.threshold_value = threshold
        self.sign = sign
        self.polarity = polarity
        self.probes = []

    def run(self, skews, probes=(), label=""):
        self.probes.append(probes)
        clock = walk.CLOCK_EXTRACTED if self.extracted else walk.CLOCK
        missing = [name for name in clock if name not in probes]
        if missing:
            raise MeasureError(f"not saved: {missing}")
        return PulseRun(skews[-1], self.threshold_value, clock, self.sign, self.polarity)


def nominal(threshold):
    return SimpleNamespace(value=threshold, search=SimpleNamespace(estimate=threshold))


@pytest.mark.parametrize("extracted", [True, False])
@pytest.mark.parametrize("threshold", [0.1 * PS, -0.4 * PS, -2 * PS])
def test_crossing_from_the_waves(extracted, threshold):
    fake = PulseBench(threshold, extracted)
    instant = walk.measure_crossing(fake, nominal(threshold))
    assert instant == pytest.approx(STROBE_DELAY - ARRIVAL, abs=0.05 * PS)
    names = walk.CLOCK_EXTRACTED if extracted else walk.CLOCK
    assert all(set(names) <= set(probes) for probes in fake.probes)


def test_instant_with_the_clock_pair_swapped_differs():
    fake = PulseBench(0.1 * PS, sign=-1)
    try:
        instant = walk.measure_crossing(fake, nominal(0.1 * PS))
    except MeasureError:
        return
    assert abs(instant - (STROBE_DELAY - ARRIVAL)) > 10 * PS


def test_instant_from_a_pulse_of_the_wrong_sign_fails():
    fake = PulseBench(0.1 * PS, polarity=-1)
    with pytest.raises(MeasureError, match="not a positive pulse"):
        walk.measure_crossing(fake, nominal(0.1 * PS))


def test_instant_runs_that_decide_0_fail():
    # a threshold estimate 1 ps low puts both runs below the threshold
    fake = PulseBench(1 * PS)
    with pytest.raises(MeasureError, match="decided"):
        walk.measure_crossing(fake, nominal(0.0))


def test_instant_from_a_cut_run_fails():
    fake = PulseBench(0.1 * PS)
    run = fake.run

    def cut(skews, probes=(), label=""):
        made = run(skews, probes, label)
        keep = made.time < made.strobes[-1] + 80 * PS
        made.time = made.time[keep]
        made.waves = {name: wave[keep] for name, wave in made.waves.items()}
        return made
    fake.run = cut
    with pytest.raises(MeasureError):
        walk.measure_crossing(fake, nominal(0.1 * PS))
