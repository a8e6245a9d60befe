* Zibel driver beside the BiCMOS buffers, both output edges at one load: @TITLE@
* A kit cell that the project's BiCMOS buffers are compared with, under the
* buffers' own stimulus (templates/bicmos_edge.sp.tmpl): @CLOAD@ F on its
* output; the input starts high (operating point), falls as a linear ramp
* at @T1@ s whose time between the slew thresholds (@VLO@ V and @VHI@ V) is
* the input transition, the output settles, and the input rises at @T3@ s.
* Which output edge each input edge makes is the caller's to read from the
* arc's sense.  Printed:
*   d1, d2     delay from the input's threshold (@VTHIN@ V) to the output's
*              (@VTHOUT@ V), input falling (1) and rising (2)
*   s1, s2     output transition between the slew thresholds
*   v0 v1 v2   the output before each input edge and at the end, for the
*              caller to check that it settled at a rail
@include fragments/bicmos_bench.sp.tmpl@
tran 0.1p @TEND@ 0 @TMAX@
meas tran d1 trig v(@INNODE@) val=@VTHIN@ fall=1 targ v(@OUTNODE@) val=@VTHOUT@ cross=1
meas tran d2 trig v(@INNODE@) val=@VTHIN@ rise=1 targ v(@OUTNODE@) val=@VTHOUT@ cross=2
meas tran a1 when v(@OUTNODE@)=@VLO@ cross=1
meas tran b1 when v(@OUTNODE@)=@VHI@ cross=1
meas tran a2 when v(@OUTNODE@)=@VLO@ cross=2
meas tran b2 when v(@OUTNODE@)=@VHI@ cross=2
meas tran v0 find v(@OUTNODE@) at=@T1@
meas tran v1 find v(@OUTNODE@) at=@T3@
meas tran v2 find v(@OUTNODE@) at=@TLAST@
let s1 = abs(b1 - a1)
let s2 = abs(b2 - a2)
echo "ZIBEL d1 $&d1"
echo "ZIBEL d2 $&d2"
echo "ZIBEL s1 $&s1"
echo "ZIBEL s2 $&s2"
echo "ZIBEL v0 $&v0"
echo "ZIBEL v1 $&v1"
echo "ZIBEL v2 $&v2"
quit
.endc
.end
