# kit.tcl --
#
#	Where the process kit's files lie.  Kit files are read where they lie
#	(Zibel specification, section 1.1); nothing of the kit is copied into
#	the repository.  The only kit this project knows is ihp-sg13g2 under
#	$PDK_ROOT.
#
#	Data representation: paths are absolute file names; the kit is named
#	by the string that PDK is set to for every ngspice run.

namespace eval zibel::kit {
    namespace export name pdk root path check env area liberty header index
    namespace ensemble create

    variable kitName ihp-sg13g2
    variable known {ihp-sg13g2}

    # Kit files by role, relative to the kit root.
    variable files {
	spiceinit  libs.tech/ngspice/.spiceinit
	models     libs.tech/ngspice/models
	mos_lv     libs.tech/ngspice/models/cornerMOSlv.lib
	hbt        libs.tech/ngspice/models/cornerHBT.lib
	mos_hv     libs.tech/ngspice/models/cornerMOShv.lib
	stdspice   libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
	stdgds     libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
	stdlef     libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
	stdlib     libs.ref/sg13g2_stdcell/lib
	magicrc    libs.tech/magic/ihp-sg13g2.magicrc
    }
}

# zibel::kit::name --
# Result: the kit's name, the value of PDK for every run.
proc zibel::kit::name {} {
    variable kitName
    return $kitName
}

# zibel::kit::pdk --
#	Checks the environment's PDK before a job that reads the kit.  Unset
#	or empty is taken as the project's kit (every ngspice run gets
#	PDK=ihp-sg13g2 from env); any other value names another kit, and a
#	run under it would mix that kit's setting with this kit's files.
# Result: the kit's name.
# Errors: ZIBEL KIT PDK naming the value when PDK names another kit.
proc zibel::kit::pdk {} {
    variable kitName
    if {[info exists ::env(PDK)] && $::env(PDK) ne {} && $::env(PDK) ne $kitName} {
	return -code error -errorcode [list ZIBEL KIT PDK $::env(PDK)] \
	    "PDK is set to \"$::env(PDK)\"; Zibel runs only on the kit $kitName\
	    (\$PDK_ROOT/$kitName): set PDK=$kitName or unset it"
    }
    return $kitName
}

# zibel::kit::root --
#	The kit's folder.
# Arguments: kit, a kit name (default the project's kit).
# Result: absolute path of $PDK_ROOT/kit.
# Errors: ZIBEL KIT when PDK_ROOT is unset, the kit is unknown or its
#	folder is missing.
proc zibel::kit::root {{kit {}}} {
    variable kitName
    variable known
    if {$kit eq {}} {
	set kit $kitName
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
	return -code error -errorcode {ZIBEL KIT PDK_ROOT} \
	    "PDK_ROOT is not set: the process kit is looked up as \$PDK_ROOT/$kit"
    }
    set dir [file join $::env(PDK_ROOT) $kit]
    if {$kit ni $known} {
	return -code error -errorcode [list ZIBEL KIT $kit] \
	    "unknown kit \"$kit\" (looked for $dir): Zibel runs only on\
	    [join $known {, }]"
    }
    if {![file isdirectory $dir]} {
	return -code error -errorcode [list ZIBEL KIT $kit] \
	    "kit folder $dir does not exist"
    }
    return $dir
}

# zibel::kit::path --
#	A kit file by its role.
# Arguments: role, a key of the files table; args, more path parts.
# Result: absolute path; an error names the file when it is missing.
proc zibel::kit::path {role args} {
    variable files
    if {![dict exists $files $role]} {
	return -code error -errorcode [list ZIBEL KIT ROLE $role] \
	    "no kit file has the role \"$role\""
    }
    set p [file join [root] [dict get $files $role] {*}$args]
    if {![file exists $p]} {
	return -code error -errorcode [list ZIBEL KIT MISSING $p] \
	    "kit file $p does not exist"
    }
    return $p
}

# zibel::kit::check --
#	Checks that every kit file of the table is there.
# Result: empty; an error names the first missing file.
proc zibel::kit::check {} {
    variable files
    foreach role [dict keys $files] {
	path $role
    }
    return
}

# zibel::kit::env --
# Result: dict of environment variables every ngspice run gets.
proc zibel::kit::env {} {
    list PDK [name] PDK_ROOT [file dirname [root]]
}

# zibel::kit::area --
#	A cell's area from its abstract in the kit's LEF: width times height
#	of its SIZE (Zibel specification, section 2.1).
# Arguments: cell.
# Result: area in square micrometres.
# Errors: ZIBEL KIT naming the LEF when the macro or its SIZE is missing.
proc zibel::kit::area {cell} {
    set lef [path stdlef]
    set f [open $lef r]
    set text [read $f]
    close $f
    set at -1
    if {[regexp -indices -line "^MACRO\\s+$cell\\s*\$" $text m]} {
	set at [lindex $m 1]
    }
    set end [string first "\nEND $cell" $text [expr {max($at, 0)}]]
    if {$at < 0 || $end < 0
	|| ![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [string range $text $at $end] -> w h]
	|| ![string is double -strict $w] || ![string is double -strict $h]} {
	return -code error -errorcode [list ZIBEL KIT LEF $lef $cell] \
	    "LEF file $lef has no SIZE for MACRO $cell"
    }
    expr {$w * $h}
}

# zibel::kit::liberty --
#	The kit's shipped Liberty file of a corner.
# Arguments: corner, a corner dict.
# Result: path.
proc zibel::kit::liberty {corner} {
    path stdlib [dict get $corner kitlib].lib
}

package provide zibel::kit 0.1
