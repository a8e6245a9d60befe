# cell.test --
#
#	Tests of zibel::cell on truth tables written out in this file:
#	input vectors, the Liberty function read from a truth table (checked
#	by evaluating it on every vector), the arcs with their senses and
#	side-input states (Zibel specification, section 2.4), their "when"
#	conditions, and the function evaluator's errors.

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel::cell

namespace eval celltest {
    # Truth tables: list of {vector outputs}.
    variable truth
    set truth(inv) {
	{{A 0} {Y 1}}
	{{A 1} {Y 0}}
    }
    set truth(buf) {
	{{A 0} {X 0}}
	{{A 1} {X 1}}
    }
    set truth(nand2) {
	{{A 0 B 0} {Y 1}}
	{{A 0 B 1} {Y 1}}
	{{A 1 B 0} {Y 1}}
	{{A 1 B 1} {Y 0}}
    }
    set truth(nor2) {
	{{A 0 B 0} {Y 1}}
	{{A 0 B 1} {Y 0}}
	{{A 1 B 0} {Y 0}}
	{{A 1 B 1} {Y 0}}
    }
    set truth(xor2) {
	{{A 0 B 0} {X 0}}
	{{A 0 B 1} {X 1}}
	{{A 1 B 0} {X 1}}
	{{A 1 B 1} {X 0}}
    }
    # Y = !((A1 & A2) | B1)
    set truth(a21oi) {
	{{A1 0 A2 0 B1 0} {Y 1}}
	{{A1 0 A2 0 B1 1} {Y 0}}
	{{A1 0 A2 1 B1 0} {Y 1}}
	{{A1 0 A2 1 B1 1} {Y 0}}
	{{A1 1 A2 0 B1 0} {Y 1}}
	{{A1 1 A2 0 B1 1} {Y 0}}
	{{A1 1 A2 1 B1 0} {Y 0}}
	{{A1 1 A2 1 B1 1} {Y 0}}
    }
    variable pins
    array set pins {
	inv   {A Y}    buf   {A X}    nand2 {{A B} Y}
	nor2  {{A B} Y} xor2 {{A B} X} a21oi {{A1 A2 B1} Y}
    }
}

# celltest::Function --
#	The function of a cell's truth table.
proc celltest::Function {cell} {
    variable truth
    variable pins
    lassign $pins($cell) ins out
    zibel::cell function $ins $truth($cell) $out
}

# celltest::Agrees --
#	Evaluates a cell's function on every vector of its truth table.
# Result: the rows where the function and the table differ (empty when
#	they agree).
proc celltest::Agrees {cell} {
    variable truth
    variable pins
    lassign $pins($cell) ins out
    set f [Function $cell]
    set bad {}
    foreach row $truth($cell) {
	lassign $row v o
	if {[zibel::cell evaluate $f $v] != [dict get $o $out]} {
	    lappend bad $v
	}
    }
    return $bad
}

# celltest::Arcs --
#	The arcs of a cell's truth table, each as {id in out side sense multi}.
proc celltest::Arcs {cell} {
    variable truth
    variable pins
    lassign $pins($cell) ins out
    lmap a [zibel::cell arcs $ins [list $out] $truth($cell)] {
	list [dict get $a id] [dict get $a in] [dict get $a out] [dict get $a side] \
	    [dict get $a sense] [dict get $a multi]
    }
}


# --- vectors ------------------------------------------------------------------

test cell-1.1 {vectors of one pin} -body {
    zibel::cell vectors {A}
} -result {{A 0} {A 1}}

test cell-1.2 {vectors of two pins in binary order, first pin most significant} -body {
    zibel::cell vectors {A B}
} -result {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}}

test cell-1.3 {vectors of three pins: count, first, last, and all distinct} -body {
    set v [zibel::cell vectors {A1 A2 B1}]
    list [llength $v] [lindex $v 0] [lindex $v 5] [lindex $v end] [llength [lsort -unique $v]]
} -result {8 {A1 0 A2 0 B1 0} {A1 1 A2 0 B1 1} {A1 1 A2 1 B1 1} 8}

test cell-1.4 {vectors of no pin: one empty vector} -body {
    zibel::cell vectors {}
} -result {{}}

# --- function -----------------------------------------------------------------

test cell-2.1 {inverter} -body {
    list [celltest::Function inv] [celltest::Agrees inv]
} -result {!A {}}

test cell-2.2 {buffer} -body {
    list [celltest::Function buf] [celltest::Agrees buf]
} -result {A {}}

test cell-2.3 {nand2: the complement of its one 0 term} -body {
    list [celltest::Function nand2] [celltest::Agrees nand2]
} -result {!(A&B) {}}

test cell-2.4 {nor2: its one 1 term} -body {
    list [celltest::Function nor2] [celltest::Agrees nor2]
} -result {!A&!B {}}

test cell-2.5 {xor2} -body {
    list [celltest::Function xor2] [celltest::Agrees xor2]
} -result {(!A&B|A&!B) {}}

test cell-2.6 {a21oi agrees with its table on all eight vectors} -body {
    celltest::Agrees a21oi
} -result {}

test cell-2.7 {a constant output} -body {
    list [zibel::cell function {A} {{{A 0} {Y 0}} {{A 1} {Y 0}}} Y] \
	[zibel::cell function {A} {{{A 0} {Y 1}} {{A 1} {Y 1}}} Y]
} -result {0 1}

# --- arcs ---------------------------------------------------------------------

test cell-3.1 {inverter: one negative arc, no side inputs} -body {
    celltest::Arcs inv
} -result {{A_Y A Y {} negative_unate 0}}

test cell-3.2 {buffer: one positive arc} -body {
    celltest::Arcs buf
} -result {{A_X A X {} positive_unate 0}}

test cell-3.3 {nand2: each input with the other held at 1} -body {
    celltest::Arcs nand2
} -result {{A_Y A Y {B 1} negative_unate 0} {B_Y B Y {A 1} negative_unate 0}}

test cell-3.4 {nor2: each input with the other held at 0} -body {
    celltest::Arcs nor2
} -result {{A_Y A Y {B 0} negative_unate 0} {B_Y B Y {A 0} negative_unate 0}}

test cell-3.5 {xor2: two arcs per input, one of each sense, multi 1} -body {
    celltest::Arcs xor2
} -result {{A_X_B0 A X {B 0} positive_unate 1} {A_X_B1 A X {B 1} negative_unate 1} {B_X_A0 B X {A 0} positive_unate 1} {B_X_A1 B X {A 1} negative_unate 1}}

test cell-3.6 {a21oi: A1 and A2 have one state, B1 has three} -body {
    lmap a [celltest::Arcs a21oi] {lrange $a 0 0}
} -result {A1_Y A2_Y B1_Y_A10_A20 B1_Y_A10_A21 B1_Y_A11_A20}

test cell-3.7 {a21oi: the side states are those that let the output follow} -body {
    lmap a [celltest::Arcs a21oi] {lindex $a 3}
} -result {{A2 1 B1 0} {A1 1 B1 0} {A1 0 A2 0} {A1 0 A2 1} {A1 1 A2 0}}

test cell-3.8 {when: empty for a single-state arc, the side state otherwise} -body {
    set x [lmap a [zibel::cell arcs {A B} {X} $celltest::truth(xor2)] {zibel::cell when $a}]
    set n [lmap a [zibel::cell arcs {A B} {Y} $celltest::truth(nand2)] {zibel::cell when $a}]
    list $x $n
} -result {{!B B !A A} {{} {}}}

test cell-3.9 {an input that never moves the output gives no arc} -body {
    # Y = A: B is a dummy input.  A follows in both states of B, and each
    # state is an arc of its own (section 2.4); B has none.
    set t {{{A 0 B 0} {Y 0}} {{A 0 B 1} {Y 0}} {{A 1 B 0} {Y 1}} {{A 1 B 1} {Y 1}}}
    lmap a [zibel::cell arcs {A B} {Y} $t] {list [dict get $a id] [dict get $a in]}
} -result {{A_Y_B0 A} {A_Y_B1 A}}

# --- evaluate -----------------------------------------------------------------

test cell-4.1 {evaluate: the operators ! & * | + ^ and parentheses} -body {
    set v {A 1 B 0 C 1}
    lmap f {!A A&C A*B A|B B+B A^C A^B !(A&B) (A|B)&!C} {
	zibel::cell evaluate $f $v
    }
} -result {0 1 0 1 0 0 1 1 0}

test cell-4.2 {evaluate: & binds tighter than |, ! tighter than &} -body {
    list [zibel::cell evaluate {A|B&C} {A 0 B 1 C 0}] [zibel::cell evaluate {!A&B} {A 1 B 1}]
} -result {0 0}

test cell-4.3 {evaluate: the constants 0 and 1} -body {
    list [zibel::cell evaluate 0 {}] [zibel::cell evaluate 1 {}] [zibel::cell evaluate {A&1} {A 1}]
} -result {0 1 1}

test cell-4.4 {evaluate: a function that names an unknown pin} -body {
    zibel::cell evaluate {A&C} {A 1 B 0}
} -returnCodes error -errorCode {ZIBEL FUNCTION A&C} -result {function "A&C" names C, which is not an input}

test cell-4.5 {evaluate: characters that no function holds} -body {
    lmap f {{A$B} {A;B} {A[B]} {A-B}} {
	lindex [zibeltest::failure {zibel::cell evaluate $f {A 1 B 1}}] 0 0
    }
} -result {ZIBEL ZIBEL ZIBEL ZIBEL}

test cell-4.6 {evaluate: operators out of place} -body {
    lmap f {{A&} {(A} {A)} {A&&B} {|A} {!} {A B} {}} {
	lrange [lindex [zibeltest::failure {zibel::cell evaluate $f {A 1 B 1}}] 0] 0 1
    }
} -result {{ZIBEL FUNCTION} {ZIBEL FUNCTION} {ZIBEL FUNCTION} {ZIBEL FUNCTION} {ZIBEL FUNCTION} {ZIBEL FUNCTION} {ZIBEL FUNCTION} {ZIBEL FUNCTION}}

test cell-4.7 {evaluate: a digit other than the constants 0 and 1 is garbled} -body {
    lmap f {{A&2B} {10} {A 2}} {
	lrange [lindex [zibeltest::failure {zibel::cell evaluate $f {A 1 B 1}}] 0] 0 1
    }
} -result {{ZIBEL FUNCTION} {ZIBEL FUNCTION} {ZIBEL FUNCTION}}

test cell-6.1 {level: a rail within 10 % of the supply, else none} -body {
    lmap x {1.2 1.09 1.07 0.6 0.13 0.11 0 -0.01} {zibel::cell level $x 1.2}
} -result {1 1 {} {} {} 0 0 0}

# --- the project's own cells (cells/, tests/cases/cell/) ---------------------

namespace eval celltest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases cell]
}

# celltest::Named --
#	Runs a script that should fail, as zibeltest::failure does, and says
#	whether the message names a file.
# Result: {errorcode names-file message}, the errorcode's first two words.
proc celltest::Named {file script} {
    lassign [uplevel 1 [list zibeltest::failure $script]] code msg
    list [lrange $code 0 1] [expr {[string first $file $msg] >= 0}] $msg
}

test cell-7.1 {the project's own cells, their pins and the kit index their tables cover} -body {
    lmap c [zibel::cell own] {
	list $c [zibel::cell own $c] [zibel::cell own $c pins] [zibel::cell own $c index] \
	    [file exists [zibel::cell ownfile $c]]
    }
} -result {{zibel_bicmos_x1 1 {A Y VDD VSS} sg13g2_buf_8 1} {zibel_bicmos_x4 1 {A Y VDD VSS} sg13g2_buf_8 1}}

test cell-7.2 {a kit cell is not one of the project's own} -body {
    zibel::cell own sg13g2_inv_1
} -result 0

test cell-7.3 {netlist reads an own cell from cells/, with its pins} -setup {
    package require zibel
} -body {
    set s [zibel::cell netlist zibel_bicmos_x4 plain [file join [tcltest::temporaryDirectory] x]]
    list [dict get $s ports] [expr {[dict get $s file] eq [zibel::cell ownfile zibel_bicmos_x4]}]
} -result {{Y A VDD VSS} 1}

test cell-7.4 {an own cell whose netlist lacks pin A: the error names the file and the pin} -body {
    set f [file join $celltest::cases zibel_bicmos_x1_no_a.spice]
    celltest::Named $f {zibel::cell::Own zibel_bicmos_x1 $f}
} -match glob -result {{ZIBEL NETLIST} 1 {*.subckt zibel_bicmos_x1 has no pin A (its pins must be A, Y, VDD, VSS)}}

test cell-7.5 {an own cell with a pin it is not to have} -body {
    set f [file join $celltest::cases zibel_bicmos_x1_extra_pin.spice]
    celltest::Named $f {zibel::cell::Own zibel_bicmos_x1 $f}
} -match glob -result {{ZIBEL NETLIST} 1 {*has a pin B that it is not to have*}}

test cell-7.6 {the classic shape alone does not reach a rail at typ: the error names the corner, its supply and the file} -setup {
    package require zibel
    set dir [file join [tcltest::temporaryDirectory] classic]
} -body {
    set f [file join $celltest::cases classic.spice]
    set sub [zibel::cell::Own zibel_bicmos_x1 $f]
    celltest::Named $f {zibel::cell logic $sub plain [zibel::spec corner typ] $dir}
} -cleanup {
    file delete -force $dir
} -match glob -result {{ZIBEL LOGIC} 1 {*at corner typ (supply 1.20 V) output Y of zibel_bicmos_x1 (*classic.spice) is at 0.8* V, not at a rail, for inputs A 0}}

test cell-7.7 {the project's buffers reach both rails at typ: Y = !A} -setup {
    package require zibel
    set dir [file join [tcltest::temporaryDirectory] ownlogic]
} -body {
    lmap c [zibel::cell own] {
	set sub [zibel::cell netlist $c plain $dir]
	set l [zibel::cell logic $sub plain [zibel::spec corner typ] $dir]
	list [dict get $l functions] [lmap a [dict get $l arcs] {dict get $a sense}]
    }
} -cleanup {
    file delete -force $dir
} -result {{{Y !A} negative_unate} {{Y !A} negative_unate}}

cleanupTests
