# main.tcl --
#
#	The jobs of the command line: run (characterise, write, sign off:
#	the cells at a corner, the npn13G2 tables at their three corners,
#	and the BiCMOS buffers' figures at the corner), cells (the cells
#	alone), char (the cells' Liberty files without the sign-off), hbt
#	(the npn13G2 tables and their proofs alone), bicmos (V_D, f0 and the
#	buffers beside the kit's drivers, and their sign-off), check (sign
#	off the files written), unmet (the list of unmet figures) and bench
#	(runs and time against a brute-force sweep).  Every job but unmet
#	writes whole results or none (zibel::stage).
#
#	Data representation: check rows as in check.tcl; OUT/CORNER/checks.txt
#	holds one row a line (a Tcl dict), the last line "end".

namespace eval zibel::main {
    namespace export run signoff report figures
}

# zibel::main --
#	Runs a job whole or not at all: it writes into a stage (zibel::stage)
#	and the parts it built are moved into OUT only when it passed; a job
#	that fails or stops with an error leaves OUT as it was and its files
#	in OUT/failed, and says so.
# Arguments: cmd, out, corner; cells, the cells of the cells and char
#	jobs (default: the spine and the buffers; sg13g2_inv_1, whose effort
#	lines give tau, is added when missing).
# Result: exit status (0 when every gate passed).
proc zibel::main {cmd out corner {cells {}}} {
    if {$cmd eq "unmet"} {
	zibel::unmet print $out
	return 0
    }
    if {$cmd in {cells char} && $cells ne {} && "sg13g2_inv_1" ni $cells} {
	puts stderr "zibel: sg13g2_inv_1 is characterised too: its effort lines give tau"
	set cells [list sg13g2_inv_1 {*}$cells]
    }
    if {$cmd eq "hbt" && $corner eq {}} {
	set corner [zibel::hbt corners]
    }
    # (In namespace zibel, "file" would be zibel::file.)
    set out [::file normalize $out]
    lassign [zibel::main::Plan $cmd $corner] builds seeds
    package require zibel::stage
    set st [zibel::stage begin $out $builds $seeds]
    set dir [zibel::stage dir $st]
    set zibel::main::shown [list $dir $out]
    if {[catch {zibel::main::Job $cmd $dir $corner $cells} status opt]} {
	set where [zibel::stage fail $st]
	set failed [::file join $out failed]
	set msg [string map [list $dir $failed] $status]
	dict set opt -errorinfo [string map [list $dir $failed] [dict get $opt -errorinfo]]
	return -options $opt "$msg; $where"
    }
    if {$status} {
	puts stderr "zibel: $cmd did not pass: [zibel::stage fail $st]"
	return $status
    }
    foreach place [zibel::stage commit $st] {
	puts stderr "zibel: $cmd passed; its results are in place in $place"
    }
    return 0
}

# zibel::main::shown --
#	The stage folder of the running job and the output folder it stands
#	for: paths printed while the job runs name the place they will have.
namespace eval zibel::main {
    variable shown {}
    # The netlist of the timed path (sta/chain4.v).
    variable chainFile [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] sta chain4.v]
}

# zibel::main::Shown --
#	A path of the stage as it will be named once in place.
# Arguments: path.
# Result: the path under OUT.
proc zibel::main::Shown {path} {
    variable shown
    if {![llength $shown]} {
	return $path
    }
    string map $shown $path
}

# zibel::main::Plan --
#	What a job builds and what it reads of the results in place.
# Arguments: cmd, corner (for hbt, a list of corners).
# Result: {builds seeds}, each a list of {corner part} (zibel::stage).
proc zibel::main::Plan {cmd corner} {
    switch -- $cmd {
	run {
	    set builds [list [list $corner cells] [list $corner bicmos]]
	    foreach c [zibel::hbt corners] {
		lappend builds [list $c hbt]
	    }
	    return [list $builds {}]
	}
	cells - char {
	    return [list [list [list $corner cells]] {}]
	}
	check {
	    return [list [list [list $corner cells]] [list [list $corner cells]]]
	}
	bench {
	    return [list [list [list $corner bench]] [list [list $corner cells]]]
	}
	bicmos {
	    return [list [list [list $corner bicmos]] {}]
	}
	hbt {
	    foreach c $corner {
		zibel::hbt corner $c
	    }
	    return [list [lmap c $corner {list $c hbt}] {}]
	}
    }
    return -code error -errorcode [list ZIBEL USAGE $cmd] "unknown job $cmd"
}

# zibel::main::Job --
#	Runs a job's steps into a folder.
# Arguments: cmd, out (the stage), corner, cells.
# Result: exit status (0 when every gate passed).
proc zibel::main::Job {cmd out corner cells} {
    switch -- $cmd {
	run {
	    zibel::flow char $out $corner
	    set failed [signoff $out $corner 1]
	    set hbt [hbt $out [zibel::hbt corners]]
	    set bicmos [bicmos $out $corner]
	    return [expr {$failed || $hbt || $bicmos}]
	}
	bicmos {
	    return [bicmos $out $corner]
	}
	cells {
	    zibel::flow char $out $corner $cells
	    return [signoff $out $corner 1 $cells]
	}
	char {
	    foreach f [zibel::flow char $out $corner $cells] {
		puts "wrote [Shown $f]"
	    }
	    return 0
	}
	hbt {
	    return [hbt $out $corner]
	}
	check {
	    return [signoff $out $corner 0 [zibel::flow built $out $corner]]
	}
	bench {
	    package require zibel::bench
	    zibel::bench run $out $corner
	    return 0
	}
    }
    return -code error -errorcode [list ZIBEL USAGE $cmd] "unknown job $cmd"
}

# zibel::main::signoff --
#	Runs every check on the written files of a corner.  With omit set, an
#	arc that misses the unseen-point or the grid limits is left out of
#	its Liberty file and put on the unmet list with its error
#	(omitted.txt), and the checks run on the files as rewritten.  A cell
#	and view whose arcs were all left out fails the run.
# Arguments: out, corner, omit (0 or 1); cells, the cells of the run
#	(default: the spine and the buffers).
# Result: 0 when every gate row passed, 1 otherwise.
proc zibel::main::signoff {out corner omit {cells {}}} {
    set expect [zibel::flow expected $cells]
    # The accuracy checks decide what is written: they must run.
    set rows [Accuracy $out $corner $expect]
    set ofile [file join $out $corner omitted.txt]
    if {$omit} {
	file delete -force $ofile
	set misses {}
	foreach row $rows {
	    if {![dict get $row pass] && [dict get $row arc] ne "-"} {
		set id [ArcId $out $corner $row]
		set key [list [dict get $row cell] [dict get $row view] $id]
		dict lappend misses $key "[dict get $row check] [dict get $row item] worst [format %.2f [dict get $row value]] of the allowance: [dict get $row detail]"
	    }
	}
	if {[dict size $misses]} {
	    set omitList {}
	    dict for {key errs} $misses {
		lappend omitList [list {*}$key [join $errs "; "]]
	    }
	    set f [open $ofile w]
	    puts $f [join $omitList \n]
	    close $f
	    set views {}
	    foreach key [dict keys $misses] {
		lassign $key cell view
		zibel::flow write $out $corner [zibel::flow load $out $corner $cell $view] {} $omitList
		dict set views $view 1
	    }
	    foreach view [dict keys $views] {
		zibel::flow library $out $corner $view $omitList $cells
	    }
	    # The rows of the arcs left out stay as evidence, marked so; the
	    # arcs are on the unmet list, not in the gate.
	    set kept {}
	    foreach row $rows {
		if {![dict get $row pass] && [dict get $row arc] ne "-"} {
		    dict set row omitted 1
		    dict set row check [dict get $row check]-omitted
		    lappend kept $row
		}
	    }
	    # What stays written is judged again.
	    set rows [concat $kept [Accuracy $out $corner $expect]]
	    lappend rows {*}[AllLeftOut $out $corner $expect [zibel::flow omitted $out $corner]]
	}
    }
    foreach {name script} {
	kitmedian {zibel::check kitmedian $out $corner $expect}
	entries   {zibel::check entries $out $corner $expect}
	effort    {zibel::check effort $out $corner $expect}
	path      {Path $out $corner $cells}
	readers   {Readers $out $corner $expect}
	rules     {Rules $out $corner $expect $cells}
    } {
	lappend rows {*}[Guarded $name $script]
    }
    SaveRows [file join $out $corner checks.txt] $rows
    set pins [PinFigures $out $corner $expect]
    report $out $corner $rows $pins $expect
    figures $rows
    foreach p $pins {
	puts [format "pin capacitance %s %s %s: written rise %.3f fF fall %.3f fF, kit rise %.3f fF fall %.3f fF (%+.1f %%, %+.1f %%; a figure, not a gate)" \
	    {*}[lrange $p 0 2] {*}[lmap x [lrange $p 3 6] {expr {1000 * $x}}] \
	    [expr {100.0 * ([lindex $p 3] - [lindex $p 5]) / [lindex $p 5]}] \
	    [expr {100.0 * ([lindex $p 4] - [lindex $p 6]) / [lindex $p 6]}]]
    }
    set failed 0
    set left 0
    set notrun 0
    foreach row $rows {
	if {[dict exists $row omitted]} {
	    incr left
	} elseif {[dict exists $row notrun]} {
	    incr notrun
	} elseif {![dict get $row pass]} {
	    incr failed
	}
    }
    puts "checks: [expr {[llength $rows] - $failed - $left - $notrun}] passed, $failed failed,\
	$left of arcs left out of the written files (on the unmet list),\
	$notrun not run for want of cells this job did not characterise (on the unmet list)"
    expr {$failed ? 1 : 0}
}

# zibel::main::Path --
#	The timed path of sta/chain4.v, judged when the job characterised
#	every cell of it.  A job on a subset of the cells that lacks one
#	gives a row "not run" that names the cells missing: it does not fail
#	the job, and stands on the list of unmet figures of these results.
# Arguments: out, corner; cells, the cells of the job (empty: all).
# Result: rows.
proc zibel::main::Path {out corner cells} {
    set missing [Missing $cells]
    if {[llength $missing]} {
	return [list [NotRun path "the timed path" $missing]]
    }
    zibel::check path $out $corner
}

# zibel::main::NotRun --
#	The row of a check on the timed path that a job on a subset of the
#	cells does not run.
# Arguments: check; what, the words for it; missing, the cells lacking.
# Result: a row (pass 0, notrun 1).
proc zibel::main::NotRun {check what missing} {
    dict create check $check cell - view plain arc - item "not run" value - limit - \
	pass 0 notrun 1 detail "$what of sta/chain4.v needs [join $missing {, }], which\
	this job did not characterise (the cells job on all cells judges it)"
}

# zibel::main::Missing --
#	The cells of the timed path that a job's cells lack.
# Arguments: cells, the cells of the job (empty: all that Zibel builds).
# Result: list of cells, empty when the job has them all.
proc zibel::main::Missing {cells} {
    if {$cells eq {}} {
	return {}
    }
    set missing {}
    foreach c [ChainCells] {
	if {$c ni $cells} {
	    lappend missing $c
	}
    }
    return $missing
}

# zibel::main::Rules --
#	The sign-off of the entries beyond the timing tables
#	(zibel::rulecheck): leakage per state, the limits and the runs at
#	them, the stamp, and OpenSTA's report_power on the timed path, which
#	a job on a subset of the cells without the path's cells does not run
#	(a row "not run", as for the path).
# Arguments: out, corner, expect; cells, the cells of the job.
# Result: rows.
proc zibel::main::Rules {out corner expect cells} {
    package require zibel::rulecheck
    set rows {}
    foreach check {leakage limits stamp} {
	lappend rows {*}[Guarded $check [list zibel::rulecheck $check $out $corner $expect]]
    }
    set missing [Missing $cells]
    if {[llength $missing]} {
	lappend rows [NotRun power "report_power on the timed path" $missing]
	return $rows
    }
    lappend rows {*}[zibel::rulecheck power $out $corner]
    return $rows
}

# zibel::main::ChainCells --
#	The cells that sta/chain4.v instantiates.
# Result: list of cell names.
# Errors: ZIBEL DATA naming the file when it cannot be read or holds
#	no cell.
proc zibel::main::ChainCells {} {
    variable chainFile
    if {[catch {open $chainFile r} f]} {
	return -code error -errorcode [list ZIBEL DATA $chainFile] \
	    "the timed path's netlist $chainFile cannot be read: $f"
    }
    set text [read $f]
    close $f
    set cells [lsort -unique [lmap {whole c} [regexp -all -inline -line {^\s*((?:sg13g2|zibel)_\w+)\s+\w+\s*\(} $text] {set c}]]
    if {![llength $cells]} {
	return -code error -errorcode [list ZIBEL DATA $chainFile] \
	    "the timed path's netlist $chainFile instantiates no cell"
    }
    return $cells
}

# zibel::main::Guarded --
#	Runs a check; one that cannot run fails with a row that says why.
# Arguments: name, the check; cmd, a script that returns its rows,
#	evaluated in the caller's frame.
# Result: the rows.
proc zibel::main::Guarded {name cmd} {
    if {[catch {uplevel 1 $cmd} res]} {
	puts stderr "zibel: the $name check could not run: $res"
	return [list [dict create check $name cell - view - arc - item "could not run" \
	    value error limit - pass 0 detail $res]]
    }
    return $res
}

# zibel::main::Accuracy --
#	The checks that judge a written model against direct runs and decide
#	what is written: unseen points and every grid entry.  A check that
#	cannot run gives a failing row.
proc zibel::main::Accuracy {out corner expect} {
    set rows {}
    foreach name {unseen grid} {
	lappend rows {*}[Guarded $name [list zibel::check $name $out $corner $expect]]
    }
    return $rows
}

# zibel::main::ArcId --
#	The characterised arc that a check row names ("A->Y", with "when
#	COND" for a conditional arc).
# Result: the arc's id in the char result.
proc zibel::main::ArcId {out corner row} {
    set r [zibel::flow load $out $corner [dict get $row cell] [dict get $row view]]
    foreach a [dict get $r arcs] {
	set arc [dict get $a arc]
	set name "[dict get $arc in]->[dict get $arc out]"
	set when [zibel::cell when $arc]
	if {$when ne {}} {
	    append name " when $when"
	}
	if {$name eq [dict get $row arc]} {
	    return [dict get $arc id]
	}
    }
    return -code error -errorcode [list ZIBEL ARC [dict get $row arc]] \
	"[dict get $row cell] ([dict get $row view]) has no characterised arc [dict get $row arc]"
}

# zibel::main::AllLeftOut --
#	A failing row for each cell and view whose arcs were all left out.
proc zibel::main::AllLeftOut {out corner expect omitted} {
    set rows {}
    foreach cv $expect {
	lassign $cv cell view
	set r [zibel::flow load $out $corner $cell $view]
	set n [llength [dict get $r arcs]]
	set left 0
	foreach o $omitted {
	    if {[lindex $o 0] eq $cell && [lindex $o 1] eq $view} {
		incr left
	    }
	}
	if {$left >= $n} {
	    lappend rows [dict create check written cell $cell view $view arc - \
		item "arcs written" value 0 limit 1 pass 0 \
		detail "all $n arcs of $cell ($view) missed and were left out: the view has no model"]
	}
    }
    return $rows
}

# zibel::main::PinFigures --
#	Each input pin's written capacitance beside the kit's figure for
#	the same pin: a figure for the report, not a gate (the kit does not
#	state how it defines its figure).
# Arguments: out, corner; expect, the {cell view} pairs of the run.
# Result: list of {cell view pin rise fall kitrise kitfall} (pF).
proc zibel::main::PinFigures {out corner expect} {
    set kitfile [zibel::kit liberty [zibel::spec corner $corner]]
    set res {}
    foreach cv $expect {
	lassign $cv cell view
	if {[zibel::cell own $cell]} {
	    # The project's own cells have no kit figure to stand beside.
	    continue
	}
	set r [zibel::flow load $out $corner $cell $view]
	lassign [zibel::liberty cellText $kitfile $cell] head text
	set kc [zibel::liberty group [zibel::liberty parse "library (kit) \{\n$text\n\}" $kitfile] cell $cell]
	dict for {pin c} [dict get $r caps] {
	    set kp [zibel::liberty group $kc pin $pin]
	    lappend res [list $cell $view $pin [dict get $c rise] [dict get $c fall] \
		[zibel::liberty attr $kp rise_capacitance] [zibel::liberty attr $kp fall_capacitance]]
	}
    }
    return $res
}

# zibel::main::Readers --
#	OpenSTA reads each written file with no error or warning (every line
#	of its log understood); Yosys maps a small design with the written
#	libraries of the plain view and uses only written cells.
proc zibel::main::Readers {out corner expect} {
    set rows {}
    set files {}
    set views {}
    foreach cv $expect {
	lassign $cv cell view
	lappend files [list $cell $view [zibel::flow libfile $out $corner $cell $view]]
	if {$view ni $views} {
	    lappend views $view
	}
    }
    foreach view {plain extracted} {
	if {$view in $views} {
	    lappend files [list library $view [zibel::flow libraryfile $out $corner $view]]
	}
    }
    foreach fv $files {
	lassign $fv cell view f
	set r [zibel::sta readcheck $f [file join $out $corner runs sta_read_${cell}_$view]]
	set bad [dict get $r lines]
	lappend rows [dict create check opensta cell $cell view $view arc - \
	    item read_liberty value [llength $bad] limit 0 pass [dict get $r ok] \
	    detail "lines not understood: [join $bad { | }]"]
    }
    # Yosys's abc refuses a library of fewer than three kinds of cell: a
    # job on a subset of the cells with fewer functions than that does
    # not map (a row "not run", on the list of unmet figures).
    set funcs {}
    foreach cv $expect {
	lassign $cv cell view
	if {$view eq "plain"} {
	    set logic [dict get [zibel::flow load $out $corner $cell $view] logic]
	    dict for {pin fn} [dict get $logic functions] {
		dict set funcs $fn 1
	    }
	}
    }
    if {[dict size $funcs] < 3} {
	lappend rows [dict create check yosys cell library view plain arc - item "not run" \
	    value - limit - pass 0 notrun 1 \
	    detail "the plain view's library holds [dict size $funcs] function(s)\
	    ([join [dict keys $funcs] {, }]); Yosys's abc -liberty needs three kinds of\
	    cell (the cells job on all cells maps synth/small.v)"]
	return $rows
    }
    set y [zibel::yosys map [list [zibel::flow libraryfile $out $corner plain]] \
	[file join $::zibel::check::root synth small.v] small \
	[file join $out $corner runs yosys]]
    lappend rows [dict create check yosys cell library view plain arc - item "abc -liberty" \
	value [llength [dict get $y unknown]] limit 0 pass [dict get $y ok] \
	detail "mapped cells: [dict get $y cells]; not written: [dict get $y unknown]"]
    return $rows
}

# zibel::main::SaveRows --
#	Writes check rows, one Tcl dict a line, the last line "end".
# Arguments: file, rows.
proc zibel::main::SaveRows {file rows} {
    set f [open $file w]
    foreach row $rows {
	puts $f $row
    }
    puts $f end
    close $f
}

# zibel::main::hbt --
#	The npn13G2 tables (Zibel specification, section 3.1) and their
#	proofs (section 4.3): per corner, the extraction writes
#	OUT/CORNER/hbt/npn13G2.tsv, the sign-off (zibel::hbtcheck) judges
#	it, and OUT/CORNER/hbt/checks.txt, report.md and the pictures are
#	written.  A proof that misses fails the job; a row that could not be
#	extracted is not written and stands on the list of unmet figures.
# Arguments: out; corners, the corners to run (each one with a table).
# Result: 0 when every proof passed, 1 otherwise.
proc zibel::main::hbt {out corners} {
    # Every corner named is checked before any run.
    foreach corner $corners {
	zibel::hbt corner $corner
    }
    set failed 0
    foreach corner $corners {
	puts stderr "npn13G2 at $corner: sweeps and fits"
	set ext [zibel::hbt extract $out $corner]
	if {[catch {package require zibel::hbtcheck
	    zibel::hbtcheck run $out $corner} rows]} {
	    puts stderr "zibel: the npn13G2 proofs at $corner could not run: $rows"
	    set rows [list [dict create check hbt cell npn13G2 view - arc - \
		item "could not run" value error limit - pass 0 detail $rows]]
	}
	if {![llength $rows]} {
	    set rows [list [dict create check hbt cell npn13G2 view - arc - \
		item "judged nothing" value 0 limit - pass 0 \
		detail "the proofs returned no row for $corner"]]
	}
	SaveRows [file join $out $corner hbt checks.txt] $rows
	HbtReport $out $corner $ext $rows
	puts "npn13G2 at $corner: [llength [dict get $ext rows]] rows written to\
	    [dict get $ext file], [llength [dict get $ext missing]] not extracted"
	foreach m [dict get $ext missing] {
	    puts "  Nx = [lindex $m 0] not extracted: [lindex $m 1]"
	}
	figures $rows [join {
	    "npn13G2 proofs: value = worst error / its allowance, at most 1 passes; allowance:"
	    "  ic-repredict ic_repredict_rel x Ic; cap-be, cap-bc max(cap_rel x C, cap_abs);"
	    "  beta-c2-ne, re, rc, tauf the stated tolerance of a run made another way"} \n]
	set bad 0
	foreach row $rows {
	    if {![dict get $row pass]} {
		incr bad
	    }
	}
	puts "npn13G2 proofs at $corner: [expr {[llength $rows] - $bad}] passed, $bad failed"
	if {$bad} {
	    set failed 1
	}
    }
    return $failed
}

# zibel::main::bicmos --
#	The BiCMOS buffers' own figures (Zibel specification, section 3.2):
#	zibel::bicmos measures V_D, f0, the static levels, the sizing sweep
#	and the buffers beside the kit's drivers and writes
#	OUT/CORNER/bicmos/figures.dict and report.md; the sign-off
#	(zibel::bicmoscheck) judges those figures with its own runs; its rows
#	go to OUT/CORNER/bicmos/checks.txt.  A row that fails, or a sign-off
#	that cannot run, fails the job.
# Arguments: out, corner.
# Result: 0 when every row passed, 1 otherwise.
proc zibel::main::bicmos {out corner} {
    package require zibel::bicmos
    puts stderr "BiCMOS buffers at $corner: V_D, f0 and the kit's drivers"
    set fig [zibel::bicmos run $out $corner]
    if {[catch {package require zibel::bicmoscheck
	zibel::bicmoscheck run $out $corner} rows]} {
	puts stderr "zibel: the BiCMOS sign-off at $corner could not run: $rows"
	set rows [list [dict create check bicmos cell - view - arc - \
	    item "could not run" value error limit - pass 0 detail $rows]]
    }
    if {![llength $rows]} {
	set rows [list [dict create check bicmos cell - view - arc - \
	    item "judged nothing" value 0 limit - pass 0 \
	    detail "the BiCMOS sign-off returned no row for $corner"]]
    }
    SaveRows [file join $out $corner bicmos checks.txt] $rows
    foreach b [dict keys [dict get $fig vd]] {
	set v [dict get $fig vd $b]
	puts [format "%s at %s: V_D %.4f V at %g pF, V_BE1(0) %.3g V, f0 %.8f" $b $corner \
	    [dict get $v vd_V] [dict get $v load_pF] [dict get $v vbe0_V] [dict get $v f0]]
    }
    # Where each buffer beats each kit driver, per output edge, by load
    # over the sweep (1 fF to 1 pF).
    dict for {b vs} [dict get $fig versus] {
	dict for {rival v} $vs {
	    foreach edge {rise fall} {
		set spans [lmap sp [dict get $v load $edge faster] {
		    format "%.3g to %.3g fF" [expr {1000 * [lindex $sp 0]}] [expr {1000 * [lindex $sp 1]}]
		}]
		if {![llength $spans]} {
		    set spans [list "no load of the sweep"]
		}
		puts "$b faster than $rival, output $edge: [join $spans {, }]"
	    }
	}
    }
    puts "report: [Shown [dict get $fig report]]"
    figures $rows [join {
	"BiCMOS figures against the sign-off's own runs: value = worst error / its allowance, at most 1 passes"} \n]
    set bad 0
    foreach row $rows {
	if {![dict get $row pass]} {
	    incr bad
	}
    }
    puts "BiCMOS figures at $corner: [expr {[llength $rows] - $bad}] passed, $bad failed"
    expr {$bad ? 1 : 0}
}

# zibel::main::HbtReport --
#	Writes OUT/CORNER/hbt/report.md: the table, the fits' other figures,
#	the proofs and the pictures.
# Arguments: out, corner, ext (the result of zibel::hbt extract), rows
#	(the proofs).
proc zibel::main::HbtReport {out corner ext rows} {
    set dir [file join $out $corner hbt]
    set c [zibel::spec corner $corner]
    set t "# npn13G2 at $corner ([dict get $c hbt], [dict get $c temp] °C)\n\n"
    set st [zibel::stamp get]
    append t "Made by `bin/zibel hbt -corner $corner` (also run by `bin/zibel run`); this copy:\n"
    append t "Zibel [dict get $st revision], [dict get $st date], command `[dict get $st command]`;\n"
    append t "every figure comes from that run's own ngspice runs, self-heating off\n"
    append t "(selft=0) for the fits.  Table file: `npn13G2.tsv`.\n\n"
    append t [HbtTable [dict get $ext rows] [dict get $ext fits]]
    append t "\n## Rows not extracted\n\n"
    if {![llength [dict get $ext missing]]} {
	append t "None.\n"
    }
    foreach m [dict get $ext missing] {
	append t "- Nx = [lindex $m 0]: [lindex $m 1]\n"
    }
    append t "\n## Proofs (Zibel specification, section 4.3)\n\n"
    append t [RowsTable $rows]
    append t "\n## Pictures\n\n"
    foreach row [dict get $ext rows] {
	set nx [dict get $row Nx]
	foreach png [zibel::plot hbt $dir $nx $row [dict get $ext fits $nx]] {
	    append t "- plots/[file tail $png]\n"
	}
    }
    set f [open [file join $dir report.md] w]
    puts -nonewline $f $t
    close $f
}

# zibel::main::HbtTable --
#	The report's tables of a corner's rows.
# Arguments: rows, list of row dicts; fits, dict Nx -> other figures.
# Result: markdown text.
proc zibel::main::HbtTable {rows fits} {
    set t "## Look-up table\n\n"
    append t "| Nx | Is aA | n | Ik mA | beta0 | C2 | Ne | Re ohm | Rc ohm | Cje0 fF | Vje V | Mje | Cjc0 fF | Vjc V | Mjc | tauf ps |\n"
    append t "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $rows {
	append t [format "| %d | %.4g | %.4f | %.4g | %.1f | %.4g | %.3f | %.3f | %.3f | %.4g | %.3f | %.4f | %.4g | %.3f | %.4f | %.4f |\n" \
	    [dict get $r Nx] [expr {1e18 * [dict get $r Is_A]}] [dict get $r n] \
	    [expr {1e3 * [dict get $r Ik_A]}] [dict get $r beta0] [dict get $r C2] [dict get $r Ne] \
	    [dict get $r Re_ohm] [dict get $r Rc_ohm] [expr {1e15 * [dict get $r Cje0_F]}] \
	    [dict get $r Vje_V] [dict get $r Mje] [expr {1e15 * [dict get $r Cjc0_F]}] \
	    [dict get $r Vjc_V] [dict get $r Mjc] [expr {1e12 * [dict get $r tauf_s]}]]
    }
    append t "\n## How each figure was fitted, and its residual\n\n"
    append t "Windows: the ideal window of ln Ic (local ideality within 0.5 % of its\n"
    append t "least), the knee window (above it up to the rated current), the base\n"
    append t "current window (up to the top of the ideal window).  The knee on the\n"
    append t "external axis is the same fit with Re = 0; Re Ie at the knee is the\n"
    append t "voltage that the correction takes off there.\n\n"
    append t "| Nx | rated mA | ideal window V | knee window V | knee worst | Ik external mA | Re Ie at Ik mV | Vk int V | Vk ext V | base window V | base worst | Rc slopes ohm (Ib uA) | Cje worst | Cjc worst | fT max GHz at mA | tauf points |\n"
    append t "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $rows {
	set nx [dict get $r Nx]
	set m [dict get $fits $nx]
	set slopes [join [lmap s [dict get $m rc slopes] {format "%.2f (%.0f)" [lindex $s 1] [expr {1e6 * [lindex $s 0]}]}] ", "]
	set drop [expr {1e3 * [dict get $r Re_ohm] * [dict get $r Ik_A] * (1.0 + 1.0 / [dict get $r beta0])}]
	append t [format "| %d | %.3g | %.3f to %.3f | %.3f to %.3f | %.2f %% | %.4g | %.1f (%.1f Vt) | %.4f | %.4f | %.3f to %.3f | %.1f %% | %s | %.3f %% | %.3f %% | %.1f at %.3g | %d |\n" \
	    $nx [expr {1e3 * [dict get $m irated]}] \
	    [dict get $m ideal lo] [dict get $m ideal hi] [dict get $m knee from] [dict get $m knee to] \
	    [expr {100 * [dict get $m knee worst]}] [expr {1e3 * [dict get $m kneeExt Ik]}] \
	    $drop [expr {$drop / 1e3 / ([dict get $r n] * [dict get $m vt])}] \
	    [dict get $m Vk_int] [dict get $m Vk_ext] \
	    [dict get $m base from] [dict get $m base to] [expr {100 * [dict get $m base worst]}] \
	    $slopes [expr {100 * [dict get $m cje worst]}] [expr {100 * [dict get $m cjc worst]}] \
	    [expr {1e-9 * [dict get $m tauf fTmax]}] [expr {1e3 * [dict get $m tauf IcfTmax]}] \
	    [dict get $m tauf points]]
    }
    return $t
}

# zibel::main::RowsTable --
#	Check rows as a markdown table.
# Arguments: rows.
# Result: the table's text.
proc zibel::main::RowsTable {rows} {
    set t "| check | cell | view | arc | item | value | limit | verdict | detail |\n"
    append t "|---|---|---|---|---|---|---|---|---|\n"
    foreach r $rows {
	set v [dict get $r value]
	if {[string is double -strict $v] && ![string is integer -strict $v]} {
	    set v [format %.4f $v]
	}
	append t "| [dict get $r check] | [dict get $r cell] | [dict get $r view] | [dict get $r arc] | [dict get $r item] | $v | [dict get $r limit] | [Verdict $r] | [dict get $r detail] |\n"
    }
    return $t
}

# zibel::main::Verdict --
#	A row's verdict as printed: pass, FAIL, "left out" for an arc that
#	missed and is not in the written file, or "not run" for a check that
#	needs cells the job did not characterise.
proc zibel::main::Verdict {r} {
    if {[dict exists $r omitted]} {
	return "left out"
    }
    if {[dict exists $r notrun]} {
	return "not run"
    }
    expr {[dict get $r pass] ? "pass" : "FAIL"}
}

# zibel::main::figures --
#	Prints every row with its limit.
# Arguments: rows; head, the lines that say what the values are (default
#	those of the cells' checks).
proc zibel::main::figures {rows {head {}}} {
    if {$head eq {}} {
	puts "unseen, grid: value = worst error / max(unseen_worst_rel x ngspice, unseen_worst_abs)"
	puts "capacitance:  value = error / max(cap_rel x measured, cap_abs); at most 1 passes"
	puts "kitmedian, path, effort: value = relative error; function, sense, library, readers: count of misses"
    } else {
	puts $head
    }
    puts [format "%-14s %-15s %-9s %-8s %-17s %10s %8s  %s" check cell view arc item value limit verdict]
    foreach r $rows {
	set v [dict get $r value]
	if {[string is double -strict $v] && ![string is integer -strict $v]} {
	    set v [format %.4f $v]
	}
	puts [format "%-14s %-15s %-9s %-8s %-17s %10s %8s  %s" [dict get $r check] \
	    [dict get $r cell] [dict get $r view] [dict get $r arc] [dict get $r item] \
	    $v [dict get $r limit] [Verdict $r]]
    }
    # The stages of the timed path, one line each.
    foreach r $rows {
	if {[dict get $r check] eq "path" && [dict exists $r stage]} {
	    set line [format "path %s %s %s %s: sta %.5f ns, ngspice %.5f ns, error %+.2f %%, limit %g %%" \
		[dict get $r stage] [dict get $r cell] [dict get $r pins] [dict get $r item] \
		[dict get $r sta] [dict get $r ngspice] \
		[expr {100.0 * ([dict get $r sta] - [dict get $r ngspice]) / [dict get $r ngspice]}] \
		[expr {100.0 * [dict get $r limit]}]]
	    if {[dict exists $r ramp]} {
		append line [format " (class bound, %s: ngspice driven by a linear ramp of the same transition %.5f ns, sta against it %+.2f %%, limit %g %%)" \
		    [dict get $r class] [dict get $r ramp] \
		    [expr {100.0 * ([dict get $r sta] - [dict get $r ramp]) / [dict get $r ramp]}] \
		    [expr {100.0 * [zibel::spec limit path_worst_rel]}]]
	    }
	    puts $line
	}
    }
}

# zibel::main::report --
#	Writes OUT/CORNER/report.md: tau, the effort numbers g and p of each
#	arc and edge, the fits, the runs, and every check row.
proc zibel::main::report {out corner rows {pins {}} {expect {}}} {
    if {$expect eq {}} {
	set expect [zibel::flow expected]
    }
    set inv [zibel::flow load $out $corner sg13g2_inv_1 plain]
    set tau [zibel::flow tau $inv]
    # The char results of every cell and view of the run, loaded once.
    set results {}
    foreach cv $expect {
	lappend results [zibel::flow load $out $corner {*}$cv]
    }
    set t "# Zibel cells at $corner: the spine and the BiCMOS buffers\n\n"
    set st [zibel::stamp get]
    append t "Made by `bin/zibel run -corner $corner` (or `bin/zibel cells`, or `bin/zibel check`\n"
    append t "on its files); every figure below comes from that run's own ngspice runs.\n"
    append t "This copy: Zibel [dict get $st revision], [dict get $st date], command\n"
    append t "`[dict get $st command]`.  It is moved into place only when that job passed\n"
    append t "(a job that fails leaves its report in OUT/failed).\n\n"
    append t [format "tau = %.3f ps (mean slope of sg13g2_inv_1's rise and fall effort lines,\n" [expr {$tau * 1000}]]
    append t "plain netlist, fastest input transition of the sweep).\n\n"
    append t "## Effort numbers, d = tau (g h + p), fastest input transition\n\n"
    append t "| cell | view | arc | edge | g | p | line worst | C_in fF | sweep runs | seconds |\n"
    append t "|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $results {
	set cell [dict get $r cell]
	set view [dict get $r view]
	foreach a [dict get $r arcs] {
	    foreach edge {rise fall} {
		set l [dict get $a lines cell_$edge]
		lassign [zibel::effort gp $l $tau] g p
		append t [format "| %s | %s | %s | %s | %.3f | %.3f | %.1f %% | %.3f | %d | %.1f |\n" \
		    $cell $view [dict get $a arc id] $edge $g $p [expr {100 * [dict get $l worst]}] \
		    [expr {1000 * [dict get $a cin]}] [dict get $r runs] [dict get $r seconds]]
	    }
	}
    }
    append t "\n## Why the input-slope term\n\n"
    append t "A straight line in h fitted per input transition of the sweep (sg13g2_inv_1,\n"
    append t "plain view): its worst relative miss on the sweep's own points.\n\n"
    append t "| input transition ns | cell_rise | cell_fall |\n|---|---|---|\n"
    set a [lindex [dict get $inv arcs] 0]
    foreach s [dict get $inv grid slews] {
	set row [format "| %s |" $s]
	foreach type {cell_rise cell_fall} {
	    set pts {}
	    foreach p [dict get $a points $type] {
		if {[lindex $p 0] == $s} {
		    lappend pts [list $s [expr {[lindex $p 1] / [dict get $a cin]}] [lindex $p 2]]
		}
	    }
	    append row [format " %.1f %% |" [expr {100 * [dict get [zibel::effort line $pts] worst]}]]
	}
	append t $row\n
    }
    append t "\n## Ranges of the written tables\n\n"
    append t "Each table covers the index range of a kit cell (Zibel specification,\n"
    append t "section 2.5): its own for a kit cell; for the project's BiCMOS buffers,\n"
    append t "which the kit does not ship, that of the kit cell named beside them.\n\n"
    append t "| cell | view | range of | input transition ns | load pF | sweep grid | written index sizes |\n"
    append t "|---|---|---|---|---|---|---|\n"
    foreach r $results {
	set cell [dict get $r cell]
	set of [expr {[zibel::cell own $cell] ? [zibel::cell own $cell index] : $cell}]
	set i1 [dict get $r kitindex index_1]
	set i2 [dict get $r kitindex index_2]
	set sizes {}
	foreach a [dict get $r arcs] {
	    dict for {type tb} [dict get $a tables] {
		lappend sizes "[llength [dict get $tb index_1]] x [llength [dict get $tb index_2]]"
	    }
	}
	append t [format "| %s | %s | %s | %s to %s | %s to %s | %d x %d | %s |\n" $cell \
	    [dict get $r view] $of [lindex $i1 0] [lindex $i1 end] [lindex $i2 0] [lindex $i2 end] \
	    [llength [dict get $r grid slews]] [llength [dict get $r grid loads]] \
	    [join [lsort -unique $sizes] ", "]]
    }
    append t "\n## Where one effort line does not cover the range\n\n"
    append t "The effort line d = tau (g h + p) is fitted at the fastest input transition\n"
    append t "over every load of the sweep.  Its miss at each load (per cent of ngspice):\n\n"
    foreach r $results {
	set cell [dict get $r cell]
	foreach ar [dict get $r arcs] {
	    set arcid [dict get $ar arc id]
	    set s0 [lindex [dict get $r grid slews] 0]
	    foreach edge {rise fall} {
		set l [dict get $ar lines cell_$edge]
		set cells {}
		set worst 0.0
		foreach p [dict get $ar points cell_$edge] {
		    lassign $p s c y
		    if {$s != $s0} continue
		    set h [expr {$c / [dict get $ar cin]}]
		    set e [expr {100.0 * ([dict get $l a] + [dict get $l b] * $h - $y) / $y}]
		    lappend cells [format "%.3g pF %+.1f %%" $c $e]
		    set worst [expr {max($worst, abs($e))}]
		}
		if {$worst > 10.0} {
		    append t "- $cell [dict get $r view] $arcid $edge (worst [format %.1f $worst] %): [join $cells {, }]\n"
		}
	    }
	}
    }
    append t "\nEvery arc and edge not listed stays within 10 % of its line.  The tables do\n"
    append t "not come from the line alone: each table is the fitted form of effort.tcl\n"
    append t "(the line plus an input-slope term) plus a natural cubic spline through its\n"
    append t "residuals at the swept points, so the written model passes through every\n"
    append t "swept point and bends between them as the data bend; the BiCMOS buffers are\n"
    append t "swept on a 9 x 11 grid geometric over the whole index range (the kit cells\n"
    append t "on 7 x 7).  The unseen-point and grid checks below judge the result.\n"
    append t "\n## Table models over the sweep (the fitted form's weighted residual, relative above 40 ps, before the spline takes it up)\n\n"
    append t "| cell | view | arc | table | rms | worst |\n|---|---|---|---|---|---|\n"
    foreach r $results {
	set cell [dict get $r cell]
	set view [dict get $r view]
	foreach a [dict get $r arcs] {
	    dict for {type m} [dict get $a models] {
		append t [format "| %s | %s | %s | %s | %.2f %% | %.2f %% |\n" $cell $view \
		    [dict get $a arc id] $type [expr {100 * [dict get $m rms]}] [expr {100 * [dict get $m worst]}]]
	    }
	}
    }
    append t "\n## Checks\n\n"
    append t "unseen and grid: value is the worst error over its allowance\n"
    append t "max(unseen_worst_rel x value, unseen_worst_abs), at most 1 passes;\n"
    append t "capacitance: the same with cap_rel and cap_abs; kitmedian, path and\n"
    append t "effort: relative error; function, sense and readers: count of misses.\n\n"
    append t [RowsTable $rows]
    append t "\n## Leakage power per input state\n\n"
    append t "The DC power drawn from the VDD pin at the operating point of the cell\n"
    append t "alone (templates/leakage.sp.tmpl), written as leakage_power with its\n"
    append t "when, and their mean as cell_leakage_power.\n\n"
    append t "| cell | view | state | pW |\n|---|---|---|---|\n"
    foreach r $results {
	set sum 0.0
	set n 0
	foreach lk [dict get $r leakage] {
	    lassign $lk when w
	    append t [format "| %s | %s | %s | %.4g |\n" [dict get $r cell] [dict get $r view] $when [expr {1e12 * $w}]]
	    set sum [expr {$sum + $w}]
	    incr n
	}
	append t [format "| %s | %s | mean (cell_leakage_power) | %.4g |\n" [dict get $r cell] \
	    [dict get $r view] [expr {1e12 * $sum / max(1, $n)}]]
    }
    append t "\n## Pin capacitance beside the kit's figures\n\n"
    append t "A figure, not a gate: the kit does not say how its figure is defined.\n\n"
    append t "| cell | view | pin | rise fF | fall fF | kit rise fF | kit fall fF | rise vs kit | fall vs kit |\n"
    append t "|---|---|---|---|---|---|---|---|---|\n"
    foreach p $pins {
	lassign $p cell view pin r f kr kf
	append t [format "| %s | %s | %s | %.3f | %.3f | %.3f | %.3f | %+.1f %% | %+.1f %% |\n" \
	    $cell $view $pin [expr {1000 * $r}] [expr {1000 * $f}] [expr {1000 * $kr}] [expr {1000 * $kf}] \
	    [expr {100.0 * ($r - $kr) / $kr}] [expr {100.0 * ($f - $kf) / $kf}]]
    }
    append t "\n## Pictures\n\n"
    append t "Delay against h per input transition, the table model and the effort line\n"
    append t "(gnuplot):\n\n"
    foreach r $results {
	foreach png [zibel::plot effort $r [file join $out $corner plots]] {
	    append t "- plots/[file tail $png]\n"
	}
    }
    set omitted [zibel::flow omitted $out $corner]
    append t "\n## Arcs left out of the written files\n\n"
    if {![llength $omitted]} {
	append t "None.\n"
    }
    foreach o $omitted {
	append t "- [lrange $o 0 2]: [lindex $o 3]\n"
    }
    set f [open [file join $out $corner report.md] w]
    puts -nonewline $f $t
    close $f
}

package provide zibel::main 0.1
