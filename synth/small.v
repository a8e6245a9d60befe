// A small combinational design for the Yosys reader check (Zibel
// specification, section 4.2): AND, OR, NOT and XOR/XNOR mixed, which
// maps onto an inverter and a 2-input NAND (and a buffer if one is asked).
module small (a, b, c, d, y, z);
  input a, b, c, d;
  output y, z;
  assign y = (a & b) | ~(c ^ d);
  assign z = ~(a | c) ^ (b & d);
endmodule
