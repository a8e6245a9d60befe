# cell.tcl --
#
#	What a cell is, read from its transistor netlist and the project's own
#	ngspice runs: its pins, its truth table (an operating point for every
#	input vector, templates/truth.sp.tmpl), its function and its arcs.
#	An arc is sensitised by holding every other input at a value that
#	makes the output follow the input; each such side-input state is an
#	arc of its own (Zibel specification, section 2.4).
#
#	Data representation:
#	  view     "plain" (the kit's schematic netlist) or "extracted"
#	  truth    list of {vector outputs}, vector a dict pin -> 0/1,
#	           outputs a dict pin -> 0/1
#	  arc      dict in out side sense id, side a dict pin -> 0/1, sense
#	           positive_unate or negative_unate, id e.g. "A_Y" or "A_Y_B1"
#	  logic    dict cell view inputs outputs truth functions arcs

package require zibel::deck
package require zibel::extract
package require zibel::kit
package require zibel::netlist
package require zibel::run

namespace eval zibel::cell {
    namespace export netlist logic function arcs vectors evaluate when level term \
	own ownfile connections
    namespace ensemble create

    # The project's own cells (Zibel specification, section 3.2): their
    # netlists lie in cells/CELL.spice; pins, the pins the netlist must
    # have; index, the kit cell whose Liberty index range their tables
    # cover at least (the issue of the two buffers asks for sg13g2_buf_8's).
    variable own {
	zibel_bicmos_x1 {pins {A Y VDD VSS} index sg13g2_buf_8}
	zibel_bicmos_x4 {pins {A Y VDD VSS} index sg13g2_buf_8}
    }
    variable cellsDir [file normalize [file join [file dirname [info script]] .. .. .. cells]]
}

# zibel::cell::own --
#	The project's own cells, or what is known of one of them.
# Arguments: cell (optional); key (optional), pins or index.
# Result: without cell, the list of own cells; with cell, 1 or 0 (is it
#	one of them); with cell and key, that entry.
proc zibel::cell::own {{cell {}} {key {}}} {
    variable own
    if {$cell eq {}} {
	return [dict keys $own]
    }
    if {$key eq {}} {
	return [dict exists $own $cell]
    }
    dict get $own $cell $key
}

# zibel::cell::ownfile --
#	The netlist file of one of the project's own cells.
# Arguments: cell.
# Result: the path cells/CELL.spice.
proc zibel::cell::ownfile {cell} {
    variable cellsDir
    file join $cellsDir $cell.spice
}

# zibel::cell::Own --
#	Reads one of the project's own cells and checks that its .subckt has
#	exactly the pins the cell is to have.
# Arguments: cell; file (default its file under cells/).
# Result: a subckt dict.
# Errors: ZIBEL NETLIST naming the file when a pin is missing or added.
proc zibel::cell::Own {cell {file {}}} {
    if {$file eq {}} {
	set file [ownfile $cell]
    }
    set sub [zibel::netlist read $file $cell]
    set want [own $cell pins]
    set ports [dict get $sub ports]
    foreach p $want {
	if {$p ni $ports} {
	    return -code error -errorcode [list ZIBEL NETLIST $file $cell] \
		"netlist file $file: .subckt $cell has no pin $p (its pins must\
		be [join $want {, }])"
	}
    }
    foreach p $ports {
	if {$p ni $want} {
	    return -code error -errorcode [list ZIBEL NETLIST $file $cell] \
		"netlist file $file: .subckt $cell has a pin $p that it is not\
		to have (its pins must be [join $want {, }])"
	}
    }
    zibel::netlist pins $sub
    return $sub
}

# zibel::cell::netlist --
#	The subckt of a cell in a view: a kit cell's from the kit's netlist
#	(plain) or from Magic (extracted); one of the project's own cells
#	from cells/CELL.spice (plain only: they have no layout yet).
# Arguments: cell; view, plain or extracted; dir, folder for extraction.
# Result: a subckt dict of zibel::netlist.
proc zibel::cell::netlist {cell view dir} {
    switch -- $view {
	plain {
	    if {[own $cell]} {
		return [Own $cell]
	    }
	    return [zibel::netlist read [zibel::kit path stdspice] $cell]
	}
	extracted {
	    set file [zibel::extract cell $cell [file join $dir extract]]
	    return [zibel::netlist read $file $cell]
	}
	default {
	    return -code error -errorcode [list ZIBEL VIEW $view] \
		"unknown netlist view \"$view\": known are plain, extracted"
	}
    }
}

# zibel::cell::vectors --
#	Every input vector of a list of pins, in binary order.
# Arguments: pins, a list of pin names.
# Result: list of dicts pin -> 0/1.
proc zibel::cell::vectors {pins} {
    set n [llength $pins]
    set out {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
	set v {}
	set i 0
	foreach p $pins {
	    dict set v $p [expr {($k >> ($n - 1 - $i)) & 1}]
	    incr i
	}
	lappend out $v
    }
    return $out
}

# zibel::cell::Node --
#	Deck node of a pin: its name in lower case; supplies to vdd and vss.
proc zibel::cell::Node {pin} {
    string tolower $pin
}

# zibel::cell::connections --
#	Port -> node map for an instance of the cell in a deck.
# Arguments: sub, a subckt dict.
# Result: dict port -> node.
proc zibel::cell::connections {sub} {
    set conn {}
    foreach p [dict get $sub ports] {
	dict set conn $p [Node $p]
    }
    return $conn
}

# zibel::cell::logic --
#	Runs the truth-table deck of a cell and reads its function and arcs.
# Arguments: sub, a subckt dict; view; corner, a corner dict; dir, a run
#	folder.
# Result: a logic dict (see the file header).
# Errors: ZIBEL LOGIC naming the deck and the corner when an output is not
#	at a rail.
proc zibel::cell::logic {sub view corner dir} {
    set pins [zibel::netlist pins $sub]
    set ins [dict get $pins inputs]
    set outs [dict get $pins outputs]
    set cell [dict get $sub name]
    set vdd [dict get $corner vdd]
    set sources {}
    foreach p $ins {
	lappend sources "v_[Node $p] [Node $p] 0 dc 0"
    }
    set loads {}
    foreach p $outs {
	lappend loads "cl_[Node $p] [Node $p] 0 1f"
    }
    set vecs [vectors $ins]
    set lines {}
    set expect {}
    set k 0
    foreach v $vecs {
	dict for {p b} $v {
	    lappend lines "alter v_[Node $p] dc=[expr {$b * $vdd}]"
	}
	lappend lines op
	foreach p $outs {
	    lappend lines "let vo = v([Node $p])" "echo \"ZIBEL ${p}_$k \$&vo\""
	    lappend expect ${p}_$k
	}
	lappend lines "destroy all"
	incr k
    }
    set deck [zibel::deck render truth [dict create \
	TITLE "$cell ($view) at [dict get $corner name]" \
	MODELS [zibel::deck models $corner] \
	SUBCKT [zibel::netlist::text $sub] VDD $vdd \
	SOURCES [join $sources \n] \
	INST [zibel::deck instance x1 $sub [connections $sub]] \
	LOADS [join $loads \n] VECTORS [join $lines \n]]]
    set name truth_${cell}_$view
    set res [dict get [zibel::run batch [list [dict create name $name \
	deck $deck expect $expect]] -dir $dir -workers 1 -progress 0 \
	-label truth] $name]
    set truth {}
    set k 0
    foreach v $vecs {
	set o {}
	foreach p $outs {
	    set x [dict get $res ${p}_$k]
	    set b [level $x $vdd]
	    if {$b eq {}} {
		return -code error -errorcode [list ZIBEL LOGIC $dir/$name.sp] \
		    "deck [file join $dir w1 $name.sp]: at corner\
		    [dict get $corner name] (supply $vdd V) output $p of $cell\
		    ([dict get $sub file]) is at $x V, not at a rail, for inputs $v"
	    }
	    dict set o $p $b
	}
	lappend truth [list $v $o]
	incr k
    }
    set functions {}
    foreach p $outs {
	dict set functions $p [function $ins $truth $p]
    }
    dict create cell $cell view $view inputs $ins outputs $outs \
	truth $truth functions $functions arcs [arcs $ins $outs $truth]
}

# zibel::cell::level --
#	The logic level of an output voltage: within 10 % of the supply of
#	a rail, or none.
# Arguments: x, the voltage; vdd, the supply.
# Result: 1, 0, or empty when it is at neither rail.
proc zibel::cell::level {x vdd} {
    if {$x > 0.9 * $vdd} {
	return 1
    }
    if {$x < 0.1 * $vdd} {
	return 0
    }
    return {}
}

# zibel::cell::term --
#	A product term of a vector, in Liberty's syntax.
# Arguments: v, dict pin -> 0/1.
# Result: e.g. "!A&B".
proc zibel::cell::term {v} {
    set t {}
    dict for {p b} $v {
	lappend t [expr {$b ? $p : "!$p"}]
    }
    join $t &
}

# zibel::cell::function --
#	A Liberty function for one output from a truth table: the sum of the
#	minterms where it is 1, or the complement of the sum where it is 0,
#	whichever has fewer terms.
# Arguments: ins, input pins; truth, a truth table; out, the output pin.
# Result: a Liberty function string such as "!(A&B)".
proc zibel::cell::function {ins truth out} {
    set on {}
    set off {}
    foreach row $truth {
	lassign $row v o
	if {[dict get $o $out]} {
	    lappend on [term $v]
	} else {
	    lappend off [term $v]
	}
    }
    if {![llength $on]} {
	return 0
    }
    if {![llength $off]} {
	return 1
    }
    if {[llength $off] < [llength $on]} {
	return "!([join $off |])"
    }
    if {[llength $on] == 1} {
	return [lindex $on 0]
    }
    return "([join $on |])"
}

# zibel::cell::arcs --
#	The arcs of a cell from its truth table.
# Arguments: ins, outs, truth.
# Result: list of arc dicts (see the file header).
proc zibel::cell::arcs {ins outs truth} {
    set table {}
    foreach row $truth {
	lassign $row v o
	dict set table $v $o
    }
    set arcs {}
    foreach out $outs {
	foreach in $ins {
	    set others [lsearch -all -inline -not -exact $ins $in]
	    set states {}
	    foreach side [vectors $others] {
		set v0 [dict create]
		set v1 [dict create]
		foreach p $ins {
		    if {$p eq $in} {
			dict set v0 $p 0
			dict set v1 $p 1
		    } else {
			dict set v0 $p [dict get $side $p]
			dict set v1 $p [dict get $side $p]
		    }
		}
		set y0 [dict get $table $v0 $out]
		set y1 [dict get $table $v1 $out]
		if {$y0 != $y1} {
		    lappend states [list $side [expr {$y1 ? "positive_unate" : "negative_unate"}]]
		}
	    }
	    foreach st $states {
		lassign $st side sense
		set id ${in}_$out
		if {[llength $states] > 1} {
		    dict for {p b} $side {
			append id _$p$b
		    }
		}
		lappend arcs [dict create in $in out $out side $side \
		    sense $sense id $id multi [expr {[llength $states] > 1}]]
	    }
	}
    }
    return $arcs
}

# zibel::cell::when --
#	The Liberty "when" condition of an arc's side-input state.
# Arguments: arc.
# Result: e.g. "B&!C", or empty for a state-free arc.
proc zibel::cell::when {arc} {
    if {![dict get $arc multi]} {
	return {}
    }
    term [dict get $arc side]
}

# zibel::cell::evaluate --
#	Evaluates a Liberty function for one input vector.  Knows the
#	operators ! & * | + ^, parentheses and the constants 0 and 1.
# Arguments: func, the function string; v, dict pin -> 0/1.
# Result: 0 or 1.
# Errors: ZIBEL FUNCTION when the string holds anything else.
proc zibel::cell::evaluate {func v} {
    set e $func
    if {![regexp {^[A-Za-z0-9_!&*|+^() ]*$} $e]} {
	return -code error -errorcode [list ZIBEL FUNCTION $func] \
	    "cannot read function \"$func\""
    }
    set e [string map {* & + |} $e]
    set toks [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[0-9]+|[!&|^()]} $e]
    if {[join $toks {}] ne [string map {" " ""} $e]} {
	return -code error -errorcode [list ZIBEL FUNCTION $func] \
	    "cannot read function \"$func\""
    }
    set out {}
    foreach tok $toks {
	if {[string is digit $tok] && $tok ni {0 1}} {
	    return -code error -errorcode [list ZIBEL FUNCTION $func] \
		"cannot read function \"$func\": $tok is not a constant 0 or 1"
	}
	switch -regexp -- $tok {
	    {^[A-Za-z_]} {
		if {![dict exists $v $tok]} {
		    return -code error -errorcode [list ZIBEL FUNCTION $func] \
			"function \"$func\" names $tok, which is not an input"
		}
		append out " [dict get $v $tok] "
	    }
	    {^&$} { append out " && " }
	    {^\|$} { append out " || " }
	    {^\^$} { append out " ^ " }
	    default { append out $tok }
	}
    }
    if {[catch {expr $out} r]} {
	return -code error -errorcode [list ZIBEL FUNCTION $func] \
	    "cannot read function \"$func\": $r"
    }
    expr {$r ? 1 : 0}
}

package provide zibel::cell 0.1
