* Zibel pull-up predictor, the DC curves of a buffer's PMOS: @TITLE@
* The buffer's driving PMOS (@MP1NAME@, on Q1's base) and its full-swing
* PMOS (@MP2NAME@, on the output), each as the cell's netlist gives it,
* with its gate at 0 V and its source and bulk at VDD = @VDD@ V; their
* drains share the node d, swept from VDD down to 0 V, each through a 0 V
* source that measures its current.  Printed: vsd_K = VDD - v(d) and
* id1_K, id2_K, the drain currents out of MP1 and MP2 (A), one point per
* step of @STEP@ V, vsd rising from 0.
@MODELS@
vs s 0 @VDD@
vg g 0 0
vd d 0 @VDD@
va1 d1 d 0
va2 d2 d 0
@MP1@
@MP2@
.control
set num_threads=1
dc vd @VDD@ 0 -@STEP@
let vsd = @VDD@ - v(d)
let id1 = i(va1)
let id2 = i(va2)
let np = length(vsd)
let k = 0
while k lt np
  let x1 = vsd[k]
  let x2 = id1[k]
  let x3 = id2[k]
  echo "ZIBEL vsd_$&k $&x1"
  echo "ZIBEL id1_$&k $&x2"
  echo "ZIBEL id2_$&k $&x3"
  let k = k + 1
end
quit
.endc
.end
