* Zibel sign-off: one arc at a list of points (<<TITLE>>)
* Written by the sign-off (lib/zibel/check/), apart from the arc sweep of
* the characterisation.  Per point: the load is set, the input is a PULSE
* that rises over the point's ramp (its time between the kit's slew
* thresholds is the point's input transition), stays high for the point's
* width, falls over the ramp and stays low for the width again.  The deck
* prints the input and output threshold crossings of both events and the
* output's level before, between and after them; the caller reads which
* output edge each event made from those levels.
* The time step: at most a tenth of the ramp and 10 ps, with trtol, reltol
* and chgtol tighter than ngspice's defaults, so that the step follows a
* fast output edge while the input ramp is slow: with the defaults and a
* step of a tenth of the ramp, sg13g2_buf_8's output transition under a slow
* input came out several times too long.
<<include fragments/supply.sp.tmpl>>
vin <<IN>> 0 pulse(0 <<VDD>> 0.1n 10p 10p 1n 10n)
<<SIDES>>
<<INST>>
cload <<OUT>> 0 1f
.options trtol=1 reltol=1e-5 chgtol=1e-16
.control
set num_threads=1
* Each list ends with a 0 that is no point: compose makes a scalar of a
* single value, which the loop could not index.
compose ramps values <<RAMPS>> 0
compose loads values <<LOADS>> 0
compose widths values <<WIDTHS>> 0
let n = length(ramps) - 1
let k = 0
while k < n
  let tr = ramps[k]
  let cl = loads[k]
  let pw = widths[k]
  let tstop = 0.1e-9 + 2 * tr + 2 * pw
  let tmax = min(tr / 10, 10e-12)
  let tb = 0.1e-9 + tr + 0.98 * pw
  let te = tstop - 0.02 * pw
  alter cload = $&cl
  alter @vin[pulse] = [ 0 <<VDD>> 0.1e-9 $&tr $&tr $&pw 1 ]
  tran 0.1p $&tstop 0 $&tmax
  meas tran ti1 when v(<<IN>>)=<<VTHIN>> rise=1
  meas tran ti2 when v(<<IN>>)=<<VTHIN>> fall=1
  meas tran to1 when v(<<OUT>>)=<<VTHOUT>> cross=1
  meas tran to2 when v(<<OUT>>)=<<VTHOUT>> cross=2
  meas tran ta1 when v(<<OUT>>)=<<VLO>> cross=1
  meas tran tb1 when v(<<OUT>>)=<<VHI>> cross=1
  meas tran ta2 when v(<<OUT>>)=<<VLO>> cross=2
  meas tran tb2 when v(<<OUT>>)=<<VHI>> cross=2
  meas tran l0 find v(<<OUT>>) at=0.05e-9
  meas tran l1 find v(<<OUT>>) at=$&tb
  meas tran l2 find v(<<OUT>>) at=$&te
  let d1 = to1 - ti1
  let d2 = to2 - ti2
  let s1 = abs(tb1 - ta1)
  let s2 = abs(tb2 - ta2)
  echo "REF d1_$&k $&d1"
  echo "REF d2_$&k $&d2"
  echo "REF s1_$&k $&s1"
  echo "REF s2_$&k $&s2"
  echo "REF l0_$&k $&l0"
  echo "REF l1_$&k $&l1"
  echo "REF l2_$&k $&l2"
  setplot const
  let k = k + 1
  destroy all
end
quit
.endc
.end
