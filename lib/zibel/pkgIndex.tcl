# One package per namespace; "package require zibel" loads them all.
foreach zibel_pkg {spec kit deck netlist extract run cell fit effort table
		   liberty char flow check unmet main bench sta yosys plot} {
    package ifneeded zibel::$zibel_pkg 0.1 \
	[list source [file join $dir $zibel_pkg.tcl]]
}
unset zibel_pkg
package ifneeded zibel 0.1 [list source [file join $dir zibel.tcl]]
