# liberty.test --
#
#	Tests of zibel::liberty: the reader on small Liberty texts in
#	tests/cases/liberty/ (groups, simple and complex attributes, comments,
#	line continuations, quoted strings), its errors on garbled texts
#	(which name the file and the line of the fault), tables, the header of
#	the kit's typ Liberty (Zibel specification, section 2.1), the
#	writer, which writes a file whole or not at all, and the text of a
#	library written from char results made for the test (tests/cases/liberty/
#	char_*.dict) as it parses back.

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel::spec
package require zibel::kit
package require zibel::liberty
package require zibel

namespace eval libertytest {
    variable cases [file join [file dirname [file normalize [info script]]] cases liberty]
    variable tmp [file join /tmp zibel-liberty-test-[pid]]
    file delete -force $tmp
    file mkdir $tmp
}

# libertytest::Case --
# Result: the path of a test input in tests/cases/liberty/.
proc libertytest::Case {name} {
    variable cases
    file join $cases $name
}


# libertytest::Garbled --
#	Reads a garbled case.
# Result: {errorcode-head names-file line}: the first two words of the
#	error code, whether the message names the file, and the line
#	number that the message names.
proc libertytest::Garbled {name} {
    set file [Case $name]
    lassign [zibeltest::failure {zibel::liberty read $file}] code msg
    set line {}
    regexp {, line (\d+):} $msg -> line
    list [lrange $code 0 1] [expr {[string first $file $msg] >= 0}] $line
}

# customMatch "close": lists of numbers within a relative 1e-12.
customMatch close {zibeltest::close 1e-12}

# --- parse: the constructs --------------------------------------------------

test liberty-1.1 {the top group's type and argument} -body {
    set g [zibel::liberty read [libertytest::Case small.lib]]
    list [lindex $g 0] [lindex $g 1]
} -result {library zibel_small}

test liberty-1.2 {simple attributes, bare and quoted} -body {
    set g [zibel::liberty read [libertytest::Case small.lib]]
    list [zibel::liberty attr $g delay_model] [zibel::liberty attr $g time_unit] \
	[zibel::liberty attr $g nom_voltage]
} -result {table_lookup 1ns 1.2}

test liberty-1.3 {a complex attribute holds its arguments as a list} -body {
    set g [zibel::liberty read [libertytest::Case small.lib]]
    list [zibel::liberty attr $g capacitive_load_unit] \
	[lsearch -inline -index 0 [zibel::liberty attrs $g] capacitive_load_unit]
} -result {{1 pf} {capacitive_load_unit complex {1 pf}}}

test liberty-1.4 {a quoted string keeps ; { } and : inside} -body {
    zibel::liberty attr [zibel::liberty read [libertytest::Case small.lib]] comment
} -result {a string with ; and { and } and : inside}

test liberty-1.5 {comments are dropped: the attributes in order} -body {
    lmap a [zibel::liberty attrs [zibel::liberty read [libertytest::Case small.lib]]] {
	lindex $a 0
    }
} -result {delay_model time_unit capacitive_load_unit nom_voltage comment}

test liberty-1.6 {child groups by type and by name, quoted or not} -body {
    set g [zibel::liberty read [libertytest::Case small.lib]]
    set c [zibel::liberty group $g cell inv_test]
    list [llength [zibel::liberty groups $g lu_table_template]] \
	[lmap p [zibel::liberty groups $c pin] {lindex $p 1}] \
	[zibel::liberty attr [zibel::liberty group $c pin Y] function] \
	[zibel::liberty attr [zibel::liberty group $c pin A] capacitance]
} -result {1 {A Y} !A 0.0021}

test liberty-1.7 {a group with no arguments} -body {
    set g [zibel::liberty read [libertytest::Case small.lib]]
    set t [zibel::liberty group [zibel::liberty group [zibel::liberty group $g cell] pin Y] timing]
    list [lindex $t 0] [lindex $t 1] [zibel::liberty attr $t timing_sense]
} -result {timing {} negative_unate}

test liberty-1.8 {line continuations, inside a string and between arguments} -body {
    set g [zibel::liberty read [libertytest::Case small.lib]]
    set t [zibel::liberty group [zibel::liberty group [zibel::liberty group \
	[zibel::liberty group $g cell] pin Y] timing] cell_rise]
    list [zibel::liberty attr $t index_2] [zibel::liberty attr $t values]
} -result {{{0.001, 0.01, 0.1}} {{0.011, 0.022, 0.033} {0.044, 0.055, 0.066}}}

test liberty-1.9 {an absent attribute: its default, or an error} -body {
    set g [zibel::liberty read [libertytest::Case small.lib]]
    list [zibel::liberty attr $g nothing 7] \
	[lindex [zibeltest::failure {zibel::liberty attr $g nothing}] 0]
} -result {7 {ZIBEL LIBERTY ATTR nothing}}

test liberty-1.10 {an absent group is an error} -body {
    set g [zibel::liberty read [libertytest::Case small.lib]]
    zibel::liberty group $g cell nocell
} -returnCodes error -errorCode {ZIBEL LIBERTY GROUP cell nocell} -match glob -result *

test liberty-1.11 {parse of a text names <text> in errors when no file is given} -body {
    zibel::liberty parse "library (x) \{ a : ; \}"
} -returnCodes error -match glob -result {Liberty file <text>, line 1: *}

test liberty-1.12 {line numbers count comment and continuation lines} -body {
    set text "/* one\n two\n three */\nlibrary (x) \{\n  a (\"1, \\\n 2\");\n  b : 1; // c\n\}\n\njunk : 1;\n"
    zibel::liberty parse $text counted.lib
} -returnCodes error -result {Liberty file counted.lib, line 10: text after the end of the top group}

test liberty-1.13 {an expression value of several words} -body {
    zibel::liberty attr [zibel::liberty parse "library (x) \{ v : 1.2 * 0.5 ; \}"] v
} -result {1.2 * 0.5}

test liberty-1.14 {a file that cannot be read is an error naming it} -body {
    set f [file join $libertytest::tmp nofile.lib]
    lassign [zibeltest::failure {zibel::liberty read $f}] code msg
    list [lrange $code 0 1] [expr {[string first $f $msg] >= 0}]
} -result {{ZIBEL LIBERTY} 1}

# --- parse: garbled texts ---------------------------------------------------

test liberty-2.1 {an unclosed group names the file and a line} -body {
    lassign [libertytest::Garbled unclosed_group.lib] code named line
    list $code $named [expr {$line in {1 5}}]
} -result {{ZIBEL LIBERTY} 1 1}

test liberty-2.2 {an unclosed group's message names the group} -body {
    zibel::liberty read [libertytest::Case unclosed_group.lib]
} -returnCodes error -match glob -result {*group library (broken) is not closed}

test liberty-2.3 {a missing value names the file and a line} -body {
    lassign [libertytest::Garbled missing_value.lib] code named line
    list $code $named [string is digit -strict $line]
} -result {{ZIBEL LIBERTY} 1 1}

test liberty-2.4 {a stray ";" names the file and a line} -body {
    lassign [libertytest::Garbled stray_char.lib] code named line
    list $code $named [string is digit -strict $line]
} -result {{ZIBEL LIBERTY} 1 1}

test liberty-2.5 {an unclosed comment names the file and a line} -body {
    lassign [libertytest::Garbled unclosed_comment.lib] code named line
    list $code $named [string is digit -strict $line]
} -result {{ZIBEL LIBERTY} 1 1}

test liberty-2.6 {an unclosed string names the file and a line} -body {
    lassign [libertytest::Garbled unclosed_string.lib] code named line
    list $code $named [string is digit -strict $line]
} -result {{ZIBEL LIBERTY} 1 1}

test liberty-2.7 {a stray "\}" after the top group names the file and a line} -body {
    lassign [libertytest::Garbled extra_close.lib] code named line
    list $code $named [string is digit -strict $line]
} -result {{ZIBEL LIBERTY} 1 1}

test liberty-2.8 {an empty text is an error} -body {
    zibel::liberty parse "  /* only a comment */ " empty.lib
} -returnCodes error -errorCode {ZIBEL LIBERTY empty.lib *} -match glob -result *

test liberty-2.9 {an attribute at the top, not a group, is an error} -body {
    zibel::liberty parse "a : 1;" top.lib
} -returnCodes error -result {Liberty file top.lib, line 1: expected a group at the top}

test liberty-2.10 {a name followed by neither ":" nor "(" is an error} -body {
    zibel::liberty parse "library (x) \{\n  a ; \n\}" semi.lib
} -returnCodes error -match glob -result {Liberty file semi.lib, line *: after a expected ":" or "(", found ";"}

test liberty-2.11 {a missing value: the line of the attribute} -body {
    lindex [libertytest::Garbled missing_value.lib] 2
} -result 3

test liberty-2.12 {a stray ";": the line it stands on} -body {
    lindex [libertytest::Garbled stray_char.lib] 2
} -result 4

test liberty-2.13 {an unclosed comment: the line where it opens} -body {
    lindex [libertytest::Garbled unclosed_comment.lib] 2
} -result 3

test liberty-2.14 {an unclosed string: the line where it opens} -body {
    lindex [libertytest::Garbled unclosed_string.lib] 2
} -result 3

test liberty-2.15 {a stray "\}" after the top group: the line it stands on} -body {
    lindex [libertytest::Garbled extra_close.lib] 2
} -result 4

# --- tables -----------------------------------------------------------------

test liberty-3.1 {table reads index_1, index_2 and rows following index_1} -body {
    set g [zibel::liberty read [libertytest::Case small.lib]]
    set t [zibel::liberty table [zibel::liberty group [zibel::liberty group \
	[zibel::liberty group [zibel::liberty group $g cell] pin Y] timing] cell_rise]]
    list [dict get $t index_1] [dict get $t index_2] [dict get $t values]
} -result {{0.01 0.1} {0.001 0.01 0.1} {{0.011 0.022 0.033} {0.044 0.055 0.066}}}

test liberty-3.2 {fewer rows than index_1 values is an error} -body {
    zibel::liberty table [zibel::liberty read [libertytest::Case table_rows.lib]]
} -returnCodes error -errorCode {ZIBEL LIBERTY TABLE cell_rise} -match glob -result *

test liberty-3.3 {a row shorter than index_2 is an error} -body {
    zibel::liberty table [zibel::liberty read [libertytest::Case table_columns.lib]]
} -returnCodes error -errorCode {ZIBEL LIBERTY TABLE cell_rise} -match glob -result *

test liberty-3.4 {a word where a number belongs is an error} -body {
    zibel::liberty table [zibel::liberty read [libertytest::Case table_number.lib]]
} -returnCodes error -errorCode {ZIBEL LIBERTY NUMBER x4} -match glob -result *

test liberty-3.5 {numbers of a string and of a list of strings} -body {
    list [zibel::liberty numbers "0.1, 0.2,0.3"] [zibel::liberty numbers {{1, 2} {3e-3}}]
} -result {{0.1 0.2 0.3} {1.0 2.0 0.003}}

# --- the kit's header -------------------------------------------------------

test liberty-4.1 {header of the kit's typ Liberty: thresholds 50/50/20/80} -body {
    set h [zibel::liberty header [zibel::kit liberty [zibel::spec corner typ]]]
    set a {}
    foreach x [dict get $h attrs] {
	dict set a [lindex $x 0] [lindex $x 2]
    }
    lmap n {input_threshold_pct_rise input_threshold_pct_fall
	output_threshold_pct_rise output_threshold_pct_fall
	slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
	slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} {
	dict get $a $n
    }
} -match close -result {50 50 50 50 20 20 80 80}

test liberty-4.2 {header: slew derate, time unit and load unit} -body {
    set h [zibel::liberty header [zibel::kit liberty [zibel::spec corner typ]]]
    set out {}
    foreach n {slew_derate_from_library time_unit capacitive_load_unit} {
	lappend out [lsearch -inline -index 0 [dict get $h attrs] $n]
    }
    set out
} -result {{slew_derate_from_library simple 1} {time_unit simple 1ns} {capacitive_load_unit complex {1 pf}}}

test liberty-4.3 {header: the default operating conditions of the corner} -body {
    set h [zibel::liberty header [zibel::kit liberty [zibel::spec corner typ]]]
    lassign [dict get $h opcond] name attrs
    set a {}
    foreach x $attrs {
	dict set a [lindex $x 0] [lindex $x 2]
    }
    list $name [dict get $a temperature] [dict get $a voltage]
} -result {sg13g2_stdcell_typ_1p20V_25C 25 1.2}

# libertytest::Planted --
#	Names of the attributes of a group (its own, not its children's)
#	that a written header must not take from the kit: area,
#	capacitance, index_*, values and default_* (default_operating_conditions
#	apart, which names the operating conditions carried over).
# Arguments: attrs, a list of {name kind value}.
# Result: the names, in their order.
proc libertytest::Planted {attrs} {
    lmap a $attrs {
	set n [lindex $a 0]
	if {$n eq "default_operating_conditions"
	    || ![regexp {^(area|capacitance|index_\d+|values|default_.*)$} $n]} continue
	set n
    }
}

test liberty-4.4 {header of a kit-like file that holds area, capacitance, index, values and default_* at its top: the 19 carried attributes, none of those} -body {
    # tests/cases/liberty/kit_header.lib holds, as attributes of the
    # library itself, area, capacitance, index_1, index_2, values and 14
    # default_* besides the 19 attributes carried over (Zibel
    # specification, section 2.1); a header that took every attribute of
    # the library, or every one but default_*, would hold them.
    set file [libertytest::Case kit_header.lib]
    set lib [zibel::liberty read $file]
    set h [zibel::liberty header $file]
    set a {}
    foreach x [dict get $h attrs] {
	dict set a [lindex $x 0] [lindex $x 2]
    }
    list [libertytest::Planted [zibel::liberty attrs $lib]] \
	[lmap x [dict get $h attrs] {lindex $x 0}] \
	[libertytest::Planted [dict get $h attrs]] \
	[dict get $a nom_temperature] [dict get $a nom_voltage] \
	[lindex [dict get $h opcond] 0] [lindex [dict get $h opcond] 1]
} -result {{area capacitance index_1 index_2 values default_cell_leakage_power default_fanout_load default_inout_pin_cap default_input_pin_cap default_leakage_power_density default_max_capacitance default_max_fanout default_max_transition default_output_pin_cap default_wire_load_area default_wire_load_capacitance default_wire_load_mode default_wire_load_resistance default_wire_load} {delay_model time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit capacitive_load_unit input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library nom_process nom_temperature nom_voltage} {} 27 1.21 zibel_kitlike_typ {{process simple 1} {temperature simple 27} {voltage simple 1.21}}}

test liberty-4.4.1 {a library written on the kit-like header holds none of its planted numbers: every one that must not come out holds the digits 97531} -body {
    # The written text has the header's 19 attributes (nom_temperature
    # 27 is this file's) and its operating conditions; the kit's area,
    # capacitance, indices, values, defaults (a default_max_transition
    # that Zibel writes is its own), wire loads and templates stay out.
    # char_inv.dict's own numbers hold no 97531.
    set file [libertytest::Case kit_header.lib]
    set kit [zibeltest::slurp $file]
    set cells [list [zibeltest::slurp [libertytest::Case char_inv.dict]]]
    set text [zibel::liberty text zibel_test [zibel::liberty header $file] \
	[zibel::spec corner typ] $cells]
    set lib [zibel::liberty parse $text written.lib]
    list [regexp -all {97531} $kit] [regexp -all {97531} [join $cells]] \
	[regexp -all -inline {[^\s(,"]*97531[^\s),;"]*} $text] \
	[zibel::liberty attr $lib nom_temperature] [zibel::liberty attr $lib default_operating_conditions]
} -result {44 0 {} 27 zibel_kitlike_typ}

test liberty-4.5 {header of a file with no cell is an error naming it} -body {
    lassign [zibeltest::failure {zibel::liberty header [libertytest::Case table_rows.lib]}] code msg
    list [lrange $code 0 1] [expr {[string first table_rows.lib $msg] >= 0}]
} -result {{ZIBEL LIBERTY} 1}

# --- write --------------------------------------------------------------------

test liberty-5.1 {write makes the folder and the file, and leaves no temporary} -body {
    set dir [file join $libertytest::tmp w1 sub]
    set f [file join $dir a.lib]
    set text [zibeltest::slurp [libertytest::Case small.lib]]
    zibel::liberty write $f $text
    list [expr {[zibeltest::slurp $f] eq $text}] [lmap x [glob -directory $dir *] {file tail $x}]
} -result {1 a.lib}

test liberty-5.2 {what write wrote reads back as what was parsed} -body {
    set f [file join $libertytest::tmp w2 a.lib]
    zibel::liberty write $f [zibeltest::slurp [libertytest::Case small.lib]]
    expr {[zibel::liberty read $f] eq [zibel::liberty read [libertytest::Case small.lib]]}
} -result 1

test liberty-5.3 {an existing file is replaced on success} -body {
    set f [file join $libertytest::tmp w3 a.lib]
    zibel::liberty write $f "library (old) \{ \}\n"
    zibel::liberty write $f "library (new) \{ \}\n"
    list [zibeltest::slurp $f] [llength [glob -directory [file dirname $f] *]]
} -result {{library (new) { }
} 1}

# libertytest::UnderFile --
#	A target path under a regular file, in a fresh folder.
# Result: {base target}.
proc libertytest::UnderFile {name} {
    variable tmp
    set base [file join $tmp $name]
    file mkdir $base
    set plain [file join $base plain]
    set f [open $plain w]
    puts $f "a regular file"
    close $f
    list $base [file join $plain sub a.lib]
}

test liberty-5.4 {a folder that cannot be made: an error, and no file at all} -body {
    lassign [libertytest::UnderFile w4] base target
    set failed [catch {zibel::liberty write $target "library (x) \{ \}\n"}]
    list $failed [lsort [lmap x [glob -directory $base *] {file tail $x}]] [file exists $target]
} -result {1 plain 0}

test liberty-5.5 {a write that fails leaves an existing file as it was} -body {
    set dir [file join $libertytest::tmp w5]
    set f [file join $dir a.lib]
    zibel::liberty write $f "library (old) \{ \}\n"
    # A folder where the temporary file would go makes the write fail.
    file mkdir $f.tmp[pid]
    lassign [zibeltest::failure {zibel::liberty write $f "library (new) \{ \}\n"}] code msg
    list [lrange $code 0 1] [zibeltest::slurp $f] \
	[lmap x [glob -directory $dir *] {file tail $x}]
} -result {{ZIBEL LIBERTY} {library (old) { }
} a.lib}

test liberty-5.6 {writing onto a path that is a folder is an error and leaves nothing in it} -body {
    set dir [file join $libertytest::tmp w6 a.lib]
    file mkdir $dir
    lassign [zibeltest::failure {zibel::liberty write $dir "library (x) \{ \}\n"}] code msg
    list [lrange $code 0 1] [glob -nocomplain -directory $dir *]
} -result {{ZIBEL LIBERTY} {}}

test liberty-5.7 {a folder that cannot be made: the error is ZIBEL LIBERTY naming the file} -body {
    lassign [libertytest::UnderFile w7] base target
    lassign [zibeltest::failure {zibel::liberty write $target "library (x) \{ \}\n"}] code msg
    list [lrange $code 0 1] [string match "cannot write Liberty file $target: *" $msg]
} -result {{ZIBEL LIBERTY} 1}


# --- text: a library written from char results and read back ----------------

# libertytest::Char --
#	A char result made for the test, in tests/cases/liberty/ (char.tcl's keys):
#	char_inv.dict, an inverter with one arc and 3x4 tables whose
#	corners all differ; char_xnor2.dict, two arcs of A, one per state
#	of B (multi 1).
proc libertytest::Char {name} {
    zibeltest::slurp [Case $name]
}

# libertytest::Head --
# Result: the header of the kit's typ Liberty, as Zibel writes it.
proc libertytest::Head {} {
    zibel::liberty header [zibel::kit liberty [zibel::spec corner typ]]
}

# libertytest::Written --
#	Writes a library of char results and parses it back.
# Arguments: names, case files of char results.
# Result: the library group.
proc libertytest::Written {names} {
    set cells [lmap n $names {Char $n}]
    zibel::liberty parse [zibel::liberty text zibel_test [Head] \
	[zibel::spec corner typ] $cells] written.lib
}

# libertytest::Timing --
#	The timing groups of an output pin of a written cell.
proc libertytest::Timing {lib cell pin} {
    zibel::liberty groups [zibel::liberty group [zibel::liberty group $lib cell $cell] pin $pin] timing
}

test liberty-6.1 {the test's tables have 3 x 4 values whose four corners all differ} -body {
    set r [libertytest::Char char_inv.dict]
    set a [lindex [dict get $r arcs] 0]
    set res {}
    foreach type {cell_rise rise_transition cell_fall fall_transition} {
	set v [dict get $a tables $type values]
	set corners [list [lindex $v 0 0] [lindex $v 0 end] [lindex $v end 0] [lindex $v end end]]
	lappend res [llength $v] [llength [lindex $v 0]] [llength [lsort -unique -real $corners]]
    }
    set res
} -result {3 4 4 3 4 4 3 4 4 3 4 4}

test liberty-6.2 {text: one library of the given name holding the cell, its area} -body {
    set lib [libertytest::Written char_inv.dict]
    set c [zibel::liberty group $lib cell]
    list [lindex $lib 0] [lindex $lib 1] [lmap g [zibel::liberty groups $lib cell] {lindex $g 1}] \
	[zibel::liberty attr $c area]
} -result {library zibel_test sg13g2_inv_1 5.4432}

test liberty-6.2.1 {text: a cell with no area (one of the project's own, no layout yet) is written without an area attribute} -body {
    set r [libertytest::Char char_inv.dict]
    dict set r area {}
    dict set r cell zibel_bicmos_x1
    set text [zibel::liberty text zibel_test [libertytest::Head] [zibel::spec corner typ] [list $r]]
    set c [zibel::liberty group [zibel::liberty parse $text written.lib] cell zibel_bicmos_x1]
    list [regexp {\marea\s*:} $text] [llength [zibel::liberty groups $c pin]]
} -result {0 2}

test liberty-6.3 {text: pg_pin VDD and VSS, primary power and ground} -body {
    set c [zibel::liberty group [libertytest::Written char_inv.dict] cell sg13g2_inv_1]
    lmap g [zibel::liberty groups $c pg_pin] {
	list [lindex $g 1] [zibel::liberty attr $g voltage_name] [zibel::liberty attr $g pg_type]
    }
} -result {{VDD VDD primary_power} {VSS VSS primary_ground}}

test liberty-6.4 {text: voltage_map of VDD at the corner's supply and of VSS at 0} -body {
    set lib [libertytest::Written char_inv.dict]
    set maps [lmap a [zibel::liberty attrs $lib] {
	if {[lindex $a 0] ne "voltage_map"} continue
	lindex $a 2
    }]
    list [llength $maps] [lindex $maps 0 0] [expr {[lindex $maps 0 1] == 1.2}] \
	[lindex $maps 1 0] [expr {[lindex $maps 1 1] == 0}]
} -result {2 VDD 1 VSS 1}

test liberty-6.5 {text: the input pin's direction, capacitances and supply pins} -body {
    set p [zibel::liberty group [zibel::liberty group [libertytest::Written char_inv.dict] \
	cell sg13g2_inv_1] pin A]
    lmap n {direction capacitance rise_capacitance fall_capacitance related_power_pin related_ground_pin} {
	zibel::liberty attr $p $n
    }
} -result {input 0.00374999 0.00374999 0.00361234 VDD VSS}

test liberty-6.6 {text: the output pin's function and its one timing arc} -body {
    set lib [libertytest::Written char_inv.dict]
    set p [zibel::liberty group [zibel::liberty group $lib cell sg13g2_inv_1] pin Y]
    set ts [libertytest::Timing $lib sg13g2_inv_1 Y]
    set t [lindex $ts 0]
    list [zibel::liberty attr $p direction] [zibel::liberty attr $p function] [llength $ts] \
	[zibel::liberty attr $t related_pin] [zibel::liberty attr $t timing_sense] \
	[zibel::liberty attr $t timing_type] [zibel::liberty attr $t when {}] \
	[zibel::liberty attr $t sdf_cond {}]
} -result {output !A 1 A negative_unate combinational {} {}}

test liberty-6.7 {text: the four tables read back with the index and values given} -body {
    set lib [libertytest::Written char_inv.dict]
    set t [lindex [libertytest::Timing $lib sg13g2_inv_1 Y] 0]
    set want [lindex [dict get [libertytest::Char char_inv.dict] arcs] 0]
    set res {}
    foreach type {cell_rise rise_transition cell_fall fall_transition} {
	set got [zibel::liberty table [zibel::liberty group $t $type]]
	set ok 1
	foreach k {index_1 index_2} {
	    set ok [expr {$ok && [zibeltest::close 1e-12 [dict get $want tables $type $k] [dict get $got $k]]}]
	}
	set ok [expr {$ok && [llength [dict get $got values]] == 3
		      && [zibeltest::close 1e-12 [concat {*}[dict get $want tables $type values]] \
			      [concat {*}[dict get $got values]]]}]
	lappend res $type $ok
    }
    set res
} -result {cell_rise 1 rise_transition 1 cell_fall 1 fall_transition 1}

test liberty-6.8 {text: every table names a lu_table_template that has an index of its size} -body {
    # ABC (Yosys) crashes on a template without index_1 and index_2.
    set lib [libertytest::Written char_inv.dict]
    set t [lindex [libertytest::Timing $lib sg13g2_inv_1 Y] 0]
    set rows {}
    foreach type {cell_rise rise_transition cell_fall fall_transition} {
	set name [lindex [zibel::liberty group $t $type] 1 0]
	set tpl [zibel::liberty group $lib lu_table_template $name]
	lappend rows [list $name [zibel::liberty attr $tpl variable_1] [zibel::liberty attr $tpl variable_2] \
	    [llength [zibel::liberty numbers [zibel::liberty attr $tpl index_1]]] \
	    [llength [zibel::liberty numbers [zibel::liberty attr $tpl index_2]]]]
    }
    list [llength [zibel::liberty groups $lib lu_table_template]] [lsort -unique $rows]
} -result {1 {{zibel_3x4 input_net_transition total_output_net_capacitance 3 4}}}

test liberty-6.9 {text: the header attributes are the kit header's, in its order} -body {
    set lib [libertytest::Written char_inv.dict]
    set head [libertytest::Head]
    set names [lmap a [dict get $head attrs] {lindex $a 0}]
    set got [lmap a [zibel::liberty attrs $lib] {
	if {[lindex $a 0] ni $names} continue
	set a
    }]
    list [llength $got] [expr {$got eq [dict get $head attrs]}]
} -result {19 1}

test liberty-6.10 {text: the kit's default operating conditions} -body {
    set lib [libertytest::Written char_inv.dict]
    lassign [dict get [libertytest::Head] opcond] name attrs
    set oc [zibel::liberty group $lib operating_conditions]
    list [expr {[lindex $oc 1] eq [list $name]}] [expr {[zibel::liberty attrs $oc] eq $attrs}] \
	[expr {[zibel::liberty attr $lib default_operating_conditions] eq $name}]
} -result {1 1 1}

test liberty-6.11 {text: a library of two cells holds both, in the order given} -body {
    set lib [libertytest::Written {char_inv.dict char_xnor2.dict}]
    list [lmap g [zibel::liberty groups $lib cell] {lindex $g 1 0}] \
	[lmap g [zibel::liberty groups [zibel::liberty group $lib cell sg13g2_xnor2_1] pin] {lindex $g 1 0}] \
	[llength [libertytest::Timing $lib sg13g2_inv_1 Y]] \
	[llength [libertytest::Timing $lib sg13g2_xnor2_1 Y]]
} -result {{sg13g2_inv_1 sg13g2_xnor2_1} {A B Y} 1 2}

test liberty-6.12 {text: a multi-state arc writes when and sdf_cond of its side state} -body {
    set lib [libertytest::Written {char_inv.dict char_xnor2.dict}]
    lmap t [libertytest::Timing $lib sg13g2_xnor2_1 Y] {
	list [zibel::liberty attr $t related_pin] [zibel::liberty attr $t timing_sense] \
	    [zibel::liberty attr $t when] [zibel::liberty attr $t sdf_cond]
    }
} -result {{A negative_unate !B !B} {A positive_unate B B}}

test liberty-6.13 {text: each state's tables are its own} -body {
    set lib [libertytest::Written {char_xnor2.dict}]
    set arcs [dict get [libertytest::Char char_xnor2.dict] arcs]
    lmap t [libertytest::Timing $lib sg13g2_xnor2_1 Y] a $arcs {
	zibeltest::close 1e-12 [concat {*}[dict get $a tables cell_rise values]] \
	    [concat {*}[dict get [zibel::liberty table [zibel::liberty group $t cell_rise]] values]]
    }
} -result {1 1}

test liberty-6.14 {text: the written library is read by OpenSTA with every line understood} -body {
    set f [zibel::liberty write [file join $libertytest::tmp text two.lib] \
	[zibel::liberty text zibel_test [libertytest::Head] [zibel::spec corner typ] \
	     [list [libertytest::Char char_inv.dict] [libertytest::Char char_xnor2.dict]]]]
    set r [zibel::sta readcheck $f [file join $libertytest::tmp text sta]]
    list [dict get $r ok] [dict get $r lines] [dict get $r library] [dict get $r cells]
} -result {1 {} zibel_test {sg13g2_inv_1 sg13g2_xnor2_1}}

file delete -force $libertytest::tmp
cleanupTests
