# stim.tcl --
#
#	The stimulus of the characterisation's decks: one place that turns a
#	corner's supply and the kit header's thresholds, and an input
#	transition, into what a deck needs, in one placeholder dialect: the
#	supply VDD, the slew thresholds VLO and VHI, the delay thresholds of
#	input and output VTHIN and VTHOUT (V), and RAMP, the time (ns) a
#	linear ramp takes from rail to rail when its time between the slew
#	thresholds is the input transition (Zibel specification, section
#	2.4).

namespace eval zibel::stim {
    namespace export levels edge
    namespace ensemble create
}

# zibel::stim::levels --
#	The supply and threshold voltages of a corner.
# Arguments: corner, a corner dict with its header (key header, a header
#	dict of zibel::kit header).
# Result: dict VDD VLO VHI VTHIN VTHOUT (V).
proc zibel::stim::levels {corner} {
    set vdd [dict get $corner vdd]
    set th [dict get $corner header thresholds]
    dict create VDD $vdd VLO [expr {$vdd * [dict get $th lo]}] \
	VHI [expr {$vdd * [dict get $th hi]}] \
	VTHIN [expr {$vdd * [dict get $th in]}] \
	VTHOUT [expr {$vdd * [dict get $th out]}]
}

# zibel::stim::edge --
#	The levels and the ramp of one input transition.
# Arguments: corner (as levels); slew, the input transition (ns).
# Result: the dict of levels with RAMP (ns).
proc zibel::stim::edge {corner slew} {
    set th [dict get $corner header thresholds]
    dict set v RAMP [expr {$slew / ([dict get $th hi] - [dict get $th lo])}]
    dict merge [levels $corner] $v
}

package provide zibel::stim 0.1
