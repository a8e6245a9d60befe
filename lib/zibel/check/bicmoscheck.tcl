# bicmoscheck.tcl --
#
#	The sign-off of the BiCMOS figures (Zibel specification, sections
#	3.2 and 4.1): the file OUT/CORNER/bicmos/figures.dict that the
#	characterisation writes is read here by a reader of its own and
#	judged against the sign-off's own ngspice decks
#	(templates/check/bicmos_*.sp.tmpl, run by zibel::sim).  The corner
#	row, the thresholds, the timed paths' input transition, the limits
#	and the kit's files come from zibel::ref; the netlists are read here
#	from the files where they lie (the repository's cells/CELL.spice for
#	the project's buffers, the kit's schematic netlist for its drivers).
#	No proc, deck, threshold reader, corner loader or result of the
#	characterisation is used, so that a fault there cannot cancel out.
#
#	The input of every deck is a PWL ramp whose time between the kit
#	header's slew thresholds is section 4.6's input transition; the time
#	step is at most a tenth of that ramp and 10 ps, with trtol, reltol
#	and chgtol tighter than ngspice's defaults (templates/check/
#	points.sp.tmpl says why).  Decks:
#	    bicmos_arc     a cell at one load: the input rises, then falls;
#	                   delays and output transitions of both output
#	                   edges, the levels before and after them
#	    bicmos_pullup  a buffer at its reference load, input falling: V_D
#	                   and the integral of Q1's emitter current
#	    bicmos_op      a buffer's operating point, input high or low
#
#	The rows, each judged against a tolerance that catches a figure off
#	by a factor of 2, a swapped edge and a min taken for a max:
#	    bicmos-vd          per buffer: V_D at the reported reference load
#	                       (vd BUF load_pF) against the sign-off's: Q1's
#	                       v(b1) - v(Y) when its collector current
#	                       @q.x1.xq1.qnpn13g2[ic] first rises through a
#	                       tenth of its peak in the pull-up; allowance
#	                       20 mV
#	    bicmos-f0          per buffer: f0 = 1 - V_BE1(0)/V_D, V_BE1(0)
#	                       from the sign-off's operating point with the
#	                       input high, V_D its own; allowance 0.01
#	    bicmos-static      per buffer and input state: the output level
#	                       against the sign-off's operating point,
#	                       allowance 5 % of the supply (item output); and
#	                       Q1's and Q2's idle collector currents, which
#	                       the report says are not above 1 nA where it
#	                       gives them so (|ic_A| <= 1 nA): the sign-off's
#	                       must then be so too (value |ic| / 1 nA), and
#	                       where the report gives one above 1 nA the
#	                       sign-off's must be above too (value 1 nA / |ic|)
#	                       (item idle Ic, the worse of Q1 and Q2)
#	    bicmos-delay       per cell and output edge: the reported delay at
#	    bicmos-transition  the first, the middle (index n/2) and the last
#	                       load of loads_pF against the sign-off's run at
#	                       that load; allowance max(unseen_worst_rel x
#	                       the sign-off's value, unseen_worst_abs); value
#	                       the worst of the three
#	    bicmos-crossing    per buffer, rival (sg13g2_buf_16, sg13g2_inv_4)
#	                       and output edge: each crossing of the report's
#	                       "versus" key on the load axis, confirmed by the
#	                       sign of (buffer delay - rival delay) in the
#	                       sign-off's runs at 1/(1 + crossover_rel) and
#	                       1 + crossover_rel times its load (Zibel
#	                       specification, section 4.1): a sign change
#	                       between them puts the true crossing within
#	                       crossover_rel of the reported one
#	                       (a "gain" goes from + to -, a "loss" from - to
#	                       +); where the report has no crossing and says
#	                       the buffer is never (faster empty) or always
#	                       (faster the whole sweep) the faster, the signs
#	                       at the sweep's first and last load.  Value 0
#	                       when confirmed, 2 when not (the detail says
#	                       why)
#	    bicmos-charge      per buffer: the share of the load's charge that
#	                       Q1 carries in the pull-up at the reference load
#	                       (reference_pF BUF; charge BUF ref up share_q1)
#	                       against the sign-off's -integral of Q1's
#	                       emitter current @q.x1.xq1.qnpn13g2[ie] (into
#	                       the emitter, as ngspice gives it) from the start
#	                       of the input ramp to the output's threshold
#	                       crossing, over C_L times the output's change in
#	                       that time; allowance 0.05
#	Only the crossings on the load axis are judged: those on the axis of
#	electrical effort (versus BUF RIVAL h) need the input pin
#	capacitance, which this sign-off does not measure.
#
#	Measured on the real figures at typ (the characterisation's step a
#	fortieth of the ramp, ngspice's default tolerances, its own order of
#	edges and its own integration of samples) before the tolerances
#	were set, as worst value of each row: bicmos-vd 0.15 (3.1 mV),
#	bicmos-f0 3e-8, bicmos-static 0 (output) and 9e-7 (idle Ic),
#	bicmos-delay 0.014, bicmos-transition 0.068, bicmos-charge 0.0013;
#	each reported crossing lay within 3 % of the sign-off's own (found
#	by runs at 0.85 to 1.15 times its load), so the bracket of
#	crossover_rel (10 %: runs at 0.909 and 1.1 times the load) fails a
#	crossing reported more than 10 % from the true one and confirms the
#	real ones.
#	A factor of 2 on any figure, rise and fall exchanged (each cell
#	differs by more than the allowance at 1 pF, as do the pull-up's and
#	the pull-down's share of Q1), the input states exchanged, and a
#	sweep given from its greatest load to its least are each caught
#	(tests/bicmoscheck.test).  A figures file that
#	is missing, is not a dict or lacks a key the rows need (or holds text
#	where a number is due) is an error ZIBEL CHECK BICMOS naming the file;
#	a deck that fails is an error naming the deck (zibel::sim), and so is
#	a run whose output did not settle at a rail.
#
#	Data representation: times in ns, loads in pF, voltages in V,
#	currents in A inside the rows and measurements (the decks work in s
#	and F).  A cell's netlist information is a dict name file ports in
#	out inst (the deck's instance line), and for a buffer q1 q2 (instance
#	names), q1vec q2vec (ngspice's names of the devices, "@..."), b1 (the
#	deck node of Q1's base).  A load is keyed by its value formatted
#	"%.6g".  A measurement is a dict
#	    vdd th ramp_ns   the corner's supply, thresholds, input ramp
#	    arc     cell -> load -> dict rise_ns fall_ns srise_ns sfall_ns deck
#	    pullup  buffer -> load -> dict vd_V pk_A t10_ns t50_ns v0_V qe_C
#	            share_q1 deck
#	    op      buffer -> hi|lo -> dict vout_V vbe1_V ic1_A ic2_A deck
#	A row is a dict check cell view arc item value limit pass detail as
#	the other checks make them: view "-", value the worst error over its
#	allowance, limit 1, pass when value <= 1.

package require zibel::ref
package require zibel::sim

namespace eval zibel::bicmoscheck {
    namespace export run figures cells measure judge tolerance loads
    namespace ensemble create

    variable root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
    # The cells judged: the project's buffers, the kit's drivers, and the
    # rivals whose crossings with each buffer the report gives.
    variable buffers {zibel_bicmos_x1 zibel_bicmos_x4}
    variable drivers {sg13g2_inv_4 sg13g2_buf_8 sg13g2_buf_16}
    variable rivals {sg13g2_buf_16 sg13g2_inv_4}
    # Allowances: V_D (V), f0, the static output (share of the supply),
    # Q1's charge share; the idle collector current (A).
    variable tolerance {vd 0.020 f0 0.01 static 0.05 charge 0.05}
    variable idle 1e-9
    # The time each edge is given to settle: base (ns) plus perPf (ns)
    # per pF of load; a run's output must then be at a rail within
    # railShare of the supply.
    variable settle {base 1.0 perPf 10.0}
    variable railShare 0.02
    # The largest time step: a tenth of the ramp and this (ns), the
    # smaller.
    variable stepMax 0.010
    # The time (ns) at which the first input ramp starts.
    variable ramp0 0.1
    # A log line that tells of a failed or doubtful analysis fails the
    # deck (zibel::sim run, job key reject).  Exempt: the operating
    # point with the input high, where the npn13G2 carries no power, has
    # its self-heating network print that its temperature limit received
    # NaN and meets a singular matrix on the way to the solution that
    # dynamic gmin stepping then completes (a failure of that stepping,
    # or of the source stepping after it, or a fall-back to a transient
    # operating point, is rejected).
    variable reject {{(?i)timestep too small|transient op|singular|fail|abort|no convergence|iteration limit|\mnan\M|error}
	{(?i)^\s*(the temperature limiting function received nan\.|warning: singular matrix:\s+check node \S+)\s*$}}
}

# zibel::bicmoscheck::tolerance --
#	One allowance of the rows that are not section 4.1's.
# Arguments: name, vd (V), f0, static (share of the supply), charge.
# Result: the allowance.
proc zibel::bicmoscheck::tolerance {name} {
    variable tolerance
    if {![dict exists $tolerance $name]} {
	return -code error -errorcode [list ZIBEL CHECK BICMOS $name] \
	    "the BiCMOS sign-off has no tolerance \"$name\""
    }
    dict get $tolerance $name
}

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

# zibel::bicmoscheck::Subckt --
#	One .subckt of a netlist file, read here: continuation lines joined,
#	comments dropped.
# Arguments: file; name, the cell.
# Result: dict ports (list) lines (list of word lists, one per element).
# Errors: ZIBEL CHECK NETLIST naming the file when it cannot be read or
#	has no such .subckt (or no .ends after it).
proc zibel::bicmoscheck::Subckt {file name} {
    if {[catch {open $file r} f]} {
	return -code error -errorcode [list ZIBEL CHECK NETLIST $file] \
	    "netlist file $file cannot be read"
    }
    set text [read $f]
    close $f
    set joined {}
    foreach line [split $text \n] {
	set line [string trimright $line]
	if {[string match +* $line] && [llength $joined]} {
	    lset joined end "[lindex $joined end] [string range $line 1 end]"
	} elseif {![string match {\**} [string trimleft $line]] && [string trim $line] ne {}} {
	    lappend joined $line
	}
    }
    set inside 0
    set ports {}
    set lines {}
    foreach line $joined {
	set words [regexp -all -inline {\S+} $line]
	set w0 [string tolower [lindex $words 0]]
	if {!$inside} {
	    if {$w0 eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
		set inside 1
		set ports [lmap p [lrange $words 2 end] {
		    if {[string first = $p] >= 0} break
		    set p
		}]
	    }
	    continue
	}
	if {$w0 eq ".ends"} {
	    return [dict create ports $ports lines $lines]
	}
	lappend lines $words
    }
    return -code error -errorcode [list ZIBEL CHECK NETLIST $file $name] \
	"netlist file $file has no .subckt $name ... .ends"
}

# zibel::bicmoscheck::Inner --
#	The name of the bipolar device inside the kit's npn13G2 subckt (its
#	"Q" line), read from the kit's model file.
# Result: the name, lower case.
# Errors: ZIBEL CHECK KIT naming the model file when it has none.
proc zibel::bicmoscheck::Inner {} {
    set p [file join [zibel::ref kitfile models] sg13g2_hbt_mod.lib]
    set sub [Subckt $p npn13G2]
    foreach words [dict get $sub lines] {
	if {[string match -nocase q* [lindex $words 0]]} {
	    return [string tolower [lindex $words 0]]
	}
    }
    return -code error -errorcode [list ZIBEL CHECK KIT $p] \
	"kit model file $p: its .subckt npn13G2 holds no bipolar device"
}

# zibel::bicmoscheck::Cell --
#	The netlist information of one cell (see the header): its input is
#	the port A, its output the one other port besides VDD and VSS; for a
#	buffer, Q1 is the npn13G2 from VDD (collector) to the output
#	(emitter) and Q2 the one from the output to VSS.
# Arguments: cell; file, its netlist file; buffer, 1 for a buffer.
# Result: the information dict.
# Errors: ZIBEL CHECK NETLIST naming the file when the ports or the
#	devices are not those.
proc zibel::bicmoscheck::Cell {cell file buffer} {
    set sub [Subckt $file $cell]
    set ports [dict get $sub ports]
    set up [lmap p $ports {string toupper $p}]
    set rest {}
    foreach p $up {
	if {$p ni {A VDD VSS}} {
	    lappend rest $p
	}
    }
    if {"A" ni $up || "VDD" ni $up || "VSS" ni $up || [llength $rest] != 1} {
	return -code error -errorcode [list ZIBEL CHECK NETLIST $file $cell] \
	    "$cell in $file has ports $ports: A, one output, VDD and VSS are due"
    }
    set out [lindex $rest 0]
    set nodes [lmap p $up {
	switch -- $p {
	    A {string cat in}
	    VDD {string cat vdd}
	    VSS {string cat vss}
	    default {string cat out}
	}
    }]
    set info [dict create name $cell file $file ports $ports in A out $out \
	inst "x1 [join $nodes { }] $cell"]
    if {!$buffer} {
	return $info
    }
    set inner [Inner]
    foreach words [dict get $sub lines] {
	if {![string match -nocase x* [lindex $words 0]]
	    || ![string equal -nocase [lindex $words 5] npn13G2]} {
	    continue
	}
	lassign [lmap w [lrange $words 0 3] {string toupper $w}] name c b e
	set vec "@q.x1.[string tolower [lindex $words 0]].$inner"
	if {$c eq "VDD" && $e eq $out} {
	    dict set info q1 [lindex $words 0]
	    dict set info q1vec $vec
	    set base [lindex $words 2]
	    dict set info b1 [expr {[string toupper $base] in $up
		? [lindex $nodes [lsearch -exact $up [string toupper $base]]]
		: "x1.[string tolower $base]"}]
	} elseif {$c eq $out && $e eq "VSS"} {
	    dict set info q2 [lindex $words 0]
	    dict set info q2vec $vec
	}
    }
    if {![dict exists $info q1] || ![dict exists $info q2]} {
	return -code error -errorcode [list ZIBEL CHECK NETLIST $file $cell] \
	    "$cell in $file lacks Q1 (npn13G2 from VDD to $out) or Q2 (npn13G2\
	    from $out to VSS)"
    }
    return $info
}

# zibel::bicmoscheck::cells --
#	The netlist information of the buffers (the repository's
#	cells/CELL.spice) and of the kit's drivers (the kit's schematic
#	netlist).
# Result: dict cell -> information (see the header).
proc zibel::bicmoscheck::cells {} {
    variable root
    variable buffers
    variable drivers
    set out {}
    foreach cell $buffers {
	dict set out $cell [Cell $cell [file join $root cells $cell.spice] 1]
    }
    set kit [zibel::ref kitfile stdspice]
    foreach cell $drivers {
	dict set out $cell [Cell $cell $kit 0]
    }
    return $out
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

# zibel::bicmoscheck::Ns --
#	A time in ns written for a deck, in s.
proc zibel::bicmoscheck::Ns {t} {
    format %.6ge-9 $t
}

# zibel::bicmoscheck::Times --
#	The times of a deck at one load: the input ramp from T1 to T2, the
#	second ramp from T3 to T4 after the output was given time to settle,
#	the end TSTOP (after the second edge's settling, or after the first
#	for a deck of one edge), TEND a hundredth of the settling time
#	before it, and the largest step TMAX.
# Arguments: ramp, the input ramp (ns); cl, the load (pF); edges, 1 or
#	2.
# Result: dict T1 T2 T3 T4 TSTOP TEND TMAX, formatted for a deck.
proc zibel::bicmoscheck::Times {ramp cl edges} {
    variable settle
    variable stepMax
    variable ramp0
    set s [expr {[dict get $settle base] + [dict get $settle perPf] * $cl}]
    set t1 $ramp0
    set t2 [expr {$t1 + $ramp}]
    set t3 [expr {$t2 + $s}]
    set t4 [expr {$t3 + $ramp}]
    set stop [expr {$edges == 1 ? $t3 : $t4 + $s}]
    set out {}
    foreach k {T1 T2 T3 T4 TSTOP} v [list $t1 $t2 $t3 $t4 $stop] {
	dict set out $k [Ns $v]
    }
    dict set out TEND [Ns [expr {$stop - $s / 100.0}]]
    dict set out TMAX [Ns [expr {min($ramp / 10.0, $stepMax)}]]
    return $out
}

# zibel::bicmoscheck::Name --
#	A deck's name from its kind, cell and load.
proc zibel::bicmoscheck::Name {kind cell load} {
    return bicmos_${kind}_${cell}_[string map {. p - m} [Key $load]]
}

# zibel::bicmoscheck::Inside --
#	Whether a load lies within the figures' sweep (a crossing found on
#	the sweep must).
proc zibel::bicmoscheck::Inside {fig cl} {
    set all [dict get $fig loads_pF]
    expr {$cl >= [lindex $all 0] * (1 - 1e-9) && $cl <= [lindex $all end] * (1 + 1e-9)}
}

# zibel::bicmoscheck::Jobs --
#	The sign-off's decks for a figures dict: every cell at the judged
#	loads of the sweep, buffer and rival at 0.8 and 1.25 times each
#	reported crossing, each buffer's pull-up at its reference loads
#	(of V_D and of the charge) and its two operating points.
# Arguments: c, the corner; info (cells); fig (figures).
# Result: dict name -> job (name deck expect reject, and kind cell load
#	or state).
proc zibel::bicmoscheck::Jobs {c info fig} {
    variable buffers
    variable drivers
    variable rivals
    variable reject
    set bracket [Bracket]
    set vdd [dict get $c vdd]
    set th [zibel::ref thresholds $c]
    set tr [dict get [zibel::ref sdc] input_transition]
    set ramp [expr {$tr / ([dict get $th hi] - [dict get $th lo])}]
    set models [zibel::ref models $c]
    set levels [dict create VDD $vdd VIN [expr {$vdd * [dict get $th in]}] \
	VOUT [expr {$vdd * [dict get $th out]}] VLO [expr {$vdd * [dict get $th lo]}] \
	VHI [expr {$vdd * [dict get $th hi]}]]
    # The loads of each cell's arc decks.
    set want {}
    foreach cell [concat $buffers $drivers] {
	foreach cl [loads [dict get $fig loads_pF]] {
	    dict set want $cell [Key $cl] 1
	}
    }
    foreach b $buffers {
	foreach r $rivals {
	    foreach edge {rise fall} {
		foreach x [dict get $fig versus $b $r load $edge crossings] {
		    if {![Inside $fig [dict get $x at]]} {
			continue
		    }
		    foreach f $bracket {
			set cl [Key [expr {$f * [dict get $x at]}]]
			dict set want $b $cl 1
			dict set want $r $cl 1
		    }
		}
	    }
	}
    }
    set jobs {}
    dict for {cell ls} $want {
	set i [dict get $info $cell]
	foreach cl [dict keys $ls] {
	    set name [Name arc $cell $cl]
	    set v [dict merge $levels [Times $ramp $cl 2] [dict create \
		TITLE "$cell at [dict get $c name], load $cl pF, input transition $tr ns" \
		MODELS $models NETLIST [dict get $i file] INST [dict get $i inst] \
		CLOAD [format %.6ge-12 $cl]]]
	    dict set jobs $name [dict create name $name kind arc cell $cell load $cl \
		expect {d1 d2 s1 s2 l0 l1 l2} reject $reject \
		deck [zibel::sim render bicmos_arc $v]]
	}
    }
    foreach b $buffers {
	set i [dict get $info $b]
	foreach cl [lsort -unique [list [Key [dict get $fig vd $b load_pF]] \
	    [Key [dict get $fig reference_pF $b]]]] {
	    set name [Name pullup $b $cl]
	    set v [dict merge [Times $ramp $cl 1] [dict create \
		TITLE "$b at [dict get $c name], load $cl pF, input transition $tr ns" \
		MODELS $models NETLIST [dict get $i file] INST [dict get $i inst] \
		CLOAD [format %.6ge-12 $cl] VDD $vdd VOUT [dict get $levels VOUT] \
		Q1 [dict get $i q1vec] B1 [dict get $i b1]]]
	    foreach k {T3 T4} {
		dict unset v $k
	    }
	    dict set jobs $name [dict create name $name kind pullup cell $b load $cl \
		expect {pk t10 vd t50 v0 qe l2} reject $reject \
		deck [zibel::sim render bicmos_pullup $v]]
	}
	foreach state {hi lo} {
	    set name bicmos_op_${b}_$state
	    dict set jobs $name [dict create name $name kind op cell $b state $state \
		expect {vout vbe1 ic1 ic2} reject $reject \
		deck [zibel::sim render bicmos_op [dict create \
		TITLE "$b at [dict get $c name], input [expr {$state eq "hi" ? "high" : "low"}]" \
		MODELS $models NETLIST [dict get $i file] INST [dict get $i inst] \
		VDD $vdd VIN [expr {$state eq "hi" ? $vdd : 0}] \
		Q1 [dict get $i q1vec] Q2 [dict get $i q2vec] B1 [dict get $i b1]]]]
	}
    }
    return $jobs
}

# zibel::bicmoscheck::Rail --
#	Which rail a level of a run sits at: 0 or 1.
# Errors: ZIBEL CHECK RUN naming the deck when it is at neither (within
#	railShare of the supply).
proc zibel::bicmoscheck::Rail {deck what x vdd} {
    variable railShare
    if {abs($x) <= $railShare * $vdd} {
	return 0
    }
    if {abs($x - $vdd) <= $railShare * $vdd} {
	return 1
    }
    return -code error -errorcode [list ZIBEL CHECK RUN $deck] \
	"sign-off deck $deck: $what is [format %.4g $x] V, at neither rail (within\
	[expr {100 * $railShare}] % of the $vdd V supply): the output did not settle"
}

# zibel::bicmoscheck::Positive --
#	Fails a figure of a run that is not above 0.
proc zibel::bicmoscheck::Positive {deck what x} {
    if {!($x > 0)} {
	return -code error -errorcode [list ZIBEL CHECK RUN $deck] \
	    "sign-off deck $deck: $what is $x, not above 0"
    }
    return $x
}

# zibel::bicmoscheck::measure --
#	Runs the sign-off's decks for a figures dict.
# Arguments: corner, a corner name; info (cells); fig (figures); dir,
#	the run folder.
# Result: a measurement (see the header).
# Errors: ZIBEL CHECK RUN naming the deck of a run that failed or whose
#	output did not settle at a rail; ZIBEL CHECK (zibel::ref) for the
#	corner, the thresholds or the kit.
proc zibel::bicmoscheck::measure {corner info fig dir} {
    set c [zibel::ref corner $corner]
    set vdd [dict get $c vdd]
    set th [zibel::ref thresholds $c]
    set tr [dict get [zibel::ref sdc] input_transition]
    set jobs [Jobs $c $info $fig]
    set res [zibel::sim run [dict values $jobs] $dir "bicmos [dict get $c name]"]
    set m [dict create vdd $vdd th $th ramp_ns [expr {$tr / ([dict get $th hi] - [dict get $th lo])}]]
    dict for {name j} $jobs {
	set r [dict get $res $name]
	set deck $name.sp
	set cell [dict get $j cell]
	switch -- [dict get $j kind] {
	    arc {
		set s0 [Rail $deck "the output before the input rises (l0)" [dict get $r l0] $vdd]
		set s1 [Rail $deck "the output before the input falls (l1)" [dict get $r l1] $vdd]
		set s2 [Rail $deck "the output at the end (l2)" [dict get $r l2] $vdd]
		if {$s0 == $s1 || $s2 != $s0} {
		    return -code error -errorcode [list ZIBEL CHECK RUN $deck] \
			"sign-off deck $deck: the output went from [dict get $r l0] V to\
			[dict get $r l1] V and [dict get $r l2] V: not one edge per input edge"
		}
		# s0 = 0: the first input edge made the output rise.
		lassign [expr {$s0 == 0 ? {1 2} : {2 1}}] up down
		set e [dict create deck $deck]
		foreach {k key} [list rise_ns d$up fall_ns d$down srise_ns s$up sfall_ns s$down] {
		    dict set e $k [expr {1e9 * [Positive $deck $key [dict get $r $key]]}]
		}
		dict set m arc $cell [dict get $j load] $e
	    }
	    pullup {
		Rail $deck "the output at the end (l2)" [dict get $r l2] $vdd
		set cl [expr {[dict get $j load] * 1e-12}]
		set vout [expr {$vdd * [dict get $th out]}]
		set dv [expr {$vout - [dict get $r v0]}]
		Positive $deck "the output's rise to its threshold" $dv
		Positive $deck "Q1's peak collector current (pk)" [dict get $r pk]
		dict set m pullup $cell [dict get $j load] [dict create deck $deck \
		    vd_V [dict get $r vd] pk_A [dict get $r pk] t10_ns [expr {1e9 * [dict get $r t10]}] \
		    t50_ns [expr {1e9 * [dict get $r t50]}] v0_V [dict get $r v0] qe_C [dict get $r qe] \
		    share_q1 [expr {-[dict get $r qe] / ($cl * $dv)}]]
	    }
	    op {
		dict set m op $cell [dict get $j state] [dict create deck $deck \
		    vout_V [dict get $r vout] vbe1_V [dict get $r vbe1] \
		    ic1_A [dict get $r ic1] ic2_A [dict get $r ic2]]
	    }
	}
    }
    return $m
}

# zibel::bicmoscheck::Row --
#	A result row (see the header).
proc zibel::bicmoscheck::Row {check cell arc item value detail} {
    dict create check $check cell $cell view - arc $arc item $item value $value \
	limit 1 pass [expr {$value <= 1 ? 1 : 0}] detail $detail
}

# zibel::bicmoscheck::Ps --
#	A time in ns written in ps.
proc zibel::bicmoscheck::Ps {ns} {
    format "%.2f ps" [expr {1e3 * $ns}]
}

# zibel::bicmoscheck::Timing --
#	The row of one cell, output edge and kind (delay or transition):
#	the reported figure at the judged loads against the sign-off's.
# Arguments: check; fig; m; info, the cell's netlist information; edge,
#	rise or fall; key, the figures' key (rise_ns, srise_ns, ...).
# Result: a row.
proc zibel::bicmoscheck::Timing {check fig m info edge key} {
    set rel [zibel::ref limit unseen_worst_rel]
    set abs [zibel::ref limit unseen_worst_abs]
    set cell [dict get $info name]
    set all [dict get $fig loads_pF]
    set n [llength $all]
    set scores {}
    set parts {}
    foreach i [list 0 [expr {$n / 2}] [expr {$n - 1}]] {
	set cl [lindex $all $i]
	set rep [lindex [dict get $fig drive $cell $key] $i]
	set own [dict get $m arc $cell [Key $cl] $key]
	set allow [expr {max($rel * abs($own), $abs)}]
	set s [expr {abs($rep - $own) / $allow}]
	lappend scores $s
	lappend parts [format "%s pF: reported %s, sign-off %s (%s), %.3g of the allowance %s" \
	    [Key $cl] [Ps $rep] [Ps $own] [dict get $m arc $cell [Key $cl] deck] $s [Ps $allow]]
    }
    lassign [zibel::sim worst $scores] w at
    Row $check $cell "A->[dict get $info out]" $edge $w \
	"worst at [lindex $parts $at]; all: [join $parts {; }]"
}

# zibel::bicmoscheck::Diff --
#	The sign-off's buffer delay less the rival's at a load, ns.
proc zibel::bicmoscheck::Diff {m b r edge cl} {
    expr {[dict get $m arc $b [Key $cl] ${edge}_ns] - [dict get $m arc $r [Key $cl] ${edge}_ns]}
}

# zibel::bicmoscheck::Ahead --
#	A delay difference in words.
proc zibel::bicmoscheck::Ahead {d} {
    if {$d < 0} {
	return "[Ps [expr {-$d}]] faster"
    }
    if {$d > 0} {
	return "[Ps $d] slower"
    }
    return "as fast"
}

# zibel::bicmoscheck::Bracket --
#	The multiples of a reported crossing's load at which the sign-off
#	runs both cells: 1/(1 + crossover_rel) and 1 + crossover_rel.
# Result: {below above}.
proc zibel::bicmoscheck::Bracket {} {
    set r [zibel::ref limit crossover_rel]
    list [expr {1.0 / (1.0 + $r)}] [expr {1.0 + $r}]
}

# zibel::bicmoscheck::Crossings --
#	The rows of one buffer against one rival on one output edge.
# Arguments: fig, m, b (buffer), r (rival), edge.
# Result: rows: one per reported crossing, or one for the ends of the
#	sweep when the report has none.
proc zibel::bicmoscheck::Crossings {fig m b r edge} {
    set v [dict get $fig versus $b $r load $edge]
    set rows {}
    lassign [Bracket] fa fb
    foreach x [dict get $v crossings] {
	set at [dict get $x at]
	set sense [dict get $x sense]
	if {![Inside $fig $at]} {
	    lappend rows [Row bicmos-crossing $b "vs $r" "$edge $sense at [Key $at] pF" 2 \
		"the report says $b crosses $r on the $edge output at [Key $at] pF, outside\
		its own sweep of [Key [lindex [dict get $fig loads_pF] 0]] to\
		[Key [lindex [dict get $fig loads_pF] end]] pF: not confirmed (not run)"]
	    continue
	}
	set la [Key [expr {$fa * $at}]]
	set lb [Key [expr {$fb * $at}]]
	set da [Diff $m $b $r $edge $la]
	set db [Diff $m $b $r $edge $lb]
	set ok [expr {$sense eq "gain" ? ($da > 0 && $db < 0) : ($da < 0 && $db > 0)}]
	set says [expr {$sense eq "gain" ? "starts to beat it (slower below, faster above)"
	    : "stops beating it (faster below, slower above)"}]
	lappend rows [Row bicmos-crossing $b "vs $r" "$edge $sense at [Key $at] pF" \
	    [expr {$ok ? 0 : 2}] \
	    "the report says $b $says on the $edge output at [Key $at] pF; the sign-off's\
	    runs: at $la pF $b is [Ahead $da], at $lb pF [Ahead $db] than $r:\
	    [expr {$ok ? "confirmed" : "not confirmed"}]"]
    }
    if {[llength [dict get $v crossings]]} {
	return $rows
    }
    set all [dict get $fig loads_pF]
    set lo [lindex $all 0]
    set hi [lindex $all end]
    set fs [dict get $v faster]
    set da [Diff $m $b $r $edge $lo]
    set db [Diff $m $b $r $edge $hi]
    if {![llength $fs]} {
	set claim never
	set ok [expr {$da > 0 && $db > 0}]
    } elseif {[llength $fs] == 1 && abs([lindex $fs 0 0] / $lo - 1) < 1e-6
	      && abs([lindex $fs 0 1] / $hi - 1) < 1e-6} {
	set claim always
	set ok [expr {$da < 0 && $db < 0}]
    } else {
	return [list [Row bicmos-crossing $b "vs $r" "$edge ends" 2 \
	    "the report gives no crossing of $b with $r on the $edge output, yet says it\
	    is faster over \"$fs\", neither never nor the whole sweep [Key $lo] to [Key $hi] pF"]]
    }
    list [Row bicmos-crossing $b "vs $r" "$edge $claim" [expr {$ok ? 0 : 2}] \
	"the report says $b is $claim faster than $r on the $edge output from [Key $lo]\
	to [Key $hi] pF; the sign-off's runs: at [Key $lo] pF $b is [Ahead $da], at\
	[Key $hi] pF [Ahead $db]: [expr {$ok ? "confirmed" : "not confirmed"}]"]
}

# zibel::bicmoscheck::judge --
#	The rows of a figures dict against the sign-off's measurement.
#	Makes no run.
# Arguments: fig (figures); m (measure, for the same fig's loads); info
#	(cells).
# Result: rows, in the order bicmos-vd and bicmos-f0 per buffer,
#	bicmos-static, bicmos-delay, bicmos-transition, bicmos-crossing,
#	bicmos-charge.
proc zibel::bicmoscheck::judge {fig m info} {
    variable buffers
    variable drivers
    variable rivals
    variable idle
    set vdd [dict get $m vdd]
    set rows {}
    foreach b $buffers {
	set out [dict get $info $b out]
	set cl [Key [dict get $fig vd $b load_pF]]
	set p [dict get $m pullup $b $cl]
	set rep [dict get $fig vd $b vd_V]
	set own [dict get $p vd_V]
	set tol [tolerance vd]
	lappend rows [Row bicmos-vd $b "A->$out" V_D [expr {abs($rep - $own) / $tol}] \
	    [format "at %s pF: reported %.4f V, sign-off %.4f V (%s: v(b1) - v(%s) where %s\[ic\]\
	    first reaches %.4g A, a tenth of its peak); allowance %g mV" \
	    $cl $rep $own [dict get $p deck] $out [dict get $info $b q1vec] \
	    [expr {[dict get $p pk_A] / 10}] [expr {1e3 * $tol}]]]
	set vbe0 [dict get $m op $b hi vbe1_V]
	set f0 [expr {1.0 - $vbe0 / $own}]
	set rep [dict get $fig vd $b f0]
	set tol [tolerance f0]
	lappend rows [Row bicmos-f0 $b "A->$out" f0 [expr {abs($rep - $f0) / $tol}] \
	    [format "reported %.6f, sign-off %.6f = 1 - %.4g V / %.4f V (V_BE1(0) from %s);\
	    allowance %g" $rep $f0 $vbe0 $own [dict get $m op $b hi deck] $tol]]
    }
    foreach b $buffers {
	foreach state {hi lo} arc {A=1 A=0} {
	    set o [dict get $m op $b $state]
	    set rep [dict get $fig static $b $state vout_V]
	    set own [dict get $o vout_V]
	    set tol [expr {[tolerance static] * $vdd}]
	    lappend rows [Row bicmos-static $b $arc output [expr {abs($rep - $own) / $tol}] \
		[format "reported %.4g V, sign-off %.4g V (%s); allowance %.3g V (%g %% of %g V)" \
		$rep $own [dict get $o deck] $tol [expr {100 * [tolerance static]}] $vdd]]
	    set scores {}
	    set parts {}
	    foreach q {q1 q2} {
		set inst [dict get $info $b $q]
		set rep [dict get $fig static $b $state bjt $inst ic_A]
		set own [dict get $o i[string map {q c} $q]_A]
		set low [expr {abs($rep) <= $idle}]
		set s [expr {$low ? abs($own) / $idle : $idle / max(abs($own), 1e-300)}]
		lappend scores $s
		lappend parts [format "%s (%s) reported %.3g A (%s 1 nA), sign-off %.3g A" \
		    [string toupper $q] $inst $rep [expr {$low ? "not above" : "above"}] $own]
	    }
	    lassign [zibel::sim worst $scores] w at
	    lappend rows [Row bicmos-static $b $arc "idle Ic" $w \
		"[join $parts {; }] ([dict get $o deck]); worst [string toupper [lindex {q1 q2} $at]]"]
	}
    }
    foreach {check prefix} {bicmos-delay {} bicmos-transition s} {
	foreach cell [concat $buffers $drivers] {
	    foreach edge {rise fall} {
		lappend rows [Timing $check $fig $m [dict get $info $cell] $edge $prefix${edge}_ns]
	    }
	}
    }
    foreach b $buffers {
	foreach r $rivals {
	    foreach edge {rise fall} {
		lappend rows {*}[Crossings $fig $m $b $r $edge]
	    }
	}
    }
    foreach b $buffers {
	set cl [Key [dict get $fig reference_pF $b]]
	set p [dict get $m pullup $b $cl]
	set rep [dict get $fig charge $b ref up share_q1]
	set own [dict get $p share_q1]
	set tol [tolerance charge]
	lappend rows [Row bicmos-charge $b "A->[dict get $info $b out]" "share_q1 pull-up" \
	    [expr {abs($rep - $own) / $tol}] \
	    [format "at %s pF: reported %.4f, sign-off %.4f = -integral of %s\[ie\] from the\
	    input ramp's start to the output's threshold crossing (%.4g C) over C_L times\
	    the output's change %.4f V (%s); allowance %g" $cl $rep $own \
	    [dict get $info $b q1vec] [dict get $p qe_C] \
	    [expr {$vdd * [dict get $m th out] - [dict get $p v0_V]}] [dict get $p deck] $tol]]
    }
    return $rows
}

# zibel::bicmoscheck::run --
#	The sign-off of the BiCMOS figures of a corner.
# Arguments: out, the results folder; corner, a corner name.
# Result: rows (see the header).
# Side effects: ngspice runs under OUT/CORNER/runs/signoff_bicmos.
# Errors: ZIBEL CHECK BICMOS naming OUT/CORNER/bicmos/figures.dict when
#	it is missing, unreadable or lacks a key; ZIBEL CHECK RUN naming the
#	deck of a failed run; ZIBEL CHECK NETLIST, KIT, SPEC, CORNER from
#	the netlists and zibel::ref.
proc zibel::bicmoscheck::run {out corner} {
    set file [file join $out $corner bicmos figures.dict]
    set info [cells]
    set fig [figures $file $info]
    set m [measure $corner $info $fig [file join $out $corner runs signoff_bicmos]]
    judge $fig $m $info
}

package provide zibel::bicmoscheck 0.1
