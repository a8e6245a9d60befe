# zibel.tcl --
#
#	Loads every package of Zibel: the characterisation's and the
#	sign-off's.

foreach zibel_pkg {spec kit file deck netlist extract run cell fit effort table
		   liberty char flow unmet main bench plot hbt bicmos stamp stage
		   ref libread sim sta yosys check hbtcheck bicmoscheck rulecheck} {
    package require zibel::$zibel_pkg
}
unset zibel_pkg
package provide zibel 0.1
