# entries.tcl --
#
#	zibel::check: the entries of each written cell file besides its
#	tables (capacitance, function, timing_sense) against the sign-off's
#	own runs, and each one-library file's cells against the cell files.

package require zibel::ref
package require zibel::libread

# zibel::check::entries --
#	Capacitance, function and timing_sense of every written cell file
#	against the sign-off's own runs, and each library file's cells
#	against the cell files.
#	    capacitance, rise_capacitance, fall_capacitance: against the
#	        sign-off's own runs of the same definition (PinCap; cap_rel,
#	        cap_abs); capacitance against the greater of rise and fall
#	    function: against a transient walk through every vector
#	    timing_sense: against the states of that walk
#	    library: the cell group in the one-library file of its view
#	        equals the cell's own file, entry for entry
# Arguments: out, corner, expect.
# Result: rows.
proc zibel::check::entries {out corner expect} {
    set fs [files $out $corner $expect]
    set rows [EachCell entries $out $corner $expect zibel::check::EntryCell entry]
    foreach l [dict get $fs libraries] {
	lassign $l view file
	if {[catch {LibraryRows $file $view [dict get $fs cells]} res]} {
	    lappend rows [Row library library $view - "could not run" error - 0 $res]
	} else {
	    lappend rows {*}$res
	}
    }
    foreach what {capacitance function sense library} {
	if {[lsearch -exact [lmap r $rows {dict get $r check}] $what] < 0} {
	    lappend rows [Nothing $what entry]
	}
    }
    return $rows
}

# zibel::check::EntryCell --
#	The capacitance, function and sense rows of one judged cell.
proc zibel::check::EntryCell {j} {
    set crel [zibel::ref limit cap_rel]
    set cabs [zibel::ref limit cap_abs]
    set cell [dict get $j cell]
    set view [dict get $j view]
    set rows {}
    dict for {pin cap} [dict get $j info inputs] {
	if {![dict exists $j cin $pin]} {
	    lappend rows [Row capacitance $cell $view $pin capacitance 1 0 0 \
		"no written arc from $pin is sensitive in the function walk"]
	    continue
	}
	set m [dict get $j cin $pin]
	dict set m capacitance [expr {max([dict get $m rise], [dict get $m fall])}]
	foreach key {capacitance rise fall} {
	    set y [dict get $cap $key]
	    set ref [dict get $m $key]
	    set s [score $y $ref $crel $cabs]
	    set name [expr {$key eq "capacitance" ? "capacitance" : "${key}_capacitance"}]
	    lappend rows [Row capacitance $cell $view $pin $name $s 1 [expr {$s <= 1}] \
		[format "written %.6g pF, measured %.6g pF (%+.2f %%)" $y $ref [expr {100.0 * ($y - $ref) / $ref}]]]
	}
    }
    dict for {pin func} [dict get $j info outputs] {
	set bad {}
	foreach row [dict get $j truth] {
	    lassign $row v o
	    if {[evaluate $func $v] != [dict get $o $pin]} {
		lappend bad $v
	    }
	}
	lappend rows [Row function $cell $view $pin function [llength $bad] 0 \
	    [expr {![llength $bad]}] "\"$func\" against [llength [dict get $j truth]] vectors; wrong at: $bad"]
    }
    foreach la [dict get $j info arcs] {
	set key [list [dict get $la from] [dict get $la to] [dict get $la when]]
	set measured [Sense [dict get $j states $key]]
	set written [dict get $la sense]
	lappend rows [Row sense $cell $view [ArcName $la] timing_sense \
	    [expr {$measured eq $written ? 0 : 1}] 0 [expr {$measured eq $written}] \
	    "written $written, measured $measured"]
    }
    return $rows
}

# zibel::check::LibraryRows --
#	Each cell of a one-library file against its own cell file: equal
#	entry for entry (numbers compared as numbers).
proc zibel::check::LibraryRows {file view cells} {
    set rows {}
    set lib [zibel::libread file $file]
    set seen {}
    foreach g [zibel::libread cells $lib] {
	set cell [dict get $g name]
	lappend seen $cell
	set own {}
	foreach w $cells {
	    if {[lindex $w 0] eq $cell && [lindex $w 1] eq $view} {
		set own [lindex $w 2]
	    }
	}
	if {$own eq {}} {
	    lappend rows [Row library $cell $view - [file tail $file] 1 0 0 \
		"$file holds $cell, which has no cell file of the $view view"]
	    continue
	}
	set mine [zibel::libread canonical $g]
	set theirs [zibel::libread canonical [lindex [zibel::libread cells [zibel::libread file $own]] 0]]
	set same [expr {$mine eq $theirs}]
	lappend rows [Row library $cell $view - [file tail $file] [expr {!$same}] 0 $same \
	    [expr {$same ? "equal to $own" : "differs from $own"}]]
    }
    foreach w $cells {
	lassign $w cell v
	if {$v eq $view && $cell ni $seen} {
	    lappend rows [Row library $cell $view - [file tail $file] 1 0 0 "$file lacks $cell"]
	}
    }
    return $rows
}
