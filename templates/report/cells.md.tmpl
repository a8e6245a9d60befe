# Zibel cells at @CORNER@: the spine and the BiCMOS buffers

Made by `bin/zibel run -corner @CORNER@` (or `bin/zibel cells`, or `bin/zibel check`
on its files); every figure below comes from that run's own ngspice runs.
This copy: Zibel @REVISION@, @DATE@, command
`@COMMAND@`.  It is moved into place only when that job passed
(a job that fails leaves its report in OUT/failed).

tau = @TAU_PS@ ps (mean slope of sg13g2_inv_1's rise and fall effort lines,
plain netlist, fastest input transition of the sweep).

## Effort numbers, d = tau (g h + p), fastest input transition

| cell | view | arc | edge | g | p | line worst | C_in fF | sweep runs | seconds |
|---|---|---|---|---|---|---|---|---|---|
@EFFORT_ROWS@
## Why the input-slope term

A straight line in h fitted per input transition of the sweep (sg13g2_inv_1,
plain view): its worst relative miss on the sweep's own points.

| input transition ns | cell_rise | cell_fall |
|---|---|---|
@SLOPE_ROWS@
## Ranges of the written tables

Each table covers the index range of a kit cell (Zibel specification,
section 2.5): its own for a kit cell; for the project's BiCMOS buffers,
which the kit does not ship, that of the kit cell named beside them.

| cell | view | range of | input transition ns | load pF | sweep grid | written index sizes |
|---|---|---|---|---|---|---|
@RANGE_ROWS@
## Where one effort line does not cover the range

The effort line d = tau (g h + p) is fitted at the fastest input transition
over every load of the sweep.  Its miss at each load (per cent of ngspice):

@LINE_MISSES@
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
@MODEL_ROWS@
## Checks

unseen and grid: value is the worst error over its allowance
max(unseen_worst_rel x value, unseen_worst_abs), at most 1 passes;
capacitance: the same with cap_rel and cap_abs; kitmedian, path and
effort: relative error; function, sense and readers: count of misses.

@CHECK_ROWS@
## Leakage power per input state

The DC power drawn from the VDD pin at the operating point of the cell
alone (templates/leakage.sp.tmpl), written as leakage_power with its
when, and their mean as cell_leakage_power.

| cell | view | state | pW |
|---|---|---|---|
@LEAKAGE_ROWS@
## Pin capacitance beside the kit's figures

A figure, not a gate: the kit does not say how its figure is defined.

| cell | view | pin | rise fF | fall fF | kit rise fF | kit fall fF | rise vs kit | fall vs kit |
|---|---|---|---|---|---|---|---|---|
@PIN_ROWS@
## Pictures

Delay against h per input transition, the table model and the effort line
(gnuplot):

@PICTURES@
## Arcs left out of the written files

@OMITTED@
