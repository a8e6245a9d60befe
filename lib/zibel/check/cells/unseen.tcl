# unseen.tcl --
#
#	zibel::check: the unseen-point check (points off every written index,
#	drawn from a fixed seed) and the grid check (every written entry at
#	its own index point), each against direct runs (points.tcl) with the
#	unseen-point limits, the written tables looked up by OpenSTA
#	(zibel::sta lookup) for the unseen points.

package require zibel::sta

namespace eval zibel::check {
    # Points per arc and edge of the unseen check: interior, inside the
    # last interval of input transition, of load, and of both.
    variable unseenCounts {interior 12 lastslew 3 lastload 3 lastboth 2}
    variable unseenSeed 20261217
}

# zibel::check::unseenpoints --
#	Points that no written index holds: strictly inside the intervals
#	of the union of the given index values, at least 10 % of an
#	interval from its ends, some inside the last interval of each axis.
#	Drawn from a fixed seed, so every run judges the same points.
# Arguments: index1, index2, lists of known values of each axis; seed
#	(default: the unseen check's own).
# Result: list of {s c} (ns, pF).
proc zibel::check::unseenpoints {index1 index2 {seed {}}} {
    variable unseenCounts
    variable unseenSeed
    if {$seed eq {}} {
	set seed $unseenSeed
    }
    expr {srand($seed)}
    set s1 [lsort -real -unique $index1]
    set s2 [lsort -real -unique $index2]
    set pts {}
    dict for {kind n} $unseenCounts {
	for {set k 0} {$k < $n} {incr k} {
	    set x [Draw $s1 [expr {$kind in {lastslew lastboth}}]]
	    set y [Draw $s2 [expr {$kind in {lastload lastboth}}]]
	    lappend pts [list $x $y]
	}
    }
    return $pts
}

# zibel::check::Draw --
#	A value inside an interval of a sorted list of known values, 10 to
#	90 % of the way along it: the last interval when last is 1, any
#	other otherwise.
proc zibel::check::Draw {known last} {
    set n [llength $known]
    if {$last} {
	set i [expr {$n - 2}]
    } else {
	set i [expr {int(rand() * ($n - 2))}]
    }
    set a [lindex $known $i]
    set b [lindex $known [expr {$i + 1}]]
    format %.5g [expr {$a + (0.1 + 0.8 * rand()) * ($b - $a)}]
}

# zibel::check::indexes --
#	The union of the index values of an arc's four tables.
# Arguments: la, an arc of zibel::libread cellinfo.
# Result: {index_1 values} {index_2 values}.
proc zibel::check::indexes {la} {
    variable tables
    set i1 {}
    set i2 {}
    foreach type $tables {
	lappend i1 {*}[dict get $la tables $type index_1]
	lappend i2 {*}[dict get $la tables $type index_2]
    }
    list [lsort -real -unique $i1] [lsort -real -unique $i2]
}

# zibel::check::unseen --
#	The unseen-point check of every written arc and edge.
# Arguments: out, corner; expect, list of {cell view}.
# Result: rows, value the worst score (pass at most 1).
proc zibel::check::unseen {out corner expect} {
    EachCell unseen $out $corner $expect zibel::check::UnseenCell arc
}

# zibel::check::UnseenCell --
#	The unseen-point rows of one judged cell.
proc zibel::check::UnseenCell {j} {
    variable unseenSeed
    variable tables
    set rows {}
    foreach la [dict get $j info arcs] {
	lassign [indexes $la] i1 i2
	set pts [unseenpoints $i1 $i2 $unseenSeed]
	set name [ArcName $la]
	set sim [reference $j $la $pts unseen_[dict get $la from]_[dict get $la to]]
	set sta [zibel::sta lookup [list [dict get $j file]] [dict get $j cell] \
	    [dict get $la from] [dict get $la to] $pts \
	    [file join [dict get $j dir] sta_[dict get $la from]_[dict get $la to]]]
	set tpts {}
	foreach type $tables {
	    dict set tpts $type $pts
	}
	lappend rows {*}[TableRows unseen [dict get $j cell] [dict get $j view] $name $tpts $sta $sim]
    }
    return $rows
}

# zibel::check::grid --
#	Every entry of every written table against a direct run at its own
#	index point, with the unseen-point limits: a single entry off by a
#	factor anywhere in a table, its corners included, fails its row.
# Arguments: out, corner, expect.
# Result: rows, one per arc and table.
proc zibel::check::grid {out corner expect} {
    EachCell grid $out $corner $expect zibel::check::GridCell table
}

# zibel::check::GridCell --
#	The grid rows of one judged cell.
proc zibel::check::GridCell {j} {
    variable tables
    set rows {}
    foreach la [dict get $j info arcs] {
	# The union of the four tables' index points: one run each gives
	# all four tables there.
	set all {}
	foreach type $tables {
	    set t [dict get $la tables $type]
	    foreach s [dict get $t index_1] {
		foreach c [dict get $t index_2] {
		    dict set all [list $s $c] 1
		}
	    }
	}
	set pts [dict keys $all]
	set at {}
	set i 0
	foreach p $pts {
	    dict set at $p $i
	    incr i
	}
	set sim [reference $j $la $pts grid_[dict get $la from]_[dict get $la to]]
	set written {}
	set refs {}
	set tpts {}
	foreach type $tables {
	    set t [dict get $la tables $type]
	    foreach s [dict get $t index_1] row [dict get $t values] {
		foreach c [dict get $t index_2] v $row {
		    dict lappend written $type $v
		    dict lappend refs $type [lindex [dict get $sim $type] [dict get $at [list $s $c]]]
		    dict lappend tpts $type [list $s $c]
		}
	    }
	}
	lappend rows {*}[TableRows grid [dict get $j cell] [dict get $j view] [ArcName $la] \
	    $tpts $written $refs]
    }
    return $rows
}
