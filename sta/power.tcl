# power.tcl --
#
#	OpenSTA script of zibel::sta power
#	(lib/zibel/check/rules/stapower.tcl): the power report of a netlist
#	with one input port held at each of a list of constants by
#	set_case_analysis, so that every pin of the netlist is a constant and
#	each instance's leakage is that of one input state (how OpenSTA weighs
#	leakage_power groups is told in the header of
#	lib/zibel/check/rules/power.tcl).  No parasitics, no clock, no
#	activity file.  Run as
#	    sta -no_init -exit power.tcl
#	with these environment variables:
#	    ZIBEL_LIBS     Tcl list of Liberty files
#	    ZIBEL_VERILOG  the netlist
#	    ZIBEL_TOP      its module
#	    ZIBEL_PORT     the input port held
#	    ZIBEL_LEVELS   Tcl list of the constants, each 0 or 1
#	For each constant L it prints "ZIBEL level L", the report of
#	report_power -instances over every instance, "ZIBEL total L" and the
#	report of report_power; at the end "ZIBEL done".

foreach lib $::env(ZIBEL_LIBS) {
    read_liberty $lib
}
read_verilog $::env(ZIBEL_VERILOG)
link_design $::env(ZIBEL_TOP)

set port [get_ports $::env(ZIBEL_PORT)]
foreach level $::env(ZIBEL_LEVELS) {
    set_case_analysis $level $port
    puts "ZIBEL level $level"
    report_power -instances [get_cells *] -digits 6
    puts "ZIBEL total $level"
    report_power -digits 6
}
puts "ZIBEL done"
