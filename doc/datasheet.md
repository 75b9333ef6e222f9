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

The figures in this section come from the CI run of commit 5f1bf83 (`.ci/run` on a clean clone with an
empty HOME, 2026-12-20, 27.6 minutes on 8 cores and 142 CPU minutes). The CI run of commit 797ed50 gave
the same rows and tables. Every detector row and the whole
circuit run on the drawn detector, extracted with its wiring capacitance. The bias cell, rfclk and the
clock converter are schematics, which is why the sign-off labels every row "on the schematic".
The model rows come from the real-number model, whose parameters the same run fitted to block
simulations at each corner. The power row includes 6.89 mW of the logic, an estimate by OpenSTA
on a Yosys synthesis with the typical Liberty, because the logic runs in d_cosim and draws no supply
current there.

The sign-off of the front end held the rows of the specification as below.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Decision span: skew span around the detector's own threshold in which the latch misses full swing, 1 GHz | at most 2 | 0.1 | ps | tt | 0.1 | 0.1 | met on the schematic |
| Offset before trim: zero-skew threshold, mean -/+ 3 sigma of fixed-seed mismatch samples | at least -8, at most 8 | -4.149 | ps | tt, 3sigma of 30 samples | -4.149 | 4.0784 | met on the schematic |
| Clock-to-Q: strobing input edge to latch output crossing, 1 GHz inputs | at most 400 | 209.95 | ps | ss_hot | 129.9 | 209.95 | met on the schematic |
| Whole circuit at typical: counted interval minus skew / 9.9 ps | at least -1, at most 1 | 0.495 | counts | tt skew_ps=500 | -0.202 | 0.495 | met on the schematic |
| Whole circuit at every corner, 200 ps: counted interval minus skew / 9.9 ps | at least -1, at most 1 | -0.202 | counts | tt skew_ps=200 | -0.202 | -0.202 | met on the schematic |
| Device stress: largest npn13G2 collector-emitter voltage over the whole run | at most 1.5 | 1.4799 | V | ff_cold skew_ps=200 | 1.3265 | 1.4799 | met on the schematic |
| Power of the CML and logic supplies together, 1 GHz inputs | at most 190 | 188.87 | mW | tt skew_ps=200 | 188.87 | 188.87 | met on the schematic |
| Linearity on the model: largest \|INL\| over 0 to 900 ps, skew in 1 ps steps | at most 0.3 | 0.101 | counts | tt | 0.101 | 0.101 | met on the schematic |
| Model's zero-skew threshold minus the extracted transistors' | at least -1, at most 1 | -0.0878 | ps | tt | -0.0878 | -0.0873 | met on the schematic |
| Self-checking bench of the logic around the model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack at the slow corner, routed | at least 0 | -0.0196 | ns | tt | -0.0196 | -0.0196 | missed |
| Worst setup or hold slack at the fast corner, routed | at least 0 | 0.1028 | ns | tt | 0.1028 | 0.1028 | met |
| On-chip variation derate applied to both timing corners | at least 5 | 5 | % | tt | 5 | 5 | met |
| Routed with no violation: detailed-route and antenna violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Amplitude walk: threshold shift for input swings from 200 to 800 mV | at most 10 | 13.019 | ps | ss_hot | 3.7779 | 13.019 | missed on the schematic (stretch) |
| Speed: wrong decisions at 1.5 GHz inputs | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic (stretch) |
| Systematic offset: zero-skew threshold of the nominal extracted detector | at least -1, at most 1 | 0.188 | ps | tt | 0.088 | 0.188 | met on the schematic |
| Threshold and offset benches simulate the extracted detector | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Decision-span bench simulates the extracted detector | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Clock-to-Q bench simulates the extracted detector | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Whole-circuit bench simulates the extracted detectors | at least 1 | 1 |  | tt skew_ps=200 | 1 | 1 | met on the schematic |

The drawn detector's own sign-off held the rows below, with zero DRC errors and an LVS match.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Clock-to-Q of the drawn detector, extracted: strobing input edge to latch output crossing, 1 GHz inputs | at most 400 | 209.95 | ps | ss_hot | 129.9 | 209.95 | met |

The figures of the same run at each corner are listed below. The tables are printed by `doc/tables.py`
from the run's folder.

| Figure | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Threshold, nominal (ps) | 0.1880 | 0.0880 | 0.1875 | 0.0880 | threshold |
| Decision span (ps) | 0.1000 | 0.1000 | 0.1000 | 0.1000 | span |
| Noise-limited span, estimate from .noise (ps) | 0.2308 | 0.2171 | 0.2551 | 0.2276 | span |
| Gain at the decision instant (V/V) | 25.42 | 27.17 | 17.75 | 30.21 | span |
| Strobe pulse width (ps) | 327.1 | 370.9 | 406.3 | 269.0 | span |
| Least abs(QP-QN) over a held cycle (V) | 0.1956 | 0.1994 | 0.2014 | 0.1911 | span |
| Clock-to-Q, largest of four cases (ps) | 159.85 | 175.84 | 209.95 | 129.90 | clkq |
| Decision instant after the window's middle, A (ps) | 2.98 | 2.58 | 7.41 | 2.18 | walk |
| Decision instant after the window's middle, B (ps) | 1.66 | 1.29 | 7.32 | 1.56 | walk |
| Threshold shift, 200 to 800 mV (ps, stretch) | 5.50 | 5.42 | 13.02 | 3.78 | walk |
| Wrong decisions at 1.5 GHz (stretch) | 0 | 0 | 0 | 0 | speed |
| Count N at 200 ps | 20 | 20 | 20 | 20 | whole |
| Count error at 200 ps (counts) | -0.202 | -0.202 | -0.202 | -0.202 | whole |
| D1, D2 change after CLK rise, least (period) | 0.605 | 0.618 | 0.629 | 0.587 | whole |
| D1, D2 change after CLK rise, most (period) | 0.605 | 0.619 | 0.630 | 0.588 | whole |
| Largest Vce over the run (V) | 1.4356 | 1.4437 | 1.3265 | 1.4799 | whole |
| Largest forward Vbc over the run (V) | 0.3924 | 0.4028 | 0.4110 | 0.3813 | whole |
| Power of VCC (mW) | 181.14 | 162.89 | 119.29 | 243.65 | whole |
| Power of VDDL (mW) | 0.85 | 0.61 | 0.51 | 1.56 | whole |
| Model threshold (ps) | 0.0732 | 0.0635 | 0.0732 | 0.0732 | model |
| Model threshold minus extracted (ps) | -0.0878 | -0.0875 | -0.0873 | -0.0877 | model |
| INL of the model, 0 to 900 ps (counts) | 0.101 | 0.101 | 0.101 | 0.101 | model |

The decision span reads 0.1 ps, the resolution of the threshold search, at every corner, because the
latch reaches full swing at both ends of the final bracket. Section 6 resolves it further, and the
noise-limited estimate is the practical figure.

## 6 Detector curves

The held output and the clock-to-Q of the extracted detector at tt are plotted below against the skew's
distance from the threshold. Each point is a decision that changes the output: below the threshold after
two decisions of 1, as in operation, and above the threshold after two decisions of 0, each side measured
from its own threshold. The two thresholds differ by 0.011 ps, the detector's hysteresis referred
to the pads. In a noiseless transient the output reaches full swing within 0.0015 ps of the
threshold, and the clock-to-Q stays within 157.1 to 160.2 ps, because the slave passes only once the master
has regenerated. The noise of the gain chain sets the practical span, about 0.23 ps at tt by the
estimate from .noise in section 5.

![held decision against skew](decision.png)

![clock-to-Q against skew](clock_to_q.png)

The curves come from `make plots` at commit 5f1bf83, which runs the curves bench (`benches/curves.py`)
and the model bench at tt.

## 7 Timing

The detector's timing at tt is summarised below, with the specification's limit or the plan's budget for
each step and the worst corner.

| Step | tt | Worst corner | Bound |
|------|----|--------------|-------|
| pads to latch input, A and B paths (model fit) | 37.65 and 37.17 ps | | |
| decision instant after B's crossing (model fit) | 44.44 ps | | |
| decision instant after the window's middle, A's and B's swing | 2.98 and 1.66 ps | 7.41 ps, ss_hot | 2 ps (plan), missed |
| strobe pulse width | 327.1 ps | 406.3 ps, ss_hot | 200 to 400 ps (plan), missed at ss_hot |
| strobing edge to the latch output crossing | 159.85 ps | 209.95 ps, ss_hot | 400 ps (specification) |
| B's crossing to D, full input (model fit) | 318.9 ps | | |
| D1, D2 change after CLK's rising edge | 0.605 to 0.605 of the period | 0.587 to 0.630 over the corners | 0.25 to 0.75 (plan) |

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
- Strobe: the delay line is on the axis with its loads in the order of its collectors. In each gate the
  p side's two collectors sit side by side and the n side's one collector further out, which evens out
  the two routes to the latch.
- Latch: the slave is mirrored about the axis. The master sits left of it with the collectors of its two
  outputs interdigitated and its inputs side by side. The four strobe followers sit right of the slave,
  below the strobe gates, and each follower's tail lies between the follower and the clock unit that it
  drives.

The drawn detector's figures are listed below.

| Figure | Value |
|--------|-------|
| area | 114,270 um2 |
| wiring capacitance, extracted | 2,920 fF |
| DRC errors | 0 |
| LVS | match |
| threshold at tt, schematic | -0.0501 ps |
| threshold at tt, extracted | 0.1880 ps |

The schematic threshold comes from `signoff sim signoff/vernier.toml threshold --corner tt --samples 0
--schematic` at commit 5f1bf83. The extracted one comes from the CI run of commit 797ed50, which was made
on the drawing before its pairs were balanced. Area, DRC and LVS come from `signoff run
signoff/detector.toml --only drc,lvs` on the present drawing.

The wiring capacitance of each pair's two nets is listed below, as extracted by `make layout
build/extracted/detector_merged.spice` and printed by `signoff sim signoff/vernier.toml pairs --corner tt`.
Each figure sums every capacitor on the net, coupling to the other net of the pair included.

| Pair | P (fF) | N (fF) | P - N (fF) |
|------|--------|--------|------------|
| STP, STN | 19.53 | 18.82 | +0.71 |
| SKP, SKN | 20.14 | 19.48 | +0.65 |
| g1p, g1n | 36.44 | 35.89 | +0.55 |
| g2p, g2n | 20.27 | 20.21 | +0.05 |
| ckpl, ckpn | 28.76 | 28.70 | +0.06 |
| QP, QN | 17.06 | 16.52 | +0.54 |
| sp, sn | 30.03 | 29.31 | +0.72 |
| d1p, d1n | 28.34 | 28.01 | +0.33 |
| d2p, d2n | 15.87 | 16.37 | -0.50 |
| d3p, d3n | 12.96 | 12.35 | +0.61 |
| d4p, d4n | 20.73 | 21.10 | -0.37 |
| lp, ln | 30.00 | 29.35 | +0.65 |
| kp, kn | 43.57 | 43.68 | -0.12 |
| mp, mn | 18.25 | 18.67 | -0.42 |
| skpl, skpn | 15.65 | 15.68 | -0.03 |
| AL, BL | 49.77 | 48.43 | +1.34 |

The rows pair_imbalance (at most 1 fF over the first fifteen pairs) and al_bl_imbalance (at most 2 fF)
hold these figures. The strobe, clock and gain2 nets also carry less wiring than in the drawing of
commit 1c54c54, extracted the same way: STP 19.5 fF against 29.4 fF, SKP 20.1 fF against 29.3 fF, ckpn
28.7 fF against 33.5 fF and g2n 20.2 fF against 32.9 fF.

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
| A path delay (ps) | 37.65 | 39.77 | 55.08 | 28.85 |
| B path delay (ps) | 37.17 | 39.36 | 54.53 | 28.41 |
| decision instant after B (ps) | 44.44 | 47.35 | 62.82 | 34.73 |
| gain, pads to latch input (V/V) | 29.04 | 31.46 | 20.61 | 33.37 |
| offset at the pads (mV) | 1.639 | 1.385 | 1.879 | 1.474 |
| latch input swing (V) | 0.315 | 0.325 | 0.325 | 0.307 |
| latch offset (mV) | 0.099 | 0.096 | -0.038 | 0.195 |
| latch hysteresis (mV) | 0.080 | 0.081 | 0.137 | 0.073 |
| regeneration time constant (ps) | 5.11 | 5.87 | 8.32 | 3.61 |
| B to Q, full input (ps) | 318.9 | 385.0 | 449.7 | 245.1 |
| RF fall to CLK rise (ps) | 199.2 | 241.2 | 295.3 | 148.5 |
| timing noise, estimate from .noise (ps) | 0.0369 | 0.0361 | 0.0439 | 0.0343 |

Three model detectors with the real logic count every skew from 0 to 900 ps in 1 ps steps. The model's
threshold is predicted from the fitted parameters by its own search and compared with the threshold of
the extracted detector found in the same run. Both agree within 0.09 ps at every corner, and the
largest INL is 0.101 count, most of which is the 1 ps step of the sweep against the 9.90 ps count.

![count against interval](count.png)

![INL against interval](inl.png)

The model hides no regeneration behind the slave, so for inputs of a few millivolts it puts Q 16 to 50 ps
later than the block runs, which the model bench's journal of the same run lists. It takes one clock-to-Q
for both edges of Q, which differ by up to 22 ps at ss_cold. Neither moves a count, because the logic
samples D near the middle of the CLK period.

## 11 Open items and runs not made

The items below are open, each with its reason in `signoff/pending`.

| Item | Figure | Bound | Status |
|------|--------|-------|--------|
| slack_slow | -0.0196 ns | 0 ns or more | missed after five attempts |
| amplitude_walk (stretch) | 13.02 ps at ss_hot | 10 ps | missed at ss_hot after three attempts |
| decision instant, plan | 7.41 ps at ss_hot | 2 ps | missed at every corner |
| strobe pulse width, plan | 406.3 ps at ss_hot | 200 to 400 ps | missed at ss_hot |
| forward Vbc during edges, plan | 0.4110 V at ss_hot | 0.4 V | exceeded at ss_cold and ss_hot |
| static forward Vbc, plan | 0.3476 V at ss_cold | 0.3 V | exceeded at every corner |

The crossed supply and temperature corners (doc/crossed_corners.md) were run with the clkq, levels and
whole benches only, outside CI. Mismatch samples were run at tt in CI (30 seeds) and at ss_hot once
outside CI (`signoff sim signoff/vernier.toml threshold --corner ss_hot`, on the tree of the final commit
before its CI run). There all 30 samples reached a threshold, from -4.34 to +3.16 ps with 1.81 ps sigma,
which is -5.46 to +5.38 ps at 3 sigma about the mean, and sample 16 needed one run repeated at 1 ps
steps. The whole circuit was run at 200 ps at every corner and at 50, 200 and 500 ps at tt, not over
the whole range on transistors, which the model covers. The out-phase mode, averaging over several beats,
the register interface, a trimmed input offset and a one-shot trigger path are not part of this design.
