# bench.tcl --
#
#	The benchmark of the spine: for each cell and view, the ngspice runs
#	(transients of the arc sweep) and the wall time of its
#	characterisation, beside a brute-force characterisation of
#	sg13g2_inv_1 on the kit's full 7 x 7 grid with both edges.  It prints
#	ratios; it judges nothing.  It also puts the brute-force 7 x 7 table
#	and the written table side by side at the unseen points of the
#	unseen check, as OpenSTA would interpolate each.
#
#	Data representation: the report is Markdown, OUT/CORNER/bench.md.

package require zibel::flow
package require zibel::cell
package require zibel::char
package require zibel::run
package require zibel::table
package require zibel::fit
package require zibel::spec
package require zibel::file
package require zibel::check

namespace eval zibel::bench {
    namespace export run
    namespace ensemble create
}

# zibel::bench::run --
#	Runs the benchmark on the char results of a finished "zibel run".
# Arguments: c, the corner dict of the job (zibel::main).
# Result: the report's path; the report is printed too.
proc zibel::bench::run {c} {
    set out [dict get $c out]
    set corner [dict get $c name]
    set rows {}
    foreach cell [zibel::flow spine] {
	foreach view [zibel::flow views $cell] {
	    set r [zibel::flow load $out $corner $cell $view]
	    lappend rows [list $cell $view [llength [dict get $r arcs]] [dict get $r runs] [dict get $r seconds]]
	}
    }
    # Brute force: sg13g2_inv_1, plain, every point of the kit's grid.
    set r [zibel::flow load $out $corner sg13g2_inv_1 plain]
    set dir [file join [dict get $c dir] runs bench_brute]
    file delete -force $dir
    set t0 [clock milliseconds]
    set sub [zibel::cell netlist sg13g2_inv_1 plain $dir]
    set logic [zibel::cell logic $sub plain $c $dir]
    set caps [zibel::char pincap $sub $logic $c $dir]
    set kidx [zibel::char kitindex sg13g2_inv_1 $c]
    set arc [lindex [dict get $logic arcs] 0]
    set cin [dict get $caps [dict get $arc in] max]
    set jobs [zibel::char arcjobs $sub $logic $arc $c [dict get $kidx index_1] \
	[dict get $kidx index_2] $cin brute]
    set res [zibel::run batch $jobs -dir $dir -label "brute force sg13g2_inv_1"]
    set pts [zibel::char points $jobs $res $arc [dict get $c vdd] $dir]
    set brute [expr {([clock milliseconds] - $t0) / 1000.0}]
    set bruteRuns [expr {[llength [dict get $kidx index_1]] * [llength [dict get $kidx index_2]]}]
    # The brute-force tables and the written ones at the unseen points.
    # The references are the sign-off's direct runs at its unseen points.
    set file [zibel::flow libfile $out $corner sg13g2_inv_1 plain]
    set j [zibel::check prepared [zibel::check judged $out $corner sg13g2_inv_1 plain $file bench]]
    set la [lindex [dict get $j info arcs] 0]
    lassign [zibel::check indexes $la] i1 i2
    set upts [zibel::check unseenpoints $i1 $i2]
    set sim [zibel::check reference $j $la $upts bench_unseen]
    set rel [zibel::spec limit unseen_worst_rel]
    set abs [zibel::spec limit unseen_worst_abs]
    set cmp {}
    foreach type {cell_rise cell_fall rise_transition fall_transition} {
	set bt [Grid [dict get $pts $type] [dict get $kidx index_1] [dict get $kidx index_2]]
	set wt [dict get $la tables $type]
	set sb {}
	set sw {}
	foreach p $upts ref [dict get $sim $type] {
	    lappend sb [zibel::check score [zibel::table lookup $bt {*}$p] $ref $rel $abs]
	    lappend sw [zibel::check score [zibel::table lookup $wt {*}$p] $ref $rel $abs]
	}
	lappend cmp [list $type [lindex [zibel::fit worst $sb] 0] [lindex [zibel::fit worst $sw] 0]]
    }
    set mine [lindex $rows 0]
    set t "# Zibel benchmark at $corner\n\n"
    append t "Made by `bin/zibel bench -corner $corner` after `bin/zibel run -corner $corner`,\n"
    append t "on [zibel::run cores] workers; wall times are of this one run.  A cell's wall time\n"
    append t "is its whole characterisation: truth table, pin capacitance, extraction (extracted\n"
    append t "view), the arc sweep (one ngspice process per input transition, looping over\n"
    append t "the loads), the fits and the written tables; the brute force's is its truth\n"
    append t "table, pin capacitance and sweep, with no fit.\n\n"
    append t "| cell | view | arcs | sweep transients | wall s |\n|---|---|---|---|---|\n"
    foreach row $rows {
	append t [format "| %s | %s | %d | %d | %.1f |\n" {*}$row]
    }
    append t [format "| sg13g2_inv_1 brute force, kit 7 x 7 grid | plain | 1 | %d | %.1f |\n" $bruteRuns $brute]
    append t "\nRatios, Zibel's sg13g2_inv_1 (plain) over brute force:\n"
    append t [format "transients %.2f, wall time %.2f.\n\n" \
	[expr {double([lindex $mine 3]) / $bruteRuns}] [expr {[lindex $mine 4] / $brute}]]
    append t "Worst error at the [llength $upts] unseen points of the unseen check, as a\n"
    append t "fraction of max(unseen_worst_rel x value, unseen_worst_abs) (at most 1 passes),\n"
    append t "bilinear look-up in the brute-force 7 x 7 table against Zibel's written table:\n\n"
    append t "| table | brute force 7 x 7 | Zibel | ratio |\n|---|---|---|---|\n"
    foreach row $cmp {
	lassign $row type b w
	append t [format "| %s | %.3f | %.3f | %.2f |\n" $type $b $w [expr {$b / $w}]]
    }
    set file [zibel::file write [file join [dict get $c dir] bench.md] $t]
    puts -nonewline $t
    return $file
}

# zibel::bench::Grid --
#	A table from points that lie on a grid.
proc zibel::bench::Grid {pts i1 i2} {
    set rows {}
    foreach s $i1 {
	set row {}
	foreach c $i2 {
	    set v {}
	    foreach p $pts {
		if {[lindex $p 0] == $s && abs([lindex $p 1] - $c) <= 1e-9 * $c} {
		    set v [lindex $p 2]
		}
	    }
	    if {$v eq {}} {
		return -code error -errorcode {ZIBEL BENCH GRID} "no brute-force point at $s ns, $c pF"
	    }
	    lappend row $v
	}
	lappend rows $row
    }
    dict create index_1 $i1 index_2 $i2 values $rows
}

package provide zibel::bench 0.1
