# rules.tcl --
#
#	The sign-off of the design-rule, power and stamp entries of the
#	written Liberty files (Zibel specification, section 3.7): package
#	zibel::rulecheck, whose files lie in this folder.  Like zibel::check
#	it reads nothing of the characterisation but the files under
#	judgement and the netlists: the corner, the limits and the
#	thresholds come from zibel::ref, the files are read by
#	zibel::libread and found by zibel::check files and judged, the decks
#	are its own (templates/check/leakage.sp.tmpl; the points deck of
#	zibel::check reference for the runs at the limits) and run by
#	zibel::sim, OpenSTA by zibel::sta.
#
#	The checks (each file says what it judges and with what tolerance):
#	    leakage     leakage_power per input state and cell_leakage_power
#	                (leakage.tcl)
#	    limits      max_capacitance, max_transition,
#	    limit-run   default_max_transition, and direct runs at the
#	                written limits (limits.tcl)
#	    stamp       the comment stamp at the top of each file (stamp.tcl)
#	    power       OpenSTA's report_power on the chain sta/chain4.v
#	                (power.tcl)
#	A check that cannot run for a file (a file missing or unreadable, a
#	deck that fails, sta missing, a line of OpenSTA's report that is not
#	understood) gives a failing row that says so, item "could not run";
#	a check that judged nothing fails with a row that says so.
#
#	Data representation: a row is a dict as zibel::check's (check cell
#	view arc item value limit pass detail); leakage rows of a state also
#	have written and ngspice (W, when there are values) and state (dict
#	pin -> 0/1); power rows have sta and expect (W).

package require zibel::ref
package require zibel::libread
package require zibel::check

namespace eval zibel::rulecheck {
    namespace export run leakage limits stamp power measure
    namespace ensemble create

    # Units of leakage_power_unit.
    variable prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1}
}

# zibel::rulecheck::Row --
#	A result row.
proc zibel::rulecheck::Row {check cell view arc item value limit pass {detail {}}} {
    dict create check $check cell $cell view $view arc $arc item $item \
	value $value limit $limit pass $pass detail $detail
}

# zibel::rulecheck::Failed --
#	The failing row of a check that could not run for a file or cell.
proc zibel::rulecheck::Failed {check cell view msg} {
    Row $check $cell $view - "could not run" error - 0 $msg
}

# zibel::rulecheck::Nothing --
#	The failing row of a check that judged nothing.
proc zibel::rulecheck::Nothing {check} {
    Row $check - - - "judged nothing" 0 - 0 "the $check check judged nothing"
}

# zibel::rulecheck::StateName --
#	An input state as a when condition: "!A&B".
proc zibel::rulecheck::StateName {v} {
    set terms {}
    dict for {p b} $v {
	lappend terms [expr {$b ? $p : "!$p"}]
    }
    join $terms &
}

# zibel::rulecheck::ArcName --
#	An arc as the rows name it: FROM->TO, with its when condition.
proc zibel::rulecheck::ArcName {la} {
    set n "[dict get $la from]->[dict get $la to]"
    if {[dict get $la when] ne {}} {
	append n " when [dict get $la when]"
    }
    return $n
}

# zibel::rulecheck::Unit --
#	The leakage_power_unit of a library group in W.
# Arguments: lib, the library group; file, for messages.
# Result: {W text}, the unit in W and as written.
# Errors: ZIBEL CHECK LIBERTY naming the file when it is missing or not
#	one of 1, 10, 100 of fW, pW, nW, uW, mW or W.
proc zibel::rulecheck::Unit {lib file} {
    variable prefixes
    set u [zibel::libread attr $lib leakage_power_unit {}]
    if {$u eq {}} {
	return -code error -errorcode [list ZIBEL CHECK LIBERTY $file] \
	    "Liberty file $file has no leakage_power_unit"
    }
    if {![regexp {^\s*(1|10|100)\s*([fpnum]?)W\s*$} $u -> k p]} {
	return -code error -errorcode [list ZIBEL CHECK LIBERTY $file] \
	    "Liberty file $file: leakage_power_unit \"$u\" is not a power unit"
    }
    list [expr {$k * [dict get $prefixes $p]}] [string trim $u]
}

# zibel::rulecheck::Cellgroup --
#	A written cell file read whole: its library group and its one cell
#	group.
# Result: {lib cellgroup}.
proc zibel::rulecheck::Cellgroup {file} {
    set lib [zibel::libread file $file]
    list $lib [lindex [zibel::libread cells $lib] 0]
}

# zibel::rulecheck::EachFile --
#	Runs a check on every written cell file: a judged cell (zibel::check
#	judged), with zibel::check's truth table, sensitising states and pin
#	capacitances when prepare is 1, and its file's library and cell
#	groups.  An error in one file becomes a failing row of that file
#	("could not run") and the others go on; a missing file fails the
#	check with one row.
# Arguments: check, out; corner, its name or facts (zibel::ref facts,
#	resolved here once for every file); expect; cmd, a command prefix
#	called with j, lib, cellgroup that returns rows; prepare.
# Result: rows.
proc zibel::rulecheck::EachFile {check out corner expect cmd {prepare 0}} {
    if {[catch {zibel::check files $out $corner $expect} fs]} {
	return [list [Failed $check - - $fs]]
    }
    set rows {}
    # Facts that cannot be resolved fail each file's judged, as a row.
    if {![catch {zibel::ref facts $corner} facts]} {
	set corner $facts
    }
    foreach w [dict get $fs cells] {
	lassign $w cell view file
	if {[catch {
	    set j [zibel::check judged $out $corner $cell $view $file $check]
	    if {$prepare} {
		# zibel::check's preparation (its function walk and pin
		# capacitance), as zibel::check reference needs it; its decks
		# are the other checks', taken from memory in the main job.
		set j [zibel::check prepared $j]
	    }
	    lassign [Cellgroup $file] lib cg
	    {*}$cmd $j $lib $cg
	} res]} {
	    lappend rows [Failed $check $cell $view $res]
	} else {
	    lappend rows {*}$res
	}
    }
    if {![llength $rows]} {
	lappend rows [Nothing $check]
    }
    return $rows
}

# zibel::rulecheck::run --
#	Every check of zibel::rulecheck.
# Arguments: out; corner, its name or facts (zibel::ref facts, resolved
#	here once for every check); expect, list of {cell view}.
# Result: rows.
proc zibel::rulecheck::run {out corner expect} {
    set rows {}
    if {![catch {zibel::ref facts $corner} facts]} {
	set corner $facts
    }
    foreach check {leakage limits stamp} {
	if {[catch {$check $out $corner $expect} res]} {
	    lappend rows [Failed $check - - $res]
	} else {
	    lappend rows {*}$res
	}
    }
    lappend rows {*}[power $out $corner]
    return $rows
}

package provide zibel::rulecheck 0.1
