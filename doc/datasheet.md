<!-- ------------------------------------------------------------------------------ -->
<!-- datasheet.md    Vernier time-interval front end, IHP SG13G2                  -->
<!-- ------------------------------------------------------------------------------ -->

# Vernier time-interval front end, IHP SG13G2

## 1 Description

The front end measures the interval from a marker clock S1 to a driver output S2, both at 1.00 GHz, by
the digital vernier method. A reference RF runs at 1.0100 GHz (990.099 ps), so each RF cycle moves RF's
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
driven through 50 ohm with 100 ps edges, alike on S1, S2 and RF. An edge on S1 or S2 faster than RF's
moves that detector's threshold and can put the count more than one count out.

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
low and an open RF stops CLK at a rail. IBIAS must flow whenever VCC is applied. With VCC on and no
IBIAS, the bias follower's collector-emitter voltage exceeds the specification's 1.5 V.

| Condition | Range |
|-----------|-------|
| CML supply VCC | 3.0 to 3.6 V |
| logic supply VDDL | 1.08 to 1.32 V |
| temperature | 0 to 100 C |
| input clocks | 1.00 GHz (S1, S2), 1.0100 GHz (RF), 200 to 800 mV about VTH, one swing on S1, S2 and RF, 100 ps edges |

The corners of the sign-off are named by their purpose.

| Corner | Process | VCC | VDDL | Temp | Passives, HBT | Purpose |
|--------|---------|-----|------|------|---------------|---------|
| tt | tt | 3.3 V | 1.2 V | 27 C | typical | typical |
| ss_cold | ss | 3.0 V | 1.08 V | 0 C | wcs | headroom |
| ss_hot | ss | 3.0 V | 1.08 V | 100 C | wcs | speed |
| ff_cold | ff | 3.6 V | 1.32 V | 0 C | bcs | device stress |

## 5 Electrical characteristics

The figures in this section come from the CI run of commit cd97231 (`.ci/run` on a clean clone with an
empty HOME, 2026-12-20, 26.9 minutes on 8 cores and 150.7 CPU minutes). Every detector row and the whole
circuit run on the drawn detector, extracted with its wiring capacitance. The bias cell, rfclk and the
clock converter are schematics, which is why the sign-off labels every row "on the schematic". The model
rows come from the real-number model, whose parameters the same run fitted to block simulations at each
corner. The power rows include 7.20 mW of the logic, an estimate by OpenSTA on a Yosys synthesis with the
typical Liberty, from the switching activity of a gate-level simulation of one 200 ps measurement in
Icarus (6.89 mW at OpenSTA's default activity), because the logic runs in d_cosim and draws no supply
current there.

The CI run of commit 4ae34ab, whose drawn detector adds the substrate ties of section 9, reached the same
verdicts. Its rows differ from the tables below only in clock_to_q (212.39 ps at ss_hot, in both
sign-offs), decision_instant (-0.8388 to 0.791 ps), a_path (-0.9789 to -0.1402 ps) and the least Vce of
vce_max and vce_margin (1.3211 V). Fourteen figures of the tables at each corner and of the model's
parameters (section 10) differ by one unit in their last digit.

The sign-off of the front end held the rows of the specification and of the project as below. The only
row missed is slack_slow, which stands open in `signoff/pending`. The stretch row amplitude_walk is met
with one input from 200 to 800 mV and the other at 400 mV; with one at 200 mV and the other at 800 mV it
is missed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Decision span: skew span around the detector's own threshold in which the latch misses full swing, 1 GHz | at most 2 | 0.1 | ps | tt | 0.1 | 0.1 | met on the schematic |
| Offset before trim: zero-skew threshold, mean -/+ 3 sigma of fixed-seed mismatch samples | at least -8, at most 8 | 3.6761 | ps | tt, 3sigma of 30 samples | -3.6176 | 3.6761 | met on the schematic |
| Clock-to-Q: strobing input edge to latch output crossing, 1 GHz inputs | at most 400 | 212.38 | ps | ss_hot | 134.74 | 212.38 | met on the schematic |
| Whole circuit at typical: counted interval minus skew / 9.9 ps | at least -1, at most 1 | 0.495 | counts | tt skew_ps=500 | -0.202 | 0.495 | met on the schematic |
| Whole circuit at every corner, 200 ps: counted interval minus skew / 9.9 ps | at least -1, at most 1 | -0.202 | counts | tt skew_ps=200 | -0.202 | -0.202 | met on the schematic |
| Device stress: largest npn13G2 collector-emitter voltage over the whole run | at most 1.5 | 1.4374 | V | ff_cold skew_ps=200 | 1.321 | 1.4374 | met on the schematic |
| Power of the CML and logic supplies together, 1 GHz inputs | at most 190 | 162.61 | mW | tt skew_ps=200 | 162.61 | 162.61 | met on the schematic |
| Linearity on the model: largest \|INL\| over 0 to 900 ps, skew in 1 ps steps | at most 0.3 | 0.0807 | counts | tt | 0.0807 | 0.0807 | met on the schematic |
| Model's zero-skew threshold minus the extracted transistors' | at least -1, at most 1 | 0.0324 | ps | ff_cold | 0.0321 | 0.0324 | met on the schematic |
| Self-checking bench of the logic around the model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack at the slow corner, routed | at least 0 | -0.0196 | ns | tt | -0.0196 | -0.0196 | missed |
| Worst setup or hold slack at the fast corner, routed | at least 0 | 0.1028 | ns | tt | 0.1028 | 0.1028 | met |
| On-chip variation derate applied to both timing corners | at least 5 | 5 | % | tt | 5 | 5 | met |
| Routed with no violation: detailed-route and antenna violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Amplitude walk: threshold shift for input swings from 200 to 800 mV | at most 10 | 3.8104 | ps | tt | 2.3405 | 3.8104 | met on the schematic (stretch) |
| Speed: wrong decisions at 1.5 GHz inputs | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic (stretch) |
| Largest wiring capacitance difference between the two nets of a pair, extracted detector | at most 1 | 0.795 | fF | tt | 0.795 | 0.795 | met |
| Wiring capacitance difference between AL and BL, extracted detector | at most 2 | 1.343 | fF | tt | 1.343 | 1.343 | met |
| Systematic offset: zero-skew threshold of the nominal extracted detector | at least -1, at most 1 | 0.0681 | ps | tt | 0.0678 | 0.0681 | met on the schematic |
| Threshold and offset benches simulate the extracted detector | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Decision-span bench simulates the extracted detector | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Clock-to-Q bench simulates the extracted detector | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Whole-circuit bench simulates the extracted detectors | at least 1 | 1 |  | tt skew_ps=200 | 1 | 1 | met on the schematic |
| Decision instant after the window's middle: A's shift less the A path's term, over 1.5 | at least -1, at most 1 | -0.8386 | ps | tt | -0.8386 | 0.7911 | met on the schematic |
| A path's own delay change from 200 to 800 mV, A's follower at its pins | at least -1.5, at most 1.5 | -0.979 | ps | ff_cold | -0.979 | -0.1406 | met on the schematic |
| Threshold shift with A's swing from 200 to 800 mV, B at 400 mV | at most 3 | 2.0718 | ps | tt | 0.358 | 2.0718 | met on the schematic |
| Threshold shift with B's swing from 200 to 800 mV, A at 400 mV | at most 3 | 2.9202 | ps | tt | 1.1984 | 2.9202 | met on the schematic |
| Whole circuit, S1 at 800 mV and S2 at 200 mV, 200 ps: counted interval minus skew / 9.9 ps | at least -1, at most 1 | -0.202 | counts | ss_hot s1_mv=800 s2_mv=200 skew_ps=200 | -0.202 | -0.202 | met on the schematic |
| Power of both supplies and the logic's estimate at simulated activity, 1 GHz inputs | at most 175 | 162.61 | mW | tt skew_ps=200 | 162.61 | 162.61 | met on the schematic |
| Largest npn13G2 collector-emitter voltage over the whole run, 800 mV edges included | at most 1.45 | 1.4374 | V | ff_cold skew_ps=200 | 1.321 | 1.4374 | met on the schematic |
| Largest npn13G2 collector-emitter voltage in every static pad state, VCC-0.9 V to VCC-0.1 V and open | at most 1.45 | 1.3305 | V | ff_cold | 1.2243 | 1.3305 | met on the schematic |
| sg13_lv stress while VDDL ramps after VCC: VDDL plus 0.3 V minus the largest voltage across a device | at least 0 | 0.2996 | V | ss_cold | 0.2996 | 0.3179 | met on the schematic |

The drawn detector's own sign-off held the row below, with zero DRC errors and an LVS match.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Clock-to-Q of the drawn detector, extracted: strobing input edge to latch output crossing, 1 GHz inputs | at most 400 | 212.38 | ps | ss_hot | 134.74 | 212.38 | met |

The figures of the same run at each corner are listed below. The tables are printed by `doc/tables.py`
from the run's folder. The decision instant is what remains of A's threshold shift once the A path's own
term, the change of A's follower delay between 200 and 800 mV, is taken out, divided by 1.5. The master
clock pair crosses before that instant, because the master keeps tracking until its clock follower has
slewed the far side of the pair down, and the crossing is listed for reference.

| Figure | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Threshold, nominal (ps) | 0.0681 | 0.0681 | 0.0681 | 0.0678 | threshold |
| Decision span (ps) | 0.1000 | 0.1000 | 0.1000 | 0.1000 | span |
| Noise-limited span, estimate from .noise (ps) | 0.2297 | 0.2161 | 0.2533 | 0.2264 | span |
| Gain at the decision instant (V/V) | 26.19 | 27.95 | 18.10 | 31.03 | span |
| Strobe pulse width (ps) | 317.5 | 354.7 | 394.7 | 264.3 | span |
| Least abs(QP-QN) over a held cycle (V) | 0.2066 | 0.2104 | 0.2077 | 0.2026 | span |
| Clock-to-Q, largest of four cases (ps) | 163.99 | 179.55 | 212.38 | 134.74 | clkq |
| Decision instant after the window's middle (ps) | -0.84 | 0.79 | -0.19 | -0.41 | walk |
| A path's own delay change, 200 to 800 mV (ps) | -0.81 | -0.83 | -0.14 | -0.98 | walk |
| Threshold shift with A's swing, 200 to 800 mV (ps) | 2.07 | 0.36 | 0.43 | 1.59 | walk |
| Threshold shift with B's swing, 200 to 800 mV (ps) | 2.92 | 1.29 | 1.20 | 1.72 | walk |
| Threshold shift, all five searches (ps, stretch) | 3.81 | 2.98 | 3.37 | 2.34 | walk |
| Master clock crossing after the window's middle (ps) | -6.58 | -6.28 | -10.73 | -4.39 | walk |
| Wrong decisions at 1.5 GHz (stretch) | 0 | 0 | 0 | 0 | speed |
| Count N at 200 ps | 20 | 20 | 20 | 20 | whole |
| Count error at 200 ps (counts) | -0.202 | -0.202 | -0.202 | -0.202 | whole |
| D1, D2 change after CLK rise, least (period) | 0.608 | 0.621 | 0.630 | 0.592 | whole |
| D1, D2 change after CLK rise, most (period) | 0.609 | 0.622 | 0.632 | 0.592 | whole |
| Largest Vce over the run (V) | 1.3957 | 1.4035 | 1.3210 | 1.4374 | whole |
| Largest forward Vbc over the run (V) | 0.4041 | 0.4192 | 0.4157 | 0.3885 | whole |
| Power of VCC (mW) | 154.57 | 138.18 | 97.08 | 210.26 | whole |
| Power of VDDL (mW) | 0.84 | 0.61 | 0.49 | 1.56 | whole |
| Power with the logic's estimate (mW) | 162.61 | 145.99 | 104.77 | 219.02 | whole |
| Largest Vce, static pad states (V) | 1.2919 | 1.3116 | 1.2243 | 1.3305 | levels |
| sg13_lv stress margin while VDDL ramps (V) | 0.2997 | 0.2996 | 0.2999 | 0.3179 | levels |
| Model threshold (ps) | 0.0244 | 0.0244 | 0.0342 | 0.0244 | model |
| Model threshold minus extracted (ps) | 0.0323 | 0.0322 | 0.0321 | 0.0324 | model |
| INL of the model, 0 to 900 ps (counts) | 0.081 | 0.081 | 0.081 | 0.081 | model |

The decision span reads 0.1 ps, the resolution of the threshold search, at every corner, because the
latch reaches full swing at both ends of the final bracket. Section 6 resolves it further, and the
noise-limited estimate is the practical figure.

The VCC current of each cell at its operating point, with the pads split at 400 mV, comes from the levels
bench of the same run. The front end draws three detectors, rfclk, the clock converter and the bias
cell, less the pad-bias current of two detectors, which the bias cell's VMID sink carries.

| VCC current (mA) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| lvc | 2.28 | 2.26 | 1.64 | 2.81 |
| gain1 | 1.01 | 1.00 | 0.73 | 1.25 |
| gain2 | 1.24 | 1.23 | 0.90 | 1.53 |
| strobe | 6.02 | 5.95 | 4.34 | 7.43 |
| latch | 2.68 | 2.56 | 1.97 | 3.31 |
| cml2cmos | 0.81 | 0.81 | 0.59 | 1.00 |
| detector | 14.05 | 13.81 | 10.16 | 17.34 |
| rfclk | 3.29 | 3.26 | 2.37 | 4.07 |
| cml2cmos of the clock | 0.81 | 0.81 | 0.59 | 1.00 |
| bias | 1.30 | 1.30 | 0.98 | 1.57 |
| front end, three detectors | 47.51 | 46.75 | 34.38 | 58.62 |

With unequal swings of S1 and S2 the whole circuit counted the intervals below at 200 ps, RF at 400 mV
and at the whole bench's one RF phase. The first line is the sign-off's row count_unequal_swings, the
others come from `make unequal` on commit 1f7b023, whose cells, layout and whole bench are those of
cd97231.

| S1 | S2 | Corner | N | Count error | Run |
|----|----|--------|---|-------------|-----|
| 800 mV | 200 mV | ss_hot | 20 | -0.202 | CI run, row count_unequal_swings |
| 800 mV | 200 mV | tt | 19 | -1.202, missed | make unequal |
| 200 mV | 800 mV | tt | 21 | +0.798 | make unequal |
| 200 mV | 800 mV | ss_hot | 21 | +0.798 | make unequal |

Three of the four pairings move the count by one from the equal-swing count of 20. Unequal swings move
a detector's threshold far more than one input's swing alone does. With one input at 200 mV and the
other at 800 mV the threshold moves by more than 10 ps, and unequal swings of S1 and S2 put the count
beyond +-1 at every corner at some RF phase. The count is therefore specified with one swing on S1, S2
and RF (section 4), and the miss stands in `signoff/pending`.

## 6 Detector curves

The held output and the clock-to-Q of the extracted detector at tt are plotted below against the skew's
distance from the threshold. Each point is a decision that changes the output: below the threshold after
two decisions of 1, as in operation, and above the threshold after two decisions of 0, each side measured
from its own threshold. The two thresholds differ by 0.010 ps, the detector's hysteresis referred
to the pads. In a noiseless transient the output reaches full swing within 0.0015 ps of the
threshold, and the clock-to-Q stays within 159.9 to 164.4 ps, because the slave passes only once the master
has regenerated. The noise of the gain chain sets the practical span, about 0.23 ps at tt by the
estimate from .noise in section 5.

![held decision against skew](decision.png)

![clock-to-Q against skew](clock_to_q.png)

The curves come from `make plots` at commit cd97231, which runs the curves bench (`benches/curves.py`)
and the model bench at tt.

## 7 Timing

The detector's timing at tt is summarised below, with the specification's limit or the plan's budget for
each step and the worst corner.

| Step | tt | Worst corner | Bound |
|------|----|--------------|-------|
| pads to latch input, A and B paths (model fit) | 35.51 and 35.24 ps | | |
| decision instant after B's crossing (model fit) | 39.00 ps | | |
| decision instant after the window's middle | -0.84 ps | 0.79 ps, ss_cold | 1 ps (plan), met |
| A path's own delay change, 200 to 800 mV | -0.81 ps | -0.98 ps, ff_cold | 1.5 ps (plan), met |
| threshold shift, A's and B's swing from 200 to 800 mV | 2.07 and 2.92 ps | 2.92 ps, tt | 3 ps (plan), met |
| strobe pulse width | 317.5 ps | 394.7 ps, ss_hot | 200 to 400 ps (plan), met |
| strobing edge to the latch output crossing | 163.99 ps | 212.38 ps, ss_hot | 400 ps (specification) |
| B's crossing to D, full input (model fit) | 319.8 ps | | |
| D1, D2 change after CLK's rising edge | 0.608 to 0.609 of the period | 0.592 to 0.632 over the corners | 0.25 to 0.75 (plan) |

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
to change between 0.587 and 0.629 of the period after CLK, the window of the whole-circuit bench of the
earlier front end. The present one changes them between 0.592 and 0.632 of the period, 3 ps later at
most, which the logic's next step takes into its constraints. The flow's figures in the same CI run are
below.

| Figure | Value |
|--------|-------|
| worst slack, slow Liberty, derated | -0.0196 ns |
| worst slack, fast Liberty, derated | 0.1028 ns |
| derate | 5 % |
| detailed-route and antenna violations | 0 |

The slow corner misses by 20 ps, on paths from finish[3] to N and from the count enable to
the low digit, through a buffer and one or two gates, against 0.3 to 0.4 ns of clock-to-Q and 0.26 ns of
setup of the slow Liberty. The row stands open with its attempts (section 11). The testbench around the
model reported 0 failed checks, and the reset test 0 unknown outputs.

## 9 Layout

One detector is drawn by `layout/detector.py` from the PDK's PCells and the npn13G2 cell. Devices sit in
rows, and the wiring runs on horizontal Metal3 lanes in the channels between the rows, joined by vertical
Metal4 links. The two nets of every differential pair run in lanes of equal length, side by side or
nested about another pair (the phase and window lanes lie between VCC and VBN), with a wider space to
the next pair, so that both see the same neighbours. No crossover is drawn. Where the two nets of a pair
leave on opposite sides, as the slave latch's cross-coupled outputs do, their lanes overlap and run the
same length.

The placement is as follows:

- LVC: the A and B followers are interdigitated about the axis (A B B A B A A B). The VTH follower sits
  beside B, and shorted dummy units take its mirror place beside A. The A and B tails sit side by side
  about the axis, and a dummy tail mirrors the VTH follower's tail.
- gain1: the pairs and cascodes of the detector's gain1 and of the strobe's replica and dummy are
  common-centroid quads with a dummy at each end, and the dummy mirrors the replica. The two loads of each
  quad sit side by side.
- gain2: a common-centroid quad (A B B A) with a dummy at each end.
- Strobe: the delay line is on the axis with its loads in the order of its collectors, and its first
  stage's two units are swapped, so that sp and sn run equally far to the pulse gate. In each gate the
  p side's two collectors sit side by side and the n side's one collector further out, which evens out
  the two routes to the latch.
- Latch: the slave is mirrored about the axis. The master sits left of it with the collectors of its two
  outputs interdigitated and its inputs side by side. The four strobe followers sit right of the slave,
  below the strobe gates. Each master follower's rppd tail and each slave follower's tail lie between the
  follower and the clock unit that it drives.

The drawn detector's figures are listed below.

| Figure | Value |
|--------|-------|
| area | 115,660 um2 |
| wiring capacitance, extracted | 2,760 fF |
| DRC errors | 0 |
| LVS | match |
| largest distance from n+ active to a substrate tie, drawn (LU.b: at most 20 um) | 12.03 um |

Area, DRC, LVS and the wiring capacitance come from `signoff run signoff/detector.toml --only
drc,lvs,pex` on commit f5ce947, and the distance to a tie from `make latchup` on the same commit. A
substrate tie runs under every VEE lane, joined to it about every 10 um, and along each LVC bleed's
sources. The kit's DRC deck checks LU.b for each n+ active region as a whole, so `make latchup` checks
every part of it.

The schematic and the extracted detector compare at tt as below. The extracted column comes from the CI
run of commit cd97231, and `signoff sim signoff/vernier.toml walk clkq span threshold --corner tt
--samples 0` on commit f5ce947, whose drawing adds the substrate ties, gave each of its figures again. The
schematic column comes from `signoff sim signoff/vernier.toml walk clkq span --corner tt --schematic` on
commit cd97231 and from `signoff sim signoff/vernier.toml threshold --corner tt --samples 0 --schematic`
on commit 1f7b023, whose cells are those of cd97231. The wiring slows the strobe path and the data path alike, so
the decision instant stays within 1 ps of the window's middle in both, while the clock-to-Q and the
strobe pulse grow.

| Figure at tt | Schematic | Extracted |
|--------------|-----------|-----------|
| threshold (ps) | -0.0502 | 0.0681 |
| decision instant after the window's middle (ps) | -0.94 | -0.84 |
| A path's own delay change (ps) | -0.94 | -0.81 |
| threshold shift, A's and B's swing (ps) | 2.35 and 1.34 | 2.07 and 2.92 |
| master clock crossing after the window's middle (ps) | -2.47 | -6.58 |
| gain at the decision instant (V/V) | 31.09 | 26.19 |
| noise-limited span, estimate from .noise (ps) | 0.2297 | 0.2297 |
| strobe pulse width (ps) | 208.3 | 317.5 |
| clock-to-Q, largest of four cases (ps) | 89.98 | 163.99 |

The wiring capacitance of each pair's two nets is listed below, as printed by `signoff sim
signoff/vernier.toml pairs --corner tt` on commit f5ce947. Each figure sums every capacitor on the net,
coupling to the other net of the pair included.

| Pair | P (fF) | N (fF) | P - N (fF) |
|------|--------|--------|------------|
| STP, STN | 19.53 | 18.83 | +0.70 |
| SKP, SKN | 20.14 | 19.49 | +0.66 |
| g1p, g1n | 36.06 | 35.26 | +0.79 |
| g2p, g2n | 20.27 | 20.22 | +0.05 |
| ckpl, ckpn | 13.52 | 13.48 | +0.04 |
| QP, QN | 17.19 | 16.65 | +0.54 |
| sp, sn | 29.37 | 29.49 | -0.12 |
| d1p, d1n | 26.54 | 27.10 | -0.56 |
| d2p, d2n | 14.45 | 14.85 | -0.40 |
| d3p, d3n | 11.54 | 10.94 | +0.60 |
| d4p, d4n | 19.54 | 19.65 | -0.11 |
| lp, ln | 29.97 | 29.34 | +0.63 |
| kp, kn | 43.54 | 43.66 | -0.12 |
| mp, mn | 18.25 | 18.67 | -0.42 |
| skpl, skpn | 16.15 | 16.18 | -0.03 |
| AL, BL | 49.78 | 48.44 | +1.34 |

The rows pair_imbalance (at most 1 fF over the first fifteen pairs) and al_bl_imbalance (at most 2 fF)
hold these figures. The strobe, clock and gain2 nets also carry less wiring than in the drawing of
commit 1c54c54, extracted the same way: STP 19.5 fF against 29.4 fF, SKP 20.1 fF against 29.3 fF, ckpn
13.5 fF against 33.5 fF and g2n 20.2 fF against 32.9 fF.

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

| Parameter | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| A path delay (ps) | 35.51 | 37.59 | 52.15 | 27.14 |
| B path delay (ps) | 35.24 | 37.35 | 51.75 | 26.94 |
| decision instant after B (ps) | 39.00 | 42.17 | 54.78 | 30.51 |
| gain, pads to latch input (V/V) | 29.67 | 31.98 | 20.67 | 34.41 |
| offset at the pads (mV) | 0.948 | 0.859 | 1.462 | 0.679 |
| latch input swing (V) | 0.318 | 0.327 | 0.323 | 0.310 |
| latch offset (mV) | 0.111 | 0.122 | 0.088 | 0.124 |
| latch hysteresis (mV) | 0.056 | 0.056 | 0.085 | 0.056 |
| regeneration time constant (ps) | 5.41 | 6.27 | 8.65 | 3.82 |
| B to Q, full input (ps) | 319.8 | 384.7 | 450.5 | 246.6 |
| RF fall to CLK rise (ps) | 198.2 | 239.7 | 293.2 | 147.9 |
| timing noise, estimate from .noise (ps) | 0.0379 | 0.0372 | 0.0462 | 0.0349 |

Three model detectors with the real logic count every skew from 0 to 900 ps in 1 ps steps. The model's
threshold is predicted from the fitted parameters by its own search and compared with the threshold of
the extracted detector found in the same run. Both agree within 0.04 ps at every corner, and the
largest INL is 0.081 count, most of which is the 1 ps step of the sweep against the 9.90 ps count.

![count against interval](count.png)

![INL against interval](inl.png)

The model hides no regeneration behind the slave, so for inputs of a few millivolts it puts Q later than
the transistors do. It takes one clock-to-Q for both edges of Q, which differ by up to 21.8 ps at ss_cold
in the block runs (the model bench's journal of the same run). Neither moves a count, because the logic
samples D near the middle of the CLK period.

## 11 Open items and runs not made

The items below are open, each with its reason in `signoff/pending`.

| Item | Figure | Bound | Status |
|------|--------|-------|--------|
| slack_slow | -0.0196 ns | 0 ns or more | missed after five attempts |
| whole circuit, unequal swings of S1 and S2 | -1.202 count at tt (make unequal) | -1 to +1 count | missed at every corner at some RF phase |
| forward Vbc during edges, plan | 0.4192 V at ss_cold | 0.4 V | exceeded at tt, ss_cold and ss_hot |
| static forward Vbc, plan | 0.3510 V at ss_cold | 0.3 V | exceeded at every corner |
| drawn front end, offset trim, logic closure and modes | | | not built yet |

The crossed supply and temperature corners (doc/crossed_corners.md) were run with the clkq, levels and
whole benches only, outside CI. Mismatch samples were run at tt in CI (30 seeds). A 30-sample run at
ss_hot outside CI was made on the earlier front end of commit 1c54c54 (all 30 samples reached a
threshold, -5.46 to +5.38 ps at 3 sigma) and not repeated for this one. The whole circuit was run at 200
ps at every corner and at 50, 200 and 500 ps at tt with equal swings, and at 200 ps with unequal swings
of S1 and S2 at tt and ss_hot, with RF at 400 mV and at one RF phase, not over the whole range on
transistors, which the model covers. The out-phase mode, averaging over several beats, the register
interface, a trimmed input offset and a one-shot trigger path are not part of this design.
