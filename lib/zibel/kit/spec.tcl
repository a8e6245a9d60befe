# spec.tcl --
#
#	The figures that the Zibel specification fixes, held in one place: the
#	corner table (section 1.2), the limits (section 4.1), the timed-path
#	constraints and derates (section 4.6), the measurement conventions that
#	are ours to fix (section 2.4) and the planted faults (section 4.4).
#
#	Data representation: a corner is a dict with the keys of cornerKeys;
#	limits are a dict name -> value in the unit given by limitUnits.

namespace eval zibel::spec {
    namespace export corner corners limit limits sdc derates faults
    namespace ensemble create

    variable cornerKeys {name mos hbt vdd temp kitlib}

    # Zibel specification, section 1.2.
    variable cornerTable {
	{typ     mos_tt hbt_typ 1.20  25 sg13g2_stdcell_typ_1p20V_25C}
	{slow    mos_ss hbt_wcs 1.08 125 sg13g2_stdcell_slow_1p08V_125C}
	{fast    mos_ff hbt_bcs 1.32 -40 sg13g2_stdcell_fast_1p32V_m40C}
	{typ_hv  mos_tt hbt_typ 1.50  25 sg13g2_stdcell_typ_1p50V_25C}
	{slow_hv mos_ss hbt_wcs 1.35 125 sg13g2_stdcell_slow_1p35V_125C}
	{fast_hv mos_ff hbt_bcs 1.65 -40 sg13g2_stdcell_fast_1p65V_m40C}
    }

    # Zibel specification, section 4.1.  Relative limits are fractions,
    # times in ns, capacitances in pF, minutes in minutes.
    variable limitTable {
	kit_median_plain     0.25
	kit_median_extracted 0.10
	unseen_worst_rel     0.05
	unseen_worst_abs     0.002
	path_worst_rel       0.10
	class_bound_factor   2
	cap_rel              0.05
	cap_abs              0.0002
	ic_repredict_rel     0.05
	crossover_rel        0.10
	ci_minutes           60
    }

    # Zibel specification, section 4.6: ns and pF.  No wire parasitics
    # unless a SPEF is written for the path; a SPEF then takes the
    # signal-wire figures of the ihp-sg13g2 platform of
    # OpenROAD-flow-scripts: spef_wire_res in ohm per um, spef_wire_cap in
    # pF per um (the text's 0.173072 fF/um), and spef_rc_corners, the
    # corners that one RC set serves ("all": every row of section 1.2).
    variable sdcTable {
	input_transition 0.05
	load             0.02
	wire_parasitics  none
	spef_wire_res    2.07259
	spef_wire_cap    0.000173072
	spef_rc_corners  all
    }
    variable derateTable {
	set_timing_derate        1.0
	slew_derate_from_library 1.0
    }

    # Zibel specification, section 4.4.
    variable faultTable {
	F1 {rise and fall swapped on an arc where they differ by more than the tolerance}
	F2 {a unit off by 1000}
	F3 {a wrong timing sense}
	F4 {one transistor's length doubled}
	F5 {the emitter multiplier doubled in one buffer deck}
	F6 {log10 used where ln belongs in the knee fit}
	F7 {pull-up and pull-down tables swapped on the x4 buffer}
	F8 {the characterisation loads the wrong corner section (mos_ss where typ asks for mos_tt)}
	F9 {the characterisation reads the slew thresholds as 25 % and 75 % instead of the kit header's values}
    }
}

# zibel::spec::corners --
#	Names of the corners, in the specification's order.
# Result: list of names.
proc zibel::spec::corners {} {
    variable cornerTable
    lmap row $cornerTable {lindex $row 0}
}

# zibel::spec::corner --
#	One row of the corner table.
# Arguments: name, a corner name.
# Result: dict with keys name mos hbt vdd temp kitlib.
# Errors: ZIBEL CORNER for a name not in the table.
proc zibel::spec::corner {name} {
    variable cornerTable
    variable cornerKeys
    foreach row $cornerTable {
	if {[lindex $row 0] eq $name} {
	    set d {}
	    foreach k $cornerKeys v $row {
		dict set d $k $v
	    }
	    return $d
	}
    }
    return -code error -errorcode [list ZIBEL CORNER $name] \
	"unknown corner \"$name\": the corner table (Zibel specification,\
	section 1.2) has [join [corners] {, }]"
}

# zibel::spec::limit --
#	One limit of section 4.1.
# Arguments: name.
# Result: its value (fractions for relative limits, ns, pF).
proc zibel::spec::limit {name} {
    variable limitTable
    if {![dict exists $limitTable $name]} {
	return -code error -errorcode [list ZIBEL LIMIT $name] \
	    "unknown limit \"$name\": known are [join [dict keys $limitTable] {, }]"
    }
    dict get $limitTable $name
}

# zibel::spec::limits --
# Result: the whole limit dict.
proc zibel::spec::limits {} {
    variable limitTable
    return $limitTable
}

# zibel::spec::sdc --
#	The timed-path constraints of section 4.6, with the wire figures of a
#	SPEF written for a path.
# Arguments: none.
# Result: dict input_transition (ns), load (pF), wire_parasitics,
#	spef_wire_res (ohm/um), spef_wire_cap (pF/um), spef_rc_corners.
proc zibel::spec::sdc {} {
    variable sdcTable
    return $sdcTable
}

# zibel::spec::derates --
# Result: dict of derates; every one is 1.0 (section 4.6).
proc zibel::spec::derates {} {
    variable derateTable
    return $derateTable
}

# zibel::spec::faults --
# Result: dict id -> description of the planted faults of section 4.4.
proc zibel::spec::faults {} {
    variable faultTable
    return $faultTable
}

package provide zibel::spec 0.1
