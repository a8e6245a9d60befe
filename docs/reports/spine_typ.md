<!-- Copied from out/typ/report.md of `PDK=ihp-sg13g2 taskset -c 0,1 bin/zibel run -out /tmp/me/doc2/out` (commit b817671), run on 2026-12-18 on two cores of this machine while a CI run used the other six; wall times are of that run only. Four of the pictures listed below are copied to docs/reports/plots and linked (from this run); the others are drawn in out/typ/plots by every run. -->

# Zibel cells at typ: the spine and the BiCMOS buffers

Made by `bin/zibel run -corner typ` (or `bin/zibel cells`, or `bin/zibel check`
on its files); every figure below comes from that run's own ngspice runs.
This copy: Zibel b817671, 2026-12-18T02:39:14Z, command
`bin/zibel run -out /tmp/me/doc2/out`.  It is moved into place only when that job passed
(a job that fails leaves its report in OUT/failed).

tau = 6.820 ps (mean slope of sg13g2_inv_1's rise and fall effort lines,
plain netlist, fastest input transition of the sweep).

## Effort numbers, d = tau (g h + p), fastest input transition

| cell | view | arc | edge | g | p | line worst | C_in fF | sweep runs | seconds |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | plain | A_Y | rise | 1.114 | 2.593 | 5.3 % | 2.756 | 49 | 5.6 |
| sg13g2_inv_1 | plain | A_Y | fall | 0.886 | 2.458 | 5.0 % | 2.756 | 49 | 5.6 |
| sg13g2_inv_1 | extracted | A_Y | rise | 1.255 | 2.831 | 4.9 % | 3.106 | 49 | 5.8 |
| sg13g2_inv_1 | extracted | A_Y | fall | 0.999 | 2.650 | 4.5 % | 3.106 | 49 | 5.8 |
| sg13g2_buf_8 | plain | A_X | rise | 0.369 | 7.110 | 10.1 % | 7.294 | 49 | 8.0 |
| sg13g2_buf_8 | plain | A_X | fall | 0.296 | 8.651 | 14.6 % | 7.294 | 49 | 8.0 |
| sg13g2_nand2_2 | plain | A_Y | rise | 0.985 | 2.647 | 6.8 % | 4.880 | 98 | 13.5 |
| sg13g2_nand2_2 | plain | A_Y | fall | 1.499 | 3.395 | 7.4 % | 4.880 | 98 | 13.5 |
| sg13g2_nand2_2 | plain | B_Y | rise | 1.046 | 3.147 | 5.9 % | 5.181 | 98 | 13.5 |
| sg13g2_nand2_2 | plain | B_Y | fall | 1.591 | 4.100 | 4.5 % | 5.181 | 98 | 13.5 |
| zibel_bicmos_x1 | plain | A_Y | rise | 0.714 | 4.530 | 64.3 % | 10.073 | 99 | 20.4 |
| zibel_bicmos_x1 | plain | A_Y | fall | 0.971 | 2.173 | 8.2 % | 10.073 | 99 | 20.4 |
| zibel_bicmos_x4 | plain | A_Y | rise | 0.719 | 3.600 | 42.6 % | 38.248 | 99 | 13.5 |
| zibel_bicmos_x4 | plain | A_Y | fall | 0.914 | 2.155 | 4.1 % | 38.248 | 99 | 13.5 |

## Why the input-slope term

A straight line in h fitted per input transition of the sweep (sg13g2_inv_1,
plain view): its worst relative miss on the sweep's own points.

| input transition ns | cell_rise | cell_fall |
|---|---|---|
| 0.0186 | 5.3 % | 5.0 % |
| 0.042118 | 7.6 % | 9.1 % |
| 0.095371 | 26.7 % | 27.9 % |
| 0.21596 | 59.9 % | 57.4 % |
| 0.48901 | 103.4 % | 91.9 % |
| 1.1073 | 151.2 % | 121.6 % |
| 2.5074 | 197.3 % | 135.7 % |

## Ranges of the written tables

Each table covers the index range of a kit cell (Zibel specification,
section 2.5): its own for a kit cell; for the project's BiCMOS buffers,
which the kit does not ship, that of the kit cell named beside them.

| cell | view | range of | input transition ns | load pF | sweep grid | written index sizes |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | plain | sg13g2_inv_1 | 0.0186 to 2.5074 | 0.001 to 0.3 | 7 x 7 | 18 x 17, 18 x 18, 19 x 17, 19 x 20 |
| sg13g2_inv_1 | extracted | sg13g2_inv_1 | 0.0186 to 2.5074 | 0.001 to 0.3 | 7 x 7 | 18 x 17, 18 x 18, 19 x 17, 19 x 18 |
| sg13g2_buf_8 | plain | sg13g2_buf_8 | 0.0186 to 2.5074 | 0.001 to 2.4 | 7 x 7 | 12 x 13, 12 x 16, 13 x 11 |
| sg13g2_nand2_2 | plain | sg13g2_nand2_2 | 0.0186 to 2.5074 | 0.001 to 0.6 | 7 x 7 | 15 x 17, 16 x 19, 18 x 13, 18 x 18, 20 x 17, 20 x 20 |
| zibel_bicmos_x1 | plain | sg13g2_buf_8 | 0.0186 to 2.5074 | 0.001 to 2.4 | 9 x 11 | 17 x 20, 17 x 21, 18 x 21 |
| zibel_bicmos_x4 | plain | sg13g2_buf_8 | 0.0186 to 2.5074 | 0.001 to 2.4 | 9 x 11 | 16 x 17, 16 x 18, 19 x 18 |

## Where one effort line does not cover the range

The effort line d = tau (g h + p) is fitted at the fastest input transition
over every load of the sweep.  Its miss at each load (per cent of ngspice):

- sg13g2_buf_8 plain A_X rise (worst 10.1 %): 0.001 pF +10.1 %, 0.04 pF -0.2 %, 0.0907 pF -1.4 %, 0.206 pF -1.3 %, 0.467 pF -0.7 %, 1.06 pF -0.2 %, 2.4 pF +0.1 %
- sg13g2_buf_8 plain A_X fall (worst 14.6 %): 0.001 pF +14.6 %, 0.04 pF +0.5 %, 0.0907 pF -2.2 %, 0.206 pF -2.5 %, 0.467 pF -1.5 %, 1.06 pF -0.5 %, 2.4 pF +0.2 %
- zibel_bicmos_x1 plain A_Y rise (worst 64.3 %): 0.001 pF +64.3 %, 0.00218 pF +58.6 %, 0.00474 pF +48.0 %, 0.0103 pF +31.2 %, 0.0225 pF +9.3 %, 0.049 pF -12.8 %, 0.107 pF -19.6 %, 0.232 pF -9.7 %, 0.506 pF -2.5 %, 1.1 pF -0.1 %, 2.4 pF +0.4 %
- zibel_bicmos_x4 plain A_Y rise (worst 42.6 %): 0.001 pF +42.6 %, 0.00218 pF +41.3 %, 0.00474 pF +38.7 %, 0.0103 pF +33.5 %, 0.0225 pF +24.3 %, 0.049 pF +10.4 %, 0.107 pF -6.6 %, 0.232 pF -22.1 %, 0.506 pF -17.7 %, 1.1 pF -4.9 %, 2.4 pF +2.9 %

Every arc and edge not listed stays within 10 % of its line.  The tables do
not come from the line alone: each table is the fitted form of effort.tcl
(the line plus an input-slope term) plus a natural cubic spline through its
residuals at the swept points, so the written model passes through every
swept point and bends between them as the data bend; the BiCMOS buffers are
swept on a 9 x 11 grid geometric over the whole index range (the kit cells
on 7 x 7).  The unseen-point and grid checks below judge the result.

## Table models over the sweep (the fitted form's weighted residual, relative above 40 ps, before the spline takes it up)

| cell | view | arc | table | rms | worst |
|---|---|---|---|---|---|
| sg13g2_inv_1 | plain | A_Y | cell_rise | 1.17 % | 2.36 % |
| sg13g2_inv_1 | plain | A_Y | cell_fall | 1.09 % | 2.21 % |
| sg13g2_inv_1 | plain | A_Y | rise_transition | 1.91 % | 3.53 % |
| sg13g2_inv_1 | plain | A_Y | fall_transition | 1.96 % | 3.54 % |
| sg13g2_inv_1 | extracted | A_Y | cell_rise | 1.12 % | 2.29 % |
| sg13g2_inv_1 | extracted | A_Y | cell_fall | 1.05 % | 2.19 % |
| sg13g2_inv_1 | extracted | A_Y | rise_transition | 1.79 % | 3.38 % |
| sg13g2_inv_1 | extracted | A_Y | fall_transition | 1.86 % | 3.45 % |
| sg13g2_buf_8 | plain | A_X | cell_rise | 0.21 % | 0.65 % |
| sg13g2_buf_8 | plain | A_X | cell_fall | 0.25 % | 0.66 % |
| sg13g2_buf_8 | plain | A_X | rise_transition | 0.39 % | 0.90 % |
| sg13g2_buf_8 | plain | A_X | fall_transition | 0.44 % | 1.32 % |
| sg13g2_nand2_2 | plain | A_Y | cell_rise | 1.17 % | 2.46 % |
| sg13g2_nand2_2 | plain | A_Y | cell_fall | 1.03 % | 1.94 % |
| sg13g2_nand2_2 | plain | A_Y | rise_transition | 1.98 % | 3.76 % |
| sg13g2_nand2_2 | plain | A_Y | fall_transition | 1.65 % | 3.67 % |
| sg13g2_nand2_2 | plain | B_Y | cell_rise | 1.03 % | 2.24 % |
| sg13g2_nand2_2 | plain | B_Y | cell_fall | 0.66 % | 1.35 % |
| sg13g2_nand2_2 | plain | B_Y | rise_transition | 1.75 % | 3.39 % |
| sg13g2_nand2_2 | plain | B_Y | fall_transition | 0.93 % | 1.95 % |
| zibel_bicmos_x1 | plain | A_Y | cell_rise | 2.46 % | 7.39 % |
| zibel_bicmos_x1 | plain | A_Y | cell_fall | 1.22 % | 2.74 % |
| zibel_bicmos_x1 | plain | A_Y | rise_transition | 2.14 % | 5.81 % |
| zibel_bicmos_x1 | plain | A_Y | fall_transition | 2.04 % | 4.58 % |
| zibel_bicmos_x4 | plain | A_Y | cell_rise | 2.08 % | 7.46 % |
| zibel_bicmos_x4 | plain | A_Y | cell_fall | 0.89 % | 2.50 % |
| zibel_bicmos_x4 | plain | A_Y | rise_transition | 2.19 % | 6.83 % |
| zibel_bicmos_x4 | plain | A_Y | fall_transition | 1.82 % | 4.46 % |

## Checks

unseen and grid: value is the worst error over its allowance
max(unseen_worst_rel x value, unseen_worst_abs), at most 1 passes;
capacitance: the same with cap_rel and cap_abs; kitmedian, path and
effort: relative error; function, sense and readers: count of misses.

| check | cell | view | arc | item | value | limit | verdict | detail |
|---|---|---|---|---|---|---|---|---|
| unseen | sg13g2_inv_1 | plain | A->Y | cell_rise | 0.1780 | 1 | pass | worst at 2.0579 ns, 0.084012 pF: written 0.92242 ns, ngspice 0.93070 ns (-0.89 %, -8.28 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_inv_1 | plain | A->Y | cell_fall | 0.1766 | 1 | pass | worst at 1.8062 ns, 0.27548 pF: written 1.42725 ns, ngspice 1.43996 ns (-0.88 %, -12.71 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_inv_1 | plain | A->Y | rise_transition | 0.3205 | 1 | pass | worst at 2.0579 ns, 0.084012 pF: written 0.71932 ns, ngspice 0.73103 ns (-1.60 %, -11.71 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_inv_1 | plain | A->Y | fall_transition | 0.2675 | 1 | pass | worst at 2.0579 ns, 0.084012 pF: written 0.62730 ns, ngspice 0.63580 ns (-1.34 %, -8.50 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_inv_1 | extracted | A->Y | cell_rise | 0.1708 | 1 | pass | worst at 2.0579 ns, 0.084012 pF: written 0.92567 ns, ngspice 0.93364 ns (-0.85 %, -7.97 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_inv_1 | extracted | A->Y | cell_fall | 0.1818 | 1 | pass | worst at 1.8062 ns, 0.27548 pF: written 1.42817 ns, ngspice 1.44127 ns (-0.91 %, -13.10 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_inv_1 | extracted | A->Y | rise_transition | 0.2757 | 1 | pass | worst at 2.0579 ns, 0.084012 pF: written 0.72247 ns, ngspice 0.73257 ns (-1.38 %, -10.10 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_inv_1 | extracted | A->Y | fall_transition | 0.2424 | 1 | pass | worst at 2.0579 ns, 0.084012 pF: written 0.62924 ns, ngspice 0.63696 ns (-1.21 %, -7.72 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_buf_8 | plain | A->X | cell_rise | 0.0991 | 1 | pass | worst at 0.36956 ns, 0.0026182 pF: written 0.14516 ns, ngspice 0.14588 ns (-0.50 %, -0.72 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_buf_8 | plain | A->X | cell_fall | 0.1017 | 1 | pass | worst at 0.36956 ns, 0.0026182 pF: written 0.15087 ns, ngspice 0.15164 ns (-0.51 %, -0.77 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_buf_8 | plain | A->X | rise_transition | 0.3305 | 1 | pass | worst at 0.588 ns, 0.011697 pF: written 0.03968 ns, ngspice 0.03902 ns (+1.69 %, +0.66 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_buf_8 | plain | A->X | fall_transition | 0.2919 | 1 | pass | worst at 2.0426 ns, 0.0060442 pF: written 0.07158 ns, ngspice 0.07264 ns (-1.46 %, -1.06 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_nand2_2 | plain | A->Y | cell_rise | 0.1795 | 1 | pass | worst at 2.0466 ns, 0.0031109 pF: written 0.10682 ns, ngspice 0.10587 ns (+0.90 %, +0.95 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_nand2_2 | plain | A->Y | cell_fall | 0.2158 | 1 | pass | worst at 2.0579 ns, 0.16802 pF: written 1.08258 ns, ngspice 1.09439 ns (-1.08 %, -11.81 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_nand2_2 | plain | A->Y | rise_transition | 0.3358 | 1 | pass | worst at 2.0579 ns, 0.16802 pF: written 0.72196 ns, ngspice 0.73429 ns (-1.68 %, -12.33 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_nand2_2 | plain | A->Y | fall_transition | 0.3744 | 1 | pass | worst at 2.0579 ns, 0.16802 pF: written 0.78788 ns, ngspice 0.80291 ns (-1.87 %, -15.03 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_nand2_2 | plain | B->Y | cell_rise | 0.1706 | 1 | pass | worst at 0.42733 ns, 0.001796 pF: written 0.08602 ns, ngspice 0.08676 ns (-0.85 %, -0.74 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_nand2_2 | plain | B->Y | cell_fall | 0.1911 | 1 | pass | worst at 0.42733 ns, 0.001796 pF: written 0.09679 ns, ngspice 0.09772 ns (-0.96 %, -0.93 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_nand2_2 | plain | B->Y | rise_transition | 0.2687 | 1 | pass | worst at 2.0579 ns, 0.16802 pF: written 0.72596 ns, ngspice 0.73585 ns (-1.34 %, -9.89 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_nand2_2 | plain | B->Y | fall_transition | 0.1895 | 1 | pass | worst at 2.2315 ns, 0.5017 pF: written 1.51631 ns, ngspice 1.50208 ns (+0.95 %, +14.23 ps); 0 of 20 points past the allowance |
| unseen | zibel_bicmos_x1 | plain | A->Y | cell_rise | 0.3577 | 1 | pass | worst at 2.2315 ns, 1.6136 pF: written 1.56416 ns, ngspice 1.59265 ns (-1.79 %, -28.49 ps); 0 of 20 points past the allowance |
| unseen | zibel_bicmos_x1 | plain | A->Y | cell_fall | 0.1290 | 1 | pass | worst at 0.52282 ns, 0.056963 pF: written 0.20430 ns, ngspice 0.20563 ns (-0.64 %, -1.33 ps); 0 of 20 points past the allowance |
| unseen | zibel_bicmos_x1 | plain | A->Y | rise_transition | 0.2189 | 1 | pass | worst at 0.52282 ns, 0.056963 pF: written 0.18677 ns, ngspice 0.18884 ns (-1.09 %, -2.07 ps); 0 of 20 points past the allowance |
| unseen | zibel_bicmos_x1 | plain | A->Y | fall_transition | 0.2312 | 1 | pass | worst at 2.0579 ns, 0.40379 pF: written 0.73721 ns, ngspice 0.74584 ns (-1.16 %, -8.62 ps); 0 of 20 points past the allowance |
| unseen | zibel_bicmos_x4 | plain | A->Y | cell_rise | 0.3070 | 1 | pass | worst at 2.2315 ns, 2.0068 pF: written 0.90633 ns, ngspice 0.92046 ns (-1.54 %, -14.13 ps); 0 of 20 points past the allowance |
| unseen | zibel_bicmos_x4 | plain | A->Y | cell_fall | 0.1557 | 1 | pass | worst at 0.4656 ns, 0.73572 pF: written 0.32705 ns, ngspice 0.32962 ns (-0.78 %, -2.57 ps); 0 of 20 points past the allowance |
| unseen | zibel_bicmos_x4 | plain | A->Y | rise_transition | 0.3308 | 1 | pass | worst at 2.2315 ns, 2.0068 pF: written 1.21423 ns, ngspice 1.23465 ns (-1.65 %, -20.42 ps); 0 of 20 points past the allowance |
| unseen | zibel_bicmos_x4 | plain | A->Y | fall_transition | 0.2242 | 1 | pass | worst at 1.8062 ns, 2.2039 pF: written 0.75942 ns, ngspice 0.76803 ns (-1.12 %, -8.61 ps); 0 of 20 points past the allowance |
| grid | sg13g2_inv_1 | plain | A->Y | cell_rise | 0.3977 | 1 | pass | worst at 1.8852 ns, 0.001 pF: written 0.10120 ns, ngspice 0.09923 ns (+1.99 %, +1.97 ps); 0 of 380 points past the allowance |
| grid | sg13g2_inv_1 | plain | A->Y | cell_fall | 0.2722 | 1 | pass | worst at 1.8852 ns, 0.001 pF: written 0.13173 ns, ngspice 0.12996 ns (+1.36 %, +1.77 ps); 0 of 324 points past the allowance |
| grid | sg13g2_inv_1 | plain | A->Y | rise_transition | 0.4405 | 1 | pass | worst at 1.5741 ns, 0.0864 pF: written 0.61672 ns, ngspice 0.63061 ns (-2.20 %, -13.89 ps); 0 of 323 points past the allowance |
| grid | sg13g2_inv_1 | plain | A->Y | fall_transition | 0.5005 | 1 | pass | worst at 1.5741 ns, 0.108 pF: written 0.57301 ns, ngspice 0.58772 ns (-2.50 %, -14.71 ps); 0 of 306 points past the allowance |
| grid | sg13g2_inv_1 | extracted | A->Y | cell_rise | 0.3454 | 1 | pass | worst at 1.8852 ns, 0.001 pF: written 0.11497 ns, ngspice 0.11302 ns (+1.73 %, +1.95 ps); 0 of 342 points past the allowance |
| grid | sg13g2_inv_1 | extracted | A->Y | cell_fall | 0.2493 | 1 | pass | worst at 1.8852 ns, 0.001 pF: written 0.14507 ns, ngspice 0.14328 ns (+1.25 %, +1.79 ps); 0 of 324 points past the allowance |
| grid | sg13g2_inv_1 | extracted | A->Y | rise_transition | 0.4304 | 1 | pass | worst at 1.8852 ns, 0.0094 pF: written 0.31529 ns, ngspice 0.30865 ns (+2.15 %, +6.64 ps); 0 of 323 points past the allowance |
| grid | sg13g2_inv_1 | extracted | A->Y | fall_transition | 0.4712 | 1 | pass | worst at 1.5741 ns, 0.108 pF: written 0.57469 ns, ngspice 0.58856 ns (-2.36 %, -13.87 ps); 0 of 306 points past the allowance |
| grid | sg13g2_buf_8 | plain | A->X | cell_rise | 0.1887 | 1 | pass | worst at 1.8852 ns, 0.001 pF: written 0.29663 ns, ngspice 0.29386 ns (+0.94 %, +2.77 ps); 0 of 143 points past the allowance |
| grid | sg13g2_buf_8 | plain | A->X | cell_fall | 0.1719 | 1 | pass | worst at 1.8852 ns, 0.001 pF: written 0.28300 ns, ngspice 0.28059 ns (+0.86 %, +2.41 ps); 0 of 143 points past the allowance |
| grid | sg13g2_buf_8 | plain | A->X | rise_transition | 0.4547 | 1 | pass | worst at 0.9519 ns, 0.006819 pF: written 0.04871 ns, ngspice 0.04763 ns (+2.27 %, +1.08 ps); 0 of 192 points past the allowance |
| grid | sg13g2_buf_8 | plain | A->X | fall_transition | 0.3499 | 1 | pass | worst at 0.79635 ns, 0.006819 pF: written 0.04442 ns, ngspice 0.04366 ns (+1.75 %, +0.76 ps); 0 of 156 points past the allowance |
| grid | sg13g2_nand2_2 | plain | A->Y | cell_rise | 0.5215 | 1 | pass | worst at 1.8852 ns, 0.001 pF: written 0.07502 ns, ngspice 0.07311 ns (+2.61 %, +1.91 ps); 0 of 400 points past the allowance |
| grid | sg13g2_nand2_2 | plain | A->Y | cell_fall | 0.2657 | 1 | pass | worst at 1.8852 ns, 0.216 pF: written 1.17356 ns, ngspice 1.18936 ns (-1.33 %, -15.80 ps); 0 of 304 points past the allowance |
| grid | sg13g2_nand2_2 | plain | A->Y | rise_transition | 0.4651 | 1 | pass | worst at 1.5741 ns, 0.1728 pF: written 0.61782 ns, ngspice 0.63253 ns (-2.33 %, -14.71 ps); 0 of 324 points past the allowance |
| grid | sg13g2_nand2_2 | plain | A->Y | fall_transition | 0.4420 | 1 | pass | worst at 0.0966 ns, 0.0038625 pF: written 0.03432 ns, ngspice 0.03520 ns (-2.51 %, -0.88 ps); 0 of 324 points past the allowance |
| grid | sg13g2_nand2_2 | plain | B->Y | cell_rise | 0.2804 | 1 | pass | worst at 1.8852 ns, 0.001 pF: written 0.12363 ns, ngspice 0.12192 ns (+1.40 %, +1.71 ps); 0 of 324 points past the allowance |
| grid | sg13g2_nand2_2 | plain | B->Y | cell_fall | 0.1828 | 1 | pass | worst at 1.8852 ns, 0.01245 pF: written 0.30818 ns, ngspice 0.30539 ns (+0.91 %, +2.79 ps); 0 of 255 points past the allowance |
| grid | sg13g2_nand2_2 | plain | B->Y | rise_transition | 0.3812 | 1 | pass | worst at 1.5741 ns, 0.1728 pF: written 0.62202 ns, ngspice 0.63411 ns (-1.91 %, -12.09 ps); 0 of 340 points past the allowance |
| grid | sg13g2_nand2_2 | plain | B->Y | fall_transition | 0.2628 | 1 | pass | worst at 1.8852 ns, 0.001 pF: written 0.17317 ns, ngspice 0.17548 ns (-1.31 %, -2.31 ps); 0 of 234 points past the allowance |
| grid | zibel_bicmos_x1 | plain | A->Y | cell_rise | 0.3623 | 1 | pass | worst at 0.0186 ns, 0.070825 pF: written 0.08003 ns, ngspice 0.08151 ns (-1.81 %, -1.48 ps); 0 of 357 points past the allowance |
| grid | zibel_bicmos_x1 | plain | A->Y | cell_fall | 0.2025 | 1 | pass | worst at 1.8852 ns, 0.864 pF: written 1.40677 ns, ngspice 1.42116 ns (-1.01 %, -14.39 ps); 0 of 378 points past the allowance |
| grid | zibel_bicmos_x1 | plain | A->Y | rise_transition | 0.6086 | 1 | pass | worst at 2.1963 ns, 0.070825 pF: written 0.46098 ns, ngspice 0.44737 ns (+3.04 %, +13.61 ps); 0 of 340 points past the allowance |
| grid | zibel_bicmos_x1 | plain | A->Y | fall_transition | 0.2858 | 1 | pass | worst at 1.8852 ns, 0.5184 pF: written 0.76027 ns, ngspice 0.77129 ns (-1.43 %, -11.02 ps); 0 of 340 points past the allowance |
| grid | zibel_bicmos_x4 | plain | A->Y | cell_rise | 0.2896 | 1 | pass | worst at 0.02835 ns, 0.312 pF: written 0.08735 ns, ngspice 0.08864 ns (-1.45 %, -1.28 ps); 0 of 288 points past the allowance |
| grid | zibel_bicmos_x4 | plain | A->Y | cell_fall | 0.1514 | 1 | pass | worst at 1.8852 ns, 0.001 pF: written 0.08510 ns, ngspice 0.08446 ns (+0.76 %, +0.64 ps); 0 of 342 points past the allowance |
| grid | zibel_bicmos_x4 | plain | A->Y | rise_transition | 0.6132 | 1 | pass | worst at 0.9519 ns, 0.312 pF: written 0.29130 ns, ngspice 0.28263 ns (+3.07 %, +8.67 ps); 0 of 272 points past the allowance |
| grid | zibel_bicmos_x4 | plain | A->Y | fall_transition | 0.3788 | 1 | pass | worst at 0.9519 ns, 1.92 pF: written 0.52632 ns, ngspice 0.51654 ns (+1.89 %, +9.78 ps); 0 of 272 points past the allowance |
| kitmedian | sg13g2_inv_1 | plain | A->Y | cell_rise | 0.0339 | 0.25 | pass | 49 kit grid points, worst 0.093 |
| kitmedian | sg13g2_inv_1 | plain | A->Y | cell_fall | 0.0483 | 0.25 | pass | 49 kit grid points, worst 0.120 |
| kitmedian | sg13g2_inv_1 | plain | A->Y | rise_transition | 0.0409 | 0.25 | pass | 49 kit grid points, worst 0.134 |
| kitmedian | sg13g2_inv_1 | plain | A->Y | fall_transition | 0.0633 | 0.25 | pass | 49 kit grid points, worst 0.208 |
| kitmedian | sg13g2_inv_1 | extracted | A->Y | cell_rise | 0.0482 | 0.1 | pass | 49 kit grid points, worst 0.151 |
| kitmedian | sg13g2_inv_1 | extracted | A->Y | cell_fall | 0.0578 | 0.1 | pass | 49 kit grid points, worst 0.153 |
| kitmedian | sg13g2_inv_1 | extracted | A->Y | rise_transition | 0.0392 | 0.1 | pass | 49 kit grid points, worst 0.133 |
| kitmedian | sg13g2_inv_1 | extracted | A->Y | fall_transition | 0.0689 | 0.1 | pass | 49 kit grid points, worst 0.183 |
| kitmedian | sg13g2_buf_8 | plain | A->X | cell_rise | 0.0583 | 0.25 | pass | 49 kit grid points, worst 0.206 |
| kitmedian | sg13g2_buf_8 | plain | A->X | cell_fall | 0.0780 | 0.25 | pass | 49 kit grid points, worst 0.180 |
| kitmedian | sg13g2_buf_8 | plain | A->X | rise_transition | 0.0211 | 0.25 | pass | 49 kit grid points, worst 0.269 |
| kitmedian | sg13g2_buf_8 | plain | A->X | fall_transition | 0.0397 | 0.25 | pass | 49 kit grid points, worst 0.268 |
| kitmedian | sg13g2_nand2_2 | plain | A->Y | cell_rise | 0.0527 | 0.25 | pass | 49 kit grid points, worst 0.126 |
| kitmedian | sg13g2_nand2_2 | plain | A->Y | cell_fall | 0.0584 | 0.25 | pass | 49 kit grid points, worst 0.153 |
| kitmedian | sg13g2_nand2_2 | plain | A->Y | rise_transition | 0.0426 | 0.25 | pass | 49 kit grid points, worst 0.182 |
| kitmedian | sg13g2_nand2_2 | plain | A->Y | fall_transition | 0.0455 | 0.25 | pass | 49 kit grid points, worst 0.174 |
| kitmedian | sg13g2_nand2_2 | plain | B->Y | cell_rise | 0.0472 | 0.25 | pass | 49 kit grid points, worst 0.124 |
| kitmedian | sg13g2_nand2_2 | plain | B->Y | cell_fall | 0.0501 | 0.25 | pass | 49 kit grid points, worst 0.142 |
| kitmedian | sg13g2_nand2_2 | plain | B->Y | rise_transition | 0.0421 | 0.25 | pass | 49 kit grid points, worst 0.159 |
| kitmedian | sg13g2_nand2_2 | plain | B->Y | fall_transition | 0.0478 | 0.25 | pass | 49 kit grid points, worst 0.129 |
| capacitance | sg13g2_inv_1 | plain | A | capacitance | 0.0000 | 1 | pass | written 0.00275561 pF, measured 0.00275561 pF (+0.00 %) |
| capacitance | sg13g2_inv_1 | plain | A | rise_capacitance | 0.0000 | 1 | pass | written 0.00275561 pF, measured 0.00275561 pF (+0.00 %) |
| capacitance | sg13g2_inv_1 | plain | A | fall_capacitance | 0.0000 | 1 | pass | written 0.00271128 pF, measured 0.00271128 pF (+0.00 %) |
| function | sg13g2_inv_1 | plain | Y | function | 0 | 0 | pass | "!A" against 2 vectors; wrong at:  |
| sense | sg13g2_inv_1 | plain | A->Y | timing_sense | 0 | 0 | pass | written negative_unate, measured negative_unate |
| capacitance | sg13g2_inv_1 | extracted | A | capacitance | 0.0000 | 1 | pass | written 0.00310595 pF, measured 0.00310595 pF (+0.00 %) |
| capacitance | sg13g2_inv_1 | extracted | A | rise_capacitance | 0.0000 | 1 | pass | written 0.00310595 pF, measured 0.00310595 pF (+0.00 %) |
| capacitance | sg13g2_inv_1 | extracted | A | fall_capacitance | 0.0000 | 1 | pass | written 0.00306256 pF, measured 0.00306256 pF (+0.00 %) |
| function | sg13g2_inv_1 | extracted | Y | function | 0 | 0 | pass | "!A" against 2 vectors; wrong at:  |
| sense | sg13g2_inv_1 | extracted | A->Y | timing_sense | 0 | 0 | pass | written negative_unate, measured negative_unate |
| capacitance | sg13g2_buf_8 | plain | A | capacitance | 0.0000 | 1 | pass | written 0.00729417 pF, measured 0.00729417 pF (+0.00 %) |
| capacitance | sg13g2_buf_8 | plain | A | rise_capacitance | 0.0000 | 1 | pass | written 0.00729417 pF, measured 0.00729417 pF (+0.00 %) |
| capacitance | sg13g2_buf_8 | plain | A | fall_capacitance | 0.0000 | 1 | pass | written 0.00713942 pF, measured 0.00713942 pF (-0.00 %) |
| function | sg13g2_buf_8 | plain | X | function | 0 | 0 | pass | "A" against 2 vectors; wrong at:  |
| sense | sg13g2_buf_8 | plain | A->X | timing_sense | 0 | 0 | pass | written positive_unate, measured positive_unate |
| capacitance | sg13g2_nand2_2 | plain | A | capacitance | 0.0000 | 1 | pass | written 0.0048803 pF, measured 0.0048803 pF (+0.00 %) |
| capacitance | sg13g2_nand2_2 | plain | A | rise_capacitance | 0.0000 | 1 | pass | written 0.00471242 pF, measured 0.00471242 pF (+0.00 %) |
| capacitance | sg13g2_nand2_2 | plain | A | fall_capacitance | 0.0000 | 1 | pass | written 0.0048803 pF, measured 0.0048803 pF (+0.00 %) |
| capacitance | sg13g2_nand2_2 | plain | B | capacitance | 0.0000 | 1 | pass | written 0.00518067 pF, measured 0.00518067 pF (+0.00 %) |
| capacitance | sg13g2_nand2_2 | plain | B | rise_capacitance | 0.0000 | 1 | pass | written 0.00518067 pF, measured 0.00518067 pF (+0.00 %) |
| capacitance | sg13g2_nand2_2 | plain | B | fall_capacitance | 0.0000 | 1 | pass | written 0.00484417 pF, measured 0.00484417 pF (+0.00 %) |
| function | sg13g2_nand2_2 | plain | Y | function | 0 | 0 | pass | "!(A&B)" against 4 vectors; wrong at:  |
| sense | sg13g2_nand2_2 | plain | A->Y | timing_sense | 0 | 0 | pass | written negative_unate, measured negative_unate |
| sense | sg13g2_nand2_2 | plain | B->Y | timing_sense | 0 | 0 | pass | written negative_unate, measured negative_unate |
| capacitance | zibel_bicmos_x1 | plain | A | capacitance | 0.0000 | 1 | pass | written 0.0100729 pF, measured 0.0100729 pF (+0.00 %) |
| capacitance | zibel_bicmos_x1 | plain | A | rise_capacitance | 0.0000 | 1 | pass | written 0.0100729 pF, measured 0.0100729 pF (+0.00 %) |
| capacitance | zibel_bicmos_x1 | plain | A | fall_capacitance | 0.0000 | 1 | pass | written 0.0099295 pF, measured 0.0099295 pF (+0.00 %) |
| function | zibel_bicmos_x1 | plain | Y | function | 0 | 0 | pass | "!A" against 2 vectors; wrong at:  |
| sense | zibel_bicmos_x1 | plain | A->Y | timing_sense | 0 | 0 | pass | written negative_unate, measured negative_unate |
| capacitance | zibel_bicmos_x4 | plain | A | capacitance | 0.0000 | 1 | pass | written 0.0382477 pF, measured 0.0382477 pF (+0.00 %) |
| capacitance | zibel_bicmos_x4 | plain | A | rise_capacitance | 0.0000 | 1 | pass | written 0.0382477 pF, measured 0.0382477 pF (+0.00 %) |
| capacitance | zibel_bicmos_x4 | plain | A | fall_capacitance | 0.0000 | 1 | pass | written 0.0373357 pF, measured 0.0373357 pF (+0.00 %) |
| function | zibel_bicmos_x4 | plain | Y | function | 0 | 0 | pass | "!A" against 2 vectors; wrong at:  |
| sense | zibel_bicmos_x4 | plain | A->Y | timing_sense | 0 | 0 | pass | written negative_unate, measured negative_unate |
| library | sg13g2_inv_1 | plain | - | zibel_plain_typ.lib | 0 | 0 | pass | equal to /tmp/me/doc2/out/typ/plain/sg13g2_inv_1.lib |
| library | sg13g2_buf_8 | plain | - | zibel_plain_typ.lib | 0 | 0 | pass | equal to /tmp/me/doc2/out/typ/plain/sg13g2_buf_8.lib |
| library | sg13g2_nand2_2 | plain | - | zibel_plain_typ.lib | 0 | 0 | pass | equal to /tmp/me/doc2/out/typ/plain/sg13g2_nand2_2.lib |
| library | zibel_bicmos_x1 | plain | - | zibel_plain_typ.lib | 0 | 0 | pass | equal to /tmp/me/doc2/out/typ/plain/zibel_bicmos_x1.lib |
| library | zibel_bicmos_x4 | plain | - | zibel_plain_typ.lib | 0 | 0 | pass | equal to /tmp/me/doc2/out/typ/plain/zibel_bicmos_x4.lib |
| library | sg13g2_inv_1 | extracted | - | zibel_extracted_typ.lib | 0 | 0 | pass | equal to /tmp/me/doc2/out/typ/extracted/sg13g2_inv_1.lib |
| effort | sg13g2_inv_1 | plain | A->Y | g, p rise | 0.0005 | 0.05 | pass | tau 6.820 ps, g 1.114, p 2.593; worst at 0.161 pF: line 0.46145 ns, ngspice 0.46169 ns |
| effort | sg13g2_inv_1 | plain | A->Y | g, p fall | 0.0005 | 0.05 | pass | tau 6.820 ps, g 0.886, p 2.458; worst at 0.161 pF: line 0.36997 ns, ngspice 0.37016 ns |
| effort | sg13g2_inv_1 | extracted | A->Y | g, p rise | 0.0005 | 0.05 | pass | tau 6.820 ps, g 1.255, p 2.831; worst at 0.161 pF: line 0.46308 ns, ngspice 0.46333 ns |
| effort | sg13g2_inv_1 | extracted | A->Y | g, p fall | 0.0005 | 0.05 | pass | tau 6.820 ps, g 0.999, p 2.650; worst at 0.161 pF: line 0.37129 ns, ngspice 0.37148 ns |
| effort | sg13g2_buf_8 | plain | A->X | g, p rise | 0.0048 | 0.05 | pass | tau 6.820 ps, g 0.369, p 7.110; worst at 0.66925 pF: line 0.27962 ns, ngspice 0.28096 ns |
| effort | sg13g2_buf_8 | plain | A->X | g, p fall | 0.0103 | 0.05 | pass | tau 6.820 ps, g 0.296, p 8.651; worst at 0.66925 pF: line 0.24397 ns, ngspice 0.24652 ns |
| effort | sg13g2_nand2_2 | plain | A->Y | g, p rise | 0.0012 | 0.05 | pass | tau 6.820 ps, g 0.985, p 2.647; worst at 0.32199 pF: line 0.46136 ns, ngspice 0.46190 ns |
| effort | sg13g2_nand2_2 | plain | A->Y | g, p fall | 0.0005 | 0.05 | pass | tau 6.820 ps, g 1.499, p 3.395; worst at 0.32199 pF: line 0.69774 ns, ngspice 0.69807 ns |
| effort | sg13g2_nand2_2 | plain | B->Y | g, p rise | 0.0017 | 0.05 | pass | tau 6.820 ps, g 1.046, p 3.147; worst at 0.32199 pF: line 0.46466 ns, ngspice 0.46544 ns |
| effort | sg13g2_nand2_2 | plain | B->Y | g, p fall | 0.0003 | 0.05 | pass | tau 6.820 ps, g 1.591, p 4.100; worst at 0.32199 pF: line 0.70230 ns, ngspice 0.70254 ns |
| effort | zibel_bicmos_x1 | plain | A->Y | g, p rise | 0.0027 | 0.05 | pass | tau 6.820 ps, g 0.714, p 4.530; worst at 0.99766 pF: line 0.51316 ns, ngspice 0.51455 ns |
| effort | zibel_bicmos_x1 | plain | A->Y | g, p fall | 0.0016 | 0.05 | pass | tau 6.820 ps, g 0.971, p 2.173; worst at 0.99766 pF: line 0.67056 ns, ngspice 0.66950 ns |
| effort | zibel_bicmos_x4 | plain | A->Y | g, p rise | 0.0278 | 0.05 | pass | tau 6.820 ps, g 0.719, p 3.600; worst at 1.288 pF: line 0.18960 ns, ngspice 0.19503 ns |
| effort | zibel_bicmos_x4 | plain | A->Y | g, p fall | 0.0038 | 0.05 | pass | tau 6.820 ps, g 0.914, p 2.155; worst at 1.288 pF: line 0.22453 ns, ngspice 0.22368 ns |
| effort | sg13g2_inv_1 | plain | A->Y | tau | 0.0014 | 0.05 | pass | tau 6.820 ps reported, 6.811 ps from the slopes of direct runs |
| path | chain4 | plain | in->out | input rise | 0.0696 | 0.1 | pass | OpenSTA 0.17540 ns, ngspice 0.18853 ns (-6.96 %) |
| path | sg13g2_inv_1 | plain | u1 A->Y | cell_fall | 0.0151 | 0.1 | pass | input rise: report_dcalc 0.04061 ns, ngspice 0.04001 ns (+1.51 %); driven by the path's linear input |
| path | sg13g2_inv_1 | plain | u1 A->Y | fall_transition | 0.0281 | 0.1 | pass | input rise: report_dcalc 0.02318 ns, ngspice 0.02385 ns (-2.81 %); driven by the path's linear input |
| path | sg13g2_nand2_2 | plain | u2 A->Y | cell_rise | 0.0621 | 0.2 | pass | input rise: report_dcalc 0.02958 ns, ngspice 0.03154 ns (-6.21 %); class bound (driven by a cell's real output): with a linear ramp of the same transition at its input ngspice gives 0.02931 ns, the real waveform moves it +7.61 % |
| path-ramp | sg13g2_nand2_2 | plain | u2 A->Y | cell_rise | 0.0092 | 0.1 | pass | input rise: report_dcalc 0.02958 ns, ngspice driven by a linear ramp of the real transition 0.02931 ns (+0.92 %) |
| path | sg13g2_nand2_2 | plain | u2 A->Y | rise_transition | 0.1694 | 0.2 | pass | input rise: report_dcalc 0.02231 ns, ngspice 0.02686 ns (-16.94 %); class bound (driven by a cell's real output): with a linear ramp of the same transition at its input ngspice gives 0.02278 ns, the real waveform moves it +17.95 % |
| path-ramp | sg13g2_nand2_2 | plain | u2 A->Y | rise_transition | 0.0203 | 0.1 | pass | input rise: report_dcalc 0.02231 ns, ngspice driven by a linear ramp of the real transition 0.02278 ns (-2.03 %) |
| path | sg13g2_buf_8 | plain | u3 A->X | cell_rise | 0.1585 | 0.2 | pass | input rise: report_dcalc 0.04701 ns, ngspice 0.05586 ns (-15.85 %); class bound (driven by a cell's real output): with a linear ramp of the same transition at its input ngspice gives 0.04912 ns, the real waveform moves it +13.72 % |
| path-ramp | sg13g2_buf_8 | plain | u3 A->X | cell_rise | 0.0430 | 0.1 | pass | input rise: report_dcalc 0.04701 ns, ngspice driven by a linear ramp of the real transition 0.04912 ns (-4.30 %) |
| path | sg13g2_buf_8 | plain | u3 A->X | rise_transition | 0.0937 | 0.2 | pass | input rise: report_dcalc 0.01217 ns, ngspice 0.01343 ns (-9.37 %); class bound (driven by a cell's real output): with a linear ramp of the same transition at its input ngspice gives 0.01219 ns, the real waveform moves it +10.19 % |
| path-ramp | sg13g2_buf_8 | plain | u3 A->X | rise_transition | 0.0013 | 0.1 | pass | input rise: report_dcalc 0.01217 ns, ngspice driven by a linear ramp of the real transition 0.01219 ns (-0.13 %) |
| path | sg13g2_inv_1 | plain | u4 A->Y | cell_fall | 0.0478 | 0.2 | pass | input rise: report_dcalc 0.05821 ns, ngspice 0.06113 ns (-4.78 %); class bound (driven by a cell's real output): with a linear ramp of the same transition at its input ngspice gives 0.05872 ns, the real waveform moves it +4.10 % |
| path-ramp | sg13g2_inv_1 | plain | u4 A->Y | cell_fall | 0.0088 | 0.1 | pass | input rise: report_dcalc 0.05821 ns, ngspice driven by a linear ramp of the real transition 0.05872 ns (-0.88 %) |
| path | sg13g2_inv_1 | plain | u4 A->Y | fall_transition | 0.0076 | 0.2 | pass | input rise: report_dcalc 0.06428 ns, ngspice 0.06477 ns (-0.76 %); class bound (driven by a cell's real output): with a linear ramp of the same transition at its input ngspice gives 0.06425 ns, the real waveform moves it +0.81 % |
| path-ramp | sg13g2_inv_1 | plain | u4 A->Y | fall_transition | 0.0004 | 0.1 | pass | input rise: report_dcalc 0.06428 ns, ngspice driven by a linear ramp of the real transition 0.06425 ns (+0.04 %) |
| path | chain4 | plain | in->out | input fall | 0.0665 | 0.1 | pass | OpenSTA 0.21350 ns, ngspice 0.22870 ns (-6.65 %) |
| path | sg13g2_inv_1 | plain | u1 A->Y | cell_rise | 0.0070 | 0.1 | pass | input fall: report_dcalc 0.04329 ns, ngspice 0.04360 ns (-0.70 %); driven by the path's linear input |
| path | sg13g2_inv_1 | plain | u1 A->Y | rise_transition | 0.0082 | 0.1 | pass | input fall: report_dcalc 0.02926 ns, ngspice 0.02950 ns (-0.82 %); driven by the path's linear input |
| path | sg13g2_nand2_2 | plain | u2 A->Y | cell_fall | 0.0752 | 0.2 | pass | input fall: report_dcalc 0.04125 ns, ngspice 0.04460 ns (-7.52 %); class bound (driven by a cell's real output): with a linear ramp of the same transition at its input ngspice gives 0.04070 ns, the real waveform moves it +9.58 % |
| path-ramp | sg13g2_nand2_2 | plain | u2 A->Y | cell_fall | 0.0134 | 0.1 | pass | input fall: report_dcalc 0.04125 ns, ngspice driven by a linear ramp of the real transition 0.04070 ns (+1.34 %) |
| path | sg13g2_nand2_2 | plain | u2 A->Y | fall_transition | 0.1830 | 0.2 | pass | input fall: report_dcalc 0.03047 ns, ngspice 0.03730 ns (-18.30 %); class bound (driven by a cell's real output): with a linear ramp of the same transition at its input ngspice gives 0.03190 ns, the real waveform moves it +16.93 % |
| path-ramp | sg13g2_nand2_2 | plain | u2 A->Y | fall_transition | 0.0447 | 0.1 | pass | input fall: report_dcalc 0.03047 ns, ngspice driven by a linear ramp of the real transition 0.03190 ns (-4.47 %) |
| path | sg13g2_buf_8 | plain | u3 A->X | cell_fall | 0.1418 | 0.2 | pass | input fall: report_dcalc 0.05784 ns, ngspice 0.06740 ns (-14.18 %); class bound (driven by a cell's real output): with a linear ramp of the same transition at its input ngspice gives 0.06070 ns, the real waveform moves it +11.04 % |
| path-ramp | sg13g2_buf_8 | plain | u3 A->X | cell_fall | 0.0471 | 0.1 | pass | input fall: report_dcalc 0.05784 ns, ngspice driven by a linear ramp of the real transition 0.06070 ns (-4.71 %) |
| path | sg13g2_buf_8 | plain | u3 A->X | fall_transition | 0.0974 | 0.2 | pass | input fall: report_dcalc 0.01345 ns, ngspice 0.01490 ns (-9.74 %); class bound (driven by a cell's real output): with a linear ramp of the same transition at its input ngspice gives 0.01350 ns, the real waveform moves it +10.37 % |
| path-ramp | sg13g2_buf_8 | plain | u3 A->X | fall_transition | 0.0038 | 0.1 | pass | input fall: report_dcalc 0.01345 ns, ngspice driven by a linear ramp of the real transition 0.01350 ns (-0.38 %) |
| path | sg13g2_inv_1 | plain | u4 A->Y | cell_rise | 0.0271 | 0.2 | pass | input fall: report_dcalc 0.07112 ns, ngspice 0.07310 ns (-2.71 %); class bound (driven by a cell's real output): with a linear ramp of the same transition at its input ngspice gives 0.07170 ns, the real waveform moves it +1.95 % |
| path-ramp | sg13g2_inv_1 | plain | u4 A->Y | cell_rise | 0.0081 | 0.1 | pass | input fall: report_dcalc 0.07112 ns, ngspice driven by a linear ramp of the real transition 0.07170 ns (-0.81 %) |
| path | sg13g2_inv_1 | plain | u4 A->Y | rise_transition | 0.0043 | 0.2 | pass | input fall: report_dcalc 0.08663 ns, ngspice 0.08700 ns (-0.43 %); class bound (driven by a cell's real output): with a linear ramp of the same transition at its input ngspice gives 0.08660 ns, the real waveform moves it +0.46 % |
| path-ramp | sg13g2_inv_1 | plain | u4 A->Y | rise_transition | 0.0003 | 0.1 | pass | input fall: report_dcalc 0.08663 ns, ngspice driven by a linear ramp of the real transition 0.08660 ns (+0.03 %) |
| opensta | sg13g2_inv_1 | plain | - | read_liberty | 0 | 0 | pass | lines not understood:  |
| opensta | sg13g2_inv_1 | extracted | - | read_liberty | 0 | 0 | pass | lines not understood:  |
| opensta | sg13g2_buf_8 | plain | - | read_liberty | 0 | 0 | pass | lines not understood:  |
| opensta | sg13g2_nand2_2 | plain | - | read_liberty | 0 | 0 | pass | lines not understood:  |
| opensta | zibel_bicmos_x1 | plain | - | read_liberty | 0 | 0 | pass | lines not understood:  |
| opensta | zibel_bicmos_x4 | plain | - | read_liberty | 0 | 0 | pass | lines not understood:  |
| opensta | library | plain | - | read_liberty | 0 | 0 | pass | lines not understood:  |
| opensta | library | extracted | - | read_liberty | 0 | 0 | pass | lines not understood:  |
| yosys | library | plain | - | abc -liberty | 0 | 0 | pass | mapped cells: zibel_bicmos_x1 6 sg13g2_nand2_2 10; not written:  |
| leakage | sg13g2_inv_1 | plain | !A | leakage_power | 0.0000 | 1 | pass | when "!A": written 40.6588, ngspice 40.6588 (unit 1pW; +0.000 %) |
| leakage | sg13g2_inv_1 | plain | A | leakage_power | 0.0000 | 1 | pass | when "A": written 54.0947, ngspice 54.0947 (unit 1pW; +0.000 %) |
| leakage | sg13g2_inv_1 | plain | - | cell_leakage_power | 0.0001 | 1 | pass | written 47.3768, mean of the 2 states in ngspice 47.3768 (unit 1pW; +0.000 %) |
| leakage | sg13g2_inv_1 | extracted | !A | leakage_power | 0.0000 | 1 | pass | when "!A": written 40.6588, ngspice 40.6588 (unit 1pW; +0.000 %) |
| leakage | sg13g2_inv_1 | extracted | A | leakage_power | 0.0000 | 1 | pass | when "A": written 54.0947, ngspice 54.0947 (unit 1pW; +0.000 %) |
| leakage | sg13g2_inv_1 | extracted | - | cell_leakage_power | 0.0001 | 1 | pass | written 47.3768, mean of the 2 states in ngspice 47.3768 (unit 1pW; +0.000 %) |
| leakage | sg13g2_buf_8 | plain | !A | leakage_power | 0.0000 | 1 | pass | when "!A": written 761.686, ngspice 761.686 (unit 1pW; +0.000 %) |
| leakage | sg13g2_buf_8 | plain | A | leakage_power | 0.0000 | 1 | pass | when "A": written 483.541, ngspice 483.541 (unit 1pW; +0.000 %) |
| leakage | sg13g2_buf_8 | plain | - | cell_leakage_power | 0.0001 | 1 | pass | written 622.614, mean of the 2 states in ngspice 622.614 (unit 1pW; +0.000 %) |
| leakage | sg13g2_nand2_2 | plain | !A&!B | leakage_power | 0.0000 | 1 | pass | when "!A&!B": written 92.9225, ngspice 92.9225 (unit 1pW; +0.000 %) |
| leakage | sg13g2_nand2_2 | plain | !A&B | leakage_power | 0.0000 | 1 | pass | when "!A&B": written 79.3996, ngspice 79.3996 (unit 1pW; +0.000 %) |
| leakage | sg13g2_nand2_2 | plain | A&!B | leakage_power | 0.0000 | 1 | pass | when "A&!B": written 74.8628, ngspice 74.8628 (unit 1pW; -0.000 %) |
| leakage | sg13g2_nand2_2 | plain | A&B | leakage_power | 0.0000 | 1 | pass | when "A&B": written 216.376, ngspice 216.376 (unit 1pW; +0.000 %) |
| leakage | sg13g2_nand2_2 | plain | - | cell_leakage_power | 0.0002 | 1 | pass | written 115.89, mean of the 4 states in ngspice 115.89 (unit 1pW; -0.000 %) |
| leakage | zibel_bicmos_x1 | plain | !A | leakage_power | 0.0000 | 1 | pass | when "!A": written 173.107, ngspice 173.107 (unit 1pW; -0.000 %) |
| leakage | zibel_bicmos_x1 | plain | A | leakage_power | 0.0000 | 1 | pass | when "A": written 216.383, ngspice 216.383 (unit 1pW; +0.000 %) |
| leakage | zibel_bicmos_x1 | plain | - | cell_leakage_power | 0.0000 | 1 | pass | written 194.745, mean of the 2 states in ngspice 194.745 (unit 1pW; +0.000 %) |
| leakage | zibel_bicmos_x4 | plain | !A | leakage_power | 0.0000 | 1 | pass | when "!A": written 730.641, ngspice 730.641 (unit 1pW; +0.000 %) |
| leakage | zibel_bicmos_x4 | plain | A | leakage_power | 0.0000 | 1 | pass | when "A": written 865.523, ngspice 865.523 (unit 1pW; +0.000 %) |
| leakage | zibel_bicmos_x4 | plain | - | cell_leakage_power | 0.0000 | 1 | pass | written 798.082, mean of the 2 states in ngspice 798.082 (unit 1pW; +0.000 %) |
| leakage | library | plain | - | leakage_power_unit | 0 | 0 | pass | zibel_plain_typ.lib: 1pW; cell files with another unit: none |
| leakage | library | extracted | - | leakage_power_unit | 0 | 0 | pass | zibel_extracted_typ.lib: 1pW; cell files with another unit: none |
| limits | sg13g2_inv_1 | plain | - | default_max_transition | 0.0000 | 1e-6 | pass | written 2.5074, the least over its cells of each cell's greatest index_1 (sg13g2_inv_1) 2.5074 |
| limits | sg13g2_inv_1 | plain | Y | max_capacitance | 0.0000 | 1e-6 | pass | written 0.3, the least over its tables of each table's greatest index_2 0.3 |
| limits | sg13g2_inv_1 | plain | Y | max_transition | 0.0000 | 1e-6 | pass | written 2.5074, the least over its tables of each table's greatest index_1 2.5074 |
| limits | sg13g2_inv_1 | plain | A | max_transition | 0.0000 | 1e-6 | pass | written 2.5074, the least over the tables of the arcs from it of each table's greatest index_1 2.5074 |
| limit-run | sg13g2_inv_1 | plain | A->Y | cell_rise | 0.0002 | 1 | pass | ngspice at the written limits (2.5074 ns, 0.3 pF) 1.92456 ns; the table's corner entry (2.5074 ns, 0.3 pF) 1.92454 ns (-0.00 %) |
| limit-run | sg13g2_inv_1 | plain | A->Y | cell_fall | 0.0004 | 1 | pass | ngspice at the written limits (2.5074 ns, 0.3 pF) 1.79123 ns; the table's corner entry (2.5074 ns, 0.3 pF) 1.79119 ns (-0.00 %) |
| limit-run | sg13g2_inv_1 | plain | A->Y | rise_transition | 0.0018 | 1 | pass | ngspice at the written limits (2.5074 ns, 0.3 pF) 1.44396 ns; the table's corner entry (2.5074 ns, 0.3 pF) 1.44409 ns (+0.01 %) |
| limit-run | sg13g2_inv_1 | plain | A->Y | fall_transition | 0.0029 | 1 | pass | ngspice at the written limits (2.5074 ns, 0.3 pF) 1.17063 ns; the table's corner entry (2.5074 ns, 0.3 pF) 1.17080 ns (+0.01 %) |
| limits | sg13g2_inv_1 | extracted | - | default_max_transition | 0.0000 | 1e-6 | pass | written 2.5074, the least over its cells of each cell's greatest index_1 (sg13g2_inv_1) 2.5074 |
| limits | sg13g2_inv_1 | extracted | Y | max_capacitance | 0.0000 | 1e-6 | pass | written 0.3, the least over its tables of each table's greatest index_2 0.3 |
| limits | sg13g2_inv_1 | extracted | Y | max_transition | 0.0000 | 1e-6 | pass | written 2.5074, the least over its tables of each table's greatest index_1 2.5074 |
| limits | sg13g2_inv_1 | extracted | A | max_transition | 0.0000 | 1e-6 | pass | written 2.5074, the least over the tables of the arcs from it of each table's greatest index_1 2.5074 |
| limit-run | sg13g2_inv_1 | extracted | A->Y | cell_rise | 0.0002 | 1 | pass | ngspice at the written limits (2.5074 ns, 0.3 pF) 1.92625 ns; the table's corner entry (2.5074 ns, 0.3 pF) 1.92623 ns (-0.00 %) |
| limit-run | sg13g2_inv_1 | extracted | A->Y | cell_fall | 0.0003 | 1 | pass | ngspice at the written limits (2.5074 ns, 0.3 pF) 1.79271 ns; the table's corner entry (2.5074 ns, 0.3 pF) 1.79268 ns (-0.00 %) |
| limit-run | sg13g2_inv_1 | extracted | A->Y | rise_transition | 0.0011 | 1 | pass | ngspice at the written limits (2.5074 ns, 0.3 pF) 1.44525 ns; the table's corner entry (2.5074 ns, 0.3 pF) 1.44533 ns (+0.01 %) |
| limit-run | sg13g2_inv_1 | extracted | A->Y | fall_transition | 0.0027 | 1 | pass | ngspice at the written limits (2.5074 ns, 0.3 pF) 1.17143 ns; the table's corner entry (2.5074 ns, 0.3 pF) 1.17159 ns (+0.01 %) |
| limits | sg13g2_buf_8 | plain | - | default_max_transition | 0.0000 | 1e-6 | pass | written 2.5074, the least over its cells of each cell's greatest index_1 (sg13g2_buf_8) 2.5074 |
| limits | sg13g2_buf_8 | plain | X | max_capacitance | 0.0000 | 1e-6 | pass | written 2.4, the least over its tables of each table's greatest index_2 2.4 |
| limits | sg13g2_buf_8 | plain | X | max_transition | 0.0000 | 1e-6 | pass | written 2.5074, the least over its tables of each table's greatest index_1 2.5074 |
| limits | sg13g2_buf_8 | plain | A | max_transition | 0.0000 | 1e-6 | pass | written 2.5074, the least over the tables of the arcs from it of each table's greatest index_1 2.5074 |
| limit-run | sg13g2_buf_8 | plain | A->X | cell_rise | 0.0095 | 1 | pass | ngspice at the written limits (2.5074 ns, 2.4 pF) 1.21972 ns; the table's corner entry (2.5074 ns, 2.4 pF) 1.22030 ns (+0.05 %) |
| limit-run | sg13g2_buf_8 | plain | A->X | cell_fall | 0.0110 | 1 | pass | ngspice at the written limits (2.5074 ns, 2.4 pF) 1.03823 ns; the table's corner entry (2.5074 ns, 2.4 pF) 1.03880 ns (+0.05 %) |
| limit-run | sg13g2_buf_8 | plain | A->X | rise_transition | 0.0048 | 1 | pass | ngspice at the written limits (2.5074 ns, 2.4 pF) 1.21043 ns; the table's corner entry (2.5074 ns, 2.4 pF) 1.21072 ns (+0.02 %) |
| limit-run | sg13g2_buf_8 | plain | A->X | fall_transition | 0.0110 | 1 | pass | ngspice at the written limits (2.5074 ns, 2.4 pF) 0.90617 ns; the table's corner entry (2.5074 ns, 2.4 pF) 0.90667 ns (+0.06 %) |
| limits | sg13g2_nand2_2 | plain | - | default_max_transition | 0.0000 | 1e-6 | pass | written 2.5074, the least over its cells of each cell's greatest index_1 (sg13g2_nand2_2) 2.5074 |
| limits | sg13g2_nand2_2 | plain | Y | max_capacitance | 0.0000 | 1e-6 | pass | written 0.6, the least over its tables of each table's greatest index_2 0.6 |
| limits | sg13g2_nand2_2 | plain | Y | max_transition | 0.0000 | 1e-6 | pass | written 2.5074, the least over its tables of each table's greatest index_1 2.5074 |
| limits | sg13g2_nand2_2 | plain | A | max_transition | 0.0000 | 1e-6 | pass | written 2.5074, the least over the tables of the arcs from it of each table's greatest index_1 2.5074 |
| limits | sg13g2_nand2_2 | plain | B | max_transition | 0.0000 | 1e-6 | pass | written 2.5074, the least over the tables of the arcs from it of each table's greatest index_1 2.5074 |
| limit-run | sg13g2_nand2_2 | plain | A->Y | cell_rise | 0.0004 | 1 | pass | ngspice at the written limits (2.5074 ns, 0.6 pF) 1.92406 ns; the table's corner entry (2.5074 ns, 0.6 pF) 1.92402 ns (-0.00 %) |
| limit-run | sg13g2_nand2_2 | plain | A->Y | cell_fall | 0.0001 | 1 | pass | ngspice at the written limits (2.5074 ns, 0.6 pF) 2.28725 ns; the table's corner entry (2.5074 ns, 0.6 pF) 2.28724 ns (-0.00 %) |
| limit-run | sg13g2_nand2_2 | plain | A->Y | rise_transition | 0.0024 | 1 | pass | ngspice at the written limits (2.5074 ns, 0.6 pF) 1.44520 ns; the table's corner entry (2.5074 ns, 0.6 pF) 1.44537 ns (+0.01 %) |
| limit-run | sg13g2_nand2_2 | plain | A->Y | fall_transition | 0.0017 | 1 | pass | ngspice at the written limits (2.5074 ns, 0.6 pF) 1.80266 ns; the table's corner entry (2.5074 ns, 0.6 pF) 1.80281 ns (+0.01 %) |
| limit-run | sg13g2_nand2_2 | plain | B->Y | cell_rise | 0.0004 | 1 | pass | ngspice at the written limits (2.5074 ns, 0.6 pF) 1.92876 ns; the table's corner entry (2.5074 ns, 0.6 pF) 1.92872 ns (-0.00 %) |
| limit-run | sg13g2_nand2_2 | plain | B->Y | cell_fall | 0.0000 | 1 | pass | ngspice at the written limits (2.5074 ns, 0.6 pF) 2.20418 ns; the table's corner entry (2.5074 ns, 0.6 pF) 2.20418 ns (+0.00 %) |
| limit-run | sg13g2_nand2_2 | plain | B->Y | rise_transition | 0.0025 | 1 | pass | ngspice at the written limits (2.5074 ns, 0.6 pF) 1.44786 ns; the table's corner entry (2.5074 ns, 0.6 pF) 1.44804 ns (+0.01 %) |
| limit-run | sg13g2_nand2_2 | plain | B->Y | fall_transition | 0.0017 | 1 | pass | ngspice at the written limits (2.5074 ns, 0.6 pF) 1.77627 ns; the table's corner entry (2.5074 ns, 0.6 pF) 1.77642 ns (+0.01 %) |
| limits | zibel_bicmos_x1 | plain | - | default_max_transition | 0.0000 | 1e-6 | pass | written 2.5074, the least over its cells of each cell's greatest index_1 (zibel_bicmos_x1) 2.5074 |
| limits | zibel_bicmos_x1 | plain | Y | max_capacitance | 0.0000 | 1e-6 | pass | written 2.4, the least over its tables of each table's greatest index_2 2.4 |
| limits | zibel_bicmos_x1 | plain | Y | max_transition | 0.0000 | 1e-6 | pass | written 2.5074, the least over its tables of each table's greatest index_1 2.5074 |
| limits | zibel_bicmos_x1 | plain | A | max_transition | 0.0000 | 1e-6 | pass | written 2.5074, the least over the tables of the arcs from it of each table's greatest index_1 2.5074 |
| limit-run | zibel_bicmos_x1 | plain | A->Y | cell_rise | 0.0048 | 1 | pass | ngspice at the written limits (2.5074 ns, 2.4 pF) 2.04195 ns; the table's corner entry (2.5074 ns, 2.4 pF) 2.04146 ns (-0.02 %) |
| limit-run | zibel_bicmos_x1 | plain | A->Y | cell_fall | 0.0001 | 1 | pass | ngspice at the written limits (2.5074 ns, 2.4 pF) 2.72295 ns; the table's corner entry (2.5074 ns, 2.4 pF) 2.72294 ns (-0.00 %) |
| limit-run | zibel_bicmos_x1 | plain | A->Y | rise_transition | 0.0133 | 1 | pass | ngspice at the written limits (2.5074 ns, 2.4 pF) 3.43779 ns; the table's corner entry (2.5074 ns, 2.4 pF) 3.43550 ns (-0.07 %) |
| limit-run | zibel_bicmos_x1 | plain | A->Y | fall_transition | 0.0025 | 1 | pass | ngspice at the written limits (2.5074 ns, 2.4 pF) 2.18906 ns; the table's corner entry (2.5074 ns, 2.4 pF) 2.18933 ns (+0.01 %) |
| limits | zibel_bicmos_x4 | plain | - | default_max_transition | 0.0000 | 1e-6 | pass | written 2.5074, the least over its cells of each cell's greatest index_1 (zibel_bicmos_x4) 2.5074 |
| limits | zibel_bicmos_x4 | plain | Y | max_capacitance | 0.0000 | 1e-6 | pass | written 2.4, the least over its tables of each table's greatest index_2 2.4 |
| limits | zibel_bicmos_x4 | plain | Y | max_transition | 0.0000 | 1e-6 | pass | written 2.5074, the least over its tables of each table's greatest index_1 2.5074 |
| limits | zibel_bicmos_x4 | plain | A | max_transition | 0.0000 | 1e-6 | pass | written 2.5074, the least over the tables of the arcs from it of each table's greatest index_1 2.5074 |
| limit-run | zibel_bicmos_x4 | plain | A->Y | cell_rise | 0.0108 | 1 | pass | ngspice at the written limits (2.5074 ns, 2.4 pF) 1.05453 ns; the table's corner entry (2.5074 ns, 2.4 pF) 1.05396 ns (-0.05 %) |
| limit-run | zibel_bicmos_x4 | plain | A->Y | cell_fall | 0.0004 | 1 | pass | ngspice at the written limits (2.5074 ns, 2.4 pF) 1.39673 ns; the table's corner entry (2.5074 ns, 2.4 pF) 1.39670 ns (-0.00 %) |
| limit-run | zibel_bicmos_x4 | plain | A->Y | rise_transition | 0.0128 | 1 | pass | ngspice at the written limits (2.5074 ns, 2.4 pF) 1.45355 ns; the table's corner entry (2.5074 ns, 2.4 pF) 1.45262 ns (-0.06 %) |
| limit-run | zibel_bicmos_x4 | plain | A->Y | fall_transition | 0.0027 | 1 | pass | ngspice at the written limits (2.5074 ns, 2.4 pF) 0.97198 ns; the table's corner entry (2.5074 ns, 2.4 pF) 0.97211 ns (+0.01 %) |
| limits | library | plain | - | default_max_transition | 0.0000 | 1e-6 | pass | written 2.5074, the least over its cells of each cell's greatest index_1 (sg13g2_inv_1) 2.5074 |
| limits | library | extracted | - | default_max_transition | 0.0000 | 1e-6 | pass | written 2.5074, the least over its cells of each cell's greatest index_1 (sg13g2_inv_1) 2.5074 |
| stamp | sg13g2_inv_1 | plain | sg13g2_inv_1.lib | Zibel | 0 | 0 | pass | the stamp names the name Zibel |
| stamp | sg13g2_inv_1 | plain | sg13g2_inv_1.lib | revision | 0 | 0 | pass | the stamp names a revision (after "revision") |
| stamp | sg13g2_inv_1 | plain | sg13g2_inv_1.lib | date | 0 | 0 | pass | the stamp names a date YYYY-MM-DD |
| stamp | sg13g2_inv_1 | plain | sg13g2_inv_1.lib | corner | 0 | 0 | pass | the stamp names the corner typ (after "corner") |
| stamp | sg13g2_inv_1 | plain | sg13g2_inv_1.lib | command | 0 | 0 | pass | the stamp names a command of Zibel (after "command", on its line) |
| stamp | sg13g2_inv_1 | extracted | sg13g2_inv_1.lib | Zibel | 0 | 0 | pass | the stamp names the name Zibel |
| stamp | sg13g2_inv_1 | extracted | sg13g2_inv_1.lib | revision | 0 | 0 | pass | the stamp names a revision (after "revision") |
| stamp | sg13g2_inv_1 | extracted | sg13g2_inv_1.lib | date | 0 | 0 | pass | the stamp names a date YYYY-MM-DD |
| stamp | sg13g2_inv_1 | extracted | sg13g2_inv_1.lib | corner | 0 | 0 | pass | the stamp names the corner typ (after "corner") |
| stamp | sg13g2_inv_1 | extracted | sg13g2_inv_1.lib | command | 0 | 0 | pass | the stamp names a command of Zibel (after "command", on its line) |
| stamp | sg13g2_buf_8 | plain | sg13g2_buf_8.lib | Zibel | 0 | 0 | pass | the stamp names the name Zibel |
| stamp | sg13g2_buf_8 | plain | sg13g2_buf_8.lib | revision | 0 | 0 | pass | the stamp names a revision (after "revision") |
| stamp | sg13g2_buf_8 | plain | sg13g2_buf_8.lib | date | 0 | 0 | pass | the stamp names a date YYYY-MM-DD |
| stamp | sg13g2_buf_8 | plain | sg13g2_buf_8.lib | corner | 0 | 0 | pass | the stamp names the corner typ (after "corner") |
| stamp | sg13g2_buf_8 | plain | sg13g2_buf_8.lib | command | 0 | 0 | pass | the stamp names a command of Zibel (after "command", on its line) |
| stamp | sg13g2_nand2_2 | plain | sg13g2_nand2_2.lib | Zibel | 0 | 0 | pass | the stamp names the name Zibel |
| stamp | sg13g2_nand2_2 | plain | sg13g2_nand2_2.lib | revision | 0 | 0 | pass | the stamp names a revision (after "revision") |
| stamp | sg13g2_nand2_2 | plain | sg13g2_nand2_2.lib | date | 0 | 0 | pass | the stamp names a date YYYY-MM-DD |
| stamp | sg13g2_nand2_2 | plain | sg13g2_nand2_2.lib | corner | 0 | 0 | pass | the stamp names the corner typ (after "corner") |
| stamp | sg13g2_nand2_2 | plain | sg13g2_nand2_2.lib | command | 0 | 0 | pass | the stamp names a command of Zibel (after "command", on its line) |
| stamp | zibel_bicmos_x1 | plain | zibel_bicmos_x1.lib | Zibel | 0 | 0 | pass | the stamp names the name Zibel |
| stamp | zibel_bicmos_x1 | plain | zibel_bicmos_x1.lib | revision | 0 | 0 | pass | the stamp names a revision (after "revision") |
| stamp | zibel_bicmos_x1 | plain | zibel_bicmos_x1.lib | date | 0 | 0 | pass | the stamp names a date YYYY-MM-DD |
| stamp | zibel_bicmos_x1 | plain | zibel_bicmos_x1.lib | corner | 0 | 0 | pass | the stamp names the corner typ (after "corner") |
| stamp | zibel_bicmos_x1 | plain | zibel_bicmos_x1.lib | command | 0 | 0 | pass | the stamp names a command of Zibel (after "command", on its line) |
| stamp | zibel_bicmos_x4 | plain | zibel_bicmos_x4.lib | Zibel | 0 | 0 | pass | the stamp names the name Zibel |
| stamp | zibel_bicmos_x4 | plain | zibel_bicmos_x4.lib | revision | 0 | 0 | pass | the stamp names a revision (after "revision") |
| stamp | zibel_bicmos_x4 | plain | zibel_bicmos_x4.lib | date | 0 | 0 | pass | the stamp names a date YYYY-MM-DD |
| stamp | zibel_bicmos_x4 | plain | zibel_bicmos_x4.lib | corner | 0 | 0 | pass | the stamp names the corner typ (after "corner") |
| stamp | zibel_bicmos_x4 | plain | zibel_bicmos_x4.lib | command | 0 | 0 | pass | the stamp names a command of Zibel (after "command", on its line) |
| stamp | library | plain | zibel_plain_typ.lib | Zibel | 0 | 0 | pass | the stamp names the name Zibel |
| stamp | library | plain | zibel_plain_typ.lib | revision | 0 | 0 | pass | the stamp names a revision (after "revision") |
| stamp | library | plain | zibel_plain_typ.lib | date | 0 | 0 | pass | the stamp names a date YYYY-MM-DD |
| stamp | library | plain | zibel_plain_typ.lib | corner | 0 | 0 | pass | the stamp names the corner typ (after "corner") |
| stamp | library | plain | zibel_plain_typ.lib | command | 0 | 0 | pass | the stamp names a command of Zibel (after "command", on its line) |
| stamp | library | extracted | zibel_extracted_typ.lib | Zibel | 0 | 0 | pass | the stamp names the name Zibel |
| stamp | library | extracted | zibel_extracted_typ.lib | revision | 0 | 0 | pass | the stamp names a revision (after "revision") |
| stamp | library | extracted | zibel_extracted_typ.lib | date | 0 | 0 | pass | the stamp names a date YYYY-MM-DD |
| stamp | library | extracted | zibel_extracted_typ.lib | corner | 0 | 0 | pass | the stamp names the corner typ (after "corner") |
| stamp | library | extracted | zibel_extracted_typ.lib | command | 0 | 0 | pass | the stamp names a command of Zibel (after "command", on its line) |
| power | sg13g2_inv_1 | plain | u1 in=0 | leakage | 0.0000 | 0.01 | pass | in state !A: OpenSTA 4.06588e-11 W, written 40.6588 (unit 1pW; +0.000 %) |
| power | sg13g2_nand2_2 | plain | u2 in=0 | leakage | 0.0000 | 0.01 | pass | in state A&B: OpenSTA 2.16376e-10 W, written 216.376 (unit 1pW; +0.000 %) |
| power | sg13g2_buf_8 | plain | u3 in=0 | leakage | 0.0000 | 0.01 | pass | in state !A: OpenSTA 7.61686e-10 W, written 761.686 (unit 1pW; +0.000 %) |
| power | sg13g2_inv_1 | plain | u4 in=0 | leakage | 0.0000 | 0.01 | pass | in state !A: OpenSTA 4.06588e-11 W, written 40.6588 (unit 1pW; +0.000 %) |
| power | chain4 | plain | in=0 | leakage, written states | 0.0000 | 0.01 | pass | OpenSTA 1.05938e-09 W, sum of the written states 1.05938e-09 W (+0.000 %) |
| power | chain4 | plain | in=0 | leakage, ngspice states | 0.0000 | 0.01 | pass | OpenSTA 1.05938e-09 W, sum of the sign-off's operating points of the states 1.05938e-09 W (+0.000 %) |
| power | sg13g2_inv_1 | plain | u1 in=1 | leakage | 0.0000 | 0.01 | pass | in state A: OpenSTA 5.40947e-11 W, written 54.0947 (unit 1pW; +0.000 %) |
| power | sg13g2_nand2_2 | plain | u2 in=1 | leakage | 0.0000 | 0.01 | pass | in state !A&B: OpenSTA 7.93996e-11 W, written 79.3996 (unit 1pW; -0.000 %) |
| power | sg13g2_buf_8 | plain | u3 in=1 | leakage | 0.0000 | 0.01 | pass | in state A: OpenSTA 4.83541e-10 W, written 483.541 (unit 1pW; +0.000 %) |
| power | sg13g2_inv_1 | plain | u4 in=1 | leakage | 0.0000 | 0.01 | pass | in state A: OpenSTA 5.40947e-11 W, written 54.0947 (unit 1pW; +0.000 %) |
| power | chain4 | plain | in=1 | leakage, written states | 0.0000 | 0.01 | pass | OpenSTA 6.7113e-10 W, sum of the written states 6.7113e-10 W (+0.000 %) |
| power | chain4 | plain | in=1 | leakage, ngspice states | 0.0000 | 0.01 | pass | OpenSTA 6.7113e-10 W, sum of the sign-off's operating points of the states 6.7113e-10 W (+0.000 %) |

## Leakage power per input state

The DC power drawn from the VDD pin at the operating point of the cell
alone (templates/leakage.sp.tmpl), written as leakage_power with its
when, and their mean as cell_leakage_power.

| cell | view | state | pW |
|---|---|---|---|
| sg13g2_inv_1 | plain | !A | 40.66 |
| sg13g2_inv_1 | plain | A | 54.09 |
| sg13g2_inv_1 | plain | mean (cell_leakage_power) | 47.38 |
| sg13g2_inv_1 | extracted | !A | 40.66 |
| sg13g2_inv_1 | extracted | A | 54.09 |
| sg13g2_inv_1 | extracted | mean (cell_leakage_power) | 47.38 |
| sg13g2_buf_8 | plain | !A | 761.7 |
| sg13g2_buf_8 | plain | A | 483.5 |
| sg13g2_buf_8 | plain | mean (cell_leakage_power) | 622.6 |
| sg13g2_nand2_2 | plain | !A&!B | 92.92 |
| sg13g2_nand2_2 | plain | !A&B | 79.4 |
| sg13g2_nand2_2 | plain | A&!B | 74.86 |
| sg13g2_nand2_2 | plain | A&B | 216.4 |
| sg13g2_nand2_2 | plain | mean (cell_leakage_power) | 115.9 |
| zibel_bicmos_x1 | plain | !A | 173.1 |
| zibel_bicmos_x1 | plain | A | 216.4 |
| zibel_bicmos_x1 | plain | mean (cell_leakage_power) | 194.7 |
| zibel_bicmos_x4 | plain | !A | 730.6 |
| zibel_bicmos_x4 | plain | A | 865.5 |
| zibel_bicmos_x4 | plain | mean (cell_leakage_power) | 798.1 |

## Pin capacitance beside the kit's figures

A figure, not a gate: the kit does not say how its figure is defined.

| cell | view | pin | rise fF | fall fF | kit rise fF | kit fall fF | rise vs kit | fall vs kit |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | plain | A | 2.756 | 2.711 | 2.919 | 2.816 | -5.6 % | -3.7 % |
| sg13g2_inv_1 | extracted | A | 3.106 | 3.063 | 2.919 | 2.816 | +6.4 % | +8.8 % |
| sg13g2_buf_8 | plain | A | 7.294 | 7.139 | 8.709 | 8.423 | -16.2 % | -15.2 % |
| sg13g2_nand2_2 | plain | A | 4.712 | 4.880 | 5.684 | 5.499 | -17.1 % | -11.3 % |
| sg13g2_nand2_2 | plain | B | 5.181 | 4.844 | 5.952 | 5.474 | -13.0 % | -11.5 % |

## Pictures

Delay against h per input transition, the table model and the effort line
(gnuplot):

- [plots/sg13g2_inv_1_plain_A_Y_cell_rise.png](plots/sg13g2_inv_1_plain_A_Y_cell_rise.png)
- plots/sg13g2_inv_1_plain_A_Y_cell_fall.png
- plots/sg13g2_inv_1_extracted_A_Y_cell_rise.png
- plots/sg13g2_inv_1_extracted_A_Y_cell_fall.png
- [plots/sg13g2_buf_8_plain_A_X_cell_rise.png](plots/sg13g2_buf_8_plain_A_X_cell_rise.png)
- plots/sg13g2_buf_8_plain_A_X_cell_fall.png
- plots/sg13g2_nand2_2_plain_A_Y_cell_rise.png
- [plots/sg13g2_nand2_2_plain_A_Y_cell_fall.png](plots/sg13g2_nand2_2_plain_A_Y_cell_fall.png)
- plots/sg13g2_nand2_2_plain_B_Y_cell_rise.png
- plots/sg13g2_nand2_2_plain_B_Y_cell_fall.png
- [plots/zibel_bicmos_x1_plain_A_Y_cell_rise.png](plots/zibel_bicmos_x1_plain_A_Y_cell_rise.png)
- plots/zibel_bicmos_x1_plain_A_Y_cell_fall.png
- plots/zibel_bicmos_x4_plain_A_Y_cell_rise.png
- plots/zibel_bicmos_x4_plain_A_Y_cell_fall.png

## Arcs left out of the written files

None.
