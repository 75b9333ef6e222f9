#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# span.py    Decision span, gain, strobe pulse and noise estimate
# ------------------------------------------------------------------------------
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
from detector_bench import (EDGE, FULL_SWING, GAIN, LATCH, PS, PULSE, SWING,  # noqa: E402
                            figure, hold_dip_min, main, vernier)
from measure import Bisection, MeasureError, run_ngspice  # noqa: E402

# outward search for the 90 % points, 6.4 ps / 2**6 = 0.1 ps
SIDE_REACH = 6.4 * PS
SIDE_STEPS = 6

# threshold runs that serve the gain, and the least pad difference between them
GAIN_REACH = 0.6 * PS
GAIN_SPREAD = 0.5e-3

# noise band and the share of wrong decisions at the span's edges (5 %, one sided)
NOISE_BAND = (1e6, 100e9)
NOISE_POINTS = 20
Z_WRONG = 1.645

NOISE_CONTROL = f"""\
.option sparse

.control
noise v(g2p,g2n) va dec {NOISE_POINTS} {NOISE_BAND[0]:.3g} {NOISE_BAND[1]:.3g}
setplot noise1
let noise_gain = onoise_spectrum[0] / inoise_spectrum[0]
print noise_gain
setplot noise2
print onoise_total
.endc
.end
"""


# ------------------------------------------------------------------------------
# Span
# ------------------------------------------------------------------------------

def full(bench, skew):
    run = bench.run(vernier(skew), label=f"span {skew / PS:+.4f} ps")
    return int(run.swing_ratio() >= FULL_SWING)


def edge(bench, end, run, sense):
    """Skew of the 90 % point on one side; sense is +1 above the threshold.

    Returns (skew, limited), limited when the bracket end is already at full
    swing and the point is known only to lie inside the threshold bracket.
    """
    if run.swing_ratio() >= FULL_SWING:
        return end, True

    far = end + sense * SIDE_REACH
    far_full = full(bench, far)
    if not far_full:
        raise MeasureError(f"swing stays below {FULL_SWING:.0%} at {far / PS:+.3f} ps, "
                           f"{SIDE_REACH / PS:.1f} ps beyond the threshold bracket")
    low, high = sorted((end, far))
    search = Bisection(low, high, int(sense < 0), int(sense > 0), SIDE_STEPS)
    while not search.finished:
        skew = search.propose()
        search.record(skew, full(bench, skew))
    return search.estimate, False


def decision_span(bench, threshold):
    """Skew span (s) between the 90 % points on both sides of the threshold.

    Returns (span, note), where note says when a side is bounded by the
    threshold bracket instead of a search of its own.
    """
    low, low_limited = edge(bench, threshold.search.low, threshold.low, -1)
    high, high_limited = edge(bench, threshold.search.high, threshold.high, +1)
    note = None
    if low_limited and high_limited:
        note = (f"decision_span_ps is below the search resolution: "
                f"the bracket width {threshold.resolution / PS:.4f} ps is printed")
    elif low_limited or high_limited:
        note = "one side of decision_span_ps is bounded by the threshold bracket"
    return high - low, note


# ------------------------------------------------------------------------------
# Gain at the decision instant
# ------------------------------------------------------------------------------

def gain(threshold):
    """Slope of gain2's output at the rising strobe pulse against the held input difference."""
    samples = np.array([run.gain_sample() for run in threshold.near(GAIN_REACH)])
    if len(samples) < 2 or np.ptp(samples[:, 0]) < GAIN_SPREAD:
        raise MeasureError(f"too few threshold runs within {GAIN_REACH / PS:.1f} ps "
                           f"to take the gain")
    return np.polyfit(samples[:, 0], samples[:, 1], 1)[0]


# ------------------------------------------------------------------------------
# Noise estimate
# ------------------------------------------------------------------------------

def noise_deck(bench):
    """Both pads held at VTH through noiseless 50 ohm sources.

    The chain stops at gain2: at equal inputs the regenerative latch and cml2cmos have no
    well-defined operating point, and they add nothing to the noise ahead of the decision.
    """
    return f"""{bench.name} noise
.include {bench.header}
.include {bench.netlist}

vcc     vcc    0      {{vdd}}
vth     vth    0      {{vdd-0.5}}
ibias   vcc    ib     100u
xbias   ib     vbn    vr     vmid   vcc    0      bias
va      sa     0      dc {{vdd-0.5}} ac 1
vb      sb     0      dc {{vdd-0.5}}
rsa     sa     a      50 noisy=0
rsb     sb     b      50 noisy=0

xlvc    a      b      al     bl     vbn    vmid   vcc    0      lvc
xpad    a      b      padal  padbl  vbn    vmid   vcc    0      lvc
xgain1  al     bl     g1p    g1n    vbn    vr     vcc    0      gain1
xgain2  g1p    g1n    g2p    g2n    vbn    vcc    0      gain2
xstrobe bl     al     vth    stp    stn    skp    skn    vbn    vr     vcc    0      strobe
""" + NOISE_CONTROL


def noise_value(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not found:
        raise MeasureError(f"the noise run printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasureError(f"the noise run printed {name} as '{found[-1]}'") from None


def noise_figures(log):
    """Gain, output noise (V rms) and noise-limited span (s) from the noise run's log.

    The span reaches Z_WRONG sigma of the input-referred noise to either side of the
    threshold, turned into skew at the slew rate of the pads.
    """
    gain = noise_value(log, "noise_gain")
    total = noise_value(log, "onoise_total")
    if not gain > 0.0:
        raise MeasureError(f"the noise run printed a gain of {gain:g}")
    referred = total / gain
    return gain, total, 2 * Z_WRONG * referred / (SWING / EDGE)


def noise_span(bench):
    deck = noise_deck(bench)
    start = bench.start_nodesets(deck[:deck.index(NOISE_CONTROL)], "noise_start")
    deck = bench.with_nodesets(deck, start)
    log = run_ngspice(deck, bench.folder, "noise")
    gain, total, span = noise_figures(log)
    bench.note(f"noise  gain {gain:.3f}  output {total * 1e3:.4f} mV rms  "
               f"input {total / gain * 1e3:.4f} mV rms")
    return span


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def measure(bench):
    threshold = bench.threshold(probes=LATCH + PULSE + GAIN)
    figure("threshold_ps", threshold.value / PS)

    span, note = decision_span(bench, threshold)
    if note:
        print(f"# {note}")
    figure("decision_span_ps", span / PS)
    figure("hold_dip_min_v", hold_dip_min(threshold.runs.values()))

    figure("gain_at_decision", gain(threshold), 2)
    rise, fall = threshold.high.pulse(-2)
    figure("pulse_width_ps", (fall - rise) / PS, 1)
    figure("noise_span_est_ps", noise_span(bench) / PS)


if __name__ == "__main__":
    main("span", measure)
