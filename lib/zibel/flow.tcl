# flow.tcl --
#
#	The main job: characterise the cells of a corner in their views,
#	write one Liberty file per cell and view, and a short report.  What
#	runs now is the spine of the project: three kit cells at typ, the
#	plain view of each and the extracted view of sg13g2_inv_1.
#
#	Data representation: the output folder OUT holds, per corner,
#	    OUT/CORNER/VIEW/CELL.lib        written Liberty, one cell a file
#	    OUT/CORNER/VIEW/zibel_VIEW_CORNER.lib  the same cells in one
#	                                    library, for synthesis: Yosys's
#	                                    abc cannot merge one-cell files
#	    OUT/CORNER/data/CELL_VIEW.dict  the char result (char.tcl)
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

namespace eval zibel::flow {
    namespace export spine views char tau load libfile datafile save omitted write library libraryfile effort expected cellsfile built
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
    set file [datafile $out [dict get $r corner] [dict get $r cell] [dict get $r view]]
    file mkdir [file dirname $file]
    set f [open $file w]
    puts $f $r
    close $f
    return $file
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
#	Characterises the spine at a corner and writes its Liberty files.
# Arguments: out, the output folder; corner, a corner name; cells, the
#	cells (default: the spine); omit, list of {cell view arcid error}
#	of arcs to leave out of the files.
# Result: list of Liberty files written.
proc zibel::flow::char {out corner {cells {}} {omit {}}} {
    set c [zibel::spec corner $corner]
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
    set head [zibel::liberty header [zibel::kit liberty $c]]
    set written {}
    foreach cell $cells {
	foreach view [views $cell] {
	    puts stderr "zibel: characterising $cell ($view) at $corner"
	    set dir [file join $out $corner runs ${cell}_$view]
	    file delete -force $dir
	    set t0 [clock milliseconds]
	    set r [zibel::char cell $cell $view $c $dir]
	    dict set r seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
	    if {$view ne "plain"} {
		# The sign-off reads the netlist of this view where the
		# results lie, not in the run folder.
		set keep [file join $out $corner netlists ${cell}_$view.spice]
		file mkdir [file dirname $keep]
		file copy -force [dict get $r netlist] $keep
		dict set r netlist $keep
	    }
	    save $out $r
	    lappend written [write $out $corner $r $head $omit]
	}
    }
    foreach view {plain extracted} {
	if {[llength [Cells $cells $view]]} {
	    lappend written [library $out $corner $view $omit $cells]
	}
    }
    lappend written [effort $out $corner $cells]
    lappend written [zibel::file write [cellsfile $out $corner] [join $cells \n]\n]
    return $written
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

# zibel::flow::Cells --
#	The cells of a list that have a view.
proc zibel::flow::Cells {cells view} {
    set res {}
    foreach cell $cells {
	if {$view in [views $cell]} {
	    lappend res $cell
	}
    }
    return $res
}

# zibel::flow::libraryfile --
# Result: path of the one-library file of a view.
proc zibel::flow::libraryfile {out corner view} {
    file join $out $corner $view zibel_${view}_$corner.lib
}

# zibel::flow::library --
#	Writes the cells of a view characterised at a corner into one
#	Liberty library, leaving out the arcs named in omit.  Yosys's abc
#	reads it; it refuses a library of fewer than three cell classes, and
#	its merge of several files (abc -liberty F -liberty G) fails in the
#	installed Yosys with "Current library is not available".
# Arguments: out, corner, view; omit; cells, the cells characterised
#	(default: the spine).
# Result: the file's path.
proc zibel::flow::library {out corner view {omit {}} {cells {}}} {
    if {$cells eq {}} {
	set cells [spine]
    }
    set head [zibel::liberty header [zibel::kit liberty [zibel::spec corner $corner]]]
    set rs {}
    foreach cell [Cells $cells $view] {
	lappend rs [Kept [load $out $corner $cell $view] $omit]
    }
    zibel::liberty write [libraryfile $out $corner $view] \
	[zibel::liberty text zibel_${view}_$corner $head [zibel::spec corner $corner] $rs]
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

# zibel::flow::write --
#	Writes the Liberty file of one char result, leaving out the arcs
#	named in omit.
proc zibel::flow::write {out corner r {head {}} {omit {}}} {
    if {$head eq {}} {
	set head [zibel::liberty header [zibel::kit liberty [zibel::spec corner $corner]]]
    }
    set cell [dict get $r cell]
    set view [dict get $r view]
    set r [Kept $r $omit]
    set name zibel_${cell}_${view}_$corner
    set file [libfile $out $corner $cell $view]
    zibel::liberty write $file [zibel::liberty text $name $head \
	[zibel::spec corner $corner] [list $r]]
}

package provide zibel::flow 0.1
