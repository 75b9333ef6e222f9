<!-- ------------------------------------------------------------------------------ -->
<!-- datasheet.md    Vernier time-interval front end, IHP SG13G2                  -->
<!-- ------------------------------------------------------------------------------ -->

# Vernier time-interval front end, IHP SG13G2

## 1 Description

The front end measures the interval from a marker clock S1 to a driver output S2, both at 1.00 GHz, by
the digital vernier method. A reference RF runs at 1.0101 GHz (990.099 ps), so each RF cycle moves RF's
rising edge 9.90 ps earlier against S1 and S2, and the beat period is exactly 101 RF cycles. Three
in-phase skew detectors in npn13G2 current-mode logic sample one clock at the rising edge of another:
D1 samples S1 at RF, D2 samples S2 at RF and D3 samples S1 at S2. Each detector turns the skew into a
held voltage while both inputs slew, amplifies it in two resistively loaded stages and captures it in a
strobed master-slave latch, so a decision never rests on the metastable window of a flip-flop. The beat
logic counts RF cycles from the in-phase fall of D2 to the next one of D1. That count N, 0 to 100, is the
interval modulo 1 ns in steps of 9.90 ps, and D3 gives the polarity flag POL.

The detector is the in-phase skew detector of T. Otsuji, "A Picosecond-Accuracy, 700-MHz Range,
Si-Bipolar Time Interval Counter LSI" (IEEE Journal of Solid-State Circuits, 1993), section III-B, and the
beat arming follows its edge-count trigger, section III-D.

## 2 Block diagram

```
 S1 ──┬──────────► D1.A
      └──────────► D3.A            D1, D2, D3 ─┐
 S2 ──┬──────────► D2.A                        ├─► vernier_logic ─► N[6:0], POL, DONE, ERR
      └──────────► D3.B            CLK ────────┘
 RF ──┬──────────► D1.B, D2.B
      └─► rfclk ─► cml2cmos ─► CLK
 IBIAS ─► bias ─► VBN to every tail, VR to every cascode, VMID to the pads

 each detector
   A, B ─► lvc ─► gain1 ─► gain2 ─► latch (master, slave) ─► cml2cmos ─► Q
              BL ─► strobe (gain1 replica, AL: gain1 dummy) ─► master pulse, slave window ─┘
```

The cells are listed below. Each is one file in cells/.

| Cell | Function |
|------|----------|
| bias | VBN from the 100 uA IBIAS, VR for the cascodes, VMID for the pads |
| lvc | A and B emitter followers with decoupled collectors, pads held at VMID by 20 kohm |
| gain1 | first differential stage, 0.4 V swing |
| gain2 | second differential stage, 0.3 V swing |
| strobe | gain1 replica and dummy, four-stage delay line, master pulse gate, slave window gate |
| latch | master and slave, with their strobe followers |
| cml2cmos | converter to CMOS on VDDL |
| rfclk | RF against VTH, to CLK through a cml2cmos |

## 3 Ports

The top cell `vernier` (cells/vernier.spice) and the logic (logic/) have the ports below. Clocks are
driven through 50 ohm with edges of 100 ps or less.

| Port | Direction | Level | Function |
|------|-----------|-------|----------|
| S1, S2, RF | in | VCC-0.3 V high, VCC-0.7 V low (200 to 800 mV about VTH) | marker, driver output, reference |
| VTH | in | VCC-0.5 V, DC | midpoint of the input clocks |
| IBIAS | in | 100 uA into the pin | sets every tail current |
| RST_N, START | in | CMOS on VDDL | reset, start of a measurement |
| D1, D2, D3 | out | CMOS on VDDL | detector decisions |
| CLK | out | CMOS on VDDL | RF clock for the logic |
| N[6:0], POL, DONE, ERR | out | CMOS on VDDL | count, polarity, result valid, timeout |
| VCC | supply | 3.0 to 3.6 V | CML |
| VDDL | supply | 1.08 to 1.32 V | converters and logic |
| VEE | supply | 0 V | ground |

## 4 Operating conditions

The front end is specified over the conditions below. Inputs must stay between VCC-0.9 V and VCC-0.1 V
while VCC is applied. An open input is held at VMID = VCC-0.75 V through 20 kohm, below VTH, so it reads
low and an open RF stops CLK at a rail.

| Condition | Range |
|-----------|-------|
| CML supply VCC | 3.0 to 3.6 V |
| logic supply VDDL | 1.08 to 1.32 V |
| temperature | 0 to 100 C |
| input clocks | 1.00 GHz (S1, S2), 1.0101 GHz (RF), 200 to 800 mV about VTH, 100 ps edges |

The corners of the sign-off are named by their purpose.

| Corner | Process | VCC | VDDL | Temp | Passives, HBT | Purpose |
|--------|---------|-----|------|------|---------------|---------|
| tt | tt | 3.3 V | 1.2 V | 27 C | typical | typical |
| ss_cold | ss | 3.0 V | 1.08 V | 0 C | wcs | headroom |
| ss_hot | ss | 3.0 V | 1.08 V | 100 C | wcs | speed |
| ff_cold | ff | 3.6 V | 1.32 V | 0 C | bcs | device stress |

## 5 Electrical characteristics

The figures in this section come from the CI run of commit {{COMMIT}} ({{CIRUN}}). Every detector row and
the whole circuit run on the drawn detector, extracted with its wiring capacitance. The bias cell, rfclk
and the clock converter are schematics, which is why the sign-off labels every row "on the schematic".
The model rows come from the real-number model, whose parameters the same run fitted to block
simulations at each corner. The power row includes {{LOGICPOWER}} mW of the logic, an estimate by OpenSTA
on a Yosys synthesis with the typical Liberty, because the logic runs in d_cosim and draws no supply
current there.

The sign-off of the front end held the rows of the specification as below.

{{ROWS}}

The drawn detector's own sign-off held the rows below, with zero DRC errors and an LVS match.

{{DETECTOR}}

The figures of the same run at each corner are listed below. The tables are printed by `doc/tables.py`
from the run's folder.

{{CORNERS}}

## 6 Detector curves

The held output and the clock-to-Q of the extracted detector at tt are plotted below against the skew's
distance from the threshold. Each point is a decision that changes the output: below the threshold after
two decisions of 1, as in operation, and above the threshold after two decisions of 0, each side measured
from its own threshold. The two thresholds differ by {{HYSTERESIS}} ps, the latch's hysteresis referred
to the pads. In a noiseless transient the output reaches full swing within {{FINEST}} ps of the
threshold, and the clock-to-Q stays within {{CLKQSPREAD}}, because the slave passes only once the master
has regenerated. The noise of the gain chain sets the practical span, about {{NOISESPAN}} ps at tt by the
estimate from .noise in section 5.

![held decision against skew](decision.png)

![clock-to-Q against skew](clock_to_q.png)

The curves come from `make plots` ({{PLOTRUN}}), which runs the curves bench (`benches/curves.py`) and the
model bench at tt.

## 7 Timing

The detector's timing at tt is summarised below. The limits hold at every corner, as section 5 shows.

| Step | tt | Limit |
|------|----|-------|
| pads to latch input, A and B paths (model fit) | {{DELAYS}} | |
| decision instant after B's crossing (model fit) | {{STROBE}} ps | |
| decision instant after the window's middle, A's and B's swing | {{INSTANT}} ps | 2 ps, design rule |
| strobe pulse width | {{PULSE}} ps | 200 to 400 ps, design rule |
| strobing edge to the latch output crossing | {{CLKQ}} ps | 400 ps |
| B's crossing to D, full input (model fit) | {{BTOQ}} ps | |
| D1, D2 change after CLK's rising edge | {{DEDGE}} of the period | 0.25 to 0.75 |

The logic's latencies are counted in CLK edges and hold for its default parameters.

| Event | Edges |
|-------|-------|
| START sampled to DONE and ERR cleared | 3 |
| START sampled to the first D2 fall that can begin the count | 2 or more |
| stopping D1 fall sampled to DONE rising | 8 |
| START sampled to DONE with ERR, no D2 fall | 303 |
| D2 fall that begins the count sampled to DONE with ERR, no D1 fall | 110 |
| START sampled to DONE, longest valid count (N = 100) | 210 |

N, POL and ERR are loaded one cycle before DONE rises, so N can be captured on the rising edge of DONE.
RST_N clears every register without a clock and leaves N, POL, DONE and ERR at zero.

## 8 Logic

The logic is synthesisable SystemVerilog in logic/ (logic/README.md). It is placed and routed by the
stock OpenROAD flow of the PDK's sg13g2_stdcell library (`logic/flow/flow.sh`), with both the slow
(1.08 V, 125 C) and the fast (1.32 V, -40 C) Liberty and a 5 % derate at each. D1 and D2 are constrained
to change between 0.587 and 0.629 of the period after CLK, the window of the whole-circuit bench over the
four corners. The flow's figures in the same CI run are below.

| Figure | Value |
|--------|-------|
{{FLOW}}

The slow corner misses by {{SLOWMISS}} ps, on paths from finish[3] to N and from the count enable to
the low digit, through a buffer and one or two gates, against 0.3 to 0.4 ns of clock-to-Q and 0.26 ns of
setup of the slow Liberty. The row stands open with its attempts (section 11). The testbench around the
model reported {{LOGICFAIL}} failed checks, and the reset test {{RESETUNK}} unknown outputs.

## 9 Layout

One detector is drawn by `layout/detector.py` from the PDK's PCells and the npn13G2 cell. The A and B
paths are mirror images about the vertical axis. The LVC followers, the gain1 pair and its cascodes are
common centroid with dummies, the loads and tails are interdigitated, the strobe's dummy gain1 mirrors
its replica, and the gain1, gain2 and strobe outputs cross once. The delay line, the latch and the
converter sit on the axis.

| Figure | Value |
|--------|-------|
| area | {{AREA}} um2 |
| wiring capacitance, extracted | {{WIRING}} fF |
| DRC errors | 0 |
| LVS | match |
| threshold at tt, schematic | {{SCHEMTH}} ps |
| threshold at tt, extracted | {{EXTTH}} ps |

![drawn detector](detector_layout.png)

## 10 Model

The real-number model (`model/detector.sv`) describes one detector by its equations. At each rising edge
of B it waits for the decision instant, reads the two pads' levels through their own path delays,
amplifies their difference by the chain's gain with its offset and saturation, adds the latch's offset
and its hysteresis toward the last decision, and sets Q after the clock-to-Q plus tau times ln(swing /
input) of regeneration. A timing noise from .noise of the gain chain, labelled as an estimate, is drawn
from a seeded normal distribution for every decision. The parameters come from a file that the model
bench fits at each corner to block simulations (`benches/model_fit.py`): the data chain with the strobe
and latch as loads, the latch and converter on a held input, and rfclk with its converter, each with the
extracted wiring capacitance of the drawn detector on its nets. The fit checks that the fitted model
reproduces the block runs it came from. The parameters of the same CI run are below.

{{PARAMS}}

Three model detectors with the real logic count every skew from 0 to 900 ps in 1 ps steps. The model's
threshold is predicted from the fitted parameters by its own search and compared with the threshold of
the extracted detector found in the same run. Both agree within {{THERR}} ps at every corner, and the
largest INL is {{INLMAX}} count, most of which is the 1 ps step of the sweep against the 9.90 ps count.

![count against interval](count.png)

![INL against interval](inl.png)

The model hides no regeneration behind the slave, so for inputs of a few millivolts it puts Q 16 to 40 ps
later than the block runs. It takes one clock-to-Q for both edges of Q, which differ by up to 22 ps at
ss_cold. Neither affects the rows, because the logic samples D near the middle of the CLK period.

## 11 Open items and runs not made

The items below are open, each with its reason in `signoff/pending`.

| Item | Figure | Bound | Status |
|------|--------|-------|--------|
| slack_slow | {{SLACKSLOW}} ns | 0 ns or more | missed after five attempts |
| amplitude_walk (stretch) | {{WALKMAX}} ps at ss_hot | 10 ps | missed at ss_hot after three attempts |
| decision instant, design rule | {{INSTANTMAX}} ps at ss_hot | 2 ps | missed at tt and ss_hot |
| forward Vbc, design rules | {{VBCMAX}} V during edges | 0.4 V static 0.3 V | exceeded (level-rule) |

The crossed supply and temperature corners (doc/crossed_corners.md) were run with the clkq, levels and
whole benches only, outside CI. Mismatch samples were run at tt in CI (30 seeds) and at ss_hot once
outside CI. The whole circuit was run at 200 ps at every corner and at 50, 200 and 500 ps at tt, not over
the whole range on transistors, which the model covers. The out-phase mode, averaging over several beats,
the register interface, a trimmed input offset and a one-shot trigger path are not part of this design.
