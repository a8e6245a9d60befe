# netlist.test --
#
#	Tests of zibel::netlist: reading cells from the kit's schematic
#	netlist where it lies and from small netlists in tests/cases/netlist/,
#	telling pins apart, and the errors on garbled netlists, which name
#	the file.

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel::kit
package require zibel::netlist

namespace eval netlisttest {
    variable cases [file join [file dirname [file normalize [info script]]] cases netlist]
}

# netlisttest::Case --
# Result: the path of a test input in tests/cases/netlist/.
proc netlisttest::Case {name} {
    variable cases
    file join $cases $name
}

# netlisttest::Failure --
#	Runs a script that should fail.
# Result: {code names-file message}: the first two words of the error
#	code, whether the message names the file, and the message; or
#	{{} 0 "no error: result"}.
proc netlisttest::Failure {file script} {
    lassign [uplevel 1 [list zibeltest::failure $script]] code msg
    if {$code eq {}} {
	return [list {} 0 $msg]
    }
    list [lrange $code 0 1] [expr {[string first $file $msg] >= 0}] $msg
}

# --- the kit's netlist --------------------------------------------------------

test netlist-1.1 {sg13g2_inv_1 from the kit: name, file and ports} -body {
    set file [zibel::kit path stdspice]
    set s [zibel::netlist read $file sg13g2_inv_1]
    list [dict get $s name] [expr {[dict get $s file] eq $file}] [dict get $s ports]
} -result {sg13g2_inv_1 1 {Y A VDD VSS}}

test netlist-1.2 {sg13g2_inv_1 from the kit: its two transistors} -body {
    dict get [zibel::netlist read [zibel::kit path stdspice] sg13g2_inv_1] mos
} -result {{XN0 Y A VSS VSS sg13_lv_nmos} {XP0 Y A VDD VDD sg13_lv_pmos}}

test netlist-1.3 {sg13g2_nand2_2 from the kit: ports and transistors} -body {
    set s [zibel::netlist read [zibel::kit path stdspice] sg13g2_nand2_2]
    list [dict get $s ports] [dict get $s mos]
} -result {{Y A B VDD VSS} {{XP1 Y B VDD VDD sg13_lv_pmos} {XP0 Y A VDD VDD sg13_lv_pmos} {XN1 net1 B VSS VSS sg13_lv_nmos} {XN0 Y A net1 VSS sg13_lv_nmos}}}

test netlist-1.4 {sg13g2_nand2_2 keeps its body lines with the parameters} -body {
    set s [zibel::netlist read [zibel::kit path stdspice] sg13g2_nand2_2]
    list [llength [dict get $s lines]] [string match {XP1 Y B VDD VDD sg13_lv_pmos w=2.24u l=130.00n *} \
	[lindex [dict get $s lines] 0]]
} -result {4 1}

test netlist-1.5 {pins of sg13g2_inv_1} -body {
    zibel::netlist pins [zibel::netlist read [zibel::kit path stdspice] sg13g2_inv_1]
} -result {inputs A outputs Y supplies {VDD VSS}}

test netlist-1.6 {pins of sg13g2_nand2_2: an input through a series stack} -body {
    zibel::netlist pins [zibel::netlist read [zibel::kit path stdspice] sg13g2_nand2_2]
} -result {inputs {A B} outputs Y supplies {VDD VSS}}

test netlist-1.7 {text writes the subckt again and reads back the same} -body {
    set s [zibel::netlist read [zibel::kit path stdspice] sg13g2_nand2_2]
    set f [file join /tmp zibel-netlist-test-[pid].spice]
    set ch [open $f w]
    puts -nonewline $ch [zibel::netlist::text $s]
    close $ch
    set t [zibel::netlist read $f sg13g2_nand2_2]
    file delete $f
    list [expr {[dict get $t ports] eq [dict get $s ports]}] \
	[expr {[dict get $t mos] eq [dict get $s mos]}] \
	[expr {[dict get $t lines] eq [dict get $s lines]}]
} -result {1 1 1}

# --- small netlists of the project ---------------------------------------------

test netlist-2.1 {continuation lines are joined and comments dropped} -body {
    set s [zibel::netlist read [netlisttest::Case good.spice] zt_inv]
    dict get $s lines
} -result {{XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n} {XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n} {C0 Y VSS 1f} {R0 A VSS 1e12}}

test netlist-2.2 {capacitors and resistors are no transistors} -body {
    llength [dict get [zibel::netlist read [netlisttest::Case good.spice] zt_inv] mos]
} -result 2

test netlist-2.3 {the second cell of a file, with .SUBCKT and .ENDS in capitals} -body {
    set s [zibel::netlist read [netlisttest::Case good.spice] zt_nor2]
    list [dict get $s ports] [llength [dict get $s mos]] [zibel::netlist pins $s]
} -result {{Y A B VDD VSS} 4 {inputs {A B} outputs Y supplies {VDD VSS}}}

# --- garbled netlists -----------------------------------------------------------

test netlist-3.1 {a .subckt with no .ends} -body {
    set f [netlisttest::Case no_ends.spice]
    lrange [netlisttest::Failure $f {zibel::netlist read $f zt_inv}] 0 1
} -result {{ZIBEL NETLIST} 1}

test netlist-3.2 {a cell the file does not hold} -body {
    set f [netlisttest::Case good.spice]
    netlisttest::Failure $f {zibel::netlist read $f nocell}
} -match glob -result {{ZIBEL NETLIST} 1 {*has no .subckt nocell}}

test netlist-3.3 {a line that cannot be parsed} -body {
    set f [netlisttest::Case bad_line.spice]
    netlisttest::Failure $f {zibel::netlist read $f zt_inv}
} -match glob -result {{ZIBEL NETLIST} 1 {*cannot parse line "V0 A VSS 1.2"*}}

test netlist-3.4 {a MOS line with a missing node} -body {
    set f [netlisttest::Case missing_node.spice]
    netlisttest::Failure $f {zibel::netlist read $f zt_inv}
} -match glob -result {{ZIBEL NETLIST} 1 {*MOS line "XN0 Y A VSS sg13_lv_nmos*four nodes*}}

test netlist-3.5 {an instance of no known MOS model} -body {
    set f [netlisttest::Case unknown_model.spice]
    lrange [netlisttest::Failure $f {zibel::netlist read $f zt_buf}] 0 1
} -result {{ZIBEL NETLIST} 1}

test netlist-3.6 {a port that reaches nothing} -body {
    set f [netlisttest::Case loose_port.spice]
    netlisttest::Failure $f {zibel::netlist pins [zibel::netlist read $f zt_inv]}
} -match glob -result {{ZIBEL NETLIST} 1 {*port B of zt_inv reaches no transistor}}

test netlist-3.7 {a cell with no output} -body {
    set f [netlisttest::Case no_output.spice]
    lrange [netlisttest::Failure $f {zibel::netlist pins [zibel::netlist read $f zt_caps]}] 0 1
} -result {{ZIBEL NETLIST} 1}

test netlist-3.8 {a cell without the supply pins VDD and VSS} -body {
    set f [netlisttest::Case no_supply.spice]
    netlisttest::Failure $f {zibel::netlist pins [zibel::netlist read $f zt_inv]}
} -match glob -result {{ZIBEL NETLIST} 1 {*lacks supply pins*}}

test netlist-3.9 {a cell with no transistor} -body {
    set f [netlisttest::Case no_mos.spice]
    lrange [netlisttest::Failure $f {zibel::netlist read $f zt_cap}] 0 1
} -result {{ZIBEL NETLIST} 1}

test netlist-3.10 {a file that cannot be read} -body {
    set f [netlisttest::Case no_such_file.spice]
    lrange [netlisttest::Failure $f {zibel::netlist read $f zt_inv}] 0 1
} -result {{ZIBEL NETLIST} 1}

# --- npn13G2 lines (tests/cases/netlist/bicmos.spice) -----------------------

test netlist-4.1 {a BiCMOS subckt: its npn13G2 with nodes, model and Nx, and its MOS} -body {
    set s [zibel::netlist read [netlisttest::Case bicmos.spice] zt_bic]
    list [dict get $s bjt] [llength [dict get $s mos]]
} -result {{{XQ1 VDD b1 Y VSS npn13G2 1} {XQ2 Y b2 VSS VSS npn13G2 3}} 6}

test netlist-4.2 {a BiCMOS subckt: an emitter or collector on a port makes it an output, a base alone would make an input} -body {
    zibel::netlist pins [zibel::netlist read [netlisttest::Case bicmos.spice] zt_bic]
} -result {inputs A outputs Y supplies {VDD VSS}}

test netlist-4.3 {a device name the kit does not have: the error names the file, the instance and the name} -body {
    set f [netlisttest::Case bicmos.spice]
    netlisttest::Failure $f {zibel::netlist read $f zt_wrongdev}
} -match glob -result {{ZIBEL NETLIST} 1 {*instance XQ1 of zt_wrongdev names the device "npn13G3", which is not one of the kit's devices*}}

test netlist-4.4 {an npn13G2 whose substrate floats on a node of its own: the error names the file and the node} -body {
    set f [netlisttest::Case bicmos.spice]
    netlisttest::Failure $f {zibel::netlist read $f zt_floatsub}
} -match glob -result {{ZIBEL NETLIST} 1 {*substrate of npn13G2 XQ1 in zt_floatsub is on node sub, not tied to VSS}}

test netlist-4.5 {an emitter multiplier beyond 10} -body {
    set f [netlisttest::Case bicmos.spice]
    netlisttest::Failure $f {zibel::netlist read $f zt_bignx}
} -match glob -result {{ZIBEL NETLIST} 1 {*npn13G2 XQ1 in zt_bignx has Nx=11; the model is valid for whole numbers 1 to 10}}

test netlist-4.6 {an npn13G2 with three nodes} -body {
    set f [netlisttest::Case bicmos.spice]
    netlisttest::Failure $f {zibel::netlist read $f zt_bjt3}
} -match glob -result {{ZIBEL NETLIST} 1 {*npn13G2 line "XQ1 VDD b1 Y npn13G2 Nx=1" of zt_bjt3 does not have four nodes*}}

test netlist-4.7 {a cell whose input is missing from its .subckt line has no input} -body {
    set f [netlisttest::Case bicmos.spice]
    netlisttest::Failure $f {zibel::netlist pins [zibel::netlist read $f zt_noinput]}
} -match glob -result {{ZIBEL NETLIST} 1 {*zt_noinput has no input}}

test netlist-4.8 {the project's own buffers read with their two npn13G2, substrates on VSS} -body {
    set root [file dirname [file dirname [file normalize [info script]]]]
    lmap c {zibel_bicmos_x1 zibel_bicmos_x4} {
	set s [zibel::netlist read [file join $root cells $c.spice] $c]
	list [dict get $s ports] [lmap q [dict get $s bjt] {lindex $q 4}] [lmap q [dict get $s bjt] {lindex $q 6}]
    }
} -result {{{Y A VDD VSS} {VSS VSS} {1 1}} {{Y A VDD VSS} {VSS VSS} {4 4}}}

cleanupTests
