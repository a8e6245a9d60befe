// A four-stage chain of the spine cells for zibel::sta path tests:
// in -> inv_1 -> nand2_2 (A; B tied high) -> buf_8 -> inv_1 -> out,
// timed with the constraints of sta/chain.sdc (Zibel specification,
// section 4.6).
module chain4 (in, out);
  input in;
  output out;
  wire n1, n2, n3;
  sg13g2_inv_1   u1 (.A(in), .Y(n1));
  sg13g2_nand2_2 u2 (.A(n1), .B(1'b1), .Y(n2));
  sg13g2_buf_8   u3 (.A(n2), .X(n3));
  sg13g2_inv_1   u4 (.A(n3), .Y(out));
endmodule
