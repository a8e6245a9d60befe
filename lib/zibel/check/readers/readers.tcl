# readers.tcl --
#
#	zibel::check: the written files as the tools of the flow read them
#	(Zibel specification, section 4.2): OpenSTA reads each written file
#	with no error or warning (zibel::sta readcheck), and Yosys maps a
#	small design (synth/small.v) with the one-library file of the plain
#	view and uses only written cells (zibel::yosys map).  The paths of
#	the files are the sign-off's own (cellfile, libraryfile); the
#	functions that decide whether Yosys can map at all are read from the
#	written plain files (zibel::libread).

package require zibel::ref
package require zibel::libread
package require zibel::sta
package require zibel::yosys

# zibel::check::readers --
#	The reader rows of a corner's written files: one per file read by
#	OpenSTA (check opensta, item read_liberty; the cell files in the
#	order of expect, then the one-library file of the plain and of the
#	extracted view where expect has that view), and one of Yosys (check
#	yosys).  Yosys's abc refuses a library of fewer than three kinds of
#	cell: when the plain view's cells have fewer distinct functions than
#	that, the Yosys row is "not run" (key notrun 1, on the list of unmet
#	figures) and does not fail the job.
# Arguments: out; corner, its name or facts (zibel::ref facts); expect,
#	list of {cell view}.
# Result: rows.
# Errors: those of zibel::sta readcheck, zibel::libread and zibel::yosys
#	map (a file missing or unreadable, a tool missing or failing).
proc zibel::check::readers {out corner expect} {
    set corner [zibel::ref cornername $corner]
    set rows {}
    set w [Written $out $corner $expect]
    set files [dict get $w cells]
    foreach view {plain extracted} {
	if {$view in [dict get $w views]} {
	    lappend files [list library $view [libraryfile $out $corner $view]]
	}
    }
    foreach fv $files {
	lassign $fv cell view f
	set r [zibel::sta readcheck $f [file join $out $corner runs sta_read_${cell}_$view]]
	set bad [dict get $r lines]
	lappend rows [dict create check opensta cell $cell view $view arc - \
	    item read_liberty value [llength $bad] limit 0 pass [dict get $r ok] \
	    detail "lines not understood: [join $bad { | }]"]
    }
    set funcs {}
    foreach c [dict get $w cells] {
	lassign $c cell view f
	# A file the sign-off's reader cannot read adds no function: its
	# opensta row above judges it.
	if {$view eq "plain" && ![catch {zibel::libread file $f} lib]} {
	    foreach g [zibel::libread cells $lib] {
		foreach pin [zibel::libread children $g pin] {
		    set fn [zibel::libread attr $pin function {}]
		    if {[zibel::libread attr $pin direction {}] eq "output" && $fn ne {}} {
			dict set funcs $fn 1
		    }
		}
	    }
	}
    }
    if {[dict size $funcs] < 3} {
	lappend rows [dict create check yosys cell library view plain arc - item "not run" \
	    value - limit - pass 0 notrun 1 \
	    detail "the plain view's library holds [dict size $funcs] function(s)\
	    ([join [dict keys $funcs] {, }]); Yosys's abc -liberty needs three kinds of\
	    cell (the cells job on all cells maps synth/small.v)"]
	return $rows
    }
    set y [zibel::yosys map [list [libraryfile $out $corner plain]] \
	[file join [zibel::ref repo] synth small.v] small \
	[file join $out $corner runs yosys]]
    lappend rows [dict create check yosys cell library view plain arc - item "abc -liberty" \
	value [llength [dict get $y unknown]] limit 0 pass [dict get $y ok] \
	detail "mapped cells: [dict get $y cells]; not written: [dict get $y unknown]"]
    return $rows
}
