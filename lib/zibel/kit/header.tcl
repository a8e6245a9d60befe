# header.tcl --
#
#	The facts of the kit's shipped Liberty file of a corner that the
#	characterisation takes over (Zibel specification, section 2.1): the
#	header's attributes and operating conditions (for the writer), the
#	delay and slew thresholds (for every deck), and the table index of
#	each kit cell (the range each written table covers, section 2.5).
#	Each file is read once per job: the results are kept by file name.
#	(Part of package zibel::kit.)
#
#	Data representation: a header dict
#	    file        the kit Liberty file
#	    attrs       the header's attributes the writer carries over, as
#	                zibel::liberty header gives them
#	    opcond      {name attrs} of the default operating conditions
#	    thresholds  dict in out lo hi, fractions of the supply: the delay
#	                thresholds of input and output, the slew thresholds

namespace eval zibel::kit {
    # Header dicts and cell indexes already read, by file.
    variable headers {}
    variable indexes {}
}

# zibel::kit::header --
#	The header dict of a corner's kit Liberty file.
# Arguments: corner, a corner dict (zibel::spec corner).
# Result: a header dict.
# Errors: ZIBEL LIBERTY naming the file when an attribute is missing or
#	the rise and fall thresholds differ.
proc zibel::kit::header {corner} {
    variable headers
    # Required here, not when the package loads: zibel::liberty needs
    # zibel::cell, which needs this package.
    package require zibel::liberty
    set file [liberty $corner]
    if {![dict exists $headers $file]} {
	set h [zibel::liberty header $file]
	dict set h thresholds [Thresholds $h]
	dict set headers $file $h
    }
    dict get $headers $file
}

# zibel::kit::Thresholds --
#	Delay and slew thresholds of a kit Liberty file's header.
# Arguments: h, the header as zibel::liberty header reads it (attrs,
#	file).
# Result: dict in out lo hi, fractions of the supply.
# Errors: ZIBEL LIBERTY naming the file when rise and fall differ.
proc zibel::kit::Thresholds {h} {
    package require zibel::liberty
    set file [dict get $h file]
    set g [list library {} [dict get $h attrs] {}]
    set d {}
    foreach {k a} {
	in_rise input_threshold_pct_rise in_fall input_threshold_pct_fall
	out_rise output_threshold_pct_rise out_fall output_threshold_pct_fall
	lo_rise slew_lower_threshold_pct_rise lo_fall slew_lower_threshold_pct_fall
	hi_rise slew_upper_threshold_pct_rise hi_fall slew_upper_threshold_pct_fall
    } {
	dict set d $k [expr {[zibel::liberty attr $g $a] / 100.0}]
    }
    foreach k {in out lo hi} {
	if {[dict get $d ${k}_rise] != [dict get $d ${k}_fall]} {
	    return -code error -errorcode [list ZIBEL LIBERTY $file] \
		"kit Liberty $file: rise and fall thresholds\
		differ ($k); Zibel's decks take one threshold for both"
	}
	dict set d $k [dict get $d ${k}_rise]
    }
    dict filter $d key in out lo hi
}

# zibel::kit::index --
#	The kit's table index for a kit cell: index_1 and index_2 of the
#	first timing table of its first output.
# Arguments: head, a header dict; cell, a cell of the kit.
# Result: dict index_1 index_2.
# Errors: ZIBEL LIBERTY naming the file when it lacks the cell or the
#	cell has no timing table.
proc zibel::kit::index {head cell} {
    variable indexes
    package require zibel::liberty
    set file [dict get $head file]
    if {[dict exists $indexes $file $cell]} {
	return [dict get $indexes $file $cell]
    }
    lassign [zibel::liberty cellText $file $cell] - text
    if {$text eq {}} {
	return -code error -errorcode [list ZIBEL LIBERTY $file $cell] \
	    "kit Liberty $file has no cell $cell"
    }
    set g [zibel::liberty parse "library (x) \{\n$text\n\}" $file]
    set c [zibel::liberty group $g cell $cell]
    foreach pin [zibel::liberty groups $c pin] {
	foreach t [zibel::liberty groups $pin timing] {
	    set tb [zibel::liberty table [zibel::liberty group $t cell_rise]]
	    set idx [dict create index_1 [dict get $tb index_1] index_2 [dict get $tb index_2]]
	    dict set indexes $file $cell $idx
	    return $idx
	}
    }
    return -code error -errorcode [list ZIBEL LIBERTY $file $cell] \
	"kit Liberty $file: cell $cell has no timing table"
}

package provide zibel::kit 0.1
