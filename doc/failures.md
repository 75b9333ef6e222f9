<!-- ------------------------------------------------------------------------------ -->
<!-- failures.md    Design failures met, with cause and fix                          -->
<!-- ------------------------------------------------------------------------------ -->

# Design failures

Each entry records a failure met while the design was built, its cause and the fix. Figures come from
schematic simulations unless the entry names the drawn or extracted detector. "First sign-off" is the
first full `signoff run` of the work tree on commit e8d27cf, and "scratch run" is a plain ngspice run
outside the project's benches.

## 1 Inline comments broke the HBT instances

The first bias cell gave "Undefined parameter [nx]" in the npn13G2 model card. The size notes beside
the devices started with `*`, which ngspice only takes as a comment at the start of a line, so the words
of the note were read as instance parameters. Notes beside devices now start with `$`.

## 2 Strobe pulse of 135 ps

The first strobe cell made a 135 ps pulse at tt, well short of the 200 to 400 ps window. The four delay
stages were loaded by 37 fF each, and the npn13G2 stages are faster than the estimate behind that value.
Each stage then carried a 96 fF cmim, which gave 295 ps at tt (scratch run of one detector chain).
The width over the corners is entry 9.

## 3 No operating point for the whole vernier

The whole vernier did not reach a DC operating point (gmin and source stepping failed) although every
block converged alone. The whole bench now ramps VCC, VDDL and IBIAS from zero in 1 ns with `uic`, and
every input and VTH scales with VCC during the ramp, so that no pad is driven below ground or above VCC.

## 4 Tails off for tens of nanoseconds after power-up

The first levels runs (scratch runs at tt) read every tail current near zero 3 ns after the supply ramp, and gain1 showed no
swing with its inputs split. The gates of all tails put about 40 pF on VBN, and the first bias cell
charged it with its own 200 uA, which takes about 200 ns. The bias cell now runs its Vbe/R branch at
2 mA into a 400 um VBN diode, so VBN settles within 0.3 % in 30 ns (scratch run of the whole vernier at
tt). The whole and levels benches hold the inputs for 30 ns before they start.

## 5 Bias follower above the Vce limit

The levels bench (scratch run at tt) read 1.48 V across the collector and emitter of the bias cell's degenerated follower
at tt, whose collector sat at VCC. At 3.6 V this would be 1.78 V. A 250 ohm rsil now drops about 0.5 V
in its collector.

## 6 No operating point for the detector at ff_cold

Every detector bench stopped at ff_cold, where gmin stepping, source stepping and the transient
operating point all failed with every node at NaN. Without the cml2cmos cell the detector converged.
The fold's summing and reference nodes are high-impedance nodes with no path that fixes their level
before the clamp conducts. The cell now carries a `.nodeset` of 0.6 V on both, and the benches converge
at every corner.

## 7 Noise run failed at equal inputs

The noise estimate of the span bench needs an operating point with both pads at VTH. There the master,
the slave and the cml2cmos fold are balanced and regenerative, and the operating point failed under the
sign-off's own start file although it converged in a plain run. The noise deck now stops at gain2 (LVC,
gain1, gain2 and the strobe cell as the load on BL and AL), which holds every stage ahead of the
decision and no regenerative one.

## 8 Collector-emitter voltage of the input followers

The first sign-off read 1.56 to 1.67 V across the LVC followers at every corner, and 1.62 V across the rfclk
followers at ss_cold. The peak fell on the falling edges of the 800 mV clocks. The follower's emitter
node carries about 200 fF, which its 0.6 mA tail cannot slew at 8 mV/ps, so the follower cuts off, its
collector drop vanishes and the collector rises to VCC while the emitter is still falling. A larger tail
(1.2 mA) only lowered the peak to 1.60 V in a scratch run of one detector. Each follower collector now
has a bleed to VEE through its load (LVC 330 ohm and 0.8 mA, rfclk 660 ohm and 0.4 mA), which keeps it
0.26 V below VCC with the follower off, and the scratch run read 1.36 V at tt. The CI run of commit 71908b1 read 1.36 to 1.44 V over the
corners.

A second, smaller peak came from the bench itself. With VCC ramped in 1 ns, the bias cell's IBIAS node
lagged the supply and the degenerated follower saw 1.51 V at ss_cold. The whole and levels benches now
ramp VCC in 5 ns with IBIAS already flowing, as a supply and its bias current come up together.

## 9 Strobe pulse width over the corners

The first sign-off's span bench read 192.4 ps at ff_cold and 401.5 ps at ss_hot, against the 200 to 400 ps window. The
delay stages settle as R times C, and with rsil loads the temperature coefficient of 3100 ppm/K alone
moves the width by 23 % from 27 C to 100 C, so a spread of 2.09 had to fit a window of 2.0. The delay
stages now have rppd loads (170 ppm/K) of 880 ohm and 96 fF cmim, and a scratch run of the strobe cell
read 209 ps at ff_cold, 261 ps at tt, 306 ps at ss_cold and 336 ps at ss_hot. The pulse also ends well
before the span is read 400 ps after the strobing edge, where a width near 400 ps had left the slave in
its transition from pass to hold at ss_hot.

## 10 Mismatch samples with no operating point

The first full sign-off lost 8 of the 30 threshold samples, whose operating point failed with NaN in the
bias stack although rshunt was set, and a later change of the strobe loads made even the nominal
detector fail at tt. Convergence from the solver's own start values was a matter of luck. Every detector
bench now ramps VCC in 2 ns (uic, VBN preset to 1.05 V) once per corner and sample, and takes nodesets
for every node from the state reached after 10 ns. The operating point of each run then starts from
those values.

## 11 Operating points lost at ss_hot

A 30-sample threshold run at ss_hot (`signoff sim signoff/vernier.toml threshold --corner ss_hot`, schematic
detector, nodesets from a 10 ns supply ramp) lost 6 of 30 samples. Three stopped at the first run with
gmin and source stepping failed and a singular matrix at the pad-bias resistor's internal node, because VBN
was still 3 % low after 10 ns and the nodesets led Newton away. The ramp now runs for 30 ns, and the runs
take its end state as `.ic`, which holds every node there while the operating point is solved. The other
three stopped with a timestep too small at the stop time (entry 12).

The ramp itself then failed once: in the CI run of commit 29f1532, sample 13 at tt stopped with a timestep
too small 50 ps into its ramp at 50 ps steps. Ramps of the 30 seeds at tt and at ss_hot, run on their own,
failed for that seed alone, and it ramped at 10 ps steps. A ramp that stops with a timestep too small is now
run once more at 10 ps steps.

## 12 Timestep too small at the stop time

After the held window was extended to the next strobing edge, three samples of the same ss_hot run stopped
at their last point, 3.08 ns, each in its eighth run, and the CI run of commit 2d22c79 lost 8 of its 30
samples at tt the same way. With 1 ps maximum steps the solver arrived a few yoctoseconds short of a stop
time on the whole-picosecond grid from time zero and then stopped. One failed run passed with its stop at
3.08029 ns and failed again at 3.081 ns. The stop time is now moved off that grid by 0.37 of a step, and a
run that still stops with a timestep failure within two steps of its end is run once more 0.29 ps longer.

## 13 Logic silent in the whole bench

The first run of the whole bench as a command bench ended without DONE. The d_cosim model names its
library as `$ROOT/build/logic/vernier_cosim.so`, which signoff substitutes in a plain deck but not in a
file that a command bench includes. ngspice reported "d_cosim failed to load simulation binary" as a
message and ran on with every logic output at zero. The bench now writes the path into the deck, and
`run_ngspice` fails on that message.

## 14 Extracted detector five times slower

The clkq bench on Magic's extraction of the drawn detector took 7.7 minutes at tt against about 1.5 on
the schematic. Magic writes each MOS finger as a device of its own, 325 PSP instances where the schematic
has 40. layout/merge.py merges fingers that share every terminal and drops the 27 shorted dummy HBTs,
keeping every parasitic capacitor. The same bench then took 2.6 minutes, and clock-to-Q moved from 156.6 ps
to 158.3 ps (both at tt, `signoff sim signoff/vernier.toml clkq --corner tt`).

## 15 Forward Vbc on the RF follower

The first whole run on the extracted detector (tt, 200 ps) read 0.50 V forward base-collector voltage on
the rfclk RF follower during the 800 mV edges, which the LVC repair had not reached. Its collector sat
0.46 V below VCC through 660 ohm. It now sits 0.42 V below VCC through 600 ohm and is decoupled to VCC by
1.35 pF, as in the LVC.

## 16 Every run simulated twice

A whole run at tt took 620 s, and its counting run had ended after about 320 s. ngspice in batch mode
runs a deck's .tran line once more after a control block that has already run it, unless the block ends
with `quit`. The detector benches' decks have the same form, so every detector and whole run since the
first cut was simulated twice. Both control blocks now quit. The second half had first been put down to the
control-language loop that found the stress maxima, which was replaced by Python on a binary rawfile before
the cause was found. The Python version stays, because it is simpler and has tests.

## 17 Held output still dips at the slave's window edges

With the slave passing only inside the master's pulse, the dip of QP-QN at the pulse start is gone, but a
smaller one remains at each edge of the slave window, while the slave's clock pair switches: 0.30 V falls
to about 0.20 V for some 50 ps (scratch runs of one detector at tt, schematic, decision held at +5 ps).
Neither faster slave clock edges (1 mA slave gate, 0.5 mA followers) nor twice the slave current moved it
by more than 0.01 V, and its cause is not established. The first CI run on the drawn detector
(`.ci/run` of commit 29f1532) then failed the span bench at ss_hot, where the window closed three delay
stages after the strobe and its dip fell 400 to 450 ps after the strobing edge, inside the held window
(QP-QN down to 0.215 V against a settled 0.30 V, scratch run of the extracted detector). The window now
closes after two stages, so both dips end before the held window at every corner.

## 18 Two-picosecond steps in the detector benches

The same CI run took the detector benches' maximum step from 1 ps to 2 ps, which had left the threshold at
tt unchanged (0.1318 ps) and clock-to-Q within 0.1 ps. At 30 samples and four corners it failed twice at
the last cycle's edge corner, 2.013 ns: one threshold run wrote the same time point twice, and one run of
the planted-fault copy stopped with a timestep too small there. The benches went back to 1 ps. Because
2 ps halves the CPU time of a run (97 against 208 CPU seconds for one threshold search at tt, same
threshold), they run at 2 ps again from commit e8f3f67, and a run that fails with a timestep too small or a
repeated time point is run once more with every edge 0.29 ps later. In a 30-sample run at ss_hot outside CI
(commit 5f1bf83) sample 16 failed both ways on a strobing edge, 2.013 ns into its seventh run, and passed
at 1 ps steps, so the rerun also takes 1 ps steps.

## 19 No gain at ss_hot

The span bench took the gain at the decision instant as gain2's output against the pads' difference, both
read at the rising strobe pulse. On the drawn detector at ss_hot (`signoff sim signoff/vernier.toml span
--corner ss_hot`, commit 2d22c79's tree) the pulse starts after both pad edges have ended, so every run
read the same pad difference and the bench stopped with too few runs to take the gain. The input
difference is now the skew at the pins times the edges' slew rate, the difference that the pads hold while
both slew, and the bench read 17.66 V/V there in the CI run of commit 9f3616c.

## 20 Decision instant of the drawn detector

On the extracted detector the walk bench put the decision instant 4.7 ps after the window's middle at tt
and 10.1 ps at ss_hot (CI run of commit 9f3616c), against 0.17 ps at tt on the schematic, and the
threshold shift at ss_hot reached 16.7 ps. The master's strobe followers in the latch carry the falling
edge of the strobe on their 0.5 mA tails, into the clock pair's base charge, the tails' drains and about
27 fF of wiring, and they are the one stage of the strobe path without a twin in the data path. At 1.0 mA,
as much as the power row allows (188.87 mW at tt in the same run), the instant came to 3.0 ps at tt and 7.4 ps at ss_hot,
and the shift to 5.5 and 13.0 ps (walk bench, extracted detector, CI run of commit 5f1bf83). A
matching follower in the data path, ahead of gain2, would put gain2's Vce near 1.8 V, over the 1.5 V limit.
The stretch row stayed missed at ss_hot until the drawing was balanced and the followers got resistor
tails (entry 27).

## 21 Clock block's supply ramp at ff_cold

The CI run of commit 0790d77 failed the planted fault b_tail_junction_typo, although the model's threshold
missed its row by 2.5 to 3.7 ps at tt, ss_cold and ss_hot: at ff_cold the model bench stopped, because the
supply ramp of its rfclk and converter block found a NaN in the temperature of a converter HBT 10 ps into
the ramp and failed at 50 ps and at 10 ps steps. The same block had needed its 10 ps ramp at ff_cold in
the nominal run too. A supply ramp now runs a third time at 2 ps steps after a timestep failure, and the
fault's model bench at ff_cold then gave a threshold error of -1.96 ps.

## 22 Latch-up and oxide spacing after the taller follower tails

The 1.0 mA master strobe followers got tails of 200 um with 20 um fingers, which kept the latch's tail
row as wide as before but made it 10 um taller. KLayout's DRC then found two LU.b errors, N+ active more
than 20 um from a substrate tie at the slave followers beside them, because the band above had moved away.
A substrate tie now sits beside each slave follower. Packed against the tails it broke TGO.b, 0.27 um
between thick-gate oxide and other active, so each tie keeps 0.3 um from its neighbours (DRC 0 and LVS
match in the CI run of commit 5f1bf83).

## 23 Routed logic short of the slow corner

The first routed logic missed the kit's slow Liberty (1.08 V, 125 C) with the 5 % derate by 52 ps, on
register-to-register paths from high-fanout registers (start pulse to the timer, carry to the high digit,
running to full) through a fanout buffer and two gates. Copies of those registers brought it to -19.6 ps
(flow bench, CI run of commit 5f1bf83). Yosys merged the first copies back into one register, and keep on
each copy's always block stopped that. The remaining paths, finish[3] to N and the count enable to the
low digit, still miss, and the row stands in signoff/pending with its five attempts.

## 24 Model fit on a chain far from zero

With the planted junction-area fault the model's data chain had its zero near -2.5 ps, so its three skew
runs at -0.5, 0 and +0.5 ps saturated and missed the fit's own linearity check (242 mV against 239 mV
predicted at +0.08 ps, scratch run of the model bench at tt). The bench stopped instead of printing a
threshold error. The skew runs now straddle the zero that the lone-edge runs predict, and the fault's
model bench gave -2.52 ps at tt.


## 25 Clock crossing taken for the decision instant

The walk bench first took the decision instant as the master clock pair's crossing against the middle of
the held difference at the master's input, from two runs just above the threshold. On the extracted
detector of commit 1c54c54 it read -5.86 ps at tt, while A's threshold shift put the decision 2.98 ps
after the middle (walk bench at tt on that tree), so the A path's own term came out as 13.27 ps. After
the crossing the master keeps tracking until its clock follower has slewed the far side of the clock pair
down, so the master's aperture lies after the crossing, by about 9 ps at tt and 16 ps at ss_hot on that
drawing. The bench now measures the A path's term from the waveforms, as the delay of A's follower at
200 mV and at 800 mV, and takes the instant as what remains of A's shift. The crossing is still printed,
as `clock_crossing_ps`.

## 26 sp and sn apart after the smaller delay capacitors

With the delay line at 0.15 mA a stage, its capacitors shrank from 8 um to 4.9 um a side, and the pairs
bench read 1.16 fF between sp and sn against 1 fF. The sp route to the pulse gate is 15 um longer than
sn's, and the larger capacitor's VEE plate had sat 0.3 um from sn's link and made up for it by 0.36 fF.
The first delay stage's two units were swapped, so that sp and sn now run equally far, and the pair reads
0.12 fF (`signoff sim signoff/vernier.toml pairs --corner tt`, commit 0d4ec5c).

## 27 Decision early after the mirrored drawing

Once the strobe, clock and gain2 wiring was mirrored and shortened, and the master's strobe followers ran
at 0.5 mA into rppd tails, the decision came early at every corner: A's threshold shift from 200 to 800 mV
was -9.7 ps at tt, -9.9 ps at ss_cold, -8.8 ps at ss_hot and -7.3 ps at ff_cold (the walk bench's
threshold searches, run by a scratch script on the extracted detector of commit 0d4ec5c). Before, the
strobe had been late by the 30 fF of its unbalanced STP route and the drains of its 1 mA mirror tails.
The follower current sets the strobe's delay, so it was lowered. At 0.25 mA into rppd the shift was -4.7,
-2.6 and -3.7 ps (tt, ss_hot, ff_cold), and at 0.17 mA +0.7, +4.5 and +0.5 ps. Mirror tails from VBN at
0.35 mA gave +0.5 ps at tt and +7.4 ps at ss_hot, because their current falls with Vbe/R at the hot
corner while the rppd tail's falls only with VCC. The tails are rppd at 10.9 kohm, about 0.2 mA, and the
walk bench puts the instant within 0.9 ps of the window's middle at every corner.

## 28 Two drawings at once

The first CI run with two layout faults (commit 8aa8770) failed its fault check: the build of
b_tail_as_bleed stopped while the kit's PCell library loaded, on a missing
`/tmp/via_stack_code_pre.py`. The library writes each preprocessed PCell module to one fixed name in the
temporary folder and deletes it after loading, and the sign-off builds the two layout faults at the same
time, so one build deleted the other's file. `layout/detector.py` now loads the library from a
temporary folder of its own, and three drawings started together gave the same layout.

## 25 n+ active out of reach of a substrate tie

The substrate ties were 1 um squares at the ends of the tail rows, besides the npn13G2 rings. The long
tails (up to 24 fingers, 57 um wide), the converter's current sinks and the LVC bleeds, at the foot of
the tallest row, had 14 parts of n+ active more than 20 um from any tie (LU.b; `layout/latchup.py` on
the drawing of commit 2a9015a). The sign-off's DRC passed, because the kit's deck flags an active
region only where none of it is within reach. A tie now runs under every VEE lane and along each
bleed's sources, and `make latchup` measures every part.
