# ------------------------------------------------------------------------------
# pulses.py    Middle of a difference pulse and the decision instant
# ------------------------------------------------------------------------------

import numpy as np

from .edges import crossings
from .errors import MeasureError

# grid of the difference of two runs, which ngspice samples at its own steps
GRID_STEP = 0.1e-12

# an edge counts as fixed between two runs when it moves less than this share of the other
FIXED_SHARE = 0.1

# pad edge duration, 0 to 100 %
EDGE_TIME = 100e-12


def _check(time, signal, name):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasureError(f"{name} is not a waveform of at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError(f"{name} holds a value that is not finite")
    if np.any(np.diff(time) <= 0.0):
        raise MeasureError(f"{name}: time does not increase")
    return time, signal


def difference(first, second, window, name="difference"):
    """second minus first on a common grid over window, each given as (time, signal).

    Both runs must cover the whole window.
    """
    start, stop = window
    if not stop > start:
        raise MeasureError(f"{name}: the window {start:.6e} s to {stop:.6e} s is empty")
    grid = np.arange(start, stop, GRID_STEP)
    values = []
    for label, (time, signal) in (("first", first), ("second", second)):
        time, signal = _check(time, signal, f"{name}, {label} run")
        if time[0] > start or time[-1] < stop:
            raise MeasureError(f"{name}: the {label} run covers {time[0]:.6e} s to "
                               f"{time[-1]:.6e} s, not the window {start:.6e} s to {stop:.6e} s")
        values.append(np.interp(grid, time, signal))
    return grid, values[1] - values[0]


def pulse_middle(time, signal, name="pulse"):
    """Midpoint of the half-peak crossings about the peak of a positive pulse.

    The pulse must start and end below half its peak inside the waveform, and its
    negative part must stay smaller than the peak.
    """
    time, signal = _check(time, signal, name)
    peak = int(np.argmax(signal))
    height = signal[peak]
    if height <= 0.0 or -np.min(signal) >= height:
        raise MeasureError(f"{name} is not a positive pulse (peak {height:+.4g}, "
                           f"least {np.min(signal):+.4g})")
    half = 0.5 * height
    below = signal < half
    before = np.flatnonzero(below[:peak])
    after = np.flatnonzero(below[peak:])
    if before.size == 0 or after.size == 0:
        raise MeasureError(f"{name} does not fall below half its peak on both sides "
                           f"of {time[peak]:.6e} s")
    first, last = before[-1], peak + after[0]
    rise = crossings(time[first:first + 2], signal[first:first + 2], half, "rising",
                     name=name)[0]
    fall = crossings(time[last - 1:last + 1], signal[last - 1:last + 1], half, "falling",
                     name=name)[0]
    return 0.5 * (rise + fall)


def rising_zero(time, signal, window, name="clock"):
    """First rising zero crossing of signal inside window."""
    time, signal = _check(time, signal, name)
    if time[0] > window[0] or time[-1] < window[1]:
        raise MeasureError(f"{name} covers {time[0]:.6e} s to {time[-1]:.6e} s, not the "
                           f"window {window[0]:.6e} s to {window[1]:.6e} s")
    return float(crossings(time, signal, 0.0, "rising", window, name=name)[0])


def decision_instant(clocks, middle, edges_a, edges_b, threshold):
    """Decision instant after the held difference's middle, at the threshold (s).

    clocks are the clock crossings of two runs, edges_a and edges_b their pad edges,
    and middle that of their difference pulse at the master's input, all in s.
    threshold is the skew B minus A at the pads where the decision changes.

    Exactly one pad edge may move between the runs, and the pulse marks that edge's
    arrival. The clock follows B, so with B moving the instant is the clock crossing
    less B's arrival. With A moving, B's arrival is taken as A's moved on by the
    threshold, where the two arrive together.
    """
    moved_a = edges_a[1] - edges_a[0]
    moved_b = edges_b[1] - edges_b[0]
    strobe_delay = np.mean([clock - edge for clock, edge in zip(clocks, edges_b)])
    if abs(moved_a) <= FIXED_SHARE * abs(moved_b):
        return float(strobe_delay - (middle - np.mean(edges_b)))
    if abs(moved_b) <= FIXED_SHARE * abs(moved_a):
        return float(strobe_delay - (middle - np.mean(edges_a)) + threshold)
    raise MeasureError(f"both pad edges moved between the runs (A {moved_a:.4g} s, "
                       f"B {moved_b:.4g} s), so the pulse marks neither")


def follower_delay(time, output, edge, period, name="follower"):
    """Rising 50 % crossing of a follower's output after its pad's own, at edge (s).

    The output's 50 % level lies midway between its settled low, an edge time before
    the pad's crossing, and its settled high, an edge time before the falling edge.
    """
    time, output = _check(time, output, f"{name} output")
    low_at, high_at = edge - EDGE_TIME, edge + period / 2 - EDGE_TIME
    if time[0] > low_at or time[-1] < high_at:
        raise MeasureError(f"{name} covers {time[0]:.6e} s to {time[-1]:.6e} s, not the "
                           f"cycle {low_at:.6e} s to {high_at:.6e} s")
    low, high = np.interp([low_at, high_at], time, output)
    if not high > low:
        raise MeasureError(f"{name} output does not rise at {edge:.6e} s "
                           f"({low:.4g} V to {high:.4g} V)")
    rise = crossings(time, output, 0.5 * (low + high), "rising", (low_at, high_at),
                     name=f"{name} output")[0]
    return float(rise - edge)
