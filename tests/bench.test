# bench.test --
#
#	Tests of zibel::bench on the main job's results (tests/common.tcl),
#	run on a copy of its OUT/typ (data, plain, extracted; the extracted
#	view's netlist copied beside them) so that the project's out/ is not
#	changed: the report bench.md has a row per cell and view, the brute
#	force's row with the kit's 7 x 7 = 49 transients, the two ratios,
#	and the table of worst errors at the unseen points against the
#	figures computed here from the bench's own inputs (the brute-force
#	points, the unseen points and the sign-off's direct runs, kept by
#	execution traces while the bench ran, and the written Liberty file);
#	Grid builds a table from points on a grid and fails on a missing
#	point.

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel

namespace eval benchtest {
    variable tmp [file join /tmp zibel-bench-test-[pid]]
    file delete -force $tmp
    file mkdir $tmp
    variable spine [zibeltest::spine]
    variable out [dict get $spine out]
    variable copy [file join $tmp out]
}

# benchtest::Copy --
#	Copies data, plain and extracted of the main job's OUT/typ into a
#	fresh OUT.  A char result whose netlist lies in the main job's run
#	folder (the extracted view) gets a copy of that netlist beside it.
# Arguments: out, the main job's OUT; copy, the new OUT.
proc benchtest::Copy {out copy} {
    file mkdir [file join $copy typ]
    foreach d {data plain extracted} {
	file copy [file join $out typ $d] [file join $copy typ $d]
    }
    set runs [file join [file normalize $out] typ runs]
    foreach cell [zibel::flow spine] {
	foreach view [zibel::flow views $cell] {
	    set r [zibel::flow load $copy typ $cell $view]
	    set n [file normalize [dict get $r netlist]]
	    if {[string first $runs/ $n] == 0} {
		set c [file join $copy typ netlist ${cell}_$view.spice]
		file mkdir [file dirname $c]
		file copy $n $c
		dict set r netlist $c
		zibel::flow save $copy $r
	    }
	}
    }
    return $copy
}

# benchtest::Stamp --
#	What the bench could change in the project's OUT/typ: whether
#	bench.md and runs/bench_brute exist, and their times.
proc benchtest::Stamp {out} {
    lmap f [list [file join $out typ bench.md] [file join $out typ runs bench_brute]] {
	expr {[file exists $f] ? [file mtime $f] : "none"}
    }
}


# benchtest::Rows --
#	The rows of the Markdown table in a report whose header starts with
#	a given first cell.
# Result: list of rows, each a list of its cells (trimmed).
proc benchtest::Rows {text first} {
    set rows {}
    set in 0
    foreach line [split $text \n] {
	if {[string match "| $first |*" $line]} {
	    set in 1
	    continue
	}
	if {$in && [string match "|---*" $line]} {
	    continue
	}
	if {$in && [string match "|*" $line]} {
	    lappend rows [lmap c [lrange [split $line |] 1 end-1] {string trim $c}]
	} elseif {$in} {
	    break
	}
    }
    return $rows
}

# benchtest::Keep --
#	An execution trace (leave) that keeps what a command of the bench
#	returned, for the tests to recompute the bench's figures from its
#	own inputs: kept is a dict, command name -> list of {words result}.
proc benchtest::Keep {name cmd code result op} {
    variable kept
    if {$code == 0} {
	dict lappend kept $name [list $cmd $result]
    }
}

namespace eval benchtest {
    # The bench's inputs, as it takes them: the brute-force points
    # (zibel::char points), the unseen points and the sign-off's direct
    # runs there (zibel::check unseenpoints, reference).
    variable kept {}
    variable traced {
	::zibel::char::points points
	::zibel::check::unseenpoints unseen
	::zibel::check::reference reference
    }
    foreach {cmd name} $traced {
	trace add execution $cmd leave [list benchtest::Keep $name]
    }
    variable before [Stamp $out]
    Copy $out $copy
    variable t0 [clock milliseconds]
    variable report [zibel::bench run [zibeltest::corner typ $copy]]
    foreach {cmd name} $traced {
	trace remove execution $cmd leave [list benchtest::Keep $name]
    }
    variable seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    variable text [zibeltest::slurp $report]
}

test bench-1.1 {run returns OUT/typ/bench.md of the copy; the project's out/ is not changed} -body {
    list [expr {$benchtest::report eq [file join $benchtest::copy typ bench.md]}] \
	[file isfile $benchtest::report] \
	[file isdirectory [file join $benchtest::copy typ runs bench_brute]] \
	[expr {[benchtest::Stamp $benchtest::out] eq $benchtest::before}]
} -result {1 1 1 1}

test bench-1.2 {a row per cell and view, with its arcs and sweep transients} -body {
    set rows [lrange [benchtest::Rows $benchtest::text cell] 0 end-1]
    set res {}
    foreach row $rows {
	lassign $row cell view arcs runs wall
	set r [zibel::flow load $benchtest::copy typ $cell $view]
	lappend res [list $cell $view [expr {$arcs == [llength [dict get $r arcs]]}] \
	    [expr {$runs == [dict get $r runs]}] [string is double -strict $wall]]
    }
    set res
} -result {{sg13g2_inv_1 plain 1 1 1} {sg13g2_inv_1 extracted 1 1 1} {sg13g2_buf_8 plain 1 1 1} {sg13g2_nand2_2 plain 1 1 1} {zibel_bicmos_x1 plain 1 1 1} {zibel_bicmos_x4 plain 1 1 1}}

test bench-1.3 {the brute force's row: sg13g2_inv_1 on the kit's 7 x 7 grid, 49 transients} -body {
    set row [lindex [benchtest::Rows $benchtest::text cell] end]
    lassign $row name view arcs runs wall
    list $name $view $arcs $runs [expr {$wall > 0}]
} -result {{sg13g2_inv_1 brute force, kit 7 x 7 grid} plain 1 49 1}

test bench-1.4 {the ratios: two numbers, transients the plain inverter's over 49} -body {
    set lines [split $benchtest::text \n]
    set i [lsearch -glob $lines "Ratios*"]
    set ok [regexp {^transients (\d+\.\d\d), wall time (\d+\.\d\d)\.$} [lindex $lines $i+1] -> tr wt]
    set runs [dict get [zibel::flow load $benchtest::copy typ sg13g2_inv_1 plain] runs]
    list [expr {$i >= 0}] $ok [expr {$tr == [format %.2f [expr {$runs / 49.0}]]}] [expr {$wt > 0}]
} -result {1 1 1 1}

# benchtest::Written --
#	One table of the first timing group of a Liberty file, read here
#	from the text: index_1, index_2 and the rows of values.
# Result: {index_1 index_2 rows}; an error when the table is not there.
proc benchtest::Written {file type} {
    set text [zibeltest::slurp $file]
    set at [string first "$type (" $text]
    if {$at < 0} {
	error "$file: no $type table"
    }
    set end [string first ");" $text [string first "values (" $text $at]]
    set body [string range $text $at $end]
    if {![regexp {index_1 \("([^"]*)"\)} $body -> i1]
	|| ![regexp {index_2 \("([^"]*)"\)} $body -> i2]} {
	error "$file: $type has no index"
    }
    set v [string range $body [string first "values (" $body] end]
    set rows [lmap r [regexp -all -inline {"[^"]*"} $v] {split [string trim $r {"}] ,}]
    list [split $i1 ,] [split $i2 ,] $rows
}

# benchtest::Bilinear --
#	Bilinear interpolation in a table at a point inside its index.
# Arguments: i1, i2, rows (rows following i1); x1, x2.
proc benchtest::Bilinear {i1 i2 rows x1 x2} {
    set i [expr {[llength $i1] - 2}]
    while {$i > 0 && $x1 < [lindex $i1 $i]} {
	incr i -1
    }
    set j [expr {[llength $i2] - 2}]
    while {$j > 0 && $x2 < [lindex $i2 $j]} {
	incr j -1
    }
    set a [expr {($x1 - [lindex $i1 $i]) / double([lindex $i1 $i+1] - [lindex $i1 $i])}]
    set b [expr {($x2 - [lindex $i2 $j]) / double([lindex $i2 $j+1] - [lindex $i2 $j])}]
    expr {(1 - $a) * (1 - $b) * [lindex $rows $i $j] + (1 - $a) * $b * [lindex $rows $i $j+1]
	+ $a * (1 - $b) * [lindex $rows $i+1 $j] + $a * $b * [lindex $rows $i+1 $j+1]}
}

# benchtest::Brute --
#	The brute-force table of one type from its points {s c y}: the
#	axes are the points' own input transitions and loads.
# Result: {i1 i2 rows}; an error when a pair of the axes has no point.
proc benchtest::Brute {pts} {
    set i1 [lsort -real -unique [lmap p $pts {lindex $p 0}]]
    set i2 [lsort -real -unique [lmap p $pts {lindex $p 1}]]
    set rows {}
    foreach s $i1 {
	set row {}
	foreach c $i2 {
	    set y [lmap p $pts {
		if {[lindex $p 0] != $s || [lindex $p 1] != $c} continue
		lindex $p 2
	    }]
	    if {[llength $y] != 1} {
		error "[llength $y] brute-force points at $s ns, $c pF"
	    }
	    lappend row [lindex $y 0]
	}
	lappend rows $row
    }
    list $i1 $i2 $rows
}

# benchtest::Figures --
#	The worst errors that the bench's report should show, computed here
#	from the bench's own inputs (kept while it ran): per table, the
#	greatest over the unseen points of |y - ref| / max(rel |ref|, abs),
#	y looked up bilinearly in the brute-force 7 x 7 table and in the
#	written table, ref the sign-off's direct run there.
# Result: dict type -> {brute written npoints nbrute}.
proc benchtest::Figures {} {
    variable kept
    variable copy
    set pts [lindex [dict get $kept points] 0 1]
    set upts [lindex [dict get $kept unseen] 0 1]
    set sim {}
    foreach k [dict get $kept reference] {
	if {[lindex $k 0 end] eq "bench_unseen"} {
	    set sim [lindex $k 1]
	}
    }
    set rel [zibel::spec limit unseen_worst_rel]
    set abs [zibel::spec limit unseen_worst_abs]
    set file [zibel::flow libfile $copy typ sg13g2_inv_1 plain]
    set res {}
    foreach type {cell_rise cell_fall rise_transition fall_transition} {
	set bt [Brute [dict get $pts $type]]
	set wt [Written $file $type]
	set b 0.0
	set w 0.0
	foreach p $upts ref [dict get $sim $type] {
	    set allow [expr {max($rel * abs($ref), $abs)}]
	    set b [expr {max($b, abs([Bilinear {*}$bt {*}$p] - $ref) / $allow)}]
	    set w [expr {max($w, abs([Bilinear {*}$wt {*}$p] - $ref) / $allow)}]
	}
	dict set res $type [list $b $w [llength $upts] [llength [dict get $pts $type]]]
    }
    return $res
}

test bench-1.5 {the worst errors: brute force, Zibel and their ratio as computed here from the bench's own inputs} -body {
    # The bench ran once (its brute-force points, unseen points and
    # direct runs were kept while it ran); each table's row must show
    # the greatest score over the 20 unseen points of bilinear look-up in
    # the brute-force table built here from the 49 points and in the
    # written table read here from the Liberty file, and their ratio, as
    # printed (3 and 2 decimals).  A column of the least score, of
    # another table, the two columns swapped, or a ratio the other way up
    # differs.
    set fig [benchtest::Figures]
    set res {}
    foreach row [benchtest::Rows $benchtest::text table] {
	lassign $row type b w ratio
	lassign [dict get $fig $type] fb fw n nb
	lappend res [list $type $n $nb [expr {abs($b - $fb) <= 0.0005 + 1e-9}] \
	    [expr {abs($w - $fw) <= 0.0005 + 1e-9}] [expr {abs($ratio - $fb / $fw) <= 0.005 + 1e-9}]]
    }
    set res
} -result {{cell_rise 20 49 1 1 1} {cell_fall 20 49 1 1 1} {rise_transition 20 49 1 1 1} {fall_transition 20 49 1 1 1}}

test bench-1.5.1 {the worst errors computed here differ between the two tables and between the four types, so that a swap shows} -body {
    # Were the brute force's and Zibel's worst alike, a swap of the
    # columns would pass bench-1.5; were two types' alike, a swap of
    # rows.  Printed to 3 decimals, they must differ by more than the
    # rounding.
    set fig [benchtest::Figures]
    set bs [lmap {t v} $fig {format %.3f [lindex $v 0]}]
    set ws [lmap {t v} $fig {format %.3f [lindex $v 1]}]
    list [llength [lsort -unique $bs]] [llength [lsort -unique $ws]] \
	[llength [lmap b $bs w $ws {if {$b eq $w} continue; set b}]]
} -result {4 4 4}

test bench-1.6 {the report that run printed is the file's text} -body {
    # bench.md starts with its title and the number of unseen points is
    # the unseen check's.
    list [string match "# Zibel benchmark at typ\n*" $benchtest::text] \
	[regexp {Worst error at the (\d+) unseen points} $benchtest::text -> n] [expr {$n > 0}]
} -result {1 1 1}

# --- Grid ---------------------------------------------------------------------

test bench-2.1 {Grid: a table from points in any order, rows following index_1} -body {
    set pts {{0.2 0.01 4.0} {0.1 0.05 2.0} {0.2 0.05 5.0} {0.1 0.01 1.0} {0.3 0.01 7.0} {0.3 0.05 8.0}}
    zibel::bench::Grid $pts {0.1 0.2 0.3} {0.01 0.05}
} -result {index_1 {0.1 0.2 0.3} index_2 {0.01 0.05} values {{1.0 2.0} {4.0 5.0} {7.0 8.0}}}

test bench-2.2 {Grid: a load that differs by rounding only still finds its point} -body {
    set pts [list {0.1 0.01 1.0} [list 0.1 [expr {0.05 * (1 + 1e-12)}] 2.0]]
    dict get [zibel::bench::Grid $pts {0.1} {0.01 0.05}] values
} -result {{1.0 2.0}}

test bench-2.3 {Grid: a missing grid point is ZIBEL BENCH GRID naming it} -body {
    set pts {{0.1 0.01 1.0} {0.1 0.05 2.0} {0.2 0.01 4.0}}
    zibel::bench::Grid $pts {0.1 0.2} {0.01 0.05}
} -returnCodes error -errorCode {ZIBEL BENCH GRID} -result {no brute-force point at 0.2 ns, 0.05 pF}

test bench-2.4 {Grid: a point at a load off the grid by more than rounding is missing} -body {
    set pts {{0.1 0.01 1.0} {0.1 0.0501 2.0}}
    zibel::bench::Grid $pts {0.1} {0.01 0.05}
} -returnCodes error -errorCode {ZIBEL BENCH GRID} -match glob -result *

file delete -force $benchtest::tmp
cleanupTests
