# effort.test --
#
#	Tests of zibel::effort on numbers made here, with no ngspice run:
#	    basis  its length with the default settings (5 + 15 slope terms),
#	           its first values, its domain (s > 0, h >= 0)
#	    fit    on noisy values of a known surface on a 7x7 grid of input
#	           transition and electrical effort: off the grid and beyond
#	           it within four standard errors of the surface, rms inside
#	           the band of the noise, coefficients within their standard
#	           errors of the surface's, all equal to a second least
#	           squares written here; a surface the form cannot take shows
#	           its miss; weighs each point by 1 / max(|y|, y0), shown on
#	           pairs of values whose weighted mean lies on a known model;
#	           accepts negative delays; rejects a value that is not a
#	           number
#	    line   a and b of a two-variable least squares computed here;
#	           worst, the greatest relative residual, in either order of
#	           the points
#	    gp     g = b / tau and p = a / tau
#	Units: s and y in ns, h dimensionless.

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel

namespace eval efforttest {
    # The weight floor that zibel::char uses: unseen_worst_abs /
    # unseen_worst_rel = 0.002 ns / 0.05.
    variable y0 0.04
    # The 7x7 grid: input transitions geometric over the kit's index
    # range, electrical efforts from 0 to 80.
    variable slews {}
    for {set i 0} {$i < 7} {incr i} {
	lappend slews [expr {0.0186 * (2.5 / 0.0186) ** ($i / 6.0)}]
    }
    variable efforts {0 1 3 7 15 35 80}
}

# customMatch "close": lists of numbers equal within a relative 1e-9 plus
# an absolute 1e-12.
customMatch close {zibeltest::within 1e-9 1e-12}

# efforttest::Model --
#	A known model: the default settings with a coefficient vector made
#	here, every coefficient non-zero and no two alike.
# Arguments: shift, added to the constant coefficient (ns).
# Result: a model dict (zibel::effort eval takes it).
proc efforttest::Model {{shift 0.0}} {
    set m [zibel::effort settings]
    # 1, h, v, h u, h u^2.
    set x [list [expr {0.001 + $shift}] 0.004 0.002 0.0005 0.0001]
    # s u^i v^j, in the order of the basis: i outer, j inner, i + j <= 4.
    set k 0
    for {set i 0} {$i <= 4} {incr i} {
	for {set j 0} {$j <= 4 - $i} {incr j} {
	    if {$k == 0} {
		lappend x 0.5
	    } else {
		lappend x [expr {(($i + $j) % 2 ? -0.02 : 0.02) / (1.0 + $i + 2 * $j)}]
	    }
	    incr k
	}
    }
    dict set m x $x
    return $m
}

# efforttest::Points --
#	A model's values on the 7x7 grid.
# Result: list of {s h y}.
proc efforttest::Points {m} {
    variable slews
    variable efforts
    set pts {}
    foreach s $slews {
	foreach h $efforts {
	    lappend pts [list $s $h [zibel::effort eval $m $s $h]]
	}
    }
    return $pts
}

# efforttest::OffGrid --
#	Points between the grid's lines, inside its range: geometric means
#	of neighbouring input transitions, midpoints of neighbouring efforts.
# Result: list of {s h}.
proc efforttest::OffGrid {} {
    variable slews
    variable efforts
    set pts {}
    foreach a [lrange $slews 0 end-1] b [lrange $slews 1 end] {
	foreach c [lrange $efforts 0 end-1] d [lrange $efforts 1 end] {
	    lappend pts [list [expr {sqrt($a * $b)}] [expr {0.5 * ($c + $d)}]]
	}
    }
    return $pts
}

# efforttest::Pair --
#	Two values whose mean, weighted as zibel::effort fit weighs them
#	(residual weight 1 / max(|y|, y0), so squared weights
#	1 / max(|y|, y0)^2), is g.  The upper value is q = 2 g; the lower
#	value p solves
#	    (p / W(p) + q / W(q)) / (1 / W(p) + 1 / W(q)) = g,
#	    W(y) = max(|y|, y0)^2,
#	which has three cases:
#	    q < y0           both absolute: equal weights, p = 2 g - q = 0
#	    p < y0 <= q      p absolute, q relative: p = g - y0^2 / (4 g)
#	    y0 <= p          both relative: p = 2 (sqrt(2) - 1) g
# Arguments: g (> 0); y0.
# Result: {p q case}, case one of absolute mixed relative.
proc efforttest::Pair {g y0} {
    set q [expr {2.0 * $g}]
    if {$q < $y0} {
	return [list 0.0 $q absolute]
    }
    set p [expr {$g - $y0 * $y0 / (4.0 * $g)}]
    if {$p < $y0} {
	return [list $p $q mixed]
    }
    list [expr {2.0 * (sqrt(2.0) - 1.0) * $g}] $q relative
}

# efforttest::PairPoints --
#	The points of the weight test: at each point of the grid the two
#	values of efforttest::Pair around the known model's value.
# Result: list of {s h y}.
proc efforttest::PairPoints {} {
    variable y0
    set pts {}
    foreach p [Points [Model]] {
	lassign $p s h g
	lassign [Pair $g $y0] lo hi
	lappend pts [list $s $h $lo] [list $s $h $hi]
    }
    return $pts
}

# efforttest::PairFigures --
#	rms and worst of the known model on the pair points, computed
#	here: residuals (g - y) / max(|y|, y0).
# Result: {rms worst}.
proc efforttest::PairFigures {} {
    variable y0
    set sum 0.0
    set worst 0.0
    set n 0
    foreach p [PairPoints] {
	lassign $p s h y
	set g [zibel::effort eval [Model] $s $h]
	set r [expr {($g - $y) / max(abs($y), $y0)}]
	set sum [expr {$sum + $r * $r}]
	set worst [expr {max($worst, abs($r))}]
	incr n
    }
    list [expr {sqrt($sum / $n)}] $worst
}

# --- a second least squares, written here -------------------------------------
#
# The tests of the fit on values it was never fitted to the form of
# (effort-2.2 to 2.4.1) judge zibel::effort fit against what follows
# from the data alone: the noise put on a known surface, and a weighted
# least squares of this file's own (the basis written again from the
# header of effort.tcl, modified Gram-Schmidt instead of the fit's
# Householder QR), which also gives each prediction's and each
# coefficient's standard error.

namespace eval efforttest {
    # Relative noise put on the known surfaces (one standard deviation)
    # and its seed.
    variable sigma 0.005
    variable seed 8642
    # Points beyond the grid: input transitions below 0.0186 ns and above
    # 2.5 ns, efforts above 80.
    variable beyond {{0.012 0} {0.012 5} {3.2 0} {3.2 5} {0.3 110} {3.2 110} {0.012 110}}
}

# efforttest::OwnBasis --
#	The basis as the header of effort.tcl states it, written here:
#	1, h, v, h u, h u^2, then s u^i v^j for i + j <= 4 (i outer, j
#	inner), u = ln(s / 0.2), v = ln((h + 2) / 10).
# Result: list of 20 values.
proc efforttest::OwnBasis {s h} {
    set u [expr {log($s / 0.2)}]
    set v [expr {log(($h + 2.0) / 10.0)}]
    set row [list 1.0 $h $v [expr {$h * $u}] [expr {$h * $u * $u}]]
    for {set i 0} {$i <= 4} {incr i} {
	for {set j 0} {$j <= 4 - $i} {incr j} {
	    lappend row [expr {$s * pow($u, $i) * pow($v, $j)}]
	}
    }
    return $row
}

# efforttest::Surface --
#	A known delay surface (ns) that the form can take, written in s and
#	h: 0.06 + 0.0045 h + 0.004 v + 0.0008 h u + 0.0001 h u^2
#	+ s (0.42 + 0.06 u + 0.01 u^2 - 0.03 v + 0.004 u v + 0.002 v^2).
#	From 0.061 to 2.15 ns on the grid: every point weighs relatively.
proc efforttest::Surface {s h} {
    set u [expr {log($s / 0.2)}]
    set v [expr {log(($h + 2.0) / 10.0)}]
    expr {0.06 + 0.0045 * $h + 0.004 * $v + 0.0008 * $h * $u + 0.0001 * $h * $u * $u
	+ $s * (0.42 + 0.06 * $u + 0.01 * $u * $u - 0.03 * $v + 0.004 * $u * $v
		+ 0.002 * $v * $v)}
}

# efforttest::SurfaceX --
#	Surface's coefficients in the order of the basis.
proc efforttest::SurfaceX {} {
    set x {0.06 0.0045 0.004 0.0008 0.0001}
    set c {0,0 0.42 1,0 0.06 2,0 0.01 0,1 -0.03 1,1 0.004 0,2 0.002}
    for {set i 0} {$i <= 4} {incr i} {
	for {set j 0} {$j <= 4 - $i} {incr j} {
	    lappend x [expr {[dict exists $c $i,$j] ? [dict get $c $i,$j] : 0.0}]
	}
    }
    return $x
}

# efforttest::Step --
#	A surface the form cannot take: Surface times a step of +-8 % in h
#	centred at h = 11, 2 wide, between the grid's efforts 7 and 15.
proc efforttest::Step {s h} {
    expr {[Surface $s $h] * (1.0 + 0.08 * tanh(($h - 11.0) / 2.0))}
}

# efforttest::Noisy --
#	A surface's values on the 7x7 grid, each times (1 + sigma z), z
#	normal (Box-Muller on rand() from the fixed seed).
# Arguments: cmd, a command prefix called with s h.
# Result: list of {s h y}.
proc efforttest::Noisy {cmd} {
    variable slews
    variable efforts
    variable sigma
    variable seed
    expr {srand($seed)}
    set pts {}
    foreach s $slews {
	foreach h $efforts {
	    set z [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * acos(-1.0) * rand())}]
	    lappend pts [list $s $h [expr {[{*}$cmd $s $h] * (1.0 + $sigma * $z)}]]
	}
    }
    return $pts
}

# efforttest::Lsq --
#	Weighted least squares of the basis to points, weights
#	1 / max(|y|, y0): columns of the weighted matrix scaled to unit
#	norm, orthogonalised by modified Gram-Schmidt, each column twice.
# Arguments: points, list of {s h y}; y0.
# Result: dict x (coefficients) R (the triangle, scaled columns) scale
#	(the column norms) rms worst (weighted residuals, as the fit's).
proc efforttest::Lsq {points y0} {
    set rows {}
    set b {}
    foreach p $points {
	lassign $p s h y
	set w [expr {1.0 / max(abs($y), $y0)}]
	lappend rows [lmap a [OwnBasis $s $h] {expr {$w * $a}}]
	lappend b [expr {$w * $y}]
    }
    set n [llength [lindex $rows 0]]
    set scale {}
    set cols {}
    for {set j 0} {$j < $n} {incr j} {
	set c [lmap r $rows {lindex $r $j}]
	set norm [expr {sqrt([tcl::mathop::+ {*}[lmap a $c {expr {$a * $a}}]])}]
	lappend scale $norm
	lappend cols [lmap a $c {expr {$a / $norm}}]
    }
    set Q {}
    set R [lrepeat $n [lrepeat $n 0.0]]
    for {set j 0} {$j < $n} {incr j} {
	set q [lindex $cols $j]
	foreach pass {1 2} {
	    for {set k 0} {$k < $j} {incr k} {
		set qk [lindex $Q $k]
		set d [tcl::mathop::+ {*}[lmap a $qk c $q {expr {$a * $c}}]]
		set q [lmap a $qk c $q {expr {$c - $d * $a}}]
		lset R $k $j [expr {[lindex $R $k $j] + $d}]
	    }
	}
	set norm [expr {sqrt([tcl::mathop::+ {*}[lmap c $q {expr {$c * $c}}]])}]
	lset R $j $j $norm
	lappend Q [lmap c $q {expr {$c / $norm}}]
    }
    set z [lmap qk $Q {tcl::mathop::+ {*}[lmap a $qk c $b {expr {$a * $c}}]}]
    set xs [lrepeat $n 0.0]
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
	set t [lindex $z $k]
	for {set j [expr {$k + 1}]} {$j < $n} {incr j} {
	    set t [expr {$t - [lindex $R $k $j] * [lindex $xs $j]}]
	}
	lset xs $k [expr {$t / [lindex $R $k $k]}]
    }
    set l [dict create x [lmap a $xs c $scale {expr {$a / $c}}] R $R scale $scale]
    set sum 0.0
    set worst 0.0
    foreach p $points {
	lassign $p s h y
	set r [expr {([Predict $l $s $h] - $y) / max(abs($y), $y0)}]
	set sum [expr {$sum + $r * $r}]
	set worst [expr {max($worst, abs($r))}]
    }
    dict set l rms [expr {sqrt($sum / [llength $points])}]
    dict set l worst $worst
    return $l
}

# efforttest::Predict --
#	A least squares' value at a point, with this file's basis.
proc efforttest::Predict {l s h} {
    tcl::mathop::+ {*}[lmap a [OwnBasis $s $h] c [dict get $l x] {expr {$a * $c}}]
}

# efforttest::Spread --
#	The standard error of a least squares' value at a point, relative
#	to a value y there, per unit of relative noise on the data:
#	|R^-T a| / |y|, a the point's basis over the column norms.
proc efforttest::Spread {l s h y} {
    set R [dict get $l R]
    set a [lmap a [OwnBasis $s $h] c [dict get $l scale] {expr {$a / $c}}]
    set z {}
    for {set i 0} {$i < [llength $a]} {incr i} {
	set t [lindex $a $i]
	for {set k 0} {$k < $i} {incr k} {
	    set t [expr {$t - [lindex $R $k $i] * [lindex $z $k]}]
	}
	lappend z [expr {$t / [lindex $R $i $i]}]
    }
    expr {sqrt([tcl::mathop::+ {*}[lmap t $z {expr {$t * $t}}]]) / abs($y)}
}

# efforttest::CoefSpread --
#	The standard error of each coefficient per unit of relative noise:
#	the norm of row j of R^-1 over column j's norm.
proc efforttest::CoefSpread {l} {
    set R [dict get $l R]
    set n [llength $R]
    set Ri [lrepeat $n [lrepeat $n 0.0]]
    for {set c 0} {$c < $n} {incr c} {
	for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
	    set t [expr {$k == $c ? 1.0 : 0.0}]
	    for {set j [expr {$k + 1}]} {$j < $n} {incr j} {
		set t [expr {$t - [lindex $R $k $j] * [lindex $Ri $j $c]}]
	    }
	    lset Ri $k $c [expr {$t / [lindex $R $k $k]}]
	}
    }
    lmap row $Ri c [dict get $l scale] {
	expr {sqrt([tcl::mathop::+ {*}[lmap t $row {expr {$t * $t}}]]) / $c}
    }
}

# efforttest::Judge --
#	A fit of a surface's noisy values at points it never saw, against
#	the surface: the number of points where the fit misses the surface
#	by more than four standard errors (sigma times Spread), and the
#	greatest difference, relative, between the fit's value and the
#	second least squares' there.
# Arguments: f, the fit; l, the second least squares of the same
#	points; cmd, the surface; pts, list of {s h}.
# Result: {past agree}, agree the greatest relative difference.
proc efforttest::Judge {f l cmd pts} {
    variable sigma
    set past 0
    set agree 0.0
    foreach p $pts {
	lassign $p s h
	set truth [{*}$cmd $s $h]
	set y [zibel::effort eval $f $s $h]
	if {abs($y - $truth) > 4.0 * $sigma * [Spread $l $s $h $truth]} {
	    incr past
	}
	set agree [expr {max($agree, abs($y - [Predict $l $s $h]) / abs($y))}]
    }
    list $past $agree
}

# efforttest::Band --
#	Where the rms of weighted residuals of a form that can take the
#	surface lies, per the noise alone: N rms^2 / sigma^2 is chi-square
#	with N - P degrees of freedom (N = 49 points, P = 20 coefficients);
#	its mean plus and minus three standard deviations, sqrt(2 (N - P)).
# Result: {lo hi}.
proc efforttest::Band {} {
    variable sigma
    set k 29.0
    list [expr {$sigma * sqrt(($k - 3.0 * sqrt(2.0 * $k)) / 49.0)}] \
	[expr {$sigma * sqrt(($k + 3.0 * sqrt(2.0 * $k)) / 49.0)}]
}

# --- basis --------------------------------------------------------------------

test effort-1.1 {the default settings: degree 4 and the centres of u and v} -body {
    zibel::effort settings
} -result {deg 4 s0 0.2 h0 2.0 h1 10.0}

test effort-1.2 {basis has 5 + 15 = 20 values with the default settings} -body {
    llength [zibel::effort basis 0.1 5 [zibel::effort settings]]
} -result 20

test effort-1.3 {basis: 1, h, v, h u, h u^2, then s u^i v^j (i outer, j inner)} -body {
    # u = ln(s / 0.2), v = ln((h + 2) / 10); at s = 0.4, h = 8: u = ln 2,
    # v = 0.
    set r [zibel::effort basis 0.4 8 [zibel::effort settings]]
    concat [lrange $r 0 4] [lrange $r 5 7] [lindex $r 10]
} -match close -result [list 1.0 8 0.0 [expr {8 * log(2)}] [expr {8 * log(2) ** 2}] \
			    0.4 0.0 0.0 [expr {0.4 * log(2)}]]

test effort-1.4 {basis: the length follows the degree: 5 + (deg+1)(deg+2)/2} -body {
    lmap d {0 1 2 3} {
	llength [zibel::effort basis 0.1 5 [list deg $d s0 0.2 h0 2.0 h1 10.0]]
    }
} -result {6 8 11 15}

test effort-1.5 {basis outside its domain: s = 0, s < 0, h < 0 are ZIBEL EFFORT DOMAIN} -body {
    set m [zibel::effort settings]
    list [lindex [zibeltest::failure {zibel::effort basis 0 1 $m}] 0] \
	[lindex [zibeltest::failure {zibel::effort basis -0.1 1 $m}] 0] \
	[lindex [zibeltest::failure {zibel::effort basis 0.1 -0.5 $m}] 0]
} -result {{ZIBEL EFFORT DOMAIN 0 1} {ZIBEL EFFORT DOMAIN -0.1 1} {ZIBEL EFFORT DOMAIN 0.1 -0.5}}

test effort-1.6 {basis at h = 0 is inside the domain} -body {
    llength [zibel::effort basis 0.0186 0 [zibel::effort settings]]
} -result 20

test effort-1.7 {eval outside the domain is the same error} -body {
    zibel::effort eval [efforttest::Model] 0.0 5
} -returnCodes error -errorCode {ZIBEL EFFORT DOMAIN *} -match glob -result *

# --- fit --------------------------------------------------------------------

test effort-2.1 {the known model's values span both regimes of the weight} -body {
    # Below y0 the weight is absolute, above it relative: the grid's
    # values lie on both sides.
    set ys [lmap p [efforttest::Points [efforttest::Model]] {lindex $p 2}]
    set ys [lsort -real $ys]
    list [expr {[lindex $ys 0] > 0 && [lindex $ys 0] < $efforttest::y0}] [expr {[lindex $ys end] > 1.0}]
} -result {1 1}

test effort-2.2 {fit of noisy values of a known surface: off the grid and beyond it, within four standard errors of the surface, and the value of a second least squares} -body {
    # The surface (efforttest::Surface) is one the form can take, but
    # its values carry 0.5 % of normal noise, so the fit cannot return
    # them: between the grid's lines (36 points) and beyond it (7
    # points, input transitions 0.012 and 3.2 ns, efforts to 110) it
    # must stay within four standard errors of the surface, as the
    # noise and the design give them (0.24 to 0.36 % inside, 0.6 to
    # 1.3 % beyond), and must equal this file's own least squares of
    # the same values to 1e-9.  A fit that dropped or misplaced a term,
    # weighed otherwise, or evaluated otherwise, misses one or the other.
    set pts [efforttest::Noisy efforttest::Surface]
    set f [zibel::effort fit $pts $efforttest::y0]
    set l [efforttest::Lsq $pts $efforttest::y0]
    set res {}
    foreach set [list [efforttest::OffGrid] $efforttest::beyond] {
	lassign [efforttest::Judge $f $l efforttest::Surface $set] past agree
	lappend res $past [expr {$agree < 1e-9}]
    }
    set res
} -result {0 1 0 1}

test effort-2.2.1 {fit of noisy values of a known surface: rms and worst are the second least squares', the rms inside the band of the noise} -body {
    # The band (efforttest::Band, 0.0018 to 0.0051) follows from sigma,
    # 49 points and 20 coefficients alone.
    set pts [efforttest::Noisy efforttest::Surface]
    set f [zibel::effort fit $pts $efforttest::y0]
    set l [efforttest::Lsq $pts $efforttest::y0]
    lassign [efforttest::Band] lo hi
    list [expr {abs([dict get $f rms] - [dict get $l rms]) <= 1e-9 * [dict get $l rms]}] \
	[expr {abs([dict get $f worst] - [dict get $l worst]) <= 1e-9 * [dict get $l worst]}] \
	[expr {[dict get $f rms] > $lo && [dict get $f rms] < $hi}]
} -result {1 1 1}

test effort-2.3 {fit of exact values: rms and worst near 0, the settings kept} -body {
    set f [zibel::effort fit [efforttest::Points [efforttest::Model]] $efforttest::y0]
    list [expr {[dict get $f rms] < 1e-9}] [expr {[dict get $f worst] < 1e-9}] \
	[dict get $f deg] [dict get $f s0] [dict get $f h0] [dict get $f h1] [llength [dict get $f x]]
} -result {1 1 4 0.2 2.0 10.0 20}

test effort-2.4 {fit's coefficients from noisy values: the second least squares' to a millionth of their standard errors, and each within four standard errors of the surface's own} -body {
    # The surface's coefficients are known (efforttest::SurfaceX); the
    # fit's differ from them by the noise, each by at most four of its
    # standard errors (efforttest::CoefSpread times sigma), and from
    # those of this file's own least squares by rounding alone.
    set pts [efforttest::Noisy efforttest::Surface]
    set f [zibel::effort fit $pts $efforttest::y0]
    set l [efforttest::Lsq $pts $efforttest::y0]
    set far {}
    set apart {}
    set k 0
    foreach a [dict get $f x] b [dict get $l x] t [efforttest::SurfaceX] \
	    sd [efforttest::CoefSpread $l] {
	set e [expr {$efforttest::sigma * $sd}]
	if {abs($a - $t) > 4.0 * $e} {
	    lappend far $k
	}
	if {abs($a - $b) > 1e-6 * $e} {
	    lappend apart $k
	}
	incr k
    }
    list [llength [dict get $f x]] $far $apart
} -result {20 {} {}}

test effort-2.4.1 {a surface the form cannot take (a step in h between two efforts of the grid): the fit shows its miss} -body {
    # With the same noise as effort-2.2, the step surface (+-8 % about
    # h = 11) leaves the fit an rms residual far above the band of the
    # noise, the least a model of the form can leave (the second least
    # squares' rms and worst, equal), and off the grid the test that the
    # smooth surface passed (four standard errors, effort-2.2) fails at
    # some of the 36 points.
    set pts [efforttest::Noisy efforttest::Step]
    set f [zibel::effort fit $pts $efforttest::y0]
    set l [efforttest::Lsq $pts $efforttest::y0]
    lassign [efforttest::Band] lo hi
    lassign [efforttest::Judge $f $l efforttest::Step [efforttest::OffGrid]] past agree
    list [expr {[dict get $f rms] > 3.0 * $hi}] \
	[expr {abs([dict get $f rms] - [dict get $l rms]) <= 1e-9 * [dict get $l rms]}] \
	[expr {abs([dict get $f worst] - [dict get $l worst]) <= 1e-9 * [dict get $l worst]}] \
	[expr {$past > 0}] [expr {$agree < 1e-9}]
} -result {1 1 1 1 1}

test effort-2.5 {the pairs of the weight test: all three cases occur, and their plain means are off the model} -body {
    set cases {}
    set off 0.0
    foreach p [efforttest::Points [efforttest::Model]] {
	lassign $p s h g
	lassign [efforttest::Pair $g $efforttest::y0] lo hi case
	dict incr cases $case
	set off [expr {max($off, abs(0.5 * ($lo + $hi) - $g) / $g)}]
    }
    list [lsort [dict keys $cases]] [expr {$off > 0.4}]
} -result {{absolute mixed relative} 1}

test effort-2.6 {fit weighs a point by 1 / max(|y|, y0): pairs around a known model} -body {
    # At each point of the grid two values are given, q = 2 g and a lower
    # p (efforttest::Pair), g the known model's value there.  Least
    # squares puts the model at each point where the weighted mean of
    # the pair is; the pairs are made so that this mean is g when the
    # weights are 1 / max(|y|, y0), so the fit must return the known
    # model.  The large deviations at small y show the absolute regime:
    # where g = 0.03 ns, p = 0.0167 ns misses g by 44 % but by 0.013 ns,
    # and q = 0.06 ns misses by 100 % and 0.03 ns; p counts with the
    # weight 1 / y0, not 1 / p, and the two balance at g.  An unweighted
    # fit would put the model at the plain means (p + q) / 2, up to 41 %
    # above g (effort-2.5), and weights 1 / |y| would put it far below
    # at small y (and divide by zero at p = 0).
    set f [zibel::effort fit [efforttest::PairPoints] $efforttest::y0]
    lmap p [efforttest::Points [efforttest::Model]] {
	zibel::effort eval $f {*}[lrange $p 0 1]
    }
} -match close -result [lmap p [efforttest::Points [efforttest::Model]] {lindex $p 2}]

test effort-2.7 {rms and worst are of the residuals over max(|y|, y0)} -body {
    # The fit of the pairs is the known model (effort-2.6), so its
    # residuals are known here.
    set f [zibel::effort fit [efforttest::PairPoints] $efforttest::y0]
    list [dict get $f rms] [dict get $f worst]
} -match close -result [efforttest::PairFigures]

test effort-2.8 {negative delays are accepted: a model below zero at small h is recovered} -body {
    # A skewed cell's output can cross its threshold before a slow input
    # does: delay values below zero are data, not errors.
    set m [efforttest::Model -0.06]
    set pts [efforttest::Points $m]
    set neg [llength [lmap p $pts {if {[lindex $p 2] >= 0} continue; set p}]]
    set f [zibel::effort fit $pts $efforttest::y0]
    set worst 0.0
    foreach p $pts {
	lassign $p s h y
	set worst [expr {max($worst, abs([zibel::effort eval $f $s $h] - $y))}]
    }
    list [expr {$neg > 0}] [expr {$worst < 1e-12}] [expr {[dict get $f worst] < 1e-9}]
} -result {1 1 1}

test effort-2.9 {a value that is not a number is ZIBEL EFFORT DATA naming the point} -body {
    set pts [efforttest::Points [efforttest::Model]]
    lset pts 10 2 0.05x
    zibel::effort fit $pts $efforttest::y0
} -returnCodes error -errorCode {ZIBEL EFFORT DATA *} -match glob -result "*not a number (* 0.05x)"

test effort-2.10 {an empty value is not a number either} -body {
    set pts [efforttest::Points [efforttest::Model]]
    zibel::effort fit [lreplace $pts 3 3 {0.1 2 {}}] 0.04
} -returnCodes error -errorCode {ZIBEL EFFORT DATA *} -match glob -result *

test effort-2.11 {fewer points than the basis has values is an error of the least squares} -body {
    zibel::effort fit [lrange [efforttest::Points [efforttest::Model]] 0 18] 0.04
} -returnCodes error -errorCode {ZIBEL FIT UNDER} -match glob -result *

test effort-2.12 {a point outside the domain is ZIBEL EFFORT DOMAIN} -body {
    set pts [efforttest::Points [efforttest::Model]]
    zibel::effort fit [lreplace $pts 0 0 {0.1 -1 0.02}] 0.04
} -returnCodes error -errorCode {ZIBEL EFFORT DOMAIN *} -match glob -result *

test effort-2.13 {nan and inf values are ZIBEL EFFORT DATA naming the point} -body {
    # Bug documented here: the check of zibel::effort fit is
    # "string is double -strict", which takes nan and inf; the fit then
    # fails inside expr with TCL VALUE DOUBLE NAN or ARITH DOMAIN, an
    # error that names no point.
    set pts [efforttest::Points [efforttest::Model]]
    lmap bad {nan inf} {
	lrange [lindex [zibeltest::failure {zibel::effort fit [lreplace $pts 3 3 [list 0.1 2 $bad]] 0.04}] 0] 0 2
    }
} -result {{ZIBEL EFFORT DATA} {ZIBEL EFFORT DATA}}

# --- line -------------------------------------------------------------------

# efforttest::Line --
#	The least-squares line y = a + b h computed here: b = Sxy / Sxx,
#	a = mean(y) - b mean(h), and the greatest relative residual
#	|a + b h - y| / |y|.
# Arguments: points, list of {s h y}.
# Result: {a b worst}.
proc efforttest::Line {points} {
    set n [llength $points]
    set mh 0.0
    set my 0.0
    foreach p $points {
	set mh [expr {$mh + [lindex $p 1] / double($n)}]
	set my [expr {$my + [lindex $p 2] / double($n)}]
    }
    set sxx 0.0
    set sxy 0.0
    foreach p $points {
	lassign $p s h y
	set sxx [expr {$sxx + ($h - $mh) ** 2}]
	set sxy [expr {$sxy + ($h - $mh) * ($y - $my)}]
    }
    set b [expr {$sxy / $sxx}]
    set a [expr {$my - $b * $mh}]
    set worst 0.0
    foreach p $points {
	lassign $p s h y
	set worst [expr {max($worst, abs($a + $b * $h - $y) / abs($y))}]
    }
    list $a $b $worst
}

namespace eval efforttest {
    # Off the line 0.01 + 0.005 h by residuals of unequal size; the
    # greatest relative one is at h = 2 (y = 0.0189).
    variable linePoints {
	{0.0186 1 0.0154}
	{0.0186 2 0.0189}
	{0.0186 4 0.0302}
	{0.0186 8 0.0509}
	{0.0186 16 0.0897}
    }
}

test effort-3.1 {line: a and b of a two-variable least squares} -body {
    set l [zibel::effort line $efforttest::linePoints]
    list [dict get $l a] [dict get $l b]
} -match close -result [lrange [efforttest::Line $efforttest::linePoints] 0 1]

test effort-3.2 {line: worst is the greatest relative residual} -body {
    dict get [zibel::effort line $efforttest::linePoints] worst
} -match close -result [lindex [efforttest::Line $efforttest::linePoints] 2]

test effort-3.3 {line: the same worst, a and b with the points in reverse order} -body {
    set l [zibel::effort line [lreverse $efforttest::linePoints]]
    list [dict get $l a] [dict get $l b] [dict get $l worst]
} -match close -result [efforttest::Line $efforttest::linePoints]

test effort-3.4 {line: the residuals differ, so the least and the greatest are told apart} -body {
    # Were worst the least residual, or the first or last point's, it
    # would differ from the greatest in one order or the other.
    lassign [efforttest::Line $efforttest::linePoints] a b
    set rs [lmap p $efforttest::linePoints {
	lassign $p s h y
	expr {abs($a + $b * $h - $y) / $y}
    }]
    set sorted [lsort -real $rs]
    list [expr {[lindex $sorted end] > 2 * [lindex $sorted 0]}] \
	[expr {[lindex $sorted end] != [lindex $rs 0] && [lindex $sorted end] != [lindex $rs end]}]
} -result {1 1}

test effort-3.5 {line through exact points: worst 0} -body {
    set l [zibel::effort line {{0.0186 1 0.015} {0.0186 3 0.025} {0.0186 9 0.055}}]
    list [dict get $l a] [dict get $l b] [expr {[dict get $l worst] < 1e-12}]
} -match close -result {0.01 0.005 1}

test effort-3.6 {line: a negative delay's residual counts in worst, over |y|} -body {
    # Bug documented here: zibel::effort line divides the residual by y,
    # not |y|, so at a negative delay the relative residual is negative
    # and max() passes over it.  Here the point at h = 1 (y = -0.004)
    # misses by far the most, relatively.
    set pts {{0.0186 1 -0.004} {0.0186 2 0.006} {0.0186 4 0.0142} {0.0186 8 0.0301}}
    dict get [zibel::effort line $pts] worst
} -match close -result [lindex [efforttest::Line {{0.0186 1 -0.004} {0.0186 2 0.006} {0.0186 4 0.0142} {0.0186 8 0.0301}}] 2]

# --- gp ---------------------------------------------------------------------

test effort-4.1 {gp: g = b / tau, p = a / tau} -body {
    zibel::effort gp {a 0.02 b 0.0075 worst 0.01} 0.005
} -match close -result {1.5 4.0}

test effort-4.2 {gp of a line from line: in units of tau} -body {
    set l [zibel::effort line {{0.0186 1 0.015} {0.0186 3 0.025} {0.0186 9 0.055}}]
    zibel::effort gp $l 0.0025
} -match close -result {2.0 4.0}

# --- follow: the spline of the residuals ---------------------------------------

# efforttest::Bent --
#	A smooth function that the fitted form cannot take exactly: delay
#	that bends in h where a second driver takes over, and bends in s.
# Arguments: s (ns), h.
# Result: y (ns).
proc efforttest::Bent {s h} {
    expr {0.02 + 0.006 * $h + 0.3 * $s + 0.03 * tanh(($h - 10.0) / 15.0)
	+ 0.01 * sin(log($s)) * log($h + 2.0)}
}

# efforttest::BentPoints --
#	Bent on the 7x7 grid.
proc efforttest::BentPoints {} {
    variable slews
    variable efforts
    set pts {}
    foreach s $slews {
	foreach h $efforts {
	    lappend pts [list $s $h [Bent $s $h]]
	}
    }
    return $pts
}

# efforttest::Miss --
#	Worst relative miss of a model against Bent at points.
proc efforttest::Miss {m pts} {
    set worst 0.0
    foreach p $pts {
	lassign $p s h
	set y [Bent $s $h]
	set worst [expr {max($worst, abs([zibel::effort eval $m $s $h] - $y) / abs($y))}]
    }
    return $worst
}

test effort-5.1 {follow: the model passes through every point it follows} -body {
    set pts [efforttest::BentPoints]
    set m [zibel::effort follow [zibel::effort fit $pts $efforttest::y0] $pts]
    set worst 0.0
    foreach p $pts {
	lassign $p s h y
	set worst [expr {max($worst, abs([zibel::effort eval $m $s $h] - $y))}]
    }
    expr {$worst < 1e-12}
} -result 1

test effort-5.2 {follow: off the grid in both axes and in the last interval of each, closer to the data than the fitted form} -body {
    set pts [efforttest::BentPoints]
    set f [zibel::effort fit $pts $efforttest::y0]
    set m [zibel::effort follow $f $pts]
    set off [efforttest::OffGrid]
    # The last interval of each axis, and of both.
    set s5 [lindex $efforttest::slews 5]
    set s6 [lindex $efforttest::slews 6]
    set last [list [list [expr {sqrt($s5 * $s6)}] 20.0] [list 0.05 57.0] \
	[list [expr {sqrt($s5 * $s6)}] 57.0]]
    # Measured when written: the followed model 1.5 %, the form 2.8 %.
    list [expr {[efforttest::Miss $m $off] < 0.6 * [efforttest::Miss $f $off]}] \
	[expr {[efforttest::Miss $m $off] < 0.02}] \
	[expr {[efforttest::Miss $m $last] < 0.02}] \
	[expr {[efforttest::Miss $f $off] > 0.02}]
} -result {1 1 1 1}

test effort-5.3 {follow: the fitted form's rms and worst stay as they were} -body {
    set pts [efforttest::BentPoints]
    set f [zibel::effort fit $pts $efforttest::y0]
    set m [zibel::effort follow $f $pts]
    list [expr {[dict get $m rms] == [dict get $f rms]}] [expr {[dict get $m worst] == [dict get $f worst]}] \
	[dict exists $f spline] [dict exists $m spline]
} -result {1 1 0 1}

test effort-5.4 {follow: a point missing from the grid is ZIBEL EFFORT GRID} -body {
    set pts [lrange [efforttest::BentPoints] 1 end]
    zibel::effort follow [zibel::effort fit $pts $efforttest::y0] $pts
} -returnCodes error -errorCode {ZIBEL EFFORT GRID} -match glob -result *

test effort-5.5 {follow: two points at one pair of the grid (and one missing) is ZIBEL EFFORT GRID} -body {
    set pts [efforttest::BentPoints]
    lset pts 0 [lreplace [lindex $pts 1] 2 2 0.5]
    zibel::effort follow [zibel::effort fit $pts $efforttest::y0] $pts
} -returnCodes error -errorCode {ZIBEL EFFORT GRID} -match glob -result *

test effort-5.6 {follow: fewer than three efforts is ZIBEL EFFORT GRID} -body {
    set pts {}
    foreach p [efforttest::BentPoints] {
	if {[lindex $p 1] <= 1} {
	    lappend pts $p
	}
    }
    zibel::effort follow [zibel::effort::fit [efforttest::BentPoints] $efforttest::y0] $pts
} -returnCodes error -errorCode {ZIBEL EFFORT GRID} -match glob -result *

cleanupTests
