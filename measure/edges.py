# ------------------------------------------------------------------------------
# edges.py    Threshold crossings, skew, clock-to-Q and swing
# ------------------------------------------------------------------------------

import numpy as np

from .errors import CrossingError, MeasureError

DIRECTIONS = ("rising", "falling", "either")


def _trace(time, signal, name):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise ValueError(f"{name}: time and signal must be 1-D arrays of one length")
    if time.size < 2:
        raise ValueError(f"{name}: at least 2 points are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError(f"{name}: time or signal holds a value that is not finite")
    return time, signal


def _span_text(window):
    if window is None:
        return ""
    return f" between {window[0]:.6e} s and {window[1]:.6e} s"


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossings(time, signal, level, direction="either", window=None,
              required=True, name="signal"):
    """Times (s) at which signal crosses level, by linear interpolation.

    direction is "rising", "falling" or "either". window is an optional
    (start, stop) in seconds, ends included. A sample exactly at the level
    counts as above it. With required set, no crossing raises CrossingError.
    """
    time, signal = _trace(time, signal, name)
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be one of {DIRECTIONS}, not '{direction}'")

    offset = signal - level
    above = offset >= 0.0
    if direction == "rising":
        found = ~above[:-1] & above[1:]
    elif direction == "falling":
        found = above[:-1] & ~above[1:]
    else:
        found = above[:-1] != above[1:]

    # interpolation
    index = np.flatnonzero(found)
    before = offset[index]
    after = offset[index + 1]
    times = time[index] + (time[index + 1] - time[index]) * before / (before - after)

    if window is not None:
        start, stop = window
        times = times[(times >= start) & (times <= stop)]

    if required and times.size == 0:
        kind = "" if direction == "either" else f"{direction} "
        raise CrossingError(f"{name} has no {kind}crossing of {level:g}"
                            f"{_span_text(window)}")
    return times


def nearest_crossing(time, signal, level, near, direction="either", window=None,
                     name="signal"):
    """The crossing of level nearest the instant near (s); the earlier on a tie."""
    times = crossings(time, signal, level, direction, window, True, name)
    return float(times[np.argmin(np.abs(times - near))])


def skew(time, a, b, level, near, direction="rising"):
    """Crossing time of B minus that of A (s), each taken nearest near.

    Positive skew means A leads B. When the skew can approach half a period,
    near must be placed between the two expected edges.
    """
    time_a = nearest_crossing(time, a, level, near, direction, name="A")
    time_b = nearest_crossing(time, b, level, near, direction, name="B")
    return time_b - time_a


# ------------------------------------------------------------------------------
# Latch output
# ------------------------------------------------------------------------------

def value_at(time, signal, instant, name="signal"):
    """signal linearly interpolated at instant (s), which must lie in the run."""
    time, signal = _trace(time, signal, name)
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{name} is read at {instant:.6e} s, outside the run "
                           f"({time[0]:.6e} s to {time[-1]:.6e} s)")
    return float(np.interp(instant, time, signal))


def clock_to_q(time, strobe, qp, qn, level, near, window, direction="either"):
    """Delay (s) from the rising strobe crossing nearest near to the next QP-QN zero.

    direction is that of the QP-QN crossing, "rising" for a change to 1. The output
    crossing must fall within window seconds of the strobe edge, otherwise
    CrossingError is raised.
    """
    edge = nearest_crossing(time, strobe, level, near, "rising", name="strobe")
    difference = np.asarray(qp, dtype=float) - np.asarray(qn, dtype=float)
    output = crossings(time, difference, 0.0, direction, (edge, edge + window),
                       True, "QP-QN")
    return float(output[0] - edge)


def _window(time, signal, window, kind, name):
    """Sample times and values of a trace inside window, ends interpolated."""
    start, stop = window
    if not stop > start:
        raise ValueError(f"{kind} window {window} is empty")
    time, signal = _trace(time, signal, name)
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"{kind} window {start:.6e} s to {stop:.6e} s lies "
                           f"outside the run ({time[0]:.6e} s to {time[-1]:.6e} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return points, np.interp(points, time, signal)


def settled_swing(time, qp, qn, window):
    """Time-weighted mean of |QP-QN| (V) over window = (start, stop) in seconds.

    QP-QN must keep one sign inside the window, else MeasureError is raised.
    """
    difference = np.asarray(qp, dtype=float) - np.asarray(qn, dtype=float)
    points, values = _window(time, difference, window, "settling", "QP-QN")
    if values.min() < 0.0 < values.max():
        raise MeasureError(f"QP-QN changes sign inside the settling window "
                           f"{window[0]:.6e} s to {window[1]:.6e} s, so it has not settled")
    return float(np.trapezoid(np.abs(values), points) / (window[1] - window[0]))


def held_value(time, difference, window, name="QP-QN"):
    """Value of least magnitude (V) of a held difference over window, with its sign.

    The difference must keep one sign inside the window, else MeasureError is
    raised. Between samples it is taken as linear, so the least magnitude lies
    on a sample or at an end.
    """
    points, values = _window(time, difference, window, "hold", name)
    if values.min() < 0.0 < values.max():
        crossing = points[np.flatnonzero(np.diff(np.sign(values)) != 0)[0]]
        raise MeasureError(f"{name} changes sign near {crossing:.6e} s inside the hold "
                           f"window {window[0]:.6e} s to {window[1]:.6e} s")
    return float(values[np.argmin(np.abs(values))])


def least_magnitude(time, difference, window, name="QP-QN"):
    """Least |difference| (V) over window, 0 when the difference changes sign there."""
    _, values = _window(time, difference, window, "dip", name)
    if values.min() < 0.0 < values.max():
        return 0.0
    return float(np.abs(values).min())


def swing_ratio(time, qp, qn, instant, swing):
    """|QP-QN| at instant (s) divided by the settled swing (V)."""
    if not swing > 0.0:
        raise ValueError(f"settled swing must be positive, not {swing}")
    difference = np.asarray(qp, dtype=float) - np.asarray(qn, dtype=float)
    return abs(value_at(time, difference, instant, "QP-QN")) / swing
