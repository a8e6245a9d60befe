* Zibel test input: a source line, which no cell netlist holds.
.subckt zt_inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
V0 A VSS 1.2
.ends
