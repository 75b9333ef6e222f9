# Vernier time-interval front end on IHP SG13G2

This is hard IP for the timing-calibration chip of an LSI tester's pin electronics. It measures the
interval between a marker clock S1 and a driver output S2 (1.00 GHz) by the digital vernier method,
against a reference RF at 1.0100 GHz, so each RF cycle steps the phase by 9.90 ps. Three in-phase skew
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
driven through 50 ohm with 100 ps edges, alike on S1, S2 and RF. An edge on S1 or S2 faster than RF's
moves that detector's threshold and can put the count more than one count out. The permitted input
range is VCC-0.9 V to VCC-0.1 V while VCC is applied, which holds an 800 mV swing about VTH. An open
input is held at VMID = VCC-0.75 V by 20 kohm, below VTH, so it reads low and an open RF stops CLK at a
rail. IBIAS must flow whenever VCC is applied. With VCC on and no IBIAS, the bias follower's
collector-emitter voltage exceeds the specification's 1.5 V.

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

The table below comes from the CI run of commit cd97231 (`.ci/run` on a clean clone with an empty HOME,
2026-12-20). Its last lines were SIGNOFF PASS for the drawn detector and SIGNOFF OPEN for the front end,
whose one failing row, slack_slow, stands in `signoff/pending` with its attempts. The detector rows, the
whole circuit and the planted faults run on the drawn detector, extracted with its wiring capacitance,
and the model rows on the real-number model fitted in the same run. The bias cell, rfclk and the clock
converter are schematics, which is why signoff labels every row "on the schematic". The datasheet
(doc/datasheet.md) gives every figure at each corner, the detector's curves, the logic's flow, the layout
and the model.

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

All five planted faults were caught: b_tail_as_bleed (systematic_offset), gain1_inputs_swapped (LVS of the
drawn detector), qn_link_column (pair_imbalance), err_not_reset (logic_reset) and b_tail_junction_typo
(model_threshold). The run took 26.9 minutes on 8 cores, 1616 s of them from build to sign-off, and 150.7
CPU minutes (148.7 user, 2.0 system), with `make crossed` running at low priority beside it. Its longest
whole run took 431 CPU seconds (tt, 500 ps).

The CI run of commit 4ae34ab, whose drawn detector adds the substrate ties of section 4, reached the same
verdicts and caught the same planted faults. Its rows differ from the table only in clock_to_q (212.39 ps
at ss_hot), decision_instant (-0.8388 to 0.791 ps), a_path (-0.9789 to -0.1402 ps) and the least Vce of
vce_max and vce_margin (1.3211 V). It took 20.1 minutes on 8 cores and 112.3 CPU minutes in the benches,
with nothing else running.

Each bench printed the CPU time below in that run (`python3 doc/cpu.py`), for itself and its simulators.
A planted fault reruns its row's bench on a copy at every corner. The whole run with unequal swings (5.7
CPU minutes) is paid for by the mismatch samples and the speed bench, whose threshold searches now stop
at 0.4 ps (5.4 and 1.0 CPU minutes fewer than in the CI run of commit 1f7b023).

| Configuration | Bench | Runs | CPU (min) |
|---|---|---|---|
| vernier | whole | 7 | 34.6 |
| vernier | threshold | 34 | 28.8 |
| vernier | walk | 4 | 23.4 |
| vernier | levels | 4 | 11.7 |
| vernier | model | 4 | 9.2 |
| vernier | speed | 4 | 5.2 |
| vernier | span | 4 | 5.2 |
| vernier | clkq | 4 | 5.0 |
| vernier | flow | 1 | 2.1 |
| vernier | logic | 1 | 0.5 |
| vernier | pairs | 4 | 0.0 |
| vernier | logic_reset | 1 | 0.0 |
| vernier, fault b_tail_as_bleed | threshold | 4 | 4.4 |
| vernier, fault b_tail_junction_typo | model | 4 | 11.7 |
| vernier, fault err_not_reset | logic_reset | 1 | 0.0 |
| vernier, fault qn_link_column | pairs | 4 | 0.0 |
| detector | clkq | 4 | 6.4 |
| all | | | 148.2 |

The latch-up check of the drawn detector (`make latchup`) took 2.8 CPU seconds on commit f5ce947 and its
tests 2.1, outside the benches. No saving elsewhere pays for them yet.

The CI run of commit cb28e43, which changes only documents and a comment after cd97231, gave the same
rows and passed in 29.8 minutes and 169.4 CPU minutes (166.4 in the benches), with nothing else running.
The CI runs of commits 4ae34ab and 7b1444f, with nothing else running, took 112.3 and 114.2 CPU minutes
in the benches. The CPU time of like runs varies by a tenth to a third on this machine, so the plan's
150 CPU minutes for the sign-off is held in three of these four runs but not in that of cb28e43, and it
stands in `signoff/pending`.

Power is 162.61 mW at tt, within the 175 mW budget that leaves room for the offset trim and the drawn
top's wiring, with the logic's 7.20 mW taken from the activity of a gate-level simulation. The largest Vce
is 1.4374 V (ff_cold) over the whole run and 1.4115 V at the crossed corners, within the plan's 1.45 V.
The decision instant lies within 0.84 ps of the window's middle at every corner, the A path's own term
within 0.98 ps and each input's walk from 200 to 800 mV within 2.92 ps, so the stretch row
amplitude_walk is met (3.81 ps at most) with one input from 200 to 800 mV and the other at 400 mV; with
one at 200 mV and the other at 800 mV it is missed.

The count is specified with one swing on S1, S2 and RF, and with all three at 400 mV the whole circuit
holds it at every corner (rows count_typical and count_corners). Unequal swings move a detector's
threshold far more than one input's swing alone does. With one input at 200 mV and the other at 800 mV
the threshold moves by more than 10 ps, and unequal swings of S1 and S2 put the count beyond +-1 at every
corner at some RF phase. With RF at 400 mV and the whole bench's one RF phase, S1 at 800 mV and S2 at
200 mV count 200 ps right at ss_hot, a row of this project, and `make unequal` counted the same pairing
at tt one short (N = 19, -1.202 count) and the reverse pairing at tt and ss_hot one long (N = 21, +0.798
count). The miss stands in `signoff/pending` with the plan's forward-Vbc rules (0.4192 V during edges
against 0.4 V, 0.3510 V static against 0.3 V), and with the parts of the plan not built yet: the drawn
front end, the offset trim, and the logic's closure and modes. doc/crossed_corners.md has the corners
that no locked corner holds.

## 4 Layout

One detector is drawn by `layout/detector.py`, a KLayout script that places the kit's PCells and the
npn13G2 cell of `sg13g2_pr.gds` in rows and wires them on horizontal Metal3 lanes in channels between the
rows, joined by vertical Metal4 links. The two nets of every differential pair run in lanes of equal
length, side by side or nested about another pair, with a wider space to the next pair. The LVC followers of A and B are interdigitated about
the axis, the VTH follower sits beside B, and shorted dummies take its mirror place beside A. The A and B
tails sit side by side about the axis, and a dummy tail mirrors the VTH follower's tail. The gain1 pairs
and cascodes are common-centroid quads with dummies at each end, the strobe's dummy gain1 mirrors its
replica, gain2 is a common-centroid quad, and the gain1 loads sit side by side. The slave latch is
mirrored about the axis, the master latch sits left of it with its output units interdigitated, and the latch's
four strobe followers sit right of it, next to the strobe gates that drive them. No crossover is drawn:
where the two nets of a pair leave on opposite sides, their lanes overlap and run the same length. Magic
extracts capacitance only, and `layout/merge.py` merges the MOS fingers of that netlist, which every
detector bench and the whole bench simulate. The pairs bench holds each pair's wiring within 1 fF and AL
against BL within 2 fF (datasheet section 9). A substrate tie runs under every VEE lane, joined to it
about every 10 um, and the LVC bleeds, at the foot of the tallest row, carry ties of their own, so that
every part of n+ active lies within 20 um of a tie (the kit's rule LU.b). The kit's KLayout deck, which
the sign-off runs, flags an n+ active region only where none of it is within reach, so
`layout/latchup.py` (`make latchup`, part of `make test`) measures every part and fails above 20 um.
Datasheet section 9 gives the largest distance. The other cells (bias, rfclk and the clock converter)
stay schematics.

![drawn detector](doc/detector_layout.png)

## 5 Use

`make demo` runs the whole circuit at the typical corner for a 200 ps interval and prints N, the interval
that N stands for, POL and ERR, with the rows of the whole bench. `make` alone builds the d_cosim library
of the logic, the logic's power estimate, the drawn detector and its extracted netlist from source.

`make test` runs the Python tests, the logic testbench, the latch-up check of the drawn detector and the
sign-off of every configuration in `signoff/`, and prints `signoff/pending`. One bench at the typical
corner runs with `make threshold` (also `span`, `clkq`, `walk`, `speed`, `levels`, `whole`). `make
crossed` runs the clkq, levels and whole benches at the crossed corners of `benches/crossed.toml`
(doc/crossed_corners.md), and `make unequal` runs the whole circuit with S1 at 800 mV and S2 at 200 mV
at tt, and the reverse at tt and ss_hot. Both run outside CI. `make picture` redraws `doc/detector_layout.png`, and `python3 doc/cpu.py
build/signoff/vernier build/signoff/detector` tabulates the CPU time that each bench took in a sign-off,
from the line `# cpu N s` that every bench prints when it ends. `make plots` runs the curves and model
benches at tt and draws the datasheet's curves (doc/decision.png, clock_to_q.png, count.png, inl.png), and
`make model-params` writes the parameters of the logic testbench's model detectors (model/params_tt.txt)
from the model bench at tt. Both run outside CI, and each names its commit in what it writes.

## 6 Tools

The project needs the tools below. CI installs make, patch, numpy, pytest and KLayout's Python module,
and checks that the others are on the path.

| Tool | Use |
|------|-----|
| ngspice 45 with XSPICE d_cosim | every bench |
| Verilator (through `ngspice vlnggen`) | the logic in d_cosim |
| Icarus Verilog | the logic testbenches, the reset test, the model's sweep and the gate-level run behind the logic's power |
| Yosys with read_slang, OpenSTA | the logic's power estimate, from the activity of the gate-level run |
| OpenROAD flow scripts in `$FLOW_HOME` | place and route of the logic (logic/flow/) |
| KLayout's Python module in `$PYTHON_EXE` and Python 3 | the detector's layout, its picture and its latch-up check |
| Magic and netgen | extraction and LVS through `signoff` |
| Python 3 with numpy and pytest | measurement code and its tests |
| matplotlib | the datasheet's curves (`make plots`, outside CI) |
| IHP SG13G2 PDK under `$PDK_ROOT` | devices, corners, PCells and standard cells |
| `signoff` | the project's sign-off |

`signoff` judges every figure against the locked limits in `signoff/vernier.limits.toml` and
`signoff/detector.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends
in SIGNOFF OPEN has every failing item on the list in `signoff/pending`. Its DRC runs the kit's KLayout
deck, which checks LU.b for each n+ active region as a whole, so `make latchup` checks every part of it.

## 7 Documents

| File | Content |
|------|---------|
| `doc/datasheet.md` | the datasheet: characteristics at every corner, timing, layout, model |
| `doc/design_review.rst` | review findings of the plan, the first cut and the drawn detector, with the bench, row or test that covers each |
| `doc/failures.md` | design failures met, with cause and fix |
| `doc/crossed_corners.md` | the front end at supply, temperature and passive corners that no locked corner holds |
| `logic/README.md` | the beat logic: ports, parameters, latencies, testbenches and the OpenROAD flow |
