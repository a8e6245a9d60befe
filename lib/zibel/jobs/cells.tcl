# cells.tcl --
#
#	The jobs of the cells (part of package zibel::main): run's cells,
#	cells, char and check.  The sign-off judges and the writer writes:
#	the cells' Liberty files are first written as drafts
#	(OUT/CORNER/draft/, zibel::flow draft), the accuracy checks (unseen
#	points and every grid entry) judge the drafts and decide which arcs
#	are left out, and only then does the writer write the files, once.
#	The other checks judge the files as written.
#
#	Data representation: check rows as zibel::check gives them;
#	OUT/CORNER/checks.txt holds one row a line (a Tcl dict), the last
#	line "end"; OUT/CORNER/omitted.txt one arc left out a line, {cell
#	view arc error}.

package require zibel::flow
package require zibel::file
package require zibel::cell
package require zibel::check
package require zibel::rulecheck
package require zibel::report
package require zibel::ref

namespace eval zibel::main {
    # The netlist of the timed path (sta/chain4.v).
    variable chainFile [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] sta chain4.v]
}

# zibel::main::Cells --
#	The cells job: characterise, judge, write and sign off the cells
#	named (all when none is).
# Arguments: j, the job's dict (main.tcl).
# Result: 0 when every gate row passed, 1 otherwise.
proc zibel::main::Cells {j} {
    Judge [lindex [dict get $j corners] 0] [dict get $j cells]
}

# zibel::main::Char --
#	The char job: characterise the cells and write their Liberty files,
#	with no sign-off.
# Arguments: j, the job's dict.
# Result: 0.
proc zibel::main::Char {j} {
    set c [lindex [dict get $j corners] 0]
    lassign [zibel::flow char $c [dict get $j cells]] results files
    lappend files {*}[zibel::flow write $c $results]
    foreach f $files {
	puts "wrote [Shown $f]"
    }
    return 0
}

# zibel::main::Check --
#	The check job: every check again on the files in place, as written;
#	nothing is left out or written but the checks and the report.
# Arguments: j, the job's dict.
# Result: 0 when every gate row passed, 1 otherwise.
proc zibel::main::Check {j} {
    set c [lindex [dict get $j corners] 0]
    set cells [zibel::flow built [dict get $c out] [dict get $c name]]
    set expect [zibel::flow expected $cells]
    set facts [zibel::ref facts [dict get $c name]]
    signoff $c $facts [Accuracy [dict get $c out] $facts $expect] $cells
}

# zibel::main::Judge --
#	Characterises the cells at a corner, judges the drafts of their
#	Liberty files (the accuracy checks), writes the files without the
#	arcs that missed, and signs them off (signoff).  An arc that misses
#	the unseen-point or the grid limits is left out of its Liberty file
#	and put on the unmet list with its error (omitted.txt), its rows kept
#	as evidence, and the accuracy checks run again on the files as
#	written; a cell and view whose arcs were all left out fails the run.
# Arguments: corner, a corner dict; cells, the cells (empty: all).
# Result: 0 when every gate row passed, 1 otherwise.
proc zibel::main::Judge {corner cells} {
    set out [dict get $corner out]
    set name [dict get $corner name]
    lassign [zibel::flow char $corner $cells] results
    set expect [zibel::flow expected $cells]
    # The sign-off resolves its own facts of the corner (zibel::ref),
    # once for the job.
    set facts [zibel::ref facts $name]
    # The accuracy checks decide what is written: they must run.
    set draft [zibel::flow draft $corner $results]
    set rows [Accuracy $draft $facts $expect]
    Undraft $corner $draft
    set omit {}
    set misses {}
    foreach row $rows {
	if {![dict get $row pass] && [dict get $row arc] ne "-"} {
	    set id [ArcId $results $row]
	    set key [list [dict get $row cell] [dict get $row view] $id]
	    dict lappend misses $key "[dict get $row check] [dict get $row item] worst [format %.2f [dict get $row value]] of the allowance: [dict get $row detail]"
	}
    }
    dict for {key errs} $misses {
	lappend omit [list {*}$key [join $errs "; "]]
    }
    if {[llength $omit]} {
	zibel::file write [::file join [dict get $corner dir] omitted.txt] [join $omit \n]\n
    }
    zibel::flow write $corner $results $omit
    if {[llength $omit]} {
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
	set rows [concat $kept [Accuracy $out $facts $expect]]
	lappend rows {*}[AllLeftOut $out $name $expect $omit]
    }
    signoff $corner $facts $rows $cells
}

# zibel::main::Undraft --
#	Moves the run folders of the checks on the drafts beside the
#	corner's own (OUT/CORNER/runs/) and removes the drafts.
# Arguments: corner; draft, the drafts' output folder.
proc zibel::main::Undraft {corner draft} {
    set runs [::file join $draft [dict get $corner name] runs]
    set to [::file join [dict get $corner dir] runs]
    ::file mkdir $to
    foreach d [glob -nocomplain -directory $runs *] {
	set dest [::file join $to [::file tail $d]]
	::file delete -force $dest
	::file rename $d $dest
    }
    ::file delete -force $draft
}

# zibel::main::signoff --
#	The checks of the written files beyond the accuracy checks, then the
#	rows saved, shown and reported.
# Arguments: corner, a corner dict; facts, the sign-off's own facts of
#	the corner (zibel::ref facts); rows, the rows of the accuracy
#	checks; cells, the cells of the job (empty: all).
# Result: 0 when every gate row passed, 1 otherwise.
proc zibel::main::signoff {corner facts rows cells} {
    set out [dict get $corner out]
    set expect [zibel::flow expected $cells]
    foreach {check script} {
	kitmedian {zibel::check kitmedian $out $facts $expect}
	entries   {zibel::check entries $out $facts $expect}
	effort    {zibel::check effort $out $facts $expect}
	path      {Path $out $facts $cells}
	readers   {zibel::check readers $out $facts $expect}
	rules     {Rules $out $facts $expect $cells}
    } {
	lappend rows {*}[Guarded $check $script]
    }
    SaveRows [::file join [dict get $corner dir] checks.txt] $rows
    set pins [zibel::report pins $corner $expect]
    zibel::report cells $corner [RowsTable $rows] $pins $expect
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
# Arguments: out; facts, the sign-off's facts of the corner; cells, the
#	cells of the job (empty: all).
# Result: rows.
proc zibel::main::Path {out facts cells} {
    set missing [Missing $cells]
    if {[llength $missing]} {
	return [list [NotRun path "the timed path" $missing]]
    }
    zibel::check path $out $facts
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
# Arguments: out; facts, the sign-off's facts of the corner; expect;
#	cells, the cells of the job.
# Result: rows.
proc zibel::main::Rules {out facts expect cells} {
    set rows {}
    foreach check {leakage limits stamp} {
	lappend rows {*}[Guarded $check [list zibel::rulecheck $check $out $facts $expect]]
    }
    set missing [Missing $cells]
    if {[llength $missing]} {
	lappend rows [NotRun power "report_power on the timed path" $missing]
	return $rows
    }
    lappend rows {*}[zibel::rulecheck power $out $facts]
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
# Arguments: out, the output folder of the files judged (the drafts' or
#	the job's); facts, the sign-off's facts of the corner; expect.
# Result: rows.
proc zibel::main::Accuracy {out facts expect} {
    set rows {}
    foreach name {unseen grid} {
	lappend rows {*}[Guarded $name [list zibel::check $name $out $facts $expect]]
    }
    return $rows
}

# zibel::main::ArcId --
#	The characterised arc that a check row names ("A->Y", with "when
#	COND" for a conditional arc).
# Arguments: results, the char results; row, a check row.
# Result: the arc's id in the char result.
proc zibel::main::ArcId {results row} {
    foreach r $results {
	if {[dict get $r cell] ne [dict get $row cell] || [dict get $r view] ne [dict get $row view]} {
	    continue
	}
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

package provide zibel::main 0.1
