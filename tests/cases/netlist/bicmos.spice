* Test input written for Zibel's netlist tests: small BiCMOS subckts in the
* kit's device names, good and garbled, each named for what it tests.
*
* zt_bic: a good inverting BiCMOS buffer (the shape of the project's own).
.subckt zt_bic Y A VDD VSS
XMP1 b1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN1 b1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XQ1 VDD b1 Y VSS npn13G2 Nx=1
XMN2 Y A b2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMN3 b2 b1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XQ2 Y b2 VSS VSS npn13G2 Nx=3
XMP2 Y A VDD VDD sg13_lv_pmos w=3.36u l=0.13u ng=3
XMN4 Y A VSS VSS sg13_lv_nmos w=2.36u l=0.13u ng=2
.ends
* zt_wrongdev: a device name the kit does not have (npn13G3).
.subckt zt_wrongdev Y A VDD VSS
XMP1 b1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XQ1 VDD b1 Y VSS npn13G3 Nx=1
XMN4 Y A VSS VSS sg13_lv_nmos w=2.36u l=0.13u ng=2
.ends
* zt_floatsub: the substrate of Q1 on a node of its own, not VSS.
.subckt zt_floatsub Y A VDD VSS
XMP1 b1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XQ1 VDD b1 Y sub npn13G2 Nx=1
XMN4 Y A VSS VSS sg13_lv_nmos w=2.36u l=0.13u ng=2
.ends
* zt_bignx: an emitter multiplier beyond the model's range of 1 to 10.
.subckt zt_bignx Y A VDD VSS
XMP1 b1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XQ1 VDD b1 Y VSS npn13G2 Nx=11
XMN4 Y A VSS VSS sg13_lv_nmos w=2.36u l=0.13u ng=2
.ends
* zt_bjt3: an npn13G2 with three nodes (its substrate left off).
.subckt zt_bjt3 Y A VDD VSS
XMP1 b1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XQ1 VDD b1 Y npn13G2 Nx=1
XMN4 Y A VSS VSS sg13_lv_nmos w=2.36u l=0.13u ng=2
.ends
* zt_noinput: the input left off the .subckt line, so that nothing reaches
* only gates.
.subckt zt_noinput Y VDD VSS
XMP2 Y A VDD VDD sg13_lv_pmos w=3.36u l=0.13u ng=3
XMN4 Y A VSS VSS sg13_lv_nmos w=2.36u l=0.13u ng=2
.ends
