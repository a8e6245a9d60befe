# model.tcl --
#
#	The pull-up predictor of "Analytical Delay-Time Modeling of BiCMOS
#	Buffers" (sections II to IV) on a dict of physical inputs, with no
#	simulator (part of package zibel::predict):
#	    T1  Q1's dead time, equation (1): Q1's base-emitter voltage
#	        rises from (1 - f0)·V_D to V_D, the PMOS current charging
#	        C_BC1 and C_BE1 in series with the output's capacitance
#	        C_TU = C_L + C_BC2 in series with C_BE2.
#	    T2  Q1 on, Q2 off: equations (4) and (5), the solution of the
#	        node equations (2) with i_B2 = 0, until Q2's base-emitter
#	        voltage reaches V_D or the output reaches its threshold.
#	    T3  both on: the node equations (2) with Q2's base fed through
#	        C_BC2 (equations 6 to 8), solved exactly as a linear system
#	        of two base currents, until the output's threshold.
#	    high injection, section IV and equation (9): while a base
#	        current exceeds Ik/beta0 the phase is solved again with
#	        beta_eff = sqrt(beta0·Ik/IB), IB the mean base current over
#	        the part of the phase above Ik/beta0, until beta_eff holds
#	        still.
#	The PMOS current I_avg of each phase is the mean of the PMOS's DC
#	curve over the phase's range of source-drain voltage (equation 3
#	averages it between the phase's ends); the PMOS cannot lift b1 above
#	VDD, so a source-drain voltage below 0 carries no current.  Time 0
#	is the input's threshold crossing, taken as the paper's step.  The
#	output starts at V_o(0) = (1 - f0)·V_D (section II).  Q2 turns on
#	when its base, coupled to the output through C_BC2 over C_BE2,
#	has risen from (1 - f0)·V_D to V_D (section IV.1: at the paper's
#	C_BC = C_BE the output is then at (1 + f0)·V_D).
#	The variant "full" adds the current of the PMOS that the project's
#	buffers put from VDD to the output for a full swing (MP2), its DC
#	curve's mean over the output's swing to its threshold, into the
#	output node in every phase.
#
#	Data representation: an inputs dict holds (SI units: V, F, A, s)
#	    vdd vth     the supply and the output's threshold
#	    vd f0       V_D and f0 as measured on the buffer
#	    load        C_L
#	    cbe1 cbc1 cbe2 cbc2  the junction capacitances of Q1 and Q2,
#	                averaged over their swings (the paper's gamma)
#	    beta0 ik tauf  of the npn13G2 table at the buffer's Nx
#	    mp1 mp2     DC curves of the driving PMOS (MP1, on b1) and of
#	                the full-swing PMOS (MP2, on the output) with the
#	                gate at 0: dict vsd (source-drain voltages, rising
#	                from 0) id (drain currents, A)
#	Other keys are carried along and not read.

package require zibel::run

namespace eval zibel::predict {
    # The keys every inputs dict must hold: number keys, then curves.
    variable numberKeys {vdd vth vd f0 load cbe1 cbc1 cbe2 cbc2 beta0 ik tauf}
    variable curveKeys {mp1 mp2}
    # High injection: samples of a phase for the mean base current, the
    # most rounds of the fixed point and when it holds still.
    variable injection {samples 400 rounds 80 still 1e-9}
}

# zibel::predict::Input --
#	Checks an inputs dict.
# Arguments: in, an inputs dict.
# Errors: ZIBEL PREDICT INPUT KEY naming the key that is missing, not a
#	number, not positive (f0: not in 0 to 1), or a curve that is not
#	two lists of numbers of one length with vsd rising from 0.
proc zibel::predict::Input {in} {
    variable numberKeys
    variable curveKeys
    foreach k [concat $numberKeys $curveKeys] {
	if {![dict exists $in $k]} {
	    return -code error -errorcode [list ZIBEL PREDICT INPUT $k] \
		"predictor input \"$k\" is missing"
	}
    }
    foreach k $numberKeys {
	set v [dict get $in $k]
	if {![zibel::run number $v]} {
	    return -code error -errorcode [list ZIBEL PREDICT INPUT $k] \
		"predictor input \"$k\" is \"$v\", not a number"
	}
	if {$k eq "f0" ? ($v <= 0 || $v > 1) : ($v <= 0)} {
	    return -code error -errorcode [list ZIBEL PREDICT INPUT $k] \
		"predictor input \"$k\" is $v: [expr {$k eq "f0" ? "above 0 and at most 1" : "a positive number"}] is due"
	}
    }
    if {[dict get $in vth] >= [dict get $in vdd]} {
	return -code error -errorcode [list ZIBEL PREDICT INPUT vth] \
	    "predictor input \"vth\" ([dict get $in vth] V) is not below vdd ([dict get $in vdd] V)"
    }
    foreach k $curveKeys {
	set c [dict get $in $k]
	if {[catch {dict get $c vsd} vs] || [catch {dict get $c id} is]
	    || [llength $vs] < 2 || [llength $vs] != [llength $is]} {
	    return -code error -errorcode [list ZIBEL PREDICT INPUT $k] \
		"predictor input \"$k\" is not a DC curve (dict vsd id, two lists of one length)"
	}
	set last -1
	foreach v $vs i $is {
	    if {![zibel::run number $v] || ![zibel::run number $i] || $v <= $last} {
		return -code error -errorcode [list ZIBEL PREDICT INPUT $k] \
		    "predictor input \"$k\": \"$v $i\" is not a number pair with vsd rising"
	    }
	    set last $v
	}
	if {[lindex $vs 0] != 0} {
	    return -code error -errorcode [list ZIBEL PREDICT INPUT $k] \
		"predictor input \"$k\": its vsd starts at [lindex $vs 0] V, not 0"
	}
    }
}

# zibel::predict::Current --
#	A DC curve's current at one source-drain voltage: 0 below 0 V, the
#	last point's beyond the curve, linear between points.
# Arguments: curve (dict vsd id); v (V).
# Result: A.
proc zibel::predict::Current {curve v} {
    set vs [dict get $curve vsd]
    set is [dict get $curve id]
    if {$v <= 0} {
	return 0.0
    }
    if {$v >= [lindex $vs end]} {
	return [lindex $is end]
    }
    for {set k 1} {[lindex $vs $k] < $v} {incr k} {}
    set a [lindex $vs $k-1]
    set b [lindex $vs $k]
    expr {[lindex $is $k-1] + ([lindex $is $k] - [lindex $is $k-1]) * ($v - $a) / ($b - $a)}
}

# zibel::predict::Mean --
#	The mean of a DC curve's current over a range of source-drain
#	voltage (the curve is linear between its points, so trapezoids on
#	its points are exact).
# Arguments: curve; a, b (V, either order).
# Result: A.
proc zibel::predict::Mean {curve a b} {
    if {$a > $b} {
	lassign [list $a $b] b a
    }
    if {$b - $a < 1e-12} {
	return [Current $curve $a]
    }
    set pts [list $a]
    foreach v [concat 0.0 [dict get $curve vsd]] {
	if {$v > $a && $v < $b} {
	    lappend pts $v
	}
    }
    lappend pts $b
    set s 0.0
    for {set k 1} {$k < [llength $pts]} {incr k} {
	set x0 [lindex $pts $k-1]
	set x1 [lindex $pts $k]
	set s [expr {$s + ($x1 - $x0) * ([Current $curve $x0] + [Current $curve $x1]) / 2.0}]
    }
    expr {$s / ($b - $a)}
}

# zibel::predict::phases --
#	The predictor.
# Arguments: inputs, an inputs dict (see the file header).
# Result: dict T1 T2 T3 total (ns, the paper's predictor; T2, T3 and
#	total are "-" when reach is 0: the output never reaches its
#	threshold), reach, q2 (1 when Q2
#	turns on before the output's threshold), q1 (0 when the output
#	reaches its threshold before Q1 turns on), beta1 beta2 (the
#	current gains used in T2 and T3, beta_eff under high injection),
#	high (1 when high injection switched on in a phase), iavg (A: T1,
#	T2, T3), von (V: the output when Q2 turns on); variant: the same
#	keys for the variant with the full-swing PMOS's current, and ip2
#	(A) that current.
# Errors: ZIBEL PREDICT INPUT naming a missing or wrong input; ZIBEL
#	PREDICT UNREACHED when the output never reaches its threshold.
proc zibel::predict::phases {inputs} {
    Input $inputs
    set vo0 [expr {(1.0 - [dict get $inputs f0]) * [dict get $inputs vd]}]
    set vdd [dict get $inputs vdd]
    set ip2 [Mean [dict get $inputs mp2] [expr {$vdd - $vo0}] [expr {$vdd - [dict get $inputs vth]}]]
    set out [Pull $inputs 0.0]
    dict set out variant [Pull $inputs $ip2]
    dict set out variant ip2 $ip2
    return $out
}

# zibel::predict::Pull --
#	The three phases with a given current into the output node.
# Arguments: in, inputs; ip2 (A), the full-swing PMOS's current (0 for
#	the paper's predictor).
# Result: as phases, without variant.
proc zibel::predict::Pull {in ip2} {
    dict with in {}
    set vo0 [expr {(1.0 - $f0) * $vd}]
    set cs2 [expr {$cbc2 * $cbe2 / ($cbc2 + $cbe2)}]
    set ctu [expr {$load + $cs2}]
    # T1, equation (1), with the output's own current ip2.
    set i1 [Mean $mp1 [expr {$vdd - 2 * $vo0}] [expr {$vdd - $vo0 - $vd}]]
    set den [expr {$cbe1 + $cbc1 + $cbe1 * $cbc1 / $ctu}]
    set u [expr {($i1 - $cbc1 * $ip2 / $ctu) / $den}]
    set vo1rate [expr {($cbe1 * $u + $ip2) / $ctu}]
    set t1 [expr {$u > 0 ? $f0 * $vd / $u : Inf}]
    set tth [expr {$vo1rate > 0 ? ($vth - $vo0) / $vo1rate : Inf}]
    set res [dict create reach 1 q1 1 q2 0 high 0 beta1 $beta0 beta2 $beta0 von {} iavg [list $i1 {} {}]]
    if {$tth <= $t1} {
	if {$tth == Inf} {
	    return -code error -errorcode {ZIBEL PREDICT UNREACHED} \
		"the output never reaches $vth V: neither Q1 nor the output's current moves it"
	}
	return [dict merge $res [dict create T1 [expr {$tth * 1e9}] T2 0.0 T3 0.0 \
	    total [expr {$tth * 1e9}] q1 0]]
    }
    set vo1 [expr {$vo0 + $vo1rate * $t1}]
    # T2 until Q2 turns on or the threshold.
    set von [expr {$vo0 + $f0 * $vd * ($cbc2 + $cbe2) / $cbc2}]
    dict set res von $von
    set vend [expr {min($vth, $von)}]
    set t2 0.0
    set ib1 0.0
    if {$vo1 < $vend} {
	set i2 [Mean $mp1 [expr {$vdd - $vo1 - $vd}] [expr {$vdd - $vend - $vd}]]
	set ia [dict get $res iavg]
	lset ia 1 $i2
	dict set res iavg $ia
	if {[catch {Hot [list zibel::predict::Phase2 $i2 $ip2 $ctu $cbc1 $tauf 0.0 $vo1 $vend] \
	    [list $beta0] $beta0 $ik} p opt]} {
	    return [Unreached $res $t1 $p $opt]
	}
	set t2 [dict get $p t]
	set ib1 [lindex [dict get $p end] 0]
	dict set res beta1 [lindex [dict get $p beta] 0]
	dict set res high [dict get $p high]
    }
    set t3 0.0
    if {$vend < $vth} {
	dict set res q2 1
	set i3 [Mean $mp1 [expr {$vdd - $vend - $vd}] [expr {$vdd - $vth - $vd}]]
	set ia [dict get $res iavg]
	lset ia 2 $i3
	dict set res iavg $ia
	set b1 [dict get $res beta1]
	if {[catch {Hot [list zibel::predict::Phase3 $i3 $ip2 $load $cbc1 $cbc2 $tauf \
	    [list $ib1 0.0] $vend $vth] [list $b1 $beta0] $beta0 $ik} p opt]} {
	    return [Unreached $res $t1 $p $opt]
	}
	set t3 [dict get $p t]
	lassign [dict get $p beta] b1 b2
	dict set res beta1 $b1
	dict set res beta2 $b2
	dict set res high [expr {[dict get $res high] || [dict get $p high]}]
    }
    dict merge $res [dict create T1 [expr {$t1 * 1e9}] T2 [expr {$t2 * 1e9}] \
	T3 [expr {$t3 * 1e9}] total [expr {($t1 + $t2 + $t3) * 1e9}]]
}

# zibel::predict::Unreached --
#	The result of a pull whose output never reaches its threshold in
#	T2 or T3 (the PMOS's mean current over the phase is 0: b1 would
#	have to pass VDD): the phases after T1 and the total are "-".
# Arguments: res, the result so far; t1 (s); msg, opt, the message and
#	options of the phase's error (rethrown unless it is ZIBEL PREDICT UNREACHED).
# Result: res with reach 0.
proc zibel::predict::Unreached {res t1 msg opt} {
    if {[dict get $opt -errorcode] ne {ZIBEL PREDICT UNREACHED}} {
	return -options $opt $msg
    }
    dict merge $res [dict create reach 0 T1 [expr {$t1 * 1e9}] T2 - T3 - total -]
}

# zibel::predict::Hot --
#	A phase solved with high injection (section IV, equation 9): while
#	a base current exceeds Ik/beta0, beta = sqrt(beta0·Ik/IB) with IB
#	the mean of that base current over the part of the phase above
#	Ik/beta0, until every beta holds still.
# Arguments: cmd, a phase command that takes a list of betas and
#	returns dict t (s) end (base currents at the phase's end) ib
#	(a command prefix: given a time, the list of base currents);
#	betas, the starting gains (one per transistor); beta0; ik.
# Result: the phase's dict with beta (the gains used) and high (0 or 1).
# Errors: ZIBEL PREDICT UNREACHED from the phase.
proc zibel::predict::Hot {cmd betas beta0 ik} {
    variable injection
    set limit [expr {$ik / $beta0}]
    set n [dict get $injection samples]
    set high 0
    for {set round 0} {$round < [dict get $injection rounds]} {incr round} {
	set p [{*}$cmd $betas]
	set t [dict get $p t]
	set sums [lrepeat [llength $betas] 0.0]
	set counts [lrepeat [llength $betas] 0]
	for {set k 0} {$k <= $n} {incr k} {
	    set j 0
	    foreach ib [{*}[dict get $p ib] [expr {$t * $k / $n}]] {
		if {$ib > $limit} {
		    lset sums $j [expr {[lindex $sums $j] + $ib}]
		    lset counts $j [expr {[lindex $counts $j] + 1}]
		}
		incr j
	    }
	}
	set next {}
	set moved 0
	foreach b $betas s $sums c $counts {
	    set nb [expr {$c ? sqrt($beta0 * $ik / ($s / $c)) : $beta0}]
	    if {$c} {
		set high 1
	    }
	    # Damped: the geometric mean of the old and the new gain.
	    set nb [expr {sqrt($b * $nb)}]
	    if {abs($nb - $b) > [dict get $injection still] * $b} {
		set moved 1
	    }
	    lappend next $nb
	}
	if {!$moved} {
	    break
	}
	set betas $next
    }
    dict set p beta $betas
    dict set p high $high
    return $p
}

# zibel::predict::Phase2 --
#	T2: equations (4) and (5), the node equations (2) with Q2 off, for
#	a starting base current ib0 and a current ip2 into the output:
#	    i_B(t) = ib_inf + (ib0 - ib_inf)·exp(-A·t/B)
#	    V(t)   = V0 + [(I + ip2)·t + beta·(ib_inf·t
#	             + (ib0 - ib_inf)·(B/A)·(1 - exp(-A·t/B)))] / (C_o + C_BC1)
#	with A = C_o + (1 + beta)·C_BC1, B = tauf·beta·(C_o + C_BC1) and
#	ib_inf = (I·C_o - C_BC1·ip2)/A; at ip2 = 0 and ib0 = 0 this is
#	equation (4).
# Arguments: i (A), ip2 (A), co (F, C_TU), c1 (F, C_BC1), tau (s), ib0
#	(A), v0, vend (V); betas, {beta}.
# Result: dict t end ib (see Hot).
# Errors: ZIBEL PREDICT UNREACHED.
proc zibel::predict::Phase2 {i ip2 co c1 tau ib0 v0 vend betas} {
    set beta [lindex $betas 0]
    set a [expr {$co + (1.0 + $beta) * $c1}]
    set b [expr {$tau * $beta * ($co + $c1)}]
    set inf [expr {($i * $co - $c1 * $ip2) / $a}]
    set k [expr {$a / $b}]
    set v [list apply {{i ip2 co c1 beta inf k ib0 v0 t} {
	expr {$v0 + (($i + $ip2) * $t + $beta * ($inf * $t
	    + ($ib0 - $inf) * (1.0 - exp(-$k * $t)) / $k)) / ($co + $c1)}
    }} $i $ip2 $co $c1 $beta $inf $k $ib0 $v0]
    set t [Solve $v $vend]
    set ib [list apply {{inf ib0 k t} {list [expr {$inf + ($ib0 - $inf) * exp(-$k * $t)}]}} \
	$inf $ib0 $k]
    dict create t $t end [{*}$ib $t] ib $ib
}

# zibel::predict::Phase3 --
#	T3: both transistors on (equations 6 to 8), the node equations (2)
#	with Q2's base-emitter voltage held at V_D, so that C_BC2's current
#	C_BC2·dV/dt feeds Q2's base: for the base currents x = (i1, i2)
#	    dV/dt = (J + beta1·i1 - beta2·i2) / Cs,  J = I + ip2,
#	    Cs = C_L + C_BC1 + C_BC2
#	    beta1·tauf·di1/dt = I - i1 - C_BC1·dV/dt
#	    beta2·tauf·di2/dt = C_BC2·dV/dt - i2
#	a linear system x' = M·x + b solved exactly (two real eigenvalues).
# Arguments: i, ip2 (A); cl, c1, c2 (F: C_L, C_BC1, C_BC2); tau (s);
#	x0 (the base currents at T3's start); v0, vend (V); betas {beta1
#	beta2}.
# Result: dict t end ib (see Hot).
# Errors: ZIBEL PREDICT UNREACHED.
proc zibel::predict::Phase3 {i ip2 cl c1 c2 tau x0 v0 vend betas} {
    lassign $betas b1 b2
    set cs [expr {$cl + $c1 + $c2}]
    set j [expr {$i + $ip2}]
    set m [list \
	[expr {-(1.0 + $c1 * $b1 / $cs) / ($b1 * $tau)}] [expr {$c1 * $b2 / $cs / ($b1 * $tau)}] \
	[expr {$c2 * $b1 / $cs / ($b2 * $tau)}] [expr {-(1.0 + $c2 * $b2 / $cs) / ($b2 * $tau)}]]
    set f [list [expr {($i - $c1 * $j / $cs) / ($b1 * $tau)}] [expr {$c2 * $j / $cs / ($b2 * $tau)}]]
    set sys [Linear $m $f $x0]
    set v [list apply {{sys j b1 b2 cs v0 t} {
	lassign [zibel::predict::LinearAt $sys $t 1] q1 q2
	expr {$v0 + ($j * $t + $b1 * $q1 - $b2 * $q2) / $cs}
    }} $sys $j $b1 $b2 $cs $v0]
    set t [Solve $v $vend]
    set ib [list apply {{sys t} {zibel::predict::LinearAt $sys $t 0}} $sys]
    dict create t $t end [{*}$ib $t] ib $ib
}

# zibel::predict::Linear --
#	The exact solution of x' = M·x + f, x(0) = x0, for a 2x2 M with
#	real distinct eigenvalues, as a dict for LinearAt.
# Arguments: m {m11 m12 m21 m22}; f {f1 f2}; x0 {x1 x2}.
# Result: dict l1 l2 m xs d (the steady state and x0 - xs).
proc zibel::predict::Linear {m f x0} {
    lassign $m a b c d
    set tr [expr {$a + $d}]
    set det [expr {$a * $d - $b * $c}]
    set disc [expr {$tr * $tr / 4.0 - $det}]
    # Equal eigenvalues: split them by a part in 1e6, far below the
    # predictor's own approximations.
    set r [expr {sqrt(max($disc, 0.0))}]
    if {$r < 1e-6 * abs($tr) / 2.0} {
	set r [expr {1e-6 * abs($tr) / 2.0}]
    }
    set l1 [expr {$tr / 2.0 + $r}]
    set l2 [expr {$tr / 2.0 - $r}]
    lassign $f f1 f2
    # xs = -M^-1 f
    set xs1 [expr {-($d * $f1 - $b * $f2) / $det}]
    set xs2 [expr {-(-$c * $f1 + $a * $f2) / $det}]
    dict create l1 $l1 l2 $l2 m $m xs [list $xs1 $xs2] \
	d [list [expr {[lindex $x0 0] - $xs1}] [expr {[lindex $x0 1] - $xs2}]]
}

# zibel::predict::LinearAt --
#	A solution of Linear at time t: x(t), or its integral from 0 to t.
#	exp(M·t) = [exp(l1·t)·(M - l2) - exp(l2·t)·(M - l1)] / (l1 - l2)
#	(Sylvester), and its integral with (exp(l·t) - 1)/l in place of
#	exp(l·t).
# Arguments: sys (of Linear); t (s); integral, 1 for the integral.
# Result: the list of two values.
proc zibel::predict::LinearAt {sys t integral} {
    dict with sys {}
    lassign $m a b c dd
    lassign $xs s1 s2
    lassign $d d1 d2
    if {$integral} {
	set e1 [expr {abs($l1 * $t) < 1e-12 ? $t : (exp($l1 * $t) - 1.0) / $l1}]
	set e2 [expr {abs($l2 * $t) < 1e-12 ? $t : (exp($l2 * $t) - 1.0) / $l2}]
	set base [list [expr {$s1 * $t}] [expr {$s2 * $t}]]
    } else {
	set e1 [expr {exp($l1 * $t)}]
	set e2 [expr {exp($l2 * $t)}]
	set base [list $s1 $s2]
    }
    set k [expr {$l1 - $l2}]
    # P = (e1·(M - l2) - e2·(M - l1)) / k
    set p11 [expr {($e1 * ($a - $l2) - $e2 * ($a - $l1)) / $k}]
    set p12 [expr {($e1 - $e2) * $b / $k}]
    set p21 [expr {($e1 - $e2) * $c / $k}]
    set p22 [expr {($e1 * ($dd - $l2) - $e2 * ($dd - $l1)) / $k}]
    list [expr {[lindex $base 0] + $p11 * $d1 + $p12 * $d2}] \
	[expr {[lindex $base 1] + $p21 * $d1 + $p22 * $d2}]
}

# zibel::predict::Solve --
#	The first time at which a rising voltage reaches a level:
#	bracketed by doubling from 1 fs, then halved to a part in 1e12.
# Arguments: v, a command prefix: given t (s), the voltage; level (V).
# Result: t (s).
# Errors: ZIBEL PREDICT UNREACHED when it has not reached the level
#	after 1 ms.
proc zibel::predict::Solve {v level} {
    set lo 0.0
    set hi 1e-15
    while {[{*}$v $hi] < $level} {
	set lo $hi
	set hi [expr {$hi * 2.0}]
	if {$hi > 1e-3} {
	    return -code error -errorcode {ZIBEL PREDICT UNREACHED} \
		"the output never reaches $level V within 1 ms of the phase's start"
	}
    }
    while {$hi - $lo > 1e-12 * $hi} {
	set mid [expr {($lo + $hi) / 2.0}]
	if {[{*}$v $mid] < $level} {
	    set lo $mid
	} else {
	    set hi $mid
	}
    }
    return $hi
}
