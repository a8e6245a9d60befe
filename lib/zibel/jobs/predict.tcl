# predict.tcl --
#
#	The predict job's steps (part of package zibel::main): the pull-up
#	predictor of "Analytical Delay-Time Modeling of BiCMOS Buffers"
#	against ngspice (zibel::predict) and the supply below which Q2 never
#	turns on (zibel::supply), at a corner, on the buffers' figures of
#	the bicmos job.  Neither is a pass mark: their figures are printed
#	and written; a run that fails is an error.

# zibel::main::predict --
#	Runs the predictor's cases and the supply sweep and prints their
#	figures.
# Arguments: corner, a corner dict; set, sample or all.
# Result: the two figures dicts, {predictor supply}.
proc zibel::main::predict {corner set} {
    package require zibel::predict
    package require zibel::supply
    set name [dict get $corner name]
    set which [expr {$set eq "all" ? "all" : "the sample"}]
    puts stderr "pull-up predictor at $name: $which of its cases"
    set p [zibel::predict run $corner -set $set]
    puts stderr "supply where T3 vanishes at $name: $which of the sweep"
    set s [zibel::supply run $corner -set $set]
    PredictorLines $name $p
    SupplyLines $name $s
    puts "reports: [Shown [dict get $p files report]], [Shown [dict get $s report]]"
    list $p $s
}

# zibel::main::PredictorLines --
#	Prints the predictor's error per variant and phase: cases, median of
#	|error|, worst (signed) and its case.  Not a gate.
# Arguments: name, the corner; p, the figures dict of zibel::predict run.
proc zibel::main::PredictorLines {name p} {
    foreach {variant words} {paper "the paper's predictor" full "with the full-swing devices' current"} {
	foreach phase {total T1 T2 T3} {
	    set f [dict get $p $variant $phase]
	    if {[dict get $f n] == 0} {
		puts "predictor at $name, $words, $phase: no case where ngspice measures it (a figure, not a gate)"
		continue
	    }
	    puts [format "predictor at %s, %s, %s: %d cases, median |error| %.1f %%, worst %+.1f %% (%s) (a figure, not a gate)" \
		$name $words $phase [dict get $f n] [expr {100 * [dict get $f median]}] \
		[expr {100 * [dict get $f worst]}] [dict get $f case]]
	}
    }
}

# zibel::main::SupplyLines --
#	Prints, per buffer and source, the greatest swept supply at which Q2
#	does not turn on in a pull-up, and the peak Vbe2 ngspice measured.
# Arguments: name, the corner; s, the figures dict of zibel::supply run.
proc zibel::main::SupplyLines {name s} {
    foreach source {ngspice predictor} {
	dict for {b f} [dict get $s $source] {
	    set line [format "Q2 does not turn on at %s, %s, %s, up to %s V" $name $b $source [dict get $f supply]]
	    if {[dict get $f never]} {
		append line " (at no swept supply: [join [dict get $s supplies_V] {, }] V"
		if {$source eq "ngspice"} {
		    append line [format "; peak Vbe2 %.3f V at %s V, %s pF" [dict get $f peak_vbe2_V] \
			[dict get $f peak_supply_V] [dict get $f peak_load_pF]]
		}
		append line ")"
	    }
	    puts "$line (a figure, not a gate)"
	}
    }
}

package provide zibel::main 0.1
