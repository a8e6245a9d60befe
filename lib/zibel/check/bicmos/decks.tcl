# decks.tcl --
#
#	The sign-off's own decks of the BiCMOS buffers and the kit's drivers
#	(part of package zibel::bicmoscheck; see netlist.tcl), their runs and
#	the measurement made of their results.  The input of every deck is a
#	PWL ramp whose time between the kit header's slew thresholds is
#	section 4.6's input transition (zibel::sim edge gives the deck its
#	threshold voltages and the ramp); the time step is at most a tenth of
#	that ramp and 10 ps, with trtol, reltol and chgtol tighter than
#	ngspice's defaults (templates/check/points.sp.tmpl says why).  Decks
#	(templates/check/bicmos_*.sp.tmpl, with the fragments
#	templates/check/fragments/bicmos_*.sp.tmpl):
#	    bicmos_arc     a cell at one load: the input rises, then falls;
#	                   delays and output transitions of both output
#	                   edges, the levels before and after them
#	    bicmos_pullup  a buffer at its reference load, input falling: V_D
#	                   and the integral of Q1's emitter current
#	    bicmos_op      a buffer's operating point, input high or low
#	A deck that fails is an error naming the deck (zibel::sim), and so is
#	a run whose output did not settle at a rail.
#
#	Data representation: times in ns, loads in pF, voltages in V,
#	currents in A inside the measurements (the decks work in s and F).
#	A measurement is a dict
#	    vdd th ramp_ns   the corner's supply, thresholds, input ramp
#	    arc     cell -> load -> dict rise_ns fall_ns srise_ns sfall_ns deck
#	    pullup  buffer -> load -> dict vd_V pk_A t10_ns t50_ns v0_V qe_C
#	            share_q1 deck
#	    op      buffer -> hi|lo -> dict vout_V vbe1_V ic1_A ic2_A deck

package require zibel::ref
package require zibel::sim

namespace eval zibel::bicmoscheck {
    # The time each edge is given to settle: base (ns) plus perPf (ns)
    # per pF of load; a run's output must then be at a rail within
    # railShare of the supply.
    variable settle {base 1.0 perPf 10.0}
    variable railShare 0.02
    # The largest time step: a tenth of the ramp and this (ns), the
    # smaller.
    variable stepMax 0.010
    # The time (ns) at which the first input ramp starts.
    variable ramp0 0.1
    # A log line that tells of a failed or doubtful analysis fails the
    # deck (zibel::sim run, job key reject).  Exempt: the operating
    # point with the input high, where the npn13G2 carries no power, has
    # its self-heating network print that its temperature limit received
    # NaN and meets a singular matrix on the way to the solution that
    # dynamic gmin stepping then completes (a failure of that stepping,
    # or of the source stepping after it, or a fall-back to a transient
    # operating point, is rejected).
    variable reject {{(?i)timestep too small|transient op|singular|fail|abort|no convergence|iteration limit|\mnan\M|error}
	{(?i)^\s*(the temperature limiting function received nan\.|warning: singular matrix:\s+check node \S+)\s*$}}
}

# zibel::bicmoscheck::Ns --
#	A time in ns written for a deck, in s.
proc zibel::bicmoscheck::Ns {t} {
    format %.6ge-9 $t
}

# zibel::bicmoscheck::Times --
#	The times of a deck at one load: the input ramp from T1 to T2, the
#	second ramp from T3 to T4 after the output was given time to settle,
#	the end TSTOP (after the second edge's settling, or after the first
#	for a deck of one edge), TEND a hundredth of the settling time
#	before it, and the largest step TMAX.
# Arguments: ramp, the input ramp (ns); cl, the load (pF); edges, 1 or
#	2.
# Result: dict T1 T2 T3 T4 TSTOP TEND TMAX, formatted for a deck.
proc zibel::bicmoscheck::Times {ramp cl edges} {
    variable settle
    variable stepMax
    variable ramp0
    set s [expr {[dict get $settle base] + [dict get $settle perPf] * $cl}]
    set t1 $ramp0
    set t2 [expr {$t1 + $ramp}]
    set t3 [expr {$t2 + $s}]
    set t4 [expr {$t3 + $ramp}]
    set stop [expr {$edges == 1 ? $t3 : $t4 + $s}]
    set out {}
    foreach k {T1 T2 T3 T4 TSTOP} v [list $t1 $t2 $t3 $t4 $stop] {
	dict set out $k [Ns $v]
    }
    dict set out TEND [Ns [expr {$stop - $s / 100.0}]]
    dict set out TMAX [Ns [expr {min($ramp / 10.0, $stepMax)}]]
    return $out
}

# zibel::bicmoscheck::Name --
#	A deck's name from its kind, cell and load.
proc zibel::bicmoscheck::Name {kind cell load} {
    return bicmos_${kind}_${cell}_[string map {. p - m} [Key $load]]
}

# zibel::bicmoscheck::Jobs --
#	The sign-off's decks for a figures dict: every cell at the judged
#	loads of the sweep; buffer and rival at the two loads that bracket
#	each reported crossing inside the sweep (Bracket); each buffer's
#	pull-up at its reference loads (of V_D and of the charge) and its
#	two operating points.
# Arguments: c, the corner; tr, the input transition (ns); edge, its
#	stimulus (zibel::sim edge: the threshold voltages and the ramp);
#	info (cells); fig (figures).
# Result: dict name -> job (name deck expect reject, and kind cell load
#	or state).
proc zibel::bicmoscheck::Jobs {c tr edge info fig} {
    variable buffers
    variable drivers
    variable rivals
    variable reject
    set bracket [Bracket]
    set vdd [dict get $c vdd]
    set ramp [dict get $edge RAMP]
    set models [zibel::ref models $c]
    # The voltages, named as the decks' placeholders.
    set levels [dict remove $edge RAMP]
    # The loads of each cell's arc decks.
    set want {}
    foreach cell [concat $buffers $drivers] {
	foreach cl [loads [dict get $fig loads_pF]] {
	    dict set want $cell [Key $cl] 1
	}
    }
    foreach b $buffers {
	foreach r $rivals {
	    foreach edge {rise fall} {
		foreach x [dict get $fig versus $b $r load $edge crossings] {
		    if {![Inside $fig [dict get $x at]]} {
			continue
		    }
		    foreach f $bracket {
			set cl [Key [expr {$f * [dict get $x at]}]]
			dict set want $b $cl 1
			dict set want $r $cl 1
		    }
		}
	    }
	}
    }
    set jobs {}
    dict for {cell ls} $want {
	set i [dict get $info $cell]
	foreach cl [dict keys $ls] {
	    set name [Name arc $cell $cl]
	    set v [dict merge $levels [Times $ramp $cl 2] [dict create \
		TITLE "$cell at [dict get $c name], load $cl pF, input transition $tr ns" \
		MODELS $models NETLIST [dict get $i file] INST [dict get $i inst] \
		CLOAD [format %.6ge-12 $cl]]]
	    dict set jobs $name [dict create name $name kind arc cell $cell load $cl \
		expect {d1 d2 s1 s2 l0 l1 l2} reject $reject \
		deck [zibel::sim render bicmos_arc $v]]
	}
    }
    foreach b $buffers {
	set i [dict get $info $b]
	foreach cl [lsort -unique [list [Key [dict get $fig vd $b load_pF]] \
	    [Key [dict get $fig reference_pF $b]]]] {
	    set name [Name pullup $b $cl]
	    set v [dict merge [Times $ramp $cl 1] [dict create \
		TITLE "$b at [dict get $c name], load $cl pF, input transition $tr ns" \
		MODELS $models NETLIST [dict get $i file] INST [dict get $i inst] \
		CLOAD [format %.6ge-12 $cl] VDD $vdd VTHOUT [dict get $levels VTHOUT] \
		Q1 [dict get $i q1vec] B1 [dict get $i b1]]]
	    foreach k {T3 T4} {
		dict unset v $k
	    }
	    dict set jobs $name [dict create name $name kind pullup cell $b load $cl \
		expect {pk t10 vd t50 v0 qe l2} reject $reject \
		deck [zibel::sim render bicmos_pullup $v]]
	}
	foreach state {hi lo} {
	    set name bicmos_op_${b}_$state
	    dict set jobs $name [dict create name $name kind op cell $b state $state \
		expect {vout vbe1 ic1 ic2} reject $reject \
		deck [zibel::sim render bicmos_op [dict create \
		TITLE "$b at [dict get $c name], input [expr {$state eq "hi" ? "high" : "low"}]" \
		MODELS $models NETLIST [dict get $i file] INST [dict get $i inst] \
		VDD $vdd VIN [expr {$state eq "hi" ? $vdd : 0}] \
		Q1 [dict get $i q1vec] Q2 [dict get $i q2vec] B1 [dict get $i b1]]]]
	}
    }
    return $jobs
}

# zibel::bicmoscheck::Rail --
#	Which rail a level of a run sits at: 0 or 1.
# Errors: ZIBEL CHECK RUN naming the deck when it is at neither (within
#	railShare of the supply).
proc zibel::bicmoscheck::Rail {deck what x vdd} {
    variable railShare
    if {abs($x) <= $railShare * $vdd} {
	return 0
    }
    if {abs($x - $vdd) <= $railShare * $vdd} {
	return 1
    }
    return -code error -errorcode [list ZIBEL CHECK RUN $deck] \
	"sign-off deck $deck: $what is [format %.4g $x] V, at neither rail (within\
	[expr {100 * $railShare}] % of the $vdd V supply): the output did not settle"
}

# zibel::bicmoscheck::Positive --
#	Fails a figure of a run that is not above 0.
proc zibel::bicmoscheck::Positive {deck what x} {
    if {!($x > 0)} {
	return -code error -errorcode [list ZIBEL CHECK RUN $deck] \
	    "sign-off deck $deck: $what is $x, not above 0"
    }
    return $x
}

# zibel::bicmoscheck::measure --
#	Runs the sign-off's decks for a figures dict.
# Arguments: corner, a corner name; info (cells); fig (figures); dir,
#	the run folder.
# Result: a measurement (see the header).
# Errors: ZIBEL CHECK RUN naming the deck of a run that failed or whose
#	output did not settle at a rail; ZIBEL CHECK (zibel::ref) for the
#	corner, the thresholds or the kit.
proc zibel::bicmoscheck::measure {corner info fig dir} {
    # The corner, its thresholds and the input transition, resolved once
    # here and passed down.
    set c [zibel::ref corner $corner]
    set vdd [dict get $c vdd]
    set th [zibel::ref thresholds $c]
    set tr [dict get [zibel::ref sdc] input_transition]
    set edge [zibel::sim edge $vdd $th $tr]
    set jobs [Jobs $c $tr $edge $info $fig]
    set res [zibel::sim run [dict values $jobs] $dir "bicmos [dict get $c name]"]
    set m [dict create vdd $vdd th $th ramp_ns [dict get $edge RAMP]]
    dict for {name j} $jobs {
	set r [dict get $res $name]
	set deck $name.sp
	set cell [dict get $j cell]
	switch -- [dict get $j kind] {
	    arc {
		set s0 [Rail $deck "the output before the input rises (l0)" [dict get $r l0] $vdd]
		set s1 [Rail $deck "the output before the input falls (l1)" [dict get $r l1] $vdd]
		set s2 [Rail $deck "the output at the end (l2)" [dict get $r l2] $vdd]
		if {$s0 == $s1 || $s2 != $s0} {
		    return -code error -errorcode [list ZIBEL CHECK RUN $deck] \
			"sign-off deck $deck: the output went from [dict get $r l0] V to\
			[dict get $r l1] V and [dict get $r l2] V: not one edge per input edge"
		}
		# s0 = 0: the first input edge made the output rise.
		lassign [expr {$s0 == 0 ? {1 2} : {2 1}}] up down
		set e [dict create deck $deck]
		foreach {k key} [list rise_ns d$up fall_ns d$down srise_ns s$up sfall_ns s$down] {
		    dict set e $k [expr {1e9 * [Positive $deck $key [dict get $r $key]]}]
		}
		dict set m arc $cell [dict get $j load] $e
	    }
	    pullup {
		Rail $deck "the output at the end (l2)" [dict get $r l2] $vdd
		set cl [expr {[dict get $j load] * 1e-12}]
		set dv [expr {[dict get $edge VTHOUT] - [dict get $r v0]}]
		Positive $deck "the output's rise to its threshold" $dv
		Positive $deck "Q1's peak collector current (pk)" [dict get $r pk]
		dict set m pullup $cell [dict get $j load] [dict create deck $deck \
		    vd_V [dict get $r vd] pk_A [dict get $r pk] t10_ns [expr {1e9 * [dict get $r t10]}] \
		    t50_ns [expr {1e9 * [dict get $r t50]}] v0_V [dict get $r v0] qe_C [dict get $r qe] \
		    share_q1 [expr {-[dict get $r qe] / ($cl * $dv)}]]
	    }
	    op {
		dict set m op $cell [dict get $j state] [dict create deck $deck \
		    vout_V [dict get $r vout] vbe1_V [dict get $r vbe1] \
		    ic1_A [dict get $r ic1] ic2_A [dict get $r ic2]]
	    }
	}
    }
    return $m
}
