# stapower.tcl --
#
#	zibel::sta power: OpenSTA's power report of a netlist with one input
#	port held at each of a list of constants (sta/power.tcl).  Its
#	result is a dict LEVEL -> dict leakage W instances {INST W ...}:
#	per constant, the total leakage (W) of report_power and each
#	instance's of report_power -instances.

package require zibel::sim

# zibel::sta::power --
#	OpenSTA's power report of a netlist with one input port held at each
#	of a list of constants by set_case_analysis (sta/power.tcl): the
#	leakage of every instance and the total.  No parasitics, no clock.
# Arguments: libfiles; verilog, the netlist; top, its module; port, the
#	input port held; levels, the constants (0 or 1); dir, the run
#	folder (default: a fresh one).
# Result: dict level -> dict leakage (W) instances (dict inst -> W).
# Errors: ZIBEL STA naming the log when OpenSTA warns or fails, a line
#	of its output is not one the reader knows, a report or a value is
#	missing or not a number, or the instances' leakage does not add up
#	to the total; ZIBEL TOOL sta.
proc zibel::sta::power {libfiles verilog top port levels {dir {}}} {
    foreach file [concat $libfiles [list $verilog]] {
	if {![file isfile $file] || ![file readable $file]} {
	    return -code error -errorcode [list ZIBEL STA $file] \
		"input file $file of the power report cannot be read"
	}
    }
    foreach l $levels {
	if {$l ni {0 1}} {
	    return -code error -errorcode [list ZIBEL STA $port] \
		"zibel::sta power: the constant \"$l\" of port $port is not 0 or 1"
	}
    }
    set dir [zibel::sim rundir $dir zibel-sta-]
    set vars [dict create ZIBEL_LIBS [lmap l $libfiles {file normalize $l}] \
	ZIBEL_VERILOG [file normalize $verilog] ZIBEL_TOP $top \
	ZIBEL_PORT $port ZIBEL_LEVELS $levels]
    set log [file join $dir sta.log]
    set text [Run [Script power.tcl] $dir $vars $log]
    ParsePower [Banner [split $text \n] $log] $log $levels
}

# zibel::sta::ParsePower --
#	Reads the log of sta/power.tcl.  Per constant:
#	    ZIBEL level L
#	         Internal    Switching      Leakage        Total
#	            Power        Power        Power        Power (Watts)
#	    ----------------------------------------------------
#	     0.000000e+00 5.251803e-07 8.000000e-10 5.259803e-07 u2
#	    ...                                  (one line an instance)
#	    ZIBEL total L
#	    Group                    Internal    Switching      Leakage        Total
#	                                Power        Power        Power        Power (Watts)
#	    ------------------------------------------------------------------------
#	    Sequential           0.000000e+00 ... 0.000000e+00   0.0%
#	    ...                  (Combinational, Clock, Macro, Pad)
#	    ------------------------------------------------------------------------
#	    Total                0.000000e+00 1.074966e-06 8.120000e-10 1.075778e-06 100.0%
#	                                 0.0%        99.9%         0.1%
#	and "ZIBEL done" at the end.  Blank lines are allowed; any other line
#	is an error, never skipped.
# Arguments: lines, the log after the banner; log; levels, the
#	constants in the order the script held them.
# Result: the power dict (see the file header).
proc zibel::sta::ParsePower {lines log levels} {
    set bad [Complaints $lines]
    if {[llength $bad]} {
	return -code error -errorcode [list ZIBEL STA $log] \
	    "OpenSTA log $log: [join $bad { | }]"
    }
    set num {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    set n4 "($num)\\s+($num)\\s+($num)\\s+($num)"
    set res {}
    set seen {}
    set level {}
    set part {}
    set done 0
    foreach line $lines {
	set t [string trim $line]
	if {$t eq {}} {
	    continue
	}
	if {$done} {
	    return -code error -errorcode [list ZIBEL STA $log] \
		"OpenSTA log $log: \"$t\" after the end of the script"
	}
	if {[regexp {^ZIBEL level (\S+)$} $t -> level]} {
	    if {$level in $seen} {
		return -code error -errorcode [list ZIBEL STA $log] \
		    "OpenSTA log $log: two reports at the constant $level"
	    }
	    lappend seen $level
	    dict set res $level [dict create instances {}]
	    set part instances
	} elseif {[regexp {^ZIBEL total (\S+)$} $t -> l]} {
	    if {$l ne $level || $part ne "instances"} {
		return -code error -errorcode [list ZIBEL STA $log] \
		    "OpenSTA log $log: \"$t\" where the report of the constant $level was due"
	    }
	    set part total
	} elseif {$t eq "ZIBEL done"} {
	    set done 1
	} elseif {$part eq {}} {
	    return -code error -errorcode [list ZIBEL STA $log] \
		"OpenSTA log $log: cannot read \"$t\" before the first report"
	} elseif {[regexp {^-+$} $t]
		  || [regexp {^(Group\s+)?Internal\s+Switching\s+Leakage\s+Total$} $t]
		  || [regexp {^Power\s+Power\s+Power\s+Power \(Watts\)$} $t]} {
	    continue
	} elseif {$part eq "instances" && [regexp "^$n4\\s+(\\S+)\$" $t -> a b c d inst]} {
	    foreach {v what} [list $a internal $b switching $c leakage $d total] {
		Number $v $log "the $what power of $inst at the constant $level"
	    }
	    if {[dict exists $res $level instances $inst]} {
		return -code error -errorcode [list ZIBEL STA $log] \
		    "OpenSTA log $log: instance $inst twice at the constant $level"
	    }
	    dict set res $level instances $inst [expr {double($c)}]
	} elseif {$part eq "total"
		  && [regexp "^(Sequential|Combinational|Clock|Macro|Pad|Total)\\s+$n4\\s+($num)%\$" $t -> g a b c d pc]} {
	    foreach {v what} [list $a internal $b switching $c leakage $d total] {
		Number $v $log "the $what power of $g at the constant $level"
	    }
	    if {$g eq "Total"} {
		if {[dict exists $res $level leakage]} {
		    return -code error -errorcode [list ZIBEL STA $log] \
			"OpenSTA log $log: two totals at the constant $level"
		}
		dict set res $level leakage [expr {double($c)}]
	    }
	} elseif {$part eq "total" && [regexp "^($num)%\\s+($num)%\\s+($num)%\$" $t]} {
	    continue
	} else {
	    return -code error -errorcode [list ZIBEL STA $log] \
		"OpenSTA log $log: cannot read \"$t\" in the report at the constant $level"
	}
    }
    if {!$done || $seen ne $levels} {
	return -code error -errorcode [list ZIBEL STA $log] \
	    "OpenSTA log $log ends before the end of its script (reports at [join $seen {, }] of [join $levels {, }])"
    }
    dict for {l r} $res {
	if {![dict exists $r leakage]} {
	    return -code error -errorcode [list ZIBEL STA $log] \
		"OpenSTA log $log: no Total line at the constant $l"
	}
	if {![dict size [dict get $r instances]]} {
	    return -code error -errorcode [list ZIBEL STA $log] \
		"OpenSTA log $log: no instance at the constant $l"
	}
	set sum [tcl::mathop::+ {*}[dict values [dict get $r instances]]]
	set tot [dict get $r leakage]
	# Each value printed to seven digits: the sum and the total agree
	# within a few parts in 1e7.
	if {abs($sum - $tot) > 1e-5 * max(abs($sum), abs($tot)) + 1e-30} {
	    return -code error -errorcode [list ZIBEL STA $log] \
		"OpenSTA log $log: the instances' leakage at the constant $l adds up to\
		$sum W, the total is $tot W"
	}
    }
    return $res
}
