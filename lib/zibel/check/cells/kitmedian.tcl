# kitmedian.tcl --
#
#	zibel::check: the written tables against the kit's shipped tables of
#	the same cells, the median relative error at the kit's grid points
#	(Zibel specification, section 4.3).

package require zibel::ref
package require zibel::libread
package require zibel::sim
package require zibel::sta

# zibel::check::kitmedian --
#	Median relative error of each written table at the kit's grid
#	points, the written table as OpenSTA looks it up, against the kit's
#	shipped table of the same cell, arc and type.  It judges the kit's
#	cells (Zibel specification, section 4.3); the project's own cells
#	(Own) have no shipped table to be compared with.
# Arguments: out, corner, expect.
# Result: rows; limit kit_median_plain or kit_median_extracted.
proc zibel::check::kitmedian {out corner expect} {
    set kit {}
    foreach cv $expect {
	if {![Own [lindex $cv 0]]} {
	    lappend kit $cv
	}
    }
    EachCell kitmedian $out $corner $kit zibel::check::KitCell table 0
}

# zibel::check::KitCell --
#	The kit-median rows of one judged cell.
proc zibel::check::KitCell {j} {
    variable tables
    set c [dict get $j corner]
    set kitfile [zibel::ref kitfile stdlib [dict get $c kitlib].lib]
    set kit [zibel::libread cellinfo [zibel::libread kitcell $kitfile [dict get $j cell]] $kitfile]
    set limit [zibel::ref limit [expr {[dict get $j view] eq "extracted" ? "kit_median_extracted" : "kit_median_plain"}]]
    set rows {}
    foreach la [dict get $j info arcs] {
	set ka {}
	foreach a [dict get $kit arcs] {
	    if {[dict get $a from] eq [dict get $la from] && [dict get $a to] eq [dict get $la to]
		&& [dict get $a when] eq [dict get $la when]} {
		set ka $a
	    }
	}
	if {$ka eq {}} {
	    return -code error -errorcode [list ZIBEL CHECK KIT $kitfile] \
		"kit Liberty $kitfile has no arc [ArcName $la] of [dict get $j cell] to compare with"
	}
	set kt [dict get $ka tables cell_rise]
	set pts {}
	foreach s [dict get $kt index_1] {
	    foreach cl [dict get $kt index_2] {
		lappend pts [list $s $cl]
	    }
	}
	set sta [zibel::sta lookup [list [dict get $j file]] [dict get $j cell] \
	    [dict get $la from] [dict get $la to] $pts \
	    [file join [dict get $j dir] sta_[dict get $la from]_[dict get $la to]]]
	foreach type $tables {
	    set k [dict get $ka tables $type]
	    if {[dict get $k index_1] ne [dict get $kt index_1] || [dict get $k index_2] ne [dict get $kt index_2]} {
		return -code error -errorcode [list ZIBEL CHECK KIT $kitfile] \
		    "kit Liberty $kitfile: the tables of [ArcName $la] of [dict get $j cell] differ in index"
	    }
	    set errs {}
	    foreach y [dict get $sta $type] v [concat {*}[dict get $k values]] {
		lappend errs [expr {abs($y - $v) / abs($v)}]
	    }
	    set med [Median $errs]
	    lappend rows [Row kitmedian [dict get $j cell] [dict get $j view] [ArcName $la] \
		$type $med $limit [expr {$med <= $limit}] \
		[format "%d kit grid points, worst %.3f" [llength $errs] [lindex [zibel::sim worst $errs] 0]]]
	}
    }
    return $rows
}
