# report.tcl --
#
#	The predictor's files (part of package zibel::predict), each
#	written whole or not at all (zibel::file write), and their readers:
#	    cases.tsv     one line per case (columns: [Columns])
#	    figures.dict  the medians and worsts, one top-level key a line
#	    report.md     templates/report/predict.md.tmpl
#	    plots/        histograms of the relative error, overall and per
#	                  phase (templates/predict_hist.gp.tmpl)
#	A relative error is (predicted - ngspice) / ngspice, a fraction.

package require zibel::file
package require zibel::deck
package require zibel::plot
package require zibel::run

namespace eval zibel::predict {
    # The columns of cases.tsv.
    variable columns {case buffer size corner vdd_V load_pF slew_ns
	T1_ns T2_ns T3_ns total_ns full_T1_ns full_T2_ns full_T3_ns full_total_ns
	sim_total_ns sim_T1_ns sim_T2_ns sim_T3_ns q2_pred q2_full q2_sim
	high_pred high_full vd_V f0 deck}
    # The keys every figures file holds.
    variable figureKeys {command set corner cases paper full q2 high unreached files}
    # The histograms' bins (%).
    variable bins {lo -100 hi 300 width 10}
}

# zibel::predict::Errors --
#	The relative errors of the rows, per predictor and phase.
# Arguments: rows (of Row).
# Result: dict paper|full -> total|T1|T2|T3 -> list of {error case}.
proc zibel::predict::Errors {rows} {
    set out {}
    foreach p {paper full} {
	foreach ph {total T1 T2 T3} {
	    dict set out $p $ph {}
	}
    }
    foreach r $rows {
	set sim [dict get $r sim]
	foreach p {paper full} {
	    set pr [expr {$p eq "paper" ? [dict get $r pred] : [dict get $r pred variant]}]
	    foreach ph {total T1 T2 T3} {
		set s [dict get $sim $ph]
		set x [dict get $pr $ph]
		if {$s eq "-" || $x eq "-" || $s <= 0 || $x <= 0} {
		    continue
		}
		# A phase of another meaning: the predictor's output crossed
		# its threshold before Q1 turned on.
		if {$ph ne "total" && ![dict get $pr q1]} {
		    continue
		}
		set cur [dict get $out $p $ph]
		lappend cur [list [expr {$x / $s - 1.0}] [file rootname [dict get $r deck]]]
		dict set out $p $ph $cur
	    }
	}
    }
    return $out
}

# zibel::predict::Summary --
#	The medians and worsts of the errors.
# Arguments: errs (of Errors).
# Result: dict paper|full -> phase -> dict n median worst case.
proc zibel::predict::Summary {errs} {
    set out {}
    dict for {p d} $errs {
	dict for {ph list} $d {
	    set s [stats [lmap e $list {lindex $e 0}]]
	    set c [expr {[dict get $s n] ? [lindex $list [dict get $s at] 1] : {}}]
	    dict set out $p $ph [dict create n [dict get $s n] \
		median [Fmt [dict get $s median]] worst [Fmt [dict get $s worst]] case $c]
	}
    }
    return $out
}

# zibel::predict::Fmt --
#	A number to four figures; empty stays empty.
proc zibel::predict::Fmt {x} {
    expr {$x eq {} ? {} : [format %.4g $x]}
}

# zibel::predict::Write --
#	Writes the predictor's files.
# Arguments: corner, the job's corner dict; set; dir (DIR/predictor);
#	rows (of Row); variants (dict key -> corner variant inputs).
# Result: the figures dict.
proc zibel::predict::Write {corner set dir rows variants} {
    variable columns
    set tsv [file join $dir cases.tsv]
    set text [join $columns \t]\n
    foreach r $rows {
	append text [join [Line $r] \t]\n
    }
    zibel::file write $tsv $text
    set errs [Errors $rows]
    set sum [Summary $errs]
    set fig [dict create command [expr {$set eq "all" ? "bin/zibel predict -set all"
	: "bin/zibel predict -set sample"}] set $set corner [dict get $corner name] \
	cases [llength $rows] paper [dict get $sum paper] full [dict get $sum full]]
    set q {}
    foreach k {sim pred full} {
	dict set q $k 0
    }
    set high [dict create paper 0 full 0]
    set unreached [dict create paper 0 full 0]
    foreach r $rows {
	dict incr unreached paper [expr {![dict get $r pred reach]}]
	dict incr unreached full [expr {![dict get $r pred variant reach]}]
	dict incr q sim [dict get $r sim q2]
	dict incr q pred [dict get $r pred q2]
	dict incr q full [dict get $r pred variant q2]
	dict incr high paper [dict get $r pred high]
	dict incr high full [dict get $r pred variant high]
    }
    dict set fig q2 $q
    dict set fig high $high
    dict set fig unreached $unreached
    set pics [Histograms $dir $errs "[dict get $corner name], set $set"]
    set report [file join $dir report.md]
    dict set fig files [dict create cases $tsv report $report figures \
	[file join $dir figures.dict] pictures $pics]
    zibel::file write $report [Report $fig $rows $variants $errs]
    zibel::file write [file join $dir figures.dict] \
	[join [lmap k [dict keys $fig] {list $k [dict get $fig $k]}] \n]\n
    return $fig
}

# zibel::predict::Line --
#	A row's fields in the order of the columns.
proc zibel::predict::Line {r} {
    set p [dict get $r pred]
    set f [dict get $p variant]
    set s [dict get $r sim]
    set n [list apply {{x} {expr {$x eq "-" ? "-" : [format %.6g $x]}}}]
    list [file rootname [dict get $r deck]] [dict get $r buffer] [dict get $r size] \
	[dict get $r corner] [dict get $r vdd] [dict get $r load] [dict get $r slew] \
	{*}[lmap k {T1 T2 T3 total} {{*}$n [dict get $p $k]}] \
	{*}[lmap k {T1 T2 T3 total} {{*}$n [dict get $f $k]}] \
	{*}[lmap k {total T1 T2 T3} {{*}$n [dict get $s $k]}] \
	[dict get $p q2] [dict get $f q2] [dict get $s q2] [dict get $p high] [dict get $f high] \
	[format %.6g [dict get $r vd]] [format %.6g [dict get $r f0]] [dict get $r deck]
}

# zibel::predict::Histograms --
#	The histograms: the total delay, and T1, T2, T3.
# Arguments: dir; errs (of Errors); what (for the titles).
# Result: list of PNG files.
proc zibel::predict::Histograms {dir errs what} {
    variable bins
    set plots [file join $dir plots]
    set pngs {}
    foreach {pic phases head} {
	errors_total {total} "pull-up delay"
	errors_phases {T1 T2 T3} "each phase"
    } {
	set data [file join $plots $pic.dat]
	set text "# bin_pct paper full\n"
	set titles {}
	set k 1
	foreach ph $phases {
	    set a [Bins [lmap e [dict get $errs paper $ph] {lindex $e 0}]]
	    set b [Bins [lmap e [dict get $errs full $ph] {lindex $e 0}]]
	    foreach x [dict keys $a] {
		append text "$x [dict get $a $x] [dict get $b $x]\n"
	    }
	    append text \n\n
	    append titles "titles\[$k\] = \"$ph (n = [llength [dict get $errs paper $ph]],\
		[llength [dict get $errs full $ph]] with MP2)\"\n"
	    incr k
	}
	zibel::file write $data $text
	set w [dict get $bins width]
	set png [file join $plots $pic.png]
	set script [zibel::deck render predict_hist.gp.tmpl [dict create \
	    TITLE "pull-up predictor against ngspice, $head ($what)" PNG $png DATA $data \
	    NPANEL [llength $phases] TITLES [string trimright $titles \n] \
	    WIDTH [expr {[llength $phases] * 560}] BIN $w HALF [expr {$w / 2.0}] \
	    QUARTER [expr {$w / 4.0}] LO [dict get $bins lo] HI [dict get $bins hi]]]
	lappend pngs [zibel::plot draw [file join $plots $pic.gp] $script $png]
    }
    return $pngs
}

# zibel::predict::Bins --
#	Counts of errors per bin, the end bins taking what lies beyond.
# Arguments: errs (fractions).
# Result: dict bin centre (%) -> count, from lo to hi.
proc zibel::predict::Bins {errs} {
    variable bins
    dict with bins {}
    set out {}
    for {set x $lo} {$x <= $hi} {incr x $width} {
	dict set out $x 0
    }
    foreach e $errs {
	set pct [expr {100.0 * $e}]
	set x [expr {$lo + $width * round(($pct - $lo) / double($width))}]
	set x [expr {int(min($hi, max($lo, $x)))}]
	dict incr out $x
    }
    return $out
}

# zibel::predict::readcases --
#	Reads a cases file.
# Arguments: file.
# Result: list of dicts column -> value.
# Errors: ZIBEL PREDICT FILE naming the file (and line) when it is
#	missing, its header is not the columns, a line has another number
#	of fields, or a figure is neither a number nor "-".
proc zibel::predict::readcases {file} {
    variable columns
    if {![file readable $file]} {
	return -code error -errorcode [list ZIBEL PREDICT FILE $file] \
	    "cases file $file does not exist or cannot be read"
    }
    set f [open $file r]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    if {[lindex $lines 0] ne [join $columns \t]} {
	return -code error -errorcode [list ZIBEL PREDICT FILE $file] \
	    "cases file $file, line 1: the header is not \"[join $columns { }]\" (tab-separated)"
    }
    set text {case buffer size corner deck}
    set out {}
    set ln 1
    foreach line [lrange $lines 1 end] {
	incr ln
	set vals [split $line \t]
	if {[llength $vals] != [llength $columns]} {
	    return -code error -errorcode [list ZIBEL PREDICT FILE $file] \
		"cases file $file, line $ln: [llength $vals] fields where [llength $columns] are due"
	}
	set row {}
	foreach k $columns v $vals {
	    if {$k ni $text && $v ne "-" && ![zibel::run number $v]} {
		return -code error -errorcode [list ZIBEL PREDICT FILE $file] \
		    "cases file $file, line $ln: $k is \"$v\", not a number"
	    }
	    dict set row $k $v
	}
	lappend out $row
    }
    return $out
}

# zibel::predict::readfigures --
#	Reads a figures file.
# Arguments: file.
# Result: the figures dict.
# Errors: ZIBEL PREDICT FILE naming the file when it is missing, is not
#	a dict, lacks a key, or a median or worst is not a number.
proc zibel::predict::readfigures {file} {
    variable figureKeys
    if {![file readable $file]} {
	return -code error -errorcode [list ZIBEL PREDICT FILE $file] \
	    "figures file $file does not exist or cannot be read"
    }
    set f [open $file r]
    set text [read $f]
    close $f
    if {[catch {dict size $text}]} {
	return -code error -errorcode [list ZIBEL PREDICT FILE $file] \
	    "figures file $file is not a dict (key value, one a line)"
    }
    foreach k $figureKeys {
	if {![dict exists $text $k]} {
	    return -code error -errorcode [list ZIBEL PREDICT FILE $file] \
		"figures file $file lacks the key \"$k\""
	}
    }
    foreach p {paper full} {
	foreach ph {total T1 T2 T3} {
	    foreach k {n median worst} {
		if {[catch {dict get $text $p $ph $k} v]
		    || ($v ne {} && ![zibel::run number $v])} {
		    return -code error -errorcode [list ZIBEL PREDICT FILE $file] \
			"figures file $file: $p $ph $k is \"$v\", not a number"
		}
	    }
	}
    }
    return $text
}

# zibel::predict::Report --
#	The report (templates/report/predict.md.tmpl).
# Arguments: fig (the figures so far, with files); rows; variants (dict
#	key -> corner variant inputs); errs (of Errors).
# Result: markdown text.
proc zibel::predict::Report {fig rows variants errs} {
    set uniq [list apply {{rows k} {lsort -unique [lmap r $rows {dict get $r $k}]}}]
    set v [dict create CORNER [dict get $fig corner] SET [dict get $fig set] \
	COMMAND [dict get $fig command] NCASES [llength $rows] \
	BUFFERS [join [{*}$uniq $rows buffer] {, }] CORNERS [join [{*}$uniq $rows corner] {, }] \
	LOADS [join [lsort -real [{*}$uniq $rows load]] {, }] \
	SLEWS [join [lsort -real -unique [{*}$uniq $rows slew]] {, }] \
	SIZES [join [{*}$uniq $rows size] {, }]]
    set first [lindex [dict values $variants] 0]
    dict set v VTH_PCT [format %g [expr {100.0 * [dict get $first inputs vth] / [dict get $first inputs vdd]}]]
    set lines {}
    set reach {}
    dict for {key x} $variants {
	set in [dict get $x inputs]
	set var [dict get $x variant]
	set vdd [dict get $in vdd]
	set isat [list apply {{c} {format %.4g [expr {1e3 * [lindex [dict get $c id] end]}]}}]
	lappend lines "| [dict get $var buffer] | [dict get $var label] | [dict get $x corner name]\
	    | $vdd | [dict get $in nx] | [format %.4g [dict get $in beta0]]\
	    | [format %.4g [expr {1e3 * [dict get $in ik]}]] | [format %.4g [expr {1e12 * [dict get $in tauf]}]]\
	    | [join [lmap k {cbe1 cbc1 cbe2 cbc2} {format %.4g [expr {1e15 * [dict get $in $k]}]}] { | }]\
	    | [{*}$isat [dict get $in mp1]] | [{*}$isat [dict get $in mp2]]\
	    | [format %.4g [dict get $in vd]] | [format %.6g [dict get $in f0]]\
	    | [dict get $in sources vd] | [format %.4g [dict get $in own vd]] |"
	lappend reach "| [dict get $var buffer] | [dict get $var label] | [dict get $x corner name]\
	    | [format %.3g [expr {$vdd - [dict get $in vd]}]] | [format %.3g [dict get $in vth]] |"
    }
    dict set v INPUT_ROWS [join $lines \n]
    dict set v REACH_ROWS [join $reach \n]
    set lines {}
    foreach p {paper full} name {paper {with MP2}} {
	foreach ph {total T1 T2 T3} {
	    set s [dict get $fig $p $ph]
	    if {![dict get $s n]} {
		lappend lines "| $name | $ph | 0 | - | - | - |"
		continue
	    }
	    lappend lines "| $name | $ph | [dict get $s n] | [format %.1f%% [expr {100.0 * [dict get $s median]}]]\
		| [Pct [dict get $s worst]] | [dict get $s case] |"
	}
    }
    dict set v ERROR_ROWS [join $lines \n]
    set q [dict get $fig q2]
    dict set v Q2 "Q2 turns on (its base-emitter voltage reaches V_D) before the output's\
	threshold in [dict get $q sim] of the [llength $rows] cases in ngspice, in\
	[dict get $q pred] by the paper's predictor and in [dict get $q full] with MP2;\
	T3 has an error only where both say it does."
    set u [dict get $fig unreached]
    dict set v UNREACHED "The output never reaches its threshold (the PMOS's mean current over\
	T2 is 0: b1 would have to pass VDD throughout) in [dict get $u paper] of the\
	[llength $rows] cases by the paper's predictor and in [dict get $u full] with MP2;\
	those cases have no error of the delay, T2 or T3 (\"-\" in cases.tsv)."
    set h [dict get $fig high]
    dict set v HIGH "High injection (a base current above Ik/beta0) switched on in\
	[dict get $h paper] cases of the paper's predictor and in [dict get $h full]\
	with MP2."
    foreach {col ph} {load BYLOAD_ROWS slew BYSLEW_ROWS} {
	set lines {}
	foreach x [lsort -real -unique [lmap r $rows {dict get $r $col}]] {
	    set sel [lmap r $rows {expr {[dict get $r $col] == $x ? [file rootname [dict get $r deck]] : [continue]}}]
	    set cells [list "| $x | [llength $sel]"]
	    foreach p {paper full} {
		set es [lmap e [dict get $errs $p total] {
		    expr {[lindex $e 1] in $sel ? [lindex $e 0] : [continue]}
		}]
		lappend cells [expr {[llength $es] ? [Pct [Median $es]] : "-"}]
	    }
	    lappend lines "[join $cells { | }] |"
	}
	dict set v $ph [join $lines \n]
    }
    dict set v PICTURES [join [lmap png [dict get $fig files pictures] {
	string cat "- plots/" [file tail $png]
    }] \n]
    zibel::deck render report/predict.md.tmpl $v
}

# zibel::predict::Median --
#	The median of signed numbers.
proc zibel::predict::Median {xs} {
    set xs [lsort -real $xs]
    set n [llength $xs]
    expr {$n % 2 ? [lindex $xs [expr {$n / 2}]]
	: ([lindex $xs [expr {$n / 2 - 1}]] + [lindex $xs [expr {$n / 2}]]) / 2.0}
}

# zibel::predict::Pct --
#	A fraction as a signed percentage.
proc zibel::predict::Pct {x} {
    format %+.1f%% [expr {100.0 * $x}]
}
