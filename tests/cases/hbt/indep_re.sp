* Zibel test (tests/hbt.test): npn13G2 with an open collector, typ
* corner, Nx = 1, selft = 0: base currents of 0.3 to 1.2 mA (a tenth to
* 0.4 of the rated 3 mA, below the characterisation's range), each its
* own operating point; the emitter current in a 0 V source of its own.
* Prints ie_k and vce_k.
.lib cornerHBT.lib hbt_typ
.temp 25
.option gmin=1e-18 abstol=1e-18
ib 0 b dc 0
icc 0 c dc 0
vm e 0 0
x1 c b e 0 npn13G2 Nx=1 selft=0
.control
set num_threads=1
let k = 0
foreach i 0.3e-3 0.6e-3 0.9e-3 1.2e-3
  alter ib dc = $i
  op
  let iem = i(vm)
  let vcq = v(c)
  echo "ZIBEL ie_$&k $&iem"
  echo "ZIBEL vce_$&k $&vcq"
  let k = k + 1
end
quit
.endc
.end
