# inputs.tcl --
#
#	The predictor's inputs gathered from the project's own runs, and
#	the decks that ngspice runs for them and for the cases (part of
#	package zibel::predict):
#	    predict_pmos  the DC curves of a buffer's two PMOS (MP1 on Q1's
#	                  base, MP2 on the output) with the gate at 0 V
#	    predict_edge  one pull-up of a buffer at one load and input
#	                  transition: the delay, the crossings, Q1's peak,
#	                  the samples from which V_D, f0 and each phase's
#	                  boundaries are worked out
#	The npn13G2 figures come from the corner's look-up table at the
#	buffer's Nx (zibel::hbt lookup): beta0, Ik, tauf and the junction
#	laws C(V) = C0/(1 - V/Vj)^M of the E-B and C-B junctions, averaged
#	over the swing of each junction in the pull-up (the paper's gamma
#	factors), with the law carried on as a straight line above half of
#	Vj as SPICE's forward-bias coefficient 0.5 does.  V_D and f0 are
#	measured on the buffer (Zibel specification, section 3.2): from the
#	bicmos job's figures.dict for a buffer as its cell file has it at
#	the corner's own supply, otherwise from this package's own pull-up
#	at the buffer's reference load, by the same functions
#	(zibel::bicmos vd and f0).
#
#	Data representation: a variant dict (Variant) holds buffer, label,
#	changes (of zibel::bicmos resize), sub (the subckt), in, out and the
#	devices q1 q2 b1 b2 nx1 nx2 mp1 mp2 (ngspice names, deck nodes,
#	emitter multipliers, the PMOS instance lines).

package require zibel::run
package require zibel::deck
package require zibel::netlist
package require zibel::cell
package require zibel::stim
package require zibel::spec
package require zibel::hbt
package require zibel::bicmos

namespace eval zibel::predict {
    # Steps of the PMOS's DC curve from 0 V to VDD.
    variable dcSteps 100
    # An edge's window: the ramp, then this settling time (ns) plus so
    # much per pF of load; the largest step is the smaller of a part of
    # the ramp and of the window.
    variable window {base 1.0 perPF 5.0 rampSteps 40 windowSteps 400}
    # SPICE's forward-bias coefficient of the junction laws.
    variable fc 0.5
}

# zibel::predict::Variant --
#	A buffer, as its cell file has it or resized.
# Arguments: buffer, one of zibel::bicmos cells; label; changes (of
#	zibel::bicmos resize; empty for the cell file's sizes).
# Result: a variant dict.
# Errors: ZIBEL BICMOS CELL, ZIBEL BICMOS INSTANCE from zibel::bicmos.
proc zibel::predict::Variant {buffer label changes} {
    set c [zibel::bicmos cell $buffer]
    set sub [dict get $c sub]
    if {[llength $changes]} {
	set sub [zibel::bicmos resize $sub $changes]
    }
    set v [dict create buffer $buffer label $label changes $changes sub $sub \
	in [dict get $c in] out [dict get $c out]]
    set out [dict get $c out]
    foreach q [dict get $sub bjt] {
	lassign $q inst cc b e
	set name q.x1.[string tolower $inst].q[string tolower [lindex $q 5]]
	set node [expr {$b in [dict get $sub ports] ? [string tolower $b] : "x1.[string tolower $b]"}]
	if {$cc eq "VDD" && $e eq $out} {
	    dict set v q1 $name
	    dict set v b1 $node
	    dict set v nx1 [lindex $q end]
	    set base1 $b
	} elseif {$cc eq $out && $e eq "VSS"} {
	    dict set v q2 $name
	    dict set v b2 $node
	    dict set v nx2 [lindex $q end]
	}
    }
    if {![dict exists $v q1] || ![dict exists $v q2]} {
	return -code error -errorcode [list ZIBEL PREDICT CELL $buffer] \
	    "$buffer ([dict get $sub file]) lacks Q1 (npn13G2 from VDD to $out) or Q2"
    }
    # MP1: the PMOS from VDD to Q1's base; MP2: from VDD to the output.
    foreach m [dict get $sub mos] line [Lines $sub mos] {
	lassign $m inst d g s b model
	if {![string match *pmos* $model] || $s ne "VDD"} {
	    continue
	}
	set params [lrange [split $line " "] 6 end]
	if {$d eq $base1} {
	    dict set v mp1 [list $inst $model $params]
	} elseif {$d eq $out} {
	    dict set v mp2 [list $inst $model $params]
	}
    }
    if {![dict exists $v mp1] || ![dict exists $v mp2]} {
	return -code error -errorcode [list ZIBEL PREDICT CELL $buffer] \
	    "$buffer ([dict get $sub file]) lacks a PMOS from VDD to Q1's base or to $out"
    }
    return $v
}

# zibel::predict::Lines --
#	The instance lines of a subckt's MOS devices, in the order of its
#	mos list.
proc zibel::predict::Lines {sub kind} {
    set out {}
    foreach m [dict get $sub $kind] {
	set inst [string tolower [lindex $m 0]]
	foreach l [dict get $sub lines] {
	    if {[string tolower [lindex [split $l " "] 0]] eq $inst} {
		lappend out $l
		break
	    }
	}
    }
    return $out
}

# zibel::predict::Sizes --
#	The sizes swept around a buffer's own: MP1's width times 0.8 and
#	1.25 with MP1 and MP2 together held (the sizing's rule: the input's
#	gate width stays), and Nx of both npn13G2 one up.
# Arguments: buffer.
# Result: list of {label changes}, the cell file's sizes first.
proc zibel::predict::Sizes {buffer} {
    set v [Variant $buffer own {}]
    lassign [dict get $v mp1] i1 - p1
    lassign [dict get $v mp2] i2 - p2
    regexp {w=([0-9.eE+-]+)u} $p1 -> w1
    regexp {w=([0-9.eE+-]+)u} $p2 -> w2
    set out [list [list own {}]]
    foreach f {0.8 1.25} {
	set a [format %.4g [expr {$w1 * $f}]]
	set b [format %.4g [expr {$w1 + $w2 - $a}]]
	lappend out [list mp1x$f [dict create $i1 [dict create w $a ng [Fingers $a]] \
	    $i2 [dict create w $b ng [Fingers $b]]]]
    }
    set nx [expr {[dict get $v nx1] + 1}]
    lappend out [list nx$nx [dict create XQ1 [dict create Nx $nx] XQ2 [dict create Nx $nx]]]
    return $out
}

# zibel::predict::Fingers --
#	Fingers of a width, none wider than 1.2 um (the cells' rule).
proc zibel::predict::Fingers {w} {
    expr {max(1, int(ceil($w / 1.2 - 1e-9)))}
}

# zibel::predict::PmosJob --
#	The deck of a variant's PMOS DC curves.
# Arguments: name; v, a variant; corner (its vdd is the supply).
# Result: a job dict (zibel::run).
proc zibel::predict::PmosJob {name v corner} {
    variable dcSteps
    set vdd [dict get $corner vdd]
    set vals [dict create TITLE "[dict get $v buffer] ([dict get $v label]) at\
	[dict get $corner name], VDD $vdd V" MODELS [zibel::deck models $corner] VDD $vdd \
	STEP [format %.6g [expr {$vdd / $dcSteps}]]]
    foreach k {mp1 mp2} node {d1 d2} {
	lassign [dict get $v $k] inst model params
	dict set vals [string toupper $k]NAME $inst
	dict set vals [string toupper $k] "$inst $node g s s $model [join $params { }]"
    }
    dict create name $name deck [zibel::deck render predict_pmos $vals] \
	expect {vsd_* id1_* id2_*} reject [zibel::hbt rejects]
}

# zibel::predict::Curves --
#	The DC curves of a PMOS deck's results.
# Arguments: r, the results.
# Result: dict mp1 mp2, each dict vsd id (vsd from 0 up).
proc zibel::predict::Curves {r} {
    set vs [lmap x [dict get $r vsd] {expr {abs($x) < 1e-9 ? 0.0 : $x}}]
    set out {}
    foreach k {mp1 mp2} key {id1 id2} {
	dict set out $k [dict create vsd $vs id [dict get $r $key]]
    }
    return $out
}

# zibel::predict::EdgeJob --
#	The deck of one pull-up.
# Arguments: name; v, a variant; corner (its vdd the supply, header the
#	thresholds); slew, the input transition (ns); load (pF).
# Result: a job dict with the keys load (pF), slew (ns), stim.
proc zibel::predict::EdgeJob {name v corner slew load} {
    variable window
    set stim [zibel::stim edge $corner $slew]
    set ramp [dict get $stim RAMP]
    set t1 0.1
    set span [expr {$ramp + [dict get $window base] + [dict get $window perPF] * $load}]
    set tmax [expr {min($ramp / [dict get $window rampSteps], $span / [dict get $window windowSteps])}]
    set sub [dict get $v sub]
    set conn [zibel::cell::connections $sub]
    set vals [dict create TITLE "[dict get $v buffer] ([dict get $v label]) at\
	[dict get $corner name], VDD [dict get $corner vdd] V, load $load pF, input\
	transition $slew ns" MODELS [zibel::deck models $corner] \
	SUBCKT [zibel::netlist::text $sub] INNODE [dict get $conn [dict get $v in]] \
	OUTNODE [dict get $conn [dict get $v out]] INST [zibel::deck instance x1 $sub $conn] \
	CLOAD [format %.6ge-12 $load] T1 [format %.6ge-9 $t1] \
	T2 [format %.6ge-9 [expr {$t1 + $ramp}]] TEND [format %.6ge-9 [expr {$t1 + $span}]] \
	TMAX [format %.6ge-9 $tmax] Q1 [dict get $v q1] Q2 [dict get $v q2] \
	B1 [dict get $v b1] B2 [dict get $v b2]]
    set vals [dict merge $vals [dict remove $stim RAMP]]
    dict create name $name deck [zibel::deck render predict_edge $vals] \
	expect {d_up tin t50 ic1pk vbe2pk t_* v_* ic1_* vbe1_* vbe2_*} \
	reject [zibel::hbt rejects] load $load slew $slew stim $stim
}

# zibel::predict::Vd --
#	V_D and f0 of a pull-up at the buffer's reference load (Zibel
#	specification, section 3.2), by zibel::bicmos vd and f0: V_BE1(0)
#	is Q1's base-emitter voltage at the operating point the transient
#	starts from (its first sample, the input high).
# Arguments: name (the deck), r, its results.
# Result: dict vd f0 vbe0 t10 (s, from the ramp's start).
# Errors: ZIBEL PREDICT MEASURE naming the deck.
proc zibel::predict::Vd {name r} {
    if {[catch {
	set w [dict create t [dict get $r t] ic1 [dict get $r ic1] vbe1 [dict get $r vbe1]]
	set v [zibel::bicmos vd $w [dict get $r ic1pk]]
	set vbe0 [lindex [dict get $r vbe1] 0]
	set f0 [zibel::bicmos f0 $vbe0 [dict get $v vd]]
    } err]} {
	return -code error -errorcode [list ZIBEL PREDICT MEASURE $name.sp] "deck $name.sp: $err"
    }
    dict create vd [dict get $v vd] f0 $f0 vbe0 $vbe0 t10 [dict get $v t10]
}

# zibel::predict::Junction --
#	The mean of a junction law over a swing (Simpson's rule on 200
#	intervals).
# Arguments: c0 (F), vj (V), m; a, b (V, either order).
# Result: F.
proc zibel::predict::Junction {c0 vj m a b} {
    variable fc
    set law [list apply {{c0 vj m fc v} {
	if {$v < $fc * $vj} {
	    return [expr {$c0 / (1.0 - $v / $vj) ** $m}]
	}
	expr {$c0 / (1.0 - $fc) ** (1.0 + $m) * (1.0 - $fc * (1.0 + $m) + $m * $v / $vj)}
    }} $c0 $vj $m $fc]
    if {abs($b - $a) < 1e-9} {
	return [{*}$law $a]
    }
    set n 200
    set h [expr {($b - $a) / $n}]
    set s [expr {[{*}$law $a] + [{*}$law $b]}]
    for {set k 1} {$k < $n} {incr k} {
	set s [expr {$s + ($k % 2 ? 4 : 2) * [{*}$law [expr {$a + $k * $h}]]}]
    }
    expr {$s * $h / 3.0 / ($b - $a)}
}

# zibel::predict::Gather --
#	An inputs dict (without the load) from the project's figures.
# Arguments: corner (name, vdd, header, out: the folder whose
#	CORNER/hbt/npn13G2.tsv is read); v, a variant; curves (of Curves);
#	vd, f0.
# Result: the inputs dict with the keys of model.tcl but load, and
#	sources: key -> where it came from.
# Errors: ZIBEL HBT from the table.
proc zibel::predict::Gather {corner v curves vd f0} {
    set vdd [dict get $corner vdd]
    set vth [expr {$vdd * [dict get $corner header thresholds out]}]
    set hbt [dict get $corner name]
    set out [dict get $corner out]
    set in [dict create vdd $vdd vth $vth vd $vd f0 $f0 \
	mp1 [dict get $curves mp1] mp2 [dict get $curves mp2]]
    foreach q {1 2} {
	set nx [dict get $v nx$q]
	foreach k {Cje0_F Vje_V Mje Cjc0_F Vjc_V Mjc beta0 Ik_A tauf_s} {
	    set t($q,$k) [zibel::hbt lookup $hbt $nx $k $out]
	}
    }
    set vo0 [expr {(1.0 - $f0) * $vd}]
    # Q1's E-B junction from (1 - f0)·V_D to V_D; its C-B junction (base
    # b1 against the collector at VDD) from b1 at rest to b1 = V_D above
    # the output at its threshold, at most VDD; Q2's E-B junction from
    # (1 - f0)·V_D to V_D; its C-B junction (base against the output)
    # with the base at rest while the output rises to its threshold.
    dict set in cbe1 [Junction $t(1,Cje0_F) $t(1,Vje_V) $t(1,Mje) $vo0 $vd]
    dict set in cbc1 [Junction $t(1,Cjc0_F) $t(1,Vjc_V) $t(1,Mjc) \
	[expr {2 * $vo0 - $vdd}] [expr {min($vdd, $vth + $vd) - $vdd}]]
    dict set in cbe2 [Junction $t(2,Cje0_F) $t(2,Vje_V) $t(2,Mje) $vo0 $vd]
    # (Q2's base and the output both start at (1 - f0)·V_D: V_BC2 = 0.)
    dict set in cbc2 [Junction $t(2,Cjc0_F) $t(2,Vjc_V) $t(2,Mjc) 0.0 [expr {$vo0 - $vth}]]
    dict set in beta0 $t(1,beta0)
    dict set in ik $t(1,Ik_A)
    dict set in tauf $t(1,tauf_s)
    dict set in nx [dict get $v nx1]
    dict set in sources [dict create \
	hbt "[dict get $corner name]/hbt/npn13G2.tsv, Nx = [dict get $v nx1]" \
	pmos "DC curves of [lindex [dict get $v mp1] 0] and [lindex [dict get $v mp2] 0] (predict_pmos deck)"]
    return $in
}

# zibel::predict::inputs --
#	The predictor's inputs for a buffer at a corner (and supply),
#	gathered from the project's runs: two decks of its own (the PMOS
#	curves, a pull-up at the buffer's reference load for V_D and f0)
#	and the npn13G2 table.
# Arguments: corner, a corner dict (name mos hbt vdd temp kitlib out
#	dir header); buffer; options -vdd V (default the corner's), -changes
#	C (of zibel::bicmos resize; default none), -dir D (the decks'
#	folder; default DIR/predictor/runs/inputs).
# Result: an inputs dict without load (see model.tcl), with nx (Q1's)
#	and sources (dict hbt pmos vd: where each input comes from).
# Errors: ZIBEL USAGE for a wrong option; ZIBEL RUN, ZIBEL MEASURE,
#	ZIBEL PREDICT MEASURE naming a deck; ZIBEL HBT from the table.
proc zibel::predict::inputs {corner buffer args} {
    set o [dict create -vdd [dict get $corner vdd] -changes {} \
	-dir [file join [dict get $corner dir] predictor runs inputs]]
    foreach {k x} $args {
	if {![dict exists $o $k] || [llength $args] % 2} {
	    return -code error -errorcode {ZIBEL USAGE} \
		"zibel::predict inputs: options are -vdd V, -changes C, -dir D"
	}
	dict set o $k $x
    }
    set own [expr {[dict get $o -vdd] == [dict get $corner vdd]}]
    dict set corner vdd [dict get $o -vdd]
    set v [Variant $buffer [expr {[llength [dict get $o -changes]] ? "resized" : "own"}] \
	[dict get $o -changes]]
    set tag [string map {. p} [format %s_%s_%g $buffer [dict get $corner name] [dict get $o -vdd]]]
    set jobs [list [PmosJob pmos_$tag $v $corner] \
	[EdgeJob ref_$tag $v $corner [dict get [zibel::spec sdc] input_transition] \
	    [zibel::bicmos reference $buffer]]]
    set res [zibel::run batch $jobs -dir [dict get $o -dir] -label "predictor inputs $tag" -progress 0]
    set m [Vd ref_$tag [dict get $res ref_$tag]]
    set vd [dict get $m vd]
    set f0 [dict get $m f0]
    set src "pull-up at the reference load, deck ref_$tag.sp"
    if {$own && ![llength [dict get $o -changes]]} {
	lassign [Figures $corner $buffer] fvd ff0 file
	if {$fvd ne {}} {
	    lassign [list $fvd $ff0 "bicmos job, $file"] vd f0 src
	}
    }
    set in [Gather $corner $v [Curves [dict get $res pmos_$tag]] $vd $f0]
    dict set in sources vd $src
    return $in
}

# zibel::predict::Figures --
#	V_D and f0 of a buffer from the bicmos job's figures.dict of the
#	corner, when it is there.
# Arguments: corner, buffer.
# Result: {vd f0 file}, or {{} {} file} when the file is not there.
# Errors: ZIBEL PREDICT FILE naming the file when it lacks the figures.
proc zibel::predict::Figures {corner buffer} {
    set file [file join [dict get $corner dir] bicmos figures.dict]
    if {![file readable $file]} {
	return [list {} {} $file]
    }
    set f [open $file r]
    set text [read $f]
    close $f
    if {[catch {dict get $text vd $buffer vd_V} vd] || [catch {dict get $text vd $buffer f0} f0]
	|| ![zibel::run number $vd] || ![zibel::run number $f0]} {
	return -code error -errorcode [list ZIBEL PREDICT FILE $file] \
	    "figures file $file has no V_D and f0 of $buffer (key vd)"
    }
    list $vd $f0 $file
}
