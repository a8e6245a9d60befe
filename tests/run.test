# run.test --
#
#	Tests of zibel::run: reading result lines (both the "ZIBEL key value"
#	form and ngspice's own ".measure" form "key = value"), and batches of
#	real ngspice runs of the small RC decks in tests/cases/decks/: results
#	of three jobs on two workers, a deck that ngspice refuses, a deck
#	whose .measure fails, and the option errors; vector keys ("NAME_*":
#	points in index order, a missing index, a point that is not a
#	number, no point); the output lines a job's reject list refuses
#	(zibel::run::Rejected: a transient operating point, a singular
#	matrix forgiven or not by a later "stepping completed") and a batch
#	whose deck, without any device, prints such a line.  No value is
#	ever filled in: every failure is an error that names the deck.  The
#	run folder and exit-status helpers (rundir, ended) are the
#	sign-off's now (zibel::sim, tests/sim.test): zibel::run has none.

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel::kit
package require zibel::run

namespace eval runtest {
    variable decks [file join [file dirname [file normalize [info script]]] cases decks]
    variable tmp [file join /tmp zibel-run-test-[pid]]
    file delete -force $tmp
    file mkdir $tmp
    variable count 0
}

# runtest::Deck --
#	The text of a test deck, with the resistor's value replaced.
# Arguments: name, a deck in tests/cases/decks/; r, the resistance.
proc runtest::Deck {name {r 1k}} {
    variable decks
    set text [zibeltest::slurp [file join $decks $name]]
    string map [list "r1 in out 1k" "r1 in out $r"] $text
}

# runtest::Dir --
# Result: a fresh run folder under the test's temporary folder.
proc runtest::Dir {} {
    variable tmp
    variable count
    set d [file join $tmp b[incr count]]
    file mkdir $d
    return $d
}


# runtest::Within --
#	Dicts key -> number whose keys agree and whose numbers agree within
#	1 % of the expected.
proc runtest::Within {expected actual} {
    if {[lsort [dict keys $expected]] ne [lsort [dict keys $actual]]} {
	return 0
    }
    dict for {k e} $expected {
	set a [dict get $actual $k]
	if {![string is double -strict $a] || abs($a - $e) > 0.01 * abs($e)} {
	    return 0
	}
    }
    return 1
}

# runtest::Results --
#	customMatch "within1pct": a list whose first element (job names)
#	matches exactly and whose other elements are result dicts that
#	agree by runtest::Within.
proc runtest::Results {expected actual} {
    if {[llength $expected] != [llength $actual]
	|| [lindex $expected 0] ne [lindex $actual 0]} {
	return 0
    }
    foreach e [lrange $expected 1 end] a [lrange $actual 1 end] {
	if {![Within $e $a]} {
	    return 0
	}
    }
    return 1
}
customMatch within1pct runtest::Results

# runtest::Rc --
#	What the RC deck prints for a resistance R (ohm) into 1 pF: the 50 %
#	delay R C ln 2 and the value 1 - exp(-5 ns / R C) at the stop time.
proc runtest::Rc {r} {
    set tau [expr {$r * 1e-12}]
    dict create tdel [expr {$tau * log(2.0)}] vend [expr {1.0 - exp(-5e-9 / $tau)}]
}

# --- parse ----------------------------------------------------------------------

test run-1.1 {parse reads "ZIBEL key value" lines} -body {
    zibel::run parse d.sp "noise\nZIBEL a 1.5e-9\nZIBEL b   2 \nZIBEL c 7\n" {a b}
} -result {a 1.5e-9 b 2.0}

test run-1.2 {parse reads ngspice's ".measure" lines "key = value"} -body {
    set text "No. of Data Rows : 516\ntdel                =  6.931531e-10 targ=  6.936531e-10 trig=  5.000000e-13\n"
    zibel::run parse d.sp $text {tdel}
} -result {tdel 6.931531e-10}

test run-1.3 {parse reads both forms in one output} -body {
    zibel::run parse d.sp "tdel = 1e-10 targ= 2e-10\nZIBEL vend 0.99\n" {vend tdel}
} -result {vend 0.99 tdel 1e-10}

test run-1.4 {a ".measure" line of a key not expected is ignored} -body {
    zibel::run parse d.sp "other = failed\nZIBEL a 1\n" {a}
} -result {a 1.0}

test run-1.5 {a missing key is an error ZIBEL MEASURE naming the deck and key} -body {
    zibel::run parse /x/d.sp "ZIBEL a 1\n" {a b}
} -returnCodes error -errorCode {ZIBEL MEASURE /x/d.sp b} \
    -result {deck /x/d.sp: measurement b failed (not printed)}

test run-1.6 {an empty value is an error} -body {
    zibel::run parse /x/d.sp "ZIBEL a \n" {a}
} -returnCodes error -errorCode {ZIBEL MEASURE /x/d.sp a} \
    -result {deck /x/d.sp: measurement a failed (value "")}

test run-1.7 {a value that is not a number is an error} -body {
    zibel::run parse /x/d.sp "ZIBEL a 1.2V\n" {a}
} -returnCodes error -errorCode {ZIBEL MEASURE /x/d.sp a} \
    -result {deck /x/d.sp: measurement a failed (value "1.2V")}

test run-1.8 {a ".measure" that printed "failed" is an error} -body {
    zibel::run parse /x/d.sp "tdel = failed\n" {tdel}
} -returnCodes error -errorCode {ZIBEL MEASURE /x/d.sp tdel} -match glob -result *

test run-1.9 {no key expected, no result} -body {
    zibel::run parse d.sp "ZIBEL a 1\n" {}
} -result {}

test run-1.10 {a ".measure" key comes back as it was asked for, in any case} -body {
    zibel::run parse d.sp "tdel_a = 1e-10 targ= 2e-10\n" {TDel_A}
} -result {TDel_A 1e-10}

test run-1.11 {a value of nan or inf is an error that names the deck} -body {
    lmap v {nan NaN inf -inf} {
	zibeltest::failure [list zibel::run parse /x/d.sp "ZIBEL a $v\n" {a}]
    }
} -result [lmap v {nan NaN inf -inf} {
    list {ZIBEL MEASURE /x/d.sp a} "deck /x/d.sp: measurement a failed (value \"$v\")"
}]

test run-1.12 {number: finite numbers as ngspice prints them, nothing else} -body {
    list [lmap v {0 -1 1.5 .5 7.71813E-11 -3.2e+02 1e9} {zibel::run number $v}] \
	[lmap v {nan inf -inf 1.2V {} 1e 0x10 {1 2} 1e999 -2e400} {zibel::run number $v}]
} -result {{1 1 1 1 1 1 1} {0 0 0 0 0 0 0 0 0 0}}

# --- batch on real ngspice runs ------------------------------------------------------

test run-2.1 {three jobs on two workers: each job's results} -body {
    set jobs {}
    foreach r {1k 2k 3k} {
	lappend jobs [dict create name rc_$r deck [runtest::Deck rc.sp $r] expect {tdel vend}]
    }
    set res [zibel::run batch $jobs -dir [runtest::Dir] -workers 2 -progress 0]
    list [lsort [dict keys $res]] [dict get $res rc_1k] [dict get $res rc_2k] [dict get $res rc_3k]
} -match within1pct -result [list {rc_1k rc_2k rc_3k} [runtest::Rc 1000] [runtest::Rc 2000] [runtest::Rc 3000]]

test run-2.2 {two workers' folders, each with the kit's .spiceinit, decks and logs} -body {
    set d [runtest::Dir]
    set jobs {}
    foreach r {1k 2k 3k} {
	lappend jobs [dict create name rc_$r deck [runtest::Deck rc.sp $r] expect {vend}]
    }
    zibel::run batch $jobs -dir $d -workers 2 -progress 0
    set spiceinit [zibel::kit path spiceinit]
    list [lsort [lmap w [glob -directory $d -types d *] {file tail $w}]] \
	[lmap w {w1 w2} {file exists [file join $d $w .spiceinit]}] \
	[lsort [lmap f [glob -directory $d */*.sp] {file tail $f}]] \
	[lsort [lmap f [glob -directory $d */*.log] {file tail $f}]]
} -result {{w1 w2} {1 1} {rc_1k.sp rc_2k.sp rc_3k.sp} {rc_1k.log rc_2k.log rc_3k.log}}

test run-2.3 {one job on one worker reads the ".measure" line of a real run} -body {
    set res [zibel::run batch [list [dict create name one deck [runtest::Deck rc.sp] expect {tdel}]] \
	-dir [runtest::Dir] -workers 1 -progress 0]
    list [dict keys $res] [dict keys [dict get $res one]] \
	[runtest::Within [dict create tdel [dict get [runtest::Rc 1000] tdel]] [dict get $res one]]
} -result {one tdel 1}

test run-2.4 {a deck that ngspice refuses: ZIBEL RUN naming the deck} -body {
    set d [runtest::Dir]
    lassign [zibeltest::failure {
	zibel::run batch [list [dict create name bad deck [runtest::Deck rc_syntax.sp] expect {vend}]] \
	    -dir $d -workers 1 -progress 0
    }] code msg
    set deck [file join $d w1 bad.sp]
    list [expr {$code eq [list ZIBEL RUN $deck]}] [string match "deck $deck: ngspice failed*" $msg]
} -result {1 1}

test run-2.5 {a deck whose .measure fails: ZIBEL MEASURE naming the deck, no value} -body {
    set d [runtest::Dir]
    lassign [zibeltest::failure {
	zibel::run batch [list [dict create name meas deck [runtest::Deck rc_measure.sp] expect {vend tdel}]] \
	    -dir $d -workers 1 -progress 0
    }] code msg
    set deck [file join $d w1 meas.sp]
    list [expr {$code eq [list ZIBEL MEASURE $deck tdel]}] [string match "deck $deck: measurement tdel failed*" $msg]
} -result {1 1}

test run-2.6 {one failed job among good ones fails the batch, naming the failed deck} -body {
    set d [runtest::Dir]
    set jobs [list \
	[dict create name good1 deck [runtest::Deck rc.sp] expect {vend}] \
	[dict create name bad deck [runtest::Deck rc_syntax.sp] expect {vend}] \
	[dict create name good2 deck [runtest::Deck rc.sp 2k] expect {vend}]]
    lassign [zibeltest::failure {zibel::run batch $jobs -dir $d -workers 2 -progress 0}] code msg
    list [lrange $code 0 1] [file tail [lindex $code 2]] [string match *bad.sp* $msg] \
	[llength [glob -directory $d */*.log]]
} -result {{ZIBEL RUN} bad.sp 1 3}

test run-2.7 {an empty batch gives no results} -body {
    zibel::run batch {} -dir [runtest::Dir] -workers 2 -progress 0
} -result {}

# --- options ----------------------------------------------------------------------

test run-3.1 {an odd option list is an error} -body {
    zibel::run batch {} -dir
} -returnCodes error -errorCode {ZIBEL USAGE} -match glob -result *

test run-3.2 {an unknown option is an error listing the known ones} -body {
    zibel::run batch {} -dir /tmp -speed 2
} -returnCodes error -errorCode {ZIBEL USAGE} \
    -result {unknown option -speed: known options are -dir, -workers, -label, -progress}

test run-3.3 {no -dir is an error} -body {
    zibel::run batch {} -workers 1
} -returnCodes error -errorCode {ZIBEL USAGE} -match glob -result *

test run-3.4 {a worker count that is not 1 or more is an error} -body {
    list [lindex [zibeltest::failure {zibel::run batch {} -dir [runtest::Dir] -workers 0}] 0] \
	[lindex [zibeltest::failure {zibel::run batch {} -dir [runtest::Dir] -workers two}] 0]
} -result {{ZIBEL USAGE} {ZIBEL USAGE}}

test run-3.5 {two jobs of one name are an error} -body {
    set j [dict create name same deck [runtest::Deck rc.sp] expect {vend}]
    zibel::run batch [list $j $j] -dir [runtest::Dir] -progress 0
} -returnCodes error -errorCode {ZIBEL RUN same} -match glob -result *

test run-3.6 {cores is a count of 1 or more} -body {
    set n [zibel::run cores]
    expr {[string is integer -strict $n] && $n >= 1}
} -result 1

test run-3.7 {zibel::run's commands: rundir and ended are not among them} -body {
    list [lsort [namespace eval ::zibel::run {namespace export}]] \
	[info commands ::zibel::run::rundir] [info commands ::zibel::run::ended]
} -result {{batch cores number parse} {} {}}

# --- vectors ----------------------------------------------------------------------

test run-4.1 {a vector key "v_*": points printed out of order come back in index order} -body {
    # Twelve points, so that index 10 must follow 9 (not 1).
    set text ""
    foreach i {10 3 0 11 7 1 9 2 8 4 6 5} {
	append text "ZIBEL v_$i [expr {$i * 1.5}]\n"
    }
    zibel::run parse d.sp $text {v_*}
} -result {v {0.0 1.5 3.0 4.5 6.0 7.5 9.0 10.5 12.0 13.5 15.0 16.5}}

test run-4.2 {vectors beside scalars; a name that only ends like another is not mixed in} -body {
    set text "ZIBEL ic_1 2e-3\nZIBEL vbe_0 0.7\nZIBEL n 3\nZIBEL ic_0 1e-3\nZIBEL xic_0 9\nZIBEL vbe_1 0.8\nZIBEL ic_a_0 7\n"
    zibel::run parse d.sp $text {ic_* vbe_* n}
} -result {ic {0.001 0.002} vbe {0.7 0.8} n 3.0}

test run-4.3 {a vector with an index missing is an error naming the deck, the vector and the index} -body {
    list [zibeltest::failure {zibel::run parse /x/d.sp "ZIBEL v_0 1\nZIBEL v_2 3\n" {v_*}}] \
	[zibeltest::failure {zibel::run parse /x/d.sp "ZIBEL v_1 1\nZIBEL v_2 3\n" {v_*}}]
} -result {{{ZIBEL MEASURE /x/d.sp v} {deck /x/d.sp: vector v lacks point 1}} {{ZIBEL MEASURE /x/d.sp v} {deck /x/d.sp: vector v lacks point 0}}}

test run-4.4 {a vector point that is not a number is an error naming the point} -body {
    list [zibeltest::failure {zibel::run parse /x/d.sp "ZIBEL v_0 1\nZIBEL v_1 nan\nZIBEL v_2 3\n" {v_*}}] \
	[zibeltest::failure {zibel::run parse /x/d.sp "ZIBEL v_0 1\nZIBEL v_1 \n" {v_*}}]
} -result {{{ZIBEL MEASURE /x/d.sp v} {deck /x/d.sp: vector v point 1 failed (value "nan")}} {{ZIBEL MEASURE /x/d.sp v} {deck /x/d.sp: vector v point 1 failed (value "")}}}

test run-4.5 {a vector with no point is an error naming the deck} -body {
    zibel::run parse /x/d.sp "ZIBEL w_0 1\nZIBEL v 2\n" {v_*}
} -returnCodes error -errorCode {ZIBEL MEASURE /x/d.sp v} \
    -result {deck /x/d.sp: vector v failed (not printed)}

# --- rejected output lines ----------------------------------------------------------

namespace eval runtest {
    # The shape of zibel::hbt's list: one line that recovery forgives,
    # the others never.
    variable reject {
	{{(?i)transient op} "it fell back to a transient operating point"}
	{{(?i)singular matrix} "it met a singular matrix"
	    {(?i)(gmin|source) stepping completed}}
	{{(?i)timestep too small} "its time step collapsed"}
    }
}

test run-5.1 {Rejected: a "Transient op started" line is rejected with its reason} -body {
    zibel::run::Rejected "Circuit: x\nNote: Transient op started\nZIBEL a 1\n" $runtest::reject
} -result {{Note: Transient op started} {it fell back to a transient operating point}}

test run-5.2 {Rejected: a singular matrix followed by "Dynamic gmin stepping completed" is forgiven} -body {
    zibel::run::Rejected "Warning: singular matrix:  check node b\nStarting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nZIBEL a 1\n" $runtest::reject
} -result {}

test run-5.3 {Rejected: a singular matrix not followed by a recovery is rejected} -body {
    zibel::run::Rejected "Warning: singular matrix:  check node b\nZIBEL a 1\n" $runtest::reject
} -result {{Warning: singular matrix:  check node b} {it met a singular matrix}}

test run-5.4 {Rejected: a second singular matrix after a forgiven one, not recovered, is rejected} -body {
    zibel::run::Rejected [join {
	"Warning: singular matrix:  check node a"
	"Note: Dynamic gmin stepping completed"
	"ZIBEL v_0 1"
	"Warning: singular matrix:  check node b"
	"ZIBEL v_1 2"
    } \n] $runtest::reject
} -result {{Warning: singular matrix:  check node b} {it met a singular matrix}}

test run-5.5 {Rejected: a line rejected outright between a singular matrix and its recovery is still rejected} -body {
    # The recovery forgives the singular matrix, not the transient
    # operating point that came before it.
    set r [zibel::run::Rejected [join {
	"Warning: singular matrix:  check node b"
	"Note: Transient op started"
	"Note: Dynamic gmin stepping completed"
	"ZIBEL a 1"
    } \n] $runtest::reject]
    llength $r
} -result 2

test run-5.6 {Rejected: the first of two rejected lines; a clean output and an empty list reject nothing} -body {
    list [zibel::run::Rejected "timestep too small at 1e-12\nNote: Transient op started\n" $runtest::reject] \
	[zibel::run::Rejected "ZIBEL a 1\nNote: source stepping completed\n" $runtest::reject] \
	[zibel::run::Rejected "Note: Transient op started\n" {}]
} -result {{{timestep too small at 1e-12} {its time step collapsed}} {} {}}

# runtest::Echo --
#	A deck without devices whose .control prints the given lines.
proc runtest::Echo {lines} {
    set text "* zibel run test: printed lines only\n.control\n"
    foreach l $lines {
	append text "echo \"$l\"\n"
    }
    append text "quit\n.endc\n.end\n"
}

test run-6.1 {batch: a deck that prints a rejected line fails naming the deck, the reason and the line} -body {
    set d [runtest::Dir]
    set job [dict create name rej deck [runtest::Echo {{Note: Transient op started} {ZIBEL x 1}}] \
		 expect {x} reject $runtest::reject]
    lassign [zibeltest::failure {zibel::run batch [list $job] -dir $d -workers 1 -progress 0}] code msg
    set deck [file join $d w1 rej.sp]
    set log [file join $d w1 rej.log]
    list [expr {$code eq [list ZIBEL RUN $deck]}] \
	[expr {$msg eq "deck $deck: failed run, it fell back to a transient operating point: ngspice printed \"Note: Transient op started\"; log $log"}]
} -result {1 1}

test run-6.2 {batch: the same deck without a reject list, and a forgiven singular matrix, give their results} -body {
    set d [runtest::Dir]
    set jobs [list \
	[dict create name plain deck [runtest::Echo {{Note: Transient op started} {ZIBEL x 1}}] expect {x}] \
	[dict create name forgiven deck [runtest::Echo {{Warning: singular matrix: check node b} \
	    {Note: Dynamic gmin stepping completed} {ZIBEL x 2}}] expect {x} reject $runtest::reject]]
    set res [zibel::run batch $jobs -dir $d -workers 2 -progress 0]
    list [dict get $res plain] [dict get $res forgiven]
} -result {{x 1.0} {x 2.0}}

test run-6.3 {batch: a vector printed by a real run, and one with a point missing naming the deck} -body {
    set d [runtest::Dir]
    set good [dict create name vec expect {v_*} deck [runtest::Echo {{ZIBEL v_2 30} {ZIBEL v_0 10} {ZIBEL v_1 20}}]]
    set bad [dict create name gap expect {v_*} deck [runtest::Echo {{ZIBEL v_0 10} {ZIBEL v_2 30}}]]
    set res [zibel::run batch [list $good] -dir $d -workers 1 -progress 0]
    lassign [zibeltest::failure {zibel::run batch [list $bad] -dir [runtest::Dir] -workers 1 -progress 0}] code msg
    list $res [lrange $code 0 1] [file tail [lindex $code 2]] [string match "deck */gap.sp: vector v lacks point 1; log *gap.log" $msg]
} -result {{vec {v {10.0 20.0 30.0}}} {ZIBEL MEASURE} gap.sp 1}

file delete -force $runtest::tmp
cleanupTests
