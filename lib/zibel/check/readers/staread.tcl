# staread.tcl --
#
#	zibel::sta readcheck: OpenSTA reads one written Liberty file
#	(sta/read.tcl).  Its result is a dict ok 0|1 lines {log lines not
#	understood} library NAME cells {NAME ...}.

package require zibel::sim

# zibel::sta::readcheck --
#	OpenSTA reads one Liberty file; every line of its log must be
#	understood: the banner, blank lines and the script's own lines.
#	Any other line (a Warning or an Error of the reader, or anything
#	unknown) is a failure.
# Arguments: libfile; dir, the run folder (default: a fresh one).
# Result: dict ok 0|1 lines {lines not understood} library NAME
#	cells {..}; ok is 1 when every line is understood and the file
#	held one library with a cell or more.
# Errors: ZIBEL STA libfile when the file is missing or OpenSTA fails;
#	ZIBEL TOOL sta when it is not on PATH.
proc zibel::sta::readcheck {libfile {dir {}}} {
    if {![file isfile $libfile] || ![file readable $libfile]} {
	return -code error -errorcode [list ZIBEL STA $libfile] \
	    "Liberty file $libfile cannot be read"
    }
    set libfile [file normalize $libfile]
    set dir [zibel::sim rundir $dir zibel-sta-]
    set text [Run [Script read.tcl] $dir [dict create ZIBEL_LIBERTY $libfile] $libfile]
    set log [file join $dir sta.log]
    set bad {}
    set libs {}
    set cells {}
    set done 0
    foreach line [Banner [split $text \n] $log] {
	if {[string trim $line] eq {}} {
	    continue
	}
	if {[regexp {^ZIBEL library (\S+)$} $line -> name]} {
	    lappend libs $name
	} elseif {[regexp {^ZIBEL cell (\S+)$} $line -> name]} {
	    lappend cells $name
	} elseif {$line eq "ZIBEL done"} {
	    set done 1
	} else {
	    lappend bad $line
	}
    }
    if {!$done} {
	return -code error -errorcode [list ZIBEL STA $libfile] \
	    "OpenSTA reading $libfile ended before the end of its script (log $log)"
    }
    set ok [expr {![llength $bad] && [llength $libs] == 1 && [llength $cells] > 0}]
    dict create ok $ok lines $bad library [lindex $libs 0] cells $cells
}
