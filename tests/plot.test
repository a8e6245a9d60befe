# plot.test --
#
#	Tests of zibel::plot on a small char result written for the test
#	(tests/cases/plot/char_inv.dict: the points of one arc of
#	sg13g2_inv_1, 7 input transitions x 5 loads per edge; the models and
#	effort lines are fitted here with zibel::effort): one PNG per arc and
#	edge, each a PNG file, with its gnuplot script and data beside it;
#	gnuplot missing from PATH, failing, or drawing nothing is an error.
#	And the four pictures of the npn13G2 extraction (zibel::plot hbt) of
#	one corner and Nx from a small copy of a run's output
#	(tests/cases/hbt_plot/, see its README), copied into a temporary
#	folder first: a missing or garbled data file is an error naming it,
#	a gnuplot that fails or draws nothing one naming the script.

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel

namespace eval plottest {
    variable here [file dirname [file normalize [info script]]]
    variable tmp [file join /tmp zibel-plot-test-[pid]]
    file delete -force $tmp
    file mkdir $tmp
    variable runs 0
    # The first eight bytes of every PNG file.
    variable signature [binary format H* 89504e470d0a1a0a]
}

# plottest::Result --
#	The test's char result with the models and effort lines that
#	zibel::char would fit to its points (h = C / cin; the line at the
#	fastest input transition).
# Result: a char result dict.
proc plottest::Result {} {
    variable here
    set r [zibeltest::slurp [file join $here cases plot char_inv.dict]]
    set y0 [expr {[zibel::spec limit unseen_worst_abs] / [zibel::spec limit unseen_worst_rel]}]
    set arcs {}
    foreach a [dict get $r arcs] {
	set cin [dict get $a cin]
	foreach type {cell_rise cell_fall} {
	    set pts [lmap p [dict get $a points $type] {
		lassign $p s c y
		list $s [expr {$c / $cin}] $y
	    }]
	    dict set a models $type [zibel::effort fit $pts $y0]
	    set smin [lindex [lsort -real [lmap p $pts {lindex $p 0}]] 0]
	    dict set a lines $type [zibel::effort line [lmap p $pts {
		if {[lindex $p 0] != $smin} continue
		set p
	    }]]
	}
	lappend arcs $a
    }
    dict set r arcs $arcs
    return $r
}

# plottest::Dir --
# Result: a fresh folder name under the test's folder (not made).
proc plottest::Dir {} {
    variable tmp
    variable runs
    file join $tmp plots[incr runs]
}

# plottest::Head --
# Result: the first n bytes of a file.
proc plottest::Head {file n} {
    set f [open $file rb]
    set b [read $f $n]
    close $f
    return $b
}


# plottest::WithPath --
#	Runs a script with PATH set to a value (zibeltest::withpath).
interp alias {} plottest::WithPath {} zibeltest::withpath

# plottest::FakeGnuplot --
#	A folder holding a shell script named gnuplot.
# Arguments: name, the folder's name; body, the script's shell text.
# Result: the folder.
proc plottest::FakeGnuplot {name body} {
    variable tmp
    set dir [file join $tmp $name]
    file mkdir $dir
    set f [open [file join $dir gnuplot] w]
    puts $f "#!/bin/sh\n$body"
    close $f
    file attributes [file join $dir gnuplot] -permissions 0755
    return $dir
}

# plottest::HbtCase --
#	A copy of tests/cases/hbt_plot/typ in a fresh folder under the test's
#	folder, and the row and other figures of its Nx = 1.
# Result: dict dir (the copy's typ/hbt folder), row, more.
proc plottest::HbtCase {} {
    variable here
    set top [Dir]
    file mkdir $top
    file copy [file join $here cases hbt_plot typ] $top
    set dir [file join $top typ hbt]
    set row [lindex [zibel::hbt read [file join $dir npn13G2.tsv]] 0]
    set more [lindex [zibeltest::slurp [file join $dir fits.dict]] 1]
    dict create dir $dir row $row more $more
}

# plottest::Hbt --
#	Runs zibel::plot hbt on a case of HbtCase.
# Result: its result.
proc plottest::Hbt {case} {
    zibel::plot hbt [dict get $case dir] 1 [dict get $case row] [dict get $case more]
}

test plot-1.1 {one PNG per arc and edge, named after cell, view, arc and table} -body {
    set dir [plottest::Dir]
    lmap f [zibel::plot effort [plottest::Result] $dir] {
	list [file tail $f] [expr {[file dirname $f] eq $dir}] [file isfile $f]
    }
} -result {{sg13g2_inv_1_plain_A_Y_cell_rise.png 1 1} {sg13g2_inv_1_plain_A_Y_cell_fall.png 1 1}}

test plot-1.2 {each picture starts with the PNG signature and holds more than it} -body {
    set dir [plottest::Dir]
    lmap f [zibel::plot effort [plottest::Result] $dir] {
	list [expr {[plottest::Head $f 8] eq $plottest::signature}] [expr {[file size $f] > 1000}]
    }
} -result {{1 1} {1 1}}

test plot-1.3 {two arcs: four pictures, each a PNG} -body {
    set r [plottest::Result]
    set a [lindex [dict get $r arcs] 0]
    dict set a arc id A_Y_B1
    dict lappend r arcs $a
    set dir [plottest::Dir]
    lmap f [zibel::plot effort $r $dir] {
	list [file tail $f] [expr {[plottest::Head $f 8] eq $plottest::signature}]
    }
} -result {{sg13g2_inv_1_plain_A_Y_cell_rise.png 1} {sg13g2_inv_1_plain_A_Y_cell_fall.png 1} {sg13g2_inv_1_plain_A_Y_B1_cell_rise.png 1} {sg13g2_inv_1_plain_A_Y_B1_cell_fall.png 1}}

test plot-1.4 {beside each picture its gnuplot script and data files} -body {
    set dir [plottest::Dir]
    zibel::plot effort [plottest::Result] $dir
    lsort [glob -tails -directory $dir *]
} -result {sg13g2_inv_1_plain_A_Y_cell_fall.gp sg13g2_inv_1_plain_A_Y_cell_fall.model sg13g2_inv_1_plain_A_Y_cell_fall.png sg13g2_inv_1_plain_A_Y_cell_fall.points sg13g2_inv_1_plain_A_Y_cell_rise.gp sg13g2_inv_1_plain_A_Y_cell_rise.model sg13g2_inv_1_plain_A_Y_cell_rise.png sg13g2_inv_1_plain_A_Y_cell_rise.points}

test plot-1.5 {the points file: a block per input transition, h = C / cin and the delay} -body {
    set dir [plottest::Dir]
    zibel::plot effort [plottest::Result] $dir
    set text [zibeltest::slurp [file join $dir sg13g2_inv_1_plain_A_Y_cell_rise.points]]
    set titles [regexp -all -inline -line {^"input \S+ ns"$} $text]
    # The first block: input 0.0186 ns, the load 0.0189 pF over cin 0.0037 pF.
    set first [lindex [split $text \n] 3]
    list [llength $titles] [lindex $titles 0] \
	[expr {abs([lindex $first 0] - 0.0189 / 0.0037) < 1e-9}] [lindex $first 1]
} -result {7 {"input 0.0186 ns"} 1 0.0432472}

test plot-1.6 {the script draws the effort line of the char result} -body {
    set dir [plottest::Dir]
    set r [plottest::Result]
    zibel::plot effort $r $dir
    set l [dict get [lindex [dict get $r arcs] 0] lines cell_fall]
    set gp [zibeltest::slurp [file join $dir sg13g2_inv_1_plain_A_Y_cell_fall.gp]]
    list [expr {[string first "[dict get $l a] + [dict get $l b] * x" $gp] >= 0}] \
	[expr {[string first "set output \"[file join $dir sg13g2_inv_1_plain_A_Y_cell_fall.png]\"" $gp] >= 0}]
} -result {1 1}

test plot-2.1 {gnuplot not on PATH is ZIBEL TOOL gnuplot, and no folder is made} -body {
    set empty [file join $plottest::tmp emptybin]
    file mkdir $empty
    set dir [plottest::Dir]
    plottest::WithPath $empty {
	set code [lindex [zibeltest::failure {zibel::plot effort [plottest::Result] $dir}] 0]
    }
    list $code [file exists $dir]
} -result {{ZIBEL TOOL gnuplot} 0}

test plot-2.2 {a gnuplot that fails is ZIBEL PLOT naming its script} -body {
    set bin [plottest::FakeGnuplot fail {echo "line 1: no such terminal" >&2; exit 1}]
    set dir [plottest::Dir]
    plottest::WithPath $bin:$::env(PATH) {
	lassign [zibeltest::failure {zibel::plot effort [plottest::Result] $dir}] code msg
    }
    set gp [file join $dir sg13g2_inv_1_plain_A_Y_cell_rise.gp]
    list [expr {$code eq [list ZIBEL PLOT $gp]}] [expr {[string first $gp $msg] >= 0}] \
	[string match "*no such terminal*" $msg] [file isfile $gp]
} -result {1 1 1 1}

test plot-2.3 {a gnuplot that exits 0 but draws nothing is ZIBEL PLOT naming its script} -body {
    set bin [plottest::FakeGnuplot quiet {exit 0}]
    set dir [plottest::Dir]
    plottest::WithPath $bin:$::env(PATH) {
	lassign [zibeltest::failure {zibel::plot effort [plottest::Result] $dir}] code msg
    }
    set gp [file join $dir sg13g2_inv_1_plain_A_Y_cell_rise.gp]
    list [expr {$code eq [list ZIBEL PLOT $gp]}] [string match "*$gp drew no picture*" $msg]
} -result {1 1}

test plot-2.4 {a picture left from an earlier run is not taken for a new one} -body {
    set dir [plottest::Dir]
    zibel::plot effort [plottest::Result] $dir
    set bin [plottest::FakeGnuplot quiet2 {exit 0}]
    plottest::WithPath $bin:$::env(PATH) {
	lassign [zibeltest::failure {zibel::plot effort [plottest::Result] $dir}] code msg
    }
    list [lrange $code 0 1] [file exists [file join $dir sg13g2_inv_1_plain_A_Y_cell_rise.png]]
} -result {{ZIBEL PLOT} 0}

test plot-3.1 {hbt: four PNG pictures in the corner's plots folder} -body {
    set case [plottest::HbtCase]
    set plots [file join [dict get $case dir] plots]
    lmap f [plottest::Hbt $case] {
	list [file tail $f] [expr {[file dirname $f] eq $plots}] \
	    [expr {[plottest::Head $f 8] eq $plottest::signature}] [expr {[file size $f] > 10000}]
    }
} -result {{nx1_gummel.png 1 1 1} {nx1_beta.png 1 1 1} {nx1_cap.png 1 1 1} {nx1_ft.png 1 1 1}}

test plot-3.2 {hbt: beside the pictures their scripts and the knee model's curve; the sweeps untouched} -body {
    set case [plottest::HbtCase]
    set sweeps [file join [dict get $case dir] sweeps]
    set before [lmap f [lsort [glob -directory $sweeps *]] {zibeltest::slurp $f}]
    plottest::Hbt $case
    list [lsort [glob -tails -directory [file join [dict get $case dir] plots] *]] \
	[expr {[lmap f [lsort [glob -directory $sweeps *]] {zibeltest::slurp $f}] eq $before}]
} -result {{nx1_beta.gp nx1_beta.png nx1_cap.gp nx1_cap.png nx1_ft.gp nx1_ft.png nx1_gummel.gp nx1_gummel.model nx1_gummel.png} 1}

test plot-3.3 {hbt: the titles name the corner (the hbt folder's parent) and Nx; the scripts read the sweeps} -body {
    set case [plottest::HbtCase]
    plottest::Hbt $case
    set dir [dict get $case dir]
    lmap {w dat} {gummel gummel0 beta gummel1 cap cbe ft ft} {
	set gp [zibeltest::slurp [file join $dir plots nx1_$w.gp]]
	list $w [regexp {set multiplot layout 1,2 title "typ npn13G2 Nx=1: |set title "typ npn13G2 Nx=1: } $gp] \
	    [expr {[string first "\"[file join $dir sweeps nx1_$dat.dat]\"" $gp] >= 0}]
    }
} -result {{gummel 1 1} {beta 1 1} {cap 1 1} {ft 1 1}}

test plot-3.4 {hbt: the knee model's curve: Ic of the model at Vint, Vbe = Vint + Re Ic (1 + 1/beta0), up to the sweep's end} -body {
    set case [plottest::HbtCase]
    plottest::Hbt $case
    set row [dict get $case row]
    set more [dict get $case more]
    set lines [split [string trim [zibeltest::slurp [file join [dict get $case dir] plots nx1_gummel.model]]] \n]
    set worst 0.0
    set last 0.0
    foreach line [lrange $lines 1 end] {
	lassign $line vi vbe ic
	set model [zibel::hbt predict $vi [dict get $row Is_A] [dict get $row n] [dict get $row Ik_A] [dict get $more vt]]
	set back [expr {$vi + [dict get $row Re_ohm] * $model * (1.0 + 1.0 / [dict get $row beta0])}]
	set worst [expr {max($worst, abs($ic / $model - 1.0), abs($vbe - $back))}]
	set last $vbe
    }
    list [string match "# vint_V vbe_V ic_A *" [lindex $lines 0]] [expr {[llength $lines] > 100}] \
	[expr {$worst < 1e-9}] [expr {$last <= 1.2 && $last > 1.19}]
} -result {1 1 1 1}

test plot-4.1 {hbt: a missing data file is ZIBEL PLOT naming it, and nothing is drawn} -body {
    set case [plottest::HbtCase]
    set dat [file join [dict get $case dir] sweeps nx1_cbc.dat]
    file delete $dat
    lassign [zibeltest::failure {plottest::Hbt $case}] code msg
    list [expr {$code eq [list ZIBEL PLOT $dat]}] [expr {[string first $dat $msg] >= 0}] \
	[string match *missing* $msg] [file exists [file join [dict get $case dir] plots]]
} -result {1 1 1 0}

test plot-4.2 {hbt: a data file with other columns is ZIBEL PLOT naming it} -body {
    set case [plottest::HbtCase]
    set dat [file join [dict get $case dir] sweeps nx1_ft.dat]
    set text [zibeltest::slurp $dat]
    set f [open $dat w]
    puts -nonewline $f [string map {"# ic_A ft_Hz vbe_V" "# ft_Hz ic_A vbe_V"} $text]
    close $f
    lassign [zibeltest::failure {plottest::Hbt $case}] code msg
    list [expr {$code eq [list ZIBEL PLOT $dat]}] [string match "*$dat does not start with*ic_A ft_Hz vbe_V*" $msg]
} -result {1 1}

test plot-4.3 {hbt: gnuplot not on PATH is ZIBEL TOOL gnuplot, and nothing is drawn} -body {
    set case [plottest::HbtCase]
    set empty [file join $plottest::tmp emptybin]
    file mkdir $empty
    plottest::WithPath $empty {
	set code [lindex [zibeltest::failure {plottest::Hbt $case}] 0]
    }
    list $code [file exists [file join [dict get $case dir] plots]]
} -result {{ZIBEL TOOL gnuplot} 0}

test plot-4.4 {hbt: a gnuplot that fails is ZIBEL PLOT naming its script} -body {
    set case [plottest::HbtCase]
    set bin [plottest::FakeGnuplot hbtfail {echo "line 3: undefined variable: Is" >&2; exit 1}]
    plottest::WithPath $bin:$::env(PATH) {
	lassign [zibeltest::failure {plottest::Hbt $case}] code msg
    }
    set gp [file join [dict get $case dir] plots nx1_gummel.gp]
    list [expr {$code eq [list ZIBEL PLOT $gp]}] [expr {[string first $gp $msg] >= 0}] \
	[string match "*undefined variable*" $msg] [file isfile $gp]
} -result {1 1 1 1}

test plot-4.5 {hbt: a gnuplot that writes an empty picture is ZIBEL PLOT naming its script} -body {
    set case [plottest::HbtCase]
    set bin [plottest::FakeGnuplot hbtempty {out=$(sed -n 's/^set output "\(.*\)"$/\1/p' "$1"); : > "$out"}]
    plottest::WithPath $bin:$::env(PATH) {
	lassign [zibeltest::failure {plottest::Hbt $case}] code msg
    }
    set gp [file join [dict get $case dir] plots nx1_gummel.gp]
    list [expr {$code eq [list ZIBEL PLOT $gp]}] [string match "*$gp drew an empty picture*" $msg]
} -result {1 1}

test plot-4.6 {hbt: a gnuplot that exits 0 but draws nothing is ZIBEL PLOT naming its script} -body {
    set case [plottest::HbtCase]
    set bin [plottest::FakeGnuplot hbtquiet {exit 0}]
    plottest::WithPath $bin:$::env(PATH) {
	lassign [zibeltest::failure {plottest::Hbt $case}] code msg
    }
    set gp [file join [dict get $case dir] plots nx1_gummel.gp]
    list [expr {$code eq [list ZIBEL PLOT $gp]}] [string match "*$gp drew no picture*" $msg]
} -result {1 1}

test plot-4.7 {hbt: a figure missing from the other figures is ZIBEL PLOT naming it} -body {
    set case [plottest::HbtCase]
    dict unset case more tauf
    plottest::Hbt $case
} -returnCodes error -errorCode {ZIBEL PLOT more {tauf a}} \
    -result {npn13G2 plot: the fit's other figures have no "tauf a"}

file delete -force $plottest::tmp
cleanupTests
