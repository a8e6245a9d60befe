* Zibel test input: a cell whose ground is named GND, not VSS.
.subckt zt_inv Y A VDD GND
XN0 Y A GND GND sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends
