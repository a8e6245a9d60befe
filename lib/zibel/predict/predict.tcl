# predict.tcl --
#
#	The pull-up predictor of "Analytical Delay-Time Modeling of BiCMOS
#	Buffers" (sections II to IV; Zibel specification, section 3.3)
#	against ngspice, over cases that are not the characterisation's:
#	both buffers, loads from 1 fF to 1 pF, input transitions across the
#	kit's index, the corners with an npn13G2 table, sizes swept around
#	the cells' own.  Not a pass mark: the error is shown (histograms,
#	median and worst, overall and per phase) and the report says where
#	and why the predictor misses.
#
#	For each case the predicted T1, T2, T3 and their sum (model.tcl;
#	the paper's predictor and the variant with the full-swing PMOS's
#	current) beside ngspice's pull-up delay, from the input's threshold
#	to the output's, and each phase's own check on the same run's
#	samples:
#	    T1  from the input's threshold until Q1's collector current
#	        first reaches a tenth of its peak
#	    T2  from there until Q2's base-emitter voltage first reaches
#	        V_D (Q2 turns on) or the output its threshold, whichever
#	        comes first
#	    T3  from Q2's turn-on to the output's threshold (0 when Q2 does
#	        not turn on before it)
#	A phase whose measured time is not positive, or whose predicted
#	phase is another (the output's threshold reached before Q1 turns
#	on), has no relative error; the cases file shows "-" there.
#
#	The package's files, in load order:
#	    predict.tcl  this header, the case set, run, the figures
#	    model.tcl    the predictor's formulas (phases)
#	    inputs.tcl   the inputs from the project's runs, the decks
#	    report.tcl   cases.tsv, figures.dict, report.md, histograms,
#	                 and their readers
#
#	Data representation: a case dict holds corner (its name), buffer,
#	size (a label), changes, load (pF), slew (ns); a row adds the
#	predicted and measured figures (see Row).

package require zibel::spec
package require zibel::kit
package require zibel::run
package require zibel::hbt
package require zibel::bicmos
package require zibel::wave

namespace eval zibel::predict {
    namespace export run phases inputs stats cases readcases readfigures
    namespace ensemble create

    # The case sets: loads (pF), the kit index points of the input
    # transition (first, middle, last of sg13g2_inv_4's index_1 at the
    # corner), the sizes (all of Sizes, or the cell files' own).
    variable sets {
	all {
	    loads {0.001 0.00316 0.01 0.0316 0.1 0.316 1.0}
	    slews {first middle last}
	    sizes all
	    corners all
	}
	sample {
	    loads {0.00316 0.0316 0.316 1.0}
	    slews {first middle}
	    sizes own
	    corners own
	    more {
		{corner other buffer zibel_bicmos_x1 size own load 0.316 slew first}
		{corner own buffer zibel_bicmos_x1 size nx2 load 0.316 slew first}
	    }
	}
    }
    # The kit cell whose index of input transitions the cases take.
    variable indexCell sg13g2_inv_4
}

# zibel::predict::Corner --
#	A corner dict of another corner beside a job's: the same out, its
#	own dir and header.
# Arguments: corner, the job's corner dict; name.
# Result: the corner dict.
proc zibel::predict::Corner {corner name} {
    if {$name eq [dict get $corner name]} {
	return $corner
    }
    set c [zibel::spec corner $name]
    dict set c out [dict get $corner out]
    dict set c dir [file join [dict get $corner out] $name]
    dict set c header [zibel::kit header $c]
    return $c
}

# zibel::predict::cases --
#	The cases of a set.
# Arguments: corner, the job's corner dict; set, sample or all.
# Result: list of case dicts (see the file header).
# Errors: ZIBEL PREDICT SET for another set.
proc zibel::predict::cases {corner set} {
    variable sets
    variable indexCell
    if {![dict exists $sets $set]} {
	return -code error -errorcode [list ZIBEL PREDICT SET $set] \
	    "unknown set of cases \"$set\": sample or all"
    }
    set s [dict get $sets $set]
    set own [dict get $corner name]
    set names [expr {[dict get $s corners] eq "all" ? [zibel::hbt corners] : [list $own]}]
    set out {}
    foreach name $names {
	set c [Corner $corner $name]
	set idx [dict get [zibel::kit index [dict get $c header] $indexCell] index_1]
	foreach buffer [zibel::bicmos cells] {
	    set sizes [Sizes $buffer]
	    if {[dict get $s sizes] eq "own"} {
		set sizes [lrange $sizes 0 0]
	    }
	    foreach sz $sizes {
		lassign $sz label changes
		foreach slew [dict get $s slews] {
		    foreach load [dict get $s loads] {
			lappend out [dict create corner $name buffer $buffer size $label \
			    changes $changes load $load slew [Index $idx $slew]]
		    }
		}
	    }
	}
    }
    if {[dict exists $s more]} {
	set others [lsearch -all -inline -not -exact [zibel::hbt corners] $own]
	foreach m [dict get $s more] {
	    set names [expr {[dict get $m corner] eq "own" ? [list $own] : $others}]
	    foreach name $names {
		set c [Corner $corner $name]
		set idx [dict get [zibel::kit index [dict get $c header] $indexCell] index_1]
		set sz [lsearch -inline -index 0 [Sizes [dict get $m buffer]] [dict get $m size]]
		lappend out [dict create corner $name buffer [dict get $m buffer] \
		    size [lindex $sz 0] changes [lindex $sz 1] load [dict get $m load] \
		    slew [Index $idx [dict get $m slew]]]
	    }
	}
    }
    return $out
}

# zibel::predict::Index --
#	A point of an index: first, middle or last.
proc zibel::predict::Index {idx which} {
    switch -- $which {
	first {lindex $idx 0}
	middle {lindex $idx [expr {[llength $idx] / 2}]}
	last {lindex $idx end}
    }
}

# zibel::predict::run --
#	Runs a set of cases and writes the predictor's files.
# Arguments: corner, the job's corner dict; options -set sample|all
#	(default sample).
# Result: the figures dict (see Figures in report.tcl).
# Side effects: ngspice runs under DIR/predictor/runs; DIR/predictor/
#	cases.tsv, figures.dict, report.md and plots/*.png, each whole or
#	not at all.
# Errors: ZIBEL USAGE; ZIBEL PREDICT SET; ZIBEL RUN, ZIBEL MEASURE,
#	ZIBEL PREDICT MEASURE naming a deck; ZIBEL HBT; ZIBEL PLOT.
proc zibel::predict::run {corner args} {
    set set sample
    foreach {k x} $args {
	if {$k ne "-set" || [llength $args] % 2} {
	    return -code error -errorcode {ZIBEL USAGE} \
		"zibel::predict run CORNER ?-set sample|all?"
	}
	set set $x
    }
    set cases [cases $corner $set]
    set dir [file join [dict get $corner dir] predictor]
    set runs [file join $dir runs]
    file mkdir $runs
    # One PMOS deck and one reference pull-up per buffer, size and corner.
    set variants {}
    set jobs {}
    foreach cs $cases {
	set key [Key $cs]
	if {[dict exists $variants $key]} {
	    continue
	}
	set c [Corner $corner [dict get $cs corner]]
	set v [Variant [dict get $cs buffer] [dict get $cs size] [dict get $cs changes]]
	dict set variants $key [dict create corner $c variant $v]
	lappend jobs [PmosJob pmos_$key $v $c] \
	    [EdgeJob ref_$key $v $c [dict get [zibel::spec sdc] input_transition] \
		[zibel::bicmos reference [dict get $cs buffer]]]
    }
    set k 0
    foreach cs $cases {
	set v [dict get $variants [Key $cs]]
	lappend jobs [EdgeJob [format case%03d $k] [dict get $v variant] [dict get $v corner] \
	    [dict get $cs slew] [dict get $cs load]]
	incr k
    }
    set res [zibel::run batch $jobs -dir $runs -label "predictor [dict get $corner name]"]
    dict for {key v} $variants {
	set m [Vd ref_$key [dict get $res ref_$key]]
	lassign [list [dict get $m vd] [dict get $m f0] "own pull-up, deck ref_$key.sp"] vd f0 src
	if {[dict get $v variant changes] eq {}} {
	    lassign [Figures [dict get $v corner] [dict get $v variant buffer]] fvd ff0 file
	    if {$fvd ne {}} {
		lassign [list $fvd $ff0 "bicmos job, [file tail [file dirname [file dirname $file]]]/bicmos/figures.dict"] vd f0 src
	    }
	}
	set in [Gather [dict get $v corner] [dict get $v variant] \
	    [Curves [dict get $res pmos_$key]] $vd $f0]
	dict set in sources vd $src
	dict set in own $m
	dict set variants $key inputs $in
    }
    set rows {}
    set k 0
    foreach cs $cases {
	set name [format case%03d $k]
	set in [dict get $variants [Key $cs] inputs]
	lappend rows [Row $name $cs $in [dict get $res $name]]
	incr k
    }
    Write $corner $set $dir $rows $variants
}

# zibel::predict::Key --
#	The name of a case's buffer, size and corner, for deck names.
proc zibel::predict::Key {cs} {
    string map {. p} "[dict get $cs buffer]_[dict get $cs size]_[dict get $cs corner]"
}

# zibel::predict::Row --
#	One case: predicted and measured.
# Arguments: name (its deck); cs, the case; in, the inputs of its
#	buffer, size and corner (without load); r, the deck's results.
# Result: the case dict with pred (of phases), sim: dict total T1 T2 T3
#	(ns, or "-" where not measurable) tin t10 tq2 t50 (ns from the
#	ramp's start; tq2 empty when Q2 does not turn on within the
#	samples) vbe2pk, and deck.
# Errors: ZIBEL PREDICT MEASURE naming the deck.
proc zibel::predict::Row {name cs in r} {
    dict set in load [expr {[dict get $cs load] * 1e-12}]
    set pred [phases $in]
    set vd [dict get $in vd]
    set ts [dict get $r t]
    if {[catch {zibel::bicmos vd [dict create t $ts ic1 [dict get $r ic1] \
	vbe1 [dict get $r vbe1]] [dict get $r ic1pk]} m]} {
	return -code error -errorcode [list ZIBEL PREDICT MEASURE $name.sp] "deck $name.sp: $m"
    }
    set t50 [dict get $r t50]
    set tin [dict get $r tin]
    set t10 [dict get $m t10]
    set tq2 [zibel::wave crossing $ts [dict get $r vbe2] 0.0 $vd 1]
    set sim [dict create total [expr {[dict get $r d_up] * 1e9}] tin [expr {$tin * 1e9}] \
	t10 [expr {$t10 * 1e9}] t50 [expr {$t50 * 1e9}] \
	tq2 [expr {$tq2 eq {} ? {} : $tq2 * 1e9}] vbe2pk [dict get $r vbe2pk]]
    set q2 [expr {$tq2 ne {} && $tq2 < $t50}]
    set end2 [expr {$q2 ? $tq2 : $t50}]
    dict set sim q2 $q2
    dict set sim T1 [expr {$t10 > $tin ? ($t10 - $tin) * 1e9 : "-"}]
    dict set sim T2 [expr {$end2 > $t10 ? ($end2 - $t10) * 1e9 : "-"}]
    dict set sim T3 [expr {$q2 ? ($t50 - $tq2) * 1e9 : 0.0}]
    dict merge $cs [dict create pred $pred sim $sim deck $name.sp vd $vd f0 [dict get $in f0] \
	vdd [dict get $in vdd] key [Key $cs]]
}

# zibel::predict::stats --
#	The median and the worst of relative errors.
# Arguments: errs, a list of relative errors (fractions, signed).
# Result: dict n, median (of the magnitudes), worst (the signed error
#	of the greatest magnitude), at (its index in errs); for an empty
#	list n 0 and the others empty.
# Errors: ZIBEL PREDICT STATS when an error is not a number.
proc zibel::predict::stats {errs} {
    foreach e $errs {
	if {![zibel::run number $e]} {
	    return -code error -errorcode {ZIBEL PREDICT STATS} \
		"relative error \"$e\" is not a number"
	}
    }
    set n [llength $errs]
    if {!$n} {
	return [dict create n 0 median {} worst {} at {}]
    }
    set mags [lsort -real [lmap e $errs {expr {abs($e)}}]]
    set median [expr {$n % 2 ? [lindex $mags [expr {$n / 2}]]
	: ([lindex $mags [expr {$n / 2 - 1}]] + [lindex $mags [expr {$n / 2}]]) / 2.0}]
    set at 0
    for {set k 1} {$k < $n} {incr k} {
	if {abs([lindex $errs $k]) > abs([lindex $errs $at])} {
	    set at $k
	}
    }
    dict create n $n median $median worst [lindex $errs $at] at $at
}

package provide zibel::predict 0.1
