# leakage.tcl --
#
#	zibel::rulecheck: the leakage check.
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
#
#	Tolerances:
#	    leakRel  0.01 of the value.  The sign-off's operating point and
#	             the characterisation's are two decks of the same netlist
#	             (templates/check/leakage.sp.tmpl, templates/leakage.sp.tmpl),
#	             each with gmin and abstol tightened (their headers say
#	             why: with ngspice's default gmin the solver's own
#	             conductances add to the BiCMOS buffers' leakage, an error
#	             this limit is there to catch).  A factor of 2 is an error
#	             of 50 or 100 %, and a swap of the largest and the
#	             smallest state of sg13g2_inv_1 at typ one of 25 % (its
#	             states !A and A: 40.6588 and 54.0947 pW, the rows
#	             "leakage" of out/typ/checks.txt after "bin/zibel run" at
#	             revision 475c7cd).
#	    leakAbs  1e-17 W: only keeps a reference of 0 from dividing by 0.

package require zibel::ref
package require zibel::libread
package require zibel::sim
package require zibel::check

namespace eval zibel::rulecheck {
    variable leakRel 0.01
    variable leakAbs 1e-17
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
	    MODELS [dict get $j models] NETLIST [dict get $j netlist] VDD $vdd \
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
