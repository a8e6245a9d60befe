# corner.tcl --
#
#	npn13G2 extraction (Zibel specification, section 3.1), after "The
#	Electrical Properties of Self-Aligned High Speed Bipolar Transistor",
#	section IV.1: per emitter multiplier Nx = 1 to 10 and per corner that
#	loads an HBT section of its own (hbt_typ, hbt_wcs, hbt_bcs: typ, slow,
#	fast), one npn13G2 per deck, self-heating off for the fits.  Package
#	zibel::hbt, in the files of lib/zibel/hbt/, in load order:
#	    corner.tcl   the corners that get a table, each resolved once into
#	                 a dict, the rated current, the thermal voltage
#	    decks.tcl    the sweep decks and their runs
#	    sweep.tcl    the checks of a swept result (jumps, values that are
#	                 not positive, the Gummel sweep's floor)
#	    fits.tcl     the fits, in plain Tcl with zibel::fit
#	    extract.tcl  the fits of one corner and Nx, and the job that runs a
#	                 corner and writes its files
#	    table.tcl    the table file (write, read, lookup) and the other
#	                 files of a corner (fits.dict, unextracted.txt, the
#	                 sweeps for the pictures)
#	The rated current (the model's valid range, "ic: <(0.003*Nx) A" in the
#	header of the kit's model file) bounds every sweep's fit window.
#
#	Data representation: a corner is the dict of zibel::spec corner
#	(name mos hbt vdd temp kitlib) with two keys more, made once by
#	[corner]: rated, the rated current per unit of Nx (A), and dir, the
#	corner's output folder OUT/CORNER/hbt.

package require zibel::spec
package require zibel::kit

namespace eval zibel::hbt {
    namespace export columns corners corner sweeps rated extract lookup read write rejects \
	fitideal fitre fitrc fitknee fitbase fitjunction fitft fittauf \
	vt predict smooth reach
    namespace ensemble create

    variable kB 1.380649e-23
    variable qe 1.602176634e-19
}

# zibel::hbt::corners --
#	The corners that get a table: for each HBT section of the corner
#	table, the first corner that loads it.
# Result: list of corner names (typ slow fast).
proc zibel::hbt::corners {} {
    set seen {}
    set out {}
    foreach c [zibel::spec corners] {
	set s [dict get [zibel::spec corner $c] hbt]
	if {$s ni $seen} {
	    lappend seen $s
	    lappend out $c
	}
    }
    return $out
}

# zibel::hbt::corner --
#	Resolves a corner that has a table, once, at the boundary of the job
#	that runs it: its row of the corner table, the rated current per
#	unit of Nx read from the kit's model file, and its output folder.
# Arguments: name, a corner name; out, the output folder (optional:
#	without it the dict has no key dir).
# Result: the corner dict (see the header).
# Errors: ZIBEL CORNER for an unknown corner or one without a table;
#	ZIBEL KIT naming the model file (see PerNx).
proc zibel::hbt::corner {name {out {}}} {
    set c [zibel::spec corner $name]
    if {$name ni [corners]} {
	return -code error -errorcode [list ZIBEL CORNER $name] \
	    "corner \"$name\" has no npn13G2 table: the tables are made at\
	    [join [corners] {, }] (one per HBT section)"
    }
    dict set c rated [PerNx]
    if {$out ne {}} {
	dict set c dir [file join $out $name hbt]
    }
    return $c
}

# zibel::hbt::Nx --
#	Checks an emitter multiplier.
# Arguments: nx.
# Result: nx as an integer.
# Errors: ZIBEL HBT NX naming the value when it is not an integer from
#	1 to 10 (the model's valid range).
proc zibel::hbt::Nx {nx} {
    if {![regexp {^([1-9]|10)$} $nx]} {
	return -code error -errorcode [list ZIBEL HBT NX $nx] \
	    "emitter multiplier Nx = \"$nx\" is outside 1 to 10, the range\
	    of the npn13G2 model"
    }
    return $nx
}

# zibel::hbt::PerNx --
#	The rated collector current per unit of Nx, read from the header of
#	the kit's npn13G2 model file ("ic: <(0.003*Nx) A").
# Result: current in A, as the file writes it.
# Errors: ZIBEL KIT naming the model file when the line is missing;
#	ZIBEL KIT MISSING when the file is (zibel::kit path).
proc zibel::hbt::PerNx {} {
    set file [zibel::kit path models sg13g2_hbt_mod.lib]
    set f [open $file r]
    set text [::read $f]
    close $f
    if {![regexp -line {^\*.*\mic:\s*<\s*\(\s*([0-9.eE+-]+)\s*\*\s*Nx\s*\)\s*A} $text -> per]
	|| ![string is double -strict $per] || $per <= 0} {
	return -code error -errorcode [list ZIBEL KIT $file] \
	    "model file $file: no valid-range line \"ic: <(I*Nx) A\" in its header"
    }
    return $per
}

# zibel::hbt::rated --
#	The rated collector current of an Nx, read from the header of the
#	kit's npn13G2 model file ("ic: <(0.003*Nx) A").
# Arguments: nx.
# Result: current in A.
# Errors: ZIBEL HBT NX (see Nx); ZIBEL KIT naming the model file when
#	the line is missing.
proc zibel::hbt::rated {nx} {
    set nx [Nx $nx]
    expr {[PerNx] * $nx}
}

# zibel::hbt::Rated --
#	The rated collector current of an Nx at a resolved corner.
# Arguments: corner, a corner dict (see the header); nx, checked.
# Result: current in A.
proc zibel::hbt::Rated {corner nx} {
    expr {[dict get $corner rated] * $nx}
}

# zibel::hbt::vt --
#	The thermal voltage.
# Arguments: temp, in degrees Celsius.
# Result: kT/q in V.
proc zibel::hbt::vt {temp} {
    variable kB
    variable qe
    expr {$kB * ($temp + 273.15) / $qe}
}
