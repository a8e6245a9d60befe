# decks.tcl --
#
#	The npn13G2's sweep decks (templates/hbt_*.sp.tmpl) and their runs,
#	one npn13G2 per deck, per corner and Nx (part of package zibel::hbt;
#	see corner.tcl):
#	    gummel   Ic and Ib against Vbe at Vcb = 0 (selft 0 for the fits,
#	             selft 1 run too and drawn beside them)
#	    re       open-collector sweep: Vce against Ie (slope Re)
#	    rc       saturation sweeps at four base currents: Vce against Ic
#	    cbe cbc  AC runs of the E-B and C-B capacitance against bias
#	    ft       |h21| against frequency at collector currents spread over
#	             three decades below the rated current (fT, then tauf)
#	The ft deck's biases come from the Gummel sweep at selft 0, so it
#	runs in a second batch after the others.

package require zibel::kit
package require zibel::deck
package require zibel::run

namespace eval zibel::hbt {
    # The sweeps.  Currents are fractions of the rated current of the Nx.
    variable sweep {
	gummel {vstart 0.20 vstop 1.20 vstep 0.005 gmin0 1e-18 gmin1 1e-15
		abstol 1e-15}
	re     {from 0.025 to 1.0 points 40}
	rc     {ib {0.03125 0.0625 0.125 0.25} to 0.5 points 40}
	cbe    {from -1.0 to 0.5 step 0.1 freq 1e6}
	cbc    {from -1.6 to 0.2 step 0.1 freq 1e6}
	ft     {vce 1.2 decades 3 perdecade 4 fstart 1e6 fstop 1e13 ndec 10 h 8}
    }

    # What makes an ngspice run of these decks a failed run although it
    # exits 0, so that it is an error naming the deck (Zibel
    # specification, section 2.2): the npn13G2's solver failures, each
    # with the reason the error gives and, for a singular matrix, the
    # log line that says the solver recovered from it.
    variable reject {
	{{(?i)transient op} "it fell back to a transient operating point"}
	{{(?i)singular matrix} "it met a singular matrix and did not converge after it"
	    {(?i)(gmin|source) stepping completed}}
	{{(?i)timestep too small} "its time step collapsed"}
	{{(?i)iteration limit} "it did not converge"}
	{{(?i)no convergence} "it did not converge"}
	{{(?i)simulation\(s\) aborted} "it aborted"}
    }
}

# zibel::hbt::rejects --
#	What makes an ngspice run of a deck with an npn13G2 a failed run
#	although it exits 0, as zibel::run batch's job key reject takes it.
# Result: list of {regexp reason ?recover?}.
proc zibel::hbt::rejects {} {
    variable reject
    return $reject
}

# zibel::hbt::sweeps --
# Result: the settings of the sweeps (the dict "sweep": per procedure,
#	its ranges, options and frequencies), for those who draw or report
#	them.
proc zibel::hbt::sweeps {} {
    variable sweep
    return $sweep
}

# zibel::hbt::Models --
#	The model lines of a corner's HBT section and its temperature.
# Arguments: corner, a corner dict.
# Result: SPICE text.
proc zibel::hbt::Models {corner} {
    zibel::kit path hbt
    return ".lib cornerHBT.lib [dict get $corner hbt]\n.temp [dict get $corner temp]"
}

# zibel::hbt::Jobs --
#	The decks of the first batch of one corner and Nx (all but ft).
# Arguments: corner, a corner dict; nx.
# Result: list of job dicts (zibel::run).
proc zibel::hbt::Jobs {corner nx} {
    variable sweep
    variable reject
    set name [dict get $corner name]
    set models [Models $corner]
    set irated [Rated $corner $nx]
    set jobs {}
    set g [dict get $sweep gummel]
    foreach selft {0 1} {
	lappend jobs [dict create name hbt_gummel_${name}_nx${nx}_selft$selft \
	    deck [zibel::deck render hbt_gummel [dict create \
		TITLE "$name Nx=$nx selft=$selft" MODELS $models NX $nx SELFT $selft \
		OPTIONS "gmin=[dict get $g gmin$selft] abstol=[dict get $g abstol]" \
		VSTART [dict get $g vstart] VSTOP [dict get $g vstop] \
		VSTEP [dict get $g vstep]]] \
	    expect {vbe_* ic_* ib_*} reject $reject]
    }
    set r [dict get $sweep re]
    set i0 [expr {[dict get $r from] * $irated}]
    set i1 [expr {[dict get $r to] * $irated}]
    lappend jobs [dict create name hbt_re_${name}_nx$nx \
	deck [zibel::deck render hbt_re [dict create TITLE "$name Nx=$nx" \
	    MODELS $models NX $nx ISTART [format %.6g $i0] ISTOP [format %.6g $i1] \
	    ISTEP [format %.6g [expr {($i1 - $i0) / ([dict get $r points] - 1)}]]]] \
	expect {ie_* vce_*} reject $reject]
    set r [dict get $sweep rc]
    set istop [expr {[dict get $r to] * $irated}]
    set k 0
    foreach frac [dict get $r ib] {
	set ib [expr {$frac * $irated}]
	lappend jobs [dict create name hbt_rc_${name}_nx${nx}_ib$k \
	    deck [zibel::deck render hbt_rc [dict create TITLE "$name Nx=$nx Ib=[format %.4g $ib] A" \
		MODELS $models NX $nx IB [format %.6g $ib] ISTOP [format %.6g $istop] \
		ISTEP [format %.6g [expr {$istop / ([dict get $r points] - 1)}]]]] \
	    expect {ic_* vce_* ie_*} reject $reject ib $ib]
	incr k
    }
    foreach {proc junction term alter} {
	cbe "emitter-base" "emitter" {  alter ve dc = $&vneg}
	cbc "collector-base" "collector" "  alter vc dc = \$&vneg\n  alter vs dc = \$&vneg"
    } {
	set s [dict get $sweep $proc]
	set biases {}
	set nb [expr {round(([dict get $s to] - [dict get $s from]) / [dict get $s step])}]
	for {set i 0} {$i <= $nb} {incr i} {
	    lappend biases [format %.4g [expr {[dict get $s from] + $i * [dict get $s step]}]]
	}
	lappend jobs [dict create name hbt_${proc}_${name}_nx$nx \
	    deck [zibel::deck render hbt_cap [dict create TITLE "$name Nx=$nx $junction" \
		MODELS $models NX $nx FREQ [dict get $s freq] JUNCTION $junction \
		TERM $term BIASES [join $biases] ALTER $alter \
		SOURCE v[string index $term 0]]] \
	    expect {v_* c_*} reject $reject]
    }
    return $jobs
}

# zibel::hbt::FtJob --
#	The fT deck of one corner and Nx: base-emitter voltages found on the
#	Gummel sweep (Vcb = 0) for collector currents spread over the
#	decades below the rated current.
proc zibel::hbt::FtJob {corner nx gummel} {
    variable sweep
    variable reject
    set s [dict get $sweep ft]
    set irated [Rated $corner $nx]
    set n [expr {[dict get $s decades] * [dict get $s perdecade]}]
    set biases {}
    for {set i 0} {$i <= $n} {incr i} {
	set target [expr {$irated * 10.0 ** (-[dict get $s decades] + double($i) / [dict get $s perdecade])}]
	lappend biases [format %.5f [Cross [dict get $gummel vbe] [dict get $gummel ic] $target]]
    }
    set name [dict get $corner name]
    dict create name hbt_ft_${name}_nx$nx \
	deck [zibel::deck render hbt_ft [dict create TITLE "$name Nx=$nx" \
	    MODELS [Models $corner] NX $nx VCE [dict get $s vce] \
	    BIASES [join $biases] FSTART [dict get $s fstart] \
	    FSTOP [dict get $s fstop] NDEC [dict get $s ndec]]] \
	expect {ic_* vbe_* h_* f_* at_*} reject $reject
}

# zibel::hbt::Runs --
#	Runs the decks of a corner: the first batch (all but ft), then the
#	ft decks, whose biases come from the first batch's Gummel sweeps.
# Arguments: corner, a corner dict; nxs, the checked multipliers.
# Result: {res ftres}, each a dict job name -> results (zibel::run).
# Errors: ZIBEL RUN naming the deck of a failed run.
proc zibel::hbt::Runs {corner nxs} {
    set name [dict get $corner name]
    set runs [file join [dict get $corner dir] runs]
    set jobs {}
    foreach nx $nxs {
	lappend jobs {*}[Jobs $corner $nx]
    }
    set res [zibel::run batch $jobs -dir $runs -label "npn13G2 $name"]
    set ftjobs {}
    foreach nx $nxs {
	lappend ftjobs [FtJob $corner $nx [Gummel $corner $nx $res 0]]
    }
    set ftres [zibel::run batch $ftjobs -dir $runs -label "npn13G2 $name fT"]
    list $res $ftres
}

# zibel::hbt::Cross --
#	Where a rising current first reaches a value, interpolated in ln I.
# Arguments: xs, ys (ys > 0, rising), target.
# Result: x.
proc zibel::hbt::Cross {xs ys target} {
    for {set i 1} {$i < [llength $xs]} {incr i} {
	set y0 [lindex $ys $i-1]
	set y1 [lindex $ys $i]
	if {$y0 > 0 && $y1 >= $target && $y0 <= $target} {
	    set x0 [lindex $xs $i-1]
	    set x1 [lindex $xs $i]
	    return [expr {$x0 + ($x1 - $x0) * (log($target) - log($y0)) / (log($y1) - log($y0))}]
	}
    }
    return -code error -errorcode {ZIBEL HBT CROSS} \
	"the sweep never reaches [format %.4g $target]"
}
