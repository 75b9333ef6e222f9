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

 each detector (cells/detector.spice)
   A, B ─► lvc ─► gain1 ─► gain2 ─► latch (master, slave) ─► cml2cmos ─► Q
              BL ─► strobe (AL: dummy load) ──► strobe pulse ─┘
```

## 2 Ports

The top cell `vernier` (cells/vernier.spice) and the logic (logic/) have the ports below. Clocks are
driven through 50 ohm with edges of 100 ps or less. The permitted input range is VCC-0.9 V to VCC-0.1 V
while VCC is applied, which holds an 800 mV swing about VTH, and an open input is held at VCC-0.5 V by
20 kohm to VMID.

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

The table below is `spec/table.md` of the sign-off in the CI run of commit 71908b1 (`.ci/run` on a clean clone, 2026-12-20, 35 minutes on 8 cores, last line SIGNOFF OPEN). Every figure comes from the schematic:
no block is drawn or extracted yet. Rows without a figure belong to parts that are not built yet, and
each stands in `signoff/pending` with its reason. The power row includes 6.71 mW of the logic, an
estimate by OpenSTA on a Yosys synthesis of logic/ with the kit's typical Liberty, because the logic runs
in d_cosim and draws no supply current there.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Decision span: skew span around the detector's own threshold in which the latch misses full swing, 1 GHz | at most 2 | 0.0625 | ps | tt | 0.0625 | 0.0625 | met on the schematic |
| Offset before trim: zero-skew threshold, mean -/+ 3 sigma of fixed-seed mismatch samples | at least -8, at most 8 | 3.6332 | ps | tt, 3sigma of 30 samples | -3.5293 | 3.6332 | met on the schematic |
| Clock-to-Q: strobing input edge to latch output crossing, 1 GHz inputs | at most 400 | 54.73 | ps | ss_hot | 26.55 | 54.73 | met on the schematic |
| Whole circuit at typical: counted interval minus skew / 9.9 ps | at least -1, at most 1 | 0.495 | counts | tt skew_ps=500 | -0.202 | 0.495 | met on the schematic |
| Whole circuit at every corner, 200 ps: counted interval minus skew / 9.9 ps | at least -1, at most 1 | -0.202 | counts | tt skew_ps=200 | -0.202 | -0.202 | met on the schematic |
| Device stress: largest npn13G2 collector-emitter voltage over the whole run | at most 1.5 | 1.4416 | V | ff_cold skew_ps=200 | 1.3633 | 1.4416 | met on the schematic |
| Power of the CML and logic supplies together, 1 GHz inputs | at most 190 | 173.78 | mW | tt skew_ps=200 | 173.78 | 173.78 | met on the schematic |
| Linearity on the model: largest \|INL\| over 0 to 900 ps, skew in 1 ps steps | at most 0.3 |  | counts |  |  |  | not measured |
| Model's zero-skew threshold minus the extracted transistors' | at least -1, at most 1 |  | ps |  |  |  | not measured |
| Self-checking bench of the logic around the model: failed checks | at most 0 |  |  |  |  |  | not measured |
| Reset test in Icarus: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Worst setup or hold slack at the slow corner, routed | at least 0 |  | ns |  |  |  | not measured |
| Worst setup or hold slack at the fast corner, routed | at least 0 |  | ns |  |  |  | not measured |
| On-chip variation derate applied to both timing corners | at least 5 |  | % |  |  |  | not measured |
| Routed with no violation: detailed-route and antenna violations | at most 0 |  |  |  |  |  | not measured |
| Amplitude walk: threshold shift for input swings from 200 to 800 mV | at most 10 | 10.864 | ps | ss_hot | 2.2011 | 10.864 | missed on the schematic (stretch) |
| Speed: wrong decisions at 1.5 GHz inputs | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic (stretch) |

Other figures of the same run, all from the schematic, are listed below.

| Figure | tt | ss_cold | ss_hot | ff_cold | Bench |
|--------|----|---------|--------|---------|-------|
| Strobe pulse width (ps) | 260.0 | 304.1 | 333.2 | 208.0 | span |
| Gain at the decision instant (V/V) | 26.61 | 28.16 | 19.64 | 30.41 | span |
| Noise-limited span, estimate from .noise (ps) | 0.2247 | 0.2133 | 0.2476 | 0.2212 | span |
| Decision instant after the window's middle (ps) | 3.2006 | 3.5533 | 7.2430 | 1.4674 | walk |
| Threshold shift, 200 to 800 mV (ps, stretch) | 4.8009 | 5.3300 | 10.8645 | 2.2011 | walk |
| D1, D2 change after CLK rise (period) | 0.443 to 0.444 | 0.429 to 0.431 | 0.413 to 0.417 | 0.458 to 0.459 | whole, 200 ps |
| Count N at 200 ps | 20 | 20 | 20 | 20 | whole, 200 ps |
| Power, VCC + VDDL + logic estimate (mW) | 166.23 + 0.84 + 6.71 | 149.86 + 0.61 + 6.71 | 107.11 + 0.50 + 6.71 | 223.92 + 1.56 + 6.71 | whole, 200 ps |
| Largest static Vce, all states (V) | 1.2807 | 1.3004 | 1.2029 | 1.3172 | levels |
| Largest forward Vbc, all states (V) | 0.3754 | 0.3909 | 0.3823 | 0.3656 | levels |
| gain1 tail headroom, least (V) | 0.8020 | 0.4355 | 0.6477 | 1.0536 | levels |
| Largest sg13_lv stress while VDDL ramps (V) | 1.2003 | 1.0804 | 1.0801 | 1.3018 | levels |

## 4 Use

`make demo` runs the whole circuit at the typical corner for a 200 ps interval and prints the count,
with the distance of the D1 and D2 changes from CLK, the largest collector-emitter voltage and the power.

`make test` runs the Python tests, the logic testbench and the sign-off of every configuration in
`signoff/`, and prints `signoff/pending`. `make` alone builds the d_cosim library of the logic and the
logic's power estimate from source. One bench at the typical corner runs with `make threshold` (also
`span`, `clkq`, `walk`, `speed`, `levels`, `whole`).

## 5 Tools

The project needs the tools below. CI installs make, numpy and pytest, and checks that the others are on
the path.

| Tool | Use |
|------|-----|
| ngspice 45 with XSPICE d_cosim | every bench |
| Verilator (through `ngspice vlnggen`) | the logic in d_cosim |
| Icarus Verilog | the logic testbench |
| Yosys with read_slang, OpenSTA | the logic's power estimate |
| Python 3 with numpy and pytest | measurement code and its tests |
| IHP SG13G2 PDK under `$PDK_ROOT` | devices, corners and standard cells |
| `signoff` | the project's sign-off |

`signoff` judges every figure against the locked limits in `signoff/vernier.limits.toml`. Only a run
whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failing item on
the list in `signoff/pending`.

## 6 Documents

| File | Content |
|------|---------|
| `doc/design_review.rst` | review findings of the plan, with the bench or test that covers each |
| `doc/failures.md` | design failures met, with cause and fix |
| `logic/README.md` | the beat logic: ports, parameters, latencies |
