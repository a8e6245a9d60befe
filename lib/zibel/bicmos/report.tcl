# report.tcl --
#
#	The report of a run of zibel::bicmos (report.md) and its pictures.
#	The prose is templates/report/bicmos.md.tmpl, with the paragraphs
#	that depend on the figures in templates/report/bicmos_*.md.tmpl,
#	rendered by zibel::deck; the procs here work out its tables and
#	numbers from the figures dict.  The pictures are drawn by
#	zibel::plot from templates/bicmos_drive.gp.tmpl.  (Part of package
#	zibel::bicmos.)
#
#	Data representation: the values of a template are a dict NAME ->
#	text; a table is its rows' text, one row a line, with no newline
#	after the last.

package require zibel::deck
package require zibel::file
package require zibel::plot

namespace eval zibel::bicmos {
    # The project's folder, for the report's file names.
    variable root [file normalize [file join [file dirname [info script]] .. .. ..]]
    # The pictures: name, x column, rise and fall columns, axis labels.
    variable pictures {
	delay_load      {x 1 rise 3 fall 4 xlabel "load (pF)" ylabel "delay (ns)"
			 what "delay against load"}
	transition_load {x 1 rise 5 fall 6 xlabel "load (pF)" ylabel "output transition (ns)"
			 what "output transition against load"}
	delay_h         {x 2 rise 3 fall 4 xlabel "electrical effort h = load / input pin capacitance"
			 ylabel "delay (ns)" what "delay against electrical effort"}
    }
}

# zibel::bicmos::Pictures --
#	The data file of the pictures and the pictures drawn from it.
# Arguments: fig, the figures dict (with drive); dir, the run's bicmos
#	folder.
# Result: list of PNG files (DIR/plots/NAME.png).
# Side effects: DIR/plots/drive.dat, NAME.gp and NAME.png.
# Errors: ZIBEL TOOL, ZIBEL PLOT from zibel::plot draw.
proc zibel::bicmos::Pictures {fig dir} {
    variable pictures
    set corner [dict get $fig corner name]
    set slew [dict get $fig input_transition_ns]
    set plots [file join $dir plots]
    file mkdir $plots
    set data [file join $plots drive.dat]
    set text "# load_pF h d_rise_ns d_fall_ns s_rise_ns s_fall_ns (one block per cell;\
	zibel::bicmos run at $corner)\n"
    foreach cell [concat [cells] [drivers]] {
	append text "\"$cell\"\n"
	set d [dict get $fig drive $cell]
	foreach cl [dict get $fig loads_pF] h [dict get $d h] r [dict get $d rise_ns] \
	    f [dict get $d fall_ns] sr [dict get $d srise_ns] sf [dict get $d sfall_ns] {
	    append text "$cl [format %.6g $h] [format %.6g $r] [format %.6g $f]\
		[format %.6g $sr] [format %.6g $sf]\n"
	}
	append text "\n\n"
    }
    zibel::file write $data $text
    set pngs {}
    dict for {pic p} $pictures {
	set png [file join $plots $pic.png]
	set script [zibel::deck render bicmos_drive.gp.tmpl [dict create \
	    TITLE "[dict get $p what] at $corner: the BiCMOS buffers and the kit's drivers\
	    (input transition $slew ns)" \
	    DATA $data XCOL [dict get $p x] RISECOL [dict get $p rise] \
	    FALLCOL [dict get $p fall] XLABEL [dict get $p xlabel] \
	    YLABEL [dict get $p ylabel] NCELL [llength [concat [cells] [drivers]]] \
	    NBUF [llength [cells]] PNG $png]]
	lappend pngs [zibel::plot draw [file join $plots $pic.gp] $script $png]
    }
    return $pngs
}

# zibel::bicmos::Report --
#	The report of a run.
# Arguments: fig, the figures dict of run.
# Result: markdown text.
proc zibel::bicmos::Report {fig} {
    set v [dict merge [HeadValues $fig] [VdValues $fig] [StaticValues $fig] \
	[SizingValues $fig] [DriverValues $fig] [ChargeValues $fig]]
    dict set v PICTURES [join [lmap png [dict get $fig pictures] {
	string cat "- plots/" [file tail $png]
    }] \n]
    zibel::deck render report/bicmos.md.tmpl $v
}

# zibel::bicmos::Piece --
#	A paragraph of the report that depends on the figures: a template
#	under templates/report/ rendered, its trailing newlines dropped.
# Arguments: name, the template's name (e.g. bicmos_close); values.
# Result: the text.
proc zibel::bicmos::Piece {name values} {
    string trimright [zibel::deck render report/$name.md.tmpl $values] \n
}

# zibel::bicmos::HeadValues --
#	The values of the report's title and stimulus paragraph.
# Arguments: fig.
# Result: dict CORNER MOS HBT VDD TEMP COMMAND CELLS DRIVERS SLEW LO_PCT
#	HI_PCT RAMP_PS IN_PCT OUT_PCT.
proc zibel::bicmos::HeadValues {fig} {
    set c [dict get $fig corner]
    set th [dict get $fig thresholds]
    set v [dict create CORNER [dict get $c name] MOS [dict get $c mos] HBT [dict get $c hbt] \
	VDD [dict get $c vdd] TEMP [dict get $c temp] COMMAND [dict get $fig command]]
    dict set v CELLS [join [lmap x [cells] {
	string cat `$x` " (" [Relative [dict get $fig cells $x netlist]] ")"
    }] {, }]
    dict set v DRIVERS [join [lmap x [drivers] {string cat `$x`}] {, }]
    dict set v SLEW [dict get $fig input_transition_ns]
    foreach k {lo hi in out} {
	dict set v [string toupper $k]_PCT [expr {round(100 * [dict get $th $k])}]
    }
    dict set v RAMP_PS [format %.4g [expr {1e3 * [dict get $fig ramp_ns]}]]
    return $v
}

# zibel::bicmos::VdValues --
#	The values of the section on V_D and f0.
# Arguments: fig.
# Result: dict VD_ROWS VBE0_MAX F0_DEV.
proc zibel::bicmos::VdValues {fig} {
    set rows {}
    set vmax 0.0
    set fdev 0.0
    foreach b [cells] {
	set v [dict get $fig vd $b]
	lappend rows [format "| %s | %g pF | %.3f | %.1f | %.4f | %.3g | %.8f | %s |" $b \
	    [dict get $v load_pF] [expr {1e3 * [dict get $v icpk_A]}] \
	    [expr {1e3 * [dict get $v t10_ns]}] [dict get $v vd_V] [dict get $v vbe0_V] \
	    [dict get $v f0] [dict get $v deck]]
	set vmax [expr {max($vmax, abs([dict get $v vbe0_V]))}]
	set fdev [expr {max($fdev, abs(1.0 - [dict get $v f0]))}]
    }
    dict create VD_ROWS [join $rows \n] VBE0_MAX [format %.3g $vmax] F0_DEV [format %.3g $fdev]
}

# zibel::bicmos::StaticValues --
#	The values of the section on the static levels.
# Arguments: fig.
# Result: dict IDLE_MAX STATIC_ROWS DEVICE_TABLE RAIL_WORST.
proc zibel::bicmos::StaticValues {fig} {
    set vdd [dict get $fig corner vdd]
    set imax 0.0
    set worst 0.0
    set rows {}
    foreach b [cells] {
	foreach state {hi lo} {
	    set s [dict get $fig static $b $state]
	    dict for {q i} [dict get $s bjt] {
		set imax [expr {max($imax, abs([dict get $i ic_A]), abs([dict get $i ib_A]))}]
	    }
	    lappend rows [format "| %s | %s | %.6g | %.4g | %.4g | %.4g | %.4g | %.4g |" $b \
		[expr {$state eq "hi" ? "high" : "low"}] [dict get $s vout_V] [dict get $s vb1_V] \
		[dict get $s vb2_V] [dict get $s vbe1_V] [dict get $s vbe2_V] [dict get $s idd_A]]
	}
	set worst [expr {max($worst, abs([dict get $fig static $b hi vout_V]),
			     abs($vdd - [dict get $fig static $b lo vout_V]))}]
    }
    dict create IDLE_MAX [format %.3g $imax] STATIC_ROWS [join $rows \n] \
	DEVICE_TABLE [DeviceTable $fig] RAIL_WORST [format %.3g $worst]
}

# zibel::bicmos::DeviceTable --
#	The table of each device's current at rest, its columns the
#	devices of the first buffer.
# Arguments: fig.
# Result: the table.
proc zibel::bicmos::DeviceTable {fig} {
    set s0 [dict get $fig static [lindex [cells] 0] hi]
    set mosNames [dict keys [dict get $s0 mos]]
    set bjtNames [dict keys [dict get $s0 bjt]]
    set head "| buffer | input |"
    foreach m $mosNames {
	append head " $m ids A |"
    }
    foreach q $bjtNames {
	append head " $q ic A | $q ib A |"
    }
    set lines [list $head \
	"|---|---|[string repeat ---| [expr {[llength $mosNames] + 2 * [llength $bjtNames]}]]"]
    foreach b [cells] {
	foreach state {hi lo} {
	    set s [dict get $fig static $b $state]
	    set t "| $b | [expr {$state eq "hi" ? "high" : "low"}] |"
	    foreach m $mosNames {
		append t " [format %.3g [dict get $s mos $m]] |"
	    }
	    foreach q $bjtNames {
		append t " [format %.3g [dict get $s bjt $q ic_A]] | [format %.3g [dict get $s bjt $q ib_A]] |"
	    }
	    lappend lines $t
	}
    }
    join $lines \n
}

# zibel::bicmos::SizingValues --
#	The values of the section on the sizing sweep and x1 beside x4.
# Arguments: fig.
# Result: dict X1 X4 GATE_UM PMOS_UM NMOS_UM MN1_UM FINGER_UM X1_LOAD
#	X1_PF CHOSEN_SHARE CHOSEN_MN2 CHOSEN_NX RATED_MA SIZING_ROWS
#	SIZING_VERDICT REF_ROWS X1_SHORT X4_SHORT RATIO_RISE RATIO_FALL.
proc zibel::bicmos::SizingValues {fig} {
    variable sizing
    lassign [cells] x1 x4
    set ch [dict get $sizing chosen]
    set v [dict create X1 $x1 X4 $x4 \
	GATE_UM [format %.2f [expr {[dict get $sizing pmos] + [dict get $sizing nmos]}]] \
	PMOS_UM [dict get $sizing pmos] NMOS_UM [dict get $sizing nmos] \
	MN1_UM [format %.2f [dict get $sizing mn1]] FINGER_UM [dict get $sizing finger] \
	X1_LOAD [Load [reference $x1]] X1_PF [reference $x1] \
	CHOSEN_SHARE [dict get $ch share] CHOSEN_MN2 [format %.2f [dict get $ch mn2]] \
	CHOSEN_NX [dict get $ch nx] \
	RATED_MA [format %.3g [expr {1e3 * [dict get $fig cells $x1 rated_A]
				     / [dict get $fig cells $x1 nx]}]] \
	SIZING_ROWS [SizingRows [dict get $fig sizing]] \
	SIZING_VERDICT [Verdict [dict get $fig sizing] [dict get $fig corner name]]]
    set rows {}
    foreach b [cells] {
	set r [dict get $fig ref $b]
	lappend rows "| $b | [dict get $r load_pF] pF | [Ps [dict get $r rise_ns]] |\
	    [Ps [dict get $r fall_ns]] | [Ps [dict get $r srise_ns]] | [Ps [dict get $r sfall_ns]] |"
    }
    dict set v REF_ROWS [join $rows \n]
    dict set v X1_SHORT [Short $x1]
    dict set v X4_SHORT [Short $x4]
    dict set v RATIO_RISE [format %.3f [dict get $fig scale ratio_rise]]
    dict set v RATIO_FALL [format %.3f [dict get $fig scale ratio_fall]]
    return $v
}

# zibel::bicmos::SizingRows --
#	The rows of the sizing sweep's table, the chosen and the fastest
#	marked.
# Arguments: sz, the sizing dict of the figures.
# Result: the rows.
proc zibel::bicmos::SizingRows {sz} {
    set lines {}
    set k 0
    foreach r [dict get $sz rows] {
	set mark {}
	if {$k == [dict get $sz chosen]} {
	    lappend mark **file**
	}
	if {$k == [dict get $sz best]} {
	    lappend mark **least**
	}
	set pks [format %.2f [expr {1e3 * [dict get $r ic1pk_A]}]]
	if {[dict get $r ic1pk_A] > [dict get $r rated_A]} {
	    append pks " (above rated [format %.0f [expr {1e3 * [dict get $r rated_A]}]])"
	}
	lappend lines [format "| %g | %.4g | %.4g | %.2f | %.2f | %d | %.2f | %.2f | %.2f | %s | %s |" \
	    [dict get $r share] [dict get $r mp1_um] [dict get $r mp2_um] [dict get $r mn2_um] \
	    [dict get $r mn4_um] [dict get $r nx] [expr {1e3 * [dict get $r rise_ns]}] \
	    [expr {1e3 * [dict get $r fall_ns]}] [expr {1e3 * [dict get $r mean_ns]}] $pks \
	    [join $mark " "]]
	incr k
    }
    join $lines \n
}

# zibel::bicmos::Verdict --
#	The paragraph on the row the cell file chose: the fastest of the
#	sweep (with the runner-up, the next least mean), or not.
# Arguments: sz, the sizing dict; corner, the corner's name.
# Result: the paragraph (templates/report/bicmos_fastest.md.tmpl or
#	bicmos_slower.md.tmpl).
proc zibel::bicmos::Verdict {sz corner} {
    set rows [dict get $sz rows]
    set rc [lindex $rows [dict get $sz chosen]]
    set rb [lindex $rows [dict get $sz best]]
    if {[dict get $sz coincide]} {
	set order [lsort -real -indices [lmap r $rows {dict get $r mean_ns}]]
	set r2 [lindex $rows [lindex $order 1]]
	set close [expr {[dict get $r2 mean_ns] < 1.002 * [dict get $rb mean_ns]
			 ? [Piece bicmos_close {}] : ""}]
	return [Piece bicmos_fastest [dict create \
	    MEAN_PS [format %.2f [expr {1e3 * [dict get $rc mean_ns]}]] \
	    NEXT_SHARE [format %g [dict get $r2 share]] \
	    NEXT_MN2 [format %.2f [dict get $r2 mn2_um]] NEXT_NX [format %d [dict get $r2 nx]] \
	    NEXT_PS [format %.2f [expr {1e3 * [dict get $r2 mean_ns]}]] \
	    NEXT_PCT [format %+.2f [expr {100.0 * ([dict get $r2 mean_ns] / [dict get $rb mean_ns] - 1.0)}]] \
	    CLOSE $close]]
    }
    Piece bicmos_slower [dict create \
	MEAN_PS [format %.2f [expr {1e3 * [dict get $rc mean_ns]}]] \
	BEST_SHARE [dict get $rb share] BEST_MN2 [format %.2f [dict get $rb mn2_um]] \
	BEST_NX [dict get $rb nx] BEST_PS [format %.2f [expr {1e3 * [dict get $rb mean_ns]}]] \
	GAIN_PCT [format %.2f [expr {100.0 * (1.0 - [dict get $rb mean_ns] / [dict get $rc mean_ns])}]] \
	BEST_RISE_PS [Ps [dict get $rb rise_ns]] BEST_FALL_PS [Ps [dict get $rb fall_ns]] \
	CHOSEN_RISE_PS [Ps [dict get $rc rise_ns]] CHOSEN_FALL_PS [Ps [dict get $rc fall_ns]] \
	AT_CORNER [expr {$corner eq "typ" ? "this run, at typ, does not bear that out"
			 : "at $corner it does not"}]]
}

# zibel::bicmos::DriverValues --
#	The values of the section on the buffers beside the kit's drivers.
# Arguments: fig.
# Result: dict CIN_ROWS DELAY_TABLE TRANSITION_TABLE EFFORT_TABLE
#	CROSS_LOAD CROSS_H LOSE.
proc zibel::bicmos::DriverValues {fig} {
    set all [concat [cells] [drivers]]
    set rows {}
    foreach x $all {
	set cc [dict get $fig cells $x cin_pF]
	lappend rows [format "| %s | %s = %s | %.3f | %.3f | %.3f |" $x [dict get $fig cells $x out] \
	    [dict get $fig cells $x function] [expr {1e3 * [dict get $cc rise]}] \
	    [expr {1e3 * [dict get $cc fall]}] [expr {1e3 * [dict get $cc max]}]]
    }
    dict create CIN_ROWS [join $rows \n] \
	DELAY_TABLE [LoadTable $fig {rise_ns fall_ns}] \
	TRANSITION_TABLE [LoadTable $fig {srise_ns sfall_ns}] \
	EFFORT_TABLE [LoadTable $fig h] \
	CROSS_LOAD [Crossovers $fig load] CROSS_H [Crossovers $fig h] LOSE [Lose $fig]
}

# zibel::bicmos::LoadTable --
#	A table of every cell's figures against load: delays or output
#	transitions (ps, a column each for the rising and the falling
#	output) or the electrical effort h.
# Arguments: fig; keys, {rise_ns fall_ns}, {srise_ns sfall_ns} or h.
# Result: the table.
proc zibel::bicmos::LoadTable {fig keys} {
    set all [concat [cells] [drivers]]
    set head "| load |"
    foreach x $all {
	if {$keys eq "h"} {
	    append head " [Short $x] |"
	} else {
	    append head " [Short $x] rise | [Short $x] fall |"
	}
    }
    set lines [list $head "|---|[string repeat ---| [expr {[llength $keys] * [llength $all]}]]"]
    set i 0
    foreach cl [dict get $fig loads_pF] {
	set t "| [Load $cl] |"
	foreach x $all {
	    foreach k $keys {
		set y [lindex [dict get $fig drive $x $k] $i]
		append t " [expr {$k eq "h" ? [format %.3g $y] : [Ps $y]}] |"
	    }
	}
	lappend lines $t
	incr i
    }
    join $lines \n
}

# zibel::bicmos::Crossovers --
#	One sentence a buffer, rival and output edge on where the buffer
#	beats the rival, on load or on electrical effort.
# Arguments: fig; axis, load or h.
# Result: the sentences, each a list item.
proc zibel::bicmos::Crossovers {fig axis} {
    variable rivals
    set loads [dict get $fig loads_pF]
    set lines {}
    foreach b [cells] {
	foreach r $rivals {
	    foreach edge {rise fall} {
		set v [dict get $fig versus $b $r $axis $edge]
		if {$axis eq "load"} {
		    lappend lines "- [Say $b $r $edge $v load [lindex $loads 0] [lindex $loads end]]"
		} elseif {![llength [dict get $v range]]} {
		    lappend lines "- $b and $r have no common range of h."
		} else {
		    lassign [dict get $v range] hlo hhi
		    lappend lines "- [Say $b $r $edge $v h $hlo $hhi]"
		}
	    }
	}
    }
    join $lines \n
}

# zibel::bicmos::ChargeValues --
#	The values of the section on the share of the load charge.
# Arguments: fig.
# Result: dict CHARGE_ROWS CHARGE_TABLES Q2_IC_MAX Q2_VBE_MAX
#	Q2_SHARES Q2_NOTE.
proc zibel::bicmos::ChargeValues {fig} {
    set rows {}
    set tables {}
    set q2max 0.0
    set v2max 0.0
    set s2 {}
    set each {}
    foreach b [cells] {
	foreach edge {up down} {
	    set e [dict get $fig charge $b ref $edge]
	    lappend rows [format "| %s | %g pF | %s | %s | %s | %s | %.1f | %.3g | %.3f |" $b \
		[reference $b] [expr {$edge eq "up" ? "pull-up" : "pull-down"}] \
		[Share [dict get $e share_q1]] [Share [dict get $e share_q2]] \
		[Share [expr {1.0 - [dict get $e share_q1] - [dict get $e share_q2]}]] \
		[expr {1e3 * [dict get $e t50_ns]}] [dict get $e ic2pk_A] [dict get $e vbe2pk_V]]
	    foreach x [dict get $fig charge $b $edge ic2pk_A] {
		set q2max [expr {max($q2max, $x)}]
	    }
	    foreach x [dict get $fig charge $b $edge vbe2pk_V] {
		set v2max [expr {max($v2max, $x)}]
	    }
	}
	lappend tables [ChargeTable $fig $b]
	set x [dict get $fig charge $b ref down share_q2]
	set s2 [expr {$s2 eq {} ? $x : max($s2, $x)}]
	lappend each "[Share $x] ([Short $b])"
    }
    dict create CHARGE_ROWS [join $rows \n] CHARGE_TABLES [join $tables \n\n] \
	Q2_IC_MAX [format %.3g $q2max] Q2_VBE_MAX [format %.3f $v2max] \
	Q2_SHARES [join $each { and }] \
	Q2_NOTE [expr {$s2 < 0.05 ? [Piece bicmos_follower [dict create \
	    VDD [dict get $fig corner vdd]]] : ""}]
}

# zibel::bicmos::ChargeTable --
#	A buffer's charge shares and peak currents against load.
# Arguments: fig; b, the buffer.
# Result: the table with its heading.
proc zibel::bicmos::ChargeTable {fig b} {
    set ch [dict get $fig charge $b]
    set rated [dict get $fig cells $b rated_A]
    set lines [list "### $b against load" "" \
	"| load | pull-up Q1 | pull-up Q2 | pull-down Q1 | pull-down Q2 | Q1 peak Ic mA (pull-up) | Q2 peak Ic A up / down | Q2 peak Vbe V up / down |" \
	"|---|---|---|---|---|---|---|---|"]
    set i 0
    foreach cl [dict get $fig loads_pF] {
	set pk [lindex [dict get $ch ic1pk_A] $i]
	set pks [format %.3g [expr {1e3 * $pk}]]
	if {$pk > $rated} {
	    append pks " (above the rated [format %.0f [expr {1e3 * $rated}]] mA: extrapolated)"
	}
	lappend lines [format "| %s | %s | %s | %s | %s | %s | %.3g / %.3g | %.3f / %.3f |" \
	    [Load $cl] [Share [lindex [dict get $ch up share_q1] $i]] \
	    [Share [lindex [dict get $ch up share_q2] $i]] \
	    [Share [lindex [dict get $ch down share_q1] $i]] \
	    [Share [lindex [dict get $ch down share_q2] $i]] $pks \
	    [lindex [dict get $ch up ic2pk_A] $i] [lindex [dict get $ch down ic2pk_A] $i] \
	    [lindex [dict get $ch up vbe2pk_V] $i] [lindex [dict get $ch down vbe2pk_V] $i]]
	incr i
    }
    join $lines \n
}

# zibel::bicmos::Lose --
#	Plain sentences on where the buffers lose.
# Arguments: fig.
# Result: markdown text, one list item a buffer and output edge (its
#	second line on equal electrical effort).
proc zibel::bicmos::Lose {fig} {
    variable rivals
    set loads [dict get $fig loads_pF]
    set lines {}
    foreach b [cells] {
	foreach edge {rise fall} {
	    set what [expr {$edge eq "rise" ? "rising" : "falling"}]
	    set lost {}
	    foreach r $rivals {
		set f [dict get $fig versus $b $r load $edge faster]
		if {![llength $f]} {
		    lappend lost "$r at every load from [Load [lindex $loads 0]] to [Load [lindex $loads end]]"
		    continue
		}
		# The loads where it is slower: the complement of f.
		set gaps [Gaps $f [lindex $loads 0] [lindex $loads end]]
		if {[llength $gaps]} {
		    lappend lost "$r [join [lmap g $gaps {string cat "from " [Load [lindex $g 0]] " to " [Load [lindex $g 1]]}] { and }]"
		}
	    }
	    if {[llength $lost]} {
		lappend lines "- $b, $what output: slower than [join $lost {; slower than }]."
	    } else {
		lappend lines "- $b, $what output: slower than neither [join $rivals { nor }] anywhere in the sweep."
	    }
	    set lost {}
	    foreach r $rivals {
		set v [dict get $fig versus $b $r h $edge]
		if {![llength [dict get $v range]]} {
		    continue
		}
		lassign [dict get $v range] hlo hhi
		set gaps [Gaps [dict get $v faster] $hlo $hhi]
		if {[llength $gaps]} {
		    lappend lost "$r [join [lmap g $gaps {string cat "from " [Effort [lindex $g 0]] " to " [Effort [lindex $g 1]]}] { and }]"
		}
	    }
	    if {[llength $lost]} {
		lappend lines "  At equal electrical effort: slower than [join $lost {; slower than }]."
	    } else {
		lappend lines "  At equal electrical effort: slower than neither anywhere both cover."
	    }
	}
    }
    join $lines \n
}

# zibel::bicmos::Say --
#	One sentence on where a buffer beats another cell on one edge.
# Arguments: buf, other, edge (rise or fall), v (a dict crossings
#	faster); axis, "load" or "h"; lo, hi, the axis's range.
# Result: the sentence.
proc zibel::bicmos::Say {buf other edge v axis lo hi} {
    set show [expr {$axis eq "load" ? "zibel::bicmos::Load" : "zibel::bicmos::Effort"}]
    set range "[$show $lo] to [$show $hi]"
    set what [expr {$edge eq "rise" ? "rising" : "falling"}]
    set f [dict get $v faster]
    if {![llength $f]} {
	return "$buf never beats $other on the $what output in $range: it is slower\
	    at every point."
    }
    if {[llength $f] == 1 && [lindex $f 0 0] == $lo && [lindex $f 0 1] == $hi
	&& ![llength [dict get $v crossings]]} {
	return "$buf beats $other on the $what output at every point from $range."
    }
    set parts [lmap i $f {
	lassign $i a b
	expr {$a == $lo ? "up to [$show $b]" : $b == $hi ? "from [$show $a] up" :
	      "from [$show $a] to [$show $b]"}
    }]
    set cs [lmap c [dict get $v crossings] {
	format "%s (%s)" [$show [dict get $c at]] \
	    [expr {[dict get $c sense] eq "gain" ? "starts to beat it" : "stops beating it"}]
    }]
    return "$buf beats $other on the $what output [join $parts { and }] (range\
	$range; crossing[expr {[llength $cs] > 1 ? "s" : ""}] at [join $cs {, }])."
}

# zibel::bicmos::Gaps --
#	The complement of intervals within a range.
# Arguments: f, list of {from to} (rising, inside the range); lo, hi.
# Result: list of {from to} where f does not reach.
proc zibel::bicmos::Gaps {f lo hi} {
    set gaps {}
    set from $lo
    foreach i $f {
	lassign $i a z
	if {$a > $from} {
	    lappend gaps [list $from $a]
	}
	set from $z
    }
    if {$from < $hi} {
	lappend gaps [list $from $hi]
    }
    return $gaps
}

# zibel::bicmos::Ps --
#	A time in ns written in ps.
# Arguments: ns.
# Result: the text.
proc zibel::bicmos::Ps {ns} {
    format %.1f [expr {$ns * 1e3}]
}

# zibel::bicmos::Load --
#	A load in pF written in fF (three significant digits; 1 pF and
#	above in pF).
# Arguments: pf.
# Result: the text, with its unit.
proc zibel::bicmos::Load {pf} {
    if {$pf >= 1.0} {
	return [format "%.3g pF" $pf]
    }
    format "%.3g fF" [expr {$pf * 1e3}]
}

# zibel::bicmos::Effort --
#	An electrical effort, written for the report.
# Arguments: h.
# Result: the text.
proc zibel::bicmos::Effort {h} {
    format "h = %.3g" $h
}

# zibel::bicmos::Share --
#	A share written in per cent.
# Arguments: x, a fraction.
# Result: the text.
proc zibel::bicmos::Share {x} {
    format "%.1f %%" [expr {100.0 * $x}]
}

# zibel::bicmos::Short --
#	A cell's name without the library's prefix.
# Arguments: cell.
# Result: the short name (bicmos_x1 for zibel_bicmos_x1).
proc zibel::bicmos::Short {cell} {
    regsub {^(sg13g2_|zibel_bicmos_)} $cell {} s
    expr {[string match zibel_bicmos_* $cell] ? "bicmos_$s" : $s}
}

# zibel::bicmos::Relative --
#	A file's name relative to the project's folder when it lies in it.
# Arguments: file.
# Result: the name.
proc zibel::bicmos::Relative {file} {
    variable root
    set f [file normalize $file]
    if {[string first $root/ $f] == 0} {
	return [string range $f [string length $root/] end]
    }
    return $f
}
