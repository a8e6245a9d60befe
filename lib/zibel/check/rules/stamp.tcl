# stamp.tcl --
#
#	zibel::rulecheck: the stamp check.
#	    stamp       the first comment of each written file (cell files and
#	                one-library files) stands at the top and names Zibel, a
#	                revision (a git hash, "-dirty" allowed, or "unknown
#	                (not a git checkout)", after the word "revision"), a date (YYYY-MM-DD), the corner judged
#	                (after the word "corner") and a command that names
#	                Zibel (after the word "command", on its line); one
#	                row per item

package require zibel::ref
package require zibel::check

# zibel::rulecheck::Stamp --
#	The stamp rows of one written file: its first comment, at the top,
#	names Zibel, a revision, a date, the corner and a command.
# Arguments: file; name, view (the rows' cell and view); corner, the
#	corner's name.
# Result: five rows (check stamp), items Zibel revision date corner
#	command.
proc zibel::rulecheck::Stamp {file name view corner} {
    set arc [file tail $file]
    if {[catch {open $file r} f]} {
	return [list [Failed stamp $name $view "Liberty file $file cannot be read"]]
    }
    set text [read $f]
    close $f
    # The first comment: the text from a "/*" at the top (after blanks
    # only) to the first "*/".
    set c {}
    set top 0
    if {[regexp -indices {\A\s*/\*} $text m]
	&& [set e [string first */ $text [expr {[lindex $m 1] + 1}]]] >= 0} {
	set c [string range $text [expr {[lindex $m 1] + 1}] [expr {$e - 1}]]
	set top 1
    }
    set rows {}
    set found {}
    dict set found Zibel [regexp {\mZibel\M} $c]
    # A git revision, or the words a source tree that is no git checkout
    # gives (Zibel run from an unpacked copy).
    dict set found revision [expr {[regexp {(?i)\mrevision\M[ \t]*[:=]?[ \t]*[0-9a-f]{7,40}(-dirty)?\M} $c]
	|| [regexp {(?i)\mrevision\M[ \t]*[:=]?[ \t]*unknown \(not a git checkout\)} $c]}]
    set date {}
    set ok 0
    if {[regexp {(?:^|[^0-9])((\d{4})-(\d{2})-(\d{2}))(?![0-9])} $c -> date y m d]} {
	set ok [expr {![catch {clock scan $date -format %Y-%m-%d} t]
		      && [clock format $t -format %Y-%m-%d] eq $date}]
    }
    dict set found date $ok
    set cn {}
    regexp {(?i)\mcorner\M[ \t]*[:=]?[ \t]*([A-Za-z0-9_]+)} $c -> cn
    dict set found corner [expr {$cn eq $corner}]
    set cmd {}
    regexp {(?i)\mcommand\M[ \t]*[:=]?[ \t]*([^\n]*\S)} $c -> cmd
    dict set found command [regexp -nocase {zibel} $cmd]
    set what [dict create Zibel "the name Zibel" revision "a revision (after \"revision\")" \
	date "a date YYYY-MM-DD" corner "the corner $corner (after \"corner\")" \
	command "a command of Zibel (after \"command\", on its line)"]
    dict for {item ok} $found {
	if {!$top} {
	    set d "the file does not start with a comment"
	} elseif {$ok} {
	    set d "the stamp names [dict get $what $item]"
	} else {
	    set d "the first comment does not name [dict get $what $item]"
	    if {$item eq "corner" && $cn ne {}} {
		append d " (it names corner $cn)"
	    }
	}
	set pass [expr {$top && $ok}]
	lappend rows [Row stamp $name $view $arc $item [expr {!$pass}] 0 $pass $d]
    }
    return $rows
}

# zibel::rulecheck::stamp --
#	The stamp of every written cell file and one-library file.
# Arguments: out; corner, its name or facts (zibel::ref facts); expect.
# Result: rows.
proc zibel::rulecheck::stamp {out corner expect} {
    set corner [zibel::ref cornername $corner]
    if {[catch {zibel::check files $out $corner $expect} fs]} {
	return [list [Failed stamp - - $fs]]
    }
    set rows {}
    foreach w [dict get $fs cells] {
	lassign $w cell view file
	lappend rows {*}[Stamp $file $cell $view $corner]
    }
    foreach l [dict get $fs libraries] {
	lassign $l view file
	lappend rows {*}[Stamp $file library $view $corner]
    }
    if {![llength $rows]} {
	lappend rows [Nothing stamp]
    }
    return $rows
}
