# check.tcl --
#
#	The sign-off of written Liberty files, judged against the limits of
#	the Zibel specification, section 4.1.  It reads nothing of the
#	characterisation but the files under judgement: the Liberty files,
#	the effort numbers that the main job reports (OUT/CORNER/effort.txt)
#	and the netlists (the kit's, and the extracted netlists the main job
#	leaves in OUT/CORNER/netlists/).  The corner, the limits and the
#	thresholds come from zibel::ref, the Liberty files are read by
#	zibel::libread, the decks are its own (templates/check/) and run by
#	zibel::sim; no proc, deck, threshold reader, corner loader or result
#	of the characterisation is used, so that a fault there cannot cancel.
#
#	The checks:
#	    unseen     per arc and edge, points off every written index (some
#	               in the last interval of each axis), simulated directly,
#	               against the written tables as OpenSTA interpolates them
#	    grid       every entry of every written table against a direct
#	               run at its own index point
#	    kitmedian  per arc and table, median relative error at the kit's
#	               grid points against the kit's shipped table
#	    entries    capacitance (PinCap), function (a transient walk
#	               through every vector), timing_sense (read from that
#	               walk), and each library file's cells equal to the cell
#	               files
#	    effort     the reported g and p of every arc and edge, and tau,
#	               against direct runs at loads off the written index
#	    path       a chain timed by OpenSTA against ngspice of the same
#	               chain: the whole path and each stage's delay and output
#	               transition; a stage driven by another cell's real
#	               output takes the class bound, and is judged again
#	               (path-ramp) against the chain driven from it by a
#	               linear ramp of the real transition
#	A check that cannot run raises an error naming what is missing; one
#	that judged nothing returns a failing row that says so.
#
#	Data representation: a row is a dict
#	    check  unseen grid kitmedian capacitance function sense library
#	           effort path path-ramp (a check that judged nothing or could
#	           not run for a cell has a row of its own name, item "judged
#	           nothing" or "could not run")
#	    cell view arc item   what was judged (item e.g. cell_rise)
#	    value  the measured error (relative unless the check says)
#	    limit  the limit it was judged against
#	    pass   1 or 0
#	    detail words on the worst point
#	A written cell ("judged") is a dict cell view file info (libread
#	cellinfo) netlist ports corner th dir.

package require zibel::ref
package require zibel::libread
package require zibel::sim
package require zibel::sta

namespace eval zibel::check {
    namespace export within score files unseen unseenpoints grid kitmedian \
	vectors evaluate level prepared chain \
	entries effort path judged reference
    namespace ensemble create

    variable tables {cell_rise cell_fall rise_transition fall_transition}
    # Points per arc and edge of the unseen check: interior, inside the
    # last interval of input transition, of load, and of both.
    variable unseenCounts {interior 12 lastslew 3 lastload 3 lastboth 2}
    variable unseenSeed 20261217
    # The time a point's output is given to settle after each input
    # edge: settleBase (ns) plus settlePerH (ns) per unit of load over
    # the input pin's capacitance as this sign-off measures it.
    variable settleBase 1.0
    variable settlePerH 0.05
    # Points per deck of the points template.
    variable chunk 24
    variable root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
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

# zibel::check::Nothing --
#	The failing row of a check that judged nothing.
proc zibel::check::Nothing {check what} {
    Row $check - - - "judged nothing" 0 - 0 "the $check check judged no $what"
}

# zibel::check::Median --
#	The median of a list of numbers.
proc zibel::check::Median {xs} {
    set s [lsort -real $xs]
    set n [llength $s]
    if {!$n} {
	error "no values"
    }
    if {$n % 2} {
	return [lindex $s [expr {$n / 2}]]
    }
    expr {0.5 * ([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]])}
}

# zibel::check::files --
#	The written Liberty files of a corner: one per cell and view (the
#	cells named in expect must all be there) and the one-library file
#	of each view.
# Arguments: out, corner (a name); expect, list of {cell view}.
# Result: dict cells {{cell view file} ...} libraries {{view file} ...}.
# Errors: ZIBEL CHECK MISSING naming a missing file.
proc zibel::check::files {out corner expect} {
    set cells {}
    set libs {}
    set views {}
    foreach cv $expect {
	lassign $cv cell view
	set f [file join $out $corner $view $cell.lib]
	if {![file exists $f]} {
	    return -code error -errorcode [list ZIBEL CHECK MISSING $f] \
		"Liberty file $f is missing: run \"zibel char\" first"
	}
	lappend cells [list $cell $view $f]
	if {$view ni $views} {
	    lappend views $view
	}
    }
    foreach view $views {
	set f [file join $out $corner $view zibel_${view}_$corner.lib]
	if {![file exists $f]} {
	    return -code error -errorcode [list ZIBEL CHECK MISSING $f] \
		"Liberty file $f is missing: run \"zibel char\" first"
	}
	lappend libs [list $view $f]
    }
    dict create cells $cells libraries $libs
}

# zibel::check::Own --
#	Whether a cell is one of the project's own: its netlist lies in the
#	repository's cells/ folder (the sign-off looks there itself).
# Arguments: cell.
# Result: 1 or 0.
proc zibel::check::Own {cell} {
    variable root
    file exists [file join $root cells $cell.spice]
}

# zibel::check::Netlist --
#	The netlist file of a view: for plain, the project's own netlist
#	cells/CELL.spice where it exists, else the kit's schematic netlist;
#	for extracted, the extracted netlist the main job left.
proc zibel::check::Netlist {out corner cell view} {
    variable root
    switch -- $view {
	plain {
	    if {[Own $cell]} {
		return [file join $root cells $cell.spice]
	    }
	    return [zibel::ref kitfile stdspice]
	}
	extracted {
	    set f [file join $out $corner netlists ${cell}_extracted.spice]
	    if {![file readable $f]} {
		return -code error -errorcode [list ZIBEL CHECK MISSING $f] \
		    "extracted netlist $f of $cell is missing"
	    }
	    return $f
	}
	default {
	    return -code error -errorcode [list ZIBEL CHECK VIEW $view] \
		"unknown view \"$view\""
	}
    }
}

# zibel::check::Ports --
#	The ports of a .subckt, in the order of its line.
# Arguments: file, cell.
# Errors: ZIBEL CHECK NETLIST naming the file.
proc zibel::check::Ports {file cell} {
    if {[catch {open $file r} f]} {
	return -code error -errorcode [list ZIBEL CHECK NETLIST $file] \
	    "netlist file $file cannot be read"
    }
    set text [read $f]
    close $f
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(\[^=\]*)\$" $text -> ports]} {
	return -code error -errorcode [list ZIBEL CHECK NETLIST $file $cell] \
	    "netlist file $file has no .subckt $cell"
    }
    regexp -all -inline {\S+} $ports
}

# zibel::check::judged --
#	What the checks of one written cell file work with.
# Arguments: out, corner (a name), cell, view, file; kind, the check's
#	name (for its run folder).
# Result: dict cell view file info netlist ports corner th dir.
proc zibel::check::judged {out corner cell view file kind} {
    set lib [zibel::libread file $file]
    set cs [zibel::libread cells $lib]
    if {[llength $cs] != 1 || [dict get [lindex $cs 0] name] ne $cell} {
	return -code error -errorcode [list ZIBEL CHECK LIBERTY $file] \
	    "Liberty file $file holds [lmap c $cs {dict get $c name}], not $cell alone"
    }
    set c [zibel::ref corner $corner]
    set netlist [Netlist $out $corner $cell $view]
    set ports [Ports $netlist $cell]
    set info [zibel::libread cellinfo [lindex $cs 0] $file]
    set pins [concat [dict keys [dict get $info inputs]] [dict keys [dict get $info outputs]] VDD VSS]
    if {[lsort $pins] ne [lsort $ports]} {
	return -code error -errorcode [list ZIBEL CHECK PINS $file] \
	    "Liberty file $file: pins [lsort $pins] are not the ports\
	    [lsort $ports] of $cell in $netlist"
    }
    dict create cell $cell view $view file $file info $info netlist $netlist \
	ports $ports corner $c th [zibel::ref thresholds $c] \
	dir [file join $out $corner runs signoff_${kind}_${cell}_$view]
}

# zibel::check::Inst --
#	The instance line of a cell in a sign-off deck: every port on a
#	node of its own name in lower case.
proc zibel::check::Inst {j} {
    set nodes [lmap p [dict get $j ports] {string tolower $p}]
    return "xdut [join $nodes { }] [dict get $j cell]"
}

# zibel::check::vectors --
#	Every input vector of a list of pins, in binary order.
proc zibel::check::vectors {pins} {
    set n [llength $pins]
    set out {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
	set v {}
	for {set i 0} {$i < $n} {incr i} {
	    dict set v [lindex $pins $i] [expr {($k >> ($n - 1 - $i)) & 1}]
	}
	lappend out $v
    }
    return $out
}

# zibel::check::level --
#	The logic level of a node voltage: within a tenth of the supply of
#	a rail.
# Arguments: x, the voltage; vdd, the supply (V).
# Result: 1, 0, or empty when it is at no rail.
proc zibel::check::level {x vdd} {
    if {$x > 0.9 * $vdd} {
	return 1
    } elseif {$x < 0.1 * $vdd} {
	return 0
    }
    return {}
}

# zibel::check::evaluate --
#	A Liberty function or when condition for one input vector: the
#	operators ! ' & * | + ^, parentheses, the constants 0 and 1.
# Arguments: func; v, dict pin -> 0/1.
# Result: 0 or 1.
# Errors: ZIBEL CHECK FUNCTION for anything else.
proc zibel::check::evaluate {func v} {
    set e {}
    foreach tok [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $func] {
	if {[regexp {^[A-Za-z_]} $tok]} {
	    if {![dict exists $v $tok]} {
		return -code error -errorcode [list ZIBEL CHECK FUNCTION $func] \
		    "function \"$func\" names $tok, which is not an input"
	    }
	    append e [dict get $v $tok]
	} else {
	    switch -- $tok {
		! { append e "!" }
		& - * { append e "&&" }
		| - + { append e "||" }
		^ { append e "^" }
		( - ) - 0 - 1 { append e $tok }
		default {
		    return -code error -errorcode [list ZIBEL CHECK FUNCTION $func] \
			"cannot read function \"$func\" at \"$tok\""
		}
	    }
	}
    }
    if {$e eq {} || [catch {expr $e} r]} {
	return -code error -errorcode [list ZIBEL CHECK FUNCTION $func] \
	    "cannot read function \"$func\""
    }
    expr {$r ? 1 : 0}
}

# zibel::check::Walk --
#	The sign-off's truth table of a cell: one transient that walks the
#	inputs through every vector (templates/check/walk.sp.tmpl).
# Arguments: j, a judged cell.
# Result: list of {vector outputs}, each a dict pin -> 0/1.
# Errors: ZIBEL CHECK LEVEL naming the deck when an output is at no rail.
proc zibel::check::Walk {j} {
    set c [dict get $j corner]
    set vdd [dict get $c vdd]
    set ins [dict keys [dict get $j info inputs]]
    set outs [dict keys [dict get $j info outputs]]
    set vecs [vectors $ins]
    set sources {}
    foreach p $ins {
	set pwl {}
	set prev 0
	set k 0
	foreach v $vecs {
	    set b [dict get $v $p]
	    lappend pwl [format %.4gn [expr {2.0 * $k}]] [expr {$prev * $vdd}] \
		[format %.4gn [expr {2.0 * $k + 0.05}]] [expr {$b * $vdd}]
	    set prev $b
	    incr k
	}
	lappend sources "vw_[string tolower $p] [string tolower $p] 0 pwl([join $pwl { }])"
    }
    set loads [lmap p $outs {string cat "cw_[string tolower $p] [string tolower $p] 0 5f"}]
    set measures {}
    set expect {}
    set k 0
    foreach v $vecs {
	foreach p $outs {
	    lappend measures "meas tran y_${p}_$k find v([string tolower $p]) at=[format %.4gn [expr {2.0 * $k + 1.9}]]" \
		"echo \"REF y_${p}_$k \$&y_${p}_$k\""
	    lappend expect y_${p}_$k
	}
	incr k
    }
    set name walk_[dict get $j cell]_[dict get $j view]
    set deck [zibel::sim render walk [dict create \
	TITLE "[dict get $j cell] ([dict get $j view]) at [dict get $c name]" \
	MODELS [zibel::ref models $c] NETLIST [dict get $j netlist] VDD $vdd \
	SOURCES [join $sources \n] INST [Inst $j] LOADS [join $loads \n] \
	TSTOP [expr {2.0 * [llength $vecs]}] MEASURES [join $measures \n]]]
    set res [dict get [zibel::sim run [list [dict create name $name deck $deck \
	expect $expect]] [dict get $j dir] "function walk"] $name]
    set truth {}
    set k 0
    foreach v $vecs {
	set o {}
	foreach p $outs {
	    set x [dict get $res y_${p}_$k]
	    set b [level $x $vdd]
	    if {$b eq {}} {
		return -code error -errorcode [list ZIBEL CHECK LEVEL $name] \
		    "sign-off deck $name in [dict get $j dir]: output $p at $x V\
		    for inputs $v, at no rail"
	    }
	    dict set o $p $b
	}
	lappend truth [list $v $o]
	incr k
    }
    return $truth
}

# zibel::check::States --
#	The side-input states that make an arc sensitive, read from a
#	measured truth table, restricted to those where its when condition
#	holds.
# Arguments: truth; from, to, when.
# Result: list of {side sense}, side a dict of the other inputs, sense
#	positive_unate or negative_unate.
proc zibel::check::States {truth from to when} {
    set table {}
    foreach row $truth {
	dict set table [lindex $row 0] [lindex $row 1]
    }
    set out {}
    foreach row $truth {
	lassign $row v
	if {[dict get $v $from] != 0} {
	    continue
	}
	if {$when ne {} && ![evaluate $when $v]} {
	    continue
	}
	set v1 $v
	dict set v1 $from 1
	set y0 [dict get $table $v $to]
	set y1 [dict get $table $v1 $to]
	if {$y0 != $y1} {
	    set side [dict remove $v $from]
	    lappend out [list $side [expr {$y1 ? "positive_unate" : "negative_unate"}]]
	}
    }
    return $out
}

# zibel::check::Sense --
#	The timing sense that a list of states gives.
# Result: positive_unate, negative_unate, non_unate, or none.
proc zibel::check::Sense {states} {
    set seen [lsort -unique [lmap s $states {lindex $s 1}]]
    switch -- [llength $seen] {
	0 { return none }
	1 { return [lindex $seen 0] }
	default { return non_unate }
    }
}

# zibel::check::Sides --
#	DC sources holding side inputs.
proc zibel::check::Sides {side vdd} {
    set out {}
    dict for {p b} $side {
	lappend out "vs_[string tolower $p] [string tolower $p] 0 dc [expr {$b * $vdd}]"
    }
    if {![llength $out]} {
	return "* no side inputs"
    }
    join $out \n
}

# zibel::check::PinCap --
#	A pin's rise and fall capacitance as the written files define it
#	(templates/check/pincap.sp.tmpl): the charge the pin takes while it
#	crosses from one slew threshold to the other, over the voltage
#	between them, on a ramp of the fastest input transition of the
#	kit's index for the cell (for one of the project's own cells, the
#	written table's index), the output loaded with a sixtieth of the
#	index's largest load, the other inputs in a state that makes the
#	output follow.  The output must sit at the rails after each edge.
# Arguments: j; pin; side, the side-input state; sense, of that state.
# Result: dict rise fall (pF).
# Errors: ZIBEL CHECK LEVEL naming the deck when the output did not
#	switch to the rail its sense calls for.
proc zibel::check::PinCap {j pin side sense} {
    set c [dict get $j corner]
    set vdd [dict get $c vdd]
    set th [dict get $j th]
    if {[Own [dict get $j cell]]} {
	# The project's own cell has no kit table: the range is its written
	# table's, which covers at least the kit range it was built over.
	set kt [dict get [lindex [dict get $j info arcs] 0] tables cell_rise]
    } else {
	set kitfile [zibel::ref kitfile stdlib [dict get $c kitlib].lib]
	set kit [zibel::libread cellinfo [zibel::libread kitcell $kitfile [dict get $j cell]] $kitfile]
	set kt [dict get [lindex [dict get $kit arcs] 0] tables cell_rise]
    }
    set slew [lindex [dict get $kt index_1] 0]
    set cload [expr {[lindex [dict get $kt index_2] end] / 60.0}]
    set ramp [expr {$slew / ([dict get $th hi] - [dict get $th lo])}]
    set width 3.0
    set out [lindex [dict keys [dict get $j info outputs]] 0]
    set name cap_[dict get $j cell]_[dict get $j view]_$pin
    set deck [zibel::sim render pincap [dict create \
	TITLE "[dict get $j cell] pin $pin at [dict get $c name]" \
	MODELS [zibel::ref models $c] NETLIST [dict get $j netlist] VDD $vdd SLEW $slew \
	IN [string tolower $pin] OUT [string tolower $out] SIDES [Sides $side $vdd] \
	INST [Inst $j] CLOAD [format %.6ge-12 $cload] RAMP [format %.6g $ramp] \
	WIDTH $width TSTOP [format %.6g [expr {0.2 + 2 * $ramp + 2 * $width}]] \
	TMAX [format %.6g [expr {$ramp / 40}]] \
	TRISE [format %.6g [expr {0.2 + $ramp + 0.95 * $width}]] \
	TFALL [format %.6g [expr {0.2 + 2 * $ramp + 1.95 * $width}]] \
	VLO [expr {$vdd * [dict get $th lo]}] VHI [expr {$vdd * [dict get $th hi]}]]]
    set res [dict get [zibel::sim run [list [dict create name $name deck $deck \
	expect {cr cf lr lf}]] [dict get $j dir] "pin capacitance"] $name]
    set want [expr {$sense eq "positive_unate" ? [list $vdd 0] : [list 0 $vdd]}]
    foreach key {lr lf} w $want {
	if {abs([dict get $res $key] - $w) > 0.05 * $vdd} {
	    return -code error -errorcode [list ZIBEL CHECK LEVEL $name] \
		"sign-off deck $name in [dict get $j dir]: output at [dict get $res $key] V\
		where $w V was due ($key)"
	}
    }
    dict create rise [expr {[dict get $res cr] * 1e12}] fall [expr {[dict get $res cf] * 1e12}]
}

# zibel::check::prepared --
#	A judged cell with what every check of its arcs needs: its truth
#	table, the sensitising states of each written arc and each input
#	pin's measured capacitance (PinCap, in the first state of the first
#	arc from the pin).
# Arguments: j.
# Result: j with keys truth, states (dict "from to when" -> states) and
#	cin (dict pin -> dict rise fall, pF).
proc zibel::check::prepared {j} {
    set truth [Walk $j]
    set states {}
    set cin {}
    foreach la [dict get $j info arcs] {
	set key [list [dict get $la from] [dict get $la to] [dict get $la when]]
	set st [States $truth {*}$key]
	dict set states $key $st
	set pin [dict get $la from]
	if {![dict exists $cin $pin] && [llength $st]} {
	    dict set cin $pin [PinCap $j $pin {*}[lindex $st 0]]
	}
    }
    dict set j truth $truth
    dict set j states $states
    dict set j cin $cin
    return $j
}

# zibel::check::reference --
#	Direct ngspice values of one written arc at a list of points
#	(templates/check/points.sp.tmpl), in every state that makes it
#	sensitive; where there are several (an arc without a when condition
#	over a cell with more than one), each value is the greatest over
#	the states, as the state-independent group stands for all of them.
# Arguments: j (prepared); la, the Liberty arc; pts, list of {s c} (ns,
#	pF); tag, a name for the decks.
# Result: dict table -> list of values (ns) in the order of pts.
# Errors: ZIBEL CHECK LEVEL naming the deck when an output does not go
#	from rail to rail or an event's output edge is not the other's
#	opposite; ZIBEL CHECK ARC when no state makes the arc sensitive.
proc zibel::check::reference {j la pts tag} {
    variable tables
    variable chunk
    variable settleBase
    variable settlePerH
    set key [list [dict get $la from] [dict get $la to] [dict get $la when]]
    set states [dict get $j states $key]
    if {![llength $states]} {
	return -code error -errorcode [list ZIBEL CHECK ARC [dict get $j file]] \
	    "[dict get $j cell] ([dict get $j view]): no input state makes\
	    [join $key { }] sensitive in the sign-off's function walk"
    }
    set c [dict get $j corner]
    set vdd [dict get $c vdd]
    set th [dict get $j th]
    set cin [tcl::mathfunc::max {*}[dict values [dict get $j cin [dict get $la from]]]]
    set jobs {}
    set k 0
    foreach st $states {
	lassign $st side
	for {set a 0} {$a < [llength $pts]} {incr a $chunk} {
	    set part [lrange $pts $a [expr {$a + $chunk - 1}]]
	    set ramps {}
	    set loads {}
	    set widths {}
	    set expect {}
	    set i 0
	    foreach p $part {
		lassign $p s cl
		set ramp [expr {$s / ([dict get $th hi] - [dict get $th lo])}]
		lappend ramps [format %.6ge-9 $ramp]
		lappend loads [format %.6ge-12 $cl]
		lappend widths [format %.6ge-9 [expr {$ramp + $settleBase + $settlePerH * $cl / $cin}]]
		foreach x {d1 d2 s1 s2 l0 l1 l2} {
		    lappend expect ${x}_$i
		}
		incr i
	    }
	    set name ${tag}_$k
	    lappend jobs [dict create name $name expect $expect state $side first $a \
		deck [zibel::sim render points [dict create \
		TITLE "[dict get $j cell] [join $key { }] ([dict get $j view]) at [dict get $c name], side $side" \
		MODELS [zibel::ref models $c] NETLIST [dict get $j netlist] VDD $vdd \
		IN [string tolower [dict get $la from]] OUT [string tolower [dict get $la to]] \
		SIDES [Sides $side $vdd] INST [Inst $j] RAMPS [join $ramps { }] \
		LOADS [join $loads { }] WIDTHS [join $widths { }] \
		VIN [expr {$vdd * [dict get $th in]}] VOUT [expr {$vdd * [dict get $th out]}] \
		VLO [expr {$vdd * [dict get $th lo]}] VHI [expr {$vdd * [dict get $th hi]}]]]]
	    incr k
	}
    }
    set res [zibel::sim run $jobs [dict get $j dir] "[dict get $j cell] [dict get $la from]->[dict get $la to]"]
    # vals: table -> point index -> value (the greatest over states).
    set vals {}
    foreach job $jobs {
	set r [dict get $res [dict get $job name]]
	set n [expr {[llength [dict get $job expect]] / 7}]
	for {set i 0} {$i < $n} {incr i} {
	    set at [expr {[dict get $job first] + $i}]
	    lassign [lmap x {l0 l1 l2} {dict get $r ${x}_$i}] l0 l1 l2
	    if {$l0 < 0.1 * $vdd && $l1 > 0.9 * $vdd && $l2 < 0.1 * $vdd} {
		set e1 rise
		set e2 fall
	    } elseif {$l0 > 0.9 * $vdd && $l1 < 0.1 * $vdd && $l2 > 0.9 * $vdd} {
		set e1 fall
		set e2 rise
	    } else {
		return -code error -errorcode [list ZIBEL CHECK LEVEL [dict get $job name]] \
		    "sign-off deck [dict get $job name] in [dict get $j dir]: at\
		    [lindex $pts $at] the output went $l0 V, $l1 V, $l2 V, not from\
		    rail to rail and back"
	    }
	    foreach {type x} [list cell_$e1 d1 ${e1}_transition s1 cell_$e2 d2 ${e2}_transition s2] {
		set vals [Greater $vals $type $at [expr {[dict get $r ${x}_$i] * 1e9}]]
	    }
	}
    }
    set out {}
    foreach type $tables {
	dict set out $type [lmap i [lsort -integer [dict keys [dict get $vals $type]]] {
	    dict get $vals $type $i
	}]
    }
    return $out
}

# zibel::check::Greater --
#	Keeps the greater of a value and the one held for the same table and
#	point (over the side-input states of an arc).
# Arguments: vals, dict table -> point -> value; type; at; y.
# Result: vals, with y at {type at} when none was there or y is greater.
proc zibel::check::Greater {vals type at y} {
    if {![dict exists $vals $type $at] || $y > [dict get $vals $type $at]} {
	dict set vals $type $at $y
    }
    return $vals
}

# zibel::check::ArcName --
#	An arc as the rows name it: FROM->TO, with its when condition.
proc zibel::check::ArcName {la} {
    set n "[dict get $la from]->[dict get $la to]"
    if {[dict get $la when] ne {}} {
	append n " when [dict get $la when]"
    }
    return $n
}

# zibel::check::TableRows --
#	Rows of the four tables of one arc judged at points against the
#	direct runs, with the unseen-point limits: the value of a row is
#	the worst error over its allowance (at most 1 passes).
# Arguments: check, cell, view, arc (names for the rows); pts, a dict
#	table -> list of points {s c}; written, sim: dicts table -> values
#	in the order of the points.
# Result: four rows.
proc zibel::check::TableRows {check cell view arc pts written sim} {
    variable tables
    set rel [zibel::ref limit unseen_worst_rel]
    set abs [zibel::ref limit unseen_worst_abs]
    set rows {}
    foreach type $tables {
	set tp [dict get $pts $type]
	set scores {}
	set bad 0
	foreach y [dict get $written $type] ref [dict get $sim $type] {
	    set s [score $y $ref $rel $abs]
	    lappend scores $s
	    if {$s > 1} {
		incr bad
	    }
	}
	lassign [zibel::sim worst $scores] worst i
	set y [lindex [dict get $written $type] $i]
	set ref [lindex [dict get $sim $type] $i]
	lappend rows [Row $check $cell $view $arc $type $worst 1 [expr {$worst <= 1}] \
	    [format "worst at %s ns, %s pF: written %.5f ns, ngspice %.5f ns (%+.2f %%, %+.2f ps); %d of %d points past the allowance" \
	    {*}[lindex $tp $i] $y $ref [expr {100.0 * ($y - $ref) / $ref}] \
	    [expr {1000.0 * ($y - $ref)}] $bad [llength $scores]]]
    }
    return $rows
}

# zibel::check::unseenpoints --
#	Points that no written index holds: strictly inside the intervals
#	of the union of the given index values, at least 10 % of an
#	interval from its ends, some inside the last interval of each axis.
#	Drawn from a fixed seed, so every run judges the same points.
# Arguments: index1, index2, lists of known values of each axis; seed.
# Result: list of {s c} (ns, pF).
proc zibel::check::unseenpoints {index1 index2 seed} {
    variable unseenCounts
    expr {srand($seed)}
    set s1 [lsort -real -unique $index1]
    set s2 [lsort -real -unique $index2]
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
#	A value inside an interval of a sorted list of known values, 10 to
#	90 % of the way along it: the last interval when last is 1, any
#	other otherwise.
proc zibel::check::Draw {known last} {
    set n [llength $known]
    if {$last} {
	set i [expr {$n - 2}]
    } else {
	set i [expr {int(rand() * ($n - 2))}]
    }
    set a [lindex $known $i]
    set b [lindex $known [expr {$i + 1}]]
    format %.5g [expr {$a + (0.1 + 0.8 * rand()) * ($b - $a)}]
}

# zibel::check::Indexes --
#	The union of the index values of an arc's four tables.
# Result: {index_1 values} {index_2 values}.
proc zibel::check::Indexes {la} {
    variable tables
    set i1 {}
    set i2 {}
    foreach type $tables {
	lappend i1 {*}[dict get $la tables $type index_1]
	lappend i2 {*}[dict get $la tables $type index_2]
    }
    list [lsort -real -unique $i1] [lsort -real -unique $i2]
}

# zibel::check::EachCell --
#	Runs one check on every written cell file; an error in one cell
#	becomes a failing row of that cell ("could not run") and the others
#	go on; a check that gave no row at all fails with a row that says it
#	judged nothing.
# Arguments: check, its name; out, corner; expect, list of {cell view};
#	cmd, a command prefix called with a judged cell (prepared when
#	prepare is 1) that returns rows; what, what the check judges (for
#	the empty row).
# Result: rows.
proc zibel::check::EachCell {check out corner expect cmd what {prepare 1}} {
    set rows {}
    foreach w [dict get [files $out $corner $expect] cells] {
	lassign $w cell view file
	if {[catch {
	    set j [judged $out $corner $cell $view $file $check]
	    if {$prepare} {
		set j [prepared $j]
	    }
	    {*}$cmd $j
	} res opt]} {
	    lappend rows [Row $check $cell $view - "could not run" error - 0 $res]
	} else {
	    lappend rows {*}$res
	}
    }
    if {![llength $rows]} {
	lappend rows [Nothing $check $what]
    }
    return $rows
}

# zibel::check::unseen --
#	The unseen-point check of every written arc and edge.
# Arguments: out, corner; expect, list of {cell view}.
# Result: rows, value the worst score (pass at most 1).
proc zibel::check::unseen {out corner expect} {
    EachCell unseen $out $corner $expect zibel::check::UnseenCell arc
}

# zibel::check::UnseenCell --
#	The unseen-point rows of one judged cell.
proc zibel::check::UnseenCell {j} {
    variable unseenSeed
    variable tables
    set rows {}
    foreach la [dict get $j info arcs] {
	lassign [Indexes $la] i1 i2
	set pts [unseenpoints $i1 $i2 $unseenSeed]
	set name [ArcName $la]
	set sim [reference $j $la $pts unseen_[dict get $la from]_[dict get $la to]]
	set sta [zibel::sta lookup [list [dict get $j file]] [dict get $j cell] \
	    [dict get $la from] [dict get $la to] $pts \
	    [file join [dict get $j dir] sta_[dict get $la from]_[dict get $la to]]]
	set tpts {}
	foreach type $tables {
	    dict set tpts $type $pts
	}
	lappend rows {*}[TableRows unseen [dict get $j cell] [dict get $j view] $name $tpts $sta $sim]
    }
    return $rows
}

# zibel::check::grid --
#	Every entry of every written table against a direct run at its own
#	index point, with the unseen-point limits: a single entry off by a
#	factor anywhere in a table, its corners included, fails its row.
# Arguments: out, corner, expect.
# Result: rows, one per arc and table.
proc zibel::check::grid {out corner expect} {
    EachCell grid $out $corner $expect zibel::check::GridCell table
}

# zibel::check::GridCell --
#	The grid rows of one judged cell.
proc zibel::check::GridCell {j} {
    variable tables
    set rows {}
    foreach la [dict get $j info arcs] {
	# The union of the four tables' index points: one run each gives
	# all four tables there.
	set all {}
	foreach type $tables {
	    set t [dict get $la tables $type]
	    foreach s [dict get $t index_1] {
		foreach c [dict get $t index_2] {
		    dict set all [list $s $c] 1
		}
	    }
	}
	set pts [dict keys $all]
	set at {}
	set i 0
	foreach p $pts {
	    dict set at $p $i
	    incr i
	}
	set sim [reference $j $la $pts grid_[dict get $la from]_[dict get $la to]]
	set written {}
	set refs {}
	set tpts {}
	foreach type $tables {
	    set t [dict get $la tables $type]
	    foreach s [dict get $t index_1] row [dict get $t values] {
		foreach c [dict get $t index_2] v $row {
		    dict lappend written $type $v
		    dict lappend refs $type [lindex [dict get $sim $type] [dict get $at [list $s $c]]]
		    dict lappend tpts $type [list $s $c]
		}
	    }
	}
	lappend rows {*}[TableRows grid [dict get $j cell] [dict get $j view] [ArcName $la] \
	    $tpts $written $refs]
    }
    return $rows
}

# zibel::check::kitmedian --
#	Median relative error of each written table at the kit's grid
#	points, the written table as OpenSTA looks it up, against the kit's
#	shipped table of the same cell, arc and type.  It judges the kit's
#	cells (Zibel specification, section 4.3); the project's own cells
#	(Own) have no shipped table to be compared with.
# Arguments: out, corner, expect.
# Result: rows; limit kit_median_plain or kit_median_extracted.
proc zibel::check::kitmedian {out corner expect} {
    set kit {}
    foreach cv $expect {
	if {![Own [lindex $cv 0]]} {
	    lappend kit $cv
	}
    }
    EachCell kitmedian $out $corner $kit zibel::check::KitCell table 0
}

# zibel::check::KitCell --
#	The kit-median rows of one judged cell.
proc zibel::check::KitCell {j} {
    variable tables
    set c [dict get $j corner]
    set kitfile [zibel::ref kitfile stdlib [dict get $c kitlib].lib]
    set kit [zibel::libread cellinfo [zibel::libread kitcell $kitfile [dict get $j cell]] $kitfile]
    set limit [zibel::ref limit [expr {[dict get $j view] eq "extracted" ? "kit_median_extracted" : "kit_median_plain"}]]
    set rows {}
    foreach la [dict get $j info arcs] {
	set ka {}
	foreach a [dict get $kit arcs] {
	    if {[dict get $a from] eq [dict get $la from] && [dict get $a to] eq [dict get $la to]
		&& [dict get $a when] eq [dict get $la when]} {
		set ka $a
	    }
	}
	if {$ka eq {}} {
	    return -code error -errorcode [list ZIBEL CHECK KIT $kitfile] \
		"kit Liberty $kitfile has no arc [ArcName $la] of [dict get $j cell] to compare with"
	}
	set kt [dict get $ka tables cell_rise]
	set pts {}
	foreach s [dict get $kt index_1] {
	    foreach cl [dict get $kt index_2] {
		lappend pts [list $s $cl]
	    }
	}
	set sta [zibel::sta lookup [list [dict get $j file]] [dict get $j cell] \
	    [dict get $la from] [dict get $la to] $pts \
	    [file join [dict get $j dir] sta_[dict get $la from]_[dict get $la to]]]
	foreach type $tables {
	    set k [dict get $ka tables $type]
	    if {[dict get $k index_1] ne [dict get $kt index_1] || [dict get $k index_2] ne [dict get $kt index_2]} {
		return -code error -errorcode [list ZIBEL CHECK KIT $kitfile] \
		    "kit Liberty $kitfile: the tables of [ArcName $la] of [dict get $j cell] differ in index"
	    }
	    set errs {}
	    foreach y [dict get $sta $type] v [concat {*}[dict get $k values]] {
		lappend errs [expr {abs($y - $v) / abs($v)}]
	    }
	    set med [Median $errs]
	    lappend rows [Row kitmedian [dict get $j cell] [dict get $j view] [ArcName $la] \
		$type $med $limit [expr {$med <= $limit}] \
		[format "%d kit grid points, worst %.3f" [llength $errs] [lindex [zibel::sim worst $errs] 0]]]
	}
    }
    return $rows
}

# zibel::check::entries --
#	Capacitance, function and timing_sense of every written cell file
#	against the sign-off's own runs, and each library file's cells
#	against the cell files.
#	    capacitance, rise_capacitance, fall_capacitance: against the
#	        sign-off's own runs of the same definition (PinCap; cap_rel,
#	        cap_abs); capacitance against the greater of rise and fall
#	    function: against a transient walk through every vector
#	    timing_sense: against the states of that walk
#	    library: the cell group in the one-library file of its view
#	        equals the cell's own file, entry for entry
# Arguments: out, corner, expect.
# Result: rows.
proc zibel::check::entries {out corner expect} {
    set fs [files $out $corner $expect]
    set rows [EachCell entries $out $corner $expect zibel::check::EntryCell entry]
    foreach l [dict get $fs libraries] {
	lassign $l view file
	if {[catch {LibraryRows $file $view [dict get $fs cells]} res]} {
	    lappend rows [Row library library $view - "could not run" error - 0 $res]
	} else {
	    lappend rows {*}$res
	}
    }
    foreach what {capacitance function sense library} {
	if {[lsearch -exact [lmap r $rows {dict get $r check}] $what] < 0} {
	    lappend rows [Nothing $what entry]
	}
    }
    return $rows
}

# zibel::check::EntryCell --
#	The capacitance, function and sense rows of one judged cell.
proc zibel::check::EntryCell {j} {
    set crel [zibel::ref limit cap_rel]
    set cabs [zibel::ref limit cap_abs]
    set cell [dict get $j cell]
    set view [dict get $j view]
    set rows {}
    dict for {pin cap} [dict get $j info inputs] {
	if {![dict exists $j cin $pin]} {
	    lappend rows [Row capacitance $cell $view $pin capacitance 1 0 0 \
		"no written arc from $pin is sensitive in the function walk"]
	    continue
	}
	set m [dict get $j cin $pin]
	dict set m capacitance [expr {max([dict get $m rise], [dict get $m fall])}]
	foreach key {capacitance rise fall} {
	    set y [dict get $cap $key]
	    set ref [dict get $m $key]
	    set s [score $y $ref $crel $cabs]
	    set name [expr {$key eq "capacitance" ? "capacitance" : "${key}_capacitance"}]
	    lappend rows [Row capacitance $cell $view $pin $name $s 1 [expr {$s <= 1}] \
		[format "written %.6g pF, measured %.6g pF (%+.2f %%)" $y $ref [expr {100.0 * ($y - $ref) / $ref}]]]
	}
    }
    dict for {pin func} [dict get $j info outputs] {
	set bad {}
	foreach row [dict get $j truth] {
	    lassign $row v o
	    if {[evaluate $func $v] != [dict get $o $pin]} {
		lappend bad $v
	    }
	}
	lappend rows [Row function $cell $view $pin function [llength $bad] 0 \
	    [expr {![llength $bad]}] "\"$func\" against [llength [dict get $j truth]] vectors; wrong at: $bad"]
    }
    foreach la [dict get $j info arcs] {
	set key [list [dict get $la from] [dict get $la to] [dict get $la when]]
	set measured [Sense [dict get $j states $key]]
	set written [dict get $la sense]
	lappend rows [Row sense $cell $view [ArcName $la] timing_sense \
	    [expr {$measured eq $written ? 0 : 1}] 0 [expr {$measured eq $written}] \
	    "written $written, measured $measured"]
    }
    return $rows
}

# zibel::check::LibraryRows --
#	Each cell of a one-library file against its own cell file: equal
#	entry for entry (numbers compared as numbers).
proc zibel::check::LibraryRows {file view cells} {
    set rows {}
    set lib [zibel::libread file $file]
    set seen {}
    foreach g [zibel::libread cells $lib] {
	set cell [dict get $g name]
	lappend seen $cell
	set own {}
	foreach w $cells {
	    if {[lindex $w 0] eq $cell && [lindex $w 1] eq $view} {
		set own [lindex $w 2]
	    }
	}
	if {$own eq {}} {
	    lappend rows [Row library $cell $view - [file tail $file] 1 0 0 \
		"$file holds $cell, which has no cell file of the $view view"]
	    continue
	}
	set mine [zibel::libread canonical $g]
	set theirs [zibel::libread canonical [lindex [zibel::libread cells [zibel::libread file $own]] 0]]
	set same [expr {$mine eq $theirs}]
	lappend rows [Row library $cell $view - [file tail $file] [expr {!$same}] 0 $same \
	    [expr {$same ? "equal to $own" : "differs from $own"}]]
    }
    foreach w $cells {
	lassign $w cell v
	if {$v eq $view && $cell ni $seen} {
	    lappend rows [Row library $cell $view - [file tail $file] 1 0 0 "$file lacks $cell"]
	}
    }
    return $rows
}

# zibel::check::EffortFile --
#	The effort numbers that the main job reports, OUT/CORNER/effort.txt:
#	one line a Tcl dict cell view from to when edge tau g p slew
#	(tau and slew in ns).
# Result: list of dicts.
# Errors: ZIBEL CHECK EFFORT naming the file when it is missing or a
#	line cannot be read.
proc zibel::check::EffortFile {out corner} {
    set file [file join $out $corner effort.txt]
    if {[catch {open $file r} f]} {
	return -code error -errorcode [list ZIBEL CHECK EFFORT $file] \
	    "effort numbers $file are missing"
    }
    set lines [split [read $f] \n]
    close $f
    set out {}
    set n 0
    foreach l $lines {
	incr n
	if {[string trim $l] eq {}} {
	    continue
	}
	if {[catch {dict size $l}] || [llength $l] != 20} {
	    return -code error -errorcode [list ZIBEL CHECK EFFORT $file] \
		"effort numbers $file, line $n cannot be read"
	}
	foreach k {tau g p slew} {
	    if {![dict exists $l $k] || ![string is double -strict [dict get $l $k]]} {
		return -code error -errorcode [list ZIBEL CHECK EFFORT $file] \
		    "effort numbers $file, line $n: $k is not a number"
	    }
	}
	lappend out $l
    }
    return $out
}

# zibel::check::EffortPoints --
#	Where the effort check judges an arc's effort lines: the input
#	transition the line was fitted at, and the geometric means of
#	neighbouring written loads in the upper third of the range, where
#	delay is straight in h.
# Arguments: la, slew.
# Result: list of {s c}.
proc zibel::check::EffortPoints {la slew} {
    set loads [lindex [Indexes $la] 1]
    set n [llength $loads]
    set pts {}
    for {set i [expr {max(0, $n - 4)}]} {$i < $n - 1} {incr i} {
	lappend pts [list $slew [format %.5g [expr {sqrt([lindex $loads $i] * [lindex $loads [expr {$i + 1}]])}]]]
    }
    return $pts
}

# zibel::check::effort --
#	The reported effort numbers against direct runs: for each written
#	arc and edge, tau (g h + p), h the load over the written input
#	capacitance, at the EffortPoints, against unseen_worst_rel; and tau
#	against the mean of sg13g2_inv_1's rise and fall slopes (times its
#	written input capacitance) between the two largest of those loads.
# Arguments: out, corner, expect.
# Result: rows.
proc zibel::check::effort {out corner expect} {
    variable effortNumbers
    set effortNumbers [EffortFile $out $corner]
    variable slopes {}
    set rows [EachCell effort $out $corner $expect zibel::check::EffortCell arc]
    set limit [zibel::ref limit unseen_worst_rel]
    set taus [lsort -unique [lmap e $effortNumbers {dict get $e tau}]]
    if {[llength $taus] != 1} {
	lappend rows [Row effort - - - tau [llength $taus] 1 0 \
	    "the effort numbers hold [llength $taus] values of tau, not one"]
    } elseif {[llength $slopes] != 2} {
	lappend rows [Row effort sg13g2_inv_1 plain A->Y tau error $limit 0 \
	    "the effort check found [llength $slopes] slopes of sg13g2_inv_1 (plain), not 2"]
    } else {
	set tau [lindex $taus 0]
	set t2 [expr {0.5 * ([lindex $slopes 0] + [lindex $slopes 1])}]
	set e [expr {abs($tau - $t2) / $t2}]
	lappend rows [Row effort sg13g2_inv_1 plain A->Y tau $e $limit [expr {$e <= $limit}] \
	    [format "tau %.3f ps reported, %.3f ps from the slopes of direct runs" \
	    [expr {1000 * $tau}] [expr {1000 * $t2}]]]
    }
    return $rows
}

# zibel::check::EffortCell --
#	The effort rows of one judged cell; the slopes of sg13g2_inv_1
#	(plain) go to the variable slopes for the tau row.
proc zibel::check::EffortCell {j} {
    variable effortNumbers
    variable slopes
    set limit [zibel::ref limit unseen_worst_rel]
    set cell [dict get $j cell]
    set view [dict get $j view]
    set rows {}
    foreach la [dict get $j info arcs] {
	set cin [dict get $j info inputs [dict get $la from] capacitance]
	foreach edge {rise fall} {
	    set e {}
	    foreach x $effortNumbers {
		if {[dict get $x cell] eq $cell && [dict get $x view] eq $view
		    && [dict get $x from] eq [dict get $la from] && [dict get $x to] eq [dict get $la to]
		    && [dict get $x when] eq [dict get $la when] && [dict get $x edge] eq $edge} {
		    set e $x
		}
	    }
	    if {$e eq {}} {
		lappend rows [Row effort $cell $view [ArcName $la] "g, p $edge" error $limit 0 \
		    "no effort numbers reported for this arc and edge"]
		continue
	    }
	    set pts [EffortPoints $la [dict get $e slew]]
	    set sim [reference $j $la $pts effort_[dict get $la from]_[dict get $la to]]
	    set tau [dict get $e tau]
	    set g [dict get $e g]
	    set p [dict get $e p]
	    set errs {}
	    set lines {}
	    foreach pt $pts ref [dict get $sim cell_$edge] {
		set d [expr {$tau * ($g * [lindex $pt 1] / $cin + $p)}]
		lappend lines $d
		lappend errs [expr {abs($d - $ref) / abs($ref)}]
	    }
	    lassign [zibel::sim worst $errs] worst i
	    lappend rows [Row effort $cell $view [ArcName $la] "g, p $edge" $worst $limit \
		[expr {$worst <= $limit}] [format "tau %.3f ps, g %.3f, p %.3f; worst at %s pF: line %.5f ns, ngspice %.5f ns" \
		[expr {1000 * $tau}] $g $p [lindex $pts $i 1] [lindex $lines $i] \
		[lindex [dict get $sim cell_$edge] $i]]]
	    if {$cell eq "sg13g2_inv_1" && $view eq "plain"} {
		lassign [lrange $pts end-1 end] p1 p2
		lassign [lrange [dict get $sim cell_$edge] end-1 end] d1 d2
		lappend slopes [expr {($d2 - $d1) * $cin / ([lindex $p2 1] - [lindex $p1 1])}]
	    }
	}
    }
    return $rows
}

# zibel::check::chain --
#	The stages of a structural Verilog netlist of kit cells with named
#	port connections; 1'b1 and 1'b0 become the supply nodes.  Every
#	statement of the module must be a port or wire declaration or such
#	an instance.
# Arguments: file.
# Result: dict top (the module's name) stages {{inst cell conn} ...},
#	conn a dict pin -> net.
# Errors: ZIBEL CHECK VERILOG naming the file (and line) for anything
#	else.
proc zibel::check::chain {file} {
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
#	A chain simulated in ngspice from the cells' plain netlists with the
#	constraints of the Zibel specification, section 4.6
#	(templates/check/chain.sp.tmpl): the whole path from its input, or
#	its part from one stage on, driven at that stage's input by a linear
#	ramp.
# Arguments: stages (chain, those to simulate), outputs (dict cell ->
#	dict pin -> function, from the written files), corner (a dict), dir;
#	drive, a dict net (the first stage's input net), v0 (its level
#	before the first event, V), slew1 and slew2 (its times between the
#	slew thresholds in the two events, ns), tag (the deck's name).
# Result: dict nets (the nets in order, the input first), cross (net ->
#	{t1 t2}, the delay-threshold crossing of each event, ns), slew
#	(net -> {s1 s2}, the time between the slew thresholds, ns) and level
#	(net -> its voltage before the first event).
proc zibel::check::PathSpice {stages outputs corner dir drive} {
    set sdc [zibel::ref sdc]
    set th [zibel::ref thresholds $corner]
    set vdd [dict get $corner vdd]
    set span [expr {[dict get $th hi] - [dict get $th lo]}]
    set ramp1 [expr {[dict get $drive slew1] / $span}]
    set ramp2 [expr {[dict get $drive slew2] / $span}]
    set netlist [zibel::ref kitfile stdspice]
    set insts {}
    set nets [list [dict get $drive net]]
    foreach st $stages {
	lassign $st inst cell conn
	set ports [Ports $netlist $cell]
	set map {VDD vdd VSS vss}
	dict for {pin net} $conn {
	    dict set map $pin $net
	}
	set nodes {}
	foreach p $ports {
	    if {![dict exists $map $p]} {
		return -code error -errorcode [list ZIBEL CHECK VERILOG $inst] \
		    "chain stage $inst ($cell) leaves its port $p open"
	    }
	    lappend nodes [dict get $map $p]
	}
	lappend insts "x$inst [join $nodes { }] $cell"
	set o [dict keys [dict get $outputs $cell]]
	if {[llength $o] != 1 || ![dict exists $conn [lindex $o 0]]} {
	    return -code error -errorcode [list ZIBEL CHECK VERILOG $inst] \
		"chain stage $inst ($cell) must connect its one output ($o)"
	}
	lappend nets [dict get $conn [lindex $o 0]]
    }
    set width 10.0
    set tstop [expr {0.5 + $ramp1 + $ramp2 + 2 * $width}]
    set measures {}
    set expect {}
    foreach n $nets {
	lappend measures "meas tran l_$n find v($n) at=0.4n" "echo \"REF l_$n \$&l_$n\""
	lappend expect l_$n
	foreach k {1 2} {
	    foreach {key v} [list t [dict get $th out] lo [dict get $th lo] hi [dict get $th hi]] {
		set name ${key}_${n}_$k
		lappend measures "meas tran $name when v($n)=[expr {$vdd * $v}] cross=$k" \
		    "echo \"REF $name \$&$name\""
		lappend expect $name
	    }
	}
    }
    set v0 [dict get $drive v0]
    set deck [zibel::sim render chain [dict create \
	TITLE "[llength $stages] stages at [dict get $corner name] from [lindex $nets 0]" \
	MODELS [zibel::ref models $corner] NETLIST $netlist VDD $vdd INNET [lindex $nets 0] \
	SLEW [dict get $drive slew1] SLEW2 [dict get $drive slew2] LOAD [dict get $sdc load] \
	V0 $v0 V1 [expr {$v0 > 0.5 * $vdd ? 0 : $vdd}] \
	RAMP [format %.6g $ramp1] RAMP2 [format %.6g $ramp2] WIDTH $width \
	TSTOP $tstop TMAX [format %.6g [expr {min($ramp1, $ramp2) / 40.0}]] INSTANCES [join $insts \n] \
	MEASURES [join $measures \n]]]
    set tag [dict get $drive tag]
    set res [dict get [zibel::sim run [list [dict create name $tag deck $deck \
	expect $expect]] $dir "timed path"] $tag]
    set cross {}
    set slews {}
    set level {}
    foreach n $nets {
	dict set level $n [dict get $res l_$n]
	foreach k {1 2} {
	    dict lappend cross $n [expr {[dict get $res t_${n}_$k] * 1e9}]
	    dict lappend slews $n [expr {abs([dict get $res hi_${n}_$k] - [dict get $res lo_${n}_$k]) * 1e9}]
	}
    }
    dict create nets $nets cross $cross slew $slews level $level
}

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
# Arguments: out, corner; verilog, the chain (default sta/chain4.v).
# Result: rows: per input edge one for the path, and per stage one for
#	its delay (item cell_rise or cell_fall, the stage's output edge) and
#	one for its output transition (rise_transition, fall_transition);
#	a stage's row has the cell, arc "INST FROM->TO" and the keys stage
#	(the instance), pins (FROM->TO), sta and ngspice (ns), and for the
#	class of stages driven by a cell, a path-ramp row more and the key
#	ramp (ngspice driven by the linear ramp, ns).
proc zibel::check::path {out corner {verilog {}}} {
    variable root
    if {$verilog eq {}} {
	set verilog [file join $root sta chain4.v]
    }
    set c [zibel::ref corner $corner]
    set limit [zibel::ref limit path_worst_rel]
    set classLimit [expr {[zibel::ref limit class_bound_factor] * $limit}]
    set chain [chain $verilog]
    set stages [dict get $chain stages]
    set libs {}
    set outputs {}
    foreach st $stages {
	set f [file join $out $corner plain [lindex $st 1].lib]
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
    set dir [file join $out $corner runs signoff_path]
    file delete -force $dir
    set slew [dict get [zibel::ref sdc] input_transition]
    set sp [PathSpice $stages $outputs $c $dir [dict create net in v0 0 \
	slew1 $slew slew2 $slew tag chain]]
    set nets [dict get $sp nets]
    # The chain from each stage driven by a cell on, driven by a ramp.
    set ramps {}
    for {set i 1} {$i < [llength $stages]} {incr i} {
	set n [lindex $nets $i]
	lassign [dict get $sp slew $n] s1 s2
	dict set ramps $i [PathSpice [lrange $stages $i end] $outputs $c $dir \
	    [dict create net $n v0 [dict get $sp level $n] slew1 $s1 slew2 $s2 tag chain_from_$i]]
    }
    set sta [zibel::sta path $libs $verilog [dict get $chain top] \
	[file join $root sta chain.sdc] [file join $dir sta]]
    if {[llength [dict get $sta stages]] != [llength $stages]} {
	return -code error -errorcode [list ZIBEL CHECK PATH $verilog] \
	    "OpenSTA timed [llength [dict get $sta stages]] stages, the chain\
	    $verilog has [llength $stages]"
    }
    set name [file rootname [file tail $verilog]]
    set rows {}
    foreach edge {rise fall} k {0 1} {
	set last [lindex $nets end]
	set ref [expr {[lindex [dict get $sp cross $last] $k] - [lindex [dict get $sp cross in] $k]}]
	set y [dict get $sta $edge]
	set e [expr {abs($y - $ref) / $ref}]
	lappend rows [Row path $name plain in->out "input $edge" $e $limit [expr {$e <= $limit}] \
	    [format "OpenSTA %.5f ns, ngspice %.5f ns (%+.2f %%)" $y $ref [expr {100.0 * ($y - $ref) / $ref}]]]
	set i 0
	foreach st [dict get $sta stages] {
	    set a [lindex $nets $i]
	    set b [lindex $nets [expr {$i + 1}]]
	    set oedge [dict get $st ${edge}_out]
	    set arc "[dict get $st from]->[dict get $st to]"
	    set items [list cell_$oedge [dict get $st dcalc_$edge] \
		[expr {[lindex [dict get $sp cross $b] $k] - [lindex [dict get $sp cross $a] $k]}] \
		${oedge}_transition [dict get $st slew_$edge] [lindex [dict get $sp slew $b] $k]]
	    foreach {item ys ref} $items {
		set e [expr {abs($ys - $ref) / abs($ref)}]
		set extra [dict create sta $ys ngspice $ref stage [dict get $st inst] pins $arc]
		if {$i == 0} {
		    lappend rows [dict merge [Row path [dict get $st cell] plain "[dict get $st inst] $arc" $item \
			$e $limit [expr {$e <= $limit}] \
			[format "input %s: report_dcalc %.5f ns, ngspice %.5f ns (%+.2f %%); driven by the path's linear input" \
			$edge $ys $ref [expr {100.0 * ($ys - $ref) / $ref}]]] $extra]
		    continue
		}
		# The class of stages driven by a cell: the same stage in the
		# chain driven by a ramp from this stage on.
		set rp [dict get $ramps $i]
		if {$item eq "cell_$oedge"} {
		    set rr [expr {[lindex [dict get $rp cross $b] $k] - [lindex [dict get $rp cross $a] $k]}]
		} else {
		    set rr [lindex [dict get $rp slew $b] $k]
		}
		set er [expr {abs($ys - $rr) / abs($rr)}]
		dict set extra ramp $rr
		dict set extra class "driven by [dict get [lindex [dict get $sta stages] [expr {$i - 1}]] inst]'s real output"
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
	    incr i
	}
    }
    return $rows
}

package provide zibel::check 0.1
