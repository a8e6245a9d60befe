* Zibel npn13G2 current gain against frequency for fT: @TITLE@
* One npn13G2 (Nx = @NX@, selft = 0) at Vce = @VCE@ V, emitter and
* substrate at 0.  At each base-emitter voltage of the list the collector
* current is printed, then an AC run from @FSTART@ Hz to @FSTOP@ Hz (@NDEC@
* points a decade) prints the short-circuit current gain |h21| =
* |i(vc)/i(vb)| (the collector is held at AC ground by its source).
* The AC points of all biases are numbered in one sequence m; at_m names
* the bias (j) that point m belongs to.
@MODELS@
.option gmin=1e-18 abstol=1e-18
vb b 0 dc 0 ac 1
vc c 0 dc @VCE@
x1 c b 0 0 npn13G2 Nx=@NX@ selft=0
.control
set num_threads=1
let j = 0
let m = 0
foreach vbe @BIASES@
  alter vb dc = $vbe
  op
  let icq = -i(vc)
  echo "ZIBEL ic_$&j $&icq"
  echo "ZIBEL vbe_$&j $vbe"
  ac dec @NDEC@ @FSTART@ @FSTOP@
  let h = abs(i(vc) / i(vb))
  let fr = real(frequency)
  let np = length(h)
  let k = 0
  while k < np
    let x1 = h[k]
    let x2 = fr[k]
    echo "ZIBEL h_$&m $&x1"
    echo "ZIBEL f_$&m $&x2"
    echo "ZIBEL at_$&m $&j"
    let k = k + 1
    let m = m + 1
  end
  setplot const
  destroy all
  let j = j + 1
end
quit
.endc
.end
