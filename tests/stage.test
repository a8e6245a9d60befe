# stage.test --
#
#	Whole results or none (zibel::stage, zibel::main): a job writes into
#	a stage and the parts it built are moved into place only when it
#	passed.  First the stage on folders that the tests make (no
#	ngspice): parts, the carrying over of parts a job did not build,
#	the stamps, a failed job, the lock, the stages of killed jobs.  Then
#	real jobs on a folder of the tests' own: a subset of the cells into a
#	fresh folder (bin/zibel char and bin/zibel cells), a job that fails
#	part-way (ngspice refuses one cell's arc decks: a stand-in on PATH,
#	tests/cases/stage/bin/ngspice), a job killed part-way (SIGINT once
#	the second cell's run folder appears); each must leave the results
#	in place byte for byte as they were, and say so.

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel
package require zibel::stage
package require zibel::main

namespace eval stagetest {
    variable root $zibeltest::root
    variable zibel [file join $root bin zibel]
    variable fake [file join $root tests cases stage bin]
}

# stagetest::Dir --
#	A fresh folder of this file's.
proc stagetest::Dir {name} {
    set d [file join [zibeltest::tmp] zibel-stage-[pid]-[clock microseconds] $name]
    file mkdir $d
    return $d
}



# stagetest::Tree --
#	Every file under a folder with its SHA-256, sorted: to compare a
#	folder byte for byte before and after.
proc stagetest::Tree {dir} {
    if {![file exists $dir]} {
	return "(none)"
    }
    exec sh -c {cd "$1" && find . -type f -print | LC_ALL=C sort | while IFS= read -r p; do
	sha256sum -- "$p"; done} sh $dir
}

# stagetest::Old --
#	A corner folder of results in place, as a finished job leaves it:
#	a file of each part and a stamp line of each.
proc stagetest::Old {out corner} {
    set d [file join $out $corner]
    zibeltest::put [file join $d report.md] "old cells report\n"
    zibeltest::put [file join $d plain sg13g2_inv_1.lib] "old lib\n"
    zibeltest::put [file join $d runs sg13g2_inv_1_plain w1 a.sp] "old deck\n"
    zibeltest::put [file join $d runs signoff_hbt x deck.sp] "old hbt deck\n"
    zibeltest::put [file join $d hbt npn13G2.tsv] "old table\n"
    zibeltest::put [file join $d bicmos figures.dict] "old figures\n"
    set lines {}
    foreach part {cells hbt bicmos} {
	lappend lines [list part $part tool Zibel revision old date 2026-01-01T00:00:00Z command "old $part"]
    }
    zibeltest::put [file join $d stamp.txt] [join $lines \n]\n
}

# stagetest::Zibel --
#	Runs bin/zibel in a process of its own, PDK=ihp-sg13g2.
# Arguments: args, the command's words; env (in the caller's variable
#	extra), more NAME=VALUE words for env.
# Result: {status output}.
proc stagetest::Zibel {words {extra {}}} {
    variable zibel
    set status [catch {exec env PDK=ihp-sg13g2 {*}$extra [info nameofexecutable] $zibel \
	{*}$words 2>@1} output opt]
    if {$status} {
	set ec [dict get $opt -errorcode]
	set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    list $status $output
}

# --- 1. the stage on folders of the tests' own --------------------------

test stage-1.1 {each path of a corner folder belongs to one part} -body {
    lmap p {report.md plain/x.lib runs/sg13g2_inv_1_plain/w1 runs/signoff_hbt
	runs/signoff_hbt/x/deck.sp hbt/npn13G2.tsv bicmos runs/signoff_bicmos
	bench.md runs/bench_brute runs/bench_brute_other runs} {
	zibel::stage partof $p
    }
} -result {cells cells cells hbt hbt hbt bicmos bicmos bench bench cells cells}

test stage-1.2 {a job that builds the hbt part replaces it alone: cells and bicmos stay as they were, stamped as before} -body {
    set out [stagetest::Dir out]
    stagetest::Old $out slow
    set st [zibel::stage begin $out {{slow hbt}}]
    zibeltest::put [file join [zibel::stage dir $st] slow hbt npn13G2.tsv] "new table\n"
    zibeltest::put [file join [zibel::stage dir $st] slow runs signoff_hbt y deck.sp] "new hbt deck\n"
    zibel::stage commit $st
    set d [file join $out slow]
    set stamps [zibel::stage stamps $d]
    list [zibeltest::slurp [file join $d hbt npn13G2.tsv]] \
	[file exists [file join $d runs signoff_hbt x]] [file exists [file join $d runs signoff_hbt y]] \
	[zibeltest::slurp [file join $d report.md]] [zibeltest::slurp [file join $d bicmos figures.dict]] \
	[file exists [file join $d runs sg13g2_inv_1_plain w1 a.sp]] \
	[dict get $stamps cells revision] [dict get $stamps bicmos revision] \
	[expr {[dict get $stamps hbt revision] ne "old"}] \
	[llength [glob -nocomplain -directory $out .stage-* .lock .old-*]]
} -result [list "new table\n" 0 1 "old cells report\n" "old figures\n" 1 old old 1 0]

test stage-1.3 {a job that builds the cells part replaces all of it: a file the old job wrote and the new one did not is gone} -body {
    set out [stagetest::Dir out]
    stagetest::Old $out typ
    set st [zibel::stage begin $out {{typ cells}}]
    zibeltest::put [file join [zibel::stage dir $st] typ report.md] "new report\n"
    zibel::stage commit $st
    set d [file join $out typ]
    list [zibeltest::slurp [file join $d report.md]] [file exists [file join $d plain sg13g2_inv_1.lib]] \
	[file exists [file join $d runs sg13g2_inv_1_plain]] [file exists [file join $d runs signoff_hbt x deck.sp]] \
	[zibeltest::slurp [file join $d hbt npn13G2.tsv]]
} -result [list "new report\n" 0 0 1 "old table\n"]

test stage-1.4 {a job that reads the cells part (seed) and builds bench keeps the cells part as it was in place, not as the job left its copy} -body {
    set out [stagetest::Dir out]
    stagetest::Old $out typ
    set st [zibel::stage begin $out {{typ bench}} {{typ cells}}]
    set s [zibel::stage dir $st]
    set seeded [zibeltest::slurp [file join $s typ report.md]]
    zibeltest::put [file join $s typ report.md] "changed by the job\n"
    zibeltest::put [file join $s typ bench.md] "bench\n"
    zibel::stage commit $st
    list $seeded [zibeltest::slurp [file join $out typ report.md]] [zibeltest::slurp [file join $out typ bench.md]]
} -result [list "old cells report\n" "old cells report\n" "bench\n"]

test stage-1.5 {a failed job leaves the results in place byte for byte and its files in OUT/failed, and says so naming both} -body {
    set out [stagetest::Dir out]
    stagetest::Old $out typ
    set before [stagetest::Tree [file join $out typ]]
    set st [zibel::stage begin $out {{typ cells}}]
    zibeltest::put [file join [zibel::stage dir $st] typ report.md] "half a report\n"
    set msg [zibel::stage fail $st]
    list [expr {[stagetest::Tree [file join $out typ]] eq $before}] \
	[zibeltest::slurp [file join $out failed typ report.md]] \
	[string match "*[file join $out typ]*as they were*[file join $out failed]*" $msg] \
	[file exists [file join $out .lock]]
} -result [list 1 "half a report\n" 1 0]

test stage-1.6 {a second job on a folder that a live job holds is refused, naming the folder and the process} -body {
    set out [stagetest::Dir out]
    # The lock of a process that runs: process 1.
    zibeltest::put [file join $out .lock] "1\n"
    set code [catch {zibel::stage begin $out {{typ cells}}} msg opt]
    list $code [lrange [dict get $opt -errorcode] 0 1] [string match "*process*$out*" $msg]
} -result {1 {ZIBEL STAGE} 1}

test stage-1.7 {a stale lock and the stage of a job that did not end are found, reported and removed by the next job} -body {
    set out [stagetest::Dir out]
    stagetest::Old $out typ
    set dead 999999999
    zibeltest::put [file join $out .lock] "$dead\n"
    zibeltest::put [file join $out .stage-$dead typ report.md] "half\n"
    set msgs [zibel::stage leftovers $out]
    set st [zibel::stage begin $out {{typ cells}}]
    zibel::stage fail $st
    list [llength $msgs] [string match "*.stage-$dead*did not end*$dead*" [lindex $msgs 0]] \
	[file exists [file join $out .stage-$dead]] [zibeltest::slurp [file join $out typ report.md]]
} -result [list 1 1 0 "old cells report\n"]

test stage-1.8 {a garbled stamp file is an error that names it} -body {
    set out [stagetest::Dir out]
    zibeltest::put [file join $out typ stamp.txt] "part cells tool\n"
    set code [catch {zibel::stage stamps [file join $out typ]} msg]
    list $code [string match "*[file join $out typ stamp.txt]*" $msg]
} -result {1 1}

test stage-1.9 {on commit the text files of the parts built name the place they move to, not the stage; decks under runs/ and parts not built keep their text} -body {
    set out [stagetest::Dir out]
    stagetest::Old $out typ
    zibeltest::put [file join $out typ bicmos report.md] "old [file join $out .stage-1 typ]\n"
    set st [zibel::stage begin $out {{typ cells}}]
    set s [zibel::stage dir $st]
    zibeltest::put [file join $s typ checks.txt] "row [file join $s typ plain x.lib]\n"
    zibeltest::put [file join $s typ data x.dict] "netlist [file join $s typ netlists x.spice]\n"
    zibeltest::put [file join $s typ runs x w1 a.sp] "* [file join $s typ runs x]\n"
    zibel::stage commit $st
    list [zibeltest::slurp [file join $out typ checks.txt]] [zibeltest::slurp [file join $out typ data x.dict]] \
	[zibeltest::slurp [file join $out typ runs x w1 a.sp]] [zibeltest::slurp [file join $out typ bicmos report.md]]
} -match glob -result [list "row */out/typ/plain/x.lib\n" "netlist */out/typ/netlists/x.spice\n" \
			    "* */out/.stage-*/typ/runs/x\n" "old */out/.stage-1/typ\n"]

# --- 2. real jobs ----------------------------------------------------------

variable realOut [stagetest::Dir real]
variable out1 [file join $realOut out]

test stage-2.1 {a subset into a fresh folder: bin/zibel char -cells sg13g2_inv_1 writes that cell's files and no other, and passes} -body {
    lassign [stagetest::Zibel [list char -cells sg13g2_inv_1 -out $out1]] status output
    set libs [lsort [glob -nocomplain -tails -directory [file join $out1 typ] */*.lib]]
    list $status $libs [dict exists [zibel::stage stamps [file join $out1 typ]] cells] \
	[file exists [file join $out1 failed]] [llength [glob -nocomplain -directory $out1 .stage-*]]
} -result {0 {extracted/sg13g2_inv_1.lib extracted/zibel_extracted_typ.lib plain/sg13g2_inv_1.lib plain/zibel_plain_typ.lib} 1 0 0}

test stage-2.2 {a subset without sg13g2_inv_1 (bin/zibel cells -cells sg13g2_nand2_2): tau's cell is added and said so; the path, report_power on it and Yosys's mapping, which need other cells, are rows "not run" that do not fail the job and stand on the list of unmet figures} -body {
    set o [file join [stagetest::Dir nand] out]
    lassign [stagetest::Zibel [list cells -cells sg13g2_nand2_2 -out $o]] status output
    set notrun {}
    foreach r [zibeltest::rows $o] {
	if {[dict exists $r notrun]} {
	    lappend notrun [dict get $r check]
	}
    }
    list $status [regexp {sg13g2_inv_1 is characterised too} $output] \
	[lsort [glob -nocomplain -tails -directory [file join $o typ plain] *.lib]] [lsort $notrun] \
	[llength [lsearch -all -regexp [lmap r [zibel::unmet rows $o] {lindex $r 0}] {^(path|power|yosys) at typ$}]]
} -result {0 1 {sg13g2_inv_1.lib sg13g2_nand2_2.lib zibel_plain_typ.lib} {path power yosys} 3}

test stage-2.3 {a job that fails part-way (ngspice refuses sg13g2_nand2_2's arc decks): exit 1, the results in place byte for byte as they were, the failed job's files in OUT/failed (the first cell's char result, the deck its error names), and it says so} -body {
    set before [stagetest::Tree [file join $out1 typ]]
    set ng [exec sh -c {command -v ngspice}]
    lassign [stagetest::Zibel [list char -cells {sg13g2_inv_1 sg13g2_nand2_2} -out $out1] \
	[list PATH=$stagetest::fake:$::env(PATH) ZIBEL_TEST_NGSPICE=$ng \
	     ZIBEL_TEST_FAIL_DECK=arc_sg13g2_nand2_2_*]] status output
    regexp {deck (\S+\.sp)} $output -> deck
    list $status [expr {[stagetest::Tree [file join $out1 typ]] eq $before}] \
	[string match [file join $out1 failed]* $deck] [file exists $deck] \
	[file exists [file join $out1 failed typ data sg13g2_inv_1_plain.dict]] \
	[regexp "results in [file join $out1 typ] are as they were" $output] \
	[llength [glob -nocomplain -directory $out1 .stage-* .lock]]
} -result {1 1 1 1 1 1 0}

test stage-2.4 {a job killed part-way (SIGINT once sg13g2_nand2_2's run folder appears): the results in place byte for byte as they were; the next job finds the stage it left, says so and removes it} -body {
    set before [stagetest::Tree [file join $out1 typ]]
    set pid [exec setsid env PDK=ihp-sg13g2 [info nameofexecutable] $stagetest::zibel \
	char -cells {sg13g2_inv_1 sg13g2_nand2_2} -out $out1 >& [file join $realOut killed.log] &]
    set stage [file join $out1 .stage-$pid]
    # Wait, by count of polls and not by time, for the second cell.
    set seen 0
    for {set i 0} {$i < 6000 && !$seen} {incr i} {
	after 50
	set seen [file isdirectory [file join $stage typ runs sg13g2_nand2_2_plain]]
    }
    catch {exec kill -INT -- -$pid}
    for {set i 0} {$i < 600 && [file isdirectory /proc/$pid]} {incr i} {
	after 50
    }
    set after [stagetest::Tree [file join $out1 typ]]
    set left [file isdirectory $stage]
    set msgs [zibel::stage leftovers $out1]
    list $seen [expr {$after eq $before}] $left [llength $msgs] \
	[string match "*.stage-$pid*did not end*" [lindex $msgs 0]] [file isdirectory $stage]
} -result {1 1 1 1 1 0}

file delete -force [file dirname $realOut]
cleanupTests
