# flow.test --
#
#	The main job end to end: "bin/zibel run" characterises the spine and
#	the two BiCMOS buffers at typ, writes their Liberty files and signs
#	them off, makes the npn13G2 tables, and measures the buffers' own
#	figures; the gates of every check are read back from the rows it
#	wrote.

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel

set run [zibeltest::spine]
set out [dict get $run out]
set root $zibeltest::root

# Count of rows by check.
proc Count {rows check} {
    set n 0
    foreach r $rows {
	if {[dict get $r check] eq $check} {
	    incr n
	}
    }
    return $n
}

test flow-1.1 {the main job exits 0: every gate passed} -body {
    dict get $run status
} -result 0

test flow-1.2 {it prints every figure with its limit and the closing count} -body {
    set o [dict get $run output]
    list [regexp {check\s+cell\s+view\s+arc\s+item\s+value\s+limit\s+verdict} $o] \
	[regexp {checks: \d+ passed, 0 failed} $o]
} -result {1 1}

test flow-1.4 {it prints one line per stage of the timed path, delay and transition, both input edges: the first stage at path_worst_rel, those driven by a cell at the class bound with the ramp-driven figure} -body {
    set o [dict get $run output]
    set item {(cell_rise|cell_fall|rise_transition|fall_transition)}
    set fig {sta [0-9.]+ ns, ngspice [0-9.]+ ns, error [-+][0-9.]+ %}
    list [regexp -all -line "^path u1 sg13g2_inv_1 A->Y $item: $fig, limit 10 %\$" $o] \
	[regexp -all -line "^path u\[2-4\] sg13g2_\\w+ \\S+->\\S+ $item: $fig, limit 20 % \\(class bound, driven by u\[1-3\]'s real output: ngspice driven by a linear ramp of the same transition \[0-9.\]+ ns, sta against it \[-+\]\[0-9.\]+ %, limit 10 %\\)\$" $o]
} -result {4 12}

test flow-1.3 {the six Liberty files are written afresh} -body {
    lmap {cell view} {sg13g2_inv_1 plain sg13g2_inv_1 extracted sg13g2_buf_8 plain sg13g2_nand2_2 plain
	zibel_bicmos_x1 plain zibel_bicmos_x4 plain} {
	file exists [zibel::flow libfile $out typ $cell $view]
    }
} -result {1 1 1 1 1 1}

set rows [zibeltest::rows $out]

test flow-2.1 {every check has its rows: 7 arcs x 4 tables (the 5 of kit cells for the kit median), 7 pins x 3 capacitances, ...} -body {
    # An arc that missed is left out of its file (and on the unmet list):
    # the checks of written files have 4 rows fewer for it.
    set left [expr {4 * [llength [zibel::flow omitted $out typ]]}]
    list [expr {[Count $rows unseen] + $left}] [expr {[Count $rows grid] + $left}] \
	[expr {[Count $rows kitmedian] + $left}] \
	[Count $rows capacitance] [Count $rows function] \
	[expr {[Count $rows sense] + $left / 4}] [Count $rows effort] [Count $rows path] \
	[Count $rows library] [Count $rows opensta] [Count $rows yosys]
} -result {28 28 20 21 6 7 15 18 6 8 1}

test flow-2.4 {the effort fits are drawn: one picture per arc and edge} -body {
    llength [glob -nocomplain -directory [file join $out typ plots] *.png]
} -result 14

test flow-2.2 {every gate row passed (rows of arcs left out excepted)} -body {
    set bad {}
    foreach r $rows {
	if {![dict exists $r omitted] && ![dict get $r pass]} {
	    lappend bad $r
	}
    }
    set bad
} -result {}

test flow-2.3 {the report names tau and g and p of every arc and edge} -body {
    set t [zibeltest::slurp [file join $out typ report.md]]
    list [regexp {tau = [0-9.]+ ps} $t] [regexp -all {\| (rise|fall) \| [0-9.-]+ \| [0-9.-]+ \|} $t]
} -result {1 14}

test flow-3.1 {the header of a written file is the kit's header (section 2.1)} -body {
    set kit [zibel::liberty header [zibel::kit liberty [zibel::spec corner typ]]]
    set mine [zibel::liberty read [zibel::flow libfile $out typ sg13g2_buf_8 plain]]
    set diff {}
    foreach a [dict get $kit attrs] {
	lassign $a name kind value
	if {[zibel::liberty attr $mine $name] ne $value} {
	    lappend diff $name
	}
    }
    set diff
} -result {}

test flow-3.2 {every cell has pg_pin VDD and VSS and voltage_map} -body {
    lmap {cell view} {sg13g2_inv_1 plain sg13g2_inv_1 extracted sg13g2_buf_8 plain sg13g2_nand2_2 plain} {
	set lib [zibel::liberty read [zibel::flow libfile $out typ $cell $view]]
	set c [zibel::liberty group $lib cell $cell]
	list [llength [zibel::liberty groups $c pg_pin]] \
	    [llength [lsearch -all -index 0 [zibel::liberty attrs $lib] voltage_map]]
    }
} -result {{2 2} {2 2} {2 2} {2 2}}

# The extraction runs in every test session; its netlist is committed so
# that a change in it shows in review.  The two are compared as sets by
# zibel::extract compare (Magic numbers its devices as it goes and lists
# the coupling capacitors in an order that changes from run to run).
test flow-4.1 {Magic's extraction of sg13g2_inv_1 equals the committed one} -body {
    set fresh [file join $out typ runs sg13g2_inv_1_extracted extract sg13g2_inv_1.spice]
    set committed [file join $root tests cases extracted sg13g2_inv_1.spice]
    set n [zibel::extract read $fresh sg13g2_inv_1]
    list [zibel::extract compare $committed $fresh sg13g2_inv_1] \
	[dict size [dict get $n mos]] [expr {[dict size [dict get $n rc]] > 2}]
} -result {{} 2 1}

test flow-5.1 {a check whose Liberty file is missing fails and names it} -setup {
    set copy [file join [zibeltest::copy] out]
    file copy $out $copy
    file delete [zibel::flow libfile $copy typ sg13g2_nand2_2 plain]
} -body {
    catch {exec [info nameofexecutable] [file join $root bin zibel] check -out $copy} msg
    regexp {sg13g2_nand2_2\.lib is missing} $msg
} -cleanup {
    file delete -force [file dirname $copy]
} -result 1

test flow-5.2 {a garbled Liberty file fails the checks with its name and line} -setup {
    set copy [file join [zibeltest::copy] out]
    file copy $out $copy
    set lib [zibel::flow libfile $copy typ sg13g2_buf_8 plain]
    set t [zibeltest::slurp $lib]
    set f [open $lib w]
    puts $f [string range $t 0 [expr {[string length $t] / 2}]]
    close $f
} -body {
    catch {exec [info nameofexecutable] [file join $root bin zibel] check -out $copy} msg
    regexp {Liberty file \S+sg13g2_buf_8\.lib, line \d+} $msg
} -cleanup {
    file delete -force [file dirname $copy]
} -result 1

test flow-5.2.1 {bin/zibel cells -cells: an unknown cell is an error that names it, before any run} -body {
    set dir [file join /tmp zibel-flow-[pid] cells-subset]
    set a [catch {exec [info nameofexecutable] [file join $root bin zibel] cells \
	-out $dir -cells {sg13g2_inv_1 nocell}} ma]
    list $a [regexp {unknown cell "nocell"} $ma] [file exists $dir]
} -result {1 1 0}

test flow-5.3 {an unknown corner is an error that names the corner table} -body {
    catch {exec [info nameofexecutable] [file join $root bin zibel] char -corner nocorner -out /tmp/zibel-nowhere} msg
    regexp {unknown corner "nocorner"} $msg
} -result 1

test flow-5.4 {a missing characterisation result is an error that names it} -body {
    set copy [file join [zibeltest::copy] out]
    file copy $out $copy
    file delete [zibel::flow datafile $copy typ sg13g2_inv_1 plain]
    catch {exec [info nameofexecutable] [file join $root bin zibel] check -out $copy} msg
    file delete -force [file dirname $copy]
    regexp {sg13g2_inv_1_plain\.dict is missing} $msg
} -result 1

# One entry of a written table times 10, or times 0.1, fails "bin/zibel
# check".  In each run one entry in each of three cell files (the same
# entry in the cell's copy in its view's library file, so that the
# library file still equals the cell files), at two corners of a table
# and inside it; the cell file left untouched passes every row.
# tests/check.test plants every corner and the inside of each file, one
# file at a time, in the grid check itself.

# Plant --
#	A copy of the main job's results with entries planted, checked by
#	"bin/zibel check".
# Arguments: plants, list of {cell view from type pos factor}.
# Result: dict status rows.
proc Plant {plants} {
    global out root
    set copy [file join [zibeltest::copy] out]
    file copy $out $copy
    foreach p $plants {
	lassign $p cell view from type pos f
	zibeltest::entry [zibel::flow libfile $copy typ $cell $view] $cell $from $type $pos $f
	zibeltest::entry [zibel::flow libraryfile $copy typ $view] $cell $from $type $pos $f
    }
    set status [catch {exec [info nameofexecutable] [file join $root bin zibel] check -out $copy 2>@1} msg]
    # A check that failed leaves its rows in OUT/failed, the results in
    # place as they were.
    set rows [zibeltest::rows $copy [expr {$status ? "failed" : "place"}]]
    file delete -force [file dirname $copy]
    dict create status $status rows $rows
}

# Verdicts --
#	The failing grid rows, and the failing rows of cells and views that
#	hold no plant.
proc Verdicts {rows planted} {
    set bad {}
    set others {}
    foreach r $rows {
	if {[dict get $r pass]} {
	    continue
	}
	if {[dict get $r check] eq "grid"} {
	    lappend bad [list [dict get $r cell] [dict get $r view] [dict get $r arc] [dict get $r item]]
	}
	if {[list [dict get $r cell] [dict get $r view]] ni $planted} {
	    lappend others [list [dict get $r check] [dict get $r cell] [dict get $r view] [dict get $r arc]]
	}
    }
    list [lsort $bad] $others
}

test flow-6.1 {bin/zibel check fails when one entry is times 10 (corners first/first and last/last, and inside): the planted tables fail, sg13g2_inv_1 extracted passes} -body {
    set r [Plant {
	{sg13g2_inv_1 plain A cell_rise {first first} 10}
	{sg13g2_buf_8 plain A fall_transition {last last} 10}
	{sg13g2_nand2_2 plain B cell_fall {mid mid} 10}
    }]
    list [dict get $r status] [Verdicts [dict get $r rows] {{sg13g2_inv_1 plain} {sg13g2_buf_8 plain} {sg13g2_nand2_2 plain}}]
} -result {1 {{{sg13g2_buf_8 plain A->X fall_transition} {sg13g2_inv_1 plain A->Y cell_rise} {sg13g2_nand2_2 plain B->Y cell_fall}} {}}}

test flow-6.2 {bin/zibel check fails when one entry is times 0.1 (corners first/last and last/first, and inside): the planted tables fail, sg13g2_inv_1 plain passes} -body {
    set r [Plant {
	{sg13g2_inv_1 extracted A rise_transition {first last} 0.1}
	{sg13g2_nand2_2 plain A fall_transition {last first} 0.1}
	{sg13g2_buf_8 plain A cell_rise {mid mid} 0.1}
    }]
    list [dict get $r status] [Verdicts [dict get $r rows] {{sg13g2_inv_1 extracted} {sg13g2_buf_8 plain} {sg13g2_nand2_2 plain}}]
} -result {1 {{{sg13g2_buf_8 plain A->X cell_rise} {sg13g2_inv_1 extracted A->Y rise_transition} {sg13g2_nand2_2 plain A->Y fall_transition}} {}}}

# The npn13G2 tables (Zibel specification, section 3.1) that the main job
# makes at the three corners with an HBT section of their own, and their
# proofs (section 4.3).

test flow-7.1 {the main job writes the npn13G2 table afresh at typ, slow and fast, each with the header of the issue and ten rows} -body {
    lmap c {typ slow fast} {
	set lines [split [string trim [zibeltest::slurp [file join $out $c hbt npn13G2.tsv]]] \n]
	list $c [expr {[lindex $lines 0] eq [join {Nx Is_A n Ik_A beta0 C2 Ne Re_ohm Rc_ohm Cje0_F Vje_V Mje Cjc0_F Vjc_V Mjc tauf_s} \t]}] \
	    [lmap l [lrange $lines 1 end] {lindex [split $l \t] 0}]
    }
} -result {{typ 1 {1 2 3 4 5 6 7 8 9 10}} {slow 1 {1 2 3 4 5 6 7 8 9 10}} {fast 1 {1 2 3 4 5 6 7 8 9 10}}}

test flow-7.2 {it prints the proofs of each corner with their closing count, none failed} -body {
    set o [dict get $run output]
    lmap c {typ slow fast} {
	regexp "npn13G2 proofs at $c: \\d+ passed, 0 failed" $o
    }
} -result {1 1 1}

test flow-7.3 {every proof of every corner and Nx has its row and passed: Ic re-predicted, both capacitances, beta0 with C2 and Ne, Re, Rc, tauf} -body {
    set bad {}
    set count {}
    foreach c {typ slow fast} {
	set lines [split [string trim [zibeltest::slurp [file join $out $c hbt checks.txt]]] \n]
	foreach r [lrange $lines 0 end-1] {
	    dict incr count [dict get $r check]
	    if {![dict get $r pass]} {
		lappend bad $c $r
	    }
	}
	lappend bad [lindex $lines end]
    }
    list [lsort -stride 2 [dict get $count]] $bad
} -result {{beta-c2-ne 30 cap-bc 30 cap-be 30 ic-repredict 30 rc 30 re 30 tauf 30} {end end end}}

test flow-7.4 {the report of each corner holds the table and the pictures: Gummel, beta, capacitances and fT per Nx} -body {
    lmap c {typ slow fast} {
	set t [zibeltest::slurp [file join $out $c hbt report.md]]
	list [regexp {## Look-up table} $t] [regexp -all {plots/nx\d+_(gummel|beta|cap|ft)\.png} $t] \
	    [llength [glob -nocomplain -directory [file join $out $c hbt plots] *.png]]
    }
} -result {{1 40 40} {1 40 40} {1 40 40}}

test flow-7.5 {zibel::hbt lookup reads a figure of the written table} -body {
    set ik [zibel::hbt lookup typ 4 Ik_A $out]
    set row {}
    set t [zibeltest::slurp [file join $out typ hbt npn13G2.tsv]]
    foreach line [lrange [split [string trim $t] \n] 1 end] {
	if {[lindex [split $line \t] 0] eq "4"} {
	    set row [split $line \t]
	}
    }
    expr {$ik == [lindex $row 3] && $ik > 0}
} -result 1

test flow-7.6 {bin/zibel hbt: an unknown corner and a corner without a table of its own are errors that name them} -body {
    set a [catch {exec [info nameofexecutable] [file join $root bin zibel] hbt -corner nosuch \
	-out [file join /tmp zibel-flow-[pid] hbt-nosuch]} ma]
    set b [catch {exec [info nameofexecutable] [file join $root bin zibel] hbt -corner typ_hv \
	-out [file join /tmp zibel-flow-[pid] hbt-typ_hv]} mb]
    list $a [regexp {unknown corner "nosuch"} $ma] $b [regexp {corner "typ_hv" has no npn13G2 table} $mb]
} -result {1 1 1 1}

test flow-7.7 {the proofs over the three corners: one Nx of one corner planted at 2 x Ik, then 0.5 x Ik, fails that row alone while every other corner and Nx passes} -body {
    package require zibel::hbtcheck
    set tmp [file join /tmp zibel-flow-[pid] planted]
    set res {}
    foreach f {2.0 0.5} {
	file delete -force $tmp
	foreach c {typ slow fast} {
	    file mkdir [file join $tmp $c hbt]
	    set rows [zibel::hbt read [file join $out $c hbt npn13G2.tsv]]
	    if {$c eq "slow"} {
		set rows [lmap r $rows {
		    if {[dict get $r Nx] == 4} {
			dict set r Ik_A [expr {$f * [dict get $r Ik_A]}]
		    }
		    set r
		}]
	    }
	    zibel::hbt write [file join $tmp $c hbt npn13G2.tsv] $rows
	}
	set failing {}
	set passed 0
	foreach c {typ slow fast} {
	    foreach r [zibel::hbtcheck run $tmp $c] {
		if {[dict get $r pass]} {
		    incr passed
		} else {
		    lappend failing [list $c [dict get $r check] [dict get $r view] \
			[expr {[dict get $r value] > [dict get $r limit]}]]
		}
	    }
	}
	lappend res $failing $passed
    }
    file delete -force [file join /tmp zibel-flow-[pid]]
    set res
} -result {{{slow ic-repredict Nx=4 1}} 209 {{slow ic-repredict Nx=4 1}} 209}

# The BiCMOS buffers (Zibel specification, sections 3.2, 3.4, 3.5).

test flow-8.1 {each buffer's Liberty file: pg_pin, function !A, related_pin A, negative_unate, the four tables over at least sg13g2_buf_8's index range, no area} -body {
    set k [zibel::char kitindex sg13g2_buf_8 [zibeltest::corner typ]]
    lmap cell {zibel_bicmos_x1 zibel_bicmos_x4} {
	set lib [zibel::liberty read [zibel::flow libfile $out typ $cell plain]]
	set c [zibel::liberty group $lib cell $cell]
	set y [zibel::liberty group $c pin Y]
	set t [lindex [zibel::liberty groups $y timing] 0]
	set cover {}
	foreach type {cell_rise cell_fall rise_transition fall_transition} {
	    set tb [zibel::liberty table [zibel::liberty group $t $type]]
	    lappend cover [expr {[lindex [dict get $tb index_1] 0] <= [lindex [dict get $k index_1] 0]
		&& [lindex [dict get $tb index_1] end] >= [lindex [dict get $k index_1] end]
		&& [lindex [dict get $tb index_2] 0] <= [lindex [dict get $k index_2] 0]
		&& [lindex [dict get $tb index_2] end] >= [lindex [dict get $k index_2] end]}]
	}
	list [lmap g [zibel::liberty groups $c pg_pin] {lindex $g 1}] \
	    [zibel::liberty attr $y function] [zibel::liberty attr $t related_pin] \
	    [zibel::liberty attr $t timing_sense] $cover [catch {zibel::liberty attr $c area}]
    }
} -result {{{VDD VSS} !A A negative_unate {1 1 1 1} 1} {{VDD VSS} !A A negative_unate {1 1 1 1} 1}}

test flow-8.2 {the buffers' gates: unseen points (20 a table), every grid entry and the effort lines, all passed} -body {
    set res {}
    foreach r [zibeltest::rows $out] {
	if {[string match zibel_bicmos_* [dict get $r cell]] && [dict get $r check] in {unseen grid effort}} {
	    dict lappend res [dict get $r cell] [list [dict get $r check] [dict get $r item] [dict get $r pass]]
	}
    }
    dict map {cell v} $res {
	list [llength $v] [lsort -unique [lmap x $v {lindex $x 2}]]
    }
} -result {zibel_bicmos_x1 {10 1} zibel_bicmos_x4 {10 1}}

test flow-8.3 {the main job measures the buffers' figures and their sign-off passes every row, each kind present} -body {
    set lines [split [string trim [zibeltest::slurp [file join $out typ bicmos checks.txt]]] \n]
    set kinds {}
    set bad {}
    foreach r [lrange $lines 0 end-1] {
	dict incr kinds [dict get $r check]
	if {![dict get $r pass]} {
	    lappend bad $r
	}
    }
    list [lindex $lines end] [lsort [dict keys $kinds]] $bad \
	[file exists [file join $out typ bicmos figures.dict]] [file exists [file join $out typ bicmos report.md]] \
	[regexp {BiCMOS figures at typ: \d+ passed, 0 failed} [dict get $run output]]
} -result {end {bicmos-charge bicmos-crossing bicmos-delay bicmos-f0 bicmos-static bicmos-transition bicmos-vd} {} 1 1 1}

test flow-8.4 {it prints V_D and f0 of each buffer and where each beats sg13g2_buf_16, per output edge} -body {
    set o [dict get $run output]
    list [regexp -all -line {^zibel_bicmos_x[14] at typ: V_D 0\.\d+ V at [0-9.]+ pF, V_BE1\(0\) \S+ V, f0 [0-9.]+$} $o] \
	[regexp -all -line {^zibel_bicmos_x[14] faster than sg13g2_buf_16, output (rise|fall): .+$} $o]
} -result {2 4}

test flow-8.5 {bin/zibel bicmos: an unknown corner is an error that names it} -body {
    set a [catch {exec [info nameofexecutable] [file join $root bin zibel] bicmos -corner nosuch \
	-out [file join /tmp zibel-flow-[pid] bicmos-nosuch]} ma]
    list $a [regexp {nosuch} $ma]
} -result {1 1}

cleanupTests
