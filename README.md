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
- `bin/zibel unmet` prints the list of unmet figures (Zibel specification,
  section 4.7).
- `bin/zibel spec` refreshes the copy of the specification in `docs/`.

`.ci/setup` installs the Debian packages used (tcl, tcllib, gnuplot-nox,
patch, git, coreutils). ngspice, OpenSTA (`sta`), Yosys, Magic and the kit
under `$PDK_ROOT/ihp-sg13g2` come with the machine image; `.ci/run` checks
that they are there and prints their versions.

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
