#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# whole_post.py    Count, sampling margins, stress and power of a whole run
# ------------------------------------------------------------------------------
import os
import re
import sys
from collections import namedtuple

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import MeasureError, crossings, load_rawfile, load_wrdata, value_at  # noqa: E402

STEP_PS = 9.9
RF_PERIOD = 990.099e-12
NAMES = ["v(clk)", "v(d1)", "v(d2)", "v(done)"] + [f"v(n{k})" for k in range(7)] + ["v(pol)", "v(err)"]
BEATS = ("v(d1)", "v(d2)")

# written by the deck's measures
TIMES = ("t_start", "t_reset")
LOGIC_FILE = os.path.join("build", "logic", "power_mw.txt")

# saved by the deck, listed by benches/hbt_nodes.py in the map that whole.py names
STRESS_FILE = "stress.raw"
MAP_VARIABLE = "HBT_MAP"

Terminals = namedtuple("Terminals", "path collector base emitter")


def log_values(text, pattern):
    found = re.findall(rf"^({pattern})\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    return {name: float(value) for name, value in found}


def required(text, names, source):
    """Values of every name in text; a missing one raises MeasureError."""
    values = log_values(text, "|".join(names))
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{source} has no {', '.join(missing)}")
    return values


# ------------------------------------------------------------------------------
# Result at DONE
# ------------------------------------------------------------------------------

def result_at_done(time, wave, half, start):
    """Instant of the first DONE rise after start, with N, POL and ERR read there."""
    done = crossings(time, wave["v(done)"], half, "rising", window=(start, time[-1]),
                     name="DONE")[0]

    def level(name):
        return int(value_at(time, wave[name], done, name) > half)

    count = sum(level(f"v(n{bit})") << bit for bit in range(7))
    return done, count, level("v(pol)"), level("v(err)")


def result_block(count, polarity, error):
    """Comment lines that show the result to a reader of the log."""
    interval = f"{count * STEP_PS:.2f} ps" if not error else "none, N is not valid"
    return [
        "# " + "-" * 60,
        "# Result at DONE",
        f"#   N          {count}",
        f"#   interval   {interval}",
        f"#   POL        {polarity}",
        f"#   ERR        {error}",
        "# " + "-" * 60,
    ]


# ------------------------------------------------------------------------------
# Beat timing
# ------------------------------------------------------------------------------

def beat_changes(time, wave, half, window):
    """Crossing times of each beat inside window, keyed by beat."""
    return {beat: crossings(time, wave[beat], half, "either", window=window, name=beat)
            for beat in BEATS}


def clock_fractions(changes, clock):
    """Distance of each change from the last rising CLK edge before it, in RF periods."""
    fractions = []
    for change in changes:
        before = clock[clock < change]
        if before.size == 0:
            raise MeasureError(f"a beat changes at {change:.4e} s before any CLK edge")
        fractions.append((change - before[-1]) / RF_PERIOD)
    return fractions


def shortest_hold(changes, window):
    """Shortest time a beat value holds, over every beat.

    The run ends before a beat's out-phase rise, so the window's ends bound
    the first and last hold of each beat.
    """
    holds = [np.diff(np.concatenate(([window[0]], times, [window[1]]))).min()
             for times in changes.values()]
    return float(min(holds))


# ------------------------------------------------------------------------------
# Device stress
# ------------------------------------------------------------------------------

def read_map(text, source):
    """Path and terminal nodes of each device, in index order."""
    devices = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if len(fields) != 5 or fields[0] != str(len(devices)):
            raise MeasureError(f"{source} line {number} is not "
                               f"'{len(devices)} device collector base emitter'")
        devices.append(Terminals(*fields[1:]))
    if not devices:
        raise MeasureError(f"{source} lists no device")
    return devices


def saved_nodes(devices):
    return sorted({node for device in devices for node in device[1:] if node != "0"})


def largest_stress(devices, columns):
    """Largest Vce and forward Vbc over the run, each as (value, device path)."""

    def voltage(node):
        return 0.0 if node == "0" else columns[f"v({node})"]

    largest = {}
    for name, plus, minus in (("vce", "collector", "emitter"), ("vbc_fwd", "base", "collector")):
        values = [np.max(voltage(getattr(device, plus)) - voltage(getattr(device, minus)))
                  for device in devices]
        index = int(np.argmax(values))
        largest[name] = (float(values[index]), devices[index].path)
    return largest


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    skew_ps = float(os.environ["SIGNOFF_SKEW_PS"])
    half = vddl / 2
    with open(os.path.join(run, "run.log")) as log:
        text = log.read()
    times = required(text, TIMES, "run.log")

    # count read at DONE's rising edge
    time, wave = load_wrdata(os.path.join(run, "whole.txt"), NAMES, min_points=1000)
    _, count, polarity, error = result_at_done(time, wave, half, times["t_start"])
    block = result_block(count, polarity, error)
    if error:
        print("\n".join(block), flush=True)
        raise MeasureError(f"ERR is set at DONE, so N = {count} is no count")
    print(f"n_count = {count}")
    print(f"count_error = {count - skew_ps / STEP_PS:.3f}")
    print(f"pol = {polarity}")

    # D1 and D2 changes against CLK's rising edge, and how long each value holds
    clock = crossings(time, wave["v(clk)"], half, "rising", name="CLK")
    window = (times["t_reset"], time[-1])
    changes = beat_changes(time, wave, half, window)
    fractions = [fraction for beat in BEATS for fraction in clock_fractions(changes[beat], clock)]
    for beat in BEATS:
        print(f"{beat[2:4]}_changes = {changes[beat].size}")
    print(f"d_edge_min_frac = {min(fractions):.3f}")
    print(f"d_edge_max_frac = {max(fractions):.3f}")
    print(f"hold_min_ps = {shortest_hold(changes, window) * 1e12:.1f}")

    # device stress over the run
    map_path = os.environ.get(MAP_VARIABLE)
    if not map_path:
        raise MeasureError(f"environment variable {MAP_VARIABLE} names no map file")
    with open(map_path) as map_file:
        devices = read_map(map_file.read(), map_path)
    _, columns = load_rawfile(os.path.join(run, STRESS_FILE),
                              [f"v({node})" for node in saved_nodes(devices)], min_points=1000)
    stress = largest_stress(devices, columns)
    print(f"vce_max_v = {stress['vce'][0]:.4f}")
    print(f"vbc_fwd_max_v = {stress['vbc_fwd'][0]:.4f}")
    print(f"# largest Vce at          {stress['vce'][1]}")
    print(f"# largest forward Vbc at  {stress['vbc_fwd'][1]}")

    # power from the run's measures
    supply = required(text, ("i_vcc", "i_vddl"), "run.log")
    with open(LOGIC_FILE) as logic_file:
        logic = required(logic_file.read(), ("logic_power_mw",), LOGIC_FILE)
    power_vcc = -supply["i_vcc"] * vdd * 1e3
    power_vddl = -supply["i_vddl"] * vddl * 1e3
    print(f"power_vcc_mw = {power_vcc:.2f}")
    print(f"power_vddl_mw = {power_vddl:.2f}")
    print(f"power_logic_est_mw = {logic['logic_power_mw']:.2f}")
    print(f"power_mw = {power_vcc + power_vddl + logic['logic_power_mw']:.2f}")
    print("\n".join(block))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as fault:
        sys.exit(f"whole_post.py: {fault}")
