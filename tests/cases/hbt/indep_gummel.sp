* Zibel test (tests/hbt.test): npn13G2 currents at fixed biases, typ
* corner, Nx = 1, selft = 0.  Base and collector have sources of their own
* held at the same voltage (Vcb = 0, emitter and substrate at 0); each
* bias is its own operating point (no DC sweep).  Prints v_k, ic_k, ib_k.
.lib cornerHBT.lib hbt_typ
.temp 25
.option gmin=1e-18 abstol=1e-18
vb b 0 dc 0.6
vc c 0 dc 0.6
x1 c b 0 0 npn13G2 Nx=1 selft=0
.control
set num_threads=1
let k = 0
foreach v 0.45 0.6 0.85 0.9 0.95
  alter vb dc = $v
  alter vc dc = $v
  op
  let icq = -i(vc)
  let ibq = -i(vb)
  echo "ZIBEL v_$&k $v"
  echo "ZIBEL ic_$&k $&icq"
  echo "ZIBEL ib_$&k $&ibq"
  let k = k + 1
end
quit
.endc
.end
