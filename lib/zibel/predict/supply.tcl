# supply.tcl --
#
#	The supply where T3 vanishes (Zibel specification, section 3.6, first
#	item): the project's two BiCMOS buffers swept over the supply at a
#	corner's MOS and HBT sections and temperature, and the supply below
#	which Q2 never turns on during a pull-up.  "Q2 turns on in an edge
#	when its base-emitter voltage reaches V_D; the supply at which Q2
#	never turns on is the greatest swept supply at which it does not turn
#	on at any load of the buffer's index."
#
#	One pull-up a deck (templates/supply_edge.sp.tmpl) at each swept
#	supply (0.9 V to 1.65 V, section 3.6, and the corner's own; rows
#	above the kit's ratings, ratings, are marked) and each load of the
#	buffer's index (index_2 of the kit cell of zibel::cell own CELL
#	index); ngspice gives Q2's peak v(b2) - v(VSS) in the edge.  Q2
#	turns on where that peak reaches V_D of the buffer at that supply.
#	V_D is measured as the bicmos job measures it (zibel::bicmos vd, at
#	the buffer's reference load), again at each swept supply: section
#	3.2 defines it as a measurement of the buffer's pull-up, and the
#	supply changes what is measured (the PMOS's current into Q1's base,
#	Q1's peak current, so the tenth of it and the Vbe1 where it is
#	reached); "Analytical Delay-Time Modeling of BiCMOS Buffers"
#	(section IV.4) works its phases out afresh at each supply too.  The
#	answer with the corner's own V_D is given beside.  The predictor's
#	answer takes the same rule on zibel::predict (Predicted).  Sets:
#	sample (the range's ends and the corner's own supply; the index's
#	least and greatest load), all (every 0.05 V; every load).
#
#	Data representation: a row is a dict buffer supply_V load_pF
#	vbe2pk_V tvbe2pk_ns ic2pk_A vd_V on rated deck; the figures dict of
#	run is described there.

package require zibel::spec
package require zibel::kit
package require zibel::stim
package require zibel::deck
package require zibel::run
package require zibel::file
package require zibel::plot
package require zibel::cell
package require zibel::netlist
package require zibel::bicmos
package require zibel::hbt
package require zibel::predict

namespace eval zibel::supply {
    namespace export run threshold read ratings supplies
    namespace ensemble create

    # The sweeps: supplies (V) from, to, step; the loads of the index
    # taken (all, or the least and the greatest: ends).
    variable sets {
	sample {from 0.9 to 1.65 step 0.75 loads ends}
	all    {from 0.9 to 1.65 step 0.05 loads all}
    }
    # The time window of a pull-up: the input ramp, then this settling
    # time (ns) plus so much per pF of load; the largest step is the
    # smaller of a fraction of the ramp and of the window.
    variable window {base 1.0 perPF 12.0 rampSteps 40 windowSteps 400}
    # The output is at its rail within this share of the supply.
    variable railShare 0.05
    # What a deck prints (zibel::run).
    variable expect {d_up v0 vend vbe2pk tvbe2pk ic2pk ic1pk t10 s_t_* s_ic1_* s_vbe1_*}
}

# zibel::supply::ratings --
#	The kit's voltage ratings of the buffers' devices, read from the
#	headers of its model files.
# Result: dict mos_V (the low-voltage MOS's maximum drain-source voltage,
#	cornerMOSlv.lib) hbt_V (the npn13G2's maximum collector-to-emitter
#	voltage, sg13g2_hbt_mod.lib, the header above ".subckt npn13G2")
#	max_V (the smaller) mos_file hbt_file.
# Errors: ZIBEL KIT naming the model file when its line is missing.
proc zibel::supply::ratings {} {
    set mos [zibel::kit path mos_lv]
    set hbt [zibel::kit path models sg13g2_hbt_mod.lib]
    set vds [Rating $mos {} {Maximum drain-source voltage}]
    set vce [Rating $hbt {^\.subckt\s+npn13G2\s} {Maximum collector-to-emitter voltage}]
    dict create mos_V $vds hbt_V $vce max_V [expr {min($vds, $vce)}] \
	mos_file $mos hbt_file $hbt
}

# zibel::supply::Rating --
#	One rating line "* WHAT: VALUE" of a model file's header.
# Arguments: file; before, a regexp of the line above which the header
#	ends (empty: the whole file); what, the rating's words.
# Result: the value (V), the last such line above that line.
# Errors: ZIBEL KIT naming the file when there is none.
proc zibel::supply::Rating {file before what} {
    set f [open $file r]
    set text [::read $f]
    close $f
    if {$before ne {}} {
	if {![regexp -line -indices -- $before $text at]} {
	    return -code error -errorcode [list ZIBEL KIT $file] \
		"model file $file: no line matching \"$before\""
	}
	set text [string range $text 0 [lindex $at 0]]
    }
    set vals [regexp -all -inline -line "^\\*\\s*$what:\\s*(\[0-9.\]+)" $text]
    if {![llength $vals] || ![string is double -strict [lindex $vals end]]} {
	return -code error -errorcode [list ZIBEL KIT $file] \
	    "model file $file: no header line \"* $what: V\""
    }
    expr {double([lindex $vals end])}
}

# zibel::supply::supplies --
#	The swept supplies of a set.
# Arguments: set, sample or all; own, the corner's own supply (V).
# Result: sorted list of supplies (V, formatted %.3f), the corner's own
#	among them.
# Errors: ZIBEL USAGE for an unknown set.
proc zibel::supply::supplies {set own} {
    variable sets
    if {![dict exists $sets $set]} {
	return -code error -errorcode {ZIBEL USAGE} \
	    "unknown set \"$set\": [join [dict keys $sets] { or }]"
    }
    set s [dict get $sets $set]
    set n [expr {round(([dict get $s to] - [dict get $s from]) / [dict get $s step])}]
    set out [list [format %.3f $own]]
    for {set i 0} {$i <= $n} {incr i} {
	lappend out [format %.3f [expr {[dict get $s from] + $i * [dict get $s step]}]]
    }
    lsort -real -unique $out
}

# zibel::supply::threshold --
#	The rule of section 3.6: the greatest swept supply at which Q2 does
#	not turn on at any load.
# Arguments: rows, a list of {supply load on} (on 1 when Q2 turned on
#	at that supply and load, else 0), in any order.
# Result: dict supply (the greatest supply with no load on, empty when
#	Q2 turns on at every supply; supplies are given to the mV, %.3f),
#	never (1 when it turns on at no row),
#	on_V (the supplies at which it turns on at some load, ascending),
#	off_V (the others), monotonic (1 when every supply of off_V lies
#	below every one of on_V).
# Errors: ZIBEL SUPPLY RULE when there is no row, or a row is not three
#	words with a numeric supply and on 0 or 1.
proc zibel::supply::threshold {rows} {
    if {![llength $rows]} {
	return -code error -errorcode {ZIBEL SUPPLY RULE} "no rows: a sweep is due"
    }
    set state {}
    foreach row $rows {
	if {[llength $row] != 3 || ![string is double -strict [lindex $row 0]]
	    || [lindex $row 2] ni {0 1}} {
	    return -code error -errorcode {ZIBEL SUPPLY RULE} \
		"row \"$row\": {supply load on} with on 0 or 1 is due"
	}
	# One supply however it is written (1.2, 1.200).
	set v [format %.3f [lindex $row 0]]
	set was [expr {[dict exists $state $v] ? [dict get $state $v] : 0}]
	dict set state $v [expr {$was || [lindex $row 2]}]
    }
    set on {}
    set off {}
    foreach v [lsort -real [dict keys $state]] {
	if {[dict get $state $v]} {
	    lappend on $v
	} else {
	    lappend off $v
	}
    }
    set mono [expr {![llength $on] || ![llength $off] || [lindex $off end] < [lindex $on 0]}]
    dict create supply [lindex $off end] never [expr {![llength $on]}] \
	on_V $on off_V $off monotonic $mono
}

# zibel::supply::read --
#	The figures of one deck from its printed output.
# Arguments: deck, its name (for messages); text, what ngspice printed;
#	vdd, its supply (V); vd, 1 when V_D is to be read on its samples
#	(a deck at the buffer's reference load), else 0 (default 1).
# Result: see Judge.
# Errors: ZIBEL MEASURE naming the deck when a value is missing or not a
#	number, or the figures fail (see Judge).
proc zibel::supply::read {deck text vdd {vd 1}} {
    variable expect
    Judge [file rootname [file tail $deck]] [zibel::run parse $deck $text $expect] $vdd $vd
}

# zibel::supply::Judge --
#	The figures of one deck from its results: the output at its rails,
#	Q2's peaks and, at the reference load, V_D from the samples.
# Arguments: name, the deck's name without .sp; r, its result dict; vdd;
#	vd, 1 to read V_D.
# Result: dict vbe2pk_V tvbe2pk_ns ic2pk_A ic1pk_A d_up_ns, and with vd
#	also vd_V t10_ns.
# Errors: ZIBEL MEASURE naming the deck when the output does not start
#	at 0 or end at the supply, a delay or Q1's peak is not positive, or
#	the samples give no V_D.
proc zibel::supply::Judge {name r vdd vd} {
    variable railShare
    foreach {k want what} [list v0 0 "the output at the pull-up's start" \
			       vend $vdd "the output at the end"] {
	set x [dict get $r $k]
	if {abs($x - $want) > $railShare * $vdd} {
	    return -code error -errorcode [list ZIBEL MEASURE $name.sp $k] \
		"deck $name.sp: $what ($k) at [format %.4g $x] V where $want V was due\
		(within [expr {100 * $railShare}] % of the supply $vdd V)"
	}
    }
    foreach k {d_up ic1pk} {
	if {[dict get $r $k] <= 0} {
	    return -code error -errorcode [list ZIBEL MEASURE $name.sp $k] \
		"deck $name.sp: $k is [dict get $r $k], not positive"
	}
    }
    set out [dict create vbe2pk_V [dict get $r vbe2pk] \
	tvbe2pk_ns [expr {1e9 * [dict get $r tvbe2pk]}] ic2pk_A [dict get $r ic2pk] \
	ic1pk_A [dict get $r ic1pk] d_up_ns [expr {1e9 * [dict get $r d_up]}]]
    if {!$vd} {
	return $out
    }
    set wave [dict create t [dict get $r s_t] ic1 [dict get $r s_ic1] vbe1 [dict get $r s_vbe1]]
    if {[catch {zibel::bicmos vd $wave [dict get $r ic1pk]} v]} {
	return -code error -errorcode [list ZIBEL MEASURE $name.sp vd] "deck $name.sp: $v"
    }
    dict set out vd_V [dict get $v vd]
    dict set out t10_ns [expr {1e9 * [dict get $v t10]}]
    return $out
}

# zibel::supply::Job --
#	The deck of one pull-up of a buffer at one supply and load.
# Arguments: name, the job's name; cell (of zibel::bicmos cell); corner;
#	vdd (V); slew (ns); cl (pF).
# Result: a job dict (zibel::run) with the keys vdd, cl and wave (the
#	waveform file's name, beside the deck).
proc zibel::supply::Job {name cell corner vdd slew cl} {
    variable window
    variable expect
    set sub [dict get $cell sub]
    set out [dict get $cell out]
    set dev [zibel::bicmos devices $sub $out]
    dict set corner vdd $vdd
    set stim [zibel::stim edge $corner $slew]
    set ramp [dict get $stim RAMP]
    set half [expr {$ramp + [dict get $window base] + [dict get $window perPF] * $cl}]
    set t1 0.1
    set conn [zibel::cell connections $sub]
    set v [dict remove $stim RAMP]
    dict set v TITLE "[dict get $sub name] at [dict get $corner name]'s sections,\
	supply $vdd V, load $cl pF, input transition $slew ns"
    dict set v MODELS [zibel::deck models $corner]
    dict set v SUBCKT [zibel::netlist text $sub]
    dict set v INNODE [dict get $conn [dict get $cell in]]
    dict set v OUTNODE [dict get $conn $out]
    dict set v INST [zibel::deck instance x1 $sub $conn]
    dict set v CLOAD [format %.6ge-12 $cl]
    dict set v T1 [format %.6ge-9 $t1]
    dict set v T2 [format %.6ge-9 [expr {$t1 + $ramp}]]
    dict set v TEND [format %.6ge-9 [expr {$t1 + $half}]]
    dict set v TLAST [format %.6ge-9 [expr {$t1 + $half - $half / 100}]]
    dict set v TMAX [format %.6ge-9 [expr {min($ramp / [dict get $window rampSteps],
					       $half / [dict get $window windowSteps])}]]
    foreach k {Q1 Q2 B1 B2} {
	dict set v $k [dict get $dev [string tolower $k]]
    }
    dict set v WAVE $name.wave
    dict create name $name deck [zibel::deck render supply_edge $v] expect $expect \
	reject [zibel::hbt rejects] vdd $vdd cl $cl wave $name.wave
}

# zibel::supply::run --
#	The supply sweep of both buffers at a corner's sections and
#	temperature, read by the rule of section 3.6, from ngspice and from
#	the predictor.
# Arguments: corner, a job's corner dict (zibel::main::Corner: name mos
#	hbt vdd temp kitlib out dir header); args, -set sample|all
#	(default sample).
# Result: the figures dict:
#	command; corner (name mos hbt vdd temp); set; input_transition_ns;
#	thresholds (the kit header's, fractions of the supply); ratings (of
#	ratings); supplies_V; reference_pF, index_cell and
#	loads_pF (buffer -> the reference load, the kit cell whose index is
#	the buffer's, the loads swept);
#	vd: buffer -> dict supply_V vd_V (lists, V_D at the reference load
#	    at each supply) own_V (at the corner's own supply) decks;
#	ngspice: buffer -> the dict of threshold (supply never on_V off_V
#	    monotonic) with peak_vbe2_V peak_supply_V peak_load_pF (the
#	    greatest peak of the sweep, where), rated_peak_vbe2_V
#	    rated_peak_supply_V rated_peak_load_pF (the same within the
#	    kit's ratings; empty when no supply is) and rated (1 when supply
#	    lies within the kit's ratings);
#	ngspice_own_vd: buffer -> the dict of threshold when every supply
#	    takes V_D of the corner's own supply;
#	predictor: buffer -> the dict of threshold with t3_ns and von_V
#	    (see Predicted);
#	sweep, report, pictures: the files written.
# Side effects: ngspice runs under DIR/supply/runs; DIR/supply/sweep.tsv,
#	figures.dict, report.md and plots/, each written whole.
# Errors: ZIBEL USAGE for a wrong option; ZIBEL RUN or ZIBEL MEASURE
#	naming the deck of a failed run or measurement; ZIBEL TOOL, ZIBEL
#	PLOT for the pictures.
proc zibel::supply::run {corner args} {
    variable sets
    set opts [dict create -set sample]
    if {[llength $args] % 2} {
	return -code error -errorcode {ZIBEL USAGE} "odd option list: -set sample|all is known"
    }
    foreach {k v} $args {
	if {$k ne "-set"} {
	    return -code error -errorcode {ZIBEL USAGE} "unknown option $k: -set sample|all is known"
	}
	dict set opts $k $v
    }
    set set [dict get $opts -set]
    set vs [supplies $set [dict get $corner vdd]]
    set name [dict get $corner name]
    set dir [file join [dict get $corner dir] supply]
    set slew [dict get [zibel::spec sdc] input_transition]
    set fig [dict create command "bin/zibel predict -corner $name -set $set" \
	corner [dict filter $corner key name mos hbt vdd temp] set $set \
	input_transition_ns $slew \
	thresholds [dict filter [dict get $corner header thresholds] key in out lo hi] \
	ratings [ratings] supplies_V $vs]
    set jobs {}
    set map {}
    foreach b [zibel::bicmos cells] {
	set cell [zibel::bicmos cell $b]
	set ic [zibel::cell own $b index]
	set loads [Loads [dict get [zibel::kit index [dict get $corner header] $ic] index_2] \
	    [dict get $sets $set loads]]
	set ref [zibel::bicmos reference $b]
	dict set fig reference_pF $b $ref
	dict set fig index_cell $b $ic
	dict set fig loads_pF $b $loads
	foreach v $vs {
	    set stem supply_[string map {zibel_bicmos_ {}} $b]_v[format %04d [expr {round($v * 1000)}]]
	    set j [Job ${stem}_ref $cell $corner $v $slew $ref]
	    lappend jobs $j
	    dict set map $b $v ref $j
	    set k 0
	    set list {}
	    foreach cl $loads {
		set j [Job ${stem}_c$k $cell $corner $v $slew $cl]
		lappend jobs $j
		lappend list $j
		incr k
	    }
	    dict set map $b $v loads $list
	}
    }
    set res [zibel::run batch $jobs -dir [file join $dir runs] -label "supply $name"]
    set rows [Rows $fig $map $res]
    set fig [Answers $fig $rows]
    dict set fig predictor [Predicted $corner $fig [file join $dir runs predictor]]
    dict set fig sweep [zibel::file write [file join $dir sweep.tsv] [Table $rows]]
    dict set fig pictures [Pictures $fig $rows $dir]
    set report [file join $dir report.md]
    dict set fig report $report
    zibel::file write [file join $dir figures.dict] \
	[join [lmap k [dict keys $fig] {list $k [dict get $fig $k]}] \n]\n
    zibel::file write $report [Report $fig $rows]
    return $fig
}

# zibel::supply::Loads --
#	The loads of an index that a set sweeps.
# Arguments: index, the load index (pF); which, all or ends.
# Result: list of loads (pF), ascending.
proc zibel::supply::Loads {index which} {
    set index [lsort -real -unique $index]
    if {$which eq "ends"} {
	return [list [lindex $index 0] [lindex $index end]]
    }
    return $index
}

# zibel::supply::Rows --
#	The rows of the sweep and each buffer's V_D per supply.
# Arguments: fig (with ratings); map, buffer -> supply -> dict ref (the
#	job at the reference load) loads (the jobs at the index's loads);
#	res, the batch's results.
# Result: dict rows (list of row dicts, see the file header) vd (buffer
#	-> supply -> dict vd_V deck).
# Errors: ZIBEL MEASURE naming the deck (see Judge).
proc zibel::supply::Rows {fig map res} {
    set max [dict get $fig ratings max_V]
    set rows {}
    set vds {}
    dict for {b bv} $map {
	dict for {v m} $bv {
	    set j [dict get $m ref]
	    set r [Judge [dict get $j name] [dict get $res [dict get $j name]] $v 1]
	    set vd [dict get $r vd_V]
	    dict set vds $b $v [dict create vd_V $vd deck [dict get $j name].sp]
	    foreach j [dict get $m loads] {
		set r [Judge [dict get $j name] [dict get $res [dict get $j name]] $v 0]
		lappend rows [dict create buffer $b supply_V $v load_pF [dict get $j cl] \
		    vbe2pk_V [dict get $r vbe2pk_V] vd_V $vd \
		    on [expr {[dict get $r vbe2pk_V] >= $vd}] rated [expr {$v <= $max}] \
		    ic2pk_A [dict get $r ic2pk_A] tvbe2pk_ns [dict get $r tvbe2pk_ns] \
		    deck [dict get $j name].sp]
	    }
	}
    }
    dict create rows $rows vd $vds
}

# zibel::supply::Answers --
#	Each buffer's supply by the rule, with V_D at each supply and with
#	the corner's own V_D, and the greatest peak of the sweep.
# Arguments: fig; rows (of Rows).
# Result: fig with its keys vd, ngspice and ngspice_own_vd.
proc zibel::supply::Answers {fig rows} {
    set own [format %.3f [dict get $fig corner vdd]]
    set max [dict get $fig ratings max_V]
    dict for {b bv} [dict get $rows vd] {
	set ownvd [dict get $bv $own vd_V]
	dict set fig vd $b [dict create supply_V [dict keys $bv] \
	    vd_V [lmap {v d} $bv {dict get $d vd_V}] own_V $ownvd \
	    decks [lmap {v d} $bv {dict get $d deck}]]
	set mine {}
	set owns {}
	set peak {}
	set rated {}
	foreach r [dict get $rows rows] {
	    if {[dict get $r buffer] ne $b} {
		continue
	    }
	    set v [dict get $r supply_V]
	    set cl [dict get $r load_pF]
	    set pk [dict get $r vbe2pk_V]
	    lappend mine [list $v $cl [dict get $r on]]
	    lappend owns [list $v $cl [expr {$pk >= $ownvd}]]
	    foreach which {peak rated} {
		if {($which eq "peak" || $v <= $max)
		    && ([set $which] eq {} || $pk > [lindex [set $which] 0])} {
		    set $which [list $pk $v $cl]
		}
	    }
	}
	set t [threshold $mine]
	foreach which {peak rated} key {peak rated_peak} {
	    lassign [set $which] pk pv pc
	    dict set t ${key}_vbe2_V $pk
	    dict set t ${key}_supply_V $pv
	    dict set t ${key}_load_pF $pc
	}
	dict set t rated [expr {[dict get $t supply] ne {} && [dict get $t supply] <= $max}]
	dict set fig ngspice $b $t
	dict set fig ngspice_own_vd $b [threshold $owns]
    }
    return $fig
}

# zibel::supply::Predicted --
#	The predictor's answer: its inputs gathered at each swept supply
#	(zibel::predict inputs -vdd), its phases at each load of the
#	buffer's index; Q2 turns on where the predictor turns it on before
#	the output's threshold, which is where its T3 is above zero.
# Arguments: corner; fig (with supplies_V, loads_pF); dir (the decks'
#	folder).
# Result: buffer -> the dict of threshold with t3_ns (supply -> list of
#	T3 over the loads, ns, "-" where the predictor's output never
#	reaches its threshold) and von_V (supply -> the output voltage at
#	which the predictor's Q2 turns on, the same at every load where it
#	is worked out; empty where the output reaches its threshold before
#	Q1 turns on at every load).
# Errors: those of zibel::predict inputs and phases.
proc zibel::supply::Predicted {corner fig dir} {
    set out {}
    foreach b [dict keys [dict get $fig loads_pF]] {
	set rows {}
	set t3 {}
	set von {}
	foreach v [dict get $fig supplies_V] {
	    set in [zibel::predict inputs $corner $b -vdd $v -dir $dir]
	    foreach cl [dict get $fig loads_pF $b] {
		dict set in load [expr {$cl * 1e-12}]
		set p [zibel::predict phases $in]
		lappend rows [list $v $cl [dict get $p q2]]
		dict lappend t3 $v [dict get $p T3]
		if {![dict exists $von $v] || [dict get $von $v] eq {}} {
		    dict set von $v [dict get $p von]
		}
	    }
	}
	set t [threshold $rows]
	dict set t t3_ns $t3
	dict set t von_V $von
	dict set out $b $t
    }
    return $out
}

# zibel::supply::Table --
#	sweep.tsv: one row a line, a header line naming the columns.
# Arguments: rows (of Rows).
# Result: the text.
proc zibel::supply::Table {rows} {
    set cols {buffer supply_V load_pF vbe2pk_V vd_V on rated ic2pk_A tvbe2pk_ns deck}
    set text [join $cols \t]\n
    foreach r [dict get $rows rows] {
	set vals {}
	foreach k $cols {
	    set x [dict get $r $k]
	    lappend vals [if {$k in {vd_V tvbe2pk_ns}} {format %.6g $x} {string cat $x}]
	}
	append text [join $vals \t]\n
    }
    return $text
}

# zibel::supply::Pictures --
#	Peak Vbe2 against supply, one curve per load, and V_D against
#	supply; one picture per buffer (templates/supply_vbe2.gp.tmpl).
# Arguments: fig; rows; dir (the supply folder).
# Result: list of PNG files written under dir/plots.
# Errors: ZIBEL TOOL, ZIBEL PLOT (zibel::plot draw).
proc zibel::supply::Pictures {fig rows dir} {
    set plots [file join $dir plots]
    set pngs {}
    dict for {b vd} [dict get $fig vd] {
	set short [string map {zibel_bicmos_ {}} $b]
	set text "# supply_V vbe2pk_V (one block per load), then supply_V vd_V\n"
	foreach cl [dict get $fig loads_pF $b] {
	    append text "\"$cl pF\"\n"
	    foreach r [dict get $rows rows] {
		if {[dict get $r buffer] eq $b && [dict get $r load_pF] == $cl} {
		    append text "[dict get $r supply_V] [dict get $r vbe2pk_V]\n"
		}
	    }
	    append text \n\n
	}
	append text "\"VD, Q1's turn-on voltage at [dict get $fig reference_pF $b] pF\"\n"
	foreach v [dict get $vd supply_V] d [dict get $vd vd_V] {
	    append text "$v [format %.6g $d]\n"
	}
	set data [zibel::file write [file join $plots vbe2_$short.dat] $text]
	set png [file join $plots vbe2_$short.png]
	set c [dict get $fig corner]
	set script [zibel::deck render supply_vbe2.gp.tmpl [dict create \
	    TITLE "$b: Q2's peak base-emitter voltage in a pull-up against the supply\\n\
	    [dict get $c mos], [dict get $c hbt], [dict get $c temp] °C,\
	    input transition [dict get $fig input_transition_ns] ns" \
	    DATA $data NLOAD [llength [dict get $fig loads_pF $b]] PNG $png \
	    RATED [dict get $fig ratings max_V]]]
	lappend pngs [zibel::plot draw [file join $plots vbe2_$short.gp] $script $png]
    }
    return $pngs
}

# zibel::supply::Report --
#	The report of a run (templates/report/supply.md.tmpl).
# Arguments: fig (of run, with pictures); rows (of Rows).
# Result: markdown text.
proc zibel::supply::Report {fig rows} {
    variable railShare
    set c [dict get $fig corner]
    set rate [dict get $fig ratings]
    set loads {}
    foreach {b ic} [dict get $fig index_cell] {
	append loads "  $b ($ic's index): [join [dict get $fig loads_pF $b] {, }] pF;\
	    reference load [dict get $fig reference_pF $b] pF\n"
    }
    set v [dict create CORNER [dict get $c name] COMMAND [dict get $fig command] \
	SETTEXT [expr {[dict get $fig set] eq "sample"
	    ? "set sample: a coarse sweep, the range's ends and the corner's own supply,\
	       the index's least and greatest load; -set all sweeps the whole"
	    : "set all: every supply of the sweep and every load of the index"}] \
	SLEW [dict get $fig input_transition_ns] RAIL [expr {100 * $railShare}] \
	MOS [dict get $c mos] HBT [dict get $c hbt] TEMP [dict get $c temp] \
	SUPPLIES [join [dict get $fig supplies_V] {, }] \
	MOSV [dict get $rate mos_V] HBTV [dict get $rate hbt_V] MAXV [dict get $rate max_V] \
	MOSFILE [file tail [dict get $rate mos_file]] HBTFILE [file tail [dict get $rate hbt_file]] \
	LOADS [string trimright $loads \n] VDD [format %.3f [dict get $c vdd]]]
    set ans {}
    set verdicts {}
    set pics {}
    foreach b [dict keys [dict get $fig ngspice]] png [dict get $fig pictures] {
	set n [dict get $fig ngspice $b]
	set vd [dict get $fig vd $b vd_V]
	append ans "| $b | [Said $n] | [format %.3f [dict get $n peak_vbe2_V]] V\
	    ([dict get $n peak_supply_V] V, [dict get $n peak_load_pF] pF) |\
	    [format %.3f [tcl::mathfunc::min {*}$vd]] to [format %.3f [tcl::mathfunc::max {*}$vd]] V |\
	    [Said [dict get $fig ngspice_own_vd $b]] | [Said [dict get $fig predictor $b]] |\n"
	append verdicts [Verdict $b $n [dict get $fig supplies_V] $vd $rate] \n\n
	append verdicts [PredictorVerdict $b [dict get $fig predictor $b] \
	    [dict get $fig supplies_V]] \n\n
	append pics "!\[$b: peak Vbe2 against supply\](plots/[file tail $png])\n\n"
    }
    dict set v ANSWERS [string trimright $ans \n]
    dict set v VERDICTS [string trimright $verdicts \n]
    dict set v PICTURES [string trimright $pics \n]
    dict set v VDTABLE [VdTable $fig]
    dict set v PREDICTOR [PredictorTable $fig]
    dict set v SWEEPTABLES [SweepTables $fig $rows]
    string trimright [zibel::deck render report/supply.md.tmpl $v] \n
}

# zibel::supply::Said --
#	One answer of threshold in a table cell.
# Arguments: t, a dict of threshold.
# Result: text.
proc zibel::supply::Said {t} {
    if {[dict get $t never]} {
	return "never turns on in the sweep"
    }
    if {[dict get $t supply] eq {}} {
	return "turns on at every supply"
    }
    set s "[dict get $t supply] V"
    if {![dict get $t monotonic]} {
	append s " (turns on at [join [dict get $t on_V] {, }] V: not monotonic)"
    }
    return $s
}

# zibel::supply::Verdict --
#	A buffer's answer in words.
# Arguments: b; n, its ngspice dict (of Answers); vs, the supplies; vd,
#	V_D per supply; rate, the ratings.
# Result: a paragraph.
proc zibel::supply::Verdict {b n vs vd rate} {
    set pk "its greatest peak base-emitter voltage is\
	[format %.3f [dict get $n peak_vbe2_V]] V (at [dict get $n peak_supply_V] V and\
	[dict get $n peak_load_pF] pF), where V_D lies between\
	[format %.3f [tcl::mathfunc::min {*}$vd]] and [format %.3f [tcl::mathfunc::max {*}$vd]] V"
    if {[dict get $n rated_peak_vbe2_V] ne {}} {
	append pk "; within the kit's ratings (up to [dict get $rate max_V] V) the\
	    greatest is [format %.3f [dict get $n rated_peak_vbe2_V]] V (at\
	    [dict get $n rated_peak_supply_V] V and [dict get $n rated_peak_load_pF] pF)"
    }
    set lo [lindex $vs 0]
    set hi [lindex $vs end]
    if {[dict get $n never]} {
	set s "$b: Q2 never turns on during a pull-up anywhere in the sweep ($lo V to $hi V,\
	    at every load): $pk. The rule's greatest swept supply is $hi V, the top of the\
	    sweep: T3 vanishes at every swept supply"
	if {$hi > [dict get $rate max_V]} {
	    append s ", within the kit's ratings (up to [dict get $rate max_V] V) and above them"
	}
	return "$s, and the supply where Q2 would first turn on lies above the sweep."
    }
    if {[dict get $n supply] eq {}} {
	return "$b: Q2 turns on at some load at every swept supply, down to $lo V: the\
	    supply where T3 vanishes lies below the sweep; $pk."
    }
    set s "$b: Q2 does not turn on at any load at [dict get $n supply] V; it turns on at\
	some load at [join [dict get $n on_V] {, }] V; $pk."
    if {![dict get $n monotonic]} {
	append s " The sweep is not monotonic: Q2 turns on at some supply below\
	    [dict get $n supply] V, so the rule's supply is not a bound below which it never\
	    turns on."
    }
    if {![dict get $n rated]} {
	append s " That supply lies above the kit's ratings ([dict get $rate max_V] V)."
    }
    return $s
}

# zibel::supply::PredictorTable --
#	The predictor's figures per buffer and supply as markdown tables:
#	von, the output's threshold and T3 at each load.
# Arguments: fig.
# Result: text.
proc zibel::supply::PredictorTable {fig} {
    set share [dict get $fig thresholds out]
    set out {}
    dict for {b p} [dict get $fig predictor] {
	set loads [dict get $fig loads_pF $b]
	append out "$b (T3 in ns at each load):\n\n| supply V | von V | threshold V |\
	    [join [lmap cl $loads {string cat "T3 " $cl " pF"}] { | }] |\n"
	append out "|---|---|---|[string repeat ---| [llength $loads]]\n"
	foreach v [dict get $fig supplies_V] {
	    set von [dict get $p von_V $v]
	    set von [if {$von eq {}} {string cat -} {format %.3f $von}]
	    append out "| $v | $von |\
		[format %.3f [expr {$v * $share}]] |\
		[join [lmap x [dict get $p t3_ns $v] {
		    expr {[string is double -strict $x] ? [format %.4g $x] : $x}}] { | }] |\n"
	}
	append out \n
    }
    string trimright $out \n
}

# zibel::supply::PredictorVerdict --
#	The predictor's answer for a buffer in words.
# Arguments: b; p, its predictor dict (of Predicted); vs, the supplies.
# Result: a paragraph.
proc zibel::supply::PredictorVerdict {b p vs} {
    set s "$b, the predictor: [Said $p]"
    set vons {}
    set above 1
    foreach v $vs {
	set x [dict get $p von_V $v]
	if {$x eq {}} {
	    set above 0
	    continue
	}
	lappend vons $x
	if {$x <= $v} {
	    set above 0
	}
    }
    if {[llength $vons]} {
	append s "; its Q2 would turn on at an output voltage von from\
	    [format %.3f [tcl::mathfunc::min {*}$vons]] to\
	    [format %.3f [tcl::mathfunc::max {*}$vons]] V"
	if {$above && [llength $vons] == [llength $vs]} {
	    append s ", above the supply itself at every swept supply: it stays off over\
		the whole edge, not only until the output's threshold"
	}
    }
    return $s.
}

# zibel::supply::VdTable --
#	V_D per buffer and supply as a markdown table.
# Arguments: fig.
# Result: text.
proc zibel::supply::VdTable {fig} {
    set vs [dict get $fig supplies_V]
    set t "| buffer | [join [lmap v $vs {string cat $v " V"}] { | }] |\n"
    append t "|---|[string repeat ---| [llength $vs]]\n"
    dict for {b d} [dict get $fig vd] {
	append t "| $b | [join [lmap x [dict get $d vd_V] {format %.3f $x}] { | }] |\n"
    }
    string trimright $t \n
}

# zibel::supply::SweepTables --
#	Peak Vbe2 per supply and load, one markdown table per buffer.
# Arguments: fig; rows.
# Result: text.
proc zibel::supply::SweepTables {fig rows} {
    set out {}
    dict for {b loads} [dict get $fig loads_pF] {
	append out "$b:\n\n| supply V | [join [lmap cl $loads {string cat $cl " pF"}] { | }] |\n"
	append out "|---|[string repeat ---| [llength $loads]]\n"
	foreach v [dict get $fig supplies_V] {
	    set cells {}
	    foreach cl $loads {
		foreach r [dict get $rows rows] {
		    if {[dict get $r buffer] eq $b && [dict get $r supply_V] eq $v
			&& [dict get $r load_pF] == $cl} {
			lappend cells [format %.3f [dict get $r vbe2pk_V]][expr {[dict get $r on] ? "*" : ""}]
		    }
		}
	    }
	    append out "| $v | [join $cells { | }] |\n"
	}
	append out \n
    }
    string trimright $out \n
}

package provide zibel::supply 0.1
