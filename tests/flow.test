# flow.test --
#
#	The main job end to end: "bin/zibel run" characterises the spine at
#	typ, writes its Liberty files and signs them off; the gates of every
#	check are read back from the rows it wrote.

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require zibel
source [file join [file dirname [file normalize [info script]]] common.tcl]

set run [zibeltest::spine]
set out [dict get $run out]
set root $zibeltest::root

# Count of rows by check.
proc Count {rows check} {
    set n 0
    foreach r $rows {
	if {[dict get $r check] eq $check} {
	    incr n
	}
    }
    return $n
}

test flow-1.1 {the main job exits 0: every gate passed} -body {
    dict get $run status
} -result 0

test flow-1.2 {it prints every figure with its limit and the closing count} -body {
    set o [dict get $run output]
    list [regexp {check\s+cell\s+view\s+arc\s+item\s+value\s+limit\s+verdict} $o] \
	[regexp {checks: \d+ passed, 0 failed} $o]
} -result {1 1}

test flow-1.3 {the four Liberty files are written afresh} -body {
    lmap {cell view} {sg13g2_inv_1 plain sg13g2_inv_1 extracted sg13g2_buf_8 plain sg13g2_nand2_2 plain} {
	file exists [zibel::flow libfile $out typ $cell $view]
    }
} -result {1 1 1 1}

set rows [zibeltest::rows $out]

test flow-2.1 {every check has its rows: 5 arcs x 4 tables, 5 pins x 3 capacitances, ...} -body {
    # An arc that missed is left out of its file (and on the unmet list):
    # the checks of written files have 4 rows fewer for it.
    set left [expr {4 * [llength [zibel::flow omitted $out typ]]}]
    list [expr {[Count $rows unseen] + [Count $rows unseen-omitted]}] \
	[expr {[Count $rows kitmedian] + $left}] \
	[Count $rows capacitance] [Count $rows function] \
	[expr {[Count $rows sense] + $left / 4}] [expr {[Count $rows table] + $left}] [Count $rows effort] [Count $rows path] \
	[Count $rows opensta] [Count $rows yosys]
} -result {20 20 15 4 5 20 11 2 6 1}

test flow-2.4 {the effort fits are drawn: one picture per arc and edge} -body {
    llength [glob -nocomplain -directory [file join $out typ plots] *.png]
} -result 10

test flow-2.2 {every gate row passed (rows of arcs left out excepted)} -body {
    set bad {}
    foreach r $rows {
	if {![dict exists $r omitted] && ![dict get $r pass]} {
	    lappend bad $r
	}
    }
    set bad
} -result {}

test flow-2.3 {the report names tau and g and p of every arc and edge} -body {
    set f [open [file join $out typ report.md] r]
    set t [read $f]
    close $f
    list [regexp {tau = [0-9.]+ ps} $t] [regexp -all {\| (rise|fall) \| [0-9.-]+ \| [0-9.-]+ \|} $t]
} -result {1 10}

test flow-3.1 {the header of a written file is the kit's header (section 2.1)} -body {
    set kit [zibel::liberty header [zibel::kit liberty [zibel::spec corner typ]]]
    set mine [zibel::liberty read [zibel::flow libfile $out typ sg13g2_buf_8 plain]]
    set diff {}
    foreach a [dict get $kit attrs] {
	lassign $a name kind value
	if {[zibel::liberty attr $mine $name] ne $value} {
	    lappend diff $name
	}
    }
    set diff
} -result {}

test flow-3.2 {every cell has pg_pin VDD and VSS and voltage_map} -body {
    lmap {cell view} {sg13g2_inv_1 plain sg13g2_inv_1 extracted sg13g2_buf_8 plain sg13g2_nand2_2 plain} {
	set lib [zibel::liberty read [zibel::flow libfile $out typ $cell $view]]
	set c [zibel::liberty group $lib cell $cell]
	list [llength [zibel::liberty groups $c pg_pin]] \
	    [llength [lsearch -all -index 0 [zibel::liberty attrs $lib] voltage_map]]
    }
} -result {{2 2} {2 2} {2 2} {2 2}}

# The extraction runs in every test session; its netlist is committed so
# that a change in it shows in review.  Device lines are compared without
# their names and in sorted order (Magic numbers them as it goes).
proc Devices {file} {
    set f [open $file r]
    set lines {}
    foreach l [split [read $f] \n] {
	if {[regexp {^[XCRxcr]\S*\s+(.*)$} $l -> rest]} {
	    lappend lines $rest
	}
    }
    close $f
    lsort $lines
}

test flow-4.1 {Magic's extraction of sg13g2_inv_1 equals the committed one} -body {
    set fresh [file join $out typ runs sg13g2_inv_1_extracted extract sg13g2_inv_1.spice]
    set committed [file join $root tests cases extracted sg13g2_inv_1.spice]
    expr {[Devices $fresh] eq [Devices $committed] && [llength [Devices $fresh]] > 2}
} -result 1

test flow-5.1 {a check whose Liberty file is missing fails and names it} -setup {
    set copy [file join [zibeltest::copy] out]
    file copy $out $copy
    file delete [zibel::flow libfile $copy typ sg13g2_nand2_2 plain]
} -body {
    catch {exec [info nameofexecutable] [file join $root bin zibel] check -out $copy} msg
    regexp {sg13g2_nand2_2\.lib is missing} $msg
} -cleanup {
    file delete -force [file dirname $copy]
} -result 1

test flow-5.2 {a garbled Liberty file fails the checks with its name and line} -setup {
    set copy [file join [zibeltest::copy] out]
    file copy $out $copy
    set lib [zibel::flow libfile $copy typ sg13g2_buf_8 plain]
    set f [open $lib r]
    set t [read $f]
    close $f
    set f [open $lib w]
    puts $f [string range $t 0 [expr {[string length $t] / 2}]]
    close $f
} -body {
    catch {exec [info nameofexecutable] [file join $root bin zibel] check -out $copy} msg
    regexp {Liberty file \S+sg13g2_buf_8\.lib, line \d+} $msg
} -cleanup {
    file delete -force [file dirname $copy]
} -result 1

test flow-5.3 {an unknown corner is an error that names the corner table} -body {
    catch {exec [info nameofexecutable] [file join $root bin zibel] char -corner nocorner -out /tmp/zibel-nowhere} msg
    regexp {unknown corner "nocorner"} $msg
} -result 1

test flow-5.4 {a missing characterisation result is an error that names it} -body {
    set copy [file join [zibeltest::copy] out]
    file copy $out $copy
    file delete [zibel::flow datafile $copy typ sg13g2_inv_1 plain]
    catch {exec [info nameofexecutable] [file join $root bin zibel] check -out $copy} msg
    file delete -force [file dirname $copy]
    regexp {sg13g2_inv_1_plain\.dict is missing} $msg
} -result 1

cleanupTests
