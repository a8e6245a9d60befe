# file.tcl --
#
#	One writer of the files that the characterisation leaves: a file is
#	written whole or not at all, so that a Liberty file, a table or a
#	report never stands half written.  The text goes
#	to a temporary file beside the target, which is renamed over it; a
#	failure removes the temporary file and leaves the old target as it
#	was.

namespace eval zibel::file {
    namespace export write
    namespace ensemble create
}

# zibel::file::write --
#	Writes a file whole or not at all, making its folder first.
# Arguments: file; text, written as given; code, the first words of the
#	error code (default ZIBEL FILE); what, the kind of file for the
#	message (default "file").
# Result: the file's path.
# Errors: CODE FILE WRITE, "cannot write WHAT FILE: why", when the path
#	is a folder, its folder cannot be made or the text cannot be
#	written.
proc zibel::file::write {file text {code {ZIBEL FILE}} {what file}} {
    set tmp $file.tmp[pid]
    if {[file isdirectory $file]} {
	return -code error -errorcode [list {*}$code $file WRITE] \
	    "cannot write $what $file: it is a folder"
    }
    if {[catch {
	file mkdir [file dirname $file]
	set f [open $tmp w]
	puts -nonewline $f $text
	close $f
	file rename -force $tmp $file
    } err]} {
	catch {close $f}
	catch {file delete -force $tmp}
	return -code error -errorcode [list {*}$code $file WRITE] \
	    "cannot write $what $file: $err"
    }
    return $file
}

package provide zibel::file 0.1
