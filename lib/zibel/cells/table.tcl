# table.tcl --
#
#	NLDM tables: building the written index, filling a table from a
#	model, and looking a value up as a static timer does (bilinear in the
#	two indices within the table, linear in the edge intervals outside).
#
#	Data representation: a table is a dict index_1 {..} index_2 {..}
#	values {{row} ...}, rows following index_1 (input transition, ns),
#	columns index_2 (load, pF), as Liberty writes it.

namespace eval zibel::table {
    namespace export lookup build interval adapt
    namespace ensemble create
}

# zibel::table::interval --
#	The interval of a sorted index that holds x (the first or last one
#	when x lies outside).
# Arguments: idx, an increasing list of at least two numbers; x.
# Result: {k frac}: x lies between idx(k) and idx(k+1) at fraction frac.
proc zibel::table::interval {idx x} {
    set n [llength $idx]
    if {$n < 2} {
	return -code error -errorcode {ZIBEL TABLE INDEX} \
	    "a table index needs two values or more, has $n"
    }
    foreach a [lrange $idx 0 end-1] b [lrange $idx 1 end] {
	if {!($b > $a)} {
	    return -code error -errorcode {ZIBEL TABLE INDEX} \
		"a table index must increase: $idx"
	}
    }
    set k 0
    while {$k < $n - 2 && $x > [lindex $idx [expr {$k + 1}]]} {
	incr k
    }
    set x0 [lindex $idx $k]
    set x1 [lindex $idx [expr {$k + 1}]]
    list $k [expr {double($x - $x0) / ($x1 - $x0)}]
}

# zibel::table::lookup --
#	Bilinear look-up.
# Arguments: t, a table; x1, the index_1 value; x2, the index_2 value.
# Result: the interpolated value.
proc zibel::table::lookup {t x1 x2} {
    lassign [interval [dict get $t index_1] $x1] i fi
    lassign [interval [dict get $t index_2] $x2] j fj
    set v [dict get $t values]
    set v00 [lindex $v $i $j]
    set v01 [lindex $v $i [expr {$j + 1}]]
    set v10 [lindex $v [expr {$i + 1}] $j]
    set v11 [lindex $v [expr {$i + 1}] [expr {$j + 1}]]
    expr {(1 - $fi) * (1 - $fj) * $v00 + (1 - $fi) * $fj * $v01
	  + $fi * (1 - $fj) * $v10 + $fi * $fj * $v11}
}

# zibel::table::build --
#	Fills a table by calling a command at each index pair.
# Arguments: i1, i2, indices; cmd, a command prefix called with x1 x2.
# Result: a table dict.
proc zibel::table::build {i1 i2 cmd} {
    set rows {}
    foreach x1 $i1 {
	set row {}
	foreach x2 $i2 {
	    lappend row [{*}$cmd $x1 $x2]
	}
	lappend rows $row
    }
    dict create index_1 $i1 index_2 $i2 values $rows
}

# zibel::table::adapt --
#	Index values for a table of a smooth function such that bilinear
#	look-up between them stays within a budget.  Starting from a given
#	index, the arithmetic midpoint of an interval is inserted wherever
#	look-up there, along a value of the other index, misses the function
#	by more than half the budget times max(rel |f|, abs); then wherever
#	look-up at the centre of a cell misses by more than the whole budget,
#	both midpoints of that cell are inserted; until nothing misses or an
#	axis would hold more than maxn values.
# Arguments: i1, i2, the starting indices; cmd, a command prefix called
#	with x1 x2; budget, rel, abs; maxn, most values an axis may hold.
# Result: {i1 i2}.
proc zibel::table::adapt {i1 i2 cmd budget rel abs {maxn 64}} {
    set half [expr {0.5 * $budget}]
    while 1 {
	set t [build $i1 $i2 $cmd]
	set add1 {}
	set add2 {}
	foreach a [lrange $i1 0 end-1] b [lrange $i1 1 end] {
	    set m [expr {0.5 * ($a + $b)}]
	    foreach x2 $i2 {
		if {[Miss $t $cmd $m $x2 $half $rel $abs]} {
		    lappend add1 [format %.5g $m]
		    break
		}
	    }
	}
	foreach a [lrange $i2 0 end-1] b [lrange $i2 1 end] {
	    set m [expr {0.5 * ($a + $b)}]
	    foreach x1 $i1 {
		if {[Miss $t $cmd $x1 $m $half $rel $abs]} {
		    lappend add2 [format %.5g $m]
		    break
		}
	    }
	}
	if {![llength $add1] && ![llength $add2]} {
	    foreach a [lrange $i1 0 end-1] b [lrange $i1 1 end] {
		set m1 [expr {0.5 * ($a + $b)}]
		foreach c [lrange $i2 0 end-1] d [lrange $i2 1 end] {
		    set m2 [expr {0.5 * ($c + $d)}]
		    if {[Miss $t $cmd $m1 $m2 $budget $rel $abs]} {
			lappend add1 [format %.5g $m1]
			lappend add2 [format %.5g $m2]
		    }
		}
	    }
	}
	set n1 [lsort -real -unique [concat $i1 $add1]]
	set n2 [lsort -real -unique [concat $i2 $add2]]
	if {[llength $n1] > $maxn || [llength $n2] > $maxn} {
	    return -code error -errorcode {ZIBEL TABLE ADAPT} \
		"a table index would need more than $maxn values to keep\
		look-up within $budget of the allowance"
	}
	if {$n1 eq $i1 && $n2 eq $i2} {
	    return [list $i1 $i2]
	}
	set i1 $n1
	set i2 $n2
    }
}

# zibel::table::Mids --
#	Arithmetic midpoints of neighbouring index values.
proc zibel::table::Mids {idx} {
    lmap a [lrange $idx 0 end-1] b [lrange $idx 1 end] {expr {0.5 * ($a + $b)}}
}

# zibel::table::Miss --
#	Whether look-up in t at (x1, x2) misses the function by more than
#	the budget.
proc zibel::table::Miss {t cmd x1 x2 budget rel abs} {
    set f [{*}$cmd $x1 $x2]
    set y [lookup $t $x1 $x2]
    expr {abs($y - $f) > $budget * max($rel * abs($f), $abs)}
}

package provide zibel::table 0.1
