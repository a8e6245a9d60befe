# stray.tcl --
#	A file that no row of pkgIndex.tcl lists.
