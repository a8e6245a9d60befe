# table.tcl --
#
#	The sign-off of the npn13G2 look-up table (Zibel specification,
#	sections 3.1, 4.3 and 4.7): the file OUT/CORNER/hbt/npn13G2.tsv that
#	the characterisation writes is read here by a reader of its own and
#	judged against the sign-off's own ngspice decks
#	(templates/check/hbt_*.sp.tmpl, run by zibel::sim).  The corner row,
#	the limits and the kit's rated current come from zibel::ref; no proc,
#	deck, corner loader or result of the characterisation is used, so that
#	a fault there cannot cancel out.  Every formula of the package is
#	written here from the project's definition of the table's columns.
#	Package zibel::hbtcheck, in the files of lib/zibel/check/hbt/, in
#	load order:
#	    table.tcl    the reader of the table
#	    laws.tcl     the laws of a row (Ic, Ib, the junction capacitance)
#	                 and the least-squares line
#	    decks.tcl    the sign-off's decks of one Nx, their runs, and the
#	                 measurement made of their results
#	    methods.tcl  Re, Rc and tauf measured the sign-off's own ways
#	    judge.tcl    the proofs and their rows, and the sign-off of a
#	                 corner (run)
#
#	Data representation: a table is a dict Nx -> dict column -> number
#	(the columns of the file's header).

package require zibel::sim

namespace eval zibel::hbtcheck {
    namespace export run table measure judge verdicts vt icpredict \
	ibpredict cap remeasure rcmeasure taufmeasure line tolerance \
	columns
    namespace ensemble create

    # The columns of the table's header, in order.
    variable columns [list Nx Is_A n Ik_A beta0 C2 Ne Re_ohm Rc_ohm Cje0_F \
	Vje_V Mje Cjc0_F Vjc_V Mjc tauf_s]
}

# zibel::hbtcheck::columns --
# Result: the columns of the table's header, in order.
proc zibel::hbtcheck::columns {} {
    variable columns
    return $columns
}

# zibel::hbtcheck::table --
#	Reads the npn13G2 look-up table: a header line equal to the columns,
#	tab-separated, then one line per Nx with a number in each column.
#	A row that is absent is no error.
# Arguments: file.
# Result: dict Nx -> dict column -> number.
# Errors: ZIBEL CHECK HBT naming the file (and the line) when it cannot
#	be read, the header differs, a line has another count of fields,
#	a field is not a finite number, Nx is not an integer from 1 to 10,
#	or an Nx comes twice.
proc zibel::hbtcheck::table {file} {
    variable columns
    if {[catch {open $file r} f]} {
	return -code error -errorcode [list ZIBEL CHECK HBT $file] \
	    "npn13G2 table $file cannot be read: run \"zibel hbt\" first"
    }
    set text [read $f]
    close $f
    if {[string index $text end] eq "\n"} {
	set text [string range $text 0 end-1]
    }
    set lines [split $text \n]
    if {[lindex $lines 0] ne [join $columns \t]} {
	return -code error -errorcode [list ZIBEL CHECK HBT $file 1] \
	    "npn13G2 table $file, line 1: the header is \"[lindex $lines 0]\",\
	    not the columns [join $columns {, }] separated by tabs"
    }
    set out [dict create]
    set no 1
    foreach line [lrange $lines 1 end] {
	incr no
	set fields [split $line \t]
	if {[llength $fields] != [llength $columns]} {
	    return -code error -errorcode [list ZIBEL CHECK HBT $file $no] \
		"npn13G2 table $file, line $no: [llength $fields] fields, not\
		[llength $columns]"
	}
	set row [dict create]
	foreach c $columns v $fields {
	    if {![zibel::sim number $v]} {
		return -code error -errorcode [list ZIBEL CHECK HBT $file $no] \
		    "npn13G2 table $file, line $no: $c is \"$v\", not a number"
	    }
	    dict set row $c [expr {double($v)}]
	}
	set nx [lindex $fields 0]
	if {![regexp {^[0-9]+$} $nx] || $nx < 1 || $nx > 10} {
	    return -code error -errorcode [list ZIBEL CHECK HBT $file $no] \
		"npn13G2 table $file, line $no: Nx is \"$nx\", not an integer from 1 to 10"
	}
	set nx [scan $nx %d]
	if {[dict exists $out $nx]} {
	    return -code error -errorcode [list ZIBEL CHECK HBT $file $no] \
		"npn13G2 table $file, line $no: a second row of Nx = $nx"
	}
	dict set row Nx $nx
	dict set out $nx $row
    }
    return $out
}
