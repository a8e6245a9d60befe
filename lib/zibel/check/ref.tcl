# ref.tcl --
#
#	What the sign-off takes as given, read by the sign-off itself and by
#	no code of the characterisation: the corner rows and the limits from
#	the project's copy of the Zibel specification (docs/SPECIFICATION.md,
#	sections 1.2, 4.1 and 4.6, read as text), the kit's files under
#	$PDK_ROOT/ihp-sg13g2, the delay and slew thresholds from the header
#	of the kit's Liberty of a corner (read line by line, not with a
#	Liberty parser), and the model lines of a corner.  A fault in the
#	characterisation's corner table, kit lookup or threshold reader
#	therefore cannot move what the sign-off compares with.
#
#	Data representation: a corner is a dict name mos hbt vdd temp kitlib
#	(as the specification's table of section 1.2 names its columns);
#	limits are numbers in the project's units: fractions for percentages,
#	ns for times, pF for capacitances, minutes and plain factors as they
#	stand; thresholds are a dict in out lo hi of fractions of the supply.
#	The facts of a corner that every check needs (facts) are resolved
#	once at a check's boundary and passed down: a dict name (the
#	corner's name), corner (the corner dict), th (the thresholds),
#	models (the model lines of its decks) and sdc (the timed path's
#	constraints, sdc).

namespace eval zibel::ref {
    namespace export repo specfile corner corners limit sdc kitroot kitfile \
	thresholds models facts cornername hbtmodels hbtrated hbtvbe
    namespace ensemble create

    variable root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
    # The specification this sign-off reads; tests point it elsewhere.
    variable specFile [file join $root docs SPECIFICATION.md]
    variable kit ihp-sg13g2
    variable kitFiles {
	spiceinit libs.tech/ngspice/.spiceinit
	models    libs.tech/ngspice/models
	stdspice  libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
	stdlib    libs.ref/sg13g2_stdcell/lib
	stdgds    libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
    }
    # Units of the limit table of section 4.1 in the project's units.
    variable units {% 0.01 ps 0.001 fF 0.001 {} 1}
}

# zibel::ref::repo --
# Result: the repository's folder (the sign-off's scripts sta/ and
#	synth/, the chain sta/chain4.v, the project's cells cells/).
proc zibel::ref::repo {} {
    variable root
    return $root
}

# zibel::ref::specfile --
# Result: the specification file that the sign-off reads.
proc zibel::ref::specfile {} {
    variable specFile
    return $specFile
}

# zibel::ref::Section --
#	The text of one numbered paragraph of the specification, from the
#	line that starts with its number to the next numbered paragraph or
#	heading.
# Arguments: num, e.g. "1.2".
# Result: text.
# Errors: ZIBEL CHECK SPEC naming the file when it or the section is
#	missing.
proc zibel::ref::Section {num} {
    variable specFile
    if {[catch {open $specFile r} f]} {
	return -code error -errorcode [list ZIBEL CHECK SPEC $specFile] \
	    "specification $specFile cannot be read"
    }
    fconfigure $f -encoding utf-8
    set text [read $f]
    close $f
    set out {}
    set inside 0
    foreach line [split $text \n] {
	if {[regexp {^(\d+\.\d+) } $line -> n]} {
	    set inside [expr {$n eq $num}]
	} elseif {[string match #* $line]} {
	    set inside 0
	}
	if {$inside} {
	    append out $line \n
	}
    }
    if {$out eq {}} {
	return -code error -errorcode [list ZIBEL CHECK SPEC $specFile] \
	    "specification $specFile has no section $num"
    }
    return $out
}

# zibel::ref::Rows --
#	The body rows of the first Markdown table of a text.
# Arguments: text; num, the section (for messages); ncol, the columns.
# Result: list of rows, each a list of trimmed cells.
proc zibel::ref::Rows {text num ncol} {
    variable specFile
    set rows {}
    set head 1
    foreach line [split $text \n] {
	if {![string match |* [string trim $line]]} {
	    if {[llength $rows]} {
		break
	    }
	    continue
	}
	set cells [lmap c [lrange [split [string trim $line] |] 1 end-1] {string trim $c}]
	if {$head} {
	    set head 0
	    continue
	}
	if {[regexp {^-+$} [lindex $cells 0]]} {
	    continue
	}
	if {[llength $cells] != $ncol} {
	    return -code error -errorcode [list ZIBEL CHECK SPEC $specFile] \
		"specification $specFile, section $num: row \"$line\" has\
		[llength $cells] cells, not $ncol"
	}
	lappend rows $cells
    }
    if {![llength $rows]} {
	return -code error -errorcode [list ZIBEL CHECK SPEC $specFile] \
	    "specification $specFile, section $num holds no table"
    }
    return $rows
}

# zibel::ref::corners --
# Result: the corner names of section 1.2, in its order.
proc zibel::ref::corners {} {
    lmap row [Rows [Section 1.2] 1.2 6] {lindex $row 0}
}

# zibel::ref::corner --
#	One row of the corner table of section 1.2.
# Arguments: name.
# Result: dict name mos hbt vdd temp kitlib.
# Errors: ZIBEL CHECK CORNER for a name not in the table; ZIBEL CHECK
#	SPEC for a row that cannot be read.
proc zibel::ref::corner {name} {
    variable specFile
    foreach row [Rows [Section 1.2] 1.2 6] {
	lassign $row n mos hbt vdd temp kitlib
	if {$n ne $name} {
	    continue
	}
	set temp [string map {− -} $temp]
	if {![string is double -strict $vdd] || ![string is double -strict $temp]} {
	    return -code error -errorcode [list ZIBEL CHECK SPEC $specFile] \
		"specification $specFile, section 1.2: corner $name has supply\
		\"$vdd\" and temperature \"$temp\""
	}
	return [dict create name $n mos $mos hbt $hbt vdd $vdd temp $temp kitlib $kitlib]
    }
    return -code error -errorcode [list ZIBEL CHECK CORNER $name] \
	"corner \"$name\" is not in the corner table of $specFile (section 1.2)"
}

# zibel::ref::limit --
#	One limit of section 4.1 in the project's units.
# Arguments: name.
# Result: the value.
# Errors: ZIBEL CHECK SPEC naming the file for a name not in the table
#	or a value that cannot be read.
proc zibel::ref::limit {name} {
    variable specFile
    variable units
    foreach row [Rows [Section 4.1] 4.1 3] {
	lassign $row n v
	if {$n ne $name} {
	    continue
	}
	if {![regexp {^([0-9.]+)\s*(%|ps|fF)?$} $v -> num unit]
	    || ![string is double -strict $num]} {
	    return -code error -errorcode [list ZIBEL CHECK SPEC $specFile] \
		"specification $specFile, section 4.1: limit $name is \"$v\""
	}
	return [expr {$num * [dict get $units $unit]}]
    }
    return -code error -errorcode [list ZIBEL CHECK SPEC $specFile] \
	"specification $specFile, section 4.1 has no limit $name"
}

# zibel::ref::sdc --
#	The timed-path constraints of section 4.6, read from its text, with
#	the signal-wire figures that a SPEF file of a path uses.
# Result: dict input_transition (ns) load (pF) wire_res (ohm/um)
#	wire_cap (pF/um).
proc zibel::ref::sdc {} {
    variable specFile
    set t [Section 4.6]
    if {![regexp {`set_input_transition ([0-9.]+)`} $t -> tr]
	|| ![regexp {`set_load ([0-9.]+)`} $t -> load]} {
	return -code error -errorcode [list ZIBEL CHECK SPEC $specFile] \
	    "specification $specFile, section 4.6: no set_input_transition or set_load"
    }
    if {![regexp {resistance\s+of\s+([0-9.]+)\s+\u03a9/\u00b5m\s+and\s+a\s+capacitance\s+of\s+([0-9.]+)\s+fF/\u00b5m} \
	      $t -> wr wc]} {
	return -code error -errorcode [list ZIBEL CHECK SPEC $specFile] \
	    "specification $specFile, section 4.6: no wire resistance (ohm/um) and capacitance (fF/um)"
    }
    dict create input_transition $tr load $load wire_res $wr wire_cap [expr {$wc * 1e-3}]
}

# zibel::ref::kitroot --
# Result: $PDK_ROOT/ihp-sg13g2.
# Errors: ZIBEL CHECK KIT when PDK_ROOT is unset or the folder missing.
proc zibel::ref::kitroot {} {
    variable kit
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
	return -code error -errorcode {ZIBEL CHECK KIT PDK_ROOT} \
	    "PDK_ROOT is not set: the sign-off looks for the kit as \$PDK_ROOT/$kit"
    }
    set dir [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $dir]} {
	return -code error -errorcode [list ZIBEL CHECK KIT $dir] \
	    "kit folder $dir does not exist"
    }
    return $dir
}

# zibel::ref::kitfile --
#	A kit file by its role.
# Arguments: role; args, more path parts.
# Result: the path.
# Errors: ZIBEL CHECK KIT naming the file when it is missing.
proc zibel::ref::kitfile {role args} {
    variable kitFiles
    if {![dict exists $kitFiles $role]} {
	return -code error -errorcode [list ZIBEL CHECK KIT $role] \
	    "the sign-off knows no kit file of the role \"$role\""
    }
    set p [file join [kitroot] [dict get $kitFiles $role] {*}$args]
    if {![file exists $p]} {
	return -code error -errorcode [list ZIBEL CHECK KIT $p] \
	    "kit file $p does not exist"
    }
    return $p
}

# zibel::ref::thresholds --
#	Delay and slew thresholds of a corner, from the header of the kit's
#	Liberty of that corner: the simple attributes before the first cell
#	group, read line by line.
# Arguments: corner, a corner dict.
# Result: dict in out lo hi (fractions of the supply).
# Errors: ZIBEL CHECK KIT naming the file when an attribute is missing,
#	is not a number, or differs between rise and fall.
proc zibel::ref::thresholds {corner} {
    set file [kitfile stdlib [dict get $corner kitlib].lib]
    set f [open $file r]
    set found {}
    while {[gets $f line] >= 0} {
	if {[regexp {^\s*cell\s*\(} $line]} {
	    break
	}
	if {[regexp {^\s*(\w+_threshold_pct_(?:rise|fall))\s*:\s*([^;\s]+)\s*;} $line -> k v]} {
	    dict set found $k $v
	}
    }
    close $f
    set out {}
    foreach {key attr} {in input_threshold_pct out output_threshold_pct
	lo slew_lower_threshold_pct hi slew_upper_threshold_pct} {
	set vs {}
	foreach e {rise fall} {
	    if {![dict exists $found ${attr}_$e]
		|| ![string is double -strict [dict get $found ${attr}_$e]]} {
		return -code error -errorcode [list ZIBEL CHECK KIT $file] \
		    "kit Liberty $file: its header has no number ${attr}_$e"
	    }
	    lappend vs [dict get $found ${attr}_$e]
	}
	if {[lindex $vs 0] != [lindex $vs 1]} {
	    return -code error -errorcode [list ZIBEL CHECK KIT $file] \
		"kit Liberty $file: ${attr}_rise and _fall differ; the sign-off\
		decks take one threshold for both edges"
	}
	dict set out $key [expr {[lindex $vs 0] / 100.0}]
    }
    return $out
}

# zibel::ref::models --
#	The model lines of a corner for a sign-off deck: the MOS and HBT
#	sections of the corner table, by the corner files' full paths, and
#	the circuit temperature.
# Arguments: corner, a corner dict.
# Result: SPICE text.
proc zibel::ref::models {corner} {
    set dir [kitfile models]
    foreach {file key} {cornerMOSlv.lib mos cornerHBT.lib hbt} {
	set p [file join $dir $file]
	if {![file readable $p]} {
	    return -code error -errorcode [list ZIBEL CHECK KIT $p] \
		"kit model file $p cannot be read"
	}
	append out ".lib $p [dict get $corner $key]\n"
    }
    append out ".temp [dict get $corner temp]"
}

# zibel::ref::facts --
#	The facts of a corner that the sign-off's checks share, resolved
#	once: its row of the corner table, the kit header's thresholds, the
#	model lines of its decks and the timed path's constraints.
# Arguments: corner, a corner's name, or facts resolved before (given
#	back as they are), or another dict with the key name (a job's corner
#	dict: only its name is taken, and the facts are the sign-off's own).
# Result: dict name corner th models sdc.
# Errors: those of corner, thresholds, models and sdc; ZIBEL CHECK
#	CORNER for a list that is neither a name nor such a dict.
proc zibel::ref::facts {corner} {
    if {[llength $corner] > 1} {
	if {[catch {dict size $corner}] || ![dict exists $corner name]} {
	    return -code error -errorcode [list ZIBEL CHECK CORNER $corner] \
		"\"$corner\" is neither a corner's name nor its facts"
	}
	if {[lsort [dict keys $corner]] eq {corner models name sdc th}} {
	    return $corner
	}
	set corner [dict get $corner name]
    }
    set c [corner $corner]
    dict create name $corner corner $c th [thresholds $c] models [models $c] sdc [sdc]
}

# zibel::ref::cornername --
# Arguments: corner, a corner's name, its facts or a dict with the key
#	name (facts).
# Result: the corner's name.
proc zibel::ref::cornername {corner} {
    expr {[llength $corner] > 1 ? [dict get $corner name] : $corner}
}

# zibel::ref::hbtmodels --
#	The model lines of a corner for a sign-off deck of the npn13G2 alone:
#	the HBT section of the corner table, by the corner file's full path,
#	and the circuit temperature.
# Arguments: corner, a corner dict.
# Result: SPICE text.
# Errors: ZIBEL CHECK KIT naming the corner file when it cannot be read.
proc zibel::ref::hbtmodels {corner} {
    set p [file join [kitfile models] cornerHBT.lib]
    if {![file readable $p]} {
	return -code error -errorcode [list ZIBEL CHECK KIT $p] \
	    "kit model file $p cannot be read"
    }
    return ".lib $p [dict get $corner hbt]\n.temp [dict get $corner temp]"
}

# zibel::ref::HbtRange --
#	The line of the valid range in the header of the kit's npn13G2 model
#	file: a comment line of the form
#	"* ic: <(0.003*Nx) A  vbe :(0.65 - 0.96) V  vce :(...) V" before the
#	first .subckt line.
# Result: {file line}.
# Errors: ZIBEL CHECK KIT naming the model file when it cannot be read or
#	has no such line.
proc zibel::ref::HbtRange {} {
    set p [file join [kitfile models] sg13g2_hbt_mod.lib]
    if {[catch {open $p r} f]} {
	return -code error -errorcode [list ZIBEL CHECK KIT $p] \
	    "kit model file $p cannot be read"
    }
    set found {}
    while {[gets $f line] >= 0} {
	if {[regexp -nocase {^\s*\.subckt} $line]} {
	    break
	}
	if {[regexp {^\*\s*ic\s*:} $line]} {
	    set found $line
	    break
	}
    }
    close $f
    if {$found eq {}} {
	return -code error -errorcode [list ZIBEL CHECK KIT $p] \
	    "kit model file $p: its header has no line \"* ic: <(FACTOR*Nx) A\" of the valid range"
    }
    list $p $found
}

# zibel::ref::hbtrated --
#	The rated collector current of the npn13G2 for an emitter
#	multiplier, read from the valid range that the header of the kit's
#	model file states (HbtRange).
# Arguments: nx, the emitter multiplier.
# Result: the current in A (the factor of the line times nx).
# Errors: ZIBEL CHECK KIT naming the model file when it cannot be read,
#	has no such line, or the line's factor is not a positive number.
proc zibel::ref::hbtrated {nx} {
    lassign [HbtRange] p found
    if {![regexp {^\*\s*ic\s*:\s*<\s*\(\s*(\S+?)\s*\*\s*Nx\s*\)\s*A(\s|$)} $found -> k]
	|| ![regexp {^(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $k]
	|| !($k > 0) || $k > 1e3} {
	return -code error -errorcode [list ZIBEL CHECK KIT $p] \
	    "kit model file $p: cannot read the rated current from \"$found\""
    }
    if {![regexp {^[0-9]+$} $nx] || $nx < 1} {
	return -code error -errorcode [list ZIBEL CHECK NX $nx] \
	    "the emitter multiplier \"$nx\" is not a positive integer"
    }
    expr {$k * $nx}
}

# zibel::ref::hbtvbe --
#	The least base-emitter voltage of the npn13G2's valid range, read
#	from the same header line as the rated current (HbtRange).
# Result: the voltage in V.
# Errors: ZIBEL CHECK KIT naming the model file when it cannot be read,
#	has no such line, or the range cannot be read from it.
proc zibel::ref::hbtvbe {} {
    lassign [HbtRange] p found
    if {![regexp {\svbe\s*:\s*\(\s*([0-9.]+)\s*-\s*([0-9.]+)\s*\)\s*V} $found -> lo hi]
	|| ![string is double -strict $lo] || ![string is double -strict $hi] || !($lo < $hi)} {
	return -code error -errorcode [list ZIBEL CHECK KIT $p] \
	    "kit model file $p: cannot read the valid vbe range from \"$found\""
    }
    expr {double($lo)}
}

package provide zibel::ref 0.1
