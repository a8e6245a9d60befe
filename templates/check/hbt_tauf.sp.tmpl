* Zibel sign-off: npn13G2 stored charge per collector current (<<TITLE>>)
* Written by the sign-off (lib/zibel/check/hbt/decks.tcl), apart from the
* characterisation's decks.  One device, self-heating off, emitter and
* substrate at 0, the collector at <<VCE>> V.  Per base-emitter voltage
* vbe_k: the DC collector current (ic_k, A) and, with 1 V AC on the base
* at <<FREQ>> Hz, the real and imaginary parts of the base current over
* the collector current (hr_k, hi_k); then, with the base at 0 and the
* collector at <<VCE>> - vbe_k (the same V_BC), the imaginary part of the
* collector current (ibc_k, A), which over 2 pi f is C_BC at that bias.
* The deck prints the DC base voltage of each point too (db_k).
<<include fragments/hbt_models.sp.tmpl>>
vb b 0 dc 0 ac 1
vc c 0 dc <<VCE>>
X1 c b 0 0 npn13G2 Nx=<<NX>> selft=0
.control
set num_threads=1
compose vbe values <<VBE>>
let n = length(vbe)
let icd = vector(n)
let db = vector(n)
let hr = vector(n)
let hi = vector(n)
let ibc = vector(n)
let k = 0
while k < n
  let x = vbe[k]
  let vcol = <<VCE>> - x
  alter vb dc = $&x
  alter vc dc = <<VCE>>
  op
  let const.icd[k] = 0 - i(vc)
  let const.db[k] = v(b)
  ac lin 1 <<FREQ>> <<FREQ>>
  let h = i(vb) / i(vc)
  let const.hr[k] = real(h)
  let const.hi[k] = imag(h)
  setplot const
  destroy all
  alter vb dc = 0
  alter vc dc = $&vcol
  <<include fragments/hbt_cbc.sp.tmpl>>
  let k = k + 1
end
let k = 0
while k < n
  let a = icd[k]
  let b = hr[k]
  let c = hi[k]
  let d = ibc[k]
  let e = db[k]
  echo "REF ic_$&k $&a"
  echo "REF hr_$&k $&b"
  echo "REF hi_$&k $&c"
  echo "REF ibc_$&k $&d"
  echo "REF db_$&k $&e"
  let k = k + 1
end
quit
.endc
.end
