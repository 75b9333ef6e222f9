# ------------------------------------------------------------------------------
# test_benches_span.py    Outward search for the 90 % swing points
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import span  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
THRESHOLD = 0.3 * PS


class FakeRun:
    def __init__(self, skew, width):
        self.ratio = abs(skew - THRESHOLD) / width

    def swing_ratio(self):
        return self.ratio


class FakeBench:
    """Swing ratio grows linearly away from the threshold, reaching 1 at width."""

    def __init__(self, width):
        self.width = width
        self.skews = []

    def run(self, skews, label=""):
        self.skews.append(skews[-1])
        return FakeRun(skews[-1], self.width)


@pytest.mark.parametrize("sense", [1, -1])
def test_edge_finds_ninety_percent_point(sense):
    bench = FakeBench(2 * PS)
    end = THRESHOLD + sense * 0.03 * PS
    found, limited = span.edge(bench, end, FakeRun(end, bench.width), sense)
    assert not limited
    assert len(bench.skews) == 1 + span.SIDE_STEPS
    expected = THRESHOLD + sense * span.FULL_SWING * bench.width
    assert found == pytest.approx(expected, abs=span.SIDE_REACH / 2**span.SIDE_STEPS / 2)


def test_edge_at_full_swing_is_limited():
    bench = FakeBench(0.001 * PS)
    end = THRESHOLD + 0.03 * PS
    assert span.edge(bench, end, FakeRun(end, bench.width), 1) == (end, True)
    assert bench.skews == []


def test_edge_beyond_reach_fails():
    bench = FakeBench(20 * PS)
    end = THRESHOLD - 0.03 * PS
    with pytest.raises(MeasureError, match="stays below"):
        span.edge(bench, end, FakeRun(end, bench.width), -1)


def test_noise_deck_holds_pads_at_vth():
    class Circuit:
        name = "span"
        header = "header.spice"
        netlist = "cells.spice"

    text = span.noise_deck(Circuit())
    assert "va      sa     0      dc {vdd-0.5} ac 1" in text
    assert "vb      sb     0      dc {vdd-0.5}\n" in text
    assert "rsa     sa     a      50 noisy=0" in text
    assert "noise v(g2p,g2n) va dec 20 1e+06 1e+11" in text
    assert "latch" not in text and "cml2cmos" not in text