# zibel.tcl --
#
#	Loads every package of Zibel.

foreach zibel_pkg {spec kit deck netlist extract run cell fit effort table
		   liberty char flow check unmet main bench sta yosys plot} {
    package require zibel::$zibel_pkg
}
unset zibel_pkg
package provide zibel 0.1
