# char.tcl --
#
#	Characterisation of one cell in one view at one corner: its logic
#	(cell.tcl), the capacitance of each input pin, an arc sweep per arc
#	over a grid of input transitions and loads, the effort fits of each
#	arc and edge (effort.tcl), the NLDM tables built from those fits
#	over the kit's index range for the cell (Zibel specification, 2.5),
#	and the leakage power of each input state, from one DC operating
#	point of the cell alone per state (templates/leakage.sp.tmpl).
#
#	Data representation: the result is a dict
#	    cell view corner area logic
#	    caps     dict pin -> dict rise fall max (pF)
#	    kitindex dict index_1 index_2 (the kit's table index of the cell)
#	    grid     dict slews loads (what the sweep ran; ns, pF)
#	    arcs     list of dicts: arc (cell.tcl) cin points models lines tables
#	             lines: dict cell_rise|cell_fall -> effort line
#	             points: dict table -> list of {s C y} (ns, pF, ns)
#	             models: dict table -> effort model (h = C / cin)
#	             tables: dict table -> table (table.tcl)
#	    runs     how many ngspice transients the sweep made
#	    leakage  list of {when value}: the leakage power of each input
#	             state (W), in the binary order of the inputs; when is the
#	             state in Liberty's syntax over the inputs, e.g. "!A&B"
#	Tables are named as Liberty names them: cell_rise cell_fall
#	rise_transition fall_transition.

package require zibel::cell
package require zibel::deck
package require zibel::effort
package require zibel::kit
package require zibel::netlist
package require zibel::run
package require zibel::spec
package require zibel::stim
package require zibel::table

namespace eval zibel::char {
    namespace export cell pincap sweep kitindex grid tables arcjobs \
	leakage leakjobs leakread points capacities
    namespace ensemble create

    variable tables {cell_rise cell_fall rise_transition fall_transition}
    # The sweep grid: slews geometric over the kit's index range; loads
    # the kit's smallest and a geometric run from 1/60 of its largest.
    variable gridSize {slews 7 loads 7}
    # The sweep grid of the project's own cells (the BiCMOS buffers),
    # geometric over both whole ranges of the index: their delay bends
    # where Q1 takes over and their rising output has two slopes, which
    # the kit cells' 7 x 7 layout of the grid does not follow.  The
    # unseen-point and grid checks of every run judge the grid chosen.
    variable ownGrid {slews 9 loads 11}
    # Conditions of the pin-capacitance deck (templates/pincap.sp.tmpl):
    # the input transition is the smallest of the kit's index for the
    # cell, so that the pin's own output has hardly moved while the pin
    # crosses the slew thresholds; the load is this share of the largest
    # load of that index, so that it follows the cell's drive.
    variable capLoadShare [expr {1.0 / 60}]
    # Share of the unseen-point allowance that table look-up may spend
    # between the written index values (the rest is the model's).
    variable lookupBudget 0.25
    # Settling time allowed per unit of h in the arc deck, ns.
    variable settlePerH 0.04
    # What makes a run of the leakage deck (templates/leakage.sp.tmpl) a
    # failed run although ngspice exits 0.  With tolerances tightened past
    # the template's, the operating point of the buffers fell back to a
    # transient one whose VDD current came out negative; the npn13G2's
    # model prints a NaN in the first Newton steps of the buffers, which
    # gmin stepping then solves (and must solve).
    variable leakReject {
	{{(?i)transient op} "it fell back to a transient operating point"}
	{{(?i)singular matrix} "it met a singular matrix and did not converge after it"
	    {(?i)(gmin|source) stepping completed}}
	{{(?i)received NaN} "a model met a NaN that no stepping solved"
	    {(?i)(gmin|source) stepping completed}}
	{{(?i)iteration limit} "it did not converge"}
	{{(?i)no convergence} "it did not converge"}
	{{(?i)timestep too small} "it did not converge"}
	{{(?i)simulation\(s\) aborted} "it aborted"}
    }
}

# zibel::char::kitindex --
#	The kit's table index for a cell at a corner: index_1 and index_2 of
#	the first timing table of its first output.  One of the project's
#	own cells takes the index of the kit cell named for it in
#	zibel::cell's table of own cells.
# Arguments: cell; corner, a corner dict with its header.
# Result: dict index_1 index_2.
proc zibel::char::kitindex {cell corner} {
    if {[zibel::cell own $cell]} {
	set cell [zibel::cell own $cell index]
    }
    zibel::kit index [dict get $corner header] $cell
}

# zibel::char::Geometric --
#	n values from a to b, evenly spaced in log.
proc zibel::char::Geometric {a b n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {
	lappend out [format %.5g [expr {$a * ($b / $a) ** (double($i) / ($n - 1))}]]
    }
    return $out
}

# zibel::char::grid --
#	The sweep grid over a kit index: for a kit cell, gridSize input
#	transitions geometric over index_1, and the smallest load of index_2
#	followed by a geometric run from 1/60 of its largest; for one of
#	the project's own cells, ownGrid, geometric over both whole ranges.
# Arguments: kitindex; cell (optional).
# Result: dict slews loads.
proc zibel::char::grid {kitindex {cell {}}} {
    variable gridSize
    variable ownGrid
    set i1 [dict get $kitindex index_1]
    set i2 [dict get $kitindex index_2]
    set cmax [lindex $i2 end]
    if {$cell ne {} && [zibel::cell own $cell]} {
	set slews [Geometric [lindex $i1 0] [lindex $i1 end] [dict get $ownGrid slews]]
	set loads [Geometric [lindex $i2 0] $cmax [dict get $ownGrid loads]]
	return [dict create slews $slews loads $loads]
    }
    set slews [Geometric [lindex $i1 0] [lindex $i1 end] [dict get $gridSize slews]]
    set loads [list [lindex $i2 0] {*}[Geometric [expr {$cmax / 60.0}] $cmax \
	[expr {[dict get $gridSize loads] - 1}]]]
    dict create slews $slews loads $loads
}

# zibel::char::Sides --
#	DC sources holding an arc's side inputs.
proc zibel::char::Sides {arc vdd} {
    set out {}
    dict for {p b} [dict get $arc side] {
	lappend out "v_[string tolower $p] [string tolower $p] 0 dc [expr {$b * $vdd}]"
    }
    if {![llength $out]} {
	return "* no side inputs"
    }
    join $out \n
}

# zibel::char::Common --
#	Placeholder values every arc deck shares.
proc zibel::char::Common {sub arc corner title} {
    dict create TITLE $title MODELS [zibel::deck models $corner] \
	SUBCKT [zibel::netlist::text $sub] VDD [dict get $corner vdd] \
	INNODE [string tolower [dict get $arc in]] \
	OUTNODE [string tolower [dict get $arc out]] \
	SIDES [Sides $arc [dict get $corner vdd]] \
	INST [zibel::deck instance x1 $sub [zibel::cell::connections $sub]]
}

# zibel::char::capacities --
#	The capacitances of one input pin as a char result holds them; the
#	one written as the pin's capacitance is the greater of rise and fall.
# Arguments: rise, fall (pF).
# Result: dict rise fall max (pF).
proc zibel::char::capacities {rise fall} {
    dict create rise $rise fall $fall max [expr {max($rise, $fall)}]
}

# zibel::char::pincap --
#	Rise and fall capacitance of each input pin (templates/pincap.sp.tmpl):
#	the charge the pin takes while it crosses from one slew threshold of
#	the kit's header to the other, over the voltage between them, on a
#	rising and on a falling linear ramp of the smallest input transition
#	of the kit's index for the cell, with the side inputs of the first arc
#	through the pin and a load of capLoadShare of the index's largest.
#	The output must have switched and settled after each edge.
# Arguments: sub, logic, corner, dir.
# Result: dict pin -> dict rise fall max (pF).
proc zibel::char::pincap {sub logic corner dir} {
    variable capLoadShare
    set vdd [dict get $corner vdd]
    set jobs {}
    set cell [dict get $sub name]
    set kidx [kitindex $cell $corner]
    set capSlew [lindex [dict get $kidx index_1] 0]
    set capLoad [format %.6ge-12 [expr {[lindex [dict get $kidx index_2] end] * $capLoadShare}]]
    set arcs {}
    foreach pin [dict get $logic inputs] {
	set arc {}
	foreach a [dict get $logic arcs] {
	    if {[dict get $a in] eq $pin} {
		set arc $a
		break
	    }
	}
	if {$arc eq {}} {
	    return -code error -errorcode [list ZIBEL CHAR $cell $pin] \
		"$cell: input $pin reaches no output"
	}
	dict set arcs $pin $arc
	set st [zibel::stim edge $corner $capSlew]
	set ramp [dict get $st RAMP]
	set t2 [expr {0.2 + $ramp}]
	set t3 [expr {$t2 + 3.0}]
	set t4 [expr {$t3 + $ramp}]
	set tend [expr {$t4 + 3.0}]
	set v [Common $sub $arc $corner "$cell pin $pin ([dict get $logic view]) at [dict get $corner name]"]
	dict set v SLEW $capSlew
	dict set v CLOAD $capLoad
	dict set v T2 $t2
	dict set v T3 $t3
	dict set v T4 $t4
	dict set v TEND $tend
	dict set v TLAST [expr {$tend - 0.01}]
	dict set v TMAX [expr {$ramp / 40.0}]
	dict set v VLO [dict get $st VLO]
	dict set v VHI [dict get $st VHI]
	lappend jobs [dict create name pincap_${cell}_[dict get $logic view]_$pin \
	    deck [zibel::deck render pincap $v] \
	    expect {crise cfall vr vf}]
    }
    set res [zibel::run batch $jobs -dir $dir -label "pin capacitance $cell"]
    set caps {}
    foreach pin [dict get $logic inputs] {
	set name pincap_${cell}_[dict get $logic view]_$pin
	set r [dict get $res $name]
	# Output levels after the input rises and after it falls.
	set neg [expr {[dict get $arcs $pin sense] eq "negative_unate"}]
	foreach key {vr vf} w [expr {$neg ? [list 0 $vdd] : [list $vdd 0]}] {
	    set x [dict get $r $key]
	    if {abs($x - $w) > 0.05 * $vdd} {
		return -code error -errorcode [list ZIBEL MEASURE $name] \
		    "deck $name.sp in $dir: output at $x V where $w V was due\
		    ($key): not switched, not settled or wrong sense"
	    }
	}
	set rise [expr {[dict get $r crise] * 1e12}]
	set fall [expr {[dict get $r cfall] * 1e12}]
	dict set caps $pin [capacities $rise $fall]
    }
    return $caps
}

# zibel::char::arcjobs --
#	The arc-sweep jobs of one arc: one deck per input transition, each
#	looping over the loads.
# Arguments: sub, logic, arc, corner, slews, loads (ns, pF), cin (pF), tag.
# Result: list of job dicts.
proc zibel::char::arcjobs {sub logic arc corner slews loads cin tag} {
    variable settlePerH
    set cell [dict get $sub name]
    set jobs {}
    set k 0
    foreach s $slews {
	set v [Common $sub $arc $corner "$cell [dict get $arc id] ([dict get $logic view]) at [dict get $corner name], input transition $s ns"]
	set v [dict merge $v [dict remove [zibel::stim edge $corner $s] VDD]]
	dict set v LOADS [join [lmap c $loads {format %.6ge-12 $c}] " "]
	dict set v SETTLE_BASE 1.0
	dict set v SETTLE_PER_F [format %.6g [expr {$settlePerH * 1e-9 / ($cin * 1e-12)}]]
	set expect {}
	for {set i 0} {$i < [llength $loads]} {incr i} {
	    lappend expect d1_$i s1_$i d2_$i s2_$i v0_$i v1_$i v2_$i
	}
	lappend jobs [dict create name ${tag}_s$k deck [zibel::deck render arc $v] \
	    expect $expect slew $s loads $loads]
	incr k
    }
    return $jobs
}

# zibel::char::points --
#	Reads an arc's sweep results into points per table, checking that the
#	output settled at the rails the arc's sense calls for.
# Arguments: jobs, res (zibel::run batch result), arc, vdd, dir.
# Result: dict table -> list of {s C y}.
proc zibel::char::points {jobs res arc vdd dir} {
    set neg [expr {[dict get $arc sense] eq "negative_unate"}]
    # Output levels before the input rises, after it rises, after it falls.
    set want [expr {$neg ? [list $vdd 0 $vdd] : [list 0 $vdd 0]}]
    set pts {}
    foreach job $jobs {
	set r [dict get $res [dict get $job name]]
	set i 0
	foreach c [dict get $job loads] {
	    foreach key {v0 v1 v2} w $want {
		set x [dict get $r ${key}_$i]
		if {abs($x - $w) > 0.05 * $vdd} {
		    return -code error -errorcode [list ZIBEL MEASURE [dict get $job name]] \
			"deck [dict get $job name].sp in $dir: output at $x V where\
			$w V was due ($key, load $c pF): not settled or wrong sense"
		}
	    }
	    set s [dict get $job slew]
	    # Event 1: the input rises; event 2: it falls.
	    set e1 [expr {$neg ? "fall" : "rise"}]
	    set e2 [expr {$neg ? "rise" : "fall"}]
	    dict lappend pts cell_$e1 [list $s $c [expr {[dict get $r d1_$i] * 1e9}]]
	    dict lappend pts ${e1}_transition [list $s $c [expr {[dict get $r s1_$i] * 1e9}]]
	    dict lappend pts cell_$e2 [list $s $c [expr {[dict get $r d2_$i] * 1e9}]]
	    dict lappend pts ${e2}_transition [list $s $c [expr {[dict get $r s2_$i] * 1e9}]]
	    incr i
	}
    }
    return $pts
}

# zibel::char::sweep --
#	Runs the arc sweeps of a cell and returns the points of each arc.
# Arguments: sub, logic, caps, corner, grid, dir.
# Result: dict arc id -> dict table -> points; and the run count in
#	the key "runs".
proc zibel::char::sweep {sub logic caps corner grid dir} {
    set cell [dict get $sub name]
    set all {}
    set byArc {}
    foreach arc [dict get $logic arcs] {
	set cin [dict get $caps [dict get $arc in] max]
	set tag arc_${cell}_[dict get $logic view]_[dict get $arc id]
	set jobs [arcjobs $sub $logic $arc $corner [dict get $grid slews] \
	    [dict get $grid loads] $cin $tag]
	dict set byArc [dict get $arc id] $jobs
	lappend all {*}$jobs
    }
    set res [zibel::run batch $all -dir $dir -label "arc sweep $cell"]
    set out {}
    set runs 0
    foreach arc [dict get $logic arcs] {
	set jobs [dict get $byArc [dict get $arc id]]
	dict set out [dict get $arc id] [points $jobs $res $arc [dict get $corner vdd] $dir]
	foreach j $jobs {
	    incr runs [llength [dict get $j loads]]
	}
    }
    dict set out runs $runs
    return $out
}

# zibel::char::tables --
#	Fits each table of an arc and builds the written tables.
# Arguments: points (dict table -> {s C y}), cin (pF), kitindex.
# Result: dict models tables.
proc zibel::char::tables {points cin kitindex} {
    variable tables
    variable lookupBudget
    set y0 [expr {[zibel::spec limit unseen_worst_abs] / [zibel::spec limit unseen_worst_rel]}]
    set rel [zibel::spec limit unseen_worst_rel]
    set abs [zibel::spec limit unseen_worst_abs]
    set models {}
    set lines {}
    set out {}
    foreach t $tables {
	set pts [lmap p [dict get $points $t] {
	    lassign $p s c y
	    list $s [expr {$c / $cin}] $y
	}]
	# The fitted form, then the spline of its residuals, so that the
	# model passes through the sweep's points (effort.tcl).
	set m [zibel::effort follow [zibel::effort fit $pts $y0] $pts]
	dict set models $t $m
	if {[string match cell_* $t]} {
	    set smin [lindex [lsort -real [lmap p $pts {lindex $p 0}]] 0]
	    set fast [lmap p $pts {
		if {[lindex $p 0] != $smin} continue
		set p
	    }]
	    dict set lines $t [zibel::effort line $fast]
	}
	# The written index: the kit's, with points added where bilinear
	# look-up would miss the model by more than lookupBudget of the
	# unseen-point allowance.
	set cmd [list zibel::char::Value $m $cin]
	lassign [zibel::table adapt [dict get $kitindex index_1] \
	    [dict get $kitindex index_2] $cmd $lookupBudget $rel $abs] i1 i2
	set tb [zibel::table build $i1 $i2 $cmd]
	foreach row [dict get $tb values] {
	    foreach v $row {
		if {[string match *_transition $t] && $v <= 0} {
		    return -code error -errorcode [list ZIBEL EFFORT NEGATIVE $t] \
			"$t: the fitted model gives $v ns inside the index range"
		}
	    }
	}
	dict set out $t $tb
    }
    dict create models $models lines $lines tables $out
}

# zibel::char::Value --
#	A model's value at an index pair, rounded for writing.
proc zibel::char::Value {m cin s c} {
    format %.6g [zibel::effort eval $m $s [expr {$c / $cin}]]
}

# zibel::char::leakjobs --
#	The leakage decks of a cell (templates/leakage.sp.tmpl): one DC
#	operating point per input state, every combination of the inputs in
#	binary order, the inputs held at the state's rails by ideal sources,
#	the outputs unloaded.
# Arguments: sub, logic, corner.
# Result: list of job dicts of zibel::run batch, each also with state
#	(dict pin -> 0/1) and when (the state in Liberty's syntax).
proc zibel::char::leakjobs {sub logic corner} {
    variable leakReject
    set cell [dict get $sub name]
    set view [dict get $logic view]
    set vdd [dict get $corner vdd]
    set jobs {}
    set k 0
    foreach v [zibel::cell vectors [dict get $logic inputs]] {
	set sources {}
	dict for {p b} $v {
	    lappend sources "v_[string tolower $p] [string tolower $p] 0 dc [expr {$b * $vdd}]"
	}
	set outs {}
	set expect {idd pdd}
	foreach p [dict get $logic outputs] {
	    set n [string tolower $p]
	    lappend outs "let vo_$n = v($n)" "echo \"ZIBEL vo_$p \$&vo_$n\""
	    lappend expect vo_$p
	}
	set when [zibel::cell term $v]
	set deck [zibel::deck render leakage [dict create \
	    TITLE "$cell ($view) at [dict get $corner name], inputs $when" \
	    MODELS [zibel::deck models $corner] \
	    SUBCKT [zibel::netlist::text $sub] VDD $vdd \
	    SOURCES [join $sources \n] \
	    INST [zibel::deck instance x1 $sub [zibel::cell::connections $sub]] \
	    OUTPUTS [join $outs \n]]]
	lappend jobs [dict create name leak_${cell}_${view}_s$k deck $deck \
	    expect $expect reject $leakReject state $v when $when]
	incr k
    }
    return $jobs
}

# zibel::char::leakread --
#	The leakage power of each input state from the runs of leakjobs:
#	V(VDD)·I(VDD) as the deck prints it, once the run is checked: its
#	VDD current finite and not negative, each output at the rail that the
#	cell's truth table gives for the state.
# Arguments: jobs (leakjobs), res (zibel::run batch result), logic, vdd,
#	dir (the run folder, for messages).
# Result: list of {when value}, value in W, in the order of the jobs.
# Errors: ZIBEL MEASURE naming the deck.
proc zibel::char::leakread {jobs res logic vdd dir} {
    set out {}
    foreach job $jobs {
	set name [dict get $job name]
	set state [dict get $job state]
	set when [dict get $job when]
	if {![dict exists $res $name]} {
	    return -code error -errorcode [list ZIBEL MEASURE $name] \
		"deck $name.sp in $dir: no result (state $when)"
	}
	set r [dict get $res $name]
	foreach key {idd pdd} {
	    if {![dict exists $r $key] || ![zibel::run number [dict get $r $key]]} {
		set got [expr {[dict exists $r $key] ? "\"[dict get $r $key]\"" : "none"}]
		return -code error -errorcode [list ZIBEL MEASURE $name] \
		    "deck $name.sp in $dir: $key is not a finite number ($got;\
		    state $when)"
	    }
	}
	set idd [dict get $r idd]
	set pdd [dict get $r pdd]
	if {$idd < 0 || $pdd < 0} {
	    return -code error -errorcode [list ZIBEL MEASURE $name] \
		"deck $name.sp in $dir: the current drawn from VDD is $idd A\
		($pdd W), negative (state $when)"
	}
	set row {}
	foreach t [dict get $logic truth] {
	    lassign $t v o
	    set same 1
	    dict for {p b} $state {
		if {![dict exists $v $p] || [dict get $v $p] != $b} {
		    set same 0
		}
	    }
	    if {$same} {
		set row $o
		break
	    }
	}
	if {$row eq {}} {
	    return -code error -errorcode [list ZIBEL MEASURE $name] \
		"deck $name.sp in $dir: the truth table has no row for the\
		state $when"
	}
	foreach p [dict get $logic outputs] {
	    set x [expr {[dict exists $r vo_$p] ? [dict get $r vo_$p] : "none"}]
	    if {![zibel::run number $x] || [zibel::cell level $x $vdd] ne [dict get $row $p]} {
		return -code error -errorcode [list ZIBEL MEASURE $name] \
		    "deck $name.sp in $dir: output $p at $x V where the truth\
		    table gives [dict get $row $p] (state $when): not the state's\
		    operating point"
	    }
	}
	lappend out [list $when [expr {double($pdd)}]]
    }
    return $out
}

# zibel::char::leakage --
#	The leakage power of each input state of a cell: the DC power drawn
#	from the VDD pin at the operating point of the cell alone, at the
#	corner's supply and temperature (leakjobs, leakread), run in the
#	cell's run folder.
# Arguments: sub, logic, corner, dir.
# Result: list of {when value}, value in W.
proc zibel::char::leakage {sub logic corner dir} {
    set jobs [leakjobs $sub $logic $corner]
    set res [zibel::run batch $jobs -dir $dir -label "leakage [dict get $sub name]"]
    leakread $jobs $res $logic [dict get $corner vdd] $dir
}

# zibel::char::cell --
#	Characterises one cell.
# Arguments: cell, view, corner (a dict), dir (a run folder).
# Result: the dict of the file header.
proc zibel::char::cell {cell view corner dir} {
    set sub [zibel::cell netlist $cell $view $dir]
    set logic [zibel::cell logic $sub $view $corner $dir]
    set caps [pincap $sub $logic $corner $dir]
    set leak [leakage $sub $logic $corner $dir]
    set kidx [kitindex $cell $corner]
    set grid [grid $kidx $cell]
    set sw [sweep $sub $logic $caps $corner $grid $dir]
    set arcs {}
    foreach arc [dict get $logic arcs] {
	set cin [dict get $caps [dict get $arc in] max]
	set pts [dict get $sw [dict get $arc id]]
	set ft [tables $pts $cin $kidx]
	lappend arcs [dict create arc $arc cin $cin points $pts \
	    models [dict get $ft models] lines [dict get $ft lines] \
	    tables [dict get $ft tables]]
    }
    # The project's own cells have no layout yet: no area (the list of
    # unmet figures says so).
    set area {}
    if {![zibel::cell own $cell]} {
	set area [zibel::kit area $cell]
    }
    dict create cell $cell view $view corner [dict get $corner name] \
	area $area logic $logic caps $caps kitindex $kidx \
	grid $grid arcs $arcs runs [dict get $sw runs] \
	netlist [dict get $sub file] leakage $leak
}

package provide zibel::char 0.1
