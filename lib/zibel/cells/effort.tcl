# effort.tcl --
#
#	The effort numbers of an arc and the model its tables are built from.
#
#	Effort line: at the fastest input transition of the sweep, delay is
#	fitted by the straight line d = tau (g h + p) over electrical effort
#	h; tau is the slope of sg13g2_inv_1's line (g = 1 by definition), so
#	g = b / tau and p = a / tau for a line d = a + b h.
#
#	Table model: a straight line in h misses at slow input transitions
#	on small loads (by how much: the table "Why the input-slope term" of
#	out/typ/report.md after "bin/zibel run"), so the tables come from the
#	line plus an
#	input-slope term, fitted over the whole sweep:
#
#	    y(s, h) = a + b h + c v + h (e1 u + e2 u^2)
#	              + s * sum_{i+j <= D} c_ij u^i v^j
#	    u = ln(s / S0),  v = ln((h + H0) / H1)
#
#	The same form is fitted to delays and to output transitions.  Fits
#	are weighted least squares with weight 1 / max(|y|, Y0), where
#	Y0 = unseen_worst_abs / unseen_worst_rel: relative error above Y0,
#	absolute below, as the limits of the Zibel specification, section
#	4.1, judge a model.  The form and its constants were chosen on
#	sweeps of the three spine cells at typ (input transition and load
#	grids of 6 x 6 and 7 x 7 for the fit, 15 x 15 points to judge it).
#
#	The written tables follow the data: "follow" adds to a fitted model
#	a natural cubic spline through its residuals at the sweep's points,
#	in u = ln s and v = ln(h + H0), one spline per input transition
#	along v and one along u through those, so the model passes through
#	every swept point and between them bends as the data bend: the
#	fitted form alone does not follow the BiCMOS buffers' delay where Q1
#	takes over.  The unseen-point and grid checks of every run judge the
#	result (zibel::check unseen, grid).
#
#	Data representation: a point is {s h y} (ns, 1, ns); a line is a
#	dict a b worst; a model is a dict deg s0 h0 h1 x rms worst, x the
#	coefficients in the order of basis, rms and worst the fitted form's
#	own weighted residuals; a model that follows its data also has
#	spline, a dict u v r r2 (the grid's ln s, its ln(h + H0), the
#	residual rows, one per input transition, and each row's second
#	derivatives along v).

package require zibel::fit
package require zibel::run

namespace eval zibel::effort {
    namespace export fit eval basis settings gp line follow
    namespace ensemble create

    # Constants of the model: the degree of the slope polynomial and the
    # centres of its variables.  H0 = 2 keeps v finite at h -> 0; S0 and
    # H1 centre u and v within the kit's index range.
    variable settings {deg 4 s0 0.2 h0 2.0 h1 10.0}
}

# zibel::effort::settings --
# Result: the model constants dict.
proc zibel::effort::settings {} {
    variable settings
    return $settings
}

# zibel::effort::Terms --
#	Exponent pairs {i j} of the slope polynomial, i + j <= deg.
proc zibel::effort::Terms {deg} {
    set out {}
    for {set i 0} {$i <= $deg} {incr i} {
	for {set j 0} {$j <= $deg - $i} {incr j} {
	    lappend out [list $i $j]
	}
    }
    return $out
}

# zibel::effort::basis --
#	One row of the design matrix.
# Arguments: s, input transition (ns); h, electrical effort; m, a dict
#	with deg s0 h0 h1.
# Result: list of basis values {1 h s*u^i*v^j ...}.
proc zibel::effort::basis {s h m} {
    if {$s <= 0 || $h < 0} {
	return -code error -errorcode [list ZIBEL EFFORT DOMAIN $s $h] \
	    "effort model outside its domain: s=$s ns, h=$h"
    }
    set u [expr {log($s / [dict get $m s0])}]
    set v [expr {log(($h + [dict get $m h0]) / [dict get $m h1])}]
    set row [list 1.0 $h $v [expr {$h * $u}] [expr {$h * $u * $u}]]
    foreach t [Terms [dict get $m deg]] {
	lassign $t i j
	lappend row [expr {$s * $u ** $i * $v ** $j}]
    }
    return $row
}

# zibel::effort::fit --
#	Fits the model to points.
# Arguments: points, list of {s h y}; y0, the weight floor (ns).
# Result: a model dict.
proc zibel::effort::fit {points y0} {
    variable settings
    set A {}
    set ys {}
    set ws {}
    foreach p $points {
	lassign $p s h y
	if {![zibel::run number $y]} {
	    return -code error -errorcode [list ZIBEL EFFORT DATA $p] \
		"effort fit: a measured value is not a number ($p)"
	}
	# A delay may be negative: at a slow input a skewed cell's output
	# can cross its threshold before the input does.
	lappend A [basis $s $h $settings]
	lappend ys $y
	lappend ws [expr {1.0 / max(abs($y), $y0)}]
    }
    set x [zibel::fit lsq $A $ys $ws]
    set m $settings
    dict set m x $x
    set sum 0.0
    set worst 0.0
    foreach p $points {
	lassign $p s h y
	set r [expr {([eval $m $s $h] - $y) / max(abs($y), $y0)}]
	set sum [expr {$sum + $r * $r}]
	set worst [expr {max($worst, abs($r))}]
    }
    dict set m rms [expr {sqrt($sum / [llength $points])}]
    dict set m worst $worst
    return $m
}

# zibel::effort::eval --
#	Evaluates a model.
# Arguments: m, a model dict; s (ns); h.
# Result: y (ns).
proc zibel::effort::eval {m s h} {
    set y 0.0
    foreach r [basis $s $h $m] c [dict get $m x] {
	set y [expr {$y + $r * $c}]
    }
    if {[dict exists $m spline]} {
	set y [expr {$y + [Residual [dict get $m spline] [expr {log($s)}] \
	    [expr {log($h + [dict get $m h0])}]]}]
    }
    return $y
}

# zibel::effort::follow --
#	Makes a fitted model follow its data: adds the spline of its
#	residuals (see the file header).
# Arguments: m, a model from fit; points, the points it was fitted to,
#	one at each pair of a grid of input transitions and efforts.
# Result: the model with the key spline.
# Errors: ZIBEL EFFORT GRID when the points are not one at each pair of
#	a grid of at least three values an axis.
proc zibel::effort::follow {m points} {
    set ss [lsort -real -unique [lmap p $points {lindex $p 0}]]
    set hs [lsort -real -unique [lmap p $points {lindex $p 1}]]
    if {[llength $ss] < 3 || [llength $hs] < 3
	|| [llength $points] != [llength $ss] * [llength $hs]} {
	return -code error -errorcode {ZIBEL EFFORT GRID} \
	    "effort model: [llength $points] points are not one at each pair of\
	    a grid of [llength $ss] input transitions and [llength $hs] efforts\
	    (at least 3 of each)"
    }
    set base [dict remove $m spline]
    set res {}
    foreach p $points {
	lassign $p s h y
	if {[dict exists $res $s $h]} {
	    return -code error -errorcode {ZIBEL EFFORT GRID} \
		"effort model: two points at input transition $s and effort $h"
	}
	dict set res $s $h [expr {$y - [eval $base $s $h]}]
    }
    set v [lmap h $hs {expr {log($h + [dict get $m h0])}}]
    set rows {}
    set r2 {}
    foreach s $ss {
	set row [lmap h $hs {dict get $res $s $h}]
	lappend rows $row
	lappend r2 [Second $v $row]
    }
    dict set base spline [dict create u [lmap s $ss {expr {log($s)}}] v $v r $rows r2 $r2]
    return $base
}

# zibel::effort::Residual --
#	The residual spline's value at (u, v).
proc zibel::effort::Residual {sp u v} {
    set g {}
    foreach row [dict get $sp r] d2 [dict get $sp r2] {
	lappend g [Spline [dict get $sp v] $row $d2 $v]
    }
    Spline [dict get $sp u] $g [Second [dict get $sp u] $g] $u
}

# zibel::effort::Second --
#	Second derivatives of the natural cubic spline through points.
# Arguments: xs (increasing), ys.
# Result: list of second derivatives, 0 at both ends.
proc zibel::effort::Second {xs ys} {
    set n [llength $xs]
    set d2 [lrepeat $n 0.0]
    set w [lrepeat $n 0.0]
    for {set i 1} {$i < $n - 1} {incr i} {
	lassign [lrange $xs [expr {$i - 1}] [expr {$i + 1}]] xa xb xc
	lassign [lrange $ys [expr {$i - 1}] [expr {$i + 1}]] ya yb yc
	set sig [expr {($xb - $xa) / ($xc - $xa)}]
	set q [expr {$sig * [lindex $d2 [expr {$i - 1}]] + 2.0}]
	lset d2 $i [expr {($sig - 1.0) / $q}]
	set dd [expr {($yc - $yb) / ($xc - $xb) - ($yb - $ya) / ($xb - $xa)}]
	lset w $i [expr {(6.0 * $dd / ($xc - $xa) - $sig * [lindex $w [expr {$i - 1}]]) / $q}]
    }
    lset d2 end 0.0
    for {set k [expr {$n - 2}]} {$k >= 0} {incr k -1} {
	lset d2 $k [expr {[lindex $d2 $k] * [lindex $d2 [expr {$k + 1}]] + [lindex $w $k]}]
    }
    return $d2
}

# zibel::effort::Spline --
#	The natural cubic spline's value at x; beyond the ends, the end
#	interval's cubic.
# Arguments: xs (increasing), ys, d2 (from Second), x.
proc zibel::effort::Spline {xs ys d2 x} {
    set n [llength $xs]
    set lo 0
    for {set i 1} {$i < $n - 1} {incr i} {
	if {$x >= [lindex $xs $i]} {
	    set lo $i
	}
    }
    set hi [expr {$lo + 1}]
    set xl [lindex $xs $lo]
    set xh [lindex $xs $hi]
    set d [expr {$xh - $xl}]
    set a [expr {($xh - $x) / $d}]
    set b [expr {($x - $xl) / $d}]
    expr {$a * [lindex $ys $lo] + $b * [lindex $ys $hi]
	+ (($a ** 3 - $a) * [lindex $d2 $lo] + ($b ** 3 - $b) * [lindex $d2 $hi]) * $d * $d / 6.0}
}

# zibel::effort::line --
#	The effort line d = a + b h through points at one input transition.
# Arguments: points, list of {s h y}.
# Result: dict a b worst (worst relative residual).
proc zibel::effort::line {points} {
    set hs [lmap p $points {lindex $p 1}]
    set ys [lmap p $points {lindex $p 2}]
    lassign [zibel::fit line $hs $ys] a b
    set worst 0.0
    foreach h $hs y $ys {
	set worst [expr {max($worst, abs($a + $b * $h - $y) / abs($y))}]
    }
    dict create a $a b $b worst $worst
}

# zibel::effort::gp --
#	Logical effort g and parasitic delay p of an effort line.
# Arguments: l, an effort line; tau, the corner's delay unit (ns).
# Result: {g p}.
proc zibel::effort::gp {l tau} {
    list [expr {[dict get $l b] / $tau}] [expr {[dict get $l a] / $tau}]
}

package provide zibel::effort 0.1
