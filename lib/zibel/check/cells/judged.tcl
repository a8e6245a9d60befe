# judged.tcl --
#
#	zibel::check: a written cell file as the checks of its arcs work
#	with it (judged, prepared) and the pieces of a sign-off deck of one
#	cell: its netlist (the project's own cells under cells/, the kit's,
#	or the extracted netlist the main job left), the ports of its
#	.subckt, its instance line and the sources that hold its side
#	inputs.

package require zibel::ref
package require zibel::libread

# zibel::check::Own --
#	Whether a cell is one of the project's own: its netlist lies in the
#	repository's cells/ folder (the sign-off looks there itself).
# Arguments: cell.
# Result: 1 or 0.
proc zibel::check::Own {cell} {
    file exists [file join [zibel::ref repo] cells $cell.spice]
}

# zibel::check::Netlist --
#	The netlist file of a view: for plain, the project's own netlist
#	cells/CELL.spice where it exists, else the kit's schematic netlist;
#	for extracted, the extracted netlist the main job left.
proc zibel::check::Netlist {out corner cell view} {
    switch -- $view {
	plain {
	    if {[Own $cell]} {
		return [file join [zibel::ref repo] cells $cell.spice]
	    }
	    return [zibel::ref kitfile stdspice]
	}
	extracted {
	    set f [file join $out $corner netlists ${cell}_extracted.spice]
	    if {![file readable $f]} {
		return -code error -errorcode [list ZIBEL CHECK MISSING $f] \
		    "extracted netlist $f of $cell is missing"
	    }
	    return $f
	}
	default {
	    return -code error -errorcode [list ZIBEL CHECK VIEW $view] \
		"unknown view \"$view\""
	}
    }
}

# zibel::check::Ports --
#	The ports of a .subckt, in the order of its line.
# Arguments: file, cell.
# Errors: ZIBEL CHECK NETLIST naming the file.
proc zibel::check::Ports {file cell} {
    if {[catch {open $file r} f]} {
	return -code error -errorcode [list ZIBEL CHECK NETLIST $file] \
	    "netlist file $file cannot be read"
    }
    set text [read $f]
    close $f
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(\[^=\]*)\$" $text -> ports]} {
	return -code error -errorcode [list ZIBEL CHECK NETLIST $file $cell] \
	    "netlist file $file has no .subckt $cell"
    }
    regexp -all -inline {\S+} $ports
}

# zibel::check::judged --
#	What the checks of one written cell file work with.
# Arguments: out; corner, its name or its facts (zibel::ref facts, as a
#	check passes them down); cell, view, file; kind, the check's name
#	(for its run folder).
# Result: dict cell view file info netlist ports corner th models dir
#	(corner the corner dict, th the thresholds, models the model lines).
proc zibel::check::judged {out corner cell view file kind} {
    set lib [zibel::libread file $file]
    set cs [zibel::libread cells $lib]
    if {[llength $cs] != 1 || [dict get [lindex $cs 0] name] ne $cell} {
	return -code error -errorcode [list ZIBEL CHECK LIBERTY $file] \
	    "Liberty file $file holds [lmap c $cs {dict get $c name}], not $cell alone"
    }
    set facts [zibel::ref facts $corner]
    set corner [dict get $facts name]
    set netlist [Netlist $out $corner $cell $view]
    set ports [Ports $netlist $cell]
    set info [zibel::libread cellinfo [lindex $cs 0] $file]
    set pins [concat [dict keys [dict get $info inputs]] [dict keys [dict get $info outputs]] VDD VSS]
    if {[lsort $pins] ne [lsort $ports]} {
	return -code error -errorcode [list ZIBEL CHECK PINS $file] \
	    "Liberty file $file: pins [lsort $pins] are not the ports\
	    [lsort $ports] of $cell in $netlist"
    }
    dict create cell $cell view $view file $file info $info netlist $netlist \
	ports $ports corner [dict get $facts corner] th [dict get $facts th] \
	models [dict get $facts models] \
	dir [file join $out $corner runs signoff_${kind}_${cell}_$view]
}

# zibel::check::prepared --
#	A judged cell with what every check of its arcs needs: its truth
#	table, the sensitising states of each written arc and each input
#	pin's measured capacitance (PinCap, in the first state of the first
#	arc from the pin).
# Arguments: j.
# Result: j with keys truth, states (dict "from to when" -> states) and
#	cin (dict pin -> dict rise fall, pF).
proc zibel::check::prepared {j} {
    set truth [Walk $j]
    set states {}
    set cin {}
    foreach la [dict get $j info arcs] {
	set key [list [dict get $la from] [dict get $la to] [dict get $la when]]
	set st [States $truth {*}$key]
	dict set states $key $st
	set pin [dict get $la from]
	if {![dict exists $cin $pin] && [llength $st]} {
	    dict set cin $pin [PinCap $j $pin {*}[lindex $st 0]]
	}
    }
    dict set j truth $truth
    dict set j states $states
    dict set j cin $cin
    return $j
}

# zibel::check::Inst --
#	The instance line of a cell in a sign-off deck: every port on a
#	node of its own name in lower case.
proc zibel::check::Inst {j} {
    set nodes [lmap p [dict get $j ports] {string tolower $p}]
    return "xdut [join $nodes { }] [dict get $j cell]"
}

# zibel::check::Sides --
#	DC sources holding side inputs.
proc zibel::check::Sides {side vdd} {
    set out {}
    dict for {p b} $side {
	lappend out "vs_[string tolower $p] [string tolower $p] 0 dc [expr {$b * $vdd}]"
    }
    if {![llength $out]} {
	return "* no side inputs"
    }
    join $out \n
}
