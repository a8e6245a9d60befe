// Zibel timed path: four stages of the spine cells (Zibel specification,
// section 4.6, constraints in sta/chain.sdc).  The same chain is simulated
// in ngspice from the cells' transistor netlists by templates/chain.sp.tmpl.
module chain4 (in, out);
  input in;
  output out;
  wire n1, n2, n3;
  sg13g2_inv_1   u1 (.A(in), .Y(n1));
  sg13g2_nand2_2 u2 (.A(n1), .B(1'b1), .Y(n2));
  sg13g2_buf_8   u3 (.A(n2), .X(n3));
  sg13g2_inv_1   u4 (.A(n3), .Y(out));
endmodule
