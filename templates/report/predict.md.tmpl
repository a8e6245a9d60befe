# Pull-up predictor against ngspice at @CORNER@ (set @SET@)

Made by `@COMMAND@` (the whole set: `bin/zibel predict -set all`); every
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
(@VTH_PCT@ % of the supply, the kit header's), as the delay ngspice
measures.  "with MP2" is the variant that adds, in every phase, the current
of the PMOS the project's buffers put from VDD to the output for a full
swing (MP2), its DC curve's mean over the output's swing to the threshold.

Cases (@NCASES@): buffers @BUFFERS@; corners @CORNERS@; loads @LOADS@ pF;
input transitions @SLEWS@ ns (points of the kit's index of
sg13g2_inv_4 at each corner); sizes @SIZES@ (own: the cell file's; mp1xF:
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
@INPUT_ROWS@

## The error

Relative error (predicted - ngspice) / ngspice; the median of its
magnitude and the worst (signed), with the case it comes from.

| predictor | phase | cases | median | worst | worst case |
|---|---|---|---|---|---|
@ERROR_ROWS@

@Q2@

@UNREACHED@

@HIGH@

## Where and why the predictor misses

The median signed error of the pull-up delay by load and by input
transition (all other parameters pooled):

| load pF | cases | paper | with MP2 |
|---|---|---|---|
@BYLOAD_ROWS@

| input transition ns | cases | paper | with MP2 |
|---|---|---|---|
@BYSLEW_ROWS@

How far Q1 alone can lift the output: with b1 at most at VDD, Q1's emitter
stays near VDD - V_D, which the table compares with the output's threshold.

| buffer | size | corner | VDD - V_D V | output threshold V |
|---|---|---|---|---|
@REACH_ROWS@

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

@PICTURES@
