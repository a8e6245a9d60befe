* Zibel test (tests/hbt.test): npn13G2 current gain at 20 GHz, typ
* corner, Nx = 1, selft = 0, Vce = 1.2 V, at two base-emitter voltages
* (collector currents of about 0.5 and 1.2 mA).  On the single-pole line
* fT = 20 GHz x |h21| (|h21| is about 12 and 16 there, far below the
* current gain).  Prints vbe_k, ic_k and h_k.
.lib cornerHBT.lib hbt_typ
.temp 25
.option gmin=1e-18 abstol=1e-18
vb b 0 dc 0.85 ac 1
vc c 0 dc 1.2
x1 c b 0 0 npn13G2 Nx=1 selft=0
.control
set num_threads=1
let k = 0
foreach v 0.85 0.90
  alter vb dc = $v
  op
  let icq = -i(vc)
  echo "ZIBEL vbe_$&k $v"
  echo "ZIBEL ic_$&k $&icq"
  ac lin 1 20e9 20e9
  let h = abs(i(vc) / i(vb))
  echo "ZIBEL h_$&k $&h"
  setplot const
  destroy all
  let k = k + 1
end
quit
.endc
.end
