* zibel_bicmos_x1 -- Zibel's inverting BiCMOS buffer, size 1 (Y = !A).
*
* Topology: the buffer of Fig. 1 of "Analytical Delay-Time Modeling of BiCMOS
* Buffers" (Zibel specification, section 3.2), with what a full swing needs
* at 1.2 V:
*   MP1  PMOS  VDD -> b1, gate A   drives the base of Q1 while A is low
*   MN1  NMOS  b1 -> VSS, gate A   empties the base of Q1 while A is high
*   Q1   npn13G2, collector VDD, base b1, emitter Y: pulls Y up
*   MN2  NMOS  Y -> b2, gate A     drives the base of Q2 from Y while A is high
*   MN3  NMOS  b2 -> VSS, gate b1  empties the base of Q2 while A is low
*   Q2   npn13G2, collector Y, base b2, emitter VSS: pulls Y down
*   MP2  PMOS  VDD -> Y, gate A    full swing: takes Y from VDD - Vbe1 to VDD
*   MN4  NMOS  Y -> VSS, gate A    full swing: takes Y from Vbe2 to VSS
* Both npn13G2 substrates are tied to VSS.  Without MP2 and MN4 the classic
* shape stops near 0.28 V and 0.83 V at 1.2 V and creeps (measured facts in
* the project's conventions); with them the output reaches both rails.
*
* Sizes and why.  The total input gate width is held at that of
* sg13g2_inv_4 (4.48 um PMOS + 2.96 um NMOS = 7.44 um), so that the buffer
* and the inverter it is compared with load their driver alike.  Within it,
* the PMOS share of MP1 (Q1's base drive), the width of MN2 (Q2's base
* drive) and the emitter multiplier Nx of Q1 and Q2 were chosen by a sizing
* sweep at the reference load of 0.3 pF (input ramp 50 ps between 20 % and
* 80 %, typ corner) for the least mean of rise and fall delay:
* MP1 share 0.25 (1.12 um of 4.48 um), MN2 0.30 um, Nx = 1.  The sweep and
* its figures are in the report of "bin/zibel bicmos" (section "Sizing
* sweep").  MN2 is at 0.30 um because Q2 hardly conducts at 1.2 V: MN2 is a
* source follower from the output, so b2 stays below about 0.56 V, and a
* wider MN2 only adds input capacitance.  MN1 and MN3 only empty the bases;
* they are 0.30 um.  Channel lengths are the kit's 0.13 um; source and drain
* areas are left to the kit's model, which computes them from w and ng.
.subckt zibel_bicmos_x1 Y A VDD VSS
XMP1 b1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN1 b1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XQ1 VDD b1 Y VSS npn13G2 Nx=1
XMN2 Y A b2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMN3 b2 b1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XQ2 Y b2 VSS VSS npn13G2 Nx=1
XMP2 Y A VDD VDD sg13_lv_pmos w=3.36u l=0.13u ng=3
XMN4 Y A VSS VSS sg13_lv_nmos w=2.36u l=0.13u ng=2
.ends zibel_bicmos_x1
