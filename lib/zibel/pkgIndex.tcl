# Zibel's packages: one namespace each, in the files listed, sourced in
# that order.  The characterisation's packages lie in the folders kit/,
# sim/, cells/, hbt/, bicmos/, write/ and jobs/; the sign-off's in check/
# (they share no code: see check/check.tcl).  "package require zibel"
# loads them all.
foreach {zibel_pkg zibel_files} {
    spec        kit/spec.tcl
    kit         {kit/kit.tcl kit/header.tcl}
    netlist     kit/netlist.tcl
    extract     kit/extract.tcl
    deck        sim/deck.tcl
    run         sim/run.tcl
    stim        sim/stim.tcl
    cell        cells/cell.tcl
    fit         cells/fit.tcl
    effort      cells/effort.tcl
    table       cells/table.tcl
    char        cells/char.tcl
    flow        cells/flow.tcl
    report      cells/report.tcl
    hbt         {hbt/corner.tcl hbt/decks.tcl hbt/sweep.tcl hbt/fits.tcl
                 hbt/extract.tcl hbt/table.tcl}
    wave        bicmos/wave.tcl
    bicmos      {bicmos/bicmos.tcl bicmos/cells.tcl bicmos/size.tcl bicmos/decks.tcl
                 bicmos/measure.tcl bicmos/report.tcl}
    file        write/file.tcl
    liberty     {write/libparse.tcl write/liberty.tcl}
    plot        write/plot.tcl
    stamp       jobs/stamp.tcl
    stage       jobs/stage.tcl
    jobs        jobs/table.tcl
    cli         jobs/cli.tcl
    main        {jobs/main.tcl jobs/rows.tcl jobs/cells.tcl jobs/hbt.tcl jobs/bicmos.tcl
                 jobs/predict.tcl}
    bench       jobs/bench.tcl
    predict     {predict/predict.tcl predict/model.tcl predict/inputs.tcl predict/report.tcl}
    unmet       jobs/unmet.tcl
    supply      predict/supply.tcl
    ref         check/ref.tcl
    libread     check/readers/libread.tcl
    sim         check/sim.tcl
    sta         {check/sta.tcl check/readers/staread.tcl check/cells/stalookup.tcl
                 check/path/stapath.tcl check/rules/stapower.tcl}
    yosys       check/readers/yosys.tcl
    check       {check/check.tcl check/cells/judged.tcl check/cells/function.tcl
                 check/cells/pincap.tcl check/cells/points.tcl check/cells/unseen.tcl
                 check/cells/kitmedian.tcl check/cells/entries.tcl check/cells/effort.tcl
                 check/path/chain.tcl check/path/spice.tcl check/path/path.tcl
                 check/path/spef.tcl check/path/sdf.tcl check/path/chain8.tcl
                 check/readers/readers.tcl}
    hbtcheck    {check/hbt/table.tcl check/hbt/laws.tcl check/hbt/decks.tcl
                 check/hbt/methods.tcl check/hbt/judge.tcl}
    bicmoscheck {check/bicmos/netlist.tcl check/bicmos/figures.tcl
                 check/bicmos/decks.tcl check/bicmos/judge.tcl}
    rulecheck   {check/rules/rules.tcl check/rules/leakage.tcl check/rules/limits.tcl
                 check/rules/stamp.tcl check/rules/power.tcl}
} {
    package ifneeded zibel::$zibel_pkg 0.1 [list apply {{dir files} {
	foreach f $files {
	    uplevel #0 [list source [file join $dir $f]]
	}
    }} $dir $zibel_files]
}
unset zibel_pkg zibel_files
package ifneeded zibel 0.1 [list source [file join $dir zibel.tcl]]
