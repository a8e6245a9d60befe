# pincap.tcl --
#
#	zibel::check: the input pin capacitance of a written cell as the
#	written files define it, measured by the sign-off's own deck
#	(templates/check/pincap.sp.tmpl).

package require zibel::ref
package require zibel::libread
package require zibel::sim

# zibel::check::PinCap --
#	A pin's rise and fall capacitance as the written files define it
#	(templates/check/pincap.sp.tmpl): the charge the pin takes while it
#	crosses from one slew threshold to the other, over the voltage
#	between them, on a ramp of the fastest input transition of the
#	kit's index for the cell (for one of the project's own cells, the
#	written table's index), the output loaded with a sixtieth of the
#	index's largest load, the other inputs in a state that makes the
#	output follow.  The output must sit at the rails after each edge.
# Arguments: j; pin; side, the side-input state; sense, of that state.
# Result: dict rise fall (pF).
# Errors: ZIBEL CHECK LEVEL naming the deck when the output did not
#	switch to the rail its sense calls for.
proc zibel::check::PinCap {j pin side sense} {
    set c [dict get $j corner]
    set vdd [dict get $c vdd]
    set th [dict get $j th]
    if {[Own [dict get $j cell]]} {
	# The project's own cell has no kit table: the range is its written
	# table's, which covers at least the kit range it was built over.
	set kt [dict get [lindex [dict get $j info arcs] 0] tables cell_rise]
    } else {
	set kitfile [zibel::ref kitfile stdlib [dict get $c kitlib].lib]
	set kit [zibel::libread cellinfo [zibel::libread kitcell $kitfile [dict get $j cell]] $kitfile]
	set kt [dict get [lindex [dict get $kit arcs] 0] tables cell_rise]
    }
    set slew [lindex [dict get $kt index_1] 0]
    set cload [expr {[lindex [dict get $kt index_2] end] / 60.0}]
    set edge [zibel::sim edge $vdd $th $slew]
    set ramp [dict get $edge RAMP]
    set width 3.0
    set out [lindex [dict keys [dict get $j info outputs]] 0]
    set name cap_[dict get $j cell]_[dict get $j view]_$pin
    set deck [zibel::sim render pincap [dict create \
	TITLE "[dict get $j cell] pin $pin at [dict get $c name]" \
	MODELS [dict get $j models] NETLIST [dict get $j netlist] VDD $vdd SLEW $slew \
	IN [string tolower $pin] OUT [string tolower $out] SIDES [Sides $side $vdd] \
	INST [Inst $j] CLOAD [format %.6ge-12 $cload] RAMP [format %.6g $ramp] \
	WIDTH $width TSTOP [format %.6g [expr {0.2 + 2 * $ramp + 2 * $width}]] \
	TMAX [format %.6g [expr {$ramp / 40}]] \
	TRISE [format %.6g [expr {0.2 + $ramp + 0.95 * $width}]] \
	TFALL [format %.6g [expr {0.2 + 2 * $ramp + 1.95 * $width}]] \
	VLO [dict get $edge VLO] VHI [dict get $edge VHI]]]
    set res [dict get [zibel::sim run [list [dict create name $name deck $deck \
	expect {cr cf lr lf}]] [dict get $j dir] "pin capacitance"] $name]
    set want [expr {$sense eq "positive_unate" ? [list $vdd 0] : [list 0 $vdd]}]
    foreach key {lr lf} w $want {
	if {abs([dict get $res $key] - $w) > 0.05 * $vdd} {
	    return -code error -errorcode [list ZIBEL CHECK LEVEL $name] \
		"sign-off deck $name in [dict get $j dir]: output at [dict get $res $key] V\
		where $w V was due ($key)"
	}
    }
    dict create rise [expr {[dict get $res cr] * 1e12}] fall [expr {[dict get $res cf] * 1e12}]
}
