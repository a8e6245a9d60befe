# dcalc.tcl --
#
#	OpenSTA script of zibel::sta lookup
#	(lib/zibel/check/cells/stalookup.tcl): the delay calculator's values
#	of one arc of one cell instance at a list of points.  Run as
#	    sta -no_init -exit dcalc.tcl
#	with these environment variables:
#	    ZIBEL_LIBS     Tcl list of Liberty files
#	    ZIBEL_VERILOG  netlist of one instance whose ports are named
#	                   after the cell's pins
#	    ZIBEL_TOP      its module
#	    ZIBEL_INST     the instance
#	    ZIBEL_FROM     input pin of the arc (and its port)
#	    ZIBEL_TO       output pin of the arc (and its port)
#	    ZIBEL_POINTS   file of points, one "slew_ns load_pF" a line
#	For point K it prints "ZIBEL point K SLEW LOAD" and then the report of
#	report_dcalc; at the end "ZIBEL done N".

foreach lib $::env(ZIBEL_LIBS) {
    read_liberty $lib
}
read_verilog $::env(ZIBEL_VERILOG)
link_design $::env(ZIBEL_TOP)

set inst $::env(ZIBEL_INST)
set from $::env(ZIBEL_FROM)
set to $::env(ZIBEL_TO)
set in [get_ports $from]
set out [get_ports $to]
set fromPin [get_pins $inst/$from]
set toPin [get_pins $inst/$to]

set f [open $::env(ZIBEL_POINTS) r]
set k 0
while {[gets $f line] >= 0} {
    if {[string trim $line] eq {}} {
	continue
    }
    lassign $line slew load
    puts "ZIBEL point $k $slew $load"
    set_input_transition $slew $in
    set_load $load $out
    report_dcalc -from $fromPin -to $toPin -digits 6
    incr k
}
close $f
puts "ZIBEL done $k"
