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
#	Every test file sources it first: it loads tcltest and puts Zibel's
#	lib/ on auto_path, and holds the helpers the files share (failure,
#	slurp, close, near, ...).

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]

namespace eval zibeltest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# zibeltest::failure --
#	Runs a script that must fail.
# Arguments: script, evaluated in the caller's frame.
# Result: {errorcode message}; {{} "no error: RESULT"} when it did not fail.
proc zibeltest::failure {script} {
    if {[catch {uplevel 1 $script} msg opt]} {
	return [list [dict get $opt -errorcode] $msg]
    }
    return [list {} "no error: $msg"]
}

# zibeltest::slurp --
# Result: the text of a file.
proc zibeltest::slurp {file} {
    set f [open $file r]
    set t [read $f]
    ::close $f
    return $t
}

# zibeltest::close --
#	For customMatch: nested lists alike, numbers within a relative tol
#	of each other, other words equal.  Register it with the tolerance:
#	customMatch close {zibeltest::close 1e-9}.
# Arguments: tol; expected, actual.
# Result: 1 when they match.
proc zibeltest::close {tol expected actual} {
    if {[llength $expected] != [llength $actual]} {
	return 0
    }
    foreach e $expected a $actual {
	if {[llength $e] > 1 || [llength $a] > 1} {
	    if {![close $tol $e $a]} {
		return 0
	    }
	} elseif {[string is double -strict $e]} {
	    if {![string is double -strict $a]
		|| abs($e - $a) > $tol * max(abs($e), abs($a))} {
		return 0
	    }
	} elseif {$e ne $a} {
	    return 0
	}
    }
    return 1
}

# zibeltest::near --
#	For customMatch "near": the expected result is a list of {value tol}
#	pairs, the actual a list of as many items; each number must lie
#	within tol times |value| of value (within tol when value is 0); a
#	value that is not a number must be equal.
# Result: 1 when they match.
proc zibeltest::near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
	return 0
    }
    foreach e $expected a $actual {
	lassign $e v tol
	if {![string is double -strict $v]} {
	    if {$a ne $v} {
		return 0
	    }
	    continue
	}
	if {![string is double -strict $a]} {
	    return 0
	}
	set lim [expr {$v == 0 ? $tol : $tol * abs($v)}]
	if {abs($a - $v) > $lim} {
	    return 0
	}
    }
    return 1
}

# zibeltest::sources --
#	The Tcl files under a folder of the repository, at any depth.
# Arguments: args, the folder's path parts under the repository.
# Result: sorted list of absolute paths.
proc zibeltest::sources {args} {
    variable root
    set out {}
    set todo [list [file join $root {*}$args]]
    while {[llength $todo]} {
	set todo [lassign $todo d]
	lappend out {*}[glob -nocomplain -type f -directory $d *.tcl]
	lappend todo {*}[glob -nocomplain -type d -directory $d *]
    }
    lsort $out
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
	::close $f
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
	::close $f
	set have [list $session $code]
    }
    set f [open $log r]
    set output [read $f]
    ::close $f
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
    ::close $f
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
    ::close $f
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
    ::close $f
    return $old
}


# zibeltest::within --
#	For customMatch: as zibeltest::close, with an absolute floor beside
#	the relative tolerance, for numbers that may be near 0.  Register it
#	with both: customMatch close {zibeltest::within 1e-9 1e-12}.
# Arguments: rel, abs; expected, actual.
# Result: 1 when nested lists are alike, numbers within rel times the
#	larger magnitude plus abs of each other, other words equal.
proc zibeltest::within {rel abs expected actual} {
    if {[llength $expected] != [llength $actual]} {
	return 0
    }
    foreach e $expected a $actual {
	if {[llength $e] > 1 || [llength $a] > 1} {
	    if {![within $rel $abs $e $a]} {
		return 0
	    }
	} elseif {[string is double -strict $e]} {
	    if {![string is double -strict $a]
		|| abs($e - $a) > $rel * max(abs($e), abs($a)) + $abs} {
		return 0
	    }
	} elseif {$e ne $a} {
	    return 0
	}
    }
    return 1
}

# zibeltest::put --
#	Writes a file as given (no newline added), its folder made.  (Tcl's
#	own close is ::close here: zibeltest::close is the customMatch.)
# Arguments: file, text.
proc zibeltest::put {file text} {
    file mkdir [file dirname $file]
    set f [open $file w]
    puts -nonewline $f $text
    ::close $f
}

# zibeltest::withpath --
#	Runs a script with PATH set to a value, then puts PATH back;
#	auto_execok's cache is cleared before and after (for a test of a
#	tool that is missing, or of a fake tool in front of the real one).
# Arguments: path, the value; script, evaluated in the caller's frame.
# Result: the script's result (its error, when it fails).
proc zibeltest::withpath {path script} {
    set old $::env(PATH)
    set ::env(PATH) $path
    array unset ::auto_execs
    set rc [catch {uplevel 1 $script} res opt]
    set ::env(PATH) $old
    array unset ::auto_execs
    return -options $opt $res
}

# zibeltest::fakeprogram --
#	A folder holding an executable shell script of a program's name, to
#	be put in front of PATH (withpath).
# Arguments: dir, the folder (made); name, the program; body, the
#	script's shell text.
# Result: the folder.
proc zibeltest::fakeprogram {dir name body} {
    file mkdir $dir
    set f [open [file join $dir $name] w]
    puts $f "#!/bin/sh\n$body"
    ::close $f
    file attributes [file join $dir $name] -permissions 0755
    return $dir
}

# zibeltest::corner --
#	A corner dict as a job's dispatcher makes it (zibel::main): the row
#	of the corner table, out, dir and the kit Liberty header's facts.
# Arguments: name, a corner; out, an output folder (default one under
#	the tests' temporary folder).
# Result: the corner dict.
proc zibeltest::corner {name {out {}}} {
    package require zibel::spec
    package require zibel::kit
    if {$out eq {}} {
	set out [file join [tmp] zibel-corner-[pid]]
    }
    set c [zibel::spec corner $name]
    dict set c out $out
    dict set c dir [file join $out $name]
    dict set c header [zibel::kit header $c]
    return $c
}

# zibeltest::key --
# Result: what a check row judged: {check cell view arc item}.
proc zibeltest::key {row} {
    lmap k {check cell view arc item} {dict get $row $k}
}

# zibeltest::failing --
# Result: the sorted keys of the check rows that failed.
proc zibeltest::failing {rows} {
    set bad {}
    foreach r $rows {
	if {![dict get $r pass]} {
	    lappend bad [key $r]
	}
    }
    lsort $bad
}

# zibeltest::row --
# Result: the one check row with a key; an error when there is not one.
proc zibeltest::row {rows key} {
    set hits {}
    foreach r $rows {
	if {[key $r] eq $key} {
	    lappend hits $r
	}
    }
    if {[llength $hits] != 1} {
	error "[llength $hits] rows are $key"
    }
    lindex $hits 0
}

# zibeltest::nearby --
# Result: 1 when x is within tol of want, else x itself (shown on failure).
proc zibeltest::nearby {x want tol} {
    expr {abs($x - $want) <= $tol ? 1 : $x}
}

# zibeltest::threecells --
#	Characterises sg13g2_inv_1, sg13g2_buf_8 and sg13g2_nand2_2 at typ
#	and writes their Liberty files under a folder, and sets in the
#	caller's frame: corner (the corner dict), written (the files), plain
#	(the plain view's folder), inv, buf and nand (their files).
# Arguments: out, the output folder.
proc zibeltest::threecells {out} {
    upvar 1 corner corner written written plain plain inv inv buf buf nand nand
    set corner [corner typ $out]
    set written [zibel::flow write $corner \
	[lindex [zibel::flow char $corner {sg13g2_inv_1 sg13g2_buf_8 sg13g2_nand2_2}] 0]]
    set plain [file join $out typ plain]
    set inv [file join $plain sg13g2_inv_1.lib]
    set buf [file join $plain sg13g2_buf_8.lib]
    set nand [file join $plain sg13g2_nand2_2.lib]
}
