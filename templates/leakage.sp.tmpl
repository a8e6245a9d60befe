* Zibel leakage power: @TITLE@
* The DC operating point of the cell alone at the corner's supply and
* temperature: every input held at the rail of one input state by an ideal
* source, VSS at 0, the outputs unloaded.  Printed: idd, the current drawn
* from the VDD pin (-i(vdd)); pdd = v(vdd) * idd, the power drawn from it,
* which is the leakage power of the state; and each output's voltage, for
* the caller to check the state against the cell's truth table.
*
* Options.  Measured on sg13g2_inv_1, sg13g2_nand2_2, sg13g2_buf_8,
* zibel_bicmos_x1 and zibel_bicmos_x4, every input state, at typ, slow and
* fast, against runs with the tolerances tightened further (printed to 12
* digits).  The currents are 22 pA to 7 nA (sg13g2_inv_1 at typ: 34 pA with
* A low, 45 pA with A high).
* - gmin 1e-18 S.  The buffers moved with gmin, the kit cells did not (to
*   1e-10): ngspice adds gmin across the junctions of its built-in models,
*   as the npn13G2's is, while the kit's MOS are PSP loaded through OSDI.
*   At the default 1e-12 S the buffers' VDD current came out higher by
*   4.8 pA with the input low and 3.6 pA with it high, at typ 3.3 % and
*   2.0 % on zibel_bicmos_x1 (0.8 % and 0.5 % on x4); 1e-15 S still added
*   4.8 fA; 1e-18 S agreed with 1e-21 S to 5e-8.
* - abstol 1e-15 A.  The default 1e-12 A, the current term of Newton's
*   convergence test, is of the order of the leakage itself.  1e-15 A moved
*   no result by more than 4e-7 (Newton's last steps land far inside the
*   test) and holds the test four decades below the least current
*   measured.  1e-18 A made gmin stepping fail on sg13g2_nand2_2 (A high,
*   B low) at fast, where source stepping then gave 2.5e-4 less.
* - reltol and vntol stay at their defaults (1e-3, 1e-6 V).  With the two
*   options above, reltol 1e-6 moved no result by more than 1.7e-6 and
*   vntol 1e-9 V none by more than 4.7e-7.  reltol 1e-6 with abstol and
*   gmin at 1e-18 made the operating point fall back to a transient one on
*   sg13g2_nand2_2 (A high, B low) and on both buffers with the input high,
*   at typ; the buffers' VDD current then came out negative, a few nA: the
*   caller rejects a run that falls back so.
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
