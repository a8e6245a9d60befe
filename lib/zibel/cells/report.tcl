# report.tcl --
#
#	The cells' report, OUT/CORNER/report.md: tau, the effort numbers g
#	and p of each arc and edge, the fits, the ranges of the tables, every
#	check row, the leakage per state, the pins beside the kit's figures,
#	the pictures and the arcs left out.  The prose is a template,
#	templates/report/cells.md.tmpl; the procs here make its tables.
#
#	Data representation: pins, a list of {cell view pin rise fall
#	kitrise kitfall} (pF).

package require zibel::deck
package require zibel::file
package require zibel::flow
package require zibel::effort
package require zibel::cell
package require zibel::liberty
package require zibel::plot
package require zibel::stamp

namespace eval zibel::report {
    namespace export cells pins
    namespace ensemble create
}

# zibel::report::pins --
#	Each input pin's written capacitance beside the kit's figure for
#	the same pin: a figure for the report, not a gate (the kit does not
#	state how it defines its figure).
# Arguments: corner, a corner dict with its header; expect, the {cell
#	view} pairs of the run.
# Result: pins (see the file's header).
proc zibel::report::pins {corner expect} {
    set kitfile [dict get $corner header file]
    set res {}
    foreach cv $expect {
	lassign $cv cell view
	if {[zibel::cell own $cell]} {
	    # The project's own cells have no kit figure to stand beside.
	    continue
	}
	set r [zibel::flow load [dict get $corner out] [dict get $corner name] $cell $view]
	lassign [zibel::liberty cellText $kitfile $cell] head text
	set kc [zibel::liberty group [zibel::liberty parse "library (kit) \{\n$text\n\}" $kitfile] cell $cell]
	dict for {pin c} [dict get $r caps] {
	    set kp [zibel::liberty group $kc pin $pin]
	    lappend res [list $cell $view $pin [dict get $c rise] [dict get $c fall] \
		[zibel::liberty attr $kp rise_capacitance] [zibel::liberty attr $kp fall_capacitance]]
	}
    }
    return $res
}

# zibel::report::cells --
#	Writes OUT/CORNER/report.md.
# Arguments: corner, a corner dict; checks, the check rows as a markdown
#	table; pins; expect, the {cell view} pairs of the run.
# Result: the file's path.
proc zibel::report::cells {corner checks pins expect} {
    set out [dict get $corner out]
    set name [dict get $corner name]
    set inv [zibel::flow load $out $name sg13g2_inv_1 plain]
    set tau [zibel::flow tau $inv]
    # The char results of every cell and view of the run, loaded once.
    set results {}
    foreach cv $expect {
	lappend results [zibel::flow load $out $name {*}$cv]
    }
    set st [zibel::stamp get]
    set v [dict create CORNER $name REVISION [dict get $st revision] \
	DATE [dict get $st date] COMMAND [dict get $st command] \
	TAU_PS [format %.3f [expr {$tau * 1000}]] \
	EFFORT_ROWS [Effort $results $tau] SLOPE_ROWS [Slopes $inv] \
	RANGE_ROWS [Ranges $results] LINE_MISSES [Misses $results] \
	MODEL_ROWS [Models $results] CHECK_ROWS $checks \
	LEAKAGE_ROWS [Leakage $results] PIN_ROWS [Pins $pins] \
	PICTURES [Pictures $results [file join [dict get $corner dir] plots]] \
	OMITTED [Omitted [zibel::flow omitted $out $name]]]
    zibel::file write [file join [dict get $corner dir] report.md] \
	[zibel::deck render report/cells.md.tmpl $v]
}

# zibel::report::Effort --
#	The rows of the effort numbers: g and p of each arc and edge.
# Arguments: results, char results; tau (ns).
# Result: markdown rows, each ending in a newline.
proc zibel::report::Effort {results tau} {
    set t {}
    foreach r $results {
	set cell [dict get $r cell]
	set view [dict get $r view]
	foreach a [dict get $r arcs] {
	    foreach edge {rise fall} {
		set l [dict get $a lines cell_$edge]
		lassign [zibel::effort gp $l $tau] g p
		append t [format "| %s | %s | %s | %s | %.3f | %.3f | %.1f %% | %.3f | %d | %.1f |\n" \
		    $cell $view [dict get $a arc id] $edge $g $p [expr {100 * [dict get $l worst]}] \
		    [expr {1000 * [dict get $a cin]}] [dict get $r runs] [dict get $r seconds]]
	    }
	}
    }
    return $t
}

# zibel::report::Slopes --
#	The rows of the straight lines in h per input transition of
#	sg13g2_inv_1: each line's worst relative miss on its own points.
# Arguments: inv, the char result of sg13g2_inv_1 (plain).
# Result: markdown rows.
proc zibel::report::Slopes {inv} {
    set t {}
    set a [lindex [dict get $inv arcs] 0]
    foreach s [dict get $inv grid slews] {
	set row [format "| %s |" $s]
	foreach type {cell_rise cell_fall} {
	    set pts {}
	    foreach p [dict get $a points $type] {
		if {[lindex $p 0] == $s} {
		    lappend pts [list $s [expr {[lindex $p 1] / [dict get $a cin]}] [lindex $p 2]]
		}
	    }
	    append row [format " %.1f %% |" [expr {100 * [dict get [zibel::effort line $pts] worst]}]]
	}
	append t $row\n
    }
    return $t
}

# zibel::report::Ranges --
#	The rows of the written tables' ranges and index sizes.
# Arguments: results.
# Result: markdown rows.
proc zibel::report::Ranges {results} {
    set t {}
    foreach r $results {
	set cell [dict get $r cell]
	set of [expr {[zibel::cell own $cell] ? [zibel::cell own $cell index] : $cell}]
	set i1 [dict get $r kitindex index_1]
	set i2 [dict get $r kitindex index_2]
	set sizes {}
	foreach a [dict get $r arcs] {
	    dict for {type tb} [dict get $a tables] {
		lappend sizes "[llength [dict get $tb index_1]] x [llength [dict get $tb index_2]]"
	    }
	}
	append t [format "| %s | %s | %s | %s to %s | %s to %s | %d x %d | %s |\n" $cell \
	    [dict get $r view] $of [lindex $i1 0] [lindex $i1 end] [lindex $i2 0] [lindex $i2 end] \
	    [llength [dict get $r grid slews]] [llength [dict get $r grid loads]] \
	    [join [lsort -unique $sizes] ", "]]
    }
    return $t
}

# zibel::report::Misses --
#	The arcs and edges whose effort line misses a point of the fastest
#	input transition by more than 10 %, with the miss at each load.
# Arguments: results.
# Result: markdown list items, each ending in a newline.
proc zibel::report::Misses {results} {
    set t {}
    foreach r $results {
	set cell [dict get $r cell]
	foreach ar [dict get $r arcs] {
	    set arcid [dict get $ar arc id]
	    set s0 [lindex [dict get $r grid slews] 0]
	    foreach edge {rise fall} {
		set l [dict get $ar lines cell_$edge]
		set cells {}
		set worst 0.0
		foreach p [dict get $ar points cell_$edge] {
		    lassign $p s c y
		    if {$s != $s0} continue
		    set h [expr {$c / [dict get $ar cin]}]
		    set e [expr {100.0 * ([dict get $l a] + [dict get $l b] * $h - $y) / $y}]
		    lappend cells [format "%.3g pF %+.1f %%" $c $e]
		    set worst [expr {max($worst, abs($e))}]
		}
		if {$worst > 10.0} {
		    append t "- $cell [dict get $r view] $arcid $edge (worst [format %.1f $worst] %): [join $cells {, }]\n"
		}
	    }
	}
    }
    return $t
}

# zibel::report::Models --
#	The rows of each table model's weighted residual over the sweep.
# Arguments: results.
# Result: markdown rows.
proc zibel::report::Models {results} {
    set t {}
    foreach r $results {
	set cell [dict get $r cell]
	set view [dict get $r view]
	foreach a [dict get $r arcs] {
	    dict for {type m} [dict get $a models] {
		append t [format "| %s | %s | %s | %s | %.2f %% | %.2f %% |\n" $cell $view \
		    [dict get $a arc id] $type [expr {100 * [dict get $m rms]}] [expr {100 * [dict get $m worst]}]]
	    }
	}
    }
    return $t
}

# zibel::report::Leakage --
#	The rows of the leakage power per input state and their mean.
# Arguments: results.
# Result: markdown rows.
proc zibel::report::Leakage {results} {
    set t {}
    foreach r $results {
	set sum 0.0
	set n 0
	foreach lk [dict get $r leakage] {
	    lassign $lk when w
	    append t [format "| %s | %s | %s | %.4g |\n" [dict get $r cell] [dict get $r view] $when [expr {1e12 * $w}]]
	    set sum [expr {$sum + $w}]
	    incr n
	}
	append t [format "| %s | %s | mean (cell_leakage_power) | %.4g |\n" [dict get $r cell] \
	    [dict get $r view] [expr {1e12 * $sum / max(1, $n)}]]
    }
    return $t
}

# zibel::report::Pins --
#	The rows of the pins beside the kit's figures.
# Arguments: pins.
# Result: markdown rows.
proc zibel::report::Pins {pins} {
    set t {}
    foreach p $pins {
	lassign $p cell view pin r f kr kf
	append t [format "| %s | %s | %s | %.3f | %.3f | %.3f | %.3f | %+.1f %% | %+.1f %% |\n" \
	    $cell $view $pin [expr {1000 * $r}] [expr {1000 * $f}] [expr {1000 * $kr}] [expr {1000 * $kf}] \
	    [expr {100.0 * ($r - $kr) / $kr}] [expr {100.0 * ($f - $kf) / $kf}]]
    }
    return $t
}

# zibel::report::Pictures --
#	Draws the pictures of each cell (zibel::plot effort) and lists them.
# Arguments: results; dir, the pictures' folder.
# Result: markdown list items.
proc zibel::report::Pictures {results dir} {
    set t {}
    foreach r $results {
	foreach png [zibel::plot effort $r $dir] {
	    append t "- plots/[file tail $png]\n"
	}
    }
    return $t
}

# zibel::report::Omitted --
#	The arcs left out of the written files, or "None.".
# Arguments: omitted, list of {cell view arc error}.
# Result: markdown text without its last newline.
proc zibel::report::Omitted {omitted} {
    if {![llength $omitted]} {
	return None.
    }
    join [lmap o $omitted {format "- %s: %s" [lrange $o 0 2] [lindex $o 3]}] \n
}

package provide zibel::report 0.1
