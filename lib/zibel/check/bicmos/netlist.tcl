# netlist.tcl --
#
#	The sign-off of the BiCMOS figures (Zibel specification, sections
#	3.2 and 4.1): the file OUT/CORNER/bicmos/figures.dict that the
#	characterisation writes is read here by a reader of its own and
#	judged against the sign-off's own ngspice decks
#	(templates/check/bicmos_*.sp.tmpl, run by zibel::sim).  The corner
#	row, the thresholds, the timed paths' input transition, the limits
#	and the kit's files come from zibel::ref; the netlists are read here
#	from the files where they lie (the repository's cells/CELL.spice for
#	the project's buffers, the kit's schematic netlist for its drivers).
#	No proc, deck, threshold reader, corner loader or result of the
#	characterisation is used, so that a fault there cannot cancel out.
#	Package zibel::bicmoscheck, in the files of lib/zibel/check/bicmos/,
#	in load order:
#	    netlist.tcl  the cells judged and their netlists
#	    figures.tcl  the reader of the figures file
#	    decks.tcl    the sign-off's decks, their runs and the measurement
#	    judge.tcl    the rows, and the sign-off of a corner (run)
#
#	Data representation: a cell's netlist information is a dict name
#	file ports in out inst (the deck's instance line), and for a buffer
#	q1 q2 (instance names), q1vec q2vec (ngspice's names of the devices,
#	"@..."), b1 (the deck node of Q1's base).

package require zibel::ref

namespace eval zibel::bicmoscheck {
    namespace export run figures cells measure judge tolerance loads
    namespace ensemble create

    # The repository's root (this file is lib/zibel/check/bicmos/netlist.tcl).
    variable root [file dirname [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]]
    # The cells judged: the project's buffers, the kit's drivers, and the
    # rivals whose crossings with each buffer the report gives.
    variable buffers {zibel_bicmos_x1 zibel_bicmos_x4}
    variable drivers {sg13g2_inv_4 sg13g2_buf_8 sg13g2_buf_16}
    variable rivals {sg13g2_buf_16 sg13g2_inv_4}
}

# zibel::bicmoscheck::Subckt --
#	One .subckt of a netlist file, read here: continuation lines joined,
#	comments dropped.
# Arguments: file; name, the cell.
# Result: dict ports (list) lines (list of word lists, one per element).
# Errors: ZIBEL CHECK NETLIST naming the file when it cannot be read or
#	has no such .subckt (or no .ends after it).
proc zibel::bicmoscheck::Subckt {file name} {
    if {[catch {open $file r} f]} {
	return -code error -errorcode [list ZIBEL CHECK NETLIST $file] \
	    "netlist file $file cannot be read"
    }
    set text [read $f]
    close $f
    set joined {}
    foreach line [split $text \n] {
	set line [string trimright $line]
	if {[string match +* $line] && [llength $joined]} {
	    lset joined end "[lindex $joined end] [string range $line 1 end]"
	} elseif {![string match {\**} [string trimleft $line]] && [string trim $line] ne {}} {
	    lappend joined $line
	}
    }
    set inside 0
    set ports {}
    set lines {}
    foreach line $joined {
	set words [regexp -all -inline {\S+} $line]
	set w0 [string tolower [lindex $words 0]]
	if {!$inside} {
	    if {$w0 eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
		set inside 1
		set ports [lmap p [lrange $words 2 end] {
		    if {[string first = $p] >= 0} break
		    set p
		}]
	    }
	    continue
	}
	if {$w0 eq ".ends"} {
	    return [dict create ports $ports lines $lines]
	}
	lappend lines $words
    }
    return -code error -errorcode [list ZIBEL CHECK NETLIST $file $name] \
	"netlist file $file has no .subckt $name ... .ends"
}

# zibel::bicmoscheck::Inner --
#	The name of the bipolar device inside the kit's npn13G2 subckt (its
#	"Q" line), read from the kit's model file.
# Result: the name, lower case.
# Errors: ZIBEL CHECK KIT naming the model file when it has none.
proc zibel::bicmoscheck::Inner {} {
    set p [file join [zibel::ref kitfile models] sg13g2_hbt_mod.lib]
    set sub [Subckt $p npn13G2]
    foreach words [dict get $sub lines] {
	if {[string match -nocase q* [lindex $words 0]]} {
	    return [string tolower [lindex $words 0]]
	}
    }
    return -code error -errorcode [list ZIBEL CHECK KIT $p] \
	"kit model file $p: its .subckt npn13G2 holds no bipolar device"
}

# zibel::bicmoscheck::Cell --
#	The netlist information of one cell (see the header): its input is
#	the port A, its output the one other port besides VDD and VSS; for a
#	buffer, Q1 is the npn13G2 from VDD (collector) to the output
#	(emitter) and Q2 the one from the output to VSS.
# Arguments: cell; file, its netlist file; buffer, 1 for a buffer.
# Result: the information dict.
# Errors: ZIBEL CHECK NETLIST naming the file when the ports or the
#	devices are not those.
proc zibel::bicmoscheck::Cell {cell file buffer} {
    set sub [Subckt $file $cell]
    set ports [dict get $sub ports]
    set up [lmap p $ports {string toupper $p}]
    set rest {}
    foreach p $up {
	if {$p ni {A VDD VSS}} {
	    lappend rest $p
	}
    }
    if {"A" ni $up || "VDD" ni $up || "VSS" ni $up || [llength $rest] != 1} {
	return -code error -errorcode [list ZIBEL CHECK NETLIST $file $cell] \
	    "$cell in $file has ports $ports: A, one output, VDD and VSS are due"
    }
    set out [lindex $rest 0]
    set nodes [lmap p $up {
	switch -- $p {
	    A {string cat in}
	    VDD {string cat vdd}
	    VSS {string cat vss}
	    default {string cat out}
	}
    }]
    set info [dict create name $cell file $file ports $ports in A out $out \
	inst "x1 [join $nodes { }] $cell"]
    if {!$buffer} {
	return $info
    }
    set inner [Inner]
    foreach words [dict get $sub lines] {
	if {![string match -nocase x* [lindex $words 0]]
	    || ![string equal -nocase [lindex $words 5] npn13G2]} {
	    continue
	}
	lassign [lmap w [lrange $words 0 3] {string toupper $w}] name c b e
	set vec "@q.x1.[string tolower [lindex $words 0]].$inner"
	if {$c eq "VDD" && $e eq $out} {
	    dict set info q1 [lindex $words 0]
	    dict set info q1vec $vec
	    set base [lindex $words 2]
	    dict set info b1 [expr {[string toupper $base] in $up
		? [lindex $nodes [lsearch -exact $up [string toupper $base]]]
		: "x1.[string tolower $base]"}]
	} elseif {$c eq $out && $e eq "VSS"} {
	    dict set info q2 [lindex $words 0]
	    dict set info q2vec $vec
	}
    }
    if {![dict exists $info q1] || ![dict exists $info q2]} {
	return -code error -errorcode [list ZIBEL CHECK NETLIST $file $cell] \
	    "$cell in $file lacks Q1 (npn13G2 from VDD to $out) or Q2 (npn13G2\
	    from $out to VSS)"
    }
    return $info
}

# zibel::bicmoscheck::cells --
#	The netlist information of the buffers (the repository's
#	cells/CELL.spice) and of the kit's drivers (the kit's schematic
#	netlist).
# Result: dict cell -> information (see the header).
proc zibel::bicmoscheck::cells {} {
    variable root
    variable buffers
    variable drivers
    set out {}
    foreach cell $buffers {
	dict set out $cell [Cell $cell [file join $root cells $cell.spice] 1]
    }
    set kit [zibel::ref kitfile stdspice]
    foreach cell $drivers {
	dict set out $cell [Cell $cell $kit 0]
    }
    return $out
}
