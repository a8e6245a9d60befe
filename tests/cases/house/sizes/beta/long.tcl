# long.tcl --
#	A file and a proc that tests/house.test measures against limits of
#	its choosing: the file is 24 lines, the proc zibel::beta::stats 17.

# zibel::beta::stats --
#	Count, sum, least and greatest of a list of numbers.
proc zibel::beta::stats {xs} {
    set n 0
    set sum 0.0
    set lo {}
    set hi {}
    foreach x $xs {
	incr n
	set sum [expr {$sum + $x}]
	if {$lo eq {} || $x < $lo} {
	    set lo $x
	}
	if {$hi eq {} || $x > $hi} {
	    set hi $x
	}
    }
    list $n $sum $lo $hi
}
# end of long.tcl
