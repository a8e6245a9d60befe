* Zibel sign-off: a BiCMOS buffer or kit driver, both output edges at one load (<<TITLE>>)
* Written by the sign-off (lib/zibel/check/bicmos/decks.tcl), apart from the
* characterisation's decks (templates/bicmos_*.sp.tmpl).  The cell's
* netlist file is included as it lies; the instance's input is "in", its
* output "out", loaded with <<CLOAD>> F.  The input starts low, rises as a
* linear ramp from <<T1>> s to <<T2>> s (its time between the kit header's
* slew thresholds, <<VLO>> V and <<VHI>> V, is the input transition), stays
* high until <<T3>> s and falls to <<T4>> s; the output is given as long to
* settle after each edge.  The time step: at most <<TMAX>> s (a tenth of
* the ramp and 10 ps, the smaller), with trtol, reltol and chgtol tighter
* than ngspice's defaults (as templates/check/points.sp.tmpl says why).
* Printed (s and V):
*   d1, d2    delay from the input's threshold (<<VTHIN>> V) to the output's
*             (<<VTHOUT>> V): input rising (1), input falling (2)
*   s1, s2    the output's time between the slew thresholds in each edge
*   l0 l1 l2  the output before each input edge and at the end: the caller
*             reads from them which output edge each input edge made, and
*             that the output settled at a rail
<<include fragments/supply.sp.tmpl>>
vin in 0 pwl(0 0 <<T1>> 0 <<T2>> <<VDD>> <<T3>> <<VDD>> <<T4>> 0)
<<include fragments/bicmos_load.sp.tmpl>>
.control
set num_threads=1
tran 0.1p <<TSTOP>> 0 <<TMAX>>
meas tran ti1 when v(in)=<<VTHIN>> rise=1
meas tran ti2 when v(in)=<<VTHIN>> fall=1
meas tran to1 when v(out)=<<VTHOUT>> cross=1
meas tran to2 when v(out)=<<VTHOUT>> cross=1 td=<<T3>>
meas tran ta1 when v(out)=<<VLO>> cross=1
meas tran tb1 when v(out)=<<VHI>> cross=1
meas tran ta2 when v(out)=<<VLO>> cross=1 td=<<T3>>
meas tran tb2 when v(out)=<<VHI>> cross=1 td=<<T3>>
meas tran l0 find v(out) at=<<T1>>
meas tran l1 find v(out) at=<<T3>>
meas tran l2 find v(out) at=<<TEND>>
let d1 = to1 - ti1
let d2 = to2 - ti2
let s1 = abs(tb1 - ta1)
let s2 = abs(tb2 - ta2)
echo "REF d1 $&d1"
echo "REF d2 $&d2"
echo "REF s1 $&s1"
echo "REF s2 $&s2"
echo "REF l0 $&l0"
echo "REF l1 $&l1"
echo "REF l2 $&l2"
quit
.endc
.end
