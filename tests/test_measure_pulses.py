# ------------------------------------------------------------------------------
# test_measure_pulses.py    Pulse middle, instant and follower delay on made-up waves
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import CrossingError, MeasureError
from measure.pulses import (decision_instant, difference, follower_delay, pulse_middle,
                            rising_zero)

PS = 1e-12

# uneven steps, so that no sample lands on an edge by chance
TIME = np.cumsum(np.tile([0.7, 1.3, 0.9, 1.1], 300)) * PS


def trapezoid(time, start, rise, top, fall, height=0.05):
    """Pulse from start, up over rise, flat for top, down over fall."""
    corners = [start, start + rise, start + rise + top, start + rise + top + fall]
    return np.interp(time, corners, [0.0, height, height, 0.0])


# ------------------------------------------------------------------------------
# Pulse middle
# ------------------------------------------------------------------------------

def test_middle_of_a_symmetric_trapezoid():
    pulse = trapezoid(TIME, 300 * PS, 30 * PS, 70 * PS, 30 * PS)
    assert pulse_middle(TIME, pulse) == pytest.approx(365 * PS, abs=0.01 * PS)


def test_middle_of_unequal_edges_lies_between_the_half_crossings():
    # half crossings at 310 ps and 300 + 40 + 60 + 10 = 410 ps
    pulse = trapezoid(TIME, 300 * PS, 20 * PS, 80 * PS, 20 * PS)
    assert pulse_middle(TIME, pulse) == pytest.approx(360 * PS, abs=0.01 * PS)
    pulse = trapezoid(TIME, 300 * PS, 40 * PS, 60 * PS, 20 * PS)
    assert pulse_middle(TIME, pulse) == pytest.approx(365 * PS, abs=0.01 * PS)


def test_middle_ignores_the_height():
    small = trapezoid(TIME, 300 * PS, 30 * PS, 70 * PS, 30 * PS, height=0.002)
    large = trapezoid(TIME, 300 * PS, 30 * PS, 70 * PS, 30 * PS, height=0.2)
    assert pulse_middle(TIME, small) == pytest.approx(pulse_middle(TIME, large), abs=1e-3 * PS)


def test_negative_pulse_fails():
    pulse = trapezoid(TIME, 300 * PS, 30 * PS, 70 * PS, 30 * PS)
    with pytest.raises(MeasureError, match="not a positive pulse"):
        pulse_middle(TIME, -pulse)


def test_pulse_with_a_larger_negative_lobe_fails():
    pulse = (trapezoid(TIME, 300 * PS, 30 * PS, 70 * PS, 30 * PS, height=0.02)
             - trapezoid(TIME, 600 * PS, 30 * PS, 70 * PS, 30 * PS, height=0.05))
    with pytest.raises(MeasureError, match="not a positive pulse"):
        pulse_middle(TIME, pulse)


def test_pulse_cut_off_before_its_fall_fails():
    pulse = trapezoid(TIME, 300 * PS, 30 * PS, 70 * PS, 30 * PS)
    cut = TIME < 380 * PS
    with pytest.raises(MeasureError, match="half its peak"):
        pulse_middle(TIME[cut], pulse[cut])


def test_empty_or_garbled_pulse_fails():
    with pytest.raises(MeasureError):
        pulse_middle([], [])
    pulse = trapezoid(TIME, 300 * PS, 30 * PS, 70 * PS, 30 * PS)
    pulse[500] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        pulse_middle(TIME, pulse)


# ------------------------------------------------------------------------------
# Difference of two runs
# ------------------------------------------------------------------------------

def test_difference_of_runs_on_their_own_steps():
    other = TIME[::3] + 0.2 * PS
    first = (other, trapezoid(other, 300 * PS, 30 * PS, 70 * PS, 30 * PS, height=0.01))
    second = (TIME, trapezoid(TIME, 300 * PS, 30 * PS, 70 * PS, 30 * PS, height=0.03))
    grid, pulse = difference(first, second, (100 * PS, 800 * PS))
    assert grid[0] == pytest.approx(100 * PS)
    assert np.max(pulse) == pytest.approx(0.02, rel=0.02)
    assert pulse_middle(grid, pulse) == pytest.approx(365 * PS, abs=0.05 * PS)


def test_difference_of_a_truncated_run_fails():
    short = TIME[TIME < 500 * PS]
    first = (short, np.zeros_like(short))
    second = (TIME, np.zeros_like(TIME))
    with pytest.raises(MeasureError, match="not the window"):
        difference(first, second, (100 * PS, 800 * PS))


def test_difference_of_a_missing_run_fails():
    with pytest.raises(MeasureError):
        difference(([], []), (TIME, np.zeros_like(TIME)), (100 * PS, 800 * PS))


# ------------------------------------------------------------------------------
# Clock crossing
# ------------------------------------------------------------------------------

def clock_pair(rise, fall):
    """CKPL-CKPN, up through zero at rise and down at fall, 20 ps edges of 0.6 V."""
    return np.interp(TIME, [rise - 10 * PS, rise + 10 * PS, fall - 10 * PS, fall + 10 * PS],
                     [-0.3, 0.3, 0.3, -0.3])


def test_clock_crossing_rises_through_zero():
    clock = clock_pair(350 * PS, 650 * PS)
    assert rising_zero(TIME, clock, (300 * PS, 800 * PS)) == pytest.approx(350 * PS, abs=0.01 * PS)


def test_swapped_clock_pair_gives_its_other_edge():
    clock = clock_pair(350 * PS, 650 * PS)
    assert rising_zero(TIME, -clock, (300 * PS, 800 * PS)) == pytest.approx(650 * PS, abs=0.01 * PS)


def test_clock_without_a_crossing_fails():
    clock = clock_pair(350 * PS, 650 * PS)
    with pytest.raises(CrossingError):
        rising_zero(TIME, clock, (400 * PS, 600 * PS))


def test_clock_cut_short_fails():
    clock = clock_pair(350 * PS, 650 * PS)
    cut = TIME < 500 * PS
    with pytest.raises(MeasureError, match="not the window"):
        rising_zero(TIME[cut], clock[cut], (300 * PS, 800 * PS))


# ------------------------------------------------------------------------------
# Decision instant
# ------------------------------------------------------------------------------

def test_instant_with_b_moving():
    # clock 49 ps after each B edge, B arriving 55 ps after its pad edge
    edges_b = (2000.3 * PS, 2000.55 * PS)
    clocks = [edge + 49 * PS for edge in edges_b]
    middle = np.mean(edges_b) + 55 * PS
    instant = decision_instant(clocks, middle, (2000 * PS, 2000 * PS), edges_b, 0.1 * PS)
    assert instant == pytest.approx(-6 * PS, abs=1e-4 * PS)


def test_instant_after_the_middle_is_positive():
    edges_b = (2000.3 * PS, 2000.55 * PS)
    clocks = [edge + 58 * PS for edge in edges_b]
    middle = np.mean(edges_b) + 55 * PS
    instant = decision_instant(clocks, middle, (2000 * PS, 2000 * PS), edges_b, 0.1 * PS)
    assert instant == pytest.approx(3 * PS, abs=1e-4 * PS)


def test_instant_with_a_moving_counts_the_threshold():
    # A arrives 57 ps after its pad edge, so B arrives 57 - 2 ps after its own at a
    # threshold of 2 ps, and the clock 49 ps after B decides 6 ps before the middle
    edges_a = (2001.75 * PS, 2001.5 * PS)
    edges_b = (2000 * PS, 2000 * PS)
    middle = np.mean(edges_a) + 57 * PS
    clocks = [2049 * PS, 2049 * PS]
    instant = decision_instant(clocks, middle, edges_a, edges_b, 2 * PS)
    assert instant == pytest.approx(-6 * PS, abs=1e-4 * PS)


def test_instant_with_both_edges_moving_fails():
    with pytest.raises(MeasureError, match="both pad edges moved"):
        decision_instant((2049 * PS, 2049.3 * PS), 2055 * PS, (2000 * PS, 2000.3 * PS),
                         (2000 * PS, 2000.3 * PS), 0.0)


# ------------------------------------------------------------------------------
# Follower delay
# ------------------------------------------------------------------------------

def follower_cycle(delay, swing=0.4, drop=0.9, edge=1.0e-9, period=1.0e-9):
    """Follower output of one cycle, a pure delay and a drop behind its pad."""
    time = np.arange(0.0, 2.2e-9, 0.1 * PS)

    def clock(at):
        rise = np.clip((time - at) / (100 * PS) + 0.5, 0.0, 1.0)
        fall = np.clip((time - at - period / 2) / (100 * PS) + 0.5, 0.0, 1.0)
        return 2.8 - swing / 2 + swing * (rise - fall)
    return time, clock(edge + delay) - drop, edge, period


@pytest.mark.parametrize("delay", [3 * PS, 7.5 * PS])
@pytest.mark.parametrize("swing", [0.2, 0.8])
def test_follower_delay_of_a_known_lag(delay, swing):
    time, output, edge, period = follower_cycle(delay, swing)
    found = follower_delay(time, output, edge, period)
    assert found == pytest.approx(delay, abs=0.02 * PS)


def test_follower_delays_of_unequal_swings_keep_their_order():
    slow = follower_delay(*follower_cycle(6 * PS, 0.2))
    fast = follower_delay(*follower_cycle(2 * PS, 0.8))
    assert slow - fast == pytest.approx(4 * PS, abs=0.05 * PS)
    assert fast - slow == pytest.approx(-4 * PS, abs=0.05 * PS)


def test_follower_that_falls_fails():
    time, output, edge, period = follower_cycle(3 * PS)
    with pytest.raises(MeasureError, match="does not rise"):
        follower_delay(time, 5.0 - output, edge, period)


def test_follower_cut_short_fails():
    time, output, edge, period = follower_cycle(3 * PS)
    keep = time < edge + 200 * PS
    with pytest.raises(MeasureError, match="covers"):
        follower_delay(time[keep], output[keep], edge, period)
