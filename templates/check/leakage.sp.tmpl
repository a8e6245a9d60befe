* Zibel sign-off: DC power drawn from the VDD pin in one input state (<<TITLE>>)
* Written by the sign-off (lib/zibel/check/rules/leakage.tcl), apart from the
* characterisation's leakage deck.  The cell alone, from its netlist file as
* it lies: VDD held at the corner's supply by the source vsupply, VSS at 0 by
* vground, each input held at the rail of the state by an ideal source of
* its own (vhold_PIN), every output unloaded.  One operating point, started
* afresh in each deck (one deck a state, no solution carried from another).
* Printed (W, V):
*   pdd     the power drawn from the VDD pin, v(vdd) times the current that
*           vsupply delivers into it (ngspice's i(vsupply) is the current
*           into its positive node, hence the minus sign)
*   y_PIN   each output's voltage, for the caller to check that it sits at
*           a rail
* Options: gmin and abstol at 1e-18.  The kit's MOS cells (PSP through
* OSDI) do not move with gmin; the BiCMOS buffer's npn13G2, a built-in model
* of ngspice to which gmin is added across its junctions, does: at the
* default gmin its leakage comes out higher.  sg13g2_nand2_2, A=1 B=0 at
* fast, is where plain Newton fails and source stepping ends it.  reltol
* stays at its default: tighter, the same state did not converge at typ and
* at fast reached a wrong operating point through ngspice's transient
* fallback.
<<MODELS>>
.include <<NETLIST>>
.option gmin=1e-18 abstol=1e-18
vsupply vdd 0 <<VDD>>
vground vss 0 0
<<HOLDS>>
<<INST>>
.control
set num_threads=1
op
let pdd = 0 - v(vdd) * i(vsupply)
echo "REF pdd $&pdd"
<<MEASURES>>
quit
.endc
.end
