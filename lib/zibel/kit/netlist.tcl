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
#	    bjt    list of {inst collector base emitter substrate model nx}
#	           for each npn13G2 (nx its emitter multiplier Nx)
#	A pin classification is a dict with keys inputs, outputs, supplies.
#	A device line is an X instance of one of the kit's device subckts:
#	its nodes, then the device's name, then name=value parameters.

namespace eval zibel::netlist {
    namespace export read pins text
    namespace ensemble create

    # Supply pins by name, as the kit names them.
    variable supplies {VDD VSS}
    variable mosModels {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    # The kit's bipolar device with four terminals (collector, base,
    # emitter, substrate) and its range of Nx.
    variable bjtModels {npn13G2}
    variable nxRange {1 10}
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
    set bjt {}
    foreach line $body {
	set words [split $line " "]
	set inst [lindex $words 0]
	switch -glob -- [string tolower $inst] {
	    x* {
		set dev [Device $file $cell $line $words]
		if {[lindex $dev 0] eq "mos"} {
		    lappend mos [lrange $dev 1 end]
		} else {
		    lappend bjt [lrange $dev 1 end]
		}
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
    dict create name $cell file $file ports $ports lines $body mos $mos bjt $bjt
}

# zibel::netlist::Device --
#	Reads one X line as a device of the kit.
# Arguments: file, cell (for errors); line, its text; words, its words.
# Result: {mos inst d g s b model} or {bjt inst c b e sub model nx}.
# Errors: ZIBEL NETLIST naming the file when the device is not one of the
#	kit's, has not four nodes, or (npn13G2) has its substrate on another
#	node than VSS or an emitter multiplier outside the model's range.
proc zibel::netlist::Device {file cell line words} {
    variable mosModels
    variable bjtModels
    variable nxRange
    set inst [lindex $words 0]
    # The device name is the last word before the parameters.
    set rest [lrange $words 1 end]
    set nodes {}
    set params {}
    foreach w $rest {
	if {[string first = $w] >= 0} {
	    lappend params $w
	} elseif {[llength $params]} {
	    return -code error -errorcode [list ZIBEL NETLIST $file $cell] \
		"netlist file $file: cannot parse line \"$line\" of $cell\
		(a node after the parameters)"
	} else {
	    lappend nodes $w
	}
    }
    set model [lindex $nodes end]
    set nodes [lrange $nodes 0 end-1]
    if {$model ni $mosModels && $model ni $bjtModels} {
	return -code error -errorcode [list ZIBEL NETLIST $file $cell] \
	    "netlist file $file: instance $inst of $cell names the device\
	    \"$model\", which is not one of the kit's devices that Zibel\
	    knows ([join [concat $mosModels $bjtModels] {, }])"
    }
    if {[llength $nodes] != 4} {
	set kind [expr {$model in $mosModels ? "MOS" : $model}]
	return -code error -errorcode [list ZIBEL NETLIST $file $cell] \
	    "netlist file $file: $kind line \"$line\" of $cell\
	    does not have four nodes before its model"
    }
    if {$model in $mosModels} {
	return [list mos $inst {*}$nodes $model]
    }
    lassign $nodes c b e sub
    if {$sub ne "VSS"} {
	return -code error -errorcode [list ZIBEL NETLIST $file $cell] \
	    "netlist file $file: the substrate of $model $inst in $cell is on\
	    node $sub, not tied to VSS"
    }
    set nx 1
    foreach p $params {
	if {[regexp -nocase {^nx=(.*)$} $p -> v]} {
	    set nx $v
	}
    }
    lassign $nxRange lo hi
    if {![string is integer -strict $nx] || $nx < $lo || $nx > $hi} {
	return -code error -errorcode [list ZIBEL NETLIST $file $cell] \
	    "netlist file $file: $model $inst in $cell has Nx=$nx; the\
	    model is valid for whole numbers $lo to $hi"
    }
    list bjt $inst $c $b $e $sub $model $nx
}

# zibel::netlist::pins --
#	Tells a cell's pins apart by what they connect to: a supply is named
#	VDD or VSS; an input reaches only MOS gates (and bipolar bases); an
#	output reaches a drain or source (or a collector or emitter).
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
	foreach q [dict get $sub bjt] {
	    lassign $q inst c b e
	    if {$b eq $p} {
		incr gate
	    }
	    if {$c eq $p || $e eq $p} {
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
    if {![llength $in]} {
	return -code error -errorcode [list ZIBEL NETLIST [dict get $sub file]] \
	    "netlist file [dict get $sub file]: [dict get $sub name] has no input"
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
