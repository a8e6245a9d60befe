# docs.test --
#
#	The repository's copy of the Zibel specification, docs/SPECIFICATION.md
#	(made by "bin/zibel spec"), is there and well formed: its title, the
#	numbered paragraphs that the project reads (1.2, 4.1, 4.4, 4.6) and
#	their tables.  The tests read only this copy, so that they pass in a
#	clone with nothing beside it; that the copy equals the specification
#	in shared/ beside the repository, byte for byte, is checked by .ci/run
#	before the tests.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval docstest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable copy [file join $root docs SPECIFICATION.md]
}

# docstest::Text --
#	The text of a file read as UTF-8.
# Arguments: file, its path.
# Result: the text; an error naming the file when it cannot be read or
#	is not valid UTF-8.
proc docstest::Text {file} {
    if {![file readable $file]} {
	error "$file is missing or cannot be read"
    }
    set f [open $file rb]
    set b [read $f]
    close $f
    # A byte sequence that is not UTF-8 does not survive the round trip.
    set t [encoding convertfrom utf-8 $b]
    if {[encoding convertto utf-8 $t] ne $b} {
	error "$file is not valid UTF-8"
    }
    return $t
}

# docstest::Paragraph --
#	One numbered paragraph of the copy, from its number at the start of
#	a line to the next numbered paragraph or heading.
# Arguments: num, e.g. "4.1".
# Result: its text; empty when the copy has no such paragraph.
proc docstest::Paragraph {num} {
    variable copy
    set out {}
    set inside 0
    foreach line [split [Text $copy] \n] {
	if {[regexp {^(\d+\.\d+) } $line -> n] || [regexp {^#} $line]} {
	    set inside [expr {[info exists n] && $n eq $num}]
	    unset -nocomplain n
	}
	if {$inside} {
	    append out $line \n
	}
    }
    return $out
}

# docstest::TableHead --
#	The header row of the first Markdown table of a text and its number
#	of body rows; rows whose cell count differs from the header's are
#	counted apart.
# Arguments: text.
# Result: list {header-cells body-rows ragged-rows}.
proc docstest::TableHead {text} {
    set head {}
    set body 0
    set ragged 0
    set seen 0
    foreach line [split $text \n] {
	set line [string trim $line]
	if {[string index $line 0] ne "|"} {
	    if {$seen} {
		break
	    }
	    continue
	}
	set seen 1
	set cells [lmap c [split [string range $line 1 end-1] |] {string trim $c}]
	if {[regexp {^[-: |]+$} $line]} {
	    continue
	}
	if {$head eq {}} {
	    set head $cells
	} elseif {[llength $cells] == [llength $head]} {
	    incr body
	} else {
	    incr ragged
	}
    }
    list $head $body $ragged
}

test docs-1.1 {the repository holds its copy of the specification} -body {
    expr {[file readable $docstest::copy] ? "found" : "missing: $docstest::copy"}
} -result found

test docs-1.2 {the copy is UTF-8 text with the specification's title} -body {
    lindex [split [docstest::Text $docstest::copy] \n] 0
} -result {# Zibel specification}

test docs-1.3 {the copy has the numbered paragraphs the project reads} -body {
    lmap n {1.2 4.1 4.4 4.6} {
	expr {[docstest::Paragraph $n] ne {} ? $n : "no $n"}
    }
} -result {1.2 4.1 4.4 4.6}

test docs-1.4 {the corner table of 1.2: its header and six rows} -body {
    lassign [docstest::TableHead [docstest::Paragraph 1.2]] head body ragged
    list [lindex $head 0] [llength $head] $body $ragged
} -result {corner 6 6 0}

test docs-1.5 {the limit table of 4.1: its header and eleven rows} -body {
    lassign [docstest::TableHead [docstest::Paragraph 4.1]] head body ragged
    list $head $body $ragged
} -result {{name value {what it bounds}} 11 0}

test docs-1.6 {the fault table of 4.4: its header and at least F1 to F9} -body {
    lassign [docstest::TableHead [docstest::Paragraph 4.4]] head body ragged
    list $head [expr {$body >= 9}] $ragged
} -result {{id fault} 1 0}

test docs-1.7 {4.6 states the constraints, the SPEF wire figures and the derates} -body {
    set s [regsub -all {\s+} [docstest::Paragraph 4.6] " "]
    lmap re [list {`set_input_transition [0-9.]+`} {`set_load [0-9.]+`} \
		 "resistance of \[0-9.\]+ \u03a9/\u00b5m" \
		 "capacitance of \[0-9.\]+ fF/\u00b5m" \
		 {`set_timing_derate` is not used}] {
	regexp $re $s
    }
} -result {1 1 1 1 1}

cleanupTests
