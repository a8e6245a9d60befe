* Zibel test input: two small cells, one with a continuation line and a
* comment inside, and a capacitor and a resistor line.
.subckt zt_inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
* a comment between devices
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u
+ l=130.00n
C0 Y VSS 1f
R0 A VSS 1e12
.ends zt_inv

.SUBCKT zt_nor2 Y A B VDD VSS
XP0 net1 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XP1 Y B net1 VDD sg13_lv_pmos w=1.12u l=130.00n
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XN1 Y B VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ENDS
