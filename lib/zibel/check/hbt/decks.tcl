# decks.tcl --
#
#	The sign-off's own ngspice decks of the npn13G2, per corner and Nx
#	(part of package zibel::hbtcheck; see table.tcl), their runs, and
#	the measurement made of their results (templates/check/hbt_*.sp.tmpl,
#	rendered and run by zibel::sim):
#	    hbt_gummel    a Gummel sweep at Vcb = 0 on no 5 mV grid
#	    hbt_cap       the E-B and C-B capacitances by AC, at biases off
#	                  the 0.1 V grid
#	    hbt_flyback   an open-emitter flyback (current forced into the
#	                  base, collector at 0)
#	    hbt_tauf      at V_CE, the phase of the current gain at the AC
#	                  frequency and C_BC at each point's V_BC
#	A deck that fails (ngspice status, a value missing, a log line that
#	says the solver failed or fell back to a transient operating point)
#	leaves its keys out of the measurement and names itself under
#	"failed".
#
#	Data representation: a measurement of one Nx at one corner is a dict
#	    nx temp rated      the multiplier, the corner's temperature (deg
#	                       C), the rated current (A)
#	    vbelo              the least Vbe of the model's valid range (V)
#	    gummel             dict v ic ib ie: lists over the sweep (V, A)
#	    capbe capbc        dict v c: lists of biases (V) and capacitances (F)
#	    flyback            dict ic ve: collector current (A, flowing out)
#	                       and emitter voltage (V)
#	    tauf               dict vbe ic tau cbc: lists of Vbe (V), Ic (A),
#	                       Im(ib/ic)/w (s) and C_BC (F)
#	    failed             dict kind -> message, the decks that failed

package require zibel::ref
package require zibel::sim

namespace eval zibel::hbtcheck {
    # The Gummel sweep: on no 5 mV grid (0.25137 + k 0.00635 V, in units
    # of 10 uV 25137 + 635 k, never a multiple of 500).
    variable gummel {start 0.25137 step 0.00635 count 150}
    # AC runs: frequency and held-out biases (V).
    variable freq 1e6
    variable vbeCap {-0.97 -0.83 -0.67 -0.51 -0.35 -0.19 -0.03 0.13 0.29 0.37 0.43 0.47}
    variable vbcCap {-1.57 -1.37 -1.13 -0.89 -0.67 -0.43 -0.21 -0.03 0.07 0.13 0.17}
    # tauf: V_CE (as the definition of tauf_s) and the Vbe values of the
    # deck.
    variable vce 1.2
    variable vbeTauf {start 0.5513 step 0.0111 count 42}
    # A log line that tells of a failed or doubtful analysis fails its
    # deck (zibel::sim run, job key reject): pattern and exempt.  Failed
    # gmin stepping is followed by source stepping, whose failure leads
    # to a transient operating point: both are caught.
    variable reject {{(?i)error|abort|transient op|singular|too small|\mnan\M|fail|warning}
	{^\s*Warning: (Dynamic|True) gmin stepping failed\s*$}}
}

# zibel::hbtcheck::Values --
#	A list of numbers for ngspice's "compose NAME values": each in
#	parentheses, since "-0.97 -0.83" would read as one difference.
proc zibel::hbtcheck::Values {xs} {
    join [lmap x $xs {string cat ( $x )}] { }
}

# zibel::hbtcheck::Kit --
#	The kit's facts the decks and measurements of a corner need, read
#	once (zibel::ref) at the sign-off's boundary and passed down.
# Arguments: c, a corner dict (zibel::ref corner); nxs, the multipliers.
# Result: dict models (the deck lines of the corner's HBT section),
#	vbelo (the least Vbe of the model's valid range, V), rated (dict
#	Nx -> rated current, A).
# Errors: ZIBEL CHECK KIT naming the model file (zibel::ref).
proc zibel::hbtcheck::Kit {c nxs} {
    set rated {}
    foreach nx $nxs {
	dict set rated $nx [zibel::ref hbtrated $nx]
    }
    dict create models [zibel::ref hbtmodels $c] vbelo [zibel::ref hbtvbe] rated $rated
}

# zibel::hbtcheck::Jobs --
#	The decks of one Nx at a corner.
# Arguments: c, a corner dict; kit (Kit); nx.
# Result: list of jobs (dict name deck expect kind).
proc zibel::hbtcheck::Jobs {c kit nx} {
    variable gummel
    variable freq
    variable vbeCap
    variable vbcCap
    variable vce
    variable vbeTauf
    variable highFraction
    variable reject
    set models [dict get $kit models]
    set title "Nx=$nx at [dict get $c name]"
    set rated [dict get $kit rated $nx]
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
# Arguments: c, corner; kit (Kit); nx; jobs; res (RunJobs).
# Result: a measurement, with a key failed: dict kind -> message.
proc zibel::hbtcheck::Measurement {c kit nx jobs res} {
    variable gummel
    variable freq
    variable vbeCap
    variable vbcCap
    set m [dict create nx $nx temp [dict get $c temp] rated [dict get $kit rated $nx] \
	vbelo [dict get $kit vbelo] failed {}]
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
    set kit [Kit $c $nxs]
    set jobs {}
    set byNx {}
    foreach nx $nxs {
	set js [Jobs $c $kit $nx]
	dict set byNx $nx $js
	lappend jobs {*}$js
    }
    set res [RunJobs $jobs $dir]
    set out {}
    foreach nx $nxs {
	dict set out $nx [Measurement $c $kit $nx [dict get $byNx $nx] $res]
    }
    return $out
}
