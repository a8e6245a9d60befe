# A small lib/zibel/ that keeps every house rule (tests/house.test): four
# packages, one of them (beta) of two files, one (gamma) the sign-off's.
foreach {p files} {
    alpha   alpha/alpha.tcl
    beta    {beta/beta.tcl beta/more.tcl}
    file    write/file.tcl
    gamma   check/gamma.tcl
} {
    package ifneeded zibel::$p 0.1 [list apply {{dir files} {
	foreach f $files {
	    uplevel #0 [list source [file join $dir $f]]
	}
    }} $dir $files]
}
