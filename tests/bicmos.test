# bicmos.test --
#
#	Tests of zibel::bicmos (lib/zibel/bicmos/*.tcl), the BiCMOS buffers
#	against the kit's drivers, and of zibel::wave
#	(lib/zibel/bicmos/wave.tcl), the arithmetic on sampled curves:
#	    resize     the subckt rewriter: widths, finger counts and Nx
#	               written, a line's missing parameter added, an
#	               instance the subckt does not hold refused, a key or
#	               value its device does not take refused; the sizing
#	               sweep's rows keep the totals, and the row the cell
#	               file chose gives the file's own widths
#	    crossings  (zibel::wave) made-up delays: the buffer first faster
#	               then slower
#	               and the reverse (one crossing each, at a place
#	               written in the test from the straight line in log
#	               load), no crossing, two crossings,
#	               an exact tie at a point; lists with their ends
#	               swapped (descending loads, min above max) refused;
#	               resample's log-log interpolation
#	    charge     the charge shares of a made-up waveform worked out by
#	               hand (pull-up and pull-down, crossing between samples,
#	               a start between samples); an output that does not
#	               cross refused
#	    vd, f0     V_D and f0 on made-up numbers
#	    errors     an unknown cell; an unknown corner refused at the
#	               job's boundary before any run; a level off its rail
#	               and a missing figure name the deck
#	    decks      the edge and driver decks take their levels and ramp
#	               from zibel::stim edge and share one bench block
#	               (templates/fragments/bicmos_bench.sp.tmpl); interp,
#	               integral and crossing of zibel::wave
#	    ngspice    the test's own deck (tests/cases/bicmos/ammeter_x1.sp:
#	               0 V sources in Q1's emitter and Q2's collector); one
#	               zibel::bicmos run at typ into a temporary folder (the
#	               corner dict built as the job's boundary builds it),
#	               judged on physical ranges (V_D, f0, rails, x4 against
#	               x1), its report, pictures and figures file, and the
#	               sizing row of the cell file against the reference run
#	Every file is written under a fresh folder in /tmp; nothing goes into
#	the project's out/.

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel::bicmos
package require zibel::wave
package require zibel::spec
package require zibel::kit
package require zibel::stim

namespace eval bicmost {
    variable here [file dirname [file normalize [info script]]]
    variable cases [file join $here cases bicmos]
    variable root [file dirname $here]
    variable tmp [file join /tmp zibel-bicmos-test-[pid]-[clock microseconds]]
    file delete -force $tmp
    file mkdir $tmp
    variable count 0
    # The first eight bytes of every PNG file.
    variable signature [binary format H* 89504e470d0a1a0a]
}

customMatch near zibeltest::near

# bicmost::Dir --
# Result: a fresh folder under the test's temporary folder.
proc bicmost::Dir {} {
    variable tmp
    variable count
    set d [file join $tmp d[incr count]]
    file mkdir $d
    return $d
}

# bicmost::X1 --
# Result: the subckt of zibel_bicmos_x1 as the project reads it.
proc bicmost::X1 {} {
    dict get [zibel::bicmos cell zibel_bicmos_x1] sub
}

# bicmost::Line --
#	The body line of an instance.
proc bicmost::Line {sub inst} {
    foreach l [dict get $sub lines] {
	if {[string equal -nocase [lindex $l 0] $inst]} {
	    return $l
	}
    }
    error "no line of $inst"
}

# bicmost::Param --
#	A parameter of an instance line as a number (a trailing "u" read
#	as micrometres, returned in um).
proc bicmost::Param {sub inst name} {
    foreach w [Line $sub $inst] {
	if {[regexp -nocase "^$name=(\[0-9.eE+-\]+)(u?)\$" $w -> v u]} {
	    return [expr {double($v)}]
	}
    }
    error "$inst has no $name"
}

# bicmost::Corner --
#	A corner dict as the job's boundary (zibel::main) builds it: the
#	corner table's row, the corner's output folder and the kit Liberty
#	header.
# Arguments: out, the output folder; name, a corner.
# Result: the corner dict.
proc bicmost::Corner {out name} {
    set c [zibel::spec corner $name]
    dict set c out $out
    dict set c dir [file join $out $name]
    dict set c header [zibel::kit header $c]
    return $c
}

# bicmost::Figures --
#	One zibel::bicmos run at typ into a temporary folder, once.
# Result: dict out fig (the returned figures), or dict out error.
proc bicmost::Figures {} {
    variable figures
    if {![info exists figures]} {
	set out [file join [Dir] out]
	if {[catch {zibel::bicmos run [Corner $out typ]} fig opt]} {
	    set figures [dict create out $out error "$fig ([dict get $opt -errorcode])"]
	} else {
	    set figures [dict create out $out fig $fig]
	}
    }
    return $figures
}

# bicmost::Fig --
#	A figure of the run, or an error naming why the run failed.
proc bicmost::Fig {args} {
    set r [Figures]
    if {[dict exists $r error]} {
	error "zibel::bicmos run failed: [dict get $r error]"
    }
    dict get $r fig {*}$args
}

# ---------------------------------------------------------------- resize

test bicmos-1.1 {resize: a MOS instance gets its width and finger count} -body {
    set sub [zibel::bicmos resize [bicmost::X1] {XMN2 {w 0.5 ng 1} XMP2 {w 3.808 ng 4}}]
    list [bicmost::Line $sub XMN2] [bicmost::Line $sub XMP2] \
	[string equal [bicmost::Line $sub XMN4] [bicmost::Line [bicmost::X1] XMN4]]
} -result {{XMN2 Y A b2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1} {XMP2 Y A VDD VDD sg13_lv_pmos w=3.808u l=0.13u ng=4} 1}

test bicmos-1.2 {resize: Nx of both npn13G2 written in the lines and the bjt list} -body {
    set sub [zibel::bicmos resize [bicmost::X1] {XQ1 {Nx 2} XQ2 {Nx 2}}]
    list [bicmost::Line $sub XQ1] [bicmost::Line $sub XQ2] \
	[lmap q [dict get $sub bjt] {lindex $q end}] \
	[string match "*XQ1 VDD b1 Y VSS npn13G2 Nx=2\n*" [zibel::netlist::text $sub]]
} -result {{XQ1 VDD b1 Y VSS npn13G2 Nx=2} {XQ2 Y b2 VSS VSS npn13G2 Nx=2} {2 2} 1}

test bicmos-1.3 {resize: an instance the subckt does not hold is refused} -body {
    zibel::bicmos resize [bicmost::X1] {XMN9 {w 1.0}}
} -returnCodes error -errorCode {ZIBEL BICMOS INSTANCE zibel_bicmos_x1 XMN9} -match glob \
    -result {zibel_bicmos_x1 (*zibel_bicmos_x1.spice) holds no instance XMN9: it holds XMP1, XMN1, XMN2, XMN3, XMP2, XMN4, XQ1, XQ2}

test bicmos-1.4 {resize: keys and values a device does not take are refused} -body {
    set out {}
    foreach ch {
	{XQ1 {w 1.0}} {XMN1 {Nx 2}} {XQ1 {Nx 11}} {XQ1 {Nx 1.5}} {XMN1 {w -0.3}}
	{XMN1 {w nan}} {XMN1 {ng 0}} {XMN1 {ng 1.5}} {XMN1 {w}} {XMN1 {}}
    } {
	lappend out [lrange [lindex [zibeltest::failure {zibel::bicmos resize [bicmost::X1] $ch}] 0] 0 2]
    }
    lsort -unique $out
} -result {{ZIBEL BICMOS INSTANCE}}

test bicmos-1.5 {resize: a parameter the line lacks is added; the input is left as it was} -body {
    set sub [dict create name t file made-up ports {Y A VDD VSS} \
	lines {{XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u} {XQ1 VDD A Y VSS npn13G2}} \
	mos {{XM1 Y A VSS VSS sg13_lv_nmos}} bjt {{XQ1 VDD A Y VSS npn13G2 1}}]
    set new [zibel::bicmos resize $sub {XM1 {ng 2} xq1 {Nx 3}}]
    list [dict get $new lines] [dict get $new bjt] [dict get $sub lines]
} -result {{{XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2} {XQ1 VDD A Y VSS npn13G2 Nx=3}} {{XQ1 VDD A Y VSS npn13G2 3}} {{XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u} {XQ1 VDD A Y VSS npn13G2}}}

test bicmos-1.6 {sizes: the row the cell file chose gives the file's own widths, fingers and Nx} -body {
    set file [bicmost::X1]
    set sub [zibel::bicmos resize $file [zibel::bicmos sizes 0.25 0.3 1]]
    set out {}
    foreach inst {XMP1 XMN1 XMN2 XMP2 XMN4} {
	foreach p {w ng} {
	    lappend out [expr {abs([bicmost::Param $sub $inst $p] - [bicmost::Param $file $inst $p]) < 1e-9}]
	}
    }
    foreach inst {XQ1 XQ2} {
	lappend out [expr {[bicmost::Param $sub $inst Nx] == [bicmost::Param $file $inst Nx]}]
    }
    lsort -unique $out
} -result 1

test bicmos-1.7 {sizes: every row of the sweep keeps 4.48 um PMOS and 2.96 um NMOS, MN1 at 0.30 um, fingers at most 1.2 um} -body {
    set bad {}
    foreach share {0.15 0.2 0.25 0.33 0.5} {
	foreach mn2 {0.3 0.5 1.0} {
	    foreach nx {1 2} {
		set ch [zibel::bicmos sizes $share $mn2 $nx]
		set p [expr {[dict get $ch XMP1 w] + [dict get $ch XMP2 w]}]
		set n [expr {[dict get $ch XMN1 w] + [dict get $ch XMN2 w] + [dict get $ch XMN4 w]}]
		set ok [expr {abs($p - 4.48) < 1e-9 && abs($n - 2.96) < 1e-9
		    && abs([dict get $ch XMN1 w] - 0.30) < 1e-12
		    && abs([dict get $ch XMP1 w] - $share * 4.48) < 1e-5
		    && abs([dict get $ch XMN2 w] - $mn2) < 1e-12
		    && [dict get $ch XQ1 Nx] == $nx && [dict get $ch XQ2 Nx] == $nx}]
		dict for {inst c} $ch {
		    if {[dict exists $c w] && [dict get $c w] / [dict get $c ng] > 1.2 + 1e-9} {
			set ok 0
		    }
		}
		if {!$ok} {
		    lappend bad [list $share $mn2 $nx $ch]
		}
	    }
	}
    }
    set bad
} -result {}

test bicmos-1.8 {sizes: a share outside 0..1 or an MN2 that leaves MN4 nothing is refused} -body {
    list [lindex [zibeltest::failure {zibel::bicmos sizes 1.0 0.3 1}] 0] \
	[lindex [zibeltest::failure {zibel::bicmos sizes 0.25 2.66 1}] 0]
} -result {{ZIBEL BICMOS SIZE} {ZIBEL BICMOS SIZE}}

# ------------------------------------------------------------- crossings

test bicmos-2.1 {crossings: buffer first faster, then slower (one loss, in log load)} -body {
    # d = a - b = {-1 -1 5 80}: the sign changes between 10 and 100, at
    # ln x = ln 10 + ln 10 * 1/6.
    set c [zibel::wave crossings {1 10 100 1000} {1 2 10 100} {2 3 5 20}]
    set f [zibel::wave faster {1 10 100 1000} {1 2 10 100} {2 3 5 20}]
    list [llength $c] [dict get [lindex $c 0] sense] [dict get [lindex $c 0] at] \
	[llength $f] {*}[lindex $f 0]
} -match near -result [list {1 0} {loss 0} [list [expr {10 ** (1 + 1.0 / 6)}] 1e-12] {1 0} {1 0} \
    [list [expr {10 ** (1 + 1.0 / 6)}] 1e-12]]

test bicmos-2.2 {crossings: the reverse, buffer first slower then faster (one gain)} -body {
    set c [zibel::wave crossings {1 10 100 1000} {2 3 5 20} {1 2 10 100}]
    set f [zibel::wave faster {1 10 100 1000} {2 3 5 20} {1 2 10 100}]
    list [llength $c] [dict get [lindex $c 0] sense] [dict get [lindex $c 0] at] \
	[llength $f] {*}[lindex $f 0]
} -match near -result [list {1 0} {gain 0} [list [expr {10 ** (1 + 1.0 / 6)}] 1e-12] {1 0} \
    [list [expr {10 ** (1 + 1.0 / 6)}] 1e-12] {1000 0}]

test bicmos-2.3 {crossings: a buffer slower everywhere never beats it, and the report says so} -body {
    set xs {0.001 0.01 0.1 1}
    set a {3 4 5 6}
    set b {1 2 3 4}
    set v [dict create crossings [zibel::wave crossings $xs $a $b] \
	faster [zibel::wave faster $xs $a $b]]
    list [dict get $v crossings] [dict get $v faster] \
	[zibel::bicmos::Say buf other rise $v load 0.001 1] \
	[zibel::wave faster $xs $b $a]
} -result {{} {} {buf never beats other on the rising output in 1 fF to 1 pF: it is slower at every point.} {{0.001 1}}}

test bicmos-2.4 {crossings: two crossings, both reported, in order} -body {
    # d = {1 -1 -3 2}: a gain between 1 and 10 at the middle in log, a
    # loss between 100 and 1000 at ln x = ln 100 + 3/5 ln 10.
    set c [zibel::wave crossings {1 10 100 1000} {2 1 1 4} {1 2 4 2}]
    set f [zibel::wave faster {1 10 100 1000} {2 1 1 4} {1 2 4 2}]
    list [lmap x $c {dict get $x sense}] [lmap x $c {dict get $x at}] $f
} -match glob -result {{gain loss} {3.162277660168* 398.1071705534*} {{3.162277660168* 398.1071705534*}}}

test bicmos-2.5 {crossings: an exact tie between opposite signs is a crossing there; a touch is none} -body {
    list [zibel::wave crossings {1 10 100} {2 1 1} {1 1 2}] \
	[zibel::wave crossings {1 10 100} {2 1 2} {1 1 1}] \
	[zibel::wave crossings {1 10 100 1000} {2 1 1 1} {1 1 1 2}]
} -match glob -result {{{at 10.0* sense gain}} {} {{at 31.62277660168*sense gain}}}

test bicmos-2.6 {crossings: loads with min and max swapped (descending) are refused} -body {
    list [zibeltest::failure {zibel::wave crossings {1000 100 10 1} {1 2 10 100} {2 3 5 20}}] \
	[lindex [zibeltest::failure {zibel::wave faster {1 100 10} {1 2 3} {3 2 1}}] 0] \
	[lindex [zibeltest::failure {zibel::wave resample {1 100 10} {1 2 3} {5}}] 0]
} -result {{{ZIBEL WAVE CROSS} {crossings: 1000 is followed by 100; they must rise from the least to the greatest (are the ends swapped?)}} {ZIBEL WAVE CROSS} {ZIBEL WAVE CROSS}}

test bicmos-2.7 {loads: geometric from min to max; min and max swapped are refused} -body {
    set l [zibel::bicmos loads 0.001 1.0 16]
    list [llength $l] [lindex $l 0] [lindex $l 5] [lindex $l end] \
	[zibeltest::failure {zibel::bicmos loads 1.0 0.001 16}] \
	[lindex [zibeltest::failure {zibel::bicmos loads 0 1 16}] 0] \
	[lindex [zibeltest::failure {zibel::bicmos loads 0.001 1 1}] 0]
} -result {16 0.001 0.01 1 {{ZIBEL BICMOS LOADS} {loads from 1.0 to 0.001: the least must be below the greatest (are they swapped?)}} {ZIBEL BICMOS LOADS} {ZIBEL BICMOS LOADS}}

test bicmos-2.8 {crossings: unequal lengths, one point, a value that is not finite, x not positive} -body {
    lsort -unique [list \
	[lindex [zibeltest::failure {zibel::wave crossings {1 10} {1 2 3} {1 2 3}}] 0] \
	[lindex [zibeltest::failure {zibel::wave crossings {1} {1} {2}}] 0] \
	[lindex [zibeltest::failure {zibel::wave crossings {1 10} {1 nan} {2 3}}] 0] \
	[lindex [zibeltest::failure {zibel::wave crossings {0 10} {1 2} {2 1}}] 0]]
} -result {{ZIBEL WAVE CROSS}}

test bicmos-2.9 {resample: linear in log x and log y, points outside left out} -body {
    # y = x^2 is a straight line on log-log axes: resampling is exact.
    set r [zibel::wave resample {1 10 100} {1 100 10000} {0.5 3.16227766016838 50 100 200}]
    list [llength $r] {*}[lmap p $r {lindex $p 1}]
} -match near -result {{3 0} {10 1e-12} {2500 1e-12} {10000 1e-12}}

# ---------------------------------------------------------------- charge

test bicmos-3.1 {charge: pull-up on a made-up waveform, crossing between samples} -body {
    # The output rises 0.3 V per 100 ps from t = 0; 0.45 V is crossed at
    # 150 ps.  Q1 gives 1 mA out of its emitter (ie = -1 mA): 0.15 pC;
    # Q2's collector current rises 0.1 mA per 100 ps: 11.25 fC.  The load
    # 0.5 pF took 0.5 pF x 0.45 V = 0.225 pC.
    set w [dict create t {-1e-12 0 1e-10 2e-10 3e-10 4e-10} v {0 0 0.3 0.6 0.9 1.2} \
	ie1 {0 -1e-3 -1e-3 -1e-3 -1e-3 -1e-3} ic2 {0 0 1e-4 2e-4 3e-4 4e-4}]
    set c [zibel::bicmos charge $w 0.0 0.5e-12 0.45 up]
    lmap k {t50 dv_V qload_C q1_C q2_C share_q1 share_q2} {dict get $c $k}
} -match near -result {{1.5e-10 1e-12} {0.45 1e-12} {2.25e-13 1e-12} {1.5e-13 1e-9}
    {1.125e-14 1e-9} {0.666666666667 1e-9} {-0.05 1e-9}}

test bicmos-3.2 {charge: pull-down, shares signed the edge's way} -body {
    # The output falls 0.3 V per 100 ps; 0.6 V is crossed at 200 ps.
    # Q2 takes 2 mA into its collector: 0.4 pC, its share +0.4/0.3;
    # Q1's emitter takes 0.1 mA in (ie = +0.1 mA): -20 fC out of it,
    # which helps the pull-down: share +0.02/0.3.
    set w [dict create t {0 1e-10 2e-10 3e-10} v {1.2 0.9 0.6 0.3} \
	ie1 {1e-4 1e-4 1e-4 1e-4} ic2 {2e-3 2e-3 2e-3 2e-3}]
    set c [zibel::bicmos charge $w 0.0 0.5e-12 0.6 down]
    lmap k {t50 dv_V qload_C q1_C q2_C share_q1 share_q2} {dict get $c $k}
} -match near -result {{2e-10 1e-12} {-0.6 1e-12} {3e-13 1e-12} {-2e-14 1e-9} {4e-13 1e-9}
    {0.0666666666667 1e-9} {1.33333333333 1e-9}}

test bicmos-3.3 {charge: a start between samples is interpolated (trapezoids)} -body {
    # Start at 50 ps (v = 0.15 V), crossing at 200 ps (0.6 V); Q1's
    # current falls linearly from 2 mA at 0 to 0 at 400 ps: its integral
    # from 50 to 200 ps is 2 mA (150 ps - (200^2 - 50^2) ps^2 / 800 ps)
    # = 0.20625 pC; the load took 1 pF x 0.45 V.
    set w [dict create t {0 1e-10 2e-10 3e-10 4e-10} v {0 0.3 0.6 0.9 1.2} \
	ie1 {-2e-3 -1.5e-3 -1e-3 -0.5e-3 0} ic2 {0 0 0 0 0}]
    set c [zibel::bicmos charge $w 0.5e-10 1e-12 0.6 up]
    lmap k {t50 qload_C q1_C share_q1 share_q2} {dict get $c $k}
} -match near -result {{2e-10 1e-12} {4.5e-13 1e-12} {2.0625e-13 1e-9} {0.458333333333 1e-9} {0 1e-15}}

test bicmos-3.4 {charge: an output that does not cross the threshold the edge's way is refused} -body {
    set w [dict create t {0 1e-10 2e-10} v {0 0.2 0.4} ie1 {0 0 0} ic2 {0 0 0}]
    list [zibeltest::failure {zibel::bicmos charge $w 0.0 1e-12 0.6 up}] \
	[lindex [zibeltest::failure {zibel::bicmos charge $w 0.0 1e-12 0.2 down}] 0] \
	[lindex [zibeltest::failure {zibel::bicmos charge $w 5e-10 1e-12 0.2 up}] 0] \
	[lindex [zibeltest::failure {zibel::bicmos charge $w 0.0 0 0.2 up}] 0] \
	[lindex [zibeltest::failure {zibel::bicmos charge $w 0.0 1e-12 0.2 sideways}] 0]
} -result {{{ZIBEL BICMOS WAVE} {the output does not rise through 0.6 V within the samples of the pull-up}} {ZIBEL BICMOS WAVE} {ZIBEL BICMOS WAVE} {ZIBEL BICMOS WAVE} {ZIBEL BICMOS WAVE}}

# ----------------------------------------------------------------- V_D, f0

test bicmos-4.1 {f0 = 1 - V_BE1(0) / V_D on made-up numbers} -body {
    list [zibel::bicmos f0 0.0 0.8] [zibel::bicmos f0 0.32 0.8] [zibel::bicmos f0 -0.08 0.8] \
	[zibel::bicmos f0 0.45 0.75]
} -match near -result {{1.0 1e-15} {0.6 1e-12} {1.1 1e-12} {0.4 1e-12}}

test bicmos-4.2 {f0: a V_D that is not positive, or not a number, is refused} -body {
    list [lindex [zibeltest::failure {zibel::bicmos f0 0.1 0}] 0] \
	[lindex [zibeltest::failure {zibel::bicmos f0 0.1 -0.8}] 0] \
	[lindex [zibeltest::failure {zibel::bicmos f0 nan 0.8}] 0]
} -result {{ZIBEL BICMOS VD} {ZIBEL BICMOS VD} {ZIBEL BICMOS VD}}

test bicmos-4.3 {vd: Vbe when Ic first reaches a tenth of its peak, on a sample and between two} -body {
    set w [dict create t {0 1 2 3 4 5} ic1 {0 1e-5 1e-4 5e-4 1e-3 3e-4} vbe1 {0 0.5 0.7 0.8 0.9 0.85}]
    set a [zibel::bicmos vd $w 1e-3]
    set b [zibel::bicmos vd $w 2e-3]
    list [dict get $a vd] [dict get $a t10] [dict get $b vd] [dict get $b t10]
} -match near -result {{0.7 1e-12} {2 1e-12} {0.725 1e-12} {2.25 1e-12}}

test bicmos-4.4 {vd: a current that never reaches a tenth of the peak, or starts above it, is refused} -body {
    set w [dict create t {0 1 2} ic1 {0 1e-5 1e-4} vbe1 {0 0.5 0.7}]
    set w2 [dict create t {0 1 2} ic1 {1e-4 1e-5 1e-3} vbe1 {0 0.5 0.7}]
    list [lindex [zibeltest::failure {zibel::bicmos vd $w 1e-2}] 0] \
	[lindex [zibeltest::failure {zibel::bicmos vd $w2 1e-3}] 0] \
	[lindex [zibeltest::failure {zibel::bicmos vd $w 0}] 0]
} -result {{ZIBEL BICMOS VD} {ZIBEL BICMOS VD} {ZIBEL BICMOS VD}}

# ---------------------------------------------------------------- errors

test bicmos-5.1 {bicmos job: a corner the specification does not have is refused at the job's boundary, before any run} -body {
    # zibel::bicmos run takes the corner dict that the job's boundary
    # builds: the name is resolved there, and a wrong one goes no further.
    set out [file join [bicmost::Dir] out]
    set status [catch {exec env PDK=ihp-sg13g2 [info nameofexecutable] \
	[file join $bicmost::root bin zibel] bicmos -corner typical -out $out 2>@1} msg]
    list [zibeltest::failure {bicmost::Corner $out typical}] $status \
	[string match {*unknown corner "typical"*} $msg] [file exists $out]
} -match glob -result {{{ZIBEL CORNER typical} {unknown corner "typical": the corner table*}} 1 1 0}

test bicmos-5.2 {cell, reference: an unknown cell is refused by name} -body {
    list [zibeltest::failure {zibel::bicmos cell sg13g2_nand2_2}] \
	[lindex [zibeltest::failure {zibel::bicmos reference sg13g2_inv_4}] 0] \
	[dict get [zibel::bicmos cell sg13g2_buf_16] out] [dict get [zibel::bicmos cell sg13g2_inv_4] out] \
	[dict get [zibel::bicmos cell zibel_bicmos_x4] kind] [zibel::bicmos reference zibel_bicmos_x4]
} -result {{{ZIBEL BICMOS CELL sg13g2_nand2_2} {unknown cell "sg13g2_nand2_2": zibel::bicmos measures the buffers zibel_bicmos_x1, zibel_bicmos_x4 and the kit's drivers sg13g2_inv_4, sg13g2_buf_8, sg13g2_buf_16}} {ZIBEL BICMOS CELL sg13g2_inv_4} X Y buffer 1.2}

test bicmos-5.3 {edges: an output off its rail, a missing figure, a short sample list name the deck} -body {
    # Results as an edge deck prints them, made up: settled levels, the
    # samples of both edges (times from each ramp's start).
    set wave {t {0 1e-10 2e-10} v {0 0.5 1.0} ic1 {0 1e-4 1e-3} ie1 {0 -1e-4 -1e-3}
	vbe1 {0 0.8 0.9} ic2 {0 0 0}}
    set r [dict create d_up 1e-10 d_down 1e-10 s_up 1e-10 s_down 1e-10 t50_up 2e-10 \
	t50_down 3e-9 v0 0 v1 1.2 v2 0 ic1pk_up 1e-3 t10_up 1e-10 ic2pk_up 0 ic2pk_down 0 \
	vbe2pk_up 0 vbe2pk_down 0]
    foreach k {t v ic1 ie1 vbe1 ic2} {
	dict set r up_$k [dict get $wave $k]
	dict set r down_$k [dict get $wave $k]
    }
    dict set r down_v {1.2 0.7 0.2}
    set job [dict create name bicmos_ref_made_up cl 0.3]
    set ok [zibel::bicmos::Edges $job $r 1.2 0.6]
    set off [dict replace $r v1 0.5]
    set neg [dict replace $r d_down -1e-12]
    set flat [dict replace $r up_v {0 0.1 0.2}]
    list [dict get $ok vd_V] [dict get $ok up share_q1] \
	[zibeltest::failure {zibel::bicmos::Edges $job $off 1.2 0.6}] \
	[lindex [zibeltest::failure {zibel::bicmos::Edges $job $neg 1.2 0.6}] 0] \
	[lindex [zibeltest::failure {zibel::bicmos::Edges $job $flat 1.2 0.6}] 0]
} -match glob -result {0.8 * {{ZIBEL MEASURE bicmos_ref_made_up.sp *} {deck bicmos_ref_made_up.sp: output before the pull-down (v1) at 0.5 V where 1.2 V was due*}} {ZIBEL MEASURE bicmos_ref_made_up.sp d_down} {ZIBEL MEASURE bicmos_ref_made_up.sp charge}}

# ---------------------------------------------------------------- ngspice

test bicmos-6.1 {ngspice: -[ie] of Q1 carries what a 0 V source in its emitter sees (1 %); Q2's lead sees more than [ic]} -body {
    # The test's deck holds x1's devices: check them against the cell file.
    set deck [zibeltest::slurp [file join $bicmost::cases ammeter_x1.sp]]
    set file [bicmost::X1]
    set same 1
    foreach l [dict get $file lines] {
	set found 0
	foreach d [split $deck \n] {
	    set d [string map {" ye " " y " " yc " " y "} " $d "]
	    if {[string equal -nocase [string trim $d] $l]} {
		set found 1
	    }
	}
	set same [expr {$same && $found}]
    }
    set r [dict get [zibel::run batch [list [dict create name ammeter_x1 deck $deck \
	expect {qie_up qe_up qic_up qc_up qie_down qe_down qic_down qc_down} \
	reject $zibel::bicmos::reject]] -dir [file join [bicmost::Dir] runs] -progress 0] ammeter_x1]
    list $same [expr {abs(-[dict get $r qie_up] - [dict get $r qe_up]) < 0.01 * abs([dict get $r qe_up])}] \
	[expr {[dict get $r qe_up] > 0}] \
	[expr {abs([dict get $r qc_up]) > abs([dict get $r qic_up])}] \
	[expr {abs([dict get $r qc_down]) > abs([dict get $r qic_down])}]
} -result {1 1 1 1 1}

test bicmos-6.2 {run at typ: V_D between 0.5 and 1.0 V, f0 between 0 and 1.01, from their own definitions} -body {
    set out {}
    foreach b {zibel_bicmos_x1 zibel_bicmos_x4} {
	set v [bicmost::Fig vd $b]
	lappend out [expr {[dict get $v vd_V] > 0.5 && [dict get $v vd_V] < 1.0}] \
	    [expr {[dict get $v f0] >= 0 && [dict get $v f0] <= 1.01}] \
	    [expr {abs([dict get $v f0] - (1.0 - [dict get $v vbe0_V] / [dict get $v vd_V])) < 1e-12}] \
	    [expr {[dict get $v vbe0_V] == [bicmost::Fig static $b hi vbe1_V]}] \
	    [dict get $v load_pF]
    }
    set out
} -result {1 1 1 1 0.3 1 1 1 1 1.2}

test bicmos-6.3 {run at typ: output high within 5 % of VDD and low within 5 % of 0, every device's idle current there} -body {
    set vdd [bicmost::Fig corner vdd]
    set out {}
    foreach b {zibel_bicmos_x1 zibel_bicmos_x4} {
	set hi [bicmost::Fig static $b lo]
	set lo [bicmost::Fig static $b hi]
	lappend out [expr {abs([dict get $hi vout_V] - $vdd) < 0.05 * $vdd}] \
	    [expr {abs([dict get $lo vout_V]) < 0.05 * $vdd}] \
	    [lsort [dict keys [dict get $hi mos]]] [lsort [dict keys [dict get $hi bjt]]] \
	    [zibel::run number [dict get $hi idd_A]]
    }
    set out
} -result {1 1 {XMN1 XMN2 XMN3 XMN4 XMP1 XMP2} {XQ1 XQ2} 1 1 1 {XMN1 XMN2 XMN3 XMN4 XMP1 XMP2} {XQ1 XQ2} 1}

test bicmos-6.4 {run at typ: x4 at 1.2 pF within 10 % of x1 at 0.3 pF, both edges} -body {
    list [expr {abs([bicmost::Fig scale ratio_rise] - 1.0) < 0.10}] \
	[expr {abs([bicmost::Fig scale ratio_fall] - 1.0) < 0.10}] \
	[bicmost::Fig ref zibel_bicmos_x1 load_pF] [bicmost::Fig ref zibel_bicmos_x4 load_pF]
} -result {1 1 0.3 1.2}

test bicmos-6.5 {run at typ: the sizing row of the cell file gives the reference run's delays; 30 rows, both marks} -body {
    set sz [bicmost::Fig sizing]
    set row [lindex [dict get $sz rows] [dict get $sz chosen]]
    set ref [bicmost::Fig ref zibel_bicmos_x1]
    list [llength [dict get $sz rows]] [dict get $row share] [dict get $row mn2_um] [dict get $row nx] \
	[expr {abs([dict get $row rise_ns] - [dict get $ref rise_ns]) < 1e-6 * [dict get $ref rise_ns]}] \
	[expr {abs([dict get $row fall_ns] - [dict get $ref fall_ns]) < 1e-6 * [dict get $ref fall_ns]}] \
	[expr {[dict get $sz coincide] == ([dict get $sz chosen] == [dict get $sz best])}]
} -result {30 0.25 0.3 1 1 1 1}

test bicmos-6.5.1 {run at typ: the row marked least has the least mean delay of the sweep's unequal rows, not the greatest} -body {
    set sz [bicmost::Fig sizing]
    set means [lmap r [dict get $sz rows] {dict get $r mean_ns}]
    set best [dict get [lindex [dict get $sz rows] [dict get $sz best]] mean_ns]
    list [expr {$best == [tcl::mathfunc::min {*}$means]}] \
	[expr {$best < [tcl::mathfunc::max {*}$means]}] \
	[expr {[llength [lsort -unique -real $means]] > 20}]
} -result {1 1 1}

test bicmos-6.6 {run at typ: 13 loads or more from 1 fF to 1 pF; five cells; the crossings agree with the delays' signs} -body {
    set loads [bicmost::Fig loads_pF]
    set bad {}
    foreach b {zibel_bicmos_x1 zibel_bicmos_x4} {
	foreach r {sg13g2_buf_16 sg13g2_inv_4} {
	    foreach edge {rise fall} {
		set f [bicmost::Fig versus $b $r load $edge faster]
		set i 0
		foreach cl $loads a [bicmost::Fig drive $b ${edge}_ns] o [bicmost::Fig drive $r ${edge}_ns] {
		    set in 0
		    foreach iv $f {
			if {$cl >= [lindex $iv 0] && $cl <= [lindex $iv 1]} {
			    set in 1
			}
		    }
		    if {$in != ($a < $o)} {
			lappend bad [list $b $r $edge $cl]
		    }
		}
	    }
	}
    }
    list [expr {[llength $loads] >= 13}] [lindex $loads 0] [lindex $loads end] \
	[lsort [dict keys [bicmost::Fig drive]]] $bad
} -result {1 0.001 1 {sg13g2_buf_16 sg13g2_buf_8 sg13g2_inv_4 zibel_bicmos_x1 zibel_bicmos_x4} {}}

test bicmos-6.7 {run at typ: charge shares in every edge and load are finite; Q1 carries charge in the pull-up at the reference load} -body {
    set out {}
    foreach b {zibel_bicmos_x1 zibel_bicmos_x4} {
	set ok 1
	foreach edge {up down} {
	    foreach k {share_q1 share_q2 ic2pk_A vbe2pk_V} {
		foreach x [bicmost::Fig charge $b $edge $k] {
		    set ok [expr {$ok && [zibel::run number $x]}]
		}
		set ok [expr {$ok && [llength [bicmost::Fig charge $b $edge $k]] == [llength [bicmost::Fig loads_pF]]}]
	    }
	}
	set s [bicmost::Fig charge $b ref up share_q1]
	lappend out $ok [expr {$s > 0.1 && $s < 1.0}]
    }
    set out
} -result {1 1 1 1}

test bicmos-6.8 {run at typ: figures.dict, report.md and the PNG pictures are written whole} -body {
    set out [dict get [bicmost::Figures] out]
    set dir [file join $out typ bicmos]
    set fig [bicmost::Fig]
    set back [zibeltest::slurp [file join $dir figures.dict]]
    set report [zibeltest::slurp [file join $dir report.md]]
    set sections {}
    foreach s {"V_D and f0" "Static levels" "Sizing sweep" "Against the kit's drivers"
	"Crossover loads" "Where the buffers lose" "Share of the load charge" "Pictures"} {
	lappend sections [regexp -line "^##+ [string map {' .} $s]\$" $report]
    }
    set pngs {}
    foreach p [dict get $fig pictures] {
	set f [open $p rb]
	set head [read $f 8]
	close $f
	lappend pngs [expr {$head eq $bicmost::signature && [file size $p] > 1000}]
    }
    set same [expr {[lsort [dict keys $back]] eq [lsort [dict keys $fig]]}]
    foreach k [dict keys $fig] {
	set same [expr {$same && [dict get $back $k] eq [dict get $fig $k]}]
    }
    list $same $sections [string match "*`bin/zibel bicmos -corner typ`*" $report] \
	[llength [dict get $fig pictures]] $pngs \
	[glob -nocomplain -directory $dir -tails *.tmp*] \
	[glob -nocomplain -directory [file join $dir plots] -tails *.tmp*] \
	[file tail [lindex [dict get $fig pictures] 0]]
} -result {1 {1 1 1 1 1 1 1 1} 1 3 {1 1 1} {} {} delay_load.png}

test bicmos-6.9 {run at typ: the ramp of the figures and of every deck is that of zibel::stim edge} -body {
    set c [bicmost::Corner [dict get [bicmost::Figures] out] typ]
    set slew [bicmost::Fig input_transition_ns]
    set th [dict get $c header thresholds]
    list [expr {[bicmost::Fig ramp_ns] == [dict get [zibel::stim edge $c $slew] RAMP]}] \
	[expr {[bicmost::Fig ramp_ns] == $slew / ([dict get $th hi] - [dict get $th lo])}] \
	[expr {[bicmost::Fig thresholds] eq $th}] [expr {[bicmost::Fig corner] eq [zibel::spec corner typ]}]
} -result {1 1 1 1}

# ----------------------------------------------------------------- decks

test bicmos-7.1 {decks: a buffer's and a driver's edge decks take the levels and the ramp of zibel::stim edge} -body {
    set c [bicmost::Corner [file join [bicmost::Dir] out] typ]
    set stim [zibel::stim edge $c 0.05]
    set out {}
    foreach {cmd cell} {EdgeJob zibel_bicmos_x1 DriveJob sg13g2_inv_4} {
	set x [zibel::bicmos cell $cell]
	set j [zibel::bicmos::$cmd t_$cell [dict get $x sub] [dict get $x in] [dict get $x out] \
	    $c $stim 0.05 0.3 0.01]
	set w [dict get $j window]
	set deck [dict get $j deck]
	lappend out [expr {[dict get $w ramp] == [dict get $stim RAMP] * 1e-9}] \
	    [expr {abs([dict get $w T2] - [dict get $w T1] - [dict get $stim RAMP] * 1e-9) < 1e-15}] \
	    [regexp -line "^vdd vdd 0 [dict get $stim VDD]\$" $deck] \
	    [regexp -line "^vin \\S+ 0 pwl\\(0 [dict get $stim VDD] [dict get $w T1] [dict get $stim VDD]\
		[dict get $w T2] 0 [dict get $w T3] 0 [dict get $w T4] [dict get $stim VDD]\\)\$" $deck] \
	    [string match "*val=[dict get $stim VTHIN] *val=[dict get $stim VTHOUT] *" $deck] \
	    [string match "*=[dict get $stim VLO] *=[dict get $stim VHI] *" $deck]
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test bicmos-7.2 {decks: the edge and driver templates include one bench block and hold no copy of it} -body {
    set out {}
    set frag [zibeltest::slurp [file join $bicmost::root templates fragments bicmos_bench.sp.tmpl]]
    foreach t {bicmos_edge bicmos_drive} {
	set text [zibeltest::slurp [file join $bicmost::root templates $t.sp.tmpl]]
	lappend out [regexp -all -line {^@include fragments/bicmos_bench.sp.tmpl@$} $text] \
	    [regexp -all -line {^vin } $text] [regexp -all -line {^vin } $frag]
    }
    set out
} -result {1 0 1 1 0 1}

test bicmos-7.3 {wave: interp, integral and crossing on a made-up waveform} -body {
    set ts {0.0 1.0 2.0}
    set ys {0.0 10.0 30.0}
    list [zibel::wave interp $ts $ys 1.5] [zibel::wave integral $ts $ys 0 2] \
	[zibel::wave integral $ts $ys 0.5 1.5] [zibel::wave crossing $ts $ys 0 15 1] \
	[zibel::wave crossing $ts $ys 0 15 0] [zibel::wave crossing $ts $ys 1.5 15 1] \
	[zibel::wave crossing $ts {30.0 10.0 0.0} 0.5 15 0]
} -match near -result {{20 1e-12} {25 1e-12} {11.25 1e-12} {1.25 1e-12} {{} 0} {{} 0} {0.75 1e-12}}

test bicmos-7.4 {wave: a time outside the samples is refused} -body {
    zibel::wave interp {0 1 2} {0 10 30} 3
} -returnCodes error -errorCode {ZIBEL WAVE SAMPLES} -result {time 3 lies outside the samples (0 to 2)}

test bicmos-7.5 {wave: numbers and rising raise the caller's error code} -body {
    list [zibeltest::failure {zibel::wave numbers {ZIBEL X} what {1 2} {1 nan}}] \
	[zibeltest::failure {zibel::wave numbers {ZIBEL X} what {1 2} {1 2 3}}] \
	[zibeltest::failure {zibel::wave rising {ZIBEL X} what {1 2 2}}] \
	[zibel::wave rising {ZIBEL X} what {1 2 2} 0] [zibel::wave numbers {ZIBEL X} what {1 2} {3 4}]
} -result {{{ZIBEL X} {what: "nan" is not a finite number}} {{ZIBEL X} {what: lists of unequal length}} {{ZIBEL X} {what: 2 is followed by 2; they must rise from the least to the greatest (are the ends swapped?)}} {} {}}

cleanupTests
file delete -force $bicmost::tmp
