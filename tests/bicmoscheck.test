# bicmoscheck.test --
#
#	Tests of the sign-off of the BiCMOS figures
#	(lib/zibel/check/bicmos/), with the limits of the Zibel
#	specification, section 4.1, read from docs/SPECIFICATION.md:
#	    reader   the figures file: missing, not a dict
#	             (tests/cases/bicmoscheck/not_a_dict.dict), each key the
#	             rows need removed, numbers replaced by text, loads that
#	             do not rise, lists of the wrong length: each an error
#	             ZIBEL CHECK BICMOS naming the file; the netlist reader
#	             (Q1, Q2, the base node, the instance line) and a buffer
#	             without Q2 (tests/cases/bicmoscheck/no_q2.spice)
#	    decks    the sign-off's own decks: one thread, the corner's
#	             model lines from zibel::ref, a PWL ramp whose time
#	             between the kit header's slew thresholds is section
#	             4.6's input transition, a step of at most a tenth of the
#	             ramp and 10 ps, tolerances tightened, the save line of
#	             Q1's internal currents
#	    real     the real figures, made once in this file by the
#	             bicmos job at typ ("bin/zibel bicmos") in a process of
#	             its own into a folder under /tmp, pass every row
#	    planted  a figure of each row kind planted at 1.02 and 0.98 of
#	             its allowance on each side of the sign-off's own value
#	             fails that row alone, or passes; a factor of 2, a swapped
#	             edge, a reversed sweep; the worst of several loads and
#	             of Q1 and Q2 chosen in both orders
#	    crossing a crossing moved just outside and just inside the
#	             bracket the sign-off runs on either side, its sense
#	             flipped, "never" and "always" swapped, a crossing
#	             outside the sweep, a crossing where there is none
#	    runs     decks that fail (a kit whose HBT corner file lacks the
#	             corner's section) are an error naming a deck
#	The sign-off's own decks run once: zibel::sim keeps their results for
#	the process, so a planted file reruns only decks it changes (the
#	crossings').  Every file is written under a fresh folder in /tmp.

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel::bicmoscheck

namespace eval bct {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable cases [file join $here cases bicmoscheck]
    variable tmp [file join /tmp zibel-bicmoscheck-test-[pid]-[clock microseconds]]
    file delete -force $tmp
    file mkdir $tmp
    variable count 0
    variable spec0 $zibel::ref::specFile
    variable pdk0 $::env(PDK_ROOT)
}

# bct::Out --
#	A fresh results folder with a figures file of the given text (none
#	when text is "none").
# Result: the folder.
proc bct::Out {text} {
    variable tmp
    variable count
    set out [file join $tmp out[incr count]]
    file mkdir [file join $out typ bicmos]
    if {$text ne "none"} {
	set f [open [file join $out typ bicmos figures.dict] w]
	puts -nonewline $f $text
	close $f
    }
    return $out
}

# bct::Figfile --
# Result: the figures file of a results folder.
proc bct::Figfile {out} {
    file join $out typ bicmos figures.dict
}

# bct::Judge --
#	The sign-off's rows of a figures dict written to a fresh folder.
proc bct::Judge {fig} {
    zibel::bicmoscheck run [Out $fig] typ
}

# bct::Failing --
#	The failing rows of a list, as {check cell arc item}.
proc bct::Failing {rows} {
    set out {}
    foreach r $rows {
	if {![dict get $r pass]} {
	    lappend out [list [dict get $r check] [dict get $r cell] [dict get $r arc] [dict get $r item]]
	}
    }
    return $out
}

# bct::Find --
#	The one row of a list with the given check, cell, arc and item.
proc bct::Find {rows check cell arc item} {
    set hits {}
    foreach r $rows {
	if {[list [dict get $r check] [dict get $r cell] [dict get $r arc] [dict get $r item]]
	    eq [list $check $cell $arc $item]} {
	    lappend hits $r
	}
    }
    if {[llength $hits] != 1} {
	error "[llength $hits] rows $check $cell $arc $item"
    }
    lindex $hits 0
}

# bct::Sides --
#	Runs the sign-off on four plantings of one figure at the sign-off's
#	own value plus and minus 1.02 and 0.98 times the allowance.
# Arguments: fig; path, the figure's keys; index, the list index ("" for
#	a number); own, the sign-off's value; allow, the allowance.
# Result: list of four lists of failing rows, in the order +1.02 +0.98
#	-1.02 -0.98.
proc bct::Sides {fig path index own allow} {
    set res {}
    foreach k {1.02 0.98 -1.02 -0.98} {
	set v [expr {$own + $k * $allow}]
	set f $fig
	if {$index eq {}} {
	    dict set f {*}$path $v
	} else {
	    set l [dict get $f {*}$path]
	    lset l $index $v
	    dict set f {*}$path $l
	}
	lappend res [Failing [Judge $f]]
    }
    return $res
}

# bct::Allow --
#	The allowance of a delay or transition of the sign-off's own value
#	(ns), max(unseen_worst_rel x value, unseen_worst_abs).
proc bct::Allow {own} {
    expr {max([zibel::ref limit unseen_worst_rel] * $own, [zibel::ref limit unseen_worst_abs])}
}

# The real figures: the bicmos job at typ ("bin/zibel bicmos"), once, in
# a process of its own (the characterisation is not loaded into this
# process).
namespace eval bct {
    variable real [file join $tmp real]
    variable realLog [file join $tmp real.log]
    variable realStatus [catch {
	exec env PDK=ihp-sg13g2 [info nameofexecutable] [file join $root bin zibel] bicmos \
	    -out $real >& $realLog
    } realError]
    variable text {}
    catch {set text [zibeltest::slurp [Figfile $real]]}
    variable info [zibel::bicmoscheck cells]
    variable fig {}
    variable m {}
    variable rows {}
    variable runError {}
    if {!$realStatus && ![catch {
	set fig [zibel::bicmoscheck figures [Figfile $real] $info]
	set rows [zibel::bicmoscheck run $real typ]
	set m [zibel::bicmoscheck measure typ $info $fig [file join $tmp meas]]
    } runError]} {
	set runError {}
    }
    variable loads [expr {$fig eq {} ? {} : [dict get $fig loads_pF]}]
}

# --- reader ---------------------------------------------------------------

test bicmoscheck-1.1 {the real figures were made and read} -body {
    list $bct::realStatus $bct::runError [expr {[llength $bct::loads] >= 3}] \
	[expr {[llength $bct::rows] > 30}]
} -result {0 {} 1 1}

test bicmoscheck-1.2 {a missing figures file is an error naming the file} -body {
    set out [bct::Out none]
    set f [bct::Figfile $out]
    lassign [zibeltest::failure {zibel::bicmoscheck run $out typ}] code msg
    list [lrange $code 0 2] [expr {[lindex $code 3] eq $f}] [expr {[string first $f $msg] >= 0}]
} -result {{ZIBEL CHECK BICMOS} 1 1}

test bicmoscheck-1.3 {a figures file that is not a dict is an error naming the file} -body {
    set out [bct::Out [zibeltest::slurp [file join $bct::cases not_a_dict.dict]]]
    set f [bct::Figfile $out]
    lassign [zibeltest::failure {zibel::bicmoscheck run $out typ}] code msg
    list [lrange $code 0 2] [expr {[lindex $code 3] eq $f}] [expr {[string first $f $msg] >= 0}] $msg
} -match glob -result {{ZIBEL CHECK BICMOS} 1 1 {*is not a Tcl dict}}

test bicmoscheck-1.4 {each key the rows need, removed, is an error naming the file and the key} -body {
    set res {}
    foreach path {
	loads_pF {drive sg13g2_buf_16} {drive zibel_bicmos_x1 sfall_ns} {drive sg13g2_inv_4 rise_ns}
	{vd zibel_bicmos_x4 vd_V} {vd zibel_bicmos_x1 f0} {vd zibel_bicmos_x1 load_pF}
	{reference_pF zibel_bicmos_x4} {static zibel_bicmos_x1 lo vout_V}
	{static zibel_bicmos_x4 hi bjt XQ2} {static zibel_bicmos_x1 lo bjt XQ1 ic_A}
	{versus zibel_bicmos_x1 sg13g2_inv_4 load fall crossings}
	{versus zibel_bicmos_x4 sg13g2_buf_16 load rise faster} {versus zibel_bicmos_x4}
	{charge zibel_bicmos_x1 ref up share_q1} {charge zibel_bicmos_x4}
    } {
	set f $bct::fig
	dict unset f {*}$path
	set out [bct::Out $f]
	set file [bct::Figfile $out]
	lassign [zibeltest::failure {zibel::bicmoscheck run $out typ}] code msg
	if {[lrange $code 0 2] ne {ZIBEL CHECK BICMOS} || [lindex $code 3] ne $file
	    || [string first $file $msg] < 0 || ![string match "*lack the key*" $msg]} {
	    lappend res "$path: $code: $msg"
	}
    }
    set res
} -result {}

test bicmoscheck-1.5 {a number replaced by text, a garbled list or crossing, is an error naming the file and the key} -body {
    set res {}
    foreach {path index value} {
	{vd zibel_bicmos_x1 vd_V} {} high
	{vd zibel_bicmos_x4 f0} {} {}
	{drive sg13g2_buf_8 fall_ns} 3 fast
	{drive zibel_bicmos_x4 srise_ns} 15 NaN
	loads_pF 0 1fF
	{static zibel_bicmos_x4 lo bjt XQ2 ic_A} {} n/a
	{static zibel_bicmos_x1 hi vout_V} {} 0.0V
	{charge zibel_bicmos_x1 ref up share_q1} {} inf
	{reference_pF zibel_bicmos_x1} {} 0
	{vd zibel_bicmos_x1 load_pF} {} -0.3
	{versus zibel_bicmos_x1 sg13g2_buf_16 load rise crossings} {} {{at x sense loss}}
	{versus zibel_bicmos_x1 sg13g2_buf_16 load fall crossings} {} {{at 0.08 sense win}}
	{versus zibel_bicmos_x1 sg13g2_inv_4 load rise crossings} {} {{at 0.16}}
	{versus zibel_bicmos_x4 sg13g2_buf_16 load fall faster} {} {{0.001}}
	{versus zibel_bicmos_x4 sg13g2_buf_16 load rise crossings} {} "\{"
    } {
	set f $bct::fig
	if {$index eq {}} {
	    dict set f {*}$path $value
	} else {
	    set l [dict get $f {*}$path]
	    lset l $index $value
	    dict set f {*}$path $l
	}
	set out [bct::Out $f]
	set file [bct::Figfile $out]
	lassign [zibeltest::failure {zibel::bicmoscheck run $out typ}] code msg
	if {[lrange $code 0 2] ne {ZIBEL CHECK BICMOS} || [lindex $code 3] ne $file
	    || [lindex $code 4] ne $path || [string first $file $msg] < 0} {
	    lappend res "$path = $value: $code: $msg"
	}
    }
    set res
} -result {}

test bicmoscheck-1.6 {loads that do not rise and lists of the wrong length are errors naming the file} -body {
    set res {}
    set l $bct::loads
    set swapped [lreplace $l 0 1 [lindex $l 1] [lindex $l 0]]
    foreach {path value} [list loads_pF $swapped loads_pF [lrange $l 0 1] \
	loads_pF [lreverse $l] {drive sg13g2_inv_4 sfall_ns} [lrange [dict get $bct::fig drive sg13g2_inv_4 sfall_ns] 1 end] \
	{drive zibel_bicmos_x1 rise_ns} [concat [dict get $bct::fig drive zibel_bicmos_x1 rise_ns] 0.5]] {
	set f $bct::fig
	dict set f {*}$path $value
	set out [bct::Out $f]
	set file [bct::Figfile $out]
	lassign [zibeltest::failure {zibel::bicmoscheck run $out typ}] code msg
	lappend res [list [lrange $code 0 2] [expr {[lindex $code 3] eq $file}] \
	    [expr {[string first $file $msg] >= 0}]]
    }
    lsort -unique $res
} -result {{{ZIBEL CHECK BICMOS} 1 1}}

test bicmoscheck-1.7 {the netlists as the sign-off reads them: pins, Q1, Q2, Q1's base, the instance lines} -body {
    set i $bct::info
    list [dict get $i zibel_bicmos_x1 inst] [dict get $i zibel_bicmos_x1 q1] [dict get $i zibel_bicmos_x1 q2] \
	[dict get $i zibel_bicmos_x1 q1vec] [dict get $i zibel_bicmos_x4 q2vec] [dict get $i zibel_bicmos_x1 b1] \
	[file tail [dict get $i zibel_bicmos_x4 file]] [dict get $i sg13g2_buf_16 inst] \
	[dict get $i sg13g2_inv_4 out] [expr {[dict get $i sg13g2_buf_8 file] eq [zibel::ref kitfile stdspice]}]
} -result {{x1 out in vdd vss zibel_bicmos_x1} XQ1 XQ2 @q.x1.xq1.qnpn13g2 @q.x1.xq2.qnpn13g2 x1.b1 zibel_bicmos_x4.spice {x1 out in vdd vss sg13g2_buf_16} Y 1}

test bicmoscheck-1.8 {a buffer netlist without Q2, or without the cell, is an error naming the file} -body {
    set f [file join $bct::cases no_q2.spice]
    lassign [zibeltest::failure {zibel::bicmoscheck::Cell zibel_bicmos_x1 $f 1}] c1 m1
    lassign [zibeltest::failure {zibel::bicmoscheck::Cell zibel_bicmos_x4 $f 1}] c2 m2
    list [lrange $c1 0 3] [string match "*$f*lacks Q1*or Q2*" $m1] [lrange $c2 0 3] [string match "*$f has no .subckt*" $m2]
} -result [list [list ZIBEL CHECK NETLIST [file join $bct::cases no_q2.spice]] 1 \
	       [list ZIBEL CHECK NETLIST [file join $bct::cases no_q2.spice]] 1]

test bicmoscheck-1.9 {the judged loads: the first, the middle (n/2) and the last} -body {
    list [zibel::bicmoscheck loads {1 2 3 4}] [zibel::bicmoscheck loads {1 2 3}] \
	[zibel::bicmoscheck loads {0.001 0.00158489 0.00251189 0.00398107 0.00630957 0.01 0.0158489
	    0.0251189 0.0398107 0.0630957 0.1 0.158489 0.251189 0.398107 0.630957 1}]
} -result {{1 3 4} {1 2 3} {0.001 0.0398107 1}}

# --- decks ----------------------------------------------------------------

test bicmoscheck-2.1 {every deck: one thread, the corner's model lines, tightened tolerances, a step of at most ramp/10 and 10 ps} -body {
    set c [zibel::ref corner typ]
    set th [zibel::ref thresholds $c]
    set tr [dict get [zibel::ref sdc] input_transition]
    set ramp [expr {$tr / ([dict get $th hi] - [dict get $th lo])}]
    set edge [zibel::sim edge [dict get $c vdd] $th $tr]
    set jobs [zibel::bicmoscheck::Jobs $c $tr $edge $bct::info $bct::fig]
    set res {}
    dict for {name j} $jobs {
	set d [dict get $j deck]
	set ok [list [regexp -line {^set num_threads=1$} $d] \
	    [expr {[string first [zibel::ref models $c] $d] >= 0}]]
	if {[dict get $j kind] ne "op"} {
	    regexp -line {^tran 0\.1p (\S+) 0 (\S+)$} $d -> stop tmax
	    lappend ok [regexp -line {^\.options trtol=1 reltol=1e-5 chgtol=1e-16$} $d] \
		[expr {$tmax <= min($ramp / 10, 0.010) * 1e-9 * (1 + 1e-6)}]
	} else {
	    lappend ok [regexp -line {^\.option gmin=1e-18 abstol=1e-18$} $d] 1
	}
	if {[dict get $j kind] eq "pullup"} {
	    lappend ok [regexp -line {^save all @q\.x1\.xq1\.qnpn13g2\[ic\] @q\.x1\.xq1\.qnpn13g2\[ie\]$} $d]
	} else {
	    lappend ok 1
	}
	lappend res $ok
    }
    list [lsort -unique [lmap j [dict values $jobs] {dict get $j kind}]] [lsort -unique $res]
} -result {{arc op pullup} {{1 1 1 1 1}}}

test bicmoscheck-2.2 {the input ramp: its time between the kit header's slew thresholds is the input transition of section 4.6} -body {
    set c [zibel::ref corner typ]
    set th [zibel::ref thresholds $c]
    set tr [dict get [zibel::ref sdc] input_transition]
    set jobs [zibel::bicmoscheck::Jobs $c $tr [zibel::sim edge [dict get $c vdd] $th $tr] \
		  $bct::info $bct::fig]
    set res {}
    foreach name {bicmos_arc_sg13g2_inv_4_0p001 bicmos_pullup_zibel_bicmos_x1_0p3} {
	set d [dict get $jobs $name deck]
	regexp -line {^vin in 0 pwl\((.*)\)$} $d -> pwl
	set p [lmap x $pwl {string map {e-9 {}} $x}]
	# The first ramp: from the second point to the third.
	set t0 [lindex $p 2]
	set t1 [lindex $p 4]
	set between [expr {($t1 - $t0) * ([dict get $th hi] - [dict get $th lo])}]
	lappend res [expr {abs($between - $tr) < 1e-6}] [expr {abs([lindex $p 5] - [lindex $p 3]) == [dict get $c vdd]}]
    }
    set res
} -result {1 1 1 1}

test bicmoscheck-2.3 {the decks' threshold voltages are those of zibel::sim edge, the input's and the output's} -body {
    set c [zibel::ref corner typ]
    set th [zibel::ref thresholds $c]
    set tr [dict get [zibel::ref sdc] input_transition]
    set edge [zibel::sim edge [dict get $c vdd] $th $tr]
    set jobs [zibel::bicmoscheck::Jobs $c $tr $edge $bct::info $bct::fig]
    set arc [dict get $jobs bicmos_arc_sg13g2_inv_4_0p001 deck]
    set up [dict get $jobs bicmos_pullup_zibel_bicmos_x1_0p3 deck]
    list [regexp -line "^meas tran ti1 when v\\(in\\)=[dict get $edge VTHIN] rise=1\$" $arc] \
	[regexp -line "^meas tran to1 when v\\(out\\)=[dict get $edge VTHOUT] cross=1\$" $arc] \
	[regexp -line "^meas tran ta1 when v\\(out\\)=[dict get $edge VLO] cross=1\$" $arc] \
	[regexp -line "^meas tran tb1 when v\\(out\\)=[dict get $edge VHI] cross=1\$" $arc] \
	[regexp -line "^meas tran t50 when v\\(out\\)=[dict get $edge VTHOUT] rise=1\$" $up] \
	[regexp {<<|@[A-Z]} $arc$up]
} -result {1 1 1 1 1 0}

# --- the real figures -------------------------------------------------------

test bicmoscheck-3.1 {the untouched real figures pass every row} -body {
    set checks [lsort -unique [lmap r $bct::rows {dict get $r check}]]
    list [bct::Failing $bct::rows] $checks \
	[lsort -unique [lmap r $bct::rows {list [dict get $r view] [dict get $r limit]}]] \
	[llength [lmap r $bct::rows {if {[dict get $r check] in {bicmos-delay bicmos-transition}} {set r} else continue}]]
} -result {{} {bicmos-charge bicmos-crossing bicmos-delay bicmos-f0 bicmos-static bicmos-transition bicmos-vd} {{- 1}} 20}

test bicmoscheck-3.2 {the sign-off's own figures at typ are physical} -body {
    set m $bct::m
    set x1 [dict get $m pullup zibel_bicmos_x1 [zibel::bicmoscheck::Key [dict get $bct::fig reference_pF zibel_bicmos_x1]]]
    set x4 [dict get $m pullup zibel_bicmos_x4 [zibel::bicmoscheck::Key [dict get $bct::fig reference_pF zibel_bicmos_x4]]]
    set lo [zibel::bicmoscheck::Key [lindex $bct::loads 0]]
    set hi [zibel::bicmoscheck::Key [lindex $bct::loads end]]
    list [expr {[dict get $x1 vd_V] > 0.7 && [dict get $x1 vd_V] < 0.95}] \
	[expr {[dict get $x4 vd_V] > 0.7 && [dict get $x4 vd_V] < 0.95}] \
	[expr {[dict get $x1 share_q1] > 0.2 && [dict get $x1 share_q1] < 0.8}] \
	[expr {abs([dict get $m op zibel_bicmos_x1 hi vout_V]) < 0.01}] \
	[expr {abs([dict get $m op zibel_bicmos_x1 lo vout_V] - 1.2) < 0.01}] \
	[expr {[dict get $m arc zibel_bicmos_x1 $hi rise_ns] > [dict get $m arc zibel_bicmos_x1 $lo rise_ns]}]
} -result {1 1 1 1 1 1}

test bicmoscheck-3.3 {a second judgement of the same figures runs no deck again (zibel::sim's memo) and gives the same rows} -body {
    set out [bct::Out $bct::text]
    set again [zibel::bicmoscheck run $out typ]
    list [expr {$again eq $bct::rows}] \
	[llength [glob -nocomplain [file join $out typ runs signoff_bicmos * deck.sp]]]
} -result {1 0}

# --- planted figures --------------------------------------------------------

test bicmoscheck-4.1 {bicmos-vd: V_D planted at 1.02 and 0.98 of 20 mV either side of the sign-off's fails that row alone, or passes} -body {
    set own [dict get $bct::m pullup zibel_bicmos_x1 [zibel::bicmoscheck::Key [dict get $bct::fig vd zibel_bicmos_x1 load_pF]] vd_V]
    bct::Sides $bct::fig {vd zibel_bicmos_x1 vd_V} {} $own [zibel::bicmoscheck tolerance vd]
} -result {{{bicmos-vd zibel_bicmos_x1 A->Y V_D}} {} {{bicmos-vd zibel_bicmos_x1 A->Y V_D}} {}}

test bicmoscheck-4.2 {bicmos-f0: f0 planted at 1.02 and 0.98 of 0.01 either side fails that row alone, or passes} -body {
    set vd [dict get $bct::m pullup zibel_bicmos_x4 [zibel::bicmoscheck::Key [dict get $bct::fig vd zibel_bicmos_x4 load_pF]] vd_V]
    set own [expr {1.0 - [dict get $bct::m op zibel_bicmos_x4 hi vbe1_V] / $vd}]
    bct::Sides $bct::fig {vd zibel_bicmos_x4 f0} {} $own [zibel::bicmoscheck tolerance f0]
} -result {{{bicmos-f0 zibel_bicmos_x4 A->Y f0}} {} {{bicmos-f0 zibel_bicmos_x4 A->Y f0}} {}}

test bicmoscheck-4.3 {bicmos-static: the output with the input high planted at 1.02 and 0.98 of 5 % of the supply either side} -body {
    set own [dict get $bct::m op zibel_bicmos_x1 hi vout_V]
    bct::Sides $bct::fig {static zibel_bicmos_x1 hi vout_V} {} $own \
	[expr {[zibel::bicmoscheck tolerance static] * [dict get [zibel::ref corner typ] vdd]}]
} -result {{{bicmos-static zibel_bicmos_x1 A=1 output}} {} {{bicmos-static zibel_bicmos_x1 A=1 output}} {}}

test bicmoscheck-4.4 {bicmos-static: an idle current reported at 1.02 nA (either sign) says "above 1 nA" and fails; 0.98 nA passes} -body {
    bct::Sides $bct::fig {static zibel_bicmos_x4 lo bjt XQ2 ic_A} {} 0 1e-9
} -result {{{bicmos-static zibel_bicmos_x4 A=0 {idle Ic}}} {} {{bicmos-static zibel_bicmos_x4 A=0 {idle Ic}}} {}}

test bicmoscheck-4.5 {bicmos-static: the sign-off's own idle current at 1.02 nA fails where the report says "not above", 0.98 nA passes; Q1 and Q2 in both orders give the worse} -body {
    set res {}
    foreach {i1 i2} {1.02e-9 0 0.98e-9 0 1.5e-9 0.5e-9 0.5e-9 1.5e-9} {
	set m $bct::m
	dict set m op zibel_bicmos_x1 hi ic1_A $i1
	dict set m op zibel_bicmos_x1 hi ic2_A $i2
	set r [bct::Find [zibel::bicmoscheck judge $bct::fig $m $bct::info] bicmos-static zibel_bicmos_x1 A=1 "idle Ic"]
	lappend res [format %.3f [dict get $r value]] [dict get $r pass]
    }
    set res
} -result {1.020 0 0.980 1 1.500 0 1.500 0}

test bicmoscheck-4.6 {bicmos-delay: sg13g2_buf_8's fall delay at the middle load planted at 1.02 and 0.98 of its allowance either side} -body {
    set i [expr {[llength $bct::loads] / 2}]
    set own [dict get $bct::m arc sg13g2_buf_8 [zibel::bicmoscheck::Key [lindex $bct::loads $i]] fall_ns]
    bct::Sides $bct::fig {drive sg13g2_buf_8 fall_ns} $i $own [bct::Allow $own]
} -result {{{bicmos-delay sg13g2_buf_8 A->X fall}} {} {{bicmos-delay sg13g2_buf_8 A->X fall}} {}}

test bicmoscheck-4.7 {bicmos-transition: sg13g2_inv_4's rise transition at the last load planted at 1.02 and 0.98 of its allowance either side} -body {
    set i [expr {[llength $bct::loads] - 1}]
    set own [dict get $bct::m arc sg13g2_inv_4 [zibel::bicmoscheck::Key [lindex $bct::loads $i]] srise_ns]
    bct::Sides $bct::fig {drive sg13g2_inv_4 srise_ns} $i $own [bct::Allow $own]
} -result {{{bicmos-transition sg13g2_inv_4 A->Y rise}} {} {{bicmos-transition sg13g2_inv_4 A->Y rise}} {}}

test bicmoscheck-4.8 {bicmos-transition: zibel_bicmos_x4's fall transition at the first load (the absolute allowance) either side} -body {
    set own [dict get $bct::m arc zibel_bicmos_x4 [zibel::bicmoscheck::Key [lindex $bct::loads 0]] sfall_ns]
    list [expr {[bct::Allow $own] == [zibel::ref limit unseen_worst_abs]}] \
	[bct::Sides $bct::fig {drive zibel_bicmos_x4 sfall_ns} 0 $own [bct::Allow $own]]
} -result {1 {{{bicmos-transition zibel_bicmos_x4 A->Y fall}} {} {{bicmos-transition zibel_bicmos_x4 A->Y fall}} {}}}

test bicmoscheck-4.9 {bicmos-charge: Q1's share planted at 1.02 and 0.98 of 0.05 either side} -body {
    set own [dict get $bct::m pullup zibel_bicmos_x1 [zibel::bicmoscheck::Key [dict get $bct::fig reference_pF zibel_bicmos_x1]] share_q1]
    bct::Sides $bct::fig {charge zibel_bicmos_x1 ref up share_q1} {} $own [zibel::bicmoscheck tolerance charge]
} -result {{{bicmos-charge zibel_bicmos_x1 A->Y {share_q1 pull-up}}} {} {{bicmos-charge zibel_bicmos_x1 A->Y {share_q1 pull-up}}} {}}

test bicmoscheck-4.10 {the worst of three loads, planted in both orders: 1.5 and 0.5 of the allowance give 1.5 either way} -body {
    set res {}
    set n [llength $bct::loads]
    foreach {a b} {1.5 0.5 0.5 1.5} {
	set f $bct::fig
	set l [dict get $f drive zibel_bicmos_x1 rise_ns]
	foreach i [list 0 [expr {$n / 2}]] k [list $a $b] {
	    set own [dict get $bct::m arc zibel_bicmos_x1 [zibel::bicmoscheck::Key [lindex $bct::loads $i]] rise_ns]
	    lset l $i [expr {$own + $k * [bct::Allow $own]}]
	}
	dict set f drive zibel_bicmos_x1 rise_ns $l
	set rows [bct::Judge $f]
	set r [bct::Find $rows bicmos-delay zibel_bicmos_x1 A->Y rise]
	lappend res [format %.3f [dict get $r value]] [bct::Failing $rows] \
	    [regexp {^worst at (\S+) pF} [dict get $r detail] -> at] \
	    [expr {$at eq [zibel::bicmoscheck::Key [lindex $bct::loads [expr {$a > $b ? 0 : $n / 2}]]]}]
    }
    set res
} -result [list 1.500 {{bicmos-delay zibel_bicmos_x1 A->Y rise}} 1 1 \
	       1.500 {{bicmos-delay zibel_bicmos_x1 A->Y rise}} 1 1]

test bicmoscheck-4.11 {a factor of 2 either way: V_D, f0, a static level, a delay and a transition list, Q1's share} -body {
    set res {}
    foreach {path expect} {
	{vd zibel_bicmos_x1 vd_V} {{bicmos-vd zibel_bicmos_x1 A->Y V_D}}
	{vd zibel_bicmos_x4 f0} {{bicmos-f0 zibel_bicmos_x4 A->Y f0}}
	{static zibel_bicmos_x4 lo vout_V} {{bicmos-static zibel_bicmos_x4 A=0 output}}
	{drive sg13g2_buf_16 rise_ns} {{bicmos-delay sg13g2_buf_16 A->X rise}}
	{drive zibel_bicmos_x4 sfall_ns} {{bicmos-transition zibel_bicmos_x4 A->Y fall}}
	{charge zibel_bicmos_x4 ref up share_q1} {{bicmos-charge zibel_bicmos_x4 A->Y {share_q1 pull-up}}}
    } {
	foreach k {2 0.5} {
	    set f $bct::fig
	    dict set f {*}$path [lmap x [dict get $f {*}$path] {expr {$k * $x}}]
	    # The crossings move with the delays: leave them out of this test.
	    set got [lmap r [bct::Failing [bct::Judge $f]] {
		if {[lindex $r 0] eq "bicmos-crossing"} continue
		set r
	    }]
	    if {$got ne $expect} {
		lappend res "$path x$k: $got"
	    }
	}
    }
    set res
} -result {}

test bicmoscheck-4.12 {a swapped edge: rise and fall exchanged fails the delay and transition rows of each cell; the pull-down share for the pull-up's fails} -body {
    set res {}
    foreach cell {zibel_bicmos_x1 zibel_bicmos_x4 sg13g2_inv_4 sg13g2_buf_8 sg13g2_buf_16} {
	set f $bct::fig
	set d [dict get $f drive $cell]
	dict set f drive $cell [dict create rise_ns [dict get $d fall_ns] fall_ns [dict get $d rise_ns] \
	    srise_ns [dict get $d sfall_ns] sfall_ns [dict get $d srise_ns] h [dict get $d h]]
	lappend res [lsort -unique [lmap r [bct::Failing [bct::Judge $f]] {
	    if {[lindex $r 0] eq "bicmos-crossing"} continue
	    list [lindex $r 0] [lindex $r 1]
	}]]
    }
    set f $bct::fig
    dict set f charge zibel_bicmos_x1 ref up share_q1 [dict get $f charge zibel_bicmos_x1 ref down share_q1]
    lappend res [bct::Failing [bct::Judge $f]]
    set f $bct::fig
    dict set f static zibel_bicmos_x4 hi [dict get $bct::fig static zibel_bicmos_x4 lo]
    dict set f static zibel_bicmos_x4 lo [dict get $bct::fig static zibel_bicmos_x4 hi]
    lappend res [lsort -unique [lmap r [bct::Failing [bct::Judge $f]] {lrange $r 0 3}]]
} -result {{{bicmos-delay zibel_bicmos_x1} {bicmos-transition zibel_bicmos_x1}} {{bicmos-delay zibel_bicmos_x4} {bicmos-transition zibel_bicmos_x4}} {{bicmos-delay sg13g2_inv_4} {bicmos-transition sg13g2_inv_4}} {{bicmos-delay sg13g2_buf_8} {bicmos-transition sg13g2_buf_8}} {{bicmos-delay sg13g2_buf_16} {bicmos-transition sg13g2_buf_16}} {{bicmos-charge zibel_bicmos_x1 A->Y {share_q1 pull-up}}} {{bicmos-static zibel_bicmos_x4 A=0 output} {bicmos-static zibel_bicmos_x4 A=1 output}}}

test bicmoscheck-4.13 {min for max: a sweep's delays given from the greatest to the least fails that cell's rows} -body {
    set f $bct::fig
    foreach k {rise_ns fall_ns} {
	dict set f drive sg13g2_inv_4 $k [lreverse [dict get $f drive sg13g2_inv_4 $k]]
    }
    lmap r [bct::Failing [bct::Judge $f]] {
	if {[lindex $r 0] eq "bicmos-crossing"} continue
	set r
    }
} -result {{bicmos-delay sg13g2_inv_4 A->Y rise} {bicmos-delay sg13g2_inv_4 A->Y fall}}

# --- crossings --------------------------------------------------------------

namespace eval bct {
    # The first reported crossing: buffer, rival, edge, its index.
    variable first {}
    foreach b {zibel_bicmos_x1 zibel_bicmos_x4} {
	foreach r {sg13g2_buf_16 sg13g2_inv_4} {
	    foreach e {rise fall} {
		if {$fig ne {} && $first eq {}
		    && [llength [dict get $fig versus $b $r load $e crossings]]} {
		    set first [list $b $r $e]
		}
	    }
	}
    }
}

# bct::Cross --
#	The figures with the first crossing's load times k and its sense
#	given (the report's own when empty); the failing rows.
proc bct::Cross {k {sense {}}} {
    variable fig
    variable first
    lassign $first b r e
    set f $fig
    set cs [dict get $f versus $b $r load $e crossings]
    set c [lindex $cs 0]
    dict set c at [expr {$k * [dict get $c at]}]
    if {$sense ne {}} {
	dict set c sense $sense
    }
    lset cs 0 $c
    dict set f versus $b $r load $e crossings $cs
    Failing [Judge $f]
}

test bicmoscheck-5.1 {the first crossing moved just past the bracket on each side fails that row alone; just inside passes} -body {
    lassign $bct::first b r e
    set res {}
    # The bracket runs at 1/(1 + crossover_rel) and 1 + crossover_rel
    # times the reported load (0.909 and 1.1): a load 1.1 x 1.06 times
    # the true one puts both runs above the crossing, 1/1.1 x 0.94 both
    # below; 1.1 x 0.94 and 1/1.1 x 1.06 still straddle it (the reported
    # crossing is within 3 % of the sign-off's own).
    set hi [expr {1.0 + [zibel::ref limit crossover_rel]}]
    foreach k [list [expr {$hi * 1.06}] [expr {$hi * 0.94}] [expr {0.94 / $hi}] [expr {1.06 / $hi}]] {
	set got [bct::Cross $k]
	lappend res [llength $got] [lrange [lindex $got 0] 0 1]
    }
    list $bct::first $res
} -match glob -result {{zibel_bicmos_* sg13g2_* *} {1 {bicmos-crossing zibel_bicmos_*} 0 {} 1 {bicmos-crossing zibel_bicmos_*} 0 {}}}

test bicmoscheck-5.2 {the first crossing with the wrong sense fails that row alone} -body {
    lassign $bct::first b r e
    set sense [dict get [lindex [dict get $bct::fig versus $b $r load $e crossings] 0] sense]
    set got [bct::Cross 1 [expr {$sense eq "gain" ? "loss" : "gain"}]]
    list [llength $got] [expr {[lrange [lindex $got 0] 0 2] eq [list bicmos-crossing $b "vs $r"]}] \
	[string match "$e *" [lindex $got 0 3]]
} -result {1 1 1}

test bicmoscheck-5.3 {every reported crossing and end at typ was judged; each "never" said "always" and each "always" said "never" fails that row alone} -body {
    set res {}
    set ends 0
    foreach b {zibel_bicmos_x1 zibel_bicmos_x4} {
	foreach r {sg13g2_buf_16 sg13g2_inv_4} {
	    foreach e {rise fall} {
		set v [dict get $bct::fig versus $b $r load $e]
		if {[llength [dict get $v crossings]]} {
		    continue
		}
		incr ends
		set all [list [lindex $bct::loads 0] [lindex $bct::loads end]]
		set f $bct::fig
		dict set f versus $b $r load $e faster [expr {[llength [dict get $v faster]] ? {} : [list $all]}]
		set got [bct::Failing [bct::Judge $f]]
		if {[llength $got] != 1 || [lrange [lindex $got 0] 0 2] ne [list bicmos-crossing $b "vs $r"]
		    || ![string match "$e *" [lindex $got 0 3]]} {
		    lappend res "$b $r $e: $got"
		}
	    }
	}
    }
    list [expr {$ends > 0}] $res
} -result {1 {}}

test bicmoscheck-5.4 {a crossing outside the sweep fails (not run); "faster" over part of the sweep with no crossing fails} -body {
    lassign $bct::first b r e
    set f $bct::fig
    set cs [dict get $f versus $b $r load $e crossings]
    lset cs 0 [dict replace [lindex $cs 0] at [expr {2 * [lindex $bct::loads end]}]]
    dict set f versus $b $r load $e crossings $cs
    set rows [bct::Judge $f]
    set got1 [bct::Failing $rows]
    set f $bct::fig
    dict set f versus zibel_bicmos_x1 sg13g2_inv_4 load fall crossings {}
    dict set f versus zibel_bicmos_x1 sg13g2_inv_4 load fall faster [list [list [lindex $bct::loads 0] 0.01]]
    set got2 [bct::Failing [bct::Judge $f]]
    list [llength $got1] [string match "*outside*not run*" [dict get [bct::Find $rows {*}[lindex $got1 0]] detail]] $got2
} -result {1 1 {{bicmos-crossing zibel_bicmos_x1 {vs sg13g2_inv_4} {fall ends}}}}

test bicmoscheck-5.5 {a crossing reported where the sign-off finds none (x4 against sg13g2_buf_16) fails} -body {
    set f $bct::fig
    dict set f versus zibel_bicmos_x4 sg13g2_buf_16 load rise crossings {{at 0.1 sense loss}}
    dict set f versus zibel_bicmos_x4 sg13g2_buf_16 load rise faster [list [list [lindex $bct::loads 0] 0.1]]
    bct::Failing [bct::Judge $f]
} -result {{bicmos-crossing zibel_bicmos_x4 {vs sg13g2_buf_16} {rise loss at 0.1 pF}}}

# --- runs -------------------------------------------------------------------

test bicmoscheck-6.1 {decks that fail (a kit whose HBT corner file lacks the corner's section) are an error naming a deck} -setup {
    set kit [file join $bct::tmp fakekit ihp-sg13g2]
    set real [file join $bct::pdk0 ihp-sg13g2]
    set models [file join $kit libs.tech ngspice models]
    file mkdir $models [file join $kit libs.ref sg13g2_stdcell]
    file link -symbolic [file join $kit libs.tech ngspice .spiceinit] [file join $real libs.tech ngspice .spiceinit]
    foreach p {spice lib} {
	file link -symbolic [file join $kit libs.ref sg13g2_stdcell $p] [file join $real libs.ref sg13g2_stdcell $p]
    }
    file link -symbolic [file join $kit libs.tech ngspice osdi] [file join $real libs.tech ngspice osdi]
    foreach p [glob -directory [file join $real libs.tech ngspice models] *] {
	if {[file tail $p] ne "cornerHBT.lib"} {
	    file link -symbolic [file join $models [file tail $p]] $p
	}
    }
    set f [open [file join $models cornerHBT.lib] w]
    puts $f "* a corner file without hbt_typ\n.LIB hbt_wcs\n.ENDL hbt_wcs"
    close $f
    set ::env(PDK_ROOT) [file join $bct::tmp fakekit]
} -body {
    set out [bct::Out $bct::text]
    lassign [zibeltest::failure {zibel::bicmoscheck run $out typ}] code msg
    list [lrange $code 0 2] [regexp {^sign-off deck \S+/runs/signoff_bicmos/bicmos_\w+/deck\.sp: } $msg]
} -cleanup {
    set ::env(PDK_ROOT) $bct::pdk0
} -result {{ZIBEL CHECK RUN} 1}

test bicmoscheck-6.2 {the specification and PDK_ROOT are as they were} -body {
    list [expr {$zibel::ref::specFile eq $bct::spec0}] [expr {$::env(PDK_ROOT) eq $bct::pdk0}]
} -result {1 1}

namespace eval bct {
    file delete -force $tmp
}
cleanupTests
