#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# levels.py    Static levels and device stress of one detector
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
from measure.cpu import report_cpu  # noqa: E402

TOP = "xdet a b vth q vbn vr vmid vcc vddl 0 detector"
LV_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}

# ------------------------------------------------------------------------------
# Supply of each cell
# ------------------------------------------------------------------------------
# The detector is placed as its cells, with the instance names of cells/detector.spice
# and each cell on supply nets of its own, so that device paths and node names stay
# those of TOP. Each own supply net hangs on a 0 V source from VCC or VDDL.
SPLIT = "detector_cells"
SPLIT_TOP = "xdet a b vth q vbn vr vmid_pads 0 {supplies} " + SPLIT
CLOCK = "xclk b vth ckp ckn vbn vr vcc_rfclk 0 rfclk"
CONVERTER = "xconv ckp ckn clk vbn vcc_clock_cml2cmos vddl_clock_cml2cmos 0 cml2cmos"
BIAS = "xbias ib vbn vr vmid vcc_bias 0 bias"
OUTSIDE = (("vcc", "rfclk"), ("vcc", "clock_cml2cmos"), ("vddl", "clock_cml2cmos"),
           ("vcc", "bias"))
SUPPLY_PORTS = ("vcc", "vddl")

# detectors of the front end, which share the bias cell, the clock and its converter
DETECTORS = 3
DETECTOR_CELLS = ("lvc", "gain1", "gain2", "strobe", "latch", "cml2cmos")

# current ratings of the kit's resistors (A per m of width)
RATING = {"rsil": 2e-3 / 1e-6, "rppd": 1.2e-3 / 1e-6}
RESISTOR = re.compile(r"^(x\w+)\s.*\b(rsil|rppd)\s+w=([\d.]+)u\s+l=([\d.]+)u", re.IGNORECASE)
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

# pad levels below VCC for A and B; None leaves the pad open
STATES = {
    "high":  (0.3, 0.3),
    "low":   (0.7, 0.7),
    "split": (0.3, 0.7),
    "swap":  (0.7, 0.3),
    "open":  (None, None),
    "top":   (0.1, 0.1),
    "floor": (0.9, 0.9),
}


def split_detector(cells, name="detector"):
    """Subcircuit text of the detector with each cell's supply ports on nets of their own,
    and the (supply, cell) pairs of those nets in port order."""
    detector = cells[name]
    placed = [cell for _, _, cell in detector["instances"]]
    strays = sorted({cell for cell in placed if cell not in cells or placed.count(cell) > 1})
    if strays:
        raise MeasureError(f"the {name} places {', '.join(strays)} other than once as a cell, "
                           f"so its supply cannot be told apart")
    supplies, lines = [], []
    for instance, nodes, cell in detector["instances"]:
        own = []
        for node in nodes:
            if node in SUPPLY_PORTS:
                supplies.append((node, cell))
                node = f"{node}_{cell}"
            own.append(node)
        lines.append(f"{instance} {' '.join(own)} {cell}")
    ports = [port for port in detector["ports"] if port not in SUPPLY_PORTS]
    ports += [f"{supply}_{cell}" for supply, cell in supplies]
    text = f".subckt {SPLIT} {' '.join(ports)}\n" + "\n".join(lines) + f"\n.ends {SPLIT}\n"
    return text, supplies


def split_top(supplies):
    return SPLIT_TOP.format(supplies=" ".join(f"{supply}_{cell}" for supply, cell in supplies))


def supply_sources(supplies):
    """0 V source lines, by figure name, from VCC and VDDL to each cell's own supply net,
    and from the detector's pad bias to VMID."""
    sources = {f"i_{supply}_{cell}": f"v{supply}_{cell} {supply} {supply}_{cell} 0"
               for supply, cell in supplies}
    sources["i_pad_bias"] = "vpad_bias vmid_pads vmid 0"
    return sources


def common_net(node):
    """Net of the whole detector that a cell's own supply or pad bias net stands for."""
    for supply in SUPPLY_PORTS:
        if node.startswith(f"{supply}_"):
            return supply
    return "vmid" if node == "vmid_pads" else node


def same_devices(cells, first, second):
    """True when two instance lines hold the same devices at the same paths, on the same
    nets once each cell's own supply is taken as the common one."""
    leaves = {cell for body in cells.values() for _, _, cell in body["instances"]} - set(cells)

    def devices(line):
        return sorted((device.path, device.model, [common_net(node) for node in device.nodes])
                      for device in flatten(cells, line, leaves))
    return devices(first) == devices(second)


def front_end(currents, vdd):
    """Supply figures (mA, mW) from the 0 V source currents (A) by figure name.

    The detector's pad bias flows from the pads into VMID, where the bias cell's
    current sink takes it in place of current from VCC. The deck holds one detector,
    so the front end's bias current is the measured one less the pad bias of the others.
    """
    detector = sum(currents[f"i_vcc_{cell}"] for cell in DETECTOR_CELLS)
    total = (DETECTORS * detector + currents["i_vcc_rfclk"] + currents["i_vcc_clock_cml2cmos"]
             + currents["i_vcc_bias"] - (DETECTORS - 1) * currents["i_pad_bias"])
    figures = {f"{name}_ma": value * 1e3 for name, value in currents.items()}
    figures["i_vcc_detector_ma"] = detector * 1e3
    figures["i_vcc_front_end_ma"] = total * 1e3
    figures["power_vcc_front_end_mw"] = total * vdd * 1e3
    return figures


def deck(pads, vddl_ramp, stop, names, output, placement):
    # no DC solution from the kit's start values, so VCC ramps from zero in 5 ns (uic)
    # with IBIAS already flowing, the pads follow VCC, and the tail gates on VBN need
    # about 25 ns to charge
    path, top, sources = placement
    pads = "\n".join(f"b{name} {name} 0 v = v(vcc)*(1 - {level}/{{vdd}})"
                     for name, level in zip(("a", "b"), pads) if level is not None)
    # IBIAS comes from the bias cell's own supply, as the whole bench takes it from VCC
    return f"""levels
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {path}
.include {STDCELLS}
vcc   vcc  0 pwl(0 0 5n {{vdd}})
vddl  vddl 0 pwl({vddl_ramp})
bvth  vth  0 v = v(vcc)*(1 - 0.5/{{vdd}})
{sources}
ibias vcc_bias ib pwl(0 0 0.2n 100u)
{BIAS}
{pads}
{top}
{CLOCK}
{CONVERTER}
xload qn q vddl 0 sg13g2_inv_1
xclkload clkn clk vddl 0 sg13g2_inv_1
.option method=gear reltol=1e-4
.control
tran 10p {stop} uic
set wr_singlescale
set wr_vecnames
wrdata {output} {' '.join(names)}
.endc
.end
"""


def voltage(values, node):
    return 0.0 if node == "0" else values[f"v({node})"]


def resistor_sizes(paths):
    """(cell, instance) to (model, w, l) in um, from the cell files."""
    sizes, cell = {}, None
    for path in paths:
        for line in open(path):
            words = line.split()
            if words[:1] == [".subckt"]:
                cell = words[1].lower()
            found = RESISTOR.match(line)
            if found:
                name, model, width, length = found.groups()
                sizes[(cell, name.lower())] = (model.lower(), float(width), float(length))
    return sizes


def resistances(run, kinds):
    """Resistance of each (model, w, l) at this corner, from 1 V across one device."""
    kinds = sorted(kinds)
    lines = [f"v{index} n{index} 0 1\nx{index} n{index} 0 0 {model} w={width}u l={length}u"
             for index, (model, width, length) in enumerate(kinds)]
    names = " ".join(f"i(v{index})" for index in range(len(kinds)))
    deck = f"""resistances
.include {os.environ['SIGNOFF_HEADER']}
{chr(10).join(lines)}
.control
op
print {names}
.endc
.end
"""
    log = run_ngspice(deck, run, name="resistances")
    values = {}
    for index, kind in enumerate(kinds):
        found = re.search(rf"(?m)^i\(v{index}\)\s*=\s*(\S+)", log)
        if not found:
            raise MeasureError(f"the resistance run printed no current for {kind}")
        values[kind] = 1.0 / abs(float(found.group(1)))
    return values


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    paths = glob.glob(os.path.join(ROOT, "cells", "*.spice"))
    cells = read_cells(paths)

    # detector split by cell supply
    text, supplies = split_detector(cells)
    if sorted({cell for _, cell in supplies}) != sorted(DETECTOR_CELLS):
        raise MeasureError(f"the detector's cells are {sorted({c for _, c in supplies})}, "
                           f"not {sorted(DETECTOR_CELLS)}")
    split_path = os.path.join(run, f"{SPLIT}.spice")
    with open(split_path, "w") as split_file:
        split_file.write(text)
    cells = read_cells(paths + [split_path])
    top = split_top(supplies)
    if not same_devices(cells, TOP, top):
        raise MeasureError("the detector placed by cells holds other devices than the detector")
    sources = supply_sources(supplies + list(OUTSIDE))
    placement = (split_path, top, "\n".join(sources.values()))
    currents = list(sources)
    source_currents = [f"i({line.split()[0]})" for line in sources.values()]

    hbts = [d for line in (top, CLOCK, BIAS) for d in flatten(cells, line, {"npn13g2"})]
    lvs = flatten(cells, top, LV_MODELS)
    sizes = resistor_sizes(paths)
    resistors = [d for line in (top, CLOCK, BIAS) for d in flatten(cells, line, set(RATING))]
    ohms = resistances(run, {sizes[(d.cell, d.path.split(".")[-1])] for d in resistors})

    # HBT Vce and forward Vbc in every static state, once VBN has settled
    names = sorted({f"v({n})" for device in hbts + resistors for n in device.nodes[:2] if n != "0"}
                   | {f"v({n})" for device in hbts for n in device.nodes[:3] if n != "0"}
                   | {"v(q)", "v(clk)"})
    vce, vbc = {}, {}
    density, open_outputs = {}, {}
    headroom, swing = [], []
    supply = {}
    for state, pads in STATES.items():
        output = f"levels_{state}.txt"
        probes = names + (source_currents if state == "split" else [])
        run_ngspice(deck(pads, "0 0 5n {vddl}", "35n", probes, output, placement), run,
                    name=f"levels_{state}", outputs=[output])
        _, columns = load_wrdata(os.path.join(run, output), probes, min_points=10)
        values = {name: column[-1] for name, column in columns.items()}
        if state == "split":
            supply = {name: values[probe] for name, probe in zip(currents, source_currents)}
        collectors = {}
        for device in hbts:
            collector, base, emitter = (voltage(values, n) for n in device.nodes[:3])
            vce[device.cell] = max(vce.get(device.cell, -9), collector - emitter)
            vbc[device.cell] = max(vbc.get(device.cell, -9), base - collector)
            collectors[device.path] = collector
            if device.path == "xdet.xgain1.xq1a":
                headroom.append(emitter)
        for device in resistors:
            model, width, length = sizes[(device.cell, device.path.split(".")[-1])]
            across = voltage(values, device.nodes[0]) - voltage(values, device.nodes[1])
            share = abs(across) / ohms[(model, width, length)] / (width * 1e-6) / RATING[model]
            if share > density.get(model, (0.0, ""))[0]:
                density[model] = (share, device.path)
        if state == "open":
            open_outputs = {"q": values["v(q)"], "clk": values["v(clk)"]}
        if state in ("split", "swap"):
            swing.append(abs(collectors["xdet.xgain1.xq3a"] - collectors["xdet.xgain1.xq4a"]))
    for cell in sorted(vce):
        print(f"vce_max_{cell}_v = {vce[cell]:.4f}")
        print(f"vbc_fwd_max_{cell}_v = {vbc[cell]:.4f}")
    print(f"vce_max_v = {max(vce.values()):.4f}")
    print(f"vbc_fwd_max_v = {max(vbc.values()):.4f}")
    for model, (share, path) in sorted(density.items()):
        print(f"{model}_current_of_rating_max = {share:.3f}")
        print(f"# {model} nearest its current rating: {path}")
    for name, value in open_outputs.items():
        rail = min(value, vddl - value)
        print(f"open_{name}_v = {value:.4f}")
        print(f"open_{name}_from_rail_v = {rail:.4f}")
    print(f"gain1_tail_headroom_min_v = {min(headroom):.4f}")
    print(f"gain1_swing_min_v = {min(swing):.4f}")
    print(f"gain1_swing_max_v = {max(swing):.4f}")

    # supply current of each cell, pads split
    for name, value in front_end(supply, vdd).items():
        print(f"{name} = {value:.4f}")

    # sg13_lv stress while VDDL ramps up over 10 ns, after VCC and VBN have settled
    names = sorted({f"v({n})" for device in lvs for n in device.nodes if n != "0"})
    worst = 0.0
    for state in ("split", "swap"):
        output = f"lvramp_{state}.txt"
        run_ngspice(deck(STATES[state], "0 0 30n 0 40n {vddl}", "41n", names, output,
                         placement), run, name=f"lvramp_{state}", outputs=[output])
        _, columns = load_wrdata(os.path.join(run, output), names, min_points=10)
        for device in lvs:
            terminals = [columns[f"v({n})"] if n != "0" else 0.0 for n in device.nodes]
            for first in range(4):
                for second in range(first + 1, 4):
                    worst = max(worst, float(np.max(np.abs(terminals[first] - terminals[second]))))
    print(f"lv_stress_max_v = {worst:.4f}")
    print(f"lv_stress_allowed_v = {vddl + 0.3:.4f}")
    print(f"lv_stress_margin_v = {vddl + 0.3 - worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as fault:
        sys.exit(f"levels.py: {fault}")
    finally:
        report_cpu()
