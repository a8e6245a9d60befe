# effort.tcl --
#
#	The effort numbers of an arc and the model its tables are built from.
#
#	Effort line: at the fastest input transition of the sweep, delay is
#	fitted by the straight line d = tau (g h + p) over electrical effort
#	h; tau is the slope of sg13g2_inv_1's line (g = 1 by definition), so
#	g = b / tau and p = a / tau for a line d = a + b h.
#
#	Table model: a straight line in h misses by 10 to 100 % at slow input
#	transitions on small loads, so the tables come from the line plus an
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
#	Data representation: a point is {s h y} (ns, 1, ns); a line is a
#	dict a b worst; a model is a dict deg s0 h0 h1 x rms worst, x the
#	coefficients in the order of basis.

package require zibel::fit
package require zibel::run

namespace eval zibel::effort {
    namespace export fit eval basis settings gp line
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
    return $y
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
