# rows.tcl --
#
#	How check rows are shown and kept (part of package zibel::main): a
#	table on stdout with each row's limit and verdict, a markdown table
#	for the reports, and checks.txt, one row a line (a Tcl dict), the
#	last line "end".

package require zibel::file
package require zibel::spec

# zibel::main::SaveRows --
#	Writes check rows, one Tcl dict a line, the last line "end".
# Arguments: file, rows.
proc zibel::main::SaveRows {file rows} {
    set text {}
    foreach row $rows {
	append text $row\n
    }
    zibel::file write $file ${text}end\n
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

package provide zibel::main 0.1
