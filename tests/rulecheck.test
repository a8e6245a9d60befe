# rulecheck.test --
#
#	Tests of zibel::rulecheck, the sign-off of the design-rule, power and
#	stamp entries of the written Liberty files (Zibel specification,
#	section 3.7), at its gates:
#	    leakage    one state of one cell planted just past (1.02) and just
#	               inside (0.98) the tolerance above and below the
#	               sign-off's own value; a factor of 2 up and down; the
#	               largest and smallest states swapped, in both orders of
#	               the groups in the file; a state removed, doubled, a
#	               when that is no full state, a when naming no input, a
#	               value that is no number; cell_leakage_power just past
#	               and inside on both sides, set to the greatest or the
#	               least state, removed; a unit changed; a garbled and a
#	               missing file
#	    limits     one pin's max_capacitance at a load the tables do not
#	               end at, a factor of 2 up and down, the least index for
#	               the greatest, just past and inside sameRel on both
#	               sides, removed; an input's and an output's
#	               max_transition likewise; default_max_transition of a
#	               library whose cells end at unequal input transitions,
#	               the least and the greatest, in both orders of the
#	               cells; the greatest index_1 of a cell whose tables end
#	               unequally, in both orders of the tables
#	    limit-run  a table's corner entry planted just past and inside
#	               the unseen-point allowance on both sides
#	    stamp      each item removed from one file, a wrong corner, an
#	               impossible date, an unknown revision, the comment
#	               moved off the top
#	    power      a value planted in the state one instance is in, moving
#	               the chain's total just past and just inside 1 % on each
#	               side; the two states of sg13g2_inv_1 swapped; a state
#	               removed; a power report that cannot be read, sta
#	               missing, a chain cell's file missing
#	Inputs: tests/cases/rulecheck/, Liberty files written by the main job
#	with their tables cut to 3 x 3 and the new entries added from
#	operating points of a deck other than the sign-off's (the files'
#	header says how), and the extracted netlist of sg13g2_inv_1 in
#	tests/cases/extracted/.  Every plant is made in a copy of them; the
#	sign-off runs a deck whose text it ran before in this process from
#	memory, so the plants cost no new ngspice runs.  A planted case asks
#	that the set of failing rows is exactly the planted one.

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel::rulecheck

namespace eval rctest {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable cases [file join $here cases rulecheck]
    variable tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
	zibel-rulecheck-test-[pid]-[clock microseconds]]
    variable out [file join $tmp out]
    variable expect {{sg13g2_inv_1 plain} {sg13g2_buf_8 plain} {sg13g2_nand2_2 plain}
	{sg13g2_inv_1 extracted}}
    variable plain [file join $out typ plain]
    variable ext [file join $out typ extracted]
}

# rctest::Restore --
#	Puts the pristine case files into the copy OUT/typ (one copy for
#	every test, so that the decks' text, which names the netlists,
#	stays the same and is run once).
proc rctest::Restore {} {
    variable cases
    variable out
    variable root
    set typ [file join $out typ]
    foreach d {plain extracted netlists} {
	file delete -force [file join $typ $d]
	file mkdir [file join $typ $d]
    }
    foreach f [glob -directory $cases *.lib] {
	file copy $f [file join $typ plain]
    }
    foreach f [glob -directory [file join $cases extracted] *.lib] {
	file copy $f [file join $typ extracted]
    }
    file copy [file join $root tests cases extracted sg13g2_inv_1.spice] \
	[file join $typ netlists sg13g2_inv_1_extracted.spice]
}

# rctest::Edit --
#	Replaces text in a file: every occurrence, of which there must be n
#	(default 1).
proc rctest::Edit {file from to {n 1}} {
    set t [zibeltest::slurp $file]
    set k 0
    set at 0
    while {[set at [string first $from $t $at]] >= 0} {
	incr k
	incr at [string length $from]
    }
    if {$k != $n} {
	error "\"$from\" is $k times in $file, not $n"
    }
    zibeltest::put $file [string map [list $from $to] $t]
}

# rctest::Quote --
#	A string as a regular expression that matches it literally.
proc rctest::Quote {s} {
    regsub -all {[][{}()*+?.\\^$|]} $s {\\&}
}

# rctest::Group --
#	The text of the leakage_power group of a when condition in a file.
proc rctest::Group {file when} {
    set t [zibeltest::slurp $file]
    set re "\n    leakage_power \\(\\) \\{\n      when : \"[Quote $when]\";\n      value : \[^;\]*;\n    \\}"
    if {![regexp -- $re $t g]} {
	error "$file has no leakage_power group of \"$when\""
    }
    return $g
}

# rctest::Value --
#	Sets the value of the leakage_power group of a when condition.
proc rctest::Value {file when v} {
    set g [Group $file $when]
    regsub {value : [^;]*;} $g "value : $v;" new
    Edit $file $g $new
}

# rctest::Written --
#	The written value of the leakage_power group of a when condition.
proc rctest::Written {file when} {
    regexp {value : ([^;]*);} [Group $file $when] -> v
    return $v
}

# rctest::Key, Failing, Row, Near --
#	The shared helpers of check rows (tests/common.tcl).
foreach {mine shared} {Key key Failing failing Row row Near nearby} {
    interp alias {} rctest::$mine {} zibeltest::$shared
}

# rctest::Leakage, Limits, Stamp, Power --
#	The checks on the copy.
proc rctest::Leakage {} {
    variable out
    variable expect
    zibel::rulecheck leakage $out typ $expect
}
proc rctest::Limits {} {
    variable out
    variable expect
    zibel::rulecheck limits $out typ $expect
}
proc rctest::Stamp {} {
    variable out
    variable expect
    zibel::rulecheck stamp $out typ $expect
}
proc rctest::Power {} {
    variable out
    zibel::rulecheck power $out typ
}

# rctest::FakeSta --
#	A folder holding a shell script named sta.
proc rctest::FakeSta {name body} {
    variable tmp
    zibeltest::fakeprogram [file join $tmp $name] sta $body
}

set L $zibel::rulecheck::leakRel
set S $zibel::rulecheck::sameRel
set P $zibel::rulecheck::powerRel
set nand [file join $rctest::plain sg13g2_nand2_2.lib]
set inv [file join $rctest::plain sg13g2_inv_1.lib]
set buf [file join $rctest::plain sg13g2_buf_8.lib]
set lib [file join $rctest::plain zibel_plain_typ.lib]
set xinv [file join $rctest::ext sg13g2_inv_1.lib]
rctest::Restore

# --- 1. leakage ------------------------------------------------------------

test rulecheck-1.1 {leakage on the untouched cases: every row passes; a row per state, one for cell_leakage_power per cell file, one for the unit per library file} -body {
    set rows [rctest::Leakage]
    list [llength $rows] [rctest::Failing $rows] \
	[lmap r $rows {list [dict get $r cell] [dict get $r view] [dict get $r arc] [dict get $r item]}]
} -result {16 {} {{sg13g2_inv_1 plain !A leakage_power} {sg13g2_inv_1 plain A leakage_power} {sg13g2_inv_1 plain - cell_leakage_power} {sg13g2_buf_8 plain !A leakage_power} {sg13g2_buf_8 plain A leakage_power} {sg13g2_buf_8 plain - cell_leakage_power} {sg13g2_nand2_2 plain !A&!B leakage_power} {sg13g2_nand2_2 plain !A&B leakage_power} {sg13g2_nand2_2 plain A&!B leakage_power} {sg13g2_nand2_2 plain A&B leakage_power} {sg13g2_nand2_2 plain - cell_leakage_power} {sg13g2_inv_1 extracted !A leakage_power} {sg13g2_inv_1 extracted A leakage_power} {sg13g2_inv_1 extracted - cell_leakage_power} {library plain - leakage_power_unit} {library extracted - leakage_power_unit}}}

# The sign-off's own values (W) of the untouched cases.
set base [rctest::Leakage]
proc rctest::Ref {cell view arc item} {
    dict get [Row $::base [list leakage $cell $view $arc $item]] ngspice
}

test rulecheck-1.2 {the case files' values, from another deck, agree with the sign-off's within 2.5e-4 (the measured agreement), far inside leakRel} -body {
    set worst 0
    foreach r $base {
	if {[dict exists $r written]} {
	    set e [expr {abs([dict get $r written] - [dict get $r ngspice]) / [dict get $r ngspice]}]
	    set worst [expr {max($worst, $e)}]
	}
    }
    list [expr {$worst < 2.5e-4}] [expr {$worst > 0}] $L
} -result {1 1 0.01}

test rulecheck-1.3 {the states of the spine cells differ: sg13g2_inv_1 at typ by 1.33, the closest largest and smallest pair, so a swap is an error of 24.8 and 33 %, more than 20 times leakRel} -body {
    set a [rctest::Ref sg13g2_inv_1 plain !A leakage_power]
    set b [rctest::Ref sg13g2_inv_1 plain A leakage_power]
    list [format %.2f [expr {$b / $a}]] [format %.3f [expr {($b - $a) / $b}]] \
	[format %.3f [expr {($b - $a) / $a}]] [expr {($b - $a) / $b > 20 * $L}]
} -result {1.33 0.248 0.330 1}

# rctest::LeakCase --
#	Sets one state's written value to its sign-off value times f and
#	runs the leakage check.
# Result: {failing-keys value-of-the-planted-row}.
proc rctest::LeakCase {file cell when f} {
    Restore
    Value $file $when [format %.9g [expr {[Ref $cell plain $when leakage_power] * 1e12 * $f}]]
    set rows [Leakage]
    list [Failing $rows] [dict get [Row $rows [list leakage $cell plain $when leakage_power]] value]
}

set k {leakage sg13g2_nand2_2 plain A&B leakage_power}

test rulecheck-1.4 {leakage: one state of one cell 1.02 tolerances above the sign-off's value fails alone, score 1.02} -body {
    lassign [rctest::LeakCase $nand sg13g2_nand2_2 A&B [expr {1 + 1.02 * $L}]] bad v
    list $bad [rctest::Near $v 1.02 1e-6]
} -result [list [list $k] 1]

test rulecheck-1.5 {leakage: 0.98 tolerances above passes, score 0.98} -body {
    lassign [rctest::LeakCase $nand sg13g2_nand2_2 A&B [expr {1 + 0.98 * $L}]] bad v
    list $bad [rctest::Near $v 0.98 1e-6]
} -result {{} 1}

test rulecheck-1.6 {leakage: 1.02 tolerances below fails alone} -body {
    lassign [rctest::LeakCase $nand sg13g2_nand2_2 A&B [expr {1 - 1.02 * $L}]] bad v
    list $bad [rctest::Near $v 1.02 1e-6]
} -result [list [list $k] 1]

test rulecheck-1.7 {leakage: 0.98 tolerances below passes} -body {
    lassign [rctest::LeakCase $nand sg13g2_nand2_2 A&B [expr {1 - 0.98 * $L}]] bad v
    list $bad [rctest::Near $v 0.98 1e-6]
} -result {{} 1}

test rulecheck-1.8 {leakage: a factor of 2 up fails alone (score 100)} -body {
    lassign [rctest::LeakCase $nand sg13g2_nand2_2 A&B 2.0] bad v
    list $bad [rctest::Near $v 100 1e-4]
} -result [list [list $k] 1]

test rulecheck-1.9 {leakage: a factor of 2 down fails alone (score 50)} -body {
    lassign [rctest::LeakCase $nand sg13g2_nand2_2 A&B 0.5] bad v
    list $bad [rctest::Near $v 50 1e-4]
} -result [list [list $k] 1]

test rulecheck-1.10 {leakage: one state of the extracted view planted fails alone: the view is judged on its extracted netlist} -body {
    rctest::Restore
    set j [zibel::check judged $rctest::out typ sg13g2_inv_1 extracted $xinv x]
    rctest::Value $xinv A [format %.9g [expr {[rctest::Ref sg13g2_inv_1 extracted A leakage_power] * 1e12 * 1.05}]]
    list [file tail [dict get $j netlist]] [rctest::Failing [rctest::Leakage]]
} -result {sg13g2_inv_1_extracted.spice {{leakage sg13g2_inv_1 extracted A leakage_power}}}

# rctest::Swap --
#	Swaps the values of two states' groups in a file; with reorder 1,
#	the two groups also change places in the file.
proc rctest::Swap {file w1 w2 {reorder 0}} {
    set g1 [Group $file $w1]
    set g2 [Group $file $w2]
    set v1 [Written $file $w1]
    set v2 [Written $file $w2]
    regsub {value : [^;]*;} $g1 "value : $v2;" n1
    regsub {value : [^;]*;} $g2 "value : $v1;" n2
    if {$reorder} {
	zibeltest::put $file [string map [list $g1 $n2 $g2 $n1] [zibeltest::slurp $file]]
    } else {
	zibeltest::put $file [string map [list $g1 $n1 $g2 $n2] [zibeltest::slurp $file]]
    }
}

test rulecheck-1.11 {leakage: the largest and smallest states of sg13g2_nand2_2 (A&B, A&!B) swapped: both fail, nothing else} -body {
    rctest::Restore
    rctest::Swap $nand A&B A&!B
    rctest::Failing [rctest::Leakage]
} -result {{leakage sg13g2_nand2_2 plain A&!B leakage_power} {leakage sg13g2_nand2_2 plain A&B leakage_power}}

test rulecheck-1.12 {leakage: the same swap with the two groups in the other order in the file: the groups are matched by their when, not their place} -body {
    rctest::Restore
    rctest::Swap $nand A&B A&!B 1
    set t [zibeltest::slurp $nand]
    list [expr {[string first {"A&B"} $t] < [string first {"A&!B"} $t]}] [rctest::Failing [rctest::Leakage]]
} -result {1 {{leakage sg13g2_nand2_2 plain A&!B leakage_power} {leakage sg13g2_nand2_2 plain A&B leakage_power}}}

test rulecheck-1.13 {leakage: the two states of sg13g2_inv_1 (1.33 apart) swapped, in both orders of the groups: both fail} -body {
    set res {}
    foreach reorder {0 1} {
	rctest::Restore
	rctest::Swap $inv !A A $reorder
	lappend res [rctest::Failing [rctest::Leakage]]
    }
    set res
} -result {{{leakage sg13g2_inv_1 plain !A leakage_power} {leakage sg13g2_inv_1 plain A leakage_power}} {{leakage sg13g2_inv_1 plain !A leakage_power} {leakage sg13g2_inv_1 plain A leakage_power}}}

test rulecheck-1.14 {leakage: a state's group removed: that state fails alone} -body {
    rctest::Restore
    rctest::Edit $nand [rctest::Group $nand !A&B] {}
    set rows [rctest::Leakage]
    list [rctest::Failing $rows] [dict get [rctest::Row $rows {leakage sg13g2_nand2_2 plain !A&B leakage_power}] detail]
} -match glob -result {{{leakage sg13g2_nand2_2 plain !A&B leakage_power}} {0 leakage_power groups hold for this state, not one*}}

test rulecheck-1.15 {leakage: a state's group twice (same value): that state fails alone} -body {
    rctest::Restore
    set g [rctest::Group $nand !A&B]
    rctest::Edit $nand $g $g$g
    set rows [rctest::Leakage]
    list [rctest::Failing $rows] [dict get [rctest::Row $rows {leakage sg13g2_nand2_2 plain !A&B leakage_power}] detail]
} -match glob -result {{{leakage sg13g2_nand2_2 plain !A&B leakage_power}} {2 leakage_power groups hold*}}

test rulecheck-1.16 {leakage: an extra group whose when names each input once but is no full input state ("A|B" holds in three states) fails alone; the states keep their own groups} -body {
    rctest::Restore
    set g [rctest::Group $nand A&B]
    rctest::Edit $nand $g "$g\n    leakage_power () \{\n      when : \"A|B\";\n      value : 145.6;\n    \}"
    set rows [rctest::Leakage]
    list [rctest::Failing $rows] [dict get [rctest::Row $rows {leakage sg13g2_nand2_2 plain A|B when}] detail]
} -result {{{leakage sg13g2_nand2_2 plain A|B when}} {a leakage_power group whose when condition is no full input state: holds in 3 of 4 input states, not one}}

test rulecheck-1.17 {leakage: whens that are no full state: naming one input of two, naming an input twice, holding in no state, naming a pin that is none, none at all, one that cannot be read} -body {
    set res {}
    foreach {when} {A A&B&A B&!B&A A&C {} A&&B} {
	rctest::Restore
	set g [rctest::Group $nand A&B]
	if {$when eq {}} {
	    set new "\n    leakage_power () \{\n      value : 1;\n    \}"
	} else {
	    set new "\n    leakage_power () \{\n      when : \"$when\";\n      value : 1;\n    \}"
	}
	rctest::Edit $nand $g $g$new
	set rows [rctest::Leakage]
	lappend res [rctest::Failing $rows]
    }
    set res
} -result {{{leakage sg13g2_nand2_2 plain A when}} {{leakage sg13g2_nand2_2 plain A&B&A when}} {{leakage sg13g2_nand2_2 plain B&!B&A when}} {{leakage sg13g2_nand2_2 plain A&C when}} {{leakage sg13g2_nand2_2 plain {(no when)} when}} {{leakage sg13g2_nand2_2 plain A&&B when}}}

test rulecheck-1.18 {leakage: a value that is no number fails its state alone} -body {
    rctest::Restore
    rctest::Value $nand A&B 216.37x
    set rows [rctest::Leakage]
    list [rctest::Failing $rows] [dict get [rctest::Row $rows $k] detail]
} -result [list [list $k] {the value "216.37x" of when "A&B" is not a number}]

# rctest::CellCase --
#	Sets cell_leakage_power of a file to a value and runs the check.
proc rctest::CellCase {file v} {
    Restore
    Edit $file [lindex [regexp -inline {cell_leakage_power : [^;]*;} [zibeltest::slurp $file]] 0] \
	"cell_leakage_power : [format %.9g $v];"
    set rows [Leakage]
    list [Failing $rows] [dict get [Row $rows {leakage sg13g2_nand2_2 plain - cell_leakage_power}] value]
}

set mean [rctest::Ref sg13g2_nand2_2 plain - cell_leakage_power]
set ck {leakage sg13g2_nand2_2 plain - cell_leakage_power}

test rulecheck-1.19 {cell_leakage_power: the mean of the sign-off's states times 1 + 1.02 L fails alone, 1 + 0.98 L passes, 1 - 1.02 L fails, 1 - 0.98 L passes} -body {
    lmap f [list [expr {1 + 1.02 * $L}] [expr {1 + 0.98 * $L}] [expr {1 - 1.02 * $L}] [expr {1 - 0.98 * $L}]] {
	lassign [rctest::CellCase $nand [expr {$mean * 1e12 * $f}]] bad v
	list $bad [format %.4f $v]
    }
} -result [list [list [list $ck] 1.0200] {{} 0.9800} [list [list $ck] 1.0200] {{} 0.9800}]

test rulecheck-1.20 {cell_leakage_power set to the greatest state or to the least (min and max for the mean) fails alone} -body {
    set res {}
    foreach when {A&B A&!B} {
	lappend res [lindex [rctest::CellCase $nand [expr {[rctest::Ref sg13g2_nand2_2 plain $when leakage_power] * 1e12}]] 0]
    }
    set res
} -result [list [list $ck] [list $ck]]

test rulecheck-1.21 {cell_leakage_power removed, or no number, fails alone} -body {
    set res {}
    foreach to {{} {cell_leakage_power : many;}} {
	rctest::Restore
	rctest::Edit $nand [lindex [regexp -inline {cell_leakage_power : [^;]*;} [zibeltest::slurp $nand]] 0] $to
	set rows [rctest::Leakage]
	lappend res [rctest::Failing $rows] [dict get [rctest::Row $rows $ck] detail]
    }
    set res
} -result [list [list $ck] {no cell_leakage_power} [list $ck] {cell_leakage_power "many" is not a number}]

test rulecheck-1.22 {leakage_power_unit: a cell file in nW (values 1000 times off) fails every row of the cell and its library's unit row; the library file alone in nW fails its unit row alone} -body {
    rctest::Restore
    rctest::Edit $inv {leakage_power_unit : "1pW";} {leakage_power_unit : "1nW";}
    set a [rctest::Failing [rctest::Leakage]]
    rctest::Restore
    rctest::Edit $lib {leakage_power_unit : "1pW";} {leakage_power_unit : "1nW";}
    list $a [rctest::Failing [rctest::Leakage]]
} -result {{{leakage library plain - leakage_power_unit} {leakage sg13g2_inv_1 plain !A leakage_power} {leakage sg13g2_inv_1 plain - cell_leakage_power} {leakage sg13g2_inv_1 plain A leakage_power}} {{leakage library plain - leakage_power_unit}}}

test rulecheck-1.23 {leakage_power_unit missing or not a power unit: the cell cannot be judged and fails, and so does the library's unit row, which cannot compare with it} -body {
    set res {}
    foreach to {{} {leakage_power_unit : "1pF";}} {
	rctest::Restore
	rctest::Edit $nand {leakage_power_unit : "1pW";} $to
	set rows [rctest::Leakage]
	lappend res [rctest::Failing $rows]
    }
    set res
} -result [lrepeat 2 {{leakage library plain - {could not run}} {leakage sg13g2_nand2_2 plain - {could not run}}}]

test rulecheck-1.24 {leakage: a garbled cell file fails with a row that says so, and so does its library's unit row; the others are judged} -body {
    rctest::Restore
    rctest::Edit $buf {      when : "!A";} {      when : "!A"}
    set rows [rctest::Leakage]
    list [rctest::Failing $rows] [llength $rows] \
	[string match "*sg13g2_buf_8.lib*" [dict get [rctest::Row $rows {leakage sg13g2_buf_8 plain - {could not run}}] detail]]
} -result {{{leakage library plain - {could not run}} {leakage sg13g2_buf_8 plain - {could not run}}} 14 1}

test rulecheck-1.25 {leakage: a missing cell file fails the check with one row naming it} -body {
    rctest::Restore
    file delete $nand
    set rows [rctest::Leakage]
    list [rctest::Failing $rows] [string match "*sg13g2_nand2_2.lib is missing*" [dict get [lindex $rows 0] detail]]
} -result {{{leakage - - - {could not run}}} 1}

test rulecheck-1.26 {leakage on no files: a row that says it judged nothing} -body {
    rctest::Restore
    zibel::rulecheck leakage $rctest::out typ {}
} -result {{check leakage cell - view - arc - item {judged nothing} value 0 limit - pass 0 detail {the leakage check judged nothing}}}

test rulecheck-1.27 {the operating point's log: failed gmin stepping followed by source stepping, and the npn13G2's note, pass; a failed source stepping, a transient fall-back, a singular matrix or an error fail the deck} -body {
    lmap line {
	{Warning: Dynamic gmin stepping failed}
	{Warning: True gmin stepping failed}
	{The temperature limiting function received NaN.}
	{Note: Source stepping completed}
	{Warning: source stepping failed}
	{Note: Transient op started}
	{Warning: singular matrix:  check node y}
	{Error: The operating point could not be simulated successfully.}
	{Circuit: * zibel sign-off: sg13g2_nand2_2 (plain) at typ}
    } {expr {[zibel::sim::Rejected $line $zibel::rulecheck::reject] ne {}}}
} -result {0 0 0 0 1 1 1 1 0}

test rulecheck-1.27.1 {the leakage verdict's absolute term: against a reference of 0 W, 1.02 leakAbs fails and 0.98 passes (score 1.02, 0.98); for every state measured the relative term is the larger by more than four decades} -body {
    set a $zibel::rulecheck::leakAbs
    list [format %.2f [zibel::check score [expr {1.02 * $a}] 0 $L $a]] \
	[format %.2f [zibel::check score [expr {0.98 * $a}] 0 $L $a]] \
	[expr {[tcl::mathfunc::min {*}[lmap r $base {expr {[dict exists $r ngspice] ? [dict get $r ngspice] : 1}}]] * $L > 1e4 * $a}]
} -result {1.02 0.98 1}

test rulecheck-1.28 {measure: per state the power from VDD (W, positive) and the outputs' levels, the inputs' states in binary order} -body {
    rctest::Restore
    set j [zibel::check judged $rctest::out typ sg13g2_nand2_2 plain $nand m]
    lmap s [zibel::rulecheck measure $j] {
	list [dict get $s state] [dict get $s outs] [expr {[dict get $s p] > 1e-11 && [dict get $s p] < 1e-9}]
    }
} -result {{{A 0 B 0} {Y 1} 1} {{A 0 B 1} {Y 1} 1} {{A 1 B 0} {Y 1} 1} {{A 1 B 1} {Y 0} 1}}

# --- 2. limits -------------------------------------------------------------

test rulecheck-2.1 {limits on the untouched cases: every row passes; per cell file default_max_transition, per output max_capacitance and max_transition, per input max_transition, per arc four runs at the limits; per library file default_max_transition} -body {
    rctest::Restore
    set rows [rctest::Limits]
    list [llength $rows] [rctest::Failing $rows] \
	[llength [lsearch -all -exact [lmap r $rows {dict get $r check}] limit-run]]
} -result {39 {} 20}

set lrows [rctest::Limits]

# rctest::Attr --
#	Sets a pin's attribute (max_capacitance or max_transition) in a
#	file, or removes it (value empty).
proc rctest::Attr {file pin attr v} {
    set t [zibeltest::slurp $file]
    set i [string first "    pin ($pin) \{" $t]
    set a [string first "      $attr : " $t $i]
    set e [string first "\n" $t $a]
    if {$i < 0 || $a < 0} {
	error "$file: no $attr on pin $pin"
    }
    set line [expr {$v eq {} ? {} : "      $attr : $v;"}]
    zibeltest::put $file "[string range $t 0 [expr {$a - 1}]]$line[string range $t $e end]"
}

# rctest::LimCase --
#	Sets one attribute and runs the limits check.
# Result: failing keys.
proc rctest::LimCase {file pin attr v} {
    Restore
    Attr $file $pin $attr $v
    Failing [Limits]
}

set runsA [lmap t {cell_fall cell_rise fall_transition rise_transition} {list limit-run sg13g2_nand2_2 plain A->Y $t}]
set runsB [lmap t {cell_fall cell_rise fall_transition rise_transition} {list limit-run sg13g2_nand2_2 plain B->Y $t}]
set capK {limits sg13g2_nand2_2 plain Y max_capacitance}

test rulecheck-2.2 {max_capacitance of one pin at 0.48 pF, a load the tables hold but do not end at: that row and the runs of both arcs into the pin fail, nothing else} -body {
    rctest::LimCase $nand Y max_capacitance 0.48
} -result [lsort [concat [list $capK] $runsA $runsB]]

test rulecheck-2.3 {max_capacitance at 0.45 pF, a load the cell was never run at: the same rows fail} -body {
    rctest::LimCase $nand Y max_capacitance 0.45
} -result [lsort [concat [list $capK] $runsA $runsB]]

test rulecheck-2.4 {max_capacitance a factor of 2 up and down: the row and the runs fail} -body {
    list [rctest::LimCase $nand Y max_capacitance 1.2] [rctest::LimCase $nand Y max_capacitance 0.3]
} -result [list [lsort [concat [list $capK] $runsA $runsB]] [lsort [concat [list $capK] $runsA $runsB]]]

test rulecheck-2.5 {max_capacitance the least index_2 (0.001 pF) for the greatest fails} -body {
    rctest::LimCase $nand Y max_capacitance 0.001
} -result [lsort [concat [list $capK] $runsA $runsB]]

test rulecheck-2.6 {max_capacitance 1.02 sameRel above and below the greatest index_2 fails alone (the runs there agree); 0.98 sameRel passes} -body {
    lmap f [list [expr {1 + 1.02 * $S}] [expr {1 + 0.98 * $S}] [expr {1 - 1.02 * $S}] [expr {1 - 0.98 * $S}]] {
	rctest::LimCase $nand Y max_capacitance [format %.12g [expr {0.6 * $f}]]
    }
} -result [list [list $capK] {} [list $capK] {}]

test rulecheck-2.7 {max_capacitance removed: the row fails and the runs of its arcs cannot run} -body {
    rctest::LimCase $nand Y max_capacitance {}
} -result {{limit-run sg13g2_nand2_2 plain A->Y {could not run}} {limit-run sg13g2_nand2_2 plain B->Y {could not run}} {limits sg13g2_nand2_2 plain Y max_capacitance}}

set trK {limits sg13g2_nand2_2 plain B max_transition}

test rulecheck-2.8 {an input's max_transition a factor of 2 up or down, or the least index_1 for the greatest: the row and the runs of the arc from it fail} -body {
    lmap v {5.0148 1.2537 0.0186} {rctest::LimCase $nand B max_transition $v}
} -result [lrepeat 3 [lsort [concat [list $trK] $runsB]]]

test rulecheck-2.9 {an input's max_transition just past and inside sameRel on both sides} -body {
    lmap f [list [expr {1 + 1.02 * $S}] [expr {1 + 0.98 * $S}] [expr {1 - 1.02 * $S}] [expr {1 - 0.98 * $S}]] {
	rctest::LimCase $nand B max_transition [format %.12g [expr {2.5074 * $f}]]
    }
} -result [list [list $trK] {} [list $trK] {}]

test rulecheck-2.10 {an input's max_transition removed: the row fails and the run of its arc cannot run} -body {
    rctest::LimCase $nand B max_transition {}
} -result {{limit-run sg13g2_nand2_2 plain B->Y {could not run}} {limits sg13g2_nand2_2 plain B max_transition}}

test rulecheck-2.11 {an output's max_transition a factor of 2 up or down, the least index_1, removed: its row fails alone} -body {
    lmap v {5.0148 1.2537 0.0186 {}} {rctest::LimCase $nand Y max_transition $v}
} -result [lrepeat 4 {{limits sg13g2_nand2_2 plain Y max_transition}}]

# rctest::Default --
#	Sets default_max_transition of a file.
proc rctest::Default {file v} {
    Edit $file {default_max_transition : 2.5074;} "default_max_transition : $v;"
}

# rctest::Short --
#	Ends the index_1 of the tables of one arc (by its related pin) of a
#	cell in a file at 1.8852 instead of 2.5074 (the values stay: this
#	plants the index, not a model); types, the tables to change.
proc rctest::Short {file cell from types} {
    set t [zibeltest::slurp $file]
    set c [string first "  cell ($cell) \{" $t]
    set a [string first "related_pin : \"$from\";" $t $c]
    foreach type $types {
	set i [string first "        $type (" $t $a]
	set x [string first "2.5074\");" $t $i]
	set t [string replace $t $x [expr {$x + 5}] 1.8852]
    }
    zibeltest::put $file $t
}

test rulecheck-2.12 {an input's max_transition is the least of its arcs' tables' greatest index_1: with one table of B->Y ending at 1.8852 (the first or the last in the file), 1.8852 (the least) passes and 2.5074 (the greatest) fails} -body {
    set res {}
    foreach type {cell_rise fall_transition} {
	foreach v {1.8852 2.5074} {
	    rctest::Restore
	    rctest::Short $nand sg13g2_nand2_2 B [list $type]
	    # The output's max_transition and the file's default reach no
	    # further than that table either.
	    rctest::Attr $nand Y max_transition 1.8852
	    rctest::Default $nand 1.8852
	    rctest::Attr $nand B max_transition $v
	    lappend res [lsearch -all -inline [rctest::Failing [rctest::Limits]] {limits *}]
	}
    }
    set res
} -result [list {} [list $trK] {} [list $trK]]

# rctest::ShortLoad --
#	Ends the index_2 of one table of the arc from a pin of
#	sg13g2_nand2_2's file at 0.48 instead of 0.6 (the values stay).
proc rctest::ShortLoad {file from type} {
    set t [zibeltest::slurp $file]
    set a [string first "related_pin : \"$from\";" $t]
    set i [string first "        $type (" $t $a]
    set x [string first "0.6\");" $t $i]
    zibeltest::put $file [string replace $t $x [expr {$x + 2}] 0.48]
}

test rulecheck-2.12.1 {max_capacitance is the least of the output's tables' greatest index_2: with one table of A->Y ending at 0.48 (the first or the last in the group), 0.48 (the least) passes and 0.6 (the greatest) fails} -body {
    set res {}
    foreach type {cell_rise fall_transition} {
	foreach v {0.48 0.6} {
	    rctest::Restore
	    rctest::ShortLoad $nand A $type
	    rctest::Attr $nand Y max_capacitance $v
	    lappend res [lsearch -all -inline [rctest::Failing [rctest::Limits]] {limits *}]
	}
    }
    set res
} -result [list {} [list $capK] {} [list $capK]]

# rctest::Move --
#	Moves a cell's group to the end of a library file (before its
#	closing brace).
proc rctest::Move {file cell} {
    set t [zibeltest::slurp $file]
    set i [string first "  cell ($cell) \{" $t]
    set j [string first "\n  \}\n" $t $i]
    set g [string range $t $i [expr {$j + 4}]]
    set t [string replace $t $i [expr {$j + 4}] {}]
    set e [string last "\}" $t]
    zibeltest::put $file "[string range $t 0 [expr {$e - 1}]]$g\}\n"
}

set dK {limits library plain - default_max_transition}

test rulecheck-2.13 {default_max_transition of a library whose cell sg13g2_buf_8 ends its tables at 1.8852, the others at 2.5074: 1.8852 (the least) passes, 2.5074 (the greatest) fails; with sg13g2_buf_8 first and last in the file} -body {
    set res {}
    foreach order {first last} {
	foreach v {1.8852 2.5074} {
	    rctest::Restore
	    rctest::Short $lib sg13g2_buf_8 A {cell_rise cell_fall rise_transition fall_transition}
	    if {$order eq "last"} {
		rctest::Move $lib sg13g2_buf_8
	    }
	    rctest::Default $lib $v
	    set t [zibeltest::slurp $lib]
	    lappend res [expr {[string first "cell (sg13g2_buf_8)" $t] < [string first "cell (sg13g2_nand2_2)" $t]}] \
		[lsearch -all -inline [rctest::Failing [rctest::Limits]] {limits library *}]
	}
    }
    set res
} -result [list 1 {} 1 [list $dK] 0 {} 0 [list $dK]]

test rulecheck-2.14 {default_max_transition of a cell file a factor of 2 off, or removed, fails alone} -body {
    set res {}
    foreach v {5.0148 1.2537} {
	rctest::Restore
	rctest::Default $inv $v
	lappend res [rctest::Failing [rctest::Limits]]
    }
    rctest::Restore
    rctest::Edit $inv "\n  default_max_transition : 2.5074;" {}
    lappend res [rctest::Failing [rctest::Limits]]
} -result [lrepeat 3 {{limits sg13g2_inv_1 plain - default_max_transition}}]

# rctest::Corner --
#	Sets the corner entry of one table of an arc (by its related pin)
#	of a cell file.
proc rctest::Corner {file from type v} {
    set t [zibeltest::slurp $file]
    set a [string first "related_pin : \"$from\";" $t]
    set i [string first "        $type (" $t $a]
    set e [string first "\" \\\n          );" $t $i]
    set s [string last ", " $t $e]
    zibeltest::put $file "[string range $t 0 [expr {$s + 1}]]$v[string range $t $e end]"
}

set rel [zibel::ref limit unseen_worst_rel]
set abs [zibel::ref limit unseen_worst_abs]
set rk {limit-run sg13g2_inv_1 plain A->Y cell_rise}
set rref [dict get [rctest::Row $lrows $rk] ngspice]

test rulecheck-2.15 {limit-run: the corner entry of sg13g2_inv_1's cell_rise 1.02 allowances above and below the run at the limits fails alone, 0.98 passes} -body {
    set a [expr {max($rel * $rref, $abs)}]
    lmap m {1.02 0.98 -1.02 -0.98} {
	rctest::Restore
	rctest::Corner $inv A cell_rise [format %.9g [expr {$rref + $m * $a}]]
	set rows [rctest::Limits]
	list [rctest::Failing $rows] [format %.3f [dict get [rctest::Row $rows $rk] value]]
    }
} -result [list [list [list $rk] 1.020] {{} 0.980} [list [list $rk] 1.020] {{} 0.980}]

test rulecheck-2.16 {limits: a garbled cell file fails with a row that says so; a missing library file fails the check} -body {
    rctest::Restore
    rctest::Edit $buf {max_capacitance : 2.4;} {max_capacitance : 2.4}
    set a [rctest::Failing [rctest::Limits]]
    rctest::Restore
    file delete $lib
    list $a [rctest::Failing [rctest::Limits]]
} -result {{{limits sg13g2_buf_8 plain - {could not run}}} {{limits - - - {could not run}}}}

# --- 3. stamp --------------------------------------------------------------

test rulecheck-3.1 {stamp on the untouched cases: five rows a file (four cell files, two library files), all pass} -body {
    rctest::Restore
    set rows [rctest::Stamp]
    list [llength $rows] [rctest::Failing $rows] [lsort -unique [lmap r $rows {dict get $r item}]]
} -result {30 {} {Zibel command corner date revision}}

test rulecheck-3.2 {stamp: each item taken out of one file's stamp fails that row alone} -body {
    set res {}
    foreach {item from to} {
	Zibel {Written by Zibel,} {Written by the tool,}
	revision {revision 92e42ce-dirty,} {,}
	date {date 2025-12-18T01:02:41Z.} {.}
	corner {Corner typ:} {Conditions:}
	command {Command: bin/zibel run -out /tmp/base/out} {}
    } {
	rctest::Restore
	rctest::Edit $nand $from $to
	lappend res [rctest::Failing [rctest::Stamp]]
    }
    set res
} -result {{{stamp sg13g2_nand2_2 plain sg13g2_nand2_2.lib Zibel}} {{stamp sg13g2_nand2_2 plain sg13g2_nand2_2.lib revision}} {{stamp sg13g2_nand2_2 plain sg13g2_nand2_2.lib date}} {{stamp sg13g2_nand2_2 plain sg13g2_nand2_2.lib corner}} {{stamp sg13g2_nand2_2 plain sg13g2_nand2_2.lib command}}}

test rulecheck-3.3 {stamp: another corner, an impossible date, an unknown revision, an empty command, a command that names no Zibel fail their row alone (the library file)} -body {
    set res {}
    foreach {from to} {
	{Corner typ:} {Corner slow:}
	{date 2025-12-18T} {date 2025-13-40T}
	{revision 92e42ce-dirty} {revision unknown}
	{revision 92e42ce-dirty} {revision unknown (not a git}
	{Command: bin/zibel run -out /tmp/base/out} {Command:}
	{Command: bin/zibel run -out /tmp/base/out} {Command: make all}
    } {
	rctest::Restore
	rctest::Edit $lib $from $to
	lappend res [lmap k [rctest::Failing [rctest::Stamp]] {lrange $k 1 end}]
    }
    set res
} -result {{{library plain zibel_plain_typ.lib corner}} {{library plain zibel_plain_typ.lib date}} {{library plain zibel_plain_typ.lib revision}} {{library plain zibel_plain_typ.lib revision}} {{library plain zibel_plain_typ.lib command}} {{library plain zibel_plain_typ.lib command}}}

test rulecheck-3.3.1 {stamp: the revision of a source tree that is no git checkout, as Zibel writes it, passes} -body {
    rctest::Restore
    rctest::Edit $lib {revision 92e42ce-dirty} {revision unknown (not a git checkout)}
    rctest::Failing [rctest::Stamp]
} -result {}

test rulecheck-3.4 {stamp: the stamp not at the top (a line of Liberty before it) fails the file's five rows} -body {
    rctest::Restore
    zibeltest::put $inv "/* */\n[zibeltest::slurp $inv]"
    set a [rctest::Failing [rctest::Stamp]]
    rctest::Restore
    zibeltest::put $inv "library (x) \{\n[zibeltest::slurp $inv]"
    list [llength $a] [lsort -unique [lmap k $a {lrange $k 0 3}]] [llength [rctest::Failing [rctest::Stamp]]]
} -result {5 {{stamp sg13g2_inv_1 plain sg13g2_inv_1.lib}} 5}

test rulecheck-3.5 {stamp: a missing file fails the check with a row that says so} -body {
    rctest::Restore
    file delete $xinv
    rctest::Failing [rctest::Stamp]
} -result {{stamp - - - {could not run}}}

# --- 4. power --------------------------------------------------------------

test rulecheck-4.1 {power on the untouched cases: per held level a row per instance and two totals, all pass} -body {
    rctest::Restore
    set rows [rctest::Power]
    list [llength $rows] [rctest::Failing $rows] \
	[lmap r $rows {list [dict get $r cell] [dict get $r arc] [dict get $r item]}]
} -result {12 {} {{sg13g2_inv_1 {u1 in=0} leakage} {sg13g2_nand2_2 {u2 in=0} leakage} {sg13g2_buf_8 {u3 in=0} leakage} {sg13g2_inv_1 {u4 in=0} leakage} {chain4 in=0 {leakage, written states}} {chain4 in=0 {leakage, ngspice states}} {sg13g2_inv_1 {u1 in=1} leakage} {sg13g2_nand2_2 {u2 in=1} leakage} {sg13g2_buf_8 {u3 in=1} leakage} {sg13g2_inv_1 {u4 in=1} leakage} {chain4 in=1 {leakage, written states}} {chain4 in=1 {leakage, ngspice states}}}}

set prows [rctest::Power]

test rulecheck-4.2 {power: the states the sign-off finds along the chain: in=0 gives u1 !A, u2 A&B (B tied to 1), u3 !A, u4 !A; OpenSTA's value of each instance is the written value of that state} -body {
    lmap r [lrange $prows 0 3] {
	regexp {in state (\S+):} [dict get $r detail] -> s
	list $s [expr {abs([dict get $r sta] - [dict get $r expect]) <= 1e-6 * [dict get $r expect]}]
    }
} -result {{!A 1} {A&B 1} {!A 1} {!A 1}}

# rctest::PowerPlant --
#	Plants sg13g2_nand2_2's A&B value (the state u2 is in at in=0) so
#	that OpenSTA's total at in=0 moves from the sum of the sign-off's
#	operating points by m powerRel, and runs the power check.
# Result: failing keys.
proc rctest::PowerPlant {m} {
    set n [dict get [Row $::prows {power chain4 plain in=0 {leakage, ngspice states}}] expect]
    set w [dict get [Row $::prows {power chain4 plain in=0 {leakage, written states}}] expect]
    set u2 [dict get [Row $::prows {power sg13g2_nand2_2 plain {u2 in=0} leakage}] expect]
    set v [expr {($u2 + $n * (1 + $m * $::P) - $w) * 1e12}]
    Restore
    Value $::nand A&B [format %.9g $v]
    Failing [Power]
}

set pk {power chain4 plain in=0 {leakage, ngspice states}}

test rulecheck-4.3 {power: a value planted in the state u2 is in moves OpenSTA's total at in=0 1.02 % above the sign-off's operating points: that row fails alone (OpenSTA still agrees with the written value); 0.98 % passes; the same below} -body {
    lmap m {1.02 0.98 -1.02 -0.98} {rctest::PowerPlant $m}
} -result [list [list $pk] {} [list $pk] {}]

test rulecheck-4.4 {power: the two states of sg13g2_inv_1 swapped (in both orders of the groups): the totals against the operating points fail at both levels} -body {
    set res {}
    foreach reorder {0 1} {
	rctest::Restore
	rctest::Swap $inv !A A $reorder
	lappend res [rctest::Failing [rctest::Power]]
    }
    set res
} -result [lrepeat 2 {{power chain4 plain in=0 {leakage, ngspice states}} {power chain4 plain in=1 {leakage, ngspice states}}}]

test rulecheck-4.5 {power: the state u2 is in at in=0 removed from the file: its row and the written total fail (OpenSTA falls back to a weighted mean), in=1 passes} -body {
    rctest::Restore
    rctest::Edit $nand [rctest::Group $nand A&B] {}
    set bad [rctest::Failing [rctest::Power]]
    list [expr {{power sg13g2_nand2_2 plain {u2 in=0} leakage} in $bad}] \
	[expr {{power chain4 plain in=0 {leakage, written states}} in $bad}] \
	[lsearch -all -inline $bad {*in=1*}]
} -result {1 1 {}}

test rulecheck-4.6 {power: a chain cell's file missing fails with one row that says so} -body {
    rctest::Restore
    file delete $buf
    set rows [rctest::Power]
    list [rctest::Failing $rows] [string match "*sg13g2_buf_8.lib*missing*" [dict get [lindex $rows 0] detail]]
} -result {{{power chain4 plain - {could not run}}} 1}

test rulecheck-4.7 {power: sta missing from PATH (ngspice there) fails with a row that says so} -body {
    rctest::Restore
    set bin [rctest::FakeSta nosta {exit 0}]
    file delete [file join $bin sta]
    file link -symbolic [file join $bin ngspice] [auto_execok ngspice]
    set rows [zibeltest::withpath $bin:/usr/bin:/bin {rctest::Power}]
    list [rctest::Failing $rows] [dict get [lindex $rows 0] detail]
} -result {{{power chain4 plain - {could not run}}} {sta (OpenSTA) is not on PATH}}

# rctest::Log --
#	The log of a real run of sta/power.tcl on the untouched cases
#	(sta.log), run now.
proc rctest::Log {} {
    variable out
    Restore
    Power
    zibeltest::slurp [file join $out typ runs signoff_power sta sta.log]
}

test rulecheck-4.8 {power: an OpenSTA that prints a line of its report the reader does not know fails with a row naming the line} -body {
    set log [rctest::Log]
    set bad [string map {"Total                " "Totals               "} $log]
    set f [file join $rctest::tmp fake.log]
    zibeltest::put $f $bad
    set bin [rctest::FakeSta garbled "cat $f"]
    set rows [zibeltest::withpath $bin:$::env(PATH) {rctest::Power}]
    list [rctest::Failing $rows] [string match {*cannot read "Totals*} [dict get [lindex $rows 0] detail]]
} -result {{{power chain4 plain - {could not run}}} 1}

# rctest::Parse --
#	zibel::sta::ParsePower on a log text edited by a string map.
proc rctest::Parse {map} {
    variable log
    set lines [split [string map $map $log] \n]
    zibel::sta::ParsePower [zibel::sta::Banner $lines x.log] x.log {0 1}
}

test rulecheck-4.9 {ParsePower on the real log: each level's total and instances (W)} -body {
    set rctest::log [rctest::Log]
    set r [rctest::Parse {}]
    list [dict keys $r] [dict keys [dict get $r 0 instances]] \
	[expr {abs([dict get $r 0 leakage] - [tcl::mathop::+ {*}[dict values [dict get $r 0 instances]]]) < 1e-15}]
} -result {{0 1} {u2 u1 u3 u4} 1}

test rulecheck-4.10 {ParsePower: a number garbled, a line unknown, the Total line gone, an instance line gone (the sum then misses the total), a level missing, a warning: each an error naming the log, never a value} -body {
    set log $rctest::log
    regexp {\n( [^\n]* u3)\n} $log -> u3
    regexp {\n(Total [^\n]*)\n} $log -> total
    set res {}
    foreach map [list {e-10 e-1O} [list "ZIBEL total 1" "ZIBEL total 1\nsomething else"] \
		     [list $total {}] [list $u3 {}] [list "ZIBEL level 1" "ZIBEL level 2"] \
		     [list "ZIBEL done" "Warning: 1 something\nZIBEL done"]] {
	set rc [catch {rctest::Parse $map} msg opt]
	lappend res $rc [lindex [dict get $opt -errorcode] 1] [string match "OpenSTA log x.log*" $msg]
    }
    set res
} -result {1 STA 1 1 STA 1 1 STA 1 1 STA 1 1 STA 1 1 STA 1}

# --- 5. the whole ------------------------------------------------------------

test rulecheck-5.1 {run on the untouched cases: every check's rows, all pass} -body {
    rctest::Restore
    set rows [zibel::rulecheck run $rctest::out typ $rctest::expect]
    set n {}
    foreach r $rows {
	dict incr n [dict get $r check]
    }
    list [rctest::Failing $rows] $n
} -result {{} {leakage 16 limits 19 limit-run 20 stamp 30 power 12}}

test rulecheck-5.2 {the files of zibel::rulecheck (lib/zibel/check/rules/) name no package of the characterisation, and its deck is a template file} -body {
    set hits {}
    set files [zibeltest::sources lib zibel check rules]
    foreach f $files {
	set n 0
	foreach l [split [zibeltest::slurp $f] \n] {
	    incr n
	    if {[regexp {zibel::(spec|kit|deck|run|netlist|extract|cell|char|fit|effort|table|liberty|flow|main|plot|bench|unmet|hbt|bicmos|file|stamp|cli|stage|stim|report|jobs)\M} $l -> pkg]} {
		lappend hits "[file tail $f]:$n $pkg"
	    }
	}
    }
    list [expr {[llength $files] >= 5}] $hits \
	[file exists [file join $rctest::root templates check leakage.sp.tmpl]] \
	[file exists [file join $rctest::root sta power.tcl]]
} -result {1 {} 1 1}

file delete -force $rctest::tmp
cleanupTests
