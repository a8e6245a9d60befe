* Zibel sign-off: npn13G2 junction capacitances by AC (<<TITLE>>)
* Written by the sign-off (lib/zibel/check/hbt/decks.tcl), apart from the
* characterisation's decks.  One device, self-heating off, substrate at
* 0.  The base carries the small-signal drive (1 V AC at <<FREQ>> Hz); the
* collector and the emitter are held by DC sources, AC ground.  C_BE at
* V_BE = be_k with V_BC = 0 (collector at the base's DC voltage) is the
* imaginary part of the emitter current over 2 pi f; C_BC at V_BC = bc_k
* with V_BE = 0 (base at 0, collector at -bc_k) is the imaginary part of
* the collector current over 2 pi f.  The biases lie off the 0.1 V grid.
* The deck prints the imaginary parts (ibe_k, ibc_k, A) and each point's
* DC base and collector voltages (dbe_k, cbe_k, dbc_k, cbc_k), which the
* caller compares with what it asked for.
<<include fragments/hbt_models.sp.tmpl>>
vb b 0 dc 0 ac 1
vc c 0 dc 0
ve e 0 0
X1 c b e 0 npn13G2 Nx=<<NX>> selft=0
.control
set num_threads=1
compose vbe values <<VBE>>
compose vbc values <<VBC>>
let nbe = length(vbe)
let nbc = length(vbc)
let ibe = vector(nbe)
let dbe = vector(nbe)
let cbe = vector(nbe)
let ibc = vector(nbc)
let dbc = vector(nbc)
let cbc = vector(nbc)
let k = 0
while k < nbe
  let x = vbe[k]
  alter vb dc = $&x
  alter vc dc = $&x
  op
  let const.dbe[k] = v(b)
  let const.cbe[k] = v(c)
  ac lin 1 <<FREQ>> <<FREQ>>
  let const.ibe[k] = imag(i(ve))
  setplot const
  destroy all
  let k = k + 1
end
let k = 0
while k < nbc
  let x = vbc[k]
  let vcol = 0 - x
  alter vb dc = 0
  alter vc dc = $&vcol
  op
  let const.dbc[k] = v(b)
  let const.cbc[k] = v(c)
  <<include fragments/hbt_cbc.sp.tmpl>>
  let k = k + 1
end
let k = 0
while k < nbe
  let a = ibe[k]
  let b = dbe[k]
  let c = cbe[k]
  echo "REF ibe_$&k $&a"
  echo "REF dbe_$&k $&b"
  echo "REF cbe_$&k $&c"
  let k = k + 1
end
let k = 0
while k < nbc
  let a = ibc[k]
  let b = dbc[k]
  let c = cbc[k]
  echo "REF ibc_$&k $&a"
  echo "REF dbc_$&k $&b"
  echo "REF cbc_$&k $&c"
  let k = k + 1
end
quit
.endc
.end
