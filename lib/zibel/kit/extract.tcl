# extract.tcl --
#
#	Netlists extracted with Magic from the kit's layout (GDS), with their
#	parasitic capacitances: the "extracted" view of a cell.  Magic runs in
#	batch (-dnull -noconsole) with the kit's magicrc and the script
#	templates/extract.tcl.tmpl.
#
#	Two extracted netlists of a cell are compared as sets (compare):
#	Magic numbers its devices as it writes them and lists the coupling
#	capacitors in an order that changes from run to run, so neither
#	instance names nor line order mean anything.
#
#	Data representation: cell's result is the path of the netlist
#	written.  A netlist read for comparison (read) is a dict
#	    file   the file it was read from
#	    ports  the .subckt's port list, in order
#	    mos    dict key -> count; the key is
#	           {model gate bulk {{drain dside} {source sside}} params}
#	           with the drain/source pair sorted, each side carrying its
#	           own area and perimeter (ad/pd or as/ps, as area=...
#	           perimeter=...), and params the other name=value pairs
#	           sorted by name
#	    rc     dict key -> list of values; the key is {C|R {n1 n2}} with
#	           the node pair sorted; values rounded (see valueDigits)
#	    other  dict key -> count for any other device: {letter nodes
#	           model params} with the nodes in their written order (a
#	           capacitor or resistor given by a model, its pair sorted)
#	Parameter and element values are numbers rounded to a number of
#	significant digits and written with %g.

package require zibel::deck
package require zibel::file
package require zibel::kit
package require zibel::netlist

namespace eval zibel::extract {
    namespace export cell compare read
    namespace ensemble create

    # Significant digits of capacitor and resistor values as compared.
    # Magic's .ext file holds a capacitance in aF to six digits (110.278)
    # and ext2spice prints it to five (0.11028f), rounding the last; a
    # netlist of the same layout written by another Magic version may
    # differ in that last printed digit.  Rounded to four digits, a change
    # of about 0.1 % or more shows and a last-digit difference does not
    # (two values within it may still straddle a rounding boundary and be
    # reported).
    variable valueDigits 4
    # Significant digits of device parameters (W, L, areas, perimeters,
    # multipliers): layout geometry is written on the grid, exactly, so
    # these compare as written; six digits only absorb how a number is
    # spelled (0.74u against 740n).
    variable paramDigits 6
    # SPICE scale suffixes (the first letters of a number's suffix).
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3
	u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# zibel::extract::cell --
#	Extracts one kit cell from the kit's GDS.
# Arguments: cell, the cell name; dir, a folder for Magic's files.
# Result: path of the SPICE netlist (dir/cell.spice).
# Errors: ZIBEL TOOL when magic is missing; ZIBEL EXTRACT naming the
#	script when Magic fails or writes no netlist of the cell.
proc zibel::extract::cell {cell dir} {
    if {[auto_execok magic] eq {}} {
	return -code error -errorcode {ZIBEL TOOL magic} "magic is not on PATH"
    }
    file mkdir $dir
    set dir [file normalize $dir]
    set out [file join $dir $cell.spice]
    file delete -force $out
    set script [file join $dir extract_$cell.tcl]
    set text [zibel::deck render extract.tcl.tmpl [dict create \
	CELL $cell GDS [zibel::kit path stdgds] EXTDIR $dir OUT $out]]
    zibel::file write $script $text
    set log [file join $dir extract_$cell.log]
    set rc [catch {exec env -C $dir magic -dnull -noconsole \
	-rcfile [zibel::kit path magicrc] $script >& $log} err]
    if {$rc || ![file exists $out]} {
	return -code error -errorcode [list ZIBEL EXTRACT $script] \
	    "Magic extraction script $script wrote no netlist $out (log $log)"
    }
    # The netlist must hold the cell; netlist::read says so by name.
    zibel::netlist read $out $cell
    return $out
}

# zibel::extract::Number --
#	A SPICE number with its scale suffix (0.2516p, 2.16u, 1meg, 3e-15).
# Arguments: word.
# Result: the value as a double; an error (plain, for the caller to name
#	the file) when the word is not a number.
proc zibel::extract::Number {word} {
    variable scales
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} \
	      $word -> x suffix]} {
	error "\"$word\" is not a number"
    }
    set suffix [string tolower $suffix]
    if {$suffix eq {}} {
	return [expr {double($x)}]
    }
    foreach {s f} $scales {
	if {[string match $s* $suffix]} {
	    return [expr {$x * $f}]
	}
    }
    error "\"$word\" has an unknown scale \"$suffix\""
}

# zibel::extract::Round --
#	A number rounded to some significant digits, as a canonical string.
# Arguments: x, a double; digits.
# Result: the rounded value written with %g (0 for zero).
proc zibel::extract::Round {x digits} {
    format %.${digits}g $x
}

# zibel::extract::Params --
#	name=value words of a device line as a dict with rounded values.
# Arguments: words, the name=value words.
# Result: dict name (lower case) -> rounded value, or the value as
#	written when it does not start as a number does (an expression, a
#	name); an error (plain) for a word that starts as a number and is
#	none, or is not name=value.
proc zibel::extract::Params {words} {
    variable paramDigits
    set out {}
    foreach w $words {
	if {![regexp {^([^=]+)=(.+)$} $w -> name value]} {
	    error "\"$w\" is not name=value"
	}
	if {[regexp {^[-+.0-9]} $value]} {
	    dict set out [string tolower $name] [Round [Number $value] $paramDigits]
	} else {
	    dict set out [string tolower $name] $value
	}
    }
    return $out
}

# zibel::extract::SortedParams --
#	A parameter dict as a list sorted by name.
# Arguments: params, a dict name -> value.
# Result: list of name=value words.
proc zibel::extract::SortedParams {params} {
    set out {}
    foreach k [lsort [dict keys $params]] {
	lappend out $k=[dict get $params $k]
    }
    return $out
}

# zibel::extract::Lines --
#	The logical lines of a SPICE text: comments (* and blank lines)
#	dropped, continuation lines (+) joined.
# Arguments: text.
# Result: list of {lineno words}, lineno the number of the first
#	physical line.
proc zibel::extract::Lines {text} {
    set out {}
    set n 0
    foreach line [split $text \n] {
	incr n
	set line [string trim $line]
	if {$line eq {} || [string index $line 0] eq "*"} {
	    continue
	}
	set words [regexp -all -inline {\S+} $line]
	if {[string index $line 0] eq "+"} {
	    if {![llength $out]} {
		error "line $n continues no line"
	    }
	    set words [regexp -all -inline {\S+} [string range $line 1 end]]
	    lset out end 1 [concat [lindex $out end 1] $words]
	    continue
	}
	lappend out [list $n $words]
    }
    return $out
}

# zibel::extract::Add --
#	Counts a device, or appends an element's value, in one part of a
#	netlist dict.
# Arguments: netVar, the name of the dict in the caller; part (mos, rc or
#	other); key; value, for rc only (appended to the key's list).
# Result: none.
proc zibel::extract::Add {netVar part key {value {}}} {
    upvar 1 $netVar net
    set d [expr {[dict exists $net $part] ? [dict get $net $part] : {}}]
    if {$part eq "rc"} {
	dict lappend d $key $value
    } else {
	dict incr d $key
    }
    dict set net $part $d
}

# zibel::extract::Device --
#	Adds one element or device line to a netlist dict.
# Arguments: netVar, the name of the dict (see the file header) in the
#	caller; words of the line, the instance name first.
# Result: none; an error (plain) when the line cannot be read.
proc zibel::extract::Device {netVar words} {
    variable valueDigits
    upvar 1 $netVar net
    set letter [string toupper [string index [lindex $words 0] 0]]
    set rest [lrange $words 1 end]
    # Nodes and model: the words before the first name=value word.
    set first [lsearch -glob $rest *=*]
    if {$first < 0} {
	set first [llength $rest]
    }
    set pos [lrange $rest 0 $first-1]
    set params [Params [lrange $rest $first end]]
    switch -- $letter {
	C - R {
	    if {[llength $pos] != 3} {
		error "[lindex $words 0] needs two nodes and a value or model,\
		    not \"[join $rest]\""
	    }
	    lassign $pos a b v
	    set pair [lsort [list $a $b]]
	    if {![regexp {^[-+.0-9]} $v]} {
		# A modelled element: its model and parameters say what it is.
		Add net other [list $letter $pair $v [SortedParams $params]]
	    } else {
		Add net rc [list $letter $pair] [Round [Number $v] $valueDigits]
	    }
	}
	M - X {
	    set model [lindex $pos end]
	    set nodes [lrange $pos 0 end-1]
	    if {$letter eq "M" && [llength $nodes] != 4} {
		error "MOS [lindex $words 0] needs four nodes and a model,\
		    not \"[join $rest]\""
	    }
	    if {$model eq {} || [string is double -strict $model]} {
		error "[lindex $words 0] has no model or subcircuit name"
	    }
	    if {[llength $nodes] == 4
		&& ($letter eq "M" || [regexp -nocase {[np]mos} $model])} {
		lassign $nodes d g s b
		set side {}
		foreach {node area perim} [list $d ad pd $s as ps] {
		    set p {}
		    foreach k [list $area $perim] name {area perimeter} {
			if {[dict exists $params $k]} {
			    lappend p $name=[dict get $params $k]
			    dict unset params $k
			}
		    }
		    lappend side [list $node $p]
		}
		set key [list $model $g $b [lsort $side] [SortedParams $params]]
		Add net mos $key
	    } else {
		Add net other [list $letter $nodes $model [SortedParams $params]]
	    }
	}
	default {
	    if {[llength $pos] < 2} {
		error "[lindex $words 0] needs nodes and a model, not \"[join $rest]\""
	    }
	    Add net other [list $letter [lrange $pos 0 end-1] \
		[lindex $pos end] [SortedParams $params]]
	}
    }
}

# zibel::extract::read --
#	Reads one .subckt of an extracted netlist for comparison.
# Arguments: file, the netlist; cell, the subckt name.
# Result: a netlist dict (see the file header).
# Errors: ZIBEL EXTRACT COMPARE naming the file, when it cannot be read,
#	has no .subckt of the cell, the .subckt has no .ends, or a line of
#	it cannot be read (with its line number).
proc zibel::extract::read {file cell} {
    if {![file isfile $file] || ![file readable $file]} {
	return -code error -errorcode [list ZIBEL EXTRACT COMPARE $file] \
	    "extracted netlist $file cannot be read"
    }
    if {[catch {
	set f [open $file r]
	set text [::read $f]
	close $f
    } err]} {
	return -code error -errorcode [list ZIBEL EXTRACT COMPARE $file] \
	    "extracted netlist $file cannot be read: $err"
    }
    if {[catch {Lines $text} lines]} {
	return -code error -errorcode [list ZIBEL EXTRACT COMPARE $file] \
	    "extracted netlist $file: $lines"
    }
    set net [dict create file $file ports {} mos {} rc {} other {}]
    set state before
    foreach l $lines {
	lassign $l n words
	set key [string tolower [lindex $words 0]]
	if {$state eq "before"} {
	    if {$key eq ".subckt" && [lindex $words 1] eq $cell} {
		set state inside
		set start $n
		set ports {}
		foreach w [lrange $words 2 end] {
		    if {[string first = $w] >= 0 || [string tolower $w] eq "params:"} {
			break
		    }
		    lappend ports $w
		}
		dict set net ports $ports
	    }
	    continue
	}
	if {$key eq ".ends"} {
	    set state done
	    break
	}
	if {[string index $key 0] eq "."} {
	    return -code error -errorcode [list ZIBEL EXTRACT COMPARE $file] \
		"extracted netlist $file, line $n: \"[lindex $words 0]\" inside\
		.subckt $cell"
	}
	if {![regexp {^[a-z]} $key]} {
	    return -code error -errorcode [list ZIBEL EXTRACT COMPARE $file] \
		"extracted netlist $file, line $n: \"[join $words]\" is no\
		element or device line"
	}
	if {[catch {Device net $words} err]} {
	    return -code error -errorcode [list ZIBEL EXTRACT COMPARE $file] \
		"extracted netlist $file, line $n: $err"
	}
    }
    switch -- $state {
	before {
	    return -code error -errorcode [list ZIBEL EXTRACT COMPARE $file] \
		"extracted netlist $file holds no .subckt $cell"
	}
	inside {
	    return -code error -errorcode [list ZIBEL EXTRACT COMPARE $file] \
		"extracted netlist $file: .subckt $cell at line $start has no .ends"
	}
    }
    return $net
}

# zibel::extract::Counts --
#	Differences between two dicts key -> count.
# Arguments: what, a word for the kind of device; describe, a command
#	prefix that turns a key into words; a, b (dicts); fa, fb (the files).
# Result: list of difference strings.
proc zibel::extract::Counts {what describe a b fa fb} {
    set out {}
    foreach k [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
	set na [expr {[dict exists $a $k] ? [dict get $a $k] : 0}]
	set nb [expr {[dict exists $b $k] ? [dict get $b $k] : 0}]
	if {$na != $nb} {
	    lappend out "$what [{*}$describe $k]: $na in $fa, $nb in $fb"
	}
    }
    return $out
}

# zibel::extract::DescribeMos --
#	A transistor key in words.
# Arguments: key, a key of a netlist dict's mos part.
# Result: a string.
proc zibel::extract::DescribeMos {key} {
    lassign $key model g b sides params
    set ds [lmap s $sides {
	lassign $s node p
	expr {[llength $p] ? "$node ([join $p {, }])" : $node}
    }]
    string trim "$model gate $g bulk $b drain/source [join $ds { and }] [join $params]"
}

# zibel::extract::DescribeOther --
#	Any other device key in words.
# Arguments: key, a key of a netlist dict's other part.
# Result: a string.
proc zibel::extract::DescribeOther {key} {
    lassign $key letter nodes model params
    string trim "$letter $model nodes [join $nodes] [join $params]"
}

# zibel::extract::compare --
#	Compares two extracted netlists of one cell as sets: transistors by
#	model, parameters and nodes (gate, bulk, and drain and source as an
#	unordered pair), capacitors and resistors as unordered node pairs
#	with values rounded to valueDigits significant digits, any other
#	device by model, parameters and ordered nodes, and the .subckt's
#	ports as a list.  Instance names and the order of lines are ignored.
# Arguments: fileA, fileB, the netlists; cell, the subckt name.
# Result: list of differences, each a sentence naming both files; empty
#	when the two are equal.
# Errors: ZIBEL EXTRACT COMPARE naming the file (see read).
proc zibel::extract::compare {fileA fileB cell} {
    variable valueDigits
    set a [read $fileA $cell]
    set b [read $fileB $cell]
    set out {}
    if {[dict get $a ports] ne [dict get $b ports]} {
	lappend out "ports of .subckt $cell: [list [dict get $a ports]] in $fileA,\
	    [list [dict get $b ports]] in $fileB"
    }
    lappend out {*}[Counts transistor DescribeMos [dict get $a mos] [dict get $b mos] \
			$fileA $fileB]
    set ra [dict get $a rc]
    set rb [dict get $b rc]
    foreach k [lsort -unique [concat [dict keys $ra] [dict keys $rb]]] {
	lassign $k letter pair
	set va [expr {[dict exists $ra $k] ? [lsort -real [dict get $ra $k]] : {}}]
	set vb [expr {[dict exists $rb $k] ? [lsort -real [dict get $rb $k]] : {}}]
	if {$va ne $vb} {
	    if {$letter eq "C"} {
		set what capacitor
		set unit fF
		set f 1e15
	    } else {
		set what resistor
		set unit ohm
		set f 1
	    }
	    set sa [expr {[llength $va] ? "[join [lmap v $va {Round [expr {$v * $f}] $valueDigits}] { + }] $unit" : "none"}]
	    set sb [expr {[llength $vb] ? "[join [lmap v $vb {Round [expr {$v * $f}] $valueDigits}] { + }] $unit" : "none"}]
	    lappend out "$what [join $pair { - }] (to $valueDigits digits):\
		$sa in $fileA, $sb in $fileB"
	}
    }
    lappend out {*}[Counts device DescribeOther [dict get $a other] [dict get $b other] \
			$fileA $fileB]
    return $out
}

package provide zibel::extract 0.1
