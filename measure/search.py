# ------------------------------------------------------------------------------
# search.py    Threshold bisection and worst-case picks
# ------------------------------------------------------------------------------

import math

from .errors import MeasureError, SearchError


def _decision(value, skew):
    if value not in (0, 1):
        raise SearchError(f"decision at {skew:.6e} s must be 0 or 1, not {value!r}")
    return int(value)


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

class Bisection:
    """Bisection over skew with a fixed number of runs after the two bracket ends.

    Every recorded decision is checked against the bracket. A decision that
    would need the threshold outside the current bracket raises SearchError.
    """

    def __init__(self, low, high, decision_low, decision_high, steps):
        if not (math.isfinite(low) and math.isfinite(high) and low < high):
            raise SearchError(f"bracket [{low!r}, {high!r}] must be finite with low < high")
        if int(steps) != steps or steps < 0:
            raise SearchError(f"run count must be a whole number >= 0, not {steps!r}")
        decision_low = _decision(decision_low, low)
        decision_high = _decision(decision_high, high)
        if decision_low == decision_high:
            raise SearchError(f"both bracket ends decide {decision_low} "
                              f"(at {low:.6e} s and {high:.6e} s), so the bracket "
                              f"holds no threshold")

        self.low = float(low)
        self.high = float(high)
        self.decision_low = decision_low
        self.decision_high = decision_high
        self.steps = int(steps)
        self.records = [(self.low, decision_low), (self.high, decision_high)]

    @property
    def taken(self):
        return len(self.records) - 2

    @property
    def finished(self):
        return self.taken >= self.steps

    @property
    def estimate(self):
        return 0.5 * (self.low + self.high)

    @property
    def width(self):
        return self.high - self.low

    def propose(self):
        """Skew (s) for the next run: the midpoint of the bracket."""
        if self.finished:
            raise SearchError(f"all {self.steps} runs are spent")
        return self.estimate

    def record(self, skew, decision):
        """Record the decision of one run at skew (s) and narrow the bracket."""
        if self.finished:
            raise SearchError(f"all {self.steps} runs are spent")
        if not math.isfinite(skew):
            raise SearchError(f"skew {skew!r} is not finite")
        decision = _decision(decision, skew)

        # monotonicity
        if decision == self.decision_low and skew >= self.high:
            raise SearchError(f"decision {decision} at {skew:.6e} s contradicts "
                              f"decision {self.decision_high} at {self.high:.6e} s")
        if decision == self.decision_high and skew <= self.low:
            raise SearchError(f"decision {decision} at {skew:.6e} s contradicts "
                              f"decision {self.decision_low} at {self.low:.6e} s")

        if decision == self.decision_low:
            self.low = max(self.low, float(skew))
        else:
            self.high = min(self.high, float(skew))
        self.records.append((float(skew), decision))


def search_threshold(decide, low, high, steps):
    """Run decide(skew) at both ends and then at steps midpoints.

    decide returns 0 or 1. Returns the finished Bisection, whose estimate is
    the threshold and whose width is the final bracket.
    """
    return _bisect(Bisection(low, high, decide(low), decide(high), steps), decide)


def _bisect(search, decide):
    """Spend the runs of a Bisection on decide at its midpoints; returns the search."""
    while not search.finished:
        skew = search.propose()
        search.record(skew, decide(skew))
    return search


def search_near(decide, center, reach, limit, resolution):
    """Bisection from center +- reach, widened once to center +- limit when needed.

    decide(skew) must rise from 0 to 1 with skew. When both ends of the first
    bracket decide alike, the threshold lies beyond the one end on that side, and
    one run at the limit there opens the bracket again. The runs then halve the
    bracket until it is no wider than resolution. Returns the finished Bisection.
    """
    if not (0 < resolution and 0 < reach <= limit and math.isfinite(limit)):
        raise SearchError(f"need 0 < resolution and 0 < reach <= limit, not "
                          f"{resolution!r}, {reach!r}, {limit!r}")
    low, high = center - reach, center + reach
    decision_low, decision_high = _decision(decide(low), low), _decision(decide(high), high)

    # widen once
    if decision_low == decision_high == 1:
        low, high, decision_high = center - limit, low, 1
        decision_low = decide(low)
    elif decision_low == decision_high == 0:
        low, high, decision_low = high, center + limit, 0
        decision_high = decide(high)

    if (decision_low, decision_high) == (1, 0):
        raise SearchError(f"decision falls with skew, from 1 at {low:.6e} s to 0 at {high:.6e} s")
    steps = max(0, math.ceil(math.log2((high - low) / resolution) - 1e-9))
    return _bisect(Bisection(low, high, decision_low, decision_high, steps), decide)


# ------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------

PICKS = {
    "max": lambda value: value,
    "min": lambda value: -value,
    "abs": abs,
}


def worst(cases, pick="max"):
    """(label, value) of the worst case; cases maps labels to numbers.

    pick is "max", "min" or "abs" (largest magnitude). Ties go to the larger
    value, then to the label that sorts first as text, so the answer never
    depends on the order of the cases. A value that is not finite raises.
    """
    if pick not in PICKS:
        raise ValueError(f"pick must be one of {tuple(PICKS)}, not '{pick}'")
    items = list(cases.items()) if hasattr(cases, "items") else list(cases)
    if not items:
        raise MeasureError("no cases to pick a worst from")
    for label, value in items:
        if not math.isfinite(value):
            raise MeasureError(f"case {label!r} has no finite value ({value!r})")

    # rank, then break ties
    key = PICKS[pick]
    top = max(key(value) for _, value in items)
    tied = [(label, value) for label, value in items if key(value) == top]
    largest = max(value for _, value in tied)
    tied = [(label, value) for label, value in tied if value == largest]
    return min(tied, key=lambda item: str(item[0]))
