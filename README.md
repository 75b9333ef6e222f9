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

RESULTS_TABLE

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
