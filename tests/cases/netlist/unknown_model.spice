* Zibel test input: an instance of a subcircuit, not of a known MOS model.
.subckt zt_buf Y A VDD VSS
X0 n1 A VDD VSS zt_inv
X1 Y n1 VDD VSS zt_inv
.ends
