# sta.tcl --
#
#	OpenSTA as a reader and a timer of the Liberty files Zibel writes
#	(Zibel specification, sections 4.2, 4.3 and 4.6): package zibel::sta.
#	Each command runs `sta -no_init -exit` on a script of the folder sta/
#	(read.tcl, dcalc.tcl, path.tcl, power.tcl) in a run folder of its
#	own, passes its inputs in environment variables and small files of
#	that folder, and reads the log, sta.log, whole.  A run that exits
#	non-zero or is killed, or a log that lacks a value the script was to
#	print, is an error naming the log; no value is ever filled in.  This
#	file runs OpenSTA and reads what every log has (the banner, warnings,
#	numbers); the commands lie with what they serve:
#	    readcheck  readers/staread.tcl   a written file read
#	    lookup     cells/stalookup.tcl   one arc's tables at points
#	    path       path/stapath.tcl      the timed path
#	    power      rules/stapower.tcl    the leakage of a netlist
#	Values are read as report_dcalc, report_checks and report_power
#	print them with -digits 6.

package require zibel::ref
package require zibel::sim

namespace eval zibel::sta {
    namespace export readcheck lookup path power
    namespace ensemble create

    # OpenSTA's banner, line by line in order: a pattern for its first
    # line, the exact text for the others (one ends with a space).
    # Blank lines are known-good anywhere.
    variable bannerPattern {^OpenSTA \d+\.\d+\.\d+ \S+ Copyright \(c\) \d{4}, Parallax Software, Inc\.$}
    variable bannerLines [list \
	"License GPLv3: GNU GPL version 3 <http://gnu.org/licenses/gpl.html>" \
	"This is free software, and you are free to change and redistribute it" \
	"under certain conditions; type `show_copying' for details. " \
	"This program comes with ABSOLUTELY NO WARRANTY; for details type `show_warranty'."]
}

# zibel::sta::Script --
# Result: the path of a script of sta/.
proc zibel::sta::Script {name} {
    file join [zibel::ref repo] sta $name
}

# zibel::sta::Run --
#	Runs OpenSTA on a script in a run folder.
# Arguments: script, its path; dir, the run folder; vars, a dict of
#	environment variables for the script; what, the file named in the
#	error code.
# Result: the text of the log (dir/sta.log).
# Errors: ZIBEL TOOL sta when sta is not on PATH; ZIBEL STA what when
#	sta cannot start, exits non-zero or is killed.
proc zibel::sta::Run {script dir vars what} {
    if {[auto_execok sta] eq {}} {
	return -code error -errorcode {ZIBEL TOOL sta} "sta (OpenSTA) is not on PATH"
    }
    set log [file join $dir sta.log]
    set cmd [list env -C $dir]
    dict for {k v} $vars {
	lappend cmd $k=$v
    }
    lappend cmd sta -no_init -exit $script
    set f [open [file join $dir command.txt] w]
    puts $f $cmd
    close $f
    if {[catch {exec {*}$cmd >& $log} err opt]} {
	set how [zibel::sim ended $opt $err]
	set for [expr {$what eq $log ? {} : " for $what"}]
	set first [lsearch -inline -regexp [split [zibel::sim slurp $log] \n] {^\s*Error}]
	return -code error -errorcode [list ZIBEL STA $what] \
	    "OpenSTA on $script$for $how (log $log): $first"
    }
    zibel::sim slurp $log
}

# zibel::sta::Banner --
#	Takes OpenSTA's banner off the front of a log.
# Arguments: lines, the log's lines; log, its path for messages.
# Result: the lines after the banner.
# Errors: ZIBEL STA log when the log does not start with the banner.
proc zibel::sta::Banner {lines log} {
    variable bannerPattern
    variable bannerLines
    set i 0
    set n [llength $lines]
    while {$i < $n && [string trim [lindex $lines $i]] eq {}} {
	incr i
    }
    if {![regexp $bannerPattern [lindex $lines $i]]} {
	return -code error -errorcode [list ZIBEL STA $log] \
	    "OpenSTA log $log does not start with OpenSTA's banner"
    }
    incr i
    foreach want $bannerLines {
	while {$i < $n && [lindex $lines $i] eq {}} {
	    incr i
	}
	if {[lindex $lines $i] ne $want} {
	    return -code error -errorcode [list ZIBEL STA $log] \
		"OpenSTA log $log, line [expr {$i + 1}]: expected the banner line \"$want\""
	}
	incr i
    }
    lrange $lines $i end
}

# zibel::sta::Complaints --
#	Lines of a log that OpenSTA printed as warnings or errors.
# Result: list of lines.
proc zibel::sta::Complaints {lines} {
    lsearch -all -inline -regexp $lines {^\s*(Warning|Error)\M}
}

# zibel::sta::Number --
#	Checks a printed value.
# Arguments: v, the text; log; what, for the message.
# Result: the value as a double.
proc zibel::sta::Number {v log what} {
    if {![zibel::sim number $v]} {
	return -code error -level 2 -errorcode [list ZIBEL STA $log] \
	    "OpenSTA log $log: $what is \"$v\", not a number"
    }
    expr {double($v)}
}

# zibel::sta::Echo --
#	Checks that an index value that report_dcalc echoes is the point's
#	(to the 6 digits printed).
proc zibel::sta::Echo {v want log k what} {
    set v [Number $v $log "$what of point $k"]
    if {abs($v - $want) > 5.1e-7 + 1e-9 * abs($want)} {
	return -code error -level 2 -errorcode [list ZIBEL STA $log] \
	    "OpenSTA log $log, point $k: $what is $v, the point's is $want"
    }
}

package provide zibel::sta 0.1
