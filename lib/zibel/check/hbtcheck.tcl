# hbtcheck.tcl --
#
#	The sign-off of the npn13G2 look-up table (Zibel specification,
#	sections 3.1, 4.3 and 4.7): the file OUT/CORNER/hbt/npn13G2.tsv that
#	the characterisation writes is read here by a reader of its own and
#	judged against the sign-off's own ngspice decks
#	(templates/check/hbt_*.sp.tmpl, run by zibel::sim).  The corner row,
#	the limits and the kit's rated current come from zibel::ref; no proc,
#	deck, corner loader or result of the characterisation is used, so that
#	a fault there cannot cancel out.  Every formula below is written here
#	from the project's definition of the table's columns.
#
#	The proofs, one row per corner, Nx and proof:
#	    ic-repredict  Ic at Vcb = 0 predicted from the row (Is, n, Ik, Re,
#	                  beta0; bisection on ln Ic) against a Gummel sweep of
#	                  the sign-off's own at Vbe values on no 5 mV grid,
#	                  from the least Vbe of the model's valid range up to
#	                  the rated current, both as the kit's model header
#	                  states them (below 0.65 V at 125 C, about 0.085 nA
#	                  leaks from collector to substrate at Nx = 1: -6.5 %
#	                  at 1 nA, a current the table's law does not have);
#	                  limit ic_repredict_rel
#	    cap-be        C_BE law of the row against an AC run at biases off
#	                  the 0.1 V grid, V_BE from -0.97 to 0.47 V (V_BC = 0),
#	                  inside the law's range of -1.0 to 0.5 V
#	    cap-bc        C_BC law against an AC run, V_BC from -1.57 to
#	                  0.17 V (V_BE = 0), inside the law's range of -1.6 to
#	                  0.2 V; both limits cap_rel and cap_abs
#	    beta-c2-ne    Ib = Is/beta0 (e^(V/nVt) - 1) + C2 Is (e^(V/(Ne Vt)) - 1)
#	                  against the same Gummel sweep, 0.35 V <= Vbe <= 0.75 V
#	                  where Ic <= 10 uA x Nx (there Re Ie < 0.3 mV, so the
#	                  law, which has no Re, holds) and Ib >= 100 fA x Nx
#	                  (the law's range: the extraction fits no base
#	                  current below it)
#	    re            Re of the row against Re from the fall of Ib below its
#	                  ideal line in the Gummel sweep: the line ln Ib = a +
#	                  b Vbe fitted where Ic is 1 to 10 uA x Nx; above, the
#	                  voltage lost, dV = Vbe - (ln Ib - a)/b, is Re Ie +
#	                  Rb Ib, fitted as a line in Ie (slope Re) where Ic is a
#	                  tenth of the rated current to the rated current
#	                  (Rb Ib adds Rb/beta to the slope, a few % of Re, as
#	                  beta is above 200 there)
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
#	every corner and Nx.  They were chosen from the agreement measured
#	on the characterisation's tables of typ, slow and fast at Nx = 1, 4
#	and 10 (row against the sign-off's method) before they were set;
#	each catches a figure off by a factor of 2 either way, and none is
#	moved to make a row pass:
#	    beta-c2-ne  0.25  the law gives the ideal base current the
#	                      ideality n of Ic, while the model's ideal base
#	                      current has one near 1.08: a best fit misses Ib
#	                      by about 11 % at typ.  Measured over the
#	                      window as it is now (Ib of 100 fA x Nx or more,
#	                      Vbe from 0.25 V): worst 10.9 % (typ), 4.5 %
#	                      (slow), 5.0 % (fast).  (With the window first
#	                      tried, from 0.35 V and no floor on Ib, the fast
#	                      table's law missed by -52.8 % at 0.353 V, where
#	                      Ib is below the currents the extraction fits.)
#	                      At slow the non-ideal term is a small part of
#	                      Ib over the window: C2 halved is caught at 1.03
#	                      of the tolerance only.
#	    re          0.10  two readings of the same resistance; measured
#	                      +0.5 to +2.1 %
#	    rc          0.20  the flyback sees the outer collector resistance
#	                      with the epitaxial layer flooded, a saturation
#	                      slope adds part of the inner one, more at a
#	                      lower base current; measured +3.2 to +5.5 %
#	    tauf        0.10  both read the same relation, fT at high
#	                      frequency over a wide current range against the
#	                      phase at 1 MHz between 50 and 500 uA x Nx, each
#	                      less C_BC (Re + Rc) with its own Rc.  Set at
#	                      0.30 when the extraction fitted its line
#	                      unweighted (measured +10.2 to +20.9 %: its low
#	                      currents set the intercept); since it fits in
#	                      relative error the measured spread is +2.3 to
#	                      +3.0 %, and the tolerance was tightened to 0.10
#	A missing or garbled table is one failing row ("could not run"); a
#	table with no row judges nothing and fails; a deck that fails (ngspice
#	status, a value missing, a log line that says the solver failed or
#	fell back to a transient operating point) fails the rows of its Nx
#	that need it ("could not run").
#
#	Data representation: a table is a dict Nx -> dict column -> number
#	(the columns of the file's header); a measurement of one Nx at one
#	corner is a dict
#	    nx temp rated      the multiplier, the corner's temperature (deg
#	                       C), the rated current (A)
#	    vbelo              the least Vbe of the model's valid range (V)
#	    gummel             dict v ic ib ie: lists over the sweep (V, A)
#	    capbe capbc        dict v c: lists of biases (V) and capacitances (F)
#	    flyback            dict ic ve: collector current (A, flowing out)
#	                       and emitter voltage (V)
#	    tauf               dict vbe ic tau cbc: lists of Vbe (V), Ic (A),
#	                       Im(ib/ic)/w (s) and C_BC (F)
#	A row is a dict check cell view arc item value limit pass detail as
#	the other checks make them (lib/zibel/check/check.tcl): cell npn13G2,
#	view "Nx=N", value the worst error over its allowance (at most 1
#	passes), limit 1.

package require zibel::ref
package require zibel::sim

namespace eval zibel::hbtcheck {
    namespace export run table measure judge verdicts vt icpredict \
	ibpredict cap remeasure rcmeasure taufmeasure line tolerance \
	columns
    namespace ensemble create

    # The columns of the table's header, in order.
    variable columns [list Nx Is_A n Ik_A beta0 C2 Ne Re_ohm Rc_ohm Cje0_F \
	Vje_V Mje Cjc0_F Vjc_V Mjc tauf_s]
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    # Tolerances of the proofs made another way (see the header).
    variable tolerance {beta-c2-ne 0.25 re 0.10 rc 0.20 tauf 0.10}
    # The Gummel sweep: on no 5 mV grid (0.25137 + k 0.00635 V, in units
    # of 10 uV 25137 + 635 k, never a multiple of 500).
    variable gummel {start 0.25137 step 0.00635 count 150}
    # Judged ranges, in A per unit of Nx or as a fraction of the rated
    # current.
    variable ibLow 1e-13
    variable ibHigh 10e-6
    variable ibVolts {0.25 0.75}
    variable idealWindow {1e-6 10e-6}
    variable highFraction 0.1
    # AC runs: frequency and held-out biases (V).
    variable freq 1e6
    variable vbeCap {-0.97 -0.83 -0.67 -0.51 -0.35 -0.19 -0.03 0.13 0.29 0.37 0.43 0.47}
    variable vbcCap {-1.57 -1.37 -1.13 -0.89 -0.67 -0.43 -0.21 -0.03 0.07 0.13 0.17}
    # tauf: V_CE (as the definition of tauf_s), the Vbe values of the
    # deck and the window of Ic per unit of Nx.
    variable vce 1.2
    variable vbeTauf {start 0.5513 step 0.0111 count 42}
    variable taufWindow {50e-6 500e-6}
    # The decks each proof needs.
    variable needs {
	ic-repredict {gummel} cap-be {cap} cap-bc {cap} beta-c2-ne {gummel}
	re {gummel} rc {flyback} tauf {gummel flyback tauf}
    }
    # A log line that tells of a failed or doubtful analysis fails its
    # deck (zibel::sim run, job key reject): pattern and exempt.  Failed
    # gmin stepping is followed by source stepping, whose failure leads
    # to a transient operating point: both are caught.
    variable reject {{(?i)error|abort|transient op|singular|too small|\mnan\M|fail|warning}
	{^\s*Warning: (Dynamic|True) gmin stepping failed\s*$}}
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

# zibel::hbtcheck::columns --
# Result: the columns of the table's header, in order.
proc zibel::hbtcheck::columns {} {
    variable columns
    return $columns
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

# zibel::hbtcheck::table --
#	Reads the npn13G2 look-up table: a header line equal to the columns,
#	tab-separated, then one line per Nx with a number in each column.
#	A row that is absent is no error.
# Arguments: file.
# Result: dict Nx -> dict column -> number.
# Errors: ZIBEL CHECK HBT naming the file (and the line) when it cannot
#	be read, the header differs, a line has another count of fields,
#	a field is not a finite number, Nx is not an integer from 1 to 10,
#	or an Nx comes twice.
proc zibel::hbtcheck::table {file} {
    variable columns
    if {[catch {open $file r} f]} {
	return -code error -errorcode [list ZIBEL CHECK HBT $file] \
	    "npn13G2 table $file cannot be read: run \"zibel hbt\" first"
    }
    set text [read $f]
    close $f
    if {[string index $text end] eq "\n"} {
	set text [string range $text 0 end-1]
    }
    set lines [split $text \n]
    if {[lindex $lines 0] ne [join $columns \t]} {
	return -code error -errorcode [list ZIBEL CHECK HBT $file 1] \
	    "npn13G2 table $file, line 1: the header is \"[lindex $lines 0]\",\
	    not the columns [join $columns {, }] separated by tabs"
    }
    set out [dict create]
    set no 1
    foreach line [lrange $lines 1 end] {
	incr no
	set fields [split $line \t]
	if {[llength $fields] != [llength $columns]} {
	    return -code error -errorcode [list ZIBEL CHECK HBT $file $no] \
		"npn13G2 table $file, line $no: [llength $fields] fields, not\
		[llength $columns]"
	}
	set row [dict create]
	foreach c $columns v $fields {
	    if {![zibel::sim number $v]} {
		return -code error -errorcode [list ZIBEL CHECK HBT $file $no] \
		    "npn13G2 table $file, line $no: $c is \"$v\", not a number"
	    }
	    dict set row $c [expr {double($v)}]
	}
	set nx [lindex $fields 0]
	if {![regexp {^[0-9]+$} $nx] || $nx < 1 || $nx > 10} {
	    return -code error -errorcode [list ZIBEL CHECK HBT $file $no] \
		"npn13G2 table $file, line $no: Nx is \"$nx\", not an integer from 1 to 10"
	}
	set nx [scan $nx %d]
	if {[dict exists $out $nx]} {
	    return -code error -errorcode [list ZIBEL CHECK HBT $file $no] \
		"npn13G2 table $file, line $no: a second row of Nx = $nx"
	}
	dict set row Nx $nx
	dict set out $nx $row
    }
    return $out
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

# zibel::hbtcheck::remeasure --
#	Re from the fall of the base current below its ideal line in a
#	Gummel sweep (see the header).
# Arguments: m, a measurement.
# Result: dict value (ohm) slope (n of the ideal base current) ideal
#	high (point counts).
# Errors: ZIBEL CHECK HBT POINTS when a window holds fewer than 3 points.
proc zibel::hbtcheck::remeasure {m} {
    variable idealWindow
    variable highFraction
    set g [dict get $m gummel]
    set nx [dict get $m nx]
    set rated [dict get $m rated]
    lassign $idealWindow a b
    set w [Pick [dict get $g ic] [expr {$a * $nx}] [expr {$b * $nx}]]
    if {[llength $w] < 3} {
	return -code error -errorcode {ZIBEL CHECK HBT POINTS} \
	    "Re: [llength $w] points where Ic is $a to $b A x Nx, 3 needed"
    }
    lassign [line [At [dict get $g v] $w] [lmap i [At [dict get $g ib] $w] {expr {log($i)}}]] s c
    set h [Pick [dict get $g ic] [expr {$highFraction * $rated}] $rated]
    if {[llength $h] < 3} {
	return -code error -errorcode {ZIBEL CHECK HBT POINTS} \
	    "Re: [llength $h] points where Ic is $highFraction to 1 of the rated $rated A, 3 needed"
    }
    set dv [lmap v [At [dict get $g v] $h] ib [At [dict get $g ib] $h] {
	expr {$v - (log($ib) - $c) / $s}
    }]
    lassign [line [At [dict get $g ie] $h] $dv] re
    dict create value $re slope [expr {1.0 / ($s * [vt [dict get $m temp]])}] \
	ideal [llength $w] high [llength $h]
}

# zibel::hbtcheck::rcmeasure --
#	Rc from the open-emitter flyback: the slope of the emitter's
#	voltage against the collector current, where that current is from
#	a tenth of the rated current to the rated current.
# Arguments: m, a measurement.
# Result: dict value (ohm) points.
proc zibel::hbtcheck::rcmeasure {m} {
    variable highFraction
    set f [dict get $m flyback]
    set rated [dict get $m rated]
    set h [Pick [dict get $f ic] [expr {$highFraction * $rated}] $rated]
    if {[llength $h] < 3} {
	return -code error -errorcode {ZIBEL CHECK HBT POINTS} \
	    "Rc: [llength $h] flyback points from $highFraction to 1 of the rated $rated A, 3 needed"
    }
    lassign [line [At [dict get $f ic] $h] [At [dict get $f ve] $h]] rc
    dict create value $rc points [llength $h]
}

# zibel::hbtcheck::taufmeasure --
#	tauf from the charge stored per unit of collector current (see the
#	header).
# Arguments: m, a measurement; rs, Re + Rc (ohm) as the sign-off
#	measured them.
# Result: dict value (s) points.
proc zibel::hbtcheck::taufmeasure {m rs} {
    variable taufWindow
    set t [dict get $m tauf]
    set nx [dict get $m nx]
    lassign $taufWindow a b
    set w [Pick [dict get $t ic] [expr {$a * $nx}] [expr {$b * $nx}]]
    if {[llength $w] < 3} {
	return -code error -errorcode {ZIBEL CHECK HBT POINTS} \
	    "tauf: [llength $w] points where Ic is $a to $b A x Nx at V_CE, 3 needed"
    }
    set ics [At [dict get $t ic] $w]
    set q [lmap ic $ics tau [At [dict get $t tau] $w] cbc [At [dict get $t cbc] $w] {
	expr {$ic * ($tau - $cbc * $rs)}
    }]
    lassign [line $ics $q] tauf
    dict create value $tauf points [llength $w]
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

# zibel::hbtcheck::Values --
#	A list of numbers for ngspice's "compose NAME values": each in
#	parentheses, since "-0.97 -0.83" would read as one difference.
proc zibel::hbtcheck::Values {xs} {
    join [lmap x $xs {string cat ( $x )}] { }
}

# zibel::hbtcheck::Jobs --
#	The decks of one Nx at a corner.
# Arguments: c, a corner dict; nx.
# Result: list of jobs (dict name deck expect kind).
proc zibel::hbtcheck::Jobs {c nx} {
    variable gummel
    variable freq
    variable vbeCap
    variable vbcCap
    variable vce
    variable vbeTauf
    variable highFraction
    variable reject
    set models [zibel::ref hbtmodels $c]
    set title "Nx=$nx at [dict get $c name]"
    set rated [zibel::ref hbtrated $nx]
    set jobs {}
    # Gummel.
    dict with gummel {}
    set expect {}
    for {set k 0} {$k < $count} {incr k} {
	lappend expect v_$k ic_$k ib_$k ie_$k
    }
    lappend jobs [dict create kind gummel name hbt_gummel_nx$nx expect $expect reject $reject \
	deck [zibel::sim render hbt_gummel [dict create TITLE $title MODELS $models \
	NX $nx START $start STEP $step COUNT $count]]]
    # Capacitances.
    set expect {}
    for {set k 0} {$k < [llength $vbeCap]} {incr k} {
	lappend expect ibe_$k dbe_$k cbe_$k
    }
    for {set k 0} {$k < [llength $vbcCap]} {incr k} {
	lappend expect ibc_$k dbc_$k cbc_$k
    }
    lappend jobs [dict create kind cap name hbt_cap_nx$nx expect $expect reject $reject \
	deck [zibel::sim render hbt_cap [dict create TITLE $title MODELS $models \
	NX $nx FREQ $freq VBE [Values $vbeCap] VBC [Values $vbcCap]]]]
    # Flyback: the forced current up to 1.4 times the rated current (some
    # of it leaves through the substrate).
    set fstep [format %.6g [expr {$rated / 150.0}]]
    set fcount 210
    set expect {}
    for {set k 0} {$k < $fcount} {incr k} {
	lappend expect ic_$k ve_$k
    }
    lappend jobs [dict create kind flyback name hbt_flyback_nx$nx expect $expect reject $reject \
	count $fcount \
	deck [zibel::sim render hbt_flyback [dict create TITLE $title MODELS $models \
	NX $nx STEP $fstep COUNT $fcount]]]
    # tauf.
    set vs {}
    dict with vbeTauf {
	for {set k 0} {$k < $count} {incr k} {
	    lappend vs [format %.6g [expr {$start + $k * $step}]]
	}
    }
    set expect {}
    for {set k 0} {$k < [llength $vs]} {incr k} {
	lappend expect ic_$k hr_$k hi_$k ibc_$k db_$k
    }
    lappend jobs [dict create kind tauf name hbt_tauf_nx$nx expect $expect vbe $vs reject $reject \
	deck [zibel::sim render hbt_tauf [dict create TITLE $title MODELS $models \
	NX $nx FREQ $freq VCE $vce VBE [Values $vs]]]]
    return $jobs
}

# zibel::hbtcheck::RunJobs --
#	Runs decks; a deck that fails, or whose log tells of a failed
#	analysis (the job key reject, judged by zibel::sim), is an error of
#	its own and leaves the other decks' results.
# Arguments: jobs; dir.
# Result: dict name -> {ok results}, or -> {error message} for a failed
#	deck.
proc zibel::hbtcheck::RunJobs {jobs dir} {
    set out {}
    if {![catch {zibel::sim run $jobs $dir "npn13G2"} res]} {
	foreach j $jobs {
	    dict set out [dict get $j name] [list ok [dict get $res [dict get $j name]]]
	}
	return $out
    }
    # One at a time, to tell which failed (zibel::sim does not run again a
    # deck that it ran in this process).
    foreach j $jobs {
	if {[catch {zibel::sim run [list $j] $dir "npn13G2"} r]} {
	    dict set out [dict get $j name] [list error $r]
	} else {
	    dict set out [dict get $j name] [list ok [dict get $r [dict get $j name]]]
	}
    }
    return $out
}

# zibel::hbtcheck::Series --
#	The values of keys PREFIX_0 .. PREFIX_(n-1) of a result.
proc zibel::hbtcheck::Series {r prefix n} {
    set out {}
    for {set k 0} {$k < $n} {incr k} {
	lappend out [dict get $r ${prefix}_$k]
    }
    return $out
}

# zibel::hbtcheck::Same --
#	Checks that a deck swept what it was asked to.
# Errors: ZIBEL CHECK HBT BIAS naming the deck.
proc zibel::hbtcheck::Same {name want got tol} {
    foreach w $want g $got {
	if {abs($w - $g) > $tol} {
	    return -code error -errorcode [list ZIBEL CHECK HBT BIAS $name] \
		"sign-off deck $name: asked for $w V, it ran at $g V"
	}
    }
}

# zibel::hbtcheck::Rising --
#	Checks that a swept quantity rises from point to point, and for a
#	current that it is positive, as it must on this device (a wrong
#	point of a failed operating point shows so).
# Arguments: name, the deck; what, the quantity; xs; positive, 1 when
#	the first value must be above 0.
# Errors: ZIBEL CHECK HBT SWEEP naming the deck.
proc zibel::hbtcheck::Rising {name what xs {positive 1}} {
    set k 0
    foreach x $xs {
	if {($k == 0 && $positive && !($x > 0)) || ($k > 0 && !($x > $prev))} {
	    return -code error -errorcode [list ZIBEL CHECK HBT SWEEP $name] \
		"sign-off deck $name: $what at point $k is $x, not above\
		[expr {$k ? "the point before, $prev" : 0}]"
	}
	set prev $x
	incr k
    }
}

# zibel::hbtcheck::Measurement --
#	A measurement from the results of the decks of one Nx; a deck that
#	failed leaves its keys out and names itself under "failed".
# Arguments: c, corner; nx; jobs; res (RunJobs).
# Result: a measurement, with a key failed: dict kind -> message.
proc zibel::hbtcheck::Measurement {c nx jobs res} {
    variable gummel
    variable freq
    variable vbeCap
    variable vbcCap
    set m [dict create nx $nx temp [dict get $c temp] rated [zibel::ref hbtrated $nx] \
	vbelo [zibel::ref hbtvbe] failed {}]
    set w [expr {2.0 * acos(-1.0) * $freq}]
    foreach j $jobs {
	set kind [dict get $j kind]
	lassign [dict get $res [dict get $j name]] status r
	if {$status ne "ok"} {
	    dict set m failed $kind $r
	    continue
	}
	if {[catch {
	    switch -- $kind {
		gummel {
		    set n [dict get $gummel count]
		    set vs [Series $r v $n]
		    set want {}
		    for {set k 0} {$k < $n} {incr k} {
			lappend want [expr {[dict get $gummel start] + $k * [dict get $gummel step]}]
		    }
		    Same [dict get $j name] $want $vs 1e-5
		    Rising [dict get $j name] Ic [Series $r ic $n]
		    Rising [dict get $j name] Ib [Series $r ib $n]
		    dict set m gummel [dict create v $want ic [Series $r ic $n] \
			ib [Series $r ib $n] ie [Series $r ie $n]]
		}
		cap {
		    set nb [llength $vbeCap]
		    set nc [llength $vbcCap]
		    Same [dict get $j name] $vbeCap [Series $r dbe $nb] 1e-6
		    Same [dict get $j name] $vbeCap [Series $r cbe $nb] 1e-6
		    Same [dict get $j name] [lrepeat $nc 0] [Series $r dbc $nc] 1e-6
		    Same [dict get $j name] [lmap v $vbcCap {expr {-$v}}] [Series $r cbc $nc] 1e-6
		    dict set m capbe [dict create v $vbeCap \
			c [lmap i [Series $r ibe $nb] {expr {$i / $w}}]]
		    dict set m capbc [dict create v $vbcCap \
			c [lmap i [Series $r ibc $nc] {expr {$i / $w}}]]
		}
		flyback {
		    set n [dict get $j count]
		    Rising [dict get $j name] Ic [Series $r ic $n]
		    Rising [dict get $j name] "the emitter voltage" [Series $r ve $n] 0
		    dict set m flyback [dict create ic [Series $r ic $n] ve [Series $r ve $n]]
		}
		tauf {
		    set vs [dict get $j vbe]
		    set n [llength $vs]
		    Same [dict get $j name] $vs [Series $r db $n] 1e-6
		    dict set m tauf [dict create vbe $vs ic [Series $r ic $n] \
			tau [lmap h [Series $r hi $n] {expr {$h / $w}}] \
			cbc [lmap i [Series $r ibc $n] {expr {$i / $w}}]]
		}
	    }
	} err]} {
	    dict set m failed $kind $err
	}
    }
    return $m
}

# zibel::hbtcheck::measure --
#	Runs the sign-off's decks of some Nx at a corner.
# Arguments: corner, a corner name; nxs, the multipliers; dir, the run
#	folder.
# Result: dict Nx -> measurement (with key failed, see Measurement).
proc zibel::hbtcheck::measure {corner nxs dir} {
    set c [zibel::ref corner $corner]
    set jobs {}
    set byNx {}
    foreach nx $nxs {
	set js [Jobs $c $nx]
	dict set byNx $nx $js
	lappend jobs {*}$js
    }
    set res [RunJobs $jobs $dir]
    set out {}
    foreach nx $nxs {
	dict set out $nx [Measurement $c $nx [dict get $byNx $nx] $res]
    }
    return $out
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
