# sta.test --
#
#	Tests of zibel::sta on Liberty files written afresh by Zibel (the
#	spine at typ: sg13g2_inv_1, sg13g2_buf_8 and sg13g2_nand2_2 plain,
#	sg13g2_inv_1 extracted), with OpenSTA itself:
#	    readcheck  every written file is read with every log line
#	               understood; garbled copies give ok 0 and the lines
#	               OpenSTA printed about them, or an error; a missing
#	               file, a missing, failing or crashing sta are errors
#	    lookup     the delay calculator's values equal the table's at a
#	               grid point and a bilinear interpolation of the table,
#	               computed here, between grid points; a value that the
#	               log lacks is an error, never a default
#	    path       the chain sta/chain4.v with sta/chain.sdc:
#	               stage delays add up to the path delay, edges alternate
#	               through inverting stages, the first stage is the
#	               inverter's table at the SDC's input transition
#	               report_dcalc of every stage and edge agrees with
#	               report_checks; each stage's output slew (report_dcalc's
#	               "Slew = ") comes back as slew_rise and slew_fall, is
#	               the next stage's input transition and, for the first
#	               stage, the inverter's transition table; an edited
#	               report_dcalc (a delay or slew removed, garbled or
#	               changed, a stage missing) is an error naming the log
#	Tables: index_1 input transition (ns), index_2 load (pF).

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel::liberty
package require zibel
package require zibel::sta

namespace eval statest {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable tmp [file join /tmp zibel-sta-test-[pid]]
    file delete -force $tmp
    file mkdir $tmp
    variable out [file join $tmp out]
    variable corner; variable written; variable plain
    variable inv; variable buf; variable nand
    # The Liberty files that write wrote of char's results.
    zibeltest::threecells $out
    variable chain [file join [file dirname $here] sta chain4.v]
    variable sdc [file join $root sta chain.sdc]
    variable runs 0
}

# statest::Run --
# Result: a fresh run folder under the test's folder.
proc statest::Run {} {
    variable tmp
    variable runs
    file join $tmp run[incr runs]
}

# statest::Garble --
#	Writes a copy of a file with one change.
# Arguments: src; name, the copy's file name; from, to, the text
#	replaced (once) and its replacement.
# Result: {path line}: the copy and the line number of the change.
proc statest::Garble {src name from to} {
    variable tmp
    set text [zibeltest::slurp $src]
    set i [string first $from $text]
    if {$i < 0} {
	error "\"$from\" is not in $src"
    }
    set line [expr {[regexp -all \n [string range $text 0 $i]] + 1}]
    set text [string replace $text $i [expr {$i + [string length $from] - 1}] $to]
    set file [file join $tmp $name]
    set f [open $file w]
    puts -nonewline $f $text
    close $f
    list $file $line
}

# statest::FakeSta --
#	A folder holding a shell script named sta.
# Arguments: name, the folder's name; body, the script's shell text.
# Result: the folder.
proc statest::FakeSta {name body} {
    variable tmp
    zibeltest::fakeprogram [file join $tmp $name] sta $body
}

# statest::Table --
#	A table of a written Liberty file.
# Arguments: file; cell; from, to, the arc's pins; type, e.g. cell_rise.
# Result: a table dict (zibel::liberty table).
proc statest::Table {file cell from to type} {
    set c [zibel::liberty group [zibel::liberty read $file] cell $cell]
    foreach t [zibel::liberty groups [zibel::liberty group $c pin $to] timing] {
	if {[zibel::liberty attr $t related_pin] eq $from} {
	    return [zibel::liberty table [zibel::liberty group $t $type]]
	}
    }
    error "$file: no timing $from->$to"
}

# statest::Bilinear --
#	Bilinear interpolation of a table at a point inside its grid,
#	computed here from the four neighbouring values.
proc statest::Bilinear {t x1 x2} {
    set i1 [dict get $t index_1]
    set i2 [dict get $t index_2]
    if {$x1 < [lindex $i1 0] || $x1 > [lindex $i1 end]
	|| $x2 < [lindex $i2 0] || $x2 > [lindex $i2 end]} {
	error "point $x1 $x2 is outside the table's grid"
    }
    set i 0
    while {$i < [llength $i1] - 2 && [lindex $i1 [expr {$i + 1}]] < $x1} {
	incr i
    }
    set j 0
    while {$j < [llength $i2] - 2 && [lindex $i2 [expr {$j + 1}]] < $x2} {
	incr j
    }
    set a0 [lindex $i1 $i]
    set a1 [lindex $i1 [expr {$i + 1}]]
    set b0 [lindex $i2 $j]
    set b1 [lindex $i2 [expr {$j + 1}]]
    set v [dict get $t values]
    set q00 [lindex $v $i $j]
    set q01 [lindex $v $i [expr {$j + 1}]]
    set q10 [lindex $v [expr {$i + 1}] $j]
    set q11 [lindex $v [expr {$i + 1}] [expr {$j + 1}]]
    expr {($q00 * ($a1 - $x1) * ($b1 - $x2) + $q10 * ($x1 - $a0) * ($b1 - $x2)
	   + $q01 * ($a1 - $x1) * ($x2 - $b0) + $q11 * ($x1 - $a0) * ($x2 - $b0))
	  / (($a1 - $a0) * ($b1 - $b0))}
}

# statest::OffGrid --
#	Points between the grid lines of a table: in the first, a middle
#	and the last interval of each index, and two mixed.
# Arguments: t, a table.
# Result: list of {slew load}, six significant digits.
proc statest::OffGrid {t} {
    set i1 [dict get $t index_1]
    set i2 [dict get $t index_2]
    set n1 [expr {[llength $i1] - 2}]
    set n2 [expr {[llength $i2] - 2}]
    set pts {}
    foreach {k1 k2} [list 0 0 [expr {$n1 / 2}] [expr {$n2 / 2}] $n1 $n2 0 $n2 $n1 0] {
	set a [lindex $i1 $k1]
	set b [lindex $i2 $k2]
	set x1 [format %.6g [expr {$a + 0.37 * ([lindex $i1 [expr {$k1 + 1}]] - $a)}]]
	set x2 [format %.6g [expr {$b + 0.61 * ([lindex $i2 [expr {$k2 + 1}]] - $b)}]]
	lappend pts [list $x1 $x2]
    }
    return $pts
}

# statest::Worst --
#	The largest difference between OpenSTA's values of an arc and the
#	values computed here, at points between the grid lines.
# Arguments: file; cell; from; to.
# Result: the largest absolute difference (ns) over the four tables.
proc statest::Worst {file cell from to} {
    set points [OffGrid [Table $file $cell $from $to cell_rise]]
    set sta [zibel::sta lookup [list $file] $cell $from $to $points [Run]]
    set worst 0.0
    foreach type {cell_rise rise_transition cell_fall fall_transition} {
	set t [Table $file $cell $from $to $type]
	foreach p $points y [dict get $sta $type] {
	    set worst [expr {max($worst, abs($y - [Bilinear $t {*}$p]))}]
	}
    }
    return $worst
}

# readcheck ---------------------------------------------------------------

test sta-1.1 {every written Liberty file is read with every line understood} -body {
    set res {}
    foreach f $statest::written {
	set r [zibel::sta readcheck $f [statest::Run]]
	lappend res [file tail [file dirname $f]]/[file tail $f] \
	    [dict get $r ok] [dict get $r lines] [dict get $r cells]
    }
    set res
} -result {plain/sg13g2_inv_1.lib 1 {} sg13g2_inv_1 extracted/sg13g2_inv_1.lib 1 {} sg13g2_inv_1 plain/sg13g2_buf_8.lib 1 {} sg13g2_buf_8 plain/sg13g2_nand2_2.lib 1 {} sg13g2_nand2_2 plain/zibel_plain_typ.lib 1 {} {sg13g2_buf_8 sg13g2_inv_1 sg13g2_nand2_2} extracted/zibel_extracted_typ.lib 1 {} sg13g2_inv_1}

test sta-1.2 {the log goes to sta.log in the run folder and starts with the banner} -body {
    set dir [statest::Run]
    set r [zibel::sta readcheck $statest::inv $dir]
    set log [split [zibeltest::slurp [file join $dir sta.log]] \n]
    list [dict get $r library] [string match "OpenSTA *" [lindex $log 0]] \
	[lsearch -inline $log "ZIBEL cell *"] [lindex $log end-1]
} -result {zibel_sg13g2_inv_1_plain_typ 1 {ZIBEL cell sg13g2_inv_1} {ZIBEL done}}

test sta-1.3 {a truncated copy: ok 0 and the reader's error naming the file} -body {
    set text [zibeltest::slurp $statest::nand]
    set f [file join $statest::tmp truncated.lib]
    set fd [open $f w]
    puts -nonewline $fd [string range $text 0 [expr {[string length $text] / 2}]]
    close $fd
    set r [zibel::sta readcheck $f [statest::Run]]
    list [dict get $r ok] [llength [dict get $r lines]] \
	[string match "Error*$f*" [lindex [dict get $r lines] 0]]
} -result {0 1 1}

test sta-1.4 {a wrong capacitive load unit: ok 0 and the warning on its line} -body {
    lassign [statest::Garble $statest::inv capunit.lib {capacitive_load_unit (1, "pf")} \
	{capacitive_load_unit (1, "xf")}] f line
    set r [zibel::sta readcheck $f [statest::Run]]
    list [dict get $r ok] [llength [dict get $r lines]] \
	[string match "Warning*$f line $line,*capacitive_load_units*" [lindex [dict get $r lines] 0]]
} -result {0 1 1}

test sta-1.5 {a time unit of unknown scale: ok 0 and the warning on its line} -body {
    lassign [statest::Garble $statest::inv timeunit.lib {time_unit : "1ns"} {time_unit : "1xs"}] f line
    set r [zibel::sta readcheck $f [statest::Run]]
    list [dict get $r ok] [llength [dict get $r lines]] \
	[string match "Warning*$f line $line,*unit*" [lindex [dict get $r lines] 0]]
} -result {0 1 1}

test sta-1.6 {an unknown timing_sense: ok 0, one warning per timing group} -body {
    set text [zibeltest::slurp $statest::nand]
    set f [file join $statest::tmp sense.lib]
    set fd [open $f w]
    puts -nonewline $fd [string map {negative_unate negativ_unate} $text]
    close $fd
    set r [zibel::sta readcheck $f [statest::Run]]
    list [dict get $r ok] [llength [dict get $r lines]] \
	[llength [lsearch -all [dict get $r lines] "Warning*timing_sense negativ_unate*"]]
} -result {0 2 2}

test sta-1.7 {a table index short of a value: ok 0 and the table's warning} -body {
    lassign [statest::Garble $statest::buf rows.lib {          index_1 ("0.0186, } {          index_1 ("}] f line
    set r [zibel::sta readcheck $f [statest::Run]]
    list [dict get $r ok] \
	[string match "Warning*$f line*cell_rise has * rows but axis has *" [lindex [dict get $r lines] 0]]
} -result {0 1}

test sta-1.8 {a pin with an unknown direction: ok 0} -body {
    lassign [statest::Garble $statest::inv direction.lib {direction : input;} {direction : inptu;}] f line
    set r [zibel::sta readcheck $f [statest::Run]]
    list [dict get $r ok] [string match "Warning*$f line $line,*direction*" [lindex [dict get $r lines] 0]]
} -result {0 1}

test sta-1.9 {recorded fact: OpenSTA reads a valid but wrong time unit (1ps) without a word} -body {
    # A unit off by 1000 (Zibel specification, 4.4, F2) is for the
    # value checks to catch, not for the reader.
    lassign [statest::Garble $statest::inv ps.lib {time_unit : "1ns"} {time_unit : "1ps"}] f line
    set r [zibel::sta readcheck $f [statest::Run]]
    list [dict get $r ok] [dict get $r lines]
} -result {1 {}}

test sta-1.10 {a missing Liberty file is an error naming it} -body {
    set f [file join $statest::tmp nofile.lib]
    lassign [zibeltest::failure {zibel::sta readcheck $f}] code msg
    list $code [string first $f $msg]
} -match glob -result {{ZIBEL STA /tmp/zibel-sta-test-*/nofile.lib} [0-9]*}

test sta-1.11 {sta not on PATH is an error ZIBEL TOOL sta} -body {
    set empty [file join $statest::tmp emptybin]
    file mkdir $empty
    zibeltest::withpath $empty {
	lindex [zibeltest::failure {zibel::sta readcheck $statest::inv [statest::Run]}] 0
    }
} -result {ZIBEL TOOL sta}

test sta-1.12 {sta that exits non-zero is an error naming the Liberty file} -body {
    set bin [statest::FakeSta exit3 {exit 3}]
    zibeltest::withpath $bin:$::env(PATH) {
	lassign [zibeltest::failure {zibel::sta readcheck $statest::inv [statest::Run]}] code msg
    }
    list $code [string match "*exited with status 3*" $msg]
} -result [list [list ZIBEL STA $statest::inv] 1]

test sta-1.13 {sta that crashes is an error naming the Liberty file} -body {
    set bin [statest::FakeSta crash {kill -SEGV $$}]
    zibeltest::withpath $bin:$::env(PATH) {
	lassign [zibeltest::failure {zibel::sta readcheck $statest::inv [statest::Run]}] code msg
    }
    list $code [string match "*was killed by SIGSEGV*" $msg]
} -result [list [list ZIBEL STA $statest::inv] 1]

test sta-1.14 {a log without OpenSTA's banner is an error} -body {
    set bin [statest::FakeSta quiet {echo "ZIBEL done"}]
    zibeltest::withpath $bin:$::env(PATH) {
	lassign [zibeltest::failure {zibel::sta readcheck $statest::inv [statest::Run]}] code msg
    }
    list [lrange $code 0 1] [string match "*banner*" $msg]
} -result {{ZIBEL STA} 1}

test sta-1.15 {a log that ends before the script's end is an error} -body {
    set dir [statest::Run]
    zibel::sta readcheck $statest::inv $dir
    set banner [lrange [split [zibeltest::slurp [file join $dir sta.log]] \n] 0 5]
    set bin [statest::FakeSta cut "cat <<'EOF'\n[join $banner \n]\nEOF"]
    zibeltest::withpath $bin:$::env(PATH) {
	lassign [zibeltest::failure {zibel::sta readcheck $statest::inv [statest::Run]}] code msg
    }
    list $code [string match "*ended before the end of its script*" $msg]
} -result [list [list ZIBEL STA $statest::inv] 1]

test sta-1.16 {without a run folder, readcheck runs in a fresh folder /tmp/zibel-sta-*} -body {
    set before [glob -nocomplain -types d /tmp/zibel-sta-*]
    zibel::sta readcheck $statest::inv
    set mine {}
    foreach d [glob -nocomplain -types d /tmp/zibel-sta-*] {
	if {$d ni $before && [file exists [file join $d command.txt]]
	    && [string first $statest::inv [zibeltest::slurp [file join $d command.txt]]] >= 0} {
	    lappend mine $d
	}
    }
    set res [list [llength $mine] [lsort [glob -tails -directory [lindex $mine 0] *]]]
    file delete -force {*}$mine
    set res
} -result {1 {command.txt sta.log}}

# lookup ------------------------------------------------------------------

test sta-2.1 {at a grid point the values are the table's} -body {
    # Each table has an index of its own: one grid point of each, in
    # one run.
    set types {cell_rise rise_transition cell_fall fall_transition}
    set points {}
    foreach type $types {
	set t [statest::Table $statest::nand sg13g2_nand2_2 A Y $type]
	lappend points [list [lindex [dict get $t index_1] 2] [lindex [dict get $t index_2] 3]]
    }
    set sta [zibel::sta lookup [list $statest::nand] sg13g2_nand2_2 A Y $points [statest::Run]]
    set res {}
    foreach type $types k {0 1 2 3} {
	set want [lindex [dict get [statest::Table $statest::nand sg13g2_nand2_2 A Y $type] values] 2 3]
	lappend res $type [expr {abs([lindex [dict get $sta $type] $k] - $want) < 1e-6}]
    }
    set res
} -result {cell_rise 1 rise_transition 1 cell_fall 1 fall_transition 1}

test sta-2.2 {between grid points: bilinear interpolation, inv_1 A->Y (negative unate)} -body {
    expr {[statest::Worst $statest::inv sg13g2_inv_1 A Y] < 1e-6}
} -result 1

test sta-2.3 {between grid points: bilinear interpolation, buf_8 A->X (positive unate)} -body {
    expr {[statest::Worst $statest::buf sg13g2_buf_8 A X] < 1e-6}
} -result 1

test sta-2.4 {between grid points: bilinear interpolation, nand2_2 A->Y and B->Y} -body {
    list [expr {[statest::Worst $statest::nand sg13g2_nand2_2 A Y] < 1e-6}] \
	[expr {[statest::Worst $statest::nand sg13g2_nand2_2 B Y] < 1e-6}]
} -result {1 1}

test sta-2.5 {rise and fall are told apart: a swap would miss by far more than 1e-6} -body {
    set p {0.1 0.05}
    set sta [zibel::sta lookup [list $statest::nand] sg13g2_nand2_2 A Y [list $p] [statest::Run]]
    set fall [statest::Bilinear [statest::Table $statest::nand sg13g2_nand2_2 A Y cell_fall] {*}$p]
    set rise [statest::Bilinear [statest::Table $statest::nand sg13g2_nand2_2 A Y cell_rise] {*}$p]
    list [expr {abs([dict get $sta cell_fall] - $fall) < 1e-6}] [expr {abs($rise - $fall) > 1e-3}]
} -result {1 1}

test sta-2.6 {values come in the order of the points} -body {
    set pts [statest::OffGrid [statest::Table $statest::inv sg13g2_inv_1 A Y cell_rise]]
    set a [zibel::sta lookup [list $statest::inv] sg13g2_inv_1 A Y $pts [statest::Run]]
    set b [zibel::sta lookup [list $statest::inv] sg13g2_inv_1 A Y [lreverse $pts] [statest::Run]]
    set res {}
    foreach type {cell_rise rise_transition cell_fall fall_transition} {
	lappend res [expr {[dict get $a $type] eq [lreverse [dict get $b $type]]}] \
	    [llength [dict get $a $type]]
    }
    set res
} -result {1 5 1 5 1 5 1 5}

test sta-2.7 {several Liberty files: the cell is found in its own} -body {
    set sta [zibel::sta lookup [list $statest::inv $statest::buf $statest::nand] \
	sg13g2_buf_8 A X {{0.1 0.05}} [statest::Run]]
    set t [statest::Table $statest::buf sg13g2_buf_8 A X cell_rise]
    expr {abs([dict get $sta cell_rise] - [statest::Bilinear $t 0.1 0.05]) < 1e-6}
} -result 1

test sta-2.8 {the run folder holds the netlist, the points and the log} -body {
    set dir [statest::Run]
    zibel::sta lookup [list $statest::nand] sg13g2_nand2_2 B Y {{0.1 0.05} {0.2 0.1}} $dir
    list [lsort [glob -tails -directory $dir *]] [zibeltest::slurp [file join $dir points.txt]] \
	[regexp {sg13g2_nand2_2 u1 \(\.A\(A\), \.B\(B\), \.Y\(Y\)\);} [zibeltest::slurp [file join $dir lookup.v]]]
} -result {{command.txt lookup.v points.txt sta.log} {0.1 0.05
0.2 0.1
} 1}

test sta-2.9 {an arc that the cell lacks is an error} -body {
    lrange [lindex [zibeltest::failure {
	zibel::sta lookup [list $statest::inv] sg13g2_inv_1 B Y {{0.1 0.05}}
    }] 0] 0 1
} -result {ZIBEL STA}

test sta-2.10 {a cell in none of the files is an error naming it} -body {
    zibel::sta lookup [list $statest::inv] sg13g2_nor3_1 A Y {{0.1 0.05}}
} -returnCodes error -errorCode {ZIBEL STA sg13g2_nor3_1} \
    -match glob -result {cell sg13g2_nor3_1 is in none of the Liberty files *}

test sta-2.11 {a point that is not {slew load} is an error} -body {
    lindex [zibeltest::failure {
	zibel::sta lookup [list $statest::inv] sg13g2_inv_1 A Y {{0.1 0.05} {0.1}}
    }] 0
} -result {ZIBEL STA sg13g2_inv_1}

test sta-2.12 {a value missing from the log is an error naming the log and the point} -body {
    set dir [statest::Run]
    set pts {{0.1 0.05} {0.2 0.1}}
    zibel::sta lookup [list $statest::inv] sg13g2_inv_1 A Y $pts $dir
    set lines [split [zibeltest::slurp [file join $dir sta.log]] \n]
    # Drop the last "Slew =" line: the falling or rising transition of
    # the second point.
    set i [lindex [lsearch -all -regexp $lines {^Slew = }] end]
    set lines [lreplace $lines $i $i]
    set log [file join $dir sta.log]
    lassign [zibeltest::failure {zibel::sta::ParseDcalc $lines $log A Y $pts}] code msg
    list $code [string match "*no *_transition at point 1*" $msg]
} -match glob -result {{ZIBEL STA /tmp/zibel-sta-test-*/sta.log} 1}

test sta-2.13 {a value that is not a number is an error} -body {
    set dir [statest::Run]
    set pts {{0.1 0.05}}
    zibel::sta lookup [list $statest::inv] sg13g2_inv_1 A Y $pts $dir
    set lines [split [zibeltest::slurp [file join $dir sta.log]] \n]
    set i [lsearch -regexp $lines {^Delay = }]
    set lines [lreplace $lines $i $i "Delay = nan"]
    lindex [zibeltest::failure {zibel::sta::ParseDcalc $lines [file join $dir sta.log] A Y $pts}] 1
} -match glob -result {*is "nan", not a number}

test sta-2.14 {an echoed index value that is not the point's is an error} -body {
    set dir [statest::Run]
    set pts {{0.1 0.05}}
    zibel::sta lookup [list $statest::inv] sg13g2_inv_1 A Y $pts $dir
    set lines [split [zibeltest::slurp [file join $dir sta.log]] \n]
    lindex [zibeltest::failure {zibel::sta::ParseDcalc $lines [file join $dir sta.log] A Y {{0.1 0.06}}}] 1
} -match glob -result {*total_output_net_capacitance is 0.05, the point's is 0.06}

# path --------------------------------------------------------------------

namespace eval statest {
    variable libs [list $inv $nand $buf]
    variable chainRes [zibel::sta path $libs $chain chain4 $sdc [file join $tmp path]]
}

test sta-3.1 {the chain's stages, in order, with their arcs} -body {
    lmap st [dict get $statest::chainRes stages] {
	list [dict get $st inst] [dict get $st cell] [dict get $st from] [dict get $st to]
    }
} -result {{u1 sg13g2_inv_1 A Y} {u2 sg13g2_nand2_2 A Y} {u3 sg13g2_buf_8 A X} {u4 sg13g2_inv_1 A Y}}

test sta-3.2 {stage delays add up to the path delay within 1e-4 ns, both edges} -body {
    set res {}
    foreach edge {rise fall} {
	set sum 0.0
	foreach st [dict get $statest::chainRes stages] {
	    set sum [expr {$sum + [dict get $st $edge]}]
	}
	set d [dict get $statest::chainRes $edge]
	lappend res $edge [expr {$d > 0.05 && $d < 1.0}] [expr {abs($sum - $d) < 1e-4}]
    }
    set res
} -result {rise 1 1 fall 1 1}

test sta-3.3 {output edges alternate through the inverting stages} -body {
    lmap st [dict get $statest::chainRes stages] {
	list [dict get $st rise_out] [dict get $st fall_out]
    }
} -result {{fall rise} {rise fall} {rise fall} {fall rise}}

test sta-3.4 {the first stage is the inverter's table at the SDC's 0.05 ns and u2/A's capacitance} -body {
    # A rising input makes u1/Y fall, so u2/A falls: its fall capacitance
    # is u1's load; a falling input, its rise capacitance.
    set pin [zibel::liberty group [zibel::liberty group [zibel::liberty read $statest::nand] \
	cell sg13g2_nand2_2] pin A]
    set cf [zibel::liberty attr $pin fall_capacitance]
    set cr [zibel::liberty attr $pin rise_capacitance]
    set u1 [lindex [dict get $statest::chainRes stages] 0]
    set wantRise [statest::Bilinear [statest::Table $statest::inv sg13g2_inv_1 A Y cell_fall] 0.05 $cf]
    set wantFall [statest::Bilinear [statest::Table $statest::inv sg13g2_inv_1 A Y cell_rise] 0.05 $cr]
    list [expr {abs([dict get $u1 rise] - $wantRise) < 1e-6}] \
	[expr {abs([dict get $u1 fall] - $wantFall) < 1e-6}]
} -result {1 1}

test sta-3.5 {the SDC file given is the one applied} -body {
    set f [file join $statest::tmp slow.sdc]
    set fd [open $f w]
    puts $fd "set_input_transition 0.5 \[get_ports in\]"
    puts $fd "set_load 0.02 \[get_ports out\]"
    close $fd
    set slow [zibel::sta path $statest::libs $statest::chain chain4 $f [statest::Run]]
    list [expr {[dict get $slow rise] > [dict get $statest::chainRes rise] + 0.01}] \
	[expr {[dict get $slow fall] > [dict get $statest::chainRes fall] + 0.01}]
} -result {1 1}

test sta-3.6 {the run folder holds the log; the reports were made with -digits 6} -body {
    set text [zibeltest::slurp [file join $statest::tmp path sta.log]]
    list [regexp -all {ZIBEL path (rise|fall)} $text] \
	[regexp {\m0\.\d{6} +0\.\d{6} [\^v] u4/Y \(sg13g2_inv_1\)} $text]
} -result {2 1}

test sta-3.7 {a netlist cell that no file holds is an error (OpenSTA's warning)} -body {
    set f [file join $statest::tmp unknown4.v]
    set fd [open $f w]
    puts -nonewline $fd [string map {"sg13g2_buf_8   u3" "sg13g2_buf_9   u3"} [zibeltest::slurp $statest::chain]]
    close $fd
    lassign [zibeltest::failure {zibel::sta path $statest::libs $f chain4 $statest::sdc [statest::Run]}] code msg
    list [lrange $code 0 1] [string match "*sg13g2_buf_9 not found*" $msg]
} -result {{ZIBEL STA} 1}

test sta-3.8 {a netlist that does not parse: OpenSTA exits non-zero, an error naming the log} -body {
    set f [file join $statest::tmp broken4.v]
    set fd [open $f w]
    puts -nonewline $fd [string map {endmodule {}} [zibeltest::slurp $statest::chain]]
    close $fd
    set dir [statest::Run]
    lassign [zibeltest::failure {zibel::sta path $statest::libs $f chain4 $statest::sdc $dir}] code msg
    list [expr {$code eq [list ZIBEL STA [file join $dir sta.log]]}] [string match "*exited with status*" $msg]
} -result {1 1}

test sta-3.9 {a missing SDC file is an error naming it} -body {
    set f [file join $statest::tmp nofile.sdc]
    lindex [zibeltest::failure {zibel::sta path $statest::libs $statest::chain chain4 $f}] 0
} -match glob -result {ZIBEL STA /tmp/zibel-sta-test-*/nofile.sdc}

test sta-3.10 {a path whose netlist lacks the port "out" is an error} -body {
    set f [file join $statest::tmp noout.v]
    set fd [open $f w]
    puts -nonewline $fd [string map {out y} [zibeltest::slurp $statest::chain]]
    close $fd
    lrange [lindex [zibeltest::failure {zibel::sta path $statest::libs $f chain4 $statest::sdc [statest::Run]}] 0] 0 1
} -result {ZIBEL STA}

# statest::PathLines --
#	The lines after the banner of the chain's path log.
proc statest::PathLines {} {
    variable tmp
    set log [file join $tmp path sta.log]
    zibel::sta::Banner [split [zibeltest::slurp $log] \n] $log
}

# statest::DelayLine --
#	Where the delay (or the slew) of one arc stands in the report_dcalc
#	of a stage.
# Arguments: lines, the log's lines; marker, the stage's line
#	"ZIBEL dcalc EDGE INST FROM TO"; arc, the arc line, e.g. "A v -> Y ^";
#	kind, Delay or Slew.
# Result: the index of the "Delay = " (or "Slew = ") line that follows
#	the arc line within the stage's report.
proc statest::DelayLine {lines marker arc {kind Delay}} {
    set i [lsearch -exact $lines $marker]
    if {$i < 0} {
	error "no line \"$marker\""
    }
    set inArc 0
    for {incr i} {$i < [llength $lines]} {incr i} {
	set line [lindex $lines $i]
	if {[string match "ZIBEL *" $line]} {
	    break
	}
	if {$line eq $arc} {
	    set inArc 1
	} elseif {$inArc && [string match "$kind = *" $line]} {
	    return $i
	}
    }
    error "no $kind of the arc \"$arc\" after \"$marker\""
}

# statest::PathLog --
#	The path dict read from edited lines of the chain's log.
proc statest::PathLog {lines} {
    variable tmp
    zibel::sta::ParsePathLog $lines [file join $tmp path sta.log]
}

test sta-3.11 {each stage's report_dcalc delay equals its report_checks delay; they sum to the path delay} -body {
    set res {}
    foreach edge {rise fall} {
	set sum 0.0
	set same 1
	foreach st [dict get $statest::chainRes stages] {
	    set d [dict get $st dcalc_$edge]
	    set sum [expr {$sum + $d}]
	    set same [expr {$same && abs($d - [dict get $st $edge]) <= 1e-5}]
	}
	lappend res $edge $same [expr {abs($sum - [dict get $statest::chainRes $edge]) < 1e-4}]
    }
    set res
} -result {rise 1 1 fall 1 1}

test sta-3.12 {report_dcalc of all 4 stages, for both edges at the input, both arcs each} -body {
    set lines [statest::PathLines]
    set res {}
    foreach st [dict get $statest::chainRes stages] {
	set row [list [dict get $st inst] [string is double -strict [dict get $st dcalc_rise]] \
	    [string is double -strict [dict get $st dcalc_fall]]]
	foreach edge {rise fall} {
	    set i [lsearch -exact $lines "ZIBEL dcalc $edge [dict get $st inst] [dict get $st from] [dict get $st to]"]
	    set j [lsearch -start [expr {$i + 1}] -glob $lines "ZIBEL *"]
	    set arcs [lsearch -all -inline -regexp [lrange $lines $i $j] {^\S+ [\^v] -> \S+ [\^v]$}]
	    lappend row [llength [lsearch -all -glob [lrange $lines $i $j] "Delay = *"]] [lsort $arcs]
	}
	lappend res $row
    }
    set res
} -result {{u1 1 1 2 {{A ^ -> Y v} {A v -> Y ^}} 2 {{A ^ -> Y v} {A v -> Y ^}}} {u2 1 1 2 {{A ^ -> Y v} {A v -> Y ^}} 2 {{A ^ -> Y v} {A v -> Y ^}}} {u3 1 1 2 {{A ^ -> X ^} {A v -> X v}} 2 {{A ^ -> X ^} {A v -> X v}}} {u4 1 1 2 {{A ^ -> Y v} {A v -> Y ^}} 2 {{A ^ -> Y v} {A v -> Y ^}}}}

test sta-3.13 {the arc read is the one of the stage's input edge: the other arc's delay is not used} -body {
    # In the rising path u2/A falls: its arc is A v -> Y ^.  A changed
    # delay of the arc not taken (A ^ -> Y v) changes nothing; the same
    # change on the arc taken is an error.
    set lines [statest::PathLines]
    set i [statest::DelayLine $lines "ZIBEL dcalc rise u2 A Y" "A ^ -> Y v"]
    set other [statest::PathLog [lreplace $lines $i $i "Delay = 9.999999"]]
    set j [statest::DelayLine $lines "ZIBEL dcalc rise u2 A Y" "A v -> Y ^"]
    lassign [zibeltest::failure {statest::PathLog [lreplace $lines $j $j "Delay = 9.999999"]}] code msg
    list [expr {$other eq $statest::chainRes}] [lrange $code 0 1] \
	[string match "*stage u2 (sg13g2_nand2_2 A fall -> Y rise) of the rise path:*9.999999*" $msg]
} -result {1 {ZIBEL STA} 1}

test sta-3.14 {a report_dcalc delay off report_checks by 2e-5 ns is an error naming the log and the stage} -body {
    set lines [statest::PathLines]
    set st [lindex [dict get $statest::chainRes stages] 2]
    set i [statest::DelayLine $lines "ZIBEL dcalc fall u3 A X" "A v -> X v"]
    set d [format %.6f [expr {[dict get $st fall] + 2e-5}]]
    set log [file join $statest::tmp path sta.log]
    lassign [zibeltest::failure {statest::PathLog [lreplace $lines $i $i "Delay = $d"]}] code msg
    list [expr {$code eq [list ZIBEL STA $log]}] [string first $log $msg] \
	[string match "*stage u3 (sg13g2_buf_8 A fall -> X fall) of the fall path*" $msg]
} -match glob -result {1 [0-9]* 1}

test sta-3.15 {a log with the delay line of the arc taken removed is an error} -body {
    set lines [statest::PathLines]
    set i [statest::DelayLine $lines "ZIBEL dcalc rise u1 A Y" "A ^ -> Y v"]
    lassign [zibeltest::failure {statest::PathLog [lreplace $lines $i $i]}] code msg
    list [expr {$code eq [list ZIBEL STA [file join $statest::tmp path sta.log]]}] \
	[string match "*report_dcalc of u1 A->Y in the rise path has no Delay for the arc A rise -> Y fall" $msg]
} -result {1 1}

test sta-3.16 {a log with the delay line of the other arc removed is an error too} -body {
    set lines [statest::PathLines]
    set i [statest::DelayLine $lines "ZIBEL dcalc fall u4 A Y" "A ^ -> Y v"]
    lassign [zibeltest::failure {statest::PathLog [lreplace $lines $i $i]}] code msg
    list [lrange $code 0 1] [string match "*report_dcalc of u4 A->Y in the fall path has no Delay*" $msg]
} -result {{ZIBEL STA} 1}

test sta-3.17 {a garbled delay is an error, not a default} -body {
    set lines [statest::PathLines]
    set res {}
    foreach bad {"Delay = 0.05x057" "Delay = nan" "Delay = " "Delay = 0.05 ns"} {
	set i [statest::DelayLine $lines "ZIBEL dcalc rise u3 A X" "A ^ -> X ^"]
	lassign [zibeltest::failure {statest::PathLog [lreplace $lines $i $i $bad]}] code msg
	lappend res [lrange $code 0 1] [string match "*the delay of report_dcalc of u3 A->X in the rise path is *not a number" $msg]
    }
    set res
} -result {{ZIBEL STA} 1 {ZIBEL STA} 1 {ZIBEL STA} 1 {ZIBEL STA} 1}

test sta-3.18 {a stage without its report_dcalc is an error} -body {
    set lines [statest::PathLines]
    set i [lsearch -exact $lines "ZIBEL dcalc fall u2 A Y"]
    set j [lsearch -exact $lines "ZIBEL dcalc fall u3 A X"]
    lassign [zibeltest::failure {statest::PathLog [lreplace $lines $i [expr {$j - 1}]]}] code msg
    list [lrange $code 0 1] [string match "*3 report_dcalc reports for the 4 stages of the fall path" $msg]
} -result {{ZIBEL STA} 1}

test sta-3.19 {a log without any report_dcalc (the script's dcalc part missing) is an error} -body {
    set lines [statest::PathLines]
    set i [lsearch -glob $lines "ZIBEL dcalc *"]
    set j [lsearch -exact $lines "ZIBEL done"]
    lassign [zibeltest::failure {statest::PathLog [lreplace $lines $i [expr {$j - 1}]]}] code msg
    list [lrange $code 0 1] [string match "*0 report_dcalc reports for the 4 stages of the rise path" $msg]
} -result {{ZIBEL STA} 1}

test sta-3.20 {report_dcalc reports out of the path's order are an error} -body {
    set lines [statest::PathLines]
    set i [lsearch -exact $lines "ZIBEL dcalc rise u1 A Y"]
    set j [lsearch -exact $lines "ZIBEL dcalc rise u2 A Y"]
    set k [lsearch -exact $lines "ZIBEL dcalc rise u3 A X"]
    set swapped [concat [lrange $lines 0 [expr {$i - 1}]] [lrange $lines $j [expr {$k - 1}]] \
	[lrange $lines $i [expr {$j - 1}]] [lrange $lines $k end]]
    lassign [zibeltest::failure {statest::PathLog $swapped}] code msg
    list [lrange $code 0 1] [string match "*report_dcalc 0 of the rise path is of u2 A Y, the path's stage 0 is u1 A Y" $msg]
} -result {{ZIBEL STA} 1}

test sta-3.21 {a report_dcalc of another cell than the path's stage is an error} -body {
    set lines [statest::PathLines]
    set i [lsearch -exact $lines "ZIBEL dcalc fall u3 A X"]
    set j [lsearch -start $i -exact $lines "Cell: sg13g2_buf_8"]
    lassign [zibeltest::failure {statest::PathLog [lreplace $lines $j $j "Cell: sg13g2_buf_9"]}] code msg
    list [lrange $code 0 1] [string match "*report_dcalc of u3 A->X in the fall path is of cell \"sg13g2_buf_9\"*" $msg]
} -result {{ZIBEL STA} 1}

test sta-3.22 {an arc line of other pins in a stage's report_dcalc is an error} -body {
    set lines [statest::PathLines]
    set i [lsearch -exact $lines "ZIBEL dcalc rise u4 A Y"]
    set j [lsearch -start $i -exact $lines "A v -> Y ^"]
    lassign [zibeltest::failure {statest::PathLog [lreplace $lines $j $j "B v -> Y ^"]}] code msg
    list [lrange $code 0 1] [string match "*report_dcalc of u4 A->Y in the rise path prints the arc B->Y" $msg]
} -result {{ZIBEL STA} 1}

test sta-3.23 {the unedited log reads back as the result of zibel::sta path} -body {
    expr {[statest::PathLog [statest::PathLines]] eq $statest::chainRes}
} -result 1

# statest::Arc --
#	The arc line of a stage for given edges, as report_dcalc prints it.
# Arguments: st, a stage of the path result; in, out, rise or fall.
proc statest::Arc {st in out} {
    set mark {rise ^ fall v}
    string cat [dict get $st from] " " [dict get $mark $in] " -> " \
	[dict get $st to] " " [dict get $mark $out]
}

# statest::InputTransition --
#	The input transition that report_dcalc of a stage prints for one of
#	its arcs.
# Arguments: lines; edge, the path's edge; st, the stage; in, out, the
#	arc's edges.
# Result: the value.
proc statest::InputTransition {lines edge st in out} {
    set marker "ZIBEL dcalc $edge [dict get $st inst] [dict get $st from] [dict get $st to]"
    set i [lsearch -exact $lines $marker]
    set j [lsearch -exact -start $i $lines [Arc $st $in $out]]
    for {incr j} {$j < [llength $lines]} {incr j} {
	if {[regexp {input_net_transition = (\S+)$} [lindex $lines $j] -> v]} {
	    return $v
	}
    }
    error "no input transition after \"$marker\""
}

test sta-3.24 {each stage's output slew comes back, both paths, and is the next stage's input transition} -body {
    set lines [statest::PathLines]
    set stages [dict get $statest::chainRes stages]
    set res {}
    foreach edge {rise fall} {
	foreach st $stages next [lrange $stages 1 end] {
	    set slew [dict get $st slew_$edge]
	    set out [dict get $st ${edge}_out]
	    set row [list [dict get $st inst] [expr {$slew > 0.001 && $slew < 1.0}]]
	    if {$next ne {}} {
		set t [statest::InputTransition $lines $edge $next $out [dict get $next ${edge}_out]]
		lappend row [expr {abs($t - $slew) < 1e-6}]
	    }
	    lappend res $row
	}
    }
    set res
} -result {{u1 1 1} {u2 1 1} {u3 1 1} {u4 1} {u1 1 1} {u2 1 1} {u3 1 1} {u4 1}}

test sta-3.25 {the first stage's slew is the inverter's transition table at 0.05 ns and u2/A's capacitance} -body {
    set pin [zibel::liberty group [zibel::liberty group [zibel::liberty read $statest::nand] \
	cell sg13g2_nand2_2] pin A]
    set cf [zibel::liberty attr $pin fall_capacitance]
    set cr [zibel::liberty attr $pin rise_capacitance]
    set u1 [lindex [dict get $statest::chainRes stages] 0]
    set wantRise [statest::Bilinear [statest::Table $statest::inv sg13g2_inv_1 A Y fall_transition] 0.05 $cf]
    set wantFall [statest::Bilinear [statest::Table $statest::inv sg13g2_inv_1 A Y rise_transition] 0.05 $cr]
    list [expr {abs([dict get $u1 slew_rise] - $wantRise) < 1e-6}] \
	[expr {abs([dict get $u1 slew_fall] - $wantFall) < 1e-6}]
} -result {1 1}

test sta-3.26 {ParseStageDcalc gives the delay and the slew of the arc taken, and no annotated delay when no SDF file was read} -body {
    set lines [statest::PathLines]
    set i [lsearch -exact $lines "ZIBEL dcalc rise u1 A Y"]
    set j [lsearch -exact $lines "ZIBEL dcalc rise u2 A Y"]
    set u1 [lindex [dict get $statest::chainRes stages] 0]
    set st [dict create inst u1 cell sg13g2_inv_1 from A to Y delay [dict get $u1 rise] in rise out fall]
    set got [zibel::sta::ParseStageDcalc [lrange $lines [expr {$i + 1}] [expr {$j - 1}]] \
	[file join $statest::tmp path sta.log] rise $st]
    list [llength $got] [expr {$got eq [list [dict get $u1 dcalc_rise] [dict get $u1 slew_rise] {}]}]
} -result {3 1}

test sta-3.27 {the slew is the log's: an edited Slew of the arc taken comes back as it stands} -body {
    set lines [statest::PathLines]
    set i [statest::DelayLine $lines "ZIBEL dcalc fall u3 A X" "A v -> X v" Slew]
    set r [statest::PathLog [lreplace $lines $i $i "Slew = 0.123456"]]
    set st [lindex [dict get $r stages] 2]
    set was [lindex [dict get $statest::chainRes stages] 2]
    list [dict get $st slew_fall] [expr {[dict get $st slew_rise] == [dict get $was slew_rise]}]
} -result {0.123456 1}

test sta-3.28 {a log with the Slew line of the arc taken removed is an error naming the log} -body {
    set lines [statest::PathLines]
    set i [statest::DelayLine $lines "ZIBEL dcalc rise u2 A Y" "A v -> Y ^" Slew]
    lassign [zibeltest::failure {statest::PathLog [lreplace $lines $i $i]}] code msg
    set log [file join $statest::tmp path sta.log]
    list [expr {$code eq [list ZIBEL STA $log]}] [expr {[string first $log $msg] >= 0}] \
	[string match "*report_dcalc of u2 A->Y in the rise path has no Slew for the arc A fall -> Y rise" $msg]
} -result {1 1 1}

test sta-3.29 {a log with the Slew line of the other arc removed is an error too} -body {
    set lines [statest::PathLines]
    set i [statest::DelayLine $lines "ZIBEL dcalc fall u4 A Y" "A v -> Y ^" Slew]
    lassign [zibeltest::failure {statest::PathLog [lreplace $lines $i $i]}] code msg
    list [expr {$code eq [list ZIBEL STA [file join $statest::tmp path sta.log]]}] \
	[string match "*report_dcalc of u4 A->Y in the fall path has no Slew for the arc A fall -> Y rise" $msg]
} -result {1 1}

test sta-3.30 {a garbled slew is an error, not a default} -body {
    set lines [statest::PathLines]
    set res {}
    foreach bad {"Slew = 0.02x3" "Slew = nan" "Slew = " "Slew = 0.02 ns"} {
	set i [statest::DelayLine $lines "ZIBEL dcalc rise u1 A Y" "A ^ -> Y v" Slew]
	lassign [zibeltest::failure {statest::PathLog [lreplace $lines $i $i $bad]}] code msg
	lappend res [lrange $code 0 1] [string match "*the slew of report_dcalc of u1 A->Y in the rise path is *not a number" $msg]
    }
    set res
} -result {{ZIBEL STA} 1 {ZIBEL STA} 1 {ZIBEL STA} 1 {ZIBEL STA} 1}

test sta-3.31 {a second Slew line of one arc is an error} -body {
    set lines [statest::PathLines]
    set i [statest::DelayLine $lines "ZIBEL dcalc fall u2 A Y" "A ^ -> Y v" Slew]
    lassign [zibeltest::failure {statest::PathLog [linsert $lines $i [lindex $lines $i]]}] code msg
    list [lrange $code 0 1] [string match "*report_dcalc of u2 A->Y in the fall path: \"Slew = *\" where no arc waits for its slew" $msg]
} -result {{ZIBEL STA} 1}

test sta-3.32 {a Slew line before any arc line is an error} -body {
    set lines [statest::PathLines]
    set i [lsearch -exact $lines "ZIBEL dcalc rise u3 A X"]
    lassign [zibeltest::failure {statest::PathLog [linsert $lines [expr {$i + 1}] "Slew = 0.010000"]}] code msg
    list [lrange $code 0 1] [string match "*where no arc waits for its slew" $msg]
} -result {{ZIBEL STA} 1}

namespace eval statest {
    file delete -force $tmp
}
cleanupTests
