# Pull-up predictor against ngspice at typ (set all)

Made by `bin/zibel predict -set all` (the whole set: `bin/zibel predict -set all`); every
figure comes from that run's own ngspice runs (decks from
templates/predict_edge.sp.tmpl and predict_pmos.sp.tmpl, kept under runs/)
and the project's npn13G2 tables.  cases.tsv holds every case, figures.dict
the medians and worsts.  Not a pass mark (Zibel specification, section
3.3): the error is shown.

## What was run

The predictor of "Analytical Delay-Time Modeling of BiCMOS Buffers"
(sections II to IV): the Q1 dead time T1 (equation 1), then Q1 on and Q2
off, T2 (equations 4 and 5, the node equations 2 with Q2 off), then both
on, T3 (equations 6 to 8: the node equations 2 with Q2's base fed through
C_BC2, solved exactly as a linear system), high injection by equation (9)
(beta_eff = sqrt(beta0·Ik/IB) whenever the base current IB exceeds
Ik/beta0, IB its mean over the part of the phase above that, section IV).
Time 0 is the input's threshold crossing, taken as the paper's step; the
predicted delay is T1 + T2 + T3 until the output reaches its threshold
(50 % of the supply, the kit header's), as the delay ngspice
measures.  "with MP2" is the variant that adds, in every phase, the current
of the PMOS the project's buffers put from VDD to the output for a full
swing (MP2), its DC curve's mean over the output's swing to the threshold.

Cases (504): buffers zibel_bicmos_x1, zibel_bicmos_x4; corners fast, slow, typ; loads 0.001, 0.00316, 0.01, 0.0316, 0.1, 0.316, 1.0 pF;
input transitions 0.0186, 0.3294, 2.5074 ns (points of the kit's index of
sg13g2_inv_4 at each corner); sizes mp1x0.8, mp1x1.25, nx2, nx5, own (own: the cell file's; mp1xF:
MP1's width times F with MP1 and MP2 together held; nxN: both npn13G2 at
Nx = N).  Each case is one pull-up: the input falls as a linear ramp whose
time between the slew thresholds is the input transition.

Each phase's own check, on the samples of the same run: T1 from the input's
threshold until Q1's collector current first reaches 10 % of its peak; T2
from there until Q2's base-emitter voltage first reaches V_D or the output
its threshold, whichever comes first; T3 from Q2's turn-on to the output's
threshold.  A phase whose measured time is not positive (Q1 reaches 10 %
of its peak before the input's threshold, or after the output's) has no
error, nor has a predicted phase of another meaning (the output at its
threshold before Q1 turns on).

## The inputs and where each comes from

- beta0, Ik, tauf, and the junction laws Cje0/Vje/Mje and Cjc0/Vjc/Mjc:
  the corner's npn13G2 table (CORNER/hbt/npn13G2.tsv) at the buffer's Nx.
  Each capacitance is its law's mean over the junction's swing in the
  pull-up (the paper's gamma factors): C_BE1 and C_BE2 from (1 - f0)·V_D
  to V_D; C_BC1 from Q1's base at rest to V_D above the output at its
  threshold (at most VDD), against the collector at VDD; C_BC2 with Q2's
  base at rest while the output rises to its threshold.  Above half the
  built-in voltage the law goes on as a straight line (SPICE's forward-bias
  coefficient 0.5).
- I_avg: the DC curve of the buffer's own PMOS on Q1's base (MP1, gate at
  0 V, source at VDD; deck predict_pmos), its mean over each phase's range
  of source-drain voltage (equation 3); no current once b1 would pass VDD.
- V_D and f0 (Zibel specification, section 3.2): from the bicmos job's
  figures.dict for a buffer as its cell file has it at the job's corner;
  otherwise measured the same way (zibel::bicmos vd and f0) on this run's
  pull-up at the buffer's reference load, V_BE1(0) from the operating point
  that pull-up starts from.  The paper's 0.75 V, 0.4 and its Tables 1 to 3
  are not used.

| buffer | size | corner | VDD V | Nx | beta0 | Ik mA | tauf ps | C_BE1 fF | C_BC1 fF | C_BE2 fF | C_BC2 fF | MP1 I_DS mA | MP2 I_DS mA | V_D V | f0 | V_D from | V_D of this run's own pull-up |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| zibel_bicmos_x1 | own | typ | 1.20 | 1 | 713.7 | 2.705 | 0.243 | 2.563 | 1.763 | 2.563 | 1.801 | 0.2367 | 0.7101 | 0.8212 | 1 | bicmos job, typ/bicmos/figures.dict | 0.8212 |
| zibel_bicmos_x1 | mp1x0.8 | typ | 1.20 | 1 | 713.7 | 2.705 | 0.243 | 2.561 | 1.763 | 2.561 | 1.801 | 0.1899 | 0.7567 | 0.8142 | 1 | own pull-up, deck ref_zibel_bicmos_x1_mp1x0p8_typ.sp | 0.8142 |
| zibel_bicmos_x1 | mp1x1.25 | typ | 1.20 | 1 | 713.7 | 2.705 | 0.243 | 2.565 | 1.763 | 2.565 | 1.801 | 0.2973 | 0.6518 | 0.8293 | 1 | own pull-up, deck ref_zibel_bicmos_x1_mp1x1p25_typ.sp | 0.8293 |
| zibel_bicmos_x1 | nx2 | typ | 1.20 | 2 | 713.7 | 5.406 | 0.2425 | 5.022 | 3.526 | 5.022 | 3.602 | 0.2367 | 0.7101 | 0.7925 | 1 | own pull-up, deck ref_zibel_bicmos_x1_nx2_typ.sp | 0.7925 |
| zibel_bicmos_x4 | own | typ | 1.20 | 4 | 713.7 | 10.93 | 0.2419 | 9.904 | 7.052 | 9.904 | 7.205 | 0.9469 | 2.841 | 0.8229 | 1 | bicmos job, typ/bicmos/figures.dict | 0.8229 |
| zibel_bicmos_x4 | mp1x0.8 | typ | 1.20 | 4 | 713.7 | 10.93 | 0.2419 | 9.895 | 7.052 | 9.895 | 7.205 | 0.7567 | 3.028 | 0.8147 | 1 | own pull-up, deck ref_zibel_bicmos_x4_mp1x0p8_typ.sp | 0.8147 |
| zibel_bicmos_x4 | mp1x1.25 | typ | 1.20 | 4 | 713.7 | 10.93 | 0.2419 | 9.913 | 7.052 | 9.913 | 7.205 | 1.184 | 2.604 | 0.8311 | 1 | own pull-up, deck ref_zibel_bicmos_x4_mp1x1p25_typ.sp | 0.8311 |
| zibel_bicmos_x4 | nx5 | typ | 1.20 | 5 | 713.7 | 13.62 | 0.2417 | 12.3 | 8.815 | 12.3 | 9.006 | 0.9469 | 2.841 | 0.814 | 1 | own pull-up, deck ref_zibel_bicmos_x4_nx5_typ.sp | 0.814 |
| zibel_bicmos_x1 | own | slow | 1.08 | 1 | 258.1 | 2.682 | 0.3415 | 2.976 | 1.964 | 2.976 | 2.018 | 0.1355 | 0.4064 | 0.7134 | 0.999998 | own pull-up, deck ref_zibel_bicmos_x1_own_slow.sp | 0.7134 |
| zibel_bicmos_x1 | mp1x0.8 | slow | 1.08 | 1 | 258.1 | 2.682 | 0.3415 | 2.972 | 1.964 | 2.972 | 2.018 | 0.1089 | 0.4326 | 0.7036 | 0.999999 | own pull-up, deck ref_zibel_bicmos_x1_mp1x0p8_slow.sp | 0.7036 |
| zibel_bicmos_x1 | mp1x1.25 | slow | 1.08 | 1 | 258.1 | 2.682 | 0.3415 | 2.98 | 1.964 | 2.98 | 2.018 | 0.1703 | 0.3734 | 0.7247 | 0.999998 | own pull-up, deck ref_zibel_bicmos_x1_mp1x1p25_slow.sp | 0.7247 |
| zibel_bicmos_x1 | nx2 | slow | 1.08 | 2 | 258.1 | 5.354 | 0.3406 | 5.823 | 3.927 | 5.823 | 4.035 | 0.1355 | 0.4064 | 0.6763 | 0.999998 | own pull-up, deck ref_zibel_bicmos_x1_nx2_slow.sp | 0.6763 |
| zibel_bicmos_x4 | own | slow | 1.08 | 4 | 258.1 | 10.79 | 0.3397 | 11.5 | 7.855 | 11.5 | 8.071 | 0.5418 | 1.625 | 0.7157 | 0.999999 | own pull-up, deck ref_zibel_bicmos_x4_own_slow.sp | 0.7157 |
| zibel_bicmos_x4 | mp1x0.8 | slow | 1.08 | 4 | 258.1 | 10.79 | 0.3397 | 11.49 | 7.855 | 11.49 | 8.071 | 0.4326 | 1.731 | 0.7057 | 0.999999 | own pull-up, deck ref_zibel_bicmos_x4_mp1x0p8_slow.sp | 0.7057 |
| zibel_bicmos_x4 | mp1x1.25 | slow | 1.08 | 4 | 258.1 | 10.79 | 0.3397 | 11.51 | 7.855 | 11.51 | 8.071 | 0.6773 | 1.49 | 0.7249 | 0.999998 | own pull-up, deck ref_zibel_bicmos_x4_mp1x1p25_slow.sp | 0.7249 |
| zibel_bicmos_x4 | nx5 | slow | 1.08 | 5 | 258.2 | 13.42 | 0.3395 | 14.28 | 9.818 | 14.28 | 10.09 | 0.5418 | 1.625 | 0.7048 | 0.999999 | own pull-up, deck ref_zibel_bicmos_x4_nx5_slow.sp | 0.7048 |
| zibel_bicmos_x1 | own | fast | 1.32 | 1 | 2435 | 2.75 | 0.1797 | 2.157 | 1.591 | 2.157 | 1.621 | 0.4113 | 1.234 | 0.8874 | 1 | own pull-up, deck ref_zibel_bicmos_x1_own_fast.sp | 0.8874 |
| zibel_bicmos_x1 | mp1x0.8 | fast | 1.32 | 1 | 2435 | 2.75 | 0.1797 | 2.156 | 1.591 | 2.156 | 1.621 | 0.3301 | 1.315 | 0.882 | 1 | own pull-up, deck ref_zibel_bicmos_x1_mp1x0p8_fast.sp | 0.882 |
| zibel_bicmos_x1 | mp1x1.25 | fast | 1.32 | 1 | 2435 | 2.75 | 0.1797 | 2.158 | 1.591 | 2.158 | 1.621 | 0.5174 | 1.132 | 0.8922 | 1 | own pull-up, deck ref_zibel_bicmos_x1_mp1x1p25_fast.sp | 0.8922 |
| zibel_bicmos_x1 | nx2 | fast | 1.32 | 2 | 2435 | 5.498 | 0.1793 | 4.231 | 3.181 | 4.231 | 3.242 | 0.4113 | 1.234 | 0.8652 | 1 | own pull-up, deck ref_zibel_bicmos_x1_nx2_fast.sp | 0.8652 |
| zibel_bicmos_x4 | own | fast | 1.32 | 4 | 2435 | 11.12 | 0.179 | 8.341 | 6.363 | 8.341 | 6.485 | 1.645 | 4.935 | 0.8941 | 1 | own pull-up, deck ref_zibel_bicmos_x4_own_fast.sp | 0.8941 |
| zibel_bicmos_x4 | mp1x0.8 | fast | 1.32 | 4 | 2435 | 11.12 | 0.179 | 8.335 | 6.363 | 8.335 | 6.485 | 1.315 | 5.261 | 0.8874 | 1 | own pull-up, deck ref_zibel_bicmos_x4_mp1x0p8_fast.sp | 0.8874 |
| zibel_bicmos_x4 | mp1x1.25 | fast | 1.32 | 4 | 2435 | 11.12 | 0.179 | 8.341 | 6.363 | 8.341 | 6.485 | 2.056 | 4.524 | 0.8936 | 1 | own pull-up, deck ref_zibel_bicmos_x4_mp1x1p25_fast.sp | 0.8936 |
| zibel_bicmos_x4 | nx5 | fast | 1.32 | 5 | 2435 | 13.85 | 0.1788 | 10.36 | 7.953 | 10.36 | 8.106 | 1.645 | 4.935 | 0.8821 | 1 | own pull-up, deck ref_zibel_bicmos_x4_nx5_fast.sp | 0.8821 |

## The error

Relative error (predicted - ngspice) / ngspice; the median of its
magnitude and the worst (signed), with the case it comes from.

| predictor | phase | cases | median | worst | worst case |
|---|---|---|---|---|---|
| paper | total | 456 | 74.5% | +546.9% | case065 |
| paper | T1 | 188 | 84.4% | +882.4% | case394 |
| paper | T2 | 324 | 80.0% | +237.8% | case065 |
| paper | T3 | 0 | - | - | - |
| with MP2 | total | 504 | 88.7% | +1447.0% | case466 |
| with MP2 | T1 | 184 | 83.3% | -91.9% | case230 |
| with MP2 | T2 | 213 | 77.9% | +888.8% | case466 |
| with MP2 | T3 | 0 | - | - | - |

Q2 turns on (its base-emitter voltage reaches V_D) before the output's threshold in 0 of the 504 cases in ngspice, in 0 by the paper's predictor and in 0 with MP2; T3 has an error only where both say it does.

The output never reaches its threshold (the PMOS's mean current over T2 is 0: b1 would have to pass VDD throughout) in 48 of the 504 cases by the paper's predictor and in 0 with MP2; those cases have no error of the delay, T2 or T3 ("-" in cases.tsv).

High injection (a base current above Ik/beta0) switched on in 120 cases of the paper's predictor and in 90 with MP2.

## Where and why the predictor misses

The median signed error of the pull-up delay by load and by input
transition (all other parameters pooled):

| load pF | cases | paper | with MP2 |
|---|---|---|---|
| 0.001 | 72 | -75.7% | -96.2% |
| 0.00316 | 72 | -72.1% | -94.9% |
| 0.01 | 72 | -44.2% | -92.2% |
| 0.0316 | 72 | -48.6% | -81.3% |
| 0.1 | 72 | -70.7% | -75.9% |
| 0.316 | 72 | -77.1% | -76.2% |
| 1.0 | 72 | -80.3% | -81.0% |

| input transition ns | cases | paper | with MP2 |
|---|---|---|---|
| 0.0186 | 168 | -27.2% | -68.1% |
| 0.3294 | 168 | -73.0% | -87.1% |
| 2.5074 | 168 | -88.0% | -94.5% |

How far Q1 alone can lift the output: with b1 at most at VDD, Q1's emitter
stays near VDD - V_D, which the table compares with the output's threshold.

| buffer | size | corner | VDD - V_D V | output threshold V |
|---|---|---|---|---|
| zibel_bicmos_x1 | own | typ | 0.379 | 0.6 |
| zibel_bicmos_x1 | mp1x0.8 | typ | 0.386 | 0.6 |
| zibel_bicmos_x1 | mp1x1.25 | typ | 0.371 | 0.6 |
| zibel_bicmos_x1 | nx2 | typ | 0.407 | 0.6 |
| zibel_bicmos_x4 | own | typ | 0.377 | 0.6 |
| zibel_bicmos_x4 | mp1x0.8 | typ | 0.385 | 0.6 |
| zibel_bicmos_x4 | mp1x1.25 | typ | 0.369 | 0.6 |
| zibel_bicmos_x4 | nx5 | typ | 0.386 | 0.6 |
| zibel_bicmos_x1 | own | slow | 0.367 | 0.54 |
| zibel_bicmos_x1 | mp1x0.8 | slow | 0.376 | 0.54 |
| zibel_bicmos_x1 | mp1x1.25 | slow | 0.355 | 0.54 |
| zibel_bicmos_x1 | nx2 | slow | 0.404 | 0.54 |
| zibel_bicmos_x4 | own | slow | 0.364 | 0.54 |
| zibel_bicmos_x4 | mp1x0.8 | slow | 0.374 | 0.54 |
| zibel_bicmos_x4 | mp1x1.25 | slow | 0.355 | 0.54 |
| zibel_bicmos_x4 | nx5 | slow | 0.375 | 0.54 |
| zibel_bicmos_x1 | own | fast | 0.433 | 0.66 |
| zibel_bicmos_x1 | mp1x0.8 | fast | 0.438 | 0.66 |
| zibel_bicmos_x1 | mp1x1.25 | fast | 0.428 | 0.66 |
| zibel_bicmos_x1 | nx2 | fast | 0.455 | 0.66 |
| zibel_bicmos_x4 | own | fast | 0.426 | 0.66 |
| zibel_bicmos_x4 | mp1x0.8 | fast | 0.433 | 0.66 |
| zibel_bicmos_x4 | mp1x1.25 | fast | 0.426 | 0.66 |
| zibel_bicmos_x4 | nx5 | fast | 0.438 | 0.66 |

What the predictor leaves out, each a reason for a miss that the tables
above locate:
- Where VDD - V_D lies below the output's threshold, Q1 cannot bring the
  output to it: the PMOS stops driving b1 at VDD.  The paper's predictor
  still reaches the threshold because it holds each phase's averaged
  current; in the buffer, MP2 (and, at small loads, MP2 alone) carries the
  rest of the charge.  The variant with MP2 adds that current.
- The input is a ramp, not the paper's step: the PMOS turns on before the
  input's threshold and reaches its full drive after it, so the error
  moves with the input transition.
- Equation (1) counts C_BE1 and C_BC1 on Q1's base; the node b1 of the
  project's buffers also carries the drains of MP1 and MN1 and the gate of
  MN3, which the predictor does not count.
- The output's capacitance C_TU of equation (1) is C_L with C_BC2 in
  series with C_BE2; the output node of the project's buffers also carries
  the drains of MP2, MN4 and MN2, Q1's emitter and Q2's collector with its
  junction to the substrate, which count most at the smallest loads.
- Q1's base-emitter voltage is held at V_D through T2 and T3 and its
  current gain at beta0 (or beta_eff): the emitter and base resistances of
  the npn13G2 table are not in the paper's equations.
- The PMOS current of each phase is one averaged value and the
  capacitances are averaged over their swings, where ngspice follows each
  of them along the edge.
- The paper's circuit lets Q2's base float and rise with the output
  through C_BC2; in the project's buffers MN3 (gate on b1) holds Q2's base
  down in the pull-up, so the paper's turn-on of Q2 comes later, if at all.

## Pictures

- plots/errors_total.png
- plots/errors_phases.png
