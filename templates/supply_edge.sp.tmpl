* Zibel supply sweep, one pull-up: @TITLE@
* One of the project's inverting BiCMOS buffers (Zibel specification,
* section 3.2) at the supply @VDD@ V with @CLOAD@ F on its output.  The
* input starts high (the operating point: output low, Q1 off) and falls as
* a linear ramp at @T1@ s whose time between the slew thresholds (@VLO@ V
* and @VHI@ V) is the input transition: the pull-up.  The run goes on to
* @TEND@ s, for the output to settle at the supply.  Section 3.6 of the
* specification asks whether Q2 (@Q2@) turns on in this edge: whether its
* base-emitter voltage reaches V_D.
* Printed:
*   v0, vend        the output at the input edge's start and near the
*                   end (@TLAST@ s), for the caller to check that it
*                   started at the low rail and settled at the supply
*   d_up            delay from the input's to the output's threshold
*                   (@VTHIN@ V, @VTHOUT@ V)
*   vbe2pk, tvbe2pk the greatest base-emitter voltage of Q2 in the
*                   pull-up (from @T1@ s to @TLAST@ s) and its time (from
*                   the input edge's start)
*   ic2pk           the greatest collector current of Q2 in that time
*   ic1pk           the greatest collector current of Q1 (@Q1@) in it
*   t10             the first time after @T1@ s that Q1's collector
*                   current reaches a tenth of ic1pk (it only bounds the
*                   printed samples: the caller finds V_D on them)
*   s_t_K s_ic1_K s_vbe1_K  the samples from the last one at or before
*                   @T1@ s to the first one past t10 (two at least): time
*                   since the input edge's start, Q1's collector current
*                   (into the collector, as ngspice gives it) and Q1's
*                   base-emitter voltage v(b1) - v(out); the caller reads
*                   V_D on them at the buffer's reference load
* The whole pull-up's waveform (time, output, Q2's and Q1's base-emitter
* voltages, Q1's collector current) is written beside the deck to
* @WAVE@ (ngspice's wrdata, one shared time column), for a reader apart
* from these measures.
@MODELS@
@SUBCKT@
vdd vdd 0 @VDD@
vss vss 0 0
vin @INNODE@ 0 pwl(0 @VDD@ @T1@ @VDD@ @T2@ 0)
@INST@
cl @OUTNODE@ 0 @CLOAD@
.control
set num_threads=1
save all @@Q1@[ic] @@Q2@[ic]
tran 0.1p @TEND@ 0 @TMAX@
let vo = v(@OUTNODE@)
let ic1 = @@Q1@[ic]
let ic2 = @@Q2@[ic]
let vbe1 = v(@B1@) - v(@OUTNODE@)
let vbe2 = v(@B2@) - v(vss)
meas tran d_up trig v(@INNODE@) val=@VTHIN@ fall=1 targ v(@OUTNODE@) val=@VTHOUT@ rise=1
meas tran v0 find vo at=@T1@
meas tran vend find vo at=@TLAST@
meas tran vbe2pk max vbe2 from=@T1@ to=@TLAST@
meas tran tvbe2at max_at vbe2 from=@T1@ to=@TLAST@
meas tran ic2pk max ic2 from=@T1@ to=@TLAST@
meas tran ic1pk max ic1 from=@T1@ to=@TLAST@
let ic10 = ic1pk / 10
meas tran t10 when ic1=$&ic10 rise=1 td=@T1@
let tvbe2pk = tvbe2at - @T1@
echo "ZIBEL d_up $&d_up"
echo "ZIBEL v0 $&v0"
echo "ZIBEL vend $&vend"
echo "ZIBEL vbe2pk $&vbe2pk"
echo "ZIBEL tvbe2pk $&tvbe2pk"
echo "ZIBEL ic2pk $&ic2pk"
echo "ZIBEL ic1pk $&ic1pk"
echo "ZIBEL t10 $&t10"
* The samples from the input edge's start to past t10.
let np = length(time)
let k = floor(mean(time le @T1@) * np + 0.5) - 1
let kend = floor(mean(time le t10) * np + 0.5)
if kend lt k + 1
  let kend = k + 1
end
let j = 0
while k le kend
  let x1 = time[k] - @T1@
  let x2 = ic1[k]
  let x3 = vbe1[k]
  echo "ZIBEL s_t_$&j $&x1"
  echo "ZIBEL s_ic1_$&j $&x2"
  echo "ZIBEL s_vbe1_$&j $&x3"
  let k = k + 1
  let j = j + 1
end
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata @WAVE@ vo vbe2 vbe1 ic1
quit
.endc
.end
