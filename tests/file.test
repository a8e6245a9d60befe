# file.test --
#
#	Tests of zibel::file write: a file is written whole or not at all.
#	The Liberty writer, the npn13G2 tables and the BiCMOS figures go
#	through it (liberty.test and hbt.test test it as they use it).

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel::file

namespace eval filetest {
    variable tmp [file join [tcltest::temporaryDirectory] zibel-file-[pid]]
}


test file-1.1 {write: the text as given, its folder made, nothing else left beside it} -body {
    set f [file join $filetest::tmp a b c.txt]
    list [expr {[zibel::file write $f "one\ntwo"] eq $f}] [zibeltest::slurp $f] \
	[lmap x [glob -directory [file dirname $f] *] {file tail $x}]
} -result {1 {one
two} c.txt}

test file-1.2 {write over an old file replaces it whole} -body {
    set f [file join $filetest::tmp d.txt]
    zibel::file write $f old\n
    zibel::file write $f new\n
    zibeltest::slurp $f
} -result "new\n"

test file-2.1 {a path that is a folder: the error names it with the code given, and nothing is put in the folder} -body {
    set f [file join $filetest::tmp e.txt]
    file mkdir $f
    lassign [zibeltest::failure {zibel::file write $f x {ZIBEL TEST} "test file"}] code msg
    list $code $msg [glob -nocomplain -directory $f *]
} -result [list [list ZIBEL TEST [file join $filetest::tmp e.txt] WRITE] \
    "cannot write test file [file join $filetest::tmp e.txt]: it is a folder" {}]

test file-2.2 {a folder that cannot be made (a file lies where it would be): the error, the default code, and the old files untouched} -body {
    set base [file join $filetest::tmp g]
    zibel::file write $base keep
    set f [file join $base h.txt]
    lassign [zibeltest::failure {zibel::file write $f x}] code msg
    list [lrange $code 0 1] [string match "cannot write file $f: *" $msg] [zibeltest::slurp $base] \
	[lsort [lmap x [glob -directory $filetest::tmp g*] {file tail $x}]]
} -result {{ZIBEL FILE} 1 keep g}

file delete -force $filetest::tmp
cleanupTests
