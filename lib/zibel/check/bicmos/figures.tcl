# figures.tcl --
#
#	The reader of the BiCMOS figures file OUT/CORNER/bicmos/figures.dict
#	(part of package zibel::bicmoscheck; see netlist.tcl): every key the
#	rows need is checked to be there and to hold numbers where numbers
#	are due.  A figures file that is missing, is not a dict or lacks a
#	key the rows need (or holds text where a number is due) is an error
#	ZIBEL CHECK BICMOS naming the file.  A load is keyed by its value
#	formatted "%.6g" (Key).

package require zibel::sim

namespace eval zibel::bicmoscheck {}

# zibel::bicmoscheck::Key --
#	A load as the measurements key it.
proc zibel::bicmoscheck::Key {pf} {
    format %.6g $pf
}

# zibel::bicmoscheck::loads --
#	The loads of the sweep at which delays and transitions are judged:
#	the first, the middle (index n/2) and the last.
# Arguments: loads, the sweep (pF).
# Result: list of three loads.
proc zibel::bicmoscheck::loads {loads} {
    set n [llength $loads]
    list [lindex $loads 0] [lindex $loads [expr {$n / 2}]] [lindex $loads end]
}

# zibel::bicmoscheck::Inside --
#	Whether a load lies within the figures' sweep (a crossing found on
#	the sweep must).
proc zibel::bicmoscheck::Inside {fig cl} {
    set all [dict get $fig loads_pF]
    expr {$cl >= [lindex $all 0] * (1 - 1e-9) && $cl <= [lindex $all end] * (1 + 1e-9)}
}

# zibel::bicmoscheck::Bad --
#	Raises the error of a figures file that lacks what the rows need.
proc zibel::bicmoscheck::Bad {file path msg} {
    return -code error -errorcode [list ZIBEL CHECK BICMOS $file $path] \
	"BiCMOS figures $file: [expr {[llength $path] ? "key \"[join $path { }]\" " : {}}]$msg"
}

# zibel::bicmoscheck::Get --
#	A value of the figures by its path of keys.
# Errors: as Bad when it is missing.
proc zibel::bicmoscheck::Get {file fig path} {
    if {[catch {dict exists $fig {*}$path} ok] || !$ok} {
	return -code error -errorcode [list ZIBEL CHECK BICMOS $file $path] \
	    "BiCMOS figures $file lack the key \"[join $path { }]\" (run \"zibel bicmos\" again)"
    }
    dict get $fig {*}$path
}

# zibel::bicmoscheck::Number --
#	A number of the figures by its path; positive when asked.
proc zibel::bicmoscheck::Number {file fig path {positive 0}} {
    set v [Get $file $fig $path]
    if {![zibel::sim number $v] || ($positive && !($v > 0))} {
	Bad $file $path "is \"$v\", not a[expr {$positive ? " positive" : ""}] number"
    }
    expr {double($v)}
}

# zibel::bicmoscheck::Numbers --
#	A list of numbers of the figures by its path, of n items (any
#	length when n < 0).
proc zibel::bicmoscheck::Numbers {file fig path n} {
    set v [Get $file $fig $path]
    if {[catch {llength $v} len] || ($n >= 0 && $len != $n)} {
	Bad $file $path "is not a list of $n numbers"
    }
    foreach x $v {
	if {![zibel::sim number $x]} {
	    Bad $file $path "holds \"$x\", not a number"
	}
    }
    lmap x $v {expr {double($x)}}
}

# zibel::bicmoscheck::figures --
#	Reads and checks the figures file: every key the rows need is
#	there and holds numbers where numbers are due.
# Arguments: file; info, the cells' netlist information (cells).
# Result: the figures dict as the file holds it.
# Errors: ZIBEL CHECK BICMOS naming the file (and the key) when it
#	cannot be read, is not a dict, or a key is missing or garbled.
proc zibel::bicmoscheck::figures {file info} {
    variable buffers
    variable drivers
    variable rivals
    if {[catch {open $file r} f]} {
	return -code error -errorcode [list ZIBEL CHECK BICMOS $file] \
	    "BiCMOS figures $file cannot be read: run \"zibel bicmos\" first"
    }
    set fig [read $f]
    close $f
    if {[catch {dict size $fig}]} {
	Bad $file {} "is not a Tcl dict"
    }
    set loads [Numbers $file $fig loads_pF -1]
    if {[llength $loads] < 3} {
	Bad $file loads_pF "holds [llength $loads] loads, 3 or more are due"
    }
    set prev 0
    foreach x $loads {
	if {!($x > $prev)} {
	    Bad $file loads_pF "does not rise from a positive load ($x after $prev)"
	}
	set prev $x
    }
    set n [llength $loads]
    foreach cell [concat $buffers $drivers] {
	foreach k {rise_ns fall_ns srise_ns sfall_ns} {
	    Numbers $file $fig [list drive $cell $k] $n
	}
    }
    foreach b $buffers {
	Number $file $fig [list reference_pF $b] 1
	Number $file $fig [list vd $b load_pF] 1
	Number $file $fig [list vd $b vd_V]
	Number $file $fig [list vd $b f0]
	Number $file $fig [list charge $b ref up share_q1]
	foreach state {hi lo} {
	    Number $file $fig [list static $b $state vout_V]
	    foreach q {q1 q2} {
		Number $file $fig [list static $b $state bjt [dict get $info $b $q] ic_A]
	    }
	}
	foreach r $rivals {
	    foreach edge {rise fall} {
		set path [list versus $b $r load $edge]
		set cs [Get $file $fig [concat $path crossings]]
		if {[catch {llength $cs}]} {
		    Bad $file [concat $path crossings] "is not a list"
		}
		set k 0
		foreach c $cs {
		    if {[catch {dict get $c sense} s] || $s ni {gain loss}} {
			Bad $file [concat $path crossings] "crossing $k has no sense gain or loss"
		    }
		    if {[catch {dict get $c at} at] || ![zibel::sim number $at] || !($at > 0)} {
			Bad $file [concat $path crossings] "crossing $k has no positive load \"at\""
		    }
		    incr k
		}
		set fs [Get $file $fig [concat $path faster]]
		if {[catch {llength $fs}]} {
		    Bad $file [concat $path faster] "is not a list"
		}
		foreach i $fs {
		    if {[catch {llength $i} len] || $len != 2
			|| ![zibel::sim number [lindex $i 0]] || ![zibel::sim number [lindex $i 1]]} {
			Bad $file [concat $path faster] "holds \"$i\", not an interval of two loads"
		    }
		}
	    }
	}
    }
    return $fig
}
