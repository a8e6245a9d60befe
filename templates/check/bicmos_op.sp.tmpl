* Zibel sign-off: a BiCMOS buffer at rest, its input held at <<VIN>> V (<<TITLE>>)
* Written by the sign-off (lib/zibel/check/bicmos/decks.tcl), apart from the
* characterisation's decks (templates/bicmos_*.sp.tmpl).  The cell's
* netlist file is included as it lies; the instance's input is "in", its
* output "out".  One operating point.  gmin and abstol at 1e-18: at their
* defaults (1e-12) the solver's own conductances and tolerance would be
* of the order of the idle currents of the npn13G2.
* Printed (V, A):
*   vout  the output
*   vbe1  Q1's base-emitter voltage v(<<B1>>) - v(out): V_BE1(0) when the
*         input is high
*   ic1   Q1's collector current <<Q1>>[ic] (into the collector)
*   ic2   Q2's collector current <<Q2>>[ic] (into the collector)
<<MODELS>>
.option gmin=1e-18 abstol=1e-18
.include <<NETLIST>>
vdd vdd 0 <<VDD>>
vss vss 0 0
vin in 0 <<VIN>>
<<INST>>
.control
set num_threads=1
op
let vout = v(out)
let vbe1 = v(<<B1>>) - v(out)
let ic1 = <<Q1>>[ic]
let ic2 = <<Q2>>[ic]
echo "REF vout $&vout"
echo "REF vbe1 $&vbe1"
echo "REF ic1 $&ic1"
echo "REF ic2 $&ic2"
quit
.endc
.end
