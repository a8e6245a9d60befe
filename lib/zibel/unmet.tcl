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

    # Deliverables of the Zibel specification, section 3, not built yet.
    variable notBuilt {
	{3.1 "HBT sweeps and fits: Gummel plot and Is, knee current Ik, C2 and Ne, Re and Rc, E-B and C-B capacitance against bias, over Nx = 1 to 10"}
	{3.2 "BiCMOS buffer x1 of the project's own (Fig. 1 shape), V_D and f0 measured"}
	{3.2 "BiCMOS buffer x4 of the project's own (Fig. 1 shape), V_D and f0 measured"}
	{3.3 "pull-up predictor T1, T2, T3 with high-injection beta_eff, and its error histograms against ngspice"}
	{3.4 "effort fits of the BiCMOS buffer x1"}
	{3.4 "effort fits of the BiCMOS buffer x4"}
	{3.4 "effort fits of sg13g2_inv_4"}
	{3.4 "effort fits of sg13g2_nor3_1"}
	{3.4 "effort fits of sg13g2_a21oi_1"}
	{3.4 "effort fits of sg13g2_mux2_1"}
	{3.4 "effort fits of sg13g2_xnor2_1"}
	{3.5 "Liberty of the cells of 3.4 not built (inv_4, nor3_1, a21oi_1, mux2_1, xnor2_1, both buffers)"}
	{3.6 "Vdd and temperature sweeps over the cornerHBT and cornerMOSlv corners; supply at which Q2 never turns on"}
	{3.6 "thick-oxide drivers from cornerMOShv"}
	{3.6 "pull-down arcs of the BiCMOS buffers"}
	{3.6 "fanout at which the BiCMOS buffer beats sg13g2_buf_16"}
	{"extracted view" "sg13g2_buf_8 netlist extracted from the kit's layout, and its kit median (kit_median_extracted)"}
	{"extracted view" "sg13g2_nand2_2 netlist extracted from the kit's layout, and its kit median (kit_median_extracted)"}
	{4.3 "eight-stage chain that mixes both BiCMOS buffers, report_dcalc against ngspice (path_worst_rel)"}
	{4.3 "extracted HBT junction capacitances against a direct AC run (cap_rel, cap_abs)"}
	{4.3 "Ic re-predicted from extracted Is and Ik at held-out Vbe (ic_repredict_rel)"}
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
	    lappend rows [list "corner $c" "not built: no ngspice run, no Liberty file"]
	}
    }
    foreach r $notBuilt {
	lassign $r sec what
	set where [expr {[string is double -strict $sec] ? "Zibel specification, section $sec" : $sec}]
	lappend rows [list $where "not built: $what"]
    }
    dict for {id text} [zibel::spec faults] {
	if {$id in {F5 F6 F7}} {
	    lappend rows [list "fault $id" "not built: $text"]
	}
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
