# file.tcl --
#	The one writer of the characterisation's files.

package provide zibel::file 0.1
namespace eval zibel::file {namespace export write; namespace ensemble create}

# zibel::file::write --
proc zibel::file::write {file text} {
    set tmp $file.tmp
    set f [open $tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $file
}
