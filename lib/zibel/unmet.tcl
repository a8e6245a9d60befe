# unmet.tcl --
#
#	The list of unmet figures (Zibel specification, section 4.7): every
#	row, cell, arc, corner and fault of the specification not yet built,
#	and every model left out of a written library with its measured
#	error.  An accuracy gate never stands here: missing one fails CI.
#	The list is empty only when all is built and met.
#
#	Data representation: a row is {what why}, both strings.

namespace eval zibel::unmet {
    namespace export rows print
    namespace ensemble create

    # Deliverables of the Zibel specification not built yet: section 3,
    # its own goals of 3.7, the readers of 4.2 and the proofs of 4.3.  The
    # SPEF of 4.6 is added by rows with the figures of zibel::spec sdc.
    # Every planted fault of 4.4 is built (tests/faults/).
    variable notBuilt {
	{3.3 "pull-up predictor T1, T2, T3 with high-injection beta_eff, and its error histograms against ngspice"}
	{3.4 "effort fits of sg13g2_inv_4"}
	{3.4 "effort fits of sg13g2_nor3_1"}
	{3.4 "effort fits of sg13g2_a21oi_1"}
	{3.4 "effort fits of sg13g2_mux2_1"}
	{3.4 "effort fits of sg13g2_xnor2_1"}
	{3.5 "Liberty of the cells of 3.4 not built (inv_4, nor3_1, a21oi_1, mux2_1, xnor2_1)"}
	{2.1 "Liberty area of zibel_bicmos_x1 and zibel_bicmos_x4: no area is written, as neither has a layout yet (section 2.1 takes a cell's area from its layout; the layouts are the 3.7 row below); Yosys's abc therefore takes them as cells of no area"}
	{3.6 "Vdd and temperature sweeps over the cornerHBT and cornerMOSlv corners; supply at which Q2 never turns on"}
	{3.6 "thick-oxide drivers from cornerMOShv"}
	{3.6 "pull-down arcs of the BiCMOS buffers in the delay decomposition of 3.3 (the buffers' cell_fall and fall_transition tables are built)"}
	{3.6 "fanout at which the BiCMOS buffer beats sg13g2_buf_16 over the Vdd and temperature sweeps (at typ the loads where each buffer beats it are measured by bin/zibel bicmos)"}
	{3.7 "leakage power per input state (cell_leakage_power, leakage_power with when) from the project's runs"}
	{3.7 "max_capacitance and max_transition on every output, from the project's runs"}
	{3.7 "any combinational cell of the kit's standard-cell library characterised on request, with every gate"}
	{3.7 "the whole combinational set of the kit's standard-cell library characterised at typ"}
	{3.7 "at most 16 ngspice transients per arc (10 where the cell allows) with every gate of section 4 still passing"}
	{3.7 "CCS output-current tables beside the NLDM tables of every arc, read by OpenSTA's ccs_ceff delay calculator, each stage of the timed paths within unseen_worst_rel of ngspice"}
	{3.7 "layouts of both BiCMOS buffers drawn with the kit's own device generators, clean under the kit's DRC rule deck and LVS against their netlists, with LEF abstracts"}
	{3.7 "extracted netlists of both BiCMOS buffers characterised like the kit cells' extracted views"}
	{"extracted view" "sg13g2_buf_8 netlist extracted from the kit's layout, and its kit median (kit_median_extracted)"}
	{"extracted view" "sg13g2_nand2_2 netlist extracted from the kit's layout, and its kit median (kit_median_extracted)"}
	{4.2 "Yosys mapping a small design with the extracted view's library: zibel_extracted_typ.lib holds sg13g2_inv_1 alone, and Yosys's abc -liberty refuses a library of fewer than three cell classes (it maps with the plain view's library only)"}
	{4.2 "npn13G2 look-up table played back in ngspice as a Gummel-Poon .model card built from its row (IS, NF, IKF, BF, ISE from C2, NE, RE, RC, CJE/VJE/MJE, CJC/VJC/MJC, TF) beside the kit's npn13G2 of the same Nx (Gummel plot, common-emitter switching stage), its error per Nx and corner"}
	{4.3 "eight-stage chain that mixes both BiCMOS buffers, report_dcalc against ngspice (path_worst_rel) for the whole path and for each stage's delay and output transition"}
    }
}

# zibel::unmet::rows --
#	The list.
# Arguments: out, the output folder of the main job; corners run (a
#	list of corner names whose Liberty files are written).
# Result: list of {what why}.
proc zibel::unmet::rows {out {run typ}} {
    variable notBuilt
    set rows {}
    foreach c [zibel::spec corners] {
	if {$c ni $run} {
	    if {$c in [zibel::hbt corners]} {
		lappend rows [list "corner $c" "not built for the cells (the kit cells and both\
		    BiCMOS buffers): no ngspice run of a cell, no Liberty file, no\
		    check that the buffers reach both rails there (the npn13G2 table of\
		    section 3.1 is made there)"]
	    } else {
		lappend rows [list "corner $c" "not built: no ngspice run, no Liberty file, no\
		    check that the BiCMOS buffers reach both rails there"]
	    }
	}
    }
    foreach r $notBuilt {
	lassign $r sec what
	set where [expr {[string is double -strict $sec] ? "Zibel specification, section $sec" : $sec}]
	lappend rows [list $where "not built: $what"]
    }
    # Section 4.6: its wire figures as zibel::spec holds them.
    set w [zibel::spec sdc]
    lappend rows [list "Zibel specification, section 4.6" \
	"not built: SPEF of a timed path with the signal-wire RC of the\
	ihp-sg13g2 platform of OpenROAD-flow-scripts\
	([format %g [dict get $w spef_wire_res]] ohm/um,\
	[format %g [expr {1000.0 * [dict get $w spef_wire_cap]}]] fF/um, one RC\
	set for all corners), read by OpenSTA"]
    # Section 3.2: V_D, f0 and the comparison with the kit's drivers of
    # each corner whose cells are run.
    foreach c $run {
	set file [file join $out $c bicmos figures.dict]
	if {![file exists $file]} {
	    lappend rows [list "BiCMOS buffers at $c" \
		"not measured: $file is missing (run \"zibel bicmos\")"]
	}
    }
    # Section 3.1: the npn13G2 table of each corner with an HBT section
    # of its own, and each row that could not be extracted.
    foreach c [zibel::hbt corners] {
	set dir [file join $out $c hbt]
	if {![file exists [file join $dir npn13G2.tsv]]} {
	    lappend rows [list "npn13G2 table at $c" \
		"not measured: [file join $dir npn13G2.tsv] is missing (run \"zibel hbt\")"]
	    continue
	}
	set f [open [file join $dir unextracted.txt] r]
	foreach line [split [string trim [read $f]] \n] {
	    if {$line ne {}} {
		lappend rows [list "npn13G2 Nx = [lindex $line 0] at $c" \
		    "not extracted: [lindex $line 1]"]
	    }
	}
	close $f
    }
    foreach c $run {
	set checks [file join $out $c checks.txt]
	if {![file exists $checks]} {
	    lappend rows [list "spine at $c" "not measured: $checks is missing (run \"zibel run\")"]
	}
	foreach o [zibel::flow omitted $out $c] {
	    lassign $o cell view arc err
	    lappend rows [list "$cell $view $arc at $c" "left out of the Liberty file: $err"]
	}
    }
    return $rows
}

# zibel::unmet::print --
#	Prints the list on stdout.
# Result: the number of rows.
proc zibel::unmet::print {out {run typ}} {
    set rows [rows $out $run]
    puts "Unmet figures ([llength $rows]):"
    foreach r $rows {
	puts "  [lindex $r 0]: [lindex $r 1]"
    }
    return [llength $rows]
}

package provide zibel::unmet 0.1
