#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tables.py    Datasheet tables from a sign-off run folder
# ------------------------------------------------------------------------------
"""Print the datasheet's tables of figures and model parameters at every corner, in Markdown.

Usage: python3 doc/tables.py RUN_FOLDER  (the spec folder of signoff run or sim)
"""
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")

# label, bench, figure, digits
FIGURES = (
    ("Threshold, nominal (ps)",                               "threshold", "threshold_ps",                4),
    ("Decision span (ps)",                                    "span",      "decision_span_ps",            4),
    ("Noise-limited span, estimate from .noise (ps)",         "span",      "noise_span_est_ps",           4),
    ("Gain at the decision instant (V/V)",                    "span",      "gain_at_decision",            2),
    ("Strobe pulse width (ps)",                               "span",      "pulse_width_ps",              1),
    ("Least abs(QP-QN) over a held cycle (V)",                "span",      "hold_dip_min_v",              4),
    ("Clock-to-Q, largest of four cases (ps)",                "clkq",      "clock_to_q_ps",               2),
    ("Decision instant after the window's middle (ps)",       "walk",      "decision_instant_ps",         2),
    ("A path's own delay change, 200 to 800 mV (ps)",         "walk",      "a_path_ps",                   2),
    ("Threshold shift with A's swing, 200 to 800 mV (ps)",    "walk",      "threshold_shift_a_ps",        2),
    ("Threshold shift with B's swing, 200 to 800 mV (ps)",    "walk",      "threshold_shift_b_ps",        2),
    ("Threshold shift, all five searches (ps, stretch)",      "walk",      "threshold_shift_ps",          2),
    ("Master clock crossing after the window's middle (ps)",  "walk",      "clock_crossing_ps",           2),
    ("Wrong decisions at 1.5 GHz (stretch)",                  "speed",     "wrong_decisions",             0),
    ("Count N at 200 ps",                                     "whole",     "n_count",                     0),
    ("Count error at 200 ps (counts)",                        "whole",     "count_error",                 3),
    ("D1, D2 change after CLK rise, least (period)",          "whole",     "d_edge_min_frac",             3),
    ("D1, D2 change after CLK rise, most (period)",           "whole",     "d_edge_max_frac",             3),
    ("Largest Vce over the run (V)",                          "whole",     "vce_max_v",                   4),
    ("Largest forward Vbc over the run (V)",                  "whole",     "vbc_fwd_max_v",               4),
    ("Power of VCC (mW)",                                     "whole",     "power_vcc_mw",                2),
    ("Power of VDDL (mW)",                                    "whole",     "power_vddl_mw",               2),
    ("Power with the logic's estimate (mW)",                  "whole",     "power_mw",                    2),
    ("Largest Vce, static pad states (V)",                    "levels",    "vce_max_v",                   4),
    ("sg13_lv stress margin while VDDL ramps (V)",            "levels",    "lv_stress_margin_v",          4),
    ("Model threshold (ps)",                                  "model",     "threshold_model_ps",          4),
    ("Model threshold minus extracted (ps)",                  "model",     "threshold_error_ps",          4),
    ("INL of the model, 0 to 900 ps (counts)",                "model",     "inl_counts",                  3),
)

# supply current of each cell from the levels bench's operating point: label, name
CURRENTS = (
    ("lvc",                          "i_vcc_lvc_ma"),
    ("gain1",                        "i_vcc_gain1_ma"),
    ("gain2",                        "i_vcc_gain2_ma"),
    ("strobe",                       "i_vcc_strobe_ma"),
    ("latch",                        "i_vcc_latch_ma"),
    ("cml2cmos",                     "i_vcc_cml2cmos_ma"),
    ("detector",                     "i_vcc_detector_ma"),
    ("rfclk",                        "i_vcc_rfclk_ma"),
    ("cml2cmos of the clock",        "i_vcc_clock_cml2cmos_ma"),
    ("bias",                         "i_vcc_bias_ma"),
    ("front end, three detectors",   "i_vcc_front_end_ma"),
)

# fitted model parameters: label, name, digits
PARAMETERS = (
    ("A path delay (ps)",                      "param_delay_a_ps",       2),
    ("B path delay (ps)",                      "param_delay_b_ps",       2),
    ("decision instant after B (ps)",          "param_strobe_ps",        2),
    ("gain, pads to latch input (V/V)",        "param_gain",             2),
    ("offset at the pads (mV)",                "param_offset_v",         3),
    ("latch input swing (V)",                  "param_swing_v",          3),
    ("latch offset (mV)",                      "param_latch_offset_v",   3),
    ("latch hysteresis (mV)",                  "param_hysteresis_v",     3),
    ("regeneration time constant (ps)",        "param_tau_ps",           2),
    ("B to Q, full input (ps)",                "param_clkq_ps",          1),
    ("RF fall to CLK rise (ps)",               "param_clock_ps",         1),
    ("timing noise, estimate from .noise (ps)", "param_noise_ps_est",    4),
)

LINE = re.compile(r"^(\w+) = (\S+)$")


def figures(folder):
    """Printed figures of every run folder, keyed by (bench, corner)."""
    found = {}
    for log in Path(folder).glob("*/*/command.log"):
        bench, run = log.parent.parent.name, log.parent.name
        corner = next((name for name in CORNERS if run == name or run.startswith(name + "_skew_ps_200")),
                      None)
        if corner is None:
            continue
        values = found.setdefault((bench, corner), {})
        for line in log.read_text().splitlines():
            match = LINE.match(line.strip())
            if match:
                values[match[1]] = float(match[2])
    return found


def main(folder):
    found = figures(folder)
    missing = []

    def row(label, bench, name, digits, scale=1.0):
        cells = []
        for corner in CORNERS:
            value = found.get((bench, corner), {}).get(name)
            if value is None:
                missing.append(f"{bench}.{name} at {corner}")
                cells.append("")
            else:
                cells.append(f"{value * scale:.{digits}f}")
        return f"| {label} | " + " | ".join(cells) + " |"

    print("| Figure | " + " | ".join(CORNERS) + " | Bench |")
    print("|---|" + "---|" * len(CORNERS) + "---|")
    for label, bench, name, digits in FIGURES:
        print(row(label, bench, name, digits) + f" {bench} |")

    print()
    print("| VCC current (mA) | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for label, name in CURRENTS:
        print(row(label, "levels", name, 2))

    print()
    print("| Parameter | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for label, name, digits in PARAMETERS:
        print(row(label, "model", name, digits, 1e3 if name.endswith("_v") and "mV" in label else 1.0))
    if missing:
        sys.exit("missing: " + ", ".join(missing))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip())
    main(sys.argv[1])
