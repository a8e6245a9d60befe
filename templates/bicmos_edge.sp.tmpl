* Zibel BiCMOS buffer, both output edges at one load: @TITLE@
* One of the project's inverting BiCMOS buffers (Zibel specification,
* section 3.2) with @CLOAD@ F on its output.  The input starts high (the
* operating point: output low, Q1 off), falls as a linear ramp at @T1@ s
* whose time between the slew thresholds (@VLO@ V and @VHI@ V) is the input
* transition: the pull-up, Q1 (@Q1@) driving the output from VDD.  The
* output settles; at @T3@ s the input rises: the pull-down, Q2 (@Q2@).
* Printed:
*   d_up, d_down      delay from the input's to the output's threshold
*                     (@VTHIN@ V, @VTHOUT@ V) of the pull-up (output rising)
*                     and of the pull-down (output falling)
*   s_up, s_down      output transition between the slew thresholds
*   v0 v1 v2          the output before each input edge and at the end,
*                     for the caller to check that it settled at a rail
*   ic1pk_up          the greatest collector current of Q1 in the pull-up
*   t10_up            the first time after @T1@ s that it reaches a tenth
*                     of that (it only bounds the printed window: the
*                     caller finds V_D on the samples)
*   ic2pk_*, vbe2pk_* the greatest collector current and base-emitter
*                     voltage of Q2 in each edge
*   up_*_K, down_*_K  the samples of each edge from the last one at or
*                     before the input edge's start (@T1@ s, @T3@ s) to
*                     the first one past the output's threshold crossing
*                     (and, in the pull-up, past t10_up): time t since
*                     the input edge's start (so that six printed digits
*                     keep steps apart), output
*                     v, Q1's collector current ic1 and emitter current
*                     ie1 (both as ngspice gives them: into the terminal),
*                     Q1's base-emitter voltage vbe1, Q2's collector
*                     current ic2.  The caller integrates them.
@include fragments/bicmos_bench.sp.tmpl@
save all @@Q1@[ic] @@Q1@[ie] @@Q2@[ic]
tran 0.1p @TEND@ 0 @TMAX@
let vo = v(@OUTNODE@)
let ic1 = @@Q1@[ic]
let ie1 = @@Q1@[ie]
let ic2 = @@Q2@[ic]
let vbe1 = v(@B1@) - v(@OUTNODE@)
let vbe2 = v(@B2@)
meas tran d_up trig v(@INNODE@) val=@VTHIN@ fall=1 targ v(@OUTNODE@) val=@VTHOUT@ rise=1
meas tran d_down trig v(@INNODE@) val=@VTHIN@ rise=1 targ v(@OUTNODE@) val=@VTHOUT@ fall=1
meas tran a_up when v(@OUTNODE@)=@VLO@ rise=1
meas tran b_up when v(@OUTNODE@)=@VHI@ rise=1
meas tran a_down when v(@OUTNODE@)=@VHI@ fall=1
meas tran b_down when v(@OUTNODE@)=@VLO@ fall=1
meas tran t50_up when v(@OUTNODE@)=@VTHOUT@ rise=1
meas tran t50_down when v(@OUTNODE@)=@VTHOUT@ fall=1
meas tran v0 find v(@OUTNODE@) at=@T1@
meas tran v1 find v(@OUTNODE@) at=@T3@
meas tran v2 find v(@OUTNODE@) at=@TLAST@
meas tran ic1pk_up max ic1 from=@T1@ to=@T3@
meas tran ic2pk_up max ic2 from=@T1@ to=@T3@
meas tran ic2pk_down max ic2 from=@T3@ to=@TEND@
meas tran vbe2pk_up max vbe2 from=@T1@ to=@T3@
meas tran vbe2pk_down max vbe2 from=@T3@ to=@TEND@
let ic10 = ic1pk_up / 10
meas tran t10_up when ic1=$&ic10 rise=1 td=@T1@
let s_up = b_up - a_up
let s_down = b_down - a_down
echo "ZIBEL d_up $&d_up"
echo "ZIBEL d_down $&d_down"
echo "ZIBEL s_up $&s_up"
echo "ZIBEL s_down $&s_down"
echo "ZIBEL t50_up $&t50_up"
echo "ZIBEL t50_down $&t50_down"
echo "ZIBEL v0 $&v0"
echo "ZIBEL v1 $&v1"
echo "ZIBEL v2 $&v2"
echo "ZIBEL ic1pk_up $&ic1pk_up"
echo "ZIBEL t10_up $&t10_up"
echo "ZIBEL ic2pk_up $&ic2pk_up"
echo "ZIBEL ic2pk_down $&ic2pk_down"
echo "ZIBEL vbe2pk_up $&vbe2pk_up"
echo "ZIBEL vbe2pk_down $&vbe2pk_down"
* The samples of each edge.
let np = length(time)
let ta = vector(2)
let ta[0] = @T1@
let ta[1] = @T3@
let tb = vector(2)
let tb[0] = max(t50_up, t10_up)
let tb[1] = t50_down
let e = 0
foreach edge up down
  let k = floor(mean(time le ta[e]) * np + 0.5) - 1
  let kend = floor(mean(time le tb[e]) * np + 0.5)
  let j = 0
  while k le kend
    let x1 = time[k] - ta[e]
    let x2 = vo[k]
    let x3 = ic1[k]
    let x4 = ie1[k]
    let x5 = vbe1[k]
    let x6 = ic2[k]
    echo "ZIBEL {$edge}_t_$&j $&x1"
    echo "ZIBEL {$edge}_v_$&j $&x2"
    echo "ZIBEL {$edge}_ic1_$&j $&x3"
    echo "ZIBEL {$edge}_ie1_$&j $&x4"
    echo "ZIBEL {$edge}_vbe1_$&j $&x5"
    echo "ZIBEL {$edge}_ic2_$&j $&x6"
    let k = k + 1
    let j = j + 1
  end
  let e = e + 1
end
quit
.endc
.end
