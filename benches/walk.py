#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# walk.py    Threshold walk and decision instant of the detector
# ------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
from detector_bench import (GAIN, LATCH, PS, PULSE, SWING, MeasureError,  # noqa: E402
                            figure, main, vernier)
from measure.pulses import (decision_instant, difference, follower_delay,  # noqa: E402
                            pulse_middle, rising_zero)

# swings (V) searched after the nominal one, in this order
SEARCHES = (("a", 0.8), ("a", 0.2), ("b", 0.8), ("b", 0.2))

# widest bracket about a predicted threshold, and the resolution, which leaves the 10 ps
# shift and a decision instant within 2 ps resolved to 0.1 ps or better
LIMIT = 24 * PS
RESOLUTION = 0.2 * PS

# With linear edges of one duration, a decision taken a time e after the crossing of
# B sees A-B = 0 at a skew of e * (swing_b / swing_a - 1). Between the swings 200 mV
# and 800 mV of one input, with the other at 400 mV, that skew moves by 1.5 e.
WALK_FACTOR = 1.5

# master clock pair, named by the detector's hierarchy or flat as extracted
CLOCK = ("v(xdet.xlatch.ckpl)", "v(xdet.xlatch.ckpn)")
CLOCK_EXTRACTED = ("v(xdet.xlatch_ckpl)", "v(xdet.xlatch_ckpn)")

# A's follower output, a net of the detector in both
FOLLOWER = "v(xdet.al)"

# skews of the two instant runs above the threshold, and the pulse window about the
# last strobing edge, which ends before the falling pad edges
# Both runs sit just above the search's upper end, so both decide 1 and the master's
# kickback after the decision is nearly alike. Further up, the middle moves with the
# runs' distance from the threshold: on the schematic at tt, the instant came out
# 1.5 ps later from runs 1 ps and 1.5 ps above it than from runs 0.25 ps and 0.5 ps
# above it.
INSTANT_OFFSET = 0.25 * PS
INSTANT_SPACING = 0.25 * PS
BEFORE_STROBE = 250 * PS
AFTER_STROBE = 400 * PS


def shift_factor(pin, swing):
    """Threshold shift per second of decision instant error for one input's swing."""
    return SWING / swing - 1 if pin == "a" else swing / SWING - 1


def predicted(thresholds, pin, swing):
    """Threshold that the searches so far predict for one input's swing.

    The decision instant error comes from the latest search of the same input, else
    of the other input, else it is taken as zero.
    """
    nominal = thresholds["a", SWING]
    found = [(key, value) for key, value in thresholds.items() if key != ("a", SWING)]
    same = [(key, value) for key, value in found if key[0] == pin]
    if not (same or found):
        return nominal
    (last_pin, last_swing), value = (same or found)[-1]
    error = (value - nominal) / shift_factor(last_pin, last_swing)
    return nominal + error * shift_factor(pin, swing)


def instant_skews(estimate):
    """Source skews of the two instant runs, both on one side of zero.

    The deck moves B for a skew above zero and A below it, and the pulse of the
    two runs' difference must come from one edge alone.
    """
    low = estimate + INSTANT_OFFSET
    if low < 0.0 < low + INSTANT_SPACING:
        low = 0.0
    return low, low + INSTANT_SPACING


def walk_figures(thresholds, delays):
    """Shifts and the two terms of A's shift (s).

    thresholds are keyed by (input, swing), the nominal one by ("a", SWING), and
    delays, A's follower delay, by A's swing. A's shift is 1.5 times the decision
    instant plus the A path's own delay change, which the follower's delays give, so
    the instant is what remains. The instants are positive when the decision comes
    after the window's middle.
    """
    values = thresholds.values()
    shift_a = thresholds["a", 0.2] - thresholds["a", 0.8]
    shift_b = thresholds["b", 0.8] - thresholds["b", 0.2]
    a_path = delays[0.2] - delays[0.8]
    return {
        "threshold_shift": max(values) - min(values),
        "threshold_shift_a": abs(shift_a),
        "threshold_shift_b": abs(shift_b),
        "decision_instant": (shift_a - a_path) / WALK_FACTOR,
        "a_path": a_path,
        "decision_instant_inferred": shift_a / WALK_FACTOR,
        "decision_instant_inferred_b": shift_b / WALK_FACTOR,
    }


def search_delay(found):
    """A's follower delay in the last cycle, mean of the two runs that bracket a threshold."""
    return sum(follower_delay(run.time, run.waves[FOLLOWER], run.edges_a[-1], run.period,
                              name="A follower")
               for run in (found.low, found.high)) / 2


# ------------------------------------------------------------------------------
# Clock crossing
# ------------------------------------------------------------------------------

def measure_crossing(bench, nominal):
    """Master clock crossing after the middle of the held difference at its input (s).

    The master keeps tracking after this crossing, while its clock follower slews the
    far side of the clock pair down, so the crossing leads the instant that the walk
    shows (by 4 to 11 ps on the extracted detector over the corners), and is printed
    beside it.
    """
    clock = CLOCK_EXTRACTED if bench.extracted else CLOCK
    runs = [bench.run(vernier(skew), probes=LATCH + PULSE + GAIN + clock,
                      label=f"instant {skew / PS:+.4f} ps")
            for skew in instant_skews(nominal.search.estimate)]
    if [run.decision() for run in runs] != [1, 1]:
        raise MeasureError(f"the instant runs decided {[run.decision() for run in runs]}, "
                           f"not 1 and 1")

    strobe = runs[0].strobes[-1]
    window = (strobe - BEFORE_STROBE, strobe + AFTER_STROBE)
    held = [(run.time, run.waves[GAIN[0]] - run.waves[GAIN[1]]) for run in runs]
    time, pulse = difference(*held, window, name="G2P-G2N")
    middle = pulse_middle(time, pulse, name="G2P-G2N difference")
    clocks = [rising_zero(run.time, run.waves[clock[0]] - run.waves[clock[1]],
                          (run.strobes[-1], run.strobes[-1] + run.period / 2),
                          name="CKPL-CKPN")
              for run in runs]
    return decision_instant(clocks, middle, [run.edges_a[-1] for run in runs],
                            [run.strobes[-1] for run in runs], nominal.value)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def measure(bench):
    nominal = bench.threshold(resolution=RESOLUTION, label="A 400 mV",
                              probes=LATCH + PULSE + (FOLLOWER,))
    thresholds = {("a", SWING): nominal.value}
    figure("threshold_400mv_ps", nominal.value / PS)
    figure("a_follower_delay_400mv_ps", search_delay(nominal) / PS)
    figure("clock_crossing_ps", measure_crossing(bench, nominal) / PS)

    delays = {}
    for pin, swing in SEARCHES:
        probes = {"probes": LATCH + PULSE + (FOLLOWER,)} if pin == "a" else {}
        found = bench.threshold(predicted(thresholds, pin, swing), limit=LIMIT,
                                resolution=RESOLUTION,
                                label=f"{pin.upper()} {swing * 1e3:.0f} mV",
                                **{f"swing_{pin}": swing}, **probes)
        thresholds[pin, swing] = found.value
        suffix = "" if pin == "a" else "_b"
        figure(f"threshold_{swing * 1e3:.0f}mv{suffix}_ps", found.value / PS)
        if pin == "a":
            delays[swing] = search_delay(found)
            figure(f"a_follower_delay_{swing * 1e3:.0f}mv_ps", delays[swing] / PS)

    for name, value in walk_figures(thresholds, delays).items():
        figure(f"{name}_ps", value / PS)


if __name__ == "__main__":
    main("walk", measure)
