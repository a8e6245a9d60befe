* Zibel input pin capacitance: @TITLE@
* The pin is driven by a linear ramp up and then down (input transition
* @SLEW@ ns between the slew thresholds) with every other input at a value
* that makes the output follow; the output carries @CLOAD@ F.  The charge
* that the source delivers over each edge, divided by the supply, is the
* rise and the fall capacitance of the pin.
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
meas tran qr integ i(vin) from=0 to=@T3@n
meas tran qf integ i(vin) from=@T3@n to=@TEND@n
meas tran vr find v(@OUTNODE@) at=@T3@n
meas tran vf find v(@OUTNODE@) at=@TLAST@n
meas tran ta when v(@INNODE@)=@VLO@ rise=1
meas tran tb when v(@INNODE@)=@VHI@ rise=1
meas tran tc when v(@INNODE@)=@VHI@ fall=1
meas tran td when v(@INNODE@)=@VLO@ fall=1
meas tran qwr integ i(vin) from=$&ta to=$&tb
meas tran qwf integ i(vin) from=$&tc to=$&td
let cwr = abs(qwr) / (@VHI@ - @VLO@)
let cwf = abs(qwf) / (@VHI@ - @VLO@)
echo "ZIBEL cwr $&cwr"
echo "ZIBEL cwf $&cwf"
let crise = abs(qr) / @VDD@
let cfall = abs(qf) / @VDD@
echo "ZIBEL crise $&crise"
echo "ZIBEL cfall $&cfall"
echo "ZIBEL vr $&vr"
echo "ZIBEL vf $&vf"
quit
.endc
.end
