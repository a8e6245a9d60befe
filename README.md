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
itself:

| job | command |
|---|---|
| main job | `bash .ci/setup && bin/zibel run` |
| tests | `bash .ci/setup && tclsh tests/all.tcl` |
| what CI runs | `bash .ci/run` |

- `bin/zibel run` characterises the spine cells at the typ corner, writes their
  Liberty files under `out/typ/` and a short report, `out/typ/report.md`.
- `tclsh tests/all.tcl` runs every `tests/*.test` file, each in a tclsh of its
  own, and ends with the line `N passed, N failed`; a glob picks a subset
  (`tclsh tests/all.tcl kit*`). A skipped test counts as failed. The tests
  read the project's copy of the Zibel specification, `docs/SPECIFICATION.md`;
  `.ci/run` first checks that this copy equals `../shared/SPECIFICATION.md`
  and fails when that file is missing or differs (`bin/zibel spec` refreshes
  the copy).
- `bin/zibel char` characterises and writes the Liberty files only;
  `bin/zibel check` runs the sign-off on files already written; both take
  `-corner` (only typ is built) and `-out` (default `out/`).
- `bin/zibel bench` (after a run) prints runs and wall time per cell beside a
  brute-force sweep, and their ratios.
- `bin/zibel unmet` prints the list of unmet figures (Zibel specification,
  section 4.7).
- `bin/zibel spec` refreshes the copy of the specification in `docs/`.

`.ci/setup` installs the Debian packages used (tcl, tcllib, gnuplot-nox,
patch, git, coreutils, diffutils, findutils). `.ci/run` prints its wall time
against the specification's ci_minutes and fails when over. ngspice, OpenSTA (`sta`), Yosys, Magic and the kit
under `$PDK_ROOT/ihp-sg13g2` come with the machine image; `.ci/run` checks
that they are there and prints their versions.

## What a run shows

`bin/zibel run` prints every figure of the sign-off with its limit and
verdict, one line per stage of the timed path
(`path STAGE CELL ARC EDGE: sta X ns, ngspice Y ns, error Z %, limit L %`)
and each input pin's capacitance beside the kit's figure (a figure, not a
gate), and writes `out/typ/report.md`: tau, the logical effort g and
parasitic delay p of every arc and edge, the fit residuals, every check row,
and gnuplot pictures of the fits under `out/typ/plots/`.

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
`docs/reports/` (`spine_typ.md`, `bench_typ.md`, three pictures) and a
written Liberty file in `docs/liberty/`. They are samples of a run, not
figures that a later run must repeat.

## How the models are made and judged

Two paths that share no code, deck or result: the characterisation makes the
models, the sign-off judges the files it wrote.

- **Characterisation** (`lib/zibel/*.tcl`, templates `templates/*.tmpl`):
  corners from `zibel::spec`, kit files from `zibel::kit`, decks rendered by
  `zibel::deck` and run by `zibel::run`, the kit's netlist read by
  `zibel::netlist`, thresholds and the kit's index read from the kit's
  Liberty by `zibel::liberty`, pin capacitance and arc sweeps in `zibel::char`.
  Each arc is swept over a 7 x 7 grid of input transition and load within the
  kit's index range for the cell; the effort line d = tau (g h + p) is fitted
  at the fastest input transition, and each table (delays and output
  transitions) is fitted by the effort line plus an input-slope term. The
  written index starts from the kit's and gets points where bilinear look-up
  would miss the model by more than a quarter of the unseen-point allowance;
  tables therefore hold 11 to 20 values an axis. Its results are the Liberty
  files, `out/CORNER/effort.txt` (g, p and tau of every arc and edge) and the
  extracted netlists in `out/CORNER/netlists/`.
- **Sign-off** (`lib/zibel/check/*.tcl`, templates `templates/check/*.tmpl`):
  reads only those files and the kit's netlists. Its corner rows and limits
  come from the text of `docs/SPECIFICATION.md` (`zibel::ref`), its thresholds
  from the kit Liberty's header read line by line (`zibel::ref`), its Liberty
  reader is its own (`zibel::libread`), its decks and runner are its own
  (`zibel::sim`, a PULSE input and the thresholds it read itself), and it
  measures pin capacitance itself (its own transient deck of the same
  definition). OpenSTA (`zibel::sta`) and
  Yosys (`zibel::yosys`) belong to it. A test checks that no sign-off file
  names a characterisation package; the planted faults F4, F8 and F9 sit in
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
  the effort numbers against the sign-off's own runs. A check that judged
  nothing fails with a row that says so.
- An arc that misses the unseen-point or grid limits is left out of the
  written file and stands on the list of unmet figures with its error; a cell
  and view whose arcs were all left out fails the run.

## Layout

```
bin/zibel          command line: one subcommand per job
lib/zibel/         the characterisation, one namespace per file (zibel::kit,
                   zibel::spec, zibel::deck, zibel::run, zibel::cell,
                   zibel::fit, zibel::table, zibel::liberty, ...)
lib/zibel/check/   the sign-off, apart from it (zibel::ref, zibel::libread,
                   zibel::sim, zibel::check, zibel::sta, zibel::yosys)
templates/         SPICE deck templates of the characterisation (*.sp.tmpl)
templates/check/   the sign-off's deck templates
sta/               Tcl scripts for OpenSTA
synth/             Yosys scripts
tests/             *.test (tcltest) and all.tcl
tests/cases/       test inputs that the project writes itself
tests/fixtures/    test inputs taken from elsewhere
tests/faults/      planted faults, as patches (Zibel specification, section 4.4)
docs/              the copy of the Zibel specification, short reports,
                   small Liberty samples
.ci/               setup (Debian packages) and run (what CI runs)
```

Results of runs go to `out/`, which is written afresh by every run and never
committed.
