# effort.tcl --
#
#	zibel::check: the effort numbers that the main job reports
#	(OUT/CORNER/effort.txt) against direct runs of the written arcs.

package require zibel::ref
package require zibel::sim

# zibel::check::EffortFile --
#	The effort numbers that the main job reports, OUT/CORNER/effort.txt:
#	one line a Tcl dict cell view from to when edge tau g p slew
#	(tau and slew in ns).
# Result: list of dicts.
# Errors: ZIBEL CHECK EFFORT naming the file when it is missing or a
#	line cannot be read.
proc zibel::check::EffortFile {out corner} {
    set file [file join $out $corner effort.txt]
    if {[catch {open $file r} f]} {
	return -code error -errorcode [list ZIBEL CHECK EFFORT $file] \
	    "effort numbers $file are missing"
    }
    set lines [split [read $f] \n]
    close $f
    set out {}
    set n 0
    foreach l $lines {
	incr n
	if {[string trim $l] eq {}} {
	    continue
	}
	if {[catch {dict size $l}] || [llength $l] != 20} {
	    return -code error -errorcode [list ZIBEL CHECK EFFORT $file] \
		"effort numbers $file, line $n cannot be read"
	}
	foreach k {tau g p slew} {
	    if {![dict exists $l $k] || ![string is double -strict [dict get $l $k]]} {
		return -code error -errorcode [list ZIBEL CHECK EFFORT $file] \
		    "effort numbers $file, line $n: $k is not a number"
	    }
	}
	lappend out $l
    }
    return $out
}

# zibel::check::EffortPoints --
#	Where the effort check judges an arc's effort lines: the input
#	transition the line was fitted at, and the geometric means of
#	neighbouring written loads in the upper third of the range, where
#	delay is straight in h.
# Arguments: la, slew.
# Result: list of {s c}.
proc zibel::check::EffortPoints {la slew} {
    set loads [lindex [indexes $la] 1]
    set n [llength $loads]
    set pts {}
    for {set i [expr {max(0, $n - 4)}]} {$i < $n - 1} {incr i} {
	lappend pts [list $slew [format %.5g [expr {sqrt([lindex $loads $i] * [lindex $loads [expr {$i + 1}]])}]]]
    }
    return $pts
}

# zibel::check::effort --
#	The reported effort numbers against direct runs: for each written
#	arc and edge, tau (g h + p), h the load over the written input
#	capacitance, at the EffortPoints, against unseen_worst_rel; and tau
#	against the mean of sg13g2_inv_1's rise and fall slopes (times its
#	written input capacitance) between the two largest of those loads.
# Arguments: out, corner, expect.
# Result: rows.
proc zibel::check::effort {out corner expect} {
    variable effortNumbers
    set effortNumbers [EffortFile $out [zibel::ref cornername $corner]]
    variable slopes {}
    set rows [EachCell effort $out $corner $expect zibel::check::EffortCell arc]
    set limit [zibel::ref limit unseen_worst_rel]
    set taus [lsort -unique [lmap e $effortNumbers {dict get $e tau}]]
    if {[llength $taus] != 1} {
	lappend rows [Row effort - - - tau [llength $taus] 1 0 \
	    "the effort numbers hold [llength $taus] values of tau, not one"]
    } elseif {[llength $slopes] != 2} {
	lappend rows [Row effort sg13g2_inv_1 plain A->Y tau error $limit 0 \
	    "the effort check found [llength $slopes] slopes of sg13g2_inv_1 (plain), not 2"]
    } else {
	set tau [lindex $taus 0]
	set t2 [expr {0.5 * ([lindex $slopes 0] + [lindex $slopes 1])}]
	set e [expr {abs($tau - $t2) / $t2}]
	lappend rows [Row effort sg13g2_inv_1 plain A->Y tau $e $limit [expr {$e <= $limit}] \
	    [format "tau %.3f ps reported, %.3f ps from the slopes of direct runs" \
	    [expr {1000 * $tau}] [expr {1000 * $t2}]]]
    }
    return $rows
}

# zibel::check::EffortCell --
#	The effort rows of one judged cell; the slopes of sg13g2_inv_1
#	(plain) go to the variable slopes for the tau row.
proc zibel::check::EffortCell {j} {
    variable effortNumbers
    variable slopes
    set limit [zibel::ref limit unseen_worst_rel]
    set cell [dict get $j cell]
    set view [dict get $j view]
    set rows {}
    foreach la [dict get $j info arcs] {
	set cin [dict get $j info inputs [dict get $la from] capacitance]
	foreach edge {rise fall} {
	    set e {}
	    foreach x $effortNumbers {
		if {[dict get $x cell] eq $cell && [dict get $x view] eq $view
		    && [dict get $x from] eq [dict get $la from] && [dict get $x to] eq [dict get $la to]
		    && [dict get $x when] eq [dict get $la when] && [dict get $x edge] eq $edge} {
		    set e $x
		}
	    }
	    if {$e eq {}} {
		lappend rows [Row effort $cell $view [ArcName $la] "g, p $edge" error $limit 0 \
		    "no effort numbers reported for this arc and edge"]
		continue
	    }
	    set pts [EffortPoints $la [dict get $e slew]]
	    set sim [reference $j $la $pts effort_[dict get $la from]_[dict get $la to]]
	    set tau [dict get $e tau]
	    set g [dict get $e g]
	    set p [dict get $e p]
	    set errs {}
	    set lines {}
	    foreach pt $pts ref [dict get $sim cell_$edge] {
		set d [expr {$tau * ($g * [lindex $pt 1] / $cin + $p)}]
		lappend lines $d
		lappend errs [expr {abs($d - $ref) / abs($ref)}]
	    }
	    lassign [zibel::sim worst $errs] worst i
	    lappend rows [Row effort $cell $view [ArcName $la] "g, p $edge" $worst $limit \
		[expr {$worst <= $limit}] [format "tau %.3f ps, g %.3f, p %.3f; worst at %s pF: line %.5f ns, ngspice %.5f ns" \
		[expr {1000 * $tau}] $g $p [lindex $pts $i 1] [lindex $lines $i] \
		[lindex [dict get $sim cell_$edge] $i]]]
	    if {$cell eq "sg13g2_inv_1" && $view eq "plain"} {
		lassign [lrange $pts end-1 end] p1 p2
		lassign [lrange [dict get $sim cell_$edge] end-1 end] d1 d2
		lappend slopes [expr {($d2 - $d1) * $cin / ([lindex $p2 1] - [lindex $p1 1])}]
	    }
	}
    }
    return $rows
}
