* Zibel sign-off: DC power drawn from the VDD pin in one input state (<<TITLE>>)
* Written by the sign-off (lib/zibel/check/rulecheck.tcl), apart from the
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
* Options, measured with two independent decks of every state of
* sg13g2_inv_1, sg13g2_nand2_2, sg13g2_buf_8 and zibel_bicmos_x1 at typ,
* fast and slow (the second deck with other source names and polarities,
* another element order and a .nodeset of the output at half the supply):
* gmin and abstol at 1e-18.  The kit's MOS cells (PSP through OSDI) gave
* powers within 1.3e-6 of each other for gmin = abstol from 1e-9 to 1e-18
* (2.5e-4 in the one state named below); the BiCMOS buffer's npn13G2 did
* not: ngspice's default (1e-12) added 0.2 to 4.5 % and 1e-9 a factor up
* to 68, 1e-15 moved it by at most 4.5e-5.  At 1e-18 the two
* decks agreed within 2.5e-4 of the value everywhere (sg13g2_nand2_2,
* A=1 B=0 at fast, where plain Newton fails and source stepping ends it;
* 1.5e-4 or less elsewhere).  reltol stays at its default: at 1e-6 the same
* state did not converge at typ and at fast reached a wrong operating point
* (a factor -180) through ngspice's transient fallback.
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
