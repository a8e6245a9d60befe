# sweep.tcl --
#
#	The checks of a swept result before it is fitted (part of package
#	zibel::hbt; see corner.tcl): a jump in a sweep, a current that is
#	not positive, the bottom of a Gummel sweep under the solver's floor.
#	A failed check is an error that names the deck.

namespace eval zibel::hbt {}

# zibel::hbt::smooth --
#	Finds a jump in a sweep: a step whose increment differs from the one
#	before it by more than half the larger of the two plus a tenth of the
#	mean step (so a sign change in a rising sweep is such a jump, unless
#	both steps are smaller than a tenth of the mean step).
# Arguments: ys, the swept values (already on the axis where they are
#	smooth, e.g. ln I).
# Result: the index of the first point after a jump, or -1.
proc zibel::hbt::smooth {ys} {
    set n [llength $ys]
    if {$n < 3} {
	return -1
    }
    set d {}
    set sum 0.0
    for {set i 1} {$i < $n} {incr i} {
	set di [expr {[lindex $ys $i] - [lindex $ys $i-1]}]
	lappend d $di
	set sum [expr {$sum + abs($di)}]
    }
    set tol [expr {0.1 * $sum / [llength $d]}]
    for {set i 1} {$i < [llength $d]} {incr i} {
	set a [lindex $d $i-1]
	set b [lindex $d $i]
	if {abs($b - $a) > 0.5 * max(abs($a), abs($b)) + $tol} {
	    return [expr {$i + 1}]
	}
    }
    return -1
}

# zibel::hbt::Smooth --
#	Fails a run whose sweep has a jump.
# Arguments: deck, the job name; what, the swept quantity; xs, ys.
proc zibel::hbt::Smooth {deck what xs ys} {
    set at [smooth $ys]
    if {$at >= 0} {
	return -code error -errorcode [list ZIBEL RUN $deck] \
	    "deck $deck.sp: failed run, its sweep of $what jumps at point $at\
	    ([format %.5g [lindex $xs $at]])"
    }
}

# zibel::hbt::Logs --
#	ln of each value.
# Errors: ZIBEL RUN naming the deck when a value is not positive.
proc zibel::hbt::Logs {deck what ys} {
    set out {}
    foreach y $ys {
	if {$y <= 0} {
	    return -code error -errorcode [list ZIBEL RUN $deck] \
		"deck $deck.sp: failed run, $what is not positive ($y)"
	}
	lappend out [expr {log($y)}]
    }
    return $out
}

# zibel::hbt::Ascending --
#	A sweep's vectors in the order of one of them, rising.
# Arguments: r, dict name -> list; by, the name to order by.
# Result: r reordered.
proc zibel::hbt::Ascending {r by} {
    set order [lsort -real -indices [dict get $r $by]]
    dict map {k v} $r {
	lmap i $order {lindex $v $i}
    }
}

# zibel::hbt::Above --
#	A Gummel sweep without its bottom points whose Ic or Ib lies below
#	a floor (a hundred times the runs' abstol: there the currents are
#	the solver's noise, and may be negative).  Only points below the
#	first one that clears the floor go: a dip further up stays and fails
#	the checks of the sweep.
# Arguments: r, dict vbe ic ib (rising vbe); floor, in A.
# Result: r from the first point whose Ic and Ib are both at or above
#	the floor.
proc zibel::hbt::Above {r floor} {
    set k 0
    foreach c [dict get $r ic] b [dict get $r ib] {
	if {$c >= $floor && $b >= $floor} {
	    break
	}
	incr k
    }
    dict map {key v} $r {
	lrange $v $k end
    }
}

# zibel::hbt::Gummel --
#	A Gummel sweep as the fits use it: rising in Vbe, its bottom points
#	under the solver's floor dropped (Above), checked for currents that
#	are not positive and for jumps; the selft 0 sweep must also reach
#	the rated current.
# Arguments: corner, a corner dict (corner.tcl); nx; res (the first
#	batch's results); selft.
# Result: dict vbe ic ib.
# Errors: ZIBEL RUN naming the deck.
proc zibel::hbt::Gummel {corner nx res selft} {
    variable sweep
    set job hbt_gummel_[dict get $corner name]_nx${nx}_selft$selft
    set r [Above [Ascending [dict get $res $job] vbe] \
	[expr {100.0 * [dict get $sweep gummel abstol]}]]
    Smooth $job "ln Ic" [dict get $r vbe] [Logs $job Ic [dict get $r ic]]
    Smooth $job "ln Ib" [dict get $r vbe] [Logs $job Ib [dict get $r ib]]
    set irated [Rated $corner $nx]
    set top [tcl::mathfunc::max {*}[dict get $r ic]]
    if {!$selft && $top < $irated} {
	return -code error -errorcode [list ZIBEL RUN $job] \
	    "deck $job.sp: the sweep ends at Ic = [format %.3g $top] A, below\
	    the rated current [format %.3g $irated] A: it does not reach the knee"
    }
    return $r
}
