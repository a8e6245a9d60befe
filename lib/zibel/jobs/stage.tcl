# stage.tcl --
#
#	Whole results or none.  A job writes every file of a run into a
#	stage, a folder of its own beside the results (OUT/.stage-PID), laid
#	out as OUT is; only when the whole job has passed are the parts it
#	built moved into place, one corner folder at a time, by renaming.  A
#	job that fails leaves the results as they were and its stage as
#	OUT/failed (the decks and logs that its error names); a job that is
#	killed leaves its stage behind, which the next job on the same
#	folder finds, reports and removes.  Two jobs never write one folder at
#	once: a lock file OUT/.lock holds the process id of the job that
#	writes.
#
#	Data representation: the results of a corner, OUT/CORNER, are made of
#	parts, each written by one job:
#	    hbt     hbt/ and runs/signoff_hbt (bin/zibel hbt)
#	    bicmos  bicmos/ and runs/signoff_bicmos (bin/zibel bicmos)
#	    bench   bench.md and runs/bench_brute (bin/zibel bench)
#	    cells   everything else (bin/zibel cells, char, check)
#	    OUT/CORNER/stamp.txt holds one line per part: a Tcl dict part
#	    tool revision date command (zibel::stamp), of the job that made
#	    the part now in place.
#	A stage is a dict out dir builds (list of {corner part}).

package require zibel::stamp
package require zibel::file

namespace eval zibel::stage {
    namespace export begin dir commit fail parts partof stamps leftovers
    namespace ensemble create

    # The parts other than cells, by the paths they own in a corner
    # folder.
    variable partPaths {
	hbt    {hbt runs/signoff_hbt}
	bicmos {bicmos runs/signoff_bicmos}
	bench  {bench.md runs/bench_brute}
	predictor {predictor runs/predictor}
	supply {supply runs/supply}
    }
}

# zibel::stage::parts --
# Result: the names of the parts of a corner's results.
proc zibel::stage::parts {} {
    variable partPaths
    list cells {*}[dict keys $partPaths]
}

# zibel::stage::partof --
#	The part that a path of a corner folder belongs to.
# Arguments: rel, a path relative to the corner folder ("runs/x/y").
# Result: a part name.
proc zibel::stage::partof {rel} {
    variable partPaths
    set parts [file split $rel]
    dict for {part paths} $partPaths {
	foreach p $paths {
	    set ps [file split $p]
	    if {[lrange $parts 0 [expr {[llength $ps] - 1}]] eq $ps} {
		return $part
	    }
	}
    }
    return cells
}

# zibel::stage::Members --
#	The paths of a corner folder that belong to a part: the top items
#	of the part, relative to the folder (a path that holds items of
#	other parts, such as runs/, is split into its items).
# Arguments: dir, the corner folder; part.
# Result: list of relative paths that exist.
proc zibel::stage::Members {dir part {rel {}}} {
    variable partPaths
    set res {}
    set here [file join $dir {*}$rel]
    foreach p [lsort [glob -nocomplain -tails -directory $here * .*]] {
	if {$p in {. ..} || ($rel eq {} && $p eq "stamp.txt")} {
	    continue
	}
	set r [file join {*}$rel $p]
	# A folder that holds paths of several parts is split.
	set mixed 0
	dict for {q paths} $partPaths {
	    foreach x $paths {
		if {[string match $r/* $x]} {
		    set mixed 1
		}
	    }
	}
	if {$mixed && [file isdirectory [file join $dir $r]]} {
	    lappend res {*}[Members $dir $part [file split $r]]
	} elseif {[partof $r] eq $part} {
	    lappend res $r
	}
    }
    return $res
}

# zibel::stage::Alive --
#	Whether a process id names a process that runs.
proc zibel::stage::Alive {pid} {
    expr {[string is integer -strict $pid] && [file isdirectory /proc/$pid]}
}

# zibel::stage::leftovers --
#	Stages of jobs that did not end (killed or interrupted), found in an
#	output folder and removed; their files were never used.
# Arguments: out.
# Result: list of messages, one per stage removed.
proc zibel::stage::leftovers {out} {
    set msgs {}
    foreach d [glob -nocomplain -types d -directory $out .stage-*] {
	set pid [string range [file tail $d] 7 end]
	if {[Alive $pid]} {
	    continue
	}
	file delete -force $d
	lappend msgs "$d was left by a Zibel job that did not end (process $pid\
	    is gone); its files were never moved into place and are removed now"
    }
    return $msgs
}

# zibel::stage::begin --
#	Opens a stage for a job on an output folder.
# Arguments: out, the output folder (made when missing); builds, the
#	{corner part} pairs that the job writes; seeds, {corner part} pairs
#	of results in place that the job reads (copied into the stage).
# Result: a stage.
# Errors: ZIBEL STAGE naming the folder when another job holds its lock
#	or it cannot be written.
proc zibel::stage::begin {out builds {seeds {}}} {
    set out [file normalize $out]
    if {[catch {file mkdir $out} err]} {
	return -code error -errorcode [list ZIBEL STAGE $out] \
	    "cannot make the output folder $out: $err"
    }
    set lock [file join $out .lock]
    if {[file exists $lock]} {
	set pid {}
	catch {
	    set f [open $lock r]
	    set pid [string trim [read $f]]
	    close $f
	}
	if {[Alive $pid] && $pid != [pid]} {
	    return -code error -errorcode [list ZIBEL STAGE $out LOCKED] \
		"another Zibel job (process $pid) is writing $out: wait for it to end\
		or give another -out"
	}
	file delete -force $lock
    }
    if {[catch {
	set f [open $lock {WRONLY CREAT EXCL}]
	puts $f [pid]
	close $f
    } err]} {
	return -code error -errorcode [list ZIBEL STAGE $out] \
	    "cannot write the lock file $lock: $err"
    }
    foreach m [leftovers $out] {
	puts stderr "zibel: $m"
    }
    set dir [file join $out .stage-[pid]]
    file delete -force $dir
    file mkdir $dir
    foreach cp $seeds {
	lassign $cp corner part
	set from [file join $out $corner]
	foreach rel [Members $from $part] {
	    set to [file join $dir $corner $rel]
	    file mkdir [file dirname $to]
	    file copy [file join $from $rel] $to
	}
    }
    dict create out $out dir $dir builds $builds
}

# zibel::stage::dir --
# Result: the folder that a staged job writes into, as it would OUT.
proc zibel::stage::dir {stage} {
    dict get $stage dir
}

# zibel::stage::stamps --
#	The stamps of the parts in place in a corner folder.
# Arguments: dir, the corner folder.
# Result: dict part -> stamp dict; empty when there is none.
proc zibel::stage::stamps {dir} {
    set file [file join $dir stamp.txt]
    set res {}
    if {![file exists $file]} {
	return $res
    }
    set f [open $file r]
    foreach line [split [read $f] \n] {
	if {[string trim $line] eq {}} {
	    continue
	}
	if {[catch {dict get $line part} part]} {
	    close $f
	    return -code error -errorcode [list ZIBEL STAGE $file] \
		"stamp file $file has a line that is no stamp: $line"
	}
	dict set res $part $line
    }
    close $f
    return $res
}

# zibel::stage::Unlock --
#	Removes the lock of a stage's output folder when this process holds it.
proc zibel::stage::Unlock {stage} {
    set lock [file join [dict get $stage out] .lock]
    catch {
	set f [open $lock r]
	set pid [string trim [read $f]]
	close $f
	if {$pid == [pid]} {
	    file delete -force $lock
	}
    }
}

# zibel::stage::Relocate --
#	Names the place the files of a stage move to: the stage's folder is
#	written as OUT in the text files of the parts built (reports, check
#	rows, results: .md .txt .dict .tsv); decks and logs under runs/ keep
#	the names they were run with.
# Arguments: stage.
proc zibel::stage::Relocate {stage} {
    set dir [dict get $stage dir]
    set out [dict get $stage out]
    foreach cp [dict get $stage builds] {
	lassign $cp corner part
	set base [file join $dir $corner]
	foreach rel [Members $base $part] {
	    set todo [list $rel]
	    while {[llength $todo]} {
		set todo [lassign $todo r]
		set p [file join $base $r]
		if {[file isdirectory $p]} {
		    if {[lindex [file split $r] 0] ne "runs"} {
			foreach q [glob -nocomplain -tails -directory $p *] {
			    lappend todo [file join $r $q]
			}
		    }
		    continue
		}
		if {[file extension $p] ni {.md .txt .dict .tsv}} {
		    continue
		}
		set f [open $p r]
		set t [read $f]
		close $f
		if {[string first $dir $t] >= 0} {
		    zibel::file write $p [string map [list $dir $out] $t]
		}
	    }
	}
    }
}

# zibel::stage::commit --
#	Moves the parts that a job built into place: their text files name
#	the place (Relocate), then per corner a new corner folder is made of
#	the stage's parts and the parts in place that the job did not build,
#	and renamed over the old one.
# Arguments: stage.
# Result: list of the corner folders replaced.
proc zibel::stage::commit {stage} {
    set out [dict get $stage out]
    set dir [dict get $stage dir]
    set stamp [zibel::stamp get]
    set byCorner {}
    foreach cp [dict get $stage builds] {
	lassign $cp corner part
	dict lappend byCorner $corner $part
    }
    Relocate $stage
    set done {}
    dict for {corner built} $byCorner {
	set new [file join $dir $corner]
	set old [file join $out $corner]
	file mkdir $new
	# The stage holds what the job read (seeds) beside what it built:
	# only the parts built stay, the rest comes from the old folder.
	foreach part [parts] {
	    if {$part in $built} {
		continue
	    }
	    foreach rel [Members $new $part] {
		file delete -force [file join $new $rel]
	    }
	    if {[file isdirectory $old]} {
		foreach rel [Members $old $part] {
		    file mkdir [file dirname [file join $new $rel]]
		    file copy [file join $old $rel] [file join $new $rel]
		}
	    }
	}
	set stamps {}
	if {[file isdirectory $old]} {
	    set stamps [stamps $old]
	}
	foreach part $built {
	    dict set stamps $part [dict merge [dict create part $part] $stamp]
	}
	set text {}
	foreach part [parts] {
	    if {[dict exists $stamps $part]} {
		append text [dict get $stamps $part]\n
	    }
	}
	zibel::file write [file join $new stamp.txt] $text
	set trash [file join $out .old-$corner-[pid]]
	file delete -force $trash
	if {[file exists $old]} {
	    file rename $old $trash
	}
	file rename $new $old
	file delete -force $trash
	lappend done $old
    }
    file delete -force $dir
    Unlock $stage
    return $done
}

# zibel::stage::fail --
#	Ends a stage whose job failed: the results in place stay as they
#	were, the stage becomes OUT/failed (replacing an older one).
# Arguments: stage.
# Result: a sentence that says so, naming both folders.
proc zibel::stage::fail {stage} {
    set out [dict get $stage out]
    set dir [dict get $stage dir]
    set failed [file join $out failed]
    file delete -force $failed
    set kept ""
    if {[file isdirectory $dir]} {
	file rename $dir $failed
	set kept "; the failed job's files (decks, logs, reports) are in $failed"
    }
    Unlock $stage
    set corners [lsort -unique [lmap cp [dict get $stage builds] {lindex $cp 0}]]
    set places [join [lmap c $corners {file join $out $c}] ", "]
    return "the results in $places are as they were before this job$kept"
}

package provide zibel::stage 0.1
