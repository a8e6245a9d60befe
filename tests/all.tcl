#!/usr/bin/env tclsh
# all.tcl --
#
#	Runs the test files of Zibel: every tests/*.test, or those that match
#	a glob given as the one argument (tclsh tests/all.tcl kit*).  Each file
#	runs in a tclsh of its own, with no standard input; its output is
#	passed through as it comes, and tcltest's summary line of the file is
#	read for its counts.
#
#	Counting: a failed test is failed; a skipped test is failed too, since
#	Zibel's tests have no constraints; a file that ends without tcltest's
#	summary, exits non-zero or runs no test counts as one failed test.
#	The last line printed is "N passed, N failed" alone on its line; the
#	exit status is 1 when anything failed, 0 otherwise.
#
#	The tests never touch the user's results: the main job that some
#	files need runs into ZIBEL_TEST_OUT (set here to a folder under
#	TMPDIR when the caller has not set it, and removed at the end), and
#	one more test, counted with the rest, compares the repository's out/
#	and its work tree before and after the run, byte for byte.  PDK set
#	to another kit than ihp-sg13g2 stops the run before any test (the
#	project's commands refuse it).

namespace eval zibeltest {
    variable here [file dirname [file normalize [info script]]]
}

# One name for this session: test files that need the main job's results
# (tests/common.tcl) run it once a session, into a folder of the tests'.
if {![info exists ::env(ZIBEL_TEST_SESSION)]} {
    set ::env(ZIBEL_TEST_SESSION) [pid]-[clock seconds]
}
set zibeltest::ownOut {}
if {![info exists ::env(ZIBEL_TEST_OUT)] || $::env(ZIBEL_TEST_OUT) eq {}} {
    set zibeltest::ownOut [file join \
	[expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne {} ? $::env(TMPDIR) : "/tmp"}] \
	zibel-tests-$::env(ZIBEL_TEST_SESSION)]
    set ::env(ZIBEL_TEST_OUT) [file join $zibeltest::ownOut out]
}

# zibeltest::Snapshot --
#	The state of the repository's out/ (each file's SHA-256 and each
#	folder) and of its work tree (git status), to compare after the run.
# Result: a string; an error when it cannot be taken.
proc zibeltest::Snapshot {} {
    variable here
    set root [file dirname $here]
    set out [file join $root out]
    set s "out/:\n"
    if {[file exists $out]} {
	append s [exec sh -c {cd "$1" && find . -print | LC_ALL=C sort | while IFS= read -r p; do
	    if [ -f "$p" ]; then sha256sum -- "$p"; else echo "dir $p"; fi; done} sh $out]
    } else {
	append s "(none)"
    }
    append s "\nwork tree:\n"
    if {[file exists [file join $root .git]]} {
	append s [exec git -C $root status --porcelain --untracked-files=all]
    } else {
	append s "(no git checkout)"
    }
    return $s
}

# zibeltest::Files --
#	The test files to run.
# Arguments: pattern, a glob on file names in tests/.
# Result: sorted list of absolute paths of *.test files.
proc zibeltest::Files {pattern} {
    variable here
    set files {}
    foreach p [list $pattern $pattern.test] {
	foreach f [glob -nocomplain -types f -directory $here -- $p] {
	    if {[string match *.test $f] && $f ni $files} {
		lappend files $f
	    }
	}
	if {[llength $files]} {
	    break
	}
    }
    lsort $files
}

# zibeltest::RunFile --
#	Runs one test file in a tclsh of its own.
# Arguments: file, its path.
# Result: dict total passed skipped failed crashed note.
# Side effects: prints the file's output as it comes.
proc zibeltest::RunFile {file} {
    set counts [dict create total 0 passed 0 skipped 0 failed 0 crashed 0 note {}]
    set cmd [list | [info nameofexecutable] $file </dev/null 2>@1]
    if {[catch {open $cmd r} chan]} {
	dict set counts crashed 1
	dict set counts note "could not be started: $chan"
	return $counts
    }
    set summary 0
    set tail [file tail $file]
    while {[gets $chan line] >= 0} {
	puts $line
	flush stdout
	if {[regexp {^(\S+):\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
		 $line -> name total passed skipped failed]
	    && $name eq $tail} {
	    set summary 1
	    dict set counts total $total
	    dict set counts passed $passed
	    dict set counts skipped $skipped
	    dict set counts failed $failed
	}
    }
    set status 0
    if {[catch {close $chan} err opt]} {
	set code [dict get $opt -errorcode]
	if {[lindex $code 0] eq "CHILDSTATUS"} {
	    set status [lindex $code 2]
	} elseif {[lindex $code 0] ne "NONE"} {
	    set status -1
	}
    }
    if {!$summary} {
	dict set counts crashed 1
	dict set counts note "ended without tcltest's summary (exit $status)"
    } elseif {$status != 0} {
	dict set counts crashed 1
	dict set counts note "exited with status $status"
    } elseif {[dict get $counts total] == 0} {
	dict set counts crashed 1
	dict set counts note "ran no test"
    }
    return $counts
}

# zibeltest::Main --
#	Runs the files and prints the totals.
# Arguments: argv, an optional glob.
# Result: the exit status.
proc zibeltest::Main {argv} {
    if {[llength $argv] > 1} {
	puts stderr "usage: tclsh tests/all.tcl ?GLOB?"
	return 2
    }
    set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]
    if {[info exists ::env(PDK)] && $::env(PDK) ni {{} ihp-sg13g2}} {
	puts "PDK is set to \"$::env(PDK)\"; Zibel runs only on the kit ihp-sg13g2:\
	    run the tests as \"PDK=ihp-sg13g2 tclsh tests/all.tcl\" or with PDK unset"
	puts "0 passed, 1 failed"
	return 1
    }
    set files [Files $pattern]
    if {![llength $files]} {
	puts "no test file matches \"$pattern\""
	puts "0 passed, 1 failed"
	return 1
    }
    set rows {}
    set passed 0
    set failed 0
    if {[catch {Snapshot} before]} {
	set before "could not be taken: $before"
    }
    foreach f $files {
	puts "==== [file tail $f]"
	flush stdout
	set t0 [clock milliseconds]
	set c [RunFile $f]
	dict set c seconds [expr {([clock milliseconds] - $t0) / 1000}]
	set bad [expr {[dict get $c failed] + [dict get $c skipped]
		       + [dict get $c crashed]}]
	incr passed [dict get $c passed]
	incr failed $bad
	lappend rows [list [file tail $f] $c $bad]
    }
    # The user's results and the work tree, as they were.
    variable ownOut
    if {$ownOut ne {}} {
	file delete -force $ownOut
    }
    if {[catch {Snapshot} after]} {
	set after "could not be taken: $after"
    }
    set same [expr {$before eq $after && ![string match "could not*" $before]}]
    set c [dict create total 1 passed $same skipped 0 failed [expr {!$same}] crashed 0 note {}]
    if {$same} {
	incr passed
    } else {
	incr failed
	dict set c note "the repository's out/ or work tree changed during the tests"
	puts "==== all.tcl: out/ and the work tree before the tests:\n$before\n==== after:\n$after"
    }
    lappend rows [list "out/ untouched" $c [expr {!$same}]]
    puts ""
    puts "Per file (a skipped test or a crashed file counts as failed; wall time):"
    foreach r $rows {
	lassign $r name c bad
	set line [format "  %-16s total %4d  passed %4d  skipped %2d  failed %4d  %5s s" \
		      $name [dict get $c total] [dict get $c passed] \
		      [dict get $c skipped] $bad \
		      [expr {[dict exists $c seconds] ? [dict get $c seconds] : "-"}]]
	if {[dict get $c note] ne {}} {
	    append line "  ([dict get $c note])"
	}
	puts $line
    }
    puts "$passed passed, $failed failed"
    expr {$failed > 0}
}

exit [zibeltest::Main $argv]
