* Zibel test input: every port reaches only gates.
.subckt zt_caps A B VDD VSS
XN0 VSS A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 VDD B VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends
