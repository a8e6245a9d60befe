# bicmos.tcl --
#
#	The project's two inverting BiCMOS buffers (Zibel specification,
#	section 3.2; cells/zibel_bicmos_x1.spice and _x4.spice) measured at a
#	corner, and the question the specification asks: does the npn13G2 buy
#	anything in a digital driver?  Every figure comes from this package's
#	own ngspice runs (zibel::run batch) of these decks:
#	    bicmos_static  operating point with the input high and with it
#	                   low: output, bases, Vbe of Q1 and Q2, each device's
#	                   current and the supply current
#	    bicmos_edge    a buffer at one load: input high, a falling ramp
#	                   (the pull-up, Q1), the output settles, a rising ramp
#	                   (the pull-down, Q2); delays, output transitions,
#	                   the peaks of Q1 and Q2, and the samples of each edge
#	                   from which V_D and the charge shares are worked out
#	                   here
#	    bicmos_drive   a kit driver (sg13g2_inv_4, sg13g2_buf_8,
#	                   sg13g2_buf_16) at one load under the same stimulus
#	and the input pin capacitance by the project's own definition
#	(zibel::char pincap on the logic of zibel::cell logic).  The input is a
#	linear ramp whose time between the kit header's slew thresholds is the
#	input transition of the timed paths (section 4.6, 0.05 ns).
#	    V_D, f0   V_D is Q1's base-emitter voltage v(b1) - v(out) when its
#	              collector current [ic] first reaches a tenth of its peak
#	              in the pull-up at the buffer's reference load (x1 0.3 pF,
#	              x4 1.2 pF: the variable "reference"); f0 = 1 - V_BE1(0) /
#	              V_D with V_BE1(0) Q1's base-emitter voltage at the
#	              operating point with the input high
#	    sizing    x1 with its widths and Nx rewritten (resize): total input
#	              gate width held, the PMOS width split between MP1 and MP2
#	              by the MP1 share, the NMOS width between MN1, MN2 and MN4,
#	              Nx of both npn13G2; rise and fall delay at x1's reference
#	              load
#	    drive     delay and output transition of both output edges against
#	              load, geometric from 1 fF to 1 pF, for the buffers and the
#	              kit's drivers; electrical effort h = load / input pin
#	              capacitance; the loads (and efforts) where a buffer's
#	              delay crosses that of sg13g2_buf_16 or sg13g2_inv_4
#	              (crossings), interpolated in log load
#	    charge    the share of the load's charge that Q1 and Q2 carry in
#	              each edge, from the start of the input ramp to the
#	              output's threshold crossing (charge)
#
#	Data representation: times in s and capacitances in F inside the
#	decks and their results; the figures dict that run returns (and
#	writes to OUT/CORNER/bicmos/figures.dict) holds ns, pF, V, A and
#	plain fractions, each key named with its unit where it has one (see
#	run).  A waveform is a dict of equally long lists, "t" not falling.  A
#	changes dict of resize maps an instance name to {w W ng NG} (MOS: W
#	in um) or {Nx N} (npn13G2).  A crossing is a dict {at X sense S}:
#	at X the difference a - b changes sign; sense "gain" when a is the
#	smaller above X (the buffer starts to beat the other), "loss" when it
#	is the larger above X.

package require zibel::spec
package require zibel::kit
package require zibel::deck
package require zibel::netlist
package require zibel::run
package require zibel::cell
package require zibel::liberty
package require zibel::char
package require zibel::hbt
package require zibel::file
package require zibel::plot

namespace eval zibel::bicmos {
    namespace export run cells drivers cell reference loads sizes resize \
	crossings faster resample charge vd f0
    namespace ensemble create

    # The buffers and their reference loads (pF): V_D, the sizing sweep
    # and the x1/x4 comparison are made at these.
    variable reference {zibel_bicmos_x1 0.3 zibel_bicmos_x4 1.2}
    # The kit's drivers the buffers are compared with, and those whose
    # crossings with each buffer are reported.
    variable drivers {sg13g2_inv_4 sg13g2_buf_8 sg13g2_buf_16}
    variable rivals {sg13g2_buf_16 sg13g2_inv_4}
    # The load sweep (pF): geometric, five a decade.
    variable sweep {min 0.001 max 1.0 points 16}
    # The sizing sweep of x1 (widths in um): the totals held (those of
    # sg13g2_inv_4), MN1's width, the widest finger, the values swept and
    # the row the cell file chose.
    variable sizing {
	pmos 4.48 nmos 2.96 mn1 0.30 finger 1.2
	share {0.15 0.2 0.25 0.33 0.5}
	mn2 {0.3 0.5 1.0}
	nx {1 2}
	chosen {share 0.25 mn2 0.3 nx 1}
    }
    # The time window of an edge: the input ramp, then this settling time
    # (ns) plus so much per unit of electrical effort; the largest step
    # is the smaller of a fraction of the ramp and of the window.
    variable settle {base 1.0 perH 0.04 rampSteps 40 windowSteps 400}
    # A level is at its rail within this share of the supply.
    variable railShare 0.05
    # What makes an ngspice run of these decks a failed run although it
    # exits 0: the npn13G2's pitfalls, as zibel::hbt rejects them.
    variable reject [zibel::hbt rejects]
    # The project's folder, for the report's file names.
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # The pictures: name, x column, rise and fall columns, axis labels.
    variable pictures {
	delay_load      {x 1 rise 3 fall 4 xlabel "load (pF)" ylabel "delay (ns)"
			 what "delay against load"}
	transition_load {x 1 rise 5 fall 6 xlabel "load (pF)" ylabel "output transition (ns)"
			 what "output transition against load"}
	delay_h         {x 2 rise 3 fall 4 xlabel "electrical effort h = load / input pin capacitance"
			 ylabel "delay (ns)" what "delay against electrical effort"}
    }
}

# zibel::bicmos::cells --
# Result: the project's BiCMOS buffers, in order of size.
proc zibel::bicmos::cells {} {
    variable reference
    dict keys $reference
}

# zibel::bicmos::drivers --
# Result: the kit's drivers they are compared with.
proc zibel::bicmos::drivers {} {
    variable drivers
    return $drivers
}

# zibel::bicmos::reference --
#	The reference load of a buffer.
# Arguments: cell.
# Result: load in pF.
# Errors: ZIBEL BICMOS CELL for a cell that is not one of the buffers.
proc zibel::bicmos::reference {cell} {
    variable reference
    if {![dict exists $reference $cell]} {
	return -code error -errorcode [list ZIBEL BICMOS CELL $cell] \
	    "\"$cell\" is not one of the BiCMOS buffers ([join [cells] {, }])"
    }
    dict get $reference $cell
}

# zibel::bicmos::cell --
#	The netlist of one of the cells this package measures.
# Arguments: cell, a buffer or one of the kit's drivers.
# Result: dict kind (buffer or driver) sub (a subckt dict of
#	zibel::netlist) in out (pin names).
# Errors: ZIBEL BICMOS CELL for any other cell; ZIBEL NETLIST from the
#	reader.
proc zibel::bicmos::cell {cell} {
    variable drivers
    if {$cell in [cells]} {
	set kind buffer
    } elseif {$cell in $drivers} {
	set kind driver
    } else {
	return -code error -errorcode [list ZIBEL BICMOS CELL $cell] \
	    "unknown cell \"$cell\": zibel::bicmos measures the buffers\
	    [join [cells] {, }] and the kit's drivers [join $drivers {, }]"
    }
    set sub [zibel::cell netlist $cell plain {}]
    set pins [zibel::netlist pins $sub]
    if {[llength [dict get $pins inputs]] != 1 || [llength [dict get $pins outputs]] != 1} {
	return -code error -errorcode [list ZIBEL BICMOS CELL $cell] \
	    "$cell ([dict get $sub file]) has inputs [dict get $pins inputs] and\
	    outputs [dict get $pins outputs]: one of each is due"
    }
    dict create kind $kind sub $sub in [dict get $pins inputs] out [dict get $pins outputs]
}

# zibel::bicmos::Corner --
#	A corner of the specification's table.
# Errors: ZIBEL CORNER naming it when the table does not have it.
proc zibel::bicmos::Corner {name} {
    zibel::spec corner $name
}

# zibel::bicmos::loads --
#	Loads evenly spaced in log.
# Arguments: min, max (pF, 0 < min < max); n, how many (2 or more).
# Result: list of n loads from min to max.
# Errors: ZIBEL BICMOS LOADS when min is not below max, either is not a
#	positive number, or n is less than 2.
proc zibel::bicmos::loads {min max n} {
    if {![zibel::run number $min] || ![zibel::run number $max] || $min <= 0 || $max <= 0} {
	return -code error -errorcode {ZIBEL BICMOS LOADS} \
	    "loads from \"$min\" to \"$max\": both must be positive numbers"
    }
    if {$min >= $max} {
	return -code error -errorcode {ZIBEL BICMOS LOADS} \
	    "loads from $min to $max: the least must be below the greatest\
	    (are they swapped?)"
    }
    if {![string is integer -strict $n] || $n < 2} {
	return -code error -errorcode {ZIBEL BICMOS LOADS} \
	    "loads from $min to $max: \"$n\" points; 2 or more are due"
    }
    set out {}
    for {set i 0} {$i < $n} {incr i} {
	lappend out [format %.6g [expr {$min * ($max / $min) ** (double($i) / ($n - 1))}]]
    }
    return $out
}

# zibel::bicmos::Fingers --
#	The finger count of a width: no finger wider than the sizing's
#	widest.
proc zibel::bicmos::Fingers {w} {
    variable sizing
    expr {max(1, int(ceil($w / [dict get $sizing finger] - 1e-9)))}
}

# zibel::bicmos::sizes --
#	The changes of one row of the sizing sweep, for resize.
# Arguments: share, MP1's share of the PMOS width; mn2, MN2's width (um);
#	nx, the emitter multiplier of both npn13G2.
# Result: a changes dict (XMP1 XMP2 XMN1 XMN2 XMN4 XQ1 XQ2).
# Errors: ZIBEL BICMOS SIZE when the share is not between 0 and 1 or
#	MN2 leaves MN4 no width.
proc zibel::bicmos::sizes {share mn2 nx} {
    variable sizing
    set pmos [dict get $sizing pmos]
    set nmos [dict get $sizing nmos]
    set mn1 [dict get $sizing mn1]
    if {![zibel::run number $share] || $share <= 0 || $share >= 1} {
	return -code error -errorcode {ZIBEL BICMOS SIZE} \
	    "MP1 share \"$share\" is not between 0 and 1"
    }
    set mn4 [expr {$nmos - $mn1 - $mn2}]
    if {![zibel::run number $mn2] || $mn2 <= 0 || $mn4 <= 0} {
	return -code error -errorcode {ZIBEL BICMOS SIZE} \
	    "MN2 width \"$mn2\" um leaves MN4 no width of the $nmos um of NMOS"
    }
    set mp1 [expr {$share * $pmos}]
    set mp2 [expr {$pmos - $mp1}]
    set out {}
    foreach {inst w} [list XMP1 $mp1 XMP2 $mp2 XMN1 $mn1 XMN2 $mn2 XMN4 $mn4] {
	set w [format %.6g $w]
	dict set out $inst [dict create w $w ng [Fingers $w]]
    }
    dict set out XQ1 [dict create Nx $nx]
    dict set out XQ2 [dict create Nx $nx]
    return $out
}

# zibel::bicmos::resize --
#	A subckt with some devices' widths, finger counts or emitter
#	multipliers rewritten.
# Arguments: sub, a subckt dict of zibel::netlist; changes, dict instance
#	-> {w W ng NG} for a MOS (either key or both; W in um, NG a whole
#	number) or {Nx N} for an npn13G2 (N a whole number from 1 to 10).
# Result: the new subckt dict (its lines rewritten, the bjt list's Nx
#	with them; a parameter that the line lacks is added).
# Errors: ZIBEL BICMOS INSTANCE naming the cell and the instance when the
#	subckt does not hold it, when a key does not belong to its kind of
#	device, or when a value is not one the device takes.
proc zibel::bicmos::resize {sub changes} {
    set cell [dict get $sub name]
    set lines [dict get $sub lines]
    set mosNames [lmap m [dict get $sub mos] {string tolower [lindex $m 0]}]
    set bjtNames [lmap q [dict get $sub bjt] {string tolower [lindex $q 0]}]
    set bjt [dict get $sub bjt]
    dict for {inst change} $changes {
	set key [string tolower $inst]
	set where "instance $inst of $cell ([dict get $sub file])"
	if {$key in $mosNames} {
	    set known {w ng}
	} elseif {$key in $bjtNames} {
	    set known {Nx}
	} else {
	    return -code error -errorcode [list ZIBEL BICMOS INSTANCE $cell $inst] \
		"$cell ([dict get $sub file]) holds no instance $inst: it holds\
		[join [concat [lmap m [dict get $sub mos] {lindex $m 0}] \
		[lmap q [dict get $sub bjt] {lindex $q 0}]] {, }]"
	}
	if {[llength $change] % 2 || ![llength $change]} {
	    return -code error -errorcode [list ZIBEL BICMOS INSTANCE $cell $inst] \
		"$where: the change \"$change\" is not a dict of [join $known { or }]"
	}
	set k [lsearch -exact [lmap l $lines {string tolower [lindex [split $l " "] 0]}] $key]
	set words [split [lindex $lines $k] " "]
	dict for {p v} $change {
	    if {$p ni $known} {
		return -code error -errorcode [list ZIBEL BICMOS INSTANCE $cell $inst] \
		    "$where: \"$p\" is not a parameter to rewrite on it (it takes\
		    [join $known { and }])"
	    }
	    switch -- $p {
		w {
		    if {![zibel::run number $v] || $v <= 0} {
			return -code error -errorcode [list ZIBEL BICMOS INSTANCE $cell $inst] \
			    "$where: width \"$v\" um is not a positive number"
		    }
		    set text w=[format %.6g $v]u
		}
		ng {
		    if {![string is integer -strict $v] || $v < 1} {
			return -code error -errorcode [list ZIBEL BICMOS INSTANCE $cell $inst] \
			    "$where: finger count \"$v\" is not a whole number of 1 or more"
		    }
		    set text ng=[expr {int($v)}]
		}
		Nx {
		    if {![regexp {^([1-9]|10)$} $v]} {
			return -code error -errorcode [list ZIBEL BICMOS INSTANCE $cell $inst] \
			    "$where: Nx \"$v\" is not a whole number from 1 to 10,\
			    the npn13G2 model's range"
		    }
		    set text Nx=$v
		    set b [lsearch -exact $bjtNames $key]
		    lset bjt $b end $v
		}
	    }
	    set at [lsearch -nocase -glob $words $p=*]
	    if {$at < 0} {
		lappend words $text
	    } else {
		lset words $at $text
	    }
	}
	lset lines $k [join $words " "]
    }
    dict set sub lines $lines
    dict set sub bjt $bjt
    return $sub
}

# zibel::bicmos::Devices --
#	The devices of a buffer as ngspice names them in an instance x1 of
#	it, and its two npn13G2 told apart by their connections: Q1 with its
#	collector on VDD and its emitter on the output, Q2 with its
#	collector on the output and its emitter on VSS.
# Arguments: sub, a buffer's subckt; out, its output pin.
# Result: dict mos (list of {inst name}), bjt (list of {inst name}), q1,
#	q2 (ngspice names), b1, b2 (deck nodes of their bases), nx1, nx2
#	(their emitter multipliers).
# Errors: ZIBEL BICMOS CELL when Q1 or Q2 is not there.
proc zibel::bicmos::Devices {sub out} {
    set mos {}
    foreach m [dict get $sub mos] {
	lassign $m inst d g s b model
	lappend mos [list $inst n.x1.[string tolower $inst].n[string tolower $model]]
    }
    set bjt {}
    set q1 {}
    set q2 {}
    foreach q [dict get $sub bjt] {
	lassign $q inst c b e s model
	set name q.x1.[string tolower $inst].q[string tolower $model]
	lappend bjt [list $inst $name]
	set node [expr {$b in [dict get $sub ports] ? [string tolower $b] : "x1.[string tolower $b]"}]
	if {$c eq "VDD" && $e eq $out} {
	    set q1 [list $name $node [lindex $q end]]
	} elseif {$c eq $out && $e eq "VSS"} {
	    set q2 [list $name $node [lindex $q end]]
	}
    }
    if {$q1 eq {} || $q2 eq {}} {
	return -code error -errorcode [list ZIBEL BICMOS CELL [dict get $sub name]] \
	    "[dict get $sub name] ([dict get $sub file]) lacks Q1 (npn13G2 from VDD\
	    to $out) or Q2 (npn13G2 from $out to VSS)"
    }
    dict create mos $mos bjt $bjt q1 [lindex $q1 0] b1 [lindex $q1 1] nx1 [lindex $q1 2] \
	q2 [lindex $q2 0] b2 [lindex $q2 1] nx2 [lindex $q2 2]
}

# zibel::bicmos::Common --
#	Placeholder values that the decks of one cell share.
# Arguments: sub, in, out (pins), corner, title.
proc zibel::bicmos::Common {sub in out corner title} {
    set conn [zibel::cell::connections $sub]
    dict create TITLE $title MODELS [zibel::deck models $corner] \
	SUBCKT [zibel::netlist::text $sub] VDD [dict get $corner vdd] \
	INNODE [dict get $conn $in] OUTNODE [dict get $conn $out] \
	INST [zibel::deck instance x1 $sub $conn]
}

# zibel::bicmos::Window --
#	The times of a deck of both edges at one load.
# Arguments: th, the thresholds (zibel::char thresholds); slew, the
#	input transition (ns); cl (pF); cin, the cell's input pin
#	capacitance (pF).
# Result: dict T1 T2 T3 T4 TEND TLAST TMAX (s, formatted for a deck)
#	and ramp (s).
proc zibel::bicmos::Window {th slew cl cin} {
    variable settle
    set ramp [expr {$slew / ([dict get $th hi] - [dict get $th lo])}]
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

# zibel::bicmos::Levels --
#	Placeholder values of the thresholds.
proc zibel::bicmos::Levels {th vdd} {
    dict create VTHIN [expr {$vdd * [dict get $th in]}] \
	VTHOUT [expr {$vdd * [dict get $th out]}] \
	VLO [expr {$vdd * [dict get $th lo]}] VHI [expr {$vdd * [dict get $th hi]}]
}

# zibel::bicmos::EdgeJob --
#	The deck of a buffer's two edges at one load (bicmos_edge).
# Arguments: name, the job's name; sub, a buffer's subckt (possibly
#	resized); in, out; corner; th; slew (ns); cl (pF); cin (pF).
# Result: a job dict (zibel::run) with the keys cl (pF) and window.
proc zibel::bicmos::EdgeJob {name sub in out corner th slew cl cin} {
    variable reject
    set dev [Devices $sub $out]
    set w [Window $th $slew $cl $cin]
    set v [Common $sub $in $out $corner "[dict get $sub name] at [dict get $corner name],\
	load $cl pF, input transition $slew ns"]
    set v [dict merge $v [Levels $th [dict get $corner vdd]] [dict remove $w ramp]]
    dict set v CLOAD [format %.6ge-12 $cl]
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
proc zibel::bicmos::DriveJob {name sub in out corner th slew cl cin} {
    variable reject
    set w [Window $th $slew $cl $cin]
    set v [Common $sub $in $out $corner "[dict get $sub name] at [dict get $corner name],\
	load $cl pF, input transition $slew ns"]
    set v [dict merge $v [Levels $th [dict get $corner vdd]] [dict remove $w ramp]]
    dict set v CLOAD [format %.6ge-12 $cl]
    dict create name $name deck [zibel::deck render bicmos_drive $v] \
	expect {d1 d2 s1 s2 v0 v1 v2} reject $reject cl $cl window $w
}

# zibel::bicmos::StaticJob --
#	The operating-point deck of a buffer with its input high or low.
# Arguments: name; sub, in, out; corner; state, hi or lo; cl (pF).
proc zibel::bicmos::StaticJob {name sub in out corner state cl} {
    variable reject
    set dev [Devices $sub $out]
    set vdd [dict get $corner vdd]
    set v [Common $sub $in $out $corner "[dict get $sub name] at [dict get $corner name],\
	input [expr {$state eq "hi" ? "high" : "low"}]"]
    dict set v VIN [expr {$state eq "hi" ? $vdd : 0}]
    dict set v CLOAD [format %.6ge-12 $cl]
    dict set v B1 [dict get $dev b1]
    dict set v B2 [dict get $dev b2]
    dict set v MOSDEVS [join [lmap m [dict get $dev mos] {lindex $m 1}] " "]
    dict set v BJTDEVS [join [lmap q [dict get $dev bjt] {lindex $q 1}] " "]
    dict create name $name deck [zibel::deck render bicmos_static $v] \
	expect {vy vb1 vb2 vbe1 vbe2 idd ids_* ic_* ib_*} reject $reject devices $dev
}

# zibel::bicmos::Rail --
#	Fails a level that is not at the rail due.
# Arguments: job (its name), what, x (V), want (V), vdd.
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

# zibel::bicmos::Check --
#	Fails a list that is not of finite numbers, or two lists of
#	unequal length.
proc zibel::bicmos::Check {code what args} {
    set n -1
    foreach l $args {
	foreach x $l {
	    if {![zibel::run number $x]} {
		return -code error -errorcode $code "$what: \"$x\" is not a finite number"
	    }
	}
	if {$n >= 0 && [llength $l] != $n} {
	    return -code error -errorcode $code "$what: lists of unequal length"
	}
	set n [llength $l]
    }
}

# zibel::bicmos::Ascending --
#	Fails a list that does not rise strictly (or, with strict 0, that
#	falls anywhere).
proc zibel::bicmos::Ascending {code what xs {strict 1}} {
    for {set i 1} {$i < [llength $xs]} {incr i} {
	set a [lindex $xs $i-1]
	set b [lindex $xs $i]
	if {$strict ? $b <= $a : $b < $a} {
	    return -code error -errorcode $code \
		"$what: $a is followed by $b; they must rise from the least to the\
		greatest (are the ends swapped?)"
	}
    }
}

# zibel::bicmos::crossings --
#	Where the difference of two curves on one axis changes sign,
#	interpolated linearly in ln x between the points around the change.
#	A point where the difference is exactly 0 between points of
#	opposite sign is a crossing there; several such points in a row
#	give the middle of their run (in ln x); a difference that touches
#	0 and keeps its sign is no crossing.
# Arguments: xs, the axis (loads or efforts: positive, rising); a, b,
#	the two curves (e.g. a buffer's delays and another cell's).
# Result: list of crossings {at X sense gain|loss}, in order: "gain"
#	where a becomes the smaller (faster) above X, "loss" where it
#	becomes the larger.
# Errors: ZIBEL BICMOS CROSS for lists of unequal length or fewer than 2
#	points, a value that is not a finite number, an x that is not
#	positive, or xs not rising.
proc zibel::bicmos::crossings {xs a b} {
    set code {ZIBEL BICMOS CROSS}
    Check $code "crossings" $xs $a $b
    if {[llength $xs] < 2} {
	return -code error -errorcode $code "crossings: 2 points or more are due"
    }
    foreach x $xs {
	if {$x <= 0} {
	    return -code error -errorcode $code "crossings: x = $x is not positive"
	}
    }
    Ascending $code "crossings" $xs
    set d [lmap p $a q $b {expr {$p - $q}}]
    set out {}
    set last -1
    for {set i 0} {$i < [llength $d]} {incr i} {
	set di [lindex $d $i]
	if {$di == 0} {
	    continue
	}
	if {$last >= 0 && ($di > 0) != ([lindex $d $last] > 0)} {
	    set dl [lindex $d $last]
	    set ul [expr {log([lindex $xs $last])}]
	    set ui [expr {log([lindex $xs $i])}]
	    if {$i == $last + 1} {
		set u [expr {$ul + ($ui - $ul) * $dl / ($dl - $di)}]
	    } else {
		# A run of exact zeros between: its middle.
		set u [expr {(log([lindex $xs $last+1]) + log([lindex $xs $i-1])) / 2}]
	    }
	    lappend out [dict create at [expr {exp($u)}] sense [expr {$di < 0 ? "gain" : "loss"}]]
	}
	set last $i
    }
    return $out
}

# zibel::bicmos::faster --
#	Where one curve lies below another.
# Arguments: xs, a, b, as crossings.
# Result: list of intervals {from to} (in x) where a < b, from the ends
#	of xs and the crossings; empty when a is never below b.
proc zibel::bicmos::faster {xs a b} {
    set cs [crossings $xs $a $b]
    set d [lmap p $a q $b {expr {$p - $q}}]
    # The sign before the first crossing: that of the first non-zero
    # difference.
    set below 0
    foreach di $d {
	if {$di != 0} {
	    set below [expr {$di < 0}]
	    break
	}
    }
    set out {}
    set from [expr {$below ? [lindex $xs 0] : {}}]
    foreach c $cs {
	if {[dict get $c sense] eq "gain"} {
	    set from [dict get $c at]
	} else {
	    lappend out [list $from [dict get $c at]]
	    set from {}
	}
    }
    if {$from ne {}} {
	lappend out [list $from [lindex $xs end]]
    }
    return $out
}

# zibel::bicmos::resample --
#	A curve's values at other points of its axis, interpolated linearly
#	in ln x and ln y (delays against load or effort are near straight
#	lines there); points outside the curve's range are left out.
# Arguments: xs, ys (positive, xs rising); at, the points wanted.
# Result: list of {x y} for the points of at within [first, last] of xs.
# Errors: ZIBEL BICMOS CROSS for values that are not positive finite
#	numbers or xs not rising.
proc zibel::bicmos::resample {xs ys at} {
    set code {ZIBEL BICMOS CROSS}
    Check $code "resample" $xs $ys
    Check $code "resample" $at
    foreach v [concat $xs $ys $at] {
	if {$v <= 0} {
	    return -code error -errorcode $code "resample: $v is not positive"
	}
    }
    Ascending $code "resample" $xs
    set out {}
    foreach x $at {
	if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
	    continue
	}
	for {set i 1} {$i < [llength $xs] - 1 && [lindex $xs $i] < $x} {incr i} {}
	set x0 [lindex $xs $i-1]
	set x1 [lindex $xs $i]
	set f [expr {log($x / $x0) / log($x1 / $x0)}]
	set y [expr {exp(log([lindex $ys $i-1]) + $f * log([lindex $ys $i] / [lindex $ys $i-1]))}]
	lappend out [list $x $y]
    }
    return $out
}

# zibel::bicmos::Interp --
#	A waveform's value at a time inside it (linear between samples).
proc zibel::bicmos::Interp {ts ys t} {
    set n [llength $ts]
    if {$t < [lindex $ts 0] || $t > [lindex $ts end]} {
	return -code error -errorcode {ZIBEL BICMOS WAVE} \
	    "time $t lies outside the samples ([lindex $ts 0] to [lindex $ts end])"
    }
    for {set i 1} {$i < $n - 1 && [lindex $ts $i] < $t} {incr i} {}
    set t0 [lindex $ts $i-1]
    set t1 [lindex $ts $i]
    if {$t1 == $t0} {
	return [lindex $ys $i]
    }
    expr {[lindex $ys $i-1] + ([lindex $ys $i] - [lindex $ys $i-1]) * ($t - $t0) / ($t1 - $t0)}
}

# zibel::bicmos::Integral --
#	The integral of a waveform from a to b (trapezoids; the samples
#	around a and b interpolated).
# Arguments: ts (rising), ys; a, b (a <= b, both inside ts).
proc zibel::bicmos::Integral {ts ys a b} {
    set pts [list [list $a [Interp $ts $ys $a]]]
    foreach t $ts y $ys {
	if {$t > $a && $t < $b} {
	    lappend pts [list $t $y]
	}
    }
    lappend pts [list $b [Interp $ts $ys $b]]
    set s 0.0
    for {set i 1} {$i < [llength $pts]} {incr i} {
	lassign [lindex $pts $i-1] t0 y0
	lassign [lindex $pts $i] t1 y1
	set s [expr {$s + ($t1 - $t0) * ($y0 + $y1) / 2.0}]
    }
    return $s
}

# zibel::bicmos::Crossing --
#	The first time at or after t0 that a waveform reaches a level going
#	up (or down), interpolated between samples.
# Result: the time, or empty when it does not.
proc zibel::bicmos::Crossing {ts ys t0 level up} {
    set n [llength $ts]
    for {set i 1} {$i < $n} {incr i} {
	set ta [lindex $ts $i-1]
	set tb [lindex $ts $i]
	if {$tb < $t0} {
	    continue
	}
	set ya [expr {$ta < $t0 ? [Interp $ts $ys $t0] : [lindex $ys $i-1]}]
	set ta [expr {max($ta, $t0)}]
	set yb [lindex $ys $i]
	set hit [expr {$up ? ($ya < $level && $yb >= $level) : ($ya > $level && $yb <= $level)}]
	if {$hit} {
	    return [expr {$ta + ($tb - $ta) * ($level - $ya) / ($yb - $ya)}]
	}
    }
    return {}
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
#	one length, t does not rise, t0 lies outside the samples, the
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
    Check $code "waveform" $ts [dict get $wave v] [dict get $wave ie1] [dict get $wave ic2]
    Ascending $code "waveform times" $ts 0
    if {![zibel::run number $cl] || $cl <= 0} {
	return -code error -errorcode $code "load \"$cl\" F is not a positive number"
    }
    if {[llength $ts] < 2 || $t0 < [lindex $ts 0] || $t0 > [lindex $ts end]} {
	return -code error -errorcode $code \
	    "the edge's start $t0 s lies outside its samples"
    }
    set up [expr {$edge eq "up"}]
    set t50 [Crossing $ts [dict get $wave v] $t0 $vth $up]
    if {$t50 eq {}} {
	return -code error -errorcode $code \
	    "the output does not [expr {$up ? "rise" : "fall"}] through $vth V\
	    within the samples of the [expr {$up ? "pull-up" : "pull-down"}]"
    }
    set v0 [Interp $ts [dict get $wave v] $t0]
    set dv [expr {$vth - $v0}]
    set qload [expr {$cl * abs($dv)}]
    if {$qload <= 0} {
	return -code error -errorcode $code "the output does not move from $v0 V"
    }
    set q1 [expr {-[Integral $ts [dict get $wave ie1] $t0 $t50]}]
    set q2 [Integral $ts [dict get $wave ic2] $t0 $t50]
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
    Check $code "V_D" $ts $ic $vbe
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

# zibel::bicmos::Cells --
#	Reads the buffers and the drivers, checks their logic and measures
#	their input pin capacitance.
# Arguments: corner, dir (the run folder).
# Result: dict cell -> dict kind sub in out sense function cin_pF (dict
#	rise fall max).
# Errors: ZIBEL BICMOS CELL when a cell's function is not the one its
#	kind is due (a buffer inverts, the drivers are an inverter and
#	buffers).
proc zibel::bicmos::Cells {corner dir} {
    variable drivers
    set out {}
    foreach name [concat [cells] $drivers] {
	set c [cell $name]
	set sub [dict get $c sub]
	set logic [zibel::cell logic $sub plain $corner $dir]
	set arcs [dict get $logic arcs]
	if {[llength $arcs] != 1} {
	    return -code error -errorcode [list ZIBEL BICMOS CELL $name] \
		"$name has [llength $arcs] arcs; one is due"
	}
	set sense [dict get [lindex $arcs 0] sense]
	set fn [dict get $logic functions [dict get $c out]]
	if {[dict get $c kind] eq "buffer" && $sense ne "negative_unate"} {
	    return -code error -errorcode [list ZIBEL BICMOS CELL $name] \
		"$name ([dict get $sub file]) computes $fn, not the inversion its\
		header states"
	}
	set caps [zibel::char pincap $sub $logic $corner $dir]
	dict set c sense $sense
	dict set c function $fn
	dict set c cin_pF [dict get $caps [dict get $c in]]
	dict set out $name $c
    }
    return $out
}

# zibel::bicmos::Cin --
#	The input pin capacitance of a cell as the project writes it (the
#	greater of rise and fall), pF.
proc zibel::bicmos::Cin {cells name} {
    dict get $cells $name cin_pF max
}

# zibel::bicmos::Jobs --
#	Every deck of a run.
# Arguments: cells (of Cells), corner, th, slew (ns), loads (pF).
# Result: dict jobs (list of job dicts), static, ref, load (dict cell ->
#	job names), size (list of {share mn2 nx job}).
proc zibel::bicmos::Jobs {cells corner th slew loads} {
    variable sizing
    set name [dict get $corner name]
    set jobs {}
    set map {}
    foreach cell [cells] {
	set c [dict get $cells $cell]
	set cl [reference $cell]
	foreach state {hi lo} {
	    set j [StaticJob bicmos_static_${cell}_$state [dict get $c sub] [dict get $c in] \
		[dict get $c out] $corner $state $cl]
	    lappend jobs $j
	    dict set map static $cell $state $j
	}
	set j [EdgeJob bicmos_ref_$cell [dict get $c sub] [dict get $c in] [dict get $c out] \
	    $corner $th $slew $cl [Cin $cells $cell]]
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
		$corner $th $slew $cl [Cin $cells $cell]]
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
		set j [EdgeJob $jn $sub [dict get $c in] [dict get $c out] $corner $th $slew \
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

# zibel::bicmos::Sizing --
#	The rows of the sizing sweep, the chosen one and the fastest.
# Arguments: jobs (the size jobs), res, vdd, vth.
# Result: dict rows (list of dicts share mp1_um mp2_um mn1_um mn2_um
#	mn4_um nx rise_ns fall_ns mean_ns ic1pk_A rated_A deck), chosen,
#	best (indices into rows), coincide (1 when they are the same row).
proc zibel::bicmos::Sizing {jobs res vdd vth} {
    variable sizing
    set rows {}
    set chosen -1
    set best -1
    foreach j $jobs {
	set e [Edges $j [dict get $res [dict get $j name]] $vdd $vth]
	set s [dict get $j sizes]
	set ch [dict get $s changes]
	set row [dict create share [dict get $s share] \
	    mp1_um [dict get $ch XMP1 w] mp2_um [dict get $ch XMP2 w] \
	    mn1_um [dict get $ch XMN1 w] mn2_um [dict get $ch XMN2 w] \
	    mn4_um [dict get $ch XMN4 w] nx [dict get $s nx] \
	    rise_ns [dict get $e rise_ns] fall_ns [dict get $e fall_ns] \
	    mean_ns [expr {([dict get $e rise_ns] + [dict get $e fall_ns]) / 2}] \
	    ic1pk_A [dict get $e icpk_A] rated_A [zibel::hbt rated [dict get $s nx]] \
	    deck [dict get $j name]]
	set c [dict get $sizing chosen]
	if {[dict get $s share] == [dict get $c share] && [dict get $s mn2] == [dict get $c mn2]
	    && [dict get $s nx] == [dict get $c nx]} {
	    set chosen [llength $rows]
	}
	if {$best < 0 || [dict get $row mean_ns] < [dict get [lindex $rows $best] mean_ns]} {
	    set best [llength $rows]
	}
	lappend rows $row
    }
    if {$chosen < 0} {
	return -code error -errorcode {ZIBEL BICMOS SIZE} \
	    "the sizing sweep does not hold the row the cell file chose\
	    ([dict get $sizing chosen])"
    }
    dict create rows $rows chosen $chosen best $best coincide [expr {$chosen == $best}]
}

# zibel::bicmos::Versus --
#	A buffer against another cell on loads and on electrical effort.
# Arguments: loads; buf, other (dicts with rise_ns fall_ns h lists).
# Result: dict load and h, each dict rise and fall -> dict crossings
#	faster (see crossings and faster; h: on the buffer's h points within
#	the other's range, the other's delays resampled there; range, the h
#	range compared).
proc zibel::bicmos::Versus {loads buf other} {
    set out {}
    foreach edge {rise fall} {
	set a [dict get $buf ${edge}_ns]
	set b [dict get $other ${edge}_ns]
	dict set out load $edge [dict create crossings [crossings $loads $a $b] \
	    faster [faster $loads $a $b]]
	set pts [resample [dict get $other h] $b [dict get $buf h]]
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
	    dict set out h $edge [dict create crossings [crossings $hs $as $bs] \
		faster [faster $hs $as $bs] range [list [lindex $hs 0] [lindex $hs end]]]
	} else {
	    dict set out h $edge [dict create crossings {} faster {} range {}]
	}
    }
    return $out
}

# zibel::bicmos::run --
#	Measures the two buffers at a corner and answers the question.
# Arguments: out, the output folder; corner, a corner name.
# Result: the figures dict:
#	command, corner (the corner's dict), thresholds, input_transition_ns,
#	ramp_ns, reference_pF (cell -> load), loads_pF;
#	cells: cell -> dict kind in out sense function cin_pF (rise fall max)
#	vd: buffer -> dict load_pF icpk_A t10_ns vd_V vbe0_V f0 deck
#	static: buffer -> hi|lo -> dict vout_V vb1_V vb2_V vbe1_V vbe2_V
#	    idd_A mos (inst -> ids_A) bjt (inst -> ic_A ib_A)
#	sizing: rows chosen best coincide (see Sizing); scale: dict x1 x4
#	    (dict load_pF rise_ns fall_ns) ratio_rise ratio_fall (x4 / x1)
#	drive: cell -> dict rise_ns fall_ns srise_ns sfall_ns h (lists over
#	    loads_pF)
#	versus: buffer -> rival -> (see Versus)
#	charge: buffer -> dict loads_pF up down (each dict share_q1 share_q2
#	    q1_C q2_C qload_C t50_ns ic2pk_A vbe2pk_V: lists over loads)
#	    ref (the edges at the reference load: up down as charge returns)
#	pictures: list of PNG files; report: the report's file.
# Side effects: ngspice runs under OUT/CORNER/bicmos/runs;
#	OUT/CORNER/bicmos/figures.dict, report.md and plots/*.png, each
#	written whole or not at all.
# Errors: ZIBEL CORNER for a corner the specification does not have;
#	ZIBEL RUN or ZIBEL MEASURE naming the deck of a failed run or
#	measurement; ZIBEL TOOL, ZIBEL PLOT for the pictures.
proc zibel::bicmos::run {out corner} {
    variable sweep
    variable reference
    variable rivals
    variable pictures
    set c [Corner $corner]
    set dir [file join $out $corner bicmos]
    set runs [file join $dir runs]
    file mkdir $runs
    set vdd [dict get $c vdd]
    set th [zibel::char thresholds $c]
    set vth [expr {$vdd * [dict get $th out]}]
    set slew [dict get [zibel::spec sdc] input_transition]
    set loads [loads [dict get $sweep min] [dict get $sweep max] [dict get $sweep points]]

    set cells [Cells $c $runs]
    set map [Jobs $cells $c $th $slew $loads]
    set res [zibel::run batch [dict get $map jobs] -dir $runs -label "bicmos $corner"]

    set fig [dict create command "bin/zibel bicmos -corner $corner" corner $c \
	thresholds [dict filter $th key in out lo hi] input_transition_ns $slew \
	ramp_ns [expr {$slew / ([dict get $th hi] - [dict get $th lo])}] \
	reference_pF $reference loads_pF $loads]
    dict for {name cc} $cells {
	dict set fig cells $name [dict remove $cc sub]
	dict set fig cells $name netlist [dict get $cc sub file]
	if {[dict get $cc kind] eq "buffer"} {
	    # The rated collector current of Q1 (the kit's model header):
	    # peaks above it are the model's extrapolation.
	    set nx [dict get [Devices [dict get $cc sub] [dict get $cc out]] nx1]
	    dict set fig cells $name nx $nx
	    dict set fig cells $name rated_A [zibel::hbt rated $nx]
	}
    }
    # Static levels and V_D, f0.
    foreach cell [cells] {
	foreach state {hi lo} {
	    set j [dict get $map static $cell $state]
	    dict set fig static $cell $state [Statics $j [dict get $res [dict get $j name]] $vdd $state]
	}
	set j [dict get $map ref $cell]
	set e [Edges $j [dict get $res [dict get $j name]] $vdd $vth]
	set vbe0 [dict get $fig static $cell hi vbe1_V]
	dict set fig vd $cell [dict create load_pF [reference $cell] \
	    icpk_A [dict get $e icpk_A] t10_ns [dict get $e t10_ns] vd_V [dict get $e vd_V] \
	    vbe0_V $vbe0 f0 [f0 $vbe0 [dict get $e vd_V]] deck [dict get $j name].sp]
	dict set fig charge $cell ref [dict create up [dict get $e up] down [dict get $e down]]
	dict set fig ref $cell [dict create load_pF [reference $cell] \
	    rise_ns [dict get $e rise_ns] fall_ns [dict get $e fall_ns] \
	    srise_ns [dict get $e srise_ns] sfall_ns [dict get $e sfall_ns]]
    }
    # The sizing sweep, and x1 beside x4 at their reference loads.
    dict set fig sizing [Sizing [dict get $map size] $res $vdd $vth]
    lassign [cells] x1 x4
    foreach edge {rise fall} {
	dict set fig scale ratio_$edge [expr {[dict get $fig ref $x4 ${edge}_ns]
	    / [dict get $fig ref $x1 ${edge}_ns]}]
    }
    # Against load and effort.
    set pks {}
    foreach cell [concat [cells] [drivers]] {
	set cin [Cin $cells $cell]
	set d {}
	foreach j [dict get $map load $cell] {
	    set r [dict get $res [dict get $j name]]
	    if {[dict get $cells $cell kind] eq "buffer"} {
		set e [Edges $j $r $vdd $vth]
		foreach edge {up down} {
		    foreach k {share_q1 share_q2 q1_C q2_C qload_C t50_ns ic2pk_A vbe2pk_V} {
			dict set fig charge $cell $edge $k \
			    [concat [expr {[dict exists $fig charge $cell $edge $k]
				? [dict get $fig charge $cell $edge $k] : {}}] \
			    [dict get $e $edge $k]]
		    }
		}
		dict lappend pks $cell [dict get $e icpk_A]
	    } else {
		set e [Drives $j $r $vdd [dict get $cells $cell sense]]
	    }
	    foreach k {rise_ns fall_ns srise_ns sfall_ns} {
		dict lappend d $k [dict get $e $k]
	    }
	    dict lappend d h [expr {[dict get $j cl] / $cin}]
	}
	dict set fig drive $cell $d
    }
    foreach cell [cells] {
	dict set fig charge $cell loads_pF $loads
	dict set fig charge $cell ic1pk_A [dict get $pks $cell]
	foreach rival $rivals {
	    dict set fig versus $cell $rival [Versus $loads [dict get $fig drive $cell] \
		[dict get $fig drive $rival]]
	}
    }
    # Pictures, the figures and the report.
    set plots [file join $dir plots]
    file mkdir $plots
    set data [file join $plots drive.dat]
    set text "# load_pF h d_rise_ns d_fall_ns s_rise_ns s_fall_ns (one block per cell;\
	zibel::bicmos run at $corner)\n"
    foreach cell [concat [cells] [drivers]] {
	append text "\"$cell\"\n"
	set d [dict get $fig drive $cell]
	foreach cl $loads h [dict get $d h] r [dict get $d rise_ns] f [dict get $d fall_ns] \
	    sr [dict get $d srise_ns] sf [dict get $d sfall_ns] {
	    append text "$cl [format %.6g $h] [format %.6g $r] [format %.6g $f]\
		[format %.6g $sr] [format %.6g $sf]\n"
	}
	append text "\n\n"
    }
    zibel::file write $data $text
    set pngs {}
    dict for {pic p} $pictures {
	set png [file join $plots $pic.png]
	lappend pngs [zibel::plot draw [file join $plots $pic.gp] [zibel::deck render bicmos_drive.gp.tmpl [dict create \
	    TITLE "[dict get $p what] at $corner: the BiCMOS buffers and the kit's drivers\
	    (input transition $slew ns)" \
	    DATA $data XCOL [dict get $p x] RISECOL [dict get $p rise] \
	    FALLCOL [dict get $p fall] XLABEL [dict get $p xlabel] \
	    YLABEL [dict get $p ylabel] NCELL [llength [concat [cells] [drivers]]] \
	    NBUF [llength [cells]] PNG $png]] $png]
    }
    dict set fig pictures $pngs
    set report [file join $dir report.md]
    dict set fig report $report
    zibel::file write [file join $dir figures.dict] [Dump $fig]\n
    zibel::file write $report [Report $fig]
    return $fig
}

# zibel::bicmos::Ps --
#	A time in ns written in ps.
proc zibel::bicmos::Ps {ns} {
    format %.1f [expr {$ns * 1e3}]
}

# zibel::bicmos::Load --
#	A load in pF written in fF (three significant digits; 1 pF and
#	above in pF).
proc zibel::bicmos::Load {pf} {
    if {$pf >= 1.0} {
	return [format "%.3g pF" $pf]
    }
    format "%.3g fF" [expr {$pf * 1e3}]
}

# zibel::bicmos::Share --
#	A share written in per cent.
proc zibel::bicmos::Share {x} {
    format "%.1f %%" [expr {100.0 * $x}]
}

# zibel::bicmos::Short --
#	A cell's name without the library's prefix.
proc zibel::bicmos::Short {cell} {
    regsub {^(sg13g2_|zibel_bicmos_)} $cell {} s
    expr {[string match zibel_bicmos_* $cell] ? "bicmos_$s" : $s}
}

# zibel::bicmos::Say --
#	One sentence on where a buffer beats another cell on one edge.
# Arguments: buf, other, edge (rise or fall), v (a dict crossings
#	faster); axis, "load" or "h"; lo, hi, the axis's range.
# Result: the sentence.
proc zibel::bicmos::Say {buf other edge v axis lo hi} {
    set show [expr {$axis eq "load" ? "zibel::bicmos::Load" : "zibel::bicmos::Effort"}]
    set range "[$show $lo] to [$show $hi]"
    set what [expr {$edge eq "rise" ? "rising" : "falling"}]
    set f [dict get $v faster]
    if {![llength $f]} {
	return "$buf never beats $other on the $what output in $range: it is slower\
	    at every point."
    }
    if {[llength $f] == 1 && [lindex $f 0 0] == $lo && [lindex $f 0 1] == $hi
	&& ![llength [dict get $v crossings]]} {
	return "$buf beats $other on the $what output at every point from $range."
    }
    set parts [lmap i $f {
	lassign $i a b
	expr {$a == $lo ? "up to [$show $b]" : $b == $hi ? "from [$show $a] up" :
	      "from [$show $a] to [$show $b]"}
    }]
    set cs [lmap c [dict get $v crossings] {
	format "%s (%s)" [$show [dict get $c at]] \
	    [expr {[dict get $c sense] eq "gain" ? "starts to beat it" : "stops beating it"}]
    }]
    return "$buf beats $other on the $what output [join $parts { and }] (range\
	$range; crossing[expr {[llength $cs] > 1 ? "s" : ""}] at [join $cs {, }])."
}

# zibel::bicmos::Effort --
#	An electrical effort, written for the report.
proc zibel::bicmos::Effort {h} {
    format "h = %.3g" $h
}

# zibel::bicmos::Report --
#	The report of a run.
# Arguments: fig, the figures dict of run.
# Result: markdown text.
proc zibel::bicmos::Report {fig} {
    variable sizing
    variable rivals
    set c [dict get $fig corner]
    set corner [dict get $c name]
    set buffers [cells]
    set all [concat $buffers [drivers]]
    set loads [dict get $fig loads_pF]
    set th [dict get $fig thresholds]
    lassign $buffers x1 x4
    set t "# BiCMOS buffers at $corner ([dict get $c mos], [dict get $c hbt],\
	[dict get $c vdd] V, [dict get $c temp] °C)\n\n"
    append t "Made by `[dict get $fig command]`; every figure comes from that run's own\n"
    append t "ngspice runs (decks from templates/bicmos_edge, bicmos_drive and\n"
    append t "bicmos_static .sp.tmpl, kept under runs/; figures.dict holds every figure).\n"
    append t "Cells: [join [lmap x $buffers {string cat `$x` " (" [Relative [dict get $fig cells $x netlist]] ")"}] {, }];\n"
    append t "the kit's [join [lmap x [drivers] {string cat `$x`}] {, }] from its schematic netlist.\n\n"
    append t "Stimulus of every transient: the input starts high (operating point),\n"
    append t "falls as a linear ramp of [dict get $fig input_transition_ns] ns between the kit header's slew\n"
    append t "thresholds ([expr {round(100 * [dict get $th lo])}] % and [expr {round(100 * [dict get $th hi])}] %: [format %.4g [expr {1e3 * [dict get $fig ramp_ns]}]] ps rail to rail; the\n"
    append t "input transition of the timed paths, specification 4.6), the output\n"
    append t "settles, and the input rises the same way.  Delays from the input's\n"
    append t "[expr {round(100 * [dict get $th in])}] % to the output's [expr {round(100 * [dict get $th out])}] % (the kit header's thresholds); output\n"
    append t "transition between the slew thresholds.  For the inverting cells the\n"
    append t "falling input makes the rising output (the buffers' pull-up, Q1).\n\n"

    # V_D and f0.
    append t "## V_D and f0\n\n"
    append t "As the specification (section 3.2) defines them, never the paper's\n"
    append t "0.75 V and 0.4: V_D is Q1's base-emitter voltage v(b1) - v(Y) at the\n"
    append t "moment its collector current (\[ic\] as ngspice gives it) first reaches\n"
    append t "10 % of its peak in the pull-up at the buffer's reference load,\n"
    append t "interpolated between the samples around that moment; f0 = 1 - V_BE1(0)/V_D\n"
    append t "with V_BE1(0) Q1's base-emitter voltage at the operating point with the\n"
    append t "input high (section \"Static levels\").\n\n"
    append t "| buffer | reference load | Q1 peak Ic mA | 10 % reached, ps after the ramp starts | V_D V | V_BE1(0) V | f0 | deck |\n"
    append t "|---|---|---|---|---|---|---|---|\n"
    foreach b $buffers {
	set v [dict get $fig vd $b]
	append t [format "| %s | %g pF | %.3f | %.1f | %.4f | %.3g | %.8f | %s |\n" $b \
	    [dict get $v load_pF] [expr {1e3 * [dict get $v icpk_A]}] \
	    [expr {1e3 * [dict get $v t10_ns]}] [dict get $v vd_V] [dict get $v vbe0_V] \
	    [dict get $v f0] [dict get $v deck]]
    }
    set vmax 0.0
    set fdev 0.0
    foreach b $buffers {
	set vmax [expr {max($vmax, abs([dict get $fig vd $b vbe0_V]))}]
	set fdev [expr {max($fdev, abs(1.0 - [dict get $fig vd $b f0]))}]
    }
    append t "\nWith the input high, MN1 holds Q1's base and MN4 the output at VSS:\n"
    append t "V_BE1(0) is at most [format %.3g $vmax] V in magnitude, so f0 differs from 1 by at\n"
    append t "most [format %.3g $fdev];\n"
    append t "Q1 starts its pull-up from (near) zero bias.\n\n"

    # Static levels.
    append t "## Static levels\n\n"
    append t "Operating points (decks bicmos_static_*; gmin and abstol 1e-18, so that\n"
    append t "the default 1e-12 does not stand in for the idle currents; the reference\n"
    append t "load on the output).  Currents as ngspice gives them: \[ids\] of each MOS,\n"
    append t "\[ic\] and \[ib\] of each npn13G2 (into the terminal), I(VDD) into the\n"
    set imax 0.0
    foreach b $buffers {
	foreach state {hi lo} {
	    dict for {q i} [dict get $fig static $b $state bjt] {
		set imax [expr {max($imax, abs([dict get $i ic_A]), abs([dict get $i ib_A]))}]
	    }
	}
    }
    append t "cell's VDD pin.  No npn13G2 current at rest exceeds [format %.3g $imax] A in\n"
    append t "either state.\n\n"
    append t "| buffer | input | output V | b1 V | b2 V | Vbe Q1 V | Vbe Q2 V | I(VDD) A |\n"
    append t "|---|---|---|---|---|---|---|---|\n"
    foreach b $buffers {
	foreach state {hi lo} {
	    set s [dict get $fig static $b $state]
	    append t [format "| %s | %s | %.6g | %.4g | %.4g | %.4g | %.4g | %.4g |\n" $b \
		[expr {$state eq "hi" ? "high" : "low"}] [dict get $s vout_V] [dict get $s vb1_V] \
		[dict get $s vb2_V] [dict get $s vbe1_V] [dict get $s vbe2_V] [dict get $s idd_A]]
	}
    }
    set s0 [dict get $fig static $x1 hi]
    set mosNames [dict keys [dict get $s0 mos]]
    set bjtNames [dict keys [dict get $s0 bjt]]
    append t "\n| buffer | input |"
    foreach m $mosNames {
	append t " $m ids A |"
    }
    foreach q $bjtNames {
	append t " $q ic A | $q ib A |"
    }
    append t "\n|---|---|[string repeat ---| [expr {[llength $mosNames] + 2 * [llength $bjtNames]}]]\n"
    foreach b $buffers {
	foreach state {hi lo} {
	    set s [dict get $fig static $b $state]
	    append t "| $b | [expr {$state eq "hi" ? "high" : "low"}] |"
	    foreach m $mosNames {
		append t " [format %.3g [dict get $s mos $m]] |"
	    }
	    foreach q $bjtNames {
		append t " [format %.3g [dict get $s bjt $q ic_A]] | [format %.3g [dict get $s bjt $q ib_A]] |"
	    }
	    append t \n
	}
    }
    set vdd [dict get $c vdd]
    set worst 0.0
    foreach b $buffers {
	set worst [expr {max($worst, abs([dict get $fig static $b hi vout_V]),
			     abs($vdd - [dict get $fig static $b lo vout_V]))}]
    }
    append t "\nBoth buffers reach both rails: the output is within [format %.3g $worst] V of\n"
    append t "VSS with the input high and of VDD with it low.  The classic shape of\n"
    append t "the paper's Fig. 1 alone stops near 0.28 V and 0.83 V at 1.2 V (Zibel\n"
    append t "specification, section 3.2); MP2 (VDD to Y) and MN4 (Y to VSS), gated\n"
    append t "by the input, are what the cells add for the full swing (their netlists'\n"
    append t "headers).\n\n"

    # Sizing sweep.
    set sz [dict get $fig sizing]
    set rows [dict get $sz rows]
    set ch [dict get $sizing chosen]
    append t "## Sizing sweep\n\n"
    append t "$x1 with its widths and Nx rewritten (zibel::bicmos resize), the total\n"
    append t "input gate width held at [format %.2f [expr {[dict get $sizing pmos] + [dict get $sizing nmos]}]] um (that of sg13g2_inv_4): PMOS\n"
    append t "[dict get $sizing pmos] um split between MP1 and MP2 by the MP1 share, NMOS [dict get $sizing nmos] um = MN1\n"
    append t "[format %.2f [dict get $sizing mn1]] um + MN2 + MN4 (the rest); no finger wider than [dict get $sizing finger] um;\n"
    append t "Nx of both npn13G2 alike.  Rise and fall delay at [Load [reference $x1]] ([reference $x1] pF), input\n"
    append t "transition [dict get $fig input_transition_ns] ns.  Marks: **file**, the row the cell file chose (share\n"
    append t "[dict get $ch share], MN2 [format %.2f [dict get $ch mn2]] um, Nx [dict get $ch nx]); **least**, the least mean of rise and fall.\n"
    append t "Q1's peak collector current in the pull-up is beside the model's rated\n"
    append t "current ([format %.3g [expr {1e3 * [dict get $fig cells $x1 rated_A] / [dict get $fig cells $x1 nx]}]] mA per unit of Nx, read from the kit's model header); a\n"
    append t "row above it is the model's extrapolation.\n\n"
    append t "| MP1 share | MP1 um | MP2 um | MN2 um | MN4 um | Nx | rise ps | fall ps | mean ps | Q1 peak Ic mA | mark |\n"
    append t "|---|---|---|---|---|---|---|---|---|---|---|\n"
    set k 0
    foreach r $rows {
	set mark {}
	if {$k == [dict get $sz chosen]} {
	    lappend mark **file**
	}
	if {$k == [dict get $sz best]} {
	    lappend mark **least**
	}
	set pk [expr {1e3 * [dict get $r ic1pk_A]}]
	set pks [format %.2f $pk]
	if {[dict get $r ic1pk_A] > [dict get $r rated_A]} {
	    append pks " (above rated [format %.0f [expr {1e3 * [dict get $r rated_A]}]])"
	}
	append t [format "| %g | %.4g | %.4g | %.2f | %.2f | %d | %.2f | %.2f | %.2f | %s | %s |\n" \
	    [dict get $r share] [dict get $r mp1_um] [dict get $r mp2_um] [dict get $r mn2_um] \
	    [dict get $r mn4_um] [dict get $r nx] [expr {1e3 * [dict get $r rise_ns]}] \
	    [expr {1e3 * [dict get $r fall_ns]}] [expr {1e3 * [dict get $r mean_ns]}] $pks \
	    [join $mark " "]]
	incr k
    }
    set rc [lindex $rows [dict get $sz chosen]]
    set rb [lindex $rows [dict get $sz best]]
    append t \n
    # The runner-up: the next least mean.
    set order [lsort -real -indices [lmap r $rows {dict get $r mean_ns}]]
    set r2 [lindex $rows [lindex $order 1]]
    set next [format "the next is share %g, MN2 %.2f um, Nx %d at %.2f ps (%+.2f %%)" \
	[dict get $r2 share] [dict get $r2 mn2_um] [dict get $r2 nx] \
	[expr {1e3 * [dict get $r2 mean_ns]}] \
	[expr {100.0 * ([dict get $r2 mean_ns] / [dict get $rb mean_ns] - 1.0)}]]
    if {[dict get $sz coincide]} {
	append t "The row the cell file chose is the fastest of the sweep (mean\n"
	append t "[format %.2f [expr {1e3 * [dict get $rc mean_ns]}]] ps); $next."
	if {[dict get $r2 mean_ns] < 1.002 * [dict get $rb mean_ns]} {
	    append t "  Rows within 0.2 % of each other are\n"
	    append t "not told apart by runs of this time step."
	}
	append t "\n\n"
    } else {
	append t "The row the cell file chose (mean [format %.2f [expr {1e3 * [dict get $rc mean_ns]}]] ps) is **not** the fastest of this\n"
	append t "sweep: share [dict get $rb share], MN2 [format %.2f [dict get $rb mn2_um]] um, Nx [dict get $rb nx] gives a mean of [format %.2f [expr {1e3 * [dict get $rb mean_ns]}]] ps\n"
	append t "([format %.2f [expr {100.0 * (1.0 - [dict get $rb mean_ns] / [dict get $rc mean_ns])}]] % less; rise [Ps [dict get $rb rise_ns]] ps, fall [Ps [dict get $rb fall_ns]] ps against\n"
	append t "[Ps [dict get $rc rise_ns]] ps and [Ps [dict get $rc fall_ns]] ps).  The cell file's header says its row\n"
	if {$corner eq "typ"} {
	    append t "gave the least mean delay at typ; this run, at typ, does not bear that out.\n\n"
	} else {
	    append t "gave the least mean delay at typ; at $corner it does not.\n\n"
	}
    }
    append t "$x1 at its reference load beside $x4 (every width and Nx times four) at\n"
    append t "four times that load:\n\n"
    append t "| cell | load | rise ps | fall ps | rise transition ps | fall transition ps |\n"
    append t "|---|---|---|---|---|---|\n"
    foreach b $buffers {
	set r [dict get $fig ref $b]
	append t "| $b | [dict get $r load_pF] pF | [Ps [dict get $r rise_ns]] | [Ps [dict get $r fall_ns]] |\
	    [Ps [dict get $r srise_ns]] | [Ps [dict get $r sfall_ns]] |\n"
    }
    append t [format "\nRatio %s / %s: rise %.3f, fall %.3f.\n\n" [Short $x4] [Short $x1] \
	[dict get $fig scale ratio_rise] [dict get $fig scale ratio_fall]]

    # Against the kit's drivers.
    append t "## Against the kit's drivers\n\n"
    append t "Input pin capacitance by the project's definition (zibel::char pincap:\n"
    append t "the charge the pin takes between the slew thresholds over the voltage\n"
    append t "between them, the greater of rise and fall written); electrical effort\n"
    append t "h = load / that capacitance.\n\n"
    append t "| cell | function | C rise fF | C fall fF | C fF |\n|---|---|---|---|---|\n"
    foreach x $all {
	set cc [dict get $fig cells $x cin_pF]
	append t [format "| %s | %s = %s | %.3f | %.3f | %.3f |\n" $x [dict get $fig cells $x out] \
	    [dict get $fig cells $x function] [expr {1e3 * [dict get $cc rise]}] \
	    [expr {1e3 * [dict get $cc fall]}] [expr {1e3 * [dict get $cc max]}]]
    }
    foreach {title key} {"Delay (ps), output rising / falling" {rise_ns fall_ns}
	"Output transition (ps), output rising / falling" {srise_ns sfall_ns}} {
	append t "\n### $title\n\n| load |"
	foreach x $all {
	    append t " [Short $x] rise | [Short $x] fall |"
	}
	append t "\n|---|[string repeat ---| [expr {2 * [llength $all]}]]\n"
	set i 0
	foreach cl $loads {
	    append t "| [Load $cl] |"
	    foreach x $all {
		foreach k $key {
		    append t " [Ps [lindex [dict get $fig drive $x $k] $i]] |"
		}
	    }
	    append t \n
	    incr i
	}
    }
    append t "\n### Electrical effort h at each load\n\n| load |"
    foreach x $all {
	append t " [Short $x] |"
    }
    append t "\n|---|[string repeat ---| [llength $all]]\n"
    set i 0
    foreach cl $loads {
	append t "| [Load $cl] |"
	foreach x $all {
	    append t " [format %.3g [lindex [dict get $fig drive $x h] $i]] |"
	}
	append t \n
	incr i
    }
    set lo [lindex $loads 0]
    set hi [lindex $loads end]
    append t "\n### Crossover loads\n\n"
    append t "Where a buffer's delay crosses that of the other cell, interpolated in\n"
    append t "log load between the sweep points where the sign of the difference\n"
    append t "changes (every crossing listed).\n\n"
    foreach b $buffers {
	foreach r $rivals {
	    foreach edge {rise fall} {
		append t "- [Say $b $r $edge [dict get $fig versus $b $r load $edge] load $lo $hi]\n"
	    }
	}
    }
    append t "\nAt equal electrical effort (the other cell's delay interpolated in log h\n"
    append t "and log delay at the buffer's h, within the range both cover):\n\n"
    foreach b $buffers {
	foreach r $rivals {
	    foreach edge {rise fall} {
		set v [dict get $fig versus $b $r h $edge]
		if {![llength [dict get $v range]]} {
		    append t "- $b and $r have no common range of h.\n"
		    continue
		}
		lassign [dict get $v range] hlo hhi
		append t "- [Say $b $r $edge $v h $hlo $hhi]\n"
	    }
	}
    }
    append t "\n### Where the buffers lose\n\n"
    append t [Lose $fig]
    append t \n

    # Charge.
    append t "## Share of the load charge\n\n"
    append t "In each edge, from the start of the input ramp (the cell at rest) to the\n"
    append t "output's [expr {round(100 * [dict get $th out])}] % crossing: Q1's charge is the integral of its emitter\n"
    append t "current as ngspice gives it (\[ie\], into the emitter) with its sign\n"
    append t "turned, i.e. the charge out of Q1's emitter into Y; Q2's is the integral\n"
    append t "of its collector current \[ic\] (into the collector, out of Y).  Each over\n"
    append t "the charge the load took in that time, C_L times the output's change.  A\n"
    append t "share counts positive when the device moves charge the edge's way (Q1\n"
    append t "in the pull-up, Q2 in the pull-down) and negative against it; the rest\n"
    append t "(1 - Q1 - Q2) is carried by MP2 or MN4 and the cell's own nodes.  Q2's\n"
    append t "peak collector current and peak base-emitter voltage are over the whole\n"
    append t "edge, up to the next input edge.  At the smallest loads the devices'\n"
    append t "own junction capacitances are larger than the load, and the shares\n"
    append t "(negative, or beyond 100 %) say so: there Q1 and Q2 are loads on the\n"
    append t "output, not drivers of it.  The charge of -\[ie\] agrees with that of a\n"
    append t "0 V source in series with Q1's emitter within 1 % in x1's pull-up at\n"
    append t "its reference load (tests/bicmos.test); a 0 V source in series with\n"
    append t "Q2's collector sees more charge than \[ic\] (the currents of Q2's\n"
    append t "junction capacitances), so Q2's share here is its collector current\n"
    append t "as ngspice gives it, not all that flows in its collector lead.\n\n"
    append t "| buffer | load | edge | Q1 share | Q2 share | rest | to 50 % ps | Q2 peak Ic A | Q2 peak Vbe V |\n"
    append t "|---|---|---|---|---|---|---|---|---|\n"
    foreach b $buffers {
	foreach edge {up down} {
	    set e [dict get $fig charge $b ref $edge]
	    append t [format "| %s | %g pF | %s | %s | %s | %s | %.1f | %.3g | %.3f |\n" $b \
		[reference $b] [expr {$edge eq "up" ? "pull-up" : "pull-down"}] \
		[Share [dict get $e share_q1]] [Share [dict get $e share_q2]] \
		[Share [expr {1.0 - [dict get $e share_q1] - [dict get $e share_q2]}]] \
		[expr {1e3 * [dict get $e t50_ns]}] [dict get $e ic2pk_A] [dict get $e vbe2pk_V]]
	}
    }
    foreach b $buffers {
	set ch [dict get $fig charge $b]
	set rated [dict get $fig cells $b rated_A]
	append t "\n### $b against load\n\n"
	append t "| load | pull-up Q1 | pull-up Q2 | pull-down Q1 | pull-down Q2 | Q1 peak Ic mA (pull-up) | Q2 peak Ic A up / down | Q2 peak Vbe V up / down |\n"
	append t "|---|---|---|---|---|---|---|---|\n"
	set i 0
	foreach cl $loads {
	    set pk [lindex [dict get $ch ic1pk_A] $i]
	    set pks [format %.3g [expr {1e3 * $pk}]]
	    if {$pk > $rated} {
		append pks " (above the rated [format %.0f [expr {1e3 * $rated}]] mA: extrapolated)"
	    }
	    append t [format "| %s | %s | %s | %s | %s | %s | %.3g / %.3g | %.3f / %.3f |\n" \
		[Load $cl] [Share [lindex [dict get $ch up share_q1] $i]] \
		[Share [lindex [dict get $ch up share_q2] $i]] \
		[Share [lindex [dict get $ch down share_q1] $i]] \
		[Share [lindex [dict get $ch down share_q2] $i]] $pks \
		[lindex [dict get $ch up ic2pk_A] $i] [lindex [dict get $ch down ic2pk_A] $i] \
		[lindex [dict get $ch up vbe2pk_V] $i] [lindex [dict get $ch down vbe2pk_V] $i]]
	    incr i
	}
    }
    set q2max 0.0
    set v2max 0.0
    foreach b $buffers {
	foreach edge {up down} {
	    foreach x [dict get $fig charge $b $edge ic2pk_A] {
		set q2max [expr {max($q2max, $x)}]
	    }
	    foreach x [dict get $fig charge $b $edge vbe2pk_V] {
		set v2max [expr {max($v2max, $x)}]
	    }
	}
    }
    set s2 {}
    set each {}
    foreach b $buffers {
	set x [dict get $fig charge $b ref down share_q2]
	set s2 [expr {$s2 eq {} ? $x : max($s2, $x)}]
	lappend each "[Share $x] ([Short $b])"
    }
    append t "\nQ2's collector current peaks at [format %.3g $q2max] A anywhere in the sweep, its\n"
    append t "base-emitter voltage at [format %.3f $v2max] V; at the reference loads Q2's share of\n"
    append t "the pull-down's charge to 50 % is [join $each { and }]."
    if {$s2 < 0.05} {
	append t "  MN2 is a source follower from the\n"
	append t "output, so Q2 hardly conducts at [dict get $c vdd] V: MN4 carries the pull-down."
    }
    append t \n

    append t "\n## Pictures\n\n"
    foreach png [dict get $fig pictures] {
	append t "- plots/[file tail $png]\n"
    }
    return $t
}

# zibel::bicmos::Lose --
#	Plain sentences on where the buffers lose.
# Arguments: fig.
# Result: markdown text.
proc zibel::bicmos::Lose {fig} {
    variable rivals
    set loads [dict get $fig loads_pF]
    set t {}
    foreach b [cells] {
	foreach edge {rise fall} {
	    set what [expr {$edge eq "rise" ? "rising" : "falling"}]
	    set lost {}
	    foreach r $rivals {
		set f [dict get $fig versus $b $r load $edge faster]
		if {![llength $f]} {
		    lappend lost "$r at every load from [Load [lindex $loads 0]] to [Load [lindex $loads end]]"
		    continue
		}
		# The loads where it is slower: the complement of f.
		set gaps [Gaps $f [lindex $loads 0] [lindex $loads end]]
		if {[llength $gaps]} {
		    lappend lost "$r [join [lmap g $gaps {string cat "from " [Load [lindex $g 0]] " to " [Load [lindex $g 1]]}] { and }]"
		}
	    }
	    if {[llength $lost]} {
		append t "- $b, $what output: slower than [join $lost {; slower than }].\n"
	    } else {
		append t "- $b, $what output: slower than neither [join $rivals { nor }] anywhere in the sweep.\n"
	    }
	    set lost {}
	    foreach r $rivals {
		set v [dict get $fig versus $b $r h $edge]
		if {![llength [dict get $v range]]} {
		    continue
		}
		lassign [dict get $v range] hlo hhi
		set gaps [Gaps [dict get $v faster] $hlo $hhi]
		if {[llength $gaps]} {
		    lappend lost "$r [join [lmap g $gaps {string cat "from " [Effort [lindex $g 0]] " to " [Effort [lindex $g 1]]}] { and }]"
		}
	    }
	    if {[llength $lost]} {
		append t "  At equal electrical effort: slower than [join $lost {; slower than }].\n"
	    } else {
		append t "  At equal electrical effort: slower than neither anywhere both cover.\n"
	    }
	}
    }
    return $t
}

# zibel::bicmos::Gaps --
#	The complement of intervals within a range.
# Arguments: f, list of {from to} (rising, inside the range); lo, hi.
# Result: list of {from to} where f does not reach.
proc zibel::bicmos::Gaps {f lo hi} {
    set gaps {}
    set from $lo
    foreach i $f {
	lassign $i a z
	if {$a > $from} {
	    lappend gaps [list $from $a]
	}
	set from $z
    }
    if {$from < $hi} {
	lappend gaps [list $from $hi]
    }
    return $gaps
}

# zibel::bicmos::Relative --
#	A file's name relative to the project's folder when it lies in it.
proc zibel::bicmos::Relative {file} {
    variable root
    set f [file normalize $file]
    if {[string first $root/ $f] == 0} {
	return [string range $f [string length $root/] end]
    }
    return $f
}

# zibel::bicmos::Dump --
#	A figures dict as text, one top-level key a line.
proc zibel::bicmos::Dump {fig} {
    join [lmap k [dict keys $fig] {list $k [dict get $fig $k]}] \n
}

package provide zibel::bicmos 0.1
