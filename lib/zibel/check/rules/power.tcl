# power.tcl --
#
#	zibel::rulecheck: the power check.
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
#	Tolerance:
#	    powerRel 0.01, the tolerance of the leakage check: OpenSTA
#	             computes in single precision and prints seven digits
#	             (1e-7 of a value).  The total of the chain alone would
#	             miss a planted error of a few per cent in its least
#	             term: the leakage check catches those state by state,
#	             and the rows of each instance hold OpenSTA to the
#	             written value of the instance's state.

package require zibel::ref
package require zibel::sim
package require zibel::sta
package require zibel::check

namespace eval zibel::rulecheck {
    variable powerRel 0.01
    # The chain's input port and the constants it is held at.
    variable chainPort in
    variable chainLevels {0 1}
}

# zibel::rulecheck::power --
#	OpenSTA's leakage of the chain against the written values of the
#	states its instances are in, and against the sign-off's own
#	operating points of those states (see the file header).
# Arguments: out; corner, its name or facts (zibel::ref facts); verilog,
#	the chain (default sta/chain4.v).
# Result: rows (check power): per held level one per instance (arc
#	"INST in=L") and two for the total (cell the chain's module, items
#	"leakage, written states" and "leakage, ngspice states").
proc zibel::rulecheck::power {out corner {verilog {}}} {
    if {$verilog eq {}} {
	set verilog [file join [zibel::ref repo] sta chain4.v]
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
    set facts [zibel::ref facts $corner]
    set corner [dict get $facts name]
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
	    dict set cells $cell [Chaincell $out $facts $cell]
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

# zibel::rulecheck::Chaincell --
#	What the power check needs of one cell of the chain: its written
#	plain file, function, leakage groups, unit and the sign-off's own
#	operating points.
# Arguments: out; facts, the corner's (zibel::ref facts); cell.
# Result: dict file ins outputs unit utext groups states measured.
proc zibel::rulecheck::Chaincell {out facts cell} {
    set file [zibel::check cellfile $out [dict get $facts name] $cell plain]
    if {![file exists $file]} {
	return -code error -errorcode [list ZIBEL CHECK MISSING $file] \
	    "Liberty file $file of the chain is missing"
    }
    set j [zibel::check judged $out $facts $cell plain $file power]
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
