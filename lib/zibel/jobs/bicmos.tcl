# bicmos.tcl --
#
#	The bicmos job: the BiCMOS buffers' own figures and their sign-off
#	(part of package zibel::main).

# zibel::main::bicmos --
#	The BiCMOS buffers' own figures (Zibel specification, section 3.2):
#	zibel::bicmos measures V_D, f0, the static levels, the sizing sweep
#	and the buffers beside the kit's drivers and writes
#	DIR/bicmos/figures.dict and report.md; the sign-off
#	(zibel::bicmoscheck) judges those figures with its own runs; its rows
#	go to DIR/bicmos/checks.txt.  A row that fails, or a sign-off that
#	cannot run, fails the job.
# Arguments: corner, a corner dict with its dir (OUT/CORNER) and header
#	(see main.tcl).
# Result: 0 when every row passed, 1 otherwise.
proc zibel::main::bicmos {corner} {
    package require zibel::bicmos
    set name [dict get $corner name]
    set dir [dict get $corner dir]
    puts stderr "BiCMOS buffers at $name: V_D, f0 and the kit's drivers"
    set fig [zibel::bicmos run $corner]
    if {[catch {package require zibel::bicmoscheck
	zibel::bicmoscheck run [dict get $corner out] $name} rows]} {
	puts stderr "zibel: the BiCMOS sign-off at $name could not run: $rows"
	set rows [list [dict create check bicmos cell - view - arc - \
	    item "could not run" value error limit - pass 0 detail $rows]]
    }
    if {![llength $rows]} {
	set rows [list [dict create check bicmos cell - view - arc - \
	    item "judged nothing" value 0 limit - pass 0 \
	    detail "the BiCMOS sign-off returned no row for $name"]]
    }
    SaveRows [file join $dir bicmos checks.txt] $rows
    foreach b [dict keys [dict get $fig vd]] {
	set v [dict get $fig vd $b]
	puts [format "%s at %s: V_D %.4f V at %g pF, V_BE1(0) %.3g V, f0 %.8f" $b $name \
	    [dict get $v vd_V] [dict get $v load_pF] [dict get $v vbe0_V] [dict get $v f0]]
    }
    # Where each buffer beats each kit driver, per output edge, by load
    # over the sweep (1 fF to 1 pF).
    dict for {b vs} [dict get $fig versus] {
	dict for {rival v} $vs {
	    foreach edge {rise fall} {
		set spans [lmap sp [dict get $v load $edge faster] {
		    format "%.3g to %.3g fF" [expr {1000 * [lindex $sp 0]}] [expr {1000 * [lindex $sp 1]}]
		}]
		if {![llength $spans]} {
		    set spans [list "no load of the sweep"]
		}
		puts "$b faster than $rival, output $edge: [join $spans {, }]"
	    }
	}
    }
    puts "report: [Shown [dict get $fig report]]"
    figures $rows [join {
	"BiCMOS figures against the sign-off's own runs: value = worst error / its allowance, at most 1 passes"} \n]
    set bad 0
    foreach row $rows {
	if {![dict get $row pass]} {
	    incr bad
	}
    }
    puts "BiCMOS figures at $name: [expr {[llength $rows] - $bad}] passed, $bad failed"
    expr {$bad ? 1 : 0}
}

package provide zibel::main 0.1
