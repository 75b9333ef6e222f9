#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# whole_post.py    Count, sampling margins and power of a whole run
# ------------------------------------------------------------------------------
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import MeasureError, crossings, load_wrdata, value_at  # noqa: E402

STEP_PS = 9.9
RF_PERIOD = 990.099e-12
IDLE_TIME = 24e-9
START_TIME = IDLE_TIME + 2.05e-9 + 6 * RF_PERIOD
RESET_TIME = IDLE_TIME + 4.1e-9
NAMES = ["v(clk)", "v(d1)", "v(d2)", "v(done)"] + [f"v(n{k})" for k in range(7)] + ["v(pol)", "v(err)"]


def log_values(text, pattern):
    found = re.findall(rf"^({pattern})\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    return {name: float(value) for name, value in found}


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    skew_ps = float(os.environ["SIGNOFF_SKEW_PS"])
    half = vddl / 2

    # count read at DONE's rising edge
    time, wave = load_wrdata(os.path.join(run, "whole.txt"), NAMES, min_points=1000)
    done = crossings(time, wave["v(done)"], half, "rising", window=(START_TIME, time[-1]),
                     name="DONE")[0]
    count = sum(1 << k for k in range(7) if value_at(time, wave[f"v(n{k})"], done) > half)
    print(f"n_count = {count}")
    print(f"count_error = {count - skew_ps / STEP_PS:.3f}")

    # D1 and D2 changes against CLK's rising edge, and how long each value holds; the run
    # ends before a beat's out-phase rise, so the window's ends bound the first and last hold
    clock = crossings(time, wave["v(clk)"], half, "rising", name="CLK")
    window = (RESET_TIME, time[-1])
    fractions, holds = [], []
    for beat in ("v(d1)", "v(d2)"):
        changes = crossings(time, wave[beat], half, "either", window=window, name=beat)
        for change in changes:
            before = clock[clock < change]
            if before.size == 0:
                raise MeasureError(f"{beat} changes at {change:.4e} s before any CLK edge")
            fractions.append((change - before[-1]) / RF_PERIOD)
        holds.append(np.diff(np.concatenate(([window[0]], changes, [window[1]]))).min())
        print(f"{beat[2:4]}_changes = {changes.size}")
    print(f"d_edge_min_frac = {min(fractions):.3f}")
    print(f"d_edge_max_frac = {max(fractions):.3f}")
    print(f"hold_min_ps = {min(holds) * 1e12:.1f}")

    # device stress and power from the run's measures
    text = open(os.path.join(run, "run.log")).read()
    stress = log_values(text, r"vce_\d+")
    if not stress:
        raise MeasureError("run.log holds no vce measures")
    print(f"vce_max_v = {max(stress.values()):.4f}")
    supply = log_values(text, r"i_vcc|i_vddl")
    if set(supply) != {"i_vcc", "i_vddl"}:
        raise MeasureError("run.log lacks the supply current measures")
    logic_file = os.path.join("build", "logic", "power_mw.txt")
    logic = log_values(open(logic_file).read(), r"logic_power_mw")
    if "logic_power_mw" not in logic:
        raise MeasureError(f"{logic_file} holds no logic_power_mw")
    power_vcc = -supply["i_vcc"] * vdd * 1e3
    power_vddl = -supply["i_vddl"] * vddl * 1e3
    print(f"power_vcc_mw = {power_vcc:.2f}")
    print(f"power_vddl_mw = {power_vddl:.2f}")
    print(f"power_logic_est_mw = {logic['logic_power_mw']:.2f}")
    print(f"power_mw = {power_vcc + power_vddl + logic['logic_power_mw']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as fault:
        sys.exit(f"whole_post.py: {fault}")
