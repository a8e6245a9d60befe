* sg13g2_nand2_2 as tests/cases/extracted/sg13g2_nand2_2.spice, written
* in the reverse order with other instance names, every capacitor's
* nodes swapped, and drain and source of every transistor swapped
* with their areas (ad, as) and perimeters (pd, ps).

.subckt sg13g2_nand2_2 Y VDD A VSS B
C41 VSS a_57_115# 0.43826f
C42 VSS VDD 0.20576f
C43 VSS B 0.16923f
C44 VSS A 0.15171f
C45 VSS Y 0.0385f
C46 a_57_115# A 0.02502f
C47 a_57_115# VDD 0.0292f
C48 VDD A 0.14335f
C49 a_57_115# Y 0.19778f
C50 A Y 0.2911f
C51 a_57_115# B 0.07331f
C52 B A 0.03564f
C53 VDD Y 0.45423f
C54 B VDD 0.12437f
C55 B Y 0.12961f
X56 Y A VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.392p ps=2.94u l=0.13u w=1.12u
X57 VDD A Y VDD sg13_lv_pmos ad=0.2184p pd=1.51u as=0.2128p ps=1.5u l=0.13u w=1.12u
X58 Y A a_57_115# VSS sg13_lv_nmos ad=0.1368p pd=1.1u as=0.2448p ps=2.12u l=0.13u w=0.72u
X59 a_57_115# A Y VSS sg13_lv_nmos ad=0.1404p pd=1.11u as=0.1368p ps=1.1u l=0.13u w=0.72u
X60 Y B VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2184p ps=1.51u l=0.13u w=1.12u
X61 VDD B Y VDD sg13_lv_pmos ad=0.4032p pd=2.96u as=0.2128p ps=1.5u l=0.13u w=1.12u
X62 VSS B a_57_115# VSS sg13_lv_nmos ad=0.1368p pd=1.1u as=0.1404p ps=1.11u l=0.13u w=0.72u
X63 a_57_115# B VSS VSS sg13_lv_nmos ad=0.27p pd=2.19u as=0.1368p ps=1.1u l=0.13u w=0.72u
.ends
