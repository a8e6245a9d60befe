# wave.tcl --
#
#	Arithmetic on sampled curves, for the BiCMOS buffers' figures
#	(zibel::bicmos): a waveform's value between samples, its integral,
#	the time it crosses a level; where two curves on one axis cross and
#	where one lies below the other; a curve resampled in log-log.
#
#	Data representation: a curve is two equally long lists of finite
#	numbers, its axis (times, loads or efforts) rising.  A crossing of
#	two curves is a dict {at X sense S}: at X the difference a - b
#	changes sign; sense "gain" when a is the smaller above X (the buffer
#	starts to beat the other), "loss" when it is the larger above X.

package require zibel::run

namespace eval zibel::wave {
    namespace export numbers rising interp integral crossing crossings faster resample
    namespace ensemble create
}

# zibel::wave::numbers --
#	Fails a list that is not of finite numbers, or lists of unequal
#	length.
# Arguments: code, the error code to raise; what, the message's first
#	words; args, the lists.
# Result: empty.
# Errors: CODE, "WHAT: ...".
proc zibel::wave::numbers {code what args} {
    set n -1
    foreach l $args {
	foreach x $l {
	    if {![zibel::run number $x]} {
		return -code error -errorcode $code "$what: \"$x\" is not a finite number"
	    }
	}
	if {$n >= 0 && [llength $l] != $n} {
	    return -code error -errorcode $code "$what: lists of unequal length"
	}
	set n [llength $l]
    }
}

# zibel::wave::rising --
#	Fails a list that does not rise strictly (or, with strict 0, that
#	falls anywhere).
# Arguments: code, what (as numbers); xs; strict (default 1).
# Result: empty.
# Errors: CODE naming the first two values out of order.
proc zibel::wave::rising {code what xs {strict 1}} {
    for {set i 1} {$i < [llength $xs]} {incr i} {
	set a [lindex $xs $i-1]
	set b [lindex $xs $i]
	if {$strict ? $b <= $a : $b < $a} {
	    return -code error -errorcode $code \
		"$what: $a is followed by $b; they must rise from the least to the\
		greatest (are the ends swapped?)"
	}
    }
}

# zibel::wave::crossings --
#	Where the difference of two curves on one axis changes sign,
#	interpolated linearly in ln x between the points around the change.
#	A point where the difference is exactly 0 between points of
#	opposite sign is a crossing there; several such points in a row
#	give the middle of their run (in ln x); a difference that touches
#	0 and keeps its sign is no crossing.
# Arguments: xs, the axis (loads or efforts: positive, rising); a, b,
#	the two curves (e.g. a buffer's delays and another cell's).
# Result: list of crossings {at X sense gain|loss}, in order: "gain"
#	where a becomes the smaller (faster) above X, "loss" where it
#	becomes the larger.
# Errors: ZIBEL WAVE CROSS for lists of unequal length or fewer than 2
#	points, a value that is not a finite number, an x that is not
#	positive, or xs not rising.
proc zibel::wave::crossings {xs a b} {
    set code {ZIBEL WAVE CROSS}
    numbers $code "crossings" $xs $a $b
    if {[llength $xs] < 2} {
	return -code error -errorcode $code "crossings: 2 points or more are due"
    }
    foreach x $xs {
	if {$x <= 0} {
	    return -code error -errorcode $code "crossings: x = $x is not positive"
	}
    }
    rising $code "crossings" $xs
    set d [lmap p $a q $b {expr {$p - $q}}]
    set out {}
    set last -1
    for {set i 0} {$i < [llength $d]} {incr i} {
	set di [lindex $d $i]
	if {$di == 0} {
	    continue
	}
	if {$last >= 0 && ($di > 0) != ([lindex $d $last] > 0)} {
	    set dl [lindex $d $last]
	    set ul [expr {log([lindex $xs $last])}]
	    set ui [expr {log([lindex $xs $i])}]
	    if {$i == $last + 1} {
		set u [expr {$ul + ($ui - $ul) * $dl / ($dl - $di)}]
	    } else {
		# A run of exact zeros between: its middle.
		set u [expr {(log([lindex $xs $last+1]) + log([lindex $xs $i-1])) / 2}]
	    }
	    lappend out [dict create at [expr {exp($u)}] sense [expr {$di < 0 ? "gain" : "loss"}]]
	}
	set last $i
    }
    return $out
}

# zibel::wave::faster --
#	Where one curve lies below another.
# Arguments: xs, a, b, as crossings.
# Result: list of intervals {from to} (in x) where a < b, from the ends
#	of xs and the crossings; empty when a is never below b.
# Errors: as crossings.
proc zibel::wave::faster {xs a b} {
    set cs [crossings $xs $a $b]
    set d [lmap p $a q $b {expr {$p - $q}}]
    # The sign before the first crossing: that of the first non-zero
    # difference.
    set below 0
    foreach di $d {
	if {$di != 0} {
	    set below [expr {$di < 0}]
	    break
	}
    }
    set out {}
    set from [expr {$below ? [lindex $xs 0] : {}}]
    foreach c $cs {
	if {[dict get $c sense] eq "gain"} {
	    set from [dict get $c at]
	} else {
	    lappend out [list $from [dict get $c at]]
	    set from {}
	}
    }
    if {$from ne {}} {
	lappend out [list $from [lindex $xs end]]
    }
    return $out
}

# zibel::wave::resample --
#	A curve's values at other points of its axis, interpolated linearly
#	in ln x and ln y (delays against load or effort are near straight
#	lines there); points outside the curve's range are left out.
# Arguments: xs, ys (positive, xs rising); at, the points wanted.
# Result: list of {x y} for the points of at within [first, last] of xs.
# Errors: ZIBEL WAVE CROSS for values that are not positive finite
#	numbers or xs not rising.
proc zibel::wave::resample {xs ys at} {
    set code {ZIBEL WAVE CROSS}
    numbers $code "resample" $xs $ys
    numbers $code "resample" $at
    foreach v [concat $xs $ys $at] {
	if {$v <= 0} {
	    return -code error -errorcode $code "resample: $v is not positive"
	}
    }
    rising $code "resample" $xs
    set out {}
    foreach x $at {
	if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
	    continue
	}
	for {set i 1} {$i < [llength $xs] - 1 && [lindex $xs $i] < $x} {incr i} {}
	set x0 [lindex $xs $i-1]
	set x1 [lindex $xs $i]
	set f [expr {log($x / $x0) / log($x1 / $x0)}]
	set y [expr {exp(log([lindex $ys $i-1]) + $f * log([lindex $ys $i] / [lindex $ys $i-1]))}]
	lappend out [list $x $y]
    }
    return $out
}

# zibel::wave::interp --
#	A waveform's value at a time inside it (linear between samples).
# Arguments: ts (not falling), ys; t.
# Result: the value.
# Errors: ZIBEL WAVE SAMPLES when t lies outside ts.
proc zibel::wave::interp {ts ys t} {
    set n [llength $ts]
    if {$t < [lindex $ts 0] || $t > [lindex $ts end]} {
	return -code error -errorcode {ZIBEL WAVE SAMPLES} \
	    "time $t lies outside the samples ([lindex $ts 0] to [lindex $ts end])"
    }
    for {set i 1} {$i < $n - 1 && [lindex $ts $i] < $t} {incr i} {}
    set t0 [lindex $ts $i-1]
    set t1 [lindex $ts $i]
    if {$t1 == $t0} {
	return [lindex $ys $i]
    }
    expr {[lindex $ys $i-1] + ([lindex $ys $i] - [lindex $ys $i-1]) * ($t - $t0) / ($t1 - $t0)}
}

# zibel::wave::integral --
#	The integral of a waveform from a to b (trapezoids; the samples
#	around a and b interpolated).
# Arguments: ts (rising), ys; a, b (a <= b, both inside ts).
# Result: the integral.
# Errors: as interp.
proc zibel::wave::integral {ts ys a b} {
    set pts [list [list $a [interp $ts $ys $a]]]
    foreach t $ts y $ys {
	if {$t > $a && $t < $b} {
	    lappend pts [list $t $y]
	}
    }
    lappend pts [list $b [interp $ts $ys $b]]
    set s 0.0
    for {set i 1} {$i < [llength $pts]} {incr i} {
	lassign [lindex $pts $i-1] t0 y0
	lassign [lindex $pts $i] t1 y1
	set s [expr {$s + ($t1 - $t0) * ($y0 + $y1) / 2.0}]
    }
    return $s
}

# zibel::wave::crossing --
#	The first time at or after t0 that a waveform reaches a level going
#	up (or down), interpolated between samples.
# Arguments: ts (rising), ys; t0; level; up, 1 for a rising crossing, 0
#	for a falling one.
# Result: the time, or empty when it does not.
proc zibel::wave::crossing {ts ys t0 level up} {
    set n [llength $ts]
    for {set i 1} {$i < $n} {incr i} {
	set ta [lindex $ts $i-1]
	set tb [lindex $ts $i]
	if {$tb < $t0} {
	    continue
	}
	set ya [expr {$ta < $t0 ? [interp $ts $ys $t0] : [lindex $ys $i-1]}]
	set ta [expr {max($ta, $t0)}]
	set yb [lindex $ys $i]
	set hit [expr {$up ? ($ya < $level && $yb >= $level) : ($ya > $level && $yb <= $level)}]
	if {$hit} {
	    return [expr {$ta + ($tb - $ta) * ($level - $ya) / ($yb - $ya)}]
	}
    }
    return {}
}

package provide zibel::wave 0.1
