# function.tcl --
#
#	zibel::check: the sign-off's own truth table of a cell (a transient
#	walk through every input vector, templates/check/walk.sp.tmpl), the
#	Liberty functions evaluated over it, and the side-input states that
#	make each written arc sensitive, with the timing sense they give.

package require zibel::ref
package require zibel::sim

# zibel::check::vectors --
#	Every input vector of a list of pins, in binary order.
proc zibel::check::vectors {pins} {
    set n [llength $pins]
    set out {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
	set v {}
	for {set i 0} {$i < $n} {incr i} {
	    dict set v [lindex $pins $i] [expr {($k >> ($n - 1 - $i)) & 1}]
	}
	lappend out $v
    }
    return $out
}

# zibel::check::level --
#	The logic level of a node voltage: within a tenth of the supply of
#	a rail.
# Arguments: x, the voltage; vdd, the supply (V).
# Result: 1, 0, or empty when it is at no rail.
proc zibel::check::level {x vdd} {
    if {$x > 0.9 * $vdd} {
	return 1
    } elseif {$x < 0.1 * $vdd} {
	return 0
    }
    return {}
}

# zibel::check::evaluate --
#	A Liberty function or when condition for one input vector: the
#	operators ! ' & * | + ^, parentheses, the constants 0 and 1.
# Arguments: func; v, dict pin -> 0/1.
# Result: 0 or 1.
# Errors: ZIBEL CHECK FUNCTION for anything else.
proc zibel::check::evaluate {func v} {
    set e {}
    foreach tok [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $func] {
	if {[regexp {^[A-Za-z_]} $tok]} {
	    if {![dict exists $v $tok]} {
		return -code error -errorcode [list ZIBEL CHECK FUNCTION $func] \
		    "function \"$func\" names $tok, which is not an input"
	    }
	    append e [dict get $v $tok]
	} else {
	    switch -- $tok {
		! { append e "!" }
		& - * { append e "&&" }
		| - + { append e "||" }
		^ { append e "^" }
		( - ) - 0 - 1 { append e $tok }
		default {
		    return -code error -errorcode [list ZIBEL CHECK FUNCTION $func] \
			"cannot read function \"$func\" at \"$tok\""
		}
	    }
	}
    }
    if {$e eq {} || [catch {expr $e} r]} {
	return -code error -errorcode [list ZIBEL CHECK FUNCTION $func] \
	    "cannot read function \"$func\""
    }
    expr {$r ? 1 : 0}
}

# zibel::check::Walk --
#	The sign-off's truth table of a cell: one transient that walks the
#	inputs through every vector (templates/check/walk.sp.tmpl).
# Arguments: j, a judged cell.
# Result: list of {vector outputs}, each a dict pin -> 0/1.
# Errors: ZIBEL CHECK LEVEL naming the deck when an output is at no rail.
proc zibel::check::Walk {j} {
    set c [dict get $j corner]
    set vdd [dict get $c vdd]
    set ins [dict keys [dict get $j info inputs]]
    set outs [dict keys [dict get $j info outputs]]
    set vecs [vectors $ins]
    set sources {}
    foreach p $ins {
	set pwl {}
	set prev 0
	set k 0
	foreach v $vecs {
	    set b [dict get $v $p]
	    lappend pwl [format %.4gn [expr {2.0 * $k}]] [expr {$prev * $vdd}] \
		[format %.4gn [expr {2.0 * $k + 0.05}]] [expr {$b * $vdd}]
	    set prev $b
	    incr k
	}
	lappend sources "vw_[string tolower $p] [string tolower $p] 0 pwl([join $pwl { }])"
    }
    set loads [lmap p $outs {string cat "cw_[string tolower $p] [string tolower $p] 0 5f"}]
    set measures {}
    set expect {}
    set k 0
    foreach v $vecs {
	foreach p $outs {
	    lappend measures "meas tran y_${p}_$k find v([string tolower $p]) at=[format %.4gn [expr {2.0 * $k + 1.9}]]" \
		"echo \"REF y_${p}_$k \$&y_${p}_$k\""
	    lappend expect y_${p}_$k
	}
	incr k
    }
    set name walk_[dict get $j cell]_[dict get $j view]
    set deck [zibel::sim render walk [dict create \
	TITLE "[dict get $j cell] ([dict get $j view]) at [dict get $c name]" \
	MODELS [dict get $j models] NETLIST [dict get $j netlist] VDD $vdd \
	SOURCES [join $sources \n] INST [Inst $j] LOADS [join $loads \n] \
	TSTOP [expr {2.0 * [llength $vecs]}] MEASURES [join $measures \n]]]
    set res [dict get [zibel::sim run [list [dict create name $name deck $deck \
	expect $expect]] [dict get $j dir] "function walk"] $name]
    set truth {}
    set k 0
    foreach v $vecs {
	set o {}
	foreach p $outs {
	    set x [dict get $res y_${p}_$k]
	    set b [level $x $vdd]
	    if {$b eq {}} {
		return -code error -errorcode [list ZIBEL CHECK LEVEL $name] \
		    "sign-off deck $name in [dict get $j dir]: output $p at $x V\
		    for inputs $v, at no rail"
	    }
	    dict set o $p $b
	}
	lappend truth [list $v $o]
	incr k
    }
    return $truth
}

# zibel::check::States --
#	The side-input states that make an arc sensitive, read from a
#	measured truth table, restricted to those where its when condition
#	holds.
# Arguments: truth; from, to, when.
# Result: list of {side sense}, side a dict of the other inputs, sense
#	positive_unate or negative_unate.
proc zibel::check::States {truth from to when} {
    set table {}
    foreach row $truth {
	dict set table [lindex $row 0] [lindex $row 1]
    }
    set out {}
    foreach row $truth {
	lassign $row v
	if {[dict get $v $from] != 0} {
	    continue
	}
	if {$when ne {} && ![evaluate $when $v]} {
	    continue
	}
	set v1 $v
	dict set v1 $from 1
	set y0 [dict get $table $v $to]
	set y1 [dict get $table $v1 $to]
	if {$y0 != $y1} {
	    set side [dict remove $v $from]
	    lappend out [list $side [expr {$y1 ? "positive_unate" : "negative_unate"}]]
	}
    }
    return $out
}

# zibel::check::Sense --
#	The timing sense that a list of states gives.
# Result: positive_unate, negative_unate, non_unate, or none.
proc zibel::check::Sense {states} {
    set seen [lsort -unique [lmap s $states {lindex $s 1}]]
    switch -- [llength $seen] {
	0 { return none }
	1 { return [lindex $seen 0] }
	default { return non_unate }
    }
}
