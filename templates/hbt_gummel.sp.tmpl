* Zibel npn13G2 Gummel sweep at Vcb = 0: @TITLE@
* One npn13G2 (Nx = @NX@, selft = @SELFT@; 0 switches self-heating off for
* the fits, 1 leaves it on for the plot drawn beside them).  The collector
* is tied to the base through a 0 V source, so Vcb = 0; emitter and
* substrate at 0.  Vbe is swept down from @VSTOP@ V to @VSTART@ V in
* @VSTEP@ V steps (at -40 C with gmin 1e-18 the operating point at the
* bottom failed and fell back to a transient one; the one at the top
* converges); each point prints Vbe, Ic and Ib.  Options: @OPTIONS@.  The
* defaults (1e-12) distort the base current below 0.5 V.  gmin 1e-18 keeps
* it right; abstol 1e-18 made the operating point fail at -40 C (Nx = 9)
* where 1e-15 did not, and moves only currents below 1e-15 A (the fits use
* none below a hundred times abstol).  With self-heating on,
* at 125 C, gmin 1e-18 gave negative collector currents below 0.4 V and
* 1e-15 did not.
@MODELS@
.option @OPTIONS@
vb b 0 @VSTOP@
vc c b 0
x1 c b 0 0 npn13G2 Nx=@NX@ selft=@SELFT@
.control
set num_threads=1
dc vb @VSTOP@ @VSTART@ -@VSTEP@
let ic = -i(vc)
let ib = i(vc) - i(vb)
let vbe = v(b)
let np = length(vbe)
let k = 0
while k < np
  let x1 = vbe[k]
  let x2 = ic[k]
  let x3 = ib[k]
  echo "ZIBEL vbe_$&k $&x1"
  echo "ZIBEL ic_$&k $&x2"
  echo "ZIBEL ib_$&k $&x3"
  let k = k + 1
end
quit
.endc
.end
