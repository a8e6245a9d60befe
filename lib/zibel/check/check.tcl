# check.tcl --
#
#	The sign-off of written Liberty files, judged against the limits of
#	the Zibel specification, section 4.1: package zibel::check, whose
#	files lie in this folder and its folders cells/ (the checks of each
#	written cell file), path/ (the timed path) and readers/ (OpenSTA and
#	Yosys reading the written files).  It reads nothing of the
#	characterisation but the files under judgement: the Liberty files,
#	the effort numbers that the main job reports (OUT/CORNER/effort.txt)
#	and the netlists (the kit's, and the extracted netlists the main job
#	leaves in OUT/CORNER/netlists/).  The corner, the limits and the
#	thresholds come from zibel::ref, the Liberty files are read by
#	zibel::libread, the decks are its own (templates/check/) and run by
#	zibel::sim; no proc, deck, threshold reader, corner loader or result
#	of the characterisation is used, so that a fault there cannot cancel.
#	The facts of the corner (zibel::ref facts) are resolved once at each
#	check's boundary and passed down; every check takes a corner's name
#	or those facts.
#
#	The checks (the file that holds each):
#	    unseen     per arc and edge, points off every written index (some
#	               in the last interval of each axis), simulated directly,
#	               against the written tables as OpenSTA interpolates them
#	               (cells/unseen.tcl)
#	    grid       every entry of every written table against a direct
#	               run at its own index point (cells/unseen.tcl)
#	    kitmedian  per arc and table, median relative error at the kit's
#	               grid points against the kit's shipped table
#	               (cells/kitmedian.tcl)
#	    entries    capacitance (cells/pincap.tcl), function (a transient
#	               walk through every vector, cells/function.tcl),
#	               timing_sense (read from that walk), and each library
#	               file's cells equal to the cell files (cells/entries.tcl)
#	    effort     the reported g and p of every arc and edge, and tau,
#	               against direct runs at loads off the written index
#	               (cells/effort.tcl)
#	    path       a chain timed by OpenSTA against ngspice of the same
#	               chain: the whole path and each stage's delay and output
#	               transition; a stage driven by another cell's real
#	               output takes the class bound, and is judged again
#	               (path-ramp) against the chain driven from it by a
#	               linear ramp of the real transition (path/path.tcl)
#	    readers    OpenSTA reads every written file, Yosys maps a small
#	               design with the plain library (readers/readers.tcl)
#	A check that cannot run raises an error naming what is missing; one
#	that judged nothing returns a failing row that says so.
#
#	Data representation: a row is a dict
#	    check  unseen grid kitmedian capacitance function sense library
#	           effort path path-ramp opensta yosys (a check that judged
#	           nothing or could not run for a cell has a row of its own
#	           name, item "judged nothing" or "could not run")
#	    cell view arc item   what was judged (item e.g. cell_rise)
#	    value  the measured error (relative unless the check says)
#	    limit  the limit it was judged against
#	    pass   1 or 0
#	    detail words on the worst point
#	A written cell ("judged", cells/judged.tcl) is a dict cell view file
#	info (libread cellinfo) netlist ports corner th models dir.

package require zibel::ref
package require zibel::libread

namespace eval zibel::check {
    namespace export within score files cellfile libraryfile unseen \
	unseenpoints indexes grid kitmedian vectors evaluate level \
	judged prepared reference chain entries effort path readers
    namespace ensemble create

    variable tables {cell_rise cell_fall rise_transition fall_transition}
}

# zibel::check::within --
#	Whether a value agrees with a reference within a relative or an
#	absolute limit, whichever is larger.
# Arguments: y, the value; ref, the reference; rel, abs, the limits.
# Result: 1 or 0.
proc zibel::check::within {y ref rel abs} {
    expr {abs($y - $ref) <= max($rel * abs($ref), $abs) ? 1 : 0}
}

# zibel::check::score --
#	An error as a fraction of its allowance: |y - ref| / max(rel |ref|, abs).
#	A score of at most 1 passes.
proc zibel::check::score {y ref rel abs} {
    expr {abs($y - $ref) / max($rel * abs($ref), $abs)}
}

# zibel::check::Row --
#	A result row.
proc zibel::check::Row {check cell view arc item value limit pass {detail {}}} {
    dict create check $check cell $cell view $view arc $arc item $item \
	value $value limit $limit pass $pass detail $detail
}

# zibel::check::Nothing --
#	The failing row of a check that judged nothing.
proc zibel::check::Nothing {check what} {
    Row $check - - - "judged nothing" 0 - 0 "the $check check judged no $what"
}

# zibel::check::Median --
#	The median of a list of numbers.
proc zibel::check::Median {xs} {
    set s [lsort -real $xs]
    set n [llength $s]
    if {!$n} {
	error "no values"
    }
    if {$n % 2} {
	return [lindex $s [expr {$n / 2}]]
    }
    expr {0.5 * ([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]])}
}

# zibel::check::files --
#	The written Liberty files of a corner: one per cell and view (the
#	cells named in expect must all be there) and the one-library file
#	of each view.
# Arguments: out; corner, its name or facts (zibel::ref facts); expect,
#	list of {cell view}.
# Result: dict cells {{cell view file} ...} libraries {{view file} ...}.
# Errors: ZIBEL CHECK MISSING naming a missing file.
proc zibel::check::files {out corner expect} {
    set corner [zibel::ref cornername $corner]
    set w [Written $out $corner $expect]
    foreach c [dict get $w cells] {
	set f [lindex $c 2]
	if {![file exists $f]} {
	    return -code error -errorcode [list ZIBEL CHECK MISSING $f] \
		"Liberty file $f is missing: run \"zibel char\" first"
	}
    }
    set libs {}
    foreach view [dict get $w views] {
	set f [libraryfile $out $corner $view]
	if {![file exists $f]} {
	    return -code error -errorcode [list ZIBEL CHECK MISSING $f] \
		"Liberty file $f is missing: run \"zibel char\" first"
	}
	lappend libs [list $view $f]
    }
    dict create cells [dict get $w cells] libraries $libs
}

# zibel::check::Written --
#	Where the cell files of expect are written, whether or not they
#	exist, and the views they belong to.
# Arguments: out; corner, a corner's name; expect, list of {cell view}.
# Result: dict cells {{cell view file} ...} views {view ...} (in the
#	order of expect).
proc zibel::check::Written {out corner expect} {
    set cells {}
    set views {}
    foreach cv $expect {
	lassign $cv cell view
	lappend cells [list $cell $view [cellfile $out $corner $cell $view]]
	if {$view ni $views} {
	    lappend views $view
	}
    }
    dict create cells $cells views $views
}

# zibel::check::cellfile --
#	Where the main job writes the Liberty file of one cell and view.
# Arguments: out; corner, a corner's name; cell; view.
# Result: the path (whether or not it exists).
proc zibel::check::cellfile {out corner cell view} {
    file join $out $corner $view $cell.lib
}

# zibel::check::libraryfile --
#	Where the main job writes the one-library file of a view.
# Arguments: out; corner, a corner's name; view.
# Result: the path (whether or not it exists).
proc zibel::check::libraryfile {out corner view} {
    file join $out $corner $view zibel_${view}_$corner.lib
}

# zibel::check::EachCell --
#	Runs one check on every written cell file; an error in one cell
#	becomes a failing row of that cell ("could not run") and the others
#	go on; a check that gave no row at all fails with a row that says it
#	judged nothing.
# Arguments: check, its name; out; corner, its name or facts (resolved
#	here once for every cell); expect, list of {cell view};
#	cmd, a command prefix called with a judged cell (prepared when
#	prepare is 1) that returns rows; what, what the check judges (for
#	the empty row).
# Result: rows.
proc zibel::check::EachCell {check out corner expect cmd what {prepare 1}} {
    set rows {}
    set fs [files $out $corner $expect]
    # Facts that cannot be resolved fail each cell's judged, as a row.
    if {![catch {zibel::ref facts $corner} facts]} {
	set corner $facts
    }
    foreach w [dict get $fs cells] {
	lassign $w cell view file
	if {[catch {
	    set j [judged $out $corner $cell $view $file $check]
	    if {$prepare} {
		set j [prepared $j]
	    }
	    {*}$cmd $j
	} res opt]} {
	    lappend rows [Row $check $cell $view - "could not run" error - 0 $res]
	} else {
	    lappend rows {*}$res
	}
    }
    if {![llength $rows]} {
	lappend rows [Nothing $check $what]
    }
    return $rows
}

package provide zibel::check 0.1
