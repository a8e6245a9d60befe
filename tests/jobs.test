# jobs.test --
#
#	Tests of the one job table (zibel::jobs) and the dispatcher that
#	reads it (zibel::main): the command line and the dispatcher list the
#	same jobs, each job's row names a step that exists and parts that
#	zibel::stage knows; the corners of a job and the parts it builds;
#	the corner dict resolved once at the job's boundary, with the kit
#	header's facts read once per file; the stimulus of the
#	characterisation's decks (zibel::stim); and the order of the cells'
#	jobs: the sign-off judges the drafts, the writer then writes each
#	file once, without the arcs that missed (stand-ins for the
#	characterisation and the checks record what is called, in order; no
#	ngspice runs).

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel
package require zibel::jobs
package require zibel::cli
package require zibel::main
package require zibel::stim

namespace eval jobstest {
    variable calls {}
    variable tmp [file join [zibeltest::tmp] zibel-jobs-[pid]]
    file mkdir $tmp
}

# jobstest::Record --
#	Notes a call of a stand-in.
# Arguments: args, what to note.
proc jobstest::Record {args} {
    variable calls
    lappend calls $args
}

# jobstest::Stubbed --
#	Runs a script with procs replaced by stand-ins, and puts the real ones
#	back afterwards, whatever happens.
# Arguments: stubs, a list of {proc args body}; script, run in the
#	caller's frame.
# Result: the script's result.
proc jobstest::Stubbed {stubs script} {
    set saved {}
    foreach s $stubs {
	lassign $s name arglist body
	set name ::[string trimleft $name :]
	set al {}
	foreach x [info args $name] {
	    if {[info default $name $x d]} {
		lappend al [list $x $d]
	    } else {
		lappend al $x
	    }
	}
	lappend saved $name $al [info body $name]
	proc $name $arglist $body
    }
    set rc [catch {uplevel 1 $script} res opt]
    foreach {name al b} $saved {
	proc $name $al $b
    }
    return -options $opt $res
}

# jobstest::Result --
#	A char result with one arc A->Y, as the cells' job sees it.
proc jobstest::Result {cell view} {
    dict create cell $cell view $view corner typ arcs [list [dict create \
	arc [dict create in A out Y id A_Y multi 0 side {}]]]
}

test jobs-1.1 {the command line lists the jobs of the one table, in its order} -body {
    expr {[zibel::cli jobs] eq [zibel::jobs names]}
} -result 1

test jobs-1.2 {each job's row names a step of zibel::main that exists, and parts that zibel::stage knows} -body {
    set bad {}
    foreach job [zibel::jobs names] {
	set row [zibel::jobs job $job]
	if {[info procs ::zibel::main::[dict get $row steps]] eq {}} {
	    lappend bad "$job: no step [dict get $row steps]"
	}
	foreach key {builds seeds} {
	    foreach p [dict get $row $key] {
		lassign $p part where
		if {$part ni [zibel::stage parts] || $where ni {job hbt}} {
		    lappend bad "$job: $key $p"
		}
	    }
	}
    }
    set bad
} -result {}

test jobs-1.3 {a job not in the table is an error that names it} -body {
    zibel::jobs job nojob
} -returnCodes error -errorCode {ZIBEL JOB nojob} -match glob -result {unknown job "nojob": the jobs are run, cells, *}

test jobs-1.4 {the help of a job is the table's text: its summary in the overview, its options in its own help} -body {
    set all [zibel::cli help]
    set own [zibel::cli help hbt]
    list [expr {[string first [dict get [zibel::jobs job bench] summary] $all] >= 0}] \
	[expr {[string first "-corner CORNER" $own] >= 0}] [expr {[string first "-cells" $own] >= 0}]
} -result {1 1 0}

test jobs-2.1 {the parts of run: the cells and the buffers at its corner, an npn13G2 table at each corner that has one, the predictor's and the supply sweep's samples at its corner} -body {
    set row [zibel::jobs job run]
    zibel::main::Parts [dict get $row builds] {typ} [zibel::hbt corners]
} -result {{typ cells} {typ bicmos} {typ hbt} {slow hbt} {fast hbt} {typ predictor} {typ supply}}

test jobs-2.2 {the corners of hbt: every corner it has built without -corner, the one named with it} -body {
    list [zibel::main::Corners hbt {-corner {}}] [zibel::main::Corners hbt {-corner slow}] \
	[zibel::main::Corners cells {-corner typ}]
} -result {{typ slow fast} slow typ}

test jobs-2.3 {the seeds of check and bench are the cells in place, predict's the buffers and the npn13G2 tables; what they build is their own} -body {
    list [zibel::main::Parts [dict get [zibel::jobs job check] seeds] typ {}] \
	[zibel::main::Parts [dict get [zibel::jobs job bench] builds] typ {}] \
	[zibel::main::Parts [dict get [zibel::jobs job predict] seeds] typ {typ slow fast}] \
	[zibel::main::Parts [dict get [zibel::jobs job predict] builds] typ {}]
} -result {{{typ cells}} {{typ bench}} {{typ bicmos} {typ hbt} {slow hbt} {fast hbt}} {{typ predictor} {typ supply}}}

test jobs-3.1 {the corner dict: the row of the table, the output folders and the kit header's thresholds} -body {
    set c [zibel::main::Corner /some/out typ 1]
    list [dict get $c name] [dict get $c out] [dict get $c dir] \
	[dict get $c header thresholds] [file tail [dict get $c header file]]
} -match glob -result {typ /some/out /some/out/typ {in 0.5 out 0.5 lo 0.2 hi 0.8} sg13g2_stdcell_typ_*.lib}

test jobs-3.2 {a corner of a job without cells or buffers has no header; one with them reads the kit Liberty file once} -setup {
    set n 0
    trace add execution zibel::liberty::cellText enter [list apply {{args} {upvar #0 jobstest::n n; incr n}}]
    set jobstest::n 0
    # A header already read is kept: forget it for this test.
    set zibel::kit::headers {}
} -body {
    set a [zibel::main::Corner /o slow 0]
    set b [zibel::main::Corner /o typ 1]
    set c [zibel::main::Corner /o typ 1]
    list [dict exists $a header] [expr {[dict get $b header] eq [dict get $c header]}] $jobstest::n
} -cleanup {
    trace remove execution zibel::liberty::cellText enter [list apply {{args} {upvar #0 jobstest::n n; incr n}}]
} -result {0 1 1}

test jobs-3.3 {the kit header's thresholds: an error names the file when rise and fall differ} -body {
    set attrs {}
    foreach {a v} {input_threshold_pct_rise 50 input_threshold_pct_fall 40
	output_threshold_pct_rise 50 output_threshold_pct_fall 50
	slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
	slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80} {
	lappend attrs [list $a simple $v]
    }
    zibel::kit::Thresholds [dict create file [file join $jobstest::tmp differ.lib] attrs $attrs]
} -returnCodes error -errorCode [list ZIBEL LIBERTY [file join $jobstest::tmp differ.lib]] -match glob -result {kit Liberty *differ.lib: rise and fall thresholds differ (in);*}

test jobs-4.1 {the stimulus: the levels are the corner's supply times the header's thresholds, the ramp the input transition over the slew band} -body {
    set c [dict create vdd 1.2 header [dict create thresholds {in 0.5 out 0.4 lo 0.1 hi 0.9}]]
    set e [zibel::stim edge $c 0.2]
    list [lsort [dict keys $e]] [zibeltest::close 1e-12 [lmap k {VDD VLO VHI VTHIN VTHOUT RAMP} {dict get $e $k}] \
	{1.2 0.12 1.08 0.6 0.48 0.25}]
} -result {{RAMP VDD VHI VLO VTHIN VTHOUT} 1}

test jobs-4.2 {the stimulus: swapped slew thresholds or a swapped supply give other numbers (the test above catches each)} -body {
    set c [dict create vdd 1.2 header [dict create thresholds {in 0.5 out 0.4 lo 0.9 hi 0.1}]]
    set e [zibel::stim edge $c 0.2]
    list [dict get $e VLO] [dict get $e VHI] [expr {[dict get $e RAMP] < 0}]
} -result {1.08 0.12 1}

test jobs-4.3 {the characterisation's arc and pin-capacitance decks take the stimulus in its one dialect, and nothing else of it} -body {
    set bad {}
    foreach t {arc pincap} {
	set text [zibeltest::slurp [zibel::deck template $t]]
	foreach old {@SLEW_LO@ @SLEW_HI@ @IN_TH@ @OUT_TH@} {
	    if {[string first $old $text] >= 0} {
		lappend bad "$t: $old"
	    }
	}
    }
    set arc [zibeltest::slurp [zibel::deck template arc]]
    list $bad [regexp {let ramp = @RAMP@e-9} $arc] [regexp {let vth_in = @VTHIN@} $arc] \
	[regexp {let vlo = @VLO@} $arc]
} -result {{} 1 1 1}

# The order of the cells' job: stand-ins for the characterisation, the
# drafts, the accuracy checks, the writer and the rest of the sign-off.
proc jobstest::OrderStubs {planted} {
    variable miss $planted
    variable res [list [jobstest::Result sg13g2_inv_1 plain] [jobstest::Result sg13g2_buf_8 plain]]
    list \
	[list zibel::flow::char {corner {cells {}}} {jobstest::Record char; list $jobstest::res {}}] \
	[list zibel::flow::expected {{cells {}}} {list {sg13g2_inv_1 plain} {sg13g2_buf_8 plain}}] \
	[list zibel::flow::draft {corner results} {
	    jobstest::Record draft
	    set d [file join [dict get $corner dir] draft]
	    file mkdir [file join $d [dict get $corner name] runs judged]
	    return $d
	}] \
	[list zibel::main::Accuracy {out corner expect} {
	    jobstest::Record accuracy [file tail $out]
	    set rows [list [dict create check unseen cell sg13g2_inv_1 view plain arc A->Y \
		item cell_rise value 0.5 limit 1 pass 1 detail ok]]
	    if {$jobstest::miss && [file tail $out] eq "draft"} {
		lappend rows [dict create check grid cell sg13g2_buf_8 view plain arc A->Y \
		    item cell_fall value 1.5 limit 1 pass 0 detail "entry 3 4"]
	    }
	    return $rows
	}] \
	[list zibel::flow::write {corner results {omit {}}} {jobstest::Record write [lmap o $omit {lrange $o 0 2}]; list}] \
	[list zibel::main::AllLeftOut {out corner expect omitted} {list}] \
	[list zibel::main::signoff {corner facts rows cells} {
	    jobstest::Record signoff [lmap r $rows {list [dict get $r check] [dict get $r cell]}]
	    return 0
	}]
}

test jobs-5.1 {cells: the drafts are judged before any file is written, then each file is written once; the checks' runs are kept, the drafts removed} -setup {
    set jobstest::calls {}
    set out [file join $jobstest::tmp o1]
    file delete -force $out
    set c [dict create name typ out $out dir [file join $out typ]]
} -body {
    jobstest::Stubbed [jobstest::OrderStubs 0] {
	zibel::main::Judge $c {}
    }
    list $jobstest::calls [file exists [file join $out typ draft]] \
	[file isdirectory [file join $out typ runs judged]] [file exists [file join $out typ omitted.txt]]
} -result {{char draft {accuracy draft} {write {}} {signoff {{unseen sg13g2_inv_1}}}} 0 1 0}

test jobs-5.2 {cells: an arc that misses on its draft is left out of the one write, its rows kept as evidence, and the files as written judged again} -setup {
    set jobstest::calls {}
    set out [file join $jobstest::tmp o2]
    file delete -force $out
    set c [dict create name typ out $out dir [file join $out typ]]
} -body {
    jobstest::Stubbed [jobstest::OrderStubs 1] {
	zibel::main::Judge $c {}
    }
    set omitted [zibeltest::slurp [file join $out typ omitted.txt]]
    list $jobstest::calls [lindex [split $omitted \n] 0] [llength [split $omitted \n]]
} -result {{char draft {accuracy draft} {write {{sg13g2_buf_8 plain A_Y}}} {accuracy o2} {signoff {{grid-omitted sg13g2_buf_8} {unseen sg13g2_inv_1}}}} {sg13g2_buf_8 plain A_Y {grid cell_fall worst 1.50 of the allowance: entry 3 4}} 2}

test jobs-5.3 {char: characterises and writes, and runs no check} -setup {
    set jobstest::calls {}
    set out [file join $jobstest::tmp o3]
    set c [dict create name typ out $out dir [file join $out typ]]
} -body {
    jobstest::Stubbed [jobstest::OrderStubs 0] {
	zibel::main::Char [dict create out $out corners [list $c] cells {}]
    }
    set jobstest::calls
} -output {} -result {char {write {}}}

test jobs-5.4 {an arc id that no result holds is an error that names it} -body {
    zibel::main::ArcId [list [jobstest::Result sg13g2_inv_1 plain]] \
	[dict create cell sg13g2_inv_1 view plain arc B->Y]
} -returnCodes error -errorCode {ZIBEL ARC B->Y} -result {sg13g2_inv_1 (plain) has no characterised arc B->Y}

file delete -force $jobstest::tmp
cleanupTests
