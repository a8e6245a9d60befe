# ref.test --
#
#	Tests of zibel::ref, what the sign-off takes as given and reads by
#	itself: the corner rows of the Zibel specification's table (section
#	1.2), its limits in the project's units (4.1) and the constraints of
#	the timed paths (4.6), read from docs/SPECIFICATION.md as text; the
#	kit's files by role under $PDK_ROOT/ihp-sg13g2; the delay and slew
#	thresholds of a corner from the header of the kit's Liberty; the
#	model lines of a corner.  Garbled copies of the specification,
#	written under a temporary folder and read by pointing
#	zibel::ref::specFile at them, and fake kits under a temporary
#	PDK_ROOT (headers from tests/cases/ref/) must be errors that name
#	their file.  Every variable changed here is put back.

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require zibel::ref

namespace eval reftest {
    variable cases [file join [file dirname [file normalize [info script]]] cases ref]
    variable tmp [file join /tmp zibel-ref-test-[pid]]
    file delete -force $tmp
    file mkdir $tmp
    # What the tests change, as it was.
    variable spec0 $zibel::ref::specFile
    variable hadPdk [info exists ::env(PDK_ROOT)]
    variable pdk0 [expr {$hadPdk ? $::env(PDK_ROOT) : {}}]
    variable count 0
}

# reftest::Named --
#	Runs a script that should fail with an error naming a file.
# Arguments: file; script.
# Result: {head named}: the error code less its last words (as many as
#	follow the file in it), and whether the code holds the file right
#	after the head and the message names it.
proc reftest::Named {file script} {
    lassign [uplevel 1 [list zibeltest::failure $script]] code msg
    set i [lsearch -exact $code $file]
    if {$i < 0} {
	return [list $code 0]
    }
    list [lrange $code 0 [expr {$i - 1}]] [expr {[string first $file $msg] >= 0}]
}

# reftest::Spec --
#	Writes a copy of the project's specification with text replaced.
# Arguments: name, the copy's file name; args, pairs of text and its
#	replacement (each text must occur).
# Result: the copy's path.
proc reftest::Spec {name args} {
    variable tmp
    variable spec0
    set text [zibeltest::slurp $spec0]
    foreach {from to} $args {
	if {[string first $from $text] < 0} {
	    error "\"$from\" is not in $spec0"
	}
	set text [string map [list $from $to] $text]
    }
    set file [file join $tmp spec $name]
    file mkdir [file dirname $file]
    set f [open $file w]
    fconfigure $f -encoding utf-8
    puts -nonewline $f $text
    close $f
    return $file
}

# reftest::WithSpec --
#	Runs a script with zibel::ref::specFile pointing at a file, then
#	puts it back.
proc reftest::WithSpec {file script} {
    set old $zibel::ref::specFile
    set zibel::ref::specFile $file
    set rc [catch {uplevel 1 $script} res opt]
    set zibel::ref::specFile $old
    return -options $opt $res
}

# reftest::WithPdk --
#	Runs a script with PDK_ROOT set to a value (unset when the value is
#	the word "unset"), then puts PDK_ROOT back as it was.
proc reftest::WithPdk {root script} {
    set had [info exists ::env(PDK_ROOT)]
    set old [expr {$had ? $::env(PDK_ROOT) : {}}]
    if {$root eq "unset"} {
	unset -nocomplain ::env(PDK_ROOT)
    } else {
	set ::env(PDK_ROOT) $root
    }
    set rc [catch {uplevel 1 $script} res opt]
    if {$had} {
	set ::env(PDK_ROOT) $old
    } else {
	unset -nocomplain ::env(PDK_ROOT)
    }
    return -options $opt $res
}

# reftest::FakeKit --
#	A fake kit in a fresh folder: ihp-sg13g2 with the typ corner's kit
#	Liberty copied from a case of tests/cases/ref/, and whatever else
#	is asked for.
# Arguments: header, a case file name or empty for no Liberty; args,
#	more files of the kit (paths under ihp-sg13g2), made empty.
# Result: the folder to use as PDK_ROOT.
proc reftest::FakeKit {header args} {
    variable tmp
    variable cases
    variable count
    set root [file join $tmp kit[incr count]]
    set kit [file join $root ihp-sg13g2]
    set lib [file join $kit libs.ref sg13g2_stdcell lib]
    file mkdir $lib
    if {$header ne {}} {
	file copy [file join $cases $header] [file join $lib sg13g2_stdcell_typ_1p20V_25C.lib]
    }
    foreach p $args {
	file mkdir [file dirname [file join $kit $p]]
	close [open [file join $kit $p] w]
    }
    return $root
}

# reftest::KitLib --
# Result: the typ Liberty of the kit under a PDK_ROOT.
proc reftest::KitLib {root} {
    file join $root ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib
}

# reftest::Close --
#	customMatch "close": lists of numbers (or dicts with numbers) that
#	agree element by element within a relative 1e-12.
proc reftest::Close {expected actual} {
    if {[llength $expected] != [llength $actual]} {
	return 0
    }
    foreach e $expected a $actual {
	if {[string is double -strict $e]} {
	    if {![string is double -strict $a]
		|| abs($e - $a) > 1e-12 * max(abs($e), abs($a))} {
		return 0
	    }
	} elseif {$e ne $a} {
	    return 0
	}
    }
    return 1
}
customMatch close reftest::Close

# --- corners ----------------------------------------------------------------

test ref-1.1 {the specification read is docs/SPECIFICATION.md of the project} -body {
    set root [file dirname [file dirname [file normalize [info script]]]]
    expr {[zibel::ref specfile] eq [file join $root docs SPECIFICATION.md]}
} -result 1

test ref-1.2 {the corner names of section 1.2, in its order} -body {
    zibel::ref corners
} -result {typ slow fast typ_hv slow_hv fast_hv}

test ref-1.3 {the typ corner's row} -body {
    zibel::ref corner typ
} -result {name typ mos mos_tt hbt hbt_typ vdd 1.20 temp 25 kitlib sg13g2_stdcell_typ_1p20V_25C}

test ref-1.4 {the fast corner's row: -40 degrees C} -body {
    zibel::ref corner fast
} -result {name fast mos mos_ff hbt hbt_bcs vdd 1.32 temp -40 kitlib sg13g2_stdcell_fast_1p32V_m40C}

test ref-1.5 {every row: supply and temperature are numbers that the kit Liberty's name repeats} -body {
    lmap c [zibel::ref corners] {
	set r [zibel::ref corner $c]
	set v [string map {. p} [format %.2f [dict get $r vdd]]]
	set t [string map {- m} [dict get $r temp]]
	list $c [dict get $r vdd] [dict get $r temp] \
	    [string match "*_${v}V_${t}C" [dict get $r kitlib]]
    }
} -result {{typ 1.20 25 1} {slow 1.08 125 1} {fast 1.32 -40 1} {typ_hv 1.50 25 1} {slow_hv 1.35 125 1} {fast_hv 1.65 -40 1}}

test ref-1.6 {a temperature written with the minus sign U+2212 reads as a number} -body {
    set f [reftest::Spec minus.md "| 1.32 | -40 |" "| 1.32 | \u221240 |"]
    reftest::WithSpec $f {dict get [zibel::ref corner fast] temp}
} -result -40

test ref-1.7 {an unknown corner is ZIBEL CHECK CORNER naming it, the message the file} -body {
    lassign [zibeltest::failure {zibel::ref corner nocorner}] code msg
    list $code [expr {[string first $reftest::spec0 $msg] >= 0}]
} -result {{ZIBEL CHECK CORNER nocorner} 1}

# --- limits and the timed paths' constraints --------------------------------

test ref-2.1 {the limits of section 4.1 in the project's units} -body {
    lmap n {kit_median_plain kit_median_extracted unseen_worst_rel unseen_worst_abs
	path_worst_rel class_bound_factor cap_rel cap_abs ic_repredict_rel crossover_rel
	ci_minutes} {
	zibel::ref limit $n
    }
} -match close -result {0.25 0.10 0.05 0.002 0.10 2 0.05 0.0002 0.05 0.10 60}

test ref-2.2 {percent, ps and fF are converted; 60 stays 60 and the factor 2} -body {
    list [expr {[zibel::ref limit kit_median_plain] == 0.25}] \
	[expr {abs([zibel::ref limit unseen_worst_abs] - 0.002) < 1e-15}] \
	[expr {abs([zibel::ref limit cap_abs] - 0.0002) < 1e-16}] \
	[zibel::ref limit ci_minutes] [zibel::ref limit class_bound_factor]
} -result {1 1 1 60 2}

test ref-2.3 {a limit that the table lacks is an error naming the file} -body {
    reftest::Named $reftest::spec0 {zibel::ref limit no_such_limit}
} -result {{ZIBEL CHECK SPEC} 1}

test ref-2.4 {sdc: the set_input_transition and set_load of section 4.6, and its signal-wire figures (ohm/um, pF/um)} -body {
    zibel::ref sdc
} -result {input_transition 0.05 load 0.02 wire_res 2.07259 wire_cap 0.000173072}

test ref-2.5 {limits are read from the file, not held elsewhere: a changed value shows} -body {
    set f [reftest::Spec changed.md "| cap_abs | 0.2 fF |" "| cap_abs | 0.3 fF |" \
	"`set_load 0.02`" "`set_load 0.03`"]
    reftest::WithSpec $f {
	list [zibel::ref limit cap_abs] [dict get [zibel::ref sdc] load]
    }
} -match close -result {0.0003 0.03}

# --- the kit ----------------------------------------------------------------

test ref-3.1 {kitroot is $PDK_ROOT/ihp-sg13g2} -body {
    expr {[zibel::ref kitroot] eq [file join $::env(PDK_ROOT) ihp-sg13g2]}
} -result 1

test ref-3.2 {kit files by role, where they lie in the kit} -body {
    set k [zibel::ref kitroot]
    list [expr {[zibel::ref kitfile spiceinit] eq [file join $k libs.tech ngspice .spiceinit]}] \
	[expr {[zibel::ref kitfile stdlib sg13g2_stdcell_typ_1p20V_25C.lib]
	       eq [file join $k libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]}] \
	[file isdirectory [zibel::ref kitfile models]] [file isfile [zibel::ref kitfile stdspice]]
} -result {1 1 1 1}

test ref-3.3 {kitfile of a file that the kit lacks is ZIBEL CHECK KIT naming the file} -body {
    set f [file join [zibel::ref kitroot] libs.ref sg13g2_stdcell lib nosuch.lib]
    list [reftest::Named $f {zibel::ref kitfile stdlib nosuch.lib}] [file exists $f]
} -result {{{ZIBEL CHECK KIT} 1} 0}

test ref-3.4 {kitfile of a role file missing from a fake kit is an error naming it} -body {
    set root [reftest::FakeKit header_40_60.lib]
    reftest::WithPdk $root {
	set f [file join $root ihp-sg13g2 libs.tech ngspice .spiceinit]
	reftest::Named $f {zibel::ref kitfile spiceinit}
    }
} -result {{ZIBEL CHECK KIT} 1}

test ref-3.5 {PDK_ROOT unset or empty is an error ZIBEL CHECK KIT PDK_ROOT} -body {
    set res {}
    foreach v {unset {}} {
	reftest::WithPdk $v {
	    lappend res [lindex [zibeltest::failure {zibel::ref kitroot}] 0] \
		[lindex [zibeltest::failure {zibel::ref kitfile spiceinit}] 0] \
		[lindex [zibeltest::failure {zibel::ref thresholds [zibel::ref corner typ]}] 0]
	}
    }
    set res
} -result {{ZIBEL CHECK KIT PDK_ROOT} {ZIBEL CHECK KIT PDK_ROOT} {ZIBEL CHECK KIT PDK_ROOT} {ZIBEL CHECK KIT PDK_ROOT} {ZIBEL CHECK KIT PDK_ROOT} {ZIBEL CHECK KIT PDK_ROOT}}

test ref-3.6 {a PDK_ROOT without ihp-sg13g2 is an error naming the folder looked for} -body {
    set root [file join $reftest::tmp nokit]
    file mkdir $root
    reftest::WithPdk $root {
	reftest::Named [file join $root ihp-sg13g2] {zibel::ref kitroot}
    }
} -result {{ZIBEL CHECK KIT} 1}

# --- thresholds -------------------------------------------------------------

test ref-4.1 {thresholds of typ from the kit's header: 0.5 0.5 0.2 0.8} -body {
    zibel::ref thresholds [zibel::ref corner typ]
} -match close -result {in 0.5 out 0.5 lo 0.2 hi 0.8}

test ref-4.2 {thresholds of fast come from the fast corner's kit Liberty} -body {
    zibel::ref thresholds [zibel::ref corner fast]
} -match close -result {in 0.5 out 0.5 lo 0.2 hi 0.8}

test ref-4.3 {thresholds are the header's, not defaults: a fake kit with 40/60 and 30/70} -body {
    reftest::WithPdk [reftest::FakeKit header_40_60.lib] {
	zibel::ref thresholds [zibel::ref corner typ]
    }
} -match close -result {in 0.4 out 0.6 lo 0.3 hi 0.7}

test ref-4.4 {a header lacking a threshold is an error naming the kit file} -body {
    set root [reftest::FakeKit header_missing.lib]
    reftest::WithPdk $root {
	lassign [zibeltest::failure {zibel::ref thresholds [zibel::ref corner typ]}] code msg
    }
    list [expr {$code eq [list ZIBEL CHECK KIT [reftest::KitLib $root]]}] \
	[expr {[string first [reftest::KitLib $root] $msg] >= 0}] \
	[string match *slew_upper_threshold_pct_fall* $msg]
} -result {1 1 1}

test ref-4.5 {a threshold whose rise and fall differ is an error naming the kit file} -body {
    set root [reftest::FakeKit header_differ.lib]
    reftest::WithPdk $root {
	lassign [zibeltest::failure {zibel::ref thresholds [zibel::ref corner typ]}] code msg
    }
    list [expr {$code eq [list ZIBEL CHECK KIT [reftest::KitLib $root]]}] \
	[expr {[string first [reftest::KitLib $root] $msg] >= 0}] \
	[string match *input_threshold_pct* $msg]
} -result {1 1 1}

test ref-4.6 {a threshold after the first cell group is not the header's: an error} -body {
    set root [reftest::FakeKit header_after_cell.lib]
    reftest::WithPdk $root {
	reftest::Named [reftest::KitLib $root] {zibel::ref thresholds [zibel::ref corner typ]}
    }
} -result {{ZIBEL CHECK KIT} 1}

test ref-4.7 {a threshold that is not a number is an error naming the kit file} -body {
    set root [reftest::FakeKit header_word.lib]
    reftest::WithPdk $root {
	reftest::Named [reftest::KitLib $root] {zibel::ref thresholds [zibel::ref corner typ]}
    }
} -result {{ZIBEL CHECK KIT} 1}

test ref-4.8 {a kit without the corner's Liberty is an error naming the file} -body {
    set root [reftest::FakeKit {}]
    reftest::WithPdk $root {
	reftest::Named [reftest::KitLib $root] {zibel::ref thresholds [zibel::ref corner typ]}
    }
} -result {{ZIBEL CHECK KIT} 1}

# --- model lines ------------------------------------------------------------

test ref-5.1 {the model lines of typ: the corner files by full path, and .temp} -body {
    set m [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    expr {[zibel::ref models [zibel::ref corner typ]] eq
	  ".lib $m/cornerMOSlv.lib mos_tt\n.lib $m/cornerHBT.lib hbt_typ\n.temp 25"}
} -result 1

test ref-5.2 {the model lines of fast: mos_ff, hbt_bcs, -40 degrees C} -body {
    set m [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    expr {[zibel::ref models [zibel::ref corner fast]] eq
	  ".lib $m/cornerMOSlv.lib mos_ff\n.lib $m/cornerHBT.lib hbt_bcs\n.temp -40"}
} -result 1

test ref-5.3 {a kit without the HBT corner file is an error naming it} -body {
    set root [reftest::FakeKit {} libs.tech/ngspice/models/cornerMOSlv.lib]
    reftest::WithPdk $root {
	reftest::Named [file join $root ihp-sg13g2 libs.tech ngspice models cornerHBT.lib] \
	    {zibel::ref models [zibel::ref corner typ]}
    }
} -result {{ZIBEL CHECK KIT} 1}

# --- garbled specifications -------------------------------------------------

# reftest::Table --
# Result: the corner table of the project's specification, as text.
proc reftest::Table {} {
    variable spec0
    if {![regexp {\n(\| corner \|[^\n]*\n(?:\|[^\n]*\n)+)} [zibeltest::slurp $spec0] -> t]} {
	error "no corner table in $spec0"
    }
    return $t
}

test ref-6.1 {a specification without the corner table: corner and corners are errors naming it} -body {
    set f [reftest::Spec notable.md [reftest::Table] ""]
    reftest::WithSpec $f {
	list [reftest::Named $f {zibel::ref corner typ}] [reftest::Named $f {zibel::ref corners}]
    }
} -result {{{ZIBEL CHECK SPEC} 1} {{ZIBEL CHECK SPEC} 1}}

test ref-6.2 {a row with a supply that is not a number is an error naming the file} -body {
    set f [reftest::Spec supply.md "| hbt_typ | 1.20 | 25 |" "| hbt_typ | 1.2O | 25 |"]
    reftest::WithSpec $f {
	lassign [zibeltest::failure {zibel::ref corner typ}] code msg
	list $code [expr {[string first $f $msg] >= 0}] [string match {*"1.2O"*} $msg] \
	    [dict get [zibel::ref corner slow] vdd]
    }
} -result [list [list ZIBEL CHECK SPEC [file join $reftest::tmp spec supply.md]] 1 1 1.08]

test ref-6.3 {a row with a temperature that is not a number is an error naming the file} -body {
    set f [reftest::Spec temp.md "| 1.08 | 125 |" "| 1.08 | hot |"]
    reftest::WithSpec $f {reftest::Named $f {zibel::ref corner slow}}
} -result {{ZIBEL CHECK SPEC} 1}

test ref-6.4 {a row with a cell short is an error naming the file} -body {
    set f [reftest::Spec short.md "| mos_ff | hbt_bcs | 1.32 |" "| mos_ff | 1.32 |"]
    reftest::WithSpec $f {reftest::Named $f {zibel::ref corner typ}}
} -result {{ZIBEL CHECK SPEC} 1}

test ref-6.5 {a limit with an unknown unit is an error naming the file and the limit} -body {
    set f [reftest::Spec unit.md "| unseen_worst_abs | 2 ps |" "| unseen_worst_abs | 2 ns |"]
    reftest::WithSpec $f {
	lassign [zibeltest::failure {zibel::ref limit unseen_worst_abs}] code msg
	list $code [expr {[string first $f $msg] >= 0}] [string match *unseen_worst_abs* $msg] \
	    [zibel::ref limit cap_rel]
    }
} -match glob -result {{ZIBEL CHECK SPEC /tmp/zibel-ref-test-*/spec/unit.md} 1 1 0.05}

test ref-6.6 {garbled limit values are errors naming the file} -body {
    set res {}
    set k 0
    foreach v {"2.5.0 %" "twenty %" "25 %%" "% 25" "" "-5 %" "2 p s" "1e"} {
	set f [reftest::Spec garbled[incr k].md "| kit_median_plain | 25 % |" "| kit_median_plain | $v |"]
	reftest::WithSpec $f {
	    lappend res [reftest::Named $f {zibel::ref limit kit_median_plain}]
	}
    }
    lsort -unique $res
} -result {{{ZIBEL CHECK SPEC} 1}}

test ref-6.7 {a specification without section 4.6: sdc is an error naming the file} -body {
    set f [reftest::Spec no46.md "\n4.6 Timed paths" "\nTimed paths"]
    reftest::WithSpec $f {
	lassign [zibeltest::failure {zibel::ref sdc}] code msg
	list $code [expr {[string first $f $msg] >= 0}] [string match "*no section 4.6*" $msg]
    }
} -match glob -result {{ZIBEL CHECK SPEC /tmp/zibel-ref-test-*/spec/no46.md} 1 1}

test ref-6.8 {a section 4.6 without set_load is an error naming the file} -body {
    set f [reftest::Spec noload.md "`set_load 0.02`" "a load of 0.02"]
    reftest::WithSpec $f {reftest::Named $f {zibel::ref sdc}}
} -result {{ZIBEL CHECK SPEC} 1}

test ref-6.9 {a specification without section 4.1 or 1.2: errors naming the file} -body {
    set f [reftest::Spec no41.md "\n4.1 Limits." "\nLimits." "\n1.2 Corners" "\nCorners"]
    reftest::WithSpec $f {
	list [reftest::Named $f {zibel::ref limit cap_rel}] [reftest::Named $f {zibel::ref corner typ}]
    }
} -result {{{ZIBEL CHECK SPEC} 1} {{ZIBEL CHECK SPEC} 1}}

test ref-6.10 {a specification that cannot be read is an error naming it} -body {
    set f [file join $reftest::tmp spec nofile.md]
    reftest::WithSpec $f {
	list [reftest::Named $f {zibel::ref corners}] [reftest::Named $f {zibel::ref limit cap_rel}] \
	    [reftest::Named $f {zibel::ref sdc}]
    }
} -result {{{ZIBEL CHECK SPEC} 1} {{ZIBEL CHECK SPEC} 1} {{ZIBEL CHECK SPEC} 1}}

test ref-6.11 {an unknown corner in a copy is ZIBEL CHECK CORNER naming the copy} -body {
    set f [reftest::Spec copy.md]
    reftest::WithSpec $f {
	lassign [zibeltest::failure {zibel::ref corner nokit}] code msg
	list $code [expr {[string first $f $msg] >= 0}]
    }
} -result {{ZIBEL CHECK CORNER nokit} 1}

# --- the npn13G2's model lines and rated current ---------------------------

# reftest::HbtKit --
#	A fake kit whose HBT model file holds a header of the given lines,
#	then a .subckt line, then the given lines after it.
# Arguments: head, after: lists of lines.
# Result: the folder to use as PDK_ROOT.
proc reftest::HbtKit {head {after {}}} {
    set root [FakeKit {} libs.tech/ngspice/models/cornerHBT.lib]
    set f [open [file join $root ihp-sg13g2 libs.tech ngspice models sg13g2_hbt_mod.lib] w]
    puts $f [join $head \n]
    puts $f ".subckt npn13G2 c b e bn"
    puts $f [join $after \n]
    puts $f ".ends npn13G2"
    close $f
    return $root
}

test ref-8.1 {the rated current of the npn13G2 is 3 mA per unit of Nx, from the kit's model header} -body {
    lmap nx {1 4 10} {zibel::ref hbtrated $nx}
} -match close -result {0.003 0.012 0.03}

test ref-8.2 {the rated current is read from the file, not held elsewhere: another factor shows} -body {
    set root [reftest::HbtKit {"* Valid range for model" "* ic: <(0.005*Nx) A  vbe :(0.65 - 0.96) V  vce :(0.4 - 2.0) V"}]
    reftest::WithPdk $root {zibel::ref hbtrated 2}
} -match close -result 0.01

test ref-8.3 {a model header without the line, or with it after .subckt, is an error naming the file} -body {
    set res {}
    foreach {head after} {
	{"* Valid range for model" "* Temp: -40C - +125C"} {}
	{"* Valid range for model"} {"* ic: <(0.003*Nx) A  vbe :(0.65 - 0.96) V"}
    } {
	set root [reftest::HbtKit $head $after]
	set file [file join $root ihp-sg13g2 libs.tech ngspice models sg13g2_hbt_mod.lib]
	lappend res [reftest::WithPdk $root {reftest::Named $file {zibel::ref hbtrated 1}}]
    }
    set res
} -result {{{ZIBEL CHECK KIT} 1} {{ZIBEL CHECK KIT} 1}}

test ref-8.4 {a garbled rated-current line is an error naming the file} -body {
    set res {}
    foreach line {
	"* ic: <(0.003*Ny) A"
	"* ic: <(Nx*0.003) A"
	"* ic: <(0.003 Nx) A"
	"* ic: <(nan*Nx) A"
	"* ic: <(0x3*Nx) A"
	"* ic: <(-0.003*Nx) A"
	"* ic: <(0*Nx) A"
	"* ic: <(0.003*Nx) mA"
	"* ic: <(3..0*Nx) A"
	"* ic:"
    } {
	set root [reftest::HbtKit [list "* Valid range for model" $line]]
	set file [file join $root ihp-sg13g2 libs.tech ngspice models sg13g2_hbt_mod.lib]
	lappend res [reftest::WithPdk $root {reftest::Named $file {zibel::ref hbtrated 1}}]
    }
    lsort -unique $res
} -result {{{ZIBEL CHECK KIT} 1}}

test ref-8.10 {the least Vbe of the npn13G2's valid range is 0.65 V, from the same header line, and another value shows} -body {
    set root [reftest::HbtKit [list "* Valid range for model" "* ic: <(0.003*Nx) A  vbe :(0.71 - 0.96) V  vce :(0.4 - 2.0) V"]]
    list [zibel::ref hbtvbe] [reftest::WithPdk $root {zibel::ref hbtvbe}]
} -result {0.65 0.71}

test ref-8.11 {a garbled or missing vbe range is an error naming the model file} -body {
    set res {}
    foreach line {
	"* ic: <(0.003*Nx) A"
	"* ic: <(0.003*Nx) A  vbe :(0.96 - 0.65) V"
	"* ic: <(0.003*Nx) A  vbe :(0.65 0.96) V"
	"* ic: <(0.003*Nx) A  vbe :(0.65 - 0.96) mV"
	"* ic: <(0.003*Nx) A  vbe :(x - 0.96) V"
    } {
	set root [reftest::HbtKit [list "* Valid range for model" $line]]
	set file [file join $root ihp-sg13g2 libs.tech ngspice models sg13g2_hbt_mod.lib]
	lappend res [reftest::WithPdk $root {reftest::Named $file {zibel::ref hbtvbe}}]
    }
    lsort -unique $res
} -result {{{ZIBEL CHECK KIT} 1}}

test ref-8.5 {a kit without the HBT model file is an error naming it} -body {
    set root [reftest::FakeKit {} libs.tech/ngspice/models/cornerHBT.lib]
    set file [file join $root ihp-sg13g2 libs.tech ngspice models sg13g2_hbt_mod.lib]
    reftest::WithPdk $root {reftest::Named $file {zibel::ref hbtrated 1}}
} -result {{ZIBEL CHECK KIT} 1}

test ref-8.6 {an emitter multiplier that is not a positive integer is an error naming it} -body {
    lmap nx {0 -1 2.5 x " 3"} {lindex [zibeltest::failure {zibel::ref hbtrated $nx}] 0}
} -result {{ZIBEL CHECK NX 0} {ZIBEL CHECK NX -1} {ZIBEL CHECK NX 2.5} {ZIBEL CHECK NX x} {ZIBEL CHECK NX { 3}}}

test ref-8.7 {the HBT model lines of a corner: its cornerHBT section by full path, and .temp} -body {
    set m [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    lmap c {typ slow fast} {
	expr {[zibel::ref hbtmodels [zibel::ref corner $c]] eq
	      ".lib $m/cornerHBT.lib [dict get [zibel::ref corner $c] hbt]\n.temp [dict get [zibel::ref corner $c] temp]"}
    }
} -result {1 1 1}

test ref-8.8 {the HBT model lines of slow and fast name hbt_wcs at 125 and hbt_bcs at -40} -body {
    lmap c {slow fast} {lmap l [split [zibel::ref hbtmodels [zibel::ref corner $c]] \n] {lrange $l end-1 end}}
} -match glob -result {{{*/cornerHBT.lib hbt_wcs} {.temp 125}} {{*/cornerHBT.lib hbt_bcs} {.temp -40}}}

test ref-8.9 {a kit without the HBT corner file: hbtmodels is an error naming it} -body {
    set root [reftest::FakeKit {} libs.tech/ngspice/models/cornerMOSlv.lib]
    reftest::WithPdk $root {
	reftest::Named [file join $root ihp-sg13g2 libs.tech ngspice models cornerHBT.lib] \
	    {zibel::ref hbtmodels [zibel::ref corner typ]}
    }
} -result {{ZIBEL CHECK KIT} 1}

# --- nothing left changed ---------------------------------------------------

# --- facts ------------------------------------------------------------------

test ref-9.1 {facts of a corner: its row, the kit header's thresholds, the model lines and the constraints, each as its own command gives it} -body {
    set f [zibel::ref facts typ]
    set c [zibel::ref corner typ]
    list [lsort [dict keys $f]] [dict get $f name] [expr {[dict get $f corner] eq $c}] \
	[expr {[dict get $f th] eq [zibel::ref thresholds $c]}] \
	[expr {[dict get $f models] eq [zibel::ref models $c]}] \
	[expr {[dict get $f sdc] eq [zibel::ref sdc]}]
} -result {{corner models name sdc th} typ 1 1 1 1}

test ref-9.2 {facts of facts are the same facts; cornername of a name or of facts} -body {
    set f [zibel::ref facts slow]
    list [expr {[zibel::ref facts $f] eq $f}] [zibel::ref cornername $f] [zibel::ref cornername fast]
} -result {1 slow fast}

test ref-9.3 {facts of a corner not in the table: the error of corner} -body {
    zibel::ref facts nocorner
} -returnCodes error -errorCode {ZIBEL CHECK CORNER nocorner} -match glob -result {corner "nocorner" is not in the corner table of *}

test ref-9.4 {facts of a list that is neither a name nor facts: an error} -body {
    zibel::ref facts {a b c d}
} -returnCodes error -errorCode {ZIBEL CHECK CORNER *} -match glob -result {*is neither a corner's name nor its facts}

test ref-9.6 {facts of a job's corner dict: its name alone is taken, the facts are the sign-off's own} -body {
    set job [dict create name typ vdd 99 mos nothing out /nowhere header {thresholds {in 0.1}}]
    list [expr {[zibel::ref facts $job] eq [zibel::ref facts typ]}] [zibel::ref cornername $job]
} -result {1 typ}

test ref-9.5 {repo is the repository: it holds the specification and sta/chain4.v} -body {
    list [expr {[file join [zibel::ref repo] docs SPECIFICATION.md] eq $reftest::spec0}] \
	[file exists [file join [zibel::ref repo] sta chain4.v]]
} -result {1 1}

test ref-7.1 {specFile and PDK_ROOT are as they were} -body {
    list [expr {$zibel::ref::specFile eq $reftest::spec0}] \
	[expr {[info exists ::env(PDK_ROOT)] == $reftest::hadPdk}] \
	[expr {!$reftest::hadPdk || $::env(PDK_ROOT) eq $reftest::pdk0}]
} -result {1 1 1}

namespace eval reftest {
    file delete -force $tmp
}
cleanupTests
