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

## 2 Results

RESULTS_TABLE

## 3 Use

`make demo` runs the whole circuit at the typical corner for a 200 ps interval and prints the count,
with the distance of the D1 and D2 changes from CLK, the largest collector-emitter voltage and the power.

`make test` runs the Python tests, the logic testbench and the sign-off of every configuration in
`signoff/`, and prints `signoff/pending`. `make` alone builds the d_cosim library of the logic and the
logic's power estimate from source. One bench at the typical corner runs with `make threshold` (also
`span`, `clkq`, `walk`, `speed`, `levels`, `whole`).

## 4 Tools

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

## 5 Documents

| File | Content |
|------|---------|
| `doc/design_review.rst` | review findings of the plan, with the bench or test that covers each |
| `doc/failures.md` | design failures met, with cause and fix |
| `logic/README.md` | the beat logic: ports, parameters, latencies |
