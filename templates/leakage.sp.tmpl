* Zibel leakage power: @TITLE@
* The DC operating point of the cell alone at the corner's supply and
* temperature: every input held at the rail of one input state by an ideal
* source, VSS at 0, the outputs unloaded.  Printed: idd, the current drawn
* from the VDD pin (-i(vdd)); pdd = v(vdd) * idd, the power drawn from it,
* which is the leakage power of the state; and each output's voltage, for
* the caller to check the state against the cell's truth table.
*
* Options.
* - gmin 1e-18 S.  ngspice adds gmin across the junctions of its built-in
*   models, as the npn13G2's is (the kit's MOS are PSP loaded through OSDI,
*   which it does not touch): at the default the buffers' VDD current comes
*   out higher by the solver's own conductances.
* - abstol 1e-15 A.  The default 1e-12 A, the current term of Newton's
*   convergence test, is of the order of the leakage itself; 1e-15 A holds
*   the test below the least current, while tighter still made gmin
*   stepping fail on sg13g2_nand2_2 (A high, B low) at fast.
* - reltol and vntol stay at their defaults (1e-3, 1e-6 V): a tighter reltol
*   with the options above made the operating point fall back to a
*   transient one on sg13g2_nand2_2 and on both buffers, whose VDD current
*   then came out negative; the caller rejects a run that falls back so.
@MODELS@
.option gmin=1e-18 abstol=1e-15
@SUBCKT@
vdd vdd 0 @VDD@
vss vss 0 0
@SOURCES@
@INST@
.control
set num_threads=1
op
let idd = -i(vdd)
let pdd = v(vdd) * idd
echo "ZIBEL idd $&idd"
echo "ZIBEL pdd $&pdd"
@OUTPUTS@
quit
.endc
.end
