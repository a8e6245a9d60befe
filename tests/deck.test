# deck.test --
#
#	Tests of zibel::deck: rendering templates, on a small template in
#	tests/cases/decks/ and on the project's truth-table template; errors
#	naming the template when a placeholder is left without a value or a
#	value has no placeholder; a missing template; the model lines of a
#	corner and an instance line.

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel::spec
package require zibel::deck

namespace eval decktest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable small [file join $root tests cases decks small.sp.tmpl]
    variable truth [file join $root templates truth.sp.tmpl]
}


# decktest::Placeholders --
#	The placeholders of a template file, each once, in order.
proc decktest::Placeholders {file} {
    set f [open $file r]
    set text [read $f]
    close $f
    set out {}
    foreach p [regexp -all -inline {@[A-Z][A-Z0-9_]*@} $text] {
	set p [string trim $p @]
	if {$p ni $out} {
	    lappend out $p
	}
    }
    return $out
}

test deck-1.1 {render fills every copy of every placeholder} -body {
    zibel::deck render $decktest::small {TITLE {an RC} R 1k C 1p}
} -result {* Zibel test template: an RC
r1 in out 1k
c1 out 0 1p
* 1k again, to show that every copy is filled
.end
}

test deck-1.2 {a placeholder left without a value is an error naming the template and it} -body {
    zibel::deck render $decktest::small {TITLE x R 1k}
} -returnCodes error -errorCode [list ZIBEL DECK $decktest::small @C@] \
    -result "deck template $decktest::small: placeholder @C@ has no value"

test deck-1.3 {a value for a placeholder the template lacks is an error naming both} -body {
    zibel::deck render $decktest::small {TITLE x R 1k C 1p L 1n}
} -returnCodes error -errorCode [list ZIBEL DECK $decktest::small L] \
    -result "deck template $decktest::small has no placeholder @L@"

test deck-1.4 {a missing template is an error naming it} -body {
    zibel::deck render notemplate {TITLE x}
} -returnCodes error -errorCode {ZIBEL DECK *} -match glob -result *notemplate*

test deck-1.5 {template finds a template by its procedure name} -body {
    expr {[zibel::deck template truth] eq $decktest::truth}
} -result 1

test deck-2.1 {the truth template renders whole with all its placeholders} -body {
    set values {}
    foreach p [decktest::Placeholders $decktest::truth] {
	dict set values $p value_of_$p
    }
    set deck [zibel::deck render truth $values]
    list [regexp {@[A-Z][A-Z0-9_]*@} $deck] [string match *value_of_VECTORS* $deck] \
	[expr {[llength [dict keys $values]] > 0}]
} -result {0 1 1}

test deck-2.2 {the truth template with one placeholder left: an error naming it} -body {
    set values {}
    foreach p [decktest::Placeholders $decktest::truth] {
	dict set values $p x
    }
    set last [lindex [dict keys $values] end]
    dict unset values $last
    zibel::deck render truth $values
} -returnCodes error \
    -errorCode [list ZIBEL DECK $decktest::truth @[lindex [decktest::Placeholders $decktest::truth] end]@] \
    -match glob -result "deck template $decktest::truth: *"

test deck-2.3 {the truth template with a key it lacks: an error naming the template} -body {
    zibel::deck render truth {NOSUCHKEY x}
} -returnCodes error -errorCode [list ZIBEL DECK $decktest::truth NOSUCHKEY] \
    -result "deck template $decktest::truth has no placeholder @NOSUCHKEY@"

test deck-3.1 {model lines of the typ corner} -body {
    zibel::deck models [zibel::spec corner typ]
} -result {.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.temp 25}

test deck-3.2 {model lines of the slow corner} -body {
    zibel::deck models [zibel::spec corner slow]
} -result {.lib cornerMOSlv.lib mos_ss
.lib cornerHBT.lib hbt_wcs
.temp 125}

test deck-3.3 {an instance connects ports by name; others to their own node} -body {
    zibel::deck instance x1 {name sg13g2_nand2_2 ports {Y A B VDD VSS}} {A in Y out}
} -result {x1 out in b vdd vss sg13g2_nand2_2}

cleanupTests
