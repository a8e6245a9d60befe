# stalookup.tcl --
#
#	zibel::sta lookup: what OpenSTA's delay calculator gives for one arc
#	of one cell at a list of points (sta/dcalc.tcl), the written tables
#	as OpenSTA interpolates them.  Its result is a dict cell_rise
#	rise_transition cell_fall fall_transition, each a list of values
#	(ns) in the order of the points; a point is {slew_ns load_pF}.

package require zibel::libread
package require zibel::sim

namespace eval zibel::sta {
    # The instance of the one-cell netlist of lookup.
    variable lookupInst u1
}

# zibel::sta::Pins --
#	The input and output pins of a cell in a set of Liberty files.
# Arguments: libfiles; cell.
# Result: {inputs outputs}, two lists of pin names.
# Errors: ZIBEL STA cell when no file holds the cell.
proc zibel::sta::Pins {libfiles cell} {
    foreach file $libfiles {
	foreach g [zibel::libread cells [zibel::libread file $file]] {
	    if {[dict get $g name] ne $cell} {
		continue
	    }
	    set in {}
	    set out {}
	    foreach p [dict get $g groups] {
		if {[dict get $p type] ne "pin"} {
		    continue
		}
		switch -- [zibel::libread attr $p direction {}] {
		    input {
			lappend in [dict get $p name]
		    }
		    output {
			lappend out [dict get $p name]
		    }
		}
	    }
	    return [list $in $out]
	}
    }
    return -code error -errorcode [list ZIBEL STA $cell] \
	"cell $cell is in none of the Liberty files [join $libfiles {, }]"
}

# zibel::sta::OneCell --
#	Writes a Verilog netlist of one instance of a cell, every pin on a
#	port of its own name.
# Arguments: file; top, the module; cell; inst; inputs, outputs, pins.
# Result: file.
proc zibel::sta::OneCell {file top cell inst inputs outputs} {
    set pins [concat $inputs $outputs]
    set f [open $file w]
    puts $f "// One instance of $cell for zibel::sta lookup."
    puts $f "module $top ([join $pins {, }]);"
    foreach p $inputs {
	puts $f "  input $p;"
    }
    foreach p $outputs {
	puts $f "  output $p;"
    }
    set conns [lmap p $pins {string cat ".$p" "($p)"}]
    puts $f "  $cell $inst ([join $conns {, }]);"
    puts $f "endmodule"
    close $f
    return $file
}

# zibel::sta::lookup --
#	What OpenSTA's delay calculator gives for one arc of one cell at a
#	list of points, in one OpenSTA run (sta/dcalc.tcl): a netlist of
#	one instance, an input transition on the arc's input port and a
#	load on its output port per point, and report_dcalc.
# Arguments: libfiles, the Liberty files to read; cell; from, to, the
#	arc's pins; points, a list of {slew_ns load_pF}; dir, the run
#	folder (default: a fresh one).
# Result: dict cell_rise, rise_transition, cell_fall, fall_transition,
#	each a list of values (ns) in the order of points.
# Errors: ZIBEL STA naming the log when a value of a point is not
#	printed or cannot be read; ZIBEL STA naming the cell or pin when
#	the arc is not one of the cell's; ZIBEL TOOL sta.
proc zibel::sta::lookup {libfiles cell from to points {dir {}}} {
    variable lookupInst
    foreach file $libfiles {
	if {![file isfile $file] || ![file readable $file]} {
	    return -code error -errorcode [list ZIBEL STA $file] \
		"Liberty file $file cannot be read"
	}
    }
    if {![llength $points]} {
	return -code error -errorcode [list ZIBEL STA $cell] \
	    "zibel::sta lookup of $cell $from->$to: no points"
    }
    foreach p $points {
	if {[llength $p] != 2 || ![zibel::sim number [lindex $p 0]]
	    || ![zibel::sim number [lindex $p 1]]} {
	    return -code error -errorcode [list ZIBEL STA $cell] \
		"zibel::sta lookup of $cell $from->$to: point \"$p\" is not {slew load}"
	}
    }
    lassign [Pins $libfiles $cell] inputs outputs
    if {$from ni $inputs || $to ni $outputs} {
	return -code error -errorcode [list ZIBEL STA $cell $from $to] \
	    "cell $cell has no arc $from->$to (inputs [join $inputs {, }]; outputs [join $outputs {, }])"
    }
    set dir [zibel::sim rundir $dir zibel-sta-]
    set top zibel_lookup
    set verilog [OneCell [file join $dir lookup.v] $top $cell $lookupInst $inputs $outputs]
    set pfile [file join $dir points.txt]
    set f [open $pfile w]
    foreach p $points {
	puts $f $p
    }
    close $f
    set vars [dict create ZIBEL_LIBS [lmap l $libfiles {file normalize $l}] \
	ZIBEL_VERILOG $verilog ZIBEL_TOP $top ZIBEL_INST $lookupInst \
	ZIBEL_FROM $from ZIBEL_TO $to ZIBEL_POINTS $pfile]
    set log [file join $dir sta.log]
    set text [Run [Script dcalc.tcl] $dir $vars $log]
    ParseDcalc [Banner [split $text \n] $log] $log $from $to $points
}

# zibel::sta::ParseDcalc --
#	Reads the report_dcalc reports of dcalc.tcl.  Per point:
#	    ZIBEL point K SLEW LOAD
#	    ... for each output edge, an arc line, then two tables:
#	    A ^ -> Y v                          (input edge -> output edge)
#	    ------- input_net_transition = 0.096600
#	    |       total_output_net_capacitance = 0.046800
#	    ...
#	    Delay = 0.153418                    (the delay table's value)
#	    ...
#	    Slew = 0.139057                     (the transition table's)
#	An output edge ^ gives cell_rise and rise_transition, v gives
#	cell_fall and fall_transition.
# Arguments: lines, the log after the banner; log, its path; from, to,
#	the arc's pins; points.
# Result: the lookup dict.
proc zibel::sta::ParseDcalc {lines log from to points} {
    set bad [Complaints $lines]
    if {[llength $bad]} {
	return -code error -errorcode [list ZIBEL STA $log] \
	    "OpenSTA log $log: [join $bad { | }]"
    }
    set vals {}
    set k -1
    set edge {}
    set done 0
    foreach line $lines {
	if {[regexp {^ZIBEL point (\d+) (\S+) (\S+)$} $line -> k]} {
	    if {$k >= [llength $points]} {
		return -code error -errorcode [list ZIBEL STA $log] \
		    "OpenSTA log $log: point $k of [llength $points]"
	    }
	    set edge {}
	    lassign [lindex $points $k] slew load
	} elseif {[regexp {^ZIBEL done (\d+)$} $line -> n]} {
	    set done 1
	} elseif {$k < 0} {
	    continue
	} elseif {[regexp {^(\S+) ([\^v]) -> (\S+) ([\^v])$} $line -> a ea y ey]} {
	    if {$a ne $from || $y ne $to} {
		return -code error -errorcode [list ZIBEL STA $log] \
		    "OpenSTA log $log, point $k: arc $a->$y, expected $from->$to"
	    }
	    set edge [expr {$ey eq "^" ? "rise" : "fall"}]
	} elseif {[regexp {input_net_transition = (\S+)$} $line -> v]} {
	    Echo $v $slew $log $k input_net_transition
	} elseif {[regexp {total_output_net_capacitance = (\S+)$} $line -> v]} {
	    Echo $v $load $log $k total_output_net_capacitance
	} elseif {[regexp {^(Delay|Slew) = (\S+)$} $line -> kind v]} {
	    if {$edge eq {}} {
		return -code error -errorcode [list ZIBEL STA $log] \
		    "OpenSTA log $log, point $k: \"$line\" before an arc line"
	    }
	    set key [expr {$kind eq "Delay" ? "cell_$edge" : "${edge}_transition"}]
	    if {[dict exists $vals $k $key]} {
		return -code error -errorcode [list ZIBEL STA $log] \
		    "OpenSTA log $log, point $k: two values of $key (more than one arc $from->$to)"
	    }
	    dict set vals $k $key [Number $v $log "$key of point $k"]
	}
    }
    if {!$done || $n != [llength $points]} {
	return -code error -errorcode [list ZIBEL STA $log] \
	    "OpenSTA log $log ends before the end of its script"
    }
    set out {}
    foreach key {cell_rise rise_transition cell_fall fall_transition} {
	dict set out $key {}
    }
    for {set k 0} {$k < [llength $points]} {incr k} {
	foreach key {cell_rise rise_transition cell_fall fall_transition} {
	    if {![dict exists $vals $k $key]} {
		return -code error -errorcode [list ZIBEL STA $log] \
		    "OpenSTA log $log: no $key at point $k ([lindex $points $k])"
	    }
	    dict lappend out $key [dict get $vals $k $key]
	}
    }
    return $out
}
