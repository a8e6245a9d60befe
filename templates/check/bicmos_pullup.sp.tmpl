* Zibel sign-off: a BiCMOS buffer's pull-up at its reference load, V_D and Q1's charge (<<TITLE>>)
* Written by the sign-off (lib/zibel/check/bicmos/decks.tcl), apart from the
* characterisation's decks (templates/bicmos_*.sp.tmpl).  The cell's
* netlist file is included as it lies; the instance's input is "in", its
* output "out", loaded with <<CLOAD>> F.  The input starts high (output
* low, Q1 off) and falls as a linear ramp from <<T1>> s to <<T2>> s (its
* time between the kit header's slew thresholds is the input transition):
* Q1 (<<Q1>>, base node <<B1>>) pulls the output up.  The time step: at
* most <<TMAX>> s (a tenth of the ramp and 10 ps, the smaller), with
* trtol, reltol and chgtol tighter than ngspice's defaults.  Q1's
* collector and emitter currents are internal vectors of the device and
* must be saved to be kept.
* Printed (s, V, A, C):
*   pk    the greatest collector current of Q1 from <<T1>> s to the end
*   t10   the first time its collector current rises through pk / 10
*   vd    V_D: Q1's base-emitter voltage v(<<B1>>) - v(out) at t10
*   t50   the output's first rise through its threshold (<<VTHOUT>> V)
*   v0    the output at the start of the input ramp (<<T1>> s)
*   qe    the integral of Q1's emitter current <<Q1>>[ie] (ngspice's
*         sign: into the emitter) from <<T1>> s to t50, ngspice's own
*         integration of its time points (meas ... integ)
*   l2    the output at the end, for the caller to check that it rose to
*         the upper rail
<<include fragments/supply.sp.tmpl>>
vin in 0 pwl(0 <<VDD>> <<T1>> <<VDD>> <<T2>> 0)
<<include fragments/bicmos_load.sp.tmpl>>
.control
set num_threads=1
save all <<Q1>>[ic] <<Q1>>[ie]
tran 0.1p <<TSTOP>> 0 <<TMAX>>
let ic1 = <<Q1>>[ic]
let ie1 = <<Q1>>[ie]
let vbe1 = v(<<B1>>) - v(out)
meas tran pk max ic1 from=<<T1>> to=<<TSTOP>>
let lvl = pk / 10
meas tran t10 when ic1=$&lvl rise=1
meas tran vd find vbe1 at=$&t10
meas tran t50 when v(out)=<<VTHOUT>> rise=1
meas tran v0 find v(out) at=<<T1>>
meas tran qe integ ie1 from=<<T1>> to=$&t50
meas tran l2 find v(out) at=<<TEND>>
echo "REF pk $&pk"
echo "REF t10 $&t10"
echo "REF vd $&vd"
echo "REF t50 $&t50"
echo "REF v0 $&v0"
echo "REF qe $&qe"
echo "REF l2 $&l2"
quit
.endc
.end
