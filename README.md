# Vernier time-interval front end on IHP SG13G2

This is hard IP for the timing-calibration chip of an LSI tester's pin electronics. It measures the
interval between a marker clock S1 and a driver output S2 (1.00 GHz) by the digital vernier method,
against a reference RF at 1.0101 GHz, so each RF cycle steps the phase by 9.90 ps. Three in-phase skew
detectors in npn13G2 current-mode logic turn the skew into a held voltage during the input slew and
capture it in a strobed master-slave latch, so no decision rests on flip-flop metastability. The beat
logic, in SystemVerilog, counts RF cycles from the in-phase transition of D2 to that of D1.

## 1 Block diagram

```
 S1 ──┬──────────► D1.A
      └──────────► D3.A            D1, D2, D3 ─┐
 S2 ──┬──────────► D2.A                        ├─► logic/ (SystemVerilog) ─► N[6:0], POL, DONE, ERR
      └──────────► D3.B            CLK ────────┘
 RF ──┬──────────► D1.B, D2.B
      └─► rfclk ─► cml2cmos ─► CLK
 IBIAS ─► bias ─► VBN to every tail, VR to every cascode, VMID to the pads

 each detector (cells/detector.spice, drawn by layout/detector.py)
   A, B ─► lvc ─► gain1 ─► gain2 ─► latch (master, slave) ─► cml2cmos ─► Q
              BL ─► strobe (gain1 replica, AL: gain1 dummy) ─► master pulse, slave window ─┘
```

## 2 Ports

The top cell `vernier` (cells/vernier.spice) and the logic (logic/) have the ports below. Clocks are
driven through 50 ohm with edges of 100 ps or less. The permitted input range is VCC-0.9 V to VCC-0.1 V
while VCC is applied, which holds an 800 mV swing about VTH. An open input is held at VMID = VCC-0.75 V
by 20 kohm, below VTH, so it reads low and an open RF stops CLK at a rail.

| Port | Direction | Level | Function |
|------|-----------|-------|----------|
| S1, S2, RF | in | VCC-0.3 V high, VCC-0.7 V low (200 to 800 mV about VTH) | marker, driver output, reference |
| VTH | in | VCC-0.5 V, DC | midpoint of the input clocks |
| IBIAS | in | 100 uA into the pin | sets every tail current |
| RST_N, START | in | CMOS on VDDL | reset, start of a measurement |
| D1, D2, D3 | out | CMOS on VDDL | detector decisions |
| CLK | out | CMOS on VDDL | RF clock for the logic |
| N[6:0], POL, DONE, ERR | out | CMOS on VDDL | count 0 to 100, polarity, result valid, timeout |
| VCC | supply | 3.0 to 3.6 V | CML |
| VDDL | supply | 1.08 to 1.32 V | converters and logic |
| VEE | supply | 0 V | ground |

N, POL and ERR are final when DONE rises and hold until the next START, so N is captured on the rising
edge of DONE.

## 3 Results

The tables below come from the CI run of commit 9f3616c (`.ci/run` on a clean clone with an empty HOME,
2026-12-20, 36.3 minutes on 8 cores, 222 CPU minutes, last lines SIGNOFF PASS for the drawn detector and
SIGNOFF OPEN for the front end). The detector rows, the whole circuit and the planted faults run on the
drawn detector, extracted with its wiring capacitance (the rows `extracted_*` print 1 where the netlist
held the extracted detector). The bias cell, rfclk and the clock converter are schematics, which is why
signoff labels every row "on the schematic". Rows without a figure belong to parts that are not built yet,
and each stands in `signoff/pending` with its reason. The power row includes 6.71 mW of the logic, an
estimate by OpenSTA on a Yosys synthesis of logic/ with the kit's typical Liberty, because the logic runs
in d_cosim and draws no supply current there.

The sign-off of the front end (`signoff/vernier.toml`) gave the rows below.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Decision span: skew span around the detector's own threshold in which the latch misses full swing, 1 GHz | at most 2 | 0.0625 | ps | tt | 0.0625 | 0.0625 | met on the schematic |
| Offset before trim: zero-skew threshold, mean -/+ 3 sigma of fixed-seed mismatch samples | at least -8, at most 8 | -3.6994 | ps | tt, 3sigma of 30 samples | -3.6994 | 3.0236 | met on the schematic |
| Clock-to-Q: strobing input edge to latch output crossing, 1 GHz inputs | at most 400 | 209.37 | ps | ss_hot | 129.53 | 209.37 | met on the schematic |
| Whole circuit at typical: counted interval minus skew / 9.9 ps | at least -1, at most 1 | 0.495 | counts | tt skew_ps=500 | -0.202 | 0.495 | met on the schematic |
| Whole circuit at every corner, 200 ps: counted interval minus skew / 9.9 ps | at least -1, at most 1 | -0.202 | counts | tt skew_ps=200 | -0.202 | -0.202 | met on the schematic |
| Device stress: largest npn13G2 collector-emitter voltage over the whole run | at most 1.5 | 1.4808 | V | ff_cold skew_ps=200 | 1.3258 | 1.4808 | met on the schematic |
| Power of the CML and logic supplies together, 1 GHz inputs | at most 190 | 178.48 | mW | tt skew_ps=200 | 178.48 | 178.48 | met on the schematic |
| Linearity on the model: largest \|INL\| over 0 to 900 ps, skew in 1 ps steps | at most 0.3 |  | counts |  |  |  | not measured |
| Model's zero-skew threshold minus the extracted transistors' | at least -1, at most 1 |  | ps |  |  |  | not measured |
| Self-checking bench of the logic around the model: failed checks | at most 0 |  |  |  |  |  | not measured |
| Reset test in Icarus: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Worst setup or hold slack at the slow corner, routed | at least 0 |  | ns |  |  |  | not measured |
| Worst setup or hold slack at the fast corner, routed | at least 0 |  | ns |  |  |  | not measured |
| On-chip variation derate applied to both timing corners | at least 5 |  | % |  |  |  | not measured |
| Routed with no violation: detailed-route and antenna violations | at most 0 |  |  |  |  |  | not measured |
| Amplitude walk: threshold shift for input swings from 200 to 800 mV | at most 10 | 16.73 | ps | ss_hot | 5.7974 | 16.73 | missed on the schematic (stretch) |
| Speed: wrong decisions at 1.5 GHz inputs | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic (stretch) |
| Systematic offset: zero-skew threshold of the nominal extracted detector | at least -1, at most 1 | 0.1935 | ps | ss_hot | 0.1316 | 0.1935 | met on the schematic |
| Threshold and offset benches simulate the extracted detector | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Decision-span bench simulates the extracted detector | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Clock-to-Q bench simulates the extracted detector | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Whole-circuit bench simulates the extracted detectors | at least 1 | 1 |  | tt skew_ps=200 | 1 | 1 | met on the schematic |

The drawn detector's own configuration (`signoff/detector.toml`) passed DRC with zero errors, LVS with a
match, and the row below, on the extracted detector. Its area is 105,098 um2 (227 by 463 um), and its
wiring adds 2,841 fF. Its nominal threshold at tt is 0.1318 ps, against -0.0314 ps on the schematic
(`signoff sim signoff/vernier.toml threshold --corner tt --samples 0 --schematic`, same commit).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Clock-to-Q of the drawn detector, extracted: strobing input edge to latch output crossing, 1 GHz inputs | at most 400 | 209.37 | ps | ss_hot | 129.53 | 209.37 | met |

Other figures of the same run are listed below, from the extracted detector except the levels rows, which
come from the schematic of every cell.

| Figure | tt | ss_cold | ss_hot | ff_cold | Bench |
|--------|----|---------|--------|---------|-------|
| Threshold, nominal (ps) | 0.1318 | 0.1317 | 0.1935 | 0.1316 | threshold |
| Strobe pulse width (ps) | 327.0 | 370.7 | 406.2 | 268.9 | span |
| Gain at the decision instant (V/V) | 25.30 | 27.06 | 17.66 | 30.06 | span |
| Noise-limited span, estimate from .noise (ps) | 0.2308 | 0.2171 | 0.2551 | 0.2276 | span |
| Least abs(QP-QN) over a held cycle (V) | 0.1913 | 0.1955 | 0.1984 | 0.1858 | span |
| Decision instant after the window's middle, A's swing (ps) | 4.73 | 4.41 | 10.09 | 3.73 | walk |
| Decision instant after the window's middle, B's swing (ps) | 3.61 | 3.10 | 9.96 | 3.23 | walk |
| Threshold shift, 200 to 800 mV (ps, stretch) | 7.86 | 7.84 | 16.73 | 5.80 | walk |
| Wrong decisions at 1.5 GHz (stretch) | 0 | 0 | 0 | 0 | speed |
| Count N at 200 ps | 20 | 20 | 20 | 20 | whole, 200 ps |
| D1, D2 change after CLK rise, least (period) | 0.604 | 0.618 | 0.628 | 0.587 | whole, 200 ps |
| D1, D2 change after CLK rise, most (period) | 0.605 | 0.619 | 0.629 | 0.587 | whole, 200 ps |
| Largest forward Vbc over the run (V) | 0.3856 | 0.4026 | 0.4126 | 0.3735 | whole, 200 ps |
| Power of VCC (mW) | 170.92 | 153.72 | 112.73 | 229.88 | whole, 200 ps |
| Power of VDDL (mW) | 0.85 | 0.61 | 0.51 | 1.56 | whole, 200 ps |
| Largest static Vce, all states (V) | 1.3175 | 1.3391 | 1.2403 | 1.3537 | levels |
| Largest static forward Vbc, all states (V) | 0.3341 | 0.3476 | 0.3400 | 0.3246 | levels |
| Largest rsil current over its rating | 0.769 | 0.761 | 0.557 | 0.950 | levels |
| Open inputs: D and CLK (V, VDDL rail) | 1.1956 | 1.0800 | 1.0795 | 1.2882 | levels |
| gain1 tail headroom, least (V) | 0.8019 | 0.4356 | 0.6477 | 1.0534 | levels |
| Largest sg13_lv stress while VDDL ramps (V) | 1.2003 | 1.0804 | 1.0801 | 1.3018 | levels |

The run missed the CI aim of 30 minutes and 150 CPU minutes: the extracted detector is slower to simulate
than the schematic, and the 30 offset samples and the walk bench take most of it. Its longest whole run
took 521 s (tt, 500 ps) on the loaded machine. The stretch row amplitude_walk is missed at ss_hot, where
the strobe path of the drawn detector decides 10 ps after the window's middle, and the plan's rules of
0.3 V static and 0.4 V transient forward Vbc are exceeded (0.35 V and 0.41 V). Both stand in
`signoff/pending`. doc/crossed_corners.md has the corners that no locked corner holds.

Outside CI, 30 mismatch samples of the threshold bench at ss_hot (`signoff sim signoff/vernier.toml
threshold --corner ss_hot -j 3`, commit 9f3616c, extracted detector) all reached their operating point
and gave thresholds from -3.29 to +2.89 ps, 1.48 ps sigma, so -4.86 to +4.02 ps at 3 sigma about the
mean. In the CI run one sample at tt needed its supply ramp run again at 10 ps steps.

## 4 Layout

One detector is drawn by `layout/detector.py`, a KLayout script that places the kit's PCells and the
npn13G2 cell of `sg13g2_pr.gds` in rows and columns and wires them on fixed tracks. The A and B paths are
mirror images about the vertical axis. The LVC followers, the gain1 pair and its cascodes are common
centroid with dummies at each end, the strobe's dummy gain1 mirrors its replica, and the gain1, gain2 and
strobe outputs cross once. The delay line, the latch and the converter sit on the axis. Magic extracts
capacitance only, and `layout/merge.py` merges the MOS fingers of that netlist, which every detector bench
and the whole bench simulate. The other cells (bias, rfclk and the clock converter) stay schematics.

![drawn detector](doc/detector_layout.png)

## 5 Use

`make demo` runs the whole circuit at the typical corner for a 200 ps interval and prints N, the interval
that N stands for, POL and ERR, with the rows of the whole bench. `make` alone builds the d_cosim library
of the logic, the logic's power estimate, the drawn detector and its extracted netlist from source.

`make test` runs the Python tests, the logic testbench, the levels bench at every corner and the sign-off
of every configuration in `signoff/`, and prints `signoff/pending`. One bench at the typical corner runs
with `make threshold` (also `span`, `clkq`, `walk`, `speed`, `levels`, `whole`). `make crossed` runs the
clkq, levels and whole benches at the crossed corners of `benches/crossed.toml` (doc/crossed_corners.md),
outside CI, and `make picture` redraws `doc/detector_layout.png`. `make plots` runs the curves and model
benches at tt and draws the datasheet's curves (doc/decision.png, clock_to_q.png, count.png, inl.png), and
`make model-params` writes the parameters of the logic testbench's model detectors (model/params_tt.txt)
from the model bench at tt. Both run outside CI, and each names its commit in what it writes.

## 6 Tools

The project needs the tools below. CI installs make, patch, numpy and pytest, and checks that the others
are on the path.

| Tool | Use |
|------|-----|
| ngspice 45 with XSPICE d_cosim | every bench |
| Verilator (through `ngspice vlnggen`) | the logic in d_cosim |
| Icarus Verilog | the logic testbenches, the reset test and the model's sweep |
| Yosys with read_slang, OpenSTA | the logic's power estimate |
| OpenROAD flow scripts in `$FLOW_HOME` | place and route of the logic (logic/flow/) |
| KLayout's Python module in `$PYTHON_EXE` | the detector's layout and its picture |
| Magic and netgen | extraction and LVS through `signoff` |
| Python 3 with numpy and pytest | measurement code and its tests |
| matplotlib | the datasheet's curves (`make plots`, outside CI) |
| IHP SG13G2 PDK under `$PDK_ROOT` | devices, corners, PCells and standard cells |
| `signoff` | the project's sign-off |

`signoff` judges every figure against the locked limits in `signoff/vernier.limits.toml` and
`signoff/detector.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends
in SIGNOFF OPEN has every failing item on the list in `signoff/pending`.

## 7 Documents

| File | Content |
|------|---------|
| `doc/datasheet.md` | the datasheet: characteristics at every corner, timing, layout, model |
| `doc/design_review.rst` | review findings of the plan and of the first cut, with the bench or test that covers each |
| `doc/failures.md` | design failures met, with cause and fix |
| `doc/crossed_corners.md` | the front end at supply, temperature and passive corners that no locked corner holds |
| `logic/README.md` | the beat logic: ports, parameters, latencies, testbenches and the OpenROAD flow |
