# path.tcl --
#
#	OpenSTA script of zibel::sta path (lib/zibel/sta.tcl): times the path
#	from one input port to one output port for a rising and a falling
#	edge at the input, with the constraints of an SDC file (Zibel
#	specification, section 4.6: sta/chain.sdc).  No parasitics are read
#	and no derate is set.  Run as
#	    sta -no_init -exit path.tcl
#	with these environment variables:
#	    ZIBEL_LIBS     Tcl list of Liberty files
#	    ZIBEL_VERILOG  the netlist
#	    ZIBEL_TOP      its module
#	    ZIBEL_SDC      the constraints
#	    ZIBEL_IN       the path's input port
#	    ZIBEL_OUT      the path's output port
#	It prints "ZIBEL path rise" and "ZIBEL path fall", each followed by
#	the full path report (input pins shown), and at the end "ZIBEL done".

foreach lib $::env(ZIBEL_LIBS) {
    read_liberty $lib
}
read_verilog $::env(ZIBEL_VERILOG)
link_design $::env(ZIBEL_TOP)
read_sdc $::env(ZIBEL_SDC)

set in [get_ports $::env(ZIBEL_IN)]
set out [get_ports $::env(ZIBEL_OUT)]
foreach edge {rise fall} {
    puts "ZIBEL path $edge"
    report_checks -unconstrained -${edge}_from $in -to $out \
	-format full -fields {input_pins} -digits 6 -no_line_splits
}
puts "ZIBEL done"
