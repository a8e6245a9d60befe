# leakage.test --
#
#	Tests of what the written Liberty carries for OpenROAD (Zibel
#	specification, section 3.7): the writer's default_max_transition,
#	max_capacitance and max_transition (how far every written table
#	reaches), its leakage groups (cell_leakage_power, the mean of the
#	states, and one leakage_power group per input state, in the header's
#	leakage_power_unit) and its stamp, on char results written for the
#	test (tests/cases/leakage/); the leakage decks of zibel::char and the
#	reading of their runs, on made-up results and on real ngspice runs of
#	sg13g2_inv_1 at typ; OpenSTA reading what is written.

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel
package require zibel::stamp

namespace eval leaktest {
    variable cases [file join [file dirname [file normalize [info script]]] cases leakage]
    variable tmp [file join /tmp zibel-leakage-test-[pid]]
    file delete -force $tmp
    file mkdir $tmp
}

# leaktest::Char --
# Result: a char result of tests/cases/leakage/ (inv or nand2).
proc leaktest::Char {name} {
    variable cases
    zibeltest::slurp [file join $cases $name.dict]
}

# leaktest::Head --
#	The header of the kit's typ Liberty, its leakage_power_unit set to
#	unit when given.
proc leaktest::Head {{unit {}}} {
    set h [zibel::liberty header [zibel::kit liberty [zibel::spec corner typ]]]
    if {$unit ne {}} {
	dict set h attrs [lmap a [dict get $h attrs] {
	    expr {[lindex $a 0] eq "leakage_power_unit" ? [list leakage_power_unit simple $unit] : $a}
	}]
    }
    return $h
}

# leaktest::Text --
#	The Liberty text of some char results.
proc leaktest::Text {cells {head {}}} {
    if {$head eq {}} {
	set head [Head]
    }
    zibel::liberty text zibel_test $head [zibel::spec corner typ] $cells
}

# leaktest::Lib --
#	The text of some char results, parsed back.
proc leaktest::Lib {cells {head {}}} {
    zibel::liberty parse [Text $cells $head] written.lib
}

# leaktest::Pin --
#	One pin group of a written cell.
proc leaktest::Pin {lib cell pin} {
    zibel::liberty group [zibel::liberty group $lib cell $cell] pin $pin
}


# leaktest::Leak --
#	The leakage states of a written cell.
# Result: list of {when value}, as written.
proc leaktest::Leak {lib cell} {
    lmap g [zibel::liberty groups [zibel::liberty group $lib cell $cell] leakage_power] {
	list [zibel::liberty attr $g when] [zibel::liberty attr $g value]
    }
}

# customMatch "near": lists of numbers (and words) alike, numbers within a
# relative 1e-9.
customMatch near {zibeltest::close 1e-9}

# --- where the writer puts each entry ----------------------------------------

test leakage-1.1 {text: default_max_transition is a library attribute, written once} -body {
    set lib [leaktest::Lib [list [leaktest::Char nand2]]]
    list [llength [lsearch -all -index 0 [zibel::liberty attrs $lib] default_max_transition]] \
	[lsearch -inline -index 0 [zibel::liberty attrs $lib] default_max_transition]
} -result {1 {default_max_transition simple 1.5}}

test leakage-1.2 {text: cell_leakage_power and the leakage_power groups sit in the cell group, not in a pin} -body {
    set lib [leaktest::Lib [list [leaktest::Char nand2]]]
    set c [zibel::liberty group $lib cell sg13g2_nand2_2]
    set inPins 0
    foreach p [zibel::liberty groups $c pin] {
	incr inPins [llength [zibel::liberty groups $p leakage_power]]
	incr inPins [llength [lsearch -all -index 0 [zibel::liberty attrs $p] cell_leakage_power]]
    }
    list [llength [lsearch -all -index 0 [zibel::liberty attrs $c] cell_leakage_power]] \
	[llength [zibel::liberty groups $c leakage_power]] $inPins \
	[lsort [lmap a [zibel::liberty attrs [lindex [zibel::liberty groups $c leakage_power] 0]] {lindex $a 0}]] \
	[llength [lsearch -all -index 0 [zibel::liberty attrs $lib] cell_leakage_power]]
} -result {1 4 0 {value when} 0}

test leakage-1.3 {text: the output pin has max_capacitance and max_transition, the input pins max_transition alone} -body {
    set lib [leaktest::Lib [list [leaktest::Char nand2]]]
    lmap pin {A B Y} {
	set p [leaktest::Pin $lib sg13g2_nand2_2 $pin]
	list $pin [zibel::liberty attr $p direction] [zibel::liberty attr $p max_capacitance none] \
	    [zibel::liberty attr $p max_transition none]
    }
} -result {{A input none 2.5} {B input none 1.5} {Y output 0.4 1.5}}

test leakage-1.4 {text: no max_capacitance or max_transition inside a timing group or at the library level} -body {
    set lib [leaktest::Lib [list [leaktest::Char nand2]]]
    set n 0
    foreach t [zibel::liberty groups [leaktest::Pin $lib sg13g2_nand2_2 Y] timing] {
	foreach a [zibel::liberty attrs $t] {
	    if {[lindex $a 0] in {max_capacitance max_transition}} {
		incr n
	    }
	}
    }
    list $n [llength [lsearch -all -regexp -index 0 [zibel::liberty attrs $lib] {^max_}]]
} -result {0 0}

test leakage-1.5 {text: the tables and the kit's header attributes are as before the new entries} -body {
    set r [leaktest::Char nand2]
    set lib [leaktest::Lib [list $r]]
    set ok 1
    foreach t [zibel::liberty groups [leaktest::Pin $lib sg13g2_nand2_2 Y] timing] a [dict get $r arcs] {
	foreach type {cell_rise rise_transition cell_fall fall_transition} {
	    set got [zibel::liberty table [zibel::liberty group $t $type]]
	    if {![zibeltest::close 1e-9 [dict get $a tables $type index_1] [dict get $got index_1]]
		|| ![zibeltest::close 1e-9 [dict get $a tables $type index_2] [dict get $got index_2]]
		|| ![zibeltest::close 1e-9 [dict get $a tables $type values] [dict get $got values]]} {
		set ok 0
	    }
	}
    }
    set head [leaktest::Head]
    set names [lmap a [dict get $head attrs] {lindex $a 0}]
    set got [lmap a [zibel::liberty attrs $lib] {
	if {[lindex $a 0] ni $names} continue
	set a
    }]
    list $ok [expr {$got eq [dict get $head attrs]}]
} -result {1 1}

test leakage-1.6 {text: the stamp at the top names Zibel, its revision, the date, the corner and the command} -body {
    set keep [zibel::stamp command]
    zibel::stamp command {tclsh tests/leakage.test -stamp}
    set text [leaktest::Text [list [leaktest::Char inv]]]
    zibel::stamp command $keep
    set head [string range $text 0 [string first */ $text]]
    set today [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    list [string match "/\\* Written by Zibel *" $text] \
	[expr {[string first "Zibel revision [zibel::stamp revision]," $head] >= 0}] \
	[regexp "${today}T\\d\\d:\\d\\d:\\d\\dZ" $head] \
	[expr {[string first "command: tclsh tests/leakage.test -stamp" $head] >= 0}] \
	[expr {[string first "Corner typ:" $head] >= 0}] \
	[expr {[string first "Corner typ:" $head] < [string first "command:" $head]}] \
	[expr {[string first "library (" $text] > [string first */ $text]}]
} -result {1 1 1 1 1 1 1}

test leakage-1.7 {text: a "*/" in the command does not end the stamp's comment early; the signature of text is unchanged} -body {
    set keep [zibel::stamp command]
    zibel::stamp command {bin/zibel char -out /tmp/a*/b}
    set lib [leaktest::Lib [list [leaktest::Char inv]]]
    zibel::stamp command $keep
    list [lindex $lib 0] [lindex $lib 1] [info args zibel::liberty::text]
} -result {library zibel_test {name head corner cells}}

# --- the least of the greatest values ------------------------------------------

test leakage-2.1 {default_max_transition: the least of the cells' greatest index_1 (2.5 and 1.5), both orders of the cells} -body {
    set inv [leaktest::Char inv]
    set nand [leaktest::Char nand2]
    lmap cells [list [list $inv $nand] [list $nand $inv]] {
	zibel::liberty attr [leaktest::Lib $cells] default_max_transition
    }
} -result {1.5 1.5}

test leakage-2.2 {default_max_transition: one cell alone gives its own reach (2.5 and 1.5 apart)} -body {
    set nand [leaktest::Char nand2]
    dict set nand arcs [lrange [dict get $nand arcs] 0 0]
    set nandB [leaktest::Char nand2]
    dict set nandB arcs [lrange [dict get $nandB arcs] 1 1]
    lmap c [list $nand $nandB] {
	zibel::liberty attr [leaktest::Lib [list $c]] default_max_transition
    }
} -result {2.5 1.5}

test leakage-2.3 {max_capacitance of the output: the least of its arcs' greatest index_2 (0.6 and 0.4), both orders of the arcs} -body {
    set r [leaktest::Char nand2]
    set rev $r
    dict set rev arcs [lreverse [dict get $r arcs]]
    lmap c [list $r $rev] {
	zibel::liberty attr [leaktest::Pin [leaktest::Lib [list $c]] sg13g2_nand2_2 Y] max_capacitance
    }
} -result {0.4 0.4}

test leakage-2.4 {max_transition of the output: the least of its arcs' greatest index_1 (2.5 and 1.5), both orders of the arcs} -body {
    set r [leaktest::Char nand2]
    set rev $r
    dict set rev arcs [lreverse [dict get $r arcs]]
    lmap c [list $r $rev] {
	zibel::liberty attr [leaktest::Pin [leaktest::Lib [list $c]] sg13g2_nand2_2 Y] max_transition
    }
} -result {1.5 1.5}

test leakage-2.5 {within one arc the least of its tables' greatest values counts, whichever table it is} -body {
    set res {}
    foreach type {cell_rise fall_transition} {
	set r [leaktest::Char inv]
	set a [lindex [dict get $r arcs] 0]
	dict set a tables $type index_1 {0.02 0.5 2.0}
	dict set a tables $type index_2 {0.001 0.05 0.25}
	dict set r arcs [list $a]
	set lib [leaktest::Lib [list $r]]
	set y [leaktest::Pin $lib sg13g2_inv_1 Y]
	lappend res [zibel::liberty attr $y max_capacitance] [zibel::liberty attr $y max_transition] \
	    [zibel::liberty attr [leaktest::Pin $lib sg13g2_inv_1 A] max_transition] \
	    [zibel::liberty attr $lib default_max_transition]
    }
    set res
} -result {0.25 2.0 2.0 2.0 0.25 2.0 2.0 2.0}

test leakage-2.6 {max_transition of each input: its own arcs' reach (A 2.5, B 1.5), both orders of the arcs} -body {
    set r [leaktest::Char nand2]
    set rev $r
    dict set rev arcs [lreverse [dict get $r arcs]]
    lmap c [list $r $rev] {
	set lib [leaktest::Lib [list $c]]
	list [zibel::liberty attr [leaktest::Pin $lib sg13g2_nand2_2 A] max_transition] \
	    [zibel::liberty attr [leaktest::Pin $lib sg13g2_nand2_2 B] max_transition]
    }
} -result {{2.5 1.5} {2.5 1.5}}

test leakage-2.7 {an input whose arcs were all left out takes the reach of the cell's written tables} -body {
    set r [leaktest::Char nand2]
    dict set r arcs [lrange [dict get $r arcs] 0 0]
    set lib [leaktest::Lib [list $r]]
    lmap pin {A B Y} {
	set p [leaktest::Pin $lib sg13g2_nand2_2 $pin]
	list [zibel::liberty attr $p max_transition none] [zibel::liberty attr $p max_capacitance none]
    }
} -result {{2.5 none} {2.5 none} {2.5 0.6}}

test leakage-2.8 {a cell whose arcs were all left out gets no reach; another cell of the file sets default_max_transition} -body {
    set empty [leaktest::Char nand2]
    dict set empty arcs {}
    set inv [leaktest::Char inv]
    set lib [leaktest::Lib [list $empty $inv]]
    list [zibel::liberty attr $lib default_max_transition] \
	[zibel::liberty attr [leaktest::Pin $lib sg13g2_nand2_2 Y] max_capacitance none] \
	[zibel::liberty attr [leaktest::Pin $lib sg13g2_nand2_2 A] max_transition none] \
	[zibel::liberty attr [leaktest::Pin $lib sg13g2_inv_1 Y] max_capacitance]
} -result {2.5 none none 0.3}

# --- leakage in the writer -----------------------------------------------------

test leakage-3.1 {text: one leakage_power group per input state, when over the inputs in Liberty's syntax, value in pW} -body {
    leaktest::Leak [leaktest::Lib [list [leaktest::Char nand2]]] sg13g2_nand2_2
} -match near -result {{!A&!B 1} {!A&B 2} {A&!B 3} {A&B 10}}

test leakage-3.2 {text: a one-input cell has the states !A and A} -body {
    leaktest::Leak [leaktest::Lib [list [leaktest::Char inv]]] sg13g2_inv_1
} -match near -result {{!A 40.6588} {A 54.0947}}

test leakage-3.3 {text: cell_leakage_power is the mean of the states (1, 2, 3 and 10 pW: 4, not the median 2.5, the least or the greatest)} -body {
    set c [zibel::liberty group [leaktest::Lib [list [leaktest::Char nand2]]] cell sg13g2_nand2_2]
    zibel::liberty attr $c cell_leakage_power
} -match near -result 4

test leakage-3.4 {text: the mean does not hang on the order of the states} -body {
    set r [leaktest::Char nand2]
    dict set r leakage [lreverse [dict get $r leakage]]
    set lib [leaktest::Lib [list $r]]
    list [zibel::liberty attr [zibel::liberty group $lib cell sg13g2_nand2_2] cell_leakage_power] \
	[leaktest::Leak $lib sg13g2_nand2_2]
} -match near -result {4 {{A&B 10} {A&!B 3} {!A&B 2} {!A&!B 1}}}

test leakage-3.5 {text: a header whose leakage_power_unit is 1nW gets the values in nW} -body {
    set lib [leaktest::Lib [list [leaktest::Char nand2]] [leaktest::Head 1nW]]
    list [zibel::liberty attr [zibel::liberty group $lib cell sg13g2_nand2_2] cell_leakage_power] \
	[leaktest::Leak $lib sg13g2_nand2_2] [zibel::liberty attr $lib leakage_power_unit]
} -match near -result {0.004 {{!A&!B 0.001} {!A&B 0.002} {A&!B 0.003} {A&B 0.01}} 1nW}

test leakage-3.6 {text: 10pW and 100uW are read as such} -body {
    lmap u {10pW 100uW} {
	zibel::liberty attr [zibel::liberty group [leaktest::Lib [list [leaktest::Char nand2]] \
	    [leaktest::Head $u]] cell sg13g2_nand2_2] cell_leakage_power
    }
} -match near -result {0.4 4e-8}

test leakage-3.7 {text: a leakage_power_unit that cannot be read is an error naming the kit file} -body {
    set file [zibel::kit liberty [zibel::spec corner typ]]
    lmap u {1qW 2pW pW 1pJ} {
	lassign [zibeltest::failure {leaktest::Text [list [leaktest::Char inv]] [leaktest::Head $u]}] code msg
	list [lrange $code 0 1] [expr {[string first $file $msg] >= 0}] [expr {[string first $u $msg] >= 0}]
    }
} -result {{{ZIBEL LIBERTY} 1 1} {{ZIBEL LIBERTY} 1 1} {{ZIBEL LIBERTY} 1 1} {{ZIBEL LIBERTY} 1 1}}

test leakage-3.7.1 {text: a header without leakage_power_unit is an error naming the kit file} -body {
    set h [leaktest::Head]
    dict set h attrs [lsearch -all -inline -not -index 0 [dict get $h attrs] leakage_power_unit]
    lassign [zibeltest::failure {leaktest::Text [list [leaktest::Char inv]] $h}] code msg
    list [lrange $code 0 1] [expr {[string first [zibel::kit liberty [zibel::spec corner typ]] $msg] >= 0}] \
	[expr {[string first leakage_power_unit $msg] >= 0}]
} -result {{ZIBEL LIBERTY} 1 1}

test leakage-3.8 {text: the header read from the kit names its file (for the unit's message) and its unit is 1pW at typ} -body {
    set h [leaktest::Head]
    list [expr {[dict get $h file] eq [zibel::kit liberty [zibel::spec corner typ]]}] \
	[lindex [lsearch -inline -index 0 [dict get $h attrs] leakage_power_unit] 2]
} -result {1 1pW}

test leakage-3.9 {text: a char result without leakage, with a state missing, twice, unknown or of a value not a finite power of 0 or more, is an error naming the cell} -body {
    set res {}
    foreach {what script} {
	none    {dict unset r leakage}
	missing {dict set r leakage [lrange [dict get $r leakage] 0 2]}
	twice   {dict set r leakage [lreplace [dict get $r leakage] 3 3 {!A&B 2e-12}]}
	unknown {dict set r leakage [lreplace [dict get $r leakage] 3 3 {A&B&Y 2e-12}]}
	order   {dict set r leakage [lreplace [dict get $r leakage] 1 1 {B&!A 2e-12}]}
	negative {dict set r leakage [lreplace [dict get $r leakage] 3 3 {A&B -1e-12}]}
	nan     {dict set r leakage [lreplace [dict get $r leakage] 3 3 {A&B NaN}]}
	inf     {dict set r leakage [lreplace [dict get $r leakage] 3 3 {A&B Inf}]}
	word    {dict set r leakage [lreplace [dict get $r leakage] 3 3 {A&B {}}]}
    } {
	set r [leaktest::Char nand2]
	eval $script
	lassign [zibeltest::failure {leaktest::Text [list $r]}] code msg
	lappend res $what [lrange $code 0 1] [expr {[string first sg13g2_nand2_2 $msg] >= 0}]
    }
    set res
} -result {none {ZIBEL DATA} 1 missing {ZIBEL DATA} 1 twice {ZIBEL DATA} 1 unknown {ZIBEL DATA} 1 order {ZIBEL DATA} 1 negative {ZIBEL DATA} 1 nan {ZIBEL DATA} 1 inf {ZIBEL DATA} 1 word {ZIBEL DATA} 1}

test leakage-3.10 {text: a state of 0 W is written (0 is not negative)} -body {
    set r [leaktest::Char inv]
    dict set r leakage {{!A 0} {A 5.40947e-11}}
    leaktest::Leak [leaktest::Lib [list $r]] sg13g2_inv_1
} -match near -result {{!A 0} {A 54.0947}}

test leakage-3.11 {text: OpenSTA reads a library with the new entries with every line understood} -body {
    set f [zibel::liberty write [file join $leaktest::tmp two.lib] \
	[leaktest::Text [list [leaktest::Char inv] [leaktest::Char nand2]]]]
    set r [zibel::sta readcheck $f [file join $leaktest::tmp sta-two]]
    list [dict get $r ok] [dict get $r lines] [dict get $r cells]
} -result {1 {} {sg13g2_inv_1 sg13g2_nand2_2}}

test leakage-3.12 {text: OpenSTA reads the library in nW too} -body {
    set f [zibel::liberty write [file join $leaktest::tmp nw.lib] \
	[leaktest::Text [list [leaktest::Char nand2]] [leaktest::Head 1nW]]]
    set r [zibel::sta readcheck $f [file join $leaktest::tmp sta-nw]]
    list [dict get $r ok] [dict get $r lines]
} -result {1 {}}

# --- the leakage decks and the reading of their runs ---------------------------

# leaktest::Inv --
#	The kit's sg13g2_inv_1 (plain) and a logic dict of it made for the
#	test.
# Result: {sub logic}.
proc leaktest::Inv {} {
    variable tmp
    set sub [zibel::cell netlist sg13g2_inv_1 plain [file join $tmp inv]]
    set logic [dict create cell sg13g2_inv_1 view plain inputs A outputs Y \
	truth {{{A 0} {Y 1}} {{A 1} {Y 0}}} functions {Y !A} \
	arcs {{in A out Y side {} sense negative_unate id A_Y multi 0}}]
    list $sub $logic
}

# leaktest::Nand {} --
#	The kit's sg13g2_nand2_2 (plain) and a logic dict of it.
proc leaktest::Nand {} {
    variable tmp
    set sub [zibel::cell netlist sg13g2_nand2_2 plain [file join $tmp nand]]
    set logic [dict create cell sg13g2_nand2_2 view plain inputs {A B} outputs Y \
	truth {{{A 0 B 0} {Y 1}} {{A 0 B 1} {Y 1}} {{A 1 B 0} {Y 1}} {{A 1 B 1} {Y 0}}} \
	functions {Y !(A&B)} arcs {}]
    list $sub $logic
}

test leakage-4.1 {leakjobs: one deck per input state, in binary order, named by cell, view and state} -body {
    lassign [leaktest::Nand] sub logic
    lmap j [zibel::char leakjobs $sub $logic [zibel::spec corner typ]] {
	list [dict get $j name] [dict get $j when] [dict get $j state] [dict get $j expect]
    }
} -result {{leak_sg13g2_nand2_2_plain_s0 !A&!B {A 0 B 0} {idd pdd vo_Y}} {leak_sg13g2_nand2_2_plain_s1 !A&B {A 0 B 1} {idd pdd vo_Y}} {leak_sg13g2_nand2_2_plain_s2 A&!B {A 1 B 0} {idd pdd vo_Y}} {leak_sg13g2_nand2_2_plain_s3 A&B {A 1 B 1} {idd pdd vo_Y}}}

test leakage-4.2 {leakjobs: the deck holds the inputs at the state's rails, VDD at the supply, VSS at 0, no other element beside the cell, one thread, one op, the template's options} -body {
    lassign [leaktest::Nand] sub logic
    set d [dict get [lindex [zibel::char leakjobs $sub $logic [zibel::spec corner typ]] 2] deck]
    # The deck's own elements: outside the .subckt and the .control block.
    set elems {}
    set inside 0
    foreach line [split $d \n] {
	set w [string tolower [lindex $line 0]]
	if {$w in {.subckt .control}} {
	    set inside 1
	} elseif {$w in {.ends .endc}} {
	    set inside 0
	} elseif {!$inside && $w ne {} && ![string match {[*.]*} $w]} {
	    lappend elems $line
	}
    }
    set lines [split $d \n]
    list [lsort [lmap e $elems {lindex $e 0}]] \
	[lmap n {v_a v_b vdd vss} {
	    set e [lsearch -inline -index 0 $elems $n]
	    list [lindex $e 1] [lindex $e 2] [expr {double([lindex $e end])}]
	}] \
	[lindex [lsearch -inline -index 0 $elems x1] end] \
	[expr {"set num_threads=1" in $lines}] [llength [lsearch -all -exact $lines op]] \
	[lsearch -inline -regexp $lines {^\.option}] [regexp {@[A-Z_]+@} $d]
} -result {{v_a v_b vdd vss x1} {{a 0 1.2} {b 0 0.0} {vdd 0 1.2} {vss 0 0.0}} sg13g2_nand2_2 1 1 {.option gmin=1e-18 abstol=1e-15} 0}

test leakage-4.3 {leakjobs: each job rejects a run that fell back to a transient operating point, a NaN or singular matrix no stepping solved, and an aborted one} -body {
    lassign [leaktest::Inv] sub logic
    set rej [dict get [lindex [zibel::char leakjobs $sub $logic [zibel::spec corner typ]] 0] reject]
    lmap text {
	"Note: Transient op started\nNote: Transient op finished successfully"
	"The temperature limiting function received NaN.\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed"
	"The temperature limiting function received NaN.\nWarning: source stepping failed"
	"Warning: singular matrix:  check node x1.net1\nNote: Source stepping completed"
	"Warning: singular matrix:  check node x1.net1"
	"op simulation(s) aborted"
	"Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed"
    } {
	expr {[llength [zibel::run::Rejected $text $rej]] > 0}
    }
} -result {1 0 1 0 1 1 0}

# leaktest::Res --
#	A made-up batch result for the jobs of the inverter.
# Arguments: jobs; values, a list per job of {idd pdd vo_Y}.
proc leaktest::Res {jobs values} {
    set res {}
    foreach j $jobs v $values {
	lassign $v idd pdd vo
	set r [dict create idd $idd pdd $pdd]
	if {$vo ne "-"} {
	    dict set r vo_Y $vo
	}
	dict set res [dict get $j name] $r
    }
    return $res
}

test leakage-4.4 {leakread: the power of each state, as printed, in the order of the states} -body {
    lassign [leaktest::Inv] sub logic
    set jobs [zibel::char leakjobs $sub $logic [zibel::spec corner typ]]
    zibel::char leakread $jobs [leaktest::Res $jobs {{3.4e-11 4.08e-11 1.2} {4.5e-11 5.4e-11 5e-8}}] \
	$logic 1.2 /tmp/rundir
} -match near -result {{!A 4.08e-11} {A 5.4e-11}}

test leakage-4.5 {leakread: a negative current or power, in either state, is an error naming the deck} -body {
    lassign [leaktest::Inv] sub logic
    set jobs [zibel::char leakjobs $sub $logic [zibel::spec corner typ]]
    set res {}
    foreach values {
	{{-3.4e-11 -4.08e-11 1.2} {4.5e-11 5.4e-11 5e-8}}
	{{3.4e-11 4.08e-11 1.2} {-1e-15 -1.2e-15 5e-8}}
	{{3.4e-11 4.08e-11 1.2} {4.5e-11 -5.4e-11 5e-8}}
    } want {s0 s1 s1} {
	lassign [zibeltest::failure {zibel::char leakread $jobs [leaktest::Res $jobs $values] $logic 1.2 /tmp/rundir}] code msg
	lappend res [lrange $code 0 1] [expr {[string first "deck leak_sg13g2_inv_1_plain_$want.sp in /tmp/rundir" $msg] >= 0}]
    }
    set res
} -result {{ZIBEL MEASURE} 1 {ZIBEL MEASURE} 1 {ZIBEL MEASURE} 1}

test leakage-4.6 {leakread: a current or power not finite, or missing, is an error naming the deck} -body {
    lassign [leaktest::Inv] sub logic
    set jobs [zibel::char leakjobs $sub $logic [zibel::spec corner typ]]
    set res {}
    foreach values {
	{{nan 4.08e-11 1.2} {4.5e-11 5.4e-11 5e-8}}
	{{3.4e-11 4.08e-11 1.2} {4.5e-11 inf 5e-8}}
	{{3.4e-11 4.08e-11 1.2} {1e999 5.4e-11 5e-8}}
	{{3.4e-11 {} 1.2} {4.5e-11 5.4e-11 5e-8}}
    } want {s0 s1 s1 s0} {
	lassign [zibeltest::failure {zibel::char leakread $jobs [leaktest::Res $jobs $values] $logic 1.2 /tmp/rundir}] code msg
	lappend res [lrange $code 0 1] [expr {[string first "deck leak_sg13g2_inv_1_plain_$want.sp" $msg] >= 0}]
    }
    set res
} -result {{ZIBEL MEASURE} 1 {ZIBEL MEASURE} 1 {ZIBEL MEASURE} 1 {ZIBEL MEASURE} 1}

test leakage-4.7 {leakread: an output off the rail that the truth table gives, or not printed, is an error naming the deck} -body {
    lassign [leaktest::Inv] sub logic
    set jobs [zibel::char leakjobs $sub $logic [zibel::spec corner typ]]
    set res {}
    foreach values {
	{{3.4e-11 4.08e-11 0.6} {4.5e-11 5.4e-11 5e-8}}
	{{3.4e-11 4.08e-11 1.2} {4.5e-11 5.4e-11 1.2}}
	{{3.4e-11 4.08e-11 1.07} {4.5e-11 5.4e-11 5e-8}}
	{{3.4e-11 4.08e-11 1.2} {4.5e-11 5.4e-11 0.13}}
	{{3.4e-11 4.08e-11 -} {4.5e-11 5.4e-11 5e-8}}
    } want {s0 s1 s0 s1 s0} {
	lassign [zibeltest::failure {zibel::char leakread $jobs [leaktest::Res $jobs $values] $logic 1.2 /tmp/rundir}] code msg
	lappend res [lrange $code 0 1] [expr {[string first "deck leak_sg13g2_inv_1_plain_$want.sp" $msg] >= 0}]
    }
    set res
} -result {{ZIBEL MEASURE} 1 {ZIBEL MEASURE} 1 {ZIBEL MEASURE} 1 {ZIBEL MEASURE} 1 {ZIBEL MEASURE} 1}

test leakage-4.8 {leakread: outputs just inside the rails' 10 % pass} -body {
    lassign [leaktest::Inv] sub logic
    set jobs [zibel::char leakjobs $sub $logic [zibel::spec corner typ]]
    zibel::char leakread $jobs [leaktest::Res $jobs {{3.4e-11 4.08e-11 1.09} {4.5e-11 5.4e-11 0.11}}] \
	$logic 1.2 /tmp/rundir
} -match near -result {{!A 4.08e-11} {A 5.4e-11}}

test leakage-4.9 {leakread: a state whose run gave no result is an error naming the deck} -body {
    lassign [leaktest::Inv] sub logic
    set jobs [zibel::char leakjobs $sub $logic [zibel::spec corner typ]]
    set res [leaktest::Res $jobs {{3.4e-11 4.08e-11 1.2} {4.5e-11 5.4e-11 5e-8}}]
    dict unset res leak_sg13g2_inv_1_plain_s1
    lassign [zibeltest::failure {zibel::char leakread $jobs $res $logic 1.2 /tmp/rundir}] code msg
    list [lrange $code 0 1] [expr {[string first "deck leak_sg13g2_inv_1_plain_s1.sp" $msg] >= 0}]
} -result {{ZIBEL MEASURE} 1}

# --- real runs of ngspice --------------------------------------------------------

test leakage-5.1 {leakage: a run that fails (a device ngspice does not know) is an error naming the deck} -body {
    lassign [leaktest::Inv] sub logic
    dict lappend sub lines "XBAD Y A VSS VSS nokit_device"
    set dir [file join $leaktest::tmp failed]
    lassign [zibeltest::failure {zibel::char leakage $sub $logic [zibel::spec corner typ] $dir}] code msg
    list [lrange $code 0 1] [regexp [string cat {deck } [file join $dir w\\d+ leak_sg13g2_inv_1_plain_s\[01\]\\.sp] {: ngspice failed}] $msg]
} -result {{ZIBEL RUN} 1}

# leaktest::Logged --
#	The VDD current that a leakage deck of a run folder printed.
proc leaktest::Logged {dir name} {
    set log [lindex [glob -directory $dir w*/$name.log] 0]
    set f [open $log r]
    set t [read $f]
    close $f
    if {![regexp {ZIBEL idd (\S+)} $t -> i]} {
        error "$log holds no VDD current"
    }
    return $i
}

test leakage-5.2 {leakage of sg13g2_inv_1 at typ: two states, A high leaks more than A low (54 and 41 pW measured), each V(VDD)·I(VDD) of its own run} -body {
    lassign [leaktest::Inv] sub logic
    set corner [zibel::spec corner typ]
    set dir [file join $leaktest::tmp inv-typ]
    set l [zibel::char leakage $sub $logic $corner $dir]
    set lo [lindex $l 0 1]
    set hi [lindex $l 1 1]
    set ok 1
    foreach s $l k {0 1} {
	set i [leaktest::Logged $dir leak_sg13g2_inv_1_plain_s$k]
	if {abs([lindex $s 1] - 1.2 * $i) > 1e-5 * [lindex $s 1]} {
	    set ok 0
	}
    }
    list [lmap s $l {lindex $s 0}] [expr {$hi > 1.2 * $lo}] \
	[expr {$lo > 2e-11 && $lo < 1e-10}] [expr {$hi > 2e-11 && $hi < 1e-10}] $ok
} -result {{!A A} 1 1 1 1}

test leakage-5.3 {char cell: the result of sg13g2_inv_1 at typ holds its leakage; it is saved and loaded back, written, and read by OpenSTA with every line understood} -body {
    set out [file join $leaktest::tmp out]
    set corner [zibeltest::corner typ $out]
    set r [zibel::char cell sg13g2_inv_1 plain $corner [file join $out typ runs sg13g2_inv_1_plain]]
    zibel::flow save $out $r
    set back [zibel::flow load $out typ sg13g2_inv_1 plain]
    set f [lindex [zibel::flow write $corner [list $back]] 0]
    set lib [zibel::liberty read $f]
    set c [zibel::liberty group $lib cell sg13g2_inv_1]
    set leak [dict get $r leakage]
    set mean [expr {([lindex $leak 0 1] + [lindex $leak 1 1]) / 2 * 1e12}]
    set sta [zibel::sta readcheck $f [file join $leaktest::tmp sta-inv]]
    list [lmap s $leak {lindex $s 0}] [expr {[dict get $back leakage] eq $leak}] \
	[expr {abs([zibel::liberty attr $c cell_leakage_power] - $mean) <= 1e-5 * $mean}] \
	[zibeltest::close 1e-9 [lmap s $leak {list [lindex $s 0] [format %.6g [expr {[lindex $s 1] * 1e12}]]}] \
	     [leaktest::Leak $lib sg13g2_inv_1]] \
	[expr {[zibel::liberty attr [leaktest::Pin $lib sg13g2_inv_1 Y] max_capacitance] == 0.3}] \
	[expr {[zibel::liberty attr [leaktest::Pin $lib sg13g2_inv_1 A] max_transition] == 2.5074}] \
	[dict get $sta ok] [dict get $sta lines]
} -result {{!A A} 1 1 1 1 1 1 {}}

file delete -force $leaktest::tmp
cleanupTests
