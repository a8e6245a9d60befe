# plot.tcl --
#
#	Pictures drawn by gnuplot (PNG), each from a template under
#	templates/ (*.gp.tmpl, rendered by zibel::deck render):
#	    effort  for each arc and edge of a cell, delay against electrical
#	            effort h, the measured points per input transition, the
#	            table model through them and the effort line
#	            (effort.gp.tmpl)
#	    hbt     for one corner and Nx of the npn13G2 extraction
#	            (zibel::hbt): the Gummel plot on the external and the
#	            internal axis with the ideal, high-injection, knee and
#	            base current models; beta against Ic; the junction
#	            capacitances with their laws; fT against Ic and the tauf
#	            line (hbt_gummel, hbt_beta, hbt_cap, hbt_ft .gp.tmpl)
#
#	Data representation: data files of gnuplot.  Effort: one block per
#	input transition (blocks separated by two blank lines, a title line
#	each).  Hbt: the sweep files that zibel::hbt writes (a comment line
#	naming the columns, then one point a line), and a model file beside
#	the pictures for the curve that gnuplot cannot draw as a function.

package require zibel::deck
package require zibel::run
package require zibel::hbt
package require zibel::effort
package require zibel::file

namespace eval zibel::plot {
    namespace export effort hbt draw
    namespace ensemble create
}

# zibel::plot::effort --
#	Draws the delay fits of every arc and edge of a char result.
# Arguments: r, a char result; dir, the folder for the PNG files.
# Result: list of PNG files written.
# Errors: ZIBEL TOOL when gnuplot is missing; ZIBEL PLOT naming the
#	script when gnuplot fails or writes no picture.
proc zibel::plot::effort {r dir} {
    Tool
    file mkdir $dir
    set pngs {}
    foreach a [dict get $r arcs] {
	set cin [dict get $a cin]
	foreach edge {rise fall} {
	    set type cell_$edge
	    set stem [file join $dir [dict get $r cell]_[dict get $r view]_[dict get $a arc id]_$type]
	    set pts [dict get $a points $type]
	    set slews [lsort -real -unique [lmap p $pts {lindex $p 0}]]
	    set tp {}
	    set tm {}
	    set hmax 0.0
	    foreach s $slews {
		append tp "\"input $s ns\"\n"
		append tm "\"input $s ns\"\n"
		foreach p $pts {
		    lassign $p ps c y
		    if {$ps == $s} {
			append tp "[expr {$c / $cin}] $y\n"
			set hmax [expr {max($hmax, $c / $cin)}]
		    }
		}
		append tp "\n\n"
		set m [dict get $a models $type]
		for {set k 0} {$k <= 100} {incr k} {
		    set h [expr {$hmax * $k / 100.0}]
		    append tm "$h [zibel::effort eval $m $s $h]\n"
		}
		append tm "\n\n"
	    }
	    zibel::file write $stem.points $tp
	    zibel::file write $stem.model $tm
	    set l [dict get $a lines $type]
	    set script [zibel::deck render effort.gp.tmpl [dict create \
		TITLE "[dict get $r cell] ([dict get $r view]) [dict get $a arc id] $type at [dict get $r corner]" \
		PNG $stem.png YLABEL $type NSLEW [llength $slews] \
		POINTS $stem.points MODEL $stem.model \
		LINE_A [dict get $l a] LINE_B [dict get $l b]]]
	    lappend pngs [Draw $stem.gp $script $stem.png]
	}
    }
    return $pngs
}

# zibel::plot::hbt --
#	Draws the pictures of the npn13G2 extraction of one corner and Nx:
#	the Gummel plot (external and internal axis), beta against Ic, the
#	junction capacitances and fT with the tauf line.
# Arguments: dir, the corner's hbt folder OUT/CORNER/hbt (the sweeps in
#	dir/sweeps, nxNX_*.dat, as zibel::hbt extract writes them; the
#	corner's name is the name of dir's parent folder); nx, the emitter
#	multiplier; row, the table row of that Nx (dict of [zibel::hbt
#	columns]); more, the fit's other figures (the dict of that Nx in
#	fits.dict).
# Result: list of the PNG files written, dir/plots/nxNX_gummel.png,
#	_beta.png, _cap.png and _ft.png; each with its gnuplot script (.gp)
#	beside it, and nxNX_gummel.model (the knee model's curve).
# Errors: ZIBEL TOOL gnuplot when gnuplot is missing (nothing is
#	written); ZIBEL PLOT naming a data file that is missing or whose
#	columns or numbers are not those expected (nothing is written);
#	ZIBEL PLOT naming a figure of row or more that is not a finite
#	number; ZIBEL PLOT naming the script when gnuplot fails or writes no
#	picture or an empty one.
proc zibel::plot::hbt {dir nx row more} {
    Tool
    set dir [file normalize $dir]
    set corner [file tail [file dirname $dir]]
    set sweeps [file join $dir sweeps]
    set data {}
    foreach {what cols} {
	gummel0 {vbe_V ic_A ib_A}
	gummel1 {vbe_V ic_A ib_A}
	cbe     {v_V c_F}
	cbc     {v_V c_F}
	ft      {ic_A ft_Hz vbe_V}
    } {
	set file [file join $sweeps nx${nx}_$what.dat]
	dict set data $what [dict create file $file rows [Sweep $file $cols]]
    }
    set fig [Figures $row $more]
    set stem [file join $dir plots nx$nx]
    file mkdir [file dirname $stem]
    set head "$corner npn13G2 Nx=$nx"
    list [HbtGummel $stem $head $fig $data] [HbtBeta $stem $head $fig $data] \
	[HbtCap $stem $head $fig $data] [HbtFt $stem $head $fig $data]
}

# zibel::plot::Figures --
#	The figures of a row and its other figures that the pictures use,
#	each checked to be a finite number.
# Arguments: row, more (as for hbt).
# Result: dict name -> number (Is n Ik beta0 C2 Ne Re Rc Cje0 Vje Mje
#	Cjc0 Vjc Mjc tauf; lo hi of the ideal window; kfrom kto of the
#	knee window; cjeworst cjcworst; vt irated Vk_int Vk_ext; a b points
#	fTmax IcfTmax of the tauf fit; cbcft).
# Errors: ZIBEL PLOT naming the figure when it is missing or not a
#	finite number.
proc zibel::plot::Figures {row more} {
    set fig {}
    foreach {name src path} {
	Is row Is_A      n row n        Ik row Ik_A      beta0 row beta0
	C2 row C2        Ne row Ne      Re row Re_ohm    Rc row Rc_ohm
	Cje0 row Cje0_F  Vje row Vje_V  Mje row Mje
	Cjc0 row Cjc0_F  Vjc row Vjc_V  Mjc row Mjc      tauf row tauf_s
	lo more {ideal lo}      hi more {ideal hi}
	kfrom more {knee from}  kto more {knee to}
	cjeworst more {cje worst}  cjcworst more {cjc worst}
	vt more vt  irated more irated  Vk_int more Vk_int  Vk_ext more Vk_ext
	a more {tauf a}  b more {tauf b}  cbcft more cbcft
	points more {tauf points}  fTmax more {tauf fTmax}
	IcfTmax more {tauf IcfTmax}
    } {
	set d [set $src]
	set what [dict get {row "the table row has" more "the fit's other figures have"} $src]
	if {![dict exists $d {*}$path]} {
	    return -code error -errorcode [list ZIBEL PLOT $src $path] \
		"npn13G2 plot: $what no \"$path\""
	}
	set v [dict get $d {*}$path]
	if {![zibel::run number $v]} {
	    return -code error -errorcode [list ZIBEL PLOT $src $path] \
		"npn13G2 plot: $what \"$path\" = \"$v\", not a finite number"
	}
	dict set fig $name [expr {double($v)}]
    }
    return $fig
}

# zibel::plot::Sweep --
#	Reads a sweep file of zibel::hbt: a comment line naming the columns,
#	then one point a line (blank lines are skipped).
# Arguments: file; cols, the column names expected first on the comment
#	line.
# Result: list of points, each a list of numbers.
# Errors: ZIBEL PLOT naming the file when it is missing, when its first
#	line does not name cols, when a line is not as many numbers, or when
#	it holds no point.
proc zibel::plot::Sweep {file cols} {
    if {![file isfile $file] || ![file readable $file]} {
	return -code error -errorcode [list ZIBEL PLOT $file] \
	    "npn13G2 plot: data file $file is missing"
    }
    set f [open $file r]
    set lines [split [read $f] \n]
    close $f
    set first [string trimleft [lindex $lines 0] "# "]
    if {[string index [lindex $lines 0] 0] ne "#"
	|| [lrange [regexp -all -inline {\S+} $first] 0 [llength $cols]-1] ne $cols} {
	return -code error -errorcode [list ZIBEL PLOT $file] \
	    "npn13G2 plot: data file $file does not start with the comment line \"# $cols\""
    }
    set rows {}
    set k 1
    foreach line [lrange $lines 1 end] {
	incr k
	set words [regexp -all -inline {\S+} $line]
	if {![llength $words]} continue
	if {[llength $words] != [llength $cols]
	    || [lsearch -exact [lmap w $words {string is double -strict $w}] 0] >= 0} {
	    return -code error -errorcode [list ZIBEL PLOT $file] \
		"npn13G2 plot: data file $file, line $k: \"$line\" is not [llength $cols] numbers"
	}
	lappend rows $words
    }
    if {![llength $rows]} {
	return -code error -errorcode [list ZIBEL PLOT $file] \
	    "npn13G2 plot: data file $file holds no point"
    }
    return $rows
}

# zibel::plot::Column --
# Result: the k-th number of each row of a list of rows.
proc zibel::plot::Column {rows k} {
    lmap r $rows {lindex $r $k}
}

# zibel::plot::Decade --
#	A power of ten at or below (down) or at or above (up) a positive
#	number.
proc zibel::plot::Decade {x way} {
    set e [expr {log10($x)}]
    set e [expr {$way eq "down" ? floor($e + 1e-9) : ceil($e - 1e-9)}]
    expr {10.0 ** $e}
}

# zibel::plot::Nearest --
#	The row whose k-th number is nearest to a value.
proc zibel::plot::Nearest {rows k value} {
    set best [lindex $rows 0]
    foreach r $rows {
	if {abs([lindex $r $k] - $value) < abs([lindex $best $k] - $value)} {
	    set best $r
	}
    }
    return $best
}

# zibel::plot::Vint --
#	The internal junction voltage of a Gummel point, Vbe - Re (Ic + Ib).
# Arguments: r, {vbe ic ib}; re.
proc zibel::plot::Vint {r re} {
    lassign $r v c b
    expr {$v - $re * ($c + $b)}
}

# zibel::plot::HbtGummel --
#	The Gummel picture: Ic and Ib against the external Vbe (both
#	self-heating runs, the ideal line, the knee model mapped back to
#	Vbe = Vint + Re Ic (1 + 1/beta0), the base current model) and Ic
#	against the internal voltage (the ideal and high-injection lines,
#	the knee model and the knee where the lines cross).
# Arguments: stem, the pictures' path without suffix; head, the corner,
#	device and Nx for the title; fig, dict of Figures; data, dict of
#	sweeps (file rows).
# Result: the PNG file.
# Side effects: stem_gummel.model, .gp and .png.
proc zibel::plot::HbtGummel {stem head fig data} {
    dict with fig {}
    set g0 [dict get $data gummel0 rows]
    set g1 [dict get $data gummel1 rows]
    set vs [Column $g0 0]
    set vmin [tcl::mathfunc::min {*}$vs]
    set vmax [tcl::mathfunc::max {*}$vs]
    set lows {}
    set highs {}
    foreach r [concat $g0 $g1] {
	foreach c [lrange $r 1 2] {
	    if {$c > 0} {
		lappend lows $c
	    }
	}
	lappend highs [lindex $r 1]
    }
    # A decade below the least current: room for the key.
    set ymin [expr {[Decade [tcl::mathfunc::min {*}$lows] down] / 10.0}]
    set ymax [expr {3.0 * [tcl::mathfunc::max {*}$highs]}]
    # The knee model: Ic on the internal axis, mapped to the external
    # Vbe by the drop on Re of Ie = Ic (1 + 1/beta0).
    set model ${stem}_gummel.model
    set t "# vint_V vbe_V ic_A (knee model: Ic = Is e^x / qb, x = Vint / (n Vt);\
	Vbe = Vint + Re Ic (1 + 1/beta0))\n"
    for {set k 0} {1} {incr k} {
	set vi [expr {$vmin + 0.0025 * $k}]
	set ic [zibel::hbt predict $vi $Is $n $Ik $vt]
	set ve [expr {$vi + $Re * $ic * (1.0 + 1.0 / $beta0)}]
	if {$ve > $vmax} break
	append t "$vi $ve $ic\n"
    }
    zibel::file write $model $t
    # The internal axis: the windows where their points lie on it, the
    # panel from 0.1 V below the ideal window's top to the last point.
    set ints [lmap r $g0 {Vint $r $Re}]
    set imax [tcl::mathfunc::max {*}$ints]
    set ixmin [expr {[Vint [Nearest $g0 0 $hi] $Re] - 0.1}]
    set icmin [lindex [Nearest $g0 0 $ixmin] 1]
    set script [zibel::deck render hbt_gummel.gp.tmpl [dict create \
	PNG ${stem}_gummel.png TITLE "$head: Gummel plot at Vcb = 0" \
	G0 [dict get $data gummel0 file] G1 [dict get $data gummel1 file] MODEL $model \
	IS $Is N $n VT $vt IK $Ik RE $Re BETA0 $beta0 C2 $C2 NE $Ne \
	XMIN $vmin XMAX $vmax YMIN $ymin YMAX $ymax \
	IXMIN $ixmin IXMAX [expr {$imax + 0.01}] IYMIN [Decade $icmin down] \
	LO $lo HI $hi KFROM $kfrom KTO $kto \
	ILO [Vint [Nearest $g0 0 $lo] $Re] IHI [Vint [Nearest $g0 0 $hi] $Re] \
	IKFROM [Vint [Nearest $g0 0 $kfrom] $Re] IKTO [Vint [Nearest $g0 0 $kto] $Re] \
	VKINT $Vk_int VKEXT $Vk_ext \
	KEY_IDEAL [format "ideal line (Is %.4g A, n %.4f)" $Is $n] \
	KEY_KNEE [format "knee model (Ik %.4g mA, Re %.3g ohm)" [expr {$Ik * 1e3}] $Re] \
	KEY_BASE [format "base current model at Vint (beta0 %.4g, C2 %.3g, Ne %.3f)" $beta0 $C2 $Ne] \
	KEY_KNEEPT [format "knee where the lines cross (%.4f V, %.4g mA)" $Vk_int [expr {$Ik * 1e3}]] \
	KEY_KNEEEXT [format "knee mapped to Vbe (%.4f V, %.4g mA)" $Vk_ext [expr {$Ik * 1e3}]]]]
    Draw ${stem}_gummel.gp $script ${stem}_gummel.png
}

# zibel::plot::HbtBeta --
#	The beta picture: Ic/Ib against Ic of both self-heating runs, the
#	models' ratio, beta0 and the rated current.
# Arguments, result: as HbtGummel (the model file of HbtGummel is read).
proc zibel::plot::HbtBeta {stem head fig data} {
    dict with fig {}
    set ics {}
    set betas {}
    foreach r [concat [dict get $data gummel0 rows] [dict get $data gummel1 rows]] {
	lassign $r v c b
	if {$c > 0 && $b > 0} {
	    lappend ics $c
	    lappend betas [expr {$c / $b}]
	}
    }
    set script [zibel::deck render hbt_beta.gp.tmpl [dict create \
	PNG ${stem}_beta.png TITLE "$head: current gain beta = Ic/Ib at Vcb = 0" \
	G0 [dict get $data gummel0 file] G1 [dict get $data gummel1 file] \
	MODEL ${stem}_gummel.model \
	IS $Is N $n VT $vt BETA0 $beta0 C2 $C2 NE $Ne IRATED $irated \
	XMIN [Decade [tcl::mathfunc::min {*}$ics] down] \
	XMAX [Decade [tcl::mathfunc::max {*}$ics] up] \
	YMAX [expr {1.15 * max($beta0, [tcl::mathfunc::max {*}$betas])}] \
	KEY_BETA0 [format "beta0 = %.4g (fit of Ib)" $beta0] \
	KEY_RATED [format "rated current %.3g mA" [expr {$irated * 1e3}]]]]
    Draw ${stem}_beta.gp $script ${stem}_beta.png
}

# zibel::plot::HbtCap --
#	The capacitance picture: C_BE against V_BE and C_BC against V_BC,
#	the AC points and the fitted law C0 / (1 - V/Vj)^m over them.
# Arguments, result: as HbtGummel.
proc zibel::plot::HbtCap {stem head fig data} {
    dict with fig {}
    set values [dict create PNG ${stem}_cap.png TITLE "$head: junction capacitances (AC)"]
    foreach p {cbe cbc} P {BE BC} c0 [list $Cje0 $Cjc0] vj [list $Vje $Vjc] \
	m [list $Mje $Mjc] worst [list $cjeworst $cjcworst] {
	# The frequency of the AC runs, from zibel::hbt's sweeps.
	dict set values ${P}_FREQ [format %g [expr {[dict get [zibel::hbt sweeps] $p freq] / 1e6}]]
	set vs [Column [dict get $data $p rows] 0]
	set vlo [tcl::mathfunc::min {*}$vs]
	set vhi [tcl::mathfunc::max {*}$vs]
	set pad [expr {0.05 * ($vhi - $vlo)}]
	dict set values ${P}_DAT [dict get $data $p file]
	dict set values ${P}_C0 $c0
	dict set values ${P}_VJ $vj
	dict set values ${P}_M $m
	dict set values ${P}_LO $vlo
	dict set values ${P}_HI $vhi
	dict set values ${P}_XMIN [expr {$vlo - $pad}]
	dict set values ${P}_XMAX [expr {$vhi + $pad}]
	dict set values ${P}_KEY [format "C0/(1 - V/Vj)^m: C0 = %.4g fF, Vj = %.3f V, m = %.4f\
	    (worst %.2g %%)" [expr {$c0 * 1e15}] $vj $m [expr {$worst * 100}]]
    }
    Draw ${stem}_cap.gp [zibel::deck render hbt_cap.gp.tmpl $values] ${stem}_cap.png
}

# zibel::plot::HbtFt --
#	The fT picture: fT against Ic with the fit's curve, and 1/(2 pi fT)
#	against 1/Ic with the line a + b/Ic through the points below the
#	current of the greatest fT.
# Arguments, result: as HbtGummel.
proc zibel::plot::HbtFt {stem head fig data} {
    dict with fig {}
    set rows [dict get $data ft rows]
    set ics [Column $rows 0]
    set fts [Column $rows 1]
    # The points that the fit used, as it reports them: the first
    # "points" currents, those below the one of the greatest fT.
    set used [lrange $rows 0 [expr {int($points) - 1}]]
    set peak [list $IcfTmax $fTmax]
    set uics [Column $used 0]
    set icmin [tcl::mathfunc::min {*}$ics]
    set icmax [tcl::mathfunc::max {*}$ics $irated]
    set script [zibel::deck render hbt_ft.gp.tmpl [dict create \
	PNG ${stem}_ft.png \
	TITLE "$head: transit frequency at Vce = [dict get [zibel::hbt sweeps] ft vce] V" \
	FT [dict get $data ft file] ICPEAK [lindex $peak 0] FTPEAK [lindex $peak 1] \
	A $a B $b TAUF $tauf IRATED $irated \
	ULO [tcl::mathfunc::min {*}$uics] UHI [tcl::mathfunc::max {*}$uics] \
	IULO [expr {1.0 / [tcl::mathfunc::max {*}$uics]}] \
	IUHI [expr {1.0 / [tcl::mathfunc::min {*}$uics]}] \
	XMIN [Decade $icmin down] XMAX [Decade $icmax up] \
	YMAX [expr {1.15 * [tcl::mathfunc::max {*}$fts] / 1e9}] \
	IXMIN [Decade [expr {1.0 / $icmax}] down] IXMAX [Decade [expr {1.0 / $icmin}] up] \
	KEY_USED "points fitted ([llength $used]: below the current of the greatest fT)" \
	KEY_FIT [format "fit 1/(2 pi fT) = a + b/Ic: a = %.4g ps, b = %.4g ps mA" \
		     [expr {$a * 1e12}] [expr {$b * 1e15}]] \
	KEY_CURVE [format "fT = 1/(2 pi (a + b/Ic)) of the fit"] \
	KEY_PEAK [format "greatest fT %.4g GHz at %.3g mA" [expr {[lindex $peak 1] / 1e9}] \
		      [expr {[lindex $peak 0] * 1e3}]] \
	KEY_RATED [format "rated current %.3g mA" [expr {$irated * 1e3}]] \
	KEY_A [format "a = tauf + C_BC (Re + Rc) = %.4g ps" [expr {$a * 1e12}]] \
	KEY_TAUF [format "tauf = %.4g ps (C_BC = %.3g fF, Re + Rc = %.3g ohm)" \
		      [expr {$tauf * 1e12}] [expr {$cbcft * 1e15}] [expr {$Re + $Rc}]]]]
    Draw ${stem}_ft.gp $script ${stem}_ft.png
}

# zibel::plot::Tool --
#	Checks that gnuplot is on PATH.
# Errors: ZIBEL TOOL gnuplot when it is not.
proc zibel::plot::Tool {} {
    if {[auto_execok gnuplot] eq {}} {
	return -code error -errorcode {ZIBEL TOOL gnuplot} "gnuplot is not on PATH"
    }
}

# zibel::plot::draw --
#	Draws a picture of another package's making (the BiCMOS buffers'):
#	checks that gnuplot is there, then Draw.
# Arguments, result and errors: as Draw's, and ZIBEL TOOL gnuplot.
proc zibel::plot::draw {gp script png} {
    Tool
    Draw $gp $script $png
}

# zibel::plot::Draw --
#	Writes a gnuplot script and runs it.
# Arguments: gp, the script's file; script, its text; png, the picture
#	it writes (removed first, so that an old one is not taken for it).
# Result: png.
# Errors: ZIBEL PLOT naming the script when gnuplot fails, or writes no
#	picture or an empty one.
proc zibel::plot::Draw {gp script png} {
    zibel::file write $gp $script
    file delete -force $png
    if {[catch {exec gnuplot $gp 2>@1} err] || ![file exists $png]} {
	return -code error -errorcode [list ZIBEL PLOT $gp] \
	    "gnuplot script $gp drew no picture: $err"
    }
    if {[file size $png] == 0} {
	return -code error -errorcode [list ZIBEL PLOT $gp] \
	    "gnuplot script $gp drew an empty picture $png"
    }
    return $png
}

package provide zibel::plot 0.1
