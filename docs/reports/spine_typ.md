<!-- Copied from out/typ/report.md of `bin/zibel run -out /tmp/docrun` and `bin/zibel bench -out /tmp/docrun`, run on 2026-12-17 on six cores of an eight-core machine while a CI run used the other two; wall times are of that run only. Three of the pictures listed below are copied to docs/reports/plots and linked; the others are drawn in out/typ/plots by every run. -->

# Zibel spine at typ

Made by `bin/zibel run -corner typ`; every figure below comes from
that run's own ngspice runs.

tau = 9.281 ps (mean slope of sg13g2_inv_1's rise and fall effort lines,
plain netlist, fastest input transition of the sweep).

## Effort numbers, d = tau (g h + p), fastest input transition

| cell | view | arc | edge | g | p | line worst | C_in fF | sweep runs | seconds |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | plain | A_Y | rise | 1.114 | 1.906 | 5.3 % | 3.750 | 49 | 2.4 |
| sg13g2_inv_1 | plain | A_Y | fall | 0.886 | 1.806 | 5.0 % | 3.750 | 49 | 2.4 |
| sg13g2_inv_1 | extracted | A_Y | rise | 1.242 | 2.081 | 4.9 % | 4.182 | 49 | 2.8 |
| sg13g2_inv_1 | extracted | A_Y | fall | 0.989 | 1.948 | 4.5 % | 4.182 | 49 | 2.8 |
| sg13g2_buf_8 | plain | A_X | rise | 0.361 | 5.224 | 10.1 % | 9.693 | 49 | 4.7 |
| sg13g2_buf_8 | plain | A_X | fall | 0.289 | 6.357 | 14.6 % | 9.693 | 49 | 4.7 |
| sg13g2_nand2_2 | plain | A_Y | rise | 0.979 | 2.004 | 9.7 % | 6.644 | 98 | 4.3 |
| sg13g2_nand2_2 | plain | A_Y | fall | 1.500 | 2.494 | 7.4 % | 6.644 | 98 | 4.3 |
| sg13g2_nand2_2 | plain | B_Y | rise | 0.966 | 2.362 | 8.0 % | 6.555 | 98 | 4.3 |
| sg13g2_nand2_2 | plain | B_Y | fall | 1.479 | 3.013 | 4.5 % | 6.555 | 98 | 4.3 |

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
| sg13g2_inv_1 | plain | A_Y | cell_rise | 1.20 % | 2.52 % |
| sg13g2_inv_1 | plain | A_Y | cell_fall | 1.12 % | 2.24 % |
| sg13g2_inv_1 | plain | A_Y | rise_transition | 1.87 % | 3.66 % |
| sg13g2_inv_1 | plain | A_Y | fall_transition | 1.91 % | 3.61 % |
| sg13g2_inv_1 | extracted | A_Y | cell_rise | 1.15 % | 2.36 % |
| sg13g2_inv_1 | extracted | A_Y | cell_fall | 1.08 % | 2.22 % |
| sg13g2_inv_1 | extracted | A_Y | rise_transition | 1.75 % | 3.46 % |
| sg13g2_inv_1 | extracted | A_Y | fall_transition | 1.81 % | 3.57 % |
| sg13g2_buf_8 | plain | A_X | cell_rise | 0.24 % | 0.79 % |
| sg13g2_buf_8 | plain | A_X | cell_fall | 0.30 % | 0.85 % |
| sg13g2_buf_8 | plain | A_X | rise_transition | 0.42 % | 0.91 % |
| sg13g2_buf_8 | plain | A_X | fall_transition | 0.44 % | 1.33 % |
| sg13g2_nand2_2 | plain | A_Y | cell_rise | 1.25 % | 2.68 % |
| sg13g2_nand2_2 | plain | A_Y | cell_fall | 1.04 % | 2.09 % |
| sg13g2_nand2_2 | plain | A_Y | rise_transition | 1.94 % | 3.80 % |
| sg13g2_nand2_2 | plain | A_Y | fall_transition | 1.61 % | 3.59 % |
| sg13g2_nand2_2 | plain | B_Y | cell_rise | 1.08 % | 2.25 % |
| sg13g2_nand2_2 | plain | B_Y | cell_fall | 0.65 % | 1.31 % |
| sg13g2_nand2_2 | plain | B_Y | rise_transition | 1.71 % | 3.16 % |
| sg13g2_nand2_2 | plain | B_Y | fall_transition | 0.90 % | 1.84 % |

## Checks

unseen and table: value is the worst error over its allowance
max(unseen_worst_rel x value, unseen_worst_abs), at most 1 passes;
capacitance: the same with cap_rel and cap_abs; kitmedian and path:
relative error.

| check | cell | view | arc | item | value | limit | verdict | detail |
|---|---|---|---|---|---|---|---|---|
| unseen | sg13g2_inv_1 | plain | A_Y | cell_rise | 0.4835 | 1 | pass | worst at 0.48803 ns, 0.11426 pF: written 0.55043 ns, ngspice 0.53744 ns (+2.42 %, +12.99 ps) over 20 points |
| unseen | sg13g2_inv_1 | plain | A_Y | cell_fall | 0.4120 | 1 | pass | worst at 0.48803 ns, 0.11426 pF: written 0.49224 ns, ngspice 0.48231 ns (+2.06 %, +9.94 ps) over 20 points |
| unseen | sg13g2_inv_1 | plain | A_Y | rise_transition | 0.6522 | 1 | pass | worst at 0.36712 ns, 0.010969 pF: written 0.11588 ns, ngspice 0.11979 ns (-3.26 %, -3.91 ps) over 20 points |
| unseen | sg13g2_inv_1 | plain | A_Y | fall_transition | 0.7418 | 1 | pass | worst at 0.55268 ns, 0.12223 pF: written 0.40255 ns, ngspice 0.38815 ns (+3.71 %, +14.40 ps) over 20 points |
| unseen | sg13g2_inv_1 | extracted | A_Y | cell_rise | 0.4803 | 1 | pass | worst at 0.48803 ns, 0.11426 pF: written 0.55195 ns, ngspice 0.53901 ns (+2.40 %, +12.94 ps) over 20 points |
| unseen | sg13g2_inv_1 | extracted | A_Y | cell_fall | 0.4104 | 1 | pass | worst at 0.48803 ns, 0.11426 pF: written 0.49349 ns, ngspice 0.48356 ns (+2.05 %, +9.92 ps) over 20 points |
| unseen | sg13g2_inv_1 | extracted | A_Y | rise_transition | 0.6439 | 1 | pass | worst at 0.22206 ns, 0.0047021 pF: written 0.06655 ns, ngspice 0.06877 ns (-3.22 %, -2.21 ps) over 20 points |
| unseen | sg13g2_inv_1 | extracted | A_Y | fall_transition | 0.7105 | 1 | pass | worst at 0.70605 ns, 0.12223 pF: written 0.42789 ns, ngspice 0.41321 ns (+3.55 %, +14.68 ps) over 20 points |
| unseen | sg13g2_buf_8 | plain | A_X | cell_rise | 0.1075 | 1 | pass | worst at 0.4323 ns, 0.022394 pF: written 0.17094 ns, ngspice 0.17187 ns (-0.54 %, -0.92 ps) over 20 points |
| unseen | sg13g2_buf_8 | plain | A_X | cell_fall | 0.1230 | 1 | pass | worst at 0.27174 ns, 0.0042364 pF: written 0.13401 ns, ngspice 0.13484 ns (-0.61 %, -0.83 ps) over 20 points |
| unseen | sg13g2_buf_8 | plain | A_X | rise_transition | 0.2340 | 1 | pass | worst at 0.27174 ns, 0.0042364 pF: written 0.02339 ns, ngspice 0.02386 ns (-1.96 %, -0.47 ps) over 20 points |
| unseen | sg13g2_buf_8 | plain | A_X | fall_transition | 0.2745 | 1 | pass | worst at 0.27174 ns, 0.0042364 pF: written 0.02365 ns, ngspice 0.02420 ns (-2.27 %, -0.55 ps) over 20 points |
| unseen | sg13g2_nand2_2 | plain | A_Y | cell_rise | 0.4925 | 1 | pass | worst at 0.48803 ns, 0.22851 pF: written 0.55099 ns, ngspice 0.53775 ns (+2.46 %, +13.24 ps) over 20 points |
| unseen | sg13g2_nand2_2 | plain | A_Y | cell_fall | 0.4243 | 1 | pass | worst at 0.18116 ns, 0.0060143 pF: written 0.08056 ns, ngspice 0.08231 ns (-2.12 %, -1.75 ps) over 20 points |
| unseen | sg13g2_nand2_2 | plain | A_Y | rise_transition | 0.6618 | 1 | pass | worst at 0.36712 ns, 0.021818 pF: written 0.11677 ns, ngspice 0.12077 ns (-3.31 %, -4.00 ps) over 20 points |
| unseen | sg13g2_nand2_2 | plain | A_Y | fall_transition | 0.7612 | 1 | pass | worst at 0.18116 ns, 0.0060143 pF: written 0.05442 ns, ngspice 0.05657 ns (-3.81 %, -2.15 ps) over 20 points |
| unseen | sg13g2_nand2_2 | plain | B_Y | cell_rise | 0.4682 | 1 | pass | worst at 0.48803 ns, 0.22851 pF: written 0.55433 ns, ngspice 0.54165 ns (+2.34 %, +12.68 ps) over 20 points |
| unseen | sg13g2_nand2_2 | plain | B_Y | cell_fall | 0.3060 | 1 | pass | worst at 0.22206 ns, 0.0091869 pF: written 0.10521 ns, ngspice 0.10685 ns (-1.53 %, -1.63 ps) over 20 points |
| unseen | sg13g2_nand2_2 | plain | B_Y | rise_transition | 0.6499 | 1 | pass | worst at 0.22206 ns, 0.0091869 pF: written 0.06703 ns, ngspice 0.06928 ns (-3.25 %, -2.25 ps) over 20 points |
| unseen | sg13g2_nand2_2 | plain | B_Y | fall_transition | 0.4011 | 1 | pass | worst at 0.22206 ns, 0.0091869 pF: written 0.05956 ns, ngspice 0.06078 ns (-2.01 %, -1.22 ps) over 20 points |
| kitmedian | sg13g2_inv_1 | plain | A->Y | cell_rise | 0.0429 | 0.25 | pass | 49 kit grid points, worst 0.089 |
| kitmedian | sg13g2_inv_1 | plain | A->Y | cell_fall | 0.0565 | 0.25 | pass | 49 kit grid points, worst 0.111 |
| kitmedian | sg13g2_inv_1 | plain | A->Y | rise_transition | 0.0493 | 0.25 | pass | 49 kit grid points, worst 0.142 |
| kitmedian | sg13g2_inv_1 | plain | A->Y | fall_transition | 0.0759 | 0.25 | pass | 49 kit grid points, worst 0.226 |
| kitmedian | sg13g2_inv_1 | extracted | A->Y | cell_rise | 0.0522 | 0.10 | pass | 49 kit grid points, worst 0.155 |
| kitmedian | sg13g2_inv_1 | extracted | A->Y | cell_fall | 0.0688 | 0.10 | pass | 49 kit grid points, worst 0.156 |
| kitmedian | sg13g2_inv_1 | extracted | A->Y | rise_transition | 0.0469 | 0.10 | pass | 49 kit grid points, worst 0.127 |
| kitmedian | sg13g2_inv_1 | extracted | A->Y | fall_transition | 0.0852 | 0.10 | pass | 49 kit grid points, worst 0.176 |
| kitmedian | sg13g2_buf_8 | plain | A->X | cell_rise | 0.0597 | 0.25 | pass | 49 kit grid points, worst 0.204 |
| kitmedian | sg13g2_buf_8 | plain | A->X | cell_fall | 0.0766 | 0.25 | pass | 49 kit grid points, worst 0.176 |
| kitmedian | sg13g2_buf_8 | plain | A->X | rise_transition | 0.0222 | 0.25 | pass | 49 kit grid points, worst 0.255 |
| kitmedian | sg13g2_buf_8 | plain | A->X | fall_transition | 0.0437 | 0.25 | pass | 49 kit grid points, worst 0.244 |
| kitmedian | sg13g2_nand2_2 | plain | A->Y | cell_rise | 0.0610 | 0.25 | pass | 49 kit grid points, worst 0.129 |
| kitmedian | sg13g2_nand2_2 | plain | A->Y | cell_fall | 0.0634 | 0.25 | pass | 49 kit grid points, worst 0.157 |
| kitmedian | sg13g2_nand2_2 | plain | A->Y | rise_transition | 0.0534 | 0.25 | pass | 49 kit grid points, worst 0.191 |
| kitmedian | sg13g2_nand2_2 | plain | A->Y | fall_transition | 0.0599 | 0.25 | pass | 49 kit grid points, worst 0.177 |
| kitmedian | sg13g2_nand2_2 | plain | B->Y | cell_rise | 0.0571 | 0.25 | pass | 49 kit grid points, worst 0.135 |
| kitmedian | sg13g2_nand2_2 | plain | B->Y | cell_fall | 0.0523 | 0.25 | pass | 49 kit grid points, worst 0.145 |
| kitmedian | sg13g2_nand2_2 | plain | B->Y | rise_transition | 0.0506 | 0.25 | pass | 49 kit grid points, worst 0.171 |
| kitmedian | sg13g2_nand2_2 | plain | B->Y | fall_transition | 0.0466 | 0.25 | pass | 49 kit grid points, worst 0.143 |
| capacitance | sg13g2_inv_1 | plain | A | capacitance | 0.0046 | 1 | pass | written 0.00374999 pF, AC 0.00374907 pF (+0.02 %) |
| capacitance | sg13g2_inv_1 | plain | A | rise_capacitance | 0.0046 | 1 | pass | written 0.00374999 pF, AC 0.00374907 pF (+0.02 %) |
| capacitance | sg13g2_inv_1 | plain | A | fall_capacitance | 0.0017 | 1 | pass | written 0.00374942 pF, AC 0.00374907 pF (+0.01 %) |
| function | sg13g2_inv_1 | plain | Y | function | 0 | 0 | pass | "!A" against 2 vectors; wrong at:  |
| sense | sg13g2_inv_1 | plain | A->Y | timing_sense | 0 | 0 | pass | written negative_unate, measured negative_unate |
| table | sg13g2_inv_1 | plain | A_Y | cell_rise | 0.4279 | 1 | pass | worst at 0.0771 ns, 0.0052 pF: written 0.05425 ns, ngspice 0.05543 ns (-2.14 %, -1.19 ps) over 4 points |
| table | sg13g2_inv_1 | plain | A_Y | cell_fall | 0.4209 | 1 | pass | worst at 0.0771 ns, 0.0052 pF: written 0.05103 ns, ngspice 0.05213 ns (-2.10 %, -1.10 ps) over 4 points |
| table | sg13g2_inv_1 | plain | A_Y | rise_transition | 0.4584 | 1 | pass | worst at 0.0771 ns, 0.0052 pF: written 0.03735 ns, ngspice 0.03643 ns (+2.52 %, +0.92 ps) over 4 points |
| table | sg13g2_inv_1 | plain | A_Y | fall_transition | 0.4089 | 1 | pass | worst at 1.263 ns, 0.108 pF: written 0.50204 ns, ngspice 0.51252 ns (-2.04 %, -10.48 ps) over 4 points |
| capacitance | sg13g2_inv_1 | extracted | A | capacitance | 0.0017 | 1 | pass | written 0.00418249 pF, AC 0.00418213 pF (+0.01 %) |
| capacitance | sg13g2_inv_1 | extracted | A | rise_capacitance | 0.0017 | 1 | pass | written 0.00418249 pF, AC 0.00418213 pF (+0.01 %) |
| capacitance | sg13g2_inv_1 | extracted | A | fall_capacitance | 0.0007 | 1 | pass | written 0.00418227 pF, AC 0.00418213 pF (+0.00 %) |
| function | sg13g2_inv_1 | extracted | Y | function | 0 | 0 | pass | "!A" against 2 vectors; wrong at:  |
| sense | sg13g2_inv_1 | extracted | A->Y | timing_sense | 0 | 0 | pass | written negative_unate, measured negative_unate |
| table | sg13g2_inv_1 | extracted | A_Y | cell_rise | 0.4086 | 1 | pass | worst at 1.5741 ns, 0.108 pF: written 0.91047 ns, ngspice 0.92946 ns (-2.04 %, -18.99 ps) over 4 points |
| table | sg13g2_inv_1 | extracted | A_Y | cell_fall | 0.3489 | 1 | pass | worst at 1.5741 ns, 0.108 pF: written 0.86447 ns, ngspice 0.87982 ns (-1.74 %, -15.35 ps) over 4 points |
| table | sg13g2_inv_1 | extracted | A_Y | rise_transition | 0.7860 | 1 | pass | worst at 0.0771 ns, 0.0066 pF: written 0.04315 ns, ngspice 0.04152 ns (+3.93 %, +1.63 ps) over 4 points |
| table | sg13g2_inv_1 | extracted | A_Y | fall_transition | 0.5864 | 1 | pass | worst at 1.5741 ns, 0.108 pF: written 0.57133 ns, ngspice 0.58859 ns (-2.93 %, -17.26 ps) over 4 points |
| capacitance | sg13g2_buf_8 | plain | A | capacitance | 0.0052 | 1 | pass | written 0.00969268 pF, AC 0.00969018 pF (+0.03 %) |
| capacitance | sg13g2_buf_8 | plain | A | rise_capacitance | 0.0044 | 1 | pass | written 0.00969232 pF, AC 0.00969018 pF (+0.02 %) |
| capacitance | sg13g2_buf_8 | plain | A | fall_capacitance | 0.0052 | 1 | pass | written 0.00969268 pF, AC 0.00969018 pF (+0.03 %) |
| function | sg13g2_buf_8 | plain | X | function | 0 | 0 | pass | "A" against 2 vectors; wrong at:  |
| sense | sg13g2_buf_8 | plain | A->X | timing_sense | 0 | 0 | pass | written positive_unate, measured positive_unate |
| table | sg13g2_buf_8 | plain | A_X | cell_rise | 0.0268 | 1 | pass | worst at 1.263 ns, 0.864 pF: written 0.58145 ns, ngspice 0.58067 ns (+0.13 %, +0.78 ps) over 4 points |
| table | sg13g2_buf_8 | plain | A_X | cell_fall | 0.0411 | 1 | pass | worst at 1.263 ns, 0.864 pF: written 0.52405 ns, ngspice 0.52298 ns (+0.21 %, +1.07 ps) over 4 points |
| table | sg13g2_buf_8 | plain | A_X | rise_transition | 0.1952 | 1 | pass | worst at 0.0966 ns, 0.024275 pF: written 0.02320 ns, ngspice 0.02281 ns (+1.71 %, +0.39 ps) over 4 points |
| table | sg13g2_buf_8 | plain | A_X | fall_transition | 0.2242 | 1 | pass | worst at 0.0966 ns, 0.024275 pF: written 0.02252 ns, ngspice 0.02207 ns (+2.03 %, +0.45 ps) over 4 points |
| capacitance | sg13g2_nand2_2 | plain | A | capacitance | 0.0064 | 1 | pass | written 0.00664418 pF, AC 0.00664205 pF (+0.03 %) |
| capacitance | sg13g2_nand2_2 | plain | A | rise_capacitance | 0.0018 | 1 | pass | written 0.00664147 pF, AC 0.00664205 pF (-0.01 %) |
| capacitance | sg13g2_nand2_2 | plain | A | fall_capacitance | 0.0064 | 1 | pass | written 0.00664418 pF, AC 0.00664205 pF (+0.03 %) |
| capacitance | sg13g2_nand2_2 | plain | B | capacitance | 0.1685 | 1 | pass | written 0.00655462 pF, AC 0.00649986 pF (+0.84 %) |
| capacitance | sg13g2_nand2_2 | plain | B | rise_capacitance | 0.1685 | 1 | pass | written 0.00655462 pF, AC 0.00649986 pF (+0.84 %) |
| capacitance | sg13g2_nand2_2 | plain | B | fall_capacitance | 0.1468 | 1 | pass | written 0.00645214 pF, AC 0.00649986 pF (-0.73 %) |
| function | sg13g2_nand2_2 | plain | Y | function | 0 | 0 | pass | "!(A&B)" against 4 vectors; wrong at:  |
| sense | sg13g2_nand2_2 | plain | A->Y | timing_sense | 0 | 0 | pass | written negative_unate, measured negative_unate |
| sense | sg13g2_nand2_2 | plain | B->Y | timing_sense | 0 | 0 | pass | written negative_unate, measured negative_unate |
| table | sg13g2_nand2_2 | plain | A_Y | cell_rise | 0.4802 | 1 | pass | worst at 0.0771 ns, 0.0095875 pF: written 0.05304 ns, ngspice 0.05435 ns (-2.40 %, -1.30 ps) over 4 points |
| table | sg13g2_nand2_2 | plain | A_Y | cell_fall | 0.2225 | 1 | pass | worst at 1.263 ns, 0.216 pF: written 0.96656 ns, ngspice 0.97744 ns (-1.11 %, -10.88 ps) over 4 points |
| table | sg13g2_nand2_2 | plain | A_Y | rise_transition | 0.4081 | 1 | pass | worst at 0.0771 ns, 0.0095875 pF: written 0.03660 ns, ngspice 0.03579 ns (+2.28 %, +0.82 ps) over 4 points |
| table | sg13g2_nand2_2 | plain | A_Y | fall_transition | 0.7162 | 1 | pass | worst at 0.0771 ns, 0.0095875 pF: written 0.04396 ns, ngspice 0.04244 ns (+3.58 %, +1.52 ps) over 4 points |
| table | sg13g2_nand2_2 | plain | B_Y | cell_rise | 0.3215 | 1 | pass | worst at 1.5741 ns, 0.288 pF: written 1.05408 ns, ngspice 1.07130 ns (-1.61 %, -17.22 ps) over 4 points |
| table | sg13g2_nand2_2 | plain | B_Y | cell_fall | 0.1894 | 1 | pass | worst at 1.5741 ns, 0.288 pF: written 1.19060 ns, ngspice 1.20198 ns (-0.95 %, -11.38 ps) over 4 points |
| table | sg13g2_nand2_2 | plain | B_Y | rise_transition | 0.7120 | 1 | pass | worst at 0.0771 ns, 0.01245 pF: written 0.04331 ns, ngspice 0.04182 ns (+3.56 %, +1.49 ps) over 4 points |
| table | sg13g2_nand2_2 | plain | B_Y | fall_transition | 0.4325 | 1 | pass | worst at 0.0771 ns, 0.01245 pF: written 0.04816 ns, ngspice 0.04714 ns (+2.16 %, +1.02 ps) over 4 points |
| effort | sg13g2_inv_1 | plain | A_Y | g, p rise | 0.0045 | 0.05 | pass | tau 9.281 ps, g 1.114, p 1.906; worst at 0.03873 pF: line 0.12443 ns, ngspice 0.12500 ns |
| effort | sg13g2_inv_1 | plain | A_Y | g, p fall | 0.0044 | 0.05 | pass | tau 9.281 ps, g 0.886, p 1.806; worst at 0.03873 pF: line 0.10173 ns, ngspice 0.10218 ns |
| effort | sg13g2_inv_1 | extracted | A_Y | g, p rise | 0.0045 | 0.05 | pass | tau 9.281 ps, g 1.242, p 2.081; worst at 0.03873 pF: line 0.12606 ns, ngspice 0.12663 ns |
| effort | sg13g2_inv_1 | extracted | A_Y | g, p fall | 0.0043 | 0.05 | pass | tau 9.281 ps, g 0.989, p 1.948; worst at 0.03873 pF: line 0.10304 ns, ngspice 0.10349 ns |
| effort | sg13g2_buf_8 | plain | A_X | g, p rise | 0.0104 | 0.05 | pass | tau 9.281 ps, g 0.361, p 5.224; worst at 0.30984 pF: line 0.15549 ns, ngspice 0.15713 ns |
| effort | sg13g2_buf_8 | plain | A_X | g, p fall | 0.0209 | 0.05 | pass | tau 9.281 ps, g 0.289, p 6.357; worst at 0.30984 pF: line 0.14464 ns, ngspice 0.14773 ns |
| effort | sg13g2_nand2_2 | plain | A_Y | g, p rise | 0.0066 | 0.05 | pass | tau 9.281 ps, g 0.979, p 2.004; worst at 0.17567 pF: line 0.25880 ns, ngspice 0.26052 ns |
| effort | sg13g2_nand2_2 | plain | A_Y | g, p fall | 0.0043 | 0.05 | pass | tau 9.281 ps, g 1.500, p 2.494; worst at 0.077459 pF: line 0.18543 ns, ngspice 0.18624 ns |
| effort | sg13g2_nand2_2 | plain | B_Y | g, p rise | 0.0065 | 0.05 | pass | tau 9.281 ps, g 0.966, p 2.362; worst at 0.17567 pF: line 0.26233 ns, ngspice 0.26403 ns |
| effort | sg13g2_nand2_2 | plain | B_Y | g, p fall | 0.0031 | 0.05 | pass | tau 9.281 ps, g 1.479, p 3.013; worst at 0.077459 pF: line 0.19018 ns, ngspice 0.19078 ns |
| effort | sg13g2_inv_1 | plain | A_Y | tau | 0.0013 | 0.05 | pass | tau 9.281 ps written, 9.269 ps from the slopes of independent runs |
| path | chain4 | plain | in->out | input rise | 0.0027 | 0.10 | pass | OpenSTA 0.18904 ns, ngspice 0.18853 ns (+0.27 %); stages, report_dcalc/ngspice: u1 0.04530/0.04001 (+13.2 %) u2 0.03579/0.03154 (+13.5 %) u3 0.05003/0.05586 (-10.4 %) u4 0.05792/0.06113 (-5.2 %) |
| path | chain4 | plain | in->out | input fall | 0.0177 | 0.10 | pass | OpenSTA 0.23266 ns, ngspice 0.22860 ns (+1.77 %); stages, report_dcalc/ngspice: u1 0.04956/0.04360 (+13.7 %) u2 0.05057/0.04460 (+13.4 %) u3 0.06186/0.06730 (-8.1 %) u4 0.07067/0.07310 (-3.3 %) |
| opensta | sg13g2_inv_1 | plain | - | read_liberty | 0 | 0 | pass | lines not understood:  |
| opensta | sg13g2_inv_1 | extracted | - | read_liberty | 0 | 0 | pass | lines not understood:  |
| opensta | sg13g2_buf_8 | plain | - | read_liberty | 0 | 0 | pass | lines not understood:  |
| opensta | sg13g2_nand2_2 | plain | - | read_liberty | 0 | 0 | pass | lines not understood:  |
| opensta | library | plain | - | read_liberty | 0 | 0 | pass | lines not understood:  |
| opensta | library | extracted | - | read_liberty | 0 | 0 | pass | lines not understood:  |
| yosys | library | plain | - | abc -liberty | 0 | 0 | pass | mapped cells: sg13g2_inv_1 6 sg13g2_nand2_2 10; not written:  |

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
