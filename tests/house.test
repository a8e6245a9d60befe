# house.test --
#
#	The house rules of lib/ (the layout the README's "Layout" section
#	maps):
#	    1  every .tcl file under lib/zibel/ (but pkgIndex.tcl and
#	       zibel.tcl) is listed in exactly one package row of
#	       pkgIndex.tcl, and every file listed is there;
#	    2  no file of lib/ over 800 lines, no proc over 150;
#	    3  each package's "namespace export" equals its public
#	       (lowercase) commands, each package loaded on its own in a
#	       child interpreter;
#	    4  no file names a private (Capitalised) command or a variable
#	       of another package's namespace;
#	    5  each file "package require"s every other package whose
#	       commands it names ("zibel::X " or "zibel::X::"); comment
#	       lines are no use;
#	    6  no file of the characterisation opens a file to write or
#	       append but write/file.tcl (zibel::file write); the sign-off
#	       (check/) has its own writer.
#	Each check is a proc that takes a lib/zibel/ folder and returns its
#	findings, one a line ("FILE:LINE: what"), none when the rule is kept.
#	Each runs on lib/zibel/ and on planted trees: tests/cases/house/base
#	keeps every rule; each other folder of tests/cases/house/ holds one
#	fault, its files added to a copy of base (appended to a file of the
#	same name, or new), and the check must name that fault alone.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval housetest {
    variable lib [file join $zibeltest::root lib zibel]
    variable cases [file join $zibeltest::root tests cases house]
    variable tmp [file join [zibeltest::tmp] zibel-house-test-[pid]]
    # Where write/file.tcl's writer is the rule's one exception, the
    # sign-off (check/) has its own.
    variable writers {write/file.tcl check/}
    # Loaded packages: root -> package -> dict (see Loaded).
    variable loaded {}
    file delete -force $tmp
}

# housetest::Walk --
#	The files under a folder, at any depth.
# Arguments: dir; pattern, a glob on the file's name.
# Result: sorted list of absolute paths.
proc housetest::Walk {dir {pattern *}} {
    set out {}
    set todo [list $dir]
    while {[llength $todo]} {
	set todo [lassign $todo d]
	lappend out {*}[glob -nocomplain -type f -directory $d $pattern]
	lappend todo {*}[glob -nocomplain -type d -directory $d *]
    }
    lsort $out
}

# housetest::Rel --
# Result: a path relative to the folder root.
proc housetest::Rel {root path} {
    string range $path [string length $root/] end
}

# housetest::Lines --
#	A file's lines, comment lines (first word "#") blanked so that line
#	numbers stay.
# Arguments: file; code, 1 to blank the comments.
# Result: list of lines.
proc housetest::Lines {file {code 0}} {
    set text [zibeltest::slurp $file]
    if {[string index $text end] eq "\n"} {
	set text [string range $text 0 end-1]
    }
    set lines [split $text \n]
    if {$code} {
	set lines [lmap l $lines {expr {[regexp {^\s*#} $l] ? "" : $l}}]
    }
    return $lines
}

# housetest::Table --
#	The package rows of a pkgIndex.tcl, read by running it in a child
#	interpreter whose "package ifneeded" only records: a row's script is
#	a list whose last word is its files (pkgIndex.tcl's apply form), or
#	"source FILE".
# Arguments: root, the lib/zibel/ folder.
# Result: dict package (the name after zibel::) -> files relative to root.
proc housetest::Table {root} {
    set i [interp create]
    try {
	$i eval {
	    set ::rows {}
	    rename package Package
	    proc package {sub args} {
		if {$sub eq "ifneeded" && [llength $args] == 3} {
		    lappend ::rows [lindex $args 0] [lindex $args 2]
		    return
		}
		Package $sub {*}$args
	    }
	}
	$i eval [list set dir $root]
	$i eval [list source [file join $root pkgIndex.tcl]]
	set rows [$i eval {set ::rows}]
    } finally {
	interp delete $i
    }
    set table {}
    foreach {name script} $rows {
	if {![regexp {^zibel::(\w+)$} $name -> pkg]} {
	    continue
	}
	if {[lindex $script 0] eq "source"} {
	    set files [list [Rel $root [lindex $script 1]]]
	} else {
	    set files [lindex $script end]
	}
	dict lappend table $pkg {*}$files
    }
    return $table
}

# housetest::Code --
#	The .tcl files of a folder with the package whose row lists each
#	(empty for none) and their code lines (see Lines).
# Arguments: root, the lib/zibel/ folder.
# Result: list of file (relative), package, lines; flat.
proc housetest::Code {root} {
    set own {}
    dict for {pkg files} [Table $root] {
	foreach f $files {
	    dict set own $f $pkg
	}
    }
    set out {}
    foreach path [Walk $root *.tcl] {
	set f [Rel $root $path]
	lappend out $f [expr {[dict exists $own $f] ? [dict get $own $f] : ""}] [Lines $path 1]
    }
    return $out
}

# housetest::Index --
#	Rule 1: every .tcl file in exactly one row, every row's file there.
# Arguments: root, the lib/zibel/ folder.
# Result: findings.
proc housetest::Index {root} {
    set out {}
    set rows {}
    dict for {pkg files} [Table $root] {
	foreach f $files {
	    dict lappend rows $f zibel::$pkg
	    if {![file isfile [file join $root $f]]} {
		lappend out "$f: listed by zibel::$pkg, no such file"
	    }
	}
    }
    foreach path [Walk $root *.tcl] {
	set f [Rel $root $path]
	if {$f in {pkgIndex.tcl zibel.tcl}} {
	    continue
	}
	if {![dict exists $rows $f]} {
	    lappend out "$f: listed by no row of pkgIndex.tcl"
	}
    }
    dict for {f pkgs} $rows {
	if {[llength $pkgs] > 1} {
	    lappend out "$f: listed by [join $pkgs {, }]"
	}
    }
    return $out
}

# housetest::Procs --
#	The procs of a file: each from its "proc" line to the line that
#	closes it, as Tcl reads the command.
# Arguments: file.
# Result: list of {name line length}.
proc housetest::Procs {file} {
    set lines [Lines $file]
    set out {}
    set n [llength $lines]
    for {set k 0} {$k < $n} {incr k} {
	if {![regexp {^\s*proc\s+(\S+)} [lindex $lines $k] -> name]} {
	    continue
	}
	set cmd [lindex $lines $k]
	set j $k
	while {![info complete $cmd\n] && $j < $n - 1} {
	    incr j
	    append cmd \n [lindex $lines $j]
	}
	lappend out [list $name [expr {$k + 1}] [expr {$j - $k + 1}]]
    }
    return $out
}

# housetest::Sizes --
#	Rule 2: no file over maxFile lines (any file under the folder), no
#	proc of a .tcl file over maxProc lines.
# Arguments: root; maxFile; maxProc.
# Result: findings.
proc housetest::Sizes {root maxFile maxProc} {
    set out {}
    foreach path [Walk $root] {
	set f [Rel $root $path]
	set n [llength [Lines $path]]
	if {$n > $maxFile} {
	    lappend out "$f: $n lines (over $maxFile)"
	}
	if {[file extension $path] ne ".tcl"} {
	    continue
	}
	foreach p [Procs $path] {
	    lassign $p name line len
	    if {$len > $maxProc} {
		lappend out "$f:$line: proc $name is $len lines (over $maxProc)"
	    }
	}
    }
    return $out
}

# housetest::Loaded --
#	One package loaded on its own (package require) in a child
#	interpreter that finds the folder's packages first.
# Arguments: root, the lib/zibel/ folder; pkg.
# Result: dict error (the message, empty when it loaded), commands (of
#	its namespace ::zibel::PKG, not imported), exports (its
#	"namespace export" patterns), vars (its namespace's variables).
proc housetest::Loaded {root pkg} {
    variable loaded
    if {[dict exists $loaded $root $pkg]} {
	return [dict get $loaded $root $pkg]
    }
    set r [dict create error {} commands {} exports {} vars {}]
    set i [interp create]
    try {
	$i eval [list set auto_path [linsert [$i eval {set auto_path}] 0 [file dirname $root]]]
	if {[catch {$i eval [list package require zibel::$pkg]} msg]} {
	    dict set r error $msg
	} elseif {![$i eval [list namespace exists ::zibel::$pkg]]} {
	    dict set r error "no namespace ::zibel::$pkg"
	} else {
	    set ns ::zibel::$pkg
	    dict set r commands [$i eval [list apply {{ns} {
		lmap c [info commands ${ns}::*] {
		    expr {[namespace origin $c] eq $c ? [namespace tail $c] : [continue]}
		}
	    }} $ns]]
	    dict set r exports [$i eval [list namespace eval $ns {namespace export}]]
	    dict set r vars [lmap v [$i eval [list info vars ${ns}::*]] {namespace tail $v}]
	}
    } finally {
	interp delete $i
    }
    dict set loaded $root $pkg $r
    return $r
}

# housetest::Exports --
#	Rule 3: each package's exports equal its public commands (lowercase
#	first letter; namespace ensembles and aliases in its namespace
#	count as commands).  An export pattern is matched as "namespace
#	export" matches it.
# Arguments: root.
# Result: findings.
proc housetest::Exports {root} {
    set out {}
    foreach pkg [dict keys [Table $root]] {
	set r [Loaded $root $pkg]
	if {[dict get $r error] ne {}} {
	    lappend out "zibel::$pkg: does not load on its own: [dict get $r error]"
	    continue
	}
	set cmds [dict get $r commands]
	foreach e [dict get $r exports] {
	    set hit [lsearch -all -inline -glob $cmds $e]
	    if {![llength $hit]} {
		lappend out "zibel::$pkg: exports $e, which is no command of it"
	    }
	    foreach c $hit {
		if {![string is lower [string index $c 0]]} {
		    lappend out "zibel::$pkg: exports $c, a private (Capitalised) command"
		}
	    }
	}
	foreach c [lsort $cmds] {
	    if {![string is lower [string index $c 0]]} {
		continue
	    }
	    set in 0
	    foreach e [dict get $r exports] {
		if {[string match $e $c]} {
		    set in 1
		}
	    }
	    if {!$in} {
		lappend out "zibel::$pkg: public command $c is not exported"
	    }
	}
    }
    return $out
}

# housetest::Refs --
#	Every match of a regular expression in the code lines of a folder's
#	.tcl files.
# Arguments: root; re.
# Result: list of file (relative), its package (see Code), line number,
#	the match's subexpressions; flat.
proc housetest::Refs {root re} {
    set n [lindex [regexp -about -- $re] 0]
    set out {}
    foreach {f mine lines} [Code $root] {
	set k 0
	foreach line $lines {
	    incr k
	    set all [regexp -all -inline -- $re $line]
	    for {set i 0} {$i < [llength $all]} {incr i [expr {$n + 1}]} {
		lappend out $f $mine $k [lrange $all [expr {$i + 1}] [expr {$i + $n}]]
	    }
	}
    }
    return $out
}

# housetest::Private --
#	Rule 4: no name zibel::X::NAME (with or without leading "::" or
#	"$") of another package X in a file's code lines, where NAME is
#	Capitalised, read as a variable ("$"), or no command of X.
# Arguments: root.
# Result: findings.
proc housetest::Private {root} {
    set table [Table $root]
    set out {}
    foreach {f mine k m} [Refs $root {(\$\{?)?(?:::)?zibel::(\w+)::(\w+)}] {
	lassign $m dollar pkg name
	if {$pkg eq $mine || ![dict exists $table $pkg]} {
	    continue
	}
	set what {}
	if {![string is lower [string index $name 0]]} {
	    set what private
	} elseif {$dollar ne {}} {
	    set what variable
	} else {
	    set r [Loaded $root $pkg]
	    if {[dict get $r error] eq {} && $name ni [dict get $r commands]} {
		set what [expr {$name in [dict get $r vars] ? "variable" : "no command"}]
	    }
	}
	if {$what ne {}} {
	    lappend out "$f:$k: $what zibel::${pkg}::$name of another package"
	}
    }
    return $out
}

# housetest::Requires --
#	Rule 5: each file requires every other package whose commands it
#	names in its code lines ("zibel::X" followed by a space, "::" or
#	the line's end); the finding names the first line that names it.
# Arguments: root.
# Result: findings.
proc housetest::Requires {root} {
    set table [Table $root]
    set reqs {}
    foreach {f mine k m} [Refs $root {package\s+require\s+(?:-exact\s+)?(?:::)?zibel::(\w+)}] {
	dict lappend reqs $f [lindex $m 0]
    }
    set uses {}
    foreach {f mine k m} [Refs $root {(?:::)?zibel::(\w+)(?=::|\s|$)}] {
	set pkg [lindex $m 0]
	if {$pkg ne $mine && [dict exists $table $pkg] && ![dict exists $uses $f $pkg]} {
	    dict set uses $f $pkg $k
	}
    }
    set out {}
    dict for {f used} $uses {
	dict for {pkg k} $used {
	    if {![dict exists $reqs $f] || $pkg ni [dict get $reqs $f]} {
		lappend out "$f:$k: names zibel::$pkg without package require zibel::$pkg"
	    }
	}
    }
    return $out
}

# housetest::Word --
#	One Tcl word of a line from an index: braced, quoted, or bare with
#	its [command substitutions] nested.
# Result: {word next-index}; an empty word at the line's or command's end.
proc housetest::Word {s i} {
    set n [string length $s]
    while {$i < $n && [string is space [string index $s $i]]} {
	incr i
    }
    set start $i
    set c [string index $s $i]
    if {$c eq "\{" || $c eq "\""} {
	set depth 0
	for {} {$i < $n} {incr i} {
	    set ch [string index $s $i]
	    if {$ch eq "\\"} {
		incr i
	    } elseif {$c eq "\{" && $ch eq "\{"} {
		incr depth
	    } elseif {$c eq "\{" && $ch eq "\}" && [incr depth -1] == 0} {
		break
	    } elseif {$c eq "\"" && $ch eq "\"" && $i > $start} {
		break
	    }
	}
	return [list [string range $s $start $i] [expr {$i + 1}]]
    }
    set depth 0
    for {} {$i < $n} {incr i} {
	set ch [string index $s $i]
	if {$ch eq "\\"} {
	    incr i
	} elseif {$ch eq "\["} {
	    incr depth
	} elseif {$ch eq "\]"} {
	    if {$depth == 0} {
		break
	    }
	    incr depth -1
	} elseif {$depth == 0 && ([string is space $ch] || $ch eq ";")} {
	    break
	}
    }
    list [string range $s $start [expr {$i - 1}]] $i
}

# housetest::Opens --
#	Every "open PATH MODE" in a file's code lines whose mode writes
#	(w, w+, a, a+, r+, or an access list with WRONLY, RDWR, APPEND,
#	CREAT or TRUNC).  A pipe (PATH starting with "|") is no file, and
#	an access list with EXCL makes a file that did not exist, whole or
#	not at all (a lock, a probe of a folder): neither is an output.
# Arguments: root; f, the file relative to root.
# Result: findings.
proc housetest::Opens {root f} {
    set out {}
    set k 0
    foreach line [Lines [file join $root $f] 1] {
	incr k
	foreach m [regexp -all -inline -indices {(?:^|[\[\s;\{])open\s} $line] {
	    lassign [Word $line [lindex $m 1]] path at
	    lassign [Word $line $at] mode
	    if {[regexp {^"?\|} $path]} {
		continue
	    }
	    set bare [string trim $mode "\{\}\""]
	    if {[regexp {^([wa]\+?|r\+)$} $bare]
		|| ([regexp {WRONLY|RDWR|APPEND|CREAT|TRUNC} $bare]
		    && ![regexp {EXCL} $bare])} {
		lappend out "$f:$k: open $path $mode"
	    }
	}
    }
    return $out
}

# housetest::Writes --
#	Rule 6: no file opened to write outside the writers.
# Arguments: root; writers, files and folders ("dir/") that may.
# Result: findings.
proc housetest::Writes {root writers} {
    set out {}
    foreach path [Walk $root *.tcl] {
	set f [Rel $root $path]
	set mine 0
	foreach s $writers {
	    if {$f eq $s || ([string index $s end] eq "/" && [string first $s $f] == 0)} {
		set mine 1
	    }
	}
	if {!$mine} {
	    lappend out {*}[Opens $root $f]
	}
    }
    return $out
}

# housetest::Planted --
#	A copy of tests/cases/house/base with one fault's files added: each
#	file of tests/cases/house/NAME appended to the copy's file of the
#	same path, or new.
# Arguments: name, a folder of tests/cases/house/, or "base".
# Result: the copy's lib/zibel/ folder.
proc housetest::Planted {name} {
    variable cases
    variable tmp
    set root [file join $tmp $name lib zibel]
    file delete -force [file dirname $root]
    file mkdir [file dirname $root]
    file copy [file join $cases base zibel] $root
    if {$name ne "base"} {
	set from [file join $cases $name]
	foreach path [Walk $from] {
	    set to [file join $root [Rel $from $path]]
	    set old [expr {[file exists $to] ? [zibeltest::slurp $to] : ""}]
	    zibeltest::put $to $old[zibeltest::slurp $path]
	}
    }
    return $root
}

# housetest::Report --
# Result: findings as lines, for a readable failure.
proc housetest::Report {findings} {
    join $findings \n
}

# --- 1. pkgIndex.tcl lists every file once ------------------------------------

test house-1.1 {planted: the base tree keeps all six rules} -body {
    set root [housetest::Planted base]
    list [housetest::Index $root] [housetest::Sizes $root 800 150] [housetest::Exports $root] \
	[housetest::Private $root] [housetest::Requires $root] \
	[housetest::Writes $root $housetest::writers]
} -result {{} {} {} {} {} {}}

test house-1.2 {planted: a .tcl file that no row lists} -body {
    housetest::Index [housetest::Planted unlisted]
} -result {{alpha/stray.tcl: listed by no row of pkgIndex.tcl}}

test house-1.3 {planted: a row that lists a file that is not there} -body {
    housetest::Index [housetest::Planted missing]
} -result {{delta/delta.tcl: listed by zibel::delta, no such file}}

test house-1.4 {planted: a file listed by two rows} -body {
    housetest::Index [housetest::Planted twice]
} -result {{beta/more.tcl: listed by zibel::beta, zibel::delta}}

test house-1.5 {lib/zibel: every .tcl file in exactly one row of pkgIndex.tcl, every listed file there} -body {
    housetest::Report [housetest::Index $housetest::lib]
} -result {}

# --- 2. sizes ------------------------------------------------------------------

test house-2.1 {planted: a file and a proc at their limits pass, one line over fails, named} -body {
    set root [housetest::Planted sizes]
    list [housetest::Sizes $root 24 17] [housetest::Sizes $root 23 17] [housetest::Sizes $root 24 16]
} -result {{} {{beta/long.tcl: 24 lines (over 23)}} {{beta/long.tcl:7: proc zibel::beta::stats is 17 lines (over 16)}}}

test house-2.2 {lib: no file over 800 lines, no proc over 150} -body {
    housetest::Report [housetest::Sizes [file dirname $housetest::lib] 800 150]
} -result {}

# --- 3. exports ------------------------------------------------------------------

test house-3.1 {planted: a public command that is not exported} -body {
    housetest::Exports [housetest::Planted exports]
} -result {{zibel::beta: public command shown is not exported}}

test house-3.2 {planted: an export that names no command} -body {
    housetest::Exports [housetest::Planted stale]
} -result {{zibel::beta: exports gone, which is no command of it}}

test house-3.3 {lib/zibel: each package loads on its own and exports exactly its public commands} -body {
    housetest::Report [housetest::Exports $housetest::lib]
} -result {}

# --- 4. nothing private across packages ------------------------------------------

test house-4.1 {planted: a private command of another package} -body {
    housetest::Private [housetest::Planted private]
} -result {{beta/more.tcl:14: private zibel::alpha::Hidden of another package}}

test house-4.2 {planted: a variable of another package} -body {
    housetest::Private [housetest::Planted variable]
} -result {{check/gamma.tcl:23: variable zibel::beta::count of another package}}

test house-4.3 {lib/zibel: no file names a private command or a variable of another package} -body {
    housetest::Report [housetest::Private $housetest::lib]
} -result {}

# --- 5. package require -----------------------------------------------------------

test house-5.1 {planted: a command of another package named without its package require} -body {
    housetest::Requires [housetest::Planted requires]
} -result {{check/gamma.tcl:23: names zibel::alpha without package require zibel::alpha}}

test house-5.2 {lib/zibel: each file requires every other package it names} -body {
    housetest::Report [housetest::Requires $housetest::lib]
} -result {}

# --- 6. one writer ------------------------------------------------------------------

test house-6.1 {planted: a file opened to write outside the writers} -body {
    housetest::Writes [housetest::Planted writes] $housetest::writers
} -result {{alpha/alpha.tcl:28: open [file join [file dirname $file] copy.txt] w}}

test house-6.2 {planted: the writers' own opens, found when they are not let off} -body {
    housetest::Writes [housetest::Planted base] {}
} -result {{check/gamma.tcl:14: open $file a} {write/file.tcl:10: open $tmp w}}

test house-6.3 {lib/zibel: no file opened to write or append outside write/file.tcl and the sign-off} -body {
    housetest::Report [housetest::Writes $housetest::lib $housetest::writers]
} -result {}

file delete -force $housetest::tmp
cleanupTests
