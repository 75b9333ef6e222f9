#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# levels.py    Static levels and device stress of the vernier
# ------------------------------------------------------------------------------
import glob
import os
import re
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from hierarchy import flatten, read_cells  # noqa: E402
from measure import MeasureError, load_wrdata, run_ngspice  # noqa: E402

TOP = "xv s1 s2 rf vth ib d1 d2 d3 clk vcc vddl 0 vernier"
LV_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}

# pad levels below VCC: S1, S2, RF; None leaves the pad open
STATES = {
    "high":  (0.3, 0.3, 0.3),
    "low":   (0.7, 0.7, 0.7),
    "split": (0.3, 0.7, 0.7),
    "swap":  (0.7, 0.3, 0.3),
    "open":  (None, None, None),
    "top":   (0.1, 0.1, 0.1),
    "floor": (0.9, 0.9, 0.9),
}


def deck(pads, analysis, saves=""):
    sources = "\n".join(f"v{name} {name} 0 {{vdd-{level}}}"
                        for name, level in zip(("s1", "s2", "rf"), pads) if level is not None)
    return f"""levels
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/cells/detector.spice
.include {ROOT}/cells/vernier.spice
vcc   vcc  0 {{vdd}}
vddl  vddl 0 {{vddl}}
vth   vth  0 {{vdd-0.5}}
ibias vcc  ib 100u
{sources}
{TOP}
.control
{analysis}
{saves}
.endc
.end
"""


def node_voltages(log):
    values = {}
    for name, value in re.findall(r"^(\S+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE):
        values[name.lower().removeprefix("v(").removesuffix(")")] = float(value)
    return values


def voltage(values, node):
    if node == "0":
        return 0.0
    if node not in values:
        raise MeasureError(f"node {node} missing from the operating point")
    return values[node]


def main():
    run = os.environ["SIGNOFF_DIR"]
    vddl = float(os.environ["SIGNOFF_VDDL"])
    cells = read_cells(glob.glob(os.path.join(ROOT, "cells", "*.spice")))
    hbts = flatten(cells, TOP, {"npn13g2"})
    lvs = flatten(cells, TOP, LV_MODELS)

    # HBT Vce and forward Vbc in every static state
    vce, vbc = {}, {}
    headroom, swing = [], []
    for state, pads in STATES.items():
        log = run_ngspice(deck(pads, "op\nprint all"), run, name=f"levels_{state}")
        values = node_voltages(log)
        for device in hbts:
            collector, base, emitter = (voltage(values, n) for n in device.nodes[:3])
            vce[device.cell] = max(vce.get(device.cell, -9), collector - emitter)
            vbc[device.cell] = max(vbc.get(device.cell, -9), base - collector)
            if device.cell == "gain1" and device.path.endswith(".xq1a"):
                headroom.append(emitter)
            if device.cell == "gain1" and device.path.endswith(".xq3a") and state in ("split", "swap"):
                partner = device.path[:-len("xq3a")] + "xq4a"
                other = next(d for d in hbts if d.path == partner)
                swing.append(abs(collector - voltage(values, other.nodes[0])))
    for cell in sorted(vce):
        print(f"vce_max_{cell}_v = {vce[cell]:.4f}")
        print(f"vbc_fwd_max_{cell}_v = {vbc[cell]:.4f}")
    print(f"vce_max_v = {max(vce.values()):.4f}")
    print(f"vbc_fwd_max_v = {max(vbc.values()):.4f}")
    print(f"gain1_tail_headroom_min_v = {min(headroom):.4f}")
    print(f"gain1_swing_min_v = {min(swing):.4f}")
    print(f"gain1_swing_max_v = {max(swing):.4f}")

    # sg13_lv stress while VDDL comes up after VCC
    nodes = sorted({n for device in lvs for n in device.nodes if n != "0"})
    names = [f"v({n})" for n in nodes]
    worst = 0.0
    for state in ("split", "swap"):
        sweep = f"dc vddl 0 {vddl:.3f} 0.02\nset wr_singlescale\nset wr_vecnames"
        saves = f"wrdata lvramp_{state}.txt {' '.join(names)}"
        run_ngspice(deck(STATES[state], sweep, saves), run, name=f"lvramp_{state}",
                    outputs=[f"lvramp_{state}.txt"])
        _, columns = load_wrdata(os.path.join(run, f"lvramp_{state}.txt"), names, min_points=10)
        for device in lvs:
            terminals = [columns[f"v({n})"] if n != "0" else 0.0 for n in device.nodes]
            for first in range(4):
                for second in range(first + 1, 4):
                    worst = max(worst, float(np.max(np.abs(terminals[first] - terminals[second]))))
    print(f"lv_stress_max_v = {worst:.4f}")
    print(f"lv_stress_allowed_v = {vddl + 0.3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, StopIteration) as fault:
        sys.exit(f"levels.py: {fault}")
