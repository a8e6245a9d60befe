# spec.test --
#
#	Compares the figures that zibel::spec holds with the tables of the
#	Zibel specification itself, as the repository keeps it in
#	docs/SPECIFICATION.md (.ci/run checks that copy against the one in
#	shared/ beside the repository): the corner table (section 1.2), the
#	limits (section 4.1), the planted faults (section 4.4) and the
#	timed-path constraints, SPEF wire figures and derates (section 4.6).
#	Every row is compared both ways: none missing from the project, none
#	extra in it.

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel::spec

namespace eval spectest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable specFile [file join $root docs SPECIFICATION.md]
    variable text {}
    if {[file readable $specFile]} {
	set f [open $specFile r]
	fconfigure $f -encoding utf-8
	set text [read $f]
	close $f
    }
}

# spectest::Section --
#	The text of one numbered paragraph of the specification, from its
#	number at the start of a line to the next numbered paragraph or
#	heading.
# Arguments: num, e.g. "4.1".
# Result: the paragraph's text; an error when the file or it is missing.
proc spectest::Section {num} {
    variable text
    variable specFile
    if {$text eq {}} {
	error "the Zibel specification is not at $specFile"
    }
    set out {}
    set inside 0
    foreach line [split $text \n] {
	if {[regexp {^(\d+\.\d+) } $line -> n] || [regexp {^#} $line]} {
	    set inside [expr {[info exists n] && $n eq $num}]
	    unset -nocomplain n
	}
	if {$inside} {
	    append out $line \n
	}
    }
    if {$out eq {}} {
	error "the Zibel specification has no section $num"
    }
    return $out
}

# spectest::Table --
#	A small Markdown-table reader: the first table of a text.
# Arguments: text.
# Result: list of rows, each a list of trimmed cells; the header row is
#	first, the |---| rule is dropped.
proc spectest::Table {text} {
    set rows {}
    foreach line [split $text \n] {
	set line [string trim $line]
	if {[string index $line 0] ne "|"} {
	    if {[llength $rows]} {
		break
	    }
	    continue
	}
	set cells [lmap c [split [string range $line 1 end-1] |] {string trim $c}]
	if {[regexp {^[-: |]+$} $line]} {
	    continue
	}
	lappend rows $cells
    }
    return $rows
}

# spectest::Quantity --
#	A limit of section 4.1 in the unit the project holds it in: "%" as a
#	fraction, ps as ns, fF as pF, a plain number as it is.
proc spectest::Quantity {value} {
    if {[regexp {^(-?[0-9.]+)\s*(%|ps|fF)?$} $value -> x unit]} {
	switch -- $unit {
	    % { return [expr {$x / 100.0}] }
	    ps { return [expr {$x / 1000.0}] }
	    fF { return [expr {$x / 1000.0}] }
	    default { return $x }
	}
    }
    error "cannot read the quantity \"$value\""
}

# customMatch "close": equal lists of numbers within a relative 1e-9 (and
# absolute 1e-15); anything else must match as a string.
customMatch close {zibeltest::within 1e-9 1e-15}

# spectest::Corners --
#	The corner table of section 1.2 as dicts with zibel::spec's keys.
proc spectest::Corners {} {
    set rows [Table [Section 1.2]]
    set head [lindex $rows 0]
    set want [list corner "MOS section" "HBT section" "supply V" \
		  "temperature \u00b0C" "kit Liberty it is compared with"]
    if {$head ne $want} {
	error "section 1.2 table header is \"$head\", not \"$want\""
    }
    set out {}
    foreach r [lrange $rows 1 end] {
	lassign $r name mos hbt vdd temp kitlib
	lappend out [dict create name $name mos $mos hbt $hbt vdd $vdd \
			 temp $temp kitlib $kitlib]
    }
    return $out
}

# spectest::Sdc --
#	The figures of section 4.6 read from its text, with zibel::spec's
#	keys and in its units: input_transition (ns), load (pF),
#	wire_parasitics ("none" when the text has none without a SPEF),
#	spef_wire_res (ohm/um), spef_wire_cap (pF/um, from fF/um) and
#	spef_rc_corners ("all" when one RC set is paired with every corner
#	of 1.2).
# Result: dict; a key whose figure the text lacks is left out.
proc spectest::Sdc {} {
    set s [regsub -all {\s+} [Section 4.6] " "]
    set out {}
    if {[regexp {`set_input_transition ([0-9.]+)` \(ns\)} $s -> v]} {
	dict set out input_transition $v
    }
    if {[regexp {`set_load ([0-9.]+)` \(pF\)} $s -> v]} {
	dict set out load $v
    }
    if {[regexp {no wire parasitics unless a SPEF is written for the path} $s]} {
	dict set out wire_parasitics none
    }
    if {[regexp {a resistance of ([0-9.]+) \u03a9/\u00b5m} $s -> v]} {
	dict set out spef_wire_res $v
    }
    if {[regexp {a capacitance of ([0-9.]+) fF/\u00b5m} $s -> v]} {
	dict set out spef_wire_cap [Quantity "$v fF"]
    }
    if {[regexp {paired with every corner of 1\.2: one RC set for all} $s]} {
	dict set out spef_rc_corners all
    }
    return $out
}

# --- reading the specification -------------------------------------------

test spec-1.1 {the repository holds its copy of the specification} -body {
    file readable $spectest::specFile
} -result 1

test spec-1.2 {the Markdown reader finds the six corner rows} -body {
    llength [spectest::Corners]
} -result 6

test spec-1.3 {the Markdown reader finds the eleven limit rows} -body {
    llength [lrange [spectest::Table [spectest::Section 4.1]] 1 end]
} -result 11

test spec-1.4 {quantities convert to the project's units} -body {
    lmap q {{25 %} {2 ps} {0.2 fF} 2 60} {spectest::Quantity $q}
} -match close -result {0.25 0.002 0.0002 2 60}

# --- corners, section 1.2 -------------------------------------------------

test spec-2.1 {every corner of the specification is in the project, value for value} -body {
    set bad {}
    foreach want [spectest::Corners] {
	set have [zibel::spec corner [dict get $want name]]
	foreach k {name mos hbt kitlib} {
	    if {[dict get $have $k] ne [dict get $want $k]} {
		lappend bad "[dict get $want name] $k: [dict get $have $k] != [dict get $want $k]"
	    }
	}
	foreach k {vdd temp} {
	    if {[dict get $have $k] != [dict get $want $k]} {
		lappend bad "[dict get $want name] $k: [dict get $have $k] != [dict get $want $k]"
	    }
	}
    }
    set bad
} -result {}

test spec-2.2 {the project has no corner the specification lacks, in the same order} -body {
    expr {[zibel::spec corners] eq [lmap c [spectest::Corners] {dict get $c name}]}
} -result 1

test spec-2.3 {a corner dict has exactly the keys of cornerKeys} -body {
    lsort [dict keys [zibel::spec corner typ]]
} -result [lsort {name mos hbt vdd temp kitlib}]

test spec-2.4 {typ corner values} -body {
    set c [zibel::spec corner typ]
    list [dict get $c mos] [dict get $c hbt] [expr {double([dict get $c vdd])}] \
	[dict get $c temp] [dict get $c kitlib]
} -match close -result {mos_tt hbt_typ 1.2 25 sg13g2_stdcell_typ_1p20V_25C}

test spec-2.5 {an unknown corner is an error ZIBEL CORNER naming it} -body {
    zibel::spec corner nocorner
} -returnCodes error -errorCode {ZIBEL CORNER *} -match glob -result {*"nocorner"*}

# --- limits, section 4.1 --------------------------------------------------

test spec-3.1 {every limit of the specification is in the project, value for value} -body {
    set bad {}
    foreach r [lrange [spectest::Table [spectest::Section 4.1]] 1 end] {
	lassign $r name value
	set want [spectest::Quantity $value]
	if {![dict exists [zibel::spec limits] $name]} {
	    lappend bad "$name missing"
	} elseif {![zibeltest::within 1e-9 1e-15 $want [zibel::spec limit $name]]} {
	    lappend bad "$name: [zibel::spec limit $name] != $want"
	}
    }
    set bad
} -result {}

test spec-3.2 {the project has no limit the specification lacks} -body {
    set names [lmap r [lrange [spectest::Table [spectest::Section 4.1]] 1 end] {
	lindex $r 0
    }]
    lmap n [dict keys [zibel::spec limits]] {
	if {$n in $names} continue
	set n
    }
} -result {}

test spec-3.3 {limit and limits agree} -body {
    set bad {}
    dict for {n v} [zibel::spec limits] {
	if {[zibel::spec limit $n] ne $v} {
	    lappend bad $n
	}
    }
    set bad
} -result {}

test spec-3.4 {limits in the project's units} -body {
    lmap n {kit_median_plain unseen_worst_abs cap_abs class_bound_factor ci_minutes} {
	zibel::spec limit $n
    }
} -match close -result {0.25 0.002 0.0002 2 60}

test spec-3.5 {an unknown limit is an error ZIBEL LIMIT naming it} -body {
    zibel::spec limit nolimit
} -returnCodes error -errorCode {ZIBEL LIMIT *} -match glob -result {*"nolimit"*}

# --- planted faults, section 4.4 ------------------------------------------

test spec-4.1 {the faults F1..F9 of the specification, word for word, both ways} -body {
    set want {}
    foreach r [lrange [spectest::Table [spectest::Section 4.4]] 1 end] {
	dict set want [lindex $r 0] [lindex $r 1]
    }
    set have [zibel::spec faults]
    set same [expr {[lsort [dict keys $want]] eq [lsort [dict keys $have]]}]
    dict for {id text} $want {
	if {![dict exists $have $id] || [dict get $have $id] ne $text} {
	    set same 0
	}
    }
    list [dict keys $want] $same
} -result {{F1 F2 F3 F4 F5 F6 F7 F8 F9} 1}

# --- timed paths, section 4.6 ---------------------------------------------

test spec-5.1 {input transition and load as the specification states them} -body {
    set s [spectest::Section 4.6]
    regexp {`set_input_transition ([0-9.]+)` \(ns\)} $s -> tr
    regexp {`set_load ([0-9.]+)` \(pF\)} $s -> load
    set sdc [zibel::spec sdc]
    list [expr {$tr == 0.05}] [expr {$load == 0.02}] \
	[expr {[dict get $sdc input_transition] == $tr}] \
	[expr {[dict get $sdc load] == $load}]
} -result {1 1 1 1}

test spec-5.2 {no wire parasitics without a SPEF, and the constraints hold nothing else} -body {
    set s [spectest::Section 4.6]
    list [regexp {no wire parasitics\s+unless a SPEF is written for the path} $s] \
	[lsort [dict keys [zibel::spec sdc]]] \
	[dict get [zibel::spec sdc] wire_parasitics]
} -result {1 {input_transition load spef_rc_corners spef_wire_cap spef_wire_res wire_parasitics} none}

test spec-5.4 {the SPEF wire figures as the specification states them} -body {
    set w [spectest::Sdc]
    list [dict get $w spef_wire_res] [dict get $w spef_wire_cap] \
	[dict get $w spef_rc_corners]
} -match close -result {2.07259 0.000173072 all}

test spec-5.5 {every figure of section 4.6 is in the project, value for value, both ways} -body {
    set want [spectest::Sdc]
    set have [zibel::spec sdc]
    set bad {}
    dict for {k v} $want {
	if {![dict exists $have $k]} {
	    lappend bad "$k missing"
	} elseif {![zibeltest::within 1e-9 1e-15 [list $v] [list [dict get $have $k]]]} {
	    lappend bad "$k: [dict get $have $k] != $v"
	}
    }
    dict for {k v} $have {
	if {![dict exists $want $k]} {
	    lappend bad "$k not in the specification"
	}
    }
    set bad
} -result {}

test spec-5.6 {one RC set serves every corner of section 1.2} -body {
    set s [regsub -all {\s+} [spectest::Section 4.6] " "]
    regexp {paired with every corner of 1\.2: one RC set for all (\w+) rows} $s -> n
    set words {one 1 two 2 three 3 four 4 five 5 six 6 seven 7 eight 8}
    list [dict get $words $n] [llength [zibel::spec corners]] \
	[dict get [zibel::spec sdc] spef_rc_corners]
} -result {6 6 all}

test spec-5.3 {every derate is 1.0, and there are no others} -body {
    set s [spectest::Section 4.6]
    set want {}
    if {[regexp {`set_timing_derate` is not used: every derate is ([0-9.]+)} $s -> v]} {
	dict set want set_timing_derate $v
    }
    if {[regexp {`slew_derate_from_library` is the kit header's, ([0-9.]+) for every corner} $s -> v]} {
	dict set want slew_derate_from_library $v
    }
    set d [zibel::spec derates]
    list [lsort [dict keys $want]] [lsort [dict keys $d]] \
	[lmap k [lsort [dict keys $want]] {expr {[dict get $d $k] == [dict get $want $k]}}]
} -result {{set_timing_derate slew_derate_from_library} {set_timing_derate slew_derate_from_library} {1 1}}

cleanupTests
