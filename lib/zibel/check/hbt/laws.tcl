# laws.tcl --
#
#	The laws of a row of the npn13G2 table as the sign-off computes them
#	(part of package zibel::hbtcheck; see table.tcl): the collector and
#	base currents a row predicts, the junction capacitance law, the
#	thermal voltage, and the least-squares line and index helpers the
#	proofs use.

namespace eval zibel::hbtcheck {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}

# zibel::hbtcheck::vt --
#	The thermal voltage k (T + 273.15) / q.
# Arguments: temp, deg C.
# Result: V.
proc zibel::hbtcheck::vt {temp} {
    variable boltzmann
    variable charge
    expr {$boltzmann * ($temp + 273.15) / $charge}
}

# zibel::hbtcheck::Positive --
#	Checks that columns of a row are positive numbers (or at least zero
#	where allowed), for the laws that need them.
# Arguments: row; names, the columns; zero, columns that may be 0.
# Errors: ZIBEL CHECK HBT VALUE naming the column.
proc zibel::hbtcheck::Positive {row names {zero {}}} {
    foreach c $names {
	set v [dict get $row $c]
	if {!($v > 0) && !($c in $zero && $v == 0)} {
	    return -code error -errorcode [list ZIBEL CHECK HBT VALUE $c] \
		"$c is $v: the law needs it [expr {$c in $zero ? {at least 0} : {above 0}}]"
	}
    }
}

# zibel::hbtcheck::icpredict --
#	The collector current at Vcb = 0 that a row predicts: the Vbe of a
#	collector current Ic is n Vt ln(Ic (1 + Ic/Ik) / Is) + Re Ic (1 +
#	1/beta0) (from Ic = Is e^x / qb, qb = (1 + sqrt(1 + 4 Is e^x / Ik))/2,
#	x = (Vbe - Re Ie)/(n Vt), Ie = Ic (1 + 1/beta0)), which rises with
#	Ic; it is solved for Ic by bisection on ln Ic.
# Arguments: row, a dict with Is_A n Ik_A Re_ohm beta0; temp, deg C;
#	vbe, V.
# Result: Ic in A.
# Errors: ZIBEL CHECK HBT VALUE when a figure is out of the law's
#	domain or the current overflows.
proc zibel::hbtcheck::icpredict {row temp vbe} {
    Positive $row {Is_A n Ik_A beta0 Re_ohm} Re_ohm
    set is [dict get $row Is_A]
    set nvt [expr {[dict get $row n] * [vt $temp]}]
    set ik [dict get $row Ik_A]
    set rs [expr {[dict get $row Re_ohm] * (1.0 + 1.0 / [dict get $row beta0])}]
    if {[catch {
	# At hi the ideal current: the knee and Re terms put its Vbe at or
	# above vbe; at lo, e^-60 of it, they add nothing that matters.
	set hi [expr {log($is) + $vbe / $nvt}]
	set lo [expr {$hi - 60.0}]
	while {$hi - $lo > 1e-12} {
	    set m [expr {0.5 * ($lo + $hi)}]
	    set i [expr {exp($m)}]
	    if {$nvt * ($m + log(1.0 + $i / $ik) - log($is)) + $rs * $i > $vbe} {
		set hi $m
	    } else {
		set lo $m
	    }
	}
	set ic [expr {exp(0.5 * ($lo + $hi))}]
	set back [expr {$nvt * (log($ic) + log(1.0 + $ic / $ik) - log($is)) + $rs * $ic}]
	if {abs($back - $vbe) > 1e-6} {
	    error "the bisection ended at Ic = $ic A, whose Vbe is $back V"
	}
    } err]} {
	return -code error -errorcode {ZIBEL CHECK HBT VALUE Ic} \
	    "no collector current at Vbe = $vbe V from this row: $err"
    }
    return $ic
}

# zibel::hbtcheck::ibpredict --
#	The base current at low Vbe that a row predicts:
#	Is/beta0 (e^(Vbe/(n Vt)) - 1) + C2 Is (e^(Vbe/(Ne Vt)) - 1).
# Arguments: row, a dict with Is_A n beta0 C2 Ne; temp, deg C; vbe, V.
# Result: Ib in A.
# Errors: ZIBEL CHECK HBT VALUE when a figure is out of the law's domain.
proc zibel::hbtcheck::ibpredict {row temp vbe} {
    Positive $row {Is_A n beta0 Ne C2} C2
    set vt [vt $temp]
    dict with row {}
    if {[catch {
	expr {$Is_A / $beta0 * (exp($vbe / ($n * $vt)) - 1.0)
	      + $C2 * $Is_A * (exp($vbe / ($Ne * $vt)) - 1.0)}
    } ib]} {
	return -code error -errorcode {ZIBEL CHECK HBT VALUE Ib} \
	    "no base current at Vbe = $vbe V from this row: $ib"
    }
    return $ib
}

# zibel::hbtcheck::cap --
#	A junction capacitance law C0 / (1 - V/Vj)^M.
# Arguments: c0 (F), vj (V), m; v, the junction's bias (V).
# Result: F.
# Errors: ZIBEL CHECK HBT VALUE when C0 or Vj is not above 0, M is
#	below 0, or V is not below Vj.
proc zibel::hbtcheck::cap {c0 vj m v} {
    if {!($c0 > 0) || !($vj > 0) || !($m >= 0)} {
	return -code error -errorcode {ZIBEL CHECK HBT VALUE cap} \
	    "the law C0 = $c0 F, Vj = $vj V, M = $m is out of its domain"
    }
    if {!($v < $vj)} {
	return -code error -errorcode {ZIBEL CHECK HBT VALUE cap} \
	    "the law with Vj = $vj V has no value at $v V"
    }
    expr {$c0 / pow(1.0 - $v / $vj, $m)}
}

# zibel::hbtcheck::line --
#	The least-squares line through points.
# Arguments: xs, ys, lists of equal length (at least 3 points, xs not
#	all equal).
# Result: {slope intercept}.
# Errors: ZIBEL CHECK HBT POINTS when there are too few points.
proc zibel::hbtcheck::line {xs ys} {
    set n [llength $xs]
    if {$n < 3 || [llength $ys] != $n} {
	return -code error -errorcode {ZIBEL CHECK HBT POINTS} \
	    "a line needs at least 3 points, $n given"
    }
    set mx 0.0
    set my 0.0
    foreach x $xs y $ys {
	set mx [expr {$mx + $x}]
	set my [expr {$my + $y}]
    }
    set mx [expr {$mx / $n}]
    set my [expr {$my / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
	set sxx [expr {$sxx + ($x - $mx) ** 2}]
	set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {
	return -code error -errorcode {ZIBEL CHECK HBT POINTS} \
	    "a line needs points at more than one abscissa"
    }
    set b [expr {$sxy / $sxx}]
    list $b [expr {$my - $b * $mx}]
}

# zibel::hbtcheck::Pick --
#	The indices of a list whose values lie in a closed interval.
proc zibel::hbtcheck::Pick {xs lo hi} {
    set out {}
    set i 0
    foreach x $xs {
	if {$x >= $lo && $x <= $hi} {
	    lappend out $i
	}
	incr i
    }
    return $out
}

# zibel::hbtcheck::At --
#	The elements of a list at indices.
proc zibel::hbtcheck::At {xs is} {
    lmap i $is {lindex $xs $i}
}
