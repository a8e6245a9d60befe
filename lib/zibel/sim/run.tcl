# run.tcl --
#
#	A thin runner for ngspice batch runs.  Workers are counted (default:
#	the number of cores); each worker has a run folder of its own with the
#	kit's .spiceinit copied beside its decks; each ngspice run has one
#	thread (the decks say "set num_threads=1").  No run is bounded by
#	seconds: a run ends when ngspice ends.  A run that exits non-zero, or
#	whose output lacks a value it was to print, is an error that names the
#	deck; no value is ever filled in.
#
#	Data representation: a job is a dict
#	    name    a name unique in the batch (also the deck's file name)
#	    deck    the deck text
#	    expect  the result keys the deck must print; a key "NAME_*" asks
#	            for a vector: lines NAME_0, NAME_1, ... with no index
#	            missing, returned as one list under NAME
#	    reject  (optional) a list of {regexp reason ?recover?}: a run
#	            whose output has a line that matches fails with the
#	            reason (for ngspice messages after which the results are
#	            not to be trusted although it exits 0), unless a later
#	            line matches recover (e.g. a singular matrix that gmin
#	            stepping went on to solve)
#	and the result of a batch is a dict name -> dict key -> number (or
#	list of numbers for a vector).
#	A deck prints a result as a line "ZIBEL key value" (from .control) or
#	as ngspice's own ".measure" line "key = value".

package require zibel::file
package require zibel::kit

namespace eval zibel::run {
    namespace export batch cores parse number
    namespace ensemble create

    variable state
}

# zibel::run::cores --
# Result: the number of cores of this machine.
proc zibel::run::cores {} {
    if {![catch {exec nproc} n] && [string is integer -strict $n] && $n > 0} {
	return $n
    }
    return 1
}

# zibel::run::parse --
#	Reads the result lines of one ngspice run.
# Arguments: deck, the deck's path (for messages); text, what ngspice
#	printed; expect, the keys that must be there.
# Result: dict key -> number.
# Errors: ZIBEL MEASURE naming the deck when a key is missing or its
#	value is not a number.
proc zibel::run::parse {deck text expect} {
    # ngspice prints .measure names in lower case.
    set lower {}
    foreach k $expect {
	dict set lower [string tolower $k] $k
    }
    set res {}
    foreach line [split $text \n] {
	if {[regexp {^ZIBEL\s+(\S+)\s*(.*)$} $line -> k v]} {
	    dict set res $k [string trim $v]
	} elseif {[regexp {^(\w+)\s+=\s+(\S+)} $line -> k v]} {
	    if {[dict exists $lower [string tolower $k]]} {
		dict set res [dict get $lower [string tolower $k]] $v
	    }
	}
    }
    set out {}
    foreach k $expect {
	if {[string range $k end-1 end] eq "_*"} {
	    dict set out [string range $k 0 end-2] [Vector $deck $res [string range $k 0 end-2]]
	    continue
	}
	if {![dict exists $res $k]} {
	    return -code error -errorcode [list ZIBEL MEASURE $deck $k] \
		"deck $deck: measurement $k failed (not printed)"
	}
	set v [dict get $res $k]
	if {![number $v]} {
	    return -code error -errorcode [list ZIBEL MEASURE $deck $k] \
		"deck $deck: measurement $k failed (value \"$v\")"
	}
	dict set out $k [expr {double($v)}]
    }
    return $out
}

# zibel::run::Vector --
#	The values of a vector printed as NAME_0, NAME_1, ...
# Arguments: deck (for messages); res, dict key -> text; name.
# Result: list of numbers in index order.
# Errors: ZIBEL MEASURE naming the deck when there is none, an index is
#	missing or a value is not a number.
proc zibel::run::Vector {deck res name} {
    set vals {}
    dict for {k v} $res {
	if {[regexp {^(.*)_(\d+)$} $k -> nm i] && $nm eq $name} {
	    dict set vals [scan $i %d] $v
	}
    }
    if {[dict size $vals] == 0} {
	return -code error -errorcode [list ZIBEL MEASURE $deck $name] \
	    "deck $deck: vector $name failed (not printed)"
    }
    set out {}
    for {set i 0} {$i < [dict size $vals]} {incr i} {
	if {![dict exists $vals $i]} {
	    return -code error -errorcode [list ZIBEL MEASURE $deck $name] \
		"deck $deck: vector $name lacks point $i"
	}
	set v [dict get $vals $i]
	if {![number $v]} {
	    return -code error -errorcode [list ZIBEL MEASURE $deck $name] \
		"deck $deck: vector $name point $i failed (value \"$v\")"
	}
	lappend out [expr {double($v)}]
    }
    return $out
}

# zibel::run::Rejected --
#	The first line of a run's output that a reject pattern matches.
# Arguments: text, the output; reject, a list of {regexp reason
#	?recover?}.  A line of a pattern with a recover pattern is pending
#	until a later line matches its recover pattern, which forgives it; a
#	line of a pattern without one fails the run at once, pending or not.
# Result: {line reason}, or empty when no line matches.
proc zibel::run::Rejected {text reject} {
    set hit {}
    foreach line [split $text \n] {
	if {[llength $hit] && [regexp -- [lindex $hit 2] $line]} {
	    set hit {}
	    continue
	}
	foreach r $reject {
	    lassign $r re why recover
	    if {[regexp -- $re $line]} {
		if {$recover eq {}} {
		    return [list [string trim $line] $why]
		}
		if {![llength $hit]} {
		    set hit [list [string trim $line] $why $recover]
		}
		break
	    }
	}
    }
    if {[llength $hit]} {
	return [lrange $hit 0 1]
    }
    return {}
}

# zibel::run::batch --
#	Runs jobs on counted workers and collects their results.
# Arguments: jobs, a list of job dicts; args, options
#	-dir D        the folder that holds the workers' run folders
#	-workers N    how many run at once (default: cores)
#	-label TEXT   shown in progress lines
#	-progress 0/1 print "[k/n] label" lines on stderr (default 1)
# Result: dict job name -> result dict.
# Errors: ZIBEL RUN naming the deck of the first job that failed; the
#	remaining runs are let finish first.
proc zibel::run::batch {jobs args} {
    variable state
    set opts [dict create -dir {} -workers [cores] -label ngspice -progress 1]
    if {[llength $args] % 2} {
	return -code error -errorcode {ZIBEL USAGE} \
	    "odd option list: known options are [join [dict keys $opts] {, }]"
    }
    foreach {k v} $args {
	if {![dict exists $opts $k]} {
	    return -code error -errorcode {ZIBEL USAGE} \
		"unknown option $k: known options are [join [dict keys $opts] {, }]"
	}
	dict set opts $k $v
    }
    set dir [dict get $opts -dir]
    if {$dir eq {}} {
	return -code error -errorcode {ZIBEL USAGE} "zibel::run::batch needs -dir"
    }
    if {[auto_execok ngspice] eq {}} {
	return -code error -errorcode {ZIBEL TOOL ngspice} \
	    "ngspice is not on PATH"
    }
    set spiceinit [zibel::kit path spiceinit]
    set nw [dict get $opts -workers]
    if {![string is integer -strict $nw] || $nw < 1} {
	return -code error -errorcode {ZIBEL USAGE} "-workers must be a count of 1 or more"
    }
    set names {}
    foreach job $jobs {
	set n [dict get $job name]
	if {$n in $names} {
	    return -code error -errorcode [list ZIBEL RUN $n] "two jobs are named $n"
	}
	lappend names $n
    }
    set nw [expr {min($nw, max(1, [llength $jobs]))}]
    for {set w 1} {$w <= $nw} {incr w} {
	set wdir [file join $dir w$w]
	file mkdir $wdir
	file copy -force $spiceinit [file join $wdir .spiceinit]
    }
    set id [incr state(batches)]
    set state($id,queue) $jobs
    set state($id,total) [llength $jobs]
    set state($id,done) 0
    set state($id,running) 0
    set state($id,results) {}
    set state($id,errors) {}
    set state($id,opts) $opts
    set state($id,free) {}
    for {set w 1} {$w <= $nw} {incr w} {
	lappend state($id,free) $w
    }
    Fill $id
    while {$state($id,running) > 0} {
	vwait zibel::run::state($id,running)
    }
    set results $state($id,results)
    set errors $state($id,errors)
    array unset state $id,*
    if {[llength $errors]} {
	lassign [lindex $errors 0] code msg
	if {[llength $errors] > 1} {
	    append msg " (and [expr {[llength $errors] - 1}] more failed runs)"
	}
	return -code error -errorcode $code $msg
    }
    return $results
}

# zibel::run::Fill --
#	Starts queued jobs on free workers.
# Arguments: id, the batch.
proc zibel::run::Fill {id} {
    variable state
    set opts $state($id,opts)
    while {[llength $state($id,queue)] && [llength $state($id,free)]} {
	set job [lindex $state($id,queue) 0]
	set state($id,queue) [lrange $state($id,queue) 1 end]
	set w [lindex $state($id,free) 0]
	set state($id,free) [lrange $state($id,free) 1 end]
	set wdir [file join [dict get $opts -dir] w$w]
	set deck [file join $wdir [dict get $job name].sp]
	zibel::file write $deck [dict get $job deck]
	set envs {}
	dict for {k v} [zibel::kit env] {
	    lappend envs $k=$v
	}
	# Standard error goes to a file of its own: merged into one pipe,
	# ngspice's unbuffered notes land inside its buffered result lines.
	set cmd [list | env -C $wdir {*}$envs ngspice -b [file tail $deck] \
		     2> [file rootname $deck].err]
	if {[catch {open $cmd r} chan]} {
	    lappend state($id,errors) [list [list ZIBEL RUN $deck] \
		"deck $deck: ngspice could not be started: $chan"]
	    lappend state($id,free) $w
	    continue
	}
	fconfigure $chan -blocking 0
	set state($id,out,$chan) {}
	incr state($id,running)
	fileevent $chan readable [list zibel::run::Read $id $chan $job $w $deck]
    }
}

# zibel::run::Read --
#	Collects a run's output; at its end parses its results.
proc zibel::run::Read {id chan job w deck} {
    variable state
    append state($id,out,$chan) [read $chan]
    if {![eof $chan]} {
	return
    }
    fconfigure $chan -blocking 1
    set status 0
    if {[catch {close $chan} err opt]} {
	set code [dict get $opt -errorcode]
	if {[lindex $code 0] eq "CHILDSTATUS"} {
	    set status [lindex $code 2]
	} elseif {[lindex $code 0] ne "NONE"} {
	    set status -1
	}
    }
    set text $state($id,out,$chan)
    unset state($id,out,$chan)
    set err {}
    set efile [file rootname $deck].err
    if {[file exists $efile]} {
	set f [open $efile r]
	set err [read $f]
	close $f
	file delete $efile
    }
    set log [zibel::file write [file rootname $deck].log $err$text]
    # Messages are judged on both streams; results are read from standard
    # output alone.
    set all $err$text
    set name [dict get $job name]
    if {$status != 0} {
	set tail [join [lrange [split [string trim $all] \n] end-5 end] "\n    "]
	lappend state($id,errors) [list [list ZIBEL RUN $deck] \
	    "deck $deck: ngspice failed (exit $status); log $log:\n    $tail"]
    } elseif {[dict exists $job reject]
	      && [llength [set bad [Rejected $all [dict get $job reject]]]]} {
	lassign $bad line why
	lappend state($id,errors) [list [list ZIBEL RUN $deck] \
	    "deck $deck: failed run, $why: ngspice printed \"$line\"; log $log"]
    } elseif {[catch {parse $deck $text [dict get $job expect]} res opt]} {
	lappend state($id,errors) [list [dict get $opt -errorcode] "$res; log $log"]
    } else {
	dict set state($id,results) $name $res
    }
    incr state($id,done)
    set opts $state($id,opts)
    if {[dict get $opts -progress]} {
	puts stderr "\[$state($id,done)/$state($id,total)\] [dict get $opts -label] $name"
    }
    lappend state($id,free) $w
    Fill $id
    incr state($id,running) -1
}

# zibel::run::number --
#	Whether a string is a finite number as ngspice prints one (not nan,
#	not inf).
# Arguments: v.
# Result: 1 or 0.
proc zibel::run::number {v} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v]} {
	return 0
    }
    # Written as a number, but too large to be one (1e999).
    expr {abs(double($v)) <= 1.7976931348623157e308}
}

package provide zibel::run 0.1
