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
Each stage now carries a 96 fF cmim, which gives 295 ps at tt (scratch run of one detector chain).

## 3 No operating point for the whole vernier

The whole vernier did not reach a DC operating point (gmin and source stepping failed) although every
block converged alone. The whole bench now ramps VCC, VDDL and IBIAS from zero in 1 ns with `uic`, and
every input and VTH scales with VCC during the ramp, so that no pad is driven below ground or above VCC.
