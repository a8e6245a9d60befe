# One package per namespace; "package require zibel" loads them all.
# The characterisation's packages lie in this folder, the sign-off's in
# check/ (they share no code: see check/check.tcl).
foreach zibel_pkg {spec kit file deck netlist extract run cell fit effort table
		   liberty char flow unmet main bench plot hbt bicmos
		   stamp cli stage} {
    package ifneeded zibel::$zibel_pkg 0.1 \
	[list source [file join $dir $zibel_pkg.tcl]]
}
foreach zibel_pkg {ref libread sim sta yosys check hbtcheck bicmoscheck
		   rulecheck} {
    package ifneeded zibel::$zibel_pkg 0.1 \
	[list source [file join $dir check $zibel_pkg.tcl]]
}
unset zibel_pkg
package ifneeded zibel 0.1 [list source [file join $dir zibel.tcl]]
