# main.tcl --
#
#	The dispatcher of Zibel's jobs: it reads the job table (zibel::jobs)
#	for what a job builds, what it reads of the results in place and the
#	command that runs it; resolves each corner of the job once into a
#	corner dict; and runs the job whole or not at all in a stage
#	(zibel::stage).  The jobs' own steps lie beside it: cells.tcl (run,
#	cells, char, check), hbt.tcl, bicmos.tcl, rows.tcl (how check rows
#	are shown and saved); bench and unmet are packages of their own.
#
#	Data representation: a corner dict holds the row of the corner table
#	(zibel::spec corner: name mos hbt vdd temp kitlib) and
#	    out     the job's output folder (its stage while it runs)
#	    dir     out/NAME, the corner's folder
#	    header  the kit Liberty header's facts (zibel::kit header), for a
#	            corner at which the job characterises cells or buffers
#	A job's steps take one dict: out, corners (the corner dicts of the
#	job's corners), hbt (the names of the corners with an npn13G2 table,
#	which the hbt job resolves itself: zibel::hbt corner) and cells (the
#	cells named, empty for all).  Check rows are as zibel::check gives them.

package require zibel::jobs
package require zibel::spec
package require zibel::kit
package require zibel::stage

namespace eval zibel::main {
    namespace export signoff figures hbt bicmos predict
    # The stage folder of the running job and the output folder it
    # stands for: paths printed while the job runs name the place they
    # will have.
    variable shown {}
}

# zibel::main --
#	Runs a job.  A job that builds parts writes into a stage and the
#	parts it built are moved into OUT only when it passed; a job that
#	fails or stops with an error leaves OUT as it was and its files in
#	OUT/failed, and says so.  A job that builds nothing (unmet, spec)
#	runs as it is.
# Arguments: job; opts, the job's options as zibel::cli validate gives
#	them (-out normalised, -corner, -cells, ...).
# Result: exit status (0 when every gate passed).
proc zibel::main {job opts} {
    set row [zibel::jobs job $job]
    if {![llength [dict get $row builds]]} {
	return [zibel::main::[dict get $row steps] $opts]
    }
    set cells {}
    if {[dict exists $opts -cells]} {
	set cells [dict get $opts -cells]
    }
    if {$cells ne {} && "sg13g2_inv_1" ni $cells} {
	puts stderr "zibel: sg13g2_inv_1 is characterised too: its effort lines give tau"
	set cells [list sg13g2_inv_1 {*}$cells]
    }
    set names [zibel::main::Corners $job $opts]
    package require zibel::hbt
    set hbtNames [zibel::hbt corners]
    # (In namespace zibel, "file" would be zibel::file.)
    set out [::file normalize [dict get $opts -out]]
    set builds [zibel::main::Parts [dict get $row builds] $names $hbtNames]
    set seeds [zibel::main::Parts [dict get $row seeds] $names $hbtNames]
    set st [zibel::stage begin $out $builds $seeds]
    set dir [zibel::stage dir $st]
    set zibel::main::shown [list $dir $out]
    if {[catch {
	set header [expr {[lsearch -index 0 -not [dict get $row builds] hbt] >= 0}]
	set j [dict create out $dir cells $cells set [expr {[dict exists $opts -set] ? [dict get $opts -set] : {sample}}] \
	    corners [lmap c $names {zibel::main::Corner $dir $c $header}] \
	    hbt $hbtNames]
	zibel::main::[dict get $row steps] $j
    } status opt]} {
	set where [zibel::stage fail $st]
	set failed [::file join $out failed]
	set msg [string map [list $dir $failed] $status]
	dict set opt -errorinfo [string map [list $dir $failed] [dict get $opt -errorinfo]]
	return -options $opt "$msg; $where"
    }
    if {$status} {
	puts stderr "zibel: $job did not pass: [zibel::stage fail $st]"
	return $status
    }
    foreach place [zibel::stage commit $st] {
	puts stderr "zibel: $job passed; its results are in place in $place"
    }
    return 0
}

# zibel::main::Corners --
#	The corners a job runs at: its -corner; for a job whose -corner may
#	be empty (hbt), every corner it has built when none is given.
# Arguments: job, opts.
# Result: list of corner names.
proc zibel::main::Corners {job opts} {
    set c [expr {[dict exists $opts -corner] ? [dict get $opts -corner] : {}}]
    if {$c eq {}} {
	return [zibel::jobs built $job]
    }
    return [list $c]
}

# zibel::main::Parts --
#	The parts of a job's row as zibel::stage takes them.
# Arguments: parts, a list of {part where} (zibel::jobs); names, the
#	job's corners; hbt, the corners with an npn13G2 table.
# Result: list of {corner part}.
proc zibel::main::Parts {parts names hbt} {
    set res {}
    foreach p $parts {
	lassign $p part where
	foreach c [expr {$where eq "hbt" ? $hbt : $names}] {
	    lappend res [list $c $part]
	}
    }
    return $res
}

# zibel::main::Corner --
#	A corner dict (see the file's header).
# Arguments: out, the job's output folder; name, a corner of the table;
#	header, 1 when the job needs the kit Liberty header's facts there.
# Result: the corner dict.
proc zibel::main::Corner {out name header} {
    set c [zibel::spec corner $name]
    dict set c out $out
    dict set c dir [::file join $out $name]
    if {$header} {
	dict set c header [zibel::kit header $c]
    }
    return $c
}

# zibel::main::Shown --
#	A path of the stage as it will be named once in place.
# Arguments: path.
# Result: the path under OUT.
proc zibel::main::Shown {path} {
    variable shown
    if {![llength $shown]} {
	return $path
    }
    string map $shown $path
}

# zibel::main::Run --
#	The main job: the cells at the job's corner, characterised, written
#	and signed off; the npn13G2 tables at every corner that has one; the
#	BiCMOS buffers' figures at the job's corner.
# Arguments: j, the job's dict.
# Result: exit status.
proc zibel::main::Run {j} {
    set c [lindex [dict get $j corners] 0]
    set failed [Judge $c {}]
    set hbt [hbt [dict get $j out] [dict get $j hbt]]
    set bicmos [bicmos $c]
    predict $c sample
    expr {$failed || $hbt || $bicmos}
}

# zibel::main::Predict --
#	The predict job: the pull-up predictor and the supply sweep at its
#	corner, on the buffers' figures in place.
# Arguments: j, the job's dict; its opts' -set rides in j's key set.
proc zibel::main::Predict {j} {
    predict [lindex [dict get $j corners] 0] [dict get $j set]
    return 0
}

# zibel::main::Bicmos --
#	The bicmos job.
proc zibel::main::Bicmos {j} {
    bicmos [lindex [dict get $j corners] 0]
}

# zibel::main::Hbt --
#	The hbt job: the npn13G2 tables at its corners.
proc zibel::main::Hbt {j} {
    hbt [dict get $j out] [lmap c [dict get $j corners] {dict get $c name}]
}

# zibel::main::Bench --
#	The bench job, on the cells in place.
proc zibel::main::Bench {j} {
    package require zibel::bench
    zibel::bench run [lindex [dict get $j corners] 0]
    return 0
}

# zibel::main::Unmet --
#	The unmet job: the list of unmet figures of the results in -out,
#	with the CI run's wall time and cores when given.
# Arguments: opts.
proc zibel::main::Unmet {opts} {
    package require zibel::unmet
    zibel::unmet print [dict get $opts -out] -ci-seconds [dict get $opts -ci-seconds] \
	-ci-cores [dict get $opts -ci-cores]
    return 0
}

# zibel::main::Spec --
#	The spec job: copies the Zibel specification from
#	../shared/SPECIFICATION.md over docs/SPECIFICATION.md.
# Arguments: opts (none are taken).
# Errors: ZIBEL CLI SPEC naming the file when it is missing.
proc zibel::main::Spec {opts} {
    variable specRoot
    set src [::file join [::file dirname $specRoot] shared SPECIFICATION.md]
    set dst [::file join $specRoot docs SPECIFICATION.md]
    if {![::file isfile $src]} {
	return -code error -errorcode [list ZIBEL CLI SPEC $src] \
	    "the specification $src is missing: spec copies it over $dst"
    }
    ::file copy -force $src $dst
    puts "copied $src to docs/SPECIFICATION.md"
    return 0
}

namespace eval zibel::main {
    # The repository: lib/zibel/jobs/main.tcl lies three folders down.
    variable specRoot [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
}

package provide zibel::main 0.1
