# check.test --
#
#	Tests of the sign-off checks (lib/zibel/check.tcl) at their gates,
#	with the limits of the Zibel specification, section 4.1:
#	    within, score  the verdict of a value against a reference, just
#	               past and just inside each limit, above and below the
#	               reference, in the relative and the absolute regime
#	    kitmedian  one written table replaced by the kit's own table
#	               scaled just past or just inside the kit median limit
#	    unseen     one written table scaled: by 1.2, 0.8 and 1.01, and by
#	               factors placed at a worst score of 1.02 and 0.98 on each
#	               side (from the check decks' own ngspice values)
#	    entries    one pin's written capacitance just past and just inside
#	               its AC value's allowance, in both regimes; one sense,
#	               one function, one table planted wrong
#	    path       sg13g2_buf_8's delay tables scaled so that the path
#	               error lands just past or just inside path_worst_rel;
#	               a garbled chain netlist and a missing Liberty file
#	and the pin capacitance written (the greater of rise and fall), the
#	constraints of sta/chain.sdc (section 4.6) and the list of unmet
#	figures (section 4.7).
#
#	Every plant is made in a copy of the main job's results (OUT/typ/data,
#	plain and extracted) in a fresh folder: a char result is changed and
#	its Liberty file written again with zibel::flow write; the project's
#	out/ is only read.  A planted case asks that the set of failing rows
#	is exactly the planted one.

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require zibel
source [file join [file dirname [file normalize [info script]]] common.tcl]

set run [zibeltest::spine]
set out [dict get $run out]
set root $zibeltest::root

namespace eval checktest {
    variable tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
	zibel-check-test-[pid]-[clock microseconds]]
    variable base [file join $tmp base]
    # Arcs that the main job left out of its files stay out of every file
    # written here.
    variable omit {}
}

# checktest::Close --
#	customMatch "close": lists of numbers equal within a relative 1e-9
#	plus an absolute 1e-12.
proc checktest::Close {expected actual} {
    if {[llength $expected] != [llength $actual]} {
	return 0
    }
    foreach e $expected a $actual {
	if {![string is double -strict $a]
	    || abs($e - $a) > 1e-9 * max(abs($e), abs($a)) + 1e-12} {
	    return 0
	}
    }
    return 1
}
customMatch close checktest::Close

# checktest::Base --
#	The pristine copy that every group copies: OUT/typ/data, plain and
#	extracted of the main job.  A char result whose netlist lies in the
#	main job's run folder (the extracted view) gets a copy of that netlist
#	beside it, so that the copies do not depend on out/typ/runs.
proc checktest::Base {out} {
    variable base
    variable omit
    file delete -force $base
    file mkdir [file join $base typ]
    foreach d {data plain extracted} {
	file copy [file join $out typ $d] [file join $base typ $d]
    }
    set runs [file join [file normalize $out] typ runs]
    foreach cell [zibel::flow spine] {
	foreach view [zibel::flow views $cell] {
	    set r [zibel::flow load $base typ $cell $view]
	    set n [file normalize [dict get $r netlist]]
	    if {[string first $runs/ $n] == 0} {
		set copy [file join $base typ netlist ${cell}_$view.spice]
		file mkdir [file dirname $copy]
		file copy $n $copy
		dict set r netlist $copy
		zibel::flow save $base $r
	    }
	}
    }
    set omit [zibel::flow omitted $out typ]
}

# checktest::Copy --
#	A fresh copy of the pristine copy.
# Arguments: name, a folder name for the group.
# Result: the copy's OUT folder.
proc checktest::Copy {name} {
    variable tmp
    variable base
    set dir [file join $tmp $name]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $base typ] [file join $dir typ]
    return $dir
}

# checktest::Restore --
#	Puts the pristine Liberty files back into a copy.
proc checktest::Restore {out} {
    variable base
    foreach view {plain extracted} {
	file delete -force [file join $out typ $view]
	file copy [file join $base typ $view] [file join $out typ $view]
    }
}

# checktest::Write --
#	Writes the Liberty file of a (changed) char result into a copy.
proc checktest::Write {out r} {
    variable omit
    zibel::flow write $out typ $r {} $omit
}

# checktest::ArcIndex --
# Result: the index in a char result's arcs of the arc with an id.
proc checktest::ArcIndex {r id} {
    set i [lsearch -exact [lmap a [dict get $r arcs] {dict get $a arc id}] $id]
    if {$i < 0} {
	error "[dict get $r cell] has no arc $id"
    }
    return $i
}

# checktest::Table --
# Result: one table of one arc of a char result.
proc checktest::Table {r id type} {
    dict get [lindex [dict get $r arcs] [ArcIndex $r $id]] tables $type
}

# checktest::WithTable --
# Result: the char result with one table of one arc replaced.
proc checktest::WithTable {r id type t} {
    set arcs [dict get $r arcs]
    set i [ArcIndex $r $id]
    set a [lindex $arcs $i]
    dict set a tables $type $t
    lset arcs $i $a
    dict set r arcs $arcs
    return $r
}

# checktest::Scaled --
# Result: a table with every value times f.
proc checktest::Scaled {t f} {
    dict set t values [lmap row [dict get $t values] {
	lmap v $row {expr {$v * $f}}
    }]
    return $t
}

# checktest::ScaleTables --
#	Writes a cell's Liberty file into a copy with tables of one arc
#	scaled.
# Arguments: out; cell, view, id (the arc); scales, dict type -> factor.
proc checktest::ScaleTables {out cell view id scales} {
    set r [zibel::flow load $out typ $cell $view]
    dict for {type f} $scales {
	set r [WithTable $r $id $type [Scaled [Table $r $id $type] $f]]
    }
    Write $out $r
}

# checktest::KitTable --
#	The kit's shipped table of a cell's arc at typ, read as kitmedian
#	reads it.
# Arguments: cell; from, to, the arc's pins; type.
# Result: a table (its index is the kit's).
proc checktest::KitTable {cell from to type} {
    set kitfile [zibel::kit liberty [zibel::spec corner typ]]
    lassign [zibel::liberty cellText $kitfile $cell] head text
    set kit [zibel::liberty parse "library (kit) \{\n$text\n\}" $kitfile]
    set kc [zibel::liberty group $kit cell $cell]
    foreach t [zibel::liberty groups [zibel::liberty group $kc pin $to] timing] {
	if {[zibel::liberty attr $t related_pin] eq $from && [zibel::liberty attr $t when {}] eq {}} {
	    return [zibel::liberty table [zibel::liberty group $t $type]]
	}
    }
    error "kit Liberty $kitfile has no arc $from->$to of $cell"
}

# checktest::Key --
# Result: what a row judged: {check cell view arc item}.
proc checktest::Key {row} {
    lmap k {check cell view arc item} {dict get $row $k}
}

# checktest::Failing --
# Result: the sorted keys of the rows that failed.
proc checktest::Failing {rows} {
    set bad {}
    foreach r $rows {
	if {![dict get $r pass]} {
	    lappend bad [Key $r]
	}
    }
    lsort $bad
}

# checktest::Row --
# Result: the one row with a key; an error when there is not one.
proc checktest::Row {rows key} {
    set hits {}
    foreach r $rows {
	if {[Key $r] eq $key} {
	    lappend hits $r
	}
    }
    if {[llength $hits] != 1} {
	error "[llength $hits] rows are $key"
    }
    lindex $hits 0
}

# checktest::Near --
# Result: 1 when x is within tol of want, else x itself (shown on failure).
proc checktest::Near {x want tol} {
    expr {abs($x - $want) <= $tol ? 1 : $x}
}

# checktest::Count --
# Result: the number of rows of a check.
proc checktest::Count {rows check} {
    llength [lsearch -all -exact [lmap r $rows {dict get $r check}] $check]
}

# checktest::Refs --
#	What a table check judges a written table by, at its own points:
#	the written value as the check reads it, and the check decks'
#	ngspice value (zibel::check::CheckJobs, run here once).
# Arguments: kind, unseen (the unseen points, OpenSTA's look-up) or
#	table (the on-grid points of entries, the table's own values);
#	out, cell, view, id (the arc), type.
# Result: dict ys refs, lists in the order of the points.
proc checktest::Refs {kind out cell view id type} {
    set c [zibel::spec corner typ]
    set r [zibel::flow load $out typ $cell $view]
    set file [zibel::flow libfile $out typ $cell $view]
    set mine [zibel::check libcell $file]
    set la {}
    foreach l [dict get $mine arcs] {
	if {[dict get [zibel::check::ArcOf $r $l] arc id] eq $id} {
	    set la $l
	}
    }
    set arc [dict get [zibel::check::ArcOf $r $la] arc]
    set t [dict get $la tables cell_rise]
    if {$kind eq "unseen"} {
	set pts [zibel::check unseenpoints [dict get $t index_1] [dict get $t index_2] \
	    [dict get $r grid] $zibel::check::unseenSeed]
	set ys [dict get [zibel::sta lookup [list $file] $cell [dict get $la from] \
	    [dict get $la to] $pts [file join $out typ runs refs_sta]] $type]
    } else {
	set pts [zibel::check::OnGrid $t]
	set ys [lmap p $pts {zibel::table lookup [dict get $la tables $type] {*}$p}]
    }
    set sub [zibel::check::Sub [dict get $r netlist] $cell]
    set jobs [zibel::check::CheckJobs $sub $r $arc $c $pts refs_$id]
    set res [zibel::run batch $jobs -dir [file join $out typ runs refs_$kind] -progress 0]
    set sim [zibel::check::Measured $jobs $res [dict get $c vdd]]
    dict create ys $ys refs [dict get $sim $type]
}

# checktest::Scale --
#	The factor on a written table that puts the worst score of a table
#	check at 1 + m, the table's values rising (side up) or falling
#	(down): the first point to reach 1 + m as the factor moves away
#	from 1 sets it.
# Arguments: refs (Refs), side, m.
# Result: the factor.
proc checktest::Scale {refs side m} {
    set rel [zibel::spec limit unseen_worst_rel]
    set abs [zibel::spec limit unseen_worst_abs]
    set fs {}
    foreach y [dict get $refs ys] ref [dict get $refs refs] {
	set a [expr {max($rel * abs($ref), $abs)}]
	lappend fs [expr {$side eq "up" ? ($ref + (1 + $m) * $a) / $y : ($ref - (1 + $m) * $a) / $y}]
    }
    expr {$side eq "up" ? [tcl::mathfunc::min {*}$fs] : [tcl::mathfunc::max {*}$fs]}
}

# checktest::Ac --
#	A pin's AC capacitance as the entries check printed it.
proc checktest::Ac {rows cell view pin} {
    set d [dict get [Row $rows [list capacitance $cell $view $pin capacitance]] detail]
    if {![regexp {AC (\S+) pF} $d -> ac]} {
	error "no AC figure in \"$d\""
    }
    return $ac
}

# checktest::SetCap --
#	Writes a cell's Liberty file into a copy with one pin's capacitance
#	(the max of the char result) set.
proc checktest::SetCap {out cell view pin c} {
    set r [zibel::flow load $out typ $cell $view]
    dict set r caps $pin max $c
    Write $out $r
}

# checktest::Slurp --
# Result: the text of a file.
proc checktest::Slurp {file} {
    set f [open $file r]
    set t [read $f]
    close $f
    return $t
}

# checktest::Put --
#	Writes a text file.
proc checktest::Put {file text} {
    set f [open $file w]
    puts -nonewline $f $text
    close $f
}

checktest::Base $out

# --- 1. within and score -------------------------------------------------

set rel [zibel::spec limit unseen_worst_rel]
set abs [zibel::spec limit unseen_worst_abs]
set crel [zibel::spec limit cap_rel]
set cabs [zibel::spec limit cap_abs]
set prel [zibel::spec limit path_worst_rel]

test check-1.1 {within, unseen limits, relative regime (1 ns): just past fails, just inside passes, above and below} -body {
    list [expr {$rel * 1.0 > $abs}] \
	[lmap y {1.0501 1.0499 0.9499 0.9501} {zibel::check within $y 1.0 $rel $abs}]
} -result {1 {0 1 0 1}}

test check-1.2 {score, unseen limits, relative regime: |y - ref| / (rel |ref|)} -body {
    lmap y {1.0501 1.0499 0.9499 0.9501} {zibel::check score $y 1.0 $rel $abs}
} -match close -result {1.002 0.998 1.002 0.998}

test check-1.3 {within, unseen limits, absolute regime (10 ps, 2 ps dominates): just past fails, just inside passes} -body {
    list [expr {$rel * 0.01 < $abs}] \
	[lmap y {0.01202 0.01198 0.00798 0.00802} {zibel::check within $y 0.01 $rel $abs}]
} -result {1 {0 1 0 1}}

test check-1.4 {score, unseen limits, absolute regime: |y - ref| / abs} -body {
    lmap y {0.01202 0.01198 0.00798 0.00802} {zibel::check score $y 0.01 $rel $abs}
} -match close -result {1.01 0.99 1.01 0.99}

test check-1.5 {each term of the verdict: the relative term alone passes 1.0499 (abs alone would fail), the absolute term alone passes 0.01198 (rel alone would fail), past by less than the other term still fails (max, not sum)} -body {
    list [expr {abs(1.0499 - 1.0) > $abs}] [zibel::check within 1.0499 1.0 $rel $abs] \
	[expr {abs(0.01198 - 0.01) > $rel * 0.01}] [zibel::check within 0.01198 0.01 $rel $abs] \
	[expr {1.0501 - 1.0 - $rel < $abs}] [zibel::check within 1.0501 1.0 $rel $abs] \
	[expr {0.01202 - 0.01 - $abs < $rel * 0.01}] [zibel::check within 0.01202 0.01 $rel $abs]
} -result {1 1 1 1 1 0 1 0}

test check-1.6 {a negative reference is judged by its magnitude} -body {
    list [lmap y {-1.0501 -1.0499 -0.9499 -0.9501} {zibel::check within $y -1.0 $rel $abs}] \
	[zibel::check score -1.0501 -1.0 $rel $abs]
} -match glob -result {{0 1 0 1} 1.00*}

test check-1.7 {the limit itself passes: score exactly 1} -body {
    list [zibel::check within 2.5 2.0 0.25 0.1] [zibel::check score 2.5 2.0 0.25 0.1] \
	[zibel::check within 1.5 2.0 0.25 0.1] [zibel::check within 0.125 0.0 0.25 0.125] \
	[zibel::check score 0.125 0.0 0.25 0.125]
} -result {1 1.0 1 1 1.0}

test check-1.8 {within, capacitance limits, relative regime (10 fF)} -body {
    list [expr {$crel * 0.01 > $cabs}] \
	[lmap y {0.010501 0.010499 0.009499 0.009501} {zibel::check within $y 0.01 $crel $cabs}] \
	[lmap y {0.010501 0.010499 0.009499 0.009501} {format %.4f [zibel::check score $y 0.01 $crel $cabs]}]
} -result {1 {0 1 0 1} {1.0020 0.9980 1.0020 0.9980}}

test check-1.9 {within, capacitance limits, absolute regime (2 fF, 0.2 fF dominates)} -body {
    list [expr {$crel * 0.002 < $cabs}] \
	[lmap y {0.002202 0.002198 0.001798 0.001802} {zibel::check within $y 0.002 $crel $cabs}] \
	[lmap y {0.002202 0.002198 0.001798 0.001802} {format %.4f [zibel::check score $y 0.002 $crel $cabs]}]
} -result {1 {0 1 0 1} {1.0100 0.9900 1.0100 0.9900}}

test check-1.10 {within, path_worst_rel (relative only)} -body {
    list [lmap y {0.2201 0.2199 0.1799 0.1801} {zibel::check within $y 0.2 $prel 0}] \
	[lmap y {0.2201 0.2199 0.1799 0.1801} {format %.4f [zibel::check score $y 0.2 $prel 0]}]
} -result {{0 1 0 1} {1.0050 0.9950 1.0050 0.9950}}

test check-1.11 {within agrees with score <= 1 on every case above} -body {
    set bad {}
    foreach {ref r a} [list 1.0 $rel $abs 0.01 $rel $abs -1.0 $rel $abs 0.01 $crel $cabs \
			   0.002 $crel $cabs 0.2 $prel 0] {
	foreach f {1.0501 1.0499 0.9499 0.9501 1.202 1.198 0.798 0.802 1.101 1.099 0.899 0.901} {
	    set y [expr {$ref * $f}]
	    if {[zibel::check within $y $ref $r $a] != ([zibel::check score $y $ref $r $a] <= 1)} {
		lappend bad [list $y $ref $r $a]
	    }
	}
    }
    set bad
} -result {}

# --- 2. kitmedian --------------------------------------------------------

set kmOut [checktest::Copy kitmedian]
set Lp [zibel::spec limit kit_median_plain]
set Lx [zibel::spec limit kit_median_extracted]

# checktest::KitCase --
#	Replaces one table of one arc by the kit's own table times f and
#	runs kitmedian.
# Result: {failing-keys near}: near is 1 when the planted row's value
#	is |f - 1| within 1e-6.
proc checktest::KitCase {out cell view id from to type f} {
    Restore $out
    set r [zibel::flow load $out typ $cell $view]
    Write $out [WithTable $r $id $type [Scaled [KitTable $cell $from $to $type] $f]]
    set rows [zibel::check kitmedian $out typ]
    set v [dict get [Row $rows [list kitmedian $cell $view $from->$to $type]] value]
    list [Failing $rows] [Near $v [expr {abs($f - 1)}] 1e-6]
}

test check-2.1 {kitmedian on the untouched copy: every row passes} -body {
    set rows [zibel::check kitmedian $kmOut typ]
    list [llength $rows] [checktest::Failing $rows]
} -result {20 {}}

test check-2.2 {kitmedian, plain: the kit's table of sg13g2_nand2_2 B->Y cell_fall times (1 + L + 0.002) fails alone, median L + 0.002} -body {
    checktest::KitCase $kmOut sg13g2_nand2_2 plain B_Y B Y cell_fall [expr {1 + $Lp + 0.002}]
} -result {{{kitmedian sg13g2_nand2_2 plain B->Y cell_fall}} 1}

test check-2.3 {kitmedian, plain: times (1 + L - 0.002) passes} -body {
    checktest::KitCase $kmOut sg13g2_nand2_2 plain B_Y B Y cell_fall [expr {1 + $Lp - 0.002}]
} -result {{} 1}

test check-2.4 {kitmedian, plain: times (1 - L - 0.002) fails alone (other side)} -body {
    checktest::KitCase $kmOut sg13g2_nand2_2 plain B_Y B Y cell_fall [expr {1 - $Lp - 0.002}]
} -result {{{kitmedian sg13g2_nand2_2 plain B->Y cell_fall}} 1}

test check-2.5 {kitmedian, plain: times (1 - L + 0.002) passes} -body {
    checktest::KitCase $kmOut sg13g2_nand2_2 plain B_Y B Y cell_fall [expr {1 - $Lp + 0.002}]
} -result {{} 1}

test check-2.6 {kitmedian, extracted: the kit's table of sg13g2_inv_1 A->Y rise_transition times (1 + L + 0.002) fails alone} -body {
    checktest::KitCase $kmOut sg13g2_inv_1 extracted A_Y A Y rise_transition [expr {1 + $Lx + 0.002}]
} -result {{{kitmedian sg13g2_inv_1 extracted A->Y rise_transition}} 1}

test check-2.7 {kitmedian, extracted: times (1 + L - 0.002) passes} -body {
    checktest::KitCase $kmOut sg13g2_inv_1 extracted A_Y A Y rise_transition [expr {1 + $Lx - 0.002}]
} -result {{} 1}

test check-2.8 {kitmedian, extracted: times (1 - L - 0.002) fails alone (other side)} -body {
    checktest::KitCase $kmOut sg13g2_inv_1 extracted A_Y A Y rise_transition [expr {1 - $Lx - 0.002}]
} -result {{{kitmedian sg13g2_inv_1 extracted A->Y rise_transition}} 1}

test check-2.9 {kitmedian, extracted: times (1 - L + 0.002) passes} -body {
    checktest::KitCase $kmOut sg13g2_inv_1 extracted A_Y A Y rise_transition [expr {1 - $Lx + 0.002}]
} -result {{} 1}

test check-2.10 {kitmedian judges the extracted view by kit_median_extracted: the plain limit's plant (1 + L_plain - 0.002) fails there} -body {
    checktest::KitCase $kmOut sg13g2_inv_1 extracted A_Y A Y rise_transition [expr {1 + $Lp - 0.002}]
} -result {{{kitmedian sg13g2_inv_1 extracted A->Y rise_transition}} 1}

# --- 3. unseen -----------------------------------------------------------

set unOut [checktest::Copy unseen]
set unKey {unseen sg13g2_nand2_2 plain B_Y cell_fall}

# checktest::UnseenCase --
#	Scales sg13g2_nand2_2 B_Y cell_fall and runs the unseen check.
# Result: {failing-keys value-of-the-planted-row}.
proc checktest::UnseenCase {out f} {
    Restore $out
    ScaleTables $out sg13g2_nand2_2 plain B_Y [list cell_fall $f]
    set rows [zibel::check unseen $out typ]
    list [Failing $rows] [dict get [Row $rows {unseen sg13g2_nand2_2 plain B_Y cell_fall}] value]
}

test check-3.1 {unseen on the untouched copy: every row passes} -body {
    set rows [zibel::check unseen $unOut typ]
    list [llength $rows] [checktest::Failing $rows]
} -result {20 {}}

test check-3.2 {unseen: sg13g2_nand2_2 B_Y cell_fall times 1.2 fails alone} -body {
    lassign [checktest::UnseenCase $unOut 1.2] bad v
    list $bad [expr {$v > 1}]
} -result [list [list $unKey] 1]

test check-3.3 {unseen: times 0.8 fails alone (other side)} -body {
    lassign [checktest::UnseenCase $unOut 0.8] bad v
    list $bad [expr {$v > 1}]
} -result [list [list $unKey] 1]

test check-3.4 {unseen: times 1.01 passes} -body {
    lassign [checktest::UnseenCase $unOut 1.01] bad v
    list $bad [expr {$v <= 1}]
} -result {{} 1}

test check-3.5 {unseen: the check decks' ngspice values at the unseen points of the arc (reference for 3.6 to 3.9)} -body {
    checktest::Restore $unOut
    set unRefs [checktest::Refs unseen $unOut sg13g2_nand2_2 plain B_Y cell_fall]
    list [llength [dict get $unRefs ys]] [llength [dict get $unRefs refs]] \
	[expr {[checktest::Scale $unRefs up 0] > 1}] [expr {[checktest::Scale $unRefs down 0] < 1}]
} -result {20 20 1 1}

test check-3.6 {unseen: scaled to a worst score of 1.02 above fails alone, value 1.02} -body {
    lassign [checktest::UnseenCase $unOut [checktest::Scale $unRefs up 0.02]] bad v
    list $bad [checktest::Near $v 1.02 0.003]
} -result [list [list $unKey] 1]

test check-3.7 {unseen: scaled to a worst score of 0.98 above passes} -body {
    lassign [checktest::UnseenCase $unOut [checktest::Scale $unRefs up -0.02]] bad v
    list $bad [checktest::Near $v 0.98 0.003]
} -result {{} 1}

test check-3.8 {unseen: scaled to a worst score of 1.02 below fails alone} -body {
    lassign [checktest::UnseenCase $unOut [checktest::Scale $unRefs down 0.02]] bad v
    list $bad [checktest::Near $v 1.02 0.003]
} -result [list [list $unKey] 1]

test check-3.9 {unseen: scaled to a worst score of 0.98 below passes} -body {
    lassign [checktest::UnseenCase $unOut [checktest::Scale $unRefs down -0.02]] bad v
    list $bad [checktest::Near $v 0.98 0.003]
} -result {{} 1}

# --- 4. entries ----------------------------------------------------------

set enOut [checktest::Copy entries]

test check-4.1 {entries on the untouched copy: every row passes; 15 capacitance, 4 function, 5 sense, 20 table rows} -body {
    set enRows [zibel::check entries $enOut typ]
    list [checktest::Failing $enRows] [checktest::Count $enRows capacitance] \
	[checktest::Count $enRows function] [checktest::Count $enRows sense] \
	[checktest::Count $enRows table]
} -result {{} 15 4 5 20}

# checktest::CapCase --
#	Sets one pin's written capacitance and runs entries.
# Result: {failing-keys value-of-the-pin's-capacitance-row}.
proc checktest::CapCase {out cell view pin c} {
    Restore $out
    SetCap $out $cell $view $pin $c
    set rows [zibel::check entries $out typ]
    list [Failing $rows] [dict get [Row $rows [list capacitance $cell $view $pin capacitance]] value]
}

set capKey {capacitance sg13g2_nand2_2 plain B capacitance}
set capAbsKey {capacitance sg13g2_inv_1 plain A capacitance}

test check-4.2 {capacitance: sg13g2_nand2_2 B written at 1.06 times its AC value fails alone} -body {
    set acB [checktest::Ac $enRows sg13g2_nand2_2 plain B]
    lindex [checktest::CapCase $enOut sg13g2_nand2_2 plain B [expr {1.06 * $acB}]] 0
} -result [list $capKey]

test check-4.3 {capacitance: at 0.94 times fails alone (other side)} -body {
    lindex [checktest::CapCase $enOut sg13g2_nand2_2 plain B [expr {0.94 * $acB}]] 0
} -result [list $capKey]

test check-4.4 {capacitance: at 1.03 times passes} -body {
    lindex [checktest::CapCase $enOut sg13g2_nand2_2 plain B [expr {1.03 * $acB}]] 0
} -result {}

test check-4.5 {capacitance, relative regime: AC (1 + 1.02 cap_rel) fails alone, score 1.02} -body {
    lassign [checktest::CapCase $enOut sg13g2_nand2_2 plain B [expr {$acB * (1 + 1.02 * $crel)}]] bad v
    list [expr {$crel * $acB > $cabs}] $bad [checktest::Near $v 1.02 0.002]
} -result [list 1 [list $capKey] 1]

test check-4.6 {capacitance, relative regime: AC (1 + 0.98 cap_rel) passes, score 0.98} -body {
    lassign [checktest::CapCase $enOut sg13g2_nand2_2 plain B [expr {$acB * (1 + 0.98 * $crel)}]] bad v
    list $bad [checktest::Near $v 0.98 0.002]
} -result {{} 1}

test check-4.7 {capacitance, relative regime: AC (1 - 1.02 cap_rel) fails alone} -body {
    lassign [checktest::CapCase $enOut sg13g2_nand2_2 plain B [expr {$acB * (1 - 1.02 * $crel)}]] bad v
    list $bad [checktest::Near $v 1.02 0.002]
} -result [list [list $capKey] 1]

test check-4.8 {capacitance, relative regime: AC (1 - 0.98 cap_rel) passes} -body {
    lassign [checktest::CapCase $enOut sg13g2_nand2_2 plain B [expr {$acB * (1 - 0.98 * $crel)}]] bad v
    list $bad [checktest::Near $v 0.98 0.002]
} -result {{} 1}

test check-4.9 {capacitance, absolute regime (sg13g2_inv_1 plain A, cap_abs dominates): AC + 1.02 cap_abs fails alone} -body {
    set acA [checktest::Ac $enRows sg13g2_inv_1 plain A]
    lassign [checktest::CapCase $enOut sg13g2_inv_1 plain A [expr {$acA + 1.02 * $cabs}]] bad v
    list [expr {$crel * $acA < $cabs}] $bad [checktest::Near $v 1.02 0.002]
} -result [list 1 [list $capAbsKey] 1]

test check-4.10 {capacitance, absolute regime: AC + 0.98 cap_abs passes, though more than cap_rel off} -body {
    set c [expr {$acA + 0.98 * $cabs}]
    lassign [checktest::CapCase $enOut sg13g2_inv_1 plain A $c] bad v
    list [expr {($c - $acA) / $acA > $crel}] $bad [checktest::Near $v 0.98 0.002]
} -result {1 {} 1}

test check-4.11 {capacitance, absolute regime: AC - 1.02 cap_abs fails alone} -body {
    lassign [checktest::CapCase $enOut sg13g2_inv_1 plain A [expr {$acA - 1.02 * $cabs}]] bad v
    list $bad [checktest::Near $v 1.02 0.002]
} -result [list [list $capAbsKey] 1]

test check-4.12 {capacitance, absolute regime: AC - 0.98 cap_abs passes} -body {
    lassign [checktest::CapCase $enOut sg13g2_inv_1 plain A [expr {$acA - 0.98 * $cabs}]] bad v
    list $bad [checktest::Near $v 0.98 0.002]
} -result {{} 1}

test check-4.13 {timing_sense: one arc's sense flipped (sg13g2_nand2_2 B->Y) fails alone} -body {
    checktest::Restore $enOut
    set r [zibel::flow load $enOut typ sg13g2_nand2_2 plain]
    set arcs [dict get $r arcs]
    set i [checktest::ArcIndex $r B_Y]
    set a [lindex $arcs $i]
    dict set a arc sense positive_unate
    lset arcs $i $a
    dict set r arcs $arcs
    checktest::Write $enOut $r
    set rows [zibel::check entries $enOut typ]
    list [checktest::Failing $rows] \
	[dict get [checktest::Row $rows {sense sg13g2_nand2_2 plain B->Y timing_sense}] detail]
} -result {{{sense sg13g2_nand2_2 plain B->Y timing_sense}} {written positive_unate, measured negative_unate}}

test check-4.14 {function: one output's function wrong (sg13g2_nand2_2 Y as !(A|B)) fails alone, wrong at two vectors} -body {
    checktest::Restore $enOut
    set r [zibel::flow load $enOut typ sg13g2_nand2_2 plain]
    dict set r logic functions Y "!(A|B)"
    checktest::Write $enOut $r
    set rows [zibel::check entries $enOut typ]
    list [checktest::Failing $rows] \
	[dict get [checktest::Row $rows {function sg13g2_nand2_2 plain Y function}] value]
} -result {{{function sg13g2_nand2_2 plain Y function}} 2}

# checktest::TableCase --
#	Scales one table of one arc and runs entries.
# Result: {failing-keys value-of-the-planted-row}.
proc checktest::TableCase {out cell view id type f} {
    Restore $out
    ScaleTables $out $cell $view $id [list $type $f]
    set rows [zibel::check entries $out typ]
    list [Failing $rows] [dict get [Row $rows [list table $cell $view $id $type]] value]
}

set tabKey {table sg13g2_buf_8 plain A_X cell_fall}

test check-4.15 {table: sg13g2_nand2_2 A_Y rise_transition times 1.2 fails alone} -body {
    lassign [checktest::TableCase $enOut sg13g2_nand2_2 plain A_Y rise_transition 1.2] bad v
    list $bad [expr {$v > 1}]
} -result {{{table sg13g2_nand2_2 plain A_Y rise_transition}} 1}

test check-4.16 {table: the check decks' ngspice values at the grid points of sg13g2_buf_8 A_X (reference for 4.17 to 4.20)} -body {
    checktest::Restore $enOut
    set tabRefs [checktest::Refs table $enOut sg13g2_buf_8 plain A_X cell_fall]
    list [llength [dict get $tabRefs ys]] [expr {[checktest::Scale $tabRefs up 0] > 1}] \
	[expr {[checktest::Scale $tabRefs down 0] < 1}]
} -result {4 1 1}

test check-4.17 {table: sg13g2_buf_8 A_X cell_fall scaled to a worst score of 1.02 above fails alone} -body {
    lassign [checktest::TableCase $enOut sg13g2_buf_8 plain A_X cell_fall [checktest::Scale $tabRefs up 0.02]] bad v
    list $bad [checktest::Near $v 1.02 0.002]
} -result [list [list $tabKey] 1]

test check-4.18 {table: scaled to 0.98 above passes} -body {
    lassign [checktest::TableCase $enOut sg13g2_buf_8 plain A_X cell_fall [checktest::Scale $tabRefs up -0.02]] bad v
    list $bad [checktest::Near $v 0.98 0.002]
} -result {{} 1}

test check-4.19 {table: scaled to 1.02 below fails alone} -body {
    lassign [checktest::TableCase $enOut sg13g2_buf_8 plain A_X cell_fall [checktest::Scale $tabRefs down 0.02]] bad v
    list $bad [checktest::Near $v 1.02 0.002]
} -result [list [list $tabKey] 1]

test check-4.20 {table: scaled to 0.98 below passes} -body {
    lassign [checktest::TableCase $enOut sg13g2_buf_8 plain A_X cell_fall [checktest::Scale $tabRefs down -0.02]] bad v
    list $bad [checktest::Near $v 0.98 0.002]
} -result {{} 1}

# --- 5. path -------------------------------------------------------------

set paOut [checktest::Copy path]
set riseKey {path chain4 plain in->out {input rise}}
set fallKey {path chain4 plain in->out {input fall}}

# checktest::PathFigures --
#	From a path row's detail: OpenSTA's path delay, ngspice's, and
#	OpenSTA's delay of stage u3 (sg13g2_buf_8).
proc checktest::PathFigures {row} {
    set d [dict get $row detail]
    if {![regexp {OpenSTA (\S+) ns, ngspice (\S+) ns} $d -> y ref]
	|| ![regexp {u3 ([0-9.]+)/} $d -> u3]} {
	error "cannot read the path row's detail \"$d\""
    }
    list $y $ref $u3
}

# checktest::PathScale --
#	The factor on sg13g2_buf_8's delay table of an edge that puts the
#	path error at e, the path slower (up) or faster (down) than ngspice.
#	Only stage u3's delay moves, by its OpenSTA delay times (factor - 1).
proc checktest::PathScale {figures side e} {
    lassign $figures y ref d
    set want [expr {$side eq "up" ? $ref * (1 + $e) : $ref * (1 - $e)}]
    expr {1 + ($want - $y) / $d}
}

# checktest::PathCase --
#	Scales sg13g2_buf_8's cell_rise and cell_fall and runs the path
#	check.
# Result: {failing-keys rise-value fall-value}.
proc checktest::PathCase {out fr ff} {
    Restore $out
    ScaleTables $out sg13g2_buf_8 plain A_X [list cell_rise $fr cell_fall $ff]
    set rows [zibel::check path $out typ]
    list [Failing $rows] [dict get [Row $rows {path chain4 plain in->out {input rise}}] value] \
	[dict get [Row $rows {path chain4 plain in->out {input fall}}] value]
}

test check-5.1 {path on the untouched copy: both edges pass} -body {
    set rows [zibel::check path $paOut typ]
    set paFig [dict create rise [checktest::PathFigures [checktest::Row $rows $riseKey]] \
	fall [checktest::PathFigures [checktest::Row $rows $fallKey]]]
    list [llength $rows] [checktest::Failing $rows]
} -result {2 {}}

test check-5.2 {path: sg13g2_buf_8 cell_rise and cell_fall times 2 fail both edges} -body {
    lassign [checktest::PathCase $paOut 2 2] bad vr vf
    list $bad [expr {$vr > $prel}] [expr {$vf > $prel}]
} -result [list [list $fallKey $riseKey] 1 1]

test check-5.3 {path: cell_rise alone times 2 fails the rising input alone} -body {
    lassign [checktest::PathCase $paOut 2 1] bad vr vf
    list $bad [expr {$vr > $prel}] [expr {$vf <= $prel}]
} -result [list [list $riseKey] 1 1]

test check-5.4 {path: scaled to an error of path_worst_rel + 0.002, slower, fails both edges} -body {
    lassign [checktest::PathCase $paOut [checktest::PathScale [dict get $paFig rise] up [expr {$prel + 0.002}]] \
	[checktest::PathScale [dict get $paFig fall] up [expr {$prel + 0.002}]]] bad vr vf
    list $bad [checktest::Near $vr [expr {$prel + 0.002}] 5e-4] [checktest::Near $vf [expr {$prel + 0.002}] 5e-4]
} -result [list [list $fallKey $riseKey] 1 1]

test check-5.5 {path: scaled to path_worst_rel - 0.002, slower, passes} -body {
    lassign [checktest::PathCase $paOut [checktest::PathScale [dict get $paFig rise] up [expr {$prel - 0.002}]] \
	[checktest::PathScale [dict get $paFig fall] up [expr {$prel - 0.002}]]] bad vr vf
    list $bad [checktest::Near $vr [expr {$prel - 0.002}] 5e-4] [checktest::Near $vf [expr {$prel - 0.002}] 5e-4]
} -result {{} 1 1}

test check-5.6 {path: scaled to path_worst_rel + 0.002, faster, fails both edges} -body {
    lassign [checktest::PathCase $paOut [checktest::PathScale [dict get $paFig rise] down [expr {$prel + 0.002}]] \
	[checktest::PathScale [dict get $paFig fall] down [expr {$prel + 0.002}]]] bad vr vf
    list $bad [checktest::Near $vr [expr {$prel + 0.002}] 5e-4] [checktest::Near $vf [expr {$prel + 0.002}] 5e-4]
} -result [list [list $fallKey $riseKey] 1 1]

test check-5.7 {path: scaled to path_worst_rel - 0.002, faster, passes} -body {
    lassign [checktest::PathCase $paOut [checktest::PathScale [dict get $paFig rise] down [expr {$prel - 0.002}]] \
	[checktest::PathScale [dict get $paFig fall] down [expr {$prel - 0.002}]]] bad vr vf
    list $bad [checktest::Near $vr [expr {$prel - 0.002}] 5e-4] [checktest::Near $vf [expr {$prel - 0.002}] 5e-4]
} -result {{} 1 1}

# checktest::Garbled --
#	A copy of sta/chain4.v (same file name, so the same top module) with
#	one change.
# Result: its path.
proc checktest::Garbled {name from to} {
    variable tmp
    global root
    set text [Slurp [file join $root sta chain4.v]]
    if {[string first $from $text] < 0} {
	error "\"$from\" is not in sta/chain4.v"
    }
    set file [file join $tmp $name chain4.v]
    file mkdir [file dirname $file]
    Put $file [string map [list $from $to] $text]
    return $file
}

test check-5.8 {path: a chain whose stage u3 names nocell is an error, not rows} -setup {
    checktest::Restore $paOut
} -body {
    set v [checktest::Garbled nocell "sg13g2_buf_8   u3" "nocell u3"]
    list [catch {zibel::check path $paOut typ $v} msg opt] [lindex [dict get $opt -errorcode] 0]
} -result {1 ZIBEL}

test check-5.9 {path: a chain with one instance line broken (no closing ");") is an error} -setup {
    checktest::Restore $paOut
} -body {
    set v [checktest::Garbled broken ".X(n3));" ".X(n3)"]
    list [catch {zibel::check path $paOut typ $v} msg opt] [lindex [dict get $opt -errorcode] 0]
} -result {1 ZIBEL}

test check-5.10 {path: a chain whose last stage names nocell is an error naming the Verilog file and line} -setup {
    checktest::Restore $paOut
} -body {
    set v [checktest::Garbled nocell4 "sg13g2_inv_1   u4" "nocell u4"]
    list [catch {zibel::check path $paOut typ $v} msg opt] [lindex [dict get $opt -errorcode] 0] \
	[expr {[string first "$v, line 11" $msg] >= 0}]
} -result {1 ZIBEL 1}

test check-5.11 {path: a missing Liberty file of the path is an error that names it} -setup {
    checktest::Restore $paOut
    file delete [zibel::flow libfile $paOut typ sg13g2_buf_8 plain]
} -body {
    list [catch {zibel::check path $paOut typ} msg opt] [dict get $opt -errorcode] $msg
} -cleanup {
    checktest::Restore $paOut
} -result [list 1 [list ZIBEL CHECK MISSING [zibel::flow libfile $paOut typ sg13g2_buf_8 plain]] \
	       "Liberty file [zibel::flow libfile $paOut typ sg13g2_buf_8 plain] of the path is missing"]

# --- 6. the pin capacitance written: the greater of rise and fall ----------

test check-6.1 {capacities: rise the smaller, max is fall} -body {
    zibel::char::capacities 0.003 0.004
} -result {rise 0.003 fall 0.004 max 0.004}

test check-6.2 {capacities: fall the smaller, max is rise} -body {
    zibel::char::capacities 0.004 0.003
} -result {rise 0.004 fall 0.003 max 0.004}

test check-6.3 {pincap builds each pin's capacitances with capacities} -body {
    regexp {\[capacities \$rise \$fall\]} [info body zibel::char::pincap]
} -result 1

test check-6.4 {every char result of the main job: max is the greater of rise and fall} -body {
    set bad {}
    foreach cell [zibel::flow spine] {
	foreach view [zibel::flow views $cell] {
	    dict for {pin c} [dict get [zibel::flow load $out typ $cell $view] caps] {
		if {[dict get $c max] != max([dict get $c rise], [dict get $c fall])} {
		    lappend bad "$cell $view $pin"
		}
	    }
	}
    }
    set bad
} -result {}

test check-6.5 {every written input pin: capacitance is the greater of rise_capacitance and fall_capacitance} -body {
    set bad {}
    set n 0
    foreach cell [zibel::flow spine] {
	foreach view [zibel::flow views $cell] {
	    dict for {pin c} [dict get [zibel::check libcell [zibel::flow libfile $out typ $cell $view]] inputs] {
		incr n
		if {[dict get $c capacitance] != max([dict get $c rise], [dict get $c fall])} {
		    lappend bad "$cell $view $pin $c"
		}
	    }
	}
    }
    list $n $bad
} -result {5 {}}

# --- 7. the timed-path constraints (section 4.6) ---------------------------

# checktest::Commands --
#	The commands of a Tcl or SDC file: its lines that are neither blank
#	nor comments, trimmed.
proc checktest::Commands {file} {
    set out {}
    foreach l [split [Slurp $file] \n] {
	set l [string trim $l]
	if {$l ne {} && [string index $l 0] ne "#"} {
	    lappend out $l
	}
    }
    return $out
}

# checktest::Sdc --
#	One command of sta/chain.sdc of the form "CMD VALUE [get_ports P]".
# Result: {value port}; an error when the command is not there once in
#	that form.
proc checktest::Sdc {cmd} {
    global root
    set form {\s+(\S+)\s+\[get_ports\s+(\S+)\]$}
    set hits {}
    foreach l [Commands [file join $root sta chain.sdc]] {
	if {[lindex [split $l] 0] eq $cmd} {
	    if {![regexp ^$cmd$form $l -> v p]} {
		error "cannot read \"$l\""
	    }
	    lappend hits [list $v $p]
	}
    }
    if {[llength $hits] != 1} {
	error "sta/chain.sdc has $cmd [llength $hits] times"
    }
    lindex $hits 0
}

test check-7.1 {sta/chain.sdc sets exactly the input transition and the load} -body {
    lmap l [checktest::Commands [file join $root sta chain.sdc]] {lindex [split $l] 0}
} -result {set_input_transition set_load}

test check-7.2 {set_input_transition is the specification's, on the path's input} -body {
    lassign [checktest::Sdc set_input_transition] v p
    list [expr {$v == [dict get [zibel::spec sdc] input_transition]}] $v $p
} -result {1 0.05 in}

test check-7.3 {set_load is the specification's, on the path's output} -body {
    lassign [checktest::Sdc set_load] v p
    list [expr {$v == [dict get [zibel::spec sdc] load]}] $v $p
} -result {1 0.02 out}

test check-7.4 {no set_timing_derate outside comments in sta/*.tcl, sta/*.sdc, lib/zibel/*.tcl, but the derate table of spec.tcl, which holds 1.0} -body {
    set hits {}
    foreach f [lsort [concat [glob -directory [file join $root sta] *.tcl *.sdc] \
			  [glob -directory [file join $root lib zibel] *.tcl]]] {
	foreach l [checktest::Commands $f] {
	    if {[string first set_timing_derate $l] >= 0} {
		lappend hits [list [file tail $f] [regsub -all {\s+} $l " "]]
	    }
	}
    }
    list $hits [dict get [zibel::spec derates] set_timing_derate]
} -result {{{spec.tcl {set_timing_derate 1.0}}} 1.0}

test check-7.5 {every derate of the specification is 1.0, and the written files carry slew_derate_from_library 1.0} -body {
    set lib [zibel::liberty read [zibel::flow libfile $out typ sg13g2_buf_8 plain]]
    list [lsort -unique [dict values [zibel::spec derates]]] \
	[expr {[zibel::liberty attr $lib slew_derate_from_library] == 1.0}]
} -result {1.0 1}

# --- 8. the list of unmet figures (section 4.7) ----------------------------

# checktest::Whats --
#	What the rows of the unmet list name, where the name matches a
#	pattern (its first group).
proc checktest::Whats {rows re} {
    set out {}
    foreach r $rows {
	if {[regexp $re [lindex $r 0] -> x]} {
	    lappend out $x
	}
    }
    return $out
}

test check-8.1 {the unmet list of the main job names the five corners not run} -body {
    set unmet [zibel::unmet rows $out]
    checktest::Whats $unmet {^corner (\S+)$}
} -result {slow fast typ_hv slow_hv fast_hv}

test check-8.2 {it names the faults not built: F5, F6 and F7} -body {
    checktest::Whats [zibel::unmet rows $out] {^fault (\S+)$}
} -result {F5 F6 F7}

test check-8.3 {it names each cell of section 3.4 not built, once, and no cell of the spine} -body {
    set why [lmap r [zibel::unmet rows $out] {
	if {[lindex $r 0] ne "Zibel specification, section 3.4"} continue
	lindex $r 1
    }]
    set res {}
    foreach c {"BiCMOS buffer x1" "BiCMOS buffer x4" sg13g2_inv_1 sg13g2_inv_4 sg13g2_buf_8
	sg13g2_nand2_2 sg13g2_nor3_1 sg13g2_a21oi_1 sg13g2_mux2_1 sg13g2_xnor2_1} {
	set n 0
	foreach w $why {
	    if {[regexp "\\m$c\\M" $w]} {
		incr n
	    }
	}
	lappend res [list $c $n]
    }
    set res
} -result {{{BiCMOS buffer x1} 1} {{BiCMOS buffer x4} 1} {sg13g2_inv_1 0} {sg13g2_inv_4 1} {sg13g2_buf_8 0} {sg13g2_nand2_2 0} {sg13g2_nor3_1 1} {sg13g2_a21oi_1 1} {sg13g2_mux2_1 1} {sg13g2_xnor2_1 1}}

test check-8.4 {the main job measured the spine: no "not measured" row; its left-out rows are those of omitted.txt} -body {
    set unmet [zibel::unmet rows $out]
    list [llength [lsearch -all -glob -index 1 $unmet "not measured*"]] \
	[expr {[llength [lsearch -all -glob -index 1 $unmet "left out of the Liberty file*"]]
	       == [llength [zibel::flow omitted $out typ]]}]
} -result {0 1}

set umOut [checktest::Copy unmet]

test check-8.5 {an arc written to omitted.txt stands on the list with its error} -setup {
    file copy -force [file join $out typ checks.txt] [file join $umOut typ checks.txt]
    checktest::Put [file join $umOut typ omitted.txt] \
	"[list sg13g2_buf_8 plain A_X {cell_rise worst 1.20 of the allowance: worst at 0.5 ns, 0.1 pF}]\n"
} -body {
    set unmet [zibel::unmet rows $umOut]
    list [lsearch -all -inline -glob -index 1 $unmet "left out*"] \
	[llength [lsearch -all -glob -index 1 $unmet "not measured*"]]
} -result {{{{sg13g2_buf_8 plain A_X at typ} {left out of the Liberty file: cell_rise worst 1.20 of the allowance: worst at 0.5 ns, 0.1 pF}}} 0}

test check-8.6 {with checks.txt removed the spine stands on the list as not measured} -setup {
    file delete [file join $umOut typ checks.txt]
} -body {
    set unmet [zibel::unmet rows $umOut]
    set hits [lsearch -all -inline -glob -index 1 $unmet "not measured*"]
    list [llength $hits] [lindex $hits 0 0] \
	[string match "*[file join $umOut typ checks.txt] is missing*" [lindex $hits 0 1]]
} -result {1 {spine at typ} 1}

# ---- 9. The effort check: g and p of each arc and edge, and tau ----------

# checktest::EffortRefs --
#	The arc-check deck's delays at the effort check's points of one arc
#	and edge, and the effort line's values there.
# Result: dict hs ys refs.
proc checktest::EffortRefs {out cell view id edge} {
    set c [zibel::spec corner typ]
    set r [zibel::flow load $out typ $cell $view]
    set a [lindex [dict get $r arcs] [ArcIndex $r $id]]
    set pts [zibel::check::EffortPoints $r]
    set sub [zibel::check::Sub [dict get $r netlist] $cell]
    set jobs [zibel::check::CheckJobs $sub $r [dict get $a arc] $c $pts effrefs_$id]
    set res [zibel::run batch $jobs -dir [file join $out typ runs effrefs_$id] -progress 0]
    set sim [zibel::check::Measured $jobs $res [dict get $c vdd]]
    set l [dict get $a lines cell_$edge]
    set hs [lmap p $pts {expr {[lindex $p 1] / [dict get $a cin]}}]
    dict create hs $hs refs [dict get $sim cell_$edge] \
	ys [lmap h $hs {expr {[dict get $l a] + [dict get $l b] * $h}}]
}

# checktest::ScaleLine --
#	Scales the effort line (a and b) of one arc and edge of a char
#	result in a copy, and saves it.
proc checktest::ScaleLine {out cell view id edge k} {
    set r [zibel::flow load $out typ $cell $view]
    set i [ArcIndex $r $id]
    set a [lindex [dict get $r arcs] $i]
    foreach key {a b} {
	dict set a lines cell_$edge $key [expr {$k * [dict get $a lines cell_$edge $key]}]
    }
    dict set r arcs [lreplace [dict get $r arcs] $i $i $a]
    zibel::flow save $out $r
}

set efOut [checktest::Copy effort]
set efRows [zibel::check effort $efOut typ]
set efLimit [zibel::spec limit unseen_worst_rel]

test check-9.1 {effort on the untouched copy: 10 rows of g and p and one of tau, all pass} -body {
    list [llength $efRows] [checktest::Failing $efRows]
} -result {11 {}}

set efRefs [checktest::EffortRefs $efOut sg13g2_nand2_2 plain B_Y fall]
set efHi 0.0
set efLo 1e9
foreach y [dict get $efRefs ys] ref [dict get $efRefs refs] {
    set efHi [expr {max($efHi, $y / $ref)}]
    set efLo [expr {min($efLo, $y / $ref)}]
}

# checktest::EffortCase --
#	The effort check after scaling nand2_2 B_Y's fall line by k.
proc checktest::EffortCase {out k} {
    set c [Copy effort_case]
    ScaleLine $c sg13g2_nand2_2 plain B_Y fall $k
    set rows [zibel::check effort $c typ]
    list [Failing $rows] [dict get [Row $rows {effort sg13g2_nand2_2 plain B_Y {g, p fall}}] value]
}

test check-9.2 {effort: nand2_2 B_Y's fall line scaled to a worst error of L + 0.002 above fails alone} -body {
    lassign [checktest::EffortCase $efOut [expr {(1 + $efLimit + 0.002) / $efHi}]] bad v
    list $bad [checktest::Near $v [expr {$efLimit + 0.002}] 1e-6]
} -result {{{effort sg13g2_nand2_2 plain B_Y {g, p fall}}} 1}

test check-9.3 {effort: scaled to L - 0.002 above passes} -body {
    lassign [checktest::EffortCase $efOut [expr {(1 + $efLimit - 0.002) / $efHi}]] bad v
    list $bad [checktest::Near $v [expr {$efLimit - 0.002}] 1e-6]
} -result {{} 1}

test check-9.4 {effort: scaled to L + 0.002 below fails alone (other side)} -body {
    lassign [checktest::EffortCase $efOut [expr {(1 - $efLimit - 0.002) / $efLo}]] bad v
    list $bad [checktest::Near $v [expr {$efLimit + 0.002}] 1e-6]
} -result {{{effort sg13g2_nand2_2 plain B_Y {g, p fall}}} 1}

test check-9.5 {effort: scaled to L - 0.002 below passes} -body {
    lassign [checktest::EffortCase $efOut [expr {(1 - $efLimit + 0.002) / $efLo}]] bad v
    list $bad [checktest::Near $v [expr {$efLimit - 0.002}] 1e-6]
} -result {{} 1}

test check-9.6 {effort: a rise line written for the fall line (a swapped edge) fails} -body {
    set c [checktest::Copy effort_swap]
    set r [zibel::flow load $c typ sg13g2_nand2_2 plain]
    set i [checktest::ArcIndex $r A_Y]
    set a [lindex [dict get $r arcs] $i]
    dict set a lines cell_fall [dict get $a lines cell_rise]
    dict set r arcs [lreplace [dict get $r arcs] $i $i $a]
    zibel::flow save $c $r
    checktest::Failing [zibel::check effort $c typ]
} -result {{effort sg13g2_nand2_2 plain A_Y {g, p fall}}}

# tau is judged against the mean slope of sg13g2_inv_1's two largest
# effort-check loads in the independent runs; the plant scales the slope
# b of both of its lines so that tau lands just past or just inside.
set tauR [zibel::flow load $efOut typ sg13g2_inv_1 plain]
set tau0 [zibel::flow tau $tauR]
set slopes {}
foreach edge {rise fall} {
    set rf [checktest::EffortRefs $efOut sg13g2_inv_1 plain A_Y $edge]
    lassign [lrange [dict get $rf hs] end-1 end] h1 h2
    lassign [lrange [dict get $rf refs] end-1 end] d1 d2
    lappend slopes [expr {($d2 - $d1) / ($h2 - $h1)}]
}
set tauInd [expr {0.5 * ([lindex $slopes 0] + [lindex $slopes 1])}]

# checktest::TauCase --
#	The tau row after scaling the slopes of sg13g2_inv_1's lines by k.
proc checktest::TauCase {out k} {
    set c [Copy tau_case]
    set r [zibel::flow load $c typ sg13g2_inv_1 plain]
    set a [lindex [dict get $r arcs] 0]
    foreach edge {rise fall} {
	dict set a lines cell_$edge b [expr {$k * [dict get $a lines cell_$edge b]}]
    }
    dict set r arcs [list $a]
    zibel::flow save $c $r
    set row [Row [zibel::check effort $c typ] {effort sg13g2_inv_1 plain A_Y tau}]
    list [dict get $row pass] [dict get $row value]
}

test check-9.7 {tau: the written tau agrees with the independent slopes} -body {
    expr {abs($tau0 - $tauInd) / $tauInd <= $efLimit}
} -result 1

test check-9.8 {tau just past the limit above fails, just inside passes} -body {
    set up [checktest::TauCase $efOut [expr {$tauInd * (1 + $efLimit + 0.002) / $tau0}]]
    set in [checktest::TauCase $efOut [expr {$tauInd * (1 + $efLimit - 0.002) / $tau0}]]
    list [lindex $up 0] [checktest::Near [lindex $up 1] [expr {$efLimit + 0.002}] 1e-6] \
	[lindex $in 0] [checktest::Near [lindex $in 1] [expr {$efLimit - 0.002}] 1e-6]
} -result {0 1 1 1}

test check-9.9 {tau just past the limit below fails, just inside passes} -body {
    set dn [checktest::TauCase $efOut [expr {$tauInd * (1 - $efLimit - 0.002) / $tau0}]]
    set in [checktest::TauCase $efOut [expr {$tauInd * (1 - $efLimit + 0.002) / $tau0}]]
    list [lindex $dn 0] [checktest::Near [lindex $dn 1] [expr {$efLimit + 0.002}] 1e-6] \
	[lindex $in 0] [checktest::Near [lindex $in 1] [expr {$efLimit - 0.002}] 1e-6]
} -result {0 1 1 1}

test check-9.10 {effort: a char result without sg13g2_inv_1 (plain) cannot give tau: an error} -body {
    set c [checktest::Copy effort_notau]
    file delete [zibel::flow datafile $c typ sg13g2_inv_1 plain]
    list [catch {zibel::check effort $c typ} msg] [regexp {sg13g2_inv_1_plain\.dict is missing} $msg]
} -result {1 1}

file delete -force $checktest::tmp
cleanupTests
