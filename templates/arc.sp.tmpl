* Zibel arc sweep: @TITLE@
* One combinational arc at one input transition over a list of loads.  The
* input is a linear ramp whose time between the slew thresholds is the input
* transition (Zibel specification, section 2.4); it rises, the output
* settles, it falls, the output settles.  Per load the deck prints the delay
* and output transition of both events; the output edge of each event is
* read by the caller from the arc's sense.  The deck checks that the output
* settled at a rail before each input edge and prints what it found.
@MODELS@
@SUBCKT@
vdd vdd 0 @VDD@
vss vss 0 0
vin @INNODE@ 0 pwl(0 0 1n 0 1.1n @VDD@)
@SIDES@
@INST@
cl @OUTNODE@ 0 1f
.control
set num_threads=1
let ramp = @RAMP@e-9
let vth_in = @VTHIN@
let vth_out = @VTHOUT@
let vlo = @VLO@
let vhi = @VHI@
let k = 0
foreach c @LOADS@
  alter cl = $c
  let half = ramp + @SETTLE_BASE@e-9 + $c * @SETTLE_PER_F@
  let t1 = 0.1e-9
  let t2 = t1 + ramp
  let t3 = t1 + half
  let t4 = t3 + ramp
  let tend = t3 + half
  let tlast = tend - half / 100
  let tmax = min(ramp / 40, half / 400)
  alter @vin[pwl] = [ 0 0 $&t1 0 $&t2 @VDD@ $&t3 @VDD@ $&t4 0 ]
  tran 0.1p $&tend 0 $&tmax
  meas tran d1 trig v(@INNODE@) val=$&vth_in rise=1 targ v(@OUTNODE@) val=$&vth_out cross=1
  meas tran d2 trig v(@INNODE@) val=$&vth_in fall=1 targ v(@OUTNODE@) val=$&vth_out cross=2
  meas tran a1 when v(@OUTNODE@)=$&vlo cross=1
  meas tran b1 when v(@OUTNODE@)=$&vhi cross=1
  meas tran a2 when v(@OUTNODE@)=$&vlo cross=2
  meas tran b2 when v(@OUTNODE@)=$&vhi cross=2
  meas tran v0 find v(@OUTNODE@) at=$&t1
  meas tran v1 find v(@OUTNODE@) at=$&t3
  meas tran v2 find v(@OUTNODE@) at=$&tlast
  let s1 = abs(b1 - a1)
  let s2 = abs(b2 - a2)
  echo "ZIBEL d1_$&k $&d1"
  echo "ZIBEL s1_$&k $&s1"
  echo "ZIBEL d2_$&k $&d2"
  echo "ZIBEL s2_$&k $&s2"
  echo "ZIBEL v0_$&k $&v0"
  echo "ZIBEL v1_$&k $&v1"
  echo "ZIBEL v2_$&k $&v2"
  setplot const
  let k = k + 1
  destroy all
end
quit
.endc
.end
