* Zibel pull-up predictor, one pull-up against ngspice: @TITLE@
* One of the project's inverting BiCMOS buffers (Zibel specification,
* section 3.2) with @CLOAD@ F on its output at VDD = @VDD@ V.  The input
* starts high (the operating point: output low, Q1 off) and falls as a
* linear ramp from @T1@ s to @T2@ s, rail to rail, whose time between the
* slew thresholds (@VLO@ V and @VHI@ V) is the input transition: the
* pull-up, Q1 (@Q1@) driving the output from VDD.  The run ends at @TEND@ s.
* Printed:
*   d_up      delay from the input's threshold (@VTHIN@ V, falling) to the
*             output's (@VTHOUT@ V, rising)
*   tin       the input's threshold crossing, from the ramp's start
*   t50       the output's threshold crossing, from the ramp's start
*   ic1pk     the greatest collector current of Q1 in the pull-up
*   vbe2pk    the greatest base-emitter voltage of Q2 (@Q2@) in it
*   t_K v_K ic1_K vbe1_K vbe2_K  the samples from the last one at or
*             before the ramp's start to the first one past both the
*             output's threshold crossing and the moment Q1's collector
*             current first reaches a tenth of its peak: time since the
*             ramp's start, the output, Q1's collector current [ic] as
*             ngspice gives it, Q1's base-emitter voltage v(b1) - v(out),
*             Q2's base-emitter voltage v(b2)
@MODELS@
@SUBCKT@
vdd vdd 0 @VDD@
vss vss 0 0
vin @INNODE@ 0 pwl(0 @VDD@ @T1@ @VDD@ @T2@ 0)
@INST@
cl @OUTNODE@ 0 @CLOAD@
.control
set num_threads=1
save all @@Q1@[ic]
tran 0.1p @TEND@ 0 @TMAX@
let vo = v(@OUTNODE@)
let ic1 = @@Q1@[ic]
let vbe1 = v(@B1@) - v(@OUTNODE@)
let vbe2 = v(@B2@)
meas tran d_up trig v(@INNODE@) val=@VTHIN@ fall=1 targ v(@OUTNODE@) val=@VTHOUT@ rise=1
meas tran tin_abs when v(@INNODE@)=@VTHIN@ fall=1
meas tran t50_abs when v(@OUTNODE@)=@VTHOUT@ rise=1
meas tran ic1pk max ic1 from=@T1@ to=@TEND@
meas tran vbe2pk max vbe2 from=@T1@ to=@TEND@
let ic10 = ic1pk / 10
meas tran t10_abs when ic1=$&ic10 rise=1 td=@T1@
let tin = tin_abs - @T1@
let t50 = t50_abs - @T1@
echo "ZIBEL d_up $&d_up"
echo "ZIBEL tin $&tin"
echo "ZIBEL t50 $&t50"
echo "ZIBEL ic1pk $&ic1pk"
echo "ZIBEL vbe2pk $&vbe2pk"
let np = length(time)
let tb = max(t50_abs, t10_abs)
let k = floor(mean(time le @T1@) * np + 0.5) - 1
let kend = floor(mean(time le tb) * np + 0.5)
let j = 0
while k le kend
  let x1 = time[k] - @T1@
  let x2 = vo[k]
  let x3 = ic1[k]
  let x4 = vbe1[k]
  let x5 = vbe2[k]
  echo "ZIBEL t_$&j $&x1"
  echo "ZIBEL v_$&j $&x2"
  echo "ZIBEL ic1_$&j $&x3"
  echo "ZIBEL vbe1_$&j $&x4"
  echo "ZIBEL vbe2_$&j $&x5"
  let k = k + 1
  let j = j + 1
end
quit
.endc
.end
