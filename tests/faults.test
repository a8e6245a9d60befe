# faults.test --
#
#	The planted faults of the Zibel specification, section 4.4, all nine
#	of them (F1 to F9).  Each is a patch under tests/faults/ that says in its first
#	lines that it is a deliberate test bug; a test applies it to a copy of
#	the project, runs there the job that covers the code it touches
#	("bin/zibel cells" for the cells, "bin/zibel hbt" for the npn13G2
#	tables), and asks that the job failed (exit status 1) and that a
#	value check caught the fault outside its tolerance on the arc, pin or
#	device the fault touches.  F4, F5, F6, F8 and F9 are planted in the
#	characterisation only (netlist reader, the decks of one BiCMOS
#	buffer, knee fit, corner loader, threshold reader); the sign-off
#	shares none of that code.

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel

set root $zibeltest::root

# The cells a fault of the kit's cells is run on: the spine of three kit
# cells, whose sign-off (the timed path among it) is whole without the
# BiCMOS buffers; the faults of the buffers (F5, F7) run on every cell.
set kitCells {sg13g2_inv_1 sg13g2_buf_8 sg13g2_nand2_2}

# Planted --
#	Applies a fault's patch to a copy of the project and runs a job
#	there.
# Arguments: id; job, cells or hbt; cells, for the cells job the cells
#	to run (default: all that the job builds).
# Result: dict status rows output omitted.
proc Planted {id {job cells} {cells {}}} {
    global root
    set copy [zibeltest::copy]
    set patch [file join $root tests faults $id.patch]
    exec patch -p1 -d $copy --batch --quiet -i $patch
    set out [file join $copy out]
    set args [list -out $out]
    if {$cells ne {}} {
	lappend args -cells $cells
    }
    set status [catch {exec env PDK=ihp-sg13g2 [info nameofexecutable] \
	[file join $copy bin zibel] $job {*}$args 2>@1} output]
    # A job that failed left its files in OUT/failed and the results in
    # place as they were (none here); one that passed put them in place.
    set where [expr {[file isdirectory [file join $out failed]] ? [file join $out failed] : $out}]
    if {$job eq "cells"} {
	set rows [zibeltest::rows $where]
	set omitted [zibel::flow omitted $where typ]
    } else {
	# The npn13G2 proofs of every corner with a table.
	set rows {}
	foreach c [zibel::hbt corners] {
	    set file [file join $where $c hbt checks.txt]
	    set lines [split [string trim [zibeltest::slurp $file]] \n]
	    if {[lindex $lines end] ne "end"} {
		error "$file does not end with \"end\""
	    }
	    foreach row [lrange $lines 0 end-1] {
		lappend rows [dict merge [dict create corner $c] $row]
	    }
	}
	set omitted {}
    }
    file delete -force $copy
    dict create status $status rows $rows output $output omitted $omitted \
	place [file exists [file join $out typ]]
}

# Caught --
#	Rows of a check on a cell, arc and item that failed beyond their
#	limit (value greater than limit).
proc Caught {rows check cell arc item} {
    set hits {}
    foreach r $rows {
	if {[dict get $r check] eq $check && [dict get $r cell] eq $cell
	    && [dict get $r arc] eq $arc && [dict get $r item] eq $item
	    && ![dict get $r pass] && [dict get $r value] > [dict get $r limit]} {
	    lappend hits [dict get $r view]
	}
    }
    lsort $hits
}

set faults {F1 F2 F3 F4 F5 F6 F7 F8 F9}

test faults-0.1 {each patch says in its first line that it is a deliberate test bug} -body {
    lmap id $faults {
	set f [open [file join $root tests faults $id.patch] r]
	gets $f line
	close $f
	string match "Deliberate test bug: planted fault $id *" $line
    }
} -result {1 1 1 1 1 1 1 1 1}

test faults-0.2 {every built fault of the specification has its patch, and no other patch is there} -body {
    list [lsort [lmap f [glob -directory [file join $root tests faults] *.patch] {file rootname [file tail $f]}]] \
	[expr {[lsort [dict keys [zibel::spec faults]]] eq $faults}]
} -result {{F1 F2 F3 F4 F5 F6 F7 F8 F9} 1}

test faults-0.3 {every patch applies to a copy of the project as it stands} -body {
    set copy [zibeltest::copy]
    set res [lmap id $faults {
	list $id [catch {exec patch -p1 -d $copy --batch --quiet --dry-run \
	    -i [file join $root tests faults $id.patch]}]
    }]
    file delete -force $copy
    set res
} -result {{F1 0} {F2 0} {F3 0} {F4 0} {F5 0} {F6 0} {F7 0} {F8 0} {F9 0}}

test faults-1.1 {F1, rise and fall swapped on sg13g2_nand2_2 A->Y: the job fails; unseen points catch it on that arc alone} -body {
    set r [Planted F1 cells $kitCells]
    set arcs {}
    foreach row [dict get $r rows] {
	if {[dict exists $row omitted]} {
	    lappend arcs [list [dict get $row cell] [dict get $row view] [dict get $row arc]]
	}
    }
    list [dict get $r status] \
	[Caught [dict get $r rows] unseen-omitted sg13g2_nand2_2 A->Y cell_rise] \
	[Caught [dict get $r rows] unseen-omitted sg13g2_nand2_2 A->Y cell_fall] \
	[lsort -unique $arcs]
} -result {1 plain plain {{sg13g2_nand2_2 plain A->Y}}}

test faults-2.1 {F2, a unit off by 1000: the job fails; the capacitance check catches it on every pin} -body {
    set r [Planted F2 cells $kitCells]
    list [dict get $r status] [Caught [dict get $r rows] capacitance sg13g2_inv_1 A capacitance] \
	[Caught [dict get $r rows] capacitance sg13g2_nand2_2 B capacitance]
} -result {1 {extracted plain} plain}

test faults-3.1 {F3, a wrong timing sense: the job fails; the sense check catches it on every arc} -body {
    set r [Planted F3 cells $kitCells]
    list [dict get $r status] [Caught [dict get $r rows] sense sg13g2_buf_8 A->X timing_sense] \
	[Caught [dict get $r rows] sense sg13g2_nand2_2 B->Y timing_sense]
} -result {1 plain plain}

test faults-4.1 {F4, a transistor's length doubled: the job fails; unseen points catch it on sg13g2_inv_1 A->Y} -body {
    set r [Planted F4 cells $kitCells]
    list [dict get $r status] [Caught [dict get $r rows] unseen-omitted sg13g2_inv_1 A->Y cell_fall] \
	[expr {[lsearch -index 0 [dict get $r omitted] sg13g2_inv_1] >= 0}]
} -result {1 {extracted plain} 1}

# LeftOut --
#	The arcs that a planted run left out of its files: {cell view arc}.
proc LeftOut {rows} {
    set arcs {}
    foreach row $rows {
	if {[dict exists $row omitted]} {
	    lappend arcs [list [dict get $row cell] [dict get $row view] [dict get $row arc]]
	}
    }
    lsort -unique $arcs
}

test faults-5.1 {F5, the emitter multiplier doubled in the decks of zibel_bicmos_x1: the job fails; unseen points catch it on that arc, in both delay tables, and nothing else is left out} -body {
    set r [Planted F5]
    list [dict get $r status] \
	[Caught [dict get $r rows] unseen-omitted zibel_bicmos_x1 A->Y cell_rise] \
	[Caught [dict get $r rows] unseen-omitted zibel_bicmos_x1 A->Y cell_fall] \
	[LeftOut [dict get $r rows]]
} -result {1 plain plain {{zibel_bicmos_x1 plain A->Y}}}

test faults-7.1 {F7, pull-up and pull-down tables swapped on zibel_bicmos_x4: the job fails; unseen points catch it on that arc in all four tables, and nothing else is left out} -body {
    set r [Planted F7]
    set hit {}
    foreach t {cell_rise cell_fall rise_transition fall_transition} {
	lappend hit [Caught [dict get $r rows] unseen-omitted zibel_bicmos_x4 A->Y $t]
    }
    list [dict get $r status] $hit [LeftOut [dict get $r rows]]
} -result {1 {plain plain plain plain} {{zibel_bicmos_x4 plain A->Y}}}

test faults-6.1 {F6, log10 where ln belongs in the knee fit: the job fails; the Ic re-prediction catches it at every corner and Nx} -body {
    set r [Planted F6 hbt]
    set hit {}
    foreach row [dict get $r rows] {
	if {[dict get $row check] eq "ic-repredict" && ![dict get $row pass]
	    && [string is double -strict [dict get $row value]]
	    && [dict get $row value] > [dict get $row limit]} {
	    dict incr hit [dict get $row corner]
	}
    }
    list [dict get $r status] [lsort [dict keys $hit]] [lsort -unique [dict values $hit]]
} -result {1 {fast slow typ} 10}

test faults-8.1 {F8, mos_ss loaded at typ by the characterisation: the job fails; unseen points catch it on every arc} -body {
    set r [Planted F8 cells $kitCells]
    set hit {}
    foreach {cell arc} {sg13g2_inv_1 A->Y sg13g2_buf_8 A->X sg13g2_nand2_2 A->Y sg13g2_nand2_2 B->Y} {
	lappend hit [Caught [dict get $r rows] unseen-omitted $cell $arc cell_rise]
    }
    list [dict get $r status] $hit
} -result {1 {{extracted plain} plain plain plain}}

test faults-9.1 {F9, slew thresholds read as 25/75 by the characterisation: the job fails; unseen points catch it on the transition tables of every arc} -body {
    set r [Planted F9 cells $kitCells]
    set hit {}
    foreach {cell arc} {sg13g2_inv_1 A->Y sg13g2_buf_8 A->X sg13g2_nand2_2 A->Y sg13g2_nand2_2 B->Y} {
	lappend hit [Caught [dict get $r rows] unseen-omitted $cell $arc rise_transition]
    }
    list [dict get $r status] $hit
} -result {1 {{extracted plain} plain plain plain}}

cleanupTests
