* Zibel test (tests/hbt.test): npn13G2 junction capacitances by AC at
* 10 MHz, typ corner, Nx = 1, selft = 0, driven from the other side of
* each junction than the characterisation's deck does.
* x1: the emitter carries the drive (AC 1 V) and the reverse bias of the
* E-B junction; base, collector and substrate are AC grounds; the base
* source carries the E-B junction's current.
* x2: the collector carries the drive and the reverse bias of the C-B
* junction; base, emitter and substrate are AC grounds; the base source
* carries the C-B junction's current.
* Prints vr_k (the reverse bias), cbe_k and cbc_k.
.lib cornerHBT.lib hbt_typ
.temp 25
.option gmin=1e-18 abstol=1e-18
ve1 e1 0 dc 0 ac 1
vb1 b1 0 dc 0
vc1 c1 0 dc 0
x1 c1 b1 e1 0 npn13G2 Nx=1 selft=0
vc2 c2 0 dc 0 ac 1
vb2 b2 0 dc 0
x2 c2 b2 0 0 npn13G2 Nx=1 selft=0
.control
set num_threads=1
let k = 0
foreach vr 0 0.5 1.0
  alter ve1 dc = $vr
  alter vc2 dc = $vr
  ac lin 1 10e6 10e6
  let cbe = abs(imag(i(vb1))) / (2 * pi * 10e6)
  let cbc = abs(imag(i(vb2))) / (2 * pi * 10e6)
  echo "ZIBEL vr_$&k $vr"
  echo "ZIBEL cbe_$&k $&cbe"
  echo "ZIBEL cbc_$&k $&cbc"
  setplot const
  destroy all
  let k = k + 1
end
quit
.endc
.end
