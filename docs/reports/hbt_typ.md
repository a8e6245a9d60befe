# npn13G2 at typ (hbt_typ, 25 °C): a sample

A copy of `out/typ/hbt/report.md` as `bin/zibel run` wrote it in the test
session `tclsh tests/all.tcl '{check,flow}*'` on 2026-12-17 (the work tree of
this commit, on 09ec3c7), cut to the rows of Nx = 1 and 4 (the run has Nx = 1 to
10) and two of the four pictures of Nx = 1.  It is a sample of a run, not a
figure that a later run must repeat.

Made by `bin/zibel hbt -corner typ` (also run by `bin/zibel run`);
every figure comes from that run's own ngspice runs, self-heating off
(selft=0) for the fits.  Table file: `npn13G2.tsv`.

## Look-up table

| Nx | Is aA | n | Ik mA | beta0 | C2 | Ne | Re ohm | Rc ohm | Cje0 fF | Vje V | Mje | Cjc0 fF | Vjc V | Mjc | tauf ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 9.114 | 1.0231 | 2.705 | 713.7 | 3.638 | 1.756 | 28.814 | 54.620 | 2.385 | 0.913 | 0.1085 | 1.861 | 0.531 | 0.0774 | 0.2430 |
| 4 | 36.46 | 1.0231 | 10.93 | 713.7 | 3.638 | 1.756 | 7.221 | 13.638 | 9.216 | 0.913 | 0.1085 | 7.445 | 0.531 | 0.0774 | 0.2419 |

## How each figure was fitted, and its residual

Windows: the ideal window of ln Ic (local ideality within 0.5 % of its
least), the knee window (above it up to the rated current), the base
current window (up to the top of the ideal window).  The knee on the
external axis is the same fit with Re = 0; Re Ie at the knee is the
voltage that the correction takes off there.

| Nx | rated mA | ideal window V | knee window V | knee worst | Ik external mA | Re Ie at Ik mV | Vk int V | Vk ext V | base window V | base worst | Rc slopes ohm (Ib uA) | Cje worst | Cjc worst | fT max GHz at mA | tauf points |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 3 | 0.465 to 0.695 | 0.700 to 0.980 | 0.21 % | 0.2169 | 78.0 (3.0 Vt) | 0.8759 | 0.9540 | 0.355 to 0.695 | 5.8 % | 62.50 (94), 59.15 (188), 56.83 (375), 55.21 (750) | 0.003 % | 0.013 % | 362.4 at 3 | 12 |
| 4 | 12 | 0.465 to 0.695 | 0.700 to 0.980 | 0.29 % | 0.8673 | 79.1 (3.0 Vt) | 0.8762 | 0.9553 | 0.355 to 0.695 | 5.8 % | 15.61 (375), 14.77 (750), 14.19 (1500), 13.79 (3000) | 0.003 % | 0.013 % | 363.8 at 12 | 12 |

## Rows not extracted

None.

## Proofs (Zibel specification, section 4.3)

| check | cell | view | arc | item | value | limit | verdict | detail |
|---|---|---|---|---|---|---|---|---|
| ic-repredict | npn13G2 | Nx=1 | - | Ic | 0.0292 | 1 | pass | worst at Vbe 0.71492 V: row 5.86327e-06 A, ngspice 5.87183e-06 A (-0.15 %); 0 of 53 points past the allowance, from Vbe 0.65142 V to Vbe 0.98162 V |
| cap-be | npn13G2 | Nx=1 | - | C_BE | 0.0003 | 1 | pass | worst at V_BE 0.290 V: row 2.48637e-15 F, ngspice 2.48643e-15 F (-0.00 %); 0 of 12 points past the allowance, from V_BE -0.970 V to V_BE 0.470 V |
| cap-bc | npn13G2 | Nx=1 | - | C_BC | 0.0011 | 1 | pass | worst at V_BC -0.030 V: row 1.85322e-15 F, ngspice 1.85344e-15 F (-0.01 %); 0 of 11 points past the allowance, from V_BC -1.570 V to V_BC 0.170 V |
| beta-c2-ne | npn13G2 | Nx=1 | - | Ib | 0.4377 | 1 | pass | worst at Vbe 0.72762 V: row 1.37698e-08 A, ngspice 1.24117e-08 A (+10.94 %); 0 of 59 points past the allowance, from Vbe 0.35932 V to Vbe 0.72762 V |
| re | npn13G2 | Nx=1 | - | Re_ohm | 0.1357 | 1 | pass | row 28.8144 ohm, fall of Ib below its ideal line 28.4287 ohm (+1.36 %), tolerance 10 % |
| rc | npn13G2 | Nx=1 | - | Rc_ohm | 0.2005 | 1 | pass | row 54.6201 ohm, open-emitter flyback 52.5144 ohm (+4.01 %), tolerance 20 % |
| tauf | npn13G2 | Nx=1 | - | tauf_s | 0.2985 | 1 | pass | row 2.43049e-13 s, stored charge per collector current 2.50526e-13 s (-2.98 %), tolerance 10 % |
| ic-repredict | npn13G2 | Nx=4 | - | Ic | 0.0289 | 1 | pass | worst at Vbe 0.71492 V: row 2.34533e-05 A, ngspice 2.34873e-05 A (-0.14 %); 0 of 53 points past the allowance, from Vbe 0.65142 V to Vbe 0.98162 V |
| cap-be | npn13G2 | Nx=4 | - | C_BE | 0.0005 | 1 | pass | worst at V_BE 0.290 V: row 9.6067e-15 F, ngspice 9.60694e-15 F (-0.00 %); 0 of 12 points past the allowance, from V_BE -0.970 V to V_BE 0.470 V |
| cap-bc | npn13G2 | Nx=4 | - | C_BC | 0.0022 | 1 | pass | worst at V_BC -0.030 V: row 7.41291e-15 F, ngspice 7.41374e-15 F (-0.01 %); 0 of 11 points past the allowance, from V_BC -1.570 V to V_BC 0.170 V |
| beta-c2-ne | npn13G2 | Nx=4 | - | Ib | 0.4377 | 1 | pass | worst at Vbe 0.72762 V: row 5.50795e-08 A, ngspice 4.96467e-08 A (+10.94 %); 0 of 59 points past the allowance, from Vbe 0.35932 V to Vbe 0.72762 V |
| re | npn13G2 | Nx=4 | - | Re_ohm | 0.1570 | 1 | pass | row 7.22095 ohm, fall of Ib below its ideal line 7.10935 ohm (+1.57 %), tolerance 10 % |
| rc | npn13G2 | Nx=4 | - | Rc_ohm | 0.1972 | 1 | pass | row 13.6382 ohm, open-emitter flyback 13.1207 ohm (+3.94 %), tolerance 20 % |
| tauf | npn13G2 | Nx=4 | - | tauf_s | 0.2947 | 1 | pass | row 2.41888e-13 s, stored charge per collector current 2.49232e-13 s (-2.95 %), tolerance 10 % |

## Pictures

- plots/hbt_typ_nx1_gummel.png
- plots/hbt_typ_nx1_ft.png
