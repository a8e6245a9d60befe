# extract.tcl --
#
#	The extraction of one corner (part of package zibel::hbt; see
#	corner.tcl): its decks run, each Nx's sweeps checked and fitted, and
#	its files written.  A row is not written when the sweep shows no
#	knee inside the rated current (reach below 1.3: see Unextractable);
#	it stands on the list of unmet figures with its reason
#	(OUT/CORNER/hbt/unextracted.txt).  A failed run, a jump in a sweep
#	or a fit that cannot be made is an error that names the deck.

package require zibel::run

namespace eval zibel::hbt {}

# zibel::hbt::Fit --
#	All the fits of one corner and Nx from its runs.
# Arguments: corner, a corner dict (corner.tcl); nx; res (dict job
#	name -> results of the first batch); ft (results of the ft deck, or
#	empty before it has run).
# Result: dict row (the table's row), more (other figures), sweeps.
# Errors: ZIBEL RUN naming the deck for a jump or a value that is not
#	positive; ZIBEL HBT ... for a fit that cannot be made.
proc zibel::hbt::Fit {corner nx res {ft {}}} {
    variable sweep
    set name [dict get $corner name]
    set vt [vt [dict get $corner temp]]
    set irated [Rated $corner $nx]
    set sw {}
    foreach selft {0 1} {
	dict set sw gummel$selft [Gummel $corner $nx $res $selft]
    }
    set g [dict get $sw gummel0]
    set job hbt_re_${name}_nx$nx
    set r [dict get $res $job]
    Smooth $job "Vce" [dict get $r ie] [dict get $r vce]
    dict set sw re $r
    set rcs {}
    set k 0
    foreach frac [dict get $sweep rc ib] {
	set job hbt_rc_${name}_nx${nx}_ib$k
	set r [dict get $res $job]
	Smooth $job "Vce" [dict get $r ic] [dict get $r vce]
	dict set r ib [expr {$frac * $irated}]
	lappend rcs $r
	incr k
    }
    dict set sw rc $rcs
    foreach proc {cbe cbc} {
	set job hbt_${proc}_${name}_nx$nx
	set r [dict get $res $job]
	Smooth $job "ln C" [dict get $r v] [Logs $job C [dict get $r c]]
	dict set sw $proc $r
    }

    set ideal [fitideal [dict get $g vbe] [dict get $g ic] $vt [expr {1e-7 * $irated}]]
    set Is [dict get $ideal Is]
    set n [dict get $ideal n]
    set ref [fitre [dict get $sw re ie] [dict get $sw re vce] $irated]
    set re [dict get $ref Re]
    set rcf [fitrc $rcs $re]
    set base [fitbase [dict get $g vbe] [dict get $g ib] $Is $n $vt [dict get $ideal hi] \
	[expr {100.0 * $nx * [dict get $sweep gummel abstol]}]]
    set knee [fitknee [dict get $g vbe] [dict get $g ic] [dict get $g ib] $Is $n $vt \
	$re [dict get $ideal hi] $irated]
    set kneeExt [fitknee [dict get $g vbe] [dict get $g ic] [dict get $g ib] $Is $n $vt \
	0.0 [dict get $ideal hi] $irated]
    set cje [fitjunction [dict get $sw cbe v] [dict get $sw cbe c]]
    set cjc [fitjunction [dict get $sw cbc v] [dict get $sw cbc c]]
    set Ik [dict get $knee Ik]
    set reach [reach [dict get $g vbe] [dict get $g ic] [dict get $g ib] $re $vt $n $irated]
    set more [dict create reach $reach ideal $ideal re $ref rc $rcf base $base \
	knee $knee kneeExt $kneeExt cje $cje cjc $cjc irated $irated vt $vt]
    # The knee's voltage on both axes, and what Re moves.
    set vkInt [expr {$n * $vt * log($Ik / $Is)}]
    dict set more Vk_int $vkInt
    dict set more Vk_ext [expr {$vkInt + $re * $Ik * (1.0 + 1.0 / [dict get $base beta0])}]
    set row [dict create Nx $nx Is_A $Is n $n Ik_A $Ik beta0 [dict get $base beta0] \
	C2 [dict get $base C2] Ne [dict get $base Ne] Re_ohm $re Rc_ohm [dict get $rcf Rc] \
	Cje0_F [dict get $cje C0] Vje_V [dict get $cje Vj] Mje [dict get $cje m] \
	Cjc0_F [dict get $cjc C0] Vjc_V [dict get $cjc Vj] Mjc [dict get $cjc m] tauf_s {}]
    if {$ft ne {}} {
	set job hbt_ft_${name}_nx$nx
	set fts {}
	set nb [llength [dict get $ft ic]]
	for {set j 0} {$j < $nb} {incr j} {
	    set fs {}
	    set hs {}
	    foreach f [dict get $ft f] h [dict get $ft h] at [dict get $ft at] {
		if {round($at) == $j} {
		    lappend fs $f
		    lappend hs $h
		}
	    }
	    if {[catch {fitft $fs $hs [dict get $sweep ft h]} fx]} {
		return -code error -errorcode [list ZIBEL RUN $job] \
		    "deck $job.sp: bias [expr {$j + 1}] ([lindex [dict get $ft vbe] $j] V): $fx"
	    }
	    lappend fts [lindex $fx 0]
	    dict lappend more ftslope [lindex $fx 1]
	}
	Smooth $job "ln fT" [dict get $ft ic] [Logs $job fT $fts]
	dict set sw ft [dict create ic [dict get $ft ic] vbe [dict get $ft vbe] ft $fts]
	# C_BC at the bias of the runs: Vbc = Vbe - Vce, taken at the
	# middle of the currents fitted.
	set vbc [expr {[lindex [dict get $ft vbe] [expr {$nb / 2}]] - [dict get $sweep ft vce]}]
	set cbc [Law [dict get $cjc C0] [dict get $cjc Vj] [dict get $cjc m] $vbc]
	set tau [fittauf [dict get $ft ic] $fts $cbc $re [dict get $rcf Rc]]
	dict set more tauf $tau
	dict set more cbcft $cbc
	dict set row tauf_s [dict get $tau tauf]
    }
    dict create row $row more $more sweeps $sw
}

# zibel::hbt::Unextractable --
#	The reason a row cannot be written, or empty when it can: no knee
#	inside the model's rated current, judged on the sweep itself, not on
#	the fitted Ik: up to the rated current the local ideality on the
#	axis Vbe - Re Ie must reach 1.3 n (in the knee model it does so at
#	Ic = 0.43 Ik, and 1.5 n at Ic = Ik), so that Ik is fitted on a bend
#	the sweep shows.
proc zibel::hbt::Unextractable {fit} {
    set row [dict get $fit row]
    set more [dict get $fit more]
    set reach [dict get $more reach]
    if {$reach < 1.3} {
	return "no knee inside the model's rated current\
	    [format %.3g [dict get $more irated]] A: up to it the local ideality on\
	    Vbe - Re Ie reaches [format %.3f $reach] n, below 1.3 n"
    }
    return {}
}

# zibel::hbt::Positive --
#	Fails a row with a figure that is not a positive number.
# Arguments: corner, the corner's name (for the message); fit (Fit).
# Errors: ZIBEL FIT naming the corner, Nx and figure.
proc zibel::hbt::Positive {corner fit} {
    set row [dict get $fit row]
    foreach k [columns] {
	set v [dict get $row $k]
	if {![zibel::run number $v] || $v <= 0} {
	    return -code error -errorcode [list ZIBEL FIT $corner [dict get $row Nx] $k] \
		"npn13G2 at $corner, Nx = [dict get $row Nx]: the fit gives $k = \"$v\",\
		not a positive number"
	}
    }
}

# zibel::hbt::Named --
#	Runs a script in the caller's frame; a fit error that names no deck
#	gets the corner, the Nx and the decks it came from.
# Arguments: corner, the corner's name; nx; script.
# Result: the script's result.
proc zibel::hbt::Named {corner nx script} {
    if {[catch {uplevel 1 $script} res opt]} {
	if {[lindex [dict get $opt -errorcode] 1] eq "HBT"} {
	    dict set opt -errorcode [list {*}[dict get $opt -errorcode] $corner $nx]
	    return -options $opt "npn13G2 at $corner, Nx = $nx (decks\
		hbt_*_${corner}_nx$nx.sp): $res"
	}
	return -options $opt $res
    }
    return $res
}

# zibel::hbt::extract --
#	Runs the sweeps of a corner and writes its table.
# Arguments: corner, a corner dict with its output folder (zibel::hbt
#	corner NAME OUT); nxs, the emitter multipliers (default 1 to 10).
# Result: dict file (the table), rows (list of row dicts written),
#	missing (list of {Nx reason}), fits (dict Nx -> more).
# Side effects: writes OUT/CORNER/hbt/npn13G2.tsv whole or not at all,
#	fits.dict, unextracted.txt and the sweeps under sweeps/.
# Errors: ZIBEL HBT NX for an Nx outside 1 to 10, before any run; ZIBEL
#	RUN naming the deck; ZIBEL HBT ... for a fit that cannot be made.
proc zibel::hbt::extract {corner {nxs {1 2 3 4 5 6 7 8 9 10}}} {
    set name [dict get $corner name]
    set nxs [lmap nx $nxs {Nx $nx}]
    set dir [dict get $corner dir]
    file mkdir $dir
    lassign [Runs $corner $nxs] res ftres
    set rows {}
    set more {}
    set missing {}
    foreach nx $nxs {
	set fit [Named $name $nx {Fit $corner $nx $res [dict get $ftres hbt_ft_${name}_nx$nx]}]
	set why [Unextractable $fit]
	if {$why ne {}} {
	    lappend missing [list $nx $why]
	    continue
	}
	Positive $name $fit
	lappend rows [dict get $fit row]
	dict set more $nx [dict get $fit more]
	Sweeps $dir $nx [dict get $fit sweeps]
    }
    set file [file join $dir npn13G2.tsv]
    write $file $rows
    Atomic [file join $dir fits.dict] [join [lmap nx [dict keys $more] {list $nx [dict get $more $nx]}] \n]
    Atomic [file join $dir unextracted.txt] [join $missing \n]
    dict create file $file rows $rows missing $missing fits $more
}
