# plot.tcl --
#
#	Pictures of the effort fits, drawn by gnuplot (PNG): for each arc and
#	edge of a cell, delay against electrical effort h, the measured
#	points per input transition, the table model through them and the
#	effort line.  The gnuplot script is templates/effort.gp.tmpl.
#
#	Data representation: data files of gnuplot, one block per input
#	transition (blocks separated by two blank lines, a title line each).

namespace eval zibel::plot {
    namespace export effort
    namespace ensemble create
}

# zibel::plot::effort --
#	Draws the delay fits of every arc and edge of a char result.
# Arguments: r, a char result; dir, the folder for the PNG files.
# Result: list of PNG files written.
# Errors: ZIBEL TOOL when gnuplot is missing; ZIBEL PLOT naming the
#	script when gnuplot fails or writes no picture.
proc zibel::plot::effort {r dir} {
    if {[auto_execok gnuplot] eq {}} {
	return -code error -errorcode {ZIBEL TOOL gnuplot} "gnuplot is not on PATH"
    }
    file mkdir $dir
    set pngs {}
    foreach a [dict get $r arcs] {
	set cin [dict get $a cin]
	foreach edge {rise fall} {
	    set type cell_$edge
	    set stem [file join $dir [dict get $r cell]_[dict get $r view]_[dict get $a arc id]_$type]
	    set pts [dict get $a points $type]
	    set slews [lsort -real -unique [lmap p $pts {lindex $p 0}]]
	    set fp [open $stem.points w]
	    set fm [open $stem.model w]
	    set hmax 0.0
	    foreach s $slews {
		puts $fp "\"input $s ns\""
		puts $fm "\"input $s ns\""
		foreach p $pts {
		    lassign $p ps c y
		    if {$ps == $s} {
			puts $fp "[expr {$c / $cin}] $y"
			set hmax [expr {max($hmax, $c / $cin)}]
		    }
		}
		puts $fp "\n"
		set m [dict get $a models $type]
		for {set k 0} {$k <= 100} {incr k} {
		    set h [expr {$hmax * $k / 100.0}]
		    puts $fm "$h [zibel::effort eval $m $s $h]"
		}
		puts $fm "\n"
	    }
	    close $fp
	    close $fm
	    set l [dict get $a lines $type]
	    set script [zibel::deck render effort.gp.tmpl [dict create \
		TITLE "[dict get $r cell] ([dict get $r view]) [dict get $a arc id] $type at [dict get $r corner]" \
		PNG $stem.png YLABEL $type NSLEW [llength $slews] \
		POINTS $stem.points MODEL $stem.model \
		LINE_A [dict get $l a] LINE_B [dict get $l b]]]
	    set f [open $stem.gp w]
	    puts -nonewline $f $script
	    close $f
	    file delete -force $stem.png
	    if {[catch {exec gnuplot $stem.gp 2>@1} err] || ![file exists $stem.png]} {
		return -code error -errorcode [list ZIBEL PLOT $stem.gp] \
		    "gnuplot script $stem.gp drew no picture: $err"
	    }
	    lappend pngs $stem.png
	}
    }
    return $pngs
}

package provide zibel::plot 0.1
