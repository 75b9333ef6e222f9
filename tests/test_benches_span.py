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

# ------------------------------------------------------------------------------
# Noise-limited span
# ------------------------------------------------------------------------------

NOISE_LOG = """\
Circuit: span noise
noise_gain = 4.000000e+00
onoise_total = 1.200000e-03
"""


def test_noise_span_from_gain_and_total():
    gain, total, found = span.noise_figures(NOISE_LOG)
    assert (gain, total) == (4.0, 1.2e-3)
    # 0.3 mV rms at the input, 1.645 sigma either side, at 0.4 V per 100 ps
    assert found / PS == pytest.approx(0.24675, rel=1e-9)


@pytest.mark.parametrize("log, message", [
    ("onoise_total = 1.2e-3\n", "no noise_gain"),
    ("noise_gain = 4.0\n", "no onoise_total"),
    ("noise_gain = 0.0\nonoise_total = 1.2e-3\n", "gain of 0"),
])
def test_noise_log_without_its_figures_fails(log, message):
    with pytest.raises(MeasureError, match=message):
        span.noise_figures(log)


def test_garbled_noise_figure_fails():
    with pytest.raises(MeasureError, match="printed noise_gain as '4.0x'"):
        span.noise_figures("noise_gain = 4.0x\nonoise_total = 1.2e-3\n")
