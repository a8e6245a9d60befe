# path.tcl --
#
#	OpenSTA script of zibel::sta path (lib/zibel/check/path/stapath.tcl):
#	times the path from one input port to one output port for a rising and
#	a falling edge at the input, with the constraints of an SDC file
#	(Zibel specification, section 4.6: sta/chain.sdc), then prints the
#	delay calculation of every stage of each path: report_checks for the
#	path, report_dcalc per stage.  No derate is set; parasitics are read
#	only from a SPEF file that ZIBEL_SPEF names, delays only from an SDF
#	file that ZIBEL_SDF_IN names (Zibel specification, section 4.2).
#	Run as
#	    sta -no_init -exit path.tcl
#	with these environment variables:
#	    ZIBEL_LIBS     Tcl list of Liberty files
#	    ZIBEL_VERILOG  the netlist
#	    ZIBEL_TOP      its module
#	    ZIBEL_SDC      the constraints
#	    ZIBEL_IN       the path's input port
#	    ZIBEL_OUT      the path's output port
#	and optionally (unset or empty: not done)
#	    ZIBEL_SPEF     a SPEF file read (read_spef) before timing
#	    ZIBEL_SDF_IN   an SDF file read (read_sdf) before timing; then
#	                   "ZIBEL annotated" and report_annotated_delay's
#	                   table are printed before the paths
#	    ZIBEL_SDF_OUT  the SDF file written (write_sdf, six digits) after
#	                   the reports
#	It prints "ZIBEL path rise" and "ZIBEL path fall", each followed by
#	the full path report (input pins shown); then, for each edge at the
#	input and each stage of that path in order (an input pin of an
#	instance followed by an output pin of the same instance),
#	"ZIBEL dcalc EDGE INST FROM TO" followed by the report of
#	report_dcalc from INST/FROM to INST/TO; at the end "ZIBEL done".

foreach lib $::env(ZIBEL_LIBS) {
    read_liberty $lib
}
read_verilog $::env(ZIBEL_VERILOG)
link_design $::env(ZIBEL_TOP)
read_sdc $::env(ZIBEL_SDC)

# The optional inputs and output (see above).
proc ZibelFile {name} {
    expr {[info exists ::env($name)] ? $::env($name) : {}}
}
if {[ZibelFile ZIBEL_SPEF] ne {}} {
    read_spef [ZibelFile ZIBEL_SPEF]
}
if {[ZibelFile ZIBEL_SDF_IN] ne {}} {
    read_sdf [ZibelFile ZIBEL_SDF_IN]
    puts "ZIBEL annotated"
    report_annotated_delay -cell
}

set in [get_ports $::env(ZIBEL_IN)]
set out [get_ports $::env(ZIBEL_OUT)]
foreach edge {rise fall} {
    puts "ZIBEL path $edge"
    report_checks -unconstrained -${edge}_from $in -to $out \
	-format full -fields {input_pins} -digits 6 -no_line_splits
}

# The stages of the path of one edge: {inst from to fromPin toPin}
# for each input pin followed by an output pin of the same instance.
proc ZibelStages {edge in out} {
    set stages {}
    foreach pe [find_timing_paths -unconstrained -${edge}_from $in -to $out] {
	set pending {}
	foreach point [get_property $pe points] {
	    set pin [get_property $point pin]
	    if {[get_property $pin is_port]} {
		continue
	    }
	    set name [get_full_name $pin]
	    set slash [string last / $name]
	    set inst [string range $name 0 [expr {$slash - 1}]]
	    set port [string range $name [expr {$slash + 1}] end]
	    if {[get_property $pin direction] eq "input"} {
		set pending [list $inst $port $pin]
	    } elseif {$pending ne {} && [lindex $pending 0] eq $inst} {
		lappend stages [list $inst [lindex $pending 1] $port [lindex $pending 2] $pin]
		set pending {}
	    }
	}
    }
    return $stages
}

foreach edge {rise fall} {
    foreach st [ZibelStages $edge $in $out] {
	lassign $st inst from to fromPin toPin
	puts "ZIBEL dcalc $edge $inst $from $to"
	report_dcalc -from $fromPin -to $toPin -digits 6
    }
}
if {[ZibelFile ZIBEL_SDF_OUT] ne {}} {
    write_sdf -digits 6 -no_timestamp -no_version [ZibelFile ZIBEL_SDF_OUT]
}
puts "ZIBEL done"
