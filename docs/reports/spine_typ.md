<!-- Copied from out/typ/report.md of `bin/zibel run -out /tmp/docrun` and `bin/zibel bench -out /tmp/docrun`, run on 2026-12-17 on the eight cores of this machine with nothing else running; wall times are of that run only. Three of the pictures listed below are copied to docs/reports/plots and linked; the others are drawn in out/typ/plots by every run. -->

# Zibel spine at typ

Made by `bin/zibel run -corner typ` (or `bin/zibel check` on its files);
every figure below comes from that run's own ngspice runs.

tau = 6.820 ps (mean slope of sg13g2_inv_1's rise and fall effort lines,
plain netlist, fastest input transition of the sweep).

## Effort numbers, d = tau (g h + p), fastest input transition

| cell | view | arc | edge | g | p | line worst | C_in fF | sweep runs | seconds |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | plain | A_Y | rise | 1.114 | 2.593 | 5.3 % | 2.756 | 49 | 2.8 |
| sg13g2_inv_1 | plain | A_Y | fall | 0.886 | 2.458 | 5.0 % | 2.756 | 49 | 2.8 |
| sg13g2_inv_1 | extracted | A_Y | rise | 1.255 | 2.831 | 4.9 % | 3.106 | 49 | 3.4 |
| sg13g2_inv_1 | extracted | A_Y | fall | 0.999 | 2.650 | 4.5 % | 3.106 | 49 | 3.4 |
| sg13g2_buf_8 | plain | A_X | rise | 0.369 | 7.110 | 10.1 % | 7.294 | 49 | 6.2 |
| sg13g2_buf_8 | plain | A_X | fall | 0.296 | 8.651 | 14.6 % | 7.294 | 49 | 6.2 |
| sg13g2_nand2_2 | plain | A_Y | rise | 0.985 | 2.647 | 6.8 % | 4.880 | 98 | 5.9 |
| sg13g2_nand2_2 | plain | A_Y | fall | 1.499 | 3.395 | 7.4 % | 4.880 | 98 | 5.9 |
| sg13g2_nand2_2 | plain | B_Y | rise | 1.046 | 3.147 | 5.9 % | 5.181 | 98 | 5.9 |
| sg13g2_nand2_2 | plain | B_Y | fall | 1.591 | 4.100 | 4.5 % | 5.181 | 98 | 5.9 |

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

## Table models over the sweep (weighted residual, relative above 40 ps)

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

## Checks

unseen and grid: value is the worst error over its allowance
max(unseen_worst_rel x value, unseen_worst_abs), at most 1 passes;
capacitance: the same with cap_rel and cap_abs; kitmedian, path and
effort: relative error; function, sense and readers: count of misses.

| check | cell | view | arc | item | value | limit | verdict | detail |
|---|---|---|---|---|---|---|---|---|
| unseen | sg13g2_inv_1 | plain | A->Y | cell_rise | 0.3613 | 1 | pass | worst at 1.2036 ns, 0.11324 pF: written 0.81370 ns, ngspice 0.82867 ns (-1.81 %, -14.97 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_inv_1 | plain | A->Y | cell_fall | 0.3722 | 1 | pass | worst at 1.1805 ns, 0.12043 pF: written 0.77522 ns, ngspice 0.78992 ns (-1.86 %, -14.70 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_inv_1 | plain | A->Y | rise_transition | 0.7574 | 1 | pass | worst at 0.60181 ns, 0.091965 pF: written 0.42745 ns, ngspice 0.41185 ns (+3.79 %, +15.60 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_inv_1 | plain | A->Y | fall_transition | 0.7458 | 1 | pass | worst at 0.70605 ns, 0.1291 pF: written 0.44438 ns, ngspice 0.42841 ns (+3.73 %, +15.98 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_inv_1 | extracted | A->Y | cell_rise | 0.3828 | 1 | pass | worst at 0.60181 ns, 0.11728 pF: written 0.60854 ns, ngspice 0.59711 ns (+1.91 %, +11.43 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_inv_1 | extracted | A->Y | cell_fall | 0.3726 | 1 | pass | worst at 1.2036 ns, 0.11324 pF: written 0.76379 ns, ngspice 0.77829 ns (-1.86 %, -14.50 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_inv_1 | extracted | A->Y | rise_transition | 0.6050 | 1 | pass | worst at 0.70605 ns, 0.1291 pF: written 0.57176 ns, ngspice 0.55497 ns (+3.03 %, +16.79 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_inv_1 | extracted | A->Y | fall_transition | 0.7240 | 1 | pass | worst at 0.60181 ns, 0.11728 pF: written 0.39798 ns, ngspice 0.38408 ns (+3.62 %, +13.90 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_buf_8 | plain | A->X | cell_rise | 0.1188 | 1 | pass | worst at 0.588 ns, 0.0058784 pF: written 0.18157 ns, ngspice 0.18265 ns (-0.59 %, -1.08 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_buf_8 | plain | A->X | cell_fall | 0.1211 | 1 | pass | worst at 0.36956 ns, 0.0026182 pF: written 0.15072 ns, ngspice 0.15164 ns (-0.61 %, -0.92 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_buf_8 | plain | A->X | rise_transition | 0.3192 | 1 | pass | worst at 0.588 ns, 0.0058784 pF: written 0.03705 ns, ngspice 0.03641 ns (+1.75 %, +0.64 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_buf_8 | plain | A->X | fall_transition | 0.2795 | 1 | pass | worst at 0.588 ns, 0.0058784 pF: written 0.03740 ns, ngspice 0.03684 ns (+1.52 %, +0.56 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_nand2_2 | plain | A->Y | cell_rise | 0.3544 | 1 | pass | worst at 1.2036 ns, 0.22648 pF: written 0.81388 ns, ngspice 0.82856 ns (-1.77 %, -14.68 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_nand2_2 | plain | A->Y | cell_fall | 0.3872 | 1 | pass | worst at 0.18725 ns, 0.0060143 pF: written 0.08188 ns, ngspice 0.08350 ns (-1.94 %, -1.62 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_nand2_2 | plain | A->Y | rise_transition | 0.7845 | 1 | pass | worst at 0.60181 ns, 0.18393 pF: written 0.42869 ns, ngspice 0.41251 ns (+3.92 %, +16.18 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_nand2_2 | plain | A->Y | fall_transition | 0.7339 | 1 | pass | worst at 0.18725 ns, 0.0060143 pF: written 0.05547 ns, ngspice 0.05759 ns (-3.67 %, -2.11 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_nand2_2 | plain | B->Y | cell_rise | 0.3418 | 1 | pass | worst at 1.2036 ns, 0.22648 pF: written 0.81963 ns, ngspice 0.83388 ns (-1.71 %, -14.25 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_nand2_2 | plain | B->Y | cell_fall | 0.2661 | 1 | pass | worst at 0.18725 ns, 0.0060143 pF: written 0.08735 ns, ngspice 0.08852 ns (-1.33 %, -1.18 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_nand2_2 | plain | B->Y | rise_transition | 0.6989 | 1 | pass | worst at 0.60181 ns, 0.18393 pF: written 0.43006 ns, ngspice 0.41554 ns (+3.49 %, +14.52 ps); 0 of 20 points past the allowance |
| unseen | sg13g2_nand2_2 | plain | B->Y | fall_transition | 0.3891 | 1 | pass | worst at 0.18725 ns, 0.0060143 pF: written 0.04663 ns, ngspice 0.04755 ns (-1.95 %, -0.93 ps); 0 of 20 points past the allowance |
| grid | sg13g2_inv_1 | plain | A->Y | cell_rise | 0.5091 | 1 | pass | worst at 0.3294 ns, 0.0864 pF: written 0.40130 ns, ngspice 0.39134 ns (+2.55 %, +9.96 ps); 0 of 380 points past the allowance |
| grid | sg13g2_inv_1 | plain | A->Y | cell_fall | 0.4725 | 1 | pass | worst at 0.3294 ns, 0.0864 pF: written 0.35667 ns, ngspice 0.34844 ns (+2.36 %, +8.23 ps); 0 of 323 points past the allowance |
| grid | sg13g2_inv_1 | plain | A->Y | rise_transition | 0.8158 | 1 | pass | worst at 0.0576 ns, 0.0066 pF: written 0.03785 ns, ngspice 0.03621 ns (+4.51 %, +1.63 ps); 0 of 272 points past the allowance |
| grid | sg13g2_inv_1 | plain | A->Y | fall_transition | 0.7937 | 1 | pass | worst at 0.4851 ns, 0.0864 pF: written 0.30119 ns, ngspice 0.28969 ns (+3.97 %, +11.50 ps); 0 of 272 points past the allowance |
| grid | sg13g2_inv_1 | extracted | A->Y | cell_rise | 0.5066 | 1 | pass | worst at 0.3294 ns, 0.0864 pF: written 0.40286 ns, ngspice 0.39291 ns (+2.53 %, +9.95 ps); 0 of 342 points past the allowance |
| grid | sg13g2_inv_1 | extracted | A->Y | cell_fall | 0.4725 | 1 | pass | worst at 0.3294 ns, 0.0864 pF: written 0.35797 ns, ngspice 0.34971 ns (+2.36 %, +8.26 ps); 0 of 306 points past the allowance |
| grid | sg13g2_inv_1 | extracted | A->Y | rise_transition | 0.7492 | 1 | pass | worst at 0.0576 ns, 0.0066 pF: written 0.03914 ns, ngspice 0.03764 ns (+3.98 %, +1.50 ps); 0 of 255 points past the allowance |
| grid | sg13g2_inv_1 | extracted | A->Y | fall_transition | 0.7452 | 1 | pass | worst at 0.4851 ns, 0.0864 pF: written 0.30159 ns, ngspice 0.29076 ns (+3.73 %, +10.83 ps); 0 of 256 points past the allowance |
| grid | sg13g2_buf_8 | plain | A->X | cell_rise | 0.1951 | 1 | pass | worst at 1.8852 ns, 0.001 pF: written 0.29673 ns, ngspice 0.29386 ns (+0.98 %, +2.87 ps); 0 of 143 points past the allowance |
| grid | sg13g2_buf_8 | plain | A->X | cell_fall | 0.1811 | 1 | pass | worst at 1.8852 ns, 0.001 pF: written 0.28313 ns, ngspice 0.28059 ns (+0.91 %, +2.54 ps); 0 of 154 points past the allowance |
| grid | sg13g2_buf_8 | plain | A->X | rise_transition | 0.4825 | 1 | pass | worst at 0.9519 ns, 0.006819 pF: written 0.04878 ns, ngspice 0.04763 ns (+2.41 %, +1.15 ps); 0 of 156 points past the allowance |
| grid | sg13g2_buf_8 | plain | A->X | fall_transition | 0.4325 | 1 | pass | worst at 0.79635 ns, 0.006819 pF: written 0.04460 ns, ngspice 0.04366 ns (+2.16 %, +0.94 ps); 0 of 144 points past the allowance |
| grid | sg13g2_nand2_2 | plain | A->Y | cell_rise | 0.5140 | 1 | pass | worst at 0.0771 ns, 0.006725 pF: written 0.04738 ns, ngspice 0.04863 ns (-2.57 %, -1.25 ps); 0 of 380 points past the allowance |
| grid | sg13g2_nand2_2 | plain | A->Y | cell_fall | 0.4403 | 1 | pass | worst at 0.3294 ns, 0.1038 pF: written 0.37306 ns, ngspice 0.36503 ns (+2.20 %, +8.04 ps); 0 of 304 points past the allowance |
| grid | sg13g2_nand2_2 | plain | A->Y | rise_transition | 0.8514 | 1 | pass | worst at 0.0576 ns, 0.01245 pF: written 0.03723 ns, ngspice 0.03552 ns (+4.79 %, +1.70 ps); 0 of 272 points past the allowance |
| grid | sg13g2_nand2_2 | plain | A->Y | fall_transition | 0.7549 | 1 | pass | worst at 1.263 ns, 0.01245 pF: written 0.22826 ns, ngspice 0.21995 ns (+3.77 %, +8.30 ps); 0 of 256 points past the allowance |
| grid | sg13g2_nand2_2 | plain | B->Y | cell_rise | 0.4918 | 1 | pass | worst at 0.3294 ns, 0.1728 pF: written 0.40526 ns, ngspice 0.39553 ns (+2.46 %, +9.73 ps); 0 of 324 points past the allowance |
| grid | sg13g2_nand2_2 | plain | B->Y | cell_fall | 0.3005 | 1 | pass | worst at 1.263 ns, 0.01245 pF: written 0.25824 ns, ngspice 0.25442 ns (+1.50 %, +3.82 ps); 0 of 272 points past the allowance |
| grid | sg13g2_nand2_2 | plain | B->Y | rise_transition | 0.7145 | 1 | pass | worst at 1.263 ns, 0.01245 pF: written 0.22450 ns, ngspice 0.21675 ns (+3.57 %, +7.74 ps); 0 of 272 points past the allowance |
| grid | sg13g2_nand2_2 | plain | B->Y | fall_transition | 0.4062 | 1 | pass | worst at 1.263 ns, 0.01245 pF: written 0.20081 ns, ngspice 0.19681 ns (+2.03 %, +4.00 ps); 0 of 182 points past the allowance |
| kitmedian | sg13g2_inv_1 | plain | A->Y | cell_rise | 0.0432 | 0.25 | pass | 49 kit grid points, worst 0.089 |
| kitmedian | sg13g2_inv_1 | plain | A->Y | cell_fall | 0.0568 | 0.25 | pass | 49 kit grid points, worst 0.111 |
| kitmedian | sg13g2_inv_1 | plain | A->Y | rise_transition | 0.0494 | 0.25 | pass | 49 kit grid points, worst 0.146 |
| kitmedian | sg13g2_inv_1 | plain | A->Y | fall_transition | 0.0774 | 0.25 | pass | 49 kit grid points, worst 0.231 |
| kitmedian | sg13g2_inv_1 | extracted | A->Y | cell_rise | 0.0518 | 0.1 | pass | 49 kit grid points, worst 0.154 |
| kitmedian | sg13g2_inv_1 | extracted | A->Y | cell_fall | 0.0684 | 0.1 | pass | 49 kit grid points, worst 0.155 |
| kitmedian | sg13g2_inv_1 | extracted | A->Y | rise_transition | 0.0473 | 0.1 | pass | 49 kit grid points, worst 0.126 |
| kitmedian | sg13g2_inv_1 | extracted | A->Y | fall_transition | 0.0860 | 0.1 | pass | 49 kit grid points, worst 0.176 |
| kitmedian | sg13g2_buf_8 | plain | A->X | cell_rise | 0.0600 | 0.25 | pass | 49 kit grid points, worst 0.205 |
| kitmedian | sg13g2_buf_8 | plain | A->X | cell_fall | 0.0761 | 0.25 | pass | 49 kit grid points, worst 0.177 |
| kitmedian | sg13g2_buf_8 | plain | A->X | rise_transition | 0.0221 | 0.25 | pass | 49 kit grid points, worst 0.256 |
| kitmedian | sg13g2_buf_8 | plain | A->X | fall_transition | 0.0431 | 0.25 | pass | 49 kit grid points, worst 0.246 |
| kitmedian | sg13g2_nand2_2 | plain | A->Y | cell_rise | 0.0603 | 0.25 | pass | 49 kit grid points, worst 0.128 |
| kitmedian | sg13g2_nand2_2 | plain | A->Y | cell_fall | 0.0641 | 0.25 | pass | 49 kit grid points, worst 0.158 |
| kitmedian | sg13g2_nand2_2 | plain | A->Y | rise_transition | 0.0542 | 0.25 | pass | 49 kit grid points, worst 0.194 |
| kitmedian | sg13g2_nand2_2 | plain | A->Y | fall_transition | 0.0596 | 0.25 | pass | 49 kit grid points, worst 0.180 |
| kitmedian | sg13g2_nand2_2 | plain | B->Y | cell_rise | 0.0566 | 0.25 | pass | 49 kit grid points, worst 0.135 |
| kitmedian | sg13g2_nand2_2 | plain | B->Y | cell_fall | 0.0516 | 0.25 | pass | 49 kit grid points, worst 0.146 |
| kitmedian | sg13g2_nand2_2 | plain | B->Y | rise_transition | 0.0515 | 0.25 | pass | 49 kit grid points, worst 0.173 |
| kitmedian | sg13g2_nand2_2 | plain | B->Y | fall_transition | 0.0469 | 0.25 | pass | 49 kit grid points, worst 0.143 |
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
| library | sg13g2_inv_1 | plain | - | zibel_plain_typ.lib | 0 | 0 | pass | equal to /tmp/docrun/typ/plain/sg13g2_inv_1.lib |
| library | sg13g2_buf_8 | plain | - | zibel_plain_typ.lib | 0 | 0 | pass | equal to /tmp/docrun/typ/plain/sg13g2_buf_8.lib |
| library | sg13g2_nand2_2 | plain | - | zibel_plain_typ.lib | 0 | 0 | pass | equal to /tmp/docrun/typ/plain/sg13g2_nand2_2.lib |
| library | sg13g2_inv_1 | extracted | - | zibel_extracted_typ.lib | 0 | 0 | pass | equal to /tmp/docrun/typ/extracted/sg13g2_inv_1.lib |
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
| effort | sg13g2_inv_1 | plain | A->Y | tau | 0.0014 | 0.05 | pass | tau 6.820 ps reported, 6.811 ps from the slopes of direct runs |
| path | chain4 | plain | in->out | input rise | 0.0671 | 0.1 | pass | OpenSTA 0.17588 ns, ngspice 0.18853 ns (-6.71 %) |
| path | sg13g2_inv_1 | plain | u1 A->Y | cell_fall | 0.0145 | 0.1 | pass | input rise: report_dcalc 0.04059 ns, ngspice 0.04001 ns (+1.45 %); driven by the path's linear input |
| path | sg13g2_inv_1 | plain | u1 A->Y | fall_transition | 0.0021 | 0.1 | pass | input rise: report_dcalc 0.02390 ns, ngspice 0.02385 ns (+0.21 %); driven by the path's linear input |
| path | sg13g2_nand2_2 | plain | u2 A->Y | cell_rise | 0.0393 | 0.2 | pass | input rise: report_dcalc 0.03030 ns, ngspice 0.03154 ns (-3.93 %); class bound (driven by a cell's real output): with a linear ramp of the same transition at its input ngspice gives 0.02931 ns, the real waveform moves it +7.61 % |
| path-ramp | sg13g2_nand2_2 | plain | u2 A->Y | cell_rise | 0.0338 | 0.1 | pass | input rise: report_dcalc 0.03030 ns, ngspice driven by a linear ramp of the real transition 0.02931 ns (+3.38 %) |
| path | sg13g2_nand2_2 | plain | u2 A->Y | rise_transition | 0.1448 | 0.2 | pass | input rise: report_dcalc 0.02297 ns, ngspice 0.02686 ns (-14.48 %); class bound (driven by a cell's real output): with a linear ramp of the same transition at its input ngspice gives 0.02278 ns, the real waveform moves it +17.95 % |
| path-ramp | sg13g2_nand2_2 | plain | u2 A->Y | rise_transition | 0.0086 | 0.1 | pass | input rise: report_dcalc 0.02297 ns, ngspice driven by a linear ramp of the real transition 0.02278 ns (+0.86 %) |
| path | sg13g2_buf_8 | plain | u3 A->X | cell_rise | 0.1529 | 0.2 | pass | input rise: report_dcalc 0.04732 ns, ngspice 0.05586 ns (-15.29 %); class bound (driven by a cell's real output): with a linear ramp of the same transition at its input ngspice gives 0.04912 ns, the real waveform moves it +13.72 % |
| path-ramp | sg13g2_buf_8 | plain | u3 A->X | cell_rise | 0.0366 | 0.1 | pass | input rise: report_dcalc 0.04732 ns, ngspice driven by a linear ramp of the real transition 0.04912 ns (-3.66 %) |
| path | sg13g2_buf_8 | plain | u3 A->X | rise_transition | 0.0959 | 0.2 | pass | input rise: report_dcalc 0.01214 ns, ngspice 0.01343 ns (-9.59 %); class bound (driven by a cell's real output): with a linear ramp of the same transition at its input ngspice gives 0.01219 ns, the real waveform moves it +10.19 % |
| path-ramp | sg13g2_buf_8 | plain | u3 A->X | rise_transition | 0.0038 | 0.1 | pass | input rise: report_dcalc 0.01214 ns, ngspice driven by a linear ramp of the real transition 0.01219 ns (-0.38 %) |
| path | sg13g2_inv_1 | plain | u4 A->Y | cell_fall | 0.0566 | 0.2 | pass | input rise: report_dcalc 0.05767 ns, ngspice 0.06113 ns (-5.66 %); class bound (driven by a cell's real output): with a linear ramp of the same transition at its input ngspice gives 0.05872 ns, the real waveform moves it +4.10 % |
| path-ramp | sg13g2_inv_1 | plain | u4 A->Y | cell_fall | 0.0179 | 0.1 | pass | input rise: report_dcalc 0.05767 ns, ngspice driven by a linear ramp of the real transition 0.05872 ns (-1.79 %) |
| path | sg13g2_inv_1 | plain | u4 A->Y | fall_transition | 0.0029 | 0.2 | pass | input rise: report_dcalc 0.06496 ns, ngspice 0.06477 ns (+0.29 %); class bound (driven by a cell's real output): with a linear ramp of the same transition at its input ngspice gives 0.06425 ns, the real waveform moves it +0.81 % |
| path-ramp | sg13g2_inv_1 | plain | u4 A->Y | fall_transition | 0.0110 | 0.1 | pass | input rise: report_dcalc 0.06496 ns, ngspice driven by a linear ramp of the real transition 0.06425 ns (+1.10 %) |
| path | chain4 | plain | in->out | input fall | 0.0631 | 0.1 | pass | OpenSTA 0.21428 ns, ngspice 0.22870 ns (-6.31 %) |
| path | sg13g2_inv_1 | plain | u1 A->Y | cell_rise | 0.0062 | 0.1 | pass | input fall: report_dcalc 0.04333 ns, ngspice 0.04360 ns (-0.62 %); driven by the path's linear input |
| path | sg13g2_inv_1 | plain | u1 A->Y | rise_transition | 0.0238 | 0.1 | pass | input fall: report_dcalc 0.03020 ns, ngspice 0.02950 ns (+2.38 %); driven by the path's linear input |
| path | sg13g2_nand2_2 | plain | u2 A->Y | cell_fall | 0.0516 | 0.2 | pass | input fall: report_dcalc 0.04230 ns, ngspice 0.04460 ns (-5.16 %); class bound (driven by a cell's real output): with a linear ramp of the same transition at its input ngspice gives 0.04070 ns, the real waveform moves it +9.58 % |
| path-ramp | sg13g2_nand2_2 | plain | u2 A->Y | cell_fall | 0.0393 | 0.1 | pass | input fall: report_dcalc 0.04230 ns, ngspice driven by a linear ramp of the real transition 0.04070 ns (+3.93 %) |
| path | sg13g2_nand2_2 | plain | u2 A->Y | fall_transition | 0.1665 | 0.2 | pass | input fall: report_dcalc 0.03109 ns, ngspice 0.03730 ns (-16.65 %); class bound (driven by a cell's real output): with a linear ramp of the same transition at its input ngspice gives 0.03190 ns, the real waveform moves it +16.93 % |
| path-ramp | sg13g2_nand2_2 | plain | u2 A->Y | fall_transition | 0.0254 | 0.1 | pass | input fall: report_dcalc 0.03109 ns, ngspice driven by a linear ramp of the real transition 0.03190 ns (-2.54 %) |
| path | sg13g2_buf_8 | plain | u3 A->X | cell_fall | 0.1368 | 0.2 | pass | input fall: report_dcalc 0.05818 ns, ngspice 0.06740 ns (-13.68 %); class bound (driven by a cell's real output): with a linear ramp of the same transition at its input ngspice gives 0.06070 ns, the real waveform moves it +11.04 % |
| path-ramp | sg13g2_buf_8 | plain | u3 A->X | cell_fall | 0.0416 | 0.1 | pass | input fall: report_dcalc 0.05818 ns, ngspice driven by a linear ramp of the real transition 0.06070 ns (-4.16 %) |
| path | sg13g2_buf_8 | plain | u3 A->X | fall_transition | 0.1011 | 0.2 | pass | input fall: report_dcalc 0.01339 ns, ngspice 0.01490 ns (-10.11 %); class bound (driven by a cell's real output): with a linear ramp of the same transition at its input ngspice gives 0.01350 ns, the real waveform moves it +10.37 % |
| path-ramp | sg13g2_buf_8 | plain | u3 A->X | fall_transition | 0.0079 | 0.1 | pass | input fall: report_dcalc 0.01339 ns, ngspice driven by a linear ramp of the real transition 0.01350 ns (-0.79 %) |
| path | sg13g2_inv_1 | plain | u4 A->Y | cell_rise | 0.0359 | 0.2 | pass | input fall: report_dcalc 0.07047 ns, ngspice 0.07310 ns (-3.59 %); class bound (driven by a cell's real output): with a linear ramp of the same transition at its input ngspice gives 0.07170 ns, the real waveform moves it +1.95 % |
| path-ramp | sg13g2_inv_1 | plain | u4 A->Y | cell_rise | 0.0171 | 0.1 | pass | input fall: report_dcalc 0.07047 ns, ngspice driven by a linear ramp of the real transition 0.07170 ns (-1.71 %) |
| path | sg13g2_inv_1 | plain | u4 A->Y | rise_transition | 0.0053 | 0.2 | pass | input fall: report_dcalc 0.08746 ns, ngspice 0.08700 ns (+0.53 %); class bound (driven by a cell's real output): with a linear ramp of the same transition at its input ngspice gives 0.08660 ns, the real waveform moves it +0.46 % |
| path-ramp | sg13g2_inv_1 | plain | u4 A->Y | rise_transition | 0.0100 | 0.1 | pass | input fall: report_dcalc 0.08746 ns, ngspice driven by a linear ramp of the real transition 0.08660 ns (+1.00 %) |
| opensta | sg13g2_inv_1 | plain | - | read_liberty | 0 | 0 | pass | lines not understood:  |
| opensta | sg13g2_inv_1 | extracted | - | read_liberty | 0 | 0 | pass | lines not understood:  |
| opensta | sg13g2_buf_8 | plain | - | read_liberty | 0 | 0 | pass | lines not understood:  |
| opensta | sg13g2_nand2_2 | plain | - | read_liberty | 0 | 0 | pass | lines not understood:  |
| opensta | library | plain | - | read_liberty | 0 | 0 | pass | lines not understood:  |
| opensta | library | extracted | - | read_liberty | 0 | 0 | pass | lines not understood:  |
| yosys | library | plain | - | abc -liberty | 0 | 0 | pass | mapped cells: sg13g2_inv_1 6 sg13g2_nand2_2 10; not written:  |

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

## Arcs left out of the written files

None.
