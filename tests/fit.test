# fit.test --
#
#	Tests of zibel::fit: least squares on exact, weighted and noisy data
#	against answers computed here by other means (closed forms and the
#	normal equations solved by Cramer's rule), its errors, and the median
#	and worst of lists.

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel::fit


namespace eval fittest {}

# customMatch "close": lists of numbers equal within a relative 1e-9 plus
# an absolute 1e-12.
customMatch close {zibeltest::within 1e-9 1e-12}

# fittest::Det3 --
#	Determinant of a 3x3 matrix (list of rows).
proc fittest::Det3 {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}
}

# fittest::Normal3 --
#	Least squares of three coefficients by the normal equations
#	A'WA x = A'Wy, solved by Cramer's rule.
# Arguments: A, rows of three; y; w, weights as zibel::fit lsq takes them
#	(the residual of row i is multiplied by w_i, so W = w_i^2).
proc fittest::Normal3 {A y w} {
    set N {{0 0 0} {0 0 0} {0 0 0}}
    set r {0 0 0}
    foreach row $A yi $y wi $w {
	set ww [expr {$wi * $wi}]
	for {set i 0} {$i < 3} {incr i} {
	    for {set j 0} {$j < 3} {incr j} {
		lset N $i $j [expr {[lindex $N $i $j] + $ww * [lindex $row $i] * [lindex $row $j]}]
	    }
	    lset r $i [expr {[lindex $r $i] + $ww * [lindex $row $i] * $yi}]
	}
    }
    set d [Det3 $N]
    set x {}
    for {set k 0} {$k < 3} {incr k} {
	set M $N
	for {set i 0} {$i < 3} {incr i} {
	    lset M $i $k [lindex $r $i]
	}
	lappend x [expr {[Det3 $M] / $d}]
    }
    return $x
}

# A fixed, repeatable "noise": no random numbers in tests.
proc fittest::Noise {i} {
    expr {0.05 * sin(1.7 * $i + 0.3) + 0.02 * cos(5.1 * $i)}
}

# --- lsq --------------------------------------------------------------------

test fit-1.1 {lsq recovers exact coefficients of a square system} -body {
    # 2a + b = 5, a - 3b = -8  ->  a = 1, b = 3
    zibel::fit lsq {{2 1} {1 -3}} {5 -8}
} -match close -result {1 3}

test fit-1.2 {lsq recovers a quadratic from exact overdetermined data} -body {
    set A {}
    set y {}
    foreach x {-2 -1 0 0.5 1 2 3} {
	lappend A [list 1.0 $x [expr {$x * $x}]]
	lappend y [expr {0.5 - 1.25 * $x + 2.0 * $x * $x}]
    }
    zibel::fit lsq $A $y
} -match close -result {0.5 -1.25 2.0}

test fit-1.3 {lsq with weights equals the weighted normal equations} -body {
    set A {}
    set y {}
    set w {}
    set i 0
    foreach x {0 1 2 3 4 5 6 7} {
	lappend A [list 1.0 $x [expr {$x * $x}]]
	lappend y [expr {1.0 + 0.3 * $x - 0.1 * $x * $x + [fittest::Noise $i]}]
	lappend w [expr {1.0 + 0.5 * $i}]
	incr i
    }
    set got [zibel::fit lsq $A $y $w]
    set want [fittest::Normal3 $A $y $w]
    zibeltest::within 1e-9 1e-12 $want $got
} -result 1

test fit-1.4 {weights change the answer on inconsistent data} -body {
    # Three points on no line; a heavy weight on the last pulls the fit to it.
    set A {{1 0} {1 1} {1 2}}
    set y {0 1 5}
    set plain [zibel::fit lsq $A $y]
    set heavy [zibel::fit lsq $A $y {1 1 100}]
    set fitted [expr {[lindex $heavy 0] + 2 * [lindex $heavy 1]}]
    list [expr {abs($fitted - 5) < 0.01}] [expr {$plain ne $heavy}]
} -result {1 1}

test fit-1.5 {lsq on noisy overdetermined data equals the normal equations} -body {
    set A {}
    set y {}
    for {set i 0} {$i < 25} {incr i} {
	set h [expr {0.5 + 0.4 * $i}]
	set s [expr {0.02 + 0.013 * (($i * 7) % 11)}]
	lappend A [list $h $s 1.0]
	lappend y [expr {0.012 * $h + 0.35 * $s + 0.008 + 0.001 * [fittest::Noise $i]}]
    }
    set got [zibel::fit lsq $A $y]
    set want [fittest::Normal3 $A $y [lrepeat 25 1.0]]
    zibeltest::within 1e-9 1e-12 $want $got
} -result 1

test fit-1.6 {lsq keeps accuracy on badly scaled columns} -body {
    # Columns of ns and pF magnitudes side by side.
    set A {}
    set y {}
    foreach c {0.001 0.003 0.01 0.03 0.1 0.3} s {0.0186 0.05 0.1 0.3 0.8 2.5} {
	lappend A [list 1.0 $c $s]
	lappend y [expr {0.01 + 4.2 * $c + 0.15 * $s}]
    }
    zibel::fit lsq $A $y
} -match close -result {0.01 4.2 0.15}

test fit-1.7 {line fits a + b x} -body {
    zibel::fit line {1 2 3 4} {3 5 7 9}
} -match close -result {1 2}

test fit-2.1 {fewer points than coefficients is an error} -body {
    zibel::fit lsq {{1 2 3} {4 5 6}} {1 2}
} -returnCodes error -errorCode {ZIBEL FIT UNDER} -match glob -result *

test fit-2.2 {a value count that differs from the row count is an error} -body {
    zibel::fit lsq {{1 0} {0 1} {1 1}} {1 2}
} -returnCodes error -errorCode {ZIBEL FIT SIZE} -match glob -result *

test fit-2.3 {a weight count that differs from the row count is an error} -body {
    zibel::fit lsq {{1 0} {0 1} {1 1}} {1 2 3} {1 1}
} -returnCodes error -errorCode {ZIBEL FIT SIZE} -match glob -result *

test fit-2.4 {dependent columns are an error} -body {
    # The third column is the first plus twice the second.
    set A {}
    foreach x {0 1 2 3 4} {
	lappend A [list 1.0 $x [expr {1.0 + 2.0 * $x}]]
    }
    zibel::fit lsq $A {1 2 3 4 6}
} -returnCodes error -errorCode {ZIBEL FIT SINGULAR} -match glob -result *

test fit-2.5 {a zero column is an error} -body {
    zibel::fit lsq {{1 0} {1 0} {1 0}} {1 2 3}
} -returnCodes error -errorCode {ZIBEL FIT SINGULAR} -match glob -result *

test fit-2.6 {no data is an error} -body {
    zibel::fit lsq {} {}
} -returnCodes error -errorCode {ZIBEL FIT EMPTY} -match glob -result *

# --- median -----------------------------------------------------------------

test fit-3.1 {median of an odd count, unsorted} -body {
    zibel::fit median {9 1 5 3 7}
} -match close -result 5

test fit-3.2 {median of an even count is the mean of the middle two} -body {
    zibel::fit median {10 1 4 2}
} -match close -result 3

test fit-3.3 {median does not depend on the order} -body {
    list [zibel::fit median {0.1 0.5 0.2}] [zibel::fit median {0.5 0.2 0.1}] \
	[zibel::fit median {0.2 0.1 0.5}]
} -match close -result {0.2 0.2 0.2}

test fit-3.4 {median sorts numerically, not as strings} -body {
    zibel::fit median {10 9 100}
} -match close -result 10

test fit-3.5 {median of one value} -body {
    zibel::fit median {0.07}
} -match close -result 0.07

test fit-3.6 {median of no values is an error} -body {
    zibel::fit median {}
} -returnCodes error -errorCode {ZIBEL FIT EMPTY} -match glob -result *

# --- worst ------------------------------------------------------------------

test fit-4.1 {worst gives the greatest value and its index, increasing input} -body {
    zibel::fit worst {0.01 0.02 0.09}
} -match close -result {0.09 2}

test fit-4.2 {worst gives the greatest value and its index, decreasing input} -body {
    zibel::fit worst {0.09 0.02 0.01}
} -match close -result {0.09 0}

test fit-4.3 {worst gives the greatest value in the middle, not the least} -body {
    list [zibel::fit worst {0.03 0.2 0.001 0.05}] [zibel::fit worst {0.05 0.001 0.2 0.03}]
} -result {{0.2 1} {0.2 2}}

test fit-4.4 {worst compares numbers, not strings} -body {
    zibel::fit worst {9 10 2}
} -result {10 1}

test fit-4.5 {worst of negative values} -body {
    zibel::fit worst {-3 -1 -2}
} -result {-1 1}

test fit-4.6 {worst of no values is an error} -body {
    zibel::fit worst {}
} -returnCodes error -errorCode {ZIBEL FIT EMPTY} -match glob -result *

cleanupTests
