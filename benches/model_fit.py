#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_fit.py    Block runs and parameters of the detector model
# ------------------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from detector_bench import (EDGE, LEAD, PERIOD, PS, READ_DELAY, SWING, Bench,  # noqa: E402
                            clock, corners, run_retried, stop_time)
from measure import (MeasureError, crossings, held_value, nearest_crossing,  # noqa: E402
                     run_ngspice, value_at)

PARAMETERS = ("delay_a_ps", "delay_b_ps", "strobe_ps", "gain", "offset_v", "swing_v",
              "latch_offset_v", "hysteresis_v", "tau_ps", "clkq_ps", "noise_ps", "clock_ps")

CELLS = ("bias", "lvc", "gain1", "gain2", "strobe", "latch", "cml2cmos", "rfclk", "detector")

SLEW = SWING / EDGE
EDGE_PS = EDGE / PS

# Block runs are short, so they keep 1 ps steps, with the stop off that grid.
MAX_STEP = 1 * PS
OFF_GRID = 0.37 * MAX_STEP

# ------------------------------------------------------------------------------
# Extracted wiring
# ------------------------------------------------------------------------------
# The block decks keep the detector's instance names, so a net of the drawn detector
# has the node name below in every deck that holds it. Supply and bias nets are held
# by sources and are left out, and so is the clock path, which is not drawn.
WIRING = (
    # extracted net      deck node
    ("A",                "a"),
    ("B",                "b"),
    ("al",               "al"),
    ("bl",               "bl"),
    ("g1p",              "g1p"),
    ("g1n",              "g1n"),
    ("g2p",              "g2p"),
    ("g2n",              "g2n"),
    ("stp",              "stp"),
    ("stn",              "stn"),
    ("skp",              "skp"),
    ("skn",              "skn"),
    ("qp",               "qp"),
    ("qn",               "qn"),
    ("Q",                "q"),

    # lvc
    ("xlvc_ca",          "xlvc.ca"),
    ("xlvc_cb",          "xlvc.cb"),

    # gain1 and gain2
    ("xgain1_c1",        "xgain1.c1"),
    ("xgain1_c2",        "xgain1.c2"),
    ("xgain1_e",         "xgain1.e"),
    ("xgain2_e",         "xgain2.e"),

    # strobe
    ("xstrobe_cv",       "xstrobe.cv"),
    ("xstrobe_vthl",     "xstrobe.vthl"),
    ("xstrobe_sp",       "xstrobe.sp"),
    ("xstrobe_sn",       "xstrobe.sn"),
    ("xstrobe_dp",       "xstrobe.dp"),
    ("xstrobe_dn",       "xstrobe.dn"),
    ("xstrobe_xrep_c1",  "xstrobe.xrep.c1"),
    ("xstrobe_xrep_c2",  "xstrobe.xrep.c2"),
    ("xstrobe_xrep_e",   "xstrobe.xrep.e"),
    ("xstrobe_xdum_c1",  "xstrobe.xdum.c1"),
    ("xstrobe_xdum_c2",  "xstrobe.xdum.c2"),
    ("xstrobe_xdum_e",   "xstrobe.xdum.e"),
    ("xstrobe_d1p",      "xstrobe.d1p"),
    ("xstrobe_d1n",      "xstrobe.d1n"),
    ("xstrobe_d2p",      "xstrobe.d2p"),
    ("xstrobe_d2n",      "xstrobe.d2n"),
    ("xstrobe_d3p",      "xstrobe.d3p"),
    ("xstrobe_d3n",      "xstrobe.d3n"),
    ("xstrobe_d4p",      "xstrobe.d4p"),
    ("xstrobe_d4n",      "xstrobe.d4n"),
    ("xstrobe_de1",      "xstrobe.de1"),
    ("xstrobe_de2",      "xstrobe.de2"),
    ("xstrobe_de3",      "xstrobe.de3"),
    ("xstrobe_de4",      "xstrobe.de4"),
    ("xstrobe_lp",       "xstrobe.lp"),
    ("xstrobe_ln",       "xstrobe.ln"),
    ("xstrobe_kp",       "xstrobe.kp"),
    ("xstrobe_kn",       "xstrobe.kn"),
    ("xstrobe_ue",       "xstrobe.ue"),
    ("xstrobe_le",       "xstrobe.le"),
    ("xstrobe_cd",       "xstrobe.cd"),
    ("xstrobe_us",       "xstrobe.us"),
    ("xstrobe_ls",       "xstrobe.ls"),
    ("xstrobe_cs",       "xstrobe.cs"),

    # latch
    ("xlatch_ckpl",      "xlatch.ckpl"),
    ("xlatch_ckpn",      "xlatch.ckpn"),
    ("xlatch_skpl",      "xlatch.skpl"),
    ("xlatch_skpn",      "xlatch.skpn"),
    ("xlatch_mp",        "xlatch.mp"),
    ("xlatch_mn",        "xlatch.mn"),
    ("xlatch_me1",       "xlatch.me1"),
    ("xlatch_me2",       "xlatch.me2"),
    ("xlatch_mt",        "xlatch.mt"),
    ("xlatch_se1",       "xlatch.se1"),
    ("xlatch_se2",       "xlatch.se2"),
    ("xlatch_st",        "xlatch.st"),

    # cml2cmos
    ("xconv_fp",         "xconv.fp"),
    ("xconv_fn",         "xconv.fn"),
    ("xconv_e",          "xconv.e"),
    ("xconv_cp",         "xconv.cp"),
    ("xconv_cn",         "xconv.cn"),
    ("xconv_sum",        "xconv.sum"),
    ("xconv_ref",        "xconv.ref"),
    ("xconv_vbp",        "xconv.vbp"),
    ("xconv_vcas",       "xconv.vcas"),
    ("xconv_cref",       "xconv.cref"),
    ("xconv_hold",       "xconv.hold"),
)

CAPACITOR = re.compile(r"(?im)^\s*(cw\S*)\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)\s*$")


def wiring_totals(netlist):
    """Wiring capacitance (F) of each net of the extracted detector, every Cw that
    touches the net taken to ground."""
    body = re.search(r"(?ims)^\s*\.subckt\s+detector\b(.*?)^\s*\.ends", netlist)
    if not body:
        raise MeasureError("the netlist holds no detector")
    totals = {}
    for _, first, second, value in CAPACITOR.findall(body.group(1)):
        farads = float(value)
        if not math.isfinite(farads) or farads < 0.0:
            raise MeasureError(f"wiring capacitor between {first} and {second} reads {value}")
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + farads
    if not totals:
        raise MeasureError("the detector in the netlist holds no wiring capacitance, "
                           "so it is not the extracted one")
    return totals


def deck_nodes(instances):
    """Node names of a block's instance lines, with each instance name as a prefix."""
    nodes = set()
    for line in instances.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) < 3 or not words[0].lower().startswith("x"):
            continue
        nodes.add(words[0].lower() + ".")
        nodes.update(word.lower() for word in words[1:-1])
    return nodes


def wiring_lines(totals, instances):
    """Capacitor lines that put the extracted wiring on the nodes of a block."""
    nodes = deck_nodes(instances)
    lines = []
    for net, node in WIRING:
        prefix = node.split(".")[0] + "."
        if node not in nodes and ("." not in node or prefix not in nodes):
            continue
        if net not in totals:
            raise MeasureError(f"the extracted detector has no wiring on net {net}")
        name = "cw_" + node.replace(".", "_")
        lines.append(f"{name:<24s} {node:<18s} 0      {totals[net]:.5e}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Block decks
# ------------------------------------------------------------------------------
# the data chain, loaded by the strobe on AL and BL and by the latch that it clocks
CHAIN = """\
xlvc    a      b      al     bl     vbn    vmid   vcc    0      lvc
xpad    a      b      padal  padbl  vbn    vmid   vcc    0      lvc
xgain1  al     bl     g1p    g1n    vbn    vr     vcc    0      gain1
xgain2  g1p    g1n    g2p    g2n    vbn    vcc    0      gain2
xstrobe bl     al     vth    stp    stn    skp    skn    vbn    vr     vcc    0      strobe
xlatch  g2p    g2n    stp    stn    skp    skn    qp     qn     vbn    vcc    0      latch
"""

# latch and converter on a held input with gain2's load resistance, clocked from pad B
LATCH = """\
xlvc    a      b      al     bl     vbn    vmid   vcc    0      lvc
xpad    a      b      padal  padbl  vbn    vmid   vcc    0      lvc
xstrobe bl     al     vth    stp    stn    skp    skn    vbn    vr     vcc    0      strobe
xrdp    sdp    g2p    0      rsil   w=0.8u l=28.2u
xrdn    sdn    g2n    0      rsil   w=0.8u l=28.2u
xlatch  g2p    g2n    stp    stn    skp    skn    qp     qn     vbn    vcc    0      latch
xconv   qp     qn     q      vbn    vcc    vddl   0      cml2cmos
xflop   ffq    ffqn   vddl   q      vddl   vddl   0      sg13g2_dfrbp_1
"""

# RF feeds the B pads of two detectors, drawn here as the two followers of one lvc
CLOCK = """\
xpads   rf     rf     padal  padbl  vbn    vmid   vcc    0      lvc
xrfclk  rf     vth    ckp    ckn    vbn    vr     vcc    0      rfclk
xclk    ckp    ckn    clk    vbn    vcc    vddl   0      cml2cmos
xff1    ff1q   ff1qn  clk    vddl   vddl   vddl   0      sg13g2_dfrbp_1
xff2    ff2q   ff2qn  clk    vddl   vddl   vddl   0      sg13g2_dfrbp_1
xff3    ff3q   ff3qn  clk    vddl   vddl   vddl   0      sg13g2_dfrbp_1
xclkbuf clkbuf clk    vddl   0      sg13g2_buf_8
"""

# pad levels about VTH, and the ramp of a pad that is held at VTH
LOW = -SWING / 2
HELD_RAMP = (20 * PS, 120 * PS)

# chain runs: the tested edge of a lone pad, the skews about zero and the settled windows
SETTLE = 450 * PS
CHAIN_SKEWS = (-0.5 * PS, 0.0, 0.5 * PS)
CHAIN_TAIL = 250 * PS
SETTLED_BEFORE = (-160 * PS, -70 * PS)
SETTLED_AFTER = (170 * PS, 240 * PS)

# Latch runs: the input of each cycle, full swing or SMALL_INPUT. The input is held only
# from INPUT_WINDOW before to after the decision, as the chain holds it, because an input
# held for whole cycles heats one HBT of the master's input pair and moved the latch's
# threshold by about 4 mV.
SMALL_INPUT = 3e-3
CYCLES = (
    ("full",  +1),
    ("full",  -1),
    ("full",  +1),
    ("small", +1),
    ("small", -1),
    ("small", -1),
    ("small", +1),
)
INPUT_WINDOW = (-100 * PS, 20 * PS)
INPUT_RAMP = 20 * PS
INPUT_LEAD = 10 * PS
LATCH_TAIL = 650 * PS
READ_WINDOW = 200 * PS

# master difference after the switch: sampled delays, the level at which a pair is read,
# and the span of its exponential growth
MASTER_DELAYS = np.arange(0.0, 60.01, 0.5) * PS
MASTER_READ = 50e-3
MASTER_GROWTH = (20e-3, 120e-3)

# clock run: RF rises at LEAD and falls half a period later
CLOCK_TAIL = 450 * PS

# noise band, as in the span bench
NOISE_BAND = (1e6, 100e9)
NOISE_POINTS = 20


def block_stop(earliest, breakpoints):
    """Stop time clear of the source breakpoints and off the grid of 1 ps steps."""
    end = stop_time(earliest, breakpoints)
    steps = end / MAX_STEP
    if abs(steps - round(steps)) < 0.2:
        end += OFF_GRID
    return float(f"{end:.6e}")


def pad_clock(pad, edges):
    return f"v{pad:<6s} s{pad:<5s} 0      pwl({clock(edges, PERIOD, SWING)})"


def pad_held(pad):
    """A pad that starts low, as the start values have it, and moves to VTH."""
    low = f"{{vdd-0.5-{-LOW:.6g}}}"
    points = f"0 {low} {HELD_RAMP[0]:.6e} {low} {HELD_RAMP[1]:.6e} {{vdd-0.5}}"
    return f"v{pad:<6s} s{pad:<5s} 0      pwl({points})"


def pad_low(pad):
    return f"v{pad:<6s} s{pad:<5s} 0      dc {{vdd-0.5-{-LOW:.6g}}}"


class Blocks:
    """Block decks and their transient runs at one corner, from the signoff environment."""

    def __init__(self, bench):
        self.bench = bench
        text = Path(bench.netlist).read_text()
        found = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
        missing = [cell for cell in CELLS if cell not in found]
        if missing:
            raise MeasureError(f"{bench.netlist} lacks the cells {', '.join(missing)}")
        self.totals = wiring_totals(text)
        try:
            self.vddl = float(os.environ["SIGNOFF_VDDL"])
        except (KeyError, ValueError):
            raise MeasureError("environment variable SIGNOFF_VDDL is not set to a number") \
                from None
        self.starts = {}
        self.runs = 0

    # decks

    def circuit(self, title, sources, instances):
        bench = self.bench
        return f"""{title}
.include {bench.header}
.include {bench.netlist}
.include {bench.stdcell}

* supplies and bias
vcc     vcc    0      {{vdd}}
vddl    vddl   0      {{vddl}}
vth     vth    0      {{vdd-0.5}}
ibias   vcc    ib     100u
xbias   ib     vbn    vr     vmid   vcc    0      bias

* sources
{sources}

* block
{instances}
* extracted wiring
{wiring_lines(self.totals, instances)}"""

    def transient(self, block, label, circuit, start, probes, earliest, breakpoints):
        """Run a block deck to earliest (s) and return (time, waves).

        start is the circuit with its sources at their values at time zero, which
        gives the block's start values from a supply ramp, once for each block.
        """
        if block not in self.starts:
            self.starts[block] = self.bench.start_nodesets(start, f"{block}_start", ".ic")
        self.runs += 1
        name = f"{block}{self.runs:02d}"
        output = f"{name}.txt"
        names = " ".join(probes)

        def deck(shift, step):
            end = block_stop(earliest + shift, breakpoints)
            text = circuit + f"""
.option method=gear reltol=1e-4 num_threads=1 klu
.tran {step:.3g} {end:.6e} 0 {step:.3g}

.control
save {names}
set wr_singlescale
set wr_vecnames
run
wrdata {output} {names}
quit
.endc
.end
"""
            return self.bench.with_nodesets(text, self.starts[block]), end, None

        time, waves, _ = run_retried(deck, self.bench.folder, name, output, probes,
                                     self.bench.repeated, min_points=50,
                                     steps=(MAX_STEP, MAX_STEP))
        self.bench.note(f"{name}  {label}")
        return time, waves

    # data chain

    def chain(self):
        """Lone edges of A and of B, and both pads at small skews."""
        level = self.bench.level
        probes = ("v(a)", "v(b)", "v(g2p)", "v(g2n)", "v(xlatch.ckpl)", "v(xlatch.ckpn)")
        resistors = "rsa     sa     a      50\nrsb     sb     b      50"
        start = self.circuit("chain start", f"{pad_low('a')}\n{pad_low('b')}\n{resistors}", CHAIN)
        result = {}

        def run(label, source_a, source_b, edges, stop):
            circuit = self.circuit(f"chain {label}", f"{source_a}\n{source_b}\n{resistors}", CHAIN)
            return self.transient("chain", label, circuit, start, probes, stop,
                                  corners(edges, PERIOD) + list(HELD_RAMP))

        # A alone, B at VTH
        time, waves = run("A alone", pad_clock("a", [SETTLE]), pad_held("b"), [SETTLE],
                          SETTLE + CHAIN_TAIL)
        output = waves["v(g2p)"] - waves["v(g2n)"]
        edge = nearest_crossing(time, waves["v(a)"], level, SETTLE, "rising", name="pad A")
        zero = crossings(time, output, 0.0, "rising", (edge - 100 * PS, edge + 200 * PS),
                         name="G2P-G2N")[0]
        result["a_delay"] = zero - edge
        result["low"] = window_mean(time, output, edge, SETTLED_BEFORE, "G2P-G2N before A")
        result["high"] = window_mean(time, output, edge, SETTLED_AFTER, "G2P-G2N after A")

        # B alone, A at VTH
        time, waves = run("B alone", pad_held("a"), pad_clock("b", [SETTLE]), [SETTLE],
                          SETTLE + CHAIN_TAIL)
        output = waves["v(g2p)"] - waves["v(g2n)"]
        edge = nearest_crossing(time, waves["v(b)"], level, SETTLE, "rising", name="pad B")
        zero = crossings(time, output, 0.0, "falling", (edge - 100 * PS, edge + 200 * PS),
                         name="G2P-G2N")[0]
        result["b_delay"] = zero - edge

        # both pads, small skews about the zero that the lone edges predict
        # A chain whose zero lies a few picoseconds off saturates at fixed skews
        # about zero, where the three points no longer lie on a line.
        center = result["a_delay"] - result["b_delay"]
        records = []
        for skew in (center + offset for offset in CHAIN_SKEWS):
            edge_a = LEAD + max(0.0, -skew)
            edge_b = edge_a + skew
            time, waves = run(f"skew {skew / PS:+.2f} ps", pad_clock("a", [edge_a]),
                              pad_clock("b", [edge_b]), [edge_a, edge_b],
                              edge_b + CHAIN_TAIL)
            pad_a = nearest_crossing(time, waves["v(a)"], level, edge_a, "rising", name="pad A")
            pad_b = nearest_crossing(time, waves["v(b)"], level, edge_b, "rising", name="pad B")
            pair = waves["v(xlatch.ckpl)"] - waves["v(xlatch.ckpn)"]
            switch = crossings(time, pair, 0.0, "rising", (pad_b, pad_b + PERIOD / 2),
                               name="CKPL-CKPN")[0]
            records.append((pad_b - pad_a, pad_b, switch, time, waves))

        strobe = [switch - pad_b for _, pad_b, switch, _, _ in records]
        result["strobe"] = strobe
        instant = float(np.mean(strobe))
        result["skews"] = [skew for skew, *_ in records]
        result["values"] = [value_at(time, waves["v(g2p)"] - waves["v(g2n)"], pad_b + instant,
                                     "G2P-G2N") for _, pad_b, _, time, waves in records]
        result["common"] = float(np.mean([
            value_at(time, 0.5 * (waves["v(g2p)"] + waves["v(g2n)"]), pad_b + instant, "G2 level")
            for _, pad_b, _, time, waves in records]))
        return result

    # latch and converter

    def latch(self, swing, common, strobe):
        """Cycles of CYCLES on a held input; returns the cycles as measured."""
        level = self.bench.level
        edges = [LEAD + index * PERIOD for index in range(len(CYCLES))]
        inputs = [sign * cycle_input(kind, swing) for kind, sign in CYCLES]

        rest = f"{{vdd-{self.bench.vdd - common:.6g}}}"

        def source(name, sense):
            points = [f"0 {rest}"]
            for edge, value in zip(edges, inputs):
                held = f"{{vdd-{self.bench.vdd - common:.6g}{sense * value / 2:+.6g}}}"
                start, stop = edge + strobe + INPUT_WINDOW[0], edge + strobe + INPUT_WINDOW[1]
                points.append(f"{start:.6e} {rest} {start + INPUT_RAMP:.6e} {held} "
                              f"{stop:.6e} {held} {stop + INPUT_RAMP:.6e} {rest}")
            return f"v{name:<6s} s{name:<5s} 0      pwl({' '.join(points)})"

        resistors = "rsa     sa     a      50\nrsb     sb     b      50"
        sources = (f"{pad_clock('a', edges)}\n{pad_clock('b', edges)}\n{resistors}\n"
                   f"{source('dp', +1)}\n{source('dn', -1)}")
        circuit = self.circuit("latch cycles", sources, LATCH)
        start = self.circuit("latch start", f"{pad_low('a')}\n{pad_low('b')}\n{resistors}\n"
                             f"vdp     sdp    0      dc {rest}\n"
                             f"vdn     sdn    0      dc {rest}", LATCH)
        probes = ("v(b)", "v(g2p)", "v(g2n)", "v(xlatch.ckpl)", "v(xlatch.ckpn)",
                  "v(xlatch.mp)", "v(xlatch.mn)", "v(qp)", "v(qn)", "v(q)")
        changes = [edge + strobe + bound + shift for edge in edges for bound in INPUT_WINDOW
                   for shift in (0.0, INPUT_RAMP)]
        time, waves = self.transient("latch", "cycles", circuit, start, probes,
                                     edges[-1] + LATCH_TAIL, corners(edges, PERIOD) + changes)

        pair = waves["v(xlatch.ckpl)"] - waves["v(xlatch.ckpn)"]
        held = waves["v(qp)"] - waves["v(qn)"]
        master = waves["v(xlatch.mp)"] - waves["v(xlatch.mn)"]
        difference = waves["v(g2p)"] - waves["v(g2n)"]
        cycles = []
        for index, ((kind, _), edge) in enumerate(zip(CYCLES, edges)):
            pad = nearest_crossing(time, waves["v(b)"], level, edge, "rising", name="pad B")
            switch = crossings(time, pair, 0.0, "rising", (pad, pad + PERIOD / 2),
                               name="CKPL-CKPN")[0]
            read = held_value(time, held, (pad + READ_DELAY, pad + READ_DELAY + READ_WINDOW))
            decision = int(read > 0.0)
            cycle = {"kind": kind, "strobe": switch - pad, "decision": decision,
                     "input": value_at(time, difference, switch - INPUT_LEAD, "G2P-G2N"),
                     "q": None, "master": None}
            if index and decision != cycles[-1]["decision"]:
                found = crossings(time, waves["v(q)"], self.vddl / 2,
                                  "rising" if decision else "falling",
                                  (pad, pad + READ_DELAY + READ_WINDOW), name="Q")
                cycle["q"] = found[0] - switch
            if kind == "small":
                if switch + MASTER_DELAYS[-1] > time[-1]:
                    raise MeasureError("the latch run ends before the master is read")
                cycle["master"] = np.interp(switch + MASTER_DELAYS, time, master).tolist()
            cycles.append(cycle)
        return {"cycles": cycles}

    # clock path

    def clock(self):
        edges = [LEAD]
        sources = f"{pad_clock('rf', edges)}\nrrf     srf    rf     50"
        circuit = self.circuit("clock path", sources, CLOCK)
        start = self.circuit("clock start", f"{pad_low('rf')}\nrrf     srf    rf     50", CLOCK)
        fall = LEAD + PERIOD / 2
        time, waves = self.transient("clock", "RF fall", circuit, start, ("v(rf)", "v(clk)"),
                                     fall + CLOCK_TAIL, corners(edges, PERIOD))
        pad = nearest_crossing(time, waves["v(rf)"], self.bench.level, fall, "falling",
                               name="pad RF")
        rise = crossings(time, waves["v(clk)"], self.vddl / 2, "rising",
                         (pad, pad + CLOCK_TAIL), name="CLK")[0]
        pad_rise = nearest_crossing(time, waves["v(rf)"], self.bench.level, LEAD, "rising",
                                    name="pad RF")
        fall_clk = crossings(time, waves["v(clk)"], self.vddl / 2, "falling",
                             (pad_rise, pad), name="CLK")
        self.bench.note(f"clock  RF rise to CLK fall {(fall_clk[0] - pad_rise) / PS:.2f} ps")
        return {"delay": rise - pad}

    # noise

    def noise(self):
        """Output noise of the chain at the latch input, both pads held low."""
        sources = ("va      sa     0      dc {vdd-0.5-%g} ac 1\n"
                   "vb      sb     0      dc {vdd-0.5-%g}\n"
                   "rsa     sa     a      50 noisy=0\n"
                   "rsb     sb     b      50 noisy=0") % (-LOW, -LOW)
        circuit = self.circuit("chain noise", sources, CHAIN)
        start = self.bench.start_nodesets(circuit, "noise_start")
        control = f"""
.option sparse

.control
noise v(g2p,g2n) va dec {NOISE_POINTS} {NOISE_BAND[0]:.3g} {NOISE_BAND[1]:.3g}
setplot noise1
let noise_gain = onoise_spectrum[0] / inoise_spectrum[0]
print noise_gain
setplot noise2
print onoise_total
quit
.endc
.end
"""
        log = run_ngspice(self.bench.with_nodesets(circuit + control, start),
                          self.bench.folder, "noise")
        result = {"total": printed(log, "onoise_total"), "gain": printed(log, "noise_gain")}
        self.bench.note(f"noise  gain {result['gain']:.3f}  output "
                        f"{result['total'] * 1e3:.4f} mV rms")
        return result


def cycle_input(kind, swing):
    if kind == "full":
        return swing
    if kind == "small":
        return SMALL_INPUT
    raise MeasureError(f"latch cycle kind {kind!r} is unknown")


def window_mean(time, signal, origin, window, name):
    start, stop = origin + window[0], origin + window[1]
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"{name} is read outside the run")
    points = np.linspace(start, stop, 50)
    return float(np.mean(np.interp(points, time, signal)))


def printed(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not found:
        raise MeasureError(f"the noise run printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasureError(f"the noise run printed {name} = {found[-1]}") from None


# ------------------------------------------------------------------------------
# Block results
# ------------------------------------------------------------------------------

def number(results, block, key):
    """A finite number from a block's results, else MeasureError."""
    try:
        value = results[block][key]
    except (KeyError, TypeError):
        raise MeasureError(f"block result {block}.{key} is missing") from None
    if value is None:
        raise MeasureError(f"block result {block}.{key} is missing")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"block result {block}.{key} is not a number ({value!r})") from None
    if not math.isfinite(value):
        raise MeasureError(f"block result {block}.{key} is not finite ({value})")
    return value


def numbers(results, block, key, count=None):
    """A list of finite numbers from a block's results, else MeasureError."""
    try:
        values = results[block][key]
    except (KeyError, TypeError):
        raise MeasureError(f"block result {block}.{key} is missing") from None
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"block result {block}.{key} holds a value that is not a number") \
            from None
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"block result {block}.{key} is not a list of numbers")
    if count is not None and values.size != count:
        raise MeasureError(f"block result {block}.{key} holds {values.size} values, "
                           f"{count} expected")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"block result {block}.{key} holds a value that is not finite")
    return values


def latch_cycles(results):
    """Checked latch cycles, each with the decision of the cycle before it."""
    try:
        cycles = list(results["latch"]["cycles"])
    except (KeyError, TypeError):
        raise MeasureError("block result latch.cycles is missing") from None
    if len(cycles) < 2:
        raise MeasureError("block result latch.cycles holds fewer than two cycles")
    checked = []
    for index, cycle in enumerate(cycles):
        entry = {"latch": cycle}
        kind = cycle.get("kind") if isinstance(cycle, dict) else None
        if kind not in ("full", "small"):
            raise MeasureError(f"latch cycle {index + 1} has no kind full or small")
        decision = cycle.get("decision")
        if decision not in (0, 1):
            raise MeasureError(f"latch cycle {index + 1} has no decision 0 or 1")
        item = {"kind": kind, "decision": int(decision),
                "input": number(entry, "latch", "input"),
                "strobe": number(entry, "latch", "strobe"),
                "previous": checked[-1]["decision"] if checked else None,
                "q": None, "master": None}
        if index and item["previous"] != item["decision"]:
            item["q"] = number(entry, "latch", "q")
        if kind == "small":
            item["master"] = numbers(entry, "latch", "master", len(MASTER_DELAYS))
        checked.append(item)
    return checked


# ------------------------------------------------------------------------------
# Model equations
# ------------------------------------------------------------------------------
# These follow model/detector.sv, with times in ps.

def pad_level(time, crossing, swing=SWING):
    """Pad voltage about VTH of a rising edge at crossing; None holds the pad at VTH."""
    if crossing is None:
        return 0.0
    return swing * float(np.clip((time - crossing) / EDGE_PS, -0.5, 0.5))


def chain_output(params, time, crossing_a, crossing_b):
    """Latch input difference at time for pad edges at the given crossings."""
    difference = (pad_level(time - params["delay_a_ps"], crossing_a)
                  - pad_level(time - params["delay_b_ps"], crossing_b))
    value = params["gain"] * (difference + params["offset_v"])
    return float(np.clip(value, -params["swing_v"], params["swing_v"]))


def latch_input(params, value, previous):
    """Latch input with its offset and the hysteresis toward the previous decision."""
    hysteresis = params["hysteresis_v"] if previous else -params["hysteresis_v"]
    return value + params["latch_offset_v"] + hysteresis


def output_delay(params, value):
    """B pad to Q (ps) for a latch input value, offset and hysteresis included."""
    size = abs(value)
    if size >= params["swing_v"]:
        return params["clkq_ps"]
    return params["clkq_ps"] + params["tau_ps"] * math.log(
        params["swing_v"] / (size + 1e-12 * params["swing_v"]))


def zero_time(function, low, high, steps=60):
    """Time in [low, high] at which a function that changes sign there crosses zero."""
    first = function(low)
    if first * function(high) > 0.0:
        raise MeasureError("the model's chain output keeps one sign over the edge")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if (function(middle) > 0.0) == (first > 0.0):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fit_chain(results, slew=SLEW):
    """Delays, gain, offset, swing and decision instant from the chain runs.

    The lone edges give each path's delay with the offset folded in, A's as
    delay_a - offset/slew and B's as delay_b + offset/slew, and the skew runs give
    the chain's own zero at delay_a - delay_b - offset/slew, so the three are solved.
    """
    lone_a = number(results, "chain", "a_delay")
    lone_b = number(results, "chain", "b_delay")
    low = number(results, "chain", "low")
    high = number(results, "chain", "high")
    skews = numbers(results, "chain", "skews")
    values = numbers(results, "chain", "values", skews.size)
    strobe = numbers(results, "chain", "strobe")
    if skews.size < 2 or np.ptp(skews) <= 0.0:
        raise MeasureError("the chain runs hold fewer than two distinct skews")

    slope, intercept = np.polyfit(skews, values, 1)
    if slope <= 0.0:
        raise MeasureError("the chain's output does not grow with the skew")
    zero = -intercept / slope
    referred = zero - lone_a + lone_b
    swing = 0.5 * (high - low)
    if swing <= 0.0:
        raise MeasureError("the chain's output after A's edge is not above the one before")
    return {
        "delay_a_ps": (lone_a + referred) / PS,
        "delay_b_ps": (lone_b - referred) / PS,
        "strobe_ps":  float(np.mean(strobe)) / PS,
        "gain":       slope / slew,
        "offset_v":   referred * slew,
        "swing_v":    swing,
    }


def master_reading(cycle_a, cycle_b):
    """Master differences of two cycles at the first sampled delay at which the larger
    reaches MASTER_READ."""
    first, second = np.asarray(cycle_a["master"]), np.asarray(cycle_b["master"])
    reached = np.flatnonzero(np.maximum(np.abs(first), np.abs(second)) >= MASTER_READ)
    if reached.size == 0:
        raise MeasureError(f"the master never reaches {MASTER_READ * 1e3:.0f} mV after a "
                           f"small input")
    return first[reached[0]], second[reached[0]]


def latch_threshold(cycles, previous):
    """Input at which the latch flips after a decision of previous, from the master's
    linear growth on two small inputs of opposite sign."""
    small = [cycle for cycle in cycles if cycle["kind"] == "small"
             and cycle["previous"] == previous]
    positive = [cycle for cycle in small if cycle["input"] > 0.0]
    negative = [cycle for cycle in small if cycle["input"] < 0.0]
    if not positive or not negative:
        raise MeasureError(f"the latch runs hold no pair of small inputs of both signs "
                           f"after a decision of {previous}")
    upper, lower = positive[0], negative[0]
    read_upper, read_lower = master_reading(upper, lower)
    slope = (read_upper - read_lower) / (upper["input"] - lower["input"])
    if slope <= 0.0:
        raise MeasureError(f"the master does not grow with the input after a decision "
                           f"of {previous}")
    return upper["input"] - read_upper / slope


def regeneration_time(cycle):
    """Time constant (s) of the master's exponential growth after a small input."""
    master = np.abs(np.asarray(cycle["master"]))
    inside = (master >= MASTER_GROWTH[0]) & (master <= MASTER_GROWTH[1])
    start = int(np.argmax(inside))
    stop = start
    while stop < master.size and inside[stop]:
        stop += 1
    span = np.arange(start, stop)
    if not inside[start] or span.size < 5:
        raise MeasureError("the master's growth after a small input spans too few samples")
    rate = np.polyfit(MASTER_DELAYS[span], np.log(master[span]), 1)[0]
    if rate <= 0.0:
        raise MeasureError("the master does not grow after a small input")
    return 1.0 / rate


def fit_latch(results, strobe_ps):
    """Offset, hysteresis, regeneration time constant and clock-to-Q from the latch runs.

    The thresholds after a 0 and after a 1 are T0 = hysteresis - offset and
    T1 = -offset - hysteresis in the model's terms. The time constant comes from the
    master's growth, not from clock-to-Q: the slave opens after the master has
    regenerated even a 3 mV input, so Q comes as early as after a full-swing one.
    """
    cycles = latch_cycles(results)
    after_0 = latch_threshold(cycles, 0)
    after_1 = latch_threshold(cycles, 1)
    full = [cycle["q"] for cycle in cycles if cycle["kind"] == "full" and cycle["q"] is not None]
    if not full:
        raise MeasureError("the latch runs hold no full-swing change of Q")
    small = [cycle for cycle in cycles if cycle["kind"] == "small"]
    return {
        "latch_offset_v": -0.5 * (after_0 + after_1),
        "hysteresis_v":   0.5 * (after_0 - after_1),
        "tau_ps":         float(np.mean([regeneration_time(cycle) for cycle in small])) / PS,
        "clkq_ps":        strobe_ps + float(np.mean(full)) / PS,
    }


def fit_noise(results, gain, slew=SLEW):
    """Timing noise (ps rms) at the decision, an estimate: the chain's output noise over
    its band referred to the pads through the gain and the edges' slew rate."""
    total = number(results, "noise", "total")
    if total <= 0.0:
        raise MeasureError("the noise run gave no positive output noise")
    return total / (gain * slew) / PS


def fit(results):
    """Every model parameter from the block results, in PARAMETERS order."""
    params = fit_chain(results)
    params.update(fit_latch(results, params["strobe_ps"]))
    params["noise_ps"] = fit_noise(results, params["gain"])
    params["clock_ps"] = number(results, "clock", "delay") / PS
    return {name: params[name] for name in PARAMETERS}


# ------------------------------------------------------------------------------
# Check of the fit against its block runs
# ------------------------------------------------------------------------------

# Agreement that the model must reach with each block result. The model has one swing
# and one clock-to-Q, while the chain's two settled levels and Q's two edges differ by
# about 2 % at ss_hot.
TOLERANCE = {
    "lone_edge_ps":     0.01,   # chain output zero after a lone edge
    "chain_v":          2e-3,   # chain output at the decision instant, three skews
    "swing":            0.05,   # settled chain output, share of swing_v
    "strobe_ps":        2.0,    # decision instant of every latch cycle against the chain's
    "clkq":             0.05,   # B to Q of a full-swing input, share of clkq_ps
    "tau":              0.15,   # regeneration time constant of each small input, share
}


def check(params, results):
    """Put the parameters through the model's equations and compare with the block
    results; returns a list of text lines, and raises MeasureError on a mismatch."""
    faults, lines = [], []

    def compare(name, model, block, tolerance, unit):
        lines.append(f"{name:<34s} model {model:+11.4f}  block {block:+11.4f} {unit}")
        if not abs(model - block) <= tolerance:
            faults.append(f"{name}: model {model:.4f} against block {block:.4f} {unit}")

    # chain
    lone_a = number(results, "chain", "a_delay") / PS
    lone_b = number(results, "chain", "b_delay") / PS
    reach = EDGE_PS + abs(params["delay_a_ps"]) + abs(params["delay_b_ps"])
    model_a = zero_time(lambda time: chain_output(params, time, 0.0, None), -reach, reach)
    model_b = zero_time(lambda time: chain_output(params, time, None, 0.0), -reach, reach)
    compare("A alone, output zero after A", model_a, lone_a, TOLERANCE["lone_edge_ps"], "ps")
    compare("B alone, output zero after B", model_b, lone_b, TOLERANCE["lone_edge_ps"], "ps")
    for skew, value in zip(numbers(results, "chain", "skews"),
                           numbers(results, "chain", "values")):
        model = chain_output(params, params["strobe_ps"], -skew / PS, 0.0)
        compare(f"skew {skew / PS:+.3f} ps, latch input", model * 1e3, value * 1e3,
                TOLERANCE["chain_v"] * 1e3, "mV")
    swing = TOLERANCE["swing"] * params["swing_v"] * 1e3
    compare("A low, B at VTH", chain_output(params, -EDGE_PS, 0.0, None) * 1e3,
            number(results, "chain", "low") * 1e3, swing, "mV")
    compare("A high, B at VTH", chain_output(params, 3 * EDGE_PS, 0.0, None) * 1e3,
            number(results, "chain", "high") * 1e3, swing, "mV")

    # latch
    for index, cycle in enumerate(latch_cycles(results)):
        label = f"latch cycle {index + 1}"
        compare(f"{label}, decision instant", params["strobe_ps"], cycle["strobe"] / PS,
                TOLERANCE["strobe_ps"], "ps")
        if cycle["previous"] is None:
            continue
        value = latch_input(params, cycle["input"], cycle["previous"])
        compare(f"{label}, decision", float(value > 0.0), float(cycle["decision"]), 0.0, "")
        if cycle["q"] is not None and cycle["kind"] == "full":
            compare(f"{label}, B to Q", output_delay(params, value),
                    params["strobe_ps"] + cycle["q"] / PS,
                    TOLERANCE["clkq"] * params["clkq_ps"], "ps")
        elif cycle["q"] is not None:
            # The slave opens well after the master has regenerated a small input, so Q
            # comes as early as after a full one, and the model's regeneration is late.
            lines.append(f"{label + ', B to Q, not fitted':<34s} model "
                         f"{output_delay(params, value):+11.4f}  block "
                         f"{params['strobe_ps'] + cycle['q'] / PS:+11.4f} ps")
        if cycle["kind"] == "small":
            block = regeneration_time(cycle) / PS
            compare(f"{label}, regeneration", params["tau_ps"], block,
                    TOLERANCE["tau"] * block, "ps")

    if faults:
        raise MeasureError("the fitted model misses its block runs: " + "; ".join(faults))
    return lines


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def parameter_text(params, first_line):
    lines = [f"# {first_line}"]
    for name in PARAMETERS:
        if name == "noise_ps":
            lines.append("# estimate from .noise of the data chain")
        value = params[name]
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is not finite")
        lines.append(f"{name:<16s} {value:.6g}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def run_blocks(bench):
    """Every block result at the bench's corner."""
    blocks = Blocks(bench)
    results = {"chain": blocks.chain()}
    chain = results["chain"]
    results["latch"] = blocks.latch(0.5 * (chain["high"] - chain["low"]), chain["common"],
                                    float(np.mean(chain["strobe"])))
    results["clock"] = blocks.clock()
    results["noise"] = blocks.noise()
    return results


def fit_parameters(bench, path):
    """Run the blocks, fit, check the fit against the runs and write the parameter file."""
    results = run_blocks(bench)
    params = fit(results)
    for line in check(params, results):
        bench.note(line)
    where = os.path.relpath(bench.folder, ROOT)
    first = f"corner {bench.corner or '-'}, written by the {bench.name} bench in {where}"
    Path(path).write_text(parameter_text(params, first))
    return params


def print_parameters(params):
    for name in PARAMETERS:
        label = "noise_ps_est" if name == "noise_ps" else name
        print(f"param_{label} = {params[name]:.6g}", flush=True)


if __name__ == "__main__":
    try:
        bench = Bench("model_fit")
        print_parameters(fit_parameters(bench, bench.folder / "params.txt"))
    except MeasureError as error:
        sys.exit(f"model_fit: {error}")
