# sim.tcl --
#
#	The sign-off's own ngspice decks and runner, apart from the
#	characterisation's (lib/zibel/sim/deck.tcl, lib/zibel/sim/run.tcl):
#	deck templates under templates/check/ with placeholders <<NAME>> and
#	lines "<<include NAME>>" that take in a shared block of
#	templates/check/fragments/; the one stimulus of every deck (edge,
#	levels: the ramp and the threshold voltages, as the placeholders
#	<<VDD>> <<VLO>> <<VHI>> <<VTHIN>> <<VTHOUT>> <<RAMP>>); and a
#	thin runner that hands the decks to xargs -P, one folder per deck
#	with the kit's .spiceinit beside it, one thread per ngspice run (the
#	decks say "set num_threads=1"), no time limit.  A deck prints each
#	result as a line "REF key value" from its .control part.  Within one
#	process, a deck whose text was run before is not run again: its
#	results are taken from memory (ngspice is deterministic on one
#	machine), which makes a second judgement of the same files cheap.
#
#	Data representation: a job is a dict name deck expect (the keys the
#	deck must print); the result of a batch is a dict name -> dict key
#	-> number.

package require zibel::ref

namespace eval zibel::sim {
    namespace export render levels edge run number rundir ended slurp worst
    namespace ensemble create

    variable dir [file join [zibel::ref repo] templates check]
    # Deck text -> results of decks run in this process.
    variable memo [dict create]
}

# zibel::sim::render --
#	Fills a sign-off deck template: first each line "<<include NAME>>"
#	is replaced by the text of the template NAME under templates/check/
#	(e.g. fragments/x.sp.tmpl; included templates may include others,
#	at most four deep), then the placeholders <<NAME>> get their values.
# Arguments: name, the template (templates/check/NAME.sp.tmpl); values,
#	dict NAME -> text.
# Result: the deck text.
# Errors: ZIBEL CHECK DECK naming the template for a template or
#	fragment that cannot be read, inclusion deeper than four, a
#	placeholder left without a value or a value without a placeholder.
proc zibel::sim::render {name values} {
    variable dir
    set path [file join $dir $name.sp.tmpl]
    set text [Expand $path $path 0]
    set map {}
    dict for {k v} $values {
	if {[string first <<$k>> $text] < 0} {
	    return -code error -errorcode [list ZIBEL CHECK DECK $path] \
		"sign-off deck template $path has no placeholder <<$k>>"
	}
	lappend map <<$k>> $v
    }
    set text [string map $map $text]
    if {[regexp {<<[A-Z0-9_]+>>} $text left]} {
	return -code error -errorcode [list ZIBEL CHECK DECK $path] \
	    "sign-off deck template $path: $left has no value"
    }
    return $text
}

# zibel::sim::Expand --
#	The text of a template file with its include lines replaced by the
#	text of the templates they name (recursively).
# Arguments: top, the deck template being rendered (for messages); path,
#	the file to read; depth, how many inclusions led to it.
# Result: text.
# Errors: ZIBEL CHECK DECK naming top and the file that cannot be read,
#	or the inclusion that goes deeper than four.
proc zibel::sim::Expand {top path depth} {
    variable dir
    if {[catch {open $path r} f]} {
	if {$depth == 0} {
	    return -code error -errorcode [list ZIBEL CHECK DECK $top] \
		"sign-off deck template $top cannot be read"
	}
	return -code error -errorcode [list ZIBEL CHECK DECK $top $path] \
	    "sign-off deck template $top: included template $path cannot be read"
    }
    set text [read $f]
    close $f
    if {[string first <<include $text] < 0} {
	return $text
    }
    set out {}
    foreach line [split $text \n] {
	if {![regexp {^\s*<<include\s+(\S+)>>\s*$} $line -> inc]} {
	    lappend out $line
	    continue
	}
	if {$depth >= 4} {
	    return -code error -errorcode [list ZIBEL CHECK DECK $top $path] \
		"sign-off deck template $top: $path includes $inc deeper than\
		four inclusions"
	}
	set part [Expand $top [file join $dir $inc] [expr {$depth + 1}]]
	if {[string index $part end] eq "\n"} {
	    set part [string range $part 0 end-1]
	}
	lappend out $part
    }
    join $out \n
}

# zibel::sim::levels --
#	The voltages of a sign-off deck's input and output thresholds: the
#	one place where the sign-off turns the kit header's fractions into
#	volts.
# Arguments: vdd, the supply (V); th, dict in out lo hi (fractions of
#	the supply, as zibel::ref thresholds gives them).
# Result: dict VDD VLO VHI VTHIN VTHOUT (V), named as the decks'
#	placeholders.
proc zibel::sim::levels {vdd th} {
    dict create VDD $vdd VLO [expr {$vdd * [dict get $th lo]}] \
	VHI [expr {$vdd * [dict get $th hi]}] \
	VTHIN [expr {$vdd * [dict get $th in]}] \
	VTHOUT [expr {$vdd * [dict get $th out]}]
}

# zibel::sim::edge --
#	The stimulus of a sign-off deck: the threshold voltages and the time
#	of a linear input ramp from rail to rail whose time between the
#	slew thresholds is slew.
# Arguments: vdd (V); th, dict in out lo hi (fractions of the supply);
#	slew, the time between the slew thresholds (ns).
# Result: dict VDD VLO VHI VTHIN VTHOUT (V) and RAMP (ns, slew / (hi -
#	lo), unformatted).
proc zibel::sim::edge {vdd th slew} {
    set out [levels $vdd $th]
    dict set out RAMP [expr {$slew / ([dict get $th hi] - [dict get $th lo])}]
    return $out
}

# zibel::sim::Cores --
# Result: the number of cores this process may use (nproc: taskset and
#	cgroup limits count).
proc zibel::sim::Cores {} {
    if {[catch {exec nproc} n] || ![string is integer -strict $n] || $n < 1} {
	return 1
    }
    return $n
}

# zibel::sim::run --
#	Runs sign-off decks, at most as many at once as there are cores.
# Arguments: jobs, each a dict name deck expect, and optionally reject
#	{pattern ?exempt?}: a line of the run's output (either stream) that
#	matches pattern and not exempt fails the deck; dir, the folder for
#	their run folders; label, shown in the progress lines (on stderr).
# Result: dict name -> dict key -> number.
# Errors: ZIBEL TOOL ngspice when ngspice is missing; ZIBEL CHECK RUN
#	naming the deck of the first job whose ngspice failed, whose output
#	has a rejected line, or that did not print a key it was to print as
#	a finite number.
proc zibel::sim::run {jobs dir label} {
    variable memo
    if {[auto_execok ngspice] eq {} || [auto_execok xargs] eq {}} {
	return -code error -errorcode {ZIBEL TOOL ngspice} \
	    "ngspice (or xargs) is not on PATH: the sign-off cannot run its decks"
    }
    set spiceinit [zibel::ref kitfile spiceinit]
    file mkdir $dir
    set dir [file normalize $dir]
    set todo {}
    set names {}
    foreach job $jobs {
	set name [dict get $job name]
	if {$name in $names} {
	    return -code error -errorcode [list ZIBEL CHECK RUN $name] \
		"two sign-off decks are named $name"
	}
	lappend names $name
	if {![dict exists $memo [dict get $job deck]]} {
	    set jdir [file join $dir $name]
	    file delete -force $jdir
	    file mkdir $jdir
	    file copy $spiceinit [file join $jdir .spiceinit]
	    set f [open [file join $jdir deck.sp] w]
	    puts -nonewline $f [dict get $job deck]
	    close $f
	    set f [open [file join $jdir run.sh] w]
	    puts $f "cd \"\$(dirname \"\$0\")\" || exit 1"
	    # Standard error to a file of its own: merged, ngspice's
	    # unbuffered notes can land inside a buffered REF line.
	    puts $f "PDK=ihp-sg13g2 ngspice -b deck.sp > deck.log 2> deck.err"
	    puts $f "echo \$? > status"
	    puts $f "echo \"\[sign-off\] $label $name\" >&2"
	    close $f
	    lappend todo [file join $jdir run.sh]
	}
    }
    if {[llength $todo]} {
	set list [file join $dir jobs-[pid].txt]
	set f [open $list w]
	puts $f [join $todo \n]
	close $f
	if {[catch {exec xargs -P [Cores] -n 1 sh < $list 2>@ stderr} err]} {
	    return -code error -errorcode [list ZIBEL CHECK RUN $dir] \
		"the sign-off's runs in $dir did not all start: $err"
	}
    }
    set out {}
    foreach job $jobs {
	set name [dict get $job name]
	if {[dict exists $memo [dict get $job deck]]} {
	    set res [dict get $memo [dict get $job deck]]
	    set mine {}
	    foreach k [dict get $job expect] {
		if {![dict exists $res $k]} {
		    return -code error -errorcode [list ZIBEL CHECK RUN $name $k] \
			"sign-off deck $name: $k was not measured (the deck ran before in this process)"
		}
		dict set mine $k [dict get $res $k]
	    }
	    dict set out $name $mine
	    continue
	}
	set jdir [file join $dir $name]
	set deck [file join $jdir deck.sp]
	set status [slurp [file join $jdir status]]
	set log [slurp [file join $jdir deck.log]]
	set err [slurp [file join $jdir deck.err]]
	if {[string trim $status] ne "0"} {
	    set tail [join [lrange [split [string trim $err$log] \n] end-4 end] "\n    "]
	    return -code error -errorcode [list ZIBEL CHECK RUN $deck] \
		"sign-off deck $deck: ngspice ended with status \"[string trim $status]\":\n    $tail"
	}
	if {[dict exists $job reject]
	    && [set bad [Rejected $err\n$log [dict get $job reject]]] ne {}} {
	    return -code error -errorcode [list ZIBEL CHECK RUN $deck] \
		"sign-off deck $deck: its log says \"$bad\" (see [file join $jdir deck.err] and deck.log)"
	}
	set got {}
	foreach line [split $log \n] {
	    if {[regexp {^REF (\S+) (\S+)\s*$} $line -> k v]} {
		dict set got $k $v
	    }
	}
	set res {}
	set mine {}
	dict for {k v} $got {
	    if {[number $v]} {
		dict set res $k [expr {double($v)}]
	    }
	}
	foreach k [dict get $job expect] {
	    if {![dict exists $got $k]} {
		return -code error -errorcode [list ZIBEL CHECK RUN $deck $k] \
		    "sign-off deck $deck: $k was not measured (see [file join $jdir deck.log])"
	    }
	    set v [dict get $got $k]
	    if {![number $v]} {
		return -code error -errorcode [list ZIBEL CHECK RUN $deck $k] \
		    "sign-off deck $deck: $k is \"$v\", not a number"
	    }
	    dict set mine $k [expr {double($v)}]
	}
	dict set memo [dict get $job deck] $res
	dict set out $name $mine
    }
    return $out
}

# zibel::sim::Rejected --
#	The first line of a run's output that tells of a failed or doubtful
#	analysis.
# Arguments: text, both streams of the run; reject, {pattern ?exempt?}:
#	a line that matches pattern and not exempt.
# Result: the line, trimmed, or empty when there is none.
proc zibel::sim::Rejected {text reject} {
    lassign $reject pattern exempt
    foreach line [split $text \n] {
	if {$exempt ne {} && [regexp -- $exempt $line]} {
	    continue
	}
	if {[regexp -- $pattern $line]} {
	    return [string trim $line]
	}
    }
    return {}
}

# zibel::sim::slurp --
#	A file's text, for the sign-off's readers of tool logs.
# Arguments: file.
# Result: its text, empty when it cannot be read.
proc zibel::sim::slurp {file} {
    if {[catch {open $file r} f]} {
	return {}
    }
    set t [read $f]
    close $f
    return $t
}

# zibel::sim::number --
#	Whether a string is a finite number as ngspice and OpenSTA print one
#	(not nan, not inf).
# Arguments: v.
# Result: 1 or 0.
proc zibel::sim::number {v} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $v]} {
	return 0
    }
    # Written as a number, but too large to be one (1e999).
    set x [expr {double($v)}]
    expr {abs($x) <= 1.7976931348623157e308}
}

# zibel::sim::rundir --
#	The run folder of one tool command of the sign-off.
# Arguments: dir, a folder, or empty for a fresh one under /tmp named
#	with prefix.
# Result: the folder's normalized path (made if needed).
proc zibel::sim::rundir {dir prefix} {
    if {$dir eq {}} {
	close [file tempfile dir [file join /tmp $prefix]]
	file delete $dir
    }
    file mkdir $dir
    file normalize $dir
}

# zibel::sim::ended --
#	How a program run by exec ended, from the options dict of the catch
#	around it, in words for an error message.
# Arguments: opt, the options of catch; err, its message.
# Result: e.g. "exited with status 1", "was killed by SIGSEGV".
proc zibel::sim::ended {opt err} {
    set code [dict get $opt -errorcode]
    switch -- [lindex $code 0] {
	CHILDSTATUS {
	    return "exited with status [lindex $code 2]"
	}
	CHILDKILLED {
	    return "was killed by [lindex $code 2]"
	}
	default {
	    return "could not run: $err"
	}
    }
}

# zibel::sim::worst --
#	The greatest of a list and its index (the first when tied): the worst
#	of the scores that the sign-off's checks judge.
# Arguments: xs, numbers.
# Result: {value index}.
# Errors: ZIBEL CHECK EMPTY for an empty list, never a zero.
proc zibel::sim::worst {xs} {
    if {![llength $xs]} {
	return -code error -errorcode {ZIBEL CHECK EMPTY} "no values"
    }
    set w [lindex $xs 0]
    set at 0
    set i 0
    foreach x $xs {
	if {$x > $w} {
	    set w $x
	    set at $i
	}
	incr i
    }
    list $w $at
}

package provide zibel::sim 0.1
