# bench.test --
#
#	Tests of zibel::bench on the main job's results (tests/common.tcl),
#	run on a copy of its OUT/typ (data, plain, extracted; the extracted
#	view's netlist copied beside them) so that the project's out/ is not
#	changed: the report bench.md has a row per cell and view, the brute
#	force's row with the kit's 7 x 7 = 49 transients, the two ratios,
#	and the table of worst errors at the unseen points; Grid builds a
#	table from points on a grid and fails on a missing point.

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require zibel
source [file join [file dirname [file normalize [info script]]] common.tcl]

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

# benchtest::Slurp --
# Result: the text of a file.
proc benchtest::Slurp {file} {
    set f [open $file r]
    set t [read $f]
    close $f
    return $t
}

# benchtest::Failure --
#	Runs a script that should fail.
# Result: {errorcode message}, or {{} "no error: result"}.
proc benchtest::Failure {script} {
    if {[catch {uplevel 1 $script} msg opt]} {
	return [list [dict get $opt -errorcode] $msg]
    }
    return [list {} "no error: $msg"]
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

namespace eval benchtest {
    variable before [Stamp $out]
    Copy $out $copy
    variable t0 [clock milliseconds]
    variable report [zibel::bench run $copy typ]
    variable seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    variable text [Slurp $report]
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

test bench-1.5 {the worst errors: four tables, brute force, Zibel and their ratio} -body {
    set res {}
    foreach row [benchtest::Rows $benchtest::text table] {
	lassign $row type b w ratio
	lappend res [list $type [expr {$b > 0 && $w > 0}] \
	    [expr {abs($ratio - $b / $w) <= 0.01 * $ratio + 0.01}]]
    }
    set res
} -result {{cell_rise 1 1} {cell_fall 1 1} {rise_transition 1 1} {fall_transition 1 1}}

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
    benchtest::Failure {zibel::bench::Grid $pts {0.1 0.2} {0.01 0.05}}
} -result {{ZIBEL BENCH GRID} {no brute-force point at 0.2 ns, 0.05 pF}}

test bench-2.4 {Grid: a point at a load off the grid by more than rounding is missing} -body {
    set pts {{0.1 0.01 1.0} {0.1 0.0501 2.0}}
    lindex [benchtest::Failure {zibel::bench::Grid $pts {0.1} {0.01 0.05}}] 0
} -result {ZIBEL BENCH GRID}

file delete -force $benchtest::tmp
cleanupTests
