# path.tcl --
#
#	zibel::check: the timed path of the Zibel specification, section
#	4.6: OpenSTA on the written Liberty files (zibel::sta path) against
#	ngspice of the same chain (spice.tcl).

package require zibel::ref
package require zibel::libread
package require zibel::sta

# zibel::check::path --
#	The timed path: OpenSTA on the written Liberty files against
#	ngspice of the same chain, for a rising and a falling input, for
#	the whole path and for each stage's delay and output transition
#	(path_worst_rel each; errors of two stages cannot cancel).
#
#	A stage whose input is the real output of another cell of the path
#	belongs to a class that takes the class bound (class_bound_factor
#	times path_worst_rel), with its reason measured in every run: the
#	written tables are made with linear input ramps (Zibel
#	specification, section 2.4) and NLDM carries a transition, not a
#	waveform, while a cell's real output approaches its rail more
#	slowly than a ramp of the same transition.  For each such stage the
#	chain from that stage on is simulated again, driven by a linear ramp
#	of the transition that the real waveform had there; the difference
#	is the reason, reported on the row, and OpenSTA against that run is
#	its own row (check path-ramp) at path_worst_rel, so the model itself
#	is held to the limit.
# Arguments: out; corner, its name or facts (zibel::ref facts); verilog,
#	the chain (default sta/chain4.v).
# Result: rows: per input edge one for the path, and per stage one for
#	its delay (item cell_rise or cell_fall, the stage's output edge) and
#	one for its output transition (rise_transition, fall_transition);
#	a stage's row has the cell, arc "INST FROM->TO" and the keys stage
#	(the instance), pins (FROM->TO), sta and ngspice (ns), and for the
#	class of stages driven by a cell, a path-ramp row more and the key
#	ramp (ngspice driven by the linear ramp, ns).
proc zibel::check::path {out corner {verilog {}}} {
    set root [zibel::ref repo]
    if {$verilog eq {}} {
	set verilog [file join $root sta chain4.v]
    }
    set facts [zibel::ref facts $corner]
    set corner [dict get $facts name]
    set limit [zibel::ref limit path_worst_rel]
    set classLimit [expr {[zibel::ref limit class_bound_factor] * $limit}]
    set chain [chain $verilog]
    set stages [dict get $chain stages]
    lassign [PathLibs $out $corner $stages] libs outputs
    set name [file rootname [file tail $verilog]]
    set dir [PathDir $out $corner $name]
    file delete -force $dir
    set slew [dict get $facts sdc input_transition]
    set sp [PathSpice $stages $outputs $facts $dir [dict create net in v0 0 \
	slew1 $slew slew2 $slew tag chain]]
    set nets [dict get $sp nets]
    # The chain from each stage driven by a cell on, driven by a ramp.
    set ramps {}
    for {set i 1} {$i < [llength $stages]} {incr i} {
	set n [lindex $nets $i]
	lassign [dict get $sp slew $n] s1 s2
	dict set ramps $i [PathSpice [lrange $stages $i end] $outputs $facts $dir \
	    [dict create net $n v0 [dict get $sp level $n] slew1 $s1 slew2 $s2 tag chain_from_$i]]
    }
    set sta [zibel::sta path $libs $verilog [dict get $chain top] \
	[file join $root sta chain.sdc] [file join $dir sta]]
    PathStages $sta $stages $verilog
    set rows {}
    foreach edge {rise fall} k {0 1} {
	lappend rows [PathWhole path $name $edge $sta $sp $limit]
	set i 0
	foreach st [dict get $sta stages] {
	    set a [lindex $nets $i]
	    set b [lindex $nets [expr {$i + 1}]]
	    set rp [expr {$i > 0 ? [dict get $ramps $i] : {}}]
	    set prev [expr {$i > 0 ? [dict get [lindex [dict get $sta stages] [expr {$i - 1}]] inst] : {}}]
	    lappend rows {*}[PathStage $st $edge $k $a $b $sp $rp $prev $limit $classLimit]
	    incr i
	}
    }
    return $rows
}

# zibel::check::PathDir --
#	The run folder of a chain's path check.
# Arguments: out; corner, its name; name, the chain's (its Verilog
#	file's root name).
# Result: OUT/CORNER/runs/signoff_path for chain4,
#	OUT/CORNER/runs/signoff_path_NAME for any other chain.
proc zibel::check::PathDir {out corner name} {
    set tail [expr {$name eq "chain4" ? "signoff_path" : "signoff_path_$name"}]
    file join $out $corner runs $tail
}

# zibel::check::PathLibs --
#	The written Liberty files (plain view) of a chain's cells, and each
#	cell's outputs.
# Arguments: out; corner, its name; stages (chain).
# Result: {libs outputs}: the files, each once, in the chain's order,
#	and a dict cell -> dict pin -> function.
# Errors: ZIBEL CHECK MISSING naming a file that is missing.
proc zibel::check::PathLibs {out corner stages} {
    set libs {}
    set outputs {}
    foreach st $stages {
	set f [cellfile $out $corner [lindex $st 1] plain]
	if {![file exists $f]} {
	    return -code error -errorcode [list ZIBEL CHECK MISSING $f] \
		"Liberty file $f of the path is missing"
	}
	if {$f ni $libs} {
	    lappend libs $f
	    set info [zibel::libread cellinfo [lindex [zibel::libread cells [zibel::libread file $f]] 0] $f]
	    dict set outputs [lindex $st 1] [dict get $info outputs]
	}
    }
    list $libs $outputs
}

# zibel::check::PathStages --
#	Checks that OpenSTA timed as many stages as the chain has.
# Errors: ZIBEL CHECK PATH naming the Verilog file.
proc zibel::check::PathStages {sta stages verilog} {
    if {[llength [dict get $sta stages]] != [llength $stages]} {
	return -code error -errorcode [list ZIBEL CHECK PATH $verilog] \
	    "OpenSTA timed [llength [dict get $sta stages]] stages, the chain\
	    $verilog has [llength $stages]"
    }
}

# zibel::check::PathWhole --
#	The row of the whole path for one edge at its input: OpenSTA's path
#	delay against ngspice's, from the input's crossing to the output's.
# Arguments: check, the row's; name, the chain's; edge, rise or fall;
#	sta (zibel::sta path); sp (PathSpice); limit.
# Result: a row (cell NAME, arc in->out, item "input EDGE").
proc zibel::check::PathWhole {check name edge sta sp limit} {
    set k [expr {$edge eq "rise" ? 0 : 1}]
    set last [lindex [dict get $sp nets] end]
    set first [lindex [dict get $sp nets] 0]
    set ref [expr {[lindex [dict get $sp cross $last] $k] - [lindex [dict get $sp cross $first] $k]}]
    set y [dict get $sta $edge]
    set e [expr {abs($y - $ref) / $ref}]
    Row $check $name plain in->out "input $edge" $e $limit [expr {$e <= $limit}] \
	[format "OpenSTA %.5f ns, ngspice %.5f ns (%+.2f %%)" $y $ref [expr {100.0 * ($y - $ref) / $ref}]]
}

# zibel::check::PathStage --
#	The rows of one stage for one edge at the path's input: its delay
#	and its output transition; the first stage (driven by the path's
#	linear input) at path_worst_rel, a stage driven by a cell at the
#	class bound with its measured reason and again (path-ramp) against
#	the chain driven from it by a ramp, at path_worst_rel.
# Arguments: st, the stage (zibel::sta path); edge, rise or fall; k, the
#	event (0 or 1); a, b, the nets at its input and output; sp, the
#	whole chain's ngspice results (PathSpice); rp, those of the chain
#	from this stage on (empty for the first stage); prev, the instance
#	that drives it (empty for the first); limit; classLimit.
# Result: rows.
proc zibel::check::PathStage {st edge k a b sp rp prev limit classLimit} {
    set oedge [dict get $st ${edge}_out]
    set arc "[dict get $st from]->[dict get $st to]"
    set items [list cell_$oedge [dict get $st dcalc_$edge] \
	[expr {[lindex [dict get $sp cross $b] $k] - [lindex [dict get $sp cross $a] $k]}] \
	${oedge}_transition [dict get $st slew_$edge] [lindex [dict get $sp slew $b] $k]]
    set rows {}
    foreach {item ys ref} $items {
	set e [expr {abs($ys - $ref) / abs($ref)}]
	set extra [dict create sta $ys ngspice $ref stage [dict get $st inst] pins $arc]
	if {$rp eq {}} {
	    lappend rows [dict merge [Row path [dict get $st cell] plain "[dict get $st inst] $arc" $item \
		$e $limit [expr {$e <= $limit}] \
		[format "input %s: report_dcalc %.5f ns, ngspice %.5f ns (%+.2f %%); driven by the path's linear input" \
		$edge $ys $ref [expr {100.0 * ($ys - $ref) / $ref}]]] $extra]
	    continue
	}
	# The class of stages driven by a cell: the same stage in the
	# chain driven by a ramp from this stage on.
	if {$item eq "cell_$oedge"} {
	    set rr [expr {[lindex [dict get $rp cross $b] $k] - [lindex [dict get $rp cross $a] $k]}]
	} else {
	    set rr [lindex [dict get $rp slew $b] $k]
	}
	set er [expr {abs($ys - $rr) / abs($rr)}]
	dict set extra ramp $rr
	dict set extra class "driven by ${prev}'s real output"
	lappend rows [dict merge [Row path [dict get $st cell] plain "[dict get $st inst] $arc" $item \
	    $e $classLimit [expr {$e <= $classLimit}] \
	    [format "input %s: report_dcalc %.5f ns, ngspice %.5f ns (%+.2f %%); class bound (driven by a cell's real output): with a linear ramp of the same transition at its input ngspice gives %.5f ns, the real waveform moves it %+.2f %%" \
	    $edge $ys $ref [expr {100.0 * ($ys - $ref) / $ref}] $rr [expr {100.0 * ($ref - $rr) / $rr}]]] $extra]
	lappend rows [dict merge [Row path-ramp [dict get $st cell] plain "[dict get $st inst] $arc" $item \
	    $er $limit [expr {$er <= $limit}] \
	    [format "input %s: report_dcalc %.5f ns, ngspice driven by a linear ramp of the real transition %.5f ns (%+.2f %%)" \
	    $edge $ys $rr [expr {100.0 * ($ys - $rr) / $rr}]]] \
	    [dict create sta $ys ngspice $rr stage [dict get $st inst] pins $arc]]
    }
    return $rows
}
