# sdf.tcl --
#
#	zibel::check: the sign-off's own reader of the SDF file that OpenSTA
#	writes for a timed path (write_sdf, Zibel specification, section
#	4.2): the cells' IOPATH delays and the INTERCONNECT delays, as the
#	file prints them.
#
#	Data representation: an SDF file read is a dict celltype (dict INST
#	-> CELLTYPE), iopath (dict "INST FROM TO" -> {rise fall}, ns) and
#	interconnect (dict "FROM TO" -> {rise fall}, ns); digits (the most
#	decimals of any value printed).

namespace eval zibel::check {
    # The SDF time units the reader knows, in ns.
    variable sdfUnits {1ns 1.0 10ns 10.0 100ns 100.0 1ps 0.001 10ps 0.01 100ps 0.1}
}

# zibel::check::SdfTree --
#	The parenthesised lists of an SDF file as nested Tcl lists: each
#	"( ... )" a list whose first element is its keyword; quoted strings
#	keep their quotes off.
# Arguments: file.
# Result: the top list (DELAYFILE ...).
# Errors: ZIBEL CHECK SDF naming the file when it cannot be read, its
#	parentheses do not balance, or it is not one DELAYFILE.
proc zibel::check::SdfTree {file} {
    if {[catch {open $file r} f]} {
	return -code error -errorcode [list ZIBEL CHECK SDF $file] \
	    "SDF file $file cannot be read"
    }
    set text [read $f]
    close $f
    regsub -all {//[^\n]*} $text {} text
    set stack [list {}]
    foreach tok [regexp -all -inline {\(|\)|"[^"]*"|[^\s()"]+|"} $text] {
	switch -- $tok {
	    ( {
		lappend stack {}
	    }
	    ) {
		if {[llength $stack] < 2} {
		    return -code error -errorcode [list ZIBEL CHECK SDF $file] \
			"SDF file $file: a \")\" closes nothing"
		}
		set top [lindex $stack end]
		set stack [lrange $stack 0 end-1]
		lset stack end [concat [lindex $stack end] [list $top]]
	    }
	    \" {
		return -code error -errorcode [list ZIBEL CHECK SDF $file] \
		    "SDF file $file: a quoted string is not closed"
	    }
	    default {
		if {[string index $tok 0] eq "\""} {
		    set tok [string range $tok 1 end-1]
		}
		lset stack end [concat [lindex $stack end] [list $tok]]
	    }
	}
    }
    if {[llength $stack] != 1} {
	return -code error -errorcode [list ZIBEL CHECK SDF $file] \
	    "SDF file $file ends with [expr {[llength $stack] - 1}] list(s) open"
    }
    set all [lindex $stack 0]
    if {[llength $all] != 1 || [lindex $all 0 0] ne "DELAYFILE"} {
	return -code error -errorcode [list ZIBEL CHECK SDF $file] \
	    "SDF file $file is not one (DELAYFILE ...)"
    }
    lindex $all 0
}

# zibel::check::SdfRead --
#	Reads an SDF file as OpenSTA's write_sdf prints it: a header with
#	(TIMESCALE ...), then (CELL (CELLTYPE c) (INSTANCE i) (DELAY
#	(ABSOLUTE (IOPATH FROM TO (r) (f)) (INTERCONNECT FROM TO (r) (f))
#	...))) entries.  A value (min::max or min:typ:max) must have its
#	numbers all equal (one corner, no min/max analysis); an entry with
#	one value has it for both edges.
# Arguments: file.
# Result: dict celltype iopath interconnect digits (see the file
#	header).
# Errors: ZIBEL CHECK SDF naming the file and the entry for anything
#	else (no TIMESCALE, an unknown unit, a value that is not a number,
#	an entry of more than two values, an IOPATH outside an instance, an
#	entry twice).
proc zibel::check::SdfRead {file} {
    variable sdfUnits
    set tree [SdfTree $file]
    set scale {}
    set res [dict create celltype {} iopath {} interconnect {} digits 0]
    foreach item [lrange $tree 1 end] {
	set key [lindex $item 0]
	if {$key eq "TIMESCALE"} {
	    set u [join [lrange $item 1 end] {}]
	    if {![dict exists $sdfUnits $u]} {
		return -code error -errorcode [list ZIBEL CHECK SDF $file] \
		    "SDF file $file: unknown TIMESCALE \"$u\""
	    }
	    set scale [dict get $sdfUnits $u]
	} elseif {$key eq "CELL"} {
	    if {$scale eq {}} {
		return -code error -errorcode [list ZIBEL CHECK SDF $file] \
		    "SDF file $file: a CELL before the TIMESCALE"
	    }
	    set res [SdfCell $file $item $scale $res]
	}
    }
    if {$scale eq {} || ![dict size [dict get $res iopath]]} {
	return -code error -errorcode [list ZIBEL CHECK SDF $file] \
	    "SDF file $file has no TIMESCALE or no IOPATH"
    }
    return $res
}

# zibel::check::SdfCell --
#	One CELL entry of an SDF file added to what was read.
# Arguments: file; item, the entry; scale (ns per unit); res.
# Result: res with the entry's delays.
proc zibel::check::SdfCell {file item scale res} {
    set type {}
    set inst {}
    set delays {}
    foreach part [lrange $item 1 end] {
	switch -- [lindex $part 0] {
	    CELLTYPE { set type [lindex $part 1] }
	    INSTANCE { set inst [lindex $part 1] }
	    DELAY {
		foreach abs [lrange $part 1 end] {
		    if {[lindex $abs 0] ne "ABSOLUTE"} {
			return -code error -errorcode [list ZIBEL CHECK SDF $file] \
			    "SDF file $file: instance \"$inst\" has a [lindex $abs 0] delay, not ABSOLUTE"
		    }
		    lappend delays {*}[lrange $abs 1 end]
		}
	    }
	    default {
		return -code error -errorcode [list ZIBEL CHECK SDF $file] \
		    "SDF file $file: instance \"$inst\" has an entry [lindex $part 0]"
	    }
	}
    }
    if {$type eq {}} {
	return -code error -errorcode [list ZIBEL CHECK SDF $file] \
	    "SDF file $file: a CELL without CELLTYPE"
    }
    if {$inst ne {}} {
	dict set res celltype $inst $type
    }
    foreach d $delays {
	lassign $d key from to
	set vals [lrange $d 3 end]
	set what "$key $from $to of instance \"$inst\""
	if {$key ni {IOPATH INTERCONNECT} || $from eq {} || $to eq {}
	    || [llength $vals] < 1 || [llength $vals] > 2} {
	    return -code error -errorcode [list ZIBEL CHECK SDF $file] \
		"SDF file $file: cannot read \"$d\" (an IOPATH or INTERCONNECT of one or two values)"
	}
	set ns {}
	foreach v $vals {
	    lassign [SdfValue $file $v $what] x places
	    lappend ns [expr {$x * $scale}]
	    dict set res digits [expr {max([dict get $res digits], $places)}]
	}
	if {[llength $ns] == 1} {
	    lappend ns [lindex $ns 0]
	}
	if {$key eq "IOPATH"} {
	    if {$inst eq {}} {
		return -code error -errorcode [list ZIBEL CHECK SDF $file] \
		    "SDF file $file: $what lies in no instance"
	    }
	    set k [list $inst $from $to]
	} else {
	    set k [list $from $to]
	}
	set sect [string tolower $key]
	if {[dict exists $res $sect $k]} {
	    return -code error -errorcode [list ZIBEL CHECK SDF $file] \
		"SDF file $file: $what is given twice"
	}
	dict set res $sect $k $ns
    }
    return $res
}

# zibel::check::SdfValue --
#	One delay value "(min:typ:max)" of an SDF file (typ may be empty).
# Arguments: file; v, the value's list; what, the entry (for messages).
# Result: {number decimals}.
proc zibel::check::SdfValue {file v what} {
    if {[llength $v] != 1} {
	return -code error -level 2 -errorcode [list ZIBEL CHECK SDF $file] \
	    "SDF file $file: $what has the value \"($v)\", not one min:typ:max"
    }
    set nums [lsearch -all -inline -not -exact [split [lindex $v 0] :] {}]
    if {![llength $nums] || [llength [split [lindex $v 0] :]] != 3} {
	return -code error -level 2 -errorcode [list ZIBEL CHECK SDF $file] \
	    "SDF file $file: $what has the value \"($v)\", not min:typ:max"
    }
    set places 0
    foreach x $nums {
	if {![string is double -strict $x]} {
	    return -code error -level 2 -errorcode [list ZIBEL CHECK SDF $file] \
		"SDF file $file: $what has \"$x\", not a number"
	}
	if {$x != [lindex $nums 0]} {
	    return -code error -level 2 -errorcode [list ZIBEL CHECK SDF $file] \
		"SDF file $file: $what has the values [join $nums { and }], not one"
	}
	set places [expr {max($places, [string length [lindex [split $x .] 1]])}]
    }
    list [expr {double([lindex $nums 0])}] $places
}
