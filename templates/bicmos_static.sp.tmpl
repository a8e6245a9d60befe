* Zibel BiCMOS buffer at rest: @TITLE@
* Operating point of one of the project's inverting BiCMOS buffers with its
* input held at @VIN@ V and @CLOAD@ F on its output.  Printed: the output
* vy, the bases vb1 (Q1) and vb2 (Q2), the base-emitter voltages vbe1 =
* v(b1) - v(out) and vbe2 = v(b2) - v(VSS), the supply current idd (into
* the cell's VDD pin), and each device's current as ngspice gives it:
* ids_K, the drain current [ids] of the K-th MOS of the list below, ic_K and
* ib_K, the collector and base currents [ic] and [ib] of the K-th npn13G2.
* gmin and abstol are lowered from their defaults (1e-12), which would
* stand in for the idle currents of the bipolar devices.
*   MOS:     @MOSDEVS@
*   npn13G2: @BJTDEVS@
@MODELS@
.option gmin=1e-18 abstol=1e-18
@SUBCKT@
vdd vdd 0 @VDD@
vss vss 0 0
vin @INNODE@ 0 @VIN@
@INST@
cl @OUTNODE@ 0 @CLOAD@
.control
set num_threads=1
op
let vy = v(@OUTNODE@)
let vb1 = v(@B1@)
let vb2 = v(@B2@)
let vbe1 = v(@B1@) - v(@OUTNODE@)
let vbe2 = v(@B2@) - v(vss)
let idd = -i(vdd)
echo "ZIBEL vy $&vy"
echo "ZIBEL vb1 $&vb1"
echo "ZIBEL vb2 $&vb2"
echo "ZIBEL vbe1 $&vbe1"
echo "ZIBEL vbe2 $&vbe2"
echo "ZIBEL idd $&idd"
let k = 0
foreach d @MOSDEVS@
  let x = @{$d}[ids]
  echo "ZIBEL ids_$&k $&x"
  let k = k + 1
end
let k = 0
foreach d @BJTDEVS@
  let x = @{$d}[ic]
  let y = @{$d}[ib]
  echo "ZIBEL ic_$&k $&x"
  echo "ZIBEL ib_$&k $&y"
  let k = k + 1
end
quit
.endc
.end
