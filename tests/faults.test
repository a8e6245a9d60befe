# faults.test --
#
#	The planted faults of the Zibel specification, section 4.4, that are
#	built (F1 to F4; F5 to F7 stand on the list of unmet figures).  Each
#	is a patch under tests/faults/ that says in its first lines that it is
#	a deliberate test bug; a test applies it to a copy of the project,
#	runs the main job there, and asks that a value check caught it
#	outside its tolerance on the arc or pin the fault touches.

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require zibel
source [file join [file dirname [file normalize [info script]]] common.tcl]

set root $zibeltest::root

# Planted --
#	Applies a fault's patch to a copy of the project and runs the main
#	job there.
# Result: dict status rows output omitted.
proc Planted {id} {
    global root
    set copy [zibeltest::copy]
    set patch [file join $root tests faults $id.patch]
    exec patch -p1 -d $copy --batch --quiet -i $patch
    set out [file join $copy out]
    set status [catch {exec [info nameofexecutable] [file join $copy bin zibel] run \
	-out $out 2>@1} output]
    set rows [zibeltest::rows $out]
    set omitted [zibel::flow omitted $out typ]
    file delete -force $copy
    dict create status $status rows $rows output $output omitted $omitted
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

test faults-0.1 {each patch says in its first line that it is a deliberate test bug} -body {
    lmap id {F1 F2 F3 F4} {
	set f [open [file join $root tests faults $id.patch] r]
	gets $f line
	close $f
	string match "Deliberate test bug: planted fault $id *" $line
    }
} -result {1 1 1 1}

test faults-1.1 {F1, rise and fall swapped: unseen points catch it on sg13g2_inv_1 A_Y} -body {
    set r [Planted F1]
    list [Caught [dict get $r rows] unseen-omitted sg13g2_inv_1 A_Y cell_rise] \
	[Caught [dict get $r rows] unseen-omitted sg13g2_inv_1 A_Y cell_fall] \
	[expr {[lsearch -index 0 [dict get $r omitted] sg13g2_inv_1] >= 0}]
} -result {{extracted plain} {extracted plain} 1}

test faults-2.1 {F2, a unit off by 1000: the capacitance check catches it on every pin} -body {
    set r [Planted F2]
    list [dict get $r status] [Caught [dict get $r rows] capacitance sg13g2_inv_1 A capacitance] \
	[Caught [dict get $r rows] capacitance sg13g2_nand2_2 B capacitance]
} -result {1 {extracted plain} plain}

test faults-3.1 {F3, a wrong timing sense: the sense check catches it on every arc} -body {
    set r [Planted F3]
    list [dict get $r status] [Caught [dict get $r rows] sense sg13g2_buf_8 A->X timing_sense] \
	[Caught [dict get $r rows] sense sg13g2_nand2_2 B->Y timing_sense]
} -result {1 plain plain}

test faults-4.1 {F4, a transistor's length doubled: unseen points catch it on sg13g2_inv_1 A_Y} -body {
    set r [Planted F4]
    list [Caught [dict get $r rows] unseen-omitted sg13g2_inv_1 A_Y cell_fall] \
	[expr {[lsearch -index 0 [dict get $r omitted] sg13g2_inv_1] >= 0}]
} -result {{extracted plain} 1}

cleanupTests
