* Test input written for Zibel: the classic BiCMOS buffer of Fig. 1 of
* "Analytical Delay-Time Modeling of BiCMOS Buffers" alone, without the
* full-swing PMOS and NMOS from the output to the rails.  At 1.2 V its
* output stops well short of both rails (the project's conventions: near
* 0.28 V and 0.83 V), so the truth-table deck must fail naming the corner.
.subckt zibel_bicmos_x1 Y A VDD VSS
XMP1 b1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN1 b1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XQ1 VDD b1 Y VSS npn13G2 Nx=1
XMN2 Y A b2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMN3 b2 b1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XQ2 Y b2 VSS VSS npn13G2 Nx=1
.ends zibel_bicmos_x1
