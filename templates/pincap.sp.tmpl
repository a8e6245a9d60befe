* Zibel input pin capacitance: @TITLE@
* The pin is driven by a linear ramp up and then down (input transition
* @SLEW@ ns between the slew thresholds, the fastest of the kit's index for
* the cell) with every other input at a value that makes the output follow;
* the output carries @CLOAD@ F.  The charge that the source delivers while
* the pin crosses from one slew threshold to the other, divided by the
* voltage between the thresholds, is the rise (rising edge) and the fall
* (falling edge) capacitance of the pin.  The deck also prints the output
* after each edge, for the caller to check that it switched and settled.
@MODELS@
@SUBCKT@
vdd vdd 0 @VDD@
vss vss 0 0
vin @INNODE@ 0 pwl(0 0 0.2n 0 @T2@n @VDD@ @T3@n @VDD@ @T4@n 0)
@SIDES@
@INST@
cl @OUTNODE@ 0 @CLOAD@
.control
set num_threads=1
tran 0.1p @TEND@n 0 @TMAX@n
meas tran vr find v(@OUTNODE@) at=@T3@n
meas tran vf find v(@OUTNODE@) at=@TLAST@n
meas tran ta when v(@INNODE@)=@VLO@ rise=1
meas tran tb when v(@INNODE@)=@VHI@ rise=1
meas tran tc when v(@INNODE@)=@VHI@ fall=1
meas tran td when v(@INNODE@)=@VLO@ fall=1
meas tran qr integ i(vin) from=$&ta to=$&tb
meas tran qf integ i(vin) from=$&tc to=$&td
let crise = abs(qr) / (@VHI@ - @VLO@)
let cfall = abs(qf) / (@VHI@ - @VLO@)
echo "ZIBEL crise $&crise"
echo "ZIBEL cfall $&cfall"
echo "ZIBEL vr $&vr"
echo "ZIBEL vf $&vf"
quit
.endc
.end
