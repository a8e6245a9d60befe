* Zibel sign-off: npn13G2 open-emitter flyback (<<TITLE>>)
* Written by the sign-off (lib/zibel/check/hbt/decks.tcl), apart from the
* characterisation's decks.  One device, self-heating off, substrate at 0.
* The emitter is open (a 0 A source), the collector at 0 through a sense
* source, and a current is forced into the base: k <<STEP>> A, k = 1 ..
* <<COUNT>>, each an operating point of its own.  The base-collector
* junction carries it out through the collector (some leaves through the
* substrate); no current flows in the emitter, so the emitter's voltage
* follows the inner collector node and its slope against the collector
* current is the collector resistance.  The deck prints, per point k
* (from 0), the collector current (ic_k, A, flowing out of the collector)
* and the emitter voltage (ve_k, V).
<<include fragments/hbt_models.sp.tmpl>>
ib 0 b dc 0
vcs c 0 0
ie e 0 dc 0
X1 c b e 0 npn13G2 Nx=<<NX>> selft=0
.control
set num_threads=1
let n = <<COUNT>>
let icv = vector(n)
let vev = vector(n)
let k = 0
while k < n
  let x = (k + 1) * <<STEP>>
  alter ib dc = $&x
  op
  let const.icv[k] = i(vcs)
  let const.vev[k] = v(e)
  setplot const
  destroy all
  let k = k + 1
end
let k = 0
while k < n
  let a = icv[k]
  let b = vev[k]
  echo "REF ic_$&k $&a"
  echo "REF ve_$&k $&b"
  let k = k + 1
end
quit
.endc
.end
