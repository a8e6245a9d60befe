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
#	arc that misses the unseen-point or the grid limits is left out of
#	its Liberty file and put on the unmet list with its error
#	(omitted.txt), and the checks run on the files as rewritten.  A cell
#	and view whose arcs were all left out fails the run.
# Arguments: out, corner, omit (0 or 1).
# Result: 0 when every gate row passed, 1 otherwise.
proc zibel::main::signoff {out corner omit} {
    set expect [zibel::flow expected]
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
		zibel::flow library $out $corner $view $omitList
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
    set pins [PinFigures $out $corner]
    report $out $corner $rows $pins
    figures $rows
    foreach p $pins {
	puts [format "pin capacitance %s %s %s: written rise %.3f fF fall %.3f fF, kit rise %.3f fF fall %.3f fF (%+.1f %%, %+.1f %%; a figure, not a gate)" \
	    {*}[lrange $p 0 2] {*}[lmap x [lrange $p 3 6] {expr {1000 * $x}}] \
	    [expr {100.0 * ([lindex $p 3] - [lindex $p 5]) / [lindex $p 5]}] \
	    [expr {100.0 * ([lindex $p 4] - [lindex $p 6]) / [lindex $p 6]}]]
    }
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

# zibel::main::Accuracy --
#	The checks that judge a written model against direct runs and decide
#	what is written: unseen points and every grid entry.  A check that
#	cannot run gives a failing row.
proc zibel::main::Accuracy {out corner expect} {
    set rows {}
    foreach name {unseen grid} {
	if {[catch {zibel::check $name $out $corner $expect} res]} {
	    puts stderr "zibel: the $name check could not run: $res"
	    lappend rows [dict create check $name cell - view - arc - item "could not run" \
		value error limit - pass 0 detail $res]
	} else {
	    lappend rows {*}$res
	}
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
# Arguments: out, corner.
# Result: list of {cell view pin rise fall kitrise kitfall} (pF).
proc zibel::main::PinFigures {out corner} {
    set kitfile [zibel::kit liberty [zibel::spec corner $corner]]
    set res {}
    foreach cv [zibel::flow expected] {
	lassign $cv cell view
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
    puts "unseen, grid: value = worst error / max(unseen_worst_rel x ngspice, unseen_worst_abs)"
    puts "capacitance:  value = error / max(cap_rel x measured, cap_abs); at most 1 passes"
    puts "kitmedian, path, effort: value = relative error; function, sense, library, readers: count of misses"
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
proc zibel::main::report {out corner rows {pins {}}} {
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
    append t "unseen and grid: value is the worst error over its allowance\n"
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
