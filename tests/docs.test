# docs.test --
#
#	The repository's copy of the Zibel specification in docs/ (made by
#	"bin/zibel spec") must equal the specification kept in shared/ beside
#	the repository, byte for byte.  The specification is always there
#	beside a clone that CI tests; its absence is a failure.

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]

namespace eval docstest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable copy [file join $root docs SPECIFICATION.md]
    variable source [file join [file dirname $root] shared SPECIFICATION.md]
}

# docstest::Bytes --
#	The bytes of a file; an error naming it when it cannot be read.
proc docstest::Bytes {file} {
    if {![file readable $file]} {
	error "$file is missing or cannot be read"
    }
    set f [open $file rb]
    set b [read $f]
    close $f
    return $b
}

test docs-1.1 {the specification is beside the repository} -body {
    expr {[file readable $docstest::source] ? "found" : "missing: $docstest::source"}
} -result found

test docs-1.2 {the repository holds its copy of the specification} -body {
    expr {[file readable $docstest::copy] ? "found" : "missing: $docstest::copy"}
} -result found

test docs-1.3 {the copy equals the specification byte for byte} -body {
    set a [docstest::Bytes $docstest::source]
    set b [docstest::Bytes $docstest::copy]
    if {$a eq $b} {
	set r equal
    } else {
	set n [expr {min([string length $a], [string length $b])}]
	set i 0
	while {$i < $n && [string index $a $i] eq [string index $b $i]} {
	    incr i
	}
	set r "differ from byte $i (lengths [string length $a] and\
	    [string length $b]): run bin/zibel spec"
    }
    set r
} -result equal

cleanupTests
