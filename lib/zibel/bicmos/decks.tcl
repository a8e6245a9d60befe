# decks.tcl --
#
#	The decks of a run of zibel::bicmos, rendered from
#	templates/bicmos_static.sp.tmpl (a buffer at rest),
#	templates/bicmos_edge.sp.tmpl (a buffer's two edges at one load) and
#	templates/bicmos_drive.sp.tmpl (a kit driver's two edges at one
#	load); the last two share their circuit and stimulus
#	(templates/fragments/bicmos_bench.sp.tmpl).  The supply, threshold
#	voltages and ramp are those of zibel::stim.  (Part of package
#	zibel::bicmos.)
#
#	Data representation: a stim dict is the result of zibel::stim edge
#	(VDD VLO VHI VTHIN VTHOUT in V, RAMP in ns).

package require zibel::deck
package require zibel::cell
package require zibel::netlist

namespace eval zibel::bicmos {
    # The time window of an edge: the input ramp, then this settling time
    # (ns) plus so much per unit of electrical effort; the largest step
    # is the smaller of a fraction of the ramp and of the window.
    variable settle {base 1.0 perH 0.04 rampSteps 40 windowSteps 400}
}

# zibel::bicmos::Common --
#	Placeholder values that the decks of one cell share.
# Arguments: sub, in, out (pins), corner, title.
# Result: dict TITLE MODELS SUBCKT INNODE OUTNODE INST.
proc zibel::bicmos::Common {sub in out corner title} {
    set conn [zibel::cell::connections $sub]
    dict create TITLE $title MODELS [zibel::deck models $corner] \
	SUBCKT [zibel::netlist::text $sub] \
	INNODE [dict get $conn $in] OUTNODE [dict get $conn $out] \
	INST [zibel::deck instance x1 $sub $conn]
}

# zibel::bicmos::Window --
#	The times of a deck of both edges at one load.
# Arguments: stim (its RAMP, ns); cl (pF); cin, the cell's input pin
#	capacitance (pF).
# Result: dict T1 T2 T3 T4 TEND TLAST TMAX (s, formatted for a deck)
#	and ramp (s).
proc zibel::bicmos::Window {stim cl cin} {
    variable settle
    set ramp [dict get $stim RAMP]
    set half [expr {$ramp + [dict get $settle base] + [dict get $settle perH] * $cl / $cin}]
    set t1 0.1
    set out [dict create T1 $t1 T2 [expr {$t1 + $ramp}] T3 [expr {$t1 + $half}] \
	T4 [expr {$t1 + $half + $ramp}] TEND [expr {$t1 + 2 * $half}] \
	TLAST [expr {$t1 + 2 * $half - $half / 100}] \
	TMAX [expr {min($ramp / [dict get $settle rampSteps], $half / [dict get $settle windowSteps])}]]
    set out [dict map {k v} $out {format %.6ge-9 $v}]
    dict set out ramp [expr {$ramp * 1e-9}]
    return $out
}

# zibel::bicmos::Transient --
#	Placeholder values of a deck of both edges at one load.
# Arguments: sub, in, out; corner; stim; slew (ns); cl (pF); w, the
#	window (of Window).
# Result: dict of the placeholders of
#	templates/fragments/bicmos_bench.sp.tmpl and the thresholds.
proc zibel::bicmos::Transient {sub in out corner stim slew cl w} {
    set v [Common $sub $in $out $corner "[dict get $sub name] at [dict get $corner name],\
	load $cl pF, input transition $slew ns"]
    set v [dict merge $v [dict remove $stim RAMP] [dict remove $w ramp]]
    dict set v CLOAD [format %.6ge-12 $cl]
    return $v
}

# zibel::bicmos::EdgeJob --
#	The deck of a buffer's two edges at one load (bicmos_edge).
# Arguments: name, the job's name; sub, a buffer's subckt (possibly
#	resized); in, out; corner; stim; slew (ns); cl (pF); cin (pF).
# Result: a job dict (zibel::run) with the keys cl (pF) and window.
proc zibel::bicmos::EdgeJob {name sub in out corner stim slew cl cin} {
    variable reject
    set dev [devices $sub $out]
    set w [Window $stim $cl $cin]
    set v [Transient $sub $in $out $corner $stim $slew $cl $w]
    dict set v Q1 [dict get $dev q1]
    dict set v Q2 [dict get $dev q2]
    dict set v B1 [dict get $dev b1]
    dict set v B2 [dict get $dev b2]
    set expect {d_up d_down s_up s_down t50_up t50_down v0 v1 v2 ic1pk_up t10_up
	ic2pk_up ic2pk_down vbe2pk_up vbe2pk_down}
    foreach e {up down} {
	foreach k {t v ic1 ie1 vbe1 ic2} {
	    lappend expect ${e}_${k}_*
	}
    }
    dict create name $name deck [zibel::deck render bicmos_edge $v] expect $expect \
	reject $reject cl $cl window $w
}

# zibel::bicmos::DriveJob --
#	The deck of a kit driver's two edges at one load (bicmos_drive).
# Arguments: as EdgeJob.
# Result: as EdgeJob.
proc zibel::bicmos::DriveJob {name sub in out corner stim slew cl cin} {
    variable reject
    set w [Window $stim $cl $cin]
    set v [Transient $sub $in $out $corner $stim $slew $cl $w]
    dict create name $name deck [zibel::deck render bicmos_drive $v] \
	expect {d1 d2 s1 s2 v0 v1 v2} reject $reject cl $cl window $w
}

# zibel::bicmos::StaticJob --
#	The operating-point deck of a buffer with its input high or low.
# Arguments: name; sub, in, out; corner; stim (its VDD); state, hi or
#	lo; cl (pF).
# Result: a job dict (zibel::run) with the key devices (of Devices).
proc zibel::bicmos::StaticJob {name sub in out corner stim state cl} {
    variable reject
    set dev [devices $sub $out]
    set vdd [dict get $stim VDD]
    set v [Common $sub $in $out $corner "[dict get $sub name] at [dict get $corner name],\
	input [expr {$state eq "hi" ? "high" : "low"}]"]
    dict set v VDD $vdd
    dict set v VIN [expr {$state eq "hi" ? $vdd : 0}]
    dict set v CLOAD [format %.6ge-12 $cl]
    dict set v B1 [dict get $dev b1]
    dict set v B2 [dict get $dev b2]
    dict set v MOSDEVS [join [lmap m [dict get $dev mos] {lindex $m 1}] " "]
    dict set v BJTDEVS [join [lmap q [dict get $dev bjt] {lindex $q 1}] " "]
    dict create name $name deck [zibel::deck render bicmos_static $v] \
	expect {vy vb1 vb2 vbe1 vbe2 idd ids_* ic_* ib_*} reject $reject devices $dev
}

# zibel::bicmos::Jobs --
#	Every deck of a run.
# Arguments: cells (of Cells), corner, stim, slew (ns), loads (pF).
# Result: dict jobs (list of job dicts), static (cell -> hi|lo -> job),
#	ref (cell -> job), load (cell -> list of jobs, one a load), size
#	(list of jobs, each with a key sizes: dict share mn2 nx changes).
proc zibel::bicmos::Jobs {cells corner stim slew loads} {
    variable sizing
    set jobs {}
    set map {}
    foreach cell [cells] {
	set c [dict get $cells $cell]
	set cl [reference $cell]
	foreach state {hi lo} {
	    set j [StaticJob bicmos_static_${cell}_$state [dict get $c sub] [dict get $c in] \
		[dict get $c out] $corner $stim $state $cl]
	    lappend jobs $j
	    dict set map static $cell $state $j
	}
	set j [EdgeJob bicmos_ref_$cell [dict get $c sub] [dict get $c in] [dict get $c out] \
	    $corner $stim $slew $cl [Cin $cells $cell]]
	lappend jobs $j
	dict set map ref $cell $j
    }
    foreach cell [concat [cells] [drivers]] {
	set c [dict get $cells $cell]
	set k 0
	set list {}
	foreach cl $loads {
	    set jn bicmos_load_${cell}_c$k
	    set args [list $jn [dict get $c sub] [dict get $c in] [dict get $c out] \
		$corner $stim $slew $cl [Cin $cells $cell]]
	    if {[dict get $c kind] eq "buffer"} {
		set j [EdgeJob {*}$args]
	    } else {
		set j [DriveJob {*}$args]
	    }
	    lappend jobs $j
	    lappend list $j
	    incr k
	}
	dict set map load $cell $list
    }
    set x1 [lindex [cells] 0]
    set c [dict get $cells $x1]
    foreach share [dict get $sizing share] {
	foreach mn2 [dict get $sizing mn2] {
	    foreach nx [dict get $sizing nx] {
		set sub [resize [dict get $c sub] [sizes $share $mn2 $nx]]
		set jn [format "bicmos_size_p%03d_n%04d_x%d" [expr {round($share * 100)}] \
		    [expr {round($mn2 * 1000)}] $nx]
		set j [EdgeJob $jn $sub [dict get $c in] [dict get $c out] $corner $stim $slew \
		    [reference $x1] [Cin $cells $x1]]
		dict set j sizes [dict create share $share mn2 $mn2 nx $nx \
		    changes [sizes $share $mn2 $nx]]
		lappend jobs $j
		dict lappend map size $j
	    }
	}
    }
    dict set map jobs $jobs
    return $map
}
