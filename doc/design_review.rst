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
     - walk bench ``decision_instant_ps`` with the A path apart (rows ``decision_instant``, ``a_path``,
       ``walk_a``, ``walk_b``), every corner
   * - 8
     - The 1 ps linearity sweep was a make target, so the locked INL figure was never printed in CI.
     - medium
     - the model bench fits the model to block runs and sweeps all 901 skews with the real logic at
       every corner in CI.
     - model bench ``inl_counts`` (row inl) and ``threshold_error_ps`` (row model_threshold), every
       corner; the planted fault b_tail_junction_typo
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
     - open pads are held at VMID = VCC-0.75 V by 20 kohm rppd, below VTH (finding 41).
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
     - ``rshunt=1e9`` in the spice options of every run, and ``.ic`` for every node from a 30 ns supply
       ramp of the same sample, because rshunt alone lost 8 of 30 samples (finding 43).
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
     - whole runs at a 3 ps maximum step and detector runs at 2 ps; threshold searches to 0.1 ps, and
       to 0.2 ps for the mismatch samples and the walk.
     - CI time and the longest whole run, reported with each CI run
   * - 27
     - A one-cycle modulo counter had -1.99 ns slack at the slow corner.
     - medium
     - the count runs in a Johnson-prescaled counter, decoded after the stop, and the registers with
       the widest fanout are held in equal copies.
     - flow bench ``slack_slow_ns`` and ``slack_fast_ns``; the slow corner stays 20 ps short after
       five attempts (signoff/pending)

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
   * - 5
     - The documents gave RF as 1.0101 GHz, allowed edges under 100 ps, omitted IBIAS with VCC on, and
       understated the threshold shift of unequal swings.
     - medium (count, vce_max)
     - corrected; the count is specified at one swing.
     - signoff/pending (unequal-swings)

3 Findings of the first-cut review
==================================

The first cut was read again by reviewers who had no part in it, one for the circuit and one for the
tests, and its CI was run once more on a clean clone. Each finding is listed below with the fix taken
and the bench or test that covers it. Figures named here are those of the CI run named in README.md,
section 3, on the extracted detector unless the row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - At the fast corner the bias follower's collector resistor, the gain2, LVC, latch and strobe loads
       carried 1.3 to 2.6 mA in 0.5 um of rsil, over the kit's 2 mA per um.
     - high
     - every resistor is at least its ff_cold current over the rating wide, at the same squares; the
       kit's PCells rate rsil and rppd by width alone, so the contact count sets no lower bound.
     - levels bench ``rsil_current_of_rating_max`` and ``rppd_current_of_rating_max`` at every corner
   * - 29
     - The decision instant lay 1.5 to 7.2 ps after the window's middle, because the strobe path after
       the gain1 replica held the pulse gate and 0.3 mA followers against gain2 alone.
     - high
     - the replica and its dummy are ``gain1`` instances and the master pulse gate has gain2's current,
       loads and load. The master's strobe followers, which have no twin in the data path, run into
       resistor tails whose current sets the strobe's delay, and every pair of the drawn detector is
       balanced (doc/failures.md, entries 20 and 25).
     - walk bench rows ``decision_instant``, ``a_path``, ``walk_a`` and ``walk_b``, and the stretch row
       ``amplitude_walk``, at every corner on the extracted detector
   * - 30
     - An 800 mV edge drew 100 to 200 fF of charge through each LVC follower's 330 ohm collector load,
       which put 0.50 to 0.55 V forward on its base-collector junction.
     - medium
     - each LVC collector sits 0.42 V below VCC and is decoupled to VCC by 3 pF, with a 0.5 mA bleed;
       the rfclk RF follower got the same treatment after the whole bench showed 0.50 V there.
     - whole bench ``vbc_fwd_max_v`` with its device, every corner; the largest is now on the gain2
       pair, 0.41 V at ss_hot (signoff/pending, level-rule)
   * - 31
     - The bias follower is the one HBT whose Vce rises with VCC and temperature, and no locked corner
       holds 100 C with 3.6 V.
     - low
     - none needed; its collector resistor was widened at the same resistance.
     - levels bench ``vce_max_bias_v`` at the crossed corner tt_hot_high (doc/crossed_corners.md)
   * - 32
     - The decision span prints the threshold search's last step, because both bracket ends are
       already at full swing.
     - medium
     - none to the row; the figure is an upper bound, and the gain at the decision and the
       noise-limited span are printed beside it.
     - span bench ``gain_at_decision`` and ``noise_span_est_ps`` at every corner
   * - 33
     - ``make -C logic test`` accepted any number of failed checks.
     - high
     - the target fails unless the closing line reports 0 failed.
     - DONE one edge early and ERR 50 cycles early, each applied to a scratch copy, failed the target
   * - 34
     - The testbench bounded DONE and the timeout from above only.
     - medium
     - exact latencies: 8 edges from the stopping D1 fall to DONE, 303 from START to DONE with ERR,
       3 from START to DONE cleared, 110 from a counting D2 fall to DONE with ERR.
     - logic testbench (logic/README.md, section 4)
   * - 35
     - A failed operating point that fell back to a transient one logged only warnings.
     - medium
     - ``run_ngspice`` fails on source stepping failed and on a transient operating point, unless the
       deck asks for ``uic``; it also fails on a d_cosim library that did not load.
     - tests/test_measure_ngspice.py, with a real deck that has no DC solution
   * - 36
     - No test reached the span, clkq and walk arithmetic, the pin-offset correction or the whole
       bench's timing.
     - medium
     - the arithmetic is in small functions with tests of unequal values in both orders.
     - tests/test_benches_figures.py, tests/test_benches_detector.py and tests/test_whole_post.py; each
       of the listed slips fails at least one test on a scratch copy
   * - 37
     - whole_post.py printed a count with ERR set and never read POL.
     - low
     - a count with ERR at DONE is refused, and POL is printed.
     - tests/test_whole_post.py
   * - 38
     - The clean-clone CI took 35 minutes and 216 CPU minutes, and its longest whole run 1353 s.
     - medium
     - every run was simulated twice (doc/failures.md, entry 16) and now quits after its control block;
       the whole bench starts from supply-ramp start values instead of a 24 ns idle, and the extracted
       detector's MOS fingers are merged for simulation. Detector runs take 2 ps steps with one shifted
       rerun after a numerical fault (entry 18), whole runs 3 ps steps, threshold searches start from a
       6.4 ps bracket about zero or a predicted threshold, and the benches are listed longest first.
     - CI time, CPU minutes and the longest whole run, reported with the CI run in README.md
   * - 39
     - A bench that included cells/detector.spice beside the sign-off netlist would put the schematic
       back silently.
     - high
     - no bench includes a detector; each takes it from the sign-off netlist and prints
       ``detector_extracted``, which project rows hold at 1.
     - rows ``extracted_threshold``, ``extracted_span``, ``extracted_clkq`` and ``extracted_whole``
   * - 40
     - Later modes of the logic stood in the pending list as parts of the specification.
     - low
     - removed from the list; the plan defers them until every row stands.
     - signoff/pending
   * - 41
     - An open pad sat at VTH, so an open RF left CLK at mid-rail.
     - medium
     - open pads are held at VMID = VCC-0.75 V, 0.25 V below VTH and inside the input range.
     - levels bench ``open_q_v`` and ``open_clk_v`` with their distance from a rail, every corner
   * - 42
     - The slave passed while the master regenerated from its tracked value, so QP-QN dipped at every
       strobe.
     - medium
     - the slave passes in a window from one to two delay stages after the master's pulse starts,
       inside the pulse. A smaller dip remains while the slave's clock pair switches (doc/failures.md,
       entry 17), before the held window that every decision figure reads.
     - span, clkq and speed judge the least abs(QP-QN) from 400 ps after the strobing edge to the
       next; span and speed print ``hold_dip_min_v`` over a whole unchanged cycle
   * - 43
     - A 30-sample threshold run at ss_hot lost 2 samples that found no operating point.
     - medium
     - detector runs start from ``.ic`` values of a 30 ns supply ramp, and their stop time keeps off
       the step grid (doc/failures.md, entries 11 and 12).
     - one 30-sample threshold run at ss_hot outside CI, named in README.md: all 30 samples ran, and
       the offset was -4.86 to +4.02 ps at 3 sigma

4 Findings of the drawn-detector review and of the plan beyond the specification
================================================================================

The landing of the drawn detector, the model, the flow and the datasheet was read again by reviewers who
had no part in it, and the plan's section for the work beyond the specification was reviewed with it.
Each finding is listed below with the fix taken and the bench, row or test that covers it. A finding
whose part is not built yet names that part, which stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 44
     - Unequal swings turned the walk into a count error: with S1 at 200 mV and S2 at 800 mV at ss_hot,
       200 ps counted N = 19 (error -1.20).
     - high
     - the decision instant, the A path's own term and the walk get budgets of 1, 1.5 and 3 ps; the
       strobe and clock wiring is mirrored, the master's strobe followers have resistor tails, whose
       current sets the strobe's delay.
     - row ``count_unequal_swings`` (S1 at 800 mV, S2 at 200 mV, ss_hot); ``make unequal`` for the
       reverse pairing and for tt, recorded in the datasheet; walk rows ``decision_instant``,
       ``a_path``, ``walk_a``, ``walk_b`` at every corner
   * - 45
     - The strobe and clock wiring was not mirrored: STP 29.4 fF against STN 17.2 fF, ckpn 33.5 fF
       against ckpl 29.9 fF.
     - high
     - mirrored routes, every pair within 1 fF and AL, BL within 2 fF, with no capacitance added.
     - pairs bench, rows ``pair_imbalance`` and ``al_bl_imbalance``; planted fault ``qn_link_column``
   * - 46
     - The documents claimed interdigitated LVC tails and gain1 loads, a VTH follower beside B with a
       mirrored dummy, and crossovers that the drawing did not have.
     - medium
     - README.md section 4 and the datasheet's layout section describe the drawing as built.
     - the pair table of the datasheet, from the pairs bench; ``doc/detector_layout.png``
   * - 47
     - The whole bench drove every clock at one swing with nominal devices and the schematic top, so
       no count row saw the walk, the mismatch of D1 against D2 or the RF branches.
     - high
     - a counting swing for each clock in the whole bench; the drawn top and the offset trim follow.
     - row ``count_unequal_swings``; the drawn top and the trim stand in ``signoff/pending``
       (drawn-top, offset-trim)
   * - 48
     - Power stood at 188.87 mW of 190 at tt with the logic at OpenSTA's default activity.
     - medium
     - the master strobe followers at 0.2 mA into resistors, the delay line at 0.15 mA a stage, the
       bias branch at 1 mA; the logic's power from the activity of a gate-level run of one
       measurement.
     - row ``power_budget`` (175 mW at tt); levels bench ``i_vcc_*_ma`` for each cell at every corner
       and the datasheet's table of them
   * - 49
     - Vce reached 1.4799 V at ff_cold on gain1's pair with both pads at VCC-0.9 V, and the levels
       bench's figures had no limit.
     - medium
     - VR 0.40 V below VCC in place of 0.35 V.
     - rows ``vce_margin`` (whole run, 1.45 V), ``vce_static`` and ``lv_stress`` (levels bench) at
       every corner; ``make crossed`` at the crossed corners (doc/crossed_corners.md)
   * - 50
     - The three model detectors share one parameter set, so INL is the sweep's step.
     - medium
     - each model detector its own parameters, in the logic's closure and modes.
     - signoff/pending (logic-closure-and-modes)
   * - 51
     - ``detector_extracted`` read 1 for any flat netlist, with or without wiring capacitors.
     - medium
     - the flag also needs the extracted wiring capacitors inside the detector.
     - tests/test_benches_detector.py on cells/detector.spice, flat netlists without capacitors and a
       small extracted case
   * - 52
     - The model's threshold error was printed to four decimals from a 0.1 ps search.
     - low
     - the error to the search's resolution and a second predicted figure, in the logic's closure and
       modes.
     - signoff/pending (logic-closure-and-modes)
   * - 53
     - A run repeated at a finer step was noted only in a journal.
     - medium
     - every bench prints ``reruns``, counted where a run is repeated.
     - the sign-off log; tests with a run that fails numerically once
   * - 54
     - The logic bench read only its failure count and ran on committed parameters.
     - medium
     - the check count and the parameters of the same run, in the logic's closure and modes.
     - signoff/pending (logic-closure-and-modes)
   * - 55
     - The noise span without its factor 2 or Z, the slew without its 0.5, and a clock-to-Q crossing in
       the wrong direction passed the tests.
     - medium
     - the noise arithmetic is a function of its own; clock-to-Q takes the direction of the change.
     - tests/test_benches_span.py, test_benches_detector.py and test_measure_edges.py, with unequal
       values that each slip moves
   * - 56
     - slack_slow misses by the fanout buffers in front of two paths, and Yosys merged the copies.
     - high
     - copies with keep and a registered enable, in the logic's closure and modes.
     - signoff/pending (slack_slow)
   * - 57
     - No test checks N, POL and ERR one edge before DONE, START during a count, POL's capture instant
       or START held through reset, and the routed netlist is never simulated.
     - medium
     - those tests and a gate-level case, in the logic's closure and modes.
     - signoff/pending (logic-closure-and-modes)
   * - 58
     - The plan first gave the instant 2 ps and the walk 3 ps, and inferred the instant from the
       thresholds, so the A path's own term could not be told apart.
     - high
     - the instant 1 ps and the A path 1.5 ps. The A path's term is measured from the waveforms, as
       A's follower delay at 200 and 800 mV, and the instant is what remains of A's shift. The master
       clock crossing against the held difference's middle leads that instant by the master's aperture
       (doc/failures.md, entry 25) and is printed beside it.
     - walk bench rows ``decision_instant``, ``a_path``, ``walk_a`` and ``walk_b`` at every corner;
       tests/test_measure_pulses.py and test_benches_walk.py
   * - 59
     - Trim switches on gain1's outputs would slow the data path against the strobe's replica.
     - high
     - the trim current is steered into the cascode emitters, with the same switches on the replica and
       the dummy.
     - signoff/pending (offset-trim)
   * - 60
     - Averaging 64 beats that straddle the wrap adds counts of 100 to counts of 0.
     - high
     - each count brought within half a beat of the first, in the logic's closure and modes.
     - signoff/pending (logic-closure-and-modes)
   * - 61
     - A trim search of its own and more whole runs would take the sign-off past its CPU budget.
     - medium
     - one unequal-swing run in CI, the others a make target; each bench prints its CPU time.
     - README.md's table of each bench's CPU time in the CI run (doc/cpu.py)
   * - 62
     - The first power budget counted cuts that would move the instant or raise Vce, and the block
       currents of the plan added to 38 mA against 55 mA drawn.
     - medium
     - the budget is rebased on each cell's current at tt from the operating point.
     - levels bench ``i_vcc_*_ma``; the datasheet's table of cell currents; row ``power_budget``
   * - 63
     - The drawn top's rails were sized for 60 mA, its logic pins were out of the flow's layers, and its
       configuration lacked corners.
     - low
     - rails for 75 mA, logic pins on Metal2 to Metal4, four corners, in the drawn top.
     - signoff/pending (drawn-top)
