* Zibel test (tests/bicmos.test): which npn13G2 currents hold the charge.
* zibel_bicmos_x1 laid out flat, its devices those of
* cells/zibel_bicmos_x1.spice (the test compares them line by line, the
* nodes ye and yc read as Y), with a 0 V source in series with Q1's
* emitter (vqe, ye to y) and one in series with Q2's collector (vqc, y to
* yc); typ corner, 0.3 pF on the output, the input high, then a falling
* ramp of 0.05 ns between 20 % and 80 % (83.33 ps rail to rail) at 0.1 ns,
* and a rising one at 3 ns.  Printed, from each ramp's start to the
* output's 50 % crossing: the charge of Q1's [ie] (qie), of vqe (qe), of
* Q2's [ic] (qic) and of vqc (qc), for the pull-up (_up) and the
* pull-down (_down).
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.temp 25
vdd vdd 0 1.2
vss vss 0 0
vin a 0 pwl(0 1.2 0.1n 1.2 0.183333n 0 3n 0 3.083333n 1.2)
XMP1 b1 a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN1 b1 a vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XQ1 vdd b1 ye vss npn13G2 Nx=1
vqe ye y 0
XMN2 y a b2 vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMN3 b2 b1 vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XQ2 yc b2 vss vss npn13G2 Nx=1
vqc y yc 0
XMP2 y a vdd vdd sg13_lv_pmos w=3.36u l=0.13u ng=3
XMN4 y a vss vss sg13_lv_nmos w=2.36u l=0.13u ng=2
cl y 0 0.3p
.control
set num_threads=1
save all @q.xq1.qnpn13g2[ie] @q.xq2.qnpn13g2[ic]
tran 0.1p 6n 0 1p
let ie1 = @q.xq1.qnpn13g2[ie]
let ic2 = @q.xq2.qnpn13g2[ic]
let ve = i(vqe)
let vc = i(vqc)
meas tran tu when v(y)=0.6 rise=1
meas tran td when v(y)=0.6 fall=1
meas tran qie_up integ ie1 from=0.1n to=$&tu
meas tran qe_up integ ve from=0.1n to=$&tu
meas tran qic_up integ ic2 from=0.1n to=$&tu
meas tran qc_up integ vc from=0.1n to=$&tu
meas tran qie_down integ ie1 from=3n to=$&td
meas tran qe_down integ ve from=3n to=$&td
meas tran qic_down integ ic2 from=3n to=$&td
meas tran qc_down integ vc from=3n to=$&td
echo "ZIBEL qie_up $&qie_up"
echo "ZIBEL qe_up $&qe_up"
echo "ZIBEL qic_up $&qic_up"
echo "ZIBEL qc_up $&qc_up"
echo "ZIBEL qie_down $&qie_down"
echo "ZIBEL qe_down $&qe_down"
echo "ZIBEL qic_down $&qic_down"
echo "ZIBEL qc_down $&qc_down"
quit
.endc
.end
