# predict.test --
#
#	Tests of zibel::predict (lib/zibel/predict/*.tcl), the pull-up
#	predictor of "Analytical Delay-Time Modeling of BiCMOS Buffers"
#	against ngspice:
#	    phases     each phase on made-up inputs whose answer the test
#	               works out itself: T1 from equation (1) in closed
#	               form; T2 put back into equation (4) and (5) as the
#	               test writes them; T3 against the test's own
#	               Runge-Kutta integration of the node equations (2)
#	               with both transistors on; Q2's turn-on at (1 + f0)
#	               V_D when C_BC2 = C_BE2 (section IV.1)
#	    injection  high injection off when the greatest base current is
#	               below Ik/beta0, on above it, with beta_eff =
#	               sqrt(beta0 Ik / IB) for the mean IB above the limit
#	    inputs     each input off by a factor of 2, and two inputs
#	               swapped, change the delay; a missing input or one
#	               that is not a number is an error naming it
#	    stats      median and worst of unequal errors in both orders
#	    files      the cases and figures files read back; each garbled
#	               is an error naming the file
#	    ngspice    one case run (tests/cases/predict/out holds the
#	               project's npn13G2 table at typ): ngspice's delay
#	               against the test's own crossing on the same run's
#	               samples, V_D and f0 on physical ranges
#	Every file is written under a fresh folder in /tmp.

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel::predict
package require zibel::run

customMatch close {zibeltest::close 1e-9}

namespace eval predictt {
    variable here [file dirname [file normalize [info script]]]
    variable cases [file join $here cases predict]
    variable tmp [file join [zibeltest::tmp] zibel-predict-test-[pid]-[clock microseconds]]
    file delete -force $tmp
    file mkdir $tmp

    # A flat DC curve: the same current at every source-drain voltage.
    proc flat {i vmax} {
	dict create vsd [list 0.0 [expr {$vmax / 2.0}] $vmax] id [list $i $i $i]
    }

    # Made-up inputs (not the paper's figures): a 3.3 V supply, so that
    # b1 never passes VDD below the threshold; Q2's turn-on far above
    # it; Ik so large that high injection stays off.
    proc base {} {
	dict create vdd 3.3 vth 1.0 vd 0.8 f0 0.9 load 200e-15 \
	    cbe1 3e-15 cbc1 2e-15 cbe2 4e-15 cbc2 1e-15 \
	    beta0 120.0 ik 1.0 tauf 5e-12 \
	    mp1 [flat 2e-4 3.3] mp2 [flat 5e-4 3.3]
    }

    # Equation (4) and (5) as this test writes them (ip2 = 0, ib = 0 at
    # T2's start), for C_o the output's capacitance.
    proc eq4 {in t vo1} {
	dict with in {}
	set co [expr {$load + $cbc2 * $cbe2 / ($cbc2 + $cbe2)}]
	set i [lindex [dict get $mp1 id] 0]
	set a [expr {$co + (1 + $beta0) * $cbc1}]
	set b [expr {$tauf * $beta0 * ($co + $cbc1)}]
	list [expr {$vo1 + (1 + $beta0) * $i * $t / $a
	    - $beta0 ** 2 * $co * $tauf * $i / $a ** 2 * (1 - exp(-$a * $t / $b))}] \
	    [expr {$co * $i / $a * (1 - exp(-$a * $t / $b))}]
    }

    # T1 and the output at its end from equation (1).
    proc eq1 {in} {
	dict with in {}
	set ctu [expr {$load + $cbc2 * $cbe2 / ($cbc2 + $cbe2)}]
	set i [lindex [dict get $mp1 id] 0]
	set t1 [expr {($cbe1 + $cbc1 + $cbe1 * $cbc1 / $ctu) / $i * $f0 * $vd}]
	set vo1 [expr {(1 - $f0) * $vd + $cbe1 / $ctu * $f0 * $vd}]
	list $t1 $vo1
    }
}

test predict-1.1 {T1 is equation (1) in closed form} -body {
    set in [predictt::base]
    lassign [predictt::eq1 $in] t1
    set p [zibel::predict phases $in]
    list [dict get $p T1] [dict get $p q1]
} -match close -result [list [expr {[lindex [predictt::eq1 [predictt::base]] 0] * 1e9}] 1]

test predict-1.2 {T2 puts the output at its threshold by equation (4); T3 is 0 below Q2's turn-on} -body {
    set in [predictt::base]
    lassign [predictt::eq1 $in] t1 vo1
    set p [zibel::predict phases $in]
    lassign [predictt::eq4 $in [expr {[dict get $p T2] * 1e-9}] $vo1] v
    list [format %.9f $v] [dict get $p T3] [dict get $p q2] [dict get $p high] \
	[expr {abs([dict get $p total] - [dict get $p T1] - [dict get $p T2]) < 1e-12}]
} -result {1.000000000 0.0 0 0 1}

test predict-1.3 {Q2 turns on at (1 + f0) V_D when C_BC2 = C_BE2 (section IV.1)} -body {
    set in [dict merge [predictt::base] {cbe2 2e-15 cbc2 2e-15}]
    format %.9f [dict get [zibel::predict phases $in] von]
} -result [format %.9f [expr {(1 + 0.9) * 0.8}]]

test predict-1.4 {T3 against the test's own integration of the node equations with both on} -body {
    # Q2 turns on at (1 + f0) V_D = 1.52 V, below the threshold 2 V.
    set in [dict merge [predictt::base] {cbe2 2e-15 cbc2 2e-15 vth 2.0 vdd 5.0}]
    dict set in mp1 [predictt::flat 2e-4 5.0]
    dict set in mp2 [predictt::flat 5e-4 5.0]
    set p [zibel::predict phases $in]
    # The start of T3: T2 ends at von (equation 5 gives the base current).
    lassign [predictt::eq1 $in] t1 vo1
    lassign [predictt::eq4 $in [expr {[dict get $p T2] * 1e-9}] $vo1] von ib0
    dict with in {}
    set i 2e-4
    set cs [expr {$load + $cbc1 + $cbc2}]
    # Runge-Kutta (fourth order) on (V, i1, i2) until V reaches vth.
    set f [list apply {{i cs c1 c2 b tau v i1 i2} {
	set dv [expr {($i + $b * $i1 - $b * $i2) / $cs}]
	list $dv [expr {($i - $i1 - $c1 * $dv) / ($b * $tau)}] \
	    [expr {($c2 * $dv - $i2) / ($b * $tau)}]
    }} $i $cs $cbc1 $cbc2 $beta0 $tauf]
    set h 1e-15
    set t 0.0
    set y [list $von $ib0 0.0]
    while {[lindex $y 0] < $vth} {
	set prev $y
	set k1 [{*}$f {*}$y]
	set k2 [{*}$f {*}[lmap a $y k $k1 {expr {$a + $h / 2 * $k}}]]
	set k3 [{*}$f {*}[lmap a $y k $k2 {expr {$a + $h / 2 * $k}}]]
	set k4 [{*}$f {*}[lmap a $y k $k3 {expr {$a + $h * $k}}]]
	set y [lmap a $y p1 $k1 p2 $k2 p3 $k3 p4 $k4 {
	    expr {$a + $h / 6 * ($p1 + 2 * $p2 + 2 * $p3 + $p4)}}]
	set t [expr {$t + $h}]
    }
    # The crossing interpolated within the last step.
    set v0 [lindex $prev 0]
    set t [expr {$t - $h + $h * ($vth - $v0) / ([lindex $y 0] - $v0)}]
    list [dict get $p q2] [expr {abs([dict get $p T3] * 1e-9 / $t - 1) < 1e-4}] \
	[format %.6g [expr {$t * 1e9}]] [format %.6g [dict get $p T3]]
} -match glob -result {1 1 * *}

test predict-2.1 {high injection stays off while the greatest base current is below Ik/beta0} -body {
    set in [predictt::base]
    lassign [predictt::eq1 $in] t1 vo1
    set low [zibel::predict phases $in]
    lassign [predictt::eq4 $in [expr {[dict get $low T2] * 1e-9}] $vo1] - ibmax
    dict set in ik [expr {1.01 * [dict get $in beta0] * $ibmax}]
    set p [zibel::predict phases $in]
    list [dict get $p high] [dict get $p beta1] [dict get $p T2] == [dict get $low T2]
} -match glob -result {0 120.0 * == *} -cleanup {
    unset -nocomplain low
}

test predict-2.2 {high injection switches on above Ik/beta0 with beta_eff = sqrt(beta0 Ik / IB)} -body {
    set in [predictt::base]
    lassign [predictt::eq1 $in] t1 vo1
    set low [zibel::predict phases $in]
    lassign [predictt::eq4 $in [expr {[dict get $low T2] * 1e-9}] $vo1] - ibmax
    dict set in ik [expr {0.5 * [dict get $in beta0] * $ibmax}]
    set p [zibel::predict phases $in]
    set b [dict get $p beta1]
    # The mean base current above Ik/beta0 over T2, with that beta, by
    # equation (5) sampled finely.
    dict set in beta0 $b
    set limit [expr {[dict get $in ik] / 120.0}]
    set s 0.0
    set n 0
    set t2 [expr {[dict get $p T2] * 1e-9}]
    for {set k 0} {$k <= 4000} {incr k} {
	lassign [predictt::eq4 $in [expr {$t2 * $k / 4000}] $vo1] - ib
	if {$ib > $limit} {
	    set s [expr {$s + $ib}]
	    incr n
	}
    }
    set want [expr {sqrt(120.0 * [dict get $in ik] / ($s / $n))}]
    list [dict get $p high] [expr {$b < 120.0}] [expr {abs($b / $want - 1) < 2e-3}] \
	[expr {[dict get $p T2] > [dict get $low T2]}]
} -result {1 1 1 1} -cleanup {
    unset -nocomplain low
}

test predict-3.1 {each input off by a factor of 2 changes the delay where it counts} -body {
    # At 1 pF, more than beta0 times C_BC1, with high injection on: the
    # gain, Ik and tauf count; at 5 fF the junctions beside the load do.
    set big [dict merge [predictt::base] {ik 2e-3 load 1e-12}]
    set small [dict merge [predictt::base] {load 5e-15}]
    set same {}
    foreach {in keys} [list $big {vd load cbc1 beta0 ik tauf} $small {cbe1 cbc1 cbe2 cbc2}] {
	set ref [dict get [zibel::predict phases $in] total]
	foreach k $keys {
	    set x [dict replace $in $k [expr {2 * [dict get $in $k]}]]
	    if {abs([dict get [zibel::predict phases $x] total] / $ref - 1) < 1e-3} {
		lappend same $k
	    }
	}
    }
    set in $big
    set ref [dict get [zibel::predict phases $in] total]
    set x [dict replace $in f0 [expr {[dict get $in f0] / 2}]]
    if {abs([dict get [zibel::predict phases $x] total] / $ref - 1) < 1e-3} {
	lappend same f0
    }
    set x [dict replace $in mp1 [predictt::flat 4e-4 3.3]]
    if {abs([dict get [zibel::predict phases $x] total] / $ref - 1) < 1e-3} {
	lappend same mp1
    }
    set x [dict replace $in mp2 [predictt::flat 1e-3 3.3]]
    if {abs([dict get [zibel::predict phases $x] variant total]
	    / [dict get [zibel::predict phases $in] variant total] - 1) < 1e-3} {
	lappend same mp2
    }
    return $same
} -result {}

test predict-3.2 {C_BE1 and C_BC1 swapped change the delay (equation 1 alone would not see it)} -body {
    set in [predictt::base]
    set x [dict replace $in cbe1 [dict get $in cbc1] cbc1 [dict get $in cbe1]]
    set a [zibel::predict phases $in]
    set b [zibel::predict phases $x]
    list [format %.9g [dict get $a T1]] [format %.9g [dict get $b T1]] \
	[expr {abs([dict get $b total] / [dict get $a total] - 1) > 0.01}]
} -match glob -result {* * 1} -cleanup {
    unset -nocomplain a b
}

test predict-3.3 {a missing input is an error naming it} -body {
    zibel::predict phases [dict remove [predictt::base] tauf]
} -returnCodes error -errorCode {ZIBEL PREDICT INPUT tauf} -result {predictor input "tauf" is missing}

test predict-3.4 {an input that is not a number is an error naming it} -body {
    zibel::predict phases [dict replace [predictt::base] cbc2 1e-15F]
} -returnCodes error -errorCode {ZIBEL PREDICT INPUT cbc2} -match glob -result {*"cbc2" is "1e-15F", not a number}

test predict-3.5 {a DC curve that is not one is an error naming it} -body {
    zibel::predict phases [dict replace [predictt::base] mp1 {vsd {0 1 0.5} id {1e-4 1e-4 1e-4}}]
} -returnCodes error -errorCode {ZIBEL PREDICT INPUT mp1} -match glob -result {*"mp1"*rising}

test predict-3.6 {f0 above 1 is refused} -body {
    zibel::predict phases [dict replace [predictt::base] f0 1.4]
} -returnCodes error -errorCode {ZIBEL PREDICT INPUT f0} -match glob -result {*at most 1*}

test predict-4.1 {median and worst of unequal errors, in both orders} -body {
    set e {0.05 -0.4 0.2 0.1}
    list [zibel::predict stats $e] [zibel::predict stats [lreverse $e]]
} -result {{n 4 median 0.15000000000000002 worst -0.4 at 1} {n 4 median 0.15000000000000002 worst -0.4 at 2}}

test predict-4.2 {the worst is the greatest magnitude, not the least nor the greatest signed} -body {
    set s [zibel::predict stats {0.3 -0.01 0.25}]
    list [dict get $s worst] [dict get $s median]
} -result {0.3 0.25}

test predict-4.3 {an error that is not a number is refused} -body {
    zibel::predict stats {0.1 -}
} -returnCodes error -errorCode {ZIBEL PREDICT STATS} -match glob -result {*"-"*}

test predict-5.1 {the cases file reads back with its "-" kept} -body {
    set rows [zibel::predict readcases [file join $predictt::cases cases.tsv]]
    list [llength $rows] [dict get [lindex $rows 0] total_ns] [dict get [lindex $rows 0] buffer]
} -result {19 - zibel_bicmos_x1}

test predict-5.2 {a garbled cases file is an error naming the file} -body {
    set ok [zibeltest::slurp [file join $predictt::cases cases.tsv]]
    set res {}
    foreach {what text} [list \
	header [string map {load_pF load_fF} $ok] \
	field [regsub {\t0\.0316\t} $ok "\t0.0316x\t"] \
	short [regsub {\tcase001\.sp\n} $ok "\n"]] {
	set f [file join $predictt::tmp cases-$what.tsv]
	zibeltest::put $f $text
	lassign [zibeltest::failure {zibel::predict readcases $f}] code msg
	lappend res [expr {$code eq [list ZIBEL PREDICT FILE $f] && [string first $f $msg] >= 0}]
    }
    return $res
} -result {1 1 1}

test predict-5.3 {the figures file reads back; garbled it is an error naming the file} -body {
    set good [file join $predictt::cases figures.dict]
    set d [zibel::predict readfigures $good]
    set ok [zibeltest::slurp $good]
    set res [list [dict get $d cases] [dict get $d paper total n]]
    foreach {what text} [list \
	notdict "paper \{total\n" \
	lacks [regsub -line {^q2 .*$} $ok {}] \
	worst [regsub {worst [-0-9.e]+} $ok {worst big}]] {
	set f [file join $predictt::tmp figures-$what.dict]
	zibeltest::put $f $text
	lassign [zibeltest::failure {zibel::predict readfigures $f}] code msg
	lappend res [expr {$code eq [list ZIBEL PREDICT FILE $f] && [string first $f $msg] >= 0}]
    }
    return $res
} -result {19 17 1 1 1}

test predict-6.1 {one case in ngspice: its delay against the test's own crossing on the same samples} -body {
    set c [zibeltest::corner typ [file join $predictt::cases out]]
    dict set c dir [file join $predictt::tmp typ]
    set v [zibel::predict::Variant zibel_bicmos_x1 own {}]
    set jobs [list [zibel::predict::PmosJob pmos $v $c] \
	[zibel::predict::EdgeJob ref $v $c 0.05 0.3] \
	[zibel::predict::EdgeJob one $v $c 0.05 0.1]]
    set res [zibel::run batch $jobs -dir [file join $predictt::tmp runs] -label test -progress 0]
    set m [zibel::predict::Vd ref [dict get $res ref]]
    set in [zibel::predict::Gather $c $v [zibel::predict::Curves [dict get $res pmos]] \
	[dict get $m vd] [dict get $m f0]]
    set row [zibel::predict::Row one [dict create corner typ buffer zibel_bicmos_x1 size own \
	changes {} load 0.1 slew 0.05] $in [dict get $res one]]
    # The test's own: the input's threshold from the ramp (rail to rail
    # in 0.05 / 0.6 ns, threshold halfway), the output's on the samples.
    set r [dict get $res one]
    set tin [expr {0.05 / 0.6 * 0.5}]
    set ts [dict get $r t]
    set vs [dict get $r v]
    for {set k 1} {[lindex $vs $k] < 0.6} {incr k} {}
    set a [lindex $vs $k-1]
    set t50 [expr {[lindex $ts $k-1] + ([lindex $ts $k] - [lindex $ts $k-1]) * (0.6 - $a)
	/ ([lindex $vs $k] - $a)}]
    set own [expr {$t50 * 1e9 - $tin}]
    set sim [dict get $row sim total]
    list [expr {abs($sim / $own - 1) < 0.01}] \
	[expr {[dict get $m vd] > 0.6 && [dict get $m vd] < 1.0}] \
	[expr {[dict get $m f0] > 0.9 && [dict get $m f0] <= 1}] \
	[expr {[dict get $row pred total] > 0}] [format %.4g $sim] [format %.4g $own]
} -match glob -result {1 1 1 1 * *}

file delete -force $predictt::tmp
cleanupTests
