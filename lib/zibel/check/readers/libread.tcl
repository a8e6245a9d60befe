# libread.tcl --
#
#	The sign-off's own Liberty reader.  It shares no code with the
#	characterisation's reader and writer (lib/zibel/write/liberty.tcl), so that
#	a fault there shows as a difference instead of cancelling out.  It
#	reads the written files whole, and one cell group at a time out of
#	the kit's shipped Liberty.
#
#	Data representation: a group is a dict
#	    type      e.g. cell
#	    name      its first argument ("" when it has none)
#	    line      the line it starts on
#	    attrs     list of {name value kind}: kind simple (the value a
#	              string) or complex (the value a list of its arguments);
#	              a name may repeat (voltage_map)
#	    groups    list of child groups
#	A table is a dict index_1 index_2 values (values a list of rows,
#	one row per index_1 value).  A cell as the checks see it (cellinfo)
#	is a dict name, inputs (pin -> dict capacitance rise fall), outputs
#	(pin -> function), arcs (list of dict from to sense when tables,
#	tables a dict of the four NLDM tables by Liberty name).

namespace eval zibel::libread {
    namespace export file kitcell cells children cellinfo attr table canonical
    namespace ensemble create

    variable tables {cell_rise cell_fall rise_transition fall_transition}
}

# zibel::libread::Tokens --
#	Splits Liberty text into tokens {text line quoted}.
# Errors: ZIBEL CHECK LIBERTY naming the file and line for an unclosed
#	comment or string or a character that Liberty does not use.
proc zibel::libread::Tokens {text file {line0 1}} {
    set out {}
    set line $line0
    set pos 0
    set n [string length $text]
    set re {\A(?:(\s+)|(\\\n)|(/\*)|(//[^\n]*)|("(?:[^"\\]|\\.|\\\n)*")|([(){}:;,])|([^\s(){}:;,"\\/]+|/(?![*/])))}
    while {$pos < $n} {
	if {![regexp -start $pos -indices $re $text all sp cont com lc str p w]} {
	    if {[string range $text $pos [expr {$pos + 1}]] eq "/*"} {
		return -code error -errorcode [list ZIBEL CHECK LIBERTY $file $line] \
		    "Liberty file $file, line $line: comment is not closed"
	    }
	    if {[string index $text $pos] eq "\""} {
		return -code error -errorcode [list ZIBEL CHECK LIBERTY $file $line] \
		    "Liberty file $file, line $line: string is not closed"
	    }
	    return -code error -errorcode [list ZIBEL CHECK LIBERTY $file $line] \
		"Liberty file $file, line $line: cannot read\
		\"[string range $text $pos [expr {$pos + 10}]]\""
	}
	lassign $all a b
	set s [string range $text $a $b]
	if {[lindex $com 0] >= 0} {
	    set end [string first */ $text [expr {$b + 1}]]
	    if {$end < 0} {
		return -code error -errorcode [list ZIBEL CHECK LIBERTY $file $line] \
		    "Liberty file $file, line $line: comment is not closed"
	    }
	    incr line [regexp -all \n [string range $text $a $end]]
	    set pos [expr {$end + 2}]
	    continue
	}
	if {[lindex $str 0] >= 0} {
	    lappend out [list [string map {"\\\n" ""} [string range $s 1 end-1]] $line 1]
	} elseif {[lindex $p 0] >= 0 || [lindex $w 0] >= 0} {
	    lappend out [list $s $line 0]
	}
	incr line [regexp -all \n $s]
	set pos [expr {$b + 1}]
    }
    return $out
}

# zibel::libread::Parse --
#	Parses tokens into one top-level group.
# Arguments: toks; file.
# Result: the group.
proc zibel::libread::Parse {toks file} {
    set i 0
    set g [Group $toks i $file]
    if {$i < [llength $toks]} {
	lassign [lindex $toks $i] t l
	return -code error -errorcode [list ZIBEL CHECK LIBERTY $file $l] \
	    "Liberty file $file, line $l: \"$t\" after the end of the library"
    }
    return $g
}

# zibel::libread::Expect --
#	The next token, which must be one of a set of punctuation marks.
proc zibel::libread::Expect {toks iVar file want what} {
    upvar 1 $iVar i
    if {$i >= [llength $toks]} {
	set l [expr {[llength $toks] ? [lindex $toks end 1] : 1}]
	return -code error -level 2 -errorcode [list ZIBEL CHECK LIBERTY $file $l] \
	    "Liberty file $file, line $l: the file ends inside $what"
    }
    lassign [lindex $toks $i] t l q
    if {$q || $t ni $want} {
	return -code error -level 2 -errorcode [list ZIBEL CHECK LIBERTY $file $l] \
	    "Liberty file $file, line $l: \"$t\" where [join $want { or }] belongs ($what)"
    }
    incr i
    return $t
}

# zibel::libread::Group --
#	Parses "type (args) { ... }" from token i on.
proc zibel::libread::Group {toks iVar file} {
    upvar 1 $iVar i
    if {$i >= [llength $toks]} {
	return -code error -errorcode [list ZIBEL CHECK LIBERTY $file 1] \
	    "Liberty file $file holds no group"
    }
    lassign [lindex $toks $i] type line q
    incr i
    Expect $toks i $file ( "the arguments of $type"
    set args [Args $toks i $file $type]
    Expect $toks i $file [list "\{"] "the group $type"
    set attrs {}
    set groups {}
    while 1 {
	if {$i >= [llength $toks]} {
	    return -code error -errorcode [list ZIBEL CHECK LIBERTY $file $line] \
		"Liberty file $file, line $line: group $type is not closed"
	}
	lassign [lindex $toks $i] t l q
	if {!$q && $t eq "\}"} {
	    incr i
	    break
	}
	if {$q || [string first $t "(){}:;,"] >= 0} {
	    return -code error -errorcode [list ZIBEL CHECK LIBERTY $file $l] \
		"Liberty file $file, line $l: \"$t\" where a name belongs"
	}
	if {$i + 1 >= [llength $toks]} {
	    return -code error -errorcode [list ZIBEL CHECK LIBERTY $file $l] \
		"Liberty file $file, line $l: the file ends after \"$t\""
	}
	lassign [lindex $toks [expr {$i + 1}]] next nl nq
	if {!$nq && $next eq ":"} {
	    incr i 2
	    if {$i >= [llength $toks]} {
		return -code error -errorcode [list ZIBEL CHECK LIBERTY $file $l] \
		    "Liberty file $file, line $l: attribute $t has no value"
	    }
	    lassign [lindex $toks $i] v vl vq
	    if {!$vq && [string first $v "(){}:;,"] >= 0} {
		return -code error -errorcode [list ZIBEL CHECK LIBERTY $file $vl] \
		    "Liberty file $file, line $vl: attribute $t has no value"
	    }
	    incr i
	    Expect $toks i $file {;} "attribute $t"
	    lappend attrs [list $t $v simple]
	} elseif {!$nq && $next eq "("} {
	    # A complex attribute "name (args);" or a child group.
	    set j [expr {$i + 2}]
	    set depth 1
	    while {$j < [llength $toks] && $depth > 0} {
		lassign [lindex $toks $j] u ul uq
		if {!$uq && $u eq "("} {
		    incr depth
		} elseif {!$uq && $u eq ")"} {
		    incr depth -1
		}
		incr j
	    }
	    if {$j >= [llength $toks]} {
		return -code error -errorcode [list ZIBEL CHECK LIBERTY $file $l] \
		    "Liberty file $file, line $l: the file ends inside $t"
	    }
	    lassign [lindex $toks $j] after al aq
	    if {!$aq && $after eq "\{"} {
		lappend groups [Group $toks i $file]
	    } else {
		incr i 2
		set cargs [Args $toks i $file $t]
		Expect $toks i $file {;} "attribute $t"
		lappend attrs [list $t $cargs complex]
	    }
	} else {
	    return -code error -errorcode [list ZIBEL CHECK LIBERTY $file $l] \
		"Liberty file $file, line $l: cannot read \"$t $next\""
	}
    }
    dict create type $type name [lindex $args 0] line $line attrs $attrs groups $groups
}

# zibel::libread::Args --
#	Arguments up to the closing parenthesis (the opening one read).
proc zibel::libread::Args {toks iVar file what} {
    upvar 1 $iVar i
    set args {}
    set want value
    while 1 {
	if {$i >= [llength $toks]} {
	    return -code error -errorcode [list ZIBEL CHECK LIBERTY $file [lindex $toks end 1]] \
		"Liberty file $file: the file ends inside the arguments of $what"
	}
	lassign [lindex $toks $i] t l q
	incr i
	if {!$q && $t eq ")"} {
	    return $args
	}
	if {!$q && $t eq ","} {
	    if {$want eq "value"} {
		return -code error -errorcode [list ZIBEL CHECK LIBERTY $file $l] \
		    "Liberty file $file, line $l: an empty argument of $what"
	    }
	    set want value
	    continue
	}
	if {!$q && [string first $t "(){}:;"] >= 0} {
	    return -code error -errorcode [list ZIBEL CHECK LIBERTY $file $l] \
		"Liberty file $file, line $l: \"$t\" in the arguments of $what"
	}
	if {$want ne "value"} {
	    return -code error -errorcode [list ZIBEL CHECK LIBERTY $file $l] \
		"Liberty file $file, line $l: two arguments of $what without a comma"
	}
	lappend args $t
	set want comma
    }
}

# zibel::libread::file --
#	Reads a Liberty file whole.
# Arguments: path.
# Result: the library group.
# Errors: ZIBEL CHECK LIBERTY naming the file (and line).
proc zibel::libread::file {path} {
    if {[catch {open $path r} f]} {
	return -code error -errorcode [list ZIBEL CHECK LIBERTY $path] \
	    "Liberty file $path cannot be read"
    }
    set text [read $f]
    close $f
    set g [Parse [Tokens $text $path] $path]
    if {[dict get $g type] ne "library"} {
	return -code error -errorcode [list ZIBEL CHECK LIBERTY $path] \
	    "Liberty file $path: its top group is [dict get $g type], not library"
    }
    return $g
}

# zibel::libread::kitcell --
#	One cell group out of the kit's shipped Liberty, found by its
#	opening line "cell (NAME) {" and read up to its closing brace.
# Arguments: path, the kit file; cell.
# Result: the cell group.
# Errors: ZIBEL CHECK LIBERTY naming the file when the cell is missing.
proc zibel::libread::kitcell {path cell} {
    if {[catch {open $path r} f]} {
	return -code error -errorcode [list ZIBEL CHECK LIBERTY $path] \
	    "Liberty file $path cannot be read"
    }
    set text [read $f]
    close $f
    if {![regexp -indices -line "^\\s*cell\\s*\\(\\s*\"?$cell\"?\\s*\\)\\s*\{" $text m]} {
	return -code error -errorcode [list ZIBEL CHECK LIBERTY $path $cell] \
	    "kit Liberty $path has no cell $cell"
    }
    set a [lindex $m 0]
    set line [expr {1 + [regexp -all \n [string range $text 0 $a]]}]
    # The group ends at the brace that closes it; braces inside strings
    # and comments do not occur in the kit's cell groups, and the parser
    # below reads the cut text whole, so a wrong cut is an error.
    set depth 0
    set end -1
    foreach {m} [regexp -all -inline -indices -start $a {[{}]} $text] {
	set k [lindex $m 0]
	if {[string index $text $k] eq "\{"} {
	    incr depth
	} else {
	    incr depth -1
	    if {$depth == 0} {
		set end $k
		break
	    }
	}
    }
    if {$end < 0} {
	return -code error -errorcode [list ZIBEL CHECK LIBERTY $path $cell] \
	    "kit Liberty $path: cell $cell is not closed"
    }
    Parse [Tokens [string range $text $a $end] $path $line] $path
}

# zibel::libread::cells --
# Result: the cell groups of a library group.
proc zibel::libread::cells {lib} {
    children $lib cell
}

# zibel::libread::children --
# Result: the child groups of a type.
proc zibel::libread::children {g type} {
    set out {}
    foreach c [dict get $g groups] {
	if {[dict get $c type] eq $type} {
	    lappend out $c
	}
    }
    return $out
}

# zibel::libread::attr --
#	A simple or complex attribute of a group.
# Arguments: g; name; args, a default (when absent; without one an
#	absent attribute is an error naming the group's line).
# Result: the value.
proc zibel::libread::attr {g name args} {
    set hit [lsearch -index 0 -exact [dict get $g attrs] $name]
    if {$hit >= 0} {
	return [lindex [dict get $g attrs] $hit 1]
    }
    if {[llength $args]} {
	return [lindex $args 0]
    }
    return -code error -errorcode [list ZIBEL CHECK LIBERTY] \
	"[dict get $g type] [dict get $g name] (line [dict get $g line]) has no $name"
}

# zibel::libread::Numbers --
#	The numbers of a Liberty number list ("0.1, 0.2").
proc zibel::libread::Numbers {s where} {
    set out {}
    foreach w [split $s ,] {
	set w [string trim $w]
	if {![string is double -strict $w]} {
	    return -code error -errorcode [list ZIBEL CHECK LIBERTY] \
		"$where: \"$w\" is not a number"
	}
	lappend out [expr {double($w)}]
    }
    return $out
}

# zibel::libread::table --
#	A table group (cell_rise ...) as index_1, index_2 and rows.
# Arguments: g, the table group.
# Result: a table dict.
# Errors: when an index or a row is missing, not numbers, or the rows
#	do not match the index.
proc zibel::libread::table {g} {
    set where "[dict get $g type] at line [dict get $g line]"
    set i1 [Numbers [join [attr $g index_1] ,] "$where, index_1"]
    set i2 [Numbers [join [attr $g index_2] ,] "$where, index_2"]
    set rows [lmap r [attr $g values] {Numbers $r "$where, values"}]
    if {[llength $rows] != [llength $i1]} {
	return -code error -errorcode [list ZIBEL CHECK LIBERTY] \
	    "$where: [llength $rows] rows for [llength $i1] index_1 values"
    }
    foreach r $rows {
	if {[llength $r] != [llength $i2]} {
	    return -code error -errorcode [list ZIBEL CHECK LIBERTY] \
		"$where: a row of [llength $r] values for [llength $i2] index_2 values"
	}
    }
    dict create index_1 $i1 index_2 $i2 values $rows
}

# zibel::libread::cellinfo --
#	A cell group as the checks see it.
# Arguments: c, the cell group; file, for messages.
# Result: dict name inputs outputs arcs (see the file header).
# Errors: ZIBEL CHECK LIBERTY naming the file for a missing or
#	unreadable entry.
proc zibel::libread::cellinfo {c file} {
    variable tables
    set ins {}
    set outs {}
    set arcs {}
    if {[catch {
	foreach pin [children $c pin] {
	    set name [dict get $pin name]
	    switch -- [attr $pin direction] {
		input {
		    set d {}
		    foreach {k a} {capacitance capacitance rise rise_capacitance fall fall_capacitance} {
			set v [attr $pin $a]
			if {![string is double -strict $v]} {
			    error "pin $name: $a \"$v\" is not a number"
			}
			dict set d $k [expr {double($v)}]
		    }
		    dict set ins $name $d
		}
		output {
		    dict set outs $name [attr $pin function]
		    foreach t [children $pin timing] {
			set tb {}
			foreach type $tables {
			    set tg [children $t $type]
			    if {[llength $tg] != 1} {
				error "pin $name, timing of [attr $t related_pin {}]:\
				    [llength $tg] $type tables"
			    }
			    dict set tb $type [table [lindex $tg 0]]
			}
			lappend arcs [dict create from [attr $t related_pin] to $name \
			    sense [attr $t timing_sense] when [attr $t when {}] tables $tb]
		    }
		}
		default {
		    error "pin $name has direction [attr $pin direction]"
		}
	    }
	}
    } err]} {
	return -code error -errorcode [list ZIBEL CHECK LIBERTY $file] \
	    "Liberty file $file, cell [dict get $c name]: $err"
    }
    dict create name [dict get $c name] inputs $ins outputs $outs arcs $arcs
}

# zibel::libread::canonical --
#	A group as a canonical string: line numbers dropped, numbers (also
#	those in a quoted list such as "0.1, 0.2") written as doubles, so
#	that two files that say the same thing compare equal.
proc zibel::libread::canonical {g} {
    set attrs {}
    foreach a [dict get $g attrs] {
	lassign $a n v kind
	if {$kind eq "simple"} {
	    lappend attrs [list $n [Canon $v] simple]
	} else {
	    lappend attrs [list $n [lmap x $v {Canon $x}] complex]
	}
    }
    list [dict get $g type] [dict get $g name] $attrs \
	[lmap c [dict get $g groups] {canonical $c}]
}

# zibel::libread::Canon --
#	One value in canonical form: a number or a comma-separated list of
#	numbers as doubles, anything else as it is.
proc zibel::libread::Canon {x} {
    set parts [split $x ,]
    foreach p $parts {
	if {![string is double -strict [string trim $p]]} {
	    return $x
	}
    }
    join [lmap p $parts {expr {double([string trim $p])}}] ,
}

package provide zibel::libread 0.1
