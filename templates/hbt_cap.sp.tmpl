* Zibel npn13G2 junction capacitance against bias by AC: @TITLE@
* One npn13G2 (Nx = @NX@, selft = 0).  The base carries the small-signal
* drive (AC 1 V at @FREQ@ Hz, DC 0); the emitter, collector and substrate
* sources are AC grounds.  The junction under test (@JUNCTION@) is biased
* by moving the DC level of the @TERM@ source to minus the junction voltage
* (the base stays at 0); the other junction stays at 0 V, and the substrate
* follows the collector so that the collector-substrate junction stays at
* 0 V.  Its capacitance is the imaginary part of the current of the @TERM@
* source over 2 pi f: the current of the other junction and of the
* collector-substrate junction flows in other sources.
@MODELS@
.option gmin=1e-18 abstol=1e-18
vb b 0 dc 0 ac 1
ve e 0 dc 0
vc c 0 dc 0
vs s 0 dc 0
x1 c b e s npn13G2 Nx=@NX@ selft=0
.control
set num_threads=1
let k = 0
foreach vj @BIASES@
  let vneg = 0 - $vj
@ALTER@
  ac lin 1 @FREQ@ @FREQ@
  let cj = abs(imag(i(@SOURCE@))) / (2 * pi * @FREQ@)
  echo "ZIBEL v_$&k $vj"
  echo "ZIBEL c_$&k $&cj"
  setplot const
  destroy all
  let k = k + 1
end
quit
.endc
.end
