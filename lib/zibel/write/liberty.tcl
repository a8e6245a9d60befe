# liberty.tcl --
#
#	Writes Liberty (part of package zibel::liberty; the reader is
#	libparse.tcl): the text of a library of char results on the kit's
#	header, written whole or not at all (zibel::file write).
#
#	Data representation: groups as libparse.tcl reads them.

package require zibel::file
package require zibel::stamp
package require zibel::cell
package require zibel::run

# zibel::liberty::PowerUnit --
#	The leakage_power_unit of a header, in W.
# Arguments: head, a header dict (header).
# Result: the unit in W, e.g. 1e-12 for "1pW".
# Errors: ZIBEL LIBERTY naming the header's file when the unit is missing
#	or is not 1, 10 or 100 of W, mW, uW, nW, pW or fW.
proc zibel::liberty::PowerUnit {head} {
    set file [expr {[dict exists $head file] ? [dict get $head file] : "(a header without its file)"}]
    set unit {}
    foreach a [dict get $head attrs] {
	if {[lindex $a 0] eq "leakage_power_unit"} {
	    set unit [lindex $a 2]
	}
    }
    set scale {{} 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp {^\s*(1|10|100)\s*([munpf]?)W\s*$} $unit -> n prefix]} {
	return -code error -errorcode [list ZIBEL LIBERTY $file leakage_power_unit] \
	    "kit Liberty $file: leakage_power_unit \"$unit\" cannot be read\
	    (Zibel reads 1, 10 or 100 of W, mW, uW, nW, pW or fW)"
    }
    expr {$n * [dict get $scale $prefix]}
}

# zibel::liberty::Greatest --
#	The greatest value of an index of a table, as the table holds it.
# Arguments: t, a table dict; key, index_1 or index_2.
proc zibel::liberty::Greatest {t key} {
    lindex [lsort -real [dict get $t $key]] end
}

# zibel::liberty::Covered --
#	How far every written table of some arcs reaches along an index: the
#	least, over the tables, of each table's greatest value of the index,
#	so that every table covers the value.
# Arguments: arcs, arcs of a char result (each with its tables); key,
#	index_1 (input transition, ns) or index_2 (load, pF).
# Result: the value as the table holds it; empty when the arcs hold no
#	table.
proc zibel::liberty::Covered {arcs key} {
    set least {}
    foreach a $arcs {
	dict for {type t} [dict get $a tables] {
	    set g [Greatest $t $key]
	    if {$least eq {} || $g < $least} {
		set least $g
	    }
	}
    }
    return $least
}

# zibel::liberty::Leakage --
#	The leakage states of a char result, checked against its inputs.
# Arguments: c, a char result.
# Result: list of {when value} (value in W), one per input state.
# Errors: ZIBEL DATA naming the cell when the result holds no leakage, a
#	state is missing, named twice or unknown, or a value is not a finite
#	number of 0 or more.
proc zibel::liberty::Leakage {c} {
    set cell "[dict get $c cell] ([dict get $c view])"
    if {![dict exists $c leakage]} {
	return -code error -errorcode [list ZIBEL DATA [dict get $c cell]] \
	    "char result of $cell holds no leakage: characterise it again"
    }
    set ins [dict get $c logic inputs]
    set want {}
    foreach v [zibel::cell vectors $ins] {
	lappend want [zibel::cell term $v]
    }
    set seen {}
    foreach s [dict get $c leakage] {
	lassign $s when value
	if {$when ni $want} {
	    return -code error -errorcode [list ZIBEL DATA [dict get $c cell]] \
		"char result of $cell: leakage state \"$when\" is not an input\
		state of [join $ins {, }]"
	}
	if {$when in $seen} {
	    return -code error -errorcode [list ZIBEL DATA [dict get $c cell]] \
		"char result of $cell: leakage state \"$when\" is there twice"
	}
	if {![zibel::run number $value] || $value < 0} {
	    return -code error -errorcode [list ZIBEL DATA [dict get $c cell]] \
		"char result of $cell: leakage of state \"$when\" is \"$value\",\
		not a finite power of 0 W or more"
	}
	lappend seen $when
    }
    foreach w $want {
	if {$w ni $seen} {
	    return -code error -errorcode [list ZIBEL DATA [dict get $c cell]] \
		"char result of $cell: leakage state \"$w\" is missing"
	}
    }
    dict get $c leakage
}

# zibel::liberty::Value --
#	A simple attribute's value as Liberty writes it.
proc zibel::liberty::Value {v} {
    if {[string is double -strict $v] || [regexp {^[A-Za-z_][A-Za-z0-9_]*$} $v]} {
	return $v
    }
    return "\"$v\""
}

# zibel::liberty::Attr --
#	One attribute line.
proc zibel::liberty::Attr {indent a} {
    lassign $a name kind value
    if {$kind eq "complex"} {
	set parts [lmap v $value {
	    expr {[string is double -strict $v] ? $v : "\"$v\""}
	}]
	return "$indent$name ([join $parts {, }]);\n"
    }
    return "$indent$name : [Value $value];\n"
}

# zibel::liberty::Table --
#	A table group.
proc zibel::liberty::Table {indent type template t} {
    set out "$indent$type ($template) \{\n"
    append out "$indent  index_1 (\"[join [dict get $t index_1] {, }]\");\n"
    append out "$indent  index_2 (\"[join [dict get $t index_2] {, }]\");\n"
    append out "$indent  values ( \\\n"
    set rows [lmap r [dict get $t values] {
	string cat "$indent    \"" [join $r {, }] "\""
    }]
    append out "[join $rows ", \\\n"] \\\n$indent  );\n"
    append out "$indent\}\n"
}

# zibel::liberty::text --
#	The text of a Liberty library of characterised cells: a comment
#	stamp at the top (zibel::stamp: Zibel, its revision, the date, the
#	command; and the corner), the kit's header attributes, then
#	default_max_transition, the input transition that every written
#	table of every cell covers (the least over the cells of Covered),
#	the operating conditions, the table templates and the cells (Cell).
# Arguments: name, the library name; head, a header dict (header);
#	corner, a corner dict; cells, list of char results (char.tcl).
# Result: Liberty text.
# Errors: ZIBEL LIBERTY naming the header's file when its
#	leakage_power_unit cannot be read; ZIBEL DATA naming the cell when a
#	char result's leakage is missing or wrong (Leakage).
proc zibel::liberty::text {name head corner cells} {
    set unit [PowerUnit $head]
    set st [zibel::stamp get]
    # The command goes into a comment: a "*/" in it would end the comment.
    set cmd [string map {*/ "* /"} [dict get $st command]]
    set out "/* Written by [dict get $st tool] from its own ngspice runs and effort fits.\n"
    append out "   Corner [dict get $corner name]: [dict get $corner mos],\
	[dict get $corner vdd] V, [dict get $corner temp] C.\n"
    append out "   [dict get $st tool] revision [dict get $st revision],\
	written [dict get $st date] by the command: $cmd\n"
    append out "   Header attributes are the kit's\
	[dict get $corner kitlib] header's (Zibel specification, 2.1);\n"
    append out "   default_max_transition, max_transition, max_capacitance and\
	leakage are Zibel's. */\n"
    append out "library ($name) \{\n"
    foreach a [dict get $head attrs] {
	append out [Attr "  " $a]
    }
    # The input transition that every table of every cell covers: the
    # least, over the cells, of the least greatest index_1 of its tables.
    set dmt {}
    foreach c $cells {
	set g [Covered [dict get $c arcs] index_1]
	if {$g ne {} && ($dmt eq {} || $g < $dmt)} {
	    set dmt $g
	}
    }
    if {$dmt ne {}} {
	append out "  default_max_transition : $dmt;\n"
    }
    lassign [dict get $head opcond] ocname ocattrs
    append out "  operating_conditions ($ocname) \{\n"
    foreach a $ocattrs {
	append out [Attr "    " $a]
    }
    append out "  \}\n"
    append out "  default_operating_conditions : $ocname;\n"
    append out "  voltage_map (VDD, [dict get $corner vdd]);\n"
    append out "  voltage_map (VSS, 0);\n"
    set templates {}
    foreach c $cells {
	foreach a [dict get $c arcs] {
	    dict for {type t} [dict get $a tables] {
		set tn zibel_[llength [dict get $t index_1]]x[llength [dict get $t index_2]]
		if {![dict exists $templates $tn]} {
		    dict set templates $tn $t
		}
	    }
	}
    }
    # A template of each table size, with the index of its first table;
    # every table writes its own index too.
    dict for {tn t} $templates {
	append out "  lu_table_template ($tn) \{\n"
	append out "    variable_1 : input_net_transition;\n"
	append out "    variable_2 : total_output_net_capacitance;\n"
	append out "    index_1 (\"[join [dict get $t index_1] {, }]\");\n"
	append out "    index_2 (\"[join [dict get $t index_2] {, }]\");\n"
	append out "  \}\n"
    }
    foreach c $cells {
	append out [Cell $c $unit]
    }
    append out "\}\n"
}

# zibel::liberty::Cell --
#	One cell group: its area, its leakage (cell_leakage_power, the mean
#	over the input states, each state equally likely, and one
#	leakage_power group per state), its pins.  An output pin's
#	max_capacitance and max_transition, and an input pin's
#	max_transition, are how far every written table of the pin's arcs
#	reaches along index_2 and index_1 (Covered); a pin with no written
#	arc takes the reach of the cell's written tables, and a cell with
#	none (all its arcs left out) gets none.
# Arguments: c, a char result; unit, the leakage_power_unit in W.
proc zibel::liberty::Cell {c unit} {
    set logic [dict get $c logic]
    set leak [Leakage $c]
    set out "  cell ([dict get $c cell]) \{\n"
    # A cell with no layout yet (the project's own) has no area to write.
    if {[dict get $c area] ne {}} {
	append out "    area : [format %.4f [dict get $c area]];\n"
    }
    set sum 0.0
    foreach s $leak {
	set sum [expr {$sum + [lindex $s 1]}]
    }
    append out "    cell_leakage_power : [format %.6g [expr {$sum / [llength $leak] / $unit}]];\n"
    foreach s $leak {
	lassign $s when value
	append out "    leakage_power () \{\n"
	append out "      when : \"$when\";\n"
	append out "      value : [format %.6g [expr {$value / $unit}]];\n"
	append out "    \}\n"
    }
    append out "    pg_pin (VDD) \{\n      voltage_name : VDD;\n      pg_type : primary_power;\n    \}\n"
    append out "    pg_pin (VSS) \{\n      voltage_name : VSS;\n      pg_type : primary_ground;\n    \}\n"
    foreach pin [dict get $logic inputs] {
	set cap [dict get $c caps $pin]
	append out "    pin ($pin) \{\n"
	append out "      direction : input;\n"
	append out "      related_power_pin : VDD;\n"
	append out "      related_ground_pin : VSS;\n"
	append out "      capacitance : [format %.6g [dict get $cap max]];\n"
	append out "      rise_capacitance : [format %.6g [dict get $cap rise]];\n"
	append out "      fall_capacitance : [format %.6g [dict get $cap fall]];\n"
	set mt [Covered [Arcs $c in $pin] index_1]
	if {$mt ne {}} {
	    append out "      max_transition : $mt;\n"
	}
	append out "    \}\n"
    }
    foreach pin [dict get $logic outputs] {
	append out "    pin ($pin) \{\n"
	append out "      direction : output;\n"
	append out "      related_power_pin : VDD;\n"
	append out "      related_ground_pin : VSS;\n"
	append out "      function : \"[dict get $logic functions $pin]\";\n"
	set mc [Covered [Arcs $c out $pin] index_2]
	set mt [Covered [Arcs $c out $pin] index_1]
	if {$mc ne {}} {
	    append out "      max_capacitance : $mc;\n"
	    append out "      max_transition : $mt;\n"
	}
	foreach a [dict get $c arcs] {
	    set arc [dict get $a arc]
	    if {[dict get $arc out] ne $pin} {
		continue
	    }
	    append out "      timing () \{\n"
	    append out "        related_pin : \"[dict get $arc in]\";\n"
	    append out "        timing_sense : [dict get $arc sense];\n"
	    append out "        timing_type : combinational;\n"
	    set when [zibel::cell when $arc]
	    if {$when ne {}} {
		append out "        when : \"$when\";\n"
		append out "        sdf_cond : \"$when\";\n"
	    }
	    foreach type {cell_rise rise_transition cell_fall fall_transition} {
		set t [dict get $a tables $type]
		set tn zibel_[llength [dict get $t index_1]]x[llength [dict get $t index_2]]
		append out [Table "        " $type $tn $t]
	    }
	    append out "      \}\n"
	}
	append out "    \}\n"
    }
    append out "  \}\n"
}

# zibel::liberty::Arcs --
#	The written arcs of a cell from or to a pin; when there is none, all
#	the cell's written arcs.
# Arguments: c, a char result; end, in or out; pin.
# Result: a list of arcs of the char result.
proc zibel::liberty::Arcs {c end pin} {
    set res {}
    foreach a [dict get $c arcs] {
	if {[dict get $a arc $end] eq $pin} {
	    lappend res $a
	}
    }
    if {![llength $res]} {
	return [dict get $c arcs]
    }
    return $res
}

# zibel::liberty::write --
#	Writes a Liberty file whole or not at all: the text goes to a
#	temporary file beside the target, which is renamed over it.
# Arguments: file; text.
# Result: the file's path.
proc zibel::liberty::write {file text} {
    zibel::file write $file $text {ZIBEL LIBERTY} "Liberty file"
}

package provide zibel::liberty 0.1
