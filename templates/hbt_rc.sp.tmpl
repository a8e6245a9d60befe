* Zibel npn13G2 saturation sweep for the collector resistance: @TITLE@
* One npn13G2 (Nx = @NX@, selft = 0), emitter and substrate at 0.  A fixed
* base current Ib = @IB@ A and a collector current forced from 0 to
* @ISTOP@ A in @ISTEP@ A steps keep the transistor saturated (forced gain
* Ic/Ib far below its current gain).  The emitter current is measured in
* a 0 V source of its own (part of the base current leaves by the
* substrate); the slope of Vce - Re Ie against Ic is then Rc plus a term of
* the saturated junctions that falls as 1/Ib (same paper, section IV.1,
* Fig. 10).
@MODELS@
.option gmin=1e-18 abstol=1e-18
ib 0 b dc @IB@
icc 0 cm dc 0
vm cm c 0
vm2 e 0 0
x1 c b e 0 npn13G2 Nx=@NX@ selft=0
.control
set num_threads=1
dc icc 0 @ISTOP@ @ISTEP@
let icol = i(vm)
let vce = v(c)
let iem = i(vm2)
let np = length(vce)
let k = 0
while k < np
  let x1 = icol[k]
  let x2 = vce[k]
  let x3 = iem[k]
  echo "ZIBEL ic_$&k $&x1"
  echo "ZIBEL vce_$&k $&x2"
  echo "ZIBEL ie_$&k $&x3"
  let k = k + 1
end
quit
.endc
.end
