# unmet.tcl --
#
#	The list of unmet figures (Zibel specification, section 4.7),
#	computed: the deliverables of the specification (the table below,
#	which a test compares with the project's copy of the specification)
#	against what the results in an output folder hold and what the
#	repository holds.  Every row, cell, arc, corner and fault of the
#	specification not yet built stands on it, and every figure not yet
#	met with its measured error: arcs left out of a written file, npn13G2
#	rows not extracted, checks not run for want of cells.  An accuracy
#	gate (kit median, unseen points, timed paths) never stands here:
#	missing one fails the job that would have written the results, so
#	results in place have met them.  The list is empty only when all is
#	built and met.
#
#	What is read, per corner OUT/CORNER (zibel::stage): stamp.txt (the
#	parts in place and the job that made each), the written Liberty
#	files OUT/CORNER/VIEW/CELL.lib, the char results data/CELL_VIEW.dict
#	(transients per arc), checks.txt, omitted.txt, hbt/npn13G2.tsv,
#	hbt/unextracted.txt, hbt/checks.txt and bicmos/figures.dict.
#
#	Data representation: a row is {what why}, both strings.  A
#	deliverable of the table is a list {section what probe}, probe one
#	of
#	    {part CORNER PART}   built when the results of CORNER hold that
#	                         part (a job that builds it adds the part to
#	                         zibel::stage)
#	    {repo PATH ...}      built when the repository holds each file
#	    {hbtcheck CHECK}     built when the npn13G2 proofs of each corner
#	                         with a table hold rows of that check

package require zibel::stage
package require zibel::flow
package require zibel::hbt
package require zibel::kit
package require zibel::liberty
package require zibel::spec

namespace eval zibel::unmet {
    namespace export rows print deliverables cells views
    namespace ensemble create

    variable root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]

    # Section 3.4: the cells whose effort fits and Liberty files (3.5)
    # the specification asks for, each at every corner of section 1.2.
    variable cells {
	zibel_bicmos_x1 zibel_bicmos_x4 sg13g2_inv_1 sg13g2_inv_4 sg13g2_buf_8
	sg13g2_nand2_2 sg13g2_nor3_1 sg13g2_a21oi_1 sg13g2_mux2_1 sg13g2_xnor2_1
    }
    # The views of each: plain (schematic) netlists, and netlists
    # extracted from layout (section 4.1, kit_median_extracted; for the
    # buffers, section 3.7).
    variable views {plain extracted}

    # The deliverables that are judged by a probe: what the
    # specification asks for that no table of cells, corners or faults
    # covers.
    variable deliverables {
	{3.3 "pull-up predictor (T1, T2, T3, high-injection beta_eff) with its error histograms against ngspice"
	    {part typ predictor}}
	{3.6 "the supply at which Q2 never turns on and T3 vanishes, from a sweep of the supply at the typ row of the corner table (hbt_typ, mos_tt), from ngspice and from the predictor"
	    {part typ supply}}
	{3.6 "Vdd and temperature sweeps over the other section pairs of the corner table and the skewed MOS sections with hbt_typ (0.9 V to 1.65 V, -40, 25 and 125 degrees C), finding at each the supply at which Q2 never turns on and T3 vanishes"
	    {part typ sweeps}}
	{3.6 "thick-oxide drivers from cornerMOShv"
	    {part typ hv}}
	{3.6 "pull-down arcs of the BiCMOS buffers in the decomposition of section 3.3"
	    {part typ pulldown}}
	{3.6 "the fanout at which a BiCMOS buffer beats sg13g2_buf_16, in the three comparisons reported apart (same real driving stage, equal input capacitance, last stage of the fastest chain)"
	    {part typ fanout}}
	{3.7 "layouts of both BiCMOS buffers drawn with the kit's device generators, clean under the kit's DRC deck and LVS, with LEF abstracts"
	    {repo cells/zibel_bicmos_x1.gds cells/zibel_bicmos_x4.gds cells/zibel_bicmos_x1.lef cells/zibel_bicmos_x4.lef}}
	{4.2 "the npn13G2 table played back in ngspice as a Gummel-Poon .model card beside the kit's npn13G2 of the same Nx, its error per Nx and corner"
	    {hbtcheck playback}}
    }

    # Combinational cells of the kit that section 3.7's "whole
    # combinational set" leaves out: no logic to characterise.
    variable notLogic {^sg13g2_(fill|decap|antennanp|tiehi|tielo|sighold)}
}

# zibel::unmet::deliverables --
# Result: the table of deliverables judged by a probe.
proc zibel::unmet::deliverables {} {
    variable deliverables
    return $deliverables
}

# zibel::unmet::cells --
# Result: the cells of section 3.4.
proc zibel::unmet::cells {} {
    variable cells
    return $cells
}

# zibel::unmet::views --
# Result: the views each cell is asked for in.
proc zibel::unmet::views {} {
    variable views
    return $views
}

# zibel::unmet::Read --
#	A text file's content, or empty when it is missing.
proc zibel::unmet::Read {file} {
    if {![file exists $file]} {
	return {}
    }
    set f [open $file r]
    set t [read $f]
    close $f
    return $t
}

# zibel::unmet::Rows --
#	Check rows of a rows file (one Tcl dict a line, the last "end").
# Arguments: file.
# Result: list of row dicts; empty when the file is missing.
# Errors: ZIBEL UNMET naming the file when it does not end with "end"
#	or a line is no row.
proc zibel::unmet::Rows {file} {
    if {![file exists $file]} {
	return {}
    }
    set lines [split [string trim [Read $file]] \n]
    if {[lindex $lines end] ne "end"} {
	return -code error -errorcode [list ZIBEL UNMET $file] \
	    "check rows $file do not end with \"end\": the job that wrote them did not end"
    }
    set res {}
    foreach l [lrange $lines 0 end-1] {
	if {[catch {dict get $l check}]} {
	    return -code error -errorcode [list ZIBEL UNMET $file] \
		"check rows $file: a line is no row: $l"
	}
	lappend res $l
    }
    return $res
}

# zibel::unmet::Entries --
#	What a written Liberty file holds of the entries of section 3.7:
#	per cell, whether it has an area, leakage per state, limits on its
#	outputs and current-source tables.
# Arguments: file.
# Result: dict cell -> dict area leakage limits ccs (0 or 1) timing
#	(count of timing groups); an error naming the file when it cannot
#	be read.
proc zibel::unmet::Entries {file} {
    set lib [zibel::liberty read $file]
    set res {}
    foreach c [zibel::liberty groups $lib cell] {
	set name [lindex $c 1 0]
	set timing 0
	set limits 1
	set ccs 0
	set outputs 0
	foreach p [zibel::liberty groups $c pin] {
	    if {[zibel::liberty attr $p direction {}] ne "output"} {
		continue
	    }
	    incr outputs
	    if {[zibel::liberty attr $p max_capacitance {}] eq {}
		|| [zibel::liberty attr $p max_transition {}] eq {}} {
		set limits 0
	    }
	    foreach t [zibel::liberty groups $p timing] {
		incr timing
		if {[llength [zibel::liberty groups $t output_current_rise]]
		    && [llength [zibel::liberty groups $t output_current_fall]]} {
		    incr ccs
		}
	    }
	}
	dict set res $name [dict create \
	    area [expr {[zibel::liberty attr $c area {}] ne {}}] \
	    leakage [expr {[zibel::liberty attr $c cell_leakage_power {}] ne {}
		&& [llength [zibel::liberty groups $c leakage_power]] > 0}] \
	    limits [expr {$outputs > 0 && $limits}] \
	    ccs [expr {$timing > 0 && $ccs == $timing}] \
	    timing $timing]
    }
    return $res
}

# zibel::unmet::KitCombinational --
#	The combinational cells of the kit's standard-cell library: those
#	of the kit's Liberty of a corner with an output function and no
#	flip-flop, latch, state table or three-state output, fillers, ties
#	and the like left out.
# Arguments: corner, a corner name.
# Result: sorted list of cell names.
proc zibel::unmet::KitCombinational {corner} {
    variable notLogic
    set file [zibel::kit liberty [zibel::spec corner $corner]]
    set text [Read $file]
    set res {}
    set starts [regexp -all -indices -inline -line {^\s*cell\s*\(\s*"?(\w+)"?\s*\)} $text]
    set n [llength $starts]
    for {set i 0} {$i < $n} {incr i 2} {
	lassign [lindex $starts $i] a
	lassign [lindex $starts [expr {$i + 1}]] na nb
	set name [string range $text $na $nb]
	set b [expr {$i + 2 < $n ? [lindex $starts [expr {$i + 2}] 0] - 1 : [string length $text] - 1}]
	set body [string range $text $a $b]
	if {[regexp $notLogic $name]
	    || [regexp {\m(ff|latch|statetable)\s*\(} $body]
	    || [regexp {three_state\s*:} $body]
	    || ![regexp {function\s*:} $body]} {
	    continue
	}
	lappend res $name
    }
    lsort $res
}

# zibel::unmet::rows --
#	The list.
# Arguments: out, the output folder whose results are judged; args,
#	options -ci-seconds S and -ci-cores N, the wall time and cores of
#	the CI run that made them (section 4.1, ci_minutes, holds for a
#	2-core machine).
# Result: list of {what why}.
# Errors: ZIBEL UNMET naming a results file that cannot be read.
proc zibel::unmet::rows {out args} {
    set opts [dict create -ci-seconds {} -ci-cores {}]
    foreach {k v} $args {
	if {![dict exists $opts $k]} {
	    return -code error -errorcode {ZIBEL USAGE} \
		"unknown option $k: known are [join [dict keys $opts] {, }]"
	}
	dict set opts $k $v
    }
    set stamps {}
    foreach c [zibel::spec corners] {
	dict set stamps $c [zibel::stage stamps [file join $out $c]]
    }
    lassign [Built $out $stamps] rows entries
    lappend rows {*}[Holds $out $entries] {*}[KitSet $entries] \
	{*}[Mapped $out $stamps] {*}[Chain $out] {*}[Spef $out] \
	{*}[Buffers $out $stamps] {*}[Tables $out $stamps] \
	{*}[Probed $out $stamps] {*}[Faults] {*}[Ci $opts]
    return $rows
}

# zibel::unmet::Built --
#	Each cell in each view at each corner (sections 3.4, 3.5 and 1.2):
#	not built, not judged, arcs left out, checks not run.
# Arguments: out; stamps, corner -> the parts in place (zibel::stage
#	stamps).
# Result: {rows entries}; entries, {corner cell view} -> what the
#	written file holds (Entries).
proc zibel::unmet::Built {out stamps} {
    variable cells
    variable views
    set rows {}
    # Sections 3.4, 3.5 and 1.2: each cell in each view at each corner.
    set entries {}
    foreach c [zibel::spec corners] {
	set dir [file join $out $c]
	if {![dict exists $stamps $c cells]} {
	    lappend rows [list "cells at $c" "not built: no cell was characterised at\
		$c ([llength $cells] cells of section 3.4 in [llength $views] views)"]
	    continue
	}
	set omitted [zibel::flow omitted $out $c]
	set judged {}
	foreach r [Rows [file join $dir checks.txt]] {
	    dict set judged [list [dict get $r cell] [dict get $r view]] 1
	    if {[dict exists $r notrun]} {
		lappend rows [list "[dict get $r check] at $c" \
		    "not run by the job that made these results: [dict get $r detail]"]
	    }
	}
	foreach cell $cells {
	    foreach view $views {
		set lib [file join $dir $view $cell.lib]
		if {![file exists $lib]} {
		    lappend rows [list "$cell $view at $c" "not built"]
		    continue
		}
		if {[catch {Entries $lib} e]} {
		    return -code error -errorcode [list ZIBEL UNMET $lib] \
			"written Liberty file $lib cannot be read: $e"
		}
		if {![dict exists $e $cell] || [dict get $e $cell timing] == 0} {
		    lappend rows [list "$cell $view at $c" "not built: $lib holds no\
			timing arc of $cell"]
		    continue
		}
		if {![dict exists $judged [list $cell $view]]} {
		    lappend rows [list "$cell $view at $c" "written but not judged: the\
			check rows [file join $dir checks.txt] have no row of it"]
		}
		dict set entries [list $c $cell $view] [dict get $e $cell]
	    }
	}
	foreach o $omitted {
	    lassign $o cell view arc err
	    lappend rows [list "$cell $view $arc at $c" "left out of the Liberty file: $err"]
	}
    }
    list $rows $entries
}

# zibel::unmet::Holds --
#	What each written file holds and the transients per arc of its char
#	result (sections 2.1 and 3.7).
# Arguments: out; entries (Built).
# Result: rows.
proc zibel::unmet::Holds {out entries} {
    set rows {}
    # Section 2.1 and 3.7: what each written file holds, and the
    # transients per arc of its char result, measured.
    dict for {k e} $entries {
	lassign $k c cell view
	set what "$cell $view at $c"
	foreach {key sec why} {
	    area 2.1 "no area: a cell's area comes from its layout, which it lacks"
	    leakage 3.7 "no leakage power per input state (cell_leakage_power, leakage_power with when)"
	    limits 3.7 "no max_capacitance and max_transition on every output"
	    ccs 3.7 "no current-source (CCS) output-current tables beside the NLDM tables"
	} {
	    if {![dict get $e $key]} {
		lappend rows [list $what "$why (Zibel specification, section $sec)"]
	    }
	}
	if {[catch {zibel::flow load $out $c $cell $view} r]} {
	    lappend rows [list $what "no characterisation result: $r"]
	    continue
	}
	set per [expr {double([dict get $r runs]) / max(1, [llength [dict get $r arcs]])}]
	if {$per > 16} {
	    lappend rows [list $what [format "%.0f ngspice transients per arc, where section\
		3.7 asks for at most 16 (10 where the cell allows)" $per]]
	}
    }
    return $rows
}

# zibel::unmet::KitSet --
#	Any kit cell on request and the whole combinational set at typ
#	(section 3.7).
# Arguments: entries (Built).
# Result: rows.
proc zibel::unmet::KitSet {entries} {
    variable cells
    set rows {}
    # Section 3.7: any kit cell on request, and the whole combinational
    # set at typ.
    set kit [KitCombinational typ]
    set written {}
    dict for {k e} $entries {
	lassign $k c cell view
	if {$c eq "typ" && $view eq "plain" && $cell in $kit} {
	    lappend written $cell
	}
    }
    set extra 0
    foreach x $written {
	if {$x ni $cells} {
	    incr extra
	}
    }
    if {!$extra} {
	lappend rows [list "Zibel specification, section 3.7" "not built: a\
	    combinational kit cell characterised on request (none outside section\
	    3.4's list is written at typ)"]
    }
    set missing {}
    foreach x $kit {
	if {$x ni $written} {
	    lappend missing $x
	}
    }
    if {[llength $missing]} {
	lappend rows [list "Zibel specification, section 3.7" "the whole combinational\
	    set at typ: [expr {[llength $kit] - [llength $missing]}] of [llength $kit]\
	    kit cells written"]
    }
    return $rows
}

# zibel::unmet::Mapped --
#	Yosys maps a small design with every library written (section 4.2).
# Arguments: out, stamps.
# Result: rows.
proc zibel::unmet::Mapped {out stamps} {
    variable views
    set rows {}
    # Section 4.2: Yosys maps a small design with every library written.
    foreach c [zibel::spec corners] {
	if {![dict exists $stamps $c cells]} {
	    continue
	}
	set mapped {}
	foreach r [Rows [file join $out $c checks.txt]] {
	    # A row "not run" stands on the list already.
	    if {[dict get $r check] eq "yosys"} {
		dict set mapped [dict get $r view] 1
	    }
	}
	foreach view $views {
	    set lib [zibel::flow libraryfile $out $c $view]
	    if {[file exists $lib] && ![dict exists $mapped $view]} {
		lappend rows [list "Zibel specification, section 4.2" "Yosys has not\
		    mapped a design with $lib (the $view view at $c)"]
	    }
	}
    }
    return $rows
}

# zibel::unmet::Chain --
#	The eight-stage chain that mixes both buffers (section 4.3).
# Arguments: out.
# Result: rows.
proc zibel::unmet::Chain {out} {
    set rows {}
    # Section 4.3: the eight-stage chain that mixes both buffers.
    set chain 0
    foreach c [zibel::spec corners] {
	set stages {}
	set mixed {}
	foreach r [Rows [file join $out $c checks.txt]] {
	    if {[dict get $r check] eq "path" && [dict exists $r stage]} {
		dict set stages [dict get $r stage] 1
		if {[string match zibel_bicmos_* [dict get $r cell]]} {
		    dict set mixed [dict get $r cell] 1
		}
	    }
	}
	if {[dict size $stages] >= 8 && [dict size $mixed] >= 2} {
	    set chain 1
	}
    }
    if {!$chain} {
	lappend rows [list "Zibel specification, section 4.3" "not built: the\
	    eight-stage chain that mixes both BiCMOS buffers, report_dcalc against\
	    ngspice for the whole path and each stage (its check, the sign-off's\
	    chain8 on sta/chain8.v, is written and tested but is in no job's\
	    gate: at typ the chain misses path_worst_rel, where a stage drives a\
	    buffer's input; the README says by how much and why)"]
    }
    return $rows
}

# zibel::unmet::Spef --
#	A SPEF of a timed path (section 4.6).
# Arguments: out.
# Result: rows.
proc zibel::unmet::Spef {out} {
    set rows {}
    # Section 4.6: a SPEF of a timed path.
    set spef 0
    foreach c [zibel::spec corners] {
	if {[llength [glob -nocomplain -directory [file join $out $c] *.spef */*.spef]]} {
	    set spef 1
	}
    }
    if {!$spef} {
	set w [zibel::spec sdc]
	lappend rows [list "Zibel specification, section 4.6" "not built: a SPEF of a\
	    timed path with the signal-wire RC of the ihp-sg13g2 platform of\
	    OpenROAD-flow-scripts ([format %g [dict get $w spef_wire_res]] ohm/um,\
	    [format %g [expr {1000.0 * [dict get $w spef_wire_cap]}]] fF/um), read by\
	    OpenSTA (written by the sign-off's chain8 for the eight-stage chain, which\
	    is in no job's gate yet: see section 4.3's row)"]
    }
    return $rows
}

# zibel::unmet::Buffers --
#	The buffers' own figures at each corner (section 3.2).
# Arguments: out, stamps.
# Result: rows.
proc zibel::unmet::Buffers {out stamps} {
    set rows {}
    # Section 3.2: the buffers' own figures at each corner.
    foreach c [zibel::spec corners] {
	set fig [file join $out $c bicmos figures.dict]
	if {![dict exists $stamps $c bicmos] || ![file exists $fig]} {
	    lappend rows [list "BiCMOS buffers at $c" "not built: V_D, f0, both rails\
		and the buffers beside the kit's drivers (section 3.2)"]
	}
    }
    return $rows
}

# zibel::unmet::Tables --
#	The npn13G2 table of each corner with an HBT section of its own, and
#	each row not extracted (section 3.1).
# Arguments: out, stamps.
# Result: rows.
proc zibel::unmet::Tables {out stamps} {
    set rows {}
    # Section 3.1: the npn13G2 table of each corner with an HBT section
    # of its own, and each row not extracted.
    foreach c [zibel::hbt corners] {
	set dir [file join $out $c hbt]
	if {![dict exists $stamps $c hbt] || ![file exists [file join $dir npn13G2.tsv]]} {
	    lappend rows [list "npn13G2 table at $c" "not built (section 3.1)"]
	    continue
	}
	foreach line [split [string trim [Read [file join $dir unextracted.txt]]] \n] {
	    if {[string trim $line] ne {}} {
		lappend rows [list "npn13G2 Nx = [lindex $line 0] at $c" \
		    "not extracted: [lindex $line 1]"]
	    }
	}
    }
    return $rows
}

# zibel::unmet::Probed --
#	The deliverables judged by a probe (deliverables).
# Arguments: out, stamps.
# Result: rows.
proc zibel::unmet::Probed {out stamps} {
    variable root
    variable deliverables
    set rows {}
    # The deliverables judged by a probe.
    foreach d $deliverables {
	lassign $d sec what probe
	set args [lassign $probe kind]
	switch -- $kind {
	    part {
		lassign $args c part
		set built [dict exists $stamps $c $part]
	    }
	    repo {
		set built 1
		foreach p $args {
		    if {![file exists [file join $root $p]]} {
			set built 0
		    }
		}
	    }
	    hbtcheck {
		set built 1
		foreach c [zibel::hbt corners] {
		    set has 0
		    foreach r [Rows [file join $out $c hbt checks.txt]] {
			if {[dict get $r check] eq [lindex $args 0]} {
			    set has 1
			}
		    }
		    if {!$has} {
			set built 0
		    }
		}
	    }
	    default {
		return -code error -errorcode [list ZIBEL UNMET PROBE $kind] \
		    "deliverable \"$what\" has an unknown probe $kind"
	    }
	}
	if {!$built} {
	    lappend rows [list "Zibel specification, section $sec" "not built: $what"]
	}
    }
    return $rows
}

# zibel::unmet::Faults --
#	Every planted fault of section 4.4 has its patch.
# Result: rows.
proc zibel::unmet::Faults {} {
    variable root
    set rows {}
    # Section 4.4: every planted fault has its patch.
    dict for {id what} [zibel::spec faults] {
	if {![file exists [file join $root tests faults $id.patch]]} {
	    lappend rows [list "fault $id" "not built: $what"]
	}
    }
    return $rows
}

# zibel::unmet::Ci --
#	ci_minutes (section 4.1): one CI run on a 2-core machine.
# Arguments: opts, dict -ci-seconds -ci-cores.
# Result: rows.
proc zibel::unmet::Ci {opts} {
    set rows {}
    # Section 4.1, ci_minutes: one CI run on a 2-core machine.
    set secs [dict get $opts -ci-seconds]
    set cores [dict get $opts -ci-cores]
    set limit [expr {60 * [zibel::spec limit ci_minutes]}]
    if {$secs eq {} || $cores eq {}} {
	lappend rows [list "ci_minutes" "not measured here: give -ci-seconds and\
	    -ci-cores of a CI run (bash .ci/run does)"]
    } elseif {$cores > 2} {
	lappend rows [list "ci_minutes" "not measured on a 2-core machine: this CI\
	    run took $secs s on $cores cores (limit $limit s on 2 cores)"]
    } elseif {$secs > $limit} {
	lappend rows [list "ci_minutes" "not met: $secs s on $cores cores, limit $limit s"]
    }
    return $rows
}

# zibel::unmet::print --
#	Prints the list on stdout, after the jobs that made the results it
#	read.
# Arguments: out; args, the options of rows.
# Result: the number of rows.
proc zibel::unmet::print {out args} {
    set rows [rows $out {*}$args]
    puts "Results read: $out"
    foreach c [zibel::spec corners] {
	dict for {part s} [zibel::stage stamps [file join $out $c]] {
	    puts "  $c $part: Zibel [dict get $s revision], [dict get $s date], [dict get $s command]"
	}
    }
    foreach d [glob -nocomplain -types d -directory $out .stage-*] {
	puts "  note: $d holds the files of a job that has not ended or was killed;\
	    none of them is read here"
    }
    if {[file isdirectory [file join $out failed]]} {
	puts "  note: [file join $out failed] holds the files of the last job that\
	    failed; none of them is read here"
    }
    puts "Unmet figures ([llength $rows]):"
    foreach r $rows {
	puts "  [lindex $r 0]: [lindex $r 1]"
    }
    return [llength $rows]
}

package provide zibel::unmet 0.1
