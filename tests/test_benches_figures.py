# ------------------------------------------------------------------------------
# test_benches_figures.py    Figures of the detector benches on made-up runs
# ------------------------------------------------------------------------------
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import clkq  # noqa: E402
import detector_bench as bench  # noqa: E402
import span  # noqa: E402
import speed  # noqa: E402
from latch_runs import SWINGS, FakeBench, printed  # noqa: E402

PS = 1e-12
# off the bisection's grid, so that no run falls on the threshold itself
CENTER = 0.33 * PS


# ------------------------------------------------------------------------------
# Span
# ------------------------------------------------------------------------------

def test_span_figures(monkeypatch, capsys):
    # full swing 2 ps below the threshold and 4 ps above it
    widths = (2 * PS, 4 * PS)
    fake = FakeBench(CENTER, widths=widths, swings=(0.3, 0.3))
    monkeypatch.setattr(span, "gain", lambda threshold: 26.0)
    monkeypatch.setattr(span, "noise_span", lambda bench: 0.2 * PS)
    span.measure(fake)
    figures = printed(capsys.readouterr().out)

    resolution = span.SIDE_REACH / 2**span.SIDE_STEPS
    assert figures["threshold_ps"] == pytest.approx(CENTER / PS, abs=bench.RESOLUTION / 2 / PS)
    assert figures["decision_span_ps"] == pytest.approx(
        span.FULL_SWING * (widths[0] + widths[1]) / PS, abs=resolution / PS)
    assert figures["pulse_width_ps"] == pytest.approx(300, abs=1.5)

    # the deepest dip is in the run just above the threshold
    above = fake.found.search.high - CENTER
    assert figures["hold_dip_min_v"] == pytest.approx(0.3 * above / widths[1], abs=2e-4)


def test_decision_span_of_unequal_sides():
    widths = (1 * PS, 3 * PS)
    fake = FakeBench(CENTER, widths=widths, swings=(0.3, 0.3))
    threshold = fake.threshold()
    found, note = span.decision_span(fake, threshold)
    resolution = span.SIDE_REACH / 2**span.SIDE_STEPS
    assert note is None
    assert found == pytest.approx(span.FULL_SWING * (widths[0] + widths[1]), abs=resolution)


def test_decision_span_limited_on_both_sides():
    fake = FakeBench(CENTER, widths=(0.001 * PS, 0.001 * PS), swings=(0.3, 0.3))
    threshold = fake.threshold()
    found, note = span.decision_span(fake, threshold)
    assert found == pytest.approx(threshold.resolution, abs=1e-18)
    assert "below the search resolution" in note


# ------------------------------------------------------------------------------
# Clock-to-Q
# ------------------------------------------------------------------------------

# latest move of each case; the zero crossing then comes 50 ps plus 40 ps (rise)
# or 60 ps (fall) later, with the swings of latch_runs
LATES = {"rise_1": 200 * PS, "fall_1": 10 * PS, "rise_9p9": 50 * PS, "fall_9p9": 100 * PS}


def expected_delay(label):
    share = SWINGS[0] if label.startswith("rise") else SWINGS[1]
    return 50 * PS + LATES[label] + 100 * PS * share / sum(SWINGS)


def test_clock_to_q_worst_is_the_longest(capsys):
    fake = FakeBench(CENTER, lates=LATES)
    clkq.measure(fake)
    figures = printed(capsys.readouterr().out)
    for label in clkq.CASES:
        assert figures[f"clock_to_q_{label}_ps"] == pytest.approx(expected_delay(label) / PS, abs=0.5)
    longest = max(expected_delay(label) for label in clkq.CASES)
    assert figures["clock_to_q_ps"] == pytest.approx(longest / PS, abs=0.5)


@pytest.mark.parametrize("label, crossing", [("rise_1", 90 * PS), ("fall_1", 110 * PS)])
def test_clock_to_q_takes_the_crossing_toward_the_new_decision(label, crossing):
    # a notch 250 ps after the strobing edge turns QP-QN over for 40 ps, so that it
    # crosses zero once more in each direction after the change
    fake = FakeBench(CENTER, dips={label: [(250 * PS, 60 * PS, 1.5)]})
    assert clkq.delay(fake, CENTER, label, clkq.CASES[label]) == pytest.approx(crossing, abs=0.05 * PS)


def test_clock_to_q_wrong_decision_fails():
    fake = FakeBench(CENTER + 5 * PS)
    with pytest.raises(bench.MeasureError, match="decided"):
        clkq.delay(fake, CENTER, "rise_1", clkq.CASES["rise_1"])


# ------------------------------------------------------------------------------
# Speed
# ------------------------------------------------------------------------------

def test_speed_figures_and_hold_dip(capsys):
    # a dip 80 ps after the last strobing edge, which the held read never sees
    fake = FakeBench(CENTER, swings=(0.3, 0.3), dips={"speed +10 ps": [(80 * PS, 60 * PS, 0.6)]})
    speed.measure(fake)
    figures = printed(capsys.readouterr().out)
    assert figures["wrong_decisions"] == 0
    assert figures["least_swing_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert figures["hold_dip_min_v"] == pytest.approx(0.4 * 0.3, abs=1e-4)


def test_speed_counts_a_short_swing_as_wrong(capsys):
    # the decision at -2 ps comes 260 ps late, so it holds only half its swing
    fake = FakeBench(CENTER, swings=(0.3, 0.3), lates={"speed -2 ps": 260 * PS})
    speed.measure(fake)
    figures = printed(capsys.readouterr().out)
    assert figures["wrong_decisions"] == 1
    assert figures["least_swing_ratio"] == pytest.approx(0.8, abs=1e-3)
    assert any("wrong decision at -2 ps" in note for note in fake.notes)


# ------------------------------------------------------------------------------
# Pin offset
# ------------------------------------------------------------------------------

def test_threshold_at_the_pins_uses_both_bracket_runs():
    search = SimpleNamespace(low=-0.5 * PS, high=0.5 * PS, estimate=0.0, width=1 * PS)
    runs = {search.low: SimpleNamespace(pin_offset=-0.10 * PS),
            search.high: SimpleNamespace(pin_offset=0.50 * PS)}
    assert bench.Threshold(search, runs).value == pytest.approx(0.20 * PS, abs=1e-18)


# ------------------------------------------------------------------------------
# Gain at the decision instant
# ------------------------------------------------------------------------------

def with_gain(run, gain):
    """The run with gain2's output at gain times its held input difference, flat in time."""
    held = run.pin_skews[-1] * run.slew
    run.waves[bench.GAIN[0]] = run.time * 0.0 + 3.0 + gain * held / 2
    run.waves[bench.GAIN[1]] = run.time * 0.0 + 3.0 - gain * held / 2
    return run


def test_gain_is_taken_against_the_held_input_difference():
    from latch_runs import made_run
    runs = [with_gain(made_run([skew] * 3, [int(skew > 0)] * 3), 23.0)
            for skew in (-0.5 * PS, -0.25 * PS, 0.125 * PS, 0.5 * PS)]
    near = SimpleNamespace(near=lambda distance: runs)
    assert span.gain(near) == pytest.approx(23.0, rel=1e-6)


def test_gain_needs_spread_skews():
    from latch_runs import made_run
    runs = [with_gain(made_run([skew] * 3, [1] * 3), 23.0) for skew in (0.1 * PS, 0.15 * PS)]
    with pytest.raises(bench.MeasureError, match="too few threshold runs"):
        span.gain(SimpleNamespace(near=lambda distance: runs))
