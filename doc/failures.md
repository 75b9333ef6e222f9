<!-- ------------------------------------------------------------------------------ -->
<!-- failures.md    Design failures met, with cause and fix                          -->
<!-- ------------------------------------------------------------------------------ -->

# Design failures

Each entry records a failure met while the design was built, its cause and the fix.

## 1 Inline comments broke the HBT instances

The first bias cell gave "Undefined parameter [nx]" in the npn13G2 model card. The size notes beside
the devices started with `*`, which ngspice only takes as a comment at the start of a line, so the words
of the note were read as instance parameters. Notes beside devices now start with `$`.

## 2 Strobe pulse of 135 ps

The first strobe cell made a 135 ps pulse at tt, well short of the 200 to 400 ps window. The four delay
stages were loaded by 37 fF each, and the npn13G2 stages are faster than the estimate behind that value.
Each stage now carries a 96 fF cmim, which gives 295 ps at tt (scratch run of one detector chain). The span bench then read 432 ps at ss_hot, so the stages carry 87 fF, which centres the pulse between the corners.

## 3 No operating point for the whole vernier

The whole vernier did not reach a DC operating point (gmin and source stepping failed) although every
block converged alone. The whole bench now ramps VCC, VDDL and IBIAS from zero in 1 ns with `uic`, and
every input and VTH scales with VCC during the ramp, so that no pad is driven below ground or above VCC.

## 4 Tails off for tens of nanoseconds after power-up

The first levels runs read every tail current near zero 3 ns after the supply ramp, and gain1 showed no
swing with its inputs split. The gates of all tails put about 40 pF on VBN, and the first bias cell
charged it with its own 200 uA, which takes about 200 ns. The bias cell now runs its Vbe/R branch at
2 mA into a 400 um VBN diode, so VBN settles within 0.3 % in 30 ns (scratch run of the whole vernier at
tt). The whole and levels benches hold the inputs for 30 ns before they start.

## 5 Bias follower above the Vce limit

The levels bench read 1.48 V across the collector and emitter of the bias cell's degenerated follower
at tt, whose collector sat at VCC. At 3.6 V this would be 1.78 V. A 250 ohm rsil now drops about 0.5 V
in its collector.
