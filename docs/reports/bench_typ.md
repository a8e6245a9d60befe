<!-- Copied from out/typ/bench.md of `bin/zibel run -out /tmp/docrun` and `bin/zibel bench -out /tmp/docrun`, run on 2026-12-17 on the eight cores of this machine with nothing else running; wall times are of that run only. -->

# Zibel benchmark at typ

Made by `bin/zibel bench -corner typ` after `bin/zibel run -corner typ`,
on 8 workers; wall times are of this one run.  A cell's wall time
is its whole characterisation: truth table, pin capacitance, extraction (extracted
view), the arc sweep (one ngspice process per input transition, looping over
the loads), the fits and the written tables; the brute force's is its truth
table, pin capacitance and sweep, with no fit.

| cell | view | arcs | sweep transients | wall s |
|---|---|---|---|---|
| sg13g2_inv_1 | plain | 1 | 49 | 2.8 |
| sg13g2_inv_1 | extracted | 1 | 49 | 3.4 |
| sg13g2_buf_8 | plain | 1 | 49 | 6.2 |
| sg13g2_nand2_2 | plain | 2 | 98 | 5.9 |
| sg13g2_inv_1 brute force, kit 7 x 7 grid | plain | 1 | 49 | 3.1 |

Ratios, Zibel's sg13g2_inv_1 (plain) over brute force:
transients 1.00, wall time 0.90.

Worst error at the 20 unseen points of the unseen check, as a
fraction of max(unseen_worst_rel x value, unseen_worst_abs) (at most 1 passes),
bilinear look-up in the brute-force 7 x 7 table against Zibel's written table:

| table | brute force 7 x 7 | Zibel | ratio |
|---|---|---|---|
| cell_rise | 3.58 | 0.36 | 9.91 |
| cell_fall | 3.12 | 0.37 | 8.38 |
| rise_transition | 2.40 | 0.76 | 3.17 |
| fall_transition | 2.38 | 0.75 | 3.20 |
