# judge.tcl --
#
#	The rows of the BiCMOS sign-off (part of package zibel::bicmoscheck;
#	see netlist.tcl), each judged against a tolerance that catches a
#	figure off by a factor of 2, a swapped edge and a min taken for a
#	max:
#	    bicmos-vd          per buffer: V_D at the reported reference load
#	                       (vd BUF load_pF) against the sign-off's: Q1's
#	                       v(b1) - v(Y) when its collector current
#	                       @q.x1.xq1.qnpn13g2[ic] first rises through a
#	                       tenth of its peak in the pull-up; allowance
#	                       20 mV
#	    bicmos-f0          per buffer: f0 = 1 - V_BE1(0)/V_D, V_BE1(0)
#	                       from the sign-off's operating point with the
#	                       input high, V_D its own; allowance 0.01
#	    bicmos-static      per buffer and input state: the output level
#	                       against the sign-off's operating point,
#	                       allowance 5 % of the supply (item output); and
#	                       Q1's and Q2's idle collector currents, which
#	                       the report says are not above 1 nA where it
#	                       gives them so (|ic_A| <= 1 nA): the sign-off's
#	                       must then be so too (value |ic| / 1 nA), and
#	                       where the report gives one above 1 nA the
#	                       sign-off's must be above too (value 1 nA / |ic|)
#	                       (item idle Ic, the worse of Q1 and Q2)
#	    bicmos-delay       per cell and output edge: the reported delay at
#	    bicmos-transition  the first, the middle (index n/2) and the last
#	                       load of loads_pF against the sign-off's run at
#	                       that load; allowance max(unseen_worst_rel x
#	                       the sign-off's value, unseen_worst_abs); value
#	                       the worst of the three
#	    bicmos-crossing    per buffer, rival (sg13g2_buf_16, sg13g2_inv_4)
#	                       and output edge: each crossing of the report's
#	                       "versus" key on the load axis, confirmed by the
#	                       sign of (buffer delay - rival delay) in the
#	                       sign-off's runs at 1/(1 + crossover_rel) and
#	                       1 + crossover_rel times its load (Zibel
#	                       specification, section 4.1): a sign change
#	                       between them puts the true crossing within
#	                       crossover_rel of the reported one
#	                       (a "gain" goes from + to -, a "loss" from - to
#	                       +); where the report has no crossing and says
#	                       the buffer is never (faster empty) or always
#	                       (faster the whole sweep) the faster, the signs
#	                       at the sweep's first and last load.  Value 0
#	                       when confirmed, 2 when not (the detail says
#	                       why)
#	    bicmos-charge      per buffer: the share of the load's charge that
#	                       Q1 carries in the pull-up at the reference load
#	                       (reference_pF BUF; charge BUF ref up share_q1)
#	                       against the sign-off's -integral of Q1's
#	                       emitter current @q.x1.xq1.qnpn13g2[ie] (into
#	                       the emitter, as ngspice gives it) from the start
#	                       of the input ramp to the output's threshold
#	                       crossing, over C_L times the output's change in
#	                       that time; allowance 0.05
#	Only the crossings on the load axis are judged: those on the axis of
#	electrical effort (versus BUF RIVAL h) need the input pin
#	capacitance, which this sign-off does not measure.
#
#	The worst value of each row at typ, as "bin/zibel bicmos" writes them
#	in OUT/typ/bicmos/checks.txt (revision 475c7cd): bicmos-vd 0.15
#	(3.1 mV), bicmos-f0 3e-8, bicmos-static 0 (output) and 9e-7 (idle
#	Ic), bicmos-delay 0.014, bicmos-transition 0.068, bicmos-charge
#	0.0013, bicmos-crossing 0 (each reported crossing confirmed by the
#	bracket of crossover_rel, runs at 1/(1 + crossover_rel) and 1 +
#	crossover_rel times its load, which fails a crossing reported more
#	than crossover_rel from the true one).
#	A factor of 2 on any figure, rise and fall exchanged (each cell
#	differs by more than the allowance at 1 pF, as do the pull-up's and
#	the pull-down's share of Q1), the input states exchanged, and a
#	sweep given from its greatest load to its least are each caught
#	(tests/bicmoscheck.test).
#
#	Data representation: a row is a dict check cell view arc item value
#	limit pass detail as the other checks of the sign-off make them: view
#	"-", value the worst error over its allowance, limit 1, pass when
#	value <= 1.

package require zibel::ref
package require zibel::sim

namespace eval zibel::bicmoscheck {
    # Allowances: V_D (V), f0, the static output (share of the supply),
    # Q1's charge share; the idle collector current (A).
    variable tolerance {vd 0.020 f0 0.01 static 0.05 charge 0.05}
    variable idle 1e-9
}

# zibel::bicmoscheck::tolerance --
#	One allowance of the rows that are not section 4.1's.
# Arguments: name, vd (V), f0, static (share of the supply), charge.
# Result: the allowance.
proc zibel::bicmoscheck::tolerance {name} {
    variable tolerance
    if {![dict exists $tolerance $name]} {
	return -code error -errorcode [list ZIBEL CHECK BICMOS $name] \
	    "the BiCMOS sign-off has no tolerance \"$name\""
    }
    dict get $tolerance $name
}

# zibel::bicmoscheck::Row --
#	A result row (see the header).
proc zibel::bicmoscheck::Row {check cell arc item value detail} {
    dict create check $check cell $cell view - arc $arc item $item value $value \
	limit 1 pass [expr {$value <= 1 ? 1 : 0}] detail $detail
}

# zibel::bicmoscheck::Ps --
#	A time in ns written in ps.
proc zibel::bicmoscheck::Ps {ns} {
    format "%.2f ps" [expr {1e3 * $ns}]
}

# zibel::bicmoscheck::Timing --
#	The row of one cell, output edge and kind (delay or transition):
#	the reported figure at the judged loads against the sign-off's.
# Arguments: check; fig; m; info, the cell's netlist information; edge,
#	rise or fall; key, the figures' key (rise_ns, srise_ns, ...).
# Result: a row.
proc zibel::bicmoscheck::Timing {check fig m info edge key} {
    set rel [zibel::ref limit unseen_worst_rel]
    set abs [zibel::ref limit unseen_worst_abs]
    set cell [dict get $info name]
    set all [dict get $fig loads_pF]
    set n [llength $all]
    set scores {}
    set parts {}
    foreach i [list 0 [expr {$n / 2}] [expr {$n - 1}]] {
	set cl [lindex $all $i]
	set rep [lindex [dict get $fig drive $cell $key] $i]
	set own [dict get $m arc $cell [Key $cl] $key]
	set allow [expr {max($rel * abs($own), $abs)}]
	set s [expr {abs($rep - $own) / $allow}]
	lappend scores $s
	lappend parts [format "%s pF: reported %s, sign-off %s (%s), %.3g of the allowance %s" \
	    [Key $cl] [Ps $rep] [Ps $own] [dict get $m arc $cell [Key $cl] deck] $s [Ps $allow]]
    }
    lassign [zibel::sim worst $scores] w at
    Row $check $cell "A->[dict get $info out]" $edge $w \
	"worst at [lindex $parts $at]; all: [join $parts {; }]"
}

# zibel::bicmoscheck::Diff --
#	The sign-off's buffer delay less the rival's at a load, ns.
proc zibel::bicmoscheck::Diff {m b r edge cl} {
    expr {[dict get $m arc $b [Key $cl] ${edge}_ns] - [dict get $m arc $r [Key $cl] ${edge}_ns]}
}

# zibel::bicmoscheck::Ahead --
#	A delay difference in words.
proc zibel::bicmoscheck::Ahead {d} {
    if {$d < 0} {
	return "[Ps [expr {-$d}]] faster"
    }
    if {$d > 0} {
	return "[Ps $d] slower"
    }
    return "as fast"
}

# zibel::bicmoscheck::Bracket --
#	The multiples of a reported crossing's load at which the sign-off
#	runs both cells: 1/(1 + crossover_rel) and 1 + crossover_rel.
# Result: {below above}.
proc zibel::bicmoscheck::Bracket {} {
    set r [zibel::ref limit crossover_rel]
    list [expr {1.0 / (1.0 + $r)}] [expr {1.0 + $r}]
}

# zibel::bicmoscheck::Crossings --
#	The rows of one buffer against one rival on one output edge.
# Arguments: fig, m, b (buffer), r (rival), edge.
# Result: rows: one per reported crossing, or one for the ends of the
#	sweep when the report has none.
proc zibel::bicmoscheck::Crossings {fig m b r edge} {
    set v [dict get $fig versus $b $r load $edge]
    set rows {}
    lassign [Bracket] fa fb
    foreach x [dict get $v crossings] {
	set at [dict get $x at]
	set sense [dict get $x sense]
	if {![Inside $fig $at]} {
	    lappend rows [Row bicmos-crossing $b "vs $r" "$edge $sense at [Key $at] pF" 2 \
		"the report says $b crosses $r on the $edge output at [Key $at] pF, outside\
		its own sweep of [Key [lindex [dict get $fig loads_pF] 0]] to\
		[Key [lindex [dict get $fig loads_pF] end]] pF: not confirmed (not run)"]
	    continue
	}
	set la [Key [expr {$fa * $at}]]
	set lb [Key [expr {$fb * $at}]]
	set da [Diff $m $b $r $edge $la]
	set db [Diff $m $b $r $edge $lb]
	set ok [expr {$sense eq "gain" ? ($da > 0 && $db < 0) : ($da < 0 && $db > 0)}]
	set says [expr {$sense eq "gain" ? "starts to beat it (slower below, faster above)"
	    : "stops beating it (faster below, slower above)"}]
	lappend rows [Row bicmos-crossing $b "vs $r" "$edge $sense at [Key $at] pF" \
	    [expr {$ok ? 0 : 2}] \
	    "the report says $b $says on the $edge output at [Key $at] pF; the sign-off's\
	    runs: at $la pF $b is [Ahead $da], at $lb pF [Ahead $db] than $r:\
	    [expr {$ok ? "confirmed" : "not confirmed"}]"]
    }
    if {[llength [dict get $v crossings]]} {
	return $rows
    }
    set all [dict get $fig loads_pF]
    set lo [lindex $all 0]
    set hi [lindex $all end]
    set fs [dict get $v faster]
    set da [Diff $m $b $r $edge $lo]
    set db [Diff $m $b $r $edge $hi]
    if {![llength $fs]} {
	set claim never
	set ok [expr {$da > 0 && $db > 0}]
    } elseif {[llength $fs] == 1 && abs([lindex $fs 0 0] / $lo - 1) < 1e-6
	      && abs([lindex $fs 0 1] / $hi - 1) < 1e-6} {
	set claim always
	set ok [expr {$da < 0 && $db < 0}]
    } else {
	return [list [Row bicmos-crossing $b "vs $r" "$edge ends" 2 \
	    "the report gives no crossing of $b with $r on the $edge output, yet says it\
	    is faster over \"$fs\", neither never nor the whole sweep [Key $lo] to [Key $hi] pF"]]
    }
    list [Row bicmos-crossing $b "vs $r" "$edge $claim" [expr {$ok ? 0 : 2}] \
	"the report says $b is $claim faster than $r on the $edge output from [Key $lo]\
	to [Key $hi] pF; the sign-off's runs: at [Key $lo] pF $b is [Ahead $da], at\
	[Key $hi] pF [Ahead $db]: [expr {$ok ? "confirmed" : "not confirmed"}]"]
}

# zibel::bicmoscheck::judge --
#	The rows of a figures dict against the sign-off's measurement.
#	Makes no run.
# Arguments: fig (figures); m (measure, for the same fig's loads); info
#	(cells).
# Result: rows, in the order bicmos-vd and bicmos-f0 per buffer,
#	bicmos-static, bicmos-delay, bicmos-transition, bicmos-crossing,
#	bicmos-charge.
proc zibel::bicmoscheck::judge {fig m info} {
    variable buffers
    variable drivers
    variable rivals
    variable idle
    set vdd [dict get $m vdd]
    set rows {}
    foreach b $buffers {
	set out [dict get $info $b out]
	set cl [Key [dict get $fig vd $b load_pF]]
	set p [dict get $m pullup $b $cl]
	set rep [dict get $fig vd $b vd_V]
	set own [dict get $p vd_V]
	set tol [tolerance vd]
	lappend rows [Row bicmos-vd $b "A->$out" V_D [expr {abs($rep - $own) / $tol}] \
	    [format "at %s pF: reported %.4f V, sign-off %.4f V (%s: v(b1) - v(%s) where %s\[ic\]\
	    first reaches %.4g A, a tenth of its peak); allowance %g mV" \
	    $cl $rep $own [dict get $p deck] $out [dict get $info $b q1vec] \
	    [expr {[dict get $p pk_A] / 10}] [expr {1e3 * $tol}]]]
	set vbe0 [dict get $m op $b hi vbe1_V]
	set f0 [expr {1.0 - $vbe0 / $own}]
	set rep [dict get $fig vd $b f0]
	set tol [tolerance f0]
	lappend rows [Row bicmos-f0 $b "A->$out" f0 [expr {abs($rep - $f0) / $tol}] \
	    [format "reported %.6f, sign-off %.6f = 1 - %.4g V / %.4f V (V_BE1(0) from %s);\
	    allowance %g" $rep $f0 $vbe0 $own [dict get $m op $b hi deck] $tol]]
    }
    foreach b $buffers {
	foreach state {hi lo} arc {A=1 A=0} {
	    set o [dict get $m op $b $state]
	    set rep [dict get $fig static $b $state vout_V]
	    set own [dict get $o vout_V]
	    set tol [expr {[tolerance static] * $vdd}]
	    lappend rows [Row bicmos-static $b $arc output [expr {abs($rep - $own) / $tol}] \
		[format "reported %.4g V, sign-off %.4g V (%s); allowance %.3g V (%g %% of %g V)" \
		$rep $own [dict get $o deck] $tol [expr {100 * [tolerance static]}] $vdd]]
	    set scores {}
	    set parts {}
	    foreach q {q1 q2} {
		set inst [dict get $info $b $q]
		set rep [dict get $fig static $b $state bjt $inst ic_A]
		set own [dict get $o i[string map {q c} $q]_A]
		set low [expr {abs($rep) <= $idle}]
		set s [expr {$low ? abs($own) / $idle : $idle / max(abs($own), 1e-300)}]
		lappend scores $s
		lappend parts [format "%s (%s) reported %.3g A (%s 1 nA), sign-off %.3g A" \
		    [string toupper $q] $inst $rep [expr {$low ? "not above" : "above"}] $own]
	    }
	    lassign [zibel::sim worst $scores] w at
	    lappend rows [Row bicmos-static $b $arc "idle Ic" $w \
		"[join $parts {; }] ([dict get $o deck]); worst [string toupper [lindex {q1 q2} $at]]"]
	}
    }
    foreach {check prefix} {bicmos-delay {} bicmos-transition s} {
	foreach cell [concat $buffers $drivers] {
	    foreach edge {rise fall} {
		lappend rows [Timing $check $fig $m [dict get $info $cell] $edge $prefix${edge}_ns]
	    }
	}
    }
    foreach b $buffers {
	foreach r $rivals {
	    foreach edge {rise fall} {
		lappend rows {*}[Crossings $fig $m $b $r $edge]
	    }
	}
    }
    foreach b $buffers {
	set cl [Key [dict get $fig reference_pF $b]]
	set p [dict get $m pullup $b $cl]
	set rep [dict get $fig charge $b ref up share_q1]
	set own [dict get $p share_q1]
	set tol [tolerance charge]
	lappend rows [Row bicmos-charge $b "A->[dict get $info $b out]" "share_q1 pull-up" \
	    [expr {abs($rep - $own) / $tol}] \
	    [format "at %s pF: reported %.4f, sign-off %.4f = -integral of %s\[ie\] from the\
	    input ramp's start to the output's threshold crossing (%.4g C) over C_L times\
	    the output's change %.4f V (%s); allowance %g" $cl $rep $own \
	    [dict get $info $b q1vec] [dict get $p qe_C] \
	    [expr {$vdd * [dict get $m th out] - [dict get $p v0_V]}] [dict get $p deck] $tol]]
    }
    return $rows
}

# zibel::bicmoscheck::run --
#	The sign-off of the BiCMOS figures of a corner.
# Arguments: out, the results folder; corner, a corner name.
# Result: rows (see the header).
# Side effects: ngspice runs under OUT/CORNER/runs/signoff_bicmos.
# Errors: ZIBEL CHECK BICMOS naming OUT/CORNER/bicmos/figures.dict when
#	it is missing, unreadable or lacks a key; ZIBEL CHECK RUN naming the
#	deck of a failed run; ZIBEL CHECK NETLIST, KIT, SPEC, CORNER from
#	the netlists and zibel::ref.
proc zibel::bicmoscheck::run {out corner} {
    set file [file join $out $corner bicmos figures.dict]
    set info [cells]
    set fig [figures $file $info]
    set m [measure $corner $info $fig [file join $out $corner runs signoff_bicmos]]
    judge $fig $m $info
}

package provide zibel::bicmoscheck 0.1
