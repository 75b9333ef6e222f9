# ------------------------------------------------------------------------------
# test_measure_search.py    Threshold bisection and worst-case picks
# ------------------------------------------------------------------------------

import itertools
import math

import pytest

from measure import Bisection, MeasureError, SearchError, search_near, search_threshold, worst

PS = 1e-12
THRESHOLD = 3.21 * PS


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sense", [1, -1])
def test_bisection_finds_threshold(sense):
    runs = []

    def decide(value):
        runs.append(value)
        return int(sense * (value - THRESHOLD) > 0)

    search = search_threshold(decide, -20 * PS, 20 * PS, 14)
    assert len(runs) == 16
    assert search.width == pytest.approx(40 * PS / 2**14, rel=1e-9, abs=0)
    assert search.width < 0.01 * PS
    assert abs(search.estimate - THRESHOLD) <= search.width / 2


def test_equal_end_decisions_raise():
    with pytest.raises(SearchError, match="holds no threshold"):
        search_threshold(lambda value: 1, -20 * PS, 20 * PS, 10)


@pytest.mark.parametrize("low, high", [(5 * PS, -5 * PS), (1 * PS, 1 * PS), (0.0, math.inf)])
def test_bad_bracket_raises(low, high):
    with pytest.raises(SearchError, match="bracket"):
        Bisection(low, high, 0, 1, 4)


def test_contradicting_decision_raises():
    search = Bisection(-20 * PS, 20 * PS, 0, 1, 6)
    search.record(search.propose(), 1)
    with pytest.raises(SearchError, match="contradicts"):
        search.record(-25 * PS, 1)
    with pytest.raises(SearchError, match="contradicts"):
        search.record(0.0, 0)
    search.record(-10 * PS, 0)
    assert (search.low, search.high) == (-10 * PS, 0.0)


@pytest.mark.parametrize("decision", [None, 0.5, 2, math.nan, "1"])
def test_bad_decision_raises(decision):
    search = Bisection(-20 * PS, 20 * PS, 0, 1, 4)
    with pytest.raises(SearchError, match="must be 0 or 1"):
        search.record(search.propose(), decision)


def test_run_count_is_fixed():
    search = Bisection(-20 * PS, 20 * PS, 0, 1, 2)
    search.record(search.propose(), 0)
    search.record(search.propose(), 0)
    assert search.finished
    with pytest.raises(SearchError, match="spent"):
        search.propose()


# ------------------------------------------------------------------------------
# Search about a center
# ------------------------------------------------------------------------------

def counted(threshold):
    runs = []

    def decide(value):
        runs.append(value)
        return int(value > threshold)
    return decide, runs


@pytest.mark.parametrize("threshold, count, width", [
    (+1.37 * PS, 2 + 6, 6.4 * PS / 2**6),
    (-2.95 * PS, 2 + 6, 6.4 * PS / 2**6),
    (-7.30 * PS, 3 + 7, 12.8 * PS / 2**7),
    (+11.2 * PS, 3 + 7, 12.8 * PS / 2**7),
])
def test_search_near_finds_threshold(threshold, count, width):
    decide, runs = counted(threshold)
    search = search_near(decide, 0.0, 3.2 * PS, 16 * PS, 0.1 * PS)
    assert len(runs) == count
    assert search.width == pytest.approx(width, rel=1e-9)
    assert search.width <= 0.1 * PS
    assert abs(search.estimate - threshold) <= search.width / 2


def test_search_near_keeps_its_center():
    decide, runs = counted(21.05 * PS)
    search = search_near(decide, 20 * PS, 2 * PS, 24 * PS, 0.1 * PS)
    assert runs[:2] == [18 * PS, 22 * PS]
    assert abs(search.estimate - 21.05 * PS) <= 0.05 * PS


@pytest.mark.parametrize("threshold", [-16.5 * PS, +17 * PS])
def test_search_near_beyond_limit_raises(threshold):
    decide, _ = counted(threshold)
    with pytest.raises(SearchError, match="holds no threshold"):
        search_near(decide, 0.0, 3.2 * PS, 16 * PS, 0.1 * PS)


def test_search_near_falling_decision_raises():
    with pytest.raises(SearchError, match="falls with skew"):
        search_near(lambda value: int(value < 0.0), 0.0, 3.2 * PS, 16 * PS, 0.1 * PS)


@pytest.mark.parametrize("reach, limit, resolution", [
    (3.2 * PS, 1.0 * PS, 0.1 * PS), (0.0, 16 * PS, 0.1 * PS), (3.2 * PS, 16 * PS, 0.0),
    (3.2 * PS, math.inf, 0.1 * PS),
])
def test_search_near_bad_settings_raise(reach, limit, resolution):
    with pytest.raises(SearchError, match="need"):
        search_near(lambda value: int(value > 0.0), 0.0, reach, limit, resolution)


# ------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------

CLOCK_TO_Q = {"tt": 310 * PS, "ss_hot": 355 * PS, "ss_cold": 341 * PS, "ff_cold": 290 * PS}


@pytest.mark.parametrize("order", list(itertools.permutations(CLOCK_TO_Q)))
def test_worst_in_every_order(order):
    cases = {label: CLOCK_TO_Q[label] for label in order}
    assert worst(cases) == ("ss_hot", 355 * PS)
    assert worst(cases, "min") == ("ff_cold", 290 * PS)
    assert worst(list(cases.items())) == ("ss_hot", 355 * PS)


@pytest.mark.parametrize("order", [(-7.5, 6.0), (6.0, -7.5)])
def test_worst_magnitude_keeps_sign(order):
    cases = dict(zip(("first", "second"), order))
    label, value = worst(cases, "abs")
    assert value == -7.5
    assert cases[label] == -7.5


@pytest.mark.parametrize("order", [(-5.0, 5.0), (5.0, -5.0)])
def test_worst_tie_does_not_depend_on_order(order):
    cases = dict(zip(("first", "second"), order))
    assert worst(cases, "abs")[1] == 5.0


@pytest.mark.parametrize("position", range(3))
def test_worst_rejects_nan_anywhere(position):
    values = [1.0, 2.0]
    values.insert(position, math.nan)
    with pytest.raises(MeasureError, match="no finite value"):
        worst(dict(enumerate(values)))


def test_worst_of_nothing_raises():
    with pytest.raises(MeasureError, match="no cases"):
        worst({})
