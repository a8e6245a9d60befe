# liberty.tcl --
#
#	Reads and writes Liberty.  The reader is a small parser of the whole
#	syntax that the kit's and Zibel's files use: groups "type (args) {",
#	simple attributes "name : value ;", complex attributes
#	"name (args) ;", comments and line continuations.  The writer writes
#	a Liberty file whole or not at all (to a temporary name, then renamed).
#
#	Data representation: a group is a list {type args attrs groups}:
#	    type    group type, e.g. cell
#	    args    list of its arguments, e.g. {sg13g2_inv_1}
#	    attrs   list of {name kind value}, kind "simple" (value a string)
#	            or "complex" (value a list of strings)
#	    groups  list of child groups
#	Numbers in strings such as values ("0.1, 0.2") are split by Numbers.

package require zibel::file
package require zibel::stamp

namespace eval zibel::liberty {
    namespace export parse read attr attrs groups group numbers cellText \
	header table write text
    namespace ensemble create
}

# zibel::liberty::Tokens --
#	Splits Liberty text into tokens.
# Arguments: text; file, for messages.
# Result: list of tokens, each {kind text line}, kind one of
#	word string punct.
proc zibel::liberty::Tokens {text file} {
    set toks {}
    set line 1
    set i 0
    set n [string length $text]
    while {$i < $n} {
	set c [string index $text $i]
	if {$c eq "\n"} {
	    incr line
	    incr i
	    continue
	}
	if {[string is space $c]} {
	    incr i
	    continue
	}
	if {$c eq "\\"} {
	    incr i
	    continue
	}
	if {$c eq "/" && [string index $text [expr {$i + 1}]] eq "*"} {
	    set j [string first "*/" $text [expr {$i + 2}]]
	    if {$j < 0} {
		return -code error -errorcode [list ZIBEL LIBERTY $file $line] \
		    "Liberty file $file, line $line: comment is not closed"
	    }
	    incr line [regexp -all \n [string range $text $i $j]]
	    set i [expr {$j + 2}]
	    continue
	}
	if {$c eq "/" && [string index $text [expr {$i + 1}]] eq "/"} {
	    set j [string first \n $text $i]
	    if {$j < 0} {
		set j $n
	    }
	    set i $j
	    continue
	}
	if {$c eq "\""} {
	    set j [expr {$i + 1}]
	    set opened $line
	    set s {}
	    while {$j < $n} {
		set d [string index $text $j]
		if {$d eq "\\" && [string index $text [expr {$j + 1}]] eq "\n"} {
		    incr line
		    incr j 2
		    continue
		}
		if {$d eq "\""} {
		    break
		}
		if {$d eq "\n"} {
		    incr line
		}
		append s $d
		incr j
	    }
	    if {$j >= $n} {
		return -code error -errorcode [list ZIBEL LIBERTY $file $opened] \
		    "Liberty file $file, line $opened: string is not closed"
	    }
	    lappend toks [list string $s $opened]
	    set i [expr {$j + 1}]
	    continue
	}
	if {[string first $c "(){}:;,"] >= 0} {
	    lappend toks [list punct $c $line]
	    incr i
	    continue
	}
	if {[regexp -start $i -indices {\A[^\s(){}:;,"\\]+} $text r]} {
	    lassign $r a b
	    lappend toks [list word [string range $text $a $b] $line]
	    set i [expr {$b + 1}]
	    continue
	}
	return -code error -errorcode [list ZIBEL LIBERTY $file $line] \
	    "Liberty file $file, line $line: cannot read \"$c\""
    }
    return $toks
}

# zibel::liberty::parse --
#	Parses Liberty text holding one top-level group.
# Arguments: text; file, named in errors.
# Result: the top group.
# Errors: ZIBEL LIBERTY naming the file and line.
proc zibel::liberty::parse {text {file <text>}} {
    variable toks
    variable pos
    variable fname
    set fname $file
    set toks [Tokens $text $file]
    set pos 0
    if {![llength $toks]} {
	return -code error -errorcode [list ZIBEL LIBERTY $file 0] \
	    "Liberty file $file holds no group"
    }
    set g [Statement]
    if {[lindex $g 0] ne "group"} {
	Fail "expected a group at the top"
    }
    if {$pos < [llength $toks]} {
	Next
	Fail "text after the end of the top group"
    }
    set toks {}
    lindex $g 1
}

# zibel::liberty::Fail --
#	Raises a parse error at the current token.
proc zibel::liberty::Fail {msg} {
    variable toks
    variable pos
    variable fname
    # The line of the token read last: the one the message is about.
    set line [lindex $toks [expr {max(0, min($pos - 1, [llength $toks] - 1))}] 2]
    return -code error -level 2 -errorcode [list ZIBEL LIBERTY $fname $line] \
	"Liberty file $fname, line $line: $msg"
}

# zibel::liberty::Next --
#	The current token and a step past it.
proc zibel::liberty::Next {} {
    variable toks
    variable pos
    if {$pos >= [llength $toks]} {
	Fail "unexpected end of file"
    }
    set t [lindex $toks $pos]
    incr pos
    return $t
}

# zibel::liberty::Peek --
#	The current token's text, or empty at the end.
proc zibel::liberty::Peek {} {
    variable toks
    variable pos
    lindex $toks $pos 1
}

# zibel::liberty::Statement --
#	Parses one statement.
# Result: {group G}, {simple name value} or {complex name args}.
proc zibel::liberty::Statement {} {
    set t [Next]
    lassign $t kind name
    if {$kind ne "word"} {
	Fail "expected a name, found \"$name\""
    }
    set p [Next]
    switch -- [lindex $p 1] {
	: {
	    set v [Next]
	    if {[lindex $v 0] eq "punct"} {
		Fail "attribute $name has no value"
	    }
	    set value [lindex $v 1]
	    # An expression value may span several words (a + b).
	    while {[Peek] ni [list ";" "\}" ""]} {
		set w [Next]
		if {[lindex $w 0] eq "punct" && [lindex $w 1] ni {( )}} {
		    Fail "attribute $name: unexpected \"[lindex $w 1]\""
		}
		append value " " [lindex $w 1]
	    }
	    if {[Peek] eq ";"} {
		Next
	    }
	    return [list simple $name $value]
	}
	( {
	    set args {}
	    while {[Peek] ne ")"} {
		set a [Next]
		if {[lindex $a 1] eq "," && [lindex $a 0] eq "punct"} {
		    continue
		}
		if {[lindex $a 0] eq "punct"} {
		    Fail "$name: unexpected \"[lindex $a 1]\" in arguments"
		}
		lappend args [lindex $a 1]
	    }
	    Next
	    if {[Peek] eq "\{"} {
		Next
		set attrs {}
		set groups {}
		while {[Peek] ne "\}"} {
		    if {[Peek] eq ""} {
			Fail "group $name ([join $args {, }]) is not closed"
		    }
		    set s [Statement]
		    switch -- [lindex $s 0] {
			group {
			    lappend groups [lindex $s 1]
			}
			simple {
			    lappend attrs [list [lindex $s 1] simple [lindex $s 2]]
			}
			complex {
			    lappend attrs [list [lindex $s 1] complex [lindex $s 2]]
			}
		    }
		}
		Next
		return [list group [list $name $args $attrs $groups]]
	    }
	    if {[Peek] eq ";"} {
		Next
	    }
	    return [list complex $name $args]
	}
	default {
	    Fail "after $name expected \":\" or \"(\", found \"[lindex $p 1]\""
	}
    }
}

# zibel::liberty::read --
#	Reads and parses a Liberty file.
# Arguments: file.
# Result: the library group.
proc zibel::liberty::read {file} {
    if {![file readable $file]} {
	return -code error -errorcode [list ZIBEL LIBERTY $file 0] \
	    "Liberty file $file cannot be read"
    }
    set f [open $file r]
    set text [::read $f]
    close $f
    parse $text $file
}

# zibel::liberty::cellText --
#	The text of one cell group of a large Liberty file, and the library
#	header before the first cell, without parsing the rest.
# Arguments: file; cell.
# Result: {headerText cellText}; cellText is empty when the cell is absent.
proc zibel::liberty::cellText {file cell} {
    if {![file readable $file]} {
	return -code error -errorcode [list ZIBEL LIBERTY $file 0] \
	    "Liberty file $file cannot be read"
    }
    set f [open $file r]
    set text [::read $f]
    close $f
    if {![regexp -indices {\n\s*cell\s*\(} $text first]} {
	return -code error -errorcode [list ZIBEL LIBERTY $file 0] \
	    "Liberty file $file has no cell"
    }
    set head "[string range $text 0 [lindex $first 0]]\n\}\n"
    set ctext {}
    set re [string cat {\n\s*cell\s*\(\s*"?} $cell {"?\s*\)\s*\{}]
    if {[regexp -indices $re $text m]} {
	set depth 0
	set i [string first "\{" $text [lindex $m 0]]
	set n [string length $text]
	for {set j $i} {$j < $n} {incr j} {
	    set c [string index $text $j]
	    if {$c eq "\{"} {
		incr depth
	    } elseif {$c eq "\}"} {
		incr depth -1
		if {$depth == 0} {
		    break
		}
	    }
	}
	set ctext [string range $text [lindex $m 0] $j]
    }
    list $head $ctext
}

# zibel::liberty::attr --
#	The value of an attribute of a group.
# Arguments: g, a group; name; default (when given, returned if absent).
# Result: the value (a string, or a list for a complex attribute).
proc zibel::liberty::attr {g name args} {
    foreach a [lindex $g 2] {
	if {[lindex $a 0] eq $name} {
	    return [lindex $a 2]
	}
    }
    if {[llength $args]} {
	return [lindex $args 0]
    }
    return -code error -errorcode [list ZIBEL LIBERTY ATTR $name] \
	"[lindex $g 0] ([join [lindex $g 1] {, }]) has no attribute $name"
}

# zibel::liberty::attrs --
# Result: the attribute list of a group.
proc zibel::liberty::attrs {g} {
    lindex $g 2
}

# zibel::liberty::groups --
#	Child groups of a type (and first argument, when given).
# Result: list of groups.
proc zibel::liberty::groups {g type {name *}} {
    set out {}
    foreach c [lindex $g 3] {
	if {[lindex $c 0] eq $type && [string match $name [lindex $c 1 0]]} {
	    lappend out $c
	}
    }
    return $out
}

# zibel::liberty::group --
#	The one child group of a type and name; an error when there is none.
proc zibel::liberty::group {g type {name *}} {
    set l [groups $g $type $name]
    if {![llength $l]} {
	return -code error -errorcode [list ZIBEL LIBERTY GROUP $type $name] \
	    "[lindex $g 0] ([join [lindex $g 1] {, }]) has no group $type ($name)"
    }
    lindex $l 0
}

# zibel::liberty::numbers --
#	Numbers of a string such as "0.1, 0.2" or of a list of such strings.
# Result: a flat list of numbers; an error for a word that is not one.
proc zibel::liberty::numbers {value} {
    set out {}
    foreach s $value {
	foreach w [split $s ", "] {
	    if {$w eq {}} {
		continue
	    }
	    if {![string is double -strict $w]} {
		return -code error -errorcode [list ZIBEL LIBERTY NUMBER $w] \
		    "\"$w\" is not a number"
	    }
	    lappend out [expr {double($w)}]
	}
    }
    return $out
}

# zibel::liberty::table --
#	A table group as index and value lists.
# Arguments: g, e.g. a cell_rise group.
# Result: dict index_1 {..} index_2 {..} values {{row} ...}
#	(rows follow index_1).
proc zibel::liberty::table {g} {
    set i1 [numbers [attr $g index_1]]
    set i2 [numbers [attr $g index_2]]
    set rows {}
    foreach r [attr $g values] {
	lappend rows [numbers $r]
    }
    if {[llength $rows] != [llength $i1]} {
	return -code error -errorcode [list ZIBEL LIBERTY TABLE [lindex $g 0]] \
	    "table [lindex $g 0] has [llength $rows] rows for [llength $i1] index_1 values"
    }
    foreach r $rows {
	if {[llength $r] != [llength $i2]} {
	    return -code error -errorcode [list ZIBEL LIBERTY TABLE [lindex $g 0]] \
		"table [lindex $g 0] has a row of [llength $r] for [llength $i2] index_2 values"
	}
    }
    dict create index_1 $i1 index_2 $i2 values $rows
}

# Attributes of the kit's header written unchanged into every file of the
# corner (Zibel specification, section 2.1).
namespace eval zibel::liberty {
    variable headerAttrs {
	delay_model time_unit voltage_unit current_unit
	pulling_resistance_unit leakage_power_unit capacitive_load_unit
	input_threshold_pct_rise input_threshold_pct_fall
	output_threshold_pct_rise output_threshold_pct_fall
	slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
	slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
	slew_derate_from_library nom_process nom_temperature nom_voltage
    }
}

# zibel::liberty::header --
#	The header of the kit's Liberty of a corner, as written by Zibel.
# Arguments: file, the kit's Liberty.
# Result: dict attrs {{name kind value} ...} opcond {name attrs} file
#	(the file read, for messages).
proc zibel::liberty::header {file} {
    variable headerAttrs
    lassign [cellText $file {}] head
    set g [parse $head $file]
    set attrs {}
    foreach name $headerAttrs {
	set found 0
	foreach a [lindex $g 2] {
	    if {[lindex $a 0] eq $name} {
		lappend attrs $a
		set found 1
		break
	    }
	}
	if {!$found} {
	    return -code error -errorcode [list ZIBEL LIBERTY $file $name] \
		"kit Liberty $file has no header attribute $name"
	}
    }
    set def [attr $g default_operating_conditions]
    set oc [group $g operating_conditions $def]
    dict create attrs $attrs opcond [list $def [lindex $oc 2]] file $file
}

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
