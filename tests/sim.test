# sim.test --
#
#	Tests of zibel::sim, the sign-off's own decks and runner: render of
#	templates with <<NAME>> placeholders (templates written under a
#	temporary folder, read by pointing zibel::sim::dir at it), number,
#	rundir and ended; and run on real ngspice runs of the small RC deck
#	tests/cases/sim/rc.sp.tmpl (at most three at once): the values come
#	back; a deck that does not print a key, prints "nan", or that ngspice
#	refuses is an error naming the deck; a deck text run before is not
#	run again.  Needs ngspice and the kit under $PDK_ROOT (run copies
#	its .spiceinit).  Every variable changed here is put back.

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel::ref
package require zibel::sim
customMatch close {zibeltest::close 1e-9}

namespace eval simtest {
    variable cases [file join [file dirname [file normalize [info script]]] cases sim]
    variable tmp [file join /tmp zibel-sim-test-[pid]]
    file delete -force $tmp
    file mkdir $tmp
    variable dir0 $zibel::sim::dir
    variable count 0
}

# simtest::WithDir --
#	Runs a script with zibel::sim::dir set to a folder, then puts it
#	back.
proc simtest::WithDir {dir script} {
    set old $zibel::sim::dir
    set zibel::sim::dir $dir
    set rc [catch {uplevel 1 $script} res opt]
    set zibel::sim::dir $old
    return -options $opt $res
}

# simtest::Templates --
#	A fresh folder of templates.
# Arguments: args, pairs of template name and text.
# Result: the folder.
proc simtest::Templates {args} {
    variable tmp
    variable count
    set dir [file join $tmp tmpl[incr count]]
    file mkdir $dir
    foreach {name text} $args {
	file mkdir [file dirname [file join $dir $name]]
	set f [open [file join $dir $name.sp.tmpl] w]
	puts -nonewline $f $text
	close $f
    }
    return $dir
}

# simtest::Deck --
#	The RC deck of tests/cases/sim/ rendered.
# Arguments: r, the resistance; cap, words after the capacitor's value;
#	more, more lines of .control.
proc simtest::Deck {r {cap {}} {more {}}} {
    variable cases
    WithDir $cases {
	zibel::sim render rc [dict create R $r CAP $cap MORE $more]
    }
}

# simtest::Dir --
# Result: a fresh folder name for a batch (not made).
proc simtest::Dir {} {
    variable tmp
    variable count
    file join $tmp run[incr count]
}

# simtest::Rc --
#	What the RC deck prints for a resistance R (ohm) into 1 pF: the 50 %
#	delay R C ln 2 and the value 1 - exp(-5 ns / R C) at 5 ns.
proc simtest::Rc {r} {
    set tau [expr {$r * 1e-12}]
    dict create tdel [expr {$tau * log(2.0)}] vend [expr {1.0 - exp(-5e-9 / $tau)}]
}

# simtest::Within --
#	Whether two dicts key -> number have the same keys and numbers
#	within 1 % of the expected.
proc simtest::Within {expected actual} {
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

# simtest::Failed --
#	Runs one job that should fail, in a fresh folder.
# Arguments: name; deck; expect.
# Result: {code-head deck-named message}: the error code's first three
#	words, whether its fourth word and the message name the job's deck,
#	and the message.
proc simtest::Failed {name deck expect} {
    set dir [Dir]
    lassign [zibeltest::failure {
	zibel::sim run [list [dict create name $name deck $deck expect $expect]] $dir test
    }] code msg
    set path [file join [file normalize $dir] $name deck.sp]
    list [lrange $code 0 2] \
	[expr {[lindex $code 3] eq $path && [string first $path $msg] >= 0}] $msg
}

# --- render -------------------------------------------------------------------

test sim-1.1 {the templates are those of templates/check/ unless set otherwise} -body {
    set root [file dirname [file dirname [file normalize [info script]]]]
    list [expr {$zibel::sim::dir eq [file join $root templates check]}] \
	[file isfile [file join $zibel::sim::dir points.sp.tmpl]]
} -result {1 1}

test sim-1.2 {render fills every copy of every placeholder} -body {
    set d [simtest::Templates t "* <<A>> and <<B>>\nr1 a b <<A>>\n.end\n"]
    simtest::WithDir $d {zibel::sim render t {A 1k B two}}
} -result "* 1k and two\nr1 a b 1k\n.end\n"

test sim-1.3 {values are put in as they are: Tcl's special characters, empty values} -body {
    set d [simtest::Templates t "<<A>> <<B>>|\n"]
    simtest::WithDir $d {zibel::sim render t {A {$x [y] \n {z}} B {}}}
} -result "\$x \[y\] \\n {z} |\n"

test sim-1.4 {a placeholder without a value is an error naming the template and the placeholder} -body {
    set d [simtest::Templates t "<<A>> <<B_2>>\n"]
    simtest::WithDir $d {zibel::sim render t {A 1}}
} -returnCodes error -errorCode [list ZIBEL CHECK DECK [file join $simtest::tmp tmpl* t.sp.tmpl]] \
    -match glob -result "sign-off deck template [file join $simtest::tmp tmpl* t.sp.tmpl]: <<B_2>> has no value"

test sim-1.5 {a value without a placeholder is an error naming the template and the name} -body {
    set d [simtest::Templates t "<<A>>\n"]
    simtest::WithDir $d {zibel::sim render t {A 1 C 2}}
} -returnCodes error -errorCode [list ZIBEL CHECK DECK [file join $simtest::tmp tmpl* t.sp.tmpl]] \
    -match glob -result "sign-off deck template [file join $simtest::tmp tmpl* t.sp.tmpl] has no placeholder <<C>>"

test sim-1.6 {a template that does not exist is an error naming it} -body {
    set d [simtest::Templates]
    simtest::WithDir $d {zibel::sim render none {}}
} -returnCodes error -errorCode [list ZIBEL CHECK DECK [file join $simtest::tmp tmpl* none.sp.tmpl]] \
    -match glob -result "sign-off deck template [file join $simtest::tmp tmpl* none.sp.tmpl] cannot be read"

test sim-1.7 {the test deck of tests/cases/sim/ renders with no placeholder left} -body {
    set t [simtest::Deck 1k]
    list [regexp {<<} $t] [regexp -line {^r1 in out 1k$} $t] [regexp -line {^c1 out 0 1p$} $t]
} -result {0 1 1}

test sim-1.9 {an include line is replaced by the fragment's text before the placeholders are filled} -body {
    set d [simtest::Templates t "* <<A>>\n<<include fragments/m.sp.tmpl>>\n.end\n" \
	fragments/m "meas tran x when v(<<A>>)=<<B>>\necho <<A>>\n"]
    simtest::WithDir $d {zibel::sim render t {A out B 0.6}}
} -result "* out\nmeas tran x when v(out)=0.6\necho out\n.end\n"

test sim-1.10 {a fragment may include another; an indented include line; a fragment without a final newline} -body {
    set d [simtest::Templates t "a\n  <<include f1.sp.tmpl>>\nz\n" \
	f1 "b\n<<include f2.sp.tmpl>>\nc\n" f2 "<<X>>"]
    simtest::WithDir $d {zibel::sim render t {X y}}
} -result "a\nb\ny\nc\nz\n"

test sim-1.11 {a placeholder that only a fragment holds takes a value; one left without is an error naming the deck template} -body {
    set d [simtest::Templates t "<<include f.sp.tmpl>>\n" f "<<A>> <<B>>\n"]
    set f [file join $d t.sp.tmpl]
    list [simtest::WithDir $d {zibel::sim render t {A 1 B 2}}] \
	{*}[simtest::WithDir $d {zibeltest::failure {zibel::sim render t {A 1}}}]
} -match glob -result [list "1 2\n" [list ZIBEL CHECK DECK [file join /tmp * t.sp.tmpl]] "*<<B>> has no value"]

test sim-1.12 {a missing fragment is an error naming the deck template and the fragment} -body {
    set d [simtest::Templates t "x\n<<include fragments/none.sp.tmpl>>\n"]
    simtest::WithDir $d {zibel::sim render t {}}
} -returnCodes error -errorCode [list ZIBEL CHECK DECK [file join $simtest::tmp tmpl* t.sp.tmpl] \
	[file join $simtest::tmp tmpl* fragments none.sp.tmpl]] \
    -match glob -result "sign-off deck template */t.sp.tmpl: included template */fragments/none.sp.tmpl cannot be read"

test sim-1.13 {inclusion four deep renders; five deep is an error naming the deck template} -body {
    set d [simtest::Templates t4 "<<include f1.sp.tmpl>>\n" t5 "<<include f0.sp.tmpl>>\n" \
	f0 "<<include f1.sp.tmpl>>\n" f1 "<<include f2.sp.tmpl>>\n" \
	f2 "<<include f3.sp.tmpl>>\n" f3 "<<include f4.sp.tmpl>>\n" f4 "deep\n"]
    set ok [simtest::WithDir $d {zibel::sim render t4 {}}]
    lassign [simtest::WithDir $d {zibeltest::failure {zibel::sim render t5 {}}}] code msg
    list $ok [lrange $code 0 2] [expr {[lindex $code 3] eq [file join $d t5.sp.tmpl]}] \
	[string match "*f3.sp.tmpl includes f4.sp.tmpl deeper than four inclusions" $msg]
} -result [list "deep\n" {ZIBEL CHECK DECK} 1 1]

test sim-1.14 {a template that includes itself is an error, not an endless loop} -body {
    set d [simtest::Templates t "<<include t.sp.tmpl>>\n"]
    simtest::WithDir $d {zibel::sim render t {}}
} -returnCodes error -errorCode [list ZIBEL CHECK DECK [file join $simtest::tmp tmpl* t.sp.tmpl] \
	[file join $simtest::tmp tmpl* t.sp.tmpl]] -match glob -result {*deeper than four inclusions}

# --- the stimulus ---------------------------------------------------------------

test sim-6.1 {levels: the threshold voltages of a supply, named as the placeholders} -body {
    zibel::sim levels 1.2 {in 0.5 out 0.5 lo 0.3 hi 0.7}
} -match close -result {VDD 1.2 VLO 0.36 VHI 0.84 VTHIN 0.6 VTHOUT 0.6}

test sim-6.2 {edge: the levels and the rail-to-rail time of the ramp, slew / (hi - lo)} -body {
    zibel::sim edge 1.5 {in 0.4 out 0.6 lo 0.2 hi 0.8} 0.03
} -match close -result {VDD 1.5 VLO 0.3 VHI 1.2 VTHIN 0.6 VTHOUT 0.9 RAMP 0.05}

test sim-6.3 {edge: the same numbers as the arithmetic it stands for, to the last digit} -body {
    set th {in 0.5 out 0.5 lo 0.2 hi 0.8}
    set e [zibel::sim edge 1.2 $th 0.0753]
    list [expr {[dict get $e RAMP] eq [expr {0.0753 / (0.8 - 0.2)}]}] \
	[expr {[dict get $e VLO] eq [expr {1.2 * 0.2}]}] [expr {[dict get $e VHI] eq [expr {1.2 * 0.8}]}]
} -result {1 1 1}

test sim-6.4 {edge: thresholds without a key are an error} -body {
    zibel::sim edge 1.2 {in 0.5 out 0.5 lo 0.2} 0.1
} -returnCodes error -match glob -result {*hi*}

test sim-1.8 {zibel::sim::dir is as it was} -body {
    expr {$zibel::sim::dir eq $simtest::dir0}
} -result 1

# --- number, rundir, ended --------------------------------------------------

test sim-2.1 {number: finite numbers as ngspice prints them} -body {
    lmap v {0 -1 +2 1.5 .5 5. 7.71813E-11 -3.2e+02 1e9 6.931472e-10} {zibel::sim number $v}
} -result {1 1 1 1 1 1 1 1 1 1}

test sim-2.2 {number: nan, inf, units, empty and other words are not} -body {
    lmap v {nan NaN -nan inf -inf Inf 1.2V {} { } 1e 0x10 {1 2} 1,5 . e5 1e+ 1e999 -2e400} {zibel::sim number $v}
} -result {0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0}

test sim-3.1 {rundir of a folder makes it and gives its normalized path} -body {
    set d [file join $simtest::tmp a b .. c]
    set r [zibel::sim rundir $d zibel-sim-test-]
    list [expr {$r eq [file join $simtest::tmp a c]}] [file isdirectory $r]
} -result {1 1}

test sim-3.2 {rundir of an existing folder leaves what it holds} -body {
    set d [file join $simtest::tmp kept]
    file mkdir $d
    close [open [file join $d f.txt] w]
    zibel::sim rundir $d x
    glob -tails -directory $d *
} -result f.txt

test sim-3.3 {rundir without a folder: a fresh one under /tmp named with the prefix} -body {
    set a [zibel::sim rundir {} zibel-sim-test-]
    set b [zibel::sim rundir {} zibel-sim-test-]
    set res [list [string match /tmp/zibel-sim-test-* $a] [file isdirectory $a] \
	[file isdirectory $b] [expr {$a ne $b}] [llength [glob -nocomplain -directory $a *]]]
    file delete -force $a $b
    set res
} -result {1 1 1 1 0}

test sim-4.1 {ended: a non-zero exit status} -body {
    catch {exec sh -c {exit 3}} err opt
    zibel::sim ended $opt $err
} -result {exited with status 3}

test sim-4.2 {ended: a program killed by a signal} -body {
    catch {exec sh -c {kill -SEGV $$}} err opt
    zibel::sim ended $opt $err
} -result {was killed by SIGSEGV}

test sim-4.3 {ended: a program that cannot start} -body {
    catch {exec [file join $simtest::tmp no-such-program]} err opt
    zibel::sim ended $opt $err
} -match glob -result {could not run: couldn't execute *no-such-program*}

# --- run on real ngspice runs -----------------------------------------------

test sim-5.1 {three decks in one batch: each deck's values} -body {
    set jobs {}
    foreach r {1k 2k 3k} {
	lappend jobs [dict create name rc_$r deck [simtest::Deck $r] expect {tdel vend}]
    }
    set res [zibel::sim run $jobs [simtest::Dir] test]
    list [lsort [dict keys $res]] \
	[simtest::Within [simtest::Rc 1000] [dict get $res rc_1k]] \
	[simtest::Within [simtest::Rc 2000] [dict get $res rc_2k]] \
	[simtest::Within [simtest::Rc 3000] [dict get $res rc_3k]]
} -result {{rc_1k rc_2k rc_3k} 1 1 1}

test sim-5.2 {a folder per deck: the kit's .spiceinit, the deck, its log and status 0} -body {
    set d [simtest::Dir]
    set deck [simtest::Deck 1.5k]
    zibel::sim run [list [dict create name one deck $deck expect {vend}]] $d test
    set j [file join $d one]
    list [lsort [glob -tails -directory $j * .spiceinit]] \
	[expr {[zibeltest::slurp [file join $j .spiceinit]] eq [zibeltest::slurp [zibel::ref kitfile spiceinit]]}] \
	[expr {[zibeltest::slurp [file join $j deck.sp]] eq $deck}] \
	[string trim [zibeltest::slurp [file join $j status]]] \
	[regexp -line {^REF vend \S+$} [zibeltest::slurp [file join $j deck.log]]]
} -result {{.spiceinit deck.err deck.log deck.sp run.sh status} 1 1 0 1}

test sim-5.3 {only the keys expected come back} -body {
    set res [zibel::sim run [list [dict create name one deck [simtest::Deck 2.5k] expect {vend}]] \
	[simtest::Dir] test]
    dict keys [dict get $res one]
} -result vend

test sim-5.4 {a deck that does not print a key is an error naming the deck and the key} -body {
    lassign [simtest::Failed miss [simtest::Deck 4k] {tdel vend other}] head named msg
    list $head $named [string match "*: other was not measured*" $msg]
} -result {{ZIBEL CHECK RUN} 1 1}

test sim-5.5 {a .measure that fails prints no value: an error naming the deck} -body {
    # Through 1 Megohm into 1 pF the output never reaches 0.5 V in 5 ns.
    lassign [simtest::Failed slow [simtest::Deck 1meg] {tdel vend}] head named msg
    list $head $named [string match "*: tdel was not measured*" $msg]
} -result {{ZIBEL CHECK RUN} 1 1}

test sim-5.6 {a deck that prints "nan" is an error naming the deck, never a value} -body {
    lassign [simtest::Failed nan [simtest::Deck 5k {} {echo "REF bad nan"}] {vend bad}] head named msg
    list $head $named [string match {*: bad is "nan", not a number} $msg]
} -result {{ZIBEL CHECK RUN} 1 1}

test sim-5.7 {a deck that ngspice refuses (non-zero exit) is an error naming the deck} -body {
    lassign [simtest::Failed syntax [simtest::Deck 6k { nosuchparameter}] {vend}] head named msg
    list $head $named [string match {*ngspice ended with status "1"*} $msg]
} -result {{ZIBEL CHECK RUN} 1 1}

test sim-5.8 {one failed deck among good ones fails the batch, naming the failed deck} -body {
    set d [simtest::Dir]
    set jobs [list [dict create name good deck [simtest::Deck 700] expect {vend}] \
	[dict create name bad deck [simtest::Deck 700 { nosuchparameter}] expect {vend}]]
    lassign [zibeltest::failure {zibel::sim run $jobs $d test}] code msg
    list [expr {$code eq [list ZIBEL CHECK RUN [file join [file normalize $d] bad deck.sp]]}] \
	[file exists [file join $d good status]]
} -result {1 1}

test sim-5.16 {a deck whose output has a line of its reject pattern fails, naming the deck and the line; an exempt line does not; a deck without the key is not judged} -body {
    set reject {{(?i)transient op|warning} {^Warning: gmin stepping failed$}}
    set bad [simtest::Deck 910 {} {echo "Note: Transient op started"}]
    set ok [simtest::Deck 920 {} {echo "Warning: gmin stepping failed"}]
    lassign [zibeltest::failure {zibel::sim run [list [dict create name bad deck $bad \
	expect {vend} reject $reject]] [simtest::Dir] test}] code msg
    set fine [zibel::sim run [list [dict create name ok deck $ok expect {vend} reject $reject]] \
	[simtest::Dir] test]
    set plain [zibel::sim run [list [dict create name plain deck [simtest::Deck 930 {} \
	{echo "Note: Transient op started"}] expect {vend}]] [simtest::Dir] test]
    list [lrange $code 0 2] [string match "*bad/deck.sp: its log says \"Note: Transient op started\"*" $msg] \
	[dict exists $fine ok vend] [dict exists $plain plain vend]
} -result {{ZIBEL CHECK RUN} 1 1 1}

test sim-5.17 {Rejected: the first matching line, exempt lines skipped, both orders of a rejected and an exempt line} -body {
    set r {{fail|singular} {^ok: fail$}}
    list [zibel::sim::Rejected "a\nok: fail\nsingular x\n" $r] \
	[zibel::sim::Rejected "singular x\nok: fail\n" $r] \
	[zibel::sim::Rejected "ok: fail\nb\n" $r] [zibel::sim::Rejected "" $r]
} -result {{singular x} {singular x} {} {}}

test sim-5.9 {the same deck text run again is not run: its values come from memory} -body {
    set deck [simtest::Deck 800]
    set d1 [simtest::Dir]
    set first [zibel::sim run [list [dict create name a deck $deck expect {tdel vend}]] $d1 test]
    set d2 [simtest::Dir]
    set second [zibel::sim run [list [dict create name b deck $deck expect {tdel vend}]] $d2 test]
    list [expr {[dict get $first a] eq [dict get $second b]}] [file exists [file join $d1 a status]] \
	[file isdirectory $d2] [glob -nocomplain -directory $d2 * */status]
} -result {1 1 1 {}}

test sim-5.10 {a remembered deck and a new one in one batch: only the new one runs} -body {
    set old [simtest::Deck 800]
    set new [simtest::Deck 900]
    set d [simtest::Dir]
    set res [zibel::sim run [list [dict create name old deck $old expect {tdel vend}] \
	[dict create name new deck $new expect {tdel vend}]] $d test]
    list [lsort [glob -tails -directory $d -types d *]] [simtest::Within [simtest::Rc 800] [dict get $res old]] \
	[simtest::Within [simtest::Rc 900] [dict get $res new]]
} -result {new 1 1}

test sim-5.11 {a deck that failed is not remembered: it runs again and fails again} -body {
    set deck [simtest::Deck 10k { nosuchparameter}]
    set a [lindex [simtest::Failed again [simtest::Deck 10k { nosuchparameter}] {vend}] 0]
    set d [simtest::Dir]
    lassign [zibeltest::failure {
	zibel::sim run [list [dict create name again deck $deck expect {vend}]] $d test
    }] code msg
    list $a [lrange $code 0 2] [file exists [file join $d again status]]
} -result {{ZIBEL CHECK RUN} {ZIBEL CHECK RUN} 1}

test sim-5.12 {two decks of one name are an error} -body {
    set j [dict create name same deck [simtest::Deck 11k] expect {vend}]
    lindex [zibeltest::failure {zibel::sim run [list $j $j] [simtest::Dir] test}] 0
} -result {ZIBEL CHECK RUN same}

test sim-5.13 {no decks, no results} -body {
    zibel::sim run {} [simtest::Dir] test
} -result {}

test sim-5.14 {ngspice not on PATH is an error ZIBEL TOOL ngspice} -body {
    set empty [file join $simtest::tmp emptybin]
    file mkdir $empty
    set old $::env(PATH)
    set ::env(PATH) $empty
    array unset ::auto_execs
    set r [zibeltest::failure {
	zibel::sim run [list [dict create name x deck [simtest::Deck 12k] expect {vend}]] [simtest::Dir] test
    }]
    set ::env(PATH) $old
    array unset ::auto_execs
    lindex $r 0
} -result {ZIBEL TOOL ngspice}

test sim-5.15 {PDK_ROOT unset: run cannot copy the kit's .spiceinit, an error} -body {
    set old $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set r [zibeltest::failure {
	zibel::sim run [list [dict create name x deck [simtest::Deck 13k] expect {vend}]] [simtest::Dir] test
    }]
    set ::env(PDK_ROOT) $old
    list [lindex $r 0] [info exists ::env(PDK_ROOT)]
} -result {{ZIBEL CHECK KIT PDK_ROOT} 1}

namespace eval simtest {
    file delete -force $tmp
}
cleanupTests
