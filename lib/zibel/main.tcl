# main.tcl --
#
#	The jobs of the command line: run (characterise, write, sign off),
#	check (sign off the files written), unmet (the list of unmet
#	figures) and bench (runs and time against a brute-force sweep).
#
#	Data representation: check rows as in check.tcl; OUT/CORNER/checks.txt
#	holds one row a line (a Tcl dict), the last line "end".

namespace eval zibel::main {
    namespace export run signoff report figures
}

# zibel::main --
#	Dispatches a job.
# Arguments: cmd, out, corner.
# Result: exit status (0 when every gate passed).
proc zibel::main {cmd out corner} {
    switch -- $cmd {
	run {
	    zibel::flow char $out $corner
	    return [zibel::main::signoff $out $corner 1]
	}
	check {
	    return [zibel::main::signoff $out $corner 0]
	}
	unmet {
	    zibel::unmet print $out
	    return 0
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
#	arc that misses the unseen-point limits is left out of its Liberty
#	file and put on the unmet list with its error (omitted.txt), and the
#	checks run on the files as rewritten.
# Arguments: out, corner, omit (0 or 1).
# Result: 0 when every gate row passed, 1 otherwise.
proc zibel::main::signoff {out corner omit} {
    # The unseen-point check decides what is written: it must run.
    set rows [zibel::check unseen $out $corner]
    set ofile [file join $out $corner omitted.txt]
    if {$omit} {
	file delete -force $ofile
	set misses {}
	foreach row $rows {
	    if {![dict get $row pass]} {
		set key [list [dict get $row cell] [dict get $row view] [dict get $row arc]]
		dict lappend misses $key "[dict get $row item] worst [format %.2f [dict get $row value]] of the allowance: [dict get $row detail]"
	    }
	}
	if {[dict size $misses]} {
	    set f [open $ofile w]
	    set omitList {}
	    dict for {key errs} $misses {
		puts $f [list {*}$key [join $errs "; "]]
		lappend omitList [list {*}$key [join $errs "; "]]
	    }
	    close $f
	    set views {}
	    foreach key [dict keys $misses] {
		lassign $key cell view
		set r [zibel::flow load $out $corner $cell $view]
		zibel::flow write $out $corner $r {} $omitList
		dict set views $view 1
	    }
	    foreach view [dict keys $views] {
		zibel::flow library $out $corner $view $omitList
	    }
	    # The rows of the arcs left out stay as evidence, marked so; the
	    # arcs are on the unmet list, not in the gate.
	    set kept {}
	    foreach row $rows {
		set key [list [dict get $row cell] [dict get $row view] [dict get $row arc]]
		if {[dict exists $misses $key]} {
		    dict set row omitted 1
		    dict set row check unseen-omitted
		    lappend kept $row
		}
	    }
	    # What stays written is judged again.
	    set rows [concat $kept [zibel::check unseen $out $corner]]
	}
    }
    foreach {name script} {
	kitmedian {zibel::check kitmedian $out $corner}
	entries   {zibel::check entries $out $corner}
	effort    {zibel::check effort $out $corner}
	path      {zibel::check path $out $corner}
	readers   {Readers $out $corner}
    } {
	# A check that cannot run fails: its row says why.
	if {[catch $script res opt]} {
	    puts stderr "zibel: the $name check could not run: $res"
	    lappend rows [dict create check $name cell - view - arc - item "could not run" \
		value error limit - pass 0 detail $res]
	} else {
	    lappend rows {*}$res
	}
    }
    set file [file join $out $corner checks.txt]
    set f [open $file w]
    foreach row $rows {
	puts $f $row
    }
    puts $f end
    close $f
    report $out $corner $rows
    figures $rows
    set failed 0
    set left 0
    foreach row $rows {
	if {[dict exists $row omitted]} {
	    incr left
	} elseif {![dict get $row pass]} {
	    incr failed
	}
    }
    puts "checks: [expr {[llength $rows] - $failed - $left}] passed, $failed failed,\
	$left of arcs left out of the written files (on the unmet list)"
    expr {$failed ? 1 : 0}
}

# zibel::main::Readers --
#	OpenSTA reads each written file with no error or warning (every line
#	of its log understood); Yosys maps a small design with the written
#	libraries of the plain view and uses only written cells.
proc zibel::main::Readers {out corner} {
    set rows {}
    set files {}
    foreach cell [zibel::flow spine] {
	foreach view [zibel::flow views $cell] {
	    lappend files [list $cell $view [zibel::flow libfile $out $corner $cell $view]]
	}
    }
    foreach view {plain extracted} {
	lappend files [list library $view [zibel::flow libraryfile $out $corner $view]]
    }
    foreach fv $files {
	lassign $fv cell view f
	set r [zibel::sta readcheck $f [file join $out $corner runs sta_read_${cell}_$view]]
	set bad [dict get $r lines]
	lappend rows [dict create check opensta cell $cell view $view arc - \
	    item read_liberty value [llength $bad] limit 0 pass [dict get $r ok] \
	    detail "lines not understood: [join $bad { | }]"]
    }
    set y [zibel::yosys map [list [zibel::flow libraryfile $out $corner plain]] \
	[file join $::zibel::check::root synth small.v] small \
	[file join $out $corner runs yosys]]
    lappend rows [dict create check yosys cell library view plain arc - item "abc -liberty" \
	value [llength [dict get $y unknown]] limit 0 pass [dict get $y ok] \
	detail "mapped cells: [dict get $y cells]; not written: [dict get $y unknown]"]
    return $rows
}

# zibel::main::Verdict --
#	A row's verdict as printed: pass, FAIL, or "left out" for an arc
#	that missed and is not in the written file.
proc zibel::main::Verdict {r} {
    if {[dict exists $r omitted]} {
	return "left out"
    }
    expr {[dict get $r pass] ? "pass" : "FAIL"}
}

# zibel::main::figures --
#	Prints every row with its limit.
proc zibel::main::figures {rows} {
    puts "unseen, table: value = worst error / max(unseen_worst_rel x ngspice, unseen_worst_abs)"
    puts "capacitance:   value = error / max(cap_rel x AC, cap_abs); at most 1 passes"
    puts "kitmedian, path, effort: value = relative error; function, sense, readers: count of misses"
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
}

# zibel::main::report --
#	Writes OUT/CORNER/report.md: tau, the effort numbers g and p of each
#	arc and edge, the fits, the runs, and every check row.
proc zibel::main::report {out corner rows} {
    set inv [zibel::flow load $out $corner sg13g2_inv_1 plain]
    set tau [zibel::flow tau $inv]
    # The char results of every cell and view, loaded once.
    set results {}
    foreach cell [zibel::flow spine] {
	foreach view [zibel::flow views $cell] {
	    lappend results [zibel::flow load $out $corner $cell $view]
	}
    }
    set t "# Zibel spine at $corner\n\n"
    append t "Made by `bin/zibel run -corner $corner` (or `bin/zibel check` on its files);\n"
    append t "every figure below comes from that run's own ngspice runs.\n\n"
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
    append t "\n## Table models over the sweep (weighted residual, relative above 40 ps)\n\n"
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
    append t "unseen and table: value is the worst error over its allowance\n"
    append t "max(unseen_worst_rel x value, unseen_worst_abs), at most 1 passes;\n"
    append t "capacitance: the same with cap_rel and cap_abs; kitmedian, path and\n"
    append t "effort: relative error; function, sense and readers: count of misses.\n\n"
    append t "| check | cell | view | arc | item | value | limit | verdict | detail |\n"
    append t "|---|---|---|---|---|---|---|---|---|\n"
    foreach r $rows {
	set v [dict get $r value]
	if {[string is double -strict $v] && ![string is integer -strict $v]} {
	    set v [format %.4f $v]
	}
	append t "| [dict get $r check] | [dict get $r cell] | [dict get $r view] | [dict get $r arc] | [dict get $r item] | $v | [dict get $r limit] | [Verdict $r] | [dict get $r detail] |\n"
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
