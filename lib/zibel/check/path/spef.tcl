# spef.tcl --
#
#	zibel::check: the wire of a timed path that carries an RC network
#	(Zibel specification, sections 4.2 and 4.6): the SPEF file the
#	sign-off writes for it (SpefText, SpefWrite), the sign-off's own
#	reader of such a file (SpefRead), and the same R and C elements as
#	lines of an ngspice deck (SpefSpice).
#
#	Data representation: a wire is a dict net (the Verilog net), driver
#	and receiver ("INST PIN" each, with cells dcell and rcell), length
#	(um), res (ohm/um), cap (pF/um) and segments (how many equal RC
#	sections the wire is cut into).  A SPEF file read is a dict net ->
#	dict total (F) conn (dict "INST:PIN" -> I, O or B) caps (dict node
#	-> F) res (list of {node node ohm}).

namespace eval zibel::check {
    # Printed digits of the SPEF file's values.
    variable spefFormat %.6e
}

# zibel::check::SpefText --
#	The SPEF text of one wire cut into equal sections: each section's
#	resistance between its ends, half of its capacitance at each end
#	(IEEE 1481 SPEF, units 1 NS, 1 PF, 1 OHM).
# Arguments: design, the top module; wire (see the file header).
# Result: text.
proc zibel::check::SpefText {design wire} {
    variable spefFormat
    set net [dict get $wire net]
    set n [dict get $wire segments]
    set len [dict get $wire length]
    set r [expr {[dict get $wire res] * $len / $n}]
    set c [expr {[dict get $wire cap] * $len / $n}]
    set a [join [dict get $wire driver] :]
    set b [join [dict get $wire receiver] :]
    set nodes [list $a]
    for {set k 1} {$k < $n} {incr k} {
	lappend nodes $net:$k
    }
    lappend nodes $b
    set t "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"$design\"\n*DATE \"none\"\n"
    append t "*VENDOR \"Zibel\"\n*PROGRAM \"Zibel sign-off\"\n*VERSION \"0.1\"\n"
    append t "*DESIGN_FLOW \"NAME_SCOPE LOCAL\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER \[ \]\n"
    append t "*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n"
    append t "// The wire $net: [dict get $wire length] um at [dict get $wire res] ohm/um and\n"
    append t "// [dict get $wire cap] pF/um (Zibel specification, section 4.6), $n sections.\n"
    append t "*D_NET $net [format $spefFormat [expr {$c * $n}]]\n\n*CONN\n"
    append t "*I $a O *D [dict get $wire dcell]\n*I $b I *D [dict get $wire rcell]\n\n*CAP\n"
    set id 0
    foreach node $nodes k [lsearch -all $nodes *] {
	set ck [expr {($k == 0 || $k == $n) ? $c / 2.0 : $c}]
	append t "[incr id] $node [format $spefFormat $ck]\n"
    }
    append t "\n*RES\n"
    set id 0
    for {set k 0} {$k < $n} {incr k} {
	append t "[incr id] [lindex $nodes $k] [lindex $nodes [expr {$k + 1}]] [format $spefFormat $r]\n"
    }
    append t "*END\n"
    return $t
}

# zibel::check::SpefWrite --
#	Writes a file of the sign-off whole or not at all: the text goes to
#	a file beside it that is then renamed.
# Arguments: file; text.
# Result: file.
proc zibel::check::SpefWrite {file text} {
    file mkdir [file dirname $file]
    set tmp $file.part
    set f [open $tmp w]
    if {[catch {puts -nonewline $f $text} err opt]} {
	close $f
	file delete $tmp
	return -options $opt $err
    }
    close $f
    file rename -force $tmp $file
    return $file
}

# zibel::check::SpefRead --
#	Reads a SPEF file of the kind SpefText writes: the header's units
#	(*C_UNIT and *R_UNIT), then nets (*D_NET NAME TOTAL) with *CONN
#	(*I INST:PIN DIR ...), *CAP (ID NODE VALUE: to ground only) and
#	*RES (ID NODE NODE VALUE) sections, each closed by *END; comments
#	(//) and blank lines are ignored.  A net's total must equal the sum
#	of its capacitances to the printed digits, every node must be a
#	pin of *CONN or NET:K, and every node must be connected by a
#	resistance.
# Arguments: file.
# Result: dict net -> dict total conn caps res (see the file header).
# Errors: ZIBEL CHECK SPEF naming the file and line for anything else.
proc zibel::check::SpefRead {file} {
    if {[catch {open $file r} f]} {
	return -code error -errorcode [list ZIBEL CHECK SPEF $file] \
	    "SPEF file $file cannot be read"
    }
    set lines [split [read $f] \n]
    close $f
    set units {}
    set nets {}
    set net {}
    set section {}
    set n 0
    foreach line $lines {
	incr n
	regsub {//.*$} $line {} line
	set w [regexp -all -inline {\S+} $line]
	if {![llength $w]} {
	    continue
	}
	set bad "SPEF file $file, line $n: cannot read \"[string trim $line]\""
	set key [lindex $w 0]
	if {$net eq {}} {
	    switch -- $key {
		*C_UNIT - *R_UNIT {
		    set known [dict get {*C_UNIT {PF 1e-12 FF 1e-15} *R_UNIT {OHM 1 KOHM 1e3}} $key]
		    set u [string toupper [lindex $w 2]]
		    if {[llength $w] != 3 || ![string is double -strict [lindex $w 1]]
			|| ![dict exists $known $u]} {
			return -code error -errorcode [list ZIBEL CHECK SPEF $file $n] $bad
		    }
		    dict set units $key [expr {[lindex $w 1] * [dict get $known $u]}]
		}
		*D_NET {
		    if {[llength $w] != 3 || ![string is double -strict [lindex $w 2]]
			|| ![dict exists $units *C_UNIT] || ![dict exists $units *R_UNIT]} {
			return -code error -errorcode [list ZIBEL CHECK SPEF $file $n] \
			    "$bad (a net needs its total and the header's *C_UNIT and *R_UNIT)"
		    }
		    set net [lindex $w 1]
		    dict set nets $net [dict create total [expr {[lindex $w 2] * [dict get $units *C_UNIT]}] \
			conn {} caps {} res {}]
		    set section {}
		}
		default {
		    if {![string match {\**} $key]} {
			return -code error -errorcode [list ZIBEL CHECK SPEF $file $n] $bad
		    }
		}
	    }
	    continue
	}
	switch -- $key {
	    *CONN - *CAP - *RES {
		set section $key
		if {[llength $w] != 1} {
		    return -code error -errorcode [list ZIBEL CHECK SPEF $file $n] $bad
		}
	    }
	    *END {
		SpefNet $file $n $net [dict get $nets $net]
		set net {}
	    }
	    default {
		set entry [SpefEntry $file $n $bad $section $w $net $units]
		dict with nets $net {
		    switch -- $section {
			*CONN { dict set conn {*}$entry }
			*CAP { dict set caps {*}$entry }
			*RES { lappend res $entry }
		    }
		}
	    }
	}
    }
    if {$net ne {}} {
	return -code error -errorcode [list ZIBEL CHECK SPEF $file $n] \
	    "SPEF file $file ends inside the net $net (no *END)"
    }
    if {![dict size $nets]} {
	return -code error -errorcode [list ZIBEL CHECK SPEF $file] \
	    "SPEF file $file holds no net"
    }
    return $nets
}

# zibel::check::SpefEntry --
#	One line of a net's *CONN, *CAP or *RES section.
# Arguments: file, n (line), bad (the message), section, w (the words),
#	net, units.
# Result: {pin dir}, {node farads} or {node node ohms}.
proc zibel::check::SpefEntry {file n bad section w net units} {
    switch -- $section {
	*CONN {
	    if {[lindex $w 0] ne "*I" || [lindex $w 2] ni {I O B}
		|| ![regexp {^[^:]+:[^:]+$} [lindex $w 1]]} {
		return -code error -level 2 -errorcode [list ZIBEL CHECK SPEF $file $n] $bad
	    }
	    return [lrange $w 1 2]
	}
	*CAP {
	    if {[llength $w] != 3 || ![string is integer -strict [lindex $w 0]]
		|| ![string is double -strict [lindex $w 2]]} {
		return -code error -level 2 -errorcode [list ZIBEL CHECK SPEF $file $n] \
		    "$bad (a capacitance to ground is ID NODE VALUE)"
	    }
	    return [list [lindex $w 1] [expr {[lindex $w 2] * [dict get $units *C_UNIT]}]]
	}
	*RES {
	    if {[llength $w] != 4 || ![string is integer -strict [lindex $w 0]]
		|| ![string is double -strict [lindex $w 3]] || [lindex $w 3] <= 0} {
		return -code error -level 2 -errorcode [list ZIBEL CHECK SPEF $file $n] \
		    "$bad (a resistance is ID NODE NODE VALUE, VALUE above 0)"
	    }
	    return [list [lindex $w 1] [lindex $w 2] [expr {[lindex $w 3] * [dict get $units *R_UNIT]}]]
	}
	default {
	    return -code error -level 2 -errorcode [list ZIBEL CHECK SPEF $file $n] \
		"$bad (outside a *CONN, *CAP or *RES section of the net $net)"
	}
    }
}

# zibel::check::SpefNet --
#	Checks one net read: its total against the sum of its capacitances
#	(to a part in 1e5; SpefText prints seven significant digits of
#	each), each node a pin of
#	*CONN or NET:K, each node on a resistance, one driver (O).
# Errors: ZIBEL CHECK SPEF naming the file and the line of *END.
proc zibel::check::SpefNet {file n net d} {
    set sum 0.0
    foreach c [dict values [dict get $d caps]] {
	set sum [expr {$sum + $c}]
    }
    set total [dict get $d total]
    if {abs($sum - $total) > 1e-5 * abs($total)} {
	return -code error -errorcode [list ZIBEL CHECK SPEF $file $n] \
	    "SPEF file $file, net $net: total $total F, its capacitances add up to $sum F"
    }
    set onres {}
    foreach r [dict get $d res] {
	lappend onres [lindex $r 0] [lindex $r 1]
    }
    set conn [dict get $d conn]
    foreach node [lsort -unique [concat [dict keys [dict get $d caps]] $onres [dict keys $conn]]] {
	if {![dict exists $conn $node] && ![regexp "^[string map {. \\.} $net]:\\d+\$" $node]} {
	    return -code error -errorcode [list ZIBEL CHECK SPEF $file $n] \
		"SPEF file $file, net $net: node $node is neither a pin of *CONN nor $net:K"
	}
	if {$node ni $onres} {
	    return -code error -errorcode [list ZIBEL CHECK SPEF $file $n] \
		"SPEF file $file, net $net: node $node is on no resistance"
	}
    }
    set drivers {}
    dict for {p dir} $conn {
	if {$dir eq "O"} {
	    lappend drivers $p
	}
    }
    if {[llength $drivers] != 1} {
	return -code error -errorcode [list ZIBEL CHECK SPEF $file $n] \
	    "SPEF file $file, net $net: [llength $drivers] drivers (O) in *CONN, not one"
    }
}

# zibel::check::SpefSpice --
#	The nets of a SPEF file as ngspice elements: the driver's pin stays
#	on the net's own node, another pin INST:PIN becomes the node
#	NET_INST_PIN, NET:K the node NET_K; each resistance an R element,
#	each capacitance a C element to ground, with the values read.
# Arguments: nets (SpefRead).
# Result: dict pins (dict "INST PIN" -> node, the receivers) elements
#	(list of deck lines).
proc zibel::check::SpefSpice {nets} {
    set pins {}
    set elements {}
    dict for {net d} $nets {
	set map {}
	set k 0
	dict for {p dir} [dict get $d conn] {
	    lassign [split $p :] inst pin
	    if {$dir eq "O"} {
		dict set map $p $net
	    } else {
		dict set map $p ${net}_${inst}_$pin
		dict set pins "$inst $pin" ${net}_${inst}_$pin
	    }
	}
	foreach r [dict get $d res] {
	    lassign $r a b ohm
	    set na [expr {[dict exists $map $a] ? [dict get $map $a] : [string map {: _} $a]}]
	    set nb [expr {[dict exists $map $b] ? [dict get $map $b] : [string map {: _} $b]}]
	    lappend elements "r${net}_[incr k] $na $nb [format %.6e $ohm]"
	}
	set k 0
	dict for {a farad} [dict get $d caps] {
	    set na [expr {[dict exists $map $a] ? [dict get $map $a] : [string map {: _} $a]}]
	    lappend elements "c${net}_[incr k] $na 0 [format %.6e $farad]"
	}
    }
    dict create pins $pins elements $elements
}
