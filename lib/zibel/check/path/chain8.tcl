# chain8.tcl --
#
#	zibel::check chain8: the eight-stage chain that mixes both BiCMOS
#	buffers with kit cells (sta/chain8.v; Zibel specification, sections
#	4.2, 4.3 and 4.6), judged three ways:
#	    path       OpenSTA's path and each stage's delay and output
#	               transition against ngspice of the same chain, as
#	               the timed path check does it (path.tcl)
#	    path-spef  the same path with one wire carrying an RC network:
#	               the sign-off writes it as a SPEF file
#	               (OUT/CORNER/chain8/chain8.spef), OpenSTA reads it
#	               with no warning, ngspice gets the same R and C
#	               elements, and the whole path must agree within
#	               path_worst_rel (row check spef: the file read back
#	               against the wire's stated figures)
#	    sdf        OpenSTA writes the chain's SDF file
#	               (OUT/CORNER/chain8/chain8.sdf), the sign-off reads it
#	               (sdf.tcl) and OpenSTA reads it back with no warning:
#	               every IOPATH delay of the path as written, and as
#	               report_dcalc prints it annotated, equals report_dcalc's
#	               own delay within the SDF's printed digits
#	A part that cannot run gives a failing row of its own check, item
#	"could not run"; the other parts go on.

package require zibel::ref
package require zibel::sta

namespace eval zibel::check {
    namespace export chain8
    # The wire that carries the RC network when the chain is timed with
    # a SPEF file: the net from zibel_bicmos_x4 to sg13g2_buf_8, its
    # length (um) and the equal sections it is cut into.  The resistance
    # and capacitance per um are those of the Zibel specification,
    # section 4.6 (zibel::ref sdc).
    variable spefWire {net n4 length 300.0 segments 10}
    # Least that a SPEF file's total R or C read back may differ from the
    # stated wire's, relatively: the file prints seven significant digits.
    variable spefTolerance 1e-5
}

# zibel::check::chain8 --
#	The eight-stage chain: the path check, the path with a SPEF wire
#	and the SDF round trip (see the file header).
# Arguments: out; corner, its name or facts (zibel::ref facts); verilog,
#	the chain (default sta/chain8.v).
# Result: rows: those of path (check path and path-ramp, cell CHAIN for
#	the whole path), check spef (the file read back), path-spef (the
#	whole path per input edge, with the wire's delay in OpenSTA and in
#	ngspice in the detail), sdf (per stage and input edge, items "written cell_EDGE"
#	and "annotated cell_EDGE", value the difference in ns, and one row
#	of the cell arcs annotated).
proc zibel::check::chain8 {out corner {verilog {}}} {
    if {$verilog eq {}} {
	set verilog [file join [zibel::ref repo] sta chain8.v]
    }
    set facts [zibel::ref facts $corner]
    set name [file rootname [file tail $verilog]]
    set rows {}
    foreach {check script} {
	path      {path $out $facts $verilog}
	path-spef {ChainSpef $out $facts $verilog}
	sdf       {ChainSdf $out $facts $verilog}
    } {
	if {[catch $script res]} {
	    lappend rows [Row $check $name plain - "could not run" error - 0 $res]
	} else {
	    lappend rows {*}$res
	}
    }
    return $rows
}

# zibel::check::ChainWire --
#	The wire of a chain that the SPEF file gives: its driving and its
#	one receiving pin, with the figures of section 4.6.
# Arguments: facts; stages (chain); outputs (PathLibs); verilog.
# Result: a wire dict (spef.tcl).
# Errors: ZIBEL CHECK SPEC when the facts lack the wire figures; ZIBEL
#	CHECK VERILOG when the net has not one driver and one receiver.
proc zibel::check::ChainWire {facts stages outputs verilog} {
    variable spefWire
    set sdc [dict get $facts sdc]
    if {![dict exists $sdc wire_res] || ![dict exists $sdc wire_cap]} {
	return -code error -errorcode [list ZIBEL CHECK SPEC [zibel::ref specfile]] \
	    "the sign-off's facts of section 4.6 hold no wire figures (wire_res, wire_cap)"
    }
    set net [dict get $spefWire net]
    set drivers {}
    set receivers {}
    foreach st $stages {
	lassign $st inst cell conn
	dict for {pin n} $conn {
	    if {$n ne $net} {
		continue
	    }
	    if {[dict exists [dict get $outputs $cell] $pin]} {
		lappend drivers [list $inst $pin $cell]
	    } else {
		lappend receivers [list $inst $pin $cell]
	    }
	}
    }
    if {[llength $drivers] != 1 || [llength $receivers] != 1} {
	return -code error -errorcode [list ZIBEL CHECK VERILOG $verilog] \
	    "Verilog file $verilog: the wire $net has [llength $drivers] driver(s)\
	    and [llength $receivers] receiver(s), not one of each"
    }
    lassign [lindex $drivers 0] di dp dc
    lassign [lindex $receivers 0] ri rp rc
    dict merge $spefWire [dict create driver [list $di $dp] dcell $dc \
	receiver [list $ri $rp] rcell $rc res [dict get $sdc wire_res] cap [dict get $sdc wire_cap]]
}

# zibel::check::ChainSpef --
#	The path with one wire carrying its RC network (path-spef).
# Arguments: out; facts; verilog.
# Result: rows (check spef, path-spef).
proc zibel::check::ChainSpef {out facts verilog} {
    set root [zibel::ref repo]
    set corner [dict get $facts name]
    set limit [zibel::ref limit path_worst_rel]
    set chain [chain $verilog]
    set stages [dict get $chain stages]
    set name [file rootname [file tail $verilog]]
    lassign [PathLibs $out $corner $stages] libs outputs
    set wire [ChainWire $facts $stages $outputs $verilog]
    set file [file join $out $corner $name $name.spef]
    SpefWrite $file [SpefText [dict get $chain top] $wire]
    set nets [SpefRead $file]
    set net [dict get $wire net]
    if {[dict keys $nets] ne [list $net]} {
	return -code error -errorcode [list ZIBEL CHECK SPEF $file] \
	    "SPEF file $file holds the nets [dict keys $nets], not $net alone"
    }
    set rows [list [SpefRow $name $file $wire [dict get $nets $net]]]
    set w [SpefSpice $nets]
    set dir [PathDir $out $corner ${name}_spef]
    file delete -force $dir
    set slew [dict get $facts sdc input_transition]
    set sp [PathSpice $stages $outputs $facts $dir [dict create net in v0 0 \
	slew1 $slew slew2 $slew tag chain_spef wires $w]]
    set sta [zibel::sta path $libs $verilog [dict get $chain top] \
	[file join $root sta chain.sdc] [file join $dir sta] [dict create spef $file]]
    PathStages $sta $stages $verilog
    set far [dict get $w pins [dict get $wire receiver]]
    foreach edge {rise fall} k {0 1} {
	set row [PathWhole path-spef $name $edge $sta $sp $limit]
	set wd [expr {1000 * ([lindex [dict get $sp cross $far] $k] - [lindex [dict get $sp cross $net] $k])}]
	# OpenSTA's delay of the one wire: the path's less its stages'.
	set ws [dict get $sta $edge]
	foreach st [dict get $sta stages] {
	    set ws [expr {$ws - [dict get $st $edge]}]
	}
	dict append row detail [format "; SPEF %s read by OpenSTA with no warning, the wire %s from %s to %s: OpenSTA %.2f ps, ngspice %.2f ps" \
	    [file tail $file] $net [join [dict get $wire driver] /] [join [dict get $wire receiver] /] \
	    [expr {1000 * $ws}] $wd]
	lappend rows $row
    }
    return $rows
}

# zibel::check::SpefRow --
#	The row of a wire's SPEF file read back: its total resistance and
#	capacitance against the stated wire's (spefTolerance, relative).
# Arguments: name, the chain's; file; wire (spef.tcl); d, the net as
#	SpefRead gives it.
# Result: a row (check spef, arc the net, item "RC read back").
proc zibel::check::SpefRow {name file wire d} {
    variable spefTolerance
    set rsum 0.0
    foreach r [dict get $d res] {
	set rsum [expr {$rsum + [lindex $r 2]}]
    }
    set len [dict get $wire length]
    set rwant [expr {[dict get $wire res] * $len}]
    set cwant [expr {[dict get $wire cap] * $len * 1e-12}]
    set e [expr {max(abs($rsum - $rwant) / $rwant, abs([dict get $d total] - $cwant) / $cwant)}]
    Row spef $name plain [dict get $wire net] "RC read back" $e $spefTolerance \
	[expr {$e <= $spefTolerance}] \
	[format "%s: %g um at %g ohm/um and %g fF/um (section 4.6); read back R %.6g ohm (stated %.6g), C %.6g fF (stated %.6g), %d R and %d C elements" \
	$file $len [dict get $wire res] [expr {1000 * [dict get $wire cap]}] $rsum $rwant \
	[expr {1e15 * [dict get $d total]}] [expr {1e15 * $cwant}] \
	[llength [dict get $d res]] [dict size [dict get $d caps]]]
}

# zibel::check::ChainSdf --
#	The chain's SDF file written by OpenSTA, read by the sign-off and
#	read back by OpenSTA (sdf).
# Arguments: out; facts; verilog.
# Result: rows (check sdf).
proc zibel::check::ChainSdf {out facts verilog} {
    set root [zibel::ref repo]
    set corner [dict get $facts name]
    set chain [chain $verilog]
    set stages [dict get $chain stages]
    set name [file rootname [file tail $verilog]]
    set top [dict get $chain top]
    set sdc [file join $root sta chain.sdc]
    lassign [PathLibs $out $corner $stages] libs outputs
    set file [file join $out $corner $name $name.sdf]
    file mkdir [file dirname $file]
    file delete $file
    set dir [PathDir $out $corner ${name}_sdf]
    file delete -force $dir
    set sta [zibel::sta path $libs $verilog $top $sdc [file join $dir write] \
	[dict create sdf_out $file]]
    PathStages $sta $stages $verilog
    set sdf [SdfRead $file]
    set back [zibel::sta path $libs $verilog $top $sdc [file join $dir read] \
	[dict create sdf_in $file]]
    SdfRows $name [file tail $file] $sdf $sta $back
}

# zibel::check::SdfRows --
#	The rows of an SDF file: the cell arcs OpenSTA annotated from it,
#	and per stage and input edge the delay written and the delay
#	annotated against report_dcalc's, within half a unit of the SDF's
#	last printed decimal plus half of report_dcalc's sixth.
# Arguments: name, the chain's; tail, the file's name; sdf (SdfRead);
#	sta, the OpenSTA run that wrote it; back, the run that read it
#	(zibel::sta path, each).
# Result: rows (check sdf).
proc zibel::check::SdfRows {name tail sdf sta back} {
    set tol [expr {(0.5 * 10.0 ** (6 - [dict get $sdf digits]) + 0.5) * 1e-6}]
    set an [dict get $back annotated]
    set rows [list [Row sdf $name plain "cell arcs" annotated [dict get $an missing] 0 \
	[expr {[dict get $an missing] == 0 && [dict get $an annotated] == [dict get $an total]}] \
	[format "OpenSTA read %s back with no warning: %.0f of %.0f cell arcs annotated (report_annotated_delay)" \
	$tail [dict get $an annotated] [dict get $an total]]]]
    set annotated {}
    foreach st [dict get $back stages] {
	dict set annotated [dict get $st inst] $st
    }
    foreach edge {rise fall} {
	foreach st [dict get $sta stages] {
	    lappend rows {*}[SdfStage $sdf $annotated $st $edge $tol $tail]
	}
    }
    return $rows
}

# zibel::check::SdfStage --
#	The two rows of one stage for one edge at the path's input: the
#	IOPATH delay the SDF file prints, and the delay OpenSTA annotated
#	from it, each against report_dcalc's delay of the arc.
# Arguments: sdf (SdfRead); annotated (dict inst -> stage of the run
#	that read the file back); st, the stage of the run that wrote it;
#	edge; tol (ns); tail, the file's name.
# Result: rows (value the difference in ns).
proc zibel::check::SdfStage {sdf annotated st edge tol tail} {
    set inst [dict get $st inst]
    set cell [dict get $st cell]
    set from [dict get $st from]
    set to [dict get $st to]
    set oedge [dict get $st ${edge}_out]
    set dcalc [dict get $st dcalc_$edge]
    set arc "$inst $from->$to"
    set extra [dict create dcalc $dcalc stage $inst pins $from->$to]
    set rows {}
    set key [list $inst $from $to]
    if {![dict exists $sdf iopath $key] || ![dict exists $sdf celltype $inst]
	|| [dict get $sdf celltype $inst] ne $cell} {
	lappend rows [dict merge [Row sdf $cell plain $arc "written cell_$oedge" - $tol 0 \
	    "input $edge: $tail has no IOPATH $from $to of $inst ($cell)"] $extra]
    } else {
	set v [lindex [dict get $sdf iopath $key] [expr {$oedge eq "rise" ? 0 : 1}]]
	set e [expr {abs($v - $dcalc)}]
	lappend rows [dict merge [Row sdf $cell plain $arc "written cell_$oedge" $e $tol [expr {$e <= $tol}] \
	    [format "input %s: %s prints %.6f ns, report_dcalc %.6f ns" $edge $tail $v $dcalc]] \
	    $extra [dict create sdf $v]]
    }
    set a {}
    if {[dict exists $annotated $inst]} {
	set a [dict get $annotated $inst annotated_$edge]
    }
    if {$a eq {}} {
	lappend rows [dict merge [Row sdf $cell plain $arc "annotated cell_$oedge" - $tol 0 \
	    "input $edge: OpenSTA annotated no delay of $inst $from->$to from $tail"] $extra]
    } else {
	set e [expr {abs($a - $dcalc)}]
	lappend rows [dict merge [Row sdf $cell plain $arc "annotated cell_$oedge" $e $tol [expr {$e <= $tol}] \
	    [format "input %s: annotated from %s %.6f ns, report_dcalc %.6f ns" $edge $tail $a $dcalc]] \
	    $extra [dict create annotated $a]]
    }
    return $rows
}
