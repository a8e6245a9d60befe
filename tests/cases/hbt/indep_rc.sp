* Zibel test (tests/hbt.test): npn13G2 in saturation at a base current of
* 1.5 mA (half the rated current, twice the characterisation's largest),
* typ corner, Nx = 1, selft = 0; collector currents of 0.1 to 1.4 mA forced
* in, each its own operating point; the emitter current in a 0 V source of
* its own.  Prints ic_k, ie_k and vce_k.
.lib cornerHBT.lib hbt_typ
.temp 25
.option gmin=1e-18 abstol=1e-18
ib 0 b dc 1.5e-3
icc 0 c dc 0
vm e 0 0
x1 c b e 0 npn13G2 Nx=1 selft=0
.control
set num_threads=1
let k = 0
foreach i 0.1e-3 0.5e-3 1.0e-3 1.4e-3
  alter icc dc = $i
  op
  let iem = i(vm)
  let vcq = v(c)
  echo "ZIBEL ic_$&k $i"
  echo "ZIBEL ie_$&k $&iem"
  echo "ZIBEL vce_$&k $&vcq"
  let k = k + 1
end
quit
.endc
.end
