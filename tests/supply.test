# supply.test --
#
#	Tests of zibel::supply (lib/zibel/predict/supply.tcl), the supply
#	where T3 vanishes (Zibel specification, section 3.6):
#	    rule      the greatest swept supply at which Q2 does not turn on
#	              at any load, on made-up sweeps: Q2 on at every supply,
#	              at none, from a supply up, not monotonic, one load of
#	              several on; each sweep in both orders of its rows; one
#	              supply written two ways; rows that are not rows refused
#	    read      a made-up deck output (tests/cases/supply/edge.out)
#	              read, V_D as its note works it out; a value missing or
#	              garbled, a sample missing, an output off its rail:
#	              each an error naming the deck
#	    supplies  the sets' supplies, the corner's own among them; an
#	              unknown set refused before any run
#	    ratings   the kit's ratings read from its model files; a model
#	              file without the line refused, naming it
#	    report    made-up figures: the answers with V_D of each supply
#	              and of the corner's own, the report's tables, the
#	              pictures drawn
#	    ngspice   one real deck (x1 at its reference load, at 1.2 V)
#	              read by the package and checked against a reading of
#	              its own waveform file apart from the deck's measures
#	Every file is written under a fresh folder in /tmp; nothing goes into
#	the project's out/.

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel::supply
package require zibel::run
package require zibel::bicmos

namespace eval supplyt {
    variable here [file dirname [file normalize [info script]]]
    variable cases [file join $here cases supply]
    variable tmp [file join /tmp zibel-supply-test-[pid]-[clock microseconds]]
    file delete -force $tmp
    file mkdir $tmp
}

customMatch near zibeltest::near

# supplyt::sweep --
#	A made-up sweep: rows {supply load on} from a list of supplies and,
#	per supply, the on flags of its loads.
# Arguments: spec, a list of {supply {on on ...}}.
# Result: rows.
proc supplyt::sweep {spec} {
    set rows {}
    foreach s $spec {
	lassign $s v ons
	foreach on $ons cl {0.001 0.1 2.4} {
	    lappend rows [list $v $cl $on]
	}
    }
    return $rows
}

# supplyt::answer --
#	The rule's answer on rows and on the same rows reversed, which must
#	agree.
# Result: {supply never on_V monotonic}, or a note when the orders
#	disagree.
proc supplyt::answer {rows} {
    set a [zibel::supply threshold $rows]
    set b [zibel::supply threshold [lreverse $rows]]
    if {$a ne $b} {
	return "orders disagree: $a / $b"
    }
    lmap k {supply never on_V monotonic} {dict get $a $k}
}

test supply-rule-1 {Q2 turns on at some load at every supply: no supply} -body {
    supplyt::answer [supplyt::sweep {{0.9 {1 0 0}} {1.2 {1 0 0}} {1.65 {1 1 0}}}]
} -result {{} 0 {0.900 1.200 1.650} 1}

test supply-rule-2 {Q2 never turns on: the top of the sweep} -body {
    supplyt::answer [supplyt::sweep {{0.9 {0 0 0}} {1.2 {0 0 0}} {1.65 {0 0 0}}}]
} -result {1.650 1 {} 1}

test supply-rule-3 {Q2 turns on from a supply up: the one below it} -body {
    supplyt::answer [supplyt::sweep {{0.9 {0 0 0}} {1.0 {0 0 0}} {1.1 {0 1 0}} {1.2 {1 1 0}}}]
} -result {1.000 0 {1.100 1.200} 1}

test supply-rule-4 {not monotonic: the greatest supply off, flagged} -body {
    supplyt::answer [supplyt::sweep {{0.9 {0 0 0}} {1.0 {0 0 1}} {1.1 {0 0 0}} {1.2 {1 0 0}}}]
} -result {1.100 0 {1.000 1.200} 0}

test supply-rule-5 {rows in no order, one supply written two ways} -body {
    supplyt::answer {{1.200 0.1 0} {0.9 2.4 0} {1.2 2.4 1} {0.900 0.1 0} {1.650 0.1 1}}
} -result {0.900 0 {1.200 1.650} 1}

test supply-rule-6 {no rows refused} -body {
    zibel::supply threshold {}
} -returnCodes error -errorCode {ZIBEL SUPPLY RULE} -result {no rows: a sweep is due}

test supply-rule-7 {a row whose on flag is not 0 or 1 refused} -body {
    zibel::supply threshold {{0.9 0.1 0} {1.2 0.1 yes}}
} -returnCodes error -errorCode {ZIBEL SUPPLY RULE} -match glob -result {row "1.2 0.1 yes"*}

test supply-rule-8 {a row without a numeric supply refused} -body {
    zibel::supply threshold {{low 0.1 0}}
} -returnCodes error -errorCode {ZIBEL SUPPLY RULE} -match glob -result {row "low 0.1 0"*}

test supply-read-1 {a deck's output read; V_D halfway between two samples} -body {
    set r [zibel::supply read supply_x1_v1200_ref.sp \
	[zibeltest::slurp [file join $supplyt::cases edge.out]] 1.2]
    lmap k {vbe2pk_V tvbe2pk_ns ic2pk_A ic1pk_A d_up_ns vd_V t10_ns} {dict get $r $k}
} -match near -result {{0.3125 1e-12} {0.08 1e-9} {1e-5 1e-12} {2e-3 1e-12} {0.035 1e-9}
    {0.73 1e-9} {0.025 1e-9}}

test supply-read-2 {away from the reference load V_D is not read} -body {
    set r [zibel::supply read supply_x1_v1200_c0.sp \
	[zibeltest::slurp [file join $supplyt::cases edge.out]] 1.2 0]
    lsort [dict keys $r]
} -result {d_up_ns ic1pk_A ic2pk_A tvbe2pk_ns vbe2pk_V}

# supplyt::edit --
#	The made-up output with one line changed.
# Arguments: from, to (string map pairs).
proc supplyt::edit {args} {
    string map $args [zibeltest::slurp [file join $supplyt::cases edge.out]]
}

test supply-read-3 {Q2's peak missing: an error naming the deck} -body {
    zibel::supply read supply_x1_v1200_c0.sp [supplyt::edit "ZIBEL vbe2pk 0.3125\n" {}] 1.2 0
} -returnCodes error -errorCode {ZIBEL MEASURE supply_x1_v1200_c0.sp vbe2pk} \
    -match glob -result {deck supply_x1_v1200_c0.sp: measurement vbe2pk failed (not printed)}

test supply-read-4 {Q2's peak garbled: an error naming the deck} -body {
    zibel::supply read supply_x1_v1200_c0.sp [supplyt::edit "vbe2pk 0.3125" "vbe2pk 0.31x5"] 1.2 0
} -returnCodes error -errorCode {ZIBEL MEASURE supply_x1_v1200_c0.sp vbe2pk} \
    -match glob -result {deck supply_x1_v1200_c0.sp: measurement vbe2pk failed (value "0.31x5")}

test supply-read-5 {a measure ngspice could not make (empty value): an error naming the deck} -body {
    zibel::supply read supply_x4_v0900_c3.sp [supplyt::edit "ZIBEL vend 1.19" "ZIBEL vend "] 1.2 0
} -returnCodes error -errorCode {ZIBEL MEASURE supply_x4_v0900_c3.sp vend} \
    -match glob -result {deck supply_x4_v0900_c3.sp: measurement vend failed*}

test supply-read-6 {a sample missing: an error naming the deck} -body {
    zibel::supply read supply_x1_v1200_ref.sp [supplyt::edit "ZIBEL s_vbe1_2 0.70\n" {}] 1.2
} -returnCodes error -errorCode {ZIBEL MEASURE supply_x1_v1200_ref.sp s_vbe1} \
    -match glob -result {deck supply_x1_v1200_ref.sp: vector s_vbe1 lacks point 2}

test supply-read-7 {the output short of the supply at the end: an error naming the deck} -body {
    zibel::supply read supply_x1_v1200_c0.sp [supplyt::edit "vend 1.19" "vend 0.95"] 1.2 0
} -returnCodes error -errorCode {ZIBEL MEASURE supply_x1_v1200_c0.sp vend} \
    -match glob -result {deck supply_x1_v1200_c0.sp: the output at the end (vend) at 0.95 V*}

test supply-read-8 {samples that never reach a tenth of Q1's peak: an error naming the deck} -body {
    zibel::supply read supply_x1_v1200_ref.sp [supplyt::edit "s_ic1_3 3.0E-04" "s_ic1_3 1.5E-04"] 1.2
} -returnCodes error -errorCode {ZIBEL MEASURE supply_x1_v1200_ref.sp vd} \
    -match glob -result {deck supply_x1_v1200_ref.sp: V_D: *never reaches a tenth*}

test supply-supplies-1 {the whole sweep: 0.9 V to 1.65 V by 0.05 V} -body {
    set s [zibel::supply supplies all 1.20]
    list [llength $s] [lindex $s 0] [lindex $s end] [expr {"1.200" in $s}]
} -result {16 0.900 1.650 1}

test supply-supplies-2 {the sample: the ends and the corner's own, also off the grid} -body {
    list [zibel::supply supplies sample 1.2] [zibel::supply supplies sample 1.08]
} -result {{0.900 1.200 1.650} {0.900 1.080 1.650}}

test supply-supplies-3 {an unknown set refused} -body {
    zibel::supply supplies most 1.2
} -returnCodes error -errorCode {ZIBEL USAGE} -result {unknown set "most": sample or all}

test supply-run-1 {an unknown set refused before any run} -body {
    zibel::supply run [zibeltest::corner typ [file join $supplyt::tmp none]] -set most
} -returnCodes error -errorCode {ZIBEL USAGE} -result {unknown set "most": sample or all}

test supply-run-2 {an unknown option refused} -body {
    zibel::supply run [zibeltest::corner typ [file join $supplyt::tmp none]] -sets all
} -returnCodes error -errorCode {ZIBEL USAGE} -match glob -result {unknown option -sets*}

test supply-ratings-1 {the kit's ratings: the smaller of the MOS's and the npn13G2's} -body {
    set r [zibel::supply ratings]
    list [expr {[dict get $r mos_V] > 0 && [dict get $r hbt_V] > 0}] \
	[expr {[dict get $r max_V] == min([dict get $r mos_V], [dict get $r hbt_V])}] \
	[file tail [dict get $r mos_file]] [file tail [dict get $r hbt_file]]
} -result {1 1 cornerMOSlv.lib sg13g2_hbt_mod.lib}

test supply-ratings-2 {a model file without its rating line refused, naming it} -body {
    set f [file join $supplyt::cases nomodel.lib]
    zibel::supply::Rating $f {^\.subckt\s+npn13G2\s} {Maximum collector-to-emitter voltage}
} -returnCodes error -errorCode [list ZIBEL KIT [file join $supplyt::cases nomodel.lib]] \
    -match glob -result {model file *nomodel.lib: no header line*}

# supplyt::made --
#	Made-up figures of a run: two buffers, two supplies, two loads; x1's
#	Q2 turns on at 1.65 V at the least load, x4's never.
# Result: {fig rows}.
proc supplyt::made {} {
    set fig [dict create command "bin/zibel predict -corner typ -set sample" \
	corner {name typ mos mos_tt hbt hbt_typ vdd 1.20 temp 25} set sample \
	input_transition_ns 0.05 thresholds {in 0.5 out 0.5 lo 0.2 hi 0.8} \
	ratings {mos_V 1.5 hbt_V 1.6 max_V 1.5 mos_file /k/cornerMOSlv.lib
	    hbt_file /k/sg13g2_hbt_mod.lib} \
	supplies_V {1.200 1.650} reference_pF {zibel_bicmos_x1 0.3 zibel_bicmos_x4 1.2} \
	index_cell {zibel_bicmos_x1 sg13g2_buf_8 zibel_bicmos_x4 sg13g2_buf_8} \
	loads_pF {zibel_bicmos_x1 {0.001 2.4} zibel_bicmos_x4 {0.001 2.4}}]
    set rows {}
    set vds {}
    foreach {b v vd pks} {
	zibel_bicmos_x1 1.200 0.80 {0.50 0.01} zibel_bicmos_x1 1.650 0.85 {0.90 0.02}
	zibel_bicmos_x4 1.200 0.81 {0.30 0.01} zibel_bicmos_x4 1.650 0.86 {0.40 0.03}
    } {
	dict set vds $b $v [dict create vd_V $vd deck d.sp]
	foreach cl {0.001 2.4} pk $pks {
	    lappend rows [dict create buffer $b supply_V $v load_pF $cl vbe2pk_V $pk \
		vd_V $vd on [expr {$pk >= $vd}] rated [expr {$v <= 1.5}] ic2pk_A 1e-6 \
		tvbe2pk_ns 0.1 deck d.sp]
	}
    }
    set rows [dict create rows $rows vd $vds]
    set fig [zibel::supply::Answers $fig $rows]
    foreach b {zibel_bicmos_x1 zibel_bicmos_x4} {
	set p [zibel::supply threshold {{1.2 0.001 0} {1.65 0.001 0}}]
	dict set p t3_ns {1.200 {0.0 0.0} 1.650 {0.0 -}}
	dict set p von_V {1.200 1.9 1.650 2.1}
	dict set fig predictor $b $p
    }
    list $fig $rows
}

test supply-report-1 {made-up figures: the answers, the report's lines} -body {
    lassign [supplyt::made] fig rows
    set dir [file join $supplyt::tmp report]
    dict set fig pictures [zibel::supply::Pictures $fig $rows $dir]
    set text [zibel::supply::Report $fig $rows]
    list [dict get $fig ngspice zibel_bicmos_x1 supply] \
	[dict get $fig ngspice zibel_bicmos_x1 peak_vbe2_V] \
	[dict get $fig ngspice_own_vd zibel_bicmos_x1 on_V] \
	[dict get $fig ngspice zibel_bicmos_x4 never] \
	[string match "*| zibel_bicmos_x1 | 1.200 V | 0.900 V (1.650 V, 0.001 pF) | 0.800 to 0.850 V |*" $text] \
	[string match "*| 1.650 | 0.900\\* | 0.020 |*" $text] \
	[string match "*| 1.650 | 2.100 | 0.825 | 0 | - |*" $text] \
	[regexp {@[A-Z_]+@} $text] \
	[lmap f [dict get $fig pictures] {expr {[file size $f] > 0}}]
} -result {1.200 0.90 1.650 1 1 1 1 0 {1 1}}

# supplyt::wave --
#	Reads a waveform file of ngspice's wrdata with a header line of
#	vector names and one shared time column.
# Arguments: file.
# Result: dict name -> list of numbers.
proc supplyt::wave {file} {
    set lines [split [string trim [zibeltest::slurp $file]] \n]
    set names [lindex $lines 0]
    set out {}
    foreach line [lrange $lines 1 end] {
	foreach n $names x $line {
	    dict lappend out $n $x
	}
    }
    return $out
}

# supplyt::within --
#	A figure against its reading apart.
# Arguments: what; got; want; rel, the relative tolerance.
# Result: "what ok", or what with both figures.
proc supplyt::within {what got want rel} {
    if {abs($got - $want) <= $rel * abs($want)} {
	return "$what ok"
    }
    return "$what $got against $want"
}

test supply-ngspice-1 {one deck: Q2's peak and V_D against its own waveform file} -body {
    set corner [zibeltest::corner typ [file join $supplyt::tmp one]]
    set cell [zibel::bicmos cell zibel_bicmos_x1]
    set cl [zibel::bicmos reference zibel_bicmos_x1]
    set job [zibel::supply::Job supply_x1_v1200_ref $cell $corner 1.200 0.05 $cl]
    set dir [file join $supplyt::tmp one runs]
    zibel::run batch [list $job] -dir $dir -workers 1 -progress 0
    set log [file join $dir w1 supply_x1_v1200_ref.log]
    set r [zibel::supply read $log [zibeltest::slurp $log] 1.2]
    # The waveform file apart: Q2's peak from the input edge's start (the
    # deck's T1, 0.1 ns) on; Q1's peak, the first sample at or above a
    # tenth of it, and Vbe1 interpolated there.
    set w [supplyt::wave [file join $dir w1 [dict get $job wave]]]
    set t1 0.1e-9
    set pk -1e9
    set ic1pk -1e9
    foreach t [dict get $w time] v2 [dict get $w vbe2] i1 [dict get $w ic1] {
	if {$t >= $t1} {
	    set pk [expr {max($pk, $v2)}]
	    set ic1pk [expr {max($ic1pk, $i1)}]
	}
    }
    set vd 0
    set prev {}
    foreach t [dict get $w time] i1 [dict get $w ic1] v1 [dict get $w vbe1] {
	if {$prev ne {} && $t >= $t1 && $i1 >= $ic1pk / 10} {
	    lassign $prev pi pv
	    set f [expr {($ic1pk / 10 - $pi) / ($i1 - $pi)}]
	    set vd [expr {$pv + $f * ($v1 - $pv)}]
	    break
	}
	set prev [list $i1 $v1]
    }
    list [supplyt::within vbe2pk [dict get $r vbe2pk_V] $pk 1e-4] \
	[supplyt::within ic1pk [dict get $r ic1pk_A] $ic1pk 1e-4] \
	[supplyt::within vd [dict get $r vd_V] $vd 1e-3] \
	[supplyt::within vend [lindex [dict get $w vo] end] 1.2 0.05]
} -result {{vbe2pk ok} {ic1pk ok} {vd ok} {vend ok}}

file delete -force $supplyt::tmp
cleanupTests
