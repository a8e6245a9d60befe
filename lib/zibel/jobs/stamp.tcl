# stamp.tcl --
#
#	What wrote a file: Zibel, the revision of its source, the date and
#	the command.  The Liberty files and the reports of a run carry it, so
#	that a file found later names the run that made it.
#
#	Data representation: a stamp is a dict
#	    tool      "Zibel"
#	    revision  the git revision of the source ("abc1234", with
#	              "-dirty" when the work tree has changes), or
#	              "unknown (not a git checkout)"
#	    date      UTC, ISO 8601 to the second
#	    command   the command line as given, one string

namespace eval zibel::stamp {
    namespace export command revision get
    namespace ensemble create

    variable root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
    # The command line of this process; bin/zibel sets it.
    variable command "tclsh (Zibel's packages called from Tcl)"
    # The revision, read once a process.
    variable revision {}
}

# zibel::stamp::command --
#	The command line that the stamp names.
# Arguments: words (optional), the command's words to set.
# Result: the command as one string.
proc zibel::stamp::command {args} {
    variable command
    if {[llength $args] == 1} {
	# Words as a shell would need them: a word with blanks or quotes
	# in single quotes.
	set command [join [lmap w [lindex $args 0] {
	    expr {[regexp {^[A-Za-z0-9_./:=+,@%-]+$} $w] ? $w
		  : "'[string map {' '\\''} $w]'"}
	}] " "]
    } elseif {[llength $args] > 1} {
	return -code error -errorcode {ZIBEL USAGE} \
	    "wrong # args: should be \"zibel::stamp command ?words?\""
    }
    return $command
}

# zibel::stamp::revision --
#	The git revision of the source tree Zibel runs from.
# Result: e.g. "92e42ce" or "92e42ce-dirty"; "unknown (not a git
#	checkout)" when the tree is no git checkout or git is missing.
proc zibel::stamp::revision {} {
    variable root
    variable revision
    if {$revision ne {}} {
	return $revision
    }
    set revision "unknown (not a git checkout)"
    if {[auto_execok git] ne {} && [file exists [file join $root .git]]
	&& ![catch {exec git -C $root rev-parse --short HEAD 2>/dev/null} rev]
	&& [regexp {^[0-9a-f]{4,40}$} $rev]} {
	set revision $rev
	if {![catch {exec git -C $root status --porcelain --untracked-files=no 2>/dev/null} st]
	    && [string trim $st] ne {}} {
	    append revision -dirty
	}
    }
    return $revision
}

# zibel::stamp::get --
#	The stamp of a file written now.
# Result: dict tool revision date command.
proc zibel::stamp::get {} {
    dict create tool Zibel revision [revision] \
	date [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%SZ -gmt 1] \
	command [command]
}

package provide zibel::stamp 0.1
