# path8.test --
#
#	Tests of zibel::check chain8 (lib/zibel/check/path/chain8.tcl, with
#	spef.tcl and sdf.tcl): the eight-stage chain sta/chain8.v that mixes
#	both BiCMOS buffers with kit cells (Zibel specification, sections
#	4.2, 4.3 and 4.6), on a copy of the main job's results (OUT/typ):
#	    rows       the rows of the untouched copy: every stage of the
#	               chain, rise and fall, the class of stages driven by a
#	               cell with its measured reason, the SPEF file written
#	               under OUT/typ/chain8/ and put into ngspice as the same
#	               elements, the SDF file written and read back
#	    gates      a stage's delay (s1, driven by the path's linear input)
#	               and the whole path, with and without the SPEF wire,
#	               just past and just inside path_worst_rel on each side;
#	               one stage failing alone; the SDF's written and
#	               annotated delays just past and just inside their
#	               tolerance on each side, and one stage's delay in the
#	               file changed; the SPEF read back just past and just
#	               inside its tolerance
#	    readers    the sign-off's SPEF and SDF readers, OpenSTA's
#	               read_spef and read_sdf, and the log parser's parts for
#	               an SDF read, each on garbled input: an error, never a
#	               pass
#	    missing    no tool on PATH, sta not on PATH, a Liberty file of
#	               the chain missing, the chain's netlist missing, the
#	               facts without the wire figures: failing rows; a SPEF
#	               or SDF file missing: an error of its reader
#	The wire figures of section 4.6 are read here from the
#	specification's text and given to the check in its facts; one test
#	asks that zibel::ref sdc gives the same.  Tables are changed in the
#	copy with the characterisation's writer (zibel::flow), as
#	tests/check.test does; the sign-off runs a deck whose text it ran
#	before in this process from memory, so the plants cost no new
#	ngspice runs.

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel

set run [zibeltest::spine]
set root $zibeltest::root

namespace eval path8test {
    variable tmp [file join [zibeltest::tmp] zibel-path8-test-[pid]-[clock microseconds]]
    variable base [file join $tmp base]
    variable cases [file join $::root tests cases path8]
    variable chain [file join $::root sta chain8.v]
    variable expect [zibel::flow expected]
    variable omit {}
}

# path8test::Copy --
#	A fresh copy of OUT/typ of the main job without its run folders.
# Result: the copy's OUT folder.
proc path8test::Copy {name} {
    variable tmp
    variable base
    set dir [file join $tmp $name]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $base typ] [file join $dir typ]
    return $dir
}

# path8test::Restore --
#	Puts the pristine char results and Liberty files back into a copy.
proc path8test::Restore {out} {
    variable base
    foreach d {data plain extracted effort.txt} {
	file delete -force [file join $out typ $d]
	file copy [file join $base typ $d] [file join $out typ $d]
    }
}

# path8test::ScaleTables --
#	Writes a cell's Liberty file into a copy with tables of one arc
#	scaled, and the view's library file again (zibel::flow write).
# Arguments: out; cell; id, the arc; scales, dict type -> factor.
proc path8test::ScaleTables {out cell id scales} {
    variable expect
    variable omit
    set r [zibel::flow load $out typ $cell plain]
    set arcs [dict get $r arcs]
    set i [lsearch -exact [lmap a $arcs {dict get $a arc id}] $id]
    set a [lindex $arcs $i]
    dict for {type f} $scales {
	set t [dict get $a tables $type]
	dict set t values [lmap row [dict get $t values] {lmap v $row {expr {$v * $f}}}]
	dict set a tables $type $t
    }
    lset arcs $i $a
    dict set r arcs $arcs
    zibel::flow save $out $r
    set rs {}
    foreach cv $expect {
	lassign $cv c view
	if {$view eq "plain"} {
	    lappend rs [expr {$c eq $cell ? $r : [zibel::flow load $out typ $c $view]}]
	}
    }
    zibel::flow write [zibeltest::corner typ $out] $rs $omit
}

# path8test::Facts --
#	The sign-off's facts of typ with the wire figures of section 4.6,
#	read here from the specification's text (resistance in ohm/um,
#	capacitance in pF/um).
proc path8test::Facts {} {
    set text [zibeltest::slurp [zibel::ref specfile]]
    if {![regexp {resistance\s+of\s+([0-9.]+)\s+\u03a9/\u00b5m\s+and\s+a\s+capacitance\s+of\s+([0-9.]+)\s+fF/\u00b5m} $text -> r c]} {
	error "section 4.6 gives no wire figures"
    }
    set facts [zibel::ref facts typ]
    dict set facts sdc wire_res $r
    dict set facts sdc wire_cap [expr {$c * 1e-3}]
    return $facts
}

# path8test::Stages --
#	The failing keys of the path rows of stages (check path or
#	path-ramp, key stage), sorted.
proc path8test::Stages {rows} {
    zibeltest::failing [lmap r $rows {
	expr {[dict exists $r stage] && [dict get $r check] in {path path-ramp} ? $r : [continue]}
    }]
}

# path8test::Figures --
#	OpenSTA's and ngspice's value of a path row: the whole path's from
#	its detail, a stage's from its keys.
proc path8test::Figures {row} {
    if {[dict exists $row sta]} {
	return [list [dict get $row sta] [dict get $row ngspice]]
    }
    if {![regexp {OpenSTA (\S+) ns, ngspice (\S+) ns} [dict get $row detail] -> y ref]} {
	error "cannot read the path row's detail \"[dict get $row detail]\""
    }
    list $y $ref
}

# path8test::Want --
#	OpenSTA's value that puts a row's error at e above (up) or below
#	(down) its ngspice value.
proc path8test::Want {row side e} {
    lassign [Figures $row] y ref
    expr {$side eq "up" ? $ref * (1 + $e) : $ref * (1 - $e)}
}

# path8test::Case --
#	Scales tables in the copy and runs the check.
# Result: the rows.
proc path8test::Case {out cell id scales} {
    Restore $out
    ScaleTables $out $cell $id $scales
    zibel::check chain8 $out [Facts]
}

# path8test::Garble --
#	A copy of a file with one change (the text must be there).
# Result: the copy's path.
proc path8test::Garble {src name from to} {
    variable tmp
    set text [zibeltest::slurp $src]
    if {[string first $from $text] < 0} {
	error "\"$from\" is not in $src"
    }
    set file [file join $tmp garbled $name]
    file mkdir [file dirname $file]
    zibeltest::put $file [string map [list $from $to] $text]
    return $file
}

# The pristine copy of the main job's results.
file mkdir [file join $path8test::base typ]
foreach d {data plain extracted netlists effort.txt} {
    file copy [file join [dict get $run out] typ $d] [file join $path8test::base typ $d]
}
set path8test::omit [zibel::flow omitted [dict get $run out] typ]
set prel [zibel::ref limit path_worst_rel]
set out8 [path8test::Copy chain8]
set rows8 [zibel::check chain8 $out8 [path8test::Facts]]
set libs8 [lmap c {sg13g2_inv_1 zibel_bicmos_x1 sg13g2_nand2_2 zibel_bicmos_x4 sg13g2_buf_8} {
    file join $out8 typ plain $c.lib
}]
set sdc [file join $root sta chain.sdc]
set spef8 [file join $out8 typ chain8 chain8.spef]
set sdf8 [file join $out8 typ chain8 chain8.sdf]
file copy $spef8 [file join $path8test::tmp chain8.spef]
file copy $sdf8 [file join $path8test::tmp chain8.sdf]
set spef8 [file join $path8test::tmp chain8.spef]
set sdf8 [file join $path8test::tmp chain8.sdf]
set s1fall {path sg13g2_inv_1 plain {s1 A->Y} cell_fall}
set riseKey {path chain8 plain in->out {input rise}}
set fallKey {path chain8 plain in->out {input fall}}
set spefRise {path-spef chain8 plain in->out {input rise}}
set spefFall {path-spef chain8 plain in->out {input fall}}

# --- 1. the rows of the untouched copy ----------------------------------------

test path8-1.1 {chain8: rows of every check, every stage s1 to s8 rise and fall, both buffers among them} -body {
    set counts {}
    foreach r $rows8 {
	dict incr counts [dict get $r check]
    }
    set stages [lsort -unique [lmap r $rows8 {expr {[dict exists $r stage] && [dict get $r check] eq "path" ? [dict get $r stage] : [continue]}}]]
    set cells [lsort -unique [lmap r $rows8 {expr {[dict exists $r stage] ? [dict get $r cell] : [continue]}}]]
    set items [lsort -unique [lmap r $rows8 {expr {[dict get $r check] eq "path" && [dict exists $r stage] ? [dict get $r item] : [continue]}}]]
    list [lsort -stride 2 $counts] $stages $cells $items
} -result {{path 34 path-ramp 28 path-spef 2 sdf 33 spef 1} {s1 s2 s3 s4 s5 s6 s7 s8} {sg13g2_buf_8 sg13g2_inv_1 sg13g2_nand2_2 zibel_bicmos_x1 zibel_bicmos_x4} {cell_fall cell_rise fall_transition rise_transition}}

test path8-1.2 {chain8: s1 (driven by the path's linear input) takes path_worst_rel; s2 to s8 the class bound with their measured reason, and path-ramp rows at path_worst_rel} -body {
    set res {}
    foreach r $rows8 {
	if {![dict exists $r stage] || [dict get $r check] ni {path path-ramp}} {
	    continue
	}
	set k [list [dict get $r check] [expr {[dict get $r stage] eq "s1"}] \
	    [expr {[dict get $r limit] / $prel}] [dict exists $r ramp] [dict exists $r class]]
	dict incr res $k
    }
    lsort -stride 2 $res
} -result {{path 0 2.0 1 1} 28 {path 1 1.0 0 0} 4 {path-ramp 0 1.0 0 0} 28}

test path8-1.3 {chain8: every row has the fields of a check row and a numeric value} -body {
    set bad {}
    foreach r $rows8 {
	foreach k {check cell view arc item value limit pass detail} {
	    if {![dict exists $r $k]} {
		lappend bad [list [zibeltest::key $r] $k]
	    }
	}
	if {![string is double -strict [dict get $r value]]} {
	    lappend bad [list [zibeltest::key $r] [dict get $r value]]
	}
    }
    set bad
} -result {}

test path8-1.4 {SPEF: written under OUT/typ/chain8/, one net n4 of 10 R and 11 C, read back equal to 300 um of the section 4.6 figures, and the row passes} -body {
    set nets [zibel::check::SpefRead [file join $out8 typ chain8 chain8.spef]]
    set d [dict get $nets n4]
    set r 0.0
    foreach x [dict get $d res] {
	set r [expr {$r + [lindex $x 2]}]
    }
    set row [zibeltest::row $rows8 {spef chain8 plain n4 {RC read back}}]
    list [dict keys $nets] [llength [dict get $d res]] [dict size [dict get $d caps]] \
	[zibeltest::nearby $r [expr {300 * 2.07259}] 1e-3] \
	[zibeltest::nearby [dict get $d total] [expr {300 * 0.173072e-15}] 1e-21] \
	[dict get $d conn] [dict get $row pass]
} -result {n4 10 11 1 1 {s4:Y O s5:A I} 1}

test path8-1.5 {SPEF: the ngspice deck of the SPEF run holds the same R and C elements, and the receiver s5's input on the far node} -body {
    set deck [zibeltest::slurp [file join $out8 typ runs signoff_path_chain8_spef chain_spef deck.sp]]
    set lines [split $deck \n]
    set el [dict get [zibel::check::SpefSpice [zibel::check::SpefRead [file join $out8 typ chain8 chain8.spef]]] elements]
    list [llength $el] [llength [lmap e $el {expr {$e in $lines ? $e : [continue]}}]] \
	[llength [lsearch -all -regexp $lines {^xs5 \S+ n4_s5_A }]]
} -result {21 21 1}

test path8-1.6 {SPEF: the whole path with the wire has a row per input edge, OpenSTA's read with no warning and the wire's delay in OpenSTA and ngspice named} -body {
    lmap k [list $spefRise $spefFall] {
	set r [zibeltest::row $rows8 $k]
	list [dict get $r limit] [regexp {read by OpenSTA with no warning, the wire n4 from s4/Y to s5/A: OpenSTA [0-9.]+ ps, ngspice [0-9.]+ ps} [dict get $r detail]]
    }
} -result [list [list $prel 1] [list $prel 1]]

test path8-1.7 {SDF: written under OUT/typ/chain8/, every cell arc annotated when read back, each written and annotated delay of the path equal to report_dcalc's} -body {
    set sdfRows [lmap r $rows8 {expr {[dict get $r check] eq "sdf" ? $r : [continue]}}]
    list [file exists [file join $out8 typ chain8 chain8.sdf]] [llength $sdfRows] \
	[zibeltest::failing $sdfRows] [lsort -unique [lmap r $sdfRows {dict get $r limit}]] \
	[dict get [zibeltest::row $rows8 {sdf chain8 plain {cell arcs} annotated}] detail]
} -result {1 33 {} {0 1e-6} {OpenSTA read chain8.sdf back with no warning: 9 of 9 cell arcs annotated (report_annotated_delay)}}

test path8-1.8 {the wire figures of section 4.6 come from zibel::ref sdc (ohm/um, pF/um), as the check's facts take them} -body {
    set s [zibel::ref sdc]
    list [expr {[dict exists $s wire_res] ? [dict get $s wire_res] : {none}}] \
	[expr {[dict exists $s wire_cap] ? [dict get $s wire_cap] : {none}}]
} -result {2.07259 0.000173072}

# --- 2. gates -----------------------------------------------------------------

# s1 (sg13g2_inv_1 driven by the path's linear input): its cell_fall
# table scaled up so that its row's error lands at e above; among the
# rows of stages only s1's may change its verdict.  (Scaled down, the
# same table moves s7's cell_fall, which the class of s7 judges: s3
# below takes the gate on both sides.)
set base8 [path8test::Stages $rows8]
proc path8test::Others {rows key} {
    list [lmap k [Stages $rows] {expr {$k eq $key ? [continue] : $k}}] \
	[lmap k $::base8 {expr {$k eq $key ? [continue] : $k}}]
}
foreach {id side m} {1 up 0.002 2 up -0.002} {
    set e [expr {$prel + $m}]
    test path8-2.$id "path: stage s1's cell_fall [expr {$m > 0 ? {just past} : {just inside}}] path_worst_rel, $side: [expr {$m > 0 ? {it alone fails} : {it passes}}], no other stage changes its verdict" -body {
	set r [zibeltest::row $rows8 $s1fall]
	set f [expr {[path8test::Want $r $side $e] / [dict get $r sta]}]
	set rows [path8test::Case $out8 sg13g2_inv_1 A_Y [list cell_fall $f]]
	set got [zibeltest::row $rows $s1fall]
	lassign [path8test::Others $rows $s1fall] now was
	list [dict get $got pass] [zibeltest::nearby [dict get $got value] $e 5e-4] [expr {$now eq $was}]
    } -result [list [expr {$m > 0 ? 0 : 1}] 1 1]
}

# s3 (sg13g2_nand2_2, once in the chain, driven by s2's real output):
# its cell_fall table scaled so that its row against the ramp-driven run
# lands at e on either side (only that row changes its verdict), or its
# row against the real chain at e around the class bound (that row's
# verdict).
set s3fallR {path-ramp sg13g2_nand2_2 plain {s3 A->Y} cell_fall}
set s3fall {path sg13g2_nand2_2 plain {s3 A->Y} cell_fall}
foreach {id side m key bound} {
    3 up 0.002 s3fallR 1 4 up -0.002 s3fallR 1 5 down 0.002 s3fallR 1 6 down -0.002 s3fallR 1
    7 up 0.002 s3fall 2 8 up -0.002 s3fall 2 9 down 0.002 s3fall 2 10 down -0.002 s3fall 2
} {
    set e [expr {$bound * $prel + $m}]
    test path8-2.$id "path: stage s3's cell_fall [expr {$bound == 1 ? {against the ramp-driven run} : {against the real chain}}] [expr {$m > 0 ? {just past} : {just inside}}] [expr {$bound == 1 ? {path_worst_rel} : {the class bound}}], $side: [expr {$m > 0 ? {fails} : {passes}}]" -body {
	set k [set $key]
	set r [zibeltest::row $rows8 $k]
	set f [expr {[path8test::Want $r $side $e] / [dict get $r sta]}]
	set rows [path8test::Case $out8 sg13g2_nand2_2 A_Y [list cell_fall $f]]
	set got [zibeltest::row $rows $k]
	lassign [path8test::Others $rows $k] now was
	list [dict get $got pass] [zibeltest::nearby [dict get $got value] $e 5e-4] \
	    [expr {$bound == 2 || $now eq $was}]
    } -result [list [expr {$m > 0 ? 0 : 1}] 1 1]
}

# The whole path, with and without the SPEF wire: zibel_bicmos_x4 (s4,
# once in the chain) delay tables scaled so that both edges' path
# errors land at e.  Without the wire s4's delay is its row's; with it
# the change of the path per unit of scale is measured first (a scale
# of 1.1).
proc path8test::PathScales {rows keys side e dRise dFall} {
    lassign $keys kr kf
    set fr [expr {1 + ([Want [zibeltest::row $rows $kr] $side $e] - [lindex [Figures [zibeltest::row $rows $kr]] 0]) / $dRise}]
    set ff [expr {1 + ([Want [zibeltest::row $rows $kf] $side $e] - [lindex [Figures [zibeltest::row $rows $kf]] 0]) / $dFall}]
    list cell_rise $fr cell_fall $ff
}
set s4rise [dict get [zibeltest::row $rows8 {path zibel_bicmos_x4 plain {s4 A->Y} cell_rise}] sta]
set s4fall [dict get [zibeltest::row $rows8 {path zibel_bicmos_x4 plain {s4 A->Y} cell_fall}] sta]
foreach {id side m} {11 up 0.002 12 up -0.002 13 down 0.002 14 down -0.002} {
    set e [expr {$prel + $m}]
    test path8-2.$id "path: the whole path [expr {$m > 0 ? {just past} : {just inside}}] path_worst_rel, $side: both edges [expr {$m > 0 ? {fail} : {pass}}]" -body {
	set rows [path8test::Case $out8 zibel_bicmos_x4 A_Y \
	    [path8test::PathScales $rows8 [list $riseKey $fallKey] $side $e $s4rise $s4fall]]
	lmap k [list $riseKey $fallKey] {
	    set r [zibeltest::row $rows $k]
	    list [dict get $r pass] [zibeltest::nearby [dict get $r value] $e 5e-4]
	}
    } -result [lrepeat 2 [list [expr {$m > 0 ? 0 : 1}] 1]]
}

test path8-2.15 {path-spef: the path with the wire moves in proportion to sg13g2_buf_8's delay tables (s5 and s8; the measurement the next cases take)} -body {
    set rows [path8test::Case $out8 sg13g2_buf_8 A_X {cell_rise 1.1 cell_fall 1.1}]
    set ::spefD {}
    foreach k [list $spefRise $spefFall] {
	lappend ::spefD [expr {([lindex [path8test::Figures [zibeltest::row $rows $k]] 0] \
	    - [lindex [path8test::Figures [zibeltest::row $rows8 $k]] 0]) / 0.1}]
    }
    lmap d $::spefD {expr {$d > 0.05 && $d < 0.2}}
} -result {1 1}

foreach {id side m} {16 up 0.002 17 up -0.002 18 down 0.002 19 down -0.002} {
    set e [expr {$prel + $m}]
    test path8-2.$id "path-spef: the whole path with the SPEF wire [expr {$m > 0 ? {just past} : {just inside}}] path_worst_rel, $side: both edges [expr {$m > 0 ? {fail} : {pass}}]" -body {
	set rows [path8test::Case $out8 sg13g2_buf_8 A_X \
	    [path8test::PathScales $rows8 [list $spefRise $spefFall] $side $e {*}$::spefD]]
	lmap k [list $spefRise $spefFall] {
	    set r [zibeltest::row $rows $k]
	    list [dict get $r pass] [zibeltest::nearby [dict get $r value] $e 5e-4]
	}
    } -result [lrepeat 2 [list [expr {$m > 0 ? 0 : 1}] 1]]
}

# The SDF: a stage's rows built from an SDF whose value of that stage
# is off report_dcalc's by just past or just inside the tolerance.
set tol8 [dict get [zibeltest::row $rows8 {sdf sg13g2_inv_1 plain {s1 A->Y} {written cell_fall}}] limit]
foreach {id side m} {20 up 1.05 21 up 0.95 22 down 1.05 23 down 0.95} {
    test path8-2.$id "sdf: the written and annotated delay of s1 [expr {$m > 1 ? {just past} : {just inside}}] the SDF tolerance, $side: [expr {$m > 1 ? {both fail} : {both pass}}]" -body {
	set st [dict create inst s1 cell sg13g2_inv_1 from A to Y rise_out fall dcalc_rise 0.052769]
	set v [expr {0.052769 + ($side eq "up" ? 1 : -1) * $m * $tol8}]
	set sdf [dict create celltype {s1 sg13g2_inv_1} iopath [list {s1 A Y} [list 0.058908 $v]] digits 6]
	set ann [dict create s1 [dict create annotated_rise $v]]
	lmap r [zibel::check::SdfStage $sdf $ann $st rise $tol8 x.sdf] {dict get $r pass}
    } -result [expr {$m > 1 ? {0 0} : {1 1}}]
}

test path8-2.24 {sdf: the SDF's tolerance is half a unit of its sixth printed decimal plus half of report_dcalc's} -body {
    set tol8
} -result 1e-6

test path8-2.25 {sdf: one stage's IOPATH changed by 2e-6 ns in the written file: OpenSTA reads it back with no warning, and that stage's written and annotated rows alone fail} -setup {
    path8test::Restore $out8
} -body {
    set text [zibeltest::slurp $sdf8]
    if {![regexp {\(INSTANCE s4\)\s*\(DELAY\s*\(ABSOLUTE\s*\(IOPATH A Y \(([0-9.]+)::} $text -> v]} {
	error "no IOPATH of s4"
    }
    set w [format %.6f [expr {$v + 2e-6}]]
    set f [path8test::Garble $sdf8 s4.sdf "(IOPATH A Y (${v}::${v})" "(IOPATH A Y (${w}::${w})"]
    set sta [zibel::sta path $libs8 $path8test::chain chain8 $sdc [file join $path8test::tmp sdfw]]
    set back [zibel::sta path $libs8 $path8test::chain chain8 $sdc [file join $path8test::tmp sdfr] \
	[dict create sdf_in $f]]
    zibeltest::failing [zibel::check::SdfRows chain8 s4.sdf [zibel::check::SdfRead $f] $sta $back]
} -result {{sdf zibel_bicmos_x4 plain {s4 A->Y} {annotated cell_rise}} {sdf zibel_bicmos_x4 plain {s4 A->Y} {written cell_rise}}}

# The SPEF read back: the net's total capacitance off the stated one.
foreach {id m} {26 1.1 27 0.9 28 -1.1 29 -0.9} {
    test path8-2.$id "spef: the capacitance read back [expr {abs($m) > 1 ? {just past} : {just inside}}] its tolerance, [expr {$m > 0 ? {above} : {below}}]: the row [expr {abs($m) > 1 ? {fails} : {passes}}]" -body {
	set d [dict get [zibel::check::SpefRead [file join $out8 typ chain8 chain8.spef]] n4]
	set wire {net n4 length 300.0 res 2.07259 cap 0.000173072}
	dict set d total [expr {300 * 0.173072e-15 * (1 + $m * $zibel::check::spefTolerance)}]
	dict get [zibel::check::SpefRow chain8 x.spef $wire $d] pass
    } -result [expr {abs($m) > 1 ? 0 : 1}]
}

# --- 3. readers on garbled input ---------------------------------------------------

foreach {id what from to} {
    1 {no *END} "*END\n" ""
    2 {a resistance without its value} "\n3 n4:2 n4:3 " "\n3 n4:2 n4:3 x"
    3 {a coupling capacitance} "\n3 n4:2 " "\n3 n4:2 n5:1 "
    4 {the total off the capacitances} "*D_NET n4 5" "*D_NET n4 6"
    5 {an unknown unit} "*C_UNIT 1 PF" "*C_UNIT 1 NF"
    6 {a node on no resistance} "\n1 s4:Y " "\n1 n4:99 "
    7 {a line outside any section} "\n*CAP\n" "\n*CAPS\n"
} {
    test path8-3.$id "SpefRead: $what is an error naming the file" -body {
	set f [path8test::Garble $spef8 spef$id.spef $from $to]
	set r [zibeltest::failure {zibel::check::SpefRead $f}]
	list [lrange [lindex $r 0] 0 3] [expr {[string first $f [lindex $r 1]] >= 0}]
    } -result [list [list ZIBEL CHECK SPEF [file join $path8test::tmp garbled spef$id.spef]] 1]
}

foreach {id what from to} {
    8 {a pin of no instance} "s5:A" "s9:A"
    9 {a resistance line cut short} "\n3 n4:2 n4:3 " "\n3 n4:2\n"
} {
    test path8-3.$id "OpenSTA's read_spef: $what is an error naming the log, not rows" -body {
	set f [path8test::Garble $spef8 staspef$id.spef $from $to]
	lrange [lindex [zibeltest::failure {zibel::sta path $libs8 $path8test::chain chain8 $sdc \
	    [file join $path8test::tmp staspef$id] [dict create spef $f]}] 0] 0 1
    } -result {ZIBEL STA}
}

foreach {id what from to} {
    10 {a ")" missing at the end} "\n)\n" "\n"
    11 {a value that is not a number} "(IOPATH A Y (0." "(IOPATH A Y (x0."
    12 {no TIMESCALE} "(TIMESCALE 1ns)" ""
    13 {an unknown TIMESCALE} "(TIMESCALE 1ns)" "(TIMESCALE 3ns)"
    14 {a min and max that differ} "(IOPATH A Y (0.0" "(IOPATH A Y (0.1"
    15 {three values of one IOPATH} "(IOPATH A Y (" "(IOPATH A Y (0.1::0.1) ("
    16 {an INCREMENT delay} "(ABSOLUTE" "(INCREMENT"
} {
    test path8-3.$id "SdfRead: $what is an error naming the file" -body {
	set f [path8test::Garble $sdf8 sdf$id.sdf $from $to]
	set r [zibeltest::failure {zibel::check::SdfRead $f}]
	list [lrange [lindex $r 0] 0 2] [expr {[string first $f [lindex $r 1]] >= 0}]
    } -result {{ZIBEL CHECK SDF} 1}
}

foreach {id what from to} {
    17 {an instance not in the design} "(INSTANCE s3)" "(INSTANCE s9)"
    18 {a broken value} "(IOPATH A Y (0." "(IOPATH A Y (0.:"
    19 {a pin not on the cell} "(IOPATH A Y (0." "(IOPATH C Y (0."
} {
    test path8-3.$id "OpenSTA's read_sdf: $what is an error naming the log, not rows" -body {
	set f [path8test::Garble $sdf8 stasdf$id.sdf $from $to]
	lrange [lindex [zibeltest::failure {zibel::sta path $libs8 $path8test::chain chain8 $sdc \
	    [file join $path8test::tmp stasdf$id] [dict create sdf_in $f]}] 0] 0 1
    } -result {ZIBEL STA}
}

# The log of a run that read the SDF file, and copies with one change.
set sdfLog [file join $out8 typ runs signoff_path_chain8_sdf read sta.log]
proc path8test::ParseLog {file} {
    zibel::sta::ParsePathLog [zibel::sta::Banner [split [zibeltest::slurp $file] \n] $file] $file
}

test path8-3.20 {the log of the read-back run reads as 9 of 9 cell arcs annotated, every stage's annotated delay its report_dcalc delay} -body {
    set res [path8test::ParseLog $sdfLog]
    list [dict get $res annotated] [lsort -unique [lmap st [dict get $res stages] {
	expr {abs([dict get $st annotated_rise] - [dict get $st dcalc_rise]) <= 1e-6
	      && abs([dict get $st annotated_fall] - [dict get $st dcalc_fall]) <= 1e-6}
    }]]
} -result {{total 9.0 annotated 9.0 missing 0.0} 1}

foreach {id what from to} {
    21 {report_annotated_delay's line of cell arcs removed} "\ncell arcs " "\ncells arcs "
    22 {a count of annotated arcs garbled} "\ncell arcs                             9           9" "\ncell arcs                             9           x"
    23 {an annotated value garbled} "Annotated value = 0.0" "Annotated value = x0.0"
    24 {an annotated value printed twice for one arc} "Annotated value = 0.0" "Annotated value = 0.0\nAnnotated value = 0.0"
} {
    test path8-3.$id "the log parser: $what is an error naming the log" -body {
	set f [path8test::Garble $sdfLog log$id.log $from $to]
	lrange [lindex [zibeltest::failure {path8test::ParseLog $f}] 0] 0 2
    } -result [list ZIBEL STA [file join $path8test::tmp garbled log$id.log]]
}

# --- 4. missing tools and files ---------------------------------------------------

test path8-4.1 {no tool on PATH: every part of chain8 is a failing row "could not run" that names a missing tool} -setup {
    path8test::Restore $out8
} -body {
    set rows [zibeltest::withpath [file join $path8test::tmp notools] {zibel::check chain8 $out8 [path8test::Facts]}]
    list [lmap r $rows {list [dict get $r check] [dict get $r item] [dict get $r pass]}] \
	[lmap r $rows {regexp {(ngspice|sta \(OpenSTA\)).* not on PATH} [dict get $r detail]}]
} -result {{{path {could not run} 0} {path-spef {could not run} 0} {sdf {could not run} 0}} {1 1 1}}

test path8-4.2 {ngspice there but sta not on PATH: every part fails naming sta} -setup {
    path8test::Restore $out8
    set bin [file join $path8test::tmp nosta]
    file mkdir $bin
    foreach tool {ngspice xargs sh bash env cat} {
	if {[auto_execok $tool] ne {} && ![file exists [file join $bin $tool]]} {
	    file link -symbolic [file join $bin $tool] [lindex [auto_execok $tool] 0]
	}
    }
} -body {
    set rows [zibeltest::withpath $bin {zibel::check chain8 $out8 [path8test::Facts]}]
    list [lmap r $rows {list [dict get $r check] [dict get $r pass]}] \
	[lmap r $rows {string match "*sta (OpenSTA) is not on PATH*" [dict get $r detail]}]
} -result {{{path 0} {path-spef 0} {sdf 0}} {1 1 1}}

test path8-4.3 {a Liberty file of the chain (zibel_bicmos_x4) missing: every part fails naming it} -setup {
    path8test::Restore $out8
    file delete [file join $out8 typ plain zibel_bicmos_x4.lib]
} -body {
    set rows [zibel::check chain8 $out8 [path8test::Facts]]
    lmap r $rows {list [dict get $r check] [dict get $r pass] \
	[expr {[string first [file join $out8 typ plain zibel_bicmos_x4.lib] [dict get $r detail]] >= 0}]}
} -cleanup {
    path8test::Restore $out8
} -result {{path 0 1} {path-spef 0 1} {sdf 0 1}}

test path8-4.4 {the chain's netlist missing: every part fails naming it} -body {
    set v [file join $path8test::tmp none chain8.v]
    set rows [zibel::check chain8 $out8 [path8test::Facts] $v]
    lmap r $rows {list [dict get $r check] [dict get $r pass] [expr {[string first $v [dict get $r detail]] >= 0}]}
} -result {{path 0 1} {path-spef 0 1} {sdf 0 1}}

test path8-4.5 {facts without the wire figures: the SPEF part fails, naming what is missing; the others run} -body {
    set f [path8test::Facts]
    dict set f sdc [dict remove [dict get $f sdc] wire_res wire_cap]
    set rows [zibel::check chain8 $out8 $f]
    set r [zibeltest::row $rows {path-spef chain8 plain - {could not run}}]
    list [dict get $r pass] [string match "*no wire figures*" [dict get $r detail]] \
	[llength [lmap x $rows {expr {[dict get $x check] in {path path-ramp sdf} ? $x : [continue]}}]]
} -result {0 1 95}

test path8-4.6 {a SPEF file that cannot be read is an error of the reader, not a net} -body {
    lrange [lindex [zibeltest::failure {zibel::check::SpefRead [file join $path8test::tmp none.spef]}] 0] 0 2
} -result {ZIBEL CHECK SPEF}

test path8-4.7 {an SDF file that cannot be read is an error of the reader} -body {
    lrange [lindex [zibeltest::failure {zibel::check::SdfRead [file join $path8test::tmp none.sdf]}] 0] 0 2
} -result {ZIBEL CHECK SDF}

test path8-4.8 {a SPEF or SDF file named to zibel::sta path that does not exist is an error naming it} -body {
    lmap key {spef sdf_in} {
	set f [file join $path8test::tmp none.$key]
	set r [zibeltest::failure {zibel::sta path $libs8 $path8test::chain chain8 $sdc \
	    [file join $path8test::tmp none$key] [dict create $key $f]}]
	list [lindex $r 0] [expr {[string first $f [lindex $r 1]] >= 0}]
    }
} -result [list [list [list ZIBEL STA [file join $path8test::tmp none.spef]] 1] \
	      [list [list ZIBEL STA [file join $path8test::tmp none.sdf_in]] 1]]

file delete -force $path8test::tmp
cleanupTests
