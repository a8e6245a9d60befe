# netlist.tcl --
#
#	Reads one .subckt from a SPICE netlist file, and tells its pins apart
#	by what they connect to.  Two views of a kit cell exist: "plain", the
#	kit's schematic netlist sg13g2_stdcell.spice read where it lies, and
#	"extracted", a netlist that Magic extracted from the kit's GDS with
#	its parasitic capacitances (see extract.tcl).
#
#	Data representation: a subckt is a dict
#	    name   cell name
#	    file   the file it was read from
#	    ports  port names in the order of the .subckt line
#	    lines  the body lines (continuations joined), without .subckt/.ends
#	    mos    list of {inst drain gate source bulk model} for each MOS
#	A pin classification is a dict with keys inputs, outputs, supplies.

namespace eval zibel::netlist {
    namespace export read pins mosmodels
    namespace ensemble create

    # Supply pins by name, as the kit names them.
    variable supplies {VDD VSS}
    variable mosModels {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
}

# zibel::netlist::Logical --
#	Joins continuation lines and drops comments.
# Arguments: text of a SPICE file.
# Result: list of logical lines.
proc zibel::netlist::Logical {text} {
    set out {}
    foreach line [split $text \n] {
	set line [string trimright $line "\r"]
	if {[string match {\**} [string trimleft $line]]} {
	    continue
	}
	if {[string index $line 0] eq "+" && [llength $out]} {
	    lset out end "[lindex $out end] [string range $line 1 end]"
	    continue
	}
	lappend out $line
    }
    return $out
}

# zibel::netlist::read --
#	Reads the .subckt of a cell from a SPICE file.
# Arguments: file, the netlist file; cell, the subckt name.
# Result: a subckt dict (see the file header).
# Errors: ZIBEL NETLIST naming the file, when it cannot be read, the cell
#	is not in it, a .subckt has no .ends, or a line cannot be parsed.
proc zibel::netlist::read {file cell} {
    variable mosModels
    if {![file readable $file]} {
	return -code error -errorcode [list ZIBEL NETLIST $file] \
	    "netlist file $file cannot be read"
    }
    set f [open $file r]
    set text [::read $f]
    close $f
    set inside 0
    set body {}
    set ports {}
    foreach line [Logical $text] {
	set words [regexp -all -inline {\S+} $line]
	if {![llength $words]} {
	    continue
	}
	set key [string tolower [lindex $words 0]]
	if {!$inside} {
	    if {$key eq ".subckt" && [lindex $words 1] eq $cell} {
		set inside 1
		set ports {}
		foreach w [lrange $words 2 end] {
		    if {[string first = $w] >= 0} {
			break
		    }
		    lappend ports $w
		}
	    }
	    continue
	}
	if {$key eq ".ends"} {
	    set inside 2
	    break
	}
	lappend body [join $words " "]
    }
    if {$inside == 0} {
	return -code error -errorcode [list ZIBEL NETLIST $file $cell] \
	    "netlist file $file has no .subckt $cell"
    }
    if {$inside == 1} {
	return -code error -errorcode [list ZIBEL NETLIST $file $cell] \
	    "netlist file $file: .subckt $cell has no .ends"
    }
    if {![llength $ports]} {
	return -code error -errorcode [list ZIBEL NETLIST $file $cell] \
	    "netlist file $file: .subckt $cell has no ports"
    }
    set mos {}
    foreach line $body {
	set words [split $line " "]
	set inst [lindex $words 0]
	switch -glob -- [string tolower $inst] {
	    x* {
		set model {}
		foreach w [lrange $words 1 end] {
		    if {$w in $mosModels} {
			set model $w
			break
		    }
		}
		if {$model eq {}} {
		    return -code error -errorcode [list ZIBEL NETLIST $file $cell] \
			"netlist file $file: cannot parse instance line\
			\"$line\" of $cell (no known MOS model)"
		}
		set nodes [lrange $words 1 4]
		if {[llength $nodes] != 4 || [lindex $words 5] ne $model} {
		    return -code error -errorcode [list ZIBEL NETLIST $file $cell] \
			"netlist file $file: MOS line \"$line\" of $cell\
			does not have four nodes before its model"
		}
		lappend mos [list $inst {*}$nodes $model]
	    }
	    c* - r* {
		if {[llength $words] < 4} {
		    return -code error -errorcode [list ZIBEL NETLIST $file $cell] \
			"netlist file $file: cannot parse line \"$line\" of $cell"
		}
	    }
	    default {
		return -code error -errorcode [list ZIBEL NETLIST $file $cell] \
		    "netlist file $file: cannot parse line \"$line\" of $cell"
	    }
	}
    }
    if {![llength $mos]} {
	return -code error -errorcode [list ZIBEL NETLIST $file $cell] \
	    "netlist file $file: .subckt $cell has no transistor"
    }
    dict create name $cell file $file ports $ports lines $body mos $mos
}

# zibel::netlist::pins --
#	Tells a cell's pins apart by what they connect to: a supply is named
#	VDD or VSS; an input reaches only gates; an output reaches a drain
#	or source.
# Arguments: sub, a subckt dict.
# Result: dict inputs {...} outputs {...} supplies {...}, each in port order.
# Errors: ZIBEL NETLIST when a port reaches nothing or no output is found.
proc zibel::netlist::pins {sub} {
    variable supplies
    set in {}
    set out {}
    set sup {}
    foreach p [dict get $sub ports] {
	if {$p in $supplies} {
	    lappend sup $p
	    continue
	}
	set gate 0
	set channel 0
	foreach m [dict get $sub mos] {
	    lassign $m inst d g s b
	    if {$g eq $p} {
		incr gate
	    }
	    if {$d eq $p || $s eq $p} {
		incr channel
	    }
	}
	if {$channel} {
	    lappend out $p
	} elseif {$gate} {
	    lappend in $p
	} else {
	    return -code error -errorcode [list ZIBEL NETLIST [dict get $sub file]] \
		"netlist file [dict get $sub file]: port $p of\
		[dict get $sub name] reaches no transistor"
	}
    }
    if {![llength $out]} {
	return -code error -errorcode [list ZIBEL NETLIST [dict get $sub file]] \
	    "netlist file [dict get $sub file]: [dict get $sub name] has no output"
    }
    if {[lsort $sup] ne [lsort $supplies]} {
	return -code error -errorcode [list ZIBEL NETLIST [dict get $sub file]] \
	    "netlist file [dict get $sub file]: [dict get $sub name] lacks\
	    supply pins ([join $supplies {, }])"
    }
    dict create inputs $in outputs $out supplies $sup
}

# zibel::netlist::text --
#	The subckt written out again, for a deck to include.
# Arguments: sub, a subckt dict.
# Result: SPICE text of the .subckt.
proc zibel::netlist::text {sub} {
    set out ".subckt [dict get $sub name] [join [dict get $sub ports] { }]\n"
    foreach line [dict get $sub lines] {
	append out $line \n
    }
    append out ".ends [dict get $sub name]\n"
}

package provide zibel::netlist 0.1
