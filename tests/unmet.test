# unmet.test --
#
#	The list of unmet figures (Zibel specification, section 4.7),
#	computed by zibel::unmet from the specification's deliverables
#	against what a results folder and the repository hold.  The table
#	of deliverables against the project's copy of the specification;
#	the list of the main job's results (this session's run, copied);
#	one built item removed makes its row appear, one added makes its row
#	go; a garbled results file is an error that names it.

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel

namespace eval unmettest {
    variable root $zibeltest::root
    variable spec [file join $root docs SPECIFICATION.md]
}


# unmettest::Section --
#	The text of a numbered paragraph of the specification (from "N "
#	at a line's start to the next numbered paragraph or heading).
proc unmettest::Section {n} {
    variable spec
    set text [zibeltest::slurp $spec]
    set at [string first "\n$n " $text]
    if {$at < 0} {
	error "the specification has no paragraph $n"
    }
    set rest [string range $text [expr {$at + 1}] end]
    if {[regexp -indices {\n(\d\.\d |## )} $rest m]} {
	set rest [string range $rest 0 [lindex $m 0]]
    }
    return $rest
}

# unmettest::Copy --
#	A copy of a results folder without its run folders.
proc unmettest::Copy {from} {
    set to [file join [zibeltest::tmp] zibel-unmet-[pid]-[clock microseconds] out]
    file mkdir $to
    exec sh -c {cd "$1" && find . -path '*/runs' -prune -o -type f -print | while IFS= read -r p; do
	mkdir -p "$2/$(dirname "$p")" && cp -p "$p" "$2/$p"; done} sh $from $to
    return $to
}

# unmettest::Whats --
#	The names (first field) of the rows that match a pattern.
proc unmettest::Whats {rows {re .}} {
    set res {}
    foreach r $rows {
	if {[regexp -- $re [lindex $r 0]]} {
	    lappend res [lindex $r 0]
	}
    }
    return $res
}

# unmettest::Diff --
#	The rows of b not in a, and of a not in b.
proc unmettest::Diff {a b} {
    set plus {}
    set minus {}
    foreach r $b {
	if {$r ni $a} {
	    lappend plus $r
	}
    }
    foreach r $a {
	if {$r ni $b} {
	    lappend minus $r
	}
    }
    list $plus $minus
}

# --- 1. the table against the specification ------------------------------

test unmet-1.1 {the cells of the table are those of section 3.4: both buffers and the eight kit cells} -body {
    set named [lsort -unique [regexp -all -inline {sg13g2_\w+} [unmettest::Section 3.4]]]
    list [lsort [lsearch -all -inline [zibel::unmet cells] sg13g2_*]] \
	[expr {[regexp {two buffers} [unmettest::Section 3.4]]}] \
	[lsort [lsearch -all -inline [zibel::unmet cells] zibel_*]]
} -result [list [lsort -unique [regexp -all -inline {sg13g2_\w+} [unmettest::Section 3.4]]] 1 \
	       {zibel_bicmos_x1 zibel_bicmos_x4}]

test unmet-1.2 {each bullet of sections 3.6 and 3.7 and each item of 3.3 and 4.2 to 4.6 that no cell row covers has its row on the list of an empty results folder} -body {
    set empty [file join [zibeltest::tmp] zibel-unmet-empty-[pid]]
    file mkdir $empty
    set rows [zibel::unmet rows $empty]
    file delete -force $empty
    set text [join [lmap r $rows {lindex $r 1}] \n]
    # Each bullet of 3.7 and each task of 3.6's opening sentence, by its
    # first words in the specification and a phrase of its row.
    set res {}
    foreach {sec words phrase} {
	3.7 "Leakage power per input state" "cells at typ: not built"
	3.7 "Any combinational cell" "characterised on request"
	3.7 "At most 16 ngspice transients" "cells at typ: not built"
	3.7 "Current-source (CCS)" "cells at typ: not built"
	3.7 "Layouts of both BiCMOS buffers" "layouts of both BiCMOS buffers"
	3.6 "Vdd and temperature sweeps" "Vdd and temperature sweeps"
	3.6 "the supply at which Q2 never turns on" "from a sweep of the supply at the typ row"
	3.6 "thick-oxide drivers" "thick-oxide drivers"
	3.6 "pull-down arcs" "pull-down arcs"
	3.6 "the fanout at" "the fanout at which a BiCMOS buffer beats sg13g2_buf_16"
	3.3 "The pull-up decomposition" "pull-up predictor"
	4.2 "played back in ngspice" "played back in ngspice"
	4.3 "eight-stage chain" "eight-stage chain"
	4.6 "unless a SPEF is written" "a SPEF of a"
    } {
	set inSpec [expr {[string first $words [string map {"\n" " "} [unmettest::Section $sec]]] >= 0}]
	set onList [expr {[string first $phrase [join [lmap r $rows {join $r ": "}] \n]] >= 0}]
	lappend res [list $sec $inSpec $onList]
    }
    # Section 3.7 has five bullets; a new one must be added above.
    set bullets [regexp -all -line {^- } [unmettest::Section 3.7]]
    list $res $bullets
} -result {{{3.7 1 1} {3.7 1 1} {3.7 1 1} {3.7 1 1} {3.7 1 1} {3.6 1 1} {3.6 1 1} {3.6 1 1} {3.6 1 1} {3.6 1 1} {3.3 1 1} {4.2 1 1} {4.3 1 1} {4.6 1 1}} 5}

test unmet-1.3 {an empty results folder: every corner's cells, every corner's buffers, every npn13G2 table, no fault (every one has its patch)} -body {
    set empty [file join [zibeltest::tmp] zibel-unmet-empty-[pid]]
    file mkdir $empty
    set rows [zibel::unmet rows $empty]
    file delete -force $empty
    list [unmettest::Whats $rows {^cells at}] [unmettest::Whats $rows {^BiCMOS buffers at}] \
	[unmettest::Whats $rows {^npn13G2}] [unmettest::Whats $rows {^fault}]
} -result {{{cells at typ} {cells at slow} {cells at fast} {cells at typ_hv} {cells at slow_hv} {cells at fast_hv}} {{BiCMOS buffers at typ} {BiCMOS buffers at slow} {BiCMOS buffers at fast} {BiCMOS buffers at typ_hv} {BiCMOS buffers at slow_hv} {BiCMOS buffers at fast_hv}} {{npn13G2 table at typ} {npn13G2 table at slow} {npn13G2 table at fast}} {}}

test unmet-1.4 {the faults of the list are those of section 4.4 as zibel::spec holds them: a fault whose patch is gone from a copy of the project stands on the list} -body {
    set copy [zibeltest::copy]
    file delete [file join $copy tests faults F3.patch]
    set empty [file join $copy out]
    file mkdir $empty
    set rows [exec env PDK=ihp-sg13g2 [info nameofexecutable] << "
	lappend auto_path [file join $copy lib]
	package require zibel
	puts \[zibel::unmet rows [list $empty]\]
    "]
    file delete -force $copy
    list [unmettest::Whats $rows {^fault}] [lsort [dict keys [zibel::spec faults]]]
} -result {{{fault F3}} {F1 F2 F3 F4 F5 F6 F7 F8 F9}}

test unmet-1.5 {ci_minutes: met with a time under the limit on 2 cores; otherwise its row says why, with the figures} -body {
    set empty [file join [zibeltest::tmp] zibel-unmet-empty-[pid]]
    file mkdir $empty
    set res {}
    set limit [expr {60 * [zibel::spec limit ci_minutes]}]
    foreach {s c} [list 100 2 $limit 2 [expr {$limit + 1}] 2 100 8 {} {}] {
	set rows [zibel::unmet rows $empty -ci-seconds $s -ci-cores $c]
	set r [lsearch -inline -index 0 $rows ci_minutes]
	lappend res [lindex [regexp -inline {^not (met|measured on a 2-core|measured here)} [lindex $r 1]] 1]
    }
    file delete -force $empty
    set res
} -result {{} {} met {measured on a 2-core} {measured here}}

# --- 2. the main job's results --------------------------------------------

variable run [zibeltest::spine]
variable out [dict get $run out]

test unmet-2.1 {the main job's results: its cells and views are built, with their leakage and limits; the five other corners are not} -body {
    set rows [zibel::unmet rows $out]
    list [lsearch -all -inline -regexp [lmap r $rows {join $r ": "}] {^(sg13g2_inv_1 plain|sg13g2_inv_1 extracted|sg13g2_buf_8 plain|sg13g2_nand2_2 plain|zibel_bicmos_x1 plain|zibel_bicmos_x4 plain) at typ: (not built|written but not judged|no leakage|no max_capacitance)}] \
	[unmettest::Whats $rows {^cells at}] \
	[llength [lsearch -all -regexp [lmap r $rows {lindex $r 1}] {^no (leakage|max_capacitance)}]] \
	[unmettest::Whats $rows {^(npn13G2 table|BiCMOS buffers) at typ$}]
} -result {{} {{cells at slow} {cells at fast} {cells at typ_hv} {cells at slow_hv} {cells at fast_hv}} 0 {}}

test unmet-2.2 {the transients per arc stand with their measured count per cell (the spine's 7 x 7 sweep: 49; the buffers' 9 x 11: 99)} -body {
    set rows [zibel::unmet rows $out]
    lmap what {{sg13g2_inv_1 plain at typ} {zibel_bicmos_x1 plain at typ}} {
	set r [lsearch -inline -regexp [lmap r $rows {join $r ": "}] "^$what: \\d+ ngspice transients per arc"]
	regexp -inline {\d+ ngspice} $r
    }
} -result {{{49 ngspice}} {{99 ngspice}}}

test unmet-2.3 {the buffers without a layout stand on the list without area, by name; the kit cells have their area} -body {
    lsort [lmap r [zibel::unmet rows $out] {
	if {![string match "no area*" [lindex $r 1]]} continue
	lindex $r 0
    }]
} -result {{zibel_bicmos_x1 plain at typ} {zibel_bicmos_x4 plain at typ}}

variable copy [unmettest::Copy $out]
variable base [zibel::unmet rows $copy]

# unmettest::Count --
#	The row of the count of the kit's combinational cells written at typ,
#	with a count.
proc unmettest::Count {n} {
    list "Zibel specification, section 3.7" \
	"the whole combinational set at typ: $n of [llength [zibel::unmet::KitCombinational typ]] kit cells written"
}

test unmet-3.1 {a built item removed (sg13g2_nand2_2's Liberty file): its row appears; the rows of what that file lacked go, and the count of kit cells written falls by one} -body {
    set c [unmettest::Copy $out]
    file delete [file join $c typ plain sg13g2_nand2_2.lib]
    lassign [unmettest::Diff $base [string map [list $c $copy] [zibel::unmet rows $c]]] plus minus
    file delete -force [file dirname $c]
    list $plus [lsort -unique [lmap r $minus {
	expr {[lindex $r 0] eq "sg13g2_nand2_2 plain at typ" ? "nand2's own rows" : $r}
    }]]
} -result [list [list {{sg13g2_nand2_2 plain at typ} {not built}} [unmettest::Count 2]] \
	       [lsort [list "nand2's own rows" [unmettest::Count 3]]]]

test unmet-3.2 {a built item added (sg13g2_inv_4 written, its char result kept and judged at typ): its row goes; what the new file lacks stands under its name, and the count of kit cells written rises by one} -body {
    set c [unmettest::Copy $out]
    set lib [zibeltest::slurp [file join $c typ plain sg13g2_inv_1.lib]]
    zibeltest::put [file join $c typ plain sg13g2_inv_4.lib] [string map {sg13g2_inv_1 sg13g2_inv_4} $lib]
    set r [zibeltest::slurp [file join $c typ data sg13g2_inv_1_plain.dict]]
    zibeltest::put [file join $c typ data sg13g2_inv_4_plain.dict] [string map {sg13g2_inv_1 sg13g2_inv_4} $r]
    set rows [split [string trim [zibeltest::slurp [file join $c typ checks.txt]]] \n]
    set row [dict create check unseen cell sg13g2_inv_4 view plain arc A->Y item cell_rise value 0.5 limit 1 pass 1 detail planted]
    zibeltest::put [file join $c typ checks.txt] "[join [linsert $rows end-1 $row] \n]\n"
    lassign [unmettest::Diff $base [string map [list $c $copy] [zibel::unmet rows $c]]] plus minus
    file delete -force [file dirname $c]
    list [lsort -unique [lmap r $plus {
	expr {[lindex $r 0] eq "sg13g2_inv_4 plain at typ" ? "inv_4's own rows" : $r}
    }]] $minus
} -result [list [lsort [list "inv_4's own rows" [unmettest::Count 4]]] \
	       [list {{sg13g2_inv_4 plain at typ} {not built}} [unmettest::Count 3]]]

test unmet-3.3 {a part removed (the npn13G2 table at slow) makes its row appear; a part added (the stamp of a job that made the temperature sweeps) makes that row go} -body {
    set c [unmettest::Copy $out]
    file delete -force [file join $c slow hbt]
    set stamp [file join $c typ stamp.txt]
    zibeltest::put $stamp "[zibeltest::slurp $stamp][list part sweeps tool Zibel revision test date 2026-12-18T00:00:00Z command planted]\n"
    set d [unmettest::Diff $base [string map [list $c $copy] [zibel::unmet rows $c]]]
    file delete -force [file dirname $c]
    list [lmap r [lindex $d 0] {lindex $r 0}] [lmap r [lindex $d 1] {lindex $r 1}]
} -result [list {{npn13G2 table at slow}} [list "not built: [lindex [lsearch -inline -index 2 [zibel::unmet deliverables] {part typ sweeps}] 1]"]]

test unmet-3.4 {leakage removed from one written file: that cell alone gets a leakage row} -body {
    set c [unmettest::Copy $out]
    set f [file join $c typ plain sg13g2_buf_8.lib]
    set t [zibeltest::slurp $f]
    regsub -all {\n\s*cell_leakage_power[^\n]*} $t {} t
    zibeltest::put $f $t
    set d [unmettest::Diff $base [string map [list $c $copy] [zibel::unmet rows $c]]]
    file delete -force [file dirname $c]
    set d
} -result {{{{sg13g2_buf_8 plain at typ} {no leakage power per input state (cell_leakage_power, leakage_power with when) (Zibel specification, section 3.7)}}} {}}

test unmet-3.5 {an arc left out (omitted.txt) stands on the list with its measured error} -body {
    set c [unmettest::Copy $out]
    zibeltest::put [file join $c typ omitted.txt] \
	"[list sg13g2_buf_8 plain A_X {cell_rise worst 1.20 of the allowance: worst at 0.5 ns, 0.1 pF}]\n"
    set d [unmettest::Diff $base [string map [list $c $copy] [zibel::unmet rows $c]]]
    file delete -force [file dirname $c]
    set d
} -result {{{{sg13g2_buf_8 plain A_X at typ} {left out of the Liberty file: cell_rise worst 1.20 of the allowance: worst at 0.5 ns, 0.1 pF}}} {}}

test unmet-3.6 {check rows that did not end (no "end" line) are an error that names the file} -body {
    set c [unmettest::Copy $out]
    set f [file join $c typ checks.txt]
    set t [zibeltest::slurp $f]
    zibeltest::put $f [string range $t 0 [string last "end" $t]-1]
    set code [catch {zibel::unmet rows $c} msg opt]
    file delete -force [file dirname $c]
    list $code [lrange [dict get $opt -errorcode] 0 1] [string match "*$f*" $msg]
} -result {1 {ZIBEL UNMET} 1}

test unmet-3.7 {a garbled written Liberty file is an error that names it} -body {
    set c [unmettest::Copy $out]
    set f [file join $c typ plain sg13g2_inv_1.lib]
    zibeltest::put $f "library (x) \{\n  cell (sg13g2_inv_1) \{\n"
    set code [catch {zibel::unmet rows $c} msg opt]
    file delete -force [file dirname $c]
    list $code [string match "*$f*" $msg]
} -result {1 1}

test unmet-3.8 {bin/zibel unmet prints the rows and the job that made the results} -body {
    set o [exec env PDK=ihp-sg13g2 [info nameofexecutable] [file join $unmettest::root bin zibel] \
	unmet -out $copy]
    list [regexp {typ cells: Zibel \S+, \d{4}-\d\d-\d\dT\S+, bin/zibel run} $o] \
	[regexp "Unmet figures \\([llength $base]\\):" $o]
} -result {1 1}

file delete -force [file dirname $copy]
cleanupTests
