# extract.test --
#
#	zibel::extract compare: two netlists that Magic extracted from a
#	cell's layout compared as sets (devices by model, parameters and
#	nodes; capacitors and resistors as unordered node pairs with rounded
#	values; ports as a list), on the cases in tests/cases/extracted/:
#	sg13g2_inv_1.spice and sg13g2_nand2_2.spice are Magic's output, the
#	other files are edits of them, each named for its edit.

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel::extract

namespace eval extracttest {
    variable dir [file join [file dirname [file normalize [info script]]] cases extracted]
}

# extracttest::Case --
#	The path of a case file.
# Arguments: name, the file name without .spice.
proc extracttest::Case {name} {
    variable dir
    file join $dir $name.spice
}

# extracttest::Inv --
#	The differences between the committed sg13g2_inv_1 and one case.
# Arguments: name, the case.
# Result: the list that compare returns.
proc extracttest::Inv {name} {
    zibel::extract compare [Case sg13g2_inv_1] [Case $name] sg13g2_inv_1
}

# extracttest::Error --
#	The error of a script, for matching.
# Result: list {errorcode-head-3 file-named}: the first three words of
#	the error code, and 1 when the message names the file.
proc extracttest::Error {script file} {
    lassign [uplevel 1 [list zibeltest::failure $script]] code msg
    if {$code eq {}} {
	return $msg
    }
    list [lrange $code 0 2] [expr {[lindex $code 3] eq $file}] \
	[expr {[string first $file $msg] >= 0}]
}

# --- 1. the same netlist, however written --------------------------------

test extract-1.1 {the committed sg13g2_inv_1 equals itself} -body {
    extracttest::Inv sg13g2_inv_1
} -result {}

test extract-1.2 {two orderings of sg13g2_inv_1 compare equal (names, line order, node order, a continued line)} -body {
    extracttest::Inv sg13g2_inv_1_reordered
} -result {}

test extract-1.3 {the comparison is symmetric} -body {
    zibel::extract compare [extracttest::Case sg13g2_inv_1_reordered] \
	[extracttest::Case sg13g2_inv_1] sg13g2_inv_1
} -result {}

test extract-1.4 {two orderings of sg13g2_nand2_2 compare equal, drain and source swapped with their areas} -body {
    zibel::extract compare [extracttest::Case sg13g2_nand2_2] \
	[extracttest::Case sg13g2_nand2_2_reordered] sg13g2_nand2_2
} -result {}

test extract-1.5 {a capacitance that differs below the rounding compares equal} -body {
    extracttest::Inv sg13g2_inv_1_cap_digit
} -result {}

test extract-1.6 {the netlist as read: ports, two transistors, six capacitors} -body {
    set n [zibel::extract read [extracttest::Case sg13g2_inv_1] sg13g2_inv_1]
    list [dict get $n ports] [dict size [dict get $n mos]] \
	[dict size [dict get $n rc]] [dict size [dict get $n other]]
} -result {{Y A VSS VDD} 2 6 0}

# --- 2. each change reported ------------------------------------------------

test extract-2.1 {a capacitor value changed beyond the rounding is reported with both values} -body {
    set d [extracttest::Inv sg13g2_inv_1_cap_value]
    list [llength $d] [regexp {^capacitor A - VDD .*: 0\.1103 fF in \S+sg13g2_inv_1\.spice, 0\.1113 fF in \S+sg13g2_inv_1_cap_value\.spice$} [lindex $d 0]]
} -result {1 1}

test extract-2.2 {a changed node of one capacitor is reported for both pairs} -body {
    set d [extracttest::Inv sg13g2_inv_1_cap_node]
    lmap x $d {regexp -inline {^capacitor \S+ - \S+} $x}
} -result {{{capacitor A - VDD}} {{capacitor A - Y}}}

test extract-2.3 {a changed transistor W is reported: the old one gone, the new one come} -body {
    set d [extracttest::Inv sg13g2_inv_1_w]
    list [llength $d] \
	[llength [lsearch -all -regexp $d {^transistor sg13_lv_nmos .*w=7\.4e-07: 1 in .*, 0 in }]] \
	[llength [lsearch -all -regexp $d {^transistor sg13_lv_nmos .*w=8\.4e-07: 0 in .*, 1 in }]]
} -result {2 1 1}

test extract-2.4 {a swapped gate node is reported} -body {
    set d [extracttest::Inv sg13g2_inv_1_gate]
    list [llength $d] \
	[llength [lsearch -all -regexp $d {^transistor sg13_lv_nmos gate A bulk VSS .*: 1 in .*, 0 in }]] \
	[llength [lsearch -all -regexp $d {^transistor sg13_lv_nmos gate Y bulk VSS .*: 0 in .*, 1 in }]]
} -result {2 1 1}

test extract-2.5 {a missing device is reported, named by what it is} -body {
    set d [extracttest::Inv sg13g2_inv_1_missing]
    list [llength $d] [regexp {^transistor sg13_lv_pmos gate A bulk VDD .*: 1 in \S+sg13g2_inv_1\.spice, 0 in \S+sg13g2_inv_1_missing\.spice$} [lindex $d 0]]
} -result {1 1}

test extract-2.6 {a .subckt's ports are compared as a list: their order counts} -body {
    set d [extracttest::Inv sg13g2_inv_1_ports]
    list [llength $d] [string match {ports of .subckt sg13g2_inv_1: {Y A VSS VDD} in *, {A Y VSS VDD} in *} [lindex $d 0]]
} -result {1 1}

test extract-2.7 {drain and source areas swapped without their nodes are reported} -body {
    set d [zibel::extract compare [extracttest::Case sg13g2_nand2_2] \
	       [extracttest::Case sg13g2_nand2_2_areas] sg13g2_nand2_2]
    list [llength $d] [llength [lsearch -all -glob $d {transistor sg13_lv_nmos gate B bulk VSS *}]]
} -result {2 2}

test extract-2.8 {a cell's netlist against another's names every part that differs} -body {
    set d [zibel::extract compare [extracttest::Case sg13g2_nand2_2] \
	       [extracttest::Case sg13g2_nand2_2_reordered] sg13g2_nand2_2]
    set e [zibel::extract compare [extracttest::Case sg13g2_inv_1] \
	       [extracttest::Case sg13g2_inv_1_missing] sg13g2_inv_1]
    list [llength $d] [llength $e]
} -result {0 1}

# --- 3. errors name the file --------------------------------------------------

test extract-3.1 {a missing file is an error naming it} -body {
    set f [extracttest::Case no_such_netlist]
    extracttest::Error {zibel::extract compare [extracttest::Case sg13g2_inv_1] $f sg13g2_inv_1} $f
} -result {{ZIBEL EXTRACT COMPARE} 1 1}

test extract-3.2 {a garbled (cut short) file is an error naming it and the line} -body {
    set f [extracttest::Case sg13g2_inv_1_garbled]
    list [extracttest::Error {zibel::extract compare [extracttest::Case sg13g2_inv_1] $f sg13g2_inv_1} $f] \
	[catch {zibel::extract read $f sg13g2_inv_1} msg] [regexp {, line 5: } $msg]
} -result {{{ZIBEL EXTRACT COMPARE} 1 1} 1 1}

test extract-3.3 {a value that is not a number is an error naming the file and line} -body {
    set f [extracttest::Case sg13g2_inv_1_badvalue]
    list [extracttest::Error {zibel::extract compare $f [extracttest::Case sg13g2_inv_1] sg13g2_inv_1} $f] \
	[catch {zibel::extract read $f sg13g2_inv_1} msg] [regexp {, line 7: .*0\.11028q} $msg]
} -result {{{ZIBEL EXTRACT COMPARE} 1 1} 1 1}

test extract-3.4 {a .subckt without .ends is an error naming the file} -body {
    set f [extracttest::Case sg13g2_inv_1_noends]
    list [extracttest::Error {zibel::extract compare [extracttest::Case sg13g2_inv_1] $f sg13g2_inv_1} $f] \
	[catch {zibel::extract read $f sg13g2_inv_1} msg] [string match {*has no .ends*} $msg]
} -result {{{ZIBEL EXTRACT COMPARE} 1 1} 1 1}

test extract-3.5 {a missing .subckt is an error naming the file and the cell} -body {
    set f [extracttest::Case sg13g2_inv_1]
    list [extracttest::Error {zibel::extract compare $f $f sg13g2_inv_2} $f] \
	[catch {zibel::extract read $f sg13g2_inv_2} msg] [string match {*no .subckt sg13g2_inv_2*} $msg]
} -result {{{ZIBEL EXTRACT COMPARE} 1 1} 1 1}

test extract-3.6 {a folder in place of a file is an error naming it} -body {
    set f $extracttest::dir
    extracttest::Error {zibel::extract compare $f [extracttest::Case sg13g2_inv_1] sg13g2_inv_1} $f
} -result {{ZIBEL EXTRACT COMPARE} 1 1}

# --- 4. numbers ---------------------------------------------------------------

test extract-4.1 {SPICE numbers with their scale suffixes} -body {
    lmap w {0.2516p 740n 0.74u 2.16U 1meg 1MEG 3k 2.5 1e-15 1.5e3f .5f 4mil} {
	format %.6g [zibel::extract::Number $w]
    }
} -result {2.516e-13 7.4e-07 7.4e-07 2.16e-06 1e+06 1e+06 3000 2.5 1e-15 1.5e-12 5e-16 0.0001016}

test extract-4.2 {words that are not numbers are errors} -body {
    lmap w {abc 1q 1.2.3 {}} {catch {zibel::extract::Number $w}}
} -result {1 1 1 1}

test extract-4.3 {values round to the stated significant digits} -body {
    list $zibel::extract::valueDigits \
	[zibel::extract::Round 1.1028e-16 $zibel::extract::valueDigits] \
	[zibel::extract::Round 1.10281e-16 $zibel::extract::valueDigits] \
	[zibel::extract::Round 1.1128e-16 $zibel::extract::valueDigits]
} -result {4 1.103e-16 1.103e-16 1.113e-16}

cleanupTests
