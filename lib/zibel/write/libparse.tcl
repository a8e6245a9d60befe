# libparse.tcl --
#
#	Reads Liberty (part of package zibel::liberty): a small parser of the
#	whole syntax that the kit's and Zibel's files use: groups "type (args)
#	{", simple attributes "name : value ;", complex attributes
#	"name (args) ;", comments and line continuations; and the accessors
#	of the parsed groups.  The writer is liberty.tcl.
#
#	Data representation: a group is a list {type args attrs groups}:
#	    type    group type, e.g. cell
#	    args    list of its arguments, e.g. {sg13g2_inv_1}
#	    attrs   list of {name kind value}, kind "simple" (value a string)
#	            or "complex" (value a list of strings)
#	    groups  list of child groups
#	Numbers in strings such as values ("0.1, 0.2") are split by numbers.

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

package provide zibel::liberty 0.1
