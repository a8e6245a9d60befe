# measure.tcl --
#
#	The figures of zibel::bicmos read from its decks' results: the
#	static levels (Statics), a buffer's edges with V_D and the charge
#	shares (Edges, vd, f0, charge), a kit driver's edges (Drives), and a
#	buffer beside another cell on load and on electrical effort
#	(Versus).  A level off its rail, a figure that is not a positive
#	number or samples that do not give a figure fail the measurement,
#	naming the deck.  (Part of package zibel::bicmos.)

package require zibel::run
package require zibel::wave

namespace eval zibel::bicmos {
    # A level is at its rail within this share of the supply.
    variable railShare 0.05
}

# zibel::bicmos::Rail --
#	Fails a level that is not at the rail due.
# Arguments: job (its name), what, x (V), want (V), vdd.
# Result: empty.
# Errors: ZIBEL MEASURE naming the deck.
proc zibel::bicmos::Rail {job what x want vdd} {
    variable railShare
    if {abs($x - $want) > $railShare * $vdd} {
	return -code error -errorcode [list ZIBEL MEASURE $job.sp $what] \
	    "deck $job.sp: $what at [format %.4g $x] V where $want V was due\
	    (within [expr {100 * $railShare}] % of the supply): not settled,\
	    not at the rail or wrong sense"
    }
}

# zibel::bicmos::Positive --
#	Fails a figure that is not a positive number.
# Arguments: job (its name), what (the figure's name), x.
# Result: x.
# Errors: ZIBEL MEASURE naming the deck and the figure.
proc zibel::bicmos::Positive {job what x} {
    if {![zibel::run number $x] || $x <= 0} {
	return -code error -errorcode [list ZIBEL MEASURE $job.sp $what] \
	    "deck $job.sp: $what is \"$x\", not a positive number"
    }
    return $x
}

# zibel::bicmos::Wave --
#	One edge's samples from an edge deck's results.
# Arguments: r, a result dict; edge, up or down.
# Result: a waveform dict t v ic1 ie1 vbe1 ic2 (t from the start of the
#	edge's input ramp).
proc zibel::bicmos::Wave {r edge} {
    set w {}
    foreach k {t v ic1 ie1 vbe1 ic2} {
	dict set w $k [dict get $r ${edge}_$k]
    }
    return $w
}

# zibel::bicmos::Edges --
#	The figures of a buffer's edge deck.
# Arguments: job, its job dict; r, its results; vdd; vth, the output
#	threshold (V).
# Result: dict rise_ns fall_ns srise_ns sfall_ns (the output edges),
#	vd_V t10_ns icpk_A (pull-up; t10_ns from the start of the input
#	ramp), up and down: dict dv_V q1_C q2_C qload_C share_q1 share_q2
#	t50_ns (from the start of the input ramp) ic2pk_A vbe2pk_V.
# Errors: ZIBEL MEASURE naming the deck when a level is not at its rail,
#	a figure is not positive, or the samples do not give V_D or a
#	threshold crossing.
proc zibel::bicmos::Edges {job r vdd vth} {
    set name [dict get $job name]
    Rail $name "output before the pull-up (v0)" [dict get $r v0] 0 $vdd
    Rail $name "output before the pull-down (v1)" [dict get $r v1] $vdd $vdd
    Rail $name "output at the end (v2)" [dict get $r v2] 0 $vdd
    set out {}
    foreach {k key} {rise_ns d_up fall_ns d_down srise_ns s_up sfall_ns s_down} {
	dict set out $k [expr {1e9 * [Positive $name $key [dict get $r $key]]}]
    }
    set cl [expr {[dict get $job cl] * 1e-12}]
    set peak [Positive $name ic1pk_up [dict get $r ic1pk_up]]
    if {[catch {vd [Wave $r up] $peak} v opt]} {
	return -code error -errorcode [list ZIBEL MEASURE $name.sp vd] "deck $name.sp: $v"
    }
    dict set out vd_V [dict get $v vd]
    dict set out t10_ns [expr {1e9 * [dict get $v t10]}]
    dict set out icpk_A $peak
    foreach edge {up down} {
	# The samples' times run from the input edge's start.
	if {[catch {charge [Wave $r $edge] 0.0 $cl $vth $edge} c]} {
	    return -code error -errorcode [list ZIBEL MEASURE $name.sp charge] \
		"deck $name.sp: $c"
	}
	dict set c t50_ns [expr {1e9 * [dict get $c t50]}]
	dict unset c t50
	dict set c ic2pk_A [dict get $r ic2pk_$edge]
	dict set c vbe2pk_V [dict get $r vbe2pk_$edge]
	dict set out $edge $c
    }
    return $out
}

# zibel::bicmos::Drives --
#	The figures of a kit driver's deck.
# Arguments: job, r, vdd, sense (of the arc: negative_unate or
#	positive_unate).
# Result: dict rise_ns fall_ns srise_ns sfall_ns.
proc zibel::bicmos::Drives {job r vdd sense} {
    set name [dict get $job name]
    set neg [expr {$sense eq "negative_unate"}]
    # Output levels with the input high, after it falls, after it rises.
    foreach key {v0 v1 v2} want [expr {$neg ? [list 0 $vdd 0] : [list $vdd 0 $vdd]}] {
	Rail $name "output ($key)" [dict get $r $key] $want $vdd
    }
    # Event 1: the input falls; event 2: it rises.
    set e1 [expr {$neg ? "rise" : "fall"}]
    set e2 [expr {$neg ? "fall" : "rise"}]
    set out {}
    dict set out ${e1}_ns [expr {1e9 * [Positive $name d1 [dict get $r d1]]}]
    dict set out ${e2}_ns [expr {1e9 * [Positive $name d2 [dict get $r d2]]}]
    dict set out s${e1}_ns [expr {1e9 * [Positive $name s1 [dict get $r s1]]}]
    dict set out s${e2}_ns [expr {1e9 * [Positive $name s2 [dict get $r s2]]}]
    return $out
}

# zibel::bicmos::Statics --
#	The figures of a buffer's operating point.
# Arguments: job, r, vdd, state (hi or lo).
# Result: dict vout_V vb1_V vb2_V vbe1_V vbe2_V idd_A, mos (dict inst ->
#	ids_A), bjt (dict inst -> dict ic_A ib_A).
proc zibel::bicmos::Statics {job r vdd state} {
    set name [dict get $job name]
    Rail $name "output with the input [expr {$state eq "hi" ? "high" : "low"}]" \
	[dict get $r vy] [expr {$state eq "hi" ? 0 : $vdd}] $vdd
    set dev [dict get $job devices]
    if {[llength [dict get $r ids]] != [llength [dict get $dev mos]]
	|| [llength [dict get $r ic]] != [llength [dict get $dev bjt]]
	|| [llength [dict get $r ib]] != [llength [dict get $dev bjt]]} {
	return -code error -errorcode [list ZIBEL MEASURE $name.sp devices] \
	    "deck $name.sp: printed [llength [dict get $r ids]] MOS and\
	    [llength [dict get $r ic]] npn13G2 currents for\
	    [llength [dict get $dev mos]] and [llength [dict get $dev bjt]] devices"
    }
    set out [dict create vout_V [dict get $r vy] vb1_V [dict get $r vb1] \
	vb2_V [dict get $r vb2] vbe1_V [dict get $r vbe1] vbe2_V [dict get $r vbe2] \
	idd_A [dict get $r idd]]
    foreach m [dict get $dev mos] i [dict get $r ids] {
	dict set out mos [lindex $m 0] $i
    }
    foreach q [dict get $dev bjt] c [dict get $r ic] b [dict get $r ib] {
	dict set out bjt [lindex $q 0] [dict create ic_A $c ib_A $b]
    }
    return $out
}

# zibel::bicmos::charge --
#	The share of the load's charge that Q1 and Q2 carry in one output
#	edge: the integrals of Q1's emitter current (out of the emitter:
#	-ie, ie as ngspice gives it, into the emitter) and of Q2's
#	collector current (into the collector: ic as ngspice gives it) from
#	t0 to the output's threshold crossing, over the charge the load
#	took in that time (C_L times the output's change).  A share counts
#	positive when the device moves charge the edge's way: in the
#	pull-up Q1's emitter current charges the output and Q2's collector
#	current discharges it; in the pull-down the other way round.
# Arguments: wave, a waveform dict with t, v (the output), ie1, ic2
#	(A), its first sample at or before t0; t0, the start (s); cl, the
#	load (F); vth, the output threshold (V); edge, up (output rising)
#	or down.
# Result: dict t50 (s: the crossing) dv_V qload_C q1_C q2_C share_q1
#	share_q2 (q1_C the charge out of Q1's emitter, q2_C the charge
#	into Q2's collector, both signed as ngspice's currents).
# Errors: ZIBEL BICMOS WAVE when the lists are not finite numbers of
#	one length, t falls anywhere, t0 lies outside the samples, the
#	output does not cross vth after t0 in the edge's direction, or cl
#	is not positive.
proc zibel::bicmos::charge {wave t0 cl vth edge} {
    set code {ZIBEL BICMOS WAVE}
    if {$edge ni {up down}} {
	return -code error -errorcode $code "edge \"$edge\": up or down is due"
    }
    foreach k {t v ie1 ic2} {
	if {![dict exists $wave $k]} {
	    return -code error -errorcode $code "the waveform has no \"$k\""
	}
    }
    set ts [dict get $wave t]
    zibel::wave numbers $code "waveform" $ts [dict get $wave v] [dict get $wave ie1] [dict get $wave ic2]
    zibel::wave rising $code "waveform times" $ts 0
    if {![zibel::run number $cl] || $cl <= 0} {
	return -code error -errorcode $code "load \"$cl\" F is not a positive number"
    }
    if {[llength $ts] < 2 || $t0 < [lindex $ts 0] || $t0 > [lindex $ts end]} {
	return -code error -errorcode $code \
	    "the edge's start $t0 s lies outside its samples"
    }
    set up [expr {$edge eq "up"}]
    set t50 [zibel::wave crossing $ts [dict get $wave v] $t0 $vth $up]
    if {$t50 eq {}} {
	return -code error -errorcode $code \
	    "the output does not [expr {$up ? "rise" : "fall"}] through $vth V\
	    within the samples of the [expr {$up ? "pull-up" : "pull-down"}]"
    }
    set v0 [zibel::wave interp $ts [dict get $wave v] $t0]
    set dv [expr {$vth - $v0}]
    set qload [expr {$cl * abs($dv)}]
    if {$qload <= 0} {
	return -code error -errorcode $code "the output does not move from $v0 V"
    }
    set q1 [expr {-[zibel::wave integral $ts [dict get $wave ie1] $t0 $t50]}]
    set q2 [zibel::wave integral $ts [dict get $wave ic2] $t0 $t50]
    set sign [expr {$up ? 1.0 : -1.0}]
    dict create t50 $t50 dv_V $dv qload_C $qload q1_C $q1 q2_C $q2 \
	share_q1 [expr {$sign * $q1 / $qload}] share_q2 [expr {-$sign * $q2 / $qload}]
}

# zibel::bicmos::vd --
#	V_D (Zibel specification, section 3.2): Q1's base-emitter voltage
#	when its collector current first reaches a tenth of its peak,
#	interpolated between the samples around that moment.
# Arguments: wave, a waveform dict with t, ic1 (Q1's collector current)
#	and vbe1 (its base-emitter voltage), from the pull-up's start; peak,
#	the peak of ic1 in the pull-up (A).
# Result: dict vd (V) t10 (s).
# Errors: ZIBEL BICMOS VD when peak is not positive, the lists are not
#	finite numbers of one length, ic1 is at a tenth of the peak or
#	above from the first sample, or never reaches it.
proc zibel::bicmos::vd {wave peak} {
    set code {ZIBEL BICMOS VD}
    foreach k {t ic1 vbe1} {
	if {![dict exists $wave $k]} {
	    return -code error -errorcode $code "V_D: the waveform has no \"$k\""
	}
    }
    set ts [dict get $wave t]
    set ic [dict get $wave ic1]
    set vbe [dict get $wave vbe1]
    zibel::wave numbers $code "V_D" $ts $ic $vbe
    if {![zibel::run number $peak] || $peak <= 0} {
	return -code error -errorcode $code "V_D: the peak collector current \"$peak\" A is not positive"
    }
    set target [expr {$peak / 10.0}]
    if {[lindex $ic 0] >= $target} {
	return -code error -errorcode $code \
	    "V_D: Q1's collector current is at [lindex $ic 0] A, a tenth of its\
	    peak or more, at the pull-up's start"
    }
    for {set i 1} {$i < [llength $ts]} {incr i} {
	set a [lindex $ic $i-1]
	set b [lindex $ic $i]
	if {$b >= $target} {
	    set f [expr {($target - $a) / ($b - $a)}]
	    set t [expr {[lindex $ts $i-1] + $f * ([lindex $ts $i] - [lindex $ts $i-1])}]
	    set v [expr {[lindex $vbe $i-1] + $f * ([lindex $vbe $i] - [lindex $vbe $i-1])}]
	    return [dict create vd $v t10 $t]
	}
    }
    return -code error -errorcode $code \
	"V_D: Q1's collector current never reaches a tenth of its peak\
	([format %.4g $target] A) within the samples"
}

# zibel::bicmos::f0 --
#	f0 = 1 - V_BE1(0) / V_D (Zibel specification, section 3.2).
# Arguments: vbe0, Q1's static base-emitter voltage with the input high
#	(V); vd (V).
# Result: f0.
# Errors: ZIBEL BICMOS VD when either is not a finite number or vd is
#	not positive.
proc zibel::bicmos::f0 {vbe0 vd} {
    if {![zibel::run number $vbe0] || ![zibel::run number $vd] || $vd <= 0} {
	return -code error -errorcode {ZIBEL BICMOS VD} \
	    "f0: V_BE1(0) = \"$vbe0\" V and V_D = \"$vd\" V: finite numbers with\
	    V_D positive are due"
    }
    expr {1.0 - double($vbe0) / $vd}
}

# zibel::bicmos::Versus --
#	A buffer against another cell on loads and on electrical effort.
# Arguments: loads; buf, other (dicts with rise_ns fall_ns h lists).
# Result: dict load and h, each dict rise and fall -> dict crossings
#	faster (see zibel::wave crossings and faster; h: on the buffer's h points within
#	the other's range, the other's delays resampled there; range, the h
#	range compared).
proc zibel::bicmos::Versus {loads buf other} {
    set out {}
    foreach edge {rise fall} {
	set a [dict get $buf ${edge}_ns]
	set b [dict get $other ${edge}_ns]
	dict set out load $edge [dict create crossings [zibel::wave crossings $loads $a $b] \
	    faster [zibel::wave faster $loads $a $b]]
	set pts [zibel::wave resample [dict get $other h] $b [dict get $buf h]]
	set hs {}
	set as {}
	set bs {}
	foreach h [dict get $buf h] y $a {
	    foreach p $pts {
		if {[lindex $p 0] == $h} {
		    lappend hs $h
		    lappend as $y
		    lappend bs [lindex $p 1]
		}
	    }
	}
	if {[llength $hs] >= 2} {
	    dict set out h $edge [dict create crossings [zibel::wave crossings $hs $as $bs] \
		faster [zibel::wave faster $hs $as $bs] range [list [lindex $hs 0] [lindex $hs end]]]
	} else {
	    dict set out h $edge [dict create crossings {} faster {} range {}]
	}
    }
    return $out
}
