* Zibel sign-off: npn13G2 Gummel sweep at Vcb = 0 (<<TITLE>>)
* Written by the sign-off (lib/zibel/check/hbt/decks.tcl), apart from the
* characterisation's decks.  One device, self-heating off (selft=0), the
* collector tied to the base through a 0 V sense source, emitter and
* substrate at 0.  The base-emitter voltage takes the values <<START>> +
* k <<STEP>> V, k = 0 .. <<COUNT>> - 1: values on no 5 mV grid, held out of
* any fit made on such a grid.  gmin and abstol at 1e-18 keep currents of
* a few fA right.  Each point is an operating point of its own: a DC sweep
* that carries its solution from point to point fell back to a transient
* operating point at some corners and returned wrong points there.  The
* deck prints, per point k, the base voltage (v_k) and the collector and
* base currents flowing into the device (ic_k, ib_k) and the emitter
* current flowing out of it (ie_k), in A.
<<include fragments/hbt_models.sp.tmpl>>
vb bb 0 dc 0
vbs bb b 0
vcs bb c 0
ve e 0 0
X1 c b e 0 npn13G2 Nx=<<NX>> selft=0
.control
set num_threads=1
let n = <<COUNT>>
let vv = vector(n)
let icv = vector(n)
let ibv = vector(n)
let iev = vector(n)
let k = 0
while k < n
  let x = <<START>> + k * <<STEP>>
  alter vb dc = $&x
  op
  let const.vv[k] = v(b)
  let const.icv[k] = i(vcs)
  let const.ibv[k] = i(vbs)
  let const.iev[k] = i(ve)
  setplot const
  destroy all
  let k = k + 1
end
let k = 0
while k < n
  let a = vv[k]
  let b = icv[k]
  let c = ibv[k]
  let d = iev[k]
  echo "REF v_$&k $&a"
  echo "REF ic_$&k $&b"
  echo "REF ib_$&k $&c"
  echo "REF ie_$&k $&d"
  let k = k + 1
end
quit
.endc
.end
