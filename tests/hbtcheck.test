# hbtcheck.test --
#
#	Tests of the sign-off of the npn13G2 look-up table
#	(lib/zibel/check/hbt/), with the limits of the Zibel
#	specification, section 4.1, read from docs/SPECIFICATION.md:
#	    table      the reader: the table of tests/cases/hbt/typ.tsv, a
#	               table with a row absent, and garbled tables (bad
#	               header, short and long rows, non-numbers, Nx 0, 11
#	               and 2.5, Nx twice, an empty line), each an error that
#	               names the file and its line
#	    laws       the thermal voltage, the collector current at Vcb = 0
#	               (its asymptotes and its own equation), the base
#	               current, the junction laws, the worst of a list (in
#	               both orders) and the least-squares line
#	    gates      each proof judged on a measurement made from a row's
#	               own laws (no ngspice): one point planted just past
#	               and just inside its allowance on each side, the
#	               capacitances in the relative and in the absolute
#	               regime, the figures made another way at 1.02 and 0.98
#	               of their tolerance either way, the worst point in
#	               both orders, empty windows and failed decks
#	    decks      the sign-off's own decks rendered (one device, one
#	               thread, held-out biases) and run: the rows of typ.tsv
#	               (Nx 1 to 3) pass at typ; a figure times 2 or 0.5 in
#	               one row fails exactly its proofs of that Nx; a missing
#	               or garbled table is one failing row that names the
#	               file; decks that fail under a fake kit give rows that
#	               say "could not run"
#	Every file written goes under a fresh folder in /tmp.  The rows of
#	typ.tsv come from a development fit (tests/cases/hbt/README.md says
#	how); they pass with the sign-off's own decks at typ.

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel::hbtcheck

namespace eval hbttest {
    variable cases [file join [file dirname [file normalize [info script]]] cases hbt]
    variable tmp [file join /tmp zibel-hbtcheck-test-[pid]-[clock microseconds]]
    file delete -force $tmp
    file mkdir $tmp
    variable count 0
    variable spec0 $zibel::ref::specFile
    variable pdk0 $::env(PDK_ROOT)
}

# hbttest::Case --
# Result: the path of a case file.
proc hbttest::Case {name} {
    variable cases
    file join $cases $name
}

# hbttest::Write --
#	Writes text into a fresh file under the test folder.
# Result: the path.
proc hbttest::Write {name text} {
    variable tmp
    variable count
    set file [file join $tmp files [incr count] $name]
    file mkdir [file dirname $file]
    set f [open $file w]
    puts -nonewline $f $text
    close $f
    return $file
}

# hbttest::Out --
#	A fresh results folder whose typ table is a given text (none when
#	text is the word "none").
# Result: the folder.
proc hbttest::Out {text} {
    variable tmp
    variable count
    set out [file join $tmp out[incr count]]
    file mkdir [file join $out typ hbt]
    if {$text ne "none"} {
	set f [open [file join $out typ hbt npn13G2.tsv] w]
	puts -nonewline $f $text
	close $f
    }
    return $out
}

# hbttest::Plant --
#	The text of a table with one figure of one row multiplied.
# Arguments: text; nx; column; factor.
proc hbttest::Plant {text nx column factor} {
    set lines [split [string trimright $text \n] \n]
    set cols [split [lindex $lines 0] \t]
    set c [lsearch -exact $cols $column]
    if {$c < 0} {
	error "no column $column"
    }
    set out [list [lindex $lines 0]]
    set found 0
    foreach line [lrange $lines 1 end] {
	set f [split $line \t]
	if {[lindex $f 0] eq $nx} {
	    lset f $c [format %.6g [expr {[lindex $f $c] * $factor}]]
	    set found 1
	}
	lappend out [join $f \t]
    }
    if {!$found} {
	error "no row of Nx = $nx"
    }
    return "[join $out \n]\n"
}

# hbttest::Failing --
#	The failing rows of a list, as {check view item}.
proc hbttest::Failing {rows} {
    set out {}
    foreach r $rows {
	if {![dict get $r pass]} {
	    lappend out [list [dict get $r check] [dict get $r view] [dict get $r item]]
	}
    }
    return $out
}

# hbttest::Get --
#	The row of one check in a list (the first).
proc hbttest::Get {rows check} {
    foreach r $rows {
	if {[dict get $r check] eq $check} {
	    return $r
	}
    }
    error "no row $check"
}

# hbttest::Typ --
# Result: a row of tests/cases/hbt/typ.tsv.
proc hbttest::Typ {nx} {
    dict get [zibel::hbtcheck table [Case typ.tsv]] $nx
}

# hbttest::Synthetic --
#	A measurement made from a row's own laws, as if ngspice had made
#	it: the Gummel sweep of the sign-off's grid with Ic from the row and
#	Ib from the row's law at the inner voltage Vbe - Re Ie; the junction
#	capacitances from the row's laws at the sign-off's biases; a flyback
#	whose emitter voltage is Rc Ic - 6 mV; and the phase of the current
#	gain as the definition of tauf_s writes it (with n Vt).
# Arguments: row; temp; nx.
# Result: a measurement.
proc hbttest::Synthetic {row temp nx} {
    set rated [zibel::ref hbtrated $nx]
    set vt [zibel::hbtcheck vt $temp]
    dict with row {}
    set g {v {} ic {} ib {} ie {}}
    dict with zibel::hbtcheck::gummel {}
    for {set k 0} {$k < $count} {incr k} {
	set v [expr {$start + $k * $step}]
	set ic [zibel::hbtcheck icpredict $row $temp $v]
	set ie [expr {$ic * (1.0 + 1.0 / $beta0)}]
	set vi [expr {$v - $Re_ohm * $ie}]
	set ib [expr {$Is_A / $beta0 * (exp($vi / ($n * $vt)) - 1.0)
		      + $C2 * $Is_A * (exp($vi / ($Ne * $vt)) - 1.0)}]
	dict lappend g v $v
	dict lappend g ic $ic
	dict lappend g ib $ib
	dict lappend g ie $ie
    }
    set be [dict create v $zibel::hbtcheck::vbeCap c [lmap v $zibel::hbtcheck::vbeCap {
	zibel::hbtcheck cap $Cje0_F $Vje_V $Mje $v
    }]]
    set bc [dict create v $zibel::hbtcheck::vbcCap c [lmap v $zibel::hbtcheck::vbcCap {
	zibel::hbtcheck cap $Cjc0_F $Vjc_V $Mjc $v
    }]]
    set fly {ic {} ve {}}
    for {set k 1} {$k <= 210} {incr k} {
	set i [expr {0.8 * $k * $rated / 150.0}]
	dict lappend fly ic $i
	dict lappend fly ve [expr {$Rc_ohm * $i - 0.006}]
    }
    set t {vbe {} ic {} tau {} cbc {}}
    dict with zibel::hbtcheck::vbeTauf {}
    for {set k 0} {$k < $count} {incr k} {
	set v [expr {$start + $k * $step}]
	set ic [zibel::hbtcheck icpredict $row $temp $v]
	set cbc [zibel::hbtcheck cap $Cjc0_F $Vjc_V $Mjc [expr {$v - 1.2}]]
	dict lappend t vbe $v
	dict lappend t ic $ic
	dict lappend t cbc $cbc
	dict lappend t tau [expr {$tauf_s + ($Cje0_F + $cbc) * $n * $vt / $ic
				  + $cbc * ($Re_ohm + $Rc_ohm)}]
    }
    dict create nx $nx temp $temp rated $rated vbelo [zibel::ref hbtvbe] gummel $g \
	capbe $be capbc $bc flyback $fly tauf $t failed {}
}

# hbttest::Judged --
#	The indices of the Gummel points that the Ic proof judges.
proc hbttest::Judged {m} {
    set out {}
    set i 0
    foreach ic [dict get $m gummel ic] v [dict get $m gummel v] {
	if {$v >= [dict get $m vbelo] && $ic <= [dict get $m rated]} {
	    lappend out $i
	}
	incr i
    }
    return $out
}

# hbttest::IbJudged --
#	The indices of the Gummel points that the Ib proof judges.
proc hbttest::IbJudged {m} {
    set out {}
    set i 0
    foreach v [dict get $m gummel v] ic [dict get $m gummel ic] ib [dict get $m gummel ib] {
	if {$v >= 0.35 && $v <= 0.75 && $ic <= 10e-6 * [dict get $m nx]
	    && $ib >= 1e-13 * [dict get $m nx]} {
	    lappend out $i
	}
	incr i
    }
    return $out
}

# hbttest::Scale --
#	A measurement with one value of a list set so that the row's
#	prediction over it is 1 + e: value = prediction / (1 + e).
# Arguments: m; path, the keys of the list (e.g. {gummel ic}); i; pred;
#	e.
proc hbttest::Scale {m path i pred e} {
    set xs [dict get $m {*}$path]
    lset xs $i [expr {$pred / (1.0 + $e)}]
    dict set m {*}$path $xs
    return $m
}

# hbttest::Verdict --
#	Pass and value (rounded to 3 places) of one check's row.
proc hbttest::Verdict {rows check} {
    set r [Get $rows $check]
    set v [dict get $r value]
    if {[string is double -strict $v]} {
	set v [format %.3f $v]
    }
    list [dict get $r pass] $v
}

set typ [zibel::ref corner typ]
set T [dict get $typ temp]

# --- the table reader ------------------------------------------------------

test hbtcheck-1.1 {the columns are the project's, in order} -body {
    zibel::hbtcheck columns
} -result {Nx Is_A n Ik_A beta0 C2 Ne Re_ohm Rc_ohm Cje0_F Vje_V Mje Cjc0_F Vjc_V Mjc tauf_s}

test hbtcheck-1.2 {typ.tsv reads: three rows by Nx, every column a number} -body {
    set t [zibel::hbtcheck table [hbttest::Case typ.tsv]]
    list [dict keys $t] [dict keys [dict get $t 2]] [dict get $t 2 Re_ohm] [dict get $t 3 Nx] \
	[dict get $t 1 Is_A]
} -result {{1 2 3} {Nx Is_A n Ik_A beta0 C2 Ne Re_ohm Rc_ohm Cje0_F Vje_V Mje Cjc0_F Vjc_V Mjc tauf_s} 14.4602 3 9.08978e-18}

test hbtcheck-1.3 {a table with the row of Nx = 2 absent reads: absence is no error} -body {
    dict keys [zibel::hbtcheck table [hbttest::Case typ_gap.tsv]]
} -result {1 3}

test hbtcheck-1.4 {a table of the header alone reads as no row} -body {
    dict size [zibel::hbtcheck table [hbttest::Case header_only.tsv]]
} -result 0

test hbtcheck-1.5 {a missing table is ZIBEL CHECK HBT naming the file} -body {
    zibel::hbtcheck table [file join $hbttest::tmp nofile.tsv]
} -returnCodes error -errorCode [list ZIBEL CHECK HBT [file join $hbttest::tmp nofile.tsv]] \
    -match glob -result "*[file join $hbttest::tmp nofile.tsv]*"

test hbtcheck-1.6 {each garbled table is an error naming the file and the line} -body {
    set res {}
    foreach {name line} {bad_header.tsv 1 spaces_header.tsv 1 short_row.tsv 3 long_row.tsv 3
	not_number.tsv 3 nan.tsv 3 nx11.tsv 3 nx0.tsv 3 nx_fraction.tsv 3 duplicate.tsv 4
	blank_line.tsv 3} {
	set f [hbttest::Case $name]
	lassign [zibeltest::failure {zibel::hbtcheck table $f}] code msg
	lappend res [list $name [expr {$code eq [list ZIBEL CHECK HBT $f $line]}] \
	    [expr {[string first "$f, line $line:" $msg] >= 0}]]
    }
    lsort -unique [lmap r $res {lrange $r 1 end}]
} -result {{1 1}}

test hbtcheck-1.7 {the messages say what is wrong} -body {
    lmap name {short_row.tsv not_number.tsv nx11.tsv duplicate.tsv bad_header.tsv} {
	lindex [zibeltest::failure {zibel::hbtcheck table [hbttest::Case $name]}] 1
    }
} -match glob -result {{*line 3: 15 fields, not 16} {*line 3: Re_ohm is "14.46O2", not a number} {*line 3: Nx is "11", not an integer from 1 to 10} {*line 4: a second row of Nx = 1} {*line 1: the header is "Nx*Rc*", not the columns*}}

test hbtcheck-1.8 {numbers in other forms than decimal are refused, decimal forms read} -body {
    set row [lindex [split [zibeltest::slurp [hbttest::Case typ.tsv]] \n] 1]
    set head [lindex [split [zibeltest::slurp [hbttest::Case typ.tsv]] \n] 0]
    set res {}
    foreach v {inf -Inf NaN 0x1c " 28.9" "28.9 " 1e 1,5 1e400 "" 28.9196 2.89196E+01 +28.9 .5 5. -1e-3} {
	set f [split $row \t]
	lset f 7 $v
	set file [hbttest::Write v.tsv "$head\n[join $f \t]\n"]
	lappend res [expr {[catch {zibel::hbtcheck table $file} r opt] ? [lindex [dict get $opt -errorcode] end] : "ok"}]
    }
    set res
} -result {2 2 2 2 2 2 2 2 2 2 ok ok ok ok ok ok}

# --- the laws --------------------------------------------------------------

test hbtcheck-2.1 {the thermal voltage k (T + 273.15) / q at the three corners} -body {
    lmap t {25 125 -40} {format %.9f [zibel::hbtcheck vt $t]}
} -result {0.025692579 0.034309912 0.020091313}

test hbtcheck-2.2 {Ic without knee and Re is the ideal line Is e^(Vbe/(n Vt))} -body {
    set row {Is_A 1e-17 n 1.02 Ik_A 1e9 Re_ohm 0 beta0 500}
    lmap v {0.4 0.7 0.9} {
	set ic [zibel::hbtcheck icpredict $row 25 $v]
	set id [expr {1e-17 * exp($v / (1.02 * [zibel::hbtcheck vt 25]))}]
	expr {abs($ic / $id - 1) < 1e-9}
    }
} -result {1 1 1}

test hbtcheck-2.3 {Ic with knee and Re solves its own equation to a nanovolt} -body {
    set row [hbttest::Typ 1]
    set vt [zibel::hbtcheck vt 25]
    lmap v {0.5 0.8 0.95 1.1} {
	set ic [zibel::hbtcheck icpredict $row 25 $v]
	dict with row {}
	set back [expr {$n * $vt * log($ic * (1 + $ic / $Ik_A) / $Is_A) + $Re_ohm * $ic * (1 + 1 / $beta0)}]
	expr {abs($back - $v) < 1e-9}
    }
} -result {1 1 1 1}

test hbtcheck-2.4 {far above the knee (Re = 0) Ic follows the high-injection line sqrt(Is Ik) e^(Vbe/(2 n Vt))} -body {
    set row {Is_A 1e-17 n 1.0 Ik_A 1e-3 Re_ohm 0 beta0 500}
    set vt [zibel::hbtcheck vt 25]
    lmap v {1.2 1.4} {
	set ic [zibel::hbtcheck icpredict $row 25 $v]
	set hi [expr {sqrt(1e-17 * 1e-3) * exp($v / (2 * $vt))}]
	expr {abs($ic / $hi - 1) < 1e-3}
    }
} -result {1 1}

test hbtcheck-2.5 {Ic rises with Vbe and stays under the ideal line} -body {
    set row [hbttest::Typ 1]
    set prev 0
    set ok 1
    for {set v 0.3} {$v < 1.2} {set v [expr {$v + 0.01}]} {
	set ic [zibel::hbtcheck icpredict $row 25 $v]
	set id [expr {[dict get $row Is_A] * exp($v / ([dict get $row n] * [zibel::hbtcheck vt 25]))}]
	if {!($ic > $prev) || $ic > $id * (1 + 1e-9)} {
	    set ok 0
	}
	set prev $ic
    }
    set ok
} -result 1

test hbtcheck-2.6 {Ic from figures out of the law's domain is ZIBEL CHECK HBT VALUE naming the figure} -body {
    set row [hbttest::Typ 1]
    set res {}
    foreach {col v} {Is_A 0 n -1 Ik_A 0 beta0 0 Re_ohm -1} {
	set r $row
	dict set r $col $v
	lappend res [lindex [zibeltest::failure {zibel::hbtcheck icpredict $r 25 0.7}] 0]
    }
    dict set row Re_ohm 0
    lappend res [expr {[zibel::hbtcheck icpredict $row 25 0.7] > 0}]
} -result {{ZIBEL CHECK HBT VALUE Is_A} {ZIBEL CHECK HBT VALUE n} {ZIBEL CHECK HBT VALUE Ik_A} {ZIBEL CHECK HBT VALUE beta0} {ZIBEL CHECK HBT VALUE Re_ohm} 1}

test hbtcheck-2.7 {Ib = Is/beta0 (e^(V/(n Vt)) - 1) + C2 Is (e^(V/(Ne Vt)) - 1); C2 = 0 is allowed, Ne = 0 not} -body {
    set row {Is_A 1e-17 n 1.0 beta0 500 C2 100 Ne 2.0}
    set vt [zibel::hbtcheck vt 25]
    set want [expr {1e-17 / 500 * (exp(0.5 / $vt) - 1) + 100 * 1e-17 * (exp(0.5 / (2 * $vt)) - 1)}]
    set a [expr {abs([zibel::hbtcheck ibpredict $row 25 0.5] / $want - 1) < 1e-12}]
    dict set row C2 0
    set b [expr {abs([zibel::hbtcheck ibpredict $row 25 0.5] / (1e-17 / 500 * (exp(0.5 / $vt) - 1)) - 1) < 1e-12}]
    dict set row Ne 0
    list $a $b [lindex [zibeltest::failure {zibel::hbtcheck ibpredict $row 25 0.5}] 0]
} -result {1 1 {ZIBEL CHECK HBT VALUE Ne}}

test hbtcheck-2.8 {the junction law C0/(1 - V/Vj)^M, and where it has no value} -body {
    list [format %.6e [zibel::hbtcheck cap 2e-15 0.9 0.5 -0.9]] \
	[format %.6e [zibel::hbtcheck cap 2e-15 0.9 0 0.5]] \
	[lindex [zibeltest::failure {zibel::hbtcheck cap 2e-15 0.9 0.1 0.9}] 0] \
	[lindex [zibeltest::failure {zibel::hbtcheck cap 2e-15 0.3 0.1 0.37}] 1] \
	[lindex [zibeltest::failure {zibel::hbtcheck cap 0 0.9 0.1 0}] 0] \
	[lindex [zibeltest::failure {zibel::hbtcheck cap 2e-15 -0.9 0.1 0}] 0] \
	[lindex [zibeltest::failure {zibel::hbtcheck cap 2e-15 0.9 -0.1 0}] 0]
} -result {1.414214e-15 2.000000e-15 {ZIBEL CHECK HBT VALUE cap} {the law with Vj = 0.3 V has no value at 0.37 V} {ZIBEL CHECK HBT VALUE cap} {ZIBEL CHECK HBT VALUE cap} {ZIBEL CHECK HBT VALUE cap}}

test hbtcheck-2.9 {worst: the greatest and its index, in any order; the first of a tie} -body {
    list [zibel::sim worst {1 3 2}] [zibel::sim worst {3 1 2}] \
	[zibel::sim worst {1 2 3}] [zibel::sim worst {0.2 0.9 0.9}] \
	[zibel::sim worst {0.5}] [lindex [zibeltest::failure {zibel::sim worst {}}] 0]
} -result {{3 1} {3 0} {3 2} {0.9 1} {0.5 0} {ZIBEL CHECK EMPTY}}

test hbtcheck-2.10 {line: the least-squares line; fewer than 3 points or one abscissa is an error} -body {
    lassign [zibel::hbtcheck line {1 2 3 4} {3 5 7 9}] a b
    lassign [zibel::hbtcheck line {0 1 2} {0 1 0}] c d
    list [format %.9f $a] [format %.9f $b] [format %.9f $c] [format %.9f $d] \
	[lindex [zibeltest::failure {zibel::hbtcheck line {1 2} {1 2}}] 0] \
	[lindex [zibeltest::failure {zibel::hbtcheck line {1 1 1} {1 2 3}}] 0]
} -result {2.000000000 1.000000000 0.000000000 0.333333333 {ZIBEL CHECK HBT POINTS} {ZIBEL CHECK HBT POINTS}}

test hbtcheck-2.11 {the tolerances of the proofs made another way: under 40 %, and as the header of check/hbt/judge.tcl states them} -body {
    set text [zibeltest::slurp [file join [file dirname [file dirname [file normalize [info script]]]] lib zibel check hbt judge.tcl]]
    lmap name {beta-c2-ne re rc tauf} {
	set t [zibel::hbtcheck tolerance $name]
	list $name [expr {$t > 0 && $t < 0.4}] \
	    [regexp -line "^#\\s+[string map {- \\-} $name]\\s+[string map {. \\.} $t]\\M" $text]
    }
} -result {{beta-c2-ne 1 1} {re 1 1} {rc 1 1} {tauf 1 1}}

test hbtcheck-2.12 {a log that tells of a failed or doubtful analysis is no sound run} -body {
    lmap log {
	"Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\nREF a 1"
	"Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully"
	"Note: Transient op started"
	"Error: no such vector ic"
	"singular matrix:  check node x1.bi"
	"doAnalyses: TRAN:  Timestep too small"
	"REF ic_3 nan"
	"simulation(s) aborted"
    } {expr {[zibel::sim::Rejected $log $zibel::hbtcheck::reject] eq {} ? "sound" : "failed"}}
} -result {sound failed failed failed failed failed failed failed}

# --- the gates, on measurements made from a row's own laws ----------------

test hbtcheck-3.1 {a measurement made from the row's own laws passes every proof, in judge's order} -body {
    set row [hbttest::Typ 1]
    set rows [zibel::hbtcheck judge $row [hbttest::Synthetic $row $T 1]]
    list [lmap r $rows {dict get $r check}] [lsort -unique [lmap r $rows {dict get $r pass}]] \
	[lsort -unique [lmap r $rows {list [dict get $r cell] [dict get $r view] [dict get $r arc] [dict get $r limit]}]] \
	[expr {[dict get [hbttest::Get $rows ic-repredict] value] < 1e-6}] \
	[expr {[dict get [hbttest::Get $rows cap-be] value] < 1e-9}]
} -result {{ic-repredict cap-be cap-bc beta-c2-ne re rc tauf} 1 {{npn13G2 Nx=1 - 1}} 1 1}

test hbtcheck-3.2 {Ic: one point just past ic_repredict_rel fails, just inside passes, above and below} -body {
    set row [hbttest::Typ 1]
    set m [hbttest::Synthetic $row $T 1]
    set lim [zibel::ref limit ic_repredict_rel]
    set w [hbttest::Judged $m]
    set i [lindex $w [expr {[llength $w] / 2}]]
    set pred [lindex [dict get $m gummel ic] $i]
    lmap f {1.02 0.98 -1.02 -0.98} {
	hbttest::Verdict [zibel::hbtcheck judge $row [hbttest::Scale $m {gummel ic} $i $pred [expr {$f * $lim}]]] ic-repredict
    }
} -result {{0 1.020} {1 0.980} {0 1.020} {1 0.980}}

test hbtcheck-3.3 {Ic: the first and the last judged points are judged (the least Vbe of the model's valid range and the rated current)} -body {
    # A plant that moves the ngspice value above the rated current at the
    # last point is not judged there, so each end is planted towards the
    # inside.
    set row [hbttest::Typ 2]
    set m [hbttest::Synthetic $row $T 2]
    set lim [zibel::ref limit ic_repredict_rel]
    set w [hbttest::Judged $m]
    set res {}
    foreach i [list [lindex $w 0] [lindex $w end]] f {-1.02 1.02} {
	set pred [lindex [dict get $m gummel ic] $i]
	lappend res [hbttest::Verdict [zibel::hbtcheck judge $row [hbttest::Scale $m {gummel ic} $i $pred [expr {$f * $lim}]]] ic-repredict]
    }
    list $res [expr {[lindex [dict get $m gummel v] [lindex $w 0]] >= [zibel::ref hbtvbe]
		     && [lindex [dict get $m gummel v] [lindex $w 0]-1] < [zibel::ref hbtvbe]}] \
	[expr {[lindex [dict get $m gummel ic] [expr {[lindex $w end] + 1}]] > [zibel::ref hbtrated 2]}]
} -result {{{0 1.020} {0 1.020}} 1 1}

test hbtcheck-3.4 {Ic: points below the valid range's least Vbe and above the rated current are not judged} -body {
    set row [hbttest::Typ 1]
    set m [hbttest::Synthetic $row $T 1]
    set w [hbttest::Judged $m]
    foreach i [list [expr {[lindex $w 0] - 1}] [expr {[lindex $w end] + 1}]] e {1.0 -0.5} {
	set m [hbttest::Scale $m {gummel ic} $i [lindex [dict get $m gummel ic] $i] $e]
    }
    hbttest::Verdict [zibel::hbtcheck judge $row $m] ic-repredict
} -result {1 0.000}

test hbtcheck-3.5 {Ic: the worst point is the greatest error, in either order of the points, either sign} -body {
    set row [hbttest::Typ 1]
    set m0 [hbttest::Synthetic $row $T 1]
    set w [hbttest::Judged $m0]
    set i [lindex $w 5]
    set j [lindex $w end-5]
    set res {}
    foreach {ei ej} {0.03 -0.045 -0.045 0.03 0.045 -0.03 -0.03 0.045} {
	set m [hbttest::Scale $m0 {gummel ic} $i [lindex [dict get $m0 gummel ic] $i] $ei]
	set m [hbttest::Scale $m {gummel ic} $j [lindex [dict get $m0 gummel ic] $j] $ej]
	set r [hbttest::Get [zibel::hbtcheck judge $row $m] ic-repredict]
	set at [expr {abs($ei) > abs($ej) ? $i : $j}]
	lappend res [format %.3f [dict get $r value]] \
	    [string match "worst at Vbe [format %.5f [lindex [dict get $m gummel v] $at]] V:*; 0 of * points past*" \
		[dict get $r detail]]
    }
    set res
} -result {0.900 1 0.900 1 0.900 1 0.900 1}

test hbtcheck-3.6 {Ic: a sweep that does not reach the rated current judged nothing and fails} -body {
    set row [hbttest::Typ 1]
    set m [hbttest::Synthetic $row $T 1]
    dict set m rated 10.0
    set r [hbttest::Get [zibel::hbtcheck judge $row $m] ic-repredict]
    list [dict get $r item] [dict get $r pass] [string match "*does not span*" [dict get $r detail]]
} -result {{judged nothing} 0 1}

test hbtcheck-3.7 {C_BE and C_BC in the relative regime (above 4 fF): just past cap_rel fails, just inside passes} -body {
    set row [hbttest::Typ 3]
    set m [hbttest::Synthetic $row $T 3]
    set rel [zibel::ref limit cap_rel]
    set res {}
    foreach {check key} {cap-be capbe cap-bc capbc} {
	set i 4
	set pred [lindex [dict get $m $key c] $i]
	lappend res [expr {$rel * $pred > [zibel::ref limit cap_abs] * 1e-12}]
	foreach f {1.02 0.98 -1.02 -0.98} {
	    lappend res [hbttest::Verdict [zibel::hbtcheck judge $row [hbttest::Scale $m [list $key c] $i $pred [expr {$f * $rel}]]] $check]
	}
    }
    set res
} -result {1 {0 1.020} {1 0.980} {0 1.020} {1 0.980} 1 {0 1.020} {1 0.980} {0 1.020} {1 0.980}}

test hbtcheck-3.8 {C_BE and C_BC in the absolute regime (under 4 fF): 0.21 fF off fails, 0.19 fF passes, either way} -body {
    set row [hbttest::Typ 1]
    set m [hbttest::Synthetic $row $T 1]
    set abs [expr {[zibel::ref limit cap_abs] * 1e-12}]
    set res {}
    foreach {check key} {cap-be capbe cap-bc capbc} {
	set i 6
	set c [dict get $m $key c]
	set pred [lindex $c $i]
	lappend res [expr {[zibel::ref limit cap_rel] * $pred < $abs}]
	foreach d {0.21e-15 0.19e-15 -0.21e-15 -0.19e-15} {
	    set mm $m
	    dict set mm $key c [lreplace $c $i $i [expr {$pred - $d}]]
	    lappend res [hbttest::Verdict [zibel::hbtcheck judge $row $mm] $check]
	}
    }
    set res
} -result {1 {0 1.050} {1 0.950} {0 1.050} {1 0.950} 1 {0 1.050} {1 0.950} {0 1.050} {1 0.950}}

test hbtcheck-3.9 {capacitance: the worst bias is the greatest error, in either order} -body {
    set row [hbttest::Typ 3]
    set m0 [hbttest::Synthetic $row $T 3]
    set rel [zibel::ref limit cap_rel]
    set res {}
    foreach {ei ej} {0.5 -0.9 -0.9 0.5} {
	set m [hbttest::Scale $m0 {capbe c} 2 [lindex [dict get $m0 capbe c] 2] [expr {$ei * $rel}]]
	set m [hbttest::Scale $m {capbe c} 9 [lindex [dict get $m0 capbe c] 9] [expr {$ej * $rel}]]
	set r [hbttest::Get [zibel::hbtcheck judge $row $m] cap-be]
	lappend res [format %.2f [dict get $r value]] [lindex [dict get $r detail] 3]
    }
    set res
} -result {0.90 0.370 0.90 -0.670}

test hbtcheck-3.10 {Ib: one point just past the tolerance of beta-c2-ne fails, just inside passes, either way} -body {
    set row [hbttest::Typ 1]
    set m [hbttest::Synthetic $row $T 1]
    set tol [zibel::hbtcheck tolerance beta-c2-ne]
    set w [hbttest::IbJudged $m]
    set res {}
    # The third point from the bottom: a plant at the first one that takes
    # Ib down by the tolerance takes it below the judged range of 100 fA
    # x Nx, where it is not judged.
    foreach i [list [lindex $w 2] [lindex $w end]] {
	set pred [zibel::hbtcheck ibpredict $row $T [lindex [dict get $m gummel v] $i]]
	foreach f {1.02 0.98 -1.02 -0.98} {
	    lappend res [lindex [hbttest::Verdict [zibel::hbtcheck judge $row [hbttest::Scale $m {gummel ib} $i $pred [expr {$f * $tol}]]] beta-c2-ne] 0]
	}
    }
    list $res [format %.3f [lindex [dict get $m gummel v] [lindex $w 0]]] \
	[expr {[lindex [dict get $m gummel ic] [expr {[lindex $w end] + 1}]] > 10e-6}]
} -result {{0 1 0 1 0 1 0 1} 0.359 1}

test hbtcheck-3.11 {Ib: the worst point is the greatest error, in either order} -body {
    set row [hbttest::Typ 1]
    set m0 [hbttest::Synthetic $row $T 1]
    set tol [zibel::hbtcheck tolerance beta-c2-ne]
    set w [hbttest::IbJudged $m0]
    set i [lindex $w 3]
    set j [lindex $w end-3]
    set res {}
    foreach {ei ej} {0.2 -0.5 -0.5 0.2} {
	set m $m0
	foreach k [list $i $j] e [list $ei $ej] {
	    set pred [zibel::hbtcheck ibpredict $row $T [lindex [dict get $m gummel v] $k]]
	    set m [hbttest::Scale $m {gummel ib} $k $pred [expr {$e * $tol}]]
	}
	set r [hbttest::Get [zibel::hbtcheck judge $row $m] beta-c2-ne]
	lappend res [format %.2f [dict get $r value]] \
	    [expr {[lindex [dict get $r detail] 3] == [format %.5f [lindex [dict get $m gummel v] [expr {$ei == -0.5 ? $i : $j}]]]}]
    }
    set res
} -result {0.50 1 0.50 1}

test hbtcheck-3.12 {Re, Rc, tauf: the row at 1.02 of the tolerance off the sign-off's value fails, at 0.98 passes, either way} -body {
    set row [hbttest::Typ 1]
    set m [hbttest::Synthetic $row $T 1]
    set re [dict get [zibel::hbtcheck remeasure $m] value]
    set rc [dict get [zibel::hbtcheck rcmeasure $m] value]
    set tf [dict get [zibel::hbtcheck taufmeasure $m [expr {$re + $rc}]] value]
    set res {}
    foreach {check col ref} [list re Re_ohm $re rc Rc_ohm $rc tauf tauf_s $tf] {
	set tol [zibel::hbtcheck tolerance $check]
	foreach f {1.02 0.98 -1.02 -0.98} {
	    set r $row
	    dict set r $col [expr {$ref * (1 + $f * $tol)}]
	    lappend res [hbttest::Verdict [zibel::hbtcheck judge $r $m] $check]
	}
    }
    set res
} -result {{0 1.020} {1 0.980} {0 1.020} {1 0.980} {0 1.020} {1 0.980} {0 1.020} {1 0.980} {0 1.020} {1 0.980} {0 1.020} {1 0.980}}

test hbtcheck-3.13 {the sign-off's own Re, Rc and tauf recover a measurement made from a row's laws} -body {
    set row [hbttest::Typ 1]
    set m [hbttest::Synthetic $row $T 1]
    set re [dict get [zibel::hbtcheck remeasure $m] value]
    set rc [dict get [zibel::hbtcheck rcmeasure $m] value]
    set tf [dict get [zibel::hbtcheck taufmeasure $m [expr {$re + $rc}]] value]
    list [expr {abs($re / [dict get $row Re_ohm] - 1) < 0.02}] \
	[expr {abs($rc / [dict get $row Rc_ohm] - 1) < 1e-6}] \
	[expr {abs($tf / [dict get $row tauf_s] - 1) < 0.05}]
} -result {1 1 1}

test hbtcheck-3.14 {a junction law without a value at a held-out bias fails its row alone} -body {
    set row [hbttest::Typ 1]
    set m [hbttest::Synthetic $row $T 1]
    dict set row Vjc_V 0.15
    set rows [zibel::hbtcheck judge $row $m]
    list [hbttest::Failing $rows] [dict get [hbttest::Get $rows cap-bc] value] \
	[string match "*has no value at 0.17 V*" [dict get [hbttest::Get $rows cap-bc] detail]]
} -result {{{cap-bc Nx=1 C_BC}} error 1}

test hbtcheck-3.15 {Ic, Ib and Re over empty windows judged nothing and fail; tauf then fails too} -body {
    set row [hbttest::Typ 1]
    set m [hbttest::Synthetic $row $T 1]
    # Every collector current of the sweep above the rated current: no
    # point in any window.
    dict set m gummel ic [lmap x [dict get $m gummel ic] {expr {$x * 1e30}}]
    set rows [zibel::hbtcheck judge $row $m]
    lmap c {ic-repredict beta-c2-ne re tauf} {
	set r [hbttest::Get $rows $c]
	list [dict get $r item] [dict get $r pass] [dict get $r value]
    }
} -result {{{judged nothing} 0 error} {{judged nothing} 0 error} {{judged nothing} 0 error} {tauf_s 0 error}}

test hbtcheck-3.16 {a failed deck turns the rows that need it into "could not run", the others stand} -body {
    set row [hbttest::Typ 1]
    set m [hbttest::Synthetic $row $T 1]
    dict set m failed flyback "sign-off deck X: ngspice ended with status 1"
    dict unset m flyback
    set rows [zibel::hbtcheck verdicts [dict create 1 $row] [dict create 1 $m]]
    list [hbttest::Failing $rows] [dict get [hbttest::Get $rows rc] detail]
} -result {{{rc Nx=1 {could not run}} {tauf Nx=1 {could not run}}} {sign-off deck X: ngspice ended with status 1}}

test hbtcheck-3.17 {a row without a measurement of its Nx fails every proof} -body {
    set rows [zibel::hbtcheck verdicts [dict create 1 [hbttest::Typ 1]] {}]
    list [llength $rows] [lsort -unique [lmap r $rows {list [dict get $r item] [dict get $r pass]}]]
} -result {7 {{{could not run} 0}}}

test hbtcheck-3.18 {a figure of the sign-off's own that is not above 0 fails its row, not a pass} -body {
    set row [hbttest::Typ 1]
    set m [hbttest::Synthetic $row $T 1]
    dict set m flyback ve [lmap v [dict get $m flyback ve] {expr {-$v}}]
    set r [hbttest::Get [zibel::hbtcheck judge $row $m] rc]
    list [dict get $r pass] [dict get $r value] [string match "*not above 0*" [dict get $r detail]]
} -result {0 error 1}

# --- the decks ---------------------------------------------------------------

test hbtcheck-4.1 {each deck: one device, selft=0, one thread, gmin and abstol 1e-18, the corner's HBT section} -body {
    set res {}
    foreach corner {typ slow fast} {
	set c [zibel::ref corner $corner]
	foreach j [zibel::hbtcheck::Jobs $c [zibel::hbtcheck::Kit $c 3] 3] {
	    set d [dict get $j deck]
	    lappend res [list [regexp -all -line {^X\S*\s} $d] \
		[regexp -all -line {^X1 \S+ \S+ \S+ 0 npn13G2 Nx=3 selft=0$} $d] \
		[regexp -line {^set num_threads=1$} $d] \
		[regexp -line {^\.option gmin=1e-18 abstol=1e-18$} $d] \
		[expr {[string first [zibel::ref hbtmodels $c] $d] >= 0}] \
		[regexp -all -line {^\.lib } $d]]
	}
    }
    lsort -unique $res
} -result {{1 1 1 1 1 1}}

test hbtcheck-4.2 {held-out biases: no Gummel Vbe on a 5 mV grid, no capacitance bias on the 0.1 V grid, all inside their ranges} -body {
    set vs {}
    dict with zibel::hbtcheck::gummel {
	for {set k 0} {$k < $count} {incr k} {
	    lappend vs [expr {round(1e5 * ($start + $k * $step))}]
	}
    }
    list [llength [lmap v $vs {if {$v % 500 == 0} {set v} else continue}]] \
	[llength [lmap v [concat $zibel::hbtcheck::vbeCap $zibel::hbtcheck::vbcCap] {
	    if {round(100 * $v) % 10 == 0} {set v} else continue
	}]] \
	[expr {[tcl::mathfunc::min {*}$zibel::hbtcheck::vbeCap] > -1.0
	       && [tcl::mathfunc::max {*}$zibel::hbtcheck::vbeCap] < 0.6}] \
	[expr {[tcl::mathfunc::min {*}$zibel::hbtcheck::vbcCap] > -1.6
	       && [tcl::mathfunc::max {*}$zibel::hbtcheck::vbcCap] < 0.4}]
} -result {0 0 1 1}

# The real runs of typ, Nx 1 to 3 (decks run once: zibel::sim keeps
# their results for the process).
set typText [zibeltest::slurp [hbttest::Case typ.tsv]]

test hbtcheck-4.3 {the rows of typ.tsv pass every proof with the sign-off's own decks at typ} -body {
    set rows [zibel::hbtcheck run [hbttest::Out $typText] typ]
    list [llength $rows] [hbttest::Failing $rows] \
	[lsort -unique [lmap r $rows {dict get $r view}]]
} -result {21 {} {Nx=1 Nx=2 Nx=3}}

test hbtcheck-4.4 {one row planted wrong among right ones fails that Nx alone: Is times 2 and times 0.5 in Nx = 2} -body {
    lmap f {2 0.5} {
	hbttest::Failing [zibel::hbtcheck run [hbttest::Out [hbttest::Plant $typText 2 Is_A $f]] typ]
    }
} -result {{{ic-repredict Nx=2 Ic} {beta-c2-ne Nx=2 Ib}} {{ic-repredict Nx=2 Ic} {beta-c2-ne Nx=2 Ib}}}

test hbtcheck-4.5 {each figure times 2 and times 0.5 in Nx = 1 fails the proofs that judge it, and no other} -body {
    set res {}
    foreach {col expect} {
	n {ic-repredict beta-c2-ne}
	Ik_A {ic-repredict}
	beta0 {beta-c2-ne}
	C2 {beta-c2-ne}
	Ne {beta-c2-ne}
	Re_ohm {ic-repredict re}
	Rc_ohm {rc}
	Cje0_F {cap-be}
	Cjc0_F {cap-bc}
	tauf_s {tauf}
    } {
	foreach f {2 0.5} {
	    set got [lmap r [hbttest::Failing [zibel::hbtcheck run [hbttest::Out [hbttest::Plant $typText 1 $col $f]] typ]] {
		if {[lindex $r 1] ne "Nx=1"} {
		    string cat "wrong Nx: $r"
		} else {
		    lindex $r 0
		}
	    }]
	    if {$got ne $expect} {
		lappend res "$col x$f: $got"
	    }
	}
    }
    set res
} -result {}

test hbtcheck-4.6 {a table with a row absent judges the rows there are} -body {
    set rows [zibel::hbtcheck run [hbttest::Out [zibeltest::slurp [hbttest::Case typ_gap.tsv]]] typ]
    list [llength $rows] [hbttest::Failing $rows] [lsort -unique [lmap r $rows {dict get $r view}]]
} -result {14 {} {Nx=1 Nx=3}}

test hbtcheck-4.7 {a removed table is one failing row that names the file} -body {
    set out [hbttest::Out none]
    set rows [zibel::hbtcheck run $out typ]
    set f [file join $out typ hbt npn13G2.tsv]
    list [llength $rows] [hbttest::Failing $rows] [expr {[string first $f [dict get [lindex $rows 0] detail]] >= 0}]
} -result {1 {{hbt-table - {could not run}}} 1}

test hbtcheck-4.8 {a table of no row judged nothing and fails} -body {
    set rows [zibel::hbtcheck run [hbttest::Out [zibeltest::slurp [hbttest::Case header_only.tsv]]] typ]
    hbttest::Failing $rows
} -result {{hbt-table - {judged nothing}}}

test hbtcheck-4.9 {each garbled table is one failing row naming the file and its line} -body {
    set res {}
    foreach name {bad_header.tsv short_row.tsv long_row.tsv not_number.tsv nan.tsv nx11.tsv
	nx0.tsv nx_fraction.tsv duplicate.tsv blank_line.tsv} {
	set out [hbttest::Out [zibeltest::slurp [hbttest::Case $name]]]
	set rows [zibel::hbtcheck run $out typ]
	set f [file join $out typ hbt npn13G2.tsv]
	lappend res [list [llength $rows] [hbttest::Failing $rows] \
	    [regexp "^npn13G2 table [string map {. \\.} $f], line \[0-9\]+: " [dict get [lindex $rows 0] detail]]]
    }
    lsort -unique $res
} -result {{1 {{hbt-table - {could not run}}} 1}}

test hbtcheck-4.10 {decks that fail (a kit without the corner's section) give rows that say "could not run" and name the deck} -setup {
    set root [file join $hbttest::tmp fakekit]
    set m [file join $root ihp-sg13g2 libs.tech ngspice models]
    file mkdir $m
    close [open [file join $root ihp-sg13g2 libs.tech ngspice .spiceinit] w]
    set f [open [file join $m cornerHBT.lib] w]
    puts $f "* a corner file without hbt_typ\n.LIB hbt_wcs\n.ENDL hbt_wcs"
    close $f
    set f [open [file join $m sg13g2_hbt_mod.lib] w]
    puts $f "* Valid range for model\n* ic: <(0.003*Nx) A  vbe :(0.65 - 0.96) V  vce :(0.4 - 2.0) V\n.subckt npn13G2 c b e bn\n.ends"
    close $f
    set ::env(PDK_ROOT) $root
} -body {
    set out [hbttest::Out [zibeltest::slurp [hbttest::Case typ_gap.tsv]]]
    set rows [zibel::hbtcheck run $out typ]
    list [llength $rows] [lsort -unique [lmap r $rows {list [dict get $r item] [dict get $r pass]}]] \
	[lsort -unique [lmap r $rows {regexp {^sign-off deck \S+/hbt_(gummel|cap|flyback|tauf)_nx[13]/deck\.sp: } [dict get $r detail]}]]
} -cleanup {
    set ::env(PDK_ROOT) $hbttest::pdk0
} -result {14 {{{could not run} 0}} 1}

test hbtcheck-4.11 {the real measurement: every deck ran and the sign-off's own figures are physical} -body {
    set ms [zibel::hbtcheck measure typ {1} [file join $hbttest::tmp meas]]
    set m [dict get $ms 1]
    set re [dict get [zibel::hbtcheck remeasure $m] value]
    set rc [dict get [zibel::hbtcheck rcmeasure $m] value]
    set tf [dict get [zibel::hbtcheck taufmeasure $m [expr {$re + $rc}]] value]
    list [dict get $m failed] [expr {$re > 10 && $re < 100}] [expr {$rc > 10 && $rc < 200}] \
	[expr {$tf > 0.05e-12 && $tf < 1e-12}] \
	[expr {[lindex [dict get $m capbe c] 0] > 1e-15 && [lindex [dict get $m capbc c] 0] > 1e-15}]
} -result {{} 1 1 1 1}

test hbtcheck-4.12 {the specification and PDK_ROOT are as they were} -body {
    list [expr {$zibel::ref::specFile eq $hbttest::spec0}] [expr {$::env(PDK_ROOT) eq $hbttest::pdk0}]
} -result {1 1}

namespace eval hbttest {
    file delete -force $tmp
}
cleanupTests
