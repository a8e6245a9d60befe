# limits.tcl --
#
#	zibel::rulecheck: the limits check and the runs at the written
#	limits.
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
#
#	Tolerance: sameRel
#	    sameRel  1e-6 of the value: the written limits and indexes carry
#	             at least six significant digits, so a written limit
#	             equal to an index value reads back equal within it.

package require zibel::ref
package require zibel::libread
package require zibel::sim
package require zibel::check

namespace eval zibel::rulecheck {
    variable sameRel 1e-6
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
