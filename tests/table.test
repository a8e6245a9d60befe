# table.test --
#
#	Tests of zibel::table: bilinear look-up on a 3x4 table whose corners
#	all differ, on and off the grid, in the last interval of each axis
#	and beyond the range (linear in the edge interval, as a static timer
#	extrapolates); index errors;
#	adapt, whose indices keep bilinear look-up of a smooth function
#	within its allowance at dense off-grid points.

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel::table

namespace eval tabletest {
    # index_1: input transition (ns), index_2: load (pF).
    variable i1 {0.1 0.3 0.7}
    variable i2 {0.01 0.02 0.05 0.1}
}

# customMatch "close": lists of numbers equal within a relative 1e-9 plus
# an absolute 1e-12.
customMatch close {zibeltest::within 1e-9 1e-12}

# tabletest::Bilinear --
#	v = 1 + 2 x1 + 3 x2 + 5 x1 x2: bilinear everywhere, so a bilinear
#	look-up and its linear extrapolation return it exactly.
proc tabletest::Bilinear {x1 x2} {
    expr {1.0 + 2.0 * $x1 + 3.0 * $x2 + 5.0 * $x1 * $x2}
}

# tabletest::Curved --
#	A value that is not bilinear in any cell.
proc tabletest::Curved {x1 x2} {
    expr {$x1 * $x1 + 40.0 * $x2 * $x2 + 7.0 * $x1 * $x2 * $x2 + 0.3 * sqrt($x2)}
}

# tabletest::Table --
#	A 3x4 table of a function over the test's indices; rows follow
#	index_1, as Liberty writes them.
proc tabletest::Table {f} {
    variable i1
    variable i2
    set rows {}
    foreach a $i1 {
	set row {}
	foreach b $i2 {
	    lappend row [$f $a $b]
	}
	lappend rows $row
    }
    dict create index_1 $i1 index_2 $i2 values $rows
}

# tabletest::Cell --
#	The bilinear formula on the cell (i, j) named by the test, for a
#	point that lies in it or beyond it across the table's edge.
proc tabletest::Cell {t i j x1 x2} {
    set a0 [lindex [dict get $t index_1] $i]
    set a1 [lindex [dict get $t index_1] [expr {$i + 1}]]
    set b0 [lindex [dict get $t index_2] $j]
    set b1 [lindex [dict get $t index_2] [expr {$j + 1}]]
    set v [dict get $t values]
    set v00 [lindex $v $i $j]
    set v01 [lindex $v $i [expr {$j + 1}]]
    set v10 [lindex $v [expr {$i + 1}] $j]
    set v11 [lindex $v [expr {$i + 1}] [expr {$j + 1}]]
    set p [expr {($x1 - $a0) / ($a1 - $a0)}]
    set q [expr {($x2 - $b0) / ($b1 - $b0)}]
    expr {$v00 + $p * ($v10 - $v00) + $q * ($v01 - $v00)
	  + $p * $q * ($v11 - $v10 - $v01 + $v00)}
}

# --- the test tables themselves -------------------------------------------

test table-1.1 {the bilinear table's twelve values all differ} -body {
    set t [tabletest::Table tabletest::Bilinear]
    set all [concat {*}[dict get $t values]]
    list [llength $all] [llength [lsort -unique -real $all]]
} -result {12 12}

# --- look-up on the bilinear table: exact everywhere ------------------------

test table-2.1 {on every grid point the table's own value} -body {
    set t [tabletest::Table tabletest::Bilinear]
    set out {}
    foreach a $tabletest::i1 {
	foreach b $tabletest::i2 {
	    lappend out [zibel::table lookup $t $a $b]
	}
    }
    set out
} -match close -result [concat {*}[dict get [tabletest::Table tabletest::Bilinear] values]]

test table-2.2 {off the grid in both axes, first cells} -body {
    zibel::table lookup [tabletest::Table tabletest::Bilinear] 0.2 0.013
} -match close -result [tabletest::Bilinear 0.2 0.013]

test table-2.3 {inside the last interval of both axes} -body {
    zibel::table lookup [tabletest::Table tabletest::Bilinear] 0.55 0.08
} -match close -result [tabletest::Bilinear 0.55 0.08]

test table-2.4 {last interval of index_1, first of index_2} -body {
    zibel::table lookup [tabletest::Table tabletest::Bilinear] 0.6 0.015
} -match close -result [tabletest::Bilinear 0.6 0.015]

test table-2.5 {on a grid line of index_1, between index_2 values} -body {
    zibel::table lookup [tabletest::Table tabletest::Bilinear] 0.3 0.07
} -match close -result [tabletest::Bilinear 0.3 0.07]

test table-2.6 {beyond the range above in both axes: linear extrapolation} -body {
    zibel::table lookup [tabletest::Table tabletest::Bilinear] 1.5 0.3
} -match close -result [tabletest::Bilinear 1.5 0.3]

test table-2.7 {beyond the range below in both axes} -body {
    zibel::table lookup [tabletest::Table tabletest::Bilinear] 0.02 0.001
} -match close -result [tabletest::Bilinear 0.02 0.001]

test table-2.8 {beyond one axis, inside the other} -body {
    set t [tabletest::Table tabletest::Bilinear]
    list [zibel::table lookup $t 0.9 0.03] [zibel::table lookup $t 0.4 0.0]
} -match close -result [list [tabletest::Bilinear 0.9 0.03] [tabletest::Bilinear 0.4 0.0]]

# --- look-up on a table that is not bilinear ---------------------------------

test table-3.1 {on the grid: the table's values} -body {
    set t [tabletest::Table tabletest::Curved]
    list [zibel::table lookup $t 0.1 0.01] [zibel::table lookup $t 0.7 0.1] \
	[zibel::table lookup $t 0.3 0.05] [zibel::table lookup $t 0.7 0.01]
} -match close -result [list [tabletest::Curved 0.1 0.01] [tabletest::Curved 0.7 0.1] \
			    [tabletest::Curved 0.3 0.05] [tabletest::Curved 0.7 0.01]]

test table-3.2 {off the grid: the bilinear formula on cell (0, 1)} -body {
    zibel::table lookup [tabletest::Table tabletest::Curved] 0.17 0.031
} -match close -result [tabletest::Cell [tabletest::Table tabletest::Curved] 0 1 0.17 0.031]

test table-3.3 {in the last interval of both axes: cell (1, 2)} -body {
    zibel::table lookup [tabletest::Table tabletest::Curved] 0.62 0.09
} -match close -result [tabletest::Cell [tabletest::Table tabletest::Curved] 1 2 0.62 0.09]

test table-3.4 {the off-grid value is not that of the curve itself} -body {
    # The table is not bilinear: a look-up that returned the function's
    # own value would not be interpolating.
    set v [zibel::table lookup [tabletest::Table tabletest::Curved] 0.62 0.09]
    expr {abs($v - [tabletest::Curved 0.62 0.09]) > 1e-4}
} -result 1

test table-3.5 {above the range: extrapolated on the last cell (1, 2)} -body {
    zibel::table lookup [tabletest::Table tabletest::Curved] 1.1 0.25
} -match close -result [tabletest::Cell [tabletest::Table tabletest::Curved] 1 2 1.1 0.25]

test table-3.6 {below the range: extrapolated on the first cell (0, 0)} -body {
    zibel::table lookup [tabletest::Table tabletest::Curved] 0.05 0.004
} -match close -result [tabletest::Cell [tabletest::Table tabletest::Curved] 0 0 0.05 0.004]

test table-3.7 {below in index_1, above in index_2: cell (0, 2)} -body {
    zibel::table lookup [tabletest::Table tabletest::Curved] 0.0 0.2
} -match close -result [tabletest::Cell [tabletest::Table tabletest::Curved] 0 2 0.0 0.2]

test table-3.8 {rows follow index_1: a transposed reading would differ} -body {
    set t [tabletest::Table tabletest::Curved]
    set v [zibel::table lookup $t 0.5 0.03]
    list [zibeltest::within 1e-9 1e-12 [tabletest::Cell $t 1 1 0.5 0.03] $v]
} -result 1

# --- interval ---------------------------------------------------------------

test table-4.1 {interval of a point inside, on a value, and outside} -body {
    set idx {1.0 2.0 4.0}
    concat [zibel::table interval $idx 3.0] [zibel::table interval $idx 2.0] \
	[zibel::table interval $idx 5.0] [zibel::table interval $idx 0.0]
} -match close -result {1 0.5 0 1.0 1 1.5 0 -1.0}

test table-4.2 {a decreasing index is an error} -body {
    zibel::table interval {3 2 1} 2.5
} -returnCodes error -errorCode {ZIBEL TABLE INDEX} -match glob -result *

test table-4.3 {an index with two equal values is an error} -body {
    zibel::table interval {1 1 2} 0.5
} -returnCodes error -errorCode {ZIBEL TABLE INDEX} -match glob -result *

test table-4.4 {an index that falls away from the point looked up is an error} -body {
    zibel::table interval {1 3 2 4} 0.5
} -returnCodes error -errorCode {ZIBEL TABLE INDEX} -match glob -result *

test table-4.5 {an index of one value is an error} -body {
    zibel::table interval {1} 1
} -returnCodes error -errorCode {ZIBEL TABLE INDEX} -match glob -result *

test table-4.6 {a table look-up on an index that does not increase is an error} -body {
    set t [dict create index_1 {0.1 0.1 0.7} index_2 {0.01 0.02} \
	       values {{1 2} {3 4} {5 6}}]
    zibel::table lookup $t 0.5 0.015
} -returnCodes error -errorCode {ZIBEL TABLE INDEX} -match glob -result *

test table-4.7 {interval on an index and a point written as integers} -body {
    # An index written with integers ("1 2 4"): the fraction must still be
    # a real division.
    concat [zibel::table interval {1 2 4} 3] [zibel::table interval {1 2 4} 0]
} -match close -result {1 0.5 0 -1.0}

test table-4.8 {look-up on a table whose index and point are integers} -body {
    set t [dict create index_1 {1 2 4} index_2 {0 10} \
	       values {{0 0} {20 20} {40 40}}]
    zibel::table lookup $t 3 5
} -match close -result 30.0

# --- build ---------------------------------------------------------------

test table-5.6 {build fills rows along index_1} -body {
    zibel::table build {1 2} {10 20 30} {apply {{a b} {expr {$a * 100 + $b}}}}
} -result {index_1 {1 2} index_2 {10 20 30} values {{110 120 130} {210 220 230}}}


# --- adapt --------------------------------------------------------------------

namespace eval tabletest {
    # The allowance of adapt as zibel::char calls it: a quarter of
    # max(unseen_worst_rel |f|, unseen_worst_abs).
    variable budget 0.25
    variable rel 0.05
    variable abs 0.002
    # Starting indices over the kit's range: input transition (ns) and
    # load (pF).
    variable start1 {0.0186 0.5 2.5}
    variable start2 {0.001 0.1 0.3}
}

# tabletest::Smooth --
#	A delay-like function, curved in both axes: sqrt in index_1, a
#	square in index_2.
proc tabletest::Smooth {x1 x2} {
    expr {0.02 + 0.3 * sqrt($x1) + 2.0 * $x2 + 0.5 * $x1 * $x2 + 3.0 * $x2 * $x2}
}

# tabletest::Dense --
#	40 x 40 points spread over the starting range, none on a line of
#	the given indices: index_1 at the log-midpoints of 40 equal steps
#	in log, index_2 at the midpoints of 40 equal steps.
# Result: list of {x1 x2}.
proc tabletest::Dense {i1 i2} {
    variable start1
    variable start2
    set a [lindex $start1 0]
    set b [lindex $start1 end]
    set c [lindex $start2 0]
    set d [lindex $start2 end]
    set pts {}
    for {set k 0} {$k < 40} {incr k} {
	set x1 [expr {$a * ($b / $a) ** (($k + 0.5) / 40.0)}]
	for {set l 0} {$l < 40} {incr l} {
	    set x2 [expr {$c + ($d - $c) * ($l + 0.5) / 40.0}]
	    if {$x1 in $i1 || $x2 in $i2} {
		error "dense point $x1 $x2 lies on a grid line"
	    }
	    lappend pts [list $x1 $x2]
	}
    }
    return $pts
}

# tabletest::WorstShare --
#	The greatest miss of bilinear look-up in a table of f built on two
#	indices, over the dense points, as a share of
#	budget * max(rel |f|, abs): at most 1 is within the budget.
# Arguments: f; i1, i2; rel, abs (default: the test's).
proc tabletest::WorstShare {f i1 i2 {rel {}} {abs {}}} {
    variable budget
    if {$rel eq {}} {
	set rel $tabletest::rel
    }
    if {$abs eq {}} {
	set abs $tabletest::abs
    }
    set t [zibel::table build $i1 $i2 $f]
    set worst 0.0
    foreach p [Dense $i1 $i2] {
	lassign $p x1 x2
	set v [$f $x1 $x2]
	set miss [expr {abs([zibel::table lookup $t $x1 $x2] - $v)}]
	set worst [expr {max($worst, $miss / ($budget * max($rel * abs($v), $abs)))}]
    }
    return $worst
}

# tabletest::Increasing --
# Result: 1 when a list of numbers increases strictly.
proc tabletest::Increasing {idx} {
    foreach a [lrange $idx 0 end-1] b [lrange $idx 1 end] {
	if {!($b > $a)} {
	    return 0
	}
    }
    return 1
}

test table-6.1 {adapt keeps the starting values, adds to both axes, and increases} -body {
    lassign [zibel::table adapt $tabletest::start1 $tabletest::start2 tabletest::Smooth \
	$tabletest::budget $tabletest::rel $tabletest::abs] i1 i2
    list [expr {[llength [lmap x $tabletest::start1 {if {$x in $i1} {set x} continue}]] == 3}] \
	[expr {[llength [lmap x $tabletest::start2 {if {$x in $i2} {set x} continue}]] == 3}] \
	[expr {[llength $i1] > 3}] [expr {[llength $i2] > 3}] \
	[tabletest::Increasing $i1] [tabletest::Increasing $i2]
} -result {1 1 1 1 1 1}

test table-6.2 {the starting indices alone miss the budget: adapt has work to do} -body {
    expr {[tabletest::WorstShare tabletest::Smooth $tabletest::start1 $tabletest::start2] > 1}
} -result 1

test table-6.3 {look-up on the adapted indices stays within the budget at 40 x 40 off-grid points} -body {
    lassign [zibel::table adapt $tabletest::start1 $tabletest::start2 tabletest::Smooth \
	$tabletest::budget $tabletest::rel $tabletest::abs] i1 i2
    expr {[tabletest::WorstShare tabletest::Smooth $i1 $i2] <= 1}
} -result 1

test table-6.4 {the dense points reach inside the first and the last interval of each axis} -body {
    lassign [zibel::table adapt $tabletest::start1 $tabletest::start2 tabletest::Smooth \
	$tabletest::budget $tabletest::rel $tabletest::abs] i1 i2
    set pts [tabletest::Dense $i1 $i2]
    set x1s [lsort -real -unique [lmap p $pts {lindex $p 0}]]
    set x2s [lsort -real -unique [lmap p $pts {lindex $p 1}]]
    list [expr {[lindex $x1s 0] > [lindex $i1 0] && [lindex $x1s 0] < [lindex $i1 1]}] \
	[expr {[lindex $x1s end] > [lindex $i1 end-1] && [lindex $x1s end] < [lindex $i1 end]}] \
	[expr {[lindex $x2s 0] > [lindex $i2 0] && [lindex $x2s 0] < [lindex $i2 1]}] \
	[expr {[lindex $x2s end] > [lindex $i2 end-1] && [lindex $x2s end] < [lindex $i2 end]}]
} -result {1 1 1 1}

test table-6.5 {a tighter allowance: still within it, with more values} -body {
    set loose [zibel::table adapt $tabletest::start1 $tabletest::start2 tabletest::Smooth \
	$tabletest::budget $tabletest::rel $tabletest::abs]
    lassign [zibel::table adapt $tabletest::start1 $tabletest::start2 tabletest::Smooth \
	$tabletest::budget 0.01 0.0005] i1 i2
    set share [tabletest::WorstShare tabletest::Smooth $i1 $i2 0.01 0.0005]
    list [expr {$share <= 1}] [expr {[llength $i1] > [llength [lindex $loose 0]]}] \
	[expr {[llength $i2] > [llength [lindex $loose 1]]}]
} -result {1 1 1}

test table-6.6 {a bilinear function adds no point} -body {
    zibel::table adapt $tabletest::start1 $tabletest::start2 tabletest::Bilinear \
	$tabletest::budget $tabletest::rel $tabletest::abs
} -result [list $tabletest::start1 $tabletest::start2]

test table-6.7 {a function that needs more than maxn values is ZIBEL TABLE ADAPT} -body {
    # The same call with the default maxn (64) ends with more than 8
    # values on index_1.
    list [lindex [zibeltest::failure {
	zibel::table adapt $tabletest::start1 $tabletest::start2 tabletest::Smooth \
	    $tabletest::budget $tabletest::rel $tabletest::abs 8
    }] 0] [expr {[llength [lindex [zibel::table adapt $tabletest::start1 $tabletest::start2 \
	tabletest::Smooth $tabletest::budget $tabletest::rel $tabletest::abs] 0]] > 8}]
} -result {{ZIBEL TABLE ADAPT} 1}

cleanupTests
