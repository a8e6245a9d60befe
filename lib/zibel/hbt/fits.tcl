# fits.tcl --
#
#	The fits of the npn13G2's figures from its sweeps (part of package
#	zibel::hbt; see corner.tcl), in plain Tcl with zibel::fit; the
#	equations are those of "The Electrical Properties of Self-Aligned
#	High Speed Bipolar Transistor", section IV.1:
#	    Is, n    line through ln Ic against Vbe over the ideal window: the
#	             longest run of points around the least local ideality
#	             whose local ideality is within 0.5 % of it
#	    Re       slope of Vce against the emitter current (measured: part
#	             of the base current leaves by the substrate) over the
#	             upper half of the open-collector sweep (from half the
#	             rated current to it)
#	    Rc       slope of Vce - Re Ie against Ic per base current,
#	             extrapolated to 1/Ib = 0 (the saturated junctions add
#	             about Vt/Ib)
#	    Ik       the knee: Ic = Is e^x / qb with qb = (1 + sqrt(1 + 4 Is
#	             e^x / Ik)) / 2 and x = (Vbe - Re Ie) / (n Vt), whose two
#	             asymptotes are the ideal line (the paper's equation 2) and
#	             the high-injection line ln Ic = 1/2 ln(Is Ik) + x/2
#	             (equation 5, with the ideality n); Ik is fitted by least
#	             squares in ln Ic on the internal axis over the points above
#	             the ideal window up to the rated current, so Ik is the
#	             current where the two lines cross.  The same fit on the
#	             external Vbe (Re = 0) is reported beside it.
#	    beta0, C2, Ne
#	             Ib = Is/beta0 (e^(Vbe/(n Vt)) - 1) + C2 Is (e^(Vbe/(Ne Vt))
#	             - 1) (equations 8 and 9) by least squares in relative
#	             error over the sweep up to the top of the ideal window,
#	             where Ib is at least 100 Nx times the runs' abstol
#	    Cje0 Vje Mje, Cjc0 Vjc Mjc
#	             C(V) = C0 / (1 - V/Vj)^m by least squares in ln C, over
#	             V_BE from -1.0 to 0.5 V and V_BC from -1.6 to 0.2 V
#	    tauf     1/(2 pi fT) against 1/Ic is a line whose intercept is
#	             tauf + C_BC (Re + Rc); fitted in relative error over the
#	             currents below the one of the greatest fT, C_BC (Re + Rc)
#	             taken off

package require zibel::fit

namespace eval zibel::hbt {}

# zibel::hbt::fitideal --
#	Is and the ideality n from the ideal window of a Gummel sweep.
# Arguments: vbe, ic (lists); vt; floor, the least current whose local
#	slope counts (below it, a derivative of ngspice's currents is noise).
# Result: dict Is n lo hi (the window's first and last Vbe) nmin.
# Errors: ZIBEL HBT FIT when the window holds fewer than five points.
proc zibel::hbt::fitideal {vbe ic vt floor} {
    set N [llength $vbe]
    set nloc {}
    for {set i 1} {$i < $N - 1} {incr i} {
	set dv [expr {[lindex $vbe $i+1] - [lindex $vbe $i-1]}]
	set dl [expr {log([lindex $ic $i+1]) - log([lindex $ic $i-1])}]
	if {[lindex $ic $i-1] < $floor} {
	    # Below the floor the local slope is numerical noise.
	    lappend nloc 1e9
	} else {
	    lappend nloc [expr {$dl > 0 ? $dv / $dl / $vt : 1e9}]
	}
    }
    set nmin [tcl::mathfunc::min {*}$nloc]
    if {$nmin >= 1e9} {
	return -code error -errorcode {ZIBEL HBT FIT} \
	    "the Gummel sweep has no rising point above the floor [format %.3g $floor] A"
    }
    set at [lsearch -exact $nloc $nmin]
    set lo $at
    while {$lo > 0 && [lindex $nloc $lo-1] <= 1.005 * $nmin} {
	incr lo -1
    }
    set hi $at
    while {$hi < [llength $nloc] - 1 && [lindex $nloc $hi+1] <= 1.005 * $nmin} {
	incr hi
    }
    # nloc index i is sweep point i + 1.
    incr lo
    incr hi
    if {$hi - $lo + 1 < 5} {
	return -code error -errorcode {ZIBEL HBT FIT} \
	    "the ideal window of the Gummel sweep holds [expr {$hi - $lo + 1}] points"
    }
    set xs [lrange $vbe $lo $hi]
    set ys [lmap i [lrange $ic $lo $hi] {expr {log($i)}}]
    lassign [zibel::fit line $xs $ys] a b
    dict create Is [expr {exp($a)}] n [expr {1.0 / ($b * $vt)}] \
	lo [lindex $vbe $lo] hi [lindex $vbe $hi] nmin $nmin
}

# zibel::hbt::fitre --
#	The emitter resistance from the open-collector sweep.
# Arguments: ie, vce (lists); irated.
# Result: dict Re, worst (the worst residual of the line, V), from, to.
proc zibel::hbt::fitre {ie vce irated} {
    set xs {}
    set ys {}
    foreach i $ie v $vce {
	if {$i >= 0.5 * $irated - 1e-15} {
	    lappend xs $i
	    lappend ys $v
	}
    }
    if {[llength $xs] < 3} {
	return -code error -errorcode {ZIBEL HBT FIT} \
	    "the open-collector sweep has [llength $xs] points above half the rated current"
    }
    lassign [zibel::fit line $xs $ys] a b
    set worst 0.0
    foreach x $xs y $ys {
	set worst [expr {max($worst, abs($a + $b * $x - $y))}]
    }
    dict create Re $b worst $worst from [lindex $xs 0] to [lindex $xs end]
}

# zibel::hbt::fitrc --
#	The collector resistance from saturation sweeps.
# Arguments: sweeps, a list of dicts ib ic vce ie; re, the emitter
#	resistance.
# Result: dict Rc (the slope of Vce - Re Ie against Ic, extrapolated to
#	1/Ib = 0), slopes (list of {Ib slope}).
proc zibel::hbt::fitrc {sweeps re} {
    set xs {}
    set ys {}
    set slopes {}
    foreach s $sweeps {
	set vy [lmap v [dict get $s vce] i [dict get $s ie] {expr {$v - $re * $i}}]
	lassign [zibel::fit line [dict get $s ic] $vy] a b
	lappend slopes [list [dict get $s ib] $b]
	lappend xs [expr {1.0 / [dict get $s ib]}]
	lappend ys $b
    }
    if {[llength $xs] < 2} {
	return -code error -errorcode {ZIBEL HBT FIT} \
	    "the collector resistance needs two base currents or more"
    }
    lassign [zibel::fit line $xs $ys] rinf k
    dict create Rc $rinf slopes $slopes
}

# zibel::hbt::predict --
#	Collector current of the knee model on the internal axis.
# Arguments: vint, the internal junction voltage; Is n Ik vt.
# Result: Ic.
proc zibel::hbt::predict {vint Is n Ik vt} {
    set e [expr {$Is * exp($vint / ($n * $vt))}]
    expr {$e / (0.5 * (1.0 + sqrt(1.0 + 4.0 * $e / $Ik)))}
}

# zibel::hbt::fitknee --
#	The knee current Ik on the axis Vbe - Re Ie.
# Arguments: vbe, ic, ib (lists); Is n vt; re (0 gives the external
#	axis); from, the top of the ideal window; irated.
# Result: dict Ik, rms (of ln Ic), worst (relative), points, from, to.
# Errors: ZIBEL HBT KNEE when the window holds fewer than four points.
proc zibel::hbt::fitknee {vbe ic ib Is n vt re from irated} {
    set vs {}
    set ys {}
    set ext {}
    foreach v $vbe c $ic b $ib {
	if {$v > $from && $c <= $irated} {
	    lappend ext $v
	    lappend vs [expr {$v - $re * ($c + $b)}]
	    # ln of the measured current: the fit is in ln Ic.
	    lappend ys [expr {log($c)}]
	}
    }
    if {[llength $vs] < 4} {
	return -code error -errorcode {ZIBEL HBT KNEE} \
	    "the knee window (above the ideal window, up to the rated current\
	    [format %.3g $irated] A) holds [llength $vs] points"
    }
    # On ln Ik: the sum of squares is one valley.
    set u [Golden [list KneeCost $vs $ys $Is $n $vt] \
	[expr {[lindex $ys 0] - 10.0}] [expr {[lindex $ys end] + 10.0}] 120]
    set worst 0.0
    foreach v $vs y $ys {
	set worst [expr {max($worst, abs([predict $v $Is $n [expr {exp($u)}] $vt] / exp($y) - 1.0))}]
    }
    dict create Ik [expr {exp($u)}] worst $worst \
	rms [expr {sqrt([KneeCost $vs $ys $Is $n $vt $u] / [llength $vs])}] \
	points [llength $vs] from [lindex $ext 0] to [lindex $ext end]
}

# zibel::hbt::Golden --
#	Golden-section search for the least of a function with one valley.
# Arguments: cost, a command prefix called with one more argument, the
#	point, that returns the cost; a, b, the interval; iters, how many
#	steps (each shrinks the interval by 0.618).
# Result: the middle of the last interval.
proc zibel::hbt::Golden {cost a b iters} {
    set g [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set c [expr {$b - $g * ($b - $a)}]
    set d [expr {$a + $g * ($b - $a)}]
    set fc [{*}$cost $c]
    set fd [{*}$cost $d]
    for {set i 0} {$i < $iters} {incr i} {
	if {$fc < $fd} {
	    set b $d
	    set d $c
	    set fd $fc
	    set c [expr {$b - $g * ($b - $a)}]
	    set fc [{*}$cost $c]
	} else {
	    set a $c
	    set c $d
	    set fc $fd
	    set d [expr {$a + $g * ($b - $a)}]
	    set fd [{*}$cost $d]
	}
    }
    expr {($a + $b) / 2.0}
}

# zibel::hbt::KneeCost --
#	Sum of squares of ln Ic against the knee model for Ik = e^u.
proc zibel::hbt::KneeCost {vs ys Is n vt u} {
    set Ik [expr {exp($u)}]
    set s 0.0
    foreach v $vs y $ys {
	set s [expr {$s + ($y - log([predict $v $Is $n $Ik $vt])) ** 2}]
    }
    return $s
}

# zibel::hbt::reach --
#	How far the sweep goes into high injection: the greatest local
#	ideality of Ic on the axis Vbe - Re Ie up to the rated current, over
#	the ideal one.  Judged on the sweep itself, not on a fitted Ik.
# Arguments: vbe, ic, ib (lists); re; vt; n; irated.
# Result: the ratio (1 in the ideal region; 1.5 where Ic = Ik in the
#	knee model, 2 far above it).
proc zibel::hbt::reach {vbe ic ib re vt n irated} {
    set vs {}
    set ls {}
    foreach v $vbe c $ic b $ib {
	if {$c <= $irated && $c > 0} {
	    lappend vs [expr {$v - $re * ($c + $b)}]
	    lappend ls [expr {log($c)}]
	}
    }
    set top 0.0
    for {set i 1} {$i < [llength $vs]} {incr i} {
	set dl [expr {[lindex $ls $i] - [lindex $ls $i-1]}]
	if {$dl > 0} {
	    set top [expr {max($top, ([lindex $vs $i] - [lindex $vs $i-1]) / $dl / $vt)}]
	}
    }
    expr {$top / $n}
}

# zibel::hbt::fitbase --
#	beta0, C2 and Ne from the base current below the top of the ideal
#	window (the paper's equations 8 and 9).
# Arguments: vbe, ib (lists); Is n vt; to, the top of the ideal window;
#	floor, the least base current that counts (the caller gives a
#	hundred times the sweep's abstol, times Nx: the same window of Vbe
#	for every Nx).
# Result: dict beta0 C2 Ne worst (the worst relative residual), from, to.
# Errors: ZIBEL HBT FIT when a term comes out not positive.
proc zibel::hbt::fitbase {vbe ib Is n vt to floor} {
    set vs {}
    set ys {}
    foreach v $vbe b $ib {
	if {$v <= $to + 1e-9 && $b >= $floor} {
	    lappend vs $v
	    lappend ys $b
	}
    }
    if {[llength $vs] < 6} {
	return -code error -errorcode {ZIBEL HBT FIT} \
	    "the base-current window holds [llength $vs] points"
    }
    set ne [Golden [list BaseCost $vs $ys $n $vt] [expr {1.05 * $n}] 8.0 80]
    lassign [BaseFit $vs $ys $n $vt $ne] cost A B worst
    if {$A <= 0 || $B <= 0} {
	return -code error -errorcode {ZIBEL HBT FIT} \
	    "the base-current fit gives a term that is not positive\
	    (ideal [format %.3g $A] A, non-ideal [format %.3g $B] A)"
    }
    dict create beta0 [expr {$Is / $A}] C2 [expr {$B / $Is}] Ne $ne worst $worst \
	from [lindex $vs 0] to [lindex $vs end]
}

# zibel::hbt::BaseCost --
#	The cost of the base-current fit for one Ne.
proc zibel::hbt::BaseCost {vs ys n vt ne} {
    lindex [BaseFit $vs $ys $n $vt $ne] 0
}

# zibel::hbt::BaseFit --
#	The two amplitudes of the base current for one Ne, by least squares
#	in relative error.
# Result: {cost A B worst}.
proc zibel::hbt::BaseFit {vs ys n vt ne} {
    set A {}
    set w {}
    foreach v $vs y $ys {
	lappend A [list [expr {exp($v / ($n * $vt)) - 1.0}] [expr {exp($v / ($ne * $vt)) - 1.0}]]
	lappend w [expr {1.0 / $y}]
    }
    lassign [zibel::fit lsq $A $ys $w] a b
    set cost 0.0
    set worst 0.0
    foreach row $A y $ys {
	set r [expr {($a * [lindex $row 0] + $b * [lindex $row 1] - $y) / $y}]
	set cost [expr {$cost + $r * $r}]
	set worst [expr {max($worst, abs($r))}]
    }
    list $cost $a $b $worst
}

# zibel::hbt::fitjunction --
#	The junction law C(V) = C0 / (1 - V/Vj)^m through AC points.
# Arguments: vs, cs (lists).
# Result: dict C0 Vj m worst (the worst relative residual).
proc zibel::hbt::fitjunction {vs cs} {
    set vmax [tcl::mathfunc::max {*}$vs]
    set vj [Golden [list JunctionCost $vs $cs] [expr {$vmax + 0.01}] [expr {$vmax + 10.0}] 80]
    lassign [JunctionFit $vs $cs $vj] cost c0 m worst
    dict create C0 $c0 Vj $vj m $m worst $worst
}

# zibel::hbt::JunctionCost --
#	The cost of the junction-law fit for one Vj.
proc zibel::hbt::JunctionCost {vs cs vj} {
    lindex [JunctionFit $vs $cs $vj] 0
}

# zibel::hbt::JunctionFit --
#	ln C0 and m for one Vj by least squares in ln C.
# Result: {cost C0 m worst}.
proc zibel::hbt::JunctionFit {vs cs vj} {
    set A {}
    set ys {}
    foreach v $vs c $cs {
	lappend A [list 1.0 [expr {-log(1.0 - $v / $vj)}]]
	lappend ys [expr {log($c)}]
    }
    lassign [zibel::fit lsq $A $ys] lc m
    set cost 0.0
    set worst 0.0
    foreach row $A y $ys c $cs {
	set r [expr {$lc + $m * [lindex $row 1] - $y}]
	set cost [expr {$cost + $r * $r}]
	set worst [expr {max($worst, abs(exp($lc + $m * [lindex $row 1]) - $c) / $c)}]
    }
    list $cost [expr {exp($lc)}] $m $worst
}

# zibel::hbt::fitft --
#	fT of one bias: f |h21| where |h21| falls through hx, interpolated
#	on log axes.
# Arguments: fs, hs (lists); hx.
# Result: {fT slope}, slope the log-log slope of |h21| there (-1 on the
#	single-pole line).
# Errors: ZIBEL HBT FT when |h21| does not fall through hx.
proc zibel::hbt::fitft {fs hs hx} {
    for {set i 1} {$i < [llength $fs]} {incr i} {
	set h0 [lindex $hs $i-1]
	set h1 [lindex $hs $i]
	if {$h0 >= $hx && $h1 < $hx} {
	    set f0 [lindex $fs $i-1]
	    set f1 [lindex $fs $i]
	    set s [expr {(log($h1) - log($h0)) / (log($f1) - log($f0))}]
	    set fx [expr {exp(log($f0) + (log($hx) - log($h0)) / $s)}]
	    return [list [expr {$fx * $hx}] $s]
	}
    }
    return -code error -errorcode {ZIBEL HBT FT} \
	"|h21| does not fall through $hx between [lindex $fs 0] and [lindex $fs end] Hz"
}

# zibel::hbt::fittauf --
#	tauf from fT against Ic: the line 1/(2 pi fT) = a + b/Ic through the
#	currents below the one of the greatest fT; tauf = a - C_BC (Re + Rc).
# Arguments: ics, fts (lists, rising Ic); cbc, the C-B capacitance at
#	the bias of the runs; re, rc.
# Result: dict tauf a b points fTmax IcfTmax.
proc zibel::hbt::fittauf {ics fts cbc re rc} {
    set top [tcl::mathfunc::max {*}$fts]
    set at [lsearch -exact $fts $top]
    set xs {}
    set ys {}
    for {set i 0} {$i < $at} {incr i} {
	lappend xs [expr {1.0 / [lindex $ics $i]}]
	lappend ys [expr {1.0 / (2.0 * acos(-1) * [lindex $fts $i])}]
    }
    if {[llength $xs] < 3} {
	return -code error -errorcode {ZIBEL HBT FIT} \
	    "fT peaks at current [expr {$at + 1}] of [llength $fts]: fewer than three points below it"
    }
    # In relative error: 1/(2 pi fT) spans two decades, and unweighted the
    # low currents alone would set the intercept.
    lassign [zibel::fit lsq [lmap x $xs {list 1.0 $x}] $ys [lmap y $ys {expr {1.0 / $y}}]] a b
    dict create tauf [expr {$a - $cbc * ($re + $rc)}] a $a b $b points [llength $xs] \
	fTmax $top IcfTmax [lindex $ics $at]
}

# zibel::hbt::Law --
#	A junction law's value.
proc zibel::hbt::Law {c0 vj m v} {
    expr {$c0 / pow(1.0 - $v / $vj, $m)}
}
