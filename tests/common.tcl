# common.tcl --
#
#	Shared by the test files that need the main job's results: runs
#	"bin/zibel run" once per test session into a folder of the tests'
#	own, never the project's out/ (the user's results), and hands its
#	exit status and output to every file that asks.  The folder is
#	ZIBEL_TEST_OUT when set (tests/all.tcl sets it, and .ci/run reads
#	the results there afterwards), else one under TMPDIR named by the
#	session.  A session is named by ZIBEL_TEST_SESSION, which
#	tests/all.tcl sets; a file run on its own gets a session of its own.

namespace eval zibeltest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# zibeltest::tmp --
# Result: the folder for the tests' temporary files (TMPDIR or /tmp).
proc zibeltest::tmp {} {
    expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne {} ? $::env(TMPDIR) : "/tmp"}
}

# zibeltest::outdir --
#	The output folder of this session's main job.
# Result: an absolute path.
proc zibeltest::outdir {} {
    if {![info exists ::env(ZIBEL_TEST_SESSION)]} {
	set ::env(ZIBEL_TEST_SESSION) [pid]-[clock microseconds]
    }
    if {[info exists ::env(ZIBEL_TEST_OUT)] && $::env(ZIBEL_TEST_OUT) ne {}} {
	return [file normalize $::env(ZIBEL_TEST_OUT)]
    }
    file join [tmp] zibel-tests-$::env(ZIBEL_TEST_SESSION) out
}

# zibeltest::spine --
#	The main job's results, run now when this session has not run it.
# Result: dict out status output.
proc zibeltest::spine {} {
    variable root
    variable spineResult
    if {[info exists spineResult]} {
	return $spineResult
    }
    set out [outdir]
    set marker [file join $out session.txt]
    set log [file join $out run-output.txt]
    set session $::env(ZIBEL_TEST_SESSION)
    set have {}
    if {[file exists $marker]} {
	set f [open $marker r]
	set have [string trim [read $f]]
	close $f
    }
    if {[lindex $have 0] ne $session} {
	file delete -force $out
	file mkdir $out
	set status [catch {exec env PDK=ihp-sg13g2 [info nameofexecutable] \
	    [file join $root bin zibel] run -out $out >& $log} err opt]
	set code 0
	if {$status} {
	    set ec [dict get $opt -errorcode]
	    set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
	}
	set f [open $marker w]
	puts $f [list $session $code]
	close $f
	set have [list $session $code]
    }
    set f [open $log r]
    set output [read $f]
    close $f
    set spineResult [dict create out $out status [lindex $have 1] output $output]
}

# zibeltest::rows --
#	The check rows that the main job wrote: in place when it passed, in
#	OUT/failed when it did not (zibel::stage).
# Arguments: out; where, "place" (OUT/typ) or "failed" (OUT/failed/typ).
# Result: list of row dicts; an error when checks.txt is missing or
#	does not end with "end".
proc zibeltest::rows {out {where place}} {
    set file [expr {$where eq "failed" ? [file join $out failed typ checks.txt]
		    : [file join $out typ checks.txt]}]
    set f [open $file r]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {[lindex $lines end] ne "end"} {
	error "$file does not end with \"end\""
    }
    lrange $lines 0 end-1
}

# zibeltest::copy --
#	A copy of the project's tracked files (as they are in the work tree)
#	in a fresh folder.
# Result: the folder.
proc zibeltest::copy {} {
    variable root
    set dir [file join [tmp] zibel-copy-[pid]-[clock microseconds]]
    file mkdir $dir
    set files [split [string trim [exec git -C $root ls-files]] \n]
    foreach f $files {
	if {![file exists [file join $root $f]]} {
	    continue
	}
	file mkdir [file join $dir [file dirname $f]]
	file copy [file join $root $f] [file join $dir $f]
    }
    return $dir
}

# zibeltest::entry --
#	Multiplies one entry of one table of one arc in a written Liberty
#	file by f: the row and column picked by position (first, last, or
#	mid for the middle).
# Arguments: file; cell; from, the arc's related pin; type; pos, {row
#	column}; factor.
# Result: the entry's old value; an error when the table is not found.
proc zibeltest::entry {file cell from type pos factor} {
    set f [open $file r]
    set text [read $f]
    close $f
    # The table group's text: the cell's group, the timing group of the
    # arc by its related_pin, then the table by its name.
    set at [string first "cell ($cell)" $text]
    foreach key [list "related_pin : \"$from\";" "$type (" "values ("] {
	if {$at < 0} {
	    break
	}
	set at [string first $key $text $at]
    }
    if {$at < 0} {
	error "$file: no $type table of $cell $from"
    }
    set v0 $at
    set v1 [string first ");" $text $v0]
    set body [string range $text [expr {$v0 + 8}] [expr {$v1 - 1}]]
    set rows [lmap r [regexp -all -inline {"[^"]*"} $body] {split [string trim $r {"}] ,}]
    lassign $pos pr pc
    set i [expr {$pr eq "first" ? 0 : $pr eq "last" ? [llength $rows] - 1 : [llength $rows] / 2}]
    set n [llength [lindex $rows 0]]
    set k [expr {$pc eq "first" ? 0 : $pc eq "last" ? $n - 1 : $n / 2}]
    set old [string trim [lindex $rows $i $k]]
    lset rows $i $k " [format %.6g [expr {$old * $factor}]]"
    set new [join [lmap r $rows {string cat "\"" [string trim [join $r ,]] "\""}] ", \\\n          "]
    set f [open $file w]
    puts -nonewline $f "[string range $text 0 [expr {$v0 + 7}]]$new[string range $text $v1 end]"
    close $f
    return $old
}

