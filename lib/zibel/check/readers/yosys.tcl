# yosys.tcl --
#
#	Yosys as a reader of the Liberty files Zibel writes (Zibel
#	specification, section 4.2): it maps a small design onto their cells
#	with the script synth/map.tcl, run by `yosys -c` in a run folder of
#	its own; the inputs go in environment variables, the log is
#	yosys.log and the mapped netlist mapped.v in that folder.  A run that
#	exits non-zero or is killed, or writes no netlist, is an error naming
#	the log.
#
#	Data representation: the result of map is a dict
#	    ok       1 when the mapped netlist holds a cell or more and
#	             every cell is one of the Liberty files' cells, else 0
#	    cells    {name count ...} of the mapped netlist's top module
#	    unknown  {name ...} cells of the netlist in no Liberty file
#	    area     chip area that stat -liberty reports (empty when it
#	             reports none)
#	    netlist  path of the mapped netlist

package require zibel::ref
package require zibel::libread
package require zibel::sim

namespace eval zibel::yosys {
    namespace export map
    namespace ensemble create
}

# zibel::yosys::Cells --
#	The cell names of Liberty files.
# Arguments: libfiles.
# Result: list of names.
proc zibel::yosys::Cells {libfiles} {
    set names {}
    foreach file $libfiles {
	foreach g [zibel::libread cells [zibel::libread file $file]] {
	    lappend names [dict get $g name]
	}
    }
    return $names
}

# zibel::yosys::Lines --
# Result: the lines of a text file (none when it cannot be read).
proc zibel::yosys::Lines {file} {
    split [zibel::sim slurp $file] \n
}

# zibel::yosys::Instances --
#	The cell instances of one module of a netlist that write_verilog
#	-noexpr wrote: lines "  TYPE NAME (" between "module TOP" and
#	"endmodule"; escaped names lose their backslash.
# Arguments: file; top.
# Result: dict type -> count, in the order types first appear.
# Errors: ZIBEL YOSYS file when the module is not in the file.
proc zibel::yosys::Instances {file top} {
    set f [open $file r]
    set text [read $f]
    close $f
    set id {(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)}
    set counts {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
	if {[regexp "^module\\s+($id)\\s*\[(;\]" $line -> name]} {
	    set inside [expr {[string trimleft $name \\] eq $top}]
	    incr found $inside
	} elseif {[regexp {^endmodule\M} $line]} {
	    set inside 0
	} elseif {$inside && [regexp "^\\s*($id)\\s+($id)\\s*\\(\\s*\$" $line -> type]} {
	    dict incr counts [string trimleft $type \\]
	}
    }
    if {!$found} {
	return -code error -errorcode [list ZIBEL YOSYS $file] \
	    "mapped netlist $file has no module $top"
    }
    return $counts
}

# zibel::yosys::map --
#	Maps a design onto the cells of Liberty files (synth/map.tcl).
# Arguments: libfiles; verilog, the design; top, its top module; dir,
#	the run folder (default: a fresh one under /tmp).
# Result: the dict of the file header.
# Errors: ZIBEL TOOL yosys when yosys is not on PATH; ZIBEL YOSYS
#	naming the input file when one cannot be read, or the log when
#	Yosys fails or writes no netlist.
proc zibel::yosys::map {libfiles verilog top {dir {}}} {
    if {[auto_execok yosys] eq {}} {
	return -code error -errorcode {ZIBEL TOOL yosys} "yosys is not on PATH"
    }
    if {![llength $libfiles]} {
	return -code error -errorcode {ZIBEL YOSYS} "zibel::yosys map: no Liberty file"
    }
    foreach file [concat $libfiles [list $verilog]] {
	if {![file isfile $file] || ![file readable $file]} {
	    return -code error -errorcode [list ZIBEL YOSYS $file] \
		"input file $file of the Yosys mapping cannot be read"
	}
    }
    set dir [zibel::sim rundir $dir zibel-yosys-]
    set log [file join $dir yosys.log]
    set netlist [file join $dir mapped.v]
    file delete $netlist
    set script [file join [zibel::ref repo] synth map.tcl]
    # ABC, which Yosys runs, hangs with a long TMPDIR.
    set cmd [list env -C $dir TMPDIR=/tmp \
	ZIBEL_LIBS=[lmap l $libfiles {file normalize $l}] \
	ZIBEL_VERILOG=[file normalize $verilog] ZIBEL_TOP=$top \
	ZIBEL_NETLIST=$netlist yosys -c $script]
    set f [open [file join $dir command.txt] w]
    puts $f $cmd
    close $f
    if {[catch {exec {*}$cmd >& $log} err opt]} {
	set how [zibel::sim ended $opt $err]
	set first [lsearch -inline -regexp [Lines $log] {^ERROR}]
	return -code error -errorcode [list ZIBEL YOSYS $log] \
	    "Yosys on $script $how (log $log): $first"
    }
    if {![file exists $netlist]} {
	return -code error -errorcode [list ZIBEL YOSYS $log] \
	    "Yosys on $script wrote no netlist $netlist (log $log)"
    }
    set known [Cells $libfiles]
    set cells [Instances $netlist $top]
    set unknown {}
    dict for {name n} $cells {
	if {$name ni $known} {
	    lappend unknown $name
	}
    }
    set area {}
    foreach line [Lines $log] {
	if {[regexp {Chip area for (?:top )?module '\\?([^']*)': (\S+)} $line -> m a]
	    && $m eq $top} {
	    set area $a
	}
    }
    set ok [expr {[dict size $cells] > 0 && ![llength $unknown]}]
    dict create ok $ok cells $cells unknown $unknown area $area netlist $netlist
}

package provide zibel::yosys 0.1
