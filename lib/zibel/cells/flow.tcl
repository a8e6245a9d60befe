# flow.tcl --
#
#	The cells at a corner: characterise each cell in its views (the
#	table viewTable below: the spine of three kit cells and the
#	project's two BiCMOS buffers, plain, and the extracted view of
#	sg13g2_inv_1), keep each char result, and write the Liberty files:
#	one per cell and view and one library per view, as drafts for the
#	sign-off to judge (draft) and then once, without the arcs it left
#	out (write).  The jobs that call these steps are in
#	lib/zibel/jobs/cells.tcl.
#
#	Data representation: the output folder OUT holds, per corner,
#	    OUT/CORNER/VIEW/CELL.lib        written Liberty, one cell a file
#	    OUT/CORNER/VIEW/zibel_VIEW_CORNER.lib  the same cells in one
#	                                    library, for synthesis: Yosys's
#	                                    abc cannot merge one-cell files
#	    OUT/CORNER/data/CELL_VIEW.dict  the char result (char.tcl)
#	    OUT/CORNER/draft/CORNER/...     the drafts of the Liberty files
#	                                    while the sign-off judges them
#	                                    (removed once the files are
#	                                    written)
#	    OUT/CORNER/runs/...             run folders of the workers
#	    OUT/CORNER/report.md            effort numbers and fit figures
#	    OUT/CORNER/effort.txt           the effort numbers as the sign-off
#	                                    reads them: one Tcl dict a line,
#	                                    cell view from to when edge tau g p
#	                                    slew (tau and slew in ns)
#	    OUT/CORNER/netlists/CELL_extracted.spice  the extracted netlist
#	                                    that the extracted view was made of
#	    OUT/CORNER/omitted.txt          arcs left out of a Liberty file,
#	                                    one line "cell view arc error"
#	    OUT/CORNER/cells.txt            the cells characterised, one a
#	                                    line

package require zibel::file
package require zibel::cell
package require zibel::char
package require zibel::effort
package require zibel::kit
package require zibel::liberty

namespace eval zibel::flow {
    namespace export spine views char draft write tau load libfile datafile netlistfile save omitted libraryfile effort expected cellsfile built
    namespace ensemble create

    # The cells built now and the views of each: the spine of three kit
    # cells and the project's two BiCMOS buffers (plain only: they have no
    # layout yet).
    variable spine {sg13g2_inv_1 sg13g2_buf_8 sg13g2_nand2_2 zibel_bicmos_x1 zibel_bicmos_x4}
    variable viewTable {
	sg13g2_inv_1    {plain extracted}
	sg13g2_buf_8    {plain}
	sg13g2_nand2_2  {plain}
	zibel_bicmos_x1 {plain}
	zibel_bicmos_x4 {plain}
    }
}

# zibel::flow::spine --
# Result: the cells the main job characterises.
proc zibel::flow::spine {} {
    variable spine
    return $spine
}

# zibel::flow::views --
# Result: the views of a cell.
proc zibel::flow::views {cell} {
    variable viewTable
    if {![dict exists $viewTable $cell]} {
	return -code error -errorcode [list ZIBEL CELL $cell] \
	    "unknown cell \"$cell\": Zibel builds [join [dict keys $viewTable] {, }]"
    }
    dict get $viewTable $cell
}

# zibel::flow::libfile --
# Result: path of the Liberty file of a cell and view.
proc zibel::flow::libfile {out corner cell view} {
    file join $out $corner $view $cell.lib
}

# zibel::flow::datafile --
# Result: path of the char result of a cell and view.
proc zibel::flow::datafile {out corner cell view} {
    file join $out $corner data ${cell}_$view.dict
}

# zibel::flow::save --
#	Saves a char result.
proc zibel::flow::save {out r} {
    zibel::file write [datafile $out [dict get $r corner] [dict get $r cell] [dict get $r view]] $r\n
}

# zibel::flow::load --
#	Loads a char result saved by save.
# Errors: ZIBEL DATA naming the file when it is missing or not a result.
proc zibel::flow::load {out corner cell view} {
    set file [datafile $out $corner $cell $view]
    if {![file readable $file]} {
	return -code error -errorcode [list ZIBEL DATA $file] \
	    "characterisation result $file is missing: run \"zibel char\" first"
    }
    set f [open $file r]
    set r [read $f]
    close $f
    if {[catch {dict get $r arcs}] || [catch {dict get $r cell} c] || $c ne $cell} {
	return -code error -errorcode [list ZIBEL DATA $file] \
	    "characterisation result $file cannot be read"
    }
    return $r
}

# zibel::flow::tau --
#	The delay unit of a corner: the mean slope of sg13g2_inv_1's rise
#	and fall effort lines (plain view), so that g = 1 on average.
# Arguments: r, the char result of sg13g2_inv_1.
# Result: tau in ns.
proc zibel::flow::tau {r} {
    if {[dict get $r cell] ne "sg13g2_inv_1"} {
	return -code error -errorcode {ZIBEL TAU} "tau comes from sg13g2_inv_1 only"
    }
    set a [lindex [dict get $r arcs] 0]
    expr {0.5 * ([dict get $a lines cell_rise b] + [dict get $a lines cell_fall b])}
}

# zibel::flow::omitted --
#	Arcs left out of written Liberty files, read from omitted.txt.
# Result: list of {cell view arc error}.
proc zibel::flow::omitted {out corner} {
    set file [file join $out $corner omitted.txt]
    if {![file exists $file]} {
	return {}
    }
    set f [open $file r]
    set lines [split [string trim [read $f]] \n]
    close $f
    set res {}
    foreach l $lines {
	if {[string trim $l] ne {}} {
	    lappend res $l
	}
    }
    return $res
}

# zibel::flow::char --
#	Characterises cells at a corner: saves each char result
#	(OUT/CORNER/data/), the extracted netlists the sign-off reads
#	(OUT/CORNER/netlists/), effort.txt and cells.txt.  No Liberty file:
#	write writes them once what is left out is known.
# Arguments: corner, a corner dict of the job (zibel::main: name, out,
#	dir, header and the row of the corner table); cells, the cells
#	(default: the spine).
# Result: {results files}: the char results, in the order of the cells
#	and their views, and the files written.
proc zibel::flow::char {corner {cells {}}} {
    if {$cells eq {}} {
	set cells [spine]
    }
    # Every cell named must be one that Zibel builds (views says so),
    # and tau comes from sg13g2_inv_1.
    foreach cell $cells {
	views $cell
    }
    if {"sg13g2_inv_1" ni $cells} {
	return -code error -errorcode {ZIBEL CELL sg13g2_inv_1} \
	    "the cells [join $cells {, }] lack sg13g2_inv_1, whose effort lines give tau"
    }
    zibel::kit check
    set out [dict get $corner out]
    set name [dict get $corner name]
    set written {}
    set results {}
    foreach cell $cells {
	foreach view [views $cell] {
	    puts stderr "zibel: characterising $cell ($view) at $name"
	    set dir [file join [dict get $corner dir] runs ${cell}_$view]
	    file delete -force $dir
	    set t0 [clock milliseconds]
	    set r [zibel::char cell $cell $view $corner $dir]
	    dict set r seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
	    if {$view ne "plain"} {
		# The sign-off reads the netlist of this view where the
		# results lie, not in the run folder.
		set keep [netlistfile $out $name $cell $view]
		file mkdir [file dirname $keep]
		file copy -force [dict get $r netlist] $keep
		dict set r netlist $keep
	    }
	    lappend written [save $out $r]
	    lappend results $r
	}
    }
    lappend written [effort $out $name $cells]
    lappend written [zibel::file write [cellsfile $out $name] [join $cells \n]\n]
    list $results $written
}

# zibel::flow::netlistfile --
# Result: path of the netlist a view other than plain was made of
#	(OUT/CORNER/netlists/CELL_VIEW.spice).
proc zibel::flow::netlistfile {out corner cell view} {
    file join $out $corner netlists ${cell}_$view.spice
}

# zibel::flow::write --
#	Writes the Liberty files of char results: one file per cell and view
#	and one library per view, leaving out the arcs named in omit.
# Arguments: corner, a corner dict of the job; results, char results;
#	omit, list of {cell view arcid error} (default none).
# Result: the files written.
proc zibel::flow::write {corner results {omit {}}} {
    set out [dict get $corner out]
    set name [dict get $corner name]
    set head [dict get $corner header]
    set written {}
    set byView {}
    foreach r $results {
	set cell [dict get $r cell]
	set view [dict get $r view]
	set r [Kept $r $omit]
	dict lappend byView $view $r
	lappend written [zibel::liberty write [libfile $out $name $cell $view] \
	    [zibel::liberty text zibel_${cell}_${view}_$name $head $corner [list $r]]]
    }
    foreach view {plain extracted} {
	if {[dict exists $byView $view]} {
	    lappend written [zibel::liberty write [libraryfile $out $name $view] \
		[zibel::liberty text zibel_${view}_$name $head $corner [dict get $byView $view]]]
	}
    }
    return $written
}

# zibel::flow::draft --
#	Writes the Liberty files of char results as drafts for the sign-off
#	to judge before the files are written (zibel::main): a folder laid
#	out as an output folder, OUT/CORNER/draft/, with the corner's files
#	and the netlists of the views other than plain.
# Arguments: corner, a corner dict of the job; results, char results.
# Result: the draft's output folder (OUT/CORNER/draft).
proc zibel::flow::draft {corner results} {
    set d $corner
    set root [file join [dict get $corner dir] draft]
    file delete -force $root
    dict set d out $root
    dict set d dir [file join $root [dict get $corner name]]
    write $d $results
    foreach r $results {
	if {[dict get $r view] ne "plain"} {
	    set keep [netlistfile $root [dict get $corner name] [dict get $r cell] [dict get $r view]]
	    file mkdir [file dirname $keep]
	    file copy -force [dict get $r netlist] $keep
	}
    }
    return $root
}

# zibel::flow::cellsfile --
# Result: path of the list of the cells characterised at a corner, one
#	a line (OUT/CORNER/cells.txt).
proc zibel::flow::cellsfile {out corner} {
    file join $out $corner cells.txt
}

# zibel::flow::built --
#	The cells characterised at a corner, as the job that did so listed
#	them.
# Arguments: out, corner.
# Result: list of cells.
# Errors: ZIBEL DATA naming the file when it is missing or names a cell
#	that Zibel does not build.
proc zibel::flow::built {out corner} {
    set file [cellsfile $out $corner]
    if {[catch {open $file r} f]} {
	return -code error -errorcode [list ZIBEL DATA $file] \
	    "the list of cells characterised, $file, is missing: run \"zibel cells\" first"
    }
    set cells [split [string trim [read $f]] \n]
    close $f
    foreach c $cells {
	if {[catch {views $c}]} {
	    return -code error -errorcode [list ZIBEL DATA $file] \
		"the list of cells characterised, $file, names \"$c\", which Zibel does not build"
	}
    }
    if {![llength $cells]} {
	return -code error -errorcode [list ZIBEL DATA $file] \
	    "the list of cells characterised, $file, is empty"
    }
    return $cells
}

# zibel::flow::expected --
# Arguments: cells, the cells of a run (default: the spine).
# Result: the {cell view} pairs that the run writes.
proc zibel::flow::expected {{cells {}}} {
    if {$cells eq {}} {
	set cells [spine]
    }
    set res {}
    foreach cell $cells {
	foreach view [views $cell] {
	    lappend res [list $cell $view]
	}
    }
    return $res
}

# zibel::flow::effort --
#	Writes the effort numbers of every characterised arc and edge of a
#	corner, OUT/CORNER/effort.txt (see the file header), whole or not at
#	all: g and p of d = tau (g h + p) at the fastest input transition of
#	the sweep, tau from sg13g2_inv_1.
# Arguments: out, corner; cells, the cells characterised (default: the
#	spine), sg13g2_inv_1 among them.
# Result: the file's path.
proc zibel::flow::effort {out corner {cells {}}} {
    set tau [tau [load $out $corner sg13g2_inv_1 plain]]
    set lines {}
    foreach cv [expected $cells] {
	lassign $cv cell view
	set r [load $out $corner $cell $view]
	set slew [lindex [dict get $r grid slews] 0]
	foreach a [dict get $r arcs] {
	    set arc [dict get $a arc]
	    foreach edge {rise fall} {
		lassign [zibel::effort gp [dict get $a lines cell_$edge] $tau] g p
		lappend lines [list cell $cell view $view from [dict get $arc in] \
		    to [dict get $arc out] when [zibel::cell when $arc] edge $edge \
		    tau [format %.6g $tau] g [format %.6g $g] p [format %.6g $p] slew $slew]
	    }
	}
    }
    zibel::file write [file join $out $corner effort.txt] [join $lines \n]\n
}

# zibel::flow::libraryfile --
# Result: path of the one-library file of a view.
proc zibel::flow::libraryfile {out corner view} {
    file join $out $corner $view zibel_${view}_$corner.lib
}

# zibel::flow::Kept --
#	A char result without the arcs named in omit.
proc zibel::flow::Kept {r omit} {
    set keep {}
    foreach a [dict get $r arcs] {
	set key [list [dict get $r cell] [dict get $r view] [dict get $a arc id]]
	set left 0
	foreach o $omit {
	    if {[lrange $o 0 2] eq $key} {
		set left 1
	    }
	}
	if {!$left} {
	    lappend keep $a
	}
    }
    dict set r arcs $keep
    return $r
}

package provide zibel::flow 0.1
