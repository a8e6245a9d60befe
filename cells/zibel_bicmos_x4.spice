* zibel_bicmos_x4 -- Zibel's inverting BiCMOS buffer, size 4 (Y = !A).
*
* Topology: that of zibel_bicmos_x1 (see its header): the buffer of Fig. 1 of
* "Analytical Delay-Time Modeling of BiCMOS Buffers" with a PMOS (MP2) and an
* NMOS (MN4) from the output to the rails, gated by the input, for a full
* swing at 1.2 V.  Both npn13G2 substrates are tied to VSS.
*   MP1  PMOS  VDD -> b1, gate A   MN1  NMOS  b1 -> VSS, gate A
*   Q1   npn13G2 VDD b1 Y          MN2  NMOS  Y -> b2, gate A
*   MN3  NMOS  b2 -> VSS, gate b1  Q2   npn13G2 Y b2 VSS
*   MP2  PMOS  VDD -> Y, gate A    MN4  NMOS  Y -> VSS, gate A
*
* Sizes and why.  x4 drives four times the load of x1 at the same delay:
* every width and both emitter multipliers are those of zibel_bicmos_x1
* times four (Nx = 4, within the npn13G2's range of 1 to 10), with the
* finger counts scaled so that no finger is wider than 1.2 um.  The
* report of "bin/zibel bicmos" shows the delays of x1 at 0.3 pF beside x4 at
* 1.2 pF (section "Sizing sweep").
.subckt zibel_bicmos_x4 Y A VDD VSS
XMP1 b1 A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
XMN1 b1 A VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XQ1 VDD b1 Y VSS npn13G2 Nx=4
XMN2 Y A b2 VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XMN3 b2 b1 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XQ2 Y b2 VSS VSS npn13G2 Nx=4
XMP2 Y A VDD VDD sg13_lv_pmos w=13.44u l=0.13u ng=12
XMN4 Y A VSS VSS sg13_lv_nmos w=9.44u l=0.13u ng=8
.ends zibel_bicmos_x4
