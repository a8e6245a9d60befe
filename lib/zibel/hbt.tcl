# hbt.tcl --
#
#	npn13G2 extraction (Zibel specification, section 3.1), after "The
#	Electrical Properties of Self-Aligned High Speed Bipolar Transistor",
#	section IV.1: per emitter multiplier Nx = 1 to 10 and per corner that
#	loads an HBT section of its own (hbt_typ, hbt_wcs, hbt_bcs: typ, slow,
#	fast), one npn13G2 per deck, self-heating off for the fits:
#	    gummel   Ic and Ib against Vbe at Vcb = 0 (selft 0 for the fits,
#	             selft 1 run too and drawn beside them)
#	    re       open-collector sweep: Vce against Ie (slope Re)
#	    rc       saturation sweeps at four base currents: Vce against Ic
#	    cbe cbc  AC runs of the E-B and C-B capacitance against bias
#	    ft       |h21| against frequency at collector currents spread over
#	             three decades below the rated current (fT, then tauf)
#	and the fits, in plain Tcl with zibel::fit:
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
#	A row is not written when the sweep shows no knee inside the rated
#	current (reach below 1.3: see Unextractable); it stands on the list
#	of unmet figures with its reason (OUT/CORNER/hbt/unextracted.txt).
#	A failed run, a jump in a sweep or a fit that cannot be made is an
#	error that names the deck.
#	The rated current (the model's valid range, "ic: <(0.003*Nx) A" in the
#	header of the kit's model file) bounds every sweep's fit window.
#
#	Data representation: a row is a dict with the keys of [columns]
#	(SI units: A, ohm, F, V, s); the table file OUT/CORNER/hbt/npn13G2.tsv
#	has the header line [columns] joined by tabs and one row per Nx.  The
#	sweeps of one Nx are a dict procedure -> dict of lists; the fit's
#	other figures (windows, residuals, the knee on the external axis) a
#	dict kept in OUT/CORNER/hbt/fits.dict, one Tcl dict a line.

package require zibel::file

namespace eval zibel::hbt {
    namespace export columns corners corner sweeps rated extract lookup read write rejects \
	fitideal fitre fitrc fitknee fitbase fitjunction fitft fittauf \
	vt predict smooth reach
    namespace ensemble create

    variable columns [list Nx Is_A n Ik_A beta0 C2 Ne Re_ohm Rc_ohm Cje0_F \
	Vje_V Mje Cjc0_F Vjc_V Mjc tauf_s]

    # The sweeps.  Currents are fractions of the rated current of the Nx.
    variable sweep {
	gummel {vstart 0.20 vstop 1.20 vstep 0.005 gmin0 1e-18 gmin1 1e-15
		abstol 1e-15}
	re     {from 0.025 to 1.0 points 40}
	rc     {ib {0.03125 0.0625 0.125 0.25} to 0.5 points 40}
	cbe    {from -1.0 to 0.5 step 0.1 freq 1e6}
	cbc    {from -1.6 to 0.2 step 0.1 freq 1e6}
	ft     {vce 1.2 decades 3 perdecade 4 fstart 1e6 fstop 1e13 ndec 10 h 8}
    }

    # What makes an ngspice run of these decks a failed run although it
    # exits 0 (CONVENTIONS of the project, the npn13G2's pitfalls).
    variable reject {
	{{(?i)transient op} "it fell back to a transient operating point"}
	{{(?i)singular matrix} "it met a singular matrix and did not converge after it"
	    {(?i)(gmin|source) stepping completed}}
	{{(?i)timestep too small} "its time step collapsed"}
	{{(?i)iteration limit} "it did not converge"}
	{{(?i)no convergence} "it did not converge"}
	{{(?i)simulation\(s\) aborted} "it aborted"}
    }

    variable kB 1.380649e-23
    variable qe 1.602176634e-19

    # The output folder that lookup reads when none is given.
    variable defaultOut [file normalize [file join [file dirname [info script]] .. .. out]]
}

# zibel::hbt::rejects --
#	What makes an ngspice run of a deck with an npn13G2 a failed run
#	although it exits 0 (the npn13G2's pitfalls in the project's
#	conventions), as zibel::run batch's job key reject takes it.
# Result: list of {regexp reason ?recover?}.
proc zibel::hbt::rejects {} {
    variable reject
    return $reject
}

# zibel::hbt::columns --
# Result: the column names of the table file, in order.
proc zibel::hbt::columns {} {
    variable columns
    return $columns
}

# zibel::hbt::corners --
#	The corners that get a table: for each HBT section of the corner
#	table, the first corner that loads it.
# Result: list of corner names (typ slow fast).
proc zibel::hbt::corners {} {
    set seen {}
    set out {}
    foreach c [zibel::spec corners] {
	set s [dict get [zibel::spec corner $c] hbt]
	if {$s ni $seen} {
	    lappend seen $s
	    lappend out $c
	}
    }
    return $out
}

# zibel::hbt::corner --
#	A corner row that has a table.
# Arguments: corner, a name.
# Result: its dict.
# Errors: ZIBEL CORNER for an unknown corner or one without a table.
proc zibel::hbt::corner {corner} {
    set c [zibel::spec corner $corner]
    if {$corner ni [corners]} {
	return -code error -errorcode [list ZIBEL CORNER $corner] \
	    "corner \"$corner\" has no npn13G2 table: the tables are made at\
	    [join [corners] {, }] (one per HBT section)"
    }
    return $c
}

# zibel::hbt::sweeps --
# Result: the settings of the sweeps (the dict "sweep": per procedure,
#	its ranges, options and frequencies), for those who draw or report
#	them.
proc zibel::hbt::sweeps {} {
    variable sweep
    return $sweep
}

# zibel::hbt::Nx --
#	Checks an emitter multiplier.
# Arguments: nx.
# Result: nx as an integer.
# Errors: ZIBEL HBT NX naming the value when it is not an integer from
#	1 to 10 (the model's valid range).
proc zibel::hbt::Nx {nx} {
    if {![regexp {^([1-9]|10)$} $nx]} {
	return -code error -errorcode [list ZIBEL HBT NX $nx] \
	    "emitter multiplier Nx = \"$nx\" is outside 1 to 10, the range\
	    of the npn13G2 model"
    }
    return $nx
}

# zibel::hbt::rated --
#	The rated collector current of an Nx, read from the header of the
#	kit's npn13G2 model file ("ic: <(0.003*Nx) A").
# Arguments: nx.
# Result: current in A.
# Errors: ZIBEL KIT naming the model file when the line is missing.
proc zibel::hbt::rated {nx} {
    set nx [Nx $nx]
    set file [zibel::kit path models sg13g2_hbt_mod.lib]
    set f [open $file r]
    set text [::read $f]
    close $f
    if {![regexp -line {^\*.*\mic:\s*<\s*\(\s*([0-9.eE+-]+)\s*\*\s*Nx\s*\)\s*A} $text -> per]
	|| ![string is double -strict $per] || $per <= 0} {
	return -code error -errorcode [list ZIBEL KIT $file] \
	    "model file $file: no valid-range line \"ic: <(I*Nx) A\" in its header"
    }
    expr {$per * $nx}
}

# zibel::hbt::vt --
#	The thermal voltage.
# Arguments: temp, in degrees Celsius.
# Result: kT/q in V.
proc zibel::hbt::vt {temp} {
    variable kB
    variable qe
    expr {$kB * ($temp + 273.15) / $qe}
}

# zibel::hbt::Models --
#	The model lines of a corner's HBT section and its temperature.
proc zibel::hbt::Models {corner} {
    zibel::kit path hbt
    return ".lib cornerHBT.lib [dict get $corner hbt]\n.temp [dict get $corner temp]"
}

# zibel::hbt::Jobs --
#	The decks of the first batch of one corner and Nx (all but ft).
# Arguments: corner, a corner dict; nx.
# Result: list of job dicts (zibel::run).
proc zibel::hbt::Jobs {corner nx} {
    variable sweep
    variable reject
    set name [dict get $corner name]
    set models [Models $corner]
    set irated [rated $nx]
    set jobs {}
    set g [dict get $sweep gummel]
    foreach selft {0 1} {
	lappend jobs [dict create name hbt_gummel_${name}_nx${nx}_selft$selft \
	    deck [zibel::deck render hbt_gummel [dict create \
		TITLE "$name Nx=$nx selft=$selft" MODELS $models NX $nx SELFT $selft \
		OPTIONS "gmin=[dict get $g gmin$selft] abstol=[dict get $g abstol]" \
		VSTART [dict get $g vstart] VSTOP [dict get $g vstop] \
		VSTEP [dict get $g vstep]]] \
	    expect {vbe_* ic_* ib_*} reject $reject]
    }
    set r [dict get $sweep re]
    set i0 [expr {[dict get $r from] * $irated}]
    set i1 [expr {[dict get $r to] * $irated}]
    lappend jobs [dict create name hbt_re_${name}_nx$nx \
	deck [zibel::deck render hbt_re [dict create TITLE "$name Nx=$nx" \
	    MODELS $models NX $nx ISTART [format %.6g $i0] ISTOP [format %.6g $i1] \
	    ISTEP [format %.6g [expr {($i1 - $i0) / ([dict get $r points] - 1)}]]]] \
	expect {ie_* vce_*} reject $reject]
    set r [dict get $sweep rc]
    set istop [expr {[dict get $r to] * $irated}]
    set k 0
    foreach frac [dict get $r ib] {
	set ib [expr {$frac * $irated}]
	lappend jobs [dict create name hbt_rc_${name}_nx${nx}_ib$k \
	    deck [zibel::deck render hbt_rc [dict create TITLE "$name Nx=$nx Ib=[format %.4g $ib] A" \
		MODELS $models NX $nx IB [format %.6g $ib] ISTOP [format %.6g $istop] \
		ISTEP [format %.6g [expr {$istop / ([dict get $r points] - 1)}]]]] \
	    expect {ic_* vce_* ie_*} reject $reject ib $ib]
	incr k
    }
    foreach {proc junction term alter} {
	cbe "emitter-base" "emitter" {  alter ve dc = $&vneg}
	cbc "collector-base" "collector" "  alter vc dc = \$&vneg\n  alter vs dc = \$&vneg"
    } {
	set s [dict get $sweep $proc]
	set biases {}
	set nb [expr {round(([dict get $s to] - [dict get $s from]) / [dict get $s step])}]
	for {set i 0} {$i <= $nb} {incr i} {
	    lappend biases [format %.4g [expr {[dict get $s from] + $i * [dict get $s step]}]]
	}
	lappend jobs [dict create name hbt_${proc}_${name}_nx$nx \
	    deck [zibel::deck render hbt_cap [dict create TITLE "$name Nx=$nx $junction" \
		MODELS $models NX $nx FREQ [dict get $s freq] JUNCTION $junction \
		TERM $term BIASES [join $biases] ALTER $alter \
		SOURCE v[string index $term 0]]] \
	    expect {v_* c_*} reject $reject]
    }
    return $jobs
}

# zibel::hbt::FtJob --
#	The fT deck of one corner and Nx: base-emitter voltages found on the
#	Gummel sweep (Vcb = 0) for collector currents spread over the
#	decades below the rated current.
proc zibel::hbt::FtJob {corner nx gummel} {
    variable sweep
    variable reject
    set s [dict get $sweep ft]
    set irated [rated $nx]
    set n [expr {[dict get $s decades] * [dict get $s perdecade]}]
    set biases {}
    for {set i 0} {$i <= $n} {incr i} {
	set target [expr {$irated * 10.0 ** (-[dict get $s decades] + double($i) / [dict get $s perdecade])}]
	lappend biases [format %.5f [Cross [dict get $gummel vbe] [dict get $gummel ic] $target]]
    }
    set name [dict get $corner name]
    dict create name hbt_ft_${name}_nx$nx \
	deck [zibel::deck render hbt_ft [dict create TITLE "$name Nx=$nx" \
	    MODELS [Models $corner] NX $nx VCE [dict get $s vce] \
	    BIASES [join $biases] FSTART [dict get $s fstart] \
	    FSTOP [dict get $s fstop] NDEC [dict get $s ndec]]] \
	expect {ic_* vbe_* h_* f_* at_*} reject $reject
}

# zibel::hbt::Cross --
#	Where a rising current first reaches a value, interpolated in ln I.
# Arguments: xs, ys (ys > 0, rising), target.
# Result: x.
proc zibel::hbt::Cross {xs ys target} {
    for {set i 1} {$i < [llength $xs]} {incr i} {
	set y0 [lindex $ys $i-1]
	set y1 [lindex $ys $i]
	if {$y0 > 0 && $y1 >= $target && $y0 <= $target} {
	    set x0 [lindex $xs $i-1]
	    set x1 [lindex $xs $i]
	    return [expr {$x0 + ($x1 - $x0) * (log($target) - log($y0)) / (log($y1) - log($y0))}]
	}
    }
    return -code error -errorcode {ZIBEL HBT CROSS} \
	"the sweep never reaches [format %.4g $target]"
}

# zibel::hbt::smooth --
#	Finds a jump in a sweep: a step whose increment differs from the one
#	before it by more than half the larger of the two plus a tenth of the
#	mean step (so a sign change in a rising sweep is such a jump, unless
#	both steps are smaller than a tenth of the mean step).
# Arguments: ys, the swept values (already on the axis where they are
#	smooth, e.g. ln I).
# Result: the index of the first point after a jump, or -1.
proc zibel::hbt::smooth {ys} {
    set n [llength $ys]
    if {$n < 3} {
	return -1
    }
    set d {}
    set sum 0.0
    for {set i 1} {$i < $n} {incr i} {
	set di [expr {[lindex $ys $i] - [lindex $ys $i-1]}]
	lappend d $di
	set sum [expr {$sum + abs($di)}]
    }
    set tol [expr {0.1 * $sum / [llength $d]}]
    for {set i 1} {$i < [llength $d]} {incr i} {
	set a [lindex $d $i-1]
	set b [lindex $d $i]
	if {abs($b - $a) > 0.5 * max(abs($a), abs($b)) + $tol} {
	    return [expr {$i + 1}]
	}
    }
    return -1
}

# zibel::hbt::Smooth --
#	Fails a run whose sweep has a jump.
# Arguments: deck, the job name; what, the swept quantity; xs, ys.
proc zibel::hbt::Smooth {deck what xs ys} {
    set at [smooth $ys]
    if {$at >= 0} {
	return -code error -errorcode [list ZIBEL RUN $deck] \
	    "deck $deck.sp: failed run, its sweep of $what jumps at point $at\
	    ([format %.5g [lindex $xs $at]])"
    }
}

# zibel::hbt::Logs --
#	ln of each value.
# Errors: ZIBEL RUN naming the deck when a value is not positive.
proc zibel::hbt::Logs {deck what ys} {
    set out {}
    foreach y $ys {
	if {$y <= 0} {
	    return -code error -errorcode [list ZIBEL RUN $deck] \
		"deck $deck.sp: failed run, $what is not positive ($y)"
	}
	lappend out [expr {log($y)}]
    }
    return $out
}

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

# zibel::hbt::Gummel --
#	A Gummel sweep as the fits use it: rising in Vbe, its bottom points
#	under the solver's floor dropped (Above), checked for currents that
#	are not positive and for jumps; the selft 0 sweep must also reach
#	the rated current.
# Arguments: corner dict, nx, res (the first batch's results), selft.
# Result: dict vbe ic ib.
# Errors: ZIBEL RUN naming the deck.
proc zibel::hbt::Gummel {corner nx res selft} {
    variable sweep
    set job hbt_gummel_[dict get $corner name]_nx${nx}_selft$selft
    set r [Above [Ascending [dict get $res $job] vbe] \
	[expr {100.0 * [dict get $sweep gummel abstol]}]]
    Smooth $job "ln Ic" [dict get $r vbe] [Logs $job Ic [dict get $r ic]]
    Smooth $job "ln Ib" [dict get $r vbe] [Logs $job Ib [dict get $r ib]]
    set irated [rated $nx]
    set top [tcl::mathfunc::max {*}[dict get $r ic]]
    if {!$selft && $top < $irated} {
	return -code error -errorcode [list ZIBEL RUN $job] \
	    "deck $job.sp: the sweep ends at Ic = [format %.3g $top] A, below\
	    the rated current [format %.3g $irated] A: it does not reach the knee"
    }
    return $r
}

# zibel::hbt::Fit --
#	All the fits of one corner and Nx from its runs.
# Arguments: corner dict, nx, res (dict job name -> results of the first
#	batch), ft (results of the ft deck, or empty before it has run).
# Result: dict row (the table's row), more (other figures), sweeps.
# Errors: ZIBEL RUN naming the deck for a jump or a value that is not
#	positive; ZIBEL HBT ... for a fit that cannot be made.
proc zibel::hbt::Fit {corner nx res {ft {}}} {
    variable sweep
    set name [dict get $corner name]
    set vt [vt [dict get $corner temp]]
    set irated [rated $nx]
    set sw {}
    foreach selft {0 1} {
	dict set sw gummel$selft [Gummel $corner $nx $res $selft]
    }
    set g [dict get $sw gummel0]
    set job hbt_re_${name}_nx$nx
    set r [dict get $res $job]
    Smooth $job "Vce" [dict get $r ie] [dict get $r vce]
    dict set sw re $r
    set rcs {}
    set k 0
    foreach frac [dict get $sweep rc ib] {
	set job hbt_rc_${name}_nx${nx}_ib$k
	set r [dict get $res $job]
	Smooth $job "Vce" [dict get $r ic] [dict get $r vce]
	dict set r ib [expr {$frac * $irated}]
	lappend rcs $r
	incr k
    }
    dict set sw rc $rcs
    foreach proc {cbe cbc} {
	set job hbt_${proc}_${name}_nx$nx
	set r [dict get $res $job]
	Smooth $job "ln C" [dict get $r v] [Logs $job C [dict get $r c]]
	dict set sw $proc $r
    }

    set ideal [fitideal [dict get $g vbe] [dict get $g ic] $vt [expr {1e-7 * $irated}]]
    set Is [dict get $ideal Is]
    set n [dict get $ideal n]
    set ref [fitre [dict get $sw re ie] [dict get $sw re vce] $irated]
    set re [dict get $ref Re]
    set rcf [fitrc $rcs $re]
    set base [fitbase [dict get $g vbe] [dict get $g ib] $Is $n $vt [dict get $ideal hi] \
	[expr {100.0 * $nx * [dict get $sweep gummel abstol]}]]
    set knee [fitknee [dict get $g vbe] [dict get $g ic] [dict get $g ib] $Is $n $vt \
	$re [dict get $ideal hi] $irated]
    set kneeExt [fitknee [dict get $g vbe] [dict get $g ic] [dict get $g ib] $Is $n $vt \
	0.0 [dict get $ideal hi] $irated]
    set cje [fitjunction [dict get $sw cbe v] [dict get $sw cbe c]]
    set cjc [fitjunction [dict get $sw cbc v] [dict get $sw cbc c]]
    set Ik [dict get $knee Ik]
    set reach [reach [dict get $g vbe] [dict get $g ic] [dict get $g ib] $re $vt $n $irated]
    set more [dict create reach $reach ideal $ideal re $ref rc $rcf base $base \
	knee $knee kneeExt $kneeExt cje $cje cjc $cjc irated $irated vt $vt]
    # The knee's voltage on both axes, and what Re moves.
    set vkInt [expr {$n * $vt * log($Ik / $Is)}]
    dict set more Vk_int $vkInt
    dict set more Vk_ext [expr {$vkInt + $re * $Ik * (1.0 + 1.0 / [dict get $base beta0])}]
    set row [dict create Nx $nx Is_A $Is n $n Ik_A $Ik beta0 [dict get $base beta0] \
	C2 [dict get $base C2] Ne [dict get $base Ne] Re_ohm $re Rc_ohm [dict get $rcf Rc] \
	Cje0_F [dict get $cje C0] Vje_V [dict get $cje Vj] Mje [dict get $cje m] \
	Cjc0_F [dict get $cjc C0] Vjc_V [dict get $cjc Vj] Mjc [dict get $cjc m] tauf_s {}]
    if {$ft ne {}} {
	set job hbt_ft_${name}_nx$nx
	set fts {}
	set nb [llength [dict get $ft ic]]
	for {set j 0} {$j < $nb} {incr j} {
	    set fs {}
	    set hs {}
	    foreach f [dict get $ft f] h [dict get $ft h] at [dict get $ft at] {
		if {round($at) == $j} {
		    lappend fs $f
		    lappend hs $h
		}
	    }
	    if {[catch {fitft $fs $hs [dict get $sweep ft h]} fx]} {
		return -code error -errorcode [list ZIBEL RUN $job] \
		    "deck $job.sp: bias [expr {$j + 1}] ([lindex [dict get $ft vbe] $j] V): $fx"
	    }
	    lappend fts [lindex $fx 0]
	    dict lappend more ftslope [lindex $fx 1]
	}
	Smooth $job "ln fT" [dict get $ft ic] [Logs $job fT $fts]
	dict set sw ft [dict create ic [dict get $ft ic] vbe [dict get $ft vbe] ft $fts]
	# C_BC at the bias of the runs: Vbc = Vbe - Vce, taken at the
	# middle of the currents fitted.
	set vbc [expr {[lindex [dict get $ft vbe] [expr {$nb / 2}]] - [dict get $sweep ft vce]}]
	set cbc [Law [dict get $cjc C0] [dict get $cjc Vj] [dict get $cjc m] $vbc]
	set tau [fittauf [dict get $ft ic] $fts $cbc $re [dict get $rcf Rc]]
	dict set more tauf $tau
	dict set more cbcft $cbc
	dict set row tauf_s [dict get $tau tauf]
    }
    dict create row $row more $more sweeps $sw
}

# zibel::hbt::Ascending --
#	A sweep's vectors in the order of one of them, rising.
# Arguments: r, dict name -> list; by, the name to order by.
# Result: r reordered.
proc zibel::hbt::Ascending {r by} {
    set order [lsort -real -indices [dict get $r $by]]
    dict map {k v} $r {
	lmap i $order {lindex $v $i}
    }
}

# zibel::hbt::Above --
#	A Gummel sweep without its bottom points whose Ic or Ib lies below
#	a floor (a hundred times the runs' abstol: there the currents are
#	the solver's noise, and may be negative).  Only points below the
#	first one that clears the floor go: a dip further up stays and fails
#	the checks of the sweep.
# Arguments: r, dict vbe ic ib (rising vbe); floor, in A.
# Result: r from the first point whose Ic and Ib are both at or above
#	the floor.
proc zibel::hbt::Above {r floor} {
    set k 0
    foreach c [dict get $r ic] b [dict get $r ib] {
	if {$c >= $floor && $b >= $floor} {
	    break
	}
	incr k
    }
    dict map {key v} $r {
	lrange $v $k end
    }
}

# zibel::hbt::Unextractable --
#	The reason a row cannot be written, or empty when it can: no knee
#	inside the model's rated current, judged on the sweep itself, not on
#	the fitted Ik: up to the rated current the local ideality on the
#	axis Vbe - Re Ie must reach 1.3 n (in the knee model it does so at
#	Ic = 0.43 Ik, and 1.5 n at Ic = Ik), so that Ik is fitted on a bend
#	the sweep shows.
proc zibel::hbt::Unextractable {fit} {
    set row [dict get $fit row]
    set more [dict get $fit more]
    set reach [dict get $more reach]
    if {$reach < 1.3} {
	return "no knee inside the model's rated current\
	    [format %.3g [dict get $more irated]] A: up to it the local ideality on\
	    Vbe - Re Ie reaches [format %.3f $reach] n, below 1.3 n"
    }
    return {}
}

# zibel::hbt::Positive --
#	Fails a row with a figure that is not a positive number.
# Errors: ZIBEL FIT naming the corner, Nx and figure.
proc zibel::hbt::Positive {corner fit} {
    set row [dict get $fit row]
    foreach k [columns] {
	set v [dict get $row $k]
	if {![zibel::run number $v] || $v <= 0} {
	    return -code error -errorcode [list ZIBEL FIT $corner [dict get $row Nx] $k] \
		"npn13G2 at $corner, Nx = [dict get $row Nx]: the fit gives $k = \"$v\",\
		not a positive number"
	}
    }
}

# zibel::hbt::Named --
#	Runs a script in the caller's frame; a fit error that names no deck
#	gets the corner, the Nx and the decks it came from.
proc zibel::hbt::Named {corner nx script} {
    if {[catch {uplevel 1 $script} res opt]} {
	if {[lindex [dict get $opt -errorcode] 1] eq "HBT"} {
	    dict set opt -errorcode [list {*}[dict get $opt -errorcode] $corner $nx]
	    return -options $opt "npn13G2 at $corner, Nx = $nx (decks\
		hbt_*_${corner}_nx$nx.sp): $res"
	}
	return -options $opt $res
    }
    return $res
}

# zibel::hbt::extract --
#	Runs the sweeps of a corner and writes its table.
# Arguments: out, the output folder; corner, a corner name; nxs, the
#	emitter multipliers (default 1 to 10).
# Result: dict file (the table), rows (list of row dicts written),
#	missing (list of {Nx reason}), fits (dict Nx -> more).
# Side effects: writes OUT/CORNER/hbt/npn13G2.tsv whole or not at all,
#	fits.dict, unextracted.txt and the sweeps under sweeps/.
proc zibel::hbt::extract {out corner {nxs {1 2 3 4 5 6 7 8 9 10}}} {
    set c [corner $corner]
    set nxs [lmap nx $nxs {Nx $nx}]
    set dir [file join $out $corner hbt]
    file mkdir $dir
    set jobs {}
    foreach nx $nxs {
	lappend jobs {*}[Jobs $c $nx]
    }
    set res [zibel::run batch $jobs -dir [file join $dir runs] -label "npn13G2 $corner"]
    set ftjobs {}
    foreach nx $nxs {
	lappend ftjobs [FtJob $c $nx [Gummel $c $nx $res 0]]
    }
    set ftres [zibel::run batch $ftjobs -dir [file join $dir runs] -label "npn13G2 $corner fT"]
    set rows {}
    set more {}
    set missing {}
    foreach nx $nxs {
	set fit [Named $corner $nx {Fit $c $nx $res [dict get $ftres hbt_ft_${corner}_nx$nx]}]
	set why [Unextractable $fit]
	if {$why ne {}} {
	    lappend missing [list $nx $why]
	    continue
	}
	Positive $corner $fit
	lappend rows [dict get $fit row]
	dict set more $nx [dict get $fit more]
	Sweeps $dir $nx [dict get $fit sweeps]
    }
    set file [file join $dir npn13G2.tsv]
    write $file $rows
    Atomic [file join $dir fits.dict] [join [lmap nx [dict keys $more] {list $nx [dict get $more $nx]}] \n]
    Atomic [file join $dir unextracted.txt] [join $missing \n]
    dict create file $file rows $rows missing $missing fits $more
}

# zibel::hbt::Sweeps --
#	Writes the sweeps of one Nx as gnuplot data files under sweeps/.
proc zibel::hbt::Sweeps {dir nx sw} {
    set d [file join $dir sweeps]
    file mkdir $d
    foreach selft {0 1} {
	set g [dict get $sw gummel$selft]
	set text "# vbe_V ic_A ib_A (Vcb = 0, selft = $selft)\n"
	foreach v [dict get $g vbe] i [dict get $g ic] b [dict get $g ib] {
	    append text "$v $i $b\n"
	}
	Atomic [file join $d nx${nx}_gummel$selft.dat] $text
    }
    set text "# ie_A vce_V (open collector)\n"
    foreach i [dict get $sw re ie] v [dict get $sw re vce] {
	append text "$i $v\n"
    }
    Atomic [file join $d nx${nx}_re.dat] $text
    set text "# ib_A ic_A vce_V (saturation; one block per base current)\n"
    foreach s [dict get $sw rc] {
	foreach i [dict get $s ic] v [dict get $s vce] {
	    append text "[dict get $s ib] $i $v\n"
	}
	append text "\n\n"
    }
    Atomic [file join $d nx${nx}_rc.dat] $text
    foreach p {cbe cbc} {
	set text "# v_V c_F ([expr {$p eq "cbe" ? "V_BE at V_BC = 0" : "V_BC at V_BE = 0"}])\n"
	foreach v [dict get $sw $p v] cc [dict get $sw $p c] {
	    append text "$v $cc\n"
	}
	Atomic [file join $d nx${nx}_$p.dat] $text
    }
    if {[dict exists $sw ft]} {
	set text "# ic_A ft_Hz vbe_V\n"
	foreach i [dict get $sw ft ic] f [dict get $sw ft ft] v [dict get $sw ft vbe] {
	    append text "$i $f $v\n"
	}
	Atomic [file join $d nx${nx}_ft.dat] $text
    }
}

# zibel::hbt::Atomic --
#	Writes a file whole or not at all (a temporary file renamed).
proc zibel::hbt::Atomic {file text} {
    if {$text ne {} && [string index $text end] ne "\n"} {
	append text \n
    }
    zibel::file write $file $text {ZIBEL HBT}
}

# zibel::hbt::write --
#	Writes a table file.
# Arguments: file; rows, list of row dicts.
# Side effects: the file, whole or not at all.
proc zibel::hbt::write {file rows} {
    set cols [columns]
    set text [join $cols \t]\n
    foreach row [lsort -command [list apply {{a b} {
	expr {[dict get $a Nx] - [dict get $b Nx]}}}] $rows] {
	set line {}
	foreach k $cols {
	    set v [dict get $row $k]
	    lappend line [expr {$k eq "Nx" ? $v : [format %.6g $v]}]
	}
	append text [join $line \t]\n
    }
    Atomic $file $text
}

# zibel::hbt::read --
#	Reads a table file.
# Arguments: file.
# Result: list of row dicts, by Nx.
# Errors: ZIBEL HBT FILE naming the file and line for a missing file, a
#	header other than [columns], a row of another length, a value that
#	is not a number, an Nx outside 1 to 10 or given twice.
proc zibel::hbt::read {file} {
    if {![file readable $file]} {
	return -code error -errorcode [list ZIBEL HBT FILE $file] \
	    "npn13G2 table $file does not exist or cannot be read (run \"zibel hbt\")"
    }
    set f [open $file r]
    set lines [split [string trimright [::read $f] \n] \n]
    close $f
    set cols [columns]
    if {[lindex $lines 0] ne [join $cols \t]} {
	return -code error -errorcode [list ZIBEL HBT FILE $file] \
	    "npn13G2 table $file, line 1: the header is not \"[join $cols { }]\" (tab-separated)"
    }
    set rows {}
    set seen {}
    set ln 1
    foreach line [lrange $lines 1 end] {
	incr ln
	set vals [split $line \t]
	if {[llength $vals] != [llength $cols]} {
	    return -code error -errorcode [list ZIBEL HBT FILE $file] \
		"npn13G2 table $file, line $ln: [llength $vals] fields where [llength $cols] are due"
	}
	set row {}
	foreach k $cols v $vals {
	    if {![zibel::run number $v]} {
		return -code error -errorcode [list ZIBEL HBT FILE $file] \
		    "npn13G2 table $file, line $ln: $k is \"$v\", not a number"
	    }
	    dict set row $k $v
	}
	set nx [dict get $row Nx]
	if {[catch {Nx $nx} nx]} {
	    return -code error -errorcode [list ZIBEL HBT FILE $file] \
		"npn13G2 table $file, line $ln: $nx"
	}
	if {[lsearch -exact -integer $seen $nx] >= 0} {
	    return -code error -errorcode [list ZIBEL HBT FILE $file] \
		"npn13G2 table $file, line $ln: Nx = $nx is given twice"
	}
	lappend seen $nx
	lappend rows $row
    }
    return $rows
}

# zibel::hbt::lookup --
#	One figure of the table.
# Arguments: corner, nx, name (a column); out, the output folder
#	(default the project's out/).
# Result: the value.
# Errors: ZIBEL CORNER, ZIBEL HBT NX, ZIBEL HBT NAME, ZIBEL HBT FILE, and
#	ZIBEL HBT ROW when the table has no row for the Nx (it stands on the
#	list of unmet figures).
proc zibel::hbt::lookup {corner nx name {out {}}} {
    variable defaultOut
    corner $corner
    set nx [Nx $nx]
    if {$name ni [columns]} {
	return -code error -errorcode [list ZIBEL HBT NAME $name] \
	    "the npn13G2 table has no column \"$name\": it has [join [columns] {, }]"
    }
    if {$out eq {}} {
	set out $defaultOut
    }
    set file [file join $out $corner hbt npn13G2.tsv]
    foreach row [read $file] {
	if {[dict get $row Nx] == $nx} {
	    return [dict get $row $name]
	}
    }
    return -code error -errorcode [list ZIBEL HBT ROW $nx] \
	"npn13G2 table $file has no row for Nx = $nx (see the list of unmet figures)"
}

package provide zibel::hbt 0.1
