.. ------------------------------------------------------------------------------
.. design_review.rst    Plan review findings and their coverage
.. ------------------------------------------------------------------------------

==========================
Vernier front end: review
==========================

1 Findings of the plan review
=============================

The plan was reviewed before design work by reviewers who had no part in it. Each finding is listed
below with its failing case, its severity, the fix taken into the design and the bench or test of this
project that covers it. Figures come from the benches named in the last column. A finding whose part is
not built yet names the part that will bring its coverage, and that part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With both gain1 inputs low its emitters sit two Vbe below the low pad level, so uncascoded loads
       put 1.60 V (0 C) to 1.77 V (ff_cold) on the off device.
     - high
     - gain1 is cascoded on VR = VCC-0.35 V; its tail is sized for 0.25 V saturation at L = 2 um.
     - levels bench (both high, both low, split, swap, open); whole bench ``vce_max_v`` at every corner
   * - 2
     - A fixed tail current moves every rsil drop from 0.79 to 1.40 times nominal over the corners, so
       Vbc turns forward at ss_hot and Vce grows at ff_cold.
     - high
     - the bias cell makes every tail current proportional to Vbe/R(rsil), open loop.
     - levels bench ``gain1_swing_*`` and ``vbc_fwd_max_*`` at every corner; span and clkq at ss_hot
   * - 3
     - A single latch strobed by a short pulse loses its decision after about 100 ps.
     - high
     - the latch cell is a master and a slave on complementary strobe phases.
     - span and clkq benches; whole bench ``hold_min_ps``
   * - 4
     - D1 and D2 change about as late as CLK, so a rising-edge capture races them.
     - high
     - rfclk inverts RF and matches the detectors' strobe-to-output delay, so D1 and D2 change near the
       middle of the CLK period.
     - whole bench ``d_edge_min_frac`` and ``d_edge_max_frac``; flow slack rows (pending, flow)
   * - 5
     - At 500 ps D3 decides on offset alone, and folding N by POL gives a count error of -101.5.
     - high
     - rows judge N (0 to 100) as output; POL is a flag.
     - whole bench at 500 ps; logic testbench cases N = 0, 50, 51, 100 with both POL values
   * - 6
     - Clock-to-Q tested only at +-9.9 ps misses the slow regeneration 1 ps from the threshold.
     - medium
     - clock-to-Q is measured at threshold +-1 ps and +-9.9 ps after opposite decisions.
     - clkq bench at every corner
   * - 7
     - A decision instant delta off the window's middle gives 1.5 delta of amplitude walk.
     - medium
     - the strobe path is a replica of the LVC and gain1 at the same current.
     - walk bench ``decision_instant_error_ps`` at every corner
   * - 8
     - The 1 ps linearity sweep was a make target, so the locked INL figure was never printed in CI.
     - medium
     - the model bench sweeps all 901 skews at every corner in CI.
     - the model (pending)
   * - 9
     - The logic in d_cosim draws no supply current, so the power row missed the logic.
     - medium
     - the whole bench adds the logic's power from OpenSTA on a Yosys synthesis, as an estimate.
     - whole bench ``power_logic_est_mw`` and ``power_mw`` at tt
   * - 10
     - A free-running counter with START anywhere in the beat gives N = 3 for 30 counts.
     - high
     - the counter starts at D2's in-phase fall and stops at D1's.
     - logic testbench, START at every one of the 101 beat phases
   * - 11
     - Near 0 ps D1 and D2 fall in the same sample, and a store-then-wait counter finishes a beat late.
     - medium
     - a D1 fall in D2's cycle gives N = 0.
     - logic testbench cases at 0 and +-5 ps; model INL (pending)
   * - 12
     - Arming on one high sample lets chatter start the count.
     - medium
     - K = 4 consecutive high samples arm a beat.
     - logic testbench with injected chatter
   * - 13
     - With the first coincidence 6.4 steps after START a count one too many still passes.
     - medium
     - the whole bench places it 6.7 steps after START (nominal errors -0.05, -0.20, +0.50 count).
     - whole bench at 50, 200 and 500 ps
   * - 14
     - A strobe reference made of bench current times rsil moves the decision instant by -26 to +50 ps.
     - high
     - B and RF are compared with VTH through an LVC replica.
     - walk bench at 200 mV; span bench at every corner
   * - 15
     - Open pads leave the LVC followers and gain1 at Vce = VCC with no current.
     - medium
     - open pads are held at VMID = VCC-0.5 V by 20 kohm rsil.
     - levels bench, state ``open``
   * - 16
     - A crossing that pushes current from VCC can take an sg13_lv node to 3.6 V while VDDL is off.
     - high
     - cml2cmos folds through sg13_hv devices into a clamped sg13_lv node.
     - levels bench ``lv_stress_max_v`` over a VDDL sweep from 0 V with VCC up
   * - 17
     - vce_max at 400 mV never stress-ran the 800 mV inputs.
     - medium
     - the whole bench opens with 3 ns of clocks at 800 mV. It showed 1.6 V on the input followers,
       which a fast falling edge cuts off, so their collectors carry a bleed.
     - whole bench ``vce_max_v`` at every corner
   * - 18
     - A synchronous reset with CLK stopped leaves X.
     - medium
     - reset asserts asynchronously and releases on CLK; START passes two flip-flops.
     - logic testbench reset with CLK stopped; reset test in Icarus (pending, logic)
   * - 19
     - A missing beat leaves DONE low with no reason given.
     - low
     - ERR with DONE after three beat periods without a count.
     - logic testbench with a missing beat
   * - 20
     - One shared hold-off swallows D1's fall at 50 ps.
     - medium
     - each beat has its own hold-off.
     - whole bench at 50 ps; logic testbench
   * - 21
     - A 10 % area sigma for every npn13G2 instance gives 6.4 ps of offset at 3 sigma.
     - medium
     - each HBT of the LVC and gain1 is four separate instances.
     - threshold bench, 30 samples
   * - 22
     - Mismatch samples fail the transient operating point, and one lost sample fails the offset row.
     - high
     - ``rshunt=1e9`` in the spice options of every run, and nodesets for every node from a 2 ns supply
       ramp of the same sample, because rshunt alone lost 8 of 30 samples.
     - threshold bench, 30 samples
   * - 23
     - A pulse made of CML delays spans 237 to 411 ps over the corners.
     - medium
     - the pulse window is 200 to 400 ps, set by delay stages of rppd (170 ppm/K) and cmim, because
       rsil's 3100 ppm/K spread the width by 2.1 times.
     - span bench ``pulse_width_ps`` at every corner
   * - 24
     - gain1's tail keeps 0.54 V at ss_cold, where a short-channel mirror loses 45 % of its current.
     - medium
     - every tail has L = 2 um.
     - levels bench ``gain1_tail_headroom_min_v`` and ``gain1_swing_min_v``; span bench gain at the decision
   * - 25
     - In a noiseless transient the span is set by regeneration alone.
     - medium
     - the span bench prints the gain at the decision and a noise-limited span estimate from .noise.
     - span bench ``gain_at_decision`` and ``noise_span_est_ps``
   * - 26
     - The locked rows cost 95 to 130 CPU minutes.
     - medium
     - whole runs at a 2 ps maximum step; threshold search to 0.1 ps.
     - CI time and the longest whole run, reported with each CI run
   * - 27
     - A one-cycle modulo counter had -1.99 ns slack at the slow corner.
     - medium
     - the count runs in a Johnson-prescaled counter, decoded after the stop.
     - slack_slow (pending, flow)

2 Cases of the second review
============================

A second reading of the plan and the specification found the cases below. Each was run or checked on
the design as built, and each that held is kept as a case of this project.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An input range down to VCC-1.0 V puts 1.53 V on the LVC followers and the gain1 pair at 0 C, above
       the 1.5 V limit, while the benches stop at VCC-0.9 V.
     - high (vce_max)
     - the permitted input range is VCC-0.9 V to VCC-0.1 V, which holds the 800 mV swing.
     - levels bench states ``top`` (VCC-0.1 V) and ``floor`` (VCC-0.9 V) at every corner
   * - 2
     - With K = 4, arming that counts only after START, and a two-beat timeout, S2 leading S1 by 9.9 ps
       and an unlucky START phase give ERR on a valid count of 100.
     - medium (count)
     - the high-sample count of each beat runs from reset on, independent of START, and the timeout is
       three beat periods.
     - logic testbench, N = 100 with START K-1 high samples before D2 falls
   * - 3
     - DONE rose before N was decoded, so a user capturing N at DONE read an old or undecoded value.
     - medium (function)
     - DONE rises only once N, POL and ERR are final, and all four hold until the next START.
     - whole bench reads N at DONE's rising edge; logic testbench
   * - 4
     - The model's threshold compared with schematic transistors hides a wiring-induced offset of the
       drawn detector.
     - medium (model_threshold)
     - threshold_error_ps is taken against the extracted detector's threshold at the same corner, with
       the extracted wiring loads in the model's block parameters.
     - the model and the drawn detector (pending)
