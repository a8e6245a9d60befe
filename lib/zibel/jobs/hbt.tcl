# hbt.tcl --
#
#	The hbt job: the npn13G2 tables, their proofs and their report, per
#	corner (part of package zibel::main).  The report's prose is the
#	template templates/report/hbt.md.tmpl, rendered by zibel::deck; its
#	tables are made by the procs below.

package require zibel::hbt
package require zibel::deck
package require zibel::file
package require zibel::stamp
package require zibel::plot

# zibel::main::hbt --
#	The npn13G2 tables (Zibel specification, section 3.1) and their
#	proofs (section 4.3): per corner, the extraction writes
#	OUT/CORNER/hbt/npn13G2.tsv, the sign-off (zibel::hbtcheck) judges
#	it, and OUT/CORNER/hbt/checks.txt, report.md and the pictures are
#	written.  A proof that misses fails the job; a row that could not be
#	extracted is not written and stands on the list of unmet figures.
# Arguments: out; corners, the corners to run (each one with a table).
# Result: 0 when every proof passed, 1 otherwise.
proc zibel::main::hbt {out corners} {
    # Every corner named is resolved once, and so checked, before any run.
    set cs [lmap name $corners {zibel::hbt corner $name $out}]
    set failed 0
    foreach c $cs {
	set corner [dict get $c name]
	puts stderr "npn13G2 at $corner: sweeps and fits"
	set ext [zibel::hbt extract $c]
	# The sign-off resolves the corner by its name on its own side.
	if {[catch {package require zibel::hbtcheck
	    zibel::hbtcheck run $out $corner} rows]} {
	    puts stderr "zibel: the npn13G2 proofs at $corner could not run: $rows"
	    set rows [list [dict create check hbt cell npn13G2 view - arc - \
		item "could not run" value error limit - pass 0 detail $rows]]
	}
	if {![llength $rows]} {
	    set rows [list [dict create check hbt cell npn13G2 view - arc - \
		item "judged nothing" value 0 limit - pass 0 \
		detail "the proofs returned no row for $corner"]]
	}
	SaveRows [file join [dict get $c dir] checks.txt] $rows
	HbtReport $c $ext $rows
	puts "npn13G2 at $corner: [llength [dict get $ext rows]] rows written to\
	    [dict get $ext file], [llength [dict get $ext missing]] not extracted"
	foreach m [dict get $ext missing] {
	    puts "  Nx = [lindex $m 0] not extracted: [lindex $m 1]"
	}
	figures $rows [join {
	    "npn13G2 proofs: value = worst error / its allowance, at most 1 passes; allowance:"
	    "  ic-repredict ic_repredict_rel x Ic; cap-be, cap-bc max(cap_rel x C, cap_abs);"
	    "  beta-c2-ne, re, rc, tauf the stated tolerance of a run made another way"} \n]
	set bad 0
	foreach row $rows {
	    if {![dict get $row pass]} {
		incr bad
	    }
	}
	puts "npn13G2 proofs at $corner: [expr {[llength $rows] - $bad}] passed, $bad failed"
	if {$bad} {
	    set failed 1
	}
    }
    return $failed
}

# zibel::main::HbtReport --
#	Writes OUT/CORNER/hbt/report.md (templates/report/hbt.md.tmpl): the
#	table, the fits' other figures, the rows not extracted, the proofs
#	and the pictures (drawn here, by zibel::plot hbt).
# Arguments: c, the corner dict (zibel::hbt corner); ext (the result of
#	zibel::hbt extract); rows (the proofs).
# Side effects: the report, whole or not at all, and the pictures.
proc zibel::main::HbtReport {c ext rows} {
    set st [zibel::stamp get]
    set text [zibel::deck render report/hbt.md.tmpl [dict create \
	CORNER [dict get $c name] SECTION [dict get $c hbt] TEMP [dict get $c temp] \
	REVISION [dict get $st revision] DATE [dict get $st date] \
	COMMAND [dict get $st command] \
	TABLE [HbtTable [dict get $ext rows]] \
	FITS [HbtFits [dict get $ext rows] [dict get $ext fits]] \
	MISSING [HbtMissing [dict get $ext missing]] \
	PROOFS [RowsTable $rows] \
	PICTURES [HbtPictures [dict get $c dir] [dict get $ext rows] [dict get $ext fits]]]]
    zibel::file write [file join [dict get $c dir] report.md] $text {ZIBEL HBT} report
}

# zibel::main::HbtTable --
#	The report's look-up table.
# Arguments: rows, list of row dicts (zibel::hbt columns).
# Result: markdown lines, each ending in a newline.
proc zibel::main::HbtTable {rows} {
    set t "| Nx | Is aA | n | Ik mA | beta0 | C2 | Ne | Re ohm | Rc ohm | Cje0 fF | Vje V | Mje | Cjc0 fF | Vjc V | Mjc | tauf ps |\n"
    append t "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $rows {
	append t [format "| %d | %.4g | %.4f | %.4g | %.1f | %.4g | %.3f | %.3f | %.3f | %.4g | %.3f | %.4f | %.4g | %.3f | %.4f | %.4f |\n" \
	    [dict get $r Nx] [expr {1e18 * [dict get $r Is_A]}] [dict get $r n] \
	    [expr {1e3 * [dict get $r Ik_A]}] [dict get $r beta0] [dict get $r C2] [dict get $r Ne] \
	    [dict get $r Re_ohm] [dict get $r Rc_ohm] [expr {1e15 * [dict get $r Cje0_F]}] \
	    [dict get $r Vje_V] [dict get $r Mje] [expr {1e15 * [dict get $r Cjc0_F]}] \
	    [dict get $r Vjc_V] [dict get $r Mjc] [expr {1e12 * [dict get $r tauf_s]}]]
    }
    return $t
}

# zibel::main::HbtFits --
#	The report's table of how each figure was fitted: windows and
#	residuals.
# Arguments: rows, list of row dicts; fits, dict Nx -> other figures
#	(zibel::hbt extract).
# Result: markdown lines, each ending in a newline.
proc zibel::main::HbtFits {rows fits} {
    set t "| Nx | rated mA | ideal window V | knee window V | knee worst | Ik external mA | Re Ie at Ik mV | Vk int V | Vk ext V | base window V | base worst | Rc slopes ohm (Ib uA) | Cje worst | Cjc worst | fT max GHz at mA | tauf points |\n"
    append t "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $rows {
	set nx [dict get $r Nx]
	set m [dict get $fits $nx]
	set slopes [join [lmap s [dict get $m rc slopes] {format "%.2f (%.0f)" [lindex $s 1] [expr {1e6 * [lindex $s 0]}]}] ", "]
	set drop [expr {1e3 * [dict get $r Re_ohm] * [dict get $r Ik_A] * (1.0 + 1.0 / [dict get $r beta0])}]
	append t [format "| %d | %.3g | %.3f to %.3f | %.3f to %.3f | %.2f %% | %.4g | %.1f (%.1f Vt) | %.4f | %.4f | %.3f to %.3f | %.1f %% | %s | %.3f %% | %.3f %% | %.1f at %.3g | %d |\n" \
	    $nx [expr {1e3 * [dict get $m irated]}] \
	    [dict get $m ideal lo] [dict get $m ideal hi] [dict get $m knee from] [dict get $m knee to] \
	    [expr {100 * [dict get $m knee worst]}] [expr {1e3 * [dict get $m kneeExt Ik]}] \
	    $drop [expr {$drop / 1e3 / ([dict get $r n] * [dict get $m vt])}] \
	    [dict get $m Vk_int] [dict get $m Vk_ext] \
	    [dict get $m base from] [dict get $m base to] [expr {100 * [dict get $m base worst]}] \
	    $slopes [expr {100 * [dict get $m cje worst]}] [expr {100 * [dict get $m cjc worst]}] \
	    [expr {1e-9 * [dict get $m tauf fTmax]}] [expr {1e3 * [dict get $m tauf IcfTmax]}] \
	    [dict get $m tauf points]]
    }
    return $t
}

# zibel::main::HbtMissing --
#	The report's list of rows not extracted.
# Arguments: missing, list of {Nx reason}.
# Result: markdown lines, each ending in a newline ("None." when empty).
proc zibel::main::HbtMissing {missing} {
    if {![llength $missing]} {
	return "None.\n"
    }
    set t {}
    foreach m $missing {
	append t "- Nx = [lindex $m 0]: [lindex $m 1]\n"
    }
    return $t
}

# zibel::main::HbtPictures --
#	Draws the pictures of each row and lists them.
# Arguments: dir, the corner's folder OUT/CORNER/hbt; rows; fits.
# Result: markdown lines joined by newlines ("None." when no row was
#	written).
# Side effects: the pictures under DIR/plots (zibel::plot hbt).
proc zibel::main::HbtPictures {dir rows fits} {
    set lines {}
    foreach row $rows {
	set nx [dict get $row Nx]
	foreach png [zibel::plot hbt $dir $nx $row [dict get $fits $nx]] {
	    lappend lines "- plots/[file tail $png]"
	}
    }
    if {![llength $lines]} {
	return None.
    }
    join $lines \n
}

package provide zibel::main 0.1
