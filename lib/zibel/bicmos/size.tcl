# size.tcl --
#
#	The sizing sweep of zibel_bicmos_x1: the buffer with its widths,
#	finger counts and Nx rewritten (sizes, resize), and the rows of the
#	sweep worked out from the edge decks (Sizing).  (Part of package
#	zibel::bicmos.)

package require zibel::run
package require zibel::hbt

namespace eval zibel::bicmos {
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
}

# zibel::bicmos::Fingers --
#	The finger count of a width: no finger wider than the sizing's
#	widest.
# Arguments: w, a width (um).
# Result: the finger count, 1 or more.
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

# zibel::bicmos::Sizing --
#	The rows of the sizing sweep, the chosen one and the fastest.
# Arguments: jobs (the size jobs of Jobs), res (the batch's results),
#	stim (of zibel::stim edge).
# Result: dict rows (list of dicts share mp1_um mp2_um mn1_um mn2_um
#	mn4_um nx rise_ns fall_ns mean_ns ic1pk_A rated_A deck), chosen,
#	best (indices into rows), coincide (1 when they are the same row).
# Errors: ZIBEL MEASURE from Edges; ZIBEL BICMOS SIZE when the sweep
#	lacks the row the cell file chose.
proc zibel::bicmos::Sizing {jobs res stim} {
    variable sizing
    set vdd [dict get $stim VDD]
    set vth [dict get $stim VTHOUT]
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
