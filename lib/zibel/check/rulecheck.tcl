# rulecheck.tcl --
#
#	The sign-off of the design-rule, power and stamp entries of the
#	written Liberty files (Zibel specification, section 3.7): leakage per
#	input state, cell_leakage_power, max_capacitance, max_transition,
#	default_max_transition and the comment stamp at the top of each
#	file.  Like zibel::check it reads nothing of the characterisation but
#	the files under judgement and the netlists: the corner, the limits
#	and the thresholds come from zibel::ref, the files are read by
#	zibel::libread and found by zibel::check files and judged, the decks
#	are its own (templates/check/leakage.sp.tmpl; the points deck of
#	zibel::check reference for the runs at the limits) and run by
#	zibel::sim, OpenSTA by zibel::sta.
#
#	The checks:
#	    leakage     per cell, view and input state, the written
#	                leakage_power against the sign-off's own operating
#	                point of the cell alone (templates/check/leakage.sp.tmpl:
#	                the DC power drawn from the VDD pin, V(VDD) I(VDD), at
#	                the corner's supply and temperature, inputs held at the
#	                state's rails by ideal sources, VSS at 0, outputs
#	                unloaded), the group found by evaluating each written
#	                when condition over every input state; a state that no
#	                group or more than one holds for, a group whose when
#	                is not one full input state (every input named once,
#	                true in exactly one state) or does not read, and a
#	                value that is not a number fail.  cell_leakage_power
#	                against the mean of the sign-off's states.  Each file
#	                needs a leakage_power_unit it can read; a library file
#	                must have the unit of its cell files.
#	    limits      max_capacitance of each output = the least, over the
#	                tables of its timing groups, of each table's greatest
#	                index_2 (the load that every one of them reaches);
#	                max_transition of an output = the same in index_1,
#	                of an input = the same over the tables of the arcs
#	                from it; default_max_transition of each file = the
#	                least over its cells and tables of each table's
#	                greatest index_1.  Equal as numbers within sameRel
#	                (value the relative difference).
#	    limit-run   per arc, a direct ngspice run at (the related input's
#	                written max_transition, the output's written
#	                max_capacitance) against each table's corner entry,
#	                with the unseen-point limits: a limit written at a
#	                point the tables do not end at, or a factor off, fails
#	    stamp       the first comment of each written file (cell files and
#	                one-library files) stands at the top and names Zibel, a
#	                revision (a git hash, "-dirty" allowed, or "unknown
#	                (not a git checkout)", after the word "revision"), a date (YYYY-MM-DD), the corner judged
#	                (after the word "corner") and a command that names
#	                Zibel (after the word "command", on its line); one
#	                row per item
#	    power       OpenSTA's report_power on the chain sta/chain4.v with
#	                the written Liberty files of its cells (plain view),
#	                its input held at 0 and then at 1 by set_case_analysis
#	                (sta/power.tcl): each instance's leakage against the
#	                written leakage_power of the state the instance is in,
#	                found by the sign-off evaluating the written functions
#	                along the chain itself (so that errors cannot cancel
#	                between instances); the total against the sum of those
#	                written values, and against the sum of the sign-off's
#	                own operating points of the same states (so that a
#	                value planted in a state the chain uses fails beyond
#	                powerRel); all within powerRel (1 %)
#	A check that cannot run for a file (a file missing or unreadable, a
#	deck that fails, sta missing, a line of OpenSTA's report that is not
#	understood) gives a failing row that says so, item "could not run";
#	a check that judged nothing fails with a row that says so.
#
#	How OpenSTA weighs the leakage groups (version 3.1.0 on this machine,
#	read from its power code and measured with a planted library of
#	distinct values on the chain): for each instance it evaluates each
#	leakage_power group's when condition with the constants of the
#	design (set_case_analysis, set_logic_zero/one, propagated through the
#	cells' functions).  A group whose when is then true gives the
#	instance's leakage alone (when two are true, the later in the file:
#	a duplicate of the state with 50 after one with 800 gave 50).  When
#	none is true, it takes the mean of the groups' values weighted by the
#	probability of each when from the pins' activities (0.5 a pin by
#	default; the constants were not used there: each of three groups of
#	a two-input cell got 0.25) plus cell_leakage_power times the
#	probability that no group covers (a group without when takes that
#	place where it exists).  cell_leakage_power alone is used only for a
#	cell with no leakage_power group.  So with every state written and
#	the chain's input held, OpenSTA's leakage of an instance is exactly
#	the written value of its state, and cell_leakage_power does not
#	enter; without constants (no case analysis) it reported the mean of
#	the states for every instance, even sg13g2_nand2_2 whose B is tied
#	to 1'b1 in the chain.
#
#	Tolerances (measured reasons):
#	    leakRel  0.01 of the value.  Two independent operating points of
#	             the same netlist (the sign-off's deck and one with other
#	             source names and polarities, another element order and
#	             a .nodeset of the output at half the supply), every
#	             state of sg13g2_inv_1, sg13g2_nand2_2, sg13g2_buf_8 and
#	             zibel_bicmos_x1 at typ, fast and slow, with gmin and
#	             abstol at 1e-18 (the template says why): they agreed
#	             within 2.5e-4 of the value (1.5e-4 but for
#	             sg13g2_nand2_2, A=1 B=0 at fast).  ngspice's default
#	             options move the kit cells' values by 1.8e-3 at most and
#	             the BiCMOS buffer's by 0.2 to 4.5 % (the solver's own
#	             conductances: an error, which this limit catches).
#	             1 % is 40 times the agreement, while a factor of 2 is an
#	             error of 50 or 100 % and a swap of the largest and the
#	             smallest state of a spine cell one of 24.8 % at least
#	             (sg13g2_inv_1 at typ, the closest pair: 40.7 and 54.1 pW;
#	             at fast and slow its states are 2.6 and 3.5 apart).
#	    leakAbs  1e-17 W: only keeps a reference of 0 from dividing by 0;
#	             the least state measured is 2.9e-11 W.
#	    sameRel  1e-6 of the value: the written limits and indexes carry
#	             at least six significant digits, so a written limit
#	             equal to an index value reads back equal within it.
#	    powerRel 0.01 (issue 8's 1 %): OpenSTA computes in single
#	             precision and prints seven digits (1e-7 of a value).  At
#	             typ the chain draws 1059 pW with its input at 0 and
#	             671 pW at 1; its least term, sg13g2_inv_1 in state !A
#	             (40.7 pW), is 3.8 % of the total, so the total alone
#	             misses a planted error below about 26 % in that state:
#	             the leakage check catches those state by state, and the
#	             rows of each instance hold OpenSTA to the written value
#	             of the instance's state.
#
#	Data representation: a row is a dict as zibel::check's (check cell
#	view arc item value limit pass detail); leakage rows of a state also
#	have written and ngspice (W, when there are values) and state (dict
#	pin -> 0/1); power rows have sta and expect (W).

package require zibel::ref
package require zibel::libread
package require zibel::sim
package require zibel::sta
package require zibel::check

namespace eval zibel::rulecheck {
    namespace export run leakage limits stamp power measure
    namespace ensemble create

    variable root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
    variable leakRel 0.01
    variable leakAbs 1e-17
    variable sameRel 1e-6
    variable powerRel 0.01
    # The chain's input port and the constants it is held at.
    variable chainPort in
    variable chainLevels {0 1}
    # Units of leakage_power_unit.
    variable prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1}
    # A log line that tells of a failed or doubtful operating point fails
    # the deck (zibel::sim run, job key reject).  Exempt: failed gmin
    # stepping, after which source stepping ends the solution (a failure
    # of that, or the fall-back to a transient operating point, which
    # gave a wrong point in the tolerance study, is rejected), and the
    # npn13G2 self-heating network's note that its temperature limit
    # received NaN on the way to a solution.
    variable reject {{(?i)error|abort|transient op|singular|too small|\mnan\M|fail|warning|no convergence|iteration limit}
	{(?i)^\s*(warning: (dynamic|true) gmin stepping failed|the temperature limiting function received nan\.)\s*$}}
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
# Arguments: check, out, corner, expect; cmd, a command prefix called
#	with j, lib, cellgroup that returns rows; prepare.
# Result: rows.
proc zibel::rulecheck::EachFile {check out corner expect cmd {prepare 0}} {
    if {[catch {zibel::check files $out $corner $expect} fs]} {
	return [list [Failed $check - - $fs]]
    }
    set rows {}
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

# zibel::rulecheck::measure --
#	The sign-off's own operating point of a cell in every input state
#	(templates/check/leakage.sp.tmpl, one deck a state).
# Arguments: j, a judged cell (zibel::check judged).
# Result: list, in binary order of the inputs as written, of dicts
#	state (pin -> 0/1), p (W drawn from VDD) and outs (pin -> 0/1).
# Errors: ZIBEL CHECK RUN naming the deck when ngspice fails or its log
#	tells of a doubtful operating point; ZIBEL CHECK LEVEL naming the
#	deck when an output sits at no rail.
proc zibel::rulecheck::measure {j} {
    variable reject
    set c [dict get $j corner]
    set vdd [dict get $c vdd]
    set ins [dict keys [dict get $j info inputs]]
    set outs [dict keys [dict get $j info outputs]]
    set nodes [lmap p [dict get $j ports] {string tolower $p}]
    set inst "xcell [join $nodes { }] [dict get $j cell]"
    set measures {}
    set expect pdd
    foreach p $outs {
	lappend measures "let y_$p = v([string tolower $p])" "echo \"REF y_$p \$&y_$p\""
	lappend expect y_$p
    }
    set jobs {}
    foreach v [zibel::check vectors $ins] {
	set holds {}
	set tag {}
	dict for {p b} $v {
	    lappend holds "vhold_[string tolower $p] [string tolower $p] 0 [expr {$b * $vdd}]"
	    append tag _$p$b
	}
	set name leak$tag
	lappend jobs [dict create name $name expect $expect reject $reject state $v \
	    deck [zibel::sim render leakage [dict create \
	    TITLE "[dict get $j cell] ([dict get $j view]) at [dict get $c name], [StateName $v]" \
	    MODELS [zibel::ref models $c] NETLIST [dict get $j netlist] VDD $vdd \
	    HOLDS [join $holds \n] INST $inst MEASURES [join $measures \n]]]]
    }
    set res [zibel::sim run $jobs [dict get $j dir] "[dict get $j cell] leakage"]
    set out {}
    foreach job $jobs {
	set name [dict get $job name]
	set r [dict get $res $name]
	set levels {}
	foreach p $outs {
	    set y [dict get $r y_$p]
	    set b [zibel::check level $y $vdd]
	    if {$b eq {}} {
		return -code error -errorcode [list ZIBEL CHECK LEVEL $name] \
		    "sign-off deck $name in [dict get $j dir]: output $p at $y V\
		    in [StateName [dict get $job state]], at no rail"
	    }
	    dict set levels $p $b
	}
	lappend out [dict create state [dict get $job state] p [dict get $r pdd] outs $levels]
    }
    return $out
}

# zibel::rulecheck::Leakgroups --
#	The leakage_power groups of a cell group, each against the input
#	states: which state it holds for, when its when condition is one
#	full input state.
# Arguments: cg, the cell group; ins, the input pins; states, the input
#	states (zibel::check vectors).
# Result: list of dicts when (text, "" when absent) value (as written)
#	at (index of the state it holds for, -1 when it is no full state)
#	why (words on a group that is no full state).
proc zibel::rulecheck::Leakgroups {cg ins states} {
    set out {}
    foreach g [zibel::libread children $cg leakage_power] {
	set when [zibel::libread attr $g when {}]
	set value [zibel::libread attr $g value {}]
	set at -1
	set why {}
	if {$when eq {}} {
	    set why "has no when condition"
	} else {
	    set names [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $when]
	    set bad {}
	    foreach p $ins {
		set n [llength [lsearch -all -exact $names $p]]
		if {$n != 1} {
		    lappend bad "names $p $n times"
		}
	    }
	    foreach p $names {
		if {$p ni $ins} {
		    lappend bad "names $p, which is not an input"
		}
	    }
	    set hits {}
	    if {![llength $bad]} {
		set k 0
		foreach v $states {
		    if {[catch {zibel::check evaluate $when $v} r]} {
			set bad [list $r]
			break
		    }
		    if {$r} {
			lappend hits $k
		    }
		    incr k
		}
	    }
	    if {[llength $bad]} {
		set why [join [lsort -unique $bad] "; "]
	    } elseif {[llength $hits] != 1} {
		set why "holds in [llength $hits] of [llength $states] input states, not one"
	    } else {
		set at [lindex $hits 0]
	    }
	}
	lappend out [dict create when $when value $value at $at why $why]
    }
    return $out
}

# zibel::rulecheck::leakage --
#	The leakage check of every written cell file and the unit of each
#	one-library file.
# Arguments: out, corner, expect.
# Result: rows.
proc zibel::rulecheck::leakage {out corner expect} {
    set rows [EachFile leakage $out $corner $expect zibel::rulecheck::LeakCell]
    if {![catch {zibel::check files $out $corner $expect} fs]} {
	foreach l [dict get $fs libraries] {
	    lassign $l view file
	    if {[catch {UnitRow $file $view [dict get $fs cells]} res]} {
		lappend rows [Failed leakage library $view $res]
	    } else {
		lappend rows $res
	    }
	}
    }
    return $rows
}

# zibel::rulecheck::UnitRow --
#	A one-library file's leakage_power_unit against its view's cell
#	files' (the library file's cell groups equal the cell files' entry
#	for entry: zibel::check entries).
proc zibel::rulecheck::UnitRow {file view cells} {
    lassign [Unit [zibel::libread file $file] $file] w text
    set bad {}
    foreach c $cells {
	lassign $c cell v f
	if {$v ne $view} {
	    continue
	}
	lassign [Unit [zibel::libread file $f] $f] cw ctext
	if {$cw != $w} {
	    lappend bad "$cell: $ctext"
	}
    }
    Row leakage library $view - leakage_power_unit [llength $bad] 0 [expr {![llength $bad]}] \
	"[file tail $file]: $text; cell files with another unit: [expr {[llength $bad] ? [join $bad {, }] : {none}}]"
}

# zibel::rulecheck::LeakCell --
#	The leakage rows of one written cell file.
proc zibel::rulecheck::LeakCell {j lib cg} {
    variable leakRel
    variable leakAbs
    set cell [dict get $j cell]
    set view [dict get $j view]
    lassign [Unit $lib [dict get $j file]] unit utext
    set ins [dict keys [dict get $j info inputs]]
    set m [measure $j]
    set states [lmap s $m {dict get $s state}]
    set groups [Leakgroups $cg $ins $states]
    set rows {}
    set k 0
    foreach s $m {
	set v [dict get $s state]
	set ref [dict get $s p]
	set name [StateName $v]
	set hit [lsearch -all -exact [lmap g $groups {dict get $g at}] $k]
	incr k
	set extra [dict create state $v ngspice $ref]
	if {[llength $hit] != 1} {
	    lappend rows [dict merge [Row leakage $cell $view $name leakage_power error 1 0 \
		[format "%d leakage_power groups hold for this state, not one; ngspice %.6g (unit %s)" \
		[llength $hit] [expr {$ref / $unit}] $utext]] $extra]
	    continue
	}
	set w [dict get [lindex $groups [lindex $hit 0]] value]
	if {![zibel::sim number $w]} {
	    lappend rows [dict merge [Row leakage $cell $view $name leakage_power error 1 0 \
		"the value \"$w\" of when \"[dict get [lindex $groups [lindex $hit 0]] when]\" is not a number"] $extra]
	    continue
	}
	set y [expr {$w * $unit}]
	dict set extra written $y
	set sc [zibel::check score $y $ref $leakRel $leakAbs]
	lappend rows [dict merge [Row leakage $cell $view $name leakage_power $sc 1 [expr {$sc <= 1}] \
	    [format "when \"%s\": written %.6g, ngspice %.6g (unit %s; %+.3f %%)" \
	    [dict get [lindex $groups [lindex $hit 0]] when] $w [expr {$ref / $unit}] $utext \
	    [expr {$ref != 0 ? 100.0 * ($y - $ref) / abs($ref) : 0}]]] $extra]
    }
    foreach g $groups {
	if {[dict get $g at] < 0} {
	    set when [dict get $g when]
	    lappend rows [Row leakage $cell $view [expr {$when eq {} ? "(no when)" : $when}] when 1 0 0 \
		"a leakage_power group whose when condition is no full input state: [dict get $g why]"]
	}
    }
    set mean [expr {[tcl::mathop::+ {*}[lmap s $m {dict get $s p}]] / double([llength $m])}]
    set w [zibel::libread attr $cg cell_leakage_power {}]
    if {![zibel::sim number $w]} {
	lappend rows [Row leakage $cell $view - cell_leakage_power error 1 0 \
	    [expr {$w eq {} ? "no cell_leakage_power" : "cell_leakage_power \"$w\" is not a number"}]]
    } else {
	set y [expr {$w * $unit}]
	set sc [zibel::check score $y $mean $leakRel $leakAbs]
	lappend rows [dict merge [Row leakage $cell $view - cell_leakage_power $sc 1 [expr {$sc <= 1}] \
	    [format "written %.6g, mean of the %d states in ngspice %.6g (unit %s; %+.3f %%)" \
	    $w [llength $m] [expr {$mean / $unit}] $utext \
	    [expr {$mean != 0 ? 100.0 * ($y - $mean) / abs($mean) : 0}]]] \
	    [dict create written $y ngspice $mean]]
    }
    return $rows
}

# zibel::rulecheck::Reach --
#	How far a list of arcs' tables all reach: the least, over the
#	tables, of each table's greatest index_1, and of each table's
#	greatest index_2 (a limit beyond a table's last index would have
#	that table extrapolated).
# Arguments: arcs, libread arcs.
# Result: {s c}, empty when there is no arc.
proc zibel::rulecheck::Reach {arcs} {
    set s {}
    set c {}
    foreach la $arcs {
	dict for {type t} [dict get $la tables] {
	    lappend s [tcl::mathfunc::max {*}[dict get $t index_1]]
	    lappend c [tcl::mathfunc::max {*}[dict get $t index_2]]
	}
    }
    if {![llength $s]} {
	return {}
    }
    list [tcl::mathfunc::min {*}$s] [tcl::mathfunc::min {*}$c]
}

# zibel::rulecheck::Arcs --
#	The arcs whose pin of one end (from or to) is a pin.
proc zibel::rulecheck::Arcs {arcs end pin} {
    set out {}
    foreach la $arcs {
	if {[dict get $la $end] eq $pin} {
	    lappend out $la
	}
    }
    return $out
}

# zibel::rulecheck::LimitRow --
#	A written limit against the value it must equal.
# Arguments: cell, view, pin (the row's arc), attr; g, the group that
#	holds it; want, the value; what, words on where want comes from.
proc zibel::rulecheck::LimitRow {cell view pin attr g want what} {
    variable sameRel
    set w [zibel::libread attr $g $attr {}]
    if {$w eq {}} {
	return [Row limits $cell $view $pin $attr error $sameRel 0 "no $attr; $what is $want"]
    }
    if {![zibel::sim number $w]} {
	return [Row limits $cell $view $pin $attr error $sameRel 0 "$attr \"$w\" is not a number"]
    }
    set e [expr {abs($w - $want) / max(abs($w), abs($want), 1e-300)}]
    Row limits $cell $view $pin $attr $e $sameRel [expr {$e <= $sameRel}] "written $w, $what $want"
}

# zibel::rulecheck::limits --
#	The limits and the runs at the limits of every written cell file,
#	and default_max_transition of each one-library file.
# Arguments: out, corner, expect.
# Result: rows (checks limits and limit-run).
proc zibel::rulecheck::limits {out corner expect} {
    set rows [EachFile limits $out $corner $expect zibel::rulecheck::LimitCell 1]
    if {![catch {zibel::check files $out $corner $expect} fs]} {
	foreach l [dict get $fs libraries] {
	    lassign $l view file
	    if {[catch {DefaultRow library $view $file} res]} {
		lappend rows [Failed limits library $view $res]
	    } else {
		lappend rows $res
	    }
	}
    }
    return $rows
}

# zibel::rulecheck::DefaultRow --
#	default_max_transition of a file: the least over its cells of how
#	far each cell's tables all reach in index_1 (Reach).
# Arguments: name, the row's cell (a cell or "library"), view, file.
proc zibel::rulecheck::DefaultRow {name view file} {
    set lib [zibel::libread file $file]
    set least {}
    set at {}
    foreach c [zibel::libread cells $lib] {
	set g [Reach [dict get [zibel::libread cellinfo $c $file] arcs]]
	if {$g eq {}} {
	    return -code error -errorcode [list ZIBEL CHECK LIBERTY $file] \
		"Liberty file $file: cell [dict get $c name] has no table"
	}
	set s [lindex $g 0]
	if {$least eq {} || $s < $least} {
	    set least $s
	    set at [dict get $c name]
	}
    }
    if {$least eq {}} {
	return -code error -errorcode [list ZIBEL CHECK LIBERTY $file] \
	    "Liberty file $file holds no cell"
    }
    LimitRow $name $view - default_max_transition $lib $least \
	"the least over its cells of each cell's greatest index_1 ($at)"
}

# zibel::rulecheck::LimitCell --
#	The limits and limit-run rows of one written cell file.
proc zibel::rulecheck::LimitCell {j lib cg} {
    set cell [dict get $j cell]
    set view [dict get $j view]
    set arcs [dict get $j info arcs]
    set rows [list [DefaultRow $cell $view [dict get $j file]]]
    set pins {}
    foreach p [zibel::libread children $cg pin] {
	dict set pins [dict get $p name] $p
    }
    foreach pin [dict keys [dict get $j info outputs]] {
	set g [Reach [Arcs $arcs to $pin]]
	if {$g eq {}} {
	    lappend rows [Row limits $cell $view $pin max_capacitance error - 0 "no table on output $pin"]
	    continue
	}
	lassign $g s c
	lappend rows [LimitRow $cell $view $pin max_capacitance [dict get $pins $pin] $c \
	    "the least over its tables of each table's greatest index_2"]
	lappend rows [LimitRow $cell $view $pin max_transition [dict get $pins $pin] $s \
	    "the least over its tables of each table's greatest index_1"]
    }
    foreach pin [dict keys [dict get $j info inputs]] {
	set g [Reach [Arcs $arcs from $pin]]
	if {$g eq {}} {
	    lappend rows [Row limits $cell $view $pin max_transition error - 0 "no written arc from input $pin"]
	    continue
	}
	lappend rows [LimitRow $cell $view $pin max_transition [dict get $pins $pin] [lindex $g 0] \
	    "the least over the tables of the arcs from it of each table's greatest index_1"]
    }
    foreach la $arcs {
	lappend rows {*}[RunRows $j $la [dict get $pins [dict get $la from]] [dict get $pins [dict get $la to]]]
    }
    return $rows
}

# zibel::rulecheck::RunRows --
#	One arc run directly at its written limits: the input transition
#	the related input's max_transition, the load the output's
#	max_capacitance (zibel::check reference), against each table's
#	corner entry with the unseen-point limits.
# Arguments: j (zibel::check prepared), la; ping, outg, the related input's and the
#	output's pin groups.
# Result: four rows (check limit-run), or one failing row when a limit
#	is missing.
proc zibel::rulecheck::RunRows {j la ping outg} {
    set cell [dict get $j cell]
    set view [dict get $j view]
    set name [ArcName $la]
    set s [zibel::libread attr $ping max_transition {}]
    set c [zibel::libread attr $outg max_capacitance {}]
    if {![zibel::sim number $s] || ![zibel::sim number $c]} {
	return [list [Row limit-run $cell $view $name "could not run" error - 0 \
	    "no run at the limits: max_transition of [dict get $la from] \"$s\", max_capacitance of [dict get $la to] \"$c\""]]
    }
    set rel [zibel::ref limit unseen_worst_rel]
    set abs [zibel::ref limit unseen_worst_abs]
    set sim [zibel::check reference $j $la [list [list $s $c]] \
	limits_[dict get $la from]_[dict get $la to]]
    set rows {}
    foreach type {cell_rise cell_fall rise_transition fall_transition} {
	set t [dict get $la tables $type]
	set y [lindex [dict get $t values] end end]
	set ref [lindex [dict get $sim $type] 0]
	set sc [zibel::check score $y $ref $rel $abs]
	lappend rows [dict merge [Row limit-run $cell $view $name $type $sc 1 [expr {$sc <= 1}] \
	    [format "ngspice at the written limits (%s ns, %s pF) %.5f ns; the table's corner entry (%s ns, %s pF) %.5f ns (%+.2f %%)" \
	    $s $c $ref [lindex [dict get $t index_1] end] [lindex [dict get $t index_2] end] $y \
	    [expr {100.0 * ($y - $ref) / $ref}]]] [dict create written $y ngspice $ref]]
    }
    return $rows
}

# zibel::rulecheck::Stamp --
#	The stamp rows of one written file: its first comment, at the top,
#	names Zibel, a revision, a date, the corner and a command.
# Arguments: file; name, view (the rows' cell and view); corner, the
#	corner's name.
# Result: five rows (check stamp), items Zibel revision date corner
#	command.
proc zibel::rulecheck::Stamp {file name view corner} {
    set arc [file tail $file]
    if {[catch {open $file r} f]} {
	return [list [Failed stamp $name $view "Liberty file $file cannot be read"]]
    }
    set text [read $f]
    close $f
    # The first comment: the text from a "/*" at the top (after blanks
    # only) to the first "*/".
    set c {}
    set top 0
    if {[regexp -indices {\A\s*/\*} $text m]
	&& [set e [string first */ $text [expr {[lindex $m 1] + 1}]]] >= 0} {
	set c [string range $text [expr {[lindex $m 1] + 1}] [expr {$e - 1}]]
	set top 1
    }
    set rows {}
    set found {}
    dict set found Zibel [regexp {\mZibel\M} $c]
    # A git revision, or the words a source tree that is no git checkout
    # gives (Zibel run from an unpacked copy).
    dict set found revision [expr {[regexp {(?i)\mrevision\M[ \t]*[:=]?[ \t]*[0-9a-f]{7,40}(-dirty)?\M} $c]
	|| [regexp {(?i)\mrevision\M[ \t]*[:=]?[ \t]*unknown \(not a git checkout\)} $c]}]
    set date {}
    set ok 0
    if {[regexp {(?:^|[^0-9])((\d{4})-(\d{2})-(\d{2}))(?![0-9])} $c -> date y m d]} {
	set ok [expr {![catch {clock scan $date -format %Y-%m-%d} t]
		      && [clock format $t -format %Y-%m-%d] eq $date}]
    }
    dict set found date $ok
    set cn {}
    regexp {(?i)\mcorner\M[ \t]*[:=]?[ \t]*([A-Za-z0-9_]+)} $c -> cn
    dict set found corner [expr {$cn eq $corner}]
    set cmd {}
    regexp {(?i)\mcommand\M[ \t]*[:=]?[ \t]*([^\n]*\S)} $c -> cmd
    dict set found command [regexp -nocase {zibel} $cmd]
    set what [dict create Zibel "the name Zibel" revision "a revision (after \"revision\")" \
	date "a date YYYY-MM-DD" corner "the corner $corner (after \"corner\")" \
	command "a command of Zibel (after \"command\", on its line)"]
    dict for {item ok} $found {
	if {!$top} {
	    set d "the file does not start with a comment"
	} elseif {$ok} {
	    set d "the stamp names [dict get $what $item]"
	} else {
	    set d "the first comment does not name [dict get $what $item]"
	    if {$item eq "corner" && $cn ne {}} {
		append d " (it names corner $cn)"
	    }
	}
	set pass [expr {$top && $ok}]
	lappend rows [Row stamp $name $view $arc $item [expr {!$pass}] 0 $pass $d]
    }
    return $rows
}

# zibel::rulecheck::stamp --
#	The stamp of every written cell file and one-library file.
# Arguments: out, corner, expect.
# Result: rows.
proc zibel::rulecheck::stamp {out corner expect} {
    if {[catch {zibel::check files $out $corner $expect} fs]} {
	return [list [Failed stamp - - $fs]]
    }
    set rows {}
    foreach w [dict get $fs cells] {
	lassign $w cell view file
	lappend rows {*}[Stamp $file $cell $view $corner]
    }
    foreach l [dict get $fs libraries] {
	lassign $l view file
	lappend rows {*}[Stamp $file library $view $corner]
    }
    if {![llength $rows]} {
	lappend rows [Nothing stamp]
    }
    return $rows
}

# zibel::rulecheck::Chaincell --
#	What the power check needs of one cell of the chain: its written
#	plain file, function, leakage groups, unit and the sign-off's own
#	operating points.
# Result: dict file ins outputs unit utext groups states measured.
proc zibel::rulecheck::Chaincell {out corner cell} {
    set file [file join $out $corner plain $cell.lib]
    if {![file exists $file]} {
	return -code error -errorcode [list ZIBEL CHECK MISSING $file] \
	    "Liberty file $file of the chain is missing"
    }
    set j [zibel::check judged $out $corner $cell plain $file power]
    lassign [Cellgroup $file] lib cg
    lassign [Unit $lib $file] unit utext
    set ins [dict keys [dict get $j info inputs]]
    set states [zibel::check vectors $ins]
    dict create file $file ins $ins outputs [dict get $j info outputs] unit $unit \
	utext $utext groups [Leakgroups $cg $ins $states] states $states \
	measured [measure $j]
}

# zibel::rulecheck::Instate --
#	The state of each instance of a chain with its input held: the
#	written functions evaluated along the chain.
# Arguments: stages (zibel::check chain), cells (Chaincell by cell),
#	port, level.
# Result: dict inst -> its input state (pin -> 0/1).
proc zibel::rulecheck::Instate {stages cells port level} {
    set nets [dict create $port $level vdd 1 vss 0]
    set states {}
    set left $stages
    while {[llength $left]} {
	set next {}
	foreach st $left {
	    lassign $st inst cell conn
	    set cc [dict get $cells $cell]
	    set v {}
	    set ready 1
	    foreach p [dict get $cc ins] {
		if {![dict exists $conn $p]} {
		    return -code error -errorcode [list ZIBEL CHECK VERILOG $inst] \
			"chain stage $inst ($cell) leaves its input $p open"
		}
		set n [dict get $conn $p]
		if {![dict exists $nets $n]} {
		    set ready 0
		    break
		}
		dict set v $p [dict get $nets $n]
	    }
	    if {!$ready} {
		lappend next $st
		continue
	    }
	    dict set states $inst $v
	    dict for {o func} [dict get $cc outputs] {
		if {[dict exists $conn $o]} {
		    dict set nets [dict get $conn $o] [zibel::check evaluate $func $v]
		}
	    }
	}
	if {[llength $next] == [llength $left]} {
	    return -code error -errorcode [list ZIBEL CHECK VERILOG] \
		"the chain's stages [lmap s $next {lindex $s 0}] are driven by no held net"
	}
	set left $next
    }
    return $states
}

# zibel::rulecheck::power --
#	OpenSTA's leakage of the chain against the written values of the
#	states its instances are in, and against the sign-off's own
#	operating points of those states (see the file header).
# Arguments: out, corner; verilog, the chain (default sta/chain4.v).
# Result: rows (check power): per held level one per instance (arc
#	"INST in=L") and two for the total (cell the chain's module, items
#	"leakage, written states" and "leakage, ngspice states").
proc zibel::rulecheck::power {out corner {verilog {}}} {
    variable root
    if {$verilog eq {}} {
	set verilog [file join $root sta chain4.v]
    }
    set name [file rootname [file tail $verilog]]
    if {[catch {PowerRows $out $corner $verilog} rows]} {
	return [list [Failed power $name plain $rows]]
    }
    if {![llength $rows]} {
	return [list [Nothing power]]
    }
    return $rows
}

# zibel::rulecheck::PowerRows --
#	The rows of the power check (power); errors when it cannot run.
proc zibel::rulecheck::PowerRows {out corner verilog} {
    variable chainPort
    variable chainLevels
    variable powerRel
    set chain [zibel::check chain $verilog]
    set stages [dict get $chain stages]
    set top [dict get $chain top]
    set cells {}
    set libs {}
    foreach st $stages {
	set cell [lindex $st 1]
	if {![dict exists $cells $cell]} {
	    dict set cells $cell [Chaincell $out $corner $cell]
	    lappend libs [dict get $cells $cell file]
	}
    }
    set dir [file join $out $corner runs signoff_power]
    file delete -force $dir
    set sta [zibel::sta power $libs $verilog $top $chainPort $chainLevels [file join $dir sta]]
    set rows {}
    foreach level $chainLevels {
	set got [dict get $sta $level]
	set states [Instate $stages $cells $chainPort $level]
	set sumW 0.0
	set sumN 0.0
	set whole 1
	foreach st $stages {
	    lassign $st inst cell
	    set cc [dict get $cells $cell]
	    set v [dict get $states $inst]
	    set k [lsearch -exact [dict get $cc states] $v]
	    set sname [StateName $v]
	    set arc "$inst $chainPort=$level"
	    if {![dict exists $got instances $inst]} {
		return -code error -errorcode [list ZIBEL STA $inst] \
		    "OpenSTA's power report at $chainPort=$level has no instance $inst"
	    }
	    set ys [dict get $got instances $inst]
	    set sumN [expr {$sumN + [dict get [lindex [dict get $cc measured] $k] p]}]
	    set hit [lsearch -all -exact [lmap g [dict get $cc groups] {dict get $g at}] $k]
	    set w {}
	    if {[llength $hit] == 1} {
		set w [dict get [lindex [dict get $cc groups] [lindex $hit 0]] value]
	    }
	    if {[llength $hit] != 1 || ![zibel::sim number $w]} {
		set whole 0
		lappend rows [Row power $cell plain $arc leakage error $powerRel 0 \
		    [format "in state %s: %d written groups hold, value \"%s\"; OpenSTA %.7g W" \
		    $sname [llength $hit] $w $ys]]
		continue
	    }
	    set y [expr {$w * [dict get $cc unit]}]
	    set sumW [expr {$sumW + $y}]
	    set e [expr {abs($ys - $y) / max(abs($y), 1e-30)}]
	    lappend rows [dict merge [Row power $cell plain $arc leakage $e $powerRel [expr {$e <= $powerRel}] \
		[format "in state %s: OpenSTA %.7g W, written %s (unit %s; %+.3f %%)" $sname $ys $w \
		[dict get $cc utext] [expr {100.0 * ($ys - $y) / max(abs($y), 1e-30)}]]] \
		[dict create sta $ys expect $y]]
	}
	set total [dict get $got leakage]
	set arc "$chainPort=$level"
	if {$whole} {
	    set e [expr {abs($total - $sumW) / max(abs($sumW), 1e-30)}]
	    lappend rows [dict merge [Row power $top plain $arc "leakage, written states" $e $powerRel \
		[expr {$e <= $powerRel}] [format "OpenSTA %.7g W, sum of the written states %.7g W (%+.3f %%)" \
		$total $sumW [expr {100.0 * ($total - $sumW) / max(abs($sumW), 1e-30)}]]] \
		[dict create sta $total expect $sumW]]
	} else {
	    lappend rows [Row power $top plain $arc "leakage, written states" error $powerRel 0 \
		"a state of an instance has no written value (rows above); OpenSTA $total W"]
	}
	set e [expr {abs($total - $sumN) / max(abs($sumN), 1e-30)}]
	lappend rows [dict merge [Row power $top plain $arc "leakage, ngspice states" $e $powerRel \
	    [expr {$e <= $powerRel}] [format "OpenSTA %.7g W, sum of the sign-off's operating points of the states %.7g W (%+.3f %%)" \
	    $total $sumN [expr {100.0 * ($total - $sumN) / max(abs($sumN), 1e-30)}]]] \
	    [dict create sta $total expect $sumN]]
    }
    return $rows
}

# zibel::rulecheck::run --
#	Every check of this file.
# Arguments: out, corner (a name); expect, list of {cell view}.
# Result: rows.
proc zibel::rulecheck::run {out corner expect} {
    set rows {}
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
