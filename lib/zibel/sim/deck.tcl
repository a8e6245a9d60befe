# deck.tcl --
#
#	Renders templates: SPICE decks (one per procedure, *.sp.tmpl), the
#	gnuplot scripts of the pictures (*.gp.tmpl), Magic's extraction
#	script (*.tcl.tmpl) and the reports' prose (report/*.md.tmpl), all
#	files under templates/.  A template holds placeholders @NAME@ and may
#	include a fragment shared by several templates with a line
#	"@include NAME@" (NAME a template under templates/, e.g.
#	fragments/edge_meas.sp.tmpl), replaced by the fragment's text before
#	the placeholders are filled; rendering maps each placeholder to a
#	value and fails when one is left.
#
#	Data representation: values are a dict NAME -> text.

namespace eval zibel::deck {
    namespace export render template models instance
    namespace ensemble create

    variable dir [file normalize [file join [file dirname [info script]] .. .. .. templates]]
}

# zibel::deck::template --
#	The path of a template by its procedure name.
# Arguments: proc, e.g. "arc" for templates/arc.sp.tmpl.
# Result: absolute path; an error names it when it is missing.
proc zibel::deck::template {name} {
    variable dir
    set path [file join $dir $name]
    if {![file exists $path]} {
	set path [file join $dir $name.sp.tmpl]
    }
    if {![file readable $path]} {
	return -code error -errorcode [list ZIBEL DECK $path] \
	    "deck template $path does not exist"
    }
    return $path
}

# zibel::deck::render --
#	Fills a template's placeholders.
# Arguments: name, the template; values, dict NAME -> text.
# Result: the deck text.
# Errors: ZIBEL DECK naming the template when a placeholder has no value
#	or a value is given for a placeholder the template lacks.
proc zibel::deck::render {name values} {
    set path [template $name]
    set text [Expand $path 0]
    set map {}
    dict for {k v} $values {
	if {[string first @$k@ $text] < 0} {
	    return -code error -errorcode [list ZIBEL DECK $path $k] \
		"deck template $path has no placeholder @$k@"
	}
	lappend map @$k@ $v
    }
    set out [string map $map $text]
    if {[regexp {@[A-Z][A-Z0-9_]*@} $out left]} {
	return -code error -errorcode [list ZIBEL DECK $path $left] \
	    "deck template $path: placeholder $left has no value"
    }
    return $out
}

# zibel::deck::Expand --
#	A template's text with its "@include NAME@" lines replaced by the
#	fragments' own expanded text.
# Arguments: path, the template; depth, how deep the inclusion is.
# Result: the text.
# Errors: ZIBEL DECK naming the template when a fragment is missing or
#	the inclusion is deeper than four (a fragment that includes itself).
proc zibel::deck::Expand {path depth} {
    if {$depth > 4} {
	return -code error -errorcode [list ZIBEL DECK $path] \
	    "deck template $path: fragments included more than four deep"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set out {}
    foreach line [split $text \n] {
	if {[regexp {^@include\s+(\S+)@\s*$} $line -> frag]} {
	    if {[catch {template $frag} fpath]} {
		return -code error -errorcode [list ZIBEL DECK $path $frag] \
		    "deck template $path includes $frag: $fpath"
	    }
	    lappend out [string trimright [Expand $fpath [expr {$depth + 1}]] \n]
	} else {
	    lappend out $line
	}
    }
    join $out \n
}

# zibel::deck::models --
#	The model lines of a corner: MOS low-voltage and HBT sections by
#	name from the kit's corner files (Zibel specification, section 1.2).
# Arguments: corner, a corner dict of zibel::spec.
# Result: SPICE text.
proc zibel::deck::models {corner} {
    # tnom is left to the models: only the circuit temperature is set.
    set out ".lib cornerMOSlv.lib [dict get $corner mos]\n"
    append out ".lib cornerHBT.lib [dict get $corner hbt]\n"
    append out ".temp [dict get $corner temp]"
}

# zibel::deck::instance --
#	An instance line that connects a subckt's ports by name.
# Arguments: inst, instance name; sub, a subckt dict; conn, dict port ->
#	node (a port not in conn is tied to a node of its own name).
# Result: the X line.
proc zibel::deck::instance {inst sub conn} {
    set nodes {}
    foreach p [dict get $sub ports] {
	if {[dict exists $conn $p]} {
	    lappend nodes [dict get $conn $p]
	} else {
	    lappend nodes [string tolower $p]
	}
    }
    return "$inst [join $nodes { }] [dict get $sub name]"
}

package provide zibel::deck 0.1
