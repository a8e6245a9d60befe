<!-- Copied from out/typ/bench.md of `bin/zibel run -out /tmp/docrun` and `bin/zibel bench -out /tmp/docrun` (commit aa842c0), run on 2026-12-17 on six cores of this machine (taskset -c 2-7) while a CI run used the other two; wall times are of that run only. -->

# Zibel benchmark at typ

Made by `bin/zibel bench -corner typ` after `bin/zibel run -corner typ`,
on 6 workers; wall times are of this one run.  A cell's wall time
is its whole characterisation: truth table, pin capacitance, extraction (extracted
view), the arc sweep (one ngspice process per input transition, looping over
the loads), the fits and the written tables; the brute force's is its truth
table, pin capacitance and sweep, with no fit.

| cell | view | arcs | sweep transients | wall s |
|---|---|---|---|---|
| sg13g2_inv_1 | plain | 1 | 49 | 4.4 |
| sg13g2_inv_1 | extracted | 1 | 49 | 3.2 |
| sg13g2_buf_8 | plain | 1 | 49 | 4.8 |
| sg13g2_nand2_2 | plain | 2 | 98 | 5.8 |
| zibel_bicmos_x1 | plain | 1 | 99 | 9.6 |
| zibel_bicmos_x4 | plain | 1 | 99 | 6.8 |
| sg13g2_inv_1 brute force, kit 7 x 7 grid | plain | 1 | 49 | 2.4 |

Ratios, Zibel's sg13g2_inv_1 (plain) over brute force:
transients 1.00, wall time 1.85.

Worst error at the 20 unseen points of the unseen check, as a
fraction of max(unseen_worst_rel x value, unseen_worst_abs) (at most 1 passes),
bilinear look-up in the brute-force 7 x 7 table against Zibel's written table:

| table | brute force 7 x 7 | Zibel | ratio |
|---|---|---|---|
| cell_rise | 3.579 | 0.178 | 20.11 |
| cell_fall | 3.119 | 0.177 | 17.67 |
| rise_transition | 2.429 | 0.321 | 7.58 |
| fall_transition | 2.401 | 0.268 | 8.98 |
