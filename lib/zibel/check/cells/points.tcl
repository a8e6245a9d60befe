# points.tcl --
#
#	zibel::check: direct ngspice values of one written arc at a list of
#	points (templates/check/points.sp.tmpl), and the rows of the four
#	tables of an arc judged at points against them with the
#	unseen-point limits.

package require zibel::ref
package require zibel::sim

namespace eval zibel::check {
    # The time a point's output is given to settle after each input
    # edge: settleBase (ns) plus settlePerH (ns) per unit of load over
    # the input pin's capacitance as this sign-off measures it.
    variable settleBase 1.0
    variable settlePerH 0.05
    # Points per deck of the points template.
    variable chunk 24
}

# zibel::check::reference --
#	Direct ngspice values of one written arc at a list of points
#	(templates/check/points.sp.tmpl), in every state that makes it
#	sensitive; where there are several (an arc without a when condition
#	over a cell with more than one), each value is the greatest over
#	the states, as the state-independent group stands for all of them.
# Arguments: j (prepared); la, the Liberty arc; pts, list of {s c} (ns,
#	pF); tag, a name for the decks.
# Result: dict table -> list of values (ns) in the order of pts.
# Errors: ZIBEL CHECK LEVEL naming the deck when an output does not go
#	from rail to rail or an event's output edge is not the other's
#	opposite; ZIBEL CHECK ARC when no state makes the arc sensitive.
proc zibel::check::reference {j la pts tag} {
    variable tables
    variable chunk
    variable settleBase
    variable settlePerH
    set key [list [dict get $la from] [dict get $la to] [dict get $la when]]
    set states [dict get $j states $key]
    if {![llength $states]} {
	return -code error -errorcode [list ZIBEL CHECK ARC [dict get $j file]] \
	    "[dict get $j cell] ([dict get $j view]): no input state makes\
	    [join $key { }] sensitive in the sign-off's function walk"
    }
    set c [dict get $j corner]
    set vdd [dict get $c vdd]
    set th [dict get $j th]
    set cin [tcl::mathfunc::max {*}[dict values [dict get $j cin [dict get $la from]]]]
    set jobs {}
    set k 0
    foreach st $states {
	lassign $st side
	for {set a 0} {$a < [llength $pts]} {incr a $chunk} {
	    set part [lrange $pts $a [expr {$a + $chunk - 1}]]
	    set ramps {}
	    set loads {}
	    set widths {}
	    set expect {}
	    set i 0
	    foreach p $part {
		lassign $p s cl
		set ramp [dict get [zibel::sim edge $vdd $th $s] RAMP]
		lappend ramps [format %.6ge-9 $ramp]
		lappend loads [format %.6ge-12 $cl]
		lappend widths [format %.6ge-9 [expr {$ramp + $settleBase + $settlePerH * $cl / $cin}]]
		foreach x {d1 d2 s1 s2 l0 l1 l2} {
		    lappend expect ${x}_$i
		}
		incr i
	    }
	    set name ${tag}_$k
	    lappend jobs [dict create name $name expect $expect state $side first $a \
		deck [zibel::sim render points [dict merge [zibel::sim levels $vdd $th] [dict create \
		TITLE "[dict get $j cell] [join $key { }] ([dict get $j view]) at [dict get $c name], side $side" \
		MODELS [dict get $j models] NETLIST [dict get $j netlist] \
		IN [string tolower [dict get $la from]] OUT [string tolower [dict get $la to]] \
		SIDES [Sides $side $vdd] INST [Inst $j] RAMPS [join $ramps { }] \
		LOADS [join $loads { }] WIDTHS [join $widths { }]]]]]
	    incr k
	}
    }
    set res [zibel::sim run $jobs [dict get $j dir] "[dict get $j cell] [dict get $la from]->[dict get $la to]"]
    # vals: table -> point index -> value (the greatest over states).
    set vals {}
    foreach job $jobs {
	set r [dict get $res [dict get $job name]]
	set n [expr {[llength [dict get $job expect]] / 7}]
	for {set i 0} {$i < $n} {incr i} {
	    set at [expr {[dict get $job first] + $i}]
	    lassign [lmap x {l0 l1 l2} {dict get $r ${x}_$i}] l0 l1 l2
	    if {$l0 < 0.1 * $vdd && $l1 > 0.9 * $vdd && $l2 < 0.1 * $vdd} {
		set e1 rise
		set e2 fall
	    } elseif {$l0 > 0.9 * $vdd && $l1 < 0.1 * $vdd && $l2 > 0.9 * $vdd} {
		set e1 fall
		set e2 rise
	    } else {
		return -code error -errorcode [list ZIBEL CHECK LEVEL [dict get $job name]] \
		    "sign-off deck [dict get $job name] in [dict get $j dir]: at\
		    [lindex $pts $at] the output went $l0 V, $l1 V, $l2 V, not from\
		    rail to rail and back"
	    }
	    foreach {type x} [list cell_$e1 d1 ${e1}_transition s1 cell_$e2 d2 ${e2}_transition s2] {
		set vals [Greater $vals $type $at [expr {[dict get $r ${x}_$i] * 1e9}]]
	    }
	}
    }
    set out {}
    foreach type $tables {
	dict set out $type [lmap i [lsort -integer [dict keys [dict get $vals $type]]] {
	    dict get $vals $type $i
	}]
    }
    return $out
}

# zibel::check::Greater --
#	Keeps the greater of a value and the one held for the same table and
#	point (over the side-input states of an arc).
# Arguments: vals, dict table -> point -> value; type; at; y.
# Result: vals, with y at {type at} when none was there or y is greater.
proc zibel::check::Greater {vals type at y} {
    if {![dict exists $vals $type $at] || $y > [dict get $vals $type $at]} {
	dict set vals $type $at $y
    }
    return $vals
}

# zibel::check::ArcName --
#	An arc as the rows name it: FROM->TO, with its when condition.
proc zibel::check::ArcName {la} {
    set n "[dict get $la from]->[dict get $la to]"
    if {[dict get $la when] ne {}} {
	append n " when [dict get $la when]"
    }
    return $n
}

# zibel::check::TableRows --
#	Rows of the four tables of one arc judged at points against the
#	direct runs, with the unseen-point limits: the value of a row is
#	the worst error over its allowance (at most 1 passes).
# Arguments: check, cell, view, arc (names for the rows); pts, a dict
#	table -> list of points {s c}; written, sim: dicts table -> values
#	in the order of the points.
# Result: four rows.
proc zibel::check::TableRows {check cell view arc pts written sim} {
    variable tables
    set rel [zibel::ref limit unseen_worst_rel]
    set abs [zibel::ref limit unseen_worst_abs]
    set rows {}
    foreach type $tables {
	set tp [dict get $pts $type]
	set scores {}
	set bad 0
	foreach y [dict get $written $type] ref [dict get $sim $type] {
	    set s [score $y $ref $rel $abs]
	    lappend scores $s
	    if {$s > 1} {
		incr bad
	    }
	}
	lassign [zibel::sim worst $scores] worst i
	set y [lindex [dict get $written $type] $i]
	set ref [lindex [dict get $sim $type] $i]
	lappend rows [Row $check $cell $view $arc $type $worst 1 [expr {$worst <= 1}] \
	    [format "worst at %s ns, %s pF: written %.5f ns, ngspice %.5f ns (%+.2f %%, %+.2f ps); %d of %d points past the allowance" \
	    {*}[lindex $tp $i] $y $ref [expr {100.0 * ($y - $ref) / $ref}] \
	    [expr {1000.0 * ($y - $ref)}] $bad [llength $scores]]]
    }
    return $rows
}
