* Zibel input capacitance check by AC: @TITLE@
* Independent of the transient charge deck: the pin is held at DC bias
* points from 0 to the supply, the other inputs at values that make the
* output follow; at each point a small-signal AC run at @FREQ@ Hz gives the
* pin's capacitance C(V) = Im(I)/(2 pi f V).  The caller integrates C over
* V and divides by the supply: the charge of a slow full swing.
@MODELS@
@SUBCKT@
vdd vdd 0 @VDD@
vss vss 0 0
vin @INNODE@ 0 dc 0 ac 1
@SIDES@
@INST@
cl @OUTNODE@ 0 @CLOAD@
.control
set num_threads=1
let k = 0
foreach vb @BIAS@
  alter vin dc = $vb
  ac lin 1 @FREQ@ @FREQ@
  let c0 = abs(imag(i(vin))) / (2 * pi * @FREQ@)
  echo "ZIBEL c_$&k $&c0"
  setplot const
  let k = k + 1
  destroy all
end
quit
.endc
.end
