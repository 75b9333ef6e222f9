<!-- ------------------------------------------------------------------------------ -->
<!-- crossed_corners.md    Front end at the crossed supply and process corners   -->
<!-- ------------------------------------------------------------------------------ -->

# Crossed corners

The four locked corners pair the supplies, the temperature and the passive corners in the way that
stresses the front end most for headroom, speed and device stress. The specification allows every other
pairing within a CML supply of 3.0 to 3.6 V, a logic supply of 1.08 to 1.32 V and 0 to 100 C. Five of
these crossings were simulated with the clock-to-Q, levels and whole-circuit benches, configured in
`benches/crossed.toml`. That file holds copies of the locked rows that these benches judge, with the same
limits, and every row is a stretch row, so the crossed corners gate nothing and stay out of CI.

## 1 Corners

The five crossed corners are listed below. The typical corner leaves res, cap and hbt unset, which the
sign-off takes as the kit's typical sections.

| Corner | Process | VCC (V) | Temp (C) | res, cap | hbt | VDDL (V) |
|---|---|---|---|---|---|---|
| ss_cold_high | ss | 3.6 | 0 | wcs | wcs | 1.32 |
| ff_hot_low | ff | 3.0 | 100 | bcs | bcs | 1.08 |
| tt_hot_high | tt | 3.6 | 100 | typical | typical | 1.32 |
| ss_passives_fast | ss | 3.0 | 27 | bcs | wcs | 1.08 |
| ff_passives_slow | ff | 3.6 | 27 | wcs | bcs | 1.32 |

## 2 Run

Every figure below comes from one run of `make crossed` on commit 1e39e12 on 2026-12-20, which is
`signoff sim benches/crossed.toml clkq levels whole` at the five corners on three cores. The clkq and whole
benches simulate the extracted detector and print `detector_extracted = 1` at every corner. In the whole
bench the bias, rfclk and clock converter cells are schematics. The levels bench simulates the schematic
of every cell. The whole bench ran at a skew of 200 ps only. The cells and the layout of that commit are
those of the CI run in README.md. The logic gained copies of three registers after it, which leave its
function as the logic testbench checks it.

## 3 Results

The figures of each crossed corner are listed below, as the benches printed them.

| Figure | Bench | ss_cold_high | ff_hot_low | tt_hot_high | ss_passives_fast | ff_passives_slow |
|---|---|---|---|---|---|---|
| clock_to_q_ps | clkq | 175.55 | 155.72 | 182.04 | 146.30 | 173.07 |
| count_error | whole | -0.202 | -0.202 | -0.202 | -0.202 | -0.202 |
| n_count | whole | 20 | 20 | 20 | 20 | 20 |
| d_edge_min_frac | whole | 0.618 | 0.598 | 0.615 | 0.593 | 0.617 |
| d_edge_max_frac | whole | 0.618 | 0.598 | 0.616 | 0.594 | 0.618 |
| hold_min_ps | whole | 10864 | 10886 | 10855 | 10868 | 10893 |
| vce_max_v | whole | 1.4428 | 1.3813 | 1.3588 | 1.4543 | 1.4179 |
| vbc_fwd_max_v | whole | 0.4013 | 0.3739 | 0.3908 | 0.3743 | 0.4085 |
| power_mw | whole | 205.74 | 153.09 | 167.38 | 189.67 | 188.66 |
| vce_max_v | levels | 1.3358 | 1.2494 | 1.3577 | 1.3376 | 1.3220 |
| vbc_fwd_max_v | levels | 0.3540 | 0.3067 | 0.3306 | 0.3156 | 0.3506 |
| vce_max_bias_v | levels | 1.1703 | 0.8473 | 1.3577 | 0.7974 | 1.3220 |
| rsil_current_of_rating_max | levels | 0.771 | 0.680 | 0.620 | 0.851 | 0.703 |
| rppd_current_of_rating_max | levels | 0.257 | 0.227 | 0.207 | 0.284 | 0.235 |
| open_q_v | levels | 1.3183 | 1.0598 | 1.2650 | 1.0800 | 1.2610 |
| open_clk_v | levels | 1.3183 | 1.0598 | 1.2650 | 1.0800 | 1.2610 |
| gain1_tail_headroom_min_v | levels | 1.0343 | 0.6721 | 1.2613 | 0.4778 | 1.1215 |
| lv_stress_max_v | levels | 1.3212 | 1.0787 | 1.3145 | 1.0804 | 1.2805 |
| lv_stress_allowed_v | levels | 1.62 | 1.38 | 1.62 | 1.38 | 1.62 |

The largest Vce of every whole run sits on the gain1 input pair (`xv.xd1.xgain1.xq1a`), except at
tt_hot_high, where it is the bias follower (`xv.xbias.xq3a`). The largest forward Vbc sits on the gain2
pair at ss_cold_high, tt_hot_high and ff_passives_slow, on a gain1 cascode at ff_hot_low and on the rfclk
comparator at ss_passives_fast. The resistor nearest its rating is the gain2 load (`xdet.xgain2.xrn`) at
every corner.

## 4 Comparison with the rules and limits

The design rules of the plan and the locked limits are compared with the worst crossed figure below.

| Rule or limit | Bound | Worst crossed figure | Where | Status |
|---|---|---|---|---|
| clock_to_q | 400 ps | 182.04 ps | tt_hot_high | met |
| count_corners | -1 to 1 count | -0.202 | every corner | met |
| vce_max | 1.5 V | 1.4543 V | ss_passives_fast, whole | met |
| Vce over the whole run, every HBT | 1.45 V | 1.4543 V | ss_passives_fast, whole | missed by 4 mV |
| Static Vce, every HBT | 1.45 V | 1.3577 V | tt_hot_high, levels | met |
| Bias follower Vce at 100 C and 3.6 V | 1.45 V | 1.3577 V | tt_hot_high, levels | met |
| Forward Vbc during edges | 0.4 V | 0.4085 V | ff_passives_slow, whole | missed at ss_cold_high and ff_passives_slow |
| Static forward Vbc, every HBT | 0.3 V | 0.3540 V | ss_cold_high, levels | missed at every corner |
| Resistor current | rating | 0.851 of rating | ss_passives_fast, levels | met |
| Open inputs read at a rail | within 0.1 V of VDDL or 0 | VDDL | every corner | met |
| sg13_lv stress while VDDL ramps | VDDL + 0.3 V | 1.3212 V of 1.62 V | ss_cold_high, levels | met |

No locked row fails at a crossed corner, so no crossed row is added to the project's configuration. The
design-rule misses are the ones that the locked corners show too, and they stand in `signoff/pending`
under level-rule. The power at ss_cold_high is 205.74 mW, above the 190 mW of the power row, which binds
at the typical corner only.

## 5 Not run

The threshold, offset, span, walk and speed benches were not run at the crossed corners, and neither were
mismatch samples. The whole bench ran at 200 ps only. The rows on the model, the logic and the routed flow
have no analog corner and are out of this run.
