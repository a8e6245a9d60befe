# zibel.tcl --
#
#	Loads every package of Zibel: the characterisation's and the
#	sign-off's (the table in pkgIndex.tcl).

foreach zibel_pkg [lmap n [package names] {
    expr {[string match zibel::* $n] ? $n : [continue]}
}] {
    package require $zibel_pkg
}
unset zibel_pkg
package provide zibel 0.1
