# check.tcl --
#
#	The sign-off checks of written Liberty files, each judged against the
#	limits of the Zibel specification, section 4.1:
#	    kitmedian  per cell and table, median relative error at the kit's
#	               grid points against the kit's shipped tables
#	    unseen     per arc and edge, points the fit never saw, simulated
#	               directly by an independent deck, against the written
#	               table as OpenSTA interpolates it
#	    path       a four-stage chain: OpenSTA against ngspice
#	    entries    each entry type written, against independent decks:
#	               capacitance (AC), the four tables (on their own grid),
#	               timing_sense and function (a transient vector walk)
#	Every check reads the Liberty file as written, never the data it was
#	written from.  A check that cannot run raises an error; it never
#	passes, counts as zero or is skipped.
#
#	Data representation: a row of a check's result is a dict
#	    check  kitmedian unseen path capacitance table sense function
#	    cell view arc item   what was judged (item e.g. cell_rise)
#	    value  the measured error (relative unless the check says)
#	    limit  the limit it was judged against
#	    pass   1 or 0
#	    detail words on the worst point

namespace eval zibel::check {
    namespace export within score libcell kitmedian unseen unseenpoints \
	path entries effort
    namespace ensemble create

    variable tables {cell_rise cell_fall rise_transition fall_transition}
    # Points per arc and edge of the unseen check: interior, inside the
    # last interval of input transition, of load, and of both.
    variable unseenCounts {interior 12 lastslew 3 lastload 3 lastboth 2}
    variable unseenSeed 20261217
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# zibel::check::within --
#	Whether a value agrees with a reference within a relative or an
#	absolute limit, whichever is larger.
# Arguments: y, the value; ref, the reference; rel, abs, the limits.
# Result: 1 or 0.
proc zibel::check::within {y ref rel abs} {
    expr {abs($y - $ref) <= max($rel * abs($ref), $abs) ? 1 : 0}
}

# zibel::check::score --
#	An error as a fraction of its allowance: |y - ref| / max(rel |ref|, abs).
#	A score of at most 1 passes.
proc zibel::check::score {y ref rel abs} {
    expr {abs($y - $ref) / max($rel * abs($ref), $abs)}
}

# zibel::check::Row --
#	A result row.
proc zibel::check::Row {check cell view arc item value limit pass {detail {}}} {
    dict create check $check cell $cell view $view arc $arc item $item \
	value $value limit $limit pass $pass detail $detail
}

# zibel::check::Sub --
#	A cell's netlist as the check decks take it: the netlist file itself
#	by .include, read where it lies, and the port order of its .subckt
#	line.  The checks do not go through the netlist reader that the
#	characterisation uses, so that a fault there shows as a difference.
# Arguments: file, a SPICE netlist; cell.
# Result: dict name file ports include.
proc zibel::check::Sub {file cell} {
    if {![file readable $file]} {
	return -code error -errorcode [list ZIBEL NETLIST $file] \
	    "netlist file $file cannot be read"
    }
    set f [open $file r]
    set text [read $f]
    close $f
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(\[^=\]*)\$" $text -> ports]} {
	return -code error -errorcode [list ZIBEL NETLIST $file $cell] \
	    "netlist file $file has no .subckt $cell"
    }
    dict create name $cell file $file ports [regexp -all -inline {\S+} $ports] \
	include ".include $file"
}

# zibel::check::Common --
#	Placeholder values that every check deck of an arc shares.
proc zibel::check::Common {sub arc corner title} {
    dict create TITLE $title MODELS [zibel::deck models $corner] \
	SUBCKT [dict get $sub include] VDD [dict get $corner vdd] \
	INNODE [string tolower [dict get $arc in]] \
	OUTNODE [string tolower [dict get $arc out]] \
	SIDES [zibel::char::Sides $arc [dict get $corner vdd]] \
	INST [zibel::deck instance x1 $sub [Conn $sub]]
}

# zibel::check::libcell --
#	The one cell of a written Liberty file, as the checks read it.
# Arguments: file.
# Result: dict cell, inputs (dict pin -> dict capacitance rise fall),
#	outputs (dict pin -> function), arcs (list of dicts from to sense
#	when tables), tables a dict type -> table.
# Errors: ZIBEL LIBERTY naming the file when it cannot be read or lacks
#	an entry the checks need.
proc zibel::check::libcell {file} {
    variable tables
    set lib [zibel::liberty read $file]
    set cells [zibel::liberty groups $lib cell]
    if {[llength $cells] != 1} {
	return -code error -errorcode [list ZIBEL LIBERTY $file] \
	    "Liberty file $file holds [llength $cells] cells, not one"
    }
    set c [lindex $cells 0]
    set ins {}
    set outs {}
    set arcs {}
    if {[catch {
	foreach pin [zibel::liberty groups $c pin] {
	    set name [lindex $pin 1 0]
	    switch -- [zibel::liberty attr $pin direction] {
		input {
		    dict set ins $name [dict create \
			capacitance [zibel::liberty attr $pin capacitance] \
			rise [zibel::liberty attr $pin rise_capacitance] \
			fall [zibel::liberty attr $pin fall_capacitance]]
		}
		output {
		    dict set outs $name [zibel::liberty attr $pin function]
		    foreach t [zibel::liberty groups $pin timing] {
			set tb {}
			foreach type $tables {
			    dict set tb $type [zibel::liberty table [zibel::liberty group $t $type]]
			}
			lappend arcs [dict create from [zibel::liberty attr $t related_pin] \
			    to $name sense [zibel::liberty attr $t timing_sense] \
			    when [zibel::liberty attr $t when {}] tables $tb]
		    }
		}
		default {
		    error "pin $name has direction [zibel::liberty attr $pin direction]"
		}
	    }
	}
    } err]} {
	return -code error -errorcode [list ZIBEL LIBERTY $file] \
	    "Liberty file $file: $err"
    }
    dict create cell [lindex $c 1 0] inputs $ins outputs $outs arcs $arcs
}

# zibel::check::Context --
#	What a check of one written file works with: the char result it was
#	written from, the file as read back, the netlist as the check decks
#	take it, and a fresh run folder for the check's decks.
# Arguments: out, corner, cell, view, file; kind, the check's name.
# Result: dict r mine sub dir.
proc zibel::check::Context {out corner cell view file kind} {
    set r [zibel::flow load $out $corner $cell $view]
    set dir [file join $out $corner runs check_${kind}_${cell}_$view]
    file delete -force $dir
    dict create r $r mine [libcell $file] sub [Sub [dict get $r netlist] $cell] dir $dir
}

# zibel::check::ArcOf --
#	The arc of a char result that a Liberty arc stands for.
proc zibel::check::ArcOf {r la} {
    foreach a [dict get $r arcs] {
	set arc [dict get $a arc]
	if {[dict get $arc in] eq [dict get $la from] && [dict get $arc out] eq [dict get $la to]
	    && [zibel::cell when $arc] eq [dict get $la when]} {
	    return $a
	}
    }
    return -code error -errorcode [list ZIBEL CHECK ARC] \
	"no characterised arc [dict get $la from] -> [dict get $la to] of [dict get $r cell]"
}

# zibel::check::Written --
#	The written Liberty files of a corner: {cell view file}.
proc zibel::check::Written {out corner} {
    set res {}
    foreach cell [zibel::flow spine] {
	foreach view [zibel::flow views $cell] {
	    set f [zibel::flow libfile $out $corner $cell $view]
	    if {![file exists $f]} {
		return -code error -errorcode [list ZIBEL CHECK MISSING $f] \
		    "Liberty file $f is missing: run \"zibel char\" first"
	    }
	    lappend res [list $cell $view $f]
	}
    }
    return $res
}

# zibel::check::kitmedian --
#	Median relative error of each written table at the kit's grid points
#	against the kit's shipped table of the same cell, arc and type.
# Arguments: out, corner (a name).
# Result: list of rows; limit kit_median_plain or kit_median_extracted.
proc zibel::check::kitmedian {out corner} {
    variable tables
    set c [zibel::spec corner $corner]
    set kitfile [zibel::kit liberty $c]
    set rows {}
    foreach w [Written $out $corner] {
	lassign $w cell view file
	set mine [libcell $file]
	lassign [zibel::liberty cellText $kitfile $cell] head text
	set kit [zibel::liberty parse "library (kit) \{\n$text\n\}" $kitfile]
	set kc [zibel::liberty group $kit cell $cell]
	set limit [zibel::spec limit [expr {$view eq "extracted" ? "kit_median_extracted" : "kit_median_plain"}]]
	foreach la [dict get $mine arcs] {
	    set kt {}
	    foreach t [zibel::liberty groups [zibel::liberty group $kc pin [dict get $la to]] timing] {
		if {[zibel::liberty attr $t related_pin] eq [dict get $la from]
		    && [zibel::liberty attr $t when {}] eq [dict get $la when]} {
		    set kt $t
		}
	    }
	    if {$kt eq {}} {
		return -code error -errorcode [list ZIBEL CHECK KIT $kitfile] \
		    "kit Liberty $kitfile has no arc [dict get $la from] ->\
		    [dict get $la to] of $cell to compare with"
	    }
	    foreach type $tables {
		set k [zibel::liberty table [zibel::liberty group $kt $type]]
		set m [dict get $la tables $type]
		set errs {}
		foreach x1 [dict get $k index_1] row [dict get $k values] {
		    foreach x2 [dict get $k index_2] v $row {
			set y [zibel::table lookup $m $x1 $x2]
			lappend errs [expr {abs($y - $v) / $v}]
		    }
		}
		set med [zibel::fit median $errs]
		lappend rows [Row kitmedian $cell $view "[dict get $la from]->[dict get $la to]" \
		    $type $med $limit [expr {$med <= $limit}] \
		    "[llength $errs] kit grid points, worst [format %.3f [lindex [zibel::fit worst $errs] 0]]"]
	    }
	}
    }
    return $rows
}

# zibel::check::unseenpoints --
#	Points that a fit never saw: off the sweep grid and off the written
#	index in both axes, some inside the last interval of each axis.
#	Drawn from a fixed seed, so every run judges the same points.
# Arguments: index1, index2 (the written index), grid (the sweep grid
#	dict slews loads), seed.
# Result: list of {s c} (ns, pF).
proc zibel::check::unseenpoints {index1 index2 grid seed} {
    variable unseenCounts
    expr {srand($seed)}
    set s1 [lsort -real -unique [concat $index1 [dict get $grid slews]]]
    set s2 [lsort -real -unique [concat $index2 [dict get $grid loads]]]
    set pts {}
    dict for {kind n} $unseenCounts {
	for {set k 0} {$k < $n} {incr k} {
	    set x [Draw $s1 [expr {$kind in {lastslew lastboth}}]]
	    set y [Draw $s2 [expr {$kind in {lastload lastboth}}]]
	    lappend pts [list $x $y]
	}
    }
    return $pts
}

# zibel::check::Draw --
#	A value inside an interval of a sorted list of known values, at least
#	10 % of the interval away from both ends: the last interval when
#	last is 1, otherwise any interval but the last.
proc zibel::check::Draw {known last} {
    set n [llength $known]
    if {$last} {
	set i [expr {$n - 2}]
    } else {
	set i [expr {int(rand() * ($n - 2))}]
    }
    set a [lindex $known $i]
    set b [lindex $known [expr {$i + 1}]]
    set f [expr {0.1 + 0.8 * rand()}]
    format %.5g [expr {$a + $f * ($b - $a)}]
}

# zibel::check::CheckJobs --
#	Independent arc-check decks, one per point and input edge.
# Arguments: sub, r (char result), arc, corner, points, tag.
# Result: list of jobs; each has keys point and edge (input edge).
proc zibel::check::CheckJobs {sub r arc corner points tag} {
    set th [zibel::char::Thresholds $corner]
    set vdd [dict get $corner vdd]
    set cin [dict get $r caps [dict get $arc in] max]
    set jobs {}
    set k 0
    foreach p $points {
	lassign $p s c
	foreach edge {rise fall} {
	    set ramp [expr {$s / ([dict get $th hi] - [dict get $th lo])}]
	    set settle [expr {$ramp + 1.0 + 0.04 * $c / $cin}]
	    set v [Common $sub $arc $corner \
		"[dict get $r cell] [dict get $arc id] ([dict get $r view]), input $edge, $s ns, $c pF"]
	    dict set v V0 [expr {$edge eq "rise" ? 0 : $vdd}]
	    dict set v V1 [expr {$edge eq "rise" ? $vdd : 0}]
	    dict set v RAMP [format %.6g $ramp]
	    dict set v LOAD $c
	    dict set v TSTOP [format %.6g [expr {0.1 + $settle}]]
	    dict set v TLAST [format %.6g [expr {0.1 + 0.99 * $settle}]]
	    dict set v TMAX [format %.6g [expr {min($ramp / 40.0, $settle / 400.0)}]]
	    dict set v VIN [expr {$vdd * [dict get $th in]}]
	    dict set v VOUT [expr {$vdd * [dict get $th out]}]
	    dict set v VLO [expr {$vdd * [dict get $th lo]}]
	    dict set v VHI [expr {$vdd * [dict get $th hi]}]
	    lappend jobs [dict create name ${tag}_${k}_$edge \
		deck [zibel::deck render arc_check $v] \
		expect {vbefore vafter tin tout tlo thi} point $p edge $edge]
	}
	incr k
    }
    return $jobs
}

# zibel::check::Measured --
#	What the check decks measured, labelled by the output edge each run
#	showed.
# Arguments: jobs, res, vdd.
# Result: dict type -> list of values in the order of the points
#	(cell_rise ... fall_transition).
proc zibel::check::Measured {jobs res vdd} {
    set out {}
    foreach job $jobs {
	set r [dict get $res [dict get $job name]]
	set before [dict get $r vbefore]
	set after [dict get $r vafter]
	if {$before < 0.1 * $vdd && $after > 0.9 * $vdd} {
	    set oedge rise
	} elseif {$before > 0.9 * $vdd && $after < 0.1 * $vdd} {
	    set oedge fall
	} else {
	    return -code error -errorcode [list ZIBEL MEASURE [dict get $job name]] \
		"deck [dict get $job name].sp: output went from $before V to $after V,\
		not from rail to rail"
	}
	dict lappend out cell_$oedge [expr {([dict get $r tout] - [dict get $r tin]) * 1e9}]
	dict lappend out ${oedge}_transition [expr {abs([dict get $r thi] - [dict get $r tlo]) * 1e9}]
    }
    return $out
}

# zibel::check::TableRows --
#	Rows of the four tables of one arc judged at points against the
#	check decks' values, with the unseen-point limits: the value of a
#	row is the worst error over its allowance (at most 1 passes).
# Arguments: check, cell, view, arc (names for the rows); pts, list of
#	{s c}; written, sim: dicts table -> values in the order of pts.
# Result: four rows.
proc zibel::check::TableRows {check cell view arc pts written sim} {
    variable tables
    set rel [zibel::spec limit unseen_worst_rel]
    set abs [zibel::spec limit unseen_worst_abs]
    set rows {}
    foreach type $tables {
	set scores {}
	foreach y [dict get $written $type] ref [dict get $sim $type] {
	    lappend scores [score $y $ref $rel $abs]
	}
	lassign [zibel::fit worst $scores] worst i
	set y [lindex [dict get $written $type] $i]
	set ref [lindex [dict get $sim $type] $i]
	lappend rows [Row $check $cell $view $arc $type $worst 1 [expr {$worst <= 1}] \
	    [format "worst at %s ns, %s pF: written %.5f ns, ngspice %.5f ns (%+.2f %%, %+.2f ps) over %d points" \
	    {*}[lindex $pts $i] $y $ref [expr {100.0 * ($y - $ref) / $ref}] \
	    [expr {1000.0 * ($y - $ref)}] [llength $pts]]]
    }
    return $rows
}

# zibel::check::unseen --
#	The unseen-point check of every written arc and edge.
# Arguments: out, corner.
# Result: list of rows, value the worst score (error over allowance,
#	pass at most 1), detail the worst point's error.
proc zibel::check::unseen {out corner} {
    variable unseenSeed
    set c [zibel::spec corner $corner]
    set rows {}
    foreach w [Written $out $corner] {
	lassign $w cell view file
	set ctx [Context $out $corner $cell $view $file unseen]
	dict with ctx {}
	foreach la [dict get $mine arcs] {
	    set a [ArcOf $r $la]
	    set arc [dict get $a arc]
	    set t [dict get $la tables cell_rise]
	    set pts [unseenpoints [dict get $t index_1] [dict get $t index_2] \
		[dict get $r grid] $unseenSeed]
	    set jobs [CheckJobs $sub $r $arc $c $pts unseen_[dict get $arc id]]
	    set res [zibel::run batch $jobs -dir $dir -label "unseen points $cell [dict get $arc id]"]
	    set sim [Measured $jobs $res [dict get $c vdd]]
	    set sta [zibel::sta lookup [list $file] $cell [dict get $la from] [dict get $la to] $pts \
		[file join $dir sta_[dict get $arc id]]]
	    lappend rows {*}[TableRows unseen $cell $view [dict get $arc id] $pts $sta $sim]
	}
    }
    return $rows
}

# zibel::check::OnGrid --
#	Grid points of a written table at which the table check runs: four
#	index pairs spread over the table, both ends included.
# Arguments: t, a table.
# Result: list of {s c}.
proc zibel::check::OnGrid {t} {
    set i1 [dict get $t index_1]
    set i2 [dict get $t index_2]
    set n1 [expr {[llength $i1] - 1}]
    set n2 [expr {[llength $i2] - 1}]
    set pts {}
    foreach {f1 f2} {0.2 0.2 0.5 1.0 1.0 0.5 0.8 0.8} {
	lappend pts [list [lindex $i1 [expr {round($f1 * $n1)}]] \
	    [lindex $i2 [expr {round($f2 * $n2)}]]]
    }
    return $pts
}

# zibel::check::AcCap --
#	A pin's capacitance by AC runs over its DC bias (templates/
#	pincap_ac.sp.tmpl): the integral of C(V) over the swing over the
#	supply, which is the charge of a slow full swing.
# Arguments: sub, arc (for the side inputs), corner, dir, tag.
# Result: capacitance in pF.
proc zibel::check::AcCap {sub arc corner dir tag} {
    set vdd [dict get $corner vdd]
    set n 120
    set bias {}
    set expect {}
    for {set i 0} {$i <= $n} {incr i} {
	lappend bias [format %.6g [expr {$vdd * $i / $n}]]
	lappend expect c_$i
    }
    set v [Common $sub $arc $corner "[dict get $sub name] pin [dict get $arc in]"]
    dict set v CLOAD 5f
    dict set v FREQ 1e6
    dict set v BIAS $bias
    set res [dict get [zibel::run batch [list [dict create name $tag \
	deck [zibel::deck render pincap_ac $v] expect $expect]] \
	-dir $dir -progress 0] $tag]
    set q 0.0
    for {set i 0} {$i < $n} {incr i} {
	set q [expr {$q + 0.5 * ([dict get $res c_$i] + [dict get $res c_[expr {$i + 1}]]) * $vdd / $n}]
    }
    expr {$q / $vdd * 1e12}
}

# zibel::check::Walk --
#	Runs the function-check deck of a cell: one transient that walks the
#	inputs through every vector, the outputs read at the end of each.
# Arguments: sub, ins, outs, corner, dir.
# Result: list of {vector outputs} as in a truth table.
proc zibel::check::Walk {sub ins outs corner dir} {
    set vdd [dict get $corner vdd]
    set vecs [zibel::cell vectors $ins]
    set sources {}
    foreach p $ins {
	set pwl {}
	set k 0
	set prev 0
	foreach v $vecs {
	    set b [dict get $v $p]
	    lappend pwl [format %.4gn [expr {2.0 * $k}]] [expr {$prev * $vdd}] \
		[format %.4gn [expr {2.0 * $k + 0.05}]] [expr {$b * $vdd}]
	    set prev $b
	    incr k
	}
	lappend sources "v_[string tolower $p] [string tolower $p] 0 pwl([join $pwl { }])"
    }
    set loads [lmap p $outs {string cat "cl_[string tolower $p] [string tolower $p] 0 5f"}]
    set measures {}
    set expect {}
    set k 0
    foreach v $vecs {
	foreach p $outs {
	    lappend measures ".measure tran y_${p}_$k find v([string tolower $p]) at=[format %.4gn [expr {2.0 * $k + 1.9}]]"
	    lappend expect y_${p}_$k
	}
	incr k
    }
    set name walk_[dict get $sub name]
    set deck [zibel::deck render truth_check [dict create \
	TITLE "[dict get $sub name] at [dict get $corner name]" \
	MODELS [zibel::deck models $corner] SUBCKT [dict get $sub include] \
	VDD $vdd SOURCES [join $sources \n] \
	INST [zibel::deck instance x1 $sub [Conn $sub]] \
	LOADS [join $loads \n] TSTOP [expr {2.0 * [llength $vecs]}] \
	MEASURES [join $measures \n]]]
    set res [dict get [zibel::run batch [list [dict create name $name deck $deck \
	expect $expect]] -dir $dir -progress 0] $name]
    set truth {}
    set k 0
    foreach v $vecs {
	set o {}
	foreach p $outs {
	    set x [dict get $res y_${p}_$k]
	    set b [zibel::cell level $x $vdd]
	    if {$b eq {}} {
		return -code error -errorcode [list ZIBEL MEASURE $dir/$name.sp] \
		    "deck $name.sp in $dir: output $p at $x V for inputs $v"
	    }
	    dict set o $p $b
	}
	lappend truth [list $v $o]
	incr k
    }
    return $truth
}

# zibel::check::Sense --
#	The timing sense of an arc read from a measured truth table: how the
#	output moves when the input rises with the side inputs of "when" (or,
#	with no condition, in every state that makes the arc sensitive).
# Result: positive_unate, negative_unate, non_unate, or "none" when the
#	output never follows.
proc zibel::check::Sense {truth from to when} {
    set table {}
    foreach row $truth {
	dict set table [lindex $row 0] [lindex $row 1]
    }
    set seen {}
    foreach row $truth {
	lassign $row v
	if {[dict get $v $from] != 0} {
	    continue
	}
	if {$when ne {} && ![zibel::cell evaluate $when $v]} {
	    continue
	}
	set v1 $v
	dict set v1 $from 1
	set y0 [dict get $table $v $to]
	set y1 [dict get $table $v1 $to]
	if {$y0 != $y1} {
	    dict set seen [expr {$y1 ? "positive_unate" : "negative_unate"}] 1
	}
    }
    switch -- [dict size $seen] {
	0 { return none }
	1 { return [lindex [dict keys $seen] 0] }
	default { return non_unate }
    }
}

# zibel::check::entries --
#	Each entry type of every written file against an independent deck:
#	capacitance, rise_capacitance and fall_capacitance against AC runs
#	(cap_rel, cap_abs); the four tables at grid points of their own
#	against the arc-check deck (unseen_worst_rel, unseen_worst_abs);
#	timing_sense and function against a transient vector walk.
# Arguments: out, corner.
# Result: list of rows.
proc zibel::check::entries {out corner} {
    variable tables
    set c [zibel::spec corner $corner]
    set crel [zibel::spec limit cap_rel]
    set cabs [zibel::spec limit cap_abs]
    set rows {}
    foreach w [Written $out $corner] {
	lassign $w cell view file
	set ctx [Context $out $corner $cell $view $file entries]
	dict with ctx {}
	set ins [dict keys [dict get $mine inputs]]
	set outs [dict keys [dict get $mine outputs]]
	set ports [lsort [dict get $sub ports]]
	if {[lsort [concat $ins $outs VDD VSS]] ne $ports} {
	    return -code error -errorcode [list ZIBEL CHECK PINS $file] \
		"Liberty file $file: pins $ins / $outs are not the ports of\
		[dict get $r netlist] ($ports)"
	}
	# Capacitance.
	dict for {pin cap} [dict get $mine inputs] {
	    set arc {}
	    foreach a [dict get $r arcs] {
		if {[dict get $a arc in] eq $pin} {
		    set arc [dict get $a arc]
		    break
		}
	    }
	    set ac [AcCap $sub $arc $c $dir ac_$pin]
	    foreach key {capacitance rise fall} {
		set y [dict get $cap $key]
		set s [score $y $ac $crel $cabs]
		set name [expr {$key eq "capacitance" ? "capacitance" : "${key}_capacitance"}]
		lappend rows [Row capacitance $cell $view $pin $name $s 1 [expr {$s <= 1}] \
		    [format "written %.6g pF, AC %.6g pF (%+.2f %%)" $y $ac [expr {100.0 * ($y - $ac) / $ac}]]]
	    }
	}
	# Function and timing sense.
	set truth [Walk $sub $ins $outs $c $dir]
	dict for {pin func} [dict get $mine outputs] {
	    set bad {}
	    foreach row $truth {
		lassign $row v o
		if {[zibel::cell evaluate $func $v] != [dict get $o $pin]} {
			lappend bad $v
		}
	    }
	    lappend rows [Row function $cell $view $pin function [llength $bad] 0 \
		[expr {![llength $bad]}] "\"$func\" against [llength $truth] vectors; wrong at: $bad"]
	}
	foreach la [dict get $mine arcs] {
	    set measured [Sense $truth [dict get $la from] [dict get $la to] [dict get $la when]]
	    set written [dict get $la sense]
	    lappend rows [Row sense $cell $view "[dict get $la from]->[dict get $la to]" \
		timing_sense [expr {$measured eq $written ? 0 : 1}] 0 \
		[expr {$measured eq $written}] "written $written, measured $measured"]
	}
	# The four tables at grid points of their own.
	foreach la [dict get $mine arcs] {
	    set a [ArcOf $r $la]
	    set arc [dict get $a arc]
	    set pts [OnGrid [dict get $la tables cell_rise]]
	    set jobs [CheckJobs $sub $r $arc $c $pts grid_[dict get $arc id]]
	    set res [zibel::run batch $jobs -dir $dir -label "table check $cell [dict get $arc id]"]
	    set sim [Measured $jobs $res [dict get $c vdd]]
	    set written {}
	    foreach type $tables {
		dict set written $type [lmap p $pts {
		    zibel::table lookup [dict get $la tables $type] {*}$p
		}]
	    }
	    lappend rows {*}[TableRows table $cell $view [dict get $arc id] $pts $written $sim]
	}
    }
    return $rows
}

# zibel::check::Conn --
#	Port -> node map of an instance in a check deck: nodes named after
#	the ports in lower case.
proc zibel::check::Conn {sub} {
    set conn {}
    foreach p [dict get $sub ports] {
	dict set conn $p [string tolower $p]
    }
    return $conn
}

# zibel::check::Chain --
#	The stages of a structural Verilog netlist of kit cells with named
#	port connections; 1'b1 and 1'b0 become the supply nodes.  Every
#	statement of the module must be a port or wire declaration or such
#	an instance.
# Arguments: file.
# Result: dict top (the module's name) stages {{inst cell conn} ...},
#	conn a dict pin -> net.
# Errors: ZIBEL CHECK VERILOG naming the file (and line) for anything
#	else.
proc zibel::check::Chain {file} {
    if {![file readable $file]} {
	return -code error -errorcode [list ZIBEL CHECK VERILOG $file] \
	    "Verilog file $file cannot be read"
    }
    set f [open $file r]
    set text [read $f]
    close $f
    regsub -all {//[^\n]*} $text {} text
    if {![regexp {\mmodule\s+(\w+)} $text -> top]} {
	return -code error -errorcode [list ZIBEL CHECK VERILOG $file] \
	    "Verilog file $file holds no module"
    }
    set stages {}
    set at 0
    foreach stmt [split $text ";"] {
	set line [expr {1 + [regexp -all \n [string range $text 0 [expr {$at - 1}]]]}]
	incr at [expr {[string length $stmt] + 1}]
	set st [string trim $stmt]
	if {$st eq {} || [regexp {^(module|input|output|wire|endmodule)\M} $st]} {
	    continue
	}
	if {![regexp {^(\w+)\s+(\w+)\s*\((.*)\)$} $st -> cell inst body]
	    || ![string match sg13g2_* $cell]} {
	    incr line [regexp -all \n [string range $stmt 0 [expr {[string length $stmt] - [string length [string trimleft $stmt]]}]]]
	    return -code error -errorcode [list ZIBEL CHECK VERILOG $file $line] \
		"Verilog file $file, line $line: cannot read \"[regsub -all {\s+} $st { }]\"\
		as an instance of a kit cell"
	}
	set conn {}
	foreach {m pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^)\s]+)\s*\)} $body] {
	    switch -- $net {
		1'b1 { set net vdd }
		1'b0 { set net vss }
	    }
	    dict set conn $pin $net
	}
	lappend stages [list $inst $cell $conn]
    }
    if {![llength $stages]} {
	return -code error -errorcode [list ZIBEL CHECK VERILOG $file] \
	    "Verilog file $file holds no kit cell instance"
    }
    dict create top $top stages $stages
}

# zibel::check::PathSpice --
#	The chain simulated in ngspice from the cells' plain netlists with
#	the constraints of the Zibel specification, section 4.6.
# Arguments: stages (Chain), outputs (dict cell -> dict pin -> function,
#	from the written files), corner (a dict), dir.
# Result: dict rise fall (path delay for a rising and a falling input,
#	ns) and cross: dict net -> {t_rise_event t_fall_event} (ns).
proc zibel::check::PathSpice {stages outputs corner dir} {
    set sdc [zibel::spec sdc]
    set th [zibel::char::Thresholds $corner]
    set vdd [dict get $corner vdd]
    set slew [dict get $sdc input_transition]
    set ramp [expr {$slew / ([dict get $th hi] - [dict get $th lo])}]
    set subs {}
    set insts {}
    set nets {in}
    foreach st $stages {
	lassign $st inst cell conn
	if {![dict exists $subs $cell]} {
	    dict set subs $cell [Sub [zibel::kit path stdspice] $cell]
	}
	set sub [dict get $subs $cell]
	set map {VDD vdd VSS vss}
	dict for {pin net} $conn {
	    dict set map $pin $net
	}
	lappend insts [zibel::deck instance x$inst $sub $map]
	set o [dict keys [dict get $outputs $cell]]
	if {[llength $o] != 1 || ![dict exists $conn [lindex $o 0]]} {
	    return -code error -errorcode [list ZIBEL CHECK VERILOG $inst] \
		"chain stage $inst ($cell) must connect its one output ($o)"
	}
	lappend nets [dict get $conn [lindex $o 0]]
    }
    set half 10.0
    set t2 [expr {0.5 + $ramp}]
    set t3 [expr {0.5 + $half}]
    set t4 [expr {$t3 + $ramp}]
    set tstop [expr {$t3 + $half}]
    set vmid [expr {$vdd * [dict get $th in]}]
    set measures {}
    set expect {}
    foreach n $nets {
	foreach k {1 2} {
	    lappend measures "meas tran t_${n}_$k when v($n)=$vmid cross=$k" \
		"echo \"ZIBEL t_${n}_$k \$&t_${n}_$k\""
	    lappend expect t_${n}_$k
	}
    }
    set subtext ".include [zibel::kit path stdspice]"
    set deck [zibel::deck render chain [dict create TITLE "[llength $stages] stages at [dict get $corner name]" \
	MODELS [zibel::deck models $corner] SUBCKTS $subtext VDD $vdd \
	SLEW $slew LOAD [dict get $sdc load] T2 $t2 T3 $t3 T4 $t4 TSTOP $tstop \
	TMAX [expr {$ramp / 40.0}] INSTANCES [join $insts \n] \
	MEASURES [join $measures \n]]]
    set res [dict get [zibel::run batch [list [dict create name chain deck $deck \
	expect $expect]] -dir $dir -progress 0] chain]
    set cross {}
    foreach n $nets {
	dict set cross $n [list [expr {[dict get $res t_${n}_1] * 1e9}] [expr {[dict get $res t_${n}_2] * 1e9}]]
    }
    set last [lindex $nets end]
    dict create rise [expr {[lindex [dict get $cross $last] 0] - [lindex [dict get $cross in] 0]}] \
	fall [expr {[lindex [dict get $cross $last] 1] - [lindex [dict get $cross in] 1]}] \
	cross $cross nets $nets
}

# zibel::check::path --
#	The timed path: OpenSTA's path delay on the written Liberty files
#	against ngspice of the same chain, for a rising and a falling input
#	(path_worst_rel).  Per-stage errors go in the detail.
# Arguments: out, corner; verilog, the chain (default sta/chain4.v).
# Result: list of rows (one per input edge, and one per stage and edge
#	that is reported but not judged).
proc zibel::check::path {out corner {verilog {}}} {
    if {$verilog eq {}} {
	set verilog [file join $::zibel::check::root sta chain4.v]
    }
    set c [zibel::spec corner $corner]
    set limit [zibel::spec limit path_worst_rel]
    set chain [Chain $verilog]
    set stages [dict get $chain stages]
    set libs {}
    set outputs {}
    foreach st $stages {
	set f [zibel::flow libfile $out $corner [lindex $st 1] plain]
	if {![file exists $f]} {
	    return -code error -errorcode [list ZIBEL CHECK MISSING $f] \
		"Liberty file $f of the path is missing"
	}
	if {$f ni $libs} {
	    lappend libs $f
	    dict set outputs [lindex $st 1] [dict get [libcell $f] outputs]
	}
    }
    set dir [file join $out $corner runs check_path]
    file delete -force $dir
    set sp [PathSpice $stages $outputs $c $dir]
    set sta [zibel::sta path $libs $verilog [dict get $chain top] \
	[file join $::zibel::check::root sta chain.sdc] [file join $dir sta]]
    set rows {}
    foreach edge {rise fall} k {0 1} {
	set y [dict get $sta $edge]
	set ref [dict get $sp $edge]
	set e [expr {abs($y - $ref) / $ref}]
	set detail [format "OpenSTA %.5f ns, ngspice %.5f ns (%+.2f %%); stages, report_dcalc/ngspice:" $y $ref [expr {100.0 * ($y - $ref) / $ref}]]
	set nets [dict get $sp nets]
	set i 0
	foreach st [dict get $sta stages] {
	    set a [lindex [dict get $sp cross [lindex $nets $i]] $k]
	    set b [lindex [dict get $sp cross [lindex $nets [expr {$i + 1}]]] $k]
	    set d [expr {$b - $a}]
	    set ds [dict get $st dcalc_$edge]
	    append detail [format " %s %.5f/%.5f (%+.1f %%)" [dict get $st inst] \
		$ds $d [expr {100.0 * ($ds - $d) / $d}]]
	    incr i
	}
	lappend rows [Row path chain4 plain "in->out" "input $edge" $e $limit [expr {$e <= $limit}] $detail]
    }
    return $rows
}

# zibel::check::EffortPoints --
#	Where the effort check judges a cell's effort lines: the fastest
#	input transition of the sweep, at the geometric means of the
#	neighbouring sweep loads of its upper half.
# Arguments: r, a char result.
# Result: list of {s c} (ns, pF).
proc zibel::check::EffortPoints {r} {
    set smin [lindex [dict get $r grid slews] 0]
    set loads [dict get $r grid loads]
    set n [llength $loads]
    set pts {}
    for {set i [expr {$n - 4}]} {$i < $n - 1} {incr i} {
	set cl [format %.5g [expr {sqrt([lindex $loads $i] * [lindex $loads [expr {$i + 1}]])}]]
	lappend pts [list $smin $cl]
    }
    return $pts
}

# zibel::check::effort --
#	The reported effort numbers against independent runs: for each arc
#	and edge, the effort line tau (g h + p) at the fastest input
#	transition of the sweep is judged at three loads the sweep never ran
#	(geometric means of neighbouring sweep loads in its upper half,
#	where a straight line in h holds), simulated by the arc-check deck,
#	against unseen_worst_rel.  That catches a factor of 2 in g or p, or a
#	swapped edge where rise and fall differ by more than 5 %.  tau itself
#	is judged against the mean of sg13g2_inv_1's rise and fall slopes
#	between the two largest of those loads.
# Arguments: out, corner.
# Result: rows, one per arc and edge and one for tau, value the worst
#	relative error.
proc zibel::check::effort {out corner} {
    set c [zibel::spec corner $corner]
    set limit [zibel::spec limit unseen_worst_rel]
    set tau [zibel::flow tau [zibel::flow load $out $corner sg13g2_inv_1 plain]]
    set rows {}
    set slopes {}
    foreach w [Written $out $corner] {
	lassign $w cell view file
	set ctx [Context $out $corner $cell $view $file effort]
	dict with ctx {}
	set pts [EffortPoints $r]
	foreach a [dict get $r arcs] {
	    set arc [dict get $a arc]
	    set jobs [CheckJobs $sub $r $arc $c $pts effort_[dict get $arc id]]
	    set res [zibel::run batch $jobs -dir $dir -label "effort check $cell [dict get $arc id]"]
	    set sim [Measured $jobs $res [dict get $c vdd]]
	    foreach edge {rise fall} {
		lassign [zibel::effort gp [dict get $a lines cell_$edge] $tau] g p
		set errs {}
		foreach pt $pts ref [dict get $sim cell_$edge] {
		    set h [expr {[lindex $pt 1] / [dict get $a cin]}]
		    lappend errs [expr {abs($tau * ($g * $h + $p) - $ref) / abs($ref)}]
		}
		if {$cell eq "sg13g2_inv_1" && $view eq "plain"} {
		    # The slope of the two largest loads, for tau.
		    lassign [lrange $pts end-1 end] p1 p2
		    lassign [lrange [dict get $sim cell_$edge] end-1 end] d1 d2
		    lappend slopes [expr {($d2 - $d1) * [dict get $a cin] / ([lindex $p2 1] - [lindex $p1 1])}]
		}
		lassign [zibel::fit worst $errs] worst i
		lappend rows [Row effort $cell $view [dict get $arc id] "g, p $edge" $worst $limit \
		    [expr {$worst <= $limit}] [format "tau %.3f ps, g %.3f, p %.3f; worst at %s pF: line %.5f ns, ngspice %.5f ns" \
		    [expr {1000 * $tau}] $g $p [lindex $pts $i 1] \
		    [expr {$tau * ($g * [lindex $pts $i 1] / [dict get $a cin] + $p)}] [lindex [dict get $sim cell_$edge] $i]]]
	    }
	}
    }
    # tau: the mean of sg13g2_inv_1's rise and fall slopes from the
    # independent runs, against the tau reported.
    if {[llength $slopes] != 2} {
	return -code error -errorcode {ZIBEL CHECK TAU} \
	    "the effort check found [llength $slopes] slopes of sg13g2_inv_1 (plain), not 2"
    }
    set t2 [expr {0.5 * ([lindex $slopes 0] + [lindex $slopes 1])}]
    set e [expr {abs($tau - $t2) / $t2}]
    lappend rows [Row effort sg13g2_inv_1 plain A_Y tau $e $limit [expr {$e <= $limit}] \
	[format "tau %.3f ps written, %.3f ps from the slopes of independent runs" \
	[expr {1000 * $tau}] [expr {1000 * $t2}]]]
    return $rows
}

package provide zibel::check 0.1
