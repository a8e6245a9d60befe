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
    namespace export lookup refine build interval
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
    set k 0
    while {$k < $n - 2 && $x > [lindex $idx [expr {$k + 1}]]} {
	incr k
    }
    set x0 [lindex $idx $k]
    set x1 [lindex $idx [expr {$k + 1}]]
    if {$x1 <= $x0} {
	return -code error -errorcode {ZIBEL TABLE INDEX} \
	    "a table index must increase: $idx"
    }
    list $k [expr {($x - $x0) / ($x1 - $x0)}]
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

# zibel::table::refine --
#	An index with the geometric mean inserted between each pair of
#	neighbouring values, k times over.
# Arguments: idx, an increasing list of positive numbers; k, rounds.
# Result: the longer index.
proc zibel::table::refine {idx {k 1}} {
    for {set r 0} {$r < $k} {incr r} {
	set out [list [lindex $idx 0]]
	foreach a [lrange $idx 0 end-1] b [lrange $idx 1 end] {
	    lappend out [format %.5g [expr {sqrt($a * $b)}]] $b
	}
	set idx $out
    }
    return $idx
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

package provide zibel::table 0.1
