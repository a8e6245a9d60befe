* Test input written for Zibel: zibel_bicmos_x1 with its pin A left off the .subckt line.
.subckt zibel_bicmos_x1 Y VDD VSS
XMP1 b1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN1 b1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XQ1 VDD b1 Y VSS npn13G2 Nx=1
XMN2 Y A b2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMN3 b2 b1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XQ2 Y b2 VSS VSS npn13G2 Nx=1
XMP2 Y A VDD VDD sg13_lv_pmos w=3.36u l=0.13u ng=3
XMN4 Y A VSS VSS sg13_lv_nmos w=2.36u l=0.13u ng=2
.ends zibel_bicmos_x1
