* sg13g2_inv_1 as tests/cases/extracted/sg13g2_inv_1.spice, written in
* another order: other instance names, the capacitors in another order
* and with their nodes swapped, drain and source of both transistors
* swapped with their areas and perimeters, one line continued.

.subckt sg13g2_inv_1 Y A VSS VDD
C17 VSS VDD 0.13996f
X7 VDD A Y VDD sg13_lv_pmos as=0.3808p ps=2.92u ad=0.3808p pd=2.92u l=0.13u w=1.12u
C3 VDD A 0.11028f
C11 A Y 0.07236f
C2 VSS A 0.17806f
X3 VSS A Y VSS sg13_lv_nmos
+ ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=740n l=0.13u
C9 VSS Y 0.21734f
C0 VDD Y 0.17546f
.ends
