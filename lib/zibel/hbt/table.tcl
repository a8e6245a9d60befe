# table.tcl --
#
#	The files of a corner's extraction (part of package zibel::hbt; see
#	corner.tcl), each written whole or not at all (zibel::file write):
#	    npn13G2.tsv      the table: the header line [columns] joined by
#	                     tabs and one row per Nx (SI units: A, ohm, F,
#	                     V, s); write, read and lookup
#	    fits.dict        the fits' other figures (windows, residuals, the
#	                     knee on the external axis), one Tcl dict a line
#	    unextracted.txt  the rows not written, {Nx reason} a line
#	    sweeps/          the sweeps of each Nx as gnuplot data files, for
#	                     zibel::plot hbt
#
#	Data representation: a row is a dict with the keys of [columns]; the
#	sweeps of one Nx are a dict procedure -> dict of lists.

package require zibel::file
package require zibel::run

namespace eval zibel::hbt {
    variable columns [list Nx Is_A n Ik_A beta0 C2 Ne Re_ohm Rc_ohm Cje0_F \
	Vje_V Mje Cjc0_F Vjc_V Mjc tauf_s]

    # The output folder that lookup reads when none is given.
    variable defaultOut [file normalize [file join [file dirname [info script]] .. .. .. out]]
}

# zibel::hbt::columns --
# Result: the column names of the table file, in order.
proc zibel::hbt::columns {} {
    variable columns
    return $columns
}

# zibel::hbt::Sweeps --
#	Writes the sweeps of one Nx as gnuplot data files under sweeps/.
proc zibel::hbt::Sweeps {dir nx sw} {
    set d [file join $dir sweeps]
    file mkdir $d
    foreach selft {0 1} {
	set g [dict get $sw gummel$selft]
	set text "# vbe_V ic_A ib_A (Vcb = 0, selft = $selft)\n"
	foreach v [dict get $g vbe] i [dict get $g ic] b [dict get $g ib] {
	    append text "$v $i $b\n"
	}
	Atomic [file join $d nx${nx}_gummel$selft.dat] $text
    }
    set text "# ie_A vce_V (open collector)\n"
    foreach i [dict get $sw re ie] v [dict get $sw re vce] {
	append text "$i $v\n"
    }
    Atomic [file join $d nx${nx}_re.dat] $text
    set text "# ib_A ic_A vce_V (saturation; one block per base current)\n"
    foreach s [dict get $sw rc] {
	foreach i [dict get $s ic] v [dict get $s vce] {
	    append text "[dict get $s ib] $i $v\n"
	}
	append text "\n\n"
    }
    Atomic [file join $d nx${nx}_rc.dat] $text
    foreach p {cbe cbc} {
	set text "# v_V c_F ([expr {$p eq "cbe" ? "V_BE at V_BC = 0" : "V_BC at V_BE = 0"}])\n"
	foreach v [dict get $sw $p v] cc [dict get $sw $p c] {
	    append text "$v $cc\n"
	}
	Atomic [file join $d nx${nx}_$p.dat] $text
    }
    if {[dict exists $sw ft]} {
	set text "# ic_A ft_Hz vbe_V\n"
	foreach i [dict get $sw ft ic] f [dict get $sw ft ft] v [dict get $sw ft vbe] {
	    append text "$i $f $v\n"
	}
	Atomic [file join $d nx${nx}_ft.dat] $text
    }
}

# zibel::hbt::Atomic --
#	Writes a file whole or not at all (a temporary file renamed).
proc zibel::hbt::Atomic {file text} {
    if {$text ne {} && [string index $text end] ne "\n"} {
	append text \n
    }
    zibel::file write $file $text {ZIBEL HBT}
}

# zibel::hbt::write --
#	Writes a table file.
# Arguments: file; rows, list of row dicts.
# Side effects: the file, whole or not at all.
proc zibel::hbt::write {file rows} {
    set cols [columns]
    set text [join $cols \t]\n
    foreach row [lsort -command [list apply {{a b} {
	expr {[dict get $a Nx] - [dict get $b Nx]}}}] $rows] {
	set line {}
	foreach k $cols {
	    set v [dict get $row $k]
	    lappend line [expr {$k eq "Nx" ? $v : [format %.6g $v]}]
	}
	append text [join $line \t]\n
    }
    Atomic $file $text
}

# zibel::hbt::read --
#	Reads a table file.
# Arguments: file.
# Result: list of row dicts, by Nx.
# Errors: ZIBEL HBT FILE naming the file and line for a missing file, a
#	header other than [columns], a row of another length, a value that
#	is not a number, an Nx outside 1 to 10 or given twice.
proc zibel::hbt::read {file} {
    if {![file readable $file]} {
	return -code error -errorcode [list ZIBEL HBT FILE $file] \
	    "npn13G2 table $file does not exist or cannot be read (run \"zibel hbt\")"
    }
    set f [open $file r]
    set lines [split [string trimright [::read $f] \n] \n]
    close $f
    set cols [columns]
    if {[lindex $lines 0] ne [join $cols \t]} {
	return -code error -errorcode [list ZIBEL HBT FILE $file] \
	    "npn13G2 table $file, line 1: the header is not \"[join $cols { }]\" (tab-separated)"
    }
    set rows {}
    set seen {}
    set ln 1
    foreach line [lrange $lines 1 end] {
	incr ln
	set vals [split $line \t]
	if {[llength $vals] != [llength $cols]} {
	    return -code error -errorcode [list ZIBEL HBT FILE $file] \
		"npn13G2 table $file, line $ln: [llength $vals] fields where [llength $cols] are due"
	}
	set row {}
	foreach k $cols v $vals {
	    if {![zibel::run number $v]} {
		return -code error -errorcode [list ZIBEL HBT FILE $file] \
		    "npn13G2 table $file, line $ln: $k is \"$v\", not a number"
	    }
	    dict set row $k $v
	}
	set nx [dict get $row Nx]
	if {[catch {Nx $nx} nx]} {
	    return -code error -errorcode [list ZIBEL HBT FILE $file] \
		"npn13G2 table $file, line $ln: $nx"
	}
	if {[lsearch -exact -integer $seen $nx] >= 0} {
	    return -code error -errorcode [list ZIBEL HBT FILE $file] \
		"npn13G2 table $file, line $ln: Nx = $nx is given twice"
	}
	lappend seen $nx
	lappend rows $row
    }
    return $rows
}

# zibel::hbt::lookup --
#	One figure of the table.
# Arguments: corner, nx, name (a column); out, the output folder
#	(default the project's out/).
# Result: the value.
# Errors: ZIBEL CORNER, ZIBEL HBT NX, ZIBEL HBT NAME, ZIBEL HBT FILE, and
#	ZIBEL HBT ROW when the table has no row for the Nx (it stands on the
#	list of unmet figures).
proc zibel::hbt::lookup {corner nx name {out {}}} {
    variable defaultOut
    corner $corner
    set nx [Nx $nx]
    if {$name ni [columns]} {
	return -code error -errorcode [list ZIBEL HBT NAME $name] \
	    "the npn13G2 table has no column \"$name\": it has [join [columns] {, }]"
    }
    if {$out eq {}} {
	set out $defaultOut
    }
    set file [file join $out $corner hbt npn13G2.tsv]
    foreach row [read $file] {
	if {[dict get $row Nx] == $nx} {
	    return [dict get $row $name]
	}
    }
    return -code error -errorcode [list ZIBEL HBT ROW $nx] \
	"npn13G2 table $file has no row for Nx = $nx (see the list of unmet figures)"
}

package provide zibel::hbt 0.1
