# ------------------------------------------------------------------------------
# test_measure_edges.py    Crossings, skew, clock-to-Q and swing on synthetic edges
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import (CrossingError, MeasureError, clock_to_q, crossings, held_value,
                     least_magnitude, nearest_crossing, settled_swing, skew, swing_ratio,
                     value_at)

PS = 1e-12
NS = 1e-9
SWING = 0.4
EDGE = 100 * PS
PERIOD = 1 * NS

# Uneven time steps, so no sample lands on an edge by chance.
TIME = np.cumsum(np.tile([0.7, 1.3, 0.9, 1.1], 1000)) * PS


def clock(delay):
    """1 GHz clock, 0 to 400 mV with 100 ps linear edges, 50 % rising at delay."""
    start = delay - EDGE / 2
    corners = []
    for cycle in range(-1, 5):
        rise = start + cycle * PERIOD
        corners += [(rise, 0.0), (rise + EDGE, SWING),
                    (rise + PERIOD / 2, SWING), (rise + PERIOD / 2 + EDGE, 0.0)]
    points, values = zip(*corners)
    return np.interp(TIME, points, values)


def step(at, start, stop, edge=60 * PS):
    """Linear step from start to stop, centred on at."""
    return np.interp(TIME, [at - edge / 2, at + edge / 2], [start, stop])


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_crossing_times_and_directions():
    wave = clock(1.05 * NS)
    rising = crossings(TIME, wave, SWING / 2, "rising")
    falling = crossings(TIME, wave, SWING / 2, "falling")
    either = crossings(TIME, wave, SWING / 2)
    assert rising == pytest.approx(np.array([0.05, 1.05, 2.05, 3.05]) * NS, abs=1e-3 * PS)
    assert falling == pytest.approx(np.array([0.55, 1.55, 2.55, 3.55]) * NS, abs=1e-3 * PS)
    assert either == pytest.approx(np.sort(np.concatenate((rising, falling))), abs=0.0)


def test_crossing_window():
    wave = clock(1.05 * NS)
    found = crossings(TIME, wave, SWING / 2, "rising", window=(1.5 * NS, 2.5 * NS))
    assert found == pytest.approx([2.05 * NS], abs=1e-3 * PS)


def test_missing_crossing_raises():
    flat = np.full_like(TIME, 0.1)
    with pytest.raises(CrossingError, match="signal has no crossing of 0.2"):
        crossings(TIME, flat, SWING / 2)
    assert crossings(TIME, flat, SWING / 2, required=False).size == 0

    wave = clock(1.05 * NS)
    with pytest.raises(CrossingError, match="no rising crossing"):
        crossings(TIME, wave, SWING / 2, "rising", window=(1.2 * NS, 1.9 * NS))


def test_nearest_crossing():
    wave = clock(1.05 * NS)
    assert nearest_crossing(TIME, wave, SWING / 2, 1.9 * NS, "rising") == \
        pytest.approx(2.05 * NS, abs=1e-3 * PS)
    assert nearest_crossing(TIME, wave, SWING / 2, 1.7 * NS) == \
        pytest.approx(1.55 * NS, abs=1e-3 * PS)


# ------------------------------------------------------------------------------
# Skew
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("expected", [7.3 * PS, -7.3 * PS, 0.0, 412.6 * PS])
def test_skew_both_polarities(expected):
    a = clock(2.05 * NS)
    b = clock(2.05 * NS + expected)
    near = 2.05 * NS + expected / 2
    assert skew(TIME, a, b, SWING / 2, near) == pytest.approx(expected, abs=0.01 * PS)
    assert skew(TIME, b, a, SWING / 2, near) == pytest.approx(-expected, abs=0.01 * PS)
    assert skew(TIME, a, b, SWING / 2, near + 0.5 * NS, "falling") == \
        pytest.approx(expected, abs=0.01 * PS)


def test_skew_near_half_period():
    a = clock(1.05 * NS)
    b = clock(1.05 * NS + 900 * PS)
    assert skew(TIME, a, b, SWING / 2, 1.5 * NS) == pytest.approx(900 * PS, abs=0.01 * PS)


def test_skew_without_edge_raises():
    a = clock(1.05 * NS)
    with pytest.raises(CrossingError, match="B has no rising crossing"):
        skew(TIME, a, np.zeros_like(TIME), SWING / 2, 1.05 * NS)


# ------------------------------------------------------------------------------
# Clock-to-Q
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("polarity", [1.0, -1.0])
def test_clock_to_q(polarity):
    strobe = clock(2.05 * NS)
    delay = 123.4 * PS
    qp = step(2.05 * NS + delay, -0.15 * polarity, 0.15 * polarity) + 2.9
    qn = step(2.05 * NS + delay, 0.15 * polarity, -0.15 * polarity) + 2.9
    measured = clock_to_q(TIME, strobe, qp, qn, SWING / 2, 2.0 * NS, 400 * PS)
    assert measured > 0.0
    assert measured == pytest.approx(delay, abs=0.01 * PS)


def test_clock_to_q_ignores_earlier_output_edge():
    strobe = clock(2.05 * NS)
    qp = step(1.80 * NS, -0.15, 0.15) + step(2.30 * NS, 0.0, -0.30)
    qn = np.zeros_like(TIME)
    measured = clock_to_q(TIME, strobe, qp, qn, SWING / 2, 2.05 * NS, 400 * PS)
    assert measured == pytest.approx(250 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("sign", [1, -1])
def test_clock_to_q_in_each_direction(sign):
    # QP-QN crosses zero 80 ps after the strobe edge and back again at 230 ps
    strobe = clock(2.05 * NS)
    qp = sign * (step(2.13 * NS, 0.15, -0.15) + step(2.28 * NS, 0.0, 0.3)) + 2.9
    qn = np.full(TIME.shape, 2.9)
    delays = {direction: clock_to_q(TIME, strobe, qp, qn, SWING / 2, 2.0 * NS, 400 * PS, direction)
              for direction in ("rising", "falling", "either")}
    first, second = (delays["falling"], delays["rising"])[::sign]
    assert first == pytest.approx(80 * PS, abs=0.01 * PS)
    assert second == pytest.approx(230 * PS, abs=0.01 * PS)
    assert delays["either"] == pytest.approx(80 * PS, abs=0.01 * PS)


def test_clock_to_q_without_output_edge_raises():
    strobe = clock(2.05 * NS)
    late = step(2.05 * NS + 500 * PS, -0.15, 0.15)
    early = step(2.05 * NS - 200 * PS, -0.15, 0.15)
    qn = np.zeros_like(TIME)
    for qp in (late, early):
        with pytest.raises(CrossingError, match="QP-QN has no crossing of 0 between"):
            clock_to_q(TIME, strobe, qp, qn, SWING / 2, 2.05 * NS, 400 * PS)


# ------------------------------------------------------------------------------
# Swing
# ------------------------------------------------------------------------------

def test_settled_swing_and_ratio():
    qp = step(2.0 * NS, 0.0, 0.3, edge=400 * PS)
    qn = np.zeros_like(TIME)
    swing = settled_swing(TIME, qp, qn, (2.5 * NS, 3.0 * NS))
    assert swing == pytest.approx(0.3, rel=1e-9)
    assert swing_ratio(TIME, qp, qn, 2.1 * NS, swing) == pytest.approx(0.75, rel=1e-9)
    assert swing_ratio(TIME, -qp, qn, 2.1 * NS, swing) == pytest.approx(0.75, rel=1e-9)


def test_unsettled_window_raises():
    qp = step(2.0 * NS, -0.15, 0.15)
    with pytest.raises(MeasureError, match="changes sign"):
        settled_swing(TIME, qp, np.zeros_like(TIME), (1.9 * NS, 2.2 * NS))


def test_value_outside_run_raises():
    with pytest.raises(MeasureError, match="outside the run"):
        value_at(TIME, np.zeros_like(TIME), TIME[-1] + 1 * PS)


# ------------------------------------------------------------------------------
# Held value and dip
# ------------------------------------------------------------------------------

def test_held_value_keeps_its_sign():
    wave = step(2.0 * NS, 0.0, -0.3) + step(2.6 * NS, 0.0, 0.2)
    assert held_value(TIME, wave, (2.2 * NS, 2.5 * NS)) == pytest.approx(-0.3, abs=1e-9)
    assert held_value(TIME, wave, (2.2 * NS, 2.61 * NS)) == pytest.approx(-0.3 + 0.2 * 2 / 3, rel=1e-6)


def test_held_value_sign_change_raises():
    wave = step(2.0 * NS, -0.15, 0.15)
    with pytest.raises(MeasureError, match="changes sign near"):
        held_value(TIME, wave, (1.9 * NS, 2.2 * NS))


def test_least_magnitude_of_a_dip():
    wave = 0.3 - step(2.0 * NS, 0.0, 0.25, edge=100 * PS) + step(2.2 * NS, 0.0, 0.25, edge=100 * PS)
    assert least_magnitude(TIME, wave, (1.5 * NS, 2.5 * NS)) == pytest.approx(0.05, abs=1e-9)
    assert least_magnitude(TIME, -wave, (1.5 * NS, 2.5 * NS)) == pytest.approx(0.05, abs=1e-9)
    assert least_magnitude(TIME, wave, (1.5 * NS, 1.9 * NS)) == pytest.approx(0.3, abs=1e-9)
    assert least_magnitude(TIME, wave - 0.1, (1.5 * NS, 2.5 * NS)) == 0.0


def test_window_outside_the_run_raises():
    with pytest.raises(MeasureError, match="hold window"):
        held_value(TIME, np.ones_like(TIME), (TIME[-1] - 1 * PS, TIME[-1] + 1 * PS))
    with pytest.raises(ValueError, match="empty"):
        least_magnitude(TIME, np.ones_like(TIME), (2 * NS, 2 * NS))
