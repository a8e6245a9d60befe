# cli.tcl --
#
#	The command line of Zibel (bin/zibel): its jobs, their options and
#	help, the checks of the options and of the environment that are made
#	before a job starts, and how an error is shown.
#
#	    bin/zibel JOB ?-key value ...?    runs a job
#	    bin/zibel help ?JOB?              help (also --help, -help, -h,
#	                                      or no word at all)
#	    bin/zibel JOB -help               a job's help (also --help, -h)
#
#	Options are "-key value" pairs, the value the next word; "-key=value"
#	is refused.  Help goes to stdout, exits 0 and runs nothing.  An error
#	caused by the user or the environment is one line on stderr,
#	"zibel: ...", naming the value or file: exit 2 for a usage error (an
#	unknown job or option, an option without its value, a stray word, an
#	option given twice), 1 for any other.  Any other error is an internal
#	error: one line, and the Tcl trace only when ZIBEL_DEBUG is set.  A
#	broken pipe on stdout ends the command quietly with status 141.
#
#	Before a job starts, in this order and with no side effect until the
#	last step: its options (-corner a row of the corner table that the
#	job has built, -cells cells that Zibel builds, none twice, -out not
#	empty, not a file nor under one), then, for a job that reads the
#	kit, PDK and the kit under PDK_ROOT, then the programs it runs on
#	PATH, and last -out itself: made when missing, and a file created
#	and removed in it (a job that only reads -out has it checked but not
#	made).
#
#	The jobs, their options and what each builds are one table, in
#	lib/zibel/jobs/table.tcl (zibel::jobs), which the dispatcher
#	(zibel::main) reads too.

package require zibel::spec
package require zibel::jobs
package require zibel::kit

namespace eval zibel::cli {
    namespace export main jobs built help oneline parse validate
    namespace ensemble create

    # The repository: bin/zibel, lib/zibel/jobs/cli.tcl.
    variable root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]

    # The words that ask for help.
    variable helpWords {help --help -help -h}

}

# zibel::cli::jobs --
# Result: the names of the jobs, in the order help lists them.
proc zibel::cli::jobs {} {
    zibel::jobs names
}

# zibel::cli::built --
#	The corners a job has built.
# Arguments: job.
# Result: list of corner names.
proc zibel::cli::built {job} {
    zibel::jobs built $job
}

# zibel::cli::oneline --
#	A message as one line: its lines trimmed, the empty ones dropped,
#	the rest joined by " | ".
# Arguments: text.
# Result: the line.
proc zibel::cli::oneline {text} {
    set parts {}
    foreach l [split [string map {\r \n} $text] \n] {
	set l [string trim $l]
	if {$l ne {}} {
	    lappend parts $l
	}
    }
    join $parts " | "
}

# zibel::cli::Usage --
#	Throws a usage error (exit status 2).
proc zibel::cli::Usage {msg} {
    return -code error -level 2 -errorcode {ZIBEL CLI USAGE} $msg
}

# zibel::cli::Job --
# Result: the job's dict; a usage error for an unknown job.
proc zibel::cli::Job {job} {
    if {$job ni [zibel::jobs names]} {
	Usage "unknown subcommand \"$job\": the subcommands are\
	    [join [jobs] {, }] and help (bin/zibel help)"
    }
    zibel::jobs job $job
}

# zibel::cli::parse --
#	Parses a job's words into its options.
# Arguments: job; words, the words after the job's name.
# Result: dict option -> value (defaults filled in, -out's default the
#	repository's out/) and the key "given", the options given.
# Errors: ZIBEL CLI USAGE for a stray word, an unknown option, an option
#	without its value or one given twice.
proc zibel::cli::parse {job words} {
    variable root
    set names [dict keys [dict get [Job $job] options]]
    set opts {}
    dict for {k v} [dict get [Job $job] options] {
	if {$k eq "-out"} {
	    set v [file join $root $v]
	}
	dict set opts $k $v
    }
    set known [expr {[llength $names] ? "its options are [join $names {, }]" : "it takes no option"}]
    set given {}
    for {set i 0} {$i < [llength $words]} {incr i} {
	set w [lindex $words $i]
	if {![string match -* $w]} {
	    Usage "stray word \"$w\" after \"bin/zibel $job\": options are\
		\"-key value\" pairs; $known"
	}
	if {$w ni $names} {
	    if {[regexp {^(-[^=]+)=} $w -> k] && $k in $names} {
		Usage "option \"$w\" of $job: give it as two words, \"$k VALUE\"\
		    (Zibel takes no -key=value)"
	    }
	    Usage "$job has no option \"$w\": $known (bin/zibel $job -help)"
	}
	if {$w in $given} {
	    Usage "option $w of $job is given twice"
	}
	if {$i + 1 >= [llength $words] || [lindex $words $i+1] in $names} {
	    Usage "option $w of $job needs a value ($w [dict get [Option $w] arg])"
	}
	dict set opts $w [lindex $words [incr i]]
	lappend given $w
    }
    dict set opts given $given
    return $opts
}

# zibel::cli::Option --
# Result: an option's dict in optionTable.
proc zibel::cli::Option {name} {
    zibel::jobs option $name
}

# zibel::cli::validate --
#	Checks a job's options and its environment before it starts (see
#	the file header for the order); makes -out for a job that writes.
# Arguments: job; opts, from parse.
# Result: opts with -corner checked (empty for hbt's default), -cells
#	checked and -out normalised.
# Errors: ZIBEL CLI ... or ZIBEL KIT ... naming the value, file or tool.
proc zibel::cli::validate {job opts} {
    set j [Job $job]
    if {[dict exists $opts -corner]} {
	Corner $job [dict get $opts -corner] [expr {"-corner" in [dict get $opts given]}]
    }
    if {[dict exists $opts -cells]} {
	Cells [dict get $opts -cells]
    }
    if {[dict exists $opts -set] && [dict get $opts -set] ni {sample all}} {
	return -code error -errorcode [list ZIBEL CLI SET [dict get $opts -set]] \
	    "-set \"[dict get $opts -set]\" is not a set of cases: give sample or all"
    }
    if {[dict exists $opts -ci-seconds]} {
	CiRun [dict get $opts -ci-seconds] [dict get $opts -ci-cores]
    }
    if {[dict get $j out] ne "none"} {
	dict set opts -out [OutPath [dict get $opts -out]]
    }
    if {[dict get $j kit]} {
	zibel::kit pdk
	zibel::kit check
    }
    foreach tool [dict get $j tools] {
	if {![info exists ::env(PATH)]} {
	    return -code error -errorcode [list ZIBEL CLI TOOL $tool] \
		"$tool is not on PATH: the $job job runs it (PATH is not set)"
	}
	if {[auto_execok $tool] eq {}} {
	    return -code error -errorcode [list ZIBEL CLI TOOL $tool] \
		"$tool is not on PATH: the $job job runs it ([expr {$::env(PATH) eq {} ? {PATH is empty} : "PATH is $::env(PATH)"}])"
	}
    }
    if {[dict get $j out] eq "write"} {
	Probe [dict get $opts -out]
    }
    return $opts
}

# zibel::cli::Corner --
#	Checks a corner: a row of the corner table that the job has built.
# Arguments: job; corner; given, 1 when -corner was on the command line.
# Errors: ZIBEL CLI CORNER naming the corner.
proc zibel::cli::Corner {job corner given} {
    if {$corner eq {} && !$given} {
	return
    }
    set rows [zibel::spec corners]
    if {$corner ni $rows} {
	return -code error -errorcode [list ZIBEL CLI CORNER $corner] \
	    "unknown corner \"$corner\": it is not a row of the corner table\
	    (Zibel specification, section 1.2), whose rows are [join $rows {, }]"
    }
    set built [built $job]
    if {$corner ni $built} {
	set what "is a row of the corner table that the %JOB% job has not\
	    built yet; it has built %BUILT%"
	if {[dict exists [Job $job] unbuilt]} {
	    set what [regsub -all {\s+} [dict get [Job $job] unbuilt] " "]
	}
	return -code error -errorcode [list ZIBEL CLI CORNER $corner] \
	    "corner \"$corner\" [string map [list %JOB% $job %BUILT% [join $built {, }]] $what]"
    }
}

# zibel::cli::Cells --
#	Checks the cells of -cells: a Tcl list of cells that Zibel builds,
#	none twice (empty: all of them).  Whether sg13g2_inv_1 is among them
#	is the job's to judge (it needs it for tau).
# Errors: ZIBEL CLI CELLS, or ZIBEL CELL from zibel::flow views, naming
#	the cell.
proc zibel::cli::Cells {cells} {
    package require zibel::flow
    if {[catch {llength $cells}]} {
	return -code error -errorcode {ZIBEL CLI CELLS} \
	    "-cells \"$cells\" is not a Tcl list: give the cells as one word,\
	    -cells {sg13g2_inv_1 sg13g2_buf_8}"
    }
    set seen {}
    foreach cell $cells {
	zibel::flow views $cell
	if {$cell in $seen} {
	    return -code error -errorcode [list ZIBEL CLI CELLS $cell] \
		"-cells names $cell twice"
	}
	lappend seen $cell
    }
}

# zibel::cli::CiRun --
#	Checks -ci-seconds and -ci-cores: both or neither, whole numbers,
#	seconds from 0, cores from 1.
# Errors: ZIBEL CLI CI naming the value.
proc zibel::cli::CiRun {seconds cores} {
    if {($seconds eq {}) != ($cores eq {})} {
	return -code error -errorcode {ZIBEL CLI CI} \
	    "-ci-seconds and -ci-cores go together: give both or neither"
    }
    if {$seconds ne {} && (![string is digit -strict $seconds]
			   || ![string is wideinteger -strict $seconds])} {
	return -code error -errorcode [list ZIBEL CLI CI $seconds] \
	    "-ci-seconds \"$seconds\" is not a whole number of seconds"
    }
    if {$cores ne {} && (![string is digit -strict $cores]
			 || ![string is integer -strict $cores] || $cores < 1)} {
	return -code error -errorcode [list ZIBEL CLI CI $cores] \
	    "-ci-cores \"$cores\" is not a number of cores of 1 or more"
    }
}

# zibel::cli::OutPath --
#	Checks -out without touching the disk: not empty, not a file, not
#	under a file.
# Arguments: out, as given.
# Result: the normalised path.
# Errors: ZIBEL CLI OUT naming the path and the reason.
proc zibel::cli::OutPath {out} {
    variable root
    if {$out eq {}} {
	return -code error -errorcode {ZIBEL CLI OUT} \
	    "-out is empty: name the output folder (default [file join $root out])"
    }
    # Tcl 8.6 reads a leading ~ as HOME: with HOME unset or empty the
    # folder would be taken relative to the current one.
    if {[string index $out 0] eq "~"
	&& (![info exists ::env(HOME)] || $::env(HOME) eq {})} {
	return -code error -errorcode [list ZIBEL CLI OUT $out] \
	    "-out $out begins with ~, but HOME is not set: name the folder without ~"
    }
    if {[catch {file normalize $out} path]} {
	return -code error -errorcode [list ZIBEL CLI OUT $out] \
	    "-out $out cannot be resolved: $path"
    }
    if {[file exists $path] && ![file isdirectory $path]} {
	return -code error -errorcode [list ZIBEL CLI OUT $path] \
	    "-out $path is a file, not a folder"
    }
    set up $path
    while {![file exists $up] && [file dirname $up] ne $up} {
	set up [file dirname $up]
    }
    if {![file isdirectory $up]} {
	return -code error -errorcode [list ZIBEL CLI OUT $path] \
	    "-out $path cannot be made: $up is a file, not a folder"
    }
    return $path
}

# zibel::cli::Reason --
#	The reason of a POSIX error, e.g. "read-only file system (EROFS)".
# Arguments: opt, the options of the catch; msg, its message.
proc zibel::cli::Reason {opt msg} {
    set code [dict get $opt -errorcode]
    if {[lindex $code 0] eq "POSIX"} {
	return "[lindex $code 2] ([lindex $code 1])"
    }
    return $msg
}

# zibel::cli::Probe --
#	Makes -out when missing and creates and removes a file in it; on a
#	failure removes the folders it made.
# Arguments: path, normalised.
# Errors: ZIBEL CLI OUT naming the path and the reason.
proc zibel::cli::Probe {path} {
    set missing {}
    set up $path
    while {![file exists $up] && [file dirname $up] ne $up} {
	lappend missing $up
	set up [file dirname $up]
    }
    set made {}
    foreach d [lreverse $missing] {
	if {[catch {file mkdir $d} msg opt]} {
	    Unmake $made
	    return -code error -errorcode [list ZIBEL CLI OUT $path] \
		"-out $path cannot be made: $d: [Reason $opt $msg]"
	}
	lappend made $d
    }
    set probe [file join $path .zibel-probe-[pid]]
    if {[catch {
	set f [open $probe {WRONLY CREAT EXCL}]
	close $f
	file delete $probe
    } msg opt]} {
	catch {file delete $probe}
	Unmake $made
	return -code error -errorcode [list ZIBEL CLI OUT $path] \
	    "-out $path is not writable: a file cannot be created in it:\
	    [Reason $opt $msg]"
    }
}

# zibel::cli::Unmake --
#	Removes folders that Probe made, deepest first, if still empty.
proc zibel::cli::Unmake {made} {
    foreach d [lreverse $made] {
	catch {file delete $d}
    }
}

# zibel::cli::Wrap --
#	Fills text into lines of at most width characters.
# Arguments: text; indent, the prefix of every line; width.
# Result: the lines joined by newlines.
proc zibel::cli::Wrap {text indent {width 78}} {
    set lines {}
    set line $indent
    foreach w [regexp -all -inline {\S+} $text] {
	if {$line ne $indent && [string length "$line $w"] > $width} {
	    lappend lines $line
	    set line $indent
	}
	if {$line eq $indent} {
	    append line $w
	} else {
	    append line " " $w
	}
    }
    if {$line ne $indent} {
	lappend lines $line
    }
    join $lines \n
}

# zibel::cli::Fill --
#	A help text with its place holders filled in.
proc zibel::cli::Fill {text} {
    variable root
    package require zibel::flow
    package require zibel::hbt
    string map [list %CELLS% [join [zibel::flow spine] {, }] \
	%HBT% [join [zibel::hbt corners] {, }] \
	%CORNERS% [join [zibel::spec corners] {, }] \
	%OUT% [file join $root out]] $text
}

# zibel::cli::Synopsis --
# Result: the usage line of a job.
proc zibel::cli::Synopsis {job} {
    set s "bin/zibel $job"
    foreach name [dict keys [dict get [Job $job] options]] {
	append s " ?$name [dict get [Option $name] arg]?"
    }
    return $s
}

# zibel::cli::Default --
# Result: the default of a job's option as help shows it.
proc zibel::cli::Default {job name} {
    variable root
    set v [dict get [Job $job] options $name]
    if {$name eq "-out"} {
	return [file join $root $v]
    }
    if {$name eq "-corner" && $v eq {}} {
	return "every corner it has built ([join [built $job] {, }])"
    }
    if {$name eq "-cells" && $v eq {}} {
	return "all the cells Zibel builds"
    }
    if {$name in {-ci-seconds -ci-cores} && $v eq {}} {
	return "none (ci_minutes not measured)"
    }
    return $v
}

# zibel::cli::Needs --
#	What a job needs of the environment, as help shows it.
# Result: lines.
proc zibel::cli::Needs {job} {
    set j [Job $job]
    set t {}
    if {[dict get $j kit]} {
	lappend t "the kit [zibel::kit name] under \$PDK_ROOT (PDK unset, empty or\
	    [zibel::kit name]);"
    }
    if {[llength [dict get $j tools]]} {
	lappend t "on PATH: [join [dict get $j tools] {, }] (looked for before it starts);"
    }
    if {[llength [dict get $j drawn]]} {
	lappend t "[join [dict get $j drawn] {, }] for the pictures (looked for when\
	    they are drawn, after the checks are saved);"
    }
    if {![llength $t]} {
	return "Needs: nothing of the kit and no program."
    }
    set s "Needs: [join $t { }]"
    return "[string range $s 0 end-1]."
}

# zibel::cli::help --
#	The help text: the overview, or one job's.
# Arguments: job (optional).
# Result: the text, ending in a newline.
proc zibel::cli::help {{job {}}} {
    if {$job ne {}} {
	set j [Job $job]
	set t "usage: [Synopsis $job]\n\n"
	append t [Wrap [Fill [dict get $j text]] ""]\n\n
	if {[dict size [dict get $j options]]} {
	    append t "Options (each \"-key value\", two words; -key=value is not taken):\n"
	    foreach name [dict keys [dict get $j options]] {
		append t "  $name [dict get [Option $name] arg]\n"
		append t [Wrap [Fill [dict get [Option $name] text]] "      "]\n
		append t [Wrap "Default: [Default $job $name]." "      "]\n
		if {$name eq "-corner"} {
		    append t [Wrap "Built by $job: [join [built $job] {, }]." "      "]\n
		}
	    }
	    append t \n
	}
	append t [Wrap [Needs $job] ""]\n
	append t [Wrap "-help, --help or -h anywhere among the words prints this\
	    and runs nothing." ""]\n
	return $t
    }
    set t "usage: bin/zibel SUBCOMMAND ?-key value ...?\n"
    append t "       bin/zibel help ?SUBCOMMAND?   (also --help, -help, -h)\n"
    append t "       bin/zibel SUBCOMMAND -help    (also --help, -h)\n\n"
    append t [Wrap "Zibel characterises standard cells of the IHP SG13G2 kit\
	([zibel::kit name]) with ngspice, writes Liberty models of them and\
	checks them with OpenSTA and Yosys; it also makes npn13G2 look-up\
	tables and measures two BiCMOS buffers." ""]\n\n
    append t "Subcommands:\n"
    foreach name [jobs] {
	append t [format "  %-7s %s\n" $name [dict get [Job $name] summary]]
	append t "          [Synopsis $name]\n"
    }
    append t [format "  %-7s %s\n" help "this text, or a subcommand's (bin/zibel help JOB)"]
    append t "\nOptions (each \"-key value\", two words; -key=value is not taken;\n"
    append t "an option may be given once):\n"
    dict for {name o} [zibel::jobs options] {
	append t "  $name [dict get $o arg]\n"
	append t [Wrap [Fill [dict get $o text]] "      "]\n
	set uses {}
	foreach job [jobs] {
	    if {[dict exists [Job $job] options $name]} {
		lappend uses $job
	    }
	}
	append t [Wrap "Taken by: [join $uses {, }]." "      "]\n
	# The defaults, grouped by value.
	set defaults {}
	foreach job $uses {
	    dict lappend defaults [Default $job $name] $job
	}
	if {[dict size $defaults] == 1} {
	    append t [Wrap "Default: [lindex [dict keys $defaults] 0]." "      "]\n
	} else {
	    set parts {}
	    dict for {v js} $defaults {
		lappend parts "$v for [join $js {, }]"
	    }
	    append t [Wrap "Default: [join $parts {; }]." "      "]\n
	}
    }
    append t "\nCorners each subcommand has built:\n"
    foreach name [jobs] {
	if {[dict exists [Job $name] options -corner]} {
	    append t [format "  %-7s %s\n" $name [join [built $name] {, }]]
	}
    }
    append t "\nEnvironment:\n"
    append t [Wrap "PDK: unset, empty or [zibel::kit name]; any other value is\
	an error (Zibel sets PDK=[zibel::kit name] for its own runs)." "  "]\n
    set kitJobs {}
    foreach name [jobs] {
	if {[dict get [Job $name] kit]} {
	    lappend kitJobs $name
	}
    }
    append t [Wrap "PDK_ROOT: the folder that holds [zibel::kit name]; read\
	by [join $kitJobs {, }] (PDK and PDK_ROOT are checked before they\
	start)." "  "]\n
    append t [Wrap "PATH: the programs of the subcommand (bin/zibel JOB -help\
	lists them), looked for before it starts." "  "]\n
    append t [Wrap "ZIBEL_DEBUG: set and not empty, an error also prints its\
	Tcl trace." "  "]\n
    append t "\nResults:\n"
    append t [Wrap "Whole or none. A job writes into OUT/.stage-PID and moves\
	the parts it built (OUT/CORNER/..., its hbt/ and bicmos/ apart) into\
	place only when every step passed; each part's job is named in\
	OUT/CORNER/stamp.txt. A job that fails leaves the results in place as\
	they were and its own files (decks, logs, report) in OUT/failed, and\
	says so; a killed job leaves OUT/.stage-PID, which the next job on\
	OUT reports and removes. One job at a time writes OUT (OUT/.lock)." "  "]\n
    append t "\nExit status:\n"
    append t [Wrap "0 help, or every gate passed; 1 a gate failed, or an error\
	(one line on stderr, \"zibel: ...\"); 2 a usage error (an unknown\
	subcommand or option, an option without its value, a stray word, an\
	option given twice); 141 stdout was closed early (a broken pipe, as\
	in bin/zibel unmet | head -1: nothing is printed)." "  "]\n
    return $t
}

# zibel::cli::Main --
#	Runs the command line.
# Arguments: argv.
# Result: the exit status.
proc zibel::cli::Main {argv} {
    variable helpWords
    set cmd [lindex $argv 0]
    if {![llength $argv] || $cmd in $helpWords} {
	set rest [lrange $argv 1 end]
	if {[llength $rest] == 1 && [lindex $rest 0] in $helpWords} {
	    set rest {}
	}
	if {[llength $rest] > 1} {
	    Usage "help takes at most one subcommand, not \"[join $rest { }]\""
	}
	set text [help [lindex $rest 0]]
	puts -nonewline $text
	return 0
    }
    Job $cmd
    set words [lrange $argv 1 end]
    foreach w $words {
	if {$w in [lrange $helpWords 1 end]} {
	    puts -nonewline [help $cmd]
	    return 0
	}
    }
    set opts [validate $cmd [parse $cmd $words]]
    Run $cmd $opts
}

# zibel::cli::Run --
#	Runs a job whose options and environment are checked.
# Arguments: job; opts, from validate.
# Result: the job's exit status.
proc zibel::cli::Run {job opts} {
    if {[llength [dict get [Job $job] builds]]} {
	# Every package, as the jobs expect them loaded.
	package require zibel
    }
    package require zibel::main
    zibel::main $job $opts
}

# zibel::cli::main --
#	The command line, with every error shown as one line on stderr.
# Arguments: argv.
# Result: the exit status (0, 1, 2, or 141 for a broken pipe on stdout).
proc zibel::cli::main {argv} {
    if {[catch {Main $argv} rc opt]} {
	set rc [Fail $rc $opt]
    }
    if {[catch {flush stdout} msg opt]} {
	set rc [Fail $msg $opt]
    }
    return $rc
}

# zibel::cli::Fail --
#	Shows an error: one line "zibel: ..." on stderr, the Tcl trace after
#	it when ZIBEL_DEBUG is set; nothing for a broken pipe on stdout.
# Arguments: msg, opt: the result and options of the catch.
# Result: the exit status.
proc zibel::cli::Fail {msg opt} {
    set code [dict get $opt -errorcode]
    if {[lrange $code 0 1] eq {POSIX EPIPE} && [string match {*"stdout"*} $msg]} {
	# As a tool killed by SIGPIPE: nothing on stderr, status 128 + 13.
	return 141
    }
    set debug [expr {[info exists ::env(ZIBEL_DEBUG)] && $::env(ZIBEL_DEBUG) ne {}}]
    set status 1
    if {[lrange $code 0 2] eq {ZIBEL CLI USAGE}} {
	set line "zibel: [oneline $msg]"
	set status 2
    } elseif {[lindex $code 0] in {ZIBEL POSIX}} {
	set line "zibel: [oneline $msg]"
    } elseif {$debug} {
	set line "zibel: internal error: [oneline $msg] (the Tcl trace follows: ZIBEL_DEBUG is set)"
    } else {
	set line "zibel: internal error: [oneline $msg] (set ZIBEL_DEBUG=1 to print the Tcl trace)"
    }
    catch {
	puts stderr $line
	if {$debug} {
	    puts stderr [dict get $opt -errorinfo]
	}
    }
    return $status
}

package provide zibel::cli 0.1
