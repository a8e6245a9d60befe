* Zibel sign-off: input pin capacitance (<<TITLE>>)
* Written by the sign-off, apart from the characterisation's deck: the pin
* is driven through a 0 V sense source by a PULSE that rises over the
* ramp (its time between the kit's slew thresholds is <<SLEW>> ns, the
* fastest input transition of the kit's index for the cell), stays high,
* falls over the same ramp and stays low; the output carries <<CLOAD>> F
* (a sixtieth of the largest load of that index) and the other inputs are
* held where the output follows.  The charge through the sense source while
* the pin crosses from one slew threshold to the other, over the voltage
* between them, is the pin's capacitance of that edge.  The deck prints the
* output's level after each edge.
<<include fragments/supply.sp.tmpl>>
vdrive drive 0 pulse(0 <<VDD>> 0.2n <<RAMP>>n <<RAMP>>n <<WIDTH>>n 1)
vsense drive <<IN>> 0
<<SIDES>>
<<INST>>
cload <<OUT>> 0 <<CLOAD>>
.control
set num_threads=1
tran 0.1p <<TSTOP>>n 0 <<TMAX>>n
meas tran r1 when v(<<IN>>)=<<VLO>> rise=1
meas tran r2 when v(<<IN>>)=<<VHI>> rise=1
meas tran f1 when v(<<IN>>)=<<VHI>> fall=1
meas tran f2 when v(<<IN>>)=<<VLO>> fall=1
meas tran qr integ i(vsense) from=$&r1 to=$&r2
meas tran qf integ i(vsense) from=$&f1 to=$&f2
meas tran lr find v(<<OUT>>) at=<<TRISE>>n
meas tran lf find v(<<OUT>>) at=<<TFALL>>n
let cr = abs(qr) / (<<VHI>> - <<VLO>>)
let cf = abs(qf) / (<<VHI>> - <<VLO>>)
echo "REF cr $&cr"
echo "REF cf $&cf"
echo "REF lr $&lr"
echo "REF lf $&lf"
quit
.endc
.end
