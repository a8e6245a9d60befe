# extract.tcl --
#
#	Netlists extracted with Magic from the kit's layout (GDS), with their
#	parasitic capacitances: the "extracted" view of a cell.  Magic runs in
#	batch (-dnull -noconsole) with the kit's magicrc and the script
#	templates/extract.tcl.tmpl.
#
#	Data representation: the result is the path of the netlist written.

namespace eval zibel::extract {
    namespace export cell
    namespace ensemble create
}

# zibel::extract::cell --
#	Extracts one kit cell from the kit's GDS.
# Arguments: cell, the cell name; dir, a folder for Magic's files.
# Result: path of the SPICE netlist (dir/cell.spice).
# Errors: ZIBEL TOOL when magic is missing; ZIBEL EXTRACT naming the
#	script when Magic fails or writes no netlist of the cell.
proc zibel::extract::cell {cell dir} {
    if {[auto_execok magic] eq {}} {
	return -code error -errorcode {ZIBEL TOOL magic} "magic is not on PATH"
    }
    file mkdir $dir
    set dir [file normalize $dir]
    set out [file join $dir $cell.spice]
    file delete -force $out
    set script [file join $dir extract_$cell.tcl]
    set text [zibel::deck render extract.tcl.tmpl [dict create \
	CELL $cell GDS [zibel::kit path stdgds] EXTDIR $dir OUT $out]]
    set f [open $script w]
    puts -nonewline $f $text
    close $f
    set log [file join $dir extract_$cell.log]
    set rc [catch {exec env -C $dir magic -dnull -noconsole \
	-rcfile [zibel::kit path magicrc] $script >& $log} err]
    if {$rc || ![file exists $out]} {
	return -code error -errorcode [list ZIBEL EXTRACT $script] \
	    "Magic extraction script $script wrote no netlist $out (log $log)"
    }
    # The netlist must hold the cell; netlist::read says so by name.
    zibel::netlist read $out $cell
    return $out
}

package provide zibel::extract 0.1
