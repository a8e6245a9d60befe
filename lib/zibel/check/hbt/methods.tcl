# methods.tcl --
#
#	Re, Rc and tauf measured the sign-off's own ways from a measurement
#	(part of package zibel::hbtcheck; see table.tcl and, for the
#	methods, the proofs re, rc and tauf in judge.tcl).

namespace eval zibel::hbtcheck {
    # Judged windows: the ideal line of Ib where Ic is idealWindow (A per
    # unit of Nx); the high-current windows of Re and Rc from
    # highFraction of the rated current to it; tauf where Ic is
    # taufWindow (A per unit of Nx).
    variable idealWindow {1e-6 10e-6}
    variable highFraction 0.1
    variable taufWindow {50e-6 500e-6}
}

# zibel::hbtcheck::remeasure --
#	Re from the fall of the base current below its ideal line in a
#	Gummel sweep (see the header).
# Arguments: m, a measurement.
# Result: dict value (ohm) slope (n of the ideal base current) ideal
#	high (point counts).
# Errors: ZIBEL CHECK HBT POINTS when a window holds fewer than 3 points.
proc zibel::hbtcheck::remeasure {m} {
    variable idealWindow
    variable highFraction
    set g [dict get $m gummel]
    set nx [dict get $m nx]
    set rated [dict get $m rated]
    lassign $idealWindow a b
    set w [Pick [dict get $g ic] [expr {$a * $nx}] [expr {$b * $nx}]]
    if {[llength $w] < 3} {
	return -code error -errorcode {ZIBEL CHECK HBT POINTS} \
	    "Re: [llength $w] points where Ic is $a to $b A x Nx, 3 needed"
    }
    lassign [line [At [dict get $g v] $w] [lmap i [At [dict get $g ib] $w] {expr {log($i)}}]] s c
    set h [Pick [dict get $g ic] [expr {$highFraction * $rated}] $rated]
    if {[llength $h] < 3} {
	return -code error -errorcode {ZIBEL CHECK HBT POINTS} \
	    "Re: [llength $h] points where Ic is $highFraction to 1 of the rated $rated A, 3 needed"
    }
    set dv [lmap v [At [dict get $g v] $h] ib [At [dict get $g ib] $h] {
	expr {$v - (log($ib) - $c) / $s}
    }]
    lassign [line [At [dict get $g ie] $h] $dv] re
    dict create value $re slope [expr {1.0 / ($s * [vt [dict get $m temp]])}] \
	ideal [llength $w] high [llength $h]
}

# zibel::hbtcheck::rcmeasure --
#	Rc from the open-emitter flyback: the slope of the emitter's
#	voltage against the collector current, where that current is from
#	a tenth of the rated current to the rated current.
# Arguments: m, a measurement.
# Result: dict value (ohm) points.
proc zibel::hbtcheck::rcmeasure {m} {
    variable highFraction
    set f [dict get $m flyback]
    set rated [dict get $m rated]
    set h [Pick [dict get $f ic] [expr {$highFraction * $rated}] $rated]
    if {[llength $h] < 3} {
	return -code error -errorcode {ZIBEL CHECK HBT POINTS} \
	    "Rc: [llength $h] flyback points from $highFraction to 1 of the rated $rated A, 3 needed"
    }
    lassign [line [At [dict get $f ic] $h] [At [dict get $f ve] $h]] rc
    dict create value $rc points [llength $h]
}

# zibel::hbtcheck::taufmeasure --
#	tauf from the charge stored per unit of collector current (see the
#	header).
# Arguments: m, a measurement; rs, Re + Rc (ohm) as the sign-off
#	measured them.
# Result: dict value (s) points.
proc zibel::hbtcheck::taufmeasure {m rs} {
    variable taufWindow
    set t [dict get $m tauf]
    set nx [dict get $m nx]
    lassign $taufWindow a b
    set w [Pick [dict get $t ic] [expr {$a * $nx}] [expr {$b * $nx}]]
    if {[llength $w] < 3} {
	return -code error -errorcode {ZIBEL CHECK HBT POINTS} \
	    "tauf: [llength $w] points where Ic is $a to $b A x Nx at V_CE, 3 needed"
    }
    set ics [At [dict get $t ic] $w]
    set q [lmap ic $ics tau [At [dict get $t tau] $w] cbc [At [dict get $t cbc] $w] {
	expr {$ic * ($tau - $cbc * $rs)}
    }]
    lassign [line $ics $q] tauf
    dict create value $tauf points [llength $w]
}
