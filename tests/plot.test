# plot.test --
#
#	Tests of zibel::plot on a small char result written for the test
#	(tests/cases/plot/char_inv.dict: the points of one arc of
#	sg13g2_inv_1, 7 input transitions x 5 loads per edge; the models and
#	effort lines are fitted here with zibel::effort): one PNG per arc and
#	edge, each a PNG file, with its gnuplot script and data beside it;
#	gnuplot missing from PATH, failing, or drawing nothing is an error.

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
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
    set f [open [file join $here cases plot char_inv.dict] r]
    set r [read $f]
    close $f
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

# plottest::Slurp --
# Result: the text of a file.
proc plottest::Slurp {file} {
    set f [open $file r]
    set t [read $f]
    close $f
    return $t
}

# plottest::Failure --
#	Runs a script that should fail.
# Result: {errorcode message}, or {{} "no error: result"}.
proc plottest::Failure {script} {
    if {[catch {uplevel 1 $script} msg opt]} {
	return [list [dict get $opt -errorcode] $msg]
    }
    return [list {} "no error: $msg"]
}

# plottest::WithPath --
#	Runs a script with PATH set to a value, then puts PATH back.
#	auto_execok's cache is cleared before and after.
proc plottest::WithPath {path script} {
    set old $::env(PATH)
    set ::env(PATH) $path
    array unset ::auto_execs
    set rc [catch {uplevel 1 $script} res opt]
    set ::env(PATH) $old
    array unset ::auto_execs
    return -options $opt $res
}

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
    set text [plottest::Slurp [file join $dir sg13g2_inv_1_plain_A_Y_cell_rise.points]]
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
    set gp [plottest::Slurp [file join $dir sg13g2_inv_1_plain_A_Y_cell_fall.gp]]
    list [expr {[string first "[dict get $l a] + [dict get $l b] * x" $gp] >= 0}] \
	[expr {[string first "set output \"[file join $dir sg13g2_inv_1_plain_A_Y_cell_fall.png]\"" $gp] >= 0}]
} -result {1 1}

test plot-2.1 {gnuplot not on PATH is ZIBEL TOOL gnuplot, and no folder is made} -body {
    set empty [file join $plottest::tmp emptybin]
    file mkdir $empty
    set dir [plottest::Dir]
    plottest::WithPath $empty {
	set code [lindex [plottest::Failure {zibel::plot effort [plottest::Result] $dir}] 0]
    }
    list $code [file exists $dir]
} -result {{ZIBEL TOOL gnuplot} 0}

test plot-2.2 {a gnuplot that fails is ZIBEL PLOT naming its script} -body {
    set bin [plottest::FakeGnuplot fail {echo "line 1: no such terminal" >&2; exit 1}]
    set dir [plottest::Dir]
    plottest::WithPath $bin:$::env(PATH) {
	lassign [plottest::Failure {zibel::plot effort [plottest::Result] $dir}] code msg
    }
    set gp [file join $dir sg13g2_inv_1_plain_A_Y_cell_rise.gp]
    list [expr {$code eq [list ZIBEL PLOT $gp]}] [expr {[string first $gp $msg] >= 0}] \
	[string match "*no such terminal*" $msg] [file isfile $gp]
} -result {1 1 1 1}

test plot-2.3 {a gnuplot that exits 0 but draws nothing is ZIBEL PLOT naming its script} -body {
    set bin [plottest::FakeGnuplot quiet {exit 0}]
    set dir [plottest::Dir]
    plottest::WithPath $bin:$::env(PATH) {
	lassign [plottest::Failure {zibel::plot effort [plottest::Result] $dir}] code msg
    }
    set gp [file join $dir sg13g2_inv_1_plain_A_Y_cell_rise.gp]
    list [expr {$code eq [list ZIBEL PLOT $gp]}] [string match "*$gp drew no picture*" $msg]
} -result {1 1}

test plot-2.4 {a picture left from an earlier run is not taken for a new one} -body {
    set dir [plottest::Dir]
    zibel::plot effort [plottest::Result] $dir
    set bin [plottest::FakeGnuplot quiet2 {exit 0}]
    plottest::WithPath $bin:$::env(PATH) {
	lassign [plottest::Failure {zibel::plot effort [plottest::Result] $dir}] code msg
    }
    list [lrange $code 0 1] [file exists [file join $dir sg13g2_inv_1_plain_A_Y_cell_rise.png]]
} -result {{ZIBEL PLOT} 0}

file delete -force $plottest::tmp
cleanupTests
