# cells.tcl --
#
#	The cells that zibel::bicmos measures: the project's two BiCMOS
#	buffers and the kit's drivers they are compared with, their
#	netlists, devices, logic and input pin capacitance; the loads of the
#	sweep.  (Part of package zibel::bicmos.)

package require zibel::run
package require zibel::cell
package require zibel::netlist
package require zibel::char

namespace eval zibel::bicmos {
    # The buffers and their reference loads (pF): V_D, the sizing sweep
    # and the x1/x4 comparison are made at these.
    variable reference {zibel_bicmos_x1 0.3 zibel_bicmos_x4 1.2}
    # The kit's drivers the buffers are compared with.
    variable drivers {sg13g2_inv_4 sg13g2_buf_8 sg13g2_buf_16}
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

# zibel::bicmos::devices --
#	The devices of a buffer as ngspice names them in an instance x1 of
#	it, and its two npn13G2 told apart by their connections: Q1 with its
#	collector on VDD and its emitter on the output, Q2 with its
#	collector on the output and its emitter on VSS.
# Arguments: sub, a buffer's subckt; out, its output pin.
# Result: dict mos (list of {inst name}), bjt (list of {inst name}), q1,
#	q2 (ngspice names), b1, b2 (deck nodes of their bases), nx1, nx2
#	(their emitter multipliers).
# Errors: ZIBEL BICMOS CELL when Q1 or Q2 is not there.
proc zibel::bicmos::devices {sub out} {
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

# zibel::bicmos::Cells --
#	Reads the buffers and the drivers, checks their logic and measures
#	their input pin capacitance.
# Arguments: corner, a corner dict; dir (the run folder).
# Result: dict cell -> dict kind sub in out sense function cin_pF (dict
#	rise fall max).
# Errors: ZIBEL BICMOS CELL when a cell has more than one arc or a
#	buffer does not invert (the header of its cell file says it does).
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
#	greater of rise and fall).
# Arguments: cells (of Cells), name.
# Result: pF.
proc zibel::bicmos::Cin {cells name} {
    dict get $cells $name cin_pF max
}
