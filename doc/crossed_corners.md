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

Every figure below comes from one run of `make crossed` on 2026-12-20, which is `signoff sim
benches/crossed.toml clkq levels whole` at the five corners on three cores, on the tree of commit
1f7b023. Its cells, its layout and these three benches are those of commit cd97231, whose CI run README.md
reports. The clkq and whole benches simulate the extracted detector and print `detector_extracted = 1` at
every corner. In the whole bench the bias, rfclk and clock converter cells are schematics. The levels
bench simulates the schematic of every cell. The whole bench ran at a skew of 200 ps only.

## 3 Results

The figures of each crossed corner are listed below, as the benches printed them.

| Figure | Bench | ss_cold_high | ff_hot_low | tt_hot_high | ss_passives_fast | ff_passives_slow |
|---|---|---|---|---|---|---|
| clock_to_q_ps | clkq | 179.10 | 159.45 | 185.22 | 152.07 | 174.91 |
| count_error | whole | -0.202 | -0.202 | -0.202 | -0.202 | -0.202 |
| n_count | whole | 20 | 20 | 20 | 20 | 20 |
| d_edge_min_frac | whole | 0.621 | 0.601 | 0.618 | 0.598 | 0.619 |
| d_edge_max_frac | whole | 0.622 | 0.602 | 0.619 | 0.599 | 0.620 |
| hold_min_ps | whole | 10861.2 | 10882.4 | 10851.8 | 10864.1 | 10891.4 |
| vce_max_v | whole | 1.4007 | 1.3462 | 1.3558 | 1.4115 | 1.3797 |
| vbc_fwd_max_v | whole | 0.4236 | 0.3853 | 0.4035 | 0.4201 | 0.3922 |
| power_mw | whole | 177.64 | 130.52 | 142.28 | 164.45 | 161.79 |
| vce_max_v | levels | 1.3051 | 1.2393 | 1.3547 | 1.3230 | 1.3231 |
| vbc_fwd_max_v | levels | 0.3576 | 0.3081 | 0.3306 | 0.3209 | 0.3519 |
| vce_max_bias_v | levels | 1.1665 | 0.8467 | 1.3547 | 0.7982 | 1.3231 |
| rsil_current_of_rating_max | levels | 0.778 | 0.683 | 0.622 | 0.862 | 0.706 |
| rppd_current_of_rating_max | levels | 0.325 | 0.320 | 0.363 | 0.312 | 0.328 |
| open_q_v | levels | 1.3184 | 1.0600 | 1.2652 | 1.0800 | 1.2613 |
| open_clk_v | levels | 1.3184 | 1.0600 | 1.2652 | 1.0800 | 1.2613 |
| gain1_tail_headroom_min_v | levels | 1.0336 | 0.6715 | 1.2609 | 0.4767 | 1.1210 |
| lv_stress_max_v | levels | 1.3212 | 1.0787 | 1.3145 | 1.0804 | 1.2806 |
| lv_stress_allowed_v | levels | 1.6200 | 1.3800 | 1.6200 | 1.3800 | 1.6200 |
| lv_stress_margin_v | levels | 0.2988 | 0.3013 | 0.3055 | 0.2996 | 0.3394 |

The largest Vce of every whole run sits on the gain1 input pair (`xv.xd1.xgain1.xq1a`), except at
tt_hot_high, where it is the bias follower (`xv.xbias.xq3a`). The largest forward Vbc sits on rfclk's RF
comparator transistor (`xv.xrfclk.xq1`) at every corner, whose collector follows VR.

## 4 Comparison with the rules and limits

The design rules of the plan and the locked limits are compared with the worst crossed figure below.

| Rule or limit | Bound | Worst crossed figure | Where | Status |
|---|---|---|---|---|
| clock_to_q | 400 ps | 185.22 ps | tt_hot_high | met |
| count_corners | -1 to 1 count | -0.202 | every corner | met |
| vce_max | 1.5 V | 1.4115 V | ss_passives_fast, whole | met |
| Vce over the whole run, every HBT | 1.45 V | 1.4115 V | ss_passives_fast, whole | met |
| Static Vce, every HBT | 1.45 V | 1.3547 V | tt_hot_high, levels | met |
| Bias follower Vce at 100 C and 3.6 V | 1.45 V | 1.3547 V | tt_hot_high, levels | met |
| Forward Vbc during edges | 0.4 V | 0.4236 V | ss_cold_high, whole | missed at ss_cold_high, tt_hot_high and ss_passives_fast |
| Static forward Vbc, every HBT | 0.3 V | 0.3576 V | ss_cold_high, levels | missed at every corner |
| Resistor current | rating | 0.862 of rating | ss_passives_fast, levels | met |
| Open inputs read at a rail | within 0.1 V of VDDL or 0 | VDDL | every corner | met |
| sg13_lv stress while VDDL ramps | VDDL + 0.3 V | 1.3212 V of 1.62 V | ss_cold_high, levels | met |

No locked row fails at a crossed corner, and every HBT keeps its Vce within the plan's 1.45 V, so no
crossed row is added to the project's configuration. The forward-Vbc misses are the ones that the locked
corners show too, and they stand in `signoff/pending` under level-rule. Power is within 190 mW at every
crossed corner, the most being 177.64 mW at ss_cold_high.

## 5 Not run

The threshold, offset, span, walk and speed benches were not run at the crossed corners, and neither were
mismatch samples. The whole bench ran at 200 ps only and with equal swings. The rows on the model, the
logic and the routed flow have no analog corner and are out of this run.
