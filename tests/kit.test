# kit.test --
#
#	Tests of zibel::kit: the kit's folder under $PDK_ROOT and its errors
#	(an unknown kit, PDK_ROOT unset or empty), kit files by role, the
#	environment of every ngspice run, a cell's area from the kit's LEF
#	(Zibel specification, section 2.1), and the check of PDK (unset,
#	empty or ihp-sg13g2; the made-up kit nokit is refused).

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel::spec
package require zibel::kit

namespace eval kittest {}


# kittest::WithPdkRoot --
#	Runs a script with PDK_ROOT set to a value, or unset when value is
#	the one word "unset"; restores PDK_ROOT afterwards.
# Result: what zibeltest::failure gives.
proc kittest::WithPdkRoot {value script} {
    set had [info exists ::env(PDK_ROOT)]
    if {$had} {
	set old $::env(PDK_ROOT)
    }
    if {$value eq "unset"} {
	unset -nocomplain ::env(PDK_ROOT)
    } else {
	set ::env(PDK_ROOT) $value
    }
    try {
	uplevel 1 [list zibeltest::failure $script]
    } finally {
	if {$had} {
	    set ::env(PDK_ROOT) $old
	} else {
	    unset -nocomplain ::env(PDK_ROOT)
	}
    }
}

# customMatch "close": numbers within a relative 1e-12.
customMatch close {zibeltest::close 1e-12}

test kit-1.1 {the kit's name} -body {
    zibel::kit name
} -result ihp-sg13g2

test kit-1.2 {the kit's folder is $PDK_ROOT/ihp-sg13g2} -body {
    list [zibel::kit root] [file isdirectory [zibel::kit root]]
} -result [list [file join $::env(PDK_ROOT) ihp-sg13g2] 1]

test kit-1.3 {an unknown kit is an error ZIBEL KIT naming the path it looked for} -body {
    lassign [zibeltest::failure {zibel::kit root nokit}] code msg
    list [lrange $code 0 1] [expr {[string first [file join $::env(PDK_ROOT) nokit] $msg] >= 0}]
} -result {{ZIBEL KIT} 1}

test kit-1.4 {PDK_ROOT unset is an error ZIBEL KIT} -body {
    lassign [kittest::WithPdkRoot unset {zibel::kit root}] code msg
    list [lrange $code 0 1] [string match *PDK_ROOT* $msg]
} -result {{ZIBEL KIT} 1}

test kit-1.5 {PDK_ROOT empty is an error ZIBEL KIT} -body {
    lindex [kittest::WithPdkRoot {} {zibel::kit root}] 0
} -result {ZIBEL KIT PDK_ROOT}

test kit-1.6 {PDK_ROOT without the kit: an error naming the missing folder} -body {
    set empty [file join /tmp zibel-kit-test-[pid]]
    file mkdir $empty
    lassign [kittest::WithPdkRoot $empty {zibel::kit root}] code msg
    file delete -force $empty
    list [lrange $code 0 1] [expr {[string first [file join $empty ihp-sg13g2] $msg] >= 0}]
} -result {{ZIBEL KIT} 1}

test kit-1.7 {PDK_ROOT is restored after the tests above} -body {
    file isdirectory [zibel::kit root]
} -result 1

test kit-2.1 {kit files by role lie under the kit's folder} -body {
    set root [zibel::kit root]
    lmap role {spiceinit mos_lv hbt stdspice stdlef stdlib} {
	set p [zibel::kit path $role]
	expr {[string first $root/ $p] == 0 && [file exists $p]}
    }
} -result {1 1 1 1 1 1}

test kit-2.2 {every kit file of the table is there} -body {
    zibel::kit check
} -result {}

test kit-2.3 {an unknown role is an error} -body {
    zibel::kit path norole
} -returnCodes error -errorCode {ZIBEL KIT ROLE norole} -match glob -result *

test kit-2.4 {a missing kit file is an error naming it} -body {
    zibel::kit path stdlib nofile.lib
} -returnCodes error \
    -errorCode [list ZIBEL KIT MISSING [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref/sg13g2_stdcell/lib nofile.lib]] \
    -result "kit file [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref/sg13g2_stdcell/lib nofile.lib] does not exist"

test kit-2.5 {the kit's Liberty of every corner is there} -body {
    lmap c [zibel::spec corners] {
	file tail [zibel::kit liberty [zibel::spec corner $c]]
    }
} -result {sg13g2_stdcell_typ_1p20V_25C.lib sg13g2_stdcell_slow_1p08V_125C.lib sg13g2_stdcell_fast_1p32V_m40C.lib sg13g2_stdcell_typ_1p50V_25C.lib sg13g2_stdcell_slow_1p35V_125C.lib sg13g2_stdcell_fast_1p65V_m40C.lib}

test kit-2.6 {every ngspice run gets PDK=ihp-sg13g2 and PDK_ROOT} -body {
    zibel::kit env
} -result [list PDK ihp-sg13g2 PDK_ROOT [file normalize $::env(PDK_ROOT)]]

test kit-3.1 {area of sg13g2_inv_1: 1.44 x 3.78 from the kit's LEF} -body {
    zibel::kit area sg13g2_inv_1
} -match close -result 5.4432

test kit-3.2 {area of a cell whose name begins another's: sg13g2_inv_1 is not sg13g2_inv_16} -body {
    expr {[zibel::kit area sg13g2_inv_16] > [zibel::kit area sg13g2_inv_1]}
} -result 1

test kit-3.3 {area of an unknown cell is an error naming the LEF} -body {
    lassign [zibeltest::failure {zibel::kit area nocell}] code msg
    list [lrange $code 0 2] [expr {[string first [zibel::kit path stdlef] $msg] >= 0}] \
	[string match *nocell* $msg]
} -result {{ZIBEL KIT LEF} 1 1}

# kittest::WithPdk --
#	Runs a script with PDK set to a value, or unset when value is the
#	one word "unset"; restores PDK afterwards.
# Result: what zibeltest::failure gives.
proc kittest::WithPdk {value script} {
    set had [info exists ::env(PDK)]
    if {$had} {
	set old $::env(PDK)
    }
    if {$value eq "unset"} {
	unset -nocomplain ::env(PDK)
    } else {
	set ::env(PDK) $value
    }
    try {
	uplevel 1 [list zibeltest::failure $script]
    } finally {
	if {$had} {
	    set ::env(PDK) $old
	} else {
	    unset -nocomplain ::env(PDK)
	}
    }
}

test kit-4.1 {PDK unset, empty or ihp-sg13g2 is the project's kit} -body {
    lmap v {unset {} ihp-sg13g2} {
	lindex [kittest::WithPdk $v {zibel::kit pdk}] 1
    }
} -result {{no error: ihp-sg13g2} {no error: ihp-sg13g2} {no error: ihp-sg13g2}}

test kit-4.2 {PDK set to another kit is an error ZIBEL KIT PDK naming the value, on one line} -body {
    kittest::WithPdk nokit {zibel::kit pdk}
} -result {{ZIBEL KIT PDK nokit} {PDK is set to "nokit"; Zibel runs only on the kit ihp-sg13g2 ($PDK_ROOT/ihp-sg13g2): set PDK=ihp-sg13g2 or unset it}}

test kit-4.3 {PDK is judged whole: a value that holds the kit's name and more is another kit} -body {
    lmap v {{ihp-sg13g2 } ihp-sg13g2-nokit} {
	lrange [lindex [kittest::WithPdk $v {zibel::kit pdk}] 0] 0 3
    }
} -result {{ZIBEL KIT PDK {ihp-sg13g2 }} {ZIBEL KIT PDK ihp-sg13g2-nokit}}

test kit-4.4 {PDK is restored after the tests above} -body {
    expr {[info exists ::env(PDK)] ? $::env(PDK) : "unset"}
} -result [expr {[info exists ::env(PDK)] ? $::env(PDK) : "unset"}]

cleanupTests
