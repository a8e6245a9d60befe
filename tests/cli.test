# cli.test --
#
#	Tests of the command line, bin/zibel and zibel::cli, run as child
#	processes (tclsh bin/zibel ...) with an environment of the test's
#	making: PATH, PDK, PDK_ROOT and HOME set or unset per case, nothing
#	else inherited.  Help, of the whole and of each subcommand, goes to
#	stdout with status 0 and does nothing else (spec -help copies
#	nothing).  Each refused command gives one line on stderr, "zibel:
#	...", naming the value, file or program, with no Tcl trace, status 2
#	for a usage error and 1 for the rest, and writes nothing: no -out
#	folder, no typ/ in the repository.
#
#	No job runs here.  Each case is refused before a job starts, and the
#	child's PATH is a folder of the test's own: empty, or holding
#	stand-ins (tests/cases/cli/stub.sh, which print one line and exit 1)
#	in place of ngspice, magic, xargs, sta and yosys, so that a case
#	that passed its checks by mistake would meet those, not the real
#	programs.  The one command that runs to its end besides help is
#	unmet, which reads an empty folder and the kit's Liberty, starts no
#	program and writes nothing (checked).
#
#	A folder that cannot be written even by root: /proc and /sys (the
#	kernel's; a file or folder cannot be created in them), and folders
#	under them that cannot be made.

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel::spec
package require zibel::kit
package require zibel::flow
package require zibel::hbt
package require zibel::cli

namespace eval clitest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases cli]
    variable zibel [file join $root bin zibel]
    variable tmp [file join /tmp zibel-cli-test-[pid]]
    # The kit's root as the machine sets it: the tests that need the kit
    # fail with Tcl's own error when PDK_ROOT is not set.
    variable pdkRoot $::env(PDK_ROOT)
    variable count 0
    file delete -force $tmp
    file mkdir $tmp
    # An empty PATH folder, a home, and the stand-ins.
    variable empty [file join $tmp empty-bin]
    variable home [file join $tmp home]
    variable stubs [file join $tmp stub-bin]
    variable tools {ngspice magic xargs sta yosys}
    # Children start through env -i: their environment is the test's
    # alone.
    variable envProg [auto_execok env]
    file mkdir $empty $home $stubs
    foreach t $tools {
	file copy [file join $cases stub.sh] [file join $stubs $t]
	file attributes [file join $stubs $t] -permissions 0755
    }
}

# clitest::Fresh --
# Result: a path under the test's folder that does not exist yet.
proc clitest::Fresh {} {
    variable tmp
    variable count
    file join $tmp fresh-[incr count] out
}

# clitest::PathWithout --
#	A PATH folder with the stand-ins of every program but some.
# Arguments: missing, the programs to leave out.
# Result: the folder.
proc clitest::PathWithout {missing} {
    variable tmp
    variable stubs
    variable tools
    variable count
    set dir [file join $tmp path-[incr count]]
    file mkdir $dir
    foreach t $tools {
	if {$t ni $missing} {
	    file copy [file join $stubs $t] [file join $dir $t]
	}
    }
    return $dir
}

# clitest::Env --
#	The environment of a child: a base (PATH an empty folder,
#	PDK=ihp-sg13g2, PDK_ROOT as the test's, HOME a folder of the test's)
#	changed by a dict, where a value "-unset" removes the variable.
# Arguments: changes, the dict.
# Result: the command prefix that starts a program with that
#	environment and no other: env -i VAR=VALUE ...
proc clitest::Env {changes} {
    variable empty
    variable pdkRoot
    variable home
    variable envProg
    set base [dict create PATH $empty PDK ihp-sg13g2 PDK_ROOT $pdkRoot HOME $home]
    dict for {k v} $changes {
	if {$v eq "-unset"} {
	    dict unset base $k
	} else {
	    dict set base $k $v
	}
    }
    set cmd [list {*}$envProg -i]
    dict for {k v} $base {
	lappend cmd $k=$v
    }
    return $cmd
}

# clitest::Status --
#	The exit status of a child from the options of a catch of exec.
proc clitest::Status {failed opt} {
    if {!$failed} {
	return 0
    }
    set code [dict get $opt -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
	return [lindex $code 2]
    }
    return "not run: $code"
}


# clitest::Zibel --
#	Runs bin/zibel (or a script of tests/cases/cli given as -script) as
#	a child, with no standard input.
# Arguments: changes, the environment's changes (see Env); args, the
#	words, after optional "-cwd DIR" and "-script FILE".
# Result: dict status out err.
proc clitest::Zibel {changes args} {
    variable tmp
    variable zibel
    variable count
    set cwd $tmp
    set script $zibel
    while {[lindex $args 0] in {-cwd -script}} {
	set args [lassign $args opt v]
	if {$opt eq "-cwd"} {
	    set cwd $v
	} else {
	    set script $v
	}
    }
    set o [file join $tmp child-[incr count].out]
    set e [file join $tmp child-$count.err]
    set here [pwd]
    cd $cwd
    try {
	set failed [catch {exec {*}[Env $changes] [info nameofexecutable] $script {*}$args \
	    </dev/null >$o 2>$e} msg opt]
    } finally {
	cd $here
    }
    dict create status [Status $failed $opt] out [zibeltest::slurp $o] err [zibeltest::slurp $e]
}

# clitest::Refused --
#	Runs bin/zibel on a command that must be refused and judges the
#	refusal: status, stdout empty, stderr one line "zibel: ..." that
#	matches a pattern and holds no Tcl trace.
# Arguments: changes (see Env); status, the status expected; pattern, a
#	regexp on the line; args, the words.
# Result: "ok", or what was wrong with the line printed.
proc clitest::Refused {changes status pattern args} {
    set r [Zibel $changes {*}$args]
    set err [dict get $r err]
    set bad {}
    if {[dict get $r status] ne $status} {
	lappend bad "status [dict get $r status], not $status"
    }
    if {[dict get $r out] ne {}} {
	lappend bad "stdout not empty"
    }
    if {[string index $err end] ne "\n" || [string first \n [string range $err 0 end-1]] >= 0} {
	lappend bad "stderr not one line"
    }
    if {![string match "zibel: *" $err]} {
	lappend bad "stderr does not begin with \"zibel: \""
    }
    if {[string match "*while executing*" $err] || [string match "*invoked from within*" $err]} {
	lappend bad "stderr holds a Tcl trace"
    }
    if {![regexp -- $pattern [string trimright $err \n]]} {
	lappend bad "stderr does not match /$pattern/"
    }
    if {[llength $bad]} {
	return "[join $bad {; }]: [string trim $err]"
    }
    return ok
}

# clitest::Q --
#	A string as a regexp that matches it literally.
proc clitest::Q {s} {
    regsub -all {[][\\.*+?(){}|^$]} $s {\\&}
}

# clitest::Snapshot --
# Result: {mtime size text} of a file, to tell that it was not written.
proc clitest::Snapshot {file} {
    list [file mtime $file] [file size $file] [zibeltest::slurp $file]
}

# ---- The children's environment ------------------------------------------

test cli-0.1 {a child's environment is the test's alone: the base, and the base changed} -body {
    set script [file join $clitest::cases internal.tcl]
    list [dict get [clitest::Zibel {} -script $script env] out] \
	[dict get [clitest::Zibel {PDK nokit PATH -unset ZIBEL_DEBUG 1} -script $script env] out]
} -result [list "HOME=$clitest::home\nPATH=$clitest::empty\nPDK=ihp-sg13g2\nPDK_ROOT=$clitest::pdkRoot\n" \
	       "HOME=$clitest::home\nPDK=nokit\nPDK_ROOT=$clitest::pdkRoot\nZIBEL_DEBUG=1\n"]

# ---- Help: the whole, to stdout, status 0, nothing else done -------------

test cli-1.1 {no subcommand, help, --help, -help and -h print the same help to stdout, status 0, stderr empty} -body {
    set first [dict get [clitest::Zibel {}] out]
    set res {}
    foreach w {help --help -help -h} {
	set r [clitest::Zibel {} $w]
	lappend res [list $w [dict get $r status] [expr {[dict get $r out] eq $first}] [dict get $r err]]
    }
    list [string match "usage: bin/zibel SUBCOMMAND*" $first] $res
} -result {1 {{help 0 1 {}} {--help 0 1 {}} {-help 0 1 {}} {-h 0 1 {}}}}

test cli-1.2 {the help names every subcommand with its usage line, and every option with its default} -body {
    set t [dict get [clitest::Zibel {} help] out]
    set miss {}
    foreach job [zibel::cli jobs] {
	if {![regexp -line "^  $job +\\S" $t] || [string first "          bin/zibel $job" $t] < 0} {
	    lappend miss $job
	}
    }
    foreach o {-corner -out -cells -set -ci-seconds -ci-cores} {
	if {![regexp -line "^  [clitest::Q $o] \\S" $t]} {
	    lappend miss $o
	}
    }
    set flat [regsub -all {\s+} $t " "]
    list $miss [string match {*Default: typ for run, cells, char, check, bicmos, predict, bench; every corner it has built (typ, slow, fast) for hbt.*} $flat] \
	[regexp -line "^  hbt +typ, slow, fast$" $t] [string match {*-key=value is not taken*} $flat]
} -result {{} 1 1 1}

test cli-1.3 {help needs no kit, no program and no PDK: it prints with PDK=nokit, PDK_ROOT and PATH unset} -body {
    set r [clitest::Zibel {PDK nokit PDK_ROOT -unset PATH -unset HOME -unset} help]
    list [dict get $r status] [string match "usage: bin/zibel*" [dict get $r out]] [dict get $r err]
} -result {0 1 {}}

# ---- Help of each subcommand ----------------------------------------------

test cli-2.1 {JOB -help, --help, -h and help JOB print the job's help, status 0, stderr empty} -body {
    set res {}
    foreach job [zibel::cli jobs] {
	set texts {}
	foreach words [list [list $job -help] [list $job --help] [list $job -h] [list help $job]] {
	    set r [clitest::Zibel {} {*}$words]
	    if {[dict get $r status] != 0 || [dict get $r err] ne {}
		|| ![string match "usage: bin/zibel $job*" [dict get $r out]]} {
		lappend res [list $words [dict get $r status] [dict get $r err]]
	    }
	    lappend texts [dict get $r out]
	}
	if {[llength [lsort -unique $texts]] != 1} {
	    lappend res [list $job "the four forms differ"]
	}
    }
    set res
} -result {}

test cli-2.2 {each job's help describes each of its options with its default, and the corners it has built} -body {
    set res {}
    foreach {job opts built} {
	run {-corner -out} typ  cells {-corner -out -cells} typ  char {-corner -out -cells} typ
	check {-corner -out} typ  bicmos {-corner -out} typ  hbt {-corner -out} {typ, slow, fast}
	unmet {-out -ci-seconds -ci-cores} {}  bench {-corner -out} typ  spec {} {}
    } {
	set t [dict get [clitest::Zibel {} $job -help] out]
	set seen {}
	foreach line [split $t \n] {
	    if {[regexp {^  (-[\w-]+) } $line -> o]} {
		lappend seen $o
	    }
	}
	set defaults [regexp -all -line {^      Default: } $t]
	set b [regexp -line "^      Built by $job: [clitest::Q $built]\\.$" $t]
	lappend res [list $job [expr {$seen eq $opts}] [expr {$defaults == [llength $opts]}] \
	    [expr {$built eq {} ? 1 : $b}]]
    }
    set res
} -result {{run 1 1 1} {cells 1 1 1} {char 1 1 1} {check 1 1 1} {bicmos 1 1 1} {hbt 1 1 1} {unmet 1 1 1} {bench 1 1 1} {spec 1 1 1}}

test cli-2.3 {each job's help names what it needs: the kit, and the programs looked for on PATH} -body {
    lmap job {run cells char check bicmos hbt bench unmet spec} {
	set t [regsub -all {\s+} [dict get [clitest::Zibel {} $job -help] out] " "]
	list $job [string match {*the kit ihp-sg13g2 under $PDK_ROOT*} $t] \
	    [expr {[regexp {on PATH: ([a-z, ]+) \(looked} $t -> p] ? $p : {}}]
    }
} -result {{run 1 {ngspice, magic, xargs, sta, yosys}} {cells 1 {ngspice, magic, xargs, sta, yosys}} {char 1 {ngspice, magic}} {check 1 {ngspice, xargs, sta, yosys}} {bicmos 1 {ngspice, xargs}} {hbt 1 {ngspice, xargs}} {bench 1 {ngspice, xargs}} {unmet 1 {}} {spec 0 {}}}

test cli-2.4 {spec -help, --help, -h and help spec copy nothing: docs/SPECIFICATION.md keeps its text and time} -body {
    set doc [file join $clitest::root docs SPECIFICATION.md]
    set before [clitest::Snapshot $doc]
    # A second apart, so that a copy would show in the time too.
    after 1100
    set res {}
    foreach words {{spec -help} {spec --help} {spec -h} {help spec}} {
	set r [clitest::Zibel {} {*}$words]
	lappend res [dict get $r status] [string match "usage: bin/zibel spec*" [dict get $r out]] \
	    [string match *copied* [dict get $r out]]
    }
    list $res [expr {[clitest::Snapshot $doc] eq $before}]
} -result {{0 1 0 0 1 0 0 1 0 0 1 0} 1}

test cli-2.5 {-help among other words prints help and makes no -out folder} -body {
    set out [clitest::Fresh]
    set r [clitest::Zibel {} run -out $out -corner typ -help]
    list [dict get $r status] [string match "usage: bin/zibel run*" [dict get $r out]] \
	[file exists [file dirname $out]]
} -result {0 1 0}

test cli-2.6 {help of an unknown subcommand, and help with two words, are usage errors} -body {
    list [clitest::Refused {} 2 {unknown subcommand "nosuch"} help nosuch] \
	[clitest::Refused {} 2 {help takes at most one subcommand, not "run cells"} help run cells]
} -result {ok ok}

# ---- Usage errors: status 2 ------------------------------------------------

test cli-3.1 {an unknown subcommand: status 2, one line naming it and the subcommands} -body {
    clitest::Refused {} 2 {^zibel: unknown subcommand "nosuch": the subcommands are run, cells, char, check, bicmos, hbt, predict, unmet, bench, spec and help} nosuch
} -result ok

test cli-3.2 {an unknown option: status 2, one line naming it and the job's options} -body {
    list [clitest::Refused {} 2 {run has no option "-foo": its options are -corner, -out} run -foo 1] \
	[clitest::Refused {} 2 {unmet has no option "-corner": its options are -out, -ci-seconds, -ci-cores \(bin/zibel unmet -help\)$} unmet -corner typ] \
	[clitest::Refused {} 2 {spec has no option "-out": it takes no option} spec -out [clitest::Fresh]]
} -result {ok ok ok}

test cli-3.3 {-key=value is refused with the two-word form} -body {
    set out [clitest::Fresh]
    list [clitest::Refused {} 2 "option \"-out=[clitest::Q $out]\" of char: give it as two words, \"-out VALUE\"" char -out=$out] \
	[file exists $out]
} -result {ok 0}

test cli-3.4 {an option without its value: at the end, or followed by another option} -body {
    list [clitest::Refused {} 2 {option -out of run needs a value \(-out DIR\)} run -out] \
	[clitest::Refused {} 2 {option -corner of char needs a value \(-corner CORNER\)} char -corner -out [clitest::Fresh]] \
	[clitest::Refused {} 2 {option -cells of cells needs a value} cells -out [clitest::Fresh] -cells]
} -result {ok ok ok}

test cli-3.5 {a stray word: status 2, one line naming it} -body {
    list [clitest::Refused {} 2 {stray word "typ" after "bin/zibel run"} run typ] \
	[clitest::Refused {} 2 {stray word "extra" after "bin/zibel hbt"} hbt -corner typ extra] \
	[clitest::Refused {} 2 {stray word "now" after "bin/zibel spec": .*it takes no option} spec now]
} -result {ok ok ok}

test cli-3.6 {an option given twice: status 2} -body {
    clitest::Refused {} 2 {option -out of check is given twice} check -out [clitest::Fresh] -out [clitest::Fresh]
} -result ok

test cli-3.7 {unmet's -ci-seconds and -ci-cores: both or neither, whole numbers, at least one core} -body {
    set out [clitest::Fresh]
    list [clitest::Refused {} 1 {^zibel: -ci-seconds and -ci-cores go together: give both or neither$} unmet -out $out -ci-seconds 10] \
	[clitest::Refused {} 1 {^zibel: -ci-seconds and -ci-cores go together} unmet -out $out -ci-cores 2] \
	[clitest::Refused {} 1 {^zibel: -ci-seconds "ten" is not a whole number of seconds$} unmet -out $out -ci-seconds ten -ci-cores 2] \
	[clitest::Refused {} 1 {^zibel: -ci-seconds "-5" is not a whole number of seconds$} unmet -out $out -ci-seconds -5 -ci-cores 2] \
	[clitest::Refused {} 1 {^zibel: -ci-cores "0" is not a number of cores of 1 or more$} unmet -out $out -ci-seconds 10 -ci-cores 0] \
	[clitest::Refused {} 1 {^zibel: -ci-cores "2.5" is not a number of cores of 1 or more$} unmet -out $out -ci-seconds 10 -ci-cores 2.5] \
	[file exists $out]
} -result {ok ok ok ok ok ok 0}

# ---- Corners ---------------------------------------------------------------

test cli-4.1 {an unknown corner: not a row of the corner table, with its six rows listed, for every job that takes -corner} -body {
    set rows [join [zibel::spec corners] {, }]
    lmap job {run cells char check bicmos hbt bench} {
	clitest::Refused {} 1 "^zibel: unknown corner \"nosuch\": it is not a row of the corner table \\(Zibel specification, section 1\\.2\\), whose rows are [clitest::Q $rows]\$" \
	    $job -corner nosuch -out [clitest::Fresh]
    }
} -result {ok ok ok ok ok ok ok}

test cli-4.2 {a corner of the table that the job has not built: its own message, naming only the corners the job has built} -body {
    set res {}
    foreach job {run cells char check bicmos bench} {
	foreach c [zibel::spec corners] {
	    if {$c eq "typ"} {
		continue
	    }
	    set r [clitest::Refused {} 1 "^zibel: corner \"$c\" is a row of the corner table that the $job job has not built yet; it has built typ\$" \
		$job -corner $c -out [clitest::Fresh]]
	    if {$r ne "ok"} {
		lappend res $job $c $r
	    }
	}
    }
    set res
} -result {}

test cli-4.3 {hbt: a corner without an npn13G2 table of its own, naming the three it has built} -body {
    lmap c {typ_hv slow_hv fast_hv} {
	clitest::Refused {} 1 "^zibel: corner \"$c\" has no npn13G2 table: the hbt job has built typ, slow, fast \\(one table per HBT section of the corner table\\)\$" \
	    hbt -corner $c -out [clitest::Fresh]
    }
} -result {ok ok ok}

test cli-4.4 {the built-corner table: typ for the cells' jobs and bench, the npn13G2 corners for hbt} -body {
    list [lmap job {run cells char check bicmos predict bench} {zibel::cli built $job}] \
	[expr {[zibel::cli built hbt] eq [zibel::hbt corners]}]
} -result {{typ typ typ typ typ typ typ} 1}

test cli-4.6 {predict: -set takes sample or all; any other word is one line naming it, and nothing is run or made} -body {
    set out [clitest::Fresh]
    list [clitest::Refused {} 1 {^zibel: -set "some" is not a set of cases: give sample or all$} \
	      predict -set some -out $out] \
	[clitest::Refused {} 1 {^zibel: -set "" is not a set of cases} predict -set {} -out $out] \
	[file exists $out] [dict get [zibel::jobs job predict] options]
} -result {ok ok 0 {-corner typ -out out -set sample}}

test cli-4.5 {an empty -corner given is an unknown corner, for hbt too (whose default is its three corners)} -body {
    list [clitest::Refused {} 1 {unknown corner "": it is not a row of the corner table} hbt -corner {} -out [clitest::Fresh]] \
	[clitest::Refused {} 1 {unknown corner "": it is not a row} char -corner {} -out [clitest::Fresh]]
} -result {ok ok}

test cli-4.6 {a value of two lines is shown on one line} -body {
    clitest::Refused {} 1 {unknown corner "typ \| slow": it is not a row} char -corner "typ\nslow" -out [clitest::Fresh]
} -result ok

# ---- Cells -----------------------------------------------------------------

test cli-5.1 {an unknown cell in -cells: one line naming it and the cells Zibel builds, for cells and char} -body {
    set builds [join [dict keys $zibel::flow::viewTable] {, }]
    lmap job {cells char} {
	clitest::Refused {} 1 "^zibel: unknown cell \"nocell\": Zibel builds [clitest::Q $builds]\$" \
	    $job -cells {sg13g2_inv_1 nocell} -out [clitest::Fresh]
    }
} -result {ok ok}

test cli-5.2 {-cells that is not a Tcl list, and a cell named twice} -body {
    list [clitest::Refused {} 1 {^zibel: -cells "\{sg13g2_inv_1" is not a Tcl list} cells -cells "\{sg13g2_inv_1" -out [clitest::Fresh]] \
	[clitest::Refused {} 1 {^zibel: -cells names sg13g2_buf_8 twice$} char -cells {sg13g2_inv_1 sg13g2_buf_8 sg13g2_buf_8} -out [clitest::Fresh]]
} -result {ok ok}

# ---- -out --------------------------------------------------------------------

test cli-6.1 {-out "": refused, and nothing is written into the current folder (the repository) } -body {
    set typ [file join $clitest::root typ]
    set before [file exists $typ]
    set r [clitest::Refused {} 1 {^zibel: -out is empty: name the output folder} -cwd $clitest::root char -out {}]
    list $before $r [file exists $typ]
} -result {0 ok 0}

test cli-6.1.1 {-out "" with a job's environment all there (stand-ins on PATH): still refused, no typ/ in the repository} -body {
    set typ [file join $clitest::root typ]
    set r [clitest::Refused [list PATH [clitest::PathWithout {}]] 1 {^zibel: -out is empty} -cwd $clitest::root run -out {}]
    list $r [file exists $typ]
} -result {ok 0}

test cli-6.2 {-out an existing file: refused, naming it} -body {
    set f [file join $clitest::cases not_a_folder.txt]
    clitest::Refused {} 1 "^zibel: -out [clitest::Q $f] is a file, not a folder\$" char -out $f
} -result ok

test cli-6.3 {-out a path under a file: refused, naming the path and the file} -body {
    set f [file join $clitest::cases not_a_folder.txt]
    clitest::Refused {} 1 "^zibel: -out [clitest::Q $f/x/out] cannot be made: [clitest::Q $f] is a file, not a folder\$" \
	check -out $f/x/out
} -result ok

test cli-6.4 {-out that cannot be made, for root too (under /proc, /sys): refused after every other check, naming path and reason; nothing made} -body {
    set penv [list PATH [clitest::PathWithout {}]]
    set p1 /proc/zibel-cli-test-[pid]/out
    set p2 /sys/zibel-cli-test-[pid]
    list [clitest::Refused $penv 1 "^zibel: -out [clitest::Q $p1] cannot be made: /proc/zibel-cli-test-[pid]: no such file or directory \\(ENOENT\\)\$" char -out $p1] \
	[clitest::Refused $penv 1 "^zibel: -out [clitest::Q $p2] cannot be made: [clitest::Q $p2]: .* \\(E\[A-Z\]+\\)\$" run -out $p2] \
	[file exists [file dirname $p1]] [file exists $p2]
} -result {ok ok 0 0}

test cli-6.5 {-out a folder that exists but takes no file, for root too (/proc, /sys): refused, naming it and the reason} -body {
    set penv [list PATH [clitest::PathWithout {}]]
    list [clitest::Refused $penv 1 {^zibel: -out /proc is not writable: a file cannot be created in it: .* \(E[A-Z]+\)$} bench -out /proc] \
	[clitest::Refused $penv 1 {^zibel: -out /sys is not writable: a file cannot be created in it: .* \(E[A-Z]+\)$} hbt -out /sys] \
	[glob -nocomplain /proc/.zibel-probe-* /sys/.zibel-probe-*]
} -result {ok ok {}}

test cli-6.6 {-out beginning with ~ when HOME is unset or empty: refused (Tcl would read it relative to the current folder)} -body {
    list [clitest::Refused {HOME {}} 1 {^zibel: -out ~/zibel-out begins with ~, but HOME is not set} -cwd $clitest::root char -out ~/zibel-out] \
	[clitest::Refused {HOME -unset} 1 {^zibel: -out ~/zibel-out begins with ~} -cwd $clitest::root char -out ~/zibel-out] \
	[file exists [file join $clitest::root zibel-out]]
} -result {ok ok 0}

test cli-6.7 {unmet only reads -out: a file or a path under a file is refused, a missing folder is not made} -body {
    set f [file join $clitest::cases not_a_folder.txt]
    set out [clitest::Fresh]
    set r [clitest::Zibel {PATH -unset PDK {}} unmet -out $out]
    list [clitest::Refused {} 1 "^zibel: -out [clitest::Q $f] is a file, not a folder\$" unmet -out $f] \
	[clitest::Refused {} 1 "^zibel: -out [clitest::Q $f/out] cannot be made: [clitest::Q $f] is a file" unmet -out $f/out] \
	[dict get $r status] [string match "*Unmet figures*" [dict get $r out]] [dict get $r err] \
	[file exists $out] [file exists [file dirname $out]]
} -result {ok ok 0 1 {} 0 0}

# ---- The environment: PDK, PDK_ROOT, PATH ----------------------------------

test cli-7.1 {PDK=nokit refuses every job that reads the kit, with one line naming the value} -body {
    set line {^zibel: PDK is set to "nokit"; Zibel runs only on the kit ihp-sg13g2 \(\$PDK_ROOT/ihp-sg13g2\): set PDK=ihp-sg13g2 or unset it$}
    set res {}
    foreach job {run cells char check bicmos hbt bench unmet} {
	set out [clitest::Fresh]
	lappend res [clitest::Refused {PDK nokit} 1 $line $job -out $out] [file exists $out]
    }
    set res
} -result {ok 0 ok 0 ok 0 ok 0 ok 0 ok 0 ok 0 ok 0}

test cli-7.2 {PDK unset, empty or ihp-sg13g2 passes: the next check (PDK_ROOT unset) is the one that refuses} -body {
    lmap pdk {-unset {} ihp-sg13g2} {
	clitest::Refused [list PDK $pdk PDK_ROOT -unset] 1 {^zibel: PDK_ROOT is not set} char -out [clitest::Fresh]
    }
} -result {ok ok ok}

test cli-7.3 {PDK_ROOT unset or empty, or without the kit: one line naming it} -body {
    set none [file join $clitest::tmp no-kit-here]
    file mkdir $none
    list [clitest::Refused {PDK_ROOT -unset} 1 {^zibel: PDK_ROOT is not set: the process kit is looked up as \$PDK_ROOT/ihp-sg13g2$} run -out [clitest::Fresh]] \
	[clitest::Refused {PDK_ROOT {}} 1 {^zibel: PDK_ROOT is not set} hbt -out [clitest::Fresh]] \
	[clitest::Refused [list PDK_ROOT $none] 1 "^zibel: kit folder [clitest::Q $none/ihp-sg13g2] does not exist\$" bicmos -out [clitest::Fresh]]
} -result {ok ok ok}

test cli-7.4 {each program a job runs, left off PATH: one line naming it, for every job and program} -body {
    set res {}
    foreach {job progs} {
	run {ngspice magic xargs sta yosys} cells {ngspice magic xargs sta yosys}
	char {ngspice magic} check {ngspice xargs sta yosys} bicmos {ngspice xargs}
	hbt {ngspice xargs} bench {ngspice xargs}
    } {
	foreach p $progs {
	    set dir [clitest::PathWithout [list $p]]
	    set out [clitest::Fresh]
	    set r [clitest::Refused [list PATH $dir] 1 "^zibel: $p is not on PATH: the $job job runs it \\(PATH is [clitest::Q $dir]\\)\$" \
		$job -out $out]
	    if {$r ne "ok" || [file exists $out]} {
		lappend res $job $p $r [file exists $out]
	    }
	}
    }
    set res
} -result {}

test cli-7.5 {PATH a folder without any program, empty, or unset: the first program is named} -body {
    list [clitest::Refused {} 1 "^zibel: ngspice is not on PATH: the run job runs it \\(PATH is [clitest::Q $clitest::empty]\\)\$" run -out [clitest::Fresh]] \
	[clitest::Refused {PATH {}} 1 {^zibel: ngspice is not on PATH: the char job runs it \(PATH is empty\)$} char -out [clitest::Fresh]] \
	[clitest::Refused {PATH -unset} 1 {^zibel: ngspice is not on PATH: the check job runs it \(PATH is not set\)$} check -out [clitest::Fresh]]
} -result {ok ok ok}

test cli-7.6 {the order of the checks: options, then PDK, then PDK_ROOT, then PATH, then -out's folder} -body {
    set f [file join $clitest::cases not_a_folder.txt]
    list [clitest::Refused {PDK nokit PDK_ROOT -unset PATH -unset} 1 {unknown corner "nosuch"} char -corner nosuch -out $f] \
	[clitest::Refused {PDK nokit PDK_ROOT -unset PATH -unset} 1 {-out .* is a file} char -out $f] \
	[clitest::Refused {PDK nokit PDK_ROOT -unset PATH -unset} 1 {PDK is set to "nokit"} char -out /proc] \
	[clitest::Refused {PDK_ROOT -unset PATH -unset} 1 {PDK_ROOT is not set} char -out /proc] \
	[clitest::Refused {PATH -unset} 1 {ngspice is not on PATH} char -out /proc]
} -result {ok ok ok ok ok}

# ---- Broken pipes, internal errors, the stamp -------------------------------

# clitest::Closed --
#	Runs bin/zibel with its stdout a pipe whose reading end is closed
#	before it starts: each write to it fails (EPIPE).
# Arguments: changes (see Env); args, the words.
# Result: dict status err.
proc clitest::Closed {changes args} {
    variable tmp
    variable zibel
    variable count
    set e [file join $tmp child-[incr count].err]
    lassign [chan pipe] r w
    close $r
    set failed [catch {exec {*}[Env $changes] [info nameofexecutable] $zibel {*}$args \
	</dev/null >@ $w 2>$e} msg opt]
    close $w
    dict create status [Status $failed $opt] err [zibeltest::slurp $e]
}

test cli-8.1 {help and unmet into a closed pipe: nothing on stderr, status 141 (as a tool that SIGPIPE ends)} -body {
    set out [file join $clitest::tmp unmet-[incr clitest::count]]
    file mkdir $out
    list [clitest::Closed {} help] [clitest::Closed {} run -help] \
	[clitest::Closed {PDK -unset PATH -unset} unmet -out $out] \
	[glob -nocomplain -directory $out *]
} -result {{status 141 err {}} {status 141 err {}} {status 141 err {}} {}}

test cli-8.2 {bin/zibel help | head -1 and bin/zibel unmet | head -1 through sh: one line out, nothing on stderr} -body {
    set out [file join $clitest::tmp unmet-[incr clitest::count]]
    file mkdir $out
    set sh [auto_execok sh]
    set res {}
    foreach words [list help [list unmet -out $out]] {
	set e [file join $clitest::tmp pipe-[incr clitest::count].err]
	set cmd "[list [info nameofexecutable] $clitest::zibel {*}$words] 2>[list $e] | head -1"
	set got [exec {*}[clitest::Env [list PATH [file dirname [auto_execok head]]]] \
	    {*}$sh -c $cmd </dev/null]
	lappend res [llength [split $got \n]] [zibeltest::slurp $e]
    }
    set res
} -result {1 {} 1 {}}

test cli-8.3 {an internal error with no error code: one line "zibel: internal error: ...", its two lines joined, the way to the trace named; status 1} -body {
    clitest::Refused {} 1 {^zibel: internal error: first line of an internal error \| second line of it \(set ZIBEL_DEBUG=1 to print the Tcl trace\)$} \
	-script [file join $clitest::cases internal.tcl] uncoded help
} -result ok

test cli-8.4 {an internal error of Tcl (division by zero): one line, status 1} -body {
    clitest::Refused {} 1 {^zibel: internal error: divide by zero \(set ZIBEL_DEBUG=1} \
	-script [file join $clitest::cases internal.tcl] arith help
} -result ok

test cli-8.5 {with ZIBEL_DEBUG set, an internal error prints its line, then the Tcl trace} -body {
    set r [clitest::Zibel {ZIBEL_DEBUG 1} -script [file join $clitest::cases internal.tcl] uncoded help]
    set lines [split [string trim [dict get $r err]] \n]
    list [dict get $r status] [lindex $lines 0] [expr {[llength $lines] > 2}] \
	[string match "*invoked from within*" [dict get $r err]]
} -result {1 {zibel: internal error: first line of an internal error | second line of it (the Tcl trace follows: ZIBEL_DEBUG is set)} 1 1}

test cli-8.6 {a POSIX error is the environment's: one line naming the file, no "internal error", status 1} -body {
    clitest::Refused {} 1 {^zibel: couldn't open "/nonexistent-zibel-cli-case/file": no such file or directory$} \
	-script [file join $clitest::cases internal.tcl] posix help
} -result ok

test cli-8.7 {bin/zibel sets the stamp's command to bin/zibel and its words, a word with a blank quoted as a shell needs it} -body {
    set r [clitest::Zibel {} -script [file join $clitest::cases internal.tcl] stamp run -out {/tmp/a b} -corner typ]
    list [dict get $r status] [dict get $r out] [dict get $r err]
} -result {0 {bin/zibel run -out '/tmp/a b' -corner typ
} {}}

test cli-8.8 {oneline joins the lines of a message, trimmed, empty ones dropped} -body {
    zibel::cli oneline "  first\n\n second \r\nthird\n"
} -result {first | second | third}

# ---- Nothing left behind -----------------------------------------------------

test cli-9.1 {no case made a -out folder, a typ/ in the repository, or a probe file} -body {
    list [glob -nocomplain -directory $clitest::tmp -types d fresh-*] \
	[file exists [file join $clitest::root typ]] \
	[glob -nocomplain -directory $clitest::root .zibel-probe-*]
} -result {{} 0 {}}

file delete -force $clitest::tmp
cleanupTests
