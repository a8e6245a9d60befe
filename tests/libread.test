# libread.test --
#
#	Tests of zibel::libread, the sign-off's own Liberty reader, on the
#	small Liberty texts of tests/cases/liberty/ (the cases that
#	tests/liberty.test reads with the characterisation's reader): groups,
#	simple and complex attributes, comments, continuations and quoted
#	strings of small.lib; the garbled cases, whose errors carry
#	{ZIBEL CHECK LIBERTY file ...} and name the file (and the line where
#	the reader knows it); tables and their faults; cellinfo; cells of the
#	kit's typ Liberty read one at a time (kitcell); and canonical, under
#	which two texts that say the same thing compare equal.

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel::libread

namespace eval libreadtest {
    variable cases [file join [file dirname [file normalize [info script]]] cases liberty]
    variable tmp [file join /tmp zibel-libread-test-[pid]]
    file delete -force $tmp
    file mkdir $tmp
    variable kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
	sg13g2_stdcell_typ_1p20V_25C.lib]
}

# libreadtest::Case --
# Result: the path of a test input in tests/cases/liberty/.
proc libreadtest::Case {name} {
    variable cases
    file join $cases $name
}

# libreadtest::Write --
#	Writes a file in the test's folder.
# Result: its path.
proc libreadtest::Write {name text} {
    variable tmp
    set file [file join $tmp $name]
    set f [open $file w]
    puts -nonewline $f $text
    close $f
    return $file
}

# libreadtest::Garbled --
#	Reads a case of tests/cases/liberty/ that must fail.
# Result: {code-head code-file named line}: the first three words of
#	the error code, whether its fourth is the file, whether the message
#	names the file, and the line that the message names.
proc libreadtest::Garbled {name} {
    set file [Case $name]
    lassign [zibeltest::failure {zibel::libread file $file}] code msg
    set line {}
    regexp {, line (\d+):} $msg -> line
    list [lrange $code 0 2] [expr {[lindex $code 3] eq $file}] \
	[expr {[string first $file $msg] >= 0}] $line
}

# libreadtest::Child --
#	The one child group of a type (and name) of a group.
proc libreadtest::Child {g type {name *}} {
    set hits {}
    foreach c [dict get $g groups] {
	if {[dict get $c type] eq $type && [string match $name [dict get $c name]]} {
	    lappend hits $c
	}
    }
    if {[llength $hits] != 1} {
	error "[llength $hits] groups $type $name"
    }
    lindex $hits 0
}

# libreadtest::Small --
# Result: small.lib read whole.
proc libreadtest::Small {} {
    zibel::libread file [Case small.lib]
}

# libreadtest::Bare --
#	Reads a case whose top group is not a library (the table cases),
#	with the reader's own tokenizer and parser.
# Result: the group.
proc libreadtest::Bare {name} {
    set file [Case $name]
    zibel::libread::Parse [zibel::libread::Tokens [zibeltest::slurp $file] $file] $file
}

# libreadtest::Cell --
#	A library of one cell of one input A and one output Y whose timing
#	holds the four tables of a text (cell_rise given, the other three
#	made here), written in the test's folder.
# Arguments: name, the file name; rise, the text of the cell_rise group.
# Result: the file's path.
proc libreadtest::Cell {name rise} {
    set t {}
    foreach type {cell_fall rise_transition fall_transition} {
	append t "        $type (t) \{ index_1 (\"0.01, 0.1\"); index_2 (\"0.001, 0.01\");\
	    values (\"1, 2\", \"3, 4\"); \}\n"
    }
    Write $name [string cat "library (wrapped) \{\n  cell (c) \{\n" \
	"    pin (A) \{ direction : input; capacitance : 0.002; rise_capacitance : 0.002;\
	fall_capacitance : 0.002; \}\n" \
	"    pin (Y) \{\n      direction : output;\n      function : \"!A\";\n" \
	"      timing () \{\n        related_pin : \"A\";\n        timing_sense : negative_unate;\n" \
	$rise \n $t "      \}\n    \}\n  \}\n\}\n"]
}

# libreadtest::KitText --
#	A cell's first cell_rise table in the kit's file, found here by text.
# Result: {line index_1}: the line of "cell (NAME)" and the numbers of
#	the index_1 of the first cell_rise group after it.
proc libreadtest::KitText {cell} {
    variable kit
    set text [zibeltest::slurp $kit]
    set i [string first "cell ($cell)" $text]
    if {$i < 0} {
	error "no cell $cell in $kit"
    }
    set line [expr {1 + [regexp -all \n [string range $text 0 $i]]}]
    set j [string first "cell_rise (" $text $i]
    regexp -start $j {index_1 \("([^"]*)"\)} $text -> idx
    list $line [lmap x [split $idx ,] {expr {double([string trim $x])}}]
}

# --- small.lib --------------------------------------------------------------

test libread-1.1 {the top group: library, its name and line} -body {
    set g [libreadtest::Small]
    list [dict get $g type] [dict get $g name] [dict get $g line]
} -result {library zibel_small 5}

test libread-1.2 {simple attributes, bare and quoted, in order; comments dropped} -body {
    set g [libreadtest::Small]
    list [lmap a [dict get $g attrs] {lindex $a 0}] [zibel::libread attr $g delay_model] \
	[zibel::libread attr $g time_unit] [zibel::libread attr $g nom_voltage]
} -result {{delay_model time_unit capacitive_load_unit nom_voltage comment} table_lookup 1ns 1.2}

test libread-1.3 {a complex attribute holds its arguments as a list} -body {
    zibel::libread attr [libreadtest::Small] capacitive_load_unit
} -result {1 pf}

test libread-1.4 {a quoted string keeps ; { } and : inside} -body {
    zibel::libread attr [libreadtest::Small] comment
} -result {a string with ; and { and } and : inside}

test libread-1.5 {child groups: their types, names (quoted or not) and lines} -body {
    set g [libreadtest::Small]
    set c [libreadtest::Child $g cell]
    list [lmap x [dict get $g groups] {list [dict get $x type] [dict get $x name] [dict get $x line]}] \
	[lmap p [dict get $c groups] {list [dict get $p type] [dict get $p name] [dict get $p line]}] \
	[llength [zibel::libread cells $g]]
} -result {{{lu_table_template tmpl_2x3 12} {cell inv_test 16}} {{pin A 18} {pin Y 19}} 1}

test libread-1.6 {pins: direction, capacitance and function; a group without arguments} -body {
    set c [libreadtest::Child [libreadtest::Small] cell]
    set a [libreadtest::Child $c pin A]
    set y [libreadtest::Child $c pin Y]
    set t [libreadtest::Child $y timing]
    list [zibel::libread attr $a direction] [zibel::libread attr $a capacitance] \
	[zibel::libread attr $y direction] [zibel::libread attr $y function] \
	[dict get $t name] [dict get $t line] [zibel::libread attr $t related_pin] \
	[zibel::libread attr $t timing_sense]
} -result {input 0.0021 output !A {} 22 A negative_unate}

test libread-1.7 {a table: index_1, index_2 and rows following index_1, continuations read} -body {
    set y [libreadtest::Child [libreadtest::Child [libreadtest::Small] cell] pin Y]
    set t [libreadtest::Child [libreadtest::Child $y timing] cell_rise]
    list [dict get $t name] [dict get $t line] [zibel::libread table $t]
} -result {tmpl_2x3 25 {index_1 {0.01 0.1} index_2 {0.001 0.01 0.1} values {{0.011 0.022 0.033} {0.044 0.055 0.066}}}}

test libread-1.8 {an absent attribute: its default, or an error naming the group and its line} -body {
    set g [libreadtest::Small]
    lassign [zibeltest::failure {zibel::libread attr $g nothing}] code msg
    list [zibel::libread attr $g nothing 7] [lrange $code 0 2] $msg
} -result {7 {ZIBEL CHECK LIBERTY} {library zibel_small (line 5) has no nothing}}

test libread-1.9 {cellinfo of small.lib's cell: the pin lacks rise_capacitance, an error naming the file} -body {
    set f [libreadtest::Case small.lib]
    set c [libreadtest::Child [zibel::libread file $f] cell]
    lassign [zibeltest::failure {zibel::libread cellinfo $c $f}] code msg
    list [expr {$code eq [list ZIBEL CHECK LIBERTY $f]}] [expr {[string first $f $msg] >= 0}] \
	[string match "*cell inv_test: pin A (line 18) has no rise_capacitance" $msg]
} -result {1 1 1}

# --- garbled texts ----------------------------------------------------------

test libread-2.1 {an unclosed comment: the file and the line where it opens} -body {
    libreadtest::Garbled unclosed_comment.lib
} -result {{ZIBEL CHECK LIBERTY} 1 1 3}

test libread-2.2 {an unclosed string: the file and the line where it opens} -body {
    libreadtest::Garbled unclosed_string.lib
} -result {{ZIBEL CHECK LIBERTY} 1 1 3}

test libread-2.3 {an unclosed group: the file and the group's line, the message names the group} -body {
    set f [libreadtest::Case unclosed_group.lib]
    list [libreadtest::Garbled unclosed_group.lib] \
	[string match "*group library is not closed" [lindex [zibeltest::failure {zibel::libread file $f}] 1]]
} -result {{{ZIBEL CHECK LIBERTY} 1 1 1} 1}

test libread-2.4 {a stray ";": the file and the line it stands on} -body {
    libreadtest::Garbled stray_char.lib
} -result {{ZIBEL CHECK LIBERTY} 1 1 4}

test libread-2.5 {a stray "\}" after the library: the file and the line it stands on} -body {
    libreadtest::Garbled extra_close.lib
} -result {{ZIBEL CHECK LIBERTY} 1 1 4}

test libread-2.6 {a missing value: the file and the attribute's line} -body {
    libreadtest::Garbled missing_value.lib
} -result {{ZIBEL CHECK LIBERTY} 1 1 3}

test libread-2.7 {the line is in the error code too} -body {
    set res {}
    foreach {name line} {unclosed_comment.lib 3 unclosed_string.lib 3 unclosed_group.lib 1
	stray_char.lib 4 extra_close.lib 4 missing_value.lib 3} {
	set f [libreadtest::Case $name]
	lappend res [expr {[lindex [zibeltest::failure {zibel::libread file $f}] 0]
			   eq [list ZIBEL CHECK LIBERTY $f $line]}]
    }
    set res
} -result {1 1 1 1 1 1}

test libread-2.8 {a file whose top group is not a library is an error naming it} -body {
    set res {}
    foreach name {table_rows.lib table_columns.lib table_number.lib} {
	set f [libreadtest::Case $name]
	lassign [zibeltest::failure {zibel::libread file $f}] code msg
	lappend res [expr {$code eq [list ZIBEL CHECK LIBERTY $f]}] \
	    [string match "Liberty file $f: its top group is cell_rise, not library" $msg]
    }
    set res
} -result {1 1 1 1 1 1}

test libread-2.9 {a file that cannot be read, and one with no group, are errors naming them} -body {
    set none [file join $libreadtest::tmp nofile.lib]
    set empty [libreadtest::Write empty.lib "  /* only a comment */\n"]
    lassign [zibeltest::failure {zibel::libread file $none}] c1 m1
    lassign [zibeltest::failure {zibel::libread file $empty}] c2 m2
    list [expr {$c1 eq [list ZIBEL CHECK LIBERTY $none]}] [expr {[string first $none $m1] >= 0}] \
	[lrange $c2 0 3] [expr {[lindex $c2 3] eq $empty}] [expr {[string first $empty $m2] >= 0}]
} -match glob -result {1 1 {ZIBEL CHECK LIBERTY /tmp/zibel-libread-test-*/empty.lib} 1 1}

test libread-2.10 {more garbled texts: each an error naming the file and a line} -body {
    set res {}
    set k 0
    foreach text {
	"library (x) \{\n  a : 1\n\}\n"
	"library (x) \{\n  a (1 2);\n\}\n"
	"library (x) \{\n  a (1,,2);\n\}\n"
	"library (x) \{\n  a ;\n\}\n"
	"library (x) \{\n  \"a\" : 1;\n\}\n"
	"library (x) \{\n  a : 1;\n  b :"
	"library x \{\n\}\n"
	"library (x) \{\n  a : 1; \\ b : 2;\n\}\n"
    } {
	set f [libreadtest::Write garbled[incr k].lib $text]
	lassign [zibeltest::failure {zibel::libread file $f}] code msg
	lappend res [list [lrange $code 0 2] [expr {[lindex $code 3] eq $f}] \
	    [expr {[string first "Liberty file $f" $msg] == 0}]]
    }
    lsort -unique $res
} -result {{{ZIBEL CHECK LIBERTY} 1 1}}

test libread-2.11 {line numbers count comment and continuation lines} -body {
    set f [libreadtest::Write counted.lib \
	"/* one\n two\n three */\nlibrary (x) \{\n  a (\"1, \\\n 2\");\n  b : 1; // c\n\}\n\njunk : 1;\n"]
    lindex [zibeltest::failure {zibel::libread file $f}] 0
} -match glob -result {ZIBEL CHECK LIBERTY /tmp/zibel-libread-test-*/counted.lib 10}

test libread-2.12 {a file that ends just after a name in a group is an error naming the file} -body {
    set res {}
    set k 0
    foreach text {
	"library (x) \{\n  a : 1;\n  b"
	"library (x) \{\n  a : 1;\n  b ("
    } {
	set f [libreadtest::Write cut[incr k].lib $text]
	lassign [zibeltest::failure {zibel::libread file $f}] code msg
	lappend res [lrange $code 0 2] [expr {[lindex $code 3] eq $f}] \
	    [expr {[string first "Liberty file $f" $msg] == 0}]
    }
    set res
} -result {{ZIBEL CHECK LIBERTY} 1 1 {ZIBEL CHECK LIBERTY} 1 1}

# --- tables -----------------------------------------------------------------

test libread-3.1 {fewer rows than index_1 values: an error naming the table and its line} -body {
    zibel::libread table [libreadtest::Bare table_rows.lib]
} -returnCodes error -errorCode {ZIBEL CHECK LIBERTY} -result {cell_rise at line 2: 2 rows for 3 index_1 values}

test libread-3.2 {a row shorter than index_2: an error naming the table and its line} -body {
    zibel::libread table [libreadtest::Bare table_columns.lib]
} -returnCodes error -errorCode {ZIBEL CHECK LIBERTY} -result {cell_rise at line 2: a row of 2 values for 3 index_2 values}

test libread-3.3 {a word where a number belongs: an error naming it} -body {
    zibel::libread table [libreadtest::Bare table_number.lib]
} -returnCodes error -errorCode {ZIBEL CHECK LIBERTY} -result {cell_rise at line 2, values: "x4" is not a number}

test libread-3.4 {the table cases inside a cell: cellinfo's error names the file} -body {
    set res {}
    foreach name {table_rows.lib table_columns.lib table_number.lib} {
	set text [zibeltest::slurp [libreadtest::Case $name]]
	set f [libreadtest::Cell wrapped_$name $text]
	set c [libreadtest::Child [zibel::libread file $f] cell]
	lassign [zibeltest::failure {zibel::libread cellinfo $c $f}] code msg
	lappend res [expr {$code eq [list ZIBEL CHECK LIBERTY $f]}] \
	    [string match "Liberty file $f, cell c: cell_rise at line *" $msg]
    }
    set res
} -result {1 1 1 1 1 1}

test libread-3.5 {the same cell with a good table: cellinfo reads it} -body {
    set f [libreadtest::Cell wrapped_good.lib \
	"cell_rise (t) \{ index_1 (\"0.01, 0.1\"); index_2 (\"0.001, 0.01, 0.1\");\
	values (\"1, 2, 3\", \"4, 5, 6\"); \}"]
    set i [zibel::libread cellinfo [libreadtest::Child [zibel::libread file $f] cell] $f]
    set a [lindex [dict get $i arcs] 0]
    list [dict get $i name] [dict get $i inputs] [dict get $i outputs] [llength [dict get $i arcs]] \
	[dict get $a from] [dict get $a to] [dict get $a sense] [dict get $a when] \
	[dict keys [dict get $a tables]] [dict get $a tables cell_rise]
} -result {c {A {capacitance 0.002 rise 0.002 fall 0.002}} {Y !A} 1 A Y negative_unate {} {cell_rise cell_fall rise_transition fall_transition} {index_1 {0.01 0.1} index_2 {0.001 0.01 0.1} values {{1.0 2.0 3.0} {4.0 5.0 6.0}}}}

test libread-3.6 {a timing group without one of the four tables is an error naming the file} -body {
    set f [libreadtest::Cell wrapped_none.lib ""]
    set c [libreadtest::Child [zibel::libread file $f] cell]
    lassign [zibeltest::failure {zibel::libread cellinfo $c $f}] code msg
    list [expr {$code eq [list ZIBEL CHECK LIBERTY $f]}] [string match "*0 cell_rise tables" $msg]
} -result {1 1}

# --- the kit's typ Liberty, one cell at a time ------------------------------

test libread-4.1 {kitcell sg13g2_inv_1: its pins, one arc, 7 x 7 tables} -body {
    set c [zibel::libread kitcell $libreadtest::kit sg13g2_inv_1]
    set i [zibel::libread cellinfo $c $libreadtest::kit]
    set a [lindex [dict get $i arcs] 0]
    set shapes {}
    dict for {type t} [dict get $a tables] {
	lappend shapes $type [llength [dict get $t index_1]] [llength [dict get $t index_2]] \
	    [llength [dict get $t values]] [lsort -unique [lmap r [dict get $t values] {llength $r}]]
    }
    list [dict get $c type] [dict get $c name] [dict keys [dict get $i inputs]] \
	[dict get $i outputs] [llength [dict get $i arcs]] [dict get $a from] [dict get $a to] \
	[dict get $a sense] $shapes
} -result {cell sg13g2_inv_1 A {Y !(A)} 1 A Y negative_unate {cell_rise 7 7 7 7 cell_fall 7 7 7 7 rise_transition 7 7 7 7 fall_transition 7 7 7 7}}

test libread-4.2 {kitcell sg13g2_nand2_2: pins A and B, arcs A->Y and B->Y, 7 x 7 tables} -body {
    set c [zibel::libread kitcell $libreadtest::kit sg13g2_nand2_2]
    set i [zibel::libread cellinfo $c $libreadtest::kit]
    set arcs {}
    foreach a [dict get $i arcs] {
	set sizes {}
	dict for {type t} [dict get $a tables] {
	    lappend sizes [llength [dict get $t index_1]]x[llength [dict get $t index_2]]
	    foreach r [dict get $t values] {
		if {[llength $r] != 7} {
		    lappend sizes "row of [llength $r]"
		}
	    }
	}
	lappend arcs [list [dict get $a from] [dict get $a to] [dict get $a sense] [lsort -unique $sizes]]
    }
    list [dict keys [dict get $i inputs]] [dict get $i outputs] $arcs
} -result {{A B} {Y !(A*B)} {{A Y negative_unate 7x7} {B Y negative_unate 7x7}}}

test libread-4.3 {kitcell: the group's line and first index are the kit file's, found here by text} -body {
    set res {}
    foreach cell {sg13g2_inv_1 sg13g2_nand2_2} {
	lassign [libreadtest::KitText $cell] line idx
	set c [zibel::libread kitcell $libreadtest::kit $cell]
	set t [lindex [dict get [zibel::libread cellinfo $c $libreadtest::kit] arcs] 0]
	lappend res [expr {[dict get $c line] == $line}] \
	    [expr {[dict get $t tables cell_rise index_1] eq $idx}]
    }
    set res
} -result {1 1 1 1}

test libread-4.4 {kitcell: input capacitances are numbers, rise and fall near the mean} -body {
    set i [zibel::libread cellinfo [zibel::libread kitcell $libreadtest::kit sg13g2_nand2_2] $libreadtest::kit]
    set res {}
    dict for {pin d} [dict get $i inputs] {
	set c [dict get $d capacitance]
	lappend res $pin [expr {$c > 0.001 && $c < 0.02}] \
	    [expr {abs([dict get $d rise] - $c) < 0.1 * $c && abs([dict get $d fall] - $c) < 0.1 * $c}]
    }
    set res
} -result {A 1 1 B 1 1}

test libread-4.5 {a cell that the kit lacks is an error naming the file and the cell} -body {
    lassign [zibeltest::failure {zibel::libread kitcell $libreadtest::kit sg13g2_nosuch_1}] code msg
    list [expr {$code eq [list ZIBEL CHECK LIBERTY $libreadtest::kit sg13g2_nosuch_1]}] \
	[expr {[string first $libreadtest::kit $msg] >= 0}] [string match *sg13g2_nosuch_1* $msg]
} -result {1 1 1}

test libread-4.6 {a cell name that is only a prefix of the kit's is not found} -body {
    zibel::libread kitcell $libreadtest::kit sg13g2_inv
} -returnCodes error -errorCode [list ZIBEL CHECK LIBERTY $libreadtest::kit sg13g2_inv] \
    -match glob -result {kit Liberty * has no cell sg13g2_inv}

test libread-4.7 {kitcell of a file that cannot be read is an error naming it} -body {
    set f [file join $libreadtest::tmp nokit.lib]
    lindex [zibeltest::failure {zibel::libread kitcell $f sg13g2_inv_1}] 0
} -result [list ZIBEL CHECK LIBERTY [file join $libreadtest::tmp nokit.lib]]

test libread-4.8 {kitcell of a cell that is not closed is an error naming the file} -body {
    set f [libreadtest::Write open.lib "library (x) \{\n  cell (c) \{\n    area : 1;\n"]
    lindex [zibeltest::failure {zibel::libread kitcell $f c}] 0
} -result [list ZIBEL CHECK LIBERTY [file join $libreadtest::tmp open.lib] c]

# --- canonical --------------------------------------------------------------

# libreadtest::Canon --
#	The canonical form of a library text written to a file.
proc libreadtest::Canon {name text} {
    zibel::libread canonical [zibel::libread file [Write $name $text]]
}

test libread-5.1 {0.10 and 0.1 in a simple attribute compare equal; line numbers do not count} -body {
    set a [libreadtest::Canon c1a.lib "library (x) \{\n  cell (c) \{ area : 0.10; \}\n\}\n"]
    set b [libreadtest::Canon c1b.lib "/* a comment\n */\nlibrary (x) \{ cell (c) \{\n area : 0.1; \}\n\}\n"]
    expr {$a eq $b}
} -result 1

test libread-5.2 {1 and 1.0 in a complex attribute compare equal} -body {
    set a [libreadtest::Canon c2a.lib "library (x) \{ capacitive_load_unit (1, pf); \}\n"]
    set b [libreadtest::Canon c2b.lib "library (x) \{ capacitive_load_unit (1.0, pf); \}\n"]
    expr {$a eq $b}
} -result 1

test libread-5.3 {0.10 and 0.1 in a table's index and values compare equal} -body {
    set t {library (x) { cell (c) { pin (Y) { timing () {
	cell_rise (t) { index_1 ("%s, 0.2"); values ("%s, 2", "3, 4"); } } } } }}
    set a [libreadtest::Canon c3a.lib [format $t 0.10 1.50]]
    set b [libreadtest::Canon c3b.lib [format $t 0.1 1.5]]
    expr {$a eq $b}
} -result 1

test libread-5.4 {a changed number compares unequal} -body {
    set a [libreadtest::Canon c4a.lib "library (x) \{ cell (c) \{ area : 0.1; \}\n\}\n"]
    set b [libreadtest::Canon c4b.lib "library (x) \{ cell (c) \{ area : 0.11; \}\n\}\n"]
    set t {library (x) { cell (c) { pin (Y) { timing () {
	cell_rise (t) { index_1 ("0.1, 0.2"); values ("%s, 2", "3, 4"); } } } } }}
    set c [libreadtest::Canon c4c.lib [format $t 1]]
    set d [libreadtest::Canon c4d.lib [format $t 1.001]]
    list [expr {$a eq $b}] [expr {$c eq $d}]
} -result {0 0}

test libread-5.5 {a changed word, name or order compares unequal} -body {
    set base [libreadtest::Canon c5.lib "library (x) \{ cell (c) \{ a : 1; b : s; \}\n\}\n"]
    set res {}
    set k 0
    foreach text {
	"library (x) \{ cell (c) \{ a : 1; b : t; \}\n\}\n"
	"library (x) \{ cell (d) \{ a : 1; b : s; \}\n\}\n"
	"library (x) \{ cell (c) \{ b : s; a : 1; \}\n\}\n"
	"library (x) \{ cell (c) \{ a : 1; \}\n\}\n"
    } {
	lappend res [expr {[libreadtest::Canon c5_[incr k].lib $text] eq $base}]
    }
    set res
} -result {0 0 0 0}

test libread-5.6 {small.lib read twice compares equal to itself} -body {
    expr {[zibel::libread canonical [libreadtest::Small]] eq [zibel::libread canonical [libreadtest::Small]]}
} -result 1

test libread-5.7 {a quoted value with a lone brace reads, and has a canonical form} -body {
    set f [libreadtest::Write brace.lib "library (x) \{ comment : \"a \{ b\"; \}\n"]
    set g [zibel::libread file $f]
    list [zibel::libread attr $g comment] [catch {zibel::libread canonical $g}]
} -result [list "a \{ b" 0]

namespace eval libreadtest {
    file delete -force $tmp
}
cleanupTests
