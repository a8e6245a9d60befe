# stapath.tcl --
#
#	zibel::sta path: OpenSTA times the path of a netlist from its input
#	port to its output port (sta/path.tcl).  Its result is a dict rise D
#	fall D stages {stage ...}, D the path delay (ns) for a rising and a
#	falling edge at the path's input; a stage is a dict
#	    inst cell from to   instance, its cell, arc pins
#	    rise fall           the stage's delay (ns) in the path of a
#	                        rising / falling input
#	    rise_out fall_out   the stage's output edge (rise or fall) in
#	                        those paths
#	    dcalc_rise          the stage's delay (ns) that report_dcalc
#	    dcalc_fall          prints for the arc and edges of those paths;
#	                        equal to rise and fall within dcalcTolerance
#	    slew_rise           the stage's output slew (ns) that
#	    slew_fall           report_dcalc prints there
#	    annotated_rise      the delay (ns) that report_dcalc prints as
#	    annotated_fall      "Annotated value" there (when an SDF file
#	                        was read; else empty)
#	and, when an SDF file was read, annotated: dict total annotated
#	missing, the cell arcs of report_annotated_delay.

package require zibel::sim

namespace eval zibel::sta {
    # The ports of a timed path (sta/chain.sdc constrains these).
    variable pathIn in
    variable pathOut out
    # Most that a stage's delay from report_dcalc may differ from the one
    # of report_checks (ns): both print six decimals of one calculation.
    variable dcalcTolerance 1e-5
}

# zibel::sta::path --
#	Times the path from the input port "in" to the output port "out"
#	of a netlist (sta/path.tcl) with the constraints of an SDC file:
#	Zibel specification, section 4.6, sta/chain.sdc.  report_checks
#	gives the path and its stage delays, report_dcalc the delay of each
#	stage again; the two must agree (they come from one delay
#	calculation with the same slews and loads).  A SPEF file may give
#	the parasitics of wires, an SDF file the delays (both read with no
#	warning), and the SDF file of the timing may be written.
# Arguments: libfiles; verilog, the netlist; top, its module; sdc, the
#	constraints file; dir, the run folder (default: a fresh one);
#	files, a dict with any of the keys spef and sdf_in (files read) and
#	sdf_out (the file written).
# Result: dict rise D fall D stages {..} (see the file's header).
# Errors: ZIBEL STA naming the log when OpenSTA warns or fails, or a
#	report cannot be read, or the two paths go through different
#	stages, or report_dcalc of a stage is missing, cannot be read or
#	differs from report_checks by more than dcalcTolerance; ZIBEL TOOL
#	sta.
proc zibel::sta::path {libfiles verilog top sdc {dir {}} {files {}}} {
    variable pathIn
    variable pathOut
    set read [list $verilog $sdc]
    foreach key {spef sdf_in} {
	if {[dict exists $files $key]} {
	    lappend read [dict get $files $key]
	}
    }
    foreach file [concat $libfiles $read] {
	if {![file isfile $file] || ![file readable $file]} {
	    return -code error -errorcode [list ZIBEL STA $file] \
		"input file $file of the timed path cannot be read"
	}
    }
    set dir [zibel::sim rundir $dir zibel-sta-]
    set vars [dict create ZIBEL_LIBS [lmap l $libfiles {file normalize $l}] \
	ZIBEL_VERILOG [file normalize $verilog] ZIBEL_TOP $top \
	ZIBEL_SDC [file normalize $sdc] ZIBEL_IN $pathIn ZIBEL_OUT $pathOut]
    foreach {key var} {spef ZIBEL_SPEF sdf_in ZIBEL_SDF_IN sdf_out ZIBEL_SDF_OUT} {
	if {[dict exists $files $key]} {
	    dict set vars $var [file normalize [dict get $files $key]]
	}
    }
    set log [file join $dir sta.log]
    set text [Run [Script path.tcl] $dir $vars $log]
    ParsePathLog [Banner [split $text \n] $log] $log
}

# zibel::sta::ParsePathLog --
#	Reads the log of sta/path.tcl:
#	    ZIBEL annotated                  report_annotated_delay's table
#	                                     (when an SDF file was read)
#	    ZIBEL path rise                  the report_checks report
#	    ZIBEL path fall                  of each edge at the input
#	    ZIBEL dcalc EDGE INST FROM TO    the report_dcalc report of
#	    ...                              each stage of each path
#	    ZIBEL done
# Arguments: lines, the log after the banner; log, its path.
# Result: the path dict (see the file header).
proc zibel::sta::ParsePathLog {lines log} {
    variable pathIn
    variable pathOut
    set bad [Complaints $lines]
    if {[llength $bad]} {
	return -code error -errorcode [list ZIBEL STA $log] \
	    "OpenSTA log $log: [join $bad { | }]"
    }
    # reports: edge -> lines; dcalcs: edge -> list of {inst from to};
    # dlines: "edge k" -> lines of the k-th report_dcalc of that edge.
    set reports {}
    set dcalcs {rise {} fall {}}
    set dlines {}
    set section {}
    set done 0
    set annotated {}
    foreach line $lines {
	if {$line eq "ZIBEL annotated"} {
	    set section annotated
	    set annotated {}
	} elseif {$section eq "annotated"
	    && [regexp {^cell arcs\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> t a m]} {
	    set annotated [dict create total [Number $t $log "the cell arcs"] \
		annotated [Number $a $log "the annotated cell arcs"] \
		missing [Number $m $log "the cell arcs not annotated"]]
	} elseif {[regexp {^ZIBEL path (rise|fall)$} $line -> edge]} {
	    dict set reports $edge {}
	    set section [list path $edge]
	} elseif {[regexp {^ZIBEL dcalc (rise|fall) (\S+) (\S+) (\S+)$} $line -> edge inst from to]} {
	    set k [llength [dict get $dcalcs $edge]]
	    dict lappend dcalcs $edge [list $inst $from $to]
	    set section [list dcalc "$edge $k"]
	    dict set dlines "$edge $k" {}
	} elseif {$line eq "ZIBEL done"} {
	    set done 1
	    set section {}
	} elseif {$section eq "annotated"} {
	    continue
	} elseif {[lindex $section 0] eq "path"} {
	    dict lappend reports [lindex $section 1] $line
	} elseif {$section ne {}} {
	    dict lappend dlines [lindex $section 1] $line
	}
    }
    if {!$done || ![dict exists $reports rise] || ![dict exists $reports fall]} {
	return -code error -errorcode [list ZIBEL STA $log] \
	    "OpenSTA log $log ends before the end of its script"
    }
    set res {}
    if {[lsearch -exact $lines "ZIBEL annotated"] >= 0} {
	if {$annotated eq {}} {
	    return -code error -errorcode [list ZIBEL STA $log] \
		"OpenSTA log $log: report_annotated_delay gives no line of cell arcs"
	}
	dict set res annotated $annotated
    }
    set paths {}
    foreach edge {rise fall} {
	lassign [ParsePath [dict get $reports $edge] $log $edge $pathIn $pathOut] d st
	dict set res $edge $d
	# The report_dcalc of each stage, in the order of the path.
	set ds [dict get $dcalcs $edge]
	if {[llength $ds] != [llength $st]} {
	    return -code error -errorcode [list ZIBEL STA $log] \
		"OpenSTA log $log: [llength $ds] report_dcalc reports for the\
		[llength $st] stages of the $edge path"
	}
	set k 0
	set withDcalc {}
	foreach s $st dc $ds {
	    set want [list [dict get $s inst] [dict get $s from] [dict get $s to]]
	    if {$dc ne $want} {
		return -code error -errorcode [list ZIBEL STA $log] \
		    "OpenSTA log $log: report_dcalc $k of the $edge path is of\
		    [join $dc { }], the path's stage $k is [join $want { }]"
	    }
	    lassign [ParseStageDcalc [dict get $dlines "$edge $k"] \
		$log $edge $s] dd ds da
	    dict set s dcalc $dd
	    dict set s dslew $ds
	    dict set s dannot $da
	    lappend withDcalc $s
	    incr k
	}
	dict set paths $edge $withDcalc
    }
    set rs [dict get $paths rise]
    set fs [dict get $paths fall]
    if {[llength $rs] != [llength $fs]} {
	return -code error -errorcode [list ZIBEL STA $log] \
	    "OpenSTA log $log: the rising and falling paths have [llength $rs] and [llength $fs] stages"
    }
    set stages {}
    foreach r $rs f $fs {
	foreach key {inst cell from to} {
	    if {[dict get $r $key] ne [dict get $f $key]} {
		return -code error -errorcode [list ZIBEL STA $log] \
		    "OpenSTA log $log: the rising and falling paths differ at\
		    [dict get $r inst] ($key [dict get $r $key] and [dict get $f $key])"
	    }
	}
	lappend stages [dict create inst [dict get $r inst] cell [dict get $r cell] \
	    from [dict get $r from] to [dict get $r to] \
	    rise [dict get $r delay] fall [dict get $f delay] \
	    rise_out [dict get $r out] fall_out [dict get $f out] \
	    dcalc_rise [dict get $r dcalc] dcalc_fall [dict get $f dcalc] \
	    slew_rise [dict get $r dslew] slew_fall [dict get $f dslew] \
	    annotated_rise [dict get $r dannot] annotated_fall [dict get $f dannot]]
    }
    dict set res stages $stages
    return $res
}

# zibel::sta::ParseStageDcalc --
#	Reads the report_dcalc report of one stage of a path and checks
#	its delay against the one report_checks gave:
#	    Library: zibel_sg13g2_nand2_2_plain_typ
#	    Cell: sg13g2_nand2_2
#	    ...
#	    A ^ -> Y v                 (input edge -> output edge)
#	    ...
#	    Delay = 0.050574           (the delay table's value)
#	    ...
#	    A v -> Y ^
#	    ...
#	    Delay = 0.035791
#	Every arc printed must have one Delay; the arc taken is the one
#	whose input and output edges are the stage's in the path.  When an
#	SDF file was read, an arc's delay annotated from it follows as
#	"Annotated value = 0.035791" (at most one per arc).
# Arguments: lines, the report; log; edge, rise or fall at the path's
#	input; st, the stage (ParsePath).
# Result: {delay slew annotated} (ns) of the arc taken, annotated empty
#	when the arc has none.
# Errors: ZIBEL STA log when the report is not of the stage's cell and
#	pins, an arc has no delay or two, or no slew, no arc or more than one has the
#	stage's edges, or the delay differs from the stage's delay by more
#	than dcalcTolerance.
proc zibel::sta::ParseStageDcalc {lines log edge st} {
    variable dcalcTolerance
    set inst [dict get $st inst]
    set from [dict get $st from]
    set to [dict get $st to]
    set what "report_dcalc of $inst $from->$to in the $edge path"
    set cell {}
    set arcs {}
    foreach line $lines {
	if {[regexp {^Cell: (\S+)$} $line -> c]} {
	    if {$cell ne {}} {
		return -code error -errorcode [list ZIBEL STA $log] \
		    "OpenSTA log $log: $what names two cells"
	    }
	    set cell $c
	} elseif {[regexp {^(\S+) ([\^v]) -> (\S+) ([\^v])$} $line -> a ea y ey]} {
	    if {$a ne $from || $y ne $to} {
		return -code error -errorcode [list ZIBEL STA $log] \
		    "OpenSTA log $log: $what prints the arc $a->$y"
	    }
	    lappend arcs [dict create in [expr {$ea eq "^" ? "rise" : "fall"}] \
		out [expr {$ey eq "^" ? "rise" : "fall"}] delay {} slew {} annotated {}]
	} elseif {[regexp {^Delay = (.*)$} $line -> v]} {
	    if {![llength $arcs]} {
		return -code error -errorcode [list ZIBEL STA $log] \
		    "OpenSTA log $log: $what: \"$line\" before an arc line"
	    }
	    if {[dict get [lindex $arcs end] delay] ne {}} {
		return -code error -errorcode [list ZIBEL STA $log] \
		    "OpenSTA log $log: $what: two delays of one arc"
	    }
	    lset arcs end [dict replace [lindex $arcs end] delay \
		[Number [string trim $v] $log "the delay of $what"]]
	} elseif {[regexp {^Annotated value = (.*)$} $line -> v]} {
	    if {![llength $arcs] || [dict get [lindex $arcs end] annotated] ne {}} {
		return -code error -errorcode [list ZIBEL STA $log] \
		    "OpenSTA log $log: $what: \"$line\" where no arc waits for its annotated delay"
	    }
	    lset arcs end [dict replace [lindex $arcs end] annotated \
		[Number [string trim $v] $log "the annotated delay of $what"]]
	} elseif {[regexp {^Slew = (.*)$} $line -> v]} {
	    if {![llength $arcs] || [dict get [lindex $arcs end] slew] ne {}} {
		return -code error -errorcode [list ZIBEL STA $log] \
		    "OpenSTA log $log: $what: \"$line\" where no arc waits for its slew"
	    }
	    lset arcs end [dict replace [lindex $arcs end] slew \
		[Number [string trim $v] $log "the slew of $what"]]
	}
    }
    if {$cell ne [dict get $st cell]} {
	return -code error -errorcode [list ZIBEL STA $log] \
	    "OpenSTA log $log: $what is of cell \"$cell\", the path's stage\
	    of [dict get $st cell]"
    }
    if {![llength $arcs]} {
	return -code error -errorcode [list ZIBEL STA $log] \
	    "OpenSTA log $log: $what prints no arc"
    }
    set taken {}
    foreach a $arcs {
	if {[dict get $a delay] eq {}} {
	    return -code error -errorcode [list ZIBEL STA $log] \
		"OpenSTA log $log: $what has no Delay for the arc\
		$from [dict get $a in] -> $to [dict get $a out]"
	}
	if {[dict get $a slew] eq {}} {
	    return -code error -errorcode [list ZIBEL STA $log] \
		"OpenSTA log $log: $what has no Slew for the arc\
		$from [dict get $a in] -> $to [dict get $a out]"
	}
	if {[dict get $a in] eq [dict get $st in] && [dict get $a out] eq [dict get $st out]} {
	    lappend taken [list [dict get $a delay] [dict get $a slew] [dict get $a annotated]]
	}
    }
    set arc "$from [dict get $st in] -> $to [dict get $st out]"
    if {[llength $taken] != 1} {
	return -code error -errorcode [list ZIBEL STA $log] \
	    "OpenSTA log $log: $what prints [llength $taken] arcs $arc, not one"
    }
    lassign [lindex $taken 0] d slew annotated
    if {abs($d - [dict get $st delay]) > $dcalcTolerance} {
	return -code error -errorcode [list ZIBEL STA $log] \
	    "OpenSTA log $log: stage $inst ([dict get $st cell] $arc) of the\
	    $edge path: report_dcalc gives $d ns, report_checks [dict get $st delay] ns"
    }
    list $d $slew $annotated
}

# zibel::sta::ParsePath --
#	Reads one full report of report_checks -fields {input_pins}:
#	       Delay        Time   Description
#	    --------------------------------------------
#	    0.000000    0.000000 ^ input external delay
#	    0.000000    0.000000 ^ in (in)               (port: name (name))
#	    0.000000    0.000000 ^ u1/A (sg13g2_inv_1)   (input pin)
#	    0.044365    0.044365 v u1/Y (sg13g2_inv_1)   (output pin)
#	    ...
#	    0.000000    0.187672 v out (out)
#	                0.187672   data arrival time
#	A stage is an input pin line followed by an output pin line of the
#	same instance; its delay is the Delay of the output pin line.
# Arguments: lines, the report; log; edge, rise or fall at the input;
#	in, out, the ports.
# Result: {delay stages}: the path delay (time at out less time at in)
#	and a list of dicts inst cell from to delay in out, in and out the
#	edges (rise or fall) at the stage's input and output pins.
proc zibel::sta::ParsePath {lines log edge in out} {
    set num {-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?}
    set rows {}
    set arrival {}
    foreach line $lines {
	if {[regexp "^\\s*($num)\\s+($num)\\s+(\[\\^v\])\\s+(.*\\S)\\s*\$" $line -> d t e desc]} {
	    lappend rows [list $d $t [expr {$e eq "^" ? "rise" : "fall"}] $desc]
	} elseif {[regexp "^\\s*($num)\\s+data arrival time\\s*\$" $line -> t]} {
	    set arrival $t
	} elseif {[string match "No paths*" [string trim $line]]} {
	    return -code error -errorcode [list ZIBEL STA $log] \
		"OpenSTA log $log: no path from $in to $out for a $edge input"
	}
    }
    if {$arrival eq {}} {
	return -code error -errorcode [list ZIBEL STA $log] \
	    "OpenSTA log $log: the $edge path report has no data arrival time"
    }
    set tin {}
    set tout {}
    set stages {}
    set pending {}
    foreach r $rows {
	lassign $r d t e desc
	if {$desc eq "input external delay"} {
	    continue
	}
	if {![regexp {^(\S+) \((\S+)\)$} $desc -> name ref]} {
	    return -code error -errorcode [list ZIBEL STA $log] \
		"OpenSTA log $log: cannot read the $edge path line \"$desc\""
	}
	if {[string first / $name] < 0} {
	    # A port: name (name).
	    if {$name eq $in && $tin eq {}} {
		set tin $t
	    } elseif {$name eq $out} {
		set tout $t
	    } else {
		return -code error -errorcode [list ZIBEL STA $log] \
		    "OpenSTA log $log: port $name on the $edge path from $in to $out"
	    }
	    continue
	}
	set inst [string range $name 0 [expr {[string last / $name] - 1}]]
	set pin [string range $name [expr {[string last / $name] + 1}] end]
	if {$pending ne {} && [lindex $pending 0] eq $inst} {
	    lappend stages [dict create inst $inst cell $ref from [lindex $pending 1] \
		to $pin delay [Number $d $log "delay of $inst"] in [lindex $pending 2] out $e]
	    set pending {}
	} elseif {$pending eq {}} {
	    set pending [list $inst $pin $e]
	} else {
	    return -code error -errorcode [list ZIBEL STA $log] \
		"OpenSTA log $log: the $edge path enters [lindex $pending 0] and leaves from $inst"
	}
    }
    if {$tin eq {} || $tout eq {} || $pending ne {}} {
	return -code error -errorcode [list ZIBEL STA $log] \
	    "OpenSTA log $log: the $edge path report does not run from port $in to port $out"
    }
    if {abs($tout - $arrival) > 1e-9} {
	return -code error -errorcode [list ZIBEL STA $log] \
	    "OpenSTA log $log: the $edge path arrives at $out at $tout, data arrival time $arrival"
    }
    list [expr {double($tout) - double($tin)}] $stages
}
