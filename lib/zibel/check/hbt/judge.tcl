# judge.tcl --
#
#	The proofs of the npn13G2 table (part of package zibel::hbtcheck; see
#	table.tcl), one row per corner, Nx and proof:
#	    ic-repredict  Ic at Vcb = 0 predicted from the row (Is, n, Ik, Re,
#	                  beta0; bisection on ln Ic) against a Gummel sweep of
#	                  the sign-off's own at Vbe values on no 5 mV grid,
#	                  from the least Vbe of the model's valid range up to
#	                  the rated current, both as the kit's model header
#	                  states them (below that Vbe, at 125 C, part of the
#	                  collector current leaks to the substrate, a current
#	                  the table's law does not have); limit
#	                  ic_repredict_rel
#	    cap-be        C_BE law of the row against an AC run at biases off
#	                  the 0.1 V grid, V_BE from -0.97 to 0.47 V (V_BC = 0),
#	                  inside the law's range of -1.0 to 0.5 V
#	    cap-bc        C_BC law against an AC run, V_BC from -1.57 to
#	                  0.17 V (V_BE = 0), inside the law's range of -1.6 to
#	                  0.2 V; both limits cap_rel and cap_abs
#	    beta-c2-ne    Ib = Is/beta0 (e^(V/nVt) - 1) + C2 Is (e^(V/(Ne Vt)) - 1)
#	                  against the same Gummel sweep, 0.25 V <= Vbe <= 0.75 V
#	                  where Ic <= 10 uA x Nx (there Re Ie is Re_ohm x 10 uA
#	                  x Nx at most, small beside n Vt, so the law, which
#	                  has no Re, holds) and Ib >= 100 fA x Nx (the law's
#	                  range: the extraction fits no base current below
#	                  it)
#	    re            Re of the row against Re from the fall of Ib below its
#	                  ideal line in the Gummel sweep: the line ln Ib = a +
#	                  b Vbe fitted where Ic is 1 to 10 uA x Nx; above, the
#	                  voltage lost, dV = Vbe - (ln Ib - a)/b, is Re Ie +
#	                  Rb Ib, fitted as a line in Ie (slope Re) where Ic is a
#	                  tenth of the rated current to the rated current
#	                  (Rb Ib adds Rb/beta to the slope)
#	    rc            Rc of the row against the slope of the emitter's
#	                  voltage against the collector current in an
#	                  open-emitter flyback (current forced into the base,
#	                  collector at 0), where that current is a tenth of
#	                  the rated current to the rated current
#	    tauf          tauf of the row against the charge stored per unit of
#	                  collector current: at V_CE = 1.2 V and 1 MHz, the
#	                  phase of the current gain gives Im(ib/ic)/w = tauf +
#	                  (C_BE + C_BC) n Vt/Ic + C_BC (Re + Rc); times Ic, less
#	                  C_BC (Re + Rc) Ic with C_BC measured at each point's
#	                  V_BC and Re, Rc from the two methods above, it is a
#	                  charge whose slope against Ic is tauf, fitted over
#	                  Ic from 50 to 500 uA x Nx (well under the knee, where
#	                  C_BE and n change little)
#	The first three are gates of the specification (section 4.1); the
#	other four compare the row with a run made another way, with the
#	tolerances of the variable "tolerance" below, one per proof for
#	every corner and Nx.  They were chosen from the agreement of the
#	characterisation's tables with the sign-off's methods before they
#	were set; each catches a figure off by a factor of 2 either way, and
#	none is moved to make a row pass.  The spread quoted with each is the
#	row against the sign-off's figure over Nx = 1 to 10 at typ, slow and
#	fast, as the details of the rows of OUT/CORNER/hbt/checks.txt give
#	it after "bin/zibel hbt" (revision 475c7cd):
#	    beta-c2-ne  0.25  the law gives the ideal base current the
#	                      ideality n of Ic, while the model's ideal base
#	                      current has another: a best fit misses Ib over
#	                      the window (Ib of 100 fA x Nx or more, Vbe from
#	                      0.25 V; a window from 0.35 V and no floor on Ib
#	                      reached base currents below those the
#	                      extraction fits).  Worst +10.9 % (typ),
#	                      +4.6 % (slow), -5.0 % (fast).  At slow the
#	                      non-ideal term is a small part of Ib over the
#	                      window, so C2 halved is caught only just.
#	    re          0.10  two readings of the same resistance: +0.5 to
#	                      +2.1 %
#	    rc          0.20  the flyback sees the outer collector resistance
#	                      with the epitaxial layer flooded, a saturation
#	                      slope adds part of the inner one, more at a
#	                      lower base current: +3.2 to +5.5 %
#	    tauf        0.10  both read the same relation, fT at high
#	                      frequency over a wide current range against the
#	                      phase at 1 MHz between 50 and 500 uA x Nx, each
#	                      less C_BC (Re + Rc) with its own Rc; the
#	                      extraction fits its line in relative error (an
#	                      unweighted fit let its low currents set the
#	                      intercept): -3.0 to -2.3 %
#	A missing or garbled table is one failing row ("could not run"); a
#	table with no row judges nothing and fails; a deck that fails (ngspice
#	status, a value missing, a log line that says the solver failed or
#	fell back to a transient operating point) fails the rows of its Nx
#	that need it ("could not run").
#
#	Data representation: a row is a dict check cell view arc item value
#	limit pass detail as the other checks of the sign-off make them:
#	cell npn13G2, view "Nx=N", value the worst error over its allowance
#	(at most 1 passes), limit 1.

package require zibel::ref
package require zibel::sim

namespace eval zibel::hbtcheck {
    # Tolerances of the proofs made another way (see the header).
    variable tolerance {beta-c2-ne 0.25 re 0.10 rc 0.20 tauf 0.10}
    # The base current judged: Vbe within ibVolts (V), Ic at most ibHigh
    # and Ib at least ibLow (A per unit of Nx).
    variable ibLow 1e-13
    variable ibHigh 10e-6
    variable ibVolts {0.25 0.75}
    # The decks each proof needs.
    variable needs {
	ic-repredict {gummel} cap-be {cap} cap-bc {cap} beta-c2-ne {gummel}
	re {gummel} rc {flyback} tauf {gummel flyback tauf}
    }
}

# zibel::hbtcheck::Row --
#	A result row (see the header); nx "-" for a row of the whole table.
proc zibel::hbtcheck::Row {check nx item value limit pass detail} {
    dict create check $check cell npn13G2 view [expr {$nx eq "-" ? "-" : "Nx=$nx"}] \
	arc - item $item value $value limit $limit pass $pass detail $detail
}

# zibel::hbtcheck::Fail --
#	The failing row of a proof that could not run or judged nothing.
proc zibel::hbtcheck::Fail {check nx item detail} {
    Row $check $nx $item error - 0 $detail
}

# zibel::hbtcheck::tolerance --
#	The tolerance of a proof made another way.
# Arguments: name, beta-c2-ne, re, rc or tauf.
# Result: a fraction.
proc zibel::hbtcheck::tolerance {name} {
    variable tolerance
    if {![dict exists $tolerance $name]} {
	return -code error -errorcode [list ZIBEL CHECK HBT $name] \
	    "the npn13G2 sign-off has no tolerance \"$name\""
    }
    dict get $tolerance $name
}

# zibel::hbtcheck::Score --
#	An error over its allowance: |y - ref| / max(rel |ref|, abs).
proc zibel::hbtcheck::Score {y ref rel abs} {
    expr {abs($y - $ref) / max($rel * abs($ref), $abs)}
}

# zibel::hbtcheck::Points --
#	The row of a proof over points: predictions against ngspice values,
#	the value the worst error over its allowance.
# Arguments: check, nx, item; xs, the points' abscissae; xfmt, their
#	name and unit for the detail (e.g. "Vbe %.5f V"); pred, sim, lists;
#	rel, abs, the allowance; unit, of the values in the detail.
proc zibel::hbtcheck::Points {check nx item xs xfmt pred sim rel abs unit} {
    set scores {}
    set bad 0
    foreach p $pred s $sim {
	set e [Score $p $s $rel $abs]
	lappend scores $e
	if {$e > 1} {
	    incr bad
	}
    }
    lassign [zibel::sim worst $scores] w i
    set p [lindex $pred $i]
    set s [lindex $sim $i]
    Row $check $nx $item $w 1 [expr {$w <= 1 ? 1 : 0}] \
	[format "worst at $xfmt: row %.6g $unit, ngspice %.6g $unit (%+.2f %%); %d of %d points past the allowance, from $xfmt to $xfmt" \
	[lindex $xs $i] $p $s [expr {100.0 * ($p - $s) / $s}] $bad [llength $sim] \
	[lindex $xs 0] [lindex $xs end]]
}

# zibel::hbtcheck::Figure --
#	The row of a figure compared with one measured another way: the
#	value its relative error over the tolerance.
# Arguments: check, nx, item; y, the row's figure; ref, the sign-off's
#	(above 0); tol; unit; how, the method in words.
# Result: a row.
proc zibel::hbtcheck::Figure {check nx item y ref tol unit how} {
    if {!($ref > 0)} {
	error "the sign-off's own $item ($how) is $ref $unit, not above 0"
    }
    set e [expr {abs($y - $ref) / $ref}]
    set s [expr {$e / $tol}]
    Row $check $nx $item $s 1 [expr {$s <= 1 ? 1 : 0}] \
	[format "row %.6g %s, %s %.6g %s (%+.2f %%), tolerance %g %%" \
	$y $unit $how $ref $unit [expr {100.0 * ($y - $ref) / $ref}] [expr {100.0 * $tol}]]
}

# zibel::hbtcheck::Guard --
#	Runs a script that makes one row; an error becomes the failing row
#	of that proof: "judged nothing" when its points were too few, else
#	a row of its item whose value is "error" (a figure of the row out
#	of its law's domain, for example).
# Arguments: check, nx, item; script, run in the caller.
# Result: the row.
proc zibel::hbtcheck::Guard {check nx item script} {
    if {[catch {uplevel 1 $script} res opt]} {
	set code [dict get $opt -errorcode]
	if {[lrange $code 0 3] in {{ZIBEL CHECK HBT EMPTY} {ZIBEL CHECK HBT POINTS}}
	    || [lrange $code 0 2] eq {ZIBEL CHECK EMPTY}} {
	    return [Fail $check $nx "judged nothing" "$item: $res"]
	}
	return [Fail $check $nx $item "could not judge: $res"]
    }
    return $res
}

# zibel::hbtcheck::judge --
#	The rows of the proofs of one row of the table against the
#	sign-off's measurement of its Nx.  Makes no run.
# Arguments: row, dict column -> number; m, a measurement (a key
#	missing from it fails the proofs that need it).
# Result: rows: ic-repredict, cap-be, cap-bc, beta-c2-ne, re, rc, tauf.
proc zibel::hbtcheck::judge {row m} {
    variable ibLow
    variable ibHigh
    variable ibVolts
    set nx [dict get $m nx]
    set temp [dict get $m temp]
    set rated [dict get $m rated]
    set rows {}
    set rel [zibel::ref limit ic_repredict_rel]
    lappend rows [Guard ic-repredict $nx Ic {
	set g [dict get $m gummel]
	set vlo [dict get $m vbelo]
	set ics [dict get $g ic]
	if {!([lindex [dict get $g v] 0] < $vlo) || !([lindex [lsort -real $ics] end] > $rated)} {
	    throw {ZIBEL CHECK HBT EMPTY} \
		"the Gummel sweep (Vbe from [lindex [dict get $g v] 0] V, Ic up to\
		[lindex [lsort -real $ics] end] A) does not span Vbe $vlo V to the rated $rated A"
	}
	set w {}
	foreach i [Pick $ics 0 $rated] {
	    if {[lindex [dict get $g v] $i] >= $vlo} {
		lappend w $i
	    }
	}
	set vs [At [dict get $g v] $w]
	set pred [lmap v $vs {icpredict $row $temp $v}]
	Points ic-repredict $nx Ic $vs "Vbe %.5f V" $pred [At [dict get $g ic] $w] $rel 0 A
    }]
    set crel [zibel::ref limit cap_rel]
    # cap_abs is in pF.
    set cabs [expr {[zibel::ref limit cap_abs] * 1e-12}]
    foreach {check key c0 vj mm what} {
	cap-be capbe Cje0_F Vje_V Mje V_BE
	cap-bc capbc Cjc0_F Vjc_V Mjc V_BC
    } {
	lappend rows [Guard $check $nx C_[string range $what 2 end] {
	    set d [dict get $m $key]
	    set pred [lmap v [dict get $d v] {
		cap [dict get $row $c0] [dict get $row $vj] [dict get $row $mm] $v
	    }]
	    Points $check $nx C_[string range $what 2 end] [dict get $d v] "$what %.3f V" \
		$pred [dict get $d c] $crel $cabs F
	}]
    }
    set tol [tolerance beta-c2-ne]
    lappend rows [Guard beta-c2-ne $nx Ib {
	set g [dict get $m gummel]
	lassign $ibVolts va vb
	set w {}
	foreach i [Pick [dict get $g v] $va $vb] {
	    if {[lindex [dict get $g ic] $i] <= $ibHigh * $nx
		&& [lindex [dict get $g ib] $i] >= $ibLow * $nx} {
		lappend w $i
	    }
	}
	if {[llength $w] < 3} {
	    throw {ZIBEL CHECK HBT EMPTY} \
		"[llength $w] points of the Gummel sweep from $va to $vb V have Ic\
		under [expr {$ibHigh * $nx}] A and Ib of [expr {$ibLow * $nx}] A or more, 3 needed"
	}
	set vs [At [dict get $g v] $w]
	set pred [lmap v $vs {ibpredict $row $temp $v}]
	Points beta-c2-ne $nx Ib $vs "Vbe %.5f V" $pred [At [dict get $g ib] $w] $tol 0 A
    }]
    set re {}
    lappend rows [Guard re $nx Re_ohm {
	set re [remeasure $m]
	Figure re $nx Re_ohm [dict get $row Re_ohm] [dict get $re value] [tolerance re] ohm \
	    "fall of Ib below its ideal line"
    }]
    set rc {}
    lappend rows [Guard rc $nx Rc_ohm {
	set rc [rcmeasure $m]
	Figure rc $nx Rc_ohm [dict get $row Rc_ohm] [dict get $rc value] [tolerance rc] ohm \
	    "open-emitter flyback"
    }]
    lappend rows [Guard tauf $nx tauf_s {
	if {$re eq {} || $rc eq {}} {
	    error "tauf needs the sign-off's own Re and Rc, which could not be measured"
	}
	set t [taufmeasure $m [expr {[dict get $re value] + [dict get $rc value]}]]
	Figure tauf $nx tauf_s [dict get $row tauf_s] [dict get $t value] [tolerance tauf] s \
	    "stored charge per collector current"
    }]
    return $rows
}

# zibel::hbtcheck::run --
#	The sign-off of the npn13G2 table of a corner.
# Arguments: out, the results folder; corner, a corner name.
# Result: rows (see the header).
proc zibel::hbtcheck::run {out corner} {
    set file [file join $out $corner hbt npn13G2.tsv]
    if {[catch {table $file} tab]} {
	return [list [Fail hbt-table - "could not run" $tab]]
    }
    if {![dict size $tab]} {
	return [list [Fail hbt-table - "judged nothing" "npn13G2 table $file holds no row"]]
    }
    set nxs [lsort -integer [dict keys $tab]]
    if {[catch {measure $corner $nxs [file join $out $corner runs signoff_hbt]} ms]} {
	return [list [Fail hbt-table - "could not run" $ms]]
    }
    verdicts $tab $ms
}

# zibel::hbtcheck::verdicts --
#	The rows of every row of a table against the measurements of its
#	Nx; the rows of a proof whose deck failed say "could not run" with
#	the deck's error.  Makes no run.
# Arguments: tab, a table; ms, dict Nx -> measurement (measure).
# Result: rows, seven per Nx in the order of judge.
proc zibel::hbtcheck::verdicts {tab ms} {
    variable needs
    set rows {}
    foreach nx [lsort -integer [dict keys $tab]] {
	if {![dict exists $ms $nx]} {
	    foreach check [dict keys $needs] {
		lappend rows [Fail $check $nx "could not run" "no measurement of Nx = $nx"]
	    }
	    continue
	}
	set m [dict get $ms $nx]
	set failed [dict get $m failed]
	foreach r [judge [dict get $tab $nx] $m] {
	    set check [dict get $r check]
	    set why {}
	    foreach kind [dict get $needs $check] {
		if {[dict exists $failed $kind]} {
		    lappend why [dict get $failed $kind]
		}
	    }
	    if {[llength $why]} {
		set r [Fail $check $nx "could not run" [join $why "; "]]
	    }
	    lappend rows $r
	}
    }
    return $rows
}

package provide zibel::hbtcheck 0.1
