# Zibel

Zibel characterises standard cells of the IHP SG13G2 open process kit
(ihp-sg13g2) with ngspice and writes Liberty models of them: effort fits
d = τ(g·h + p) per arc, NLDM tables built from those fits, and checks of the
written models with OpenSTA and Yosys. It also asks whether the npn13G2 bipolar
transistor buys anything in a digital driver. What it must deliver and the
limits it is judged by are set out in the Zibel specification; a copy is in
`docs/`.

Every number that Zibel writes or reports comes from its own ngspice runs. Only
the header of the kit's shipped Liberty (thresholds, units, operating
conditions) is carried over (Zibel specification, section 2.1). A run or
`.measure` that fails is an error that names its deck, never a default value.

## Commands

On a fresh machine of this project's kind, each of these does all of its set-up
itself. The machine's environment may set `PDK` to another kit (this kind's
image sets `sky130A`); Zibel refuses any `PDK` but `ihp-sg13g2` (or unset),
so the commands set it:

| job | command | wall time measured here |
|---|---|---|
| main job | `bash .ci/setup && PDK=ihp-sg13g2 bin/zibel run` | 3 min 52 s on 8 cores; 7 min 0 s on 2 cores (`taskset -c 0,1`, while a CI run used the other six) |
| tests | `bash .ci/setup && PDK=ihp-sg13g2 tclsh tests/all.tcl` | 40 min 49 s on 6 cores (`taskset -c 2-7`, the CI run below; the planted faults take the most) |
| what CI runs | `bash .ci/run` | 40 min 54 s on 6 cores (2454 s; `taskset -c 2-7` on a clean clone with an empty HOME) |

`.ci/setup` (also run by `.ci/run`) installs Debian packages with `apt-get`:
it needs root, or `sudo` for a user who has it; nothing else needs root.
It installs tcl, gnuplot-nox, patch, git, coreutils, diffutils and
findutils. ngspice, OpenSTA (`sta`), Yosys, Magic and the kit under
`$PDK_ROOT/ihp-sg13g2` come with the machine image; `.ci/run` checks that
they are there and prints their versions. The times are of revision
b817671 on this project's kind of machine (8 cores, 24 GiB); the tests and
CI were not timed on 2 cores at that revision (the last 2-core CI run, at
58d569a, before this revision's tests of whole results, the command line
and the new Liberty entries, took 2757 s). `tests/all.tcl` prints each
file's wall time.

`bin/zibel help` describes every subcommand and option, `bin/zibel JOB -help`
one subcommand (help runs nothing and writes nothing). In short:

- `bin/zibel run` characterises the cells at the typ corner (the spine of
  three kit cells and the project's two BiCMOS buffers), writes their
  Liberty files under `out/typ/` and a short report, `out/typ/report.md`,
  makes the npn13G2 look-up tables at typ, slow and fast
  (`out/CORNER/hbt/npn13G2.tsv`, with `report.md` and pictures beside it),
  and measures the buffers' own figures beside the kit's drivers
  (`out/typ/bicmos/report.md`, `figures.dict`, pictures), then runs the
  sample of the pull-up predictor's cases and of the supply sweep
  (`out/typ/predictor/`, `out/typ/supply/`; see below).
- `bin/zibel predict ?-set sample|all?` runs the pull-up predictor against
  ngspice and the supply sweep alone, on the buffers' figures and the
  npn13G2 tables in place: `-set all` runs every case (the figures of the
  section below come from it), `sample` (the default) the fixed sample
  that `bin/zibel run` and CI run.
- `bin/zibel cells ?-cells {...}?` does the cells alone: all of them, or any
  subset (sg13g2_inv_1, whose effort lines give tau, is added when the list
  lacks it, and the job says so). The checks that need cells outside the
  subset (the timed path of `sta/chain4.v`, Yosys's mapping of
  `synth/small.v`, which needs three kinds of cell, and OpenSTA's
  report_power on the path) are rows "not run" that do not fail the job and
  stand on the list of unmet figures of those results. The planted faults
  of the kit cells run on the three kit cells.
- `bin/zibel char` characterises and writes the Liberty files only (any
  subset, as cells); `bin/zibel check` runs the sign-off again on the files
  written; `bin/zibel hbt ?-corner C?` makes the npn13G2 tables alone (all
  three corners unless one is named); `bin/zibel bicmos` the buffers'
  figures and their sign-off alone; `bin/zibel bench` (after a run) prints
  runs and wall time per cell beside a brute-force sweep, and their ratios.
  All take `-corner` (a job refuses a corner of the table it has not built
  yet: only typ, and for hbt typ, slow and fast) and `-out` (default
  `out/`).
- `bin/zibel unmet` prints the list of unmet figures (Zibel specification,
  section 4.7) of the results in `-out`, after the jobs that made them.
- `bin/zibel spec` refreshes the copy of the specification in `docs/`.
- `tclsh tests/all.tcl` runs every `tests/*.test` file, each in a tclsh of its
  own, and ends with the line `N passed, N failed`; a glob picks a subset
  (`tclsh tests/all.tcl kit*`). A skipped test counts as failed. The tests
  that need the main job's results run it once per test run into a folder
  of their own (`ZIBEL_TEST_OUT`, by default one under `/tmp` that is
  removed at the end), never into `out/`: one more test, counted with the
  rest, compares `out/` and the work tree before and after, byte for byte.
  The tests read the project's copy of the Zibel specification,
  `docs/SPECIFICATION.md`; `.ci/run` first checks that this copy equals
  `../shared/SPECIFICATION.md` and fails when that file is missing or
  differs.
- `.ci/run` prints its wall time and cores against the specification's
  ci_minutes and fails when over, then the list of unmet figures of the
  results its test run made.

Every error caused by the environment or the user (an unknown subcommand,
option, corner or cell, a corner not built yet, `PDK` set to another kit,
`PDK_ROOT` unset, a tool not on `PATH`, an `-out` that is empty, a file, or
cannot be made or written, a broken pipe) is one line on standard error that
names the value or file, with exit status 2 for a usage error and 1 for the
rest (141, silently, for a closed pipe); never a Tcl stack trace
(`ZIBEL_DEBUG=1` prints one for an internal error). `tests/cli.test` runs
each case.

## Whole results or none

A job writes into a stage, `OUT/.stage-PID`, laid out as `OUT`, and moves
the parts it built into place only when every step passed: the cells
(everything in `OUT/CORNER/` but the rest), `hbt/`, `bicmos/` and the
bench. Each corner folder is replaced by one rename, carrying over the
parts that the job did not build; `OUT/CORNER/stamp.txt` names the job
(Zibel's revision, the date, the command) that made each part in place. A
job that fails, on an error or on a gate, leaves the results in place
byte for byte as they were, moves its own files (decks, logs, its report)
to `OUT/failed`, and says so in one line naming both; an error names the
deck as it lies in `OUT/failed`. A killed or interrupted job leaves its
stage behind; the next job on the same `OUT` reports it and removes it,
and `bin/zibel unmet` notes it. One job at a time writes an `OUT`
(`OUT/.lock` holds its process id). So a report in place never speaks for
a run that did not end. `tests/stage.test` kills a job part-way, fails one
part-way (a stand-in for ngspice refuses one cell's decks) and runs a subset
into a fresh folder.

## What a run shows

`bin/zibel run` prints every figure of the sign-off with its limit and
verdict, one line per stage of the timed path
(`path STAGE CELL ARC EDGE: sta X ns, ngspice Y ns, error Z %, limit L %`)
and each input pin's capacitance beside the kit's figure (a figure, not a
gate), and writes `out/typ/report.md`: tau, the logical effort g and
parasitic delay p of every arc and edge, the fit residuals, every check row,
and gnuplot pictures of the fits under `out/typ/plots/`. For the npn13G2 it
prints, per corner, the rows written and not extracted and every proof row
with its value against its allowance, closing with
`npn13G2 proofs at CORNER: N passed, N failed`, and writes
`out/CORNER/hbt/report.md` (the table, each fit's window and residual, the
knee on both axes, the proofs) with four pictures per Nx under
`out/CORNER/hbt/plots/`: the Gummel plot with the fitted lines and the knee,
self-heating off and on; beta against Ic; C_BE and C_BC against bias with
the fitted laws; fT against Ic with the tauf line. For the BiCMOS buffers it
prints V_D and f0 of each, the loads at which each is faster than
sg13g2_buf_16 and sg13g2_inv_4 per output edge, and every row of their
sign-off, closing with `BiCMOS figures at CORNER: N passed, N failed`.

Pin capacitance is, per edge, the charge the pin takes while it crosses from
one slew threshold to the other, over the voltage between them, on a ramp of
the fastest input transition of the kit's index with a sixtieth of its
largest load on the output: the load that a driver sees during its own
edge. (The charge of a full swing, used before, counts Miller charge that
comes after the driver's edge; with it the stages of the timed path were off
by +13 to +25 %.) Stages of the path driven by another cell's real output
take the specification's class bound (twice path_worst_rel), because a real
edge approaches its rail more slowly than a linear ramp of the same
transition and NLDM tables carry only the transition; each run measures that
reason by driving the chain from such a stage on with a linear ramp of the
real transition, and judges OpenSTA against that run at path_worst_rel. `bin/zibel bench`
(after a run) prints the ngspice runs and wall time per cell beside a
brute-force sweep of sg13g2_inv_1 on the kit's 7 x 7 grid, and how each
table fares at the unseen points.

Copies from one run, with the command that made them, are in
`docs/reports/` (`spine_typ.md`, `bench_typ.md`, three pictures;
`hbt_typ.md`, the npn13G2 report at typ cut to Nx = 1 and 4, with two
pictures; `bicmos_typ.md`, the BiCMOS buffers beside the kit's drivers, with
three pictures; `predictor_typ.md` and `supply_typ.md`, the pull-up
predictor's error and the supply sweep made by `bin/zibel predict -set
all` after `bin/zibel run`, with their four pictures) and written Liberty files in
`docs/liberty/`. They are samples of a run, not figures that a later run
must repeat.

## The npn13G2 look-up tables

Zibel specification, section 3.1, after "The Electrical Properties of
Self-Aligned High Speed Bipolar Transistor", section IV.1. Made at the three
corners that load an HBT section of their own (typ: hbt_typ, 25 °C; slow:
hbt_wcs, 125 °C; fast: hbt_bcs, -40 °C), for the emitter multiplier Nx = 1
to 10, one npn13G2 per deck, self-heating off (`selft=0`) for the fits. One
tab-separated file per corner, `out/CORNER/hbt/npn13G2.tsv`, header
`Nx Is_A n Ik_A beta0 C2 Ne Re_ohm Rc_ohm Cje0_F Vje_V Mje Cjc0_F Vjc_V Mjc
tauf_s`, one row per Nx; `zibel::hbt lookup CORNER NX NAME ?OUT?` reads one
figure back. Decks: `templates/hbt_*.sp.tmpl`; fits: `lib/zibel/hbt/fits.tcl`,
plain Tcl on the project's least squares (`zibel::fit`).

- **Sweeps.** Gummel at Vcb = 0 (selft 0 for the fits, selft 1 drawn beside
  it), open collector (Re), saturation at four base currents (Rc), AC runs of
  the E-B and C-B capacitance against bias, and |h21| against frequency at
  thirteen collector currents over three decades below the rated current
  (fT). The rated current is the model's valid range as the kit's model file
  states it (3 mA per unit of Nx). A run that falls back to a transient
  operating point, prints a singular matrix that gmin stepping does not then
  solve, or leaves a sweep with a jump, is a failed run that names its deck.
- **Is and n**: a line through ln Ic against Vbe over the ideal window, the
  longest run of points around the least local ideality whose local
  ideality is within 0.5 % of it (currents below 1e-7 of the rated current
  left out: their slopes are numerical noise).
- **Re**: the slope of the collector voltage against the emitter current in
  the open-collector sweep, from half the rated current to it. The emitter
  current is measured, not taken as the base current: the forward-biased
  base-collector junction drives the parasitic substrate transistor, and
  about a fifth of the base current leaves by the substrate at Nx = 1 (taken
  as the base current, Re came out 24.4 ohm instead of 28.8 ohm at typ,
  Nx = 1, and the knee fit missed by 7 %).
- **Rc**: the slope of Vce − Re·Ie against Ic at base currents of 1/32, 1/16,
  1/8 and 1/4 of the rated current (the collector current swept to half the
  rated current, so the forced gain stays at 16 or less: deep saturation),
  extrapolated in 1/Ib to 1/Ib = 0. The saturated junctions add a
  resistance-like term that falls as 1/Ib (at typ, Nx = 1: 62.5, 59.1, 56.8
  and 55.2 ohm at the four base currents, 54.6 ohm extrapolated).
- **Ik**: the knee model Ic = Is·e^x / qb, qb = (1 + sqrt(1 + 4·Is·e^x/Ik))/2,
  x = (Vbe − Re·Ie)/(n·Vt), has the ideal line (the paper's equation 2) and
  the high-injection line ln Ic = ½ ln(Is·Ik) + x/2 (equation 5, with the
  ideality n) as its asymptotes, which cross at Ic = Ik. Ik is fitted by
  least squares in ln Ic on the internal axis, over the points above the
  ideal window up to the rated current. The same fit on the external Vbe
  (Re = 0) is reported beside it: at typ, Nx = 1, 0.22 mA against 2.7 mA,
  because Re·Ie is 78 mV (3 thermal voltages) at the knee and a line of half
  the ideal slope through points pushed 78 mV to the right meets the ideal
  line an order of magnitude lower. A row is not written (it stands on the
  list of unmet figures with its reason) when the sweep shows no knee inside
  the rated current: the local ideality on Vbe − Re·Ie must reach 1.3 n by
  then (in the knee model it does so at Ic = 0.43 Ik). This is judged on the
  sweep, not on the fitted Ik.
- **beta0, C2, Ne**: Ib = Is/beta0·(e^(Vbe/(n·Vt)) − 1) + C2·Is·(e^(Vbe/(Ne·Vt))
  − 1) (equations 8 and 9) by least squares in relative error over the
  Gummel points up to the top of the ideal window with Ib of at least 100·Nx
  times the sweep's abstol; Ne by golden-section search, the two amplitudes
  linear. The worst residual is in the report (6 % at typ: the model's ideal
  base current has an ideality of its own).
- **Cje(V), Cjc(V)**: C0/(1 − V/Vj)^m by least squares in ln C, over V_BE from
  −1.0 to 0.5 V and V_BC from −1.6 to 0.2 V (above these, at 125 °C, the
  stored charge of the forward-biased junction adds to the AC capacitance
  and the sweep bends: a jump that the run checks catch).
- **tauf**: fT is f·|h21| where |h21| falls through 8 (the single-pole slope
  there is −0.99 to −1.00); 1/(2π fT) against 1/Ic is a line over the
  currents below the one of the greatest fT, fitted in relative error
  (unweighted, the low currents alone set the intercept: 0.289 ps instead
  of 0.243 ps at typ, Nx = 1), whose intercept is tauf + C_BC·(Re + Rc);
  tauf is the intercept less C_BC·(Re + Rc) with C_BC from the fitted law at
  the runs' base-collector voltage (V_CE = 1.2 V).

The table's laws are meant over these ranges, and the sign-off judges them
there: Ic from the least Vbe of the model's valid range (0.65 V, as the
kit's model file states it) up to the rated current; Ib where Ib is at least
100 fA·Nx and Ic at most 10 µA·Nx; C_BE from −1.0 to 0.5 V, C_BC from −1.6
to 0.2 V. (Below 0.65 V at 125 °C about 0.085 nA leaks from collector to
substrate at Nx = 1, which no column holds: the law misses Ic by 6.5 % at
1 nA there.)

The sign-off of the tables (`lib/zibel/check/hbt/`, package
`zibel::hbtcheck`, decks `templates/check/hbt_*.sp.tmpl`) shares no code
with the extraction (see below). Its proofs, one row per corner, Nx and
proof, each failing the job when missed:

| proof | how the sign-off measures | limit |
|---|---|---|
| ic-repredict | Ic solved from Is, n, Ik, Re and beta0 (bisection on ln Ic) against a Gummel sweep of its own at Vbe values on no 5 mV grid | ic_repredict_rel |
| cap-be, cap-bc | the laws against AC runs of its own at biases off the fit's 0.1 V grid | cap_rel, cap_abs |
| beta-c2-ne | Ib from beta0, C2 and Ne against the same Gummel sweep | 25 % |
| re | Re from the fall of Ib below its ideal line at high current | 10 % |
| rc | Rc from an open-emitter flyback (slope of the emitter voltage against the collector current) | 20 % |
| tauf | the charge stored per unit of collector current, from the phase of the current gain at 1 MHz | 10 % |

The last four tolerances were set from the agreement measured at typ, slow
and fast for Nx = 1, 4 and 10 before the proofs gated anything (tauf's was
tightened from 30 % to 10 % once the extraction fitted its fT line in
relative error); each catches a figure off by a factor of 2 either way
(their reasons and the measured spread are in the header of
`lib/zibel/check/hbt/judge.tcl`). Halving C2 at slow is
caught only just (1.03 of the tolerance): at 125 °C the non-ideal base
current is a small part of Ib above 0.25 V. Planted fault F6 (log10 in the
knee fit) is caught by the Ic re-prediction at every corner and Nx.

## The BiCMOS buffers

`cells/zibel_bicmos_x1.spice` and `cells/zibel_bicmos_x4.spice` are the
project's own inverting BiCMOS buffers (Y = !A; Zibel specification, section
3.2). Each is the buffer of Fig. 1 of "Analytical Delay-Time Modeling of
BiCMOS Buffers" (MP1 drives Q1's base, MN2 drives Q2's base from the output,
MN1 and MN3 empty the bases) plus a PMOS and an NMOS from the output to the
rails, gated by the input: without them the output stops near 0.28 V and
0.83 V at 1.2 V. Both npn13G2 substrates are on VSS. The header of each file
states the sizes and why: x1 holds the input gate width of sg13g2_inv_4
(7.44 um) and splits it by a sizing sweep at its reference load of 0.3 pF
(the MP1 share, MN2's width, Nx); x4 is x1 with every width and Nx times
four, and at 1.2 pF its delays are within 2 % of x1's at 0.3 pF.

They are characterised through the same path as the kit cells (pin
capacitance, both edges of their one arc, the effort line per edge with tau
from sg13g2_inv_1, tables over the index range of sg13g2_buf_8, one Liberty
file each with pg_pin, related_pin, timing_sense and function) and judged by
the same sign-off, which also maps `synth/small.v` with a library holding
them and the spine. One effort line does not cover their range: on x1's
rising output it misses by +64 % at 1 fF and -20 % at 0.1 pF (the report of
`bin/zibel run` lists the miss per load); the tables follow the data through
the spline above and meet the unseen-point limits without a class bound
(worst 0.36 of the allowance at typ, `bin/zibel cells`). Neither has a
layout yet, so their Liberty cells carry no area (on the list of unmet
figures); Yosys's abc then takes them as cells of no area.

`bin/zibel bicmos` measures V_D and f0 as section 3.2 defines them, the
static levels and each transistor's idle current, the sizing sweep, and
delay and output transition against load (1 fF to 1 pF) and against h for
both buffers beside sg13g2_inv_4, sg13g2_buf_8 and sg13g2_buf_16 under one
stimulus (a 0.05 ns ramp), the loads where each buffer beats buf_16 and
inv_4, and the share of the load charge that Q1 and Q2 carry. Its sign-off
re-measures those figures with decks of its own. At typ
(`docs/reports/bicmos_typ.md`, made by `bin/zibel bicmos -corner typ`):
V_D is 0.821 V (x1) and 0.823 V (x4); f0 is 1 to within 1e-7, because MN1 and
MN4 hold Q1's base and the output at VSS while the input is high; Q1
carries about 40 % of the pull-up charge at the reference loads and Q2
hardly conducts at 1.2 V (its base stays below about 0.5 V). The
comparisons with the kit's drivers are made under an ideal ramp into each
cell, which costs a cell of larger input capacitance nothing: they are
labelled so and answer nothing alone (Zibel specification, section 3.6,
asks for a real driving stage and equal input capacitance; not built yet,
on the list of unmet figures). Under that ramp x1 is faster than
sg13g2_buf_16 only below 39 fF (rising output) and 81 fF (falling), and x4
at every load from 1 fF to 1 pF, with 2.7 times buf_16's input
capacitance; at equal electrical effort sg13g2_buf_16 is faster above
h = 4.4 to 10.6, and sg13g2_inv_4, of the same input width as x1, is faster
than x1 on the falling output at every load and on the rising output below
161 fF. The sign-off confirms each reported crossing by runs at
1/(1 + crossover_rel) and 1 + crossover_rel times its load.

## The pull-up predictor and the supply where T3 vanishes

`bin/zibel predict ?-set sample|all?` (after `bin/zibel run`, whose
buffers' V_D and f0 and npn13G2 tables it reads; `bin/zibel run` runs the
sample) codes the pull-up decomposition of "Analytical Delay-Time Modeling
of BiCMOS Buffers" (sections II to IV) as a predictor (`zibel::predict`,
`lib/zibel/predict/`): the Q1 dead time T1 (equation 1), T2 and T3 (the
node equations 2 with Q2 off, then on; equations 4 to 8), and for high
injection beta_eff = sqrt(beta0·Ik/IB) whenever IB > Ik/beta0 (equation 9,
averaged as section IV does). Every input comes from the project's own
runs: beta0, Ik, tauf and the junction laws from the npn13G2 table at the
buffer's Nx (each capacitance averaged over its junction's swing), the DC
curve of the buffer's own PMOS, V_D and f0 as measured on the buffer; the
paper's figures are never used. A variant adds the current of the PMOS
that the project's buffers add for a full swing (MP2). Against ngspice it
runs cases that are not the characterisation's (both buffers, typ, slow
and fast, loads 1 fF to 1 pF, input transitions across the kit's index,
sizes around the chosen ones): per case the predicted and simulated
pull-up delay and each phase's own check where ngspice measures it (T1
until Q1's collector current reaches 10 % of its peak), written to
`out/typ/predictor/` (cases.tsv, report.md, histograms of the error
overall and per phase). It is not a pass mark, and it misses far: in
`bin/zibel predict -set all` (504 cases, after `bin/zibel run` of this
revision) the median |error| of the total is 74.5 % for the paper's
predictor (worst +547 %; 48 cases where it never reaches the threshold)
and 88.7 % with MP2 (worst +1447 %), of T1 84.4 % and of T2 80.0 %; T3 has
no case, because Q2 never turns on before the output's threshold. The report says
where and why (Q1 alone cannot bring the output to 50 % quickly at 1.2 V,
where VDD - V_D is about 0.38 V; the input is a ramp, not the paper's
step; capacitances the paper does not count).

The same job sweeps the supply at the typ row (mos_tt, hbt_typ, 25 °C)
from 0.9 V to 1.65 V (the kit's models rate the lv MOS to 1.5 V, the
npn13G2 to 1.6 V) over the loads of each buffer's index and finds the
greatest swept supply at which Q2 does not turn on (Zibel specification,
section 3.6: its Vbe never reaches V_D, measured again at each supply),
from ngspice and from the predictor (`zibel::supply`, `out/typ/supply/`).
Neither buffer turns Q2 on anywhere in the sweep: its peak Vbe2 is 0.41 V
(x1) and 0.43 V (x4) at 1.65 V and 1 fF, against a V_D of 0.73 to 0.87 V
(`bin/zibel predict -set all`: 16 supplies, 7 loads of each buffer's
index); T3 vanishes at every supply swept.

## The eight-stage chain, SPEF and SDF (in no gate yet)

`zibel::check chain8 OUT FACTS` (`lib/zibel/check/path/chain8.tcl`, with
`spef.tcl` and `sdf.tcl`) is the sign-off of section 4.3's eight-stage
chain, `sta/chain8.v`: sg13g2_inv_1, zibel_bicmos_x1, sg13g2_nand2_2,
zibel_bicmos_x4, a 300 µm wire of section 4.6's figures (written as a SPEF
file and put into ngspice as the same ten R and eleven C), sg13g2_buf_8,
zibel_bicmos_x1, sg13g2_inv_1, sg13g2_buf_8; OpenSTA's path and
report_dcalc per stage against ngspice of the transistor netlists, rise
and fall, with and without the wire, and the SDF that OpenSTA writes read
back with every cell arc's annotated delay equal to report_dcalc's.
`tests/path8.test` runs it on the main job's results and plants its
gates, readers and missing inputs. It is in no job's gate, because the
chain misses path_worst_rel at typ (after `bin/zibel run`, `tclsh` with
`lib/` on `auto_path`: `package require zibel; zibel::check chain8 out
[zibel::ref facts typ]`): the whole path is -10.9 % on a rising input
(-9.5 % falling) and 11 of its 32 stage rows miss, in the stages that
drive a buffer's input and those they drive. The buffers' input pin
capacitance, measured with the fastest input ramp while the output hardly
moves, leaves out the coupling of the output's swing back onto the input
through the full-swing devices, which a real driving stage sees; a single
NLDM pin capacitance cannot give both the driver's delay and its output
transition there. The chain and its SPEF stand on the list of unmet
figures until the buffers' input model is fixed.

## How the models are made and judged

Two paths that share no code, deck or result: the characterisation makes the
models, the sign-off judges the files it wrote.

- **Characterisation** (`lib/zibel/` but `check/`, templates `templates/`;
  the npn13G2 tables in `zibel::hbt`, see above):
  corners from `zibel::spec`, kit files from `zibel::kit`, decks rendered by
  `zibel::deck` and run by `zibel::run`, the kit's netlist read by
  `zibel::netlist`, thresholds and the kit's index read from the kit's
  Liberty by `zibel::liberty`, pin capacitance and arc sweeps in `zibel::char`.
  Each arc is swept over a grid of input transition and load within the
  kit's index range for the cell (7 x 7 for a kit cell; 9 x 11, geometric
  over both whole ranges, for the BiCMOS buffers, whose delay bends where
  Q1 takes over); the effort line d = tau (g h + p) is fitted at the fastest
  input transition, and each table (delays and output transitions) is the
  effort line plus an input-slope term, fitted over the sweep, plus a
  natural cubic spline through that fit's residuals at the swept points, so
  that the model passes through every swept point and bends between them as
  the data bend. The written index starts from the kit's and gets points
  where bilinear look-up would miss the model by more than a quarter of the
  unseen-point allowance; tables therefore hold 11 to 21 values an axis.
  Each file also carries what OpenROAD relies on beyond the tables (Zibel
  specification, section 3.7): `max_capacitance` and `max_transition` on
  every output pin and `max_transition` on every input pin, each the least,
  over the pin's tables, of each table's greatest index (so that no table is
  extrapolated within the limit), and `default_max_transition`, the least
  over the file's cells; `cell_leakage_power` and one `leakage_power` group
  per input state with its `when`, in the kit header's `leakage_power_unit`.
  The leakage of a state is the DC power drawn from the VDD pin,
  V(VDD)·I(VDD), at the operating point of the cell alone at the corner's
  supply and temperature, inputs held at the state's rails, outputs
  unloaded (`templates/leakage.sp.tmpl`; `gmin` 1e-18 and `abstol` 1e-15,
  as its header says why: at ngspice's default `gmin` the solver's own
  conductances add to the BiCMOS buffers' leakage); `cell_leakage_power` is the mean over the
  states, as the kit's own. A comment at the top of each file names Zibel,
  its revision, the date, the corner and the command that wrote it. Its
  results are the Liberty files, `out/CORNER/effort.txt` (g, p and tau of
  every arc and edge), `out/CORNER/cells.txt` (the cells characterised) and
  the extracted netlists in `out/CORNER/netlists/`.
- **Sign-off** (`lib/zibel/check/`, templates `templates/check/`):
  reads only those files and the kit's netlists. Its corner rows and limits
  come from the text of `docs/SPECIFICATION.md` (`zibel::ref`), its thresholds
  from the kit Liberty's header read line by line (`zibel::ref`), its Liberty
  reader is its own (`zibel::libread`), its decks and runner are its own
  (`zibel::sim`, a PULSE input and the thresholds it read itself), and it
  measures pin capacitance itself (its own transient deck of the same
  definition). OpenSTA (`zibel::sta`) and
  Yosys (`zibel::yosys`) belong to it, and so do the proofs of the npn13G2
  tables (`zibel::hbtcheck`: its own table reader, decks and formulas; the
  kit's rated current and valid Vbe read from the model file's header by
  `zibel::ref`), and so does the judge of the BiCMOS figures
  (`zibel::bicmoscheck`: its own decks of V_D, f0, the static levels, the
  delays against load, the crossings with the kit's drivers and Q1's share
  of the charge). The sign-off finds the project's own cells by their
  netlists under `cells/` and judges them on those files; the kit median
  is judged for the kit's cells alone, which are the ones with shipped
  tables. A test checks that no sign-off file names a
  characterisation package; the planted faults F4, F5, F6, F8 and F9 sit in
  the characterisation only and are caught.
- Sign-off checks, each failing CI on a miss: OpenSTA reads every file with
  every log line understood; Yosys maps `synth/small.v` with `abc -liberty`
  on the one-library file of the plain view (ABC refuses one-cell libraries
  and the installed Yosys fails to merge several files); kit median against
  the kit's shipped tables at the kit's grid points, looked up by OpenSTA;
  20 unseen points per arc and edge, off every written index, simulated
  directly and read back as OpenSTA interpolates the written table; every
  entry of every written table against a direct run at its own index point
  (unseen-point limits), so one entry off by a factor anywhere fails; each
  library file's cells equal to the cell files; the four-stage path of
  `sta/chain4.v` against ngspice, the whole path and each stage's delay and
  output transition (path_worst_rel); capacitance, timing_sense, function and
  the effort numbers against the sign-off's own runs. The entries beyond the
  tables (`zibel::rulecheck`, its own operating-point deck
  `templates/check/leakage.sp.tmpl`): each state's leakage against the
  sign-off's own operating point (1 % of the value: a swap of the largest
  and the smallest state of sg13g2_inv_1 at typ is an error of 25 %, a
  factor of 2 one of 50 %; its states in `out/typ/checks.txt` of
  `bin/zibel run`), `cell_leakage_power` against the mean of its own states;
  each limit against the least of its tables' greatest index, and a direct
  run of each arc at its limits against the tables' corner entries
  (unseen-point limits); the stamp; and OpenSTA's `report_power` on the
  path of `sta/chain4.v`, its input held at 0 and then at 1
  (`set_case_analysis`), against the written leakage of the state of each
  instance and against the sum of the sign-off's own operating points,
  within 1 %. A check that judged nothing fails with a row that says so.
- The sign-off judges and the writer writes: the cells' Liberty files are
  first written as drafts (`OUT/CORNER/draft/`), the unseen-point and grid
  checks judge the drafts, and only then are the files written, once. An
  arc that misses the unseen-point or grid limits is left out of the
  written file and stands on the list of unmet figures with its error (its
  rows kept as evidence, the files as written judged again); a cell and
  view whose arcs were all left out fails the run. `tests/jobs.test` checks
  that order with stand-ins for the runs.

## Layout

The map of the repository: where a library engineer finds each part.
`lib/zibel/pkgIndex.tcl` lists each package with its files.

```
bin/zibel              command line: one subcommand per job
lib/zibel/kit/         the kit and its corners: the specification's tables
                       (spec.tcl: corners, limits, SDC, derates, faults),
                       the kit's files (kit.tcl), the kit Liberty header's
                       thresholds and each cell's index, read once per job
                       (header.tcl), the kit's netlists (netlist.tcl), Magic's
                       extraction (extract.tcl)
lib/zibel/sim/         simulation: deck templates rendered (deck.tcl), run in
                       parallel workers (run.tcl), the one stimulus of the
                       characterisation's decks (stim.tcl)
lib/zibel/cells/       the cell characterisation: logic (cell.tcl), pin
                       capacitance, arc sweeps and leakage (char.tcl), effort
                       fits and table models (effort.tcl, fit.tcl, table.tcl),
                       the cells of a corner, their drafts and files
                       (flow.tcl), the cells' report (report.tcl)
lib/zibel/hbt/         the npn13G2 extraction: corners, sweep decks, checks of
                       a sweep, fits, the table files
lib/zibel/bicmos/      the BiCMOS buffers: the cells, the sizing, the decks,
                       the measurements, the report; waveform arithmetic
                       (wave.tcl, zibel::wave)
lib/zibel/predict/     the pull-up predictor against ngspice (zibel::predict:
                       the model, its inputs, the cases, the report) and the
                       supply sweep where T3 vanishes (supply.tcl,
                       zibel::supply)
lib/zibel/write/       the writers: Liberty (libparse.tcl reads, liberty.tcl
                       writes), every file whole or not at all (file.tcl),
                       gnuplot pictures (plot.tcl)
lib/zibel/jobs/        the jobs: the one job table (table.tcl, zibel::jobs), the
                       command line (cli.tcl), the dispatcher and each job's
                       steps (main.tcl, cells.tcl, hbt.tcl, bicmos.tcl,
                       predict.tcl, rows.tcl: zibel::main), whole results (stage.tcl, stamp.tcl), the
                       benchmark (bench.tcl), the list of unmet figures
                       (unmet.tcl)
lib/zibel/check/       the sign-off, apart from all of the above: its own
                       specification reader (ref.tcl) and decks and runner
                       (sim.tcl), and one folder per part it judges:
  cells/               the cells' files: unseen points and every entry, kit
                       median, effort, function, sense and pin capacitance
  path/                the timed paths against ngspice: sta/chain4.v, and
                       sta/chain8.v with its SPEF and SDF (chain8, in no
                       gate yet)
  readers/             OpenSTA's and Yosys's reading, its Liberty reader
  rules/               leakage, limits, the stamp, report_power
  hbt/                 the npn13G2 tables' proofs
  bicmos/              the BiCMOS buffers' figures
cells/                 the project's own cells (the BiCMOS buffers), one
                       .subckt a file
templates/             the characterisation's templates: SPICE decks
                       (*.sp.tmpl), gnuplot scripts (*.gp.tmpl), Magic's
                       script; fragments/ (blocks that several decks include);
                       report/ (the reports' prose)
templates/check/       the sign-off's deck templates and their fragments/
sta/                   Tcl scripts for OpenSTA
synth/                 Yosys scripts
tests/                 *.test (tcltest), all.tcl, common.tcl (the helpers every
                       test file shares)
tests/cases/           test inputs that the project writes itself
tests/fixtures/        test inputs taken from elsewhere
tests/faults/          planted faults, as patches (Zibel specification, section 4.4)
docs/                  the copy of the Zibel specification, short reports,
                       small Liberty samples
.ci/                   setup (Debian packages) and run (what CI runs)
```

Results of runs go to `out/` (or `-out`), whole or not at all (see "Whole
results or none"), and are never committed.

## The list of unmet figures

`bin/zibel unmet ?-out DIR?` computes the list (`lib/zibel/jobs/unmet.tcl`) from
the specification's deliverables against what the results in `DIR` and the
repository hold: each cell of section 3.4 in each view (plain, extracted)
at each corner of section 1.2 that has no written Liberty file with its
arcs, or that the sign-off has no row of; each arc left out of a written
file, with its measured error; each check "not run" for want of cells; the
entries of section 3.7 that written files lack (leakage, limits, CCS
tables, area of a cell without layout), the transients per arc (measured
from the char results) against 16, the kit's combinational cells written at
typ against all of them; Yosys on each library written; the eight-stage
chain, the SPEF, the predictor, the sweeps of section 3.6, the layouts and
the npn13G2 played back, each judged by a probe of the results or the
repository; the npn13G2 table at each HBT corner and each row not
extracted; the buffers' figures at each corner; each fault of section 4.4
without its patch; and ci_minutes, which holds only for a run on 2 cores
that `.ci/run` reports with `-ci-seconds` and `-ci-cores`. A test compares
the table with the project's copy of the specification, and removes and
adds built items to see their rows come and go (`tests/unmet.test`).
