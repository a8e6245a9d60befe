# map.tcl --
#
#	Yosys script of zibel::yosys map (lib/zibel/check/readers/yosys.tcl):
#	maps a small design onto the cells of Liberty files Zibel writes
#	(Zibel specification, section 4.2) with ABC, and reports the area.
#	Run as
#	    yosys -c map.tcl
#	with these environment variables:
#	    ZIBEL_LIBS     Tcl list of Liberty files
#	    ZIBEL_VERILOG  the design
#	    ZIBEL_TOP      its top module
#	    ZIBEL_NETLIST  the mapped netlist to write (Verilog)
#
#	The files are given to one abc call (abc -liberty F -liberty G ...)
#	and to stat -liberty.  ABC refuses a library of fewer than three cell
#	classes, and the installed Yosys fails to merge several files, so
#	Zibel's flow passes its one-library file of the view.

set libs $::env(ZIBEL_LIBS)
set top $::env(ZIBEL_TOP)
set opts {}
foreach lib $libs {
    lappend opts -liberty $lib
}

yosys read_verilog $::env(ZIBEL_VERILOG)
yosys synth -flatten -top $top
yosys abc {*}$opts
yosys opt_clean -purge
yosys hierarchy -top $top
yosys stat {*}$opts
yosys write_verilog -noattr -noexpr $::env(ZIBEL_NETLIST)
