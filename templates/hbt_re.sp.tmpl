* Zibel npn13G2 open-collector sweep for the emitter resistance: @TITLE@
* One npn13G2 (Nx = @NX@, selft = 0).  No current leaves the collector (a
* 0 A source holds it open); a current forced into the base leaves by the
* emitter, swept from @ISTART@ A to @ISTOP@ A in @ISTEP@ A steps.  Part of
* it leaves by the substrate (the forward-biased base-collector junction
* drives the parasitic substrate transistor: about a fifth at Nx = 1), so
* the emitter current is measured in a 0 V source of its own.  The
* collector voltage against ground is Re Ie plus the small voltage of the
* saturated internal transistor: its slope against Ie gives Re ("The
* Electrical Properties of Self-Aligned High Speed Bipolar Transistor",
* section IV.1, Fig. 9).
@MODELS@
.option gmin=1e-18 abstol=1e-18
ib 0 b dc 0
icc 0 c dc 0
vm e 0 0
x1 c b e 0 npn13G2 Nx=@NX@ selft=0
.control
set num_threads=1
dc ib @ISTART@ @ISTOP@ @ISTEP@
let ie = i(vm)
let vce = v(c)
let np = length(vce)
let k = 0
while k < np
  let x1 = ie[k]
  let x2 = vce[k]
  echo "ZIBEL ie_$&k $&x1"
  echo "ZIBEL vce_$&k $&x2"
  let k = k + 1
end
quit
.endc
.end
