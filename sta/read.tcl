# read.tcl --
#
#	OpenSTA script of zibel::sta readcheck
#	(lib/zibel/check/readers/staread.tcl): reads one Liberty file and
#	names the library and its cells.  Run as
#	    sta -no_init -exit read.tcl
#	with the environment variable ZIBEL_LIBERTY holding the file's path.
#	A reader error is caught and printed as OpenSTA words it, so that the
#	run ends normally and the caller finds the error line in the log.
#	Lines printed besides OpenSTA's own:
#	    ZIBEL library NAME
#	    ZIBEL cell NAME
#	    ZIBEL done

set file $::env(ZIBEL_LIBERTY)
if {[catch {read_liberty $file} msg]} {
    puts $msg
}
foreach lib [get_libs -quiet *] {
    set name [get_name $lib]
    puts "ZIBEL library $name"
    foreach cell [get_lib_cells -quiet $name/*] {
	puts "ZIBEL cell [get_name $cell]"
    }
}
puts "ZIBEL done"
