# bicmos.tcl --
#
#	The project's two inverting BiCMOS buffers (Zibel specification,
#	section 3.2; cells/zibel_bicmos_x1.spice and _x4.spice) measured at a
#	corner, and the question the specification asks: does the npn13G2 buy
#	anything in a digital driver?  Every figure comes from this package's
#	own ngspice runs (zibel::run batch) of these decks:
#	    bicmos_static  operating point with the input high and with it
#	                   low: output, bases, Vbe of Q1 and Q2, each device's
#	                   current and the supply current
#	    bicmos_edge    a buffer at one load: input high, a falling ramp
#	                   (the pull-up, Q1), the output settles, a rising ramp
#	                   (the pull-down, Q2); delays, output transitions,
#	                   the peaks of Q1 and Q2, and the samples of each edge
#	                   from which V_D and the charge shares are worked out
#	                   here
#	    bicmos_drive   a kit driver (sg13g2_inv_4, sg13g2_buf_8,
#	                   sg13g2_buf_16) at one load under the same stimulus
#	and the input pin capacitance by the project's own definition
#	(zibel::char pincap on the logic of zibel::cell logic).  The input is a
#	linear ramp whose time between the kit header's slew thresholds is the
#	input transition of the timed paths (section 4.6); its levels and
#	ramp come from zibel::stim edge.
#	    V_D, f0   V_D is Q1's base-emitter voltage v(b1) - v(out) when its
#	              collector current [ic] first reaches a tenth of its peak
#	              in the pull-up at the buffer's reference load (the
#	              variable "reference" of cells.tcl); f0 = 1 - V_BE1(0) /
#	              V_D with V_BE1(0) Q1's base-emitter voltage at the
#	              operating point with the input high
#	    sizing    x1 with its widths and Nx rewritten (resize): total input
#	              gate width held, the PMOS width split between MP1 and MP2
#	              by the MP1 share, the NMOS width between MN1, MN2 and MN4,
#	              Nx of both npn13G2; rise and fall delay at x1's reference
#	              load
#	    drive     delay and output transition of both output edges against
#	              load, geometric from 1 fF to 1 pF, for the buffers and the
#	              kit's drivers; electrical effort h = load / input pin
#	              capacitance; the loads (and efforts) where a buffer's
#	              delay crosses that of sg13g2_buf_16 or sg13g2_inv_4
#	              (zibel::wave crossings), interpolated in log load
#	    charge    the share of the load's charge that Q1 and Q2 carry in
#	              each edge, from the start of the input ramp to the
#	              output's threshold crossing (charge)
#
#	The package's files, in load order:
#	    bicmos.tcl   this header and run, the job
#	    cells.tcl    the cells measured, their netlists and devices, the
#	                 loads
#	    size.tcl     the sizing sweep of x1 (sizes, resize)
#	    decks.tcl    the decks of a run (templates/bicmos_*.sp.tmpl)
#	    measure.tcl  the figures read from the decks' results: static
#	                 levels, edges, V_D, f0, charge, the buffers beside
#	                 the kit's drivers
#	    report.tcl   report.md (templates/report/bicmos*.md.tmpl) and the
#	                 pictures
#	The arithmetic on sampled curves is package zibel::wave.
#
#	Data representation: a corner dict holds the keys of zibel::spec
#	corner (name mos hbt vdd temp kitlib), dir (OUT/CORNER, the corner's
#	output folder) and header (the kit Liberty header dict of zibel::kit
#	header, with its thresholds).  Times in s and capacitances in F
#	inside the decks and their results; the figures dict that run
#	returns (and writes to OUT/CORNER/bicmos/figures.dict) holds ns, pF,
#	V, A and plain fractions, each key named with its unit where it has
#	one (see run).  A waveform is a dict of equally long lists, "t" not
#	falling.  A changes dict of resize maps an instance name to {w W ng
#	NG} (MOS: W in um) or {Nx N} (npn13G2).

package require zibel::spec
package require zibel::stim
package require zibel::run
package require zibel::hbt
package require zibel::file

namespace eval zibel::bicmos {
    namespace export run cells drivers cell reference loads sizes resize charge vd f0 devices
    namespace ensemble create

    # The kit's drivers whose crossings with each buffer are reported.
    variable rivals {sg13g2_buf_16 sg13g2_inv_4}
    # The load sweep (pF): geometric, five a decade.
    variable sweep {min 0.001 max 1.0 points 16}
    # What makes an ngspice run of these decks a failed run although it
    # exits 0: the npn13G2's pitfalls, as zibel::hbt rejects them.
    variable reject [zibel::hbt rejects]
}

# zibel::bicmos::run --
#	Measures the two buffers at a corner and answers the question.
# Arguments: corner, a corner dict (see the file header).
# Result: the figures dict:
#	command, corner (the corner dict without the job's folders out and
#	dir and the header),
#	thresholds, input_transition_ns, ramp_ns, reference_pF (cell ->
#	load), loads_pF;
#	cells: cell -> dict kind in out sense function cin_pF (rise fall max)
#	    netlist, and for a buffer nx rated_A
#	static: buffer -> hi|lo -> dict vout_V vb1_V vb2_V vbe1_V vbe2_V
#	    idd_A mos (inst -> ids_A) bjt (inst -> ic_A ib_A)
#	vd: buffer -> dict load_pF icpk_A t10_ns vd_V vbe0_V f0 deck
#	charge: buffer -> dict ref (the edges at the reference load: up down
#	    as charge returns), up down (each dict share_q1 share_q2 q1_C
#	    q2_C qload_C t50_ns ic2pk_A vbe2pk_V: lists over loads),
#	    loads_pF, ic1pk_A
#	ref: buffer -> dict load_pF rise_ns fall_ns srise_ns sfall_ns
#	sizing: rows chosen best coincide (see Sizing); scale: dict
#	    ratio_rise ratio_fall (x4 / x1 at their reference loads)
#	drive: cell -> dict rise_ns fall_ns srise_ns sfall_ns h (lists over
#	    loads_pF)
#	versus: buffer -> rival -> (see Versus)
#	pictures: list of PNG files; report: the report's file.
# Side effects: ngspice runs under DIR/bicmos/runs; DIR/bicmos/
#	figures.dict, report.md and plots/*.png, each written whole or not
#	at all.
# Errors: ZIBEL RUN or ZIBEL MEASURE naming the deck of a failed run or
#	measurement; ZIBEL TOOL, ZIBEL PLOT for the pictures.
proc zibel::bicmos::run {corner} {
    variable sweep
    variable reference
    set name [dict get $corner name]
    set dir [file join [dict get $corner dir] bicmos]
    set runs [file join $dir runs]
    file mkdir $runs
    set slew [dict get [zibel::spec sdc] input_transition]
    set stim [zibel::stim edge $corner $slew]
    set loads [loads [dict get $sweep min] [dict get $sweep max] [dict get $sweep points]]

    set cells [Cells $corner $runs]
    set map [Jobs $cells $corner $stim $slew $loads]
    set res [zibel::run batch [dict get $map jobs] -dir $runs -label "bicmos $name"]

    set fig [dict create command "bin/zibel bicmos -corner $name" \
	corner [dict remove $corner out dir header] \
	thresholds [dict filter [dict get $corner header thresholds] key in out lo hi] \
	input_transition_ns $slew ramp_ns [dict get $stim RAMP] \
	reference_pF $reference loads_pF $loads]
    set fig [CellFigures $fig $cells]
    set fig [Buffers $fig $map $res $stim]
    dict set fig sizing [Sizing [dict get $map size] $res $stim]
    lassign [cells] x1 x4
    foreach edge {rise fall} {
	dict set fig scale ratio_$edge [expr {[dict get $fig ref $x4 ${edge}_ns]
	    / [dict get $fig ref $x1 ${edge}_ns]}]
    }
    set fig [Drive $fig $cells $map $res $stim]
    set fig [Compare $fig]
    dict set fig pictures [Pictures $fig $dir]
    set report [file join $dir report.md]
    dict set fig report $report
    zibel::file write [file join $dir figures.dict] [Dump $fig]\n
    zibel::file write $report [Report $fig]
    return $fig
}

# zibel::bicmos::CellFigures --
#	The figures of the cells themselves: pins, function, input pin
#	capacitance, netlist; for a buffer Q1's Nx and rated collector
#	current (the kit's model header: peaks above it are the model's
#	extrapolation).
# Arguments: fig, the figures so far; cells (of Cells).
# Result: fig with its key cells.
proc zibel::bicmos::CellFigures {fig cells} {
    dict for {name cc} $cells {
	dict set fig cells $name [dict remove $cc sub]
	dict set fig cells $name netlist [dict get $cc sub file]
	if {[dict get $cc kind] eq "buffer"} {
	    set nx [dict get [devices [dict get $cc sub] [dict get $cc out]] nx1]
	    dict set fig cells $name nx $nx
	    dict set fig cells $name rated_A [zibel::hbt rated $nx]
	}
    }
    return $fig
}

# zibel::bicmos::Buffers --
#	The figures of each buffer at its reference load: static levels,
#	V_D and f0, the charge shares and the edges.
# Arguments: fig; map (of Jobs); res, the batch's results; stim (of
#	zibel::stim edge).
# Result: fig with its keys static, vd, charge (ref) and ref.
proc zibel::bicmos::Buffers {fig map res stim} {
    set vdd [dict get $stim VDD]
    set vth [dict get $stim VTHOUT]
    foreach cell [cells] {
	foreach state {hi lo} {
	    set j [dict get $map static $cell $state]
	    dict set fig static $cell $state [Statics $j [dict get $res [dict get $j name]] $vdd $state]
	}
	set j [dict get $map ref $cell]
	set e [Edges $j [dict get $res [dict get $j name]] $vdd $vth]
	set vbe0 [dict get $fig static $cell hi vbe1_V]
	dict set fig vd $cell [dict create load_pF [reference $cell] \
	    icpk_A [dict get $e icpk_A] t10_ns [dict get $e t10_ns] vd_V [dict get $e vd_V] \
	    vbe0_V $vbe0 f0 [f0 $vbe0 [dict get $e vd_V]] deck [dict get $j name].sp]
	dict set fig charge $cell ref [dict create up [dict get $e up] down [dict get $e down]]
	dict set fig ref $cell [dict create load_pF [reference $cell] \
	    rise_ns [dict get $e rise_ns] fall_ns [dict get $e fall_ns] \
	    srise_ns [dict get $e srise_ns] sfall_ns [dict get $e sfall_ns]]
    }
    return $fig
}

# zibel::bicmos::Drive --
#	Every cell against load: delays, output transitions and electrical
#	effort; for the buffers the charge shares and Q1's peak current.
# Arguments: fig; cells (of Cells); map; res; stim.
# Result: fig with its keys drive and charge (up down loads_pF ic1pk_A).
proc zibel::bicmos::Drive {fig cells map res stim} {
    set vdd [dict get $stim VDD]
    set vth [dict get $stim VTHOUT]
    set pks {}
    foreach cell [concat [cells] [drivers]] {
	set cin [Cin $cells $cell]
	set d {}
	foreach j [dict get $map load $cell] {
	    set r [dict get $res [dict get $j name]]
	    if {[dict get $cells $cell kind] eq "buffer"} {
		set e [Edges $j $r $vdd $vth]
		foreach edge {up down} {
		    foreach k {share_q1 share_q2 q1_C q2_C qload_C t50_ns ic2pk_A vbe2pk_V} {
			dict set fig charge $cell $edge $k \
			    [concat [expr {[dict exists $fig charge $cell $edge $k]
				? [dict get $fig charge $cell $edge $k] : {}}] \
			    [dict get $e $edge $k]]
		    }
		}
		dict lappend pks $cell [dict get $e icpk_A]
	    } else {
		set e [Drives $j $r $vdd [dict get $cells $cell sense]]
	    }
	    foreach k {rise_ns fall_ns srise_ns sfall_ns} {
		dict lappend d $k [dict get $e $k]
	    }
	    dict lappend d h [expr {[dict get $j cl] / $cin}]
	}
	dict set fig drive $cell $d
    }
    foreach cell [cells] {
	dict set fig charge $cell loads_pF [dict get $fig loads_pF]
	dict set fig charge $cell ic1pk_A [dict get $pks $cell]
    }
    return $fig
}

# zibel::bicmos::Compare --
#	Each buffer against each rival, on load and on electrical effort.
# Arguments: fig (with drive).
# Result: fig with its key versus.
proc zibel::bicmos::Compare {fig} {
    variable rivals
    foreach cell [cells] {
	foreach rival $rivals {
	    dict set fig versus $cell $rival [Versus [dict get $fig loads_pF] \
		[dict get $fig drive $cell] [dict get $fig drive $rival]]
	}
    }
    return $fig
}

# zibel::bicmos::Dump --
#	A figures dict as text, one top-level key a line.
# Arguments: fig.
# Result: the text.
proc zibel::bicmos::Dump {fig} {
    join [lmap k [dict keys $fig] {list $k [dict get $fig $k]}] \n
}

package provide zibel::bicmos 0.1
