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
  read the Zibel specification from `shared/` beside the clone.
- `bin/zibel char` characterises and writes the Liberty files only;
  `bin/zibel check` runs the sign-off on files already written; both take
  `-corner` (only typ is built) and `-out` (default `out/`).
- `bin/zibel bench` (after a run) prints runs and wall time per cell beside a
  brute-force sweep, and their ratios.
- `bin/zibel unmet` prints the list of unmet figures (Zibel specification,
  section 4.7).
- `bin/zibel spec` refreshes the copy of the specification in `docs/`.

`.ci/setup` installs the Debian packages used (tcl, tcllib, gnuplot-nox,
patch, git, coreutils). ngspice, OpenSTA (`sta`), Yosys, Magic and the kit
under `$PDK_ROOT/ihp-sg13g2` come with the machine image; `.ci/run` checks
that they are there and prints their versions.

## What a run shows

`bin/zibel run` prints every figure of the sign-off with its limit and
verdict, and writes `out/typ/report.md`: tau, the logical effort g and
parasitic delay p of every arc and edge, the fit residuals, every check row,
and gnuplot pictures of the fits under `out/typ/plots/`. `bin/zibel bench`
(after a run) prints the ngspice runs and wall time per cell beside a
brute-force sweep of sg13g2_inv_1 on the kit's 7 x 7 grid, and how each
table fares at the unseen points.

Copies from one run, with the command that made them, are in
`docs/reports/` (`spine_typ.md`, `bench_typ.md`, three pictures) and a
written Liberty file in `docs/liberty/`. They are samples of a run, not
figures that a later run must repeat.

## How the models are made and judged

- Each arc is swept over a 7 x 7 grid of input transition and load within
  the kit's index range for the cell; the effort line d = tau (g h + p) is
  fitted at the fastest input transition, and each table (delays and output
  transitions) is fitted by the effort line plus an input-slope term.
- The written index starts from the kit's and gets points where bilinear
  look-up would miss the model by more than a quarter of the unseen-point
  allowance; tables therefore hold 11 to 20 values an axis.
- Sign-off (each failing CI on a miss): OpenSTA reads every file with every
  log line understood; Yosys maps `synth/small.v` with `abc -liberty` on the
  one-library file of the plain view (`out/typ/plain/zibel_plain_typ.lib`;
  ABC refuses one-cell libraries and the installed Yosys fails to merge
  several files); kit median against the kit's shipped tables; 20 unseen
  points per arc and edge simulated by an independent deck and read back as
  OpenSTA interpolates the written table; the four-stage path of
  `sta/chain4.v` against ngspice; capacitance, tables, timing_sense,
  function and the effort numbers against independent decks.
- An arc that misses the unseen-point limits is left out of the written file
  and stands on the list of unmet figures with its error.

## Layout

```
bin/zibel          command line: one subcommand per job
lib/zibel/         the Tcl package, one namespace per file (zibel::kit,
                   zibel::spec, zibel::deck, zibel::run, zibel::cell,
                   zibel::fit, zibel::table, zibel::liberty, ...)
templates/         SPICE deck templates, one per procedure (*.sp.tmpl)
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
