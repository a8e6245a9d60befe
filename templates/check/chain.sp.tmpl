* Zibel sign-off: timed path in ngspice (<<TITLE>>)
* The path of the Zibel specification, section 4.6, in transistor
* netlists, or its part from one stage on: the input <<INNET>> is a linear
* ramp whose time between the kit's slew thresholds is <<SLEW>> ns (first
* event) and <<SLEW2>> ns (second event), the output carries <<LOAD>> pF, no
* wire parasitics but the elements of a SPEF file that the block "wires"
* below holds.  The input moves from <<V0>> V to <<V1>> V, the chain
* settles, the input moves back.  The deck prints, for every node and both
* events, its delay-threshold crossing, its slew-threshold crossings and
* its level before the first event.
<<include fragments/supply.sp.tmpl>>
<<INCLUDES>>
vin <<INNET>> 0 pulse(<<V0>> <<V1>> 0.5n <<RAMP>>n <<RAMP2>>n <<WIDTH>>n 1)
<<INSTANCES>>
* wires
<<WIRES>>
cload out 0 <<LOAD>>p
.control
set num_threads=1
tran 0.1p <<TSTOP>>n 0 <<TMAX>>n
<<MEASURES>>
quit
.endc
.end
