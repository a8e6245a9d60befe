* Zibel test input: a cell with no transistor.
.subckt zt_cap Y A VDD VSS
C0 Y A 1f
.ends
