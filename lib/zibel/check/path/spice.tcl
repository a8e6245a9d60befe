# spice.tcl --
#
#	zibel::check: the timed path in ngspice from the cells' plain
#	netlists (templates/check/chain.sp.tmpl), from its input or from one
#	stage on, with the R and C elements of a wire where a SPEF file
#	gives them.

package require zibel::ref
package require zibel::sim

# zibel::check::PathSpice --
#	A chain simulated in ngspice from the cells' plain netlists (the
#	kit's schematic netlist, the project's own under cells/) with the
#	constraints of the Zibel specification, section 4.6
#	(templates/check/chain.sp.tmpl): the whole path from its input, or
#	its part from one stage on, driven at that stage's input by a linear
#	ramp.
# Arguments: stages (chain, those to simulate), outputs (dict cell ->
#	dict pin -> function, from the written files), facts (the corner's,
#	zibel::ref facts), dir;
#	drive, a dict net (the first stage's input net), v0 (its level
#	before the first event, V), slew1 and slew2 (its times between the
#	slew thresholds in the two events, ns), tag (the deck's name), and
#	optionally wires, a dict pins (dict "INST PIN" -> the deck node of
#	that input pin, in place of its net) and elements (the deck's lines
#	of the wires' R and C elements, SpefSpice).
# Result: dict nets (the nets in order, the input first), ins (the deck
#	node of each stage's input pin: its net, or its node on a wire),
#	cross (node -> {t1 t2}, the delay-threshold crossing of each event,
#	ns), slew (node -> {s1 s2}, the time between the slew thresholds,
#	ns) and level (node -> its voltage before the first event).
proc zibel::check::PathSpice {stages outputs facts dir drive} {
    set sdc [dict get $facts sdc]
    set th [dict get $facts th]
    set corner [dict get $facts corner]
    set vdd [dict get $corner vdd]
    set ramp1 [dict get [zibel::sim edge $vdd $th [dict get $drive slew1]] RAMP]
    set ramp2 [dict get [zibel::sim edge $vdd $th [dict get $drive slew2]] RAMP]
    set levels [zibel::sim levels $vdd $th]
    set netlist [zibel::ref kitfile stdspice]
    set includes {}
    set pins {}
    set elements {}
    if {[dict exists $drive wires]} {
	set pins [dict get $drive wires pins]
	set elements [dict get $drive wires elements]
    }
    set insts {}
    set nets [list [dict get $drive net]]
    set ins {}
    foreach st $stages {
	lassign $st inst cell conn
	set file [Netlist {} {} $cell plain]
	if {$file ne $netlist && ".include $file" ni $includes} {
	    lappend includes ".include $file"
	}
	set ports [Ports $file $cell]
	set map {VDD vdd VSS vss}
	dict for {pin net} $conn {
	    if {[dict exists $pins "$inst $pin"]} {
		set net [dict get $pins "$inst $pin"]
	    }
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
	set onet [dict get $conn [lindex $o 0]]
	# The input pin on the path: the one on the previous stage's output.
	set in {}
	dict for {pin net} $conn {
	    if {$net eq [lindex $nets end]} {
		set in [dict get $map $pin]
	    }
	}
	if {$in eq {}} {
	    return -code error -errorcode [list ZIBEL CHECK VERILOG $inst] \
		"chain stage $inst ($cell) has no input on the net [lindex $nets end]"
	}
	lappend ins $in
	lappend nets $onet
    }
    set width 10.0
    set tstop [expr {0.5 + $ramp1 + $ramp2 + 2 * $width}]
    set measures {}
    set expect {}
    foreach n [lsort -unique [concat $nets $ins]] {
	lappend measures "meas tran l_$n find v($n) at=0.4n" "echo \"REF l_$n \$&l_$n\""
	lappend expect l_$n
	foreach k {1 2} {
	    foreach {key v} [list t [dict get $levels VTHOUT] lo [dict get $levels VLO] \
				 hi [dict get $levels VHI]] {
		set name ${key}_${n}_$k
		lappend measures "meas tran $name when v($n)=$v cross=$k" \
		    "echo \"REF $name \$&$name\""
		lappend expect $name
	    }
	}
    }
    set v0 [dict get $drive v0]
    set deck [zibel::sim render chain [dict create \
	TITLE "[llength $stages] stages at [dict get $corner name] from [lindex $nets 0]" \
	MODELS [dict get $facts models] NETLIST $netlist VDD $vdd INNET [lindex $nets 0] \
	SLEW [dict get $drive slew1] SLEW2 [dict get $drive slew2] LOAD [dict get $sdc load] \
	INCLUDES [join $includes \n] WIRES [join $elements \n] \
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
    foreach n [lsort -unique [concat $nets $ins]] {
	dict set level $n [dict get $res l_$n]
	foreach k {1 2} {
	    dict lappend cross $n [expr {[dict get $res t_${n}_$k] * 1e9}]
	    dict lappend slews $n [expr {abs([dict get $res hi_${n}_$k] - [dict get $res lo_${n}_$k]) * 1e9}]
	}
    }
    dict create nets $nets ins $ins cross $cross slew $slews level $level
}
