# fit.tcl --
#
#	Linear least squares in plain Tcl: the project's own code, no
#	external solver.  Householder QR on the weighted design matrix, which
#	keeps the conditioning of the basis rather than squaring it as the
#	normal equations would.
#
#	Data representation (as in tcllib's math::linearalgebra): a vector is
#	a list of numbers, a matrix is a list of rows.

namespace eval zibel::fit {
    namespace export lsq line median worst
    namespace ensemble create
}

# zibel::fit::lsq --
#	Weighted linear least squares: minimises sum (w_i (A_i.x - y_i))^2.
# Arguments: A, the design matrix (m rows, n columns, m >= n); y, vector
#	of m values; w, vector of m weights (default all 1).
# Result: the vector x of n coefficients.
# Errors: ZIBEL FIT when there are fewer rows than columns, the sizes
#	disagree, or the columns are dependent.
proc zibel::fit::lsq {A y {w {}}} {
    set m [llength $A]
    if {$m == 0} {
	return -code error -errorcode {ZIBEL FIT EMPTY} "least squares on no data"
    }
    set n [llength [lindex $A 0]]
    if {$m < $n} {
	return -code error -errorcode {ZIBEL FIT UNDER} \
	    "least squares with $m points for $n coefficients"
    }
    if {[llength $y] != $m || ($w ne {} && [llength $w] != $m)} {
	return -code error -errorcode {ZIBEL FIT SIZE} \
	    "least squares: [llength $y] values and [llength $w] weights for $m rows"
    }
    if {$w eq {}} {
	set w [lrepeat $m 1.0]
    }
    # Columns of the weighted matrix, and the weighted right-hand side.
    set cols {}
    for {set j 0} {$j < $n} {incr j} {
	set c {}
	foreach row $A wi $w {
	    lappend c [expr {$wi * [lindex $row $j]}]
	}
	lappend cols $c
    }
    set b {}
    foreach yi $y wi $w {
	lappend b [expr {$wi * $yi}]
    }
    # Scale each column to unit norm; undone on the result.
    set scale {}
    for {set j 0} {$j < $n} {incr j} {
	set s 0.0
	foreach v [lindex $cols $j] {
	    set s [expr {$s + $v * $v}]
	}
	set s [expr {sqrt($s)}]
	if {$s == 0.0} {
	    return -code error -errorcode {ZIBEL FIT SINGULAR} \
		"least squares: column $j is zero"
	}
	lappend scale $s
	lset cols $j [lmap v [lindex $cols $j] {expr {$v / $s}}]
    }
    # Householder QR, applied to the columns and to b as it goes.
    set R {}
    for {set k 0} {$k < $n} {incr k} {
	set ck [lindex $cols $k]
	set norm 0.0
	for {set i $k} {$i < $m} {incr i} {
	    set norm [expr {$norm + [lindex $ck $i] ** 2}]
	}
	set norm [expr {sqrt($norm)}]
	if {$norm < 1e-12} {
	    return -code error -errorcode {ZIBEL FIT SINGULAR} \
		"least squares: the basis columns are dependent (column $k)"
	}
	set alpha [expr {[lindex $ck $k] > 0 ? -$norm : $norm}]
	set v [lrepeat $m 0.0]
	for {set i $k} {$i < $m} {incr i} {
	    lset v $i [lindex $ck $i]
	}
	lset v $k [expr {[lindex $v $k] - $alpha}]
	set vv 0.0
	for {set i $k} {$i < $m} {incr i} {
	    set vv [expr {$vv + [lindex $v $i] ** 2}]
	}
	for {set j $k} {$j < $n} {incr j} {
	    set cj [lindex $cols $j]
	    set d 0.0
	    for {set i $k} {$i < $m} {incr i} {
		set d [expr {$d + [lindex $v $i] * [lindex $cj $i]}]
	    }
	    set f [expr {2.0 * $d / $vv}]
	    for {set i $k} {$i < $m} {incr i} {
		lset cj $i [expr {[lindex $cj $i] - $f * [lindex $v $i]}]
	    }
	    lset cols $j $cj
	}
	set d 0.0
	for {set i $k} {$i < $m} {incr i} {
	    set d [expr {$d + [lindex $v $i] * [lindex $b $i]}]
	}
	set f [expr {2.0 * $d / $vv}]
	for {set i $k} {$i < $m} {incr i} {
	    lset b $i [expr {[lindex $b $i] - $f * [lindex $v $i]}]
	}
    }
    # Back substitution on the upper triangle held in cols.
    set x [lrepeat $n 0.0]
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
	set s [lindex $b $k]
	for {set j [expr {$k + 1}]} {$j < $n} {incr j} {
	    set s [expr {$s - [lindex $cols $j $k] * [lindex $x $j]}]
	}
	set rkk [lindex $cols $k $k]
	if {abs($rkk) < 1e-12} {
	    return -code error -errorcode {ZIBEL FIT SINGULAR} \
		"least squares: the basis columns are dependent (column $k)"
	}
	lset x $k [expr {$s / $rkk}]
    }
    lmap xi $x s $scale {expr {$xi / $s}}
}

# zibel::fit::line --
#	Straight-line fit y = a + b x.
# Arguments: xs, ys, vectors.
# Result: {a b}.
proc zibel::fit::line {xs ys} {
    lsq [lmap x $xs {list 1.0 $x}] $ys
}

# zibel::fit::median --
#	Median of a list of numbers (mean of the middle two for an even count).
# Result: the median; an error for an empty list.
proc zibel::fit::median {xs} {
    set n [llength $xs]
    if {$n == 0} {
	return -code error -errorcode {ZIBEL FIT EMPTY} "median of no values"
    }
    set s [lsort -real $xs]
    if {$n % 2} {
	return [lindex $s [expr {$n / 2}]]
    }
    expr {0.5 * ([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]])}
}

# zibel::fit::worst --
#	The greatest of a list of numbers and where it stands.
# Result: {value index}; an error for an empty list.
proc zibel::fit::worst {xs} {
    if {![llength $xs]} {
	return -code error -errorcode {ZIBEL FIT EMPTY} "worst of no values"
    }
    set best 0
    set i 0
    foreach x $xs {
	if {$x > [lindex $xs $best]} {
	    set best $i
	}
	incr i
    }
    list [lindex $xs $best] $best
}

package provide zibel::fit 0.1
