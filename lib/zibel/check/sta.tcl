# sta.tcl --
#
#	OpenSTA as a reader and a timer of the Liberty files Zibel writes
#	(Zibel specification, sections 4.2, 4.3 and 4.6).  Each command runs
#	`sta -no_init -exit` on a script of the folder sta/ (read.tcl,
#	dcalc.tcl, path.tcl) in a run folder of its own, passes its inputs
#	in environment variables and small files of that folder, and reads
#	the log, sta.log, whole.  A run that exits non-zero or is killed, or
#	a log that lacks a value the script was to print, is an error naming
#	the log; no value is ever filled in.
#
#	Data representation:
#	    readcheck  dict ok 0|1 lines {log lines not understood}
#	               library NAME cells {NAME ...}
#	    lookup     dict cell_rise {..} rise_transition {..} cell_fall {..}
#	               fall_transition {..}, each a list of values (ns) in
#	               the order of the points; a point is {slew_ns load_pF}
#	    path       dict rise D fall D stages {stage ...}, D the path
#	               delay (ns) for a rising and a falling edge at the
#	               path's input; a stage is a dict
#	                   inst cell from to   instance, its cell, arc pins
#	                   rise fall           the stage's delay (ns) in the
#	                                       path of a rising / falling input
#	                   rise_out fall_out   the stage's output edge (rise or
#	                                       fall) in those paths
#	                   dcalc_rise          the stage's delay (ns) that
#	                   dcalc_fall          report_dcalc prints for the arc
#	                                       and edges of those paths; equal
#	                                       to rise and fall within 1e-5 ns
#	                   slew_rise           the stage's output slew (ns)
#	                   slew_fall           that report_dcalc prints there
#	    power      dict LEVEL -> dict leakage W instances {INST W ...}:
#	               per constant held at the input, the total leakage
#	               (W) of report_power and each instance's of
#	               report_power -instances
#	Values are read as report_dcalc, report_checks and report_power
#	print them with -digits 6.

package require zibel::libread
package require zibel::sim

namespace eval zibel::sta {
    namespace export readcheck lookup path power
    namespace ensemble create

    variable root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]

    # OpenSTA's banner, line by line in order: a pattern for its first
    # line, the exact text for the others (one ends with a space).
    # Blank lines are known-good anywhere.
    variable bannerPattern {^OpenSTA \d+\.\d+\.\d+ \S+ Copyright \(c\) \d{4}, Parallax Software, Inc\.$}
    variable bannerLines [list \
	"License GPLv3: GNU GPL version 3 <http://gnu.org/licenses/gpl.html>" \
	"This is free software, and you are free to change and redistribute it" \
	"under certain conditions; type `show_copying' for details. " \
	"This program comes with ABSOLUTELY NO WARRANTY; for details type `show_warranty'."]

    # The ports of a timed path (sta/chain.sdc constrains these).
    variable pathIn in
    variable pathOut out

    # The instance of the one-cell netlist of lookup.
    variable lookupInst u1
}

# zibel::sta::Script --
# Result: the path of a script of sta/.
proc zibel::sta::Script {name} {
    variable root
    file join $root sta $name
}

# zibel::sta::Run --
#	Runs OpenSTA on a script in a run folder.
# Arguments: script, its path; dir, the run folder; vars, a dict of
#	environment variables for the script; what, the file named in the
#	error code.
# Result: the text of the log (dir/sta.log).
# Errors: ZIBEL TOOL sta when sta is not on PATH; ZIBEL STA what when
#	sta cannot start, exits non-zero or is killed.
proc zibel::sta::Run {script dir vars what} {
    if {[auto_execok sta] eq {}} {
	return -code error -errorcode {ZIBEL TOOL sta} "sta (OpenSTA) is not on PATH"
    }
    set log [file join $dir sta.log]
    set cmd [list env -C $dir]
    dict for {k v} $vars {
	lappend cmd $k=$v
    }
    lappend cmd sta -no_init -exit $script
    set f [open [file join $dir command.txt] w]
    puts $f $cmd
    close $f
    if {[catch {exec {*}$cmd >& $log} err opt]} {
	set how [zibel::sim ended $opt $err]
	set for [expr {$what eq $log ? {} : " for $what"}]
	set first [lsearch -inline -regexp [split [zibel::sim slurp $log] \n] {^\s*Error}]
	return -code error -errorcode [list ZIBEL STA $what] \
	    "OpenSTA on $script$for $how (log $log): $first"
    }
    zibel::sim slurp $log
}

# zibel::sta::Banner --
#	Takes OpenSTA's banner off the front of a log.
# Arguments: lines, the log's lines; log, its path for messages.
# Result: the lines after the banner.
# Errors: ZIBEL STA log when the log does not start with the banner.
proc zibel::sta::Banner {lines log} {
    variable bannerPattern
    variable bannerLines
    set i 0
    set n [llength $lines]
    while {$i < $n && [string trim [lindex $lines $i]] eq {}} {
	incr i
    }
    if {![regexp $bannerPattern [lindex $lines $i]]} {
	return -code error -errorcode [list ZIBEL STA $log] \
	    "OpenSTA log $log does not start with OpenSTA's banner"
    }
    incr i
    foreach want $bannerLines {
	while {$i < $n && [lindex $lines $i] eq {}} {
	    incr i
	}
	if {[lindex $lines $i] ne $want} {
	    return -code error -errorcode [list ZIBEL STA $log] \
		"OpenSTA log $log, line [expr {$i + 1}]: expected the banner line \"$want\""
	}
	incr i
    }
    lrange $lines $i end
}

# zibel::sta::Complaints --
#	Lines of a log that OpenSTA printed as warnings or errors.
# Result: list of lines.
proc zibel::sta::Complaints {lines} {
    lsearch -all -inline -regexp $lines {^\s*(Warning|Error)\M}
}

# zibel::sta::readcheck --
#	OpenSTA reads one Liberty file; every line of its log must be
#	understood: the banner, blank lines and the script's own lines.
#	Any other line (a Warning or an Error of the reader, or anything
#	unknown) is a failure.
# Arguments: libfile; dir, the run folder (default: a fresh one).
# Result: dict ok 0|1 lines {lines not understood} library NAME
#	cells {..}; ok is 1 when every line is understood and the file
#	held one library with a cell or more.
# Errors: ZIBEL STA libfile when the file is missing or OpenSTA fails;
#	ZIBEL TOOL sta when it is not on PATH.
proc zibel::sta::readcheck {libfile {dir {}}} {
    if {![file isfile $libfile] || ![file readable $libfile]} {
	return -code error -errorcode [list ZIBEL STA $libfile] \
	    "Liberty file $libfile cannot be read"
    }
    set libfile [file normalize $libfile]
    set dir [zibel::sim rundir $dir zibel-sta-]
    set text [Run [Script read.tcl] $dir [dict create ZIBEL_LIBERTY $libfile] $libfile]
    set log [file join $dir sta.log]
    set bad {}
    set libs {}
    set cells {}
    set done 0
    foreach line [Banner [split $text \n] $log] {
	if {[string trim $line] eq {}} {
	    continue
	}
	if {[regexp {^ZIBEL library (\S+)$} $line -> name]} {
	    lappend libs $name
	} elseif {[regexp {^ZIBEL cell (\S+)$} $line -> name]} {
	    lappend cells $name
	} elseif {$line eq "ZIBEL done"} {
	    set done 1
	} else {
	    lappend bad $line
	}
    }
    if {!$done} {
	return -code error -errorcode [list ZIBEL STA $libfile] \
	    "OpenSTA reading $libfile ended before the end of its script (log $log)"
    }
    set ok [expr {![llength $bad] && [llength $libs] == 1 && [llength $cells] > 0}]
    dict create ok $ok lines $bad library [lindex $libs 0] cells $cells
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

# zibel::sta::Number --
#	Checks a printed value.
# Arguments: v, the text; log; what, for the message.
# Result: the value as a double.
proc zibel::sta::Number {v log what} {
    if {![zibel::sim number $v]} {
	return -code error -level 2 -errorcode [list ZIBEL STA $log] \
	    "OpenSTA log $log: $what is \"$v\", not a number"
    }
    expr {double($v)}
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

# zibel::sta::Echo --
#	Checks that an index value that report_dcalc echoes is the point's
#	(to the 6 digits printed).
proc zibel::sta::Echo {v want log k what} {
    set v [Number $v $log "$what of point $k"]
    if {abs($v - $want) > 5.1e-7 + 1e-9 * abs($want)} {
	return -code error -level 2 -errorcode [list ZIBEL STA $log] \
	    "OpenSTA log $log, point $k: $what is $v, the point's is $want"
    }
}

namespace eval zibel::sta {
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
#	calculation with the same slews and loads).
# Arguments: libfiles; verilog, the netlist; top, its module; sdc, the
#	constraints file; dir, the run folder (default: a fresh one).
# Result: dict rise D fall D stages {..} (see the file header).
# Errors: ZIBEL STA naming the log when OpenSTA warns or fails, or a
#	report cannot be read, or the two paths go through different
#	stages, or report_dcalc of a stage is missing, cannot be read or
#	differs from report_checks by more than dcalcTolerance; ZIBEL TOOL
#	sta.
proc zibel::sta::path {libfiles verilog top sdc {dir {}}} {
    variable pathIn
    variable pathOut
    foreach file [concat $libfiles [list $verilog $sdc]] {
	if {![file isfile $file] || ![file readable $file]} {
	    return -code error -errorcode [list ZIBEL STA $file] \
		"input file $file of the timed path cannot be read"
	}
    }
    set dir [zibel::sim rundir $dir zibel-sta-]
    set vars [dict create ZIBEL_LIBS [lmap l $libfiles {file normalize $l}] \
	ZIBEL_VERILOG [file normalize $verilog] ZIBEL_TOP $top \
	ZIBEL_SDC [file normalize $sdc] ZIBEL_IN $pathIn ZIBEL_OUT $pathOut]
    set log [file join $dir sta.log]
    set text [Run [Script path.tcl] $dir $vars $log]
    ParsePathLog [Banner [split $text \n] $log] $log
}

# zibel::sta::ParsePathLog --
#	Reads the log of sta/path.tcl:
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
    foreach line $lines {
	if {[regexp {^ZIBEL path (rise|fall)$} $line -> edge]} {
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
		$log $edge $s] dd ds
	    dict set s dcalc $dd
	    dict set s dslew $ds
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
	    slew_rise [dict get $r dslew] slew_fall [dict get $f dslew]]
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
#	whose input and output edges are the stage's in the path.
# Arguments: lines, the report; log; edge, rise or fall at the path's
#	input; st, the stage (ParsePath).
# Result: {delay slew} (ns) of the arc taken.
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
		out [expr {$ey eq "^" ? "rise" : "fall"}] delay {} slew {}]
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
	    lappend taken [list [dict get $a delay] [dict get $a slew]]
	}
    }
    set arc "$from [dict get $st in] -> $to [dict get $st out]"
    if {[llength $taken] != 1} {
	return -code error -errorcode [list ZIBEL STA $log] \
	    "OpenSTA log $log: $what prints [llength $taken] arcs $arc, not one"
    }
    lassign [lindex $taken 0] d slew
    if {abs($d - [dict get $st delay]) > $dcalcTolerance} {
	return -code error -errorcode [list ZIBEL STA $log] \
	    "OpenSTA log $log: stage $inst ([dict get $st cell] $arc) of the\
	    $edge path: report_dcalc gives $d ns, report_checks [dict get $st delay] ns"
    }
    list $d $slew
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

package provide zibel::sta 0.1
